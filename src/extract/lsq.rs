//! The drain current of equation 1 of "Extraction des paramètres électriques sur les
//! transistors CMOS de technologies avancées" (the Y-function document), its transconductance,
//! and the least-squares fit of it.
//!
//! **Beside the chain**, under its own name: a least-squares fit of equation 1 itself (all four
//! parameters, Levenberg-Marquardt on the relative error of ID) over the window of regressions
//! 2 and 3. It is a different quantity and never stands for the Y-function's Vth.
//!
//! It imports `crate::error`, the `Window` of `curve` and nalgebra; `yfunc::lsq_beside` starts
//! the fit from the chain's values.
use super::curve::Window;
use crate::bail;
use crate::error::Result;
use nalgebra::{Matrix4, Vector4};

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
pub(super) fn fit_id(vg: &[f64], id: &[f64], vd: f64, start: Vector4<f64>) -> Result<(Vector4<f64>, f64)> {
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
