use std::path::Path;
use std::process::Command;

use hoyampsizer::design::{self, netlist};

#[test]
fn netlist_of_small_tree() {
    let design = design::load(Path::new("tests/cases/small.toml")).unwrap();
    let expected = std::fs::read_to_string("tests/cases/small.spice").unwrap();
    assert_eq!(netlist::write(&design, "pair").unwrap(), expected);
}

#[test]
fn unknown_device_names_file_and_key() {
    let error = design::load(Path::new("tests/cases/nokit_device.toml")).unwrap_err();
    let text = error.to_string();
    assert!(text.starts_with("tests/cases/nokit_device.toml: "), "{text}");
    assert_eq!(error.key, "cell[ota].device[M1].device");
    assert!(text.contains("unknown device nokit_fet"), "{text}");
}

#[test]
fn garbled_size_names_file_key_and_unit() {
    let error = design::load(Path::new("tests/cases/garbled_size.toml")).unwrap_err();
    let text = error.to_string();
    assert!(text.starts_with("tests/cases/garbled_size.toml: "), "{text}");
    assert_eq!(error.key, "cell[ota].device[M1].w");
    assert!(text.contains("size in um"), "{text}");
}

#[test]
fn bad_design_files_fail_at_their_key() {
    let cases = [
        ("off_grid_length", "cell[ota].device[M1].l"),
        ("negative_width", "cell[ota].device[C1].w"),
        ("short_gate", "cell[ota].device[M1]"),
        ("missing_terminal", "cell[ota].device[R1].n"),
        ("unknown_key", "cell[ota].device[M1].fingerz"),
        ("zero_fingers", "cell[ota].device[M1].fingers"),
        ("twice_named", "cell[ota].device[1].name"),
        ("not_toml", ""),
        ("cut_off", ""),
        ("missing_cell", "cell[top].instance[X1].cell"),
        ("resistor_width", "cell[ota].device[R1].w"),
    ];
    for (case, key) in cases {
        let path = format!("tests/cases/bad/{case}.toml");
        let error = design::load(Path::new(&path)).expect_err(case);
        assert_eq!(error.key, key, "{case}: {error}");
        assert!(error.to_string().starts_with(&path), "{case}: {error}");
    }
}

#[test]
fn faults_say_what_was_expected() {
    let cases = [
        ("missing_terminal", "key cell[ota].device[R1].n: missing: expected a net name in quotes for terminal n (res_high_po has the terminals p, n and b)"),
        ("not_toml", "line 2, column 7: not valid TOML (invalid table header, expected `.`, `]]`)"),
        // toml itself gives no reason for a value cut off at the end of the file
        ("cut_off", "line 8, column 5: not valid TOML (the file ends where a value was expected)"),
    ];
    for (case, message) in cases {
        let path = format!("tests/cases/bad/{case}.toml");
        let error = design::load(Path::new(&path)).expect_err(case);
        assert_eq!(error.to_string(), format!("{path}: {message}"), "{case}");
    }
}

#[test]
fn a_missing_pin_of_an_instance_names_the_port_and_its_cell() {
    let text = std::fs::read_to_string("tests/cases/small.toml").unwrap();
    let cut = text.replace("pins = { VSS = \"VSS\", IN", "pins = { IN");
    assert_ne!(cut, text);
    let error = design::parse(Path::new("small.toml"), &cut).unwrap_err();
    assert_eq!(error.to_string(), "small.toml: key cell[pair].instance[S1].pins.VSS: missing: expected a net name in quotes for port VSS of cell stage");
}

#[test]
fn size_just_inside_and_past_the_gate_limit() {
    let text = std::fs::read_to_string("tests/cases/bad/short_gate.toml").unwrap();
    let at_limit = text.replace("l = 0.15", "l = 0.5");
    let past_limit = text.replace("l = 0.15", "l = 0.495");
    assert!(design::parse(Path::new("at_limit"), &at_limit).is_ok());
    assert!(design::parse(Path::new("past_limit"), &past_limit).is_err());
}

#[test]
fn gen_writes_nothing_on_a_bad_design() {
    let scratch = tempfile::tempdir().unwrap();
    for case in ["nokit_device", "garbled_size"] {
        let out = scratch.path().join(case);
        let run = Command::new(env!("CARGO_BIN_EXE_hoy"))
            .args(["gen", "tia", "--design", &format!("tests/cases/{case}.toml"), "--out"])
            .arg(&out)
            .output()
            .unwrap();
        assert!(!run.status.success(), "{case}");
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert!(stderr.contains(&format!("tests/cases/{case}.toml: key cell[ota].device[M1]")), "{stderr}");
        assert!(!out.exists(), "{case} wrote {}", out.display());
    }
}
