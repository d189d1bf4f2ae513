//! Channel routing on the left of a stack of blocks: one vertical met1 trunk a net, met2 stubs across.
//!
//! Blocks are stacked so that no two blocks hand over terminals at overlapping heights, so every stub
//! runs straight from its trunk to its block without meeting another stub.

use anyhow::{bail, ensure};

use super::{contacts, Block, Layout, Rect};
use crate::design::Nm;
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
