//! `savt hot`: characterises cells at a corner with ngspice and writes their Liberty (the
//! specification, sections 2.4 and 4.1-4.5). The files, in the order the stage uses them:
//! `corners` (section 4.1), `names` (which cells, and their MISSES.md rows), `spec` (what the
//! kit's Liberty says of a cell: pins, function, groups, and the copies each group runs in),
//! `instance` (the cell's netlist and its ports by name), `grid` (the points and their
//! timing), `bounds` (a transient's bound on time points), `job` (what one cell's runs share),
//! `transient` (the deck), `judge` (measuring one point), `stages` (the three transient
//! stages and their step), `pincap` (pin capacitance), `outcap` (the output's own
//! capacitance, where the kit writes one), `tsv`, `tables`, `report`, `limits` (section 4.5)
//! and `note`.
//!
//! The stage may import the kit, the netlist reader, the function parser (`logic`), `measure`,
//! the layout view, the run machinery and the Liberty reader and writer; nothing imports it but
//! the command line.
//!
//! **Output.** `<out>/<corner>/<netlist>/<cell>.lib` (a whole library holding the cell) and
//! `<cell>.tsv` (every measured value), with copies in the run folder
//! `work/runs/hot-<corner>-<netlist>-<stamp>`, and the cell report `cell-states.txt` (each
//! state's values per arc). Every target is checked before any run, and the files of all the
//! cells of one command are written as one set after the last cell (`outputs`): a failure
//! leaves every earlier file as it was.
pub mod bounds;
pub mod corners;
pub mod grid;
pub mod instance;
pub mod job;
pub mod judge;
pub mod limits;
pub mod names;
pub mod note;
pub mod outcap;
pub mod pincap;
pub mod report;
pub mod spec;
pub mod stages;
pub mod tables;
pub mod transient;
pub mod tsv;
#[cfg(test)]
mod fixtures;

use crate::bail;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::liberty::{self, header::Header, write::{Cell, CornerOut, OutputPin, PgPin}};
use crate::netlist::Subckt;
use crate::sim::outputs::Outputs;
use crate::sim::ngspice::model_files;
use crate::sim::runner::Runner;
use corners::{corner, Corner, HEADER_REFERENCE};
use grid::Grid;
use instance::{cell_netlist, cell_subckt, connect, deck_subckts};
use job::Job;
use spec::{cell_spec, CellSpec};
use std::path::{Path, PathBuf};
use tables::Results;
use tsv::Tsv;

/// `savt hot`.
pub fn run(
    kit: &Kit,
    corner_name: &str,
    netlist_kind: &str,
    extracted_dir: &Path,
    cells: &[String],
    out: &Path,
    work: &Path,
) -> Result<()> {
    let corner = corner(corner_name)?;
    if !matches!(netlist_kind, "plain" | "extracted") {
        bail!("unknown netlist kind '{netlist_kind}' (kinds: plain, extracted)");
    }
    let names = names::cell_names(cells, corner)?;
    let inputs = Inputs::read(kit, corner, netlist_kind, extracted_dir, &names)?;
    let models = model_files(&kit.model_lib(), corner.process)?;
    let runner = Runner::new(work, &format!("hot-{}-{netlist_kind}", corner.name))?;
    // Every cell's .lib and .tsv, and their copies in the run folder, are one set of outputs,
    // committed after the last cell; each target is checked before any run.
    let targets = Targets { run_dir: runner.run_dir.clone(), dir: out.join(corner.name).join(netlist_kind) };
    crate::sim::outputs::check_targets(&targets.all(&inputs.specs))?;
    let mut outputs = Outputs::new();
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(crate::sim::runner::workers()?)
        .build()
        .map_err(|e| Error(format!("cannot start worker threads: {e}")))?;
    let started = std::time::Instant::now();
    let mut parts = String::new();
    for spec in &inputs.specs {
        let (netlist_path, nl) = cell_netlist(kit, netlist_kind, extracted_dir, spec)?;
        let sub = cell_subckt(&nl, &netlist_path, spec)?;
        let subckts = deck_subckts(netlist_kind, &nl, sub);
        let (cell, tsv, part) = pool.install(|| {
            characterise(kit, corner, netlist_kind, spec, sub, subckts, &inputs, &runner, models.clone())
        })?;
        let written = liberty::write::write_library(
            &liberty::write::library_name("savt_hd", &corner.liberty_name()),
            &inputs.header,
            &CornerOut { name: corner.liberty_name(), temperature: corner.temp, voltage: corner.vdd },
            std::slice::from_ref(&cell),
        )?;
        let [run_lib, run_tsv, lib_path, tsv_path] = targets.cell(&spec.name);
        outputs.add(run_lib, written.as_bytes());
        outputs.add(run_tsv, tsv.as_bytes());
        outputs.add(lib_path, written);
        outputs.add(tsv_path, tsv);
        parts.push_str(&part);
    }
    let report = report::run_report(corner, netlist_kind, &parts);
    for p in targets.reports() {
        outputs.add(p, report.as_bytes());
    }
    outputs.commit()?;
    for spec in &inputs.specs {
        let [_, _, lib_path, tsv_path] = targets.cell(&spec.name);
        eprintln!("savt: wrote {} and {}", lib_path.display(), tsv_path.display());
    }
    eprintln!(
        "savt: hot {} {} done in {:.1} s (run {})",
        corner.name,
        netlist_kind,
        started.elapsed().as_secs_f64(),
        runner.run_name()
    );
    Ok(())
}

/// What `savt hot` reads of the kit before its run folder is made and any ngspice run starts
/// (the specification, section 2.5): the kit's header (its units and thresholds those of
/// section 4.2) and grid reference (each cell's pins, function and timing groups, and its grid
/// axes); each cell's netlist (read again when the cell runs), ports and layout view are
/// checked too.
struct Inputs {
    header: Header,
    grid_lib: liberty::read::Stmt,
    grid_path: PathBuf,
    specs: Vec<CellSpec>,
}

impl Inputs {
    fn read(kit: &Kit, corner: &Corner, netlist_kind: &str, extracted_dir: &Path, names: &[String]) -> Result<Inputs> {
        let header = Header::read_spec(&kit.hd_liberty(HEADER_REFERENCE))?;
        let grid_path = kit.hd_liberty(corner.grid_reference);
        let grid_lib = liberty::read::read_library(&grid_path)?;
        liberty::header::check_spec_header(&grid_lib, &grid_path)?;
        let mut specs = Vec::new();
        for n in names {
            specs.push(cell_spec(&grid_lib, &grid_path, n)?);
        }
        for spec in &specs {
            let (netlist_path, nl) = cell_netlist(kit, netlist_kind, extracted_dir, spec)?;
            let sub = cell_subckt(&nl, &netlist_path, spec)?;
            for c in &spec.copies {
                connect(sub, spec, &c.pin, &c.ties, &c.tag)?;
            }
            liberty::axes::timing_axes(&grid_lib, &grid_path, &spec.name, &spec.output)?;
            crate::layoutview::area(&kit.hd_mag(&spec.name), &kit.magic_dir())?;
        }
        Ok(Inputs { header, grid_lib, grid_path, specs })
    }
}

/// Where a run's files go: each cell's `.lib` and `.tsv` and the cell report, in the run folder
/// and in `<out>/<corner>/<netlist>/`.
struct Targets {
    run_dir: PathBuf,
    dir: PathBuf,
}

impl Targets {
    /// A cell's library and TSV in the run folder, then in the output folder.
    fn cell(&self, name: &str) -> [PathBuf; 4] {
        [
            self.run_dir.join(format!("{name}.lib")),
            self.run_dir.join(format!("{name}.tsv")),
            self.dir.join(format!("{name}.lib")),
            self.dir.join(format!("{name}.tsv")),
        ]
    }

    /// The cell report, in the run folder and in the output folder.
    fn reports(&self) -> [PathBuf; 2] {
        [self.run_dir.join("cell-states.txt"), self.dir.join("cell-states.txt")]
    }

    /// Every target of the run.
    fn all(&self, specs: &[CellSpec]) -> Vec<PathBuf> {
        let mut all: Vec<PathBuf> = specs.iter().flat_map(|s| self.cell(&s.name)).collect();
        all.extend(self.reports());
        all
    }
}

/// Characterises one cell; returns its Liberty cell, its TSV text and its part of the cell
/// report.
#[allow(clippy::too_many_arguments)]
fn characterise(
    kit: &Kit,
    corner: &Corner,
    kind: &str,
    spec: &CellSpec,
    sub: &Subckt,
    subckts: String,
    inputs: &Inputs,
    runner: &Runner,
    models: Vec<PathBuf>,
) -> Result<(Cell, String, String)> {
    let header = &inputs.header;
    let max_transition = header.default_max_transition()?;
    let grid = Grid::new(header, &inputs.grid_lib, &inputs.grid_path, spec)?;
    let job = Job::new(kit, corner, kind, spec, subckts, sub, grid.th, runner, models);
    let run = runner.run_name();
    let mut tsv = Tsv::new(spec, corner, kind, &run, header);
    // The output's own capacitance first, where savt writes one: the tables' external loads are
    // the index less it.
    let own = if spec.output_cap_states.is_empty() {
        None
    } else {
        let (out_point, out_charges) = job.output_charges(&pincap::PinPoint::of(&grid))?;
        outcap::output_capacitance(spec, corner.vdd, &grid, &out_point, &out_charges, &mut tsv)?
    };
    let grid = match own {
        Some((rise, fall)) => grid.with_own_capacitance(rise, fall, &spec.name)?,
        None => grid,
    };
    let fastest = job.fastest_slew(&grid)?;
    let slowest = job.slowest_slew(&grid, &fastest)?;
    let between = job.slews_between(&grid, &fastest, &slowest)?;
    let (pin_point, charges) = job.pin_charges(&pincap::PinPoint::of(&grid))?;
    let results = Results::new(&[&fastest, &slowest, &between]);
    let (timings, states) = tables::timings(spec, &grid, &results, &mut tsv)?;
    let inputs = pincap::input_pins(spec, corner.vdd, &grid, &pin_point, &charges, max_transition, &mut tsv)?;
    let max_capacitance = limits::output_max_capacitance(spec, &timings, max_transition)?;
    let cell = Cell {
        name: spec.name.to_string(),
        note: note::cell_note(spec, corner, kind, &run, &job.origins(), &grid, &pin_point, sub),
        area: crate::layoutview::area(&kit.hd_mag(&spec.name), &kit.magic_dir())?,
        footprint: limits::cell_footprint(&spec.name)?,
        pg_pins: spec.supplies.iter().map(|(n, t, _)| PgPin { name: n.to_string(), pg_type: t.to_string() }).collect(),
        inputs,
        outputs: vec![OutputPin {
            name: spec.output.to_string(),
            function: spec.function.to_string(),
            three_state: spec.three_state.clone(),
            capacitance: own.map(|(r, f)| (r / grid.cs, f / grid.cs)),
            max_transition,
            max_capacitance,
            timings,
        }],
    };
    job.say_bound_use();
    Ok((cell, tsv.text, report::cell_part(spec, corner, kind, &run, &states, &note::three_state_text(spec, &grid, sub))))
}
