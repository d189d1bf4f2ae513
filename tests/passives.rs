//! The sizer's resistor and MiM values against ngspice on the kit's own devices.

use std::path::Path;

use hoyampsizer::size::sizer::{At, Passives, RES_W_UM};
use hoyampsizer::spice::{self, Models, Part};

fn tables() -> std::path::PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/char");
    assert!(root.join("res_high_po.csv").is_file(), "no char tables in {}: run `make char` first", root.display());
    root
}

/// One res_high_po segment by an operating point and one MiM by its AC current at 1 MHz.
fn measure(corner: &str, temp_c: f64, l_um: f64, side_um: f64) -> (f64, f64) {
    let models = Models::from_env().unwrap();
    let header = models.header(corner, temp_c, Part::Passive).unwrap();
    let deck = format!(
        "* passives: one resistor segment and one MiM\n{header}\n\
         Vr A 0 dc 1\nXr A 0 0 sky130_fd_pr__res_high_po_1p41 L={l_um}\n\
         Vc C 0 dc 0 ac 1\nXc C 0 sky130_fd_pr__cap_mim_m3_1 W={side_um} L={side_um}\n\
         .control\nop\nlet r_ohm = -1 / i(vr)\nprint r_ohm\nac lin 1 1e6 1e6\nlet c_f = -imag(i(vc)) / (2 * pi * 1e6)\nprint c_f\n.endc\n.end\n"
    );
    let folder = tempfile::tempdir().unwrap();
    let values = spice::run(folder.path(), "passives", &deck).unwrap().values().unwrap();
    (values["r_ohm"], values["c_f"])
}

#[test]
fn resistor_and_mim_match_ngspice_at_three_corners() {
    let passives = Passives::load(&tables()).unwrap();
    for (corner, temp_c, rescap) in [("tt", 27.0, "nom"), ("ss", 125.0, "high"), ("ff", -40.0, "low")] {
        let at = At::new(corner, temp_c, 3.3, rescap);

        // Rz and Cc of the committed design
        let (l_um, side_um) = (9.525, 9.85);
        let (r_spice, c_spice) = measure(corner, temp_c, l_um, side_um);
        eprintln!("{corner}, {temp_c} C: R {r_spice} Ohm, C {c_spice} F");
        let r = passives.resistor(&at, l_um, 1).unwrap();
        let c = passives.capacitor(&at, side_um).unwrap();
        assert!((r / r_spice - 1.0).abs() < 0.005, "{corner}: R {r} against {r_spice}");
        assert!((c / c_spice - 1.0).abs() < 0.005, "{corner}: C {c} against {c_spice}");
    }
    assert_eq!(RES_W_UM, 1.41);
}

#[test]
fn the_values_in_the_ota_note_hold() {
    // doc/ota.md gives Cc = 0.206 pF and Rz = 6.04 kOhm at tt, 27 C by the kit's formulas
    let (r, c) = measure("tt", 27.0, 25.0, 10.0);
    assert!((r / 6.04e3 - 1.0).abs() < 0.01, "Rz {r}");
    assert!((c / 0.206e-12 - 1.0).abs() < 0.01, "Cc {c}");
}
