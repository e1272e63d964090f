//! A composite description: instances of other cells and the nets between
//! them. Without a tile plan it is the cell's schematic.

use std::collections::{BTreeMap, HashSet};

use serde::Deserialize;

use super::name::plain_name as plain;

/// Instances that one composite may hold.
pub const MAX_INSTANCES: usize = 10_000;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Instance {
    pub name: String,
    /// A cell described by CELL.toml beside the composite's own description.
    pub cell: String,
    /// Port of the instance's cell to the composite's net.
    pub nets: BTreeMap<String, String>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Composite {
    pub cell: String,
    pub ports: Vec<String>,
    /// The port that every instance's ground net goes to.
    pub ground: String,
    #[serde(rename = "instance")]
    pub instances: Vec<Instance>,
}

impl Composite {
    pub fn validate(&self) -> Result<(), String> {
        if self.ports.is_empty() {
            return Err("ports: a composite needs at least one port".into());
        }
        for (i, port) in self.ports.iter().enumerate() {
            if !plain(port) {
                return Err(format!("ports[{i}]: '{port}' is not a plain net name"));
            }
            if self.ports[..i].contains(port) {
                return Err(format!("ports[{i}]: '{port}' is listed twice"));
            }
        }
        if !self.ports.contains(&self.ground) {
            return Err(format!("ground: '{}' is not one of the ports", self.ground));
        }
        if self.instances.is_empty() {
            return Err("instance: a composite needs at least one instance".into());
        }
        if self.instances.len() > MAX_INSTANCES {
            return Err(format!("instance: {} instances, more than the {MAX_INSTANCES} that a composite may hold", self.instances.len()));
        }
        let mut names = HashSet::new();
        for (i, instance) in self.instances.iter().enumerate() {
            let key = format!("instance[{i}]");
            if !plain(&instance.name) {
                return Err(format!("{key}.name: '{}' is not a plain instance name", instance.name));
            }
            if !names.insert(instance.name.as_str()) {
                return Err(format!("{key}.name: '{}' names two instances", instance.name));
            }
            if !plain(&instance.cell) {
                return Err(format!("{key}.cell: '{}' is not a plain cell name", instance.cell));
            }
            if instance.cell == self.cell {
                return Err(format!("{key}.cell: '{}' is the composite itself", instance.cell));
            }
            for (port, net) in &instance.nets {
                if !plain(net) {
                    return Err(format!("{key}.nets.{port}: '{net}' is not a plain net name"));
                }
            }
        }
        Ok(())
    }
}
