"""Planted faults F-d, F-e and F-f (the specification, section 5.6) as patches to a copy of
savt's code: each fault is a replacement of one exact snippet of one source file (found exactly
once, else the test fails), applied to a copy of the crate (Cargo.toml, Cargo.lock, src/,
templates/) under work/checks/. The patched file's first line says that it is a deliberate test
bug and what was changed; savt itself has no switch for any fault.

The copy is built with its own target folder (work/checks/fault-target, shared by the faults,
so the crates it uses are compiled once) and run with the main run's work folder, so that its
ngspice decks, identical to the main run's (each fault changes only what is made of the
waveforms or how it is written), come from the cache: the fault run costs a build and seconds.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import planted

REPO = Path(__file__).resolve().parents[1]
TARGET = REPO / "work" / "checks" / "fault-target"


@dataclass(frozen=True)
class Fault:
    name: str          # F-d, F-e, F-f
    file: str          # path in the crate
    old: str           # the exact snippet replaced (found exactly once)
    new: str           # what replaces it
    what: str          # one line: what the deliberate bug is
    cell: str          # the cell the fault run characterises
    group: tuple       # (related_pin, timing_type, timing_sense) of the arc it touches, or ()


F_D = Fault(
    name="F-d",
    file="src/cells/tables.rs",
    old="""                let takes = match c.kind {
                    ArcKind::Disable => c.value != rising,
                    _ => (c.out_edge() == Edge::Rise) == rising,
                };""",
    new="""                // DELIBERATE TEST BUG (F-d): rise and fall swapped on xor2_1's A -> X negative_unate arc.
                let swap = spec.name == "sky130_fd_sc_hd__xor2_1" && g.pin == "A" && g.sense == "negative_unate";
                let takes = match c.kind {
                    ArcKind::Disable => c.value != rising,
                    _ => ((c.out_edge() == Edge::Rise) == rising) != swap,
                };""",
    what="F-d: cell_rise/rise_transition and cell_fall/fall_transition swapped on xor2_1's A -> X negative_unate arc",
    cell="sky130_fd_sc_hd__xor2_1",
    group=("A", "combinational", "negative_unate"),
)

F_E = Fault(
    name="F-e",
    file="src/liberty/write.rs",
    old="""                let rows: Vec<String> = tb.values.iter().map(|r| format!("\\"{}\\"", list(r))).collect();""",
    new="""                // DELIBERATE TEST BUG (F-e): nand3_1's A -> Y cell_fall written in ps under the ns time unit.
                let ps = c.name == "sky130_fd_sc_hd__nand3_1" && t.related_pin == "A" && tb.kind == "cell_fall";
                let scaled: Vec<Vec<f64>> = tb.values.iter().map(|r| r.iter().map(|v| if ps { v * 1000.0 } else { *v }).collect()).collect();
                let rows: Vec<String> = scaled.iter().map(|r| format!("\\"{}\\"", list(r))).collect();""",
    what="F-e: nand3_1's A -> Y cell_fall table written 1000 times too large (ps under the ns unit)",
    cell="sky130_fd_sc_hd__nand3_1",
    group=("A", "combinational", "negative_unate"),
)

F_F = Fault(
    name="F-f",
    file="src/liberty/write.rs",
    old="""            let _ = writeln!(w, "                timing_sense : \\"{}\\";", t.timing_sense);""",
    new="""            // DELIBERATE TEST BUG (F-f): clkbuf_8's A -> X arc written negative_unate.
            let sense = if c.name == "sky130_fd_sc_hd__clkbuf_8" && t.related_pin == "A" { "negative_unate" } else { t.timing_sense.as_str() };
            let _ = writeln!(w, "                timing_sense : \\"{}\\";", sense);""",
    what="F-f: clkbuf_8's A -> X timing_sense written negative_unate (the cell is positive_unate)",
    cell="sky130_fd_sc_hd__clkbuf_8",
    group=("A", "combinational", "positive_unate"),
)

FAULTS = (F_D, F_E, F_F)


class FaultError(Exception):
    pass


def patched_source(fault: Fault, text: str) -> str:
    """The file's text with the fault's snippet replaced; the snippet must occur exactly once."""
    n = text.count(fault.old)
    if n != 1:
        raise FaultError(f"{fault.name}: the snippet to patch occurs {n} times in {fault.file}, not once")
    return text.replace(fault.old, fault.new)


def make_copy(fault: Fault, where: Path) -> Path:
    """A copy of the crate under `where` with the fault patched in; returns the copy's root."""
    root = where / "crate"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    for f in ("Cargo.toml", "Cargo.lock"):
        shutil.copy2(REPO / f, root / f)
    for d in ("src", "templates"):
        shutil.copytree(REPO / d, root / d)
    target = root / fault.file
    text = patched_source(fault, target.read_text())
    # The patched file's first line says it is a deliberate test bug (a Rust line comment).
    target.write_text(f"// {planted.MARK}: {fault.what}\n" + text)
    return root


def build(root: Path, log: Path) -> Path:
    """Builds the copy (release, locked, offline: the crates are those the main build fetched);
    returns the binary, copied next to the copy's folder."""
    env = dict(os.environ)
    env["CARGO_TARGET_DIR"] = str(TARGET)
    env.setdefault("RUSTUP_HOME", "/root/.rustup")
    cargo = shutil.which("cargo") or "/root/.cargo/bin/cargo"
    p = subprocess.run([cargo, "build", "--release", "--locked", "--offline"], cwd=root, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise FaultError(f"cargo build of the patched copy {root} failed (log {log}):\n{p.stderr[-3000:]}")
    exe = TARGET / "release" / "savt"
    if not exe.is_file():
        raise FaultError(f"{exe}: not built")
    # The faults share the target folder: each keeps its own binary.
    own = root.parent / "savt"
    shutil.copy2(exe, own)
    return own


def run_hot(exe: Path, fault: Fault, out: Path, log: Path, corner="hot150", kind="plain") -> Path:
    """The patched savt's `hot` for the fault's cell with the main run's work folder (its cache);
    returns the written per-cell library."""
    # The same workers as the main run (SAVT_JOBS as given, else the cores), so that its decks,
    # split in as many groups, are the main run's and come from its cache.
    env = dict(os.environ)
    args = [str(exe), "--work", str(REPO / "work"), "hot", "--corner", corner, "--netlist", kind,
            "--cells", fault.cell, "--out", str(out), "--extracted-dir", str(REPO / "work" / "layout")]
    p = subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(" ".join(args) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        raise FaultError(f"the patched savt failed ({log}):\n{p.stderr[-3000:]}")
    lib = out / corner / kind / f"{fault.cell}.lib"
    if not lib.is_file():
        raise FaultError(f"{lib}: not written by the patched savt")
    return lib
