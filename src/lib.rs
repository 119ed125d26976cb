pub mod error;
pub mod circuit;
pub mod kit;
pub mod ngspice;
pub mod spice;
pub mod netlist;
pub mod verilog;
pub mod interp;
pub mod device;
pub mod solver;
pub mod measure;
pub mod liberty;
pub mod bench;
pub mod characterise;
pub mod unseen;
pub mod pending;
pub mod flow;

pub use error::{Context, Error, Result};
