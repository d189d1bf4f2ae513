//! The read-out's top cell: the ota and the bias side by side, a met2 track a net above them, and Rf and Cf on top.

use anyhow::{anyhow, bail, ensure};

use super::lef::{Direction, PinInfo, Use};
use super::{bias, contacts, ota, passive, Block, Layout, Rect};
use crate::design::{Cell, Design, Element, Nm};
use crate::pdk::rules::value as rule;
use crate::pdk::{Layer, GRID_NM};

pub const PINS: [PinInfo; 6] = [
    PinInfo { name: "IN", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "OUT", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "FB", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "VREF", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "VDD", direction: Direction::Inout, use_: Use::Power },
    PinInfo { name: "VSS", direction: Direction::Inout, use_: Use::Ground },
];

/// Tracks from the bottom up.
const TRACKS: [&str; 8] = ["VSS", "VDD", "IB", "IB2", "VREF", "IN", "OUT", "FB"];

const CELL_GAP: Nm = 2000;
const TRACK_RISE: Nm = 1000;
const SUPPLY_TRACK: Nm = 2000;
const SIGNAL_TRACK: Nm = 400;
const TRACK_SPACE: Nm = 400;
const PASSIVE_RISE: Nm = 2000;
const PASSIVE_GAP: Nm = 3000;
const RISER: Nm = 400;
const RISER_PITCH: Nm = 1000;

/// A met1 column of one net that ends on its track.
struct Column {
    net: String,
    rect: Rect,
}

pub fn draw(design: &Design, cell: &Cell) -> anyhow::Result<Layout> {
    let sub = |name: &str| design.cell(name).ok_or_else(|| anyhow!("cell {} needs a cell {name} in the design", cell.name));
    let mut instances = Vec::new();
    for element in &cell.elements {
        match element {
            Element::Instance(i) if i.cell == "ota" || i.cell == "bias" => instances.push(i),
            Element::Instance(i) => bail!("cell {} has an instance {} of {}, which the tia layout cannot draw", cell.name, i.name, i.cell),
            Element::Mos(m) => bail!("cell {} has a transistor {} that is not drawn", cell.name, m.name),
            _ => {}
        }
    }
    let find = |kind: &str| {
        let found: Vec<_> = instances.iter().filter(|i| i.cell == kind).collect();
        ensure!(found.len() == 1, "cell {} needs exactly one instance of {kind}, not {}", cell.name, found.len());
        Ok(*found[0])
    };
    let (ota_instance, bias_instance) = (find("ota")?, find("bias")?);
    let ota_layout = ota::draw(sub("ota")?)?;
    let bias_layout = bias::draw(sub("bias")?)?;

    // Side by side, top edges level
    let ota_box = ota_layout.bbox().unwrap();
    let bias_box = bias_layout.bbox().unwrap();
    let top = ota_box.y1.max(bias_box.y1);
    let placed = [
        (ota_layout.shifted(0, top - ota_box.y1), ota_instance),
        (bias_layout.shifted(ota_box.x1 + CELL_GAP, top - bias_box.y1), bias_instance),
    ];

    let mut out = Layout::new(&cell.name);
    let mut columns = Vec::new();
    for (layout, instance) in &placed {
        out.place(layout, 0, 0);
        out.labels.extend(layout.labels.iter().cloned());
        for port in &layout.ports {
            ensure!(port.layer == Layer::Met1 && port.rect.y1 == top, "port {} of {} is not a met1 trunk end at the top", port.name, layout.name);
            let net = instance
                .pins
                .iter()
                .find(|(pin, _)| *pin == port.name)
                .map(|(_, net)| net.clone())
                .ok_or_else(|| anyhow!("instance {} leaves port {} unconnected", instance.name, port.name))?;
            columns.push(Column { net, rect: port.rect });
        }
    }

    // Track heights
    let mut tracks: Vec<(&str, Nm, Nm)> = Vec::new();
    let mut y = top + TRACK_RISE;
    for net in TRACKS {
        let width = if net == "VSS" || net == "VDD" { SUPPLY_TRACK } else { SIGNAL_TRACK };
        tracks.push((net, y, y + width));
        y += width + TRACK_SPACE;
    }
    let tracks_top = y - TRACK_SPACE;
    let track_of = |net: &str| tracks.iter().find(|t| t.0 == net).map(|t| (t.1, t.2)).ok_or_else(|| anyhow!("net {net} has no track"));

    // Rf and Cf above the tracks, clear of every column that rises from the cells
    let mut passives: Vec<Block> = Vec::new();
    for element in &cell.elements {
        match element {
            Element::Res(res) => passives.push(passive::resistor(res)?),
            Element::Cap(cap) => passives.push(passive::capacitor(cap)?),
            _ => {}
        }
    }
    let columns_right = columns.iter().map(|c| c.rect.x1).max().unwrap_or(0);
    let mut x = columns_right + PASSIVE_GAP;
    for block in &mut passives {
        let reach = block.terminals.len() as Nm * RISER_PITCH;
        let dx = x + reach - block.left;
        block.shift(dx, tracks_top + PASSIVE_RISE - block.outline.y0);
        x = block.outline.x1 + PASSIVE_GAP;
    }

    // Passive terminals: the met2 carried out to the left, then a met1 riser down to the track
    let mut risers = Vec::new();
    for block in &passives {
        out.place(&block.layout, 0, 0);
        let mut terminals: Vec<_> = block.terminals.iter().collect();
        terminals.sort_by_key(|t| t.y0);
        for (depth, terminal) in terminals.into_iter().enumerate() {
            let x1 = block.left - depth as Nm * RISER_PITCH - (RISER_PITCH - RISER);
            let (track_y0, _) = track_of(&terminal.net)?;
            let riser = Rect::new(x1 - RISER, track_y0, x1, terminal.y1);
            out.add(Layer::Met2, Rect::new(riser.x0, terminal.y0, block.left + RISER, terminal.y1));
            vias(&mut out, Rect::new(riser.x0, terminal.y0, riser.x1, terminal.y1));
            risers.push(Column { net: terminal.net.clone(), rect: riser });
        }
    }

    // Columns up to their tracks, risers down to theirs
    let mut spans: Vec<(String, Nm, Nm)> = Vec::new();
    for column in columns.iter().chain(&risers) {
        let (y0, y1) = track_of(&column.net)?;
        let rect = if column.rect.y1 <= top { Rect::new(column.rect.x0, column.rect.y0, column.rect.x1, y1) } else { column.rect };
        out.add(Layer::Met1, rect);
        vias(&mut out, Rect::new(rect.x0, y0, rect.x1, y1));
        match spans.iter_mut().find(|s| s.0 == column.net) {
            Some(span) => {
                span.1 = span.1.min(rect.x0);
                span.2 = span.2.max(rect.x1);
            }
            None => spans.push((column.net.clone(), rect.x0, rect.x1)),
        }
    }
    for (net, y0, y1) in &tracks {
        let Some((_, x0, x1)) = spans.iter().find(|s| s.0 == *net) else { bail!("net {net} has a track but nothing on it") };
        // The label sits at the track's centre, so the track is kept a whole number of 10 nm steps long.
        let x1 = x1 + (x1 - x0) % (2 * GRID_NM);
        let track = Rect::new(*x0, *y0, x1, *y1);
        out.add(Layer::Met2, track);
        if cell.ports.iter().any(|p| p == net) {
            out.port(net, Layer::Met2, track);
        } else {
            out.label(net, Layer::Met2, track);
        }
    }
    for port in &cell.ports {
        ensure!(out.ports.iter().any(|p| p.name == *port), "port {port} of cell {} has no track", cell.name);
    }

    out.at_origin()
}

/// Via1 cuts over the crossing of a met1 column and a met2 band.
fn vias(out: &mut Layout, crossing: Rect) {
    let size = rule("via.1a");
    for x in contacts(crossing.x0 + rule("via.5a"), crossing.x1 - rule("via.5a"), size, rule("via.2")) {
        for y in contacts(crossing.y0 + rule("m2.4"), crossing.y1 - rule("m2.4"), size, rule("via.2")) {
            out.add(Layer::Via1, Rect::new(x, y, x + size, y + size));
        }
    }
}
