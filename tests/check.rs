use std::path::PathBuf;

use tumbl::check::{check_gds, ArrayReport, ArraySpec, GroupSpec};
use tumbl::geom::Rect;
use tumbl::layout::{Cell, Library};
use tumbl::tech::Layer;

const PLATE: i64 = 4000;
const PITCH: i64 = 7000;

fn spec() -> ArraySpec {
    let group = |token: &str, mirror| GroupSpec {
        token: token.into(),
        top: format!("T{token}"),
        bottom: format!("B{token}"),
        indexed: false,
        mirror,
    };
    ArraySpec { groups: vec![group("A", 1), group("B", 0)], dummy: "VSS".into() }
}

/// An array drawn flat: plates labelled with their nets, the top plate reached
/// through one via3. `pattern` lists the inner rows, top first; `shift` moves
/// every unit of a group right by that many nm; `no_via` leaves one unit's top open.
struct Drawing<'a> {
    pattern: &'a [&'a str],
    shift: &'a [(&'a str, i64)],
    ring: Option<(usize, usize, &'a str)>,
    no_via: Option<(usize, usize)>,
}

fn draw(name: &str, d: &Drawing) -> PathBuf {
    let rows = d.pattern.len() + 2;
    let cols = d.pattern[0].split_whitespace().count() + 2;
    let mut top = Cell::new(name);
    for row in 0..rows {
        for col in 0..cols {
            let ring = row == 0 || col == 0 || row == rows - 1 || col == cols - 1;
            let token = if ring {
                match d.ring {
                    Some((c, r, t)) if (c, r) == (col, row) => t.to_string(),
                    _ => "VSS".to_string(),
                }
            } else {
                d.pattern[rows - 2 - row].split_whitespace().nth(col - 1).unwrap().to_string()
            };
            let (top_net, bottom_net) =
                if token == "VSS" { ("VSS".to_string(), "VSS".to_string()) } else { (format!("T{token}"), format!("B{token}")) };
            let dx = d.shift.iter().find(|(t, _)| *t == token).map_or(0, |(_, v)| *v);
            let x = col as i64 * PITCH + dx;
            let y = row as i64 * PITCH;
            let capm = Rect::centered(x, y, PLATE, PLATE);
            top.add(Layer::Capm, capm);
            top.add_pin(&bottom_net, Layer::Met3, capm.grow(140));
            top.add_pin(&top_net, Layer::Met4, capm);
            if d.no_via != Some((col, row)) {
                top.add(Layer::Via3, Rect::centered(x, y, 200, 200));
            }
        }
    }
    let bytes = tumbl::gds::to_bytes(&Library { cells: vec![top] }).unwrap();
    let path = std::env::temp_dir().join(format!("tumbl-check-{}-{name}.gds", std::process::id()));
    std::fs::write(&path, bytes).unwrap();
    path
}

fn judge(name: &str, d: &Drawing) -> ArrayReport {
    let path = draw(name, d);
    let report = check_gds(&path, &spec()).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

// A and B on point-symmetric places, each group's centroid at the centre
const BALANCED: &[&str] = &["A B B A", "B A A B"];

fn shifted<'a>(shift: &'a [(&'a str, i64)]) -> Drawing<'a> {
    Drawing { pattern: BALANCED, shift, ring: None, no_via: None }
}

#[test]
fn balanced_pattern_passes() {
    let report = judge("balanced", &shifted(&[]));
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.worst.0, 0.0);
}

#[test]
fn group_six_nm_off_fails() {
    let report = judge("six", &shifted(&[("A", 6)]));
    assert!(!report.passed());
    assert_eq!(report.groups[0].offset(), 6.0);
    assert!(report.failures.iter().any(|f| f.contains("group A") && f.contains("exceeds")), "{}", report.text());
}

#[test]
fn group_four_nm_off_passes() {
    let report = judge("four", &shifted(&[("A", 4)]));
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.worst.0, 4.0);
}

#[test]
fn worst_offset_found_in_either_group() {
    let first = judge("worst_a", &shifted(&[("A", 4), ("B", 3)]));
    assert_eq!(first.worst, (4.0, "group A".to_string()));
    let second = judge("worst_b", &shifted(&[("A", 3), ("B", 4)]));
    assert_eq!(second.worst, (4.0, "group B".to_string()));

    let failing_a = judge("fail_a", &shifted(&[("A", 8), ("B", 6)]));
    assert_eq!(failing_a.worst, (8.0, "group A".to_string()));
    let failing_b = judge("fail_b", &shifted(&[("A", 6), ("B", 8)]));
    assert_eq!(failing_b.worst, (8.0, "group B".to_string()));
}

#[test]
fn two_by_two_centroid_matches_hand_calculation() {
    // ring of 4 x 4 at 7 um pitch: centre row coordinate 1.5 pitches; group A
    // on inner row 2, so its centroid sits 0.5 pitch = 3500 nm above the centre,
    // B as far below, and each A unit faces a B unit through the centre
    let report = judge("hand", &Drawing { pattern: &["A A", "B B"], shift: &[], ring: None, no_via: None });
    assert_eq!(report.center, (1.5 * PITCH as f64, 1.5 * PITCH as f64));
    assert_eq!((report.groups[0].dx, report.groups[0].dy), (0.0, 3500.0));
    assert_eq!((report.groups[1].dx, report.groups[1].dy), (0.0, -3500.0));
    assert_eq!(report.worst_pair.0, 0.0);
    assert!(!report.passed());
}

#[test]
fn ring_position_without_dummy_fails() {
    let report = judge("ring", &Drawing { pattern: BALANCED, shift: &[], ring: Some((0, 1, "A")), no_via: None });
    assert!(report.failures.iter().any(|f| f.contains("ring position (0, 1)")), "{}", report.text());
}

#[test]
fn open_top_plate_fails() {
    let report = judge("open", &Drawing { pattern: BALANCED, shift: &[], ring: None, no_via: Some((2, 1)) });
    assert!(report.failures.iter().any(|f| f.contains("belongs to no group")), "{}", report.text());
}

#[test]
fn missing_empty_and_garbled_layouts_fail() {
    let dir = std::env::temp_dir().join(format!("tumbl-check-bad-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    assert!(check_gds(&dir.join("absent.gds"), &spec()).is_err());

    let empty = dir.join("empty.gds");
    std::fs::write(&empty, b"").unwrap();
    assert!(check_gds(&empty, &spec()).unwrap_err().contains("empty"));

    let garbled = dir.join("garbled.gds");
    let mut bytes = std::fs::read(draw("garble_source", &shifted(&[]))).unwrap();
    bytes.truncate(bytes.len() / 2);
    std::fs::write(&garbled, &bytes).unwrap();
    assert!(check_gds(&garbled, &spec()).is_err());

    let text = dir.join("text.gds");
    std::fs::write(&text, b"cell = \"not a layout\"\n").unwrap();
    assert!(check_gds(&text, &spec()).is_err());
    std::fs::remove_dir_all(&dir).ok();
}
