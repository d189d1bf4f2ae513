use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use hoyampsizer::spice::Models;
use hoyampsizer::bench::{self, Point};
use hoyampsizer::size::predict::Prediction;
use hoyampsizer::verify;

const BENCHES: [&str; 6] = ["predict_op", "predict_ota", "predict_ac", "predict_loop", "predict_loop_open", "predict_noise"];

fn models() -> Models {
    Models::from_env().unwrap()
}

fn typical() -> Point {
    Point { corner: "tt".to_string(), rescap: "nom".to_string(), temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12, ib_a: 10e-6, ib2_a: 10e-6 }
}

/// The stand-in cells of `tests/cases/ideal_loop` under the names the benches instantiate.
fn ideal_cells(folder: &Path, ota: &str) {
    let cases = Path::new("tests/cases/ideal_loop");
    std::fs::copy(cases.join(ota), folder.join("ota.spice")).unwrap();
    std::fs::copy(cases.join("feedback.spice"), folder.join("feedback.spice")).unwrap();
}

fn run_case(name: &str) -> anyhow::Result<BTreeMap<String, f64>> {
    let cells = tempfile::tempdir().unwrap();
    ideal_cells(cells.path(), "two_pole.spice");
    let runs = tempfile::tempdir().unwrap();
    bench::simulate(&models(), Path::new("tests/cases/verify"), cells.path(), runs.path(), 1, &typical(), &[name])
}

fn error_of(name: &str) -> String {
    format!("{:#}", run_case(name).expect_err(name))
}

// runner

#[test]
fn figures_are_keyed_by_bench() {
    let values = run_case("good").unwrap();
    assert_eq!(values.keys().collect::<Vec<_>>(), ["good.vin_v", "good.vqpc_v"]);
    assert!((values["good.vin_v"] - 1.5).abs() < 1e-3, "{values:?}");
    assert!((values["good.vqpc_v"] - 180e-6).abs() < 1e-6, "{values:?}");
}

#[test]
fn a_missing_bench_names_its_deck() {
    let text = error_of("no_such_bench");
    assert!(text.contains("tests/cases/verify/no_such_bench.sp"), "{text}");
}

#[test]
fn a_deck_that_fails_names_deck_and_log() {
    let text = error_of("broken");
    assert!(text.contains("broken.sp") && text.contains("broken.log"), "{text}");
}

#[test]
fn a_figure_that_is_not_a_number_fails() {
    for (name, shown) in [("nan_figure", "vin_v = nan"), ("garbled_figure", "vin_v = 1.5e+0x")] {
        let text = error_of(name);
        assert!(text.contains(shown) && text.contains(&format!("{name}.log")), "{text}");
    }
}

#[test]
fn a_bench_that_prints_nothing_fails() {
    let text = error_of("silent");
    assert!(text.contains("printed no figure") && text.contains("silent.log"), "{text}");
}

#[test]
fn a_measure_that_finds_nothing_fails() {
    let text = error_of("failed_measure");
    assert!(text.contains("never_hz") && text.contains("failed_measure.log"), "{text}");
}

#[test]
fn a_vector_that_was_never_made_fails_though_another_printed() {
    let text = error_of("missing_vector");
    assert!(text.contains("vout_v") && text.contains("missing_vector.log"), "{text}");
}

#[test]
fn a_deck_may_not_set_the_point() {
    for (name, what) in [("own_cpar", "defines cpar"), ("own_temp", "own temperature")] {
        let text = error_of(name);
        assert!(text.contains(what) && text.contains(&format!("{name}.sp")), "{text}");
    }
}

#[test]
fn a_lost_include_names_deck_and_file() {
    let text = error_of("lost_include");
    assert!(text.contains("lost_include.sp") && text.contains("nowhere.inc"), "{text}");
}

#[test]
fn a_missing_netlist_is_named() {
    for (kept, lost) in [("ota.spice", "feedback.spice"), ("feedback.spice", "ota.spice")] {
        let cells = tempfile::tempdir().unwrap();
        ideal_cells(cells.path(), "two_pole.spice");
        std::fs::remove_file(cells.path().join(lost)).unwrap();
        assert!(cells.path().join(kept).is_file());
        let runs = tempfile::tempdir().unwrap();
        let error = bench::simulate(&models(), Path::new("tests/cases/verify"), cells.path(), runs.path(), 1, &typical(), &["good"]).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains(&cells.path().join(lost).display().to_string()) && text.contains("good"), "{text}");
    }
}

#[test]
fn an_unknown_corner_fails_before_any_run() {
    let cells = tempfile::tempdir().unwrap();
    ideal_cells(cells.path(), "two_pole.spice");
    let runs = tempfile::tempdir().unwrap();
    let point = Point { corner: "nokit".to_string(), ..typical() };
    let error = bench::simulate(&models(), Path::new("tests/cases/verify"), cells.path(), runs.path(), 1, &point, &["good"]).unwrap_err();
    assert!(error.to_string().contains("nokit"), "{error}");
    assert_eq!(std::fs::read_dir(runs.path()).unwrap().count(), 0);
}

#[test]
fn a_point_must_be_finite_with_a_positive_supply() {
    let cells = tempfile::tempdir().unwrap();
    ideal_cells(cells.path(), "two_pole.spice");
    let at = |point: Point| {
        let runs = tempfile::tempdir().unwrap();
        bench::simulate(&models(), Path::new("tests/cases/verify"), cells.path(), runs.path(), 1, &point, &["good"])
    };
    assert!(at(Point { cpar_f: 0.0, ..typical() }).is_ok());
    assert!(at(Point { cpar_f: -1e-15, ..typical() }).is_err());
    assert!(at(Point { vdd_v: 0.0, ..typical() }).is_err());
    assert!(at(Point { ib2_a: 0.0, ..typical() }).is_err());
    assert!(at(Point { ib_a: f64::NAN, ..typical() }).is_err());
    assert!(at(Point { temp_c: f64::NAN, ..typical() }).is_err());
    assert!(at(Point { vdd_v: f64::INFINITY, ..typical() }).is_err());
}

// loop probe on ideal loops

#[derive(Clone, Copy)]
struct Complex(f64, f64);

impl Complex {
    fn mul(self, other: Complex) -> Complex {
        Complex(self.0 * other.0 - self.1 * other.1, self.0 * other.1 + self.1 * other.0)
    }

    fn div(self, other: Complex) -> Complex {
        let norm = other.0 * other.0 + other.1 * other.1;
        Complex((self.0 * other.0 + self.1 * other.1) / norm, (self.1 * other.0 - self.0 * other.1) / norm)
    }

    fn add(self, other: Complex) -> Complex {
        Complex(self.0 + other.0, self.1 + other.1)
    }

    fn inverse(self) -> Complex {
        Complex(1.0, 0.0).div(self)
    }

    fn magnitude(self) -> f64 {
        self.0.hypot(self.1)
    }

    fn angle(self) -> f64 {
        self.1.atan2(self.0)
    }
}

/// An ideal amplifier with real poles and an output resistance, in the read-out's feedback
/// network and load, as the stand-in cells and the source model build it.
struct IdealLoop {
    gain: f64,
    poles: Vec<f64>,
    rout: f64,
}

impl IdealLoop {
    /// Loop gain and its unwrapped phase in degrees.
    fn at(&self, f: f64) -> (f64, f64) {
        let (rf, cf, rqpc, cpar, cload) = (100e3, 0.15e-12, 25e3, 2.5e-12, 1e-12);
        let w = 2.0 * PI * f;
        let magnitude_a = self.gain / self.poles.iter().map(|p| (1.0 + (f / p).powi(2)).sqrt()).product::<f64>();
        let phase_a: f64 = -self.poles.iter().map(|p| (f / p).atan()).sum::<f64>();

        // beta from OUT to IN, and the divider of the output resistance into its load
        let feedback = Complex(1.0 / rf, w * cf);
        let input = Complex(1.0 / rqpc, w * cpar);
        let beta = feedback.div(feedback.add(input));
        let network = feedback.inverse().add(input.inverse());
        let load = network.inverse().add(Complex(0.0, w * cload)).inverse();
        let divider = load.div(load.add(Complex(self.rout, 0.0)));

        let rest = beta.mul(divider);
        (magnitude_a * rest.magnitude(), (phase_a + beta.angle() + divider.angle()).to_degrees())
    }

    /// Crossover frequency and phase margin.
    fn margin(&self) -> (f64, f64) {
        let (mut low, mut high) = (1e3_f64, 1e10_f64);
        for _ in 0..200 {
            let middle = (low * high).sqrt();
            if self.at(middle).0 > 1.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low, 180.0 + self.at(low).1)
    }
}

fn probe(ota: &str) -> BTreeMap<String, f64> {
    let cells = tempfile::tempdir().unwrap();
    ideal_cells(cells.path(), ota);
    let runs = tempfile::tempdir().unwrap();
    bench::simulate(&models(), Path::new("benches"), cells.path(), runs.path(), 1, &typical(), &["predict_loop"]).unwrap()
}

#[test]
fn loop_probe_reads_a_two_pole_margin() {
    let (fc, pm) = IdealLoop { gain: 1e5, poles: vec![1e3, 30e6], rout: 5e3 }.margin();
    let values = probe("two_pole.spice");
    eprintln!("two poles: pm_deg {} against {pm}, fc_hz {} against {fc}", values["predict_loop.pm_deg"], values["predict_loop.fc_hz"]);
    assert!((values["predict_loop.pm_deg"] - pm).abs() < 0.5, "{values:?}, expected {pm}");
    assert!((values["predict_loop.fc_hz"] / fc - 1.0).abs() < 0.01, "{values:?}, expected {fc}");
}

#[test]
fn tia_loop_reads_a_loop_past_minus_180_as_negative() {
    // the same three-pole stand-in, wrapped as the read-out cell for the signoff bench
    let (fc, pm) = IdealLoop { gain: 1e5, poles: vec![1e3, 5e6, 10e6], rout: 0.0 }.margin();
    let cells = tempfile::tempdir().unwrap();
    ideal_cells(cells.path(), "three_pole.spice");
    let wrapper = std::fs::read_to_string("tests/cases/ideal_loop/tia_wrapper.spice").unwrap();
    let mut ota = std::fs::read_to_string(cells.path().join("ota.spice")).unwrap();
    ota.push_str(&wrapper);
    std::fs::write(cells.path().join("ota.spice"), ota).unwrap();
    let runs = tempfile::tempdir().unwrap();
    let values = bench::simulate(&models(), Path::new("benches"), cells.path(), runs.path(), 1, &typical(), &["tia_loop"]).unwrap();
    assert!((values["tia_loop.pm_deg"] - pm).abs() < 0.5, "{values:?}, expected {pm}");
    assert!((values["tia_loop.fc_hz"] / fc - 1.0).abs() < 0.01, "{values:?}, expected {fc}");
}

#[test]
fn loop_probe_reads_a_loop_past_minus_180_as_negative() {
    let (fc, pm) = IdealLoop { gain: 1e5, poles: vec![1e3, 5e6, 10e6], rout: 0.0 }.margin();
    assert!(pm < -10.0, "the case must cross over past -180 degrees: {pm}");
    let values = probe("three_pole.spice");
    eprintln!("three poles: pm_deg {} against {pm}, fc_hz {} against {fc}", values["predict_loop.pm_deg"], values["predict_loop.fc_hz"]);
    assert!((values["predict_loop.pm_deg"] - pm).abs() < 0.5, "{values:?}, expected {pm}");
    assert!((values["predict_loop.fc_hz"] / fc - 1.0).abs() < 0.01, "{values:?}, expected {fc}");
}

// the read-out on the netlists of hoy gen

fn within(values: &BTreeMap<String, f64>, name: &str, low: f64, high: f64) {
    let value = *values.get(name).unwrap_or_else(|| panic!("no figure {name}"));
    assert!(value > low && value < high, "{name} = {value}, expected between {low} and {high}");
}

#[test]
fn every_bench_runs_on_the_generated_netlists() {
    let cells = tempfile::tempdir().unwrap();
    let status = Command::new(env!("CARGO_BIN_EXE_hoy")).args(["gen", "tia", "--out"]).arg(cells.path()).status().unwrap();
    assert!(status.success(), "hoy gen: {status}");
    let runs = tempfile::tempdir().unwrap();
    let started = Instant::now();
    let values = bench::simulate(&models(), Path::new("benches"), cells.path(), runs.path(), BENCHES.len(), &typical(), &BENCHES).unwrap();
    eprintln!("{} benches in {:.2} s", BENCHES.len(), started.elapsed().as_secs_f64());
    for (name, value) in &values {
        eprintln!("{name} = {value:e}");
    }

    // figures of every bench
    for bench in BENCHES {
        assert!(values.keys().any(|key| key.starts_with(&format!("{bench}."))), "{bench} printed nothing");
    }
    let run_folders: Vec<PathBuf> = std::fs::read_dir(runs.path()).unwrap().map(|entry| entry.unwrap().path()).collect();
    assert_eq!(run_folders.len(), BENCHES.len(), "{run_folders:?}");

    // operating point: whole-device figures, from the mirror ratios of a 10 uA IB
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    let ota = design.cell("ota").unwrap();
    let ratio = |name: &str, reference: &str| ota.mos(name).unwrap().fingers as f64 / ota.mos(reference).unwrap().fingers as f64;
    let (tail, second) = (10e-6 * ratio("M5", "MB"), 10e-6 * ratio("M7", "MB2"));
    let id1 = values["predict_op.id1_a"];
    within(&values, "predict_op.id5_a", 0.95 * tail, 1.05 * tail);
    within(&values, "predict_op.id7_a", 0.95 * second, 1.05 * second);
    assert!((values["predict_op.id5_a"] / id1 - 2.0).abs() < 0.02, "{values:?}");
    assert!((values["predict_op.id3_a"] / id1 - 1.0).abs() < 0.01, "{values:?}");
    assert!((values["predict_op.id6_a"] / values["predict_op.id7_a"] - 1.0).abs() < 0.01, "{values:?}");
    within(&values, "predict_op.gm1_s", 5.0 * id1, 30.0 * id1);
    within(&values, "predict_op.gm3_s", 2.0 * id1, 30.0 * id1);
    within(&values, "predict_op.gm6_s", 2.0 * values["predict_op.id6_a"], 30.0 * values["predict_op.id6_a"]);
    for gds in ["gds1_s", "gds3_s", "gds6_s"] {
        within(&values, &format!("predict_op.{gds}"), 0.0, 0.1 * values[&format!("predict_op.gm{}_s", &gds[3..4])]);
    }
    within(&values, "predict_op.vin_v", 1.49, 1.51);
    within(&values, "predict_op.vout_v", 1.49, 1.51);
    within(&values, "predict_op.vqpc_v", 175e-6, 185e-6);
    let branches = 20e-6 + values["predict_op.id5_a"] + values["predict_op.id7_a"];
    within(&values, "predict_op.ivdd_a", 0.99 * branches, 1.01 * branches);

    // open loop
    within(&values, "predict_ota.dc_gain_db", 62.0, 120.0);
    within(&values, "predict_ota.gbw_hz", 50e6, 1e9);
    within(&values, "predict_ota.slope_db_dec", -21.0, -19.0);
    // Rz's zero lifts the gain over the single-pole roll-off near crossover
    within(&values, "predict_ota.ugf_hz", 10e6, 2.0 * values["predict_ota.gbw_hz"]);

    // closed loop, at the specification's Rf
    let rf = hoyampsizer::size::spec::load(Path::new("specs/qpc_readout.toml")).unwrap().rf_ohm;
    within(&values, "predict_ac.zt_ohm", 0.9 * rf, 1.1 * rf);
    within(&values, "predict_ac.bw_hz", 1e6, 100e6);
    within(&values, "predict_loop.pm_deg", -180.0, 180.0);
    within(&values, "predict_loop.fc_hz", 1e6, values["predict_ota.ugf_hz"]);

    // with the QPC pinched off the feedback factor's pole falls, and the margin with it
    within(&values, "predict_loop_open.pm_deg", -180.0, values["predict_loop.pm_deg"]);
    within(&values, "predict_loop_open.fc_hz", 1e6, values["predict_ota.ugf_hz"]);

    // noise, above the feedback resistor's own 4kT/Rf
    let floor = (4.0 * 1.380649e-23 * 300.15 / rf).sqrt();
    within(&values, "predict_noise.in_1meg_a", floor, 10e-12);
    within(&values, "predict_noise.in_rms_a", floor * (9.8e6_f64).sqrt(), 10e-9);
    within(&values, "predict_noise.vin_rms_v", 10e-6, 180e-6);
}

#[test]
fn the_bias_cell_alone_gives_its_currents_and_draws_its_budget() {
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    let spec = hoyampsizer::size::spec::load(Path::new("specs/qpc_readout.toml")).unwrap();
    let targets = hoyampsizer::size::sizer::Targets::from_spec(&spec).unwrap();
    let (out, runs) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
    let at = hoyampsizer::size::sizer::At::new("tt", 27.0, 3.0, "nom");
    let bias = hoyampsizer::size::predict::bias_at(&design, &targets, Path::new("benches"), out.path(), runs.path(), &at).unwrap();
    assert!((bias.ib_a / 10e-6 - 1.0).abs() < 0.05 && (bias.ib2_a / 10e-6 - 1.0).abs() < 0.05, "{bias:?}");

    // the power budget's branches at tt, 27 C: the core's two, the IB output, VREF's and the
    // flat reference with its IB2 output, 35 uA in all
    let budget = 35e-6;
    assert!(bias.idd_a > 0.9 * budget && bias.idd_a < 1.25 * budget, "the bias cell draws {:.2} uA against a budget of 35 uA", bias.idd_a * 1e6);

    let mut without = design.clone();
    without.cells.retain(|c| c.name != "bias");
    let error = hoyampsizer::size::predict::bias_at(&without, &targets, Path::new("benches"), out.path(), runs.path(), &at).unwrap_err();
    assert!(format!("{error:#}").contains("no cell bias"), "{error:#}");
}

// the table

fn prediction(unit: &'static str, reference: f64) -> Prediction {
    Prediction { figure: "figure", bench: "predict_op.vin_v", unit, predicted: 1.0, how: "", reference }
}

#[test]
fn each_error_says_what_it_is_taken_on() {
    assert_eq!(verify::error_cell(&prediction("S", 0.0), 0.0241), "2.4 %");
    assert_eq!(verify::error_cell(&prediction("dB", 0.0), 0.226), "22.6 % of the linear gain");
    assert_eq!(verify::error_cell(&prediction("V", 1.5), 0.068), "6.8 % of predict_op.vin_v less 1.5 V");
    assert_eq!(verify::error_cell(&prediction("S", 0.0), f64::NAN), "nan %");
}
