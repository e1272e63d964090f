use crate::geom::Rect;
use crate::layout::Library;
use crate::netlist::Circuit;

/// What a generator gives: the cell library, the circuit, the outline of the abstract and its ground pins.
pub struct Built {
    pub library: Library,
    pub circuit: Circuit,
    pub outline: Rect,
    pub ground: Vec<String>,
}
