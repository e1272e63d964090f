//! Vertical spines of the side channels.

use crate::desc::{Group, Side};
use crate::tech::mim_array::{SPINE_EDGE_GAP, SPINE_PITCH, SPINE_WIDTH};
use crate::tech::Layer;

/// A vertical spine beside the array, on the left side; the right side is its mirror.
#[derive(Clone, Debug)]
pub struct Spine {
    pub net: String,
    pub layer: Layer,
    pub x0: i64,
    pub x1: i64,
}

/// The top nets of one side on met4, then its shared bottom nets on met3,
/// from the outline inward, each centred on a met4 track.
pub fn side_spines(groups: &[Group], side: Side) -> Vec<Spine> {
    let mut spines = Vec::new();
    let first = Layer::Met4.track_from(SPINE_EDGE_GAP + SPINE_WIDTH / 2).expect("met4 has tracks");
    let mut x = first - SPINE_WIDTH / 2;
    let on_side: Vec<&Group> = groups.iter().filter(|g| g.side == side).collect();
    for g in &on_side {
        spines.push(Spine { net: g.top.clone(), layer: Layer::Met4, x0: x, x1: x + SPINE_WIDTH });
        x += SPINE_PITCH;
    }
    for g in on_side.iter().filter(|g| !g.indexed) {
        spines.push(Spine { net: g.bottom.clone(), layer: Layer::Met3, x0: x, x1: x + SPINE_WIDTH });
        x += SPINE_PITCH;
    }
    spines
}
