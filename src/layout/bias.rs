//! The bias cell: NMOS rows at the bottom, PMOS rows in their own n-wells above them, then the
//! resistors and the VREF filter's MiM capacitors, all routed from a channel on the left.

use anyhow::{anyhow, bail, ensure};

use super::lef::{Direction, PinInfo, Use};
use super::mos::{self, Finger, Row, Side};
use super::ota::{alternating, interdigitate, spread};
use super::route;
use super::{passive, Block, Layout};
use crate::design::{Cell, Element, Mos, Nm};

pub const PINS: [PinInfo; 5] = [
    PinInfo { name: "VREF", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "IB", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "IB2", direction: Direction::Output, use_: Use::Signal },
    PinInfo { name: "VDD", direction: Direction::Inout, use_: Use::Power },
    PinInfo { name: "VSS", direction: Direction::Inout, use_: Use::Ground },
];

/// Inner nets that benches probe, labelled on their trunks.
pub const LABELLED: [&str; 1] = ["SU"];

const TRANSISTORS: [&str; 19] = ["MN1", "MN2", "MSU", "MSN", "MNA", "MNF", "MNR", "MP1", "MP2", "MPB", "MPA", "MSP", "MSP2", "MPD", "MPO", "MPT", "MPR", "MPRD", "MDP"];
const RESISTORS: [&str; 4] = ["R1", "R2", "RR", "RF"];

const ROW_GAP: Nm = 700;
const WELL_GAP: Nm = 2000;
/// Between two capacitors side by side, clear of capm.11 from the right one's bottom strap.
const CAP_GAP: Nm = 2000;
const CAP_RISE: Nm = 2000;

pub fn draw(cell: &Cell) -> anyhow::Result<Layout> {
    let device = |name: &str| cell.mos(name).ok_or_else(|| anyhow!("cell {} has no transistor {name}", cell.name));
    let (mn1, mn2, msu, msn) = (device("MN1")?, device("MN2")?, device("MSU")?, device("MSN")?);
    let (mna, mnf, mnr) = (device("MNA")?, device("MNF")?, device("MNR")?);
    let (mp1, mp2, mpb, mpa) = (device("MP1")?, device("MP2")?, device("MPB")?, device("MPA")?);
    let (msp, msp2) = (device("MSP")?, device("MSP2")?);
    let (mpd, mpo, mpt, mpr, mprd) = (device("MPD")?, device("MPO")?, device("MPT")?, device("MPR")?, device("MPRD")?);
    let dummy = device("MDP")?;
    let top = |_: &Mos| Side::Top;

    // NMOS rows: MN2 split over two rows, then the core diode with MSN
    if mn2.fingers % 2 != 0 {
        bail!("MN2 needs an even finger count to fill two rows");
    }
    let mn2_half = vec![mn2; mn2.fingers as usize / 2];
    let mut diode = fingers(mn1);
    diode.extend(fingers(msn));
    let mut reference = fingers(mna);
    reference.extend(fingers(mnr));
    let mut rows: Vec<Row> = vec![
        alternating(&mn2_half, &mn2.s, false, top, None)?,
        alternating(&mn2_half, &mn2.s, false, top, None)?,
        alternating(&diode, &mn1.s, mn1.fingers % 2 == 1, top, None)?,
        alternating(&reference, &mna.s, mna.fingers % 2 == 1, top, None)?,
        alternating(&fingers(mnf), &mnf.s, false, top, None)?,
        alternating(&fingers(msu), &msu.s, false, top, None)?,
    ];

    // PMOS rows: the core mirror, the outputs off PG, the outputs off PD, MPA with MPR, and MSP on MSP2
    if mp1.fingers != mp2.fingers {
        bail!("MP1 and MP2 need the same finger count");
    }
    let (core, drain_first) = interdigitate(mp1, mp2, mp1.fingers);
    let outputs = spread(None, &[(mpb, mpb.fingers), (mpt, mpt.fingers)])?;
    let flat = spread(Some((mpd, mpd.fingers)), &[(mpo, mpo.fingers), (mprd, mprd.fingers)])?;
    let mut branch = fingers(mpa);
    branch.extend(fingers(mpr));
    rows.extend([
        alternating(&core, &mp1.s, drain_first, top, None)?,
        alternating(&outputs, &mpb.s, false, top, Some((dummy, 2)))?,
        alternating(&flat, &mpd.s, false, top, Some((dummy, 2)))?,
        alternating(&branch, &mpa.s, mpa.fingers % 2 == 1, top, None)?,
        series(msp, msp2)?,
    ]);

    // A transistor added to the cell must be given a row here before the cell can be drawn.
    for element in &cell.elements {
        match element {
            Element::Mos(m) if !TRANSISTORS.contains(&m.name.as_str()) => bail!("cell {} has a transistor {} that no row holds", cell.name, m.name),
            Element::Res(r) if !RESISTORS.contains(&r.name.as_str()) => bail!("cell {} has a resistor {} that is not drawn", cell.name, r.name),
            Element::Instance(i) => bail!("cell {} has an instance {}, which the bias layout cannot draw", cell.name, i.name),
            _ => {}
        }
    }

    let mut blocks: Vec<Block> = Vec::new();
    let mut cursor: Nm = 0;
    let mut previous_well = false;
    for spec in &rows {
        let mut block = mos::row(spec)?;
        let gap = if previous_well && block.well.is_some() { WELL_GAP } else { ROW_GAP };
        let dy = if blocks.is_empty() { -block.outline.y0 } else { cursor + gap - block.outline.y0 };
        block.shift(-block.outline.x0, dy);
        cursor = block.outline.y1;
        previous_well = block.well.is_some();
        blocks.push(block);
    }
    let transistors = blocks.iter().map(|b| b.outline).reduce(|a, b| a.union(&b)).unwrap();

    // Resistors, then the filter capacitors
    let mut passives = Vec::new();
    for name in RESISTORS {
        let res = cell.res(name).ok_or_else(|| anyhow!("cell {} has no resistor {name}", cell.name))?;
        passives.push(passive::resistor(res)?);
    }
    for mut block in passives {
        block.shift(-block.outline.x0, cursor + WELL_GAP - block.outline.y0);
        cursor = block.outline.y1;
        blocks.push(block);
    }

    // Capacitors two abreast. The right one sits a little higher, so that its met2 exits pass
    // under the left one at heights of their own.
    let mut capacitors = Vec::new();
    for element in &cell.elements {
        if let Element::Cap(cap) = element {
            capacitors.push(passive::capacitor(cap)?);
        }
    }
    let mut pending = capacitors.into_iter();
    while let Some(mut left) = pending.next() {
        left.shift(-left.outline.x0, cursor + WELL_GAP - left.outline.y0);
        cursor = left.outline.y1;
        if let Some(mut right) = pending.next() {
            right.shift(left.outline.x1 + CAP_GAP - right.outline.x0, left.outline.y0 + CAP_RISE - right.outline.y0);
            cursor = cursor.max(right.outline.y1);
            blocks.push(right);
        }
        blocks.push(left);
    }

    route::assemble(cell, &blocks, transistors, &["VREF", "IB", "IB2"], &LABELLED)
}

fn fingers(m: &Mos) -> Vec<&Mos> {
    vec![m; m.fingers as usize]
}

/// Two single fingers in series on one diffusion, `upper` with its source on the drain of `lower`.
fn series(lower: &Mos, upper: &Mos) -> anyhow::Result<Row> {
    ensure!(lower.fingers == 1 && upper.fingers == 1, "{} and {} need one finger each to sit in series", lower.name, upper.name);
    ensure!(lower.kind == upper.kind && lower.w == upper.w && lower.l == upper.l && lower.b == upper.b, "{} and {} cannot share a row", lower.name, upper.name);
    ensure!(upper.s == lower.d, "{} has its source off the drain of {}", upper.name, lower.name);
    Ok(Row {
        kind: lower.kind,
        w: lower.w,
        l: lower.l,
        regions: vec![lower.s.clone(), lower.d.clone(), upper.d.clone()],
        fingers: vec![Finger { gate: lower.g.clone(), side: Side::Top }, Finger { gate: upper.g.clone(), side: Side::Top }],
        ring: lower.b.clone(),
    })
}
