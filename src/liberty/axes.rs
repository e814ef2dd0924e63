//! The index axes of a shipped cell: the index_1 (input_net_transition) and index_2
//! (total_output_net_capacitance) values of a cell's timing tables in a kit Liberty file, of
//! which savt takes only the axes, never a value (the specification, section 4.3). Imports
//! `read`.
use crate::bail;
use crate::error::{Error, Result};
use crate::liberty::read::{body, complex, group_args, groups, number_list, Stmt};
use std::path::Path;

/// The index axes (index_1: input_net_transition, index_2: total_output_net_capacitance) of
/// every timing table of `pin` of `cell`, merged (sorted, each value once). Only axes are read.
pub fn timing_axes(lib: &Stmt, path: &Path, cell: &str, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let origin = path.display().to_string();
    let c = groups(lib, "cell")
        .find(|g| group_args(g).first().map(String::as_str) == Some(cell))
        .ok_or_else(|| Error(format!("{origin}: no cell \"{cell}\"")))?;
    let p = groups(c, "pin")
        .find(|g| group_args(g).first().map(String::as_str) == Some(pin))
        .ok_or_else(|| Error(format!("{origin}:{}: cell {cell} has no pin \"{pin}\"", c.line())))?;
    let (mut i1, mut i2) = (Vec::new(), Vec::new());
    let mut tables = 0;
    for t in groups(p, "timing") {
        for tab in body(t) {
            let Stmt::Group { name, .. } = tab else { continue };
            if !matches!(name.as_str(), "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition") {
                continue;
            }
            // A scalar table (the kit's einvp_2 three_state_disable transitions) has no axes.
            if group_args(tab).first().map(String::as_str) == Some("scalar") {
                continue;
            }
            tables += 1;
            for (key, dst) in [("index_1", &mut i1), ("index_2", &mut i2)] {
                let ix = complex(tab, key).ok_or_else(|| {
                    Error(format!("{origin}:{}: {name} of {cell}/{pin} has no {key}", tab.line()))
                })?;
                let v = number_list(group_args(ix), &origin, ix.line(), key)?;
                dst.extend(v);
            }
        }
    }
    if tables == 0 {
        bail!("{origin}:{}: {cell}/{pin} has no timing table", p.line());
    }
    Ok((merge_axis(&i1), merge_axis(&i2)))
}

/// Sorted, each value once (values within 1e-12 relative are one).
pub fn merge_axis(v: &[f64]) -> Vec<f64> {
    let mut s = v.to_vec();
    s.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let mut out: Vec<f64> = Vec::new();
    for x in s {
        match out.last() {
            Some(&y) if (x - y).abs() <= 1e-12 * x.abs().max(y.abs()) => {}
            _ => out.push(x),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn merge_axis_sorts_and_keeps_each_value_once() {
        assert_eq!(merge_axis(&[0.5, 0.01, 0.5, 0.1]), vec![0.01, 0.1, 0.5]);
        assert_eq!(merge_axis(&[0.1, 0.01]), vec![0.01, 0.1]);
    }
}
