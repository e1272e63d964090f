use std::path::PathBuf;
use std::process::Command;

mod common;
use common::{build_into, check_run, files_under, scratch};

struct Run {
    code: Option<i32>,
    stderr: String,
    written: Vec<PathBuf>,
}

fn build(case: &str) -> Run {
    let out = scratch("cli", case.trim_end_matches(".toml"));
    let result = build_into(&format!("tests/cases/{case}"), &out);
    let written = files_under(&out);
    std::fs::remove_dir_all(&out).ok();
    Run { code: result.status.code(), stderr: String::from_utf8_lossy(&result.stderr).into_owned(), written }
}

fn refused(case: &str, key: &str) {
    let run = build(case);
    assert_eq!(run.code, Some(2), "{case}: {}", run.stderr);
    assert!(run.stderr.contains(&format!("tests/cases/{case}")), "{case} names no file: {}", run.stderr);
    assert!(run.stderr.contains(key), "{case} names no key {key}: {}", run.stderr);
    assert!(run.written.is_empty(), "{case} left views behind: {:?}", run.written);
}

#[test]
fn good_description_writes_three_views() {
    let run = build("small_array.toml");
    assert_eq!(run.code, Some(0), "{}", run.stderr);
    let names: Vec<String> = run.written.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(names.len(), 3);
    for want in ["small_array.spice", "small_array.gds", "small_array.lef"] {
        assert!(names.contains(&want.to_string()), "{names:?}");
    }
}

#[test]
fn missing_description() {
    refused("no_such_cell.toml", "cannot read");
}

#[test]
fn garbled_description() {
    refused("garbled.toml", "line 19");
}

#[test]
fn unknown_primitive() {
    refused("unknown_primitive.toml", "primitive: unknown primitive 'spiral_inductor'");
}

#[test]
fn unknown_key() {
    refused("unknown_key.toml", "colour");
}

#[test]
fn missing_key() {
    refused("missing_key.toml", "pitch_um: missing");
}

#[test]
fn plate_under_capm_minimum() {
    refused("plate_too_small.toml", "unit.plate_um");
}

#[test]
fn plate_off_grid() {
    refused("plate_off_grid.toml", "unit.plate_um");
}

#[test]
fn pitch_too_tight() {
    refused("pitch_too_small.toml", "unit.pitch_um");
}

#[test]
fn token_of_no_group() {
    refused("unknown_token.toml", "pattern: row 2, column 3");
}

#[test]
fn two_indexed_groups_in_one_row() {
    refused("two_indexed_groups.toml", "pattern: row 1 holds indexed groups P and N");
}

#[test]
fn unwritable_output_leaves_nothing() {
    let dir = scratch("cli", "blocked");
    let blocker = dir.join("out");
    std::fs::write(&blocker, "a file where the build folder should be").unwrap();
    let result = build_into("tests/cases/small_array.toml", &blocker);
    assert_eq!(result.status.code(), Some(2));
    assert_eq!(files_under(&dir), vec![blocker]);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_refuses_missing_layout() {
    let result = check_run("tests/cases/small_array.toml", "tests/cases/no_such_layout.gds");
    assert_eq!(result.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&result.stderr).contains("no_such_layout.gds"));
}

/// Builds a description into a scratch folder and checks the GDS it wrote.
fn build_and_check(cell: &str, description: &str) -> (Option<i32>, String) {
    let out = scratch("cli", &format!("check-{cell}"));
    assert!(build_into(description, &out).status.success());
    let checked = Command::new(env!("CARGO_BIN_EXE_tumbl"))
        .args(["check", description])
        .arg(out.join(format!("gds/{cell}.gds")))
        .output()
        .unwrap();
    std::fs::remove_dir_all(&out).ok();
    (checked.status.code(), String::from_utf8_lossy(&checked.stdout).into_owned())
}

#[test]
fn dac_array_passes_its_own_check() {
    let (code, text) = build_and_check("dac_caparray", "cells/dac_caparray.toml");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.ends_with("PASS\n"));
}

#[test]
fn check_exits_one_on_a_failing_array() {
    // two rows cannot hold each group's centroid at the centre
    let (code, text) = build_and_check("small_array", "tests/cases/small_array.toml");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("FAIL: centroid offset 6500.0 nm of group P exceeds 5 nm"), "{text}");
}

#[test]
fn failed_rename_takes_back_the_views_already_placed() {
    let out = scratch("cli", "rename");
    // a folder where the GDS should go makes the second of three renames fail
    let blocker = out.join("gds/small_array.gds");
    std::fs::create_dir_all(&blocker).unwrap();
    std::fs::write(blocker.join("keep"), "").unwrap();
    let result = build_into("tests/cases/small_array.toml", &out);
    assert_eq!(result.status.code(), Some(2));
    assert_eq!(files_under(&out), vec![blocker.join("keep")]);
    std::fs::remove_dir_all(&out).ok();
}

#[test]
fn a_pair_of_odd_finger_count_is_refused() {
    refused("pair_odd.toml", "fingers");
}

#[test]
fn a_pfet_pair_outside_an_nwell_ring_is_refused() {
    refused("pair_no_well.toml", "ring");
}

#[test]
fn fingers_too_wide_for_the_latchup_reach_are_refused() {
    refused("pair_latchup.toml", "LU.2");
}

#[test]
fn a_cascode_pair_parts_its_sources_with_breaks() {
    // sources of their own meet at every A|B boundary, so each takes a dummy on either side of a break
    let out = scratch("cli", "pair_cascode");
    let result = build_into("tests/cases/pair_cascode.toml", &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let spice = std::fs::read_to_string(out.join("netlist/pair_cascode.spice")).unwrap();
    std::fs::remove_dir_all(&out).ok();
    let dummies: Vec<&str> = spice.lines().filter(|l| l.starts_with("XDUMMY")).collect();
    assert_eq!(dummies.len(), 10, "{spice}");
    assert_eq!(dummies.iter().filter(|l| l.starts_with("XDUMMY_1 FOLDP VSS VSS VSS")).count(), 1, "{spice}");
    assert_eq!(spice.lines().filter(|l| l.contains(" VCN FOLDP ")).count(), 4);
}

#[test]
fn a_single_device_takes_every_finger() {
    let run = build("pair_switch.toml");
    assert_eq!(run.code, Some(0), "{}", run.stderr);
}

#[test]
fn end_dummies_on_a_live_net_are_refused() {
    refused("pair_live_dummy.toml", "dummy_gate");
}

#[test]
fn a_diode_and_a_mirror_build_and_pass_their_own_check() {
    // the gate net also has a rail above the row, so the two rails must be joined and nothing else
    for case in ["pair_diode", "pair_mirror"] {
        let out = scratch("cli", case);
        let description = format!("tests/cases/{case}.toml");
        let result = build_into(&description, &out);
        assert!(result.status.success(), "{case}: {}", String::from_utf8_lossy(&result.stderr));
        let gds = out.join(format!("gds/{case}.gds"));
        let check = Command::new(env!("CARGO_BIN_EXE_tumbl")).args(["check", &description]).arg(&gds).output().unwrap();
        std::fs::remove_dir_all(&out).ok();
        assert_eq!(check.status.code(), Some(0), "{case}: {}", String::from_utf8_lossy(&check.stdout));
    }
}

#[test]
fn a_mirror_row_that_joins_two_legs_is_refused() {
    refused("mirror_shared_tail.toml", "units");
}

#[test]
fn mirror_rows_of_unequal_length_are_refused() {
    refused("mirror_ragged.toml", "units");
}

#[test]
fn the_trim_mirror_passes_its_own_check() {
    let (code, text) = build_and_check("ota_trim_mirror", "cells/ota_trim_mirror.toml");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.ends_with("PASS\n"));
}

#[test]
fn check_exits_one_on_a_mirror_leg_short_of_a_unit() {
    let (code, text) = build_and_check("mirror_short_leg", "tests/cases/mirror_short_leg.toml");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("FAIL: the 4 leg (TRIM2) has 3 mirror units, not 4"), "{text}");
}

#[test]
fn a_resistor_width_off_the_kit_list_is_refused() {
    refused("res_width_off.toml", "w_um: 1.415 um is not one of the kit's res_xhigh_po widths");
}

#[test]
fn a_resistor_under_the_least_length_is_refused() {
    refused("res_too_short.toml", "l_um");
}

#[test]
fn a_parallel_resistor_split_over_rows_is_refused() {
    refused("res_parallel_split.toml", "rows[0]: the parallel resistor RA must lie whole in one row");
}

#[test]
fn a_resistor_with_segments_left_over_is_refused() {
    refused("res_unplaced.toml", "rows: RA has 2 of its 3 segments placed");
}

#[test]
fn a_row_naming_no_resistor_is_refused() {
    refused("res_unknown_resistor.toml", "rows[0]: 'RX' names no resistor");
}

#[test]
fn a_resistor_that_cannot_turn_into_the_next_row_is_refused() {
    refused("res_no_turn.toml", "rows: RA leaves row 0 at a bottom head and cannot reach row 1");
}

#[test]
fn a_net_with_pins_on_two_edges_is_refused() {
    refused("res_two_edges.toml", "resistor RB: a_edge puts B on the left edge");
}

#[test]
fn the_narrowest_and_shortest_segments_build_and_pass_their_own_check() {
    let (code, text) = build_and_check("res_small", "tests/cases/res_small.toml");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("resistor RB: C to D, 3 in series described, 3 found"), "{text}");
    assert!(text.contains("resistor RC: E to F, 2 in parallel described, 2 found"), "{text}");
}

#[test]
fn the_series_resistor_cell_passes_its_own_check() {
    let (code, text) = build_and_check("dac_series_res", "cells/dac_series_res.toml");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.ends_with("PASS\n"));
}

#[test]
fn an_indexed_group_that_mirrors_itself_is_refused() {
    refused("decap_indexed_self.toml", "group[0].mirror: an indexed group cannot mirror itself");
}

#[test]
fn the_vcmi_decap_passes_its_own_check() {
    let (code, text) = build_and_check("dac_vcmi_decap", "cells/dac_vcmi_decap.toml");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("group C: 8 units, centroid offset 0.0 nm"), "{text}");
}

#[test]
fn a_device_with_its_drain_on_its_source_is_refused() {
    refused("pair_drain_on_source.toml", "a.drain");
}

#[test]
fn a_substrate_ring_on_a_signal_net_is_refused() {
    refused("pair_ring_on_signal.toml", "ring[1].net");
}

#[test]
fn a_resistor_substrate_off_the_ground_net_is_refused() {
    refused("res_substrate_on_vcmi.toml", "substrate");
}

#[test]
fn absurd_sizes_and_counts_are_refused_before_drawing() {
    refused("sink_wide_finger.toml", "w_um: 1e9 um is more than the 100 um");
    refused("sink_many_fingers.toml", "fingers: 1000000000 is more than the 200 fingers a device");
    refused("res_long_segment.toml", "l_um: 1e9 um is more than the 500 um");
    refused("decap_wide_pitch.toml", "unit.pitch_um: 1e9 um is more than the 200 um");
}

#[test]
fn a_missing_top_level_key_names_the_table() {
    refused("sink_no_width.toml", "w_um: missing from the top-level table");
    refused("missing_key.toml", "pitch_um: missing from [unit] at line 9");
}

#[test]
fn a_port_named_twice_names_both_keys() {
    refused("mirror_output_on_input.toml", "input and output are both 'IBIAS'");
}
