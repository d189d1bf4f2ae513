//! tia_noise, tia_offset, tia_psrr and tia_step on ideal stand-ins of the read-out whose figures follow by hand.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use hoyampsizer::spice::Models;
use hoyampsizer::bench::{self, Point};

const BOLTZMANN: f64 = 1.380649e-23;

fn typical() -> Point {
    Point { corner: "tt".to_string(), rescap: "nom".to_string(), temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12, ib_a: 10e-6, ib2_a: 10e-6 }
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

// supply rejection

#[test]
fn tia_psrr_reads_vref_through_the_fixed_far_node() {
    // VREF moves by 1 % of VDD and reaches OUT through 1 + Rf/Rqpc and Cpar across Rf
    let point = typical();
    let (rf, rqpc): (f64, f64) = (100e3, 25e3);
    let values = run("tia_psrr", "supply_vref.spice");
    for (figure, frequency) in [("psrr_10k_db", 10e3), ("psrr_db", 100e3), ("psrr_1meg_db", 1e6), ("psrr_10meg_db", 10e6)] {
        let gain: f64 = 0.01 * (1.0 + rf / rqpc).hypot(2.0 * PI * frequency * point.cpar_f * rf);
        let expected = -20.0 * gain.log10();
        let read = values[&format!("tia_psrr.{figure}")];
        eprintln!("{figure} {read:.4} dB against {expected:.4} dB");
        assert!((read - expected).abs() < 0.01, "{figure}: {values:?}, expected {expected:.3} dB");
    }

    // a far node on VREF would read about 14 dB better
    assert!(values["tia_psrr.psrr_db"] < 27.0, "{values:?}");
}

// supply step

#[test]
fn tia_step_reads_the_shift_either_way_and_a_kick_over_it() {
    // 0.6 V of step through 1 % and -0.4 % of VDD on VREF, times 1 + Rf/Rqpc
    for (cell, deviation) in [("step_rising.spice", 30e-3), ("step_falling.spice", 12e-3)] {
        let values = run("tia_step", cell);
        let read = values["tia_step.out_dev_v"];
        assert!((read - deviation).abs() < 20e-6, "{cell}: {values:?}, expected {deviation:e}");
        assert!((values["tia_step.out_shift_v"].abs() - deviation).abs() < 20e-6, "{cell}: {values:?}");
    }

    // A 1 us high-pass on VREF peaks as the ramp ends and leaves no shift. Cpar's current
    // through Rf adds Rf Cpar times VREF's slope there.
    let point = typical();
    let (slope, tau, share) = (0.6e6, 1e-6, 0.02);
    let high = slope * tau * (1.0 - (-1.0f64).exp());
    let rising = slope * (-1.0f64).exp();
    let kick = share * (5.0 * high + 100e3 * point.cpar_f * rising);
    let values = run("tia_step", "step_kick.spice");
    let read = values["tia_step.out_dev_v"];
    eprintln!("out_dev_v {read:e} against {kick:e}");
    assert!((read / kick - 1.0).abs() < 0.01, "{values:?}, expected {kick:e}");
    assert!(values["tia_step.out_shift_v"].abs() < 1e-4, "{values:?}");
}

#[test]
fn tia_step_voids_a_run_that_has_not_settled() {
    let cells = tempfile::tempdir().unwrap();
    std::fs::copy("tests/cases/tia_benches/step_unsettled.spice", cells.path().join("tia.spice")).unwrap();
    let runs = tempfile::tempdir().unwrap();
    let models = Models::from_env().unwrap();
    let result = bench::simulate_cells(&models, Path::new("benches"), cells.path(), &["tia.spice"], runs.path(), 1, &typical(), &["tia_step"]);
    let error = format!("{:#}", result.expect_err("a 100 us filter must void the run"));
    assert!(error.contains("has not settled"), "{error}");
}

// loop with the QPC pinched off

/// The read-out's schematic netlists, written from the committed design.
fn design_cells(folder: &Path) {
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    let mut text = String::new();
    for cell in ["ota", "bias", "tia"] {
        text.push_str(&hoyampsizer::design::netlist::write(&design, cell).unwrap());
    }
    std::fs::write(folder.join("tia.spice"), text).unwrap();
}

#[test]
fn tia_loop_open_reads_tia_loop_with_the_qpc_resistor_made_very_large() {
    let cells = tempfile::tempdir().unwrap();
    design_cells(cells.path());

    // tia_loop beside a copy of the source model whose 25 kOhm is 1 TOhm
    let benches = tempfile::tempdir().unwrap();
    for deck in ["tia_loop.sp", "tia_loop_open.sp"] {
        std::fs::copy(Path::new("benches").join(deck), benches.path().join(deck)).unwrap();
    }
    let source = std::fs::read_to_string("benches/qpc_source.inc").unwrap();
    assert!(source.contains("Rqpc IN FAR 25k noisy=0"), "the source model's QPC line has moved: {source}");
    std::fs::write(benches.path().join("qpc_source.inc"), source.replace("Rqpc IN FAR 25k", "Rqpc IN FAR 1e12")).unwrap();

    let runs = tempfile::tempdir().unwrap();
    let models = Models::from_env().unwrap();
    let values = bench::simulate_cells(&models, benches.path(), cells.path(), &["tia.spice"], runs.path(), 2, &typical(), &["tia_loop", "tia_loop_open"]).unwrap();
    let (large, open) = (values["tia_loop.pm_deg"], values["tia_loop_open.pm_deg"]);
    eprintln!("tia_loop with 1 TOhm {large:.3} degrees, tia_loop_open {open:.3} degrees");
    assert!((large - open).abs() < 0.1, "{values:?}");

    // and the 25 kOhm of the bench itself reads a margin of its own
    let biased = bench::simulate_cells(&models, Path::new("benches"), cells.path(), &["tia.spice"], runs.path(), 1, &typical(), &["tia_loop"]).unwrap()["tia_loop.pm_deg"];
    assert!(biased - open > 1.0, "the QPC's 25 kOhm should buy margin: {biased:.3} against {open:.3} degrees open");
}
