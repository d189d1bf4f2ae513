//! Mismatch samples of `hoy verify --mc` and the spreads predicted from the kit's Pelgrom terms.

use std::collections::BTreeSet;
use std::path::Path;
use std::process::{Command, Output};

use hoyampsizer::design::{Cell, Element, Mos, Res};
use hoyampsizer::pdk::DeviceKind;
use hoyampsizer::size::predict::Prediction;
use hoyampsizer::verify::mc::{self, Coefficients, Sense};
use hoyampsizer::verify::{self, Verdict};

const KIT: Coefficients = Coefficients { nfet_v_um: 8.2e-3, pfet_v_um: 12e-3, res_high_po_um: 2.06e-2 };

fn transistor(name: &str, kind: DeviceKind, w_um: f64, l_um: f64, fingers: u32) -> Element {
    let nm = |um: f64| (um * 1e3).round() as i64;
    Element::Mos(Mos { name: name.into(), kind, w: nm(w_um), l: nm(l_um), fingers, d: "D".into(), g: "G".into(), s: "S".into(), b: "B".into() })
}

fn resistor(name: &str, w_um: f64, l_um: f64, segments: u32) -> Element {
    let nm = |um: f64| (um * 1e3).round() as i64;
    Element::Res(Res { name: name.into(), w: nm(w_um), l: nm(l_um), segments, p: "P".into(), n: "N".into(), b: "VSS".into() })
}

fn cell(name: &str, elements: Vec<Element>) -> Cell {
    Cell { name: name.into(), ports: vec![], elements }
}

#[test]
fn offset_sigma_is_the_pair_and_the_mirror_summed_by_hand() {
    let ota = cell(
        "ota",
        vec![
            transistor("M1", DeviceKind::Nfet5, 10.0, 0.9, 20),
            transistor("M2", DeviceKind::Nfet5, 10.0, 0.9, 20),
            transistor("M3", DeviceKind::Pfet5, 5.0, 2.0, 8),
            transistor("M4", DeviceKind::Pfet5, 5.0, 2.0, 8),
        ],
    );
    let spread = mc::offset_spread(&ota, 400e-6, 160e-6, &KIT).unwrap();

    // One pair device: 8.2 mV um / sqrt(10 x 0.9 x 20) = 0.61121 mV, so the pair's difference
    // is sqrt(2) x 0.61121 = 0.86439 mV. One mirror device: 12 mV um / sqrt(5 x 2 x 8) =
    // 1.34164 mV, the difference 1.89737 mV, times gm3/gm1 = 0.4 gives 0.75895 mV at the input.
    // sqrt(0.86439^2 + 0.75895^2) = 1.15028 mV.
    let hand = 1.15028e-3;
    assert!((spread.sigma() / hand - 1.0).abs() < 1e-4, "{} V against {hand} V by hand", spread.sigma());

    // the same with the mirror left out is the pair alone
    let pair = mc::offset_spread(&ota, 400e-6, 1e-30, &KIT).unwrap();
    assert!((pair.sigma() / 0.86439e-3 - 1.0).abs() < 1e-4, "{}", pair.sigma());
    assert!(mc::offset_spread(&ota, 0.0, 160e-6, &KIT).is_err());
    let without_m4 = cell("ota", ota.elements[..3].to_vec());
    assert!(mc::offset_spread(&without_m4, 400e-6, 160e-6, &KIT).is_err());
}

#[test]
fn a_resistor_of_segments_averages_their_mismatch() {
    let one = resistor("R1", 0.69, 22.0, 1);
    let forty = resistor("R2", 0.69, 22.0, 40);
    let (Element::Res(one), Element::Res(forty)) = (one, forty) else { unreachable!() };
    // 2.06 % um / sqrt(0.69 x 22) = 0.52874 %, and over sqrt(40) for forty segments
    assert!((KIT.res_sigma(&one) / 5.2874e-3 - 1.0).abs() < 1e-4);
    assert!((KIT.res_sigma(&forty) / (5.2874e-3 / 40f64.sqrt()) - 1.0).abs() < 1e-4);
}

#[test]
fn bias_spread_of_a_copy_holds_its_diode_and_its_own_threshold() {
    // A core whose loop has no gain from MN1 and MN2 (equal gm over ID, no R1 term) leaves IB
    // moved only by the mirror terms: MP2 against MP1 through the core, and MP2 against MPB.
    let mut elements = vec![
        transistor("MN1", DeviceKind::Nfet5, 10.0, 2.0, 11),
        transistor("MN2", DeviceKind::Nfet5, 10.0, 2.0, 44),
        resistor("R1", 0.69, 22.0, 1),
        resistor("R2", 0.69, 22.0, 40),
    ];
    for (name, fingers) in [("MP1", 5), ("MP2", 5), ("MPB", 10), ("MPT", 4), ("MPA", 1), ("MPD", 2), ("MPO", 6)] {
        elements.push(transistor(name, DeviceKind::Pfet5, 4.0, 4.0, fingers));
    }
    elements.push(transistor("MNA", DeviceKind::Nfet5, 5.0, 2.0, 1));
    let bias = cell("bias", elements);
    let point = mc::BiasPoint {
        core_a: 5e-6,
        mn1_gm_id: 25.0,
        mn2_gm_id: 25.0,
        mn2_n: 1.3,
        r1_ohm: 0.0,
        pg_gm_id: 10.0,
        pd_gm_id: 10.0,
        mna_gm_id: 12.0,
        rv_v: 0.9,
        ib2_ptat_a: 4e-6,
        ib2_flat_a: 6e-6,
    };
    // With R1 at 0 the core's loop is singular (1 + 0 - 1), which must not pass as a figure.
    assert!(mc::bias_spreads(&bias, &point, &KIT).is_err());

    let point = mc::BiasPoint { r1_ohm: 10e3, ..point };
    let (ib, _) = mc::bias_spreads(&bias, &point, &KIT).unwrap();
    // 1 + n gm2 R1 - gm2/gm1 = 1 + 1.3 x 25 x 5e-6 x 10e3 - 1 = 1.625
    let d = 1.625;
    let pfet = 12e-3 / (4.0f64 * 4.0 * 5.0).sqrt();
    let mpb = 12e-3 / (4.0f64 * 4.0 * 10.0).sqrt();
    let weight = |name: &str| ib.terms.iter().find(|t| t.device == name).map(|t| t.weight).unwrap();
    assert!((weight("MN1") - 25.0 / d).abs() < 1e-9);
    assert!((weight("MP1") + 10.0 / d).abs() < 1e-9);
    assert!((weight("MP2") - (10.0 / d + 10.0)).abs() < 1e-9, "the diode's threshold moves the core and the copy alike");
    assert!((weight("MPB") + 10.0).abs() < 1e-9);
    let own = ib.terms.iter().find(|t| t.device == "MPB").unwrap().sigma;
    assert!((own / mpb - 1.0).abs() < 1e-12 && (ib.terms.iter().find(|t| t.device == "MP1").unwrap().sigma / pfet - 1.0).abs() < 1e-12);
}

#[test]
fn worst_sample_is_picked_in_the_rows_sense_in_either_order() {
    for samples in [vec![(7, 3.0), (8, 5.0), (9, -6.0)], vec![(9, -6.0), (8, 5.0), (7, 3.0)]] {
        assert_eq!(mc::worst(&samples, Sense::Least).unwrap(), (9, -6.0));
        assert_eq!(mc::worst(&samples, Sense::Greatest).unwrap(), (8, 5.0));
        assert_eq!(mc::worst(&samples, Sense::Magnitude).unwrap(), (9, -6.0));
    }
    for samples in [vec![(1, 45.2), (2, 44.9)], vec![(2, 44.9), (1, 45.2)]] {
        assert_eq!(mc::worst(&samples, Sense::Least).unwrap(), (2, 44.9));
    }
    assert!(mc::worst(&[], Sense::Least).is_err());
    assert!(mc::worst(&[(1, f64::NAN)], Sense::Least).is_err());

    let stats = mc::stats(&[(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0)], Sense::Greatest).unwrap();
    assert_eq!(stats.mean, 2.5);
    assert!((stats.sigma.unwrap() - 1.290994).abs() < 1e-6, "sample sigma with N - 1");
    assert_eq!(mc::stats(&[(5, 1.0)], Sense::Least).unwrap().sigma, None);
}

#[test]
fn a_spread_prediction_just_past_the_tolerance_fails_unless_listed() {
    let line = |predicted: f64| Prediction { figure: "mc_offset_sigma", bench: "predict_op.vin_v", unit: "V", predicted, how: "", reference: 0.0 };
    let none = BTreeSet::new();
    assert_eq!(verify::judge(line(1.1999e-3), 1e-3, &none).verdict, Verdict::Pass);
    assert_eq!(verify::judge(line(1.2001e-3), 1e-3, &none).verdict, Verdict::Miss);
    assert_eq!(verify::judge(line(0.7999e-3), 1e-3, &none).verdict, Verdict::Miss);
    let listed = verify::listed("hoy:verify:tia:mc_offset_sigma  the pair's bins\n");
    assert_eq!(verify::judge(line(1.2001e-3), 1e-3, &listed).verdict, Verdict::Listed);
}

#[test]
fn kit_terms_are_read_and_a_missing_or_garbled_one_fails() {
    let text = "* globals\n.param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ; poly\n+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02\n";
    assert_eq!(Coefficients::parse(text).unwrap(), KIT);
    assert!(Coefficients::parse(&text.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n", "")).is_err());
    assert!(Coefficients::parse(&text.replace("1.200e-02", "1.2e-0x")).is_err());
    assert!(Coefficients::parse(&text.replace("1.200e-02", "0")).is_err());

    let kit = Path::new(&std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/continuous/models_global.spice");
    let read = Coefficients::parse(&std::fs::read_to_string(kit).unwrap()).unwrap();
    assert_eq!(read, KIT, "the kit's own terms");
}

#[test]
fn seeds_follow_the_first_and_bad_counts_fail() {
    assert_eq!(mc::seeds(7, 3).unwrap(), vec![7, 8, 9]);
    assert!(mc::seeds(0, 3).is_err());
    assert_eq!(mc::parse_count("40").unwrap(), 40);
    for bad in ["0", "-3", "x", "2.5", ""] {
        assert!(mc::parse_count(bad).is_err(), "--mc {bad}");
    }
    assert_eq!(mc::parse_seed("7").unwrap(), 7);
    for bad in ["0", "-1", "seven", "99999999999"] {
        assert!(mc::parse_seed(bad).is_err(), "--seed {bad}");
    }
}

fn hoy(args: &[&str], out: &Path, runs: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_hoy"))
        .args(args)
        .arg("--out")
        .arg(out)
        .arg("--run-dir")
        .arg(runs)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

#[test]
fn bad_monte_carlo_arguments_stop_before_anything_is_written() {
    let folder = tempfile::tempdir().unwrap();
    let (out, runs) = (folder.path().join("verify"), folder.path().join("run"));
    for (args, says) in [
        (vec!["verify", "tia", "--mc", "0", "--seed", "7"], "at least 1"),
        (vec!["verify", "tia", "--mc", "-3", "--seed", "7"], "at least 1"),
        (vec!["verify", "tia", "--mc", "forty", "--seed", "7"], "not a whole number"),
        (vec!["verify", "tia", "--seed", "7"], "--seed needs --mc"),
        (vec!["verify", "tia", "--mc", "4"], "--mc needs --seed"),
        (vec!["verify", "tia", "--mc", "4", "--seed", "0"], "--seed"),
    ] {
        let output = hoy(&args, &out, &runs);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains(says), "{args:?}: {stderr}");
        assert!(!out.exists() && !runs.exists(), "{args:?} wrote into {}", folder.path().display());
    }
}

#[test]
fn one_seed_gives_the_same_text_and_another_seed_other_samples() {
    let folder = tempfile::tempdir().unwrap();
    let run = |name: &str, seed: &str| -> (String, String) {
        let out = folder.path().join(name);
        let output = hoy(&["verify", "tia", "--mc", "2", "--seed", seed, "--jobs", "2"], &out, &folder.path().join(format!("run-{name}")));
        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        let table = std::fs::read_to_string(out.join("monte_carlo.md")).unwrap_or_else(|e| panic!("{e}: {stdout}{}", String::from_utf8_lossy(&output.stderr)));
        (stdout.replace(&out.display().to_string(), "OUT"), table)
    };
    let first = run("first", "11");
    let again = run("again", "11");
    let other = run("other", "12");
    assert_eq!(first, again, "the same seed twice");
    assert_ne!(first.1, other.1, "another seed");
    assert!(first.1.contains("seeds 11 to 12"), "{}", first.1);
    assert!(first.1.starts_with("Generated by `hoy verify tia --mc 2 --seed 11`"), "the datasheet takes the study only with its command on the first line: {}", first.1);
}
