//! Cache entries: `work/cache/<key>`, the key being the SHA-256 of the deck text and of the
//! name and content of every model file the deck loads (`Runner::key`). An entry is made in a
//! temporary folder and renamed into place (`Runner::run`) only when ngspice exited cleanly and
//! wrote every output the deck promises; its completion mark `ok`, written last, names the run
//! and holds the SHA-256 of every file in it. Every use checks the mark (`check_entry`): a
//! changed entry, or one without its mark, is said and made again, so a cached result is never
//! partial or edited. What killed runs left (temporary entries, entries set aside) is removed
//! by the next command (`clean_stale`).
use crate::bail;
use crate::error::{io, Result};
use crate::sim::deck::Deck;
use crate::sim::hash::sha256_hex;
use crate::sim::interrupt::running;
use std::collections::HashMap;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

/// Names of temporary cache entries (`.tmp-<pid>-<worker>-<key>`) and of entries set aside
/// before removal (`.aside-<pid>-<n>-<key>`).
pub(super) const TMP_PREFIX: &str = ".tmp-";
const ASIDE_PREFIX: &str = ".aside-";

/// The files of a cache entry besides its mark: the deck's outputs, the deck and the log.
pub(super) fn entry_files(deck: &Deck) -> Vec<String> {
    deck.outputs.iter().cloned().chain(["deck.sp".to_string(), "ngspice.out".to_string()]).collect()
}

/// What a cache entry's folder holds.
#[derive(Debug, Clone, PartialEq)]
pub enum EntryState {
    /// No folder.
    Missing,
    /// A mark that names the run and a digest of every file, and every file matches.
    Good,
    /// Anything else, with what is wrong.
    Bad(String),
}

/// Checks a cache entry against its completion mark: the mark's first line names the run that
/// made it, then one line `<sha256>  <file>` per file; every file of the deck's entry must be
/// listed and match, and `deck.sp` must be this deck.
pub fn check_entry(entry: &Path, deck: &Deck) -> EntryState {
    if !entry.exists() {
        return EntryState::Missing;
    }
    let mark = match std::fs::read(entry.join("ok")) {
        Ok(b) => b,
        Err(_) => return EntryState::Bad("has no completion mark 'ok' (a run stopped while it was made)".into()),
    };
    let Ok(mark) = String::from_utf8(mark) else {
        return EntryState::Bad("its completion mark is not text".into());
    };
    let mut lines = mark.lines();
    match lines.next() {
        Some(l) if !l.trim().is_empty() && !l.contains(' ') => {}
        _ => return EntryState::Bad("its completion mark does not name the run that made it".into()),
    }
    let mut digests: HashMap<String, String> = HashMap::new();
    for (n, l) in lines.enumerate() {
        let Some((d, f)) = l.split_once("  ") else {
            return EntryState::Bad(format!("line {} of its completion mark is not '<sha256>  <file>'", n + 2));
        };
        if d.len() != 64 || !d.bytes().all(|b| b.is_ascii_hexdigit()) {
            return EntryState::Bad(format!("line {} of its completion mark holds no SHA-256 digest", n + 2));
        }
        digests.insert(f.to_string(), d.to_ascii_lowercase());
    }
    for f in entry_files(deck) {
        let Some(want) = digests.get(&f) else {
            return EntryState::Bad(format!("its completion mark records no digest of {f}"));
        };
        let Ok(bytes) = std::fs::read(entry.join(&f)) else {
            return EntryState::Bad(format!("{f} is missing"));
        };
        if &sha256_hex(&bytes) != want {
            return EntryState::Bad(format!("{f} does not match the digest in its completion mark (changed after it was made)"));
        }
        if f == "deck.sp" && bytes != deck.text.as_bytes() {
            return EntryState::Bad("its deck.sp is not the deck whose key names it".into());
        }
    }
    EntryState::Good
}

/// The run that made a cache entry: the first line of its mark.
pub fn made_by(entry: &Path) -> Result<String> {
    let p = entry.join("ok");
    let text = io(std::fs::read_to_string(&p), "read the completion mark of a finished run", &p)?;
    match text.lines().next().map(str::trim) {
        Some(l) if !l.is_empty() => Ok(l.to_string()),
        _ => bail!("{}: the completion mark names no run", p.display()),
    }
}

/// Moves an entry out of the way under a name of its own, then removes it. Another process
/// that set it aside first is not an error.
pub(super) fn set_aside(entry: &Path) -> Result<()> {
    static N: AtomicUsize = AtomicUsize::new(0);
    let name = entry.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let aside = entry.with_file_name(format!(
        "{ASIDE_PREFIX}{}-{}-{name}",
        std::process::id(),
        N.fetch_add(1, Ordering::SeqCst)
    ));
    match std::fs::rename(entry, &aside) {
        Ok(()) => {
            let _ = std::fs::remove_dir_all(&aside);
            Ok(())
        }
        Err(_) if !entry.exists() => Ok(()),
        Err(e) => bail!("cache entry {}: cannot set it aside: {e}", entry.display()),
    }
}

/// Removes temporary and set-aside entries whose process no longer runs; returns their names.
pub fn clean_stale(cache_dir: &Path) -> Vec<String> {
    let mut removed = Vec::new();
    let Ok(rd) = std::fs::read_dir(cache_dir) else { return removed };
    for e in rd.flatten() {
        let name = e.file_name().to_string_lossy().into_owned();
        let Some(rest) = name.strip_prefix(TMP_PREFIX).or_else(|| name.strip_prefix(ASIDE_PREFIX)) else {
            continue;
        };
        let Some(pid) = rest.split('-').next().and_then(|p| p.parse::<u32>().ok()) else { continue };
        if pid != std::process::id()
            && running(pid) == Some(false)
            && std::fs::remove_dir_all(e.path()).is_ok()
        {
            removed.push(name);
        }
    }
    if !removed.is_empty() {
        eprintln!(
            "savt: cache {}: removed {} temporary folder(s) of runs that were killed",
            cache_dir.display(),
            removed.len()
        );
    }
    removed
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::process::Command;

    fn scratch(tag: &str) -> PathBuf {
        crate::error::test_scratch(&format!("runs-{tag}"))
    }

    fn deck() -> Deck {
        Deck {
            name: "t".into(),
            text: "* t\n.control\nset num_threads=1\n.endc\n".into(),
            outputs: vec!["out.dat".into()],
            inputs: vec![],
        }
    }

    /// An entry as `Runner::run` makes it: files, then the mark with their digests.
    fn make_entry(dir: &Path, deck: &Deck) {
        std::fs::create_dir_all(dir).unwrap();
        std::fs::write(dir.join("out.dat"), "time v\n0 1\n").unwrap();
        std::fs::write(dir.join("deck.sp"), &deck.text).unwrap();
        std::fs::write(dir.join("ngspice.out"), "done\n").unwrap();
        let mut mark = String::from("sweep-20261217T000000Z-1\n");
        for f in ["out.dat", "deck.sp", "ngspice.out"] {
            mark.push_str(&format!("{}  {f}\n", sha256_hex(&std::fs::read(dir.join(f)).unwrap())));
        }
        std::fs::write(dir.join("ok"), mark).unwrap();
    }

    #[test]
    fn a_whole_entry_is_good_and_names_its_run() {
        let d = scratch("good");
        let e = d.join("entry");
        make_entry(&e, &deck());
        assert_eq!(check_entry(&e, &deck()), EntryState::Good);
        assert_eq!(made_by(&e).unwrap(), "sweep-20261217T000000Z-1");
        assert_eq!(check_entry(&d.join("none"), &deck()), EntryState::Missing);
    }

    #[test]
    fn a_changed_entry_is_bad_and_says_what_changed() {
        let d = scratch("bad");
        let cases: Vec<(&str, Box<dyn Fn(&Path)>, &str)> = vec![
            ("output edited", Box::new(|e: &Path| std::fs::write(e.join("out.dat"), "time v\n0 0.9\n").unwrap()), "out.dat does not match"),
            ("log edited", Box::new(|e: &Path| std::fs::write(e.join("ngspice.out"), "x\n").unwrap()), "ngspice.out does not match"),
            ("output removed", Box::new(|e: &Path| std::fs::remove_file(e.join("out.dat")).unwrap()), "out.dat is missing"),
            ("no mark", Box::new(|e: &Path| std::fs::remove_file(e.join("ok")).unwrap()), "no completion mark"),
            ("mark of one line", Box::new(|e: &Path| std::fs::write(e.join("ok"), "sweep-1\n").unwrap()), "records no digest of out.dat"),
            ("mark garbled", Box::new(|e: &Path| {
                let m = std::fs::read_to_string(e.join("ok")).unwrap().replacen("  ", " ", 1);
                std::fs::write(e.join("ok"), m).unwrap()
            }), "line 2 of its completion mark"),
            ("digest short", Box::new(|e: &Path| {
                let m = std::fs::read_to_string(e.join("ok")).unwrap();
                let m: String = m.lines().map(|l| if l.ends_with("out.dat") { format!("{}  out.dat", &l[..63]) } else { l.to_string() }).collect::<Vec<_>>().join("\n");
                std::fs::write(e.join("ok"), m).unwrap()
            }), "holds no SHA-256 digest"),
            ("empty mark", Box::new(|e: &Path| std::fs::write(e.join("ok"), "").unwrap()), "does not name the run"),
        ];
        for (k, (what, spoil, says)) in cases.iter().enumerate() {
            let e = d.join(format!("e{k}"));
            make_entry(&e, &deck());
            spoil(&e);
            match check_entry(&e, &deck()) {
                EntryState::Bad(why) => assert!(why.contains(says), "{what}: '{why}' does not say '{says}'"),
                s => panic!("{what}: {s:?}"),
            }
        }
        // The entry of another deck (its deck.sp differs, with a mark that matches it).
        let e = d.join("other");
        let mut other = deck();
        other.text.push_str("* other\n");
        make_entry(&e, &other);
        match check_entry(&e, &deck()) {
            EntryState::Bad(why) => assert!(why.contains("not the deck"), "{why}"),
            s => panic!("{s:?}"),
        }
    }

    #[test]
    fn stale_temporaries_of_dead_processes_go_and_live_ones_stay() {
        let d = scratch("stale");
        let mut c = Command::new("true").spawn().unwrap();
        let dead = c.id();
        c.wait().unwrap();
        let live = std::process::id();
        let parent = std::os::unix::process::parent_id();
        for n in [
            format!(".tmp-{dead}-0-abc"),
            format!(".aside-{dead}-3-abc"),
            format!(".tmp-{live}-0-abc"),
            format!(".tmp-{parent}-1-abc"),
            "abc".to_string(),
            ".tmp-x-0-abc".to_string(),
        ] {
            std::fs::create_dir_all(d.join(n)).unwrap();
        }
        let mut removed = clean_stale(&d);
        removed.sort();
        assert_eq!(removed, vec![format!(".aside-{dead}-3-abc"), format!(".tmp-{dead}-0-abc")]);
        for n in [format!(".tmp-{live}-0-abc"), format!(".tmp-{parent}-1-abc"), "abc".into(), ".tmp-x-0-abc".into()] {
            assert!(d.join(&n).is_dir(), "{n} was removed");
        }
    }

    #[test]
    fn set_aside_removes_an_entry_and_a_missing_one_is_no_error() {
        let d = scratch("aside");
        let e = d.join("entry");
        make_entry(&e, &deck());
        set_aside(&e).unwrap();
        assert!(!e.exists());
        set_aside(&e).unwrap();
        assert_eq!(std::fs::read_dir(&d).unwrap().count(), 0);
    }
}
