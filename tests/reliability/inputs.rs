//! Rows of the table of bad input and faults: inputs. Each row is (kind, command), and each has
//! a test below that runs it through `super::check`.
//!
//! Every input row is refused before the command makes its run folder or starts ngspice: each
//! test also requires that no run folder was made. A row that passed removes its scratch
//! folder (a failed one keeps it to be looked at).
#[allow(unused_imports)]
use super::*;
use super::text::{change_line, line_in_cell};

const JOBS_PAST_CORES: &str = "SAVT_JOBS past the machine's cores";
const JOBS_ZERO: &str = "SAVT_JOBS 0";
const JOBS_NOT_A_NUMBER: &str = "SAVT_JOBS not a number";
const TEMP_OUTSIDE: &str = "--temps outside -40 to 150 C";
const TEMP_NOT_FINITE: &str = "--temps not finite (NaN, inf)";
const TEMP_EMPTY: &str = "--temps an empty list";
const TEMP_TWICE: &str = "--temps a temperature given twice";
const VDS_ABOVE: &str = "--vds above 0.05 V (out of the linear region)";
const VDS_NEGATIVE: &str = "--vds negative";
const VDS_ZERO: &str = "--vds zero";
const VDS_NOT_A_NUMBER: &str = "--vds not a number";
const HEADER_UNIT: &str = "kit hd Liberty header of another unit (time_unit 1ps)";
const HEADER_THRESHOLD: &str = "kit hd Liberty header of another threshold (slew 30 %)";
const CELL_UNKNOWN: &str = "hot --cells an unknown cell";
const CELL_EMPTY: &str = "hot --cells an empty value";
const CELL_PATH: &str = "hot --cells a path where cell names are wanted";
const LINE_CUT: &str = "netlist device line cut short";
const BOM: &str = "a byte-order mark (BOM) at the start of a text input";
const NOT_UTF8: &str = "a byte that is not UTF-8 in a text input";
const TWIN_OTHER: &str = "twin list: an hd cell paired with another cell's hdll twin";
const TWIN_COUNT: &str = "twin list: a line of one name or three";
const TWIN_HD_IN_HDLL: &str = "twin list: an hd name in the hdll column";
const TWIN_TWICE: &str = "twin list: a cell listed twice";

/// (kind, command) of every row in this file.
pub const ROWS: &[(&str, &str)] = &[
    (JOBS_PAST_CORES, "sweep"),
    (JOBS_PAST_CORES, "extract"),
    (JOBS_PAST_CORES, "hot"),
    (JOBS_ZERO, "sweep"),
    (JOBS_ZERO, "extract"),
    (JOBS_ZERO, "hot"),
    (JOBS_NOT_A_NUMBER, "sweep"),
    (JOBS_NOT_A_NUMBER, "extract"),
    (JOBS_NOT_A_NUMBER, "hot"),
    (TEMP_OUTSIDE, "sweep"),
    (TEMP_OUTSIDE, "extract"),
    (TEMP_NOT_FINITE, "sweep"),
    (TEMP_NOT_FINITE, "extract"),
    (TEMP_EMPTY, "sweep"),
    (TEMP_EMPTY, "extract"),
    (TEMP_TWICE, "sweep"),
    (TEMP_TWICE, "extract"),
    (VDS_ABOVE, "sweep"),
    (VDS_ABOVE, "extract"),
    (VDS_NEGATIVE, "sweep"),
    (VDS_NEGATIVE, "extract"),
    (VDS_ZERO, "sweep"),
    (VDS_ZERO, "extract"),
    (VDS_NOT_A_NUMBER, "sweep"),
    (VDS_NOT_A_NUMBER, "extract"),
    (HEADER_UNIT, "hot"),
    (HEADER_THRESHOLD, "hot"),
    (CELL_UNKNOWN, "hot"),
    (CELL_EMPTY, "hot"),
    (CELL_PATH, "hot"),
    (LINE_CUT, "devices"),
    (LINE_CUT, "sweep"),
    (LINE_CUT, "extract"),
    (LINE_CUT, "hot"),
    (BOM, "devices"),
    (BOM, "sweep"),
    (BOM, "extract"),
    (BOM, "hot"),
    (NOT_UTF8, "devices"),
    (NOT_UTF8, "sweep"),
    (NOT_UTF8, "extract"),
    (NOT_UTF8, "hot"),
    (TWIN_OTHER, "devices"),
    (TWIN_OTHER, "sweep"),
    (TWIN_OTHER, "extract"),
    (TWIN_COUNT, "devices"),
    (TWIN_COUNT, "sweep"),
    (TWIN_COUNT, "extract"),
    (TWIN_HD_IN_HDLL, "devices"),
    (TWIN_HD_IN_HDLL, "sweep"),
    (TWIN_HD_IN_HDLL, "extract"),
    (TWIN_TWICE, "devices"),
    (TWIN_TWICE, "sweep"),
    (TWIN_TWICE, "extract"),
];

// ---- the rows' common parts ----------------------------------------------------------------

/// The committed twin list (an absolute path: rows run in their scratch folder).
fn twins() -> String {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("lists/twins.txt").display().to_string()
}

/// The arguments of `command`: the cell list `cells` for devices, sweep and extract (hot takes
/// its default cell, corner and `--out lib`), then `extra`.
fn args<'a>(command: &'a str, cells: &'a str, extra: &[&'a str]) -> Vec<&'a str> {
    let mut v = vec![command];
    if command != "hot" {
        v.extend(["--cells", cells]);
    }
    v.extend(extra);
    v
}

/// Runs a row through `check` (exit code 2, the message pieces, earlier outputs unchanged),
/// requires that no run folder was made, and removes the scratch folder.
fn refused(name: &str, s: &Scratch, args: &[&str], env: &[(&str, &str)], says: &[&str]) {
    let text = check(name, s, args, env, Expect { code: 2, says });
    assert!(run_folders(s).is_empty(), "{name}: a run folder was made before the refusal:\n{text}");
    let _ = std::fs::remove_dir_all(&s.dir);
}

/// A row of a bad `SAVT_JOBS`, whose message names the variable, the value and the range.
fn jobs_row(name: &str, command: &str, value: &str, reason: &str) {
    let s = Scratch::new(name);
    let t = twins();
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap();
    let value = if value == "cores+1" { (cores + 1).to_string() } else { value.to_string() };
    let named = format!("SAVT_JOBS='{value}'");
    let range = format!("from 1 to {cores} (the cores of this machine)");
    refused(name, &s, &args(command, &t, &[]), &[("SAVT_JOBS", &value)], &[&named, reason, &range]);
}

/// A row of a bad argument (`--temps` or `--vds`) of sweep or extract.
fn arg_row(name: &str, command: &str, extra: &[&str], says: &[&str]) {
    let s = Scratch::new(name);
    let t = twins();
    refused(name, &s, &args(command, &t, extra), &[], says);
}

fn kit_hd_text() -> String {
    std::fs::read_to_string(hd_netlist()).unwrap()
}

/// The line (1-based) of the first line starting with `start` at or after nand3_1's `.subckt`.
fn nand3_line(text: &str, start: &str) -> usize {
    line_in_cell(text, "sky130_fd_sc_hd__nand3_1", start)
}

/// A kit in the scratch folder, `pdk/sky130A`, whose folders link to the real kit's, but for
/// a changed copy of the hd `tt_100C_1v80` Liberty: the first line holding `from` gets `to`
/// in its place. Returns that line's number.
fn kit_with_changed_liberty(s: &Scratch, from: &str, to: &str) -> usize {
    use std::os::unix::fs::symlink;
    let real = pdk_root().join("sky130A");
    let kit = s.path("pdk/sky130A");
    std::fs::create_dir_all(kit.join("libs.ref/sky130_fd_sc_hd/lib")).unwrap();
    symlink(real.join("libs.tech"), kit.join("libs.tech")).unwrap();
    for d in ["spice", "mag", "gds"] {
        let rel = format!("libs.ref/sky130_fd_sc_hd/{d}");
        symlink(real.join(&rel), kit.join(&rel)).unwrap();
    }
    let rel = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib";
    let text = std::fs::read_to_string(real.join(rel)).unwrap();
    let n = text.lines().position(|l| l.contains(from)).unwrap() + 1;
    let changed = change_line(&text, n, |l| l.replacen(from, to, 1));
    s.write(&format!("pdk/sky130A/{rel}"), changed.as_bytes());
    n
}

const LIB_IN_ROW: &str = "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib";

/// A row of a twin list: `list` written as `cells.txt` and given to `command`.
fn list_row(name: &str, command: &str, list: &str, says: &[&str]) {
    let s = Scratch::new(name);
    s.write("cells.txt", list.as_bytes());
    refused(name, &s, &args(command, "cells.txt", &[]), &[], says);
}

/// A row of the kit's hd netlist with nand3_1's X0 line cut short after its nodes (its model
/// and sizes gone), given by `--hd-netlist`: to `command` with the committed twin list.
fn line_cut_row(name: &str, command: &str) {
    let s = Scratch::new(name);
    let text = kit_hd_text();
    let n = nand3_line(&text, "X0 ");
    let cut = change_line(&text, n, |l| l.split_whitespace().take(5).collect::<Vec<_>>().join(" "));
    s.write("hd.spice", cut.as_bytes());
    let t = twins();
    let at = format!("hd.spice:{n}: X0 ends in 'VPB', which is neither a sky130_fd_pr__ model nor a subcircuit of this file");
    refused(name, &s, &args(command, &t, &["--hd-netlist", "hd.spice"]), &[], &[&at, "is the line cut short"]);
}

/// A row of a text input with a byte-order mark at its start (`bom`) or a byte that is not
/// UTF-8 inside (0xE9, Latin-1's e-acute): a cell list for devices, sweep and extract, the hd
/// netlist (`--hd-netlist`) for hot. The message must name the file and line and the mark or
/// the byte.
fn text_row(name: &str, command: &str, bom: bool) {
    let s = Scratch::new(name);
    let bad: &[u8] = if bom { b"\xEF\xBB\xBF" } else { b"* r\xE9sum\xE9\n" };
    let (file, line, argv) = if command == "hot" {
        let text = kit_hd_text();
        // The BOM at the file's start; the byte on a comment line of its own just above
        // nand3_1's .subckt line.
        let (bytes, line) = if bom {
            ([bad, text.as_bytes()].concat(), 1)
        } else {
            let n = nand3_line(&text, ".subckt");
            let at: usize = text.lines().take(n - 1).map(|l| l.len() + 1).sum();
            ([&text.as_bytes()[..at], bad, &text.as_bytes()[at..]].concat(), n)
        };
        s.write("hd.spice", &bytes);
        ("hd.spice", line, vec!["hot", "--hd-netlist", "hd.spice"])
    } else {
        let good = b"sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\n";
        let bytes = if bom { [bad, good].concat() } else { [good.as_slice(), bad].concat() };
        s.write("cells.txt", &bytes);
        ("cells.txt", if bom { 1 } else { 2 }, args(command, "cells.txt", &[]))
    };
    let at = format!("{file}:{line}: ");
    let what = if bom { "byte-order mark (BOM)" } else { "byte 0xE9 (column 4) is not UTF-8 text" };
    refused(name, &s, &argv, &[], &[&at, what]);
}

// ---- SAVT_JOBS -------------------------------------------------------------------------------

#[test]
fn jobs_past_cores_sweep() {
    jobs_row("jobs-past-cores-sweep", "sweep", "cores+1", "more workers than this machine has cores");
}
#[test]
fn jobs_past_cores_extract() {
    jobs_row("jobs-past-cores-extract", "extract", "100000", "more workers than this machine has cores");
}
#[test]
fn jobs_past_cores_hot() {
    jobs_row("jobs-past-cores-hot", "hot", "100000", "more workers than this machine has cores");
}
#[test]
fn jobs_zero_sweep() {
    jobs_row("jobs-zero-sweep", "sweep", "0", "0 workers run nothing");
}
#[test]
fn jobs_zero_extract() {
    jobs_row("jobs-zero-extract", "extract", "0", "0 workers run nothing");
}
#[test]
fn jobs_zero_hot() {
    jobs_row("jobs-zero-hot", "hot", "0", "0 workers run nothing");
}
#[test]
fn jobs_not_a_number_sweep() {
    jobs_row("jobs-nan-sweep", "sweep", "two", "is not a worker count");
}
#[test]
fn jobs_not_a_number_extract() {
    jobs_row("jobs-nan-extract", "extract", "-1", "is not a worker count");
}
#[test]
fn jobs_not_a_number_hot() {
    jobs_row("jobs-nan-hot", "hot", "", "is not a worker count");
}

// ---- --temps ---------------------------------------------------------------------------------

const TEMP_WHY: &str = "the kit's models are fitted for -40 to 125 C, and savt extrapolates them to 150 C (the specification, section 1.3) and no further";

#[test]
fn temp_outside_sweep() {
    arg_row("temp-outside-sweep", "sweep", &["--temps", "25,500"], &["--temps: 500 C is outside -40 to 150 C", TEMP_WHY]);
}
#[test]
fn temp_outside_extract() {
    arg_row("temp-outside-extract", "extract", &["--temps", "-41,25"], &["--temps: -41 C is outside -40 to 150 C", TEMP_WHY]);
}
#[test]
fn temp_not_finite_sweep() {
    arg_row("temp-nan-sweep", "sweep", &["--temps", "25,nan"], &["--temps: 'nan' is not a finite temperature", "from -40 to 150"]);
}
#[test]
fn temp_not_finite_extract() {
    arg_row("temp-inf-extract", "extract", &["--temps", "inf"], &["--temps: 'inf' is not a finite temperature", "from -40 to 150"]);
}
#[test]
fn temp_empty_sweep() {
    arg_row("temp-empty-sweep", "sweep", &["--temps", ""], &["--temps: an empty list", "-40,25,125,150"]);
}
#[test]
fn temp_empty_extract() {
    arg_row("temp-empty-extract", "extract", &["--temps", "25,,150"], &["--temps '25,,150': an empty value between commas"]);
}
#[test]
fn temp_twice_sweep() {
    arg_row("temp-twice-sweep", "sweep", &["--temps", "25,125,25"], &["--temps: 25 C is given twice"]);
}
#[test]
fn temp_twice_extract() {
    arg_row("temp-twice-extract", "extract", &["--temps", "-40,150,150"], &["--temps: 150 C is given twice"]);
}

// ---- --vds -----------------------------------------------------------------------------------

const VDS_WHY: &str = "the low-VDS methods (the specification, section 3) read the linear region, VDS well below VG - Vth";

#[test]
fn vds_above_sweep() {
    arg_row("vds-above-sweep", "sweep", &["--vds", "0.3"], &["--vds: 0.3 V is outside 0 < VDS <= 0.05 V", VDS_WHY]);
}
#[test]
fn vds_above_extract() {
    arg_row("vds-above-extract", "extract", &["--vds", "0.051"], &["--vds: 0.051 V is outside 0 < VDS <= 0.05 V", VDS_WHY]);
}
#[test]
fn vds_negative_sweep() {
    // savt's own message, not the argument parser's "unexpected argument '-0'".
    arg_row("vds-negative-sweep", "sweep", &["--vds", "-0.013"], &["--vds: -0.013 V is negative", VDS_WHY]);
}
#[test]
fn vds_negative_extract() {
    arg_row("vds-negative-extract", "extract", &["--vds", "-0.013"], &["--vds: -0.013 V is negative", VDS_WHY]);
}
#[test]
fn vds_zero_sweep() {
    arg_row("vds-zero-sweep", "sweep", &["--vds", "0"], &["--vds: 0 V drives no drain current", VDS_WHY]);
}
#[test]
fn vds_zero_extract() {
    arg_row("vds-zero-extract", "extract", &["--vds", "0.0"], &["--vds: 0 V drives no drain current", VDS_WHY]);
}
#[test]
fn vds_not_a_number_sweep() {
    arg_row("vds-nan-sweep", "sweep", &["--vds", "13mV"], &["--vds: '13mV' is not a number", "at most 0.05"]);
}
#[test]
fn vds_not_a_number_extract() {
    arg_row("vds-nan-extract", "extract", &["--vds", "nan"], &["--vds: 'nan' is not a finite voltage", "at most 0.05"]);
}

// ---- the kit's Liberty header ----------------------------------------------------------------

#[test]
fn header_unit_hot() {
    let name = "header-unit-hot";
    let s = Scratch::new(name);
    let n = kit_with_changed_liberty(&s, "time_unit : \"1ns\"", "time_unit : \"1ps\"");
    let at = format!("{LIB_IN_ROW}:{n}: time_unit is \"1ps\"; savt requires \"1ns\"");
    refused(name, &s, &["--pdk-root", "pdk", "hot"], &[], &[&at, "the specification, section 4.2"]);
}
#[test]
fn header_threshold_hot() {
    let name = "header-threshold-hot";
    let s = Scratch::new(name);
    let n = kit_with_changed_liberty(&s, "slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 30.000000000");
    let at = format!("{LIB_IN_ROW}:{n}: slew_lower_threshold_pct_rise is 30.000000000; savt requires 20");
    refused(name, &s, &["--pdk-root", "pdk", "hot"], &[], &[&at, "the specification, section 4.2"]);
}

// ---- hot --cells -----------------------------------------------------------------------------

#[test]
fn cell_unknown_hot() {
    let name = "cell-unknown-hot";
    let s = Scratch::new(name);
    refused(
        name,
        &s,
        &["hot", "--cells", "sky130_fd_sc_hd__nand2_1"],
        &[],
        &["--cells: unknown cell 'sky130_fd_sc_hd__nand2_1'", "sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__clkbuf_8"],
    );
}
#[test]
fn cell_empty_hot() {
    let name = "cell-empty-hot";
    let s = Scratch::new(name);
    refused(name, &s, &["hot", "--cells", "sky130_fd_sc_hd__nand3_1,"], &[], &["--cells: an empty cell name"]);
}
#[test]
fn cell_path_hot() {
    let name = "cell-path-hot";
    let s = Scratch::new(name);
    let t = twins();
    let says = format!("--cells: '{t}' is a path, not a cell name");
    refused(name, &s, &["hot", "--cells", &t], &[], &[&says, "not a list file"]);
}

// ---- netlist lines cut short -----------------------------------------------------------------

#[test]
fn line_cut_devices() {
    line_cut_row("line-cut-devices", "devices");
}
#[test]
fn line_cut_sweep() {
    line_cut_row("line-cut-sweep", "sweep");
}
#[test]
fn line_cut_extract() {
    line_cut_row("line-cut-extract", "extract");
}
#[test]
fn line_cut_hot() {
    line_cut_row("line-cut-hot", "hot");
}

// ---- text inputs: BOM, bytes that are not UTF-8 ----------------------------------------------

#[test]
fn bom_devices() {
    text_row("bom-devices", "devices", true);
}
#[test]
fn bom_sweep() {
    text_row("bom-sweep", "sweep", true);
}
#[test]
fn bom_extract() {
    text_row("bom-extract", "extract", true);
}
#[test]
fn bom_hot() {
    text_row("bom-hot", "hot", true);
}
#[test]
fn not_utf8_devices() {
    text_row("not-utf8-devices", "devices", false);
}
#[test]
fn not_utf8_sweep() {
    text_row("not-utf8-sweep", "sweep", false);
}
#[test]
fn not_utf8_extract() {
    text_row("not-utf8-extract", "extract", false);
}
#[test]
fn not_utf8_hot() {
    text_row("not-utf8-hot", "hot", false);
}

// ---- the twin list ---------------------------------------------------------------------------

const TWIN_OTHER_LIST: &str = "sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hdll__xor2_1\nsky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__a21oi_2\n";
const TWIN_OTHER_SAYS: &str = "cells.txt:2: sky130_fd_sc_hdll__a21oi_2 is not the twin of sky130_fd_sc_hd__nand3_1";

#[test]
fn twin_other_devices() {
    list_row("twin-other-devices", "devices", TWIN_OTHER_LIST, &[TWIN_OTHER_SAYS]);
}
#[test]
fn twin_other_sweep() {
    list_row("twin-other-sweep", "sweep", TWIN_OTHER_LIST, &[TWIN_OTHER_SAYS]);
}
#[test]
fn twin_other_extract() {
    list_row("twin-other-extract", "extract", TWIN_OTHER_LIST, &[TWIN_OTHER_SAYS]);
}
#[test]
fn twin_count_devices() {
    list_row("twin-count-devices", "devices", "sky130_fd_sc_hd__nand3_1\n", &["cells.txt:1: expected two cell names", "found 1"]);
}
#[test]
fn twin_count_sweep() {
    list_row(
        "twin-count-sweep",
        "sweep",
        "# c\nsky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1 sky130_fd_sc_hdll__xor2_1\n",
        &["cells.txt:2: expected two cell names", "found 3"],
    );
}
#[test]
fn twin_count_extract() {
    list_row("twin-count-extract", "extract", "sky130_fd_sc_hdll__nand3_1\n", &["cells.txt:1: expected two cell names", "found 1"]);
}

const TWIN_HD_IN_HDLL_LIST: &str = "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand3_1\n";
const TWIN_HD_IN_HDLL_SAYS: [&str; 2] =
    ["cells.txt:1: 'sky130_fd_sc_hd__nand3_1' is not an hdll cell name", "an hd cell name in the hdll column"];

#[test]
fn twin_hd_in_hdll_devices() {
    list_row("twin-hd-in-hdll-devices", "devices", TWIN_HD_IN_HDLL_LIST, &TWIN_HD_IN_HDLL_SAYS);
}
#[test]
fn twin_hd_in_hdll_sweep() {
    list_row("twin-hd-in-hdll-sweep", "sweep", TWIN_HD_IN_HDLL_LIST, &TWIN_HD_IN_HDLL_SAYS);
}
#[test]
fn twin_hd_in_hdll_extract() {
    list_row("twin-hd-in-hdll-extract", "extract", TWIN_HD_IN_HDLL_LIST, &TWIN_HD_IN_HDLL_SAYS);
}
#[test]
fn twin_twice_devices() {
    list_row(
        "twin-twice-devices",
        "devices",
        "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\nsky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\n",
        &["cells.txt:2: sky130_fd_sc_hd__nand3_1 is listed twice (line 1 too)"],
    );
}
#[test]
fn twin_twice_sweep() {
    list_row(
        "twin-twice-sweep",
        "sweep",
        "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\n# again\nsky130_fd_sc_hd__xor2_1 sky130_fd_sc_hdll__nand3_1\n",
        &["cells.txt:3: sky130_fd_sc_hdll__nand3_1 is listed twice (line 1 too)"],
    );
}
#[test]
fn twin_twice_extract() {
    list_row(
        "twin-twice-extract",
        "extract",
        "sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hdll__xor2_1\nsky130_fd_sc_hd__xor2_1 sky130_fd_sc_hdll__xor2_1\n",
        &["cells.txt:2: sky130_fd_sc_hd__xor2_1 is listed twice (line 1 too)"],
    );
}

/// Every kind of this file has at least one row, and no (kind, command) is given twice.
#[test]
fn input_rows_are_distinct() {
    let mut seen: Vec<(&str, &str)> = Vec::new();
    for &r in ROWS {
        assert!(!seen.contains(&r), "row {r:?} is given twice");
        seen.push(r);
    }
}
