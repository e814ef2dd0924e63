//! savt's own measurements on transient waveforms (`wrdata` columns): threshold crossings
//! interpolated linearly between the simulator's time points, delay and transition of one
//! edge, a three-state driver's release, the charge a source delivers, the settling of a node, and the least and greatest of a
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

/// A three-state output's release (the specification, section 4.4): the input falls in
/// `[from, to]` and `current` is the driving current (the summed magnitude of the drain
/// currents of the devices that drive the output to its enabled level, the output held near
/// that level). `before` is its value before the edge (A); the release is the last time in
/// `[from, to]` at which it falls through `fraction` of `before` (it stays below from then to
/// `to`: the input ramp's coupling into the stack can dip it earlier, and that dip is not the
/// release). Returns the delay from the input's threshold crossing to the release (s), and the
/// current's own fall time: from the last time it falls through `1 - fraction` of `before` to
/// the release (s), the edge the run's time step must resolve. A current of no magnitude before
/// the edge, one still above the level at `to`, or none that falls through it are errors naming
/// `what`.
#[allow(clippy::too_many_arguments)]
pub fn release_delay(
    t: &[f64],
    vin: &[f64],
    current: &[f64],
    vdd: f64,
    th: &Thresholds,
    before: f64,
    fraction: f64,
    from: f64,
    to: f64,
    what: &str,
) -> Result<(f64, f64)> {
    if !(before > 0.0) {
        bail!("{what}: the driving current before the edge is {before:.4e} A: the driver does not conduct, no release to measure");
    }
    let level = fraction * before;
    let end = value_at(t, current, to);
    if end > level {
        bail!(
            "{what}: the driving current is {end:.4e} A at the end ({:.1} % of its {before:.4e} A before the edge), above {:.1} %: not released",
            100.0 * end / before,
            100.0 * fraction
        );
    }
    let t_in = crossing(t, vin, vdd * th.input_fall, Edge::Fall, from, to, &format!("{what}: input"))?;
    let Some(&t_rel) = crossings(t, current, level, Edge::Fall, from, to).last() else {
        bail!("{what}: the driving current never falls through {:.1} % of its {before:.4e} A before the edge", 100.0 * fraction);
    };
    let t_top = crossings(t, current, (1.0 - fraction) * before, Edge::Fall, from, t_rel)
        .last()
        .copied()
        .unwrap_or(from);
    Ok((t_rel - t_in, t_rel - t_top))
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
    fn release_is_the_last_fall_of_the_driving_current_through_its_fraction() {
        let th = hd_thresholds();
        // Input falls 1.8 -> 0 over [1e-9, 1.2e-9] (50 % at 1.1e-9). The current is 100 uA
        // before the edge, dips to 5 uA at 1.05e-9 (coupling), comes back to 100 uA, then falls
        // linearly to 0 over [1.2e-9, 1.4e-9]: 10 % (10 uA) at 1.38e-9.
        let t: Vec<f64> = (0..=400).map(|k| k as f64 * 1e-11).collect();
        let vin: Vec<f64> = t.iter().map(|&x| if x <= 1e-9 { 1.8 } else if x >= 1.2e-9 { 0.0 } else { 1.8 * (1.2e-9 - x) / 2e-10 }).collect();
        let cur = |x: f64| {
            if (x - 1.05e-9).abs() < 1e-15 {
                5e-6
            } else if x <= 1.2e-9 {
                1e-4
            } else if x >= 1.4e-9 {
                0.0
            } else {
                1e-4 * (1.4e-9 - x) / 2e-10
            }
        };
        let i: Vec<f64> = t.iter().map(|&x| cur(x)).collect();
        let (d, fall) = release_delay(&t, &vin, &i, 1.8, &th, 1e-4, 0.1, 5e-10, 4e-9, "x").unwrap();
        assert!((d - (1.38e-9 - 1.1e-9)).abs() < 1e-15, "{d}");
        // Its fall: from 90 % (1.22e-9) to 10 % (1.38e-9); the early dip is not it.
        assert!((fall - 1.6e-10).abs() < 1e-15, "{fall}");
        // At 50 %: 1.3e-9, an earlier release; the fraction is the one passed.
        let (d5, _) = release_delay(&t, &vin, &i, 1.8, &th, 1e-4, 0.5, 5e-10, 4e-9, "x").unwrap();
        assert!((d5 - (1.3e-9 - 1.1e-9)).abs() < 1e-15, "{d5}");
        // A current that stays on: not released; none before the edge: no release to measure.
        let on = vec![1e-4; t.len()];
        let e = release_delay(&t, &vin, &on, 1.8, &th, 1e-4, 0.1, 5e-10, 4e-9, "x").unwrap_err();
        assert!(e.0.contains("not released"), "{}", e.0);
        let e = release_delay(&t, &vin, &i, 1.8, &th, 0.0, 0.1, 5e-10, 4e-9, "x").unwrap_err();
        assert!(e.0.contains("does not conduct"), "{}", e.0);
        // Already below before the window: no fall through the level inside it.
        let off = vec![0.0; t.len()];
        let e = release_delay(&t, &vin, &off, 1.8, &th, 1e-4, 0.1, 5e-10, 4e-9, "x").unwrap_err();
        assert!(e.0.contains("never falls through"), "{}", e.0);
    }
}
