//! rules/layout_fault.py: its reading of signoff sim's verdict, and the inputs it refuses.

use std::process::Command;

const SCRIPT: &str = "rules/layout_fault.py";
const CASES: &str = "tests/cases/layout_fault";

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

fn run(arguments: &[&str]) -> (i32, String) {
    let output = Command::new(python()).arg(SCRIPT).args(arguments).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().unwrap_or(-1), text)
}

#[test]
fn the_row_is_read_as_missed_or_met_and_never_from_another_row() {
    let (code, text) = run(&["--verdict", &format!("{CASES}/missed.txt"), "transimpedance"]);
    assert_eq!((code, text.trim()), (0, "missed"));
    let (code, text) = run(&["--verdict", &format!("{CASES}/met.txt"), "transimpedance"]);
    assert_eq!((code, text.trim()), (0, "met"));
    // bandwidth is met in the same output, and transimpedance is missed
    let (code, text) = run(&["--verdict", &format!("{CASES}/missed.txt"), "bandwidth"]);
    assert_eq!((code, text.trim()), (0, "met"));
}

#[test]
fn no_verdict_or_two_verdicts_for_the_row_fail() {
    let (code, text) = run(&["--verdict", &format!("{CASES}/none.txt"), "transimpedance"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("printed 0 verdicts for row transimpedance"), "{text}");
    let (code, text) = run(&["--verdict", &format!("{CASES}/twice.txt"), "transimpedance"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("printed 2 verdicts"), "{text}");
    let (code, text) = run(&["--verdict", &format!("{CASES}/absent.txt"), "transimpedance"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("No such file"), "{text}");
}

#[test]
fn a_missing_patch_or_configuration_fails_before_any_copy() {
    let (code, text) = run(&["probe", "tests/faults/nowhere.patch", "signoff/tia_full.toml", "tia_ac", "transimpedance", "ff", "3.0", "-40", "2.5p"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("probe: FAIL: no patch"), "{text}");
    let (code, text) = run(&["probe", "tests/faults/rf_short.patch", "signoff/nowhere.toml", "tia_ac", "transimpedance", "ff", "3.0", "-40", "2.5p"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("probe: FAIL: no configuration signoff/nowhere.toml"), "{text}");
    assert!(!std::path::Path::new("build/layout_faults/probe").exists());
    let (code, _) = run(&["probe", "tests/faults/rf_short.patch"]);
    assert_eq!(code, 2);
}
