//! Parser for ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`:
//! a header line of vector names, then rows of numbers, one column per vector. A file may hold
//! several blocks (one per header line, as `set appendwrite` gives). Any line that is neither a
//! header nor a row of exactly as many numbers as the header has names is rejected with its file
//! and line: no line is skipped.
use crate::bail;
use crate::error::{read_text, Result};
use nom::{
    IResult, Parser,
    character::complete::{space0, space1},
    combinator::{all_consuming, recognize},
    multi::separated_list1,
    number::complete::double,
    bytes::complete::take_while1,
    sequence::delimited,
};
use std::path::Path;

/// One block: the vector names and the columns.
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub names: Vec<String>,
    pub cols: Vec<Vec<f64>>,
}

impl Block {
    /// The column named `name` (ngspice writes names in lower case; the match ignores case).
    pub fn col(&self, name: &str) -> Option<&[f64]> {
        self.names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .map(|i| self.cols[i].as_slice())
    }
    pub fn rows(&self) -> usize {
        self.cols.first().map_or(0, |c| c.len())
    }
}

fn numbers(line: &str) -> IResult<&str, Vec<f64>> {
    all_consuming(delimited(space0, separated_list1(space1, double), space0)).parse(line)
}

fn names(line: &str) -> IResult<&str, Vec<&str>> {
    let name = recognize(take_while1(|c: char| !c.is_whitespace()));
    all_consuming(delimited(space0, separated_list1(space1, name), space0)).parse(line)
}

fn is_number(w: &str) -> bool {
    all_consuming(double::<&str, nom::error::Error<&str>>).parse(w).is_ok()
}

/// A header is a line none of whose words is a number.
fn is_header(line: &str) -> bool {
    line.split_whitespace().all(|w| !is_number(w))
}

/// Parses wrdata text; `origin` names the file in errors.
pub fn parse(text: &str, origin: &str) -> Result<Vec<Block>> {
    let mut blocks: Vec<Block> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let lineno = i + 1;
        let line = raw.trim_end_matches('\r');
        if line.trim().is_empty() {
            continue;
        }
        if is_header(line) {
            let Ok((_, n)) = names(line) else {
                bail!("{origin}:{lineno}: cannot parse header line '{line}'");
            };
            blocks.push(Block {
                names: n.iter().map(|s| s.to_string()).collect(),
                cols: vec![Vec::new(); n.len()],
            });
            continue;
        }
        let Some(b) = blocks.last_mut() else {
            bail!("{origin}:{lineno}: data before any header line (is wr_vecnames set?)");
        };
        let Ok((_, v)) = numbers(line) else {
            bail!("{origin}:{lineno}: cannot parse data line '{line}'");
        };
        if v.len() != b.names.len() {
            bail!(
                "{origin}:{lineno}: {} numbers where the header names {} vectors",
                v.len(),
                b.names.len()
            );
        }
        if v.iter().any(|x| !x.is_finite()) {
            bail!("{origin}:{lineno}: a value is not finite: '{line}'");
        }
        for (c, x) in b.cols.iter_mut().zip(v) {
            c.push(x);
        }
    }
    if blocks.is_empty() {
        bail!("{origin}: no data (empty or header-less wrdata file)");
    }
    if let Some(b) = blocks.iter().find(|b| b.rows() == 0) {
        bail!("{origin}: a block with header '{}' has no rows", b.names.join(" "));
    }
    Ok(blocks)
}

/// Reads and parses a wrdata file.
pub fn read(path: &Path) -> Result<Vec<Block>> {
    let text = read_text(path)?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn parses_blocks() {
        let t = " v-sweep i(vd)\n 0.000000000000000e+00 -1.2e-12 \n 5.0e-03 3.0e-11\n v-sweep i(vd)\n 0 1\n";
        let b = parse(t, "x").unwrap();
        assert_eq!(b.len(), 2);
        assert_eq!(b[0].names, vec!["v-sweep", "i(vd)"]);
        assert_eq!(b[0].col("I(VD)").unwrap(), &[-1.2e-12, 3.0e-11]);
        assert_eq!(b[1].rows(), 1);
    }
    #[test]
    fn rejects_bad_lines_with_their_number() {
        let e = parse("a b\n1 2\n1 2 3\n", "f.dat").unwrap_err();
        assert!(e.0.starts_with("f.dat:3:"), "{}", e.0);
        let e = parse("a b\n1 2\n1 zz\n", "f.dat").unwrap_err();
        assert!(e.0.starts_with("f.dat:3:"), "{}", e.0);
        let e = parse("1 2\n", "f.dat").unwrap_err();
        assert!(e.0.contains("f.dat:1:"), "{}", e.0);
        assert!(parse("", "f.dat").is_err());
        assert!(parse("a b\n", "f.dat").is_err());
        assert!(parse("a b\n1 nan\n", "f.dat").is_err());
    }
}
