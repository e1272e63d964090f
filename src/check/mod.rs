//! Geometry checks of a written GDS, one file for each primitive, on the net tracer.

pub mod mim_array;
pub mod trace;

pub use mim_array::{check_gds, check_units, ArrayReport, ArraySpec, GroupResult, GroupSpec, UnitNets, CENTROID_LIMIT_NM};
