use tumbl::desc::bounds::{FINGERS_MAX, MIM_SIDE_MAX, MIRROR_PLACES_MAX, RES_ROWS_MAX, SEGMENTS_MAX};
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

fn not_past_bound(result: Result<(), String>) {
    if let Err(error) = result {
        assert!(!error.contains("that a description may give"), "{error}");
    }
}

#[test]
fn mos_sizes_and_fingers_at_and_just_past_their_bounds() {
    not_past_bound(edited("ota_sink_pair", "w_um = 24.0", "w_um = 100.0"));
    past_bound(edited("ota_sink_pair", "w_um = 24.0", "w_um = 100.005"), "w_um");
    not_past_bound(edited("ota_sink_pair", "l_um = 4.0", "l_um = 100.0"));
    past_bound(edited("ota_sink_pair", "l_um = 4.0", "l_um = 100.005"), "l_um");
    not_past_bound(edited("ota_sink_pair", "fingers = 14", &format!("fingers = {FINGERS_MAX}")));
    past_bound(edited("ota_sink_pair", "fingers = 14", &format!("fingers = {}", FINGERS_MAX + 2)), "fingers");
    past_bound(edited("ota_trim_mirror", "w_um = 4.0", "w_um = 100.005"), "cascode.w_um");
}

#[test]
fn mirror_places_at_and_just_past_their_bound() {
    let row = |places: usize| format!("units = \"\"\"\nR F {}\n\"\"\"", vec!["d"; places - 2].join(" "));
    let units = "units = \"\"\"\nF F 8 8 F F R R F F 8 8 F F d\nR R 4 4 d 2 d 1 d 2 d 4 4 R R\nd F F 8 8 F F R R F F 8 8 F F\n\"\"\"";
    not_past_bound(edited("ota_trim_mirror", units, &row(MIRROR_PLACES_MAX)));
    past_bound(edited("ota_trim_mirror", units, &row(MIRROR_PLACES_MAX + 1)), "units");
}

#[test]
fn resistor_lengths_segments_and_rows_at_and_just_past_their_bounds() {
    not_past_bound(edited("dac_series_res", "l_um = 10.12", "l_um = 500.0"));
    past_bound(edited("dac_series_res", "l_um = 10.12", "l_um = 500.005"), "l_um");

    // the divider's 64 and 8 segments and the 28 unit resistors leave the rest to RDH
    let rdh = SEGMENTS_MAX - 8 - 28;
    not_past_bound(edited("dac_series_res", "segments = 64", &format!("segments = {rdh}")));
    past_bound(edited("dac_series_res", "segments = 64", &format!("segments = {}", rdh + 1)), "resistor[3].segments");
    past_bound(edited("dac_series_res", "count = 14\na = \"RP\"", &format!("count = {}\na = \"RP\"", SEGMENTS_MAX + 1)), "resistor[0].count");

    let rows = |n: usize| format!("rows = [\n{}]", vec!["  \"RSP\",\n"; n].join(""));
    let committed = "rows = [\n  \"RSP RDH:36\",\n  \"RSN RDH:28 RDL\",\n]";
    not_past_bound(edited("dac_series_res", committed, &rows(RES_ROWS_MAX)));
    past_bound(edited("dac_series_res", committed, &rows(RES_ROWS_MAX + 1)), "rows");
}

#[test]
fn mim_patterns_at_and_just_past_their_bounds() {
    let committed = "pattern = [\n  \"C C C C\",\n  \"C C C C\",\n]";
    let square = |rows: usize, places: usize| {
        let row = format!("  \"{}\",\n", vec!["C"; places].join(" "));
        format!("pattern = [\n{}]", row.repeat(rows))
    };
    not_past_bound(edited("dac_vcmi_decap", committed, &square(MIM_SIDE_MAX, MIM_SIDE_MAX)));
    past_bound(edited("dac_vcmi_decap", committed, &square(MIM_SIDE_MAX + 1, 2)), "pattern");
    past_bound(edited("dac_vcmi_decap", committed, &square(2, MIM_SIDE_MAX + 1)), "pattern[0]");
    not_past_bound(edited("dac_vcmi_decap", "plate_um = 11.0", "plate_um = 100.0"));
    past_bound(edited("dac_vcmi_decap", "plate_um = 11.0", "plate_um = 100.005"), "unit.plate_um");
    not_past_bound(edited("dac_vcmi_decap", "pitch_um = 13.0", "pitch_um = 200.0"));
    past_bound(edited("dac_vcmi_decap", "pitch_um = 13.0", "pitch_um = 200.005"), "unit.pitch_um");
}

#[test]
fn every_tap_and_substrate_bulk_is_on_the_ground_net() {
    // an nfet's bulk is the substrate
    let error = edited("ota_sink_pair", "bulk = \"VSS\"\nground = \"VSS\"\ndummy_gate = \"VSS\"", "bulk = \"FOLDP\"\nground = \"VSS\"\ndummy_gate = \"FOLDP\"").unwrap_err();
    assert!(error.contains("ring: the innermost ring is the bulk, FOLDP and not VSS"), "{error}");
    // a pfet's n-well may sit on any net
    parse(&cell("ota_input_pair"), "ota_input_pair").unwrap();
    let error = edited("ota_sink_pair", "ground = \"VSS\"", "ground = \"VDD\"").unwrap_err();
    assert!(error.contains("ring[0].net: the substrate ring is on VSS, not on the ground net VDD"), "{error}");
    assert!(edited("dac_series_res", "ground = \"VSS\"", "ground = \"VCMI\"").unwrap_err().starts_with("dac_series_res: substrate: "));
}

#[test]
fn either_device_with_its_drain_on_its_source_is_refused() {
    let error = edited("ota_sink_pair", "drain = \"FOLDP\"", "drain = \"VSS\"").unwrap_err();
    assert!(error.contains("b.drain: 'VSS' is the device's source too"), "{error}");
    let error = edited("ota_input_pair", "drain = \"FOLDP\"", "drain = \"TAIL\"").unwrap_err();
    assert!(error.contains("a.drain: 'TAIL' is the device's source too"), "{error}");
}
