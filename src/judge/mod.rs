//! Every comparison and verdict: the statistics, the gates, the reduction of
//! direct runs to model predictions, path correlation, the select step (what a
//! written library leaves out), the file of known misses and its verdict on a
//! run, which paths a written library can time, and
//! the list of unmet figures.

pub mod axis;
pub mod correlate;
pub mod coverage;
pub mod drive;
pub mod gate;
pub mod goals;
pub mod kit_compare;
pub mod known;
pub mod select;
pub mod stats;
pub mod step;
pub mod unmet;
pub mod unseen;
