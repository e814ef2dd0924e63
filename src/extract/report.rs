//! What `savt extract` writes: the rows of `yfunc.tsv` (the data-flow contract that the checks
//! read) and the text of the device report (the specification, section 6). It imports
//! `crate::sweep` and `crate::devices` (the device as placed), `lsq` and `yfunc`.
use super::lsq::LsqFit;
use super::yfunc::{Tail, WINDOW_ABOVE_VTH, YFit};
use crate::sweep::{Curve, Swept};
use std::path::Path;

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

/// `yfunc.tsv`: the header and one row per device and curve.
pub(super) fn tsv_text(run: &str, rows: &[Row]) -> String {
    let mut tsv = String::from(TSV_HEADER);
    tsv.push('\n');
    for (s, fits) in rows {
        for (c, f) in fits {
            tsv.push_str(&tsv_row(&s.device, c, f, run));
            tsv.push('\n');
        }
    }
    tsv
}

pub(super) type Row<'a> = (&'a Swept, Vec<(Curve, YFit)>);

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

/// The device report (the specification, section 6): the head, the Y-function chain's
/// description, each device's heading and tables, and the rows not built.
pub(super) fn report_text(run: &str, run_dir: &Path, vds: f64, rows: &[Row]) -> String {
    let mut r = report_head(run, run_dir, vds);
    let temps: Vec<f64> = rows
        .iter()
        .flat_map(|(_, f)| f.iter().map(|(c, _)| c.temp))
        .collect();
    r.push_str(&extrapolation_note(&temps));
    r.push_str(&yfunc_description());
    r.push('\n');
    for (s, fits) in rows {
        r.push_str(&device_heading(s));
        r.push_str(&yfunc_tables(fits));
        r.push('\n');
    }
    r.push_str(
        "Not built yet (rows on MISSES.md): split C-V sweep (D3); the series resistance, which\n\
         needs a length series of each model and width (part of D11); methods ELR, TC, SDL, CC,\n\
         gm/ID, CTR, H1 (D4-D10); Leff (D12); D13-D15.\n",
    );
    r
}

/// The report's first lines: what made it, and how the curves were swept.
fn report_head(run: &str, run_dir: &Path, vds: f64) -> String {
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
    r
}

/// How the Y-function chain runs, as the report states it once above the devices.
fn yfunc_description() -> String {
    let mut r = String::new();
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
    r
}

/// A device's heading: its label and polarity, its cells, the run and cache entry of its curves.
fn device_heading(s: &Swept) -> String {
    let mut r = String::new();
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
    r
}

/// A device's Y-function tables: regression 1, regressions 2-3 and the least-squares fit at
/// each temperature, and the note where theta1 < 0.
fn yfunc_tables(fits: &[(Curve, YFit)]) -> String {
    let mut r = String::new();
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
    use crate::extract::synthetic::tests::{fit_of, truth};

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
