"""Judges of savt's independent simulation checks (the specification, sections 5.2-5.4).

G1 (kit median), G2 (unseen points), G3 (timed path), and the independent device and pin
capacitance figures. Everything here is the checks' own: its own Liberty reader, its own
ngspice decks (checks/decks/*.sp), its own measurements (ngspice `meas` in those decks, parsed
here), its own Tcl for OpenSTA (tcl/g2_*.tcl, tcl/g3_*.tcl). Nothing is imported from savt's
product code or templates.

A check that cannot run raises CheckError (missing file or tool, a line that does not parse, a
failed ngspice or sta run); the tests turn that into a failure, never a skip.
"""

import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DECKS = REPO / "checks" / "decks"
TCL = REPO / "tcl"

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


def run_ngspice(deck_text, folder, name):
    """Runs `ngspice -b name.sp` in folder; returns its standard output.

    The deck must end its control section with `echo SIMCHECK-END`; a run that exits with an
    error, prints an error line, or stops before that line is a CheckError naming the run."""
    exe = tool("ngspice")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    p = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(p.stdout)
    (folder / f"{name}.err").write_text(p.stderr)
    where = f"ngspice run {deck}"
    if p.returncode != 0:
        raise CheckError(f"{where} exited with {p.returncode}: {p.stderr.strip()[-400:]}")
    out = p.stdout + "\n" + p.stderr
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or "failed!" in low or "fatal" in low or "aborted" in low:
            raise CheckError(f"{where}: {line.strip()}")
    if "SIMCHECK-END" not in p.stdout:
        raise CheckError(f"{where} stopped before its end (no SIMCHECK-END line)")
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
    """Runs OpenSTA on tcl/<script> with SIMCHECK_* variables; returns its output.

    Any Error or Warning line, a non-zero exit, or no SIMCHECK-END line is a CheckError."""
    exe = tool("sta")
    path = TCL / script
    if not path.is_file():
        raise CheckError(f"Tcl script {path} is missing")
    env = dict(os.environ)
    env.update({k: str(v) for k, v in env_extra.items()})
    env["SIMCHECK_DIR"] = str(folder)
    env["SIMCHECK_REPO"] = str(REPO)
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                       capture_output=True, text=True, env=env)
    out = p.stdout + "\n" + p.stderr
    (Path(folder) / f"{name}.log").write_text(out)
    where = f"sta run of {path.name} in {folder}"
    if p.returncode != 0:
        raise CheckError(f"{where} exited with {p.returncode}: {out.strip()[-400:]}")
    for line in out.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise CheckError(f"{where}: {line.strip()}")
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
                    group.complex.setdefault(name, []).append((args, line))
                elif t3 is not None and t3[0] == "nl":
                    # a complex attribute may end at the line end, unless a '{' follows
                    t4 = peek()
                    if t4 is not None and t4[0] == "punct" and t4[1] == "{":
                        take()
                        g = Group(name, args, line, path)
                        group.groups.append(g)
                        parse_body(g)
                    else:
                        group.complex.setdefault(name, []).append((args, line))
                elif t3 is not None and t3[0] == "punct" and t3[1] == "{":
                    take()
                    g = Group(name, args, line, path)
                    group.groups.append(g)
                    parse_body(g)
                elif t3 is not None and t3[0] == "punct" and t3[1] == "}":
                    group.complex.setdefault(name, []).append((args, line))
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
    return REPO / "lib" / f"hd_{corner}_{kind}.lib"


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


def subckt_ports(path, cell=CELL):
    """(ports in the subcircuit's own order, line number) of cell in a SPICE file (the checks'
    own reading: `+` continuation lines joined). The ports must be nand3_1's eight by name."""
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
    if sorted(p.upper() for p in ports) != sorted(CELL_PORTS):
        raise CheckError(f"{path}:{line}: {cell} ports {' '.join(ports)} are not {' '.join(CELL_PORTS)}")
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
# G1: written tt100 library against the kit's tt_100C_1v80 nand3_1 tables (section 5.2)

G1_BOUND = {"plain": 0.25, "extracted": 0.10}


def g1_errors(written, kit):
    """Relative errors (written - kit) / kit at every kit grid point of every table.

    written, kit: {(pin, kind): Table}. A kit index value missing from the written grid is a
    CheckError. Returns a list of dicts (pin, kind, slew, load, kit, written, err)."""
    out = []
    for key in sorted(kit):
        k = kit[key]
        w = written.get(key)
        if w is None:
            raise CheckError(f"written library has no {key[1]} table for {key[0]} -> Y")
        for i, s in enumerate(k.slews):
            wi = axis_index(w.slews, s)
            if wi is None:
                raise CheckError(f"{w.where}: kit slew index {s * 1e9:.7g} ns is not on the written grid")
            for j, c in enumerate(k.loads):
                wj = axis_index(w.loads, c)
                if wj is None:
                    raise CheckError(f"{w.where}: kit load index {c * 1e12:.7g} pF is not on the written grid")
                kv, wv = k.at(i, j), w.at(wi, wj)
                if kv == 0:
                    raise CheckError(f"{k.where}: kit value 0 at ({i}, {j}): relative error undefined")
                out.append(dict(pin=key[0], kind=key[1], slew=s, load=c, kit=kv, written=wv,
                                err=(wv - kv) / abs(kv)))
    return out


def g1_verdict(errors, bound):
    """(median |error|, passes) over a list of error dicts."""
    med = median([abs(e["err"]) for e in errors])
    return med, med <= bound


def g1_per_table(errors):
    """{(pin, kind): median |error|} for the report."""
    d = {}
    for e in errors:
        d.setdefault((e["pin"], e["kind"]), []).append(abs(e["err"]))
    return {k: median(v) for k, v in d.items()}


def misses_row(misses_path, kind="extracted"):
    """The MISSES.md line naming nand3_1 at tt100 for the netlist kind with a measured error.

    Returns (line, error in %) or raises CheckError."""
    p = Path(misses_path)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    for n, line in enumerate(p.read_text().splitlines(), 1):
        low = line.lower()
        if "nand3_1" in low and "tt100" in low and kind in low:
            m = re.search(r"(\d+(?:\.\d+)?)\s*%", line)
            if m:
                return line, float(m.group(1))
            raise CheckError(f"{p}:{n}: the row names the miss but gives no measured error in %")
    raise CheckError(f"{p}: no row names nand3_1 tt100 {kind} with its measured error")


# --------------------------------------------------------------------------------------------
# G2: unseen points (section 5.3)

# (slew ns 20-80, load pF). Each slew and load lies near the middle (on a log scale) of an
# interval of the written 13-value axes (the kit's tt_100C_1v80 nand3_1 index values with the
# geometric mean between neighbours), so OpenSTA interpolates there and no table value is read
# directly; 1.22 ns lies in the last slew interval (0.988-1.5), 0.1 pF in the last load
# interval (0.0807-0.128). g2_check_points checks this on each written table.
G2_POINTS = [
    (0.0123, 0.00063),
    (0.028, 0.0016),
    (0.065, 0.004),
    (0.15, 0.01),
    (0.35, 0.025),
    (1.22, 0.0016),
    (0.028, 0.1),
    (1.22, 0.1),
]
G2_REL = 0.05
G2_ABS = 2e-12
G2_MID = 0.25   # each point lies between this and 1 - this of its interval (log scale)
G3_TEMP = 150  # G3 times the hot150 library


def interval_position(axis, x):
    """(i, f): x lies in axis[i]..axis[i+1] at fraction f of that interval on a log scale;
    None outside the axis."""
    for i in range(len(axis) - 1):
        if axis[i] <= x <= axis[i + 1]:
            return i, math.log(x / axis[i]) / math.log(axis[i + 1] / axis[i])
    return None


def g2_check_points(tables, points=G2_POINTS):
    """Every point lies off the written grid in both axes, between G2_MID and 1 - G2_MID of its
    interval (log scale); the last interval of each axis, and of both at once, holds a point.
    tables: {(pin, kind): Table} of the written library."""
    for key, t in tables.items():
        for s, c in points:
            if axis_index(t.slews, s * 1e-9, 1e-6) is not None:
                raise CheckError(f"{t.where}: G2 slew {s} ns lies on the written grid")
            if axis_index(t.loads, c * 1e-12, 1e-6) is not None:
                raise CheckError(f"{t.where}: G2 load {c} pF lies on the written grid")
            for what, axis, x, unit, scale in (("slew", t.slews, s, "ns", 1e-9),
                                               ("load", t.loads, c, "pF", 1e-12)):
                pos = interval_position(axis, x * scale)
                if pos is None:
                    raise CheckError(f"{t.where}: G2 point ({s} ns, {c} pF) lies outside the grid")
                i, f = pos
                if not G2_MID <= f <= 1 - G2_MID:
                    raise CheckError(
                        f"{t.where}: G2 {what} {x} {unit} lies at {f * 100:.1f} % of the written "
                        f"interval {axis[i] / scale:.7g}-{axis[i + 1] / scale:.7g} {unit}, too near "
                        f"its end (within {G2_MID * 100:g} %)")
        if not any(t.slews[-2] < s * 1e-9 < t.slews[-1] for s, _ in points):
            raise CheckError(f"{t.where}: no G2 point in the last slew interval")
        if not any(t.loads[-2] < c * 1e-12 < t.loads[-1] for _, c in points):
            raise CheckError(f"{t.where}: no G2 point in the last load interval")
        if not any(t.slews[-2] < s * 1e-9 < t.slews[-1] and t.loads[-2] < c * 1e-12 < t.loads[-1]
                   for s, c in points):
            raise CheckError(f"{t.where}: no G2 point in the last interval of both axes")


def _g2_point_times(slew_ns, load_pf, step_scale=1.0):
    """(t2, tstop, tend, maxstep) in ns for one point: the input ramp (0-100 % of a linear input
    whose 20-80 % time is the slew), time for the output to settle after each ramp, and a step
    tied to the faster of the input ramp and 20 ps."""
    tr = slew_ns / 0.6
    gap = 3.0 + 120.0 * load_pf + 2.0 * tr
    t2 = 0.2 + tr + gap
    tstop = t2 + tr + gap
    maxstep = min(tr, 0.02) / 40.0 * step_scale
    return t2, tstop, tstop - 0.05, maxstep


def g2_deck(netlist_kind, temp, points, step_scale=1.0):
    """The filled G2 deck (checks/decks/g2_nand3_points.sp): the points in one session."""
    path, ports, _ = cell_ports(netlist_kind)
    times = [_g2_point_times(s, c, step_scale) for s, c in points]
    fmt = lambda xs: " ".join(f"{x:.9g}" for x in xs)
    return fill("g2_nand3_points.sp", dict(
        pdk_root=pdk_root(), netlist=path, temp_c=f"{temp:g}",
        nodes_a=instance_nodes(ports, "in", "vpwr", "vpwr", "ya", path),
        nodes_b=instance_nodes(ports, "vpwr", "in", "vpwr", "yb", path),
        nodes_c=instance_nodes(ports, "vpwr", "vpwr", "in", "yc", path),
        slews_ns=fmt(s for s, _ in points), loads_pf=fmt(c for _, c in points),
        t2s_ns=fmt(t[0] for t in times), tstops_ns=fmt(t[1] for t in times),
        tends_ns=fmt(t[2] for t in times), steps_ns=fmt(t[3] for t in times),
        npoints=len(points)))


def parse_g2_points(out, indices, where="ngspice output"):
    """{(point index, pin, kind): seconds} from the output of the G2 deck run on the points
    `indices` (the deck numbers them 0, 1, ...; index k of the deck is indices[k]). Each point's
    block lies between SIMCHECK-POINT k and SIMCHECK-POINT-END k; the outputs must have settled
    before each next edge."""
    blocks, cur, opened = {}, None, []
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if w and w[0] == "SIMCHECK-POINT":
            if cur is not None:
                raise CheckError(f"{where}: output line {n}: point {w[1:2]} opens inside point {cur}")
            if len(w) != 4 or not all(_NUM.match(x) for x in w[1:]):
                raise CheckError(f"{where}: output line {n}: cannot read {line.strip()!r}")
            cur = int(float(w[1]))
            if cur in blocks:
                raise CheckError(f"{where}: output line {n}: point {cur} printed twice")
            blocks[cur] = []
            opened.append(cur)
            continue
        if w and w[0] == "SIMCHECK-POINT-END":
            if cur is None or len(w) != 2 or int(float(w[1])) != cur:
                raise CheckError(f"{where}: output line {n}: {line.strip()!r} closes no open point")
            cur = None
            continue
        if cur is not None:
            blocks[cur].append(line)
    if cur is not None:
        raise CheckError(f"{where}: point {cur} has no SIMCHECK-POINT-END line")
    if opened != list(range(len(indices))):
        raise CheckError(f"{where}: points {opened} printed, not 0 to {len(indices) - 1}")
    names = [f"{p.lower()}_{k}" for p in PINS for k in KINDS]
    settle = [f"{p}_{s}" for p in "abc" for s in ("low_end", "high_end")]
    res = {}
    for k, idx in enumerate(indices):
        here = f"{where}, point {k}"
        vals = parse_meas("\n".join(blocks[k]), names + settle, here)
        for p in "abc":
            if vals[f"{p}_low_end"] > 0.01 * VDD or vals[f"{p}_high_end"] < 0.99 * VDD:
                raise CheckError(f"{here}: output y{p} did not settle before the next edge "
                                 f"({vals[f'{p}_low_end']:.4g} V, {vals[f'{p}_high_end']:.4g} V)")
        for p in PINS:
            for kd in KINDS:
                res[(idx, p, kd)] = vals[f"{p.lower()}_{kd}"]
    return res


def g2_sim(netlist_kind, temp, folder, points=G2_POINTS, step_scale=1.0):
    """Transistor-level nand3_1 of a netlist kind at a temperature at every point:
    {(point index, pin, kind): seconds}. Two ngspice sessions (at most 2 at once), each looping
    over half the points."""
    from concurrent.futures import ThreadPoolExecutor
    groups = [list(range(len(points)))[g::2] for g in range(2)]
    groups = [g for g in groups if g]

    def one(g):
        name = f"g2_{netlist_kind}_{temp:g}C_s{g[0]}"
        deck = g2_deck(netlist_kind, temp, [points[i] for i in g], step_scale)
        out = run_ngspice(deck, folder, name)
        return parse_g2_points(out, g, f"ngspice run {Path(folder) / name}.sp")

    res = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        for part in ex.map(one, groups):
            res.update(part)
    return res


_ARC = re.compile(r"^\s*([ABC])\s+([\^v])\s+->\s+Y\s+([\^v])\s*$")
_POINT = re.compile(r"^SIMCHECK-POINT\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_dcalc(text, npoints, where="sta output"):
    """{(point index, pin, kind): seconds} from the g2_dcalc.tcl output (times in ns)."""
    out = {}
    point = None
    arc = None
    for n, line in enumerate(text.splitlines(), 1):
        m = _POINT.match(line)
        if m:
            point = int(m.group(1))
            arc = None
            continue
        m = _ARC.match(line)
        if m:
            if point is None:
                raise CheckError(f"{where}:{n}: arc before any point line")
            pin, ein, eout = m.groups()
            if ein == eout:
                raise CheckError(f"{where}:{n}: arc {line.strip()} is not inverting")
            arc = (pin, "fall" if eout == "v" else "rise")
            continue
        for label, kind in (("Delay", "cell"), ("Slew", "transition")):
            if line.startswith(label + " ="):
                if arc is None:
                    raise CheckError(f"{where}:{n}: {label} line outside an arc")
                try:
                    v = float(line.split("=", 1)[1])
                except ValueError:
                    raise CheckError(f"{where}:{n}: cannot read {line.strip()!r}")
                if not math.isfinite(v):
                    raise CheckError(f"{where}:{n}: {line.strip()!r}")
                k = f"cell_{arc[1]}" if kind == "cell" else f"{arc[1]}_transition"
                key = (point, arc[0], k)
                if key in out:
                    raise CheckError(f"{where}:{n}: second {label} for point {point} {arc[0]} {k}")
                out[key] = v * 1e-9
    for i in range(npoints):
        for p in PINS:
            for k in KINDS:
                if (i, p, k) not in out:
                    raise CheckError(f"{where}: no {k} for point {i} arc {p} -> Y")
    return out


def g2_sta(lib_path, folder, points=G2_POINTS):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise CheckError(f"library {lib_path} is missing")
    pts = " ".join(f"{s!r} {c!r}" for s, c in points)
    out = run_sta("g2_dcalc.tcl", {"SIMCHECK_LIB": lib_path.resolve(), "SIMCHECK_POINTS": pts},
                  folder, "g2_dcalc")
    return parse_dcalc(out, len(points), f"sta output in {folder}/g2_dcalc.log")


def g2_item(sim, sta):
    err = sta - sim
    limit = max(G2_REL * abs(sim), G2_ABS)
    return dict(sim=sim, sta=sta, err=err, rel=err / abs(sim), limit=limit, ratio=abs(err) / limit)


def g2_judge(sim, sta):
    """sim, sta: {(point, pin, kind): seconds}. Returns {kind: (worst item, passes)}."""
    if set(sim) != set(sta):
        raise CheckError("G2: simulated and STA points differ")
    res = {}
    for kind in KINDS:
        items = []
        for key in sorted(k for k in sim if k[2] == kind):
            it = g2_item(sim[key], sta[key])
            it["key"] = key
            items.append(it)
        w = worst(items, key=lambda it: it["ratio"])
        res[kind] = (w, all(it["ratio"] <= 1.0 for it in items))
    return res


def g2_failures(sim, sta, points=G2_POINTS):
    """Every item past its limit, worst first, as lines naming point, arc and table kind."""
    bad = []
    for key in sim:
        it = g2_item(sim[key], sta[key])
        if it["ratio"] > 1.0:
            bad.append((it["ratio"], key, it))
    bad.sort(key=lambda b: -b[0])
    out = []
    for _, (k, pin, kind), it in bad:
        s, c = points[k]
        out.append(f"{kind} {pin}->Y at point {k} ({s} ns, {c} pF): sim {it['sim'] * 1e12:.2f} ps, "
                   f"sta {it['sta'] * 1e12:.2f} ps, error {it['err'] * 1e12:+.2f} ps "
                   f"({it['rel'] * 100:+.2f} %), limit {it['limit'] * 1e12:.2f} ps")
    return out


# --------------------------------------------------------------------------------------------
# G3: timed path of three nand3_1 (section 5.4, set-up of section 7)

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


def g3_sim(folder, temp=G3_TEMP):
    """{edge of the chain input: seconds from input 50 % to output 50 %}."""
    sec7 = sec7_values()
    tr = sec7["input_transition"] / 0.6
    maxstep = min(tr, 0.02) / 40.0
    deck = fill("g3_chain.sp", dict(pdk_root=pdk_root(), slew_ns=repr(sec7["input_transition"]),
                                    load_pf=repr(sec7["output_load"]), temp_c=temp,
                                    maxstep_ns=f"{maxstep:.6g}"))
    out = run_ngspice(deck, folder, "g3_chain")
    v = parse_meas(out, ["chain_in_rise", "chain_in_fall", "out_low_end", "out_high_end"],
                   f"ngspice run {Path(folder) / 'g3_chain.sp'}")
    if v["out_low_end"] > 0.01 * VDD or v["out_high_end"] < 0.99 * VDD:
        raise CheckError(f"ngspice run {folder}/g3_chain.sp: chain output did not settle")
    return {"rise": v["chain_in_rise"], "fall": v["chain_in_fall"]}


_REPORT = re.compile(r"^SIMCHECK-REPORT\s+(rise|fall)\s*$")
_OUTLINE = re.compile(r"^\s*(?:\S+\s+){2,3}(\S+)\s+([\^v])\s+out \(out\)\s*$")
_DAT = re.compile(r"^\s*(\S+)\s+data arrival time\s*$")


def parse_g3_sta(text, where="sta output"):
    """{edge at the chain input: seconds} from the g3_path.tcl path reports (times in ns).

    A rising input reaches the output falling through three inversions, and the reverse; the
    arrival at the port out must equal the report's data arrival time."""
    out = {}
    edge = None
    arrival = None
    for n, line in enumerate(text.splitlines(), 1):
        m = _REPORT.match(line)
        if m:
            edge, arrival = m.group(1), None
            if edge in out:
                raise CheckError(f"{where}:{n}: second report for a {edge} at the chain input")
            continue
        if edge is None:
            continue
        m = _OUTLINE.match(line)
        if m:
            want = "v" if edge == "rise" else "^"
            if m.group(2) != want:
                raise CheckError(f"{where}:{n}: a {edge} at the input reaches out as {m.group(2)!r}")
            try:
                arrival = float(m.group(1))
            except ValueError:
                raise CheckError(f"{where}:{n}: cannot read the arrival {m.group(1)!r}")
            continue
        m = _DAT.match(line)
        if m and edge not in out:
            try:
                dat = float(m.group(1))
            except ValueError:
                raise CheckError(f"{where}:{n}: cannot read the data arrival time {m.group(1)!r}")
            if arrival is None:
                raise CheckError(f"{where}:{n}: data arrival time before any line for the port out")
            if abs(dat - arrival) > 1e-6 or not math.isfinite(dat) or dat <= 0:
                raise CheckError(f"{where}:{n}: data arrival time {dat} is not the arrival at out {arrival}")
            out[edge] = dat * 1e-9
    for e in ("rise", "fall"):
        if e not in out:
            raise CheckError(f"{where}: no path report for a {e} at the chain input")
    return out


def g3_sta(lib_path, folder):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise CheckError(f"library {lib_path} is missing")
    sec7_values()
    out = run_sta("g3_path.tcl", {"SIMCHECK_LIB": lib_path.resolve()}, folder, "g3_path")
    return parse_g3_sta(out, f"sta output in {folder}/g3_path.log")


def g3_judge(sim, sta):
    """{edge: (relative error, passes)} and overall verdict."""
    res = {}
    for e in ("rise", "fall"):
        if e not in sim or e not in sta:
            raise CheckError(f"G3: no {e} value")
        rel = (sta[e] - sim[e]) / sim[e]
        res[e] = (rel, abs(rel) <= G3_BOUND)
    return res, all(ok for _, ok in res.values())


# --------------------------------------------------------------------------------------------
# Independent device figures: Vth, beta, theta1 (theta2) of the Y-function drain-current
# equation (the specification, section 3.7), by a direct least-squares fit

DEV_TEMPS = (-40, 25, 125, 150)
DEV_VDS = 0.013
DEV_FILES = {-40: "idvg_m40.txt", 25: "idvg_25.txt", 125: "idvg_125.txt", 150: "idvg_150.txt"}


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


def dev_sweep(model, w_um, l_um, polarity, folder, m=1):
    """Runs checks/decks/dev_idvg.sp; returns {temp: (|VG| list, |ID| list)}."""
    if polarity not in ("n", "p"):
        raise CheckError(f"polarity {polarity!r} is neither n nor p")
    sign = "" if polarity == "n" else "-"
    deck = fill("dev_idvg.sp", dict(pdk_root=pdk_root(), sign=sign, model=model,
                                    w_um=f"{w_um:g}", l_um=f"{l_um:g}", m=int(m)))
    run_ngspice(deck, folder, "dev_idvg")
    out = {}
    for t in DEV_TEMPS:
        rows = read_wrdata(Path(folder) / DEV_FILES[t], 3)
        vg = [abs(r[1]) for r in rows]
        idd = [abs(r[2]) for r in rows]
        for a, b in zip(vg, vg[1:]):
            if not b > a:
                raise CheckError(f"{folder}/{DEV_FILES[t]}: gate voltage does not increase in magnitude")
        out[t] = (vg, idd)
    return out


def _solve3(a, b):
    """Solves the 3x3 system a x = b (Gaussian elimination with pivoting)."""
    m = [row[:] + [bb] for row, bb in zip(a, b)]
    for c in range(3):
        p = max(range(c, 3), key=lambda r: abs(m[r][c]))
        if m[p][c] == 0:
            raise CheckError("singular least-squares system")
        m[c], m[p] = m[p], m[c]
        for r in range(c + 1, 3):
            f = m[r][c] / m[c][c]
            for k in range(c, 4):
                m[r][k] -= f * m[c][k]
    x = [0.0, 0.0, 0.0]
    for c in (2, 1, 0):
        x[c] = (m[c][3] - sum(m[c][k] * x[k] for k in range(c + 1, 3))) / m[c][c]
    return x


def _fit_fixed_vth(vg, idd, vth, vds, theta2=True):
    """For a given Vth: beta, theta1, theta2 and the rms relative current error.

    VD (VG - Vth) / ID = (1 + theta1 x + theta2 x^2) / beta is linear in 1/beta, theta1/beta,
    theta2/beta; each point is weighted so that the residual is relative."""
    ata = [[0.0] * 3 for _ in range(3)]
    atb = [0.0] * 3
    for v, i in zip(vg, idd):
        x = v - vth
        if x <= 0:
            return None
        f = vds * x / i
        row = [1.0 / f, x / f, (x * x / f) if theta2 else 0.0]
        for r in range(3):
            atb[r] += row[r]
            for c in range(3):
                ata[r][c] += row[r] * row[c]
    if not theta2:
        ata[2] = [0.0, 0.0, 1.0]
        ata[0][2] = ata[1][2] = 0.0
        atb[2] = 0.0
    a0, a1, a2 = _solve3(ata, atb)
    if a0 <= 0:
        return None
    beta, th1, th2 = 1.0 / a0, a1 / a0, a2 / a0
    ss = 0.0
    for v, i in zip(vg, idd):
        x = v - vth
        den = 1 + th1 * x + th2 * x * x
        if den <= 0:
            return None
        model = beta * vds * x / den
        ss += ((model - i) / i) ** 2
    return beta, th1, th2, math.sqrt(ss / len(vg))


DEV_ABOVE_VTH = 0.3  # the fit window starts this far above the fitted Vth (V)


def _fit_window(wv, wi, vds, theta2):
    """Vth by a 5 mV search then a golden section on the rms relative current error, with
    beta, theta1, theta2 solved for each Vth; over the given points."""
    lo, hi = 0.0, wv[0] - 0.02
    best = None
    step = 0.005
    v = lo
    while v <= hi:
        r = _fit_fixed_vth(wv, wi, v, vds, theta2)
        if r is not None and (best is None or r[3] < best[1][3]):
            best = (v, r)
        v += step
    if best is None:
        raise CheckError("no Vth gives a fit")
    a, b = max(lo, best[0] - step), min(hi, best[0] + step)
    g = (math.sqrt(5) - 1) / 2

    def cost(x):
        r = _fit_fixed_vth(wv, wi, x, vds, theta2)
        return float("inf") if r is None else r[3]

    for _ in range(60):
        c, d = b - g * (b - a), a + g * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    vth = 0.5 * (a + b)
    if abs(vth - lo) < 0.002 or abs(vth - hi) < 0.002:
        raise CheckError(f"the fitted Vth {vth:.4f} V sits at the edge of its search range")
    return (vth,) + _fit_fixed_vth(wv, wi, vth, vds, theta2)


def dev_fit(vg, idd, vds=DEV_VDS, theta2=True, above=DEV_ABOVE_VTH, shift=0.0):
    """Direct least-squares fit of ID = beta VD x / (1 + theta1 x + theta2 x^2), x = VG - Vth,
    on the relative current error, over the window VG >= Vth + above (+ shift) to the sweep's
    end. The first window starts 0.2 V above the peak of gm (central differences); the window
    then follows the fitted Vth until it stops moving. Returns a dict."""
    gm = [(idd[k + 1] - idd[k - 1]) / (vg[k + 1] - vg[k - 1]) for k in range(1, len(vg) - 1)]
    k = max(range(len(gm)), key=lambda q: gm[q]) + 1
    start = vg[k] + 0.2
    seen = []
    for _ in range(30):
        lo = next((q for q, v in enumerate(vg) if v >= start - 1e-9), len(vg))
        if len(vg) - lo < 30:
            raise CheckError(f"fit window from {start:.3f} V holds {len(vg) - lo} points (need 30)")
        vth, beta, th1, th2, rms = _fit_window(vg[lo:], idd[lo:], vds, theta2)
        if lo in seen:
            return dict(vth=vth, beta=beta, theta1=th1, theta2=th2, rms=rms, vg_gm_peak=vg[k],
                        window=(vg[lo], vg[-1]), npoints=len(vg) - lo)
        seen.append(lo)
        start = vth + above + shift
    raise CheckError("the fit window did not settle in 30 rounds")


def model_current(vg, vth, beta, th1, th2, vds=DEV_VDS):
    x = vg - vth
    return beta * vds * x / (1 + th1 * x + th2 * x * x)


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


# --------------------------------------------------------------------------------------------
# Independent pin capacitance: small-signal input capacitance integrated over the input swing

PINCAP_REL_RISE = 0.005
PINCAP_REL_FALL = 0.005
PINCAP_REL_CAP = 0.005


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


def trapezoid(xs, ys):
    return sum(0.5 * (ys[k] + ys[k + 1]) * (xs[k + 1] - xs[k]) for k in range(len(xs) - 1))


PINCAP_STEPS = 900   # 2 mV steps of the input
PINCAP_FREQ = 1.0    # Hz


def _pincap_nodes(netlist_kind):
    path, ports, _ = cell_ports(netlist_kind)
    return dict(netlist=path, nodes_a=instance_nodes(ports, "ina", "vpwr", "vpwr", "ya", path),
                nodes_b=instance_nodes(ports, "vpwr", "inb", "vpwr", "yb", path),
                nodes_c=instance_nodes(ports, "vpwr", "vpwr", "inc", "yc", path))


def pincap_sim(folder, temp, netlist_kind="plain", load_pf=0.0005, nsteps=PINCAP_STEPS):
    """{pin: farads}: the small-signal input capacitance (AC at 1 Hz, other inputs high) of the
    netlist kind at temp, integrated over the input voltage from 0 to VDD along the
    steady-state path, over VDD."""
    deck = fill("pincap_ac.sp", dict(pdk_root=pdk_root(), temp_c=f"{temp:g}", load_pf=repr(load_pf),
                                     nsteps=nsteps, freq_hz=repr(PINCAP_FREQ), **_pincap_nodes(netlist_kind)))
    name = f"pincap_ac_{netlist_kind}_{temp:g}C"
    out = run_ngspice(deck, folder, name)
    return parse_pincap(out, nsteps, f"ngspice run {Path(folder) / name}.sp")


def parse_pincap(out, nsteps, where="ngspice output"):
    vin, cs, ys = [], [[], [], []], {}
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if not w or not w[0].startswith("SIMCHECK-"):
            continue
        if w[0] in ("SIMCHECK-C", "SIMCHECK-Y-LOW", "SIMCHECK-Y-HIGH"):
            want = 5 if w[0] == "SIMCHECK-C" else 4
            if len(w) != want or not all(_NUM.match(x) for x in w[1:]):
                raise CheckError(f"{where}: output line {n}: cannot read {line.strip()!r}")
            vals = [float(x) for x in w[1:]]
            if w[0] == "SIMCHECK-C":
                vin.append(vals[0])
                for k in range(3):
                    cs[k].append(vals[k + 1])
            else:
                ys[w[0]] = vals
    if len(vin) != nsteps + 1:
        raise CheckError(f"{where}: {len(vin)} capacitance lines, not {nsteps + 1}")
    if abs(vin[0]) > 1e-9 or abs(vin[-1] - VDD) > 1e-6 or any(b <= a for a, b in zip(vin, vin[1:])):
        raise CheckError(f"{where}: the input steps do not run from 0 to {VDD} V")
    if "SIMCHECK-Y-LOW" not in ys or "SIMCHECK-Y-HIGH" not in ys:
        raise CheckError(f"{where}: the steady states at the two ends are not printed")
    if min(ys["SIMCHECK-Y-LOW"]) < 0.99 * VDD or max(ys["SIMCHECK-Y-HIGH"]) > 0.01 * VDD:
        raise CheckError(f"{where}: outputs are not high with the inputs low and low with them high")
    caps = {}
    for k, pin in enumerate(PINS):
        if min(cs[k]) <= 0:
            raise CheckError(f"{where}: pin {pin} shows a capacitance <= 0 at some input voltage")
        caps[pin] = trapezoid(vin, cs[k]) / VDD
    return caps


def pincap_judge(written, mine):
    """written {pin: {capacitance, rise_capacitance, fall_capacitance}}, mine {pin: farads}.
    Returns a list of (pin, key, written, mine, relative error, limit, passes)."""
    out = []
    for pin in PINS:
        if pin not in written or pin not in mine:
            raise CheckError(f"pin capacitance: no value for {pin}")
        for key, lim in (("rise_capacitance", PINCAP_REL_RISE), ("fall_capacitance", PINCAP_REL_FALL),
                         ("capacitance", PINCAP_REL_CAP)):
            w, m = written[pin][key], mine[pin]
            rel = (w - m) / m
            out.append((pin, key, w, m, rel, lim, abs(rel) <= lim))
    return out


# --------------------------------------------------------------------------------------------
# Device figures: savt's work/yfunc.tsv against the checks' own sweep and fit

YFUNC_HEADER = ["device", "model", "w_um", "l_um", "polarity", "temp_C", "vth_V", "beta_A_per_V2",
                "theta1_per_V", "theta2_per_V2", "run"]
# (model, w, l, m, polarity) of nand3_1's devices in hd and in its hdll twin
SPINE_DEVICES = [("nfet_01v8", 0.65, 0.15, 1, "n"), ("pfet_01v8_hvt", 1.0, 0.15, 1, "p"),
                 ("pfet_01v8_hvt", 1.0, 0.18, 1, "p")]
DEV_TOL = {"vth": 0.010, "beta": 0.05, "theta1": 0.15, "theta2": 0.15, "current": 0.01}


def read_yfunc(path):
    """{(model, w, l, m, temp): row dict} from savt's yfunc.tsv; every line must parse. The
    multiplier m is read from the device label ("nfet_01v8 0.42/0.15 m=2"; 1 when absent)."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    lines = p.read_text().splitlines()
    if not lines or lines[0].split("\t") != YFUNC_HEADER:
        raise CheckError(f"{p}:1: header is not {' '.join(YFUNC_HEADER)}")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        if len(f) != len(YFUNC_HEADER):
            raise CheckError(f"{p}:{n}: {len(f)} columns, not {len(YFUNC_HEADER)}")
        row = dict(zip(YFUNC_HEADER, f))
        for key in ("w_um", "l_um", "temp_C", "vth_V", "beta_A_per_V2", "theta1_per_V", "theta2_per_V2"):
            if not _NUM.match(row[key].strip()):
                raise CheckError(f"{p}:{n}: {key} {row[key]!r} is not a number")
            row[key] = float(row[key])
        if row["polarity"] not in ("n", "p"):
            raise CheckError(f"{p}:{n}: polarity {row['polarity']!r}")
        model = row["model"].replace("sky130_fd_pr__", "")
        mm = re.findall(r"(?<!\S)m=(\d+)(?!\S)", row["device"])
        if len(mm) > 1 or not row["device"].startswith(model + " "):
            raise CheckError(f"{p}:{n}: device label {row['device']!r} does not match model {model}")
        row["m"] = int(mm[0]) if mm else 1
        key = (model, round(row["w_um"], 4), round(row["l_um"], 4), row["m"], row["temp_C"])
        if key in out:
            raise CheckError(f"{p}:{n}: second row for {key}")
        row["line"] = n
        out[key] = row
    return out


def dev_compare(row, fit, vg, idd):
    """Compares one savt row with the checks' own fit and curve. Returns a list of
    (quantity, savt, own, difference, limit, passes)."""
    res = []
    d = row["vth_V"] - fit["vth"]
    res.append(("vth", row["vth_V"], fit["vth"], d, DEV_TOL["vth"], abs(d) <= DEV_TOL["vth"]))
    for q, col in (("beta", "beta_A_per_V2"), ("theta1", "theta1_per_V"), ("theta2", "theta2_per_V2")):
        rel = (row[col] - fit[q]) / abs(fit[q])
        res.append((q, row[col], fit[q], rel, DEV_TOL[q], abs(rel) <= DEV_TOL[q]))
    # savt's four parameters put back into the equation against the checks' own current, over
    # the checks' strong-inversion window
    lo = fit["window"][0]
    worst_rel = 0.0
    for v, i in zip(vg, idd):
        if v < lo - 1e-9:
            continue
        x = v - row["vth_V"]
        den = 1 + row["theta1_per_V"] * x + row["theta2_per_V2"] * x * x
        if x <= 0 or den <= 0:
            worst_rel = float("inf")
            break
        m = row["beta_A_per_V2"] * DEV_VDS * x / den
        worst_rel = max(worst_rel, abs(m - i) / i)
    res.append(("current", None, None, worst_rel, DEV_TOL["current"], worst_rel <= DEV_TOL["current"]))
    return res


def savt_runs(path):
    """The savt run names a written library states in its comments ("savt hot, run NAME:"),
    for reports; "run not stated" when none."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return "run not stated"
    runs = sorted(set(re.findall(r"savt hot, run ([\w.-]+)", text)))
    return ", ".join(runs) if runs else "run not stated"


PINCAP_HOLD_NS = 4096.0   # the checks' hold after each edge of the transient (ns)
PINCAP_WINDOWS = 12       # windows measured: the hold and its halves down to 1/2048 of it


def pincap_windows(hold_ns):
    """The window ends (ns after each edge) pincap_tran measures: the hold and its halves."""
    return tuple(hold_ns / 2 ** k for k in range(PINCAP_WINDOWS - 1, -1, -1))


def pincap_pwl(t1, t2, tstop, ramp, v=VDD, pieces=20, ratio=1.1, first=1e-3):
    """PWL corners (ns, V) of an input that rises at t1 and falls at t2 over `ramp` ns: each ramp
    in `pieces`, then corners at first * ratio**k ns after the ramp until the next edge."""
    pts = [(0.0, 0.0)]
    for start, a, b, until in ((t1, 0.0, v, t2), (t2, v, 0.0, tstop)):
        for k in range(pieces + 1):
            x = start + ramp * k / pieces
            if x > pts[-1][0]:
                pts.append((x, a + (b - a) * k / pieces))
        d = first
        while start + ramp + d < until - first:
            pts.append((start + ramp + d, b))
            d *= ratio
        pts.append((until, b))
    return pts


def pincap_tran(folder, temp, hold_ns=PINCAP_HOLD_NS, netlist_kind="plain", slew_ns=0.01, load_pf=0.0005):
    """{pin: {window ns: (rising-edge charge / VDD, falling-edge charge / VDD)}} in farads from
    checks/decks/pincap_tran.sp on the netlist kind at temp: the input rises, is held high
    hold_ns, falls and is held low hold_ns; each window starts at its edge and ends the window's
    time after it (pincap_windows(hold_ns)); the longest one runs until the next edge."""
    t1 = 0.2
    ramp = slew_ns / 0.6
    t2 = t1 + ramp + hold_ns
    tstop = t2 + ramp + hold_ns
    windows = pincap_windows(hold_ns)
    pwl = pincap_pwl(t1, t2, tstop, ramp)
    text = " ".join(f"{x:.9g}n {y:.6g}" for x, y in pwl)
    meas, names = [], []
    for p in "abc":
        for edge, at in (("rise", t1), ("fall", t2)):
            meas.append(f"meas tran q{p}_{edge}_at find v(q{p}) at={at:.9g}n")
            names.append(f"q{p}_{edge}_at")
            for k, w in enumerate(windows):
                meas.append(f"meas tran q{p}_{edge}{k} find v(q{p}) at={at + ramp + w:.9g}n")
                names.append(f"q{p}_{edge}{k}")
    deck = fill("pincap_tran.sp", dict(pdk_root=pdk_root(), temp_c=f"{temp:g}", slew_ns=repr(slew_ns),
                                       load_pf=repr(load_pf), hold_ns=repr(hold_ns), t1_ns=repr(t1),
                                       pwl=_wrap(text), tstop_ns=f"{tstop:.9g}",
                                       maxstep_ns=f"{hold_ns / 200:.6g}", meas="\n".join(meas),
                                       **_pincap_nodes(netlist_kind)))
    name = f"pincap_tran_{netlist_kind}_{temp:g}C_{hold_ns:g}ns"
    out = run_ngspice(deck, folder, name)
    v = parse_meas(out, names, f"ngspice run {Path(folder) / name}.sp")
    q = lambda p, e, k: v[f"q{p}_{e}{k}"] * 1e-12   # noqa: E731  (1 pF counters)
    return {pin: {w: ((q(p, "rise", k) - q(p, "rise", "_at")) / VDD,
                      (q(p, "fall", "_at") - q(p, "fall", k)) / VDD) for k, w in enumerate(windows)}
            for pin, p in zip(PINS, "abc")}


def _wrap(text, width=100):
    """Continuation lines ('+') of at most about `width` characters."""
    out, line = [], ""
    for w in text.split():
        if line and len(line) + len(w) + 1 > width:
            out.append(line)
            line = w
        else:
            line = f"{line} {w}" if line else w
    out.append(line)
    return "\n+ ".join(out)


def g1_library(path, kind, kit_tables, misses_path):
    """G1 on one written tt100 library of a netlist kind. Returns a dict: either
    missing=True with the MISSES.md row and its error (the library holds no nand3_1), or
    missing=False with the median, the verdict and the per-table figures. Whatever nand3_1 is
    written is judged against its bound, whatever MISSES.md says."""
    bound = G1_BOUND[kind]
    lib = parse_liberty(path)
    if abs(nom_temperature(lib) - 100.0) > 1e-9:
        raise CheckError(f"{path}: nom_temperature is not 100 (not the tt100 corner)")
    tables = nand3_tables(lib)
    if tables is None:
        row, err = misses_row(misses_path, kind)
        if not err > bound * 100:
            raise CheckError(f"{misses_path}: the {kind} nand3_1 miss gives {err} %, within its "
                             f"{bound * 100:g} % bound")
        return dict(missing=True, row=row, err=err, lib=lib)
    errors = g1_errors(tables, kit_tables)
    med, ok = g1_verdict(errors, bound)
    return dict(missing=False, med=med, ok=ok, n=len(errors), per=g1_per_table(errors),
                worst=worst(errors, key=lambda e: abs(e["err"])), lib=lib)
