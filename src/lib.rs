//! savt: what the transistors inside sky130 hd and hdll cells do when hot, and what that does
//! to cell delay. The modules follow the data flow one way:
//! kit -> netlist -> devices -> runs (deck, cache, wrdata) -> sweep -> extract -> cells -> liberty.
pub mod error;
pub mod kit;
pub mod netlist;
pub mod devices;
pub mod runs;
pub mod sweep;
pub mod extract;
pub mod logic;
pub mod cells;
pub mod liberty;
pub mod layoutview;
pub mod measure;
