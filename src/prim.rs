//! Primitive generators. Each turns a description into a cell library, its
//! circuit and the outline of its abstract.

use crate::desc::{Description, Group, MimArray, Side};
use crate::geom::{um_to_nm, Rect, GRID};
use crate::layout::{Cell, Library};
use crate::netlist::{um, Circuit};
use crate::tech::*;
use crate::tile;

pub struct Built {
    pub library: Library,
    pub circuit: Circuit,
    pub outline: Rect,
    pub ground: Vec<String>,
}

pub fn build(description: &Description) -> Result<Built, String> {
    match description {
        Description::MimArray(d) => mim_array(d),
    }
}

/// A vertical spine beside the array, on the left side; the right side is its mirror.
#[derive(Clone, Debug)]
pub struct Spine {
    pub net: String,
    pub layer: Layer,
    pub x0: i64,
    pub x1: i64,
}

/// Placement grid and the side channels of a MiM array, in nm.
#[derive(Clone, Debug)]
pub struct ArrayGeometry {
    pub plate: i64,
    pub pitch: i64,
    pub cols: usize,
    pub rows: usize,
    pub left: Vec<Spine>,
    pub right: Vec<Spine>,
    pub first_x: i64,
    pub first_y: i64,
    pub width: i64,
    pub height: i64,
}

pub const PIN_LENGTH: i64 = 1000;
pub const SPINE_WIDTH: i64 = 2000;
pub const SPINE_PITCH: i64 = 3000;
pub const SPINE_MARGIN: i64 = 1000;
/// Met3 below each plate that holds its via2, beyond the capm.
pub const TAB: i64 = 500;
pub const TRACK_WIDTH: i64 = 200;
pub const TRACK_PITCH: i64 = 500;
pub const STRAP_WIDTH: i64 = 2000;
pub const BRIDGE_WIDTH: i64 = 2000;
pub const SHIELD_WIDTH: i64 = 1000;
pub const VIA3_PITCH: i64 = 500;

impl ArrayGeometry {
    pub fn x(&self, col: usize) -> i64 {
        self.first_x + col as i64 * self.pitch
    }

    pub fn y(&self, row: usize) -> i64 {
        self.first_y + row as i64 * self.pitch
    }

    /// Met3 outline of a unit's bottom plate about its centre.
    pub fn bottom_plate(&self) -> Rect {
        let half = self.plate / 2 + CAPM_MET3_ENCLOSURE;
        Rect::new(-half, -(self.plate / 2 + TAB), half, half)
    }

    /// Centre of the upper strap; the lower one is its mirror.
    pub fn strap_offset(&self) -> i64 {
        (self.plate / 4) / GRID * GRID
    }

    /// Centre of track `track` above the via2, about the unit's centre.
    pub fn track_y(&self, track: usize) -> i64 {
        -self.plate / 2 + TRACK_PITCH + track as i64 * TRACK_PITCH
    }

    /// Centre of the shared bottom net's track, in the gap below the plate.
    pub fn shared_track_y(&self) -> i64 {
        -self.plate / 2 - 1000
    }

    pub fn via2_y(&self) -> i64 {
        -self.plate / 2 - CAPM_VIA2_SPACE - 50 - VIA2_SIZE / 2
    }

    pub fn spine(&self, side: Side, index: usize) -> (i64, i64) {
        let s = match side {
            Side::Left => &self.left[index],
            Side::Right => &self.right[index],
        };
        (s.x0, s.x1)
    }
}

fn check_sizes(d: &MimArray) -> Result<(i64, i64), String> {
    let plate = um_to_nm(d.unit.plate_um)
        .filter(|v| *v > 0)
        .ok_or_else(|| format!("unit.plate_um: {} is not a positive size on the 5 nm grid", d.unit.plate_um))?;
    let pitch = um_to_nm(d.unit.pitch_um)
        .filter(|v| *v > 0)
        .ok_or_else(|| format!("unit.pitch_um: {} is not a positive size on the 5 nm grid", d.unit.pitch_um))?;
    if plate < CAPM_WIDTH {
        return Err(format!("unit.plate_um: {} um is under the capm minimum width of 1 um", d.unit.plate_um));
    }
    // two met5 straps of the minimum spacing must cross every plate
    let needed = 2 * STRAP_WIDTH + MET5_SPACE + 2 * 1000;
    if plate < needed {
        return Err(format!(
            "unit.plate_um: {} um cannot carry the two met5 straps, which need {} um",
            d.unit.plate_um,
            um(needed)
        ));
    }
    if plate > 100_000 {
        return Err(format!("unit.plate_um: {} um is larger than the 100 um the router was drawn for", d.unit.plate_um));
    }
    // the tab, capm.2b and capm.11 spacing, and the shared track in the gap
    let gap = TAB + CAPM_FOREIGN_MET3_SPACE + 160;
    if pitch - plate < gap {
        return Err(format!(
            "unit.pitch_um: {} um leaves {} um between plates, at least {} um are needed",
            d.unit.pitch_um,
            um(pitch - plate),
            um(gap)
        ));
    }
    Ok((plate, pitch))
}

fn check_groups(d: &MimArray) -> Result<(), String> {
    if d.groups.is_empty() {
        return Err("group: no groups".into());
    }
    let mut nets: Vec<&str> = vec![d.dummy.net.as_str()];
    for (i, g) in d.groups.iter().enumerate() {
        let key = format!("group[{i}]");
        if g.token.is_empty() || !g.token.chars().all(|c| c.is_ascii_alphabetic()) {
            return Err(format!("{key}.token: '{}' must be letters only", g.token));
        }
        if d.groups.iter().filter(|o| o.token == g.token).count() > 1 {
            return Err(format!("{key}.token: '{}' is used by two groups", g.token));
        }
        let mirror = d
            .groups
            .iter()
            .find(|o| o.token == g.mirror)
            .ok_or_else(|| format!("{key}.mirror: '{}' names no group", g.mirror))?;
        if mirror.mirror != g.token || mirror.indexed != g.indexed || mirror.side == g.side {
            return Err(format!(
                "{key}.mirror: '{}' must mirror '{}' back, be indexed alike and leave on the other side",
                g.mirror, g.token
            ));
        }
        for net in [g.top.as_str(), g.bottom.as_str()] {
            if net.is_empty() || !net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(format!("{key}: '{net}' is not a plain net name"));
            }
        }
        nets.push(&g.top);
        if !g.indexed {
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

fn side_spines(groups: &[Group], side: Side) -> Vec<Spine> {
    let mut spines = Vec::new();
    let mut x = SPINE_WIDTH;
    let on_side: Vec<&Group> = groups.iter().filter(|g| g.side == side).collect();
    for g in &on_side {
        spines.push(Spine { net: g.top.clone(), layer: Layer::Met4, x0: x, x1: x + SPINE_WIDTH });
        x += SPINE_PITCH;
    }
    for g in on_side.iter().filter(|g| !g.indexed) {
        spines.push(Spine { net: g.bottom.clone(), layer: Layer::Met3, x0: x, x1: x + SPINE_WIDTH });
        x += SPINE_PITCH;
    }
    spines
}

fn unit_cell(name: &str, geo: &ArrayGeometry) -> Cell {
    let mut cell = Cell::new(name);
    cell.add(Layer::Capm, Rect::centered(0, 0, geo.plate, geo.plate));
    cell.add(Layer::Met3, geo.bottom_plate());
    cell.add(Layer::Met4, Rect::centered(0, 0, geo.plate, geo.plate));
    cell
}

fn via3_cell(name: &str, geo: &ArrayGeometry) -> Cell {
    let mut cell = Cell::new(name);
    let room = geo.plate - 2 * CAPM_VIA3_ENCLOSURE;
    let count = (room - VIA3_SIZE) / VIA3_PITCH + 1;
    let span = (count - 1) * VIA3_PITCH + VIA3_SIZE;
    let start = -span / 2 / GRID * GRID;
    // Magic cannot stack its MiM contact under via4, so the cuts keep clear
    // of both strap positions; every unit keeps the same array
    let clearance = VIA4_MET4_ENCLOSURE + 60 + VIA3_SPACE;
    let keepout: Vec<Rect> = [geo.strap_offset(), -geo.strap_offset()]
        .into_iter()
        .flat_map(|y| via4_cuts(0, y))
        .map(|r| r.grow(clearance))
        .collect();
    for i in 0..count {
        for j in 0..count {
            let x = start + i * VIA3_PITCH;
            let y = start + j * VIA3_PITCH;
            let cut = Rect::new(x, y, x + VIA3_SIZE, y + VIA3_SIZE);
            if keepout.iter().all(|k| !k.touches(&cut)) {
                cell.add(Layer::Via3, cut);
            }
        }
    }
    cell
}

/// The two via4 cuts that join a unit's top plate to a strap centred at (x, y).
pub fn via4_cuts(x: i64, y: i64) -> [Rect; 2] {
    let half = VIA4_SIZE / 2;
    let offset = (VIA4_SIZE + VIA4_SPACE) / 2;
    [-offset, offset].map(|dx| Rect::new(x + dx - half, y - half, x + dx + half, y + half))
}

fn mim_array(d: &MimArray) -> Result<Built, String> {
    let (plate, pitch) = check_sizes(d)?;
    check_groups(d)?;
    let grid = tile::grid(&d.pattern, &d.groups)?;
    tile::check_routable(&grid, &d.groups)?;

    let left = side_spines(&d.groups, Side::Left);
    let right = side_spines(&d.groups, Side::Right);
    let channel = left.len().max(right.len()) as i64 * SPINE_PITCH + SPINE_WIDTH;
    let first_x = channel + SPINE_MARGIN + plate / 2 + CAPM_MET3_ENCLOSURE;
    let first_y = plate / 2 + 1500;
    let width = 2 * first_x + (grid.cols as i64 - 1) * pitch;
    let height = 2 * first_y + (grid.rows as i64 - 1) * pitch;
    let right = right
        .into_iter()
        .map(|s| Spine { net: s.net, layer: s.layer, x0: width - s.x1, x1: width - s.x0 })
        .collect();
    let geo = ArrayGeometry { plate, pitch, cols: grid.cols, rows: grid.rows, left, right, first_x, first_y, width, height };

    let unit_name = format!("{}_unit", d.cell);
    let via3_name = format!("{}_via3", d.cell);
    let mut top = Cell::new(d.cell.clone());
    tile::draw_array(&mut top, &grid, &d.groups, &d.dummy.net, &geo, &unit_name, &via3_name);
    let library = Library { cells: vec![unit_cell(&unit_name, &geo), via3_cell(&via3_name, &geo), top] };

    let mut circuit = Circuit::new(d.cell.clone());
    for g in d.groups.iter().filter(|g| g.indexed) {
        let count = grid.slots.iter().flatten().flatten().filter(|s| d.groups[s.group].token == g.token).count();
        circuit.ports.extend((0..count).map(|i| format!("{}{i}", g.bottom)));
    }
    circuit.ports.extend(d.groups.iter().map(|g| g.top.clone()));
    circuit.ports.extend(d.groups.iter().filter(|g| !g.indexed).map(|g| g.bottom.clone()));
    circuit.ports.push(d.dummy.net.clone());

    let size = vec![("w", um(plate)), ("l", um(plate))];
    let mut shared_count = vec![0usize; d.groups.len()];
    for row in (1..grid.rows - 1).rev() {
        for col in 1..grid.cols - 1 {
            let Some(slot) = grid.slots[row][col] else { continue };
            let g = &d.groups[slot.group];
            let (name, bottom) = match slot.index {
                Some(i) => (format!("{}{i}", g.token), format!("{}{i}", g.bottom)),
                None => {
                    shared_count[slot.group] += 1;
                    (format!("{}{}", g.token, shared_count[slot.group] - 1), g.bottom.clone())
                }
            };
            circuit.add(&name, MIM_MODEL, &[&g.top, &bottom], &size);
        }
    }
    circuit.devices.sort_by(|a, b| natural_key(&a.name).cmp(&natural_key(&b.name)));

    let outline = Rect::new(0, 0, width, height);
    Ok(Built { library, circuit, outline, ground: vec![d.dummy.net.clone()] })
}

fn natural_key(name: &str) -> (String, usize) {
    let digits = name.trim_start_matches(|c: char| !c.is_ascii_digit());
    let prefix = &name[..name.len() - digits.len()];
    (prefix.to_string(), digits.parse().unwrap_or(0))
}
