use std::collections::BTreeSet;
use std::path::Path;

/// Layer of each module: a module imports only from lower layers.
const RANKS: &[(&str, usize)] = &[
    ("geom", 0),
    ("tech", 0),
    ("desc", 1),
    ("layout", 1),
    ("netlist", 1),
    ("io", 2),
    ("draw", 3),
    ("place", 3),
    ("prim", 4),
    ("compose", 5),
];

/// The checks read layouts on their own path, never the generators'.
const CHECK_MAY_USE: &[&str] = &["geom", "tech", "desc", "check"];

fn sources(dir: &Path, out: &mut Vec<std::path::PathBuf>) {
    for entry in std::fs::read_dir(dir).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, out);
        } else if path.extension().is_some_and(|e| e == "rs") {
            out.push(path);
        }
    }
}

/// Paths named after `crate::`, as far as two segments.
fn imports(text: &str) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    for (at, _) in text.match_indices("crate::") {
        let rest = &text[at + "crate::".len()..];
        let words: Vec<&str> = rest
            .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == ':'))
            .next()
            .unwrap_or("")
            .split("::")
            .filter(|w| !w.is_empty())
            .take(2)
            .collect();
        if !words.is_empty() {
            found.insert(words.join("::"));
        }
    }
    found
}

fn rank(module: &str) -> Option<usize> {
    RANKS.iter().find(|(m, _)| *m == module).map(|(_, r)| *r)
}

#[test]
fn modules_import_only_from_lower_layers() {
    let mut files = Vec::new();
    sources(Path::new("src"), &mut files);
    let mut faults = Vec::new();
    for file in &files {
        let relative = file.strip_prefix("src").unwrap();
        let module = relative.components().next().unwrap().as_os_str().to_string_lossy().trim_end_matches(".rs").to_string();
        if module == "lib" || module == "main" {
            continue;
        }
        let text = std::fs::read_to_string(file).unwrap();
        for used in imports(&text) {
            let top = used.split("::").next().unwrap();
            let allowed = if module == "check" {
                CHECK_MAY_USE.contains(&top) || used == "io::gds_read"
            } else {
                top == module || matches!((rank(&module), rank(top)), (Some(own), Some(other)) if other < own)
            };
            if !allowed {
                faults.push(format!("{} uses crate::{used}", file.display()));
            }
        }
        assert!(module == "check" || rank(&module).is_some(), "{} is in no layer", file.display());
    }
    assert!(faults.is_empty(), "{faults:#?}");
}

#[test]
fn the_rule_sees_an_upward_import() {
    let found = imports("use crate::prim::mim_array::ArrayGeometry;\nlet x = crate::io::gds_read::read_flat(p);");
    assert!(found.contains("prim::mim_array") && found.contains("io::gds_read"), "{found:?}");
}
