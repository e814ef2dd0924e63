//! `savt devices` through the built binary: the listing of lists/twins.txt against a count made
//! here by plain line scanning of the kit's files (no savt code), garbled netlist lines in
//! changed copies of the kit's netlists, an unknown cell, a removed netlist, a wrong kit name.
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set: the kit is needed"))
}
fn hd_file() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}
fn hdll_file() -> PathBuf {
    pdk_root().join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
}
fn repo() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}
fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn savt(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_savt"))
        .args(args)
        .current_dir(repo())
        .output()
        .expect("cannot start savt")
}
fn text(o: &Output) -> (String, String) {
    (
        String::from_utf8_lossy(&o.stdout).into_owned(),
        String::from_utf8_lossy(&o.stderr).into_owned(),
    )
}

// ---- the independent count -------------------------------------------------------------

/// The logical lines (continuations joined) between `.subckt <cell>` and the next `.ends`.
fn cell_body(file_text: &str, cell: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in file_text.lines() {
        let l = raw.trim();
        let lower = l.to_lowercase();
        if !inside {
            if lower.starts_with(".subckt ") && l.split_whitespace().nth(1) == Some(cell) {
                inside = true;
                out.push(l.to_string());
            }
            continue;
        }
        if lower.starts_with(".ends") {
            out.remove(0);
            return out;
        }
        if l.is_empty() || l.starts_with('*') {
            continue;
        }
        match l.strip_prefix('+') {
            Some(rest) => {
                let last = out.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest);
            }
            None => out.push(l.to_string()),
        }
    }
    panic!("cell {cell} not found, or has no .ends");
}

fn value_of<'a>(line: &'a str, key: &str) -> Option<&'a str> {
    line.split_whitespace()
        .find_map(|w| w.strip_prefix(key).and_then(|r| r.strip_prefix('=')))
}

/// (short model, W nm, L nm, m) of each transistor of an hd cell: `X` lines with a
/// `sky130_fd_pr__...fet...` word; sizes are written with a `u` suffix under the models'
/// scale of 1 um, so `650000u` is 0.65 um, i.e. 650 nm: the number times 1e-3.
fn hd_devices(file_text: &str, cell: &str) -> Vec<(String, i64, i64, u32)> {
    let mut v = Vec::new();
    for l in cell_body(file_text, cell) {
        if !l.starts_with('X') {
            continue;
        }
        let Some(model) = l
            .split_whitespace()
            .find(|w| w.starts_with("sky130_fd_pr__") && w.contains("fet"))
        else {
            continue;
        };
        let nm = |key: &str| -> i64 {
            let s = value_of(&l, key).unwrap_or_else(|| panic!("no {key}= in {l}"));
            let n: f64 = s
                .strip_suffix('u')
                .unwrap_or_else(|| panic!("{s} has no u"))
                .parse()
                .unwrap();
            (n * 1e-3).round() as i64
        };
        let m = value_of(&l, "m").map(|s| s.parse().unwrap()).unwrap_or(1);
        v.push((
            model.trim_start_matches("sky130_fd_pr__").to_string(),
            nm("w"),
            nm("l"),
            m,
        ));
    }
    v
}

/// The same for an hdll cell: `M` lines, the model is the sixth word, sizes bare microns.
fn hdll_devices(file_text: &str, cell: &str) -> Vec<(String, i64, i64, u32)> {
    let mut v = Vec::new();
    for l in cell_body(file_text, cell) {
        if !l.starts_with('M') {
            continue;
        }
        let model = l.split_whitespace().nth(5).unwrap().to_string();
        let nm = |key: &str| -> i64 {
            let n: f64 = value_of(&l, key)
                .unwrap_or_else(|| panic!("no {key}= in {l}"))
                .parse()
                .unwrap();
            (n * 1e3).round() as i64
        };
        let m = value_of(&l, "m").map(|s| s.parse().unwrap()).unwrap_or(1);
        v.push((model, nm("w"), nm("l"), m));
    }
    v
}

type Listing = BTreeMap<(String, i64, i64, u32), (Vec<String>, Vec<String>)>;

fn short(cell: &str) -> String {
    cell.rsplit("__").next().unwrap().to_string()
}

fn independent_listing(list: &Path) -> Listing {
    let hd = std::fs::read_to_string(hd_file()).unwrap();
    let hdll = std::fs::read_to_string(hdll_file()).unwrap();
    let mut out = Listing::new();
    for line in std::fs::read_to_string(list).unwrap().lines() {
        let body = line.split('#').next().unwrap().trim();
        if body.is_empty() {
            continue;
        }
        let w: Vec<&str> = body.split_whitespace().collect();
        for d in hd_devices(&hd, w[0]) {
            let e = out.entry(d).or_default();
            if !e.0.contains(&short(w[0])) {
                e.0.push(short(w[0]));
            }
        }
        for d in hdll_devices(&hdll, w[1]) {
            let e = out.entry(d).or_default();
            if !e.1.contains(&short(w[1])) {
                e.1.push(short(w[1]));
            }
        }
    }
    out
}

fn tsv_listing(tsv: &str) -> Listing {
    let mut lines = tsv.lines();
    assert_eq!(
        lines.next().unwrap(),
        "model\tw_um\tl_um\tm\tpolarity\thd_cells\thdll_cells"
    );
    let mut out = Listing::new();
    for l in lines {
        let c: Vec<&str> = l.split('\t').collect();
        assert_eq!(c.len(), 7, "{l}");
        let model = c[0].strip_prefix("sky130_fd_pr__").unwrap().to_string();
        assert_eq!(c[4], if model.contains("pfet") { "p" } else { "n" }, "{l}");
        let nm = |s: &str| (s.parse::<f64>().unwrap() * 1e3).round() as i64;
        let cells = |s: &str| -> Vec<String> {
            if s == "-" {
                vec![]
            } else {
                s.split(',').map(str::to_string).collect()
            }
        };
        let key = (model, nm(c[1]), nm(c[2]), c[3].parse().unwrap());
        assert!(
            out.insert(key, (cells(c[5]), cells(c[6]))).is_none(),
            "row twice: {l}"
        );
    }
    out
}

#[test]
fn twins_listing_matches_an_independent_count() {
    let work = scratch("devices-twins");
    let list = repo().join("lists/twins.txt");
    let o = savt(&[
        "--work",
        work.to_str().unwrap(),
        "devices",
        "--cells",
        list.to_str().unwrap(),
    ]);
    let (out, err) = text(&o);
    assert!(o.status.success(), "savt failed: {err}");
    let tsv = std::fs::read_to_string(work.join("devices.tsv")).unwrap();
    // The run folder named on stdout holds the same table.
    let runs: Vec<PathBuf> = std::fs::read_dir(work.join("runs"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .collect();
    assert_eq!(runs.len(), 1);
    assert!(
        out.contains(&runs[0].display().to_string()),
        "stdout does not name the run folder:\n{out}"
    );
    assert_eq!(
        std::fs::read_to_string(runs[0].join("devices.tsv")).unwrap(),
        tsv
    );

    let got = tsv_listing(&tsv);
    let want = independent_listing(&list);
    assert_eq!(got, want);
    // Seven cells and seven twins, each holding at least one device.
    let mut hd_cells: Vec<&String> = want.values().flat_map(|v| &v.0).collect();
    hd_cells.sort();
    hd_cells.dedup();
    assert_eq!(hd_cells.len(), 7);
    let mut hdll_cells: Vec<&String> = want.values().flat_map(|v| &v.1).collect();
    hdll_cells.sort();
    hdll_cells.dedup();
    assert_eq!(hdll_cells.len(), 7);
    // The facts note counts 8 distinct (model, W, L) in the seven cells and twins.
    let mut wl: Vec<_> = got.keys().map(|(m, w, l, _)| (m.clone(), *w, *l)).collect();
    wl.dedup();
    assert_eq!(wl.len(), 8);
    assert!(
        out.contains("nfet_01v8") && out.contains("hdll twins"),
        "{out}"
    );
}

// ---- bad input ---------------------------------------------------------------------------

/// The 1-based number of the first line of `text` at or after the `.subckt <cell>` line that
/// starts with `start`.
fn line_in_cell(text: &str, cell: &str, start: &str) -> usize {
    let lines: Vec<&str> = text.lines().collect();
    let head = lines
        .iter()
        .position(|l| {
            l.to_lowercase().starts_with(".subckt ") && l.split_whitespace().nth(1) == Some(cell)
        })
        .unwrap();
    head + 1
        + lines[head..]
            .iter()
            .position(|l| l.starts_with(start))
            .unwrap()
}

/// A copy of `text` with line `n` (1-based) passed through `f`.
fn change_line(text: &str, n: usize, f: impl Fn(&str) -> String) -> String {
    let mut out = String::new();
    for (i, l) in text.lines().enumerate() {
        out.push_str(&if i + 1 == n { f(l) } else { l.to_string() });
        out.push('\n');
    }
    out
}

/// Runs `savt devices` with a changed netlist and checks the error names file and line, and
/// that the work folder's earlier table is left as it was.
fn expect_netlist_error(tag: &str, hd: bool, changed: &str, line: usize, what: &str) {
    let dir = scratch(&format!("devices-bad-{tag}"));
    let work = dir.join("work");
    std::fs::create_dir_all(&work).unwrap();
    std::fs::write(work.join("devices.tsv"), "earlier table\n").unwrap();
    let copy = dir.join(if hd { "hd.spice" } else { "hdll.cdl" });
    std::fs::write(&copy, changed).unwrap();
    let flag = if hd { "--hd-netlist" } else { "--hdll-netlist" };
    let o = savt(&[
        "--work",
        work.to_str().unwrap(),
        flag,
        copy.to_str().unwrap(),
        "devices",
        "--cells",
        "lists/twins.txt",
    ]);
    let (_, err) = text(&o);
    assert!(
        !o.status.success(),
        "{tag}: savt accepted the changed netlist"
    );
    let want = format!("{}:{}: ", copy.display(), line);
    assert!(
        err.contains(&want),
        "{tag}: error does not name {want}:\n{err}"
    );
    assert!(
        err.contains(what),
        "{tag}: error does not say '{what}':\n{err}"
    );
    assert_eq!(
        std::fs::read_to_string(work.join("devices.tsv")).unwrap(),
        "earlier table\n",
        "{tag}"
    );
}

#[test]
fn garbled_hd_lines_name_file_and_line() {
    let hd = std::fs::read_to_string(hd_file()).unwrap();
    let cell = "sky130_fd_sc_hd__nand3_1";
    let n = line_in_cell(&hd, cell, "X1 ");
    assert!(hd.lines().nth(n - 1).unwrap().contains("w=650000u"));
    let t = change_line(&hd, n, |l| l.replace("w=650000u", "w=650000x"));
    expect_netlist_error("hd-suffix", true, &t, n, "unknown size suffix");
    let t = change_line(&hd, n, |l| l.replacen(" B ", " ", 1));
    expect_netlist_error("hd-nodes", true, &t, n, "has 3 nodes");
    let t = change_line(&hd, n, |l| l.replace(" w=650000u", ""));
    expect_netlist_error("hd-no-w", true, &t, n, "has no w=");
    // The .ends of the cell removed: its .subckt line is named.
    let head = line_in_cell(&hd, cell, ".subckt");
    let ends = line_in_cell(&hd, cell, ".ends");
    let t = change_line(&hd, ends, |_| "* removed".to_string());
    expect_netlist_error("hd-no-ends", true, &t, head, "has no .ends");
}

#[test]
fn garbled_hdll_lines_name_file_and_line() {
    let hdll = std::fs::read_to_string(hdll_file()).unwrap();
    let cell = "sky130_fd_sc_hdll__nand3_1";
    let m = line_in_cell(&hdll, cell, "MMN0 ");
    // A continuation line: the error names that line, not the M line it continues.
    assert!(hdll.lines().nth(m).unwrap().starts_with("+ sd=0.28"));
    let t = change_line(&hdll, m + 1, |l| l.replace("sd=0.28", "sd=0.28q"));
    expect_netlist_error("hdll-cont", false, &t, m + 1, "unknown size suffix");
    let t = change_line(&hdll, m, |l| l.replace("w=0.65", "w=0.65um"));
    expect_netlist_error("hdll-um", false, &t, m, "unknown size suffix");
    let t = change_line(&hdll, m, |l| l.replace("Y A sndA VNB", "Y A sndA"));
    expect_netlist_error("hdll-nodes", false, &t, m, "has 3 nodes");
    let t = change_line(&hdll, m, |l| l.replace("m=1 ", "m=0 "));
    expect_netlist_error("hdll-m", false, &t, m, "m=0");
}

#[test]
fn removed_netlist_is_named() {
    let dir = scratch("devices-removed");
    let gone = dir.join("gone.spice");
    let o = savt(&[
        "--work",
        dir.to_str().unwrap(),
        "--hd-netlist",
        gone.to_str().unwrap(),
        "devices",
    ]);
    let (_, err) = text(&o);
    assert!(!o.status.success());
    assert!(err.contains(&gone.display().to_string()), "{err}");
}

/// Writes `text` as the cell list, runs `savt devices` on it, and requires a failure whose
/// message holds `<list>:<expected>`.
fn expect_list_error(dir: &Path, contents: &str, expected: &str) {
    let list = dir.join("cells.txt");
    std::fs::write(&list, contents).unwrap();
    let o = savt(&[
        "--work",
        dir.join("work").to_str().unwrap(),
        "devices",
        "--cells",
        list.to_str().unwrap(),
    ]);
    let (_, err) = text(&o);
    assert!(!o.status.success());
    assert!(err.contains(&format!("{}:{expected}", list.display())), "{err}");
}

#[test]
fn unknown_cell_names_it_and_the_list_line() {
    let dir = scratch("devices-unknown-cell");
    // The first error met is the repeated hd cell on line 3.
    expect_list_error(
        &dir,
        "# two cells\nsky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\n\
         sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_7\n",
        "3: sky130_fd_sc_hd__nand3_1 is listed twice",
    );
    expect_list_error(
        &dir,
        "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_7\n",
        "1: cell sky130_fd_sc_hdll__nand3_7 is not in",
    );
    expect_list_error(
        &dir,
        "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1 extra\n",
        "1: expected two cell names",
    );
}

#[test]
fn wrong_kit_name_is_a_clear_error() {
    let dir = scratch("devices-nokit");
    let o = savt(&["--kit", "nokit", "--work", dir.to_str().unwrap(), "devices"]);
    let (_, err) = text(&o);
    assert!(!o.status.success());
    assert!(err.contains("kit 'nokit' not found"), "{err}");
    assert!(
        !dir.join("runs").exists(),
        "a run folder was made for a kit that is not there"
    );
}
