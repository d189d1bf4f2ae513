//! Whole writes of `hoy gen`, and the checks of char, size and verify that run before any ngspice run.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{Duration, Instant};

use hoyampsizer::gen::{self, View};
use hoyampsizer::spice::check_writable;

/// Old behaviour was a first search of 129 s, or every char job, before the failure.
const FAST: Duration = Duration::from_secs(10);

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn hoy(args: &[&str], paths: &[&Path], pdk_root: Option<&Path>) -> (Output, Duration) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hoy"));
    command.args(args).args(paths).current_dir(root());
    match pdk_root {
        Some(folder) => command.env("PDK_ROOT", folder),
        None => command.env_remove("PDK_ROOT"),
    };
    let started = Instant::now();
    let output = command.output().unwrap();
    (output, started.elapsed())
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A"))
}

/// Every file under `folder` with its bytes, and every folder as an empty entry.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    let mut all = BTreeMap::new();
    let mut folders = vec![folder.to_path_buf()];
    while let Some(dir) = folders.pop() {
        for entry in std::fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            let key = path.strip_prefix(folder).unwrap().to_path_buf();
            if path.is_dir() {
                all.insert(key, None);
                folders.push(path);
            } else {
                all.insert(key, Some(std::fs::read(&path).unwrap()));
            }
        }
    }
    all
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

fn committed_views() -> Vec<View> {
    // relative, as `hoy gen` names it in each netlist's first line
    assert_eq!(std::env::current_dir().unwrap(), root());
    let design = hoyampsizer::design::load(Path::new("designs/tia.toml")).unwrap();
    gen::views(&design).unwrap()
}

// hoy gen

#[test]
fn gen_failing_part_way_leaves_the_old_views() {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("tia");
    let (first, _) = hoy(&["gen", "tia", "--out"], &[&out], Some(&pdk_root()));
    assert!(first.status.success(), "{}", stderr(&first));
    let old = snapshot(&out);
    assert_eq!(old.len(), 10, "{:?}", old.keys());

    // a new design whose sixth view cannot be written, after five that can
    let mut views = committed_views();
    for view in &mut views {
        view.bytes.extend_from_slice(b"\n* new\n");
    }
    views[5].file = "no_such_folder/bias.lef".to_string();
    let error = format!("{:#}", gen::write(&views, &out).unwrap_err());
    assert!(error.contains("no_such_folder/bias.lef"), "{error}");
    assert!(error.contains(&format!("{} was left as it was", out.display())), "{error}");
    assert!(snapshot(&out) == old, "{} changed", out.display());
    assert_eq!(names(scratch.path()), ["tia"]);
}

#[test]
fn gen_replaces_the_whole_output_folder() {
    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("tia");
    std::fs::create_dir_all(out.join("tia.gds")).unwrap();
    std::fs::write(out.join("stale.lef"), "old\n").unwrap();
    let (run, _) = hoy(&["gen", "tia", "--out"], &[&out], Some(&pdk_root()));
    assert!(run.status.success(), "{}", stderr(&run));
    let expected: BTreeMap<PathBuf, Option<Vec<u8>>> = committed_views().into_iter().map(|v| (PathBuf::from(v.file), Some(v.bytes))).collect();
    assert!(snapshot(&out) == expected, "{:?}", snapshot(&out).keys());
    assert_eq!(names(scratch.path()), ["tia"]);
}

#[test]
fn gen_below_a_regular_file_makes_nothing() {
    let scratch = tempfile::tempdir().unwrap();
    let file = scratch.path().join("file");
    std::fs::write(&file, "kept\n").unwrap();
    for out in [file.join("tia"), file.clone()] {
        let (run, _) = hoy(&["gen", "tia", "--out"], &[&out], Some(&pdk_root()));
        assert!(!run.status.success(), "{}", out.display());
        assert!(stderr(&run).contains(&format!("{} was left as it was", out.display())), "{}", stderr(&run));
        assert_eq!(std::fs::read_to_string(&file).unwrap(), "kept\n");
        assert_eq!(names(scratch.path()), ["file"]);
    }
}

// the folder check

#[test]
fn folder_check_removes_what_it_made() {
    let scratch = tempfile::tempdir().unwrap();
    check_writable(&scratch.path().join("a/b/c"), "output folder").unwrap();
    assert!(names(scratch.path()).is_empty());
    check_writable(scratch.path(), "output folder").unwrap();
    assert!(names(scratch.path()).is_empty());

    std::fs::write(scratch.path().join("file"), "").unwrap();
    for below in ["file", "file/a", "file/a/b"] {
        let error = format!("{:#}", check_writable(&scratch.path().join(below), "run folder").unwrap_err());
        assert!(error.contains("the run folder"), "{error}");
    }
    assert_eq!(names(scratch.path()), ["file"]);
}

// hoy char

#[test]
fn char_into_a_folder_that_cannot_be_made_fails_before_any_run() {
    let scratch = tempfile::tempdir().unwrap();
    let file = scratch.path().join("file");
    std::fs::write(&file, "").unwrap();
    let (good, below) = (scratch.path().join("good"), file.join("below"));
    for (out, run_dir, expected) in [(&below, &good, "output folder"), (&good, &below, "run folder")] {
        let (run, took) = hoy(&["char", "--dev", "nfet_g5v0d10v5", "--jobs", "2", "--out"], &[out, Path::new("--run-dir"), run_dir], Some(&pdk_root()));
        assert!(!run.status.success());
        assert!(stderr(&run).contains(&format!("cannot make the {expected} {}", below.display())), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert_eq!(names(scratch.path()), ["file"]);
    }
}

#[test]
fn char_without_the_kit_fails_before_any_run() {
    let scratch = tempfile::tempdir().unwrap();
    let (out, run_dir) = (scratch.path().join("out"), scratch.path().join("run"));
    for (pdk, expected) in [(None, "PDK_ROOT is not set"), (Some(scratch.path()), "PDK_ROOT=")] {
        let (run, took) = hoy(&["char", "--dev", "nfet_g5v0d10v5", "--jobs", "2", "--out"], &[&out, Path::new("--run-dir"), &run_dir], pdk);
        assert!(!run.status.success());
        assert!(stderr(&run).contains(expected), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert!(names(scratch.path()).is_empty(), "{:?}", names(scratch.path()));
    }
}

// hoy size

fn size_in(out: &Path, design: &Path, pdk: Option<&Path>) -> (Output, Duration) {
    let tables = root().join("build/char");
    assert!(tables.join("nfet_g5v0d10v5/ss_125c.csv").is_file(), "no char tables in {}: run `make char` first", tables.display());
    hoy(&["size", "tia", "specs/qpc_readout.toml", "--jobs", "2", "--tables"], &[&tables, Path::new("--out"), out, Path::new("--design"), design], pdk)
}

#[test]
fn size_without_the_kit_fails_before_the_first_search() {
    let scratch = tempfile::tempdir().unwrap();
    let empty = tempfile::tempdir().unwrap();
    let (out, design) = (scratch.path().join("size"), scratch.path().join("tia.toml"));
    std::fs::write(&design, "kept\n").unwrap();
    for (pdk, expected) in [(None, "PDK_ROOT is not set"), (Some(empty.path()), "PDK_ROOT=")] {
        let (run, took) = size_in(&out, &design, pdk);
        assert!(!run.status.success());
        assert!(stderr(&run).contains(expected), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert_eq!(names(scratch.path()), ["tia.toml"]);
        assert_eq!(std::fs::read_to_string(&design).unwrap(), "kept\n");
    }
}

#[test]
fn size_into_folders_that_cannot_be_made_fails_before_the_first_search() {
    let scratch = tempfile::tempdir().unwrap();
    let file = scratch.path().join("file");
    std::fs::write(&file, "").unwrap();
    let (out, design) = (scratch.path().join("size"), scratch.path().join("tia.toml"));
    std::fs::write(&design, "kept\n").unwrap();
    let below = file.join("below");
    for (out, design, expected) in [(&below, &design, "output folder"), (&out, &below.join("tia.toml"), "design file's folder")] {
        let (run, took) = size_in(out, design, Some(&pdk_root()));
        assert!(!run.status.success());
        assert!(stderr(&run).contains(&format!("cannot make the {expected} {}", below.display())), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert_eq!(names(scratch.path()), ["file", "tia.toml"]);
    }
}

// hoy verify

#[test]
fn verify_without_the_kit_writes_no_netlist() {
    let scratch = tempfile::tempdir().unwrap();
    let empty = tempfile::tempdir().unwrap();
    let (out, run_dir) = (scratch.path().join("verify"), scratch.path().join("run"));
    for (pdk, expected) in [(None, "PDK_ROOT is not set"), (Some(empty.path()), "PDK_ROOT=")] {
        let (run, took) = hoy(&["verify", "tia", "--jobs", "2", "--out"], &[&out, Path::new("--run-dir"), &run_dir], pdk);
        assert!(!run.status.success());
        assert!(stderr(&run).contains(expected), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert!(names(scratch.path()).is_empty(), "{:?}", names(scratch.path()));
    }
}

#[test]
fn verify_into_a_folder_that_cannot_be_made_writes_no_netlist() {
    let scratch = tempfile::tempdir().unwrap();
    let file = scratch.path().join("file");
    std::fs::write(&file, "").unwrap();
    let (good, below) = (scratch.path().join("good"), file.join("below"));
    for (out, run_dir, expected) in [(&below, &good, "output folder"), (&good, &below, "run folder")] {
        let (run, took) = hoy(&["verify", "tia", "--jobs", "2", "--out"], &[out, Path::new("--run-dir"), run_dir], Some(&pdk_root()));
        assert!(!run.status.success());
        assert!(stderr(&run).contains(&format!("cannot make the {expected} {}", below.display())), "{}", stderr(&run));
        assert!(took < FAST, "{took:?}");
        assert_eq!(names(scratch.path()), ["file"]);
    }
}
