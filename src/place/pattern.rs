//! Unit slots of a pattern inside its dummy ring.

use crate::desc::Group;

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

