//! Rows of 5 V transistor fingers on one shared diffusion, inside a tap guard ring.
//!
//! Every source and drain carries a met1 column, and the region nets run as met2 buses across the
//! diffusion. The gates of each net meet on a poly strap above or below the row, contacted along its
//! length. Buses, straps and the ring all leave the row on met2 at its left edge.

use anyhow::{bail, ensure};

use super::{contacts, Block, Layout, Rect, Terminal};
use crate::design::Nm;
use crate::pdk::rules::value as rule;
use crate::pdk::{DeviceKind, Layer, GRID_NM};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub gate: String,
    pub side: Side,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub kind: DeviceKind,
    pub w: Nm,
    pub l: Nm,
    /// Nets of the diffusion regions, left to right: one more than the fingers.
    pub regions: Vec<String>,
    pub fingers: Vec<Finger>,
    /// Net of the guard ring, which is the body of every finger.
    pub ring: String,
}

/// Width of the met1 column on a source or drain, enough for a via on it.
const COLUMN: Nm = 260;
/// Height of a strap's met1 bar and of the met2 it leaves on.
const BAR: Nm = 290;
/// Spacing of the met2 buses over the diffusion.
const BUS_SPACE: Nm = 200;
const BUS_MAX: Nm = 1000;

struct Strap {
    net: String,
    first: usize,
    last: usize,
    y0: Nm,
}

pub fn row(spec: &Row) -> anyhow::Result<Block> {
    let n = spec.fingers.len();
    ensure!(n >= 1 && spec.regions.len() == n + 1, "a row of {n} fingers needs {} regions", n + 1);
    ensure!(matches!(spec.kind, DeviceKind::Nfet5 | DeviceKind::Pfet5), "a row holds transistors only");
    let nmos = spec.kind == DeviceKind::Nfet5;
    let (w, l) = (spec.w, spec.l);
    let mut out = Layout::new("row");

    // Fingers and regions
    let cont = rule("licon.1");
    let to_gate = rule("licon.11");
    let pitch = l + 2 * to_gate + cont;
    let half_region = cont / 2 + rule("licon.5a");
    let centre = |k: usize| half_region + k as Nm * pitch;
    let gate_x0 = |i: usize| centre(i) + cont / 2 + to_gate;
    let length = n as Nm * pitch + 2 * half_region;
    let diffusion = Rect::new(0, 0, length, w);
    out.add(Layer::Diff, diffusion);
    let implant = if nmos { Layer::Nsdm } else { Layer::Psdm };
    out.add(implant, diffusion.grow(rule("nsd/psd.5a")));
    if nmos {
        out.add(Layer::Hvntm, diffusion.grow(rule("hvntm.3")));
    }

    // Region contacts and met1 columns
    let mut nets: Vec<&String> = Vec::new();
    for net in &spec.regions {
        if !nets.contains(&net) {
            nets.push(net);
        }
    }
    let via_need = rule("via.1a") + 2 * rule("m2.4");
    let lane_need = nets.len() as Nm * via_need + (nets.len() as Nm - 1) * BUS_SPACE + 2 * rule("via.5a");
    let mut extended = false;
    let mut column_metal = Vec::new();
    for k in 0..=n {
        let x = centre(k);
        let rows = contacts(rule("licon.5c"), w - rule("licon.5c"), cont, rule("licon.2"));
        ensure!(!rows.is_empty(), "W of {w} nm leaves no room for a contact");
        for &y in &rows {
            out.add(Layer::Licon, Rect::new(x - cont / 2, y, x + cont / 2, y + cont));
        }
        let li = Rect::new(x - cont / 2, rows[0] - rule("li.5"), x + cont / 2, rows[rows.len() - 1] + cont + rule("li.5"));
        out.add(Layer::Li, li);
        let mcons = contacts(li.y0 + rule("m1.5"), li.y1 - rule("m1.5"), rule("ct.1"), rule("ct.2"));
        for &y in &mcons {
            out.add(Layer::Mcon, Rect::new(x - cont / 2, y, x + cont / 2, y + cont));
        }
        let mut metal = Rect::new(x - COLUMN / 2, li.y0, x + COLUMN / 2, li.y1);
        if rows.len() == 1 && metal.height() < lane_need {
            // A finger one contact wide has no room for its buses over the diffusion, so the
            // columns reach past it, and the straps and the ring move out to clear them.
            // Wider fingers keep their columns over the diffusion.
            let grow = (lane_need - metal.height() + 2 * GRID_NM - 1) / (2 * GRID_NM) * GRID_NM;
            metal = metal.grow_xy(0, grow);
            extended = true;
        }
        out.add(Layer::Met1, metal);
        column_metal.push(metal);
    }

    // Buses over the diffusion, one for each region net
    let lane_lo = column_metal[0].y0 + rule("via.5a");
    let lane_hi = column_metal[0].y1 - rule("via.5a");
    let bus_height = ((lane_hi - lane_lo - BUS_SPACE * (nets.len() as Nm - 1)) / nets.len() as Nm).min(BUS_MAX) / 10 * 10;
    ensure!(bus_height >= via_need, "W of {w} nm is too narrow for {} buses", nets.len());
    let used = nets.len() as Nm * bus_height + (nets.len() as Nm - 1) * BUS_SPACE;
    let first_bus = lane_lo + (lane_hi - lane_lo - used) / 2 / GRID_NM * GRID_NM;

    let ring_inner = ring_clearance(nmos);
    let left_edge = -ring_inner.side - super::ring::WIDTH - super::ring::OUTSET;
    let mut terminals = Vec::new();
    for (index, net) in nets.iter().enumerate() {
        let y0 = first_bus + index as Nm * (bus_height + BUS_SPACE);
        let bus = Rect::new(left_edge, y0, 0, y0 + bus_height);
        let mut right = 0;
        for (k, region) in spec.regions.iter().enumerate() {
            if region != *net {
                continue;
            }
            let x = centre(k);
            for y in contacts(y0 + rule("m2.4"), y0 + bus_height - rule("m2.4"), rule("via.1a"), rule("via.2")) {
                out.add(Layer::Via1, Rect::new(x - rule("via.1a") / 2, y, x - rule("via.1a") / 2 + rule("via.1a"), y + rule("via.1a")));
            }
            right = x + rule("via.1a") / 2 + rule("m2.5");
        }
        out.add(Layer::Met2, Rect::new(bus.x0, bus.y0, right, bus.y1));
        terminals.push(Terminal { net: net.to_string(), y0: bus.y0, y1: bus.y1 });
    }

    // Gate straps, innermost first on each side
    let strap_height = cont + 2 * rule("licon.8");
    let strap_pitch = strap_height + rule("poly.2");
    let first_gap = (rule("poly.8") + rule("poly.2")).max(if nmos { rule("licon.14") } else { rule("licon.9+psdm.5a") } - rule("licon.8"));
    let columns = (column_metal[0].y0, column_metal[0].y1);
    let bar_below_strap = rule("licon.8") + cont / 2 - BAR / 2;
    let mut straps: Vec<(Side, Strap)> = Vec::new();
    for side in [Side::Bottom, Side::Top] {
        let first_gap = match (extended, side) {
            (false, _) => first_gap,
            (true, Side::Top) => first_gap.max(columns.1 + rule("m1.2") - bar_below_strap - w),
            (true, Side::Bottom) => first_gap.max(-columns.0 + rule("m1.2") + bar_below_strap + BAR - strap_height),
        };
        let mut groups: Vec<Strap> = Vec::new();
        for (i, finger) in spec.fingers.iter().enumerate().filter(|(_, f)| f.side == side) {
            match groups.iter_mut().find(|g| g.net == finger.gate) {
                Some(group) => group.last = i,
                None => groups.push(Strap { net: finger.gate.clone(), first: i, last: i, y0: 0 }),
            }
        }
        groups.sort_by_key(|g| g.last - g.first);
        for (depth, group) in groups.iter_mut().enumerate() {
            let offset = first_gap + depth as Nm * strap_pitch;
            group.y0 = match side {
                Side::Top => w + offset,
                Side::Bottom => -offset - strap_height,
            };
        }
        for (depth, group) in groups.iter().enumerate() {
            for outer in &groups[depth + 1..] {
                let crossing = spec.fingers.iter().enumerate().any(|(i, f)| f.side == side && f.gate == outer.net && i > group.first && i < group.last);
                if crossing {
                    bail!("the {} strap of the row would cross a finger of {}", group.net, outer.net);
                }
            }
        }
        straps.extend(groups.into_iter().map(|g| (side, g)));
    }

    for (index, finger) in spec.fingers.iter().enumerate() {
        let (side, strap) = straps.iter().find(|(s, g)| *s == finger.side && g.net == finger.gate).unwrap();
        let x0 = gate_x0(index);
        let gate = match side {
            Side::Top => Rect::new(x0, -rule("poly.8"), x0 + l, strap.y0),
            Side::Bottom => Rect::new(x0, strap.y0 + strap_height, x0 + l, w + rule("poly.8")),
        };
        out.add(Layer::Poly, gate);
    }

    let mut bar_extent = if extended { (columns.0.min(0), columns.1.max(w)) } else { (0, w) };
    let mut npc: Vec<Rect> = Vec::new();
    for (side, strap) in &straps {
        let x0 = gate_x0(strap.first);
        let x1 = gate_x0(strap.last) + l;
        let poly = Rect::new(x0, strap.y0, x1, strap.y0 + strap_height);
        out.add(Layer::Poly, poly);
        let y = strap.y0 + rule("licon.8");
        let cuts = contacts(x0 + rule("licon.8a"), x1 - rule("licon.8a"), cont, rule("licon.2"));
        ensure!(!cuts.is_empty(), "the {} strap is too short for a contact", strap.net);
        for &x in &cuts {
            out.add(Layer::Licon, Rect::new(x, y, x + cont, y + cont));
        }
        let cut_span = Rect::new(cuts[0], y, cuts[cuts.len() - 1] + cont, y + cont);
        npc.push(cut_span.grow(rule("licon.15")));
        let li = cut_span.grow_xy(rule("li.5"), 0);
        out.add(Layer::Li, li);
        let mcons = contacts(li.x0 + rule("m1.5"), li.x1 - rule("m1.5"), rule("ct.1"), rule("ct.2"));
        for &x in &mcons {
            out.add(Layer::Mcon, Rect::new(x, y, x + cont, y + cont));
        }
        let bar_y0 = y + cont / 2 - BAR / 2;
        let mut bar = Rect::new(mcons[0] - rule("m1.5"), bar_y0, mcons[mcons.len() - 1] + cont + rule("m1.5"), bar_y0 + BAR);
        if strap.net == spec.ring {
            // Tied to the ring: the bar runs out to the ring's metal on both sides.
            bar = Rect::new(-ring_inner.side, bar.y0, length + ring_inner.side, bar.y1);
        } else {
            let via = Rect::new(bar.x0 + rule("via.5a"), bar_y0 + (BAR - rule("via.1a")) / 2, bar.x0 + rule("via.5a") + rule("via.1a"), bar_y0 + (BAR + rule("via.1a")) / 2);
            out.add(Layer::Via1, via);
            let stub = Rect::new(left_edge, bar.y0, via.x1 + rule("m2.5"), bar.y1);
            out.add(Layer::Met2, stub);
            terminals.push(Terminal { net: strap.net.clone(), y0: bar.y0, y1: bar.y1 });
        }
        out.add(Layer::Met1, bar);
        bar_extent = match side {
            Side::Top => (bar_extent.0, bar_extent.1.max(bar.y1).max(poly.y1)),
            Side::Bottom => (bar_extent.0.min(bar.y0).min(poly.y0), bar_extent.1),
        };
    }
    for side in [Side::Bottom, Side::Top] {
        let own: Vec<Rect> = straps.iter().zip(&npc).filter(|((s, _), _)| *s == side).map(|(_, r)| *r).collect();
        if let Some(merged) = own.iter().copied().reduce(|a, b| a.union(&b)) {
            out.add(Layer::Npc, merged);
        }
    }

    // Guard ring
    let top = bar_extent.1 + ring_inner.beyond_strap;
    let bottom = bar_extent.0 - ring_inner.beyond_strap;
    let inside = Rect::new(-ring_inner.side, bottom.min(-ring_inner.end), length + ring_inner.side, top.max(w + ring_inner.end));
    let ring = super::ring::draw(&mut out, inside, nmos);
    ensure!(ring.corner.x0 == left_edge, "ring and buses disagree on the row's left edge");
    out.add(Layer::Met2, Rect::new(left_edge, ring.corner.y0, ring.via.x1 + rule("m2.5"), ring.corner.y1));
    terminals.push(Terminal { net: spec.ring.clone(), y0: ring.corner.y0, y1: ring.corner.y1 });

    Ok(Block { layout: out, terminals, left: left_edge, outline: ring.outline, well: ring.well })
}

struct Clearance {
    /// Diffusion to the ring's inner tap edge, at the row's ends.
    side: Nm,
    /// Diffusion to the ring's inner edge above and below, where no strap is.
    end: Nm,
    /// Outermost strap (poly or met1) to the ring's inner tap edge.
    beyond_strap: Nm,
}

fn ring_clearance(nmos: bool) -> Clearance {
    let side = if nmos { rule("diff/tap.15b") } else { rule("difftap.3") };
    let beyond_strap = [
        rule("poly.5"),
        rule("licon.15") + rule("licon.4"),
        rule("m1.2") + super::ring::OUTSET,
        if nmos { rule("licon.9+psdm.5a") } else { rule("licon.14") } - rule("licon.8"),
    ]
    .into_iter()
    .max()
    .unwrap();
    Clearance { side, end: side.max(rule("poly.8") + rule("poly.5")), beyond_strap }
}
