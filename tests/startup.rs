//! The start-up bench: its IB2 replica, its probe of SU, and a run on the generated netlists.

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use hoyampsizer::spice::Models;
use hoyampsizer::bench::{self, Point};

fn point(corner: &str, temp_c: f64, vdd_v: f64) -> Point {
    Point { corner: corner.to_string(), rescap: hoyampsizer::pdk::passive_corner(corner).unwrap().to_string(), temp_c, vdd_v, cpar_f: 2.5e-12, ib_a: 10e-6, ib2_a: 10e-6 }
}

fn startup(cells: &Path, at: &Point) -> anyhow::Result<BTreeMap<String, f64>> {
    let runs = tempfile::tempdir().unwrap();
    bench::simulate_cells(&Models::from_env().unwrap(), Path::new("benches"), cells, &["tia.spice"], runs.path(), 1, at, &["tia_startup"])
}

/// A stand-in from `tests/cases/startup` as the tia cell, with IB2 set to `after` once the
/// supply has ramped.
fn stand_in(case: &str, after: &str) -> tempfile::TempDir {
    let text = std::fs::read_to_string(Path::new("tests/cases/startup").join(case)).unwrap();
    assert!(text.contains(".param ib2_after=10u"), "{case} has no ib2_after to set");
    let cells = tempfile::tempdir().unwrap();
    std::fs::write(cells.path().join("tia.spice"), text.replace(".param ib2_after=10u", &format!(".param ib2_after={after}"))).unwrap();
    cells
}

fn near(values: &BTreeMap<String, f64>, name: &str, expected: f64, tolerance: f64) {
    let value = *values.get(name).unwrap_or_else(|| panic!("no figure {name} in {values:?}"));
    assert!((value / expected - 1.0).abs() < tolerance, "{name} = {value}, expected {expected}");
}

#[test]
fn the_replica_reads_ib2_and_its_ratio_to_the_operating_point() {
    let values = startup(stand_in("known_ib2.spice", "10u").path(), &point("tt", 27.0, 3.3)).unwrap();
    near(&values, "tia_startup.ib2_op_a", 10e-6, 1e-3);
    near(&values, "tia_startup.ib2_fast_a", 10e-6, 1e-3);
    near(&values, "tia_startup.ib2_slow_ratio", 1.0, 1e-3);
    near(&values, "tia_startup.vref_fast_v", 1.5, 1e-3);
    near(&values, "tia_startup.su_v", 20e-3, 1e-3);
}

#[test]
fn an_ib2_just_past_the_window_and_a_dead_one_read_as_such() {
    // 2.5 % low, just past the rows' 2 %, and the PTAT share alone
    for (after, ratio) in [("9.75u", 0.975), ("4u", 0.4)] {
        let values = startup(stand_in("known_ib2.spice", after).path(), &point("tt", 27.0, 3.3)).unwrap();
        near(&values, "tia_startup.ib2_op_a", 10e-6, 1e-3);
        near(&values, "tia_startup.ib2_fast_ratio", ratio, 1e-3);
        near(&values, "tia_startup.ib2_slow_ratio", ratio, 1e-3);
    }
}

#[test]
fn a_read_out_without_su_fails() {
    let text = format!("{:#}", startup(stand_in("no_su.spice", "10u").path(), &point("tt", 27.0, 3.3)).expect_err("no SU to probe"));
    assert!(text.contains("tia_startup") && text.contains("xbias.su"), "{text}");
}

#[test]
fn the_generated_read_out_starts_at_typical() {
    let cells = tempfile::tempdir().unwrap();
    let status = Command::new(env!("CARGO_BIN_EXE_hoy")).args(["gen", "tia", "--out"]).arg(cells.path()).status().unwrap();
    assert!(status.success(), "hoy gen: {status}");
    let values = startup(cells.path(), &point("tt", 27.0, 3.3)).unwrap();
    for (name, low, high) in [
        ("vref_fast_v", 1.35, 1.65),
        ("vref_slow_v", 1.35, 1.65),
        ("su_v", 0.0, 0.1),
        ("ib2_op_a", 9.5e-6, 10.5e-6),
        ("ib2_fast_ratio", 0.99, 1.01),
        ("ib2_slow_ratio", 0.99, 1.01),
    ] {
        let value = values[&format!("tia_startup.{name}")];
        assert!(value > low && value < high, "{name} = {value}, expected between {low} and {high}");
    }
}

#[test]
fn the_replica_in_the_deck_is_the_design_s_mb2() {
    let deck = std::fs::read_to_string("benches/tia_startup.sp").unwrap();
    let line = deck.lines().find(|l| l.starts_with("XMB2R ")).expect("tia_startup has no MB2 replica");
    let value = |key: &str| -> f64 {
        let word = line.split_whitespace().find(|w| w.starts_with(&format!("{key}="))).unwrap_or_else(|| panic!("the replica has no {key}: {line}"));
        word[key.len() + 1..].parse().unwrap()
    };
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    let mb2 = design.cell("ota").unwrap().mos("MB2").unwrap();
    assert_eq!((value("W"), value("L"), value("m")), (mb2.w as f64 / 1e3, mb2.l as f64 / 1e3, mb2.fingers as f64), "{line}");
}
