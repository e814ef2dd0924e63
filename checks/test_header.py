"""The written header, the corner definition and the STA set-up against the specification.

Header (the specification, section 4.2): units, thresholds (input/output 50 %, slew 20-80 %),
slew derate, default limits and nominal values are those of the header of the kit's hottest
shipped hd Liberty (sky130_fd_sc_hd__tt_100C_1v80.lib); operating_conditions, nom_* and the
library name carry the corner. Corners (section 4.1): hot150 = tt, 150 C, 1.80 V; tt100 = tt,
100 C, 1.80 V. The expected values below are written from the specification's text and the
note "Kit and tool facts" (section "Liberty references in the kit"), not read from savt's output; one test reads the kit's header (the
header only) to confirm that the expected values are the kit's.

STA set-up (section 7): clock period 10 ns, input transition 0.05 ns, output load 0.005 pF,
input and output delay 0, no timing derate (1.0), ideal wires. tcl/setup_sec7.tcl holds it and
the timed-path scripts (tcl/g3_*.tcl) source it; the test reads the set-up back from OpenSTA.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from shared.liberty import LibertyError, parse_liberty_for_tools
from shared.sta import disable_group_lines, let_disable_warnings, sta, tcl_quote
from shared.tools import CheckError, numbered_run_folder
from conftest import (LIB, MADEUP_LIB, REPO, all_libraries, corner_of, lib_id, require_file)

# ------------------------------------------------------------------ expected, from the text
# The specification, section 4.1: name -> (process, temperature C, VDD V).
CORNERS = {"hot150": ("tt", 150.0, 1.80), "tt100": ("tt", 100.0, 1.80)}
# Liberty's process factor for the tt process, as the kit's tt header writes it.
PROCESS_FACTOR = {"tt": 1.0}

# Section 4.2 and the note "Kit and tool facts" (hd headers): text-valued attributes.
UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm",
}
CAP_UNIT = (1.0, "pf")            # capacitive_load_unit(1, pf)
NUMBERS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
    # default limits and defaults of the kit's hd header
    "default_max_transition": 1.5,
    "default_fanout_load": 1.0,
    "default_input_pin_cap": 0.0,
    "default_output_pin_cap": 0.0,
    "default_inout_pin_cap": 0.0,
    "default_cell_leakage_power": 0.0,
    "default_leakage_power_density": 0.0,
}
KIT_HEADER = "sky130_fd_sc_hd__tt_100C_1v80.lib"


def corner_name(corner):
    proc, temp, volt = CORNERS[corner]
    return f"{proc}_{int(temp):03d}C_{int(round(volt * 100)) // 100}v{int(round(volt * 100)) % 100:02d}"


def test_corner_names_from_the_specification():
    assert corner_name("hot150") == "tt_150C_1v80"
    assert corner_name("tt100") == "tt_100C_1v80"


def num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def header_problems(lib_path, corner) -> list[str]:
    """Every difference of the written header from the specification's values at the corner."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"]
    try:
        lib = parse_liberty_for_tools(lib_path)
    except LibertyError as e:
        return [str(e)]
    p = []
    proc, temp, volt = CORNERS[corner]
    name = corner_name(corner)
    if lib.args != [f"savt_hd__{name}"]:
        p.append(f"{lib_path}: library name {lib.args}, not savt_hd__{name}")
    if lib.attr("delay_model") != "table_lookup":
        p.append(f"{lib_path}: delay_model {lib.attr('delay_model')!r}")
    for k, v in UNITS.items():
        if lib.attr(k) != v:
            p.append(f"{lib_path}: {k} {lib.attr(k)!r}, not {v!r}")
    cu = lib.cplx("capacitive_load_unit")
    if len(cu) != 1 or len(cu[0][1]) != 2 or num(cu[0][1][0]) != CAP_UNIT[0] \
            or cu[0][1][1].lower() != CAP_UNIT[1]:
        p.append(f"{lib_path}: capacitive_load_unit {[c[1] for c in cu]}, not {CAP_UNIT}")
    for k, v in NUMBERS.items():
        if num(lib.attr(k)) != v:
            p.append(f"{lib_path}: {k} {lib.attr(k)!r}, not {v}")
    # the corner: operating conditions, nominal values
    nominal = {"nom_process": PROCESS_FACTOR[proc], "nom_temperature": temp, "nom_voltage": volt}
    for k, v in nominal.items():
        if num(lib.attr(k)) != v:
            p.append(f"{lib_path}: {k} {lib.attr(k)!r}, not {v}")
    if lib.attr("default_operating_conditions") != name:
        p.append(f"{lib_path}: default_operating_conditions "
                 f"{lib.attr('default_operating_conditions')!r}, not {name!r}")
    ocs = lib.sub("operating_conditions")
    if [o.args for o in ocs] != [[name]]:
        p.append(f"{lib_path}: operating_conditions {[o.args for o in ocs]}, not [{name!r}]")
    else:
        oc = ocs[0]
        for k, v in (("process", PROCESS_FACTOR[proc]), ("temperature", temp),
                     ("voltage", volt)):
            if num(oc.attr(k)) != v:
                p.append(f"{lib_path}: operating_conditions {k} {oc.attr(k)!r}, not {v}")
    return p


# ------------------------------------------------------------------ the real libraries
@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_header_matches_specification(lib):
    require_file(lib)
    problems = header_problems(lib, corner_of(lib))
    assert problems == [], "\n".join(problems)


def test_expected_header_is_the_kits():
    """The expected units, thresholds, derate and defaults above are the kit's hd tt_100C_1v80
    header's (read up to its first cell group only), and so is its tt process factor."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / \
        "lib" / KIT_HEADER
    require_file(kit, "kit Liberty")
    text = kit.read_text()
    head = text[: text.index("\n    cell (")] + "\n}\n"
    hdr = Path(numbered_run_folder("kit_header")) / "kit_header.lib"
    hdr.write_text(head)
    lib = parse_liberty_for_tools(hdr)
    for k, v in UNITS.items():
        assert lib.attr(k) == v, k
    cu = lib.cplx("capacitive_load_unit")[0][1]
    assert (num(cu[0]), cu[1].lower()) == CAP_UNIT
    for k, v in NUMBERS.items():
        assert num(lib.attr(k)) == v, k
    assert num(lib.sub("operating_conditions")[0].attr("process")) == PROCESS_FACTOR["tt"]


# ------------------------------------------------------------------ planted header faults
@pytest.fixture(params=["real", "madeup"])
def base_path(request):
    return LIB / "hd_hot150_plain.lib" if request.param == "real" else MADEUP_LIB


def test_header_base_passes(base_path):
    base = require_file(base_path)
    assert header_problems(base, "hot150") == []


def simple_attr_changed(text, name, value):
    rx = re.compile(rf"^(\s*{name}\s*:\s*)[^;]*;", re.M)
    assert len(rx.findall(text)) == 1, name
    return rx.sub(lambda m: m.group(1) + value + ";", text)


PLANTS = []
for _k, _v in NUMBERS.items():
    _d = 1e-6 if _v == 0 else abs(_v) * 1e-6
    PLANTS += [(_k, f"{_v + _d:.10f}"), (_k, f"{_v - _d:.10f}")]
for _k in ("nom_temperature", "nom_voltage", "nom_process"):
    PLANTS += [(_k, "+1e-6"), (_k, "-1e-6")]          # added to the written value
PLANTS += [("time_unit", '"1ps"'), ("voltage_unit", '"1mV"'), ("current_unit", '"1uA"'),
           ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1ohm"'),
           ("default_operating_conditions", '"tt_125C_1v80"'), ("delay_model", '"generic_cmos"')]


@pytest.mark.parametrize("name,value", PLANTS, ids=[f"{a}={b}" for a, b in PLANTS])
def test_header_value_just_past_fails(base_path, name, value):
    base = require_file(base_path)
    text = base.read_text()
    if value in ("+1e-6", "-1e-6"):
        old = parse_liberty_for_tools(base).attr(name)
        value = f"{float(old) + float(value):.10f}"
    copy = numbered_run_folder("header_plant") / "planted.lib"
    copy.write_text(simple_attr_changed(text, name, value))
    problems = header_problems(copy, "hot150")
    assert len(problems) == 1 and name in problems[0], problems


@pytest.mark.parametrize("what", ["temperature", "voltage", "process"])
@pytest.mark.parametrize("delta", [+1e-6, -1e-6])
def test_operating_conditions_just_past_fails(base_path, what, delta):
    base = require_file(base_path)
    text = base.read_text()
    m = re.search(r'operating_conditions\s*\(\s*"?tt_150C_1v80"?\s*\)\s*\{[^}]*\}', text)
    assert m
    grp = m.group(0)
    rx = re.compile(rf"(\b{what}\s*:\s*)([^;]*);")
    old = float(rx.search(grp).group(2))
    grp2 = rx.sub(lambda k: k.group(1) + f"{old + delta:.10f};", grp, count=1)
    copy = numbered_run_folder("header_plant") / "planted.lib"
    copy.write_text(text[:m.start()] + grp2 + text[m.end():])
    problems = header_problems(copy, "hot150")
    assert len(problems) == 1 and f"operating_conditions {what}" in problems[0], problems


def test_header_other_corner_fails(base_path):
    """A hot150 header judged as tt100 fails on every corner-carrying value."""
    base = require_file(base_path)
    problems = header_problems(base, "tt100")
    for k in ("library name", "nom_temperature", "default_operating_conditions",
              "operating_conditions"):
        assert any(k in p for p in problems), (k, problems)


def test_header_capacitive_unit_fails(base_path):
    base = require_file(base_path)
    text = base.read_text()
    changed, n = re.subn(r'capacitive_load_unit\s*\([^)]*\)', 'capacitive_load_unit(1, "ff")',
                         text)
    assert n == 1
    copy = numbered_run_folder("header_plant") / "planted.lib"
    copy.write_text(changed)
    problems = header_problems(copy, "hot150")
    assert len(problems) == 1 and "capacitive_load_unit" in problems[0]


def test_header_attribute_removed_fails(base_path):
    base = require_file(base_path)
    text = base.read_text()
    changed, n = re.subn(r"^\s*slew_derate_from_library\s*:[^;]*;\s*\n", "", text, flags=re.M)
    assert n == 1
    copy = numbered_run_folder("header_plant") / "planted.lib"
    copy.write_text(changed)
    problems = header_problems(copy, "hot150")
    assert len(problems) == 1 and "slew_derate_from_library" in problems[0]


def test_header_removed_or_garbled_library_fails(base_path, tmp_path):
    base = require_file(base_path)
    assert header_problems(tmp_path / "gone.lib", "hot150")
    bad = tmp_path / "garbled.lib"
    bad.write_text(base.read_text()[:2000])
    problems = header_problems(bad, "hot150")
    assert len(problems) == 1 and str(bad) in problems[0]


# ------------------------------------------------------------------ the STA set-up (section 7)
SETUP = REPO / "tcl" / "setup_sec7.tcl"
SEC7 = {"clock_period": 10.0, "input_transition": 0.05, "output_load": 0.005,
        "input_delay": 0.0, "output_delay": 0.0, "derate": 1.0}
SDC_DIGITS = 8


def sdc_tolerance(expected):
    """OpenSTA holds a set-up value as a float (2^-24 relative rounding) and write_sdc prints
    SDC_DIGITS decimals (half a unit of the last digit)."""
    return 2 ** -24 * abs(expected) + 0.5 * 10.0 ** -SDC_DIGITS


CHAIN_V = """module sec7_chain (a, y);
  input a;
  output y;
  wire n1, n2;
  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(1'b1), .C(1'b1), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(1'b1), .C(1'b1), .Y(y));
endmodule
"""

_SDC = [
    ("comment", re.compile(r"^#.*$")),
    ("blank", re.compile(r"^\s*$")),
    ("design", re.compile(r"^current_design sec7_chain$")),
    ("clock", re.compile(r"^create_clock -name clk -period (\S+)\s*$")),
    ("in_delay", re.compile(r"^set_input_delay (\S+) -clock \[get_clocks \{clk\}\] -add_delay "
                            r"\[get_ports \{a\}\]$")),
    ("out_delay", re.compile(r"^set_output_delay (\S+) -clock \[get_clocks \{clk\}\] "
                             r"-add_delay \[get_ports \{y\}\]$")),
    ("load", re.compile(r"^set_load -pin_load (\S+) \[get_ports \{y\}\]$")),
    ("transition", re.compile(r"^set_input_transition (\S+) \[get_ports \{a\}\]$")),
    ("derate", re.compile(r"^set_timing_derate (-early|-late)(?: -\S+)* (\S+)$")),
]


def sdc_problems(sdc_text: str) -> list[str]:
    """The set-up OpenSTA holds (its write_sdc) against section 7. Every SDC line must be
    understood; OpenSTA writes no set_timing_derate line for a derate of 1.0."""
    p = []
    got = {"clock": [], "in_delay": [], "out_delay": [], "load": [], "transition": [],
           "derate": []}
    for n, ln in enumerate(sdc_text.splitlines(), 1):
        for kind, rx in _SDC:
            m = rx.match(ln)
            if m:
                break
        else:
            p.append(f"SDC line {n} not understood: {ln!r}")
            continue
        if kind in got:
            got[kind].append(float(m.groups()[-1]))
    want = {"clock": "clock_period", "in_delay": "input_delay", "out_delay": "output_delay",
            "load": "output_load", "transition": "input_transition"}
    for kind, key in want.items():
        e = SEC7[key]
        if len(got[kind]) != 1:
            p.append(f"{key}: {len(got[kind])} values set, not one")
        elif abs(got[kind][0] - e) > sdc_tolerance(e):
            p.append(f"{key}: {got[kind][0]} set, not {e}")
    for v in got["derate"]:
        if abs(v - SEC7["derate"]) > sdc_tolerance(SEC7["derate"]):
            p.append(f"derate: {v} set, not {SEC7['derate']}")
    return p


def sta_setup(setup_file, run, lib=MADEUP_LIB):
    """OpenSTA sources the set-up file on a three-nand3_1 chain and writes the SDC it holds.
    Returns (problems, sdc text)."""
    v = run / "sec7_chain.v"
    v.write_text(CHAIN_V)
    sdc = run / "sec7.sdc"
    rc, out, err = sta([f"read_liberty {tcl_quote(lib)}",
                          f"read_verilog {tcl_quote(v)}",
                          "link_design sec7_chain",
                          f"source {tcl_quote(setup_file)}",
                          f"write_sdc -no_timestamp -digits {SDC_DIGITS} {tcl_quote(sdc)}",
                          'puts "SEC7 end"'], run, "sec7")
    p = []
    if rc != 0:
        p.append(f"sta ended with status {rc}")
    # OpenSTA's Warning 1210 at a three_state_disable group's line (section 4.4's form; MISSES.md
    # holds the row against section 5.5) is the one line let through.
    try:
        out, _ = let_disable_warnings(out, {lib: disable_group_lines(lib)})
    except CheckError as e:
        p.append(str(e))
    p += [f"sta printed: {ln}" for ln in (out + err).splitlines() if ln and ln != "SEC7 end"]
    if "SEC7 end" not in out.splitlines():
        p.append("sta did not finish the set-up script")
    text = sdc.read_text() if sdc.is_file() else ""
    if not text:
        p.append("no SDC written")
    return p, text


@pytest.mark.parametrize("which", ["madeup", "real"])
def test_setup_sec7_as_sta_holds_it(which, sta_tool, run_dir):
    lib = require_file(MADEUP_LIB if which == "madeup" else LIB / "hd_hot150_plain.lib")
    require_file(SETUP, "set-up file")
    p, sdc = sta_setup(SETUP, run_dir, lib)
    assert p == [], p
    assert sdc_problems(sdc) == []


def setup_copy(run, name, value):
    import planted
    text = SETUP.read_text()
    rx = re.compile(rf"^(set sec7_{name}\s+)(\S+)", re.M)
    assert len(rx.findall(text)) == 1
    return planted.write(run / "setup_changed.tcl", rx.sub(lambda m: m.group(1) + value, text),
                         f"sec7_{name} set to {value}")


SETUP_PLANTS = []
for _k, _v in SEC7.items():
    _d = 1e-5 if _k == "clock_period" else 1e-6
    SETUP_PLANTS += [(_k, repr(_v + _d)), (_k, repr(_v - _d))]


@pytest.mark.parametrize("name,value", SETUP_PLANTS, ids=[f"{a}={b}" for a, b in SETUP_PLANTS])
def test_setup_value_just_past_fails(name, value, sta_tool, run_dir):
    p, sdc = sta_setup(setup_copy(run_dir, name, value), run_dir)
    assert p == [], p
    problems = sdc_problems(sdc)
    assert len(problems) >= 1 and all(name in x for x in problems), problems


def test_setup_tolerance_each_side():
    for key, e in SEC7.items():
        t = sdc_tolerance(e)
        for f, bad in ((1.001, True), (-1.001, True), (0.999, False), (-0.999, False)):
            v = e + f * t
            text = (f"current_design sec7_chain\n"
                    f"create_clock -name clk -period "
                    f"{v if key == 'clock_period' else 10.0}\n"
                    f"set_input_delay {v if key == 'input_delay' else 0.0} -clock "
                    f"[get_clocks {{clk}}] -add_delay [get_ports {{a}}]\n"
                    f"set_output_delay {v if key == 'output_delay' else 0.0} -clock "
                    f"[get_clocks {{clk}}] -add_delay [get_ports {{y}}]\n"
                    f"set_load -pin_load {v if key == 'output_load' else 0.005} "
                    f"[get_ports {{y}}]\n"
                    f"set_input_transition {v if key == 'input_transition' else 0.05} "
                    f"[get_ports {{a}}]\n"
                    + (f"set_timing_derate -late {v}\n" if key == "derate" else ""))
            assert bool(sdc_problems(text)) == bad, (key, f)


def test_setup_removed_or_garbled_fails(sta_tool, run_dir):
    p, _ = sta_setup(run_dir / "setup_sec7.tcl", run_dir)
    assert p
    import planted
    bad = planted.write(run_dir / "garbled_setup.tcl",
                        SETUP.read_text().replace("create_clock", "create_clock -nokit {", 1),
                        "create_clock given an option it lacks and an open brace")
    p, _ = sta_setup(bad, run_dir)
    assert p


@pytest.mark.parametrize("extra", ["set_wire_load_model -name Small", "set_max_transition 1.0 "
                                   "[current_design]"])
def test_setup_extra_constraint_fails(extra):
    good = ("current_design sec7_chain\ncreate_clock -name clk -period 10.0\n"
            "set_input_delay 0.0 -clock [get_clocks {clk}] -add_delay [get_ports {a}]\n"
            "set_output_delay 0.0 -clock [get_clocks {clk}] -add_delay [get_ports {y}]\n"
            "set_load -pin_load 0.005 [get_ports {y}]\n"
            "set_input_transition 0.05 [get_ports {a}]\n")
    assert sdc_problems(good) == []
    assert sdc_problems(good + extra + "\n")


SETUP_COMMANDS = ("create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
                  "set_load", "set_timing_derate")


def g3_setup_problems(script: Path) -> list[str]:
    """A timed-path script takes its set-up from tcl/setup_sec7.tcl, and sets none itself."""
    if not script.is_file():
        return [f"{script}: no such script"]
    p = []
    code = ["" if ln.lstrip().startswith("#") else ln for ln in script.read_text().splitlines()]
    if not any(re.match(r"^\s*source\s+.*setup_sec7\.tcl", ln) for ln in code):
        p.append(f"{script}: does not source tcl/setup_sec7.tcl")
    for n, ln in enumerate(code, 1):
        if re.match(rf"^\s*({'|'.join(SETUP_COMMANDS)})\b", ln):
            p.append(f"{script}:{n}: sets the set-up itself: {ln.strip()}")
    return p


def test_timed_path_scripts_source_the_setup():
    scripts = sorted((REPO / "tcl").glob("g3_*.tcl"))
    assert scripts, "no timed-path script tcl/g3_*.tcl"
    problems = [x for s in scripts for x in g3_setup_problems(s)]
    assert problems == [], problems


def test_timed_path_script_with_own_setup_fails(tmp_path):
    own = tmp_path / "g3_own.tcl"
    own.write_text("read_liberty x.lib\ncreate_clock -name clk -period 10\n")
    problems = g3_setup_problems(own)
    assert any("does not source" in x for x in problems)
    assert any("sets the set-up itself" in x for x in problems)
    assert g3_setup_problems(tmp_path / "gone.tcl")
