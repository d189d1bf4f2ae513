//! The model's figures at one point, and the same figures from the prediction benches.

use std::path::Path;

use anyhow::{bail, Result};

use crate::bench::{self, BiasCurrents, Point};
use crate::design::Design;
use crate::spice::Models;

use super::sizer::{self, At, Corrections, Sizer, Sizes, Targets};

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

/// Every figure the model predicts at the typical point, without margins.
pub fn predictions(sizer: &Sizer, sizes: &Sizes) -> Result<Vec<Prediction>> {
    predictions_at(sizer, sizes, &At::typical())
}

/// Every figure the model predicts at `at`, without margins or corrections.
pub fn predictions_at(sizer: &Sizer, sizes: &Sizes, at: &At) -> Result<Vec<Prediction>> {
    let plain = Sizer { with_margins: false, corrections: Corrections::NONE, ..*sizer };
    let f = plain.evaluate(sizes, at)?;
    let ib2_a = sizer.targets.ib_a * f.second_a / sizes.second_a;
    let gbw = f.circuit.open_loop(1e6).abs() * 1e6;
    let line = |figure, bench, unit, predicted, how| Prediction { figure, bench, unit, predicted, how, reference: 0.0 };
    Ok(vec![
        line("gm1", "predict_op.gm1_s", "S", f.gm1, "continuous model at the pair's current"),
        line("gm3", "predict_op.gm3_s", "S", f.gm3, "continuous model at the mirror's current"),
        line("gm6", "predict_op.gm6_s", "S", f.gm6, "continuous model at the second stage's current"),
        line("dc_gain", "predict_ota.dc_gain_db", "dB", f.dc_gain_db, "gm/gds of both stages, Rf as load"),
        line("gbw", "predict_ota.gbw_hz", "Hz", gbw, "open-loop gain magnitude times f at 1 MHz from the small-signal model"),
        line("transimpedance", "predict_ac.zt_ohm", "Ohm", f.transimpedance_ohm, "closed loop at 100 kHz"),
        line("bandwidth", "predict_ac.bw_hz", "Hz", f.bandwidth_hz.unwrap_or(f64::NAN), "closed loop, 3 dB under 100 kHz"),
        line("phase_margin", "predict_loop.pm_deg", "deg", f.phase_margin_deg.unwrap_or(f64::NAN), "unwrapped loop phase at crossover"),
        line(sizer::OPEN_ROW, "predict_loop_open.pm_deg", "deg", f.phase_margin_open_deg.unwrap_or(f64::NAN), "the same with the QPC pinched off"),
        line("input_noise", "predict_noise.in_rms_a", "A", f.input_noise_a, "noise integral, 200 kHz to 10 MHz"),
        line("noise_density", "predict_noise.in_1meg_a", "A/sqrt(Hz)", f.noise_1meg_a, "noise density at 1 MHz"),
        line("supply_current", "predict_op.ivdd_a", "A", f.tail_a + f.second_a + f.ib_a + ib2_a, "tail, second stage, IB and IB2"),
        // the benches hold INP at 1.5 V, so V(IN) minus that is the systematic offset
        Prediction { reference: 1.5, ..line("systematic_offset", "predict_op.vin_v", "V", f.systematic_offset_v, "M3 against M6 source-gate voltage, times the first stage's output conductance over gm1") },
    ])
}

/// Benches that the prediction table runs, at tt, 27 C, 3.3 V and the specification's Cpar.
pub const BENCHES: [&str; 6] = ["predict_op", "predict_ota", "predict_ac", "predict_loop", "predict_loop_open", "predict_noise"];

/// Every prediction for `sizes` beside its ngspice value, from the design's own netlists
/// simulated at tt, 27 C, 3.3 V and the specification's Cpar.
pub fn measure(design: &Design, sizer: &Sizer, sizes: &Sizes, benches: &Path, out: &Path, run_root: &Path, jobs: usize) -> Result<Vec<(Prediction, f64)>> {
    measure_at(design, sizer, sizes, benches, out, run_root, jobs, &At::typical(), None)
}

/// The design's bias cell simulated alone at `at`.
pub fn bias_at(design: &Design, targets: &Targets, benches: &Path, out: &Path, run_root: &Path, at: &At) -> Result<BiasCurrents> {
    let point = Point { corner: at.process.clone(), rescap: at.rescap.clone(), temp_c: at.temp_c, vdd_v: at.vdd_v, cpar_f: targets.cpar_f, ib_a: targets.ib_a, ib2_a: targets.ib_a };
    bench::bias_cell(design, &point, benches, out, run_root)
}

/// The same at `at`, with IB and IB2 scaled as the model scales them there, or as `bias` gives them.
#[allow(clippy::too_many_arguments)]
pub fn measure_at(design: &Design, sizer: &Sizer, sizes: &Sizes, benches: &Path, out: &Path, run_root: &Path, jobs: usize, at: &At, bias: Option<&BiasCurrents>) -> Result<Vec<(Prediction, f64)>> {
    let predicted = predictions_at(sizer, sizes, at)?;
    let (core, flat) = sizer::bias_factors(sizer.library, sizer.passives, at, sizes.bias_l_um, sizes.bias_w_um)?;
    let models = Models::from_env()?;
    let netlists = out.join("netlist");
    bench::write_netlists(design, &sizer.wiring.of(sizes, sizer.targets.ib_a).allowance(), &netlists)?;
    let point = Point {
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

