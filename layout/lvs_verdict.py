#!/usr/bin/python3
"""Strict reading of a Netgen LVS report (the file Netgen writes with `lvs ... <report>`).

The verdict is a pass only when every one of these holds; anything else, including a
report that is missing, empty, unreadable or cut short, is a failure with its reason:
  - no line says `Netlists do not match`, `mismatch` (Netgen's `**Mismatch**`, also cut to
    `**Mismatch*` in a full column), `property errors`, `port errors`, `failed pin
    matching`, `failed matching`, `no matching`, `altered to match` or `match locally`;
  - exactly one `Subcircuit summary:` line, and from it to the end the report is the top
    cell's closing block, line by line in Netgen's form:
        Subcircuit summary:
        Circuit 1: CELL ...                |Circuit 2: CELL ...
        -------...|-------...
        MODEL (N) or MODEL (N->M)          |the same MODEL and counts      (one row per class)
        Number of devices: D               |Number of devices: D
        Number of nets: E                  |Number of nets: E
        ---------...
        Resolving symmetries by ....       (none or more; property value, pin name, net name)
        Netlists match uniquely.   or   Netlists match with K symmetries.  (K = 1: symmetry)
        (blank)
        Subcircuit pins:
        Circuit 1: CELL ...                |Circuit 2: CELL ...
        -------...|-------...
        PIN                                |PIN                            (the same name)
        ---------...
        Cell pin lists are equivalent.
        Device classes CELL and CELL are equivalent.
        (blank)
        Final result: Circuits match uniquely.
        .                                  (then only blank lines)
    where CELL is the cell asked for, the class rows agree on both sides (N devices before
    Netgen merges parallel devices, M after), the sum of M is D, D > 0, E > 0, and every pin
    row names one pin on both sides;
  - exactly one line `Final result: ...` and exactly one line beginning `Netlists match`.

`Netlists match with K symmetries.` is Netgen's line when K symmetries are left once they
were resolved by property value, pin name and net name (the rest are interchangeable and
assigned in turn); Netgen then verifies the matching again, and `Final result: Circuits
match uniquely.` says that it is unique. A symmetry line with property errors, or without
the final line, fails.

It also reads an extracted netlist strictly before it goes to Netgen (Netgen accepts a
file cut short, with no `.ends`, and compares what it got):
  lvs_verdict.py --netlist EXTRACTED CELL
requires exactly one `.subckt CELL` closed by `.ends`, and inside it only comments, `X`
devices (four nets, a model, `key=number` parameters with w and l) and `C` capacitors (two
nets and a number); any other line fails with its file and line.

Usage: lvs_verdict.py REPORT CELL   (exit 0 pass, 1 fail, 2 bad usage)
Standard library only.
"""
import re
import sys
from pathlib import Path

BAD_PHRASES = (
    "netlists do not match",
    "mismatch",
    "property errors",
    "port errors",
    "failed pin matching",
    "failed matching",
    "no matching",
    "altered to match",
    "match locally",
)

_SUMMARY = re.compile(
    r"^Number of (devices|nets): (\d+)\s*(\*\*Mismatch\*\*)?\s*\|"
    r"Number of \1: (\d+)\s*(\*\*Mismatch\*\*)?\s*$"
)
_CLASS = re.compile(r"^(\S+) \((\d+)(?:->(\d+))?\)\s*\|(\S+) \((\d+)(?:->(\d+))?\)\s*$")
_PIN = re.compile(r"^(\S+)\s*\|(\S+)\s*$")
_HALF_RULE = re.compile(r"^-+\|-+$")
_FULL_RULE = re.compile(r"^-+$")
_RESOLVING = re.compile(r"^Resolving symmetries by (property value|pin name|net name)\.$")
_SYMMETRIES = re.compile(r"^Netlists match with ([1-9]\d*) (symmetry|symmetries)\.$")
UNIQUE = "Netlists match uniquely."
FINAL = "Final result: Circuits match uniquely."


class Verdict:
    """ok and reason; for a passing report also devices and nets (the top cell's summary,
    after Netgen's parallel merging), classes {model: (before, after)}, pins (in Netgen's
    order) and symmetries (0 for `Netlists match uniquely.`). For a netlist (check_netlist_*)
    devices counts its X lines, nets its C lines and pins holds its .subckt ports."""

    def __init__(self, ok, reason, devices=None, nets=None, classes=None, pins=None,
                 symmetries=None):
        self.ok = ok
        self.reason = reason
        self.devices = devices
        self.nets = nets
        self.classes = classes
        self.pins = pins
        self.symmetries = symmetries

    def __bool__(self):
        return self.ok

    def __repr__(self):
        return (f"Verdict(ok={self.ok}, reason={self.reason!r}, devices={self.devices}, "
                f"nets={self.nets}, symmetries={self.symmetries})")


class _Bad(Exception):
    pass


def _header(line, cell, where):
    """`Circuit 1: CELL ... |Circuit 2: CELL ...`"""
    parts = line.split("|")
    if (len(parts) != 2 or parts[0].split() != ["Circuit", "1:", cell]
            or parts[1].split() != ["Circuit", "2:", cell]):
        raise _Bad(f"{where}: expected 'Circuit 1: {cell} |Circuit 2: {cell}', found {line.strip()!r}")


def judge_text(text, cell, name="<report>"):
    """Judge the text of a Netgen report for top cell `cell`. Returns a Verdict."""
    if not text.strip():
        return Verdict(False, f"{name}: report is empty")
    lines = [l.rstrip() for l in text.splitlines()]

    for i, line in enumerate(lines, 1):
        low = line.lower()
        for phrase in BAD_PHRASES:
            if phrase in low:
                return Verdict(False, f"{name}:{i}: says {line.strip()!r}")

    finals = [i for i, l in enumerate(lines, 1) if l.startswith("Final result:")]
    if len(finals) != 1:
        return Verdict(False, f"{name}: {len(finals)} 'Final result:' lines, expected exactly one")
    matches = [i for i, l in enumerate(lines, 1) if l.startswith("Netlists match")]
    if len(matches) != 1:
        return Verdict(False, f"{name}: {len(matches)} lines beginning 'Netlists match', expected exactly one")
    summaries = [i for i, l in enumerate(lines, 1) if l == "Subcircuit summary:"]
    if len(summaries) != 1:
        return Verdict(False, f"{name}: {len(summaries)} 'Subcircuit summary:' lines, expected exactly one")

    pos = summaries[0]          # 0-based index of the line after `Subcircuit summary:`

    def take(what):
        nonlocal pos
        if pos >= len(lines):
            raise _Bad(f"{name}: report ends where {what} was expected (cut short?)")
        pos += 1
        return pos, lines[pos - 1]     # (1-based line number, text)

    try:
        no, l = take("the summary's circuit line")
        _header(l, cell, f"{name}:{no}")
        no, l = take("the summary's rule")
        if not _HALF_RULE.match(l):
            raise _Bad(f"{name}:{no}: expected the summary's rule, found {l.strip()!r}")
        classes = {}
        while True:
            no, l = take("a device class row or 'Number of devices'")
            if l.startswith("Number of devices:"):
                break
            m = _CLASS.match(l)
            if not m:
                raise _Bad(f"{name}:{no}: cannot read device class row {l.strip()!r}")
            m1, a1, b1, m2, a2, b2 = m.groups()
            b1, b2 = b1 or a1, b2 or a2
            if (m1, a1, b1) != (m2, a2, b2):
                raise _Bad(f"{name}:{no}: device classes differ: {l.strip()!r}")
            if m1 in classes:
                raise _Bad(f"{name}:{no}: second row for class {m1}")
            if int(a1) <= 0 or not 0 < int(b1) <= int(a1):
                raise _Bad(f"{name}:{no}: impossible device counts {l.strip()!r}")
            classes[m1] = (int(a1), int(b1))
        counts = {}
        for kind in ("devices", "nets"):
            if kind == "nets":
                no, l = take("'Number of nets'")
            m = _SUMMARY.match(l)
            if not m or m.group(1) != kind:
                raise _Bad(f"{name}:{no}: cannot read summary row {l.strip()!r} (expected 'Number of {kind}')")
            _, a, _, b, _ = m.groups()
            if a != b:
                raise _Bad(f"{name}:{no}: {kind} differ: {a} against {b}")
            if int(a) <= 0:
                raise _Bad(f"{name}:{no}: {a} {kind}")
            counts[kind] = int(a)
        if not classes:
            raise _Bad(f"{name}: no device class row in the summary")
        if sum(b for _, b in classes.values()) != counts["devices"]:
            raise _Bad(f"{name}: the class rows add up to {sum(b for _, b in classes.values())} "
                       f"devices, the summary says {counts['devices']}")
        no, l = take("the summary's closing rule")
        if not _FULL_RULE.match(l):
            raise _Bad(f"{name}:{no}: expected the summary's closing rule, found {l.strip()!r}")
        while True:
            no, l = take("the line 'Netlists match ...'")
            if not _RESOLVING.match(l):
                break
        if l == UNIQUE:
            symmetries = 0
        else:
            m = _SYMMETRIES.match(l)
            if not m or (m.group(1) == "1") != (m.group(2) == "symmetry"):
                raise _Bad(f"{name}:{no}: expected {UNIQUE!r} or 'Netlists match with K "
                           f"symmetries.', found {l.strip()!r}")
            symmetries = int(m.group(1))
        for want in ("", "Subcircuit pins:"):
            no, l = take(repr(want))
            if l != want:
                raise _Bad(f"{name}:{no}: expected {want!r}, found {l.strip()!r}")
        no, l = take("the pins' circuit line")
        _header(l, cell, f"{name}:{no}")
        no, l = take("the pins' rule")
        if not _HALF_RULE.match(l):
            raise _Bad(f"{name}:{no}: expected the pins' rule, found {l.strip()!r}")
        pins = []
        while True:
            no, l = take("a pin row or the pins' closing rule")
            if _FULL_RULE.match(l):
                break
            m = _PIN.match(l)
            if not m or m.group(1) != m.group(2):
                raise _Bad(f"{name}:{no}: pin row is not one pin on both sides: {l.strip()!r}")
            if m.group(1) in pins:
                raise _Bad(f"{name}:{no}: pin {m.group(1)} listed twice")
            pins.append(m.group(1))
        if not pins:
            raise _Bad(f"{name}: no pin rows for {cell}")
        for want in ("Cell pin lists are equivalent.",
                     f"Device classes {cell} and {cell} are equivalent.", "", FINAL):
            no, l = take(repr(want))
            if l != want:
                raise _Bad(f"{name}:{no}: expected {want!r}, found {l.strip()!r}")
        for j in range(pos, len(lines)):
            if lines[j].strip() not in ("", "."):
                raise _Bad(f"{name}:{j + 1}: unexpected line after the verdict: {lines[j].strip()!r}")
    except _Bad as e:
        return Verdict(False, str(e))
    how = "uniquely" if symmetries == 0 else f"with {symmetries} symmetr{'y' if symmetries == 1 else 'ies'} resolved"
    return Verdict(True, f"{name}: Circuits match uniquely (netlists match {how}; "
                         f"{counts['devices']} devices, {counts['nets']} nets)",
                   counts["devices"], counts["nets"], classes, pins, symmetries)


def judge_file(path, cell):
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except FileNotFoundError:
        return Verdict(False, f"{p}: no such LVS report")
    except (OSError, UnicodeDecodeError) as e:
        return Verdict(False, f"{p}: cannot read LVS report: {e}")
    return judge_text(text, cell, str(p))


_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[fpnumk]?")


def check_netlist_text(text, cell, name="<netlist>"):
    """Strict reading of an extracted netlist (see the module text). Returns a Verdict whose
    devices field holds the number of X lines and nets the number of C lines."""
    lines = text.splitlines()
    # join continuation lines, keeping the number of the first
    joined = []
    for i, l in enumerate(lines, 1):
        if l.startswith("+"):
            if not joined:
                return Verdict(False, f"{name}:{i}: continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + l[1:])
        else:
            joined.append((i, l))
    state, ndev, ncap, seen, ports = "out", 0, 0, 0, None
    for i, l in joined:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        head = t[0].lower()
        if state == "out":
            if head == ".subckt":
                if len(t) < 2:
                    return Verdict(False, f"{name}:{i}: .subckt without a name")
                if t[1] == cell:
                    seen += 1
                    state = "in"
                    ports = t[2:]
                    if not ports or len(set(ports)) != len(ports):
                        return Verdict(False, f"{name}:{i}: .subckt {cell} needs distinct ports")
                else:
                    state = "other"
                continue
            if head == ".end":
                continue
            return Verdict(False, f"{name}:{i}: unexpected line outside a subcircuit: {l.strip()[:60]!r}")
        if head == ".ends":
            state = "out"
            continue
        if state == "other":
            continue
        if head.startswith("x"):
            pos = [x for x in t[1:] if "=" not in x]
            kv = [x.split("=", 1) for x in t[1:] if "=" in x]
            if len(pos) != 5 or not pos[4].startswith("sky130_fd_pr__"):
                return Verdict(False, f"{name}:{i}: device needs four nets and a sky130_fd_pr__ model")
            keys = [k.lower() for k, _ in kv]
            if "w" not in keys or "l" not in keys:
                return Verdict(False, f"{name}:{i}: device without w or l")
            for k, v in kv:
                if not _NUM.fullmatch(v):
                    return Verdict(False, f"{name}:{i}: parameter {k}={v!r} is not a number")
            ndev += 1
        elif head.startswith("c"):
            if len(t) != 4 or not _NUM.fullmatch(t[3]):
                return Verdict(False, f"{name}:{i}: capacitor needs two nets and a number")
            ncap += 1
        else:
            return Verdict(False, f"{name}:{i}: unexpected line in {cell}: {l.strip()[:60]!r}")
    if seen != 1:
        return Verdict(False, f"{name}: {seen} '.subckt {cell}' lines, expected exactly one")
    if state != "out":
        return Verdict(False, f"{name}: the last subcircuit has no .ends (file cut short?)")
    if ndev == 0:
        return Verdict(False, f"{name}: no device in {cell}")
    return Verdict(True, f"{name}: {cell} reads: {ndev} devices, {ncap} capacitors, ports "
                         f"{' '.join(ports)}", ndev, ncap, pins=ports)


def check_netlist_file(path, cell):
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except FileNotFoundError:
        return Verdict(False, f"{p}: no such extracted netlist")
    except (OSError, UnicodeDecodeError) as e:
        return Verdict(False, f"{p}: cannot read extracted netlist: {e}")
    return check_netlist_text(text, cell, str(p))


def main(argv):
    if len(argv) == 4 and argv[1] == "--netlist":
        v = check_netlist_file(argv[2], argv[3])
        if v.ok:
            print(f"netlist: {v.reason}")
            return 0
        print(f"NETLIST FAILED: {v.reason}", file=sys.stderr)
        return 1
    if len(argv) != 3:
        print("usage: lvs_verdict.py REPORT CELL | lvs_verdict.py --netlist EXTRACTED CELL",
              file=sys.stderr)
        return 2
    v = judge_file(argv[1], argv[2])
    if v.ok:
        print(f"LVS: {v.reason}")
        return 0
    print(f"LVS FAILED: {v.reason}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
