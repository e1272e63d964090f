//! Cells built from instances of other cells. A composite without a tile
//! plan gives its schematic alone: a subcircuit of X instances, one line for
//! every instance, never a multiplier.

use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

use crate::desc::{self, Composite, Description};
use crate::netlist::Circuit;
use crate::prim;

/// Ports and ground ports of the cells met so far, by cell name.
struct Resolver {
    folder: PathBuf,
    ports: HashMap<String, (Vec<String>, Vec<String>)>,
    open: Vec<String>,
}

impl Resolver {
    fn ports_of(&mut self, cell: &str) -> Result<(Vec<String>, Vec<String>), String> {
        if let Some(ports) = self.ports.get(cell) {
            return Ok(ports.clone());
        }
        if self.open.iter().any(|c| c == cell) {
            return Err(format!("cell {cell} contains itself through {}", self.open.join(" > ")));
        }
        let path = self.folder.join(format!("{cell}.toml"));
        if !path.is_file() {
            return Err(format!("cell {cell} has no description {}", path.display()));
        }
        let description = desc::load(&path)?;
        if description.cell() != cell {
            return Err(format!("{} describes cell '{}', not {cell}", path.display(), description.cell()));
        }
        let ports = match &description {
            Description::Composite(inner) => {
                self.open.push(cell.to_string());
                let circuit = self.circuit(inner).map_err(|e| format!("{}: {e}", path.display()))?;
                self.open.pop();
                (circuit.ports, vec![inner.ground.clone()])
            }
            primitive => {
                let built = prim::build(primitive).map_err(|e| format!("{}: {e}", path.display()))?;
                (built.circuit.ports, built.ground)
            }
        };
        self.ports.insert(cell.to_string(), ports.clone());
        Ok(ports)
    }

    /// A composite that its description's loading has validated.
    fn circuit(&mut self, composite: &Composite) -> Result<Circuit, String> {
        let mut circuit = Circuit::new(composite.cell.clone());
        circuit.ports = composite.ports.clone();
        let mut reach: BTreeMap<&str, Vec<String>> = BTreeMap::new();
        for (i, instance) in composite.instances.iter().enumerate() {
            let key = format!("instance[{i}]");
            let (ports, grounds) = self.ports_of(&instance.cell).map_err(|e| format!("{key}.cell: {e}"))?;
            if let Some(extra) = instance.nets.keys().find(|p| !ports.contains(p)) {
                return Err(format!("{key}.nets.{extra}: {} has no port {extra}", instance.cell));
            }
            let mut terminals = Vec::new();
            for port in &ports {
                let net = instance.nets.get(port).ok_or_else(|| {
                    format!("{key}.nets: port {port} of {} ({}) is not connected", instance.cell, instance.name)
                })?;
                reach.entry(net.as_str()).or_default().push(format!("{}.{port}", instance.name));
                terminals.push(net.as_str());
            }
            // an instance's substrate taps are on its ground, so that net is the composite's ground
            for port in &grounds {
                let net = &instance.nets[port];
                if *net != composite.ground {
                    return Err(format!(
                        "{key}.nets.{port}: the ground of {} ({}) goes to '{net}', not to the ground net {}",
                        instance.cell, instance.name, composite.ground
                    ));
                }
            }
            circuit.add(&instance.name, &instance.cell, &terminals, &[]);
        }
        for (i, port) in composite.ports.iter().enumerate() {
            if !reach.contains_key(port.as_str()) {
                return Err(format!("ports[{i}]: '{port}' reaches no instance"));
            }
        }
        // a net on one terminal alone is a wire left open
        for (net, terminals) in &reach {
            if terminals.len() == 1 && !composite.ports.iter().any(|p| p == net) {
                return Err(format!("instance: net '{net}' reaches only {}", terminals[0]));
            }
        }
        Ok(circuit)
    }
}

/// The schematic of a composite whose instance cells are described beside it in `folder`.
pub fn schematic(composite: &Composite, folder: &Path) -> Result<Circuit, String> {
    composite.validate()?;
    let mut resolver = Resolver { folder: folder.to_path_buf(), ports: HashMap::new(), open: vec![composite.cell.clone()] };
    resolver.circuit(composite)
}
