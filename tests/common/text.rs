//! Text helpers shared by the integration tests that plant changed copies of a kit netlist
//! (`tests/devices.rs`, `tests/reliability/inputs.rs`).
#![allow(dead_code)]

/// The 1-based number of the first line of `text` at or after the `.subckt <cell>` line that
/// starts with `start`.
pub fn line_in_cell(text: &str, cell: &str, start: &str) -> usize {
    let lines: Vec<&str> = text.lines().collect();
    let head = lines
        .iter()
        .position(|l| l.to_lowercase().starts_with(".subckt ") && l.split_whitespace().nth(1) == Some(cell))
        .unwrap();
    head + 1 + lines[head..].iter().position(|l| l.starts_with(start)).unwrap()
}

/// A copy of `text` with line `n` (1-based) passed through `f`.
pub fn change_line(text: &str, n: usize, f: impl Fn(&str) -> String) -> String {
    let mut out = String::new();
    for (i, l) in text.lines().enumerate() {
        out.push_str(&if i + 1 == n { f(l) } else { l.to_string() });
        out.push('\n');
    }
    out
}
