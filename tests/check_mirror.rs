use std::path::PathBuf;

use tumbl::check::{check_mirror_gds, MirrorReport};
use tumbl::desc::{load, parse, Description, Leg, TrimMirror};
use tumbl::geom::Rect;
use tumbl::layout::{Cell, Library};
use tumbl::tech::Layer;

fn description(path: &str) -> TrimMirror {
    let Description::TrimMirror(d) = load(path.as_ref()).unwrap() else { panic!("a trim mirror") };
    d
}

fn with_units(units: &str) -> TrimMirror {
    let text = std::fs::read_to_string("cells/ota_trim_mirror.toml").unwrap();
    let start = text.find("units = \"\"\"").unwrap();
    let end = start + text[start..].find("\"\"\"\n\n").unwrap() + 4;
    let text = format!("{}units = \"\"\"\n{units}\n\"\"\"{}", &text[..start], &text[end..]);
    let Description::TrimMirror(d) = parse(&text, "test").unwrap() else { panic!("a trim mirror") };
    d
}

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("tumbl-mirror-{}-{name}.gds", std::process::id()))
}

/// The generated cell, changed by `edit`, written and judged.
fn judge(name: &str, d: &TrimMirror, edit: impl FnOnce(&mut Cell)) -> MirrorReport {
    let built = tumbl::prim::build(&Description::TrimMirror(d.clone())).unwrap();
    let mut top = built.library.top().clone();
    edit(&mut top);
    let path = scratch(name);
    std::fs::write(&path, tumbl::io::gds::to_bytes(&Library { cells: vec![top] }).unwrap()).unwrap();
    let report = check_mirror_gds(&path, d).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

/// Poly over diffusion, by row from the bottom and then from the left.
fn gate_polys(cell: &Cell) -> Vec<Vec<usize>> {
    let diffusion: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
    let mut rows: Vec<(i64, Vec<usize>)> = Vec::new();
    for (i, s) in cell.shapes.iter().enumerate() {
        let Some(under) = diffusion.iter().find(|d| s.layer == Layer::Poly && d.overlaps(&s.rect)) else { continue };
        match rows.iter_mut().find(|r| r.0 == under.y0) {
            Some(row) => row.1.push(i),
            None => rows.push((under.y0, vec![i])),
        }
    }
    rows.sort_by_key(|r| r.0);
    for row in &mut rows {
        row.1.sort_by_key(|i| cell.shapes[*i].rect.x0);
    }
    rows.into_iter().map(|r| r.1).collect()
}

/// Moves gate `gate` of row `row` along the row by `dx` nm.
fn shift(row: usize, gate: usize, dx: i64) -> impl Fn(&mut Cell) {
    move |cell: &mut Cell| {
        let i = gate_polys(cell)[row][gate];
        cell.shapes[i].rect = cell.shapes[i].rect.translate(dx, 0);
    }
}

fn fails_with(report: &MirrorReport, words: &str) -> bool {
    report.failures.iter().any(|f| f.contains(words))
}

fn offset(report: &MirrorReport, leg: Leg) -> f64 {
    report.legs.iter().find(|l| l.leg == leg).and_then(|l| l.offset).unwrap()
}

// the middle mirror row is row 1 from the bottom: its 1 leg unit is gate 8, its 2 leg units gates 6 and 10
const MIDDLE: usize = 1;
const ONE: usize = 8;
const TWO: usize = 6;

#[test]
fn the_cell_passes_with_every_leg_on_the_reference() {
    let report = judge("clean", &description("cells/ota_trim_mirror.toml"), |_| {});
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.rows.len(), 5);
    assert!(report.rows.iter().all(|r| r.dummies >= 2), "{}", report.text());
    let units: Vec<usize> = report.legs.iter().map(|l| l.units).collect();
    assert_eq!(units, [8, 16, 8, 4, 2, 1]);
    assert_eq!(report.worst.0, 0.0);
    assert_eq!(report.rings.len(), 5);
    assert!(report.rings.iter().all(|r| r.closed && r.contacted == 4), "{}", report.text());
}

#[test]
fn a_single_unit_five_nm_off_passes_and_ten_nm_fails() {
    let d = description("cells/ota_trim_mirror.toml");
    let inside = judge("five", &d, shift(MIDDLE, ONE, 5));
    assert!(inside.passed(), "{}", inside.text());
    assert_eq!(offset(&inside, Leg::Trim(0)), 5.0);
    let past = judge("ten", &d, shift(MIDDLE, ONE, 10));
    assert_eq!(offset(&past, Leg::Trim(0)), 10.0);
    assert!(fails_with(&past, "the centroid of the 1 leg (TRIM0) lies 10.0 nm from the reference's, which exceeds 5 nm"), "{}", past.text());
}

#[test]
fn two_of_sixteen_units_moved_by_80_nm_pass_and_by_85_nm_fail() {
    // gates 2 and 3 of the bottom row are units of the fixed leg: 80 / 16 = 5.0 nm and
    // 85 / 16 = 5.3 nm; no gate moves far enough to touch a contact
    let d = description("cells/ota_trim_mirror.toml");
    let both = |first: i64, second: i64| {
        move |cell: &mut Cell| {
            shift(0, 2, first)(cell);
            shift(0, 3, second)(cell);
        }
    };
    let inside = judge("eighty", &d, both(40, 40));
    assert!(inside.passed(), "{}", inside.text());
    assert_eq!(offset(&inside, Leg::Fixed), 5.0);
    let past = judge("eighty_five", &d, both(40, 45));
    assert_eq!(offset(&past, Leg::Fixed), 5.3125);
    assert!(fails_with(&past, "the centroid of the fixed leg lies 5.3 nm"), "{}", past.text());
}

#[test]
fn the_cascodes_of_a_leg_off_the_reference_cascodes_fail() {
    // the cascode row is row 3, and its middle gate is the one cascode of the 1 leg
    let d = description("cells/ota_trim_mirror.toml");
    let middle = |cell: &Cell| gate_polys(cell)[3].len() / 2;
    let inside = judge("cascode_five", &d, |cell: &mut Cell| {
        let gate = middle(cell);
        shift(3, gate, 5)(cell)
    });
    assert!(inside.passed(), "{}", inside.text());
    let past = judge("cascode_ten", &d, |cell: &mut Cell| {
        let gate = middle(cell);
        shift(3, gate, 10)(cell)
    });
    let leg = past.legs.iter().find(|l| l.leg == Leg::Trim(0)).unwrap();
    assert_eq!(leg.cascode_offset, Some(10.0));
    assert_eq!(leg.offset, Some(0.0));
    assert!(fails_with(&past, "the centroid of the cascodes of the 1 leg (TRIM0) lies 10.0 nm"), "{}", past.text());
}

#[test]
fn one_of_two_units_moved_moves_its_leg_by_half_as_much() {
    // two equal gates, one moved by 30 nm, put their centroid 30 / 2 = 15 nm off
    let report = judge("half", &description("cells/ota_trim_mirror.toml"), shift(MIDDLE, TWO, 30));
    assert_eq!(offset(&report, Leg::Trim(1)), 15.0);
    assert_eq!(offset(&report, Leg::Trim(0)), 0.0);
    assert!(fails_with(&report, "the 2 leg (TRIM1) lies 15.0 nm"), "{}", report.text());
}

#[test]
fn the_worst_leg_is_found_in_either_order() {
    let d = description("cells/ota_trim_mirror.toml");
    let both = |one: i64, two: i64| {
        move |cell: &mut Cell| {
            shift(MIDDLE, ONE, one)(cell);
            shift(MIDDLE, TWO, two)(cell);
        }
    };
    let first = judge("worst_two", &d, both(10, 30));
    assert_eq!(first.worst, (15.0, "the 2 leg (TRIM1)".to_string()), "{}", first.text());
    let second = judge("worst_one", &d, both(30, 20));
    assert_eq!(second.worst, (30.0, "the 1 leg (TRIM0)".to_string()), "{}", second.text());
}

#[test]
fn a_leg_short_of_one_unit_fails_its_count_and_its_centroid() {
    let d = with_units(
        "F F 8 8 F F R R F F 8 8 F F d\nR R 4 d d 2 d 1 d 2 d 4 4 R R\nd F F 8 8 F F R R F F 8 8 F F",
    );
    let report = judge("short", &d, |_| {});
    assert!(fails_with(&report, "the 4 leg (TRIM2) has 3 mirror units, not 4"), "{}", report.text());
    assert!(fails_with(&report, "the centroid of the 4 leg (TRIM2)"), "{}", report.text());
}

#[test]
fn a_row_without_its_end_dummy_fails() {
    // the tie of the last gate of the switch row, the top row, cut, so its gate is on no net
    let report = judge("no_dummy", &description("cells/ota_trim_mirror.toml"), |cell| {
        let rows = gate_polys(cell);
        let poly = cell.shapes[*rows[4].last().unwrap()].rect;
        cell.shapes.retain(|s| !(s.layer == Layer::Li1 && s.rect.overlaps(&poly)));
    });
    assert!(fails_with(&report, "belongs to no device"), "{}", report.text());
    assert!(fails_with(&report, "the last gate of the row at y"), "{}", report.text());
    assert!(fails_with(&report, "is not a dummy on VSS"), "{}", report.text());
}

#[test]
fn a_row_without_its_ring_fails() {
    // every tap of the cascode row's ring left out
    let report = judge("no_ring", &description("cells/ota_trim_mirror.toml"), |cell| {
        let rows = gate_polys(cell);
        let cascode_y = cell.shapes[rows[3][0]].rect.y0;
        let switch_y = cell.shapes[rows[4][0]].rect.y0;
        cell.shapes.retain(|s| !(s.layer == Layer::Tap && s.rect.y1 > cascode_y - 3000 && s.rect.y0 < switch_y - 3000));
    });
    assert!(fails_with(&report, "has no substrate ring on VSS around it"), "{}", report.text());
}

#[test]
fn a_missing_or_garbled_layout_cannot_be_judged() {
    let d = description("cells/ota_trim_mirror.toml");
    assert!(check_mirror_gds("tests/cases/no_such_file.gds".as_ref(), &d).is_err());
    let garbled = scratch("garbled");
    std::fs::write(&garbled, b"not a gds file").unwrap();
    assert!(check_mirror_gds(&garbled, &d).is_err());
    std::fs::remove_file(&garbled).ok();

    // a layout with no transistors at all
    let mut empty = Cell::new("empty");
    empty.add(Layer::Met1, Rect::new(0, 0, 1000, 1000));
    let path = scratch("empty");
    std::fs::write(&path, tumbl::io::gds::to_bytes(&Library { cells: vec![empty] }).unwrap()).unwrap();
    let error = check_mirror_gds(&path, &d).unwrap_err();
    std::fs::remove_file(&path).ok();
    assert!(error.contains("no gates"), "{error}");
}
