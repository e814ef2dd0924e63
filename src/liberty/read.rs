//! The reader of the kit's shipped Liberty files.
//!
//! **Reader.** A whole-file parser of Liberty syntax: groups `name (args) { ... }`, simple
//! attributes `name : value ;`, complex attributes `name (args) ;`, `/* */` comments, `\`
//! line continuations and double-quoted strings. Anything else stops with `<file>:<line>:`.
//!
//! `parse` and `read_library` give `Stmt`s; `simple`, `groups`, `group_args`, `number` and
//! `number_list` read a group's attributes. Imports nothing of the room.
use crate::bail;
use crate::error::{read_text, Error, Result};
use std::path::Path;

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

pub(super) fn body(s: &Stmt) -> &[Stmt] {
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

pub(super) fn complex<'a>(group: &'a Stmt, name: &str) -> Option<&'a Stmt> {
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
}
