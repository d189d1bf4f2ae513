//! rules/compare_rc.py on a one-bench project: a divider whose reduced and full netlists differ.

use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "rules/compare_rc.py";
const CASES: &str = "tests/cases/compare_rc";

fn python() -> String {
    std::env::var("PYTHON_EXE").ok().filter(|p| !p.is_empty()).unwrap_or_else(|| "/opt/eda/bin/python3".to_string())
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// A project folder with the last sign-off's values and reduced runs: the gain at tt and ff
struct Project {
    folder: tempfile::TempDir,
}

impl Project {
    fn new(tt: f64, ff: f64) -> Project {
        let folder = tempfile::tempdir().unwrap();
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES);
        for name in ["fake.toml", "fake_max.toml", "bounds.toml"] {
            std::fs::copy(cases.join(name), folder.path().join(name)).unwrap();
        }
        copy_tree(&cases.join("full"), &folder.path().join("full"));
        copy_tree(&cases.join("full_low"), &folder.path().join("full_low"));
        let spec = folder.path().join("build/signoff/fake/spec");
        copy_tree(&cases.join("spec"), &spec);
        let project = Project { folder };
        project.write_values(&format!(
            "row,where,value,unit,netlist\ngain_least,tt temp=27 vdd=3.0,{tt},,layout\ngain_least,ff temp=27 vdd=3.0,{ff},,layout\n\
             gain_greatest,tt temp=27 vdd=3.0,{tt},,layout\ngain_greatest,ff temp=27 vdd=3.0,{ff},,layout\n\
             gain_stretch,tt temp=27 vdd=3.0,{tt},,layout\ngain_mismatch,tt sample 1,nan,,layout\n"
        ));
        // the reduced runs print what the reduced divider gives
        for (corner, gain) in [("tt", tt), ("ff", ff)] {
            let log = format!("Circuit: * amp_bench at {corner}\ngain = {gain:.10e}\n");
            std::fs::write(project.spec().join(format!("amp_bench/{corner}_temp_27_vdd_3.0/run.log")), log).unwrap();
        }
        project
    }

    fn spec(&self) -> PathBuf {
        self.folder.path().join("build/signoff/fake/spec")
    }

    fn write_values(&self, text: &str) {
        std::fs::write(self.spec().join("values.csv"), text).unwrap();
    }

    fn set_bounds(&self, under: f64, over: f64) {
        let text = format!("[[bound]]\nfigure = \"amp_bench.gain\"\nrelative = false\nunder = {under}\nover = {over}\n");
        std::fs::write(self.folder.path().join("bounds.toml"), text).unwrap();
    }

    fn run(&self, config: &str, full: &str) -> (i32, String) {
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join(SCRIPT);
        let output = Command::new(python())
            .arg(script)
            .args(["--jobs", "2", config, "bounds.toml", full])
            .current_dir(self.folder.path())
            .output()
            .unwrap();
        let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
        (output.status.code().unwrap_or(-1), text)
    }
}

fn verdict_line<'a>(text: &'a str, row: &str) -> &'a str {
    text.lines().find(|line| line.starts_with(&format!("| {row} |"))).unwrap_or_else(|| panic!("no line for {row} in\n{text}"))
}

#[test]
fn a_difference_within_the_bound_passes_and_both_figures_are_printed() {
    // reduced 0.5 against the full divider's 1002 / 2002
    let project = Project::new(0.5, 0.6);
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 0, "{text}");
    let line = verdict_line(&text, "gain_least");
    assert!(line.contains("| tt temp=27 vdd=3.0 | 0.5 | 0.5004995 | -0.0004995 |"), "{line}");
    assert!(line.ends_with("| met |"), "{line}");
    assert!(text.contains("gain_stretch: stretch, gates nothing; not run"), "{text}");
    assert!(text.contains("gain_mismatch: 40 mismatch samples; not compared"), "{text}");
}

#[test]
fn a_difference_just_past_the_bound_fails_on_either_side() {
    let project = Project::new(0.5, 0.6);
    project.set_bounds(0.00049, 0.001);
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_least").contains("reads further under the full figure than the bound"), "{text}");

    // the full divider at 998 / 1998 lies 0.0005 under the reduced 0.5
    project.set_bounds(0.001, 0.00049);
    let (code, text) = project.run("fake.toml", "full_low");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_least").contains("reads further over the full figure than the bound"), "{text}");
    project.set_bounds(0.001, 0.00051);
    let (code, text) = project.run("fake.toml", "full_low");
    assert_eq!(code, 0, "{text}");
}

#[test]
fn the_worst_point_is_the_least_for_a_minimum_and_the_greatest_for_a_maximum_in_both_orders() {
    for (tt, ff, least, greatest) in [(0.5, 0.6, "tt", "ff"), (0.6, 0.5, "ff", "tt")] {
        let project = Project::new(tt, ff);
        let (_, text) = project.run("fake.toml", "full");
        assert!(verdict_line(&text, "gain_least").contains(&format!("| least | {least} temp=27")), "{text}");
        let (_, text) = project.run("fake_max.toml", "full");
        assert!(verdict_line(&text, "gain_greatest").contains(&format!("| greatest | {greatest} temp=27")), "{text}");
    }
}

#[test]
fn the_worst_reduced_figure_is_held_to_the_limit_tightened_by_the_unsafe_bound() {
    // a maximum of 0.6005 is tightened by "under" to 0.5995, past the greatest reduced 0.6
    let project = Project::new(0.5, 0.6);
    std::fs::write(project.folder.path().join("fake_max.toml"), "name = \"fake\"\n[[spec]]\nname = \"gain_greatest\"\nfigure = \"amp_bench.gain\"\nmax = 0.6005\n").unwrap();
    let (code, text) = project.run("fake_max.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_greatest").contains("over the maximum tightened by the bound, 0.5995"), "{text}");

    // the full figure itself over the maximum
    std::fs::write(project.folder.path().join("fake_max.toml"), "name = \"fake\"\n[[spec]]\nname = \"gain_greatest\"\nfigure = \"amp_bench.gain\"\nmax = 0.5\n").unwrap();
    let project = Project::new(0.5, 0.4);
    std::fs::write(project.folder.path().join("fake_max.toml"), "name = \"fake\"\n[[spec]]\nname = \"gain_greatest\"\nfigure = \"amp_bench.gain\"\nmax = 0.5003\n").unwrap();
    let (code, text) = project.run("fake_max.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_greatest").contains("the full netlist misses the maximum 0.5003"), "{text}");
}

#[test]
fn missing_or_garbled_inputs_fail() {
    let project = Project::new(0.5, 0.6);
    std::fs::remove_file(project.spec().join("values.csv")).unwrap();
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("values.csv: [Errno 2]"), "{text}");

    let project = Project::new(0.5, 0.6);
    project.write_values("row,where,value,unit,netlist\ngain_least,tt temp=27 vdd=3.0,abc,,layout\n");
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("row gain_least, line 2: the value 'abc' is no finite number"), "{text}");

    let project = Project::new(0.5, 0.6);
    std::fs::remove_dir_all(project.spec().join("amp_bench/tt_temp_27_vdd_3.0")).unwrap();
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_least").contains("no run.sp and cells.spice from the last sign-off"), "{text}");

    let project = Project::new(0.5, 0.6);
    std::fs::write(project.spec().join("amp_bench/tt_temp_27_vdd_3.0/run.log"), "no figure here\n").unwrap();
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_least").contains("printed 0 times on the reduced run and 1 times on the full run"), "{text}");

    let project = Project::new(0.5, 0.6);
    let (code, text) = project.run("fake.toml", "nowhere");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_least").contains("nowhere/amp.spice"), "{text}");

    let project = Project::new(0.5, 0.6);
    std::fs::write(project.folder.path().join("bounds.toml"), "[[bound]]\nfigure = \"amp_bench.gain\"\nrelative = false\nunder = 0.001\n").unwrap();
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("a bound needs a figure, under and over"), "{text}");

    let project = Project::new(0.5, 0.6);
    std::fs::write(project.folder.path().join("bounds.toml"), "# no bound\n").unwrap();
    let (code, text) = project.run("fake.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("no bound for amp_bench.gain (row gain_least)"), "{text}");
}

#[test]
fn net_capacitance_within_one_percent_passes_and_just_past_it_fails() {
    // 10 fF reduced against 10.1 fF (0.99 %) and 10.102 fF (1.01 %) on the full netlist
    let project = Project::new(0.5, 0.6);
    std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES).join("fake_nets.toml"), project.folder.path().join("fake_nets.toml")).unwrap();
    copy_tree(&Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES).join("reduced"), &project.folder.path().join("reduced"));
    let nets = |full: &str, names: &str| {
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join(SCRIPT);
        let output = Command::new(python())
            .arg(script)
            .args(["--nets", &format!("amp:{names}"), "fake_nets.toml", "bounds.toml", full])
            .current_dir(project.folder.path())
            .output()
            .unwrap();
        (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).into_owned())
    };
    let (code, text) = nets("full", "out,in");
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("| amp | out | 10.000 | 10.100 | -0.990 % | met |"), "{text}");
    let (code, text) = nets("full_low", "out");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("| amp | out | 10.000 | 10.102 | -1.010 % | FAIL: more than 1 % apart |"), "{text}");
    let (code, text) = nets("full", "tail");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("reduced/amp.spice: no capacitor on the net tail"), "{text}");
}

#[test]
fn a_two_sided_row_at_one_point_is_one_line_held_to_both_tightened_limits() {
    let project = Project::new(0.5, 0.6);
    project.write_values("row,where,value,unit,netlist\ngain_both,tt temp=27 vdd=3.0,0.5,,layout\n");
    let config = |min: f64, max: f64| {
        let text = format!("name = \"fake\"\n[[spec]]\nname = \"gain_both\"\nfigure = \"amp_bench.gain\"\nmin = {min}\nmax = {max}\n");
        std::fs::write(project.folder.path().join("fake_both.toml"), text).unwrap();
    };
    config(0.4, 0.6);
    let (code, text) = project.run("fake_both.toml", "full");
    assert_eq!(code, 0, "{text}");
    assert_eq!(text.lines().filter(|line| line.starts_with("| gain_both |")).count(), 1, "{text}");
    assert!(verdict_line(&text, "gain_both").contains("| both | tt temp=27"), "{text}");

    // 0.5 under a minimum of 0.4995 tightened by 0.001, and over a maximum of 0.5008 tightened by 0.001
    config(0.4995, 0.6);
    let (code, text) = project.run("fake_both.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_both").contains("under the minimum tightened by the bound, 0.5005"), "{text}");
    config(0.4, 0.5008);
    let (code, text) = project.run("fake_both.toml", "full");
    assert_eq!(code, 1, "{text}");
    assert!(verdict_line(&text, "gain_both").contains("over the maximum tightened by the bound, 0.4998"), "{text}");
}
