//! Measuring one point's waveforms (the specification, section 4.4): each copy's delay and
//! transition, and the judgement of the point's step and settling. cell_rise and
//! rise_transition come from the copies whose output rises, cell_fall and fall_transition from
//! those whose output falls; an enable copy's pin rises (its output from high impedance to its
//! level), a disable copy's falls (its output released, `measure::release_timing`). Delay is
//! the output's threshold crossing (50 %) minus the input's; transition the time between the
//! output's slew thresholds divided by the derate. Crossings are measured by `measure` on the
//! `wrdata` waveforms, interpolated between time points. After every run each point is
//! checked: the step used must be at most the faster of input and measured output edges over
//! `STEPS_CHECK`, and the output must have settled within `SETTLE_TOL` of its rail at the end;
//! else the point is to be run again (`Verdict::Again`). Imports `measure`, the grid's points
//! and the three-state settings of the deck.
use super::grid::{Point, STEPS_PER_EDGE, T_DELAY};
use super::spec::{state_text, ArcKind, CellSpec};
use super::transient::DISABLE_STEP;
use crate::error::{first_few, Error, Result};
use crate::liberty;
use crate::measure::{self, Edge, Thresholds};
use crate::sim::wrdata;

/// A point whose step exceeds the faster measured edge / this is run again.
pub const STEPS_CHECK: f64 = 5.0;
/// The output must be within this fraction of the supply of its rail before the next edge and
/// at the end.
pub const SETTLE_TOL: f64 = 0.002;

/// What one point measured on one copy (in the order of `CellSpec::copies`), in seconds: its
/// edge, and for a disable copy the level the output was held at before its release (V).
#[derive(Debug, Clone, PartialEq)]
pub struct ArcResult {
    pub edge: measure::EdgeTiming,
    pub held: Option<f64>,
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
}
