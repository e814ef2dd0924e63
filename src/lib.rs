//! savt: what the transistors inside sky130 hd and hdll cells do when hot, and what that does
//! to cell delay. The modules follow the data flow one way: kit -> netlist -> devices -> sim
//! (ngspice runs: deck, cache, wrdata, outputs) -> sweep -> extract -> cells (with logic,
//! measure and layoutview) -> liberty (reader and writer apart). The README's "Data flow" table
//! says what each holds and may import.
pub mod error;
pub mod kit;
pub mod netlist;
pub mod devices;
pub mod sim;
pub mod sweep;
pub mod extract;
pub mod logic;
pub mod cells;
pub mod liberty;
pub mod layoutview;
pub mod measure;
