//! Channel routing on the left of a stack of blocks: one vertical met1 trunk a net, met2 stubs across.
//!
//! Blocks are stacked so that no two blocks hand over terminals at overlapping heights, so every stub
//! runs straight from its trunk to its block without meeting another stub.

use anyhow::{bail, ensure};

use super::{contacts, Block, Layout, Rect};
use crate::design::{Cell, Nm};
use crate::pdk::rules::value as rule;
use crate::pdk::Layer;

pub struct Net<'a> {
    pub name: &'a str,
    pub width: Nm,
    /// A port: the trunk runs up to `top` and carries the pin there.
    pub port: bool,
}

const TRUNK_SPACE: Nm = 300;
const PIN: Nm = 400;
const SUPPLY_TRUNK: Nm = 1200;
const SIGNAL_TRUNK: Nm = 400;

/// A cell from its stacked blocks: hvi over the transistors, the channel with the supplies nearest
/// the blocks, then the inner nets by name, then `ports` in that order, a text label on the trunk
/// of each net in `labelled`, and the lower-left corner moved to the origin.
pub fn assemble(cell: &Cell, blocks: &[Block], transistors: Rect, ports: &[&str], labelled: &[&str]) -> anyhow::Result<Layout> {
    let mut out = Layout::new(&cell.name);
    for block in blocks {
        out.place(&block.layout, 0, 0);
    }
    out.add(Layer::Hvi, transistors.grow(rule("diff/tap.22")));

    let top = out.bbox().unwrap().y1;
    let mut nets = vec![Net { name: "VSS", width: SUPPLY_TRUNK, port: true }, Net { name: "VDD", width: SUPPLY_TRUNK, port: true }];
    let mut inner: Vec<String> = Vec::new();
    for block in blocks {
        for terminal in &block.terminals {
            if !cell.ports.contains(&terminal.net) && !inner.contains(&terminal.net) {
                inner.push(terminal.net.clone());
            }
        }
    }
    inner.sort();
    nets.extend(inner.iter().map(|name| Net { name, width: SIGNAL_TRUNK, port: false }));
    for port in ports {
        nets.push(Net { name: port, width: SIGNAL_TRUNK, port: true });
    }
    let trunks = channel(&mut out, blocks, &nets, top)?;

    // labels on probed inner nets, at the middle of their trunks
    for name in labelled {
        let Some(index) = nets.iter().position(|n| n.name == *name) else { bail!("cell {} has no net {name} to label", cell.name) };
        let trunk = trunks[index];
        let y = trunk.centre().1 / 5 * 5;
        out.label(name, Layer::Met1, Rect::new(trunk.x0, y - 200, trunk.x1, y + 200));
    }

    out.at_origin()
}

/// Draws the trunks, nearest the blocks first in the order of `nets`, and returns the trunk of each.
pub fn channel(out: &mut Layout, blocks: &[Block], nets: &[Net], top: Nm) -> anyhow::Result<Vec<Rect>> {
    let edge = blocks.iter().map(|b| b.left).min().unwrap_or(0);
    let mut all: Vec<(usize, &super::Terminal)> = Vec::new();
    for (index, block) in blocks.iter().enumerate() {
        for terminal in &block.terminals {
            ensure!(nets.iter().any(|n| n.name == terminal.net), "net {} has no trunk", terminal.net);
            all.push((index, terminal));
        }
    }
    for (i, (block_a, a)) in all.iter().enumerate() {
        for (block_b, b) in &all[i + 1..] {
            if block_a != block_b && a.y0 < b.y1 + rule("m2.2") && b.y0 < a.y1 + rule("m2.2") {
                bail!("terminals {} and {} of two blocks meet at the same height", a.net, b.net);
            }
        }
    }

    let mut trunks = Vec::new();
    let mut x1 = edge - TRUNK_SPACE;
    for net in nets {
        ensure!(net.width >= rule("via.1a") + 2 * rule("via.5a"), "trunk of {} is too narrow for a via", net.name);
        let x0 = x1 - net.width;
        let own: Vec<(Nm, &super::Terminal)> = all.iter().filter(|(_, t)| t.net == net.name).map(|(b, t)| (blocks[*b].left, *t)).collect();
        if own.is_empty() && !net.port {
            bail!("net {} has a trunk but no terminal", net.name);
        }
        let low = own.iter().map(|(_, t)| t.y0).min().unwrap_or(top - PIN);
        let high = if net.port { top } else { own.iter().map(|(_, t)| t.y1).max().unwrap() };
        let trunk = Rect::new(x0, low, x1, high);
        out.add(Layer::Met1, trunk);

        for (left, terminal) in own {
            out.add(Layer::Met2, Rect::new(x0, terminal.y0, left, terminal.y1));
            let via = rule("via.1a");
            for x in contacts(x0 + rule("via.5a"), x1 - rule("via.5a"), via, rule("via.2")) {
                for y in contacts(terminal.y0 + rule("m2.4"), terminal.y1 - rule("m2.4"), via, rule("via.2")) {
                    out.add(Layer::Via1, Rect::new(x, y, x + via, y + via));
                }
            }
        }
        if net.port {
            out.port(net.name, Layer::Met1, Rect::new(x0, top - PIN, x1, top));
        }
        trunks.push(trunk);
        x1 = x0 - TRUNK_SPACE;
    }
    Ok(trunks)
}
