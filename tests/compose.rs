use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use tumbl::desc::composite::MAX_INSTANCES;
use tumbl::desc::{self, Description};

mod common;
use common::{build_into, check_run, files_under, scratch};

struct Built {
    stdout: String,
    spice: String,
    written: Vec<PathBuf>,
}

fn build_good(case: &str) -> Built {
    let out = scratch("compose", case);
    let result = build_into(&format!("tests/cases/compose/{case}.toml"), &out);
    assert!(result.status.success(), "{case}: {}", String::from_utf8_lossy(&result.stderr));
    let written = files_under(&out).iter().map(|p| p.strip_prefix(&out).unwrap().to_path_buf()).collect();
    let spice = std::fs::read_to_string(out.join(format!("netlist/{case}.spice"))).unwrap_or_default();
    std::fs::remove_dir_all(&out).ok();
    Built { stdout: String::from_utf8_lossy(&result.stdout).into_owned(), spice, written }
}

fn refused(case: &str, key: &str) {
    refused_at(&format!("tests/cases/compose/{case}"), key);
}

fn refused_at(description: &str, key: &str) {
    let case = Path::new(description).file_stem().unwrap().to_string_lossy();
    let out = scratch("compose", &case);
    let result = build_into(description, &out);
    let written = files_under(&out);
    std::fs::remove_dir_all(&out).ok();
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert_eq!(result.status.code(), Some(2), "{case}: {stderr}");
    assert!(stderr.contains(description), "{case} names no file: {stderr}");
    assert!(stderr.contains(key), "{case} names no key {key}: {stderr}");
    assert!(written.is_empty(), "{case} left views behind: {written:?}");
}

/// A composite of `count` nswitch instances in parallel, written beside a copy of nswitch.toml.
fn parallel_switches(count: usize) -> (PathBuf, String) {
    let folder = scratch("compose", &format!("parallel_{count}_cells"));
    std::fs::copy("tests/cases/compose/nswitch.toml", folder.join("nswitch.toml")).unwrap();
    let cell = format!("parallel_{count}");
    let mut text = format!("cell = \"{cell}\"\nports = [\"A\", \"B\", \"EN\", \"VSS\"]\nground = \"VSS\"\n");
    for i in 0..count {
        text.push_str(&format!(
            "\n[[instance]]\nname = \"pass{i}\"\ncell = \"nswitch\"\nnets = {{ EN = \"EN\", A = \"A\", B = \"B\", VSS = \"VSS\" }}\n"
        ));
    }
    let path = folder.join(format!("{cell}.toml"));
    std::fs::write(&path, text).unwrap();
    (folder, path.to_string_lossy().into_owned())
}

fn subckt_line(spice: &str) -> &str {
    spice.lines().find(|l| l.starts_with(".subckt")).expect("a .subckt line")
}

fn instance_lines(spice: &str) -> Vec<&str> {
    spice.lines().filter(|l| l.starts_with('X')).collect()
}

// good composites

#[test]
fn a_transmission_gate_writes_its_netlist_alone() {
    let built = build_good("tgate");
    assert_eq!(built.written, vec![PathBuf::from("netlist/tgate.spice")]);
    assert!(built.stdout.contains("tgate is a schematic"), "{}", built.stdout);
    assert_eq!(subckt_line(&built.spice), ".subckt tgate B A EN ENB VDD VSS");

    // terminals follow the instance cell's ports, not the order of the nets table
    assert_eq!(instance_lines(&built.spice), vec!["Xpass_p ENB A B VDD VSS pswitch", "Xpass_n EN A B VSS nswitch"]);
    assert!(!built.spice.contains("m="), "{}", built.spice);
    assert!(built.spice.trim_end().ends_with(".ends tgate"), "{}", built.spice);
}

#[test]
fn a_nested_composite_builds_with_repeated_instances() {
    let built = build_good("mux");
    assert_eq!(built.written, vec![PathBuf::from("netlist/mux.spice")]);
    assert_eq!(subckt_line(&built.spice), ".subckt mux OUT IN0 IN1 SEL SELB CLR VDD VSS");
    assert_eq!(
        instance_lines(&built.spice),
        vec![
            "Xgate1 OUT IN1 SEL SELB VDD VSS tgate",
            "Xgate0 OUT IN0 SELB SEL VDD VSS tgate",
            "Xclamp_top CLR OUT MID VSS nswitch",
            "Xclamp_bottom CLR MID VSS VSS nswitch",
        ]
    );
    assert!(!built.spice.contains("m="), "{}", built.spice);
}

#[test]
fn the_ota_builds_from_the_cells_folder() {
    let Description::Composite(ota) = desc::load(Path::new("cells/ota.toml")).unwrap() else {
        panic!("cells/ota.toml is not a composite");
    };
    for instance in &ota.instances {
        let path = format!("cells/{}.toml", instance.cell);
        assert!(Path::new(&path).is_file(), "{}: {path} is missing", instance.name);
    }

    let output = tumbl::build(Path::new("cells/ota.toml")).unwrap();
    assert!(matches!(output, tumbl::Output::Schematic { .. }));
    assert_eq!(output.cell(), "ota");
    let spice = output.spice();
    assert!(!spice.contains("m="), "{spice}");
    let lines = instance_lines(spice);
    assert_eq!(lines.len(), ota.instances.len(), "{spice}");
    for (line, instance) in lines.iter().zip(&ota.instances) {
        assert!(line.starts_with(&format!("X{} ", instance.name)), "{line}");
        assert!(line.ends_with(&format!(" {}", instance.cell)), "{line}");
    }
}

// refusals

#[test]
fn an_unconnected_port_is_refused() {
    refused("open_port.toml", "instance[0].nets: port B of nswitch");
}

#[test]
fn a_net_on_a_port_the_cell_lacks_is_refused() {
    refused("extra_port.toml", "instance[0].nets.VDD");
}

#[test]
fn an_instance_of_an_undescribed_cell_is_refused() {
    refused("no_description.toml", "instance[0].cell: cell latch");
}

#[test]
fn a_port_that_reaches_no_instance_is_refused() {
    refused("idle_port.toml", "ports[4]: 'SPARE'");
}

#[test]
fn an_inner_net_on_one_terminal_is_refused() {
    refused("dangling_net.toml", "net 'MID' reaches only pass.B");
}

#[test]
fn two_instances_of_one_name_are_refused() {
    refused("twice_named.toml", "instance[1].name: 'pass'");
}

#[test]
fn a_composite_that_instances_itself_is_refused() {
    refused("self_instance.toml", "instance[0].cell: 'self_instance'");
}

#[test]
fn two_composites_that_instance_each_other_are_refused() {
    refused("cycle_a.toml", "cell cycle_a contains itself");
    refused("cycle_b.toml", "cell cycle_b contains itself");
}

#[test]
fn an_instance_file_describing_another_cell_is_refused() {
    refused("misnamed.toml", "instance[0].cell: tests/cases/compose/renamed_switch.toml describes cell 'nswitch_min'");
}

#[test]
fn an_empty_port_list_is_refused() {
    refused("portless.toml", "ports:");
}

#[test]
fn a_net_name_that_is_not_plain_is_refused() {
    refused("dashed_net.toml", "instance[0].nets.B: 'A-B'");
}

#[test]
fn a_composite_that_names_a_primitive_is_refused() {
    refused("primitive_composite.toml", "instance");
}

#[test]
fn a_port_listed_twice_is_refused() {
    refused("twice_listed_port.toml", "ports[3]: 'A' is listed twice");
}

#[test]
fn one_instance_past_the_limit_is_refused() {
    let count = MAX_INSTANCES + 1;
    let (folder, description) = parallel_switches(count);
    refused_at(&description, &format!("instance: {count} instances, more than the {MAX_INSTANCES}"));
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn exactly_the_limit_of_instances_builds() {
    let (folder, description) = parallel_switches(MAX_INSTANCES);
    let out = scratch("compose", "parallel_out");
    let started = Instant::now();
    let result = build_into(&description, &out);
    let took = started.elapsed();
    let spice = std::fs::read_to_string(out.join(format!("netlist/parallel_{MAX_INSTANCES}.spice"))).unwrap_or_default();
    std::fs::remove_dir_all(&out).ok();
    std::fs::remove_dir_all(&folder).ok();

    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert_eq!(subckt_line(&spice), format!(".subckt parallel_{MAX_INSTANCES} A B EN VSS"));
    let lines = instance_lines(&spice);
    assert_eq!(lines.len(), MAX_INSTANCES);
    assert_eq!(lines[0], "Xpass0 EN A B VSS nswitch");
    assert_eq!(lines[MAX_INSTANCES - 1], format!("Xpass{} EN A B VSS nswitch", MAX_INSTANCES - 1));
    assert!(took < Duration::from_secs(5), "{MAX_INSTANCES} instances took {took:?}");
}

#[test]
fn a_missing_composite_is_refused() {
    refused("no_such_composite.toml", "cannot read");
}

#[test]
fn a_garbled_composite_is_refused() {
    refused("garbled.toml", "line 8");
}

// check

#[test]
fn check_refuses_a_composite() {
    let result = check_run("tests/cases/compose/tgate.toml", "tests/cases/compose/no_such_layout.gds");
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert_eq!(result.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("tgate is a schematic"), "{stderr}");
}

#[test]
fn an_instance_ground_on_a_signal_net_is_refused() {
    refused("ground_on_signal.toml", "instance[0].nets.VSS: the ground of nswitch (pass) goes to 'A', not to the ground net VSS");
}

#[test]
fn a_ground_that_is_no_port_is_refused() {
    refused("ground_off_ports.toml", "ground: 'GND' is not one of the ports");
}
