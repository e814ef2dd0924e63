//! `savt devices`: every distinct transistor of the listed hd cells and their hdll twins (the
//! specification, section 2.1).
//!
//! Devices are merged as placed (the specification, section 1.4), by (model, W, L, m, sa, sb,
//! sd): W and L in microns as the netlists give them (see `netlist`), m the instance
//! multiplier, and sa, sb, sd the layout-stress distances in microns where the netlist gives
//! them (the hdll CDL gives `sa=0.265 sb=0.265 sd=0.28` on its devices, the hd netlist none).
//! The models pass sa, sb and sd to BSIM4, where they switch on the layout-stress effect, so
//! an hdll device and the hd device of the same (model, W, L, m) are two devices with two
//! curves, and two rows. Sizes and distances are compared after rounding to 1e-6 um. A device
//! that carries another kept instance parameter (`ad`, `as`, `pd`, `ps`, `nf`, `nrd`, `nrs`)
//! is an error: the listing would otherwise sweep it without that parameter. For each kind the
//! table names the hd cells and the hdll twins that hold at least one such device. Only the
//! netlists are read (no simulation).
use crate::bail;
use crate::error::{Result, read_text};
use crate::kit::Kit;
use crate::netlist::{self, Device, Netlist, Subckt};
use crate::sim::outputs::Outputs;
use crate::sim::runner::Runner;
use std::cmp::Ordering;
use std::path::Path;

/// One distinct device.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceKind {
    /// Full model name, `sky130_fd_pr__nfet_01v8`.
    pub model: String,
    /// Width and length in microns.
    pub w: f64,
    pub l: f64,
    /// Multiplier (`m=`), 1 when the netlist gives none.
    pub m: u32,
    /// Layout-stress distances `sa`, `sb`, `sd` in microns, as the netlist gives them; None
    /// where it gives none (every hd device).
    pub sa: Option<f64>,
    pub sb: Option<f64>,
    pub sd: Option<f64>,
    /// hd cells holding this device, in list order.
    pub hd_cells: Vec<String>,
    /// hdll twins holding this device, in list order.
    pub hdll_cells: Vec<String>,
}

impl DeviceKind {
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }

    /// `nfet_01v8 0.65/0.15`, with ` m=2` when m is not 1 and ` sa=.. sb=.. sd=..` for each
    /// distance the netlist gives: `pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28`.
    pub fn label(&self) -> String {
        let short = self
            .model
            .strip_prefix("sky130_fd_pr__")
            .unwrap_or(&self.model);
        let mut s = format!("{} {}/{}", short, self.w, self.l);
        if self.m != 1 {
            s.push_str(&format!(" m={}", self.m));
        }
        for (name, v) in self.placed() {
            if let Some(v) = v {
                s.push_str(&format!(" {name}={v}"));
            }
        }
        s
    }

    /// `[("sa", sa), ("sb", sb), ("sd", sd)]`.
    pub fn placed(&self) -> [(&'static str, Option<f64>); 3] {
        [("sa", self.sa), ("sb", self.sb), ("sd", self.sd)]
    }
}

/// A distance as the tables write it: the number in microns, or `-` where the netlist gives
/// none.
pub fn um_or_dash(v: Option<f64>) -> String {
    match v {
        Some(v) => format!("{v}"),
        None => "-".to_string(),
    }
}

/// The instance parameters, besides w, l and m, that the listing keys on.
pub const PLACED: [&str; 3] = ["sa", "sb", "sd"];

/// sa, sb, sd of a netlist device (microns; None where absent). Any other kept instance
/// parameter is an error naming the device, its cell and its line.
fn placed_of(cell: &Subckt, d: &Device) -> Result<[Option<f64>; 3]> {
    let mut out = [None; 3];
    for (k, v) in &d.params {
        let Some(i) = PLACED.iter().position(|p| p == k) else {
            bail!(
                "{}:{}: {} of cell {} carries {k}={v}; savt keys devices by (model, W, L, m, sa, sb, sd) and would sweep it without {k}",
                cell.file.display(),
                d.line,
                d.name,
                cell.name
            );
        };
        let Ok(x) = v.parse::<f64>() else {
            bail!(
                "{}:{}: {} of cell {}: {k}={v} is not a number",
                cell.file.display(),
                d.line,
                d.name,
                cell.name
            );
        };
        if !(x.is_finite() && x >= 0.0) {
            bail!(
                "{}:{}: {} of cell {}: {k}={v} is not a distance (microns, at least 0)",
                cell.file.display(),
                d.line,
                d.name,
                cell.name
            );
        }
        out[i] = Some(x);
    }
    Ok(out)
}

/// One line of a cell list: hd cell, hdll twin, line number.
struct ListLine {
    hd: String,
    hdll: String,
    line: usize,
}

fn read_list(path: &Path) -> Result<Vec<ListLine>> {
    let text = read_text(path)?;
    let mut out = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let n = i + 1;
        let body = raw.split('#').next().unwrap_or("").trim();
        if body.is_empty() {
            continue;
        }
        let words: Vec<&str> = body.split_whitespace().collect();
        if words.len() != 2 {
            bail!(
                "{}:{}: expected two cell names (hd cell, then its hdll twin), found {}",
                path.display(),
                n,
                words.len()
            );
        }
        if !words[0].starts_with("sky130_fd_sc_hd__") {
            bail!(
                "{}:{}: '{}' is not an hd cell name (sky130_fd_sc_hd__...)",
                path.display(),
                n,
                words[0]
            );
        }
        if !words[1].starts_with("sky130_fd_sc_hdll__") {
            let hint = match words[1].strip_prefix("sky130_fd_sc_hd__") {
                Some(short) => format!(
                    ": it is an hd cell name in the hdll column (the twin's name is sky130_fd_sc_hdll__{short})"
                ),
                None => String::new(),
            };
            bail!(
                "{}:{}: '{}' is not an hdll cell name (sky130_fd_sc_hdll__...){hint}",
                path.display(),
                n,
                words[1]
            );
        }
        if let Some(prev) = out.iter().find(|l: &&ListLine| l.hd == words[0]) {
            bail!(
                "{}:{}: {} is listed twice (line {} too)",
                path.display(),
                n,
                words[0],
                prev.line
            );
        }
        if let Some(prev) = out.iter().find(|l: &&ListLine| l.hdll == words[1]) {
            bail!(
                "{}:{}: {} is listed twice (line {} too)",
                path.display(),
                n,
                words[1],
                prev.line
            );
        }
        out.push(ListLine {
            hd: words[0].to_string(),
            hdll: words[1].to_string(),
            line: n,
        });
    }
    if out.is_empty() {
        bail!("{}: lists no cells", path.display());
    }
    Ok(out)
}

/// The cell name without its library prefix: `nand3_1` of `sky130_fd_sc_hd__nand3_1` and of
/// `sky130_fd_sc_hdll__nand3_1`.
pub fn short_name(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hdll__")
        .or_else(|| cell.strip_prefix("sky130_fd_sc_hd__"))
        .unwrap_or(cell)
}

/// A list line's hdll cell must be its hd cell's twin: the same cell name in hdll (the
/// specification, section 1.2). Checked once both are known to be in their netlists, so an
/// hdll name that is in neither is named as such.
fn check_twin(l: &ListLine, list: &Path) -> Result<()> {
    let (hd, hdll) = (short_name(&l.hd), short_name(&l.hdll));
    if hd != hdll {
        bail!(
            "{}:{}: {} is not the twin of {} (its twin is sky130_fd_sc_hdll__{hd}, the same cell in hdll; {} is the twin of sky130_fd_sc_hd__{hdll})",
            list.display(),
            l.line,
            l.hdll,
            l.hd,
            l.hdll
        );
    }
    Ok(())
}

/// Reads a cell list: lines `hd_cell hdll_cell`, `#` starts a comment. A line that is not
/// two such names, or names a cell a line before it names, is an error naming the file and
/// line (that each hdll cell is its hd cell's twin is checked by `distinct`).
pub fn read_cell_list(path: &Path) -> Result<Vec<(String, String)>> {
    Ok(read_list(path)?
        .into_iter()
        .map(|l| (l.hd, l.hdll))
        .collect())
}

/// The listed cell in a netlist, or an error naming the cell, the netlist and the list line.
fn find<'a>(
    net: &'a Netlist,
    cell: &str,
    netfile: &Path,
    list: &Path,
    line: usize,
) -> Result<&'a Subckt> {
    match net.get(cell) {
        Some(s) => {
            // A cell built of other subcircuits would hide its devices from this listing.
            for o in &s.others {
                if o.starts_with(['X', 'x']) {
                    bail!(
                        "{}:{}: cell {} holds a subcircuit instance ({}, {}:{}); savt does not flatten cells",
                        list.display(),
                        line,
                        cell,
                        o,
                        netfile.display(),
                        s.line
                    );
                }
            }
            if s.devices.is_empty() {
                bail!(
                    "{}:{}: cell {} has no transistors in {}",
                    list.display(),
                    line,
                    cell,
                    netfile.display()
                );
            }
            Ok(s)
        }
        None => bail!(
            "{}:{}: cell {} is not in {}",
            list.display(),
            line,
            cell,
            netfile.display()
        ),
    }
}

/// The key by which devices merge: sizes and distances rounded to 1e-6 um.
type Key = (String, i64, i64, u32, [Option<i64>; 3]);

/// Microns to whole picometres (1e-6 um), the resolution at which keys compare.
fn pico(v: f64) -> i64 {
    (v * 1e6).round() as i64
}

fn key(model: &str, w: f64, l: f64, m: u32, placed: [Option<f64>; 3]) -> Key {
    (
        model.to_string(),
        pico(w),
        pico(l),
        m,
        placed.map(|v| v.map(pico)),
    )
}

fn kind_key(k: &DeviceKind) -> Key {
    key(&k.model, k.w, k.l, k.m, [k.sa, k.sb, k.sd])
}

/// None (no distance given) before any number, numbers in increasing order.
fn cmp_opt(a: Option<f64>, b: Option<f64>) -> Ordering {
    match (a, b) {
        (None, None) => Ordering::Equal,
        (None, Some(_)) => Ordering::Less,
        (Some(_), None) => Ordering::Greater,
        (Some(x), Some(y)) => x.total_cmp(&y),
    }
}

/// Every distinct (model, W, L, m, sa, sb, sd) in the hd netlists of the listed cells and
/// their hdll twins, sorted by model, W, L, m, sa, sb, sd (a device without a distance before
/// one with it, so the hd form of a size comes before its hdll form).
pub fn distinct(kit: &Kit, list: &Path) -> Result<Vec<DeviceKind>> {
    let lines = read_list(list)?;
    let hd = netlist::read_spice(&kit.hd_netlist)?;
    let hdll = netlist::read_cdl(&kit.hdll_netlist)?;
    let mut cells: Vec<(&Subckt, bool)> = Vec::new();
    for l in &lines {
        cells.push((find(&hd, &l.hd, &kit.hd_netlist, list, l.line)?, true));
        cells.push((
            find(&hdll, &l.hdll, &kit.hdll_netlist, list, l.line)?,
            false,
        ));
        check_twin(l, list)?;
    }
    merge(&cells)
}

/// Merges the devices of the given cells (each marked hd or not) into distinct kinds,
/// sorted by model, W, L, m, sa, sb, sd; the cell names keep the order of `cells`.
pub fn merge(cells: &[(&Subckt, bool)]) -> Result<Vec<DeviceKind>> {
    let mut kinds: Vec<DeviceKind> = Vec::new();
    for (s, hd_side) in cells {
        for d in &s.devices {
            let placed = placed_of(s, d)?;
            let k = key(&d.model, d.w, d.l, d.m, placed);
            let i = match kinds.iter().position(|x| kind_key(x) == k) {
                Some(i) => i,
                None => {
                    kinds.push(DeviceKind {
                        model: d.model.clone(),
                        w: d.w,
                        l: d.l,
                        m: d.m,
                        sa: placed[0],
                        sb: placed[1],
                        sd: placed[2],
                        hd_cells: Vec::new(),
                        hdll_cells: Vec::new(),
                    });
                    kinds.len() - 1
                }
            };
            let names = if *hd_side {
                &mut kinds[i].hd_cells
            } else {
                &mut kinds[i].hdll_cells
            };
            if !names.contains(&s.name) {
                names.push(s.name.clone());
            }
        }
    }
    kinds.sort_by(|a, b| {
        a.model
            .cmp(&b.model)
            .then(a.w.total_cmp(&b.w))
            .then(a.l.total_cmp(&b.l))
            .then(a.m.cmp(&b.m))
            .then(cmp_opt(a.sa, b.sa))
            .then(cmp_opt(a.sb, b.sb))
            .then(cmp_opt(a.sd, b.sd))
    });
    Ok(kinds)
}

/// Cell names without the library prefix, joined by commas ("-" when none).
fn short_list(cells: &[String]) -> String {
    if cells.is_empty() {
        return "-".to_string();
    }
    cells
        .iter()
        .map(|c| short_name(c))
        .collect::<Vec<_>>()
        .join(",")
}

/// The TSV: a header line, then one line per kind. Columns: model w_um l_um m sa sb sd
/// polarity hd_cells hdll_cells (sa, sb, sd in microns, "-" where the netlist gives none; cells
/// by their short names, comma-separated, "-" when none).
pub const TSV_HEADER: &str = "model\tw_um\tl_um\tm\tsa\tsb\tsd\tpolarity\thd_cells\thdll_cells";

pub fn to_tsv(kinds: &[DeviceKind]) -> String {
    let mut s = format!("{TSV_HEADER}\n");
    for k in kinds {
        s.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            k.model,
            k.w,
            k.l,
            k.m,
            um_or_dash(k.sa),
            um_or_dash(k.sb),
            um_or_dash(k.sd),
            if k.is_pfet() { "p" } else { "n" },
            short_list(&k.hd_cells),
            short_list(&k.hdll_cells)
        ));
    }
    s
}

/// The readable table.
pub fn to_table(kinds: &[DeviceKind]) -> String {
    let rows: Vec<[String; 9]> = kinds
        .iter()
        .map(|k| {
            [
                k.model
                    .strip_prefix("sky130_fd_pr__")
                    .unwrap_or(&k.model)
                    .to_string(),
                format!("{}", k.w),
                format!("{}", k.l),
                format!("{}", k.m),
                um_or_dash(k.sa),
                um_or_dash(k.sb),
                um_or_dash(k.sd),
                short_list(&k.hd_cells),
                short_list(&k.hdll_cells),
            ]
        })
        .collect();
    let head = [
        "model",
        "W/um",
        "L/um",
        "m",
        "sa/um",
        "sb/um",
        "sd/um",
        "hd cells",
        "hdll twins",
    ];
    let mut width = head.map(str::len);
    for r in &rows {
        for (i, c) in r.iter().enumerate() {
            width[i] = width[i].max(c.len());
        }
    }
    let line = |cols: &[&str]| -> String {
        let mut s = String::new();
        for (i, c) in cols.iter().enumerate() {
            if i + 1 == cols.len() {
                s.push_str(c);
            } else {
                s.push_str(&format!("{:<w$}  ", c, w = width[i]));
            }
        }
        s.trim_end().to_string() + "\n"
    };
    let mut s = line(&head);
    for r in &rows {
        let cols: Vec<&str> = r.iter().map(String::as_str).collect();
        s.push_str(&line(&cols));
    }
    s
}

/// `savt devices --cells <list>`: prints the table, writes `devices.tsv` in the run folder
/// and `<work>/devices.tsv`.
pub fn run(kit: &Kit, cells: &Path, work: &Path) -> Result<()> {
    let runner = Runner::new(work, "devices")?;
    let in_run = runner.run_dir.join("devices.tsv");
    let targets = [in_run.clone(), work.join("devices.tsv")];
    crate::sim::outputs::check_targets(&targets)?;
    let kinds = distinct(kit, cells)?;
    let tsv = to_tsv(&kinds);
    let pairs = read_cell_list(cells)?.len();
    let mut outputs = Outputs::new();
    for t in &targets {
        outputs.add(t, tsv.as_bytes());
    }
    outputs.commit()?;
    // The kinds are sorted by model, W, L, m first, so equal prefixes sit together.
    let mut wlm: Vec<(String, i64, i64, u32)> = kinds
        .iter()
        .map(|k| {
            let (model, w, l, m, _) = kind_key(k);
            (model, w, l, m)
        })
        .collect();
    wlm.dedup();
    let mut wl: Vec<(String, i64, i64)> =
        wlm.iter().map(|(a, w, l, _)| (a.clone(), *w, *l)).collect();
    wl.dedup();
    print!(
        "Distinct devices of {} hd cells and their hdll twins ({}), run folder {}\n\
         hd netlist {}\nhdll netlist {}\n\n{}\n{} devices as placed, by (model, W, L, m, sa, sb, sd); \
         {} by (model, W, L, m); {} by (model, W, L).\n\
         Written: {} and {}\n",
        pairs,
        cells.display(),
        runner.run_dir.display(),
        kit.hd_netlist.display(),
        kit.hdll_netlist.display(),
        to_table(&kinds),
        kinds.len(),
        wlm.len(),
        wl.len(),
        in_run.display(),
        work.join("devices.tsv").display()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tmp(name: &str, text: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("savt-devices-unit-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join(name);
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn cell_list_lines_and_errors() {
        let p = tmp(
            "ok.txt",
            "# c\n\nsky130_fd_sc_hd__nand3_1  sky130_fd_sc_hdll__nand3_1 # twin\n",
        );
        assert_eq!(
            read_cell_list(&p).unwrap(),
            vec![(
                "sky130_fd_sc_hd__nand3_1".to_string(),
                "sky130_fd_sc_hdll__nand3_1".to_string()
            )]
        );
        let p = tmp("bad.txt", "# c\nsky130_fd_sc_hd__nand3_1\n");
        let e = read_cell_list(&p).unwrap_err().0;
        assert!(
            e.ends_with(
                "bad.txt:2: expected two cell names (hd cell, then its hdll twin), found 1"
            ),
            "{e}"
        );
        let p = tmp(
            "swap.txt",
            "sky130_fd_sc_hdll__nand3_1 sky130_fd_sc_hd__nand3_1\n",
        );
        assert!(
            read_cell_list(&p)
                .unwrap_err()
                .0
                .contains("swap.txt:1: 'sky130_fd_sc_hdll__nand3_1' is not an hd cell")
        );
        let p = tmp(
            "hd-in-hdll.txt",
            "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand3_1\n",
        );
        let e = read_cell_list(&p).unwrap_err().0;
        assert!(
            e.contains("hd-in-hdll.txt:1: 'sky130_fd_sc_hd__nand3_1' is not an hdll cell name")
                && e.contains("an hd cell name in the hdll column"),
            "{e}"
        );
        let p = tmp(
            "twice.txt",
            "sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hdll__nand3_1\n\
             sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hdll__nand3_1\n",
        );
        let e = read_cell_list(&p).unwrap_err().0;
        assert!(e.ends_with("twice.txt:2: sky130_fd_sc_hdll__nand3_1 is listed twice (line 1 too)"), "{e}");
        let twin = |hd: &str, hdll: &str| ListLine { hd: hd.into(), hdll: hdll.into(), line: 4 };
        let e = check_twin(
            &twin("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hdll__a21oi_2"),
            Path::new("l.txt"),
        )
        .unwrap_err()
        .0;
        assert!(
            e.starts_with("l.txt:4: sky130_fd_sc_hdll__a21oi_2 is not the twin of sky130_fd_sc_hd__nand3_1 (its twin is sky130_fd_sc_hdll__nand3_1"),
            "{e}"
        );
        assert!(check_twin(&twin("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hdll__xor2_1"), Path::new("l")).is_ok());
        let p = tmp("empty.txt", "# nothing\n");
        assert!(
            read_cell_list(&p)
                .unwrap_err()
                .0
                .ends_with("empty.txt: lists no cells")
        );
        let _ = std::fs::remove_dir_all(p.parent().unwrap());
    }

    fn kind(model: &str, w: f64, l: f64, m: u32) -> DeviceKind {
        DeviceKind {
            model: format!("sky130_fd_pr__{model}"),
            w,
            l,
            m,
            sa: None,
            sb: None,
            sd: None,
            hd_cells: vec![],
            hdll_cells: vec![],
        }
    }

    #[test]
    fn label_and_polarity() {
        let k = kind("nfet_01v8", 0.65, 0.15, 1);
        assert_eq!(k.label(), "nfet_01v8 0.65/0.15");
        assert!(!k.is_pfet());
        let p = kind("pfet_01v8_hvt", 1.0, 0.18, 2);
        assert_eq!(p.label(), "pfet_01v8_hvt 1/0.18 m=2");
        assert!(p.is_pfet());
        let placed = DeviceKind {
            sa: Some(0.265),
            sb: Some(0.265),
            sd: Some(0.28),
            ..p
        };
        assert_eq!(
            placed.label(),
            "pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28"
        );
        // Only the distances given are named.
        let only_sd = DeviceKind {
            sd: Some(0.28),
            ..kind("nfet_01v8", 0.65, 0.15, 1)
        };
        assert_eq!(only_sd.label(), "nfet_01v8 0.65/0.15 sd=0.28");
        assert_eq!(um_or_dash(None), "-");
        assert_eq!(um_or_dash(Some(0.265)), "0.265");
    }

    type Dev<'a> = (&'a str, f64, f64, u32, &'a [(&'a str, &'a str)]);

    fn cell(name: &str, devs: &[Dev]) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: vec![],
            devices: devs
                .iter()
                .enumerate()
                .map(|(i, (m, w, l, mm, params))| crate::netlist::Device {
                    name: format!("X{i}"),
                    drain: "d".into(),
                    gate: "g".into(),
                    source: "s".into(),
                    bulk: "b".into(),
                    model: format!("sky130_fd_pr__{m}"),
                    w: *w,
                    l: *l,
                    m: *mm,
                    params: params
                        .iter()
                        .map(|(k, v)| (k.to_string(), v.to_string()))
                        .collect(),
                    line: i + 1,
                })
                .collect(),
            others: vec![],
            file: "case".into(),
            line: 1,
        }
    }

    const HDLL: &[(&str, &str)] = &[("sa", "0.265"), ("sb", "0.265"), ("sd", "0.28")];

    #[test]
    fn merge_sorts_and_names_cells_in_either_input_order() {
        // Unequal sizes given in both orders: the rows come out smallest first either way,
        // and the cells of each row follow the order of the input.
        let a = cell(
            "sky130_fd_sc_hd__a",
            &[
                ("nfet_01v8", 0.65, 0.15, 1, &[]),
                ("pfet_01v8_hvt", 1.0, 0.15, 1, &[]),
            ],
        );
        let b = cell(
            "sky130_fd_sc_hd__b",
            &[
                ("nfet_01v8", 0.42, 0.15, 1, &[]),
                ("nfet_01v8", 0.65, 0.15, 1, &[]),
            ],
        );
        let t = cell(
            "sky130_fd_sc_hdll__a",
            &[
                ("pfet_01v8_hvt", 1.0, 0.18, 2, &[]),
                ("pfet_01v8_hvt", 1.0, 0.18, 1, &[]),
            ],
        );
        let one = merge(&[(&a, true), (&b, true), (&t, false)]).unwrap();
        let two = merge(&[(&t, false), (&b, true), (&a, true)]).unwrap();
        let labels = |k: &[DeviceKind]| k.iter().map(DeviceKind::label).collect::<Vec<_>>();
        let want = [
            "nfet_01v8 0.42/0.15",
            "nfet_01v8 0.65/0.15",
            "pfet_01v8_hvt 1/0.15",
            "pfet_01v8_hvt 1/0.18",
            "pfet_01v8_hvt 1/0.18 m=2",
        ];
        assert_eq!(labels(&one), want);
        assert_eq!(labels(&two), want);
        assert_eq!(
            one[1].hd_cells,
            ["sky130_fd_sc_hd__a", "sky130_fd_sc_hd__b"]
        );
        assert_eq!(
            two[1].hd_cells,
            ["sky130_fd_sc_hd__b", "sky130_fd_sc_hd__a"]
        );
        assert_eq!(one[4].hdll_cells, ["sky130_fd_sc_hdll__a"]);
        assert!(one[4].hd_cells.is_empty());
        // Sizes that differ only by float noise below 1e-6 um merge.
        let c = cell(
            "sky130_fd_sc_hd__c",
            &[("nfet_01v8", 0.65 + 1e-12, 0.15, 1, &[])],
        );
        assert_eq!(merge(&[(&a, true), (&c, true)]).unwrap().len(), 2);
    }

    #[test]
    fn devices_as_placed_are_apart_from_the_same_size_without_distances() {
        // The hd form (no sa/sb/sd) and the hdll form of one (model, W, L, m) are two rows,
        // the hd form first, in either input order; unequal distances are two rows too,
        // smaller first in either order.
        let hd = cell("sky130_fd_sc_hd__a", &[("nfet_01v8", 0.65, 0.15, 1, &[])]);
        let hdll = cell(
            "sky130_fd_sc_hdll__a",
            &[("nfet_01v8", 0.65, 0.15, 1, HDLL)],
        );
        let far = cell(
            "sky130_fd_sc_hdll__b",
            &[(
                "nfet_01v8",
                0.65,
                0.15,
                1,
                &[("sa", "0.5"), ("sb", "0.265"), ("sd", "0.28")],
            )],
        );
        let want = [
            ("nfet_01v8 0.65/0.15", "sky130_fd_sc_hd__a"),
            (
                "nfet_01v8 0.65/0.15 sa=0.265 sb=0.265 sd=0.28",
                "sky130_fd_sc_hdll__a",
            ),
            (
                "nfet_01v8 0.65/0.15 sa=0.5 sb=0.265 sd=0.28",
                "sky130_fd_sc_hdll__b",
            ),
        ];
        for order in [
            vec![(&hd, true), (&hdll, false), (&far, false)],
            vec![(&far, false), (&hdll, false), (&hd, true)],
        ] {
            let k = merge(&order).unwrap();
            let got: Vec<(String, String)> = k
                .iter()
                .map(|k| {
                    let cell = k.hd_cells.iter().chain(&k.hdll_cells).next().unwrap();
                    (k.label(), cell.clone())
                })
                .collect();
            let want: Vec<(String, String)> = want
                .iter()
                .map(|(a, b)| (a.to_string(), b.to_string()))
                .collect();
            assert_eq!(got, want);
            assert_eq!((k[0].sa, k[0].sb, k[0].sd), (None, None, None));
            assert_eq!(
                (k[1].sa, k[1].sb, k[1].sd),
                (Some(0.265), Some(0.265), Some(0.28))
            );
        }
        // The TSV writes each distance, "-" where none is given.
        let tsv = to_tsv(&merge(&[(&hd, true), (&hdll, false)]).unwrap());
        let lines: Vec<&str> = tsv.lines().collect();
        assert_eq!(lines[0], TSV_HEADER);
        assert_eq!(
            lines[1],
            "sky130_fd_pr__nfet_01v8\t0.65\t0.15\t1\t-\t-\t-\tn\ta\t-"
        );
        assert_eq!(
            lines[2],
            "sky130_fd_pr__nfet_01v8\t0.65\t0.15\t1\t0.265\t0.265\t0.28\tn\t-\ta"
        );
        // Distances that differ only by float noise below 1e-6 um merge.
        let noisy = cell(
            "sky130_fd_sc_hdll__c",
            &[(
                "nfet_01v8",
                0.65,
                0.15,
                1,
                &[("sa", "0.2650000000001"), ("sb", "0.265"), ("sd", "0.28")],
            )],
        );
        assert_eq!(merge(&[(&hdll, false), (&noisy, false)]).unwrap().len(), 1);
    }

    #[test]
    fn other_instance_parameters_and_bad_distances_are_errors() {
        for (params, what) in [
            (&[("sa", "0.265"), ("nf", "2")][..], "carries nf=2"),
            (&[("ad", "0.1")][..], "carries ad=0.1"),
            (&[("sa", "x")][..], "sa=x is not a number"),
            (&[("sd", "-0.28")][..], "sd=-0.28 is not a distance"),
            (&[("sb", "inf")][..], "sb=inf is not a distance"),
        ] {
            let c = cell(
                "sky130_fd_sc_hdll__a",
                &[
                    ("nfet_01v8", 0.65, 0.15, 1, HDLL),
                    ("nfet_01v8", 0.65, 0.15, 1, params),
                ],
            );
            let e = merge(&[(&c, false)]).unwrap_err().0;
            assert!(
                e.starts_with("case:2: X1 of cell sky130_fd_sc_hdll__a") && e.contains(what),
                "{e}"
            );
        }
        // A distance of 0 (BSIM4's "not given") is a distance.
        let z = cell(
            "sky130_fd_sc_hdll__a",
            &[("nfet_01v8", 0.65, 0.15, 1, &[("sa", "0")])],
        );
        assert_eq!(merge(&[(&z, false)]).unwrap()[0].sa, Some(0.0));
    }
}
