//! Liberty: a reader for the kit's shipped files (of which savt takes only the header and the
//! index axes of a cell's timing tables, never a table value: the specification, sections 4.2
//! and 4.3) and the writer of savt's own libraries.
//!
//! **Reader.** A whole-file parser of Liberty syntax: groups `name (args) { ... }`, simple
//! attributes `name : value ;`, complex attributes `name (args) ;`, `/* */` comments, `\`
//! line continuations and double-quoted strings. Anything else stops with `<file>:<line>:`.
//!
//! **Header.** `Header::from_library` takes, from the library group, the units, the
//! thresholds, the slew derate, the `default_*` limits, the nominal values, the operating
//! conditions' process and tree type, and the voltage map; `write_library` writes them back
//! with the corner's temperature and supply in `nom_*`, `operating_conditions` and the
//! library name. `Header::read_spec` (what `savt hot` reads the kit's header with) first
//! refuses a header whose units or thresholds are not those of the specification, section 4.2
//! (`check_spec_header`), naming the file, the line, the value found and the one required.
//!
//! **Writer.** One library: the header, one `lu_table_template` per table size with a
//! placeholder axis `1, 2, ..., n` that differs from every real axis (OpenSTA uses the
//! template's axis, silently, for a table that lacks `index_1`; a placeholder makes that fault
//! show), and the cells with full pin groups (section 4.5). Each table carries its own
//! `index_1` (input_net_transition) and `index_2` (total_output_net_capacitance).
use crate::bail;
use crate::error::{read_text, Error, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------------------------
// Reader

/// One Liberty statement.
#[derive(Debug, Clone, PartialEq)]
pub enum Stmt {
    /// `name : value ;` (value unquoted; `quoted` tells whether it was a string).
    Simple { name: String, value: String, quoted: bool, line: usize },
    /// `name (a, b) ;`
    Complex { name: String, args: Vec<String>, line: usize },
    /// `name (args) { body }`
    Group { name: String, args: Vec<String>, body: Vec<Stmt>, line: usize },
}

impl Stmt {
    pub fn name(&self) -> &str {
        match self {
            Stmt::Simple { name, .. } | Stmt::Complex { name, .. } | Stmt::Group { name, .. } => name,
        }
    }
    pub fn line(&self) -> usize {
        match self {
            Stmt::Simple { line, .. } | Stmt::Complex { line, .. } | Stmt::Group { line, .. } => *line,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Punct(char),
}

fn lex(text: &str, origin: &str) -> Result<Vec<(Tok, usize)>> {
    let b = text.as_bytes();
    let mut out = Vec::with_capacity(text.len() / 6);
    let mut i = 0;
    let mut line = 1usize;
    while i < b.len() {
        let c = b[i];
        match c {
            b'\n' => {
                line += 1;
                i += 1;
            }
            b' ' | b'\t' | b'\r' => i += 1,
            b'\\' => {
                // Line continuation: a backslash, optional blanks, then the end of the line.
                let mut j = i + 1;
                while j < b.len() && (b[j] == b' ' || b[j] == b'\t' || b[j] == b'\r') {
                    j += 1;
                }
                if j < b.len() && b[j] != b'\n' {
                    bail!("{origin}:{line}: '\\' not at the end of a line");
                }
                i = j;
            }
            b'/' if b.get(i + 1) == Some(&b'*') => {
                let start = line;
                let mut j = i + 2;
                loop {
                    if j + 1 >= b.len() {
                        bail!("{origin}:{start}: comment '/*' is never closed");
                    }
                    if b[j] == b'\n' {
                        line += 1;
                    }
                    if b[j] == b'*' && b[j + 1] == b'/' {
                        break;
                    }
                    j += 1;
                }
                i = j + 2;
            }
            b'"' => {
                let start = line;
                let mut j = i + 1;
                let mut s = String::new();
                loop {
                    if j >= b.len() {
                        bail!("{origin}:{start}: string is never closed");
                    }
                    match b[j] {
                        b'"' => break,
                        b'\\' => {
                            // A continuation inside a string: skip it and the newline.
                            let mut k = j + 1;
                            while k < b.len() && (b[k] == b' ' || b[k] == b'\t' || b[k] == b'\r') {
                                k += 1;
                            }
                            if k < b.len() && b[k] == b'\n' {
                                line += 1;
                                j = k + 1;
                            } else {
                                s.push('\\');
                                j += 1;
                            }
                        }
                        b'\n' => {
                            line += 1;
                            s.push('\n');
                            j += 1;
                        }
                        _ => {
                            // Take a whole UTF-8 character.
                            let ch = text[j..].chars().next().unwrap();
                            s.push(ch);
                            j += ch.len_utf8();
                        }
                    }
                }
                out.push((Tok::Str(s), start));
                i = j + 1;
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                out.push((Tok::Punct(c as char), line));
                i += 1;
            }
            _ => {
                let mut j = i;
                while j < b.len() {
                    let d = b[j];
                    if d.is_ascii_alphanumeric() || b"_.-+!&|^'*[]<>=$%#@~?".contains(&d) {
                        // '*' and '/' only start a comment as '/*'.
                        j += 1;
                    } else if d == b'/' && b.get(j + 1) != Some(&b'*') {
                        j += 1;
                    } else {
                        break;
                    }
                }
                if j == i {
                    bail!("{origin}:{line}: unexpected character '{}'", text[i..].chars().next().unwrap());
                }
                out.push((Tok::Word(text[i..j].to_string()), line));
                i = j;
            }
        }
    }
    Ok(out)
}

struct Parser<'a> {
    toks: Vec<(Tok, usize)>,
    pos: usize,
    origin: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos).map(|t| &t.0)
    }
    fn line(&self) -> usize {
        self.toks.get(self.pos).or(self.toks.last()).map_or(1, |t| t.1)
    }
    fn err(&self, what: &str) -> Error {
        Error(format!("{}:{}: {}", self.origin, self.line(), what))
    }
    fn punct(&mut self, c: char) -> bool {
        if self.peek() == Some(&Tok::Punct(c)) {
            self.pos += 1;
            true
        } else {
            false
        }
    }
    fn value(&mut self) -> Result<(String, bool)> {
        match self.toks.get(self.pos) {
            Some((Tok::Word(w), _)) => {
                let w = w.clone();
                self.pos += 1;
                Ok((w, false))
            }
            Some((Tok::Str(s), _)) => {
                let s = s.clone();
                self.pos += 1;
                Ok((s, true))
            }
            _ => Err(self.err("expected a value")),
        }
    }
    fn stmts(&mut self, top: bool) -> Result<Vec<Stmt>> {
        let mut out = Vec::new();
        loop {
            match self.peek() {
                None if top => return Ok(out),
                None => return Err(self.err("file ends inside a group ('}' missing)")),
                Some(Tok::Punct('}')) if !top => return Ok(out),
                Some(Tok::Punct(';')) => {
                    self.pos += 1;
                }
                Some(Tok::Word(_)) => out.push(self.stmt()?),
                Some(t) => return Err(self.err(&format!("unexpected {t:?}"))),
            }
        }
    }
    fn stmt(&mut self) -> Result<Stmt> {
        let line = self.line();
        let (name, _) = self.value()?;
        if self.punct(':') {
            let (value, quoted) = self.value()?;
            if !self.punct(';') && !matches!(self.peek(), Some(Tok::Punct('}')) | None) {
                // A value of several words is not Liberty: stop rather than guess.
                return Err(self.err(&format!("expected ';' after attribute '{name}'")));
            }
            return Ok(Stmt::Simple { name, value, quoted, line });
        }
        if self.punct('(') {
            let mut args = Vec::new();
            if !self.punct(')') {
                loop {
                    args.push(self.value()?.0);
                    if self.punct(',') {
                        continue;
                    }
                    if self.punct(')') {
                        break;
                    }
                    return Err(self.err(&format!("expected ',' or ')' in '{name}(...)'")));
                }
            }
            if self.punct('{') {
                let body = self.stmts(false)?;
                if !self.punct('}') {
                    return Err(self.err("expected '}'"));
                }
                return Ok(Stmt::Group { name, args, body, line });
            }
            self.punct(';');
            return Ok(Stmt::Complex { name, args, line });
        }
        Err(Error(format!("{}:{}: '{}' is neither an attribute nor a group", self.origin, line, name)))
    }
}

/// Parses Liberty text; `origin` names the file in errors.
pub fn parse(text: &str, origin: &str) -> Result<Vec<Stmt>> {
    let toks = lex(text, origin)?;
    let mut p = Parser { toks, pos: 0, origin };
    let s = p.stmts(true)?;
    if s.is_empty() {
        bail!("{origin}: no Liberty statement");
    }
    Ok(s)
}

/// Reads a Liberty file and returns its `library` group.
pub fn read_library(path: &Path) -> Result<Stmt> {
    let text = read_text(path)?;
    let origin = path.display().to_string();
    let mut stmts = parse(&text, &origin)?;
    match stmts.iter().position(|s| matches!(s, Stmt::Group { name, .. } if name == "library")) {
        Some(i) => Ok(stmts.swap_remove(i)),
        None => bail!("{origin}: no library group"),
    }
}

fn body(s: &Stmt) -> &[Stmt] {
    match s {
        Stmt::Group { body, .. } => body,
        _ => &[],
    }
}

/// The first simple attribute `name` in a group's body.
pub fn simple<'a>(group: &'a Stmt, name: &str) -> Option<&'a str> {
    body(group).iter().find_map(|s| match s {
        Stmt::Simple { name: n, value, .. } if n == name => Some(value.as_str()),
        _ => None,
    })
}

/// The sub-groups `name` of a group.
pub fn groups<'a>(group: &'a Stmt, name: &'a str) -> impl Iterator<Item = &'a Stmt> + 'a {
    body(group).iter().filter(move |s| matches!(s, Stmt::Group { name: n, .. } if n == name))
}

pub fn group_args(s: &Stmt) -> &[String] {
    match s {
        Stmt::Group { args, .. } | Stmt::Complex { args, .. } => args,
        _ => &[],
    }
}

fn complex<'a>(group: &'a Stmt, name: &str) -> Option<&'a Stmt> {
    body(group).iter().find(|s| matches!(s, Stmt::Complex { name: n, .. } if n == name))
}

/// Parses a number written in a Liberty value.
pub fn number(s: &str, origin: &str, line: usize, what: &str) -> Result<f64> {
    s.trim()
        .parse::<f64>()
        .map_err(|_| Error(format!("{origin}:{line}: {what}: '{s}' is not a number")))
}

/// A list of numbers as in `index_1("0.01, 0.02")`.
pub fn number_list(args: &[String], origin: &str, line: usize, what: &str) -> Result<Vec<f64>> {
    let mut out = Vec::new();
    for a in args {
        for w in a.split(',') {
            if w.trim().is_empty() {
                continue;
            }
            out.push(number(w, origin, line, what)?);
        }
    }
    if out.is_empty() {
        bail!("{origin}:{line}: {what}: empty list");
    }
    Ok(out)
}

// ---------------------------------------------------------------------------------------------
// Header

/// Delay and slew thresholds as fractions of the supply (the header's `*_pct_*` / 100) and
/// the slew derate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    /// `slew_derate_from_library`: a transition value times this is the time between the slew
    /// thresholds.
    pub slew_derate: f64,
}

/// The header values savt takes from the kit's Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// The file it was read from (written in the output by its file name only).
    pub source: PathBuf,
    pub delay_model: String,
    /// `time_unit`, `voltage_unit`, `current_unit`, `pulling_resistance_unit`,
    /// `leakage_power_unit`, in file order, as written (`"1ns"`).
    pub units: Vec<(String, String)>,
    /// `capacitive_load_unit (1.0, "pf")`.
    pub cap_unit: (f64, String),
    /// Every `default_*` simple attribute but `default_operating_conditions`, in file order.
    pub defaults: Vec<(String, String, bool)>,
    pub thresholds: Thresholds,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    /// The operating conditions' process and tree type.
    pub process: f64,
    pub tree_type: String,
    /// `voltage_map (name, value)`, in file order.
    pub voltage_map: Vec<(String, f64)>,
}

const UNITS: [&str; 5] =
    ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"];

/// The units the specification, section 4.2, fixes: attribute, required value, and the base
/// unit `unit_scale` reads it with.
pub const SPEC_UNITS: [(&str, &str, &str); 5] = [
    ("time_unit", "1ns", "s"),
    ("voltage_unit", "1V", "v"),
    ("current_unit", "1mA", "a"),
    ("pulling_resistance_unit", "1kohm", "ohm"),
    ("leakage_power_unit", "1nW", "w"),
];

/// The capacitance unit the specification, section 4.2, fixes: `capacitive_load_unit (1, pf)`.
pub const SPEC_CAP_UNIT: (f64, &str) = (1.0, "pf");

/// The thresholds the specification, section 4.2, fixes (per cent of the supply): input and
/// output 50 %, slew 20-80 %.
pub const SPEC_THRESHOLDS: [(&str, f64); 8] = [
    ("input_threshold_pct_rise", 50.0),
    ("input_threshold_pct_fall", 50.0),
    ("output_threshold_pct_rise", 50.0),
    ("output_threshold_pct_fall", 50.0),
    ("slew_lower_threshold_pct_rise", 20.0),
    ("slew_lower_threshold_pct_fall", 20.0),
    ("slew_upper_threshold_pct_rise", 80.0),
    ("slew_upper_threshold_pct_fall", 80.0),
];

const SPEC_SAYS: &str = "the specification, section 4.2, fixes the header's units and thresholds, \
                         and a header that says otherwise is refused";

/// Refuses a library whose header's units or thresholds differ from the specification's
/// (section 4.2: time 1ns, voltage 1V, capacitance 1pf, current 1mA, pulling resistance
/// 1kohm, leakage power 1nW; input and output thresholds 50 %, slew 20-80 %). A unit is
/// compared by what it means (`unit_scale`), so `1000ps` is `1ns`; a threshold by its number.
/// The error names the file, the attribute's line, the value found and the one required. (A
/// kit Liberty whose time_unit said 1ps made savt run transients a thousand times too long
/// and write gigabytes of waveforms.)
pub fn check_spec_header(lib: &Stmt, path: &Path) -> Result<()> {
    let origin = path.display().to_string();
    let at = |name: &str| {
        body(lib).iter().find_map(|s| match s {
            Stmt::Simple { name: n, value, line, .. } if n == name => Some((value.as_str(), *line)),
            _ => None,
        })
    };
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs();
    for (name, want, base) in SPEC_UNITS {
        let Some((got, line)) = at(name) else {
            bail!("{origin}: the library header has no '{name}'; savt requires {name} : \"{want}\" ({SPEC_SAYS})");
        };
        let wanted = unit_scale(want, base)?;
        if !matches!(unit_scale(got, base), Ok(x) if same(x, wanted)) {
            bail!("{origin}:{line}: {name} is \"{got}\"; savt requires \"{want}\" ({SPEC_SAYS})");
        }
    }
    let Some(cap) = complex(lib, "capacitive_load_unit") else {
        bail!(
            "{origin}: the library header has no 'capacitive_load_unit'; savt requires capacitive_load_unit ({}, {}) ({SPEC_SAYS})",
            SPEC_CAP_UNIT.0,
            SPEC_CAP_UNIT.1
        );
    };
    let args = group_args(cap);
    let scale = match args {
        [n, u] => n
            .trim()
            .parse::<f64>()
            .ok()
            .and_then(|n| unit_scale(&format!("1{}", u.trim()), "f").ok().map(|s| n * s)),
        _ => None,
    };
    if !matches!(scale, Some(x) if same(x, 1e-12)) {
        bail!(
            "{origin}:{}: capacitive_load_unit is ({}); savt requires ({}, {}) ({SPEC_SAYS})",
            cap.line(),
            args.join(", "),
            SPEC_CAP_UNIT.0,
            SPEC_CAP_UNIT.1
        );
    }
    for (name, want) in SPEC_THRESHOLDS {
        let Some((got, line)) = at(name) else {
            bail!("{origin}: the library header has no '{name}'; savt requires {name} : {want} ({SPEC_SAYS})");
        };
        if !matches!(got.trim().parse::<f64>(), Ok(x) if same(x, want)) {
            bail!("{origin}:{line}: {name} is {got}; savt requires {want} ({SPEC_SAYS})");
        }
    }
    Ok(())
}

impl Header {
    /// Reads the header of a Liberty file as it is written (the writer's tests read a header
    /// whose thresholds differ from the specification's, to see them carried over).
    pub fn read(path: &Path) -> Result<Header> {
        let lib = read_library(path)?;
        Header::from_library(&lib, path)
    }

    /// Reads the header of the kit Liberty file savt writes its libraries with, refusing it
    /// unless its units and thresholds are those of the specification, section 4.2
    /// (`check_spec_header`). `savt hot` reads its header this way.
    pub fn read_spec(path: &Path) -> Result<Header> {
        let lib = read_library(path)?;
        check_spec_header(&lib, path)?;
        Header::from_library(&lib, path)
    }

    pub fn from_library(lib: &Stmt, path: &Path) -> Result<Header> {
        let origin = path.display().to_string();
        let at = |name: &str| -> Result<(&str, usize)> {
            body(lib)
                .iter()
                .find_map(|s| match s {
                    Stmt::Simple { name: n, value, line, .. } if n == name => Some((value.as_str(), *line)),
                    _ => None,
                })
                .ok_or_else(|| Error(format!("{origin}: header has no '{name}'")))
        };
        let num = |name: &str| -> Result<f64> {
            let (v, line) = at(name)?;
            number(v, &origin, line, name)
        };
        let delay_model = at("delay_model")?.0.to_string();
        if delay_model != "table_lookup" {
            bail!("{origin}: delay_model is '{delay_model}', savt writes only table_lookup");
        }
        let mut units = Vec::new();
        for u in UNITS {
            units.push((u.to_string(), at(u)?.0.to_string()));
        }
        let cap = complex(lib, "capacitive_load_unit")
            .ok_or_else(|| Error(format!("{origin}: header has no 'capacitive_load_unit'")))?;
        let cargs = group_args(cap);
        if cargs.len() != 2 {
            bail!("{origin}:{}: capacitive_load_unit needs two arguments", cap.line());
        }
        let cap_unit = (number(&cargs[0], &origin, cap.line(), "capacitive_load_unit")?, cargs[1].clone());
        // Attributes the file declares itself with `define(...)` are not Liberty's own
        // (the kit's `default_arc_mode`): they are not carried over.
        let defined: Vec<&str> = body(lib)
            .iter()
            .filter_map(|s| match s {
                Stmt::Complex { name, args, .. } if name == "define" => args.first().map(|a| a.trim()),
                _ => None,
            })
            .collect();
        let defaults = body(lib)
            .iter()
            .filter_map(|s| match s {
                Stmt::Simple { name, value, quoted, .. }
                    if name.starts_with("default_")
                        && !defined.contains(&name.as_str())
                        && name != "default_operating_conditions"
                        && name != "default_wire_load"
                        && name != "default_wire_load_mode" =>
                {
                    Some((name.clone(), value.clone(), *quoted))
                }
                _ => None,
            })
            .collect::<Vec<_>>();
        let pct = |name: &str| -> Result<f64> {
            let v = num(name)?;
            if !(0.0..=100.0).contains(&v) {
                bail!("{origin}: {name} = {v} is not a percentage");
            }
            Ok(v / 100.0)
        };
        let thresholds = Thresholds {
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            slew_derate: num("slew_derate_from_library")?,
        };
        if thresholds.slew_upper_rise <= thresholds.slew_lower_rise
            || thresholds.slew_upper_fall <= thresholds.slew_lower_fall
            || thresholds.slew_derate <= 0.0
        {
            bail!("{origin}: slew thresholds or derate make no sense");
        }
        let (oc_name, _) = at("default_operating_conditions")?;
        let oc = groups(lib, "operating_conditions")
            .find(|g| group_args(g).first().map(String::as_str) == Some(oc_name))
            .ok_or_else(|| Error(format!("{origin}: no operating_conditions (\"{oc_name}\")")))?;
        let oc_num = |name: &str| -> Result<f64> {
            let v = simple(oc, name)
                .ok_or_else(|| Error(format!("{origin}:{}: operating_conditions has no '{name}'", oc.line())))?;
            number(v, &origin, oc.line(), name)
        };
        let process = oc_num("process")?;
        let tree_type = simple(oc, "tree_type").unwrap_or("balanced_tree").to_string();
        let mut voltage_map = Vec::new();
        for s in body(lib) {
            if let Stmt::Complex { name, args, line } = s {
                if name == "voltage_map" {
                    if args.len() != 2 {
                        bail!("{origin}:{line}: voltage_map needs two arguments");
                    }
                    voltage_map.push((args[0].clone(), number(&args[1], &origin, *line, "voltage_map")?));
                }
            }
        }
        Ok(Header {
            source: path.to_path_buf(),
            delay_model,
            units,
            cap_unit,
            defaults,
            thresholds,
            nom_process: num("nom_process")?,
            nom_temperature: num("nom_temperature")?,
            nom_voltage: num("nom_voltage")?,
            process,
            tree_type,
            voltage_map,
        })
    }

    fn unit(&self, name: &str) -> &str {
        self.units.iter().find(|(n, _)| n == name).map_or("", |(_, v)| v.as_str())
    }

    /// Seconds per time unit (`"1ns"` -> 1e-9).
    pub fn time_scale(&self) -> Result<f64> {
        unit_scale(self.unit("time_unit"), "s")
    }

    /// Farads per capacitance unit (`(1.0, "pf")` -> 1e-12).
    pub fn cap_scale(&self) -> Result<f64> {
        Ok(self.cap_unit.0 * unit_scale(&format!("1{}", self.cap_unit.1), "f")?)
    }

    /// Volts per voltage unit.
    pub fn voltage_scale(&self) -> Result<f64> {
        unit_scale(self.unit("voltage_unit"), "v")
    }

    /// `default_max_transition` of the header, in time units: the max_transition every written
    /// pin carries (the specification, section 4.5).
    pub fn default_max_transition(&self) -> Result<f64> {
        let origin = self.source.display().to_string();
        let Some((_, v, _)) = self.defaults.iter().find(|d| d.0 == "default_max_transition") else {
            bail!("{origin}: header has no 'default_max_transition'");
        };
        let x = number(v, &origin, 0, "default_max_transition")
            .map_err(|_| Error(format!("{origin}: default_max_transition '{v}' is not a number")))?;
        if !(x > 0.0 && x.is_finite()) {
            bail!("{origin}: default_max_transition {x} is not a positive time");
        }
        Ok(x)
    }

    /// The voltage map's value for a name.
    pub fn voltage(&self, name: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(n, _)| n == name).map(|(_, v)| *v)
    }
}

/// Reads a unit such as `1ns`, `10ps`, `1pf`, `1V`: number, SI prefix, base letter.
pub fn unit_scale(u: &str, base: &str) -> Result<f64> {
    let l = u.trim().to_ascii_lowercase();
    let Some(stem) = l.strip_suffix(base) else { bail!("unit '{u}' does not end in '{base}'") };
    let split = stem.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(stem.len());
    let (n, p) = stem.split_at(split);
    let n: f64 = if n.is_empty() { 1.0 } else { n.parse().map_err(|_| Error(format!("unit '{u}': bad number")))? };
    let f = match p {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => bail!("unit '{u}': unknown prefix '{p}'"),
    };
    Ok(n * f)
}

// ---------------------------------------------------------------------------------------------
// Index axes of a shipped cell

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

/// The greatest value.
pub fn greatest(v: &[f64]) -> f64 {
    v.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

// ---------------------------------------------------------------------------------------------
// Output limits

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

// ---------------------------------------------------------------------------------------------
// Writer

/// A corner as written: the name its operating conditions carry (`tt_150C_1v80`).
#[derive(Debug, Clone, PartialEq)]
pub struct CornerOut {
    pub name: String,
    pub temperature: f64,
    pub voltage: f64,
}

/// One table, values in Liberty units, `values[i][j]` at `index_1[i]`, `index_2[j]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub kind: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub tables: Vec<Table>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// `three_state` (when the output is in high impedance), where the cell has one.
    pub three_state: Option<String>,
    pub max_transition: f64,
    pub max_capacitance: f64,
    pub timings: Vec<Timing>,
}

/// A supply pin: name and Liberty `pg_type`.
#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Said in a comment at the top of the cell group (run, corner, netlist).
    pub note: String,
    /// Area in square microns (from the kit's layout view).
    pub area: f64,
    /// `cell_footprint` (`cell_footprint()`).
    pub footprint: String,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

/// A number as the kit writes them: ten decimals.
pub fn fmt(x: f64) -> String {
    let s = format!("{x:.10}");
    if s == "-0.0000000000" { "0.0000000000".into() } else { s }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|x| fmt(*x)).collect::<Vec<_>>().join(", ")
}

/// Table template name for a size.
pub fn template_name(n1: usize, n2: usize) -> String {
    format!("savt_del_{n1}x{n2}")
}

/// The library's name for a corner (`savt_hd__tt_150C_1v80`).
pub fn library_name(prefix: &str, corner: &str) -> String {
    format!("{prefix}__{corner}")
}

/// Writes a whole library holding `cells`.
pub fn write_library(lib_name: &str, h: &Header, corner: &CornerOut, cells: &[Cell]) -> Result<String> {
    let mut o = String::new();
    let source = h.source.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let w = &mut o;
    let _ = writeln!(w, "library (\"{lib_name}\") {{");
    let _ = writeln!(w, "    /* Written by savt. Units, thresholds, slew derate, default limits and nominal");
    let _ = writeln!(w, "       process are those of the header of {source}; temperature and supply are the");
    let _ = writeln!(w, "       corner's. */");
    let _ = writeln!(w, "    technology (\"cmos\");");
    let _ = writeln!(w, "    delay_model : \"{}\";", h.delay_model);
    for (n, v) in &h.units {
        let _ = writeln!(w, "    {n} : \"{v}\";");
    }
    let _ = writeln!(w, "    capacitive_load_unit ({}, \"{}\");", fmt(h.cap_unit.0), h.cap_unit.1);
    for (n, v, q) in &h.defaults {
        if *q {
            let _ = writeln!(w, "    {n} : \"{v}\";");
        } else {
            let _ = writeln!(w, "    {n} : {v};");
        }
    }
    let t = &h.thresholds;
    for (n, v) in [
        ("input_threshold_pct_rise", t.input_rise),
        ("input_threshold_pct_fall", t.input_fall),
        ("output_threshold_pct_rise", t.output_rise),
        ("output_threshold_pct_fall", t.output_fall),
        ("slew_lower_threshold_pct_rise", t.slew_lower_rise),
        ("slew_upper_threshold_pct_rise", t.slew_upper_rise),
        ("slew_lower_threshold_pct_fall", t.slew_lower_fall),
        ("slew_upper_threshold_pct_fall", t.slew_upper_fall),
    ] {
        let _ = writeln!(w, "    {n} : {};", fmt(v * 100.0));
    }
    let _ = writeln!(w, "    slew_derate_from_library : {};", fmt(t.slew_derate));
    let _ = writeln!(w, "    nom_process : {};", fmt(h.nom_process));
    let _ = writeln!(w, "    nom_temperature : {};", fmt(corner.temperature));
    let _ = writeln!(w, "    nom_voltage : {};", fmt(corner.voltage));
    let _ = writeln!(w, "    operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(w, "        process : {};", fmt(h.process));
    let _ = writeln!(w, "        temperature : {};", fmt(corner.temperature));
    let _ = writeln!(w, "        voltage : {};", fmt(corner.voltage));
    let _ = writeln!(w, "        tree_type : \"{}\";", h.tree_type);
    let _ = writeln!(w, "    }}");
    let _ = writeln!(w, "    default_operating_conditions : \"{}\";", corner.name);
    for (n, v) in &h.voltage_map {
        // Supply names at the kit's nominal supply take the corner's supply.
        let v = if (*v - h.nom_voltage).abs() < 1e-9 { corner.voltage } else { *v };
        let _ = writeln!(w, "    voltage_map (\"{n}\", {});", fmt(v));
    }
    // One template per table size used, with a placeholder axis.
    let mut sizes: Vec<(usize, usize)> = Vec::new();
    for c in cells {
        for p in &c.outputs {
            for tm in &p.timings {
                for tb in &tm.tables {
                    let s = (tb.index_1.len(), tb.index_2.len());
                    if !sizes.contains(&s) {
                        sizes.push(s);
                    }
                }
            }
        }
    }
    sizes.sort();
    for (n1, n2) in sizes {
        let ph = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        let _ = writeln!(w, "    lu_table_template (\"{}\") {{", template_name(n1, n2));
        let _ = writeln!(w, "        variable_1 : \"input_net_transition\";");
        let _ = writeln!(w, "        variable_2 : \"total_output_net_capacitance\";");
        let _ = writeln!(w, "        index_1 (\"{}\");", ph(n1));
        let _ = writeln!(w, "        index_2 (\"{}\");", ph(n2));
        let _ = writeln!(w, "    }}");
    }
    for c in cells {
        write_cell(w, c, h)?;
    }
    let _ = writeln!(w, "}}");
    Ok(o)
}

fn write_cell(w: &mut String, c: &Cell, h: &Header) -> Result<()> {
    let power = c.pg_pins.iter().find(|p| p.pg_type == "primary_power").map(|p| p.name.clone());
    let ground = c.pg_pins.iter().find(|p| p.pg_type == "primary_ground").map(|p| p.name.clone());
    let (Some(power), Some(ground)) = (power, ground) else {
        bail!("cell {}: needs a primary_power and a primary_ground pg_pin", c.name);
    };
    let nwell = c.pg_pins.iter().find(|p| p.pg_type == "nwell").map(|p| p.name.clone());
    let pwell = c.pg_pins.iter().find(|p| p.pg_type == "pwell").map(|p| p.name.clone());
    let _ = writeln!(w, "    cell (\"{}\") {{", c.name);
    for line in c.note.lines() {
        let _ = writeln!(w, "        /* {} */", line.replace("*/", "* /"));
    }
    if !(c.area > 0.0 && c.area.is_finite()) {
        bail!("cell {}: area {} is not a positive number", c.name, c.area);
    }
    if c.footprint.is_empty() || c.footprint.contains('"') {
        bail!("cell {}: cell_footprint '{}' cannot be written", c.name, c.footprint);
    }
    let _ = writeln!(w, "        area : {};", fmt(c.area));
    let _ = writeln!(w, "        cell_footprint : \"{}\";", c.footprint);
    for p in &c.pg_pins {
        if h.voltage(&p.name).is_none() {
            bail!("cell {}: pg_pin {} has no voltage_map in the header", c.name, p.name);
        }
        let _ = writeln!(w, "        pg_pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            pg_type : \"{}\";", p.pg_type);
        let _ = writeln!(w, "            voltage_name : \"{}\";", p.name);
        match p.pg_type.as_str() {
            "primary_power" => {
                if let Some(n) = &nwell {
                    let _ = writeln!(w, "            related_bias_pin : \"{n}\";");
                }
            }
            "primary_ground" => {
                if let Some(n) = &pwell {
                    let _ = writeln!(w, "            related_bias_pin : \"{n}\";");
                }
            }
            _ => {
                let _ = writeln!(w, "            physical_connection : \"device_layer\";");
            }
        }
        let _ = writeln!(w, "        }}");
    }
    for p in &c.inputs {
        let _ = writeln!(w, "        pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            direction : \"input\";");
        let cap = 0.5 * (p.rise_capacitance + p.fall_capacitance);
        let _ = writeln!(w, "            capacitance : {};", fmt(cap));
        let _ = writeln!(w, "            rise_capacitance : {};", fmt(p.rise_capacitance));
        let _ = writeln!(w, "            fall_capacitance : {};", fmt(p.fall_capacitance));
        let _ = writeln!(w, "            max_transition : {};", fmt(p.max_transition));
        let _ = writeln!(w, "            related_power_pin : \"{power}\";");
        let _ = writeln!(w, "            related_ground_pin : \"{ground}\";");
        let _ = writeln!(w, "        }}");
    }
    for p in &c.outputs {
        let _ = writeln!(w, "        pin (\"{}\") {{", p.name);
        let _ = writeln!(w, "            direction : \"output\";");
        let _ = writeln!(w, "            function : \"{}\";", p.function);
        if let Some(ts) = &p.three_state {
            let _ = writeln!(w, "            three_state : \"{ts}\";");
        }
        let _ = writeln!(w, "            max_capacitance : {};", fmt(p.max_capacitance));
        let _ = writeln!(w, "            max_transition : {};", fmt(p.max_transition));
        let _ = writeln!(w, "            related_power_pin : \"{power}\";");
        let _ = writeln!(w, "            related_ground_pin : \"{ground}\";");
        for t in &p.timings {
            let _ = writeln!(w, "            timing () {{");
            let _ = writeln!(w, "                related_pin : \"{}\";", t.related_pin);
            let _ = writeln!(w, "                timing_sense : \"{}\";", t.timing_sense);
            let _ = writeln!(w, "                timing_type : \"{}\";", t.timing_type);
            for tb in &t.tables {
                if tb.values.len() != tb.index_1.len()
                    || tb.values.iter().any(|r| r.len() != tb.index_2.len())
                {
                    bail!("cell {} {}->{} {}: table shape does not match its axes", c.name, t.related_pin, p.name, tb.kind);
                }
                if tb.values.iter().flatten().any(|v| !v.is_finite()) {
                    bail!("cell {} {}->{} {}: a value is not finite", c.name, t.related_pin, p.name, tb.kind);
                }
                let _ = writeln!(
                    w,
                    "                {} (\"{}\") {{",
                    tb.kind,
                    template_name(tb.index_1.len(), tb.index_2.len())
                );
                let _ = writeln!(w, "                    index_1 (\"{}\");", list(&tb.index_1));
                let _ = writeln!(w, "                    index_2 (\"{}\");", list(&tb.index_2));
                let rows: Vec<String> = tb.values.iter().map(|r| format!("\"{}\"", list(r))).collect();
                let _ = writeln!(
                    w,
                    "                    values ({});",
                    rows.join(", \\\n                        ")
                );
                let _ = writeln!(w, "                }}");
            }
            let _ = writeln!(w, "            }}");
        }
        let _ = writeln!(w, "        }}");
    }
    let _ = writeln!(w, "    }}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_groups_attributes_and_continuations() {
        let t = "library (x) {\n  /* c\n */ a : 1.5 ;\n  b : \"s t\";\n  c (1, \"p\");\n  g (\"n\") {\n    values(\"1, 2\", \\\n  \"3, 4\");\n  }\n}\n";
        let s = parse(t, "f.lib").unwrap();
        let lib = &s[0];
        assert_eq!(simple(lib, "a"), Some("1.5"));
        assert_eq!(simple(lib, "b"), Some("s t"));
        let g = groups(lib, "g").next().unwrap();
        assert_eq!(g.line(), 6);
        let v = complex(g, "values").unwrap();
        assert_eq!(group_args(v), &["1, 2".to_string(), "3, 4".to_string()]);
        assert_eq!(v.line(), 7);
    }

    #[test]
    fn bad_syntax_names_file_and_line() {
        let e = parse("library (x) {\n a : 1\n b : 2;\n}\n", "f.lib").unwrap_err();
        assert!(e.0.starts_with("f.lib:3:"), "{}", e.0);
        let e = parse("library (x) {\n a : 1;\n", "f.lib").unwrap_err();
        assert!(e.0.contains("f.lib:"), "{}", e.0);
        let e = parse("library (x) {\n a : \"1;\n}\n", "f.lib").unwrap_err();
        assert!(e.0.starts_with("f.lib:2:"), "{}", e.0);
        let e = parse("library (x) {\n /* open\n}\n", "f.lib").unwrap_err();
        assert!(e.0.starts_with("f.lib:2:"), "{}", e.0);
    }

    #[test]
    fn units_scale() {
        assert_eq!(unit_scale("1ns", "s").unwrap(), 1e-9);
        assert_eq!(unit_scale("10ps", "s").unwrap(), 1e-11);
        assert_eq!(unit_scale("1pf", "f").unwrap(), 1e-12);
        assert_eq!(unit_scale("1V", "v").unwrap(), 1.0);
        assert!(unit_scale("1nx", "s").is_err());
        assert!(unit_scale("1qs", "s").is_err());
    }

    #[test]
    fn greatest_takes_the_largest_in_either_order() {
        assert_eq!(greatest(&[0.0005, 0.128184]), 0.128184);
        assert_eq!(greatest(&[0.128184, 0.0005]), 0.128184);
        assert_eq!(greatest(&[0.02, 0.128184, 0.0005]), 0.128184);
    }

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
    fn footprint_is_the_name_without_its_drive_strength() {
        assert_eq!(cell_footprint("sky130_fd_sc_hd__nand3_1").unwrap(), "sky130_fd_sc_hd__nand3");
        assert_eq!(cell_footprint("sky130_fd_sc_hd__clkbuf_8").unwrap(), "sky130_fd_sc_hd__clkbuf");
        assert_eq!(cell_footprint("sky130_fd_sc_hdll__a21oi_2").unwrap(), "sky130_fd_sc_hdll__a21oi");
        assert_eq!(cell_footprint("sky130_fd_sc_hd__einvp_16").unwrap(), "sky130_fd_sc_hd__einvp");
        for bad in ["nand3_1", "sky130_fd_sc_hd__nand3", "sky130_fd_sc_hd__nand3_", "sky130_fd_sc_hd___1", "sky130_fd_sc_hd__nand3_x"] {
            assert!(cell_footprint(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn merge_axis_sorts_and_keeps_each_value_once() {
        assert_eq!(merge_axis(&[0.5, 0.01, 0.5, 0.1]), vec![0.01, 0.1, 0.5]);
        assert_eq!(merge_axis(&[0.1, 0.01]), vec![0.01, 0.1]);
    }

    #[test]
    fn numbers_are_written_with_ten_decimals() {
        assert_eq!(fmt(0.0298195), "0.0298195000");
        assert_eq!(fmt(-0.0), "0.0000000000");
        assert_eq!(fmt(1.5), "1.5000000000");
    }

    fn header_check(text: &str) -> Result<()> {
        let lib = parse(text, "h.lib")?.swap_remove(0);
        check_spec_header(&lib, Path::new("h.lib"))
    }

    const SPEC_HEADER: &str = "library (x) {\n\
        time_unit : \"1ns\";\n\
        voltage_unit : \"1V\";\n\
        leakage_power_unit : \"1nW\";\n\
        current_unit : \"1mA\";\n\
        pulling_resistance_unit : \"1kohm\";\n\
        capacitive_load_unit(1.0000000000, \"pf\");\n\
        input_threshold_pct_fall : 50.000000000;\n\
        input_threshold_pct_rise : 50.000000000;\n\
        output_threshold_pct_fall : 50.000000000;\n\
        output_threshold_pct_rise : 50.000000000;\n\
        slew_lower_threshold_pct_fall : 20.000000000;\n\
        slew_lower_threshold_pct_rise : 20.000000000;\n\
        slew_upper_threshold_pct_fall :  80.00000000;\n\
        slew_upper_threshold_pct_rise :  80.00000000;\n}\n";

    #[test]
    fn a_header_of_other_units_or_thresholds_is_refused_at_its_line() {
        header_check(SPEC_HEADER).unwrap();
        // The same unit written another way is the same unit.
        header_check(&SPEC_HEADER.replace("\"1ns\"", "\"1000ps\"")).unwrap();
        for (from, to, want) in [
            ("\"1ns\"", "\"1ps\"", "h.lib:2: time_unit is \"1ps\"; savt requires \"1ns\" (the specification, section 4.2"),
            ("\"1V\"", "\"1mV\"", "h.lib:3: voltage_unit is \"1mV\"; savt requires \"1V\""),
            ("\"1nW\"", "\"1uW\"", "h.lib:4: leakage_power_unit is \"1uW\"; savt requires \"1nW\""),
            ("\"1mA\"", "\"1uA\"", "h.lib:5: current_unit is \"1uA\"; savt requires \"1mA\""),
            ("\"1kohm\"", "\"1ohm\"", "h.lib:6: pulling_resistance_unit is \"1ohm\"; savt requires \"1kohm\""),
            ("(1.0000000000, \"pf\")", "(1.0000000000, \"ff\")", "h.lib:7: capacitive_load_unit is (1.0000000000, ff); savt requires (1, pf)"),
            ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 40", "h.lib:9: input_threshold_pct_rise is 40; savt requires 50"),
            ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 30", "h.lib:12: slew_lower_threshold_pct_fall is 30; savt requires 20"),
            ("slew_upper_threshold_pct_rise :  80.00000000", "slew_upper_threshold_pct_rise : 70", "h.lib:15: slew_upper_threshold_pct_rise is 70; savt requires 80"),
            ("time_unit : \"1ns\";", "", "h.lib: the library header has no 'time_unit'; savt requires time_unit : \"1ns\""),
            ("time_unit : \"1ns\";", "time_unit : \"1nV\";", "h.lib:2: time_unit is \"1nV\""),
        ] {
            let t = SPEC_HEADER.replacen(from, to, 1);
            assert_ne!(t, SPEC_HEADER, "{from}");
            let e = header_check(&t).expect_err(to).0;
            assert!(e.starts_with(want), "{e}");
        }
    }

    #[test]
    fn the_kit_header_and_the_test_inputs_are_read_as_they_must_be() {
        let here = Path::new(env!("CARGO_MANIFEST_DIR"));
        // The made-up library of the checks holds the specification's header.
        let lib = read_library(&here.join("tests/cases/madeup_nand3_1.lib")).unwrap();
        check_spec_header(&lib, Path::new("madeup")).unwrap();
        // The writer's test input has slew thresholds 30-70 % on the fall: read as written by
        // `Header::read`, refused by `Header::read_spec`.
        let p = here.join("tests/liberty/header_in.lib.in");
        assert_eq!(Header::read(&p).unwrap().thresholds.slew_lower_fall, 0.3);
        let e = Header::read_spec(&p).unwrap_err().0;
        assert!(e.contains("header_in.lib.in:45: slew_lower_threshold_pct_fall is 30.000000000; savt requires 20"), "{e}");
        let Some(root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT is not set") };
        let kit = std::path::PathBuf::from(root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib");
        Header::read_spec(&kit).unwrap();
    }
}
