//! The outputs of one command as one set (the specification, section 2.5: a failed command
//! "leaves what was already written intact").
//!
//! A command gathers every file it writes (its tables, reports and libraries, and their copies
//! in the run folder) into one [`Outputs`] and commits them together at its end:
//! 1. Staging: each output is written to a temporary `.savt-tmp-<pid>-<name>` beside its
//!    target (the same folder, so the rename below is atomic), making folders as needed. If one
//!    cannot be written, every temporary and every folder made for them is removed, and the
//!    error names the file and says that none of the set was written.
//! 2. Checks: no target is a folder, and every target's folder is writable.
//! 3. Commit: an existing target is renamed aside to `.savt-old-<pid>-<name>`, then its
//!    temporary is renamed into place, one target after the other. If a rename fails part way,
//!    every replaced target is put back from its backup, every target that was not there before
//!    is removed again, and the temporaries are removed: the error names the outputs not
//!    written and says that the earlier ones were restored.
//! 4. On success the backups are removed.
//!
//! A killed process may leave temporaries and backups behind. The next commit into the same
//! folder recognises them by their prefix and removes those whose process is no longer running
//! (`/proc/<pid>` absent), never another running process's; a backup whose target is missing
//! (the process was killed between its two renames) is put back in place instead.
//!
//! [`check_targets`] runs the checks of step 2 before a command does any work, so that a
//! target that can never be written stops the command before its simulations.
use crate::error::{Error, Result};
use crate::sim::interrupt::{interrupt_error, interrupted, running};
use std::ffi::CString;
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};

/// Prefix of a staged temporary: `.savt-tmp-<pid>-<name>`.
pub const TMP_PREFIX: &str = ".savt-tmp-";
/// Prefix of a target kept aside during a commit: `.savt-old-<pid>-<name>`.
pub const OLD_PREFIX: &str = ".savt-old-";
/// How many outputs an error message lists by name before it says how many more there are.
const LISTED: usize = 12;

/// The outputs of one command, committed together.
#[derive(Debug, Default)]
pub struct Outputs {
    items: Vec<(PathBuf, Vec<u8>)>,
}

impl Outputs {
    pub fn new() -> Outputs {
        Outputs::default()
    }

    /// Adds one output; a second output to the same path takes the place of the first.
    pub fn add(&mut self, target: impl AsRef<Path>, bytes: impl Into<Vec<u8>>) {
        let target = target.as_ref().to_path_buf();
        let bytes = bytes.into();
        match self.items.iter_mut().find(|(t, _)| *t == target) {
            Some(item) => item.1 = bytes,
            None => self.items.push((target, bytes)),
        }
    }

    /// The targets, in the order they were added.
    pub fn targets(&self) -> Vec<&Path> {
        self.items.iter().map(|(t, _)| t.as_path()).collect()
    }

    /// Stages and commits every output; on failure nothing of the set is left written and every
    /// earlier file is as it was.
    /// An interrupted command (`interrupt::interrupted`) commits nothing.
    pub fn commit(self) -> Result<()> {
        if interrupted() {
            return Err(interrupt_error());
        }
        self.commit_with(&mut |_, _, _| {})
    }

    /// `commit`, calling `before_rename(index, temporary, target)` before each target is
    /// renamed (the unit tests use it to make a rename fail part way).
    fn commit_with(self, before_rename: &mut dyn FnMut(usize, &Path, &Path)) -> Result<()> {
        let targets: Vec<PathBuf> = self.items.iter().map(|(t, _)| t.clone()).collect();
        let pid = std::process::id();
        let mut made_dirs: Vec<PathBuf> = Vec::new();
        let mut cleaned: Vec<PathBuf> = Vec::new();
        let mut staged: Vec<PathBuf> = Vec::new();
        // 1. Staging.
        for (target, bytes) in &self.items {
            let dir = folder_of(target);
            let tmp = dir.join(format!("{TMP_PREFIX}{pid}-{}", file_name(target)));
            let step = make_folder(&dir, &mut made_dirs)
                .map_err(|e| format!("cannot make its folder {}: {e}", dir.display()))
                .and_then(|()| {
                    if !cleaned.contains(&dir) {
                        remove_stale(&dir);
                        cleaned.push(dir.clone());
                    }
                    write_file(&tmp, bytes).map_err(|e| format!("cannot write: {e}"))
                });
            match step {
                Ok(()) => staged.push(tmp),
                Err(why) => {
                    let _ = std::fs::remove_file(&tmp);
                    discard(&staged, &made_dirs);
                    return Err(Error(format!(
                        "{}: {why}; none of the {} outputs of this command was written ({})",
                        target.display(),
                        targets.len(),
                        list(&targets)
                    )));
                }
            }
        }
        // 2. Checks.
        for target in &targets {
            if let Err(why) = writable_target(target) {
                discard(&staged, &made_dirs);
                return Err(Error(format!(
                    "{}: cannot be written: {why}; none of the {} outputs of this command was \
                     written ({})",
                    target.display(),
                    targets.len(),
                    list(&targets)
                )));
            }
        }
        // 3. Commit: keep each existing target aside, rename its temporary into place.
        let backups: Vec<PathBuf> = targets
            .iter()
            .map(|t| folder_of(t).join(format!("{OLD_PREFIX}{pid}-{}", file_name(t))))
            .collect();
        // Per target: whether it had an earlier file (now at its backup), whether the new one is
        // in place.
        let mut kept: Vec<bool> = vec![false; targets.len()];
        let mut placed: Vec<bool> = vec![false; targets.len()];
        for i in 0..targets.len() {
            before_rename(i, &staged[i], &targets[i]);
            let mut step = Ok(());
            if std::fs::symlink_metadata(&targets[i]).is_ok() {
                step = std::fs::rename(&targets[i], &backups[i]).map_err(|e| {
                    format!(
                        "cannot keep the earlier file aside as {}: {e}",
                        backups[i].display()
                    )
                });
                kept[i] = step.is_ok();
            }
            if step.is_ok() {
                step = std::fs::rename(&staged[i], &targets[i])
                    .map_err(|e| format!("cannot rename into place: {e}"));
                placed[i] = step.is_ok();
            }
            if let Err(why) = step {
                let unrestored = roll_back(&targets, &backups, &kept, &placed);
                discard(&staged, &made_dirs);
                let restored = if unrestored.is_empty() {
                    "the earlier outputs were restored".to_string()
                } else {
                    format!(
                        "the earlier outputs were restored but {}",
                        unrestored.join(", ")
                    )
                };
                return Err(Error(format!(
                    "{}: {why}; not written: {}; {restored}",
                    targets[i].display(),
                    list(&targets)
                )));
            }
        }
        // 4. Success: the backups go.
        for (i, b) in backups.iter().enumerate() {
            if kept[i] {
                let _ = std::fs::remove_file(b);
            }
        }
        Ok(())
    }
}

/// Checks, before a command does any work, that every target can be written: it is not a
/// folder, and the nearest existing folder on its path is a writable folder. The error names
/// the target and says that no output was written.
pub fn check_targets<P: AsRef<Path>>(targets: &[P]) -> Result<()> {
    for t in targets {
        let t = t.as_ref();
        if let Err(why) = writable_target(t) {
            crate::bail!(
                "{}: cannot be written: {why}; stopped before any run, and no output was written",
                t.display()
            );
        }
    }
    Ok(())
}

/// Why a target cannot be written, if it cannot: it is a folder, or the nearest existing
/// folder on its path is a file or not writable.
fn writable_target(target: &Path) -> std::result::Result<(), String> {
    if std::fs::metadata(target)
        .map(|m| m.is_dir())
        .unwrap_or(false)
    {
        return Err("it is a folder".to_string());
    }
    let mut dir = folder_of(target);
    loop {
        match std::fs::metadata(&dir) {
            Ok(m) if m.is_dir() => break,
            Ok(_) => return Err(format!("{} is not a folder", dir.display())),
            Err(_) => match dir.parent() {
                Some(p) => {
                    dir = if p.as_os_str().is_empty() {
                        PathBuf::from(".")
                    } else {
                        p.to_path_buf()
                    }
                }
                None => return Err(format!("no folder of {} exists", target.display())),
            },
        }
    }
    if !writable_folder(&dir) {
        return Err(format!("the folder {} is not writable", dir.display()));
    }
    Ok(())
}

unsafe extern "C" {
    /// access(2) from the C library.
    fn access(path: *const std::ffi::c_char, mode: std::ffi::c_int) -> std::ffi::c_int;
}

/// Whether this process may make and rename entries in a folder (access(2) with W_OK | X_OK).
fn writable_folder(dir: &Path) -> bool {
    const W_OK: std::ffi::c_int = 2;
    const X_OK: std::ffi::c_int = 1;
    let Ok(c) = CString::new(dir.as_os_str().as_bytes()) else {
        return false;
    };
    // SAFETY: `c` is a NUL-terminated string that lives across the call.
    unsafe { access(c.as_ptr(), W_OK | X_OK) == 0 }
}

/// The folder a target sits in (`.` for a bare file name).
fn folder_of(target: &Path) -> PathBuf {
    match target.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    }
}

fn file_name(target: &Path) -> String {
    target
        .file_name()
        .map(|n| n.to_string_lossy().into_owned())
        .unwrap_or_default()
}

/// Makes a folder and its missing parents, noting each one made (outermost first).
fn make_folder(dir: &Path, made: &mut Vec<PathBuf>) -> std::io::Result<()> {
    let mut missing = Vec::new();
    let mut d = dir.to_path_buf();
    while std::fs::symlink_metadata(&d).is_err() {
        missing.push(d.clone());
        match d.parent() {
            Some(p) if !p.as_os_str().is_empty() => d = p.to_path_buf(),
            _ => break,
        }
    }
    for m in missing.into_iter().rev() {
        std::fs::create_dir(&m)?;
        made.push(m);
    }
    match std::fs::metadata(dir) {
        Ok(m) if m.is_dir() => Ok(()),
        Ok(_) => Err(std::io::Error::other("a file is in its place")),
        Err(e) => Err(e),
    }
}

fn write_file(path: &Path, bytes: &[u8]) -> std::io::Result<()> {
    use std::io::Write;
    let mut f = std::fs::File::create(path)?;
    f.write_all(bytes)?;
    f.sync_all()
}

/// Removes the temporaries and the folders made for them (innermost first, only when empty).
fn discard(staged: &[PathBuf], made_dirs: &[PathBuf]) {
    for t in staged {
        let _ = std::fs::remove_file(t);
    }
    for d in made_dirs.iter().rev() {
        let _ = std::fs::remove_dir(d);
    }
}

/// Undoes the renames done so far: each replaced target comes back from its backup, each new
/// target that had no earlier file is removed. Returns what could not be put back.
fn roll_back(
    targets: &[PathBuf],
    backups: &[PathBuf],
    kept: &[bool],
    placed: &[bool],
) -> Vec<String> {
    let mut unrestored = Vec::new();
    for i in (0..targets.len()).rev() {
        if kept[i] {
            if let Err(e) = std::fs::rename(&backups[i], &targets[i]) {
                unrestored.push(format!(
                    "{} is still at {} ({e})",
                    targets[i].display(),
                    backups[i].display()
                ));
            }
        } else if placed[i]
            && let Err(e) = std::fs::remove_file(&targets[i])
        {
            unrestored.push(format!(
                "the new {} could not be removed ({e})",
                targets[i].display()
            ));
        }
    }
    unrestored
}

/// The targets by name, at most `LISTED` of them.
fn list(targets: &[PathBuf]) -> String {
    let mut s: Vec<String> = targets
        .iter()
        .take(LISTED)
        .map(|t| t.display().to_string())
        .collect();
    if targets.len() > LISTED {
        s.push(format!("and {} more", targets.len() - LISTED));
    }
    s.join(", ")
}

/// Removes the temporaries and backups a killed savt left in a folder: those whose process is
/// not running. A backup whose target is missing is put back in place instead.
fn remove_stale(dir: &Path) {
    let Ok(rd) = std::fs::read_dir(dir) else {
        return;
    };
    let own = std::process::id();
    for e in rd.flatten() {
        let name = e.file_name().to_string_lossy().into_owned();
        let (is_tmp, rest) = if let Some(r) = name.strip_prefix(TMP_PREFIX) {
            (true, r)
        } else if let Some(r) = name.strip_prefix(OLD_PREFIX) {
            (false, r)
        } else {
            continue;
        };
        let Some((pid, target_name)) = rest.split_once('-') else {
            continue;
        };
        let Ok(pid) = pid.parse::<u32>() else {
            continue;
        };
        if pid == own || target_name.is_empty() || running(pid) != Some(false) {
            continue;
        }
        let path = e.path();
        if !e.file_type().map(|t| t.is_file()).unwrap_or(false) {
            continue;
        }
        let target = dir.join(target_name);
        if !is_tmp && std::fs::symlink_metadata(&target).is_err() {
            let _ = std::fs::rename(&path, &target);
        } else {
            let _ = std::fs::remove_file(&path);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(tag: &str) -> PathBuf {
        crate::error::test_scratch(&format!("outputs-{tag}"))
    }

    /// Every entry under a folder (files and folders), relative, sorted.
    fn tree(d: &Path) -> Vec<String> {
        fn walk(base: &Path, d: &Path, out: &mut Vec<String>) {
            for e in std::fs::read_dir(d).unwrap().flatten() {
                let p = e.path();
                out.push(p.strip_prefix(base).unwrap().display().to_string());
                if p.is_dir() {
                    walk(base, &p, out);
                }
            }
        }
        let mut v = Vec::new();
        walk(d, d, &mut v);
        v.sort();
        v
    }

    fn read(p: &Path) -> String {
        std::fs::read_to_string(p).unwrap()
    }

    /// A pid that no process has: one above the largest running one (read from /proc).
    fn dead_pid() -> u32 {
        let top = std::fs::read_dir("/proc")
            .unwrap()
            .flatten()
            .filter_map(|e| e.file_name().to_string_lossy().parse::<u32>().ok())
            .max()
            .unwrap();
        let mut p = top + 1;
        while Path::new("/proc").join(p.to_string()).exists() {
            p += 1;
        }
        p
    }

    #[test]
    fn a_set_is_written_and_replaces_earlier_files_leaving_no_temporary() {
        let d = scratch("ok");
        std::fs::write(d.join("a.tsv"), "old a\n").unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.add(d.join("reports/b.txt"), "new b\n");
        o.commit().unwrap();
        assert_eq!(read(&d.join("a.tsv")), "new a\n");
        assert_eq!(read(&d.join("reports/b.txt")), "new b\n");
        assert_eq!(tree(&d), ["a.tsv", "reports", "reports/b.txt"]);
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_staging_failure_writes_none_and_names_the_file() {
        let d = scratch("staging");
        std::fs::write(d.join("a.tsv"), "old a\n").unwrap();
        // A file where the second output's folder must be: its folder cannot be made.
        std::fs::write(d.join("reports"), "a file\n").unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.add(d.join("new/deeper/c.txt"), "new c\n");
        o.add(d.join("reports/b.txt"), "new b\n");
        let e = o.commit().unwrap_err().0;
        let b = d.join("reports/b.txt").display().to_string();
        assert!(
            e.starts_with(&format!("{b}: cannot make its folder")),
            "{e}"
        );
        assert!(
            e.contains("none of the 3 outputs of this command was written"),
            "{e}"
        );
        assert!(e.contains(&d.join("a.tsv").display().to_string()), "{e}");
        assert_eq!(read(&d.join("a.tsv")), "old a\n");
        // No temporary, and the folders made for the second output are gone again.
        assert_eq!(tree(&d), ["a.tsv", "reports"]);
        // A write that fails: a folder stands where the second output's temporary goes.
        let pid = std::process::id();
        std::fs::create_dir_all(d.join(format!("w/.savt-tmp-{pid}-b.txt"))).unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.add(d.join("w/b.txt"), "new b\n");
        let e = o.commit().unwrap_err().0;
        assert!(
            e.starts_with(&format!("{}: cannot write: ", d.join("w/b.txt").display())),
            "{e}"
        );
        assert!(
            e.contains("none of the 2 outputs of this command was written"),
            "{e}"
        );
        assert_eq!(read(&d.join("a.tsv")), "old a\n");
        assert_eq!(
            tree(&d),
            ["a.tsv", "reports", "w", &format!("w/.savt-tmp-{pid}-b.txt")]
        );
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_target_that_is_a_folder_is_refused_before_any_rename() {
        let d = scratch("folder");
        std::fs::write(d.join("a.tsv"), "old a\n").unwrap();
        std::fs::create_dir_all(d.join("b.txt")).unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.add(d.join("b.txt"), "new b\n");
        let e = o.commit().unwrap_err().0;
        assert!(
            e.starts_with(&format!(
                "{}: cannot be written: it is a folder",
                d.join("b.txt").display()
            )),
            "{e}"
        );
        assert!(e.contains("none of the 2 outputs"), "{e}");
        assert_eq!(read(&d.join("a.tsv")), "old a\n");
        assert_eq!(tree(&d), ["a.tsv", "b.txt"]);
        // The same check before any work.
        let e = check_targets(&[d.join("a.tsv"), d.join("b.txt")])
            .unwrap_err()
            .0;
        assert!(
            e.contains("b.txt: cannot be written: it is a folder"),
            "{e}"
        );
        let e = check_targets(&[d.join("a.tsv/under.txt")]).unwrap_err().0;
        assert!(
            e.contains(&format!("{} is not a folder", d.join("a.tsv").display())),
            "{e}"
        );
        check_targets(&[d.join("a.tsv"), d.join("not/yet/made.txt")]).unwrap();
        assert_eq!(tree(&d), ["a.tsv", "b.txt"], "the check makes nothing");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_rename_failing_part_way_restores_the_earlier_files() {
        let d = scratch("partway");
        std::fs::write(d.join("a.tsv"), "old a\n").unwrap();
        std::fs::create_dir_all(d.join("reports")).unwrap();
        std::fs::write(d.join("reports/b.txt"), "old b\n").unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.add(d.join("new.tsv"), "new n\n");
        o.add(d.join("reports/b.txt"), "new b\n");
        o.add(d.join("runs/r/a.tsv"), "new a\n");
        // Before the third rename its temporary disappears: the rename into place fails after
        // two targets (one replaced, one new) are in place and the third was kept aside.
        let mut seen = Vec::new();
        let e = o
            .commit_with(&mut |i, tmp, target| {
                seen.push((i, tmp.to_path_buf(), target.to_path_buf()));
                if i == 2 {
                    assert_eq!(read(&d.join("a.tsv")), "new a\n");
                    assert_eq!(read(&d.join("new.tsv")), "new n\n");
                    std::fs::remove_file(tmp).unwrap();
                }
            })
            .unwrap_err()
            .0;
        assert_eq!(seen.len(), 3, "no rename after the failing one");
        let b = d.join("reports/b.txt").display().to_string();
        assert!(
            e.starts_with(&format!("{b}: cannot rename into place")),
            "{e}"
        );
        assert!(
            e.contains("not written: ")
                && e.contains(&d.join("runs/r/a.tsv").display().to_string()),
            "{e}"
        );
        assert!(e.ends_with("the earlier outputs were restored"), "{e}");
        assert_eq!(read(&d.join("a.tsv")), "old a\n");
        assert_eq!(read(&d.join("reports/b.txt")), "old b\n");
        // The new file is removed again, the temporaries and backups are gone, and so is the
        // folder made for the last output.
        assert_eq!(tree(&d), ["a.tsv", "reports", "reports/b.txt"]);
        // The temporaries were beside their targets and named with the prefix and the pid.
        let pid = std::process::id();
        assert_eq!(seen[0].1, d.join(format!(".savt-tmp-{pid}-a.tsv")));
        assert_eq!(seen[2].1, d.join(format!("reports/.savt-tmp-{pid}-b.txt")));
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn stale_temporaries_of_dead_processes_go_and_live_ones_stay() {
        let d = scratch("stale");
        let dead = dead_pid();
        let live = 1; // init is always running
        std::fs::write(d.join("a.tsv"), "old a\n").unwrap();
        std::fs::write(d.join(format!(".savt-tmp-{dead}-a.tsv")), "half\n").unwrap();
        std::fs::write(d.join(format!(".savt-old-{dead}-a.tsv")), "older a\n").unwrap();
        // A backup whose target is missing: its process was killed between the two renames.
        std::fs::write(d.join(format!(".savt-old-{dead}-c.tsv")), "old c\n").unwrap();
        std::fs::write(d.join(format!(".savt-tmp-{live}-a.tsv")), "another's\n").unwrap();
        std::fs::write(d.join(format!(".savt-old-{live}-b.tsv")), "another's\n").unwrap();
        std::fs::write(d.join(".savt-tmp-notapid-a.tsv"), "not ours\n").unwrap();
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "new a\n");
        o.commit().unwrap();
        assert_eq!(read(&d.join("a.tsv")), "new a\n");
        assert_eq!(
            read(&d.join("c.tsv")),
            "old c\n",
            "the orphaned backup is put back"
        );
        assert_eq!(
            tree(&d),
            [
                ".savt-old-1-b.tsv".to_string(),
                ".savt-tmp-1-a.tsv".to_string(),
                ".savt-tmp-notapid-a.tsv".to_string(),
                "a.tsv".to_string(),
                "c.tsv".to_string()
            ]
        );
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_later_output_to_the_same_path_takes_the_place_of_the_first() {
        let d = scratch("same");
        let mut o = Outputs::new();
        o.add(d.join("a.tsv"), "first\n");
        o.add(d.join("a.tsv"), "second\n");
        assert_eq!(o.targets().len(), 1);
        o.commit().unwrap();
        assert_eq!(read(&d.join("a.tsv")), "second\n");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
