//! Rows of the table of bad input and faults: outputs. Each row is (kind, command), and each has
//! a test below that runs it through `super::check`.
//!
//! A command writes its outputs as one set (`src/sim/outputs.rs`): every target is checked before
//! any run, so a target that can never be written stops the command before its simulations;
//! one that fails later, when the set is staged, leaves none of the set written. The rows
//! check both through savt as a user runs it; the unit tests of `src/sim/outputs.rs` cover a
//! rename failing part way through the commit and the stale temporaries of a killed run.
#[allow(unused_imports)]
use super::*;

/// (kind, command) of every row in this file.
pub const ROWS: &[(&str, &str)] = &[
    ("an output's place is taken by a folder", "extract"),
    ("an output's place is taken by a folder", "hot"),
    ("an output's folder is a file", "extract"),
    ("an output's folder is a file", "hot"),
    ("an output's folder cannot be made", "extract"),
];


/// The earlier text `plant_earlier_outputs` gives a file.
fn earlier(rel: &str) -> String {
    format!("earlier output {rel}\n")
}

fn read(s: &Scratch, rel: &str) -> String {
    std::fs::read_to_string(s.path(rel)).unwrap()
}

/// `extract --out rep` where `rep/device-report.txt` is a folder: the report, the second of
/// the command's outputs, cannot be written. savt refuses before the sweep, naming the target;
/// `work/yfunc.tsv` (the first output) is the earlier one.
#[test]
fn extract_report_target_is_a_folder() {
    let s = Scratch::new("rel-out-extract-folder");
    s.write(
        "rep/device-report.txt/earlier.txt",
        b"a file inside the folder\n",
    );
    let err = check(
        "extract, report target a folder",
        &s,
        &[
            "extract",
            "--methods",
            "yfunc",
            "--cells",
            &spine(),
            "--out",
            "rep",
        ],
        &[],
        Expect {
            code: 2,
            says: &[
                "rep/device-report.txt: cannot be written: it is a folder",
                "stopped before any run, and no output was written",
            ],
        },
    );
    assert_eq!(
        read(&s, "work/yfunc.tsv"),
        earlier("work/yfunc.tsv"),
        "{err}"
    );
    assert!(
        run_folders(&s).is_empty(),
        "a refused command made a run folder:\n{err}"
    );
}

/// `hot --corner tt100` where the cell's `.tsv` target (the second of its two outputs in the
/// library folder) is a folder: savt refuses before any simulation, naming the `.tsv`; the
/// `.lib` beside it is the earlier one. (tt100: the planted earlier outputs hold a tt100 `.lib`
/// and no tt100 `.tsv`, so the folder can stand in the `.tsv`'s place.)
#[test]
fn hot_tsv_target_is_a_folder() {
    let s = Scratch::new("rel-out-hot-folder");
    let tsv = "lib/tt100/plain/sky130_fd_sc_hd__nand3_1.tsv";
    s.write(&format!("{tsv}/earlier.txt"), b"a file inside the folder\n");
    let err = check(
        "hot, .tsv target a folder",
        &s,
        &[
            "hot",
            "--corner",
            "tt100",
            "--netlist",
            "plain",
            "--cells",
            "sky130_fd_sc_hd__nand3_1",
            "--out",
            "lib",
        ],
        &[],
        Expect {
            code: 2,
            says: &[
                &format!("{tsv}: cannot be written: it is a folder"),
                "stopped before any run, and no output was written",
            ],
        },
    );
    let lib = "lib/tt100/plain/sky130_fd_sc_hd__nand3_1.lib";
    assert_eq!(read(&s, lib), earlier(lib), "{err}");
    assert!(
        run_folders(&s).is_empty(),
        "a refused command made a run folder:\n{err}"
    );
}

/// `extract --out work/reports/device-report.txt`: the report's folder is the earlier report,
/// a file. savt refuses before the sweep, naming the target and the file in its way.
#[test]
fn extract_report_folder_is_a_file() {
    let s = Scratch::new("rel-out-extract-file");
    let err = check(
        "extract, report folder a file",
        &s,
        &[
            "extract",
            "--methods",
            "yfunc",
            "--cells",
            &spine(),
            "--out",
            "work/reports/device-report.txt",
        ],
        &[],
        Expect {
            code: 2,
            says: &[
                "work/reports/device-report.txt/device-report.txt: cannot be written: \
                 work/reports/device-report.txt is not a folder",
                "no output was written",
            ],
        },
    );
    assert_eq!(
        read(&s, "work/yfunc.tsv"),
        earlier("work/yfunc.tsv"),
        "{err}"
    );
}

/// `hot --out work/devices.tsv`: the library folder would be under a file (the earlier
/// `devices.tsv`). savt refuses before any simulation, naming the `.lib` target.
#[test]
fn hot_library_folder_is_a_file() {
    let s = Scratch::new("rel-out-hot-file");
    check(
        "hot, library folder a file",
        &s,
        &[
            "hot",
            "--corner",
            "hot150",
            "--netlist",
            "plain",
            "--out",
            "work/devices.tsv",
        ],
        &[],
        Expect {
            code: 2,
            says: &[
                "work/devices.tsv/hot150/plain/sky130_fd_sc_hd__nand3_1.lib: cannot be written: \
                 work/devices.tsv is not a folder",
                "no output was written",
            ],
        },
    );
}

/// `extract --out <a 256-character folder name>`: the check before the runs passes (the
/// nearest existing folder is writable), the sweep runs (nand3_1's four devices at 25 C), and
/// the report's folder cannot be made when the outputs are staged (the name is longer than a
/// file name may be). None of the four outputs is written: `work/yfunc.tsv` is the earlier one
/// and no temporary is left beside it; the run folder holds the runs' decks.
#[test]
fn extract_report_folder_cannot_be_made_after_the_runs() {
    let s = Scratch::new("rel-out-extract-long");
    let long = "r".repeat(256);
    let err = check(
        "extract, report folder cannot be made",
        &s,
        &[
            "extract",
            "--methods",
            "yfunc",
            "--cells",
            &spine(),
            "--temps",
            "25",
            "--out",
            &long,
        ],
        &[],
        Expect {
            code: 2,
            says: &[
                &format!("{long}/device-report.txt: cannot make its folder {long}"),
                "none of the 4 outputs of this command was written",
                "work/yfunc.tsv",
            ],
        },
    );
    assert_eq!(
        read(&s, "work/yfunc.tsv"),
        earlier("work/yfunc.tsv"),
        "{err}"
    );
    assert!(!s.path(&long).exists(), "{err}");
    let runs = run_folders(&s);
    assert_eq!(
        runs.len(),
        1,
        "one run folder, with the runs' decks: {runs:?}\n{err}"
    );
    assert!(
        !runs[0].join("yfunc.tsv").exists(),
        "the run folder holds a copy of an output that was not written:\n{err}"
    );
}
