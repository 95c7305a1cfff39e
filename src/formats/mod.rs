//! File formats, each reader beside its writer: Liberty, LEF, SPEF, SDF, SDC,
//! structural Verilog and the cell netlists Eclat simulates; Magic's .mag
//! layouts and .ext device lines (read for the stress parameters).

pub mod ext;
pub mod lef;
pub mod liberty;
pub mod mag;
pub mod netlist;
pub mod sdc;
pub mod sdf;
pub mod spef;
pub mod verilog;
