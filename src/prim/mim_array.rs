//! The MiM unit array: units on a pattern inside a dummy ring, their
//! bottom plates on met2 tracks and spines, their top plates on met5 straps.

use crate::desc::{Group, MimArray, Side};
use crate::draw::mim;
use crate::draw::via::{cuts, landing, Along};
use crate::geom::{Rect, GRID};
use crate::layout::{Cell, Library};
use crate::netlist::{um, Circuit};
use crate::place::pattern::{check_routable, grid, Grid, Slot};
use crate::place::spines::{side_spines, Spine};
use crate::place::tracks::assign_tracks;
use crate::prim::built::Built;
use crate::tech::mim_array::*;
use crate::tech::{Layer, CAPM_FOREIGN_MET3_SPACE, CAPM_MET3_ENCLOSURE, CAPM_VIA2_SPACE, CAPM_WIDTH, MET5_SPACE, MET5_WIDTH, MIM_MODEL, VIA2, VIA3, VIA4};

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

impl ArrayGeometry {
    pub fn x(&self, col: usize) -> i64 {
        self.first_x + col as i64 * self.pitch
    }

    pub fn y(&self, row: usize) -> i64 {
        self.first_y + row as i64 * self.pitch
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
        -self.plate / 2 - SHARED_TRACK_DROP
    }

    pub fn via2_y(&self) -> i64 {
        -self.plate / 2 - CAPM_VIA2_SPACE - VIA2_MARGIN - VIA2.size / 2
    }

    fn spine_of(&self, side: Side, net: &str) -> &Spine {
        let spines = match side {
            Side::Left => &self.left,
            Side::Right => &self.right,
        };
        spines.iter().find(|s| s.net == net).expect("every group has its spines")
    }
}

fn check_sizes(d: &MimArray) -> Result<(i64, i64), String> {
    let (plate, pitch) = (d.plate()?, d.pitch()?);
    if plate < CAPM_WIDTH {
        return Err(format!("unit.plate_um: {} um is under the capm minimum width of 1 um", d.unit.plate_um));
    }
    // two met5 straps of the minimum spacing must cross every plate
    let needed = 2 * STRAP_WIDTH + MET5_SPACE + 2 * STRAP_EDGE_MARGIN;
    if plate < needed {
        return Err(format!(
            "unit.plate_um: {} um cannot carry the two met5 straps, which need {} um",
            d.unit.plate_um,
            um(needed)
        ));
    }
    let gap = TAB + CAPM_FOREIGN_MET3_SPACE + GAP_MARGIN;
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

/// Grows an outline size until its half lies on a track of `layer`, and
/// returns it with the share of the growth that goes below or left. Pins
/// mirrored about the centre, and pins that span the outline, then lie on tracks.
fn centred_on_track(size: i64, layer: Layer) -> (i64, i64) {
    let (_, offset, pitch) = layer.tracks().expect("a routing layer");
    let extra = (2 * offset - size).rem_euclid(2 * pitch);
    (size + extra, extra / 2 / GRID * GRID)
}

/// The two via4 cuts that join a unit's top plate to a strap centred at (x, y).
fn via4_pair(x: i64, y: i64) -> Vec<Rect> {
    cuts(&VIA4, x, y, 2, Along::Across)
}

fn unit_cell(name: &str, geo: &ArrayGeometry) -> Cell {
    // Magic cannot stack its MiM contact under via4, so the cuts keep clear
    // of both strap positions; every unit keeps the same array
    let keepout: Vec<Rect> = [geo.strap_offset(), -geo.strap_offset()]
        .into_iter()
        .flat_map(|y| via4_pair(0, y))
        .map(|cut| landing(&VIA4, true, &[cut]).grow(MIMCC_VIA4_MARGIN + VIA3.space))
        .collect();
    mim::unit(name, geo.plate, TAB, &keepout)
}

pub fn build(d: &MimArray) -> Result<Built, String> {
    let (plate, pitch) = check_sizes(d)?;
    let grid = grid(&d.pattern, &d.groups)?;
    check_routable(&grid, &d.groups)?;

    let left = side_spines(&d.groups, Side::Left);
    let right = side_spines(&d.groups, Side::Right);
    let channel = left.iter().chain(&right).map(|s| s.x1).max().unwrap_or(0) + SPINE_MARGIN;
    let natural_x = channel + plate / 2 + CAPM_MET3_ENCLOSURE;
    let natural_y = plate / 2 + EDGE_MARGIN;
    let (width, extra_x) = centred_on_track(2 * natural_x + (grid.cols as i64 - 1) * pitch, Layer::Met4);
    let (height, extra_y) = centred_on_track(2 * natural_y + (grid.rows as i64 - 1) * pitch, Layer::Met3);
    let (first_x, first_y) = (natural_x + extra_x, natural_y + extra_y);
    let right = right
        .into_iter()
        .map(|s| Spine { net: s.net, layer: s.layer, x0: width - s.x1, x1: width - s.x0 })
        .collect();
    let geo = ArrayGeometry { plate, pitch, cols: grid.cols, rows: grid.rows, left, right, first_x, first_y, width, height };

    let outline = Rect::new(0, 0, width, height);
    let unit_name = format!("{}_unit", d.cell);
    let mut top = Cell::new(d.cell.clone());
    draw_array(&mut top, &grid, &d.groups, &d.dummy.net, &geo, &unit_name);
    top.add(Layer::PrBoundary, outline);
    let library = Library { cells: vec![unit_cell(&unit_name, &geo), top] };

    let circuit = circuit(d, &grid, plate);
    Ok(Built { library, circuit, outline, ground: vec![d.dummy.net.clone()] })
}

fn circuit(d: &MimArray, grid: &Grid, plate: i64) -> Circuit {
    let mut circuit = Circuit::new(d.cell.clone());
    for g in d.groups.iter().filter(|g| g.indexed) {
        let count = grid.slots.iter().flatten().flatten().filter(|s| d.groups[s.group].token == g.token).count();
        circuit.ports.extend((0..count).map(|i| format!("{}{i}", g.bottom)));
    }
    circuit.ports.extend(d.groups.iter().map(|g| g.top.clone()));
    circuit.ports.extend(d.groups.iter().filter(|g| !g.indexed && g.bottom != d.dummy.net).map(|g| g.bottom.clone()));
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
    circuit.devices.sort_by_key(|d| natural_key(&d.name));
    circuit
}

fn natural_key(name: &str) -> (String, usize) {
    let digits = name.trim_start_matches(|c: char| !c.is_ascii_digit());
    let prefix = &name[..name.len() - digits.len()];
    (prefix.to_string(), digits.parse().unwrap_or(0))
}
/// Places every unit, then draws the ring, each row's wiring and the side spines.
pub fn draw_array(top: &mut Cell, grid: &Grid, groups: &[Group], dummy: &str, geo: &ArrayGeometry, unit: &str) {
    for row in 0..geo.rows {
        for col in 0..geo.cols {
            top.place(unit, geo.x(col), geo.y(row));
        }
    }
    draw_ring(top, geo, dummy);
    for row in 1..geo.rows - 1 {
        draw_row(top, grid, groups, geo, row);
    }
    draw_side_shields(top, grid, groups, geo);
    for spine in geo.left.iter().chain(&geo.right) {
        let rect = Rect::new(spine.x0, 0, spine.x1, geo.height);
        if spine.net != dummy {
            top.add_pin(&spine.net, spine.layer, rect);
            continue;
        }
        // a bottom spine on the dummy net joins the ring's corner units on
        // met3 and leaves its pins to the ring's
        top.add(spine.layer, rect);
        let (x0, x1) = if spine.x1 < geo.x(0) { (spine.x0, geo.x(0)) } else { (geo.x(geo.cols - 1), spine.x1) };
        for row in [0, geo.rows - 1] {
            let y = geo.y(row);
            top.add(Layer::Met3, Rect::new(x0, y - BRIDGE_WIDTH / 2, x1, y + BRIDGE_WIDTH / 2));
        }
    }
}

/// Two via2 cuts side by side with their met2 landing; met3 comes from the plate or spine.
fn via2_pair(top: &mut Cell, x: i64, y: i64) -> Rect {
    let pair = cuts(&VIA2, x, y, 2, Along::Across);
    let pad = landing(&VIA2, true, &pair);
    for cut in pair {
        top.add(Layer::Via2, cut);
    }
    top.add(Layer::Met2, pad);
    pad
}

fn add_cuts(top: &mut Cell, layer: Layer, cuts: Vec<Rect>) {
    for cut in cuts {
        top.add(layer, cut);
    }
}

/// Joins the ring's plates on met3 and met4 through narrow bridges, with via3
/// in each bridge so that both plates of every dummy sit on the dummy net.
fn draw_ring(top: &mut Cell, geo: &ArrayGeometry, dummy: &str) {
    let half_plate = geo.plate / 2;
    let half_bridge = BRIDGE_WIDTH / 2;
    let last_col = geo.cols - 1;
    let last_row = geo.rows - 1;
    for row in [0, last_row] {
        for col in 0..last_col {
            let y = geo.y(row);
            let (left, right) = (geo.x(col) + half_plate, geo.x(col + 1) - half_plate);
            top.add(Layer::Met3, Rect::new(left + BRIDGE_MET3_INSET, y - half_bridge, right - BRIDGE_MET3_INSET, y + half_bridge));
            top.add(Layer::Met4, Rect::new(left - BRIDGE_MET4_OVERLAP, y - half_bridge, right + BRIDGE_MET4_OVERLAP, y + half_bridge));
            add_cuts(top, Layer::Via3, cuts(&VIA3, (left + right) / 2, y, 2, Along::Up));
        }
    }
    for col in [0, last_col] {
        for row in 0..last_row {
            let x = geo.x(col);
            let (lower, upper) = (geo.y(row) + half_plate, geo.y(row + 1) - half_plate);
            top.add(Layer::Met3, Rect::new(x - half_bridge, lower + BRIDGE_MET3_INSET, x + half_bridge, upper - BRIDGE_MET3_INSET));
            top.add(Layer::Met4, Rect::new(x - half_bridge, lower - BRIDGE_MET4_OVERLAP, x + half_bridge, upper + BRIDGE_MET4_OVERLAP));
            add_cuts(top, Layer::Via3, cuts(&VIA3, x, (lower + upper) / 2, 2, Along::Across));
        }
    }
    // the dummy net reaches the outline at two opposite corners, on met4 tracks
    let x = Layer::Met4.nearest_track(geo.x(0)).expect("met4 has tracks");
    let stub = Rect::new(x - half_bridge, 0, x + half_bridge, geo.y(0));
    top.add_pin(dummy, Layer::Met4, stub);
    let opposite = Rect::new(geo.width - stub.x1, geo.height - stub.y1, geo.width - stub.x0, geo.height);
    top.add_pin(dummy, Layer::Met4, opposite);
}

/// Strips of met4 and met5 on the dummy net in the gap between two rows of
/// different sides keep the top plates and straps of one side from facing the
/// other's. They end on the ring's bridges, the met5 strip through via4.
fn draw_side_shields(top: &mut Cell, grid: &Grid, groups: &[Group], geo: &ArrayGeometry) {
    let sides = |row: usize| -> Vec<Side> {
        let mut found: Vec<Side> = grid.slots[row].iter().flatten().map(|s| groups[s.group].side).collect();
        found.sort_by_key(|s| *s == Side::Right);
        found.dedup();
        found
    };
    let half = SHIELD_WIDTH / 2;
    for row in 1..geo.rows - 2 {
        let (below, above) = (sides(row), sides(row + 1));
        if below.len() == 1 && below == above {
            continue;
        }
        let y = (geo.y(row) + geo.y(row + 1)) / 2;
        let (left, right) = (geo.x(0), geo.x(geo.cols - 1));
        top.add(Layer::Met4, Rect::new(left, y - half, right, y + half));
        top.add(Layer::Met5, Rect::new(left - BRIDGE_WIDTH / 2, y - MET5_WIDTH / 2, right + BRIDGE_WIDTH / 2, y + MET5_WIDTH / 2));
        for x in [left, right] {
            add_cuts(top, Layer::Via4, cuts(&VIA4, x, y, 1, Along::Across));
        }
    }
}

fn draw_row(top: &mut Cell, grid: &Grid, groups: &[Group], geo: &ArrayGeometry, row: usize) {
    let y = geo.y(row);
    let half_track = TRACK_WIDTH / 2;
    let slots: Vec<(usize, Slot)> =
        grid.slots[row].iter().enumerate().filter_map(|(col, s)| s.map(|s| (col, s))).collect();

    // own bottom plates leave on met2 tracks above the via2, toward their side's edge
    let indexed: Vec<(usize, Side)> =
        slots.iter().filter(|(_, s)| s.index.is_some()).map(|(col, s)| (*col, groups[s.group].side)).collect();
    for (col, side, track) in assign_tracks(&indexed) {
        let slot = grid.slots[row][col].expect("indexed units are placed");
        let net = format!("{}{}", groups[slot.group].bottom, slot.index.expect("indexed"));
        let x = geo.x(col);
        let pad = via2_pair(top, x, y + geo.via2_y());
        let track_y = y + geo.track_y(track);
        top.add(Layer::Met2, Rect::new(x - half_track, pad.y1, x + half_track, track_y + half_track));
        let (x0, x1, pin) = match side {
            Side::Left => (0, x + half_track, Rect::new(0, track_y - half_track, PIN_LENGTH, track_y + half_track)),
            Side::Right => (
                x - half_track,
                geo.width,
                Rect::new(geo.width - PIN_LENGTH, track_y - half_track, geo.width, track_y + half_track),
            ),
        };
        top.add(Layer::Met2, Rect::new(x0, track_y - half_track, x1, track_y + half_track));
        top.add_pin(&net, Layer::Met2, pin);
    }

    // a shared bottom net runs on one track in the gap below the plates
    let shared: Vec<(usize, Slot)> = slots.iter().filter(|(_, s)| s.index.is_none()).cloned().collect();
    if let Some((_, first)) = shared.first() {
        let group = &groups[first.group];
        let track_y = y + geo.shared_track_y();
        let mut reach = (i64::MAX, i64::MIN);
        for (col, _) in &shared {
            let x = geo.x(*col);
            let pad = via2_pair(top, x, y + geo.via2_y());
            top.add(Layer::Met2, Rect::new(x - half_track, track_y - half_track, x + half_track, pad.y0));
            reach = (reach.0.min(x - half_track), reach.1.max(x + half_track));
        }
        let spine = geo.spine_of(group.side, &group.bottom);
        let spine_x = (spine.x0 + spine.x1) / 2;
        via2_pair(top, spine_x, track_y);
        let (x0, x1) = match group.side {
            Side::Left => (spine.x0, reach.1),
            Side::Right => (reach.0, spine.x1),
        };
        top.add(Layer::Met2, Rect::new(x0, track_y - half_track, x1, track_y + half_track));
    }

    // top plates join on met5 straps that end on their met4 spines, the
    // indexed group's above the shared group's
    let mut present: Vec<usize> = slots.iter().map(|(_, s)| s.group).collect();
    present.sort();
    present.dedup();
    let half_strap = STRAP_WIDTH / 2;
    let inner_left = geo.x(1) - geo.plate / 2;
    let inner_right = geo.x(geo.cols - 2) + geo.plate / 2;
    for g in present {
        let group = &groups[g];
        let strap_y = if group.indexed { y + geo.strap_offset() } else { y - geo.strap_offset() };
        let spine = geo.spine_of(group.side, &group.top);
        let (x0, x1) = match group.side {
            Side::Left => (spine.x0, inner_right),
            Side::Right => (inner_left, spine.x1),
        };
        top.add(Layer::Met5, Rect::new(x0, strap_y - half_strap, x1, strap_y + half_strap));
        let spine_x = (spine.x0 + spine.x1) / 2;
        add_cuts(top, Layer::Via4, cuts(&VIA4, spine_x, strap_y, 1, Along::Across));
        for (col, _) in slots.iter().filter(|(_, s)| s.group == g) {
            add_cuts(top, Layer::Via4, via4_pair(geo.x(*col), strap_y));
        }
    }
}

