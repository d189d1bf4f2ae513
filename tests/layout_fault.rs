//! rules/layout_fault.py: its reading of signoff sim's verdict and of a whole row's points, and the inputs it refuses.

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
    // the whole row: an unknown row is refused before any copy as well
    let (code, text) = run(&["probe", "tests/faults/nowhere.patch", "signoff/tia_full.toml", "tia_loop", "phase_margin"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("probe: FAIL: no patch"), "{text}");
    let (code, text) = run(&["probe", "tests/faults/mim_open.patch", "signoff/tia_full.toml", "tia_loop", "phase_margins"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("probe: FAIL: signoff/tia_full.toml holds 0 rows named phase_margins"), "{text}");
    assert!(!std::path::Path::new("build/layout_faults/probe").exists());
    let (code, _) = run(&["probe", "tests/faults/rf_short.patch"]);
    assert_eq!(code, 2);
    let (code, _) = run(&["--jobs", "2", "probe", "tests/faults/rf_short.patch", "signoff/tia_full.toml", "tia_loop"]);
    assert_eq!(code, 2);
}

// the whole row, against the points of a limits file

const ROW: &str = "tests/cases/layout_fault/row.toml";

fn judge(case: &str, config: &str) -> (i32, String) {
    run(&["--judge", &format!("{CASES}/{case}"), config, "tia_loop", "phase_margin"])
}

#[test]
fn a_row_missed_just_past_its_limit_at_one_point_is_caught_wherever_that_point_comes() {
    let (code, text) = judge("row_missed_last.txt", ROW);
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("caught: row phase_margin missed at 1 of 8 points, worst 44.999 at ff cpar=2.5p temp=125 vdd=3.6"), "{text}");
    let (code, text) = judge("row_missed_first.txt", ROW);
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("caught: row phase_margin missed at 1 of 8 points, worst 44.999 at tt cpar=2.5p temp=-40 vdd=3.0"), "{text}");
    assert_eq!(text.lines().filter(|line| line.contains(": pm_deg = ")).count(), 8, "{text}");
}

#[test]
fn a_row_met_at_every_point_is_a_fault_not_caught() {
    // the least point sits exactly on the limit
    let (code, text) = judge("row_met.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("FAIL: fault not caught: row phase_margin is met at all 8 points, worst 45 at tt cpar=2.5p temp=125 vdd=3.6"), "{text}");
}

#[test]
fn a_point_without_a_finite_margin_fails_the_fault() {
    let (code, text) = judge("row_void.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("FAIL: no pm_deg at ff cpar=2.5p temp=-40 vdd=3.6: the measure fc_hz found nothing"), "{text}");
    let (code, text) = judge("row_nan.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("FAIL: no pm_deg at tt cpar=2.5p temp=125 vdd=3.0"), "{text}");
    let (code, text) = judge("row_short.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("printed 0 lines of tia_loop at tt cpar=2.5p temp=125 vdd=3.0"), "{text}");
    // one point against the eight of the row
    let (code, text) = judge("missed.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("printed 0 lines of tia_loop"), "{text}");
}

#[test]
fn a_missed_verdict_with_every_figure_within_the_limit_fails() {
    let (code, text) = judge("row_disagree.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("says row phase_margin is missed, and 0 of 8 points are outside its limits"), "{text}");
}

#[test]
fn mim_open_is_judged_at_all_thirty_points_of_the_limits() {
    // signoff/tia_full.toml takes the row from the limits file that it includes
    let (code, text) = judge("mim_open_row.txt", "signoff/tia_full.toml");
    assert_eq!(code, 0, "{text}");
    assert_eq!(text.lines().filter(|line| line.contains(": pm_deg = ")).count(), 30, "{text}");
    assert!(text.contains("missed at 30 of 30 points"), "{text}");
    for corner in ["tt", "ss", "ff", "sf", "fs"] {
        assert_eq!(text.lines().filter(|line| line.starts_with(&format!("{corner} cpar=2.5p"))).count(), 6, "{text}");
    }
}

#[test]
fn a_missing_log_row_or_configuration_fails_the_judgement() {
    let (code, text) = judge("absent.txt", ROW);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("No such file"), "{text}");
    let (code, text) = judge("row_missed_last.txt", "tests/cases/layout_fault/nowhere.toml");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("No such file"), "{text}");
    let (code, text) = run(&["--judge", &format!("{CASES}/row_missed_last.txt"), ROW, "tia_loop", "bandwidth"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("holds 0 rows named bandwidth"), "{text}");
    let (code, text) = run(&["--judge", &format!("{CASES}/row_missed_last.txt"), ROW, "tia_ac", "phase_margin"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("reads tia_loop.pm_deg, not bench tia_ac"), "{text}");
    let (code, text) = run(&["--judge", &format!("{CASES}/row_missed_last.txt"), "tests/cases/layout_fault/missed.txt", "tia_loop", "phase_margin"]);
    assert_eq!(code, 1, "{text}");
    let (code, _) = run(&["--judge", &format!("{CASES}/row_missed_last.txt"), ROW]);
    assert_eq!(code, 2);
}
