//! Views on disk: the GDS writer and reader and the LEF writer.

pub mod gds;
pub mod gds_read;
pub mod lef;
