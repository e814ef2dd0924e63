//! The transient deck of a cell (the specification, section 4.4). One deck
//! (`templates/cell_tran.sp`) holds a copy of the cell per timing group and sensitising state,
//! each with its own ramp source and load (`templates/cell_arc.sp`; a three_state_enable copy
//! also its pull switch, `cell_arc_enable.sp`, a three_state_disable copy the source that holds
//! its output, `cell_arc_disable.sp`), and loops over (slew, load) points inside one ngspice
//! session (`alter` of the sources and loads, `templates/cell_arc_alter.sp`), since loading the
//! models costs seconds per process. Every edge starts from the steady state of the DC
//! operating point: each combinational state has a copy whose pin starts low and rises and one
//! whose pin starts high and falls, and each point is one transient in which every pin makes
//! that one edge (an edge measured shortly after the opposite one reads the history of a
//! stack's internal node, which takes tens of ns to settle). Each copy's load is the point's
//! index less the output's own capacitance for the edge its output makes (`Grid::own`).
//! einvp_2's three_state_enable group is measured with a pull on the output (`R_PULL`), its
//! three_state_disable group as the release of the driver (`DISABLE_HOLD`,
//! `DISABLE_FRACTION`). Imports the deck templates, the grid's points, the bounds and the
//! cell's instances.
use super::bounds::{checked_bound, time_point_bound};
use super::grid::{Point, T_DELAY};
use super::instance::{connect, drain_current, drivers};
use super::job::{sci, Job};
use super::spec::ArcKind;
use crate::measure::Edge;
use crate::sim::deck::fill_template;
use crate::error::Result;
use crate::sim::deck::Deck;

/// three_state_enable (the specification, section 4.4): the pull on the output, to the rail
/// opposite the level the enabled output is driven to (ohms), through a switch that opens at
/// T_DELAY / 2, before the related pin starts to rise (the output then floats there on its load
/// until the cell drives it). The input pin charge runs pull a three-state pin's output the
/// same way (`pincap`).
pub const R_PULL: f64 = 20e3;

/// three_state_disable (the specification, section 4.4): the release of the driver, a property
/// of the cell and not of the load. The output is held by an ideal source at `DISABLE_HOLD` of
/// the supply from the level it is enabled to (0.18 V for 0 -> Z, 1.62 V for 1 -> Z at 1.8 V),
/// so that its drivers (`instance::drivers`: the devices on the output of the polarity that
/// drives that level) conduct as they do holding it; the driving current is the sum of the
/// magnitudes of their drain currents, and the release is the last time it falls through
/// `DISABLE_FRACTION` of its value before the edge (`measure::release_delay`).
///
/// Why these: held at a tenth of the supply the drivers stay in their linear region, as when
/// they hold the rail, and their current (tens of microamperes) stands far above what the
/// enable pin's ramp couples through the stack's middle node (under a microampere at the
/// slowest ramp); held at 1 % of the supply that coupled charge moved the release at the
/// kit's slowest slew by 150-280 ps (probe runs on the kit's einvp_2 at tt, 100 C, holds of
/// 0.009 to 0.18 V). A tenth of the current before the edge: the driver then conducts a tenth
/// of what it did enabled, with the output near its level: the stack is released.
pub const DISABLE_HOLD: f64 = 0.1;
pub const DISABLE_FRACTION: f64 = 0.1;

/// Corners of one PULSE input source over a point: delay end, ramp ends, high end, fall end.
const PULSE_CORNERS: usize = 5;

impl Job<'_> {
    /// The deck of a group of (slew, load) points: one copy of the cell per group and state
    /// (`CellSpec::copies`), each with its own ramp source, load, and for a three-state group
    /// its pull (`templates/cell_arc*.sp`).
    pub fn deck(&self, name: &str, points: &[Point]) -> Result<Deck> {
        let mut arcs = String::new();
        let mut alters = String::new();
        let mut vectors = Vec::new();
        let mut saves = Vec::new();
        let mut currents = String::new();
        let mut corners = 0;
        let vdd = self.corner.vdd;
        for c in &self.spec.copies {
            let g = &self.spec.groups[c.group];
            let tag = c.tag.clone();
            let (v1, v2) = if c.start_high { (vdd, 0.0) } else { (0.0, vdd) };
            let ties: Vec<String> = c
                .ties
                .iter()
                .map(|(p, h)| format!("{p} tied {}", if *h { "high (VPWR)" } else { "low (VGND)" }))
                .collect();
            let ties = if ties.is_empty() { "no other input".to_string() } else { ties.join(", ") };
            // The pull of a three-state copy goes to the rail opposite the driven level.
            let (rail_node, rail_name) = if c.value { ("0", "VGND") } else { ("vpwr", "VPWR") };
            let mut fill = vec![
                ("arc", tag.clone()),
                ("pin", c.pin.clone()),
                ("out", self.spec.output.clone()),
                ("sense", g.sense.clone()),
                ("timing_type", g.timing_type.clone()),
                ("ties", ties),
                ("v1", format!("{v1}")),
                ("v2", format!("{v2}")),
                ("start", if c.start_high { "starts high and falls" } else { "starts low and rises" }.to_string()),
                ("nodes", connect(self.sub, self.spec, &c.pin, &c.ties, &tag)?),
                ("cell", self.sub.name.clone()),
            ];
            let template = match c.kind {
                ArcKind::Combinational => "cell_arc.sp",
                ArcKind::Disable => {
                    let ds = drivers(self.sub, self.spec, c.value)?;
                    let hold = if c.value { vdd * (1.0 - DISABLE_HOLD) } else { vdd * DISABLE_HOLD };
                    let hold_what = format!(
                        "{} % of the supply from {}, the level it is enabled to",
                        DISABLE_HOLD * 100.0,
                        if c.value { "VPWR" } else { "VGND" }
                    );
                    let names: Vec<String> = ds.iter().map(|d| d.instance_name()).collect();
                    fill.push(("hold", sci(hold)));
                    fill.push(("hold_what", hold_what));
                    fill.push(("drivers", names.join(" ")));
                    let ids: Vec<String> = ds.iter().map(|d| drain_current(&tag, d)).collect();
                    let sum = ids.iter().map(|v| format!("abs({v})")).collect::<Vec<_>>().join(" + ");
                    currents.push_str(&format!("  let idrv_{tag} = {sum}\n"));
                    saves.extend(ids);
                    "cell_arc_disable.sp"
                }
                ArcKind::Enable => {
                    corners += 3;
                    fill.push(("rail", rail_node.to_string()));
                    fill.push(("rail_name", rail_name.to_string()));
                    fill.push(("topen", sci(T_DELAY * 0.5)));
                    fill.push(("tclosed", sci(T_DELAY * 0.6)));
                    "cell_arc_enable.sp"
                }
            };
            arcs.push_str(&fill_template(template, &fill)?);
            // PULSE's first transition takes its TR: the fall time for a pin that starts high.
            let (r1, r2) = if c.start_high { ("$&pf", "$&pr") } else { ("$&pr", "$&pf") };
            alters.push_str(&fill_template(
                "cell_arc_alter.sp",
                &[
                    ("arc", tag.clone()),
                    ("v1", format!("{v1}")),
                    ("v2", format!("{v2}")),
                    ("r1", r1.to_string()),
                    ("r2", r2.to_string()),
                    ("load", if c.out_edge() == Edge::Rise { "pcr" } else { "pcf" }.to_string()),
                ],
            )?);
            vectors.push(format!("v(in_{tag}) v(out_{tag})"));
            if c.kind == ArcKind::Disable {
                vectors.push(format!("idrv_{tag}"));
            }
        }
        let col = |f: &dyn Fn(&Point) -> f64| points.iter().map(|p| sci(f(p))).collect::<Vec<_>>().join(" ");
        let corners = corners + PULSE_CORNERS * self.spec.copies.len();
        let bounds = points
            .iter()
            .map(|p| checked_bound(time_point_bound(p.t_stop(), p.tmax, corners), name))
            .collect::<Result<Vec<_>>>()?;
        let text = fill_template(
            "cell_tran.sp",
            &[
                ("cell", self.spec.name.to_string()),
                ("corner", self.corner.name.to_string()),
                ("temp", format!("{}", self.corner.temp)),
                ("vdd", format!("{}", self.corner.vdd)),
                ("netlist", self.kind.to_string()),
                ("npoints", points.len().to_string()),
                ("output", "tran.dat".to_string()),
                ("model_lib", self.kit.model_lib().display().to_string()),
                ("section", self.corner.process.to_string()),
                ("subckts", self.subckts.clone()),
                ("rpull", sci(R_PULL)),
                ("arcs", arcs),
                ("tdel", col(&|_| T_DELAY)),
                ("trise", col(&|p| p.t_rise)),
                ("tfall", col(&|p| p.t_fall)),
                ("thigh", col(&|p| p.t_high())),
                ("tstop", col(&|p| p.t_stop())),
                ("tmax", col(&|p| p.tmax)),
                ("cloadr", col(&|p| p.c_rise)),
                ("cloadf", col(&|p| p.c_fall)),
                ("saves", saves.iter().map(|v| format!(" {v}")).collect::<String>()),
                ("currents", currents),
                ("alters", alters),
                ("vectors", vectors.join(" ")),
                ("bounds", bounds.iter().map(|b| b.to_string()).collect::<Vec<_>>().join(" ")),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, outputs: vec!["tran.dat".into()], inputs: self.models.clone() })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bounds::{deck_bounds, BOUND_EXTRA};
    use crate::cells::fixtures::*;

    #[test]
    fn deck_holds_every_arc_connected_by_name_and_every_point() {
        with_nand3_job("deck", |job| {
            let d = job.deck("t", &[point(1e-12), point(2e-12)]).unwrap();
            let t = &d.text;
            assert!(t.contains("set num_threads=1") && t.contains("option temp=150"));
            assert!(t.contains(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y"));
            // Kit port order A B C VGND VNB VPB VPWR Y: the arc's pin to its source, the others high.
            assert!(t.contains("Xa_0_0l in_a_0_0l vpwr vpwr 0 0 vpwr vpwr out_a_0_0l sky130_fd_sc_hd__nand3_1"));
            assert!(t.contains("Xb_1_0h vpwr in_b_1_0h vpwr 0 0 vpwr vpwr out_b_1_0h sky130_fd_sc_hd__nand3_1"));
            assert!(t.contains("Xc_2_0l vpwr vpwr in_c_2_0l 0 0 vpwr vpwr out_c_2_0l sky130_fd_sc_hd__nand3_1"));
            // A pin starting low rises over its rise time; one starting high falls over its fall time.
            assert!(t.contains("alter @vc_2_0l[pulse] = [ 0 1.8 $&pd $&pr $&pf $&ph 1 ]"));
            assert!(t.contains("alter @vc_2_0h[pulse] = [ 1.8 0 $&pd $&pf $&pr $&ph 1 ]"));
            assert!(t.contains("while i < 2"));
            assert!(t.contains("compose vstep values 1.0000000000e-12 2.0000000000e-12 0\n"));
            assert!(t.contains("wrdata tran.dat v(in_a_0_0l) v(out_a_0_0l) v(in_a_0_0h) v(out_a_0_0h) v(in_b_1_0l)"));
            assert!(!t.contains("{{"));
            // One bound per point, set anew before each transient and checked after it.
            let (p1, p2) = (point(1e-12), point(2e-12));
            let b: Vec<usize> = [&p1, &p2].iter().map(|p| time_point_bound(p.t_stop(), p.tmax, 30)).collect();
            assert!(b[0] > b[1] && b[1] > BOUND_EXTRA);
            assert!(t.contains(&format!("compose vbound values {} {} 0\n", b[0], b[1])), "{t}");
            assert_eq!(deck_bounds(t), Some(b));
            assert!(t.contains("  delete all\n  save all\n  stop after $&pb\n  tran $&pm $&ps 0 $&pm\n"));
            // Each copy's load alters to the point's load of the edge its output makes.
            assert!(t.contains("compose vloadr values 1.0000000000e-15 1.0000000000e-15 0\n"), "{t}");
            assert!(t.contains("alter ca_0_0l $&pcf\n") && t.contains("alter ca_0_0h $&pcr\n"), "{t}");
            assert!(t.contains("  if nt ge pb\n"));
        });
    }

    #[test]
    fn a_disable_copy_holds_its_output_and_writes_its_drivers_current() {
        with_kit_job(einvp2(), "deck-disable", |job| {
            let d = job.deck("t", &[point(1e-12)]).unwrap();
            let t = &d.text;
            // TE's disable copies: A=1 (0 -> Z) held at 10 % of 1.8 V, A=0 (1 -> Z) at 90 %.
            let dis: Vec<_> = job.spec.copies.iter().filter(|c| c.kind == ArcKind::Disable).collect();
            assert_eq!(dis.len(), 2);
            for c in dis {
                let (hold, ids) = if c.value { ("1.6200000000e0", ["x2", "x6"]) } else { ("1.8000000000e-1", ["x4", "x9"]) };
                let model = if c.value { "pfet_01v8_hvt" } else { "nfet_01v8" };
                assert!(t.contains(&format!("Vh{0} out_{0} 0 {hold}\n", c.tag)), "{t}");
                let v: Vec<String> = ids.iter().map(|x| format!("@m.x{}.{x}.msky130_fd_pr__{model}[id]", c.tag)).collect();
                assert!(t.contains(&format!("  let idrv_{} = abs({}) + abs({})\n", c.tag, v[0], v[1])), "{t}");
                assert!(t.contains(&format!(" {} {}", v[0], v[1])) && t.contains("  save all @m."), "{t}");
                assert!(t.contains(&format!("v(in_{0}) v(out_{0}) idrv_{0}", c.tag)), "{t}");
            }
            // The currents are formed after the transient and before they are written.
            let (l, w) = (t.find("  let idrv_").unwrap(), t.find("  wrdata tran.dat").unwrap());
            assert!(t.find("  tran $&pm").unwrap() < l && l < w);
            assert!(!t.contains("{{"));
        });
    }
}
