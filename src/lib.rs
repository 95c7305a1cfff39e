//! Eclat: builds small sky130_fd_sc_hd register paths, times them in OpenSTA,
//! simulates them in ngspice and reports where the two agree; characterizes
//! cells with its own ngspice runs into Liberty, SPEF and SDF.

pub mod characterize;
pub mod correlate;
pub mod extract;
pub mod gate;
pub mod lef;
pub mod liberty;
pub mod logic;
pub mod model;
pub mod netlist;
pub mod ngspice;
pub mod path;
pub mod pathsim;
pub mod pool;
pub mod report;
pub mod run;
pub mod sdc;
pub mod sdf;
pub mod spec;
pub mod spef;
pub mod sta;
pub mod stats;
pub mod template;
pub mod tools;
pub mod unmet;
pub mod verify;
pub mod verilog;
pub mod yosys;
