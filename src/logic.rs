//! Liberty boolean functions (`function`, `three_state`): parsed and evaluated, so that the
//! conditions of each arc come from the cell's function (the specification, section 4.4).
//!
//! Operators, by the Liberty format's own rules: `!` before an operand and `'` after it are NOT;
//! `^` is XOR; `&`, `*` and a space between two operands are AND; `|` and `+` are OR; parentheses
//! group; `0` and `1` are constants. Precedence, from the tightest: NOT, XOR, AND, OR.
use crate::bail;
use crate::error::Result;

/// A parsed expression.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// The value with each pin's level given by `level` (an unknown pin is an error).
    pub fn eval(&self, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Pin(p) => match level(p) {
                Some(v) => v,
                None => bail!("pin '{p}' of the function has no level"),
            },
            Expr::Not(a) => !a.eval(level)?,
            Expr::And(a, b) => a.eval(level)? & b.eval(level)?,
            Expr::Or(a, b) => a.eval(level)? | b.eval(level)?,
            Expr::Xor(a, b) => a.eval(level)? ^ b.eval(level)?,
        })
    }

    /// The pins it names, each once, in order of first appearance.
    pub fn pins(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(p) => {
                if !out.contains(p) {
                    out.push(p.clone());
                }
            }
            Expr::Not(a) => a.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Name(String),
    Op(char),
}

fn lex(s: &str, origin: &str) -> Result<Vec<(Tok, usize)>> {
    let mut out = Vec::new();
    let b: Vec<char> = s.chars().collect();
    let mut i = 0;
    while i < b.len() {
        let c = b[i];
        if c.is_whitespace() {
            // A space between two operands is AND: written as a '&' where one operand ends
            // and the next begins.
            let mut j = i;
            while j < b.len() && b[j].is_whitespace() {
                j += 1;
            }
            let ends = matches!(out.last(), Some((Tok::Name(_), _)) | Some((Tok::Op(')'), _)) | Some((Tok::Op('\''), _)));
            let begins = j < b.len() && (b[j].is_alphanumeric() || b[j] == '_' || b[j] == '(' || b[j] == '!');
            if ends && begins {
                out.push((Tok::Op('&'), i));
            }
            i = j;
            continue;
        }
        if c.is_alphanumeric() || c == '_' || c == '[' || c == ']' {
            let start = i;
            while i < b.len() && (b[i].is_alphanumeric() || b[i] == '_' || b[i] == '[' || b[i] == ']') {
                i += 1;
            }
            out.push((Tok::Name(b[start..i].iter().collect()), start));
            continue;
        }
        if "!'^&*|+()".contains(c) {
            out.push((Tok::Op(c), i));
            i += 1;
            continue;
        }
        bail!("{origin}: function \"{s}\": character '{c}' at column {} is not a Liberty operator", i + 1);
    }
    Ok(out)
}

struct Parser<'a> {
    toks: Vec<(Tok, usize)>,
    k: usize,
    text: &'a str,
    origin: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.k).map(|t| &t.0)
    }
    fn err(&self, what: &str) -> crate::error::Error {
        let col = self.toks.get(self.k).map_or(self.text.chars().count() + 1, |t| t.1 + 1);
        crate::error::Error(format!("{}: function \"{}\": {what} at column {col}", self.origin, self.text))
    }
    fn or(&mut self) -> Result<Expr> {
        let mut a = self.and()?;
        while matches!(self.peek(), Some(Tok::Op('|')) | Some(Tok::Op('+'))) {
            self.k += 1;
            a = Expr::Or(Box::new(a), Box::new(self.and()?));
        }
        Ok(a)
    }
    fn and(&mut self) -> Result<Expr> {
        let mut a = self.xor()?;
        while matches!(self.peek(), Some(Tok::Op('&')) | Some(Tok::Op('*'))) {
            self.k += 1;
            a = Expr::And(Box::new(a), Box::new(self.xor()?));
        }
        Ok(a)
    }
    fn xor(&mut self) -> Result<Expr> {
        let mut a = self.unary()?;
        while matches!(self.peek(), Some(Tok::Op('^'))) {
            self.k += 1;
            a = Expr::Xor(Box::new(a), Box::new(self.unary()?));
        }
        Ok(a)
    }
    fn unary(&mut self) -> Result<Expr> {
        let mut e = match self.peek().cloned() {
            Some(Tok::Op('!')) => {
                self.k += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Tok::Op('(')) => {
                self.k += 1;
                let e = self.or()?;
                if self.peek() != Some(&Tok::Op(')')) {
                    return Err(self.err("no closing parenthesis"));
                }
                self.k += 1;
                e
            }
            Some(Tok::Name(n)) => {
                self.k += 1;
                match n.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ if n.chars().next().is_some_and(|c| c.is_ascii_digit()) => {
                        return Err(self.err(&format!("'{n}' is neither a pin nor 0 or 1")));
                    }
                    _ => Expr::Pin(n),
                }
            }
            _ => return Err(self.err("an operand is missing")),
        };
        while self.peek() == Some(&Tok::Op('\'')) {
            self.k += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

/// Parses a Liberty function; `origin` (file:line) names it in an error.
pub fn parse(text: &str, origin: &str) -> Result<Expr> {
    let toks = lex(text, origin)?;
    let mut p = Parser { toks, k: 0, text, origin };
    let e = p.or()?;
    if p.k != p.toks.len() {
        return Err(p.err("unexpected text"));
    }
    Ok(e)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn truth(f: &str, pins: &[&str]) -> Vec<bool> {
        let e = parse(f, "t").unwrap();
        (0..1usize << pins.len())
            .map(|m| {
                e.eval(&|p: &str| pins.iter().position(|q| *q == p).map(|k| m >> k & 1 == 1)).unwrap()
            })
            .collect()
    }

    #[test]
    fn the_kit_functions_of_the_seven_cells() {
        // nand3_1: false only when A, B and C are all 1 (the last of the 8 states).
        let t = truth("(!A) | (!B) | (!C)", &["A", "B", "C"]);
        assert_eq!(t.iter().filter(|&&v| !v).count(), 1);
        assert!(!t[7]);
        // xor2_1, both ways of writing it.
        assert_eq!(truth("(A&!B) | (!A&B)", &["A", "B"]), vec![false, true, true, false]);
        assert_eq!(truth("A^B", &["A", "B"]), vec![false, true, true, false]);
        // a21oi_2: !((A1&A2)|B1).
        let t = truth("(!A1&!B1) | (!A2&!B1)", &["A1", "A2", "B1"]);
        for m in 0..8 {
            let (a1, a2, b1) = (m & 1 == 1, m >> 1 & 1 == 1, m >> 2 & 1 == 1);
            assert_eq!(t[m], !((a1 && a2) || b1), "{m}");
        }
        // mux2i_1: !(S ? A1 : A0).
        let t = truth("(!A0&!S) | (!A1&S)", &["A0", "A1", "S"]);
        for m in 0..8 {
            let (a0, a1, s) = (m & 1 == 1, m >> 1 & 1 == 1, m >> 2 & 1 == 1);
            assert_eq!(t[m], !(if s { a1 } else { a0 }), "{m}");
        }
        // Postfix not, space as AND, + and * as OR and AND, constants.
        assert_eq!(truth("(TE')", &["TE"]), vec![true, false]);
        assert_eq!(truth("A B'", &["A", "B"]), vec![false, true, false, false]);
        assert_eq!(truth("A*B+!A", &["A", "B"]), vec![true, false, true, true]);
        assert_eq!(truth("A & 1 | 0", &["A"]), vec![false, true]);
        assert_eq!(parse("(!A0&!S) | (!A1&S)", "t").unwrap().pins(), vec!["A0", "S", "A1"]);
    }

    #[test]
    fn precedence_is_not_then_xor_then_and_then_or() {
        // A | B & C  ==  A | (B & C)
        assert_eq!(truth("A | B & C", &["A", "B", "C"]), truth("A | (B & C)", &["A", "B", "C"]));
        // A & B ^ C  ==  A & (B ^ C)
        assert_eq!(truth("A & B ^ C", &["A", "B", "C"]), truth("A & (B ^ C)", &["A", "B", "C"]));
        assert_ne!(truth("A & B ^ C", &["A", "B", "C"]), truth("(A & B) ^ C", &["A", "B", "C"]));
    }

    #[test]
    fn bad_functions_are_named_with_their_column() {
        for (f, want) in [
            ("(A & B", "no closing parenthesis"),
            ("A &", "an operand is missing"),
            ("A ; B", "character ';' at column 3"),
            ("A B)", "unexpected text at column 4"),
            ("2 & A", "'2' is neither a pin nor 0 or 1"),
        ] {
            let e = parse(f, "x.lib:7").unwrap_err();
            assert!(e.0.starts_with("x.lib:7: function") && e.0.contains(want), "{f}: {}", e.0);
        }
        let e = parse("A & Q", "t").unwrap().eval(&|p: &str| (p == "A").then_some(true)).unwrap_err();
        assert!(e.0.contains("'Q'"), "{}", e.0);
    }
}
