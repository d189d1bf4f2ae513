//! Tap guard rings: p+ on the substrate around NMOS, n+ in an n-well around PMOS.

use super::{contacts, Layout, Rect};
use crate::design::Nm;
use crate::pdk::rules::value as rule;
use crate::pdk::Layer;

/// Width of the tap: one contact across.
pub const WIDTH: Nm = 170;
/// The ring's met1 reaches this far past the tap on both edges.
pub const OUTSET: Nm = 60;
/// Contacts stay this far from the inner corners, so that the two rows meeting there keep their spacing.
const CORNER: Nm = 140;

pub struct Ring {
    /// Outer edge of the ring's tap, or of its n-well.
    pub outline: Rect,
    pub well: Option<Rect>,
    /// The met1 square at the lower-left corner, where the ring is picked up.
    pub corner: Rect,
    /// The via on that corner.
    pub via: Rect,
}

/// Draws a ring whose tap has `inside` as its inner edge. `substrate` rings are p+ taps.
pub fn draw(out: &mut Layout, inside: Rect, substrate: bool) -> Ring {
    let outer = inside.grow(WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inside.y0),
        Rect::new(outer.x0, inside.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inside.y0, inside.x0, inside.y1),
        Rect::new(inside.x1, inside.y0, outer.x1, inside.y1),
    ];
    for side in sides {
        out.add(Layer::Tap, side);
        out.add(Layer::Li, side);
    }
    let implant = if substrate { Layer::Psdm } else { Layer::Nsdm };
    let enclosure = rule("nsd/psd.5a");
    for side in [
        Rect::new(outer.x0, outer.y0, outer.x1, inside.y0).grow(enclosure),
        Rect::new(outer.x0, inside.y1, outer.x1, outer.y1).grow(enclosure),
        Rect::new(outer.x0, outer.y0, inside.x0, outer.y1).grow(enclosure),
        Rect::new(inside.x1, outer.y0, outer.x1, outer.y1).grow(enclosure),
    ] {
        out.add(implant, side);
    }

    let metal_outer = outer.grow(OUTSET);
    let metal_inner = inside.grow(-OUTSET);
    for side in [
        Rect::new(metal_outer.x0, metal_outer.y0, metal_outer.x1, metal_inner.y0),
        Rect::new(metal_outer.x0, metal_inner.y1, metal_outer.x1, metal_outer.y1),
        Rect::new(metal_outer.x0, metal_inner.y0, metal_inner.x0, metal_inner.y1),
        Rect::new(metal_inner.x1, metal_inner.y0, metal_outer.x1, metal_inner.y1),
    ] {
        out.add(Layer::Met1, side);
    }

    // Contacts along the four sides, clear of the corners
    for (size, space, layer) in [(rule("licon.1"), rule("licon.2"), Layer::Licon), (rule("ct.1"), rule("ct.2"), Layer::Mcon)] {
        for x in contacts(inside.x0 + CORNER, inside.x1 - CORNER, size, space) {
            out.add(layer, Rect::new(x, outer.y0, x + size, outer.y0 + size));
            out.add(layer, Rect::new(x, inside.y1, x + size, inside.y1 + size));
        }
        for y in contacts(inside.y0 + CORNER, inside.y1 - CORNER, size, space) {
            out.add(layer, Rect::new(outer.x0, y, outer.x0 + size, y + size));
            out.add(layer, Rect::new(inside.x1, y, inside.x1 + size, y + size));
        }
    }

    let corner = Rect::new(metal_outer.x0, metal_outer.y0, metal_inner.x0, metal_inner.y0);
    // The via sits in the corner with via.5a on its two outer edges, so no two short edges meet.
    let via = Rect::new(corner.x0 + rule("via.5a"), corner.y0 + rule("via.5a"), corner.x0 + rule("via.5a") + rule("via.1a"), corner.y0 + rule("via.5a") + rule("via.1a"));
    out.add(Layer::Via1, via);

    let well = if substrate {
        None
    } else {
        let well = outer.grow(rule("diff/tap.19"));
        out.add(Layer::Nwell, well);
        Some(well)
    };
    Ring { outline: well.unwrap_or(outer), well, corner, via }
}
