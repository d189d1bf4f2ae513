use gds21::{GdsElement, GdsLibrary};
use hoyampsizer::layout::{gds, Layout, Rect};
use hoyampsizer::pdk::Layer;

fn small_cell() -> Layout {
    let mut cell = Layout::new("probe");
    cell.add(Layer::Met1, Rect::new(0, 0, 1000, 230));
    cell.add(Layer::Poly, Rect::new(-150, 400, 350, 2400));
    cell.add(Layer::Met2, Rect::new(0, 600, 1400, 900));
    cell.port("A", Layer::Met1, Rect::new(0, 0, 1000, 230));
    cell.port("B", Layer::Met2, Rect::new(0, 600, 1400, 900));
    cell
}

#[test]
fn written_gds_reads_back() {
    let cell = small_cell();
    let bytes = gds::to_bytes(&gds::library("probe", &[&cell])).unwrap();
    let library = GdsLibrary::from_bytes(bytes).unwrap();
    assert_eq!(library.units.db_unit(), 1e-9);
    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, "probe");

    let mut boxes = Vec::new();
    let mut labels = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                assert_eq!(b.xy.len(), 5, "closed rectangle");
                assert_eq!(b.xy[0], b.xy[4]);
                boxes.push((b.layer, b.datatype, *xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()));
            }
            GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.layer, t.texttype, t.xy.x, t.xy.y)),
            other => panic!("unexpected element {other:?}"),
        }
    }
    assert_eq!(
        boxes,
        vec![
            (68, 20, 0, 0, 1000, 230),
            (66, 20, -150, 400, 350, 2400),
            (69, 20, 0, 600, 1400, 900),
            (68, 16, 0, 0, 1000, 230),
            (69, 16, 0, 600, 1400, 900),
        ]
    );
    assert_eq!(labels, vec![("A".to_string(), 68, 5, 500, 115), ("B".to_string(), 69, 5, 700, 750)]);
}

#[test]
fn garbled_gds_fails_to_read() {
    let cell = small_cell();
    let mut bytes = gds::to_bytes(&gds::library("probe", &[&cell])).unwrap();
    bytes.truncate(bytes.len() / 2);
    assert!(GdsLibrary::from_bytes(bytes).is_err());
}
