//! `savt extract --methods yfunc`: threshold voltage, beta, theta1 and theta2 by the
//! Y-function chain (the specification, section 3.7; "Extraction des paramètres électriques
//! sur les transistors CMOS de technologies avancées", section 2.1).
//!
//! The drain current in the linear region is (that document, equation 1)
//!
//! ```text
//!   ID = beta VD x / (1 + theta1 x + theta2 x^2),   x = VG - Vth
//! ```
//!
//! and the chain runs on each low-VDS transfer curve (magnitudes; pfets as swept with pfet
//! signs):
//!
//! 1. gm = dID/dVG by the three-point formula on the VG read from the file, and
//!    Y = ID / sqrt(gm) (equation 2). A straight line through Y over the strong-inversion
//!    part (from the gm peak up) gives a first Vth (its VG-axis intercept) and beta
//!    (slope^2 / VD).
//! 2. The regression of Y1 = beta VD / ID - 1/x = theta1 + theta2 x on x gives theta1 and
//!    theta2 (the document's functions Y1 and Y2 rearranged: both are linear in x).
//! 3. Because a straight line through Y is exact only when theta2 = 0 (with theta2 the Y
//!    function is sqrt(beta VD) x / sqrt(1 - theta2 x^2)), its threshold moves with the fitting
//!    window. The chain therefore ends with a least-squares fit of equation 1 itself, all four
//!    parameters at once (Levenberg-Marquardt on the relative error of ID, nalgebra), started
//!    from steps 1 and 2, over the window VG >= Vth + WINDOW_ABOVE_VTH up to the sweep's end.
//!    The window follows the fitted Vth; steps 2-3 repeat until the window stops moving.
//!
//! The series resistance (from theta1 against beta over a length series of one model and
//! width) needs the length series, which is not swept in this issue: it stands on MISSES.md
//! under row D11. The other methods (ELR, TC, SDL, CC, gm/ID, CTR, H1) are rows D4-D10.
use crate::bail;
use crate::error::{Error, Result, write_atomic};
use crate::kit::Kit;
use crate::runs::Runner;
use crate::sweep::{Curve, Swept};
use nalgebra::{DMatrix, DVector, Matrix4, Vector4};
use std::path::Path;

/// The fit window starts this far above the fitted threshold (V). On the kit's nand3_1
/// devices the fitted Vth moves less and less as the start rises from 0.1 V and is nearly flat
/// from 0.3 V up (see the device report's window column); lower starts take in the
/// moderate-inversion bend that equation 1 does not describe.
pub const WINDOW_ABOVE_VTH: f64 = 0.3;
/// Fewest points a fit window may hold.
pub const MIN_POINTS: usize = 30;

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

/// Equation 1 of the Y-function document.
pub fn model_id(vg: f64, vd: f64, vth: f64, beta: f64, theta1: f64, theta2: f64) -> f64 {
    let x = vg - vth;
    beta * vd * x / (1.0 + theta1 * x + theta2 * x * x)
}

/// Result of the chain on one curve.
#[derive(Debug, Clone, PartialEq)]
pub struct YFit {
    pub vth: f64,
    /// A/V^2.
    pub beta: f64,
    /// 1/V.
    pub theta1: f64,
    /// 1/V^2.
    pub theta2: f64,
    /// Step 1 alone (straight line through Y): threshold and beta.
    pub line_vth: f64,
    pub line_beta: f64,
    /// The final window (VG from, to) and its point count.
    pub window: (f64, f64),
    pub points: usize,
    /// Root-mean-square relative error of the fitted ID over the window.
    pub rms_rel: f64,
}

/// Step 1: the straight line through Y = ID/sqrt(gm) over points `lo..n` (Vth, beta).
fn y_line(vg: &[f64], id: &[f64], gm: &[f64], vd: f64, lo: usize) -> Result<(f64, f64)> {
    let (mut xs, mut ys) = (Vec::new(), Vec::new());
    for i in lo..vg.len() {
        if gm[i] > 0.0 && id[i] > 0.0 {
            xs.push(vg[i]);
            ys.push(id[i] / gm[i].sqrt());
        }
    }
    if xs.len() < MIN_POINTS {
        bail!(
            "Y function: {} points with gm > 0 above the gm peak (need {MIN_POINTS})",
            xs.len()
        );
    }
    let (a, b) = line_fit(&xs, &ys)?;
    if a <= 0.0 {
        bail!("Y function: the line through Y falls with VG (slope {a})");
    }
    Ok((-b / a, a * a / vd))
}

/// Step 2: theta1 and theta2 from Y1 = beta VD/ID - 1/x = theta1 + theta2 x.
fn y1_regression(
    vg: &[f64],
    id: &[f64],
    vd: f64,
    lo: usize,
    vth: f64,
    beta: f64,
) -> Result<(f64, f64)> {
    let (mut xs, mut ys) = (Vec::new(), Vec::new());
    for i in lo..vg.len() {
        let x = vg[i] - vth;
        if x > 0.0 && id[i] > 0.0 {
            xs.push(x);
            ys.push(beta * vd / id[i] - 1.0 / x);
        }
    }
    if xs.len() < MIN_POINTS {
        bail!(
            "Y1 regression: {} points above Vth (need {MIN_POINTS})",
            xs.len()
        );
    }
    let (slope, intercept) = line_fit(&xs, &ys)?;
    Ok((intercept, slope))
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

/// The Y-function chain on one curve (magnitudes): see the module's documentation.
pub fn yfunc(vg: &[f64], id: &[f64], vd: f64) -> Result<YFit> {
    let n = vg.len();
    if n != id.len() || n < MIN_POINTS {
        bail!(
            "Y function: {} VG and {} ID values (need {MIN_POINTS} or more of each)",
            n,
            id.len()
        );
    }
    if !(vd > 0.0) {
        bail!("Y function: VD {vd} V is not a magnitude");
    }
    let gm = derivative(vg, id)?;
    let ip = argmax(&gm).ok_or_else(|| Error("Y function: gm has no finite value".into()))?;
    if ip + MIN_POINTS > n {
        bail!(
            "Y function: gm peaks at VG = {} V, too near the end of the sweep for a strong-inversion window",
            vg[ip]
        );
    }
    let (line_vth, line_beta) = y_line(vg, id, &gm, vd, ip)?;
    let (mut vth, mut beta) = (line_vth, line_beta);
    let mut lo_prev = usize::MAX;
    let mut theta = y1_regression(vg, id, vd, ip, vth, beta)?;
    for _ in 0..20 {
        let lo = vg
            .iter()
            .position(|v| *v >= vth + WINDOW_ABOVE_VTH)
            .unwrap_or(n);
        if n - lo < MIN_POINTS {
            bail!(
                "Y function: window VG >= Vth + {WINDOW_ABOVE_VTH} V = {:.3} V holds {} points (need {MIN_POINTS})",
                vth + WINDOW_ABOVE_VTH,
                n - lo
            );
        }
        if lo == lo_prev {
            let (p, c) = fit_id(
                &vg[lo..],
                &id[lo..],
                vd,
                Vector4::new(vth, beta.ln(), theta.0, theta.1),
            )?;
            return Ok(YFit {
                vth: p[0],
                beta: p[1].exp(),
                theta1: p[2],
                theta2: p[3],
                line_vth,
                line_beta,
                window: (vg[lo], vg[n - 1]),
                points: n - lo,
                rms_rel: (c / (n - lo) as f64).sqrt(),
            });
        }
        theta = y1_regression(vg, id, vd, lo, vth, beta)?;
        let (p, _) = fit_id(
            &vg[lo..],
            &id[lo..],
            vd,
            Vector4::new(vth, beta.ln(), theta.0, theta.1),
        )?;
        vth = p[0];
        beta = p[1].exp();
        theta = (p[2], p[3]);
        lo_prev = lo;
    }
    bail!("Y function: the fit window did not settle in 20 rounds")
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

// ---------------------------------------------------------------------------------------
// S1 judge (the specification, section 5.1)

/// Vth within 2 mV.
pub const S1_VTH_TOL_V: f64 = 2e-3;
/// theta1 within 5 %.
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

/// Gate S1 on one point: |Vth error| <= 2 mV and |theta1 error| <= 5 % of the true theta1.
pub fn judge_s1(truth: &S1Truth, got: &YFit) -> std::result::Result<(), String> {
    if !(truth.theta1.is_finite() && truth.theta1 != 0.0 && truth.vth.is_finite()) {
        return Err(format!(
            "{} at {} C: the truth has no usable Vth and theta1",
            truth.label, truth.temp
        ));
    }
    let dv = got.vth - truth.vth;
    let rel = (got.theta1 - truth.theta1) / truth.theta1;
    let mut bad = Vec::new();
    if !(dv.abs() <= S1_VTH_TOL_V) {
        bad.push(format!(
            "Vth off by {:+.3} mV (limit {} mV)",
            dv * 1e3,
            S1_VTH_TOL_V * 1e3
        ));
    }
    if !(rel.abs() <= S1_THETA1_TOL) {
        bad.push(format!(
            "theta1 off by {:+.2} % (limit {} %)",
            rel * 100.0,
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
            bad.join("; ")
        ))
    }
}

/// Gate S1 over several points: every point must pass; the error lists each one that does not.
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
        Err(bad.join("\n"))
    }
}

// ---------------------------------------------------------------------------------------
// The command

/// Column header of `yfunc.tsv` (the brief's data-flow contract).
pub const TSV_HEADER: &str = "device\tmodel\tw_um\tl_um\tpolarity\ttemp_C\tvth_V\tbeta_A_per_V2\ttheta1_per_V\ttheta2_per_V2\trun";

/// The lowest and highest temperatures the kit's models are made for (the specification,
/// section 1.3); a figure outside extrapolates them.
pub const MODEL_T_MIN: f64 = -40.0;
pub const MODEL_T_MAX: f64 = 125.0;

fn outside_models(t: f64) -> bool {
    !(MODEL_T_MIN..=MODEL_T_MAX).contains(&t)
}

/// `savt extract`: checks the methods, sweeps (from the cache where it can), runs the chain,
/// writes `work/yfunc.tsv` (and a copy in the run folder) and `reports/device-report.txt`
/// (the `reports` folder beside the work folder).
pub fn run(
    kit: &Kit,
    cells: &Path,
    methods: &[String],
    temps: &[f64],
    vds: f64,
    work: &Path,
) -> Result<()> {
    check_methods(methods)?;
    let runner = Runner::new(work, "extract")?;
    let run = runner.run_name();
    let (_plan, swept) = crate::sweep::sweep_cells(kit, cells, temps, vds, &runner)?;
    let mut rows = Vec::new();
    for s in &swept {
        let fits = yfunc_swept(s)?;
        // Window sensitivity: the threshold with the window started 50 mV lower and higher.
        let mut spread = Vec::new();
        for (c, f) in &fits {
            spread.push(window_spread(c, f)?);
        }
        rows.push((s, fits, spread));
    }
    let mut tsv = String::from(TSV_HEADER);
    tsv.push('\n');
    for (s, fits, _) in &rows {
        let d = &s.device;
        for (c, f) in fits {
            tsv.push_str(&format!(
                "{}\t{}\t{}\t{}\t{}\t{}\t{:.6}\t{:.6e}\t{:.5}\t{:.5}\t{}\n",
                d.label,
                d.model,
                d.w,
                d.l,
                d.polarity.letter(),
                c.temp,
                f.vth,
                f.beta,
                f.theta1,
                f.theta2,
                run
            ));
        }
    }
    write_atomic(&runner.run_dir.join("yfunc.tsv"), &tsv)?;
    write_atomic(&work.join("yfunc.tsv"), &tsv)?;
    let report = report_text(&run, &runner.run_dir, vds, &rows);
    let reports = work.parent().unwrap_or(Path::new("")).join("reports");
    write_atomic(&reports.join("device-report.txt"), &report)?;
    write_atomic(&runner.run_dir.join("device-report.txt"), &report)?;
    print!("{tsv}");
    println!(
        "savt extract: run folder {}; wrote {} and {}",
        runner.run_dir.display(),
        work.join("yfunc.tsv").display(),
        reports.join("device-report.txt").display()
    );
    Ok(())
}

/// Largest move of the threshold (V) when the window start moves by +-50 mV.
fn window_spread(c: &Curve, f: &YFit) -> Result<f64> {
    let mut moves = Vec::new();
    for shift in [-0.05, 0.05] {
        let from = f.window.0 + shift;
        let lo = c.vg.iter().position(|v| *v >= from).unwrap_or(c.vg.len());
        if c.vg.len() - lo < MIN_POINTS {
            bail!(
                "Y function at {} C: a window from {from:.3} V holds {} points (need {MIN_POINTS})",
                c.temp,
                c.vg.len() - lo
            );
        }
        let (p, _) = fit_id(
            &c.vg[lo..],
            &c.id[lo..],
            c.vds,
            Vector4::new(f.vth, f.beta.ln(), f.theta1, f.theta2),
        )?;
        moves.push(p[0] - f.vth);
    }
    Ok(greatest_magnitude(&moves))
}

/// The greatest |value| (0 for none).
pub fn greatest_magnitude(v: &[f64]) -> f64 {
    v.iter().fold(0.0, |m: f64, x| m.max(x.abs()))
}

type Row<'a> = (&'a Swept, Vec<(Curve, YFit)>, Vec<f64>);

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
         is a magnitude.\n",
        vds * 1e3,
        crate::sweep::VG_MAX,
        crate::sweep::VG_STEP * 1e3
    ));
    let temps: Vec<f64> = rows
        .iter()
        .flat_map(|(_, f, _)| f.iter().map(|(c, _)| c.temp))
        .collect();
    r.push_str(&extrapolation_note(&temps));
    r.push_str(&format!(
        "Chain: straight line through Y = ID/sqrt(gm) from the gm peak up ('line Vth'), Y1\n\
         regression (theta1, theta2), then a least-squares fit of ID = beta VD x / (1 + theta1 x\n\
         + theta2 x^2), x = VG - Vth, over VG >= Vth + {WINDOW_ABOVE_VTH} V up to {} V. 'dVth(win)': how far\n\
         Vth moves when that window's start moves by 50 mV either way. 'rms': relative rms\n\
         error of the fitted ID in the window.\n\n",
        crate::sweep::VG_MAX
    ));
    for (s, fits, spread) in rows {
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
        r.push_str("   T/C    Vth/V  beta/(uA/V2)  theta1/(1/V)  theta2/(1/V2)  line Vth/V  dVth(win)/mV  rms/%\n");
        for ((c, f), w) in fits.iter().zip(spread) {
            r.push_str(&format!(
                "{:>5}{} {:>7.4} {:>13.2} {:>13.4} {:>14.4} {:>11.4} {:>13.2} {:>6.3}\n",
                c.temp,
                if outside_models(c.temp) { "*" } else { " " },
                f.vth,
                f.beta * 1e6,
                f.theta1,
                f.theta2,
                f.line_vth,
                w * 1e3,
                f.rms_rel * 100.0
            ));
        }
        if fits.iter().any(|(_, f)| f.theta1 < 0.0) {
            r.push_str(
                "  theta1 < 0: just above Vth this current rises faster than linearly in VG - Vth,\n  \
                 which equation 1 can follow only with theta1 < 0 and theta2 > 0 (compare\n  \
                 'line Vth').\n",
            );
        }
        r.push('\n');
    }
    r.push_str(
        "Not built in this issue (rows on MISSES.md): split C-V sweep (D3); series resistance,\n\
         which needs a length series (part of D11); methods ELR, TC, SDL, CC, gm/ID, CTR, H1\n\
         (D4-D10); Leff (D12); D13-D15. The hdll devices are swept without the CDL's sa/sb/sd.\n",
    );
    r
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
            .map(|t| t.to_string())
            .collect::<Vec<_>>()
            .join(" and "),
        MODEL_T_MIN,
        MODEL_T_MAX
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
    fn greatest_magnitude_in_both_orders() {
        assert_eq!(greatest_magnitude(&[-0.003, 0.001]), 0.003);
        assert_eq!(greatest_magnitude(&[0.001, -0.003]), 0.003);
        assert_eq!(greatest_magnitude(&[0.004, -0.002]), 0.004);
        assert_eq!(greatest_magnitude(&[-0.002, 0.004]), 0.004);
        assert_eq!(greatest_magnitude(&[]), 0.0);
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

    /// Equation 1 in strong inversion, joined to a weak-inversion part by
    /// x_eff = s ln(1 + exp(x/s)), as the synthetic devices do.
    fn curve(vth: f64, beta: f64, t1: f64, t2: f64, vd: f64) -> (Vec<f64>, Vec<f64>) {
        let s = 1.3 * 0.025852;
        let vg = grid();
        let id = vg
            .iter()
            .map(|v| {
                let z = (v - vth) / s;
                let xe = s * if z > 30.0 {
                    z + (-z).exp().ln_1p()
                } else {
                    z.exp().ln_1p()
                };
                beta * vd * xe / (1.0 + t1 * xe + t2 * xe * xe)
            })
            .collect();
        (vg, id)
    }

    #[test]
    fn chain_recovers_equation_1_exactly() {
        // Equation 1 alone above Vth, a floor below: the fit window holds the equation only.
        for (vth, beta, t1, t2) in [
            (0.45, 3e-4, 0.9, 0.0),
            (0.55, 2e-4, 0.6, 0.25),
            (0.9, 5e-5, 0.3, 0.1),
        ] {
            let vg = grid();
            let id: Vec<f64> = vg
                .iter()
                .map(|v| {
                    if *v > vth {
                        model_id(*v, 0.013, vth, beta, t1, t2)
                    } else {
                        1e-15
                    }
                })
                .collect();
            let f = yfunc(&vg, &id, 0.013).unwrap();
            assert!((f.vth - vth).abs() < 1e-7, "{vth}: {f:?}");
            assert!(((f.beta - beta) / beta).abs() < 1e-6, "{beta}: {f:?}");
            assert!((f.theta1 - t1).abs() < 1e-6, "{t1}: {f:?}");
            assert!((f.theta2 - t2).abs() < 1e-6, "{t2}: {f:?}");
            assert!(f.rms_rel < 1e-9, "{f:?}");
            if t2 > 0.2 {
                // The straight line through Y alone is off by tens of mV when theta2 > 0.
                assert!((f.line_vth - vth).abs() > 0.02, "{f:?}");
            }
        }
    }

    #[test]
    fn chain_recovers_analytic_curves_with_a_weak_inversion_part() {
        // The weak-inversion join adds s ln(1 + exp(-x/s)) to x: under 0.1 mV at the window's
        // start (x = 0.3 V), so Vth is recovered to a fraction of a mV, not exactly.
        for (vth, beta, t1, t2) in [
            (0.45, 3e-4, 0.9, 0.0),
            (0.55, 2e-4, 0.6, 0.25),
            (0.9, 5e-5, 0.3, 0.1),
        ] {
            let (vg, id) = curve(vth, beta, t1, t2, 0.013);
            let f = yfunc(&vg, &id, 0.013).unwrap();
            assert!((f.vth - vth).abs() < 5e-4, "{vth}: {f:?}");
            assert!(((f.beta - beta) / beta).abs() < 3e-3, "{beta}: {f:?}");
            assert!(((f.theta1 - t1) / t1).abs() < 5e-3, "{t1}: {f:?}");
            assert!((f.theta2 - t2).abs() < 5e-3, "{t2}: {f:?}");
        }
    }

    #[test]
    fn chain_fails_on_a_curve_without_strong_inversion() {
        let vg = grid();
        let id: Vec<f64> = vg.iter().map(|v| 1e-12 * (v / 0.03).exp()).collect();
        assert!(yfunc(&vg, &id, 0.013).is_err());
        let id = vec![1e-6; vg.len()];
        assert!(yfunc(&vg, &id, 0.013).is_err());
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

    fn fit(vth: f64, t1: f64) -> YFit {
        YFit {
            vth,
            beta: 1e-4,
            theta1: t1,
            theta2: 0.0,
            line_vth: vth,
            line_beta: 1e-4,
            window: (0.0, 1.8),
            points: 100,
            rms_rel: 0.0,
        }
    }

    fn truth() -> S1Truth {
        S1Truth {
            label: "t".into(),
            temp: 25.0,
            vth: 0.45,
            beta: 1e-4,
            theta1: 0.8,
            theta2: 0.0,
        }
    }

    #[test]
    fn judge_s1_limits_on_each_side_and_term() {
        let t = truth();
        for dv in [2.1e-3, -2.1e-3] {
            let e = judge_s1(&t, &fit(0.45 + dv, 0.8)).unwrap_err();
            assert!(e.contains("Vth") && !e.contains("theta1"), "{e}");
        }
        for dv in [1.9e-3, -1.9e-3, 0.0] {
            judge_s1(&t, &fit(0.45 + dv, 0.8)).unwrap();
        }
        for r in [0.051, -0.051] {
            let e = judge_s1(&t, &fit(0.45, 0.8 * (1.0 + r))).unwrap_err();
            assert!(e.contains("theta1") && !e.contains("Vth"), "{e}");
        }
        for r in [0.049, -0.049] {
            judge_s1(&t, &fit(0.45, 0.8 * (1.0 + r))).unwrap();
        }
        // A negative true theta1: the relative error is taken on its magnitude.
        let mut n = truth();
        n.theta1 = -0.8;
        assert!(judge_s1(&n, &fit(0.45, -0.8 * 1.051)).is_err());
        assert!(judge_s1(&n, &fit(0.45, -0.8 * 0.949)).is_err());
        judge_s1(&n, &fit(0.45, -0.8 * 1.049)).unwrap();
        // Not-a-number results fail.
        assert!(judge_s1(&t, &fit(f64::NAN, 0.8)).is_err());
        assert!(judge_s1(&t, &fit(0.45, f64::NAN)).is_err());
        let mut z = truth();
        z.theta1 = 0.0;
        assert!(judge_s1(&z, &fit(0.45, 0.0)).is_err());
    }

    #[test]
    fn judge_s1_all_fails_on_one_bad_point_among_good_ones() {
        let good = (truth(), fit(0.45, 0.8));
        for bad in [
            fit(0.4521, 0.8),
            fit(0.4479, 0.8),
            fit(0.45, 0.8 * 1.051),
            fit(0.45, 0.8 * 0.949),
        ] {
            for pos in 0..3 {
                let mut pts = vec![good.clone(), good.clone()];
                pts.insert(pos, (truth(), bad.clone()));
                assert!(judge_s1_all(&pts).is_err(), "{pos} {bad:?}");
            }
        }
        judge_s1_all(&[good.clone(), good.clone(), good]).unwrap();
        assert!(judge_s1_all(&[]).is_err());
    }
}
