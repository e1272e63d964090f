//! The trim mirror's description: a self-biased cascode nfet mirror whose
//! output is a fixed leg plus four binary legs, each switched by one trim bit.

use serde::Deserialize;

use crate::desc::abba_pair::{Ring, RingKind};
use crate::desc::bounds::{self, MIRROR_PLACES_MAX, MOS_SIZE_MAX_UM};
use crate::tech::{MOS_WIDTH_MIN, POLY_WIDTH};

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub w_um: f64,
    pub l_um: f64,
}

impl Size {
    /// Finger width and gate length in nm.
    pub fn nm(&self, key: &str) -> Result<(i64, i64), String> {
        let w = bounds::size_nm(&format!("{key}.w_um"), self.w_um, MOS_SIZE_MAX_UM)?;
        let l = bounds::size_nm(&format!("{key}.l_um"), self.l_um, MOS_SIZE_MAX_UM)?;
        if w < MOS_WIDTH_MIN {
            return Err(format!("{key}.w_um: {} um is under the least channel width of 0.42 um", self.w_um));
        }
        if l < POLY_WIDTH {
            return Err(format!("{key}.l_um: {} um is under the least gate length of 0.15 um", self.l_um));
        }
        Ok((w, l))
    }
}

/// A leg of the mirror: the reference, the fixed output leg, or the trim leg of one bit.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Leg {
    Reference,
    Fixed,
    Trim(usize),
}

impl Leg {
    pub fn token(&self) -> String {
        match self {
            Leg::Reference => "R".into(),
            Leg::Fixed => "F".into(),
            Leg::Trim(bit) => (1usize << bit).to_string(),
        }
    }
}

/// One place of the mirror row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Token {
    Unit(Leg),
    Dummy,
}

pub const TRIM_BITS: usize = 4;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TrimMirror {
    pub cell: String,
    pub primitive: String,
    /// IBIAS: the reference's drain and every gate of the mirror and its cascodes.
    pub input: String,
    pub output: String,
    /// The dummies and the substrate ring.
    pub ground: String,
    /// Gates of the switches of the 1, 2, 4 and 8 unit legs.
    pub trim: Vec<String>,
    /// The mirror rows as drawn, one line a row and one token a unit: R, F,
    /// 1, 2, 4, 8 or d for a dummy.
    pub units: String,
    pub mirror: Size,
    pub cascode: Size,
    pub switch: Size,
}

impl TrimMirror {
    /// The rows of the mirror from the top down.
    pub fn rows(&self) -> Result<Vec<Vec<Token>>, String> {
        let mut rows = Vec::new();
        for line in self.units.lines().filter(|l| !l.trim().is_empty()) {
            rows.push(parse_row(line)?);
        }
        if rows.is_empty() {
            return Err("units: the mirror has no row".into());
        }
        Ok(rows)
    }

    pub fn tokens(&self) -> Result<Vec<Token>, String> {
        Ok(self.rows()?.concat())
    }

    /// Mirror units of `leg` in every row.
    pub fn count(&self, leg: Leg) -> usize {
        self.tokens().map(|t| t.iter().filter(|t| **t == Token::Unit(leg)).count()).unwrap_or(0)
    }

    /// Units that a leg is drawn for in the cascode and switch rows: the
    /// binary weight of a trim leg, the mirror's count for the others.
    pub fn weight(&self, leg: Leg) -> usize {
        match leg {
            Leg::Trim(bit) => 1 << bit,
            _ => self.count(leg),
        }
    }

    /// Every leg, the reference first and the largest trim leg next to the fixed one.
    pub fn legs(&self) -> Vec<Leg> {
        let mut legs = vec![Leg::Reference, Leg::Fixed];
        legs.extend((0..TRIM_BITS).rev().map(Leg::Trim));
        legs
    }

    /// The node between a leg's mirror units and its cascodes.
    pub fn tail_net(&self, leg: Leg) -> String {
        match leg {
            Leg::Reference => "XREF".into(),
            Leg::Fixed => "XFIX".into(),
            Leg::Trim(bit) => format!("X{}", 1usize << bit),
        }
    }

    /// The drain of a leg's cascodes: the input for the reference, the output for the fixed leg.
    pub fn drain_net(&self, leg: Leg) -> String {
        match leg {
            Leg::Reference => self.input.clone(),
            Leg::Fixed => self.output.clone(),
            Leg::Trim(bit) => format!("D{}", 1usize << bit),
        }
    }

    pub fn ring(&self) -> Ring {
        Ring { kind: RingKind::Substrate, net: self.ground.clone() }
    }

    pub fn ports(&self) -> Vec<String> {
        self.keyed_ports().into_iter().map(|(_, net)| net).collect()
    }

    /// Each port with the key that names it.
    fn keyed_ports(&self) -> Vec<(String, String)> {
        let mut ports = vec![("input".to_string(), self.input.clone()), ("output".to_string(), self.output.clone())];
        ports.extend(self.trim.iter().enumerate().map(|(bit, net)| (format!("trim[{bit}]"), net.clone())));
        ports.push(("ground".to_string(), self.ground.clone()));
        ports
    }

    pub fn validate(&self) -> Result<(), String> {
        self.mirror.nm("mirror")?;
        self.cascode.nm("cascode")?;
        self.switch.nm("switch")?;
        if self.trim.len() != TRIM_BITS {
            return Err(format!("trim: {} nets given, the mirror has {TRIM_BITS} trim bits", self.trim.len()));
        }
        let rows = self.rows()?;
        bounds::count("units", rows.iter().map(|r| r.len()).sum(), MIRROR_PLACES_MAX, "places of the mirror rows")?;
        for (k, row) in rows.iter().enumerate() {
            if row.len() != rows[0].len() {
                return Err(format!("units: row {k} has {} places and row 0 has {}, so the rows would not line up", row.len(), rows[0].len()));
            }
        }
        let tokens = rows.concat();
        for leg in [Leg::Reference, Leg::Fixed] {
            if !tokens.contains(&Token::Unit(leg)) {
                return Err(format!("units: no {} unit in the row", leg.token()));
            }
        }
        let keyed = self.keyed_ports();
        for (i, (key, net)) in keyed.iter().enumerate() {
            if !super::name::plain_name(net) {
                return Err(format!("{key}: '{net}' is not a plain net name"));
            }
            if let Some((first, _)) = keyed[..i].iter().find(|(_, n)| n == net) {
                return Err(format!("{first} and {key} are both '{net}', and each port takes a net of its own"));
            }
        }
        let ports = self.ports();
        for leg in self.legs() {
            for inner in [self.tail_net(leg), self.drain_net(leg)] {
                if ports.contains(&inner) && inner != self.input && inner != self.output {
                    return Err(format!("'{inner}' is a port and an inner node of the {} leg", leg.token()));
                }
            }
        }
        Ok(())
    }
}

fn parse_row(line: &str) -> Result<Vec<Token>, String> {
    let mut tokens = Vec::new();
    for word in line.split_whitespace() {
        let token = match word {
            "R" => Token::Unit(Leg::Reference),
            "F" => Token::Unit(Leg::Fixed),
            "d" => Token::Dummy,
            other => match (0..TRIM_BITS).find(|bit| (1usize << bit).to_string() == other) {
                Some(bit) => Token::Unit(Leg::Trim(bit)),
                None => return Err(format!("units: '{other}' is not one of R, F, 1, 2, 4, 8, d")),
            },
        };
        tokens.push(token);
    }
    Ok(tokens)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror(units: &str) -> TrimMirror {
        let size = |w_um, l_um| Size { w_um, l_um };
        TrimMirror {
            cell: "m".into(),
            primitive: "trim_mirror".into(),
            input: "IBIAS".into(),
            output: "OUT".into(),
            ground: "VSS".into(),
            trim: (0..4).map(|b| format!("TRIM{b}")).collect(),
            units: units.into(),
            mirror: size(1.0, 3.0),
            cascode: size(4.0, 0.5),
            switch: size(1.0, 0.15),
        }
    }

    #[test]
    fn trim_legs_take_their_binary_weight_whatever_the_row_holds() {
        let m = mirror("d R F 4 4 4 d");
        assert_eq!(m.validate(), Ok(()));
        assert_eq!(m.count(Leg::Trim(2)), 3);
        assert_eq!(m.weight(Leg::Trim(2)), 4);
        assert_eq!(m.weight(Leg::Trim(3)), 8);
        assert_eq!(m.weight(Leg::Fixed), 1);
    }

    #[test]
    fn an_unknown_token_or_a_port_named_twice_is_refused() {
        assert!(mirror("R F 3").validate().unwrap_err().contains("'3'"));
        let mut m = mirror("R F");
        m.output = "TRIM1".into();
        assert_eq!(m.validate().unwrap_err(), "output and trim[1] are both 'TRIM1', and each port takes a net of its own");
        let mut m = mirror("R F");
        m.output = "IBIAS".into();
        assert!(m.validate().unwrap_err().starts_with("input and output are both 'IBIAS'"));
        let mut m = mirror("R F");
        m.trim[0] = "D8".into();
        assert!(m.validate().unwrap_err().contains("inner node"));
    }
}
