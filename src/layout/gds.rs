//! GDS output through gds21: one structure a layout, 1 nm database unit.

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::{Layout, Port, Rect};

/// gds21 stamps the time of writing, so the stamp is fixed to keep two runs' files equal.
fn stamp() -> GdsDateTimes {
    let epoch = chrono::DateTime::UNIX_EPOCH.naive_utc();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

pub fn library(name: &str, layouts: &[&Layout]) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = stamp();
    for layout in layouts {
        library.structs.push(structure(layout));
    }
    library
}

fn structure(layout: &Layout) -> GdsStruct {
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = stamp();
    for shape in &layout.shapes {
        let (layer, datatype) = shape.layer.gds();
        cell.elems.push(boundary(layer, datatype, &shape.rect));
    }

    // Each port is a pin shape and a text label on its metal, and each inner net a label alone.
    for port in &layout.ports {
        let (pin_layer, pin_type) = port.layer.pin_gds().expect("ports sit on a routing layer");
        cell.elems.push(boundary(pin_layer, pin_type, &port.rect));
        cell.elems.push(text(port));
    }
    for label in &layout.labels {
        cell.elems.push(text(label));
    }
    cell
}

fn text(port: &Port) -> GdsElement {
    let (layer, texttype) = port.layer.label_gds().expect("labels sit on a routing layer");
    let (x, y) = port.rect.centre();
    GdsElement::GdsTextElem(GdsTextElem { string: port.name.clone(), layer, texttype, xy: GdsPoint::new(x as i32, y as i32), ..Default::default() })
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

pub fn to_bytes(library: &GdsLibrary) -> anyhow::Result<Vec<u8>> {
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| anyhow::anyhow!("GDS writer failed: {e:?}"))?;
    Ok(bytes)
}
