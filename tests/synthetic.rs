//! Gate S1 (the specification, section 5.1): synthetic devices of `tests/cases/synth_s1_*.sp`
//! (ngspice B-sources following the Y-function drain-current equation with chosen Vth, beta,
//! theta1, theta2) are swept and extracted by the same code as a kit device
//! (`savt::sweep::sweep` with `templates/idvg.sp`, then `savt::extract::yfunc::yfunc_swept`). At every
//! temperature of the device sweep the judged threshold must lie within 2 mV of the truth (the
//! Y-function's Vth where the case has theta2 = 0, Vth2 where theta2 > 0), the judged beta
//! (beta, or beta2 where theta2 > 0) and theta1 within 5 %.
//!
//! The truth is read here from each case's `.subckt` line by this test's own parser, and the
//! temperature laws are the ones the case files write down. ngspice must be on PATH: without
//! it the sweep fails and so does every test here.
use savt::extract::synthetic::{self, S1Truth};
use savt::extract::yfunc::{self, YFit};
use savt::sim::runner::Runner;
use savt::sweep::{self, Plan, SweepDevice, Swept};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const TEMPS: [f64; 4] = [-40.0, 25.0, 125.0, 150.0];
const VDS: f64 = 0.013;

fn case_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

/// The S1 case files, sorted.
fn cases() -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(case_dir())
        .expect("tests/cases is missing")
        .map(|e| e.unwrap().path())
        .filter(|p| {
            let n = p.file_name().unwrap().to_string_lossy();
            n.starts_with("synth_s1_") && n.ends_with(".sp")
        })
        .collect();
    v.sort();
    assert!(
        v.len() >= 4,
        "S1 needs its four case files in tests/cases (found {})",
        v.len()
    );
    v
}

/// This test's own reading of a case's `.subckt` line (continuation lines joined).
fn case_params(case: &Path) -> Vec<(String, f64)> {
    let text = std::fs::read_to_string(case).unwrap();
    let mut line = String::new();
    let mut inside = false;
    for l in text.lines() {
        if l.to_lowercase().starts_with(".subckt") {
            inside = true;
            line.push_str(l);
        } else if inside && l.starts_with('+') {
            line.push(' ');
            line.push_str(&l[1..]);
        } else if inside {
            break;
        }
    }
    line.split_whitespace()
        .filter_map(|w| w.split_once('='))
        .map(|(k, v)| {
            (
                k.to_string(),
                v.parse::<f64>()
                    .unwrap_or_else(|_| panic!("{}: {k}={v}", case.display())),
            )
        })
        .collect()
}

fn truth(case: &Path, temp: f64) -> S1Truth {
    let p = case_params(case);
    let g = |k: &str| {
        p.iter()
            .find(|(n, _)| n == k)
            .unwrap_or_else(|| panic!("{}: no {k}", case.display()))
            .1
    };
    S1Truth {
        label: case.file_stem().unwrap().to_string_lossy().into_owned(),
        temp,
        vth: g("vth0") + g("kvt") * (temp - 25.0),
        beta: g("beta0") * ((temp + 273.15) / 298.15).powf(-g("bex")),
        theta1: g("th1"),
        theta2: g("th2"),
    }
}

struct Sweeps {
    run_dir: PathBuf,
    plan: Plan,
    swept: Vec<(PathBuf, Swept)>,
}

/// One sweep of every case for all the tests of this file (two ngspice processes at a time).
fn sweeps() -> &'static Sweeps {
    static S: OnceLock<Sweeps> = OnceLock::new();
    S.get_or_init(|| {
        let work =
            Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("s1-{}", std::process::id()));
        let runner = Runner::new(&work, "s1").unwrap();
        let plan = Plan::new(&TEMPS, &[VDS]).unwrap();
        let cases = cases();
        let devs: Vec<SweepDevice> = cases
            .iter()
            .map(|c| SweepDevice::synthetic(c).unwrap())
            .collect();
        let swept = sweep::sweep(&runner, &devs, &plan, 2)
            .unwrap_or_else(|e| panic!("S1 sweep failed: {e}"));
        Sweeps {
            run_dir: runner.run_dir.clone(),
            plan,
            swept: cases.into_iter().zip(swept).collect(),
        }
    })
}

/// The S1 check of one swept case: extraction by the product's chain, then the judge.
fn s1_check(case: &Path, s: &Swept) -> Result<Vec<(S1Truth, YFit)>, String> {
    let fits = yfunc::yfunc_swept(s).map_err(|e| e.0)?;
    if fits.len() != TEMPS.len() {
        return Err(format!(
            "{} curves where {} temperatures were swept",
            fits.len(),
            TEMPS.len()
        ));
    }
    let pts: Vec<(S1Truth, YFit)> = fits
        .into_iter()
        .map(|(c, f)| (truth(case, c.temp), f))
        .collect();
    synthetic::judge_s1_all(&pts)?;
    Ok(pts)
}

#[test]
fn s1_cases_are_the_four_of_the_specification_with_values_like_the_kit_s() {
    let ps: Vec<Vec<(String, f64)>> = cases().iter().map(|c| case_params(c)).collect();
    let get = |p: &Vec<(String, f64)>, k: &str| p.iter().find(|(n, _)| n == k).unwrap().1;
    // theta2 = 0; theta2 > 0; theta1 < 0 with theta2 > 0; a pfet.
    assert!(ps.iter().any(|p| get(p, "th2") == 0.0));
    assert!(ps.iter().any(|p| get(p, "th2") > 0.0 && get(p, "th1") > 0.0));
    assert!(ps.iter().any(|p| get(p, "th1") < 0.0 && get(p, "th2") > 0.0));
    assert!(ps.iter().any(|p| get(p, "pol") == -1.0));
    for p in &ps {
        assert!((0.7..=0.95).contains(&get(p, "vth0")), "{p:?}");
        assert!((0.3e-3..=1.5e-3).contains(&get(p, "beta0")), "{p:?}");
        assert!((-2e-3..=-0.7e-3).contains(&get(p, "kvt")), "{p:?}");
    }
}

#[test]
fn s1_gate_passes_on_the_synthetic_devices() {
    let s = sweeps();
    let mut table = String::from(
        "case\ttemp_C\tjudged\tvth_true_V\tvth_err_mV\tbeta_err_pct\ttheta1_true\ttheta1_err_pct\ttheta2_true\ttheta2_got\tyfunc_vth_err_mV\trun\n",
    );
    let (mut worst_v, mut worst_b, mut worst_t) = (0.0f64, 0.0f64, 0.0f64);
    for (case, sw) in &s.swept {
        let pts =
            s1_check(case, sw).unwrap_or_else(|e| panic!("S1 fails (run {}):\n{e}", sw.made_by));
        for (t, f) in &pts {
            let (vname, v, _, b) = synthetic::s1_judged(t, f);
            let (ev, eb, et) = (
                (v - t.vth) * 1e3,
                (b - t.beta) / t.beta * 100.0,
                (f.theta1() - t.theta1) / t.theta1.abs() * 100.0,
            );
            for (w, e) in [(&mut worst_v, ev), (&mut worst_b, eb), (&mut worst_t, et)] {
                if e.abs() > w.abs() {
                    *w = e;
                }
            }
            table.push_str(&format!(
                "{}\t{}\t{vname}\t{:.4}\t{:+.4}\t{:+.3}\t{}\t{:+.3}\t{}\t{:.4}\t{:+.2}\t{}\n",
                t.label,
                t.temp,
                t.vth,
                ev,
                eb,
                t.theta1,
                et,
                t.theta2,
                f.theta2(),
                (f.vth - t.vth) * 1e3,
                sw.made_by
            ));
        }
    }
    table.push_str(&format!(
        "worst\t\t\t\t{worst_v:+.4}\t{worst_b:+.3}\t\t{worst_t:+.3}\t\t\t\t\n"
    ));
    std::fs::write(s.run_dir.join("s1.tsv"), &table).unwrap();
    println!("S1 figures (run folder {}):\n{table}", s.run_dir.display());
}

/// Beta is judged, so a current off by a factor of 2, or VDS read in mV as V, is caught by
/// value and not by an error of the chain.
#[test]
fn s1_catches_a_factor_of_2_and_vds_read_in_mv() {
    let s = sweeps();
    for (case, sw) in &s.swept {
        let mut twice = sw.clone();
        for c in &mut twice.curves {
            for i in &mut c.id {
                *i *= 2.0;
            }
        }
        let e = s1_check(case, &twice).unwrap_err();
        assert!(e.contains("beta") && e.contains("off by +100"), "{e}");
        let mut mv = sw.clone();
        for c in &mut mv.curves {
            c.vds *= 1e3;
        }
        let e = s1_check(case, &mv).unwrap_err();
        assert!(e.contains("beta") && e.contains("off by -99.9"), "{e}");
    }
}

/// A copy of a swept case's entry folder, for a test to damage.
fn copy_entry(sw: &Swept, tag: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("s1-damaged-{}-{tag}", std::process::id()));
    if d.exists() {
        std::fs::remove_dir_all(&d).unwrap();
    }
    std::fs::create_dir_all(&d).unwrap();
    for e in std::fs::read_dir(&sw.entry).unwrap() {
        let p = e.unwrap().path();
        std::fs::copy(&p, d.join(p.file_name().unwrap())).unwrap();
    }
    d
}

/// The S1 check run on a folder: read the sweep output, extract, judge.
fn s1_check_folder(case: &Path, sw: &Swept, dir: &Path, plan: &Plan) -> Result<(), String> {
    let s = sweep::load(dir, &sw.device, plan).map_err(|e| e.0)?;
    s1_check(case, &s).map(|_| ())
}

#[test]
fn s1_fails_when_the_sweep_output_is_removed() {
    let s = sweeps();
    let (case, sw) = &s.swept[0];
    let d = copy_entry(sw, "removed");
    s1_check_folder(case, sw, &d, &s.plan).expect("the undamaged copy must pass");
    std::fs::remove_file(d.join(sweep::OUTPUT)).unwrap();
    let e = s1_check_folder(case, sw, &d, &s.plan).unwrap_err();
    assert!(e.contains(sweep::OUTPUT), "{e}");
}

#[test]
fn s1_fails_when_the_sweep_output_is_garbled() {
    let s = sweeps();
    let (case, sw) = &s.swept[1];
    let text = std::fs::read_to_string(sw.entry.join(sweep::OUTPUT)).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    type Garble = Box<dyn Fn(&[&str]) -> String>;
    // (name, the reason the reader must give, the damage)
    let garbles: Vec<(&str, &str, Garble)> = vec![
        // A number with a stray letter in the middle of the file.
        (
            "letter",
            "cannot parse data line",
            Box::new(|l: &[&str]| {
                let mut v: Vec<String> = l.iter().map(|s| s.to_string()).collect();
                v[500] = v[500].replacen('e', "x", 1);
                v.join("\n")
            }),
        ),
        // One column lost on one line.
        (
            "short line",
            "numbers where the header names",
            Box::new(|l: &[&str]| {
                let mut v: Vec<String> = l.iter().map(|s| s.to_string()).collect();
                let w: Vec<&str> = l[700].split_whitespace().collect();
                v[700] = w[..w.len() - 1].join(" ");
                v.join("\n")
            }),
        ),
        // The file cut in the middle of the last block.
        (
            "cut",
            "rows, the VG grid has",
            Box::new(|l: &[&str]| l[..l.len() - 100].join("\n")),
        ),
        // A block's temperature column not the one asked (25 C where 150 C was).
        (
            "temperature",
            "the circuit ran at 25 C where 150 C",
            Box::new(|l: &[&str]| {
                let n = l.len();
                let mut v: Vec<String> = l.iter().map(|s| s.to_string()).collect();
                for x in v.iter_mut().skip(n - 361) {
                    *x = x.replace("1.50000000e+02", "2.50000000e+01");
                }
                v.join("\n")
            }),
        ),
        // Binary noise.
        (
            "noise",
            "no rows",
            Box::new(|_: &[&str]| "\u{0}\u{1}garbage\u{7f}".to_string()),
        ),
    ];
    for (name, why, g) in garbles {
        let d = copy_entry(sw, name);
        std::fs::write(d.join(sweep::OUTPUT), g(&lines)).unwrap();
        let r = s1_check_folder(case, sw, &d, &s.plan);
        match r {
            Ok(()) => panic!("garbled '{name}' output passed S1"),
            Err(e) => assert!(
                e.contains(why),
                "garbled '{name}': failed, but not for its reason: {e}"
            ),
        }
    }
}

/// Each side and term of the limit, on the fits of the real S1 run: one point moved just past
/// the limit among points that pass makes the gate fail; moved just inside, it passes. Done on
/// a point of a theta2 = 0 case (Vth and beta judged) and of each theta2 > 0 case (Vth2 and
/// beta2 judged).
#[test]
fn s1_judge_fails_just_past_each_limit_on_the_run_s_fits() {
    let s = sweeps();
    let mut all: Vec<(S1Truth, YFit)> = Vec::new();
    for (case, sw) in &s.swept {
        all.extend(s1_check(case, sw).unwrap());
    }
    // Fits set exactly on the truth in every judged term, so only the plant decides.
    let exact: Vec<(S1Truth, YFit)> = all
        .iter()
        .map(|(t, f)| {
            let mut g = f.clone();
            g.vth = t.vth;
            g.beta = t.beta;
            let tl = g.tail.as_mut().unwrap();
            tl.vth2 = t.vth;
            tl.beta2 = t.beta;
            tl.theta1 = t.theta1;
            (t.clone(), g)
        })
        .collect();
    synthetic::judge_s1_all(&exact).unwrap();
    let mut kinds_seen = (false, false);
    for k in 0..exact.len() {
        if exact[k].0.temp != 150.0 {
            continue;
        }
        let zero = exact[k].0.theta2 == 0.0;
        if zero { kinds_seen.0 = true } else { kinds_seen.1 = true }
        for (term, by, pass) in [
            ("v", 2.1e-3, false),
            ("v", -2.1e-3, false),
            ("v", 1.9e-3, true),
            ("v", -1.9e-3, true),
            ("b", 0.051, false),
            ("b", -0.051, false),
            ("b", 0.049, true),
            ("b", -0.049, true),
            ("t1", 0.051, false),
            ("t1", -0.051, false),
            ("t1", 0.049, true),
            ("t1", -0.049, true),
        ] {
            let mut pts = exact.clone();
            let t = pts[k].0.clone();
            let f = &mut pts[k].1;
            let tl = f.tail.as_mut().unwrap();
            match (term, zero) {
                ("v", true) => f.vth = t.vth + by,
                ("v", false) => tl.vth2 = t.vth + by,
                ("b", true) => f.beta = t.beta * (1.0 + by),
                ("b", false) => tl.beta2 = t.beta * (1.0 + by),
                ("t1", _) => tl.theta1 = t.theta1 + by * t.theta1.abs(),
                _ => unreachable!(),
            }
            let r = synthetic::judge_s1_all(&pts);
            assert_eq!(r.is_ok(), pass, "point {k} ({}), {term} {by}: {r:?}", t.label);
        }
    }
    assert!(kinds_seen.0 && kinds_seen.1, "both kinds of case must be planted on");
}
