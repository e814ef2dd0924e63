//! `savt hot`: characterises a cell at a corner with ngspice and writes its Liberty (the
//! specification, sections 2.4 and 4.1-4.5).
//!
//! **Corners** (section 4.1): hot150 (tt, 150 C, 1.80 V) and tt100 (tt, 100 C, 1.80 V) are
//! built; hot125, tt025 and ff100 stop with the not-built error of their row
//! (`C-hd-<cell>-<corner>`), any other name with an error listing the corners.
//!
//! **Cell.** sky130_fd_sc_hd__nand3_1: arcs A, B, C to Y, negative_unate, combinational, the
//! other inputs tied to VPWR. Any other cell stops with its row's not-built error.
//!
//! **Netlists** (section 4.6): `plain` is the kit's hd SPICE subcircuit, `extracted` the
//! subcircuit of the same name in `<extracted-dir>/<cell>.spice` (Magic's, from the kit's
//! layout), written with every other subcircuit of that file. Its ports are connected by name,
//! never by position (Magic's port order differs from the kit's).
//!
//! **Header and grid** (sections 4.2, 4.3). The header (units, thresholds, slew derate, default
//! limits, nominal process, voltage map) is read at run time from the kit's
//! `sky130_fd_sc_hd__tt_100C_1v80.lib`; the corner's temperature and supply go into `nom_*`,
//! `operating_conditions` and the library name. The grid is the index axes of the cell's
//! timing tables in the kit file of the corner's grid reference (tt_100C_1v80 for both
//! corners); only axes are read. savt adds the geometric mean between each pair of
//! neighbouring index values (`REFINE`), so a 7x7 kit grid is written as 13x13: a probe of
//! bilinear interpolation on the 7x7 grid against direct runs at 150 C came within 0.93 of
//! the unseen-point limit (5 % or 2 ps, section 5.3), too close; the refined grid came within
//! 0.26 of it.
//!
//! **Transients.** One deck (`templates/cell_tran.sp`) holds a copy of the cell per arc, each
//! with its own ramp source and load (`templates/cell_arc.sp`), and loops over (slew, load)
//! points inside one ngspice session (`alter` of the sources and loads,
//! `templates/cell_arc_alter.sp`), since loading the models costs seconds per process. Each
//! input ramp is linear; its time between the slew thresholds is the index slew times the
//! slew derate (20-80 % and 1.0 on this kit: full swing = slew / 0.6, the kit's "ramp"
//! driver waveform). Per point the input rises (output falls: cell_fall, fall_transition), the
//! output settles, the input falls (cell_rise, rise_transition). Delay is the output's
//! threshold crossing (50 %) minus the input's; transition the time between the output's slew
//! thresholds divided by the derate. Crossings are measured by `measure` on the `wrdata`
//! waveforms, interpolated between time points.
//!
//! **Time step** (facts note): the maximum step of a point is the faster of the input's
//! threshold-to-threshold time and the output's edge, divided by `STEPS_PER_EDGE`. The output
//! edge is not known before a run, so the first stage runs the fastest slew at every load
//! (step set by the input, which is then the faster), and the second stage takes each load's
//! faster measured output edge from it. After every run each point is checked: the step used
//! must be at most the faster of input and measured output edges over `STEPS_CHECK`, and the
//! output must have settled within `SETTLE_TOL` of its rail before the next edge and at the
//! end. A point that fails is run again with the step from its measured edges, or with its
//! waits doubled, at most `ATTEMPTS` times; then the command stops naming the point.
//!
//! **Input pin capacitance.** With the pin's arc conditions (other inputs tied to VPWR), at the
//! fastest slew and the smallest load of the grid: the charge the ideal ramp source delivers
//! into the pin from the start of its edge until the next edge starts (the output settled),
//! divided by the supply: rise_capacitance from the rising edge, fall_capacitance from the
//! falling one (the charge taken back), and capacitance their mean.
//!
//! **Output limits and cell attributes** (section 4.5). Every pin's max_transition is the
//! header's default_max_transition; the output's max_capacitance follows from its own written
//! transition tables (`liberty::max_capacitance`). area is the placement box of the kit's Magic
//! view of the cell (`layoutview`), never the kit's Liberty; cell_footprint is the cell's name
//! without its drive-strength suffix (`liberty::cell_footprint`).
//!
//! **Output.** `<out>/<corner>/<netlist>/<cell>.lib` (a whole library holding the cell) and
//! `<cell>.tsv` (every measured value), both written atomically, with copies in the run folder
//! `work/runs/hot-<corner>-<netlist>-<stamp>`.
use crate::bail;
use crate::deck::fill_template;
use crate::error::{not_built, write_atomic, Error, Result};
use crate::kit::Kit;
use crate::liberty::{self, Cell, CornerOut, Header, InputPin, OutputPin, PgPin, Table, Timing};
use crate::measure::{self, Edge, Thresholds};
use crate::netlist::{self, Subckt};
use crate::runs::{model_files, Deck, Runner};
use crate::wrdata;
use std::path::{Path, PathBuf};

/// A corner (section 4.1).
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// Model section of the kit's combined library (`tt`).
    pub process: &'static str,
    pub temp: f64,
    pub vdd: f64,
    /// The kit hd Liberty whose index axes give the grid (and whose header is read).
    pub grid_reference: &'static str,
    /// Built in this issue.
    pub built: bool,
}

/// Every corner of the specification, section 4.1 (phase 1).
pub const CORNERS: [Corner; 5] = [
    Corner { name: "hot150", process: "tt", temp: 150.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: true },
    Corner { name: "hot125", process: "tt", temp: 125.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: false },
    Corner { name: "tt100", process: "tt", temp: 100.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: true },
    Corner { name: "tt025", process: "tt", temp: 25.0, vdd: 1.8, grid_reference: "tt_025C_1v80", built: false },
    Corner { name: "ff100", process: "ff", temp: 100.0, vdd: 1.95, grid_reference: "ff_100C_1v95", built: false },
];

/// The kit file whose header savt writes (section 4.2): the hottest shipped hd Liberty.
pub const HEADER_REFERENCE: &str = "tt_100C_1v80";

/// Points inserted between neighbouring kit index values (geometrically spaced).
pub const REFINE: usize = 1;
/// Maximum time step = the faster edge / this. A probe (tt100, corners and middle of the
/// grid) moved delays and transitions by at most 0.2 % from 10 to 80 steps per edge.
pub const STEPS_PER_EDGE: f64 = 10.0;
/// A point whose step exceeds the faster measured edge / this is run again.
pub const STEPS_CHECK: f64 = 5.0;
/// The output must be within this fraction of the supply of its rail before the next edge and
/// at the end. A probe with 1 % moved second-edge delays by up to 1.4 % against longer waits;
/// with 0.2 % the values moved by at most 0.3 %.
pub const SETTLE_TOL: f64 = 0.002;
/// Runs of one point at most (the first and the re-runs).
pub const ATTEMPTS: usize = 3;
/// Delay before the first ramp (s).
const T_DELAY: f64 = 1e-10;
/// First-stage wait after a ramp, before any output edge is known: this plus
/// `FIRST_WAIT_OHMS` times the load (s).
const FIRST_WAIT_BASE: f64 = 5e-10;
const FIRST_WAIT_OHMS: f64 = 60e3;
/// Second-stage wait after a ramp: this plus `WAIT_EDGES` measured output edges (s).
const WAIT_BASE: f64 = 2e-10;
const WAIT_EDGES: f64 = 6.0;

impl Corner {
    /// The name its Liberty carries: `tt_150C_1v80`.
    pub fn liberty_name(&self) -> String {
        corner_label(self.process, self.temp, self.vdd)
    }
}

/// `tt_150C_1v80`, `ss_n40C_1v44`, `tt_025C_1v80`.
pub fn corner_label(process: &str, temp: f64, vdd: f64) -> String {
    let t = temp.round() as i64;
    let ts = if t < 0 { format!("n{:02}", -t) } else { format!("{t:03}") };
    let mv = (vdd * 100.0).round() as i64;
    format!("{process}_{ts}C_{}v{:02}", mv / 100, mv % 100)
}

/// Finds a corner by name; an unknown name is an error listing the corners.
pub fn corner(name: &str) -> Result<&'static Corner> {
    CORNERS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
        Error(format!("unknown corner '{name}' (corners: {})", names.join(", ")))
    })
}

/// An input's arc to the output.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSpec {
    pub pin: &'static str,
    /// `negative_unate` or `positive_unate`.
    pub sense: &'static str,
    /// The other inputs and the level they are tied to (true: VPWR).
    pub ties: Vec<(&'static str, bool)>,
}

/// What savt knows of a cell it characterises.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: Vec<&'static str>,
    pub output: &'static str,
    pub function: &'static str,
    pub arcs: Vec<ArcSpec>,
    /// Supply ports: name, Liberty pg_type, node in the deck.
    pub supplies: Vec<(&'static str, &'static str, &'static str)>,
}

/// The cells built in this issue.
pub fn cell_spec(name: &str) -> Option<CellSpec> {
    match name {
        "sky130_fd_sc_hd__nand3_1" => {
            let inputs = vec!["A", "B", "C"];
            let arcs = inputs
                .iter()
                .map(|&p| ArcSpec {
                    pin: p,
                    sense: "negative_unate",
                    ties: inputs.iter().filter(|&&q| q != p).map(|&q| (q, true)).collect(),
                })
                .collect();
            Some(CellSpec {
                name: "sky130_fd_sc_hd__nand3_1",
                inputs,
                output: "Y",
                function: "!(A&B&C)",
                arcs,
                supplies: vec![
                    ("VGND", "primary_ground", "0"),
                    ("VNB", "pwell", "0"),
                    ("VPB", "nwell", "vpwr"),
                    ("VPWR", "primary_power", "vpwr"),
                ],
            })
        }
        _ => None,
    }
}

/// The MISSES.md row of a cell at a corner: `C-hd-nand3_1-hot150`.
pub fn row(cell: &str, corner: &str) -> String {
    let (lib, short) = match cell.split_once("__") {
        Some((l, s)) => (l.trim_start_matches("sky130_fd_sc_"), s),
        None => ("hd", cell),
    };
    format!("C-{lib}-{short}-{corner}")
}

/// The written grid: the kit's index values with `REFINE` geometric points between each pair,
/// rounded to the ten decimals the Liberty is written with (so the simulated point is the
/// written one).
pub fn refine(axis: &[f64], extra: usize) -> Vec<f64> {
    let mut out = Vec::new();
    for (k, &x) in axis.iter().enumerate() {
        out.push(round10(x));
        if let Some(&y) = axis.get(k + 1) {
            for m in 1..=extra {
                let f = m as f64 / (extra + 1) as f64;
                out.push(round10(x * (y / x).powf(f)));
            }
        }
    }
    out
}

fn round10(x: f64) -> f64 {
    (x * 1e10).round() / 1e10
}

/// The instance line's nodes: each port of the subcircuit, by name, to its node.
pub fn connect(sub: &Subckt, spec: &CellSpec, arc: &ArcSpec, tag: &str) -> Result<String> {
    let mut nodes = Vec::new();
    let mut seen = Vec::new();
    for p in &sub.ports {
        let node = if p.eq_ignore_ascii_case(arc.pin) {
            format!("in_{tag}")
        } else if p.eq_ignore_ascii_case(spec.output) {
            format!("out_{tag}")
        } else if let Some((_, high)) = arc.ties.iter().find(|(q, _)| p.eq_ignore_ascii_case(q)) {
            if *high { "vpwr".to_string() } else { "0".to_string() }
        } else if let Some((_, _, n)) = spec.supplies.iter().find(|(q, _, _)| p.eq_ignore_ascii_case(q)) {
            n.to_string()
        } else {
            bail!(
                "{}:{}: subcircuit {} has port '{}', which {} does not have",
                sub.file.display(),
                sub.line,
                sub.name,
                p,
                spec.name
            );
        };
        seen.push(p.to_ascii_uppercase());
        nodes.push(node);
    }
    let want = spec.inputs.iter().chain([&spec.output]).copied().chain(spec.supplies.iter().map(|s| s.0));
    for w in want {
        if !seen.iter().any(|s| s == &w.to_ascii_uppercase()) {
            bail!(
                "{}:{}: subcircuit {} has no port '{}' (ports: {})",
                sub.file.display(),
                sub.line,
                sub.name,
                w,
                sub.ports.join(" ")
            );
        }
    }
    Ok(nodes.join(" "))
}

/// One (slew, load) point with its run settings.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    /// Index values in Liberty units (time, capacitance).
    pub slew: f64,
    pub load: f64,
    /// The input's time between slew thresholds (s) and its full ramps (s).
    pub s_in: f64,
    pub t_rise: f64,
    pub t_fall: f64,
    /// Load (F).
    pub c: f64,
    /// Wait after the first and after the second ramp (s).
    pub wait1: f64,
    pub wait2: f64,
    /// Maximum time step (s).
    pub tmax: f64,
}

impl Point {
    /// Time held high between the ramps.
    pub fn t_high(&self) -> f64 {
        self.wait1
    }
    /// Start of the second edge.
    pub fn t_second(&self) -> f64 {
        T_DELAY + self.t_rise + self.wait1
    }
    pub fn t_stop(&self) -> f64 {
        self.t_second() + self.t_fall + self.wait2
    }
}

/// What one point measured, per arc (in the order of `CellSpec::arcs`), in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcResult {
    /// First edge (input rises for a negative_unate arc: output falls).
    pub first: measure::EdgeTiming,
    pub second: measure::EdgeTiming,
    /// Charge delivered by the input source over each edge (C).
    pub q_first: f64,
    pub q_second: f64,
}

/// The input's full ramp time for a slew index value (s).
pub fn ramp_time(s_in: f64, lower: f64, upper: f64) -> f64 {
    s_in / (upper - lower)
}

/// A point's outcome: measured, or to be run again with new settings (and why).
#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Done(Vec<ArcResult>),
    Again(Point, String),
}

struct Job<'a> {
    kit: &'a Kit,
    corner: &'a Corner,
    kind: &'a str,
    spec: &'a CellSpec,
    subckts: String,
    sub: &'a Subckt,
    th: Thresholds,
    runner: &'a Runner,
    models: Vec<PathBuf>,
    jobs: usize,
    /// The runs whose ngspice waveforms were used (a cached entry names the run that made it).
    origins: std::sync::Mutex<Vec<String>>,
}

fn sci(x: f64) -> String {
    format!("{x:.10e}")
}

impl Job<'_> {
    fn tag(&self, k: usize) -> String {
        self.spec.arcs[k].pin.to_ascii_lowercase()
    }

    fn levels(&self, arc: &ArcSpec) -> (f64, f64) {
        // A negative_unate arc starts with its input low (output high); a positive_unate one
        // also starts low. Either way the first edge is the input's rise.
        let _ = arc;
        (0.0, self.corner.vdd)
    }

    fn deck(&self, name: &str, points: &[Point]) -> Result<Deck> {
        let mut arcs = String::new();
        let mut alters = String::new();
        let mut vectors = Vec::new();
        for (k, a) in self.spec.arcs.iter().enumerate() {
            let tag = self.tag(k);
            let (v1, v2) = self.levels(a);
            let ties: Vec<String> = a
                .ties
                .iter()
                .map(|(p, h)| format!("{p} tied {}", if *h { "high (VPWR)" } else { "low (VGND)" }))
                .collect();
            arcs.push_str(&fill_template(
                "cell_arc.sp",
                &[
                    ("arc", tag.clone()),
                    ("pin", a.pin.to_string()),
                    ("out", self.spec.output.to_string()),
                    ("ties", ties.join(", ")),
                    ("v1", format!("{v1}")),
                    ("v2", format!("{v2}")),
                    ("nodes", connect(self.sub, self.spec, a, &tag)?),
                    ("cell", self.sub.name.clone()),
                ],
            )?);
            alters.push_str(&fill_template(
                "cell_arc_alter.sp",
                &[("arc", tag.clone()), ("v1", format!("{v1}")), ("v2", format!("{v2}"))],
            )?);
            vectors.push(format!("v(in_{tag}) v(out_{tag}) i(v{tag})"));
        }
        let col = |f: &dyn Fn(&Point) -> f64| points.iter().map(|p| sci(f(p))).collect::<Vec<_>>().join(" ");
        let text = fill_template(
            "cell_tran.sp",
            &[
                ("cell", self.spec.name.to_string()),
                ("corner", self.corner.name.to_string()),
                ("temp", format!("{}", self.corner.temp)),
                ("vdd", format!("{}", self.corner.vdd)),
                ("netlist", self.kind.to_string()),
                ("npoints", points.len().to_string()),
                ("output", "tran.dat".to_string()),
                ("model_lib", self.kit.model_lib().display().to_string()),
                ("section", self.corner.process.to_string()),
                ("subckts", self.subckts.clone()),
                ("arcs", arcs),
                ("tdel", col(&|_| T_DELAY)),
                ("trise", col(&|p| p.t_rise)),
                ("tfall", col(&|p| p.t_fall)),
                ("thigh", col(&|p| p.t_high())),
                ("tstop", col(&|p| p.t_stop())),
                ("tmax", col(&|p| p.tmax)),
                ("cload", col(&|p| p.c)),
                ("alters", alters),
                ("vectors", vectors.join(" ")),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, outputs: vec!["tran.dat".into()], inputs: self.models.clone() })
    }

    /// Runs points (split over decks), re-running those that need it, and returns their results
    /// in order.
    fn run_points(&self, stage: &str, points: &[Point]) -> Result<Vec<(Point, Vec<ArcResult>)>> {
        let mut done: Vec<Option<(Point, Vec<ArcResult>)>> = vec![None; points.len()];
        let mut pending: Vec<(usize, Point)> = points.iter().cloned().enumerate().collect();
        let mut reasons: Vec<String> = Vec::new();
        for attempt in 0..ATTEMPTS {
            if pending.is_empty() {
                break;
            }
            let groups = split(&pending, if attempt == 0 { self.jobs } else { 1 });
            let decks = groups
                .iter()
                .enumerate()
                .map(|(g, idx)| {
                    let pts: Vec<Point> = idx.iter().map(|&k| pending[k].1.clone()).collect();
                    let short = self.spec.name.trim_start_matches("sky130_fd_sc_");
                    self.deck(
                        &format!("tran-{short}-{}-{}-{stage}-a{attempt}-g{g}", self.corner.name, self.kind),
                        &pts,
                    )
                })
                .collect::<Result<Vec<_>>>()?;
            let entries = self.runner.run_all(&decks)?;
            for e in &entries {
                let made_by = crate::error::read_text(&e.join("ok"))?.trim().to_string();
                let mut o = self.origins.lock().unwrap();
                if !o.contains(&made_by) {
                    o.push(made_by);
                }
            }
            let mut next = Vec::new();
            reasons.clear();
            for (idx, entry) in groups.iter().zip(&entries) {
                let path = entry.join("tran.dat");
                let origin = path.display().to_string();
                let blocks = wrdata::read(&path)?;
                if blocks.len() != idx.len() {
                    bail!("{origin}: {} waveform blocks for {} points", blocks.len(), idx.len());
                }
                for (&k, b) in idx.iter().zip(&blocks) {
                    let (slot, p) = &pending[k];
                    match judge(self.spec, self.corner.vdd, &self.th, p, b, &origin)? {
                        Verdict::Done(r) => done[*slot] = Some((p.clone(), r)),
                        Verdict::Again(q, why) => {
                            reasons.push(why);
                            next.push((*slot, q));
                        }
                    }
                }
            }
            if !next.is_empty() && attempt + 1 < ATTEMPTS {
                eprintln!("savt: {stage}: running {} point(s) again: {}", next.len(), reasons.join("; "));
            }
            pending = next;
        }
        if !pending.is_empty() {
            let more = if reasons.len() > 3 { format!("; and {} more", reasons.len() - 3) } else { String::new() };
            bail!(
                "{} point(s) still fail after {ATTEMPTS} runs each: {}{more}",
                pending.len(),
                reasons[..reasons.len().min(3)].join("; ")
            );
        }
        Ok(done.into_iter().map(|d| d.unwrap()).collect())
    }
}

/// Measures every arc of one point from its waveform block, and judges the step and the
/// settling.
pub fn judge(spec: &CellSpec, vdd: f64, th: &Thresholds, p: &Point, b: &wrdata::Block, origin: &str) -> Result<Verdict> {
    let col = |n: &str| -> Result<&[f64]> {
        b.col(n).ok_or_else(|| Error(format!("{origin}: no column '{n}' (columns: {})", b.names.join(" "))))
    };
    let t = col("time")?;
    let t2 = p.t_second();
    let stop = p.t_stop();
    let mut res = Vec::new();
    let mut fastest_out = f64::INFINITY;
    let mut unsettled = Vec::new();
    for a in spec.arcs.iter() {
        let tag = a.pin.to_ascii_lowercase();
        let vin = col(&format!("v(in_{tag})"))?;
        let vout = col(&format!("v(out_{tag})"))?;
        let i = col(&format!("i(v{tag})"))?;
        let out1 = if a.sense == "negative_unate" { Edge::Fall } else { Edge::Rise };
        let what = |e: &str| {
            format!(
                "{origin}: arc {}->{} {e} edge at slew {} load {}",
                a.pin, spec.output, liberty::fmt(p.slew), liberty::fmt(p.load)
            )
        };
        // The output's rails before each edge and at the end.
        let rail = |e: Edge| if e == Edge::Rise { vdd } else { 0.0 };
        for (at, target, e) in [(t2, rail(out1), "first"), (stop, rail(out1.other()), "second")] {
            if !measure::settled(t, vout, at, target, SETTLE_TOL * vdd) {
                unsettled.push(format!(
                    "{} output at {:.3} V, not within {} V of {} V",
                    what(e),
                    measure::value_at(t, vout, at),
                    SETTLE_TOL * vdd,
                    target
                ));
            }
        }
        if !unsettled.is_empty() {
            continue;
        }
        let first =
            measure::edge_timing(t, vin, vout, vdd, th, Edge::Rise, out1, T_DELAY, t2, &what("first"))?;
        let second = measure::edge_timing(
            t,
            vin,
            vout,
            vdd,
            th,
            Edge::Fall,
            out1.other(),
            t2,
            stop,
            &what("second"),
        )?;
        // The measured output edges as times between thresholds.
        fastest_out = fastest_out.min(measure::least(&[
            first.transition * th.slew_derate,
            second.transition * th.slew_derate,
        ]));
        // The source's current flows into its + node: the charge into the pin is -∫i.
        let q_first = -measure::integral(t, i, T_DELAY, t2);
        let q_second = -measure::integral(t, i, t2, stop);
        res.push(ArcResult { first, second, q_first, q_second });
    }
    if !unsettled.is_empty() {
        let mut q = p.clone();
        q.wait1 *= 2.0;
        q.wait2 *= 2.0;
        return Ok(Verdict::Again(q, unsettled.join("; ")));
    }
    let need = measure::least(&[p.s_in, fastest_out]);
    if p.tmax > need / STEPS_CHECK * (1.0 + 1e-9) {
        let mut q = p.clone();
        q.tmax = need / STEPS_PER_EDGE;
        return Ok(Verdict::Again(
            q,
            format!(
                "{origin}: slew {} load {}: step {:.3e} s is coarser than the faster edge {:.3e} s / {}",
                liberty::fmt(p.slew),
                liberty::fmt(p.load),
                p.tmax,
                need,
                STEPS_CHECK
            ),
        ));
    }
    Ok(Verdict::Done(res))
}

/// Splits points into at most `n` groups of about equal simulation cost (stop time over step),
/// keeping each group's points in order.
fn split(points: &[(usize, Point)], n: usize) -> Vec<Vec<usize>> {
    let n = n.max(1).min(points.len().max(1));
    let cost = |p: &Point| p.t_stop() / p.tmax;
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|&a, &b| cost(&points[b].1).partial_cmp(&cost(&points[a].1)).unwrap());
    let mut groups: Vec<(f64, Vec<usize>)> = vec![(0.0, Vec::new()); n];
    for k in order {
        let g = groups
            .iter_mut()
            .min_by(|a, b| a.0.partial_cmp(&b.0).unwrap())
            .unwrap();
        g.0 += cost(&points[k].1);
        g.1.push(k);
    }
    groups
        .into_iter()
        .filter(|g| !g.1.is_empty())
        .map(|mut g| {
            g.1.sort();
            g.1
        })
        .collect()
}

/// `savt hot`.
pub fn run(
    kit: &Kit,
    corner_name: &str,
    netlist_kind: &str,
    extracted_dir: &Path,
    cells: &[String],
    out: &Path,
    work: &Path,
) -> Result<()> {
    let corner = corner(corner_name)?;
    if !matches!(netlist_kind, "plain" | "extracted") {
        bail!("unknown netlist kind '{netlist_kind}' (kinds: plain, extracted)");
    }
    let mut specs = Vec::new();
    for c in cells {
        match cell_spec(c) {
            Some(s) if corner.built => specs.push(s),
            _ => return Err(not_built(&row(c, corner.name), &format!("savt hot of {c} at corner {}", corner.name))),
        }
    }
    if specs.is_empty() {
        bail!("no cell given");
    }
    let header_path = kit.hd_liberty(HEADER_REFERENCE);
    let header = Header::read(&header_path)?;
    let grid_path = kit.hd_liberty(corner.grid_reference);
    let grid_lib = liberty::read_library(&grid_path)?;
    let runner = Runner::new(work, &format!("hot-{}-{netlist_kind}", corner.name))?;
    let models = model_files(&kit.model_lib(), corner.process)?;
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(crate::runs::workers()?)
        .build()
        .map_err(|e| Error(format!("cannot start worker threads: {e}")))?;
    let started = std::time::Instant::now();
    for spec in &specs {
        let (netlist_path, nl) = match netlist_kind {
            "plain" => (kit.hd_netlist.clone(), netlist::read_spice(&kit.hd_netlist)?),
            _ => {
                let p = extracted_dir.join(format!("{}.spice", spec.name));
                if !p.is_file() {
                    bail!("{}: extracted netlist missing (made by `make layout`)", p.display());
                }
                let n = netlist::read_spice(&p)?;
                (p, n)
            }
        };
        let sub = nl
            .get(spec.name)
            .ok_or_else(|| Error(format!("{}: no subcircuit {}", netlist_path.display(), spec.name)))?;
        // The plain netlist's file holds the whole library: write only the cell. Magic's file
        // may hold sub-cells the cell instantiates: write them all.
        let subckts = match netlist_kind {
            "plain" => sub.to_spice(),
            _ => nl.subckts.iter().map(|s| s.to_spice()).collect::<Vec<_>>().join(""),
        };
        let cell = pool.install(|| {
            characterise(kit, corner, netlist_kind, spec, sub, subckts, &header, &grid_lib, &grid_path, &runner, models.clone())
        })?;
        let written = liberty::write_library(
            &liberty::library_name("savt_hd", &corner.liberty_name()),
            &header,
            &CornerOut { name: corner.liberty_name(), temperature: corner.temp, voltage: corner.vdd },
            std::slice::from_ref(&cell.0),
        )?;
        let dir = out.join(corner.name).join(netlist_kind);
        let lib_path = dir.join(format!("{}.lib", spec.name));
        let tsv_path = dir.join(format!("{}.tsv", spec.name));
        write_atomic(&runner.run_dir.join(format!("{}.lib", spec.name)), &written)?;
        write_atomic(&runner.run_dir.join(format!("{}.tsv", spec.name)), &cell.1)?;
        write_atomic(&lib_path, &written)?;
        write_atomic(&tsv_path, &cell.1)?;
        eprintln!("savt: wrote {} and {}", lib_path.display(), tsv_path.display());
    }
    eprintln!(
        "savt: hot {} {} done in {:.1} s (run {})",
        corner.name,
        netlist_kind,
        started.elapsed().as_secs_f64(),
        runner.run_name()
    );
    Ok(())
}

/// Characterises one cell; returns its Liberty cell and its TSV text.
#[allow(clippy::too_many_arguments)]
fn characterise(
    kit: &Kit,
    corner: &Corner,
    kind: &str,
    spec: &CellSpec,
    sub: &Subckt,
    subckts: String,
    header: &Header,
    grid_lib: &liberty::Stmt,
    grid_path: &Path,
    runner: &Runner,
    models: Vec<PathBuf>,
) -> Result<(Cell, String)> {
    let th = header.thresholds;
    let max_transition = header.default_max_transition()?;
    let ts = header.time_scale()?;
    let cs = header.cap_scale()?;
    if let Some(v) = header.voltage("VPWR") {
        if (v - header.nom_voltage).abs() > 1e-9 {
            bail!("{}: VPWR voltage_map {v} differs from nom_voltage", header.source.display());
        }
    }
    let (kit_slews, kit_loads) = liberty::timing_axes(grid_lib, grid_path, spec.name, spec.output)?;
    let slews = refine(&kit_slews, REFINE);
    let loads = refine(&kit_loads, REFINE);
    let job = Job {
        kit,
        corner,
        kind,
        spec,
        subckts,
        sub,
        th,
        runner,
        models,
        jobs: rayon::current_num_threads(),
        origins: std::sync::Mutex::new(Vec::new()),
    };
    let make = |slew: f64, load: f64, wait: f64, tmax: f64| {
        let s_in = slew * ts * th.slew_derate;
        Point {
            slew,
            load,
            s_in,
            t_rise: ramp_time(s_in, th.slew_lower_rise, th.slew_upper_rise),
            t_fall: ramp_time(s_in, th.slew_lower_fall, th.slew_upper_fall),
            c: load * cs,
            wait1: wait,
            wait2: wait,
            tmax,
        }
    };
    // Stage 1: the fastest slew at every load; the step is set by the input.
    let s0 = slews[0];
    let first: Vec<Point> = loads
        .iter()
        .map(|&l| {
            let s_in = s0 * ts * th.slew_derate;
            make(s0, l, FIRST_WAIT_BASE + FIRST_WAIT_OHMS * l * cs, s_in / STEPS_PER_EDGE)
        })
        .collect();
    let r1 = job.run_points("s1", &first)?;
    // Each load's faster output edge (time between thresholds), over arcs and edges.
    let edge_of: Vec<f64> = r1
        .iter()
        .map(|(_, rs)| {
            measure::least(
                &rs.iter()
                    .flat_map(|r| [r.first.transition, r.second.transition])
                    .map(|x| x * th.slew_derate)
                    .collect::<Vec<_>>(),
            )
        })
        .collect();
    // Stage 2: every other slew.
    let mut second = Vec::new();
    for &s in &slews[1..] {
        for (j, &l) in loads.iter().enumerate() {
            let s_in = s * ts * th.slew_derate;
            let tmax = measure::least(&[s_in, edge_of[j]]) / STEPS_PER_EDGE;
            second.push(make(s, l, WAIT_BASE + WAIT_EDGES * edge_of[j], tmax));
        }
    }
    let r2 = job.run_points("s2", &second)?;
    let all: Vec<&(Point, Vec<ArcResult>)> = r1.iter().chain(r2.iter()).collect();
    // Tables, rows by slew, columns by load.
    let at = |si: usize, lj: usize| -> &Vec<ArcResult> {
        let (s, l) = (slews[si], loads[lj]);
        &all.iter().find(|(p, _)| p.slew == s && p.load == l).expect("every grid point was run").1
    };
    let run = runner.run_name();
    let mut tsv = String::from("cell\tcorner\tnetlist\trelated_pin\ttable\tslew\tload\tvalue\tunit\trun\n");
    // One row of the raw table: which cell, corner, netlist and run, then the value.
    let tsv_row = |tsv: &mut String, pin: &str, table: &str, slew: f64, load: f64, v: f64, unit: &str| {
        tsv.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            spec.name,
            corner.name,
            kind,
            pin,
            table,
            liberty::fmt(slew),
            liberty::fmt(load),
            liberty::fmt(v),
            unit,
            run
        ));
    };
    let tunit = header.units.iter().find(|u| u.0 == "time_unit").map(|u| u.1.clone()).unwrap_or_default();
    let cunit = format!("{}{}", header.cap_unit.0, header.cap_unit.1);
    let mut timings = Vec::new();
    let mut inputs = Vec::new();
    for (k, a) in spec.arcs.iter().enumerate() {
        let negative = a.sense == "negative_unate";
        let mut tables = Vec::new();
        // (kind, from first edge?, delay?)
        for (kind_name, first_edge, delay) in [
            ("cell_rise", !negative, true),
            ("cell_fall", negative, true),
            ("rise_transition", !negative, false),
            ("fall_transition", negative, false),
        ] {
            let mut values = vec![vec![0.0; loads.len()]; slews.len()];
            for (si, row) in values.iter_mut().enumerate() {
                for (lj, v) in row.iter_mut().enumerate() {
                    let r = &at(si, lj)[k];
                    let e = if first_edge { r.first } else { r.second };
                    *v = if delay { e.delay } else { e.transition } / ts;
                    tsv_row(&mut tsv, a.pin, kind_name, slews[si], loads[lj], *v, &tunit);
                }
            }
            tables.push(Table { kind: kind_name.to_string(), index_1: slews.clone(), index_2: loads.clone(), values });
        }
        timings.push(Timing {
            related_pin: a.pin.to_string(),
            timing_sense: a.sense.to_string(),
            timing_type: "combinational".to_string(),
            tables,
        });
        // Pin capacitance at the fastest slew and smallest load (stage 1's first point).
        let r = &at(0, 0)[k];
        let vdd = corner.vdd;
        let rise_c = r.q_first / vdd / cs;
        let fall_c = -r.q_second / vdd / cs;
        if rise_c <= 0.0 || fall_c <= 0.0 {
            bail!("arc {}: pin charge has the wrong sign (rise {rise_c}, fall {fall_c})", a.pin);
        }
        for (n, v) in [("rise_capacitance", rise_c), ("fall_capacitance", fall_c)] {
            tsv_row(&mut tsv, a.pin, n, slews[0], loads[0], v, &cunit);
        }
        inputs.push(InputPin {
            name: a.pin.to_string(),
            rise_capacitance: rise_c,
            fall_capacitance: fall_c,
            max_transition,
        });
    }
    // The output's limits from its own transition tables (section 4.5).
    let transitions: Vec<(String, &Table)> = timings
        .iter()
        .flat_map(|tm| {
            tm.tables
                .iter()
                .filter(|tb| tb.kind.ends_with("_transition"))
                .map(move |tb| (format!("{} {}->{} {}", spec.name, tm.related_pin, spec.output, tb.kind), tb))
        })
        .collect();
    let named: Vec<(&str, &Table)> = transitions.iter().map(|(n, tb)| (n.as_str(), *tb)).collect();
    let max_capacitance = liberty::max_capacitance(max_transition, &named)?;
    let area = crate::layoutview::area(&kit.hd_mag(spec.name), &kit.magic_dir())?;
    let netlist_said = match kind {
        "plain" => "plain netlist (the kit's hd SPICE netlist)".to_string(),
        _ => "extracted netlist (Magic, from the kit's layout, with parasitic capacitance)".to_string(),
    };
    let mut note = format!(
        "savt hot, run {run} (ngspice waveforms made by run(s) {}): corner {} = {}, {} C, {:.2} V;\n\
         {netlist_said}.\n\
         Grid: the index axes of {} in sky130_fd_sc_hd__{}.lib, with the geometric mean\n\
         inserted between neighbouring values. Delay {}-{} %, transition {}-{} % / {};\n\
         pin capacitance: charge from the input ramp source over each edge / VDD at slew {} and load {}.\n\
         max_transition: the header's default_max_transition; max_capacitance: the last load index,\n\
         or where a transition at a slew within max_transition exceeds it, the load at which the\n\
         greatest one reaches it, interpolated in these tables. Area: the placement box of the\n\
         kit's layout view {}.mag; cell_footprint: the name without its drive strength.",
        job.origins.lock().unwrap().join(", "),
        corner.name,
        corner.process,
        corner.temp,
        corner.vdd,
        spec.name,
        corner.grid_reference,
        th.input_rise * 100.0,
        th.output_fall * 100.0,
        th.slew_lower_rise * 100.0,
        th.slew_upper_rise * 100.0,
        th.slew_derate,
        liberty::fmt(slews[0]),
        liberty::fmt(loads[0]),
        spec.name,
    );
    if corner.temp > 125.0 {
        note.push_str(&format!(
            "\n{} C lies outside the models' -40 to 125 C range: these tables extrapolate the models.",
            corner.temp
        ));
    }
    let cell = Cell {
        name: spec.name.to_string(),
        note,
        area,
        footprint: liberty::cell_footprint(spec.name)?,
        pg_pins: spec.supplies.iter().map(|(n, t, _)| PgPin { name: n.to_string(), pg_type: t.to_string() }).collect(),
        inputs,
        outputs: vec![OutputPin {
            name: spec.output.to_string(),
            function: spec.function.to_string(),
            max_transition,
            max_capacitance,
            timings,
        }],
    };
    Ok((cell, tsv))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_labels() {
        assert_eq!(corner_label("tt", 150.0, 1.8), "tt_150C_1v80");
        assert_eq!(corner_label("tt", 25.0, 1.8), "tt_025C_1v80");
        assert_eq!(corner_label("ss", -40.0, 1.44), "ss_n40C_1v44");
        assert_eq!(corner_label("ff", 100.0, 1.95), "ff_100C_1v95");
    }

    #[test]
    fn corners_of_the_specification() {
        let h = corner("hot150").unwrap();
        assert_eq!((h.process, h.temp, h.vdd, h.built), ("tt", 150.0, 1.8, true));
        let t = corner("tt100").unwrap();
        assert_eq!((t.process, t.temp, t.vdd, t.built), ("tt", 100.0, 1.8, true));
        assert_eq!(h.grid_reference, "tt_100C_1v80");
        assert_eq!(t.grid_reference, "tt_100C_1v80");
        assert!(corner("hot125").is_ok());
        let e = corner("warm").unwrap_err();
        assert!(e.0.contains("unknown corner 'warm'") && e.0.contains("hot150"), "{}", e.0);
    }

    #[test]
    fn rows_of_misses() {
        assert_eq!(row("sky130_fd_sc_hd__nand3_1", "hot125"), "C-hd-nand3_1-hot125");
        assert_eq!(row("sky130_fd_sc_hd__a21oi_2", "hot150"), "C-hd-a21oi_2-hot150");
        assert_eq!(row("sky130_fd_sc_hdll__xor2_1", "tt025"), "C-hdll-xor2_1-tt025");
    }

    #[test]
    fn refine_keeps_every_kit_value_and_adds_geometric_means() {
        let r = refine(&[0.01, 0.04, 0.16], 1);
        assert_eq!(r, vec![0.01, 0.02, 0.04, 0.08, 0.16]);
        assert_eq!(refine(&[0.01, 0.04], 0), vec![0.01, 0.04]);
        let k = [0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184];
        let r = refine(&k, 1);
        assert_eq!(r.len(), 13);
        for (i, x) in k.iter().enumerate() {
            assert_eq!(r[2 * i], *x);
        }
        assert!(r.windows(2).all(|w| w[0] < w[1]));
    }

    #[test]
    fn ramp_is_the_slew_over_the_threshold_span() {
        // 20-80 %: full swing = slew / 0.6 (the kit's "ramp": 0.5 -> 0.8333).
        assert!((ramp_time(0.5, 0.2, 0.8) - 0.5 / 0.6).abs() < 1e-15);
    }

    fn sub(ports: &[&str]) -> Subckt {
        Subckt {
            name: "sky130_fd_sc_hd__nand3_1".into(),
            ports: ports.iter().map(|s| s.to_string()).collect(),
            devices: vec![],
            others: vec![],
            file: PathBuf::from("x.spice"),
            line: 3,
        }
    }

    #[test]
    fn ports_connect_by_name_in_any_order() {
        let spec = cell_spec("sky130_fd_sc_hd__nand3_1").unwrap();
        let arc = &spec.arcs[1]; // B
        let kit_order = sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(connect(&kit_order, &spec, arc, "b").unwrap(), "vpwr in_b vpwr 0 0 vpwr vpwr out_b");
        let magic_order = sub(&["VPWR", "Y", "b", "VGND", "C", "A", "VNB", "VPB"]);
        assert_eq!(connect(&magic_order, &spec, arc, "b").unwrap(), "vpwr out_b in_b 0 vpwr vpwr 0 vpwr");
        let e = connect(&sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR"]), &spec, arc, "b").unwrap_err();
        assert!(e.0.contains("x.spice:3") && e.0.contains("no port 'Y'"), "{}", e.0);
        let e = connect(&sub(&["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]), &spec, arc, "b").unwrap_err();
        assert!(e.0.contains("port 'D'"), "{}", e.0);
    }

    #[test]
    fn split_balances_and_keeps_order() {
        let p = |tmax: f64| Point {
            slew: 0.1,
            load: 0.001,
            s_in: 1e-10,
            t_rise: 1e-10,
            t_fall: 1e-10,
            c: 1e-15,
            wait1: 1e-9,
            wait2: 1e-9,
            tmax,
        };
        let pts: Vec<(usize, Point)> = [1e-12, 1e-11, 1e-12, 1e-11].iter().map(|&t| p(t)).enumerate().collect();
        let g = split(&pts, 2);
        assert_eq!(g.len(), 2);
        assert!(g.iter().all(|x| x.windows(2).all(|w| w[0] < w[1])));
        let mut all: Vec<usize> = g.concat();
        all.sort();
        assert_eq!(all, vec![0, 1, 2, 3]);
        // The two costly points go to different groups.
        assert!(g.iter().all(|x| x.iter().filter(|&&k| pts[k].1.tmax == 1e-12).count() == 1));
        assert_eq!(split(&pts[..1], 2).len(), 1);
    }
    /// A piecewise-linear waveform sampled every 1e-11 s from 0 to `stop`.
    fn pwl(pts: &[(f64, f64)], stop: f64) -> (Vec<f64>, Vec<f64>) {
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

    fn th() -> Thresholds {
        crate::measure::tests::hd_thresholds()
    }

    /// A point whose input ramps take 1e-10 s (20-80 %: 6e-11 s), with waits of 1e-9 s: the
    /// input rises over [1e-10, 2e-10] and falls over [1.2e-9, 1.3e-9]; stop at 2.3e-9.
    fn point(tmax: f64) -> Point {
        Point {
            slew: 0.06,
            load: 0.001,
            s_in: 6e-11,
            t_rise: 1e-10,
            t_fall: 1e-10,
            c: 1e-15,
            wait1: 1e-9,
            wait2: 1e-9,
            tmax,
        }
    }

    /// Waveforms of the three arcs; arc k's output is later by k*1e-11 s; `end` is the output's
    /// level at the stop time.
    fn block(end: f64) -> wrdata::Block {
        let stop = 2.3e-9;
        let mut names = vec!["time".to_string()];
        let mut cols = Vec::new();
        let (t, _) = pwl(&[(0.0, 0.0)], stop);
        cols.push(t);
        for (k, tag) in ["a", "b", "c"].iter().enumerate() {
            let d = k as f64 * 1e-11;
            let (_, vin) = pwl(&[(1e-10, 0.0), (2e-10, 1.8), (1.2e-9, 1.8), (1.3e-9, 0.0)], stop);
            // Falls over [2e-10, 4e-10] (+d), rises over [1.35e-9, 1.45e-9] (+d).
            let (_, vout) = pwl(
                &[(2e-10 + d, 1.8), (4e-10 + d, 0.0), (1.35e-9 + d, 0.0), (1.45e-9 + d, 1.8), (2.0e-9, 1.8), (2.3e-9, end)],
                stop,
            );
            // 1e-5 A into the pin during the rise, out of it during the fall, as trapezoids
            // of 8e-11 s top and 1e-11 s sides: 9e-16 C each.
            let (_, i) = pwl(
                &[(1e-10, 0.0), (1e-10 + 1e-11, -1e-5), (2e-10 - 1e-11, -1e-5), (2e-10, 0.0), (1.2e-9, 0.0), (1.2e-9 + 1e-11, 1e-5), (1.3e-9 - 1e-11, 1e-5), (1.3e-9, 0.0)],
                stop,
            );
            names.extend([format!("v(in_{tag})"), format!("v(out_{tag})"), format!("i(v{tag})")]);
            cols.extend([vin, vout, i]);
        }
        wrdata::Block { names, cols }
    }

    #[test]
    fn judge_measures_each_arc_and_edge() {
        let spec = cell_spec("sky130_fd_sc_hd__nand3_1").unwrap();
        let v = judge(&spec, 1.8, &th(), &point(5e-12), &block(1.8), "x.dat").unwrap();
        let Verdict::Done(r) = v else { panic!("{v:?}") };
        assert_eq!(r.len(), 3);
        for (k, a) in r.iter().enumerate() {
            let d = k as f64 * 1e-11;
            // First edge: input 50 % at 1.5e-10, output falls, 50 % at 3e-10 + d.
            assert!((a.first.delay - (1.5e-10 + d)).abs() < 1e-15, "{k} {a:?}");
            assert!((a.first.transition - 1.2e-10).abs() < 1e-15, "{k} {a:?}");
            // Second edge: input 50 % at 1.25e-9, output rises, 50 % at 1.4e-9 + d.
            assert!((a.second.delay - (1.5e-10 + d)).abs() < 1e-15, "{k} {a:?}");
            assert!((a.second.transition - 6e-11).abs() < 1e-15, "{k} {a:?}");
            assert!((a.q_first - 9e-16).abs() < 1e-20, "{k} {a:?}");
            assert!((a.q_second + 9e-16).abs() < 1e-20, "{k} {a:?}");
        }
    }

    #[test]
    fn judge_asks_for_a_finer_step_or_a_longer_wait() {
        let spec = cell_spec("sky130_fd_sc_hd__nand3_1").unwrap();
        // Faster edge 6e-11 s: a step of 2e-11 s is coarser than 6e-11 / 5.
        let v = judge(&spec, 1.8, &th(), &point(2e-11), &block(1.8), "x.dat").unwrap();
        let Verdict::Again(q, why) = v else { panic!("{v:?}") };
        assert!((q.tmax - 6e-11 / STEPS_PER_EDGE).abs() < 1e-20, "{q:?}");
        assert!(why.contains("step"), "{why}");
        // Just inside the check: 6e-11 / 5 = 1.2e-11 s passes.
        assert!(matches!(judge(&spec, 1.8, &th(), &point(1.2e-11), &block(1.8), "x.dat").unwrap(), Verdict::Done(_)));
        // The output ends 0.01 V from its rail, more than 0.2 % of 1.8 V: waits double.
        let v = judge(&spec, 1.8, &th(), &point(5e-12), &block(1.79), "x.dat").unwrap();
        let Verdict::Again(q, why) = v else { panic!("{v:?}") };
        assert_eq!((q.wait1, q.wait2), (2e-9, 2e-9));
        assert!(why.contains("not within"), "{why}");
        // 0.003 V from it, within 0.2 % (0.0036 V): done.
        assert!(matches!(judge(&spec, 1.8, &th(), &point(5e-12), &block(1.797), "x.dat").unwrap(), Verdict::Done(_)));
    }

    #[test]
    fn judge_fails_on_a_missing_column() {
        let spec = cell_spec("sky130_fd_sc_hd__nand3_1").unwrap();
        let mut b = block(1.8);
        b.names[4] = "v(in_x)".into();
        let e = judge(&spec, 1.8, &th(), &point(5e-12), &b, "x.dat").unwrap_err();
        assert!(e.0.contains("x.dat") && e.0.contains("v(in_b)"), "{}", e.0);
    }

    #[test]
    fn deck_holds_every_arc_connected_by_name_and_every_point() {
        let kit = Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
        let nl = netlist::read_spice(&kit.hd_netlist).unwrap();
        let sub = nl.get("sky130_fd_sc_hd__nand3_1").unwrap();
        let spec = cell_spec(sub.name.as_str()).unwrap();
        let work = std::env::temp_dir().join(format!("savt-cells-deck-{}", std::process::id()));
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
        };
        let d = job.deck("t", &[point(1e-12), point(2e-12)]).unwrap();
        let t = &d.text;
        assert!(t.contains("set num_threads=1") && t.contains("option temp=150"));
        assert!(t.contains(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y"));
        // Kit port order A B C VGND VNB VPB VPWR Y: the arc's pin to its source, the others high.
        assert!(t.contains("Xa in_a vpwr vpwr 0 0 vpwr vpwr out_a sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Xb vpwr in_b vpwr 0 0 vpwr vpwr out_b sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Xc vpwr vpwr in_c 0 0 vpwr vpwr out_c sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("alter @vc[pulse] = [ 0 1.8 $&pd $&pr $&pf $&ph 1 ]"));
        assert!(t.contains("while i < 2"));
        assert!(t.contains("compose vstep values 1.0000000000e-12 2.0000000000e-12 0\n"));
        assert!(t.contains("wrdata tran.dat v(in_a) v(out_a) i(va) v(in_b) v(out_b) i(vb) v(in_c) v(out_c) i(vc)"));
        assert!(!t.contains("{{"));
        let _ = std::fs::remove_dir_all(&work);
    }
}
