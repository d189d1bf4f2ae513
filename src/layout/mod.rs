//! Flat layouts of rectangles on the kit's grid, their device generators, and the GDS and LEF writers.

pub mod bias;
pub mod gds;
pub mod lef;
pub mod mos;
pub mod ota;
pub mod passive;
pub mod ring;
pub mod route;
pub mod tia;

use crate::design::Nm;
use crate::pdk::{Layer, GRID_NM};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of `width` by `height` centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID_NM == 0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port: a named piece of metal in the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    /// Names of inner nets, written as text on their metal without a pin shape.
    pub labels: Vec<Port>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        debug_assert!(rect.width() > 0 && rect.height() > 0, "empty {layer:?} rectangle {rect:?}");
        self.shapes.push(Shape { layer, rect });
    }

    pub fn port(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.ports.push(Port { name: name.to_string(), layer, rect });
    }

    pub fn label(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.labels.push(Port { name: name.to_string(), layer, rect });
    }

    /// The same layout moved by (dx, dy), ports and labels too.
    pub fn shifted(&self, dx: Nm, dy: Nm) -> Layout {
        let moved = |p: &Port| Port { name: p.name.clone(), layer: p.layer, rect: p.rect.shift(dx, dy) };
        Layout {
            name: self.name.clone(),
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.shift(dx, dy) }).collect(),
            ports: self.ports.iter().map(moved).collect(),
            labels: self.labels.iter().map(moved).collect(),
        }
    }

    /// The layout with its lower-left corner at the origin, refused if any shape is then off the grid.
    pub fn at_origin(&self) -> anyhow::Result<Layout> {
        let bbox = self.bbox().ok_or_else(|| anyhow::anyhow!("cell {} is empty", self.name))?;
        let moved = self.shifted(-bbox.x0, -bbox.y0);
        let off = moved.off_grid();
        if !off.is_empty() {
            anyhow::bail!("{} shapes of cell {} are off the 5 nm grid, the first {:?}", off.len(), self.name, off[0]);
        }
        Ok(moved)
    }

    /// Copies every shape of `other`, shifted by (dx, dy); its ports are dropped.
    pub fn place(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.shift(dx, dy) });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn off_grid(&self) -> Vec<&Shape> {
        self.shapes.iter().filter(|s| !s.rect.on_grid()).collect()
    }
}

/// Where a net leaves a block: a met2 band that ends at the block's left edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub y0: Nm,
    pub y1: Nm,
}

/// A drawn piece of the cell with the nets it hands to the router.
#[derive(Debug, Clone)]
pub struct Block {
    pub layout: Layout,
    pub terminals: Vec<Terminal>,
    /// The x at which every terminal's met2 ends on the left.
    pub left: Nm,
    /// Outer edge of what other blocks must keep clear of (ring tap or n-well).
    pub outline: Rect,
    pub well: Option<Rect>,
}

impl Block {
    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.layout.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for terminal in &mut self.terminals {
            terminal.y0 += dy;
            terminal.y1 += dy;
        }
        self.left += dx;
        self.outline = self.outline.shift(dx, dy);
        self.well = self.well.map(|w| w.shift(dx, dy));
    }
}

/// Lower edges of as many squares of `size` at `space` as fit between `lo` and `hi`, centred on the grid.
pub fn contacts(lo: Nm, hi: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    if hi - lo < size {
        return Vec::new();
    }
    let count = (hi - lo - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let start = lo + (hi - lo - used) / 2 / GRID_NM * GRID_NM;
    (0..count).map(|i| start + i * (size + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacts_fill_and_centre() {
        assert_eq!(contacts(0, 170, 170, 170), vec![0]);
        assert_eq!(contacts(0, 169, 170, 170), Vec::<Nm>::new());
        assert_eq!(contacts(0, 510, 170, 170), vec![0, 340]);
        assert_eq!(contacts(0, 509, 170, 170), vec![165]);
        assert_eq!(contacts(100, 1000, 150, 170), vec![155, 475, 795]);
    }
}
