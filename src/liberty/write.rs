//! The writer of savt's own Liberty: the written model (`CornerOut`, `Cell`, its pins and
//! `Table`s) and `write_library`. It imports `header` (the `Header` it writes back), never the
//! reader.
//!
//! **Writer.** One library: the header, one `lu_table_template` per table size with a
//! placeholder axis `1, 2, ..., n` that differs from every real axis (OpenSTA uses the
//! template's axis, silently, for a table that lacks `index_1`; a placeholder makes that fault
//! show), and the cells with full pin groups (section 4.5). Each table carries its own
//! `index_1` (input_net_transition) and `index_2` (total_output_net_capacitance).
use crate::bail;
use crate::error::Result;
use crate::liberty::header::Header;
use std::fmt::Write as _;

/// A corner as written: the name its operating conditions carry (`tt_150C_1v80`).
#[derive(Debug, Clone, PartialEq)]
pub struct CornerOut {
    pub name: String,
    pub temperature: f64,
    pub voltage: f64,
}

/// One table, values in Liberty units, `values[i][j]` at `index_1[i]`, `index_2[j]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub kind: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub tables: Vec<Table>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// `three_state` (when the output is in high impedance), where the cell has one.
    pub three_state: Option<String>,
    /// The output pin's own capacitance, rise and fall (Liberty units), where savt measures one
    /// (the specification, section 4.4): written as `capacitance` (their mean),
    /// `rise_capacitance` and `fall_capacitance`.
    pub capacitance: Option<(f64, f64)>,
    pub max_transition: f64,
    pub max_capacitance: f64,
    pub timings: Vec<Timing>,
}

/// A supply pin: name and Liberty `pg_type`.
#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Said in a comment at the top of the cell group (run, corner, netlist).
    pub note: String,
    /// Area in square microns (from the kit's layout view).
    pub area: f64,
    /// `cell_footprint` (`cells::limits::cell_footprint()`).
    pub footprint: String,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

/// A number as the kit writes them: ten decimals.
pub fn fmt(x: f64) -> String {
    let s = format!("{x:.10}");
    if s == "-0.0000000000" { "0.0000000000".into() } else { s }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|x| fmt(*x)).collect::<Vec<_>>().join(", ")
}

/// Table template name for a size.
pub fn template_name(n1: usize, n2: usize) -> String {
    format!("savt_del_{n1}x{n2}")
}

/// The library's name for a corner (`savt_hd__tt_150C_1v80`).
pub fn library_name(prefix: &str, corner: &str) -> String {
    format!("{prefix}__{corner}")
}

/// Writes a whole library holding `cells`.
pub fn write_library(lib_name: &str, h: &Header, corner: &CornerOut, cells: &[Cell]) -> Result<String> {
    let mut o = String::new();
    let source = h.source.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let w = &mut o;
    let _ = writeln!(w, "library (\"{lib_name}\") {{");
    let _ = writeln!(w, "    /* Written by savt. Units, thresholds, slew derate, default limits and nominal");
    let _ = writeln!(w, "       process are those of the header of {source}; temperature and supply are the");
    let _ = writeln!(w, "       corner's. */");
    let _ = writeln!(w, "    technology (\"cmos\");");
    let _ = writeln!(w, "    delay_model : \"{}\";", h.delay_model);
    for (n, v) in &h.units {
        let _ = writeln!(w, "    {n} : \"{v}\";");
    }
    let _ = writeln!(w, "    capacitive_load_unit ({}, \"{}\");", fmt(h.cap_unit.0), h.cap_unit.1);
    for (n, v, q) in &h.defaults {
        if *q {
            let _ = writeln!(w, "    {n} : \"{v}\";");
        } else {
            let _ = writeln!(w, "    {n} : {v};");
        }
    }
    let t = &h.thresholds;
    for (n, v) in [
        ("input_threshold_pct_rise", t.input_rise),
        ("input_threshold_pct_fall", t.input_fall),
        ("output_threshold_pct_rise", t.output_rise),
        ("output_threshold_pct_fall", t.output_fall),
        ("slew_lower_threshold_pct_rise", t.slew_lower_rise),
        ("slew_upper_threshold_pct_rise", t.slew_upper_rise),
        ("slew_lower_threshold_pct_fall", t.slew_lower_fall),
        ("slew_upper_threshold_pct_fall", t.slew_upper_fall),
    ] {
        let _ = writeln!(w, "    {n} : {};", fmt(v * 100.0));
    }
    let _ = writeln!(w, "    slew_derate_from_library : {};", fmt(t.slew_derate));
    let _ = writeln!(w, "    nom_process : {};", fmt(h.nom_process));
    let _ = writeln!(w, "    nom_temperature : {};", fmt(corner.temperature));
    let _ = writeln!(w, "    nom_voltage : {};", fmt(corner.voltage));
    let _ = writeln!(w, "    operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(w, "        process : {};", fmt(h.process));
    let _ = writeln!(w, "        temperature : {};", fmt(corner.temperature));
    let _ = writeln!(w, "        voltage : {};", fmt(corner.voltage));
    let _ = writeln!(w, "        tree_type : \"{}\";", h.tree_type);
    let _ = writeln!(w, "    }}");
    let _ = writeln!(w, "    default_operating_conditions : \"{}\";", corner.name);
    for (n, v) in &h.voltage_map {
        // Supply names at the kit's nominal supply take the corner's supply.
        let v = if (*v - h.nom_voltage).abs() < 1e-9 { corner.voltage } else { *v };
        let _ = writeln!(w, "    voltage_map (\"{n}\", {});", fmt(v));
    }
    // One template per table size used, with a placeholder axis.
    let mut sizes: Vec<(usize, usize)> = Vec::new();
    for c in cells {
        for p in &c.outputs {
            for tm in &p.timings {
                for tb in &tm.tables {
                    let s = (tb.index_1.len(), tb.index_2.len());
                    if !sizes.contains(&s) {
                        sizes.push(s);
                    }
                }
            }
        }
    }
    sizes.sort();
    for (n1, n2) in sizes {
        let ph = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        let _ = writeln!(w, "    lu_table_template (\"{}\") {{", template_name(n1, n2));
        let _ = writeln!(w, "        variable_1 : \"input_net_transition\";");
        let _ = writeln!(w, "        variable_2 : \"total_output_net_capacitance\";");
        let _ = writeln!(w, "        index_1 (\"{}\");", ph(n1));
        let _ = writeln!(w, "        index_2 (\"{}\");", ph(n2));
        let _ = writeln!(w, "    }}");
    }
    for c in cells {
        write_cell(w, c, h)?;
    }
    let _ = writeln!(w, "}}");
    Ok(o)
}

fn write_cell(w: &mut String, c: &Cell, h: &Header) -> Result<()> {
    let power = c.pg_pins.iter().find(|p| p.pg_type == "primary_power").map(|p| p.name.clone());
    let ground = c.pg_pins.iter().find(|p| p.pg_type == "primary_ground").map(|p| p.name.clone());
    let (Some(power), Some(ground)) = (power, ground) else {
        bail!("cell {}: needs a primary_power and a primary_ground pg_pin", c.name);
    };
    let nwell = c.pg_pins.iter().find(|p| p.pg_type == "nwell").map(|p| p.name.clone());
    let pwell = c.pg_pins.iter().find(|p| p.pg_type == "pwell").map(|p| p.name.clone());
    let _ = writeln!(w, "    cell (\"{}\") {{", c.name);
    for line in c.note.lines() {
        let _ = writeln!(w, "        /* {} */", line.replace("*/", "* /"));
    }
    if !(c.area > 0.0 && c.area.is_finite()) {
        bail!("cell {}: area {} is not a positive number", c.name, c.area);
    }
    if c.footprint.is_empty() || c.footprint.contains('"') {
        bail!("cell {}: cell_footprint '{}' cannot be written", c.name, c.footprint);
    }
    let _ = writeln!(w, "        area : {};", fmt(c.area));
    let _ = writeln!(w, "        cell_footprint : \"{}\";", c.footprint);
    for p in &c.pg_pins {
        if h.voltage(&p.name).is_none() {
            bail!("cell {}: pg_pin {} has no voltage_map in the header", c.name, p.name);
        }
        let _ = writeln!(w, "        pg_pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            pg_type : \"{}\";", p.pg_type);
        let _ = writeln!(w, "            voltage_name : \"{}\";", p.name);
        match p.pg_type.as_str() {
            "primary_power" => {
                if let Some(n) = &nwell {
                    let _ = writeln!(w, "            related_bias_pin : \"{n}\";");
                }
            }
            "primary_ground" => {
                if let Some(n) = &pwell {
                    let _ = writeln!(w, "            related_bias_pin : \"{n}\";");
                }
            }
            _ => {
                let _ = writeln!(w, "            physical_connection : \"device_layer\";");
            }
        }
        let _ = writeln!(w, "        }}");
    }
    for p in &c.inputs {
        let _ = writeln!(w, "        pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            direction : \"input\";");
        let cap = 0.5 * (p.rise_capacitance + p.fall_capacitance);
        let _ = writeln!(w, "            capacitance : {};", fmt(cap));
        let _ = writeln!(w, "            rise_capacitance : {};", fmt(p.rise_capacitance));
        let _ = writeln!(w, "            fall_capacitance : {};", fmt(p.fall_capacitance));
        let _ = writeln!(w, "            max_transition : {};", fmt(p.max_transition));
        let _ = writeln!(w, "            related_power_pin : \"{power}\";");
        let _ = writeln!(w, "            related_ground_pin : \"{ground}\";");
        let _ = writeln!(w, "        }}");
    }
    for p in &c.outputs {
        let _ = writeln!(w, "        pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            direction : \"output\";");
        if let Some((rise, fall)) = p.capacitance {
            if !(rise > 0.0 && fall > 0.0 && rise.is_finite() && fall.is_finite()) {
                bail!("cell {} pin {}: capacitance {rise} / {fall} is not a positive number", c.name, p.name);
            }
            let _ = writeln!(w, "            capacitance : {};", fmt(0.5 * (rise + fall)));
            let _ = writeln!(w, "            rise_capacitance : {};", fmt(rise));
            let _ = writeln!(w, "            fall_capacitance : {};", fmt(fall));
        }
        let _ = writeln!(w, "            function : \"{}\";", p.function);
        if let Some(ts) = &p.three_state {
            let _ = writeln!(w, "            three_state : \"{ts}\";");
        }
        let _ = writeln!(w, "            max_capacitance : {};", fmt(p.max_capacitance));
        let _ = writeln!(w, "            max_transition : {};", fmt(p.max_transition));
        let _ = writeln!(w, "            related_power_pin : \"{power}\";");
        let _ = writeln!(w, "            related_ground_pin : \"{ground}\";");
        for t in &p.timings {
            let _ = writeln!(w, "            timing () {{");
            let _ = writeln!(w, "                related_pin : \"{}\";", t.related_pin);
            let _ = writeln!(w, "                timing_sense : \"{}\";", t.timing_sense);
            let _ = writeln!(w, "                timing_type : \"{}\";", t.timing_type);
            for tb in &t.tables {
                if tb.values.len() != tb.index_1.len()
                    || tb.values.iter().any(|r| r.len() != tb.index_2.len())
                {
                    bail!("cell {} {}->{} {}: table shape does not match its axes", c.name, t.related_pin, p.name, tb.kind);
                }
                if tb.values.iter().flatten().any(|v| !v.is_finite()) {
                    bail!("cell {} {}->{} {}: a value is not finite", c.name, t.related_pin, p.name, tb.kind);
                }
                let _ = writeln!(
                    w,
                    "                {} (\"{}\") {{",
                    tb.kind,
                    template_name(tb.index_1.len(), tb.index_2.len())
                );
                let _ = writeln!(w, "                    index_1 (\"{}\");", list(&tb.index_1));
                let _ = writeln!(w, "                    index_2 (\"{}\");", list(&tb.index_2));
                let rows: Vec<String> = tb.values.iter().map(|r| format!("\"{}\"", list(r))).collect();
                let _ = writeln!(
                    w,
                    "                    values ({});",
                    rows.join(", \\\n                        ")
                );
                let _ = writeln!(w, "                }}");
            }
            let _ = writeln!(w, "            }}");
        }
        let _ = writeln!(w, "        }}");
    }
    let _ = writeln!(w, "    }}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_written_with_ten_decimals() {
        assert_eq!(fmt(0.0298195), "0.0298195000");
        assert_eq!(fmt(-0.0), "0.0000000000");
        assert_eq!(fmt(1.5), "1.5000000000");
    }
}
