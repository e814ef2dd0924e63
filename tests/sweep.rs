//! `savt sweep` and `savt extract --methods yfunc` (rows D2 and D11 in part): the deck each
//! device gets, the cache, and the two commands run whole on the kit's nand3_1 devices.
//! ngspice must be on PATH and PDK_ROOT set: without them these tests fail.
use savt::sim::runner::Runner;
use savt::sweep::{self, Plan, SweepDevice};
use std::path::{Path, PathBuf};
use std::process::Command;

const MANIFEST: &str = env!("CARGO_MANIFEST_DIR");

fn tmp(tag: &str) -> PathBuf {
    let d =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("sweep-{}-{tag}", std::process::id()));
    if d.exists() {
        std::fs::remove_dir_all(&d).unwrap();
    }
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn case(name: &str) -> PathBuf {
    Path::new(MANIFEST).join("tests/cases").join(name)
}

fn savt(args: &[&str], work: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_savt"))
        .arg("--work")
        .arg(work)
        .args(args)
        .env("SAVT_JOBS", "2")
        .current_dir(MANIFEST)
        .output()
        .expect("cannot start savt")
}

fn text(b: &[u8]) -> String {
    String::from_utf8_lossy(b).into_owned()
}

#[test]
fn deck_loops_temperature_and_vds_in_one_session_with_pfet_signs() {
    let plan = Plan::new(&[-40.0, 25.0, 125.0, 150.0], &[0.013]).unwrap();
    let n = SweepDevice::synthetic(&case("synth_s1_a.sp")).unwrap();
    let p = SweepDevice::synthetic(&case("synth_s1_c.sp")).unwrap();
    let dn = sweep::deck(&n, &plan).unwrap();
    let dp = sweep::deck(&p, &plan).unwrap();
    for d in [&dn, &dp] {
        let t = &d.text;
        assert!(t.contains("set num_threads=1"));
        assert!(t.contains("foreach t -40 25 125 150"));
        assert!(t.contains("option temp=$t"));
        assert!(t.contains("alter vd dc = $vd"));
        assert!(t.contains("wrdata idvg.dat"));
        assert_eq!(t.matches(".include").count(), 1, "models loaded once");
        assert_eq!(d.outputs, vec![sweep::OUTPUT.to_string()]);
    }
    assert!(dn.text.contains("foreach vd 0.013\n") && dn.text.contains("dc vg 0 1.8 0.005"));
    assert!(dp.text.contains("foreach vd -0.013\n") && dp.text.contains("dc vg 0 -1.8 -0.005"));
}

#[test]
fn kit_device_deck_loads_the_tt_models_once_and_keys_on_their_files() {
    let kit = savt::kit::Kit::open(None, "sky130A", None, None).unwrap();
    let kind = savt::devices::DeviceKind {
        model: "sky130_fd_pr__pfet_01v8_hvt".into(),
        w: 1.0,
        l: 0.18,
        m: 1,
        sa: None,
        sb: None,
        sd: None,
        hd_cells: vec![],
        hdll_cells: vec!["sky130_fd_sc_hdll__nand3_1".into()],
    };
    let dev = SweepDevice::kit(&kit, &kind).unwrap();
    let d = sweep::deck(&dev, &Plan::new(&[25.0], &[0.013]).unwrap()).unwrap();
    assert_eq!(d.text.matches(".lib ").count(), 1);
    assert!(d.text.contains("sky130.lib.spice\" tt"));
    assert!(
        d.text
            .contains("X1 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18\n")
    );
    assert!(d.inputs.iter().any(|p| p.ends_with("corners/tt.spice")));
    assert_eq!(
        d.inputs,
        savt::sim::ngspice::model_files(&kit.model_lib(), "tt").unwrap()
    );
}

fn nfet(m: u32, placed: Option<(f64, f64, f64)>) -> savt::devices::DeviceKind {
    savt::devices::DeviceKind {
        model: "sky130_fd_pr__nfet_01v8".into(),
        w: 0.65,
        l: 0.15,
        m,
        sa: placed.map(|p| p.0),
        sb: placed.map(|p| p.1),
        sd: placed.map(|p| p.2),
        hd_cells: vec![],
        hdll_cells: vec![],
    }
}

const HDLL: Option<(f64, f64, f64)> = Some((0.265, 0.265, 0.28));

#[test]
fn a_device_as_placed_carries_sa_sb_sd_onto_its_instance_line() {
    let kit = savt::kit::Kit::open(None, "sky130A", None, None).unwrap();
    let plan = Plan::new(&[25.0], &[0.013]).unwrap();
    let hd = SweepDevice::kit(&kit, &nfet(1, None)).unwrap();
    let hdll = SweepDevice::kit(&kit, &nfet(1, HDLL)).unwrap();
    let hdll2 = SweepDevice::kit(&kit, &nfet(2, HDLL)).unwrap();
    assert_eq!(hd.instance_params(), "w=0.65 l=0.15");
    assert_eq!(
        hdll.instance_params(),
        "w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28"
    );
    assert_eq!(
        hdll2.instance_params(),
        "w=0.65 l=0.15 m=2 sa=0.265 sb=0.265 sd=0.28"
    );
    assert_eq!(hdll.label, "nfet_01v8 0.65/0.15 sa=0.265 sb=0.265 sd=0.28");
    assert_eq!(
        (hd.sa, hdll.sa, hdll.sb, hdll.sd),
        (None, Some(0.265), Some(0.265), Some(0.28))
    );
    let names = [hd.run_name(), hdll.run_name(), hdll2.run_name()];
    assert_eq!(
        names,
        [
            "idvg-nfet_01v8-0.65-0.15",
            "idvg-nfet_01v8-0.65-0.15-sa0.265-sb0.265-sd0.28",
            "idvg-nfet_01v8-0.65-0.15-m2-sa0.265-sb0.265-sd0.28",
        ]
    );
    let dh = sweep::deck(&hd, &plan).unwrap();
    let dl = sweep::deck(&hdll, &plan).unwrap();
    assert!(
        dl.text.contains(
            "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28\n"
        ),
        "{}",
        dl.text
    );
    assert!(
        dh.text
            .contains("X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    );
    let r = Runner::new(&tmp("placed-keys").join("work"), "keys").unwrap();
    assert_ne!(r.key(&dh).unwrap(), r.key(&dl).unwrap());
    // A distance that is not one stops before any deck is written.
    let bad = savt::devices::DeviceKind {
        sd: Some(-0.28),
        ..nfet(1, HDLL)
    };
    let e = SweepDevice::kit(&kit, &bad).unwrap_err().0;
    assert!(e.contains("sd=-0.28 is not a distance"), "{e}");
}

/// |ID| at |VG| = 1.8 V of the one curve of a swept device.
fn id_at_end(s: &sweep::Swept) -> f64 {
    assert_eq!(s.curves.len(), 1);
    let c = &s.curves[0];
    assert!((c.vg[c.vg.len() - 1] - sweep::VG_MAX).abs() < 1e-9);
    c.id[c.id.len() - 1]
}

#[test]
fn the_kit_models_take_sa_sb_sd_and_the_placed_device_gives_its_own_curve() {
    // The kit's subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt declare
    // sa, sb, sd and pass them to their BSIM4 model, where they switch on the layout-stress
    // effect: the hdll form of a device must give a current other than the hd form of the
    // same (model, W, L). A deck that dropped them would give the same curve twice.
    let kit = savt::kit::Kit::open(None, "sky130A", None, None).unwrap();
    let plan = Plan::new(&[25.0], &[0.013]).unwrap();
    let pfet = |placed: Option<(f64, f64, f64)>| savt::devices::DeviceKind {
        model: "sky130_fd_pr__pfet_01v8_hvt".into(),
        w: 1.0,
        l: 0.18,
        ..nfet(1, placed)
    };
    let devs: Vec<SweepDevice> = [nfet(1, None), nfet(1, HDLL), pfet(None), pfet(HDLL)]
        .iter()
        .map(|k| SweepDevice::kit(&kit, k).unwrap())
        .collect();
    let r = Runner::new(&tmp("placed-curves").join("work"), "placed").unwrap();
    let s = sweep::sweep(&r, &devs, &plan, 2).unwrap();
    for pair in s.chunks(2) {
        let (a, b) = (id_at_end(&pair[0]), id_at_end(&pair[1]));
        let rel = (b - a) / a;
        assert_ne!(pair[0].entry, pair[1].entry);
        // The note "Kit and tool facts" (section "Netlists") puts the effect at a few % on
        // current; 1 % is far above the curves' numerical noise and below that.
        assert!(
            rel.abs() > 0.01,
            "{} and {}: ID at 1.8 V {a:e} and {b:e} A ({:+.3} %)",
            pair[0].device.label,
            pair[1].device.label,
            rel * 100.0
        );
        println!(
            "{} -> {}: ID(1.8 V, 25 C) {a:e} -> {b:e} A ({:+.3} %), run {}",
            pair[0].device.label,
            pair[1].device.label,
            rel * 100.0,
            r.run_name()
        );
    }
}

#[test]
fn second_sweep_takes_the_cache_and_a_changed_device_does_not() {
    let work = tmp("cache").join("work");
    let plan = Plan::new(&[25.0, 150.0], &[0.013]).unwrap();
    let dev = SweepDevice::synthetic(&case("synth_s1_b.sp")).unwrap();
    let a = Runner::new(&work, "a").unwrap();
    let sa = sweep::sweep(&a, std::slice::from_ref(&dev), &plan, 1).unwrap();
    let b = Runner::new(&work, "b").unwrap();
    let sb = sweep::sweep(&b, std::slice::from_ref(&dev), &plan, 1).unwrap();
    assert_eq!(sa[0].entry, sb[0].entry);
    assert_eq!(
        sb[0].made_by,
        a.run_name(),
        "the cached entry names the run that made it"
    );
    assert!(
        !b.run_dir.join("w0").exists(),
        "a cache hit starts no ngspice"
    );
    assert_eq!(sa[0].curves, sb[0].curves);
    // The same device with one parameter changed, in a copy: a new entry.
    let copy = tmp("cache-changed").join("synth_s1_b.sp");
    let t = std::fs::read_to_string(case("synth_s1_b.sp"))
        .unwrap()
        .replace("th1=0.6", "th1=0.7");
    std::fs::write(&copy, t).unwrap();
    let changed = SweepDevice::synthetic(&copy).unwrap();
    let sc = sweep::sweep(&b, &[changed], &plan, 1).unwrap();
    assert_ne!(sc[0].entry, sa[0].entry);
    assert_eq!(sc[0].made_by, b.run_name());
}

#[test]
fn a_failed_run_leaves_no_cache_entry() {
    let dir = tmp("failed");
    let work = dir.join("work");
    let bad = dir.join("synth_s1_a.sp");
    // The B-source calls a function that does not exist: ngspice stops with an error.
    let t = std::fs::read_to_string(case("synth_s1_a.sp"))
        .unwrap()
        .replace("eq1(xeff(", "eqq(xeff(");
    std::fs::write(&bad, t).unwrap();
    let dev = SweepDevice::synthetic(&bad).unwrap();
    let r = Runner::new(&work, "failed").unwrap();
    let e = sweep::sweep(&r, &[dev], &Plan::new(&[25.0], &[0.013]).unwrap(), 1).unwrap_err();
    assert!(e.0.contains("idvg-synth_s1_a"), "{e}");
    let entries: Vec<_> = std::fs::read_dir(work.join("cache"))
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|n| !n.starts_with('.'))
        .collect();
    assert!(entries.is_empty(), "a failed run left {entries:?}");
}

#[test]
fn other_methods_stop_with_their_row_and_unknown_ones_with_a_clear_error() {
    let work = tmp("methods").join("work");
    for (m, row) in [
        ("elr", "D4"),
        ("tc", "D5"),
        ("sdl", "D6"),
        ("cc", "D7"),
        ("gmid", "D8"),
        ("ctr", "D9"),
        ("h1", "D10"),
    ] {
        let o = savt(&["extract", "--methods", &format!("yfunc,{m}")], &work);
        let err = text(&o.stderr);
        assert!(!o.status.success());
        assert!(
            err.contains("not built") && err.contains(row) && err.contains(m),
            "{m}: {err}"
        );
    }
    let o = savt(&["extract", "--methods", "vt99"], &work);
    assert!(!o.status.success());
    assert!(
        text(&o.stderr).contains("unknown method 'vt99'"),
        "{}",
        text(&o.stderr)
    );
    assert!(
        !work.join("yfunc.tsv").exists() && !work.join("runs").exists(),
        "nothing runs before the methods are checked"
    );
}

#[test]
fn extract_writes_the_table_and_the_report_for_the_nand3_1_devices() {
    let root = tmp("extract");
    let work = root.join("work");
    let spine = format!("{MANIFEST}/lists/spine.txt");
    let o = savt(&["extract", "--methods", "yfunc", "--cells", &spine], &work);
    assert!(o.status.success(), "{}", text(&o.stderr));
    let tsv = std::fs::read_to_string(work.join("yfunc.tsv")).unwrap();
    let mut lines = tsv.lines();
    assert_eq!(lines.next().unwrap(), savt::extract::report::TSV_HEADER);
    let head: Vec<&str> = savt::extract::report::TSV_HEADER.split('\t').collect();
    let col = |name: &str| head.iter().position(|h| *h == name).unwrap();
    let rows: Vec<Vec<&str>> = lines.map(|l| l.split('\t').collect()).collect();
    assert!(rows.iter().all(|r| r.len() == head.len()), "{tsv}");
    assert_eq!(
        rows.len(),
        16,
        "4 devices as placed (the hd and hdll forms of nand3_1's nfet, its two pfets) x 4 temperatures:\n{tsv}"
    );
    let run = rows[0][col("run")].to_string();
    assert!(run.starts_with("extract-"), "{run}");
    let run_dir = work.join("runs").join(&run);
    assert_eq!(
        std::fs::read_to_string(run_dir.join("yfunc.tsv")).unwrap(),
        tsv
    );
    for (label, pol, l) in [
        ("nfet_01v8 0.65/0.15", "n", "0.15"),
        ("nfet_01v8 0.65/0.15 sa=0.265 sb=0.265 sd=0.28", "n", "0.15"),
        ("pfet_01v8_hvt 1/0.15", "p", "0.15"),
        (
            "pfet_01v8_hvt 1/0.18 sa=0.265 sb=0.265 sd=0.28",
            "p",
            "0.18",
        ),
    ] {
        let mine: Vec<&Vec<&str>> = rows.iter().filter(|r| r[col("device")] == label).collect();
        assert_eq!(mine.len(), 4, "{label}");
        let temps: Vec<&str> = mine.iter().map(|r| r[col("temp_c")]).collect();
        assert_eq!(temps, ["-40", "25", "125", "150"]);
        for r in &mine {
            assert_eq!(
                (r[col("polarity")], r[col("l_um")], r[col("run")]),
                (pol, l, run.as_str())
            );
            let v: Vec<f64> = ["vth_v", "beta_a_per_v2", "vth2_v", "beta2_a_per_v2", "theta2_per_v2"]
                .iter()
                .map(|c| r[col(c)].parse::<f64>().unwrap())
                .collect();
            assert!(v[0] > 0.2 && v[0] < 1.3 && v[1] > 0.0, "{label}: {r:?}");
            // theta2 > 0 on every kit device: Vth2 lies below the straight line's Vth, and
            // beta2 below its beta.
            assert!(v[4] > 0.0 && v[2] < v[0] && v[3] < v[1], "{label}: {r:?}");
        }
        // Threshold magnitude falls as temperature rises, for each polarity.
        for c in ["vth_v", "vth2_v"] {
            let vth: Vec<f64> = mine.iter().map(|r| r[col(c)].parse().unwrap()).collect();
            assert!(vth.windows(2).all(|w| w[1] < w[0]), "{label} {c}: {vth:?}");
        }
    }
    let report = std::fs::read_to_string(work.join("reports/device-report.txt")).unwrap();
    assert!(
        report.contains("150 C lies outside -40 to 125 C"),
        "{report}"
    );
    assert!(report.contains("extrapolates the models"));
    assert!(report.contains(&run));
    // Three tables per device (regression 1, regressions 2-3, the least-squares fit).
    assert_eq!(report.matches("  150* ").count(), 12, "{report}");
    assert!(report.contains("D3") && report.contains("D11"));
    // A second sweep takes every curve from the cache made by the extract run.
    let o = savt(&["sweep", "--cells", &spine], &work);
    assert!(o.status.success(), "{}", text(&o.stderr));
    assert_eq!(
        text(&o.stdout)
            .matches(&format!("made by run {run}"))
            .count(),
        4,
        "{}",
        text(&o.stdout)
    );
}
