//! The ABBA pair's description: two matched devices, or one alone, in one
//! finger row inside its guard rings.

use serde::Deserialize;

use crate::desc::bounds::{self, FINGERS_MAX, MOS_SIZE_MAX_UM};
use crate::tech::{MosKind, MOS_WIDTH_MIN, POLY_WIDTH};

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub gate: String,
    pub drain: String,
    /// Only where the two devices have sources of their own.
    pub source: Option<String>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum RingKind {
    /// p+ tap on the substrate
    Substrate,
    /// n+ tap in an n-well that holds the core
    Nwell,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub kind: RingKind,
    pub net: String,
}

#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum GateContacts {
    #[default]
    Bottom,
    Both,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AbbaPair {
    pub cell: String,
    pub primitive: String,
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    /// Fingers of each device.
    pub fingers: usize,
    /// The common source; absent where each device names its own.
    pub source: Option<String>,
    pub bulk: String,
    /// The substrate ring's net and, for an nfet row, the bulk.
    pub ground: String,
    /// Gate and outer diffusion of the two end dummies, which must be the bulk.
    pub dummy_gate: String,
    /// Gate contacts below the row only, or above it too.
    #[serde(default)]
    pub gate_contacts: GateContacts,
    pub a: Device,
    pub b: Option<Device>,
    /// Innermost first.
    #[serde(rename = "ring")]
    pub rings: Vec<Ring>,
}

impl AbbaPair {
    pub fn kind(&self) -> Result<MosKind, String> {
        MosKind::from_device(&self.device)
            .ok_or_else(|| format!("device: '{}' is not one of nfet_01v8, pfet_01v8", self.device))
    }

    /// Finger width in nm.
    pub fn width(&self) -> Result<i64, String> {
        let w = bounds::size_nm("w_um", self.w_um, MOS_SIZE_MAX_UM)?;
        if w < MOS_WIDTH_MIN {
            return Err(format!("w_um: {} um is under the least channel width of 0.42 um", self.w_um));
        }
        Ok(w)
    }

    /// Gate length in nm.
    pub fn length(&self) -> Result<i64, String> {
        let l = bounds::size_nm("l_um", self.l_um, MOS_SIZE_MAX_UM)?;
        if l < POLY_WIDTH {
            return Err(format!("l_um: {} um is under the least gate length of 0.15 um", self.l_um));
        }
        Ok(l)
    }

    pub fn devices(&self) -> Vec<&Device> {
        std::iter::once(&self.a).chain(self.b.as_ref()).collect()
    }

    /// The source of a device, common or its own.
    pub fn source_of<'a>(&'a self, device: &'a Device) -> &'a str {
        self.source.as_deref().or(device.source.as_deref()).expect("validated: every device has a source")
    }

    /// Every net of the cell, in port order.
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        let mut add = |net: &str| {
            if !ports.iter().any(|p| p == net) {
                ports.push(net.to_string());
            }
        };
        for d in self.devices() {
            add(&d.gate);
        }
        for d in self.devices() {
            add(&d.drain);
        }
        for d in self.devices() {
            add(self.source_of(d));
        }
        add(&self.bulk);
        add(&self.dummy_gate);
        for r in &self.rings {
            add(&r.net);
        }
        ports
    }

    pub fn validate(&self) -> Result<(), String> {
        let kind = self.kind()?;
        self.width()?;
        self.length()?;
        if self.fingers == 0 {
            return Err("fingers: a device needs at least one finger".into());
        }
        bounds::count("fingers", self.fingers, FINGERS_MAX, "fingers a device")?;
        if self.b.is_some() && self.fingers % 2 != 0 {
            return Err(format!("fingers: {} per device cannot make A B B A, which takes an even count", self.fingers));
        }
        match (&self.source, self.devices().iter().all(|d| d.source.is_some())) {
            (Some(_), _) if self.devices().iter().any(|d| d.source.is_some()) => {
                return Err("source: a common source and a device's own source are both given".into())
            }
            (None, false) => return Err("source: missing, give a common source or one for each device".into()),
            _ => {}
        }
        for (key, device) in [("a", Some(&self.a)), ("b", self.b.as_ref())] {
            if let Some(device) = device {
                if device.drain == self.source_of(device) {
                    return Err(format!("{key}.drain: '{}' is the device's source too, which shorts it", device.drain));
                }
            }
        }
        let mut names = vec![self.a.name.as_str()];
        if let Some(b) = &self.b {
            names.push(&b.name);
            if b.name == self.a.name {
                return Err(format!("b.name: '{}' is the name of a too", b.name));
            }
            if b.drain == self.a.drain {
                return Err(format!("b.drain: '{}' is the drain of a too, which makes one device", b.drain));
            }
        }
        for name in names {
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric()) {
                return Err(format!("device name '{name}' must be letters and digits"));
            }
        }
        for net in self.ports() {
            if !super::name::plain_name(&net) {
                return Err(format!("'{net}' is not a plain net name"));
            }
        }
        if self.dummy_gate != self.bulk {
            return Err(format!(
                "dummy_gate: '{}' must be the bulk {}, which keeps the end dummies off",
                self.dummy_gate, self.bulk
            ));
        }
        self.validate_rings(kind)
    }

    /// A pfet row sits in an n-well ring on its bulk, and every core sits in
    /// a substrate ring last, on the ground net. An nfet row's one ring is
    /// its bulk, so its bulk is on the ground net too.
    fn validate_rings(&self, kind: MosKind) -> Result<(), String> {
        let kinds: Vec<RingKind> = self.rings.iter().map(|r| r.kind).collect();
        let want = match kind {
            MosKind::Pfet => vec![RingKind::Nwell, RingKind::Substrate],
            MosKind::Nfet => vec![RingKind::Substrate],
        };
        if kinds != want {
            return Err(format!("ring: a {} row takes the rings {want:?}, innermost first, not {kinds:?}", self.device));
        }
        if self.rings[0].net != self.bulk {
            return Err(format!("ring: the innermost ring is the bulk, {} and not {}", self.bulk, self.rings[0].net));
        }
        // the substrate ties the ground to every tap, so no signal terminal may be on it
        for device in self.devices() {
            let mut signals = vec![("drain", device.drain.as_str()), ("gate", device.gate.as_str())];
            if kind == MosKind::Pfet {
                signals.push(("source", self.source_of(device)));
            }
            if let Some((terminal, _)) = signals.iter().find(|(_, net)| **net == self.ground) {
                return Err(format!("ground: '{}' is the {terminal} of {}, which the substrate would tie to the taps", self.ground, device.name));
            }
        }
        if kind == MosKind::Pfet && self.bulk == self.ground {
            return Err(format!("ground: '{}' is the n-well of the pfet row, which the substrate would short to", self.ground));
        }
        let last = self.rings.len() - 1;
        if self.rings[last].net != self.ground {
            return Err(format!(
                "ring[{last}].net: the substrate ring is on {}, not on the ground net {}",
                self.rings[last].net, self.ground
            ));
        }
        Ok(())
    }
}
