//! `savt sweep`: low-VDS transfer curves of each distinct device (the specification, sections
//! 2.2 and 3).
//!
//! One ngspice control script per device, filled from `templates/idvg.sp`: the models are
//! loaded once, and temperature (`option temp=T`) and VDS (`alter`) are looped with `foreach`
//! inside that one session, VG going from 0 to 1.8 V in 5 mV steps. A pfet is driven with a
//! pfet's signs (VG and VD negative with respect to source and bulk); the curves savt keeps
//! are magnitudes, and the polarity is stated beside them. Results are written by `wrdata`
//! into one file, one block per (temperature, VDS) pair, and read back by the nom parser of
//! `crate::sim::wrdata`, which rejects any line it cannot parse. Each block also carries the
//! circuit temperature read by a B-source (`V=temper`) and the drain voltage, and the reader
//! checks both against what was asked, so a dropped `option temp` or `alter` is an error and
//! not a curve at the wrong point.
//!
//! Each device is swept as placed (the specification, section 1.4): an hdll device carries
//! the CDL's `sa`, `sb`, `sd` onto its instance line, where the kit's subcircuit passes them
//! to the BSIM4 model (they switch on the layout-stress effect), so it is a different deck,
//! cache entry and curve from the hd device of the same (model, W, L, m).
//!
//! Runs go through `crate::sim::runner::Runner` (cache keyed by the deck text and the content of
//! every model file it loads; atomic entries; one folder per worker). The split C-V sweep of
//! section 2.2 is not built yet (row D3 on MISSES.md).
use crate::bail;
use crate::devices::DeviceKind;
use crate::error::{Error, Result, read_text};
use crate::kit::Kit;
use crate::sim::deck::Deck;
use crate::sim::runner::Runner;
use std::path::{Path, PathBuf};

/// Gate sweep end (magnitude) and step, in volts (the specification, section 3).
pub const VG_MAX: f64 = 1.8;
pub const VG_STEP: f64 = 0.005;
/// `option gmin` of the sweep: below ngspice's default 1e-12 so that the off-current floor is
/// the channel's and not gmin's (kit and tool facts).
pub const GMIN: f64 = 1e-15;
/// The file the template's control block writes.
pub const OUTPUT: &str = "idvg.dat";
/// The deck template.
pub const TEMPLATE: &str = "idvg.sp";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// +1 for an nfet, -1 for a pfet: the sign of VG and VD with respect to source.
    pub fn sign(self) -> f64 {
        match self {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        }
    }
    /// `n` or `p`, as the tables write it.
    pub fn letter(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }
}

/// One device to sweep: a kit device, or a synthetic device of `tests/cases`.
#[derive(Debug, Clone)]
pub struct SweepDevice {
    /// `nfet_01v8 0.65/0.15`, `pfet_01v8_hvt 1/0.18 sa=0.265 sb=0.265 sd=0.28`, or
    /// `synthetic synth_s1_a`.
    pub label: String,
    /// Model name without the `sky130_fd_pr__` prefix (`nfet_01v8`), or the synthetic
    /// subcircuit's name.
    pub model: String,
    /// The subcircuit the deck instantiates (`sky130_fd_pr__nfet_01v8`).
    pub subckt: String,
    /// Width and length in microns; multiplier.
    pub w: f64,
    pub l: f64,
    pub m: u32,
    /// Layout-stress distances in microns as the netlist gives them, None where it gives
    /// none (hd and synthetic devices).
    pub sa: Option<f64>,
    pub sb: Option<f64>,
    pub sd: Option<f64>,
    pub polarity: Polarity,
    /// The deck line that loads the models (`.lib "<kit>/.../sky130.lib.spice" tt`).
    pub load: String,
    /// Files the deck loads; their content is part of the cache key.
    pub inputs: Vec<PathBuf>,
    /// Cells that use the device (hd, then hdll), for the tables.
    pub cells: Vec<String>,
}

const PREFIX: &str = "sky130_fd_pr__";

impl SweepDevice {
    /// A kit device, with the kit's tt models.
    pub fn kit(kit: &Kit, kind: &DeviceKind) -> Result<SweepDevice> {
        let short = kind
            .model
            .strip_prefix(PREFIX)
            .unwrap_or(&kind.model)
            .to_string();
        let polarity = if kind.is_pfet() {
            Polarity::P
        } else {
            Polarity::N
        };
        if !(kind.w > 0.0 && kind.l > 0.0 && kind.m >= 1) {
            bail!(
                "device {}: size w={} l={} m={} is not a device size",
                kind.label(),
                kind.w,
                kind.l,
                kind.m
            );
        }
        for (name, v) in kind.placed() {
            if let Some(v) = v
                && !(v.is_finite() && v >= 0.0)
            {
                bail!(
                    "device {}: {name}={v} is not a distance (microns, at least 0)",
                    kind.label()
                );
            }
        }
        let lib = kit.model_lib();
        let inputs = crate::sim::ngspice::model_files(&lib, "tt")?;
        let mut cells = kind.hd_cells.clone();
        cells.extend(kind.hdll_cells.iter().cloned());
        Ok(SweepDevice {
            label: kind.label(),
            subckt: format!("{PREFIX}{short}"),
            model: short,
            w: kind.w,
            l: kind.l,
            m: kind.m,
            sa: kind.sa,
            sb: kind.sb,
            sd: kind.sd,
            polarity,
            load: format!(".lib \"{}\" tt", lib.display()),
            inputs,
            cells,
        })
    }

    /// A synthetic device: the first `.subckt <name> d g s b key=value ...` of `case`. Its
    /// parameters must include `pol` (1 for n, -1 for p), `w` and `l`.
    pub fn synthetic(case: &Path) -> Result<SweepDevice> {
        let (name, params) = subckt_params(case)?;
        let get = |k: &str| -> Result<f64> {
            params
                .iter()
                .find(|(n, _)| n == k)
                .map(|(_, v)| *v)
                .ok_or_else(|| {
                    Error(format!(
                        "{}: .subckt {name} has no parameter '{k}'",
                        case.display()
                    ))
                })
        };
        let pol = get("pol")?;
        let polarity = if pol == 1.0 {
            Polarity::N
        } else if pol == -1.0 {
            Polarity::P
        } else {
            bail!(
                "{}: .subckt {name}: pol={pol}, expected 1 (n) or -1 (p)",
                case.display()
            );
        };
        let abs = std::path::absolute(case)
            .map_err(|e| Error(format!("{}: cannot make absolute: {e}", case.display())))?;
        let (w, l) = (get("w")?, get("l")?);
        Ok(SweepDevice {
            label: format!("synthetic {name}"),
            model: name.clone(),
            subckt: name,
            w,
            l,
            m: 1,
            sa: None,
            sb: None,
            sd: None,
            polarity,
            load: format!(".include \"{}\"", abs.display()),
            inputs: vec![abs],
            cells: Vec::new(),
        })
    }

    /// `[("sa", sa), ("sb", sb), ("sd", sd)]`.
    pub fn placed(&self) -> [(&'static str, Option<f64>); 3] {
        [("sa", self.sa), ("sb", self.sb), ("sd", self.sd)]
    }

    /// Instance parameters as the models take them (sizes and distances in microns: the
    /// models' scale is 1u): `w=1 l=0.18 m=2 sa=0.265 sb=0.265 sd=0.28`, each of sa, sb, sd
    /// only where the netlist gives it.
    pub fn instance_params(&self) -> String {
        let mut s = format!("w={} l={}", self.w, self.l);
        if self.m > 1 {
            s.push_str(&format!(" m={}", self.m));
        }
        for (name, v) in self.placed() {
            if let Some(v) = v {
                s.push_str(&format!(" {name}={v}"));
            }
        }
        s
    }

    /// A short name for run folders: `idvg-pfet_01v8_hvt-1-0.15`, with `-m2` when m is not 1
    /// and `-sa0.265-sb0.265-sd0.28` for the distances given.
    pub fn run_name(&self) -> String {
        let mut s = format!("idvg-{}-{}-{}", self.model, self.w, self.l);
        if self.m != 1 {
            s.push_str(&format!("-m{}", self.m));
        }
        for (name, v) in self.placed() {
            if let Some(v) = v {
                s.push_str(&format!("-{name}{v}"));
            }
        }
        s
    }
}

/// The name and numeric parameters of the first `.subckt` line of a SPICE file (continuation
/// lines joined). A value that is not a number is an error naming the file and line.
pub fn subckt_params(path: &Path) -> Result<(String, Vec<(String, f64)>)> {
    let text = read_text(path)?;
    let lines: Vec<&str> = text.lines().collect();
    let Some(start) = lines
        .iter()
        .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".subckt"))
    else {
        bail!("{}: no .subckt line", path.display());
    };
    let mut joined = lines[start].to_string();
    for l in &lines[start + 1..] {
        match l.trim_start().strip_prefix('+') {
            Some(rest) => {
                joined.push(' ');
                joined.push_str(rest);
            }
            None => break,
        }
    }
    let lineno = start + 1;
    let mut words = joined.split_whitespace().skip(1);
    let Some(name) = words.next() else {
        bail!("{}:{lineno}: .subckt without a name", path.display());
    };
    let mut params = Vec::new();
    for w in words {
        if let Some((k, v)) = w.split_once('=') {
            let Ok(x) = v.parse::<f64>() else {
                bail!(
                    "{}:{lineno}: parameter '{w}' is not a plain number",
                    path.display()
                );
            };
            params.push((k.to_ascii_lowercase(), x));
        }
    }
    Ok((name.to_ascii_lowercase(), params))
}

/// What each deck sweeps.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    /// Temperatures in C, in sweep order.
    pub temps: Vec<f64>,
    /// VDS magnitudes in V, in sweep order.
    pub vds: Vec<f64>,
}

impl Plan {
    /// A plan of the given temperatures and VDS magnitudes, each within the accepted ranges
    /// (`check_temps`, `check_vds`).
    pub fn new(temps: &[f64], vds: &[f64]) -> Result<Plan> {
        check_temps(temps)?;
        if vds.is_empty() {
            bail!("--vds: no drain voltage given");
        }
        for &v in vds {
            check_vds(v)?;
        }
        Ok(Plan {
            temps: temps.to_vec(),
            vds: vds.to_vec(),
        })
    }
}

/// The lowest and highest temperature savt sweeps (C). The kit's models are fitted for -40 to
/// 125 C; the specification, section 1.3, has savt extrapolate them to 150 C, and no further
/// (at 500 C the models gave a pfet a negative threshold magnitude).
pub const TEMP_MIN: f64 = -40.0;
pub const TEMP_MAX: f64 = 150.0;

/// The greatest drain voltage magnitude of the low-VDS sweep (V). The methods of the
/// specification, section 3, read the transfer curve in the linear region, with VDS well
/// below VG - Vth (the specification's VDS is 13 mV, the default): the ELR threshold subtracts
/// VDS/2, and the Y-function takes beta as slope^2/VD from ID = beta (VG - Vth) VD, both of
/// which hold only while VD is small against VG - Vth. At VDS = 0.3 V the Y-function's Vth
/// moved by about 0.1 V with no warning, so savt accepts no more than 50 mV.
pub const VDS_MAX: f64 = 0.05;

/// Reads `--temps`: temperatures in C separated by commas.
pub fn parse_temps(s: &str) -> Result<Vec<f64>> {
    if s.trim().is_empty() {
        bail!("--temps: an empty list; give temperatures in C separated by commas, e.g. -40,25,125,150");
    }
    let mut out = Vec::new();
    for w in s.split(',') {
        let w = w.trim();
        if w.is_empty() {
            bail!("--temps '{s}': an empty value between commas; give temperatures in C separated by commas, e.g. -40,25,125,150");
        }
        let t: f64 = w.parse().map_err(|_| {
            Error(format!("--temps: '{w}' is not a number; give temperatures in C separated by commas, e.g. -40,25,125,150"))
        })?;
        if !t.is_finite() {
            bail!("--temps: '{w}' is not a finite temperature; give temperatures in C from {TEMP_MIN} to {TEMP_MAX}");
        }
        out.push(t);
    }
    check_temps(&out)?;
    Ok(out)
}

/// Every temperature finite, within `TEMP_MIN..=TEMP_MAX`, and each given once.
pub fn check_temps(temps: &[f64]) -> Result<()> {
    if temps.is_empty() {
        bail!("--temps: an empty list; give temperatures in C separated by commas, e.g. -40,25,125,150");
    }
    for (k, &t) in temps.iter().enumerate() {
        if !t.is_finite() {
            bail!("--temps: '{t}' is not a finite temperature; give temperatures in C from {TEMP_MIN} to {TEMP_MAX}");
        }
        if !(TEMP_MIN..=TEMP_MAX).contains(&t) {
            bail!(
                "--temps: {t} C is outside {TEMP_MIN} to {TEMP_MAX} C: the kit's models are fitted for -40 to 125 C, \
                 and savt extrapolates them to {TEMP_MAX} C (the specification, section 1.3) and no further"
            );
        }
        if temps[..k].contains(&t) {
            bail!("--temps: {t} C is given twice; give each temperature once");
        }
    }
    Ok(())
}

/// Reads `--vds`: the drain voltage magnitude of the low-VDS sweep, in V.
pub fn parse_vds(s: &str) -> Result<f64> {
    let v: f64 = s.trim().parse().map_err(|_| {
        Error(format!(
            "--vds: '{s}' is not a number; give the drain voltage magnitude in V, more than 0 and at most {VDS_MAX} (the default is 0.013)"
        ))
    })?;
    if !v.is_finite() {
        bail!("--vds: '{}' is not a finite voltage; give the drain voltage magnitude in V, more than 0 and at most {VDS_MAX}", s.trim());
    }
    check_vds(v)?;
    Ok(v)
}

/// A VDS magnitude within `0 < VDS <= VDS_MAX` (see `VDS_MAX` for why).
pub fn check_vds(v: f64) -> Result<()> {
    let why = "the low-VDS methods (the specification, section 3) read the linear region, \
               VDS well below VG - Vth (the default is 0.013 V)";
    if !v.is_finite() {
        bail!("--vds: '{v}' is not a finite voltage; give a magnitude more than 0 and at most {VDS_MAX} V: {why}");
    }
    if v < 0.0 || (v == 0.0 && v.is_sign_negative()) {
        bail!(
            "--vds: {v} V is negative; give the drain voltage magnitude, more than 0 and at most {VDS_MAX} V \
             (savt gives a pfet's gate and drain their negative signs itself): {why}"
        );
    }
    if v == 0.0 {
        bail!("--vds: 0 V drives no drain current; give a magnitude more than 0 and at most {VDS_MAX} V: {why}");
    }
    if v > VDS_MAX {
        bail!("--vds: {v} V is outside 0 < VDS <= {VDS_MAX} V: {why}");
    }
    Ok(())
}

fn list(values: impl Iterator<Item = f64>) -> String {
    values.map(|v| format!("{v}")).collect::<Vec<_>>().join(" ")
}

/// The control script of one device, filled from `templates/idvg.sp`.
pub fn deck(dev: &SweepDevice, plan: &Plan) -> Result<Deck> {
    let s = dev.polarity.sign();
    let text = crate::sim::deck::fill_template(
        TEMPLATE,
        &[
            (
                "label",
                format!("{} ({}), {}", dev.label, dev.polarity.letter(), dev.subckt),
            ),
            ("load", dev.load.clone()),
            ("subckt", dev.subckt.clone()),
            ("params", dev.instance_params()),
            ("gmin", format!("{GMIN:e}")),
            ("temps", list(plan.temps.iter().copied())),
            ("vds", list(plan.vds.iter().map(|v| s * v))),
            ("vg_stop", format!("{}", s * VG_MAX)),
            ("vg_step", format!("{}", s * VG_STEP)),
        ],
    )?;
    Ok(Deck {
        name: dev.run_name(),
        text,
        outputs: vec![OUTPUT.to_string()],
        inputs: dev.inputs.clone(),
    })
}

/// One transfer curve, as magnitudes.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub temp: f64,
    /// |VDS| in V.
    pub vds: f64,
    /// |VG| in V, read from the file (not rebuilt from the step).
    pub vg: Vec<f64>,
    /// |ID| in A (the drain current into the drain for an nfet, out of it for a pfet).
    pub id: Vec<f64>,
}

/// A swept device: where its curves are and which run made them.
#[derive(Debug, Clone)]
pub struct Swept {
    pub device: SweepDevice,
    /// The cache entry (or a folder laid out like one) holding `idvg.dat`.
    pub entry: PathBuf,
    /// The run that made the entry (from the entry's `ok` file).
    pub made_by: String,
    pub curves: Vec<Curve>,
}

/// Reads and checks the curves of a folder holding `idvg.dat`: one block per (temperature,
/// VDS) of the plan, each with the columns the template writes, the temperature and drain
/// voltage that were asked for, the whole VG grid, and a drain current of the device's sign.
pub fn read_curves(dir: &Path, dev: &SweepDevice, plan: &Plan) -> Result<Vec<Curve>> {
    let path = dir.join(OUTPUT);
    let blocks = crate::sim::wrdata::read(&path)?;
    let want = plan.temps.len() * plan.vds.len();
    let origin = path.display();
    if blocks.len() != want {
        bail!(
            "{origin}: {} blocks where the plan asks for {want} (temperatures x VDS)",
            blocks.len()
        );
    }
    let s = dev.polarity.sign();
    let n = (VG_MAX / VG_STEP).round() as usize + 1;
    let mut out = Vec::with_capacity(want);
    let mut k = 0;
    for &t in &plan.temps {
        for &vds in &plan.vds {
            let b = &blocks[k];
            k += 1;
            let col = |name: &str| {
                b.col(name)
                    .ok_or_else(|| Error(format!("{origin}: block {k} has no column '{name}'")))
            };
            let (vg, id, temp, vd) = (col("v(g)")?, col("i(vd)")?, col("v(tsense)")?, col("v(d)")?);
            if b.rows() != n {
                bail!(
                    "{origin}: block {k} ({t} C, {vds} V) has {} rows, the VG grid has {n}",
                    b.rows()
                );
            }
            if let Some(x) = temp.iter().find(|x| (*x - t).abs() > 1e-6) {
                bail!("{origin}: block {k}: the circuit ran at {x} C where {t} C was asked");
            }
            if let Some(x) = vd.iter().find(|x| (*x - s * vds).abs() > 1e-9) {
                bail!(
                    "{origin}: block {k}: drain at {x} V where {} V was asked",
                    s * vds
                );
            }
            let vg: Vec<f64> = vg.iter().map(|v| s * v).collect();
            for (i, w) in vg.windows(2).enumerate() {
                if ((w[1] - w[0]) - VG_STEP).abs() > 1e-6 {
                    bail!(
                        "{origin}: block {k}: VG step {} V at row {} is not the grid's {VG_STEP} V",
                        w[1] - w[0],
                        i + 2
                    );
                }
            }
            if vg[0].abs() > 1e-9 || (vg[n - 1] - VG_MAX).abs() > 1e-6 {
                bail!(
                    "{origin}: block {k}: VG runs {}..{} V, not 0..{VG_MAX} V",
                    vg[0],
                    vg[n - 1]
                );
            }
            // i(vd) is the current into the source's + node: an nfet's drain current makes it
            // negative, a pfet's positive.
            let id: Vec<f64> = id.iter().map(|i| -s * i).collect();
            if id[n - 1] <= 0.0 {
                bail!(
                    "{origin}: block {k}: drain current at |VG| = {VG_MAX} V is {} A, not of an {}fet's sign",
                    -s * id[n - 1],
                    dev.polarity.letter()
                );
            }
            out.push(Curve {
                temp: t,
                vds,
                vg,
                id,
            });
        }
    }
    Ok(out)
}

/// Reads a folder laid out like a cache entry into a `Swept`.
pub fn load(entry: &Path, dev: &SweepDevice, plan: &Plan) -> Result<Swept> {
    let curves = read_curves(entry, dev, plan)?;
    let made_by = crate::sim::cache::made_by(entry)?;
    Ok(Swept {
        device: dev.clone(),
        entry: entry.to_path_buf(),
        made_by,
        curves,
    })
}

/// Sweeps every device (cached runs are taken from the cache), `jobs` ngspice processes at
/// a time.
pub fn sweep(
    runner: &Runner,
    devs: &[SweepDevice],
    plan: &Plan,
    jobs: usize,
) -> Result<Vec<Swept>> {
    let decks = devs
        .iter()
        .map(|d| deck(d, plan))
        .collect::<Result<Vec<_>>>()?;
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(jobs.max(1))
        .build()
        .map_err(|e| Error(format!("sweep: cannot start {jobs} workers: {e}")))?;
    let entries = pool.install(|| runner.run_all(&decks))?;
    crate::error::all_ok(devs.iter().zip(entries).map(|(d, e)| load(&e, d, plan)), "device sweeps")
}

/// The kit devices of the listed cells, ready to sweep.
pub fn kit_devices(kit: &Kit, cells: &Path) -> Result<Vec<SweepDevice>> {
    let kinds = crate::devices::distinct(kit, cells)?;
    if kinds.is_empty() {
        bail!("{}: the listed cells hold no devices", cells.display());
    }
    kinds.iter().map(|k| SweepDevice::kit(kit, k)).collect()
}

/// Sweeps the kit devices of the listed cells; used by `savt sweep` and `savt extract`.
pub fn sweep_cells(
    kit: &Kit,
    cells: &Path,
    temps: &[f64],
    vds: f64,
    runner: &Runner,
) -> Result<(Plan, Vec<Swept>)> {
    let plan = Plan::new(temps, &[vds])?;
    let devs = kit_devices(kit, cells)?;
    let swept = sweep(runner, &devs, &plan, crate::sim::runner::workers()?)?;
    Ok((plan, swept))
}

/// The header of `sweep.tsv` (sa, sb, sd in microns, `-` where the netlist gives none).
pub const SWEEP_TSV_HEADER: &str =
    "device\tmodel\tw_um\tl_um\tm\tsa\tsb\tsd\tpolarity\ttemps_C\tvds_V\tpoints\tentry\tmade_by";

/// `savt sweep`: sweeps and writes `sweep.tsv` (device, its size and distances, polarity,
/// cache entry, the run that made it) in the run folder.
pub fn run(kit: &Kit, cells: &Path, temps: &[f64], vds: f64, work: &Path) -> Result<()> {
    let runner = Runner::new(work, "sweep")?;
    let target = runner.run_dir.join("sweep.tsv");
    crate::sim::outputs::check_targets(std::slice::from_ref(&target))?;
    let (plan, swept) = sweep_cells(kit, cells, temps, vds, &runner)?;
    let mut tsv = format!("{SWEEP_TSV_HEADER}\n");
    for s in &swept {
        let d = &s.device;
        tsv.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            d.label,
            d.model,
            d.w,
            d.l,
            d.m,
            crate::devices::um_or_dash(d.sa),
            crate::devices::um_or_dash(d.sb),
            crate::devices::um_or_dash(d.sd),
            d.polarity.letter(),
            plan.temps
                .iter()
                .map(|t| t.to_string())
                .collect::<Vec<_>>()
                .join(","),
            plan.vds
                .iter()
                .map(|t| t.to_string())
                .collect::<Vec<_>>()
                .join(","),
            s.curves.iter().map(|c| c.vg.len()).sum::<usize>(),
            s.entry.display(),
            s.made_by
        ));
        println!(
            "{} ({}): {} curves, made by run {} ({})",
            d.label,
            d.polarity.letter(),
            s.curves.len(),
            s.made_by,
            s.entry.display()
        );
    }
    let mut outputs = crate::sim::outputs::Outputs::new();
    outputs.add(&target, tsv);
    outputs.commit()?;
    println!(
        "savt sweep: run folder {} (split C-V, row D3, is not built)",
        runner.run_dir.display()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dev(p: Polarity) -> SweepDevice {
        SweepDevice {
            label: "t".into(),
            model: "t".into(),
            subckt: "t".into(),
            w: 1.0,
            l: 0.15,
            m: 1,
            sa: None,
            sb: None,
            sd: None,
            polarity: p,
            load: String::new(),
            inputs: vec![],
            cells: vec![],
        }
    }

    fn file(p: Polarity, temps: &[f64], vds: f64) -> String {
        let s = p.sign();
        let mut t = String::new();
        for &temp in temps {
            t.push_str(" v-sweep v(g) i(vd) v(tsense) v(d)\n");
            for i in 0..=360 {
                let vg = s * i as f64 * 0.005;
                t.push_str(&format!(
                    "{vg:e} {vg:e} {:e} {temp:e} {:e}\n",
                    -s * 1e-6 * i as f64,
                    s * vds
                ));
            }
        }
        t
    }

    fn folder(text: &str) -> PathBuf {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let d = std::env::temp_dir().join(format!(
            "savt-sweep-unit-{}-{}",
            std::process::id(),
            N.fetch_add(1, std::sync::atomic::Ordering::SeqCst)
        ));
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join(OUTPUT), text).unwrap();
        d
    }

    #[test]
    fn reads_magnitudes_for_both_polarities() {
        let plan = Plan::new(&[-40.0, 150.0], &[0.013]).unwrap();
        for p in [Polarity::N, Polarity::P] {
            let d = folder(&file(p, &plan.temps, 0.013));
            let c = read_curves(&d, &dev(p), &plan).unwrap();
            assert_eq!(c.len(), 2);
            assert_eq!(c[1].temp, 150.0);
            assert!((c[0].vg[360] - 1.8).abs() < 1e-12);
            assert!((c[0].id[360] - 3.6e-4).abs() < 1e-12);
        }
    }

    #[test]
    fn rejects_wrong_temperature_sign_or_count() {
        let plan = Plan::new(&[-40.0, 150.0], &[0.013]).unwrap();
        // Temperature not applied: both blocks at -40 C.
        let d = folder(&file(Polarity::N, &[-40.0, -40.0], 0.013));
        assert!(
            read_curves(&d, &dev(Polarity::N), &plan)
                .unwrap_err()
                .0
                .contains("150")
        );
        // An nfet file read as a pfet: wrong drain sign and VG sign.
        let d = folder(&file(Polarity::N, &plan.temps, 0.013));
        assert!(read_curves(&d, &dev(Polarity::P), &plan).is_err());
        // One block missing.
        let d = folder(&file(Polarity::N, &[-40.0], 0.013));
        assert!(
            read_curves(&d, &dev(Polarity::N), &plan)
                .unwrap_err()
                .0
                .contains("blocks")
        );
        // Drain voltage not the one asked.
        let d = folder(&file(Polarity::N, &plan.temps, 0.05));
        assert!(
            read_curves(&d, &dev(Polarity::N), &plan)
                .unwrap_err()
                .0
                .contains("drain")
        );
        // Removed file.
        let d = folder("");
        std::fs::remove_file(d.join(OUTPUT)).unwrap();
        assert!(read_curves(&d, &dev(Polarity::N), &plan).is_err());
    }

    #[test]
    fn plan_rejects_bad_values() {
        assert!(Plan::new(&[], &[0.013]).is_err());
        assert!(Plan::new(&[25.0], &[-0.013]).is_err());
        assert!(Plan::new(&[f64::NAN], &[0.013]).is_err());
        assert!(Plan::new(&[25.0], &[0.013]).is_ok());
        assert!(Plan::new(&[25.0, 25.0], &[0.013]).is_err());
        assert!(Plan::new(&[151.0], &[0.013]).is_err());
        assert!(Plan::new(&[25.0], &[0.3]).is_err());
    }

    #[test]
    fn temps_and_vds_are_read_within_their_ranges() {
        assert_eq!(parse_temps("-40,25,125,150").unwrap(), [-40.0, 25.0, 125.0, 150.0]);
        assert_eq!(parse_temps(" 25 ").unwrap(), [25.0]);
        for (s, what) in [
            ("500", "--temps: 500 C is outside -40 to 150 C: the kit's models are fitted for -40 to 125 C"),
            ("-41", "--temps: -41 C is outside -40 to 150 C"),
            ("150.5", "--temps: 150.5 C is outside"),
            ("NaN", "--temps: 'NaN' is not a finite temperature"),
            ("nan", "--temps: 'nan' is not a finite temperature"),
            ("25,inf", "--temps: 'inf' is not a finite temperature"),
            ("", "--temps: an empty list"),
            ("25,,150", "--temps '25,,150': an empty value between commas"),
            ("25,125,25", "--temps: 25 C is given twice"),
            ("0,-0", "--temps: -0 C is given twice"),
            ("warm", "--temps: 'warm' is not a number"),
        ] {
            let e = parse_temps(s).unwrap_err().0;
            assert!(e.starts_with(what), "{s}: {e}");
        }
        assert_eq!(parse_vds("0.013").unwrap(), 0.013);
        assert_eq!(parse_vds("0.05").unwrap(), 0.05);
        for (s, what) in [
            ("0.3", "--vds: 0.3 V is outside 0 < VDS <= 0.05 V: the low-VDS methods"),
            ("0.0500001", "--vds: 0.0500001 V is outside"),
            ("-0.013", "--vds: -0.013 V is negative"),
            ("-0", "--vds: -0 V is negative"),
            ("0", "--vds: 0 V drives no drain current"),
            ("NaN", "--vds: 'NaN' is not a finite voltage"),
            ("inf", "--vds: 'inf' is not a finite voltage"),
            ("13mV", "--vds: '13mV' is not a number"),
        ] {
            let e = parse_vds(s).unwrap_err().0;
            assert!(e.starts_with(what), "{s}: {e}");
        }
    }
}
