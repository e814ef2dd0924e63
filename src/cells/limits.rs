//! Output limits and cell attributes (the specification, section 4.5). Every pin's
//! max_transition is the header's default_max_transition; the output's max_capacitance follows
//! from its own written transition tables (`max_capacitance`). area is the placement box of the
//! kit's Magic view of the cell (`layoutview`), never the kit's Liberty; cell_footprint is the
//! cell's name without its drive-strength suffix (`cell_footprint`). Imports the written
//! Liberty model, `measure`'s greatest and the cell's specification.
use super::spec::CellSpec;
use crate::bail;
use crate::error::Result;
use crate::liberty::write::{fmt, Table, Timing};

/// The output's max_capacitance from every one of its written transition tables, every
/// timing group's (three_state_enable included; a three_state_disable group writes none).
pub fn output_max_capacitance(spec: &CellSpec, timings: &[Timing], max_transition: f64) -> Result<f64> {
    let transitions: Vec<(String, &Table)> = timings
        .iter()
        .flat_map(|tm| {
            tm.tables
                .iter()
                .filter(|tb| tb.kind.ends_with("_transition"))
                .map(move |tb| (format!("{} {}->{} {}", spec.name, tm.related_pin, spec.output, tb.kind), tb))
        })
        .collect();
    let named: Vec<(&str, &Table)> = transitions.iter().map(|(n, tb)| (n.as_str(), *tb)).collect();
    max_capacitance(max_transition, &named)
}

/// An output's `max_capacitance` from its own transition tables (the specification, section
/// 4.5), `max_transition` being the header's `default_max_transition`:
///
/// - the rows taken are those at an input slew (index_1) within `max_transition`; where
///   `max_transition` lies between two slew index values, the row at `max_transition` itself,
///   interpolated linearly between them, is taken too (a slew within the limit that no row
///   holds);
/// - along each row the transition is interpolated linearly in the load (index_2), as STA
///   interpolates the written table; the greatest transition over every row of every table
///   passed (rise_transition and fall_transition of every arc of the output) first exceeds
///   `max_transition` at the least load where any one row does so;
/// - `max_capacitance` is that row's load at which it reaches `max_transition`, interpolated
///   between the two load index values around the crossing; where no row exceeds
///   `max_transition`, it is the greatest load index.
///
/// A table in which no slew index value lies within `max_transition`, or whose transition
/// already exceeds it at the smallest load, stops with an error naming the table (no load of
/// the table is within the limit, and savt does not extrapolate).
pub fn max_capacitance(max_transition: f64, tables: &[(&str, &Table)]) -> Result<f64> {
    if tables.is_empty() {
        bail!("max_capacitance: no transition table");
    }
    let lim = max_transition;
    let eq = |a: f64, b: f64| (a - b).abs() <= 1e-12 * a.abs().max(b.abs());
    let mut last = f64::NEG_INFINITY;
    let mut least: Option<f64> = None;
    for (name, tb) in tables {
        let (s, l) = (&tb.index_1, &tb.index_2);
        if tb.values.len() != s.len() || tb.values.iter().any(|r| r.len() != l.len()) || l.len() < 2 {
            bail!("{name}: table shape does not match its axes");
        }
        if s.windows(2).any(|w| w[1] <= w[0]) || l.windows(2).any(|w| w[1] <= w[0]) {
            bail!("{name}: index values are not increasing");
        }
        last = last.max(l[l.len() - 1]);
        // The rows within the limit, and the row at the limit between two index values.
        let mut rows: Vec<(f64, Vec<f64>)> = Vec::new();
        for (i, &si) in s.iter().enumerate() {
            if si <= lim || eq(si, lim) {
                rows.push((si, tb.values[i].clone()));
            } else {
                if i > 0 && !eq(s[i - 1], lim) {
                    let f = (lim - s[i - 1]) / (si - s[i - 1]);
                    let r = tb.values[i - 1].iter().zip(&tb.values[i]).map(|(a, b)| a + f * (b - a)).collect();
                    rows.push((lim, r));
                }
                break;
            }
        }
        if rows.is_empty() {
            bail!("{name}: no input slew index within max_transition {} (least {})", fmt(lim), fmt(s[0]));
        }
        for (slew, r) in &rows {
            if r[0] > lim && !eq(r[0], lim) {
                bail!(
                    "{name}: transition {} at slew {} exceeds max_transition {} already at the smallest load {}",
                    fmt(r[0]),
                    fmt(*slew),
                    fmt(lim),
                    fmt(l[0])
                );
            }
            for j in 0..l.len() - 1 {
                if r[j + 1] > lim && !eq(r[j + 1], lim) {
                    let x = l[j] + (lim - r[j]) / (r[j + 1] - r[j]) * (l[j + 1] - l[j]);
                    least = Some(least.map_or(x, |y: f64| y.min(x)));
                    break;
                }
            }
        }
    }
    Ok(least.unwrap_or(last))
}

/// The cell_footprint savt writes: the cell's name without its drive-strength suffix
/// (`sky130_fd_sc_hd__nand3_1` -> `sky130_fd_sc_hd__nand3`), the form the kit's Liberty uses
/// for the seven cells of the specification (section 1.2): cells that differ only in drive
/// strength share a footprint. A name without a `_<digits>` suffix after its library prefix
/// (`<library>__<cell>`) stops with an error.
pub fn cell_footprint(cell: &str) -> Result<String> {
    let Some((lib, short)) = cell.split_once("__") else {
        bail!("cell '{cell}': not a kit cell name (<library>__<cell>_<drive>)");
    };
    match short.rsplit_once('_') {
        Some((base, drive)) if !base.is_empty() && !drive.is_empty() && drive.bytes().all(|b| b.is_ascii_digit()) => {
            Ok(format!("{lib}__{base}"))
        }
        _ => bail!("cell '{cell}': no drive-strength suffix (_<digits>) to take off for its footprint"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tab(kind: &str, s: &[f64], l: &[f64], v: &[&[f64]]) -> Table {
        Table { kind: kind.into(), index_1: s.to_vec(), index_2: l.to_vec(), values: v.iter().map(|r| r.to_vec()).collect() }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-12)
    }

    #[test]
    fn max_capacitance_is_the_last_load_where_the_limit_does_not_bite() {
        let t = tab("fall_transition", &[0.01, 0.5, 1.5], &[0.001, 0.01, 0.1], &[&[0.02, 0.1, 0.8], &[0.1, 0.2, 1.0], &[0.3, 0.5, 1.4]]);
        assert_eq!(max_capacitance(1.5, &[("t", &t)]).unwrap(), 0.1);
        // Reaching max_transition exactly at the last load is not exceeding it.
        let t = tab("fall_transition", &[0.01, 1.5], &[0.001, 0.1], &[&[0.02, 0.8], &[0.3, 1.5]]);
        assert_eq!(max_capacitance(1.5, &[("t", &t)]).unwrap(), 0.1);
        // Just past it: the crossing falls just short of the last load.
        let t = tab("fall_transition", &[0.01, 1.5], &[0.001, 0.1], &[&[0.02, 0.8], &[0.3, 1.5 * (1.0 + 1e-6)]]);
        let m = max_capacitance(1.5, &[("t", &t)]).unwrap();
        assert!(m < 0.1 && m > 0.1 * (1.0 - 1e-5), "{m}");
    }

    #[test]
    fn max_capacitance_where_the_limit_bites_on_the_grid_rows() {
        // The slowest row crosses 1.5 between loads 0.05 and 0.1: 0.05 + (1.5-1.0)/(2.0-1.0)*0.05.
        let t = tab("fall_transition", &[0.01, 1.5], &[0.001, 0.05, 0.1], &[&[0.02, 0.4, 0.8], &[0.3, 1.0, 2.0]]);
        assert!(close(max_capacitance(1.5, &[("t", &t)]).unwrap(), 0.075));
    }

    #[test]
    fn max_capacitance_takes_the_greatest_transition_in_either_order() {
        let l = [0.001, 0.05, 0.1];
        let s = [0.01, 1.5];
        // rise crosses at 0.05 + 0.5/1.0*0.05 = 0.075; fall at 0.05 + 0.5/2.0*0.05 = 0.0625.
        let rise = tab("rise_transition", &s, &l, &[&[0.1, 0.5, 0.9], &[0.2, 1.0, 2.0]]);
        let fall = tab("fall_transition", &s, &l, &[&[0.1, 0.5, 0.9], &[0.2, 1.0, 3.0]]);
        for order in [[("r", &rise), ("f", &fall)], [("f", &fall), ("r", &rise)]] {
            assert!(close(max_capacitance(1.5, &order).unwrap(), 0.0625));
        }
        // Within one table, rows in either order: the faster row's crossing is the earlier one.
        let a = tab("fall_transition", &s, &l, &[&[0.2, 1.0, 3.0], &[0.2, 1.0, 2.0]]);
        let b = tab("fall_transition", &s, &l, &[&[0.2, 1.0, 2.0], &[0.2, 1.0, 3.0]]);
        assert!(close(max_capacitance(1.5, &[("a", &a)]).unwrap(), 0.0625));
        assert!(close(max_capacitance(1.5, &[("b", &b)]).unwrap(), 0.0625));
    }

    #[test]
    fn max_capacitance_interpolates_off_grid_in_both_axes() {
        // max_transition 1.25 between slews 1.0 and 1.5: the row at 1.25 is [0.5, 1.05, 1.7],
        // which crosses at 0.1 + (1.25-1.05)/(1.7-1.05)*0.1; the row at 1.0 crosses later
        // (0.1 + 0.35/0.5*0.1 = 0.17) and the row at 1.5, beyond the limit, is not taken (it
        // would cross at 0.10625).
        let t = tab("rise_transition", &[0.5, 1.0, 1.5], &[0.0, 0.1, 0.2], &[&[0.3, 0.5, 0.8], &[0.4, 0.9, 1.4], &[0.6, 1.2, 2.0]]);
        let want = 0.1 + (1.25 - 1.05) / (1.7 - 1.05) * 0.1;
        assert!(close(max_capacitance(1.25, &[("t", &t)]).unwrap(), want));
    }

    #[test]
    fn max_capacitance_in_the_last_interval_with_four_different_corners() {
        // 2x2: slews 1.0 and 2.0, loads 0.01 and 0.11, corners 0.5, 1.7, 0.9, 2.9. At the limit
        // 1.5 the row is [0.7, 2.3]: crossing 0.01 + (0.8/1.6)*0.1 = 0.06 (the row at 1.0 would
        // give 0.01 + (1.0/1.2)*0.1).
        let t = tab("fall_transition", &[1.0, 2.0], &[0.01, 0.11], &[&[0.5, 1.7], &[0.9, 2.9]]);
        assert!(close(max_capacitance(1.5, &[("t", &t)]).unwrap(), 0.06));
        // 3x3 whose crossing lies in the last interval of both axes, all values different:
        // row at 1.5 (between 1.0 and 2.0) = [0.35, 0.65, 2.05]; crossing in [0.05, 0.1] at
        // 0.05 + (1.5-0.65)/(2.05-0.65)*0.05.
        let t = tab(
            "fall_transition",
            &[0.1, 1.0, 2.0],
            &[0.001, 0.05, 0.1],
            &[&[0.1, 0.2, 0.9], &[0.3, 0.6, 1.3], &[0.4, 0.7, 2.8]],
        );
        let want = 0.05 + (1.5 - 0.65) / (2.05 - 0.65) * 0.05;
        assert!(close(max_capacitance(1.5, &[("t", &t)]).unwrap(), want));
    }

    #[test]
    fn max_capacitance_refuses_what_it_cannot_place() {
        let t = tab("fall_transition", &[0.5, 1.5], &[0.001, 0.1], &[&[0.2, 0.8], &[0.3, 1.0]]);
        let e = max_capacitance(0.4, &[("A->Y fall_transition", &t)]).unwrap_err();
        assert!(e.0.contains("A->Y fall_transition") && e.0.contains("no input slew index"), "{}", e.0);
        let t = tab("fall_transition", &[0.5, 1.5], &[0.001, 0.1], &[&[0.2, 0.8], &[1.6, 2.0]]);
        let e = max_capacitance(1.5, &[("A->Y fall_transition", &t)]).unwrap_err();
        assert!(e.0.contains("already at the smallest load"), "{}", e.0);
        let t = tab("fall_transition", &[0.5, 1.5], &[0.001, 0.1], &[&[0.2, 0.8]]);
        assert!(max_capacitance(1.5, &[("t", &t)]).unwrap_err().0.contains("shape"));
        assert!(max_capacitance(1.5, &[]).is_err());
    }

    #[test]
    fn every_groups_transitions_bound_the_output_three_state_enable_included() {
        let spec = crate::cells::fixtures::nand3();
        let (s, l) = ([0.01, 1.5], [0.003, 0.05, 0.14]);
        let group = |typ: &str, tables: Vec<Table>| Timing {
            related_pin: "A".into(),
            timing_sense: "positive_unate".into(),
            timing_type: typ.into(),
            tables,
        };
        let comb = group("combinational", vec![tab("rise_transition", &s, &l, &[&[0.02, 0.3, 0.9], &[0.3, 0.6, 1.2]])]);
        // An enable transition just past 1.5 at the middle load: the limit falls to just below
        // 0.05, where no other table bites; just under 1.5 there: the last load index stands.
        let enable = |v: f64| group("three_state_enable", vec![tab("fall_transition", &s, &l, &[&[0.02, 0.5, 1.0], &[0.3, v, v]])]);
        let disable = group("three_state_disable", vec![tab("cell_rise", &s, &l, &[&[9.0, 9.0, 9.0], &[9.0, 9.0, 9.0]])]);
        for order in [true, false] {
            let mut t = vec![comb.clone(), enable(1.5 * (1.0 + 1e-6)), disable.clone()];
            if !order {
                t.reverse();
            }
            let m = output_max_capacitance(&spec, &t, 1.5).unwrap();
            assert!(m < 0.05 && m > 0.049, "{m}");
            let mut t = vec![comb.clone(), enable(1.5 * (1.0 - 1e-6)), disable.clone()];
            if !order {
                t.reverse();
            }
            assert_eq!(output_max_capacitance(&spec, &t, 1.5).unwrap(), 0.14);
        }
        // A delay table (the disable group's) never bounds the load, however large.
        assert_eq!(output_max_capacitance(&spec, &[comb.clone(), disable], 1.5).unwrap(), 0.14);
    }

    #[test]
    fn footprint_is_the_name_without_its_drive_strength() {
        assert_eq!(cell_footprint("sky130_fd_sc_hd__nand3_1").unwrap(), "sky130_fd_sc_hd__nand3");
        assert_eq!(cell_footprint("sky130_fd_sc_hd__clkbuf_8").unwrap(), "sky130_fd_sc_hd__clkbuf");
        assert_eq!(cell_footprint("sky130_fd_sc_hdll__a21oi_2").unwrap(), "sky130_fd_sc_hdll__a21oi");
        assert_eq!(cell_footprint("sky130_fd_sc_hd__einvp_16").unwrap(), "sky130_fd_sc_hd__einvp");
        for bad in ["nand3_1", "sky130_fd_sc_hd__nand3", "sky130_fd_sc_hd__nand3_", "sky130_fd_sc_hd___1", "sky130_fd_sc_hd__nand3_x"] {
            assert!(cell_footprint(bad).is_err(), "{bad}");
        }
    }
}
