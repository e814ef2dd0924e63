//! (being written)
use crate::error::Result; use crate::kit::Kit; use std::path::Path;
pub fn run(_kit: &Kit, _corner: &str, _netlist: &str, _extracted_dir: &Path, _cells: &[String], _out: &Path, _work: &Path) -> Result<()> { Err(crate::error::not_built("C-hd-nand3_1-hot150", "hot")) }
