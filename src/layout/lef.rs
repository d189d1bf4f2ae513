//! LEF abstracts through lef21: a pin on each port's metal and every other piece of metal under OBS.

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use super::{Layout, Rect};
use crate::pdk::LAYERS;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

pub struct PinInfo<'a> {
    pub name: &'a str,
    pub direction: Direction,
    pub use_: Use,
}

/// The layout must have its lower-left corner at the origin.
pub fn library(layout: &Layout, pins: &[PinInfo]) -> anyhow::Result<LefLibrary> {
    let bbox = layout.bbox().ok_or_else(|| anyhow::anyhow!("cell {} has no shapes", layout.name))?;
    anyhow::ensure!(bbox.x0 == 0 && bbox.y0 == 0, "cell {} does not start at the origin", layout.name);

    let mut cell = LefMacro::new(layout.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign { cell_name: layout.name.clone(), pt: Some(point(0, 0)), orient: Default::default() });
    cell.origin = Some(point(0, 0));
    cell.size = Some((decimal(bbox.width()), decimal(bbox.height())));

    for info in pins {
        let shapes: Vec<_> = layout.ports.iter().filter(|p| p.name == info.name).collect();
        anyhow::ensure!(!shapes.is_empty(), "cell {} has no port {}", layout.name, info.name);
        let mut port = LefPort::default();
        for shape in shapes {
            let layer_name = shape.layer.lef_name().ok_or_else(|| anyhow::anyhow!("port {} is not on metal", info.name))?;
            port.layers.push(geometries(layer_name, &[shape.rect]));
        }
        let mut pin = LefPin { name: info.name.to_string(), ports: vec![port], ..Default::default() };
        pin.direction = Some(match info.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        });
        pin.use_ = Some(match info.use_ {
            Use::Signal => LefPinUse::Signal,
            Use::Power => LefPinUse::Power,
            Use::Ground => LefPinUse::Ground,
        });
        cell.pins.push(pin);
    }

    // Pin shapes stay out of OBS, the rest of every metal layer goes in.
    for layer in LAYERS {
        let Some(layer_name) = layer.lef_name() else { continue };
        let rects: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .filter(|s| !layout.ports.iter().any(|p| p.layer == layer && p.rect == s.rect))
            .map(|s| s.rect)
            .collect();
        if !rects.is_empty() {
            cell.obs.push(geometries(layer_name, &rects));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    Ok(library)
}

fn geometries(layer_name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name.to_string(),
        geometries: rects.iter().map(|r| LefGeometry::Shape(LefShape::Rect(point(r.x0, r.y0), point(r.x1, r.y1)))).collect(),
        ..Default::default()
    }
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn point(x: i64, y: i64) -> LefPoint {
    LefPoint::new(decimal(x), decimal(y))
}
