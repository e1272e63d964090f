//! GDS writing through gds21.

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::geom::{Orient, Rect};
use crate::io::gds_read::DB_UNIT_M;
use crate::layout::{Cell, Library};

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
    for label in &cell.labels {
        let datatype = label.layer.label_datatype().ok_or_else(|| format!("label {} is not on a layer that takes text", label.net))?;
        let at = Cell::label_point(label);
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.net.clone(),
            layer: label.layer.gds().0,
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Point, Transform};
    use crate::tech::Layer;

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
        let flat = crate::io::gds_read::read_flat(&path).unwrap();
        let capm: Vec<Rect> = flat.shapes.iter().filter(|s| s.layer == Layer::Capm).map(|s| s.rect).collect();
        assert!(capm.contains(&Rect::new(5000, 0, 6000, 2000)));
        assert!(capm.contains(&Rect::new(-2000, 0, 0, 1000)));
        let text = crate::io::gds_read::Text { layer: Layer::Met3, text: "A".into(), at: Point::new(200, 200) };
        assert_eq!(flat.texts, vec![text]);
        std::fs::remove_dir_all(&dir).ok();
    }
}
