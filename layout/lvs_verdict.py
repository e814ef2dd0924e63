#!/usr/bin/python3
"""Strict reading of a Netgen LVS report (the file Netgen writes with `lvs ... <report>`).

The verdict is a pass only when every one of these holds; anything else, including a
report that is missing, empty, unreadable or cut short, is a failure with its reason:
  - exactly one line `Final result: ...`, and it reads `Final result: Circuits match uniquely.`;
  - after it only blank lines or Netgen's lone `.`;
  - exactly one line `Netlists match uniquely.` (the top cell; not `... with property errors.`);
  - no line saying `Netlists do not match`, `**Mismatch**`, `property errors`,
    `failed pin matching`, `no matching`;
  - `Device classes <cell> and <cell> are equivalent.` for the cell asked for;
  - the top cell's summary rows `Number of devices: N | Number of devices: M` and
    `Number of nets: N | Number of nets: M` are present, parse, agree, and N > 0.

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
    "**mismatch**",
    "property errors",
    "failed pin matching",
    "no matching",
)

_SUMMARY = re.compile(
    r"^Number of (devices|nets): (\d+)\s*(\*\*Mismatch\*\*)?\s*\|"
    r"Number of \1: (\d+)\s*(\*\*Mismatch\*\*)?\s*$"
)


class Verdict:
    def __init__(self, ok, reason, devices=None, nets=None):
        self.ok = ok
        self.reason = reason
        self.devices = devices
        self.nets = nets

    def __bool__(self):
        return self.ok

    def __repr__(self):
        return f"Verdict(ok={self.ok}, reason={self.reason!r}, devices={self.devices}, nets={self.nets})"


def judge_text(text, cell, name="<report>"):
    """Judge the text of a Netgen report for top cell `cell`. Returns a Verdict."""
    if not text.strip():
        return Verdict(False, f"{name}: report is empty")
    lines = text.splitlines()

    for i, line in enumerate(lines, 1):
        low = line.lower()
        for phrase in BAD_PHRASES:
            if phrase in low:
                return Verdict(False, f"{name}:{i}: says {line.strip()!r}")

    finals = [(i, l) for i, l in enumerate(lines, 1) if l.startswith("Final result:")]
    if len(finals) != 1:
        return Verdict(False, f"{name}: {len(finals)} 'Final result:' lines, expected exactly one")
    fi, fline = finals[0]
    if fline.rstrip() != "Final result: Circuits match uniquely.":
        return Verdict(False, f"{name}:{fi}: verdict is {fline.strip()!r}, not 'Circuits match uniquely.'")
    for j, l in enumerate(lines[fi:], fi + 1):
        if l.strip() not in ("", "."):
            return Verdict(False, f"{name}:{j}: unexpected line after the verdict: {l.strip()!r}")

    uniq = [i for i, l in enumerate(lines, 1) if l.rstrip() == "Netlists match uniquely."]
    if len(uniq) != 1:
        return Verdict(False, f"{name}: {len(uniq)} 'Netlists match uniquely.' lines, expected exactly one")

    classes = f"Device classes {cell} and {cell} are equivalent."
    if not any(l.rstrip() == classes for l in lines):
        return Verdict(False, f"{name}: no line {classes!r}")

    counts = {}
    for i, l in enumerate(lines, 1):
        if l.startswith("Number of devices:") or l.startswith("Number of nets:"):
            m = _SUMMARY.match(l.rstrip())
            if not m:
                return Verdict(False, f"{name}:{i}: cannot parse summary row {l.strip()!r}")
            kind, a, _, b, _ = m.groups()
            if kind in counts:
                return Verdict(False, f"{name}:{i}: second 'Number of {kind}' row")
            if a != b:
                return Verdict(False, f"{name}:{i}: {kind} differ: {a} against {b}")
            counts[kind] = int(a)
    for kind in ("devices", "nets"):
        if kind not in counts:
            return Verdict(False, f"{name}: no 'Number of {kind}' summary row")
        if counts[kind] <= 0:
            return Verdict(False, f"{name}: {counts[kind]} {kind}")
    return Verdict(True, f"{name}: Circuits match uniquely ({counts['devices']} devices, "
                         f"{counts['nets']} nets)", counts["devices"], counts["nets"])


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
    state, ndev, ncap, seen = "out", 0, 0, 0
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
    return Verdict(True, f"{name}: {cell} reads: {ndev} devices, {ncap} capacitors", ndev, ncap)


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
