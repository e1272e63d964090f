//! The resistor array's check: every res_xhigh_po segment found as poly
//! under the resistor marker with a head on either side, its width on the
//! kit's list, the full row of licons across each head, a dummy on the
//! substrate net at both ends of every row, each resistor's segments and
//! nets as described, and the substrate ring.

use std::collections::HashMap;

use crate::check::abba_pair::side_of;
use crate::check::report::verdict;
use crate::check::ring::{at_um, check_rings, RingResult};
use crate::check::trace::Nets;
use crate::desc::{Connect, ResArray, Ring, RingKind};
use crate::geom::{subtract, Rect};
use crate::io::gds_read::{read_flat, Flat};
use crate::tech::{Layer, XHIGH_HEAD_CONTACTS, XHIGH_LICON_LENGTH, XHIGH_LICON_WIDTH, XHIGH_WIDTHS};

/// One segment: its body, which way the current runs and the nets of its heads.
#[derive(Clone, Debug, PartialEq)]
pub struct SegmentResult {
    pub body: Rect,
    /// The current runs along y.
    pub upright: bool,
    pub width: i64,
    pub length: i64,
    pub nets: [Option<String>; 2],
    /// Licon cuts on the two heads, bottom or left first.
    pub licons: [usize; 2],
    /// Net identities of the two heads, named or not.
    roots: [usize; 2],
    pub dummy: bool,
}

impl SegmentResult {
    fn place(&self) -> String {
        format!("segment at {}", at_um(&self.body))
    }

    fn heads(&self) -> String {
        let name = |n: &Option<String>| n.clone().unwrap_or_else(|| "an unnamed net".into());
        format!("{} and {}", name(&self.nets[0]), name(&self.nets[1]))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ResistorResult {
    pub name: String,
    pub a: String,
    pub b: String,
    pub connect: Connect,
    pub want: usize,
    /// Segments found between its two nets, `None` where nothing joins them.
    pub found: Option<usize>,
}

#[derive(Clone, Debug, Default)]
pub struct ResReport {
    pub segments: Vec<SegmentResult>,
    /// Segment indices of each row, from the bottom or left, each along the row.
    pub rows: Vec<Vec<usize>>,
    pub dummies: usize,
    pub resistors: Vec<ResistorResult>,
    /// Largest difference from the described width and length, in nm, with its place.
    pub worst_width: (i64, String),
    pub worst_length: (i64, String),
    /// Heads with the full row of licons that their width takes.
    pub full_heads: usize,
    pub rings: Vec<RingResult>,
    pub failures: Vec<String>,
}

fn um3(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

impl ResReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn text(&self) -> String {
        let mut out = format!("{} segments in {} rows, {} of them dummies\n", self.segments.len(), self.rows.len(), self.dummies);
        for (i, row) in self.rows.iter().enumerate() {
            let end = |k: usize| if self.segments[k].dummy { "dummy" } else { "no dummy" };
            out += &format!("row {}: {} segments, {} first, {} last\n", i + 1, row.len(), end(row[0]), end(row[row.len() - 1]));
        }
        for r in &self.resistors {
            let found = match r.found {
                None => "none found".to_string(),
                Some(n) => format!("{n} found"),
            };
            let how = if r.connect == Connect::Parallel { "in parallel" } else { "in series" };
            out += &format!("resistor {}: {} to {}, {} {how} described, {found}\n", r.name, r.a, r.b, r.want);
        }
        out += &format!("worst width error {} um ({})\n", um3(self.worst_width.0), self.worst_width.1);
        out += &format!("worst length error {} um ({})\n", um3(self.worst_length.0), self.worst_length.1);
        out += &format!("{} of {} heads with their full row of licons\n", self.full_heads, 2 * self.segments.len());
        for ring in &self.rings {
            out += &ring.line();
        }
        out += &verdict(&self.failures);
        out
    }
}

fn consider(worst: &mut (i64, String), error: i64, place: &str) {
    if error > worst.0 || worst.1.is_empty() {
        *worst = (error, place.to_string());
    }
}

fn widths_um() -> String {
    XHIGH_WIDTHS.iter().map(|w| format!("{:.2}", *w as f64 / 1000.0)).collect::<Vec<_>>().join(", ")
}

/// Licons across a head of one of the kit's widths, from the kit's table.
pub fn full_licon_row(width: i64) -> Option<usize> {
    XHIGH_WIDTHS.iter().position(|w| *w == width).map(|k| XHIGH_HEAD_CONTACTS[k])
}

/// Licon cuts over `head`. Touching shapes are taken as one cut, so that a
/// cut drawn twice or in pieces counts once.
fn licons_on(head: &Rect, licons: &[Rect]) -> Vec<Rect> {
    let mut cuts: Vec<Rect> = Vec::new();
    for licon in licons.iter().filter(|l| l.overlaps(head)) {
        let (joined, apart): (Vec<_>, Vec<_>) = cuts.into_iter().partition(|c| c.touches(licon));
        cuts = apart;
        cuts.push(joined.into_iter().fold(*licon, |a, c| a.union(&c)));
    }
    cuts
}

/// Touching marker rectangles of one placed cell, one group for each segment.
fn markers(flat: &Flat) -> Vec<(usize, Rect)> {
    let mut groups: Vec<(usize, Rect)> = Vec::new();
    for shape in flat.shapes.iter().filter(|s| s.layer == Layer::PolyRes) {
        let (joined, apart): (Vec<_>, Vec<_>) =
            groups.into_iter().partition(|(p, r)| *p == shape.placement && r.touches(&shape.rect));
        groups = apart;
        let merged = joined.into_iter().fold(shape.rect, |a, (_, r)| a.union(&r));
        groups.push((shape.placement, merged));
    }
    groups
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    a.overlaps(b).then_some(r)
}

/// The segments of the layout, with the faults of those that cannot be read as one.
fn segments(flat: &Flat, nets: &mut Nets, d: &ResArray, failures: &mut Vec<String>) -> Vec<SegmentResult> {
    let on = |layer: Layer| -> Vec<Rect> { flat.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
    let implants = [(Layer::Urpm, "urpm"), (Layer::Psdm, "psdm"), (Layer::Npc, "npc")].map(|(l, name)| (on(l), name));
    let wells = on(Layer::Nwell);
    let licons = on(Layer::Licon);
    let heads = nets.pieces(Layer::Poly);
    let mut found = Vec::new();
    for (placement, marker) in markers(flat) {
        let pieces: Vec<Rect> = flat
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Poly && s.placement == placement)
            .filter_map(|s| intersection(&s.rect, &marker))
            .collect();
        let Some(body) = pieces.iter().copied().reduce(|a, b| a.union(&b)) else {
            failures.push(format!("the resistor marker at {} lies over no poly", at_um(&marker)));
            continue;
        };
        // a neck or a gap would leave its bounding box wider than the body
        let covered: i64 = (0..pieces.len()).map(|k| subtract(&pieces[k], &pieces[..k]).iter().map(|r| r.area()).sum::<i64>()).sum();
        if covered != body.area() {
            failures.push(format!("the resistor body at {} is not one rectangle of poly", at_um(&body)));
            continue;
        }
        let mut sides: [Vec<(usize, Rect)>; 4] = Default::default();
        for (id, piece) in &heads {
            if let Some(side) = side_of(piece, &body) {
                sides[side].push((*id, *piece));
            }
        }
        let pair = match (sides[0].len() + sides[1].len(), sides[2].len() + sides[3].len()) {
            (0, _) if sides[2].len() == 1 && sides[3].len() == 1 => Some((2, 3, true)),
            (_, 0) if sides[0].len() == 1 && sides[1].len() == 1 => Some((0, 1, false)),
            _ => None,
        };
        let Some((low, high, upright)) = pair else {
            failures.push(format!("the resistor at {} has no single head at each end", at_um(&body)));
            continue;
        };
        let (width, length) = if upright { (body.width(), body.height()) } else { (body.height(), body.width()) };
        let ids = [sides[low][0].0, sides[high][0].0];
        let names = ids.map(|id| nets.name(id));
        let roots = ids.map(|id| nets.root(id));
        let dummy = names.iter().all(|n| n.as_deref() == Some(d.substrate.as_str()));
        let ends = [sides[low][0].1, sides[high][0].1];
        let cuts = ends.map(|head| licons_on(&head, &licons));
        let counts = [cuts[0].len(), cuts[1].len()];
        let segment = SegmentResult { body, upright, width, length, nets: names, licons: counts, roots, dummy };

        // the kit's head resistance holds only for the full row of full-size cuts
        let labels = if upright { ["bottom", "top"] } else { ["left", "right"] };
        let size = if upright { (XHIGH_LICON_WIDTH, XHIGH_LICON_LENGTH) } else { (XHIGH_LICON_LENGTH, XHIGH_LICON_WIDTH) };
        for ((head, cuts), side) in ends.iter().zip(&cuts).zip(labels) {
            let count = cuts.len();
            match full_licon_row(width) {
                Some(full) if count != full => {
                    let noun = if count == 1 { "licon" } else { "licons" };
                    failures.push(format!(
                        "{} has {count} {noun} on its {side} head at {}, a full row across {} um takes {full}",
                        segment.place(),
                        at_um(head),
                        um3(width)
                    ));
                }
                _ => {}
            }
            if let Some(cut) = cuts.iter().find(|c| (c.width(), c.height()) != size) {
                failures.push(format!(
                    "{} has a licon of {} x {} um on its {side} head at {}, the kit's head contact is {} x {} um",
                    segment.place(),
                    um3(cut.width()),
                    um3(cut.height()),
                    at_um(cut),
                    um3(size.0),
                    um3(size.1)
                ));
            }
        }

        let poly = ends.iter().fold(body, |a, r| a.union(r));
        for (layer, name) in &implants {
            if !subtract(&poly, layer).is_empty() {
                failures.push(format!("{} is not all under {name}", segment.place()));
            }
        }
        // the third terminal is the substrate only outside n-well
        if wells.iter().any(|w| w.overlaps(&poly)) {
            failures.push(format!("{} lies in n-well, so its third terminal is the well and not {}", segment.place(), d.substrate));
        }
        found.push(segment);
    }
    found
}

/// Rows of segments that run the same way and overlap along it, each sorted across.
fn rows(segments: &[SegmentResult]) -> Vec<Vec<usize>> {
    let span = |s: &SegmentResult| if s.upright { (s.body.y0, s.body.y1) } else { (s.body.x0, s.body.x1) };
    let across = |s: &SegmentResult| if s.upright { s.body.x0 } else { s.body.y0 };
    let mut rows: Vec<Vec<usize>> = Vec::new();
    for (i, s) in segments.iter().enumerate() {
        let (a0, a1) = span(s);
        let (joined, apart): (Vec<_>, Vec<_>) = rows.into_iter().partition(|row| {
            row.iter().any(|k| {
                let (b0, b1) = span(&segments[*k]);
                segments[*k].upright == s.upright && a0 < b1 && b0 < a1
            })
        });
        rows = apart;
        rows.push(joined.into_iter().flatten().chain([i]).collect());
    }
    for row in &mut rows {
        row.sort_by_key(|k| across(&segments[*k]));
    }
    rows.sort_by_key(|row| {
        let s = &segments[row[0]];
        (!s.upright, span(s).0)
    });
    rows
}

/// Segments joined end to end through nets that no label names and that no
/// third segment reaches.
struct Chain {
    ends: [usize; 2],
    segments: Vec<usize>,
}

fn chains(segments: &[SegmentResult], active: &[usize], named: &HashMap<usize, String>) -> Vec<Chain> {
    let mut at: HashMap<usize, Vec<usize>> = HashMap::new();
    for k in active {
        for root in segments[*k].roots {
            at.entry(root).or_default().push(*k);
        }
    }
    let inner = |root: usize| !named.contains_key(&root) && at[&root].len() == 2;
    let other_end = |k: usize, root: usize| {
        let r = segments[k].roots;
        if r[0] == root {
            r[1]
        } else {
            r[0]
        }
    };
    let mut seen = vec![false; segments.len()];
    let mut out = Vec::new();
    for start in active {
        if seen[*start] {
            continue;
        }
        seen[*start] = true;
        let mut members = vec![*start];
        let mut ends = segments[*start].roots;
        for end in ends.iter_mut() {
            let (mut k, mut node) = (*start, *end);
            while inner(node) {
                let Some(next) = at[&node].iter().copied().find(|n| *n != k && !seen[*n]) else { break };
                seen[next] = true;
                members.push(next);
                node = other_end(next, node);
                k = next;
            }
            *end = node;
        }
        out.push(Chain { ends, segments: members });
    }
    out
}

/// Judges a flattened layout against its description.
pub fn check_res(flat: &Flat, d: &ResArray) -> Result<ResReport, String> {
    let (want_width, want_length) = (d.width()?, d.length()?);
    let mut nets = Nets::trace(flat)?;
    let mut report = ResReport::default();
    let segments = segments(flat, &mut nets, d, &mut report.failures);
    if segments.is_empty() {
        return Err(format!("no res_xhigh_po segments (poly under the resistor marker) in cell {}", flat.top));
    }

    // widths and lengths
    for s in &segments {
        let place = s.place();
        if !XHIGH_WIDTHS.contains(&s.width) {
            report.failures.push(format!("{place} is {} um wide, off the kit's widths {} um", um3(s.width), widths_um()));
        } else if s.width != want_width {
            report.failures.push(format!("{place} is {} um wide, the description gives {} um", um3(s.width), um3(want_width)));
        }
        if s.length != want_length {
            report.failures.push(format!("{place} is {} um long, the description gives {} um", um3(s.length), um3(want_length)));
        }
        consider(&mut report.worst_width, (s.width - want_width).abs(), &place);
        consider(&mut report.worst_length, (s.length - want_length).abs(), &place);
    }
    if segments.iter().any(|s| s.upright) && segments.iter().any(|s| !s.upright) {
        report.failures.push("segments run both along x and along y".into());
    }

    // a dummy at both ends of every row
    let rows = rows(&segments);
    for (i, row) in rows.iter().enumerate() {
        for (end, k) in [("first", row[0]), ("last", row[row.len() - 1])] {
            let s = &segments[k];
            if !s.dummy {
                report.failures.push(format!(
                    "the {end} segment of row {}, at {}, is not a dummy: its heads are on {}, not both on {}",
                    i + 1,
                    at_um(&s.body),
                    s.heads(),
                    d.substrate
                ));
            }
        }
    }
    report.dummies = segments.iter().filter(|s| s.dummy).count();
    report.full_heads = segments.iter().map(|s| s.licons.iter().filter(|n| Some(**n) == full_licon_row(s.width)).count()).sum();

    // resistors: chains of active segments between named nets
    let active: Vec<usize> = (0..segments.len()).filter(|k| !segments[*k].dummy).collect();
    let mut named: HashMap<usize, String> = HashMap::new();
    for s in &segments {
        for (root, name) in s.roots.iter().zip(&s.nets) {
            if let Some(name) = name {
                named.insert(*root, name.clone());
            }
        }
    }
    let mut chains = chains(&segments, &active, &named);
    let ends_of = |c: &Chain| -> Option<[String; 2]> { Some([named.get(&c.ends[0])?.clone(), named.get(&c.ends[1])?.clone()]) };
    let joins = |c: &Chain, a: &str, b: &str| {
        ends_of(c).is_some_and(|[x, y]| (x == a && y == b) || (x == b && y == a))
    };
    for r in d.resistors() {
        let mut result = ResistorResult {
            name: r.name.clone(),
            a: r.a.clone(),
            b: r.b.clone(),
            connect: r.connect,
            want: r.segments,
            found: None,
        };
        match r.connect {
            Connect::Series => {
                let candidates: Vec<usize> = (0..chains.len()).filter(|c| joins(&chains[*c], &r.a, &r.b)).collect();
                let pick = candidates.iter().copied().find(|c| chains[*c].segments.len() == r.segments).or(candidates.first().copied());
                if let Some(c) = pick {
                    result.found = Some(chains.remove(c).segments.len());
                }
            }
            Connect::Parallel => {
                let mut taken = 0;
                while let Some(c) = (0..chains.len()).find(|c| chains[*c].segments.len() == 1 && joins(&chains[*c], &r.a, &r.b)) {
                    chains.remove(c);
                    taken += 1;
                }
                result.found = (taken > 0).then_some(taken);
            }
        }
        match result.found {
            None => report.failures.push(format!("resistor {}: no segments from {} to {}", r.name, r.a, r.b)),
            Some(n) if n != r.segments => {
                let how = if r.connect == Connect::Parallel { "in parallel" } else { "in series" };
                report.failures.push(format!(
                    "resistor {} has {n} segments {how} from {} to {}, the description gives {}",
                    r.name, r.a, r.b, r.segments
                ))
            }
            _ => {}
        }
        report.resistors.push(result);
    }
    for c in &chains {
        let first = &segments[c.segments[0]];
        let what = match ends_of(c) {
            Some([x, y]) => format!("from {x} to {y}"),
            None => "with an end on an unnamed net".to_string(),
        };
        report.failures.push(format!("{} segments {what}, the first at {}, belong to no resistor", c.segments.len(), at_um(&first.body)));
    }

    let ring = Ring { kind: RingKind::Substrate, net: d.substrate.clone() };
    report.rings = check_rings(flat, &mut nets, &[ring], &mut report.failures);
    report.rows = rows;
    report.segments = segments;
    Ok(report)
}

/// Reads the GDS, traces its nets and judges the array.
pub fn check_res_gds(path: &std::path::Path, d: &ResArray) -> Result<ResReport, String> {
    let flat = read_flat(path)?;
    check_res(&flat, d).map_err(|e| format!("{}: {e}", path.display()))
}
