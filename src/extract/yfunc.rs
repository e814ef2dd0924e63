//! `savt extract --methods yfunc`: the Y-function chain of "Extraction des paramètres
//! électriques sur les transistors CMOS de technologies avancées" (section 2.1 and its figure 1),
//! as the specification, section 3.7, asks for it.
//!
//! The drain current in the linear region is that document's equation 1,
//!
//! ```text
//!   ID = beta VD x / (1 + theta1 x + theta2 x^2),   x = VG - Vth,
//! ```
//!
//! and its equation 2 defines the Y function, Y = ID / sqrt(gm), which does not depend on
//! theta1. The chain runs on each low-VDS transfer curve (magnitudes; a pfet is swept with a
//! pfet's signs and reported as magnitudes). gm = dID/dVG by the three-point formula on the VG
//! read from the file; a point where gm <= 0 or ID <= 0 (below about 0.09 V at -40 C the
//! current is numerical noise) is masked and takes part in nothing.
//!
//! **Windows.** Every regression runs over "strong conduction", the window W(V): the unmasked
//! points with VG >= V + `WINDOW_ABOVE_VTH` up to the sweep's end, where V is the threshold the
//! regression itself finds (so the window follows it until its first point stops moving).
//! Nearer the threshold the curve bends into moderate inversion, which equation 1 does not
//! describe.
//!
//! **Regression 1** (the Y-function threshold): a straight line through Y over W(Vth); Vth is
//! its VG-axis intercept and beta = slope^2 / VD. The first window starts at the gm peak.
//! Equation 1 makes Y = sqrt(beta VD) x / sqrt(1 - theta2 x^2): a straight line only where
//! theta2 = 0. With theta2 > 0 (every kit device) Y curves up and the line's Vth and beta
//! depend on the window; the report gives how far Vth moves when the window's start moves by
//! 50 mV either way, and the spread of the local intercept VG - Y/(dY/dVG) over the window.
//!
//! **Regression 2** (theta1): Y1 = beta VD / ID - 1/(VG - V) is, by equation 1, the straight
//! line theta1 + theta2 (VG - V) in VG when V and beta are the device's. savt makes Y1 straight
//! by one linear least-squares fit in which beta is a coefficient beside theta1 and theta2
//! (1/(VG - V) = beta VD/ID - theta1 - theta2 (VG - V)); theta1 is the line's value at VG = V,
//! theta2 its slope.
//!
//! **Regression 3** (theta2 and the second threshold Vth2): Y2 = Y sqrt(1 - theta2 (VG - V)^2),
//! the Y function with the theta2 of Y1 taken out, is the straight line sqrt(beta VD)(VG - Vth)
//! of a device that follows equation 1. Its VG-axis intercept V' and beta2 = slope^2 / VD come
//! from a straight line through Y2 over the same window. Vth2 is the threshold at which the
//! chain closes, V' = V: savt scans V below the Y-function threshold in 1 mV steps, halves the
//! interval around each sign change of V' - V, and takes the root nearest Vth (the report gives
//! how many there were); with none, Vth2 is "undefined" with that reason. The window of
//! regressions 2 and 3 is W(Vth2), found by moving the window to each new root until its first
//! point stops moving. On a device that follows equation 1 the chain closes exactly at the
//! device's threshold, beta, theta1 and theta2 (see the tests); with theta2 = 0 it closes at the
//! Y-function threshold.
//!
//! **Verification** (the document's last step): ID and gm rebuilt from Vth2, beta2, theta1 and
//! theta2 against the swept curve over the window of regressions 2 and 3: the greatest relative
//! error of each.
//!
//! **Beside the chain**, under its own name, stands the least-squares fit of equation 1 over
//! the window of regressions 2 and 3 (`lsq`); `lsq_beside` below starts it from the chain's
//! values.
//!
//! **theta1 < 0** (every pfet_01v8_hvt size of the kit): the current just above threshold rises
//! faster than linearly in VG - Vth, which equation 1 follows only with theta1 < 0 and
//! theta2 > 0. theta1 is then an effective coefficient of the fit, not a mobility attenuation,
//! and a series resistance from it (that document's equations 4 and 5) would be undefined for
//! that reason. The series resistance needs a length series of each model and width, which is
//! not swept yet (row D11 on MISSES.md).
//!
//! It imports `crate::error`, `crate::sweep` (the swept curves), `curve` and `lsq`.
use super::curve::{Window, argmax, derivative, greatest, least, line_fit, lsq};
use super::lsq::{LsqFit, fit_id, model_gm, model_id};
use crate::bail;
use crate::error::{Error, Result};
use crate::sweep::{Curve, Swept};
use nalgebra::Vector4;

/// Strong conduction starts this far above the threshold (V). On the synthetic devices of
/// `tests/cases` (weak-inversion join of slope factor 1.3-1.5), the join adds under 0.1 mV to
/// x at 0.3 V above threshold even at 150 C.
pub const WINDOW_ABOVE_VTH: f64 = 0.3;
/// The window's start is moved by this much either way to show how far a threshold moves (V).
pub const WINDOW_SHIFT: f64 = 0.05;
/// Fewest points a window may hold.
pub const MIN_POINTS: usize = 30;
/// Rounds of a window following its threshold before the chain gives up.
pub const ROUNDS: usize = 20;
/// The closing threshold Vth2 is looked for from this far below the Y-function threshold ...
pub const ROOT_BELOW: f64 = 0.4;
/// ... to this far above it, and at least this far below the window's first point (V).
pub const ROOT_ABOVE: f64 = 0.05;
pub const ROOT_GAP: f64 = 0.05;
/// Step of that scan (V) and halvings of each interval with a sign change.
pub const ROOT_STEP: f64 = 1e-3;
pub const HALVINGS: usize = 60;
/// Tolerance of a window edge against the VG read from the file (V): the file's VG carries
/// float noise such as 9.98000000000008e-01.
const EDGE_TOL: f64 = 1e-9;

/// A curve made ready for the chain: gm, Y, and the unmasked points (gm > 0 and ID > 0).
pub struct Prepared<'a> {
    pub vg: &'a [f64],
    pub id: &'a [f64],
    pub vd: f64,
    pub gm: Vec<f64>,
    pub y: Vec<f64>,
    pub valid: Vec<bool>,
}

impl<'a> Prepared<'a> {
    pub fn new(vg: &'a [f64], id: &'a [f64], vd: f64) -> Result<Prepared<'a>> {
        if !(vd.is_finite() && vd > 0.0) {
            bail!("Y function: VD {vd} V is not a positive magnitude");
        }
        let gm = derivative(vg, id)?;
        let valid: Vec<bool> = gm
            .iter()
            .zip(id)
            .map(|(g, i)| *g > 0.0 && *i > 0.0 && g.is_finite() && i.is_finite())
            .collect();
        let y = gm
            .iter()
            .zip(id)
            .zip(&valid)
            .map(|((g, i), ok)| if *ok { i / g.sqrt() } else { f64::NAN })
            .collect();
        Ok(Prepared { vg, id, vd, gm, y, valid })
    }

    /// W(from): the unmasked points with VG >= from, to the sweep's end.
    pub fn window(&self, from: f64) -> Result<Vec<usize>> {
        let idx: Vec<usize> = (0..self.vg.len())
            .filter(|&i| self.valid[i] && self.vg[i] >= from - EDGE_TOL)
            .collect();
        if idx.len() < MIN_POINTS {
            bail!(
                "Y function: the window from VG = {from:.3} V holds {} unmasked points (need {MIN_POINTS})",
                idx.len()
            );
        }
        Ok(idx)
    }

    pub fn span(&self, idx: &[usize]) -> Window {
        Window {
            from: self.vg[idx[0]],
            to: self.vg[idx[idx.len() - 1]],
            points: idx.len(),
        }
    }

    /// A straight line through the values `v` at the window's VG: (VG-axis intercept, slope).
    fn line(&self, idx: &[usize], v: &[f64]) -> Result<(f64, f64)> {
        let xs: Vec<f64> = idx.iter().map(|&i| self.vg[i]).collect();
        let (a, b) = line_fit(&xs, v)?;
        if !(a > 0.0) {
            bail!("Y function: the line falls with VG (slope {a:e})");
        }
        Ok((-b / a, a))
    }

    /// Regression 1 over a window: (Vth, beta).
    pub fn regression1(&self, idx: &[usize]) -> Result<(f64, f64)> {
        let ys: Vec<f64> = idx.iter().map(|&i| self.y[i]).collect();
        let (v, a) = self.line(idx, &ys)?;
        Ok((v, a * a / self.vd))
    }

    /// Regressions 2 and 3 at a trial threshold `v` over a window: V', beta2, theta1, theta2;
    /// None where the window reaches VG <= v or 1 - theta2 x^2 <= 0.
    pub fn regressions23(&self, idx: &[usize], v: f64) -> Option<Closing> {
        let x: Vec<f64> = idx.iter().map(|&i| self.vg[i] - v).collect();
        if x.iter().any(|x| !(*x > 0.0)) {
            return None;
        }
        let g: Vec<f64> = idx.iter().map(|&i| self.vd / self.id[i]).collect();
        let inv: Vec<f64> = x.iter().map(|x| 1.0 / x).collect();
        let ones = vec![-1.0; x.len()];
        let negx: Vec<f64> = x.iter().map(|x| -x).collect();
        let c = lsq(&[g, ones, negx], &inv).ok()?;
        let (theta1, theta2) = (c[1], c[2]);
        let mut y2 = Vec::with_capacity(idx.len());
        for (&i, x) in idx.iter().zip(&x) {
            let k = 1.0 - theta2 * x * x;
            if !(k > 0.0) {
                return None;
            }
            y2.push(self.y[i] * k.sqrt());
        }
        let (vp, a) = self.line(idx, &y2).ok()?;
        Some(Closing {
            v_prime: vp,
            beta2: a * a / self.vd,
            beta_y1: c[0],
            theta1,
            theta2,
        })
    }
}

/// Regressions 2 and 3 at one trial threshold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Closing {
    /// Regression 3's VG-axis intercept.
    pub v_prime: f64,
    /// Regression 3's slope^2 / VD.
    pub beta2: f64,
    /// The beta with which regression 2 makes Y1 straight.
    pub beta_y1: f64,
    pub theta1: f64,
    pub theta2: f64,
}

/// Regression 1 with its window following Vth (first window: from the gm peak).
pub fn regression1_following(p: &Prepared) -> Result<(f64, f64, Vec<usize>)> {
    let peak = argmax(
        &p.gm
            .iter()
            .zip(&p.valid)
            .map(|(g, ok)| if *ok { *g } else { f64::NAN })
            .collect::<Vec<_>>(),
    )
    .ok_or_else(|| Error("Y function: no point with gm > 0".into()))?;
    let mut idx = p.window(p.vg[peak])?;
    for _ in 0..ROUNDS {
        let (vth, beta) = p.regression1(&idx)?;
        let next = p.window(vth + WINDOW_ABOVE_VTH)?;
        if next[0] == idx[0] {
            return Ok((vth, beta, idx));
        }
        idx = next;
    }
    bail!("Y function: regression 1's window did not settle in {ROUNDS} rounds")
}

/// The thresholds at which regressions 2 and 3 close (V' = V) over one window, nearest `near`
/// first. Scans V from `near - ROOT_BELOW` in `ROOT_STEP` steps up to `near + ROOT_ABOVE` (and
/// `ROOT_GAP` below the window's first point), halving each interval with a sign change.
pub fn closing_roots(p: &Prepared, idx: &[usize], near: f64) -> Vec<f64> {
    let f = |v: f64| p.regressions23(idx, v).map(|c| c.v_prime - v);
    let top = (near + ROOT_ABOVE).min(p.vg[idx[0]] - ROOT_GAP);
    let steps = ((top - (near - ROOT_BELOW)) / ROOT_STEP).floor();
    let mut roots = Vec::new();
    if !(steps >= 1.0) {
        return roots;
    }
    let n = steps as usize;
    let mut prev: Option<(f64, f64)> = None;
    for k in 0..=n {
        let v = near - ROOT_BELOW + k as f64 * ROOT_STEP;
        let fv = f(v);
        if let (Some((v0, f0)), Some(f1)) = (prev, fv) {
            if f0 == 0.0 {
                roots.push(v0);
            } else if f0 * f1 < 0.0 {
                let (mut lo, mut hi, mut flo) = (v0, v, f0);
                let mut ok = true;
                for _ in 0..HALVINGS {
                    let mid = 0.5 * (lo + hi);
                    match f(mid) {
                        Some(fm) if fm * flo <= 0.0 => hi = mid,
                        Some(fm) => {
                            lo = mid;
                            flo = fm;
                        }
                        None => {
                            ok = false;
                            break;
                        }
                    }
                }
                if ok {
                    roots.push(0.5 * (lo + hi));
                }
            }
        }
        prev = fv.map(|x| (v, x));
    }
    if let Some((v, f0)) = prev {
        if f0 == 0.0 && roots.last() != Some(&v) {
            roots.push(v);
        }
    }
    roots.sort_by(|a, b| (a - near).abs().total_cmp(&(b - near).abs()));
    roots
}

/// The end of the chain: Vth2 with regressions 2 and 3 there.
#[derive(Debug, Clone, PartialEq)]
pub struct Tail {
    pub vth2: f64,
    pub beta2: f64,
    pub theta1: f64,
    pub theta2: f64,
    /// The beta with which regression 2 makes Y1 straight (equal to beta2 on a device that
    /// follows equation 1).
    pub beta_y1: f64,
    /// The window of regressions 2 and 3.
    pub window: Window,
    /// How many thresholds closed the chain over that window.
    pub roots: usize,
    /// Moves of Vth2 (V) with the window's start moved down and up by `WINDOW_SHIFT`.
    pub shift_down: std::result::Result<f64, String>,
    pub shift_up: std::result::Result<f64, String>,
    /// Verification: greatest |relative error| of the rebuilt ID and gm over the window.
    pub rebuild_id: f64,
    pub rebuild_gm: f64,
}

fn tail(p: &Prepared, vth: f64) -> std::result::Result<Tail, String> {
    let mut anchor = vth;
    let mut first = usize::MAX;
    for _ in 0..ROUNDS {
        let idx = p.window(anchor + WINDOW_ABOVE_VTH).map_err(|e| e.0)?;
        if idx[0] == first {
            let c = p
                .regressions23(&idx, anchor)
                .ok_or("regressions 2 and 3 are undefined at their own root")?;
            let (mut e_id, mut e_gm) = (0.0f64, 0.0f64);
            for &i in &idx {
                let m = model_id(p.vg[i], p.vd, anchor, c.beta2, c.theta1, c.theta2);
                let g = model_gm(p.vg[i], p.vd, anchor, c.beta2, c.theta1, c.theta2);
                e_id = e_id.max((m / p.id[i] - 1.0).abs());
                e_gm = e_gm.max((g / p.gm[i] - 1.0).abs());
            }
            let shifted = |d: f64| -> std::result::Result<f64, String> {
                let w = p.window(anchor + WINDOW_ABOVE_VTH + d).map_err(|e| e.0)?;
                closing_roots(p, &w, vth)
                    .first()
                    .map(|r| r - anchor)
                    .ok_or_else(|| format!("no closing threshold with the window from {:.3} V", p.vg[w[0]]))
            };
            return Ok(Tail {
                vth2: anchor,
                beta2: c.beta2,
                theta1: c.theta1,
                theta2: c.theta2,
                beta_y1: c.beta_y1,
                window: p.span(&idx),
                roots: closing_roots(p, &idx, vth).len(),
                shift_down: shifted(-WINDOW_SHIFT),
                shift_up: shifted(WINDOW_SHIFT),
                rebuild_id: e_id,
                rebuild_gm: e_gm,
            });
        }
        let roots = closing_roots(p, &idx, vth);
        let Some(&r) = roots.first() else {
            return Err(format!(
                "no self-consistent threshold between {:.3} and {:.3} V (no V at which regression 3's intercept V' = V) over the window from {:.3} V",
                vth - ROOT_BELOW,
                (vth + ROOT_ABOVE).min(p.vg[idx[0]] - ROOT_GAP),
                p.vg[idx[0]]
            ));
        };
        first = idx[0];
        anchor = r;
    }
    Err(format!("the window of regressions 2 and 3 did not settle in {ROUNDS} rounds"))
}

/// Result of the chain on one curve.
#[derive(Debug, Clone, PartialEq)]
pub struct YFit {
    /// Regression 1: the Y-function threshold and beta, and its window.
    pub vth: f64,
    pub beta: f64,
    pub window: Window,
    /// Moves of Vth (V) with regression 1's window start moved down and up by `WINDOW_SHIFT`.
    pub shift_down: f64,
    pub shift_up: f64,
    /// Least and greatest local intercept VG - Y/(dY/dVG) over regression 1's window (its
    /// interior points, where the three-point derivative is central).
    pub intercept_min: f64,
    pub intercept_max: f64,
    /// Regressions 2 and 3, or why they are undefined.
    pub tail: std::result::Result<Tail, String>,
    /// The least-squares fit of equation 1, or why it failed.
    pub lsq: std::result::Result<LsqFit, String>,
}

impl YFit {
    /// theta1 of the chain's end (not a number where the chain did not close).
    pub fn theta1(&self) -> f64 {
        self.tail.as_ref().map(|t| t.theta1).unwrap_or(f64::NAN)
    }
    pub fn theta2(&self) -> f64 {
        self.tail.as_ref().map(|t| t.theta2).unwrap_or(f64::NAN)
    }
    pub fn vth2(&self) -> f64 {
        self.tail.as_ref().map(|t| t.vth2).unwrap_or(f64::NAN)
    }
    pub fn beta2(&self) -> f64 {
        self.tail.as_ref().map(|t| t.beta2).unwrap_or(f64::NAN)
    }
}

/// The Y-function chain on one curve (magnitudes): see the module's documentation. An error
/// where regression 1 cannot be made (no strong conduction); regressions 2 and 3 and the
/// least-squares fit carry their own reasons when undefined.
pub fn yfunc(vg: &[f64], id: &[f64], vd: f64) -> Result<YFit> {
    let p = Prepared::new(vg, id, vd)?;
    let (vth, beta, idx) = regression1_following(&p)?;
    let moved = |d: f64| -> Result<f64> {
        let w = p.window(vth + WINDOW_ABOVE_VTH + d)?;
        Ok(p.regression1(&w)?.0 - vth)
    };
    let (shift_down, shift_up) = (moved(-WINDOW_SHIFT)?, moved(WINDOW_SHIFT)?);
    let xs: Vec<f64> = idx.iter().map(|&i| p.vg[i]).collect();
    let ys: Vec<f64> = idx.iter().map(|&i| p.y[i]).collect();
    let dy = derivative(&xs, &ys)?;
    // Interior points only: at the window's two ends the three-point derivative is one-sided.
    let li: Vec<f64> = (1..xs.len() - 1).map(|k| xs[k] - ys[k] / dy[k]).collect();
    let tail = tail(&p, vth);
    let lsq = lsq_beside(&p, vth, beta, &tail);
    Ok(YFit {
        vth,
        beta,
        window: p.span(&idx),
        shift_down,
        shift_up,
        intercept_min: least(&li),
        intercept_max: greatest(&li),
        tail,
        lsq,
    })
}

/// The least-squares fit of equation 1 over the window of regressions 2 and 3 (or, where the
/// chain did not close, regression 1's), started from the chain's values.
fn lsq_beside(
    p: &Prepared,
    vth: f64,
    beta: f64,
    tail: &std::result::Result<Tail, String>,
) -> std::result::Result<LsqFit, String> {
    let (from, start) = match tail {
        Ok(t) => (
            t.vth2 + WINDOW_ABOVE_VTH,
            Vector4::new(t.vth2, t.beta2.ln(), t.theta1, t.theta2),
        ),
        Err(_) => (vth + WINDOW_ABOVE_VTH, Vector4::new(vth, beta.ln(), 0.0, 0.0)),
    };
    let idx = p.window(from).map_err(|e| e.0)?;
    let vg: Vec<f64> = idx.iter().map(|&i| p.vg[i]).collect();
    let id: Vec<f64> = idx.iter().map(|&i| p.id[i]).collect();
    let (q, c) = fit_id(&vg, &id, p.vd, start).map_err(|e| e.0)?;
    Ok(LsqFit {
        vth: q[0],
        beta: q[1].exp(),
        theta1: q[2],
        theta2: q[3],
        rms_rel: (c / idx.len() as f64).sqrt(),
        window: p.span(&idx),
    })
}

/// The chain on one swept curve.
pub fn yfunc_curve(c: &Curve) -> Result<YFit> {
    yfunc(&c.vg, &c.id, c.vds)
}

/// The chain on every curve of a swept device, each error naming the device, curve and run.
pub fn yfunc_swept(s: &Swept) -> Result<Vec<(Curve, YFit)>> {
    s.curves
        .iter()
        .map(|c| {
            yfunc_curve(c).map(|f| (c.clone(), f)).map_err(|e| {
                Error(format!(
                    "{} at {} C, VDS {} V (run {}, {}): {}",
                    s.device.label,
                    c.temp,
                    c.vds,
                    s.made_by,
                    s.entry.display(),
                    e.0
                ))
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::curve::tests::grid;

    /// Equation 1 above Vth, a floor below: the windows hold the equation only.
    fn exact(vth: f64, beta: f64, t1: f64, t2: f64) -> (Vec<f64>, Vec<f64>) {
        let vg = grid();
        let id = vg
            .iter()
            .map(|v| if *v > vth { model_id(*v, 0.013, vth, beta, t1, t2) } else { 1e-15 })
            .collect();
        (vg, id)
    }

    /// Equation 1 in strong inversion, joined to a weak-inversion part by
    /// x_eff = s ln(1 + exp(x/s)), as the synthetic devices of tests/cases do.
    fn joined(vth: f64, beta: f64, t1: f64, t2: f64, s: f64) -> (Vec<f64>, Vec<f64>) {
        let vg = grid();
        let id = vg
            .iter()
            .map(|v| {
                let z = (v - vth) / s;
                let xe = s * if z > 30.0 { z + (-z).exp().ln_1p() } else { z.exp().ln_1p() };
                beta * 0.013 * xe / (1.0 + t1 * xe + t2 * xe * xe)
            })
            .collect();
        (vg, id)
    }

    #[test]
    fn chain_closes_on_equation_1_exactly() {
        for (vth, beta, t1, t2) in [
            (0.75, 5e-4, 0.5, 0.0),
            (0.80, 1.2e-3, 0.6, 0.15),
            (0.90, 3e-4, -0.3, 0.45),
        ] {
            let (vg, id) = exact(vth, beta, t1, t2);
            let f = yfunc(&vg, &id, 0.013).unwrap();
            let t = f.tail.clone().unwrap();
            // gm by the three-point formula on a 5 mV grid is exact only for a quadratic: the
            // chain closes within microvolts and a few parts in 1e5.
            assert!((t.vth2 - vth).abs() < 1e-5, "{vth}: {f:?}");
            assert!((t.beta2 / beta - 1.0).abs() < 1e-4, "{beta}: {f:?}");
            assert!((t.beta_y1 / beta - 1.0).abs() < 1e-4, "{beta}: {f:?}");
            assert!((t.theta1 - t1).abs() < 1e-4, "{t1}: {f:?}");
            assert!((t.theta2 - t2).abs() < 1e-4, "{t2}: {f:?}");
            assert!(t.rebuild_id < 1e-4 && t.rebuild_gm < 1e-3, "{f:?}");
            assert_eq!(t.roots, 1, "{f:?}");
            let l = f.lsq.clone().unwrap();
            assert!((l.vth - vth).abs() < 1e-7 && l.rms_rel < 1e-9, "{f:?}");
            if t2 == 0.0 {
                // Y is straight: regression 1 alone is exact, and its window does not matter.
                assert!((f.vth - vth).abs() < 1e-5 && (f.beta / beta - 1.0).abs() < 1e-4, "{f:?}");
                assert!(f.shift_down.abs() < 1e-5 && f.shift_up.abs() < 1e-5, "{f:?}");
                // The end point's gm is one-sided: the local intercept spreads by under 1 mV.
                assert!((f.intercept_max - f.intercept_min) < 1e-3, "{f:?}");
            } else {
                // Y curves up: the straight line's threshold lies tens of mV high, moves with
                // the window, and the local intercept runs across the window.
                assert!(f.vth - vth > 0.02, "{f:?}");
                assert!(f.beta / beta - 1.0 > 0.05, "{f:?}");
                assert!(f.shift_up > 0.0 && f.shift_down < 0.0, "{f:?}");
                assert!(f.intercept_max - f.intercept_min > 0.05, "{f:?}");
            }
        }
    }

    #[test]
    fn chain_closes_near_the_truth_with_a_weak_inversion_join() {
        // The join adds s ln(1 + exp(-x/s)) to x (s = 1.5 kT/q at 150 C is 55 mV: 0.24 mV at
        // x = 0.3 V) and lowers gm by the factor 1/(1 + exp(-x/s)) (0.4 % there), which Y and
        // Y2 feel: the chain closes within about 1 mV of the truth at 150 C.
        let s150 = 1.5 * 8.617e-5 * 423.15;
        for (vth, beta, t1, t2) in [
            (0.75, 5e-4, 0.5, 0.0),
            (0.80, 1.2e-3, 0.6, 0.15),
            (0.90, 3e-4, -0.3, 0.45),
        ] {
            let (vg, id) = joined(vth, beta, t1, t2, s150);
            let f = yfunc(&vg, &id, 0.013).unwrap();
            let t = f.tail.clone().unwrap();
            assert!((t.vth2 - vth).abs() < 1.5e-3, "{vth}: {f:?}");
            assert!((t.beta2 / beta - 1.0).abs() < 5e-3, "{beta}: {f:?}");
            assert!(((t.theta1 - t1) / t1).abs() < 2e-2, "{t1}: {f:?}");
            assert!((t.theta2 - t2).abs() < 5e-3, "{t2}: {f:?}");
            if t2 == 0.0 {
                assert!((f.vth - vth).abs() < 1e-3, "{f:?}");
            }
        }
    }

    #[test]
    fn gm_at_or_below_zero_is_masked() {
        let (vg, mut id) = exact(0.8, 1e-3, 0.5, 0.1);
        // Numerical noise below threshold: a current that falls, and one below zero.
        id[10] = 2e-15;
        id[11] = -1e-15;
        let p = Prepared::new(&vg, &id, 0.013).unwrap();
        assert!(!p.valid[11] && p.y[11].is_nan());
        assert!(p.window(0.0).unwrap().iter().all(|&i| p.gm[i] > 0.0 && p.id[i] > 0.0));
        let f = yfunc(&vg, &id, 0.013).unwrap();
        assert!((f.vth2() - 0.8).abs() < 1e-5, "{f:?}");
    }

    #[test]
    fn chain_fails_on_a_curve_without_strong_inversion() {
        let vg = grid();
        let id: Vec<f64> = vg.iter().map(|v| 1e-12 * (v / 0.03).exp()).collect();
        assert!(yfunc(&vg, &id, 0.013).is_err());
        let id = vec![1e-6; vg.len()];
        assert!(yfunc(&vg, &id, 0.013).is_err());
        let (vg, id) = exact(0.8, 1e-3, 0.5, 0.1);
        assert!(yfunc(&vg, &id, 0.0).is_err());
        // Threshold so high that no window of 30 points is left above it.
        let (vg, id) = exact(1.55, 1e-3, 0.5, 0.1);
        assert!(yfunc(&vg, &id, 0.013).is_err());
    }

    #[test]
    fn the_nearest_closing_threshold_is_taken_and_none_is_undefined() {
        let (vg, id) = exact(0.8, 1e-3, 0.5, 0.15);
        let p = Prepared::new(&vg, &id, 0.013).unwrap();
        let w = p.window(1.1).unwrap();
        for near in [0.82, 0.78, 0.85] {
            let r = closing_roots(&p, &w, near);
            assert_eq!(r.len(), 1, "{r:?}");
            assert!((r[0] - 0.8).abs() < 1e-5, "{r:?}");
        }
        // A scan that ends below the root finds none: regressions 2 and 3 undefined, with why.
        assert!(closing_roots(&p, &w, 0.3).is_empty());
        let t = tail(&p, 0.3).unwrap_err();
        assert!(t.contains("no self-consistent threshold"), "{t}");
    }
}
