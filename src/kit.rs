//! Where the kit's files are. Every path comes from `$PDK_ROOT` and the kit name (default
//! `sky130A`); a wrong name stops with an error naming the folder looked for.
use crate::bail;
use crate::error::Result;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Kit {
    /// `$PDK_ROOT` (or `--pdk-root`).
    pub pdk_root: PathBuf,
    /// The kit's name, `sky130A`.
    pub name: String,
    /// `$PDK_ROOT/<name>`.
    pub root: PathBuf,
    /// The hd SPICE netlist (the kit's, or a copy named by `--hd-netlist`).
    pub hd_netlist: PathBuf,
    /// The hdll CDL netlist (the kit's, or a copy named by `--hdll-netlist`).
    pub hdll_netlist: PathBuf,
}

impl Kit {
    /// Opens the kit. `hd_netlist` and `hdll_netlist` replace the kit's netlists (a test's
    /// changed copy); the kit's models are always the kit's.
    pub fn open(
        pdk_root: Option<&Path>,
        name: &str,
        hd_netlist: Option<&Path>,
        hdll_netlist: Option<&Path>,
    ) -> Result<Kit> {
        let pdk_root = match pdk_root {
            Some(p) => p.to_path_buf(),
            None => match std::env::var_os("PDK_ROOT") {
                Some(p) => PathBuf::from(p),
                None => bail!("PDK_ROOT is not set and --pdk-root was not given: cannot find the kit"),
            },
        };
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!(
                "kit '{}' not found: {} is not a folder (the kit savt uses is sky130A)",
                name,
                root.display()
            );
        }
        let kit = Kit {
            hd_netlist: hd_netlist.map(Path::to_path_buf).unwrap_or_else(|| {
                root.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
            }),
            hdll_netlist: hdll_netlist.map(Path::to_path_buf).unwrap_or_else(|| {
                pdk_root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
            }),
            pdk_root,
            name: name.to_string(),
            root,
        };
        let lib = kit.model_lib();
        if !lib.is_file() {
            bail!("kit '{}': model library {} is missing", name, lib.display());
        }
        Ok(kit)
    }

    /// `libs.tech/combined/sky130.lib.spice`.
    pub fn model_lib(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    /// A shipped hd Liberty file, e.g. `hd_liberty("tt_100C_1v80")`.
    pub fn hd_liberty(&self, corner: &str) -> PathBuf {
        self.root
            .join(format!("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"))
    }

    /// A shipped hdll Liberty file (gzip), e.g. `hdll_liberty_gz("tt_025C_1v80")`.
    pub fn hdll_liberty_gz(&self, corner: &str) -> PathBuf {
        self.pdk_root
            .join(format!("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"))
    }

    /// The hd layout view of a cell in Magic's format.
    pub fn hd_mag(&self, cell: &str) -> PathBuf {
        self.root.join(format!("libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"))
    }

    /// The folder of Magic's technology files (`<tech>.tech`).
    pub fn magic_dir(&self) -> PathBuf {
        self.root.join("libs.tech/magic")
    }

    /// Magic's start-up file for the kit.
    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/sky130A.magicrc")
    }

    /// Netgen's set-up file for the kit.
    pub fn netgen_setup(&self) -> PathBuf {
        self.root.join("libs.tech/netgen/sky130A_setup.tcl")
    }
}
