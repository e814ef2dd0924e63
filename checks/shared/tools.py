"""Paths, tools on PATH, tool runs and run folders of the checks, and CheckError.

Imports only the standard library.
"""

import functools
import hashlib
import os
import shutil
import subprocess
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
DECKS = REPO / "checks" / "decks"
TCL = REPO / "tcl"
# The checks' reports; `make reports` copies them into the committed reports/ folder.
REPORTS = REPO / "work" / "reports"


class CheckError(Exception):
    """The check could not run or its input could not be read: a failed check."""


# --------------------------------------------------------------------------------------------
# Tools


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not on PATH")
    return path


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"'{name}' is not on PATH")
    return path


def run_tool(argv, cwd, env=None):
    """Runs a tool to its end; returns (returncode, stdout, stderr). There is no limit in
    seconds: a tool that hangs is ended by CI's own limit, and the check fails."""
    e = dict(os.environ)
    e.setdefault("TERM", "xterm")
    if env:
        e.update(env)
    r = subprocess.run(argv, cwd=cwd, env=e, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout, r.stderr


# --------------------------------------------------------------------------------------------
# Run folders


def run_folder(tag):
    """A fresh run folder work/checks/<tag>-<stamp>-<pid> (work/ is not tracked)."""
    stamp = time.strftime("%Y%m%d-%H%M%S")
    d = REPO / "work" / "checks" / f"{tag}-{stamp}-{os.getpid()}"
    n = 0
    while d.exists():
        n += 1
        d = REPO / "work" / "checks" / f"{tag}-{stamp}-{os.getpid()}-{n}"
    d.mkdir(parents=True)
    return d


@functools.lru_cache(maxsize=None)
def session_folder(tag):
    """The one run folder of a check for this pytest session (made at first use)."""
    return run_folder(tag)


def numbered_run_folder(name: str) -> Path:
    """A fresh run folder for one check run, under work/checks/ (never committed):
    <name>-<stamp>-<pid>-<n>, n the first number free (G4, G5 and the header check's)."""
    base = REPO / "work" / "checks"
    base.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    for n in range(1000):
        d = base / f"{name}-{stamp}-{os.getpid()}-{n}"
        try:
            d.mkdir()
            return d
        except FileExistsError:
            continue
    raise RuntimeError(f"no free run folder for {name} in {base}")


def sha256_file(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()
