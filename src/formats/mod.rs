//! File formats, each reader beside its writer: Liberty, LEF, SPEF, SDF, SDC,
//! structural Verilog and the cell netlists Eclat simulates.

pub mod lef;
pub mod liberty;
pub mod netlist;
pub mod sdc;
pub mod sdf;
pub mod spef;
pub mod verilog;
