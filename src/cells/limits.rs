//! Output limits and cell attributes (the specification, section 4.5). Every pin's
//! max_transition is the header's default_max_transition; the output's max_capacitance follows
//! from its own written transition tables (`liberty::max_capacitance`). area is the placement
//! box of the kit's Magic view of the cell (`layoutview`), never the kit's Liberty;
//! cell_footprint is the cell's name without its drive-strength suffix
//! (`liberty::cell_footprint`). Imports the Liberty model and the cell's specification.
use super::spec::CellSpec;
use crate::error::Result;
use crate::liberty::{self, Table, Timing};

/// The output's max_capacitance from its own transition tables. The released output's
/// transitions of a three_state_disable group are the pull's, not the cell's drive: they do
/// not bound the load.
pub fn output_max_capacitance(spec: &CellSpec, timings: &[Timing], max_transition: f64) -> Result<f64> {
    let transitions: Vec<(String, &Table)> = timings
        .iter()
        .filter(|tm| tm.timing_type != "three_state_disable")
        .flat_map(|tm| {
            tm.tables
                .iter()
                .filter(|tb| tb.kind.ends_with("_transition"))
                .map(move |tb| (format!("{} {}->{} {}", spec.name, tm.related_pin, spec.output, tb.kind), tb))
        })
        .collect();
    let named: Vec<(&str, &Table)> = transitions.iter().map(|(n, tb)| (n.as_str(), *tb)).collect();
    liberty::max_capacitance(max_transition, &named)
}
