//! Net capacitance sums on a small hand-written netlist.

use std::path::Path;
use std::process::Command;

const SCRIPT: &str = "rules/net_capacitance.py";
const CASES: &str = "tests/cases/net_capacitance";

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

fn run(case: &str, queries: &[&str]) -> (Option<i32>, String, String) {
    let input = Path::new(CASES).join(case);
    let out = Command::new(python()).arg(SCRIPT).arg(&input).args(queries).output().unwrap();
    (out.status.code(), String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned())
}

#[test]
fn sums_match_the_hand_count() {
    let (code, stdout, stderr) = run("small.spice", &["A", "B", "A/B", "G", "VSS"]);
    assert_eq!(code, Some(0), "{stderr}");
    // A: 1.5 + 2 + 0.25 fF, and C3 with both ends on A left out
    // B: 0.25 + 0.4 fF, the last piece named by its label
    // G: only on a gate, so nothing
    assert_eq!(stdout, "A 3.750 fF\nB 0.650 fF\nA/B 0.250 fF\nG 0.000 fF\nVSS 3.900 fF\n");
}

#[test]
fn missing_file_fails_with_its_name() {
    let (code, stdout, stderr) = run("missing.spice", &["A"]);
    assert_eq!(code, Some(2));
    assert!(stdout.is_empty());
    assert!(stderr.contains("tests/cases/net_capacitance/missing.spice: cannot read"), "{stderr}");
}

#[test]
fn garbled_line_fails_with_file_and_line() {
    let (code, stdout, stderr) = run("garbled.spice", &["A"]);
    assert_eq!(code, Some(2));
    assert!(stdout.is_empty());
    assert!(stderr.contains("tests/cases/net_capacitance/garbled.spice:9: a capacitor needs two nodes and a value"), "{stderr}");
}

#[test]
fn unknown_net_or_pair_fails() {
    let (code, _, stderr) = run("small.spice", &["A", "C"]);
    assert_eq!(code, Some(2));
    assert!(stderr.contains("no node on net C"), "{stderr}");
    let (code, _, stderr) = run("small.spice", &["A/B/VSS"]);
    assert_eq!(code, Some(2));
    assert!(stderr.contains("cannot read the net or pair 'A/B/VSS'"), "{stderr}");
}
