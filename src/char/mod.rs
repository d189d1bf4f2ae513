//! `hoy char`: gm/ID, capacitance and noise tables of the MOS devices, and the spreads of the
//! passives, over corners and temperatures.

pub mod mos;
pub mod passive;
pub mod table;

use std::path::PathBuf;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::pdk::{DeviceKind, CORNERS, DEVICE_NAMES};
use crate::spice::pool::Pool;
use crate::spice::{check_writable, Models};

/// Temperatures that char accepts, in C.
pub const TEMP_RANGE: (f64, f64) = (-40.0, 125.0);

/// What one `hoy char` call characterises and where it puts it.
#[derive(Debug, Clone)]
pub struct Request {
    pub devices: Vec<DeviceKind>,
    pub corners: Vec<&'static str>,
    pub temps: Vec<f64>,
    pub out: PathBuf,
    pub run_root: PathBuf,
    pub jobs: usize,
    pub plan: mos::Plan,
}

pub fn parse_devices(text: &str) -> Result<Vec<DeviceKind>> {
    parse_list("--dev", "", text, |name| {
        DeviceKind::from_name(name).ok_or_else(|| anyhow!("unknown device {name} (hoy char knows {})", DEVICE_NAMES.join(", ")))
    })
}

pub fn parse_corners(text: &str) -> Result<Vec<&'static str>> {
    parse_list("--corners", "", text, |name| {
        CORNERS
            .iter()
            .copied()
            .find(|c| *c == name)
            .ok_or_else(|| anyhow!("unknown corner {name} (the kit's corners are {})", CORNERS.join(", ")))
    })
}

pub fn parse_temps(text: &str) -> Result<Vec<f64>> {
    parse_list("--temps", " C", text, |item| {
        let temp = parse_finite(item, "a temperature in C")?;
        if temp < TEMP_RANGE.0 || temp > TEMP_RANGE.1 {
            bail!("{temp} C is outside {} C to {} C", TEMP_RANGE.0, TEMP_RANGE.1);
        }
        Ok(temp)
    })
}

/// Finger widths in um, on the kit's grid and within the 5 V devices' bins.
pub fn parse_widths(text: &str) -> Result<Vec<f64>> {
    let w_min = crate::pdk::mos_limits(DeviceKind::Nfet5).w_min as f64 / 1e3;
    parse_list("--widths", " um", text, |item| {
        let width = parse_finite(item, "a width in um")?;
        if width < w_min || width > WIDTH_MAX_UM {
            bail!("{width} um is outside {w_min} um to {WIDTH_MAX_UM} um");
        }
        let nm = width * 1e3;
        if (nm - nm.round()).abs() > 1e-6 || nm.round() as i64 % crate::pdk::GRID_NM != 0 {
            bail!("{width} um is off the {} nm grid", crate::pdk::GRID_NM);
        }
        Ok(width)
    })
}

/// Widest finger that char takes; one finger of the kit's widest bin starts at 20 um.
pub const WIDTH_MAX_UM: f64 = 100.0;

/// A comma-separated option: every item parsed, none twice, at least one.
fn parse_list<T: PartialEq>(option: &str, unit: &str, text: &str, parse: impl Fn(&str) -> Result<T>) -> Result<Vec<T>> {
    let mut values = Vec::new();
    for item in text.split(',').map(str::trim).filter(|item| !item.is_empty()) {
        let value = parse(item).with_context(|| option.to_string())?;
        if values.contains(&value) {
            bail!("{option}: {item}{unit} is listed twice");
        }
        values.push(value);
    }
    if values.is_empty() {
        bail!("{option}: nothing given");
    }
    Ok(values)
}

fn parse_finite(item: &str, what: &str) -> Result<f64> {
    item.parse().ok().filter(|v: &f64| v.is_finite()).ok_or_else(|| anyhow!("cannot read '{item}' as {what}"))
}

/// Folder-safe name of a corner and temperature, as in `ss_-40c`.
pub fn point_name(corner: &str, temp_c: f64) -> String {
    format!("{corner}_{temp_c}c")
}

/// Runs every deck, then writes every table. Nothing is written under `out` unless all runs passed.
pub fn run(request: &Request, models: &Models, progress: bool) -> Result<Vec<PathBuf>> {
    let plan = &request.plan;
    plan.check()?;
    check_writable(&request.out, "output folder")?;
    check_writable(&request.run_root, "run folder")?;
    let started = Instant::now();
    let mut pool = Pool::new(&request.run_root, "char", request.jobs);
    if !progress {
        pool = pool.quiet();
    }

    let mos_devices: Vec<DeviceKind> = request.devices.iter().copied().filter(|d| mos::is_mos(*d)).collect();
    let passives: Vec<DeviceKind> = request.devices.iter().copied().filter(|d| !mos::is_mos(*d)).collect();

    let mos_jobs = mos::jobs(&mos_devices, &request.corners, &request.temps, plan);
    let mos_results = pool.run(&mos_jobs, mos::Job::describe, |folder, job| mos::characterise(models, folder, job, plan))?;

    let passive_jobs = passive::jobs(&passives, &request.corners, &request.temps);
    let passive_results = pool.run(&passive_jobs, passive::Job::describe, |folder, job| passive::characterise(models, folder, job))?;

    let mut written = Vec::new();
    for device in &mos_devices {
        let folder = request.out.join(device_name(*device));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
        written.extend(mos::write_tables(&folder, *device, &mos_jobs, &mos_results, plan, pool.workers())?);
    }
    for device in &passives {
        std::fs::create_dir_all(&request.out).with_context(|| format!("cannot make {}", request.out.display()))?;
        let path = request.out.join(format!("{}.csv", device_name(*device)));
        passive::write_table(&path, *device, &request.temps, &passive_jobs, &passive_results)?;
        written.push(path);
    }

    if progress {
        eprintln!(
            "hoy char: {} MOS jobs (a DC sweep and a noise run each) and {} passive runs on {} workers in {:.1} s",
            mos_jobs.len(),
            passive_jobs.len(),
            pool.workers(),
            started.elapsed().as_secs_f64()
        );
    }
    Ok(written)
}

pub fn device_name(kind: DeviceKind) -> &'static str {
    let model = kind.model();
    model.strip_prefix("sky130_fd_pr__").unwrap_or(model)
}
