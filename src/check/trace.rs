//! The net tracer: conductor pieces joined by touching and by the cuts of
//! the via table, named from the labels.

use std::collections::HashMap;

use crate::geom::{subtract, Rect};
use crate::io::gds_read::Flat;
use crate::tech::{via, Layer, CHANNELS, LANDINGS};

struct Index {
    bucket: i64,
    cells: HashMap<(i64, i64), Vec<usize>>,
}

impl Index {
    fn new(rects: &[(usize, Rect)]) -> Index {
        let mut index = Index { bucket: 4000, cells: HashMap::new() };
        for (id, r) in rects {
            for key in index.keys(r) {
                index.cells.entry(key).or_default().push(*id);
            }
        }
        index
    }

    fn keys(&self, r: &Rect) -> Vec<(i64, i64)> {
        let b = self.bucket;
        let mut keys = Vec::new();
        for i in r.x0.div_euclid(b)..=r.x1.div_euclid(b) {
            for j in r.y0.div_euclid(b)..=r.y1.div_euclid(b) {
                keys.push((i, j));
            }
        }
        keys
    }

    fn near(&self, r: &Rect) -> Vec<usize> {
        let mut found: Vec<usize> = self.keys(r).iter().filter_map(|k| self.cells.get(k)).flatten().copied().collect();
        found.sort();
        found.dedup();
        found
    }
}

struct Sets(Vec<usize>);

impl Sets {
    fn find(&mut self, mut a: usize) -> usize {
        while self.0[a] != a {
            self.0[a] = self.0[self.0[a]];
            a = self.0[a];
        }
        a
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.0[ra] = rb;
        }
    }
}

/// Conductor pieces joined through their cuts, with the label of each net.
/// A landing or a channel is derived only from shapes of one placed cell,
/// as Magic derives its MiM contact and its transistors when it reads a GDS.
pub struct Nets {
    shapes: Vec<(Layer, Rect)>,
    placements: Vec<usize>,
    sets: Sets,
    indexes: HashMap<Layer, Index>,
    names: HashMap<usize, String>,
}

impl Nets {
    pub fn trace(flat: &Flat) -> Result<Nets, String> {
        let index_of = |shapes: &[(Layer, Rect)], layer: Layer| {
            let on_layer: Vec<(usize, Rect)> =
                shapes.iter().enumerate().filter(|(_, s)| s.0 == layer).map(|(i, s)| (i, s.1)).collect();
            Index::new(&on_layer)
        };

        // channels carry no net, so a crossed layer keeps only its parts outside
        let drawn: Vec<(Layer, Rect)> = flat.shapes.iter().map(|s| (s.layer, s.rect)).collect();
        let drawn_index: HashMap<Layer, Index> = CHANNELS.iter().map(|c| (c.by, index_of(&drawn, c.by))).collect();
        let mut shapes = Vec::new();
        let mut placements = Vec::new();
        for (i, (layer, rect)) in drawn.iter().enumerate().filter(|(_, s)| s.0.is_conductor()) {
            let placement = flat.shapes[i].placement;
            let pieces = match CHANNELS.iter().find(|c| c.layer == *layer) {
                Some(channel) => {
                    let crossing: Vec<Rect> = drawn_index[&channel.by]
                        .near(rect)
                        .into_iter()
                        .filter(|j| flat.shapes[*j].placement == placement && drawn[*j].1.overlaps(rect))
                        .map(|j| drawn[j].1)
                        .collect();
                    subtract(rect, &crossing)
                }
                None => vec![*rect],
            };
            for piece in pieces {
                shapes.push((*layer, piece));
                placements.push(placement);
            }
        }

        let indexes: HashMap<Layer, Index> =
            Layer::ALL.into_iter().filter(|l| l.is_conductor()).map(|l| (l, index_of(&shapes, l))).collect();
        let mut nets =
            Nets { sets: Sets((0..shapes.len()).collect()), shapes, placements, indexes, names: HashMap::new() };

        for i in 0..nets.shapes.len() {
            let (layer, rect) = nets.shapes[i];
            for j in nets.indexes[&layer].near(&rect) {
                if j != i && rect.touches(&nets.shapes[j].1) {
                    nets.sets.join(i, j);
                }
            }
        }

        for cut in &flat.shapes {
            let Some(via) = via(cut.layer) else { continue };
            let landing = LANDINGS.iter().find(|l| {
                l.cut == cut.layer
                    && nets.overlapping(l.over, &cut.rect).into_iter().any(|j| nets.placements[j] == cut.placement)
            });
            let below = match landing {
                Some(l) => std::slice::from_ref(&l.over),
                None => via.below,
            };
            let mut joined = Vec::new();
            for layer in below {
                joined.extend(nets.overlapping(*layer, &cut.rect));
            }
            joined.extend(nets.overlapping(via.above, &cut.rect));
            for pair in joined.windows(2) {
                nets.sets.join(pair[0], pair[1]);
            }
        }

        for text in &flat.texts {
            let spot = Rect::new(text.at.x, text.at.y, text.at.x, text.at.y);
            let under: Vec<usize> = nets.indexes[&text.layer]
                .near(&spot)
                .into_iter()
                .filter(|i| nets.shapes[*i].1.contains_point(text.at))
                .collect();
            let Some(first) = under.first() else {
                return Err(format!("label {} at ({}, {}) nm lies on no {:?}", text.text, text.at.x, text.at.y, text.layer));
            };
            let root = nets.sets.find(*first);
            if let Some(other) = nets.names.get(&root) {
                if *other != text.text {
                    return Err(format!("labels {other} and {} name one piece of metal", text.text));
                }
            }
            nets.names.insert(root, text.text.clone());
        }
        Ok(nets)
    }

    /// Pieces on `layer` that share area with `rect`.
    pub fn overlapping(&self, layer: Layer, rect: &Rect) -> Vec<usize> {
        self.indexes[&layer].near(rect).into_iter().filter(|i| self.shapes[*i].1.overlaps(rect)).collect()
    }

    /// Pieces on `layer` that hold all of `rect`.
    pub fn containing(&self, layer: Layer, rect: &Rect) -> Vec<usize> {
        self.indexes[&layer].near(rect).into_iter().filter(|i| self.shapes[*i].1.contains(rect)).collect()
    }

    /// Every piece on `layer`, with its id.
    pub fn pieces(&self, layer: Layer) -> Vec<(usize, Rect)> {
        (0..self.shapes.len()).filter(|i| self.shapes[*i].0 == layer).map(|i| (i, self.shapes[i].1)).collect()
    }

    /// Name of the net of piece `id`, if a label reaches it.
    pub fn name(&mut self, id: usize) -> Option<String> {
        let root = self.sets.find(id);
        self.names.get(&root).cloned()
    }

    /// One piece that stands for the whole net of piece `id`.
    pub fn root(&mut self, id: usize) -> usize {
        self.sets.find(id)
    }

    pub fn same_net(&mut self, a: usize, b: usize) -> bool {
        self.sets.find(a) == self.sets.find(b)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Point;
    use crate::io::gds_read::{Drawn, Text};

    /// Every shape in one placed cell.
    fn flat(shapes: &[(Layer, Rect)], texts: &[(Layer, &str, i64, i64)]) -> Flat {
        Flat {
            top: "t".into(),
            shapes: shapes.iter().map(|(layer, rect)| Drawn { layer: *layer, rect: *rect, placement: 0 }).collect(),
            texts: texts.iter().map(|(layer, t, x, y)| Text { layer: *layer, text: t.to_string(), at: Point::new(*x, *y) }).collect(),
            placements: 1,
        }
    }

    /// The same drawing with shape `index` moved into a placed cell of its own.
    fn in_another_cell(mut flat: Flat, index: usize) -> Flat {
        flat.shapes[index].placement = flat.placements;
        flat.placements += 1;
        flat
    }

    fn net_of(nets: &mut Nets, layer: Layer, x: i64, y: i64) -> Option<String> {
        let id = nets.containing(layer, &Rect::new(x, y, x, y))[0];
        nets.name(id)
    }

    /// A 4 um MiM unit with one contact cut, the cut last.
    fn mim_unit() -> Vec<(Layer, Rect)> {
        let plate = Rect::new(0, 0, 4000, 4000);
        vec![(Layer::Met3, plate.grow(140)), (Layer::Capm, plate), (Layer::Met4, plate), (Layer::Via3, Rect::new(1900, 1900, 2100, 2100))]
    }

    #[test]
    fn via3_over_capm_joins_capm_and_met4_but_never_met3() {
        let mut shapes = mim_unit();
        // a plain via3 beside the capacitor joins met3 to met4
        shapes.extend([
            (Layer::Met3, Rect::new(10000, 0, 11000, 1000)),
            (Layer::Met4, Rect::new(10000, 0, 11000, 1000)),
            (Layer::Via3, Rect::new(10400, 400, 10600, 600)),
        ]);
        let texts = [(Layer::Met3, "BOTTOM", 100, 100), (Layer::Met4, "TOP", 100, 100), (Layer::Met4, "WIRE", 10500, 500)];
        let mut nets = Nets::trace(&flat(&shapes, &texts)).unwrap();
        assert_eq!(net_of(&mut nets, Layer::Capm, 2000, 2000), Some("TOP".into()));
        assert_eq!(net_of(&mut nets, Layer::Met3, 2000, 2000), Some("BOTTOM".into()));
        assert_eq!(net_of(&mut nets, Layer::Met3, 10500, 500), Some("WIRE".into()));
    }

    #[test]
    fn via3_from_another_cell_is_a_plain_via_over_a_floating_capm() {
        // the cuts placed beside the capacitor's cell, as a2525b9 drew them
        let apart = in_another_cell(flat(&mim_unit(), &[(Layer::Met4, "TOP", 100, 100)]), 3);
        let mut nets = Nets::trace(&apart).unwrap();
        assert_eq!(net_of(&mut nets, Layer::Capm, 2000, 2000), None);
        assert_eq!(net_of(&mut nets, Layer::Met3, 2000, 2000), Some("TOP".into()));
    }

    #[test]
    fn diff_under_poly_splits_source_from_drain() {
        // one diffusion crossed by one gate, a contact on either side
        let shapes = [
            (Layer::Diff, Rect::new(0, 0, 3000, 1000)),
            (Layer::Poly, Rect::new(1350, -200, 1650, 1200)),
            (Layer::Licon, Rect::new(400, 400, 570, 570)),
            (Layer::Li1, Rect::new(300, 300, 700, 700)),
            (Layer::Licon, Rect::new(2400, 400, 2570, 570)),
            (Layer::Li1, Rect::new(2300, 300, 2700, 700)),
        ];
        let texts = [(Layer::Li1, "S", 500, 500), (Layer::Li1, "D", 2500, 500), (Layer::Poly, "G", 1500, 1100)];
        let mut nets = Nets::trace(&flat(&shapes, &texts)).unwrap();
        assert_eq!(net_of(&mut nets, Layer::Diff, 100, 100), Some("S".into()));
        assert_eq!(net_of(&mut nets, Layer::Diff, 2900, 100), Some("D".into()));
        assert!(nets.containing(Layer::Diff, &Rect::new(1500, 500, 1500, 500)).is_empty());

        // poly of another cell is no gate, so the diffusion stays one net
        let apart = in_another_cell(flat(&shapes, &[(Layer::Li1, "S", 500, 500)]), 1);
        let mut nets = Nets::trace(&apart).unwrap();
        assert_eq!(net_of(&mut nets, Layer::Diff, 2900, 100), Some("S".into()));
    }

    #[test]
    fn two_labels_on_one_net_are_refused() {
        let shapes = [(Layer::Met2, Rect::new(0, 0, 1000, 200)), (Layer::Met2, Rect::new(900, 0, 2000, 200))];
        let texts = [(Layer::Met2, "A", 100, 100), (Layer::Met2, "B", 1900, 100)];
        let error = Nets::trace(&flat(&shapes, &texts)).err().unwrap();
        assert!(error.contains("labels A and B"), "{error}");
    }

    #[test]
    fn a_label_off_metal_is_refused() {
        let shapes = [(Layer::Met2, Rect::new(0, 0, 1000, 200))];
        let error = Nets::trace(&flat(&shapes, &[(Layer::Met2, "A", 5000, 100)])).err().unwrap();
        assert!(error.contains("lies on no Met2"), "{error}");
    }
}
