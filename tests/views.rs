use lef21::{LefGeometry, LefShape};

fn rects(layers: &[lef21::LefLayerGeometries], layer: &str) -> Vec<[f64; 4]> {
    let mut out = Vec::new();
    for l in layers.iter().filter(|l| l.layer_name == layer) {
        for g in &l.geometries {
            if let LefGeometry::Shape(LefShape::Rect(a, b)) = g {
                let v = |d: &lef21::LefDecimal| d.to_string().parse::<f64>().unwrap();
                out.push([v(&a.x), v(&a.y), v(&b.x), v(&b.y)]);
            }
        }
    }
    out
}

fn overlap(a: &[f64; 4], b: &[f64; 4]) -> bool {
    a[0] < b[2] && b[0] < a[2] && a[1] < b[3] && b[1] < a[3]
}

#[test]
fn every_pin_reaches_the_outline_unblocked() {
    let views = tumbl::generate("cells/dac_caparray.toml".as_ref()).unwrap();
    let path = std::env::temp_dir().join(format!("tumbl-views-{}.lef", std::process::id()));
    std::fs::write(&path, &views.lef).unwrap();
    let lef = lef21::LefLibrary::open(&path).unwrap();
    std::fs::remove_file(&path).ok();
    let mac = &lef.macros[0];
    let size = mac.size.as_ref().unwrap();
    let (width, height): (f64, f64) = (size.0.to_string().parse().unwrap(), size.1.to_string().parse().unwrap());
    assert_eq!(mac.pins.len(), 35);
    for pin in &mac.pins {
        let layers = &pin.ports[0].layers;
        let mut reaches = false;
        for layer in layers {
            for r in rects(std::slice::from_ref(layer), &layer.layer_name) {
                reaches |= r[0] == 0.0 || r[1] == 0.0 || r[2] == width || r[3] == height;
                let blocked: Vec<[f64; 4]> =
                    rects(&mac.obs, &layer.layer_name).into_iter().filter(|o| overlap(o, &r)).collect();
                assert!(blocked.is_empty(), "pin {} is under blockage {blocked:?}", pin.name);
            }
        }
        assert!(reaches, "pin {} does not reach the outline", pin.name);
    }
}
