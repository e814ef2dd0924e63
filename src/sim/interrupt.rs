//! Interrupts, and whether a process still runs.
//!
//! An interrupt (`catch_interrupts`) kills every ngspice child and makes no entry: SIGINT and
//! SIGTERM set one flag, which every ngspice run, the cache and the outputs read. A killed savt
//! leaves temporaries behind; the cache and the outputs remove those whose process no longer
//! runs (`running`).
use crate::error::Error;
use std::path::Path;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};

static INTERRUPTED: AtomicBool = AtomicBool::new(false);
/// How many ngspice runs the interrupt stopped: `ngspice::run_ngspice` counts each one it kills.
pub(super) static STOPPED: AtomicUsize = AtomicUsize::new(0);

extern "C" fn on_interrupt(_signal: i32) {
    // Only an atomic store: the one thing a signal handler may safely do here.
    INTERRUPTED.store(true, Ordering::SeqCst);
}

unsafe extern "C" {
    fn signal(signum: i32, handler: extern "C" fn(i32)) -> usize;
}
const SIGINT: i32 = 2;
const SIGTERM: i32 = 15;

/// Catches SIGINT and SIGTERM: from then on every ngspice run of the command is killed, no
/// new one starts, no cache entry is made, and the command stops with `interrupt_error`.
pub fn catch_interrupts() {
    // SAFETY: `signal` with a handler that only stores an atomic flag.
    unsafe {
        signal(SIGINT, on_interrupt);
        signal(SIGTERM, on_interrupt);
    }
}

/// Whether the command was interrupted.
pub fn interrupted() -> bool {
    INTERRUPTED.load(Ordering::SeqCst)
}

/// How many ngspice runs the interrupt stopped.
pub fn stopped_runs() -> usize {
    STOPPED.load(Ordering::SeqCst)
}

/// The error every stage returns once the command was interrupted.
pub fn interrupt_error() -> Error {
    Error("interrupted".into())
}

/// Whether the process `pid` is running, read from `/proc`; `None` where `/proc` is not there.
/// The outputs (`outputs::remove_stale`) and the cache (`clean_stale`) ask it.
pub fn running(pid: u32) -> Option<bool> {
    if !Path::new("/proc/self").exists() {
        return None;
    }
    Some(Path::new("/proc").join(pid.to_string()).exists())
}
