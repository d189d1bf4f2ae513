//! res_high_po and cap_mim_m3_1 per square and per area, at each corner and temperature.

use std::path::Path;

use anyhow::{bail, Result};

use super::device_name;
use super::table::{grid, num, Table};
use crate::pdk::{self, DeviceKind, RES_HIGH_PO_WIDTHS};
use crate::spice::{self, Models, Part};

/// Temperature that the ratio columns refer to. It is run even when not asked for.
pub const REFERENCE_C: f64 = 27.0;

/// Drawn lengths of the resistors fitted at each width, in um.
pub const RES_LENGTHS: [f64; 3] = [10.0, 40.0, 160.0];

/// Drawn sizes (W, L) of the capacitors fitted, in um. Three sizes of different shape give the
/// area, perimeter and corner terms exactly.
pub const CAP_SIZES: [(f64, f64); 3] = [(5.0, 5.0), (20.0, 20.0), (5.0, 40.0)];

const RES_VOLTS: f64 = 0.1;
const CAP_HZ: f64 = 1e6;

#[derive(Debug, Clone)]
pub struct Job {
    pub device: DeviceKind,
    pub corner: &'static str,
    pub temp_c: f64,
}

impl Job {
    pub fn describe(&self) -> String {
        format!("{} at {}, {} C", device_name(self.device), self.corner, self.temp_c)
    }
}

pub fn jobs(devices: &[DeviceKind], corners: &[&'static str], temps: &[f64]) -> Vec<Job> {
    let mut all_temps = temps.to_vec();
    if !all_temps.contains(&REFERENCE_C) {
        all_temps.push(REFERENCE_C);
    }
    let mut jobs = Vec::new();
    for &device in devices {
        for &corner in corners {
            for &temp_c in &all_temps {
                jobs.push(Job { device, corner, temp_c });
            }
        }
    }
    jobs
}

/// Drawn-geometry figures: R = rsh l / w + head for a resistor, C = area A + perimeter P + corner
/// for a capacitor.
#[derive(Debug, Clone, PartialEq)]
pub enum Figures {
    Res(Vec<ResFit>),
    Cap(CapFit),
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ResFit {
    pub w_um: f64,
    pub rsh_ohm_sq: f64,
    pub head_ohm: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CapFit {
    pub area_f_um2: f64,
    pub perimeter_f_um: f64,
    pub corner_f: f64,
}

pub fn deck(models: &Models, job: &Job) -> Result<String> {
    let mut deck = format!("* hoy char: {}\n", job.describe());
    deck.push_str(&models.header(job.corner, job.temp_c, Part::Passive)?);
    let mut prints = Vec::new();
    match job.device {
        DeviceKind::ResHighPo => {
            for (k, (_, model)) in RES_HIGH_PO_WIDTHS.iter().enumerate() {
                for (j, l) in RES_LENGTHS.iter().enumerate() {
                    deck.push_str(&format!("Vr{k}_{j} r{k}_{j} 0 {RES_VOLTS}\nxr{k}_{j} r{k}_{j} 0 0 {model} l={l}\n"));
                    prints.push(format!("let r{k}_{j} = {RES_VOLTS} / abs(i(vr{k}_{j}))"));
                }
            }
            deck.push_str(".control\nset numdgt=12\nop\n");
        }
        DeviceKind::CapMim => {
            for (k, (w, l)) in CAP_SIZES.iter().enumerate() {
                deck.push_str(&format!("Vc{k} c{k} 0 dc 0 ac 1\nxc{k} c{k} 0 {} w={w} l={l}\n", job.device.model()));
                prints.push(format!("let c{k} = abs(imag(i(vc{k}))) / (2 * pi * {CAP_HZ})"));
            }
            deck.push_str(&format!(".control\nset numdgt=12\nac lin 1 {CAP_HZ} {CAP_HZ}\n"));
        }
        _ => bail!("{} is not a passive device", device_name(job.device)),
    }
    for line in &prints {
        deck.push_str(line);
        deck.push('\n');
    }
    let names: Vec<&str> = prints.iter().map(|p| p.split_whitespace().nth(1).unwrap_or_default()).collect();
    deck.push_str(&format!("print {}\n.endc\n.end\n", names.join(" ")));
    Ok(deck)
}

pub fn characterise(models: &Models, folder: &Path, job: &Job) -> Result<Figures> {
    let run = spice::run(folder, "passive", &deck(models, job)?)?;
    let values = run.values()?;
    let get = |name: String| values.get(&name).copied().ok_or_else(|| run.fail(format!("ngspice printed no {name}")));
    match job.device {
        DeviceKind::ResHighPo => {
            let mut fits = Vec::new();
            for (k, (w_nm, _)) in RES_HIGH_PO_WIDTHS.iter().enumerate() {
                let w_um = *w_nm as f64 / 1e3;
                let ohms = (0..RES_LENGTHS.len()).map(|j| get(format!("r{k}_{j}"))).collect::<Result<Vec<f64>>>()?;
                let (head_ohm, per_um) = fit_line(&RES_LENGTHS, &ohms).map_err(|e| run.fail(format!("W = {w_um} um: {e}")))?;
                fits.push(ResFit { w_um, rsh_ohm_sq: per_um * w_um, head_ohm });
            }
            Ok(Figures::Res(fits))
        }
        _ => {
            let farads = (0..CAP_SIZES.len()).map(|k| get(format!("c{k}"))).collect::<Result<Vec<f64>>>()?;
            Ok(Figures::Cap(fit_cap(&CAP_SIZES, &farads).map_err(|e| run.fail(e))?))
        }
    }
}

/// Least-squares line through (x, y): (intercept, slope).
pub fn fit_line(xs: &[f64], ys: &[f64]) -> Result<(f64, f64)> {
    if xs.len() != ys.len() || xs.len() < 2 {
        bail!("a line needs two or more points, with one value each");
    }
    if xs.iter().chain(ys).any(|v| !v.is_finite()) {
        bail!("a value is not finite");
    }
    let n = xs.len() as f64;
    let (mx, my) = (xs.iter().sum::<f64>() / n, ys.iter().sum::<f64>() / n);
    let sxx: f64 = xs.iter().map(|x| (x - mx).powi(2)).sum();
    if sxx == 0.0 {
        bail!("every point has the same length");
    }
    let sxy: f64 = xs.iter().zip(ys).map(|(x, y)| (x - mx) * (y - my)).sum();
    let slope = sxy / sxx;
    Ok((my - slope * mx, slope))
}

/// Solves C = area W L + perimeter 2 (W + L) + corner through three capacitors.
pub fn fit_cap(sizes: &[(f64, f64)], farads: &[f64]) -> Result<CapFit> {
    if sizes.len() != 3 || farads.len() != 3 {
        bail!("the capacitor fit takes exactly three sizes with one value each");
    }
    if farads.iter().any(|c| !c.is_finite() || *c <= 0.0) {
        bail!("a capacitance is not a positive number: {farads:?}");
    }
    let rows: Vec<[f64; 4]> = sizes.iter().zip(farads).map(|(&(w, l), &c)| [w * l, 2.0 * (w + l), 1.0, c]).collect();
    let [area, perimeter, corner] = solve3(&rows).ok_or_else(|| anyhow::anyhow!("the three sizes do not separate area, perimeter and corner"))?;
    Ok(CapFit { area_f_um2: area, perimeter_f_um: perimeter, corner_f: corner })
}

/// Cramer's rule on an augmented 3 x 4 system.
fn solve3(rows: &[[f64; 4]]) -> Option<[f64; 3]> {
    let det = |m: [[f64; 3]; 3]| {
        m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])
    };
    let matrix = |column: Option<usize>| {
        let mut m = [[0.0; 3]; 3];
        for (i, row) in rows.iter().enumerate() {
            for j in 0..3 {
                m[i][j] = if Some(j) == column { row[3] } else { row[j] };
            }
        }
        m
    };
    let d = det(matrix(None));
    let scale: f64 = rows.iter().flat_map(|r| r[..3].iter()).map(|v| v.abs()).fold(0.0, f64::max);
    if d.abs() <= 1e-12 * scale.powi(3) {
        return None;
    }
    Some([det(matrix(Some(0))) / d, det(matrix(Some(1))) / d, det(matrix(Some(2))) / d])
}

pub fn write_table(path: &Path, device: DeviceKind, temps: &[f64], jobs: &[Job], results: &[Figures]) -> Result<()> {
    let find = |corner: &str, temp_c: f64| {
        jobs.iter().zip(results).find(|(j, _)| j.device == device && j.corner == corner && j.temp_c == temp_c).map(|(_, r)| r)
    };
    let mut corners: Vec<&'static str> = Vec::new();
    for job in jobs.iter().filter(|j| j.device == device) {
        if !corners.contains(&job.corner) {
            corners.push(job.corner);
        }
    }

    let header: &[&str] = match device {
        DeviceKind::ResHighPo => &["corner", "rescap", "temp_c", "w_um", "rsh_ohm_sq", "head_ohm", "rsh_over_27c"],
        _ => &["corner", "rescap", "temp_c", "c_area_f_um2", "c_perim_f_um", "c_corner_f", "c_area_over_27c"],
    };
    let mut table = Table::create(path, header)?;
    for corner in corners {
        let rescap = pdk::passive_corner(corner).unwrap_or("?");
        let Some(reference) = find(corner, REFERENCE_C) else { bail!("{corner}: no run at {REFERENCE_C} C") };
        for &temp_c in temps {
            let Some(figures) = find(corner, temp_c) else { bail!("{corner}: no run at {temp_c} C") };
            let lead = || vec![corner.to_string(), rescap.to_string(), grid(temp_c)];
            match (figures, reference) {
                (Figures::Res(fits), Figures::Res(at_27)) => {
                    for (fit, base) in fits.iter().zip(at_27) {
                        let mut row = lead();
                        row.push(grid(fit.w_um));
                        row.extend([fit.rsh_ohm_sq, fit.head_ohm, fit.rsh_ohm_sq / base.rsh_ohm_sq].map(num));
                        table.row(&row)?;
                    }
                }
                (Figures::Cap(fit), Figures::Cap(base)) => {
                    let mut row = lead();
                    row.extend([fit.area_f_um2, fit.perimeter_f_um, fit.corner_f, fit.area_f_um2 / base.area_f_um2].map(num));
                    table.row(&row)?;
                }
                _ => bail!("{corner}: resistor and capacitor figures mixed up"),
            }
        }
    }
    table.finish()?;
    Ok(())
}
