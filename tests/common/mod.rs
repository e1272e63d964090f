use std::path::{Path, PathBuf};
use std::process::Command;

/// An empty folder of its own under the temporary directory.
pub fn scratch(suite: &str, name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("tumbl-{suite}-{}-{name}", std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(dir).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(files_under(&path));
        } else {
            found.push(path);
        }
    }
    found
}

pub fn build_into(description: &str, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_tumbl")).args(["build", description, "--out"]).arg(out).output().unwrap()
}

pub fn check_run(description: &str, layout: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_tumbl")).args(["check", description, layout]).output().unwrap()
}
