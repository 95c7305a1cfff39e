//! Every comparison and verdict: the statistics, the gates, the reduction of
//! direct runs to model predictions, path correlation and the list of unmet
//! figures.

pub mod correlate;
pub mod gate;
pub mod stats;
pub mod unmet;
pub mod unseen;
