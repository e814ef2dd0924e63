//! A cell's netlist and its instances in a deck (the specification, section 4.6): `plain` is the
//! kit's hd SPICE subcircuit, `extracted` the subcircuit of the same name in
//! `<extracted-dir>/<cell>.spice` (Magic's, from the kit's layout), written with every other
//! subcircuit of that file. Its ports are connected by name, never by position (Magic's port
//! order differs from the kit's). A three-state output's drivers (`drivers`) and their drain
//! current in a deck (`drain_current`) come from the same subcircuit. Imports the netlist
//! reader, the kit's paths and the cell's specification.
use super::spec::{CellSpec, State};
use crate::bail;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::netlist::{self, Device, Subckt};
use std::path::{Path, PathBuf};

/// The netlist of a cell (`plain`: the kit's hd netlist; `extracted`: Magic's, in
/// `extracted_dir`) and its path.
pub fn cell_netlist(kit: &Kit, netlist_kind: &str, extracted_dir: &Path, spec: &CellSpec) -> Result<(PathBuf, netlist::Netlist)> {
    match netlist_kind {
        "plain" => Ok((kit.hd_netlist.clone(), netlist::read_spice(&kit.hd_netlist)?)),
        _ => {
            let p = extracted_dir.join(format!("{}.spice", spec.name));
            if !p.is_file() {
                bail!("{}: extracted netlist missing (made by `make layout`)", p.display());
            }
            let n = netlist::read_spice(&p)?;
            Ok((p, n))
        }
    }
}

/// The cell's subcircuit in its netlist, or an error naming the file.
pub fn cell_subckt<'a>(nl: &'a netlist::Netlist, path: &Path, spec: &CellSpec) -> Result<&'a Subckt> {
    nl.get(&spec.name).ok_or_else(|| Error(format!("{}: no subcircuit {}", path.display(), spec.name)))
}

/// The subcircuits a deck holds. The plain netlist's file holds the whole library: only the
/// cell. Magic's file may hold sub-cells the cell instantiates: all of them.
pub fn deck_subckts(netlist_kind: &str, nl: &netlist::Netlist, sub: &Subckt) -> String {
    match netlist_kind {
        "plain" => sub.to_spice(),
        _ => nl.subckts.iter().map(|s| s.to_spice()).collect::<Vec<_>>().join(""),
    }
}

/// The instance line's nodes: each port of the subcircuit, by name, to its node: the driven pin
/// to `in_<tag>`, the output to `out_<tag>`, the other inputs to their level in `ties`, the
/// supplies to theirs.
pub fn connect(sub: &Subckt, spec: &CellSpec, pin: &str, ties: &State, tag: &str) -> Result<String> {
    let mut nodes = Vec::new();
    let mut seen = Vec::new();
    for p in &sub.ports {
        let node = if p.eq_ignore_ascii_case(pin) {
            format!("in_{tag}")
        } else if p.eq_ignore_ascii_case(&spec.output) {
            format!("out_{tag}")
        } else if let Some((_, high)) = ties.iter().find(|(q, _)| p.eq_ignore_ascii_case(q)) {
            if *high { "vpwr".to_string() } else { "0".to_string() }
        } else if let Some((_, _, n)) = spec.supplies.iter().find(|(q, _, _)| p.eq_ignore_ascii_case(q)) {
            n.to_string()
        } else {
            bail!(
                "{}:{}: subcircuit {} has port '{}', which {} does not have",
                sub.file.display(),
                sub.line,
                sub.name,
                p,
                spec.name
            );
        };
        seen.push(p.to_ascii_uppercase());
        nodes.push(node);
    }
    let want = spec.inputs.iter().map(String::as_str).chain([spec.output.as_str()]).chain(spec.supplies.iter().map(|s| s.0));
    for w in want {
        if !seen.iter().any(|s| s == &w.to_ascii_uppercase()) {
            bail!(
                "{}:{}: subcircuit {} has no port '{}' (ports: {})",
                sub.file.display(),
                sub.line,
                sub.name,
                w,
                sub.ports.join(" ")
            );
        }
    }
    for i in &spec.inputs {
        if i != pin && !ties.iter().any(|(q, _)| q == i) {
            bail!("{}: input {i} has no level in the state of pin {pin}", spec.name);
        }
    }
    Ok(nodes.join(" "))
}

/// The devices that drive the output to `high` (true: VPWR) when it is enabled (the
/// specification, section 4.4: the driver whose release three_state_disable measures): those
/// with a drain or source on the output port, of the polarity that pulls toward that rail
/// (pfets to VPWR, nfets to VGND). einvp_2's kit netlist: X2 and X6 to VPWR, X4 and X9 to VGND.
/// None stops with an error naming the subcircuit.
pub fn drivers<'a>(sub: &'a Subckt, spec: &CellSpec, high: bool) -> Result<Vec<&'a Device>> {
    let out = |n: &str| n.eq_ignore_ascii_case(&spec.output);
    let found: Vec<&Device> =
        sub.devices.iter().filter(|d| (out(&d.drain) || out(&d.source)) && d.is_pfet() == high).collect();
    if found.is_empty() {
        bail!(
            "{}:{}: subcircuit {} has no {} on its output {}: nothing drives it {}",
            sub.file.display(),
            sub.line,
            sub.name,
            if high { "pfet" } else { "nfet" },
            spec.output,
            if high { "high" } else { "low" }
        );
    }
    Ok(found)
}

/// The ngspice vector of device `d`'s drain current inside the cell instance `X<tag>` of a
/// deck: the kit's device models are subcircuits whose MOSFET is `m<model>` (the note "Kit and
/// tool facts"), so the vector is `@m.x<tag>.<instance>.m<model>[id]`, in lower case. It must
/// be saved before the transient. Its sign does not follow the drain terminal (ngspice's BSIM4
/// reports the channel current in the direction it flows), so a sum takes magnitudes.
pub fn drain_current(tag: &str, d: &Device) -> String {
    format!("@m.x{tag}.{}.m{}[id]", d.instance_name(), d.model).to_ascii_lowercase()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::fixtures::*;

    #[test]
    fn ports_connect_by_name_in_any_order() {
        let spec = nand3();
        let c = &spec.copies[2]; // B, starting low
        let arc = |s: &Subckt| connect(s, &spec, &c.pin, &c.ties, "b");
        let kit_order = sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(arc(&kit_order).unwrap(), "vpwr in_b vpwr 0 0 vpwr vpwr out_b");
        let magic_order = sub(&["VPWR", "Y", "b", "VGND", "C", "A", "VNB", "VPB"]);
        assert_eq!(arc(&magic_order).unwrap(), "vpwr out_b in_b 0 vpwr vpwr 0 vpwr");
        let e = arc(&sub(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR"])).unwrap_err();
        assert!(e.0.contains("x.spice:3") && e.0.contains("no port 'Y'"), "{}", e.0);
        let e = arc(&sub(&["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"])).unwrap_err();
        assert!(e.0.contains("port 'D'"), "{}", e.0);
        // A state that leaves an input without a level.
        let e = connect(&kit_order, &spec, "B", &vec![("A".to_string(), true)], "b").unwrap_err();
        assert!(e.0.contains("has port 'C', which sky130_fd_sc_hd__nand3_1 does not have"), "{}", e.0);
    }

    #[test]
    fn einvp_2s_drivers_are_the_devices_on_its_output_of_each_polarity() {
        let kit = Kit::open(None, "sky130A", None, None).expect("the kit ($PDK_ROOT/sky130A) is needed");
        let nl = netlist::read_spice(&kit.hd_netlist).unwrap();
        let sub = nl.get("sky130_fd_sc_hd__einvp_2").unwrap();
        let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
        let spec = spec_of(&lib_of("sky130_fd_sc_hd__einvp_2", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "sky130_fd_sc_hd__einvp_2").unwrap();
        let names = |high: bool| drivers(sub, &spec, high).unwrap().iter().map(|d| d.name.clone()).collect::<Vec<_>>();
        // The kit's netlist: X2 and X6 (pfet_01v8_hvt, a_215_309# - Z), X4 and X9 (nfet_01v8, Z - a_204_47#).
        assert_eq!(names(true), vec!["X2", "X6"]);
        assert_eq!(names(false), vec!["X4", "X9"]);
        let x4 = drivers(sub, &spec, false).unwrap()[0];
        assert_eq!(drain_current("te_2_0h", x4), "@m.xte_2_0h.x4.msky130_fd_pr__nfet_01v8[id]");
        // A cell with no device on its output of that polarity is refused, naming the file.
        let nand = nl.get("sky130_fd_sc_hd__nand3_1").unwrap();
        let mut s2 = spec.clone();
        s2.output = "Q".into();
        let e = drivers(nand, &s2, true).unwrap_err();
        assert!(e.0.contains("sky130_fd_sc_hd.spice") && e.0.contains("no pfet on its output Q"), "{}", e.0);
    }
}

