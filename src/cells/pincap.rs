//! Input pin capacitance (the specification, section 4.4). A run of its own per hold, at the
//! fastest slew and the smallest load of the grid (`templates/cell_pincap.sp`): per input pin
//! two copies of the cell with the pin's arc conditions (other inputs tied to VPWR), one whose
//! input starts low (rises, is held, falls, is held), one whose input starts high (falls, held,
//! rises, held). The transient starts from the DC operating point, so each copy's first edge
//! starts from the steady state. The charge the ideal source delivers is integrated inside
//! ngspice (a current-controlled source copies the source's current into a 1 pF capacitor: the
//! charge is summed on ngspice's own time points with its own integration rule; a trapezoid sum
//! of the sampled current, ngspice's `meas ... integ`, came out 0.6 % low on the first edges at
//! these time points in probe run work/checks/pincap_probe3-20261217-102117-30426). Each ramp is
//! a PWL whose corners force time points along the ramp (`PINCAP_RAMP_PIECES`) and at geometric
//! steps after it (`PINCAP_PER_OCTAVE` per doubling), so a hold of microseconds costs a few
//! thousand time points. rise_capacitance is the first edge's charge of the copy that starts
//! low over the supply, fall_capacitance the charge taken back over the first edge of the copy
//! that starts high, capacitance their mean; each pin's greatest over the states it has an arc
//! in is written (`input_pins`).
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
//! *The output's own capacitance* (einvp_2's Z, where the kit's Liberty writes one; section
//! 4.4) is measured in a run of its own before the tables (decks `outcap-...`; the tables'
//! external loads are the index less it): copies whose ramp drives the output itself, in each
//! state of the inputs that puts it in high impedance (TE low, A at either level), with no load
//! and no pull (`templates/cell_pincap_output.sp`, `output_copies`; written by `outcap`). The
//! disabled output leaks (tens to hundreds of pA), so its charge is corrected for the steady
//! leakage (`outcap::judge_outcap`), and its integrator is shorted by a switch until just
//! before the ramp, so it does not carry the operating point's leakage.
//!
//! Imports the job, the grid's start time, the bounds, the judge's settling rule, the cell's
//! instances and the TSV.
use super::bounds::{checked_bound, time_point_bound};
use super::grid::{Grid, T_DELAY};
use super::instance::connect;
use super::job::{sci, Job};
use super::judge::SETTLE_TOL;
use super::spec::{state_text, ArcKind, CellSpec, State};
use super::transient::R_PULL;
use super::tsv::Tsv;
use crate::bail;
use crate::sim::deck::fill_template;
use crate::error::{first_few, Error, Result};
use crate::liberty::write::InputPin;
use crate::measure;
use crate::sim::deck::Deck;
use crate::sim::wrdata;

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
pub const PINCAP_CQ: f64 = 1e-12;
const PINCAP_RQ: f64 = 1e15;

impl Job<'_> {
    /// The deck of one pin charge run.
    pub fn pincap_deck(&self, name: &str, p: &PinPoint, pcs: &[PinCopy]) -> Result<Deck> {
        let mut copies = String::new();
        let mut vectors = Vec::new();
        let mut corners = 0;
        let vdd = self.corner.vdd;
        for pc in pcs {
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
                let mut fill = vec![
                    ("pin", pc.pin.clone()),
                    ("start", start.to_string()),
                    ("ties", ties.clone()),
                    ("copy", copy.clone()),
                    ("pwl", pwl),
                    ("nodes", connect(self.sub, self.spec, &pc.pin, &pc.state, &copy)?),
                    ("cell", self.sub.name.clone()),
                    ("cq", sci(PINCAP_CQ)),
                ];
                // The output's own copies (`outcap`): no load, no pull, an integrator that a
                // switch holds at zero until just before the ramp.
                let template = if pc.output {
                    fill.push(("t_open", sci(0.5 * T_DELAY)));
                    fill.push(("t_opened", sci(0.6 * T_DELAY)));
                    "cell_pincap_output.sp"
                } else {
                    fill.push(("pull", pull));
                    fill.push(("cload", sci(p.c)));
                    fill.push(("rq", sci(PINCAP_RQ)));
                    "cell_pincap_copy.sp"
                };
                copies.push_str(&fill_template(template, &fill)?);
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
    pub fn pin_charges(&self, base: &PinPoint) -> Result<(PinPoint, Vec<PinCharge>)> {
        let pcs = &pin_copies(self.spec)?;
        let holds: Vec<f64> = (0..PINCAP_HOLDS).map(|k| PINCAP_FIRST_HOLD * 2f64.powi(k as i32)).collect();
        let mut left = Vec::new();
        for round in holds.chunks(self.jobs.max(1)) {
            let points: Vec<PinPoint> = round.iter().map(|&h| PinPoint { hold: h, ..base.clone() }).collect();
            let decks = points
                .iter()
                .map(|p| {
                    self.pincap_deck(&format!("pincap-{}-{}-{}-h{:.0}ps", self.short_name(), self.corner.name, self.kind, p.hold * 1e12), p, pcs)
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
                results.push((p.clone(), judge_pincap(pcs, p, &blocks[0], &origin)?));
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
            out.push(PinCopy { pin: pin.clone(), state: s, tag: format!("{}_{si}", pin.to_ascii_lowercase()), pull, output: false });
        }
    }
    Ok(out)
}

/// The copies of the output's own capacitance run, where savt writes one (the specification,
/// section 4.4): the output ramped from outside in each state that puts it in high impedance
/// (`CellSpec::output_cap_states`), two copies each; none for a cell without.
pub fn output_copies(spec: &CellSpec) -> Vec<PinCopy> {
    spec.output_cap_states
        .iter()
        .enumerate()
        .map(|(si, s)| PinCopy {
            pin: spec.output.clone(),
            state: s.clone(),
            tag: format!("{}_{si}", spec.output.to_ascii_lowercase()),
            pull: None,
            output: true,
        })
        .collect()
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
    /// The ramp drives the output itself (in high impedance in `state`), to measure its own
    /// capacitance; no load and no pull then.
    pub output: bool,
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
    /// The pin charge run's point: the fastest slew and the smallest load of the grid that is
    /// run (`Grid::run_loads`), held `PINCAP_FIRST_HOLD` after each edge. The output's load is
    /// that index less the mean of the output's own capacitance (`Grid::own`; zero where savt
    /// writes none); the settled charge of an input does not depend on it (it is the pin's
    /// charge between two steady states).
    pub fn of(grid: &Grid) -> PinPoint {
        let (s0, l0) = (grid.fastest(), grid.run_loads()[0]);
        let p = grid.point(s0, l0, 0.0, 0.0);
        let c = l0 * grid.cs - 0.5 * (grid.own.0 + grid.own.1);
        PinPoint { slew: s0, load: l0, t_rise: p.t_rise, t_fall: p.t_fall, c, hold: PINCAP_FIRST_HOLD }
    }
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

/// A column of a pin charge run's waveform block, or an error naming the file and the columns.
pub fn charge_column<'a>(b: &'a wrdata::Block, name: &str, origin: &str) -> Result<&'a [f64]> {
    b.col(name).ok_or_else(|| Error(format!("{origin}: no column '{name}' (columns: {})", b.names.join(" "))))
}

/// The time column of a pin charge run, which must end at the point's stop time.
pub fn charge_times<'a>(b: &'a wrdata::Block, p: &PinPoint, origin: &str) -> Result<&'a [f64]> {
    let t = charge_column(b, "time", origin)?;
    let end = *t.last().ok_or_else(|| Error(format!("{origin}: no time point")))?;
    if (end - p.t_stop()).abs() > 1e-6 * p.t_stop() {
        bail!("{origin}: the run ends at {end:.6e} s, not at its stop time {:.6e} s", p.t_stop());
    }
    Ok(t)
}

/// Measures every pin copy of one pin charge run from its waveform block (columns `time` and
/// `v(q_<tag>l)`, `v(q_<tag>h)`, the integrators of the copies starting low and high).
pub fn judge_pincap(copies: &[PinCopy], p: &PinPoint, b: &wrdata::Block, origin: &str) -> Result<Vec<PinCharge>> {
    let t = charge_times(b, p, origin)?;
    let mut out = Vec::new();
    for pc in copies {
        let q = |copy: &str| -> Result<(f64, f64, f64)> {
            let v = charge_column(b, &format!("v(q_{}{copy})", pc.tag), origin)?;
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

/// The written input pins: per pin, the settled charge of each edge over the supply, the
/// greatest over the states in which the pin has an arc; every state's figures go to the TSV.
pub fn input_pins(spec: &CellSpec, vdd: f64, grid: &Grid, pin_point: &PinPoint, charges: &[PinCharge], max_transition: f64, tsv: &mut Tsv) -> Result<Vec<InputPin>> {
    let (cap_unit, time_unit) = (tsv.cap_unit.clone(), tsv.time_unit.clone());
    let mut inputs = Vec::new();
    for pin in &spec.inputs {
        let qs: Vec<&PinCharge> = charges.iter().filter(|c| &c.pin == pin).collect();
        if qs.is_empty() {
            bail!("{} pin {pin}: no pin charge measured", spec.name);
        }
        let gid = (pin.as_str(), "pin", "-");
        for q in &qs {
            for (n, v, u) in [
                ("rise_capacitance", q.rise / vdd / grid.cs, cap_unit.as_str()),
                ("fall_capacitance", q.fall / vdd / grid.cs, cap_unit.as_str()),
                ("pincap_hold", pin_point.hold / grid.ts, time_unit.as_str()),
                ("pincap_left_after_rise_and_fall", q.rest_low / q.rise, "1"),
                ("pincap_left_after_fall_and_rise", q.rest_high / q.fall, "1"),
            ] {
                tsv.row(gid, &q.state, n, pin_point.slew, pin_point.load, v, u);
            }
        }
        let rise_c = measure::greatest(&qs.iter().map(|q| q.rise / vdd / grid.cs).collect::<Vec<_>>());
        let fall_c = measure::greatest(&qs.iter().map(|q| q.fall / vdd / grid.cs).collect::<Vec<_>>());
        tsv.row(gid, "written", "rise_capacitance", pin_point.slew, pin_point.load, rise_c, &cap_unit);
        tsv.row(gid, "written", "fall_capacitance", pin_point.slew, pin_point.load, fall_c, &cap_unit);
        inputs.push(InputPin { name: pin.clone(), rise_capacitance: rise_c, fall_capacitance: fall_c, max_transition });
    }
    Ok(inputs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bounds::deck_bounds;
    use crate::cells::fixtures::*;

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
    fn pincap_deck_holds_two_copies_per_pin_each_with_its_integrator() {
        with_nand3_job("pincap-deck", |job| {
            // The pin charge deck: two copies per pin, connected by name, each with its integrator.
            let d = job.pincap_deck("p", &pin_point(1e-9), &pin_copies(job.spec).unwrap()).unwrap();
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
        });
    }
}
