"""Judges of savt's independent simulation checks (the specification, sections 5.2-5.4).

G1 (kit median), G3 (timed path), and the independent device and pin capacitance figures,
and the readers G2 (unseen points, checks/judge_g2.py) shares with them. Everything here is the checks' own: its own Liberty reader, its own
ngspice decks (checks/decks/*.sp), its own measurements (ngspice `meas` in those decks, parsed
here), its own Tcl for OpenSTA (tcl/g3_*.tcl). Nothing is imported from savt's
product code or templates.

A check that cannot run raises CheckError (missing file or tool, a line that does not parse, a
failed ngspice or sta run); the tests turn that into a failure, never a skip.
"""

import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

REPO = Path(__file__).resolve().parent.parent
DECKS = REPO / "checks" / "decks"
TCL = REPO / "tcl"
# The checks' reports; `make reports` copies them into the committed reports/ folder.
REPORTS = REPO / "work" / "reports"

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PINS = ("A", "B", "C")
CELL = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8


class CheckError(Exception):
    """The check could not run or its input could not be read: a failed check."""


# --------------------------------------------------------------------------------------------
# Paths, tools, run folders


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set: cannot find the kit")
    if not Path(root, "sky130A").is_dir():
        raise CheckError(f"PDK_ROOT={root}: no sky130A folder there")
    return root


def kit_liberty(corner_file="sky130_fd_sc_hd__tt_100C_1v80.lib"):
    p = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/lib", corner_file)
    if not p.is_file():
        raise CheckError(f"kit Liberty {p} is missing")
    return p


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not on PATH")
    return path


def run_folder(tag):
    """A fresh run folder work/checks/<tag>-<stamp>-<pid> (work/ is not tracked)."""
    stamp = time.strftime("%Y%m%d-%H%M%S")
    d = REPO / "work" / "checks" / f"{tag}-{stamp}-{os.getpid()}"
    n = 0
    while d.exists():
        n += 1
        d = REPO / "work" / "checks" / f"{tag}-{stamp}-{os.getpid()}-{n}"
    d.mkdir(parents=True)
    return d


@functools.lru_cache(maxsize=None)
def session_folder(tag):
    """The one run folder of a check for this pytest session (made at first use)."""
    return run_folder(tag)


def sha256_file(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def fill(template, values):
    """Fills {{key}} fields of checks/decks/<template>; every field must be given and used."""
    path = DECKS / template
    if not path.is_file():
        raise CheckError(f"deck template {path} is missing")
    text = path.read_text()
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise CheckError(f"{path}: fields not given {sorted(missing)}, values not used {sorted(unused)}")
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    return text


@functools.lru_cache(maxsize=None)
def deck_sections(path):
    """The sections of a sectioned deck template (lines `*** SECTION <name>` start each one):
    {name: text}. A missing file, text before the first section or a section given twice fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"deck template {path} is missing")
    secs, cur = {}, None
    for line in path.read_text().splitlines(keepends=True):
        m = re.match(r"^\*\*\* SECTION (\w+)\s*$", line)
        if m:
            cur = m.group(1)
            if cur in secs:
                raise CheckError(f"{path}: section {cur} given twice")
            secs[cur] = ""
            continue
        if cur is None:
            raise CheckError(f"{path}: text before the first section")
        secs[cur] += line
    return secs


def fill_section(path, name, values):
    """A section of the sectioned deck template at path with its {{fields}} filled: every field
    given and every value used."""
    secs = deck_sections(path)
    if name not in secs:
        raise CheckError(f"{path}: no section {name}")
    text = secs[name]
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    if fields != set(values):
        raise CheckError(f"{path} section {name}: fields not given {sorted(fields - set(values))}, "
                         f"values not used {sorted(set(values) - fields)}")
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    return text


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
            if not _NUM.match(t) or abs(float(t) - float(temp_c)) > 1e-6:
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
    for line in out.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise CheckError(f"{where}: {line.strip()}")
    for line in p.stderr.splitlines():
        if line.strip():
            raise CheckError(f"{where}: error stream: {line.strip()}")
    if "SIMCHECK-END" not in p.stdout:
        raise CheckError(f"{where} stopped before its end (no SIMCHECK-END line)")
    return p.stdout


# --------------------------------------------------------------------------------------------
# Liberty reader (the checks' own)

_TOKEN = re.compile(
    r'(?P<comment>/\*.*?\*/)|(?P<lcomment>//[^\n]*)|(?P<string>"(?:[^"\\]|\\.)*")'
    r'|(?P<cont>\\\r?\n)|(?P<nl>\n)|(?P<ws>[ \t\r\f]+)|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\]+)|(?P<bad>.)',
    re.S,
)


# Complex attributes that Liberty lets a group hold more than once, each time with another
# first argument (voltage_map (VPWR, 1.8); voltage_map (VGND, 0); ...). Any other attribute,
# simple or complex, given twice in one group is refused.
REPEATABLE = ("define", "define_group", "define_cell_area", "voltage_map", "fanout_length")


class Group:
    """A Liberty group: kind (args) { attributes, complex attributes, groups }."""

    def __init__(self, kind, args, line, path):
        self.kind, self.args, self.line, self.path = kind, args, line, path
        self.attrs = {}  # name -> (value string, line)
        self.complex = {}  # name -> list of (args, line)
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def attr(self, name):
        v = self.attrs.get(name)
        return None if v is None else v[0]

    def where(self):
        return f"{self.path}:{self.line}"


def _tokens(text, path):
    line = 1
    for m in _TOKEN.finditer(text):
        kind = m.lastgroup
        s = m.group()
        if kind == "bad":
            raise CheckError(f"{path}:{line}: cannot read character {s!r}")
        if kind in ("comment", "lcomment", "ws", "cont"):
            line += s.count("\n")
            continue
        if kind == "nl":
            yield ("nl", s, line)
            line += 1
            continue
        if kind == "string":
            yield ("string", s[1:-1].replace("\\\r\n", "").replace("\\\n", ""), line)
            line += s.count("\n")
            continue
        yield (kind, s, line)


def parse_liberty(path):
    """Parses a Liberty file into its top Group (the library). Errors name file and line."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Liberty file {path} is missing")
    text = path.read_text(errors="replace")
    toks = [t for t in _tokens(text, path)]
    pos = 0
    n = len(toks)

    def peek(skip_nl=True):
        nonlocal pos
        while skip_nl and pos < n and toks[pos][0] == "nl":
            pos += 1
        return toks[pos] if pos < n else None

    def take(skip_nl=True):
        nonlocal pos
        t = peek(skip_nl)
        if t is None:
            raise CheckError(f"{path}: file ends inside a group or statement")
        pos += 1
        return t

    def value_tokens(stop):
        vals = []
        while True:
            t = take(skip_nl=False)
            if t[0] == "nl" and stop == ";":
                return vals, True  # a simple attribute may end at the line end
            if t[0] == "nl":
                continue
            if t[1] == stop and t[0] == "punct":
                return vals, False
            if t[0] == "punct" and t[1] in "{}":
                raise CheckError(f"{path}:{t[2]}: unexpected '{t[1]}' in a value")
            vals.append(t)

    def add_complex(group, name, args, line):
        prev = group.complex.setdefault(name, [])
        same = [pl for pa, pl in prev if name not in REPEATABLE or pa[:1] == args[:1]]
        if same:
            raise CheckError(f"{path}:{line}: {name} given twice in {group.kind} "
                             f"(first on line {same[0]})")
        prev.append((args, line))

    def parse_body(group):
        while True:
            t = take()
            if t[0] == "punct" and t[1] == "}":
                return
            if t[0] not in ("word", "string"):
                raise CheckError(f"{path}:{t[2]}: expected a name, found {t[1]!r}")
            name, line = t[1], t[2]
            t2 = take()
            if t2[0] == "punct" and t2[1] == ":":
                vals, _ = value_tokens(";")
                if not vals:
                    raise CheckError(f"{path}:{line}: attribute {name} has no value")
                if name in group.attrs:
                    raise CheckError(f"{path}:{line}: attribute {name} given twice in "
                                     f"{group.kind} (first on line {group.attrs[name][1]})")
                group.attrs[name] = (" ".join(v[1] for v in vals), line)
            elif t2[0] == "punct" and t2[1] == "(":
                args = []
                cur = []
                while True:
                    a = take()
                    if a[0] == "punct" and a[1] == ")":
                        if cur:
                            args.append(" ".join(cur))
                        break
                    if a[0] == "punct" and a[1] == ",":
                        args.append(" ".join(cur))
                        cur = []
                        continue
                    if a[0] == "punct":
                        raise CheckError(f"{path}:{a[2]}: unexpected '{a[1]}' in the arguments of {name}")
                    cur.append(a[1])
                t3 = peek(skip_nl=False)
                if t3 is not None and t3[0] == "punct" and t3[1] == ";":
                    take(skip_nl=False)
                    add_complex(group, name, args, line)
                elif t3 is not None and t3[0] == "nl":
                    # a complex attribute may end at the line end, unless a '{' follows
                    t4 = peek()
                    if t4 is not None and t4[0] == "punct" and t4[1] == "{":
                        take()
                        g = Group(name, args, line, path)
                        group.groups.append(g)
                        parse_body(g)
                    else:
                        add_complex(group, name, args, line)
                elif t3 is not None and t3[0] == "punct" and t3[1] == "{":
                    take()
                    g = Group(name, args, line, path)
                    group.groups.append(g)
                    parse_body(g)
                elif t3 is not None and t3[0] == "punct" and t3[1] == "}":
                    add_complex(group, name, args, line)
                else:
                    got = "the end of the file" if t3 is None else repr(t3[1])
                    raise CheckError(f"{path}:{line}: {name}(...) is followed by {got}")
            else:
                raise CheckError(f"{path}:{t2[2]}: after {name}, expected ':' or '(', found {t2[1]!r}")

    t = take()
    if t[1] != "library":
        raise CheckError(f"{path}:{t[2]}: the file does not start with a library group")
    if take()[1] != "(":
        raise CheckError(f"{path}:{t[2]}: library without a name")
    args = []
    while True:
        a = take()
        if a[1] == ")":
            break
        if a[1] != ",":
            args.append(a[1])
    b = take()
    if b[1] != "{":
        raise CheckError(f"{path}:{b[2]}: library group does not open with '{{'")
    lib = Group("library", args, t[2], path)
    parse_body(lib)
    rest = peek()
    if rest is not None:
        raise CheckError(f"{path}:{rest[2]}: text after the end of the library group")
    return lib


_NUM = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def numbers(s, where):
    out = []
    for part in s.split(","):
        part = part.strip()
        if not _NUM.match(part):
            raise CheckError(f"{where}: {part!r} is not a number")
        out.append(float(part))
    return out


def number(s, where):
    s = s.strip().strip('"')
    if not _NUM.match(s):
        raise CheckError(f"{where}: {s!r} is not a number")
    return float(s)


def lib_units(lib):
    """(seconds per time unit, farads per capacitance unit) from the library header."""
    tu = lib.attr("time_unit")
    if tu is None:
        raise CheckError(f"{lib.where()}: library has no time_unit")
    m = re.match(r'^"?\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*"?$', tu)
    if not m:
        raise CheckError(f"{lib.where()}: cannot read time_unit {tu}")
    t = float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]
    cl = lib.complex.get("capacitive_load_unit")
    if not cl:
        raise CheckError(f"{lib.where()}: library has no capacitive_load_unit")
    if len(cl) > 1:
        raise CheckError(f"{lib.path}:{cl[1][1]}: capacitive_load_unit given twice")
    args, line = cl[0]
    if len(args) != 2:
        raise CheckError(f"{lib.path}:{line}: cannot read capacitive_load_unit")
    unit = args[1].strip().strip('"').lower()
    if unit not in ("ff", "pf"):
        raise CheckError(f"{lib.path}:{line}: capacitive_load_unit unit {unit!r}")
    c = number(args[0], f"{lib.path}:{line}") * {"ff": 1e-15, "pf": 1e-12}[unit]
    return t, c


class Table:
    """A delay or slew table in seconds, indexed by slew (s) and load (F)."""

    def __init__(self, slews, loads, values, where):
        self.slews, self.loads, self.values, self.where = slews, loads, values, where

    def at(self, i, j):
        return self.values[i][j]


def _table(group, lib, templates, tunit, cunit):
    where = group.where()
    tmpl = templates.get(group.name())
    if tmpl is None:
        raise CheckError(f"{where}: table template {group.name()!r} not defined in the library")
    v1 = (tmpl.attr("variable_1") or "").strip('"')
    v2 = (tmpl.attr("variable_2") or "").strip('"')
    order = (v1, v2)
    if order not in (("input_net_transition", "total_output_net_capacitance"),
                     ("total_output_net_capacitance", "input_net_transition")):
        raise CheckError(f"{tmpl.where()}: template variables {order} are not slew by load")
    for key in ("index_1", "index_2", "values"):
        if key not in group.complex:
            raise CheckError(f"{where}: {group.kind} table has no {key} of its own")
        if len(group.complex[key]) > 1:
            raise CheckError(f"{group.path}:{group.complex[key][1][1]}: {key} given twice in "
                             f"{group.kind} (first on line {group.complex[key][0][1]})")
    i1 = numbers(",".join(group.complex["index_1"][0][0]), f"{group.path}:{group.complex['index_1'][0][1]}")
    i2 = numbers(",".join(group.complex["index_2"][0][0]), f"{group.path}:{group.complex['index_2'][0][1]}")
    vargs, vline = group.complex["values"][0]
    rows = [numbers(r, f"{group.path}:{vline}") for r in vargs]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise CheckError(f"{group.path}:{vline}: values are not {len(i1)} rows of {len(i2)}")
    if order[0] == "input_net_transition":
        slews, loads, vals = i1, i2, rows
    else:
        slews, loads = i2, i1
        vals = [[rows[j][i] for j in range(len(i1))] for i in range(len(i2))]
    return Table([s * tunit for s in slews], [c * cunit for c in loads],
                 [[v * tunit for v in r] for r in vals], where)


def nand3_tables(lib, cell=CELL):
    """{(pin, kind): Table} for the cell's A, B, C -> Y arcs; CheckError if any is missing.

    Returns None if the library holds no such cell."""
    tunit, cunit = lib_units(lib)
    if lib.attr("delay_model") is None or lib.attr("delay_model").strip('"') != "table_lookup":
        raise CheckError(f"{lib.where()}: delay_model is not table_lookup")
    templates = {g.name(): g for g in lib.sub("lu_table_template")}
    cells = lib.sub("cell", cell)
    if not cells:
        return None
    if len(cells) > 1:
        raise CheckError(f"{cells[1].where()}: cell {cell} written twice")
    ys = cells[0].sub("pin", "Y")
    if len(ys) != 1:
        raise CheckError(f"{cells[0].where()}: cell {cell} has {len(ys)} pin Y groups")
    out = {}
    for t in ys[0].sub("timing"):
        rp = (t.attr("related_pin") or "").strip('"')
        if rp not in PINS:
            raise CheckError(f"{t.where()}: timing group with related_pin {rp!r}")
        sense = (t.attr("timing_sense") or "").strip('"')
        if sense != "negative_unate":
            raise CheckError(f"{t.where()}: timing_sense of {rp} -> Y is {sense!r}, not negative_unate")
        for kind in KINDS:
            gs = t.sub(kind)
            if len(gs) != 1:
                raise CheckError(f"{t.where()}: {len(gs)} {kind} tables for {rp} -> Y")
            if (rp, kind) in out:
                raise CheckError(f"{t.where()}: second {kind} table for {rp} -> Y")
            out[(rp, kind)] = _table(gs[0], lib, templates, tunit, cunit)
    for pin in PINS:
        for kind in KINDS:
            if (pin, kind) not in out:
                raise CheckError(f"{cells[0].where()}: no {kind} table for {pin} -> Y")
    return out


def pin_caps(lib, cell=CELL):
    """{pin: {capacitance, rise_capacitance, fall_capacitance}} in farads."""
    _, cunit = lib_units(lib)
    cells = lib.sub("cell", cell)
    if len(cells) != 1:
        raise CheckError(f"{lib.where()}: library holds {len(cells)} cells named {cell}")
    out = {}
    for pin in PINS:
        gs = cells[0].sub("pin", pin)
        if len(gs) != 1:
            raise CheckError(f"{cells[0].where()}: {len(gs)} pin {pin} groups")
        d = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = gs[0].attrs.get(key)
            if v is None:
                raise CheckError(f"{gs[0].where()}: pin {pin} has no {key}")
            d[key] = number(v[0], f"{gs[0].path}:{v[1]}") * cunit
        out[pin] = d
    return out


def nom_temperature(lib):
    v = lib.attrs.get("nom_temperature")
    if v is None:
        raise CheckError(f"{lib.where()}: library has no nom_temperature")
    return number(v[0], f"{lib.path}:{v[1]}")


# --------------------------------------------------------------------------------------------
# The four written libraries: corner (operating conditions) and the netlist each was made from

# corner name: (process, temperature C, supply V) as the specification's section 4.1 gives it
CORNERS = {"hot150": ("tt", 150.0, 1.80), "tt100": ("tt", 100.0, 1.80)}
NETLIST_KINDS = ("plain", "extracted")
LIBRARIES = tuple((c, k) for c in CORNERS for k in NETLIST_KINDS)
EXTRACTED_NETLIST = REPO / "work" / "layout" / f"{CELL}.spice"
CELL_PORTS = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")


def library_path(corner, kind):
    return REPO / "work" / "lib" / f"hd_{corner}_{kind}.lib"


def corner_condition_name(corner):
    """"tt_150C_1v80" for hot150: the operating_conditions name the corner's library carries."""
    if corner not in CORNERS:
        raise CheckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    proc, temp, volt = CORNERS[corner]
    return f"{proc}_{temp:g}C_{volt:.2f}".replace(".", "v")


def library_corner(lib, corner):
    """The corner's temperature (C) as the library's operating_conditions give it, after
    checking them against the corner name: one operating_conditions group, named for the corner
    (e.g. tt_150C_1v80) and the default, with the corner's temperature and voltage;
    nom_temperature and nom_voltage the same; the library named savt_hd__<that name>."""
    _, temp, volt = CORNERS.get(corner, (None, None, None))
    name = corner_condition_name(corner)
    where = lib.where()
    ocs = lib.sub("operating_conditions")
    if len(ocs) != 1:
        raise CheckError(f"{where}: {len(ocs)} operating_conditions groups, not 1 (corner {corner})")
    oc = ocs[0]
    if oc.name().strip('"') != name:
        raise CheckError(f"{oc.where()}: operating_conditions {oc.name()!r}, not {name!r} of corner {corner}")
    def equal_to_corner(group, key, want, label):
        v = group.attrs.get(key)
        if v is None:
            raise CheckError(f"{group.where()}: {label} has no {key}")
        got = number(v[0], f"{lib.path}:{v[1]}")
        if abs(got - want) > 1e-9:
            raise CheckError(f"{lib.path}:{v[1]}: {key} {got:g}, not {want:g} of corner {corner}")

    for key, want in (("temperature", temp), ("voltage", volt)):
        equal_to_corner(oc, key, want, f"operating_conditions {name}")
    d = lib.attrs.get("default_operating_conditions")
    if d is None or d[0].strip('"') != name:
        raise CheckError(f"{where}: default_operating_conditions is not {name!r}")
    for key, want in (("nom_temperature", temp), ("nom_voltage", volt)):
        equal_to_corner(lib, key, want, "library")
    if lib.name().strip('"') != f"savt_hd__{name}":
        raise CheckError(f"{where}: library name {lib.name()!r}, not savt_hd__{name}")
    return number(oc.attrs["temperature"][0], oc.where())


def netlist_path(kind):
    """The netlist a library of this kind was made from: the kit's hd SPICE netlist (plain) or
    Magic's extraction of nand3_1 with parasitic C (extracted, from `make layout`)."""
    if kind == "plain":
        p = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    elif kind == "extracted":
        p = EXTRACTED_NETLIST
    else:
        raise CheckError(f"netlist kind {kind!r} is neither plain nor extracted")
    if not p.is_file():
        raise CheckError(f"{kind} netlist {p} is missing")
    return p


def subckt_ports(path, cell=CELL, want=CELL_PORTS):
    """(ports in the subcircuit's own order, line number) of cell in a SPICE file (the checks'
    own reading: `+` continuation lines joined). The ports must be `want` by name (nand3_1's
    eight unless told; want=None: not checked)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    found = []
    cur = None
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and cur is not None:
            cur[1].extend(raw[1:].split())
            continue
        cur = None
        w = raw.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            cur = (n, w[2:])
            found.append(cur)
    if not found:
        raise CheckError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise CheckError(f"{path}:{found[1][0]}: second .subckt {cell}")
    line, ports = found[0]
    ports = [p for p in ports if "=" not in p]
    if want is not None and sorted(p.upper() for p in ports) != sorted(w.upper() for w in want):
        raise CheckError(f"{path}:{line}: {cell} ports {' '.join(ports)} are not {' '.join(want)}")
    if len(set(p.upper() for p in ports)) != len(ports):
        raise CheckError(f"{path}:{line}: {cell} names a port twice: {' '.join(ports)}")
    return ports, line


def cell_ports(kind):
    path = netlist_path(kind)
    ports, line = subckt_ports(path)
    return path, ports, line


def instance_nodes(ports, a, b, c, y, where="netlist"):
    """The node list of one nand3_1 instance in the subcircuit's own port order, connected by
    port name: inputs a, b, c, output y, VPWR and VPB to vpwr, VGND and VNB to vgnd."""
    by_name = {"A": a, "B": b, "C": c, "Y": y, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    out = []
    for p in ports:
        if p.upper() not in by_name:
            raise CheckError(f"{where}: port {p} of {CELL} has no connection")
        out.append(by_name[p.upper()])
    return " ".join(out)


def axis_index(axis, value, rel=1e-5):
    """Index of value in axis (relative tolerance), or None."""
    for i, a in enumerate(axis):
        if abs(a - value) <= rel * max(abs(a), abs(value)):
            return i
    return None


# --------------------------------------------------------------------------------------------
# Statistics used by the verdicts


def median(xs):
    xs = sorted(xs)
    n = len(xs)
    if n == 0:
        raise CheckError("median of no values")
    return xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])


def worst(items, key):
    """The item with the greatest key (first one on a tie)."""
    best = None
    for it in items:
        if best is None or key(it) > key(best):
            best = it
    if best is None:
        raise CheckError("worst of no items")
    return best


# --------------------------------------------------------------------------------------------
# Rows of MISSES.md (gate G1 itself: checks/judge_g1.py)


def listed_miss(what, misses_path=None):
    """The MISSES.md row whose first cell starts with `what`, or None. A failing test case that
    stays in as a listed miss (it does not fail CI) requires its row; once the case passes, the
    row must go."""
    p = Path(misses_path) if misses_path else REPO / "MISSES.md"
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    for line in p.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells and cells[0].startswith(what):
            return line
    return None


# --------------------------------------------------------------------------------------------
# OpenSTA output lines (the G2 and G3 parsers')

_STA_NUM = r"(-?\d+\.\d+)"
STA_HALF_DIGIT = 0.5e-7     # half a unit of the 7th decimal that the scripts ask OpenSTA for


def _sta_line(line, forms, where, n):
    for kind, rx in forms:
        m = rx.match(line.rstrip())
        if m:
            return kind, m.groups()
    raise CheckError(f"{where}:{n}: line not understood: {line!r}")


def _same_printed(a, b, terms=1):
    """a equals b where a, or b, is made of `terms` numbers each printed with 7 decimals (each
    off by at most half a unit of the last decimal) and held by OpenSTA as 32-bit floats (a
    relative 2^-24 each)."""
    return abs(a - b) <= terms * (STA_HALF_DIGIT + 2.0 ** -24 * max(abs(a), abs(b))) * 1.0001


# --------------------------------------------------------------------------------------------
# G3: timed paths (section 5.4, set-up of section 7): the chain of three nand3_1, and the path
# through every cell kind a library holds once it holds more than one

G3_BOUND = 0.10
SEC7_TCL = TCL / "setup_sec7.tcl"
SEC7_SPEC = {"clock_period": 10.0, "input_transition": 0.05, "output_load": 0.005,
             "input_delay": 0.0, "output_delay": 0.0, "derate": 1.0}


def sec7_values(path=SEC7_TCL):
    """The section 7 set-up as tcl/setup_sec7.tcl sets it (`set sec7_<name> <value>`), checked
    against the specification's values: the ngspice side of G3 uses the same input transition
    and output load as the STA side."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"STA set-up {p} is missing")
    got = {}
    for n, line in enumerate(p.read_text().splitlines(), 1):
        m = re.match(r"^\s*set\s+sec7_(\w+)\s+(\S+)", line)
        if m:
            if not _NUM.match(m.group(2)):
                raise CheckError(f"{p}:{n}: sec7_{m.group(1)} is not a number")
            got[m.group(1)] = float(m.group(2))
    for k, v in SEC7_SPEC.items():
        if k not in got:
            raise CheckError(f"{p}: no sec7_{k}")
        if abs(got[k] - v) > 1e-12:
            raise CheckError(f"{p}: sec7_{k} is {got[k]}, the specification's section 7 says {v}")
    return got


G3_EDGES = ("rise", "fall")      # the edge at the path's input
HD = "sky130_fd_sc_hd__"


class G3Stage(NamedTuple):
    """One cell of a timed path: instance uK, driven on `pin`, output `out`; the other inputs
    tied ((pin, 0 or 1), ...) as ties_rise where the output rises, as ties_fall where it falls;
    inverting: the arc's sense with those ties is negative_unate."""
    inst: str
    cell: str
    pin: str
    out: str
    inverting: bool
    ties_rise: tuple
    ties_fall: tuple

    def ties(self, out_edge):
        return self.ties_rise if out_edge == "rise" else self.ties_fall


# The cell kinds of the path through several kinds, in path order: (cell, driven input, output,
# inverting, side inputs tied where the output rises, where it falls). Each tie is a
# sensitising state of the arc's group (the specification, section 4.4), checked against the
# library's own function (g3_check_ties). Where the group has one sensitising state (nand3_1 A;
# a21oi_2 A1; xor2_1 A, positive_unate with B = 0; einvp_2 A, enabled by TE = 1; clkbuf_8 A)
# the tie is that state. Where it has several, the library writes the greatest value over them
# (section 4.4) and OpenSTA times the path with it, so the simulated path takes, for each edge
# of the cell's output, the state of the longest delay on this path: measured on the path
# through the seven cells at 100 C, plain and extracted alike (run
# work/checks/g3ties-20261217-145617-17904, stage delays plain/extracted in ps):
#   o22ai_1 A1 (A2 = 0), B1 B2 = 10 / 01 / 11: Y falling 79.6/104.1, 69.0/92.6, 62.2/83.0;
#     Y rising 127.6/170.7, 125.8/168.9, 136.6/180.4: 10 where Y falls, 11 where it rises.
#   mux2i_1 A0 (S = 0), A1 = 1 / 0: Y rising 107.3/140.1, 90.8/112.8; Y falling 60.2/79.7,
#     71.5/93.6: A1 = 1 where Y rises, 0 where it falls.
# One tie for both edges would leave the simulated path 20 ps (3.5 %) under the library's on one
# edge. The loads along the path are the next cell's input pins; einvp_2, whose kit load axis
# starts at 3.04 fF, drives clkbuf_8's input (4 fF) and clkbuf_8 the output load.
G3_KINDS = (
    (HD + "nand3_1", "A", "Y", True, (("B", 1), ("C", 1)), (("B", 1), ("C", 1))),
    (HD + "a21oi_2", "A1", "Y", True, (("A2", 1), ("B1", 0)), (("A2", 1), ("B1", 0))),
    (HD + "o22ai_1", "A1", "Y", True, (("A2", 0), ("B1", 1), ("B2", 1)),
     (("A2", 0), ("B1", 1), ("B2", 0))),
    (HD + "xor2_1", "A", "X", False, (("B", 0),), (("B", 0),)),
    (HD + "mux2i_1", "A0", "Y", True, (("A1", 1), ("S", 0)), (("A1", 0), ("S", 0))),
    (HD + "einvp_2", "A", "Z", True, (("TE", 1),), (("TE", 1),)),
    (HD + "clkbuf_8", "A", "X", False, (), ()),
)


def g3_stages(kinds):
    return tuple(G3Stage(f"u{k}", *kd) for k, kd in enumerate(kinds, 1))


G3_CHAIN = g3_stages([G3_KINDS[0]] * 3)
G3_STAGES = tuple(s.inst for s in G3_CHAIN)   # the chain's stages


def g3_kinds_path(cells):
    """The stages of the path through every cell kind in cells, in G3_KINDS order. A cell with
    no place in G3_KINDS is a CheckError: G3 would leave it untimed."""
    known = [k[0] for k in G3_KINDS]
    other = sorted(set(cells) - set(known))
    if other:
        raise CheckError(f"G3 has no place on its path for {', '.join(other)} (it times "
                         f"{', '.join(c[len(HD):] for c in known)})")
    return g3_stages([k for k in G3_KINDS if k[0] in set(cells)])


def g3_paths(cells):
    """{path name: stages} that G3 times with a library holding cells: "chain", the three
    nand3_1, and, once the library holds more than one cell kind (section 5.4), "kinds", the
    path through every kind it holds. A library holding 2 to 4 kinds gets its path through
    those (more than one kind, as section 5.4 asks); the CI sample gives 5, `make all` 7."""
    cells = set(cells)
    if CELL not in cells:
        raise CheckError(f"the library holds no {CELL}: G3 cannot time its chain")
    kinds = g3_kinds_path(cells)
    paths = {"chain": G3_CHAIN}
    if len(kinds) > 1:
        paths["kinds"] = kinds
    return paths


def g3_nets(stages):
    """The path's nets: in, n1, ..., out (stage k drives net k + 1)."""
    return ("in",) + tuple(f"n{k}" for k in range(1, len(stages))) + ("out",)


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def g3_net_edges(stages, edge):
    """The edge at each net of the path (g3_nets) for an edge at the input."""
    out = [edge]
    for st in stages:
        out.append(_flip(out[-1]) if st.inverting else out[-1])
    return tuple(out)


# ---- the cells' functions, as the library writes them

_FN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def liberty_function(expr, values):
    """The value (0 or 1) of a Liberty function expression with the pins' values: ! prefix not,
    ' postfix not, & * or a space and, ^ xor, | + or (inversion first, then xor, then and, then
    or), parentheses, constants 0 and 1. A pin with no value or an unreadable expression is a
    CheckError."""
    toks, pos = [], 0
    text = expr.rstrip()
    while pos < len(text):
        m = _FN_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise CheckError(f"function {expr!r}: cannot read {text[pos:]!r}")
        toks.append(("pin", m.group(1)) if m.group(1) else ("const", int(m.group(2))) if m.group(2)
                    else ("op", m.group(3)))
        pos = m.end()
    k = 0

    def peek():
        return toks[k] if k < len(toks) else ("end", None)

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def primary():
        t = take() if k < len(toks) else ("end", None)
        if t == ("op", "!"):
            return 1 - primary()
        if t == ("op", "("):
            v = or_()
            if peek() != ("op", ")"):
                raise CheckError(f"function {expr!r}: unbalanced parentheses")
            take()
        elif t[0] == "pin":
            if t[1] not in values:
                raise CheckError(f"function {expr!r}: pin {t[1]} has no value")
            v = values[t[1]]
        elif t[0] == "const":
            v = t[1]
        else:
            raise CheckError(f"function {expr!r}: unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            take()
            v = 1 - v
        return v

    def xor_():
        v = primary()
        while peek() == ("op", "^"):
            take()
            v ^= primary()
        return v

    def and_():
        v = xor_()
        while peek() in (("op", "&"), ("op", "*")) or peek()[0] in ("pin", "const") \
                or peek() in (("op", "!"), ("op", "(")):
            if peek() in (("op", "&"), ("op", "*")):
                take()
            v &= xor_()
        return v

    def or_():
        v = and_()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            v |= and_()
        return v

    if not toks:
        raise CheckError(f"function {expr!r} is empty")
    v = or_()
    if k != len(toks):
        raise CheckError(f"function {expr!r}: cannot read from {toks[k][1]!r}")
    return v


def g3_check_ties(lib, stages):
    """Each stage's ties (both sets) sensitise its arc in the library's own cell: every input
    pin of the cell is the driven one or tied, the output's function depends on the driven pin
    with the stage's sense, and a three_state output is enabled. A CheckError names the cell."""
    for st in stages:
        cells = lib.sub("cell", st.cell)
        if len(cells) != 1:
            raise CheckError(f"{lib.where()}: {len(cells)} cell groups {st.cell}, not 1")
        c = cells[0]
        pins = {p.name(): p for p in c.sub("pin")}
        inputs = {n for n, p in pins.items() if p.attr("direction") == "input"}
        if st.out not in pins or pins[st.out].attr("function") is None:
            raise CheckError(f"{c.where()}: {st.cell} has no output {st.out} with a function")
        o = pins[st.out]
        for ties in (st.ties_rise, st.ties_fall):
            given = {p for p, _ in ties} | {st.pin}
            if inputs != given or len(ties) + 1 != len(given):
                raise CheckError(f"{c.where()}: {st.cell} inputs {sorted(inputs)}, G3 drives or "
                                 f"ties {sorted(given)}")
            y = {}
            for v in (0, 1):
                vals = dict(ties)
                vals[st.pin] = v
                y[v] = liberty_function(o.attr("function"), vals)
                ts = o.attr("three_state")
                if ts is not None and liberty_function(ts, vals) != 0:
                    raise CheckError(f"{o.where()}: {st.cell} {st.out} is high impedance with "
                                     f"{_ties_text(ties)} ({st.pin}={v}): three_state {ts!r}")
            if y[0] == y[1]:
                raise CheckError(f"{o.where()}: {st.cell} {st.out} = {o.attr('function')!r} does "
                                 f"not depend on {st.pin} with {_ties_text(ties)}")
            if (y[1] == 0) != st.inverting:
                raise CheckError(f"{o.where()}: {st.cell} {st.pin} -> {st.out} is "
                                 f"{'positive' if y[1] else 'negative'}_unate with "
                                 f"{_ties_text(ties)}, not "
                                 f"{'negative' if st.inverting else 'positive'}_unate")


def _ties_text(ties):
    return ", ".join(f"{p}={v}" for p, v in ties) or "no side input"


def g3_path_text(stages):
    """One line naming the path: cell kinds, driven pins and ties."""
    def ties(st):
        if not st.ties_rise:
            return ""
        if st.ties_rise == st.ties_fall:
            return f" ({_ties_text(st.ties_rise)})"
        return f" ({_ties_text(st.ties_rise)} where {st.out} rises, {_ties_text(st.ties_fall)} where it falls)"
    return " -> ".join(f"{st.cell[len(HD):]} {st.pin}->{st.out}{ties(st)}" for st in stages)


# ---- which cells a library holds

def g3_library_cells(lib, listed, kind, misses_path=None):
    """The cell names the library holds, after checking them against the run's cell list
    (conftest.listed_cells()): every listed cell must be there, except, in an extracted
    library, a cell left out for missing G1 and named on MISSES.md (a row whose first cell
    names the cell and 'extracted', its measured value an error in %); a cell the list does not name
    is a CheckError too."""
    held = [c.name() for c in lib.sub("cell")]
    if len(set(held)) != len(held):
        raise CheckError(f"{lib.where()}: a cell group given twice: {sorted(held)}")
    missing = [c for c in listed if c not in held]
    if missing and kind == "extracted":
        p = Path(misses_path) if misses_path else REPO / "MISSES.md"
        if not p.is_file():
            raise CheckError(f"{p} is missing")
        rows = [[x.strip().lower() for x in ln.strip().strip("|").split("|")]
                for ln in p.read_text().splitlines() if ln.startswith("|")]

        def excused(c):
            return any(re.search(rf"\b{re.escape(c[len(HD):])}\b", r[0]) and "extracted" in r[0]
                       and len(r) > 1 and re.search(r"\d\s*%", r[1]) for r in rows)
        missing = [c for c in missing if not excused(c)]
    if missing:
        raise CheckError(f"{lib.where()}: the cell list names {', '.join(missing)}, which the "
                         f"library does not hold")
    extra = [c for c in held if c not in listed]
    if extra:
        raise CheckError(f"{lib.where()}: holds {', '.join(extra)}, which the cell list does not name")
    return held


# ---- the netlists the paths are simulated with

KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LAYOUT_DIR = REPO / "work" / "layout"


def kit_netlist():
    p = Path(pdk_root(), KIT_NETLIST)
    if not p.is_file():
        raise CheckError(f"the kit's hd netlist {p} is missing")
    return p


def cell_netlist(kind, cell, layout_dir=None):
    """The netlist of a cell of the netlist kind: the kit's hd SPICE netlist (plain) or Magic's
    extraction with parasitic C, <layout_dir>/<cell>.spice (extracted; work/layout/)."""
    if kind == "plain":
        return kit_netlist()
    if kind == "extracted":
        p = (Path(layout_dir or LAYOUT_DIR) / f"{cell}.spice").resolve()
        if not p.is_file():
            raise CheckError(f"extracted netlist {p} is missing")
        return p
    raise CheckError(f"netlist kind {kind!r} is neither plain nor extracted")


@functools.lru_cache(maxsize=None)
def _kit_ports(netlist, cell):
    return tuple(subckt_ports(netlist, cell, want=None)[0])


def cell_subckt_ports(path, cell):
    """The cell's ports in the subcircuit's own order in the SPICE file path, checked by name
    against the ports of the kit's hd netlist's subcircuit of the cell."""
    return subckt_ports(path, cell, want=_kit_ports(kit_netlist(), cell))[0]


def g3_instance(name, st, ties, a, y, ports, where):
    """The instance line x<name> of a stage: its ports connected by name (driven pin a, output
    y, ties to vpwr or vgnd, VPWR and VPB to vpwr, VGND and VNB to vgnd)."""
    by = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", st.pin.upper(): a,
          st.out.upper(): y}
    by.update({p.upper(): ("vpwr" if v else "vgnd") for p, v in ties})
    nodes = []
    for p in ports:
        if p.upper() not in by:
            raise CheckError(f"{where}: port {p} of {st.cell} has no connection")
        nodes.append(by[p.upper()])
    if len(set(p.upper() for p in ports)) != len(by):
        raise CheckError(f"{where}: {st.cell} ports {' '.join(ports)} leave a connection unmade")
    return f"x{name} {' '.join(nodes)} {st.cell}"


G3_STEPS_PER_EDGE = 40       # time steps over the fastest edge at most
G3_FASTEST_NS = 0.015        # the fastest 20-80 % edge the step is tied to (checked in each run)
G3_BOUND_FACTOR = 3          # the run stops after this many times the points its step needs


def g3_times(stages, step_scale=1.0):
    """(t2, tstop, tend, maxstep) in ns: the input rises at 0.2 ns and falls at t2; each edge
    has 1 ns plus 0.5 ns a stage to settle; maxstep puts G3_STEPS_PER_EDGE steps on the faster
    of the input ramp and G3_FASTEST_NS."""
    tr = sec7_values()["input_transition"] / 0.6
    gap = 1.0 + 0.5 * len(stages)
    t2 = 0.2 + tr + gap
    tstop = t2 + tr + gap
    maxstep = min(tr, G3_FASTEST_NS) / G3_STEPS_PER_EDGE * step_scale
    return t2, tstop, tstop - 0.05, maxstep


# The simulated path is built twice in one circuit on the one input source: copy "r" is timed
# on the input's rise, copy "f" on its fall, each stage tied as its output's edge there asks
# (G3Stage.ties). Both copies go through both edges (their every net is checked), and nothing
# joins them but the ideal input and supply sources.
G3_COPIES = (("r", "rise"), ("f", "fall"))


def g3_copy_nets(stages, copy):
    return ("in",) + tuple(f"{copy}_{n}" for n in g3_nets(stages)[1:])


def g3_deck(netlist_kind, temp, stages=G3_CHAIN, layout_dir=None, step_scale=1.0):
    """The filled G3 deck (checks/decks/g3_path.sp): the path's cells of the netlist kind at
    temp, input transition and output load from tcl/setup_sec7.tcl, ports by name; the two
    copies of G3_COPIES."""
    sec7 = sec7_values()
    files, lines, meas = [], [], []
    for st in stages:
        path = cell_netlist(netlist_kind, st.cell, layout_dir)
        if path not in files:
            files.append(path)
    t2, tstop, tend, maxstep = g3_times(stages, step_scale)
    half = VDD / 2
    for copy, e in G3_COPIES:
        nets = g3_copy_nets(stages, copy)
        ed = g3_net_edges(stages, e)
        lines.append(f"* copy {copy}: timed on the input's {e}")
        for k, st in enumerate(stages):
            path = cell_netlist(netlist_kind, st.cell, layout_dir)
            lines.append(g3_instance(f"{copy}_{st.inst}", st, st.ties(ed[k + 1]), nets[k], nets[k + 1],
                                     cell_subckt_ports(path, st.cell), path))
        lines.append(f"c{copy}_out {nets[-1]} 0 {{cl}}")
        meas.append(f"meas tran path_in_{e} trig v(in) val={half} {ed[0]}=1 "
                    f"targ v({nets[-1]}) val={half} {ed[-1]}=1")
        for k, st in enumerate(stages):
            meas.append(f"meas tran {st.inst}_in_{e} trig v({nets[k]}) val={half} {ed[k]}=1 "
                        f"targ v({nets[k + 1]}) val={half} {ed[k + 1]}=1")
    for copy, _ in G3_COPIES:
        nets = g3_copy_nets(stages, copy)
        for e in G3_EDGES:
            ed = g3_net_edges(stages, e)
            for k, net in enumerate(nets[1:], 1):
                lo, hi = (0.2 * VDD, 0.8 * VDD) if ed[k] == "rise" else (0.8 * VDD, 0.2 * VDD)
                meas.append(f"meas tran {net}_tt_{e} trig v({net}) val={lo:.4g} {ed[k]}=1 "
                            f"targ v({net}) val={hi:.4g} {ed[k]}=1")
    for net in ("in",) + tuple(n for c, _ in G3_COPIES for n in g3_copy_nets(stages, c)[1:]):
        meas.append(f"meas tran {net}_at_t2 find v({net}) at={t2:.6g}n")
        meas.append(f"meas tran {net}_at_end find v({net}) at={tend:.6g}n")
    bound = G3_BOUND_FACTOR * math.ceil(tstop / maxstep)
    return fill("g3_path.sp", dict(
        pdk_root=pdk_root(), includes="\n".join(f'.include "{p}"' for p in files),
        instances="\n".join(lines), measures="\n".join(meas),
        slew_ns=repr(sec7["input_transition"]), load_pf=repr(sec7["output_load"]),
        temp_c=f"{temp:g}", t2_ns=f"{t2:.6g}", tstop_ns=f"{tstop:.6g}",
        maxstep_ns=f"{maxstep:.6g}", bound=bound))


def g3_meas_names(stages):
    names = [f"path_in_{e}" for e in G3_EDGES]
    names += [f"{st.inst}_in_{e}" for e in G3_EDGES for st in stages]
    for copy, _ in G3_COPIES:
        nets = g3_copy_nets(stages, copy)[1:]
        names += [f"{n}_tt_{e}" for e in G3_EDGES for n in nets]
        names += [f"{n}_at_{w}" for n in nets for w in ("t2", "end")]
    names += ["in_at_t2", "in_at_end"]
    return names


def _deck_number(deck, rx, what):
    m = re.search(rx, deck, re.M)
    if not m:
        raise CheckError(f"G3 deck: no {what}")
    return float(m.group(1))


def parse_g3_sim(out, stages=G3_CHAIN, where="ngspice output", deck=None):
    """{"rise"/"fall": seconds, "stages": {(edge, stage): seconds}, "points": time points,
    "fastest": seconds} from the G3 deck's output: the path from input 50 % to output 50 % (on
    the copy timed on that edge), each stage's own 50-50 delay (they must add up to the
    path's), every net of both copies at its rail (within 1 % of VDD) before the input falls
    and at the end, every net's 20-80 % time no faster than G3_FASTEST_NS (the edge the step is
    tied to), and, where the deck text is given, the run within its bound of time points
    (`stop after`)."""
    v = parse_meas(out, g3_meas_names(stages), where)
    for e, when in (("rise", "t2"), ("fall", "end")):
        ed = g3_net_edges(stages, e)
        for copy, _ in G3_COPIES:
            for net, x_edge in zip(g3_copy_nets(stages, copy), ed):
                x = v[f"{net}_at_{when}"]
                want = VDD if x_edge == "rise" else 0.0
                if abs(x - want) > 0.01 * VDD:
                    raise CheckError(f"{where}: net {net} did not settle after a {e} at the input "
                                     f"({x:.4g} V at {when}, not {want:g} V)")
    res = {e: v[f"path_in_{e}"] for e in G3_EDGES}
    res["stages"] = {(e, st.inst): v[f"{st.inst}_in_{e}"] for e in G3_EDGES for st in stages}
    for e in G3_EDGES:
        total = sum(res["stages"][(e, st.inst)] for st in stages)
        if res[e] <= 0 or abs(total - res[e]) > 1e-3 * res[e]:
            raise CheckError(f"{where}: the stages of a {e} at the input add to {total:.6g} s, "
                             f"the path's delay is {res[e]:.6g} s")
    tts = [(v[f"{n}_tt_{e}"], n, e) for c, _ in G3_COPIES for n in g3_copy_nets(stages, c)[1:]
           for e in G3_EDGES]
    fastest, fn, fe = min(tts)
    if not fastest > 0 or fastest < G3_FASTEST_NS * 1e-9 * (1 - 1e-9):
        raise CheckError(f"{where}: net {fn} takes {fastest * 1e12:.2f} ps from 20 to 80 % after a "
                         f"{fe} at the input, faster than the {G3_FASTEST_NS * 1e3:g} ps the "
                         f"deck's step is tied to")
    res["fastest"] = fastest
    pts = [ln.split() for ln in out.splitlines() if ln.startswith("SIMCHECK-POINTS")]
    if len(pts) != 1 or len(pts[0]) != 2 or not _NUM.match(pts[0][1]):
        raise CheckError(f"{where}: no single 'SIMCHECK-POINTS <count>' line")
    res["points"] = int(float(pts[0][1]))
    if deck is not None:
        bound = _deck_number(deck, r"^stop after (\d+)\s*$", "'stop after' bound")
        if res["points"] >= bound:
            raise CheckError(f"{where}: the transient reached its bound of {bound:.0f} time points")
        res["bound"] = int(bound)
    return res


def g3_sim(netlist_kind, temp, folder, stages=G3_CHAIN, name=None, layout_dir=None,
           step_scale=1.0):
    """One transient of the path of the netlist kind at temp (checks/decks/g3_path.sp):
    parse_g3_sim's figures, and "run": the deck's file."""
    name = name or f"g3_chain_{netlist_kind}_{temp:g}C"
    deck = g3_deck(netlist_kind, temp, stages, layout_dir, step_scale)
    out = run_ngspice(deck, folder, name, temp_c=temp)
    res = parse_g3_sim(out, stages, f"ngspice run {Path(folder) / name}.sp", deck)
    res["run"] = Path(folder) / f"{name}.sp"
    return res


# ---- OpenSTA's side

def g3_verilog(stages, module):
    """The structural Verilog of the path (ports in and out, nets n1...; side inputs tied with
    1'b0 and 1'b1, which OpenSTA reads as constants, as in the simulated copy timed on the
    input's rise: OpenSTA's arc is the same with either sensitising state, the library's
    groups having no `when`)."""
    nets = g3_nets(stages)
    edges = g3_net_edges(stages, "rise")
    v = [f"module {module} (in, out);", "  input in;", "  output out;"]
    if len(nets) > 2:
        v.append(f"  wire {', '.join(nets[1:-1])};")
    for k, st in enumerate(stages):
        ties = st.ties(edges[k + 1])
        conns = [f".{st.pin}({nets[k]})"] + [f".{p}(1'b{b})" for p, b in ties] + \
                [f".{st.out}({nets[k + 1]})"]
        v.append(f"  {st.cell} {st.inst} ({', '.join(conns)});")
    v.append("endmodule")
    return "\n".join(v) + "\n"


_G3_LINES = [(k, re.compile(rx.replace("{N}", _STA_NUM))) for k, rx in (
    ("blank", r"^$"),
    ("report", r"^SIMCHECK-REPORT (rise|fall)$"),
    ("end", r"^SIMCHECK-END$"),
    ("startpoint", r"^Startpoint: (.*)$"),
    ("endpoint", r"^Endpoint: (.*)$"),
    ("group", r"^Path Group: (\S+)$"),
    ("type", r"^Path Type: (\S+)$"),
    ("header", r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    ("rule", r"^-{20,}$"),
    ("clock", r"^\s+{N}\s+{N}\s+{N}\s+clock clk \((rise|fall) edge\)$"),
    ("network", r"^\s+{N}\s+{N}\s+clock network delay \(ideal\)$"),
    ("pessimism", r"^\s+{N}\s+{N}\s+clock reconvergence pessimism$"),
    ("in_ext", r"^\s+{N}\s+{N} ([\^v]) input external delay$"),
    ("out_ext", r"^\s+{N}\s+{N}\s+output external delay$"),
    ("pin", r"^\s+(?:{N}\s+)?{N}\s+{N}\s+{N} ([\^v]) (\S+) \((\S+)\)$"),
    ("arrival", r"^\s+{N}\s+data arrival time$"),
    ("required", r"^\s+{N}\s+data required time$"),
    ("slack", r"^\s+{N}\s+slack \((MET|VIOLATED)\)$"),
)]


def g3_path_pins(stages):
    """The path report's pin lines as the script's netlist makes them: (pin, cell or port,
    edge flipped against the input's or not, role: port_in, in, out, port_out)."""
    rows = [("in", "in", 0, "port_in")]
    flip = 0
    for st in stages:
        rows.append((f"{st.inst}/{st.pin}", st.cell, flip, "in"))
        flip ^= int(st.inverting)
        rows.append((f"{st.inst}/{st.out}", st.cell, flip, "out"))
    rows.append(("out", "out", flip, "port_out"))
    return rows


def parse_g3_paths(text, where="sta output", sec7=None, stages=G3_CHAIN):
    """{edge at the path's input: {"arrival": seconds, "stages": {stage: seconds}}} from the
    g3_path.tcl path reports (times in ns).

    Strict: every line must be of a form of _G3_LINES, and each report must be the path of the
    stages from port in to port out, pin by pin, each cell's output edge flipped from its input's
    where the stage inverts and the same where not (a tie that OpenSTA did not take as a
    constant shows here as the other sense), each Time the one above plus its Delay, the input
    slew and output load those of section 7, no wire delay, and the data arrival time that at
    out; the required time the clock period less the output delay, and the slack their
    difference."""
    sec7 = sec7 or SEC7_SPEC
    rows = g3_path_pins(stages)
    last_out = rows[-2][0]
    res = {}
    cur = None
    ended = False

    def close(n):
        if cur is None:
            return
        e = cur["edge"]
        if len(cur["pins"]) != len(rows):
            raise CheckError(f"{where}:{n}: the {e} report holds {len(cur['pins'])} path lines, "
                             f"not the path's {len(rows)}")
        if cur.get("arrival") is None or cur.get("neg_arrival") is None or cur.get("slack") is None:
            raise CheckError(f"{where}:{n}: the {e} report is cut short")
        res[e] = dict(arrival=cur["arrival"] * 1e-9,
                      stages={st.inst: cur["stage"][st.inst] * 1e-9 for st in stages})

    for n, line in enumerate(text.splitlines(), 1):
        kind, g = _sta_line(line, _G3_LINES, where, n)
        if kind == "blank":
            continue
        if ended:
            raise CheckError(f"{where}:{n}: output after SIMCHECK-END: {line!r}")
        if kind in ("report", "end"):
            close(n)
            cur = None
            if kind == "end":
                ended = True
                continue
            if g[0] in res:
                raise CheckError(f"{where}:{n}: second report for a {g[0]} at the path's input")
            cur = dict(edge=g[0], pins=[], time=None, required=None, stage={}, arrival=None,
                       neg_arrival=None, slack=None)
            continue
        if cur is None:
            raise CheckError(f"{where}:{n}: {line.strip()!r} outside a path report")
        e = cur["edge"]
        if kind == "startpoint":
            if g[0] != "in (input port clocked by clk)":
                raise CheckError(f"{where}:{n}: the path starts at {g[0]!r}, not the port in")
        elif kind == "endpoint":
            if g[0] != "out (output port clocked by clk)":
                raise CheckError(f"{where}:{n}: the path ends at {g[0]!r}, not the port out")
        elif kind == "group":
            if g[0] != "clk":
                raise CheckError(f"{where}:{n}: path group {g[0]}")
        elif kind == "type":
            if g[0] != "max":
                raise CheckError(f"{where}:{n}: path type {g[0]}, not max")
        elif kind in ("in_ext", "pin"):
            vals = [float(x) for x in (g[:-3] if kind == "pin" else g[:2]) if x is not None]
            if kind == "in_ext":
                if g[2] != ("^" if e == "rise" else "v") or vals[0] != sec7["input_delay"]:
                    raise CheckError(f"{where}:{n}: input external delay {line.strip()!r}")
                cur["time"] = vals[1]
                continue
            k = len(cur["pins"])
            if k >= len(rows) or cur["time"] is None:
                raise CheckError(f"{where}:{n}: path line {line.strip()!r} out of place")
            pin, cell, flip, role = rows[k]
            want_edge = ("^" if (e == "rise") != bool(flip) else "v")
            edge_mark, name, cname = g[-3], g[-2], g[-1]
            if name != pin or cname != cell or edge_mark != want_edge:
                raise CheckError(f"{where}:{n}: path line {k} is {edge_mark} {name} ({cname}), "
                                 f"not {want_edge} {pin} ({cell})")
            slew, delay, time_ = vals[-3], vals[-2], vals[-1]
            if not _same_printed(time_, cur["time"] + delay, 3):
                raise CheckError(f"{where}:{n}: time {time_} is not {cur['time']} + {delay}")
            if role == "port_in" and not _same_printed(slew, sec7["input_transition"]):
                raise CheckError(f"{where}:{n}: input slew {slew}, not {sec7['input_transition']}")
            if pin == last_out and (len(vals) != 4 or not _same_printed(vals[0], sec7["output_load"])):
                raise CheckError(f"{where}:{n}: load at out {vals[0] if len(vals) == 4 else None}, "
                                 f"not {sec7['output_load']}")
            if role == "out":
                u = pin.split("/")[0]
                cur["stage"][u] = cur["stage"].get(u, 0.0) + delay
            elif delay != 0.0:
                raise CheckError(f"{where}:{n}: a wire delay {delay} on ideal wires")
            cur["time"] = time_
            cur["pins"].append(pin)
        elif kind == "arrival":
            v = float(g[0])
            if cur["arrival"] is None:
                if len(cur["pins"]) != len(rows) or not _same_printed(v, cur["time"]):
                    raise CheckError(f"{where}:{n}: data arrival time {v} is not the arrival at out "
                                     f"{cur['time']}")
                if not v > 0:
                    raise CheckError(f"{where}:{n}: data arrival time {v}")
                cur["arrival"] = v
            elif cur["neg_arrival"] is None and cur["required"] is not None:
                if not _same_printed(v, -cur["arrival"]):
                    raise CheckError(f"{where}:{n}: data arrival time {v} in the summary, not "
                                     f"-{cur['arrival']}")
                cur["neg_arrival"] = v
            else:
                raise CheckError(f"{where}:{n}: data arrival time out of place")
        elif kind == "required":
            v = float(g[0])
            want = sec7["clock_period"] - sec7["output_delay"]
            if not _same_printed(v, want):
                raise CheckError(f"{where}:{n}: data required time {v}, not {want}")
            cur["required"] = v
        elif kind == "slack":
            v = float(g[0])
            if cur["neg_arrival"] is None or not _same_printed(v, cur["required"] - cur["arrival"], 3):
                raise CheckError(f"{where}:{n}: slack {v} is not the required less the arrival time")
            if (g[1] == "MET") != (v >= 0):
                raise CheckError(f"{where}:{n}: slack {v} marked {g[1]}")
            cur["slack"] = v
        elif kind == "clock":
            if g[3] != "rise" or float(g[1]) not in (0.0, sec7["clock_period"]):
                raise CheckError(f"{where}:{n}: clock line {line.strip()!r}")
        elif kind in ("network", "pessimism", "out_ext"):
            if float(g[0]) != 0.0:
                raise CheckError(f"{where}:{n}: {line.strip()!r} adds a delay")
        # header and rule lines carry nothing
    if not ended:
        raise CheckError(f"{where}: no SIMCHECK-END line: the script did not finish")
    for e in G3_EDGES:
        if e not in res:
            raise CheckError(f"{where}: no path report for a {e} at the path's input")
    return res


def parse_g3_sta(text, where="sta output", stages=G3_CHAIN):
    """{edge at the path's input: seconds of the data arrival time at out} (parse_g3_paths)."""
    return {e: r["arrival"] for e, r in parse_g3_paths(text, where, stages=stages).items()}


def g3_sta(lib_path, folder, stages=G3_CHAIN, name="g3_path"):
    """OpenSTA's path with the library: the path's Verilog written to <folder>/<name>.v, read
    by tcl/g3_path.tcl with the library; parse_g3_paths of its output (<folder>/<name>.log)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise CheckError(f"library {lib_path} is missing")
    sec7 = sec7_values()
    top = f"g3_{name}"
    net = Path(folder) / f"{name}.v"
    net.write_text(g3_verilog(stages, top))
    out = run_sta("g3_path.tcl", {"SIMCHECK_LIB": lib_path.resolve(), "SIMCHECK_VERILOG": net.resolve(),
                                  "SIMCHECK_TOP": top}, folder, name)
    return parse_g3_paths(out, f"sta output in {folder}/{name}.log", sec7, stages)


# ---- the verdicts

def g3_judge(sim, sta):
    """G3's verdict on one path: ({edge: (relative error, passes)}, passes, worst edge).

    sim, sta: {edge at the path's input: seconds}, the same edges (rise and fall). The worst
    edge is the one of greatest |relative error| (the first given on a tie), and the verdict is
    its error against G3_BOUND."""
    edges = [e for e in sim if e in G3_EDGES]
    if sorted(edges) != sorted(G3_EDGES) or sorted(e for e in sta if e in G3_EDGES) != sorted(G3_EDGES):
        raise CheckError(f"G3: values for {sorted(sim)} simulated and {sorted(sta)} timed, "
                         f"not {list(G3_EDGES)}")
    res = {}
    for e in edges:
        if not (sim[e] > 0 and math.isfinite(sim[e]) and math.isfinite(sta[e])):
            raise CheckError(f"G3: {e}: simulated {sim[e]}, timed {sta[e]}")
        rel = (sta[e] - sim[e]) / sim[e]
        res[e] = (rel, abs(rel) <= G3_BOUND)
    w = worst(edges, key=lambda e: abs(res[e][0]))
    return res, abs(res[w][0]) <= G3_BOUND, w


def g3_library_verdict(per_path):
    """G3's verdict on a library over its paths: per_path {path name: (sim, sta)} as g3_judge
    takes them. Returns ({path: g3_judge result}, passes, (worst path, worst edge)): the worst
    is the (path, edge) of greatest |relative error| (the first given on a tie); the library
    passes when it is within G3_BOUND, i.e. every path's every edge is."""
    if not per_path:
        raise CheckError("G3: no path to judge")
    res = {p: g3_judge(sim, sta) for p, (sim, sta) in per_path.items()}
    w = worst([(p, r[2]) for p, r in res.items()], key=lambda pe: abs(res[pe[0]][0][pe[1]][0]))
    return res, abs(res[w[0]][0][w[1]][0]) <= G3_BOUND, w


# --------------------------------------------------------------------------------------------
# Independent device figures: the checks' own low-VDS sweep (checks/decks/dev_idvg.sp) and their
# own code for the Y-function chain (the specification, section 3.7; "Extraction des paramètres
# électriques sur les transistors CMOS de technologies avancées", section 2.1, equations 1 and 2
# and the steps of its figure 1). The definitions (windows, regressions 1-3, the root search
# for Vth2, the verification) are the ones savt's chain is specified by; the code is this file's.

DEV_TEMPS = (-40, 25, 125, 150)
DEV_VDS = 0.013            # V, magnitude
DEV_VG_STOP = 1.8          # V, magnitude
DEV_VG_STEP = 0.005        # V
DEV_FILES = {-40: "idvg_m40.txt", 25: "idvg_25.txt", 125: "idvg_125.txt", 150: "idvg_150.txt"}
DEV_STRESS = ("sa", "sb", "sd")   # the layout-stress instance parameters kept as placed

DEV_ABOVE = 0.3            # a window starts this far above its threshold (V)
DEV_EPS = 1e-9             # V, grid tolerance of a window's start
DEV_MIN_POINTS = 30        # points a window must hold
DEV_ROUNDS = 20            # window-following rounds before the chain gives up
DEV_MOVE = 0.05            # window start moved by this much either way (V)
DEV_SCAN_BELOW = 0.4       # the Vth2 scan starts this far below regression 1's Vth (V)
DEV_SCAN_ABOVE = 0.05      # ... and stops this far above it (V)
DEV_SCAN_GAP = 0.05        # ... or this far below the window's first point (V)
DEV_SCAN_STEP = 0.001      # V
DEV_HALVINGS = 60

# Key phrases of the reasons the chain gives for an undefined quantity (savt's report must give
# the same reason where savt writes `undefined`; "no self-consistent threshold" is the
# specification's wording, the shared definitions' step 5)
DEV_WHY_POINTS = "fewer than 30 points"
DEV_WHY_SLOPE = "slope not positive"
DEV_WHY_SETTLE = "did not settle"
DEV_WHY_NOROOT = "no self-consistent threshold"


def dev_polarity(model):
    if model.startswith("nfet"):
        return "n"
    if model.startswith("pfet"):
        return "p"
    raise CheckError(f"model {model!r} is neither an nfet nor a pfet")


def dev_label(dev):
    """`pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28` for (model, w, l, m, sa, sb, sd)."""
    model, w, l, m = dev[:4]
    s = f"{model} {w:g}/{l:g}" + (f" m={m}" if m != 1 else "")
    return s + "".join(f" {k}={v:g}" for k, v in zip(DEV_STRESS, dev[4:]) if v is not None)


def read_wrdata(path, ncols):
    """Rows of floats from an ngspice wrdata file with one header line; every line must parse."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"sweep output {p} is missing")
    lines = p.read_text().splitlines()
    if not lines or not lines[0].split() or _NUM.match(lines[0].split()[0]):
        raise CheckError(f"{p}:1: no header line")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != ncols or not all(_NUM.match(x) for x in parts):
            raise CheckError(f"{p}:{n}: cannot read {line!r}")
        rows.append([float(x) for x in parts])
    if len(rows) < 10:
        raise CheckError(f"{p}: only {len(rows)} rows")
    return rows


def dev_deck(dev):
    """checks/decks/dev_idvg.sp filled for one device as placed: (model, w, l, m, sa, sb, sd),
    sa/sb/sd None where the netlist gives none."""
    model, w, l, m = dev[:4]
    sign = "" if dev_polarity(model) == "n" else "-"
    stress = "".join(f" {k}={v:g}" for k, v in zip(DEV_STRESS, dev[4:]) if v is not None)
    return fill("dev_idvg.sp", dict(pdk_root=pdk_root(), sign=sign, model=model, w_um=f"{w:g}",
                                    l_um=f"{l:g}", m=int(m), stress=stress))


_ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def dev_read_sweep(folder, stdout, polarity):
    """{temp: (|VG| list, |ID| list)} from one run of dev_idvg.sp. The temperature of every
    analysis is checked twice: the four `Doing analysis at TEMP` lines ngspice prints, in order,
    and the deck's sensor (a B-source of value `temper`) in every row of every file. The gate
    sweep must run 0 to 1.8 V in 5 mV steps with the device's signs, and the current at its end
    must flow the way the device conducts."""
    temps = [float(t) for t in _ANALYSIS_TEMP.findall(stdout)]
    if len(temps) != len(DEV_TEMPS) or any(abs(a - b) > 1e-6 for a, b in zip(temps, DEV_TEMPS)):
        raise CheckError(f"{folder}: ngspice ran its analyses at {temps} C, not at {list(DEV_TEMPS)} C")
    sgn = 1.0 if polarity == "n" else -1.0
    npts = round(DEV_VG_STOP / DEV_VG_STEP) + 1
    out = {}
    for t in DEV_TEMPS:
        f = Path(folder) / DEV_FILES[t]
        rows = read_wrdata(f, 4)
        if len(rows) != npts:
            raise CheckError(f"{f}: {len(rows)} rows, not {npts}")
        for n, r in enumerate(rows, 2):
            if abs(r[3] - t) > 1e-6:
                raise CheckError(f"{f}:{n}: temperature sensor reads {r[3]} C, not {t} C")
            if abs(sgn * r[1] - (n - 2) * DEV_VG_STEP) > 1e-9:
                raise CheckError(f"{f}:{n}: gate at {r[1]} V, not {sgn * (n - 2) * DEV_VG_STEP:.3f} V")
        if not sgn * rows[-1][2] < 0:
            raise CheckError(f"{f}: drain current {rows[-1][2]} A at the sweep's end has the wrong sign")
        out[t] = ([abs(r[1]) for r in rows], [abs(r[2]) for r in rows])
    return out


def dev_sweep(dev, folder):
    """Runs checks/decks/dev_idvg.sp on one device in folder; {temp: (|VG|, |ID|)}."""
    stdout = run_ngspice(dev_deck(dev), folder, "dev_idvg")
    return dev_read_sweep(folder, stdout, dev_polarity(dev[0]))


def deriv3(x, f):
    """df/dx by three-point formulas on the given points: central (Lagrange, for any spacing)
    on interior points, one-sided three-point at the two ends."""
    n = len(x)
    if n < 3:
        raise CheckError("a three-point derivative needs three points")
    d = [0.0] * n
    for i in range(1, n - 1):
        h1, h2 = x[i] - x[i - 1], x[i + 1] - x[i]
        d[i] = (-h2 / (h1 * (h1 + h2)) * f[i - 1] + (h2 - h1) / (h1 * h2) * f[i]
                + h1 / (h2 * (h1 + h2)) * f[i + 1])
    h1, h2 = x[1] - x[0], x[2] - x[1]
    d[0] = (-(2 * h1 + h2) / (h1 * (h1 + h2)) * f[0] + (h1 + h2) / (h1 * h2) * f[1]
            - h1 / (h2 * (h1 + h2)) * f[2])
    h1, h2 = x[-2] - x[-3], x[-1] - x[-2]
    d[-1] = (h2 / (h1 * (h1 + h2)) * f[-3] - (h1 + h2) / (h1 * h2) * f[-2]
             + (h1 + 2 * h2) / (h2 * (h1 + h2)) * f[-1])
    return d


def line_fit(xs, ys):
    """Least-squares straight line y = a x + c (centred sums); returns (a, c)."""
    n = len(xs)
    xm, ym = sum(xs) / n, sum(ys) / n
    sxx = sum((x - xm) ** 2 for x in xs)
    if not sxx > 0:
        raise CheckError("a straight-line fit over a single abscissa")
    a = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sxx
    return a, ym - a * xm


def first_index(values, key=lambda v: v):
    """Index of the greatest value; the first one where several are equal."""
    best = None
    for k, v in enumerate(values):
        if best is None or key(v) > key(values[best]):
            best = k
    return best


def nearest_root(roots, target):
    """The root nearest target; the lower one where two are equally near."""
    return min(sorted(roots), key=lambda r: abs(r - target)) if roots else None


class _Undefined(Exception):
    """A chain quantity that is undefined, with the reason."""


class _Window:
    """One fixed window of regressions 2 and 3: the curve's points at the given indices.

    Regression 2 fits 1/x on (VD/ID, -1, -x), x = VG - V, unweighted. Those three regressors
    span the same space as (VD/ID, 1, VG) whatever V is, so the least-squares problem has one
    matrix per window: it is factored once here (modified Gram-Schmidt, twice, on unit-norm
    columns) and each trial V only projects its right-hand side 1/x."""

    def __init__(self, curve, idx):
        self.idx = idx
        self.vg = [curve.vg[i] for i in idx]
        self.y = [curve.y[i] for i in idx]
        cols = [[DEV_VDS / curve.id[i] for i in idx], [1.0] * len(idx), list(self.vg)]
        self.scale = [math.sqrt(sum(v * v for v in c)) for c in cols]
        cols = [[v / s for v in c] for c, s in zip(cols, self.scale)]
        q, r = [], [[0.0] * 3 for _ in range(3)]
        for j, c in enumerate(cols):
            v = list(c)
            for _ in range(2):
                for k in range(j):
                    p = sum(a * b for a, b in zip(q[k], v))
                    r[k][j] += p
                    v = [a - p * b for a, b in zip(v, q[k])]
            nv = math.sqrt(sum(a * a for a in v))
            if not nv > 1e-12:
                raise CheckError("regression 2's regressors are dependent on this window")
            r[j][j] = nv
            q.append([a / nv for a in v])
        self.q, self.r = q, r
        n = len(self.vg)
        self.vm = sum(self.vg) / n
        self.dv = [v - self.vm for v in self.vg]
        self.sxx = sum(d * d for d in self.dv)

    def first(self):
        return self.vg[0]

    def reg2(self, v0):
        """(b, theta1, theta2) at trial threshold v0."""
        t = [1.0 / (v - v0) for v in self.vg]
        qt = [sum(a * b for a, b in zip(qk, t)) for qk in self.q]
        z = [0.0, 0.0, 0.0]
        for j in (2, 1, 0):
            z[j] = (qt[j] - sum(self.r[j][k] * z[k] for k in range(j + 1, 3))) / self.r[j][j]
        p, c0, c1 = (z[k] / self.scale[k] for k in range(3))   # 1/x = p VD/ID + c0 + c1 VG
        theta2 = -c1
        return p, theta2 * v0 - c0, theta2

    def reg3(self, v0, theta2):
        """(V', beta2) of the straight line through Y2 = Y sqrt(1 - theta2 x^2); None where
        1 - theta2 x^2 is not positive at a window point or the line does not rise."""
        y2 = []
        for v, y in zip(self.vg, self.y):
            s = 1.0 - theta2 * (v - v0) ** 2
            if not s > 0:
                return None
            y2.append(y * math.sqrt(s))
        a2 = sum(d * y for d, y in zip(self.dv, y2)) / self.sxx
        if not a2 > 0:
            return None
        return self.vm - (sum(y2) / len(y2)) / a2, a2 * a2 / DEV_VDS

    def f(self, v0):
        """F(V) = V' - V, None where undefined."""
        r = self.reg3(v0, self.reg2(v0)[2])
        return None if r is None else r[0] - v0

    def roots(self, vth1):
        """Every root of F on the scan from vth1 - 0.4 V in 1 mV steps up to the lesser of
        vth1 + 0.05 V and the window's first point - 0.05 V, each sign change between finite
        neighbours bisected 60 times. Returns (roots, scan range)."""
        top = min(vth1 + DEV_SCAN_ABOVE, self.first() - DEV_SCAN_GAP)
        grid = []
        k = 0
        while True:
            v = vth1 - DEV_SCAN_BELOW + k * DEV_SCAN_STEP
            if v > top:
                break
            grid.append((v, self.f(v)))
            k += 1
        out = []
        for n, (va, fa) in enumerate(grid):
            if fa == 0.0:
                out.append(va)
                continue
            if n + 1 == len(grid):
                break
            vb, fb = grid[n + 1]
            if fa is None or fb is None or fb == 0.0 or (fa < 0) == (fb < 0):
                continue
            lo, hi, flo = va, vb, fa
            for _ in range(DEV_HALVINGS):
                mid = 0.5 * (lo + hi)
                fm = self.f(mid)
                if fm is None:
                    break
                if (fm < 0) == (flo < 0):
                    lo, flo = mid, fm
                else:
                    hi = mid
            else:
                out.append(0.5 * (lo + hi))
        return out, (vth1 - DEV_SCAN_BELOW, grid[-1][0] if grid else None)


class _Curve:
    def __init__(self, vg, idd):
        if len(vg) != len(idd) or len(vg) < DEV_MIN_POINTS:
            raise CheckError(f"a curve of {len(vg)} gate and {len(idd)} current points")
        for a, b in zip(vg, vg[1:]):
            if not b > a:
                raise CheckError("gate voltage does not increase along the curve")
        self.vg, self.id = list(vg), list(idd)
        self.gm = deriv3(self.vg, self.id)
        self.valid = [k for k in range(len(vg)) if self.gm[k] > 0 and self.id[k] > 0]
        ok = set(self.valid)
        self.y = [self.id[k] / math.sqrt(self.gm[k]) if k in ok else None for k in range(len(vg))]
        if not self.valid:
            raise CheckError("no point of the curve has gm > 0 and ID > 0")

    def window_from(self, vstart):
        """Indices of the valid points with VG >= vstart (to 1e-9 V), up to the sweep's end."""
        return [k for k in self.valid if self.vg[k] >= vstart - DEV_EPS]

    def window(self, v):
        return self.window_from(v + DEV_ABOVE)

    def line(self, idx):
        if len(idx) < DEV_MIN_POINTS:
            start = f"{self.vg[idx[0]]:.3f} V" if idx else "past the sweep's end"
            raise _Undefined(f"{DEV_WHY_POINTS} in the window from {start} ({len(idx)})")
        a, c = line_fit([self.vg[k] for k in idx], [self.y[k] for k in idx])
        if not a > 0:
            raise _Undefined(f"Y's {DEV_WHY_SLOPE} in the window from {self.vg[idx[0]]:.3f} V")
        return -c / a, a * a / DEV_VDS

    def regression1(self):
        """(Vth, beta, window) of regression 1, the window following Vth from the gm peak."""
        peak = self.valid[first_index([self.gm[k] for k in self.valid])]
        win = [k for k in self.valid if k >= peak]
        for _ in range(DEV_ROUNDS):
            vth, beta = self.line(win)
            nxt = self.window(vth)
            if nxt and nxt[0] == win[0]:
                return vth, beta, win
            win = nxt
        raise _Undefined(f"regression 1's window {DEV_WHY_SETTLE} in {DEV_ROUNDS} rounds")

    def vth2_on(self, idx, vth1):
        if len(idx) < DEV_MIN_POINTS:
            start = f"{self.vg[idx[0]]:.3f} V" if idx else "past the sweep's end"
            raise _Undefined(f"{DEV_WHY_POINTS} in the window from {start} ({len(idx)})")
        w = _Window(self, idx)
        roots, (lo, hi) = w.roots(vth1)
        if not roots:
            span = f"{lo:.3f} to {hi:.3f} V" if hi is not None else f"an empty scan from {lo:.3f} V"
            raise _Undefined(f"{DEV_WHY_NOROOT} in {span} on the window from {w.first():.3f} V")
        return nearest_root(roots, vth1), w


def y_chain(vg, idd):
    """The Y-function chain on one low-VDS curve (|VG| and |ID| lists, VD = 13 mV).

    Returns a dict: vth, beta, w1 (from, to), dvth_wm_mv, dvth_wp_mv, li_min, li_max (regression
    1); vth2, beta2, theta1, theta2, w23 (from, to), dvth2_wm_mv, dvth2_wp_mv (regressions 2
    and 3 at V = Vth2); rebuild_id_pct, rebuild_gm_pct (the verification); and `why`:
    {quantity: reason} for each quantity that is None (undefined)."""
    c = _Curve(vg, idd)
    keys1 = ("vth", "beta", "w1", "dvth_wm_mv", "dvth_wp_mv", "li_min", "li_max")
    keys2 = ("vth2", "beta2", "theta1", "theta2", "w23", "dvth2_wm_mv", "dvth2_wp_mv",
             "rebuild_id_pct", "rebuild_gm_pct")
    out = {k: None for k in keys1 + keys2}
    out["why"] = {}
    try:
        vth, beta, win = c.regression1()
    except _Undefined as e:
        out["why"] = {k: str(e) for k in keys1 + keys2}
        return out
    out.update(vth=vth, beta=beta, w1=(c.vg[win[0]], c.vg[win[-1]]))
    for key, move in (("dvth_wm_mv", -DEV_MOVE), ("dvth_wp_mv", DEV_MOVE)):
        try:
            out[key] = (c.line(c.window_from(vth + DEV_ABOVE + move))[0] - vth) * 1e3
        except _Undefined as e:
            out["why"][key] = str(e)
    wv = [c.vg[k] for k in win]
    wy = [c.y[k] for k in win]
    li = [v - y / d if d != 0 else None for v, y, d in zip(wv, wy, deriv3(wv, wy))]
    if None in li:
        out["why"]["li_min"] = out["why"]["li_max"] = "dY/dVG is zero at a window point"
    else:
        out.update(li_min=min(li), li_max=max(li))
    try:
        idx = c.window(vth)
        for _ in range(DEV_ROUNDS):
            vth2, w = c.vth2_on(idx, vth)
            nxt = c.window(vth2)
            if nxt and nxt[0] == idx[0]:
                break
            idx = nxt
        else:
            raise _Undefined(f"the Vth2 window {DEV_WHY_SETTLE} in {DEV_ROUNDS} rounds")
    except _Undefined as e:
        out["why"].update({k: str(e) for k in keys2})
        return out
    _, theta1, theta2 = w.reg2(vth2)
    r3 = w.reg3(vth2, theta2)
    if r3 is None:
        out["why"].update({k: "regression 3 undefined at Vth2" for k in keys2})
        return out
    out.update(vth2=vth2, beta2=r3[1], theta1=theta1, theta2=theta2, w23=(w.first(), w.vg[-1]))
    for key, move in (("dvth2_wm_mv", -DEV_MOVE), ("dvth2_wp_mv", DEV_MOVE)):
        try:
            out[key] = (c.vth2_on(c.window(vth2 + move), vth)[0] - vth2) * 1e3
        except _Undefined as e:
            out["why"][key] = str(e)
    eid = egm = 0.0
    for k in idx:
        x = c.vg[k] - vth2
        den = 1 + theta1 * x + theta2 * x * x
        i_r = r3[1] * DEV_VDS * x / den
        g_r = r3[1] * DEV_VDS * (1 - theta2 * x * x) / (den * den)
        eid = max(eid, abs(i_r / c.id[k] - 1))
        egm = max(egm, abs(g_r / c.gm[k] - 1))
    out.update(rebuild_id_pct=eid * 100, rebuild_gm_pct=egm * 100)
    return out


def analytic_curve(vth, beta, theta1, theta2, vds=DEV_VDS, join=0.05, npts=361, step=DEV_VG_STEP):
    """A test curve: ID = beta VD x / (1 + theta1 x + theta2 x^2), x = VG - Vth, above
    Vth + join; below it an exponential with the same value and slope there (a smooth join).
    Returns (VG list, ID list)."""
    def eq(x):
        return beta * vds * x / (1 + theta1 * x + theta2 * x * x)
    i0 = eq(join)
    g0 = beta * vds * (1 - theta2 * join * join) / (1 + theta1 * join + theta2 * join * join) ** 2
    vg = [round(k * step, 9) for k in range(npts)]
    return vg, [eq(v - vth) if v - vth >= join else i0 * math.exp(g0 / i0 * (v - vth - join)) for v in vg]


# --------------------------------------------------------------------------------------------
# Made-up test libraries (test input only: values from a formula the test chooses)

KIT_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS_PF = (0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184)


def write_madeup_lib(path, value, slews=KIT_SLEWS_NS, loads=KIT_LOADS_PF, temp=150.0,
                     caps=None, swap_axes=False, name="madeup"):
    """Writes a made-up one-cell Liberty of sky130_fd_sc_hd__nand3_1 (ns, pF).

    value(pin, kind, slew_ns, load_pf) gives each table value; caps {pin: (rise, fall)} pF.
    swap_axes writes index_1 as the load and index_2 as the slew (template variables swapped)."""
    caps = caps or {p: (0.0024 + 0.0001 * k, 0.0023 + 0.0001 * k) for k, p in enumerate(PINS)}
    v1, v2 = "input_net_transition", "total_output_net_capacitance"
    i1, i2 = slews, loads
    if swap_axes:
        v1, v2, i1, i2 = v2, v1, loads, slews
    fmt = lambda xs: ", ".join(f"{x:.10g}" for x in xs)
    L = []
    L.append(f'library ("{name}") {{')
    L += ['  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
          '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
          '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1.0, "pf");',
          f"  nom_process : 1.0;", f"  nom_temperature : {temp};", "  nom_voltage : 1.8;",
          "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
          "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
          "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
          "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
          "  slew_derate_from_library : 1.0;",
          f'  operating_conditions ("madeup_{temp:g}C") {{',
          f"    process : 1.0; temperature : {temp}; voltage : 1.8;", "  }",
          f'  default_operating_conditions : "madeup_{temp:g}C";',
          '  lu_table_template ("madeup_tbl") {', f'    variable_1 : "{v1}";',
          f'    variable_2 : "{v2}";', f'    index_1 ("{fmt(range(1, len(i1) + 1))}");',
          f'    index_2 ("{fmt(range(1, len(i2) + 1))}");', "  }",
          f'  cell ("{CELL}") {{', "    area : 5.0;"]
    for p in PINS:
        r, f = caps[p]
        L += [f'    pin ("{p}") {{', '      direction : "input";',
              f"      capacitance : {(r + f) / 2:.10g};", f"      rise_capacitance : {r:.10g};",
              f"      fall_capacitance : {f:.10g};", "    }"]
    L += ['    pin ("Y") {', '      direction : "output";', '      function : "(!A) | (!B) | (!C)";',
          f"      max_capacitance : {loads[-1]:.10g};"]
    for p in PINS:
        L += ["      timing () {", f'        related_pin : "{p}";',
              '        timing_sense : "negative_unate";', '        timing_type : "combinational";']
        for kind in KINDS:
            if swap_axes:
                rows = [[value(p, kind, s, c) for s in slews] for c in loads]
            else:
                rows = [[value(p, kind, s, c) for c in loads] for s in slews]
            vals = ", \\\n            ".join('"' + fmt(r) + '"' for r in rows)
            L += [f'        {kind} ("madeup_tbl") {{', f'          index_1 ("{fmt(i1)}");',
                  f'          index_2 ("{fmt(i2)}");', f"          values ({vals});", "        }"]
        L += ["      }"]
    L += ["    }", "  }", "}"]
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


# The seven cells' pins, functions and timing groups as the kit writes them (test input for
# made-up libraries): inputs, output, function, three_state, [(related pin, sense, type)].
MADEUP_CELLS = {
    HD + "nand3_1": (("A", "B", "C"), "Y", "(!A) | (!B) | (!C)", None,
                     [(p, "negative_unate", "combinational") for p in "ABC"]),
    HD + "a21oi_2": (("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)", None,
                     [(p, "negative_unate", "combinational") for p in ("A1", "A2", "B1")]),
    HD + "o22ai_1": (("A1", "A2", "B1", "B2"), "Y", "(!B1&!B2) | (!A1&!A2)", None,
                     [(p, "negative_unate", "combinational") for p in ("A1", "A2", "B1", "B2")]),
    HD + "xor2_1": (("A", "B"), "X", "(A&!B) | (!A&B)", None,
                    [(p, s, "combinational") for p in "AB" for s in ("positive_unate", "negative_unate")]),
    HD + "mux2i_1": (("A0", "A1", "S"), "Y", "(!A0&!S) | (!A1&S)", None,
                     [("A0", "negative_unate", "combinational"), ("A1", "negative_unate", "combinational"),
                      ("S", "negative_unate", "combinational"), ("S", "positive_unate", "combinational")]),
    HD + "einvp_2": (("A", "TE"), "Z", "(!A)", "(TE')",
                     [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"),
                      ("TE", "negative_unate", "three_state_disable")]),
    HD + "clkbuf_8": (("A",), "X", "(A)", None, [("A", "positive_unate", "combinational")]),
}


def write_madeup_cells_lib(path, value, cells=None, caps=None, temp=100.0, cell_text=None):
    """Writes a made-up Liberty of hd cells (ns, pF; default the seven of MADEUP_CELLS) with the
    corner's header of tt100 (operating_conditions tt_100C_1v80, library savt_hd__tt_100C_1v80,
    or the temperature given). value(cell, pin, sense, type, kind, slew_ns, load_pf) gives each
    table value on the kit's nand3_1 axes; caps(cell, pin) -> (rise, fall) pF. cell_text(cell,
    text) may change a cell's group before it is written."""
    cells = list(cells or MADEUP_CELLS)
    caps = caps or (lambda cell, pin: (0.002 + 0.0001 * len(cell) + 0.0003 * len(pin),
                                       0.0019 + 0.0001 * len(cell) + 0.0002 * len(pin)))
    fmt = lambda xs: ", ".join(f"{x:.10g}" for x in xs)
    oc = f"tt_{temp:g}C_1v80"
    L = [f'library ("savt_hd__{oc}") {{', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1.0, "pf");',
         "  nom_process : 1.0;", f"  nom_temperature : {temp};", "  nom_voltage : 1.8;",
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
         "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
         "  slew_derate_from_library : 1.0;",
         f'  operating_conditions ("{oc}") {{', f"    process : 1.0; temperature : {temp}; voltage : 1.8;",
         "  }", f'  default_operating_conditions : "{oc}";',
         '  lu_table_template ("madeup_tbl") {', '    variable_1 : "input_net_transition";',
         '    variable_2 : "total_output_net_capacitance";',
         f'    index_1 ("{fmt(range(1, len(KIT_SLEWS_NS) + 1))}");',
         f'    index_2 ("{fmt(range(1, len(KIT_LOADS_PF) + 1))}");', "  }"]
    for cell in cells:
        ins, out, fn, ts, groups = MADEUP_CELLS[cell]
        C = [f'  cell ("{cell}") {{', "    area : 5.0;"]
        for p in ins:
            r, f = caps(cell, p)
            C += [f'    pin ("{p}") {{', '      direction : "input";',
                  f"      capacitance : {(r + f) / 2:.10g};", f"      rise_capacitance : {r:.10g};",
                  f"      fall_capacitance : {f:.10g};", "    }"]
        C += [f'    pin ("{out}") {{', '      direction : "output";', f'      function : "{fn}";']
        if ts:
            C.append(f'      three_state : "{ts}";')
        C.append(f"      max_capacitance : {KIT_LOADS_PF[-1]:.10g};")
        for pin, sense, ttype in groups:
            C += ["      timing () {", f'        related_pin : "{pin}";',
                  f'        timing_sense : "{sense}";', f'        timing_type : "{ttype}";']
            for kind in KINDS:
                rows = [[value(cell, pin, sense, ttype, kind, s, c) for c in KIT_LOADS_PF]
                        for s in KIT_SLEWS_NS]
                vals = ", \\\n            ".join('"' + fmt(r) + '"' for r in rows)
                C += [f'        {kind} ("madeup_tbl") {{', f'          index_1 ("{fmt(KIT_SLEWS_NS)}");',
                      f'          index_2 ("{fmt(KIT_LOADS_PF)}");', f"          values ({vals});",
                      "        }"]
            C += ["      }"]
        C += ["    }", "  }"]
        text = "\n".join(C)
        L.append(cell_text(cell, text) if cell_text else text)
    L.append("}")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


# --------------------------------------------------------------------------------------------
# The kit's nand3_1 devices (the checks' own reading of the kit's netlist)

def kit_subckt_devices(cell=CELL):
    """[(name, drain, gate, source, bulk, model)] of the cell in the kit's hd SPICE netlist
    (the checks' own reading: `+` continuation lines joined, X lines only)."""
    path = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise CheckError(f"kit netlist {path} is missing")
    lines = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((n, raw))
    devs = None
    for n, line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            devs = []
            continue
        if devs is None:
            continue
        if words[0].lower() == ".ends":
            if not devs:
                raise CheckError(f"{path}:{n}: {cell} has no devices")
            return devs
        if words[0][0] in "xX":
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise CheckError(f"{path}:{n}: cannot read device line {line!r}")
            devs.append((words[0], words[1], words[2], words[3], words[4], words[5]))
        elif not words[0].startswith("*"):
            raise CheckError(f"{path}:{n}: unexpected line in {cell}: {line!r}")
    raise CheckError(f"{path}: no complete subcircuit {cell}")


# --------------------------------------------------------------------------------------------
# Device figures: savt's work/yfunc.tsv against the checks' own sweep and chain

# The columns of work/yfunc.tsv, in order (the data-flow contract of `savt extract`)
YFUNC_COLUMNS = (
    "model w_um l_um m sa sb sd temp_c vth_v beta_a_per_v2 theta1_per_v theta2_per_v2 vth2_v "
    "fit_vth_v beta2_a_per_v2 polarity device w1_from_v w23_from_v vg_end_v dvth_wm_mv dvth_wp_mv "
    "dvth2_wm_mv dvth2_wp_mv li_min_v li_max_v rebuild_id_pct rebuild_gm_pct fit_beta_a_per_v2 "
    "fit_theta1_per_v fit_theta2_per_v2 run").split()
YFUNC_FIGURES = tuple(c for c in YFUNC_COLUMNS[8:-1] if c not in ("polarity", "device"))
UNDEFINED = "undefined"
# (quantity, column, kind, limit): the specification's figures, section 5.1: 2 mV on a
# threshold, 5 % on beta, theta1 and theta2 (relative to the magnitude of the checks' own value)
DEV_JUDGED = (("vth", "vth_v", "abs", 0.002), ("beta", "beta_a_per_v2", "rel", 0.05),
              ("theta1", "theta1_per_v", "rel", 0.05), ("theta2", "theta2_per_v2", "rel", 0.05),
              ("vth2", "vth2_v", "abs", 0.002), ("beta2", "beta2_a_per_v2", "rel", 0.05))


def _key(x):
    return round(x, 6)


def read_yfunc(path):
    """{(model, w, l, m, sa, sb, sd, temp): row} from savt's yfunc.tsv, every line parsed.

    The header must be the contract's columns in order. Figures are numbers or `undefined`
    (kept as None); sa/sb/sd are numbers or `-` (None); the device label must name the same
    model, W/L, m and sa/sb/sd as the columns; polarity must be the model's. Lines starting
    with `#` before the header are notes (a planted test copy says so on its first line)."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    lines = p.read_text().splitlines()
    n0 = 0
    while n0 < len(lines) and lines[n0].startswith("#"):
        n0 += 1
    if n0 == len(lines) or lines[n0].split("\t") != YFUNC_COLUMNS:
        raise CheckError(f"{p}:{n0 + 1}: header is not the {len(YFUNC_COLUMNS)} columns "
                         + " ".join(YFUNC_COLUMNS))
    out = {}
    for n, line in enumerate(lines[n0 + 1:], n0 + 2):
        f = line.split("\t")
        if len(f) != len(YFUNC_COLUMNS):
            raise CheckError(f"{p}:{n}: {len(f)} fields, not {len(YFUNC_COLUMNS)}")
        row = dict(zip(YFUNC_COLUMNS, f))
        where = f"{p}:{n}"

        def num(col, allow=()):
            s = row[col]
            if s in allow:
                return None
            if not _NUM.match(s):
                raise CheckError(f"{where}: {col} {s!r} is not a number")
            return float(s)

        for col in ("w_um", "l_um", "temp_c"):
            row[col] = num(col)
        if not re.fullmatch(r"[1-9]\d*", row["m"]):
            raise CheckError(f"{where}: m {row['m']!r} is not a positive integer")
        row["m"] = int(row["m"])
        for col in DEV_STRESS:
            row[col] = num(col, ("-",))
        for col in YFUNC_FIGURES:
            row[col] = num(col, (UNDEFINED,))
        if not re.fullmatch(r"[a-z0-9_]+", row["model"]) or row["polarity"] != dev_polarity(row["model"]):
            raise CheckError(f"{where}: model {row['model']!r} with polarity {row['polarity']!r}")
        if not re.fullmatch(r"\S+", row["run"]):
            raise CheckError(f"{where}: run {row['run']!r}")
        dev = (row["model"], _key(row["w_um"]), _key(row["l_um"]), row["m"],
               *(None if row[c] is None else _key(row[c]) for c in DEV_STRESS))
        words = row["device"].split(" ")
        given = {}
        for w in words[2:]:
            k, _, v = w.partition("=")
            if k not in ("m",) + DEV_STRESS or k in given or not _NUM.match(v):
                raise CheckError(f"{where}: device label {row['device']!r}")
            given[k] = float(v)
        wl = words[1].split("/") if len(words) > 1 else []
        if (words[0] != row["model"] or len(wl) != 2 or not all(_NUM.match(x) for x in wl)
                or (_key(float(wl[0])), _key(float(wl[1]))) != dev[1:3]
                or given.get("m", 1) != row["m"]
                or tuple(None if k not in given else _key(given[k]) for k in DEV_STRESS) != dev[4:]):
            raise CheckError(f"{where}: device label {row['device']!r} does not name the row's "
                             f"device {dev_label(dev)}")
        key = dev + (row["temp_c"],)
        if key in out:
            raise CheckError(f"{where}: a second row for {dev_label(dev)} at {row['temp_c']:g} C")
        row["line"] = n
        out[key] = row
    if not out:
        raise CheckError(f"{p}: no rows")
    return out


def _spice_value(s, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", s.lower())
    if not m:
        raise CheckError(f"{where}: {s!r} is not a number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def _netlist_lines(path):
    """(line number, text) with `+` continuation lines joined."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
        else:
            out.append((n, raw))
    return out


# instance parameters of a kit netlist line that do not change the device as swept: CDL
# `topography`, `area`, `perim` (ngspice ignores them); `mult=1`
_IGNORED = ("topography", "area", "perim")


def kit_cell_devices(twins=None, files=None):
    """{(model, w, l, m, sa, sb, sd): [cells]} of every transistor in the cells the list file
    names, read by the checks' own code from the kit's hd SPICE netlist (`X` lines, sizes in
    the models' 1u scale) and the hdll CDL (`M` lines, microns, `m=`, `sa/sb/sd`). files:
    {"hd": path, "hdll": path} in place of the kit's (tests)."""
    twins = Path(twins) if twins else REPO / "lists" / "twins.txt"
    if not twins.is_file():
        raise CheckError(f"cell list {twins} is missing")
    cells = set()
    for n, line in enumerate(twins.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if words and not all(re.fullmatch(r"sky130_fd_sc_hdl?l?__\w+", w) for w in words):
            raise CheckError(f"{twins}:{n}: cannot read {line!r}")
        cells.update(words)
    if files is None:
        root = pdk_root()
        files = {"hd": Path(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                 "hdll": Path(root, "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")}
    devs = {}
    for lib, path in files.items():
        if not path.is_file():
            raise CheckError(f"kit netlist {path} is missing")
        cell = None
        seen = set()
        for n, line in _netlist_lines(path):
            words = line.split()
            where = f"{path}:{n}"
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1] if words[1] in cells else None
                continue
            if words[0].lower() == ".ends":
                if cell:
                    seen.add(cell)
                cell = None
                continue
            if cell is None:
                continue
            if words[0][0] not in "xXmM" or len(words) < 7:
                raise CheckError(f"{where}: unexpected line in {cell}: {line!r}")
            model = words[5].replace("sky130_fd_pr__", "")
            par = {}
            for w in words[6:]:
                k, eq, v = w.partition("=")
                if not eq or k.lower() in par:
                    raise CheckError(f"{where}: cannot read {w!r}")
                par[k.lower()] = v
            unknown = set(par) - {"w", "l", "m", "mult"} - set(DEV_STRESS) - set(_IGNORED)
            if unknown or "w" not in par or "l" not in par:
                raise CheckError(f"{where}: parameters {sorted(unknown)} (or no w/l): the check "
                                 "cannot sweep this device as placed")
            if "mult" in par and _spice_value(par["mult"], where) != 1:
                raise CheckError(f"{where}: mult={par['mult']}")
            m = _spice_value(par.get("m", "1"), where)
            if m != int(m) or m < 1:
                raise CheckError(f"{where}: m={par['m']}")
            dev = (model, _key(_spice_value(par["w"], where)), _key(_spice_value(par["l"], where)),
                   int(m), *(_key(_spice_value(par[k], where)) if k in par else None for k in DEV_STRESS))
            dev_polarity(model)
            devs.setdefault(dev, []).append(cell)
        want = {c for c in cells if c.startswith(f"sky130_fd_sc_{lib}__")}
        if want - seen:
            raise CheckError(f"{path}: no complete subcircuit {sorted(want - seen)}")
    return {d: sorted(set(c)) for d, c in devs.items()}


def savt_reason_finder(report):
    """A function (label, temp, phrase) -> bool: does savt's device report give that reason?
    It does where a paragraph of the report (lines between blank lines) names the device label
    and holds a line with the phrase and the temperature."""
    p = Path(report)
    text = p.read_text() if p.is_file() else None

    def given(label, temp, phrase):
        if text is None:
            return False
        lab = re.compile(rf"(?<!\S){re.escape(label)}(?![\w./]|\s+\w+=)")
        tmp = re.compile(rf"(?<![\w.+-]){re.escape(f'{temp:g}')}(?![\w.])")
        for block in re.split(r"\n\s*\n", text):
            lines = block.splitlines()
            if any(lab.search(x) for x in lines) and any(
                    phrase.lower() in x.lower() and tmp.search(x) for x in lines):
                return True
        return False

    return given


def _why_phrase(reason):
    for ph in (DEV_WHY_NOROOT, DEV_WHY_SETTLE, DEV_WHY_POINTS, DEV_WHY_SLOPE):
        if ph in reason:
            return ph
    return reason


def dev_judge(row, own, reason_given, label, temp):
    """One savt row against the checks' own chain on the same device and temperature.
    Returns [(quantity, column, savt, own, difference, limit, kind, passes, note)]: difference
    in V for a threshold, relative to |own| otherwise. A quantity savt writes `undefined` passes
    only where the check finds it undefined too and savt's report gives the check's reason."""
    out = []
    for q, col, kind, lim in DEV_JUDGED:
        s, o = row[col], own[q]
        if s is None or o is None:
            if s is None and o is None:
                ph = _why_phrase(own["why"].get(q, ""))
                ok = reason_given(label, temp, ph)
                note = (f"undefined in both; the check: {own['why'].get(q)}; savt's report "
                        + ("gives" if ok else "does not give") + f" '{ph}'")
            elif s is None:
                ok, note = False, "savt writes undefined, the check finds a number"
            else:
                ok, note = False, f"the check finds it undefined: {own['why'].get(q)}"
            out.append((q, col, s, o, None, lim, kind, ok, note))
            continue
        if kind == "abs":
            d = s - o
        elif o != 0:
            d = (s - o) / abs(o)
        else:
            d = 0.0 if s == 0 else math.inf
        out.append((q, col, s, o, d, lim, kind, abs(d) <= lim, ""))
    return out


def dev_judge_table(rows, own, required, reason_given):
    """Every row of savt's table against the checks' own chain, and every required (device,
    temperature) present. own: {device: {temp: y_chain result}}; required: iterable of
    (device, temp). Returns (judged, failures): judged is [(key, row, dev_judge list)]."""
    failures, judged = [], []
    for dev, t in sorted(required, key=lambda k: (dev_label(k[0]), k[1])):
        if dev + (float(t),) not in rows:
            failures.append(f"no row for {dev_label(dev)} at {t:g} C")
    for key in sorted(rows, key=lambda k: (dev_label(k[:7]), k[7])):
        row, dev, t = rows[key], key[:7], key[7]
        label = dev_label(dev)
        mine = own.get(dev, {}).get(int(t)) if t == int(t) else None
        if mine is None:
            failures.append(f"line {row['line']}: {label} at {t:g} C: the check has no curve there "
                            f"(it sweeps {', '.join(str(x) for x in DEV_TEMPS)} C)")
            continue
        res = dev_judge(row, mine, reason_given, label, t)
        judged.append((key, row, res))
        for q, col, s, o, d, lim, kind, ok, note in res:
            if not ok:
                lim_s = f"{lim * 1e3:g} mV" if kind == "abs" else f"{lim * 100:g} %"
                diff = ("" if d is None else f", off by {d * 1e3:+.3f} mV" if kind == "abs"
                        else f", off by {d * 100:+.2f} %")
                failures.append(f"line {row['line']}: {label} at {t:g} C: {col} savt {s} check {o}"
                                f"{diff} (limit {lim_s}){'; ' + note if note else ''}")
    return judged, failures


def savt_runs(path):
    """The savt run names a written library states in its comments ("savt hot, run NAME:"),
    for reports; "run not stated" when none."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return "run not stated"
    runs = sorted(set(re.findall(r"savt hot, run ([\w.-]+)", text)))
    return ", ".join(runs) if runs else "run not stated"
