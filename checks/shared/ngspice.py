"""The ngspice runner: a deck run in batch mode, every error or warning form ngspice writes
refused (ngspice_problems), and the `meas` results read from its output.

Imports only the standard library and the shared tools and decimals.
"""

import math
import re
import subprocess
from pathlib import Path

from .decimals import NUM
from .tools import CheckError, tool


# The forms of error and warning ngspice 45 writes, read from its output on small broken
# decks (checks/test_ngspice_wrapper.py runs such decks and plants each form in a clean output).
# Matched case-insensitively anywhere in a line of either stream; beside each form, a line that
# ngspice 45 wrote in that form on one of those decks.
NGSPICE_FAIL_FORMS = (
    ("error", "ERROR: fatal error in ngspice, exit(1)"),
    ("err:", "Expression err: nothere*2"),
    ("warning", "warning, can't find model 'nosuchmodel' from line"),
    ("fatal", "Fatal: Toxe = -1e-09 is not positive."),
    ("checking parameters", "Checking parameters for BSIM 4.5 model mn"),
    ("singular matrix", "Warning: singular matrix:  check node c"),
    ("timestep too small", "doAnalyses: TRAN:  Timestep too small; time = 5e-16"),
    ("doanalyses", "doAnalyses: no such parameter on this device or parameter is missing"),
    ("trouble with node", 'timestep = 1.25e-24: trouble with node "b"'),
    ("could not find", "could not find a valid modelname"),
    ("can't", "Error: Can't evaluate \"p_step[k] * 1e-9\""),
    ("cannot", "Cannot compute substitute"),
    ("unknown", "unknown parameter (bogus)"),
    ("unrecognized", "unrecognized parameter (foo) - ignored"),
    ("undefined", "Undefined parameter [nothere]"),
    ("not found", "section definition nothere not found"),
    ("no such", "nosuchcommand: no such command available in ngspice"),
    ("not available", "vector zz is not available or has zero length."),
    ("failed", "meas tran t1 when v(b)=5 rise=1 failed!"),
    ("aborted", "tran simulation(s) aborted"),
    ("interrupted", "Simulation interrupted due to error!"),
    ("out of interval", "measure  t1  when(WHEN) : out of interval"),
    ("invalid", "TSTEP is invalid, must be greater than zero."),
    ("not a valid", "'r1 a' is not a valid resistor instance line, ignored!"),
    ("ignored", "unrecognized parameter (foo) - ignored"),
    ("skipped", "command 'alterparam' skipped"),
    ("wrong format", "Wrong format in line 'alterparam slew='"),
    ("no simulations run", "no simulations run!"),
    ("transient op", "Note: Transient op started"),
    ("too small", "doAnalyses: TRAN:  Timestep too small; time = 5e-16, timestep = 1.25e-24"),
)
# The lines a clean run may write to ngspice's error stream: notes of an operating point found
# with the help of gmin or source stepping (the pin capacitance decks print them at every
# step). Each step that fails says so in a warning ("Warning: Dynamic gmin stepping failed"),
# a form above.
NGSPICE_STDERR_NOTES = re.compile(r"^Note: (Starting dynamic gmin stepping|Dynamic gmin stepping "
                                  r"completed|Starting true gmin stepping|True gmin stepping "
                                  r"completed|Starting source stepping|Source stepping completed)$")
_NG_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = (\S+)\s*$")


def ngspice_problems(returncode, stdout, stderr, temp_c=None, end="SIMCHECK-END"):
    """Everything wrong with one ngspice run, as lines (empty: the run is clean).

    A clean run exits with 0, writes nothing to its error stream but NGSPICE_STDERR_NOTES,
    holds no line of any form of NGSPICE_FAIL_FORMS in either stream, prints its end line, and,
    where temp_c is given, ran every analysis at that temperature (an ngspice `reset` drops an
    earlier `option temp` and goes on at 27 C)."""
    p = []
    if returncode != 0:
        p.append(f"exited with {returncode}")
    for stream, text in (("stdout", stdout), ("stderr", stderr)):
        for n, line in enumerate(text.splitlines(), 1):
            low = line.lower()
            forms = [f for f, _ in NGSPICE_FAIL_FORMS if f in low]
            if forms:
                p.append(f"{stream} line {n} ({forms[0]!r}): {line.strip()}")
            elif stream == "stderr" and line.strip() and not NGSPICE_STDERR_NOTES.match(line.strip()):
                p.append(f"stderr line {n}: {line.strip()}")
    temps = []
    for line in stdout.splitlines():
        m = _NG_TEMP.match(line.strip())
        if m:
            temps.append(m.group(1))
    if temp_c is not None:
        if not temps:
            p.append("no 'Doing analysis at TEMP' line: the analysis temperature is not known")
        for t in temps:
            if not NUM.match(t) or abs(float(t) - float(temp_c)) > 1e-6:
                p.append(f"an analysis ran at TEMP = {t}, not {temp_c:g} C")
    if end not in [ln.strip() for ln in stdout.splitlines()]:
        p.append(f"stopped before its end (no {end} line)")
    return p


def run_ngspice(deck_text, folder, name, temp_c=None):
    """Runs `ngspice -b name.sp` in folder; returns its standard output.

    The deck must end its control section with `echo SIMCHECK-END`. Any problem that
    ngspice_problems finds, or a model-check file (bsim*.out) that ngspice wrote into the
    folder, is a CheckError naming the run."""
    exe = tool("ngspice")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    p = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (folder / f"{name}.out").write_text(p.stdout)
    (folder / f"{name}.err").write_text(p.stderr)
    problems = ngspice_problems(p.returncode, p.stdout, p.stderr, temp_c)
    problems += [f"model check file {f.name} written" for f in sorted(folder.glob("bsim*.out"))]
    if problems:
        more = f" (and {len(problems) - 3} more)" if len(problems) > 3 else ""
        raise CheckError(f"ngspice run {deck}: " + "; ".join(problems[:3]) + more)
    return p.stdout


_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*(?:targ=|from=|at=|$)")


def parse_meas(text, names, where="ngspice output"):
    """Values of the named `meas` results in ngspice output: each exactly once."""
    found = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in names:
            key = m.group(1).lower()
            if key in found:
                raise CheckError(f"{where}: measurement {key} printed twice")
            found[key] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise CheckError(f"{where}: measurements missing: {', '.join(missing)}")
    for k, v in found.items():
        if not math.isfinite(v):
            raise CheckError(f"{where}: measurement {k} is {v}")
    return found
