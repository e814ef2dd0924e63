//! What the cell stage's unit tests share: made-up Liberty cells, nand3_1's specification, a
//! subcircuit of given ports, made-up waveforms of one point and of a pin charge run, and a job
//! on the kit's nand3_1 for the deck tests.
use super::corners::corner;
use super::grid::Point;
use super::job::Job;
use super::pincap::{PinPoint, PINCAP_CQ};
use super::spec::{cell_spec, CellSpec};
use crate::error::Result;
use crate::kit::Kit;
use crate::liberty;
use crate::measure::Thresholds;
use crate::netlist::{self, Subckt};
use crate::sim::runner::Runner;
use crate::sim::wrdata;
use std::path::{Path, PathBuf};

/// A cell's spec from a made-up Liberty text holding it (pins, function, groups).
pub fn spec_of(lib: &str, name: &str) -> Result<CellSpec> {
    let l = liberty::read::parse(lib, "m.lib")?.into_iter().find(|s| s.name() == "library").unwrap();
    cell_spec(&l, Path::new("m.lib"), name)
}

/// A made-up library of one cell: its inputs, output, function, three_state and timing
/// groups (related_pin, timing_sense, timing_type), no tables.
pub fn lib_of(name: &str, inputs: &[&str], out: &str, function: &str, three_state: Option<&str>, groups: &[(&str, &str, &str)]) -> String {
    let mut s = format!("library (m) {{\n cell (\"{name}\") {{\n");
    for i in inputs {
        s += &format!("  pin (\"{i}\") {{ direction : \"input\"; }}\n");
    }
    s += &format!("  pin (\"{out}\") {{\n   direction : \"output\";\n   function : \"{function}\";\n");
    if let Some(ts) = three_state {
        s += &format!("   three_state : \"{ts}\";\n");
    }
    for (p, sense, ty) in groups {
        s += &format!("   timing () {{ related_pin : \"{p}\"; timing_sense : \"{sense}\"; timing_type : \"{ty}\"; }}\n");
    }
    s + "  }\n }\n}\n"
}

pub fn nand3() -> CellSpec {
    let g = [("A", "negative_unate", "combinational"), ("B", "negative_unate", "combinational"), ("C", "negative_unate", "combinational")];
    spec_of(&lib_of("sky130_fd_sc_hd__nand3_1", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)", None, &g), "sky130_fd_sc_hd__nand3_1").unwrap()
}

pub fn sub(ports: &[&str]) -> Subckt {
    Subckt {
        name: "sky130_fd_sc_hd__nand3_1".into(),
        ports: ports.iter().map(|s| s.to_string()).collect(),
        devices: vec![],
        others: vec![],
        file: PathBuf::from("x.spice"),
        line: 3,
    }
}

/// A piecewise-linear waveform sampled every 1e-11 s from 0 to `stop`.
pub fn pwl(pts: &[(f64, f64)], stop: f64) -> (Vec<f64>, Vec<f64>) {
    let n = (stop / 1e-11).round() as usize;
    let t: Vec<f64> = (0..=n).map(|k| k as f64 * 1e-11).collect();
    let v = t
        .iter()
        .map(|&x| {
            if x <= pts[0].0 {
                return pts[0].1;
            }
            for w in pts.windows(2) {
                if x <= w[1].0 {
                    return w[0].1 + (w[1].1 - w[0].1) * (x - w[0].0) / (w[1].0 - w[0].0);
                }
            }
            pts[pts.len() - 1].1
        })
        .collect();
    (t, v)
}

pub fn th() -> Thresholds {
    crate::measure::tests::hd_thresholds()
}

/// A point whose input ramps take 1e-10 s (20-80 %: 6e-11 s), with a wait of 1e-9 s: each
/// input makes its one edge over [1e-10, 2e-10]; stop at 1.2e-9.
pub fn point(tmax: f64) -> Point {
    Point { slew: 0.06, load: 0.001, s_in: 6e-11, t_rise: 1e-10, t_fall: 1e-10, c_rise: 1e-15, c_fall: 1e-15, wait: 1e-9, tmax }
}

/// Waveforms of nand3_1's six copies (each pin starting low, then high); pin k's output is
/// later by k*1e-11 s; `end` is the output's level at the stop time of the copies starting
/// low (whose output falls).
pub fn block(end: f64) -> wrdata::Block {
    let stop = 1.2e-9;
    let mut names = vec!["time".to_string()];
    let mut cols = Vec::new();
    let (t, _) = pwl(&[(0.0, 0.0)], stop);
    cols.push(t);
    for (k, pin) in ["a_0_0", "b_1_0", "c_2_0"].iter().enumerate() {
        let d = k as f64 * 1e-11;
        // Starting low: the input rises, the output falls over [2e-10, 4e-10] (+d).
        let (_, vin) = pwl(&[(1e-10, 0.0), (2e-10, 1.8)], stop);
        let (_, vout) = pwl(&[(2e-10 + d, 1.8), (4e-10 + d, 0.0), (1.0e-9, 0.0), (1.2e-9, 1.8 - end)], stop);
        names.extend([format!("v(in_{pin}l)"), format!("v(out_{pin}l)")]);
        cols.extend([vin, vout]);
        // Starting high: the input falls, the output rises over [1.5e-10, 2.5e-10] (+d).
        let (_, vin) = pwl(&[(1e-10, 1.8), (2e-10, 0.0)], stop);
        let (_, vout) = pwl(&[(1.5e-10 + d, 0.0), (2.5e-10 + d, 1.8)], stop);
        names.extend([format!("v(in_{pin}h)"), format!("v(out_{pin}h)")]);
        cols.extend([vin, vout]);
    }
    wrdata::Block { names, cols }
}

pub fn pin_point(hold: f64) -> PinPoint {
    PinPoint { slew: 0.01, load: 0.0005, t_rise: 1e-11, t_fall: 1e-11, c: 5e-16, hold }
}

/// A pin charge block: per pin, the integrator of the copy starting low steps up by `rise`
/// over the first edge and ends `rest_low` above its start; the copy starting high steps
/// down by `fall` and ends `rest_high` from its start (all in coulombs).
pub fn pin_block(p: &PinPoint, q: &[(f64, f64, f64, f64)], stop: f64) -> wrdata::Block {
    let t1 = p.t_first();
    let t2 = p.t_second();
    let ts = vec![0.0, t1, t1 + 1e-11, t2, t2 + 1e-11, stop];
    let mut names = vec!["time".to_string()];
    let mut cols = vec![ts];
    for ((rise, fall, rest_low, rest_high), tag) in q.iter().zip(["a_0", "b_0", "c_0"]) {
        let lo = |x: f64| x / PINCAP_CQ;
        names.push(format!("v(q_{tag}l)"));
        cols.push(vec![0.0, 0.0, lo(*rise), lo(*rise), lo(*rest_low), lo(*rest_low)]);
        names.push(format!("v(q_{tag}h)"));
        cols.push(vec![0.0, 0.0, -lo(*fall), -lo(*fall), lo(*rest_high), lo(*rest_high)]);
    }
    wrdata::Block { names, cols }
}

/// einvp_2's specification as the kit's Liberty has it (made up here: pins, function,
/// three_state, groups).
pub fn einvp2() -> CellSpec {
    let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
    spec_of(&lib_of("sky130_fd_sc_hd__einvp_2", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "sky130_fd_sc_hd__einvp_2").unwrap()
}

/// Runs `f` on a job on the kit's nand3_1 at hot150 (plain netlist), with a runner in a scratch
/// folder `savt-cells-<tag>-<pid>` under the system's temporary folder, removed afterwards.
pub fn with_nand3_job(tag: &str, f: impl FnOnce(&Job)) {
    with_kit_job(nand3(), tag, f)
}

/// As `with_nand3_job`, on the kit's subcircuit of `spec`'s cell.
pub fn with_kit_job(spec: CellSpec, tag: &str, f: impl FnOnce(&Job)) {
    let kit = Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
    let nl = netlist::read_spice(&kit.hd_netlist).unwrap();
    let sub = nl.get(&spec.name).unwrap();
    let work = std::env::temp_dir().join(format!("savt-cells-{tag}-{}", std::process::id()));
    let runner = Runner::new(&work, "test").unwrap();
    let job = Job {
        kit: &kit,
        corner: corner("hot150").unwrap(),
        kind: "plain",
        spec: &spec,
        subckts: sub.to_spice(),
        sub,
        th: th(),
        runner: &runner,
        models: vec![],
        jobs: 1,
        origins: std::sync::Mutex::new(Vec::new()),
        bound_use: std::sync::Mutex::new((0, 1, String::new())),
    };
    f(&job);
    let _ = std::fs::remove_dir_all(&work);
}
