//! The output's own capacitance (the specification, section 4.4): where the kit's Liberty
//! writes a capacitance on the output pin (einvp_2's Z), savt writes its own. It is measured as
//! the input pins are (`pincap`): an outside ramp source drives the output, here in high
//! impedance (TE low) in each state of the other inputs (A low and high), with no load and no
//! pull (`templates/cell_pincap_output.sp`, copies from `pincap::output_copies`), held
//! `PINCAP_FIRST_HOLD` after each edge; rise_capacitance is the charge over the rising edge over
//! the supply, fall_capacitance the charge taken back over the falling edge, each the greatest
//! over the states; capacitance (written) is their mean. The tables are then characterised at
//! an external load of the index less it (`Grid::own`).
//!
//! *Leakage.* Unlike a gate, the released output draws a steady current at each level through
//! its off stack (10 to 450 pA at 100-150 C on the kit's einvp_2, more on the extracted
//! netlist): over the 1 ms hold that is up to a hundred times the edge's charge. The integrator
//! is therefore shorted by a switch until just before the ramp (it starts from zero, not from
//! the operating point's leakage), and the edge's charge is the integrated charge less the
//! steady leakage at the new level over the same time, the leakage being the integrator's
//! slope over the hold's last half (`edge_charge`). The charge is settled when the figure over
//! half the hold (with the slope over its own last half) agrees within `SETTLE_TOL`; a state
//! that does not settle stops the command. Probe runs on the kit's einvp_2 at tt, 100 C: A = 0
//! moves 3.44 fF over a rising Z within 0.1 ns, A = 1 2.53 fF then creeps through the stack's
//! middle node for microseconds; both settle long before the hold ends.
//!
//! Imports the job, the pin charge deck and point, the judge's settling rule, `measure`, the
//! grid's scales and the TSV.
use super::grid::Grid;
use super::job::Job;
use super::judge::SETTLE_TOL;
use super::pincap::{charge_column, charge_times, output_copies, PinCharge, PinCopy, PinPoint, PINCAP_CQ};
use super::spec::{state_text, CellSpec};
use super::tsv::Tsv;
use crate::bail;
use crate::error::{first_few, Result};
use crate::measure;
use crate::sim::wrdata;

impl Job<'_> {
    /// The output's charges in every high-impedance state, leakage-corrected and settled
    /// (`judge_outcap`), from one run held `base.hold` after each edge; a state that has not
    /// settled stops the command, naming it.
    pub fn output_charges(&self, base: &PinPoint) -> Result<(PinPoint, Vec<PinCharge>)> {
        let pcs = output_copies(self.spec);
        let p = base.clone();
        let deck = self.pincap_deck(
            &format!("outcap-{}-{}-{}-h{:.0}ps", self.short_name(), self.corner.name, self.kind, p.hold * 1e12),
            &p,
            &pcs,
        )?;
        let entry = self.run_recorded(std::slice::from_ref(&deck))?.swap_remove(0);
        let path = entry.join("pincap.dat");
        let origin = path.display().to_string();
        let blocks = wrdata::read(&path)?;
        if blocks.len() != 1 {
            bail!("{origin}: {} waveform blocks, not 1", blocks.len());
        }
        self.record_points(&deck, &blocks, &origin)?;
        let charges = judge_outcap(&pcs, &p, &blocks[0], &origin)?;
        let left: Vec<String> = charges
            .iter()
            .filter(|c| !c.settled())
            .map(|c| {
                format!(
                    "{} ({}): over half the hold the rise differs by {:.3} %, the fall by {:.3} %",
                    c.pin,
                    c.state,
                    100.0 * c.rest_low / c.rise,
                    100.0 * c.rest_high / c.fall
                )
            })
            .collect();
        if !left.is_empty() {
            bail!(
                "output charge of {} not settled within {} % after a hold of {:.3e} s: {}",
                self.spec.name,
                SETTLE_TOL * 100.0,
                p.hold,
                first_few(&left)
            );
        }
        Ok((p, charges))
    }
}

/// One edge's charge (C) from an integrator `q` (C) whose edge starts at `t0` and whose hold
/// ends at `t1`: the charge over [t0, t1] less the steady leakage at the new level over that
/// time, the leakage being the slope of `q` over the last half of [t0, t1]; and the same over
/// the first half of the interval (its slope over its own last half). Their difference is what
/// the second half moved beyond the leakage: zero once the charge has settled.
pub fn edge_charge(t: &[f64], q: &[f64], t0: f64, t1: f64) -> (f64, f64) {
    let at = |x: f64| measure::value_at(t, q, x);
    let over = |end: f64| {
        let mid = t0 + 0.5 * (end - t0);
        let slope = (at(end) - at(mid)) / (end - mid);
        at(end) - at(t0) - slope * (end - t0)
    };
    (over(t1), over(t0 + 0.5 * (t1 - t0)))
}

/// The output's charges from one output charge run (columns `time` and `v(q_<tag>l)`,
/// `v(q_<tag>h)`): per state, the rising edge's charge of the copy that starts low and the
/// falling edge's of the copy that starts high, each less the leakage (`edge_charge`); the
/// `rest_*` fields hold what the second half of each hold moved beyond the leakage (the
/// settling, `PinCharge::settled`).
pub fn judge_outcap(copies: &[PinCopy], p: &PinPoint, b: &wrdata::Block, origin: &str) -> Result<Vec<PinCharge>> {
    let t = charge_times(b, p, origin)?;
    let mut out = Vec::new();
    for pc in copies {
        let q = |copy: &str| -> Result<Vec<f64>> {
            Ok(charge_column(b, &format!("v(q_{}{copy})", pc.tag), origin)?.iter().map(|v| v * PINCAP_CQ).collect())
        };
        let (rise, rise_half) = edge_charge(t, &q("l")?, p.t_first(), p.t_second());
        let (fall, fall_half) = edge_charge(t, &q("h")?, p.t_first(), p.t_second());
        let c = PinCharge {
            pin: pc.pin.clone(),
            state: state_text(&pc.state),
            rise,
            fall: -fall,
            rest_low: rise - rise_half,
            rest_high: -(fall - fall_half),
        };
        if !(c.rise > 0.0 && c.fall > 0.0) {
            bail!("{origin}: output {} ({}): charge has the wrong sign (rise {:.4e} C, fall {:.4e} C)", pc.pin, c.state, c.rise, c.fall);
        }
        out.push(c);
    }
    Ok(out)
}

/// The output's own capacitance, rise and fall (F), or none where the kit writes none; every
/// state's figures go to the TSV.
pub fn output_capacitance(spec: &CellSpec, vdd: f64, grid: &Grid, pin_point: &PinPoint, charges: &[PinCharge], tsv: &mut Tsv) -> Result<Option<(f64, f64)>> {
    if spec.output_cap_states.is_empty() {
        return Ok(None);
    }
    let qs: Vec<&PinCharge> = charges.iter().filter(|c| c.pin == spec.output).collect();
    if qs.len() != spec.output_cap_states.len() {
        bail!(
            "{} output {}: {} of its {} high-impedance states measured",
            spec.name,
            spec.output,
            qs.len(),
            spec.output_cap_states.len()
        );
    }
    let (cap_unit, time_unit) = (tsv.cap_unit.clone(), tsv.time_unit.clone());
    let gid = (spec.output.as_str(), "pin", "-");
    for q in &qs {
        for (n, v, u) in [
            ("rise_capacitance", q.rise / vdd / grid.cs, cap_unit.as_str()),
            ("fall_capacitance", q.fall / vdd / grid.cs, cap_unit.as_str()),
            ("outcap_hold", pin_point.hold / grid.ts, time_unit.as_str()),
            ("outcap_rise_moved_in_second_half_of_hold", q.rest_low / q.rise, "1"),
            ("outcap_fall_moved_in_second_half_of_hold", q.rest_high / q.fall, "1"),
        ] {
            tsv.row(gid, &q.state, n, pin_point.slew, pin_point.load, v, u);
        }
    }
    let rise = measure::greatest(&qs.iter().map(|q| q.rise / vdd).collect::<Vec<_>>());
    let fall = measure::greatest(&qs.iter().map(|q| q.fall / vdd).collect::<Vec<_>>());
    tsv.row(gid, "written", "rise_capacitance", pin_point.slew, pin_point.load, rise / grid.cs, &cap_unit);
    tsv.row(gid, "written", "fall_capacitance", pin_point.slew, pin_point.load, fall / grid.cs, &cap_unit);
    Ok(Some((rise, fall)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::corners::corner;
    use crate::cells::fixtures::*;

    fn einvp(with_cap: bool) -> CellSpec {
        let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
        let mut lib = lib_of("sky130_fd_sc_hd__einvp_2", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g);
        if with_cap {
            lib = lib.replace("direction : \"output\";", "direction : \"output\"; capacitance : 0.0025;");
        }
        spec_of(&lib, "sky130_fd_sc_hd__einvp_2").unwrap()
    }

    fn charge(pin: &str, state: &str, rise: f64, fall: f64) -> PinCharge {
        PinCharge { pin: pin.into(), state: state.into(), rise, fall, rest_low: 0.0, rest_high: 0.0 }
    }

    fn grid() -> Grid {
        Grid { slews: vec![0.01], loads: vec![0.003], th: th(), ts: 1e-9, cs: 1e-12, own: (0.0, 0.0) }
    }

    #[test]
    fn the_edge_charge_is_the_integral_less_the_leakage_and_settles_when_the_halves_agree() {
        // 3 fC within the edge, then a steady leakage of 0.2 nA over a hold of 1 ms: q rises by
        // 3e-15 + 2e-10 * t. The charge is 3 fC, over the whole hold and over half of it.
        let t: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-6).collect();
        let q: Vec<f64> = t.iter().map(|&x| if x == 0.0 { 0.0 } else { 3e-15 + 2e-10 * x }).collect();
        let (full, half) = edge_charge(&t, &q, 0.0, 1e-3);
        assert!((full - 3e-15).abs() < 1e-24 && (half - 3e-15).abs() < 1e-24, "{full} {half}");
        // A creep of 0.3 fC over the first 400 us: the half-hold figure misses part of it.
        let q2: Vec<f64> = t.iter().zip(&q).map(|(&x, &v)| v + 3e-16 * (x / 4e-4).min(1.0)).collect();
        let (full, half) = edge_charge(&t, &q2, 0.0, 1e-3);
        assert!((full - 3.3e-15).abs() < 1e-23, "{full}");
        assert!((full - half).abs() > 0.002 * full, "{full} {half}");
        // A falling edge is the mirror: a negative charge less a negative leakage.
        let qf: Vec<f64> = q.iter().map(|v| -v).collect();
        let (f, _) = edge_charge(&t, &qf, 0.0, 1e-3);
        assert!((f + 3e-15).abs() < 1e-24, "{f}");
    }

    #[test]
    fn the_output_capacitance_is_the_greatest_over_its_high_impedance_states_in_either_order() {
        let spec = einvp(true);
        let kit = crate::kit::Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
        let header = crate::liberty::header::Header::read_spec(&kit.hd_liberty(crate::cells::corners::HEADER_REFERENCE)).unwrap();
        let mut tsv = Tsv::new(&spec, corner("hot150").unwrap(), "plain", "r", &header);
        // Each state the greater of one edge: rise from A=0, fall from A=1.
        let a0 = charge("Z", "A=0,TE=0", 2.7e-15 * 1.8, 2.3e-15 * 1.8);
        let a1 = charge("Z", "A=1,TE=0", 2.5e-15 * 1.8, 2.4e-15 * 1.8);
        let input = charge("A", "TE=1", 9e-15, 9e-15);
        for order in [vec![a0.clone(), a1.clone(), input.clone()], vec![input.clone(), a1.clone(), a0.clone()]] {
            let (r, f) = output_capacitance(&spec, 1.8, &grid(), &pin_point(1e-9), &order, &mut tsv).unwrap().unwrap();
            assert!((r - 2.7e-15).abs() < 1e-27 && (f - 2.4e-15).abs() < 1e-27, "{r} {f}");
        }
        assert!(tsv.text.contains("\tZ\tpin\t-\twritten\trise_capacitance\t") && tsv.text.contains("\tA=1,TE=0\tfall_capacitance\t"));
        // A state not measured: refused; a cell whose kit writes no output capacitance: none.
        let e = output_capacitance(&spec, 1.8, &grid(), &pin_point(1e-9), &[a0.clone()], &mut tsv).unwrap_err();
        assert!(e.0.contains("1 of its 2 high-impedance states"), "{}", e.0);
        assert_eq!(output_capacitance(&einvp(false), 1.8, &grid(), &pin_point(1e-9), &[a0], &mut tsv).unwrap(), None);
    }
}
