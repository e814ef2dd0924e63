//! Readers of the kit's cell netlists and of Magic's extracted netlists (the specification,
//! sections 1.4 and 4.6), and the writer of an ngspice-ready subcircuit.
//!
//! Three inputs are read:
//! - the kit's hd SPICE file (`read_spice`): lowercase `.subckt`, bare `.ends`, `X` instances
//!   of the full `sky130_fd_pr__` model names, sizes such as `w=650000u` or `w=1e+06u`;
//! - Magic's `ext2spice` output of a cell (`read_spice`): `X` instances with `ad`/`as`/`pd`/`ps`
//!   and sizes in plain microns (`w=0.65`), parasitic `C` lines, possibly `.option scale=...`,
//!   possibly no `.subckt` at all (device lines at the top level when the subcircuit wrapper is
//!   off), possibly several subcircuits and instances of them;
//! - the hdll CDL file (`read_cdl`): uppercase `.SUBCKT`, `.ENDS name`, `*.PININFO` comments,
//!   `M` lines whose model names lack the `sky130_fd_pr__` prefix, bare micron sizes
//!   (`w=1.0 l=0.18`), `m=` multipliers and `sa`/`sb`/`sd`.
//!
//! Syntax handled in all three: `+` continuation lines (comment lines may sit between a line
//! and its continuation), `*` comment lines, keywords and parameter names in any case. `#` is
//! part of a name (`a_109_47#`), never a comment.
//!
//! **Sizes.** The kit's models set `.option scale=1.0u`, so a netlist used with them gives its
//! geometry in microns: the number as SPICE reads it (suffix applied) is the size in microns.
//! `w=650000u` is 650000e-6 = 0.65, i.e. 0.65 um; `w=1e+06u` is 1.0 um; CDL's `w=1.0` is 1.0 um;
//! Magic's `w=0.65` is 0.65 um. `Device::w` and `Device::l` hold that number (microns). If a
//! file carries its own `.option scale=S` (anywhere in the file, as SPICE applies it to the
//! whole deck), its geometry is in units of S and is converted to microns on reading: lengths
//! (`w`, `l`, `sa`, `sb`, `sd`, `pd`, `ps`) are multiplied by S/1u and areas (`ad`, `as`) by
//! (S/1u)^2. `to_spice` writes no `.option scale` of its own: what it writes is in microns and
//! is right under the models' scale=1u. Suffixes read: f p n u m k meg g t (any case); any
//! other letters after the number are an error.
//!
//! **Instance parameters.** Kept (they are BSIM4 instance parameters the models accept): `m`
//! (in `Device::m`, a whole number of at least 1), and in `Device::params`, in file order,
//! `sa sb sd ad as pd ps nf nrd nrs` (values rewritten as plain numbers, after any scale
//! conversion). Ignored, because they are CDL-only and ngspice does not use them on these
//! models: `mult` (which must then be 1: a different `mult` is an error, as dropping it would
//! drop devices), `topography`, `area`, `perim`. Any other parameter on a transistor is an error.
//!
//! **Elements.** An `X` line whose model is a `sky130_fd_pr__...fet...` model and every `M`
//! line are transistors (`Device`, exactly four nodes d g s b). Every other element line
//! (parasitic `C`, `R`, diodes, resistors of the kit, instances of other subcircuits) is kept
//! verbatim (continuations joined) in `Subckt::others`; a `C` line's value is checked to be a
//! number. CDL `r`/`d` lines are kept as the CDL writes them and are not ngspice-ready (only
//! cells without such lines are simulated). An instance of a subcircuit must name a
//! subcircuit of the same file and connect one node per port of it: an `X` line cut short
//! (model and sizes gone, or its `+` continuation line lost) would otherwise read as a call of
//! a subcircuit named after its last node. Device lines outside any `.subckt` (Magic with
//! its subcircuit wrapper off) form a subcircuit named after the file's stem, with no ports.
//!
//! Every line that cannot be read stops with an error `<file>:<line>: <what>`, naming the
//! physical line that holds the offending word. The file is read by `error::read_text`, which
//! refuses a byte-order mark and a byte that is not UTF-8 text, naming the file and line.
use crate::error::{Error, Result, read_text};
use std::path::{Path, PathBuf};

/// One transistor.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    /// Instance name as written (`X0`, `MMP0`).
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// Full model name, `sky130_fd_pr__nfet_01v8`.
    pub model: String,
    /// Width in microns (see the module documentation).
    pub w: f64,
    /// Length in microns.
    pub l: f64,
    /// Multiplier (`m=`), 1 when absent.
    pub m: u32,
    /// Kept instance parameters other than w, l and m, e.g. `sa sb sd` (CDL) or `ad as pd ps`
    /// (Magic), values as plain numbers in microns (areas in square microns).
    pub params: Vec<(String, String)>,
    /// Line of the file where the instance starts.
    pub line: usize,
}

impl Device {
    /// A p-channel device (the model name holds `pfet`).
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }

    /// The instance name written for ngspice (`to_spice`): as read where it starts with `X`,
    /// else `X` and the name (a CDL `M` line becomes an instance of the model's subcircuit).
    pub fn instance_name(&self) -> String {
        if self.name.starts_with(['X', 'x']) {
            self.name.clone()
        } else {
            format!("X{}", self.name)
        }
    }
}

/// One subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Other element lines kept verbatim, e.g. Magic's parasitic `C` lines.
    pub others: Vec<String>,
    /// The file it was read from.
    pub file: PathBuf,
    /// Line of its `.subckt` (0 for the implicit subcircuit of top-level lines).
    pub line: usize,
}

impl Subckt {
    /// The subcircuit for ngspice: `.subckt name ports`, one `X` instance per device with its
    /// sizes in microns (`w=0.65 l=0.15`, right under the models' `.option scale=1.0u`), `m=`
    /// when not 1, the kept parameters, then the other element lines, then `.ends`.
    pub fn to_spice(&self) -> String {
        let mut s = String::new();
        s.push_str(".subckt ");
        s.push_str(&self.name);
        for p in &self.ports {
            s.push(' ');
            s.push_str(p);
        }
        s.push('\n');
        for d in &self.devices {
            let name = d.instance_name();
            s.push_str(&format!(
                "{} {} {} {} {} {} w={} l={}",
                name,
                d.drain,
                d.gate,
                d.source,
                d.bulk,
                d.model,
                fmt_num(d.w),
                fmt_num(d.l)
            ));
            if d.m != 1 {
                s.push_str(&format!(" m={}", d.m));
            }
            for (k, v) in &d.params {
                s.push_str(&format!(" {k}={v}"));
            }
            s.push('\n');
        }
        for o in &self.others {
            s.push_str(o);
            s.push('\n');
        }
        s.push_str(".ends\n");
        s
    }
}

/// The subcircuits of one file, in file order.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
}

impl Netlist {
    /// The subcircuit of that name (exact match).
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name == name)
    }
}

/// Reads a SPICE netlist: the kit's hd file or Magic's `ext2spice` output.
pub fn read_spice(path: &Path) -> Result<Netlist> {
    let text = read_text(path)?;
    parse(&text, path)
}

/// Reads a CDL netlist: the hdll kit file. `M` lines become devices with the full
/// `sky130_fd_pr__` model name.
pub fn read_cdl(path: &Path) -> Result<Netlist> {
    let text = read_text(path)?;
    parse(&text, path)
}

/// An `X` line that instantiates a subcircuit (its last positional word is not a
/// `sky130_fd_pr__` model): checked once the whole file is read, since the subcircuit may be
/// defined below it.
#[derive(Debug)]
struct Call {
    /// Instance name, the subcircuit it names, how many nodes it connects.
    inst: String,
    callee: String,
    nodes: usize,
    /// The line of the subcircuit's name (where the line, as read, ends).
    line: usize,
}

/// A word and the physical line it sits on.
#[derive(Debug, Clone)]
struct Tok {
    text: String,
    line: usize,
}

/// A logical line: a first line and its `+` continuations.
#[derive(Debug)]
struct Stmt {
    toks: Vec<Tok>,
    line: usize,
}

impl Stmt {
    fn text(&self) -> String {
        self.toks
            .iter()
            .map(|t| t.text.as_str())
            .collect::<Vec<_>>()
            .join(" ")
    }
}

fn err(path: &Path, line: usize, what: impl std::fmt::Display) -> Error {
    Error(format!("{}:{}: {}", path.display(), line, what))
}

/// Splits the text into logical lines, joining `+` continuations and dropping `*` comments
/// and blank lines. `key = value` written with spaces is joined into one word.
fn statements(text: &str, path: &Path) -> Result<Vec<Stmt>> {
    let mut out: Vec<Stmt> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let n = i + 1;
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let (cont, body) = match t.strip_prefix('+') {
            Some(rest) => (true, rest),
            None => (false, t),
        };
        let mut toks: Vec<Tok> = Vec::new();
        for w in body.split_whitespace() {
            toks.push(Tok {
                text: w.to_string(),
                line: n,
            });
        }
        if cont {
            match out.last_mut() {
                Some(s) => s.toks.extend(toks),
                None => return Err(err(path, n, "continuation line '+' with no line before it")),
            }
        } else {
            out.push(Stmt { toks, line: n });
        }
    }
    for s in &mut out {
        s.toks = join_equals(std::mem::take(&mut s.toks), path)?;
    }
    Ok(out)
}

/// Joins `w = 1`, `w= 1` and `w =1` into `w=1`.
fn join_equals(toks: Vec<Tok>, path: &Path) -> Result<Vec<Tok>> {
    let mut out: Vec<Tok> = Vec::new();
    let mut i = 0;
    while i < toks.len() {
        let t = &toks[i];
        if t.text.starts_with('=') {
            let Some(prev) = out.last_mut() else {
                return Err(err(
                    path,
                    t.line,
                    format!("'{}' has no name before '='", t.text),
                ));
            };
            if prev.text.contains('=') {
                return Err(err(
                    path,
                    t.line,
                    format!("unexpected '=' after '{}'", prev.text),
                ));
            }
            prev.text.push_str(&t.text);
            if t.text == "=" {
                i += 1;
                let Some(v) = toks.get(i) else {
                    return Err(err(path, t.line, format!("'{}' has no value", prev.text)));
                };
                prev.text.push_str(&v.text);
            }
        } else if t.text.ends_with('=') && t.text.matches('=').count() == 1 {
            let mut joined = t.clone();
            i += 1;
            let Some(v) = toks.get(i) else {
                return Err(err(path, t.line, format!("'{}' has no value", t.text)));
            };
            joined.text.push_str(&v.text);
            out.push(joined);
        } else {
            out.push(t.clone());
        }
        i += 1;
    }
    Ok(out)
}

/// Parses a SPICE number with an optional scale suffix: `650000u`, `1e+06u`, `0.65`, `2meg`.
/// The result is correctly rounded (the suffix is folded into the decimal exponent before the
/// one conversion to binary), so `650000u` reads as exactly the double nearest 0.65.
pub fn parse_number(s: &str) -> std::result::Result<f64, String> {
    let b = s.as_bytes();
    let mut i = 0;
    if i < b.len() && (b[i] == b'+' || b[i] == b'-') {
        i += 1;
    }
    let mut digits = 0;
    while i < b.len() && b[i].is_ascii_digit() {
        i += 1;
        digits += 1;
    }
    if i < b.len() && b[i] == b'.' {
        i += 1;
        while i < b.len() && b[i].is_ascii_digit() {
            i += 1;
            digits += 1;
        }
    }
    if digits == 0 {
        return Err(format!("'{s}' is not a number"));
    }
    let mantissa = &s[..i];
    let mut exp: i32 = 0;
    // An exponent: e or E followed by an optional sign and digits.
    if i < b.len() && (b[i] == b'e' || b[i] == b'E') {
        let mut j = i + 1;
        if j < b.len() && (b[j] == b'+' || b[j] == b'-') {
            j += 1;
        }
        let ds = j;
        while j < b.len() && b[j].is_ascii_digit() {
            j += 1;
        }
        if j > ds {
            exp = s[i + 1..j]
                .parse::<i32>()
                .map_err(|_| format!("'{s}': bad exponent"))?;
            i = j;
        } else {
            return Err(format!("'{s}': bad exponent"));
        }
    }
    let suffix = s[i..].to_ascii_lowercase();
    let sexp = match suffix.as_str() {
        "" => 0,
        "f" => -15,
        "p" => -12,
        "n" => -9,
        "u" => -6,
        "m" => -3,
        "k" => 3,
        "meg" => 6,
        "g" => 9,
        "t" => 12,
        _ => return Err(format!("'{s}': unknown size suffix '{}'", &s[i..])),
    };
    let v: f64 = format!("{}e{}", mantissa, exp + sexp)
        .parse()
        .map_err(|_| format!("'{s}' is not a number"))?;
    if !v.is_finite() {
        return Err(format!("'{s}' is not a finite number"));
    }
    Ok(v)
}

/// Writes a number in its shortest form that reads back the same (`0.65`, `1`, `0.10725`).
fn fmt_num(v: f64) -> String {
    format!("{v}")
}

/// Rounds a converted size to 1e-9 of its unit, dropping float noise from a scale factor.
fn tidy(v: f64) -> f64 {
    let r = (v * 1e9).round() / 1e9;
    if r == 0.0 && v != 0.0 { v } else { r }
}

const FET_PREFIX: &str = "sky130_fd_pr__";

/// Length parameters kept (scaled like w and l).
const KEPT_LENGTH: [&str; 5] = ["sa", "sb", "sd", "pd", "ps"];
/// Area parameters kept (scaled by the square).
const KEPT_AREA: [&str; 2] = ["ad", "as"];
/// Unitless parameters kept.
const KEPT_PLAIN: [&str; 3] = ["nf", "nrd", "nrs"];
/// CDL-only parameters that are dropped.
const IGNORED: [&str; 4] = ["mult", "topography", "area", "perim"];

/// The scale factor of the file relative to microns (1 when it has no `.option scale`).
fn file_scale(stmts: &[Stmt], path: &Path) -> Result<f64> {
    let mut scale: Option<(f64, usize)> = None;
    for s in stmts {
        let head = s.toks[0].text.to_ascii_lowercase();
        if head != ".option" && head != ".options" && head != ".opt" {
            continue;
        }
        for t in &s.toks[1..] {
            if let Some((k, v)) = t.text.split_once('=') {
                if k.eq_ignore_ascii_case("scale") {
                    let x = parse_number(v).map_err(|e| err(path, t.line, e))?;
                    if x <= 0.0 {
                        return Err(err(path, t.line, format!("scale '{v}' is not positive")));
                    }
                    if let Some((old, line)) = scale {
                        if old != x {
                            return Err(err(
                                path,
                                t.line,
                                format!(
                                    "a second .option scale differs from the one on line {line}"
                                ),
                            ));
                        }
                    }
                    scale = Some((x, t.line));
                }
            }
        }
    }
    Ok(scale.map(|(x, _)| x / 1e-6).unwrap_or(1.0))
}

fn parse(text: &str, path: &Path) -> Result<Netlist> {
    let stmts = statements(text, path)?;
    let k = file_scale(&stmts, path)?;
    let mut done: Vec<Subckt> = Vec::new();
    // Open subcircuits, innermost last (SPICE allows a definition inside another).
    let mut open: Vec<Subckt> = Vec::new();
    let stem = path
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_else(|| "top".to_string());
    let mut top = Subckt {
        name: stem,
        ports: Vec::new(),
        devices: Vec::new(),
        others: Vec::new(),
        file: path.to_path_buf(),
        line: 0,
    };
    let mut ended = false;
    let mut calls: Vec<Call> = Vec::new();
    for s in &stmts {
        let first = &s.toks[0];
        if ended {
            return Err(err(
                path,
                first.line,
                format!("'{}' after .end", first.text),
            ));
        }
        let head = first.text.to_ascii_lowercase();
        if head.starts_with('.') {
            match head.as_str() {
                ".subckt" => {
                    let Some(name) = s.toks.get(1) else {
                        return Err(err(path, first.line, ".subckt has no name"));
                    };
                    let mut ports = Vec::new();
                    for t in &s.toks[2..] {
                        if t.text.contains('=') || t.text.eq_ignore_ascii_case("params:") {
                            return Err(err(
                                path,
                                t.line,
                                format!("subcircuit parameter '{}' is not read by savt", t.text),
                            ));
                        }
                        ports.push(t.text.clone());
                    }
                    open.push(Subckt {
                        name: name.text.clone(),
                        ports,
                        devices: Vec::new(),
                        others: Vec::new(),
                        file: path.to_path_buf(),
                        line: s.line,
                    });
                }
                ".ends" => {
                    let Some(sub) = open.pop() else {
                        return Err(err(path, first.line, ".ends with no .subckt before it"));
                    };
                    if let Some(n) = s.toks.get(1) {
                        if n.text != sub.name {
                            return Err(err(
                                path,
                                n.line,
                                format!(
                                    "{} {} closes .subckt {} (line {})",
                                    first.text, n.text, sub.name, sub.line
                                ),
                            ));
                        }
                    }
                    if let Some(t) = s.toks.get(2) {
                        return Err(err(
                            path,
                            t.line,
                            format!("unexpected '{}' after .ends", t.text),
                        ));
                    }
                    if done.iter().any(|d| d.name == sub.name) {
                        return Err(err(
                            path,
                            sub.line,
                            format!("subcircuit {} is defined twice", sub.name),
                        ));
                    }
                    done.push(sub);
                }
                ".end" => {
                    if let Some(sub) = open.last() {
                        return Err(err(
                            path,
                            first.line,
                            format!(".end inside .subckt {} (line {})", sub.name, sub.line),
                        ));
                    }
                    ended = true;
                }
                ".option" | ".options" | ".opt" | ".global" => {}
                _ => {
                    return Err(err(
                        path,
                        first.line,
                        format!("'{}' is not a statement savt reads", first.text),
                    ));
                }
            }
            continue;
        }
        let target = open.last_mut().unwrap_or(&mut top);
        element(s, path, k, target, &mut calls)?;
    }
    if let Some(sub) = open.last() {
        return Err(err(
            path,
            sub.line,
            format!(".subckt {} has no .ends", sub.name),
        ));
    }
    if !top.devices.is_empty() || !top.others.is_empty() {
        if done.iter().any(|d| d.name == top.name) {
            return Err(err(
                path,
                top.devices.first().map(|d| d.line).unwrap_or(1),
                format!(
                    "element lines outside any .subckt, and a .subckt {} as well",
                    top.name
                ),
            ));
        }
        done.push(top);
    }
    check_calls(&calls, &done, path)?;
    Ok(Netlist { subckts: done })
}

/// Every subcircuit instance names a subcircuit of the same file and connects one node per
/// port. An instance line cut short (`X0 VPWR A Y VPB`, its model and sizes gone; or its `+`
/// continuation line lost) reads as an instance of a subcircuit named after its last node:
/// it is reported at its own line, not taken as a call that ngspice would then fail on.
fn check_calls(calls: &[Call], defined: &[Subckt], path: &Path) -> Result<()> {
    for c in calls {
        match defined.iter().find(|d| d.name.eq_ignore_ascii_case(&c.callee)) {
            None => {
                return Err(err(
                    path,
                    c.line,
                    format!(
                        "{} ends in '{}', which is neither a {FET_PREFIX} model nor a subcircuit of this file: \
                         is the line cut short (its model or sizes missing, or a '+' continuation line lost)?",
                        c.inst, c.callee
                    ),
                ));
            }
            Some(d) if d.ports.len() != c.nodes => {
                return Err(err(
                    path,
                    c.line,
                    format!(
                        "{} connects {} node(s) to subcircuit {}, which has {} port(s) (line {}): \
                         is the line cut short (a '+' continuation line lost)?",
                        c.inst,
                        c.nodes,
                        d.name,
                        d.ports.len(),
                        d.line
                    ),
                ));
            }
            Some(_) => {}
        }
    }
    Ok(())
}

/// Reads one element line into the subcircuit; an instance of a subcircuit is noted in
/// `calls` for `check_calls`.
fn element(s: &Stmt, path: &Path, k: f64, sub: &mut Subckt, calls: &mut Vec<Call>) -> Result<()> {
    let first = &s.toks[0];
    let kind = first
        .text
        .chars()
        .next()
        .unwrap_or(' ')
        .to_ascii_lowercase();
    match kind {
        'x' | 'm' => {
            // Positional words up to the first name=value.
            let npos = s
                .toks
                .iter()
                .position(|t| t.text.contains('='))
                .unwrap_or(s.toks.len());
            for t in &s.toks[npos..] {
                if !t.text.contains('=') {
                    return Err(err(
                        path,
                        t.line,
                        format!("'{}' after the parameters of {}", t.text, first.text),
                    ));
                }
            }
            if npos < 2 {
                return Err(err(
                    path,
                    first.line,
                    format!("instance {} has no model", first.text),
                ));
            }
            let model_tok = &s.toks[npos - 1];
            let model = model_tok.text.clone();
            let is_fet = if kind == 'm' {
                true
            } else {
                model.starts_with(FET_PREFIX) && model[FET_PREFIX.len()..].contains("fet")
            };
            if !is_fet {
                if kind == 'x' && !model.starts_with(FET_PREFIX) && npos < s.toks.len() {
                    return Err(err(
                        path,
                        s.toks[npos].line,
                        format!(
                            "instance {} of '{}' has parameters, but '{}' is not a {} model",
                            first.text, model, model, FET_PREFIX
                        ),
                    ));
                }
                if kind == 'x' && !model.starts_with(FET_PREFIX) {
                    calls.push(Call {
                        inst: first.text.clone(),
                        callee: model.clone(),
                        nodes: npos - 2,
                        line: model_tok.line,
                    });
                }
                sub.others.push(s.text());
                return Ok(());
            }
            let model = if model.starts_with(FET_PREFIX) {
                model
            } else {
                format!("{FET_PREFIX}{model}")
            };
            if !model[FET_PREFIX.len()..].contains("fet") {
                return Err(err(
                    path,
                    model_tok.line,
                    format!(
                        "M instance {} has model '{}', not a transistor",
                        first.text, model_tok.text
                    ),
                ));
            }
            let nodes = &s.toks[1..npos - 1];
            if nodes.len() != 4 {
                return Err(err(
                    path,
                    model_tok.line,
                    format!(
                        "transistor {} has {} nodes; it needs 4 (drain gate source bulk)",
                        first.text,
                        nodes.len()
                    ),
                ));
            }
            let mut w = None;
            let mut l = None;
            let mut m: Option<u32> = None;
            let mut params: Vec<(String, String)> = Vec::new();
            let mut seen: Vec<String> = Vec::new();
            for t in &s.toks[npos..] {
                let (key, val) = t.text.split_once('=').unwrap();
                let key = key.to_ascii_lowercase();
                if key.is_empty() || val.is_empty() {
                    return Err(err(path, t.line, format!("'{}' is not name=value", t.text)));
                }
                if seen.contains(&key) {
                    return Err(err(
                        path,
                        t.line,
                        format!("parameter {key} given twice on {}", first.text),
                    ));
                }
                seen.push(key.clone());
                if IGNORED.contains(&key.as_str()) {
                    if key == "mult" {
                        let v = parse_number(val).map_err(|e| err(path, t.line, e))?;
                        if v != 1.0 {
                            return Err(err(
                                path,
                                t.line,
                                format!(
                                    "mult={val} on {}: savt reads only mult=1 (use m=)",
                                    first.text
                                ),
                            ));
                        }
                    }
                    continue;
                }
                let num = |what: &str| -> Result<f64> {
                    let v =
                        parse_number(val).map_err(|e| err(path, t.line, format!("{what}: {e}")))?;
                    Ok(v)
                };
                match key.as_str() {
                    "w" | "l" => {
                        let v = tidy(num(&key)? * k);
                        if v <= 0.0 {
                            return Err(err(path, t.line, format!("{key}={val} is not positive")));
                        }
                        if key == "w" { w = Some(v) } else { l = Some(v) }
                    }
                    "m" => {
                        let v = num("m")?;
                        if v < 1.0 || v.fract() != 0.0 || v > u32::MAX as f64 {
                            return Err(err(
                                path,
                                t.line,
                                format!("m={val} is not a whole number of at least 1"),
                            ));
                        }
                        m = Some(v as u32);
                    }
                    _ if KEPT_LENGTH.contains(&key.as_str()) => {
                        params.push((key.clone(), fmt_num(tidy(num(&key)? * k))));
                    }
                    _ if KEPT_AREA.contains(&key.as_str()) => {
                        params.push((key.clone(), fmt_num(tidy(num(&key)? * k * k))));
                    }
                    _ if KEPT_PLAIN.contains(&key.as_str()) => {
                        params.push((key.clone(), fmt_num(num(&key)?)));
                    }
                    _ => {
                        return Err(err(
                            path,
                            t.line,
                            format!(
                                "unknown transistor parameter '{}' on {}",
                                t.text, first.text
                            ),
                        ));
                    }
                }
            }
            let Some(w) = w else {
                return Err(err(
                    path,
                    s.line,
                    format!("transistor {} has no w=", first.text),
                ));
            };
            let Some(l) = l else {
                return Err(err(
                    path,
                    s.line,
                    format!("transistor {} has no l=", first.text),
                ));
            };
            if sub.devices.iter().any(|d| d.name == first.text) {
                return Err(err(
                    path,
                    s.line,
                    format!("instance {} appears twice in {}", first.text, sub.name),
                ));
            }
            sub.devices.push(Device {
                name: first.text.clone(),
                drain: nodes[0].text.clone(),
                gate: nodes[1].text.clone(),
                source: nodes[2].text.clone(),
                bulk: nodes[3].text.clone(),
                model,
                w,
                l,
                m: m.unwrap_or(1),
                params,
                line: s.line,
            });
            Ok(())
        }
        'c' | 'r' | 'd' | 'l' | 'k' | 'v' | 'i' | 'e' | 'f' | 'g' | 'h' | 'b' | 'q' | 'j' => {
            if s.toks.len() < 3 {
                return Err(err(
                    path,
                    s.toks.last().unwrap().line,
                    format!("element {} has too few nodes", first.text),
                ));
            }
            if kind == 'c' {
                // Magic's parasitic capacitors: C<n> a b value.
                if s.toks.len() < 4 {
                    return Err(err(
                        path,
                        s.line,
                        format!("capacitor {} has no value", first.text),
                    ));
                }
                let v = &s.toks[3];
                if !v.text.contains('=') && !v.text.starts_with('{') {
                    parse_number(&v.text)
                        .map_err(|e| err(path, v.line, format!("capacitor {}: {e}", first.text)))?;
                }
            }
            sub.others.push(s.text());
            Ok(())
        }
        _ => Err(err(
            path,
            first.line,
            format!("'{}' is not an element savt reads", first.text),
        )),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse_str(text: &str) -> Result<Netlist> {
        parse(text, Path::new("case.spice"))
    }

    #[test]
    fn numbers_and_suffixes() {
        assert_eq!(parse_number("650000u").unwrap(), 0.65);
        assert_eq!(parse_number("1e+06u").unwrap(), 1.0);
        assert_eq!(parse_number("150000u").unwrap(), 0.15);
        assert_eq!(parse_number("420000u").unwrap(), 0.42);
        assert_eq!(parse_number("0.65").unwrap(), 0.65);
        assert_eq!(parse_number("1.0").unwrap(), 1.0);
        assert_eq!(parse_number("2MEG").unwrap(), 2e6);
        assert_eq!(parse_number("0.18068f").unwrap(), 0.18068e-15);
        assert_eq!(parse_number("1.5k").unwrap(), 1500.0);
        assert_eq!(parse_number("-3m").unwrap(), -0.003);
        assert_eq!(parse_number(".5").unwrap(), 0.5);
        assert!(
            parse_number("650000x")
                .unwrap_err()
                .contains("unknown size suffix 'x'")
        );
        assert!(parse_number("0.65um").is_err());
        assert!(parse_number("u").is_err());
        assert!(parse_number("1e").is_err());
        assert!(parse_number("").is_err());
    }

    const HD: &str = "* comment\n\
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR\n\
+ Y\n\
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8\n\
* a comment between a line and its continuation\n\
+ w=650000u l=150000u\n\
.ends\n";

    #[test]
    fn hd_spice_hash_in_names_and_continuations() {
        let n = parse_str(HD).unwrap();
        let s = n.get("sky130_fd_sc_hd__nand3_1").unwrap();
        assert_eq!(s.ports, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(s.line, 2);
        assert_eq!(s.devices.len(), 2);
        let p = &s.devices[0];
        assert_eq!((p.w, p.l, p.m), (1.0, 0.15, 1));
        assert!(p.is_pfet());
        let d = &s.devices[1];
        assert_eq!(d.drain, "a_109_47#");
        assert_eq!(d.source, "a_193_47#");
        assert_eq!((d.w, d.l), (0.65, 0.15));
        assert_eq!(d.line, 5);
        assert!(!d.is_pfet());
        assert_eq!(
            s.to_spice(),
            ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n\
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
        );
    }

    const CDL: &str = ".SUBCKT sky130_fd_sc_hdll__nand3_1 A B C VGND VNB VPB VPWR Y\n\
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O\n\
MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265\n\
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n\
MMN0 Y A sndA VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265\n\
+ sd=0.28 topography=normal area=0.063 perim=1.14\n\
.ENDS sky130_fd_sc_hdll__nand3_1\n";

    #[test]
    fn cdl_m_lines() {
        let n = parse(CDL, Path::new("case.cdl")).unwrap();
        let s = n.get("sky130_fd_sc_hdll__nand3_1").unwrap();
        let p = &s.devices[0];
        assert_eq!(p.model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!((p.w, p.l, p.m), (1.0, 0.18, 2));
        assert_eq!(
            p.params,
            vec![
                ("sa".to_string(), "0.265".to_string()),
                ("sb".to_string(), "0.265".to_string()),
                ("sd".to_string(), "0.28".to_string())
            ]
        );
        assert_eq!(s.devices[1].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(s.devices[1].m, 1);
        let sp = s.to_spice();
        assert!(sp.contains(
            "XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=2 sa=0.265 sb=0.265 sd=0.28\n"
        ));
        assert!(sp.contains("XMMN0 Y A sndA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265"));
        assert!(!sp.contains("mult") && !sp.contains("topography") && !sp.contains("area"));
        // What to_spice writes reads back to the same devices.
        let back = parse_str(&sp).unwrap();
        let b = &back.subckts[0];
        assert_eq!(b.devices.len(), 2);
        assert_eq!(
            (b.devices[0].w, b.devices[0].l, b.devices[0].m),
            (1.0, 0.18, 2)
        );
        assert_eq!(b.devices[0].params, p.params);
    }

    const MAGIC: &str = "* NGSPICE file created from sky130_fd_sc_hd__nand3_1.ext - technology: sky130A\n\
\n\
.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n\
X0 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15\n\
X2 a_193_47# B a_109_47# VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15\n\
C0 VGND Y 0.18068f\n\
C16 a_109_47# B 0\n\
.ends\n";

    #[test]
    fn magic_output_with_parasitics() {
        let n = parse_str(MAGIC).unwrap();
        let s = &n.subckts[0];
        assert_eq!(s.devices.len(), 2);
        let d = &s.devices[1];
        assert_eq!((d.w, d.l), (0.65, 0.15));
        assert_eq!(d.params[0], ("ad".to_string(), "0.10725".to_string()));
        assert_eq!(d.params.len(), 4);
        assert_eq!(s.others, ["C0 VGND Y 0.18068f", "C16 a_109_47# B 0"]);
        let sp = s.to_spice();
        assert!(sp.ends_with("C0 VGND Y 0.18068f\nC16 a_109_47# B 0\n.ends\n"));
    }

    #[test]
    fn option_scale_converts_to_microns() {
        // Sizes in units of 5 nm; areas in units of (5 nm)^2.
        let t = ".option scale=5n\n.subckt c a b\n\
X0 a b a b sky130_fd_pr__nfet_01v8 w=130 l=30 ad=4000 pd=300\n.ends\n.end\n";
        let n = parse_str(t).unwrap();
        let d = &n.subckts[0].devices[0];
        assert_eq!((d.w, d.l), (0.65, 0.15));
        assert_eq!(
            d.params,
            vec![("ad".into(), "0.1".into()), ("pd".into(), "1.5".into())]
        );
        let t = ".option scale=1e-6\n.subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";
        assert_eq!(parse_str(t).unwrap().subckts[0].devices[0].w, 0.65);
    }

    #[test]
    fn top_level_lines_form_a_subckt_named_after_the_file() {
        let t = "* SPICE3 file\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 a b 1f\n";
        let n = parse(t, Path::new("layout-out/sky130_fd_sc_hd__nand3_1.spice")).unwrap();
        let s = n.get("sky130_fd_sc_hd__nand3_1").unwrap();
        assert!(s.ports.is_empty());
        assert_eq!(s.devices.len(), 1);
        assert_eq!(s.others.len(), 1);
    }

    #[test]
    fn subckt_instances_and_kit_resistors_are_others() {
        let t = ".subckt top a b\nXr a b sky130_fd_pr__res_generic_po w=480000u l=45000u\n\
Xi a b VGND sub\nXD0 a b sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11\n.ends\n\
.subckt sub p q r\n.ends\n";
        let n = parse_str(t).unwrap();
        assert!(n.subckts[0].devices.is_empty());
        assert_eq!(n.subckts[0].others.len(), 3);
    }

    fn error_of(text: &str) -> String {
        parse_str(text).unwrap_err().0
    }

    #[test]
    fn errors_name_file_and_line() {
        let bad_suffix = HD.replace("w=650000u", "w=650000x");
        assert_eq!(
            error_of(&bad_suffix),
            "case.spice:7: w: '650000x': unknown size suffix 'x'"
        );
        let no_w = HD.replace("w=1e+06u ", "");
        assert!(
            error_of(&no_w).starts_with("case.spice:4: transistor X0 has no w="),
            "{}",
            error_of(&no_w)
        );
        let no_l = HD.replace("l=150000u\n.ends", "\n.ends");
        assert!(error_of(&no_l).starts_with("case.spice:5: transistor X1 has no l="));
        let few = HD.replace("X0 VPWR A Y VPB", "X0 VPWR A Y");
        assert_eq!(
            error_of(&few),
            "case.spice:4: transistor X0 has 3 nodes; it needs 4 (drain gate source bulk)"
        );
        let no_ends = HD.replace(".ends\n", "");
        assert_eq!(
            error_of(&no_ends),
            "case.spice:2: .subckt sky130_fd_sc_hd__nand3_1 has no .ends"
        );
        let stray = format!("{HD}.ends\n");
        assert_eq!(
            error_of(&stray),
            "case.spice:9: .ends with no .subckt before it"
        );
        let first_plus = format!("+ w=1\n{HD}");
        assert!(error_of(&first_plus).starts_with("case.spice:1: continuation"));
        let unknown_param = HD.replace("l=150000u\n.ends", "l=150000u foo=1\n.ends");
        assert!(
            error_of(&unknown_param)
                .starts_with("case.spice:7: unknown transistor parameter 'foo=1'")
        );
        let bad_m = HD.replace("l=150000u\n.ends", "l=150000u m=1.5\n.ends");
        assert!(error_of(&bad_m).starts_with("case.spice:7: m=1.5"));
        let mult = CDL.replace("mult=1 sa=0.265\n", "mult=2 sa=0.265\n");
        assert!(
            parse(&mult, Path::new("h.cdl"))
                .unwrap_err()
                .0
                .starts_with("h.cdl:3: mult=2")
        );
        let ends_name = CDL.replace(".ENDS sky130_fd_sc_hdll__nand3_1", ".ENDS other");
        assert!(
            parse(&ends_name, Path::new("h.cdl"))
                .unwrap_err()
                .0
                .starts_with("h.cdl:7: .ENDS other closes")
        );
        let garbled = HD.replace("X0 VPWR", "%0 VPWR");
        assert_eq!(
            error_of(&garbled),
            "case.spice:4: '%0' is not an element savt reads"
        );
        let dot = HD.replace("* comment", ".include foo");
        assert!(error_of(&dot).starts_with("case.spice:1: '.include'"));
        let cap = MAGIC.replace("0.18068f", "0.18068q");
        assert!(error_of(&cap).starts_with("case.spice:6: capacitor C0"));
        let twice = format!("{HD}{HD}");
        assert!(error_of(&twice).contains("defined twice"));
        let trailing = HD.replace("l=150000u\n.ends", "l=150000u junk\n.ends");
        assert!(error_of(&trailing).starts_with("case.spice:7: 'junk' after the parameters"));
        let unknown_model_params = HD.replace("sky130_fd_pr__nfet_01v8", "nfet_garbled");
        assert!(
            error_of(&unknown_model_params)
                .starts_with("case.spice:7: instance X1 of 'nfet_garbled' has parameters")
        );
    }

    #[test]
    fn lines_cut_short_are_named_at_their_own_line() {
        // The model and sizes of X0 gone: it reads as a call of a subcircuit 'VPB'.
        let cut = HD.replace(
            "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
            "X0 VPWR A Y VPB",
        );
        let e = error_of(&cut);
        assert!(
            e.starts_with("case.spice:4: X0 ends in 'VPB', which is neither a sky130_fd_pr__ model nor a subcircuit of this file: is the line cut short"),
            "{e}"
        );
        // The sizes of X1 gone (they sat on its '+' continuation line): its own line.
        let cut = HD.replace("+ w=650000u l=150000u\n", "");
        assert_eq!(error_of(&cut), "case.spice:5: transistor X1 has no w=");
        // A subcircuit instance whose '+' continuation line is lost.
        let two = ".subckt inv A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n\
.subckt top A Y VGND VPWR\nXi A Y\n+ VGND VPWR inv\n.ends\n";
        assert!(parse_str(two).is_ok());
        let cut = two.replace("+ VGND VPWR inv\n", "");
        assert!(error_of(&cut).starts_with("case.spice:5: Xi ends in 'Y', which is neither"), "{}", error_of(&cut));
        let cut = two.replace("+ VGND VPWR inv", "+ VGND inv");
        assert_eq!(
            error_of(&cut),
            "case.spice:6: Xi connects 3 node(s) to subcircuit inv, which has 4 port(s) (line 1): \
             is the line cut short (a '+' continuation line lost)?"
        );
    }

    #[test]
    fn spaces_around_equals() {
        let t = HD.replace("w=650000u l=150000u", "w = 650000u l= 150000u");
        let n = parse_str(&t).unwrap();
        assert_eq!(n.subckts[0].devices[1].w, 0.65);
        assert_eq!(n.subckts[0].devices[1].l, 0.15);
    }
}
