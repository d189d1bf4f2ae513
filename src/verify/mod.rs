//! `hoy verify`: the model's predictions beside ngspice on the schematic netlists.

pub mod bench;

use std::collections::BTreeSet;

use anyhow::Result;

use crate::size::sizer::{At, Sizer, Sizes};

/// A prediction within this fraction of its ngspice value passes.
pub const TOLERANCE: f64 = 0.20;

/// One line of the prediction table: the figure, the bench value it is compared with, and how
/// the model gets it.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub figure: &'static str,
    pub bench: &'static str,
    pub unit: &'static str,
    pub predicted: f64,
    pub how: &'static str,
    /// Subtracted from the bench's figure before the comparison
    pub reference: f64,
}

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

/// Every figure the model predicts at the typical point, without margins.
pub fn predictions(sizer: &Sizer, sizes: &Sizes) -> Result<Vec<Prediction>> {
    predictions_at(sizer, sizes, &At::typical())
}

/// Every figure the model predicts at `at`, without margins or corrections.
pub fn predictions_at(sizer: &Sizer, sizes: &Sizes, at: &At) -> Result<Vec<Prediction>> {
    let plain = Sizer { with_margins: false, corrections: crate::size::sizer::Corrections::NONE, ..*sizer };
    let f = plain.evaluate(sizes, at)?;
    let ib2_a = sizer.targets.ib_a * f.second_a / sizes.second_a;
    let gbw = f.circuit.open_loop(1e6).abs() * 1e6;
    let line = |figure, bench, unit, predicted, how| Prediction { figure, bench, unit, predicted, how, reference: 0.0 };
    Ok(vec![
        line("gm1", "predict_op.gm1_s", "S", f.gm1, "continuous model at the pair's current"),
        line("gm3", "predict_op.gm3_s", "S", f.gm3, "continuous model at the mirror's current"),
        line("gm6", "predict_op.gm6_s", "S", f.gm6, "continuous model at the second stage's current"),
        line("dc_gain", "predict_ota.dc_gain_db", "dB", f.dc_gain_db, "gm/gds of both stages, Rf as load"),
        line("gbw", "predict_ota.gbw_hz", "Hz", gbw, "|A| x f at 1 MHz from the small-signal model"),
        line("transimpedance", "predict_ac.zt_ohm", "Ohm", f.transimpedance_ohm, "closed loop at 100 kHz"),
        line("bandwidth", "predict_ac.bw_hz", "Hz", f.bandwidth_hz.unwrap_or(f64::NAN), "closed loop, 3 dB under 100 kHz"),
        line("phase_margin", "predict_loop.pm_deg", "deg", f.phase_margin_deg.unwrap_or(f64::NAN), "unwrapped loop phase at crossover"),
        line(crate::size::sizer::OPEN_ROW, "predict_loop_open.pm_deg", "deg", f.phase_margin_open_deg.unwrap_or(f64::NAN), "the same with the QPC pinched off"),
        line("input_noise", "predict_noise.in_rms_a", "A", f.input_noise_a, "noise integral, 200 kHz to 10 MHz"),
        line("noise_density", "predict_noise.in_1meg_a", "A/sqrt(Hz)", f.noise_1meg_a, "noise density at 1 MHz"),
        line("supply_current", "predict_op.ivdd_a", "A", f.tail_a + f.second_a + f.ib_a + ib2_a, "tail, second stage, IB and IB2"),
        // the benches hold INP at 1.5 V, so V(IN) minus that is the systematic offset
        Prediction { reference: 1.5, ..line("systematic_offset", "predict_op.vin_v", "V", f.systematic_offset_v, "M3 against M6 source-gate voltage, times the first stage's output conductance over gm1") },
    ])
}

/// Relative error of a prediction. Figures in dB are compared as linear gains.
pub fn error(prediction: &Prediction, simulated: f64) -> f64 {
    let linear = |v: f64| if prediction.unit == "dB" { 10f64.powf(v / 20.0) } else { v };
    (linear(prediction.predicted) - linear(simulated)).abs() / linear(simulated).abs()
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

use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context};

use crate::design::Design;
use crate::model::Library;
use crate::size::sizer::{Corrections, Equations, NodeWiring, NoiseScale, Passives, Targets, Wiring};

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

/// Benches that the prediction table runs, at tt, 27 C, 3.3 V and the specification's Cpar.
pub const BENCHES: [&str; 6] = ["predict_op", "predict_ota", "predict_ac", "predict_loop", "predict_loop_open", "predict_noise"];

/// Every prediction for `sizes` beside its ngspice value, from the design's own netlists
/// simulated at tt, 27 C, 3.3 V and the specification's Cpar.
pub fn measure(design: &Design, sizer: &Sizer, sizes: &Sizes, benches: &Path, out: &Path, run_root: &Path, jobs: usize) -> Result<Vec<(Prediction, f64)>> {
    measure_at(design, sizer, sizes, benches, out, run_root, jobs, &At::typical(), None)
}

/// What the bias cell gives and draws at one point, with its outputs held at a diode voltage.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasCurrents {
    pub ib_a: f64,
    pub ib2_a: f64,
    /// From VDD, the two outputs included
    pub idd_a: f64,
}

/// The design's bias cell simulated alone at `at` with `predict_bias`.
pub fn bias_at(design: &Design, targets: &Targets, benches: &Path, out: &Path, run_root: &Path, at: &At) -> Result<BiasCurrents> {
    let netlists = out.join("netlist");
    std::fs::create_dir_all(&netlists).with_context(|| format!("cannot make {}", netlists.display()))?;
    let text = crate::design::netlist::write(design, "bias").with_context(|| format!("{}: no cell bias", design.source.display()))?;
    std::fs::write(netlists.join("bias.spice"), text)?;
    let point = bench::Point { corner: at.process.clone(), rescap: at.rescap.clone(), temp_c: at.temp_c, vdd_v: at.vdd_v, cpar_f: targets.cpar_f, ib_a: targets.ib_a, ib2_a: targets.ib_a };
    let models = crate::spice::Models::from_env()?;
    let values = bench::simulate_cells(&models, benches, &netlists, &["bias.spice"], run_root, 1, &point, &["predict_bias"])?;
    let value = |name: &str| -> Result<f64> {
        let v = *values.get(&format!("predict_bias.{name}")).with_context(|| format!("predict_bias printed no {name}"))?;
        if !(v.is_finite() && v > 0.0) {
            bail!("the bias cell gives {name} = {v} at {}", at.describe());
        }
        Ok(v)
    };
    Ok(BiasCurrents { ib_a: value("ibias_a")?, ib2_a: value("ib2_a")?, idd_a: value("idd_a")? })
}

/// The same at `at`, with IB and IB2 scaled as the model scales them there, or as `bias` gives them.
#[allow(clippy::too_many_arguments)]
pub fn measure_at(design: &Design, sizer: &Sizer, sizes: &Sizes, benches: &Path, out: &Path, run_root: &Path, jobs: usize, at: &At, bias: Option<&BiasCurrents>) -> Result<Vec<(Prediction, f64)>> {
    let predicted = predictions_at(sizer, sizes, at)?;
    let (core, flat) = crate::size::sizer::bias_factors(sizer.library, sizer.passives, at, sizes.bias_l_um, sizes.bias_w_um)?;
    let netlists = out.join("netlist");
    std::fs::create_dir_all(&netlists).with_context(|| format!("cannot make {}", netlists.display()))?;
    for cell in ["ota", "feedback"] {
        let mut text = crate::design::netlist::write(design, cell).with_context(|| format!("{}: no cell {cell}", design.source.display()))?;
        let wiring = sizer.wiring.of(sizes, sizer.targets.ib_a);
        text = match cell {
            "ota" => with_wiring(&text, &wiring)?,
            _ => with_feedback_wiring(&text, &wiring)?,
        };
        std::fs::write(netlists.join(format!("{cell}.spice")), text)?;
    }
    let models = crate::spice::Models::from_env()?;
    let point = bench::Point {
        corner: at.process.clone(),
        rescap: at.rescap.clone(),
        temp_c: at.temp_c,
        vdd_v: at.vdd_v,
        cpar_f: sizer.targets.cpar_f,
        ib_a: bias.map_or(sizer.targets.ib_a * core, |b| b.ib_a),
        ib2_a: bias.map_or(sizer.targets.ib_a * flat, |b| b.ib2_a),
    };
    let simulated = bench::simulate(&models, benches, &netlists, run_root, jobs, &point, &BENCHES)?;
    let mut out = Vec::new();
    for prediction in predicted {
        let Some(&value) = simulated.get(prediction.bench) else {
            bail!("bench {} printed no {}", prediction.bench.split('.').next().unwrap_or(""), prediction.bench);
        };
        let value = value - prediction.reference;
        out.push((prediction, value));
    }
    Ok(out)
}

/// The ota's netlist with the sizer's wiring allowance as capacitors to VSS, so that ngspice
/// sees the loop that the model solves.
pub fn with_wiring(netlist: &str, wiring: &NodeWiring) -> Result<String> {
    let end = netlist.find(".ends ota").context("the ota netlist has no .ends ota")?;
    let mut lines = String::from("* wiring allowance of hoy size, not part of the drawn cell\n");
    for (node, value) in [("X", wiring.x), ("N1", wiring.mirror), ("XC", wiring.xc), ("N1C", wiring.n1c), ("TAIL", wiring.tail), ("OUT", wiring.out), ("INN", wiring.input), ("CZ", wiring.cz)] {
        if value > 0.0 {
            writeln!(lines, "Cwire_{} {node} VSS {value:e}", node.to_lowercase()).unwrap();
        }
    }
    for (a, b, value) in wiring.couplings.named() {
        if value > 0.0 {
            writeln!(lines, "Cwire_{}_{} {a} {b} {value:e}", a.to_lowercase(), b.to_lowercase()).unwrap();
        }
    }
    Ok(format!("{}{lines}{}", &netlist[..end], &netlist[end..]))
}

/// The feedback cell's netlist with the allowance's resistance between Rf's last segment and FB,
/// and its capacitance between IN and FB.
pub fn with_feedback_wiring(netlist: &str, wiring: &NodeWiring) -> Result<String> {
    let end = netlist.find(".ends feedback").context("the feedback netlist has no .ends feedback")?;
    let last: Vec<usize> = netlist
        .lines()
        .enumerate()
        .filter(|(_, line)| line.starts_with("XRf_") && line.split_whitespace().nth(2) == Some("FB"))
        .map(|(k, _)| k)
        .collect();
    let [last] = last[..] else { bail!("the feedback netlist needs exactly one Rf segment on FB, and has {}", last.len()) };
    let mut out = String::new();
    for (k, line) in netlist[..end].lines().enumerate() {
        if k == last {
            let mut words: Vec<&str> = line.split_whitespace().collect();
            words[2] = "FB_WIRE";
            out.push_str(&words.join(" "));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    writeln!(out, "* wiring allowance of hoy size, not part of the drawn cell").unwrap();
    writeln!(out, "Rwire_rf FB_WIRE FB {:e}", wiring.rf.max(1e-3)).unwrap();
    if wiring.across_cf > 0.0 {
        writeln!(out, "Cwire_cf IN FB {:e}", wiring.across_cf).unwrap();
    }
    Ok(out + &netlist[end..])
}

/// The prediction table, and whether it holds a miss that signoff/pending does not list.
pub fn run(request: &Request) -> Result<(String, bool)> {
    let spec = crate::size::spec::load(&request.spec)?;
    let targets = Targets::from_spec(&spec)?;
    let design = crate::design::load(&request.design)?;
    let sizes = Sizes::from_design(&design, spec.ib_a)?;
    let pending = std::fs::read_to_string(&request.pending).with_context(|| format!("cannot read {}", request.pending.display()))?;
    let listed = listed(&pending);

    let library = Library::open(&request.tables)?;
    let passives = Passives::load(&request.tables)?;
    let sizer = Sizer { library: &library, passives: &passives, targets: &targets, equations: Equations::Continuous, with_margins: false, noise: NoiseScale::MODELS, corrections: Corrections::NONE, wiring: Wiring::ALLOWANCE };
    let measured = measure(&design, &sizer, &sizes, &request.benches, &request.out, &request.run_root, request.jobs)?;
    let lines: Vec<Line> = measured.into_iter().map(|(prediction, value)| judge(prediction, value, &listed)).collect();
    let stale: Vec<&String> = listed.iter().filter(|key| lines.iter().any(|l| l.verdict == Verdict::Pass && &pending_key(l.prediction.figure) == *key)).collect();

    let mut table = String::new();
    writeln!(table, "# Prediction table of the read-out\n").unwrap();
    writeln!(table, "Model against ngspice on the schematic netlists of `{}` with the sizer's wiring allowance added, at tt, 27 C, 3.3 V and Cpar = {} F. IB is an ideal 10 uA source and Rf and Cf are the design's own, in the benches. A prediction within {:.0} % passes.\n", request.design.display(), targets.cpar_f, TOLERANCE * 100.0).unwrap();
    writeln!(table, "| figure | bench | predicted | ngspice | error | verdict | model |\n|---|---|---|---|---|---|---|").unwrap();
    for line in &lines {
        let verdict = match line.verdict {
            Verdict::Pass => "pass",
            Verdict::Listed => "miss, listed",
            Verdict::Miss => "MISS, not listed",
        };
        writeln!(
            table,
            "| {} | {} | {:.4e} {} | {:.4e} {} | {:.1} % | {verdict} | {} |",
            line.prediction.figure, line.prediction.bench, line.prediction.predicted, line.prediction.unit, line.simulated, line.prediction.unit, line.error * 100.0, line.prediction.how
        )
        .unwrap();
    }
    for key in &stale {
        writeln!(table, "\n{key} is listed in {} but its prediction now passes: remove the row.", request.pending.display()).unwrap();
    }
    let failed = lines.iter().any(|l| l.verdict == Verdict::Miss) || !stale.is_empty();
    std::fs::write(request.out.join("prediction.md"), &table).with_context(|| format!("cannot write {}", request.out.join("prediction.md").display()))?;
    Ok((table, failed))
}
