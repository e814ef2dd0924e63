//! Liberty reader and writer, and the merge script: a golden writer test (input
//! `tests/liberty/header_in.lib.in`, expected output `tests/liberty/expected.lib`), OpenSTA reading
//! what is written, the written header against the kit's header, the kit's nand3_1 axes, and
//! scripts/merge_liberty.sh on good, duplicate, mismatched and garbled inputs.
use savt::liberty::{self, header::Header, write::{Cell, CornerOut, InputPin, OutputPin, PgPin, Table, Timing}};
use std::path::{Path, PathBuf};
use std::process::Command;

fn here(p: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(p)
}

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("savt-liberty-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn kit_lib() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set: the kit is needed");
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib")
}

/// A small cell whose table values all differ: value = 0.1*i + 0.01*j + base. Its pins'
/// max_transition is `max_transition` (the header's default_max_transition) and the output's
/// max_capacitance follows from it and the transition tables (`cells::limits::max_capacitance`).
fn golden_cell(name: &str, max_transition: f64) -> Cell {
    let s = vec![0.01, 0.1];
    let l = vec![0.0005, 0.01, 0.128184];
    let tab = |kind: &str, base: f64| Table {
        kind: kind.into(),
        index_1: s.clone(),
        index_2: l.clone(),
        values: (0..2).map(|i| (0..3).map(|j| base + 0.1 * i as f64 + 0.01 * j as f64).collect()).collect(),
    };
    let mut c = Cell {
        name: name.into(),
        note: "golden test cell: values are made up".into(),
        area: 5.0048,
        footprint: savt::cells::limits::cell_footprint(name).unwrap(),
        pg_pins: vec![
            PgPin { name: "VGND".into(), pg_type: "primary_ground".into() },
            PgPin { name: "VNB".into(), pg_type: "pwell".into() },
            PgPin { name: "VPB".into(), pg_type: "nwell".into() },
            PgPin { name: "VPWR".into(), pg_type: "primary_power".into() },
        ],
        inputs: ["A", "B", "C"]
            .iter()
            .enumerate()
            .map(|(k, p)| InputPin {
                name: p.to_string(),
                rise_capacitance: 0.0021 + 0.0001 * k as f64,
                fall_capacitance: 0.0020 + 0.0001 * k as f64,
                max_transition,
            })
            .collect(),
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!(A&B&C)".into(),
            three_state: None,
            capacitance: None,
            max_transition,
            max_capacitance: 0.0,
            timings: ["A", "B", "C"]
                .iter()
                .enumerate()
                .map(|(k, p)| Timing {
                    related_pin: p.to_string(),
                    timing_sense: "negative_unate".into(),
                    timing_type: "combinational".into(),
                    tables: vec![
                        tab("cell_rise", 0.02 + 0.001 * k as f64),
                        tab("cell_fall", 0.03 + 0.001 * k as f64),
                        tab("rise_transition", 0.04 + 0.001 * k as f64),
                        tab("fall_transition", 0.05 + 0.001 * k as f64),
                    ],
                })
                .collect(),
        }],
    };
    let y = &c.outputs[0];
    let tr: Vec<(&str, &Table)> = y
        .timings
        .iter()
        .flat_map(|t| t.tables.iter().filter(|tb| tb.kind.ends_with("_transition")).map(|tb| ("golden", tb)))
        .collect();
    let mc = savt::cells::limits::max_capacitance(max_transition, &tr).unwrap();
    c.outputs[0].max_capacitance = mc;
    c
}

fn header_in() -> Header {
    Header::read(&here("tests/liberty/header_in.lib.in")).unwrap()
}

fn golden_text(cells: &[Cell]) -> String {
    let h = header_in();
    liberty::write::write_library(
        "savt_hd__tt_150C_1v80",
        &h,
        &CornerOut { name: "tt_150C_1v80".into(), temperature: 150.0, voltage: 1.8 },
        cells,
    )
    .unwrap()
}

#[test]
fn writer_matches_the_golden_file() {
    let got = golden_text(&[golden_cell("sky130_fd_sc_hd__nand3_1", header_in().default_max_transition().unwrap())]);
    let want_path = here("tests/liberty/expected.lib");
    let want = std::fs::read_to_string(&want_path).unwrap_or_default();
    if got != want {
        let out = scratch("golden").join("actual.lib");
        std::fs::write(&out, &got).unwrap();
        panic!("written Liberty differs from {}; the writer's output is in {}", want_path.display(), out.display());
    }
}

#[test]
fn header_input_is_read_as_written() {
    let h = Header::read(&here("tests/liberty/header_in.lib.in")).unwrap();
    assert_eq!(h.thresholds.slew_lower_fall, 0.3);
    assert_eq!(h.thresholds.slew_upper_fall, 0.7);
    assert_eq!(h.thresholds.slew_lower_rise, 0.2);
    assert_eq!(h.thresholds.slew_upper_rise, 0.8);
    assert!(h.defaults.iter().any(|d| d.0 == "default_max_transition" && d.1 == "1.2500000000"));
    assert_eq!(h.default_max_transition().unwrap(), 1.25);
    // Without it, or with a value that is not a positive number, the limit cannot be written.
    let mut g = h.clone();
    g.defaults.retain(|d| d.0 != "default_max_transition");
    assert!(g.default_max_transition().unwrap_err().0.contains("no 'default_max_transition'"));
    let mut g = h.clone();
    g.defaults.iter_mut().filter(|d| d.0 == "default_max_transition").for_each(|d| d.1 = "1.2x".into());
    assert!(g.default_max_transition().unwrap_err().0.contains("not a number"));
    let mut g = h.clone();
    g.defaults.iter_mut().filter(|d| d.0 == "default_max_transition").for_each(|d| d.1 = "0".into());
    assert!(g.default_max_transition().unwrap_err().0.contains("not a positive"));
    // Defined by the file itself: not Liberty's own, not carried over.
    assert!(!h.defaults.iter().any(|d| d.0 == "default_arc_mode"));
    assert_eq!(h.time_scale().unwrap(), 1e-9);
    assert_eq!(h.cap_scale().unwrap(), 1e-12);
    let lib = liberty::read::read_library(&here("tests/liberty/header_in.lib.in")).unwrap();
    let (s, l) = liberty::axes::timing_axes(&lib, Path::new("header_in.lib.in"), "sky130_fd_sc_hd__nand3_1", "Y").unwrap();
    // Two tables with different axes: merged, sorted, each value once.
    assert_eq!(s, vec![0.01, 0.1, 1.5]);
    assert_eq!(l, vec![0.0005, 0.04, 0.128184]);
    let e = liberty::axes::timing_axes(&lib, Path::new("header_in.lib.in"), "sky130_fd_sc_hd__nand2_1", "Y").unwrap_err();
    assert!(e.0.contains("no cell"), "{}", e.0);
}

fn sta(script: &str, dir: &Path) -> String {
    let p = dir.join("read.tcl");
    std::fs::write(&p, script).unwrap();
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&p)
        .output()
        .expect("sta (OpenSTA) is not on PATH: this test needs it");
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

#[test]
fn opensta_reads_the_golden_file_without_a_message() {
    let d = scratch("sta");
    let lib = here("tests/liberty/expected.lib");
    let out = sta(&format!("read_liberty {}\nputs savt-read-done\n", lib.display()), &d);
    assert_eq!(out.trim(), "savt-read-done", "sta said: {out}");
    // Templates carry a placeholder axis (1, 2, ...) that no real axis equals, so a table
    // that lost its index_1 would be timed on the placeholder and show in report_dcalc.
    let text = std::fs::read_to_string(&lib).unwrap();
    assert!(text.contains("index_1 (\"1, 2\")"), "template has no placeholder axis");
    assert!(text.contains("index_2 (\"1, 2, 3\")"), "template has no placeholder axis");
    assert!(!text.contains("index_1 (\"0.0100000000, 0.1000000000\")") || text.matches("index_1 (\"1, 2\")").count() == 1);
}

#[test]
fn written_header_matches_the_kit_header() {
    let kit = kit_lib();
    let h = Header::read(&kit).unwrap();
    let written = liberty::write::write_library(
        "savt_hd__tt_150C_1v80",
        &h,
        &CornerOut { name: "tt_150C_1v80".into(), temperature: 150.0, voltage: 1.8 },
        &[golden_cell("sky130_fd_sc_hd__nand3_1", h.default_max_transition().unwrap())],
    )
    .unwrap();
    // An independent scan of both texts: `name : value;` lines of the library level.
    let kit_text = std::fs::read_to_string(&kit).unwrap();
    let kit_head = &kit_text[..kit_text.find("cell (").unwrap()];
    let val = |text: &str, name: &str| -> Option<String> {
        text.lines().find_map(|l| {
            let t = l.trim();
            let rest = t.strip_prefix(name)?.trim_start().strip_prefix(':')?;
            Some(rest.trim().trim_end_matches(';').trim().trim_matches('"').to_string())
        })
    };
    let num = |s: Option<String>| s.and_then(|v| v.parse::<f64>().ok());
    for name in [
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "default_max_transition",
        "default_fanout_load",
        "default_input_pin_cap",
        "default_output_pin_cap",
        "default_inout_pin_cap",
        "default_cell_leakage_power",
        "default_leakage_power_density",
        "nom_process",
        "nom_voltage",
    ] {
        let k = num(val(kit_head, name));
        assert!(k.is_some(), "kit header has no {name}");
        assert_eq!(num(val(&written, name)), k, "{name}");
    }
    for name in ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "delay_model"] {
        assert!(val(kit_head, name).is_some(), "kit header has no {name}");
        assert_eq!(val(&written, name), val(kit_head, name), "{name}");
    }
    assert!(kit_head.contains("capacitive_load_unit(1.0000000000, \"pf\")"));
    assert!(written.contains("capacitive_load_unit (1.0000000000, \"pf\")"));
    // The specification's values (section 4.2) and the corner's (section 4.1).
    assert_eq!(num(val(&written, "input_threshold_pct_rise")), Some(50.0));
    assert_eq!(num(val(&written, "slew_lower_threshold_pct_fall")), Some(20.0));
    assert_eq!(num(val(&written, "slew_upper_threshold_pct_rise")), Some(80.0));
    assert_eq!(num(val(&written, "slew_derate_from_library")), Some(1.0));
    assert_eq!(num(val(&written, "nom_temperature")), Some(150.0));
    assert_eq!(num(val(&written, "nom_voltage")), Some(1.8));
    assert_eq!(val(&written, "default_operating_conditions").as_deref(), Some("tt_150C_1v80"));
    assert_eq!(val(&written, "delay_model").as_deref(), Some("table_lookup"));
    assert!(written.starts_with("library (\"savt_hd__tt_150C_1v80\") {"));
    let oc = &written[written.find("operating_conditions (\"tt_150C_1v80\")").expect("operating_conditions")..];
    let oc = &oc[..oc.find('}').unwrap()];
    assert_eq!(num(val(oc, "temperature")), Some(150.0));
    assert_eq!(num(val(oc, "voltage")), Some(1.8));
    assert_eq!(num(val(oc, "process")), Some(1.0));
}

#[test]
fn kit_axes_of_nand3_1_are_read_whole() {
    let kit = kit_lib();
    let lib = liberty::read::read_library(&kit).unwrap();
    let (s, l) = liberty::axes::timing_axes(&lib, &kit, "sky130_fd_sc_hd__nand3_1", "Y").unwrap();
    // An independent scan: the first cell_rise of the cell, its index lines.
    let text = std::fs::read_to_string(&kit).unwrap();
    let cell = &text[text.find("cell (\"sky130_fd_sc_hd__nand3_1\")").unwrap()..];
    let tab = &cell[cell.find("cell_rise (").unwrap()..];
    let list = |key: &str| -> Vec<f64> {
        let a = &tab[tab.find(key).unwrap()..];
        let a = &a[a.find('"').unwrap() + 1..];
        a[..a.find('"').unwrap()].split(',').map(|x| x.trim().parse().unwrap()).collect()
    };
    assert_eq!(s, list("index_1"));
    assert_eq!(l, list("index_2"));
    assert_eq!(s.len(), 7);
    assert_eq!(savt::measure::greatest(&l), *l.last().unwrap());
}

fn merge(out: &Path, ins: &[&Path]) -> (bool, String) {
    let o = Command::new("bash")
        .arg(here("scripts/merge_liberty.sh"))
        .arg(out)
        .args(ins)
        .output()
        .expect("bash");
    (o.status.success(), String::from_utf8_lossy(&o.stderr).into_owned())
}

#[test]
fn merge_joins_cells_and_refuses_bad_inputs() {
    let d = scratch("merge");
    let a = d.join("a.lib");
    let b = d.join("b.lib");
    std::fs::write(&a, golden_text(&[golden_cell("sky130_fd_sc_hd__nand3_1", 1.25)])).unwrap();
    std::fs::write(&b, golden_text(&[golden_cell("sky130_fd_sc_hd__nand3_2", 1.25)])).unwrap();
    let out = d.join("merged.lib");
    let (ok, err) = merge(&out, &[&a, &b]);
    assert!(ok, "{err}");
    let m = std::fs::read_to_string(&out).unwrap();
    assert_eq!(m, golden_text(&[golden_cell("sky130_fd_sc_hd__nand3_1", 1.25), golden_cell("sky130_fd_sc_hd__nand3_2", 1.25)]));
    let said = sta(&format!("read_liberty {}\nputs savt-read-done\n", out.display()), &d);
    assert_eq!(said.trim(), "savt-read-done", "sta said: {said}");

    // A failed merge leaves the output as it was.
    let keep = || assert_eq!(std::fs::read_to_string(&out).unwrap(), m);
    let (ok, err) = merge(&out, &[&a, &a]);
    assert!(!ok && err.contains("occurs twice"), "{err}");
    keep();
    // Another corner's header.
    let c = d.join("c.lib");
    std::fs::write(&c, std::fs::read_to_string(&b).unwrap().replace("150.0000000000", "100.0000000000")).unwrap();
    let (ok, err) = merge(&out, &[&a, &c]);
    assert!(!ok && err.contains("header differs"), "{err}");
    keep();
    // Garbled: the closing brace removed, or a file missing.
    let g = d.join("g.lib");
    let t = std::fs::read_to_string(&b).unwrap();
    std::fs::write(&g, &t[..t.trim_end().len() - 1]).unwrap();
    let (ok, err) = merge(&out, &[&a, &g]);
    assert!(!ok && err.contains("closing"), "{err}");
    keep();
    let (ok, err) = merge(&out, &[&a, &d.join("none.lib")]);
    assert!(!ok && err.contains("missing"), "{err}");
    keep();
    let e = d.join("e.lib");
    std::fs::write(&e, "").unwrap();
    let (ok, _) = merge(&out, &[&e]);
    assert!(!ok);
    keep();
}

#[test]
fn an_output_capacitance_is_written_as_its_mean_rise_and_fall_after_the_direction() {
    let mut cell = golden_cell("sky130_fd_sc_hd__nand3_1", header_in().default_max_transition().unwrap());
    // Unequal rise and fall, in either order: each written under its own name.
    for (rise, fall) in [(0.0026, 0.0024), (0.0024, 0.0026)] {
        cell.outputs[0].capacitance = Some((rise, fall));
        let t = golden_text(std::slice::from_ref(&cell));
        let want = format!(
            "            direction : \"output\";\n            capacitance : 0.0025000000;\n            rise_capacitance : {rise:.10};\n            fall_capacitance : {fall:.10};\n            function :"
        );
        assert!(t.contains(&want), "{t}");
    }
    // None: no capacitance line in the output pin group.
    cell.outputs[0].capacitance = None;
    let t = golden_text(std::slice::from_ref(&cell));
    let out = &t[t.find("direction : \"output\"").unwrap()..];
    let head = &out[..out.find("timing ()").unwrap()];
    for n in ["capacitance", "rise_capacitance", "fall_capacitance"] {
        assert!(!head.contains(&format!(" {n} :")), "{out}");
    }
    // Not a positive number: refused, naming the cell and pin.
    cell.outputs[0].capacitance = Some((0.0, 0.0024));
    let e = liberty::write::write_library("x", &header_in(), &CornerOut { name: "c".into(), temperature: 150.0, voltage: 1.8 }, &[cell]).unwrap_err();
    assert!(e.0.contains("sky130_fd_sc_hd__nand3_1 pin Y") && e.0.contains("not a positive number"), "{}", e.0);
}
