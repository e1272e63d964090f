//! Drawing: cut arrays on any via and the MiM unit.

pub mod mim;
pub mod via;
