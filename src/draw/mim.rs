//! One cap_mim_m3_1 unit: capm, its met3 bottom plate and met4 top plate, and the top-plate contact.

use crate::draw::via::fill;
use crate::geom::Rect;
use crate::layout::Cell;
use crate::tech::mim_array::VIA3_PITCH;
use crate::tech::{Layer, CAPM_MET3_ENCLOSURE, CAPM_VIA3_ENCLOSURE, VIA3};

/// Met3 outline of a unit's bottom plate about its centre, with `tab` more below the capm.
pub fn bottom_plate(plate: i64, tab: i64) -> Rect {
    let half = plate / 2 + CAPM_MET3_ENCLOSURE;
    Rect::new(-half, -(plate / 2 + tab), half, half)
}

/// A unit centred on the origin: capm, both plates and the via3 cuts of the
/// top-plate contact, clear of every rectangle in `keepout`. The cuts must sit
/// in the cell that holds the capm, because a GDS reader such as Magic's
/// takes via3 as the MiM contact only where capm lies in the same cell.
pub fn unit(name: &str, plate: i64, tab: i64, keepout: &[Rect]) -> Cell {
    let mut cell = Cell::new(name);
    cell.add(Layer::Capm, Rect::centered(0, 0, plate, plate));
    cell.add(Layer::Met3, bottom_plate(plate, tab));
    cell.add(Layer::Met4, Rect::centered(0, 0, plate, plate));
    let room = Rect::centered(0, 0, plate, plate).grow(-CAPM_VIA3_ENCLOSURE);
    for cut in fill(&VIA3, &room, VIA3_PITCH) {
        if keepout.iter().all(|k| !k.touches(&cut)) {
            cell.add(Layer::Via3, cut);
        }
    }
    cell
}
