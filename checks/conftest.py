"""Shared fixtures of savt's checks (run as `/usr/bin/python3 -m pytest checks` from the repo
root, after `make all` has written the libraries).

The written libraries are found relative to the repository root: the merged ones
`work/lib/hd_<corner>_<kind>.lib` and the per-cell ones `work/lib/<corner>/<kind>/<cell>.lib`, for the
corners and netlist kinds savt builds so far. A library named by the data-flow contract that is
not on disk is still listed, so that its tests FAIL (never skip). A tool not on PATH fails the
test that needs it, by name.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CHECKS = REPO / "checks"
if str(CHECKS) not in sys.path:
    sys.path.insert(0, str(CHECKS))

LIB = REPO / "work" / "lib"
CORNERS = ("hot150", "tt100")          # the corners savt builds so far
KINDS = ("plain", "extracted")         # the netlist kinds (the specification, section 4.6)
SPINE_CELL = "sky130_fd_sc_hd__nand3_1"
# The list of cells the run characterised (make sets SAVT_CELL_LIST: lists/ci-sample.txt for
# `make test`, lists/seven.txt for `make all`).
CELL_LIST = Path(os.environ.get("SAVT_CELL_LIST") or (REPO / "lists" / "ci-sample.txt"))
if not CELL_LIST.is_absolute():
    CELL_LIST = REPO / CELL_LIST
MADEUP_LIB = REPO / "tests" / "cases" / "madeup_nand3_1.lib"   # made-up test input


def listed_cells(path=None):
    """The hd cell names of the cell list, in order (one per line, `#` comments); a missing or
    empty list, or a line that is not one hd cell name, is an error naming the file and line."""
    path = Path(path or CELL_LIST)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: cell list not found")
    out = []
    for i, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        if len(s.split()) != 1 or not s.startswith("sky130_fd_sc_hd__"):
            raise ValueError(f"{path}:{i}: not one hd cell name: {line.strip()!r}")
        if s in out:
            raise ValueError(f"{path}:{i}: {s} listed twice")
        out.append(s)
    if not out:
        raise ValueError(f"{path}: no cell listed")
    return out


def merged_libraries():
    return [LIB / f"hd_{c}_{k}.lib" for c in CORNERS for k in KINDS]


def percell_libraries():
    """Every per-cell library written, and the contract's nand3_1 one of each corner and kind
    whether written or not."""
    out = []
    for c in CORNERS:
        for k in KINDS:
            found = sorted((LIB / c / k).glob("*.lib"))
            want = LIB / c / k / f"{SPINE_CELL}.lib"
            if want not in found:
                found.insert(0, want)
            out += found
    return out


def all_libraries():
    return merged_libraries() + percell_libraries()


def lib_id(p: Path) -> str:
    try:
        return str(p.relative_to(LIB))
    except ValueError:
        return p.name


def corner_of(p: Path) -> str:
    """hot150 from work/lib/hd_hot150_plain.lib or work/lib/hot150/plain/<cell>.lib."""
    rel = p.relative_to(LIB)
    if len(rel.parts) == 1:
        stem = rel.stem                      # hd_<corner>_<kind>
        parts = stem.split("_")
        if len(parts) != 3 or parts[0] != "hd":
            raise ValueError(f"{p}: not a merged library name hd_<corner>_<kind>.lib")
        return parts[1]
    return rel.parts[0]


def require_file(p: Path, what="library"):
    """A missing output is a FAILED test, never a skip."""
    if not Path(p).is_file():
        pytest.fail(f"{p}: {what} not written (run `make all` first)", pytrace=False)
    return Path(p)


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"'{name}' is not on PATH", pytrace=False)
    return path


@pytest.fixture(scope="session", autouse=True)
def reports_folder():
    """work/reports/, where the checks write their reports (shared/tools.py, REPORTS)."""
    from shared.tools import REPORTS
    REPORTS.mkdir(parents=True, exist_ok=True)
    return REPORTS


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def sta_tool():
    return require_tool("sta")


@pytest.fixture(scope="session")
def yosys_tool():
    return require_tool("yosys")


@pytest.fixture
def run_dir(request):
    """A fresh run folder under work/checks/ for one test."""
    from shared.tools import numbered_run_folder
    name = "".join(ch if ch.isalnum() or ch in "-_" else "_" for ch in request.node.name)[:60]
    return numbered_run_folder(name)


@pytest.fixture(scope="session")
def madeup_lib():
    return require_file(MADEUP_LIB, "made-up test library")


@pytest.fixture(scope="session")
def real_hot150_plain():
    """The sample library `make all` writes, a real written library, as the base of planted-fault copies."""
    return require_file(LIB / "hd_hot150_plain.lib")
