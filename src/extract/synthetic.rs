//! The judge of gate S1 (the specification, section 5.1): the values a synthetic device was
//! built with, held against what the Y-function chain extracts from its swept curves
//! (`tests/synthetic.rs` runs it on the cases of `tests/cases`). It imports `crate::error` and
//! `yfunc`.
use super::yfunc::YFit;

/// Vth within 2 mV.
pub const S1_VTH_TOL_V: f64 = 2e-3;
/// beta and theta1 within 5 %.
pub const S1_BETA_TOL: f64 = 0.05;
pub const S1_THETA1_TOL: f64 = 0.05;

/// The values a synthetic device was built with, at one temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct S1Truth {
    pub label: String,
    pub temp: f64,
    pub vth: f64,
    pub beta: f64,
    pub theta1: f64,
    pub theta2: f64,
}

/// The threshold and beta that S1 judges against the truth: the Y-function's (regression 1)
/// where the device was built with theta2 = 0, the chain's end (Vth2, beta2) where theta2 > 0
/// (the specification, section 5.1), with their names.
pub fn s1_judged(truth: &S1Truth, got: &YFit) -> (&'static str, f64, &'static str, f64) {
    if truth.theta2 == 0.0 {
        ("Vth", got.vth, "beta", got.beta)
    } else {
        ("Vth2", got.vth2(), "beta2", got.beta2())
    }
}

/// Gate S1 on one point: the judged threshold within 2 mV, the judged beta and theta1 within
/// 5 % (theta1 relative to its magnitude).
pub fn judge_s1(truth: &S1Truth, got: &YFit) -> std::result::Result<(), String> {
    if !(truth.theta1.is_finite()
        && truth.theta1 != 0.0
        && truth.vth.is_finite()
        && truth.beta.is_finite()
        && truth.beta > 0.0
        && truth.theta2.is_finite()
        && truth.theta2 >= 0.0)
    {
        return Err(format!(
            "{} at {} C: the truth has no usable Vth, beta, theta1 and theta2",
            truth.label, truth.temp
        ));
    }
    let (vname, v, bname, b) = s1_judged(truth, got);
    let dv = v - truth.vth;
    let rb = (b - truth.beta) / truth.beta;
    let rt = (got.theta1() - truth.theta1) / truth.theta1.abs();
    let mut bad = Vec::new();
    if let Err(why) = &got.tail {
        bad.push(format!("the chain did not close: {why}"));
    }
    if !(dv.abs() <= S1_VTH_TOL_V) {
        bad.push(format!(
            "{vname} off by {:+.3} mV (limit {} mV)",
            dv * 1e3,
            S1_VTH_TOL_V * 1e3
        ));
    }
    if !(rb.abs() <= S1_BETA_TOL) {
        bad.push(format!(
            "{bname} off by {:+.2} % (limit {} %)",
            rb * 100.0,
            S1_BETA_TOL * 100.0
        ));
    }
    if !(rt.abs() <= S1_THETA1_TOL) {
        bad.push(format!(
            "theta1 off by {:+.2} % (limit {} %)",
            rt * 100.0,
            S1_THETA1_TOL * 100.0
        ));
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "{} at {} C: {}",
            truth.label,
            truth.temp,
            crate::error::first_few(&bad)
        ))
    }
}

/// Gate S1 over several points: every point must pass; the error lists the first few that do
/// not (`error::first_few`) and counts the rest.
pub fn judge_s1_all(points: &[(S1Truth, YFit)]) -> std::result::Result<(), String> {
    if points.is_empty() {
        return Err("S1: no points to judge".into());
    }
    let bad: Vec<String> = points
        .iter()
        .filter_map(|(t, g)| judge_s1(t, g).err())
        .collect();
    if bad.is_empty() {
        Ok(())
    } else {
        Err(format!("{} of {} points fail S1: {}", bad.len(), points.len(), crate::error::first_few(&bad)))
    }
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use crate::extract::curve::Window;
    use crate::extract::yfunc::Tail;

    fn win() -> Window {
        Window { from: 1.1, to: 1.8, points: 141 }
    }

    /// A result whose every quantity is the truth's.
    pub(in crate::extract) fn fit_of(t: &S1Truth) -> YFit {
        YFit {
            vth: t.vth,
            beta: t.beta,
            window: win(),
            shift_down: 0.0,
            shift_up: 0.0,
            intercept_min: t.vth,
            intercept_max: t.vth,
            tail: Ok(Tail {
                vth2: t.vth,
                beta2: t.beta,
                theta1: t.theta1,
                theta2: t.theta2,
                beta_y1: t.beta,
                window: win(),
                roots: 1,
                shift_down: Ok(0.0),
                shift_up: Ok(0.0),
                rebuild_id: 0.0,
                rebuild_gm: 0.0,
            }),
            lsq: Err("not run".into()),
        }
    }

    pub(in crate::extract) fn truth(theta1: f64, theta2: f64) -> S1Truth {
        S1Truth { label: "t".into(), temp: 25.0, vth: 0.8, beta: 1e-3, theta1, theta2 }
    }

    /// Moves one judged term: "v" (threshold, V), "b" (beta, relative), "t1" (theta1, relative
    /// to its magnitude).
    fn moved(t: &S1Truth, term: &str, by: f64) -> YFit {
        let mut f = fit_of(t);
        let tl = f.tail.as_mut().unwrap();
        match (term, t.theta2 == 0.0) {
            ("v", true) => f.vth += by,
            ("v", false) => tl.vth2 += by,
            ("b", true) => f.beta *= 1.0 + by,
            ("b", false) => tl.beta2 *= 1.0 + by,
            ("t1", _) => tl.theta1 += by * t.theta1.abs(),
            _ => unreachable!(),
        }
        f
    }

    #[test]
    fn judge_s1_limits_on_each_side_and_term_for_both_kinds_of_device() {
        for t in [truth(0.5, 0.0), truth(0.5, 0.15), truth(-0.3, 0.45)] {
            judge_s1(&t, &fit_of(&t)).unwrap();
            for (term, past, inside, name) in [
                ("v", 2.1e-3, 1.9e-3, if t.theta2 == 0.0 { "Vth off" } else { "Vth2 off" }),
                ("b", 0.051, 0.049, if t.theta2 == 0.0 { "beta off" } else { "beta2 off" }),
                ("t1", 0.051, 0.049, "theta1 off"),
            ] {
                for sign in [1.0, -1.0] {
                    let e = judge_s1(&t, &moved(&t, term, sign * past)).unwrap_err();
                    assert!(e.contains(name), "{t:?} {term} {sign}: {e}");
                    judge_s1(&t, &moved(&t, term, sign * inside)).unwrap();
                }
            }
        }
    }

    #[test]
    fn judge_s1_takes_vth2_only_where_theta2_is_positive() {
        // theta2 = 0: Vth2 off does not matter, Vth does; theta2 > 0: the other way round.
        let t0 = truth(0.5, 0.0);
        let mut f = fit_of(&t0);
        f.tail.as_mut().unwrap().vth2 += 0.01;
        f.tail.as_mut().unwrap().beta2 *= 1.2;
        judge_s1(&t0, &f).unwrap();
        let t2 = truth(0.5, 0.15);
        let mut f = fit_of(&t2);
        f.vth += 0.03;
        f.beta *= 1.2;
        judge_s1(&t2, &f).unwrap();
        // A chain that did not close fails S1, whatever else it found.
        let mut f = fit_of(&t2);
        f.tail = Err("no root".into());
        let e = judge_s1(&t2, &f).unwrap_err();
        assert!(e.contains("did not close"), "{e}");
        // Not-a-number results and an unusable truth fail.
        let mut f = fit_of(&t0);
        f.vth = f64::NAN;
        assert!(judge_s1(&t0, &f).is_err());
        assert!(judge_s1(&truth(0.0, 0.0), &fit_of(&truth(0.0, 0.0))).is_err());
        assert!(judge_s1(&truth(0.5, -0.1), &fit_of(&truth(0.5, -0.1))).is_err());
    }

    #[test]
    fn judge_s1_all_fails_on_one_bad_point_among_good_ones() {
        let t = truth(0.5, 0.15);
        let good = (t.clone(), fit_of(&t));
        for (term, by) in [("v", 2.1e-3), ("v", -2.1e-3), ("b", 0.051), ("b", -0.051), ("t1", 0.051), ("t1", -0.051)] {
            for pos in 0..3 {
                let mut pts = vec![good.clone(), good.clone()];
                pts.insert(pos, (t.clone(), moved(&t, term, by)));
                assert!(judge_s1_all(&pts).is_err(), "{pos} {term} {by}");
            }
        }
        judge_s1_all(&[good.clone(), good.clone(), good]).unwrap();
        assert!(judge_s1_all(&[]).is_err());
    }
}
