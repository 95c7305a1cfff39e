//! Unit tests of src/formats/ext.rs.
use super::*;
