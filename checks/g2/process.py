"""Running a tool with its CPU time (Proc, run_process): the ngspice sessions and OpenSTA runs
of G2. Imports the standard library and the shared tools.
"""
from __future__ import annotations

import os
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from shared.tools import CheckError


@dataclass
class Proc:
    returncode: int
    stdout: str
    stderr: str
    cpu: float        # s, user + system of the process and its children
    wall: float       # s


def run_process(args, cwd, name, env=None, timeout=None):
    """Runs args in cwd, standard output and error into cwd/name.out and .err, no input.
    Returns a Proc with the CPU time from the kernel's account of the process (wait4). Past
    timeout seconds the process group is killed and CheckError raised."""
    cwd = Path(cwd)
    out_p, err_p = cwd / f"{name}.out", cwd / f"{name}.err"
    t0 = time.monotonic()
    with open(out_p, "w") as fo, open(err_p, "w") as fe:
        p = subprocess.Popen(args, cwd=cwd, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL,
                             env=env, start_new_session=True)
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if timeout is not None and time.monotonic() - t0 > timeout:
                os.killpg(p.pid, signal.SIGKILL)
                os.wait4(p.pid, 0)
                p.returncode = -9
                raise CheckError(f"{args[0]} in {cwd} ({name}) ran past its time-out of {timeout:g} s "
                                 "and was stopped")
            time.sleep(0.05)
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc
    return Proc(rc, out_p.read_text(errors="replace"), err_p.read_text(errors="replace"),
                ru.ru_utime + ru.ru_stime, time.monotonic() - t0)
