//! The supply rejection: tia_psrr at the typical point and where the psrr row is worst, and
//! tia_step where the supply_step row is worst.

use std::fmt::Write;

use anyhow::{anyhow, bail, Result};

use super::config::Row;
use super::plots::{self, Curve};
use super::run::Value;
use super::sim::{self, Job, Point, Printed};
use super::text::{engineering, frequency, limit, place, short};
use super::{hold, AGREEMENT, AGREEMENT_DB};
use crate::size::plot::Plot;

/// The figures that tia_psrr prints and the frequency of each, every one a point of its sweep.
pub const PSRR_FIGURES: [(&str, f64); 4] = [("psrr_10k_db", 10e3), ("psrr_db", 100e3), ("psrr_1meg_db", 1e6), ("psrr_10meg_db", 10e6)];

/// How far the printed PSRR vector may lie from the bench's own figures at their frequencies.
pub const VECTOR_DB: f64 = 0.01;

pub const PSRR_LINES: &str = "let ds_psrr_db = rejection_db\nprint ds_psrr_db\n";
pub const STEP_LINES: &str = "setplot tran1\nlet ds_out = v(OUT)\nlet ds_vdd = v(VDD)\nprint ds_out ds_vdd\n";

/// tia_step at the supply_step row's worst point, and tia_psrr at the typical point and at the
/// psrr row's worst, where the run has those rows. The step is the longest deck of the
/// datasheet, so it comes first and the workers finish together.
pub fn jobs(typical: &Point, psrr_worst: Option<&Point>, step_worst: Option<&Point>) -> Vec<Job> {
    let job = |name: &str, bench: &str, point: &Point, addition: &str| Job { name: name.into(), bench: bench.into(), point: point.clone(), addition: addition.into() };
    let mut jobs: Vec<Job> = step_worst.map(|point| job("step_worst", "tia_step", point, STEP_LINES)).into_iter().collect();
    jobs.push(job("psrr_typical", "tia_psrr", typical, PSRR_LINES));
    jobs.extend(psrr_worst.map(|point| job("psrr_worst", "tia_psrr", point, PSRR_LINES)));
    jobs
}

#[derive(Clone, Copy)]
pub struct Supply<'a> {
    pub psrr_row: &'a Row,
    pub step_row: &'a Row,
    pub typical: &'a Point,
    pub psrr_typical: &'a Printed,
    /// The psrr row's worst figure in the run, and our run at its point
    pub psrr_worst: Option<(&'a Value, &'a Printed)>,
    pub step_worst: Option<(&'a Value, &'a Printed)>,
    /// The input capacitance, which places leave out
    pub cpar_f: f64,
    pub rqpc_ohm: f64,
}

impl Supply<'_> {
    /// The tia_psrr figure that the psrr row judges, and its frequency.
    fn spot(&self) -> Result<(&'static str, f64)> {
        let row = self.psrr_row;
        let name = row.figure.strip_prefix("tia_psrr.").ok_or_else(|| anyhow!("row {} reads {}, which is no figure of tia_psrr", row.name, row.figure))?;
        PSRR_FIGURES
            .iter()
            .find(|(figure, _)| *figure == name)
            .copied()
            .ok_or_else(|| anyhow!("row {} reads {}, which is none of the PSRR figures that the datasheet tabulates", row.name, row.figure))
    }

    fn step_figure(&self) -> Result<&str> {
        let row = self.step_row;
        row.figure.strip_prefix("tia_step.").ok_or_else(|| anyhow!("row {} reads {}, which is no figure of tia_step", row.name, row.figure))
    }

    fn where_worst(&self, value: &Value) -> String {
        place(&value.place, self.cpar_f)
    }
}

/// Our runs must read what signoff read at the rows' worst points, and the printed PSRR vector
/// must read the bench's own figures at their frequencies. Returns a line for each comparison.
pub fn agree(supply: &Supply) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let (spot, _) = supply.spot()?;
    let mut psrr_runs = vec![(supply.typical.describe(), supply.psrr_typical)];
    if let Some((value, printed)) = supply.psrr_worst {
        let row = supply.psrr_row;
        let at = supply.where_worst(value);
        lines.push(hold(&format!("{} ({})", row.name, row.figure), printed.figure(spot)?, value, &at, &printed.log)?);
        psrr_runs.push((at, printed));
    }
    for (at, printed) in psrr_runs {
        let columns = printed.columns(&["frequency", "ds_psrr_db"])?;
        for (figure, hz) in PSRR_FIGURES {
            let bench = printed.figure(figure)?;
            let vector = sim::at_log(&columns[0], &columns[1], hz)?;
            let apart = (vector - bench).abs();
            if apart.is_nan() || apart > VECTOR_DB {
                bail!(
                    "the printed PSRR reads {vector:.4} dB at {} at {at} and the bench's {figure} {bench:.4} dB, more than {VECTOR_DB} dB apart (log {})",
                    frequency(hz),
                    printed.log.display()
                );
            }
        }
    }
    if let Some((value, printed)) = supply.step_worst {
        let row = supply.step_row;
        lines.push(hold(&format!("{} ({})", row.name, row.figure), printed.figure(supply.step_figure()?)?, value, &supply.where_worst(value), &printed.log)?);
    }
    Ok(lines)
}

/// The section's text, with its images in `folder`, and its plots by file name.
pub fn section(supply: &Supply, folder: &str) -> Result<(String, Vec<(String, Plot)>)> {
    let mut out = String::new();
    let mut plots = Vec::new();
    let psrr_row = supply.psrr_row;
    let (_, spot_hz) = supply.spot()?;
    let limit_db = psrr_row.min.ok_or_else(|| anyhow!("row {} has no minimum to mark", psrr_row.name))?;
    let db = |value: f64| engineering(value, "dB", limit_db);

    // rejection
    writeln!(
        out,
        "## Supply rejection\n\nPSRR is VDD over OUT from the tia_psrr bench. The bench holds the QPC's far node where the operating point puts it, as a user's fixed bias would, so a movement of VREF reaches OUT 1 + Rf/{} times over. The psrr row judges it at {}, {}.\n",
        short(supply.rqpc_ohm, "Ohm", supply.rqpc_ohm),
        frequency(spot_hz),
        limit(psrr_row)
    )
    .unwrap();
    let mut columns = vec![(format!("{} (typical)", supply.typical.describe()), supply.psrr_typical)];
    match supply.psrr_worst {
        Some((value, printed)) => {
            let status = if psrr_row.met_by(value.value) { "met" } else { "missed" };
            writeln!(
                out,
                "The row is worst at {} with {}, {status}, and our run there reads {}, which is held to the run's within {} dB.\n",
                supply.where_worst(value),
                db(value.value),
                db(printed.figure(supply.spot()?.0)?),
                AGREEMENT_DB
            )
            .unwrap();
            columns.push((format!("{} (worst)", supply.where_worst(value)), printed));
        }
        None => writeln!(out, "The run has no figure of the psrr row, so the table and the plot give the typical point only.\n").unwrap(),
    }
    let names: Vec<&str> = columns.iter().map(|(name, _)| name.as_str()).collect();
    writeln!(out, "| frequency | {} |\n|---|{}", names.join(" | "), "---|".repeat(columns.len())).unwrap();
    for (figure, hz) in PSRR_FIGURES {
        let cells = columns.iter().map(|(_, printed)| printed.figure(figure).map(db)).collect::<Result<Vec<_>>>()?;
        writeln!(out, "| {} | {} |", frequency(hz), cells.join(" | ")).unwrap();
    }
    writeln!(out, "\n![supply rejection]({folder}/psrr.svg)\n").unwrap();
    let curves: Vec<Curve> = columns.iter().map(|(label, printed)| Curve { label: label.clone(), printed }).collect();
    plots.push(("psrr.svg".to_string(), plots::psrr(&curves, limit_db, spot_hz)?));

    // step
    let step_row = supply.step_row;
    writeln!(out, "### Supply step\n").unwrap();
    match supply.step_worst {
        Some((value, printed)) => {
            let limit_v = step_row.max.ok_or_else(|| anyhow!("row {} has no maximum to draw", step_row.name))?;
            let deviation = |value: f64| engineering(value, "V", limit_v);
            let columns = printed.columns(&["time", "ds_vdd"])?;
            let (first, last) = (columns[1][0], *columns[1].last().expect("a table has rows"));
            let ramp = columns[0].iter().zip(&columns[1]).find(|(_, vdd)| (**vdd - last).abs() <= 1e-6 * last.abs()).map(|(t, _)| *t).unwrap_or(0.0);
            let status = if step_row.met_by(value.value) { "met" } else { "missed" };
            writeln!(
                out,
                "The tia_step bench steps VDD from {} V to {} V in {} and reads how far OUT moves from its level before the step. At {}, where the supply_step row is worst, OUT moves by {} against {}, so the row is {status}. Our run there reads {}, held to the run's within {} %. The limit lines lie {} either side of OUT before the step.\n\n![supply step]({folder}/supply_step.svg)\n",
                sim::volts(first),
                sim::volts(last),
                short(ramp, "s", ramp),
                supply.where_worst(value),
                deviation(value.value),
                limit(step_row),
                deviation(printed.figure(supply.step_figure()?)?),
                AGREEMENT * 100.0,
                short(limit_v, "V", limit_v)
            )
            .unwrap();
            plots.push(("supply_step.svg".to_string(), plots::supply_step(&Curve { label: supply.where_worst(value), printed }, limit_v)?));
        }
        None => writeln!(out, "The run has no figure of the supply_step row, so the step is not drawn.\n").unwrap(),
    }
    Ok((out, plots))
}
