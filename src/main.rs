//! The savt command line (the specification, section 2).
use clap::{Parser, Subcommand};
use savt::kit::Kit;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "savt", version, about = "What sky130 hd and hdll transistors do when hot, and what that does to cell delay")]
struct Cli {
    /// Folder that holds the kits (default: $PDK_ROOT).
    #[arg(long, global = true)]
    pdk_root: Option<PathBuf>,
    /// The kit's name under the PDK root.
    #[arg(long, global = true, default_value = "sky130A")]
    kit: String,
    /// Use this hd SPICE netlist instead of the kit's (a changed copy, for a test).
    #[arg(long, global = true)]
    hd_netlist: Option<PathBuf>,
    /// Use this hdll CDL netlist instead of the kit's.
    #[arg(long, global = true)]
    hdll_netlist: Option<PathBuf>,
    /// Work folder: run folders, cache and tables.
    #[arg(long, global = true, default_value = "work")]
    work: PathBuf,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// List every distinct device of the listed cells and their hdll twins (section 2.1).
    Devices {
        #[arg(long, default_value = "lists/twins.txt")]
        cells: PathBuf,
    },
    /// Sweep the devices' low-VDS transfer curves (section 2.2).
    Sweep {
        #[arg(long, default_value = "lists/twins.txt")]
        cells: PathBuf,
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_value = "-40,25,125,150")]
        temps: Vec<f64>,
        #[arg(long, default_value_t = 0.013)]
        vds: f64,
    },
    /// Extract threshold voltage and the Y-function parameters (section 2.3).
    Extract {
        #[arg(long, value_delimiter = ',', default_value = "yfunc")]
        methods: Vec<String>,
        #[arg(long, default_value = "lists/twins.txt")]
        cells: PathBuf,
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_value = "-40,25,125,150")]
        temps: Vec<f64>,
        #[arg(long, default_value_t = 0.013)]
        vds: f64,
        /// Folder for the report `device-report.txt` (default: `<work>/reports`).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Characterise cells at a corner and write Liberty (section 2.4).
    Hot {
        #[arg(long, default_value = "hot150")]
        corner: String,
        #[arg(long, default_value = "lib")]
        out: PathBuf,
        /// plain (the kit's netlist) or extracted (Magic's, from the kit's layout).
        #[arg(long, default_value = "plain")]
        netlist: String,
        /// Folder holding the extracted netlists (`<cell>.spice`), for --netlist extracted
        /// (default: `<work>/layout`).
        #[arg(long)]
        extracted_dir: Option<PathBuf>,
        #[arg(long, value_delimiter = ',', default_value = "sky130_fd_sc_hd__nand3_1")]
        cells: Vec<String>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    savt::runs::catch_interrupts();
    let result = (|| {
        let kit = Kit::open(
            cli.pdk_root.as_deref(),
            &cli.kit,
            cli.hd_netlist.as_deref(),
            cli.hdll_netlist.as_deref(),
        )?;
        match &cli.cmd {
            Cmd::Devices { cells } => savt::devices::run(&kit, cells, &cli.work),
            Cmd::Sweep { cells, temps, vds } => savt::sweep::run(&kit, cells, temps, *vds, &cli.work),
            Cmd::Extract { methods, cells, temps, vds, out } => {
                savt::extract::run(&kit, cells, methods, temps, *vds, &cli.work, out.as_deref())
            }
            Cmd::Hot { corner, out, netlist, extracted_dir, cells } => {
                let layout = cli.work.join("layout");
                let extracted_dir = extracted_dir.as_deref().unwrap_or(&layout);
                savt::cells::run(&kit, corner, netlist, extracted_dir, cells, out, &cli.work)
            }
        }
    })();
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(_) if savt::runs::interrupted() => {
            // One line, whatever stage saw the interrupt first.
            eprintln!(
                "savt: interrupted: {} ngspice run(s) stopped; no cache entry and no output written",
                savt::runs::stopped_runs()
            );
            ExitCode::from(130)
        }
        Err(e) => {
            eprintln!("savt: error: {e}");
            ExitCode::from(2)
        }
    }
}
