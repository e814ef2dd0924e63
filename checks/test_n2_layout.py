"""Row N2 (the specification, sections 4.6 and 9): Magic extracts every hd cell of the run's
cell list (checks/conftest.py listed_cells(), SAVT_CELL_LIST) from the kit's hd layout with
parasitic capacitance, and Netgen LVS matches it against the kit's netlist subcircuit.

For each listed cell CELL = sky130_fd_sc_hd__SHORT it reads what `make layout` wrote
(work/layout/CELL.spice and work/layout/SHORT.lvs.txt), runs the flow afresh in a temporary
folder, and runs the LVS of changed copies of the extracted netlist, which must fail. The LVS
verdict is read by layout/lvs_verdict.py (strict); the changed reports it must refuse include
Netgen's `Netlists match with K symmetries.` line (a21oi_2) cut off from its final line. Make
itself is run on copies of mk/layout.mk and layout/ with one planted failing cell among passing
ones. A missing tool, file or report line fails.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "work" / "layout"
LAYOUT = ROOT / "layout"
DECK = ROOT / "checks" / "decks" / "n2_op.sp"
PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SPINE = "sky130_fd_sc_hd__nand3_1"      # the cell of the ngspice operating-point check
SYMMETRIC = "sky130_fd_sc_hd__a21oi_2"  # Netgen reports `Netlists match with 3 symmetries.`

sys.path.insert(0, str(LAYOUT))
sys.path.insert(0, str(ROOT / "checks"))
from shared.ngspice import run_ngspice  # noqa: E402  (the checks' ngspice wrapper)
from shared.tools import CheckError  # noqa: E402  (the checks' ngspice wrapper)
import lvs_verdict  # noqa: E402  (layout/lvs_verdict.py)
import planted  # noqa: E402
from conftest import listed_cells  # noqa: E402

CELLS = listed_cells()


def short(cell):
    assert cell.startswith(PREFIX), cell
    return cell[len(PREFIX):]


def extracted(cell):
    return OUT / f"{cell}.spice"


def report(cell):
    return OUT / f"{short(cell)}.lvs.txt"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def kit_netlist():
    p = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert p.is_file(), f"{p}: no kit netlist"
    return p


# ---------------------------------------------------------------- own small SPICE readers

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(tok, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", tok)
    assert m, f"{where}: cannot read number {tok!r}"
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def read_subckt(path, cell):
    """Own strict reader: (ports, devices, caps) of `cell` in `path`.
    devices: list of dict(name, d, g, s, b, model, w, l, params, line); caps: list of
    (n1, n2, F). Joins `+` continuation lines. Any line of the subcircuit it cannot read fails."""
    return read_subckt_text(Path(path).read_text(encoding="utf-8"), cell, path)


def read_subckt_text(text, cell, path="<netlist>"):
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            assert lines, f"{path}:{no}: continuation with nothing before it"
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((no, raw))
    ports, devices, caps, inside, found = None, [], [], False, False
    for no, line in lines:
        where = f"{path}:{no}"
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if not inside:
            if head == ".subckt" and len(tok) > 1 and tok[1] == cell:
                assert not found, f"{where}: second .subckt {cell}"
                found, inside, ports = True, True, tok[2:]
            continue
        if head.startswith("*"):
            continue
        if head == ".ends":
            inside = False
            continue
        if head.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            kv = [t for t in tok[1:] if "=" in t]
            assert len(pos) == 5, f"{where}: device needs 4 nets and a model: {line!r}"
            params = {}
            for t in kv:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            assert "w" in params and "l" in params, f"{where}: device without w or l"
            w = spice_number(params["w"], where)
            l = spice_number(params["l"], where)
            devices.append(dict(name=tok[0], d=pos[0], g=pos[1], s=pos[2], b=pos[3],
                                model=pos[4], w=w, l=l, params=params, line=no))
        elif head.startswith("c"):
            assert len(tok) == 4, f"{where}: capacitor needs 2 nets and a value: {line!r}"
            caps.append((tok[1], tok[2], spice_number(tok[3], where)))
        else:
            raise AssertionError(f"{where}: unexpected line in {cell}: {line!r}")
    assert found, f"{path}: no .subckt {cell}"
    assert not inside, f"{path}: .subckt {cell} has no .ends"
    return ports, devices, caps


def kit_cell(cell):
    """The kit's subcircuit of `cell`: (ports, devices) with sizes in microns (the kit writes
    w=650000u, the number 0.65, which the models' `.option scale=1.0u` reads as 0.65 um)."""
    ports, devs, caps = read_subckt(kit_netlist(), cell)
    assert not caps, f"{kit_netlist()}: capacitors in {cell}"
    return ports, devs


def nets_of(ports, devs):
    nets = set(ports)
    for d in devs:
        nets.update((d["d"], d["g"], d["s"], d["b"]))
    return nets


def output_of(ports, devs):
    """The one port that is neither a supply nor the gate of any device."""
    gates = {d["g"] for d in devs}
    outs = [p for p in ports if p not in SUPPLIES and p not in gates]
    assert len(outs) == 1, f"cannot tell the output among ports {ports}: {outs}"
    return outs[0]


def parallel_groups(devs):
    """Devices Netgen merges in parallel: same model, gate, bulk, L and {drain, source}."""
    groups = {}
    for d in devs:
        key = (d["model"], d["g"], d["b"], round(d["l"], 6), frozenset((d["d"], d["s"])))
        groups.setdefault(key, []).append(d)
    return [g for g in groups.values() if len(g) > 1]


# ---------------------------------------------------------------- running the flow

def run(cmd, env=None, cwd=None):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=env,
                          cwd=cwd, stdin=subprocess.DEVNULL)


def lvs(path, cell, rep, env=None):
    """layout/lvs.sh on `path`; returns (process, Verdict of the report)."""
    p = run([LAYOUT / "lvs.sh", path, cell, rep], env=env)
    return p, lvs_verdict.judge_file(rep, cell)


_FRESH = {}


@pytest.fixture(scope="module")
def fresh_root(tmp_path_factory):
    return tmp_path_factory.mktemp("n2")


def fresh_run(root, cell):
    """The whole flow (layout/layout.sh) for `cell` run afresh into a temporary folder, once
    per session and cell; prints the time it took."""
    if cell not in _FRESH:
        out = root / short(cell)
        t0 = time.monotonic()
        p = run([LAYOUT / "layout.sh", cell, out, f"{short(cell)}.lvs.txt"])
        seconds = time.monotonic() - t0
        assert p.returncode == 0, f"layout.sh {cell} failed:\n{p.stdout}\n{p.stderr}"
        line = [l for l in p.stdout.splitlines() if l.startswith("layout: ")]
        print(f"\nN2 fresh run of {cell}: {line[-1] if line else p.stdout.strip()}; "
              f"extraction+LVS wall time {seconds:.2f} s ({out})")
        _FRESH[cell] = out
    return _FRESH[cell]


# ---------------------------------------------------------------- each listed cell

@pytest.mark.parametrize("cell", CELLS)
def test_make_layout_outputs_pass_lvs(cell):
    assert extracted(cell).is_file(), f"{extracted(cell)}: missing (run `make layout`)"
    assert report(cell).is_file(), f"{report(cell)}: missing (run `make layout`)"
    v = lvs_verdict.judge_file(report(cell), cell)
    assert v.ok, v.reason
    print(f"\nN2 {cell}: {v.reason}")
    kports, kdevs = kit_cell(cell)
    # Netgen's class rows hold the device count before its parallel merging: per model the
    # kit's count; the summary's device count is the merged one.
    want = Counter(d["model"] for d in kdevs)
    got = {m: a for m, (a, _) in v.classes.items()}
    assert got == dict(want), f"LVS compared {got} devices per class, the kit cell has {dict(want)}"
    assert v.nets == len(nets_of(kports, kdevs)), f"LVS compared {v.nets} nets"
    # Every port of the kit subcircuit, by the same name and case, and no other.
    assert sorted(v.pins) == sorted(kports), f"LVS pins {v.pins}, kit ports {kports}"


@pytest.mark.parametrize("cell", CELLS)
def test_fresh_extraction_passes_lvs_and_matches_make_output(fresh_root, cell):
    out = fresh_run(fresh_root, cell)
    v = lvs_verdict.judge_file(out / f"{short(cell)}.lvs.txt", cell)
    assert v.ok, v.reason
    # The same devices and the same set of capacitors as the file `make layout` wrote
    # (Magic numbers its devices and capacitors in a varying order from run to run).
    a = read_subckt(out / f"{cell}.spice", cell)
    b = read_subckt(extracted(cell), cell)
    assert a[0] == b[0]
    key = lambda d: (d["d"], d["g"], d["s"], d["b"], d["model"], d["w"], d["l"])
    assert sorted(map(key, a[1])) == sorted(map(key, b[1]))
    capkey = lambda c: (min(c[0], c[1]), max(c[0], c[1]), c[2])
    assert sorted(map(capkey, a[2])) == sorted(map(capkey, b[2]))


@pytest.mark.parametrize("cell", CELLS)
def test_kit_folder_not_written(fresh_root, cell):
    out = fresh_run(fresh_root, cell)
    mag = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
    assert not (mag / f"{cell}.ext").exists(), "an .ext file was written into the kit"
    assert (out / f"scratch-{cell}" / f"{cell}.ext").is_file(), "the extraction did not run in the scratch folder"


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_reads_strictly_with_the_kit_ports(cell):
    """layout/lvs_verdict.py --netlist: only X devices and C capacitors in the one subcircuit,
    whose ports are the kit subcircuit's, by name and case (the order may differ)."""
    p = run(["/usr/bin/python3", LAYOUT / "lvs_verdict.py", "--netlist", extracted(cell), cell])
    assert p.returncode == 0, p.stdout + p.stderr
    v = lvs_verdict.check_netlist_file(extracted(cell), cell)
    assert v.ok, v.reason
    kports, kdevs = kit_cell(cell)
    print(f"\nN2 netlist {cell}: {v.devices} X devices, {v.nets} C capacitors, ports "
          f"{' '.join(v.pins)} (kit: {' '.join(kports)})")
    assert v.devices == len(kdevs)
    assert sorted(v.pins) == sorted(kports)
    text = extracted(cell).read_text()
    assert text.count(".subckt") == 1, f"{extracted(cell)}: more than one subcircuit"


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_sizes_in_microns_and_parasitic_capacitance(cell):
    path = extracted(cell)
    ports, devs, caps = read_subckt(path, cell)
    kports, kdevs = kit_cell(cell)
    assert sorted(ports) == sorted(kports)
    # Magic writes bare microns (w=0.65 l=0.15): the models' scale, no conversion.
    got = sorted((d["model"], round(d["w"], 6), round(d["l"], 6)) for d in devs)
    want = sorted((d["model"], round(d["w"], 6), round(d["l"], 6)) for d in kdevs)
    assert got == want
    for d in devs:
        for k in ("ad", "as", "pd", "ps"):
            assert k in d["params"], f"{path}:{d['line']}: no {k}"
    # Parasitic capacitance is present and plausible for one small cell (fF range), also on
    # the output, and only between nets of the cell's devices and ports.
    assert len(caps) >= 10, f"only {len(caps)} capacitors"
    total = sum(c for _, _, c in caps)
    assert 0.1e-15 < total < 100e-15, f"total parasitic C {total:.3g} F"
    out = output_of(kports, kdevs)
    on_out = sum(c for a, b, c in caps if out in (a, b))
    assert on_out > 0.1e-15, f"no capacitance on the output net {out}"
    nets = nets_of(ports, devs)
    stray = sorted({n for a, b, _ in caps for n in (a, b)} - nets)
    assert not stray, f"capacitors on nets of no device or port: {stray}"
    print(f"\nN2 parasitic C {cell}: {len(caps)} capacitors, total {total * 1e15:.3f} fF, "
          f"on {out} {on_out * 1e15:.3f} fF")


# ---------------------------------------------------------------- changed copies must fail

def with_line(text, no, new):
    """Text with its line number `no` (1-based) replaced by `new`, or deleted when None."""
    lines = text.splitlines()
    assert not any(l.startswith("+") for l in lines), "continuation lines: cannot edit by line"
    old = lines[no - 1]
    if new is None:
        del lines[no - 1]
    else:
        assert new != old, "the planted change changed nothing"
        lines[no - 1] = new
    return "\n".join(lines) + "\n"


def tokens_set(line, index, value):
    t = line.split()
    assert t[index] != value
    t[index] = value
    return " ".join(t)


def param_set(line, key, value):
    t = line.split()
    hits = [i for i, x in enumerate(t) if x.lower().startswith(key + "=")]
    assert len(hits) == 1, f"{key}= occurs {len(hits)} times in {line!r}"
    assert t[hits[0]] != f"{key}={value}"
    t[hits[0]] = f"{key}={value}"
    return " ".join(t)


def devs_of(text, cell, model):
    _, devs, _ = read_subckt_text(text, cell)
    out = [d for d in devs if d["model"].endswith(model)]
    assert out, f"no {model} in {cell}"
    return out


def line_of(text, dev):
    return text.splitlines()[dev["line"] - 1]


def ch_gate_moved(text, cell):
    """The first nfet's gate moved to another gate net of the cell."""
    _, devs, _ = read_subckt_text(text, cell)
    n = devs_of(text, cell, "nfet_01v8")[0]
    other = sorted({d["g"] for d in devs} - {n["g"]})[0]
    return with_line(text, n["line"], tokens_set(line_of(text, n), 2, other))


def ch_removed(model):
    def f(text, cell):
        d = devs_of(text, cell, model)[0]
        return with_line(text, d["line"], None)
    return f


def ch_w_changed(text, cell):
    d = devs_of(text, cell, "nfet_01v8")[0]
    return with_line(text, d["line"], param_set(line_of(text, d), "w", f"{d['w'] * 1.5:g}"))


def ch_l_doubled(text, cell):
    d = devs_of(text, cell, "pfet_01v8_hvt")[0]
    return with_line(text, d["line"], param_set(line_of(text, d), "l", f"{d['l'] * 2:g}"))


def ch_extra_parallel(text, cell):
    """A copy of the first nfet added in parallel to it."""
    d = devs_of(text, cell, "nfet_01v8")[0]
    lines = text.splitlines()
    lines.insert(d["line"], "X999 " + lines[d["line"] - 1].split(None, 1)[1])
    return "\n".join(lines) + "\n"


def ch_drain_moved(text, cell):
    """The first nfet's drain moved to another net (the output, VPWR or VGND)."""
    ports, devs, _ = read_subckt_text(text, cell)
    n = devs_of(text, cell, "nfet_01v8")[0]
    choices = [x for x in (output_of(ports, devs), "VPWR", "VGND") if x not in (n["d"], n["s"])]
    return with_line(text, n["line"], tokens_set(line_of(text, n), 1, choices[0]))


def ch_gates_swapped(text, cell):
    """The gate nets of the first two nfets with different gates swapped."""
    ns = devs_of(text, cell, "nfet_01v8")
    a = ns[0]
    b = [d for d in ns if d["g"] != a["g"]][0]
    text = with_line(text, a["line"], tokens_set(line_of(text, a), 2, b["g"]))
    return with_line(text, b["line"], tokens_set(line_of(text, b), 2, a["g"]))


def ch_port_dropped(text, cell):
    lines = text.splitlines()
    (i,) = [i for i, l in enumerate(lines) if l.startswith(f".subckt {cell} ")]
    t = lines[i].split()
    assert "VPB" in t
    lines[i] = " ".join(x for x in t if x != "VPB")
    return "\n".join(lines) + "\n"


def merged(text, cell):
    """The first device of a group Netgen merges in parallel."""
    _, devs, _ = read_subckt_text(text, cell)
    groups = parallel_groups(devs)
    assert groups, f"{cell}: no devices in parallel"
    return groups[0][0]


def ch_merged_w(text, cell):
    d = merged(text, cell)
    return with_line(text, d["line"], param_set(line_of(text, d), "w", f"{d['w'] * 1.2:g}"))


def ch_merged_l(text, cell):
    d = merged(text, cell)
    return with_line(text, d["line"], param_set(line_of(text, d), "l", f"{d['l'] * 2:g}"))


def ch_merged_removed(text, cell):
    return with_line(text, merged(text, cell)["line"], None)


# name: (change, Netgen's word for it that the verdict must name, or None)
CHANGES = {
    "first nfet's gate moved to another gate net": (ch_gate_moved, None),
    "gates of two nfets swapped": (ch_gates_swapped, None),
    "first nfet's drain moved to another net": (ch_drain_moved, None),
    "first pfet removed": (ch_removed("pfet_01v8_hvt"), None),
    "first nfet removed": (ch_removed("nfet_01v8"), None),
    "extra nfet in parallel with the first": (ch_extra_parallel, None),
    "W x1.5 on the first nfet": (ch_w_changed, None),
    "L doubled on the first pfet": (ch_l_doubled, None),
    "port VPB dropped": (ch_port_dropped, None),
}
# Cells whose kit netlist has devices in parallel (Netgen merges them): a changed device of
# such a group leaves the merged topology as it was, so only the property or the class row
# count tells it. Netgen says `property errors` there, which the verdict must refuse.
MERGED_CHANGES = {
    "W x1.2 on a device merged in parallel": (ch_merged_w, "property errors"),
    "L doubled on a device merged in parallel": (ch_merged_l, "property errors"),
    "a device merged in parallel removed": (ch_merged_removed, None),
}


def _has_parallel(cell):
    try:
        return bool(parallel_groups(kit_cell(cell)[1]))
    except AssertionError:
        return True         # the kit cannot be read: the tests then fail on it


CHANGE_CASES = [(c, k) for c in CELLS for k in CHANGES] + \
    [(c, k) for c in CELLS if _has_parallel(c) for k in MERGED_CHANGES]


@pytest.mark.parametrize("cell", CELLS)
def test_unchanged_copy_passes_through_the_same_path(tmp_path, cell):
    """Control for the changed copies: the same copy-and-LVS path passes on the real file,
    copied with a first comment line like theirs."""
    copy = planted.write_control(tmp_path / f"{cell}.spice", extracted(cell).read_text(),
                                 "control copy, unchanged but for this line")
    p, v = lvs(copy, cell, tmp_path / "r.txt")
    assert p.returncode == 0 and v.ok, f"{v.reason}\n{p.stderr}"


@pytest.mark.parametrize("cell,change", CHANGE_CASES)
def test_changed_copy_fails_lvs(tmp_path, cell, change):
    fn, word = {**CHANGES, **MERGED_CHANGES}[change]
    copy = planted.write(tmp_path / f"{cell}.spice", fn(extracted(cell).read_text(), cell), change)
    p, v = lvs(copy, cell, tmp_path / "r.txt")
    assert p.returncode != 0, f"lvs.sh passed a copy of {cell} with: {change}"
    assert not v.ok, f"the verdict passed a copy of {cell} with: {change}"
    print(f"\nN2 changed {cell} ({change}): {v.reason}")
    if word:
        assert word in v.reason.lower(), f"expected Netgen to say {word!r}: {v.reason}"


def test_merged_cases_cover_every_listed_cell_with_parallel_devices():
    """Every listed cell whose kit netlist has devices in parallel (a21oi_2, einvp_2,
    clkbuf_8 among the seven) has the merged-device cases; a21oi_2 is such a cell."""
    assert parallel_groups(kit_cell(SYMMETRIC)[1]), "a21oi_2: no devices in parallel in the kit"
    for c in CELLS:
        if parallel_groups(kit_cell(c)[1]):
            assert {k for cc, k in CHANGE_CASES if cc == c} == set(CHANGES) | set(MERGED_CHANGES), c


# ---------------------------------------------------------------- missing or garbled input

def test_extracted_netlist_missing_fails(tmp_path):
    p, v = lvs(tmp_path / "absent.spice", CELLS[0], tmp_path / "r.txt")
    assert p.returncode != 0 and "absent.spice" in p.stderr
    assert not v.ok


def test_layout_view_missing_fails(tmp_path):
    p = run([LAYOUT / "extract.sh", "sky130_fd_sc_hd__nothere_1", tmp_path / "s"])
    assert p.returncode != 0 and "nothere_1.mag" in p.stderr


def garbles(cell):
    return {
        "empty": lambda s: "",
        "first half only": lambda s: s[: len(s) // 2],
        "binary noise": lambda s: "\x00\x17garbage\x01\n" * 20,
        "subckt renamed": lambda s: s.replace(f".subckt {cell}", ".subckt some_other_cell"),
        "device lines cut to two fields": lambda s: "\n".join(
            " ".join(l.split()[:2]) if l.startswith("X") else l for l in s.splitlines()) + "\n",
    }


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("garble", sorted(garbles("x")))
def test_garbled_extracted_netlist_fails(tmp_path, cell, garble):
    text = garbles(cell)[garble](extracted(cell).read_text())
    copy = planted.write(tmp_path / f"{cell}.spice", text, garble)
    p, v = lvs(copy, cell, tmp_path / "r.txt")
    assert p.returncode != 0, f"lvs.sh passed a garbled netlist of {cell} ({garble})"
    assert not v.ok


# ---------------------------------------------------------------- strict reading of the report

def real_report(cell):
    assert report(cell).is_file(), f"{report(cell)}: missing (run `make layout`)"
    return report(cell).read_text()


def drop_lines(pred):
    def f(s):
        lines = s.splitlines()
        kept = [l for l in lines if not pred(l)]
        assert len(kept) < len(lines), "the planted change removed nothing"
        return "\n".join(kept) + "\n"
    return f


def replace_once(old, new):
    def f(s):
        assert s.count(old) == 1, f"{old!r} occurs {s.count(old)} times"
        return s.replace(old, new)
    return f


def sub_once(pattern, repl):
    def f(s):
        new, n = re.subn(pattern, repl, s, count=1, flags=re.M)
        assert n == 1, f"{pattern!r} not found"
        return new
    return f


def match_line(s):
    """Netgen's top-cell line `Netlists match ...` of a report."""
    (m,) = [l for l in s.splitlines() if l.startswith("Netlists match")]
    return m


def on_match_line(change):
    return lambda s: replace_once(match_line(s) + "\n", change(match_line(s)) + "\n")(s)


FINAL = "Final result: Circuits match uniquely."


def report_faults(cell):
    return {
        "verdict line removed": drop_lines(lambda l: l.startswith("Final result:")),
        "verdict says do not match": replace_once(FINAL, "Final result: Netlists do not match."),
        "verdict line cut": replace_once(FINAL, "Final result: "),
        "verdict only 'Circuits match'": replace_once(FINAL, "Final result: Circuits match."),
        "property errors after the verdict": replace_once(
            FINAL + "\n", FINAL + "\nProperty errors were found.\n"),
        "stray line after the verdict": replace_once(FINAL + "\n", FINAL + "\nsomething else\n"),
        "second verdict line": replace_once(FINAL + "\n", FINAL + "\n" + FINAL + "\n"),
        "top cell matched with property errors": on_match_line(lambda l: l[:-1] + " with property errors."),
        "top cell matched with port errors": on_match_line(lambda l: "Netlists match uniquely with port errors."),
        "top cell line removed": drop_lines(lambda l: l.startswith("Netlists match")),
        "top cell line cut": on_match_line(lambda l: "Netlists match"),
        "top cell line twice": on_match_line(lambda l: l + "\n" + l),
        "top cell does not match": on_match_line(lambda l: "Netlists do not match."),
        "device counts differ": sub_once(r"(\|Number of devices: )(\d+)",
                                         lambda m: m.group(1) + str(int(m.group(2)) + 1)),
        "device counts differ, other side": sub_once(r"^(Number of devices: )(\d+)",
                                                     lambda m: m.group(1) + str(int(m.group(2)) + 1)),
        "net counts differ": sub_once(r"(\|Number of nets: )(\d+)",
                                      lambda m: m.group(1) + str(int(m.group(2)) - 1)),
        "class count differs": sub_once(r"(\|\S+ \()(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1)),
        "class count differs, other side": sub_once(r"^(sky130_fd_pr__\S+ \()(\d+)",
                                                    lambda m: m.group(1) + str(int(m.group(2)) + 1)),
        "class row removed": drop_lines(lambda l: l.startswith("sky130_fd_pr__nfet_01v8 (")),
        "device summary removed": drop_lines(lambda l: l.startswith("Number of devices:")),
        "device summary garbled": sub_once(r"Number of devices: (\d+)", r"Number of devices: x\1"),
        "cell classes line removed": drop_lines(lambda l: l.startswith(f"Device classes {cell}")),
        "pin lists not equivalent": replace_once(f"Cell pin lists are equivalent.\nDevice classes {cell} ",
                                                 f"Cell pin lists for {cell} and {cell} altered to match.\nDevice classes {cell} "),
        "pin row with two pins": sub_once(r"^VPWR(\s*)\|VPWR", r"VPWR\1|VPB"),
        "summary of another cell": sub_once(rf"^Circuit 1: {cell}", "Circuit 1: sky130_fd_sc_hd__other_1"),
        "mismatch mark": sub_once(r"(Number of nets: \d+)", r"\1 **Mismatch**"),
        "mismatch mark cut by the column": sub_once(r"^(sky130_fd_pr__\S+ \(\d+(?:->\d+)?\)\s*\|\S+ \(\d+(?:->\d+)?\))",
                                                    r"\1 **Mismatch*"),
        "empty": lambda s: "",
        "first half only": lambda s: s[: len(s) // 2],
        "cut before the verdict": lambda s: s[: s.index("Final result:")],
        "cut after the top cell line": lambda s: s[: s.index(match_line(s)) + len(match_line(s)) + 1],
        "binary noise": lambda s: "\x00\x17garbage\x01\n" * 20,
    }


REPORT_FAULT_NAMES = sorted(report_faults("x"))


@pytest.mark.parametrize("cell", CELLS)
def test_real_report_passes_the_judge(cell):
    v = lvs_verdict.judge_text(real_report(cell), cell)
    assert v.ok, v.reason


@pytest.mark.parametrize("cell", CELLS)
def test_judge_wants_the_cell_asked_for(cell):
    assert not lvs_verdict.judge_text(real_report(cell), "sky130_fd_sc_hd__nand2_1").ok


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("fault", REPORT_FAULT_NAMES)
def test_changed_report_fails_the_judge(tmp_path, cell, fault):
    text = report_faults(cell)[fault](real_report(cell))
    assert text != real_report(cell)
    v = lvs_verdict.judge_text(text, cell)
    assert not v.ok, f"the judge passed {cell}'s report with: {fault}"
    # and through the command line the Makefile uses
    f = tmp_path / "r.txt"
    f.write_text(text)
    p = run(["/usr/bin/python3", LAYOUT / "lvs_verdict.py", f, cell])
    assert p.returncode == 1, p.stdout + p.stderr


def test_missing_report_fails_the_judge(tmp_path):
    cell = CELLS[0]
    assert not lvs_verdict.judge_file(tmp_path / "none.txt", cell).ok
    p = run(["/usr/bin/python3", LAYOUT / "lvs_verdict.py", tmp_path / "none.txt", cell])
    assert p.returncode == 1


# ------------------------------------------------ Netgen's symmetry line (a21oi_2, run afresh)

def symmetric_report(fresh_root):
    """a21oi_2's report from a fresh run (whether or not the list names it): Netgen writes
    `Netlists match with 3 symmetries.` and then `Final result: Circuits match uniquely.`"""
    text = (fresh_run(fresh_root, SYMMETRIC) / f"{short(SYMMETRIC)}.lvs.txt").read_text()
    lines = text.splitlines()
    assert "Netlists match with 3 symmetries." in lines, "a21oi_2: Netgen's symmetry line not found"
    assert FINAL in lines
    return text


def test_symmetry_report_passes(fresh_root):
    v = lvs_verdict.judge_text(symmetric_report(fresh_root), SYMMETRIC)
    assert v.ok, v.reason
    assert v.symmetries == 3
    # parallel merging: 6 nfets -> 5, 6 pfets -> 3 (the kit's 12 devices)
    assert v.classes == {"sky130_fd_pr__nfet_01v8": (6, 5), "sky130_fd_pr__pfet_01v8_hvt": (6, 3)}
    assert v.devices == 8 and v.nets == 11


SYM = "Netlists match with 3 symmetries."
SYMMETRY_FAULTS = {
    "symmetry line without the final line": drop_lines(lambda l: l.startswith("Final result:")),
    "symmetry line, final line says only 'Circuits match'": replace_once(FINAL, "Final result: Circuits match."),
    "symmetry line, cut after it": lambda s: s[: s.index(SYM) + len(SYM) + 1],
    "symmetry line, cut before the final line": lambda s: s[: s.index("Final result:")],
    "symmetry line with property errors": replace_once(SYM, "Netlists match with 3 symmetries with property errors."),
    "symmetry line and property errors after the verdict": replace_once(
        FINAL + "\n", FINAL + "\nProperty errors were found.\n"),
    "0 symmetries": replace_once(SYM, "Netlists match with 0 symmetries."),
    "1 symmetries (Netgen writes 1 symmetry)": replace_once(SYM, "Netlists match with 1 symmetries."),
    "3 symmetry": replace_once(SYM, "Netlists match with 3 symmetry."),
    "symmetry count not a number": replace_once(SYM, "Netlists match with some symmetries."),
    "symmetry line without its full stop": replace_once(SYM, "Netlists match with 3 symmetries"),
    "symmetry line cut": replace_once(SYM, "Netlists match with 3"),
    "symmetry line removed": drop_lines(lambda l: l == SYM),
    "symmetry line twice": replace_once(SYM, SYM + "\n" + SYM),
    "unknown resolving line": replace_once("Resolving symmetries by pin name.", "Resolving symmetries by guess."),
    "class rows before merging differ (a device gone)": replace_once(
        "sky130_fd_pr__pfet_01v8_hvt (6->3)         |", "sky130_fd_pr__pfet_01v8_hvt (5->3)         |"),
    "class rows after merging differ": replace_once(
        "sky130_fd_pr__nfet_01v8 (6->5)             |", "sky130_fd_pr__nfet_01v8 (6->4)             |"),
}


@pytest.mark.parametrize("fault", sorted(SYMMETRY_FAULTS))
def test_changed_symmetry_report_fails(fresh_root, fault):
    text = SYMMETRY_FAULTS[fault](symmetric_report(fresh_root))
    assert text != symmetric_report(fresh_root)
    v = lvs_verdict.judge_text(text, SYMMETRIC)
    assert not v.ok, f"the judge passed a21oi_2's report with: {fault}"


@pytest.mark.parametrize("line,count", [
    ("Netlists match with 1 symmetry.", 1),          # the least count Netgen writes, singular
    ("Netlists match with 2 symmetries.", 2),
    ("Netlists match uniquely.", 0),
])
def test_symmetry_line_forms_that_pass(fresh_root, line, count):
    """The pass side of the symmetry line's limit (the fail side: 0 symmetries, 1 symmetries)."""
    v = lvs_verdict.judge_text(replace_once(SYM, line)(symmetric_report(fresh_root)), SYMMETRIC)
    assert v.ok, v.reason
    assert v.symmetries == count


# ---------------------------------------------------------------- missing or failing tools

TOOLS = ["bash", "grep", "rm", "mkdir", "cp", "chmod", "dirname", "tail", "tr", "date", "awk", "mv", "cat"]


def path_without(tmp_path, drop, fakes=None):
    """A PATH of symlinks to the tools the scripts use, without `drop`, plus fake tools."""
    b = tmp_path / "bin"
    b.mkdir()
    for t in TOOLS + ["magic", "netgen"]:
        if t == drop:
            continue
        w = shutil.which(t)
        assert w, f"{t} is not on PATH"
        (b / t).symlink_to(w)
    for name, body in (fakes or {}).items():
        if (b / name).exists():
            (b / name).unlink()
        (b / name).write_text("#!/bin/bash\n" + body + "\n")
        (b / name).chmod(0o755)
    env = dict(os.environ)
    env["PATH"] = str(b)
    return env


def test_missing_netgen_fails(tmp_path):
    cell = CELLS[0]
    p, v = lvs(extracted(cell), cell, tmp_path / "r.txt", env=path_without(tmp_path, "netgen"))
    assert p.returncode != 0 and "netgen is not on PATH" in p.stderr
    assert not v.ok


def test_missing_magic_fails(tmp_path):
    p = run([LAYOUT / "extract.sh", CELLS[0], tmp_path / "s"], env=path_without(tmp_path, "magic"))
    assert p.returncode != 0 and "magic is not on PATH" in p.stderr


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'LVS Done.'; exit 0"])
def test_failing_netgen_fails(tmp_path, body):
    cell = CELLS[0]
    env = path_without(tmp_path, None, {"netgen": body})
    p, v = lvs(extracted(cell), cell, tmp_path / "r.txt", env=env)
    assert p.returncode != 0
    assert not v.ok


@pytest.mark.parametrize("body", ["exit 1", "exit 0"])
def test_failing_magic_fails(tmp_path, body):
    env = path_without(tmp_path, None, {"magic": body})
    p = run([LAYOUT / "extract.sh", CELLS[0], tmp_path / "s"], env=env)
    assert p.returncode != 0


def test_no_pdk_root_fails(tmp_path):
    cell = CELLS[0]
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    p, v = lvs(extracted(cell), cell, tmp_path / "r.txt", env=env)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr
    p = run([LAYOUT / "extract.sh", cell, tmp_path / "s"], env=env)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr


# ---------------------------------------------------------------- ngspice reads the extraction

def op_of(netlist, workdir):
    """DC operating point of two instances of the extracted nand3_1 (checks/decks/n2_op.sp),
    ports connected by name. Returns (v(y1), v(y2)); fails on anything it cannot read."""
    ports, devs, caps = read_subckt(netlist, SPINE)
    supply = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
    x1 = {**supply, "A": "hi", "B": "hi", "C": "hi", "Y": "y1"}
    x2 = {**supply, "A": "lo", "B": "hi", "C": "hi", "Y": "y2"}
    assert set(ports) == set(x1), f"{netlist}: ports {ports}"
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib}: missing"
    deck = DECK.read_text()
    for k, v in {"lib": str(lib), "netlist": str(Path(netlist).resolve()), "cell": SPINE,
                 "x1_nodes": " ".join(x1[p] for p in ports),
                 "x2_nodes": " ".join(x2[p] for p in ports)}.items():
        assert "{{" + k + "}}" in deck, f"{DECK}: no {{{{{k}}}}}"
        deck = deck.replace("{{" + k + "}}", v)
    assert "{{" not in deck
    # the checks' ngspice wrapper: any error or warning ngspice writes fails (CheckError)
    out = run_ngspice(deck, workdir, "op", temp_c=27)
    vals = {}
    for line in out.splitlines():
        m = re.fullmatch(r"\s*v\((y[12])\)\s*=\s*(\S+)\s*", line)
        if m:
            assert m.group(1) not in vals
            vals[m.group(1)] = float(m.group(2))
    assert set(vals) == {"y1", "y2"}, f"ngspice printed {vals} ({workdir / 'op.out'})"
    return vals["y1"], vals["y2"]


def test_ngspice_operating_point_of_extracted_cell(tmp_path):
    y1, y2 = op_of(extracted(SPINE), tmp_path)
    print(f"\nN2 op: all inputs high v(Y)={y1:.3e} V, A low v(Y)={y2:.6f} V ({tmp_path})")
    assert abs(y1) < 0.01, f"all inputs high: v(Y) = {y1} V, expected near 0"
    assert abs(y2 - 1.8) < 0.01, f"A low: v(Y) = {y2} V, expected near 1.8"


def test_ngspice_ports_connected_by_name(tmp_path):
    """Ports reordered in the .subckt line of a copy: the same operating point."""
    text = extracted(SPINE).read_text()
    m = re.search(rf"^\.subckt {SPINE} (.*)$", text, re.M)
    assert m
    reordered = " ".join(reversed(m.group(1).split()))
    copy = planted.write_control(tmp_path / "rev.spice", text.replace(m.group(0), f".subckt {SPINE} {reordered}"),
                                 "copy with the .subckt ports in reverse order (the same circuit)")
    (tmp_path / "run").mkdir()
    y1, y2 = op_of(copy, tmp_path / "run")
    assert abs(y1) < 0.01 and abs(y2 - 1.8) < 0.01


def test_ngspice_check_fails_on_garbled_netlist(tmp_path):
    copy = planted.write(tmp_path / "g.spice", extracted(SPINE).read_text().replace(f".subckt {SPINE}", ".subckt other"),
                         "the subcircuit renamed other")
    with pytest.raises(AssertionError):
        op_of(copy, tmp_path)


def test_ngspice_error_on_the_extracted_netlist_fails(tmp_path):
    """A copy whose first nfet names a model the kit lacks: ngspice's error fails the check
    through the checks' ngspice wrapper."""
    text = extracted(SPINE).read_text()
    d = devs_of(text, SPINE, "nfet_01v8")[0]
    line = line_of(text, d)
    text = with_line(text, d["line"], line.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_nokit ", 1))
    copy = planted.write(tmp_path / "m.spice", text, "the first nfet names sky130_fd_pr__nfet_01v8_nokit")
    with pytest.raises(CheckError, match="op.sp"):
        op_of(copy, tmp_path)


# ---------------------------------------------------------------- the strict netlist reader

@pytest.mark.parametrize("bad", [
    ("w=0.65", "w=0.65x"),      # a parameter that is no number
    ("\n.ends", "\nR1 Y A 1k\n.ends"),   # an element kind Magic does not write here
    ("\n.ends", "\nC99 Y\n.ends"),       # a capacitor without a value
    ("\n.ends", ""),                     # no .ends
    (f".subckt {SPINE} A B", f".subckt {SPINE} A A"),   # a port twice
    ("\n.ends", "\n.ends\n.subckt extra_cell A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                f".subckt {SPINE} A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"),  # the cell twice
])
def test_netlist_reader_fails_on_changed_lines(bad):
    old, new = bad
    text = extracted(SPINE).read_text()
    assert old in text
    assert lvs_verdict.check_netlist_text(text, SPINE).ok
    v = lvs_verdict.check_netlist_text(text.replace(old, new, 1), SPINE)
    assert not v.ok


# ---------------------------------------------------------------- layout.sh installs only a pass

def copy_of_layout(tmp_path, planted_sed=None, what=None):
    """A copy of layout/ (and mk/layout.mk) in tmp_path. With planted_sed, its extract.sh runs
    that sed command on the extracted netlist "$out" after Magic (a planted change, `what`);
    without, extract.sh is a control copy (unchanged but for a first comment line)."""
    lay = tmp_path / "layout"
    shutil.copytree(LAYOUT, lay, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "mk").mkdir()
    shutil.copy(ROOT / "mk" / "layout.mk", tmp_path / "mk" / "layout.mk")
    ex = lay / "extract.sh"
    s = ex.read_text()
    anchor = 'echo "extracted $out"'
    assert s.count(anchor) == 1
    if planted_sed is None:
        planted.write_control(ex, s, "control copy, unchanged but for this line")
    else:
        planted.write(ex, s.replace(anchor, planted_sed + "\n" + anchor), what)
    return lay


def test_layout_sh_installs_nothing_when_lvs_fails(tmp_path):
    """A copy of layout/ whose extract.sh moves the gate of one nfet after Magic: LVS fails,
    layout.sh exits non-zero, leaves the report as .failed and removes older outputs."""
    lay = copy_of_layout(tmp_path, "sed -i '/^X.* A .*nfet_01v8/s/ A / B /' \"$out\"",
                         "after Magic, the gate of the nfets gated by A is moved to B")
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{SPINE}.spice").write_text("old\n")
    (out / "nand3_1.lvs.txt").write_text("old\n")
    p = run([lay / "layout.sh", SPINE, out, "nand3_1.lvs.txt"])
    assert p.returncode != 0, p.stdout + p.stderr
    assert f"LVS of {SPINE} failed" in p.stderr
    assert not (out / f"{SPINE}.spice").exists()
    assert not (out / "nand3_1.lvs.txt").exists()
    assert not lvs_verdict.judge_file(out / "nand3_1.lvs.txt.failed", SPINE).ok


def test_layout_sh_with_a_control_copy_of_extract_sh_installs(tmp_path):
    """The control of the planted extract.sh: a copy of layout/ whose extract.sh is unchanged
    but for a first comment line like the planted copy's (its #! line then second) runs the
    flow to its end and installs the extraction."""
    lay = copy_of_layout(tmp_path)
    out = tmp_path / "out"
    p = run([lay / "layout.sh", SPINE, out, "nand3_1.lvs.txt"])
    assert p.returncode == 0, p.stdout + p.stderr
    assert lvs_verdict.judge_file(out / "nand3_1.lvs.txt", SPINE).ok
    assert (out / f"{SPINE}.spice").is_file()


# ---------------------------------------------------------------- make over several cells

# Three cells for the make runs: the symmetric one first, then two more; the planted fault
# hits only the symmetric one (a21oi_2: W of its first pfet, merged in parallel, x1.2).
MAKE_CELLS = [SYMMETRIC, "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__clkbuf_8"]
PLANT_A21OI = ("if [ \"$cell\" = " + SYMMETRIC + " ]; then "
               "sed -i '0,/^X.*pfet_01v8_hvt.* w=1 /s/ w=1 / w=1.2 /' \"$out\"; fi")


def make_layout(root, cells, *args):
    lst = root / "cells.txt"
    lst.write_text("# cells of this make run\n" + "\n".join(cells) + "\n")
    return run(["make", "--no-print-directory", "-f", "mk/layout.mk", "layout",
                f"CELL_LIST={lst}", *args], cwd=root)


def test_make_one_failing_cell_among_passing_ones(tmp_path):
    """make -k -j3 on copies of mk/layout.mk and layout/ whose extract.sh changes one pfet's W
    of a21oi_2 only: make fails naming a21oi_2, installs nothing for it, and the other cells
    are installed and pass."""
    copy_of_layout(tmp_path, PLANT_A21OI, "after Magic, a21oi_2's first pfet has w=1.2")
    p = make_layout(tmp_path, MAKE_CELLS, "-k", "-j3")
    text = p.stdout + p.stderr
    assert p.returncode != 0, text
    assert f"LVS of {SYMMETRIC} failed" in p.stderr, text
    assert re.search(rf"\*\*\* \[mk/layout.mk:\d+: work/layout/({SYMMETRIC}\.spice|a21oi_2\.lvs\.txt)\]", text), text
    lay = tmp_path / "work" / "layout"
    assert not (lay / f"{SYMMETRIC}.spice").exists()
    assert not (lay / "a21oi_2.lvs.txt").exists()
    failed = lvs_verdict.judge_file(lay / "a21oi_2.lvs.txt.failed", SYMMETRIC)
    assert not failed.ok and "property errors" in failed.reason, failed.reason
    for cell in MAKE_CELLS[1:]:
        assert lvs_verdict.judge_file(lay / f"{short(cell)}.lvs.txt", cell).ok, cell
        assert lvs_verdict.check_netlist_file(lay / f"{cell}.spice", cell).ok, cell


def test_make_stops_at_the_failing_cell(tmp_path):
    """Without -k and one job at a time, make stops at a21oi_2 (listed first): no later cell
    is made."""
    copy_of_layout(tmp_path, PLANT_A21OI, "after Magic, a21oi_2's first pfet has w=1.2")
    p = make_layout(tmp_path, MAKE_CELLS)
    assert p.returncode != 0
    assert f"LVS of {SYMMETRIC} failed" in p.stderr
    lay = tmp_path / "work" / "layout"
    for cell in MAKE_CELLS:
        assert not (lay / f"{cell}.spice").exists(), cell


def test_make_control_copy_passes_and_redoes_only_what_changed(tmp_path):
    """The control copy: every cell passes with -j3; a second make runs nothing; with one
    report removed only that cell runs again; with a layout/ script newer, every cell."""
    copy_of_layout(tmp_path)
    p = make_layout(tmp_path, MAKE_CELLS, "-j3")
    assert p.returncode == 0, p.stdout + p.stderr
    lay = tmp_path / "work" / "layout"
    for cell in MAKE_CELLS:
        assert lvs_verdict.judge_file(lay / f"{short(cell)}.lvs.txt", cell).ok, cell
    assert f"layout: LVS passed for {len(MAKE_CELLS)} cells" in p.stdout
    ran = lambda p: sorted(set(re.findall(r"^layout/layout\.sh (\S+) ", p.stdout, re.M)))
    assert ran(p) == sorted(MAKE_CELLS)
    p = make_layout(tmp_path, MAKE_CELLS, "-j3")
    assert p.returncode == 0 and ran(p) == [], p.stdout
    (lay / "nand3_1.lvs.txt").unlink()
    p = make_layout(tmp_path, MAKE_CELLS, "-j3")
    assert p.returncode == 0 and ran(p) == ["sky130_fd_sc_hd__nand3_1"], p.stdout
    future = time.time() + 5
    os.utime(tmp_path / "layout" / "lvs.tcl", (future, future))
    p = make_layout(tmp_path, MAKE_CELLS, "-j3")
    assert p.returncode == 0 and ran(p) == sorted(MAKE_CELLS), p.stdout


@pytest.mark.parametrize("name,text", [
    ("missing", None),
    ("empty", "# no cell\n"),
    ("two names on a line", "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__xor2_1\n"),
    ("not an hd cell", "sky130_fd_sc_hdll__nand3_1\n"),
    ("a cell twice", "sky130_fd_sc_hd__nand3_1\nsky130_fd_sc_hd__nand3_1\n"),
])
def test_make_refuses_a_bad_cell_list(tmp_path, name, text):
    copy_of_layout(tmp_path)
    lst = tmp_path / "cells.txt"
    if text is not None:
        lst.write_text(text)
    p = run(["make", "--no-print-directory", "-f", "mk/layout.mk", "layout", f"CELL_LIST={lst}"], cwd=tmp_path)
    assert p.returncode != 0, p.stdout + p.stderr
    assert "not a readable cell list" in p.stderr
    assert not (tmp_path / "work" / "layout").exists()
