//! Eclat: builds small sky130_fd_sc_hd register paths, times them in OpenSTA,
//! simulates them in ngspice and reports where the two agree; characterizes
//! cells with its own ngspice runs into Liberty, SPEF and SDF.
//!
//! Layout: [`formats`] (readers and writers side by side), [`sim`] (everything
//! that writes or runs an ngspice deck), [`tools`] (OpenSTA, Yosys, Magic,
//! Netgen), [`judge`] (every comparison and verdict), [`run`] (the main job's
//! stages, the report and publishing); [`spec`], [`model`], [`path`] and
//! [`template`] are the plain data and templates they share.

pub mod bench;
pub mod console;
pub mod formats;
pub mod judge;
pub mod model;
pub mod path;
pub mod results;
pub mod run;
pub mod sim;
pub mod spec;
pub mod stop;
pub mod template;
pub mod tools;
