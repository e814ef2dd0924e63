//! The output's own capacitance (the specification, section 4.4): where the kit's Liberty
//! writes a capacitance on the output pin (einvp_2's Z), savt writes its own, measured in the
//! output charge run (`Job::output_charges`, copies whose ramp drives the output in high
//! impedance, over a fixed window after each ramp: `pincap::outcap_window`):
//! rise_capacitance is the charge over the rising edge over the supply,
//! fall_capacitance the charge taken back over the falling edge, each the greatest over the
//! states that put the output in high impedance; capacitance (written) is their mean. The
//! tables are then characterised at an external load of the index less it (`Grid::own`).
//! Imports the pin charges, the grid's scales, `measure`'s greatest and the TSV.
use super::grid::Grid;
use super::pincap::{PinCharge, PinPoint};
use super::spec::CellSpec;
use super::tsv::Tsv;
use crate::bail;
use crate::error::Result;
use crate::measure;

/// The output's own capacitance, rise and fall (F), or none where the kit writes none; every
/// state's figures go to the TSV.
pub fn output_capacitance(spec: &CellSpec, vdd: f64, grid: &Grid, pin_point: &PinPoint, charges: &[PinCharge], tsv: &mut Tsv) -> Result<Option<(f64, f64)>> {
    if spec.output_cap_states.is_empty() {
        return Ok(None);
    }
    let qs: Vec<&PinCharge> = charges.iter().filter(|c| c.pin == spec.output).collect();
    if qs.len() != spec.output_cap_states.len() {
        bail!(
            "{} output {}: {} of its {} high-impedance states measured",
            spec.name,
            spec.output,
            qs.len(),
            spec.output_cap_states.len()
        );
    }
    let cap_unit = tsv.cap_unit.clone();
    let gid = (spec.output.as_str(), "pin", "-");
    for q in &qs {
        for (n, v, u) in [
            ("rise_capacitance", q.rise / vdd / grid.cs, cap_unit.as_str()),
            ("fall_capacitance", q.fall / vdd / grid.cs, cap_unit.as_str()),
            ("pincap_left_after_rise_and_fall", q.rest_low / q.rise, "1"),
            ("pincap_left_after_fall_and_rise", q.rest_high / q.fall, "1"),
        ] {
            tsv.row(gid, &q.state, n, pin_point.slew, pin_point.load, v, u);
        }
    }
    let rise = measure::greatest(&qs.iter().map(|q| q.rise / vdd).collect::<Vec<_>>());
    let fall = measure::greatest(&qs.iter().map(|q| q.fall / vdd).collect::<Vec<_>>());
    tsv.row(gid, "written", "rise_capacitance", pin_point.slew, pin_point.load, rise / grid.cs, &cap_unit);
    tsv.row(gid, "written", "fall_capacitance", pin_point.slew, pin_point.load, fall / grid.cs, &cap_unit);
    Ok(Some((rise, fall)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::corners::corner;
    use crate::cells::fixtures::*;

    fn einvp(with_cap: bool) -> CellSpec {
        let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
        let mut lib = lib_of("sky130_fd_sc_hd__einvp_2", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g);
        if with_cap {
            lib = lib.replace("direction : \"output\";", "direction : \"output\"; capacitance : 0.0025;");
        }
        spec_of(&lib, "sky130_fd_sc_hd__einvp_2").unwrap()
    }

    fn charge(pin: &str, state: &str, rise: f64, fall: f64) -> PinCharge {
        PinCharge { pin: pin.into(), state: state.into(), rise, fall, rest_low: 0.0, rest_high: 0.0 }
    }

    fn grid() -> Grid {
        Grid { slews: vec![0.01], loads: vec![0.003], th: th(), ts: 1e-9, cs: 1e-12, own: (0.0, 0.0) }
    }

    #[test]
    fn the_output_capacitance_is_the_greatest_over_its_high_impedance_states_in_either_order() {
        let spec = einvp(true);
        let kit = crate::kit::Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
        let header = crate::liberty::header::Header::read_spec(&kit.hd_liberty(crate::cells::corners::HEADER_REFERENCE)).unwrap();
        let mut tsv = Tsv::new(&spec, corner("hot150").unwrap(), "plain", "r", &header);
        // Each state the greater of one edge: rise from A=0, fall from A=1.
        let a0 = charge("Z", "A=0,TE=0", 2.7e-15 * 1.8, 2.3e-15 * 1.8);
        let a1 = charge("Z", "A=1,TE=0", 2.5e-15 * 1.8, 2.4e-15 * 1.8);
        let input = charge("A", "TE=1", 9e-15, 9e-15);
        for order in [vec![a0.clone(), a1.clone(), input.clone()], vec![input.clone(), a1.clone(), a0.clone()]] {
            let (r, f) = output_capacitance(&spec, 1.8, &grid(), &pin_point(1e-9), &order, &mut tsv).unwrap().unwrap();
            assert!((r - 2.7e-15).abs() < 1e-27 && (f - 2.4e-15).abs() < 1e-27, "{r} {f}");
        }
        assert!(tsv.text.contains("\tZ\tpin\t-\twritten\trise_capacitance\t") && tsv.text.contains("\tA=1,TE=0\tfall_capacitance\t"));
        // A state not measured: refused; a cell whose kit writes no output capacitance: none.
        let e = output_capacitance(&spec, 1.8, &grid(), &pin_point(1e-9), &[a0.clone()], &mut tsv).unwrap_err();
        assert!(e.0.contains("1 of its 2 high-impedance states"), "{}", e.0);
        assert_eq!(output_capacitance(&einvp(false), 1.8, &grid(), &pin_point(1e-9), &[a0], &mut tsv).unwrap(), None);
    }
}
