//! A cell's TSV: every measured value, one row each, with the cell, corner, netlist and run it
//! belongs to, the group and state (a state of the other inputs, or `written` for the value
//! written: the greatest over the states), and the unit. Imports the Liberty header (units) and
//! number format.
use super::corners::Corner;
use super::spec::CellSpec;
use crate::liberty::{self, header::Header};

/// The TSV's header line.
pub const HEADER: &str = "cell\tcorner\tnetlist\trelated_pin\ttiming_type\ttiming_sense\tstate\ttable\tslew\tload\tvalue\tunit\trun\n";

/// The rows of one cell's TSV, and the units they are written in.
pub struct Tsv {
    pub text: String,
    cell: String,
    corner: &'static str,
    netlist: String,
    run: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub cap_unit: String,
}

impl Tsv {
    pub fn new(spec: &CellSpec, corner: &Corner, netlist: &str, run: &str, header: &Header) -> Tsv {
        let unit = |n: &str| header.units.iter().find(|u| u.0 == n).map(|u| u.1.clone()).unwrap_or_default();
        Tsv {
            text: HEADER.to_string(),
            cell: spec.name.clone(),
            corner: corner.name,
            netlist: netlist.to_string(),
            run: run.to_string(),
            time_unit: unit("time_unit"),
            voltage_unit: unit("voltage_unit"),
            cap_unit: format!("{}{}", header.cap_unit.0, header.cap_unit.1),
        }
    }

    /// One row: the group `g` (related pin, timing type, sense), the state, the table, the
    /// point, the value and its unit.
    #[allow(clippy::too_many_arguments)]
    pub fn row(&mut self, g: (&str, &str, &str), state: &str, table: &str, slew: f64, load: f64, v: f64, unit: &str) {
        self.text.push_str(&format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\n",
            self.cell,
            self.corner,
            self.netlist,
            g.0,
            g.1,
            g.2,
            state,
            table,
            liberty::write::fmt(slew),
            liberty::write::fmt(load),
            liberty::write::fmt(v),
            unit,
            self.run
        ));
    }
}
