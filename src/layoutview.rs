//! A cell's area from the kit's layout view (the specification, section 4.5): the hd cells'
//! Magic views, `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`.
//!
//! A view gives its placement box as the property `string FIXED_BBOX x0 y0 x1 y1` (the
//! cell's abutment box, the one a placer uses; the drawn layers reach beyond it: the nwell of
//! nand3_1 runs from -38 to 406 across a box of 0 to 368). Its coordinates are Magic's
//! internal units: `magscale N D` in the view makes one unit N/D lambda (1/1 when the view
//! has no `magscale` line), and the view's technology (`tech <name>`, the file
//! `libs.tech/magic/<name>.tech`) gives lambda as the `scalefactor` of its first `cifoutput`
//! style (`scalefactor 10 nanometers`: one lambda is 10 nm). The area is the box's width
//! times its height in square microns, the unit of the kit's Liberty `area`.
//!
//! Anything the reader does not find, or finds twice, stops with the file and line.
use crate::bail;
use crate::error::{read_text, Result};
use std::path::{Path, PathBuf};

/// What a Magic view says of its size.
#[derive(Debug, Clone, PartialEq)]
pub struct MagView {
    /// The technology the view names.
    pub tech: String,
    /// `magscale N D`: one internal unit is N/D lambda.
    pub magscale: (f64, f64),
    /// `FIXED_BBOX x0 y0 x1 y1` in internal units.
    pub bbox: [f64; 4],
}

/// Reads the technology, scale and fixed box of a Magic view; `origin` names it in errors.
pub fn parse_mag(text: &str, origin: &str) -> Result<MagView> {
    let mut tech: Option<String> = None;
    let mut magscale: Option<(f64, f64)> = None;
    let mut bbox: Option<[f64; 4]> = None;
    let mut section = String::new();
    let mut first = true;
    for (k, raw) in text.lines().enumerate() {
        let n = k + 1;
        let w: Vec<&str> = raw.split_whitespace().collect();
        if w.is_empty() {
            continue;
        }
        if first {
            if w[0] != "magic" {
                bail!("{origin}:{n}: not a Magic view (first line is not 'magic')");
            }
            first = false;
            continue;
        }
        let num = |s: &str, what: &str| -> Result<f64> {
            s.parse::<f64>().map_err(|_| crate::error::Error(format!("{origin}:{n}: {what}: '{s}' is not a number")))
        };
        if w[0] == "<<" {
            section = w.get(1).copied().unwrap_or("").to_string();
            continue;
        }
        match (section.as_str(), w[0]) {
            ("", "tech") => {
                if w.len() != 2 || tech.is_some() {
                    bail!("{origin}:{n}: expected one 'tech <name>' line");
                }
                tech = Some(w[1].to_string());
            }
            ("", "magscale") => {
                if w.len() != 3 || magscale.is_some() {
                    bail!("{origin}:{n}: expected one 'magscale N D' line");
                }
                let (a, b) = (num(w[1], "magscale")?, num(w[2], "magscale")?);
                if !(a > 0.0 && b > 0.0) {
                    bail!("{origin}:{n}: magscale {a} {b} is not positive");
                }
                magscale = Some((a, b));
            }
            ("properties", "string") if w.get(1) == Some(&"FIXED_BBOX") => {
                if w.len() != 6 || bbox.is_some() {
                    bail!("{origin}:{n}: expected one 'string FIXED_BBOX x0 y0 x1 y1'");
                }
                let mut b = [0.0; 4];
                for (i, s) in w[2..6].iter().enumerate() {
                    b[i] = num(s, "FIXED_BBOX")?;
                }
                if b[2] <= b[0] || b[3] <= b[1] {
                    bail!("{origin}:{n}: FIXED_BBOX {} {} {} {} is empty", b[0], b[1], b[2], b[3]);
                }
                bbox = Some(b);
            }
            _ => {}
        }
    }
    if first {
        bail!("{origin}: empty file");
    }
    let Some(tech) = tech else { bail!("{origin}: no 'tech' line") };
    let Some(bbox) = bbox else { bail!("{origin}: no FIXED_BBOX property (the cell's placement box)") };
    Ok(MagView { tech, magscale: magscale.unwrap_or((1.0, 1.0)), bbox })
}

/// Lambda in microns from a Magic technology file: the `scalefactor` of the first style of the
/// first `cifoutput` section, in nanometers (`scalefactor 10 nanometers`). A scalefactor in
/// another unit stops with the file and line.
pub fn parse_lambda(text: &str, origin: &str) -> Result<f64> {
    let mut in_cif = false;
    let mut in_style = false;
    for (k, raw) in text.lines().enumerate() {
        let n = k + 1;
        let line = raw.split('#').next().unwrap_or("");
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.is_empty() {
            continue;
        }
        if !in_cif {
            in_cif = w[0] == "cifoutput";
            continue;
        }
        match w[0] {
            "end" => break,
            "style" => {
                if in_style {
                    break;
                }
                in_style = true;
            }
            "scalefactor" if in_style => {
                let s = w.get(1).and_then(|x| x.parse::<f64>().ok()).filter(|x| *x > 0.0);
                return match (s, w.get(2).copied()) {
                    (Some(s), Some("nanometers")) => Ok(s * 1e-3),
                    _ => bail!("{origin}:{n}: scalefactor '{}' is not '<number> nanometers'", w[1..].join(" ")),
                };
            }
            _ => {}
        }
    }
    bail!("{origin}: no scalefactor in the first style of a cifoutput section")
}

/// The technology file a view names: `<magic folder>/<tech>.tech`.
pub fn tech_file(magic_dir: &Path, tech: &str) -> PathBuf {
    magic_dir.join(format!("{tech}.tech"))
}

/// The area (square microns) of the view `mag`, its technology looked up in `magic_dir`.
pub fn area(mag: &Path, magic_dir: &Path) -> Result<f64> {
    let view = parse_mag(&read_text(mag)?, &mag.display().to_string())?;
    let tech = tech_file(magic_dir, &view.tech);
    let lambda = parse_lambda(&read_text(&tech)?, &tech.display().to_string())?;
    Ok(view_area(&view, lambda))
}

/// Width times height of the fixed box, in square microns, with lambda in microns.
pub fn view_area(v: &MagView, lambda_um: f64) -> f64 {
    let unit = lambda_um * v.magscale.0 / v.magscale.1;
    (v.bbox[2] - v.bbox[0]) * unit * (v.bbox[3] - v.bbox[1]) * unit
}

#[cfg(test)]
mod tests {
    use super::*;

    const VIEW: &str = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< nwell >>\nrect -38 261 406 582\n\
                        << properties >>\nstring FIXED_BBOX 0 0 368 544\nstring LEFsite unithd\n<< end >>\n";
    const TECH: &str = "tech\n format 35\n sky130A\nend\n\n# a comment\ncifoutput\nstyle gdsii\n \
                        scalefactor 10  nanometers\n options x\nstyle drc\n scalefactor 5 nanometers\nend\n";

    #[test]
    fn reads_box_scale_and_tech() {
        let v = parse_mag(VIEW, "v.mag").unwrap();
        assert_eq!(v, MagView { tech: "sky130A".into(), magscale: (1.0, 2.0), bbox: [0.0, 0.0, 368.0, 544.0] });
        let l = parse_lambda(TECH, "t.tech").unwrap();
        assert_eq!(l, 0.01);
        // 368 * 0.005 um by 544 * 0.005 um = 1.84 um by 2.72 um.
        assert!((view_area(&v, l) - 1.84 * 2.72).abs() < 1e-12);
        // Without magscale one unit is one lambda.
        let v1 = parse_mag(&VIEW.replace("magscale 1 2\n", ""), "v.mag").unwrap();
        assert_eq!(v1.magscale, (1.0, 1.0));
        assert!((view_area(&v1, l) - 3.68 * 5.44).abs() < 1e-12);
    }

    #[test]
    fn missing_or_garbled_view_names_file_and_line() {
        let e = parse_mag(&VIEW.replace("string FIXED_BBOX 0 0 368 544\n", ""), "v.mag").unwrap_err();
        assert!(e.0.contains("v.mag") && e.0.contains("FIXED_BBOX"), "{}", e.0);
        let e = parse_mag(&VIEW.replace("368 544", "368 5x4"), "v.mag").unwrap_err();
        assert!(e.0.starts_with("v.mag:8:"), "{}", e.0);
        let e = parse_mag(&VIEW.replace("0 0 368", "0 0 -1"), "v.mag").unwrap_err();
        assert!(e.0.starts_with("v.mag:8:") && e.0.contains("empty"), "{}", e.0);
        let e = parse_mag(&VIEW.replace("magscale 1 2", "magscale 1"), "v.mag").unwrap_err();
        assert!(e.0.starts_with("v.mag:3:"), "{}", e.0);
        let e = parse_mag(&VIEW.replace("tech sky130A\n", ""), "v.mag").unwrap_err();
        assert!(e.0.contains("no 'tech'"), "{}", e.0);
        let e = parse_mag(&VIEW.replacen("magic", "magik", 1), "v.mag").unwrap_err();
        assert!(e.0.starts_with("v.mag:1:"), "{}", e.0);
        assert!(parse_mag("", "v.mag").is_err());
        let twice = VIEW.replace("string LEFsite", "string FIXED_BBOX 0 0 1 1\nstring LEFsite");
        assert!(parse_mag(&twice, "v.mag").unwrap_err().0.starts_with("v.mag:9:"));
    }

    #[test]
    fn lambda_needs_nanometers_in_the_first_style() {
        let e = parse_lambda(&TECH.replace("10  nanometers", "10"), "t.tech").unwrap_err();
        assert!(e.0.starts_with("t.tech:9:"), "{}", e.0);
        let e = parse_lambda(&TECH.replace("cifoutput", "cifinput"), "t.tech").unwrap_err();
        assert!(e.0.contains("no scalefactor"), "{}", e.0);
        // The first style's, not a later one's.
        let e = parse_lambda(&TECH.replace(" scalefactor 10  nanometers\n", ""), "t.tech").unwrap_err();
        assert!(e.0.contains("no scalefactor"), "{}", e.0);
    }

    #[test]
    fn kit_nand3_1_view_gives_its_box() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set: the kit is needed");
        let kit = PathBuf::from(root).join("sky130A");
        let a = area(
            &kit.join("libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand3_1.mag"),
            &kit.join("libs.tech/magic"),
        )
        .unwrap();
        // The view's box 0 0 368 544 at 0.005 um a unit, read above by the parser under test;
        // the kit's own LEF gives SIZE 1.840 BY 2.720 for the cell (an independent reading
        // of another view is in checks/test_cell_limits.py).
        assert!((a - 5.0048).abs() < 1e-9, "{a}");
    }
}
