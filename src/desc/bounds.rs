//! The largest sizes and counts that a description may give. Every one is
//! checked before anything is drawn, so that an absurd description is
//! refused with its key instead of exhausting memory. At these bounds the
//! largest cell stays under 50 mm on a side, against the 2.1 m that a GDS
//! record of 1 nm units holds.

use crate::geom::um_to_nm;

/// Finger width and gate length of a MOS device.
pub const MOS_SIZE_MAX_UM: f64 = 100.0;
/// Fingers of one device of a pair.
pub const FINGERS_MAX: usize = 200;
/// Places of the trim mirror's rows, dummies included.
pub const MIRROR_PLACES_MAX: usize = 400;
/// Body length of a res_xhigh_po segment.
pub const RES_LENGTH_MAX_UM: f64 = 500.0;
/// Segments of a resistor array, dummies not counted.
pub const SEGMENTS_MAX: usize = 2000;
/// Rows of a resistor array.
pub const RES_ROWS_MAX: usize = 50;
/// Plate side of a MiM unit, the largest that the array's routing was drawn for.
pub const MIM_PLATE_MAX_UM: f64 = crate::tech::mim_array::PLATE_MAX as f64 / 1000.0;
/// Pitch of the MiM units.
pub const MIM_PITCH_MAX_UM: f64 = 200.0;
/// Rows, and places in a row, of a MiM pattern, the dummy ring not counted.
pub const MIM_SIDE_MAX: usize = 32;
/// Capm of a MiM array with its dummy ring, which the geometry check's
/// memory follows through the top-plate cuts (4.2 GB at 11.6 mm2).
pub const MIM_AREA_MAX_UM2: f64 = 100_000.0;

/// A size in nm, positive, on the 5 nm grid and at most `max_um`.
pub fn size_nm(key: &str, um: f64, max_um: f64) -> Result<i64, String> {
    if um > max_um {
        return Err(format!("{key}: {} um is more than the {max_um} um that a description may give", short(um)));
    }
    um_to_nm(um).filter(|v| *v > 0).ok_or_else(|| format!("{key}: {} is not a positive size on the 5 nm grid", short(um)))
}

/// A count of at most `max`, of the things that `what` names.
pub fn count(key: &str, value: usize, max: usize, what: &str) -> Result<(), String> {
    if value > max {
        return Err(format!("{key}: {value} is more than the {max} {what} that a description may give"));
    }
    Ok(())
}

/// A value for a message, in exponent form when it is huge.
fn short(value: f64) -> String {
    if value.abs() >= 1e6 {
        format!("{value:e}")
    } else {
        format!("{value}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_size_just_past_its_bound_is_refused_and_one_at_it_is_not() {
        assert_eq!(size_nm("w_um", 100.0, MOS_SIZE_MAX_UM), Ok(100_000));
        assert!(size_nm("w_um", 100.005, MOS_SIZE_MAX_UM).unwrap_err().starts_with("w_um: 100.005 um is more than"));
        assert_eq!(size_nm("w_um", 1e300, MOS_SIZE_MAX_UM).unwrap_err(), "w_um: 1e300 um is more than the 100 um that a description may give");
        assert!(size_nm("w_um", f64::INFINITY, MOS_SIZE_MAX_UM).unwrap_err().starts_with("w_um: inf um is more than"));
        assert!(size_nm("w_um", f64::NAN, MOS_SIZE_MAX_UM).unwrap_err().contains("not a positive size"));
        assert!(size_nm("w_um", -1.0, MOS_SIZE_MAX_UM).unwrap_err().contains("not a positive size"));
    }

    #[test]
    fn a_count_just_past_its_bound_is_refused() {
        assert_eq!(count("fingers", FINGERS_MAX, FINGERS_MAX, "fingers a device"), Ok(()));
        assert_eq!(
            count("fingers", FINGERS_MAX + 1, FINGERS_MAX, "fingers a device").unwrap_err(),
            "fingers: 201 is more than the 200 fingers a device that a description may give"
        );
    }
}
