//! Mismatch samples of the prediction benches, and the spreads that the kit's Pelgrom terms predict.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use anyhow::{anyhow, bail, Context, Result};

use crate::bench::{self, Point};
use crate::design::{Cell, Mos, Res};
use crate::model::Library;
use crate::pdk::DeviceKind;
use crate::size::predict::{self, Prediction};
use crate::size::sizer::{key, At, Passives};
use crate::spice::pool::Pool;
use crate::units::eng;

use super::{judge, verdict_text, Line, Request, Setup, Verdict};

/// Seeds of `count` samples from `first`: sample k (from 0) has seed first + k, so that
/// `--mc 1 --seed first+k` runs it again alone.
pub fn seeds(first: u64, count: usize) -> Result<Vec<u64>> {
    if first == 0 {
        bail!("--seed: 0 is not a seed, because ngspice takes it as none; give 1 or more");
    }
    let last = first.checked_add(count as u64 - 1).ok_or_else(|| anyhow!("--seed {first} with --mc {count} runs past the largest seed"))?;
    Ok((first..=last).collect())
}

/// The sample count of `--mc`, at least 1.
pub fn parse_count(text: &str) -> Result<usize> {
    let count: i64 = text.trim().parse().map_err(|_| anyhow!("--mc: '{text}' is not a whole number of samples"))?;
    if count < 1 {
        bail!("--mc: {count} samples, and at least 1 is needed");
    }
    Ok(count as usize)
}

/// The first seed of `--seed`, at least 1.
pub fn parse_seed(text: &str) -> Result<u64> {
    let seed: i128 = text.trim().parse().map_err(|_| anyhow!("--seed: '{text}' is not a whole number"))?;
    if !(1..=u32::MAX as i128).contains(&seed) {
        bail!("--seed: {seed} is outside 1 to {}", u32::MAX);
    }
    Ok(seed as u64)
}

/// Which way a figure hurts its row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Least,
    Greatest,
    /// The largest magnitude, either sign (an offset)
    Magnitude,
}

impl Sense {
    pub fn describe(self) -> &'static str {
        match self {
            Sense::Least => "least",
            Sense::Greatest => "greatest",
            Sense::Magnitude => "largest magnitude",
        }
    }
}

/// The row each line of the prediction table bears on, and the sense that hurts it.
pub fn bearing(figure: &str) -> (Option<&'static str>, Sense) {
    match figure {
        "gm1" => (None, Sense::Least),
        "gm3" => (None, Sense::Greatest),
        "gm6" => (None, Sense::Least),
        "dc_gain" => (Some("ota_dc_gain"), Sense::Least),
        "gbw" => (None, Sense::Least),
        "transimpedance" => (Some("transimpedance"), Sense::Least),
        "bandwidth" => (Some("bandwidth"), Sense::Least),
        "phase_margin" => (Some("phase_margin"), Sense::Least),
        "phase_margin_qpc_open" => (Some("phase_margin_qpc_open"), Sense::Least),
        "input_noise" => (Some("input_noise"), Sense::Greatest),
        "noise_density" => (None, Sense::Greatest),
        "supply_current" => (Some("power"), Sense::Greatest),
        _ => (None, Sense::Magnitude),
    }
}

/// Mean, sample sigma and the worst sample of one figure over the samples.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stats {
    pub mean: f64,
    /// With N - 1 in the denominator; none for a single sample
    pub sigma: Option<f64>,
    pub worst: f64,
    pub worst_seed: u64,
}

/// The worst of `samples` (seed, value) in `sense`. The first of equal values is taken.
pub fn worst(samples: &[(u64, f64)], sense: Sense) -> Result<(u64, f64)> {
    let key = |v: f64| match sense {
        Sense::Least => -v,
        Sense::Greatest => v,
        Sense::Magnitude => v.abs(),
    };
    let mut found: Option<(u64, f64)> = None;
    for &(seed, value) in samples {
        if !value.is_finite() {
            bail!("the sample of seed {seed} gives {value}");
        }
        if found.is_none_or(|(_, best)| key(value) > key(best)) {
            found = Some((seed, value));
        }
    }
    found.ok_or_else(|| anyhow!("no samples"))
}

pub fn stats(samples: &[(u64, f64)], sense: Sense) -> Result<Stats> {
    let (worst_seed, worst) = worst(samples, sense)?;
    let n = samples.len() as f64;
    let mean = samples.iter().map(|(_, v)| v).sum::<f64>() / n;
    let sigma = (samples.len() > 1).then(|| (samples.iter().map(|(_, v)| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt());
    Ok(Stats { mean, sigma, worst, worst_seed })
}

/// Pelgrom terms of the kit, as models_global.spice gives them: the threshold mismatch of one
/// device is A / sqrt(W L m) and a resistor's relative mismatch B / sqrt(W L m), W and L in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coefficients {
    pub nfet_v_um: f64,
    pub pfet_v_um: f64,
    pub res_high_po_um: f64,
}

pub const NFET_TERM: &str = "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET_TERM: &str = "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5";
pub const RES_TERM: &str = "sw_mm_sky130_fd_pr__res_high_po";

impl Coefficients {
    /// Reads the three terms from the text of the kit's models_global.spice.
    pub fn parse(text: &str) -> Result<Coefficients> {
        let find = |name: &str| -> Result<f64> {
            let mut found = None;
            for line in text.lines() {
                let line = line.trim_start_matches('+').trim();
                let Some(rest) = line.strip_prefix(name) else { continue };
                let Some(value) = rest.trim_start().strip_prefix('=') else { continue };
                let number = value.split(';').next().unwrap_or("").trim();
                let parsed: f64 = number.parse().map_err(|_| anyhow!("{name} = '{number}' is not a number"))?;
                if found.replace(parsed).is_some() {
                    bail!("{name} is set twice");
                }
            }
            let value = found.ok_or_else(|| anyhow!("no {name}"))?;
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} = {value}, and a positive mismatch term is needed");
            }
            Ok(value)
        };
        Ok(Coefficients { nfet_v_um: find(NFET_TERM)?, pfet_v_um: find(PFET_TERM)?, res_high_po_um: find(RES_TERM)? })
    }

    /// Threshold sigma of one transistor of the design, all its fingers together.
    pub fn mos_sigma(&self, mos: &Mos) -> Result<f64> {
        let a = match mos.kind {
            DeviceKind::Nfet5 => self.nfet_v_um,
            DeviceKind::Pfet5 => self.pfet_v_um,
            _ => bail!("{} is not a transistor", mos.name),
        };
        Ok(a / (um(mos.w) * um(mos.l) * mos.fingers as f64).sqrt())
    }

    /// Relative sigma of a resistor of the design, its segments in series.
    pub fn res_sigma(&self, res: &Res) -> f64 {
        self.res_high_po_um / (um(res.w) * um(res.l) * res.segments as f64).sqrt()
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1e3
}

/// One device's part of a spread: the figure moves by `weight` times the device's own
/// `sigma` (a threshold in V, or a resistor's relative change).
#[derive(Debug, Clone, PartialEq)]
pub struct Term {
    pub device: String,
    pub weight: f64,
    pub sigma: f64,
}

/// A figure's spread as a sum of independent device terms.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Spread {
    pub terms: Vec<Term>,
}

impl Spread {
    pub fn sigma(&self) -> f64 {
        self.terms.iter().map(|t| (t.weight * t.sigma).powi(2)).sum::<f64>().sqrt()
    }

    fn add(&mut self, device: &str, weight: f64, sigma: f64) {
        match self.terms.iter_mut().find(|t| t.device == device) {
            Some(term) => term.weight += weight,
            None => self.terms.push(Term { device: device.to_string(), weight, sigma }),
        }
    }

    /// This spread times `factor`, plus `other` times `other_factor`, device by device.
    fn combine(&self, factor: f64, other: &Spread, other_factor: f64) -> Spread {
        let mut out = Spread::default();
        for term in &self.terms {
            out.add(&term.device, term.weight * factor, term.sigma);
        }
        for term in &other.terms {
            out.add(&term.device, term.weight * other_factor, term.sigma);
        }
        out
    }
}

fn mos<'a>(cell: &'a Cell, name: &str) -> Result<&'a Mos> {
    cell.mos(name).ok_or_else(|| anyhow!("cell {} has no transistor {name}", cell.name))
}

/// The ota's input offset: the pair's thresholds directly, and the mirror's referred to the
/// input by gm3 over gm1. The cascodes, the tail and the second stage add little and are left out.
pub fn offset_spread(ota: &Cell, gm1_s: f64, gm3_s: f64, kit: &Coefficients) -> Result<Spread> {
    if !(gm1_s > 0.0 && gm3_s > 0.0) {
        bail!("the offset needs positive gm1 and gm3, not {gm1_s} S and {gm3_s} S");
    }
    let ratio = gm3_s / gm1_s;
    let mut spread = Spread::default();
    for (name, weight) in [("M1", 1.0), ("M2", -1.0), ("M3", ratio), ("M4", -ratio)] {
        spread.add(name, weight, kit.mos_sigma(mos(ota, name)?)?);
    }
    Ok(spread)
}

/// What the bias cell's spreads need at its operating point, each gm over ID in 1/V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasPoint {
    /// Current of each core branch
    pub core_a: f64,
    pub mn1_gm_id: f64,
    pub mn2_gm_id: f64,
    /// MN2's slope factor, so that its gm plus gmb is n gm
    pub mn2_n: f64,
    pub r1_ohm: f64,
    /// A PMOS mirror finger off PG, and one off PD
    pub pg_gm_id: f64,
    pub pd_gm_id: f64,
    /// MNA at MPA's current, and its gate-source voltage, which R2 carries
    pub mna_gm_id: f64,
    pub rv_v: f64,
    /// IB2's two parts: the PTAT fingers off PG and the Vgs/R fingers off PD
    pub ib2_ptat_a: f64,
    pub ib2_flat_a: f64,
}

/// Relative spreads of IB and IB2 (sigma over mean), from a first-order solution of the bias
/// cell: the core MN1, MN2 and R1 under the mirror MP1 and MP2, IB off PG through MPB, and IB2
/// as MPT off PG plus MPO off PD, where PD carries MNA's gate-source voltage over R2.
pub fn bias_spreads(bias: &Cell, point: &BiasPoint, kit: &Coefficients) -> Result<(Spread, Spread)> {
    let sigma = |name: &str| -> Result<f64> { kit.mos_sigma(mos(bias, name)?) };
    let res = |name: &str| -> Result<f64> { Ok(kit.res_sigma(bias.res(name).ok_or_else(|| anyhow!("cell bias has no resistor {name}"))?)) };
    let p = point;

    // Core: MN1's Vgs at I1 = I2 (1 + eps) equals MN2's Vgs at I2 plus I2 R1, solved for dI2/I2.
    let gm2_over_gm1 = p.mn2_gm_id / p.mn1_gm_id;
    let source = p.mn2_n * p.mn2_gm_id * p.core_a * p.r1_ohm;
    let denominator = 1.0 + source - gm2_over_gm1;
    if !(denominator.is_finite() && denominator > 0.0) {
        bail!("the bias core's loop gives {denominator} for 1 + n gm2 R1 - gm2/gm1");
    }
    let mut core = Spread::default();
    core.add("MN1", p.mn2_gm_id / denominator, sigma("MN1")?);
    core.add("MN2", -p.mn2_gm_id / denominator, sigma("MN2")?);
    core.add("MP2", gm2_over_gm1 * p.pg_gm_id / denominator, sigma("MP2")?);
    core.add("MP1", -gm2_over_gm1 * p.pg_gm_id / denominator, sigma("MP1")?);
    core.add("R1", -source / denominator, res("R1")?);

    // A copy off PG: the core's current times the finger ratio, and its own threshold against MP2's
    let off_pg = |name: &str| -> Result<Spread> {
        let mut copy = Spread::default();
        copy.add("MP2", p.pg_gm_id, sigma("MP2")?);
        copy.add(name, -p.pg_gm_id, sigma(name)?);
        Ok(core.combine(1.0, &copy, 1.0))
    };
    let ib = off_pg("MPB")?;

    // IB2: MPT off PG, and MPO off PD, whose current is MNA's Vgs at MPA's current over R2
    let ptat = off_pg("MPT")?;
    let mpa = off_pg("MPA")?;
    let mut rv = Spread::default();
    rv.add("MNA", 1.0 / p.rv_v, sigma("MNA")?);
    rv.add("R2", -1.0, res("R2")?);
    let mut mirror = Spread::default();
    mirror.add("MPD", p.pd_gm_id, sigma("MPD")?);
    mirror.add("MPO", -p.pd_gm_id, sigma("MPO")?);
    let flat = mpa.combine(1.0 / (p.mna_gm_id * p.rv_v), &rv, 1.0).combine(1.0, &mirror, 1.0);
    let total = p.ib2_ptat_a + p.ib2_flat_a;
    let ib2 = ptat.combine(p.ib2_ptat_a / total, &flat, p.ib2_flat_a / total);
    Ok((ib, ib2))
}

/// One sample's figures, keyed "BENCH.NAME" as the prediction table's.
pub type Figures = BTreeMap<String, f64>;

/// A figure of every sample, with its seed.
pub fn column(samples: &[(u64, Figures)], key: &str) -> Result<Vec<(u64, f64)>> {
    samples
        .iter()
        .map(|(seed, figures)| figures.get(key).map(|v| (*seed, *v)).with_context(|| format!("the sample of seed {seed} printed no {key}")))
        .collect()
}

/// A markdown table row of cells.
pub fn row(cells: &[String]) -> String {
    let mut line = String::from("|");
    for cell in cells {
        write!(line, " {cell} |").unwrap();
    }
    line + "\n"
}

/// The operating point that `bias_spreads` needs, from the design's bias cell, the char tables'
/// fits at tt, 27 C and the resistor table, with IB at the specification's `ib_a`. Every PMOS
/// finger of the cell is one size, so the core's current follows from MPB's and MP2's fingers.
pub fn bias_point(bias: &Cell, library: &Library, passives: &Passives, ib_a: f64) -> Result<BiasPoint> {
    let at = At::typical();
    let fingers = |name: &str| -> Result<f64> { Ok(mos(bias, name)?.fingers as f64) };
    let gm_id = |name: &str, id_a: f64| -> Result<(f64, f64, Option<f64>)> {
        let m = mos(bias, name)?;
        // the tables hold 5 um and 10 um fingers; the bias cell's 4 um PMOS take the 5 um fit at
        // their own inversion coefficient
        let table_w = if um(m.w) < 7.5 { 5.0 } else { 10.0 };
        let fit = library.fit(&key(m.kind, &at, um(m.l), table_w, 1.0, 0.0))?;
        let width = um(m.w) * m.fingers as f64;
        Ok((fit.gm_over_id(fit.ic(id_a, width)), fit.n, fit.vgs(id_a, width)))
    };
    let resistor = |name: &str| -> Result<f64> {
        let res = bias.res(name).ok_or_else(|| anyhow!("cell bias has no resistor {name}"))?;
        let (rsh, head) = passives.res(&at, um(res.w))?;
        Ok(res.segments as f64 * (rsh * um(res.l) / um(res.w) + head))
    };

    let finger_a = ib_a / fingers("MPB")?;
    let core_a = finger_a * fingers("MP2")?;
    let (mn1_gm_id, _, _) = gm_id("MN1", core_a)?;
    let (mn2_gm_id, mn2_n, _) = gm_id("MN2", core_a)?;
    let (pg_gm_id, _, _) = gm_id("MP2", core_a)?;
    let mpa_a = finger_a * fingers("MPA")?;
    let (mna_gm_id, _, rv_v) = gm_id("MNA", mpa_a)?;
    let rv_v = rv_v.with_context(|| format!("MNA's gate-source voltage at {mpa_a} A is outside the char tables"))?;
    let r2_a = rv_v / resistor("R2")?;
    let (pd_gm_id, _, _) = gm_id("MPD", r2_a)?;
    Ok(BiasPoint {
        core_a,
        mn1_gm_id,
        mn2_gm_id,
        mn2_n,
        r1_ohm: resistor("R1")?,
        pg_gm_id,
        pd_gm_id,
        mna_gm_id,
        rv_v,
        ib2_ptat_a: finger_a * fingers("MPT")?,
        ib2_flat_a: r2_a / fingers("MPD")? * fingers("MPO")?,
    })
}

/// A row of the specification judged on one sample's figures: the figure it reads, or the
/// power from the ota's supply current with the ideal bias sources taken out and the bias cell's own added.
pub fn row_value(row: &str, figures: &Figures, vdd_v: f64, ideal_bias_a: f64) -> Result<f64> {
    let get = |key: &str| -> Result<f64> { figures.get(key).copied().with_context(|| format!("the sample printed no {key}")) };
    Ok(match row {
        "bandwidth" => get("predict_ac.bw_hz")?,
        "transimpedance" => get("predict_ac.zt_ohm")?,
        "phase_margin" => get("predict_loop.pm_deg")?,
        "phase_margin_qpc_open" => get("predict_loop_open.pm_deg")?,
        "input_noise" => get("predict_noise.in_rms_a")?,
        "input_node_noise" => get("predict_noise.vin_rms_v")?,
        "ota_dc_gain" => get("predict_ota.dc_gain_db")?,
        "power" => vdd_v * (get("predict_op.ivdd_a")? - ideal_bias_a + get("predict_bias.idd_a")?),
        _ => bail!("the mismatch samples cannot judge the row {row}"),
    })
}

/// The Monte Carlo part of `hoy verify`: its text and whether it holds an unlisted miss.
pub fn run(request: &Request, setup: &Setup, count: usize, first_seed: u64, command: &str) -> Result<(String, bool, PathBuf)> {
    let seeds = seeds(first_seed, count)?;
    let Setup { spec, targets, design, sizes, listed, models, library, passives } = setup;
    let kit_file = models.kit_file("continuous/models_global.spice");
    let kit_text = std::fs::read_to_string(&kit_file).with_context(|| format!("cannot read {}", kit_file.display()))?;
    let kit = Coefficients::parse(&kit_text).with_context(|| kit_file.display().to_string())?;
    let sizer = setup.sizer();

    // predictions at the typical point
    let at = At::typical();
    let predicted = predict::predictions_at(&sizer, sizes, &at)?;
    let nominal = |figure: &str| predicted.iter().find(|p| p.figure == figure).map(|p| p.predicted).with_context(|| format!("no prediction of {figure}"));
    let ota = design.cell("ota").context("the design has no cell ota")?;
    let bias = design.cell("bias").context("the design has no cell bias")?;
    let offset = offset_spread(ota, nominal("gm1")?, nominal("gm3")?, &kit)?;
    let (ib_spread, ib2_spread) = bias_spreads(bias, &bias_point(bias, library, passives, spec.ib_a)?, &kit)?;

    // the samples, each in a folder of its own
    let netlists = request.out.join("mc").join("netlist");
    bench::write_netlists(design, &sizer.wiring.of(sizes, targets.ib_a).allowance(), &netlists)?;
    bench::write_bias_netlist(design, &netlists)?;
    let (core, flat) = crate::size::sizer::bias_factors(library, passives, &at, sizes.bias_l_um, sizes.bias_w_um)?;
    let point = Point { corner: at.process.clone(), rescap: at.rescap.clone(), temp_c: at.temp_c, vdd_v: at.vdd_v, cpar_f: targets.cpar_f, ib_a: targets.ib_a * core, ib2_a: targets.ib_a * flat };
    let pool = Pool::new(&request.run_root, "mc", request.jobs);
    let samples: Vec<(u64, Figures)> = pool
        .run(&seeds, |seed| format!("mismatch sample of seed {seed}"), |folder, &seed| {
            let folder = folder.join(format!("seed-{seed}"));
            let mut figures = bench::simulate_drawn(models, &request.benches, &netlists, &bench::NETLISTS, &folder, 1, &point, &predict::BENCHES, Some(seed))?;
            figures.extend(bench::simulate_drawn(models, &request.benches, &netlists, &["bias.spice"], &folder, 1, &point, &["predict_bias"], Some(seed))?);
            Ok((seed, figures))
        })?;

    // every line of the prediction table over the samples
    let ideal_bias_a = point.ib_a + point.ib2_a;
    let mut out = String::new();
    writeln!(out, "Generated by `{command}`.\n").unwrap();
    writeln!(out, "# Mismatch samples of the read-out\n").unwrap();
    writeln!(
        out,
        "{count} samples of the prediction benches and `predict_bias` on the schematic netlists of `{}` at tt, 27 C, 3.3 V and Cpar = {}, with the kit's mismatch models and ngspice seeds {first_seed} to {}. The sample of seed S runs again alone with `hoy verify tia --mc 1 --seed S`. IB and IB2 are ideal sources in the prediction benches, and `predict_bias` gives the bias cell's own.\n",
        request.design.display(),
        eng(targets.cpar_f, "F"),
        seeds.last().copied().unwrap_or(first_seed)
    )
    .unwrap();
    out.push_str(&row(&["figure", "nominal prediction", "mean", "sigma", "worst", "worst seed", "samples meeting its row"].map(String::from)));
    out.push_str("|---|---|---|---|---|---|---|\n");
    for prediction in &predicted {
        let (row_name, sense) = bearing(prediction.figure);
        let values: Vec<(u64, f64)> = column(&samples, prediction.bench)?.into_iter().map(|(s, v)| (s, v - prediction.reference)).collect();
        let stats = stats(&values, sense)?;
        let meeting = match row_name.and_then(|name| spec.row(name).map(|r| (name, r.limit))) {
            Some((name, limit)) => {
                let mut n = 0;
                for (_, figures) in &samples {
                    n += limit.met_by(row_value(name, figures, at.vdd_v, ideal_bias_a)?) as usize;
                }
                format!("{n} of {count} ({name})")
            }
            None => "no row".to_string(),
        };
        out.push_str(&row(&[
            prediction.figure.to_string(),
            eng(prediction.predicted, prediction.unit),
            eng(stats.mean, prediction.unit),
            stats.sigma.map_or("one sample".to_string(), |s| eng(s, prediction.unit)),
            format!("{} ({})", eng(stats.worst, prediction.unit), sense.describe()),
            stats.worst_seed.to_string(),
            meeting,
        ]));
    }
    let mut all = 0;
    for (_, figures) in &samples {
        let mut every = true;
        for spec_row in &spec.rows {
            every &= spec_row.limit.met_by(row_value(&spec_row.name, figures, at.vdd_v, ideal_bias_a)?);
        }
        all += every as usize;
    }
    let names: Vec<&str> = spec.rows.iter().map(|r| r.name.as_str()).collect();
    writeln!(out, "\n{all} of {count} samples meet every row of `{}` at this point ({}).\n", request.spec.display(), names.join(", ")).unwrap();

    // the spreads that the Pelgrom terms predict
    let sigma_of = |values: &[(u64, f64)]| -> Result<f64> { stats(values, Sense::Magnitude)?.sigma.context("a sigma needs two samples or more") };
    let relative = |key: &str| -> Result<f64> {
        let values = column(&samples, key)?;
        let mean = values.iter().map(|(_, v)| v).sum::<f64>() / values.len() as f64;
        Ok(sigma_of(&values)? / mean)
    };
    let mut lines = Vec::new();
    if count > 1 {
        let offset_reference = predicted.iter().find(|p| p.figure == "systematic_offset").map_or(0.0, |p| p.reference);
        let offsets: Vec<(u64, f64)> = column(&samples, "predict_op.vin_v")?.into_iter().map(|(s, v)| (s, v - offset_reference)).collect();
        let spread = |figure: &'static str, bench: &'static str, unit: &'static str, predicted: f64, how: &'static str| Prediction { figure, bench, unit, predicted, how, reference: 0.0 };
        lines.push((judge(spread("mc_offset_sigma", "predict_op.vin_v", "V", offset.sigma(), "pair and mirror thresholds, the mirror's times gm3/gm1"), sigma_of(&offsets)?, listed), &offset));
        lines.push((judge(spread("mc_ib_spread", "predict_bias.ibias_a", "", ib_spread.sigma(), "core loop, R1 and MPB against MP2"), relative("predict_bias.ibias_a")?, listed), &ib_spread));
        lines.push((judge(spread("mc_ib2_spread", "predict_bias.ib2_a", "", ib2_spread.sigma(), "MPT off PG, MNA's Vgs over R2 through MPO off PD"), relative("predict_bias.ib2_a")?, listed), &ib2_spread));
    }
    let stale: Vec<String> = lines.iter().filter(|(l, _)| l.verdict == Verdict::Pass).map(|(l, _)| super::pending_key(l.prediction.figure)).filter(|key| listed.contains(key)).collect();
    let show = |value: f64, unit: &str| if unit.is_empty() { format!("{:.2} %", value * 100.0) } else { eng(value, unit) };
    if !lines.is_empty() {
        writeln!(out, "## Mismatch predicted from the kit's Pelgrom terms\n").unwrap();
        writeln!(out, "The kit gives a threshold mismatch of {} V um for nfet_g5v0d10v5 and {} V um for pfet_g5v0d10v5 over the square root of W L and the finger count, and a relative mismatch of {} um for res_high_po (`{}`, `{NFET_TERM}`, `{PFET_TERM}`, `{RES_TERM}`). A prediction within {:.0} % of the samples' sigma passes.\n", kit.nfet_v_um, kit.pfet_v_um, kit.res_high_po_um, kit_file.display(), super::TOLERANCE * 100.0).unwrap();
        out.push_str(&row(&["figure", "predicted sigma", "samples' sigma", "error", "verdict", "model"].map(String::from)));
        out.push_str("|---|---|---|---|---|---|\n");
        for (line, _) in &lines {
            let unit = line.prediction.unit;
            let what = if unit.is_empty() { "sigma over mean" } else { "sigma" };
            out.push_str(&row(&[
                format!("{} ({what})", line.prediction.figure),
                show(line.prediction.predicted, unit),
                show(line.simulated, unit),
                format!("{:.1} % of the samples' sigma", line.error * 100.0),
                verdict_text(line.verdict).to_string(),
                line.prediction.how.to_string(),
            ]));
        }
        for (line, spread) in &lines {
            writeln!(out, "\nTerms of {}:\n", line.prediction.figure).unwrap();
            out.push_str(&row(&["device", "own sigma", "weight", "part"].map(String::from)));
            out.push_str("|---|---|---|---|\n");
            for term in &spread.terms {
                let own = if term.device.starts_with('R') { format!("{:.3} %", term.sigma * 100.0) } else { eng(term.sigma, "V") };
                out.push_str(&row(&[term.device.clone(), own, format!("{:.4}", term.weight), show(term.weight * term.sigma, line.prediction.unit)]));
            }
        }
        let three = |line: &Line| format!("{:.1} %", 3.0 * line.simulated * 100.0);
        writeln!(
            out,
            "\nAt 3 sigma the samples spread IB by {} and IB2 by {}, beside the 30 % that the spin-qubit read-out thesis gives for its gm-constant bias (section 3.9). This is a comparison only.",
            three(&lines[1].0),
            three(&lines[2].0)
        )
        .unwrap();
        for key in &stale {
            writeln!(out, "\n{key} is listed in {} but its prediction now passes: remove the row.", request.pending.display()).unwrap();
        }
    }
    let failed = lines.iter().any(|(l, _)| l.verdict == Verdict::Miss) || !stale.is_empty();
    let path = request.out.join("monte_carlo.md");
    std::fs::write(&path, &out).with_context(|| format!("cannot write {}", path.display()))?;

    // closing lines
    let mut closing = String::new();
    for (line, _) in &lines {
        let unit = line.prediction.unit;
        writeln!(closing, "{}: predicted {}, samples {} ({})", line.prediction.figure, show(line.prediction.predicted, unit), show(line.simulated, unit), verdict_text(line.verdict)).unwrap();
    }
    Ok((out + "\n" + &closing, failed, path))
}
