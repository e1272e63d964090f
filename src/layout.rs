//! Cells of rectangles, instances, labels and pins.

use std::collections::{BTreeSet, HashMap};

use crate::geom::{Point, Rect, Transform};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

/// A port of the cell: a rectangle of drawn metal that carries the net's label.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub instances: Vec<Instance>,
    pub pins: Vec<Pin>,
    /// Names of inner nets: text alone, on the label datatype, never a port.
    pub labels: Vec<Pin>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn place(&mut self, cell: &str, x: i64, y: i64) {
        self.instances.push(Instance { cell: cell.to_string(), transform: Transform::translate(x, y) });
    }

    /// Adds the pin rectangle as drawn metal too, so the label always sits on metal.
    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.add(layer, rect);
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Names the net of the metal under the middle of `rect`, which must be drawn already.
    pub fn add_label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn label_point(pin: &Pin) -> Point {
        let c = pin.rect.center2();
        Point::new(c.x / 2, c.y / 2)
    }
}

/// Cells of one build, the top cell last.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn top(&self) -> &Cell {
        self.cells.last().expect("a library holds its top cell")
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Every layer that a cell draws on, its instances' included, each cell
    /// visited once however often it is placed.
    pub fn layers_of(&self, name: &str) -> BTreeSet<Layer> {
        let mut seen = HashMap::new();
        self.collect_layers(name, &mut seen)
    }

    fn collect_layers(&self, name: &str, seen: &mut HashMap<String, BTreeSet<Layer>>) -> BTreeSet<Layer> {
        if let Some(done) = seen.get(name) {
            return done.clone();
        }
        let cell = self.cell(name).expect("instances name cells of the library");
        let mut layers: BTreeSet<Layer> = cell.shapes.iter().map(|s| s.layer).collect();
        layers.extend(cell.pins.iter().map(|p| p.layer));
        for inst in &cell.instances {
            layers.extend(self.collect_layers(&inst.cell, seen));
        }
        seen.insert(name.to_string(), layers.clone());
        layers
    }
}
