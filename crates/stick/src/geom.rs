//! Rectangles in nanometres on kit layers: the geometric type every stage shares.

/// Micrometres to nanometres, on the kit's 5 nm grid.
pub fn nm(um: f64) -> i64 {
    let v = (um * 1000.0).round() as i64;
    // snap to 5 nm: the template's numbers are already on it, so this only guards sums
    (v as f64 / 5.0).round() as i64 * 5
}

/// Nanometres to micrometres, for reports and LEF.
pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    /// A square or rectangle of size w x h centred on (x, y).
    pub fn centred(x: i64, y: i64, w: i64, h: i64) -> Rect {
        Rect::new(x - w / 2, y - h / 2, x - w / 2 + w, y - h / 2 + h)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.w() * self.h()
    }
    pub fn is_empty(&self) -> bool {
        self.w() <= 0 || self.h() <= 0
    }
    pub fn bbox(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    /// Overlap with positive area.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Gaps along x and along y (0 where the projections meet or overlap).
    pub fn gaps(&self, o: &Rect) -> (i64, i64) {
        let gx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0);
        let gy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0);
        (gx, gy)
    }
    /// Euclidean distance between the two rectangles (0 when they touch or overlap).
    pub fn dist(&self, o: &Rect) -> f64 {
        let (gx, gy) = self.gaps(o);
        ((gx * gx + gy * gy) as f64).sqrt()
    }
    pub fn inflate(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }
    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn mirror_y(&self, h: i64) -> Rect {
        Rect::new(self.x0, h - self.y1, self.x1, h - self.y0)
    }
}

/// A rectangle on a kit layer (by kit name), and the net it carries where it carries one.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: &str, rect: Rect, net: Option<&str>) -> Shape {
        Shape {
            layer: layer.to_string(),
            rect,
            net: net.map(|s| s.to_string()),
        }
    }
}

/// A text on a kit layer (pins on Metal1.text, inner nets, tap labels on TEXT).
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: String,
    pub x: i64,
    pub y: i64,
    pub text: String,
}
