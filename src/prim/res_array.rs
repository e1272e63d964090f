//! The resistor array: rows of equal res_xhigh_po segments with a dummy at
//! both ends, joined head to head on li1, inside a substrate ring. Each end
//! of a resistor rises on met1 to a met2 rail in the channel beside its row,
//! and each rail that carries a port ends in a pin at the left or right edge.

use crate::desc::{Connect, Edge, End, ResArray, Resistor};
use crate::draw::ring::{draw_ring, sides, Tap};
use crate::draw::via::{cuts, Along};
use crate::draw::xhigh::{contact_head, draw_implants, draw_segment, Segment, HEAD_LENGTH};
use crate::geom::Rect;
use crate::layout::{Cell, Library};
use crate::netlist::{um, Circuit};
use crate::prim::built::Built;
use crate::tech::mos::{OUTLINE_MARGIN, RING_CLEARANCE, RING_WIDTH};
use crate::tech::res_array::*;
use crate::tech::{xhigh_model, Layer, MET1_SPACE, URPM_ENCLOSURE, VIA};

/// One column of a row: a segment of a resistor, or a dummy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Segment { resistor: usize, index: usize },
    Dummy,
}

/// Where a segment's current enters and leaves, and the nets there.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub row: usize,
    pub col: usize,
    pub entry: End,
    pub nets: [String; 2],
}

/// A head that leaves on metal to a rail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub row: usize,
    pub col: usize,
    pub end: End,
}

/// The channel below row r is r, the one above it r + 1.
pub fn channel(row: usize, end: End) -> usize {
    match end {
        End::Bottom => row,
        End::Top => row + 1,
    }
}

/// Joint k of a resistor in series, between its segments k - 1 and k.
fn joint(r: &Resistor, k: usize) -> String {
    format!("{}_{k}", r.name)
}

/// The columns of every row, and each resistor's segments in order.
pub type Arrangement = (Vec<Vec<Slot>>, Vec<Vec<Placed>>);

/// The columns of every row, end dummies and the padding of shorter rows
/// included, and each segment's place with its nets, resistor by resistor.
pub fn arrange(d: &ResArray) -> Result<Arrangement, String> {
    let resistors = d.resistors();
    let rows = d.rows()?;
    let width = rows.iter().map(|r| r.iter().map(|p| p.segments).sum::<usize>()).max().unwrap_or(0);
    let mut slots = Vec::new();
    let mut placed: Vec<Vec<Placed>> = vec![Vec::new(); resistors.len()];
    for (row, pieces) in rows.iter().enumerate() {
        let mut line = vec![Slot::Dummy];
        for piece in pieces {
            let r = &resistors[piece.resistor];
            for _ in 0..piece.segments {
                let index = placed[piece.resistor].len();
                let col = line.len();
                let entry = match (r.connect, placed[piece.resistor].last()) {
                    (Connect::Parallel, _) | (Connect::Series, None) => r.start,
                    (Connect::Series, Some(last)) if last.row == row => last.entry.other(),
                    (Connect::Series, Some(last)) => {
                        // the joint between two rows must lie in one channel
                        let joined = channel(last.row, last.entry.other());
                        [End::Bottom, End::Top].into_iter().find(|e| channel(row, *e) == joined).ok_or_else(|| {
                            format!(
                                "rows: {} leaves row {} at a {} head and cannot reach row {row}; split it so that it leaves toward that row",
                                r.name,
                                last.row,
                                last.entry.other().word()
                            )
                        })?
                    }
                };
                let nets = match r.connect {
                    Connect::Parallel => [r.a.clone(), r.b.clone()],
                    Connect::Series => [
                        if index == 0 { r.a.clone() } else { joint(r, index) },
                        if index + 1 == r.segments { r.b.clone() } else { joint(r, index + 1) },
                    ],
                };
                placed[piece.resistor].push(Placed { row, col, entry, nets });
                line.push(Slot::Segment { resistor: piece.resistor, index });
            }
        }
        line.resize(width + 1, Slot::Dummy);
        line.push(Slot::Dummy);
        slots.push(line);
    }
    Ok((slots, placed))
}

/// The net at one head of a placed segment.
fn net_at(p: &Placed, end: End) -> &str {
    if end == p.entry {
        &p.nets[0]
    } else {
        &p.nets[1]
    }
}

/// Heads that leave on metal: the ends of each resistor, the joints between
/// two rows, and one head on each side of a parallel resistor.
pub fn terminals(resistors: &[Resistor], placed: &[Vec<Placed>]) -> Vec<Terminal> {
    let mut out = Vec::new();
    for (r, segs) in resistors.iter().zip(placed) {
        let at = |p: &Placed, end: End| Terminal { net: net_at(p, end).to_string(), row: p.row, col: p.col, end };
        let (first, last) = (&segs[0], &segs[segs.len() - 1]);
        match r.connect {
            Connect::Parallel => {
                out.push(at(first, first.entry));
                out.push(at(first, first.entry.other()));
            }
            Connect::Series => {
                out.push(at(first, first.entry));
                for pair in segs.windows(2).filter(|w| w[0].row != w[1].row) {
                    out.push(at(&pair[0], pair[0].entry.other()));
                    out.push(at(&pair[1], pair[1].entry));
                }
                out.push(at(last, last.entry.other()));
            }
        }
    }
    out
}

/// The rails of one channel from the bottom: nets that only the row below
/// reaches, nets that both rows reach, then nets of the row above only, so
/// that the risers of the two rows stay apart. The substrate net may take a
/// rail in several channels, which the ring joins.
fn channel_rails(terminals: &[Terminal], ch: usize) -> Vec<String> {
    let mut below: Vec<&str> = Vec::new();
    let mut above: Vec<&str> = Vec::new();
    for t in terminals.iter().filter(|t| channel(t.row, t.end) == ch) {
        let list = if t.end == End::Top { &mut below } else { &mut above };
        if !list.contains(&t.net.as_str()) {
            list.push(&t.net);
        }
    }
    let both: Vec<&str> = below.iter().filter(|n| above.contains(n)).copied().collect();
    below.iter().filter(|n| !both.contains(n)).chain(&both).chain(above.iter().filter(|n| !both.contains(n))).map(|n| n.to_string()).collect()
}

pub fn build(d: &ResArray) -> Result<Built, String> {
    d.validate()?;
    let (width, length) = (d.width()?, d.length()?);
    let model = xhigh_model(width).expect("validated: a kit width");
    let resistors = d.resistors();
    let (slots, placed) = arrange(d)?;
    let terminals = terminals(&resistors, &placed);
    let rows = slots.len();
    let cols = slots[0].len();

    // a net other than the substrate must leave from one channel
    let mut channels: Vec<Vec<String>> = (0..=rows).map(|ch| channel_rails(&terminals, ch)).collect();
    for net in d.ports().iter().chain(terminals.iter().map(|t| &t.net)) {
        let on: Vec<usize> = (0..=rows).filter(|ch| channels[*ch].contains(net)).collect();
        if on.len() > 1 && *net != d.substrate {
            return Err(format!("net {net} has ends in channels {on:?}, which the router does not join; reorder the rows or change a start"));
        }
    }
    if !channels.iter().flatten().any(|n| *n == d.substrate) {
        channels[rows].push(d.substrate.clone());
    }

    // rows and channels from the bottom up
    let pitch = width + SEGMENT_GAP;
    let mut rail_y: Vec<Vec<i64>> = Vec::new();
    let mut body_y = Vec::new();
    let mut y = 0;
    for (ch, rails) in channels.iter().enumerate() {
        rail_y.push((0..rails.len() as i64).map(|i| y + RAIL_PITCH / 2 + i * RAIL_PITCH).collect());
        y += rails.len() as i64 * RAIL_PITCH;
        if ch < rows {
            body_y.push(y + ROW_CLEARANCE + HEAD_LENGTH);
            y += 2 * ROW_CLEARANCE + 2 * HEAD_LENGTH + length;
        }
    }
    let core = Rect::new(-URPM_ENCLOSURE, 0, (cols as i64 - 1) * pitch + width + URPM_ENCLOSURE, y);

    let mut top = Cell::new(d.cell.clone());
    let mut segments: Vec<Vec<Segment>> = Vec::new();
    for (row, line) in slots.iter().enumerate() {
        let drawn: Vec<Segment> =
            (0..line.len()).map(|col| draw_segment(&mut top, col as i64 * pitch, body_y[row], width, length)).collect();
        let poly = drawn.iter().map(|s| s.poly()).reduce(|a, b| a.union(&b)).expect("a row has segments");
        draw_implants(&mut top, &poly);
        segments.push(drawn);
    }

    // li1 joins neighbouring heads of one net: the joints of a series
    // resistor, both sides of a parallel one, and runs of dummies
    let head = |row: usize, col: usize, end: End| segments[row][col].heads[if end == End::Bottom { 0 } else { 1 }];
    for (r, segs) in resistors.iter().zip(&placed) {
        for pair in segs.windows(2).filter(|w| w[0].row == w[1].row) {
            let ends: Vec<End> = match r.connect {
                Connect::Series => vec![pair[0].entry.other()],
                Connect::Parallel => vec![End::Bottom, End::Top],
            };
            for end in ends {
                top.add(Layer::Li1, head(pair[0].row, pair[0].col, end).union(&head(pair[1].row, pair[1].col, end)));
            }
        }
    }
    let inner = core.grow(RING_CLEARANCE);
    for (row, line) in slots.iter().enumerate() {
        for end in [End::Bottom, End::Top] {
            for col in 1..cols {
                if line[col - 1] == Slot::Dummy && line[col] == Slot::Dummy {
                    top.add(Layer::Li1, head(row, col - 1, end).union(&head(row, col, end)));
                }
            }
            // the end dummies reach the ring's li1
            let (first, last) = (head(row, 0, end), head(row, cols - 1, end));
            top.add(Layer::Li1, Rect::new(inner.x0 - RING_WIDTH, first.y0, first.x1, first.y1));
            top.add(Layer::Li1, Rect::new(last.x0, last.y0, inner.x1 + RING_WIDTH, last.y1));
        }
    }

    // risers, each checked against the riser of the other row in its column
    let landing = RISER_WIDTH / 2;
    let mut reach: Vec<(usize, usize, End, i64)> = Vec::new();
    for t in &terminals {
        let ch = channel(t.row, t.end);
        let k = channels[ch].iter().position(|n| *n == t.net).expect("every terminal has a rail");
        let rail = rail_y[ch][k];
        let metal = contact_head(&mut top, &head(t.row, t.col, t.end));
        let x = (metal.x0 + metal.x1) / 2;
        let riser = match t.end {
            End::Top => Rect::new(x - landing, metal.y1 - RISER_WIDTH, x + landing, rail + landing),
            End::Bottom => Rect::new(x - landing, rail - landing, x + landing, metal.y0 + RISER_WIDTH),
        };
        top.add(Layer::Met1, riser);
        for cut in cuts(&VIA, x, rail, 1, Along::Across) {
            top.add(Layer::Via, cut);
        }
        reach.push((ch, t.col, t.end, rail));
    }
    for (ch, col, end, rail) in &reach {
        if *end != End::Top {
            continue;
        }
        if let Some((_, _, _, other)) = reach.iter().find(|(c, k, e, _)| c == ch && k == col && *e == End::Bottom) {
            if other - rail < 2 * landing + MET1_SPACE {
                return Err(format!("the risers of column {col} meet in channel {ch}; reorder the rows or change a start"));
            }
        }
    }

    // ring and outline, the width a whole number of met2 pitches so that
    // the pins of both edges sit on tracks
    let ring_sides = sides(&inner);
    let outer = draw_ring(&mut top, &inner, Tap::Substrate);
    let mut outline = outer.grow(OUTLINE_MARGIN);
    let (_, _, met2_pitch) = Layer::Met2.tracks().expect("met2 has tracks");
    outline.x1 += (met2_pitch - outline.width() % met2_pitch) % met2_pitch;

    // rails across the cell, the substrate's landing on the ring's sides too
    let edges = d.edges()?;
    let ports = d.ports();
    let mut pinned: Vec<&str> = Vec::new();
    for (ch, rails) in channels.iter().enumerate() {
        for (net, y) in rails.iter().zip(&rail_y[ch]) {
            let rail = Rect::new(outline.x0, y - RAIL_HEIGHT / 2, outline.x1, y + RAIL_HEIGHT / 2);
            top.add(Layer::Met2, rail);
            if *net == d.substrate {
                for side in &ring_sides[2..] {
                    for cut in cuts(&VIA, (side.x0 + side.x1) / 2, *y, 1, Along::Across) {
                        top.add(Layer::Via, cut);
                    }
                }
            }
            if !ports.contains(net) || pinned.contains(&net.as_str()) {
                continue;
            }
            pinned.push(net);
            let edge = edges.iter().find(|(n, _)| n == net).map_or(Edge::Left, |e| e.1);
            let pin = match edge {
                Edge::Left => Rect::new(outline.x0, rail.y0, outline.x0 + PIN_LENGTH, rail.y1),
                Edge::Right => Rect::new(outline.x1 - PIN_LENGTH, rail.y0, outline.x1, rail.y1),
            };
            top.add_pin(net, Layer::Met2, pin);
        }
    }
    if let Some(missing) = ports.iter().find(|p| !pinned.contains(&p.as_str())) {
        return Err(format!("port {missing} has no rail"));
    }

    // the outline at the origin
    let (dx, dy) = (-outline.x0, -outline.y0);
    for shape in &mut top.shapes {
        shape.rect = shape.rect.translate(dx, dy);
    }
    for pin in &mut top.pins {
        pin.rect = pin.rect.translate(dx, dy);
    }
    let outline = outline.translate(dx, dy);
    top.add(Layer::PrBoundary, outline);

    // one device for each segment of a resistor; the dummies are shorted
    let mut circuit = Circuit::new(d.cell.clone());
    circuit.ports = ports;
    for (r, segs) in resistors.iter().zip(&placed) {
        for (k, p) in segs.iter().enumerate() {
            circuit.add(&format!("{}_{k}", r.name), &model, &[&p.nets[0], &p.nets[1], &d.substrate], &[("l", um(length))]);
        }
    }
    Ok(Built { library: Library { cells: vec![top] }, circuit, outline, ground: vec![d.substrate.clone()] })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::desc::{parse, Description};
    use crate::tech::{URPM_WIDTH, XHIGH_DIFF_SPACE, XHIGH_SPACE, XHIGH_WIDTHS};

    fn array(rows: &str, extra: &str) -> ResArray {
        let text = format!(
            "cell = \"r\"\nprimitive = \"res_array\"\nw_um = 1.41\nl_um = 5.0\nsubstrate = \"VSS\"\nground = \"VSS\"\nrows = [{rows}]\n\
             [[resistor]]\nname = \"RA\"\na = \"A\"\nb = \"B\"\nsegments = 3\n{extra}"
        );
        let Description::ResArray(d) = parse(&text, "test").unwrap() else { panic!("a resistor array") };
        d
    }

    #[test]
    fn drawing_sizes_hold_the_rules() {
        assert!(SEGMENT_GAP >= XHIGH_SPACE);
        assert!(RING_CLEARANCE + URPM_ENCLOSURE >= XHIGH_DIFF_SPACE);
        assert!(RISER_WIDTH >= VIA.size + 2 * VIA.below_enclosure);
        assert!(RAIL_HEIGHT >= VIA.size + 2 * VIA.above_enclosure && RAIL_PITCH - RAIL_HEIGHT >= crate::tech::MET2_SPACE);
        assert!(ROW_CLEARANCE >= URPM_ENCLOSURE);
        // urpm.1a over the narrowest row, one segment between its dummies
        assert!(3 * XHIGH_WIDTHS[0] + 2 * SEGMENT_GAP + 2 * URPM_ENCLOSURE >= URPM_WIDTH);
    }

    #[test]
    fn a_series_chain_turns_at_alternate_heads() {
        let d = array("\"RA\"", "");
        let (slots, placed) = arrange(&d).unwrap();
        assert_eq!(slots[0].len(), 5);
        assert_eq!(slots[0][0], Slot::Dummy);
        let entries: Vec<End> = placed[0].iter().map(|p| p.entry).collect();
        assert_eq!(entries, [End::Top, End::Bottom, End::Top]);
        assert_eq!(placed[0][1].nets, ["RA_1".to_string(), "RA_2".to_string()]);
        // three segments leave B at the bottom of the last
        let ends = terminals(&d.resistors(), &placed);
        assert_eq!(ends.iter().map(|t| (t.net.as_str(), t.end)).collect::<Vec<_>>(), [("A", End::Top), ("B", End::Bottom)]);
    }

    #[test]
    fn a_resistor_split_over_two_rows_meets_in_the_channel_between() {
        let d = array("\"RA:2\", \"RA:1\"", "");
        let (_, placed) = arrange(&d).unwrap();
        // two segments leave row 0 at the top, so row 1 is entered at the bottom
        assert_eq!((placed[0][2].row, placed[0][2].entry), (1, End::Bottom));
        assert!(build(&d).is_ok());

        // one segment leaves at the bottom, which no head of row 1 reaches
        let d = array("\"RA:1\", \"RA:2\"", "");
        assert!(arrange(&d).unwrap_err().contains("cannot reach row 1"));
    }

    #[test]
    fn shorter_rows_are_padded_with_dummies() {
        let d = array("\"RA RB\", \"RC\"", "[[resistor]]\nname = \"RB\"\na = \"C\"\nb = \"D\"\n[[resistor]]\nname = \"RC\"\na = \"E\"\nb = \"F\"\nconnect = \"parallel\"\nsegments = 2\n");
        let (slots, _) = arrange(&d).unwrap();
        assert!(slots.iter().all(|r| r.len() == 6));
        assert_eq!(slots[1][3..], [Slot::Dummy, Slot::Dummy, Slot::Dummy]);
        let built = build(&d).unwrap();
        assert_eq!(built.circuit.devices.len(), 6);
        assert_eq!(built.circuit.ports, ["A", "B", "C", "D", "E", "F", "VSS"]);
        assert_eq!(built.outline.width() % 460, 0);
    }
}
