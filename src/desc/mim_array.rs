//! The MiM unit array's description.

use serde::Deserialize;

use crate::desc::bounds::{self, MIM_AREA_MAX_UM2, MIM_PITCH_MAX_UM, MIM_PLATE_MAX_UM, MIM_SIDE_MAX};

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
/// bottom plate net, the bottom name followed by the unit's index. A shared
/// group may mirror itself, which keeps it on its one side, and may take the
/// dummy net as its bottom, which makes its units capacitors to that net.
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

impl MimArray {
    /// Plate side in nm.
    pub fn plate(&self) -> Result<i64, String> {
        bounds::size_nm("unit.plate_um", self.unit.plate_um, MIM_PLATE_MAX_UM)
    }

    /// Unit pitch in nm.
    pub fn pitch(&self) -> Result<i64, String> {
        bounds::size_nm("unit.pitch_um", self.unit.pitch_um, MIM_PITCH_MAX_UM)
    }

    /// Tokens, net names and mirror partners, which every reader of the array relies on.
    pub fn validate(&self) -> Result<(), String> {
        self.plate()?;
        self.pitch()?;
        bounds::count("pattern", self.pattern.len(), MIM_SIDE_MAX, "rows of a pattern")?;
        let mut widest = 0;
        for (r, row) in self.pattern.iter().enumerate() {
            let places = row.split_whitespace().count();
            bounds::count(&format!("pattern[{r}]"), places, MIM_SIDE_MAX, "places in a row")?;
            widest = widest.max(places);
        }
        let units = (self.pattern.len() + 2) * (widest + 2);
        let area = units as f64 * self.unit.plate_um * self.unit.plate_um;
        if area > MIM_AREA_MAX_UM2 {
            return Err(format!(
                "pattern: {units} units of {} um with the dummy ring hold {area:.0} um2 of capm, more than the {MIM_AREA_MAX_UM2} um2 that a description may give",
                self.unit.plate_um
            ));
        }
        if self.groups.is_empty() {
            return Err("group: no groups".into());
        }
        let mut nets: Vec<&str> = vec![self.dummy.net.as_str()];
        for (i, g) in self.groups.iter().enumerate() {
            let key = format!("group[{i}]");
            if g.token.is_empty() || !g.token.chars().all(|c| c.is_ascii_alphabetic()) {
                return Err(format!("{key}.token: '{}' must be letters only", g.token));
            }
            if self.groups.iter().filter(|o| o.token == g.token).count() > 1 {
                return Err(format!("{key}.token: '{}' is used by two groups", g.token));
            }
            let mirror = self
                .groups
                .iter()
                .find(|o| o.token == g.mirror)
                .ok_or_else(|| format!("{key}.mirror: '{}' names no group", g.mirror))?;
            let own = mirror.token == g.token;
            if own && g.indexed {
                return Err(format!("{key}.mirror: an indexed group cannot mirror itself, since unit i must face unit i of another group"));
            }
            if !own && (mirror.mirror != g.token || mirror.indexed != g.indexed || mirror.side == g.side) {
                return Err(format!(
                    "{key}.mirror: '{}' must mirror '{}' back, be indexed alike and leave on the other side",
                    g.mirror, g.token
                ));
            }
            for net in [g.top.as_str(), g.bottom.as_str()] {
                if !super::name::plain_name(net) {
                    return Err(format!("{key}: '{net}' is not a plain net name"));
                }
            }
            nets.push(&g.top);
            if !g.indexed && g.bottom != self.dummy.net {
                nets.push(&g.bottom);
            }
        }
        let mut sorted = nets.clone();
        sorted.sort();
        if let Some(w) = sorted.windows(2).find(|w| w[0] == w[1]) {
            return Err(format!("group: net {} is named twice", w[0]));
        }
        Ok(())
    }
}
