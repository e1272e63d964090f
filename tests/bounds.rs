use tumbl::desc::bounds::{FINGERS_MAX, MIM_AREA_MAX_UM2, MIM_SIDE_MAX, MIRROR_PLACES_MAX, RES_ROWS_MAX, SEGMENTS_MAX};
use tumbl::desc::parse;

fn cell(name: &str) -> String {
    std::fs::read_to_string(format!("cells/{name}.toml")).unwrap()
}

/// The committed description with one line replaced, parsed and validated.
fn edited(name: &str, old: &str, new: &str) -> Result<(), String> {
    let text = cell(name);
    assert_eq!(text.matches(old).count(), 1, "{name}: '{old}'");
    parse(&text.replace(old, new), name).map(|_| ())
}

fn past_bound(result: Result<(), String>, key: &str) {
    let error = result.expect_err("a value past its bound is refused");
    assert!(error.contains(&format!("{key}: ")) && error.contains("that a description may give"), "{error}");
}

/// A description at its bound is a good one.
fn at_bound(result: Result<(), String>) {
    if let Err(error) = result {
        panic!("refused at its bound: {error}");
    }
}

/// A resistor array of `rows` rows, each holding one member of a family of
/// resistors of `segments` segments.
fn resistors(rows: usize, segments: usize, count: usize) -> Result<(), String> {
    let placed: Vec<String> = (0..rows).map(|i| format!("\"R{i}\"")).collect();
    let text = format!(
        "cell = \"r\"\nprimitive = \"res_array\"\nw_um = 1.41\nl_um = 10.12\nsubstrate = \"VSS\"\nground = \"VSS\"\n\
         rows = [{}]\n[[resistor]]\nname = \"R\"\ncount = {count}\na = \"A\"\nb = \"B\"\nsegments = {segments}\n",
        placed.join(", ")
    );
    parse(&text, "r").map(|_| ())
}

#[test]
fn mos_sizes_and_fingers_at_and_just_past_their_bounds() {
    at_bound(edited("ota_sink_pair", "w_um = 24.0", "w_um = 100.0"));
    past_bound(edited("ota_sink_pair", "w_um = 24.0", "w_um = 100.005"), "w_um");
    at_bound(edited("ota_sink_pair", "l_um = 4.0", "l_um = 100.0"));
    past_bound(edited("ota_sink_pair", "l_um = 4.0", "l_um = 100.005"), "l_um");
    at_bound(edited("ota_sink_pair", "fingers = 14", &format!("fingers = {FINGERS_MAX}")));
    past_bound(edited("ota_sink_pair", "fingers = 14", &format!("fingers = {}", FINGERS_MAX + 2)), "fingers");
    past_bound(edited("ota_trim_mirror", "w_um = 4.0", "w_um = 100.005"), "cascode.w_um");
}

#[test]
fn mirror_places_at_and_just_past_their_bound() {
    let row = |places: usize| format!("units = \"\"\"\nR F {}\n\"\"\"", vec!["d"; places - 2].join(" "));
    let units = "units = \"\"\"\nF F 8 8 F F R R F F 8 8 F F d\nR R 4 4 d 2 d 1 d 2 d 4 4 R R\nd F F 8 8 F F R R F F 8 8 F F\n\"\"\"";
    at_bound(edited("ota_trim_mirror", units, &row(MIRROR_PLACES_MAX)));
    past_bound(edited("ota_trim_mirror", units, &row(MIRROR_PLACES_MAX + 1)), "units");
}

#[test]
fn resistor_lengths_segments_and_rows_at_and_just_past_their_bounds() {
    at_bound(edited("dac_series_res", "l_um = 10.12", "l_um = 500.0"));
    past_bound(edited("dac_series_res", "l_um = 10.12", "l_um = 500.005"), "l_um");

    at_bound(resistors(1, SEGMENTS_MAX, 1));
    past_bound(resistors(1, SEGMENTS_MAX + 1, 1), "resistor[0].segments");
    at_bound(resistors(RES_ROWS_MAX, 1, RES_ROWS_MAX));
    past_bound(resistors(RES_ROWS_MAX + 1, 1, RES_ROWS_MAX + 1), "rows");
    at_bound(resistors(2, SEGMENTS_MAX / 2, 2));
    past_bound(resistors(2, SEGMENTS_MAX / 2 + 1, 2), "resistor[0].segments");
    past_bound(edited("dac_series_res", "count = 14\na = \"RP\"", &format!("count = {}\na = \"RP\"", SEGMENTS_MAX + 1)), "resistor[0].count");
}

#[test]
fn mim_patterns_at_and_just_past_their_bounds() {
    let committed = "pattern = [\n  \"C C C C\",\n  \"C C C C\",\n]";
    let square = |rows: usize, places: usize| {
        let row = format!("  \"{}\",\n", vec!["C"; places].join(" "));
        format!("pattern = [\n{}]", row.repeat(rows))
    };
    let plate = |um: f64| format!("plate_um = {um}\npitch_um = {}", um + 2.0);
    let decap = |rows: usize, places: usize, um: f64| {
        let text = cell("dac_vcmi_decap").replace(committed, &square(rows, places)).replace("plate_um = 11.0\npitch_um = 13.0", &plate(um));
        parse(&text, "dac_vcmi_decap").map(|_| ())
    };

    // 32 by 32 units of 6 um plates with their ring hold 41,616 um2 of capm
    at_bound(decap(MIM_SIDE_MAX, MIM_SIDE_MAX, 6.0));
    past_bound(decap(MIM_SIDE_MAX + 1, 2, 6.0), "pattern");
    past_bound(decap(2, MIM_SIDE_MAX + 1, 6.0), "pattern[0]");

    // the ring of 12 dummies and 4 units of 79 um give 99,856 um2, 80 um give 102,400
    assert!(16.0 * 79.0 * 79.0 <= MIM_AREA_MAX_UM2 && 16.0 * 80.0 * 80.0 > MIM_AREA_MAX_UM2);
    at_bound(decap(2, 2, 79.0));
    past_bound(decap(2, 2, 80.0), "pattern");

    at_bound(edited("dac_vcmi_decap", "pitch_um = 13.0", "pitch_um = 200.0"));
    past_bound(edited("dac_vcmi_decap", "pitch_um = 13.0", "pitch_um = 200.005"), "unit.pitch_um");
    past_bound(edited("dac_vcmi_decap", "plate_um = 11.0", "plate_um = 100.005"), "unit.plate_um");
}

#[test]
fn every_tap_and_substrate_bulk_is_on_the_ground_net() {
    // the ground named with the ring, on a device's drain
    let error = edited("ota_input_pair", "ground = \"VSS\"", "ground = \"FOLDP\"").unwrap_err();
    assert!(error.contains("ground: 'FOLDP' is the drain of M1"), "{error}");
    let sink = cell("ota_sink_pair").replace("\"VSS\"", "\"FOLDN\"");
    let error = parse(&sink.replace("source = \"FOLDN\"", "source = \"VSS\""), "sink").unwrap_err();
    assert!(error.contains("ground: 'FOLDN' is the drain of M4"), "{error}");

    // the ground on a pfet row's source or n-well
    let error = edited("ota_input_pair", "ground = \"VSS\"", "ground = \"TAIL\"").unwrap_err();
    assert!(error.contains("ground: 'TAIL' is the source of M1"), "{error}");

    // a substrate ring off the named ground
    let error = edited("ota_sink_pair", "ground = \"VSS\"", "ground = \"VDD\"").unwrap_err();
    assert!(error.contains("ring[0].net: the substrate ring is on VSS, not on the ground net VDD"), "{error}");
    assert!(edited("dac_series_res", "ground = \"VSS\"", "ground = \"VCMI\"").unwrap_err().starts_with("dac_series_res: substrate: "));

    // an n-well ring may sit on any net
    parse(&cell("ota_input_pair"), "ota_input_pair").unwrap();
}

#[test]
fn either_device_with_its_drain_on_its_source_is_refused() {
    let error = edited("ota_sink_pair", "drain = \"FOLDP\"", "drain = \"VSS\"").unwrap_err();
    assert!(error.contains("b.drain: 'VSS' is the device's source too"), "{error}");
    let error = edited("ota_input_pair", "drain = \"FOLDP\"", "drain = \"TAIL\"").unwrap_err();
    assert!(error.contains("a.drain: 'TAIL' is the device's source too"), "{error}");
}
