//! Cuts of any via and their landings.

use crate::geom::{Rect, GRID};
use crate::tech::Via;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Along {
    Across,
    Up,
}

/// `count` cuts at the via's least pitch in a line centred on (x, y).
pub fn cuts(via: &Via, x: i64, y: i64, count: usize, along: Along) -> Vec<Rect> {
    let pitch = via.size + via.space;
    (0..count as i64)
        .map(|i| {
            let step = (2 * i - (count as i64 - 1)) * pitch / 2;
            let (cx, cy) = match along {
                Along::Across => (x + step, y),
                Along::Up => (x, y + step),
            };
            Rect::centered(cx, cy, via.size, via.size)
        })
        .collect()
}

/// The least rectangle that encloses the cuts by the via's rule for the layer below or above.
pub fn landing(via: &Via, below: bool, cuts: &[Rect]) -> Rect {
    let margin = if below { via.below_enclosure } else { via.above_enclosure };
    cuts.iter().copied().reduce(|a, b| a.union(&b)).expect("a landing needs cuts").grow(margin)
}

/// Cuts at `pitch` over as much of `area` as they fill, the block centred in it.
pub fn fill(via: &Via, area: &Rect, pitch: i64) -> Vec<Rect> {
    let count = |room: i64| ((room - via.size) / pitch + 1).max(0);
    let start = |from: i64, to: i64, n: i64| {
        let span = (n - 1) * pitch + via.size;
        (from + to) / 2 - span / 2 / GRID * GRID
    };
    let (across, up) = (count(area.width()), count(area.height()));
    let (x0, y0) = (start(area.x0, area.x1, across), start(area.y0, area.y1, up));
    let mut out = Vec::new();
    for i in 0..across {
        for j in 0..up {
            let (x, y) = (x0 + i * pitch, y0 + j * pitch);
            out.push(Rect::new(x, y, x + via.size, y + via.size));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{VIA2, VIA3};

    #[test]
    fn a_pair_sits_one_pitch_apart_about_its_centre() {
        let pair = cuts(&VIA2, 1000, 500, 2, Along::Across);
        assert_eq!(pair, vec![Rect::new(700, 400, 900, 600), Rect::new(1100, 400, 1300, 600)]);
        assert_eq!(landing(&VIA2, true, &pair), Rect::new(615, 315, 1385, 685));
        let column = cuts(&VIA3, 0, 0, 3, Along::Up);
        assert_eq!(column[0], Rect::new(-100, -500, 100, -300));
    }

    #[test]
    fn fill_centres_the_block() {
        // 10.72 um of room at 0.5 um pitch takes 22 cuts over 10.7 um
        let cuts = fill(&VIA3, &Rect::new(-5360, -5360, 5360, 5360), 500);
        assert_eq!(cuts.len(), 22 * 22);
        assert_eq!(cuts[0], Rect::new(-5350, -5350, -5150, -5150));
        assert_eq!(cuts.last(), Some(&Rect::new(5150, 5150, 5350, 5350)));
    }
}
