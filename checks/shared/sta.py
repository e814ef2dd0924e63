"""The OpenSTA runners and the reading of OpenSTA's output lines.

run_sta runs a script of tcl/ with SIMCHECK_* variables and refuses any message (G3) but the
one of section 4.4's disable groups (let_disable_warnings); sta runs a script of lines written
into the run folder and hands back what OpenSTA wrote (G4, the header check). sta_line and
same_printed read the path and delay reports (G2, G3).

The one message let through. Section 4.4 writes a three_state_disable group with cell_rise and
cell_fall only (a released output has no driven edge); OpenSTA 3.1 warns on reading such a
group: "Warning 1210: <file> line <N>, missing rise_transition." and the same for
fall_transition, N being the line of the group's `timing () {`. Section 5.5 asks for no warning
at all; the two stand against each other, and MISSES.md holds the row (G5.5 OpenSTA warning on
the disable group). let_disable_warnings takes out exactly those lines, naming the library read
at the line of one of its three_state_disable groups (disable_group_lines, the checks' own
reader), and hands them back so that each report lists them; any other Warning 1210, or one at
another line or of another file, stays and fails.

Imports only the standard library and the shared tools and Liberty reader.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .liberty import LibertyError, parse_liberty_for_tools
from .tools import REPO, TCL, CheckError, need_tool, run_tool, tool

MISSING_SLEW = re.compile(r"^Warning 1210: (.+) line (\d+), missing (rise|fall)_transition\.$")


def disable_group_lines(lib_path) -> set:
    """Line numbers of the `timing () {` of every three_state_disable group of the library (the
    checks' own reader); a library it cannot read is a CheckError."""
    try:
        lib = parse_liberty_for_tools(Path(lib_path))
    except LibertyError as e:
        raise CheckError(str(e))
    out = set()
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                if (t.attr("timing_type") or "").strip('"') == "three_state_disable":
                    out.add(t.line)
    return out


def let_disable_warnings(text, libs):
    """(text without them, the lines taken out) of OpenSTA's Warning 1210 lines ("missing
    rise_transition." or "missing fall_transition.") that name one of `libs` ({library path:
    lines of its three_state_disable groups}) at one of those lines. Any other line stays in
    the text (and fails wherever the caller refuses messages)."""
    known = {Path(p).resolve(): set(lines) for p, lines in libs.items()}
    keep, passed = [], []
    for line in text.splitlines():
        m = MISSING_SLEW.match(line.strip())
        if m and int(m.group(2)) in known.get(Path(m.group(1)).resolve(), set()):
            passed.append(line.strip())
        else:
            keep.append(line)
    return "\n".join(keep) + ("\n" if keep else ""), tuple(passed)


def run_sta(script, env_extra, folder, name):
    """Runs OpenSTA on tcl/<script> with SIMCHECK_* variables; returns its standard output,
    which the caller's parser reads line by line (any line it does not know fails).

    Any Error or Warning line, any line on the error stream, a non-zero exit, or no
    SIMCHECK-END line is a CheckError."""
    exe = tool("sta")
    path = TCL / script
    if not path.is_file():
        raise CheckError(f"Tcl script {path} is missing")
    env = dict(os.environ)
    env.update({k: str(v) for k, v in env_extra.items()})
    env["SIMCHECK_DIR"] = str(folder)
    env["SIMCHECK_REPO"] = str(REPO)
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    out = p.stdout + "\n" + p.stderr
    (Path(folder) / f"{name}.log").write_text(out)
    where = f"sta run of {path.name} in {folder}"
    if p.returncode != 0:
        raise CheckError(f"{where} exited with {p.returncode}: {out.strip()[-400:]}")
    stdout = p.stdout
    lib = env_extra.get("SIMCHECK_LIB")
    if lib is not None:
        stdout, _ = let_disable_warnings(stdout, {lib: disable_group_lines(lib)})
    for line in (stdout + "\n" + p.stderr).splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise CheckError(f"{where}: {line.strip()}")
    for line in p.stderr.splitlines():
        if line.strip():
            raise CheckError(f"{where}: error stream: {line.strip()}")
    if "SIMCHECK-END" not in stdout:
        raise CheckError(f"{where} stopped before its end (no SIMCHECK-END line)")
    return stdout


def tcl_quote(s: str) -> str:
    return "{" + str(s) + "}"


def sta(script_lines, run: Path, name: str):
    """Writes run/<name>.tcl and runs OpenSTA on it; the output is kept in run/<name>.out."""
    need_tool("sta")
    script = run / f"{name}.tcl"
    script.write_text("\n".join(script_lines) + "\n")
    rc, out, err = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], run)
    (run / f"{name}.out").write_text(out + ("\n--- stderr\n" + err if err else ""))
    return rc, out, err


# --------------------------------------------------------------------------------------------
# OpenSTA output lines (the G2 and G3 parsers')

STA_NUM = r"(-?\d+\.\d+)"
STA_HALF_DIGIT = 0.5e-7     # half a unit of the 7th decimal that the scripts ask OpenSTA for


def sta_line(line, forms, where, n):
    for kind, rx in forms:
        m = rx.match(line.rstrip())
        if m:
            return kind, m.groups()
    raise CheckError(f"{where}:{n}: line not understood: {line!r}")


def same_printed(a, b, terms=1):
    """a equals b where a, or b, is made of `terms` numbers each printed with 7 decimals (each
    off by at most half a unit of the last decimal) and held by OpenSTA as 32-bit floats (a
    relative 2^-24 each)."""
    return abs(a - b) <= terms * (STA_HALF_DIGIT + 2.0 ** -24 * max(abs(a), abs(b))) * 1.0001
