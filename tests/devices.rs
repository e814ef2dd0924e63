//! `savt devices` through the built binary: the listing of lists/twins.txt against a count made
//! here by plain line scanning of the kit's files (no savt code), devices keyed as placed by
//! (model, W, L, m, sa, sb, sd) (the specification, section 1.4), garbled netlist lines in
//! changed copies of the kit's netlists, an unknown cell, a removed netlist, a wrong kit name.
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

#[path = "common/text.rs"]
mod text;
use text::{change_line, line_in_cell};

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

/// A device as placed: (short model, W nm, L nm, m, sa nm, sb nm, sd nm), each distance None
/// where the line gives none.
type Placed = (String, i64, i64, u32, Option<i64>, Option<i64>, Option<i64>);

/// The devices of an hd cell: `X` lines with a `sky130_fd_pr__...fet...` word; sizes are
/// written with a `u` suffix under the models' scale of 1 um, so `650000u` is 0.65 um, i.e.
/// 650 nm: the number times 1e-3 (sa, sb, sd read the same way where a line has them).
fn hd_devices(file_text: &str, cell: &str) -> Vec<Placed> {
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
        let to_nm = |s: &str| -> i64 {
            let n: f64 = s
                .strip_suffix('u')
                .unwrap_or_else(|| panic!("{s} has no u"))
                .parse()
                .unwrap();
            (n * 1e-3).round() as i64
        };
        let nm = |key: &str| to_nm(value_of(&l, key).unwrap_or_else(|| panic!("no {key}= in {l}")));
        let m = value_of(&l, "m").map(|s| s.parse().unwrap()).unwrap_or(1);
        v.push((
            model.trim_start_matches("sky130_fd_pr__").to_string(),
            nm("w"),
            nm("l"),
            m,
            value_of(&l, "sa").map(to_nm),
            value_of(&l, "sb").map(to_nm),
            value_of(&l, "sd").map(to_nm),
        ));
    }
    v
}

/// The same for an hdll cell: `M` lines, the model is the sixth word, sizes and sa, sb, sd
/// bare microns.
fn hdll_devices(file_text: &str, cell: &str) -> Vec<Placed> {
    let mut v = Vec::new();
    for l in cell_body(file_text, cell) {
        if !l.starts_with('M') {
            continue;
        }
        let model = l.split_whitespace().nth(5).unwrap().to_string();
        let to_nm = |s: &str| -> i64 { (s.parse::<f64>().unwrap() * 1e3).round() as i64 };
        let nm = |key: &str| to_nm(value_of(&l, key).unwrap_or_else(|| panic!("no {key}= in {l}")));
        let m = value_of(&l, "m").map(|s| s.parse().unwrap()).unwrap_or(1);
        v.push((
            model,
            nm("w"),
            nm("l"),
            m,
            value_of(&l, "sa").map(to_nm),
            value_of(&l, "sb").map(to_nm),
            value_of(&l, "sd").map(to_nm),
        ));
    }
    v
}

type Listing = BTreeMap<Placed, (Vec<String>, Vec<String>)>;

fn short(cell: &str) -> String {
    cell.rsplit("__").next().unwrap().to_string()
}

fn independent_listing(list: &Path) -> Listing {
    let hd = std::fs::read_to_string(hd_file()).unwrap();
    let hdll = std::fs::read_to_string(hdll_file()).unwrap();
    listing_of(list, &hd, &hdll)
}

fn listing_of(list: &Path, hd: &str, hdll: &str) -> Listing {
    let mut out = Listing::new();
    for line in std::fs::read_to_string(list).unwrap().lines() {
        let body = line.split('#').next().unwrap().trim();
        if body.is_empty() {
            continue;
        }
        let w: Vec<&str> = body.split_whitespace().collect();
        for d in hd_devices(hd, w[0]) {
            let e = out.entry(d).or_default();
            if !e.0.contains(&short(w[0])) {
                e.0.push(short(w[0]));
            }
        }
        for d in hdll_devices(hdll, w[1]) {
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
        "model\tw_um\tl_um\tm\tsa\tsb\tsd\tpolarity\thd_cells\thdll_cells"
    );
    let mut out = Listing::new();
    for l in lines {
        let c: Vec<&str> = l.split('\t').collect();
        assert_eq!(c.len(), 10, "{l}");
        let model = c[0].strip_prefix("sky130_fd_pr__").unwrap().to_string();
        assert_eq!(c[7], if model.contains("pfet") { "p" } else { "n" }, "{l}");
        let nm = |s: &str| (s.parse::<f64>().unwrap() * 1e3).round() as i64;
        let dist = |s: &str| if s == "-" { None } else { Some(nm(s)) };
        let cells = |s: &str| -> Vec<String> {
            if s == "-" {
                vec![]
            } else {
                s.split(',').map(str::to_string).collect()
            }
        };
        let key = (
            model,
            nm(c[1]),
            nm(c[2]),
            c[3].parse().unwrap(),
            dist(c[4]),
            dist(c[5]),
            dist(c[6]),
        );
        assert!(
            out.insert(key, (cells(c[8]), cells(c[9]))).is_none(),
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
    // Counts read from the kit's files by the scan above: every hdll device of the twins
    // carries sa=0.265 sb=0.265 sd=0.28 and no hd device carries any, so no device as placed
    // is shared by an hd cell and a twin, and the hd and hdll forms of one (model, W, L, m)
    // are two rows: 15 devices as placed (5 hd, 10 hdll), 13 by (model, W, L, m), 8 by
    // (model, W, L) (the count the note "Kit and tool facts", section "Netlists", gives).
    for ((model, w, l, m, sa, sb, sd), (hd, hdll)) in &want {
        let key = format!("{model} {w}/{l} m={m}");
        assert!(hd.is_empty() != hdll.is_empty(), "{key}: {hd:?} {hdll:?}");
        if hd.is_empty() {
            assert_eq!((*sa, *sb, *sd), (Some(265), Some(265), Some(280)), "{key}");
        } else {
            assert_eq!((*sa, *sb, *sd), (None, None, None), "{key}");
        }
    }
    assert_eq!(want.len(), 15);
    assert_eq!(want.values().filter(|(hd, _)| !hd.is_empty()).count(), 5);
    let mut wlm: Vec<_> = got
        .keys()
        .map(|(m, w, l, mm, ..)| (m.clone(), *w, *l, *mm))
        .collect();
    wlm.dedup();
    assert_eq!(wlm.len(), 13);
    let mut wl: Vec<_> = wlm.iter().map(|(m, w, l, _)| (m.clone(), *w, *l)).collect();
    wl.dedup();
    assert_eq!(wl.len(), 8);
    assert!(
        out.contains("nfet_01v8") && out.contains("hdll twins"),
        "{out}"
    );
    assert!(
        out.contains("15 devices as placed, by (model, W, L, m, sa, sb, sd); 13 by (model, W, L, m); 8 by (model, W, L)."),
        "{out}"
    );
    // The hd and hdll forms of nfet_01v8 0.65/0.15 m=1 stand on two lines of the table.
    let rows: Vec<Vec<&str>> = out
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .filter(|w| w.len() == 9 && w[..4] == ["nfet_01v8", "0.65", "0.15", "1"])
        .collect();
    assert_eq!(rows.len(), 2, "{out}");
    assert_eq!(rows[0][4..7], ["-", "-", "-"]);
    assert_eq!(rows[1][4..7], ["0.265", "0.265", "0.28"]);
    assert!(rows[0][7].contains("nand3_1") && rows[0][8] == "-");
    assert!(rows[1][7] == "-" && rows[1][8].contains("nand3_1"));
}

#[test]
fn changed_distances_in_a_copy_of_the_hdll_netlist_move_the_device_between_rows() {
    // nand3_1's hdll MMN0 (written over two lines: `... mult=1 sa=0.265 sb=0.265` and
    // `+ sd=0.28 ...`) in a changed copy: with its sa/sb/sd removed it is the hd form's device
    // and joins that row; with sa=0.3 it is a row of its own. Either way savt's listing must
    // equal the scan of the same copy.
    let hd = std::fs::read_to_string(hd_file()).unwrap();
    let hdll = std::fs::read_to_string(hdll_file()).unwrap();
    let cell = "sky130_fd_sc_hdll__nand3_1";
    let m = line_in_cell(&hdll, cell, "MMN0 ");
    assert!(
        hdll.lines()
            .nth(m - 1)
            .unwrap()
            .ends_with(" sa=0.265 sb=0.265")
    );
    assert!(hdll.lines().nth(m).unwrap().starts_with("+ sd=0.28 "));
    let removed = change_line(
        &change_line(&hdll, m, |l| l.replace(" sa=0.265 sb=0.265", "")),
        m + 1,
        |l| l.replacen("+ sd=0.28 ", "+ ", 1),
    );
    let moved = change_line(&hdll, m, |l| l.replace(" sa=0.265 ", " sa=0.3 "));
    let list = repo().join("lists/spine.txt");
    let nfet = |sa: Option<i64>| {
        let sb = sa.map(|_| 265);
        let sd = sa.map(|_| 280);
        ("nfet_01v8".to_string(), 650, 150, 1u32, sa, sb, sd)
    };
    let short = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    for (tag, changed) in [("removed", &removed), ("moved", &moved)] {
        let dir = scratch(&format!("devices-placed-{tag}"));
        let copy = dir.join("hdll.cdl");
        std::fs::write(&copy, changed).unwrap();
        let work = dir.join("work");
        let o = savt(&[
            "--work",
            work.to_str().unwrap(),
            "--hdll-netlist",
            copy.to_str().unwrap(),
            "devices",
            "--cells",
            list.to_str().unwrap(),
        ]);
        assert!(o.status.success(), "{tag}: {}", text(&o).1);
        let got = tsv_listing(&std::fs::read_to_string(work.join("devices.tsv")).unwrap());
        assert_eq!(got, listing_of(&list, &hd, changed), "{tag}");
        let hd_row = &got[&nfet(None)];
        let placed_row = &got[&nfet(Some(265))];
        assert_eq!(hd_row.0, short(&["nand3_1"]), "{tag}");
        // MMN1 and MMN2 keep their distances.
        assert_eq!(placed_row.1, short(&["nand3_1"]), "{tag}");
        if tag == "removed" {
            assert_eq!(hd_row.1, short(&["nand3_1"]));
            assert_eq!(got.len(), 4);
        } else {
            assert!(hd_row.1.is_empty());
            assert_eq!(got[&nfet(Some(300))].1, short(&["nand3_1"]));
            assert_eq!(got.len(), 5);
        }
    }
}

// ---- bad input ---------------------------------------------------------------------------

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
    assert!(
        err.contains(&format!("{}:{expected}", list.display())),
        "{err}"
    );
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
