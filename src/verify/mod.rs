//! `hoy verify`: the model's predictions beside ngspice on the schematic netlists.

pub mod mc;

use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::PathBuf;

use anyhow::{Context, Result};

use crate::design::Design;
use crate::model::Library;
use crate::size::predict::{self, Prediction};
use crate::size::sizer::{Corrections, Equations, NoiseScale, Passives, Sizer, Sizes, Targets, Wiring};
use crate::size::spec::Spec;
use crate::spice::{check_writable, Models};
use crate::units::eng;

/// The prediction table, in the output folder
pub const TABLE_FILE: &str = "prediction.md";

/// A prediction within this fraction of its ngspice value passes.
pub const TOLERANCE: f64 = 0.20;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Pass,
    /// A miss with its own row in signoff/pending
    Listed,
    Miss,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub prediction: Prediction,
    pub simulated: f64,
    pub error: f64,
    pub verdict: Verdict,
}

/// Relative error of a prediction. Figures in dB are compared as linear gains.
pub fn error(prediction: &Prediction, simulated: f64) -> f64 {
    let linear = |v: f64| if prediction.unit == "dB" { 10f64.powf(v / 20.0) } else { v };
    (linear(prediction.predicted) - linear(simulated)).abs() / linear(simulated).abs()
}

/// The error as the table shows it, with what it is taken on where that is not the figure itself.
pub fn error_cell(prediction: &Prediction, error: f64) -> String {
    let percent = if error.is_nan() { "nan %".to_string() } else { format!("{:.1} %", error * 100.0) };
    if prediction.unit == "dB" {
        format!("{percent} of the linear gain")
    } else if prediction.reference != 0.0 {
        format!("{percent} of {} less {}", prediction.bench, eng(prediction.reference, prediction.unit))
    } else {
        percent
    }
}

/// Key under which a miss of `figure` is listed in signoff/pending.
pub fn pending_key(figure: &str) -> String {
    format!("hoy:verify:tia:{figure}")
}

/// Keys of the listed misses in the text of signoff/pending.
pub fn listed(pending: &str) -> BTreeSet<String> {
    pending.lines().filter_map(|line| line.split_whitespace().next()).filter(|key| key.starts_with("hoy:verify:tia:")).map(str::to_string).collect()
}

pub fn judge(prediction: Prediction, simulated: f64, listed: &BTreeSet<String>) -> Line {
    let error = error(&prediction, simulated);
    let verdict = if error.is_finite() && error <= TOLERANCE {
        Verdict::Pass
    } else if listed.contains(&pending_key(prediction.figure)) {
        Verdict::Listed
    } else {
        Verdict::Miss
    };
    Line { prediction, simulated, error, verdict }
}


/// What one `hoy verify` call reads and where it writes.
#[derive(Debug, Clone)]
pub struct Request {
    pub design: PathBuf,
    pub spec: PathBuf,
    pub tables: PathBuf,
    pub benches: PathBuf,
    pub pending: PathBuf,
    pub out: PathBuf,
    pub run_root: PathBuf,
    pub jobs: usize,
}

/// What the prediction table and the mismatch samples read: the specification, the design, the
/// listed misses and the char tables, loaded once, with the kit and the folders checked.
pub struct Setup {
    pub spec: Spec,
    pub targets: Targets,
    pub design: Design,
    pub sizes: Sizes,
    pub listed: BTreeSet<String>,
    pub models: Models,
    pub library: Library,
    pub passives: Passives,
}

impl Setup {
    pub fn load(request: &Request) -> Result<Setup> {
        let spec = crate::size::spec::load(&request.spec)?;
        let targets = Targets::from_spec(&spec)?;
        let design = crate::design::load(&request.design)?;
        let sizes = Sizes::from_design(&design, spec.ib_a)?;
        let pending = std::fs::read_to_string(&request.pending).with_context(|| format!("cannot read {}", request.pending.display()))?;

        // the kit and the folders, before any netlist is written
        let models = Models::from_env()?;
        check_writable(&request.out, "output folder")?;
        check_writable(&request.run_root, "run folder")?;

        let library = Library::open(&request.tables)?;
        let passives = Passives::load(&request.tables)?;
        Ok(Setup { spec, targets, design, sizes, listed: listed(&pending), models, library, passives })
    }

    /// The sizer without margins or corrections, as the predictions take it.
    pub fn sizer(&self) -> Sizer<'_> {
        Sizer { library: &self.library, passives: &self.passives, targets: &self.targets, equations: Equations::Continuous, with_margins: false, noise: NoiseScale::MODELS, corrections: Corrections::NONE, wiring: Wiring::ALLOWANCE }
    }
}

pub fn verdict_text(verdict: Verdict) -> &'static str {
    match verdict {
        Verdict::Pass => "pass",
        Verdict::Listed => "miss, listed",
        Verdict::Miss => "MISS, not listed",
    }
}

/// The prediction table, and whether it holds a miss that signoff/pending does not list.
pub fn run(request: &Request, setup: &Setup) -> Result<(String, bool)> {
    let Setup { targets, design, sizes, listed, .. } = setup;
    let sizer = setup.sizer();
    let measured = predict::measure(design, &sizer, sizes, &request.benches, &request.out, &request.run_root, request.jobs)?;
    let lines: Vec<Line> = measured.into_iter().map(|(prediction, value)| judge(prediction, value, listed)).collect();
    let stale: Vec<&String> = listed.iter().filter(|key| lines.iter().any(|l| l.verdict == Verdict::Pass && &pending_key(l.prediction.figure) == *key)).collect();

    let mut table = String::new();
    writeln!(table, "# Prediction table of the read-out\n").unwrap();
    writeln!(table, "Model against ngspice on the schematic netlists of `{}` with the sizer's wiring allowance added, at tt, 27 C, 3.3 V and Cpar = {}. IB is an ideal 10 uA source and Rf and Cf are the design's own, in the benches. A prediction within {:.0} % passes.\n", request.design.display(), eng(targets.cpar_f, "F"), TOLERANCE * 100.0).unwrap();
    writeln!(table, "| figure | bench | predicted | ngspice | error | verdict | model |\n|---|---|---|---|---|---|---|").unwrap();
    for line in &lines {
        let verdict = verdict_text(line.verdict);
        let unit = line.prediction.unit;
        writeln!(
            table,
            "| {} | {} | {} | {} | {} | {verdict} | {} |",
            line.prediction.figure,
            line.prediction.bench,
            eng(line.prediction.predicted, unit),
            eng(line.simulated, unit),
            error_cell(&line.prediction, line.error),
            line.prediction.how
        )
        .unwrap();
    }
    for key in &stale {
        writeln!(table, "\n{key} is listed in {} but its prediction now passes: remove the row.", request.pending.display()).unwrap();
    }
    let failed = lines.iter().any(|l| l.verdict == Verdict::Miss) || !stale.is_empty();
    let path = request.out.join(TABLE_FILE);
    std::fs::write(&path, &table).with_context(|| format!("cannot write {}", path.display()))?;
    Ok((table, failed))
}
