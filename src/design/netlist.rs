//! SPICE netlists of the device tree, with the kit's subcircuit names.

use std::fmt::Write;

use super::{um, Cell, Design, Element, Res};
use crate::pdk::{self, DeviceKind};

/// One `.subckt` for `cell`, preceded by the cells it instantiates, each written once.
pub fn write(design: &Design, cell: &str) -> Option<String> {
    let mut order = Vec::new();
    collect(design, cell, &mut order)?;
    let mut out = String::new();
    writeln!(out, "* {cell}: written by hoy gen from {}", design.source.display()).unwrap();
    for name in order {
        out.push('\n');
        out.push_str(&subckt(design.cell(name)?));
    }
    Some(out)
}

fn collect<'a>(design: &'a Design, cell: &'a str, order: &mut Vec<&'a str>) -> Option<()> {
    let found = design.cell(cell)?;
    for element in &found.elements {
        if let Element::Instance(instance) = element {
            collect(design, &instance.cell, order)?;
        }
    }
    if !order.contains(&cell) {
        order.push(cell);
    }
    Some(())
}

pub fn subckt(cell: &Cell) -> String {
    let mut out = String::new();
    writeln!(out, ".subckt {} {}", cell.name, cell.ports.join(" ")).unwrap();
    for element in &cell.elements {
        match element {
            Element::Mos(m) => {
                // The kit's mismatch term divides by mult and ignores m, so both carry the finger count.
                writeln!(out, "X{} {} {} {} {} {} W={} L={} nf=1 m={} mult={}", m.name, m.d, m.g, m.s, m.b, m.kind.model(), um(m.w), um(m.l), m.fingers, m.fingers).unwrap();
            }
            Element::Res(r) => {
                let model = pdk::res_high_po_model(r.w).expect("the design reader admits allowed widths only");
                for (index, (from, to)) in res_nodes(r).iter().enumerate() {
                    writeln!(out, "X{}_{} {} {} {} {} L={}", r.name, index, from, to, r.b, model, um(r.l)).unwrap();
                }
            }
            Element::Cap(c) => {
                writeln!(out, "X{} {} {} {} W={} L={}", c.name, c.top, c.bottom, DeviceKind::CapMim.model(), um(c.w), um(c.l)).unwrap();
            }
            Element::Instance(i) => {
                let nets: Vec<&str> = i.pins.iter().map(|(_, net)| net.as_str()).collect();
                writeln!(out, "X{} {} {}", i.name, nets.join(" "), i.cell).unwrap();
            }
        }
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    out
}

/// End nodes of each segment of a series resistor, from `p` to `n`.
pub fn res_nodes(r: &Res) -> Vec<(String, String)> {
    let node = |k: u32| match k {
        0 => r.p.clone(),
        k if k == r.segments => r.n.clone(),
        k => format!("{}_{}", r.name, k),
    };
    (0..r.segments).map(|k| (node(k), node(k + 1))).collect()
}
