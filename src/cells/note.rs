//! The library note of a cell: what was run (savt's run and the runs whose waveforms were
//! used), at which corner and netlist, on which grid, how delay, transition and pin capacitance
//! were measured, how the limits and the area were found, and, where they apply, the states,
//! the three-state pulls and the extrapolation past the models' range. Imports the settings it
//! states.
use super::corners::Corner;
use super::grid::Grid;
use super::judge::SETTLE_TOL;
use super::pincap::PinPoint;
use super::spec::{ArcKind, CellSpec};
use super::transient::{DISABLE_STEP, R_PULL};
use crate::liberty;

/// The note of `spec` characterised at `corner` on the `kind` netlist by run `run` (waveforms
/// made by `origins`).
pub fn cell_note(spec: &CellSpec, corner: &Corner, kind: &str, run: &str, origins: &str, grid: &Grid, pin_point: &PinPoint) -> String {
    let (th, slews, loads) = (&grid.th, &grid.slews, &grid.loads);
    let netlist_said = match kind {
        "plain" => "plain netlist (the kit's hd SPICE netlist)".to_string(),
        _ => "extracted netlist (Magic, from the kit's layout, with parasitic capacitance)".to_string(),
    };
    let mut note = format!(
        "savt hot, run {run} (ngspice waveforms made by run(s) {}): corner {} = {}, {} C, {:.2} V;\n\
         {netlist_said}.\n\
         Grid: the index axes of {} in sky130_fd_sc_hd__{}.lib, with the geometric mean\n\
         inserted between neighbouring values. Delay {}-{} %, transition {}-{} % / {};\n\
         pin capacitance: charge from the input ramp source over each edge from the steady state / VDD\n\
         at slew {} and load {}, held {:.4e} s after each edge (less than {} % of each edge's charge\n\
         is left in the cell after a whole cycle); each pin's greatest over the states it has an arc in.\n\
         max_transition: the header's default_max_transition; max_capacitance: the last load index,\n\
         or where a transition at a slew within max_transition exceeds it, the load at which the\n\
         greatest one reaches it, interpolated in these tables. Area: the placement box of the\n\
         kit's layout view {}.mag; cell_footprint: the name without its drive strength.",
        origins,
        corner.name,
        corner.process,
        corner.temp,
        corner.vdd,
        spec.name,
        corner.grid_reference,
        th.input_rise * 100.0,
        th.output_fall * 100.0,
        th.slew_lower_rise * 100.0,
        th.slew_upper_rise * 100.0,
        th.slew_derate,
        liberty::write::fmt(slews[0]),
        liberty::write::fmt(loads[0]),
        pin_point.hold,
        SETTLE_TOL * 100.0,
        spec.name,
    );
    if spec.groups.iter().any(|g| g.states.len() > 1) {
        note.push_str(
            "\nWhere more than one state of the other inputs sensitises an arc, each state was run and each\n\
             table point holds the greatest value over them (each state's values: the cell's TSV).",
        );
    }
    if spec.groups.iter().any(|g| g.kind != ArcKind::Combinational) {
        note.push_str(&format!(
            "\nthree_state_enable: the output held at the rail opposite its enabled level by {} kohm through a\n\
             switch that opens before the pin rises; delay to the output's {} % crossing, transition {}-{} %.\n\
             three_state_disable: the load and a pull of {} kohm to the rail opposite the driven level;\n\
             delay to the output having moved {} % of the supply from the level it was held at;\n\
             transition: {}-{} % of its way from that level to the pull's rail (the pull's, not the cell's).",
            R_PULL / 1e3,
            th.output_rise * 100.0,
            th.slew_lower_rise * 100.0,
            th.slew_upper_rise * 100.0,
            R_PULL / 1e3,
            DISABLE_STEP * 100.0,
            th.slew_lower_rise * 100.0,
            th.slew_upper_rise * 100.0,
        ));
    }
    if corner.temp > 125.0 {
        note.push_str(&format!(
            "\n{} C lies outside the models' -40 to 125 C range: these tables extrapolate the models.",
            corner.temp
        ));
    }
    note
}
