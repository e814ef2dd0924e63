"""Rows of MISSES.md: a listed miss is a failing case that stays in without failing CI, named
by its row (gate G1 reads its own rows: checks/judge_g1.py).

Imports only the standard library and the shared tools and kit.
"""

import re
from pathlib import Path

from .kit import HD
from .tools import REPO, CheckError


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


def misses_row(misses, short, corner):
    """The MISSES.md row whose first cell names the hd cell (C-hd-<short> or
    sky130_fd_sc_hd__<short>), the corner and 'extracted', or None."""
    p = Path(misses)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    cellrx = re.compile(rf"(?<![\w-])(?:C-hd-|{HD}){re.escape(short)}(?![\w])")
    word = lambda w: re.compile(rf"(?<![A-Za-z0-9_]){re.escape(w)}(?![A-Za-z0-9_])")
    for line in p.read_text().splitlines():
        if not line.startswith("|"):
            continue
        first = line.strip().strip("|").split("|")[0].strip()
        if cellrx.search(first) and word(corner).search(first) and word("extracted").search(first):
            return line
    return None
