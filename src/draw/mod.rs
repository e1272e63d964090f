//! Drawing: cut arrays on any via, the MOS finger row, the tap ring, the MiM unit and the xhigh_po segment.

pub mod mim;
pub mod mos;
pub mod ring;
pub mod via;
pub mod xhigh;
