//! The search for the least power with every other binding row met at its hardest points.

use std::time::{Duration, Instant};

use anyhow::{bail, Result};

use super::sizer::{binding, At, Sizer, Passives, Sizes, Standing, RES_W_UM};
use crate::units::eng;

/// Least time between two progress lines of the current pairs
const PROGRESS_EVERY: Duration = Duration::from_secs(10);

/// Candidate values of every choice the sizer makes.
#[derive(Debug, Clone)]
pub struct Grid {
    pub tails_a: Vec<f64>,
    pub seconds_a: Vec<f64>,
    pub pair_lengths_um: Vec<f64>,
    pub pair_fingers: Vec<u32>,
    pub mirror_lengths_um: Vec<f64>,
    pub mirror_fingers: Vec<u32>,
    pub second_fingers: Vec<u32>,
    /// M1C and M2C: L and fingers of the cascodes' 10 um width
    pub cascode_lengths_um: Vec<f64>,
    pub cascode_fingers: Vec<u32>,
    /// Rz as a multiple of 1/gm6 at the typical point
    pub nulling_factors: Vec<f64>,
    pub cc_f: Vec<f64>,
    pub cf_f: Vec<f64>,
}

impl Grid {
    pub fn standard() -> Grid {
        let steps = |from: f64, to: f64, step: f64| -> Vec<f64> {
            let count = ((to - from) / step).round() as usize;
            (0..=count).map(|k| from + step * k as f64).collect()
        };
        Grid {
            tails_a: steps(40e-6, 160e-6, 10e-6),
            seconds_a: steps(40e-6, 160e-6, 10e-6),
            pair_lengths_um: vec![0.9, 1.0, 1.5, 2.0, 3.0, 4.0],
            pair_fingers: (1..=24).map(|k| 4 * k).collect(),
            mirror_lengths_um: vec![0.5, 1.0, 2.0],
            mirror_fingers: vec![2, 4, 8],
            second_fingers: vec![2, 4, 6, 8, 12],
            cascode_lengths_um: vec![0.5, 1.0],
            cascode_fingers: vec![2, 4],
            nulling_factors: vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0],
            cc_f: steps(0.1e-12, 0.4e-12, 0.05e-12),
            cf_f: steps(0.1e-12, 0.26e-12, 0.02e-12),
        }
    }
}

/// What the search found: the sizes, every row at its hardest points, and the row it gave up.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub sizes: Sizes,
    pub standings: Vec<Standing>,
    /// Binding row not met and its margin (negative), when no candidate meets every binding row
    pub given_up: Option<(&'static str, f64)>,
    /// The own row not met and its margin, when no candidate within every binding row meets it
    pub own_missed: Option<(&'static str, f64)>,
    pub candidates: usize,
}

/// Sizes that the search does not choose: the bias devices, the mirror's and the second stage's
/// finger width, and Rf drawn as equal segments for the specification's value at the typical point.
pub fn base(passives: &Passives, rf_ohm: f64) -> Result<Sizes> {
    let segments = 20;
    let (rsh, head) = passives.res(&At::typical(), RES_W_UM)?;
    let rf_l_um = ((rf_ohm / segments as f64 - head) * RES_W_UM / rsh * 200.0).round() / 200.0;
    if rf_l_um <= 2.0 {
        bail!("Rf of {rf_ohm} Ohm is too small for {segments} segments");
    }
    Ok(Sizes {
        tail_a: 80e-6,
        second_a: 70e-6,
        pair_l_um: 2.0,
        pair_w_um: 10.0,
        pair_fingers: 20,
        mirror_l_um: 2.0,
        mirror_w_um: 5.0,
        mirror_fingers: 4,
        second_l_um: 0.5,
        second_w_um: 10.0,
        second_fingers: 8,
        cascode_l_um: 1.0,
        cascode_w_um: 10.0,
        cascode_fingers: 4,
        bias_l_um: 2.0,
        bias_w_um: 5.0,
        reference_fingers: 2,
        cc_side_um: 13.0,
        cf_side_um: 8.5,
        rz_l_um: 5.305,
        rf_l_um,
        rf_segments: segments,
        pair_total_um: None,
    })
}

/// Rz at `factor` over gm6 of the typical point: at 1 the Miller zero goes to infinity, and
/// above 1 it turns into a left-half-plane zero that buys phase near crossover.
pub fn nulling_length(context: &Sizer, sizes: &Sizes, factor: f64) -> Result<f64> {
    let gm6 = context.second_stage_gm(sizes, &At::typical())?;
    let (rsh, head) = context.passives.res(&At::typical(), RES_W_UM)?;
    let ohms = (factor / gm6).max(head + rsh);
    Ok((((ohms - head) * RES_W_UM / rsh) * 200.0).round() / 200.0)
}

fn least_margin(standings: &[Standing]) -> f64 {
    standings.iter().map(Standing::margin).fold(f64::INFINITY, f64::min)
}

/// The candidate with the larger least margin; the first on a tie.
pub fn better<'a>(a: Option<(f64, &'a Sizes)>, b: (f64, &'a Sizes)) -> Option<(f64, &'a Sizes)> {
    match a {
        Some(current) if current.0 >= b.0 => Some(current),
        _ => Some(b),
    }
}

pub fn optimise(context: &Sizer, grid: &Grid, base: &Sizes, workers: usize, progress: &dyn Fn(&str)) -> Result<Outcome> {
    let targets = context.targets;
    let noise_points = &targets.input_noise_a.1;
    let power_points = &targets.power_w.1;
    let mut candidates = 0usize;

    // 1. at each tail current and pair length, the quietest pair width that meets the noise row
    let mut pairs: Vec<(f64, Sizes)> = Vec::new();
    for &tail_a in &grid.tails_a {
        for &pair_l_um in &grid.pair_lengths_um {
            let mut best: Option<(f64, Sizes)> = None;
            for &pair_fingers in &grid.pair_fingers {
                let sizes = Sizes { tail_a, pair_l_um, pair_fingers, ..base.clone() };
                if !context.in_model_range(&sizes)? {
                    continue;
                }
                let mut noise = 0.0f64;
                for at in noise_points {
                    noise = noise.max(context.figures(&sizes, at, false)?.input_noise_a);
                }
                candidates += 1;
                if best.as_ref().is_none_or(|(b, _)| noise < *b) {
                    best = Some((noise, sizes));
                }
            }
            if let Some(best) = best.filter(|(noise, _)| *noise <= targets.input_noise_a.0) {
                pairs.push(best);
            }
        }
    }
    progress(&format!("{} input pairs meet the noise row", pairs.len()));

    // 2. every tail and second-stage current, in order of power at the power rows' points
    let mut currents: Vec<(f64, usize, f64)> = Vec::new();
    for (index, (_, pair)) in pairs.iter().enumerate() {
        for &second_a in &grid.seconds_a {
            let sizes = Sizes { second_a, ..pair.clone() };
            let mut power = 0.0f64;
            for at in power_points {
                power = power.max(context.figures(&sizes, at, false)?.power_w);
            }
            currents.push((power, index, second_a));
        }
    }
    currents.sort_by(|a, b| a.0.total_cmp(&b.0));
    let corrected = |power: f64| context.corrections.power * power;
    let power_row = eng(targets.power_w.0, "W");
    if let (Some(first), Some(last)) = (currents.first(), currents.last()) {
        progress(&format!(
            "{} current pairs from {} to {} against the {power_row} power row, taken in order of power until one gives a design that meets every row but power",
            currents.len(),
            eng(corrected(first.0), "W"),
            eng(corrected(last.0), "W")
        ));
    }

    // 3. the loop's sizes for each, until every row holds. The own row comes after the binding
    // ones: the search takes more power for it only while the power row still holds, and
    // otherwise keeps the least power that meets every binding row.
    let mut fallback: Option<(f64, Sizes)> = None;
    let mut binding_only: Option<Sizes> = None;
    let cc_sides = grid.cc_f.iter().map(|&c| context.passives.cap_side(c)).collect::<Result<Vec<f64>>>()?;
    let cf_sides = grid.cf_f.iter().map(|&c| context.passives.cap_side(c)).collect::<Result<Vec<f64>>>()?;
    let mut last_line = Instant::now();
    for (step, &(power, index, second_a)) in currents.iter().enumerate() {
        let power_met = corrected(power) <= targets.power_w.0;
        let pair = Sizes { second_a, ..pairs[index].1.clone() };
        let this_pair = format!("pair {} (tail {}, second stage {}, {})", step + 1, eng(pair.tail_a, "A"), eng(second_a, "A"), eng(corrected(power), "W"));
        if binding_only.is_some() && !power_met {
            progress(&format!("{this_pair} is over the {power_row} power row, so the search ends with the design that misses only {}", super::sizer::OPEN_ROW));
            break;
        }
        let mut devices = Vec::new();
        for &mirror_l_um in &grid.mirror_lengths_um {
            for &mirror_fingers in &grid.mirror_fingers {
                for &second_fingers in &grid.second_fingers {
                    for &cascode_l_um in &grid.cascode_lengths_um {
                        for &cascode_fingers in &grid.cascode_fingers {
                            devices.push(DeviceChoice { mirror_l_um, mirror_fingers, second_fingers, cascode_l_um, cascode_fingers });
                        }
                    }
                }
            }
        }
        let passives = PassiveChoices { nulling: &grid.nulling_factors, cc_sides: &cc_sides, cf_sides: &cf_sides };
        let results = scan(context, &pair, &devices, &passives, workers)?;
        candidates += devices.len() * passives.count();
        let mut best: Option<(f64, &Sizes)> = None;
        let mut best_binding: Option<(f64, &Sizes)> = None;
        let mut best_feasible: Option<(f64, &Sizes)> = None;
        for candidate in &results {
            best = better(best, (candidate.binding_margin, &candidate.sizes));
            if candidate.binding_feasible {
                best_binding = better(best_binding, (candidate.binding_margin, &candidate.sizes));
                if candidate.own_met {
                    best_feasible = better(best_feasible, (candidate.margin, &candidate.sizes));
                }
            }
        }
        if let Some((_, sizes)) = best_feasible {
            let standings = context.judge(sizes)?;
            let given_up = standings.iter().filter(|s| !s.met()).map(|s| (s.row, s.margin())).next();
            if power_met {
                progress(&format!("{this_pair} gives a design that meets every row, and no later pair draws less power, so the search ends here"));
            } else {
                progress(&format!("{this_pair} is the least power at which a design meets every other row, and it is over the {power_row} power row, so the search ends here"));
            }
            return Ok(Outcome { sizes: sizes.clone(), standings, given_up, own_missed: None, candidates });
        }
        if let (Some((_, sizes)), None) = (best_binding, &binding_only) {
            binding_only = Some(sizes.clone());
            if power_met {
                progress(&format!("{this_pair} gives a design that meets every binding row but not {}, so the search goes on while the power row holds", super::sizer::OPEN_ROW));
            } else {
                progress(&format!("{this_pair} gives a design that meets every binding row but not {}, and it is over the {power_row} power row, so the search ends here", super::sizer::OPEN_ROW));
                break;
            }
            last_line = Instant::now();
        } else if step == 0 || last_line.elapsed() >= PROGRESS_EVERY {
            let found = if binding_only.is_some() { format!("no design that also meets {} yet", super::sizer::OPEN_ROW) } else { "no design that meets every row but power yet".to_string() };
            progress(&format!("{this_pair} tried, {found}"));
            last_line = Instant::now();
        }
        if let Some((margin, sizes)) = best {
            if fallback.as_ref().is_none_or(|(m, _)| margin > *m) {
                fallback = Some((margin, sizes.clone()));
            }
        }
    }

    // Every binding row met, the own row not
    if let Some(sizes) = binding_only {
        let standings = context.judge(&sizes)?;
        let given_up = standings.iter().filter(|s| binding(s.row) && !s.met()).map(|s| (s.row, s.margin())).next();
        let own_missed = standings.iter().filter(|s| !binding(s.row) && !s.met()).min_by(|a, b| a.margin().total_cmp(&b.margin())).map(|s| (s.row, s.margin()));
        return Ok(Outcome { sizes, standings, given_up, own_missed, candidates });
    }

    // No candidate met the binding rows other than power: report the least bad one and its worst row
    let Some((_, sizes)) = fallback else { bail!("the grid holds no candidate") };
    progress("no pair gives a design that meets every row but power, so the search ends with the one closest to them");
    let standings = context.judge(&sizes)?;
    let given_up = standings.iter().filter(|s| s.row != "power" && binding(s.row) && !s.met()).min_by(|a, b| a.margin().total_cmp(&b.margin())).map(|s| (s.row, s.margin()));
    let own_missed = standings.iter().filter(|s| !binding(s.row) && !s.met()).min_by(|a, b| a.margin().total_cmp(&b.margin())).map(|s| (s.row, s.margin()));
    Ok(Outcome { sizes, standings, given_up, own_missed, candidates })
}

/// The device choices of the loop for one candidate: they set the offset and the inversion
/// levels, which the passives do not change.
#[derive(Debug, Clone, Copy)]
struct DeviceChoice {
    mirror_l_um: f64,
    mirror_fingers: u32,
    second_fingers: u32,
    cascode_l_um: f64,
    cascode_fingers: u32,
}

/// The passive choices tried with each device choice.
struct PassiveChoices<'a> {
    nulling: &'a [f64],
    cc_sides: &'a [f64],
    cf_sides: &'a [f64],
}

impl PassiveChoices<'_> {
    fn count(&self) -> usize {
        self.nulling.len() * self.cc_sides.len() * self.cf_sides.len()
    }
}

/// One judged candidate.
struct Candidate {
    sizes: Sizes,
    /// Least margin over the binding rows but power
    binding_margin: f64,
    /// The same with the own row
    margin: f64,
    binding_feasible: bool,
    own_met: bool,
}

/// Each candidate's margins and whether every binding row but power, and the own row, are met.
fn scan(context: &Sizer, pair: &Sizes, devices: &[DeviceChoice], passives: &PassiveChoices, workers: usize) -> Result<Vec<Candidate>> {
    let chunk = devices.len().div_ceil(workers.max(1)).max(1);
    std::thread::scope(|scope| {
        let handles: Vec<_> = devices
            .chunks(chunk)
            .map(|part| {
                scope.spawn(move || -> Result<Vec<Candidate>> {
                    let mut out = Vec::new();
                    for choice in part {
                        let device_sizes = Sizes {
                            mirror_l_um: choice.mirror_l_um,
                            mirror_fingers: choice.mirror_fingers,
                            second_fingers: choice.second_fingers,
                            cascode_l_um: choice.cascode_l_um,
                            cascode_fingers: choice.cascode_fingers,
                            ..pair.clone()
                        };
                        if !context.in_model_range(&device_sizes)? || !context.offset_ok(&device_sizes)? {
                            continue;
                        }
                        for &nulling in passives.nulling {
                            let rz_l_um = nulling_length(context, &device_sizes, nulling)?;
                            for &cc_side_um in passives.cc_sides {
                                for &cf_side_um in passives.cf_sides {
                                    let sizes = Sizes { rz_l_um, cc_side_um, cf_side_um, ..device_sizes.clone() };
                                    out.push(candidate(context, sizes)?);
                                }
                            }
                        }
                    }
                    Ok(out)
                })
            })
            .collect();
        let mut all = Vec::new();
        for handle in handles {
            all.extend(handle.join().map_err(|_| anyhow::anyhow!("a search worker panicked"))??);
        }
        Ok(all)
    })
}

fn candidate(context: &Sizer, sizes: Sizes) -> Result<Candidate> {
    // power is judged by the current pair already, so only the others stop the scan
    let standings = context.judge_until(&sizes, true)?;
    let others: Vec<Standing> = standings.iter().filter(|s| s.row != "power").cloned().collect();
    let bound: Vec<Standing> = others.iter().filter(|s| binding(s.row)).cloned().collect();
    let complete = standings.len() == context.judge_rows();
    let binding_feasible = complete && bound.iter().all(Standing::met);
    let own_met = complete && others.iter().filter(|s| !binding(s.row)).all(Standing::met);

    // One that failed a row before the loop's ranks under every one that reached them.
    let reached_loop = standings.iter().any(|s| s.row == "phase_margin");
    let penalty = if reached_loop { 0.0 } else { 1000.0 };
    Ok(Candidate { binding_margin: least_margin(&bound) - penalty, margin: least_margin(&others) - penalty, binding_feasible, own_met, sizes })
}
