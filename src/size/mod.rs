//! `hoy size`: the read-out sized from its specification and the char tables.

pub mod circuit;
pub mod search;
pub mod sizer;
pub mod noise;
pub mod plot;
pub mod predict;
pub mod report;
pub mod spec;

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Context, Result};

use crate::model::Library;
use crate::spice::{check_writable, Models};
use report::Extras;
use sizer::{At, Corrections, Equations, NoiseScale, Passives, Sizer, Sizes, Targets, Wiring};
use spec::{Limit, RcCorner, Spec};

/// What one `hoy size` call reads and writes.
#[derive(Debug, Clone)]
pub struct Request {
    pub spec: PathBuf,
    pub cpar_f: Option<f64>,
    pub tables: PathBuf,
    pub out: PathBuf,
    pub design: PathBuf,
    /// The bias cell, drawn by hand and copied into the design as it is
    pub bias: PathBuf,
    pub jobs: usize,
    /// Folder for the ngspice checks' run folders
    pub run_root: PathBuf,
    /// The command line, for the generated files' first lines
    pub command: String,
}

impl Targets {
    pub fn from_spec(spec: &Spec) -> Result<Targets> {
        let row = |name: &str, is_min: bool| -> Result<(f64, Vec<At>)> {
            let row = spec.row(name).with_context(|| format!("{}: the sizer needs the row {name}", spec.source.display()))?;
            let limit = match (&row.limit, is_min) {
                (Limit::Min(v), true) | (Limit::Max(v), false) => *v,
                _ => bail!("{}: row {name} must have a {} limit", spec.source.display(), if is_min { "min" } else { "max" }),
            };
            let points = row
                .at
                .iter()
                .map(|p| {
                    let rescap = match p.rescap {
                        RcCorner::Low => "low",
                        RcCorner::Nom => "nom",
                        RcCorner::High => "high",
                    };
                    At::new(&p.process, p.temp_c, p.vdd_v, rescap)
                })
                .collect();
            Ok((limit, points))
        };
        Ok(Targets {
            cpar_f: spec.cpar_f,
            rqpc_ohm: spec.rqpc_ohm,
            cload_f: spec.cload_f,
            rf_ohm: spec.rf_ohm,
            ib_a: spec.ib_a,
            noise_band_hz: spec.noise_band_hz,
            bandwidth_hz: row("bandwidth", true)?,
            phase_margin_deg: row("phase_margin", true)?,
            input_noise_a: row("input_noise", false)?,
            power_w: row("power", false)?,
            transimpedance_ohm: row("transimpedance", true)?,
            ota_dc_gain_db: match spec.row("ota_dc_gain") {
                Some(_) => Some(row("ota_dc_gain", true)?),
                None => None,
            },
            phase_margin_open_deg: match spec.row(sizer::OPEN_ROW) {
                Some(_) => Some(row(sizer::OPEN_ROW, true)?),
                None => None,
            },
            offset_points: sizer::offset_points(spec.temp_min_c, spec.temp_max_c, spec.vdd_max_v),
        })
    }
}

/// Searches, each followed by an ngspice check of its design at the typical point and at each
/// row's hardest point.
pub const ROUNDS: usize = 3;

/// One search and what ngspice made of its design.
#[derive(Debug, Clone)]
pub struct Round {
    pub sizer_corrections: Corrections,
    pub with_margins: bool,
    pub outcome: search::Outcome,
    pub measured: Vec<(predict::Prediction, f64)>,
    pub text: String,
}

/// Row corrections from a prediction table: each row's figure predicted and simulated.
pub fn corrections(measured: &[(predict::Prediction, f64)]) -> Result<Corrections> {
    let find = |figure: &str| measured.iter().find(|(p, _)| p.figure == figure).map(|(p, v)| (p.predicted, *v));
    let mut ratios = Vec::new();
    for (row, figure) in [("bandwidth", "bandwidth"), ("phase_margin", "phase_margin"), (sizer::OPEN_ROW, sizer::OPEN_ROW), ("input_noise", "input_noise"), ("power", "supply_current")] {
        let (predicted, simulated) = find(figure).with_context(|| format!("the prediction table has no {figure}"))?;
        ratios.push((row, predicted, simulated));
    }
    let (predicted, simulated) = find("dc_gain").context("the prediction table has no dc_gain")?;
    ratios.push(("ota_dc_gain", 10f64.powf(predicted / 20.0), 10f64.powf(simulated / 20.0)));
    Corrections::from_ratios(&ratios)
}

/// The prediction benches at one point with IB and IB2 from the design's own bias cell there,
/// and the corrections they give. The power's compares the model's count of every branch with
/// the ota's supply current and the bias cell's own, outputs counted once.
pub struct BiasedRun {
    pub measured: Vec<(predict::Prediction, f64)>,
    pub bias: crate::bench::BiasCurrents,
    pub power_w: (f64, f64),
    pub corrections: Corrections,
}

pub fn measure_with_bias(design: &crate::design::Design, sizer: &Sizer, sizes: &Sizes, folder: &Path, request: &Request, at: &At) -> Result<BiasedRun> {
    let benches = Path::new("benches");
    let bias = predict::bias_at(design, sizer.targets, benches, &folder.join("bias"), &request.run_root, at)?;
    let measured = predict::measure_at(design, sizer, sizes, benches, folder, &request.run_root, request.jobs, at, Some(&bias))?;
    let ota_a = measured.iter().find(|(p, _)| p.figure == "supply_current").map(|(_, v)| *v).context("the prediction table has no supply_current")?;
    let predicted_w = Sizer { with_margins: false, corrections: Corrections::NONE, ..*sizer }.figures(sizes, at, false)?.power_w;
    let simulated_w = at.vdd_v * (ota_a - bias.ib_a - bias.ib2_a + bias.idd_a);
    let mut corrections = corrections(&measured)?;
    corrections.power = Corrections::from_ratios(&[("power", predicted_w, simulated_w)])?.power;
    Ok(BiasedRun { measured, bias, power_w: (predicted_w, simulated_w), corrections })
}

/// The coldest point of the tables, where the deep-cold noise model starts.
pub fn cold_point() -> At {
    At::new("tt", -40.0, 3.3, "nom")
}

pub fn run(request: &Request, progress: &dyn Fn(&str)) -> Result<Vec<PathBuf>> {
    let started = Instant::now();
    let mut spec = spec::load(&request.spec)?;
    if let Some(cpar_f) = request.cpar_f {
        spec = spec.with_cpar(cpar_f);
    }
    let targets = Targets::from_spec(&spec)?;

    // the kit and every folder written, before the first search
    Models::from_env()?;
    check_writable(&request.out, "output folder")?;
    check_writable(&request.run_root, "run folder")?;
    let design_folder = request.design.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    check_writable(design_folder, "design file's folder")?;

    let library = Library::open(&request.tables)?;
    let passives = Passives::load(&request.tables)?;
    let first = Sizer { library: &library, passives: &passives, targets: &targets, equations: Equations::Continuous, with_margins: true, noise: NoiseScale::MODELS, corrections: Corrections::NONE, wiring: Wiring::ALLOWANCE };
    let base = search::base(&passives, spec.rf_ohm)?;
    let bias = std::fs::read_to_string(&request.bias).with_context(|| format!("cannot read the bias cell {}", request.bias.display()))?;

    // The first search takes the fits' errors as margins. Each later one takes the errors that
    // ngspice showed on the previous design instead, at the typical point and where each row is hardest.
    // the previous run's check folders, so that none outlives its report
    if let Ok(entries) = std::fs::read_dir(&request.out) {
        for entry in entries.flatten() {
            let name = entry.file_name().to_string_lossy().to_string();
            if entry.path().is_dir() && (name.starts_with("round-") || name.starts_with("hardest-")) {
                std::fs::remove_dir_all(entry.path()).with_context(|| format!("cannot clear {}", entry.path().display()))?;
            }
        }
    }
    let mut sizer = first;
    let mut rounds: Vec<Round> = Vec::new();
    for round in 0..ROUNDS {
        let in_round = |line: &str| progress(&format!("search {} of {ROUNDS}: {line}", round + 1));
        in_round(if sizer.with_margins { "with the fits' errors as margins" } else { "with the corrections from ngspice" });
        let outcome = search::optimise(&sizer, &search::Grid::standard(), &base, request.jobs, &in_round)?;
        let text = format!(
            "{}\n# The bias cell below is copied as it is from {}, which is designed by hand.\n\n{}",
            report::design_file(&outcome.sizes, &request.command, spec.ib_a),
            request.bias.display(),
            bias.trim_end()
        ) + "\n";
        let design = crate::design::parse(&request.design, &text).map_err(|e| anyhow::anyhow!("the written design would not read back: {e}"))?;
        let plain = Sizer { with_margins: false, corrections: Corrections::NONE, ..sizer };
        let folder = request.out.join(format!("round-{}", round + 1));
        in_round("its design in ngspice at the typical point");
        let measured = predict::measure(&design, &plain, &outcome.sizes, Path::new("benches"), &folder, &request.run_root, request.jobs)?;

        // Each row's correction is the worst of the typical point's and those of every point of
        // the row. The model misses what moves a figure between the points: the supply for the
        // phase margin, and the slow nfet's Vgs/R current in IB2 for the power, so the model's
        // own worst point is not always ngspice's.
        let typical = corrections(&measured)?;
        let points_of = |row: &str| -> Vec<At> { outcome.standings.iter().filter(|s| s.row == row).map(|s| s.at.clone()).collect() };
        let mut hardest: Vec<At> = Vec::new();
        for row in ["bandwidth", "phase_margin", sizer::OPEN_ROW, "input_noise", "power", "ota_dc_gain"] {
            for at in points_of(row) {
                if !hardest.contains(&at) {
                    hardest.push(at);
                }
            }
        }
        let count = hardest.len();
        let mut at_points: Vec<(At, Corrections)> = Vec::new();
        for (index, at) in hardest.into_iter().enumerate() {
            in_round(&format!("its design in ngspice at hardest point {} of {count} ({})", index + 1, at.describe()));
            let folder = folder.join(format!("hardest-{}", index + 1));
            let there = measure_with_bias(&design, &plain, &outcome.sizes, &folder, request, &at)?;
            at_points.push((at, there.corrections));
        }
        let hardest_of = |row: &str| -> Corrections {
            points_of(row).iter().filter_map(|at| at_points.iter().find(|(done, _)| done == at)).fold(typical, |all, (_, c)| all.worst(c))
        };
        let measured_corrections = Corrections {
            bandwidth: hardest_of("bandwidth").bandwidth,
            phase_margin: hardest_of("phase_margin").phase_margin,
            phase_margin_open: hardest_of(sizer::OPEN_ROW).phase_margin_open,
            input_noise: hardest_of("input_noise").input_noise,
            power: hardest_of("power").power,
            ota_dc_gain: hardest_of("ota_dc_gain").ota_dc_gain,
        };
        rounds.push(Round { sizer_corrections: sizer.corrections, with_margins: sizer.with_margins, outcome, measured, text });

        // each row keeps the worst correction seen so far, so that the rounds cannot cycle
        let corrections = if sizer.with_margins { measured_corrections } else { sizer.corrections.worst(&measured_corrections) };
        sizer = Sizer { with_margins: false, corrections, ..first };
    }
    let last = rounds.last().context("no search ran")?;
    let sizer = Sizer { with_margins: last.with_margins, corrections: last.sizer_corrections, ..first };
    let outcome = last.outcome.clone();
    let sizes = outcome.sizes.clone();

    // the worst noise point, with a quarter-width pair there
    let noise_standings: Vec<sizer::Standing> = outcome.standings.iter().filter(|s| s.row == "input_noise").cloned().collect();
    let noise_at = sizer::worst(&noise_standings).map(|s| s.at.clone()).context("the specification gives input_noise no point")?;
    let quarter_sizes = Sizes { pair_total_um: Some(sizes.pair_w_um * sizes.pair_fingers as f64 / 4.0), ..sizes.clone() };
    let mut quarter = sizer.evaluate(&quarter_sizes, &noise_at)?;
    quarter.input_noise_a *= sizer.corrections.input_noise;
    let plain = Sizer { with_margins: false, ..sizer };
    let typical = plain.evaluate(&sizes, &At::typical())?;
    let extras = Extras {
        quarter,
        quarter_sizes,
        cold_noise_a: report::cold_noise(&sizer, &sizes, &cold_point())?,
        cold_at: cold_point(),
        candidates: outcome.candidates,
        margins: sizer.evaluate(&sizes, &At::typical())?.margins,
        seconds: started.elapsed().as_secs_f64(),
    };
    // the written design in ngspice at every point of its rows, fed by its own bias cell there
    let written = crate::design::parse(&request.design, &last.text).map_err(|e| anyhow::anyhow!("the written design would not read back: {e}"))?;
    let mut points: Vec<&At> = Vec::new();
    for standing in &outcome.standings {
        if !points.contains(&&standing.at) {
            points.push(&standing.at);
        }
    }
    let mut hardest: Vec<(At, BiasedRun)> = Vec::new();
    for (index, at) in points.iter().enumerate() {
        progress(&format!("the written design in ngspice at hardest point {} of {} ({})", index + 1, points.len(), at.describe()));
        let folder = request.out.join(format!("hardest-{}", index + 1));
        let run = measure_with_bias(&written, &first, &sizes, &folder, request, at)?;
        hardest.push(((*at).clone(), run));
    }

    let mut text = report::markdown(&sizer, &sizes, &outcome.standings, outcome.given_up, &typical, &extras, &request.command)?;
    text.push_str(&report::hardest(&outcome.standings, &hardest));
    text.push_str(&report::rounds(&rounds));
    let lengths: Vec<f64> = [0.5, 1.0, 2.0, 4.0].into_iter().chain(std::iter::once(sizes.pair_l_um)).fold(Vec::new(), |mut all, l| {
        if !all.contains(&l) {
            all.push(l);
        }
        all
    });
    let svg = plot::svg(&report::noise_plot(&sizer, &sizes, &noise_at, &lengths, extras.quarter.input_noise_a)?)?;
    let design = last.text.clone();

    // nothing is written until every part is ready
    std::fs::create_dir_all(&request.out).with_context(|| format!("cannot make {}", request.out.display()))?;
    let files = [
        (request.out.join("report.md"), text),
        (request.out.join("noise_vs_width.svg"), svg),
        (request.design.clone(), design),
    ];
    let mut written = Vec::new();
    for (path, body) in files {
        std::fs::write(&path, body).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

/// The read-out's sizes as the design file holds them.
pub fn design_sizes(path: &Path, ib_a: f64) -> Result<Sizes> {
    let design = crate::design::load(path)?;
    Sizes::from_design(&design, ib_a)
}
