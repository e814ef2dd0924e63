//! A cell's timing tables from what the stages measured (the specification, section 4.4): per
//! timing group and table kind, each sensitising state's values at every grid point (to the
//! cell's TSV and, where a group has several states, the cell report's states section), and the
//! table written: at each point the greatest value over the states (`greatest_over_states`).
//! Imports the grid, the judge's results, the cell's specification, the TSV and the Liberty
//! model it fills.
use super::grid::{Grid, Point};
use super::judge::ArcResult;
use super::report::states_section;
use super::spec::{state_text, ArcKind, CellSpec, Copy};
use super::tsv::Tsv;
use crate::bail;
use crate::error::{Error, Result};
use crate::liberty::write::{Table, Timing};
use crate::measure::{self, Edge};

/// Every point the stages ran, each with what it measured on each copy of the cell.
pub struct Results<'a> {
    all: Vec<&'a (Point, Vec<ArcResult>)>,
}

impl<'a> Results<'a> {
    /// The stages' results, in the order they ran.
    pub fn new(stages: &[&'a Vec<(Point, Vec<ArcResult>)>]) -> Results<'a> {
        Results { all: stages.iter().flat_map(|s| s.iter()).collect() }
    }

    /// What was measured at grid point (slew `si`, load `lj`).
    pub fn at(&self, grid: &Grid, si: usize, lj: usize) -> &'a Vec<ArcResult> {
        let (s, l) = (grid.slews[si], grid.loads[lj]);
        &self.all.iter().find(|(p, _)| p.slew == s && p.load == l).expect("every grid point was run").1
    }
}

/// The output's timing groups with their four tables, rows by slew and columns by load; every
/// value goes to the TSV; returns them with the cell report's states sections.
pub fn timings(spec: &CellSpec, grid: &Grid, results: &Results, tsv: &mut Tsv) -> Result<(Vec<Timing>, String)> {
    let (slews, loads) = (&grid.slews, &grid.loads);
    // Load columns below the output's own capacitance are not run (`Grid::run_loads`).
    let first = grid.first_run_load();
    let at = |si: usize, lj: usize| results.at(grid, si, lj);
    let tunit = tsv.time_unit.clone();
    let mut timings = Vec::new();
    let mut report = String::new();
    for (gi, g) in spec.groups.iter().enumerate() {
        let gid = (g.pin.as_str(), g.timing_type.as_str(), g.sense.as_str());
        let copies: Vec<(usize, &Copy)> = spec.copies.iter().enumerate().filter(|(_, c)| c.group == gi).collect();
        let mut tables = Vec::new();
        // A disable group has cell_rise and cell_fall only: a released output has no driven
        // edge, so no transition table (the specification, section 4.4).
        let kinds: &[(&str, bool, bool)] = match g.kind {
            ArcKind::Disable => &[("cell_rise", true, true), ("cell_fall", false, true)],
            _ => &[
                ("cell_rise", true, true),
                ("cell_fall", false, true),
                ("rise_transition", true, false),
                ("fall_transition", false, false),
            ],
        };
        for &(kind_name, rising, delay) in kinds {
            // The copies that give this table, one per state: combinational, the copy whose
            // output rises (falls); enable, the copy driven to 1 (0) at the pin's rise;
            // disable, the copy driven to 0 (1), released at the pin's fall (0 -> Z is a rise).
            let pick = |c: &Copy, r: &ArcResult| -> Option<f64> {
                let takes = match c.kind {
                    ArcKind::Disable => c.value != rising,
                    _ => (c.out_edge() == Edge::Rise) == rising,
                };
                if !takes {
                    return None;
                }
                if delay { Some(r.delay) } else { r.transition }
            };
            let used: Vec<(usize, &Copy)> = copies
                .iter()
                .copied()
                .filter(|(k, c)| pick(c, &at(0, first)[*k]).is_some())
                .collect();
            if used.is_empty() {
                bail!(
                    "{} {} {}->{} ({}): no state gives {kind_name}",
                    spec.name, g.timing_type, g.pin, spec.output, g.sense
                );
            }
            let mut per_state = vec![vec![vec![0.0; loads.len()]; slews.len()]; used.len()];
            for si in 0..slews.len() {
                for lj in first..loads.len() {
                    for (n, (k, c)) in used.iter().enumerate() {
                        let r = &at(si, lj)[*k];
                        let e = pick(c, r).ok_or_else(|| Error(format!("{} {kind_name}: copy {} not measured", spec.name, c.tag)))?;
                        let x = e / grid.ts;
                        tsv.row(gid, &state_text(&c.ties), kind_name, slews[si], loads[lj], x, &tunit);
                        per_state[n][si][lj] = x;
                    }
                }
            }
            for t in per_state.iter_mut() {
                extrapolate_unrun(t, loads, first);
            }
            let values = greatest_over_states(&per_state);
            for (si, row) in values.iter().enumerate() {
                for (lj, v) in row.iter().enumerate() {
                    let state = if lj < first { "extrapolated" } else { "written" };
                    tsv.row(gid, state, kind_name, slews[si], loads[lj], *v, &tunit);
                }
            }
            if used.len() > 1 {
                let states: Vec<String> = used.iter().map(|(_, c)| state_text(&c.ties)).collect();
                report.push_str(&states_section(g, &spec.output, kind_name, &states, &per_state, slews, loads, &tunit));
            }
            tables.push(Table { kind: kind_name.to_string(), index_1: slews.to_vec(), index_2: loads.to_vec(), values });
        }
        // Each disable copy's driving current before the edge (A).
        for (k, c) in copies.iter().filter(|(_, c)| c.kind == ArcKind::Disable) {
            for (si, &s) in slews.iter().enumerate() {
                for (lj, &l) in loads.iter().enumerate().skip(first) {
                    if let Some(i) = at(si, lj)[*k].driver_current {
                        tsv.row(gid, &state_text(&c.ties), "driver_current_before_edge", s, l, i, "A");
                    }
                }
            }
        }
        timings.push(Timing {
            related_pin: g.pin.clone(),
            timing_sense: g.sense.clone(),
            timing_type: g.timing_type.clone(),
            tables,
        });
    }
    Ok((timings, report))
}

/// Fills the load columns before `first` of `table` (rows by slew, columns by load), which
/// were not run, by the straight line in load through the first two columns that were: an
/// index below the output's own capacitance is a total no net can have (OpenSTA adds the
/// pin's own capacitance to every net it drives), so the column only serves OpenSTA's
/// interpolation between it and the first run column, for totals that lie between the own
/// capacitance and that column; the line is what the run columns say there (the
/// specification, section 4.4; the cell report and the library note say which columns).
pub fn extrapolate_unrun(table: &mut [Vec<f64>], loads: &[f64], first: usize) {
    if first == 0 {
        return;
    }
    let (a, b) = (first, first + 1);
    for row in table.iter_mut() {
        let slope = (row[b] - row[a]) / (loads[b] - loads[a]);
        for j in 0..first {
            row[j] = row[a] + slope * (loads[j] - loads[a]);
        }
    }
}

/// The table written for a group run in several states (the specification, section 4.4): at
/// each point the greatest value over the states' tables (all of one shape).
pub fn greatest_over_states(per_state: &[Vec<Vec<f64>>]) -> Vec<Vec<f64>> {
    let Some(first) = per_state.first() else { return Vec::new() };
    first
        .iter()
        .enumerate()
        .map(|(i, row)| {
            (0..row.len())
                .map(|j| measure::greatest(&per_state.iter().map(|t| t[i][j]).collect::<Vec<_>>()))
                .collect()
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unrun_columns_follow_the_line_through_the_first_two_run_columns() {
        // Loads 1, 2, 4, 8; columns 0 and 1 not run; rows differ in slope and offset.
        let loads = [1.0, 2.0, 4.0, 8.0];
        let mut t = vec![vec![0.0, 0.0, 10.0, 18.0], vec![0.0, 0.0, 5.0, 6.0]];
        extrapolate_unrun(&mut t, &loads, 2);
        assert_eq!(t, vec![vec![4.0, 6.0, 10.0, 18.0], vec![4.25, 4.5, 5.0, 6.0]]);
        // Nothing to fill where every column was run.
        let mut u = vec![vec![1.0, 2.0, 3.0, 4.0]];
        extrapolate_unrun(&mut u, &loads, 0);
        assert_eq!(u, vec![vec![1.0, 2.0, 3.0, 4.0]]);
    }

    #[test]
    fn the_written_table_is_the_greatest_over_the_states_in_either_order() {
        // Two states, each the greater at some points; a third never the greatest.
        let s1 = vec![vec![1.0, 5.0], vec![3.0, 2.0]];
        let s2 = vec![vec![2.0, 4.0], vec![3.5, 1.0]];
        let s3 = vec![vec![0.5, 0.5], vec![0.5, 0.5]];
        let want = vec![vec![2.0, 5.0], vec![3.5, 2.0]];
        for order in [vec![&s1, &s2, &s3], vec![&s3, &s2, &s1], vec![&s2, &s1, &s3]] {
            let per: Vec<Vec<Vec<f64>>> = order.into_iter().cloned().collect();
            assert_eq!(greatest_over_states(&per), want);
        }
        // The least would differ at every point: a swap of greatest for least fails.
        assert_ne!(greatest_over_states(&[s3.clone()]), want);
        assert_eq!(greatest_over_states(&[s1.clone()]), s1);
    }
}
