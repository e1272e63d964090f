//! Cells of rectangles, instances, labels and pins.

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

    /// Every shape of the top cell with instances flattened.
    pub fn flatten(&self) -> Vec<Shape> {
        let mut out = Vec::new();
        self.flatten_into(self.top(), &Transform::translate(0, 0), &mut out);
        out
    }

    fn flatten_into(&self, cell: &Cell, at: &Transform, out: &mut Vec<Shape>) {
        for s in &cell.shapes {
            out.push(Shape { layer: s.layer, rect: at.apply_rect(&s.rect) });
        }
        for inst in &cell.instances {
            let child = self.cell(&inst.cell).expect("instances name cells of the library");
            self.flatten_into(child, &at.compose(&inst.transform), out);
        }
    }

    /// Bounding box of all drawn shapes.
    pub fn bbox(&self) -> Option<Rect> {
        self.flatten().iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}
