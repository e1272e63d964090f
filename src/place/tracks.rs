//! Channel tracks for units that leave a row.

use crate::desc::Side;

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
