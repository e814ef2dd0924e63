//! One cell's characterisation at one corner: what its runs share (the kit, the corner, the
//! netlist, the cell's specification and subcircuits, the runner, the model files, the workers)
//! and what they record (the runs whose waveforms were used, the most time points a transient
//! took against its bound). The transient decks (`transient`), the stages that run them
//! (`stages`) and the pin charge runs (`pincap`) are methods of `Job` in their own files.
//! Imports the run machinery and the bounds.
use super::bounds::deck_bounds;
use super::corners::Corner;
use super::spec::CellSpec;
use crate::bail;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::measure::Thresholds;
use crate::netlist::Subckt;
use crate::sim::deck::Deck;
use crate::sim::runner::Runner;
use crate::sim::wrdata;
use std::path::PathBuf;

/// One cell at one corner and netlist, and what its runs record.
pub struct Job<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    /// The netlist kind: `plain` or `extracted`.
    pub kind: &'a str,
    pub spec: &'a CellSpec,
    /// The subcircuits the decks hold (`instance::deck_subckts`), and the cell's own.
    pub subckts: String,
    pub sub: &'a Subckt,
    pub th: Thresholds,
    pub runner: &'a Runner,
    /// The model files the decks load (part of each deck's cache key).
    pub models: Vec<PathBuf>,
    /// The workers of the rayon pool the job runs on: a stage's first attempt splits its points
    /// into this many decks.
    pub jobs: usize,
    /// The runs whose ngspice waveforms were used (a cached entry names the run that made it).
    pub origins: std::sync::Mutex<Vec<String>>,
    /// The most time points any transient of the cell took, against its deck's bound:
    /// (points, bound, deck).
    pub bound_use: std::sync::Mutex<(usize, usize, String)>,
}

/// A number as the decks write it: ten decimals and an exponent.
pub fn sci(x: f64) -> String {
    format!("{x:.10e}")
}

impl<'a> Job<'a> {
    /// A job on the current rayon pool (its workers split the points).
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        kit: &'a Kit,
        corner: &'a Corner,
        kind: &'a str,
        spec: &'a CellSpec,
        subckts: String,
        sub: &'a Subckt,
        th: Thresholds,
        runner: &'a Runner,
        models: Vec<PathBuf>,
    ) -> Job<'a> {
        Job {
            kit,
            corner,
            kind,
            spec,
            subckts,
            sub,
            th,
            runner,
            models,
            jobs: rayon::current_num_threads(),
            origins: std::sync::Mutex::new(Vec::new()),
            bound_use: std::sync::Mutex::new((0, 1, String::new())),
        }
    }

    /// The cell's name without the library prefix (`hd__nand3_1`), as deck names carry it.
    pub fn short_name(&self) -> &str {
        self.spec.name.trim_start_matches("sky130_fd_sc_")
    }

    /// The runs whose ngspice waveforms were used, in the order first used.
    pub fn origins(&self) -> String {
        self.origins.lock().unwrap().join(", ")
    }

    /// Says the most time points any transient of the cell took against its deck's bound.
    pub fn say_bound_use(&self) {
        let (n, bound, deck) = self.bound_use.lock().unwrap().clone();
        eprintln!(
            "savt: time points: the most any transient of {} took is {n} of its deck's bound of {bound} ({:.1} %, deck {deck})",
            self.spec.name,
            100.0 * n as f64 / bound as f64
        );
    }

    /// Records how many time points each block of a deck's output took against the deck's own
    /// bound (its `stop after` line); a block at the bound is an error (the deck quits there
    /// itself, so this is a second guard).
    pub fn record_points(&self, deck: &Deck, blocks: &[wrdata::Block], origin: &str) -> Result<()> {
        let bounds = deck_bounds(&deck.text)
            .ok_or_else(|| Error(format!("deck {}: no bound on its time points", deck.name)))?;
        if bounds.len() != 1 && bounds.len() != blocks.len() {
            bail!("deck {}: {} bounds for {} points", deck.name, bounds.len(), blocks.len());
        }
        let mut u = self.bound_use.lock().unwrap();
        for (k, b) in blocks.iter().enumerate() {
            let bound = bounds[k.min(bounds.len() - 1)];
            let n = b.col("time").map_or(0, |c| c.len());
            if n >= bound {
                bail!("{origin}: a transient of deck {} took {n} time points, its bound is {bound}", deck.name);
            }
            if n as f64 / bound as f64 > u.0 as f64 / u.1 as f64 {
                *u = (n, bound, deck.name.clone());
            }
        }
        Ok(())
    }

    /// Runs decks (or takes them from the cache), each on its own: one result per deck, and
    /// records the runs whose waveforms they hold.
    pub fn run_each(&self, decks: &[Deck]) -> Vec<Result<PathBuf>> {
        use rayon::prelude::*;
        decks
            .par_iter()
            .map(|d| {
                let e = self.runner.run(d)?;
                let made_by = crate::sim::cache::made_by(&e)?;
                let mut o = self.origins.lock().unwrap();
                if !o.contains(&made_by) {
                    o.push(made_by);
                }
                Ok(e)
            })
            .collect()
    }

    /// Runs decks (or takes them from the cache) and records the runs whose waveforms they hold
    /// (a cached entry names the run that made it).
    pub fn run_recorded(&self, decks: &[Deck]) -> Result<Vec<PathBuf>> {
        let entries = self.runner.run_all(decks)?;
        for e in &entries {
            let made_by = crate::sim::cache::made_by(e)?;
            let mut o = self.origins.lock().unwrap();
            if !o.contains(&made_by) {
                o.push(made_by);
            }
        }
        Ok(entries)
    }
}
