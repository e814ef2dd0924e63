#!/usr/bin/env python3
"""Compares what two runs of savt's main job wrote: every library, TSV and cell report under
work/lib/, the device tables work/devices.tsv and work/yfunc.tsv, and every report in
work/reports/, of two work folders (say the work/ of a clone at one commit and of a clone at
another), after masking what names a run or depends on one: savt's run folders
(`hot-tt100-plain-20261217T170641Z-20300`), the checks' run folders (`g2-20261217-183628-12301`),
cache entries (64 hex digits), the short digest a report gives of a library (`sha256
2ae57855cd6c`: a library names its runs), and the seconds a line of CPU or wall time gives.

    scripts/same_outputs.py WORK_A WORK_B

Prints each file compared and, for a file that differs, its first differing lines; exits 0 only
when both folders hold the same files and every file is the same. A file one folder holds and
the other does not is a difference; no file is compared at all is an error (exit 2).
"""
from __future__ import annotations

import difflib
import re
import sys
from pathlib import Path

# What a run's name or a cache entry looks like in savt's files and the checks' reports.
MASKS = (
    (re.compile(r"[A-Za-z0-9_.]+(?:-[A-Za-z0-9_.]+)*-\d{8}T\d{6}Z-\d+"), "<savt-run>"),
    (re.compile(r"[A-Za-z0-9_.]+(?:-[A-Za-z0-9_.]+)*-\d{8}-\d{6}-\d+"), "<check-run>"),
    (re.compile(r"\b[0-9a-f]{64}\b"), "<cache-entry>"),
    (re.compile(r"\bsha256 [0-9a-f]{12}\b"), "sha256 <digest>"),
)
# A line that gives CPU or wall time: its seconds are masked.
TIMED = re.compile(r"\b(CPU|wall)\b")
SECONDS = re.compile(r"\b\d+(\.\d+)? s\b")
# The files compared, relative to a work folder.
PATTERNS = ("lib/**/*.lib", "lib/**/*.tsv", "lib/**/cell-states.txt", "devices.tsv", "yfunc.tsv",
            "reports/*.txt")


def masked(text: str) -> list[str]:
    for rx, name in MASKS:
        text = rx.sub(name, text)
    return [SECONDS.sub("<seconds> s", l) if TIMED.search(l) else l for l in text.splitlines()]


def files(work: Path) -> set[str]:
    return {str(p.relative_to(work)) for pat in PATTERNS for p in work.glob(pat) if p.is_file()}


def compare(a: Path, b: Path, out=sys.stdout) -> int:
    fa, fb = files(a), files(b)
    if not fa and not fb:
        print(f"same_outputs: no file to compare in {a} or {b}", file=out)
        return 2
    bad = 0
    for name in sorted(fa | fb):
        if name not in fa or name not in fb:
            print(f"DIFFERS {name}: only in {b if name in fb else a}", file=out)
            bad += 1
            continue
        la, lb = masked((a / name).read_text()), masked((b / name).read_text())
        if la == lb:
            print(f"same    {name} ({len(la)} lines)", file=out)
            continue
        bad += 1
        diff = list(difflib.unified_diff(la, lb, str(a / name), str(b / name), n=0, lineterm=""))
        print(f"DIFFERS {name}: {sum(1 for d in diff if d.startswith(('-', '+')) and not d.startswith(('---', '+++')))} lines", file=out)
        for d in diff[:12]:
            print(f"    {d}", file=out)
    print(f"same_outputs: {len(fa | fb)} files, {bad} differ", file=out)
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(compare(Path(sys.argv[1]), Path(sys.argv[2])))
