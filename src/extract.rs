//! (being written)
use crate::error::Result; use crate::kit::Kit; use std::path::Path;
pub fn run(_kit: &Kit, _cells: &Path, _methods: &[String], _temps: &[f64], _vds: f64, _work: &Path) -> Result<()> { Err(crate::error::not_built("D11", "extract")) }
