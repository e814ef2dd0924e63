"""The checks' ngspice wrapper (shared/ngspice.py: run_ngspice and ngspice_problems) fails on
every form of error or warning ngspice writes.

The forms (shared/ngspice.py, NGSPICE_FAIL_FORMS) were read from ngspice 45's own output on small broken
decks; the decks below are such decks, run here, and each must fail the wrapper with the form
ngspice writes for it. Each form is also planted, as a line of the form, in the output of a
clean run, on each stream, and must fail. A clean run passes; a run that exits non-zero,
writes anything to its error stream, stops before its end line, runs an analysis at another
temperature than asked for, or leaves a model-check file, fails.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shared.kit import pdk_root  # noqa: E402
from shared.ngspice import (NGSPICE_FAIL_FORMS, ngspice_problems, parse_meas,  # noqa: E402
                            run_ngspice)
from shared.tools import CheckError  # noqa: E402
import planted  # noqa: E402

CLEAN_STDOUT = """
Note: No compatibility mode selected!


Circuit: * simchecks made-up clean deck

Doing analysis at TEMP = 150.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
a                                            0
v1#branch                                    0

 Reference value :  0.00000e+00
No. of Data Rows : 5020
t1                  =  1.234000e-10 targ=  3.7e-10 trig=  2.2e-10
SIMCHECK-END
Note: Simulation executed from .control section
"""


def test_clean_output_passes():
    assert ngspice_problems(0, CLEAN_STDOUT, "", temp_c=150) == []


def test_notes_of_a_stepped_operating_point_pass_and_its_failure_fails():
    """The pin capacitance decks' runs write these notes at every operating point; the notes
    pass, a stepping that failed fails, and so does any other line on the error stream."""
    notes = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
             "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert ngspice_problems(0, CLEAN_STDOUT, notes, temp_c=150) == []
    for bad in ("Warning: Dynamic gmin stepping failed", "Note: Starting dynamic gmin stepping again",
                "Note: Transient op started", "Note: something new"):
        assert ngspice_problems(0, CLEAN_STDOUT, notes + bad + "\n"), bad


@pytest.mark.parametrize("form,example", NGSPICE_FAIL_FORMS, ids=[f for f, _ in NGSPICE_FAIL_FORMS])
@pytest.mark.parametrize("stream", ["stdout", "stderr"])
@pytest.mark.parametrize("case", ["as written", "upper", "lower"])
def test_each_form_planted_in_a_clean_output_fails(form, example, stream, case):
    """The form's example line (as ngspice writes it, or the form itself), upper- and
    lower-cased, planted before the end line of a clean output."""
    line = {"as written": example, "upper": example.upper(), "lower": example.lower()}[case]
    assert form in line.lower()
    out, err = CLEAN_STDOUT, ""
    if stream == "stdout":
        out = out.replace("SIMCHECK-END", line + "\nSIMCHECK-END")
    else:
        err = line + "\n"
    problems = ngspice_problems(0, out, err, temp_c=150)
    assert problems, line


@pytest.mark.parametrize("form", [f for f, _ in NGSPICE_FAIL_FORMS])
def test_each_form_alone_in_a_line_fails(form):
    out = CLEAN_STDOUT.replace("SIMCHECK-END", f"x {form} y\nSIMCHECK-END")
    problems = ngspice_problems(0, out, "")
    assert problems and f"({form!r})" in problems[0], problems


def test_other_run_faults_fail():
    assert ngspice_problems(1, CLEAN_STDOUT, "") == ["exited with 1"]
    assert ngspice_problems(0, CLEAN_STDOUT, "some line\n")[0].startswith("stderr line 1")
    assert "no SIMCHECK-END" in ngspice_problems(0, CLEAN_STDOUT.replace("SIMCHECK-END", ""), "")[0]
    assert "TEMP = 150.000000, not 100" in ngspice_problems(0, CLEAN_STDOUT, "", temp_c=100)[0]
    no_temp = CLEAN_STDOUT.replace("Doing analysis at TEMP = 150.000000 and TNOM = 27.000000", "")
    assert "temperature is not known" in ngspice_problems(0, no_temp, "", temp_c=150)[0]
    two = CLEAN_STDOUT.replace("Using SPARSE", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                               "Using SPARSE")
    assert any("TEMP = 27.000000" in p for p in ngspice_problems(0, two, "", temp_c=150))


# ----------------------------------------------------------------------------- real broken decks

def _kit_lib():
    return f"{pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice"


# name: (what is wrong, deck body after the title line, the form ngspice writes for it)
BROKEN = {
    "model": ("m1 names a model the deck lacks",
              "v1 a 0 1\nm1 a a 0 0 nosuchmodel w=1u l=1u\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n",
              "could not find"),
    "include": ("the include file is absent",
                ".include /nonexistent/file.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n",
                "could not find"),
    "singular": ("node c has no path to ground",
                 "v1 a 0 1\nr1 b c 1k\nc1 c 0 1p\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n",
                 "singular matrix"),
    "subckt": ("x1 names a subcircuit the deck lacks",
               "v1 a 0 1\nx1 a 0 nosub\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n", "error"),
    "command": ("a control command ngspice lacks",
                "v1 a 0 1\nr1 a 0 1k\n.control\nop\nnosuchcommand foo\necho SIMCHECK-END\n.endc\n.end\n",
                "no such"),
    "vector": ("a vector the run lacks",
               "v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(zz)\necho SIMCHECK-END\n.endc\n.end\n", "warning"),
    "timestep": ("a B source that runs away",
                 "v1 a 0 pulse(0 1 0 1f 1f 1n 2n)\nb1 b 0 v = v(a) > 0.5 ? 1e6*exp(v(b)*1000) : 0\n"
                 "r1 b 0 1\nr2 a b 1\n.control\ntran 1p 10n\necho SIMCHECK-END\n.endc\n.end\n",
                 "timestep too small"),
    "meas": ("a measurement outside the run",
             "v1 a 0 pulse(0 1 1n 1n 1n 1n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 5n\n"
             "meas tran t1 when v(b)=5 rise=1\necho SIMCHECK-END\n.endc\n.end\n", "failed"),
    "param": ("a parameter that names an absent one",
              ".param x = {nothere*2}\nv1 a 0 {x}\nr1 a 0 1k\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n",
              "undefined"),
    "syntax": ("a resistor line with one node",
               "v1 a 0 1\nr1 a\nr2 a 0 1k\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n", "not a valid"),
    "alterparam": ("alterparam of a parameter the deck lacks",
                   "v1 a 0 1\nr1 a 0 1k\n.control\nalterparam nothere = 3\nop\necho SIMCHECK-END\n.endc\n.end\n",
                   "skipped"),
    "instance parameter": ("m1 given a parameter its model lacks",
                           ".model mn nmos level=54 version=4.5\nv1 a 0 1\nm1 a a 0 0 mn w=1u l=1u bogus=3\n"
                           ".control\nop\necho SIMCHECK-END\n.endc\n.end\n", "unknown"),
    "model check": ("a model with eta0 below zero",
                    ".model mn nmos level=54 version=4.5 eta0=-0.1\nv1 a 0 1\nm1 a a 0 0 mn w=1u l=1u\n"
                    ".control\nop\necho SIMCHECK-END\n.endc\n.end\n", "checking parameters"),
    "model fatal": ("a model with a gate oxide thickness below zero",
                    ".model mn nmos level=54 version=4.5 toxe=-1e-9\nv1 a 0 1\nm1 a a 0 0 mn w=1u l=1u\n"
                    ".control\nop\necho SIMCHECK-END\n.endc\n.end\n", "fatal"),
    "model parameter": ("a model parameter BSIM4 lacks",
                        ".model mn nmos level=54 version=4.5 foo=3\nv1 a 0 1\nm1 a a 0 0 mn w=1u l=1u\n"
                        ".control\nop\necho SIMCHECK-END\n.endc\n.end\n", "unrecognized"),
    "reset temperature": ("a reset that drops the temperature set before it",
                          "v1 a 0 1\nr1 a 0 1k\n.control\noption temp=150\nop\nreset\nop\necho SIMCHECK-END\n"
                          ".endc\n.end\n", "TEMP = 27"),
    "scalar indexed": ("a one-value vector indexed as a list, its results used for a run",
                       "v1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.param slew=1n\n.control\ncompose p_step values 0.001\n"
                       "let k = 0\nlet v_step = p_step[k] * 1e-9\nalterparam slew = $&v_step\n"
                       "tran $&v_step $&v_step\necho SIMCHECK-END\n.endc\n.end\n", "wrong format"),
    "kit section": ("a section the kit's model library lacks",
                    ".lib \"{lib}\" nothere\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n",
                    "not found"),
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    """Each broken deck run once through the wrapper: {name: (CheckError or None, stdout, stderr)}."""
    runs = {}
    for name, (what, body, _) in BROKEN.items():
        d = tmp_path_factory.mktemp(name.replace(" ", "_"))
        title = planted.first_line(d / "broken.sp", what)
        for f, _ in NGSPICE_FAIL_FORMS:     # the title line alone trips no form
            assert f not in title.lower(), (f, what)
        temp = 150 if name == "reset temperature" else None
        try:
            run_ngspice(title + "\n" + body.replace("{lib}", _kit_lib()), d, "broken", temp_c=temp)
            err = None
        except CheckError as e:
            err = e
        runs[name] = (err, (d / "broken.out").read_text(), (d / "broken.err").read_text(), temp)
    return runs


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_deck_fails_the_wrapper(broken_runs, name):
    err, out, stderr, temp = broken_runs[name]
    assert err is not None and "broken.sp" in str(err), f"the wrapper passed: {BROKEN[name][0]}"
    # what ngspice wrote holds the form expected of this fault
    form = BROKEN[name][2]
    problems = ngspice_problems(0, out, stderr, temp_c=temp)
    assert any(form.lower() in p.lower() for p in problems), problems


def test_each_form_example_is_a_line_ngspice_wrote(broken_runs):
    """The example beside each form in shared/ngspice.py NGSPICE_FAIL_FORMS is part of a line that
    ngspice 45 wrote on one of the broken decks."""
    text = "\n".join(o + "\n" + e for _, o, e, _ in broken_runs.values())
    missing = [ex for _, ex in NGSPICE_FAIL_FORMS if ex not in text]
    assert not missing, missing


def test_clean_deck_passes_the_wrapper(tmp_path):
    """The control for the broken decks: a deck of the same kind with nothing wrong, at a
    temperature set after its reset."""
    deck = ("* simchecks made-up clean deck\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n"
            "option temp=150\nop\nreset\noption temp=150\ntran 1p 5n\nmeas tran t1 find v(b) at=4n\n"
            "echo SIMCHECK-END\n.endc\n.end\n")
    out = run_ngspice(deck, tmp_path, "clean", temp_c=150)
    assert parse_meas(out, ["t1"])["t1"] == pytest.approx(1.0, abs=1e-3)


def test_model_check_file_fails_the_wrapper(tmp_path):
    (tmp_path / "bsim4v5.out").write_text("Checking parameters for BSIM 4.5 model mn\n")
    deck = "* simchecks made-up clean deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho SIMCHECK-END\n.endc\n.end\n"
    with pytest.raises(CheckError, match="bsim4v5.out"):
        run_ngspice(deck, tmp_path, "clean")
