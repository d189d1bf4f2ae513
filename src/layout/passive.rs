//! res_high_po strings of straight segments and cap_mim_m3_1 plates, each handing its nets over on met2 at the left.

use anyhow::ensure;

use super::{contacts, Block, Layout, Rect, Terminal};
use crate::design::{Cap, Nm, Res};
use crate::pdk::rules::value as rule;
use crate::pdk::{self, Layer};

/// Lanes where the two ends of a string leave on met2, beyond the heads.
const LANE: Nm = 400;
const LANE_GAP: Nm = 400;

pub fn resistor(res: &Res) -> anyhow::Result<Block> {
    let (w, l, n) = (res.w, res.l, res.segments as usize);
    ensure!(pdk::res_high_po_model(w).is_some(), "{}: res_high_po cannot be drawn {w} nm wide", res.name);
    let mut out = Layout::new(&res.name);
    let head = rule("licon.1c+li.5") - rule("li.5");
    let (slot_width, slot_length) = (rule("licon.1b"), rule("licon.1c"));
    // Segments keep poly.9 between them, as if unrelated, although poly.2 would do.
    let pitch = w + rule("poly.9");
    let xs: Vec<Nm> = (0..n).map(|i| i as Nm * pitch).collect();
    let bottom_head = (-head, rule("li.5"));
    let top_head = (l - rule("li.5"), l + head);
    let slots = contacts(rule("li.5"), w - rule("li.5"), slot_width, rule("licon.2c"));
    ensure!(!slots.is_empty(), "{}: W of {w} nm leaves no room for a contact slot", res.name);

    for &x in &xs {
        out.add(Layer::Poly, Rect::new(x, -head, x + w, l + head));
        out.add(Layer::PolyRes, Rect::new(x, 0, x + w, l));
        for &s in &slots {
            out.add(Layer::Licon, Rect::new(x + s, -slot_length, x + s + slot_width, 0));
            out.add(Layer::Licon, Rect::new(x + s, l, x + s + slot_width, l + slot_length));
        }
        out.add(Layer::Li, Rect::new(x, bottom_head.0, x + w, bottom_head.1));
        out.add(Layer::Li, Rect::new(x, top_head.0, x + w, top_head.1));
    }

    // Series joins at alternate ends, the first at the bottom
    for k in 0..n.saturating_sub(1) {
        let head = if k % 2 == 0 { bottom_head } else { top_head };
        out.add(Layer::Li, Rect::new(xs[k], head.0, xs[k + 1] + w, head.1));
    }
    let first_free = if n > 1 { top_head } else { bottom_head };
    let last_free = if n == 1 || n % 2 == 0 { top_head } else { bottom_head };

    // Ends: met1 on the free heads, out to lanes beyond the heads
    let span = Rect::new(xs[0], -head, xs[n - 1] + w, l + head);
    let lanes_below = |depth: Nm| -head - LANE_GAP - depth * (LANE + LANE_GAP) - LANE;
    let lanes_above = |depth: Nm| l + head + LANE_GAP + depth * (LANE + LANE_GAP);
    let same_side = first_free == last_free;
    let mut terminals = Vec::new();
    let left = span.x0 - rule("rpm.3") - 600;
    for (index, (x, head, net)) in [(xs[0], first_free, &res.p), (xs[n - 1], last_free, &res.n)].into_iter().enumerate() {
        let upward = head == top_head;
        let depth = if same_side { index as Nm } else { 0 };
        let lane_y0 = if upward { lanes_above(depth) } else { lanes_below(depth) };
        let lane = Rect::new(left, lane_y0, x + w, lane_y0 + LANE);
        for y in contacts(head.0 + rule("m1.5"), head.1 - rule("m1.5"), rule("ct.1"), rule("ct.2")) {
            for cx in contacts(x + rule("m1.4"), x + w - rule("m1.4"), rule("ct.1"), rule("ct.2")) {
                out.add(Layer::Mcon, Rect::new(cx, y, cx + rule("ct.1"), y + rule("ct.1")));
            }
        }
        let riser = if upward { Rect::new(x, head.0, x + w, lane.y1) } else { Rect::new(x, lane.y0, x + w, head.1) };
        out.add(Layer::Met1, riser);
        out.add(Layer::Met2, lane);
        for vx in contacts(x + rule("via.4a"), x + w - rule("via.4a"), rule("via.1a"), rule("via.2")) {
            let vy = lane.y0 + (LANE - rule("via.1a")) / 2;
            out.add(Layer::Via1, Rect::new(vx, vy, vx + rule("via.1a"), vy + rule("via.1a")));
        }
        terminals.push(Terminal { net: net.clone(), y0: lane.y0, y1: lane.y1 });
    }

    // Implants over the whole string
    out.add(Layer::Npc, span.grow(rule("rpm.5")));
    out.add(Layer::Psdm, span.grow(rule("rpm.4")));
    let rpm = span.grow(rule("rpm.3"));
    let extra = (rule("rpm.1a") - rpm.width()).max(0);
    out.add(Layer::Rpm, rpm.grow_xy((extra + 9) / 10 * 5, 0));

    let outline = out.bbox().unwrap();
    Ok(Block { layout: out, terminals, left, outline, well: None })
}

/// Margins over capm.3, capm.4 and capm.11, so that the plates stay clean after Magic's own rounding.
const MARGIN: Nm = 60;
const PAD: Nm = 3000;
const STRAP: Nm = 2000;
const BOTTOM_STRAP: Nm = 3000;
const EXIT: Nm = 1200;

pub fn capacitor(cap: &Cap) -> anyhow::Result<Block> {
    let (w, l) = (cap.w, cap.l);
    ensure!(w >= rule("capm.1") && l >= rule("capm.1"), "{}: capm needs at least {} nm a side", cap.name, rule("capm.1"));
    let mut out = Layout::new(&cap.name);
    let capm = Rect::new(0, 0, w, l);
    out.add(Layer::Capm, capm);
    let plate = capm.grow(rule("capm.3") + MARGIN);
    out.add(Layer::Met3, plate);
    cuts(&mut out, Layer::Via3, capm.grow(-rule("capm.4") - MARGIN), rule("via3.1"), rule("via3.2"));
    out.add(Layer::Met4, capm);

    // Top plate: met4 strap up to a met3 pad clear of the plate, then down to met2
    let middle = w / 2 / 5 * 5;
    let gap = rule("capm.11") + 160;
    let pad = Rect::new(middle - PAD / 2, l + gap, middle + PAD / 2, l + gap + PAD);
    out.add(Layer::Met4, Rect::new(pad.x0, l, pad.x1, pad.y1));
    out.add(Layer::Met3, pad);
    let upper = Rect::new(pad.x0, pad.y0 + PAD / 2, pad.x1, pad.y1);
    let lower = Rect::new(pad.x0, pad.y0, pad.x1, pad.y0 + PAD / 2);
    cuts(&mut out, Layer::Via3, upper.grow(-100), rule("via3.1"), rule("via3.2"));
    let top_exit = Rect::new(pad.x0, lower.y0 + (lower.height() - EXIT) / 2, pad.x1, lower.y0 + (lower.height() + EXIT) / 2);
    cuts(&mut out, Layer::Via2, top_exit.grow(-100), rule("via2.1a"), rule("via2.2"));

    // Bottom plate: met3 strap to the left, then down to met2
    let y_middle = l / 2 / 5 * 5;
    let strap = Rect::new(plate.x0 - BOTTOM_STRAP, y_middle - STRAP / 2, plate.x0, y_middle + STRAP / 2);
    out.add(Layer::Met3, strap);
    let bottom_exit = Rect::new(strap.x0, y_middle - EXIT / 2, strap.x0 + PAD / 2, y_middle + EXIT / 2);
    cuts(&mut out, Layer::Via2, bottom_exit.grow(-100), rule("via2.1a"), rule("via2.2"));

    let left = strap.x0 - 600;
    out.add(Layer::Met2, Rect::new(left, top_exit.y0, top_exit.x1, top_exit.y1));
    out.add(Layer::Met2, Rect::new(left, bottom_exit.y0, bottom_exit.x1, bottom_exit.y1));
    let terminals = vec![
        Terminal { net: cap.bottom.clone(), y0: bottom_exit.y0, y1: bottom_exit.y1 },
        Terminal { net: cap.top.clone(), y0: top_exit.y0, y1: top_exit.y1 },
    ];
    let outline = out.bbox().unwrap();
    Ok(Block { layout: out, terminals, left, outline, well: None })
}

fn cuts(out: &mut Layout, layer: Layer, area: Rect, size: Nm, space: Nm) {
    for x in contacts(area.x0, area.x1, size, space) {
        for y in contacts(area.y0, area.y1, size, space) {
            out.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
}
