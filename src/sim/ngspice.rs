//! One ngspice process (`run_ngspice`): `ngspice -b deck.sp` in the deck's own folder, one
//! thread, its output in `ngspice.out`; it is killed on an interrupt. Its log is read for
//! failure (`ngspice_failure`) and for the deck's bound on time points: a transient that does
//! not converge ends there (`BOUND_MARK`). `model_files` lists every model file a deck loads,
//! which its cache key covers.
use crate::bail;
use crate::error::{io, read_text, Error, Result};
use crate::sim::interrupt::{interrupt_error, interrupted, STOPPED};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::Ordering;

/// The start of the line a deck echoes when a transient stopped at the deck's bound on time
/// points (`stop after N` in the deck; the specification, section 2.5: a run that does not
/// converge stops with an error naming the run).
pub const BOUND_MARK: &str = "savt-bound:";

unsafe extern "C" {
    fn prctl(option: i32, ...) -> i32;
}
const SIGKILL: u64 = 9;
const PR_SET_PDEATHSIG: i32 = 1;

/// Runs `ngspice -b deck.sp` in `dir`, its output into `log`. The child runs in its own
/// process group (an interrupt at the terminal reaches savt, which stops it) and is killed
/// if savt's thread that started it ends. Returns its exit status, or the interrupt error
/// after killing it.
pub(super) fn run_ngspice(dir: &Path, log: &Path) -> Result<std::process::ExitStatus> {
    use std::os::unix::process::CommandExt;
    let out = io(std::fs::File::create(log), "create", log)?;
    let err = io(out.try_clone(), "open", log)?;
    let mut cmd = Command::new("ngspice");
    cmd.arg("-b")
        .arg("deck.sp")
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(out)
        .stderr(err)
        .process_group(0);
    // SAFETY: prctl is async-signal-safe; it only sets the signal this child gets when the
    // thread that started it ends.
    unsafe {
        cmd.pre_exec(|| {
            prctl(PR_SET_PDEATHSIG, SIGKILL, 0u64, 0u64, 0u64);
            Ok(())
        });
    }
    let mut child = cmd.spawn().map_err(|e| Error(format!("cannot start ngspice: {e}")))?;
    loop {
        match child.try_wait() {
            Ok(Some(status)) => return Ok(status),
            Ok(None) => {}
            Err(e) => {
                let _ = child.kill();
                let _ = child.wait();
                bail!("cannot wait for ngspice: {e}");
            }
        }
        if interrupted() {
            let _ = child.kill();
            let _ = child.wait();
            STOPPED.fetch_add(1, Ordering::SeqCst);
            return Err(interrupt_error());
        }
        std::thread::sleep(std::time::Duration::from_millis(20));
    }
}

/// The first line of an ngspice log that says the run failed, if any.
pub fn ngspice_failure(log: &str) -> Option<String> {
    const MARKS: [&str; 8] = [
        "error",
        "timestep too small",
        "singular matrix",
        "no convergence",
        "could not find",
        "unknown subckt",
        "unknown model",
        "simulation(s) aborted",
    ];
    for line in log.lines() {
        let l = line.to_ascii_lowercase();
        // ngspice reports a harmless 'warning' for many things; only these stop a run.
        if MARKS.iter().any(|m| l.contains(m)) && !l.contains("errors: 0") {
            return Some(line.trim().to_string());
        }
    }
    None
}

/// Every model file a `.lib <file> <section>` line loads: the library file and the files its
/// section includes, recursively (the deck's cache key covers all of them).
pub fn model_files(lib: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let mut out = vec![lib.to_path_buf()];
    let text = read_text(lib)?;
    let base = lib.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    for line in text.lines() {
        let t = line.trim();
        let lower = t.to_ascii_lowercase();
        if lower.starts_with(".lib ") && t.split_whitespace().nth(1) == Some(section) {
            inside = true;
            continue;
        }
        if lower.starts_with(".endl") && inside {
            break;
        }
        if inside && lower.starts_with(".include") {
            let f = t.split_whitespace().nth(1).unwrap_or("").trim_matches('"');
            include_files(&base.join(f), &mut out)?;
        }
    }
    if out.len() == 1 {
        bail!("{}: no section '{}' with .include lines", lib.display(), section);
    }
    Ok(out)
}

fn include_files(p: &Path, out: &mut Vec<PathBuf>) -> Result<()> {
    if out.iter().any(|q| q == p) {
        return Ok(());
    }
    out.push(p.to_path_buf());
    let text = read_text(p)?;
    let base = p.parent().unwrap_or(Path::new("."));
    for line in text.lines() {
        let t = line.trim();
        if t.to_ascii_lowercase().starts_with(".include") {
            let f = t.split_whitespace().nth(1).unwrap_or("").trim_matches('"');
            include_files(&base.join(f), out)?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn failure_lines_are_found() {
        assert!(ngspice_failure("Circuit: x\nError: unknown subckt: x1 foo\n").is_some());
        assert!(ngspice_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").is_some());
        assert!(ngspice_failure("Note: No compatibility mode selected!\nDone\n").is_none());
    }

    #[test]
    fn model_files_follow_the_tt_section() {
        let Some(root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let lib = PathBuf::from(root).join("sky130A/libs.tech/combined/sky130.lib.spice");
        let f = model_files(&lib, "tt").unwrap();
        assert!(f.len() > 5);
        assert!(f.iter().any(|p| p.ends_with("corners/tt.spice")));
        assert!(model_files(&lib, "nosuchsection").is_err());
    }
}
