//! Placement: pattern slots, channel tracks and spines.

pub mod pattern;
pub mod spines;
pub mod tracks;
