//! The table of bad input and faults (the specification, section 2.5): each row is one kind of
//! bad input or fault, for one command it applies to. Every row runs savt as a user would, in a
//! scratch folder under `work/tests/`, on top of earlier outputs already in place, and checks:
//! - the exit code is savt's error code (2), or 130 for an interrupt;
//! - the message holds what the row expects (the file and line, or the run, or the reason);
//! - every file that was there before the command is byte-for-byte unchanged;
//! - nothing new is left outside the run folders and the cache, and no run folder is left
//!   empty.
//!
//! A fault savt mends itself (a cache entry changed after it was made, one without its mark, a
//! killed run's temporary folder) ends with exit 0: its row checks that savt said so and that
//! the result is the one an untouched run gives. An interrupt ends with 130 and one line.
//!
//! The rows are kept in `tests/reliability/*.rs` by the stage they concern (inputs, outputs,
//! runs); `kinds_are_counted_in_the_readme` counts them and compares with the README.
#![allow(dead_code)]
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

#[path = "common/text.rs"]
mod text;
#[path = "reliability/inputs.rs"]
mod inputs;
#[path = "reliability/outputs.rs"]
mod outputs;
#[path = "reliability/runs.rs"]
mod runs;

/// One kind of bad input or fault, run through one command.
pub struct Row {
    /// The kind, as the README's reliability section counts it (several rows may share one
    /// kind when it applies to several commands).
    pub kind: &'static str,
    /// The savt command it is given to (`devices`, `sweep`, `extract`, `hot`).
    pub command: &'static str,
}

/// A scratch folder for one row: `work/tests/<name>-<pid>` under the crate.
pub struct Scratch {
    pub dir: PathBuf,
}

impl Scratch {
    pub fn new(name: &str) -> Scratch {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("work/tests")
            .join(format!("{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        Scratch { dir }
    }
    pub fn path(&self, rel: &str) -> PathBuf {
        self.dir.join(rel)
    }
    /// Writes a file (and its folders) in the scratch folder; returns its path.
    pub fn write(&self, rel: &str, bytes: &[u8]) -> PathBuf {
        let p = self.dir.join(rel);
        std::fs::create_dir_all(p.parent().unwrap()).unwrap();
        std::fs::write(&p, bytes).unwrap();
        p
    }
    /// Plants earlier outputs at every place a command writes (work folder `work/`, library
    /// folder `lib/`), each with its own text, so that a command that overwrote or removed one
    /// is caught.
    pub fn plant_earlier_outputs(&self) {
        for rel in EARLIER_OUTPUTS {
            self.write(rel, format!("earlier output {rel}\n").as_bytes());
        }
    }
    /// Every file under the scratch folder with its bytes, but the run folders and the cache.
    pub fn snapshot(&self) -> BTreeMap<PathBuf, Vec<u8>> {
        let mut m = BTreeMap::new();
        walk(&self.dir, &mut |p| {
            let rel = p.strip_prefix(&self.dir).unwrap().to_path_buf();
            if !rel.starts_with("work/runs") && !rel.starts_with("work/cache") {
                m.insert(rel, std::fs::read(p).unwrap());
            }
        });
        m
    }
}

/// The places the commands write their outputs, relative to a scratch folder whose work folder
/// is `work/` and library folder `lib/`.
pub const EARLIER_OUTPUTS: [&str; 6] = [
    "work/devices.tsv",
    "work/yfunc.tsv",
    "work/reports/device-report.txt",
    "lib/hot150/plain/sky130_fd_sc_hd__nand3_1.lib",
    "lib/hot150/plain/sky130_fd_sc_hd__nand3_1.tsv",
    "lib/tt100/plain/sky130_fd_sc_hd__nand3_1.lib",
];

/// Calls `f` on every file under `dir`. Symbolic links are not followed: a row's kit folder
/// links to the real kit's folders (`$PDK_ROOT/sky130A/libs.tech`, ...), which are not the
/// command's to write and would make every snapshot read the whole kit.
pub fn walk(dir: &Path, f: &mut dyn FnMut(&Path)) {
    let Ok(rd) = std::fs::read_dir(dir) else { return };
    for e in rd.flatten() {
        let p = e.path();
        let Ok(t) = e.file_type() else { continue };
        if t.is_symlink() {
            continue;
        }
        if t.is_dir() {
            walk(&p, f);
        } else {
            f(&p);
        }
    }
}

/// Runs savt in the scratch folder with `--work work` and the given arguments and environment
/// (`SAVT_JOBS` is 2 unless the row sets it).
pub fn savt(s: &Scratch, args: &[&str], env: &[(&str, &str)]) -> Output {
    let mut c = Command::new(env!("CARGO_BIN_EXE_savt"));
    c.current_dir(&s.dir).arg("--work").arg("work").args(args);
    c.env("SAVT_JOBS", "2");
    for (k, v) in env {
        c.env(k, v);
    }
    c.output().unwrap()
}

/// What a row expects of a failed command.
pub struct Expect<'a> {
    /// The exit code (2 for an error, 130 for an interrupt).
    pub code: i32,
    /// Pieces the error message must hold, each one (file and line, the run, the reason).
    pub says: &'a [&'a str],
}

/// Runs a row: plants earlier outputs, snapshots, runs savt, and judges the result. Returns
/// the standard error text for further checks.
pub fn check(name: &str, s: &Scratch, args: &[&str], env: &[(&str, &str)], want: Expect) -> String {
    s.plant_earlier_outputs();
    let before = s.snapshot();
    let runs_before = run_folders(s);
    let out = savt(s, args, env);
    let err = String::from_utf8_lossy(&out.stderr).into_owned();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), err);
    assert_eq!(
        out.status.code(),
        Some(want.code),
        "{name}: exit code {:?}, not {}; output:\n{text}",
        out.status.code(),
        want.code
    );
    for piece in want.says {
        assert!(text.contains(piece), "{name}: the message does not say '{piece}':\n{text}");
    }
    let line = err.lines().find(|l| l.starts_with("savt: error:") || l.starts_with("savt: interrupted"));
    assert!(line.is_some(), "{name}: no 'savt: error:' line:\n{text}");
    assert!(
        line.unwrap().len() <= 2000,
        "{name}: the error line is {} characters long",
        line.unwrap().len()
    );
    let after = s.snapshot();
    for (p, bytes) in &before {
        match after.get(p) {
            Some(b) if b == bytes => {}
            Some(_) => panic!("{name}: {} was changed by a failed command", p.display()),
            None => panic!("{name}: {} was removed by a failed command", p.display()),
        }
    }
    for p in after.keys() {
        assert!(before.contains_key(p), "{name}: a failed command left {}", p.display());
    }
    for r in run_folders(s) {
        if !runs_before.contains(&r) {
            let mut files = 0;
            walk(&r, &mut |_| files += 1);
            assert!(files > 0, "{name}: a failed command left the empty run folder {}", r.display());
        }
    }
    text
}

/// The run folders under the scratch work folder.
pub fn run_folders(s: &Scratch) -> Vec<PathBuf> {
    let Ok(rd) = std::fs::read_dir(s.path("work/runs")) else { return Vec::new() };
    rd.flatten().map(|e| e.path()).collect()
}

/// The cell list of nand3_1 and its hdll twin (`lists/spine.txt`), by absolute path: savt
/// runs in the scratch folder.
pub fn spine() -> String {
    format!("{}/lists/spine.txt", env!("CARGO_MANIFEST_DIR"))
}

/// The kit's folder and files, from `$PDK_ROOT`.
pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"))
}
pub fn hd_netlist() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

/// Every row of the table.
pub fn rows() -> Vec<Row> {
    let mut v = Vec::new();
    v.extend(inputs::ROWS.iter().map(|&(kind, command)| Row { kind, command }));
    v.extend(outputs::ROWS.iter().map(|&(kind, command)| Row { kind, command }));
    v.extend(runs::ROWS.iter().map(|&(kind, command)| Row { kind, command }));
    v
}

/// The README's reliability section names the count of kinds in the table.
#[test]
fn kinds_are_counted_in_the_readme() {
    let rows = rows();
    let mut kinds: Vec<&str> = rows.iter().map(|r| r.kind).collect();
    kinds.sort();
    kinds.dedup();
    let readme = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
    let want = format!("{} kinds of bad input and fault", kinds.len());
    assert!(readme.contains(&want), "README.md does not say '{want}' (rows: {})", rows.len());
    for r in &rows {
        assert!(
            ["devices", "sweep", "extract", "hot", "any"].contains(&r.command),
            "row {}: unknown command {}",
            r.kind,
            r.command
        );
    }
}
