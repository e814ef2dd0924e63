//! `savt hot` requests it must refuse, each with a clear error, before any ngspice run:
//! unknown corner, corners and cells not built (their MISSES.md rows), an unknown netlist
//! kind, a wrong kit name, and a missing or wrongly-ported extracted netlist.
use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("savt-hot-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Runs `savt hot` with a scratch work and out folder; returns (exit success, stderr).
fn hot(name: &str, args: &[&str]) -> (bool, String) {
    let d = scratch(name);
    let out = Command::new(env!("CARGO_BIN_EXE_savt"))
        .arg("--work")
        .arg(d.join("work"))
        .arg("hot")
        .arg("--out")
        .arg(d.join("lib"))
        .args(args)
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr).into_owned();
    // Nothing is written for a refused request.
    assert!(!d.join("lib").exists() || !out.status.success() && std::fs::read_dir(d.join("lib")).unwrap().next().is_none());
    (out.status.success(), err)
}

#[test]
fn unknown_corner_is_named() {
    let (ok, err) = hot("unknown", &["--corner", "warm"]);
    assert!(!ok);
    assert!(err.contains("unknown corner 'warm'") && err.contains("hot150"), "{err}");
}

#[test]
fn corners_not_built_name_their_row() {
    for (c, row) in [("hot125", "C-hd-nand3_1-hot125"), ("tt025", "C-hd-nand3_1-tt025"), ("ff100", "C-hd-nand3_1-ff100")] {
        let (ok, err) = hot(c, &["--corner", c]);
        assert!(!ok);
        assert!(err.contains("not built yet") && err.contains(&format!("row {row} on MISSES.md")), "{err}");
    }
}

#[test]
fn cells_not_built_name_their_row() {
    let (ok, err) = hot("cell", &["--corner", "hot150", "--cells", "sky130_fd_sc_hdll__a21oi_2"]);
    assert!(!ok);
    assert!(err.contains("row C-hdll-a21oi_2-hot150 on MISSES.md"), "{err}");
    let (ok, err) = hot("cell2", &["--corner", "hot125", "--cells", "sky130_fd_sc_hd__nand3_1,sky130_fd_sc_hd__xor2_1"]);
    assert!(!ok);
    assert!(err.contains("row C-hd-nand3_1-hot125 on MISSES.md"), "{err}");
}

#[test]
fn a_cell_given_twice_is_named() {
    let (ok, err) = hot("twice", &["--corner", "hot150", "--cells", "sky130_fd_sc_hd__xor2_1,sky130_fd_sc_hd__xor2_1"]);
    assert!(!ok);
    assert!(err.contains("--cells: sky130_fd_sc_hd__xor2_1 is given twice"), "{err}");
}

#[test]
fn unknown_netlist_kind_is_named() {
    let (ok, err) = hot("kind", &["--corner", "hot150", "--netlist", "guessed"]);
    assert!(!ok);
    assert!(err.contains("unknown netlist kind 'guessed'"), "{err}");
}

#[test]
fn wrong_kit_name_is_clear() {
    let d = scratch("nokit");
    let out = Command::new(env!("CARGO_BIN_EXE_savt"))
        .args(["--kit", "nokit", "--work"])
        .arg(d.join("work"))
        .args(["hot", "--corner", "hot150", "--out"])
        .arg(d.join("lib"))
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success());
    assert!(err.contains("kit 'nokit' not found"), "{err}");
}

#[test]
fn missing_extracted_netlist_names_the_file() {
    let d = scratch("noext");
    let (ok, err) = hot("noext-run", &["--netlist", "extracted", "--extracted-dir", d.to_str().unwrap()]);
    assert!(!ok);
    assert!(err.contains(&format!("{}", d.join("sky130_fd_sc_hd__nand3_1.spice").display())) && err.contains("missing"), "{err}");
}

#[test]
fn extracted_netlist_without_a_port_names_file_and_line() {
    let d = scratch("badext");
    std::fs::write(
        d.join("sky130_fd_sc_hd__nand3_1.spice"),
        "* a cut-down extracted netlist\n\n.subckt sky130_fd_sc_hd__nand3_1 VPWR A B C VGND VNB VPB\n\
         X0 VPWR B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n",
    )
    .unwrap();
    let (ok, err) = hot("badext-run", &["--netlist", "extracted", "--extracted-dir", d.to_str().unwrap()]);
    assert!(!ok);
    assert!(err.contains("sky130_fd_sc_hd__nand3_1.spice:3") && err.contains("no port 'Y'"), "{err}");
}
