//! Primitive generators, one file each. Each turns a description into a cell
//! library, its circuit and the outline of its abstract.

pub mod mim_array;

use crate::desc::Description;
use crate::geom::Rect;
use crate::layout::Library;
use crate::netlist::Circuit;

pub struct Built {
    pub library: Library,
    pub circuit: Circuit,
    pub outline: Rect,
    pub ground: Vec<String>,
}

pub fn build(description: &Description) -> Result<Built, String> {
    match description {
        Description::MimArray(d) => mim_array::build(d),
    }
}
