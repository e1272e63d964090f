use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary};
use tumbl::check::{check_res_gds, full_licon_row, ResReport};
use tumbl::desc::{load, parse, Description, ResArray};
use tumbl::geom::Rect;
use tumbl::layout::{Cell, Library};
use tumbl::tech::{Layer, XHIGH_WIDTHS};

const WIDTH: i64 = 1410;
const LENGTH: i64 = 10_120;
const HEAD: i64 = 2080;
const PITCH: i64 = 1910;
const ROW_PITCH: i64 = 20_000;
/// Licons across a head of each kit width at the kit's 0.52 um spacing.
const FULL_ROWS: [(i64, usize); 5] = [(350, 1), (690, 1), (1410, 2), (2850, 4), (5730, 8)];

/// Three resistors in two rows: RA from A to B, RB of two segments from C
/// to D, and RC from E to F.
fn description() -> ResArray {
    described("1.41")
}

fn described(w_um: &str) -> ResArray {
    let text = "cell = \"res\"\nprimitive = \"res_array\"\nw_um = ".to_string() + w_um + "\nl_um = 10.12\nsubstrate = \"VSS\"\nground = \"VSS\"\nrows = [\"RA RB\", \"RC\"]\n\
        [[resistor]]\nname = \"RA\"\na = \"A\"\nb = \"B\"\n\
        [[resistor]]\nname = \"RB\"\na = \"C\"\nb = \"D\"\nsegments = 2\n\
        [[resistor]]\nname = \"RC\"\na = \"E\"\nb = \"F\"\n";
    let Description::ResArray(d) = parse(&text, "test").unwrap() else { panic!("a resistor array") };
    d
}

/// One segment: the labels of its bottom and top heads. A label that starts
/// with '#' is a joint: no label, and li1 to the neighbour with the same joint.
#[derive(Clone)]
struct Seg {
    bottom: &'static str,
    top: &'static str,
    width: i64,
    /// Marker ends moved inward, bottom and top.
    trim: (i64, i64),
    /// The upper half of the body 0.2 um narrower than the lower half.
    neck: bool,
    /// Licons added to the full row of the bottom and top heads, or taken from it.
    extra: [i64; 2],
}

fn seg(bottom: &'static str, top: &'static str) -> Seg {
    Seg { bottom, top, width: WIDTH, trim: (0, 0), neck: false, extra: [0, 0] }
}

/// The full row of the widest kit width not above `width`.
fn full_row(width: i64) -> i64 {
    FULL_ROWS.iter().rev().find(|(w, _)| *w <= width).map_or(1, |(_, n)| *n as i64)
}

fn dummy() -> Seg {
    seg("VSS", "VSS")
}

struct Drawing {
    rows: Vec<Vec<Seg>>,
    pitch: i64,
    ring: bool,
    /// Leave the urpm out.
    no_urpm: bool,
    /// An n-well over the segments of the second row.
    well: bool,
}

impl Default for Drawing {
    fn default() -> Drawing {
        Drawing {
            rows: vec![
                vec![dummy(), seg("B", "A"), seg("#1", "C"), seg("#1", "D"), dummy()],
                vec![dummy(), seg("F", "E"), dummy()],
            ],
            pitch: PITCH,
            ring: true,
            no_urpm: false,
            well: false,
        }
    }
}

fn draw_cell(name: &str, d: &Drawing) -> Cell {
    let mut top = Cell::new(name);
    let mut all = Rect::new(0, 0, 0, 0);
    for (r, row) in d.rows.iter().enumerate() {
        let y = r as i64 * ROW_PITCH;
        let mut heads: Vec<[(Rect, &str); 2]> = Vec::new();
        for (c, s) in row.iter().enumerate() {
            let x = c as i64 * d.pitch;
            let poly = Rect::new(x, y - HEAD, x + s.width, y + LENGTH + HEAD);
            if s.neck {
                top.add(Layer::Poly, Rect::new(x, poly.y0, x + s.width, y + LENGTH / 2));
                top.add(Layer::Poly, Rect::new(x, y + LENGTH / 2, x + s.width - 200, poly.y1));
            } else {
                top.add(Layer::Poly, poly);
            }
            top.add(Layer::PolyRes, Rect::new(x, y + s.trim.0, x + s.width, y + LENGTH - s.trim.1));
            let bottom = Rect::new(x + 80, y - 2000, x + s.width - 80, y);
            let upper = Rect::new(x + 80, y + LENGTH, x + s.width - 80, y + LENGTH + 2000);
            for ((head, label), extra) in [(bottom, s.bottom), (upper, s.top)].into_iter().zip(s.extra) {
                // cuts spread evenly from one side of the head to the other
                let count = full_row(s.width) + extra;
                let step = if count > 1 { (head.width() - 190) / (count - 1) } else { 0 };
                let first = if count > 1 { head.x0 } else { (head.x0 + head.x1) / 2 - 95 };
                for i in 0..count {
                    top.add(Layer::Licon, Rect::new(first + i * step, head.y0, first + i * step + 190, head.y1));
                }
                let li = head.grow(80);
                if label.starts_with('#') {
                    top.add(Layer::Li1, li);
                } else {
                    top.add_pin(label, Layer::Li1, li);
                }
            }
            heads.push([(bottom.grow(80), s.bottom), (upper.grow(80), s.top)]);
            all = all.union(&poly);
        }
        for pair in heads.windows(2) {
            for (left, right) in pair[0].iter().zip(&pair[1]) {
                if left.1.starts_with('#') && left.1 == right.1 {
                    top.add(Layer::Li1, left.0.union(&right.0));
                }
            }
        }
        let poly = Rect::new(0, y - HEAD, row.len() as i64 * d.pitch, y + LENGTH + HEAD);
        if !d.no_urpm {
            top.add(Layer::Urpm, poly.grow(200));
        }
        top.add(Layer::Psdm, poly.grow(110));
        top.add(Layer::Npc, poly.grow(95));
        if d.well && r == 1 {
            top.add(Layer::Nwell, poly.grow(500));
        }
    }
    if d.ring {
        let inner = all.grow(1500);
        let outer = inner.grow(400);
        let sides = [
            Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
            Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
            Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
            Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
        ];
        for side in sides {
            for layer in [Layer::Tap, Layer::Li1, Layer::Met1] {
                top.add(layer, side);
            }
            top.add(Layer::Psdm, side.grow(125));
            let c = side.center2();
            for cut in [Layer::Licon, Layer::Mcon] {
                top.add(cut, Rect::centered(c.x / 2, c.y / 2, 170, 170));
            }
        }
        top.add_pin("VSS", Layer::Li1, sides[0]);
    }
    top
}

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("tumbl-res-{}-{name}.gds", std::process::id()))
}

fn draw(name: &str, d: &Drawing) -> PathBuf {
    let bytes = tumbl::io::gds::to_bytes(&Library { cells: vec![draw_cell(name, d)] }).unwrap();
    let path = scratch(name);
    std::fs::write(&path, bytes).unwrap();
    path
}

fn judge_against(name: &str, d: &Drawing, array: &ResArray) -> ResReport {
    let path = draw(name, d);
    let report = check_res_gds(&path, array).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

fn judge(name: &str, d: &Drawing) -> ResReport {
    judge_against(name, d, &description())
}

fn fails_with(report: &ResReport, words: &str) -> bool {
    report.failures.iter().any(|f| f.contains(words))
}

/// The default drawing with one segment changed.
fn with(row: usize, col: usize, s: Seg) -> Drawing {
    let mut d = Drawing::default();
    d.rows[row][col] = s;
    d
}

#[test]
fn hand_drawn_array_passes() {
    let report = judge("clean", &Drawing::default());
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.segments.len(), 8);
    assert_eq!(report.rows.iter().map(|r| r.len()).collect::<Vec<_>>(), [5, 3]);
    assert_eq!(report.dummies, 4);
    let found: Vec<(&str, Option<usize>)> = report.resistors.iter().map(|r| (r.name.as_str(), r.found)).collect();
    assert_eq!(found, [("RA", Some(1)), ("RB", Some(2)), ("RC", Some(1))]);
    assert!(report.rings[0].closed, "{}", report.text());
}

#[test]
fn a_width_one_grid_step_off_the_list_fails() {
    let off = judge("off", &with(0, 1, Seg { width: WIDTH + 5, ..seg("B", "A") }));
    assert!(fails_with(&off, "is 1.415 um wide, off the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"), "{}", off.text());
    assert_eq!(off.failures.len(), 1, "{}", off.text());
    assert_eq!(off.worst_width.0, 5);

    // exactly on the list and on the description
    let on = judge("on", &with(0, 1, Seg { width: WIDTH, ..seg("B", "A") }));
    assert!(on.passed(), "{}", on.text());
    assert_eq!(on.worst_width.0, 0);
}

#[test]
fn a_body_with_a_neck_is_no_segment_of_one_width() {
    // the bounding box of the two poly pieces is 1.41 um wide, the upper half only 1.21 um
    let report = judge("neck", &with(0, 1, Seg { neck: true, ..seg("B", "A") }));
    assert!(fails_with(&report, "is not one rectangle of poly"), "{}", report.text());
}

#[test]
fn a_kit_width_other_than_the_described_one_fails() {
    let report = judge("other", &with(0, 1, Seg { width: 690, ..seg("B", "A") }));
    assert!(fails_with(&report, "is 0.690 um wide, the description gives 1.410 um"), "{}", report.text());
    assert_eq!(report.worst_width.0, 720);
}

#[test]
fn the_full_row_of_licons_grows_with_the_kit_width() {
    let rows: Vec<(i64, usize)> = XHIGH_WIDTHS.iter().map(|w| (*w, full_licon_row(*w).unwrap())).collect();
    assert_eq!(rows, FULL_ROWS);
    assert_eq!(full_licon_row(1060), None);
}

#[test]
fn a_head_is_held_to_its_full_row_of_licons() {
    // the full row, its outer cuts exactly at licon.8a
    let full = judge("licon_full", &with(0, 1, seg("B", "A")));
    assert!(full.passed(), "{}", full.text());
    assert_eq!(full.full_heads, 16);

    let short = judge("licon_short", &with(0, 1, Seg { extra: [0, -1], ..seg("B", "A") }));
    let message = "segment at (2.615, 5.060) um has 1 licon on its top head at (2.615, 11.160) um, a full row across 1.410 um takes 2";
    assert!(fails_with(&short, message), "{}", short.text());
    assert_eq!(short.failures.len(), 1, "{}", short.text());

    let over = judge("licon_over", &with(0, 1, Seg { extra: [1, 0], ..seg("B", "A") }));
    assert!(fails_with(&over, "has 3 licons on its bottom head at (2.615, -1.040) um, a full row across 1.410 um takes 2"), "{}", over.text());
    assert_eq!(over.failures.len(), 1, "{}", over.text());
}

#[test]
fn a_wider_array_is_held_to_its_own_row() {
    let rows = Drawing::default().rows.into_iter().map(|row| row.into_iter().map(|s| Seg { width: 2850, ..s }).collect()).collect();
    let mut wide = Drawing { rows, pitch: 3350, ..Default::default() };
    let report = judge_against("wide", &wide, &described("2.85"));
    assert!(report.passed(), "{}", report.text());
    assert!(report.segments.iter().all(|s| s.licons == [4, 4]), "{}", report.text());

    // the two cuts of a 1.41 um head
    wide.rows[0][1].extra = [-2, 0];
    let report = judge_against("wide_short", &wide, &described("2.85"));
    assert!(fails_with(&report, "has 2 licons on its bottom head at (4.775, -1.040) um, a full row across 2.850 um takes 4"), "{}", report.text());
    assert_eq!(report.failures.len(), 1, "{}", report.text());
}

#[test]
fn the_worst_width_is_found_in_either_order() {
    let mut first = Drawing::default();
    first.rows[0][1].width = WIDTH + 5;
    first.rows[0][2].width = WIDTH + 10;
    let report = judge("worst_a", &first);
    assert_eq!(report.worst_width.0, 10);
    assert!(report.worst_width.1.contains("(4.530, 5.060) um"), "{}", report.text());

    let mut second = Drawing::default();
    second.rows[0][1].width = WIDTH + 10;
    second.rows[0][2].width = WIDTH + 5;
    let report = judge("worst_b", &second);
    assert_eq!(report.worst_width.0, 10);
    assert!(report.worst_width.1.contains("(2.620, 5.060) um"), "{}", report.text());
}

#[test]
fn the_length_is_the_marker_over_the_poly_as_calculated() {
    // the marker of RA starts 30 nm above the bottom contacts: the body is
    // 10.12 - 0.03 = 10.09 um long and still 1.41 um wide, and its bottom
    // head is the poly below the marker, 2.08 + 0.03 = 2.11 um of it
    let report = judge("hand", &with(0, 1, Seg { trim: (30, 0), ..seg("B", "A") }));
    let ra = report.segments.iter().find(|s| s.nets[1].as_deref() == Some("A")).unwrap();
    assert_eq!((ra.width, ra.length), (1410, 10_090));
    assert_eq!(ra.body, Rect::new(PITCH, 30, PITCH + WIDTH, LENGTH));
    assert_eq!(report.worst_length.0, 30);
    assert!(fails_with(&report, "is 10.090 um long, the description gives 10.120 um"), "{}", report.text());
}

#[test]
fn a_row_without_its_end_dummy_fails() {
    // the first segment of row 2 carries a resistor of its own
    let mut d = Drawing::default();
    d.rows[1] = vec![seg("F", "E"), dummy()];
    let report = judge("no_first", &d);
    assert!(
        fails_with(&report, "the first segment of row 2, at (0.705, 25.060) um, is not a dummy: its heads are on F and E, not both on VSS"),
        "{}",
        report.text()
    );
    assert!(!fails_with(&report, "the last segment"), "{}", report.text());

    let mut d = Drawing::default();
    d.rows[0].pop();
    let report = judge("no_last", &d);
    assert!(fails_with(&report, "the last segment of row 1, at (6.435, 5.060) um, is not a dummy"), "{}", report.text());
    assert!(!fails_with(&report, "the first segment"), "{}", report.text());
}

#[test]
fn a_dummy_with_one_head_off_the_substrate_fails() {
    let report = judge("live_dummy", &with(0, 4, seg("VSS", "X")));
    assert!(fails_with(&report, "the last segment of row 1, at (8.345, 5.060) um, is not a dummy: its heads are on VSS and X"), "{}", report.text());
    // the live end segment joins no described resistor either
    assert!(fails_with(&report, "1 segments from VSS to X"), "{}", report.text());

    let both = judge("dead_dummy", &with(0, 4, dummy()));
    assert!(both.passed(), "{}", both.text());
}

#[test]
fn segment_counts_and_nets_against_the_description() {
    // RB joined at its top instead of its bottom leaves D on a joint and C and D apart
    let mut d = Drawing::default();
    d.rows[0][2] = seg("C", "#1");
    d.rows[0][3] = seg("D", "#1");
    assert!(judge("turned", &d).passed());

    // RB cut to one segment
    let mut d = Drawing::default();
    d.rows[0][2] = seg("D", "C");
    d.rows[0][3] = dummy();
    let report = judge("short", &d);
    assert!(fails_with(&report, "resistor RB has 1 segments in series from C to D, the description gives 2"), "{}", report.text());

    // RA ends on C, the net of another resistor
    let report = judge("wrong_net", &with(0, 1, seg("B", "E")));
    assert!(fails_with(&report, "resistor RA: no segments from A to B"), "{}", report.text());
    assert!(fails_with(&report, "1 segments from B to E"), "{}", report.text());
}

#[test]
fn parallel_segments_count_one_by_one() {
    let text = "cell = \"res\"\nprimitive = \"res_array\"\nw_um = 1.41\nl_um = 10.12\nsubstrate = \"VSS\"\nground = \"VSS\"\nrows = [\"RA RB\", \"RC\"]\n\
        [[resistor]]\nname = \"RA\"\na = \"A\"\nb = \"B\"\n\
        [[resistor]]\nname = \"RB\"\na = \"C\"\nb = \"D\"\nsegments = 2\nconnect = \"parallel\"\n\
        [[resistor]]\nname = \"RC\"\na = \"E\"\nb = \"F\"\n";
    let Description::ResArray(parallel) = parse(text, "test").unwrap() else { panic!("a resistor array") };
    let mut d = Drawing::default();
    d.rows[0][2] = seg("D", "C");
    d.rows[0][3] = seg("D", "C");
    let report = judge_against("parallel", &d, &parallel);
    assert!(report.passed(), "{}", report.text());
    // the series drawing has no single segment from C to D
    let report = judge_against("parallel_as_series", &Drawing::default(), &parallel);
    assert!(fails_with(&report, "resistor RB: no segments from C to D"), "{}", report.text());
}

#[test]
fn a_segment_out_of_urpm_fails() {
    let report = judge("no_urpm", &Drawing { no_urpm: true, ..Default::default() });
    assert_eq!(report.failures.iter().filter(|f| f.ends_with("is not all under urpm")).count(), 8, "{}", report.text());
}

#[test]
fn segments_in_an_nwell_fail() {
    let report = judge("well", &Drawing { well: true, ..Default::default() });
    let in_well: Vec<&String> = report.failures.iter().filter(|f| f.contains("lies in n-well")).collect();
    assert_eq!(in_well.len(), 3, "{}", report.text());
    assert!(in_well[0].contains("its third terminal is the well and not VSS"), "{}", report.text());
}

#[test]
fn a_missing_ring_fails() {
    let report = judge("no_ring", &Drawing { ring: false, ..Default::default() });
    assert!(fails_with(&report, "substrate ring on VSS has no tap on its net"), "{}", report.text());
}

#[test]
fn missing_empty_and_garbled_layouts_cannot_be_judged() {
    let dir = std::env::temp_dir().join(format!("tumbl-res-bad-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let array = description();
    assert!(check_res_gds(&dir.join("absent.gds"), &array).is_err());

    let empty = dir.join("empty.gds");
    std::fs::write(&empty, b"").unwrap();
    assert!(check_res_gds(&empty, &array).unwrap_err().contains("empty"));

    let source = draw("garble_source", &Drawing::default());
    let mut bytes = std::fs::read(&source).unwrap();
    std::fs::remove_file(&source).ok();
    bytes.truncate(bytes.len() / 2);
    let garbled = dir.join("garbled.gds");
    std::fs::write(&garbled, &bytes).unwrap();
    assert!(check_res_gds(&garbled, &array).is_err());

    // without the resistor marker each segment is one piece of poly under two labels
    let mut lib = GdsLibrary::from_bytes(std::fs::read(draw("no_marker", &Drawing::default())).unwrap()).unwrap();
    std::fs::remove_file(scratch("no_marker")).ok();
    for s in &mut lib.structs {
        s.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == Layer::PolyRes.gds()));
    }
    let bare = dir.join("bare.gds");
    lib.save(&bare).unwrap();
    assert!(check_res_gds(&bare, &array).unwrap_err().contains("name one piece of metal"));

    // a layer that the kit does not have
    let mut lib = GdsLibrary::from_bytes(std::fs::read(draw("alien", &Drawing::default())).unwrap()).unwrap();
    std::fs::remove_file(scratch("alien")).ok();
    let xy = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)].iter().map(|(x, y)| gds21::GdsPoint::new(*x, *y)).collect();
    lib.structs[0].elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: 250, datatype: 0, xy, ..Default::default() }));
    let alien = dir.join("alien.gds");
    lib.save(&alien).unwrap();
    assert!(check_res_gds(&alien, &array).unwrap_err().contains("250/0 is not a layer of the kit"));
    std::fs::remove_dir_all(&dir).ok();
}

/// The series resistor cell as the generator writes it.
fn generated() -> (ResArray, GdsLibrary) {
    let Description::ResArray(array) = load(Path::new("cells/dac_series_res.toml")).unwrap() else { panic!("a resistor array") };
    let views = tumbl::generate(Path::new("cells/dac_series_res.toml")).unwrap();
    (array, GdsLibrary::from_bytes(views.gds).unwrap())
}

fn judge_library(name: &str, lib: &GdsLibrary, array: &ResArray) -> ResReport {
    let path = scratch(name);
    lib.save(&path).unwrap();
    let report = check_res_gds(&path, array).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

fn rect_of(b: &GdsBoundary) -> Rect {
    Rect::new(b.xy[0].x as i64, b.xy[0].y as i64, b.xy[2].x as i64, b.xy[2].y as i64)
}

/// The shapes on `layer` of the top cell.
fn shapes_on(lib: &GdsLibrary, layer: Layer) -> Vec<Rect> {
    lib.structs[0]
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer.gds() => Some(rect_of(b)),
            _ => None,
        })
        .collect()
}

/// Drops the shapes on `layer` that `which` picks.
fn drop_shapes(lib: &mut GdsLibrary, layer: Layer, which: impl Fn(&Rect) -> bool) -> usize {
    let mut dropped = 0;
    for s in &mut lib.structs {
        let before = s.elems.len();
        s.elems.retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer.gds() && which(&rect_of(b))));
        dropped += before - s.elems.len();
    }
    dropped
}

#[test]
fn the_series_resistor_cell_passes() {
    let (array, lib) = generated();
    let report = judge_library("series_res", &lib, &array);
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.segments.len(), 104);
    assert_eq!(report.dummies, 4);
    assert_eq!(report.resistors.len(), 30);
    assert!(report.resistors.iter().all(|r| r.found == Some(r.want)));
    assert!(report.segments.iter().all(|s| s.licons == [2, 2]), "{}", report.text());
    assert_eq!(report.full_heads, 208);
}

#[test]
fn a_divider_head_one_licon_short_fails() {
    // the first cut of the VDD head of RDH, whose nets stay as they were
    let (array, mut lib) = generated();
    let clean = judge_library("divider_clean", &lib, &array);
    let top = clean.segments.iter().find(|s| s.nets[1].as_deref() == Some("VDD")).expect("a divider segment on VDD");
    let head = Rect::new(top.body.x0, top.body.y1, top.body.x1, top.body.y1 + HEAD);
    let licons: Vec<Rect> = shapes_on(&lib, Layer::Licon).into_iter().filter(|r| r.overlaps(&head)).collect();
    assert_eq!(licons.len(), 2);
    assert_eq!(drop_shapes(&mut lib, Layer::Licon, |r| *r == licons[0]), 1);

    let report = judge_library("divider_short", &lib, &array);
    let message = "segment at (31.590, 16.675) um has 1 licon on its top head at (31.590, 22.775) um, a full row across 1.410 um takes 2";
    assert!(fails_with(&report, message), "{}", report.text());
    assert_eq!(report.failures.len(), 1, "{}", report.text());
    assert_eq!(report.full_heads, 207);

    // the same cut shortened to 0.4 um keeps the count and fails on its size
    let (_, mut lib) = generated();
    assert_eq!(drop_shapes(&mut lib, Layer::Licon, |r| *r == licons[0]), 1);
    let short = Rect::new(licons[0].x0, licons[0].y0, licons[0].x1, licons[0].y0 + 400);
    let (layer, datatype) = Layer::Licon.gds();
    let corners = [(short.x0, short.y0), (short.x1, short.y0), (short.x1, short.y1), (short.x0, short.y1), (short.x0, short.y0)];
    let xy = corners.iter().map(|(x, y)| gds21::GdsPoint::new(*x as i32, *y as i32)).collect();
    lib.structs[0].elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    let report = judge_library("divider_short_cut", &lib, &array);
    assert!(fails_with(&report, "has a licon of 0.190 x 0.400 um on its top head"), "{}", report.text());
    assert_eq!(report.full_heads, 208);
}

#[test]
fn a_dummy_cut_from_the_ring_fails() {
    // the li1 ties of the end dummies run from the ring into the first and last heads
    let (array, mut lib) = generated();
    let ties = drop_shapes(&mut lib, Layer::Li1, |r| r.x0 < 2000 && r.height() == 2160 && r.width() > 2000);
    assert_eq!(ties, 4);
    let report = judge_library("loose_dummy", &lib, &array);
    assert_eq!(report.failures.iter().filter(|f| f.contains("is not a dummy")).count(), 2, "{}", report.text());
    assert!(fails_with(&report, "the first segment of row 1"), "{}", report.text());
    assert!(fails_with(&report, "the first segment of row 2"), "{}", report.text());
}

#[test]
fn a_unit_resistor_off_its_rail_fails() {
    // the via that joins the riser of one unit's bottom head to its rail
    let (array, mut lib) = generated();
    let vias = shapes_on(&lib, Layer::Via);
    let lowest = vias.iter().map(|v| v.y0).min().unwrap();
    let first = *vias.iter().filter(|v| v.y0 == lowest).min_by_key(|v| v.x0).unwrap();
    assert_eq!(drop_shapes(&mut lib, Layer::Via, |r| *r == first), 1);
    let report = judge_library("off_rail", &lib, &array);
    assert!(!report.passed(), "{}", report.text());
    assert!(report.failures.iter().any(|f| f.starts_with("resistor RSP") && f.contains("no segments")), "{}", report.text());
}

#[test]
fn the_command_exits_by_the_result() {
    let run = |description: &str, layout: &Path| {
        Command::new(env!("CARGO_BIN_EXE_tumbl")).args(["check", description]).arg(layout).output().unwrap().status.code()
    };
    let (array, lib) = generated();
    let good = scratch("cli_good");
    lib.save(&good).unwrap();
    assert_eq!(run("cells/dac_series_res.toml", &good), Some(0));
    assert_eq!(run("tests/cases/res_wider.toml", &good), Some(1));
    assert_eq!(run("cells/dac_series_res.toml", &scratch("cli_absent")), Some(2));
    std::fs::remove_file(&good).ok();
    assert!(array.validate().is_ok());
}
