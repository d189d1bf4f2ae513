//! The bias cell's operating-point bench on the netlist that hoy gen writes.

use std::path::Path;
use std::process::Command;

use hoyampsizer::spice::{self, Models, Part};

fn bias_op(corner: &str, temp_c: f64, vdd: f64) -> std::collections::BTreeMap<String, f64> {
    let cells = tempfile::tempdir().unwrap();
    let status = Command::new(env!("CARGO_BIN_EXE_hoy")).args(["gen", "tia", "--out"]).arg(cells.path()).status().unwrap();
    assert!(status.success(), "hoy gen: {status}");
    let netlist = cells.path().join("bias.spice");
    assert!(netlist.is_file(), "hoy gen wrote no bias.spice");

    let bench = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/bias_op.sp")).unwrap();
    let (title, rest) = bench.split_once('\n').unwrap();
    let passive = hoyampsizer::pdk::passive_corner(corner).unwrap();
    let header = Models::from_env().unwrap().header_of(corner, passive, temp_c, &[Part::Mos, Part::Passive]).unwrap();
    let deck = format!("{title}\n{header}.param vdd={vdd}\n.include \"{}\"\n{rest}", netlist.display());
    let runs = tempfile::tempdir().unwrap();
    spice::run(runs.path(), "bias_op", &deck).unwrap().values().unwrap()
}

#[test]
fn bias_op_gives_both_currents_and_vref_at_typical() {
    let values = bias_op("tt", 27.0, 3.3);
    for (name, low, high) in [("ibias_a", 9.5e-6, 10.5e-6), ("ib2_a", 9.5e-6, 10.5e-6), ("vref_v", 1.35, 1.65), ("su_v", 0.0, 0.3)] {
        let value = values[name];
        assert!(value > low && value < high, "{name} = {value}, expected between {low} and {high}");
    }
}

#[test]
fn ib_grows_with_temperature_and_ib2_stays_flat() {
    let cold = bias_op("tt", -40.0, 3.3);
    let hot = bias_op("tt", 125.0, 3.3);
    // a weak-inversion core follows n UT / R: about 398 / 233 K, less the resistor's own rise
    let ib = hot["ibias_a"] / cold["ibias_a"];
    assert!(ib > 1.4 && ib < 1.7, "IB rose by {ib}");
    let ib2 = hot["ib2_a"] / cold["ib2_a"];
    assert!((ib2 - 1.0).abs() < 0.05, "IB2 moved by {ib2}");
}

#[test]
fn the_bias_benches_load_ib_with_the_ota_s_stack() {
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    let ota = design.cell("ota").unwrap();
    for deck in ["benches/bias_op.sp", "benches/bias_startup.sp", "benches/predict_bias.sp"] {
        let text = std::fs::read_to_string(deck).unwrap();
        for (name, nets) in [("MBC", "IBD IBD IBL VSS"), ("MB", "IBL IBL VSS VSS")] {
            let line = text.lines().find(|l| l.starts_with(&format!("X{name} "))).unwrap_or_else(|| panic!("{deck} has no copy of {name}"));
            assert!(line.contains(nets), "{deck}: {line}");
            let value = |key: &str| -> f64 {
                let word = line.split_whitespace().find(|w| w.starts_with(&format!("{key}="))).unwrap();
                word[key.len() + 1..].parse().unwrap()
            };
            let device = ota.mos(name).unwrap();
            assert_eq!((value("W"), value("L"), value("m")), (device.w as f64 / 1e3, device.l as f64 / 1e3, device.fingers as f64), "{deck}: {line}");
        }
    }
}
