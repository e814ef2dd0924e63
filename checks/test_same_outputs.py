"""scripts/same_outputs.py on scratch work folders: two runs that differ only in run names and
cache entries are the same; one changed value, one file only one side holds, or nothing to
compare is not."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "same_outputs.py"

TSV = ("cell\tcorner\tnetlist\trelated_pin\ttiming_type\ttiming_sense\tstate\ttable\tslew\tload\tvalue\tunit\trun\n"
       "sky130_fd_sc_hd__nand3_1\thot150\tplain\tA\tcombinational\tnegative_unate\tB=1,C=1\tcell_fall\t0.01\t0.0005"
       "\t{value}\tns\t{run}\n")
LIB = 'library ("savt_hd_tt_150C_1v80") {{\n  /* savt hot, run {run} (ngspice waveforms made by run(s) {run}) */\n}}\n'
REPORT = ("G2, run work/checks/{check} (cache entry work/cache/{entry}), library sha256 {digest}\n"
          "CPU time of this check: ngspice {cpu} s over 8 sessions\n"
          "worst error 1.16 ps at 0.0230506 ns; pin charge held 1.0486 s\n")


def work(root: Path, run: str, check: str, entry: str, value="0.0375", extra=None, digest="2ae57855cd6c",
         cpu="104.7") -> Path:
    w = root / "work"
    (w / "lib" / "hot150" / "plain").mkdir(parents=True)
    (w / "reports").mkdir()
    (w / "lib" / "hot150" / "plain" / "sky130_fd_sc_hd__nand3_1.tsv").write_text(TSV.format(value=value, run=run))
    (w / "lib" / "hd_hot150_plain.lib").write_text(LIB.format(run=run))
    (w / "reports" / "g2-unseen.txt").write_text(REPORT.format(check=check, entry=entry, digest=digest, cpu=cpu))
    if extra:
        (w / extra).write_text("x\n")
    return w


def same(a: Path, b: Path):
    p = subprocess.run([sys.executable, str(SCRIPT), str(a), str(b)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


RUN_A, RUN_B = "hot-hot150-plain-20261217T165415Z-19572", "hot-hot150-plain-20261218T010203Z-4242"
CHECK_A, CHECK_B = "g2-20261217-183628-12301", "g2-20261218-010203-999"
ENTRY_A, ENTRY_B = "a" * 64, "0123456789abcdef" * 4


def test_runs_that_differ_only_in_run_names_and_cache_entries_are_the_same(tmp_path):
    a = work(tmp_path / "a", RUN_A, CHECK_A, ENTRY_A)
    b = work(tmp_path / "b", RUN_B, CHECK_B, ENTRY_B, digest="7b161d6c23f7", cpu="97.9")
    rc, out = same(a, b)
    assert rc == 0, out
    assert "same_outputs: 3 files, 0 differ" in out, out


@pytest.mark.parametrize("value", ["0.0376", "0.375", "0.03750"])
def test_one_changed_value_or_its_text_differs(tmp_path, value):
    # Files are compared as text: the same value written with one more digit differs too.
    a = work(tmp_path / "a", RUN_A, CHECK_A, ENTRY_A)
    b = work(tmp_path / "b", RUN_B, CHECK_B, ENTRY_B, value=value)
    rc, out = same(a, b)
    assert rc == 1, out
    assert "DIFFERS lib/hot150/plain/sky130_fd_sc_hd__nand3_1.tsv" in out and "1 differ" in out, out


@pytest.mark.parametrize("side", ["a", "b"])
def test_a_file_only_one_side_holds_differs(tmp_path, side):
    a = work(tmp_path / "a", RUN_A, CHECK_A, ENTRY_A, extra="yfunc.tsv" if side == "a" else None)
    b = work(tmp_path / "b", RUN_B, CHECK_B, ENTRY_B, extra="yfunc.tsv" if side == "b" else None)
    rc, out = same(a, b)
    assert rc == 1 and "DIFFERS yfunc.tsv: only in" in out, out


def test_a_changed_run_name_in_a_sentence_is_masked_but_a_changed_word_is_not(tmp_path):
    a = work(tmp_path / "a", RUN_A, CHECK_A, ENTRY_A)
    b = work(tmp_path / "b", RUN_B, CHECK_B, ENTRY_B)
    (b / "reports" / "g2-unseen.txt").write_text(REPORT.format(check=CHECK_B, entry=ENTRY_B, digest="7b161d6c23f7",
                                                               cpu="97.9").replace("G2", "G3"))
    rc, out = same(a, b)
    assert rc == 1 and "DIFFERS reports/g2-unseen.txt" in out, out


@pytest.mark.parametrize("old, new", [("1.16 ps", "1.17 ps"), ("held 1.0486 s", "held 2.0972 s")])
def test_a_value_on_a_line_without_cpu_or_wall_time_is_not_masked(tmp_path, old, new):
    # Seconds are masked only on a line that gives CPU or wall time.
    a = work(tmp_path / "a", RUN_A, CHECK_A, ENTRY_A)
    b = work(tmp_path / "b", RUN_B, CHECK_B, ENTRY_B)
    text = (b / "reports" / "g2-unseen.txt").read_text()
    assert old in text
    (b / "reports" / "g2-unseen.txt").write_text(text.replace(old, new))
    rc, out = same(a, b)
    assert rc == 1 and "DIFFERS reports/g2-unseen.txt" in out, out


def test_nothing_to_compare_is_an_error(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    rc, out = same(tmp_path / "a", tmp_path / "b")
    assert rc == 2 and "no file to compare" in out, out
