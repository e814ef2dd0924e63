//! The runner of one command (`Runner`): it runs a deck, or takes its result from the cache.
//!
//! A command names one run folder, `work/runs/<command>-<stamp>`, and makes it when the first
//! deck runs or the first output is written. Each rayon worker has its own folder inside it
//! (`w<index>`), and each deck runs in a folder of its own there: one ngspice process, one
//! thread (`set num_threads=1` is required in every deck), its output in `ngspice.out`. How many
//! workers run at once is `workers` (`SAVT_JOBS`).
use crate::bail;
use crate::error::{io, Error, Result};
use crate::sim::cache::{check_entry, clean_stale, entry_files, set_aside, EntryState, TMP_PREFIX};
use crate::sim::deck::Deck;
use crate::sim::hash::sha256_hex;
use crate::sim::interrupt::{interrupt_error, interrupted};
use crate::sim::ngspice::{ngspice_failure, run_ngspice, BOUND_MARK};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// The runner of one command.
pub struct Runner {
    pub run_dir: PathBuf,
    pub cache_dir: PathBuf,
    file_hashes: Mutex<HashMap<PathBuf, String>>,
    cleaned: Mutex<bool>,
}

impl Runner {
    /// Names the run folder `<work>/runs/<command>-<stamp>` and prints its name. The folder is
    /// made when the first deck runs in it or the first output is written into it, so a
    /// command that fails before either leaves no empty run folder.
    pub fn new(work: &Path, command: &str) -> Result<Runner> {
        let stamp = run_stamp();
        let run_dir = work.join("runs").join(format!("{command}-{stamp}"));
        let cache_dir = work.join("cache");
        io(std::fs::create_dir_all(&cache_dir), "create cache folder", &cache_dir)?;
        eprintln!("savt: run folder {}", run_dir.display());
        Ok(Runner { run_dir, cache_dir, file_hashes: Mutex::new(HashMap::new()), cleaned: Mutex::new(false) })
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
    /// `deck.sp`, `ngspice.out`, every output file and the completion mark `ok`.
    ///
    /// A cached entry is used only when its mark records a SHA-256 digest of every file it
    /// holds and every file still matches (`cache::check_entry`); an entry without its mark,
    /// or one whose files changed, is said on the standard error and made again. ngspice runs
    /// as a child in its own process group with its output in `ngspice.out`; an interrupt
    /// (`interrupt::catch_interrupts`) kills it and the command stops with no entry made.
    pub fn run(&self, deck: &Deck) -> Result<PathBuf> {
        if !deck.text.contains("set num_threads=1") {
            bail!("deck {}: has no 'set num_threads=1' (one thread per ngspice run)", deck.name);
        }
        if interrupted() {
            return Err(interrupt_error());
        }
        self.clean_once();
        let key = self.key(deck)?;
        let entry = self.cache_dir.join(&key);
        match check_entry(&entry, deck) {
            EntryState::Good => return Ok(entry),
            EntryState::Missing => {}
            EntryState::Bad(why) => {
                eprintln!("savt: cache entry {}: {why}; running deck {} again", entry.display(), deck.name);
                set_aside(&entry)?;
            }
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
        let log_path = dir.join("ngspice.out");
        let status = run_ngspice(&dir, &log_path)
            .map_err(|e| Error(format!("run {} ({}): {e}", deck.name, dir.display())))?;
        let log = String::from_utf8_lossy(&io(std::fs::read(&log_path), "read", &log_path)?).into_owned();
        if let Some(line) = log.lines().find(|l| l.trim_start().starts_with(BOUND_MARK)) {
            bail!(
                "run {} ({}): ngspice stopped at the deck's bound on time points, so the circuit does not \
                 converge there: {} (see {})",
                deck.name,
                dir.display(),
                line.trim().trim_start_matches(BOUND_MARK).trim(),
                log_path.display()
            );
        }
        if let Some(line) = ngspice_failure(&log) {
            bail!("run {} ({}): ngspice failed: {line} (see {})", deck.name, dir.display(), log_path.display());
        }
        if !status.success() {
            bail!(
                "run {} ({}): ngspice exited with {} (see {})",
                deck.name,
                dir.display(),
                status,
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
        // Build the entry beside the cache, its mark last, and rename it into place.
        let tmp = self.cache_dir.join(format!("{TMP_PREFIX}{}-{}-{}", std::process::id(), worker, key));
        if tmp.exists() {
            io(std::fs::remove_dir_all(&tmp), "clear", &tmp)?;
        }
        io(std::fs::create_dir_all(&tmp), "create", &tmp)?;
        let mut mark = format!("{}\n", self.run_name());
        for f in entry_files(deck) {
            let bytes = io(std::fs::read(dir.join(&f)), "read", &dir.join(&f))?;
            io(std::fs::write(tmp.join(&f), &bytes), "copy into cache", &tmp.join(&f))?;
            mark.push_str(&format!("{}  {f}\n", sha256_hex(&bytes)));
        }
        io(std::fs::write(tmp.join("ok"), mark), "write", &tmp.join("ok"))?;
        if interrupted() {
            let _ = std::fs::remove_dir_all(&tmp);
            return Err(interrupt_error());
        }
        for _ in 0..2 {
            match std::fs::rename(&tmp, &entry) {
                Ok(()) => return Ok(entry),
                Err(e) => match check_entry(&entry, deck) {
                    // Another worker or process made the same entry first; keep theirs.
                    EntryState::Good => {
                        let _ = std::fs::remove_dir_all(&tmp);
                        return Ok(entry);
                    }
                    EntryState::Bad(why) => {
                        eprintln!("savt: cache entry {}: {why}; replacing it", entry.display());
                        set_aside(&entry)?;
                    }
                    EntryState::Missing => {
                        let _ = std::fs::remove_dir_all(&tmp);
                        bail!("cache {}: cannot rename into place: {e}", entry.display())
                    }
                },
            }
        }
        let _ = std::fs::remove_dir_all(&tmp);
        bail!("cache {}: cannot rename into place", entry.display())
    }

    /// Removes, once per command, what killed runs left in the cache folder: temporary entries
    /// and entries set aside, of processes that are no longer running.
    fn clean_once(&self) {
        let mut done = self.cleaned.lock().unwrap();
        if !*done {
            *done = true;
            clean_stale(&self.cache_dir);
        }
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
}
