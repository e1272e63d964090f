//! GDS writing through gds21, and a flattening reader for the checks.

use std::collections::{HashMap, HashSet};

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::geom::{Orient, Point, Rect, Transform};
use crate::layout::{Cell, Library, Shape};
use crate::tech::Layer;

const DB_UNIT_M: f64 = 1e-9;

fn fixed_dates() -> GdsDateTimes {
    // a fixed stamp keeps rebuilt files byte for byte equal
    let stamp = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("valid date");
    GdsDateTimes { modified: stamp, accessed: stamp }
}

fn coord(v: i64) -> Result<i32, String> {
    i32::try_from(v).map_err(|_| format!("coordinate {v} nm does not fit a GDS record"))
}

fn boundary(layer: (i16, i16), r: &Rect) -> Result<GdsElement, String> {
    let xy = vec![
        GdsPoint::new(coord(r.x0)?, coord(r.y0)?),
        GdsPoint::new(coord(r.x1)?, coord(r.y0)?),
        GdsPoint::new(coord(r.x1)?, coord(r.y1)?),
        GdsPoint::new(coord(r.x0)?, coord(r.y1)?),
        GdsPoint::new(coord(r.x0)?, coord(r.y0)?),
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

fn strans(orient: Orient) -> Option<GdsStrans> {
    if orient == Orient::R0 {
        return None;
    }
    let angle = orient.quarter_turns() as f64 * 90.0;
    Some(GdsStrans {
        reflected: orient.reflected(),
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle: (angle != 0.0).then_some(angle),
    })
}

fn gds_struct(cell: &Cell) -> Result<GdsStruct, String> {
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = fixed_dates();
    for shape in &cell.shapes {
        s.elems.push(boundary(shape.layer.gds(), &shape.rect)?);
    }
    for inst in &cell.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: GdsPoint::new(coord(inst.transform.offset.x)?, coord(inst.transform.offset.y)?),
            strans: strans(inst.transform.orient),
            ..Default::default()
        }));
    }
    for pin in &cell.pins {
        let datatype = pin.layer.pin_datatype().ok_or_else(|| format!("pin {} is not on a routing layer", pin.net))?;
        s.elems.push(boundary((pin.layer.gds().0, datatype), &pin.rect)?);
        let at = Cell::label_point(pin);
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: pin.layer.gds().0,
            texttype: datatype,
            xy: GdsPoint::new(coord(at.x)?, coord(at.y)?),
            ..Default::default()
        }));
    }
    Ok(s)
}

/// The library as GDS bytes, children ahead of parents.
pub fn to_bytes(lib: &Library) -> Result<Vec<u8>, String> {
    let mut gds = GdsLibrary::new(lib.top().name.clone());
    gds.dates = fixed_dates();
    gds.units = GdsUnits::new(1e-3, DB_UNIT_M);
    for cell in &lib.cells {
        gds.structs.push(gds_struct(cell)?);
    }
    let mut bytes = Vec::new();
    gds.write(&mut bytes).map_err(|e| format!("GDS writer: {e}"))?;
    Ok(bytes)
}

/// A text found on a routing layer's pin or label purpose.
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
    pub shapes: Vec<Shape>,
    pub texts: Vec<Text>,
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

/// Reads a GDS file and flattens its single top cell. Polygons that are not
/// rectangles on a layer the checks read are refused, not passed over.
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

fn placement(strans: &Option<GdsStrans>) -> Result<Orient, String> {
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
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let Some(layer) = Layer::from_gds(b.layer, b.datatype) else { continue };
                let r = rect_of(&b.xy).ok_or_else(|| format!("cell {name}: a polygon on {layer:?} that is not a rectangle"))?;
                flat.shapes.push(Shape { layer, rect: at.apply_rect(&r) });
            }
            GdsElement::GdsBox(b) => {
                if Layer::from_gds(b.layer, b.boxtype).is_some() {
                    return Err(format!("cell {name}: a BOX element on a checked layer"));
                }
            }
            GdsElement::GdsPath(p) => {
                if Layer::from_gds(p.layer, p.datatype).is_some() {
                    return Err(format!("cell {name}: a path on a checked layer"));
                }
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(layer) = Layer::from_gds_text(t.layer, t.texttype) {
                    let p = at.apply(Point::new(t.xy.x as i64, t.xy.y as i64));
                    flat.texts.push(Text { layer, text: t.string.clone(), at: p });
                }
            }
            GdsElement::GdsStructRef(r) => {
                let local = Transform { orient: placement(&r.strans)?, offset: Point::new(r.xy.x as i64, r.xy.y as i64) };
                flatten(structs, &r.name, &at.compose(&local), depth + 1, flat)?;
            }
            GdsElement::GdsArrayRef(r) => {
                let orient = placement(&r.strans)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn round_trip_flattens_instances() {
        let mut unit = Cell::new("unit");
        unit.add(Layer::Capm, Rect::new(0, 0, 1000, 2000));
        let mut top = Cell::new("top");
        top.place("unit", 5000, 0);
        top.instances.push(crate::layout::Instance {
            cell: "unit".into(),
            transform: Transform { orient: Orient::R90, offset: Point::new(0, 0) },
        });
        top.add_pin("A", Layer::Met3, Rect::new(0, 0, 400, 400));
        let lib = Library { cells: vec![unit, top] };
        let dir = std::env::temp_dir().join(format!("tumbl-gds-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("t.gds");
        std::fs::write(&path, to_bytes(&lib).unwrap()).unwrap();
        let flat = read_flat(&path).unwrap();
        let capm: Vec<Rect> = flat.shapes.iter().filter(|s| s.layer == Layer::Capm).map(|s| s.rect).collect();
        assert!(capm.contains(&Rect::new(5000, 0, 6000, 2000)));
        assert!(capm.contains(&Rect::new(-2000, 0, 0, 1000)));
        assert_eq!(flat.texts, vec![Text { layer: Layer::Met3, text: "A".into(), at: Point::new(200, 200) }]);
        std::fs::remove_dir_all(&dir).ok();
    }
}
