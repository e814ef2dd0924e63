//! Which cells `savt hot` takes: the seven hd cells of the specification (section 1.2), each
//! name given to `--cells` checked before anything runs (an empty name, a path, a cell that is
//! not one of the specification's, an hdll cell at the hd-only corner tt100 stop with an error
//! saying which), and the MISSES.md row of a cell not built yet at a corner. Imports the
//! corners and the error type.
use super::corners::Corner;
use crate::bail;
use crate::error::{not_built, Result};
use std::path::Path;

/// The seven cells of the specification, section 1.2 (the cells of `lists/twins.txt`), by
/// their names without the library prefix.
pub const SPEC_CELLS: [&str; 7] = ["nand3_1", "a21oi_2", "o22ai_1", "xor2_1", "mux2i_1", "einvp_2", "clkbuf_8"];

/// The hd names of `SPEC_CELLS`, separated by commas.
fn spec_hd_cells() -> String {
    SPEC_CELLS.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect::<Vec<_>>().join(", ")
}

/// What `savt hot --cells` was given for one cell, checked before anything runs: the cell
/// savt characterises, or an error that says what is wrong with the input (an empty name, a
/// path where a cell name is wanted, a cell that is not one of the specification's, an hdll
/// cell at the hd-only corner tt100), or, for a cell of the specification that savt does not
/// characterise yet at this corner, the not-built error naming its MISSES.md row.
pub fn check_cell(name: &str, corner: &Corner) -> Result<String> {
    let take = format!("give cell names separated by commas, e.g. sky130_fd_sc_hd__nand3_1 (the cells of the specification, section 1.2: {})", spec_hd_cells());
    if name.trim().is_empty() {
        bail!("--cells: an empty cell name (two commas in a row, or a comma at either end); {take}");
    }
    let looks_like_path = name.contains('/')
        || name.contains('\\')
        || name.ends_with(".txt")
        || Path::new(name).is_file();
    if looks_like_path {
        bail!(
            "--cells: '{name}' is a path, not a cell name: savt hot takes cell names, not a list file \
             (lists such as lists/twins.txt are for devices, sweep and extract); {take}"
        );
    }
    let (lib, short) = match (name.strip_prefix("sky130_fd_sc_hd__"), name.strip_prefix("sky130_fd_sc_hdll__")) {
        (Some(s), _) => ("hd", s),
        (_, Some(s)) => ("hdll", s),
        _ => ("", name),
    };
    if lib.is_empty() || !SPEC_CELLS.contains(&short) {
        let hint = if SPEC_CELLS.contains(&short) {
            format!(" (its full name is sky130_fd_sc_hd__{short})")
        } else {
            String::new()
        };
        bail!(
            "--cells: unknown cell '{name}'{hint}: savt hot takes the cells of the specification, section 1.2 \
             (lists/twins.txt): {}, or their hdll twins (sky130_fd_sc_hdll__...)",
            spec_hd_cells()
        );
    }
    if lib == "hdll" && corner.name == "tt100" {
        bail!(
            "--cells: {name} at corner tt100: the specification has no hdll library at tt100 (section 4.1 \
             names tt100 for hd only; the kit ships no hdll tt_100C_1v80 Liberty); hdll corners are hot150, hot125, tt025, ff100"
        );
    }
    if lib == "hd" && corner.built {
        Ok(name.to_string())
    } else {
        Err(not_built(&row(name, corner.name), &format!("savt hot of {name} at corner {}", corner.name)))
    }
}

/// The MISSES.md row of a cell at a corner: `C-hd-nand3_1-hot150`.
pub fn row(cell: &str, corner: &str) -> String {
    let (lib, short) = match cell.split_once("__") {
        Some((l, s)) => (l.trim_start_matches("sky130_fd_sc_"), s),
        None => ("hd", cell),
    };
    format!("C-{lib}-{short}-{corner}")
}

/// The cells of `savt hot --cells`, each checked (`check_cell`), none twice, at least one.
pub fn cell_names(cells: &[String], corner: &Corner) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for c in cells {
        let n = check_cell(c, corner)?;
        if names.contains(&n) {
            bail!("--cells: {n} is given twice");
        }
        names.push(n);
    }
    if names.is_empty() {
        bail!("no cell given");
    }
    Ok(names)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::corners::{corner, CORNERS};

    #[test]
    fn rows_of_misses() {
        assert_eq!(row("sky130_fd_sc_hd__nand3_1", "hot125"), "C-hd-nand3_1-hot125");
        assert_eq!(row("sky130_fd_sc_hd__a21oi_2", "hot150"), "C-hd-a21oi_2-hot150");
        assert_eq!(row("sky130_fd_sc_hdll__xor2_1", "tt025"), "C-hdll-xor2_1-tt025");
    }

    #[test]
    fn spec_cells_are_those_of_the_twin_list() {
        let list = Path::new(env!("CARGO_MANIFEST_DIR")).join("lists/twins.txt");
        let pairs = crate::devices::read_cell_list(&list).unwrap();
        let hd: Vec<String> = pairs.iter().map(|(h, _)| h.clone()).collect();
        let want: Vec<String> = SPEC_CELLS.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect();
        assert_eq!(hd, want);
    }

    /// Every not-built error `savt hot` gives names a row that MISSES.md holds.
    #[test]
    fn every_not_built_cell_names_a_row_of_misses() {
        let misses = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("MISSES.md")).unwrap();
        let rows: Vec<&str> = misses
            .lines()
            .filter_map(|l| l.strip_prefix("| "))
            .filter_map(|l| l.split(" |").next())
            .collect();
        let mut named = 0;
        for lib in ["hd", "hdll"] {
            for c in SPEC_CELLS {
                let cell = format!("sky130_fd_sc_{lib}__{c}");
                for corner in &CORNERS {
                    match check_cell(&cell, corner) {
                        Ok(name) => assert!(corner.built && name == cell),
                        Err(e) if e.0.starts_with("not built yet") => {
                            let row = row(&cell, corner.name);
                            assert!(e.0.contains(&format!("(row {row} on MISSES.md)")), "{}", e.0);
                            assert!(rows.contains(&row.as_str()), "{cell} at {}: row {row} is not on MISSES.md", corner.name);
                            named += 1;
                        }
                        Err(e) => assert!(lib == "hdll" && corner.name == "tt100", "{}", e.0),
                    }
                }
            }
        }
        // 7 hd cells at 5 corners and 7 hdll twins at 4, but the 7 hd cells at hot150 and tt100.
        assert_eq!(named, 7 * 5 + 7 * 4 - 14);
    }

    #[test]
    fn hot_cells_that_are_not_cell_names_are_named_as_such() {
        let hot = corner("hot150").unwrap();
        let tt = corner("tt100").unwrap();
        let err = |c: &str, k: &Corner| check_cell(c, k).unwrap_err().0;
        let e = err("", hot);
        assert!(e.starts_with("--cells: an empty cell name") && e.contains("sky130_fd_sc_hd__clkbuf_8"), "{e}");
        let e = err("lists/twins.txt", hot);
        assert!(e.starts_with("--cells: 'lists/twins.txt' is a path, not a cell name"), "{e}");
        assert!(err("twins.txt", hot).contains("is a path"));
        let e = err("sky130_fd_sc_hd__nand2_1", hot);
        assert!(
            e.starts_with("--cells: unknown cell 'sky130_fd_sc_hd__nand2_1': savt hot takes the cells of the specification, section 1.2")
                && SPEC_CELLS.iter().all(|c| e.contains(&format!("sky130_fd_sc_hd__{c}"))),
            "{e}"
        );
        assert!(!e.contains("not built"), "{e}");
        let e = err("nand3_1", hot);
        assert!(e.starts_with("--cells: unknown cell 'nand3_1' (its full name is sky130_fd_sc_hd__nand3_1)"), "{e}");
        let e = err("sky130_fd_sc_hdll__nand3_1", tt);
        assert!(e.starts_with("--cells: sky130_fd_sc_hdll__nand3_1 at corner tt100: the specification has no hdll library at tt100"), "{e}");
        assert_eq!(check_cell("sky130_fd_sc_hd__nand3_1", hot).unwrap(), "sky130_fd_sc_hd__nand3_1");
    }
}
