//! The reduction of signoff's RC extraction (rules/reduce_rc.py) on small hand-written cells.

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
    reduce_with(case, &[tolerance])
}

fn reduce_with(case: &str, arguments: &[&str]) -> Reduced {
    let folder = tempfile::tempdir().unwrap();
    let output = folder.path().join("out.spice");
    let input = Path::new(CASES).join(case);
    let run = Command::new(python()).arg(SCRIPT).args(arguments).arg(&input).arg(&output).output().unwrap();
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

fn close(found: f64, wanted: f64) -> bool {
    (found - wanted).abs() < 1e-4 * wanted.abs().max(1e-12)
}

#[test]
fn chain_through_bare_nodes_becomes_one_resistor_of_their_sum() {
    let reduced = reduce("chain.spice", "10");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 2, "{resistors:?}");
    assert!(close(resistors[&pair("IN", "IN__x0_1")], 60.0), "{resistors:?}");

    // the two 20 ohm pieces in parallel, and the 9.99 ohm piece shorted into the port
    assert!(close(resistors[&pair("OUT", "OUT__x1_0")], 10.0), "{resistors:?}");
    assert!(reduced.text.contains("X1 OUT__x1_0 OUT VSS VSS"), "{}", reduced.text);
}

#[test]
fn capacitance_of_removed_nodes_is_conserved() {
    let reduced = reduce("chain.spice", "10");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let capacitors = elements(&reduced.text, 'C');
    let total: f64 = capacitors.values().sum();
    assert!(close(total, 5.5), "{capacitors:?}");
    // IN__n1 goes first: 1 fF to IN and 1 fF to IN__n2; IN__n2's 3 fF then splits 1 : 2
    // between IN (40 ohm away) and the gate (20 ohm away)
    assert!(close(capacitors[&pair("IN", "VSS")], 2.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("IN__x0_1", "VSS")], 2.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("OUT", "VSS")], 1.5), "{capacitors:?}");
}

#[test]
fn node_capacitance_goes_to_the_nearer_end_in_both_orders() {
    let reduced = reduce("split.spice", "0");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let capacitors = elements(&reduced.text, 'C');
    assert!(close(capacitors[&pair("A", "VSS")], 3.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("B", "VSS")], 1.0), "{capacitors:?}");
    assert!(close(elements(&reduced.text, 'R')[&pair("A", "B")], 40.0));

    let swapped = reduce("split_swapped.spice", "0");
    assert_eq!(swapped.code, Some(0), "{}", swapped.stderr);
    let capacitors = elements(&swapped.text, 'C');
    assert!(close(capacitors[&pair("A", "VSS")], 1.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("B", "VSS")], 3.0), "{capacitors:?}");
}

#[test]
fn a_star_of_three_becomes_the_triangle_of_the_hand_calculation() {
    // 10, 20 and 30 ohm: each triangle side is (10*20 + 20*30 + 30*10) / the opposite arm
    let reduced = reduce("star.spice", "0");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 3, "{resistors:?}");
    assert!(close(resistors[&pair("N__x0_1", "N__x1_1")], 1100.0 / 30.0), "{resistors:?}");
    assert!(close(resistors[&pair("N__x1_1", "N__x2_1")], 1100.0 / 10.0), "{resistors:?}");
    assert!(close(resistors[&pair("N__x0_1", "N__x2_1")], 1100.0 / 20.0), "{resistors:?}");
    // 6 fF in conductance shares 6 : 3 : 2 over 11
    let capacitors = elements(&reduced.text, 'C');
    assert!(close(capacitors[&pair("N__x0_1", "VSS")], 36.0 / 11.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("N__x1_1", "VSS")], 18.0 / 11.0), "{capacitors:?}");
    assert!(close(capacitors[&pair("N__x2_1", "VSS")], 12.0 / 11.0), "{capacitors:?}");
}

#[test]
fn a_bare_node_of_four_neighbours_stays_under_its_own_name() {
    let reduced = reduce("four.spice", "0");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 4, "{resistors:?}");
    assert!(close(resistors[&pair("N__n1", "N__x3_1")], 40.0), "{resistors:?}");
    assert!(close(elements(&reduced.text, 'C')[&pair("N__n1", "VSS")], 6.0));
}

#[test]
fn ports_terminals_and_named_nodes_are_never_removed() {
    let reduced = reduce("named.spice", "0");
    assert_eq!(reduced.code, Some(0), "{}", reduced.stderr);
    let resistors = elements(&reduced.text, 'R');
    assert_eq!(resistors.len(), 2, "{resistors:?}");
    assert!(close(resistors[&pair("SU", "SU__x0_1")], 20.0), "{resistors:?}");
    assert!(close(resistors[&pair("SU", "SU__x1_1")], 40.0), "{resistors:?}");
    assert!(reduced.text.contains("X1 A SU__x1_1 VSS VSS"), "{}", reduced.text);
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
fn a_net_named_to_short_loses_its_wires_and_only_those() {
    let kept = reduce("supply.spice", "0");
    assert_eq!(kept.code, Some(0), "{}", kept.stderr);
    assert_eq!(elements(&kept.text, 'R').len(), 2, "{}", kept.text);

    let shorted = reduce_with("supply.spice", &["--short", "VSS", "0"]);
    assert_eq!(shorted.code, Some(0), "{}", shorted.stderr);
    assert!(elements(&shorted.text, 'R').is_empty(), "{}", shorted.text);
    assert!(shorted.text.contains("X1 A A VSS VSS"), "{}", shorted.text);
    // 1 fF between two VSS pieces is inside VSS now; 2 fF to A stays
    let capacitors = elements(&shorted.text, 'C');
    assert_eq!(capacitors.len(), 1, "{capacitors:?}");
    assert!(close(capacitors[&pair("A", "VSS")], 2.0), "{capacitors:?}");

    // a net under --short is shorted whole, but never into another net
    let across = reduce_with("two_nets.spice", &["--short", "A", "0"]);
    assert_eq!(across.code, Some(1), "{}", across.stderr);
    assert!(across.stderr.contains("joins A and B, two nets"), "{}", across.stderr);
    let under = reduce("two_nets.spice", "2");
    assert_eq!(under.code, Some(1), "{}", under.stderr);
    let kept = reduce("two_nets.spice", "1");
    assert_eq!(kept.code, Some(0), "{}", kept.stderr);
    assert!(close(elements(&kept.text, 'R')[&pair("A", "B")], 1.0));
}

#[test]
fn two_extractions_that_number_pieces_apart_give_the_same_text() {
    let first = reduce("chain.spice", "10");
    let second = reduce("renumbered.spice", "10");
    assert_eq!(first.code, Some(0), "{}", first.stderr);
    assert_eq!(second.code, Some(0), "{}", second.stderr);
    assert_eq!(first.text, second.text);
}

#[test]
fn bad_inputs_fail_with_file_and_line_and_write_nothing() {
    for (case, arguments, says) in [
        ("garbled.spice", &["10"][..], "garbled.spice: line 5: cannot read"),
        ("garbled_value.spice", &["10"][..], "garbled_value.spice: line 4: cannot read the value '2ff'"),
        ("no_subckt.spice", &["10"][..], "line 2: outside the .subckt"),
        ("negative.spice", &["10"][..], "line 5: a wire resistor of -5 ohm"),
        ("floating_piece.spice", &["0"][..], "the piece A__n9 has capacitance and no wire"),
        ("island.spice", &["0"][..], "has capacitance and no wire left to its net"),
        ("missing.spice", &["10"][..], "missing.spice: [Errno 2] No such file"),
        ("chain.spice", &["-1"][..], "under 0"),
        ("chain.spice", &["ten"][..], "could not convert"),
        ("chain.spice", &["--short", "VDD", "0"][..], "--short names VDD, which is not a port"),
    ] {
        let reduced = reduce_with(case, arguments);
        assert_eq!(reduced.code, Some(1), "{case} {arguments:?}: {}", reduced.stderr);
        assert!(reduced.stderr.contains(says), "{case} {arguments:?}: {}", reduced.stderr);
        assert!(reduced.text.is_empty(), "{case} {arguments:?}");
    }
}
