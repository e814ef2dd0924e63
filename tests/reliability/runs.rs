//! Rows of the table of bad input and faults: runs and the cache (the specification, section
//! 2.5: a failed or non-converging run stops with an error naming the run, and what was
//! already written stays intact; section 2.2: a cached result is never partial).
//!
//! - A cell deck that does not converge (a negative resistor from Y to VPWR in a copy of the
//!   netlist) stops at its bound on time points, with the error naming the run.
//! - A cache entry whose files changed after it was made (currents x 0.9 in `idvg.dat`, time x
//!   1.1 in `tran.dat`), or that has no completion mark, is said and made again; the curves and
//!   the library come out as before. Temporary folders of killed runs are removed.
//! - SIGINT to savt stops its ngspice children, leaves no partial cache entry or output, and
//!   prints one line.
//!
//! The rows that savt mends (a changed entry, a missing mark, a stray temporary) end with
//! exit 0 and are judged here rather than by `super::check`; the others go through it.
#[allow(unused_imports)]
use super::*;
use std::process::{Command, Stdio};

/// (kind, command) of every row in this file.
pub const ROWS: &[(&str, &str)] = &[
    ("a cell deck that does not converge", "hot"),
    ("a cached curve file changed after it was made", "sweep"),
    ("a cached waveform file changed after it was made", "hot"),
    ("a cache entry without its completion mark", "sweep"),
    ("temporary cache folders of killed runs", "sweep"),
    ("an interrupt (SIGINT) while ngspice runs", "sweep"),
    ("an interrupt (SIGINT) while ngspice runs", "extract"),
    ("an interrupt (SIGINT) while ngspice runs", "hot"),
];


/// nand3_1 of the kit's hd netlist with `R9 Y VPWR -10` added: ngspice takes ever smaller
/// steps at one time point (about 5.3e-10 s into the second point of the first stage) and,
/// unbounded, never ends.
fn negative_resistor_netlist(s: &Scratch) -> PathBuf {
    let text = std::fs::read_to_string(hd_netlist()).unwrap();
    let start = text.find(".subckt sky130_fd_sc_hd__nand3_1 ").expect("nand3_1 in the kit's netlist");
    let end = start + text[start..].find(".ends").unwrap();
    let sub = &text[start..end];
    assert!(sub.contains("\nX5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt"), "{sub}");
    s.write("negr.spice", format!("{sub}R9 Y VPWR -10\n.ends\n").as_bytes())
}

#[test]
fn a_cell_deck_that_does_not_converge_stops_at_its_bound_naming_the_run() {
    let s = Scratch::new("rel-runs-negr");
    let n = negative_resistor_netlist(&s);
    let text = check(
        "hot, a deck that does not converge",
        &s,
        &["--hd-netlist", n.to_str().unwrap(), "hot", "--corner", "hot150", "--out", "lib"],
        &[],
        Expect {
            code: 2,
            says: &[
                "run tran-hd__nand3_1-hot150-plain-s1-a0-g",
                "ngspice stopped at the deck's bound on time points, so the circuit does not converge there",
                "time points (see ",
                "/ngspice.out)",
            ],
        },
    );
    // The run folder it names holds the deck and its log.
    let line = text.lines().find(|l| l.starts_with("savt: error:")).unwrap();
    let dir = line.split(" (").nth(1).unwrap().split(')').next().unwrap();
    let dir = s.path(dir);
    assert!(dir.join("deck.sp").is_file() && dir.join("ngspice.out").is_file(), "{}", dir.display());
}

/// Multiplies one column of every data row of a wrdata file by `f` (header lines kept).
fn scale_column(p: &Path, col: usize, f: f64) {
    let text = std::fs::read_to_string(p).unwrap();
    let mut out = String::new();
    let mut changed = 0;
    for l in text.lines() {
        let mut w: Vec<String> = l.split_whitespace().map(String::from).collect();
        if let Some(x) = w.get(col).and_then(|v| v.parse::<f64>().ok()) {
            w[col] = format!("{:.15e}", x * f);
            changed += 1;
        }
        out.push_str(&w.join(" "));
        out.push('\n');
    }
    assert!(changed > 10, "{}: {changed} rows", p.display());
    std::fs::write(p, out).unwrap();
}

/// The cache entries (folders) of a scratch work folder holding a file of this name.
fn entries_with(s: &Scratch, file: &str) -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(s.path("work/cache"))
        .unwrap()
        .flatten()
        .map(|e| e.path())
        .filter(|p| p.join(file).is_file() && !p.file_name().unwrap().to_string_lossy().starts_with('.'))
        .collect();
    v.sort();
    v
}

fn ok(name: &str, out: &std::process::Output) -> String {
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{name}: failed:\n{text}");
    text
}

/// Sweeps nand3_1 and its twin once; returns the entries and their `idvg.dat` bytes.
fn swept(s: &Scratch) -> Vec<(PathBuf, Vec<u8>)> {
    ok("first sweep", &savt(s, &["sweep", "--cells", &spine()], &[]));
    let e = entries_with(s, "idvg.dat");
    assert!(e.len() >= 4, "{} entries", e.len());
    e.into_iter().map(|p| {
        let b = std::fs::read(p.join("idvg.dat")).unwrap();
        (p, b)
    }).collect()
}

#[test]
fn a_changed_curve_file_is_said_and_made_again() {
    let s = Scratch::new("rel-runs-idvg");
    let first = swept(&s);
    let (entry, bytes) = &first[0];
    // Currents x 0.9 (column 2 of idvg.dat: v(g) i(vd) v(tsense) v(d)).
    scale_column(&entry.join("idvg.dat"), 1, 0.9);
    let text = ok("second sweep", &savt(&s, &["sweep", "--cells", &spine()], &[]));
    let said = format!(
        "savt: cache entry {}: idvg.dat does not match the digest in its completion mark (changed after it was made); running deck ",
        Path::new("work/cache").join(entry.file_name().unwrap()).display()
    );
    assert!(text.contains(&said), "not said:\n{said}\n{text}");
    assert_eq!(text.matches("does not match the digest").count(), 1, "{text}");
    for (p, b) in &first {
        assert_eq!(&std::fs::read(p.join("idvg.dat")).unwrap(), b, "{} differs from the first run", p.display());
    }
    assert_eq!(&std::fs::read(entry.join("idvg.dat")).unwrap(), bytes);
}

#[test]
fn an_entry_without_its_mark_is_replaced() {
    let s = Scratch::new("rel-runs-nomark");
    let first = swept(&s);
    let (entry, _) = &first[1];
    std::fs::remove_file(entry.join("ok")).unwrap();
    let text = ok("second sweep", &savt(&s, &["sweep", "--cells", &spine()], &[]));
    assert!(
        text.contains(&format!(
            "savt: cache entry {}: has no completion mark 'ok' (a run stopped while it was made); running deck ",
            Path::new("work/cache").join(entry.file_name().unwrap()).display()
        )),
        "{text}"
    );
    assert!(entry.join("ok").is_file());
    for (p, b) in &first {
        assert_eq!(&std::fs::read(p.join("idvg.dat")).unwrap(), b, "{}", p.display());
    }
    // A third run takes every entry from the cache and says nothing about it.
    let text = ok("third sweep", &savt(&s, &["sweep", "--cells", &spine()], &[]));
    assert!(!text.contains("cache entry"), "{text}");
}

#[test]
fn temporary_folders_of_killed_runs_are_removed() {
    let s = Scratch::new("rel-runs-stray");
    let mut c = Command::new("true").spawn().unwrap();
    let dead = c.id();
    c.wait().unwrap();
    let names = [format!(".tmp-{dead}-0-0123abcd"), format!(".aside-{dead}-0-0123abcd")];
    for n in &names {
        s.write(&format!("work/cache/{n}/idvg.dat"), b"part of a run that was killed\n");
    }
    let text = ok("sweep", &savt(&s, &["sweep", "--cells", &spine()], &[]));
    assert!(text.contains("removed 2 temporary folder(s) of runs that were killed"), "{text}");
    for n in &names {
        assert!(!s.path(&format!("work/cache/{n}")).exists(), "{n} is still there");
    }
}

/// A normal `hot` run stays within its bound on time points; a `tran.dat` changed after it was
/// cached (time x 1.1) is said and made again, and the library comes out as before.
#[test]
fn a_normal_run_stays_within_its_bound_and_a_changed_waveform_is_made_again() {
    let s = Scratch::new("rel-runs-tran");
    let args = ["hot", "--corner", "hot150", "--out", "lib"];
    let text = ok("first hot", &savt(&s, &args, &[]));
    let line = text.lines().find(|l| l.starts_with("savt: time points: the most any transient of")).expect(&text);
    let nums: Vec<usize> = line
        .split(|c: char| !c.is_ascii_digit())
        .filter(|w| !w.is_empty())
        .map(|w| w.parse().unwrap())
        .collect();
    // "... nand3_1 took is N of its deck's bound of B (P %, ..."
    let (n, b) = (nums[2], nums[3]);
    assert!(n > 0 && n < b, "{line}");
    let lib = "lib/hot150/plain/sky130_fd_sc_hd__nand3_1.lib";
    let first = std::fs::read_to_string(s.path(lib)).unwrap();
    let entries = entries_with(&s, "tran.dat");
    assert!(!entries.is_empty());
    let entry = &entries[0];
    scale_column(&entry.join("tran.dat"), 0, 1.1);
    let text = ok("second hot", &savt(&s, &args, &[]));
    assert!(
        text.contains(&format!(
            "savt: cache entry {}: tran.dat does not match the digest in its completion mark (changed after it was made); running deck tran-hd__nand3_1-hot150-plain-",
            Path::new("work/cache").join(entry.file_name().unwrap()).display()
        )),
        "{text}"
    );
    let second = std::fs::read_to_string(s.path(lib)).unwrap();
    // The same tables; only the note's run names differ.
    let tables = |t: &str| t.lines().filter(|l| !l.contains("run hot-") && !l.contains("run(s)")).collect::<Vec<_>>().join("\n");
    assert_eq!(tables(&first), tables(&second));
}

unsafe extern "C" {
    fn kill(pid: i32, sig: i32) -> i32;
}

/// Processes whose parent is `ppid` and whose name is `ngspice`.
fn ngspice_children(ppid: u32) -> Vec<u32> {
    let mut v = Vec::new();
    for e in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = e.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(e.path().join("stat")) else { continue };
        let (Some(open), Some(close)) = (stat.find('('), stat.rfind(')')) else { continue };
        let comm = &stat[open + 1..close];
        let rest: Vec<&str> = stat[close + 1..].split_whitespace().collect();
        if comm == "ngspice" && rest.get(1).and_then(|p| p.parse::<u32>().ok()) == Some(ppid) {
            v.push(pid);
        }
    }
    v
}

/// Processes running in a folder under `dir`.
fn running_under(dir: &Path) -> Vec<u32> {
    let mut v = Vec::new();
    for e in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = e.file_name().to_string_lossy().parse::<u32>() else { continue };
        if let Ok(cwd) = std::fs::read_link(e.path().join("cwd")) {
            if cwd.starts_with(dir) {
                v.push(pid);
            }
        }
    }
    v
}

/// Starts savt, waits (by a count of polls) until it runs ngspice, sends SIGINT and judges.
fn interrupt(name: &str, args: &[&str]) {
    let s = Scratch::new(name);
    s.plant_earlier_outputs();
    let before = s.snapshot();
    let mut child = Command::new(env!("CARGO_BIN_EXE_savt"))
        .current_dir(&s.dir)
        .arg("--work")
        .arg("work")
        .args(args)
        .env("SAVT_JOBS", "2")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let pid = child.id();
    let mut kids = Vec::new();
    for _ in 0..20_000 {
        kids = ngspice_children(pid);
        if !kids.is_empty() || child.try_wait().unwrap().is_some() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(5));
    }
    assert!(!kids.is_empty(), "{name}: savt ran no ngspice");
    // SAFETY: a signal to the child this test started.
    assert_eq!(unsafe { kill(pid as i32, 2) }, 0);
    let out = child.wait_with_output().unwrap();
    let err = String::from_utf8_lossy(&out.stderr).into_owned();
    assert_eq!(out.status.code(), Some(130), "{name}: exit {:?}:\n{err}", out.status.code());
    let lines: Vec<&str> = err.lines().filter(|l| l.starts_with("savt: interrupted")).collect();
    assert_eq!(lines.len(), 1, "{name}:\n{err}");
    assert!(lines[0].contains("ngspice run(s) stopped; no cache entry and no output written"), "{err}");
    assert!(!err.contains("savt: error"), "{name}:\n{err}");
    for k in &kids {
        assert!(!Path::new("/proc").join(k.to_string()).exists(), "{name}: ngspice {k} still runs");
    }
    assert!(running_under(&s.dir).is_empty(), "{name}: processes left in {}", s.dir.display());
    // No partial cache entry: every entry has its mark, and no temporary is left.
    if let Ok(rd) = std::fs::read_dir(s.path("work/cache")) {
        for e in rd.flatten() {
            let n = e.file_name().to_string_lossy().into_owned();
            assert!(!n.starts_with('.'), "{name}: {n} left in the cache");
            assert!(e.path().join("ok").is_file(), "{name}: entry {n} has no mark");
        }
    }
    let after = s.snapshot();
    assert_eq!(before, after, "{name}: files outside the run folders and the cache changed");
}

#[test]
fn an_interrupt_during_a_sweep_stops_ngspice_and_writes_nothing() {
    interrupt("rel-runs-int-sweep", &["sweep", "--cells", &spine()]);
}

#[test]
fn an_interrupt_during_extract_stops_ngspice_and_writes_nothing() {
    interrupt("rel-runs-int-extract", &["extract", "--methods", "yfunc", "--cells", &spine()]);
}

#[test]
fn an_interrupt_during_hot_stops_ngspice_and_writes_nothing() {
    interrupt("rel-runs-int-hot", &["hot", "--corner", "hot150", "--out", "lib"]);
}
