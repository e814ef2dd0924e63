//! The header of a kit Liberty file: units, thresholds, limits and nominal values. Imports
//! `read`.
//!
//! **Header.** `Header::from_library` takes, from the library group, the units, the
//! thresholds, the slew derate, the `default_*` limits, the nominal values, the operating
//! conditions' process and tree type, and the voltage map; `write::write_library` writes them
//! back with the corner's temperature and supply in `nom_*`, `operating_conditions` and the
//! library name. `Header::read_spec` (what `savt hot` reads the kit's header with) first
//! refuses a header whose units or thresholds are not those of the specification, section 4.2
//! (`check_spec_header`), naming the file, the line, the value found and the one required.
use crate::bail;
use crate::error::{Error, Result};
use crate::liberty::read::{body, complex, group_args, groups, number, read_library, simple, Stmt};
use std::path::{Path, PathBuf};

/// Delay and slew thresholds as fractions of the supply (the header's `*_pct_*` / 100) and
/// the slew derate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    /// `slew_derate_from_library`: a transition value times this is the time between the slew
    /// thresholds.
    pub slew_derate: f64,
}

/// The header values savt takes from the kit's Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// The file it was read from (written in the output by its file name only).
    pub source: PathBuf,
    pub delay_model: String,
    /// `time_unit`, `voltage_unit`, `current_unit`, `pulling_resistance_unit`,
    /// `leakage_power_unit`, in file order, as written (`"1ns"`).
    pub units: Vec<(String, String)>,
    /// `capacitive_load_unit (1.0, "pf")`.
    pub cap_unit: (f64, String),
    /// Every `default_*` simple attribute but `default_operating_conditions`, in file order.
    pub defaults: Vec<(String, String, bool)>,
    pub thresholds: Thresholds,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    /// The operating conditions' process and tree type.
    pub process: f64,
    pub tree_type: String,
    /// `voltage_map (name, value)`, in file order.
    pub voltage_map: Vec<(String, f64)>,
}

const UNITS: [&str; 5] =
    ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"];

/// The units the specification, section 4.2, fixes: attribute, required value, and the base
/// unit `unit_scale` reads it with.
pub const SPEC_UNITS: [(&str, &str, &str); 5] = [
    ("time_unit", "1ns", "s"),
    ("voltage_unit", "1V", "v"),
    ("current_unit", "1mA", "a"),
    ("pulling_resistance_unit", "1kohm", "ohm"),
    ("leakage_power_unit", "1nW", "w"),
];

/// The capacitance unit the specification, section 4.2, fixes: `capacitive_load_unit (1, pf)`.
pub const SPEC_CAP_UNIT: (f64, &str) = (1.0, "pf");

/// The thresholds the specification, section 4.2, fixes (per cent of the supply): input and
/// output 50 %, slew 20-80 %.
pub const SPEC_THRESHOLDS: [(&str, f64); 8] = [
    ("input_threshold_pct_rise", 50.0),
    ("input_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0),
    ("output_threshold_pct_fall", 50.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_upper_threshold_pct_rise", 80.0),
    ("slew_upper_threshold_pct_fall", 80.0),
];

const SPEC_SAYS: &str = "the specification, section 4.2, fixes the header's units and thresholds, \
                         and a header that says otherwise is refused";

/// Refuses a library whose header's units or thresholds differ from the specification's
/// (section 4.2: time 1ns, voltage 1V, capacitance 1pf, current 1mA, pulling resistance
/// 1kohm, leakage power 1nW; input and output thresholds 50 %, slew 20-80 %). A unit is
/// compared by what it means (`unit_scale`), so `1000ps` is `1ns`; a threshold by its number.
/// The error names the file, the attribute's line, the value found and the one required. (A
/// kit Liberty whose time_unit said 1ps made savt run transients a thousand times too long
/// and write gigabytes of waveforms.)
pub fn check_spec_header(lib: &Stmt, path: &Path) -> Result<()> {
    let origin = path.display().to_string();
    let at = |name: &str| {
        body(lib).iter().find_map(|s| match s {
            Stmt::Simple { name: n, value, line, .. } if n == name => Some((value.as_str(), *line)),
            _ => None,
        })
    };
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs();
    for (name, want, base) in SPEC_UNITS {
        let Some((got, line)) = at(name) else {
            bail!("{origin}: the library header has no '{name}'; savt requires {name} : \"{want}\" ({SPEC_SAYS})");
        };
        let wanted = unit_scale(want, base)?;
        if !matches!(unit_scale(got, base), Ok(x) if same(x, wanted)) {
            bail!("{origin}:{line}: {name} is \"{got}\"; savt requires \"{want}\" ({SPEC_SAYS})");
        }
    }
    let Some(cap) = complex(lib, "capacitive_load_unit") else {
        bail!(
            "{origin}: the library header has no 'capacitive_load_unit'; savt requires capacitive_load_unit ({}, {}) ({SPEC_SAYS})",
            SPEC_CAP_UNIT.0,
            SPEC_CAP_UNIT.1
        );
    };
    let args = group_args(cap);
    let scale = match args {
        [n, u] => n
            .trim()
            .parse::<f64>()
            .ok()
            .and_then(|n| unit_scale(&format!("1{}", u.trim()), "f").ok().map(|s| n * s)),
        _ => None,
    };
    if !matches!(scale, Some(x) if same(x, 1e-12)) {
        bail!(
            "{origin}:{}: capacitive_load_unit is ({}); savt requires ({}, {}) ({SPEC_SAYS})",
            cap.line(),
            args.join(", "),
            SPEC_CAP_UNIT.0,
            SPEC_CAP_UNIT.1
        );
    }
    for (name, want) in SPEC_THRESHOLDS {
        let Some((got, line)) = at(name) else {
            bail!("{origin}: the library header has no '{name}'; savt requires {name} : {want} ({SPEC_SAYS})");
        };
        if !matches!(got.trim().parse::<f64>(), Ok(x) if same(x, want)) {
            bail!("{origin}:{line}: {name} is {got}; savt requires {want} ({SPEC_SAYS})");
        }
    }
    Ok(())
}

impl Header {
    /// Reads the header of a Liberty file as it is written (the writer's tests read a header
    /// whose thresholds differ from the specification's, to see them carried over).
    pub fn read(path: &Path) -> Result<Header> {
        let lib = read_library(path)?;
        Header::from_library(&lib, path)
    }

    /// Reads the header of the kit Liberty file savt writes its libraries with, refusing it
    /// unless its units and thresholds are those of the specification, section 4.2
    /// (`check_spec_header`). `savt hot` reads its header this way.
    pub fn read_spec(path: &Path) -> Result<Header> {
        let lib = read_library(path)?;
        check_spec_header(&lib, path)?;
        Header::from_library(&lib, path)
    }

    pub fn from_library(lib: &Stmt, path: &Path) -> Result<Header> {
        let origin = path.display().to_string();
        let at = |name: &str| -> Result<(&str, usize)> {
            body(lib)
                .iter()
                .find_map(|s| match s {
                    Stmt::Simple { name: n, value, line, .. } if n == name => Some((value.as_str(), *line)),
                    _ => None,
                })
                .ok_or_else(|| Error(format!("{origin}: header has no '{name}'")))
        };
        let num = |name: &str| -> Result<f64> {
            let (v, line) = at(name)?;
            number(v, &origin, line, name)
        };
        let delay_model = at("delay_model")?.0.to_string();
        if delay_model != "table_lookup" {
            bail!("{origin}: delay_model is '{delay_model}', savt writes only table_lookup");
        }
        let mut units = Vec::new();
        for u in UNITS {
            units.push((u.to_string(), at(u)?.0.to_string()));
        }
        let cap = complex(lib, "capacitive_load_unit")
            .ok_or_else(|| Error(format!("{origin}: header has no 'capacitive_load_unit'")))?;
        let cargs = group_args(cap);
        if cargs.len() != 2 {
            bail!("{origin}:{}: capacitive_load_unit needs two arguments", cap.line());
        }
        let cap_unit = (number(&cargs[0], &origin, cap.line(), "capacitive_load_unit")?, cargs[1].clone());
        // Attributes the file declares itself with `define(...)` are not Liberty's own
        // (the kit's `default_arc_mode`): they are not carried over.
        let defined: Vec<&str> = body(lib)
            .iter()
            .filter_map(|s| match s {
                Stmt::Complex { name, args, .. } if name == "define" => args.first().map(|a| a.trim()),
                _ => None,
            })
            .collect();
        let defaults = body(lib)
            .iter()
            .filter_map(|s| match s {
                Stmt::Simple { name, value, quoted, .. }
                    if name.starts_with("default_")
                        && !defined.contains(&name.as_str())
                        && name != "default_operating_conditions"
                        && name != "default_wire_load"
                        && name != "default_wire_load_mode" =>
                {
                    Some((name.clone(), value.clone(), *quoted))
                }
                _ => None,
            })
            .collect::<Vec<_>>();
        let pct = |name: &str| -> Result<f64> {
            let v = num(name)?;
            if !(0.0..=100.0).contains(&v) {
                bail!("{origin}: {name} = {v} is not a percentage");
            }
            Ok(v / 100.0)
        };
        let thresholds = Thresholds {
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            slew_derate: num("slew_derate_from_library")?,
        };
        if thresholds.slew_upper_rise <= thresholds.slew_lower_rise
            || thresholds.slew_upper_fall <= thresholds.slew_lower_fall
            || thresholds.slew_derate <= 0.0
        {
            bail!("{origin}: slew thresholds or derate make no sense");
        }
        let (oc_name, _) = at("default_operating_conditions")?;
        let oc = groups(lib, "operating_conditions")
            .find(|g| group_args(g).first().map(String::as_str) == Some(oc_name))
            .ok_or_else(|| Error(format!("{origin}: no operating_conditions (\"{oc_name}\")")))?;
        let oc_num = |name: &str| -> Result<f64> {
            let v = simple(oc, name)
                .ok_or_else(|| Error(format!("{origin}:{}: operating_conditions has no '{name}'", oc.line())))?;
            number(v, &origin, oc.line(), name)
        };
        let process = oc_num("process")?;
        let tree_type = simple(oc, "tree_type").unwrap_or("balanced_tree").to_string();
        let mut voltage_map = Vec::new();
        for s in body(lib) {
            if let Stmt::Complex { name, args, line } = s {
                if name == "voltage_map" {
                    if args.len() != 2 {
                        bail!("{origin}:{line}: voltage_map needs two arguments");
                    }
                    voltage_map.push((args[0].clone(), number(&args[1], &origin, *line, "voltage_map")?));
                }
            }
        }
        Ok(Header {
            source: path.to_path_buf(),
            delay_model,
            units,
            cap_unit,
            defaults,
            thresholds,
            nom_process: num("nom_process")?,
            nom_temperature: num("nom_temperature")?,
            nom_voltage: num("nom_voltage")?,
            process,
            tree_type,
            voltage_map,
        })
    }

    fn unit(&self, name: &str) -> &str {
        self.units.iter().find(|(n, _)| n == name).map_or("", |(_, v)| v.as_str())
    }

    /// Seconds per time unit (`"1ns"` -> 1e-9).
    pub fn time_scale(&self) -> Result<f64> {
        unit_scale(self.unit("time_unit"), "s")
    }

    /// Farads per capacitance unit (`(1.0, "pf")` -> 1e-12).
    pub fn cap_scale(&self) -> Result<f64> {
        Ok(self.cap_unit.0 * unit_scale(&format!("1{}", self.cap_unit.1), "f")?)
    }

    /// Volts per voltage unit.
    pub fn voltage_scale(&self) -> Result<f64> {
        unit_scale(self.unit("voltage_unit"), "v")
    }

    /// `default_max_transition` of the header, in time units: the max_transition every written
    /// pin carries (the specification, section 4.5).
    pub fn default_max_transition(&self) -> Result<f64> {
        let origin = self.source.display().to_string();
        let Some((_, v, _)) = self.defaults.iter().find(|d| d.0 == "default_max_transition") else {
            bail!("{origin}: header has no 'default_max_transition'");
        };
        let x = number(v, &origin, 0, "default_max_transition")
            .map_err(|_| Error(format!("{origin}: default_max_transition '{v}' is not a number")))?;
        if !(x > 0.0 && x.is_finite()) {
            bail!("{origin}: default_max_transition {x} is not a positive time");
        }
        Ok(x)
    }

    /// The voltage map's value for a name.
    pub fn voltage(&self, name: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(n, _)| n == name).map(|(_, v)| *v)
    }
}

/// Reads a unit such as `1ns`, `10ps`, `1pf`, `1V`: number, SI prefix, base letter.
pub fn unit_scale(u: &str, base: &str) -> Result<f64> {
    let l = u.trim().to_ascii_lowercase();
    let Some(stem) = l.strip_suffix(base) else { bail!("unit '{u}' does not end in '{base}'") };
    let split = stem.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(stem.len());
    let (n, p) = stem.split_at(split);
    let n: f64 = if n.is_empty() { 1.0 } else { n.parse().map_err(|_| Error(format!("unit '{u}': bad number")))? };
    let f = match p {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => bail!("unit '{u}': unknown prefix '{p}'"),
    };
    Ok(n * f)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::parse;

    #[test]
    fn units_scale() {
        assert_eq!(unit_scale("1ns", "s").unwrap(), 1e-9);
        assert_eq!(unit_scale("10ps", "s").unwrap(), 1e-11);
        assert_eq!(unit_scale("1pf", "f").unwrap(), 1e-12);
        assert_eq!(unit_scale("1V", "v").unwrap(), 1.0);
        assert!(unit_scale("1nx", "s").is_err());
        assert!(unit_scale("1qs", "s").is_err());
    }

    fn header_check(text: &str) -> Result<()> {
        let lib = parse(text, "h.lib")?.swap_remove(0);
        check_spec_header(&lib, Path::new("h.lib"))
    }

    const SPEC_HEADER: &str = "library (x) {\n\
        time_unit : \"1ns\";\n\
        voltage_unit : \"1V\";\n\
        leakage_power_unit : \"1nW\";\n\
        current_unit : \"1mA\";\n\
        pulling_resistance_unit : \"1kohm\";\n\
        capacitive_load_unit(1.0000000000, \"pf\");\n\
        input_threshold_pct_fall : 50.000000000;\n\
        input_threshold_pct_rise : 50.000000000;\n\
        output_threshold_pct_fall : 50.000000000;\n\
        output_threshold_pct_rise : 50.000000000;\n\
        slew_lower_threshold_pct_fall : 20.000000000;\n\
        slew_lower_threshold_pct_rise : 20.000000000;\n\
        slew_upper_threshold_pct_fall :  80.00000000;\n\
        slew_upper_threshold_pct_rise :  80.00000000;\n}\n";

    #[test]
    fn a_header_of_other_units_or_thresholds_is_refused_at_its_line() {
        header_check(SPEC_HEADER).unwrap();
        // The same unit written another way is the same unit.
        header_check(&SPEC_HEADER.replace("\"1ns\"", "\"1000ps\"")).unwrap();
        for (from, to, want) in [
            ("\"1ns\"", "\"1ps\"", "h.lib:2: time_unit is \"1ps\"; savt requires \"1ns\" (the specification, section 4.2"),
            ("\"1V\"", "\"1mV\"", "h.lib:3: voltage_unit is \"1mV\"; savt requires \"1V\""),
            ("\"1nW\"", "\"1uW\"", "h.lib:4: leakage_power_unit is \"1uW\"; savt requires \"1nW\""),
            ("\"1mA\"", "\"1uA\"", "h.lib:5: current_unit is \"1uA\"; savt requires \"1mA\""),
            ("\"1kohm\"", "\"1ohm\"", "h.lib:6: pulling_resistance_unit is \"1ohm\"; savt requires \"1kohm\""),
            ("(1.0000000000, \"pf\")", "(1.0000000000, \"ff\")", "h.lib:7: capacitive_load_unit is (1.0000000000, ff); savt requires (1, pf)"),
            ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 40", "h.lib:9: input_threshold_pct_rise is 40; savt requires 50"),
            ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 30", "h.lib:12: slew_lower_threshold_pct_fall is 30; savt requires 20"),
            ("slew_upper_threshold_pct_rise :  80.00000000", "slew_upper_threshold_pct_rise : 70", "h.lib:15: slew_upper_threshold_pct_rise is 70; savt requires 80"),
            ("time_unit : \"1ns\";", "", "h.lib: the library header has no 'time_unit'; savt requires time_unit : \"1ns\""),
            ("time_unit : \"1ns\";", "time_unit : \"1nV\";", "h.lib:2: time_unit is \"1nV\""),
        ] {
            let t = SPEC_HEADER.replacen(from, to, 1);
            assert_ne!(t, SPEC_HEADER, "{from}");
            let e = header_check(&t).expect_err(to).0;
            assert!(e.starts_with(want), "{e}");
        }
    }

    #[test]
    fn the_kit_header_and_the_test_inputs_are_read_as_they_must_be() {
        let here = Path::new(env!("CARGO_MANIFEST_DIR"));
        // The made-up library of the checks holds the specification's header.
        let lib = read_library(&here.join("tests/cases/madeup_nand3_1.lib")).unwrap();
        check_spec_header(&lib, Path::new("madeup")).unwrap();
        // The writer's test input has slew thresholds 30-70 % on the fall: read as written by
        // `Header::read`, refused by `Header::read_spec`.
        let p = here.join("tests/liberty/header_in.lib.in");
        assert_eq!(Header::read(&p).unwrap().thresholds.slew_lower_fall, 0.3);
        let e = Header::read_spec(&p).unwrap_err().0;
        assert!(e.contains("header_in.lib.in:45: slew_lower_threshold_pct_fall is 30.000000000; savt requires 20"), "{e}");
        let Some(root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let kit = std::path::PathBuf::from(root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib");
        Header::read_spec(&kit).unwrap();
    }
}
