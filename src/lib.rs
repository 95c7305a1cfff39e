//! Eclat: builds small sky130_fd_sc_hd register paths, times them in OpenSTA,
//! simulates them in ngspice and reports where the two agree; characterizes
//! cells with its own ngspice runs into Liberty, SPEF and SDF.

pub mod model;
pub mod spec;
pub mod template;
pub mod tools;
pub mod characterize;
pub mod logic;
pub mod ngspice;
pub mod pool;
pub mod verify;
