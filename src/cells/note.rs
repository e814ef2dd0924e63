//! The library note of a cell: what was run (savt's run and the runs whose waveforms were
//! used), at which corner and netlist, on which grid, how delay, transition and pin capacitance
//! were measured, how the limits and the area were found, and, where they apply, the states,
//! the three-state measurements, the output's own capacitance and the extrapolation past the
//! models' range (`three_state_text`, also in the cell report). Imports the settings it states.
use super::corners::Corner;
use super::grid::{Grid, REFINE, REFINE_LAST_SLEW, REFINE_LOAD};
use super::instance::drivers;
use super::judge::SETTLE_TOL;
use super::pincap::PinPoint;
use super::spec::{ArcKind, CellSpec};
use super::transient::{DISABLE_FRACTION, DISABLE_HOLD, R_PULL};
use crate::liberty;
use crate::netlist::Subckt;

/// The note of `spec` characterised at `corner` on the `kind` netlist by run `run` (waveforms
/// made by `origins`).
#[allow(clippy::too_many_arguments)]
pub fn cell_note(spec: &CellSpec, corner: &Corner, kind: &str, run: &str, origins: &str, grid: &Grid, pin_point: &PinPoint, sub: &Subckt) -> String {
    let (th, slews, loads) = (&grid.th, &grid.slews, &grid.loads);
    let netlist_said = match kind {
        "plain" => "plain netlist (the kit's hd SPICE netlist)".to_string(),
        _ => "extracted netlist (Magic, from the kit's layout, with parasitic capacitance)".to_string(),
    };
    let mut note = format!(
        "savt hot, run {run} (ngspice waveforms made by run(s) {}): corner {} = {}, {} C, {:.2} V;\n\
         {netlist_said}.\n\
         Grid: the index axes of {} in sky130_fd_sc_hd__{}.lib, with {} geometric point(s) inserted\n\
         between neighbouring slews ({} in the last interval) and {} between loads. Delay {}-{} %,\n\
         transition {}-{} % / {};\n\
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
        REFINE,
        REFINE_LAST_SLEW,
        REFINE_LOAD,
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
    let three = three_state_text(spec, grid, sub);
    if !three.is_empty() {
        note.push('\n');
        note.push_str(&three);
    }
    if corner.temp > 125.0 {
        note.push_str(&format!(
            "\n{} C lies outside the models' -40 to 125 C range: these tables extrapolate the models.",
            corner.temp
        ));
    }
    note
}

/// How the three-state groups and the output's own capacitance were measured (the
/// specification, section 4.4), as the library note and the cell report state it; empty for a
/// cell with neither.
pub fn three_state_text(spec: &CellSpec, grid: &Grid, sub: &Subckt) -> String {
    let th = &grid.th;
    let mut s = String::new();
    if spec.groups.iter().any(|g| g.kind != ArcKind::Combinational) {
        s.push_str(&format!(
            "three_state_enable: the output held at the rail opposite its enabled level by {} kohm through a\n\
             switch that opens before the pin rises; delay to the output's {} % crossing, transition {}-{} %.\n\
             three_state_disable: the release of the driver. The output is held by an ideal source at {} % of\n\
             the supply from its enabled level; the driving current is the sum of the magnitudes of the drain\n\
             currents of the devices on the output that drive that level; delay from the pin's {} % crossing to\n\
             the last time that current falls through {} % of its value before the edge (flat in load: the\n\
             held output does not see the load). cell_rise is 0 -> Z, cell_fall 1 -> Z; no transition tables\n\
             (a released output has no driven edge). Why: held at a tenth of the supply the drivers stay in\n\
             their linear region, as when they hold the rail, and carry tens of uA, far above what the pin's\n\
             ramp couples through the stack's middle node (held at 1 % of the supply, that coupling moved the\n\
             release by 150-280 ps at the slowest slew in probe runs); at a tenth of its enabled current the\n\
             stack is released.",
            R_PULL / 1e3,
            th.output_rise * 100.0,
            th.slew_lower_rise * 100.0,
            th.slew_upper_rise * 100.0,
            DISABLE_HOLD * 100.0,
            th.input_fall * 100.0,
            DISABLE_FRACTION * 100.0,
        ));
        let names = |high: bool| {
            drivers(sub, spec, high).map(|ds| ds.iter().map(|d| d.instance_name()).collect::<Vec<_>>().join(" ")).unwrap_or_default()
        };
        s.push_str(&format!(
            "\nDrivers in this netlist: {} to VPWR (1 -> Z), {} to VGND (0 -> Z).",
            names(true),
            names(false)
        ));
    }
    if grid.own != (0.0, 0.0) {
        if !s.is_empty() {
            s.push('\n');
        }
        s.push_str(&format!(
            "Output {}: its own capacitance (rise {}, fall {}) is the charge an outside ramp moves in high\n\
             impedance over each settled edge, less the output's steady leakage at the new level, / VDD, the\n\
             greatest over those states; every table was run at an external load of the index\n\
             (total_output_net_capacitance) less the capacitance of the output's edge.",
            spec.output,
            liberty::write::fmt(grid.own.0 / grid.cs),
            liberty::write::fmt(grid.own.1 / grid.cs),
        ));
        let first = grid.first_run_load();
        if first > 0 {
            s.push_str(&format!(
                "\nThe {first} load index value(s) up to {} lie below that capacitance: no net has so small a total\n\
                 (OpenSTA adds the pin's own capacitance to every net it drives), no external load realises them and\n\
                 they were not run; their columns hold the straight line in load through the first two run columns\n\
                 (the cell's TSV marks them `extrapolated`).",
                liberty::write::fmt(grid.loads[first - 1]),
            ));
        }
    }
    s
}
