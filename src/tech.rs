//! SKY130 layers, design rules and device names used by the generators.
//!
//! Rules are in nm. Where the kit's KLayout deck and Magic's rule set differ,
//! the stricter of the two is kept.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Capm,
}

impl Layer {
    pub const ALL: [Layer; 8] = [
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Capm,
    ];

    /// GDS layer and datatype of the drawing.
    pub fn gds(&self) -> (i16, i16) {
        match self {
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
        }
    }

    /// GDS datatype of pins and their labels, for routing layers.
    pub fn pin_datatype(&self) -> Option<i16> {
        self.is_metal().then_some(16)
    }

    /// GDS datatype of plain text labels, for routing layers.
    pub fn label_datatype(&self) -> Option<i16> {
        self.is_metal().then_some(5)
    }

    pub fn is_metal(&self) -> bool {
        matches!(self, Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Met5)
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    /// Routing layer whose pin or label purpose this is.
    pub fn from_gds_text(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL
            .into_iter()
            .find(|l| l.gds().0 == layer && (l.pin_datatype() == Some(datatype) || l.label_datatype() == Some(datatype)))
    }

    /// Name in the kit's technology LEF.
    pub fn lef_name(&self) -> &'static str {
        match self {
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Via4 => "via4",
            Layer::Met5 => "met5",
            Layer::Capm => "capm",
        }
    }
}

pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

// metals
pub const MET2_WIDTH: i64 = 140;
pub const MET2_SPACE: i64 = 140;
pub const MET3_WIDTH: i64 = 300;
pub const MET3_SPACE_WIDE: i64 = 400;
pub const MET4_WIDTH: i64 = 300;
pub const MET4_SPACE_WIDE: i64 = 400;
pub const MET5_WIDTH: i64 = 1600;
pub const MET5_SPACE: i64 = 1600;

// cuts
pub const VIA2_SIZE: i64 = 200;
pub const VIA2_SPACE: i64 = 200;
pub const VIA2_MET2_ENCLOSURE: i64 = 85;
pub const VIA2_MET3_ENCLOSURE: i64 = 85;
pub const VIA3_SIZE: i64 = 200;
pub const VIA3_SPACE: i64 = 200;
pub const VIA3_MET3_ENCLOSURE: i64 = 90;
pub const VIA3_MET4_ENCLOSURE: i64 = 65;
pub const VIA4_SIZE: i64 = 800;
pub const VIA4_SPACE: i64 = 800;
pub const VIA4_MET4_ENCLOSURE: i64 = 190;
pub const VIA4_MET5_ENCLOSURE: i64 = 310;

// MiM capacitor
pub const CAPM_WIDTH: i64 = 1000;
pub const CAPM_SPACE: i64 = 840;
pub const CAPM_ASPECT_MAX: i64 = 20;
pub const CAPM_MET3_ENCLOSURE: i64 = 140;
pub const CAPM_VIA3_ENCLOSURE: i64 = 140;
/// capm.8 in Magic: 0.1 um from the via2 contact, which is the cut grown by 40 nm.
pub const CAPM_VIA2_SPACE: i64 = 140;
/// capm.2b between bottom plates of different capacitors.
pub const CAPM_PLATE_SPACE: i64 = 1200;
/// capm.11 in Magic, against metal3 of another net.
pub const CAPM_FOREIGN_MET3_SPACE: i64 = 1340;
