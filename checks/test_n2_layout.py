"""Row N2 (the specification, sections 4.6 and 9): Magic extracts sky130_fd_sc_hd__nand3_1 from
the kit's hd layout with parasitic capacitance, and Netgen LVS matches it against the kit's
netlist subcircuit.

Reads what `make layout` wrote (work/layout/sky130_fd_sc_hd__nand3_1.spice and
work/layout/nand3_1.lvs.txt), runs the flow afresh in a temporary folder, and runs the LVS
of changed copies of the extracted netlist, which must fail. The LVS verdict is read by
layout/lvs_verdict.py (strict). A missing tool, file or report line fails.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
OUT = ROOT / "work" / "layout"
EXTRACTED = OUT / f"{CELL}.spice"
REPORT = OUT / "nand3_1.lvs.txt"
LAYOUT = ROOT / "layout"
DECK = ROOT / "checks" / "decks" / "n2_op.sp"

sys.path.insert(0, str(LAYOUT))
sys.path.insert(0, str(ROOT / "checks"))
import judge_sim as J  # noqa: E402  (the checks' ngspice wrapper)
import lvs_verdict  # noqa: E402  (layout/lvs_verdict.py)
import planted  # noqa: E402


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
    devices: list of dict(name, d, g, s, b, model, w, l, params); caps: list of (n1, n2, F).
    Joins `+` continuation lines. Any line of the subcircuit it cannot read fails."""
    text = Path(path).read_text(encoding="utf-8")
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


def kit_devices_microns():
    """The kit's nand3_1 devices with sizes in microns: the kit writes w=650000u, that is the
    number 0.65, which the models' `.option scale=1.0u` reads as 0.65 um."""
    ports, devs, caps = read_subckt(kit_netlist(), CELL)
    assert not caps
    return ports, devs


def nets_of(ports, devs):
    nets = set(ports)
    for d in devs:
        nets.update((d["d"], d["g"], d["s"], d["b"]))
    return nets


# ---------------------------------------------------------------- running the flow

def run(cmd, env=None):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=env,
                          stdin=subprocess.DEVNULL)


def lvs(extracted, report, env=None):
    """layout/lvs.sh on `extracted`; returns (exit code, Verdict of the report)."""
    p = run([LAYOUT / "lvs.sh", extracted, CELL, report], env=env)
    return p, lvs_verdict.judge_file(report, CELL)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The whole flow (layout/layout.sh) run afresh into a temporary folder."""
    out = tmp_path_factory.mktemp("n2")
    t0 = time.monotonic()
    p = run([LAYOUT / "layout.sh", CELL, out, "nand3_1.lvs.txt"])
    seconds = time.monotonic() - t0
    assert p.returncode == 0, f"layout.sh failed:\n{p.stdout}\n{p.stderr}"
    print(f"\nN2 fresh run: {p.stdout.strip()}; extraction+LVS wall time {seconds:.2f} s ({out})")
    return out


# ---------------------------------------------------------------- the real extraction

def test_make_layout_outputs_pass_lvs():
    assert EXTRACTED.is_file(), f"{EXTRACTED}: missing (run `make layout`)"
    assert REPORT.is_file(), f"{REPORT}: missing (run `make layout`)"
    v = lvs_verdict.judge_file(REPORT, CELL)
    assert v.ok, v.reason
    kports, kdevs = kit_devices_microns()
    assert v.devices == len(kdevs), f"LVS compared {v.devices} devices, the kit cell has {len(kdevs)}"
    assert v.nets == len(nets_of(kports, kdevs))


def test_fresh_extraction_passes_lvs_and_matches_make_output(fresh):
    v = lvs_verdict.judge_file(fresh / "nand3_1.lvs.txt", CELL)
    assert v.ok, v.reason
    # The same devices and the same set of capacitors as the file `make layout` wrote
    # (Magic numbers its capacitors in a varying order from run to run).
    a = read_subckt(fresh / f"{CELL}.spice", CELL)
    b = read_subckt(EXTRACTED, CELL)
    assert sorted(a[0]) == sorted(b[0])
    key = lambda d: (d["d"], d["g"], d["s"], d["b"], d["model"], d["w"], d["l"])
    assert sorted(map(key, a[1])) == sorted(map(key, b[1]))
    assert sorted(a[2]) == sorted(b[2])


def test_kit_folder_not_written(fresh):
    mag = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
    assert not (mag / f"{CELL}.ext").exists(), "an .ext file was written into the kit"
    assert (fresh / f"scratch-{CELL}" / f"{CELL}.ext").is_file(), "the extraction did not run in the scratch folder"


def test_extracted_sizes_in_microns_and_parasitic_capacitance():
    ports, devs, caps = read_subckt(EXTRACTED, CELL)
    kports, kdevs = kit_devices_microns()
    assert sorted(ports) == sorted(kports)
    # Magic writes bare microns (w=0.65 l=0.15): the models' scale, no conversion.
    got = sorted((d["model"], round(d["w"], 6), round(d["l"], 6)) for d in devs)
    want = sorted((d["model"], round(d["w"], 6), round(d["l"], 6)) for d in kdevs)
    assert got == want
    for d in devs:
        for k in ("ad", "as", "pd", "ps"):
            assert k in d["params"], f"{EXTRACTED}:{d['line']}: no {k}"
    # Parasitic capacitance is present and plausible for one small cell (fF range).
    assert len(caps) >= 10, f"only {len(caps)} capacitors"
    total = sum(c for _, _, c in caps)
    assert 0.1e-15 < total < 100e-15, f"total parasitic C {total:.3g} F"
    onY = sum(c for a, b, c in caps if "Y" in (a, b))
    assert onY > 0.1e-15, "no capacitance on the output net"


# ---------------------------------------------------------------- changed copies must fail

def edit_one(text, match, change):
    """Apply `change` to the one line for which `match(tokens)` holds; fail unless exactly one."""
    lines = text.splitlines()
    hits = [i for i, l in enumerate(lines) if l.split() and match(l.split())]
    assert len(hits) == 1, f"the planted change matched {len(hits)} lines"
    new = change(lines[hits[0]])
    if new is None:
        del lines[hits[0]]
    else:
        assert new != lines[hits[0]]
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def is_dev(model, gate):
    return lambda t: t[0].startswith("X") and len(t) > 5 and t[5].endswith(model) and t[2] == gate


def gate_to_B(line):
    t = line.split()
    t[2] = "B"
    return " ".join(t)


def drain_to_vgnd(line):
    t = line.split()
    t[1] = "VGND"
    return " ".join(t)


def l_doubled(line):
    return re.sub(r"\bl=0\.15\b", "l=0.3", line)


def w_changed(line):
    return re.sub(r"\bw=0\.65\b", "w=0.75", line)


def extra_device(text):
    """A copy of the nfet gated by A added in parallel."""
    lines = text.splitlines()
    (i,) = [i for i, l in enumerate(lines) if l.split() and is_dev("nfet_01v8", "A")(l.split())]
    lines.insert(i + 1, "X99 " + lines[i].split(None, 1)[1])
    return "\n".join(lines) + "\n"


def port_dropped(text):
    return edit_one(text, lambda t: t[0] == ".subckt",
                    lambda l: " ".join(x for x in l.split() if x != "VPB"))


CHANGES = {
    "nfet gate moved from A to B": lambda s: edit_one(s, is_dev("nfet_01v8", "A"), gate_to_B),
    "pfet gate moved from C to B": lambda s: edit_one(s, is_dev("pfet_01v8_hvt", "C"), gate_to_B),
    "pfet gated by C removed": lambda s: edit_one(s, is_dev("pfet_01v8_hvt", "C"), lambda l: None),
    "nfet gated by B removed": lambda s: edit_one(s, is_dev("nfet_01v8", "B"), lambda l: None),
    "nfet gated by C drain on VGND": lambda s: edit_one(s, is_dev("nfet_01v8", "C"), drain_to_vgnd),
    "extra nfet in parallel": extra_device,
    "L doubled on the nfet gated by A": lambda s: edit_one(s, is_dev("nfet_01v8", "A"), l_doubled),
    "W changed on the nfet gated by B": lambda s: edit_one(s, is_dev("nfet_01v8", "B"), w_changed),
    "port VPB dropped": port_dropped,
}


def test_unchanged_copy_passes_through_the_same_path(tmp_path):
    """Control for the changed copies: the same copy-and-LVS path passes on the real file,
    copied with a first comment line like theirs."""
    copy = planted.write_control(tmp_path / f"{CELL}.spice", EXTRACTED.read_text(),
                                 "control copy, unchanged but for this line")
    p, v = lvs(copy, tmp_path / "r.txt")
    assert p.returncode == 0 and v.ok, f"{v.reason}\n{p.stderr}"


@pytest.mark.parametrize("change", sorted(CHANGES))
def test_changed_copy_fails_lvs(tmp_path, change):
    copy = planted.write(tmp_path / f"{CELL}.spice", CHANGES[change](EXTRACTED.read_text()), change)
    p, v = lvs(copy, tmp_path / "r.txt")
    assert p.returncode != 0, f"lvs.sh passed a copy with: {change}"
    assert not v.ok, f"the verdict passed a copy with: {change}"


# ---------------------------------------------------------------- missing or garbled input

def test_extracted_netlist_missing_fails(tmp_path):
    p, v = lvs(tmp_path / "absent.spice", tmp_path / "r.txt")
    assert p.returncode != 0 and "absent.spice" in p.stderr
    assert not v.ok


def test_layout_view_missing_fails(tmp_path):
    p = run([LAYOUT / "extract.sh", "sky130_fd_sc_hd__nothere_1", tmp_path / "s"])
    assert p.returncode != 0 and "nothere_1.mag" in p.stderr


GARBLES = {
    "empty": lambda s: "",
    "first half only": lambda s: s[: len(s) // 2],
    "binary noise": lambda s: "\x00\x17garbage\x01\n" * 20,
    "subckt renamed": lambda s: s.replace(f".subckt {CELL}", ".subckt some_other_cell"),
    "device lines cut to two fields": lambda s: "\n".join(
        " ".join(l.split()[:2]) if l.startswith("X") else l for l in s.splitlines()) + "\n",
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_extracted_netlist_fails(tmp_path, garble):
    copy = planted.write(tmp_path / f"{CELL}.spice", GARBLES[garble](EXTRACTED.read_text()), garble)
    p, v = lvs(copy, tmp_path / "r.txt")
    assert p.returncode != 0, f"lvs.sh passed a garbled netlist ({garble})"
    assert not v.ok


# ---------------------------------------------------------------- strict reading of the report

def real_report():
    assert REPORT.is_file(), f"{REPORT}: missing (run `make layout`)"
    return REPORT.read_text()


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


REPORT_FAULTS = {
    "verdict line removed": drop_lines(lambda l: l.startswith("Final result:")),
    "verdict says do not match": replace_once("Final result: Circuits match uniquely.",
                                              "Final result: Netlists do not match."),
    "verdict line cut": replace_once("Final result: Circuits match uniquely.", "Final result: "),
    "verdict only 'Circuits match'": replace_once("Final result: Circuits match uniquely.",
                                                  "Final result: Circuits match."),
    "property errors after the verdict": replace_once(
        "Final result: Circuits match uniquely.\n",
        "Final result: Circuits match uniquely.\nProperty errors were found.\n"),
    "stray line after the verdict": replace_once(
        "Final result: Circuits match uniquely.\n",
        "Final result: Circuits match uniquely.\nsomething else\n"),
    "second verdict line": replace_once(
        "Final result: Circuits match uniquely.\n",
        "Final result: Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"),
    "top cell matched with property errors": replace_once(
        "Netlists match uniquely.\n", "Netlists match uniquely with property errors.\n"),
    "top cell line removed": drop_lines(lambda l: l.rstrip() == "Netlists match uniquely."),
    "device counts differ": lambda s: re.sub(r"(\|Number of devices: )(\d+)",
                                             lambda m: m.group(1) + str(int(m.group(2)) + 1), s, count=1),
    "net counts differ": lambda s: re.sub(r"(\|Number of nets: )(\d+)",
                                          lambda m: m.group(1) + str(int(m.group(2)) - 1), s, count=1),
    "device summary removed": drop_lines(lambda l: l.startswith("Number of devices:")),
    "device summary garbled": lambda s: re.sub(r"Number of devices: (\d+)", r"Number of devices: x\1", s, count=1),
    "cell classes line removed": drop_lines(lambda l: l.startswith(f"Device classes {CELL}")),
    "mismatch mark": lambda s: re.sub(r"(Number of nets: \d+)", r"\1 **Mismatch**", s, count=1),
    "empty": lambda s: "",
    "first half only": lambda s: s[: len(s) // 2],
}


def test_real_report_passes_the_judge():
    v = lvs_verdict.judge_text(real_report(), CELL)
    assert v.ok, v.reason


def test_judge_wants_the_cell_asked_for():
    assert not lvs_verdict.judge_text(real_report(), "sky130_fd_sc_hd__nand2_1").ok


@pytest.mark.parametrize("fault", sorted(REPORT_FAULTS))
def test_changed_report_fails_the_judge(tmp_path, fault):
    text = REPORT_FAULTS[fault](real_report())
    assert text != real_report()
    assert not lvs_verdict.judge_text(text, CELL).ok
    # and through the command line the Makefile uses
    f = tmp_path / "r.txt"
    f.write_text(text)
    p = run(["/usr/bin/python3", LAYOUT / "lvs_verdict.py", f, CELL])
    assert p.returncode == 1, p.stdout + p.stderr


def test_missing_report_fails_the_judge(tmp_path):
    assert not lvs_verdict.judge_file(tmp_path / "none.txt", CELL).ok
    p = run(["/usr/bin/python3", LAYOUT / "lvs_verdict.py", tmp_path / "none.txt", CELL])
    assert p.returncode == 1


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
    p, v = lvs(EXTRACTED, tmp_path / "r.txt", env=path_without(tmp_path, "netgen"))
    assert p.returncode != 0 and "netgen is not on PATH" in p.stderr
    assert not v.ok


def test_missing_magic_fails(tmp_path):
    p = run([LAYOUT / "extract.sh", CELL, tmp_path / "s"], env=path_without(tmp_path, "magic"))
    assert p.returncode != 0 and "magic is not on PATH" in p.stderr


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'LVS Done.'; exit 0"])
def test_failing_netgen_fails(tmp_path, body):
    env = path_without(tmp_path, None, {"netgen": body})
    p, v = lvs(EXTRACTED, tmp_path / "r.txt", env=env)
    assert p.returncode != 0
    assert not v.ok


@pytest.mark.parametrize("body", ["exit 1", "exit 0"])
def test_failing_magic_fails(tmp_path, body):
    env = path_without(tmp_path, None, {"magic": body})
    p = run([LAYOUT / "extract.sh", CELL, tmp_path / "s"], env=env)
    assert p.returncode != 0


def test_no_pdk_root_fails(tmp_path):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    p, v = lvs(EXTRACTED, tmp_path / "r.txt", env=env)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr
    p = run([LAYOUT / "extract.sh", CELL, tmp_path / "s"], env=env)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr


# ---------------------------------------------------------------- ngspice reads the extraction

def op_of(netlist, workdir):
    """DC operating point of two instances of the extracted cell (checks/decks/n2_op.sp),
    ports connected by name. Returns (v(y1), v(y2)); fails on anything it cannot read."""
    ports, devs, caps = read_subckt(netlist, CELL)
    supply = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
    x1 = {**supply, "A": "hi", "B": "hi", "C": "hi", "Y": "y1"}
    x2 = {**supply, "A": "lo", "B": "hi", "C": "hi", "Y": "y2"}
    assert set(ports) == set(x1), f"{netlist}: ports {ports}"
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib}: missing"
    deck = DECK.read_text()
    for k, v in {"lib": str(lib), "netlist": str(Path(netlist).resolve()), "cell": CELL,
                 "x1_nodes": " ".join(x1[p] for p in ports),
                 "x2_nodes": " ".join(x2[p] for p in ports)}.items():
        assert "{{" + k + "}}" in deck, f"{DECK}: no {{{{{k}}}}}"
        deck = deck.replace("{{" + k + "}}", v)
    assert "{{" not in deck
    # the checks' ngspice wrapper: any error or warning ngspice writes fails (J.CheckError)
    out = J.run_ngspice(deck, workdir, "op", temp_c=27)
    vals = {}
    for line in out.splitlines():
        m = re.fullmatch(r"\s*v\((y[12])\)\s*=\s*(\S+)\s*", line)
        if m:
            assert m.group(1) not in vals
            vals[m.group(1)] = float(m.group(2))
    assert set(vals) == {"y1", "y2"}, f"ngspice printed {vals} ({workdir / 'op.out'})"
    return vals["y1"], vals["y2"]


def test_ngspice_operating_point_of_extracted_cell(tmp_path):
    y1, y2 = op_of(EXTRACTED, tmp_path)
    print(f"\nN2 op: all inputs high v(Y)={y1:.3e} V, A low v(Y)={y2:.6f} V ({tmp_path})")
    assert abs(y1) < 0.01, f"all inputs high: v(Y) = {y1} V, expected near 0"
    assert abs(y2 - 1.8) < 0.01, f"A low: v(Y) = {y2} V, expected near 1.8"


def test_ngspice_ports_connected_by_name(tmp_path):
    """Ports reordered in the .subckt line of a copy: the same operating point."""
    text = EXTRACTED.read_text()
    m = re.search(rf"^\.subckt {CELL} (.*)$", text, re.M)
    assert m
    reordered = " ".join(reversed(m.group(1).split()))
    copy = planted.write_control(tmp_path / "rev.spice", text.replace(m.group(0), f".subckt {CELL} {reordered}"),
                                 "copy with the .subckt ports in reverse order (the same circuit)")
    (tmp_path / "run").mkdir()
    y1, y2 = op_of(copy, tmp_path / "run")
    assert abs(y1) < 0.01 and abs(y2 - 1.8) < 0.01


def test_ngspice_check_fails_on_garbled_netlist(tmp_path):
    copy = planted.write(tmp_path / "g.spice", EXTRACTED.read_text().replace(f".subckt {CELL}", ".subckt other"),
                         "the subcircuit renamed other")
    with pytest.raises(AssertionError):
        op_of(copy, tmp_path)


def test_ngspice_error_on_the_extracted_netlist_fails(tmp_path):
    """A copy whose nfet gated by A names a model the kit lacks: ngspice's error fails the
    check through the checks' ngspice wrapper."""
    text = edit_one(EXTRACTED.read_text(), is_dev("nfet_01v8", "A"),
                    lambda l: l.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_nokit ", 1))
    copy = planted.write(tmp_path / "m.spice", text, "the nfet gated by A names sky130_fd_pr__nfet_01v8_nokit")
    with pytest.raises(J.CheckError, match="op.sp"):
        op_of(copy, tmp_path)


# ---------------------------------------------------------------- the strict netlist reader

def test_real_extraction_reads_strictly():
    v = lvs_verdict.check_netlist_file(EXTRACTED, CELL)
    assert v.ok, v.reason
    assert v.devices == 6 and v.nets >= 10


@pytest.mark.parametrize("bad", [
    ("w=0.65", "w=0.65x"),      # a parameter that is no number
    ("\n.ends", "\nR1 Y A 1k\n.ends"),   # an element kind Magic does not write here
    ("\n.ends", "\nC99 Y\n.ends"),       # a capacitor without a value
    ("\n.ends", ""),                     # no .ends
])
def test_netlist_reader_fails_on_changed_lines(bad):
    old, new = bad
    text = EXTRACTED.read_text()
    assert old in text
    v = lvs_verdict.check_netlist_text(text.replace(old, new, 1), CELL)
    assert not v.ok


# ---------------------------------------------------------------- layout.sh installs only a pass

def test_layout_sh_installs_nothing_when_lvs_fails(tmp_path):
    """A copy of layout/ whose extract.sh moves one gate after Magic: LVS fails, layout.sh
    exits non-zero, leaves the report as .failed and removes older outputs."""
    lay = tmp_path / "layout"
    shutil.copytree(LAYOUT, lay, ignore=shutil.ignore_patterns("__pycache__"))
    ex = lay / "extract.sh"
    s = ex.read_text()
    anchor = 'echo "extracted $out"'
    assert s.count(anchor) == 1
    planted.write(ex, s.replace(anchor, "sed -i '/^X.* A .*nfet_01v8/s/ A / B /' \"$out\"\n" + anchor),
                  "after Magic, the gate of the nfet gated by A is moved to B")
    out = tmp_path / "out"
    out.mkdir()
    (out / f"{CELL}.spice").write_text("old\n")
    (out / "nand3_1.lvs.txt").write_text("old\n")
    p = run([lay / "layout.sh", CELL, out, "nand3_1.lvs.txt"])
    assert p.returncode != 0, p.stdout + p.stderr
    assert "LVS of" in p.stderr
    assert not (out / f"{CELL}.spice").exists()
    assert not (out / "nand3_1.lvs.txt").exists()
    assert not lvs_verdict.judge_file(out / "nand3_1.lvs.txt.failed", CELL).ok


def test_layout_sh_with_a_control_copy_of_extract_sh_installs(tmp_path):
    """The control of the planted extract.sh: a copy of layout/ whose extract.sh is unchanged
    but for a first comment line like the planted copy's (its #! line then second) runs the
    flow to its end and installs the extraction."""
    lay = tmp_path / "layout"
    shutil.copytree(LAYOUT, lay, ignore=shutil.ignore_patterns("__pycache__"))
    ex = lay / "extract.sh"
    planted.write_control(ex, ex.read_text(), "control copy, unchanged but for this line")
    out = tmp_path / "out"
    p = run([lay / "layout.sh", CELL, out, "nand3_1.lvs.txt"])
    assert p.returncode == 0, p.stdout + p.stderr
    assert lvs_verdict.judge_file(out / "nand3_1.lvs.txt", CELL).ok
    assert (out / f"{CELL}.spice").is_file()
