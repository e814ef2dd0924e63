//! The corners of `savt hot` (the specification, section 4.1) and the Liberty names they carry.
//! hot150 (tt, 150 C, 1.80 V) and tt100 (tt, 100 C, 1.80 V) are built; hot125, tt025 and ff100
//! stop with the not-built error of their row (`C-hd-<cell>-<corner>`), any other name with an
//! error listing the corners. Imports only the error type.
use crate::error::{Error, Result};

/// A corner (section 4.1).
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// Model section of the kit's combined library (`tt`).
    pub process: &'static str,
    pub temp: f64,
    pub vdd: f64,
    /// The kit hd Liberty whose index axes give the grid (and whose header is read).
    pub grid_reference: &'static str,
    /// Built: savt characterises cells at this corner (the others stop with their row's
    /// not-built error).
    pub built: bool,
}

/// Every corner of the specification, section 4.1 (phase 1).
pub const CORNERS: [Corner; 5] = [
    Corner { name: "hot150", process: "tt", temp: 150.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: true },
    Corner { name: "hot125", process: "tt", temp: 125.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: false },
    Corner { name: "tt100", process: "tt", temp: 100.0, vdd: 1.8, grid_reference: "tt_100C_1v80", built: true },
    Corner { name: "tt025", process: "tt", temp: 25.0, vdd: 1.8, grid_reference: "tt_025C_1v80", built: false },
    Corner { name: "ff100", process: "ff", temp: 100.0, vdd: 1.95, grid_reference: "ff_100C_1v95", built: false },
];

/// The kit file whose header savt writes (section 4.2): the hottest shipped hd Liberty.
pub const HEADER_REFERENCE: &str = "tt_100C_1v80";

impl Corner {
    /// The name its Liberty carries: `tt_150C_1v80`.
    pub fn liberty_name(&self) -> String {
        corner_label(self.process, self.temp, self.vdd)
    }
}

/// `tt_150C_1v80`, `ss_n40C_1v44`, `tt_025C_1v80`.
pub fn corner_label(process: &str, temp: f64, vdd: f64) -> String {
    let t = temp.round() as i64;
    let ts = if t < 0 { format!("n{:02}", -t) } else { format!("{t:03}") };
    let mv = (vdd * 100.0).round() as i64;
    format!("{process}_{ts}C_{}v{:02}", mv / 100, mv % 100)
}

/// Finds a corner by name; an unknown name is an error listing the corners.
pub fn corner(name: &str) -> Result<&'static Corner> {
    CORNERS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
        Error(format!("unknown corner '{name}' (corners: {})", names.join(", ")))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_labels() {
        assert_eq!(corner_label("tt", 150.0, 1.8), "tt_150C_1v80");
        assert_eq!(corner_label("tt", 25.0, 1.8), "tt_025C_1v80");
        assert_eq!(corner_label("ss", -40.0, 1.44), "ss_n40C_1v44");
        assert_eq!(corner_label("ff", 100.0, 1.95), "ff_100C_1v95");
    }

    #[test]
    fn corners_of_the_specification() {
        let h = corner("hot150").unwrap();
        assert_eq!((h.process, h.temp, h.vdd, h.built), ("tt", 150.0, 1.8, true));
        let t = corner("tt100").unwrap();
        assert_eq!((t.process, t.temp, t.vdd, t.built), ("tt", 100.0, 1.8, true));
        assert_eq!(h.grid_reference, "tt_100C_1v80");
        assert_eq!(t.grid_reference, "tt_100C_1v80");
        assert!(corner("hot125").is_ok());
        let e = corner("warm").unwrap_err();
        assert!(e.0.contains("unknown corner 'warm'") && e.0.contains("hot150"), "{}", e.0);
    }
}
