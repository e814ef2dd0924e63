//! What savt knows of a cell it characterises (the specification, sections 1.2, 4.4, 4.5): read
//! from the kit's Liberty of the corner's grid reference, its pins, the output's `function` and
//! `three_state`, and the output's timing groups (related_pin, timing_sense, timing_type), never
//! a table value (`cell_spec`). The conditions of each arc come from the function (`logic`): a
//! group is run in every state of the other inputs that sensitises it, as copies of the cell in
//! the transient deck (`Copy`). A pin the output follows in both senses (xor2_1, mux2i_1's S)
//! has a positive_unate and a negative_unate group, each run in its own states. Imports the
//! Liberty reader, the function parser and the edges of `measure`.
use crate::bail;
use crate::error::{Error, Result};
use crate::liberty;
use crate::measure::Edge;
use std::path::Path;

/// What a timing group measures.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    /// `combinational`: the output follows the related pin in the group's sense.
    Combinational,
    /// `three_state_enable`: the related pin's edge takes the output from high impedance to
    /// driven.
    Enable,
    /// `three_state_disable`: the related pin's edge releases the driven output.
    Disable,
}

/// A state of the other inputs: each input and its level (true: VPWR).
pub type State = Vec<(String, bool)>;

/// `A1=0,A2=1` (`-` for a cell of one input).
pub fn state_text(s: &State) -> String {
    if s.is_empty() {
        return "-".to_string();
    }
    s.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect::<Vec<_>>().join(",")
}

/// One timing group of the cell's output, as the kit's Liberty has it, with every state of the
/// other inputs that sensitises it (from the cell's function).
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub pin: String,
    pub sense: String,
    pub timing_type: String,
    pub kind: ArcKind,
    pub states: Vec<State>,
}

/// One copy of the cell in a transient deck: a group's related pin driven by a ramp (it rises,
/// then falls), the other inputs tied to one sensitising state.
#[derive(Debug, Clone, PartialEq)]
pub struct Copy {
    pub group: usize,
    pub state: usize,
    /// Node and element suffix, unique in the deck (`b1_2_0`: pin, group, state).
    pub tag: String,
    pub pin: String,
    pub ties: State,
    pub kind: ArcKind,
    /// Combinational: the output's level once the input has risen. Enable and disable: the level
    /// the enabled output is driven to.
    pub value: bool,
    /// The related pin starts high (from the operating point) and falls; else it starts low and
    /// rises. Each edge is measured from the steady state of the operating point, so a
    /// combinational state has a copy of each; an enable copy rises, a disable copy falls.
    pub start_high: bool,
}

impl Copy {
    /// The related pin's edge.
    pub fn in_edge(&self) -> Edge {
        if self.start_high { Edge::Fall } else { Edge::Rise }
    }
    /// The output's edge (combinational and enable copies; a disable copy's output is released).
    pub fn out_edge(&self) -> Edge {
        let rises = match self.kind {
            ArcKind::Combinational => self.value != self.start_high,
            _ => self.value,
        };
        if rises { Edge::Rise } else { Edge::Fall }
    }
}

/// What savt knows of a cell it characterises: read from the kit's Liberty of the corner's grid
/// reference (pins, function, three_state and timing groups; never a table value), with the
/// sensitising states of each group worked out from the function (`cell_spec`).
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    /// `function` and `three_state` as the kit writes them.
    pub function: String,
    pub three_state: Option<String>,
    pub groups: Vec<Group>,
    pub copies: Vec<Copy>,
    /// Where the kit's Liberty writes a capacitance on the output pin (einvp_2's Z), every state
    /// of the inputs in which the output is in high impedance: the states its own capacitance
    /// is measured in (the specification, section 4.4); empty where the kit writes none.
    pub output_cap_states: Vec<State>,
    /// Supply ports: name, Liberty pg_type, node in the deck.
    pub supplies: Vec<(&'static str, &'static str, &'static str)>,
}

/// The supply ports of every hd cell: name, pg_type, node in the decks.
pub const SUPPLIES: [(&str, &str, &str); 4] = [
    ("VGND", "primary_ground", "0"),
    ("VNB", "pwell", "0"),
    ("VPB", "nwell", "vpwr"),
    ("VPWR", "primary_power", "vpwr"),
];

impl CellSpec {
    /// Every state of the other inputs in which an input pin has an arc (the states of its
    /// groups, each once, in order): the states its pin capacitance is measured in.
    pub fn pin_states(&self, pin: &str) -> Vec<State> {
        let mut out: Vec<State> = Vec::new();
        for g in self.groups.iter().filter(|g| g.pin == pin) {
            for s in &g.states {
                if !out.contains(s) {
                    out.push(s.clone());
                }
            }
        }
        out
    }
}

/// A cell's pins, function, three_state and timing groups from the kit's Liberty `lib` (file
/// `path`), and each group's sensitising states from the function (the specification, section
/// 4.4):
/// - combinational, related pin P, sense s: every state of the other inputs in which the output
///   is enabled with P at either level and follows P in sense s (positive_unate: 1 with P high,
///   0 with P low; negative_unate the reverse); a pin the output follows in both senses
///   (xor2_1, mux2i_1 S) has a group of each sense, each with its own states;
/// - three_state_enable and three_state_disable, related pin P: every state of the other
///   inputs in which P's level decides whether the output is enabled; the enabling edge must be
///   P's rise (positive_unate, as the kit writes einvp_2's TE) and the disabling one its fall
///   (negative_unate): the decks raise every related pin first and lower it second.
///
/// A group without a sensitising state, a sense the function contradicts, or a pin the function
/// does not name stops with an error naming the file and line.
pub fn cell_spec(lib: &liberty::read::Stmt, path: &Path, name: &str) -> Result<CellSpec> {
    let origin = path.display().to_string();
    let cell = liberty::read::groups(lib, "cell")
        .find(|g| liberty::read::group_args(g).first().map(String::as_str) == Some(name))
        .ok_or_else(|| Error(format!("{origin}: no cell \"{name}\"")))?;
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for p in liberty::read::groups(cell, "pin") {
        let pin = liberty::read::group_args(p).first().cloned().unwrap_or_default();
        match liberty::read::simple(p, "direction") {
            Some("input") => inputs.push(pin),
            Some("output") => outputs.push((pin, p)),
            other => bail!("{origin}:{}: pin {pin} of {name}: direction {other:?}, not input or output", p.line()),
        }
    }
    let [(output, opin)] = <[_; 1]>::try_from(outputs).map_err(|o: Vec<_>| {
        Error(format!("{origin}:{}: cell {name} has {} output pins; savt characterises cells of one output", cell.line(), o.len()))
    })?;
    let at = |what: &str| format!("{origin}:{} ({name} pin {output} {what})", opin.line());
    let function = liberty::read::simple(opin, "function")
        .ok_or_else(|| Error(format!("{origin}:{}: {name} pin {output} has no function", opin.line())))?
        .to_string();
    let f = crate::logic::parse(&function, &at("function"))?;
    let three_state = liberty::read::simple(opin, "three_state").map(str::to_string);
    let ts = match &three_state {
        Some(s) => Some(crate::logic::parse(s, &at("three_state"))?),
        None => None,
    };
    for p in f.pins().iter().chain(ts.iter().flat_map(|e| e.pins()).collect::<Vec<_>>().iter()) {
        if !inputs.contains(p) {
            bail!("{}: names '{p}', which is not an input pin of the cell (inputs: {})", at("function"), inputs.join(" "));
        }
    }
    let level = |assign: &[(String, bool)], p: &str| assign.iter().find(|(q, _)| q == p).map(|(_, v)| *v);
    let mut groups = Vec::new();
    for tg in liberty::read::groups(opin, "timing") {
        let line = tg.line();
        let pin = liberty::read::simple(tg, "related_pin")
            .ok_or_else(|| Error(format!("{origin}:{line}: timing group of {name} has no related_pin")))?
            .to_string();
        let sense = liberty::read::simple(tg, "timing_sense")
            .ok_or_else(|| Error(format!("{origin}:{line}: timing group of {name} has no timing_sense")))?
            .to_string();
        let timing_type = liberty::read::simple(tg, "timing_type").unwrap_or("combinational").to_string();
        if !inputs.contains(&pin) {
            bail!("{origin}:{line}: related_pin {pin} is not an input pin of {name}");
        }
        let kind = match timing_type.as_str() {
            "combinational" => ArcKind::Combinational,
            "three_state_enable" => ArcKind::Enable,
            "three_state_disable" => ArcKind::Disable,
            t => bail!("{origin}:{line}: timing_type {t} of {name}: savt measures combinational, three_state_enable and three_state_disable groups"),
        };
        if !matches!(sense.as_str(), "positive_unate" | "negative_unate") {
            bail!("{origin}:{line}: timing_sense {sense} of {name}: the kit writes non-unate arcs as a positive_unate and a negative_unate group, and savt does too");
        }
        let others: Vec<&String> = inputs.iter().filter(|q| **q != pin).collect();
        let mut states = Vec::new();
        for m in 0..1usize << others.len() {
            let state: State = others.iter().enumerate().map(|(k, q)| ((*q).clone(), m >> k & 1 == 1)).collect();
            let with = |v: bool| {
                let mut a = state.clone();
                a.push((pin.clone(), v));
                a
            };
            let (lo, hi) = (with(false), with(true));
            let enabled = |a: &State| -> Result<bool> {
                match &ts {
                    Some(e) => Ok(!e.eval(&|p: &str| level(a, p))?),
                    None => Ok(true),
                }
            };
            let out = |a: &State| f.eval(&|p: &str| level(a, p));
            let (en_lo, en_hi) = (enabled(&lo)?, enabled(&hi)?);
            let take = match kind {
                ArcKind::Combinational => {
                    en_lo && en_hi && out(&lo)? != out(&hi)? && out(&hi)? == (sense == "positive_unate")
                }
                ArcKind::Enable | ArcKind::Disable => en_lo != en_hi,
            };
            if take {
                if kind != ArcKind::Combinational {
                    let want = if kind == ArcKind::Enable { "positive_unate" } else { "negative_unate" };
                    if !en_hi || sense != want {
                        bail!(
                            "{origin}:{line}: {timing_type} from {pin} of {name} ({sense}): savt measures an enable on the \
                             related pin's rise (positive_unate) and a disable on its fall (negative_unate); \
                             the function enables the output with {pin} {}",
                            if en_hi { "high" } else { "low" }
                        );
                    }
                }
                states.push(state);
            }
        }
        if states.is_empty() {
            bail!(
                "{origin}:{line}: the {sense} {timing_type} group from {pin} of {name}: no state of the other inputs \
                 sensitises it in the function \"{function}\"{}",
                three_state.as_ref().map(|s| format!(" (three_state \"{s}\")")).unwrap_or_default()
            );
        }
        groups.push(Group { pin, sense, timing_type, kind, states });
    }
    if groups.is_empty() {
        bail!("{origin}:{}: {name} pin {output} has no timing group", opin.line());
    }
    let mut copies = Vec::new();
    for (gi, g) in groups.iter().enumerate() {
        for (si, s) in g.states.iter().enumerate() {
            let mut hi = s.clone();
            hi.push((g.pin.clone(), true));
            // Combinational: the output once the pin has risen; enable and disable: the enabled
            // output (the pin high).
            let value = f.eval(&|p: &str| level(&hi, p))?;
            let starts: &[bool] = match g.kind {
                ArcKind::Combinational => &[false, true],
                ArcKind::Enable => &[false],
                ArcKind::Disable => &[true],
            };
            for &start_high in starts {
                copies.push(Copy {
                    group: gi,
                    state: si,
                    tag: format!("{}_{gi}_{si}{}", g.pin.to_ascii_lowercase(), if start_high { "h" } else { "l" }),
                    pin: g.pin.clone(),
                    ties: s.clone(),
                    kind: g.kind,
                    value,
                    start_high,
                });
            }
        }
    }
    // The output's own capacitance is measured where the kit writes one (only whether it
    // writes one is read, never the value), with the output in high impedance.
    let mut output_cap_states = Vec::new();
    if liberty::read::simple(opin, "capacitance").is_some() {
        let Some(e) = &ts else {
            bail!(
                "{}: the kit writes a capacitance on output {output} of {name}, which has no three_state: savt measures an output's own capacitance in high impedance only",
                at("capacitance")
            );
        };
        for m in 0..1usize << inputs.len() {
            let state: State = inputs.iter().enumerate().map(|(k, q)| (q.clone(), m >> k & 1 == 1)).collect();
            if e.eval(&|p: &str| level(&state, p))? {
                output_cap_states.push(state);
            }
        }
        if output_cap_states.is_empty() {
            bail!("{}: three_state {:?} is never true: the output's own capacitance has no state to be measured in", at("three_state"), three_state);
        }
    }
    Ok(CellSpec {
        name: name.to_string(),
        inputs,
        output,
        function,
        three_state,
        groups,
        copies,
        output_cap_states,
        supplies: SUPPLIES.to_vec(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::fixtures::*;
    use crate::cells::pincap::{output_copies, pin_copies};

    #[test]
    fn sensitising_states_come_from_the_function() {
        // a21oi_2: B1 sensitises with A1&A2 false: three states; A1 only with A2=1, B1=0.
        let g = [("A1", "negative_unate", "combinational"), ("A2", "negative_unate", "combinational"), ("B1", "negative_unate", "combinational")];
        let s = spec_of(&lib_of("c", &["A1", "A2", "B1"], "Y", "(!A1&!B1) | (!A2&!B1)", None, &g), "c").unwrap();
        let texts = |gi: usize| s.groups[gi].states.iter().map(state_text).collect::<Vec<_>>();
        assert_eq!(texts(0), vec!["A2=1,B1=0"]);
        assert_eq!(texts(2), vec!["A1=0,A2=0", "A1=1,A2=0", "A1=0,A2=1"]);
        // Each state twice: the pin starting low and starting high.
        assert_eq!(s.copies.len(), 10);
        assert!(s.copies.iter().all(|c| !c.value && c.out_edge() == if c.start_high { Edge::Rise } else { Edge::Fall }));
        // xor2_1: each pin non-unate, written as a positive and a negative group, one state each.
        let g = [("A", "positive_unate", "combinational"), ("A", "negative_unate", "combinational"), ("B", "positive_unate", "combinational"), ("B", "negative_unate", "combinational")];
        let s = spec_of(&lib_of("x", &["A", "B"], "X", "(A&!B) | (!A&B)", None, &g), "x").unwrap();
        assert_eq!(s.groups.iter().map(|g| state_text(&g.states[0])).collect::<Vec<_>>(), vec!["B=0", "B=1", "A=0", "A=1"]);
        assert_eq!(
            s.copies.iter().map(|c| (c.value, c.out_edge())).collect::<Vec<_>>(),
            vec![
                (true, Edge::Rise),
                (true, Edge::Fall),
                (false, Edge::Fall),
                (false, Edge::Rise),
                (true, Edge::Rise),
                (true, Edge::Fall),
                (false, Edge::Fall),
                (false, Edge::Rise)
            ]
        );
        // einvp_2: A->Z with TE=1 only; TE's enable and disable in both states of A.
        let g = [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"), ("TE", "negative_unate", "three_state_disable")];
        let s = spec_of(&lib_of("e", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "e").unwrap();
        assert_eq!(s.groups[0].states, vec![vec![("TE".to_string(), true)]]);
        assert_eq!(s.groups[1].states.len(), 2);
        assert_eq!(s.groups[2].kind, ArcKind::Disable);
        // Enable copies: A=0 drives Z to 1, A=1 to 0.
        let en: Vec<(String, bool)> = s.copies.iter().filter(|c| c.kind == ArcKind::Enable).map(|c| (state_text(&c.ties), c.value)).collect();
        assert_eq!(en, vec![("A=0".to_string(), true), ("A=1".to_string(), false)]);
        // The TE pin's charge copies are pulled to the rail opposite the enabled level; A's not.
        let pc = pin_copies(&s).unwrap();
        assert_eq!(pc.iter().map(|c| (c.pin.as_str(), c.pull)).collect::<Vec<_>>(), vec![("A", None), ("TE", Some(false)), ("TE", Some(true))]);
        // No capacitance on Z in this made-up library: none measured.
        assert!(s.output_cap_states.is_empty());
        // With one (as the kit writes on einvp_2's Z): measured in each state with Z in high
        // impedance, TE=0 and A at either level, as copies ramping Z itself.
        let lib = lib_of("e", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g).replace("direction : \"output\";", "direction : \"output\"; capacitance : 0.0025;");
        let s = spec_of(&lib, "e").unwrap();
        assert_eq!(s.output_cap_states.iter().map(state_text).collect::<Vec<_>>(), vec!["A=0,TE=0", "A=1,TE=0"]);
        let outs: Vec<(String, String, bool, bool)> =
            output_copies(&s).iter().map(|c| (c.pin.clone(), state_text(&c.state), c.pull.is_none(), c.output)).collect();
        assert_eq!(outs, vec![("Z".into(), "A=0,TE=0".into(), true, true), ("Z".into(), "A=1,TE=0".into(), true, true)]);
        assert!(pin_copies(&s).unwrap().iter().all(|c| !c.output));
        // A capacitance on an output with no three_state: refused, naming the file.
        let lib = lib_of("b", &["A"], "X", "(A)", None, &[("A", "positive_unate", "combinational")]).replace("direction : \"output\";", "direction : \"output\"; capacitance : 0.0025;");
        let e = spec_of(&lib, "b").unwrap_err();
        assert!(e.0.starts_with("m.lib:") && e.0.contains("in high impedance only"), "{}", e.0);
        // clkbuf_8: one positive state.
        let s = spec_of(&lib_of("b", &["A"], "X", "(A)", None, &[("A", "positive_unate", "combinational")]), "b").unwrap();
        assert_eq!((s.copies.len(), s.copies[0].value, state_text(&s.copies[0].ties)), (2, true, "-".to_string()));
    }

    #[test]
    fn a_group_the_function_contradicts_is_refused_with_its_line() {
        // nand3_1 with a positive_unate group: no state sensitises it.
        let g = [("A", "positive_unate", "combinational")];
        let e = spec_of(&lib_of("n", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)", None, &g), "n").unwrap_err();
        assert!(e.0.starts_with("m.lib:") && e.0.contains("positive_unate combinational group from A") && e.0.contains("no state"), "{}", e.0);
        // An enable written negative_unate (the kit writes TE's enable positive_unate).
        let g = [("TE", "negative_unate", "three_state_enable")];
        let e = spec_of(&lib_of("e", &["A", "TE"], "Z", "(!A)", Some("(TE')"), &g), "e").unwrap_err();
        assert!(e.0.contains("three_state_enable from TE"), "{}", e.0);
        // A function naming a pin the cell does not have; a non_unate sense; no group.
        let e = spec_of(&lib_of("q", &["A"], "Y", "(!A&Q)", None, &[("A", "negative_unate", "combinational")]), "q").unwrap_err();
        assert!(e.0.contains("names 'Q'"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A", "B"], "Y", "A^B", None, &[("A", "non_unate", "combinational")]), "q").unwrap_err();
        assert!(e.0.contains("non_unate"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A"], "Y", "!A", None, &[]), "q").unwrap_err();
        assert!(e.0.contains("no timing group"), "{}", e.0);
        let e = spec_of(&lib_of("q", &["A"], "Y", "!A", None, &[]), "other").unwrap_err();
        assert!(e.0.contains("no cell \"other\""), "{}", e.0);
    }
}
