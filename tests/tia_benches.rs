//! tia_noise and tia_offset on ideal stand-ins of the read-out whose figures follow by hand.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use hoyampsizer::spice::Models;
use hoyampsizer::verify::bench::{self, Point};

const BOLTZMANN: f64 = 1.380649e-23;

fn typical() -> Point {
    Point { corner: "tt".to_string(), temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12, ib_a: 10e-6, ib2_a: 10e-6 }
}

fn run(bench: &str, cell: &str) -> BTreeMap<String, f64> {
    let cells = tempfile::tempdir().unwrap();
    std::fs::copy(Path::new("tests/cases/tia_benches").join(cell), cells.path().join("tia.spice")).unwrap();
    let runs = tempfile::tempdir().unwrap();
    let models = Models::from_env().unwrap();
    bench::simulate_cells(&models, Path::new("benches"), cells.path(), &["tia.spice"], runs.path(), 1, &typical(), &[bench]).unwrap()
}

// noise

#[test]
fn tia_noise_integrates_exactly_the_band() {
    let point = typical();
    let four_kt = 4.0 * BOLTZMANN * (point.temp_c + 273.15);
    let (rf, rn, rqpc, cpar) = (100e3, 1e3, 25e3, point.cpar_f);

    // Rf's own current, and Rn's voltage across Rf, Rqpc and Cpar in parallel
    let (f1, f2) = (200e3, 10e6);
    let en_sq = four_kt * rn;
    let conductance = 1.0 / rf + 1.0 / rqpc;
    let in_sq = four_kt / rf * (f2 - f1)
        + en_sq * (conductance.powi(2) * (f2 - f1) + (2.0 * PI * cpar).powi(2) * (f2.powi(3) - f1.powi(3)) / 3.0);
    let in_rms = in_sq.sqrt();

    // IN follows Rn's noise up to 10 GHz
    let vin_rms = (en_sq * (10e9 - 1e3)).sqrt();

    let values = run("tia_noise", "noise.spice");
    let (in_bench, vin_bench) = (values["tia_noise.in_rms_a"], values["tia_noise.vin_rms_v"]);
    eprintln!("in_rms_a {in_bench:e} against {in_rms:e}, vin_rms_v {vin_bench:e} against {vin_rms:e}");
    assert!((in_bench / in_rms - 1.0).abs() < 1e-3, "{values:?}, expected in_rms_a {in_rms:e}");
    assert!((vin_bench / vin_rms - 1.0).abs() < 1e-3, "{values:?}, expected vin_rms_v {vin_rms:e}");
}

// offset

#[test]
fn tia_offset_reads_in_minus_vref_in_both_signs() {
    for (cell, offset) in [("offset_high.spice", 1e-3), ("offset_low.spice", -0.4e-3)] {
        let values = run("tia_offset", cell);
        let read = values["tia_offset.vin_vref_v"];
        assert!((read - offset).abs() < 1e-7, "{cell}: {values:?}, expected {offset:e}");
    }
}
