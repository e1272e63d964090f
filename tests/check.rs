use std::path::PathBuf;

use tumbl::check::{check_gds, ArrayReport, ArraySpec};
use tumbl::desc::{parse, Description};
use tumbl::geom::Rect;
use tumbl::layout::{Cell, Library};
use tumbl::tech::Layer;

const PLATE: i64 = 4000;
const PITCH: i64 = 7000;

const GROUPS: &str = r#"
[[group]]
token = "A"
top = "TA"
bottom = "BA"
side = "left"
mirror = "B"

[[group]]
token = "B"
top = "TB"
bottom = "BB"
side = "right"
mirror = "A"
"#;

const INDEXED: &str = r#"
[[group]]
token = "P"
indexed = true
top = "TP"
bottom = "BP"
side = "left"
mirror = "N"

[[group]]
token = "N"
indexed = true
top = "TN"
bottom = "BN"
side = "right"
mirror = "P"
"#;

fn spec(pattern: &[&str], groups: &str) -> ArraySpec {
    let rows: Vec<String> = pattern.iter().map(|r| format!("\"{r}\"")).collect();
    let text = format!(
        "cell = \"t\"\nprimitive = \"mim_array\"\npattern = [{}]\n[unit]\nplate_um = 4.0\npitch_um = 7.0\n[dummy]\nnet = \"VSS\"\n{groups}",
        rows.join(", ")
    );
    let Description::MimArray(d) = parse(&text, "test").unwrap() else { panic!("a MiM array") };
    ArraySpec::from_description(&d).unwrap()
}

/// Token "A" sits on TA and BA, token "P3" on TP and BP3.
#[derive(Default)]
struct Drawing<'a> {
    pattern: &'a [&'a str],
    group_shift: &'a [(&'a str, i64)],
    unit_shift: &'a [(usize, usize, i64)],
    ring: Option<(usize, usize, &'a str, &'a str)>,
    missing: Option<(usize, usize)>,
    no_via: Option<(usize, usize)>,
    small: Option<(usize, usize)>,
    contact_apart: bool,
}

fn draw(name: &str, d: &Drawing) -> PathBuf {
    let rows = d.pattern.len() + 2;
    let cols = d.pattern[0].split_whitespace().count() + 2;
    let mut top = Cell::new(name);
    for row in 0..rows {
        for col in 0..cols {
            if d.missing == Some((col, row)) {
                continue;
            }
            let ring = row == 0 || col == 0 || row == rows - 1 || col == cols - 1;
            let (token, top_net, bottom_net) = if ring {
                match d.ring {
                    Some((c, r, t, b)) if (c, r) == (col, row) => (String::new(), t.to_string(), b.to_string()),
                    _ => (String::new(), "VSS".to_string(), "VSS".to_string()),
                }
            } else {
                let token = d.pattern[rows - 2 - row].split_whitespace().nth(col - 1).unwrap().to_string();
                let letters: String = token.chars().filter(|c| c.is_ascii_alphabetic()).collect();
                if token == "VSS" {
                    (token, "VSS".to_string(), "VSS".to_string())
                } else {
                    (token.clone(), format!("T{letters}"), format!("B{token}"))
                }
            };
            let letters: String = token.chars().filter(|c| c.is_ascii_alphabetic()).collect();
            let mut dx = d.group_shift.iter().find(|(t, _)| *t == letters).map_or(0, |(_, v)| *v);
            dx += d.unit_shift.iter().find(|(c, r, _)| (*c, *r) == (col, row)).map_or(0, |(_, _, v)| *v);
            let (x, y) = (col as i64 * PITCH + dx, row as i64 * PITCH);
            let side = if d.small == Some((col, row)) { PLATE - 10 } else { PLATE };
            let capm = Rect::centered(x, y, side, side);
            top.add(Layer::Capm, capm);
            top.add_pin(&bottom_net, Layer::Met3, capm.grow(140));
            top.add_pin(&top_net, Layer::Met4, capm);
            if d.no_via == Some((col, row)) {
                continue;
            }
            if d.contact_apart {
                top.place("contact", x, y);
            } else {
                top.add(Layer::Via3, Rect::centered(x, y, 200, 200));
            }
        }
    }
    let mut cells = vec![top];
    if d.contact_apart {
        let mut contact = Cell::new("contact");
        contact.add(Layer::Via3, Rect::centered(0, 0, 200, 200));
        cells.insert(0, contact);
    }
    let bytes = tumbl::io::gds::to_bytes(&Library { cells }).unwrap();
    let path = std::env::temp_dir().join(format!("tumbl-check-{}-{name}.gds", std::process::id()));
    std::fs::write(&path, bytes).unwrap();
    path
}

fn judge_against(name: &str, d: &Drawing, spec: &ArraySpec) -> ArrayReport {
    let path = draw(name, d);
    let report = check_gds(&path, spec).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

fn judge(name: &str, d: &Drawing) -> ArrayReport {
    judge_against(name, d, &spec(d.pattern, GROUPS))
}

fn fails_with(report: &ArrayReport, words: &str) -> bool {
    report.failures.iter().any(|f| f.contains(words))
}

// A and B on point-symmetric places, each group's centroid at the centre
const BALANCED: &[&str] = &["A B B A", "B A A B"];

fn shifted<'a>(group_shift: &'a [(&'a str, i64)]) -> Drawing<'a> {
    Drawing { pattern: BALANCED, group_shift, ..Default::default() }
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
    assert_eq!(report.groups[0].offset(), 6.0);
    assert!(fails_with(&report, "of group A exceeds"), "{}", report.text());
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

// A at (1, 2) and (3, 1) move in opposite directions: both group centroids
// stay at the centre while the pairs of those units move by half the shift
fn pair_shift(name: &str, first: i64, second: i64) -> ArrayReport {
    judge(name, &Drawing { pattern: BALANCED, unit_shift: &[(1, 2, first), (3, 1, second)], ..Default::default() })
}

#[test]
fn pair_six_nm_off_fails_with_groups_centred() {
    let report = pair_shift("pair_six", 12, -12);
    assert_eq!((report.groups[0].offset(), report.groups[1].offset()), (0.0, 0.0));
    assert_eq!(report.worst_pair.0, 6.0);
    assert!(fails_with(&report, "of pair A at"), "{}", report.text());
}

#[test]
fn pair_four_nm_off_passes() {
    let report = pair_shift("pair_four", 8, -8);
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.worst_pair.0, 4.0);
}

#[test]
fn worst_pair_found_in_either_order() {
    let first = pair_shift("pair_order_a", 8, -6);
    assert_eq!(first.worst_pair.0, 4.0);
    assert!(first.worst_pair.1.contains(", 14.000)"), "{}", first.text());
    let second = pair_shift("pair_order_b", 6, -8);
    assert_eq!(second.worst_pair.0, 4.0);
    assert!(second.worst_pair.1.contains(", 7.000)"), "{}", second.text());
}

#[test]
fn two_by_two_centroid_matches_hand_calculation() {
    // ring of 4 x 4 at 7 um pitch: centre row coordinate 1.5 pitches; group A
    // on inner row 2, so its centroid sits 0.5 pitch = 3500 nm above the centre,
    // B as far below, and each A unit faces a B unit through the centre
    let report = judge("hand", &Drawing { pattern: &["A A", "B B"], ..Default::default() });
    assert_eq!(report.center, (1.5 * PITCH as f64, 1.5 * PITCH as f64));
    assert_eq!((report.groups[0].dx, report.groups[0].dy), (0.0, 3500.0));
    assert_eq!((report.groups[1].dx, report.groups[1].dy), (0.0, -3500.0));
    assert_eq!(report.worst_pair.0, 0.0);
    assert!(!report.passed());
}

#[test]
fn ring_position_without_dummy_fails() {
    let active = judge("ring", &Drawing { pattern: BALANCED, ring: Some((0, 1, "TA", "BA")), ..Default::default() });
    assert!(fails_with(&active, "ring position (0, 1)"), "{}", active.text());

    let half = judge("ring_half", &Drawing { pattern: BALANCED, ring: Some((5, 2, "VSS", "BA")), ..Default::default() });
    assert!(fails_with(&half, "ring position (5, 2)"), "{}", half.text());

    let empty = judge("ring_empty", &Drawing { pattern: BALANCED, missing: Some((2, 0)), ..Default::default() });
    assert!(fails_with(&empty, "grid position (2, 0) holds 0 units"), "{}", empty.text());
}

#[test]
fn open_top_plate_fails() {
    let report = judge("open", &Drawing { pattern: BALANCED, no_via: Some((2, 1)), ..Default::default() });
    assert!(fails_with(&report, "belongs to no group"), "{}", report.text());
}

#[test]
fn undersized_unit_fails() {
    let report = judge("small", &Drawing { pattern: BALANCED, small: Some((0, 0)), ..Default::default() });
    assert!(fails_with(&report, "is 3.990 x 3.990 um"), "{}", report.text());
}

#[test]
fn placement_against_the_pattern() {
    // P0/N0 and P1/N1 stay point-symmetric when both pairs trade places, so
    // only the comparison with the pattern sees it
    let pattern: &[&str] = &["P0 A A P1", "N1 B B N0"];
    let swapped: &[&str] = &["P1 A A P0", "N0 B B N1"];
    let expected = spec(pattern, &format!("{GROUPS}{INDEXED}"));
    let clean = judge_against("pattern_clean", &Drawing { pattern, ..Default::default() }, &expected);
    assert!(!fails_with(&clean, "the pattern gives"), "{}", clean.text());
    let moved = judge_against("pattern_swapped", &Drawing { pattern: swapped, ..Default::default() }, &expected);
    assert!(fails_with(&moved, "position (1, 2) holds P1, the pattern gives P0"), "{}", moved.text());
    assert_eq!(moved.worst_pair.0, clean.worst_pair.0);

    let inner = &["A B VSS A", "B A A B"];
    let dummy = judge_against(
        "pattern_dummy",
        &Drawing { pattern: inner, ..Default::default() },
        &spec(BALANCED, GROUPS),
    );
    assert!(fails_with(&dummy, "position (3, 2) holds a dummy on VSS, the pattern gives B"), "{}", dummy.text());
}

#[test]
fn swapped_dac_units_fail_the_pair_centroid() {
    // via3 over capm joins the top plate alone, so every unit keeps its own
    // bottom net and P0 and P1 can be told apart; the group centroids stay put
    let pattern: &[&str] = &["P0 A A P1", "N1 B B N0"];
    let swapped: &[&str] = &["P1 A A P0", "N1 B B N0"];
    let expected = spec(pattern, &format!("{GROUPS}{INDEXED}"));
    let clean = judge_against("swap_clean", &Drawing { pattern, ..Default::default() }, &expected);
    let moved = judge_against("swap_p", &Drawing { pattern: swapped, ..Default::default() }, &expected);
    assert_eq!(moved.groups, clean.groups);
    assert!(!fails_with(&clean, "of pair P0/N0"), "{}", clean.text());
    assert!(fails_with(&moved, "of pair P0/N0 exceeds"), "{}", moved.text());
    assert!(fails_with(&moved, "of pair P1/N1 exceeds"), "{}", moved.text());
}

/// The check refuses a balanced drawing in which two labelled nets are joined.
fn assert_shorted(path: &std::path::Path) {
    let error = check_gds(path, &spec(BALANCED, GROUPS)).unwrap_err();
    std::fs::remove_file(path).ok();
    assert!(error.contains("name one piece of metal"), "{error}");
}

#[test]
fn a_contact_in_a_cell_apart_from_its_capm_fails() {
    // Magic then takes the cuts as plain via3, which join each bottom plate to its top net
    let path = draw("apart", &Drawing { pattern: BALANCED, contact_apart: true, ..Default::default() });
    assert_shorted(&path);
}

#[test]
fn a_pin_rectangle_that_joins_two_plates_fails() {
    // met3 pin purpose (70/16) alone, between the bottom plates of A at (1, 2) and B at (2, 2)
    let path = draw("pin_bridge", &shifted(&[]));
    let mut lib = gds21::GdsLibrary::load(&path).unwrap();
    let (x0, x1, y) = (PITCH + PLATE / 2, 2 * PITCH - PLATE / 2, 2 * PITCH);
    let corners = [(x0, y - 100), (x1, y - 100), (x1, y + 100), (x0, y + 100), (x0, y - 100)];
    let top = lib.structs.iter_mut().find(|s| s.name == "pin_bridge").unwrap();
    top.elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
        layer: 70,
        datatype: 16,
        xy: corners.iter().map(|(x, y)| gds21::GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    }));
    lib.save(&path).unwrap();
    assert_shorted(&path);
}

#[test]
fn missing_empty_and_garbled_layouts_fail() {
    let dir = std::env::temp_dir().join(format!("tumbl-check-bad-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let spec = spec(BALANCED, GROUPS);
    assert!(check_gds(&dir.join("absent.gds"), &spec).is_err());

    let empty = dir.join("empty.gds");
    std::fs::write(&empty, b"").unwrap();
    assert!(check_gds(&empty, &spec).unwrap_err().contains("empty"));

    let garbled = dir.join("garbled.gds");
    let mut bytes = std::fs::read(draw("garble_source", &shifted(&[]))).unwrap();
    bytes.truncate(bytes.len() / 2);
    std::fs::write(&garbled, &bytes).unwrap();
    assert!(check_gds(&garbled, &spec).is_err());

    // a layer that the kit does not have is refused, not passed over
    let mut lib = gds21::GdsLibrary::new("odd");
    let mut cell = gds21::GdsStruct::new("odd");
    let corners = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)].map(|(x, y)| gds21::GdsPoint::new(x, y));
    cell.elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
        layer: 200,
        datatype: 0,
        xy: corners.to_vec(),
        ..Default::default()
    }));
    lib.structs.push(cell);
    let odd = dir.join("odd.gds");
    lib.save(&odd).unwrap();
    assert!(check_gds(&odd, &spec).unwrap_err().contains("GDS layer 200/0 is not a layer of the kit"));

    let text = dir.join("text.gds");
    std::fs::write(&text, b"cell = \"not a layout\"\n").unwrap();
    assert!(check_gds(&text, &spec).is_err());
    std::fs::remove_dir_all(&dir).ok();
}

/// The VCMI decap as the generator writes it, with its description.
fn decap() -> (ArraySpec, gds21::GdsLibrary) {
    let Description::MimArray(array) = tumbl::desc::load("cells/dac_vcmi_decap.toml".as_ref()).unwrap() else {
        panic!("a MiM array")
    };
    let views = tumbl::generate("cells/dac_vcmi_decap.toml".as_ref()).unwrap();
    (ArraySpec::from_description(&array).unwrap(), gds21::GdsLibrary::from_bytes(views.gds).unwrap())
}

fn judge_decap(name: &str, lib: &gds21::GdsLibrary, spec: &ArraySpec) -> ArrayReport {
    let path = std::env::temp_dir().join(format!("tumbl-check-{}-{name}.gds", std::process::id()));
    lib.save(&path).unwrap();
    let report = check_gds(&path, spec).unwrap();
    std::fs::remove_file(&path).ok();
    report
}

#[test]
fn a_group_that_mirrors_itself_passes_as_a_decap() {
    let (spec, lib) = decap();
    let report = judge_decap("decap", &lib, &spec);
    assert!(report.passed(), "{}", report.text());
    assert_eq!(report.groups.len(), 1);
    assert_eq!(report.groups[0].units, 8);
    assert_eq!(report.pairs, 8);
    assert_eq!(report.ring, 16);
}

#[test]
fn a_decap_spine_cut_from_the_ring_leaves_its_bottom_plates_unnamed() {
    // the met3 bars that join the bottom spine on VSS to the ring's corner units
    let (spec, mut lib) = decap();
    let (layer, datatype) = Layer::Met3.gds();
    let mut dropped = 0;
    for s in &mut lib.structs {
        let before = s.elems.len();
        s.elems.retain(|e| {
            !matches!(e, gds21::GdsElement::GdsBoundary(b)
                if (b.layer, b.datatype) == (layer, datatype) && b.xy[0].x < 10_000 && b.xy[2].y - b.xy[0].y == 2000)
        });
        dropped += before - s.elems.len();
    }
    assert_eq!(dropped, 2);
    let report = judge_decap("decap_loose", &lib, &spec);
    assert_eq!(report.failures.iter().filter(|f| f.contains("on VCMI/unnamed belongs to no group")).count(), 8, "{}", report.text());
}
