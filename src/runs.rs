//! Runs of ngspice and their cache.
//!
//! A command makes one run folder, `work/runs/<command>-<stamp>`, and names it. Each rayon
//! worker has its own folder inside it (`w<index>`), and each deck runs in a folder of its own
//! there: one ngspice process, one thread (`set num_threads=1` is required in every deck).
//!
//! Results are cached in `work/cache/<key>`, the key being the SHA-256 of the deck text and of
//! the name and content of every model file the deck loads. An entry is made in a temporary
//! folder and renamed into place only when ngspice exited cleanly and wrote every output the
//! deck promises, so a killed or failed run leaves no entry and a cached result is never partial.
use crate::bail;
use crate::error::{io, read_text, Error, Result};
use crate::hash::sha256_hex;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

/// A deck ready to run.
#[derive(Debug, Clone)]
pub struct Deck {
    /// A short name for the run folder and messages (`idvg-nfet_01v8-0.65-0.15`).
    pub name: String,
    /// The whole deck text (filled from a template).
    pub text: String,
    /// The files the deck's control block writes into its working folder.
    pub outputs: Vec<String>,
    /// Model and netlist files the deck loads by path; their content is part of the key.
    pub inputs: Vec<PathBuf>,
}

/// The runner of one command.
pub struct Runner {
    pub run_dir: PathBuf,
    pub cache_dir: PathBuf,
    file_hashes: Mutex<HashMap<PathBuf, String>>,
}

impl Runner {
    /// Makes the run folder `<work>/runs/<command>-<stamp>` and prints its name.
    pub fn new(work: &Path, command: &str) -> Result<Runner> {
        let stamp = run_stamp();
        let run_dir = work.join("runs").join(format!("{command}-{stamp}"));
        io(std::fs::create_dir_all(&run_dir), "create run folder", &run_dir)?;
        let cache_dir = work.join("cache");
        io(std::fs::create_dir_all(&cache_dir), "create cache folder", &cache_dir)?;
        eprintln!("savt: run folder {}", run_dir.display());
        Ok(Runner { run_dir, cache_dir, file_hashes: Mutex::new(HashMap::new()) })
    }

    /// The run's name as reports cite it (`hot-20261217T071500Z-1234`).
    pub fn run_name(&self) -> String {
        self.run_dir.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default()
    }

    fn file_hash(&self, p: &Path) -> Result<String> {
        if let Some(h) = self.file_hashes.lock().unwrap().get(p) {
            return Ok(h.clone());
        }
        let bytes = io(std::fs::read(p), "read", p)?;
        let h = sha256_hex(&bytes);
        self.file_hashes.lock().unwrap().insert(p.to_path_buf(), h.clone());
        Ok(h)
    }

    /// The cache key of a deck.
    pub fn key(&self, deck: &Deck) -> Result<String> {
        let mut s = String::new();
        s.push_str(&deck.text);
        for p in &deck.inputs {
            s.push_str("\n#input ");
            s.push_str(&p.display().to_string());
            s.push(' ');
            s.push_str(&self.file_hash(p)?);
        }
        for o in &deck.outputs {
            s.push_str("\n#output ");
            s.push_str(o);
        }
        Ok(sha256_hex(s.as_bytes()))
    }

    /// Runs a deck, or takes its cached result. Returns the cache entry's folder, which holds
    /// `deck.sp`, `ngspice.out` and every output file.
    pub fn run(&self, deck: &Deck) -> Result<PathBuf> {
        if !deck.text.contains("set num_threads=1") {
            bail!("deck {}: has no 'set num_threads=1' (one thread per ngspice run)", deck.name);
        }
        let key = self.key(deck)?;
        let entry = self.cache_dir.join(&key);
        if entry.join("ok").is_file() {
            return Ok(entry);
        }
        let worker = rayon::current_thread_index().unwrap_or(0);
        let dir = self
            .run_dir
            .join(format!("w{worker}"))
            .join(format!("{}-{}", deck.name, &key[..12]));
        if dir.exists() {
            io(std::fs::remove_dir_all(&dir), "clear", &dir)?;
        }
        io(std::fs::create_dir_all(&dir), "create", &dir)?;
        let deck_path = dir.join("deck.sp");
        io(std::fs::write(&deck_path, &deck.text), "write", &deck_path)?;
        let out = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| Error(format!("run {}: cannot start ngspice: {e}", dir.display())))?;
        let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&out.stderr));
        let log_path = dir.join("ngspice.out");
        io(std::fs::write(&log_path, &log), "write", &log_path)?;
        if let Some(line) = ngspice_failure(&log) {
            bail!("run {}: ngspice failed: {line} (see {})", deck.name, log_path.display());
        }
        if !out.status.success() {
            bail!(
                "run {}: ngspice exited with {} (see {})",
                deck.name,
                out.status,
                log_path.display()
            );
        }
        for o in &deck.outputs {
            let p = dir.join(o);
            match std::fs::metadata(&p) {
                Ok(m) if m.len() > 0 => {}
                _ => bail!(
                    "run {}: ngspice wrote no {} (see {})",
                    deck.name,
                    p.display(),
                    log_path.display()
                ),
            }
        }
        // Build the entry beside the cache and rename it into place.
        let tmp = self.cache_dir.join(format!(".tmp-{}-{}-{}", key, std::process::id(), worker));
        if tmp.exists() {
            io(std::fs::remove_dir_all(&tmp), "clear", &tmp)?;
        }
        io(std::fs::create_dir_all(&tmp), "create", &tmp)?;
        for f in deck.outputs.iter().map(String::as_str).chain(["deck.sp", "ngspice.out"]) {
            io(std::fs::copy(dir.join(f), tmp.join(f)), "copy into cache", &tmp.join(f))?;
        }
        io(std::fs::write(tmp.join("ok"), format!("{}\n", self.run_name())), "write", &tmp)?;
        match std::fs::rename(&tmp, &entry) {
            Ok(()) => {}
            Err(_) if entry.join("ok").is_file() => {
                // Another worker made the same entry first; keep theirs.
                let _ = std::fs::remove_dir_all(&tmp);
            }
            Err(e) => bail!("cache {}: cannot rename into place: {e}", entry.display()),
        }
        Ok(entry)
    }

    /// Runs decks in parallel on rayon's pool, keeping their order.
    pub fn run_all(&self, decks: &[Deck]) -> Result<Vec<PathBuf>> {
        use rayon::prelude::*;
        decks.par_iter().map(|d| self.run(d)).collect()
    }
}

/// How many ngspice processes a command runs at once: `$SAVT_JOBS`, else the machine's
/// parallelism (`std::thread::available_parallelism`, the cores this process may use). Each
/// worker runs one ngspice process of one thread, so more workers than cores only make each
/// run slower; `SAVT_JOBS` is refused unless it is a whole number from 1 to that count (a
/// count in the hundreds of thousands once made the worker pool spin for minutes and panic).
pub fn workers() -> Result<usize> {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    match std::env::var("SAVT_JOBS") {
        Ok(s) => jobs_from(&s, cores),
        Err(std::env::VarError::NotPresent) => Ok(cores),
        Err(std::env::VarError::NotUnicode(v)) => {
            bail!("SAVT_JOBS={v:?} is not a worker count: give a whole number from 1 to {cores} (the cores of this machine)")
        }
    }
}

/// `SAVT_JOBS` read against the machine's `cores` (see `workers`).
pub fn jobs_from(s: &str, cores: usize) -> Result<usize> {
    let range = format!("give a whole number from 1 to {cores} (the cores of this machine)");
    match s.trim().parse::<u64>() {
        Ok(0) => bail!("SAVT_JOBS='{s}' is not a worker count: 0 workers run nothing; {range}"),
        Ok(n) if n > cores as u64 => bail!(
            "SAVT_JOBS='{s}' is more workers than this machine has cores ({cores}); {range}"
        ),
        Ok(n) => Ok(n as usize),
        Err(_) => bail!("SAVT_JOBS='{s}' is not a worker count; {range}"),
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

/// UTC time stamp plus process id, for run folder names.
fn run_stamp() -> String {
    let secs = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .map(|d| d.as_secs())
        .unwrap_or(0);
    let (days, rem) = (secs / 86400, secs % 86400);
    let (h, m, s) = (rem / 3600, (rem % 3600) / 60, rem % 60);
    // Civil date from days since 1970-01-01 (H. Hinnant's algorithm).
    let z = days as i64 + 719468;
    let era = z.div_euclid(146097);
    let doe = z - era * 146097;
    let yoe = (doe - doe / 1460 + doe / 36524 - doe / 146096) / 365;
    let y = yoe + era * 400;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let d = doy - (153 * mp + 2) / 5 + 1;
    let mo = if mp < 10 { mp + 3 } else { mp - 9 };
    let y = if mo <= 2 { y + 1 } else { y };
    format!("{y:04}{mo:02}{d:02}T{h:02}{m:02}{s:02}Z-{}", std::process::id())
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
    fn jobs_are_bounded_by_the_cores() {
        assert_eq!(jobs_from("2", 8).unwrap(), 2);
        assert_eq!(jobs_from(" 8 ", 8).unwrap(), 8);
        for (v, what) in [
            ("0", "SAVT_JOBS='0' is not a worker count: 0 workers"),
            ("9", "SAVT_JOBS='9' is more workers than this machine has cores (8)"),
            ("100000", "SAVT_JOBS='100000' is more workers"),
            ("99999999999999999999999", "SAVT_JOBS='99999999999999999999999' is not a worker count"),
            ("two", "SAVT_JOBS='two' is not a worker count"),
            ("-1", "SAVT_JOBS='-1' is not a worker count"),
            ("", "SAVT_JOBS='' is not a worker count"),
        ] {
            let e = jobs_from(v, 8).unwrap_err().0;
            assert!(e.starts_with(what) && e.ends_with("from 1 to 8 (the cores of this machine)"), "{e}");
        }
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
