//! Grid placement from a pattern, the dummy ring and channel routing.

use crate::desc::{Group, Side};
use crate::geom::Rect;
use crate::layout::Cell;
use crate::prim::{ArrayGeometry, BRIDGE_WIDTH, PIN_LENGTH, SHIELD_WIDTH, STRAP_WIDTH, TRACK_WIDTH};
use crate::tech::{Layer, MET5_WIDTH, VIA2_MET2_ENCLOSURE, VIA2_SIZE, VIA2_SPACE, VIA3_SIZE, VIA3_SPACE, VIA4_SIZE};

/// One unit position of the pattern: a group and, for an indexed group, the unit's index.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub group: usize,
    pub index: Option<usize>,
}

/// The pattern with the dummy ring around it. `slots[row][col]` counts rows
/// from the bottom and columns from the left; ring positions hold `None`.
#[derive(Clone, Debug)]
pub struct Grid {
    pub cols: usize,
    pub rows: usize,
    pub slots: Vec<Vec<Option<Slot>>>,
}

impl Grid {
    pub fn is_ring(&self, col: usize, row: usize) -> bool {
        col == 0 || row == 0 || col == self.cols - 1 || row == self.rows - 1
    }
}

fn parse_token(token: &str, groups: &[Group]) -> Option<Slot> {
    if let Some(g) = groups.iter().position(|g| !g.indexed && g.token == token) {
        return Some(Slot { group: g, index: None });
    }
    groups.iter().enumerate().find_map(|(g, group)| {
        let digits = token.strip_prefix(group.token.as_str())?;
        let plain = group.indexed && !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit());
        let no_leading_zero = digits == "0" || !digits.starts_with('0');
        (plain && no_leading_zero).then(|| Slot { group: g, index: digits.parse().ok() })
    })
}

/// Reads the pattern, top row first, and surrounds it with the ring.
pub fn grid(pattern: &[String], groups: &[Group]) -> Result<Grid, String> {
    let rows: Vec<Vec<&str>> = pattern.iter().map(|r| r.split_whitespace().collect()).collect();
    let width = rows.first().map_or(0, |r| r.len());
    if rows.is_empty() || width == 0 {
        return Err("pattern: holds no units".into());
    }
    let mut slots = vec![vec![None; width + 2]; rows.len() + 2];
    for (i, row) in rows.iter().enumerate() {
        if row.len() != width {
            return Err(format!("pattern: row {} has {} units, row 1 has {width}", i + 1, row.len()));
        }
        for (j, token) in row.iter().enumerate() {
            let slot = parse_token(token, groups)
                .ok_or_else(|| format!("pattern: row {}, column {}: '{token}' names no group", i + 1, j + 1))?;
            slots[rows.len() - i][j + 1] = Some(slot);
        }
    }
    Ok(Grid { cols: width + 2, rows: rows.len() + 2, slots })
}

/// Checks the pattern against what the router can draw: in each row one
/// indexed group on the upper strap and one shared group on the lower strap
/// and the gap track, and each index of a group once.
pub fn check_routable(grid: &Grid, groups: &[Group]) -> Result<(), String> {
    for row in (1..grid.rows - 1).rev() {
        let mut present: Vec<usize> = grid.slots[row].iter().flatten().map(|s| s.group).collect();
        present.sort();
        present.dedup();
        for (indexed, kind) in [(true, "indexed"), (false, "shared")] {
            let tokens: Vec<&str> =
                present.iter().filter(|g| groups[**g].indexed == indexed).map(|g| groups[*g].token.as_str()).collect();
            if tokens.len() > 1 {
                return Err(format!(
                    "pattern: row {} holds {kind} groups {}, the router takes one of each a row",
                    grid.rows - 1 - row,
                    tokens.join(" and ")
                ));
            }
        }
    }
    for (g, group) in groups.iter().enumerate().filter(|(_, g)| g.indexed) {
        let mut indices: Vec<usize> = grid.slots.iter().flatten().flatten().filter(|s| s.group == g).filter_map(|s| s.index).collect();
        indices.sort();
        if indices.iter().enumerate().any(|(i, v)| i != *v) {
            return Err(format!("pattern: the units of group {} must be numbered 0 to {} once each", group.token, indices.len().saturating_sub(1)));
        }
    }
    Ok(())
}

/// Track numbers for units that leave a row on met2: the unit nearest the
/// exit takes the track nearest the plates' via2, so that no track crosses
/// another unit's jog. Returns (column, exit side, track) for each unit.
pub fn assign_tracks(units: &[(usize, Side)]) -> Vec<(usize, Side, usize)> {
    let mut out = Vec::new();
    for side in [Side::Left, Side::Right] {
        let mut on_side: Vec<usize> = units.iter().filter(|u| u.1 == side).map(|u| u.0).collect();
        on_side.sort();
        if side == Side::Right {
            on_side.reverse();
        }
        out.extend(on_side.into_iter().enumerate().map(|(track, col)| (col, side, track)));
    }
    out
}

/// Places every unit with its via3 array, then draws the ring, each row's
/// wiring and the side spines.
pub fn draw_array(top: &mut Cell, grid: &Grid, groups: &[Group], dummy: &str, geo: &ArrayGeometry, unit: &str, via3: &str) {
    for row in 0..geo.rows {
        for col in 0..geo.cols {
            top.place(unit, geo.x(col), geo.y(row));
            top.place(via3, geo.x(col), geo.y(row));
        }
    }
    draw_ring(top, geo, dummy);
    for row in 1..geo.rows - 1 {
        draw_row(top, grid, groups, geo, row);
    }
    draw_side_shields(top, grid, groups, geo);
    for spine in geo.left.iter().chain(&geo.right) {
        let rect = Rect::new(spine.x0, 0, spine.x1, geo.height);
        top.add_pin(&spine.net, spine.layer, rect);
    }
}

/// Two via2 cuts side by side with their met2 landing; met3 comes from the plate or spine.
fn via2_pair(top: &mut Cell, x: i64, y: i64) -> Rect {
    let half = VIA2_SIZE / 2;
    let offset = (VIA2_SIZE + VIA2_SPACE) / 2;
    for dx in [-offset, offset] {
        top.add(Layer::Via2, Rect::new(x + dx - half, y - half, x + dx + half, y + half));
    }
    let pad = Rect::new(
        x - offset - half - VIA2_MET2_ENCLOSURE,
        y - half - VIA2_MET2_ENCLOSURE,
        x + offset + half + VIA2_MET2_ENCLOSURE,
        y + half + VIA2_MET2_ENCLOSURE,
    );
    top.add(Layer::Met2, pad);
    pad
}

fn via3_pair(top: &mut Cell, x: i64, y: i64, vertical: bool) {
    let half = VIA3_SIZE / 2;
    let offset = (VIA3_SIZE + VIA3_SPACE) / 2;
    for d in [-offset, offset] {
        let (cx, cy) = if vertical { (x, y + d) } else { (x + d, y) };
        top.add(Layer::Via3, Rect::new(cx - half, cy - half, cx + half, cy + half));
    }
}

fn via4_pair(top: &mut Cell, x: i64, y: i64) {
    for cut in crate::prim::via4_cuts(x, y) {
        top.add(Layer::Via4, cut);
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
            top.add(Layer::Met3, Rect::new(left + 100, y - half_bridge, right - 100, y + half_bridge));
            top.add(Layer::Met4, Rect::new(left - 100, y - half_bridge, right + 100, y + half_bridge));
            via3_pair(top, (left + right) / 2, y, true);
        }
    }
    for col in [0, last_col] {
        for row in 0..last_row {
            let x = geo.x(col);
            let (lower, upper) = (geo.y(row) + half_plate, geo.y(row + 1) - half_plate);
            top.add(Layer::Met3, Rect::new(x - half_bridge, lower + 100, x + half_bridge, upper - 100));
            top.add(Layer::Met4, Rect::new(x - half_bridge, lower - 100, x + half_bridge, upper + 100));
            via3_pair(top, x, (lower + upper) / 2, false);
        }
    }
    // the dummy net reaches the outline at two opposite corners
    let stub = Rect::new(geo.x(0) - half_bridge, 0, geo.x(0) + half_bridge, geo.y(0));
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
            let cut = VIA4_SIZE / 2;
            top.add(Layer::Via4, Rect::new(x - cut, y - cut, x + cut, y + cut));
        }
    }
}

fn spine_of<'a>(geo: &'a ArrayGeometry, side: Side, net: &str) -> &'a crate::prim::Spine {
    let spines = match side {
        Side::Left => &geo.left,
        Side::Right => &geo.right,
    };
    spines.iter().find(|s| s.net == net).expect("every group has its spines")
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
        let spine = spine_of(geo, group.side, &group.bottom);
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
        let spine = spine_of(geo, group.side, &group.top);
        let (x0, x1) = match group.side {
            Side::Left => (spine.x0, inner_right),
            Side::Right => (inner_left, spine.x1),
        };
        top.add(Layer::Met5, Rect::new(x0, strap_y - half_strap, x1, strap_y + half_strap));
        let spine_x = (spine.x0 + spine.x1) / 2;
        let half_cut = VIA4_SIZE / 2;
        top.add(Layer::Via4, Rect::new(spine_x - half_cut, strap_y - half_cut, spine_x + half_cut, strap_y + half_cut));
        for (col, _) in slots.iter().filter(|(_, s)| s.group == g) {
            via4_pair(top, geo.x(*col), strap_y);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn outer_units_take_the_lower_tracks() {
        let tracks = assign_tracks(&[(5, Side::Left), (2, Side::Left), (9, Side::Right), (7, Side::Right)]);
        assert!(tracks.contains(&(2, Side::Left, 0)));
        assert!(tracks.contains(&(5, Side::Left, 1)));
        assert!(tracks.contains(&(9, Side::Right, 0)));
        assert!(tracks.contains(&(7, Side::Right, 1)));
    }
}
