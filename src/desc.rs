//! Cell descriptions in TOML.

use serde::Deserialize;

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    Left,
    Right,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub plate_um: f64,
    pub pitch_um: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Dummy {
    pub net: String,
}

/// Units that share a top plate net. An indexed group gives each unit its own
/// bottom plate net, the bottom name followed by the unit's index.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub token: String,
    pub top: String,
    pub bottom: String,
    #[serde(default)]
    pub indexed: bool,
    pub side: Side,
    pub mirror: String,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MimArray {
    pub cell: String,
    pub primitive: String,
    pub pattern: Vec<String>,
    pub unit: Unit,
    pub dummy: Dummy,
    #[serde(rename = "group")]
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Description {
    MimArray(MimArray),
}

impl Description {
    pub fn cell(&self) -> &str {
        match self {
            Description::MimArray(d) => &d.cell,
        }
    }
}

/// Primitives that a description may name, with those not built yet.
const BUILT: &[&str] = &["mim_array"];

pub fn parse(text: &str, source: &str) -> Result<Description, String> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| format!("{source}: {}", one_line(&e)))?;
    let primitive = match table.get("primitive") {
        None => return Err(format!("{source}: primitive: missing, expected one of {}", BUILT.join(", "))),
        Some(toml::Value::String(s)) => s.clone(),
        Some(_) => return Err(format!("{source}: primitive: must be a string")),
    };
    let description = match primitive.as_str() {
        "mim_array" => {
            Description::MimArray(toml::from_str(text).map_err(|e: toml::de::Error| format!("{source}: {}", one_line(&e)))?)
        }
        other => {
            return Err(format!("{source}: primitive: unknown primitive '{other}', expected one of {}", BUILT.join(", ")))
        }
    };
    let cell = description.cell();
    if cell.is_empty() || !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("{source}: cell: '{cell}' is not a plain cell name"));
    }
    Ok(description)
}

pub fn load(path: &std::path::Path) -> Result<Description, String> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: cannot read the description ({e})"))?;
    parse(&text, &source)
}

fn one_line(e: &dyn std::fmt::Display) -> String {
    e.to_string().split_whitespace().collect::<Vec<_>>().join(" ")
}
