//! The netlist readers on the kit's whole files, on Magic's output of the kit's nand3_1 layout,
//! and what `to_spice` writes run in ngspice with the kit's models.
use savt::netlist::{Netlist, Subckt, read_cdl, read_spice};
use std::path::{Path, PathBuf};
use std::process::Command;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set: the kit is needed"))
}
fn hd_file() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}
fn hdll_file() -> PathBuf {
    pdk_root().join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
}
fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}
fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

/// Counts with plain line scanning: subcircuit headers, and transistor lines (hd: `X` lines
/// naming a `sky130_fd_pr__` fet model; CDL: `M` lines).
fn raw_counts(text: &str, transistor: impl Fn(&str) -> bool) -> (usize, usize) {
    let mut subckts = 0;
    let mut fets = 0;
    for l in text.lines() {
        if l.to_lowercase().starts_with(".subckt ") {
            subckts += 1;
        }
        if transistor(l) {
            fets += 1;
        }
    }
    (subckts, fets)
}

fn total_devices(n: &Netlist) -> usize {
    n.subckts.iter().map(|s| s.devices.len()).sum()
}

#[test]
fn whole_kit_files_read() {
    let hd = read_spice(&hd_file()).unwrap();
    let text = std::fs::read_to_string(hd_file()).unwrap();
    let (subckts, fets) = raw_counts(&text, |l| {
        l.starts_with('X')
            && l.split_whitespace()
                .any(|w| w.starts_with("sky130_fd_pr__") && w.contains("fet"))
    });
    assert_eq!(hd.subckts.len(), subckts);
    assert_eq!(total_devices(&hd), fets);
    let hdll = read_cdl(&hdll_file()).unwrap();
    let text = std::fs::read_to_string(hdll_file()).unwrap();
    let (subckts, fets) = raw_counts(&text, |l| l.starts_with('M'));
    assert_eq!(hdll.subckts.len(), subckts);
    assert_eq!(total_devices(&hdll), fets);
    assert!(
        hdll.subckts
            .iter()
            .flat_map(|s| &s.devices)
            .all(|d| d.model.starts_with("sky130_fd_pr__"))
    );
}

/// Runs Magic on a scratch copy of the kit's nand3_1 view with one of the scripts in
/// tests/cases and returns the written netlist's path.
fn magic_extract(script: &str, dir: &Path) -> PathBuf {
    let cell = "sky130_fd_sc_hd__nand3_1";
    let mag = pdk_root().join(format!("sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"));
    std::fs::copy(&mag, dir.join(format!("{cell}.mag"))).unwrap();
    std::fs::copy(cases().join(script), dir.join(script)).unwrap();
    let rc = pdk_root().join("sky130A/libs.tech/magic/sky130A.magicrc");
    let out = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg(script)
        .current_dir(dir)
        .output()
        .expect("cannot start magic");
    assert!(
        out.status.success(),
        "magic failed: {}",
        String::from_utf8_lossy(&out.stderr)
    );
    let p = dir.join(format!("{cell}.spice"));
    assert!(p.is_file(), "magic wrote no {}", p.display());
    p
}

/// (model, W, L) of a cell's devices, sorted, sizes in nm.
fn sizes(s: &Subckt) -> Vec<(String, i64, i64)> {
    let mut v: Vec<_> = s
        .devices
        .iter()
        .map(|d| {
            (
                d.model.clone(),
                (d.w * 1000.0).round() as i64,
                (d.l * 1000.0).round() as i64,
            )
        })
        .collect();
    v.sort();
    v
}

#[test]
fn magic_output_reads_with_the_kit_sizes() {
    let hd = read_spice(&hd_file()).unwrap();
    let kit = hd.get("sky130_fd_sc_hd__nand3_1").unwrap();
    for script in ["magic_ext2spice_subckt.tcl", "magic_ext2spice_top.tcl"] {
        let dir = scratch(&format!("magic-{script}"));
        let p = magic_extract(script, &dir);
        let n = read_spice(&p).unwrap();
        let s = n.get("sky130_fd_sc_hd__nand3_1").unwrap();
        assert_eq!(sizes(s), sizes(kit), "{script}");
        for d in &s.devices {
            let keys: Vec<&str> = d.params.iter().map(|(k, _)| k.as_str()).collect();
            assert_eq!(keys, ["ad", "pd", "as", "ps"], "{script}");
        }
        assert!(
            !s.others.is_empty() && s.others.iter().all(|o| o.starts_with('C')),
            "{script}"
        );
        if script.contains("subckt") {
            let mut a = s.ports.clone();
            let mut b = kit.ports.clone();
            a.sort();
            b.sort();
            assert_eq!(a, b);
        } else {
            assert!(s.ports.is_empty());
        }
        // What to_spice writes reads back the same.
        let back_path = dir.join("back.spice");
        std::fs::write(&back_path, s.to_spice()).unwrap();
        let back = read_spice(&back_path).unwrap();
        assert_eq!(
            back.subckts[0].devices,
            s.devices
                .iter()
                .map(|d| {
                    let mut d = d.clone();
                    d.line = back.subckts[0]
                        .devices
                        .iter()
                        .find(|b| b.name == d.name)
                        .unwrap()
                        .line;
                    d
                })
                .collect::<Vec<_>>()
        );
        assert_eq!(back.subckts[0].others, s.others);
    }
}

/// One instance line, ports connected by name.
fn instance(name: &str, s: &Subckt, nets: &[(&str, &str)]) -> String {
    let mut line = format!("X{name}");
    for p in &s.ports {
        let net = nets
            .iter()
            .find(|(q, _)| q == p)
            .unwrap_or_else(|| panic!("{}: port {p} has no net", s.name))
            .1;
        line.push(' ');
        line.push_str(net);
    }
    line.push(' ');
    line.push_str(&s.name);
    line
}

#[test]
fn written_subckts_run_in_ngspice() {
    let hd = read_spice(&hd_file()).unwrap();
    let hdll = read_cdl(&hdll_file()).unwrap();
    let dir = scratch("ngspice-op");
    let magic_path = magic_extract("magic_ext2spice_subckt.tcl", &dir);
    let mut magic = read_spice(&magic_path).unwrap().subckts.remove(0);
    magic.name = "nand3_1_magic".to_string();
    let cells: Vec<Subckt> = vec![
        hd.get("sky130_fd_sc_hd__nand3_1").unwrap().clone(),
        hdll.get("sky130_fd_sc_hdll__nand3_1").unwrap().clone(),
        magic,
    ];
    let mut subckts = String::new();
    let mut insts = String::new();
    let mut prints = Vec::new();
    for (i, c) in cells.iter().enumerate() {
        subckts.push_str(&c.to_spice());
        // All inputs high: Y low. A low: Y high.
        for (tag, a) in [("h", "hi"), ("l", "lo")] {
            let y = format!("y{i}{tag}");
            let nets = [
                ("A", a),
                ("B", "hi"),
                ("C", "hi"),
                ("VGND", "0"),
                ("VNB", "0"),
                ("VPB", "vpwr"),
                ("VPWR", "vpwr"),
                ("Y", y.as_str()),
            ];
            insts.push_str(&instance(&format!("{i}{tag}"), c, &nets));
            insts.push('\n');
            prints.push(format!("v({y})"));
        }
    }
    let lib = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let deck = std::fs::read_to_string(cases().join("netlist_op.sp"))
        .unwrap()
        .replace("{{lib}}", &lib.display().to_string())
        .replace("{{subckts}}", &subckts)
        .replace("{{instances}}", &insts)
        .replace("{{prints}}", &prints.join(" "));
    std::fs::write(dir.join("deck.sp"), &deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .output()
        .expect("cannot start ngspice");
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    assert!(out.status.success(), "ngspice failed:\n{log}");
    assert!(
        !log.to_lowercase().contains("error"),
        "ngspice log has an error:\n{log}"
    );
    for p in &prints {
        let line = log
            .lines()
            .find(|l| l.trim_start().starts_with(&format!("{p} =")))
            .unwrap_or_else(|| panic!("no '{p} =' in the log:\n{log}"));
        let v: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
        if p.ends_with("h)") {
            assert!(v.abs() < 0.01, "{p} = {v}, want about 0");
        } else {
            assert!((v - 1.8).abs() < 0.01, "{p} = {v}, want about 1.8");
        }
    }
}
