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
//! **Beside the chain**, under its own name: a least-squares fit of equation 1 itself (all four
//! parameters, Levenberg-Marquardt on the relative error of ID) over the window of regressions
//! 2 and 3. It is a different quantity and never stands for the Y-function's Vth.
//!
//! **theta1 < 0** (every pfet_01v8_hvt size of the kit): the current just above threshold rises
//! faster than linearly in VG - Vth, which equation 1 follows only with theta1 < 0 and
//! theta2 > 0. theta1 is then an effective coefficient of the fit, not a mobility attenuation,
//! and a series resistance from it (that document's equations 4 and 5) would be undefined for
//! that reason. The series resistance needs a length series of each model and width, which is
//! not swept yet (row D11 on MISSES.md). The other methods (ELR, TC, SDL, CC, gm/ID, CTR, H1)
//! are rows D4-D10.
use crate::bail;
use crate::error::{Error, Result};
use crate::runs::outputs::Outputs;
use crate::kit::Kit;
use crate::runs::runner::Runner;
use crate::sweep::{Curve, Swept};
use nalgebra::{DMatrix, DVector, Matrix4, Vector4};
use std::path::Path;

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

/// Rows of MISSES.md for the methods that are not built.
pub const METHODS: [(&str, &str); 8] = [
    ("elr", "D4"),
    ("tc", "D5"),
    ("sdl", "D6"),
    ("cc", "D7"),
    ("gmid", "D8"),
    ("ctr", "D9"),
    ("h1", "D10"),
    ("yfunc", "D11"),
];

/// Checks a method list before anything runs: `yfunc` is built; the others stop with the
/// not-built error naming their row; an unknown name is an error that lists the known ones.
pub fn check_methods(methods: &[String]) -> Result<()> {
    if methods.is_empty() {
        bail!("extract: no method given (known: {})", known());
    }
    for m in methods {
        let key = m.trim().to_ascii_lowercase();
        match METHODS.iter().find(|(n, _)| *n == key) {
            Some(("yfunc", _)) => {}
            Some((name, row)) => {
                return Err(crate::error::not_built(
                    row,
                    &format!("extraction method '{name}'"),
                ));
            }
            None => bail!("extract: unknown method '{m}' (known: {})", known()),
        }
    }
    Ok(())
}

fn known() -> String {
    METHODS
        .iter()
        .map(|(n, _)| *n)
        .collect::<Vec<_>>()
        .join(", ")
}

/// Derivative dy/dx by the three-point (Lagrange) formula on an increasing, possibly uneven
/// grid: exact for a quadratic, one-sided three-point formulas at the two ends.
pub fn derivative(x: &[f64], y: &[f64]) -> Result<Vec<f64>> {
    let n = x.len();
    if n != y.len() || n < 3 {
        bail!(
            "derivative: need at least 3 points with as many y as x ({} x, {} y)",
            n,
            y.len()
        );
    }
    if x.windows(2).any(|w| !(w[1] > w[0])) {
        bail!("derivative: x does not increase");
    }
    let three = |x0: f64, x1: f64, x2: f64, y0: f64, y1: f64, y2: f64, at: f64| {
        // Derivative at `at` of the parabola through the three points.
        y0 * ((at - x1) + (at - x2)) / ((x0 - x1) * (x0 - x2))
            + y1 * ((at - x0) + (at - x2)) / ((x1 - x0) * (x1 - x2))
            + y2 * ((at - x0) + (at - x1)) / ((x2 - x0) * (x2 - x1))
    };
    let mut d = Vec::with_capacity(n);
    for i in 0..n {
        let j = i.clamp(1, n - 2);
        d.push(three(
            x[j - 1],
            x[j],
            x[j + 1],
            y[j - 1],
            y[j],
            y[j + 1],
            x[i],
        ));
    }
    Ok(d)
}

/// Least-squares straight line y = slope x + intercept (nalgebra SVD). Returns
/// (slope, intercept).
pub fn line_fit(x: &[f64], y: &[f64]) -> Result<(f64, f64)> {
    if x.len() != y.len() || x.len() < 2 {
        bail!("line fit: need at least 2 points with as many y as x");
    }
    let a = DMatrix::from_fn(x.len(), 2, |i, j| if j == 0 { x[i] } else { 1.0 });
    let b = DVector::from_column_slice(y);
    let sol = a
        .svd(true, true)
        .solve(&b, 1e-14)
        .map_err(|e| Error(format!("line fit: {e}")))?;
    if !(sol[0].is_finite() && sol[1].is_finite()) {
        bail!("line fit: no finite solution");
    }
    Ok((sol[0], sol[1]))
}

/// Index of the greatest value (the first one if several are equal).
pub fn argmax(v: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, x) in v.iter().enumerate() {
        if x.is_finite() && best.is_none_or(|b| *x > v[b]) {
            best = Some(i);
        }
    }
    best
}

/// Least squares y ~ sum_k c_k cols[k] (nalgebra SVD, each column scaled to unit norm first
/// so that columns of very different size, such as VD/ID against 1, are solved alike).
pub fn lsq(cols: &[Vec<f64>], y: &[f64]) -> Result<Vec<f64>> {
    let n = y.len();
    if cols.is_empty() || n < cols.len() + 1 || cols.iter().any(|c| c.len() != n) {
        bail!(
            "least squares: {} points for {} coefficients (need more points than coefficients)",
            n,
            cols.len()
        );
    }
    let norms: Vec<f64> = cols
        .iter()
        .map(|c| c.iter().map(|v| v * v).sum::<f64>().sqrt())
        .collect();
    if norms.iter().any(|s| !(s.is_finite() && *s > 0.0)) || y.iter().any(|v| !v.is_finite()) {
        bail!("least squares: a regressor is zero or not finite");
    }
    let a = DMatrix::from_fn(n, cols.len(), |i, j| cols[j][i] / norms[j]);
    let b = DVector::from_column_slice(y);
    let sol = a
        .svd(true, true)
        .solve(&b, 1e-14)
        .map_err(|e| Error(format!("least squares: {e}")))?;
    let c: Vec<f64> = sol.iter().zip(&norms).map(|(s, k)| s / k).collect();
    if c.iter().any(|v| !v.is_finite()) {
        bail!("least squares: no finite solution");
    }
    Ok(c)
}

/// Equation 1 of the Y-function document.
pub fn model_id(vg: f64, vd: f64, vth: f64, beta: f64, theta1: f64, theta2: f64) -> f64 {
    let x = vg - vth;
    beta * vd * x / (1.0 + theta1 * x + theta2 * x * x)
}

/// Its derivative in VG (the transconductance of equation 1).
pub fn model_gm(vg: f64, vd: f64, vth: f64, beta: f64, theta1: f64, theta2: f64) -> f64 {
    let x = vg - vth;
    let den = 1.0 + theta1 * x + theta2 * x * x;
    beta * vd * (1.0 - theta2 * x * x) / (den * den)
}

/// A window of the chain: the indices of its points and the VG it spans.
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub from: f64,
    pub to: f64,
    pub points: usize,
}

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

/// The least-squares fit of equation 1 reported beside the chain.
#[derive(Debug, Clone, PartialEq)]
pub struct LsqFit {
    pub vth: f64,
    pub beta: f64,
    pub theta1: f64,
    pub theta2: f64,
    /// Root-mean-square relative error of the fitted ID over its window.
    pub rms_rel: f64,
    pub window: Window,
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

/// The least value (NaN for none or where one is not a number).
pub fn least(v: &[f64]) -> f64 {
    if v.is_empty() || v.iter().any(|x| x.is_nan()) {
        return f64::NAN;
    }
    v.iter().copied().fold(f64::INFINITY, f64::min)
}

/// The greatest value (NaN for none or where one is not a number).
pub fn greatest(v: &[f64]) -> f64 {
    if v.is_empty() || v.iter().any(|x| x.is_nan()) {
        return f64::NAN;
    }
    v.iter().copied().fold(f64::NEG_INFINITY, f64::max)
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

/// Sum of squared relative errors of equation 1 over the points, with parameters
/// p = (vth, ln beta, theta1, theta2); None where the model leaves its domain.
fn cost(vg: &[f64], id: &[f64], vd: f64, p: &Vector4<f64>) -> Option<f64> {
    let beta = p[1].exp();
    let mut s = 0.0;
    for (v, i) in vg.iter().zip(id) {
        let x = v - p[0];
        let den = 1.0 + p[2] * x + p[3] * x * x;
        if x <= 0.0 || den <= 0.0 {
            return None;
        }
        let r = beta * vd * x / den / i - 1.0;
        s += r * r;
    }
    Some(s)
}

/// Step 3: Levenberg-Marquardt fit of equation 1 to ID (relative residuals).
fn fit_id(vg: &[f64], id: &[f64], vd: f64, start: Vector4<f64>) -> Result<(Vector4<f64>, f64)> {
    let mut p = start;
    let Some(mut c) = cost(vg, id, vd, &p) else {
        bail!(
            "ID fit: the starting point leaves the model's domain (VG <= Vth or 1 + theta1 x + theta2 x^2 <= 0)"
        );
    };
    let mut lambda = 1e-3;
    for _ in 0..500 {
        let beta = p[1].exp();
        let mut jtj = Matrix4::<f64>::zeros();
        let mut jtr = Vector4::<f64>::zeros();
        for (v, i) in vg.iter().zip(id) {
            let x = v - p[0];
            let den = 1.0 + p[2] * x + p[3] * x * x;
            let f = beta * vd * x / den;
            let r = f / i - 1.0;
            let j = Vector4::new(
                -beta * vd * (1.0 - p[3] * x * x) / (den * den),
                f,
                -f * x / den,
                -f * x * x / den,
            ) / *i;
            jtj += j * j.transpose();
            jtr += j * r;
        }
        let mut improved = false;
        while lambda < 1e12 {
            let mut a = jtj;
            for k in 0..4 {
                a[(k, k)] += lambda * jtj[(k, k)].max(1e-300);
            }
            let Some(step) = a.cholesky().map(|ch| ch.solve(&(-jtr))) else {
                lambda *= 10.0;
                continue;
            };
            let q = p + step;
            match cost(vg, id, vd, &q) {
                Some(cq) if cq < c => {
                    let done = (c - cq) <= 1e-14 * c.max(1e-300) || step.amax() < 1e-13;
                    p = q;
                    c = cq;
                    lambda = (lambda / 10.0).max(1e-12);
                    improved = true;
                    if done {
                        return Ok((p, c));
                    }
                    break;
                }
                _ => lambda *= 10.0,
            }
        }
        if !improved {
            // No step lowers the cost: a minimum (to the solver's precision).
            return Ok((p, c));
        }
    }
    bail!("ID fit: no convergence in 500 steps")
}

// ---------------------------------------------------------------------------------------
// S1 judge (the specification, section 5.1)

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

// ---------------------------------------------------------------------------------------
// The command

/// Column header of `yfunc.tsv`: one row per device as placed and temperature. The first
/// fourteen columns are the data-flow contract that the checks read; `undefined` stands where
/// a quantity is undefined (the device report says why).
pub const TSV_HEADER: &str = "model\tw_um\tl_um\tm\tsa\tsb\tsd\ttemp_c\tvth_v\tbeta_a_per_v2\ttheta1_per_v\ttheta2_per_v2\tvth2_v\tfit_vth_v\tbeta2_a_per_v2\tpolarity\tdevice\tw1_from_v\tw23_from_v\tvg_end_v\tdvth_wm_mv\tdvth_wp_mv\tdvth2_wm_mv\tdvth2_wp_mv\tli_min_v\tli_max_v\trebuild_id_pct\trebuild_gm_pct\tfit_beta_a_per_v2\tfit_theta1_per_v\tfit_theta2_per_v2\trun";

/// The word the TSV and the report write for a quantity that is undefined.
pub const UNDEFINED: &str = "undefined";

/// The lowest and highest temperatures the kit's models are made for (the specification,
/// section 1.3); a figure outside extrapolates them.
pub const MODEL_T_MIN: f64 = -40.0;
pub const MODEL_T_MAX: f64 = 125.0;

fn outside_models(t: f64) -> bool {
    !(MODEL_T_MIN..=MODEL_T_MAX).contains(&t)
}

/// A number with `digits` decimals, or `undefined`.
fn num<E>(v: &std::result::Result<f64, E>, digits: usize) -> String {
    match v {
        Ok(x) if x.is_finite() => format!("{x:.digits$}"),
        _ => UNDEFINED.to_string(),
    }
}

/// A number in scientific notation, or `undefined`.
fn sci<E>(v: &std::result::Result<f64, E>) -> String {
    match v {
        Ok(x) if x.is_finite() => format!("{x:.6e}"),
        _ => UNDEFINED.to_string(),
    }
}

/// sa, sb, sd of the device as placed (microns), `-` where the netlist gives none.
fn placement(d: &crate::sweep::SweepDevice) -> [String; 3] {
    [d.sa, d.sb, d.sd].map(crate::devices::um_or_dash)
}

/// One row of `yfunc.tsv`.
pub fn tsv_row(d: &crate::sweep::SweepDevice, c: &Curve, f: &YFit, run: &str) -> String {
    let t = f.tail.as_ref();
    let l = f.lsq.as_ref();
    let tv = |g: fn(&Tail) -> f64| t.map(g).map_err(|_| ());
    let lv = |g: fn(&LsqFit) -> f64| l.map(g).map_err(|_| ());
    let [sa, sb, sd] = placement(d);
    let cols: Vec<String> = vec![
        d.model.clone(),
        format!("{}", d.w),
        format!("{}", d.l),
        format!("{}", d.m),
        sa,
        sb,
        sd,
        format!("{}", c.temp),
        num(&Ok::<f64, ()>(f.vth), 6),
        sci(&Ok::<f64, ()>(f.beta)),
        num(&tv(|t| t.theta1), 5),
        num(&tv(|t| t.theta2), 5),
        num(&tv(|t| t.vth2), 6),
        num(&lv(|l| l.vth), 6),
        sci(&tv(|t| t.beta2)),
        d.polarity.letter().to_string(),
        d.label.clone(),
        num(&Ok::<f64, ()>(f.window.from), 3),
        num(&tv(|t| t.window.from), 3),
        num(&Ok::<f64, ()>(f.window.to), 3),
        num(&Ok::<f64, ()>(f.shift_down * 1e3), 3),
        num(&Ok::<f64, ()>(f.shift_up * 1e3), 3),
        num(&t.map_err(|_| ()).and_then(|t| t.shift_down.clone().map_err(|_| ())).map(|x| x * 1e3), 3),
        num(&t.map_err(|_| ()).and_then(|t| t.shift_up.clone().map_err(|_| ())).map(|x| x * 1e3), 3),
        num(&Ok::<f64, ()>(f.intercept_min), 4),
        num(&Ok::<f64, ()>(f.intercept_max), 4),
        num(&tv(|t| t.rebuild_id * 100.0), 3),
        num(&tv(|t| t.rebuild_gm * 100.0), 3),
        sci(&lv(|l| l.beta)),
        num(&lv(|l| l.theta1), 5),
        num(&lv(|l| l.theta2), 5),
        run.to_string(),
    ];
    cols.join("\t")
}

/// `savt extract`: checks the methods, sweeps (from the cache where it can), runs the chain,
/// writes `<work>/yfunc.tsv` and the report `device-report.txt` in `reports` (default
/// `<work>/reports`), with copies of both in the run folder, as one set (`outputs`): a
/// failure leaves every earlier file as it was. `make reports` copies the report into the
/// committed `reports/`.
pub fn run(
    kit: &Kit,
    cells: &Path,
    methods: &[String],
    temps: &[f64],
    vds: f64,
    work: &Path,
    reports: Option<&Path>,
) -> Result<()> {
    check_methods(methods)?;
    let runner = Runner::new(work, "extract")?;
    let run = runner.run_name();
    let reports = reports.map(Path::to_path_buf).unwrap_or_else(|| work.join("reports"));
    let tsv_path = work.join("yfunc.tsv");
    let report_path = reports.join("device-report.txt");
    let run_tsv = runner.run_dir.join("yfunc.tsv");
    let run_report = runner.run_dir.join("device-report.txt");
    crate::runs::outputs::check_targets(&[&run_tsv, &tsv_path, &report_path, &run_report])?;
    let (_plan, swept) = crate::sweep::sweep_cells(kit, cells, temps, vds, &runner)?;
    let rows = crate::error::all_ok(swept.iter().map(|s| Ok((s, yfunc_swept(s)?))), "devices' Y-function chains")?;
    let mut tsv = String::from(TSV_HEADER);
    tsv.push('\n');
    for (s, fits) in &rows {
        for (c, f) in fits {
            tsv.push_str(&tsv_row(&s.device, c, f, &run));
            tsv.push('\n');
        }
    }
    let report = report_text(&run, &runner.run_dir, vds, &rows);
    let mut outputs = Outputs::new();
    outputs.add(&run_tsv, tsv.as_bytes());
    outputs.add(&tsv_path, tsv.as_bytes());
    outputs.add(&report_path, report.as_bytes());
    outputs.add(&run_report, report);
    outputs.commit()?;
    print!("{tsv}");
    println!(
        "savt extract: run folder {}; wrote {} and {}",
        runner.run_dir.display(),
        tsv_path.display(),
        report_path.display()
    );
    Ok(())
}

type Row<'a> = (&'a Swept, Vec<(Curve, YFit)>);

fn mv<E>(v: &std::result::Result<f64, E>) -> String {
    match v {
        Ok(x) if x.is_finite() => format!("{:+.2}", x * 1e3),
        _ => UNDEFINED.to_string(),
    }
}

/// A number for the report's prose: six significant digits, trailing zeros dropped, so the
/// float noise of a product such as 0.013 * 1e3 (13.000000000000002) does not show: `13`,
/// `0.000001`, `1.8`, `-40`.
pub fn prose(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return format!("{}", if x == 0.0 { 0.0 } else { x });
    }
    let decimals = (5 - x.abs().log10().floor() as i32).max(0) as usize;
    let s = format!("{x:.decimals$}");
    let s = if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.') } else { &s };
    if s == "-0" { "0".to_string() } else { s.to_string() }
}

fn report_text(run: &str, run_dir: &Path, vds: f64, rows: &[Row]) -> String {
    let mut r = String::new();
    r.push_str("savt device report (the specification, section 6): Y-function extraction\n");
    r.push_str(&format!(
        "Made by `savt extract --methods yfunc`, run {run} (folder {}).\n",
        run_dir.display()
    ));
    r.push_str(&format!(
        "Curves: ngspice, tt models, VDS = {} mV, VG 0 to {} V in {} mV steps. pfets are swept\n\
         with pfet signs (VG and VD negative with respect to source); every pfet figure below\n\
         is a magnitude. Each device is swept as the netlist places it (sa, sb, sd where the\n\
         hdll CDL gives them).\n",
        prose(vds * 1e3),
        prose(crate::sweep::VG_MAX),
        prose(crate::sweep::VG_STEP * 1e3)
    ));
    let temps: Vec<f64> = rows
        .iter()
        .flat_map(|(_, f)| f.iter().map(|(c, _)| c.temp))
        .collect();
    r.push_str(&extrapolation_note(&temps));
    let w = prose(WINDOW_ABOVE_VTH);
    for line in [
        "Chain (\"Extraction des paramètres électriques sur les transistors CMOS de technologies".to_string(),
        format!("avancées\", section 2.1 and figure 1): every regression runs from {w} V above its own"),
        "threshold to the sweep's end (points with gm <= 0 masked).".to_string(),
        "- Regression 1: straight line through Y = ID/sqrt(gm): the Y-function threshold Vth and".to_string(),
        "  beta = slope^2/VD. 'win -/+50': how far Vth moves when the window's start moves by".to_string(),
        "  50 mV down / up. 'local intercept': least and greatest VG - Y/(dY/dVG) over the".to_string(),
        "  window's interior points (equal where Y is straight).".to_string(),
        "- Regression 2: Y1 = beta VD/ID - 1/(VG - V) made a straight line theta1 + theta2 (VG - V),".to_string(),
        "  beta found with them by one linear least-squares fit.".to_string(),
        "- Regression 3: Y2 = Y sqrt(1 - theta2 (VG - V)^2), straight line: intercept V' and".to_string(),
        "  beta2 = slope^2/VD. Vth2 is the V at which V' = V ('roots': how many such V the scan".to_string(),
        "  found; the one nearest Vth is taken). theta1, theta2 and beta2 are those at Vth2.".to_string(),
        "- Verification: ID and gm rebuilt from Vth2, beta2, theta1, theta2 over that window:".to_string(),
        "  greatest |relative error|.".to_string(),
        "- Beside the chain, under its own name: a least-squares fit of equation 1 (all four".to_string(),
        "  parameters) over the window of regressions 2 and 3; never the Y-function's Vth.".to_string(),
        "Rows marked * extrapolate the models.".to_string(),
    ] {
        r.push_str(&line);
        r.push('\n');
    }
    r.push('\n');
    for (s, fits) in rows {
        let d = &s.device;
        let entry = s
            .entry
            .file_name()
            .map(|n| n.to_string_lossy().into_owned())
            .unwrap_or_default();
        r.push_str(&format!(
            "{} ({}fet{}), in {}\n  curves from run {} (cache entry {})\n",
            d.label,
            d.polarity.letter(),
            if d.polarity == crate::sweep::Polarity::P {
                ", magnitudes"
            } else {
                ""
            },
            if d.cells.is_empty() {
                "no listed cell".to_string()
            } else {
                d.cells.join(", ")
            },
            s.made_by,
            &entry[..entry.len().min(12)]
        ));
        r.push_str("  regression 1       Vth/V  beta/(uA/V2)  window/V      win -/+50 (mV)  local intercept/V\n");
        for (c, f) in fits {
            r.push_str(&format!(
                "  {:>5}{}       {:>8.4} {:>13.2}  {:.3}-{:.3}  {:>6} {:>6}   {:.4}-{:.4}\n",
                c.temp,
                star(c.temp),
                f.vth,
                f.beta * 1e6,
                f.window.from,
                f.window.to,
                mv(&Ok::<f64, ()>(f.shift_down)),
                mv(&Ok::<f64, ()>(f.shift_up)),
                f.intercept_min,
                f.intercept_max
            ));
        }
        r.push_str("  regressions 2-3   Vth2/V  beta2/(uA/V2)  theta1/(1/V)  theta2/(1/V2)  window/V     roots  win -/+50 (mV)  rebuild ID/% gm/%\n");
        for (c, f) in fits {
            match &f.tail {
                Ok(t) => r.push_str(&format!(
                    "  {:>5}{}       {:>8.4} {:>13.2} {:>13.4} {:>14.4}  {:.3}-{:.3} {:>5}  {:>6} {:>6}  {:>8.3} {:>6.3}\n",
                    c.temp,
                    star(c.temp),
                    t.vth2,
                    t.beta2 * 1e6,
                    t.theta1,
                    t.theta2,
                    t.window.from,
                    t.window.to,
                    t.roots,
                    mv(&t.shift_down),
                    mv(&t.shift_up),
                    t.rebuild_id * 100.0,
                    t.rebuild_gm * 100.0
                )),
                Err(e) => r.push_str(&format!("  {:>5}{}       {UNDEFINED}: {e}\n", c.temp, star(c.temp))),
            }
        }
        r.push_str("  least-squares fit  Vth/V  beta/(uA/V2)  theta1/(1/V)  theta2/(1/V2)  rms/%\n");
        for (c, f) in fits {
            match &f.lsq {
                Ok(l) => r.push_str(&format!(
                    "  {:>5}{}       {:>8.4} {:>13.2} {:>13.4} {:>14.4} {:>6.3}\n",
                    c.temp,
                    star(c.temp),
                    l.vth,
                    l.beta * 1e6,
                    l.theta1,
                    l.theta2,
                    l.rms_rel * 100.0
                )),
                Err(e) => r.push_str(&format!("  {:>5}{}       {UNDEFINED}: {e}\n", c.temp, star(c.temp))),
            }
        }
        if fits.iter().any(|(_, f)| f.theta1() < 0.0) {
            r.push_str(
                "  theta1 < 0: just above threshold the current rises faster than linearly in VG - Vth,\n  \
                 which equation 1 follows only with theta1 < 0 and theta2 > 0. theta1 is here an\n  \
                 effective coefficient of the fit, not a mobility attenuation; a series resistance\n  \
                 from it (equations 4 and 5) would be undefined for that reason.\n",
            );
        }
        r.push('\n');
    }
    r.push_str(
        "Not built yet (rows on MISSES.md): split C-V sweep (D3); the series resistance, which\n\
         needs a length series of each model and width (part of D11); methods ELR, TC, SDL, CC,\n\
         gm/ID, CTR, H1 (D4-D10); Leff (D12); D13-D15.\n",
    );
    r
}

fn star(t: f64) -> &'static str {
    if outside_models(t) { "*" } else { " " }
}

/// The sentence of the specification, section 1.3, for the temperatures outside the models'
/// range (empty when there is none).
pub fn extrapolation_note(temps: &[f64]) -> String {
    let mut hot: Vec<f64> = temps
        .iter()
        .copied()
        .filter(|t| outside_models(*t))
        .collect();
    hot.sort_by(f64::total_cmp);
    hot.dedup();
    if hot.is_empty() {
        return String::new();
    }
    format!(
        "Temperature: {} C lies outside {} to {} C, the range the models are made for, and\n\
         extrapolates the models; rows marked * are such extrapolations.\n",
        hot.iter()
            .map(|&t| prose(t))
            .collect::<Vec<_>>()
            .join(" and "),
        prose(MODEL_T_MIN),
        prose(MODEL_T_MAX)
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Vec<f64> {
        (0..=360).map(|i| i as f64 * 0.005).collect()
    }

    #[test]
    fn derivative_is_exact_on_a_parabola_even_grid_and_uneven() {
        let x = grid();
        let y: Vec<f64> = x.iter().map(|v| 3.0 * v * v - 2.0 * v + 1.0).collect();
        let d = derivative(&x, &y).unwrap();
        for (v, g) in x.iter().zip(&d) {
            assert!((g - (6.0 * v - 2.0)).abs() < 1e-9, "{v} {g}");
        }
        let x: Vec<f64> = (0..50).map(|i| (i as f64).powf(1.3) * 0.01).collect();
        let y: Vec<f64> = x.iter().map(|v| 3.0 * v * v - 2.0 * v + 1.0).collect();
        let d = derivative(&x, &y).unwrap();
        for (v, g) in x.iter().zip(&d) {
            assert!((g - (6.0 * v - 2.0)).abs() < 1e-8, "{v} {g}");
        }
        // A cubic: error of order h^2 inside.
        let x = grid();
        let y: Vec<f64> = x.iter().map(|v| v * v * v).collect();
        let d = derivative(&x, &y).unwrap();
        assert!((d[100] - 3.0 * 0.25).abs() < 1e-4);
        assert!(derivative(&[0.0, 1.0], &[0.0, 1.0]).is_err());
        assert!(derivative(&[0.0, 1.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
    }

    #[test]
    fn line_fit_recovers_a_line() {
        let x = grid();
        let y: Vec<f64> = x.iter().map(|v| 2.5 * v - 0.7).collect();
        let (a, b) = line_fit(&x, &y).unwrap();
        assert!((a - 2.5).abs() < 1e-12 && (b + 0.7).abs() < 1e-12);
        assert!(line_fit(&[1.0], &[1.0]).is_err());
    }

    #[test]
    fn lsq_recovers_three_coefficients_of_very_different_size() {
        let x: Vec<f64> = (1..200).map(|i| 0.3 + i as f64 * 0.005).collect();
        let big: Vec<f64> = x.iter().map(|v| 1e4 / (v * v)).collect();
        let ones = vec![-1.0; x.len()];
        let negx: Vec<f64> = x.iter().map(|v| -v).collect();
        let y: Vec<f64> = (0..x.len())
            .map(|i| 2.5e-4 * big[i] + 0.4 * ones[i] + 0.15 * negx[i])
            .collect();
        let c = lsq(&[big, ones, negx], &y).unwrap();
        assert!((c[0] / 2.5e-4 - 1.0).abs() < 1e-10, "{c:?}");
        assert!((c[1] - 0.4).abs() < 1e-9 && (c[2] - 0.15).abs() < 1e-9, "{c:?}");
        assert!(lsq(&[vec![1.0, 2.0]], &[1.0, 2.0]).is_ok());
        assert!(lsq(&[vec![1.0, 2.0], vec![0.0, 0.0]], &[1.0, 2.0, 3.0]).is_err());
        assert!(lsq(&[vec![0.0, 0.0, 0.0]], &[1.0, 2.0, 3.0]).is_err());
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        for v in [[-0.003, 0.001, 0.002], [0.002, 0.001, -0.003]] {
            assert_eq!(least(&v), -0.003);
            assert_eq!(greatest(&v), 0.002);
        }
        assert!(least(&[]).is_nan() && greatest(&[]).is_nan());
        assert!(least(&[1.0, f64::NAN]).is_nan() && greatest(&[f64::NAN, 1.0]).is_nan());
    }

    #[test]
    fn argmax_takes_the_greatest_in_both_orders() {
        assert_eq!(argmax(&[1.0, 5.0, 3.0]), Some(1));
        assert_eq!(argmax(&[3.0, 5.0, 1.0]), Some(1));
        assert_eq!(argmax(&[1.0, 3.0, 5.0]), Some(2));
        assert_eq!(argmax(&[5.0, 3.0, 1.0]), Some(0));
        assert_eq!(argmax(&[f64::NAN, 2.0]), Some(1));
        assert_eq!(argmax(&[]), None);
    }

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

    #[test]
    fn extrapolation_is_stated_outside_the_models_range_only() {
        let n = extrapolation_note(&[-40.0, 25.0, 150.0, 125.0, 150.0]);
        assert!(
            n.contains("150 C lies outside -40 to 125 C") && n.contains("extrapolates the models"),
            "{n}"
        );
        assert!(extrapolation_note(&[-40.0, 25.0, 125.0]).is_empty());
        assert!(extrapolation_note(&[-55.0]).contains("-55 C"));
        assert!(extrapolation_note(&[150.0, -41.0]).contains("-41 and 150 C"));
    }

    #[test]
    fn methods_are_checked() {
        assert!(check_methods(&["yfunc".into()]).is_ok());
        for (m, row) in METHODS.iter().filter(|(m, _)| *m != "yfunc") {
            let e = check_methods(&["yfunc".into(), m.to_string()]).unwrap_err();
            assert!(
                e.0.contains(row) && e.0.contains(m) && e.0.contains("not built"),
                "{e}"
            );
        }
        let e = check_methods(&["vt99".into()]).unwrap_err();
        assert!(e.0.contains("unknown method 'vt99'"), "{e}");
        assert!(check_methods(&[]).is_err());
    }

    fn win() -> Window {
        Window { from: 1.1, to: 1.8, points: 141 }
    }

    /// A result whose every quantity is the truth's.
    pub(super) fn fit_of(t: &S1Truth) -> YFit {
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

    fn truth(theta1: f64, theta2: f64) -> S1Truth {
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
    fn prose_numbers_drop_float_noise() {
        assert_eq!(prose(0.013 * 1e3), "13");
        assert_eq!(prose(1e-9 * 1e3), "0.000001");
        assert_eq!(prose(0.005 * 1e3), "5");
        assert_eq!(prose(1.8), "1.8");
        assert_eq!(prose(0.3), "0.3");
        assert_eq!(prose(-40.0), "-40");
        assert_eq!(prose(150.0), "150");
        assert_eq!(prose(0.0500001 * 1e3), "50.0001");
        assert_eq!(prose(0.0), "0");
        assert_eq!(prose(123456.0), "123456");
    }

    #[test]
    fn report_header_numbers_carry_no_float_noise() {
        // VDS values whose mV figure is not exact in binary.
        for (vds, want) in [(0.013, "VDS = 13 mV,"), (0.0001, "VDS = 0.1 mV,"), (1e-9, "VDS = 0.000001 mV,"), (0.05, "VDS = 50 mV,")] {
            let r = report_text("r", Path::new("w/runs/r"), vds, &[]);
            assert!(r.contains(want), "{vds}: {r}");
            assert!(r.contains("VG 0 to 1.8 V in 5 mV steps"), "{r}");
            assert!(r.contains("from 0.3 V above its own"), "{r}");
            assert!(!r.contains("0000000"), "float noise in the report header:\n{r}");
        }
        let n = extrapolation_note(&[25.0, 150.0]);
        assert!(n.starts_with("Temperature: 150 C lies outside -40 to 125 C"), "{n}");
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

    #[test]
    fn tsv_rows_have_the_header_s_columns_and_write_undefined() {
        let dev = crate::sweep::SweepDevice {
            label: "nfet_01v8 0.65/0.15".into(),
            model: "nfet_01v8".into(),
            subckt: "sky130_fd_pr__nfet_01v8".into(),
            w: 0.65,
            l: 0.15,
            m: 1,
            sa: None,
            sb: None,
            sd: None,
            polarity: crate::sweep::Polarity::N,
            load: String::new(),
            inputs: Vec::new(),
            cells: Vec::new(),
        };
        let c = Curve { temp: 150.0, vds: 0.013, vg: Vec::new(), id: Vec::new() };
        let t = truth(0.5, 0.15);
        let head: Vec<&str> = TSV_HEADER.split('\t').collect();
        assert_eq!(
            head[..14],
            "model w_um l_um m sa sb sd temp_c vth_v beta_a_per_v2 theta1_per_v theta2_per_v2 vth2_v fit_vth_v"
                .split(' ')
                .collect::<Vec<_>>()[..]
        );
        let row = tsv_row(&dev, &c, &fit_of(&t), "extract-x");
        let cols: Vec<&str> = row.split('\t').collect();
        assert_eq!(cols.len(), head.len(), "{row}");
        assert_eq!(&cols[..9], ["nfet_01v8", "0.65", "0.15", "1", "-", "-", "-", "150", "0.800000"]);
        assert_eq!(cols[13], UNDEFINED, "the fit was not run: {row}");
        assert_eq!(cols[cols.len() - 1], "extract-x");
        let mut f = fit_of(&t);
        f.tail = Err("no root".into());
        let row = tsv_row(&dev, &c, &f, "extract-x");
        let cols: Vec<&str> = row.split('\t').collect();
        for k in [10, 11, 12, 14] {
            assert_eq!(cols[k], UNDEFINED, "column {}: {row}", head[k]);
        }
        assert_eq!(cols[8], "0.800000");
        // The hdll form of the device, as placed.
        let placed = crate::sweep::SweepDevice { sa: Some(0.265), sb: Some(0.265), sd: Some(0.28), ..dev };
        let row = tsv_row(&placed, &c, &fit_of(&t), "extract-x");
        let cols: Vec<&str> = row.split('\t').collect();
        assert_eq!(&cols[4..7], ["0.265", "0.265", "0.28"], "{row}");
    }
}
