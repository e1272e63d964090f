//! A flattening GDS reader for the checks, apart from the writer and the cell model.

use std::collections::{HashMap, HashSet};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::geom::{Orient, Point, Rect, Transform};
use crate::tech::Layer;

pub const DB_UNIT_M: f64 = 1e-9;

/// A drawn rectangle of the flattened top cell. `placement` numbers the
/// placed cell that drew it, for the layers that a reader derives within one cell.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drawn {
    pub layer: Layer,
    pub rect: Rect,
    pub placement: usize,
}

/// A text on a conductor, from its pin, label or drawing purpose.
#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A GDS top cell with its hierarchy flattened.
#[derive(Clone, Debug, Default)]
pub struct Flat {
    pub top: String,
    pub shapes: Vec<Drawn>,
    pub texts: Vec<Text>,
    pub placements: usize,
}

fn rect_of(xy: &[GdsPoint]) -> Option<Rect> {
    let pts: Vec<&GdsPoint> = if xy.len() == 5 && xy[0] == xy[4] { xy[..4].iter().collect() } else { xy.iter().collect() };
    if pts.len() != 4 {
        return None;
    }
    let r = Rect::new(pts[0].x as i64, pts[0].y as i64, pts[2].x as i64, pts[2].y as i64);
    let corners: HashSet<(i64, i64)> = pts.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let want: HashSet<(i64, i64)> = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)].into_iter().collect();
    (corners == want && r.area() > 0).then_some(r)
}

fn known(cell: &str, layer: i16, datatype: i16) -> Result<Layer, String> {
    Layer::from_gds(layer, datatype).map(|(l, _)| l).ok_or_else(|| format!("cell {cell}: GDS layer {layer}/{datatype} is not a layer of the kit"))
}

/// Reads a GDS file and flattens its single top cell. A layer that the kit
/// does not have, or a drawing that is not a rectangle, is refused.
pub fn read_flat(path: &std::path::Path) -> Result<Flat, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("{}: {e}", path.display()))?;
    if bytes.is_empty() {
        return Err(format!("{}: empty file", path.display()));
    }
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| format!("{}: not a readable GDS file ({e})", path.display()))?;
    if (lib.units.db_unit() - DB_UNIT_M).abs() > 1e-15 {
        return Err(format!("{}: database unit {} m, the checks read 1 nm only", path.display(), lib.units.db_unit()));
    }
    let structs: HashMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut referenced = HashSet::new();
    for s in &lib.structs {
        for e in &s.elems {
            match e {
                GdsElement::GdsStructRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                GdsElement::GdsArrayRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                _ => {}
            }
        }
    }
    let tops: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.contains(n)).collect();
    let top = match tops.as_slice() {
        [one] => *one,
        [] => return Err(format!("{}: no top cell", path.display())),
        many => return Err(format!("{}: several top cells ({})", path.display(), many.join(", "))),
    };
    let mut flat = Flat { top: top.to_string(), ..Default::default() };
    flatten(&structs, top, &Transform::translate(0, 0), 0, &mut flat)
        .map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(flat)
}

fn orientation(strans: &Option<GdsStrans>) -> Result<Orient, String> {
    match strans {
        None => Ok(Orient::R0),
        Some(s) => {
            if s.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) {
                return Err("a magnified instance".into());
            }
            Orient::from_gds(s.reflected, s.angle.unwrap_or(0.0)).ok_or_else(|| "an instance at an odd angle".into())
        }
    }
}

fn flatten(
    structs: &HashMap<&str, &GdsStruct>,
    name: &str,
    at: &Transform,
    depth: usize,
    flat: &mut Flat,
) -> Result<(), String> {
    if depth > 64 {
        return Err(format!("cell {name} nests too deep (a loop?)"));
    }
    let s = structs.get(name).ok_or_else(|| format!("cell {name} is referenced but not defined"))?;
    let placement = flat.placements;
    flat.placements += 1;
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                // pin and label rectangles are metal too, as Magic reads them
                let layer = known(name, b.layer, b.datatype)?;
                let r = rect_of(&b.xy).ok_or_else(|| format!("cell {name}: a polygon on {layer:?} that is not a rectangle"))?;
                flat.shapes.push(Drawn { layer, rect: at.apply_rect(&r), placement });
            }
            GdsElement::GdsBox(b) => {
                let layer = known(name, b.layer, b.boxtype)?;
                return Err(format!("cell {name}: a BOX element on {layer:?}"));
            }
            GdsElement::GdsPath(p) => {
                let layer = known(name, p.layer, p.datatype)?;
                return Err(format!("cell {name}: a path on {layer:?}"));
            }
            GdsElement::GdsTextElem(t) => {
                let layer = known(name, t.layer, t.texttype)?;
                if layer.is_conductor() {
                    let p = at.apply(Point::new(t.xy.x as i64, t.xy.y as i64));
                    flat.texts.push(Text { layer, text: t.string.clone(), at: p });
                }
            }
            GdsElement::GdsStructRef(r) => {
                let local = Transform { orient: orientation(&r.strans)?, offset: Point::new(r.xy.x as i64, r.xy.y as i64) };
                flatten(structs, &r.name, &at.compose(&local), depth + 1, flat)?;
            }
            GdsElement::GdsArrayRef(r) => {
                let orient = orientation(&r.strans)?;
                let origin = Point::new(r.xy[0].x as i64, r.xy[0].y as i64);
                let cols = r.cols.max(1) as i64;
                let rows = r.rows.max(1) as i64;
                let col_step = ((r.xy[1].x as i64 - origin.x) / cols, (r.xy[1].y as i64 - origin.y) / cols);
                let row_step = ((r.xy[2].x as i64 - origin.x) / rows, (r.xy[2].y as i64 - origin.y) / rows);
                for i in 0..cols {
                    for j in 0..rows {
                        let offset = Point::new(
                            origin.x + i * col_step.0 + j * row_step.0,
                            origin.y + i * col_step.1 + j * row_step.1,
                        );
                        flatten(structs, &r.name, &at.compose(&Transform { orient, offset }), depth + 1, flat)?;
                    }
                }
            }
            GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}
