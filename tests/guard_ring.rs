//! The guard-ring deck on the cells that hoy draws, and on copies of the ota with one ring damaged.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DECK: &str = "rules/guard_ring.py";
const DAMAGE: &str = "tests/cases/guard_ring_damage.py";

// Closed rings from the bottom of the ota
const BIAS_RING: usize = 1;
const CASCODE_BIAS_RING: usize = 2;
const PAIR_RINGS: [usize; 2] = [3, 4];
const CASCODE_RINGS: [usize; 2] = [5, 6];
const MIRROR_RING: usize = 7;
const SECOND_STAGE_RING: usize = 8;

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

fn run_python(arguments: &[&Path]) -> Output {
    let interpreter = python();
    Command::new(&interpreter).args(arguments).output().unwrap_or_else(|e| panic!("cannot start {interpreter}: {e}"))
}

fn drawn_ota(folder: &Path) -> PathBuf {
    let run = Command::new(env!("CARGO_BIN_EXE_hoy")).args(["gen", "tia", "--out"]).arg(folder).output().unwrap();
    assert!(run.status.success(), "hoy gen: {}", String::from_utf8_lossy(&run.stderr));
    folder.join("ota.gds")
}

fn deck(gds: &Path) -> (Option<i32>, String, String) {
    let run = run_python(&[Path::new(DECK), gds]);
    (run.status.code(), String::from_utf8_lossy(&run.stdout).into_owned(), String::from_utf8_lossy(&run.stderr).into_owned())
}

struct Damaged {
    path: PathBuf,
    kind: String,
    bounds: [f64; 4],
}

fn damage(clean: &Path, mode: &str, ring: Option<usize>) -> Damaged {
    let path = clean.with_file_name(format!("{mode}_{}.gds", ring.map_or("all".to_string(), |r| r.to_string())));
    let index = ring.map(|r| r.to_string());
    let mut arguments = vec![Path::new(DAMAGE), clean, &path, Path::new(mode)];
    if let Some(index) = &index {
        arguments.push(Path::new(index));
    }
    let run = run_python(&arguments);
    assert!(run.status.success(), "{DAMAGE} {mode}: {}", String::from_utf8_lossy(&run.stderr));
    let text = String::from_utf8(run.stdout).unwrap();
    let fields: Vec<&str> = text.split_whitespace().collect();
    let mut bounds = [0.0; 4];
    if ring.is_some() {
        assert_eq!(fields.len(), 5, "ring line {text:?}");
        for (slot, field) in bounds.iter_mut().zip(&fields[1..]) {
            *slot = field.parse().unwrap();
        }
    }
    Damaged { path, kind: fields.first().unwrap_or(&"").to_string(), bounds }
}

struct Fault {
    device: String,
    x: f64,
    y: f64,
    reason: String,
}

fn faults(stdout: &str) -> Vec<Fault> {
    stdout
        .lines()
        .filter_map(|line| {
            let (device, rest) = line.split_once("gate at (")?;
            let (x, rest) = rest.split_once(", ")?;
            let (y, rest) = rest.split_once(") um")?;
            let (_, reason) = rest.split_once("): ")?;
            Some(Fault { device: device.trim().to_string(), x: x.parse().unwrap(), y: y.parse().unwrap(), reason: reason.to_string() })
        })
        .collect()
}

fn counted(stdout: &str) -> usize {
    let summary = stdout.lines().find(|l| l.starts_with("guard_ring: ")).unwrap_or_else(|| panic!("no summary in {stdout}"));
    let head = summary.strip_suffix(" outside a ring of the right type and supply").unwrap_or_else(|| panic!("summary {summary}"));
    head.rsplit(' ').next().unwrap().parse().unwrap()
}

/// Damages one ring and expects every gate the deck lists to lie inside it, with `reason`.
fn ring_fails(mode: &str, ring: usize, kind: &str, device: &str, reason: &str) {
    let folder = tempfile::tempdir().unwrap();
    let damaged = damage(&drawn_ota(folder.path()), mode, Some(ring));
    assert_eq!(damaged.kind, kind, "ring {ring}");
    let (code, stdout, stderr) = deck(&damaged.path);
    assert_eq!(code, Some(1), "{mode} on ring {ring}: {stdout}{stderr}");
    let listed = faults(&stdout);
    assert!(!listed.is_empty(), "{mode} on ring {ring} names no gate: {stdout}");
    assert_eq!(listed.len(), counted(&stdout));
    let [x0, y0, x1, y1] = damaged.bounds;
    for fault in &listed {
        assert!(fault.x > x0 && fault.x < x1 && fault.y > y0 && fault.y < y1, "gate at ({}, {}) is outside ring {ring}", fault.x, fault.y);
        assert_eq!(fault.device, device);
        assert!(fault.reason.contains(reason), "{}", fault.reason);
    }
}

#[test]
fn drawn_ota_passes() {
    let folder = tempfile::tempdir().unwrap();
    let (code, stdout, stderr) = deck(&drawn_ota(folder.path()));
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert!(faults(&stdout).is_empty(), "{stdout}");
    assert_eq!(counted(&stdout), 0);
    assert!(stdout.contains("9 closed rings (7 p+, 2 n+)"), "{stdout}");
}

#[test]
fn drawn_bias_passes() {
    let folder = tempfile::tempdir().unwrap();
    let gds = drawn_ota(folder.path()).with_file_name("bias.gds");
    let (code, stdout, stderr) = deck(&gds);
    assert_eq!(code, Some(0), "{stdout}{stderr}");
    assert_eq!(counted(&stdout), 0);
    assert!(stdout.contains("107 gates (63 nfet_g5v0d10v5, 44 pfet_g5v0d10v5), 11 closed rings (6 p+, 5 n+)"), "{stdout}");
}

#[test]
fn one_grid_step_gap_opens_a_ring() {
    for ring in PAIR_RINGS.into_iter().chain(CASCODE_RINGS).chain([CASCODE_BIAS_RING]) {
        ring_fails("open", ring, "p+", "nfet_g5v0d10v5", "no closed p+ tap ring");
    }
    ring_fails("open", MIRROR_RING, "n+", "pfet_g5v0d10v5", "no closed n+ tap ring");
}

#[test]
fn ring_of_the_wrong_tap_fails() {
    ring_fails("swap", PAIR_RINGS[1], "p+", "nfet_g5v0d10v5", "not p+ tap outside any n-well");
    ring_fails("swap", SECOND_STAGE_RING, "n+", "pfet_g5v0d10v5", "not n+ tap in the gate's own n-well");
}

#[test]
fn ring_in_another_well_fails() {
    ring_fails("split-well", SECOND_STAGE_RING, "n+", "pfet_g5v0d10v5", "not n+ tap in the gate's own n-well");
}

#[test]
fn gate_across_the_well_edge_fails() {
    let folder = tempfile::tempdir().unwrap();
    let damaged = damage(&drawn_ota(folder.path()), "straddle", Some(MIRROR_RING));
    let (code, stdout, _) = deck(&damaged.path);
    assert_eq!(code, Some(1), "{stdout}");
    let listed = faults(&stdout);
    let across: Vec<&Fault> = listed.iter().filter(|f| f.reason == "straddles the n-well edge").collect();
    assert_eq!(across.len(), 1, "{stdout}");
    assert!(across[0].device.is_empty());
    assert!(stdout.contains("1 across an n-well edge"), "{stdout}");
}

#[test]
fn untied_ring_fails() {
    ring_fails("float", BIAS_RING, "p+", "nfet_g5v0d10v5", "p+ tap ring is on no named net, not VSS");
    ring_fails("float", MIRROR_RING, "n+", "pfet_g5v0d10v5", "n+ tap ring is on no named net, not VDD");
}

#[test]
fn rings_on_the_wrong_supply_fail() {
    let folder = tempfile::tempdir().unwrap();
    let damaged = damage(&drawn_ota(folder.path()), "swap-labels", None);
    let (code, stdout, _) = deck(&damaged.path);
    assert_eq!(code, Some(1), "{stdout}");
    let listed = faults(&stdout);
    assert_eq!(listed.len(), counted(&stdout));
    for (device, reason) in [("nfet_g5v0d10v5", "on VDD, not VSS"), ("pfet_g5v0d10v5", "on VSS, not VDD")] {
        let own: Vec<&Fault> = listed.iter().filter(|f| f.device == device).collect();
        assert!(!own.is_empty(), "no {device} listed");
        assert!(own.iter().all(|f| f.reason.ends_with(reason)), "{stdout}");
    }
}

#[test]
fn unreadable_or_empty_input_cannot_pass() {
    let folder = tempfile::tempdir().unwrap();
    let clean = drawn_ota(folder.path());
    let missing = folder.path().join("missing.gds");
    let truncated = folder.path().join("truncated.gds");
    let bytes = std::fs::read(&clean).unwrap();
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
    let text = folder.path().join("text.gds");
    std::fs::write(&text, "not a layout\n").unwrap();
    let no_gates = damage(&clean, "no-gates", None).path;

    for (path, says) in [(&missing, "cannot read"), (&truncated, "cannot read"), (&text, "cannot read"), (&no_gates, "has no nfet_g5v0d10v5 or pfet_g5v0d10v5 gate")] {
        let (code, stdout, stderr) = deck(path);
        assert_eq!(code, Some(2), "{}: {stdout}{stderr}", path.display());
        assert!(stderr.contains(&path.display().to_string()) && stderr.contains(says), "{stderr}");
    }

    let run = run_python(&[Path::new(DECK), &clean, Path::new("--cell"), Path::new("nocell")]);
    assert_eq!(run.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&run.stderr).contains("has no cell nocell"));
}
