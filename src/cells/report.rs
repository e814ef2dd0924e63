//! The cell report `cell-states.txt` (the specification, section 4.4): per cell, a head line,
//! how its three-state groups and output capacitance were measured (where it has them), and
//! for every table kind of a group run in several states, each state's values, at how many
//! points it is the greatest (the value written) and how far the least lies below. Imports the
//! cell's specification, `measure` and the Liberty number format.
use super::corners::Corner;
use super::spec::{CellSpec, Group};
use crate::liberty;
use crate::measure;

/// One cell's part of the report: its head line and its states sections (`states`, from
/// `tables::timings`), or a line saying each table comes from one state.
pub fn cell_part(spec: &CellSpec, corner: &Corner, kind: &str, run: &str, states: &str, measured: &str) -> String {
    let head = format!(
        "{} at {} ({}, {} C, {:.2} V), {kind} netlist, savt run {run}: {} timing groups, {} copies of the cell (one per group and sensitising state)\n",
        spec.name,
        corner.name,
        corner.process,
        corner.temp,
        corner.vdd,
        spec.groups.len(),
        spec.copies.len()
    );
    let measured: String = measured.lines().map(|l| format!("  {l}\n")).collect();
    if states.is_empty() {
        format!("{head}{measured}  each table of every arc comes from one state of the other inputs\n")
    } else {
        format!("{head}{measured}{states}")
    }
}

/// The whole report of one `savt hot` run: its head and every cell's part.
pub fn run_report(corner: &Corner, netlist_kind: &str, parts: &str) -> String {
    let extrapolated = if corner.temp > 125.0 {
        format!("{} C lies outside the models' -40 to 125 C range: these figures extrapolate the models.\n", corner.temp)
    } else {
        String::new()
    };
    format!(
        "savt hot {} {}: each sensitising state's values per arc (the specification, section 4.4)\n{extrapolated}{}",
        corner.name, netlist_kind, parts
    )
}

/// The cell report's lines for one table kind of a group run in several states (the
/// specification, section 4.4): each state's values at the first, middle and last grid point,
/// at how many points it is the greatest (the value written), and how far the greatest lies
/// above the least.
#[allow(clippy::too_many_arguments)]
pub fn states_section(
    g: &Group,
    output: &str,
    kind_name: &str,
    states: &[String],
    per_state: &[Vec<Vec<f64>>],
    slews: &[f64],
    loads: &[f64],
    unit: &str,
) -> String {
    let (ns, nl) = (slews.len(), loads.len());
    let at = [(0, 0), (ns / 2, nl / 2), (ns - 1, nl - 1)];
    let mut s = format!(
        "  {}->{output} {} {} {kind_name} ({unit}) at (slew, load) {}:\n",
        g.pin,
        g.timing_type,
        g.sense,
        at.iter().map(|&(i, j)| format!("({}, {})", liberty::write::fmt(slews[i]), liberty::write::fmt(loads[j]))).collect::<Vec<_>>().join(" ")
    );
    let mut spread: f64 = 0.0;
    for i in 0..ns {
        for j in 0..nl {
            let v: Vec<f64> = per_state.iter().map(|t| t[i][j]).collect();
            let (hi, lo) = (measure::greatest(&v), measure::least(&v));
            if hi > 0.0 {
                spread = spread.max((hi - lo) / hi);
            }
        }
    }
    for (k, st) in states.iter().enumerate() {
        let greatest = (0..ns)
            .flat_map(|i| (0..nl).map(move |j| (i, j)))
            .filter(|&(i, j)| per_state.iter().all(|t| t[i][j] <= per_state[k][i][j]))
            .count();
        s.push_str(&format!(
            "    {st:<18} {}   greatest at {greatest} of {} points\n",
            at.iter().map(|&(i, j)| liberty::write::fmt(per_state[k][i][j])).collect::<Vec<_>>().join(" "),
            ns * nl
        ));
    }
    s.push_str(&format!("    written: the greatest at each point; the least lies up to {:.1} % below it\n", 100.0 * spread));
    s
}
