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
    let plain = Sizer { with_margins: false, ..*sizer };
    let f = plain.evaluate(sizes, &At::typical())?;
    let gbw = f.circuit.open_loop(1e6).abs() * 1e6;
    let line = |figure, bench, unit, predicted, how| Prediction { figure, bench, unit, predicted, how };
    Ok(vec![
        line("gm1", "predict_op.gm1_s", "S", f.gm1, "continuous model at the pair's current"),
        line("gm3", "predict_op.gm3_s", "S", f.gm3, "continuous model at the mirror's current"),
        line("gm6", "predict_op.gm6_s", "S", f.gm6, "continuous model at the second stage's current"),
        line("dc_gain", "predict_ota.dc_gain_db", "dB", f.dc_gain_db, "gm/gds of both stages, Rf as load"),
        line("gbw", "predict_ota.gbw_hz", "Hz", gbw, "|A| x f at 1 MHz from the small-signal model"),
        line("transimpedance", "predict_ac.zt_ohm", "Ohm", f.transimpedance_ohm, "closed loop at 100 kHz"),
        line("bandwidth", "predict_ac.bw_hz", "Hz", f.bandwidth_hz.unwrap_or(f64::NAN), "closed loop, 3 dB under 100 kHz"),
        line("phase_margin", "predict_loop.pm_deg", "deg", f.phase_margin_deg.unwrap_or(f64::NAN), "unwrapped loop phase at crossover"),
        line("input_noise", "predict_noise.in_rms_a", "A", f.input_noise_a, "noise integral, 200 kHz to 10 MHz"),
        line("noise_density", "predict_noise.in_1meg_a", "A/sqrt(Hz)", f.noise_1meg_a, "noise density at 1 MHz"),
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
