//! The continuous inversion-coefficient model, fitted to the char tables.
//!
//! One EKV-style expression covers weak, moderate and strong inversion: gm/ID = 2/(n UT (1 + sqrt((1 + lc IC)^2 + 4 IC)))
//! with IC = ID L / (I0 W). lc carries velocity saturation and is zero for a long device, where the expression is the
//! plain EKV interpolation. n, I0 and lc are fitted per device, corner, temperature, L, finger width and bias from the
//! tables, and the gate capacitances, the thermal-noise factor and the flicker coefficient are fitted as smooth
//! functions of IC. Each fit keeps its own error against the table, which the sizer takes as its margin.

pub mod solve;

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use anyhow::{anyhow, bail, Context, Result};

use crate::char::point_name;
use crate::pdk::DeviceKind;
use solve::Sigmoid;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const ELECTRON: f64 = 1.602176634e-19;

pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN * (temp_c + 273.15) / ELECTRON
}

/// Normalised transconductance gm n UT / ID at inversion coefficient `ic`.
pub fn gm_factor(ic: f64, lambda_c: f64) -> f64 {
    2.0 / (1.0 + ((1.0 + lambda_c * ic).powi(2) + 4.0 * ic).sqrt())
}

/// Which bias a fit describes. Voltages are magnitudes, source referred.
#[derive(Debug, Clone, PartialEq)]
pub struct Key {
    pub device: DeviceKind,
    pub corner: String,
    pub temp_c: f64,
    pub l_um: f64,
    pub w_um: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
}

impl Key {
    pub fn describe(&self) -> String {
        format!(
            "{} at {}, {} C, L = {} um, W = {} um, VDS = {} V, VSB = {} V",
            crate::char::device_name(self.device),
            self.corner,
            self.temp_c,
            self.l_um,
            self.w_um,
            self.vds_v,
            self.vsb_v
        )
    }
}

/// Largest and root-mean-square relative error of one fitted quantity against the table.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Error {
    pub max: f64,
    pub rms: f64,
    pub points: usize,
}

impl Error {
    fn of(pairs: impl Iterator<Item = (f64, f64)>) -> Error {
        let (mut max, mut sum, mut points) = (0.0f64, 0.0, 0usize);
        for (model, table) in pairs {
            let relative = (model - table).abs() / table.abs();
            max = max.max(relative);
            sum += relative * relative;
            points += 1;
        }
        Error { max, rms: if points > 0 { (sum / points as f64).sqrt() } else { 0.0 }, points }
    }
}

/// Range of inversion coefficient over which every fit is judged and may be used.
pub const IC_RANGE: (f64, f64) = (0.01, 30.0);

#[derive(Debug, Clone)]
pub struct Fit {
    pub key: Key,
    pub n: f64,
    /// Specific current of one square, 2 n mu Cox UT^2, in A
    pub i0_a: f64,
    pub lambda_c: f64,
    /// Gate capacitances per um of width against IC, overlap included
    pub cgg: Sigmoid,
    pub cgs: Sigmoid,
    pub cgd: Sigmoid,
    /// Output conductance over drain current, in 1/V
    pub gds_over_id: Sigmoid,
    /// Channel thermal noise over 4 k T gm
    pub gamma: Sigmoid,
    /// Input-referred flicker density times W L at 1 Hz, in V^2 um^2 / Hz
    pub flicker: Sigmoid,
    pub flicker_exponent: f64,
    /// Gate-source voltage against drain current per um, from the sweep itself
    pub vgs_curve: Vec<(f64, f64)>,
    pub gm_error: Error,
    pub cgg_error: Error,
    pub cgs_error: Error,
    pub cgd_error: Error,
    pub gds_error: Error,
    pub gamma_error: Error,
    pub flicker_error: Error,
}

impl Fit {
    pub fn ut(&self) -> f64 {
        thermal_voltage(self.key.temp_c)
    }

    /// IC of the device at drain current `id_a` with total width `w_um`.
    pub fn ic(&self, id_a: f64, w_um: f64) -> f64 {
        id_a * self.key.l_um / (self.i0_a * w_um)
    }

    pub fn gm_over_id(&self, ic: f64) -> f64 {
        gm_factor(ic, self.lambda_c) / (self.n * self.ut())
    }

    pub fn gm(&self, id_a: f64, w_um: f64) -> f64 {
        id_a * self.gm_over_id(self.ic(id_a, w_um))
    }

    pub fn cgg(&self, id_a: f64, w_um: f64) -> f64 {
        w_um * self.cgg.value(self.ic(id_a, w_um))
    }

    pub fn cgs(&self, id_a: f64, w_um: f64) -> f64 {
        w_um * self.cgs.value(self.ic(id_a, w_um))
    }

    pub fn cgd(&self, id_a: f64, w_um: f64) -> f64 {
        w_um * self.cgd.value(self.ic(id_a, w_um))
    }

    /// Gate-source voltage at `id_a` in a device of total width `w_um`, interpolated in log(ID).
    pub fn vgs(&self, id_a: f64, w_um: f64) -> Option<f64> {
        let target = (id_a / w_um).ln();
        self.vgs_curve.windows(2).find_map(|pair| {
            let ((i0, v0), (i1, v1)) = (pair[0], pair[1]);
            let (a, b) = (i0.ln(), i1.ln());
            (a <= target && target <= b && b > a).then(|| v0 + (v1 - v0) * (target - a) / (b - a))
        })
    }

    pub fn gds(&self, id_a: f64, w_um: f64) -> f64 {
        id_a * self.gds_over_id.value(self.ic(id_a, w_um))
    }

    /// Input-referred thermal voltage noise density in V^2/Hz.
    pub fn thermal_sv(&self, id_a: f64, w_um: f64) -> f64 {
        let temp_k = self.key.temp_c + 273.15;
        4.0 * BOLTZMANN * temp_k * self.gamma.value(self.ic(id_a, w_um)) / self.gm(id_a, w_um)
    }

    /// Input-referred flicker voltage noise density in V^2/Hz at `f`.
    pub fn flicker_sv(&self, id_a: f64, w_um: f64, f: f64) -> f64 {
        self.flicker.value(self.ic(id_a, w_um)) / (w_um * self.key.l_um * f.powf(self.flicker_exponent))
    }
}

/// One table row that a fit uses, per um of width.
#[derive(Debug, Clone, Copy)]
struct Sample {
    id: f64,
    gm: f64,
    cgg: f64,
    cgs: f64,
    cgd: f64,
    gds: f64,
    vgs: f64,
}

#[derive(Debug, Clone, Copy)]
struct NoiseSample {
    id: f64,
    gm: f64,
    gamma: f64,
    flicker_1hz: f64,
    exponent: f64,
}

/// Columns of one device's tables at one corner and temperature, grouped by L, W, VDS and VSB.
#[derive(Debug, Default)]
struct Sheet {
    dc: HashMap<(u64, u64, u64, u64), Vec<Sample>>,
    noise: HashMap<(u64, u64, u64), Vec<NoiseSample>>,
    l_points: Vec<f64>,
}

fn bits(value: f64) -> u64 {
    ((value * 1e4).round() as i64) as u64
}

/// Least drain current per um that a fit takes, so that leakage does not bend weak inversion.
const MIN_CURRENT_A_UM: f64 = 1e-10;

/// Fits on demand from the tables under one char folder, each made once.
pub struct Library {
    root: PathBuf,
    sheets: Mutex<HashMap<(DeviceKind, String, u64), Arc<Sheet>>>,
    fits: Mutex<HashMap<FitIndex, Arc<Fit>>>,
}

/// A fit's place in the cache: the key as asked for, with every number by its bits.
type FitIndex = (DeviceKind, String, [u64; 5]);

fn index_of(key: &Key) -> FitIndex {
    (key.device, key.corner.clone(), [key.temp_c, key.l_um, key.w_um, key.vds_v, key.vsb_v].map(f64::to_bits))
}

impl Library {
    pub fn open(root: &Path) -> Result<Library> {
        if !root.is_dir() {
            bail!("no char tables in {} (run `hoy char` first, or `make char`)", root.display());
        }
        Ok(Library { root: root.to_path_buf(), sheets: Mutex::new(HashMap::new()), fits: Mutex::new(HashMap::new()) })
    }

    pub fn root(&self) -> &Path {
        &self.root
    }

    /// L values of the tables, in um.
    pub fn l_points(&self, device: DeviceKind, corner: &str, temp_c: f64) -> Result<Vec<f64>> {
        Ok(self.sheet(device, corner, temp_c)?.l_points.clone())
    }

    /// The fit for `key`. A design L on a bin edge takes the table point just under it, which
    /// lies in the same bin; any other L must be a table point.
    pub fn fit(&self, key: &Key) -> Result<Arc<Fit>> {
        let index = index_of(key);
        if let Some(fit) = self.fits.lock().unwrap().get(&index) {
            return Ok(fit.clone());
        }
        let sheet = self.sheet(key.device, &key.corner, key.temp_c)?;
        let l_um = table_length(&sheet.l_points, key.l_um).ok_or_else(|| {
            anyhow!("{}: L = {} um is not a point of the char tables (they hold {:?})", key.describe(), key.l_um, sheet.l_points)
        })?;
        let table_key = Key { l_um, ..key.clone() };
        let fit = Arc::new(fit_sheet(&sheet, &table_key).with_context(|| format!("fit of {} from {}", table_key.describe(), self.root.display()))?);
        self.fits.lock().unwrap().insert(index, fit.clone());
        Ok(fit)
    }

    fn sheet(&self, device: DeviceKind, corner: &str, temp_c: f64) -> Result<Arc<Sheet>> {
        let index = (device, corner.to_string(), bits(temp_c));
        if let Some(sheet) = self.sheets.lock().unwrap().get(&index) {
            return Ok(sheet.clone());
        }
        let folder = self.root.join(crate::char::device_name(device));
        let name = point_name(corner, temp_c);
        let sheet = Arc::new(read_sheet(&folder.join(format!("{name}.csv")), &folder.join(format!("{name}_noise.csv")))?);
        self.sheets.lock().unwrap().insert(index, sheet.clone());
        Ok(sheet)
    }
}

/// Bin edges of the 5 V devices in L, in um.
const BIN_EDGES_UM: [f64; 6] = [0.6, 0.8, 1.0, 2.0, 4.0, 8.0];

fn table_length(points: &[f64], l_um: f64) -> Option<f64> {
    let close = |a: f64, b: f64| (a - b).abs() < 1e-6;
    if let Some(&l) = points.iter().find(|&&l| close(l, l_um)) {
        return Some(l);
    }
    if BIN_EDGES_UM.iter().any(|&edge| close(edge, l_um)) {
        return points.iter().copied().rfind(|&l| l < l_um && l_um - l < 0.02);
    }
    None
}

fn read_sheet(dc_path: &Path, noise_path: &Path) -> Result<Sheet> {
    let mut sheet = Sheet::default();
    let columns = ["l_um", "w_um", "vds_v", "vsb_v", "id_a_um", "gm_s_um", "cgg_f_um", "cgs_f_um", "gds_s_um", "cgd_f_um", "vgs_v"];
    read_csv(dc_path, &columns, |row| {
        let key = (bits(row[0]), bits(row[1]), bits(row[2]), bits(row[3]));
        sheet.dc.entry(key).or_default().push(Sample { id: row[4], gm: row[5], cgg: row[6], cgs: row[7], gds: row[8], cgd: row[9], vgs: row[10] });
        if !sheet.l_points.iter().any(|&l| l == row[0]) {
            sheet.l_points.push(row[0]);
        }
    })?;
    let columns = ["l_um", "w_um", "vds_v", "id_a_um", "gm_s_um", "gamma", "flicker_1hz_a2_hz_um", "flicker_exponent"];
    read_csv(noise_path, &columns, |row| {
        let key = (bits(row[0]), bits(row[1]), bits(row[2]));
        sheet.noise.entry(key).or_default().push(NoiseSample { id: row[3], gm: row[4], gamma: row[5], flicker_1hz: row[6], exponent: row[7] });
    })?;
    sheet.l_points.sort_by(f64::total_cmp);
    Ok(sheet)
}

fn read_csv(path: &Path, columns: &[&str], mut take: impl FnMut(&[f64])) -> Result<()> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("cannot read char table {}", path.display()))?;
    let header = reader.headers().with_context(|| format!("{}: no header line", path.display()))?.clone();
    let index: Vec<usize> = columns
        .iter()
        .map(|name| header.iter().position(|h| h == *name).ok_or_else(|| anyhow!("{}: no column {name}", path.display())))
        .collect::<Result<_>>()?;
    let mut values = vec![0.0; columns.len()];
    let mut rows = 0usize;
    for (line, record) in reader.records().enumerate() {
        let record = record.with_context(|| format!("{}: line {} is not a table row", path.display(), line + 2))?;
        for (slot, &column) in values.iter_mut().zip(&index) {
            let field = record.get(column).unwrap_or("");
            *slot = crate::spice::parse_number(field).with_context(|| format!("{}: line {}: column {}", path.display(), line + 2, &header[column]))?;
        }
        take(&values);
        rows += 1;
    }
    if rows == 0 {
        bail!("{}: the table has no rows", path.display());
    }
    Ok(())
}

fn fit_sheet(sheet: &Sheet, key: &Key) -> Result<Fit> {
    let dc = sheet
        .dc
        .get(&(bits(key.l_um), bits(key.w_um), bits(key.vds_v), bits(key.vsb_v)))
        .ok_or_else(|| anyhow!("the DC table has no sweep at this L, W, VDS and VSB"))?;
    let noise = sheet
        .noise
        .get(&(bits(key.l_um), bits(key.w_um), bits(key.vds_v)))
        .ok_or_else(|| anyhow!("the noise table has no points at this L, W and VDS"))?;
    let ut = thermal_voltage(key.temp_c);

    // Saturated, above leakage, and before gm falls past its peak (mobility and series resistance)
    let peak = dc.iter().map(|s| s.gm).fold(0.0, f64::max);
    let peak_at = dc.iter().position(|s| s.gm == peak).unwrap_or(dc.len());
    let points: Vec<Sample> = dc[..peak_at].iter().copied().filter(|s| s.id >= MIN_CURRENT_A_UM && s.gm > 0.0).collect();
    if points.len() < 8 {
        bail!("only {} usable DC points", points.len());
    }

    // A second pass over the design range only, so that deep strong inversion does not pull the fit
    let pairs = |points: &[Sample]| points.iter().map(|s| (s.id * key.l_um, s.gm / s.id)).collect::<Vec<_>>();
    let (_, first_i0, _) = solve::fit_gm(&pairs(&points), ut)?;
    let first: Vec<Sample> = points.iter().copied().filter(|s| (IC_RANGE.0..=IC_RANGE.1).contains(&(s.id * key.l_um / first_i0))).collect();
    if first.len() < 8 {
        bail!("only {} DC points between IC = {} and {}", first.len(), IC_RANGE.0, IC_RANGE.1);
    }
    let (n, i0_a, lambda_c) = solve::fit_gm(&pairs(&first), ut)?;
    let ic = |id: f64| id * key.l_um / i0_a;
    let inside: Vec<Sample> = points.iter().copied().filter(|s| (IC_RANGE.0..=IC_RANGE.1).contains(&ic(s.id))).collect();
    if inside.len() < 8 {
        bail!("only {} DC points between IC = {} and {}", inside.len(), IC_RANGE.0, IC_RANGE.1);
    }
    let gm_error = Error::of(inside.iter().map(|s| (gm_factor(ic(s.id), lambda_c) / (n * ut), s.gm / s.id)));

    let curve = |value: fn(&Sample) -> f64| -> Result<(Sigmoid, Error)> {
        let data: Vec<(f64, f64)> = inside.iter().map(|s| (ic(s.id), value(s))).collect();
        let fit = Sigmoid::fit(&data)?;
        Ok((fit, Error::of(data.iter().map(|&(x, y)| (fit.value(x), y)))))
    };
    let (cgg, cgg_error) = curve(|s| s.cgg)?;
    let (cgs, cgs_error) = curve(|s| s.cgs)?;
    let (cgd, cgd_error) = curve(|s| s.cgd)?;
    let (gds_over_id, gds_error) = curve(|s| s.gds / s.id)?;

    let quiet: Vec<NoiseSample> = noise.iter().copied().filter(|s| (IC_RANGE.0..=IC_RANGE.1).contains(&ic(s.id))).collect();
    if quiet.len() < 4 {
        bail!("only {} noise points between IC = {} and {}", quiet.len(), IC_RANGE.0, IC_RANGE.1);
    }
    let gamma_data: Vec<(f64, f64)> = quiet.iter().map(|s| (ic(s.id), s.gamma)).collect();
    let gamma = Sigmoid::fit(&gamma_data)?;
    let gamma_error = Error::of(gamma_data.iter().map(|&(x, y)| (gamma.value(x), y)));
    let flicker_data: Vec<(f64, f64)> = quiet.iter().map(|s| (ic(s.id), s.flicker_1hz / (s.gm * s.gm) * key.l_um)).collect();
    let flicker = Sigmoid::fit(&flicker_data)?;
    let flicker_error = Error::of(flicker_data.iter().map(|&(x, y)| (flicker.value(x), y)));
    let flicker_exponent = quiet[0].exponent;
    let mut vgs_curve: Vec<(f64, f64)> = dc.iter().filter(|s| s.id > 0.0).map(|s| (s.id, s.vgs)).collect();
    vgs_curve.dedup_by(|b, a| b.0 <= a.0);

    Ok(Fit {
        key: key.clone(),
        n,
        i0_a,
        lambda_c,
        cgg,
        cgs,
        cgd,
        gds_over_id,
        gamma,
        flicker,
        flicker_exponent,
        vgs_curve,
        gm_error,
        cgg_error,
        cgs_error,
        cgd_error,
        gds_error,
        gamma_error,
        flicker_error,
    })
}
