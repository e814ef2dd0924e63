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
        /// Temperatures in C, separated by commas, each from -40 to 150 (savt reads them).
        #[arg(long, allow_hyphen_values = true, default_value = "-40,25,125,150")]
        temps: String,
        /// Drain voltage magnitude of the low-VDS sweep in V, more than 0 and at most 0.05
        /// (savt reads it, a negative value too, to refuse it with its reason).
        #[arg(long, allow_hyphen_values = true, default_value = "0.013")]
        vds: String,
    },
    /// Extract threshold voltage and the Y-function parameters (section 2.3).
    Extract {
        #[arg(long, value_delimiter = ',', default_value = "yfunc")]
        methods: Vec<String>,
        #[arg(long, default_value = "lists/twins.txt")]
        cells: PathBuf,
        /// Temperatures in C, separated by commas, each from -40 to 150 (savt reads them).
        #[arg(long, allow_hyphen_values = true, default_value = "-40,25,125,150")]
        temps: String,
        /// Drain voltage magnitude of the low-VDS sweep in V, more than 0 and at most 0.05
        /// (savt reads it, a negative value too, to refuse it with its reason).
        #[arg(long, allow_hyphen_values = true, default_value = "0.013")]
        vds: String,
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
    savt::sim::interrupt::catch_interrupts();
    let result = (|| {
        let kit = Kit::open(
            cli.pdk_root.as_deref(),
            &cli.kit,
            cli.hd_netlist.as_deref(),
            cli.hdll_netlist.as_deref(),
        )?;
        // Bad input is refused here, before a command makes its run folder or starts ngspice
        // (the specification, section 2.5): the arguments, SAVT_JOBS, and the cell list with
        // the netlists it names (read again by the command itself; reading them takes well
        // under a second).
        match &cli.cmd {
            Cmd::Devices { cells } => {
                savt::devices::distinct(&kit, cells)?;
                savt::devices::run(&kit, cells, &cli.work)
            }
            Cmd::Sweep { cells, temps, vds } => {
                let temps = savt::sweep::parse_temps(temps)?;
                let vds = savt::sweep::parse_vds(vds)?;
                savt::sim::runner::workers()?;
                savt::devices::distinct(&kit, cells)?;
                savt::sweep::run(&kit, cells, &temps, vds, &cli.work)
            }
            Cmd::Extract { methods, cells, temps, vds, out } => {
                savt::extract::check_methods(methods)?;
                let temps = savt::sweep::parse_temps(temps)?;
                let vds = savt::sweep::parse_vds(vds)?;
                savt::sim::runner::workers()?;
                savt::devices::distinct(&kit, cells)?;
                savt::extract::run(&kit, cells, methods, &temps, vds, &cli.work, out.as_deref())
            }
            Cmd::Hot { corner, out, netlist, extracted_dir, cells } => {
                savt::sim::runner::workers()?;
                let layout = cli.work.join("layout");
                let extracted_dir = extracted_dir.as_deref().unwrap_or(&layout);
                savt::cells::run(&kit, corner, netlist, extracted_dir, cells, out, &cli.work)
            }
        }
    })();
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(_) if savt::sim::interrupt::interrupted() => {
            // One line, whatever stage saw the interrupt first.
            eprintln!(
                "savt: interrupted: {} ngspice run(s) stopped; no cache entry and no output written",
                savt::sim::interrupt::stopped_runs()
            );
            ExitCode::from(130)
        }
        Err(e) => {
            eprintln!("savt: error: {e}");
            ExitCode::from(2)
        }
    }
}
