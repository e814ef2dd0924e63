//! The simulation machinery: runs of ngspice and their cache, from a filled deck to its
//! results, and a command's outputs written as one set (the run folders themselves are
//! `work/runs/<command>-<stamp>`). One concern a file:
//! - `deck`: the deck a runner runs, and the templates decks are filled from;
//! - `runner`: the runner of one command: each deck run, or taken from the cache; run folder
//!   names, workers (`SAVT_JOBS`);
//! - `cache`: the entries of `work/cache/<key>`, their completion mark and its check;
//! - `hash`: SHA-256, which keys the cache;
//! - `ngspice`: one ngspice process, its failure forms, the bound mark, the model files a deck
//!   loads;
//! - `interrupt`: the interrupt flag, and whether a process still runs;
//! - `wrdata`: the parser of ngspice's `wrdata` files;
//! - `outputs`: a command's outputs, committed as one set.
//!
//! The files here import `crate::error` and one another, downward only: runner -> cache,
//! ngspice, deck, hash, interrupt; cache -> deck, hash, interrupt; ngspice and outputs ->
//! interrupt. Nothing here imports a stage above it (kit, netlist, devices, sweep, extract,
//! cells, liberty).
pub mod cache;
pub mod deck;
pub mod hash;
pub mod interrupt;
pub mod ngspice;
pub mod outputs;
pub mod runner;
pub mod wrdata;
