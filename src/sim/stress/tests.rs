//! Unit tests of src/sim/stress.rs.
use super::*;
