//! `savt devices`: every distinct transistor of the listed hd cells and their hdll twins (the
//! specification, section 2.1).
//!
//! Devices are merged by (model, W, L, m): W and L in microns as the netlists give them (see
//! `netlist`), compared after rounding to 1e-6 um, m the instance multiplier. For each kind the
//! table names the hd cells and the hdll twins that hold at least one such device. Only the
//! netlists are read (no simulation).
use crate::bail;
use crate::error::{Result, read_text, write_atomic};
use crate::kit::Kit;
use crate::netlist::{self, Netlist, Subckt};
use crate::runs::Runner;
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
    /// hd cells holding this device, in list order.
    pub hd_cells: Vec<String>,
    /// hdll twins holding this device, in list order.
    pub hdll_cells: Vec<String>,
}

impl DeviceKind {
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }

    /// `nfet_01v8 0.65/0.15` (and ` m=2` when m is not 1).
    pub fn label(&self) -> String {
        let short = self
            .model
            .strip_prefix("sky130_fd_pr__")
            .unwrap_or(&self.model);
        let mut s = format!("{} {}/{}", short, self.w, self.l);
        if self.m != 1 {
            s.push_str(&format!(" m={}", self.m));
        }
        s
    }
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
            bail!(
                "{}:{}: '{}' is not an hdll cell name (sky130_fd_sc_hdll__...)",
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

/// Reads a cell list: lines `hd_cell hdll_cell`, `#` starts a comment. A line that is not
/// two such names is an error naming the file and line.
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

/// The key by which devices merge: sizes rounded to 1e-6 um.
fn key(model: &str, w: f64, l: f64, m: u32) -> (String, i64, i64, u32) {
    (
        model.to_string(),
        (w * 1e6).round() as i64,
        (l * 1e6).round() as i64,
        m,
    )
}

/// Every distinct (model, W, L, m) in the hd netlists of the listed cells and their hdll
/// twins, sorted by model, W, L, m.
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
    }
    Ok(merge(&cells))
}

/// Merges the devices of the given cells (each marked hd or not) into distinct kinds,
/// sorted by model, W, L, m; the cell names keep the order of `cells`.
pub fn merge(cells: &[(&Subckt, bool)]) -> Vec<DeviceKind> {
    let mut kinds: Vec<DeviceKind> = Vec::new();
    for (s, hd_side) in cells {
        for d in &s.devices {
            let k = key(&d.model, d.w, d.l, d.m);
            let i = match kinds.iter().position(|x| key(&x.model, x.w, x.l, x.m) == k) {
                Some(i) => i,
                None => {
                    kinds.push(DeviceKind {
                        model: d.model.clone(),
                        w: d.w,
                        l: d.l,
                        m: d.m,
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
    });
    kinds
}

/// Cell names without the library prefix, joined by commas ("-" when none).
fn short_list(cells: &[String]) -> String {
    if cells.is_empty() {
        return "-".to_string();
    }
    cells
        .iter()
        .map(|c| {
            c.strip_prefix("sky130_fd_sc_hdll__")
                .or_else(|| c.strip_prefix("sky130_fd_sc_hd__"))
                .unwrap_or(c)
        })
        .collect::<Vec<_>>()
        .join(",")
}

/// The TSV: a header line, then one line per kind. Columns: model w_um l_um m polarity
/// hd_cells hdll_cells (cells by their short names, comma-separated, "-" when none).
pub fn to_tsv(kinds: &[DeviceKind]) -> String {
    let mut s = String::from("model\tw_um\tl_um\tm\tpolarity\thd_cells\thdll_cells\n");
    for k in kinds {
        s.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            k.model,
            k.w,
            k.l,
            k.m,
            if k.is_pfet() { "p" } else { "n" },
            short_list(&k.hd_cells),
            short_list(&k.hdll_cells)
        ));
    }
    s
}

/// The readable table.
pub fn to_table(kinds: &[DeviceKind]) -> String {
    let rows: Vec<[String; 6]> = kinds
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
                short_list(&k.hd_cells),
                short_list(&k.hdll_cells),
            ]
        })
        .collect();
    let head = ["model", "W/um", "L/um", "m", "hd cells", "hdll twins"];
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
    let kinds = distinct(kit, cells)?;
    let tsv = to_tsv(&kinds);
    let in_run = runner.run_dir.join("devices.tsv");
    write_atomic(&in_run, &tsv)?;
    write_atomic(&work.join("devices.tsv"), &tsv)?;
    let (pairs, models_wl) = {
        let mut wl: Vec<(String, i64, i64)> = kinds
            .iter()
            .map(|k| {
                let (m, w, l, _) = key(&k.model, k.w, k.l, k.m);
                (m, w, l)
            })
            .collect();
        wl.dedup();
        (read_cell_list(cells)?.len(), wl.len())
    };
    print!(
        "Distinct devices of {} hd cells and their hdll twins ({}), run folder {}\n\
         hd netlist {}\nhdll netlist {}\n\n{}\n{} kinds by (model, W, L, m); {} by (model, W, L).\n\
         Written: {} and {}\n",
        pairs,
        cells.display(),
        runner.run_dir.display(),
        kit.hd_netlist.display(),
        kit.hdll_netlist.display(),
        to_table(&kinds),
        kinds.len(),
        models_wl,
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
        let p = tmp("empty.txt", "# nothing\n");
        assert!(
            read_cell_list(&p)
                .unwrap_err()
                .0
                .ends_with("empty.txt: lists no cells")
        );
        let _ = std::fs::remove_dir_all(p.parent().unwrap());
    }

    #[test]
    fn label_and_polarity() {
        let k = DeviceKind {
            model: "sky130_fd_pr__nfet_01v8".into(),
            w: 0.65,
            l: 0.15,
            m: 1,
            hd_cells: vec![],
            hdll_cells: vec![],
        };
        assert_eq!(k.label(), "nfet_01v8 0.65/0.15");
        assert!(!k.is_pfet());
        let p = DeviceKind {
            model: "sky130_fd_pr__pfet_01v8_hvt".into(),
            w: 1.0,
            l: 0.18,
            m: 2,
            ..k
        };
        assert_eq!(p.label(), "pfet_01v8_hvt 1/0.18 m=2");
        assert!(p.is_pfet());
    }

    fn cell(name: &str, devs: &[(&str, f64, f64, u32)]) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: vec![],
            devices: devs
                .iter()
                .enumerate()
                .map(|(i, (m, w, l, mm))| crate::netlist::Device {
                    name: format!("X{i}"),
                    drain: "d".into(),
                    gate: "g".into(),
                    source: "s".into(),
                    bulk: "b".into(),
                    model: format!("sky130_fd_pr__{m}"),
                    w: *w,
                    l: *l,
                    m: *mm,
                    params: vec![],
                    line: i + 1,
                })
                .collect(),
            others: vec![],
            file: "case".into(),
            line: 1,
        }
    }

    #[test]
    fn merge_sorts_and_names_cells_in_either_input_order() {
        // Unequal sizes given in both orders: the rows come out smallest first either way,
        // and the cells of each row follow the order of the input.
        let a = cell(
            "sky130_fd_sc_hd__a",
            &[
                ("nfet_01v8", 0.65, 0.15, 1),
                ("pfet_01v8_hvt", 1.0, 0.15, 1),
            ],
        );
        let b = cell(
            "sky130_fd_sc_hd__b",
            &[("nfet_01v8", 0.42, 0.15, 1), ("nfet_01v8", 0.65, 0.15, 1)],
        );
        let t = cell(
            "sky130_fd_sc_hdll__a",
            &[
                ("pfet_01v8_hvt", 1.0, 0.18, 2),
                ("pfet_01v8_hvt", 1.0, 0.18, 1),
            ],
        );
        let one = merge(&[(&a, true), (&b, true), (&t, false)]);
        let two = merge(&[(&t, false), (&b, true), (&a, true)]);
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
            &[("nfet_01v8", 0.65 + 1e-12, 0.15, 1)],
        );
        assert_eq!(merge(&[(&a, true), (&c, true)]).len(), 2);
    }
}
