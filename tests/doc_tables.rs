//! The size tables of doc/ota.md and doc/bias.md against the design files.

use std::fs;
use std::path::Path;
use std::process::Command;

const SCRIPT: &str = "doc/size_tables.py";
const CASES: &str = "tests/cases/doc_tables";
const FILES: [&str; 5] = ["doc/ota.md", "doc/bias.md", "doc/size_roles.toml", "designs/tia.toml", "designs/bias.toml"];

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

fn run(root: &Path, args: &[&str]) -> (Option<i32>, String) {
    let char = Path::new("build/char").canonicalize().expect("build/char, the char tables");
    let out = Command::new(python()).arg(SCRIPT).args(args).arg("--root").arg(root).arg("--char").arg(&char).output().unwrap();
    (out.status.code(), String::from_utf8_lossy(&out.stderr).into_owned())
}

/// A copy of the documents, the role table and the designs in a folder of its own.
fn copy() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    for file in FILES {
        let target = folder.path().join(file);
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(file, &target).unwrap();
    }
    folder
}

/// The design file with one device's key changed, failing if the text is not there exactly once.
fn edit(root: &Path, design: &str, device: &str, from: &str, to: &str) {
    let path = root.join(design);
    let text = fs::read_to_string(&path).unwrap();
    let head = format!("name = \"{device}\"\n");
    let start = text.find(&head).unwrap_or_else(|| panic!("no device {device} in {design}"));
    assert_eq!(text.matches(&head).count(), 1, "{device} twice in {design}");
    let end = text[start..].find("\n\n").map_or(text.len(), |n| start + n);
    assert_eq!(text[start..end].matches(from).count(), 1, "{from} in {device} of {design}");
    let block = text[start..end].replacen(from, to, 1);
    fs::write(&path, format!("{}{}{}", &text[..start], block, &text[end..])).unwrap();
}

#[test]
fn committed_tables_match_the_designs() {
    let (code, stderr) = run(Path::new("."), &["--check"]);
    assert_eq!(code, Some(0), "{stderr}");
}

#[test]
fn an_unchanged_copy_passes() {
    let folder = copy();
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(0), "{stderr}");
}

#[test]
fn one_more_pair_finger_fails_the_ota_table() {
    let folder = copy();
    edit(folder.path(), "designs/tia.toml", "M1", "fingers = 20", "fingers = 21");
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(1), "{stderr}");
    assert!(stderr.contains("doc/ota.md: a size table differs from the design"), "{stderr}");
    assert!(!stderr.contains("doc/bias.md"), "{stderr}");
    assert!(stderr.contains("+| M1, M2 | nfet_g5v0d10v5 | 10 x 0.9 | 21, 20 |"), "{stderr}");
}

#[test]
fn one_less_output_finger_fails_the_bias_table() {
    let folder = copy();
    edit(folder.path(), "designs/bias.toml", "MPB", "fingers = 10", "fingers = 9");
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(1), "{stderr}");
    assert!(stderr.contains("doc/bias.md: a size table differs from the design"), "{stderr}");
    assert!(stderr.contains("+| MPB | pfet_g5v0d10v5 | 4 x 4 | 9 |"), "{stderr}");
}

#[test]
fn a_width_one_grid_step_wider_fails() {
    let folder = copy();
    edit(folder.path(), "designs/tia.toml", "M6", "w = 10\n", "w = 10.005\n");
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(1), "{stderr}");
    assert!(stderr.contains("+| M6 | pfet_g5v0d10v5 | 10.005 x 0.5 | 2 |"), "{stderr}");
}

#[test]
fn a_longer_resistor_moves_its_value() {
    let folder = copy();
    edit(folder.path(), "designs/bias.toml", "R1", "segments = 1", "segments = 2");
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(1), "{stderr}");
    assert!(stderr.contains("+| R1 | res_high_po | 0.69 x 22 | 2 segments | NS to VSS | core resistor, 21.8 kOhm |"), "{stderr}");
}

#[test]
fn writing_mends_a_stale_copy() {
    let folder = copy();
    edit(folder.path(), "designs/tia.toml", "M7", "fingers = 8", "fingers = 10");
    let (code, stderr) = run(folder.path(), &[]);
    assert_eq!(code, Some(0), "{stderr}");
    let ota = fs::read_to_string(folder.path().join("doc/ota.md")).unwrap();
    assert!(ota.contains("| MB2, M7 | nfet_g5v0d10v5 | 5 x 2 | 2, 10 |"), "{ota}");
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(0), "{stderr}");
}

#[test]
fn a_missing_design_fails() {
    let folder = copy();
    fs::remove_file(folder.path().join("designs/bias.toml")).unwrap();
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stderr.contains("designs/bias.toml: cannot read"), "{stderr}");
}

#[test]
fn a_garbled_design_fails() {
    let folder = copy();
    fs::copy(Path::new(CASES).join("garbled_design.toml"), folder.path().join("designs/tia.toml")).unwrap();
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stderr.contains("designs/tia.toml: not TOML"), "{stderr}");
}

#[test]
fn a_device_without_a_row_fails() {
    let folder = copy();
    let extra = fs::read_to_string(Path::new(CASES).join("extra_device.toml")).unwrap();
    let path = folder.path().join("designs/bias.toml");
    fs::write(&path, fs::read_to_string(&path).unwrap() + &extra).unwrap();
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stderr.contains("holds MX, which no row of bias names"), "{stderr}");
}

#[test]
fn a_table_without_its_end_fails() {
    let folder = copy();
    let path = folder.path().join("doc/ota.md");
    let text = fs::read_to_string(&path).unwrap().replacen("<!-- end of size table -->", "", 1);
    fs::write(&path, text).unwrap();
    let (code, stderr) = run(folder.path(), &["--check"]);
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stderr.contains("has no end line"), "{stderr}");
}

#[test]
fn missing_char_tables_fail() {
    let folder = copy();
    let out = Command::new(python())
        .arg(SCRIPT)
        .arg("--check")
        .arg("--root")
        .arg(folder.path())
        .arg("--char")
        .arg(folder.path().join("build/char"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("res_high_po.csv: cannot read"), "{stderr}");
}
