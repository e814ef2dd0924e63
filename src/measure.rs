//! savt's own measurements on transient waveforms (`wrdata` columns): threshold crossings
//! interpolated linearly between the simulator's time points, delay and transition of one
//! edge, the charge a source delivers, the settling of a node, and the least and greatest of a
//! set of values. No `.meas` is used. Imports the error type and the Liberty header's
//! thresholds.
use crate::bail;
use crate::error::Result;

/// The direction of an edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Every time in `[from, to]` at which `v` crosses `level` in direction `edge`, linearly
/// interpolated between samples. A rise is a step from below the level to at-or-above it, a
/// fall one from above it to at-or-below it, so a sample lying exactly on the level counts once.
pub fn crossings(t: &[f64], v: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Vec<f64> {
    let mut out = Vec::new();
    for k in 0..t.len().min(v.len()).saturating_sub(1) {
        let (a, b) = (v[k] - level, v[k + 1] - level);
        let hit = match edge {
            Edge::Rise => a < 0.0 && b >= 0.0,
            Edge::Fall => a > 0.0 && b <= 0.0,
        };
        if !hit {
            continue;
        }
        let x = t[k] + (t[k + 1] - t[k]) * a / (a - b);
        if x >= from && x <= to {
            out.push(x);
        }
    }
    out
}

/// The one crossing of `level` in direction `edge` inside `[from, to]`. Errors when there is
/// none, more than one, or any crossing the other way (a glitch), naming `what`.
pub fn crossing(t: &[f64], v: &[f64], level: f64, edge: Edge, from: f64, to: f64, what: &str) -> Result<f64> {
    let want = crossings(t, v, level, edge, from, to);
    let back = crossings(t, v, level, edge.other(), from, to);
    if want.len() != 1 || !back.is_empty() {
        bail!(
            "{what}: {} {} crossing(s) and {} {} crossing(s) of {level:.4} V between {from:.4e} s and {to:.4e} s (one {} crossing expected)",
            want.len(),
            edge.word(),
            back.len(),
            edge.other().word(),
            edge.word()
        );
    }
    Ok(want[0])
}

/// The value of `v` at time `x`, linearly interpolated (held at the ends).
pub fn value_at(t: &[f64], v: &[f64], x: f64) -> f64 {
    let n = t.len().min(v.len());
    if n == 0 {
        return f64::NAN;
    }
    if x <= t[0] {
        return v[0];
    }
    if x >= t[n - 1] {
        return v[n - 1];
    }
    let k = t[..n].partition_point(|&y| y <= x) - 1;
    if t[k + 1] == t[k] {
        return v[k + 1];
    }
    v[k] + (v[k + 1] - v[k]) * (x - t[k]) / (t[k + 1] - t[k])
}

/// The integral of `i` over `[from, to]` (trapezoids, the end pieces interpolated).
pub fn integral(t: &[f64], i: &[f64], from: f64, to: f64) -> f64 {
    let n = t.len().min(i.len());
    let mut q = 0.0;
    for k in 0..n.saturating_sub(1) {
        let (a, b) = (t[k].max(from), t[k + 1].min(to));
        if b <= a {
            continue;
        }
        let (ia, ib) = (value_at(t, i, a), value_at(t, i, b));
        q += 0.5 * (ia + ib) * (b - a);
    }
    q
}

/// Thresholds as fractions of the supply, and the slew derate (from the Liberty header).
pub use crate::liberty::header::Thresholds;

/// Delay and transition of one edge of a single-output arc.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTiming {
    /// Output threshold crossing minus input threshold crossing (s).
    pub delay: f64,
    /// Time between the output's slew thresholds divided by the slew derate (s).
    pub transition: f64,
}

/// Measures one edge in the window `[from, to]`: the input `vin` moves in direction
/// `in_edge`, the output `vout` in `out_edge`; levels are fractions of `vdd` from `th`.
#[allow(clippy::too_many_arguments)]
pub fn edge_timing(
    t: &[f64],
    vin: &[f64],
    vout: &[f64],
    vdd: f64,
    th: &Thresholds,
    in_edge: Edge,
    out_edge: Edge,
    from: f64,
    to: f64,
    what: &str,
) -> Result<EdgeTiming> {
    let in_level = vdd * match in_edge {
        Edge::Rise => th.input_rise,
        Edge::Fall => th.input_fall,
    };
    let (out_level, lower, upper) = match out_edge {
        Edge::Rise => (th.output_rise, th.slew_lower_rise, th.slew_upper_rise),
        Edge::Fall => (th.output_fall, th.slew_lower_fall, th.slew_upper_fall),
    };
    let t_in = crossing(t, vin, in_level, in_edge, from, to, &format!("{what}: input"))?;
    let t_out = crossing(t, vout, vdd * out_level, out_edge, from, to, &format!("{what}: output"))?;
    let t_lo = crossing(t, vout, vdd * lower, out_edge, from, to, &format!("{what}: output"))?;
    let t_hi = crossing(t, vout, vdd * upper, out_edge, from, to, &format!("{what}: output"))?;
    let between = match out_edge {
        Edge::Rise => t_hi - t_lo,
        Edge::Fall => t_lo - t_hi,
    };
    if between <= 0.0 {
        bail!("{what}: output slew thresholds crossed in the wrong order");
    }
    Ok(EdgeTiming { delay: t_out - t_in, transition: between / th.slew_derate })
}

/// A three-state output's release (the input's fall, in `[from, to]`): the delay from the
/// input's threshold crossing to the output having moved `step` (V) from `held`, the level the
/// driver held it at, toward `rail`, the level its pull takes it to; the transition is the time
/// between 20 % and 80 % of its way from `held` to `rail` (the header's slew thresholds of that
/// direction), divided by the slew derate. A held level within `step` of the rail is an error.
#[allow(clippy::too_many_arguments)]
pub fn release_timing(
    t: &[f64],
    vin: &[f64],
    vout: &[f64],
    vdd: f64,
    th: &Thresholds,
    step: f64,
    held: f64,
    rail: f64,
    from: f64,
    to: f64,
    what: &str,
) -> Result<EdgeTiming> {
    let span = rail - held;
    if span.abs() <= step {
        bail!("{what}: the output was held at {held:.4} V, within {step} V of its pull's rail {rail} V: no release step to measure");
    }
    let out_edge = if span > 0.0 { Edge::Rise } else { Edge::Fall };
    let (lower, upper) = match out_edge {
        Edge::Rise => (th.slew_lower_rise, th.slew_upper_rise),
        Edge::Fall => (th.slew_lower_fall, th.slew_upper_fall),
    };
    let t_in = crossing(t, vin, vdd * th.input_fall, Edge::Fall, from, to, &format!("{what}: input"))?;
    let t_out = crossing(t, vout, held + step * span.signum(), out_edge, from, to, &format!("{what}: output"))?;
    let t_lo = crossing(t, vout, held + lower * span, out_edge, from, to, &format!("{what}: output"))?;
    let t_hi = crossing(t, vout, held + upper * span, out_edge, from, to, &format!("{what}: output"))?;
    if t_hi <= t_lo {
        bail!("{what}: output slew thresholds crossed in the wrong order");
    }
    Ok(EdgeTiming { delay: t_out - t_in, transition: (t_hi - t_lo) / th.slew_derate })
}

/// Whether `v` at time `at` lies within `tol` of `target`.
pub fn settled(t: &[f64], v: &[f64], at: f64, target: f64, tol: f64) -> bool {
    (value_at(t, v, at) - target).abs() <= tol
}

/// The smallest value (the output edge that sets the time step is the faster of the two).
pub fn least(v: &[f64]) -> f64 {
    v.iter().copied().fold(f64::INFINITY, f64::min)
}

/// The greatest value.
pub fn greatest(v: &[f64]) -> f64 {
    v.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// The hd thresholds (50 % delay, 20-80 % slew, derate 1), for tests here and in the cell
    /// stage (src/cells/).
    pub(crate) fn hd_thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    /// A ramp from `v0` to `v1` over `[t0, t1]`, sampled at `n` uneven points on [0, 10].
    fn ramp(v0: f64, v1: f64, t0: f64, t1: f64) -> (Vec<f64>, Vec<f64>) {
        let mut t = Vec::new();
        let mut x = 0.0;
        let mut k = 0;
        while x <= 10.0 {
            t.push(x);
            k += 1;
            x += if k % 3 == 0 { 0.07 } else { 0.031 };
        }
        let v = t
            .iter()
            .map(|&x| {
                if x <= t0 {
                    v0
                } else if x >= t1 {
                    v1
                } else {
                    v0 + (v1 - v0) * (x - t0) / (t1 - t0)
                }
            })
            .collect();
        (t, v)
    }

    #[test]
    fn rising_and_falling_crossings_are_found_and_not_swapped() {
        let (t, v) = ramp(0.0, 1.8, 1.0, 3.0);
        let r = crossings(&t, &v, 0.9, Edge::Rise, 0.0, 10.0);
        assert_eq!(r.len(), 1);
        assert!((r[0] - 2.0).abs() < 1e-9, "{}", r[0]);
        assert!(crossings(&t, &v, 0.9, Edge::Fall, 0.0, 10.0).is_empty());
        let (t, v) = ramp(1.8, 0.0, 4.0, 5.0);
        let f = crossings(&t, &v, 0.36, Edge::Fall, 0.0, 10.0);
        assert_eq!(f.len(), 1);
        assert!((f[0] - 4.8).abs() < 1e-9, "{}", f[0]);
        assert!(crossings(&t, &v, 0.36, Edge::Rise, 0.0, 10.0).is_empty());
    }

    #[test]
    fn a_sample_on_the_level_counts_once() {
        let t = [0.0, 1.0, 2.0];
        let v = [0.0, 0.9, 1.8];
        assert_eq!(crossings(&t, &v, 0.9, Edge::Rise, 0.0, 2.0), vec![1.0]);
    }

    #[test]
    fn a_glitch_or_a_missing_crossing_is_an_error() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.8, 0.0, 1.8, 1.8];
        assert!(crossing(&t, &v, 0.9, Edge::Rise, 0.0, 4.0, "x").is_err());
        let v = [0.0, 0.0, 0.0, 0.0, 0.0];
        assert!(crossing(&t, &v, 0.9, Edge::Rise, 0.0, 4.0, "x").is_err());
        // Outside the window it does not count.
        let v = [0.0, 1.8, 1.8, 1.8, 1.8];
        assert!(crossing(&t, &v, 0.9, Edge::Rise, 1.5, 4.0, "x").is_err());
        assert!((crossing(&t, &v, 0.9, Edge::Rise, 0.0, 4.0, "x").unwrap() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn delay_and_transition_of_both_edges() {
        // Input rises 1..2 (50 % at 1.5), output falls 2..4 (50 % at 3.0, 80 % at 2.4,
        // 20 % at 3.6): delay 1.5, transition 1.2.
        let (t, vin) = ramp(0.0, 1.8, 1.0, 2.0);
        let (_, vout) = ramp(1.8, 0.0, 2.0, 4.0);
        let e = edge_timing(&t, &vin, &vout, 1.8, &hd_thresholds(), Edge::Rise, Edge::Fall, 0.0, 10.0, "x").unwrap();
        assert!((e.delay - 1.5).abs() < 1e-9, "{e:?}");
        assert!((e.transition - 1.2).abs() < 1e-9, "{e:?}");
        // Input falls 5..5.5 (50 % at 5.25), output rises 6..7 (50 % at 6.5, 20 % at 6.2,
        // 80 % at 6.8): delay 1.25, transition 0.6.
        let (t, vin) = ramp(1.8, 0.0, 5.0, 5.5);
        let (_, vout) = ramp(0.0, 1.8, 6.0, 7.0);
        let e = edge_timing(&t, &vin, &vout, 1.8, &hd_thresholds(), Edge::Fall, Edge::Rise, 0.0, 10.0, "x").unwrap();
        assert!((e.delay - 1.25).abs() < 1e-9, "{e:?}");
        assert!((e.transition - 0.6).abs() < 1e-9, "{e:?}");
        // Asked for the wrong output direction, it fails rather than measuring.
        assert!(edge_timing(&t, &vin, &vout, 1.8, &hd_thresholds(), Edge::Fall, Edge::Fall, 0.0, 10.0, "x").is_err());
    }

    #[test]
    fn unequal_thresholds_and_derate_are_applied_per_edge() {
        let mut h = hd_thresholds();
        h.output_fall = 0.4;
        h.slew_lower_fall = 0.1;
        h.slew_upper_fall = 0.9;
        h.slew_derate = 0.5;
        let (t, vin) = ramp(0.0, 1.8, 1.0, 2.0);
        let (_, vout) = ramp(1.8, 0.0, 2.0, 4.0);
        // 40 % falling at 3.2; 90 % at 2.2, 10 % at 3.8: 1.6 / 0.5 = 3.2.
        let e = edge_timing(&t, &vin, &vout, 1.8, &h, Edge::Rise, Edge::Fall, 0.0, 10.0, "x").unwrap();
        assert!((e.delay - 1.7).abs() < 1e-9, "{e:?}");
        assert!((e.transition - 3.2).abs() < 1e-9, "{e:?}");
    }

    #[test]
    fn integral_of_a_triangle_and_of_part_of_it() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let i = [0.0, 2.0, 0.0, 0.0];
        assert!((integral(&t, &i, 0.0, 3.0) - 2.0).abs() < 1e-12);
        assert!((integral(&t, &i, 0.5, 1.5) - 1.5).abs() < 1e-12);
        assert!((integral(&t, &i, 2.0, 3.0)).abs() < 1e-12);
    }

    #[test]
    fn value_at_interpolates_and_holds() {
        let t = [0.0, 1.0, 3.0];
        let v = [0.0, 1.0, 5.0];
        assert_eq!(value_at(&t, &v, 2.0), 3.0);
        assert_eq!(value_at(&t, &v, -1.0), 0.0);
        assert_eq!(value_at(&t, &v, 4.0), 5.0);
        assert!(settled(&t, &v, 3.0, 5.01, 0.02));
        assert!(!settled(&t, &v, 2.0, 5.0, 0.02));
    }

    #[test]
    fn least_takes_the_smallest_in_either_order() {
        assert_eq!(least(&[2e-11, 1.5e-11]), 1.5e-11);
        assert_eq!(least(&[1.5e-11, 2e-11]), 1.5e-11);
    }

    #[test]
    fn greatest_takes_the_largest_in_either_order() {
        assert_eq!(greatest(&[0.0005, 0.128184]), 0.128184);
        assert_eq!(greatest(&[0.128184, 0.0005]), 0.128184);
        assert_eq!(greatest(&[0.02, 0.128184, 0.0005]), 0.128184);
    }

    #[test]
    fn release_is_the_step_from_the_held_level_toward_the_pull() {
        let th = hd_thresholds();
        // Input falls 1.8 -> 0 over [1e-9, 1.2e-9] (50 % at 1.1e-9); the output, held at 1.4 V,
        // falls linearly to 0 over [1.2e-9, 2.6e-9]: 0.1 V/ns... 1.4 V in 1.4 ns.
        let t: Vec<f64> = (0..=400).map(|k| k as f64 * 1e-11).collect();
        let vin: Vec<f64> = t.iter().map(|&x| if x <= 1e-9 { 1.8 } else if x >= 1.2e-9 { 0.0 } else { 1.8 * (1.2e-9 - x) / 2e-10 }).collect();
        let down = |x: f64| if x <= 1.2e-9 { 1.4 } else if x >= 2.6e-9 { 0.0 } else { 1.4 * (2.6e-9 - x) / 1.4e-9 };
        let vout: Vec<f64> = t.iter().map(|&x| down(x)).collect();
        let r = release_timing(&t, &vin, &vout, 1.8, &th, 0.18, 1.4, 0.0, 5e-10, 4e-9, "x").unwrap();
        // 0.18 V below 1.4 V at 1.2e-9 + 0.18 ns; 20 % and 80 % of the way to 0 at 0.28 / 1.12 ns.
        assert!((r.delay - (1.2e-9 + 0.18e-9 - 1.1e-9)).abs() < 1e-15, "{r:?}");
        assert!((r.transition - (1.12e-9 - 0.28e-9)).abs() < 1e-15, "{r:?}");
        // The mirror: held at 0.4 V, pulled up to 1.8 V.
        let vup: Vec<f64> = vout.iter().map(|v| 1.8 - v).collect();
        let r2 = release_timing(&t, &vin, &vup, 1.8, &th, 0.18, 0.4, 1.8, 5e-10, 4e-9, "x").unwrap();
        assert!((r2.delay - r.delay).abs() < 1e-15 && (r2.transition - r.transition).abs() < 1e-15, "{r2:?}");
        // Held within the step of the rail: no release to measure.
        let e = release_timing(&t, &vin, &vout, 1.8, &th, 0.18, 0.1, 0.0, 5e-10, 4e-9, "x").unwrap_err();
        assert!(e.0.contains("within 0.18 V of its pull's rail"), "{}", e.0);
        // The output never leaves its level: the crossing is missing.
        let flat = vec![1.4; t.len()];
        assert!(release_timing(&t, &vin, &flat, 1.8, &th, 0.18, 1.4, 0.0, 5e-10, 4e-9, "x").is_err());
    }
}
