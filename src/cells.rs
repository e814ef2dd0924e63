//! `savt hot`: characterises a cell at a corner with ngspice and writes its Liberty (the
//! specification, sections 2.4 and 4.1-4.5).
//!
//! **Corners** (section 4.1): hot150 (tt, 150 C, 1.80 V) and tt100 (tt, 100 C, 1.80 V) are
//! built; hot125, tt025 and ff100 stop with the not-built error of their row
//! (`C-hd-<cell>-<corner>`), any other name with an error listing the corners.
//!
//! **Cells** (sections 1.2, 4.4, 4.5): the seven hd cells of the specification. What savt
//! knows of a cell is read from the kit's Liberty of the corner's grid reference: its pins,
//! the output's `function` and `three_state`, and the output's timing groups (related_pin,
//! timing_sense, timing_type), never a table value (`cell_spec`). The conditions of each arc
//! come from the function (`logic`): a group is run in every state of the other inputs that
//! sensitises it, and each table point holds the greatest value over those states
//! (`greatest_over_states`); each state's values go to the cell's TSV and the cell report's
//! states section (`cell-states.txt`). A pin the output follows in both senses (xor2_1,
//! mux2i_1's S) has a positive_unate and a negative_unate group, each run in its own states.
//! einvp_2's three_state_enable and three_state_disable groups from TE are measured with a pull
//! on the output (`R_PULL`, `DISABLE_STEP`, `measure::release_timing`). An hdll cell, or a name
//! that is empty, a path, or not one of the specification's cells stops with an error saying
//! which (`check_cell`).
//!
//! **Netlists** (section 4.6): `plain` is the kit's hd SPICE subcircuit, `extracted` the
//! subcircuit of the same name in `<extracted-dir>/<cell>.spice` (Magic's, from the kit's
//! layout), written with every other subcircuit of that file. Its ports are connected by name,
//! never by position (Magic's port order differs from the kit's).
//!
//! **Header and grid** (sections 4.2, 4.3). The header (units, thresholds, slew derate, default
//! limits, nominal process, voltage map) is read at run time from the kit's
//! `sky130_fd_sc_hd__tt_100C_1v80.lib`, and refused, before any run, unless its units and
//! thresholds are the specification's (`liberty::check_spec_header`; the grid reference's
//! header too, since its axes are read in its units); the corner's temperature and supply go
//! into `nom_*`, `operating_conditions` and the library name. The grid is the index axes of
//! the cell's timing tables in the kit file of the corner's grid reference (tt_100C_1v80 for both
//! corners); only axes are read. savt adds the geometric mean between each pair of
//! neighbouring index values (`REFINE`), and two in the slew axis's last interval
//! (`REFINE_LAST_SLEW`), so a 7x7 kit grid is written as 14x13. How close
//! OpenSTA's interpolation of the written grid comes to direct runs between its points is gate
//! G2's to judge (section 5.3); its report (reports/g2-unseen.txt) gives the figures with the
//! runs that made them.
//!
//! **Transients.** One deck (`templates/cell_tran.sp`) holds a copy of the cell per timing group
//! and sensitising state, each with its own ramp source and load (`templates/cell_arc.sp`; a
//! three_state_enable copy also its pull switch, `cell_arc_enable.sp`, a three_state_disable
//! copy its pull, `cell_arc_disable.sp`), and loops over (slew, load) points inside one ngspice
//! session (`alter` of the sources and loads, `templates/cell_arc_alter.sp`), since loading the
//! models costs seconds per process. Each input ramp is linear; its time between the slew
//! thresholds is the index slew times the slew derate (20-80 % and 1.0 on this kit: full
//! swing = slew / 0.6, the kit's "ramp" driver waveform). Every edge starts from the steady
//! state of the DC operating point: each combinational state has a copy whose pin starts low
//! and rises and one whose pin starts high and falls, and each point is one transient in which
//! every pin makes that one edge (an edge measured shortly after the opposite one reads the
//! history of a stack's internal node, which takes tens of ns to settle). cell_rise and
//! rise_transition come from the copies whose output rises, cell_fall and fall_transition from
//! those whose output falls; an enable copy's pin rises (its output from high impedance to its
//! level), a disable copy's falls (its output released). Delay is the output's
//! threshold crossing (50 %) minus the input's; transition the time between the output's slew
//! thresholds divided by the derate. Crossings are measured by `measure` on the `wrdata`
//! waveforms, interpolated between time points.
//!
//! **Time step** (the note "Kit and tool facts", section "ngspice 45 with
//! libs.tech/combined/sky130.lib.spice": tie the maximum step to the faster of the input ramp
//! and the output edge): the maximum step of a point is the faster of the input's
//! threshold-to-threshold time and the output's edge, divided by `STEPS_PER_EDGE`. The output
//! edge is not known before a run, so the first stage runs the fastest slew at every load
//! (step set by the input, which is then the faster), then the slowest slew at every load
//! (step set by the first stage's output edges), and the second stage takes each load's faster
//! output edge guessed between the two for the step (`edge_guess`), and the first stage's
//! slowest for the wait after the edge. After every run each point is checked: the step used must be at most the faster of
//! input and measured output edges over `STEPS_CHECK`, and the output must have settled within
//! `SETTLE_TOL` of its rail at the end. A point that fails is run again with the step from its
//! measured edges, or with its wait doubled, at most `ATTEMPTS` times; then the command stops
//! naming the point.
//!
//! **Input pin capacitance** (section 4.4). A run of its own per hold, at the fastest slew and
//! the smallest load of the grid (`templates/cell_pincap.sp`): per input pin two copies of the
//! cell with the pin's arc conditions (other inputs tied to VPWR), one whose input starts low
//! (rises, is held, falls, is held), one whose input starts high (falls, held, rises, held).
//! The transient starts from the DC operating point, so each copy's first edge starts from the
//! steady state. The charge the ideal source delivers is integrated inside ngspice (a current-
//! controlled source copies the source's current into a 1 pF capacitor: the charge is summed
//! on ngspice's own time points with its own integration rule; a trapezoid sum of the sampled
//! current, ngspice's `meas ... integ`, came out 0.6 % low on the first edges at these time
//! points in probe run work/checks/pincap_probe3-20261217-102117-30426). Each ramp is a PWL
//! whose corners force time points along the ramp (`PINCAP_RAMP_PIECES`) and at geometric
//! steps after it (`PINCAP_PER_OCTAVE` per doubling), so a hold of microseconds costs a few
//! thousand time points. rise_capacitance is the first edge's charge of the copy that
//! starts low over the supply, fall_capacitance the charge taken back over the first edge of
//! the copy that starts high, capacitance their mean.
//!
//! *Settling* (the tables' rule, `SETTLE_TOL`, applied to the charge): after a falling input
//! the floating internal nodes of a stack (nand3_1's a_109_47# and a_193_47# for pins B and C)
//! recharge only through sub-threshold current, and the charge creeps for hundreds of ns: the
//! tables' waits had left the falling edge's charge 0.9 to 1.5 % short (savt runs
//! hot-hot150-plain-20261217T081038Z-17647, hot-hot150-extracted-20261217T081057Z-17695,
//! hot-tt100-plain-20261217T081120Z-17733, hot-tt100-extracted-20261217T081139Z-17759, against
//! the checks' figure). A whole cycle returns every node to its steady state once it has
//! settled, so the charge left in the cell after the cycle (the integrator's end value against
//! its start) measures what the edges have not yet moved. The hold is `PINCAP_FIRST_HOLD`,
//! doubled up to `PINCAP_HOLDS` times (several holds at once, one per worker); the shortest
//! hold after which, for every pin, state and both copies, less than `SETTLE_TOL` (0.2 %) of
//! the first edge's charge is left is taken. If none settles, the command stops naming the
//! pins and what was left. Earlier runs doubled the hold from 2 ns and took 128 ns to 1024 ns
//! for nand3_1 (savt runs hot-hot150-plain-20261217T102812Z-3479 to
//! hot-tt100-extracted-20261217T103124Z-4085); xor2_1's pin B with A low still had 1.3 % of its
//! rise left after 4.1 us at 150 C and settled at 16.4 us (savt run
//! hot-hot150-plain-20261217T145854Z-22564), so one hold of 1.05 ms is now run: it costs a few
//! hundred time points where each shorter hold tried costs a model load. (A hold doubled until
//! the charge changes by less than 0.2 % between the hold and half of it does not do: the creep
//! runs at 0.09-0.15 % per doubling of the time from 2 to 64 ns, so that rule stops at 4 ns with
//! the falling edge still 0.6-1.1 % short; run work/checks/pincap-20261217-103456-6106.)
//!
//! **Output limits and cell attributes** (section 4.5). Every pin's max_transition is the
//! header's default_max_transition; the output's max_capacitance follows from its own written
//! transition tables (`liberty::max_capacitance`). area is the placement box of the kit's Magic
//! view of the cell (`layoutview`), never the kit's Liberty; cell_footprint is the cell's name
//! without its drive-strength suffix (`liberty::cell_footprint`).
//!
//! **Output.** `<out>/<corner>/<netlist>/<cell>.lib` (a whole library holding the cell) and
//! `<cell>.tsv` (every measured value), with copies in the run folder
//! `work/runs/hot-<corner>-<netlist>-<stamp>`. Every target is checked before any run, and the
//! files of all the cells of one command are written as one set after the last cell
//! (`outputs`): a failure leaves every earlier file as it was.
use crate::bail;
use crate::runs::deck::fill_template;
use crate::error::{first_few, not_built, Error, Result};
use crate::runs::outputs::Outputs;
use crate::kit::Kit;
use crate::liberty::{self, Cell, CornerOut, Header, InputPin, OutputPin, PgPin, Table, Timing};
use crate::measure::{self, Edge, Thresholds};
use crate::netlist::{self, Subckt};
use crate::runs::deck::Deck;
use crate::runs::ngspice::model_files;
use crate::runs::runner::Runner;
use crate::runs::wrdata;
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
    /// Built: savt characterises cells at this corner (the others stop with their row's
    /// not-built error).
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
/// Points inserted in the last interval of the slew axis instead: where the slowest input ramps
/// make an enabled output move before the input's 50 % crossing, the delay bends most (einvp_2's
/// three_state_enable cell_fall runs from +21 ps to -39 ps across the kit's last interval at the
/// lightest loads), and one inserted point left OpenSTA's interpolation 2.2-2.35 ps from the
/// checks' runs, past gate G2's 2 ps (checks run work/checks/g2-20261217-155251-27334).
pub const REFINE_LAST_SLEW: usize = 2;
/// Maximum time step = the faster edge / this.
pub const STEPS_PER_EDGE: f64 = 10.0;
/// A point whose step exceeds the faster measured edge / this is run again.
pub const STEPS_CHECK: f64 = 5.0;
/// The output must be within this fraction of the supply of its rail before the next edge and
/// at the end.
pub const SETTLE_TOL: f64 = 0.002;
/// Runs of one point at most (the first and the re-runs).
pub const ATTEMPTS: usize = 3;
/// The points of a deck whose transient failed with "Timestep too small" run again with their
/// waits longer by this fraction (`Job::run_points`).
pub const NUDGE: f64 = 0.002;
/// Delay before the first ramp (s).
const T_DELAY: f64 = 1e-10;
/// Three-state groups (the specification, section 4.4): the pull on the output, to the rail
/// opposite the level the enabled output is driven to (ohms). For three_state_enable it holds
/// the output there through a switch that opens at T_DELAY / 2, before the related pin starts
/// to rise (the output then floats there on its load until the cell drives it); for
/// three_state_disable it is connected throughout, and the output is released when it has moved
/// `DISABLE_STEP` of the supply from the level it was held at toward the pull's rail. The pull
/// moves the held level off the rail (the cell's driver against 20 kOhm); each run writes the
/// held level of every disable point in the cell's TSV (`held_level`), and a held level within
/// the step of the pull's rail stops the run.
pub const R_PULL: f64 = 20e3;
pub const DISABLE_STEP: f64 = 0.1;
/// Bound on a transient by count (the specification, section 2.5: a run that does not converge
/// stops with an error naming the run): a deck's `stop after` is `BOUND_FACTOR` times what its
/// most demanding point needs (stop time over largest step, plus every corner of its sources)
/// plus `BOUND_EXTRA`. A point that reaches it makes the deck say so and quit
/// (`runs::ngspice::BOUND_MARK`).
pub const BOUND_FACTOR: f64 = 4.0;
pub const BOUND_EXTRA: usize = 1000;

/// The bound on accepted time points of one transient (see `BOUND_FACTOR`).
pub fn time_point_bound(t_stop: f64, tmax: f64, corners: usize) -> usize {
    (BOUND_FACTOR * ((t_stop / tmax).ceil() + corners as f64)) as usize + BOUND_EXTRA
}

/// Largest bound a deck may set: ngspice writes a vector value of a million or more with an
/// exponent, which `stop after` does not read as a count.
pub const BOUND_MAX: usize = 999_999;

/// A bound within `BOUND_MAX`, or an error naming the deck.
fn checked_bound(b: usize, deck: &str) -> Result<usize> {
    if b > BOUND_MAX {
        bail!("deck {deck}: a point would need a bound of {b} time points, more than {BOUND_MAX}; not run");
    }
    Ok(b)
}

/// The bounds a deck sets, one per point: its `compose vbound values ... 0` line (the last 0
/// ends the list), or its one `stop after N` line.
pub fn deck_bounds(text: &str) -> Option<Vec<usize>> {
    for l in text.lines() {
        let t = l.trim();
        if let Some(rest) = t.strip_prefix("compose vbound values ") {
            let mut v = rest.split_whitespace().map(|n| n.parse::<usize>().ok()).collect::<Option<Vec<_>>>()?;
            if v.pop() != Some(0) || v.is_empty() {
                return None;
            }
            return Some(v);
        }
        if let Some(n) = t.strip_prefix("stop after ").and_then(|n| n.trim().parse().ok()) {
            return Some(vec![n]);
        }
    }
    None
}

/// Corners of one PULSE input source over a point: delay end, ramp ends, high end, fall end.
const PULSE_CORNERS: usize = 5;
/// Pin charge runs: the first hold after each edge (s), and the most holds run, each twice the
/// one before (`Job::pin_charges`). One hold of 2^19 x 2 ns (1.05 ms) is run: the floating
/// internal nodes of some cells (xor2_1's pin B at 150 C) take microseconds to recharge through
/// sub-threshold current, and a hold costs only `PINCAP_PER_OCTAVE` time points per doubling,
/// while each further run costs a model load. The hold taken is written in the library's note
/// and in the TSV (`pincap_hold`).
pub const PINCAP_FIRST_HOLD: f64 = 1.048576e-3;
pub const PINCAP_HOLDS: usize = 1;
/// Forced time points of a pin charge run: each ramp in this many pieces (as `STEPS_PER_EDGE`
/// for the tables), then this many per doubling of the time since the ramp ended. With these
/// and the largest step below, the rising edges' charge (which settles within nanoseconds)
/// came within 0.001 % of the checks' AC figure on every pin in the four savt runs named in the
/// module documentation (reports/pin-capacitance.txt).
const PINCAP_RAMP_PIECES: usize = 10;
const PINCAP_PER_OCTAVE: usize = 8;
/// Largest time step of a pin charge run: the hold over this.
const PINCAP_STEPS_PER_HOLD: f64 = 100.0;
/// The integrator of a pin charge run: v(q) * PINCAP_CQ is the charge (C). 1 pF keeps v(q) at
/// a few mV: a 1 fF counter, at volts, lost 0.09 % of pin A's charge to a leak over a 2 us
/// hold (probe run work/checks/pincap_probe3-20261217-101948-29670); PINCAP_RQ (the DC path
/// for the operating point; time constant 1000 s) takes under 3e-6 of the charge over the two
/// holds of a run.
const PINCAP_CQ: f64 = 1e-12;
const PINCAP_RQ: f64 = 1e15;
/// First-stage wait after a ramp, before any output edge is known: this plus
/// `FIRST_WAIT_OHMS` times the load (s).
const FIRST_WAIT_BASE: f64 = 5e-10;
const FIRST_WAIT_OHMS: f64 = 60e3;
/// Stage 2's guess of an output edge between the fastest and the slowest slew: this fraction of
/// the straight line between the edges measured there (`edge_guess`).
const EDGE_GUESS: f64 = 0.7;
/// Second-stage wait after a ramp: this plus `WAIT_EDGES` measured output edges (s).
const WAIT_BASE: f64 = 2e-10;
const WAIT_EDGES: f64 = 6.0;
/// Second-stage wait after a three-state output's release: this many of its measured release
/// transitions (20-80 % of its way to the pull's rail, about 1.4 time constants of the pull on
/// the load): the 80 % point lies 1.6 time constants after the release starts.
const RELEASE_WAITS: f64 = 2.5;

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

/// What a timing group measures.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    /// `combinational`: the output follows the related pin in the group's sense.
    Combinational,
    /// `three_state_enable`: the related pin's edge takes the output from high impedance to
    /// driven.
    Enable,
    /// `three_state_disable`: the related pin's edge releases the driven output.
    Disable,
}

/// A state of the other inputs: each input and its level (true: VPWR).
pub type State = Vec<(String, bool)>;

/// `A1=0,A2=1` (`-` for a cell of one input).
pub fn state_text(s: &State) -> String {
    if s.is_empty() {
        return "-".to_string();
    }
    s.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect::<Vec<_>>().join(",")
}

/// One timing group of the cell's output, as the kit's Liberty has it, with every state of the
/// other inputs that sensitises it (from the cell's function).
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub pin: String,
    pub sense: String,
    pub timing_type: String,
    pub kind: ArcKind,
    pub states: Vec<State>,
}

/// One copy of the cell in a transient deck: a group's related pin driven by a ramp (it rises,
/// then falls), the other inputs tied to one sensitising state.
#[derive(Debug, Clone, PartialEq)]
pub struct Copy {
    pub group: usize,
    pub state: usize,
    /// Node and element suffix, unique in the deck (`b1_2_0`: pin, group, state).
    pub tag: String,
    pub pin: String,
    pub ties: State,
    pub kind: ArcKind,
    /// Combinational: the output's level once the input has risen. Enable and disable: the level
    /// the enabled output is driven to.
    pub value: bool,
    /// The related pin starts high (from the operating point) and falls; else it starts low and
    /// rises. Each edge is measured from the steady state of the operating point, so a
    /// combinational state has a copy of each; an enable copy rises, a disable copy falls.
    pub start_high: bool,
}

impl Copy {
    /// The related pin's edge.
    pub fn in_edge(&self) -> Edge {
        if self.start_high { Edge::Fall } else { Edge::Rise }
    }
    /// The output's edge (combinational and enable copies; a disable copy's output is released).
    pub fn out_edge(&self) -> Edge {
        let rises = match self.kind {
            ArcKind::Combinational => self.value != self.start_high,
            _ => self.value,
        };
        if rises { Edge::Rise } else { Edge::Fall }
    }
}

/// What savt knows of a cell it characterises: read from the kit's Liberty of the corner's grid
/// reference (pins, function, three_state and timing groups; never a table value), with the
/// sensitising states of each group worked out from the function (`cell_spec`).
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    /// `function` and `three_state` as the kit writes them.
    pub function: String,
    pub three_state: Option<String>,
    pub groups: Vec<Group>,
    pub copies: Vec<Copy>,
    /// Supply ports: name, Liberty pg_type, node in the deck.
    pub supplies: Vec<(&'static str, &'static str, &'static str)>,
}

/// The supply ports of every hd cell: name, pg_type, node in the decks.
pub const SUPPLIES: [(&str, &str, &str); 4] = [
    ("VGND", "primary_ground", "0"),
    ("VNB", "pwell", "0"),
    ("VPB", "nwell", "vpwr"),
    ("VPWR", "primary_power", "vpwr"),
];

impl CellSpec {
    /// Every state of the other inputs in which an input pin has an arc (the states of its
    /// groups, each once, in order): the states its pin capacitance is measured in.
    pub fn pin_states(&self, pin: &str) -> Vec<State> {
        let mut out: Vec<State> = Vec::new();
        for g in self.groups.iter().filter(|g| g.pin == pin) {
            for s in &g.states {
                if !out.contains(s) {
                    out.push(s.clone());
                }
            }
        }
        out
    }
}

/// A cell's pins, function, three_state and timing groups from the kit's Liberty `lib` (file
/// `path`), and each group's sensitising states from the function (the specification, section
/// 4.4):
/// - combinational, related pin P, sense s: every state of the other inputs in which the output
///   is enabled with P at either level and follows P in sense s (positive_unate: 1 with P high,
///   0 with P low; negative_unate the reverse); a pin the output follows in both senses
///   (xor2_1, mux2i_1 S) has a group of each sense, each with its own states;
/// - three_state_enable and three_state_disable, related pin P: every state of the other
///   inputs in which P's level decides whether the output is enabled; the enabling edge must be
///   P's rise (positive_unate, as the kit writes einvp_2's TE) and the disabling one its fall
///   (negative_unate): the decks raise every related pin first and lower it second.
///
/// A group without a sensitising state, a sense the function contradicts, or a pin the function
/// does not name stops with an error naming the file and line.
pub fn cell_spec(lib: &liberty::Stmt, path: &Path, name: &str) -> Result<CellSpec> {
    let origin = path.display().to_string();
    let cell = liberty::groups(lib, "cell")
        .find(|g| liberty::group_args(g).first().map(String::as_str) == Some(name))
        .ok_or_else(|| Error(format!("{origin}: no cell \"{name}\"")))?;
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for p in liberty::groups(cell, "pin") {
        let pin = liberty::group_args(p).first().cloned().unwrap_or_default();
        match liberty::simple(p, "direction") {
            Some("input") => inputs.push(pin),
            Some("output") => outputs.push((pin, p)),
            other => bail!("{origin}:{}: pin {pin} of {name}: direction {other:?}, not input or output", p.line()),
        }
    }
    let [(output, opin)] = <[_; 1]>::try_from(outputs).map_err(|o: Vec<_>| {
        Error(format!("{origin}:{}: cell {name} has {} output pins; savt characterises cells of one output", cell.line(), o.len()))
    })?;
    let at = |what: &str| format!("{origin}:{} ({name} pin {output} {what})", opin.line());
    let function = liberty::simple(opin, "function")
        .ok_or_else(|| Error(format!("{origin}:{}: {name} pin {output} has no function", opin.line())))?
        .to_string();
    let f = crate::logic::parse(&function, &at("function"))?;
    let three_state = liberty::simple(opin, "three_state").map(str::to_string);
    let ts = match &three_state {
        Some(s) => Some(crate::logic::parse(s, &at("three_state"))?),
        None => None,
    };
    for p in f.pins().iter().chain(ts.iter().flat_map(|e| e.pins()).collect::<Vec<_>>().iter()) {
        if !inputs.contains(p) {
            bail!("{}: names '{p}', which is not an input pin of the cell (inputs: {})", at("function"), inputs.join(" "));
        }
    }
    let level = |assign: &[(String, bool)], p: &str| assign.iter().find(|(q, _)| q == p).map(|(_, v)| *v);
    let mut groups = Vec::new();
    for tg in liberty::groups(opin, "timing") {
        let line = tg.line();
        let pin = liberty::simple(tg, "related_pin")
            .ok_or_else(|| Error(format!("{origin}:{line}: timing group of {name} has no related_pin")))?
            .to_string();
        let sense = liberty::simple(tg, "timing_sense")
            .ok_or_else(|| Error(format!("{origin}:{line}: timing group of {name} has no timing_sense")))?
            .to_string();
        let timing_type = liberty::simple(tg, "timing_type").unwrap_or("combinational").to_string();
        if !inputs.contains(&pin) {
            bail!("{origin}:{line}: related_pin {pin} is not an input pin of {name}");
        }
        let kind = match timing_type.as_str() {
            "combinational" => ArcKind::Combinational,
            "three_state_enable" => ArcKind::Enable,
            "three_state_disable" => ArcKind::Disable,
            t => bail!("{origin}:{line}: timing_type {t} of {name}: savt measures combinational, three_state_enable and three_state_disable groups"),
        };
        if !matches!(sense.as_str(), "positive_unate" | "negative_unate") {
            bail!("{origin}:{line}: timing_sense {sense} of {name}: the kit writes non-unate arcs as a positive_unate and a negative_unate group, and savt does too");
        }
        let others: Vec<&String> = inputs.iter().filter(|q| **q != pin).collect();
        let mut states = Vec::new();
        for m in 0..1usize << others.len() {
            let state: State = others.iter().enumerate().map(|(k, q)| ((*q).clone(), m >> k & 1 == 1)).collect();
            let with = |v: bool| {
                let mut a = state.clone();
                a.push((pin.clone(), v));
                a
            };
            let (lo, hi) = (with(false), with(true));
            let enabled = |a: &State| -> Result<bool> {
                match &ts {
                    Some(e) => Ok(!e.eval(&|p: &str| level(a, p))?),
                    None => Ok(true),
                }
            };
            let out = |a: &State| f.eval(&|p: &str| level(a, p));
            let (en_lo, en_hi) = (enabled(&lo)?, enabled(&hi)?);
            let take = match kind {
                ArcKind::Combinational => {
                    en_lo && en_hi && out(&lo)? != out(&hi)? && out(&hi)? == (sense == "positive_unate")
                }
                ArcKind::Enable | ArcKind::Disable => en_lo != en_hi,
            };
            if take {
                if kind != ArcKind::Combinational {
                    let want = if kind == ArcKind::Enable { "positive_unate" } else { "negative_unate" };
                    if !en_hi || sense != want {
                        bail!(
                            "{origin}:{line}: {timing_type} from {pin} of {name} ({sense}): savt measures an enable on the \
                             related pin's rise (positive_unate) and a disable on its fall (negative_unate); \
                             the function enables the output with {pin} {}",
                            if en_hi { "high" } else { "low" }
                        );
                    }
                }
                states.push(state);
            }
        }
        if states.is_empty() {
            bail!(
                "{origin}:{line}: the {sense} {timing_type} group from {pin} of {name}: no state of the other inputs \
                 sensitises it in the function \"{function}\"{}",
                three_state.as_ref().map(|s| format!(" (three_state \"{s}\")")).unwrap_or_default()
            );
        }
        groups.push(Group { pin, sense, timing_type, kind, states });
    }
    if groups.is_empty() {
        bail!("{origin}:{}: {name} pin {output} has no timing group", opin.line());
    }
    let mut copies = Vec::new();
    for (gi, g) in groups.iter().enumerate() {
        for (si, s) in g.states.iter().enumerate() {
            let mut hi = s.clone();
            hi.push((g.pin.clone(), true));
            // Combinational: the output once the pin has risen; enable and disable: the enabled
            // output (the pin high).
            let value = f.eval(&|p: &str| level(&hi, p))?;
            let starts: &[bool] = match g.kind {
                ArcKind::Combinational => &[false, true],
                ArcKind::Enable => &[false],
                ArcKind::Disable => &[true],
            };
            for &start_high in starts {
                copies.push(Copy {
                    group: gi,
                    state: si,
                    tag: format!("{}_{gi}_{si}{}", g.pin.to_ascii_lowercase(), if start_high { "h" } else { "l" }),
                    pin: g.pin.clone(),
                    ties: s.clone(),
                    kind: g.kind,
                    value,
                    start_high,
                });
            }
        }
    }
    Ok(CellSpec {
        name: name.to_string(),
        inputs,
        output,
        function,
        three_state,
        groups,
        copies,
        supplies: SUPPLIES.to_vec(),
    })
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
    refine_last(axis, extra, extra)
}

/// As `refine`, with `last` points (instead of `extra`) in the last interval.
pub fn refine_last(axis: &[f64], extra: usize, last: usize) -> Vec<f64> {
    let mut out = Vec::new();
    for (k, &x) in axis.iter().enumerate() {
        out.push(round10(x));
        if let Some(&y) = axis.get(k + 1) {
            let extra = if k + 2 == axis.len() { last } else { extra };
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

/// The instance line's nodes: each port of the subcircuit, by name, to its node: the driven pin
/// to `in_<tag>`, the output to `out_<tag>`, the other inputs to their level in `ties`, the
/// supplies to theirs.
pub fn connect(sub: &Subckt, spec: &CellSpec, pin: &str, ties: &State, tag: &str) -> Result<String> {
    let mut nodes = Vec::new();
    let mut seen = Vec::new();
    for p in &sub.ports {
        let node = if p.eq_ignore_ascii_case(pin) {
            format!("in_{tag}")
        } else if p.eq_ignore_ascii_case(&spec.output) {
            format!("out_{tag}")
        } else if let Some((_, high)) = ties.iter().find(|(q, _)| p.eq_ignore_ascii_case(q)) {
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
    let want = spec.inputs.iter().map(String::as_str).chain([spec.output.as_str()]).chain(spec.supplies.iter().map(|s| s.0));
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
    for i in &spec.inputs {
        if i != pin && !ties.iter().any(|(q, _)| q == i) {
            bail!("{}: input {i} has no level in the state of pin {pin}", spec.name);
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
    /// Wait after the ramp (s).
    pub wait: f64,
    /// Maximum time step (s).
    pub tmax: f64,
}

impl Point {
    /// The end of the slower ramp.
    pub fn t_ramped(&self) -> f64 {
        T_DELAY + self.t_rise.max(self.t_fall)
    }
    pub fn t_stop(&self) -> f64 {
        self.t_ramped() + self.wait
    }
    /// The pulse width the sources are given: longer than the run, so each makes one edge.
    pub fn t_high(&self) -> f64 {
        2.0 * self.t_stop()
    }
}

/// What one point measured on one copy (in the order of `CellSpec::copies`), in seconds: its
/// edge, and for a disable copy the level the output was held at before its release (V).
#[derive(Debug, Clone, PartialEq)]
pub struct ArcResult {
    pub edge: measure::EdgeTiming,
    pub held: Option<f64>,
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
    /// The most time points any transient of the cell took, against its deck's bound:
    /// (points, bound, deck).
    bound_use: std::sync::Mutex<(usize, usize, String)>,
}

fn sci(x: f64) -> String {
    format!("{x:.10e}")
}

impl Job<'_> {
    /// The deck of a group of (slew, load) points: one copy of the cell per group and state
    /// (`CellSpec::copies`), each with its own ramp source, load, and for a three-state group
    /// its pull (`templates/cell_arc*.sp`).
    fn deck(&self, name: &str, points: &[Point]) -> Result<Deck> {
        let mut arcs = String::new();
        let mut alters = String::new();
        let mut vectors = Vec::new();
        let mut corners = 0;
        let vdd = self.corner.vdd;
        for c in &self.spec.copies {
            let g = &self.spec.groups[c.group];
            let tag = c.tag.clone();
            let (v1, v2) = if c.start_high { (vdd, 0.0) } else { (0.0, vdd) };
            let ties: Vec<String> = c
                .ties
                .iter()
                .map(|(p, h)| format!("{p} tied {}", if *h { "high (VPWR)" } else { "low (VGND)" }))
                .collect();
            let ties = if ties.is_empty() { "no other input".to_string() } else { ties.join(", ") };
            // The pull of a three-state copy goes to the rail opposite the driven level.
            let (rail_node, rail_name) = if c.value { ("0", "VGND") } else { ("vpwr", "VPWR") };
            let mut fill = vec![
                ("arc", tag.clone()),
                ("pin", c.pin.clone()),
                ("out", self.spec.output.clone()),
                ("sense", g.sense.clone()),
                ("timing_type", g.timing_type.clone()),
                ("ties", ties),
                ("v1", format!("{v1}")),
                ("v2", format!("{v2}")),
                ("start", if c.start_high { "starts high and falls" } else { "starts low and rises" }.to_string()),
                ("nodes", connect(self.sub, self.spec, &c.pin, &c.ties, &tag)?),
                ("cell", self.sub.name.clone()),
            ];
            let template = match c.kind {
                ArcKind::Combinational => "cell_arc.sp",
                ArcKind::Disable => {
                    fill.push(("rail", rail_node.to_string()));
                    fill.push(("rail_name", rail_name.to_string()));
                    fill.push(("rpull", sci(R_PULL)));
                    "cell_arc_disable.sp"
                }
                ArcKind::Enable => {
                    corners += 3;
                    fill.push(("rail", rail_node.to_string()));
                    fill.push(("rail_name", rail_name.to_string()));
                    fill.push(("topen", sci(T_DELAY * 0.5)));
                    fill.push(("tclosed", sci(T_DELAY * 0.6)));
                    "cell_arc_enable.sp"
                }
            };
            arcs.push_str(&fill_template(template, &fill)?);
            // PULSE's first transition takes its TR: the fall time for a pin that starts high.
            let (r1, r2) = if c.start_high { ("$&pf", "$&pr") } else { ("$&pr", "$&pf") };
            alters.push_str(&fill_template(
                "cell_arc_alter.sp",
                &[
                    ("arc", tag.clone()),
                    ("v1", format!("{v1}")),
                    ("v2", format!("{v2}")),
                    ("r1", r1.to_string()),
                    ("r2", r2.to_string()),
                ],
            )?);
            vectors.push(format!("v(in_{tag}) v(out_{tag})"));
        }
        let col = |f: &dyn Fn(&Point) -> f64| points.iter().map(|p| sci(f(p))).collect::<Vec<_>>().join(" ");
        let corners = corners + PULSE_CORNERS * self.spec.copies.len();
        let bounds = points
            .iter()
            .map(|p| checked_bound(time_point_bound(p.t_stop(), p.tmax, corners), name))
            .collect::<Result<Vec<_>>>()?;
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
                ("rpull", sci(R_PULL)),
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
                ("bounds", bounds.iter().map(|b| b.to_string()).collect::<Vec<_>>().join(" ")),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, outputs: vec!["tran.dat".into()], inputs: self.models.clone() })
    }

    /// The deck of one pin charge run.
    fn pincap_deck(&self, name: &str, p: &PinPoint) -> Result<Deck> {
        let mut copies = String::new();
        let mut vectors = Vec::new();
        let mut corners = 0;
        let vdd = self.corner.vdd;
        for pc in pin_copies(self.spec)? {
            let ties: Vec<String> = pc
                .state
                .iter()
                .map(|(q, h)| format!("{q} tied {}", if *h { "high (VPWR)" } else { "low (VGND)" }))
                .collect();
            let ties = if ties.is_empty() { "no other input".to_string() } else { ties.join(", ") };
            for (suffix, start, v0, v1, r1, r2) in
                [("l", "low", 0.0, vdd, p.t_rise, p.t_fall), ("h", "high", vdd, 0.0, p.t_fall, p.t_rise)]
            {
                let copy = format!("{}{suffix}", pc.tag);
                let pwl: Vec<String> =
                    pincap_pwl(p, v0, v1, r1, r2).iter().map(|(x, y)| format!("{} {y:.10}", sci(*x))).collect();
                corners += pwl.len();
                let pwl = pwl.chunks(6).map(|c| c.join(" ")).collect::<Vec<_>>().join("\n+ ");
                let pull = match pc.pull {
                    Some(high) => fill_template(
                        "cell_pincap_pull.sp",
                        &[
                            ("copy", copy.clone()),
                            ("rail", if high { "vpwr" } else { "0" }.to_string()),
                            ("rail_name", if high { "VPWR" } else { "VGND" }.to_string()),
                            ("rpull", sci(R_PULL)),
                        ],
                    )?,
                    None => String::new(),
                };
                copies.push_str(&fill_template(
                    "cell_pincap_copy.sp",
                    &[
                        ("pull", pull),
                        ("pin", pc.pin.clone()),
                        ("start", start.to_string()),
                        ("ties", ties.clone()),
                        ("copy", copy.clone()),
                        ("pwl", pwl),
                        ("nodes", connect(self.sub, self.spec, &pc.pin, &pc.state, &copy)?),
                        ("cell", self.sub.name.clone()),
                        ("cload", sci(p.c)),
                        ("cq", sci(PINCAP_CQ)),
                        ("rq", sci(PINCAP_RQ)),
                    ],
                )?);
                vectors.push(format!("v(q_{copy})"));
            }
        }
        let step = p.hold / PINCAP_STEPS_PER_HOLD;
        let text = fill_template(
            "cell_pincap.sp",
            &[
                ("cell", self.spec.name.to_string()),
                ("corner", self.corner.name.to_string()),
                ("temp", format!("{}", self.corner.temp)),
                ("vdd", format!("{}", vdd)),
                ("netlist", self.kind.to_string()),
                ("hold", sci(p.hold)),
                ("output", "pincap.dat".to_string()),
                ("model_lib", self.kit.model_lib().display().to_string()),
                ("section", self.corner.process.to_string()),
                ("subckts", self.subckts.clone()),
                ("copies", copies),
                ("tstep", sci(step)),
                ("tstop", sci(p.t_stop())),
                ("tmax", sci(step)),
                ("vectors", vectors.join(" ")),
                ("bound", checked_bound(time_point_bound(p.t_stop(), step, corners), name)?.to_string()),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, outputs: vec!["pincap.dat".into()], inputs: self.models.clone() })
    }

    /// Input pin charges, settled: runs holds of `PINCAP_FIRST_HOLD` doubling up to
    /// `PINCAP_HOLDS` of them (as many at once as there are workers, the shorter first) and
    /// takes the shortest hold after which every pin's charge settled (`PinCharge::settled`:
    /// after a whole cycle less than `SETTLE_TOL` of the edge's charge is left in the cell, in
    /// the copy starting low and in the one starting high). If none does, stops naming the pins
    /// and what was left at the longest hold.
    fn pin_charges(&self, base: &PinPoint) -> Result<(PinPoint, Vec<PinCharge>)> {
        let holds: Vec<f64> = (0..PINCAP_HOLDS).map(|k| PINCAP_FIRST_HOLD * 2f64.powi(k as i32)).collect();
        let short = self.spec.name.trim_start_matches("sky130_fd_sc_");
        let mut left = Vec::new();
        for round in holds.chunks(self.jobs.max(1)) {
            let points: Vec<PinPoint> = round.iter().map(|&h| PinPoint { hold: h, ..base.clone() }).collect();
            let decks = points
                .iter()
                .map(|p| {
                    self.pincap_deck(&format!("pincap-{short}-{}-{}-h{:.0}ps", self.corner.name, self.kind, p.hold * 1e12), p)
                })
                .collect::<Result<Vec<_>>>()?;
            let entries = self.run_recorded(&decks)?;
            let mut results = Vec::new();
            for ((p, entry), deck) in points.iter().zip(&entries).zip(&decks) {
                let path = entry.join("pincap.dat");
                let origin = path.display().to_string();
                let blocks = wrdata::read(&path)?;
                if blocks.len() != 1 {
                    bail!("{origin}: {} waveform blocks, not 1", blocks.len());
                }
                self.record_points(deck, &blocks, &origin)?;
                results.push((p.clone(), judge_pincap(&pin_copies(self.spec)?, p, &blocks[0], &origin)?));
            }
            match first_settled(&results) {
                Ok(k) => return Ok(results.swap_remove(k)),
                Err(l) => {
                    eprintln!("savt: pin charge, holds up to {:.3e} s: not settled: {}", round[round.len() - 1], first_few(&l));
                    left = l;
                }
            }
        }
        Err(not_settled(&self.spec.name, &holds, &left))
    }

    /// Records how many time points each block of a deck's output took against the deck's own
    /// bound (its `stop after` line); a block at the bound is an error (the deck quits there
    /// itself, so this is a second guard).
    fn record_points(&self, deck: &Deck, blocks: &[wrdata::Block], origin: &str) -> Result<()> {
        let bounds = deck_bounds(&deck.text)
            .ok_or_else(|| Error(format!("deck {}: no bound on its time points", deck.name)))?;
        if bounds.len() != 1 && bounds.len() != blocks.len() {
            bail!("deck {}: {} bounds for {} points", deck.name, bounds.len(), blocks.len());
        }
        let mut u = self.bound_use.lock().unwrap();
        for (k, b) in blocks.iter().enumerate() {
            let bound = bounds[k.min(bounds.len() - 1)];
            let n = b.col("time").map_or(0, |c| c.len());
            if n >= bound {
                bail!("{origin}: a transient of deck {} took {n} time points, its bound is {bound}", deck.name);
            }
            if n as f64 / bound as f64 > u.0 as f64 / u.1 as f64 {
                *u = (n, bound, deck.name.clone());
            }
        }
        Ok(())
    }

    /// Runs decks (or takes them from the cache), each on its own: one result per deck, and
    /// records the runs whose waveforms they hold.
    fn run_each(&self, decks: &[Deck]) -> Vec<Result<PathBuf>> {
        use rayon::prelude::*;
        decks
            .par_iter()
            .map(|d| {
                let e = self.runner.run(d)?;
                let made_by = crate::runs::cache::made_by(&e)?;
                let mut o = self.origins.lock().unwrap();
                if !o.contains(&made_by) {
                    o.push(made_by);
                }
                Ok(e)
            })
            .collect()
    }

    /// Runs decks (or takes them from the cache) and records the runs whose waveforms they hold
    /// (a cached entry names the run that made it).
    fn run_recorded(&self, decks: &[Deck]) -> Result<Vec<PathBuf>> {
        let entries = self.runner.run_all(decks)?;
        for e in &entries {
            let made_by = crate::runs::cache::made_by(e)?;
            let mut o = self.origins.lock().unwrap();
            if !o.contains(&made_by) {
                o.push(made_by);
            }
        }
        Ok(entries)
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
            let results = self.run_each(&decks);
            let mut next = Vec::new();
            reasons.clear();
            for ((idx, result), deck) in groups.iter().zip(results).zip(&decks) {
                let entry = match result {
                    Ok(e) => e,
                    // ngspice's step control can fail at an input's corner for one exact
                    // timing ("Timestep too small" at the start of a ramp): the deck's points
                    // run again with their waits `NUDGE` longer, which moves the corner.
                    Err(e) if e.0.to_ascii_lowercase().contains("timestep too small") => {
                        reasons.push(format!("{} (its points run again with waits {} % longer)", e.0, NUDGE * 100.0));
                        for &k in idx {
                            let (slot, p) = &pending[k];
                            let mut q = p.clone();
                            q.wait *= 1.0 + NUDGE;
                            next.push((*slot, q));
                        }
                        continue;
                    }
                    Err(e) => return Err(e),
                };
                let path = entry.join("tran.dat");
                let origin = path.display().to_string();
                let blocks = wrdata::read(&path)?;
                if blocks.len() != idx.len() {
                    bail!("{origin}: {} waveform blocks for {} points", blocks.len(), idx.len());
                }
                self.record_points(deck, &blocks, &origin)?;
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
                eprintln!("savt: {stage}: running {} point(s) again: {}", next.len(), first_few(&reasons));
            }
            pending = next;
        }
        if !pending.is_empty() {
            bail!("{} point(s) still fail after {ATTEMPTS} runs each: {}", pending.len(), first_few(&reasons));
        }
        Ok(done.into_iter().map(|d| d.unwrap()).collect())
    }
}

/// Measures every copy of one point from its waveform block, and judges the step and the
/// settling. Each copy makes one edge from the operating point: a combinational or enable copy
/// its output's edge (an enable copy's output from high impedance to its level), a disable copy
/// its output's release (`measure::release_timing`). The output must start at its rail (a
/// disable copy's at the level its driver holds against the pull) and, for a combinational or
/// enable copy, end within `SETTLE_TOL` of the supply of its new rail.
pub fn judge(spec: &CellSpec, vdd: f64, th: &Thresholds, p: &Point, b: &wrdata::Block, origin: &str) -> Result<Verdict> {
    let col = |n: &str| -> Result<&[f64]> {
        b.col(n).ok_or_else(|| Error(format!("{origin}: no column '{n}' (columns: {})", b.names.join(" "))))
    };
    let t = col("time")?;
    let stop = p.t_stop();
    let tol = SETTLE_TOL * vdd;
    let mut res = Vec::new();
    let mut edges = Vec::new();
    let mut unsettled = Vec::new();
    let rail = |high: bool| if high { vdd } else { 0.0 };
    for c in &spec.copies {
        let g = &spec.groups[c.group];
        let vin = col(&format!("v(in_{})", c.tag))?;
        let vout = col(&format!("v(out_{})", c.tag))?;
        let what = format!(
            "{origin}: {} {}->{} ({}, {}) {} input at slew {} load {}",
            g.timing_type,
            c.pin,
            spec.output,
            g.sense,
            state_text(&c.ties),
            c.in_edge().word(),
            liberty::fmt(p.slew),
            liberty::fmt(p.load)
        );
        let mut checks: Vec<(f64, f64, &str)> = Vec::new();
        if c.kind != ArcKind::Disable {
            let out = c.out_edge() == Edge::Rise;
            checks.push((T_DELAY, rail(!out), "before its edge"));
            checks.push((stop, rail(out), "at the end"));
        }
        for (at, target, when) in checks {
            if !measure::settled(t, vout, at, target, tol) {
                unsettled.push(format!(
                    "{what}: output {when} at {:.3} V, not within {} V of {} V",
                    measure::value_at(t, vout, at),
                    tol,
                    target
                ));
            }
        }
        if !unsettled.is_empty() {
            continue;
        }
        let r = match c.kind {
            ArcKind::Disable => {
                let held = measure::value_at(t, vout, T_DELAY);
                let edge = measure::release_timing(
                    t,
                    vin,
                    vout,
                    vdd,
                    th,
                    DISABLE_STEP * vdd,
                    held,
                    rail(!c.value),
                    0.0,
                    stop,
                    &what,
                )?;
                ArcResult { edge, held: Some(held) }
            }
            _ => {
                let edge = measure::edge_timing(t, vin, vout, vdd, th, c.in_edge(), c.out_edge(), 0.0, stop, &what)?;
                ArcResult { edge, held: None }
            }
        };
        edges.push(r.edge.transition * th.slew_derate);
        res.push(r);
    }
    if !unsettled.is_empty() {
        let mut q = p.clone();
        q.wait *= 2.0;
        return Ok(Verdict::Again(q, first_few(&unsettled)));
    }
    let need = measure::least(&[p.s_in, measure::least(&edges)]);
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

/// The copies of a pin charge run: per input pin, every state in which it has an arc
/// (`CellSpec::pin_states`), each as two copies (input starting low, starting high).
///
/// Where the pin's level decides whether the output is in high impedance (einvp_2's TE), the
/// output of the copy is pulled by `R_PULL` to the rail opposite its enabled level, as in the
/// three_state_disable measurement: a floating output would keep the level it was left at
/// after the cycle, so the cycle would not return the cell to its steady state and its charge
/// would not settle.
pub fn pin_copies(spec: &CellSpec) -> Result<Vec<PinCopy>> {
    let mut out = Vec::new();
    for pin in &spec.inputs {
        for (si, s) in spec.pin_states(pin).into_iter().enumerate() {
            let three_state = spec
                .groups
                .iter()
                .any(|g| g.pin == *pin && g.kind != ArcKind::Combinational && g.states.contains(&s));
            let pull = if three_state {
                let c = spec
                    .copies
                    .iter()
                    .find(|c| c.pin == *pin && c.kind != ArcKind::Combinational && c.ties == s)
                    .ok_or_else(|| Error(format!("{} pin {pin}: no three-state copy in state {}", spec.name, state_text(&s))))?;
                Some(!c.value)
            } else {
                None
            };
            out.push(PinCopy { pin: pin.clone(), state: s, tag: format!("{}_{si}", pin.to_ascii_lowercase()), pull });
        }
    }
    Ok(out)
}

/// One input pin in one state of the other inputs, in a pin charge run (two copies of the cell:
/// `<tag>l` with the input starting low, `<tag>h` starting high).
#[derive(Debug, Clone, PartialEq)]
pub struct PinCopy {
    pub pin: String,
    pub state: State,
    pub tag: String,
    /// The pull on the output of a three-state pin's copy: the rail it goes to (true: VPWR).
    pub pull: Option<bool>,
}

/// The settings of one pin charge run (the fastest slew and the smallest load of the grid).
#[derive(Debug, Clone, PartialEq)]
pub struct PinPoint {
    /// Index values in Liberty units (time, capacitance).
    pub slew: f64,
    pub load: f64,
    /// Full rising and falling ramps of the input (s), and the load (F).
    pub t_rise: f64,
    pub t_fall: f64,
    pub c: f64,
    /// Time held after each ramp (s).
    pub hold: f64,
}

impl PinPoint {
    /// Start of the first edge.
    pub fn t_first(&self) -> f64 {
        T_DELAY
    }
    /// Start of the second edge: the longer ramp, then the hold.
    pub fn t_second(&self) -> f64 {
        T_DELAY + self.t_rise.max(self.t_fall) + self.hold
    }
    pub fn t_stop(&self) -> f64 {
        self.t_second() + self.t_rise.max(self.t_fall) + self.hold
    }
}

/// The corners of a PWL input: `v0` until the first edge, a ramp of `ramp1` to `v1` split in
/// `PINCAP_RAMP_PIECES`, corners at geometric steps (`PINCAP_PER_OCTAVE` per doubling, the
/// first one ramp piece after the ramp) until the second edge, the ramp of `ramp2` back to `v0`
/// likewise, and corners until the stop time. Times (s) and levels (V).
pub fn pincap_pwl(p: &PinPoint, v0: f64, v1: f64, ramp1: f64, ramp2: f64) -> Vec<(f64, f64)> {
    let mut pts = vec![(0.0, v0)];
    for (start, ramp, a, b, until) in
        [(p.t_first(), ramp1, v0, v1, p.t_second()), (p.t_second(), ramp2, v1, v0, p.t_stop())]
    {
        let n = PINCAP_RAMP_PIECES;
        for k in 0..=n {
            let f = k as f64 / n as f64;
            // The ramp's start is the corner the hold before it ended on.
            if start + ramp * f > pts.last().unwrap().0 {
                pts.push((start + ramp * f, a + (b - a) * f));
            }
        }
        let end = start + ramp;
        let first = ramp / n as f64;
        let mut m = 0;
        loop {
            let x = end + first * 2f64.powf(m as f64 / PINCAP_PER_OCTAVE as f64);
            // Keep clear of the next corner by a ramp piece.
            if x >= until - first {
                break;
            }
            pts.push((x, b));
            m += 1;
        }
        if until > pts.last().unwrap().0 {
            pts.push((until, b));
        }
    }
    pts
}

/// One input pin's charges from one pin charge run (C).
#[derive(Debug, Clone, PartialEq)]
pub struct PinCharge {
    pub pin: String,
    /// The state of the other inputs (`state_text`).
    pub state: String,
    /// Into the pin over the rising edge from the steady state with the input low, until the
    /// second edge (the copy that starts low).
    pub rise: f64,
    /// Taken back from the pin over the falling edge from the steady state with the input high
    /// (the copy that starts high).
    pub fall: f64,
    /// Charge left in the cell after the whole cycle, each copy (low: rise then fall; high: fall
    /// then rise): zero once every node is back at its steady state.
    pub rest_low: f64,
    pub rest_high: f64,
}

impl PinCharge {
    /// Whether the charge settled within `SETTLE_TOL` of the edge's charge in both copies.
    pub fn settled(&self) -> bool {
        self.rest_low.abs() <= SETTLE_TOL * self.rise && self.rest_high.abs() <= SETTLE_TOL * self.fall
    }
}

/// Measures every pin copy of one pin charge run from its waveform block (columns `time` and
/// `v(q_<tag>l)`, `v(q_<tag>h)`, the integrators of the copies starting low and high).
pub fn judge_pincap(copies: &[PinCopy], p: &PinPoint, b: &wrdata::Block, origin: &str) -> Result<Vec<PinCharge>> {
    let col = |n: &str| -> Result<&[f64]> {
        b.col(n).ok_or_else(|| Error(format!("{origin}: no column '{n}' (columns: {})", b.names.join(" "))))
    };
    let t = col("time")?;
    let end = *t.last().ok_or_else(|| Error(format!("{origin}: no time point")))?;
    if (end - p.t_stop()).abs() > 1e-6 * p.t_stop() {
        bail!("{origin}: the run ends at {end:.6e} s, not at its stop time {:.6e} s", p.t_stop());
    }
    let mut out = Vec::new();
    for pc in copies {
        let q = |copy: &str| -> Result<(f64, f64, f64)> {
            let v = col(&format!("v(q_{}{copy})", pc.tag))?;
            let at = |x: f64| measure::value_at(t, v, x) * PINCAP_CQ;
            Ok((at(p.t_first()), at(p.t_second()), v[v.len() - 1] * PINCAP_CQ))
        };
        let (l0, lm, le) = q("l")?;
        let (h0, hm, he) = q("h")?;
        let c = PinCharge {
            pin: pc.pin.clone(),
            state: state_text(&pc.state),
            rise: lm - l0,
            fall: h0 - hm,
            rest_low: le - l0,
            rest_high: he - h0,
        };
        if !(c.rise > 0.0 && c.fall > 0.0) {
            bail!(
                "{origin}: pin {} ({}): charge has the wrong sign (rise {:.4e} C, fall {:.4e} C)",
                pc.pin,
                c.state,
                c.rise,
                c.fall
            );
        }
        out.push(c);
    }
    Ok(out)
}

/// The first of a round of pin charge runs (in the order of their holds, the shortest first)
/// after which every pin settled; or, if none did, what was left at the round's longest hold,
/// pin by pin.
pub fn first_settled(round: &[(PinPoint, Vec<PinCharge>)]) -> std::result::Result<usize, Vec<String>> {
    if let Some(k) = round.iter().position(|(_, cs)| cs.iter().all(PinCharge::settled)) {
        return Ok(k);
    }
    let Some((p, cs)) = round.last() else { return Err(vec!["no run".to_string()]) };
    Err(cs
        .iter()
        .filter(|c| !c.settled())
        .map(|c| {
            format!(
                "pin {} ({}): {:.3} % of the rise and {:.3} % of the fall left after the cycle at hold {:.3e} s",
                c.pin,
                c.state,
                100.0 * c.rest_low / c.rise,
                100.0 * c.rest_high / c.fall,
                p.hold
            )
        })
        .collect())
}

/// The error of a pin charge that did not settle within any hold.
pub fn not_settled(cell: &str, holds: &[f64], left: &[String]) -> Error {
    Error(format!(
        "pin charge of {cell} not settled within {} % after {} holds (the longest {:.3e} s): {}",
        SETTLE_TOL * 100.0,
        holds.len(),
        holds.last().copied().unwrap_or(0.0),
        first_few(left)
    ))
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

/// The seven cells of the specification, section 1.2 (the cells of `lists/twins.txt`), by
/// their names without the library prefix.
pub const SPEC_CELLS: [&str; 7] = ["nand3_1", "a21oi_2", "o22ai_1", "xor2_1", "mux2i_1", "einvp_2", "clkbuf_8"];

/// The hd names of `SPEC_CELLS`, separated by commas.
fn spec_hd_cells() -> String {
    SPEC_CELLS.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect::<Vec<_>>().join(", ")
}

/// What `savt hot --cells` was given for one cell, checked before anything runs: the cell
/// savt characterises, or an error that says what is wrong with the input (an empty name, a
/// path where a cell name is wanted, a cell that is not one of the specification's, an hdll
/// cell at the hd-only corner tt100), or, for a cell of the specification that savt does not
/// characterise yet at this corner, the not-built error naming its MISSES.md row.
pub fn check_cell(name: &str, corner: &Corner) -> Result<String> {
    let take = format!("give cell names separated by commas, e.g. sky130_fd_sc_hd__nand3_1 (the cells of the specification, section 1.2: {})", spec_hd_cells());
    if name.trim().is_empty() {
        bail!("--cells: an empty cell name (two commas in a row, or a comma at either end); {take}");
    }
    let looks_like_path = name.contains('/')
        || name.contains('\\')
        || name.ends_with(".txt")
        || Path::new(name).is_file();
    if looks_like_path {
        bail!(
            "--cells: '{name}' is a path, not a cell name: savt hot takes cell names, not a list file \
             (lists such as lists/twins.txt are for devices, sweep and extract); {take}"
        );
    }
    let (lib, short) = match (name.strip_prefix("sky130_fd_sc_hd__"), name.strip_prefix("sky130_fd_sc_hdll__")) {
        (Some(s), _) => ("hd", s),
        (_, Some(s)) => ("hdll", s),
        _ => ("", name),
    };
    if lib.is_empty() || !SPEC_CELLS.contains(&short) {
        let hint = if SPEC_CELLS.contains(&short) {
            format!(" (its full name is sky130_fd_sc_hd__{short})")
        } else {
            String::new()
        };
        bail!(
            "--cells: unknown cell '{name}'{hint}: savt hot takes the cells of the specification, section 1.2 \
             (lists/twins.txt): {}, or their hdll twins (sky130_fd_sc_hdll__...)",
            spec_hd_cells()
        );
    }
    if lib == "hdll" && corner.name == "tt100" {
        bail!(
            "--cells: {name} at corner tt100: the specification has no hdll library at tt100 (section 4.1 \
             names tt100 for hd only; the kit ships no hdll tt_100C_1v80 Liberty); hdll corners are hot150, hot125, tt025, ff100"
        );
    }
    if lib == "hd" && corner.built {
        Ok(name.to_string())
    } else {
        Err(not_built(&row(name, corner.name), &format!("savt hot of {name} at corner {}", corner.name)))
    }
}

/// The netlist of a cell (`plain`: the kit's hd netlist; `extracted`: Magic's, in
/// `extracted_dir`) and its path.
fn cell_netlist(kit: &Kit, netlist_kind: &str, extracted_dir: &Path, spec: &CellSpec) -> Result<(PathBuf, netlist::Netlist)> {
    match netlist_kind {
        "plain" => Ok((kit.hd_netlist.clone(), netlist::read_spice(&kit.hd_netlist)?)),
        _ => {
            let p = extracted_dir.join(format!("{}.spice", spec.name));
            if !p.is_file() {
                bail!("{}: extracted netlist missing (made by `make layout`)", p.display());
            }
            let n = netlist::read_spice(&p)?;
            Ok((p, n))
        }
    }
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
    let mut names = Vec::new();
    for c in cells {
        let n = check_cell(c, corner)?;
        if names.contains(&n) {
            bail!("--cells: {n} is given twice");
        }
        names.push(n);
    }
    if names.is_empty() {
        bail!("no cell given");
    }
    // Every input is read and checked before the run folder is made and any ngspice run
    // starts (the specification, section 2.5): the kit's header (its units and thresholds
    // those of section 4.2) and grid reference (each cell's pins, function and timing groups,
    // and its grid axes), each cell's netlist (read again below), ports and layout view, and
    // the model files.
    let header_path = kit.hd_liberty(HEADER_REFERENCE);
    let header = Header::read_spec(&header_path)?;
    let grid_path = kit.hd_liberty(corner.grid_reference);
    let grid_lib = liberty::read_library(&grid_path)?;
    liberty::check_spec_header(&grid_lib, &grid_path)?;
    let mut specs = Vec::new();
    for n in &names {
        specs.push(cell_spec(&grid_lib, &grid_path, n)?);
    }
    for spec in &specs {
        let (netlist_path, nl) = cell_netlist(kit, netlist_kind, extracted_dir, spec)?;
        let sub = nl
            .get(&spec.name)
            .ok_or_else(|| Error(format!("{}: no subcircuit {}", netlist_path.display(), spec.name)))?;
        for c in &spec.copies {
            connect(sub, spec, &c.pin, &c.ties, &c.tag)?;
        }
        liberty::timing_axes(&grid_lib, &grid_path, &spec.name, &spec.output)?;
        crate::layoutview::area(&kit.hd_mag(&spec.name), &kit.magic_dir())?;
    }
    let models = model_files(&kit.model_lib(), corner.process)?;
    let runner = Runner::new(work, &format!("hot-{}-{netlist_kind}", corner.name))?;
    // Every cell's .lib and .tsv, and their copies in the run folder, are one set of outputs,
    // committed after the last cell; each target is checked before any run.
    let dir = out.join(corner.name).join(netlist_kind);
    let report_targets = [runner.run_dir.join("cell-states.txt"), dir.join("cell-states.txt")];
    let targets = |name: &str| {
        [
            runner.run_dir.join(format!("{name}.lib")),
            runner.run_dir.join(format!("{name}.tsv")),
            dir.join(format!("{name}.lib")),
            dir.join(format!("{name}.tsv")),
        ]
    };
    let mut all: Vec<PathBuf> = specs.iter().flat_map(|s| targets(&s.name)).collect();
    all.extend(report_targets.iter().cloned());
    crate::runs::outputs::check_targets(&all)?;
    let mut outputs = Outputs::new();
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(crate::runs::runner::workers()?)
        .build()
        .map_err(|e| Error(format!("cannot start worker threads: {e}")))?;
    let started = std::time::Instant::now();
    let mut states = String::new();
    for spec in &specs {
        let (netlist_path, nl) = cell_netlist(kit, netlist_kind, extracted_dir, spec)?;
        let sub = nl
            .get(&spec.name)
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
        let [run_lib, run_tsv, lib_path, tsv_path] = targets(&spec.name);
        outputs.add(run_lib, written.as_bytes());
        outputs.add(run_tsv, cell.1.as_bytes());
        outputs.add(lib_path, written);
        outputs.add(tsv_path, cell.1);
        states.push_str(&cell.2);
    }
    // The cell report's states section: each state's values per arc, for every cell of the run.
    let extrapolated = if corner.temp > 125.0 {
        format!("{} C lies outside the models' -40 to 125 C range: these figures extrapolate the models.\n", corner.temp)
    } else {
        String::new()
    };
    let states = format!(
        "savt hot {} {}: each sensitising state's values per arc (the specification, section 4.4)\n{extrapolated}{}",
        corner.name, netlist_kind, states
    );
    for p in &report_targets {
        outputs.add(p.clone(), states.as_bytes());
    }
    outputs.commit()?;
    for spec in &specs {
        let [_, _, lib_path, tsv_path] = targets(&spec.name);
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
) -> Result<(Cell, String, String)> {
    let th = header.thresholds;
    let max_transition = header.default_max_transition()?;
    let ts = header.time_scale()?;
    let cs = header.cap_scale()?;
    if let Some(v) = header.voltage("VPWR") {
        if (v - header.nom_voltage).abs() > 1e-9 {
            bail!("{}: VPWR voltage_map {v} differs from nom_voltage", header.source.display());
        }
    }
    let (kit_slews, kit_loads) = liberty::timing_axes(grid_lib, grid_path, &spec.name, &spec.output)?;
    let slews = refine_last(&kit_slews, REFINE, REFINE_LAST_SLEW);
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
        bound_use: std::sync::Mutex::new((0, 1, String::new())),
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
            wait,
            tmax,
        }
    };
    // Stage 1: the fastest slew at every load; the step is set by the input. A released
    // output moves with the pull's time constant on the load: its waits allow four of them.
    let first_ohms = if spec.copies.iter().any(|c| c.kind == ArcKind::Disable) {
        FIRST_WAIT_OHMS.max(4.0 * R_PULL)
    } else {
        FIRST_WAIT_OHMS
    };
    let s0 = slews[0];
    let first: Vec<Point> = loads
        .iter()
        .map(|&l| {
            let s_in = s0 * ts * th.slew_derate;
            make(s0, l, FIRST_WAIT_BASE + first_ohms * l * cs, s_in / STEPS_PER_EDGE)
        })
        .collect();
    let r1 = job.run_points("s1", &first)?;
    // Each load's faster output edge (time between thresholds), over copies and edges: the
    // step of stage 2 follows it. The wait after each edge follows the slowest one (over the
    // copies, whose states and kinds differ in speed; a disable copy's released output moves
    // with the pull's time constant on the load), so that every copy settles.
    let edges_at = |rs: &Vec<ArcResult>| -> (f64, f64) {
        let mut fast = Vec::new();
        let mut wait = Vec::new();
        for (c, r) in spec.copies.iter().zip(rs) {
            let x = r.edge.transition * th.slew_derate;
            fast.push(x);
            // A released output need only pass 80 % of its way: `RELEASE_WAITS` of its
            // transitions, where a driven edge gets `WAIT_EDGES`.
            wait.push(if c.kind == ArcKind::Disable { x * RELEASE_WAITS / WAIT_EDGES } else { x });
        }
        (measure::least(&fast), liberty::greatest(&wait))
    };
    let edge_of: Vec<(f64, f64)> = r1.iter().map(|(_, rs)| edges_at(rs)).collect();
    // Stage 1b: the slowest slew at every load, its step set by the output edges of stage 1 (a
    // slow input can give a fast output edge).
    let sn = slews[slews.len() - 1];
    let last: Vec<Point> = loads
        .iter()
        .enumerate()
        .map(|(j, &l)| {
            let s_in = sn * ts * th.slew_derate;
            let (fast, wait_edge) = edge_of[j];
            make(sn, l, WAIT_BASE + WAIT_EDGES * wait_edge, measure::least(&[s_in, fast]) / STEPS_PER_EDGE)
        })
        .collect();
    let r1b = job.run_points("s1b", &last)?;
    let edge_last: Vec<(f64, f64)> = r1b.iter().map(|(_, rs)| edges_at(rs)).collect();
    // Stage 2: every slew between. The step follows each load's faster output edge, guessed
    // between the fastest and the slowest slew (`edge_guess`); a point whose measured edges
    // are faster than its step allows is run again with the step they need.
    let mut second = Vec::new();
    for &s in &slews[1..slews.len() - 1] {
        for (j, &l) in loads.iter().enumerate() {
            let s_in = s * ts * th.slew_derate;
            let fast = edge_guess(s, s0, sn, edge_of[j].0, edge_last[j].0);
            let tmax = measure::least(&[s_in, fast]) / STEPS_PER_EDGE;
            second.push(make(s, l, WAIT_BASE + WAIT_EDGES * edge_of[j].1, tmax));
        }
    }
    let r2 = job.run_points("s2", &second)?;
    // Input pin charges at the fastest slew and the smallest load, settled.
    let (pin_point, charges) = job.pin_charges(&PinPoint {
        slew: s0,
        load: loads[0],
        t_rise: first[0].t_rise,
        t_fall: first[0].t_fall,
        c: first[0].c,
        hold: PINCAP_FIRST_HOLD,
    })?;
    let all: Vec<&(Point, Vec<ArcResult>)> = r1.iter().chain(r1b.iter()).chain(r2.iter()).collect();
    // Tables, rows by slew, columns by load.
    let at = |si: usize, lj: usize| -> &Vec<ArcResult> {
        let (s, l) = (slews[si], loads[lj]);
        &all.iter().find(|(p, _)| p.slew == s && p.load == l).expect("every grid point was run").1
    };
    let run = runner.run_name();
    let mut tsv = String::from(
        "cell\tcorner\tnetlist\trelated_pin\ttiming_type\ttiming_sense\tstate\ttable\tslew\tload\tvalue\tunit\trun\n",
    );
    // One row of the raw table: which cell, corner, netlist and run, the group and state (a
    // state of the other inputs, or `written` for the value written: the greatest over the
    // states), then the value.
    let tsv_row = |tsv: &mut String, g: (&str, &str, &str), state: &str, table: &str, slew: f64, load: f64, v: f64, unit: &str| {
        tsv.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            spec.name,
            corner.name,
            kind,
            g.0,
            g.1,
            g.2,
            state,
            table,
            liberty::fmt(slew),
            liberty::fmt(load),
            liberty::fmt(v),
            unit,
            run
        ));
    };
    let tunit = header.units.iter().find(|u| u.0 == "time_unit").map(|u| u.1.clone()).unwrap_or_default();
    let vunit = header.units.iter().find(|u| u.0 == "voltage_unit").map(|u| u.1.clone()).unwrap_or_default();
    let cunit = format!("{}{}", header.cap_unit.0, header.cap_unit.1);
    let mut timings = Vec::new();
    let mut report = String::new();
    for (gi, g) in spec.groups.iter().enumerate() {
        let gid = (g.pin.as_str(), g.timing_type.as_str(), g.sense.as_str());
        let copies: Vec<(usize, &Copy)> = spec.copies.iter().enumerate().filter(|(_, c)| c.group == gi).collect();
        let mut tables = Vec::new();
        for (kind_name, rising, delay) in [
            ("cell_rise", true, true),
            ("cell_fall", false, true),
            ("rise_transition", true, false),
            ("fall_transition", false, false),
        ] {
            // The copies that give this table, one per state: combinational, the copy whose
            // output rises (falls); enable, the copy driven to 1 (0) at the pin's rise;
            // disable, the copy driven to 0 (1), released at the pin's fall (0 -> Z is a rise).
            let pick = |c: &Copy, r: &ArcResult| -> Option<measure::EdgeTiming> {
                let takes = match c.kind {
                    ArcKind::Disable => c.value != rising,
                    _ => (c.out_edge() == Edge::Rise) == rising,
                };
                takes.then_some(r.edge)
            };
            let used: Vec<(usize, &Copy)> = copies
                .iter()
                .copied()
                .filter(|(k, c)| pick(c, &at(0, 0)[*k]).is_some())
                .collect();
            if used.is_empty() {
                bail!(
                    "{} {} {}->{} ({}): no state gives {kind_name}",
                    spec.name, g.timing_type, g.pin, spec.output, g.sense
                );
            }
            let mut per_state = vec![vec![vec![0.0; loads.len()]; slews.len()]; used.len()];
            for si in 0..slews.len() {
                for lj in 0..loads.len() {
                    for (n, (k, c)) in used.iter().enumerate() {
                        let r = &at(si, lj)[*k];
                        let e = pick(c, r).ok_or_else(|| Error(format!("{} {kind_name}: copy {} not measured", spec.name, c.tag)))?;
                        let x = if delay { e.delay } else { e.transition } / ts;
                        tsv_row(&mut tsv, gid, &state_text(&c.ties), kind_name, slews[si], loads[lj], x, &tunit);
                        per_state[n][si][lj] = x;
                    }
                }
            }
            let values = greatest_over_states(&per_state);
            for (si, row) in values.iter().enumerate() {
                for (lj, v) in row.iter().enumerate() {
                    tsv_row(&mut tsv, gid, "written", kind_name, slews[si], loads[lj], *v, &tunit);
                }
            }
            if used.len() > 1 {
                let states: Vec<String> = used.iter().map(|(_, c)| state_text(&c.ties)).collect();
                report.push_str(&states_section(g, &spec.output, kind_name, &states, &per_state, &slews, &loads, &tunit));
            }
            tables.push(Table { kind: kind_name.to_string(), index_1: slews.clone(), index_2: loads.clone(), values });
        }
        // The level each disable copy's output was held at before its release.
        for (k, c) in copies.iter().filter(|(_, c)| c.kind == ArcKind::Disable) {
            for (si, &s) in slews.iter().enumerate() {
                for (lj, &l) in loads.iter().enumerate() {
                    if let Some(h) = at(si, lj)[*k].held {
                        tsv_row(&mut tsv, gid, &state_text(&c.ties), "held_level", s, l, h, &vunit);
                    }
                }
            }
        }
        timings.push(Timing {
            related_pin: g.pin.clone(),
            timing_sense: g.sense.clone(),
            timing_type: g.timing_type.clone(),
            tables,
        });
    }
    // Pin capacitance: per pin, the settled charge of each edge over the supply, the greatest
    // over the states in which the pin has an arc.
    let mut inputs = Vec::new();
    let vdd = corner.vdd;
    for pin in &spec.inputs {
        let qs: Vec<&PinCharge> = charges.iter().filter(|c| &c.pin == pin).collect();
        if qs.is_empty() {
            bail!("{} pin {pin}: no pin charge measured", spec.name);
        }
        let gid = (pin.as_str(), "pin", "-");
        for q in &qs {
            for (n, v, u) in [
                ("rise_capacitance", q.rise / vdd / cs, cunit.as_str()),
                ("fall_capacitance", q.fall / vdd / cs, cunit.as_str()),
                ("pincap_hold", pin_point.hold / ts, tunit.as_str()),
                ("pincap_left_after_rise_and_fall", q.rest_low / q.rise, "1"),
                ("pincap_left_after_fall_and_rise", q.rest_high / q.fall, "1"),
            ] {
                tsv_row(&mut tsv, gid, &q.state, n, slews[0], loads[0], v, u);
            }
        }
        let rise_c = liberty::greatest(&qs.iter().map(|q| q.rise / vdd / cs).collect::<Vec<_>>());
        let fall_c = liberty::greatest(&qs.iter().map(|q| q.fall / vdd / cs).collect::<Vec<_>>());
        tsv_row(&mut tsv, gid, "written", "rise_capacitance", slews[0], loads[0], rise_c, &cunit);
        tsv_row(&mut tsv, gid, "written", "fall_capacitance", slews[0], loads[0], fall_c, &cunit);
        inputs.push(InputPin { name: pin.clone(), rise_capacitance: rise_c, fall_capacitance: fall_c, max_transition });
    }
    // The output's limits from its own transition tables (section 4.5).
    // The released output's transitions of a three_state_disable group are the pull's, not the
    // cell's drive: they do not bound the load.
    let transitions: Vec<(String, &Table)> = timings
        .iter()
        .filter(|tm| tm.timing_type != "three_state_disable")
        .flat_map(|tm| {
            tm.tables
                .iter()
                .filter(|tb| tb.kind.ends_with("_transition"))
                .map(move |tb| (format!("{} {}->{} {}", spec.name, tm.related_pin, spec.output, tb.kind), tb))
        })
        .collect();
    let named: Vec<(&str, &Table)> = transitions.iter().map(|(n, tb)| (n.as_str(), *tb)).collect();
    let max_capacitance = liberty::max_capacitance(max_transition, &named)?;
    let area = crate::layoutview::area(&kit.hd_mag(&spec.name), &kit.magic_dir())?;
    let netlist_said = match kind {
        "plain" => "plain netlist (the kit's hd SPICE netlist)".to_string(),
        _ => "extracted netlist (Magic, from the kit's layout, with parasitic capacitance)".to_string(),
    };
    let mut note = format!(
        "savt hot, run {run} (ngspice waveforms made by run(s) {}): corner {} = {}, {} C, {:.2} V;\n\
         {netlist_said}.\n\
         Grid: the index axes of {} in sky130_fd_sc_hd__{}.lib, with the geometric mean\n\
         inserted between neighbouring values. Delay {}-{} %, transition {}-{} % / {};\n\
         pin capacitance: charge from the input ramp source over each edge from the steady state / VDD\n\
         at slew {} and load {}, held {:.4e} s after each edge (less than {} % of each edge's charge\n\
         is left in the cell after a whole cycle); each pin's greatest over the states it has an arc in.\n\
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
        pin_point.hold,
        SETTLE_TOL * 100.0,
        spec.name,
    );
    if spec.groups.iter().any(|g| g.states.len() > 1) {
        note.push_str(
            "\nWhere more than one state of the other inputs sensitises an arc, each state was run and each\n\
             table point holds the greatest value over them (each state's values: the cell's TSV).",
        );
    }
    if spec.groups.iter().any(|g| g.kind != ArcKind::Combinational) {
        note.push_str(&format!(
            "\nthree_state_enable: the output held at the rail opposite its enabled level by {} kohm through a\n\
             switch that opens before the pin rises; delay to the output's {} % crossing, transition {}-{} %.\n\
             three_state_disable: the load and a pull of {} kohm to the rail opposite the driven level;\n\
             delay to the output having moved {} % of the supply from the level it was held at;\n\
             transition: {}-{} % of its way from that level to the pull's rail (the pull's, not the cell's).",
            R_PULL / 1e3,
            th.output_rise * 100.0,
            th.slew_lower_rise * 100.0,
            th.slew_upper_rise * 100.0,
            R_PULL / 1e3,
            DISABLE_STEP * 100.0,
            th.slew_lower_rise * 100.0,
            th.slew_upper_rise * 100.0,
        ));
    }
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
        footprint: liberty::cell_footprint(&spec.name)?,
        pg_pins: spec.supplies.iter().map(|(n, t, _)| PgPin { name: n.to_string(), pg_type: t.to_string() }).collect(),
        inputs,
        outputs: vec![OutputPin {
            name: spec.output.to_string(),
            function: spec.function.to_string(),
            three_state: spec.three_state.clone(),
            max_transition,
            max_capacitance,
            timings,
        }],
    };
    let (n, bound, deck) = job.bound_use.lock().unwrap().clone();
    eprintln!(
        "savt: time points: the most any transient of {} took is {n} of its deck's bound of {bound} ({:.1} %, deck {deck})",
        spec.name,
        100.0 * n as f64 / bound as f64
    );
    let head = format!(
        "{} at {} ({}, {} C, {:.2} V), {kind} netlist, savt run {run}: {} timing groups, {} copies of the cell (one per group and sensitising state)\n",
        spec.name,
        corner.name,
        corner.process,
        corner.temp,
        corner.vdd,
        spec.groups.len(),
        spec.copies.len()
    );
    let report = if report.is_empty() {
        format!("{head}  each table of every arc comes from one state of the other inputs\n")
    } else {
        format!("{head}{report}")
    };
    Ok((cell, tsv, report))
}

/// Stage 2's guess of the faster output edge at input slew `s`, from the edges `e0` and `en`
/// measured at the grid's fastest and slowest slews `s0` and `sn`: `EDGE_GUESS` of the straight
/// line between them (the output edge grows about linearly with the input slew once the slew
/// dominates, more slowly before: the line lies above the edge there), never below the smaller
/// of the two. The step it sets is checked against the edges measured (`judge`).
pub fn edge_guess(s: f64, s0: f64, sn: f64, e0: f64, en: f64) -> f64 {
    let f = ((s - s0) / (sn - s0)).clamp(0.0, 1.0);
    (EDGE_GUESS * (e0 + f * (en - e0))).max(e0.min(en))
}

/// The table written for a group run in several states (the specification, section 4.4): at
/// each point the greatest value over the states' tables (all of one shape).
pub fn greatest_over_states(per_state: &[Vec<Vec<f64>>]) -> Vec<Vec<f64>> {
    let Some(first) = per_state.first() else { return Vec::new() };
    first
        .iter()
        .enumerate()
        .map(|(i, row)| {
            (0..row.len())
                .map(|j| liberty::greatest(&per_state.iter().map(|t| t[i][j]).collect::<Vec<_>>()))
                .collect()
        })
        .collect()
}

/// The cell report's lines for one table kind of a group run in several states (the
/// specification, section 4.4): each state's values at the first, middle and last grid point,
/// at how many points it is the greatest (the value written), and how far the greatest lies
/// above the least.
#[allow(clippy::too_many_arguments)]
pub fn states_section(
    g: &Group,
    output: &str,
    kind_name: &str,
    states: &[String],
    per_state: &[Vec<Vec<f64>>],
    slews: &[f64],
    loads: &[f64],
    unit: &str,
) -> String {
    let (ns, nl) = (slews.len(), loads.len());
    let at = [(0, 0), (ns / 2, nl / 2), (ns - 1, nl - 1)];
    let mut s = format!(
        "  {}->{output} {} {} {kind_name} ({unit}) at (slew, load) {}:\n",
        g.pin,
        g.timing_type,
        g.sense,
        at.iter().map(|&(i, j)| format!("({}, {})", liberty::fmt(slews[i]), liberty::fmt(loads[j]))).collect::<Vec<_>>().join(" ")
    );
    let mut spread: f64 = 0.0;
    for i in 0..ns {
        for j in 0..nl {
            let v: Vec<f64> = per_state.iter().map(|t| t[i][j]).collect();
            let (hi, lo) = (liberty::greatest(&v), measure::least(&v));
            if hi > 0.0 {
                spread = spread.max((hi - lo) / hi);
            }
        }
    }
    for (k, st) in states.iter().enumerate() {
        let greatest = (0..ns)
            .flat_map(|i| (0..nl).map(move |j| (i, j)))
            .filter(|&(i, j)| per_state.iter().all(|t| t[i][j] <= per_state[k][i][j]))
            .count();
        s.push_str(&format!(
            "    {st:<18} {}   greatest at {greatest} of {} points\n",
            at.iter().map(|&(i, j)| liberty::fmt(per_state[k][i][j])).collect::<Vec<_>>().join(" "),
            ns * nl
        ));
    }
    s.push_str(&format!("    written: the greatest at each point; the least lies up to {:.1} % below it\n", 100.0 * spread));
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A cell's spec from a made-up Liberty text holding it (pins, function, groups).
    fn spec_of(lib: &str, name: &str) -> Result<CellSpec> {
        let l = liberty::parse(lib, "m.lib")?.into_iter().find(|s| s.name() == "library").unwrap();
        cell_spec(&l, Path::new("m.lib"), name)
    }

    /// A made-up library of one cell: its inputs, output, function, three_state and timing
    /// groups (related_pin, timing_sense, timing_type), no tables.
    fn lib_of(name: &str, inputs: &[&str], out: &str, function: &str, three_state: Option<&str>, groups: &[(&str, &str, &str)]) -> String {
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

    fn nand3() -> CellSpec {
        let g = [("A", "negative_unate", "combinational"), ("B", "negative_unate", "combinational"), ("C", "negative_unate", "combinational")];
        spec_of(&lib_of("sky130_fd_sc_hd__nand3_1", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)", None, &g), "sky130_fd_sc_hd__nand3_1").unwrap()
    }

    #[test]
    fn the_written_table_is_the_greatest_over_the_states_in_either_order() {
        // Two states, each the greater at some points; a third never the greatest.
        let s1 = vec![vec![1.0, 5.0], vec![3.0, 2.0]];
        let s2 = vec![vec![2.0, 4.0], vec![3.5, 1.0]];
        let s3 = vec![vec![0.5, 0.5], vec![0.5, 0.5]];
        let want = vec![vec![2.0, 5.0], vec![3.5, 2.0]];
        for order in [vec![&s1, &s2, &s3], vec![&s3, &s2, &s1], vec![&s2, &s1, &s3]] {
            let per: Vec<Vec<Vec<f64>>> = order.into_iter().cloned().collect();
            assert_eq!(greatest_over_states(&per), want);
        }
        // The least would differ at every point: a swap of greatest for least fails.
        assert_ne!(greatest_over_states(&[s3.clone()]), want);
        assert_eq!(greatest_over_states(&[s1.clone()]), s1);
    }

    #[test]
    fn sensitising_states_come_from_the_function() {
        // a21oi_2: B1 sensitises with A1&A2 false: three states; A1 only with A2=1, B1=0.
        let g = [("A1", "negative_unate", "combinational"), ("A2", "negative_unate", "combinational"), ("B1", "negative_unate", "combinational")];
        let s = spec_of(&lib_of("c", &["A1", "A2", "B1"], "Y", "(!A1&!B1) | (!A2&!B1)", None, &g), "c").unwrap();
        let texts = |gi: usize| s.groups[gi].states.iter().map(state_text).collect::<Vec<_>>();
        assert_eq!(texts(0), vec!["A2=1,B1=0"]);
        assert_eq!(texts(2), vec!["A1=0,A2=0", "A1=1,A2=0", "A1=0,A2=1"]);
        // Each state twice: the pin starting low and starting high.
        assert_eq!(s.copies.len(), 10);
        assert!(s.copies.iter().all(|c| !c.value && c.out_edge() == if c.start_high { Edge::Rise } else { Edge::Fall }));
        // xor2_1: each pin non-unate, written as a positive and a negative group, one state each.
        let g = [("A", "positive_unate", "combinational"), ("A", "negative_unate", "combinational"), ("B", "positive_unate", "combinational"), ("B", "negative_unate", "combinational")];
        let s = spec_of(&lib_of("x", &["A", "B"], "X", "(A&!B) | (!A&B)", None, &g), "x").unwrap();
        assert_eq!(s.groups.iter().map(|g| state_text(&g.states[0])).collect::<Vec<_>>(), vec!["B=0", "B=1", "A=0", "A=1"]);
        assert_eq!(
            s.copies.iter().map(|c| (c.value, c.out_edge())).collect::<Vec<_>>(),
            vec![
                (true, Edge::Rise),
                (true, Edge::Fall),
                (false, Edge::Fall),
                (false, Edge::Rise),
                (true, Edge::Rise),
                (true, Edge::Fall),
                (false, Edge::Fall),
                (false, Edge::Rise)
            ]
        );
        // einvp_2: A->Z with TE=1 only; TE's enable and disable in both states of A.
        let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
        let s = spec_of(&lib_of("e", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "e").unwrap();
        assert_eq!(s.groups[0].states, vec![vec![("TE".to_string(), true)]]);
        assert_eq!(s.groups[1].states.len(), 2);
        assert_eq!(s.groups[2].kind, ArcKind::Disable);
        // Enable copies: A=0 drives Z to 1, A=1 to 0.
        let en: Vec<(String, bool)> = s.copies.iter().filter(|c| c.kind == ArcKind::Enable).map(|c| (state_text(&c.ties), c.value)).collect();
        assert_eq!(en, vec![("A=0".to_string(), true), ("A=1".to_string(), false)]);
        // The TE pin's charge copies are pulled to the rail opposite the enabled level; A's not.
        let pc = pin_copies(&s).unwrap();
        assert_eq!(pc.iter().map(|c| (c.pin.as_str(), c.pull)).collect::<Vec<_>>(), vec![("A", None), ("TE", Some(false)), ("TE", Some(true))]);
        // clkbuf_8: one positive state.
        let s = spec_of(&lib_of("b", &["A"], "X", "(A)", None, &[("A", "positive_unate", "combinational")]), "b").unwrap();
        assert_eq!((s.copies.len(), s.copies[0].value, state_text(&s.copies[0].ties)), (2, true, "-".to_string()));
    }

    #[test]
    fn a_group_the_function_contradicts_is_refused_with_its_line() {
        // nand3_1 with a positive_unate group: no state sensitises it.
        let g = [("A", "positive_unate", "combinational")];
        let e = spec_of(&lib_of("n", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)", None, &g), "n").unwrap_err();
        assert!(e.0.starts_with("m.lib:") && e.0.contains("positive_unate combinational group from A") && e.0.contains("no state"), "{}", e.0);
        // An enable written negative_unate (the kit writes TE's enable positive_unate).
        let g = [("TE", "negative_unate", "three_state_enable")];
        let e = spec_of(&lib_of("e", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "e").unwrap_err();
        assert!(e.0.contains("three_state_enable from TE"), "{}", e.0);
        // A function naming a pin the cell does not have; a non_unate sense; no group.
        let e = spec_of(&lib_of("q", &["A"], "Y", "(!A&Q)", None, &[("A", "negative_unate", "combinational")]), "q").unwrap_err();
        assert!(e.0.contains("names 'Q'"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A", "B"], "Y", "A^B", None, &[("A", "non_unate", "combinational")]), "q").unwrap_err();
        assert!(e.0.contains("non_unate"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A"], "Y", "!A", None, &[]), "q").unwrap_err();
        assert!(e.0.contains("no timing group"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A"], "Y", "!A", None, &[]), "other").unwrap_err();
        assert!(e.0.contains("no cell \"other\""), "{}", e.0);
    }

    #[test]
    fn the_edge_guess_follows_the_line_between_the_slews_and_never_drops_below_the_ends() {
        // 20 ps at 0.01 ns, 470 ps at 1.51 ns: the line at the middle, 245 ps, times 0.7.
        let g = edge_guess(0.76, 0.01, 1.51, 20e-12, 470e-12);
        assert!((g - 0.7 * 245e-12).abs() < 1e-18, "{g}");
        // Near the fastest slew: never below the smaller measured edge.
        assert_eq!(edge_guess(0.01, 0.01, 1.51, 20e-12, 470e-12), 20e-12);
        // An edge that shrinks with the slew: never below the slowest slew's.
        let g = edge_guess(1.4, 0.01, 1.51, 100e-12, 60e-12);
        assert!(g >= 60e-12 && g <= 100e-12, "{g}");
        // Outside the range the ends hold.
        assert_eq!(edge_guess(2.0, 0.01, 1.51, 20e-12, 470e-12), 0.7 * 470e-12);
    }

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
    fn spec_cells_are_those_of_the_twin_list() {
        let list = Path::new(env!("CARGO_MANIFEST_DIR")).join("lists/twins.txt");
        let pairs = crate::devices::read_cell_list(&list).unwrap();
        let hd: Vec<String> = pairs.iter().map(|(h, _)| h.clone()).collect();
        let want: Vec<String> = SPEC_CELLS.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect();
        assert_eq!(hd, want);
    }

    /// Every not-built error `savt hot` gives names a row that MISSES.md holds.
    #[test]
    fn every_not_built_cell_names_a_row_of_misses() {
        let misses = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("MISSES.md")).unwrap();
        let rows: Vec<&str> = misses
            .lines()
            .filter_map(|l| l.strip_prefix("| "))
            .filter_map(|l| l.split(" |").next())
            .collect();
        let mut named = 0;
        for lib in ["hd", "hdll"] {
            for c in SPEC_CELLS {
                let cell = format!("sky130_fd_sc_{lib}__{c}");
                for corner in &CORNERS {
                    match check_cell(&cell, corner) {
                        Ok(name) => assert!(corner.built && name == cell),
                        Err(e) if e.0.starts_with("not built yet") => {
                            let row = row(&cell, corner.name);
                            assert!(e.0.contains(&format!("(row {row} on MISSES.md)")), "{}", e.0);
                            assert!(rows.contains(&row.as_str()), "{cell} at {}: row {row} is not on MISSES.md", corner.name);
                            named += 1;
                        }
                        Err(e) => assert!(lib == "hdll" && corner.name == "tt100", "{}", e.0),
                    }
                }
            }
        }
        // 7 hd cells at 5 corners and 7 hdll twins at 4, but the 7 hd cells at hot150 and tt100.
        assert_eq!(named, 7 * 5 + 7 * 4 - 14);
    }

    #[test]
    fn hot_cells_that_are_not_cell_names_are_named_as_such() {
        let hot = corner("hot150").unwrap();
        let tt = corner("tt100").unwrap();
        let err = |c: &str, k: &Corner| check_cell(c, k).unwrap_err().0;
        let e = err("", hot);
        assert!(e.starts_with("--cells: an empty cell name") && e.contains("sky130_fd_sc_hd__clkbuf_8"), "{e}");
        let e = err("lists/twins.txt", hot);
        assert!(e.starts_with("--cells: 'lists/twins.txt' is a path, not a cell name"), "{e}");
        assert!(err("twins.txt", hot).contains("is a path"));
        let e = err("sky130_fd_sc_hd__nand2_1", hot);
        assert!(
            e.starts_with("--cells: unknown cell 'sky130_fd_sc_hd__nand2_1': savt hot takes the cells of the specification, section 1.2")
                && SPEC_CELLS.iter().all(|c| e.contains(&format!("sky130_fd_sc_hd__{c}"))),
            "{e}"
        );
        assert!(!e.contains("not built"), "{e}");
        let e = err("nand3_1", hot);
        assert!(e.starts_with("--cells: unknown cell 'nand3_1' (its full name is sky130_fd_sc_hd__nand3_1)"), "{e}");
        let e = err("sky130_fd_sc_hdll__nand3_1", tt);
        assert!(e.starts_with("--cells: sky130_fd_sc_hdll__nand3_1 at corner tt100: the specification has no hdll library at tt100"), "{e}");
        assert_eq!(check_cell("sky130_fd_sc_hd__nand3_1", hot).unwrap(), "sky130_fd_sc_hd__nand3_1");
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
        // Two points in the last interval: a third and two thirds of its way, geometrically.
        let r = refine_last(&[0.01, 0.04, 0.32], 1, 2);
        assert_eq!(r, vec![0.01, 0.02, 0.04, 0.08, 0.16, 0.32]);
        assert_eq!(refine_last(&[0.01, 0.04], 1, 1), refine(&[0.01, 0.04], 1));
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
        let spec = nand3();
        let c = &spec.copies[2]; // B, starting low
        let arc = |s: &Subckt| connect(s, &spec, &c.pin, &c.ties, "b");
        let kit_order = sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(arc(&kit_order).unwrap(), "vpwr in_b vpwr 0 0 vpwr vpwr out_b");
        let magic_order = sub(&["VPWR", "Y", "b", "VGND", "C", "A", "VNB", "VPB"]);
        assert_eq!(arc(&magic_order).unwrap(), "vpwr out_b in_b 0 vpwr vpwr 0 vpwr");
        let e = arc(&sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR"])).unwrap_err();
        assert!(e.0.contains("x.spice:3") && e.0.contains("no port 'Y'"), "{}", e.0);
        let e = arc(&sub(&["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"])).unwrap_err();
        assert!(e.0.contains("port 'D'"), "{}", e.0);
        // A state that leaves an input without a level.
        let e = connect(&kit_order, &spec, "B", &vec![("A".to_string(), true)], "b").unwrap_err();
        assert!(e.0.contains("has port 'C', which sky130_fd_sc_hd__nand3_1 does not have"), "{}", e.0);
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
            wait: 1e-9,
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

    /// A point whose input ramps take 1e-10 s (20-80 %: 6e-11 s), with a wait of 1e-9 s: each
    /// input makes its one edge over [1e-10, 2e-10]; stop at 1.2e-9.
    fn point(tmax: f64) -> Point {
        Point { slew: 0.06, load: 0.001, s_in: 6e-11, t_rise: 1e-10, t_fall: 1e-10, c: 1e-15, wait: 1e-9, tmax }
    }

    /// Waveforms of nand3_1's six copies (each pin starting low, then high); pin k's output is
    /// later by k*1e-11 s; `end` is the output's level at the stop time of the copies starting
    /// low (whose output falls).
    fn block(end: f64) -> wrdata::Block {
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

    #[test]
    fn judge_measures_each_copy_from_its_own_edge() {
        let spec = nand3();
        let v = judge(&spec, 1.8, &th(), &point(5e-12), &block(1.8), "x.dat").unwrap();
        let Verdict::Done(r) = v else { panic!("{v:?}") };
        assert_eq!(r.len(), 6);
        for (k, pair) in r.chunks(2).enumerate() {
            let d = k as f64 * 1e-11;
            // Starting low: input 50 % at 1.5e-10, output falls, 50 % at 3e-10 + d.
            let (f, s) = (pair[0].edge, pair[1].edge);
            assert!((f.delay - (1.5e-10 + d)).abs() < 1e-15, "{k} {pair:?}");
            assert!((f.transition - 1.2e-10).abs() < 1e-15, "{k} {pair:?}");
            // Starting high: input 50 % at 1.5e-10, output rises, 50 % at 2e-10 + d.
            assert!((s.delay - (0.5e-10 + d)).abs() < 1e-15, "{k} {pair:?}");
            assert!((s.transition - 6e-11).abs() < 1e-15, "{k} {pair:?}");
        }
        // The copies: each state low then high, the output edge the input's opposite.
        let edges: Vec<(Edge, Edge)> = spec.copies.iter().map(|c| (c.in_edge(), c.out_edge())).collect();
        assert_eq!(edges[0], (Edge::Rise, Edge::Fall));
        assert_eq!(edges[1], (Edge::Fall, Edge::Rise));
    }

    #[test]
    fn judge_asks_for_a_finer_step_or_a_longer_wait() {
        let spec = nand3();
        // Faster edge 6e-11 s: a step of 2e-11 s is coarser than 6e-11 / 5.
        let v = judge(&spec, 1.8, &th(), &point(2e-11), &block(1.8), "x.dat").unwrap();
        let Verdict::Again(q, why) = v else { panic!("{v:?}") };
        assert!((q.tmax - 6e-11 / STEPS_PER_EDGE).abs() < 1e-20, "{q:?}");
        assert!(why.contains("step"), "{why}");
        // Just inside the check: 6e-11 / 5 = 1.2e-11 s passes.
        assert!(matches!(judge(&spec, 1.8, &th(), &point(1.2e-11), &block(1.8), "x.dat").unwrap(), Verdict::Done(_)));
        // The output ends 0.01 V from its rail, more than 0.2 % of 1.8 V: the wait doubles.
        let v = judge(&spec, 1.8, &th(), &point(5e-12), &block(1.79), "x.dat").unwrap();
        let Verdict::Again(q, why) = v else { panic!("{v:?}") };
        assert_eq!(q.wait, 2e-9);
        assert!(why.contains("not within") && why.contains("at the end"), "{why}");
        // 0.003 V from it, within 0.2 % (0.0036 V): done.
        assert!(matches!(judge(&spec, 1.8, &th(), &point(5e-12), &block(1.797), "x.dat").unwrap(), Verdict::Done(_)));
    }

    #[test]
    fn judge_fails_on_a_missing_column() {
        let spec = nand3();
        let mut b = block(1.8);
        b.names[5] = "v(in_x)".into();
        let e = judge(&spec, 1.8, &th(), &point(5e-12), &b, "x.dat").unwrap_err();
        assert!(e.0.contains("x.dat") && e.0.contains("v(in_b_1_0l)"), "{}", e.0);
    }

    fn pin_point(hold: f64) -> PinPoint {
        PinPoint { slew: 0.01, load: 0.0005, t_rise: 1e-11, t_fall: 1e-11, c: 5e-16, hold }
    }

    #[test]
    fn pincap_pwl_ramps_holds_and_forces_points() {
        let p = pin_point(1e-9);
        let w = pincap_pwl(&p, 0.0, 1.8, p.t_rise, p.t_fall);
        assert!(w.windows(2).all(|x| x[1].0 > x[0].0), "times must increase: {w:?}");
        assert_eq!(w[0], (0.0, 0.0));
        assert_eq!(w[1], (T_DELAY, 0.0));
        // The ramp in ten pieces, then held high until the second edge, then back down.
        assert!((w[11].0 - (T_DELAY + 1e-11)).abs() < 1e-24 && w[11].1 == 1.8, "{:?}", w[11]);
        assert!((w[6].1 - 0.9).abs() < 1e-12, "{:?}", w[6]);
        let t2 = p.t_second();
        assert!((t2 - (T_DELAY + 1e-11 + 1e-9)).abs() < 1e-24);
        let at_t2 = w.iter().position(|x| x.0 == t2).expect("a corner at the second edge");
        assert_eq!(w[at_t2].1, 1.8);
        assert!(w[..at_t2].iter().skip(11).all(|x| x.1 == 1.8));
        assert!(w[at_t2 + 10].1.abs() < 1e-12 && (w[at_t2 + 10].0 - (t2 + 1e-11)).abs() < 1e-24);
        assert_eq!(*w.last().unwrap(), (p.t_stop(), 0.0));
        // After each ramp, corners at geometric steps: 8 per doubling, the first a ramp piece on.
        let a = w[12].0 - w[11].0;
        assert!((a - 1e-12).abs() < 1e-24, "{a}");
        let r = (w[13].0 - w[11].0) / (w[12].0 - w[11].0);
        assert!((r - 2f64.powf(1.0 / 8.0)).abs() < 1e-9, "{r}");
        // A hold twice as long adds 8 corners per edge.
        let n1 = w.len();
        let p2 = pin_point(2e-9);
        let n2 = pincap_pwl(&p2, 0.0, 1.8, p2.t_rise, p2.t_fall).len();
        assert_eq!(n2, n1 + 16, "{n1} {n2}");
    }

    /// A pin charge block: per pin, the integrator of the copy starting low steps up by `rise`
    /// over the first edge and ends `rest_low` above its start; the copy starting high steps
    /// down by `fall` and ends `rest_high` from its start (all in coulombs).
    fn pin_block(p: &PinPoint, q: &[(f64, f64, f64, f64)], stop: f64) -> wrdata::Block {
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

    #[test]
    fn judge_pincap_measures_both_copies_of_every_pin() {
        let spec = nand3();
        let p = pin_point(1e-9);
        let q = [(3.9e-15, 3.8e-15, 1e-18, -2e-18), (3.8e-15, 3.7e-15, 0.0, 0.0), (4.0e-15, 3.9e-15, -1e-18, 1e-18)];
        let c = judge_pincap(&pin_copies(&spec).unwrap(), &p, &pin_block(&p, &q, p.t_stop()), "x.dat").unwrap();
        assert_eq!(c.len(), 3);
        for (k, x) in c.iter().enumerate() {
            assert_eq!(x.pin, ["A", "B", "C"][k]);
            assert!((x.rise - q[k].0).abs() < 1e-24 && (x.fall - q[k].1).abs() < 1e-24, "{x:?}");
            assert!((x.rest_low - q[k].2).abs() < 1e-24 && (x.rest_high - q[k].3).abs() < 1e-24, "{x:?}");
            assert!(x.settled());
        }
        // Wrong sign (the copy starting low loses charge on its rise).
        let bad = [(-3.9e-15, 3.8e-15, 0.0, 0.0), q[1], q[2]];
        let e = judge_pincap(&pin_copies(&spec).unwrap(), &p, &pin_block(&p, &bad, p.t_stop()), "x.dat").unwrap_err();
        assert!(e.0.contains("x.dat") && e.0.contains("pin A") && e.0.contains("wrong sign"), "{}", e.0);
        // A missing column, and a run that stopped early.
        let mut b = pin_block(&p, &q, p.t_stop());
        b.names[4] = "v(q_bx)".into();
        let e = judge_pincap(&pin_copies(&spec).unwrap(), &p, &b, "x.dat").unwrap_err();
        assert!(e.0.contains("x.dat") && e.0.contains("v(q_b_0h)"), "{}", e.0);
        let e = judge_pincap(&pin_copies(&spec).unwrap(), &p, &pin_block(&p, &q, 0.9 * p.t_stop()), "x.dat").unwrap_err();
        assert!(e.0.contains("x.dat") && e.0.contains("not at its stop time"), "{}", e.0);
    }

    #[test]
    fn pin_charge_settles_within_the_settle_fraction_in_both_copies() {
        let c = |rest_low: f64, rest_high: f64| PinCharge { pin: "B".into(), state: "A=1,C=1".into(), rise: 4e-15, fall: 3e-15, rest_low, rest_high };
        let (r, f) = (SETTLE_TOL * 4e-15, SETTLE_TOL * 3e-15);
        for s in [1.0, -1.0] {
            assert!(c(s * 0.999 * r, 0.0).settled());
            assert!(!c(s * 1.001 * r, 0.0).settled());
            assert!(c(0.0, s * 0.999 * f).settled());
            assert!(!c(0.0, s * 1.001 * f).settled());
        }
        // Each copy against its own edge: a rest within the rise's fraction but past the
        // fall's fails on the copy starting high.
        assert!(!c(0.0, 1.001 * f).settled() && c(0.999 * r, 0.0).settled() && 1.001 * f < r);
    }

    #[test]
    fn the_shortest_settled_hold_is_taken_or_the_pins_left_are_named() {
        let c = |pin: &str, rest: f64| PinCharge { pin: pin.into(), state: "-".into(), rise: 4e-15, fall: 4e-15, rest_low: rest, rest_high: 0.0 };
        let unsettled = vec![c("A", 0.0), c("B", 1e-17), c("C", 2e-17)];
        let settled = vec![c("A", 0.0), c("B", 5e-18), c("C", 7e-18)];
        let run = |h: f64, cs: &Vec<PinCharge>| (pin_point(h), cs.clone());
        // In hold order: the first settled one, whatever follows.
        let r = [run(2e-9, &unsettled), run(4e-9, &settled), run(8e-9, &settled)];
        assert_eq!(first_settled(&r), Ok(1));
        let r = [run(2e-9, &settled), run(4e-9, &unsettled)];
        assert_eq!(first_settled(&r), Ok(0));
        // None settled: the pins left at the longest hold, by name, with what is left.
        let r = [run(2e-9, &unsettled), run(4e-9, &unsettled)];
        let left = first_settled(&r).unwrap_err();
        assert_eq!(left.len(), 2);
        assert!(left[0].starts_with("pin B (-): 0.250 % of the rise") && left[0].contains("4.000e-9 s"), "{left:?}");
        assert!(left[1].starts_with("pin C (-): 0.500 % of the rise"), "{left:?}");
        let e = not_settled("sky130_fd_sc_hd__nand3_1", &[2e-9, 4e-9], &left);
        assert!(e.0.contains("sky130_fd_sc_hd__nand3_1 not settled within 0.2 % after 2 holds") && e.0.contains("pin C"), "{}", e.0);
    }

    #[test]
    fn the_bound_is_four_times_what_a_point_needs_and_stays_a_plain_count() {
        // 1 over 0.25 is 4 steps, plus 15 corners: 4 * 19 + 1000; 1.1 over 0.25 needs 5.
        assert_eq!(time_point_bound(1.0, 0.25, 15), 4 * 19 + BOUND_EXTRA);
        assert_eq!(time_point_bound(1.1, 0.25, 0), 4 * 5 + BOUND_EXTRA);
        assert_eq!(checked_bound(BOUND_MAX, "d").unwrap(), BOUND_MAX);
        let e = checked_bound(BOUND_MAX + 1, "d").unwrap_err();
        assert!(e.0.contains("deck d") && e.0.contains("1000000"), "{e}");
        assert_eq!(deck_bounds("x\ncompose vbound values 10 20 0\n"), Some(vec![10, 20]));
        assert_eq!(deck_bounds("stop after 7\n"), Some(vec![7]));
        assert_eq!(deck_bounds("compose vbound values 10 20\n"), None);
        assert_eq!(deck_bounds("compose vbound values 1e6 0\n"), None);
        assert_eq!(deck_bounds("tran 1 2\n"), None);
    }

    #[test]
    fn deck_holds_every_arc_connected_by_name_and_every_point() {
        let kit = Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
        let nl = netlist::read_spice(&kit.hd_netlist).unwrap();
        let sub = nl.get("sky130_fd_sc_hd__nand3_1").unwrap();
        let spec = nand3();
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
            bound_use: std::sync::Mutex::new((0, 1, String::new())),
        };
        let d = job.deck("t", &[point(1e-12), point(2e-12)]).unwrap();
        let t = &d.text;
        assert!(t.contains("set num_threads=1") && t.contains("option temp=150"));
        assert!(t.contains(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y"));
        // Kit port order A B C VGND VNB VPB VPWR Y: the arc's pin to its source, the others high.
        assert!(t.contains("Xa_0_0l in_a_0_0l vpwr vpwr 0 0 vpwr vpwr out_a_0_0l sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Xb_1_0h vpwr in_b_1_0h vpwr 0 0 vpwr vpwr out_b_1_0h sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Xc_2_0l vpwr vpwr in_c_2_0l 0 0 vpwr vpwr out_c_2_0l sky130_fd_sc_hd__nand3_1"));
        // A pin starting low rises over its rise time; one starting high falls over its fall time.
        assert!(t.contains("alter @vc_2_0l[pulse] = [ 0 1.8 $&pd $&pr $&pf $&ph 1 ]"));
        assert!(t.contains("alter @vc_2_0h[pulse] = [ 1.8 0 $&pd $&pf $&pr $&ph 1 ]"));
        assert!(t.contains("while i < 2"));
        assert!(t.contains("compose vstep values 1.0000000000e-12 2.0000000000e-12 0\n"));
        assert!(t.contains("wrdata tran.dat v(in_a_0_0l) v(out_a_0_0l) v(in_a_0_0h) v(out_a_0_0h) v(in_b_1_0l)"));
        assert!(!t.contains("{{"));
        // One bound per point, set anew before each transient and checked after it.
        let (p1, p2) = (point(1e-12), point(2e-12));
        let b: Vec<usize> = [&p1, &p2].iter().map(|p| time_point_bound(p.t_stop(), p.tmax, 30)).collect();
        assert!(b[0] > b[1] && b[1] > BOUND_EXTRA);
        assert!(t.contains(&format!("compose vbound values {} {} 0\n", b[0], b[1])), "{t}");
        assert_eq!(deck_bounds(t), Some(b));
        assert!(t.contains("  delete all\n  stop after $&pb\n  tran $&pm $&ps 0 $&pm\n"));
        assert!(t.contains("  if nt ge pb\n"));
        // The pin charge deck: two copies per pin, connected by name, each with its integrator.
        let d = job.pincap_deck("p", &pin_point(1e-9)).unwrap();
        let t = &d.text;
        assert!(t.contains("set num_threads=1") && t.contains("option temp=150"));
        assert!(t.contains("Xa_0l in_a_0l vpwr vpwr 0 0 vpwr vpwr out_a_0l sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Xb_0h vpwr in_b_0h vpwr 0 0 vpwr vpwr out_b_0h sky130_fd_sc_hd__nand3_1"));
        assert!(t.contains("Fc_0h q_c_0h 0 Vc_0h 1\nCqc_0h q_c_0h 0 1.0000000000e-12\nRqc_0h q_c_0h 0 1.0000000000e15"));
        assert!(t.contains("Va_0l in_a_0l 0 PWL(\n+ 0.0000000000e0 0.0000000000 1.0000000000e-10 0.0000000000 "));
        assert!(t.contains("Va_0h in_a_0h 0 PWL(\n+ 0.0000000000e0 1.8000000000 1.0000000000e-10 1.8000000000 "));
        assert!(t.contains("wrdata pincap.dat v(q_a_0l) v(q_a_0h) v(q_b_0l) v(q_b_0h) v(q_c_0l) v(q_c_0h)"));
        assert!(t.contains("tran 1.0000000000e-11 2.1200000000e-9 0 1.0000000000e-11"), "{t}");
        assert!(!t.contains("{{"));
        let b = deck_bounds(t).unwrap();
        assert_eq!(b.len(), 1);
        assert!(t.contains(&format!("stop after {}\ntran ", b[0])) && t.contains(&format!("if nt ge {}\n", b[0])));
        let _ = std::fs::remove_dir_all(&work);
    }
}
