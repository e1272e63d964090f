//! The resistor array's description: equal res_xhigh_po segments in rows,
//! each resistor one or more of them in series or in parallel.

use serde::Deserialize;

use crate::desc::bounds::{self, RES_LENGTH_MAX_UM, RES_ROWS_MAX, SEGMENTS_MAX};
use crate::geom::um_to_nm;
use crate::tech::{XHIGH_LENGTH_MIN, XHIGH_WIDTHS};

#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Connect {
    #[default]
    Series,
    Parallel,
}

/// A head of a segment: segments run along y.
#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum End {
    #[default]
    Top,
    Bottom,
}

impl End {
    pub fn other(&self) -> End {
        match self {
            End::Top => End::Bottom,
            End::Bottom => End::Top,
        }
    }

    pub fn word(&self) -> &'static str {
        match self {
            End::Top => "top",
            End::Bottom => "bottom",
        }
    }
}

/// The edge of the cell where a net's pin lies.
#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    #[default]
    Left,
    Right,
}

impl Edge {
    pub fn word(&self) -> &'static str {
        match self {
            Edge::Left => "left",
            Edge::Right => "right",
        }
    }
}

/// One resistor, or with `count` a family of them: member i is the name
/// followed by i, from net a followed by i to net b followed by i.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub name: String,
    pub a: String,
    pub b: String,
    #[serde(default = "one")]
    pub segments: usize,
    #[serde(default)]
    pub connect: Connect,
    /// The head of the first segment that net a leaves from.
    #[serde(default)]
    pub start: End,
    pub count: Option<usize>,
    #[serde(default)]
    pub a_edge: Edge,
    #[serde(default)]
    pub b_edge: Edge,
}

fn one() -> usize {
    1
}

/// A resistor of the cell, families expanded.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub segments: usize,
    pub connect: Connect,
    pub start: End,
    pub a_edge: Edge,
    pub b_edge: Edge,
    /// Index of the entry that gives it.
    pub entry: usize,
}

/// Consecutive segments of one resistor in one row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Piece {
    pub resistor: usize,
    pub segments: usize,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ResArray {
    pub cell: String,
    pub primitive: String,
    pub w_um: f64,
    pub l_um: f64,
    /// The substrate ring, the third terminal of every segment and both
    /// heads of every dummy.
    pub substrate: String,
    /// The net that the substrate must be on.
    pub ground: String,
    /// Bottom row first. Each token names a resistor or a family, which
    /// takes its whole length, or NAME:N for the next N segments of a resistor.
    pub rows: Vec<String>,
    #[serde(rename = "resistor")]
    pub entries: Vec<Entry>,
}

impl ResArray {
    /// Segment width in nm, one of the kit's widths.
    pub fn width(&self) -> Result<i64, String> {
        let w = um_to_nm(self.w_um).filter(|v| *v > 0).ok_or_else(|| format!("w_um: {} is not a positive size on the 5 nm grid", self.w_um))?;
        if !XHIGH_WIDTHS.contains(&w) {
            let list: Vec<String> = XHIGH_WIDTHS.iter().map(|v| format!("{:.2}", *v as f64 / 1000.0)).collect();
            return Err(format!("w_um: {} um is not one of the kit's res_xhigh_po widths {} um", self.w_um, list.join(", ")));
        }
        Ok(w)
    }

    /// Body length in nm, between the contacts of the two heads.
    pub fn length(&self) -> Result<i64, String> {
        let l = bounds::size_nm("l_um", self.l_um, RES_LENGTH_MAX_UM)?;
        if l < XHIGH_LENGTH_MIN {
            return Err(format!("l_um: {} um is under the least body length of 0.51 um", self.l_um));
        }
        Ok(l)
    }

    /// Every resistor, families expanded in index order.
    pub fn resistors(&self) -> Vec<Resistor> {
        let mut out = Vec::new();
        for (entry, e) in self.entries.iter().enumerate() {
            let member = |suffix: String| Resistor {
                name: format!("{}{suffix}", e.name),
                a: format!("{}{suffix}", e.a),
                b: format!("{}{suffix}", e.b),
                segments: e.segments,
                connect: e.connect,
                start: e.start,
                a_edge: e.a_edge,
                b_edge: e.b_edge,
                entry,
            };
            match e.count {
                None => out.push(member(String::new())),
                Some(n) => out.extend((0..n).map(|i| member(i.to_string()))),
            }
        }
        out
    }

    /// The pieces of each row, bottom row first.
    pub fn rows(&self) -> Result<Vec<Vec<Piece>>, String> {
        let resistors = self.resistors();
        let mut placed = vec![0usize; resistors.len()];
        let mut rows = Vec::new();
        for (r, row) in self.rows.iter().enumerate() {
            let key = format!("rows[{r}]");
            let mut pieces = Vec::new();
            for token in row.split_whitespace() {
                let (name, count) = match token.split_once(':') {
                    Some((name, n)) => {
                        let n: usize = n.parse().ok().filter(|n| *n > 0).ok_or_else(|| format!("{key}: '{token}' needs a segment count after the colon"))?;
                        (name, Some(n))
                    }
                    None => (token, None),
                };
                let members: Vec<usize> = match self.entries.iter().position(|e| e.name == name && e.count.is_some()) {
                    Some(family) => (0..resistors.len()).filter(|i| resistors[*i].entry == family).collect(),
                    None => resistors.iter().position(|x| x.name == name).into_iter().collect(),
                };
                if members.is_empty() {
                    return Err(format!("{key}: '{name}' names no resistor"));
                }
                if count.is_some() && members.len() > 1 {
                    return Err(format!("{key}: '{token}' splits a family; give one member"));
                }
                for m in members {
                    let left = resistors[m].segments - placed[m];
                    let take = count.unwrap_or(left);
                    if take == 0 || take > left {
                        return Err(format!("{key}: '{token}' places {take} segments of {}, which has {left} left", resistors[m].name));
                    }
                    if resistors[m].connect == Connect::Parallel && take != resistors[m].segments {
                        return Err(format!("{key}: the parallel resistor {} must lie whole in one row", resistors[m].name));
                    }
                    placed[m] += take;
                    pieces.push(Piece { resistor: m, segments: take });
                }
            }
            if pieces.is_empty() {
                return Err(format!("{key}: the row holds no resistor"));
            }
            rows.push(pieces);
        }
        if let Some(m) = (0..resistors.len()).find(|m| placed[*m] != resistors[*m].segments) {
            return Err(format!("rows: {} has {} of its {} segments placed", resistors[m].name, placed[m], resistors[m].segments));
        }
        Ok(rows)
    }

    /// Every net, in port order: for each entry its a nets, then its b nets, then the substrate.
    pub fn ports(&self) -> Vec<String> {
        let resistors = self.resistors();
        let mut ports: Vec<String> = Vec::new();
        let mut add = |net: &str| {
            if !ports.iter().any(|p| p == net) {
                ports.push(net.to_string());
            }
        };
        for entry in 0..self.entries.len() {
            let members: Vec<&Resistor> = resistors.iter().filter(|r| r.entry == entry).collect();
            for r in &members {
                add(&r.a);
            }
            for r in &members {
                add(&r.b);
            }
        }
        add(&self.substrate);
        ports
    }

    /// The edge of each net's pin.
    pub fn edges(&self) -> Result<Vec<(String, Edge)>, String> {
        let mut edges: Vec<(String, Edge)> = vec![(self.substrate.clone(), Edge::Left)];
        for r in self.resistors() {
            for (net, edge, key) in [(&r.a, r.a_edge, "a_edge"), (&r.b, r.b_edge, "b_edge")] {
                match edges.iter().find(|(n, _)| n == net) {
                    Some((_, e)) if *e != edge => {
                        return Err(format!(
                            "resistor {}: {key} puts {net} on the {} edge, another end of it is on the {} edge",
                            r.name,
                            edge.word(),
                            e.word()
                        ))
                    }
                    Some(_) => {}
                    None => edges.push((net.clone(), edge)),
                }
            }
        }
        Ok(edges)
    }

    pub fn validate(&self) -> Result<(), String> {
        self.width()?;
        self.length()?;
        if self.entries.is_empty() {
            return Err("resistor: no resistors".into());
        }
        if !super::name::plain_name(&self.substrate) {
            return Err(format!("substrate: '{}' is not a plain net name", self.substrate));
        }
        if self.substrate != self.ground {
            return Err(format!(
                "substrate: '{}' is not the ground net {}, and the ring and every segment's body would tie it to the p-substrate",
                self.substrate, self.ground
            ));
        }
        bounds::count("rows", self.rows.len(), RES_ROWS_MAX, "rows")?;
        let mut total = 0usize;
        for (i, e) in self.entries.iter().enumerate() {
            let key = format!("resistor[{i}]");
            let family_ends_in_digit = e.count.is_some() && e.name.ends_with(|c: char| c.is_ascii_digit());
            if e.name.is_empty() || !e.name.chars().all(|c| c.is_ascii_alphanumeric()) || family_ends_in_digit {
                return Err(format!("{key}.name: '{}' must be letters and digits, and a family's must not end in a digit", e.name));
            }
            if e.segments == 0 {
                return Err(format!("{key}.segments: a resistor needs at least one segment"));
            }
            if e.count == Some(0) {
                return Err(format!("{key}.count: a family needs at least one member"));
            }
            bounds::count(&format!("{key}.segments"), e.segments, SEGMENTS_MAX, "segments of an array")?;
            bounds::count(&format!("{key}.count"), e.count.unwrap_or(1), SEGMENTS_MAX, "members of a family")?;
            total += e.segments * e.count.unwrap_or(1);
            bounds::count(&format!("{key}.segments"), total, SEGMENTS_MAX, "segments of an array")?;
            for (net, which) in [(&e.a, "a"), (&e.b, "b")] {
                if !super::name::plain_name(net) {
                    return Err(format!("{key}.{which}: '{net}' is not a plain net name"));
                }
            }
            if e.a == e.b {
                return Err(format!("{key}: a and b are both {}, which shorts the resistor", e.a));
            }
        }
        let resistors = self.resistors();
        let mut names: Vec<&str> = resistors.iter().map(|r| r.name.as_str()).collect();
        names.sort();
        if let Some(w) = names.windows(2).find(|w| w[0] == w[1]) {
            return Err(format!("resistor: {} is named twice", w[0]));
        }
        for r in &resistors {
            if r.a == self.substrate && r.b == self.substrate {
                return Err(format!("resistor {}: both ends on the substrate net make it a dummy", r.name));
            }
        }
        // the generator names the joints inside a resistor NAME_k
        for net in self.ports() {
            if let Some((head, tail)) = net.rsplit_once('_') {
                if names.contains(&head) && is_index(tail) {
                    return Err(format!("net {net} has the name of a joint inside resistor {head}"));
                }
            }
        }
        self.edges()?;
        self.rows()?;
        Ok(())
    }
}

fn is_index(s: &str) -> bool {
    !s.is_empty() && s.chars().all(|c| c.is_ascii_digit()) && (s == "0" || !s.starts_with('0'))
}
