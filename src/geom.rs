//! Points, rectangles and transforms in integer nanometres.

/// Manufacturing grid of the kit, in nm.
pub const GRID: i64 = 5;

/// Converts micrometres to nanometres, or `None` when the value is off the grid.
pub fn um_to_nm(um: f64) -> Option<i64> {
    if !um.is_finite() {
        return None;
    }
    let nm = (um * 1000.0).round();
    if (nm - um * 1000.0).abs() > 1e-6 || nm.abs() > 1e12 {
        return None;
    }
    let nm = nm as i64;
    (nm % GRID == 0).then_some(nm)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn centered(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Twice the centre, so that odd sizes stay exact.
    pub fn center2(&self) -> Point {
        Point::new(self.x0 + self.x1, self.y0 + self.y1)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// True when the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// True when the two share area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn contains_point(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

/// What is left of `outer` once `holes` are cut out, as rectangles that
/// neither overlap one another nor any hole.
pub fn subtract(outer: &Rect, holes: &[Rect]) -> Vec<Rect> {
    let holes: Vec<Rect> = holes.iter().filter(|h| h.overlaps(outer)).copied().collect();
    let mut xs: Vec<i64> = vec![outer.x0, outer.x1];
    for h in &holes {
        xs.extend([h.x0.clamp(outer.x0, outer.x1), h.x1.clamp(outer.x0, outer.x1)]);
    }
    xs.sort();
    xs.dedup();
    let mut out = Vec::new();
    for slab in xs.windows(2) {
        let (xa, xb) = (slab[0], slab[1]);
        let mut cuts: Vec<(i64, i64)> =
            holes.iter().filter(|h| h.x0 <= xa && h.x1 >= xb).map(|h| (h.y0.max(outer.y0), h.y1.min(outer.y1))).collect();
        cuts.sort();
        let mut y = outer.y0;
        for (y0, y1) in cuts {
            if y0 > y {
                out.push(Rect::new(xa, y, xb, y0));
            }
            y = y.max(y1);
        }
        if y < outer.y1 {
            out.push(Rect::new(xa, y, xb, outer.y1));
        }
    }
    out
}

/// Orientation of a placed cell, in the GDS sense: mirror about x first, then rotate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    MX,
    MXR90,
    MXR180,
    MXR270,
}

impl Orient {
    pub const ALL: [Orient; 8] = [
        Orient::R0,
        Orient::R90,
        Orient::R180,
        Orient::R270,
        Orient::MX,
        Orient::MXR90,
        Orient::MXR180,
        Orient::MXR270,
    ];

    pub fn from_gds(reflected: bool, angle_deg: f64) -> Option<Orient> {
        let quarter = (angle_deg / 90.0).round();
        if (quarter * 90.0 - angle_deg).abs() > 1e-9 {
            return None;
        }
        let quarter = (quarter as i64).rem_euclid(4);
        Some(match (reflected, quarter) {
            (false, 0) => Orient::R0,
            (false, 1) => Orient::R90,
            (false, 2) => Orient::R180,
            (false, _) => Orient::R270,
            (true, 0) => Orient::MX,
            (true, 1) => Orient::MXR90,
            (true, 2) => Orient::MXR180,
            (true, _) => Orient::MXR270,
        })
    }

    pub fn reflected(&self) -> bool {
        matches!(self, Orient::MX | Orient::MXR90 | Orient::MXR180 | Orient::MXR270)
    }

    pub fn quarter_turns(&self) -> i64 {
        match self {
            Orient::R0 | Orient::MX => 0,
            Orient::R90 | Orient::MXR90 => 1,
            Orient::R180 | Orient::MXR180 => 2,
            Orient::R270 | Orient::MXR270 => 3,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn translate(dx: i64, dy: i64) -> Self {
        Transform { orient: Orient::R0, offset: Point::new(dx, dy) }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, p.y);
        if self.orient.reflected() {
            y = -y;
        }
        for _ in 0..self.orient.quarter_turns() {
            let turned = (-y, x);
            x = turned.0;
            y = turned.1;
        }
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The transform of `inner` seen from outside `self`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let linear = |t: &Transform, p: Point| Transform { orient: t.orient, offset: Point::new(0, 0) }.apply(p);
        let probe = [Point::new(1, 0), Point::new(0, 1)];
        let want: Vec<Point> = probe.iter().map(|p| linear(self, linear(inner, *p))).collect();
        let orient = Orient::ALL
            .into_iter()
            .find(|o| {
                let t = Transform { orient: *o, offset: Point::new(0, 0) };
                probe.iter().zip(&want).all(|(p, w)| t.apply(*p) == *w)
            })
            .expect("the eight orientations form a group");
        Transform { orient, offset: self.apply(inner.offset) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_conversion() {
        assert_eq!(um_to_nm(11.0), Some(11000));
        assert_eq!(um_to_nm(0.005), Some(5));
        assert_eq!(um_to_nm(0.003), None);
        assert_eq!(um_to_nm(f64::NAN), None);
    }

    #[test]
    fn subtract_leaves_exactly_the_rest() {
        let outer = Rect::new(0, 0, 100, 50);
        let holes = [Rect::new(0, 10, 20, 20), Rect::new(10, 15, 30, 40), Rect::new(90, -5, 120, 60)];
        let pieces = subtract(&outer, &holes);
        let covered: i64 = pieces.iter().map(|p| p.area()).sum();
        // the two left holes overlap on 10 x 5
        assert_eq!(covered, 100 * 50 - (200 + 500 - 50) - 500);
        for (i, p) in pieces.iter().enumerate() {
            assert!(outer.contains(p));
            assert!(holes.iter().all(|h| !h.overlaps(p)));
            assert!(pieces[i + 1..].iter().all(|q| !q.overlaps(p)));
        }
    }

    #[test]
    fn compose_matches_sequential_application() {
        let all = Orient::ALL;
        let p = Point::new(7, 3);
        for outer in all {
            for inner in all {
                let a = Transform { orient: outer, offset: Point::new(100, -40) };
                let b = Transform { orient: inner, offset: Point::new(-5, 25) };
                assert_eq!(a.compose(&b).apply(p), a.apply(b.apply(p)), "{outer:?} {inner:?}");
            }
        }
    }
}
