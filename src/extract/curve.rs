//! The curve work that every threshold method of `savt extract` shares: the three-point
//! derivative, the straight-line and linear least-squares fits, the index of the greatest
//! value, the least and greatest values, and the window a fit runs over. It imports only
//! `crate::error` and nalgebra.
use crate::bail;
use crate::error::{Error, Result};
use nalgebra::{DMatrix, DVector};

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

/// A window of the chain: the indices of its points and the VG it spans.
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub from: f64,
    pub to: f64,
    pub points: usize,
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;

    pub(in crate::extract) fn grid() -> Vec<f64> {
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
}
