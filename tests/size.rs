//! The sizer's model, small-signal loop, search and prediction table.

use std::collections::BTreeSet;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use hoyampsizer::model::{gm_factor, Key, Library};
use hoyampsizer::pdk::DeviceKind;
use hoyampsizer::size::circuit::Loop;
use hoyampsizer::size::report::{log_widths, noise_curve};
use hoyampsizer::size::search::{self, better, Grid};
use hoyampsizer::size::sizer::{worst, At, Corrections, Couplings, Equations, NodeWiring, NoiseScale, Passives, Sizer, Sizes, Standing, Targets, Wiring};
use hoyampsizer::bench;
use hoyampsizer::size::predict::Prediction;
use hoyampsizer::verify::{self, Verdict};

fn tables() -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/char");
    assert!(root.join("nfet_g5v0d10v5/ss_125c.csv").is_file(), "no char tables in {}: run `make char` first", root.display());
    root
}

fn targets() -> Targets {
    let hot = At::new("ss", 125.0, 3.0, "high");
    let fast_cold = At::new("ff", -40.0, 3.6, "low");
    let fast_hot = At::new("ff", 125.0, 3.6, "low");
    Targets {
        cpar_f: 2.5e-12,
        rqpc_ohm: 25e3,
        cload_f: 1e-12,
        rf_ohm: 100e3,
        ib_a: 10e-6,
        noise_band_hz: (200e3, 10e6),
        bandwidth_hz: (10e6, vec![hot.clone()]),
        phase_margin_deg: (45.0, vec![fast_cold.clone(), fast_hot.clone()]),
        input_noise_a: (6e-9, vec![hot]),
        power_w: (1e-3, vec![fast_hot]),
        transimpedance_ohm: (20e3, vec![fast_cold]),
        ota_dc_gain_db: Some((62.0, vec![At::new("fs", 125.0, 3.6, "nom")])),
        phase_margin_open_deg: None,
        offset_points: vec![At::typical()],
    }
}

/// A loop whose OTA is nearly ideal, so that the closed loop is Rf parallel Cf.
fn ideal_loop() -> Loop {
    Loop {
        gm1: 1.0,
        gm3: 10.0,
        gm6: 10.0,
        g1: 1e-6,
        g2: 1e-6,
        gm_c: 10.0,
        g_c: 1e-9,
        g_pair: 1e-9,
        c_n1c: 1e-18,
        c_xc: 1e-18,
        c_mirror: 1e-18,
        c_x: 1e-18,
        c_out: 1e-12,
        c_x_out: 0.0,
        cc: 1e-9,
        rz: 1e-3,
        c_cz: 0.0,
        couplings: Couplings::ZERO,
        rf: 100e3,
        c_rf: 0.0,
        cf: 0.15e-12,
        rqpc: 25e3,
        c_in: 2.5e-12,
        c_gs1: 1e-18,
        c_gd1: 0.0,
        c_gb1: 0.0,
        c_tail: 1e-18,
        g_tail: 0.0,
    }
}

#[test]
fn bandwidth_of_an_ideal_amplifier_is_the_feedback_pole() {
    // Hand calculation: Zt = Rf / (1 + s Rf Cf), 3 dB down at 1/(2 pi Rf Cf) = 10.61 MHz.
    let circuit = Loop { gm1: 1e3, cc: 1e-12, ..ideal_loop() };
    let hand = 1.0 / (2.0 * PI * 100e3 * 0.15e-12);
    let bandwidth = circuit.bandwidth().unwrap();
    assert!((bandwidth / hand - 1.0).abs() < 0.01, "{bandwidth} Hz against {hand} Hz");
    assert!((circuit.transimpedance(1e5).abs() / 100e3 - 1.0).abs() < 0.01);
}

#[test]
fn gbw_reads_gm_over_cc() {
    let circuit = Loop { gm1: 5e-4, cc: 0.35e-12, ..ideal_loop() };
    let gbw = circuit.open_loop(1e6).abs() * 1e6;
    let hand = 5e-4 / (2.0 * PI * 0.35e-12);
    assert!((gbw / hand - 1.0).abs() < 0.02, "{gbw} Hz against {hand} Hz");
}

#[test]
fn phase_margin_past_minus_180_reads_negative() {
    // Cc almost open: the second stage's pole and the mirror pole turn the phase past -180
    // degrees before the gain falls to 1, and a wrapped phase would read over 180 degrees.
    let open = Loop {
        gm1: 5e-4,
        gm3: 1.6e-4,
        gm6: 1e-3,
        g1: 5e-7,
        g2: 2e-6,
        c_mirror: 0.1e-12,
        c_x: 0.2e-12,
        c_out: 1e-12,
        cc: 1e-16,
        rz: 1.5e3,
        ..ideal_loop()
    };
    let (margin, crossover) = open.phase_margin().unwrap();
    assert!(margin < 0.0 && margin > -180.0, "margin {margin} degrees at {crossover} Hz");

    let compensated = Loop { cc: 0.35e-12, ..open };
    let (margin, _) = compensated.phase_margin().unwrap();
    assert!(margin > 20.0 && margin < 90.0, "margin {margin} degrees");
}

fn standing(value: f64, limit: f64, is_min: bool, process: &str) -> Standing {
    Standing { row: "bandwidth", at: At::new(process, 125.0, 3.0, "high"), value: Some(value), limit, is_min }
}

#[test]
fn a_row_just_past_its_limit_is_not_met() {
    assert!(standing(10e6, 10e6, true, "ss").met());
    assert!(!standing(10e6 * (1.0 - 1e-9), 10e6, true, "ss").met());
    assert!(standing(6e-9, 6e-9, false, "ss").met());
    assert!(!standing(6e-9 * (1.0 + 1e-9), 6e-9, false, "ss").met());
    let missing = Standing { value: None, ..standing(1.0, 1.0, true, "ss") };
    assert!(!missing.met());
}

#[test]
fn worst_point_is_the_least_margin_in_either_order() {
    let low = standing(9e6, 10e6, true, "ss");
    let high = standing(12e6, 10e6, true, "ff");
    assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().at.process, "ss");
    assert_eq!(worst(&[high.clone(), low.clone()]).unwrap().at.process, "ss");

    // for a maximum, the larger value is the worse one
    let quiet = standing(4e-9, 6e-9, false, "ss");
    let loud = standing(5e-9, 6e-9, false, "ff");
    assert_eq!(worst(&[quiet.clone(), loud.clone()]).unwrap().at.process, "ff");
    assert_eq!(worst(&[loud, quiet]).unwrap().at.process, "ff");
}

#[test]
fn better_keeps_the_larger_least_margin_in_either_order() {
    let base = search::base(&Passives::load(&tables()).unwrap(), 100e3).unwrap();
    let (a, b) = (base.clone(), hoyampsizer::size::sizer::Sizes { pair_fingers: 8, ..base });
    assert_eq!(better(better(None, (0.1, &a)), (0.2, &b)).unwrap().1, &b);
    assert_eq!(better(better(None, (0.2, &b)), (0.1, &a)).unwrap().1, &b);
}

#[test]
fn gm_factor_runs_from_weak_to_strong_inversion() {
    assert!((gm_factor(1e-4, 0.0) - 1.0).abs() < 1e-3);
    // strong inversion without velocity saturation: 1 / sqrt(IC)
    assert!((gm_factor(1e4, 0.0) * 100.0 - 1.0).abs() < 0.01);
    // velocity saturation pulls gm/ID down further
    assert!(gm_factor(100.0, 0.5) < gm_factor(100.0, 0.0));
}

#[test]
fn fits_hold_the_tables_within_their_errors() {
    let library = Library::open(&tables()).unwrap();
    for device in [DeviceKind::Nfet5, DeviceKind::Pfet5] {
        let key = Key { device, corner: "tt".into(), temp_c: 27.0, l_um: 2.0, w_um: 10.0, vds_v: 1.0, vsb_v: 0.0 };
        let fit = library.fit(&key).unwrap();
        assert!(fit.gm_error.rms < 0.08 && fit.gm_error.max < 0.2, "{:?}", fit.gm_error);
        assert!(fit.cgg_error.max < 0.1 && fit.cgs_error.max < 0.1);
        assert!(fit.n > 1.2 && fit.n < 2.5, "n = {}", fit.n);
    }
}

#[test]
fn lengths_off_the_tables_are_refused_and_bin_edges_take_the_lower_bin() {
    let library = Library::open(&tables()).unwrap();
    let key = |l_um| Key { device: DeviceKind::Nfet5, corner: "tt".into(), temp_c: 27.0, l_um, w_um: 10.0, vds_v: 1.0, vsb_v: 0.0 };
    assert_eq!(library.fit(&key(2.0)).unwrap().key.l_um, 1.99);
    let error = library.fit(&key(2.5)).unwrap_err().to_string();
    assert!(error.contains("L = 2.5 um is not a point"), "{error}");
    assert!(Library::open(Path::new("/nonexistent/char")).is_err());
}

fn sizer_on<'a>(library: &'a Library, passives: &'a Passives, targets: &'a Targets, equations: Equations) -> Sizer<'a> {
    Sizer { library, passives, targets, equations, with_margins: false, noise: NoiseScale::MODELS, corrections: Corrections::NONE, wiring: Wiring::NONE }
}

/// Largest ratio of one step of a curve to the larger of its two neighbouring steps.
fn largest_step_ratio(points: &[(f64, f64)]) -> f64 {
    let steps: Vec<f64> = points.windows(2).map(|p| (p[1].1 - p[0].1).abs()).collect();
    (1..steps.len() - 1).map(|k| steps[k] / steps[k - 1].max(steps[k + 1]).max(1e-30)).fold(0.0, f64::max)
}

#[test]
fn continuous_noise_curve_has_no_seam_and_the_stitched_one_does() {
    let root = tables();
    let (library, passives, targets) = (Library::open(&root).unwrap(), Passives::load(&root).unwrap(), targets());
    let base = search::base(&passives, 100e3).unwrap();
    let at = At::new("ss", 125.0, 3.0, "high");
    let widths = log_widths(10.0, 1000.0, 60);

    let continuous = noise_curve(&sizer_on(&library, &passives, &targets, Equations::Continuous), &base, &at, 2.0, &widths).unwrap();
    let stitched = noise_curve(&sizer_on(&library, &passives, &targets, Equations::Stitched), &base, &at, 2.0, &widths).unwrap();
    let smooth = largest_step_ratio(&continuous);
    let seam = largest_step_ratio(&stitched);
    assert!(smooth < 3.0, "continuous curve has a step {smooth} times its neighbours");
    assert!(seam > 3.0, "stitched curve shows no seam (largest step ratio {seam})");
}

/// One choice of every size but the currents, and of the mirror's finger count.
fn small_grid(tails_a: Vec<f64>, seconds_a: Vec<f64>, mirror_fingers: u32) -> Grid {
    Grid {
        tails_a,
        seconds_a,
        pair_lengths_um: vec![1.0],
        pair_fingers: vec![24],
        mirror_lengths_um: vec![1.0],
        mirror_fingers: vec![mirror_fingers],
        second_fingers: vec![6],
        cascode_lengths_um: vec![1.0],
        cascode_fingers: vec![4],
        nulling_factors: vec![3.0],
        cc_f: vec![0.2e-12],
        cf_f: vec![0.12e-12],
    }
}

#[test]
fn least_power_is_found_whatever_the_order_of_the_currents() {
    let root = tables();
    let (library, passives, targets) = (Library::open(&root).unwrap(), Passives::load(&root).unwrap(), targets());
    let sizer = Sizer { with_margins: true, ..sizer_on(&library, &passives, &targets, Equations::Continuous) };
    let base = search::base(&passives, 100e3).unwrap();
    let small = |tails: Vec<f64>, seconds: Vec<f64>| small_grid(tails, seconds, 4);
    let quiet = |_: &str| {};
    let a = search::optimise(&sizer, &small(vec![50e-6, 80e-6], vec![110e-6, 130e-6]), &base, 2, &quiet).unwrap();
    let b = search::optimise(&sizer, &small(vec![80e-6, 50e-6], vec![130e-6, 110e-6]), &base, 2, &quiet).unwrap();
    assert_eq!(a.sizes, b.sizes);

    // the same four candidates judged one by one: the least power among those that meet
    // every row but power
    let mut best: Option<(f64, (f64, f64))> = None;
    for tail_a in [50e-6, 80e-6] {
        for second_a in [110e-6, 130e-6] {
            let mut sizes = hoyampsizer::size::sizer::Sizes {
                tail_a,
                second_a,
                pair_l_um: 1.0,
                pair_fingers: 24,
                mirror_l_um: 1.0,
                mirror_fingers: 4,
                second_fingers: 6,
                cc_side_um: passives.cap_side(0.2e-12).unwrap(),
                cf_side_um: passives.cap_side(0.12e-12).unwrap(),
                ..base.clone()
            };
            if !sizer.in_model_range(&sizes).unwrap() || !sizer.offset_ok(&sizes).unwrap() {
                continue;
            }
            sizes.rz_l_um = search::nulling_length(&sizer, &sizes, 3.0).unwrap();
            let standings = sizer.judge(&sizes).unwrap();
            let power = standings.iter().filter(|s| s.row == "power").map(|s| s.value.unwrap()).fold(0.0, f64::max);
            if standings.iter().filter(|s| s.row != "power").all(Standing::met) && best.is_none_or(|(p, _)| power < p) {
                best = Some((power, (tail_a, second_a)));
            }
        }
    }
    let (_, expected) = best.expect("one of the four candidates meets every row but power");
    assert_eq!((a.sizes.tail_a, a.sizes.second_a), expected, "{:?}", a.standings);
}

fn prediction(unit: &'static str, predicted: f64) -> Prediction {
    Prediction { figure: "gm1", bench: "predict_op.gm1_s", unit, predicted, how: "", reference: 0.0 }
}

#[test]
fn a_prediction_just_past_the_tolerance_is_a_miss_unless_listed() {
    let none = BTreeSet::new();
    assert_eq!(verify::judge(prediction("S", 1.1999), 1.0, &none).verdict, Verdict::Pass);
    assert_eq!(verify::judge(prediction("S", 1.2001), 1.0, &none).verdict, Verdict::Miss);
    assert_eq!(verify::judge(prediction("S", 0.7999), 1.0, &none).verdict, Verdict::Miss);
    assert_eq!(verify::judge(prediction("S", f64::NAN), 1.0, &none).verdict, Verdict::Miss);
    let listed = verify::listed("hoy:verify:tia:gm1    reason\nhoy:size:tia  other\n");
    assert_eq!(listed.len(), 1);
    assert_eq!(verify::judge(prediction("S", 2.0), 1.0, &listed).verdict, Verdict::Listed);
    // dB figures compare as linear gains: 1.6 dB is 20.2 %
    assert_eq!(verify::judge(prediction("dB", 71.6), 70.0, &none).verdict, Verdict::Miss);
    assert_eq!(verify::judge(prediction("dB", 71.5), 70.0, &none).verdict, Verdict::Pass);
}

#[test]
fn offsets_and_inversion_levels_just_past_their_limits_are_refused() {
    use hoyampsizer::size::sizer::{offset_acceptable, within_model, SYSTEMATIC_OFFSET_V};
    assert!(offset_acceptable(SYSTEMATIC_OFFSET_V) && offset_acceptable(-SYSTEMATIC_OFFSET_V));
    assert!(!offset_acceptable(SYSTEMATIC_OFFSET_V * 1.001) && !offset_acceptable(-SYSTEMATIC_OFFSET_V * 1.001));
    assert!(!offset_acceptable(f64::NAN));
    let (low, high) = hoyampsizer::model::IC_RANGE;
    assert!(within_model(low) && within_model(high));
    assert!(!within_model(low * 0.999) && !within_model(high * 1.001));
}

#[test]
fn a_garbled_char_table_is_refused_with_its_file_and_line() {
    let root = tempfile::tempdir().unwrap();
    let folder = root.path().join("nfet_g5v0d10v5");
    std::fs::create_dir_all(&folder).unwrap();
    let good = std::fs::read_to_string(tables().join("nfet_g5v0d10v5/tt_27c.csv")).unwrap();
    let mut lines: Vec<&str> = good.lines().take(2000).collect();
    lines[5] = "tt,27,0.5,5,0.1,0,0.05,garbled,1,1,1,1,1,1,1,1,1";
    std::fs::write(folder.join("tt_27c.csv"), lines.join("\n")).unwrap();
    std::fs::copy(tables().join("nfet_g5v0d10v5/tt_27c_noise.csv"), folder.join("tt_27c_noise.csv")).unwrap();
    let library = Library::open(root.path()).unwrap();
    let key = Key { device: DeviceKind::Nfet5, corner: "tt".into(), temp_c: 27.0, l_um: 0.5, w_um: 5.0, vds_v: 0.1, vsb_v: 0.0 };
    let error = format!("{:#}", library.fit(&key).unwrap_err());
    assert!(error.contains("tt_27c.csv: line 6"), "{error}");

    // a missing table names the file it wanted
    let missing = Key { corner: "ss".into(), ..key };
    let error = format!("{:#}", library.fit(&missing).unwrap_err());
    assert!(error.contains("ss_27c.csv"), "{error}");
}

#[test]
fn a_design_without_its_feedback_cell_is_refused() {
    let design = hoyampsizer::design::load(Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/tia.toml").as_path()).unwrap();
    let mut cut = design.clone();
    cut.cells.retain(|c| c.name != "feedback");
    let error = hoyampsizer::size::sizer::Sizes::from_design(&cut, 10e-6).unwrap_err().to_string();
    assert!(error.contains("no cell feedback"), "{error}");
    assert!(hoyampsizer::size::sizer::Sizes::from_design(&design, 10e-6).is_ok());
}

#[test]
fn a_garbled_specification_stops_hoy_size_before_anything_is_written() {
    let folder = tempfile::tempdir().unwrap();
    let spec = folder.path().join("spec.toml");
    let good = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/qpc_readout.toml")).unwrap();
    std::fs::write(&spec, good.replace("cpar_pf = 2.5", "cpar_pf = \"two\"")).unwrap();
    let design = folder.path().join("tia.toml");
    std::fs::write(&design, "kept\n").unwrap();
    let out = folder.path().join("size");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_hoy"))
        .args(["size", "tia"])
        .arg(&spec)
        .args(["--tables"])
        .arg(tables())
        .arg("--design")
        .arg(&design)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(!output.status.success());
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(error.contains("source.cpar_pf") && error.contains("pF"), "{error}");
    assert_eq!(std::fs::read_to_string(&design).unwrap(), "kept\n");
    assert!(!out.exists(), "hoy size made {}", out.display());

    // a --cpar past its range is refused the same way
    let output = size_with_cpar("101p", &design, &out);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--cpar"));
    assert_eq!(std::fs::read_to_string(&design).unwrap(), "kept\n");
}

fn size_with_cpar(cpar: &str, design: &Path, out: &Path) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_hoy"))
        .args(["size", "tia", "specs/qpc_readout.toml", "--cpar", cpar, "--design"])
        .arg(design)
        .arg("--out")
        .arg(out)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

#[test]
fn a_negative_cpar_is_named_and_nothing_is_written() {
    let folder = tempfile::tempdir().unwrap();
    let design = folder.path().join("tia.toml");
    let out = folder.path().join("size");
    let output = size_with_cpar("-2.5p", &design, &out);
    assert!(!output.status.success());
    let error = String::from_utf8_lossy(&output.stderr);
    assert_eq!(error, "hoy: --cpar: '-2.5p' is negative, and the capacitance must be from 0.1 pF to 100 pF\n");
    assert!(!design.exists() && !out.exists(), "hoy size wrote into {}", folder.path().display());
}

#[test]
fn wiring_allowance_holds_the_extracted_wiring_of_two_designs() {
    let template = hoyampsizer::size::design_sizes(Path::new("designs/tia.toml"), 10e-6).unwrap();
    #[allow(clippy::too_many_arguments)]
    let design = |pair_fingers, tail_a, second_a, second_fingers, cascode_fingers, cc_side_um, cf_side_um, rz_l_um| Sizes {
        pair_fingers,
        pair_l_um: 0.9,
        tail_a,
        second_a,
        second_fingers,
        cascode_fingers,
        cascode_l_um: 1.0,
        mirror_fingers: 8,
        mirror_l_um: 2.0,
        cc_side_um,
        cf_side_um,
        rz_l_um,
        reference_fingers: 2,
        ..template.clone()
    };

    // sums of Magic's capacitors on each net of the extracted ota and tia (rules/net_capacitance.py
    // after signoff extract): the hand-written cascode design of b7a6ebb, whose variants gave the
    // terms in fingers, and the first sizing of the cascode ota (ffc7a8f), whose variants gave the
    // terms in Cc and Rz
    let cases = [
        ("b7a6ebb", design(20, 60e-6, 80e-6, 2, 4, 10.0, 10.3, 25.0), [29.8, 84.0, 53.8, 55.1, 109.4, 67.6, 20.9, 94.2]),
        ("ffc7a8f", design(24, 40e-6, 40e-6, 2, 2, 12.095, 8.795, 66.345), [26.9, 99.2, 50.9, 60.1, 112.9, 61.6, 31.5, 105.8]),
    ];
    for (name, sizes, extracted) in &cases {
        let wiring = Wiring::DRAWN.of(sizes, 10e-6);
        for (node, extracted) in ["X", "XC", "N1", "N1C", "TAIL", "OUT", "CZ", "IN"].iter().zip(extracted) {
            let model = wiring.total(node);
            let error = model / (extracted * 1e-15) - 1.0;
            assert!(error.abs() < 0.05, "{name}, {node}: {:.1} fF against {extracted} fF extracted", model * 1e15);
        }
    }
    let none = Wiring::NONE.of(&template, 10e-6);
    assert_eq!(none, NodeWiring { x: 0.0, mirror: 0.0, xc: 0.0, n1c: 0.0, tail: 0.0, out: 0.0, input: 0.0, cz: 0.0, couplings: Couplings::ZERO, across_cf: 0.0, rf: 0.0 });

    // the couplings of the first sizing, extracted: XC to OUT beside Rz, XC to CZ beside Cc,
    // X to N1, XC to the tail
    let first = Wiring::DRAWN.of(&cases[1].1, 10e-6).couplings;
    for (name, model, extracted) in [("XC/OUT", first.xc_out, 12.8), ("XC/CZ", first.xc_cz, 14.4), ("X/N1", first.x_n1, 9.83), ("XC/TAIL", first.xc_tail, 24.2)] {
        assert!((model / (extracted * 1e-15) - 1.0).abs() < 0.05, "{name}: {:.2} fF against {extracted} fF extracted", model * 1e15);
    }

    // the sizer takes the junctions on top: a 10 um pair finger adds 0.92 fF to XC
    let one_more = |sizes: &Sizes| Sizes { pair_fingers: sizes.pair_fingers + 1, ..sizes.clone() };
    let base = design(20, 60e-6, 80e-6, 2, 4, 10.0, 10.3, 25.0);
    let step = |wiring: Wiring| wiring.of(&one_more(&base), 10e-6).xc - wiring.of(&base, 10e-6).xc;
    assert!(((step(Wiring::ALLOWANCE) - step(Wiring::DRAWN)) / 0.92e-15 - 1.0).abs() < 1e-9);

    // IN to FB beside Cf: 13.4 fF at Cf of 10.3 um and 10.8 fF at 8.795 um; Rf's extracted
    // transimpedance over the schematic's at ff, -40 C, taken as resistance in series, from the
    // Miller design with 20 segments
    let feedback = [(10.3, 13.4e-15), (8.795, 10.8e-15)];
    for (side, across) in feedback {
        let wiring = Wiring::DRAWN.of(&Sizes { cf_side_um: side, rf_segments: 20, ..template.clone() }, 10e-6);
        assert!((wiring.across_cf / across - 1.0).abs() < 0.05, "Cf of {side} um: {:.2} fF against {:.2}", wiring.across_cf * 1e15, across * 1e15);
    }
    let series = Wiring::DRAWN.of(&Sizes { rf_segments: 20, ..template.clone() }, 10e-6).rf;
    assert!((series / 1.24e3 - 1.0).abs() < 0.06, "Rf: {series:.0} Ohm against 1240");
}

#[test]
fn wiring_goes_into_the_ota_netlist_and_a_netlist_without_its_end_is_refused() {
    let wiring = NodeWiring { x: 89e-15, mirror: 69e-15, xc: 80e-15, n1c: 0.0, tail: 0.0, out: 73e-15, input: 67e-15, cz: 21e-15, couplings: Couplings { xc_out: 12e-15, ..Couplings::ZERO }, across_cf: 15e-15, rf: 1240.0 };
    let netlist = ".subckt ota INP INN OUT IB IB2 VDD VSS\nXM1 N1 INN TAIL VSS nfet\n.ends ota\n";
    let with = bench::with_wiring(netlist, &wiring.allowance()).unwrap();
    assert!(with.contains("Cwire_x X VSS 8.9e-14\n"), "{with}");
    assert!(with.contains("Cwire_xc_out XC OUT 1.2e-14\n") && !with.contains("Cwire_x_n1"), "a coupling goes between its nets, and none of 0 F: {with}");
    assert!(!with.contains("Cwire_tail"), "a node without wiring gets no capacitor: {with}");
    assert!(with.find("Cwire_inn").unwrap() < with.find(".ends ota").unwrap());
    assert!(bench::with_wiring(".subckt ota A B\n", &wiring.allowance()).is_err());

    let feedback = ".subckt feedback IN FB VSS\nXRf_0 IN Rf_1 VSS res L=11\nXRf_1 Rf_1 FB VSS res L=11\nXCf IN FB cap W=11 L=11\n.ends feedback\n";
    let with = bench::with_feedback_wiring(feedback, &wiring.allowance()).unwrap();
    assert!(with.contains("XRf_1 Rf_1 FB_WIRE VSS res L=11\n") && with.contains("Rwire_rf FB_WIRE FB 1.24e3\n"), "{with}");
    assert!(with.contains("Cwire_cf IN FB 1.5e-14\n") && with.contains("XCf IN FB cap"), "{with}");
    let two = feedback.replace("XRf_0 IN Rf_1", "XRf_0 IN FB");
    assert!(bench::with_feedback_wiring(&two, &wiring.allowance()).is_err());
    assert!(bench::with_feedback_wiring(&feedback.replace(" FB VSS res", " Rf_2 VSS res"), &wiring.allowance()).is_err());
    assert!(bench::with_feedback_wiring(".subckt feedback IN FB VSS\n", &wiring.allowance()).is_err());
}

#[test]
fn the_wiring_allowance_costs_the_phase_margin_that_extraction_cost() {
    // tia_loop at ff, 27 C, 3.0 V on the design of 3b4b28b: 54.78 degrees on the schematic
    // (signoff sim --schematic) and 53.48 on signoff's netlist extracted with R and C, so
    // extraction cost 1.30 degrees; the allowance must cost at least that in the model
    let root = tables();
    let (library, passives, targets) = (Library::open(&root).unwrap(), Passives::load(&root).unwrap(), targets());
    let sizes = hoyampsizer::size::design_sizes(Path::new("tests/cases/tia_3b4b28b.toml"), 10e-6).unwrap();
    let at = At::new("ff", 27.0, 3.0, "low");
    let bare = sizer_on(&library, &passives, &targets, Equations::Continuous);
    let drawn = Sizer { wiring: Wiring::ALLOWANCE, ..bare };
    let with = drawn.figures(&sizes, &at, true).unwrap().phase_margin_deg.unwrap();
    let without = bare.figures(&sizes, &at, true).unwrap().phase_margin_deg.unwrap();
    let cost = without - with;
    println!("the allowance costs {cost:.2} degrees ({without:.2} to {with:.2})");
    assert!(cost > 1.30 && cost < 2.0 * 1.30 + 1.5, "the allowance costs {cost:.2} degrees ({without:.2} to {with:.2}) against 1.30 extracted");
}

#[test]
fn the_own_row_never_costs_a_binding_row() {
    let root = tables();
    let (library, passives) = (Library::open(&root).unwrap(), Passives::load(&root).unwrap());
    let base = search::base(&passives, 100e3).unwrap();
    let grid = small_grid(vec![50e-6, 80e-6], vec![80e-6], 8);
    let open_at = At::new("ff", 125.0, 3.0, "low");
    let quiet = |_: &str| {};
    let run = |open_limit: Option<f64>, power_limit: f64| {
        let targets = Targets { phase_margin_open_deg: open_limit.map(|limit| (limit, vec![open_at.clone()])), power_w: (power_limit, targets().power_w.1), ..targets() };
        let sizer = sizer_on(&library, &passives, &targets, Equations::Continuous);
        search::optimise(&sizer, &grid, &base, 2, &quiet).unwrap()
    };

    // the two candidates' power and open-QPC margin, on their own
    let plain = run(None, 1e-3);
    assert_eq!(plain.sizes.tail_a, 50e-6, "the least power meets every binding row: {:?}", plain.standings);
    let judge = |tail_a: f64, limit: f64| {
        let targets = Targets { phase_margin_open_deg: Some((limit, vec![open_at.clone()])), ..targets() };
        let sizer = sizer_on(&library, &passives, &targets, Equations::Continuous);
        let sizes = Sizes { tail_a, ..plain.sizes.clone() };
        assert!(sizer.in_model_range(&sizes).unwrap() && sizer.offset_ok(&sizes).unwrap(), "the tail of {tail_a} A is a candidate");
        let standings = sizer.judge(&sizes).unwrap();
        assert!(standings.iter().filter(|s| s.row != "phase_margin_qpc_open").all(Standing::met), "the tail of {tail_a} A meets every binding row: {standings:?}");
        let value = |row: &str| standings.iter().find(|s| s.row == row).and_then(|s| s.value).unwrap();
        (value("power"), value("phase_margin_qpc_open"))
    };
    let ((low_power, low_open), (high_power, high_open)) = (judge(50e-6, 45.0), judge(80e-6, 45.0));
    assert!(high_power > low_power && high_open > low_open + 0.2, "the larger tail must cost power and buy open margin: {low_open:.2} and {high_open:.2} degrees");
    let between = 0.5 * (low_open + high_open);

    // a limit that only the larger tail meets is taken while power holds, and given up when not
    let within = run(Some(between), 1e-3);
    assert_eq!((within.sizes.tail_a, within.own_missed), (80e-6, None), "{:?}", within.standings);
    let over = run(Some(between), 0.5 * (low_power + high_power));
    assert_eq!(over.sizes.tail_a, 50e-6, "the own row must not take the power row: {:?}", over.standings);
    let (row, margin) = over.own_missed.expect("the missed own row is reported");
    assert!(row == "phase_margin_qpc_open" && margin < 0.0 && over.given_up.is_none(), "{:?}", over.own_missed);

    // a limit that no candidate meets leaves the least power, with the miss reported
    let never = run(Some(89.0), 1e-3);
    assert_eq!(never.sizes, plain.sizes);
    assert!(never.own_missed.is_some() && never.given_up.is_none());
}

#[test]
fn junction_allowance_of_a_finger_matches_an_ac_run() {
    // one 10 um finger's share of an inner drain region as hoy gen draws it (1.4 um2, 10.28 um),
    // against the same device without it, off, with 1 V on the drain
    let models = hoyampsizer::spice::Models::from_env().unwrap();
    let header = models.header("tt", 27.0, hoyampsizer::spice::Part::Mos).unwrap();
    let devices = [
        "Vd D 0 dc 1 ac 1",
        "Vb D2 0 dc 1 ac 1",
        "XM1 D 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.9 nf=1 ad=1.4 pd=10.28 as=0 ps=0",
        "XM2 D2 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.9 nf=1 ad=0 pd=0 as=0 ps=0",
        ".control",
        "ac lin 1 1e6 1e6",
        "let with_f = -imag(i(vd)) / (2 * pi * 1e6)",
        "let without_f = -imag(i(vb)) / (2 * pi * 1e6)",
        "print with_f without_f",
        ".endc",
        ".end",
    ];
    let deck = format!("* junction of one drain share\n{header}{}\n", devices.join("\n"));
    let runs = tempfile::tempdir().unwrap();
    let values = hoyampsizer::spice::run(runs.path(), "junction", &deck).unwrap().values().unwrap();
    let junction = values["with_f"] - values["without_f"];
    let model = Wiring::JUNCTIONS.of(&Sizes { pair_fingers: 1, ..hoyampsizer::size::design_sizes(Path::new("designs/tia.toml"), 10e-6).unwrap() }, 10e-6).xc
        - Wiring::JUNCTIONS.of(&Sizes { pair_fingers: 0, ..hoyampsizer::size::design_sizes(Path::new("designs/tia.toml"), 10e-6).unwrap() }, 10e-6).xc;
    eprintln!("junction of one drain share: {:.3} fF by ngspice, {:.3} fF in the allowance", junction * 1e15, model * 1e15);
    assert!((model / junction - 1.0).abs() < 0.1, "{values:?}");
}

