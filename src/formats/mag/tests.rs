//! Unit tests of src/formats/mag.rs.
use super::*;
