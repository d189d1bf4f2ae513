use std::path::Path;

use hoyampsizer::design;
use hoyampsizer::layout::{bias, lef};
use hoyampsizer::layout::mos::{row, Finger, Row, Side};
use hoyampsizer::layout::{ota, tia};
use hoyampsizer::pdk::{DeviceKind, Layer};

fn nmos_row(w: i64, regions: &[&str], gates: &[(&str, Side)]) -> Row {
    Row {
        kind: DeviceKind::Nfet5,
        w,
        l: 2000,
        regions: regions.iter().map(|r| r.to_string()).collect(),
        fingers: gates.iter().map(|(g, side)| Finger { gate: g.to_string(), side: *side }).collect(),
        ring: "VSS".to_string(),
    }
}

#[test]
fn ota_is_on_grid_at_the_origin_with_seven_ports() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let layout = ota::draw(design.cell("ota").unwrap()).unwrap();
    assert!(layout.off_grid().is_empty());
    let bbox = layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let mut names: Vec<&str> = layout.ports.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["IB", "IB2", "INN", "INP", "OUT", "VDD", "VSS"]);
    for port in &layout.ports {
        assert_eq!(port.layer, Layer::Met1);
        assert!(layout.shapes.iter().any(|s| s.layer == Layer::Met1 && s.rect.contains(&port.rect)), "port {} is not on metal", port.name);
    }
}

#[test]
fn ota_draws_a_gate_for_every_finger_of_the_design() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cell("ota").unwrap();
    let layout = ota::draw(cell).unwrap();
    let fingers: u32 = cell.elements.iter().filter_map(|e| if let design::Element::Mos(m) = e { Some(m.fingers) } else { None }).sum();
    let diffusion: Vec<_> = layout.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
    let gates = layout.shapes.iter().filter(|s| s.layer == Layer::Poly && diffusion.iter().any(|d| d.overlaps(&s.rect))).count();
    assert_eq!(gates, fingers as usize);
    for name in ["M1C", "M2C", "MBC"] {
        assert!(cell.mos(name).is_some(), "the design has no {name}");
    }
}

fn ota_with(change: impl Fn(&mut design::Mos)) -> anyhow::Result<hoyampsizer::layout::Layout> {
    let mut design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cells.iter_mut().find(|c| c.name == "ota").unwrap();
    for element in &mut cell.elements {
        if let design::Element::Mos(m) = element {
            change(m);
        }
    }
    ota::draw(design.cell("ota").unwrap())
}

#[test]
fn ota_refuses_cascodes_it_cannot_draw() {
    let odd = ota_with(|m| if m.name == "M1C" || m.name == "M2C" { m.fingers = 3 }).unwrap_err().to_string();
    assert!(odd.contains("cell ota") && odd.contains("M1C needs an even finger count") && odd.contains("not 3"), "{odd}");
    let unequal = ota_with(|m| if m.name == "M2C" { m.fingers = 6 }).unwrap_err().to_string();
    assert!(unequal.contains("M1C and M2C need the same W, L and finger count"), "{unequal}");
    let odd_diode = ota_with(|m| if m.name == "MBC" { m.fingers = 1 }).unwrap_err().to_string();
    assert!(odd_diode.contains("MBC needs an even finger count") && odd_diode.contains("not 1"), "{odd_diode}");
    assert!(ota_with(|m| if m.name == "M1C" || m.name == "M2C" { m.fingers = 2 }).is_ok());
}

#[test]
fn ota_refuses_a_transistor_it_has_no_row_for() {
    let mut design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cells.iter_mut().find(|c| c.name == "ota").unwrap();
    let mut extra = cell.mos("M1C").unwrap().clone();
    extra.name = "M3C".into();
    cell.elements.push(design::Element::Mos(extra));
    let error = ota::draw(cell).unwrap_err();
    assert!(error.to_string().contains("M3C that no row holds"), "{error}");
}

#[test]
fn bias_is_on_grid_at_the_origin_with_five_ports_and_su_labelled() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let layout = bias::draw(design.cell("bias").unwrap()).unwrap();
    assert!(layout.off_grid().is_empty());
    let bbox = layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let mut names: Vec<&str> = layout.ports.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["IB", "IB2", "VDD", "VREF", "VSS"]);
    let on_metal = |port: &hoyampsizer::layout::Port| layout.shapes.iter().any(|s| s.layer == port.layer && s.rect.contains(&port.rect));
    for port in &layout.ports {
        assert_eq!(port.layer, Layer::Met1);
        assert!(on_metal(port), "port {} is not on metal", port.name);
    }
    let labels: Vec<&str> = layout.labels.iter().map(|l| l.name.as_str()).collect();
    assert_eq!(labels, ["SU"]);
    assert!(on_metal(&layout.labels[0]), "SU is not labelled on metal");
    let text = lef::library(&layout, &bias::PINS).unwrap().to_string().unwrap();
    assert!(!text.contains("PIN SU"), "SU is an inner net, not a pin");
}

#[test]
fn tia_is_on_grid_at_the_origin_with_six_ports_and_su_labelled() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let layout = tia::draw(&design, design.cell("tia").unwrap()).unwrap();
    assert!(layout.off_grid().is_empty());
    let bbox = layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    let mut names: Vec<&str> = layout.ports.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    assert_eq!(names, ["FB", "IN", "OUT", "VDD", "VREF", "VSS"]);
    let on_metal = |port: &hoyampsizer::layout::Port| layout.shapes.iter().any(|s| s.layer == port.layer && s.rect.contains(&port.rect));
    for port in &layout.ports {
        assert!([Layer::Met1, Layer::Met2].contains(&port.layer), "port {} is on {:?}", port.name, port.layer);
        assert!(on_metal(port), "port {} is not on metal", port.name);
    }
    for text in layout.ports.iter().chain(&layout.labels) {
        let (x, y) = text.rect.centre();
        assert!(x % 5 == 0 && y % 5 == 0, "label {} is off the grid at ({x}, {y})", text.name);
    }
    let su: Vec<_> = layout.labels.iter().filter(|l| l.name == "SU").collect();
    assert_eq!(su.len(), 1);
    assert!(on_metal(su[0]), "SU is not labelled on metal");
}

#[test]
fn tia_refuses_a_design_without_its_bias() {
    let mut design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cells.iter_mut().find(|c| c.name == "tia").unwrap();
    cell.elements.retain(|e| !matches!(e, design::Element::Instance(i) if i.cell == "bias"));
    let cell = design.cell("tia").unwrap();
    let error = tia::draw(&design, cell).unwrap_err();
    assert!(error.to_string().contains("bias"), "{error}");
}

#[test]
fn bias_refuses_a_transistor_it_has_no_row_for() {
    let mut design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cells.iter_mut().find(|c| c.name == "bias").unwrap();
    let mut extra = cell.mos("MSU").unwrap().clone();
    extra.name = "MX".into();
    cell.elements.push(design::Element::Mos(extra));
    let error = bias::draw(cell).unwrap_err();
    assert!(error.to_string().contains("MX"), "{error}");
}

#[test]
fn bias_draws_its_pull_up_in_series_only() {
    let mut design = design::load(Path::new("designs/tia.toml")).unwrap();
    let cell = design.cells.iter_mut().find(|c| c.name == "bias").unwrap();
    for element in &mut cell.elements {
        if let design::Element::Mos(m) = element {
            if m.name == "MSP2" {
                m.s = "VDD".into();
            }
        }
    }
    let error = bias::draw(cell).unwrap_err();
    assert!(error.to_string().contains("MSP2 has its source off the drain of MSP"), "{error}");
}

#[test]
fn narrow_finger_reaches_past_its_diffusion_for_the_buses() {
    let spec = Row { kind: DeviceKind::Pfet5, w: 420, l: 20000, regions: vec!["SU".into(), "VDD".into()], fingers: vec![Finger { gate: "VR".into(), side: Side::Top }], ring: "VDD".into() };
    let block = row(&spec).unwrap();
    let nets: Vec<&str> = block.terminals.iter().map(|t| t.net.as_str()).collect();
    assert_eq!(nets, ["SU", "VDD", "VR", "VDD"]);
    let columns: Vec<_> = block.layout.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.rect.width() == 260).map(|s| s.rect).collect();
    assert_eq!(columns.len(), 2);
    assert!(columns.iter().all(|c| c.y0 < 0 && c.y1 > 420), "columns {columns:?} stay over the diffusion");

    // 625 nm holds one contact across and 630 nm two, which leave no room for two buses.
    let at = |w: i64| row(&Row { w, ..spec.clone() });
    assert!(at(625).is_ok());
    let error = at(630).unwrap_err();
    assert!(error.to_string().contains("too narrow for 2 buses"), "{error}");
}

#[test]
fn lef_has_every_pin_and_keeps_pins_out_of_obs() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let layout = ota::draw(design.cell("ota").unwrap()).unwrap();
    let text = lef::library(&layout, &ota::PINS).unwrap().to_string().unwrap();
    for pin in ["INP", "INN", "OUT", "IB", "IB2", "VDD", "VSS"] {
        assert!(text.contains(&format!("PIN {pin}")), "no pin {pin}");
    }
    assert!(text.contains("USE POWER") && text.contains("USE GROUND"));
    let obs = &text[text.find("OBS").expect("an OBS section")..];
    let vdd = layout.ports.iter().find(|p| p.name == "VDD").unwrap().rect;
    let pin_rect = format!("RECT {} {} {} {}", vdd.x0 as f64 / 1000.0, vdd.y0 as f64 / 1000.0, vdd.x1 as f64 / 1000.0, vdd.y1 as f64 / 1000.0);
    assert!(!obs.contains(&pin_rect), "pin shape {pin_rect} is also under OBS");
}

#[test]
fn lef_refuses_a_missing_port() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let mut layout = ota::draw(design.cell("ota").unwrap()).unwrap();
    layout.ports.retain(|p| p.name != "IB");
    let error = lef::library(&layout, &ota::PINS).unwrap_err();
    assert!(error.to_string().contains("no port IB"), "{error}");
}

#[test]
fn crossing_straps_are_refused() {
    let gates = [("A", Side::Top), ("B", Side::Top), ("A", Side::Top), ("B", Side::Top)];
    let spec = nmos_row(5000, &["S", "D", "S", "D", "S"], &gates);
    let error = row(&spec).unwrap_err();
    assert!(error.to_string().contains("would cross"), "{error}");

    let nested = [("A", Side::Top), ("B", Side::Top), ("A", Side::Top)];
    assert!(row(&nmos_row(5000, &["S", "D", "S", "D"], &nested)).is_ok());
}

#[test]
fn buses_need_room_for_a_via() {
    let regions = ["S", "A", "S", "B", "S", "C", "S", "D", "S"];
    let gates = [("G", Side::Top); 8];
    let first = (1500..2500).step_by(5).find(|&w| row(&nmos_row(w, &regions, &gates)).is_ok()).expect("some width fits five buses");
    let narrow = row(&nmos_row(first - 5, &regions, &gates)).unwrap_err();
    assert!(narrow.to_string().contains("too narrow for 5 buses"), "{narrow}");
    let block = row(&nmos_row(first, &regions, &gates)).unwrap();
    let bus = block.terminals.iter().filter(|t| ["S", "A", "B", "C", "D"].contains(&t.net.as_str())).map(|t| t.y1 - t.y0).min().unwrap();
    // Contacts come in steps of 340 nm, so the first width that fits lands a little above 260 nm.
    assert!((260..400).contains(&bus), "the first width that fits gives buses of {bus} nm");
}

#[test]
fn row_with_mismatched_regions_fails() {
    let spec = nmos_row(5000, &["S", "D"], &[("G", Side::Top), ("G", Side::Top)]);
    assert!(row(&spec).is_err());
}

#[test]
fn two_runs_write_identical_views() {
    let design = design::load(Path::new("designs/tia.toml")).unwrap();
    let first = hoyampsizer::gen::views(&design).unwrap();
    let second = hoyampsizer::gen::views(&design).unwrap();
    let files: Vec<&str> = first.iter().map(|view| view.file.as_str()).collect();
    assert_eq!(files, ["ota.spice", "ota.gds", "ota.lef", "bias.spice", "bias.gds", "bias.lef", "tia.spice", "tia.gds", "tia.lef", "feedback.spice"]);
    for (a, b) in first.iter().zip(&second) {
        assert_eq!(a.file, b.file);
        assert!(a.bytes == b.bytes, "{} differs between two runs", a.file);
    }
}

#[test]
fn resistor_strings_leave_on_separate_lanes() {
    use hoyampsizer::design::Res;
    use hoyampsizer::layout::passive;
    for segments in 1..=6 {
        let res = Res { name: "RF".into(), w: 690, l: 20115, segments, p: "A".into(), n: "B".into(), b: "VSS".into() };
        let block = passive::resistor(&res).unwrap();
        let bodies = block.layout.shapes.iter().filter(|s| s.layer == Layer::PolyRes).count();
        assert_eq!(bodies, segments as usize);
        let [a, b] = [&block.terminals[0], &block.terminals[1]];
        assert_eq!((a.net.as_str(), b.net.as_str()), ("A", "B"));
        assert!(a.y1 < b.y0 || b.y1 < a.y0, "{segments} segments: the two ends share a lane");
    }
}
