//! Rows of the table of bad input and faults: inputs. Each row is (kind, command), and each has
//! a test below that runs it through `super::check`.
#[allow(unused_imports)]
use super::*;

/// (kind, command) of every row in this file.
pub const ROWS: &[(&str, &str)] = &[];
