//! The trim mirror's check: every gate told apart by its nets and traced
//! through its cascode to its switch, the units of each leg counted, each
//! leg's centroid against the reference's, the dummies at both ends of every
//! row and the ring around each row.

use std::collections::{BTreeMap, HashMap};

use crate::check::abba_pair::{centroid, channels, gate, Gate};
use crate::check::mim_array::CENTROID_LIMIT_NM;
use crate::check::report::verdict;
use crate::check::ring::{check_row_rings, RingResult};
use crate::check::trace::Nets;
use crate::desc::{Leg, TrimMirror};
use crate::geom::Rect;
use crate::io::gds_read::{read_flat, Flat};
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    Unit(Leg),
    Cascode(Leg),
    Switch(usize),
    Dummy,
}

#[derive(Clone, Debug, PartialEq)]
pub struct RowResult {
    /// Centre of the row's channels, in nm.
    pub y: i64,
    pub gates: usize,
    pub dummies: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LegResult {
    pub leg: Leg,
    pub units: usize,
    pub cascodes: usize,
    pub switches: usize,
    /// Distance of the units' centroid from the reference's, in nm.
    pub offset: Option<f64>,
    /// Distance of the cascodes' centroid from the reference cascodes', in nm.
    pub cascode_offset: Option<f64>,
}

#[derive(Clone, Debug, Default)]
pub struct MirrorReport {
    pub rows: Vec<RowResult>,
    pub legs: Vec<LegResult>,
    pub worst: (f64, String),
    pub rings: Vec<RingResult>,
    pub failures: Vec<String>,
}

impl MirrorReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    pub fn text(&self) -> String {
        let mut out = String::new();
        for row in &self.rows {
            out += &format!("row at y {:.3} um: {} gates, {} dummies\n", row.y as f64 / 1000.0, row.gates, row.dummies);
        }
        for leg in &self.legs {
            out += &format!("leg {}: {} units, {} cascodes, {} switches", leg.leg.token(), leg.units, leg.cascodes, leg.switches);
            if let Some(offset) = leg.offset {
                out += &format!(", centroid {offset:.1} nm from the reference's");
            }
            if let Some(offset) = leg.cascode_offset {
                out += &format!(", cascodes {offset:.1} nm from the reference's");
            }
            out += "\n";
        }
        out += &format!("worst centroid offset {:.1} nm ({}), limit {CENTROID_LIMIT_NM} nm\n", self.worst.0, self.worst.1);
        for ring in &self.rings {
            out += &ring.line();
        }
        out += &verdict(&self.failures);
        out
    }
}

fn name_of(leg: Leg, d: &TrimMirror) -> String {
    match leg {
        Leg::Reference => "the reference".into(),
        Leg::Fixed => "the fixed leg".into(),
        Leg::Trim(bit) => format!("the {} leg ({})", 1usize << bit, d.trim[bit]),
    }
}

/// Judges a flattened layout against its description.
pub fn check_mirror(flat: &Flat, d: &TrimMirror) -> Result<MirrorReport, String> {
    let mut nets = Nets::trace(flat)?;
    let diff = nets.pieces(Layer::Diff);
    let gates: Vec<Gate> = channels(flat).iter().map(|parts| gate(parts, &diff, &mut nets)).collect();
    if gates.is_empty() {
        return Err(format!("no gates (diff under poly) in cell {}", flat.top));
    }
    let mut report = MirrorReport::default();
    let ground = d.ground.as_str();
    let named = |g: &Gate, net: &str| g.terminals.iter().position(|t| t.as_deref() == Some(net));
    let other = |g: &Gate, k: usize| g.terminal_nets[1 - k];

    // parts by gate net; cascodes and units wait for their legs
    let mut parts: Vec<Option<Part>> = vec![None; gates.len()];
    let mut leg_drains: HashMap<usize, Leg> = HashMap::new();
    for (i, g) in gates.iter().enumerate() {
        if let Some(fault) = &g.fault {
            report.failures.push(fault.clone());
            continue;
        }
        let net = g.net.as_deref().unwrap_or("");
        if net == ground {
            parts[i] = Some(Part::Dummy);
        } else if let Some(bit) = d.trim.iter().position(|t| t == net) {
            match named(g, &d.output).and_then(|k| other(g, k)) {
                Some(drain) => {
                    parts[i] = Some(Part::Switch(bit));
                    leg_drains.insert(drain, Leg::Trim(bit));
                }
                None => report.failures.push(format!("{} is a switch that does not reach {}", g.describe(), d.output)),
            }
        } else if net != d.input {
            report.failures.push(format!("{} belongs to no device", g.describe()));
        }
    }

    // cascodes: the reference's drains on the input, the fixed leg's on the output, a trim leg's on its switch
    let mut tails: HashMap<usize, Leg> = HashMap::new();
    for (i, g) in gates.iter().enumerate() {
        if g.fault.is_some() || g.net.as_deref() != Some(d.input.as_str()) || named(g, ground).is_some() {
            continue;
        }
        let found = if let Some(k) = named(g, &d.input) {
            Some((Leg::Reference, other(g, k)))
        } else if let Some(k) = named(g, &d.output) {
            Some((Leg::Fixed, other(g, k)))
        } else {
            (0..2).find_map(|k| g.terminal_nets[k].and_then(|n| leg_drains.get(&n)).map(|leg| (*leg, other(g, k))))
        };
        match found {
            Some((leg, Some(tail))) => {
                parts[i] = Some(Part::Cascode(leg));
                if let Some(known) = tails.insert(tail, leg).filter(|known| *known != leg) {
                    report.failures.push(format!("{} joins the tail nodes of {} and {}", g.describe(), name_of(known, d), name_of(leg, d)));
                }
            }
            _ => report.failures.push(format!("{} is a cascode that leads to no leg", g.describe())),
        }
    }
    for (i, g) in gates.iter().enumerate() {
        if g.fault.is_some() || g.net.as_deref() != Some(d.input.as_str()) {
            continue;
        }
        let Some(k) = named(g, ground) else { continue };
        match other(g, k).and_then(|tail| tails.get(&tail)) {
            Some(leg) => parts[i] = Some(Part::Unit(*leg)),
            None => report.failures.push(format!("{} is a mirror unit that drives no cascode", g.describe())),
        }
    }

    // rows, each with a dummy at both ends
    let mut rows: BTreeMap<(i64, i64), Vec<usize>> = BTreeMap::new();
    for (i, g) in gates.iter().enumerate() {
        rows.entry((g.rect.y0, g.rect.y1)).or_default().push(i);
    }
    let mut row_diffusion: Vec<Vec<Rect>> = Vec::new();
    for ((y0, y1), members) in &mut rows {
        members.sort_by_key(|i| gates[*i].rect.x0);
        let dummies = members.iter().filter(|i| parts[**i] == Some(Part::Dummy)).count();
        report.rows.push(RowResult { y: (y0 + y1) / 2, gates: members.len(), dummies });
        for (end, i) in [("first", members[0]), ("last", members[members.len() - 1])] {
            if parts[i] != Some(Part::Dummy) {
                report.failures.push(format!("the {end} gate of the row at y {:.3} um, {}, is not a dummy on {ground}", (y0 + y1) as f64 / 2000.0, gates[i].describe()));
            }
        }
        let band = Rect::new(i64::MIN / 4, *y0, i64::MAX / 4, *y1);
        row_diffusion.push(flat.shapes.iter().filter(|s| s.layer == Layer::Diff && s.rect.overlaps(&band)).map(|s| s.rect).collect());
    }

    // counts and centroids
    let of = |part: Part| -> Vec<&Gate> { gates.iter().zip(&parts).filter(|(_, p)| **p == Some(part)).map(|(g, _)| g).collect() };
    let origin_of = |part: Part| {
        let members = of(part);
        (!members.is_empty()).then(|| centroid(&members, (0, 0)))
    };
    let (origin, cascode_origin) = (origin_of(Part::Unit(Leg::Reference)), origin_of(Part::Cascode(Leg::Reference)));
    let apart = |part: Part, from: Option<(f64, f64)>| match (from, origin_of(part)) {
        (Some(o), Some(c)) => Some((c.0 - o.0).hypot(c.1 - o.1)),
        _ => None,
    };
    for leg in d.legs() {
        let units = of(Part::Unit(leg)).len();
        let cascodes = of(Part::Cascode(leg)).len();
        let switches = match leg {
            Leg::Trim(bit) => of(Part::Switch(bit)).len(),
            _ => 0,
        };
        let weight = match leg {
            Leg::Trim(bit) => 1 << bit,
            _ => d.count(leg),
        };
        if units != weight {
            report.failures.push(format!("{} has {units} mirror units, not {weight}", name_of(leg, d)));
        }
        if cascodes != weight {
            report.failures.push(format!("{} has {cascodes} cascodes, not {weight}", name_of(leg, d)));
        }
        if matches!(leg, Leg::Trim(_)) && switches != 2 * weight {
            report.failures.push(format!("{} has {switches} switch fingers, not {}", name_of(leg, d), 2 * weight));
        }
        let reference = leg == Leg::Reference;
        let offset = apart(Part::Unit(leg), origin).filter(|_| !reference);
        let cascode_offset = apart(Part::Cascode(leg), cascode_origin).filter(|_| !reference);
        for (what, found) in [("", offset), ("the cascodes of ", cascode_offset)] {
            let Some(found) = found else { continue };
            let place = format!("{what}{}", name_of(leg, d));
            if found > report.worst.0 || report.worst.1.is_empty() {
                report.worst = (found, place.clone());
            }
            if found > CENTROID_LIMIT_NM {
                report.failures.push(format!("the centroid of {place} lies {found:.1} nm from the reference's, which exceeds {CENTROID_LIMIT_NM} nm"));
            }
        }
        report.legs.push(LegResult { leg, units, cascodes, switches, offset, cascode_offset });
    }

    report.rings = check_row_rings(flat, &mut nets, &d.ring(), &row_diffusion, &mut report.failures);
    Ok(report)
}

/// Reads the GDS, traces its nets and judges the mirror.
pub fn check_mirror_gds(path: &std::path::Path, d: &TrimMirror) -> Result<MirrorReport, String> {
    let flat = read_flat(path)?;
    check_mirror(&flat, d).map_err(|e| format!("{}: {e}", path.display()))
}
