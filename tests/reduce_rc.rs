//! The reduction of Magic's RC netlists on small hand-written cells.

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

const SCRIPT: &str = "rules/reduce_rc.py";
const CASES: &str = "tests/cases/reduce_rc";

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

struct Reduced {
    code: Option<i32>,
    stderr: String,
    text: String,
}

fn reduce(case: &str, tolerance: &str) -> Reduced {
    let folder = tempfile::tempdir().unwrap();
    let output = folder.path().join("out.spice");
    let input = Path::new(CASES).join(case);
    let run = Command::new(python()).arg(SCRIPT).arg(tolerance).arg(&input).arg(&output).output().unwrap();
    Reduced {
        code: run.status.code(),
        stderr: String::from_utf8_lossy(&run.stderr).into_owned(),
        text: std::fs::read_to_string(&output).unwrap_or_default(),
    }
}

/// Elements of one letter, keyed by their two nodes in order
fn elements(text: &str, letter: char) -> BTreeMap<(String, String), f64> {
    let mut found = BTreeMap::new();
    for line in text.lines().filter(|line| line.starts_with(letter)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words.len(), 4, "{line}");
        let number = words[3].trim_end_matches('f').parse::<f64>().unwrap();
        let mut pair = [words[1].to_string(), words[2].to_string()];
        pair.sort();
        let [first, second] = pair;
        found.insert((first, second), number);
    }
    found
}

fn pair(first: &str, second: &str) -> (String, String) {
    (first.to_string(), second.to_string())
}

#[test]
fn chain_through_bare_nodes_becomes_one_resistor() {
    let reduced = reduce("chain.spice", "10");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 2, "{resistors:?}");
    assert!((resistors[&pair("IN", "IN__t1")] - 60.0).abs() < 1e-9);

    // the two 20 ohm pieces in parallel, and the 9.99 ohm piece shorted into the port
    assert!((resistors[&pair("OUT", "OUT__t2")] - 10.0).abs() < 1e-9);
    assert!(reduced.text.contains("X1 OUT__t2 OUT VSS VSS"), "{}", reduced.text);

    let capacitors = elements(&reduced.text, 'C');
    let total: f64 = capacitors.values().sum();
    assert!((total - 5.5).abs() < 1e-9, "{capacitors:?}");
    assert!((capacitors[&pair("OUT", "VSS")] - 1.5).abs() < 1e-9);
}

#[test]
fn node_capacitance_goes_to_the_nearer_end() {
    let reduced = reduce("split.spice", "1");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let capacitors = elements(&reduced.text, 'C');
    assert!((capacitors[&pair("A", "VSS")] - 3.0).abs() < 1e-9, "{capacitors:?}");
    assert!((capacitors[&pair("B", "VSS")] - 1.0).abs() < 1e-9, "{capacitors:?}");
    assert!((elements(&reduced.text, 'R')[&pair("A", "B")] - 40.0).abs() < 1e-9);

    let swapped = reduce("split_swapped.spice", "1");
    assert_eq!(swapped.code, Some(0), "{}", swapped.stderr);
    let capacitors = elements(&swapped.text, 'C');
    assert!((capacitors[&pair("A", "VSS")] - 1.0).abs() < 1e-9, "{capacitors:?}");
    assert!((capacitors[&pair("B", "VSS")] - 3.0).abs() < 1e-9, "{capacitors:?}");
}

#[test]
fn a_resistor_at_the_tolerance_is_kept_and_one_just_under_it_is_shorted() {
    let kept = reduce("at_tolerance.spice", "10");
    assert_eq!(kept.code, Some(0), "{}", kept.stderr);
    assert_eq!(elements(&kept.text, 'R').len(), 1, "{}", kept.text);

    let shorted = reduce("at_tolerance.spice", "10.01");
    assert_eq!(shorted.code, Some(0), "{}", shorted.stderr);
    assert!(elements(&shorted.text, 'R').is_empty(), "{}", shorted.text);
    assert!(shorted.text.contains("X1 VSS A VSS VSS"), "{}", shorted.text);
}

#[test]
fn bad_inputs_fail_and_write_nothing() {
    for (case, tolerance, says) in [
        ("garbled.spice", "10", "cannot read"),
        ("no_subckt.spice", "10", "outside the .subckt"),
        ("negative.spice", "10", "wire resistor of -5"),
        ("missing.spice", "10", "No such file"),
        ("chain.spice", "0", "not above 0"),
        ("chain.spice", "ten", "could not convert"),
    ] {
        let reduced = reduce(case, tolerance);
        assert_eq!(reduced.code, Some(1), "{case} at {tolerance}: {}", reduced.stderr);
        assert!(reduced.stderr.contains(says), "{case} at {tolerance}: {}", reduced.stderr);
        assert!(reduced.text.is_empty(), "{case} at {tolerance}");
    }
}

#[test]
fn a_net_keeps_its_own_named_node() {
    let reduced = reduce("named.spice", "1");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 2, "{resistors:?}");
    assert!((resistors[&pair("SU", "SU__t1")] - 20.0).abs() < 1e-9);
    assert!((resistors[&pair("SU", "SU__t2")] - 40.0).abs() < 1e-9);
}
