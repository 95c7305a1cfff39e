//! Unit tests of src/sim/characterize/gate.rs.

use super::*;
