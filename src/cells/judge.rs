//! Measuring one point's waveforms (the specification, section 4.4): each copy's delay and
//! transition, and the judgement of the point's step and settling. cell_rise and
//! rise_transition come from the copies whose output rises, cell_fall and fall_transition from
//! those whose output falls; an enable copy's pin rises (its output from high impedance to its
//! level), a disable copy's falls (its driver released, `measure::release_delay`: a delay and
//! no transition). Delay is the output's threshold crossing (50 %) minus the input's;
//! transition the time between the output's slew thresholds divided by the derate. Crossings
//! are measured by `measure` on the `wrdata` waveforms, interpolated between time points.
//! After every run each point is checked: the step used must be at most the faster of input
//! and measured output edges (a disable copy's: its driving current's fall from 90 % to 10 % of
//! its value before the edge) over `STEPS_CHECK`, a driven output must have settled within
//! `SETTLE_TOL` of its rail at the end and a released driver's current below
//! `RELEASE_SETTLED` of the release level; else the point is to be run again
//! (`Verdict::Again`). Imports `measure`, the grid's points and the three-state settings of
//! the deck.
use super::grid::{Point, STEPS_PER_EDGE, T_DELAY};
use super::spec::{state_text, ArcKind, CellSpec};
use super::transient::DISABLE_FRACTION;
use crate::error::{first_few, Error, Result};
use crate::liberty;
use crate::measure::{self, Edge, Thresholds};
use crate::sim::wrdata;

/// A point whose step exceeds the faster measured edge / this is run again.
pub const STEPS_CHECK: f64 = 5.0;
/// The output must be within this fraction of the supply of its rail before the next edge and
/// at the end.
pub const SETTLE_TOL: f64 = 0.002;

/// A disable copy's driving current at the end of the run must be below this fraction of the
/// release level (`DISABLE_FRACTION` of its value before the edge), so that the last crossing
/// of that level is not one the run ended on; else the wait doubles.
pub const RELEASE_SETTLED: f64 = 0.5;

/// What one point measured on one copy (in the order of `CellSpec::copies`).
#[derive(Debug, Clone, PartialEq)]
pub struct ArcResult {
    /// Delay (s): the output's threshold crossing minus the input's; for a disable copy the
    /// release of its driver minus the input's crossing.
    pub delay: f64,
    /// Time between the output's slew thresholds divided by the slew derate (s); none for a
    /// disable copy (a released output has no driven edge).
    pub transition: Option<f64>,
    /// A disable copy's driving current before the edge (A).
    pub driver_current: Option<f64>,
    /// A disable copy's driving current's fall from 90 % to 10 % of that value (s): the edge its
    /// time step must resolve.
    pub release_fall: Option<f64>,
}

/// A point's outcome: measured, or to be run again with new settings (and why).
#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Done(Vec<ArcResult>),
    Again(Point, String),
}

/// Measures every copy of one point from its waveform block, and judges the step and the
/// settling. Each copy makes one edge from the operating point: a combinational or enable copy
/// its output's edge (an enable copy's output from high impedance to its level), a disable copy
/// its driver's release (`measure::release_delay` on its driving current `idrv_<tag>`, the
/// output held near its enabled level). A driven output must start at its rail and end within
/// `SETTLE_TOL` of the supply of its new rail; a disable copy's driving current must end below
/// `RELEASE_SETTLED` of its release level.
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
            liberty::write::fmt(p.slew),
            liberty::write::fmt(p.load)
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
        let idrv = if c.kind == ArcKind::Disable {
            let i = col(&format!("idrv_{}", c.tag))?;
            let (before, end) = (measure::value_at(t, i, T_DELAY), measure::value_at(t, i, stop));
            if end > RELEASE_SETTLED * DISABLE_FRACTION * before {
                unsettled.push(format!(
                    "{what}: driving current at the end {:.3e} A, not below {} % of its {:.3e} A before the edge",
                    end,
                    RELEASE_SETTLED * DISABLE_FRACTION * 100.0,
                    before
                ));
            }
            Some((i, before))
        } else {
            None
        };
        if !unsettled.is_empty() {
            continue;
        }
        let r = match idrv {
            Some((i, before)) => {
                let (delay, fall) = measure::release_delay(t, vin, i, vdd, th, before, DISABLE_FRACTION, 0.0, stop, &what)?;
                // The driving current's own fall is an edge the step must resolve, as an output's.
                edges.push(fall);
                ArcResult { delay, transition: None, driver_current: Some(before), release_fall: Some(fall) }
            }
            None => {
                let e = measure::edge_timing(t, vin, vout, vdd, th, c.in_edge(), c.out_edge(), 0.0, stop, &what)?;
                edges.push(e.transition * th.slew_derate);
                ArcResult { delay: e.delay, transition: Some(e.transition), driver_current: None, release_fall: None }
            }
        };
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
                liberty::write::fmt(p.slew),
                liberty::write::fmt(p.load),
                p.tmax,
                need,
                STEPS_CHECK
            ),
        ));
    }
    Ok(Verdict::Done(res))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::fixtures::*;

    #[test]
    fn judge_measures_each_copy_from_its_own_edge() {
        let spec = nand3();
        let v = judge(&spec, 1.8, &th(), &point(5e-12), &block(1.8), "x.dat").unwrap();
        let Verdict::Done(r) = v else { panic!("{v:?}") };
        assert_eq!(r.len(), 6);
        for (k, pair) in r.chunks(2).enumerate() {
            let d = k as f64 * 1e-11;
            // Starting low: input 50 % at 1.5e-10, output falls, 50 % at 3e-10 + d.
            let (f, s) = (&pair[0], &pair[1]);
            assert!((f.delay - (1.5e-10 + d)).abs() < 1e-15, "{k} {pair:?}");
            assert!((f.transition.unwrap() - 1.2e-10).abs() < 1e-15, "{k} {pair:?}");
            // Starting high: input 50 % at 1.5e-10, output rises, 50 % at 2e-10 + d.
            assert!((s.delay - (0.5e-10 + d)).abs() < 1e-15, "{k} {pair:?}");
            assert!((s.transition.unwrap() - 6e-11).abs() < 1e-15, "{k} {pair:?}");
            assert_eq!((f.driver_current, s.driver_current), (None, None));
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
}
