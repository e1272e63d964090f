use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Layer of each top module: a module imports only from lower layers.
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
const CHECK_MAY_USE: &[&str] = &["geom", "tech", "desc", "io::gds_read", "check"];

/// Module path of every source file below `src`, with its text up to its test module.
fn modules(dir: &Path, prefix: &[String], out: &mut BTreeMap<String, String>) {
    for entry in std::fs::read_dir(dir).unwrap() {
        let path = entry.unwrap().path();
        let stem = path.file_stem().unwrap().to_string_lossy().to_string();
        if path.is_dir() {
            modules(&path, &[prefix, &[stem]].concat(), out);
        } else if path.extension().is_some_and(|e| e == "rs") {
            let name = if stem == "mod" { prefix.to_vec() } else { [prefix, &[stem]].concat() };
            let text = std::fs::read_to_string(&path).unwrap();
            let body = text.split("#[cfg(test)]").next().unwrap();
            let code: String = body.lines().map(|l| l.split("//").next().unwrap()).collect::<Vec<_>>().join("\n");
            out.insert(name.join("::"), code);
        }
    }
}

/// Paths of a use tree such as `crate::{a::b, c::{d, e as f}}`.
fn expand(tree: &str) -> Vec<String> {
    let tree = tree.trim();
    let Some(open) = tree.find('{') else {
        return vec![tree.split_whitespace().next().unwrap_or("").trim_end_matches("::").to_string()];
    };
    let (head, inner) = (&tree[..open], &tree[open + 1..tree.len() - 1]);
    let mut parts = Vec::new();
    let (mut depth, mut start) = (0, 0);
    for (i, c) in inner.char_indices() {
        match c {
            '{' => depth += 1,
            '}' => depth -= 1,
            ',' if depth == 0 => {
                parts.push(&inner[start..i]);
                start = i + 1;
            }
            _ => {}
        }
    }
    parts.push(&inner[start..]);
    let head: String = head.split_whitespace().collect();
    parts.iter().filter(|p| !p.trim().is_empty()).flat_map(|p| expand(p)).map(|p| format!("{head}{p}")).collect()
}

/// Every crate path that a module names, made absolute.
fn uses(module: &str, code: &str, all: &BTreeMap<String, String>) -> BTreeSet<String> {
    let own: Vec<&str> = if module.is_empty() { vec![] } else { module.split("::").collect() };
    let children: Vec<String> =
        all.keys().filter_map(|m| m.strip_prefix(&format!("{module}::")).filter(|r| !r.contains("::")).map(String::from)).collect();
    let mut paths = Vec::new();
    for statement in code.split(';') {
        let lines: Vec<&str> = statement.lines().collect();
        if let Some(first) = lines.iter().position(|l| {
            let l = l.trim_start();
            l.starts_with("use ") || l.starts_with("pub use ") || l.starts_with("pub(crate) use ")
        }) {
            let rest = lines[first..].join(" ");
            let at = rest.find("use ").unwrap();
            paths.extend(expand(&rest[at + 4..]));
        }
    }
    let word = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == ':';
    for token in code.split(|c: char| !word(c)) {
        if token.starts_with("crate::") || token.starts_with("super::") || children.iter().any(|c| token.starts_with(&format!("{c}::"))) {
            paths.push(token.to_string());
        }
    }
    let mut found = BTreeSet::new();
    for path in paths {
        let mut words: Vec<&str> = path.split("::").filter(|w| !w.is_empty()).collect();
        let absolute: Vec<&str> = match words.first().copied() {
            Some("crate") => words.split_off(1),
            Some("self") => [own.clone(), words.split_off(1)].concat(),
            Some("super") => {
                let mut base = own.clone();
                while words.first() == Some(&"super") {
                    base.pop();
                    words.remove(0);
                }
                [base, words].concat()
            }
            Some(first) if children.iter().any(|c| c == first) => [own.clone(), words].concat(),
            _ => continue,
        };
        // the longest source module that the path starts in
        let target = (0..=absolute.len())
            .rev()
            .map(|n| absolute[..n].join("::"))
            .find(|m| all.contains_key(m.as_str()))
            .unwrap_or_default();
        if target != module && !target.is_empty() {
            found.insert(target);
        }
    }
    found
}

fn rank(top: &str) -> Option<usize> {
    RANKS.iter().find(|(m, _)| *m == top).map(|(_, r)| *r)
}

fn faults(all: &BTreeMap<String, String>) -> Vec<String> {
    let graph: BTreeMap<&str, BTreeSet<String>> = all.iter().map(|(m, code)| (m.as_str(), uses(m, code, all))).collect();
    let mut faults = Vec::new();
    for (module, targets) in &graph {
        let top = module.split("::").next().unwrap();
        if module.is_empty() || top == "main" {
            continue;
        }
        if top != "check" && rank(top).is_none() {
            faults.push(format!("{module} is in no layer"));
        }
        for target in targets {
            let other = target.split("::").next().unwrap();
            let allowed = if top == "check" {
                CHECK_MAY_USE.iter().any(|m| target == m || other == *m && !m.contains("::") && *m != "io")
            } else {
                other == top || matches!((rank(top), rank(other)), (Some(own), Some(theirs)) if theirs < own)
            };
            if !allowed {
                faults.push(format!("{module} uses {target}"));
            }
        }
    }

    // no two modules reach each other, inside a top module either
    for start in graph.keys() {
        let mut stack: Vec<String> = graph[start].iter().cloned().collect();
        let mut seen = BTreeSet::new();
        while let Some(next) = stack.pop() {
            if next == *start {
                faults.push(format!("{start} reaches itself"));
                break;
            }
            if seen.insert(next.clone()) {
                stack.extend(graph.get(next.as_str()).into_iter().flatten().cloned());
            }
        }
    }
    faults
}

#[test]
fn modules_import_only_from_lower_layers() {
    let mut all = BTreeMap::new();
    modules(Path::new("src"), &[], &mut all);
    all.retain(|m, _| m != "lib");
    all.insert(String::new(), String::new());
    assert!(all.contains_key("check::trace") && all.contains_key("prim::mim_array"), "{:?}", all.keys());
    let found = faults(&all);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn the_rule_sees_grouped_relative_and_circular_imports() {
    let module = |m: &str, code: &str| (m.to_string(), code.to_string());
    let all: BTreeMap<String, String> = [
        module("", ""),
        module("geom", ""),
        module("prim", "pub mod built; use crate::desc::Description; fn f() { built::make() }"),
        module("prim::built", "use crate::{geom::Rect, prim::build};"),
        module("desc", ""),
        module("io", ""),
        module("io::gds", ""),
        module("check", ""),
        module("check::mim", "use super::super::io::gds as g;\n#[allow(unused)]\nuse crate::{geom::{Rect, Point}, prim::built::Built as B};"),
    ]
    .into_iter()
    .collect();
    let found = faults(&all);
    for want in ["check::mim uses io::gds", "check::mim uses prim::built", "prim reaches itself", "prim::built reaches itself"] {
        assert!(found.iter().any(|f| f == want), "{want} not in {found:#?}");
    }
    assert!(!found.iter().any(|f| f.contains("uses geom")), "{found:#?}");
}
