//! TUMBL: matched unit-cell arrays for SKY130, from one description to
//! netlist, GDS and LEF.

// base
pub mod geom;
pub mod tech;

// data
pub mod desc;
pub mod layout;
pub mod netlist;

// output
pub mod io;

// drawing and placement
pub mod draw;
pub mod place;

// primitives
pub mod prim;

// composites
pub mod compose;

// checks
pub mod check;

use std::path::{Path, PathBuf};

/// The three views of one cell, in memory until every one of them is made.
pub struct Views {
    pub cell: String,
    pub spice: String,
    pub gds: Vec<u8>,
    pub lef: String,
}

/// What one description gives: every view of a primitive, or the netlist
/// alone of a composite whose layout comes with its tile plan.
pub enum Output {
    Layout(Views),
    Schematic { cell: String, spice: String },
}

impl Output {
    pub fn cell(&self) -> &str {
        match self {
            Output::Layout(views) => &views.cell,
            Output::Schematic { cell, .. } => cell,
        }
    }

    pub fn spice(&self) -> &str {
        match self {
            Output::Layout(views) => &views.spice,
            Output::Schematic { spice, .. } => spice,
        }
    }
}

pub fn build(description: &Path) -> Result<Output, String> {
    let source = description.display().to_string();
    match desc::load(description)? {
        desc::Description::Composite(composite) => {
            let folder = description.parent().unwrap_or(Path::new("."));
            let circuit = compose::schematic(&composite, folder).map_err(|e| format!("{source}: {e}"))?;
            let spice = circuit.to_spice(&format!("tumbl build {source}"));
            Ok(Output::Schematic { cell: composite.cell, spice })
        }
        primitive => views_of(&primitive, &source).map(Output::Layout),
    }
}

/// Every view of a primitive cell.
pub fn generate(description: &Path) -> Result<Views, String> {
    let source = description.display().to_string();
    let parsed = desc::load(description)?;
    if let desc::Description::Composite(composite) = &parsed {
        return Err(format!("{source}: {} is a schematic, whose layout views come with its tile plan", composite.cell));
    }
    views_of(&parsed, &source)
}

fn views_of(parsed: &desc::Description, source: &str) -> Result<Views, String> {
    let built = prim::build(parsed).map_err(|e| format!("{source}: {e}"))?;
    let by = format!("tumbl build {source}");
    let ground: Vec<&str> = built.ground.iter().map(|s| s.as_str()).collect();
    Ok(Views {
        cell: parsed.cell().to_string(),
        spice: built.circuit.to_spice(&by),
        gds: io::gds::to_bytes(&built.library)?,
        lef: io::lef::to_string(&built.library, &built.outline, &ground, &by)?,
    })
}

/// Writes the views under `out`, each through a temporary name, so that a
/// failure leaves no partial view behind.
pub fn write_views(output: &Output, out: &Path) -> Result<Vec<PathBuf>, String> {
    let netlist = (out.join("netlist").join(format!("{}.spice", output.cell())), output.spice().as_bytes());
    let targets = match output {
        Output::Layout(views) => vec![
            netlist,
            (out.join("gds").join(format!("{}.gds", views.cell)), views.gds.as_slice()),
            (out.join("lef").join(format!("{}.lef", views.cell)), views.lef.as_bytes()),
        ],
        Output::Schematic { .. } => vec![netlist],
    };
    let mut staged = Vec::new();
    for (path, bytes) in &targets {
        let parent = path.parent().expect("views live in folders");
        let temporary = path.with_extension("partial");
        let result = std::fs::create_dir_all(parent).and_then(|_| std::fs::write(&temporary, bytes));
        if let Err(e) = result {
            for t in &staged {
                std::fs::remove_file(t).ok();
            }
            std::fs::remove_file(&temporary).ok();
            return Err(format!("{}: {e}", path.display()));
        }
        staged.push(temporary);
    }
    let mut written = Vec::new();
    for ((path, _), temporary) in targets.iter().zip(&staged) {
        if let Err(e) = std::fs::rename(temporary, path) {
            // a set with one view missing is worse than none
            for done in &written {
                std::fs::remove_file(done).ok();
            }
            for left in &staged {
                std::fs::remove_file(left).ok();
            }
            return Err(format!("{}: {e}", path.display()));
        }
        written.push(path.clone());
    }
    Ok(written)
}
