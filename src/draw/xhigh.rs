//! One res_xhigh_po segment: a poly body under the resistor marker between
//! two contacted heads, and the implants of a row of such segments.

use crate::draw::via::fill;
use crate::geom::Rect;
use crate::layout::Cell;
use crate::tech::{
    Layer, LICON, MCON, POLY_LICON_END_ENCLOSURE, URPM_ENCLOSURE, XHIGH_LICON_LENGTH, XHIGH_LICON_SPACE, XHIGH_LICON_WIDTH,
    XHIGH_NPC_ENCLOSURE, XHIGH_PSDM_ENCLOSURE,
};

/// Poly of a head beyond the body: the contact and licon.8a past its outer end.
pub const HEAD_LENGTH: i64 = XHIGH_LICON_LENGTH + POLY_LICON_END_ENCLOSURE;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Segment {
    /// Poly under the marker, running along y.
    pub body: Rect,
    /// Li1 over the contacts of the bottom head and of the top head.
    pub heads: [Rect; 2],
}

impl Segment {
    /// Body and both heads.
    pub fn poly(&self) -> Rect {
        Rect::new(self.body.x0, self.body.y0 - HEAD_LENGTH, self.body.x1, self.body.y1 + HEAD_LENGTH)
    }
}

/// Contacts across a head of `width`: as many as fit at the kit's spacing, at least one.
pub fn contacts_across(width: i64) -> i64 {
    ((width - 2 * POLY_LICON_END_ENCLOSURE + XHIGH_LICON_SPACE) / (XHIGH_LICON_WIDTH + XHIGH_LICON_SPACE)).max(1)
}

/// Draws a segment whose body has its lower left corner at (x, y). The
/// contacts of each head start at the marker's edge, where the kit's
/// extraction starts the head, so the drawn length is the model's l.
pub fn draw_segment(cell: &mut Cell, x: i64, y: i64, width: i64, length: i64) -> Segment {
    let body = Rect::new(x, y, x + width, y + length);
    cell.add(Layer::Poly, Rect::new(x, y - HEAD_LENGTH, x + width, y + length + HEAD_LENGTH));
    cell.add(Layer::PolyRes, body);

    let count = contacts_across(width);
    let pitch = XHIGH_LICON_WIDTH + XHIGH_LICON_SPACE;
    let first = x + width / 2 - ((count - 1) * pitch + XHIGH_LICON_WIDTH) / 2;
    let mut heads = [body; 2];
    for (k, (y0, y1)) in [(y - XHIGH_LICON_LENGTH, y), (y + length, y + length + XHIGH_LICON_LENGTH)].into_iter().enumerate() {
        let cuts: Vec<Rect> =
            (0..count).map(|i| Rect::new(first + i * pitch, y0, first + i * pitch + XHIGH_LICON_WIDTH, y1)).collect();
        for cut in &cuts {
            cell.add(Layer::Licon, *cut);
        }
        let li = cuts.iter().copied().reduce(|a, b| a.union(&b)).expect("a head has a contact").grow(LICON.above_enclosure);
        cell.add(Layer::Li1, li);
        heads[k] = li;
    }
    Segment { body, heads }
}

/// Mcon and met1 over a head's li1, for a head that leaves on metal. Returns the met1.
pub fn contact_head(cell: &mut Cell, head: &Rect) -> Rect {
    for cut in fill(&MCON, &head.grow(-MCON.above_enclosure), MCON.size + MCON.space) {
        cell.add(Layer::Mcon, cut);
    }
    cell.add(Layer::Met1, *head);
    *head
}

/// Urpm, psdm and npc over `poly`, the bounding box of a row of segments,
/// since the enclosures of neighbours would otherwise leave gaps under the
/// implants' own spacing rules. Returns the urpm.
pub fn draw_implants(cell: &mut Cell, poly: &Rect) -> Rect {
    cell.add(Layer::Psdm, poly.grow(XHIGH_PSDM_ENCLOSURE));
    cell.add(Layer::Npc, poly.grow(XHIGH_NPC_ENCLOSURE));
    let urpm = poly.grow(URPM_ENCLOSURE);
    cell.add(Layer::Urpm, urpm);
    urpm
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{LI_SPACE, MET1_SPACE, XHIGH_HEAD_CONTACTS, XHIGH_WIDTHS};

    #[test]
    fn heads_take_the_kit_contact_counts() {
        // the counts of the kit's own heads at 0.52 um spacing
        let counts: Vec<usize> = XHIGH_WIDTHS.iter().map(|w| contacts_across(*w) as usize).collect();
        assert_eq!(counts, XHIGH_HEAD_CONTACTS);
    }

    #[test]
    fn contacts_sit_inside_the_head_with_licon_8a_all_round() {
        for width in XHIGH_WIDTHS {
            let mut cell = Cell::new("segment");
            let segment = draw_segment(&mut cell, 0, 0, width, 10_000);
            let poly = segment.poly();
            assert_eq!(poly.height(), 10_000 + 2 * 2080);
            for shape in cell.shapes.iter().filter(|s| s.layer == Layer::Licon) {
                let cut = shape.rect;
                assert!(poly.grow(-POLY_LICON_END_ENCLOSURE).contains(&cut), "{width}: {cut:?}");
                assert!(!segment.body.overlaps(&cut), "{width}: {cut:?}");
                assert_eq!((cut.width(), cut.height()), (XHIGH_LICON_WIDTH, XHIGH_LICON_LENGTH));
            }
            // the marker ends where the contacts start
            assert_eq!(segment.heads[0].y1 - LICON.above_enclosure, segment.body.y0);
        }
    }

    #[test]
    fn the_least_length_leaves_magic_a_body_of_the_least_width() {
        assert_eq!(crate::tech::XHIGH_LENGTH_MIN - 2 * POLY_LICON_END_ENCLOSURE, XHIGH_WIDTHS[0]);
    }

    #[test]
    fn head_metal_stays_on_its_poly() {
        // li1 and met1 within the poly, so heads poly.2 apart keep li.3 and m1.2
        assert!(crate::tech::XHIGH_SPACE >= LI_SPACE.max(MET1_SPACE));
        for width in XHIGH_WIDTHS {
            let mut cell = Cell::new("segment");
            let segment = draw_segment(&mut cell, 0, 0, width, 1000);
            assert!(segment.heads.iter().all(|h| h.x0 >= 0 && h.x1 <= width), "{width}");
        }
    }
}
