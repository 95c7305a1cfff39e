//! Everything that writes or runs an ngspice deck: the cell netlists it
//! includes (kit subcircuit, or Magic extraction with Netgen LVS and the
//! layout stress parameters), the runner
//! and its result reader, the run's cut-down model include, the worker pool
//! and the sessions' expected lengths, characterization, the independent
//! direct runs and the path simulation.

pub mod characterize;
pub mod corners;
pub mod cost;
pub mod models;
pub mod netlists;
pub mod ngspice;
pub mod pathsim;
pub mod pool;
pub mod predriver;
pub mod stress;
pub mod verify;
