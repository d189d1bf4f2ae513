//! ngspice's input noise for one variant of the read-out, from the predict_noise bench at the typical point.

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use hoyampsizer::design::{self, Design};
use hoyampsizer::size::sizer::At;
use hoyampsizer::size::spec;
use hoyampsizer::spice::Models;
use hoyampsizer::bench;

const USAGE: &str = "usage: noise_spice DESIGN NETLISTS RUN_ROOT L_UM FINGERS";

/// Fingers of the pair's dummy, whatever the pair's own count.
const DUMMY_FINGERS: u32 = 4;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(line) => {
            println!("{line}");
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("noise_spice: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn repository(file: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(file)
}

/// The CSV line l_um,fingers,spice_a,seconds for one variant.
fn run(args: &[String]) -> Result<String> {
    let [design_file, netlists, run_root, l_text, fingers_text] = args else { bail!("{USAGE}") };
    let l_um: f64 = l_text.parse().map_err(|_| anyhow!("L of '{l_text}' um is not a number"))?;
    let fingers: u32 = fingers_text.parse().map_err(|_| anyhow!("'{fingers_text}' is not a finger count"))?;

    let spec = spec::load(&repository("specs/qpc_readout.toml"))?;
    let design = design::load(Path::new(design_file))?;
    check_pair(&design, l_um, fingers)?;

    let at = At::typical();
    let point = bench::Point { corner: at.process, rescap: at.rescap, temp_c: at.temp_c, vdd_v: at.vdd_v, cpar_f: spec.cpar_f, ib_a: spec.ib_a, ib2_a: spec.ib_a };
    let models = Models::from_env()?;
    let started = Instant::now();
    let figures = bench::simulate(&models, &repository("benches"), Path::new(netlists), Path::new(run_root), 1, &point, &["predict_noise"])?;
    let seconds = started.elapsed().as_secs_f64();
    let noise_a = figures.get("predict_noise.in_rms_a").context("predict_noise printed no in_rms_a")?;
    Ok(format!("{l_text},{fingers},{noise_a:.6e},{seconds:.4}"))
}

/// M1 and M2 must have the point's L and finger count, and MDP their W and L with its own four fingers.
fn check_pair(design: &Design, l_um: f64, fingers: u32) -> Result<()> {
    let source = design.source.display();
    let ota = design.cell("ota").ok_or_else(|| anyhow!("{source}: no cell ota"))?;
    let mos = |name: &str| ota.mos(name).ok_or_else(|| anyhow!("{source}: cell ota has no transistor {name}"));
    let l_nm = (l_um * 1e3).round() as i64;
    let (m1, m2, dummy) = (mos("M1")?, mos("M2")?, mos("MDP")?);
    for m in [m1, m2] {
        if m.l != l_nm || m.fingers != fingers {
            bail!("{source}: {} is L = {} um with {} fingers, not L = {l_um} um with {fingers}", m.name, design::um(m.l), m.fingers);
        }
    }
    if m2.w != m1.w {
        bail!("{source}: M1 and M2 differ in W");
    }
    if dummy.w != m1.w || dummy.l != m1.l || dummy.fingers != DUMMY_FINGERS {
        bail!("{source}: MDP must be {} x {} um with {DUMMY_FINGERS} fingers, like the pair", design::um(m1.w), design::um(m1.l));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// designs/tia.toml with the pair and its dummy at `l`, and M1 and M2 at `fingers`.
    fn variant(l: &str, fingers: u32, dummy: u32) -> Design {
        let text = std::fs::read_to_string(repository("designs/tia.toml")).unwrap();
        let mut out = String::new();
        let mut name = String::new();
        for line in text.lines() {
            if let Some(value) = line.strip_prefix("name = ") {
                name = value.trim_matches('"').to_string();
            }
            let line = match (name.as_str(), line.split(" = ").next()) {
                ("M1" | "M2" | "MDP", Some("l")) => format!("l = {l}"),
                ("M1" | "M2", Some("fingers")) => format!("fingers = {fingers}"),
                ("MDP", Some("fingers")) => format!("fingers = {dummy}"),
                _ => line.to_string(),
            };
            out.push_str(&line);
            out.push('\n');
        }
        design::parse(Path::new("variant.toml"), &out).unwrap()
    }

    #[test]
    fn the_point_passes() {
        check_pair(&variant("0.7", 36, 4), 0.7, 36).unwrap();
        check_pair(&variant("4", 96, 4), 4.0, 96).unwrap();
    }

    #[test]
    fn one_grid_step_off_fails() {
        assert!(check_pair(&variant("0.705", 36, 4), 0.7, 36).is_err());
        assert!(check_pair(&variant("0.695", 36, 4), 0.7, 36).is_err());
        assert!(check_pair(&variant("0.7", 36, 4), 0.7, 37).is_err());
        assert!(check_pair(&variant("0.7", 36, 4), 0.7, 35).is_err());
    }

    #[test]
    fn dummy_with_other_fingers_fails() {
        let error = format!("{:#}", check_pair(&variant("0.7", 36, 5), 0.7, 36).unwrap_err());
        assert!(error.contains("MDP must be 10 x 0.7 um with 4 fingers"), "{error}");
    }

    #[test]
    fn garbled_arguments_fail() {
        let args = |l: &str, f: &str| ["d.toml", "net", "run", l, f].map(String::from).to_vec();
        assert!(format!("{:#}", run(&args("0.7x", "36")).unwrap_err()).contains("is not a number"));
        assert!(format!("{:#}", run(&args("0.7", "-36")).unwrap_err()).contains("is not a finger count"));
        assert!(format!("{:#}", run(&args("0.7", "36")[..4]).unwrap_err()).contains("usage"));
        assert!(format!("{:#}", run(&args("0.7", "36")).unwrap_err()).contains("cannot read the design file"));
    }
}
