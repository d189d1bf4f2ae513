//! The ota cell: NMOS and PMOS rows stacked under the compensation network, routed from a channel on the left.
//!
//! From the bottom: the NMOS bias rows (MB, MB2, M5, M7), MBC's row, the input pair in two cross-coupled
//! rows, a row each for the cascodes M1C and M2C, the PMOS mirror M3/M4 in its own n-well, and the
//! second-stage PMOS M6 in another. Rz and Cc sit on top.

use anyhow::{anyhow, bail, ensure};

use super::lef::{Direction, PinInfo, Use};
use super::mos::{self, Finger, Row, Side};
use super::route;
use super::{passive, Block, Layout};
use crate::design::{Cell, Element, Mos, Nm};

pub const PINS: [PinInfo; 7] = [
    PinInfo { name: "INP", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "INN", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "OUT", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "IB", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "IB2", direction: Direction::Input, use_: Use::Signal },
    PinInfo { name: "VDD", direction: Direction::Inout, use_: Use::Power },
    PinInfo { name: "VSS", direction: Direction::Inout, use_: Use::Ground },
];

const TRANSISTORS: [&str; 14] = ["M1", "M2", "M1C", "M2C", "MDP", "M3", "M4", "MBC", "MB", "M5", "MB2", "M7", "MDB", "M6"];
const PASSIVES: [&str; 2] = ["Cc", "Rz"];

/// Tap of one ring to the tap or n-well of the next, wide enough for psdm.1 between two rings.
const ROW_GAP: Nm = 700;
/// Between two n-wells, and between a well and the passives.
const WELL_GAP: Nm = 2000;

pub fn draw(cell: &Cell) -> anyhow::Result<Layout> {
    let device = |name: &str| cell.mos(name).ok_or_else(|| anyhow!("cell {} has no transistor {name}", cell.name));
    let (m1, m2, m1c, m2c, m3, m4) = (device("M1")?, device("M2")?, device("M1C")?, device("M2C")?, device("M3")?, device("M4")?);
    let (m5, m6, m7, mb, mbc, mb2) = (device("M5")?, device("M6")?, device("M7")?, device("MB")?, device("MBC")?, device("MB2")?);
    let (pair_dummy, bias_dummy) = (device("MDP")?, device("MDB")?);
    let cc = cell.cap("Cc").ok_or_else(|| anyhow!("cell {} has no capacitor Cc", cell.name))?;
    let rz = cell.res("Rz").ok_or_else(|| anyhow!("cell {} has no resistor Rz", cell.name))?;

    // A device added to the cell must be given a place here before the cell can be drawn.
    for element in &cell.elements {
        match element {
            Element::Mos(m) if !TRANSISTORS.contains(&m.name.as_str()) => bail!("cell {} has a transistor {} that no row holds", cell.name, m.name),
            Element::Res(r) if !PASSIVES.contains(&r.name.as_str()) => bail!("cell {} has a resistor {} that is not drawn", cell.name, r.name),
            Element::Cap(c) if !PASSIVES.contains(&c.name.as_str()) => bail!("cell {} has a capacitor {} that is not drawn", cell.name, c.name),
            Element::Instance(i) => bail!("cell {} has an instance {}, which the ota layout cannot draw", cell.name, i.name),
            _ => {}
        }
    }

    // Bias mirrors in two rows: MB in the middle of the first, MB2 in the middle of the second,
    // M5 and M7 spread over both
    let halves = |m: &Mos| {
        let first = m.fingers / 2 / 2 * 2;
        (first, m.fingers - first)
    };
    let (m5_first, m5_second) = halves(m5);
    let (m7_first, m7_second) = halves(m7);
    let bias_first = spread(Some((mb, mb.fingers)), &[(m5, m5_first), (m7, m7_first)])?;
    let bias_second = spread(Some((mb2, mb2.fingers)), &[(m5, m5_second), (m7, m7_second)])?;
    // IBL's gates are strapped above the rows and IB2's below, so the two straps never cross
    let bias_side = |m: &Mos| if m.g == mb2.g { Side::Bottom } else { Side::Top };
    let bias_first = alternating(&bias_first, &mb.s, false, bias_side, Some((bias_dummy, 2)))?;
    let bias_second = alternating(&bias_second, &mb.s, false, bias_side, Some((bias_dummy, 2)))?;

    // Cascode bias diode, in a row of its own because its source is IBL
    let cascode_bias = single(cell, mbc)?;

    // Input pair, cross-coupled: ABBA on the first row and BAAB on the second, a dummy at each end
    ensure!(m1.fingers == m2.fingers && m1.fingers % 4 == 0, "M1 and M2 need the same finger count, a multiple of 4, for a cross-coupled pair");
    let pair_side = |m: &Mos| if m.name == m1.name { Side::Top } else { Side::Bottom };
    let pair_first = alternating(&abba(m1, m2, m1.fingers), &m1.s, false, pair_side, Some((pair_dummy, 2)))?;
    let pair_second = alternating(&abba(m2, m1, m1.fingers), &m1.s, false, pair_side, Some((pair_dummy, 2)))?;

    // Cascodes, one row each and drawn alike. M2C sits nearer the mirror to keep X short.
    ensure!(
        m1c.fingers == m2c.fingers && m1c.w == m2c.w && m1c.l == m2c.l,
        "cell {}: M1C and M2C need the same W, L and finger count, as matched rows (M1C has {} fingers, M2C {})",
        cell.name,
        m1c.fingers,
        m2c.fingers
    );
    let cascode_first = single(cell, m1c)?;
    let cascode_second = single(cell, m2c)?;

    // Mirror load, interdigitated
    ensure!(m3.fingers == m4.fingers, "M3 and M4 need the same finger count");
    let (mirror_units, drain_first) = interdigitate(m3, m4, m3.fingers);
    let mirror = alternating(&mirror_units, &m3.s, drain_first, |_| Side::Top, None)?;

    let second_units = vec![m6; m6.fingers as usize];
    ensure!(m6.fingers % 2 == 0, "M6 needs an even finger count");
    let second = alternating(&second_units, &m6.s, false, |_| Side::Top, None)?;

    let rows = [bias_first, bias_second, cascode_bias, pair_first, pair_second, cascode_first, cascode_second, mirror, second];
    let mut blocks: Vec<Block> = Vec::new();
    let mut cursor: Nm = 0;
    let mut previous_well = false;
    for spec in &rows {
        let mut block = mos::row(spec)?;
        let gap = match (previous_well, block.well.is_some()) {
            (true, true) => WELL_GAP,
            _ => ROW_GAP,
        };
        let dy = if blocks.is_empty() { -block.outline.y0 } else { cursor + gap - block.outline.y0 };
        block.shift(-block.outline.x0, dy);
        cursor = block.outline.y1;
        previous_well = block.well.is_some();
        blocks.push(block);
    }
    let transistors = blocks.iter().map(|b| b.outline).reduce(|a, b| a.union(&b)).unwrap();

    // Compensation: Rz, then Cc with its top plate on the cascode node XC
    let mut resistor = passive::resistor(rz)?;
    resistor.shift(-resistor.outline.x0, cursor + WELL_GAP - resistor.outline.y0);
    cursor = resistor.outline.y1;
    blocks.push(resistor);
    let mut capacitor = passive::capacitor(cc)?;
    capacitor.shift(-capacitor.outline.x0, cursor + WELL_GAP - capacitor.outline.y0);
    blocks.push(capacitor);

    route::assemble(cell, &blocks, transistors, &["OUT", "IB", "IB2", "INP", "INN"], &[])
}

/// Every finger of one device in a row of its own, gates strapped above. The count must be even,
/// so that the row ends on the source and every drain region is shared by two fingers.
fn single(cell: &Cell, m: &Mos) -> anyhow::Result<Row> {
    ensure!(m.fingers % 2 == 0, "cell {}: {} needs an even finger count for its own row, not {}", cell.name, m.name, m.fingers);
    alternating(&vec![m; m.fingers as usize], &m.s, false, |_| Side::Top, None)
}

/// A row of fingers on one diffusion whose regions alternate source and drain, with an optional
/// dummy finger at each end, whose gates are strapped below the row. The dummy device is shared
/// among `rows` rows, two fingers each.
pub(super) fn alternating(fingers: &[&Mos], source: &str, drain_first: bool, side: impl Fn(&Mos) -> Side, dummy: Option<(&Mos, u32)>) -> anyhow::Result<Row> {
    let first = fingers[0];
    for m in fingers {
        ensure!(m.kind == first.kind && m.w == first.w && m.l == first.l, "{} and {} cannot share a row", first.name, m.name);
        ensure!(m.s == source && m.b == first.b, "{} has its source or body off the row's {source}", m.name);
    }
    let mut regions = Vec::new();
    for k in 0..=fingers.len() {
        let is_source = (k % 2 == 0) != drain_first;
        if is_source {
            regions.push(source.to_string());
            continue;
        }
        let left = k.checked_sub(1).map(|i| fingers[i]);
        let right = fingers.get(k);
        let net = match (left, right) {
            (Some(a), Some(b)) if a.name != b.name => bail!("{} and {} would share a drain region", a.name, b.name),
            (Some(a), _) => &a.d,
            (None, Some(b)) => &b.d,
            (None, None) => unreachable!(),
        };
        regions.push(net.clone());
    }
    let mut gates: Vec<Finger> = fingers.iter().map(|m| Finger { gate: m.g.clone(), side: side(m) }).collect();
    if let Some((dummy, rows)) = dummy {
        let ends = (regions[0].clone(), regions[regions.len() - 1].clone());
        ensure!(dummy.fingers == 2 * rows, "dummy {} needs {} fingers, one at each end of {rows} rows", dummy.name, 2 * rows);
        ensure!(dummy.d == ends.0 && dummy.s == ends.0 && ends.0 == ends.1, "dummy {} must have drain and source on the row's end regions", dummy.name);
        ensure!(dummy.kind == first.kind && dummy.w == first.w && dummy.l == first.l && dummy.b == first.b, "dummy {} must match the row's fingers", dummy.name);
        let finger = Finger { gate: dummy.g.clone(), side: Side::Bottom };
        gates.insert(0, finger.clone());
        gates.push(finger);
        regions.insert(0, ends.0.clone());
        regions.push(ends.1);
    }
    Ok(Row { kind: first.kind, w: first.w, l: first.l, regions, fingers: gates, ring: first.b.clone() })
}

/// Pairs of fingers of several devices spread evenly along a row, with `centre` in the middle.
pub(super) fn spread<'a>(centre: Option<(&'a Mos, u32)>, devices: &[(&'a Mos, u32)]) -> anyhow::Result<Vec<&'a Mos>> {
    for (m, fingers) in centre.iter().chain(devices) {
        ensure!(fingers % 2 == 0, "{} needs an even finger count to share its drains", m.name);
    }
    let shares: Vec<u32> = devices.iter().map(|(_, f)| f / 2).collect();
    let total: u32 = shares.iter().sum();
    let mut placed = vec![0u32; devices.len()];
    let mut units = Vec::new();
    // Take turns, always from the device that is furthest behind its share.
    for step in 1..=total {
        let lag = |i: usize| shares[i] as f64 * step as f64 / total as f64 - placed[i] as f64;
        let pick = (0..devices.len())
            .filter(|&i| placed[i] < shares[i])
            .max_by(|&a, &b| lag(a).partial_cmp(&lag(b)).unwrap().then(b.cmp(&a)))
            .unwrap();
        placed[pick] += 1;
        units.push(devices[pick].0);
    }
    if let Some((middle_device, fingers)) = centre {
        let middle = units.len() / 2;
        for _ in 0..fingers / 2 {
            units.insert(middle, middle_device);
        }
    }
    Ok(units.into_iter().flat_map(|m| [m, m]).collect())
}

/// Pairs of fingers in the order ABBA ABBA ..., `fingers` in all.
fn abba<'a>(a: &'a Mos, b: &'a Mos, fingers: u32) -> Vec<&'a Mos> {
    (0..fingers / 2).flat_map(|unit| if matches!(unit % 4, 0 | 3) { [a, a] } else { [b, b] }).collect()
}

/// Fingers of two equal devices interleaved, and whether the row starts on a drain.
pub(super) fn interdigitate<'a>(a: &'a Mos, b: &'a Mos, count: u32) -> (Vec<&'a Mos>, bool) {
    let mut fingers = Vec::new();
    if count % 2 == 1 {
        fingers.push(a);
        for _ in 0..(count - 1) / 2 {
            fingers.extend([b, b, a, a]);
        }
        fingers.push(b);
        (fingers, true)
    } else {
        for k in 0..count / 2 {
            if k % 2 == 0 {
                fingers.extend([a, a, b, b]);
            } else {
                fingers.extend([b, b, a, a]);
            }
        }
        (fingers, false)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pdk::DeviceKind;

    fn nfet(name: &str, d: &str, g: &str, fingers: u32) -> Mos {
        Mos { name: name.into(), kind: DeviceKind::Nfet5, w: 5000, l: 2000, fingers, d: d.into(), g: g.into(), s: "VSS".into(), b: "VSS".into() }
    }

    #[test]
    fn spread_keeps_counts_and_centres_the_first_device() {
        let (mb, m5, m7) = (nfet("MB", "IB", "IB", 2), nfet("M5", "TAIL", "IB", 16), nfet("M7", "OUT", "IB", 18));
        let fingers = spread(Some((&mb, 2)), &[(&m5, 16), (&m7, 18)]).unwrap();
        let count = |name: &str| fingers.iter().filter(|m| m.name == name).count();
        assert_eq!((count("MB"), count("M5"), count("M7")), (2, 16, 18));
        let first_mb = fingers.iter().position(|m| m.name == "MB").unwrap();
        assert_eq!(first_mb, 16);
        assert!(spread(Some((&mb, 3)), &[(&m5, 16)]).is_err());
        assert!(spread(None, &[(&m5, 16), (&m7, 5)]).is_err());
    }

    #[test]
    fn cross_coupled_rows_hold_half_of_each_device() {
        let (a, b) = (nfet("M1", "N1", "INN", 20), nfet("M2", "X", "INP", 20));
        let first: Vec<&str> = abba(&a, &b, 20).iter().map(|m| m.name.as_str()).collect();
        let second: Vec<&str> = abba(&b, &a, 20).iter().map(|m| m.name.as_str()).collect();
        assert_eq!(first.len(), 20);
        assert_eq!(first.iter().filter(|n| **n == "M1").count(), 10);
        assert_eq!(&first[..8], ["M1", "M1", "M2", "M2", "M2", "M2", "M1", "M1"]);
        for (x, y) in first.iter().zip(&second) {
            assert_ne!(x, y, "the second row swaps the devices of the first");
        }
    }

    #[test]
    fn odd_mirror_starts_on_a_drain() {
        let (a, b) = (nfet("M3", "N1", "N1", 3), nfet("M4", "X", "N1", 3));
        let (fingers, drain_first) = interdigitate(&a, &b, 3);
        let names: Vec<&str> = fingers.iter().map(|m| m.name.as_str()).collect();
        assert_eq!(names, ["M3", "M4", "M4", "M3", "M3", "M4"]);
        assert!(drain_first);
        let row = alternating(&fingers, "VSS", true, |_| Side::Top, None).unwrap();
        assert_eq!(row.regions, ["N1", "VSS", "X", "VSS", "N1", "VSS", "X"]);
    }

    #[test]
    fn two_devices_never_share_a_drain() {
        let (a, b) = (nfet("M3", "N1", "N1", 1), nfet("M4", "X", "N1", 1));
        let error = alternating(&[&a, &b], "VSS", false, |_| Side::Top, None).unwrap_err();
        assert!(error.to_string().contains("would share a drain region"), "{error}");
    }

    fn cell_of(devices: &[Mos]) -> Cell {
        Cell { name: "ota".into(), ports: Vec::new(), elements: devices.iter().cloned().map(Element::Mos).collect() }
    }

    #[test]
    fn cascode_row_ends_on_its_source_with_one_gate_strap() {
        let cascode = Mos { s: "XC".into(), ..nfet("M2C", "X", "IB", 4) };
        let row = single(&cell_of(&[cascode.clone()]), &cascode).unwrap();
        assert_eq!(row.regions, ["XC", "X", "XC", "X", "XC"]);
        assert_eq!(row.fingers.len(), 4);
        assert!(row.fingers.iter().all(|f| f.gate == "IB" && f.side == Side::Top));
        assert_eq!(row.ring, "VSS");

        let diode = Mos { s: "IBL".into(), ..nfet("MBC", "IB", "IB", 2) };
        let row = single(&cell_of(&[diode.clone()]), &diode).unwrap();
        assert_eq!(row.regions, ["IBL", "IB", "IBL"]);
    }

    #[test]
    fn odd_cascode_row_is_refused() {
        let cascode = Mos { s: "N1C".into(), ..nfet("M1C", "N1", "IB", 3) };
        let error = single(&cell_of(&[cascode.clone()]), &cascode).unwrap_err().to_string();
        assert!(error.contains("cell ota") && error.contains("M1C") && error.contains("even finger count") && error.contains("not 3"), "{error}");
    }

    #[test]
    fn dummy_must_sit_on_the_end_regions() {
        let a = nfet("M5", "TAIL", "IB", 2);
        let good = nfet("MD", "VSS", "VSS", 2);
        let row = alternating(&[&a, &a], "VSS", false, |_| Side::Top, Some((&good, 1))).unwrap();
        assert_eq!(row.regions, ["VSS", "VSS", "TAIL", "VSS", "VSS"]);
        assert_eq!(row.fingers[0].gate, "VSS");
        let three = nfet("MD", "VSS", "VSS", 3);
        assert!(alternating(&[&a, &a], "VSS", false, |_| Side::Top, Some((&three, 1))).is_err());
        assert!(alternating(&[&a, &a], "VSS", false, |_| Side::Top, Some((&good, 2))).is_err());
        let off_net = nfet("MD", "TAIL", "VSS", 2);
        assert!(alternating(&[&a, &a], "VSS", false, |_| Side::Top, Some((&off_net, 1))).is_err());
    }
}
