//! hoy datasheet: the run's figures, its report and inputs, ngspice's printed tables, and the
//! transimpedance and supply rejection checks on ideal stand-ins of the read-out.

use std::path::{Path, PathBuf};
use std::process::Command;

use hoyampsizer::datasheet::config::Config;
use hoyampsizer::datasheet::run::{self, Report, Site};
use hoyampsizer::datasheet::sim::{self, Job, Point};
use hoyampsizer::datasheet::{self, supply, text, Request};
use hoyampsizer::size::plot;
use hoyampsizer::spice::Models;

const CASES: &str = "tests/cases/datasheet";

fn config() -> Config {
    Config::load(Path::new("."), Path::new("signoff/tia.toml")).unwrap()
}

fn typical_site() -> Site {
    Site { corner: "tt".into(), temp_c: Some(27.0), vdd_v: Some(3.3), cpar_f: Some(2.5e-12) }
}

fn values(file: &str) -> anyhow::Result<Vec<run::Value>> {
    run::read_values(&Path::new(CASES).join(file), &config())
}

// least, greatest and worst

#[test]
fn min_and_max_rows_pick_their_points_in_either_order() {
    let config = config();
    for file in ["values_order_a.csv", "values_order_b.csv"] {
        let values = values(file).unwrap();
        let spread = |name: &str| run::spread(config.row(name).unwrap(), &values, &typical_site()).unwrap();

        // bandwidth is a min row: worst is least
        let bandwidth = spread("bandwidth");
        assert_eq!(bandwidth.least.place, "ss cpar=2.5p temp=125 vdd=3.0", "{file}");
        assert_eq!(bandwidth.greatest.place, "ff cpar=2.5p temp=-40 vdd=3.6", "{file}");
        assert_eq!(bandwidth.worst, bandwidth.least, "{file}");
        assert_eq!((bandwidth.least.value, bandwidth.greatest.value), (11e6, 21e6), "{file}");
        assert_eq!((bandwidth.typical, bandwidth.median), (15e6, true), "{file}: no 3.3 V point, so the median");

        // input_noise is a max row: worst is greatest
        let noise = spread("input_noise");
        assert_eq!(noise.least.place, "ff cpar=2.5p temp=-40 vdd=3.6", "{file}");
        assert_eq!(noise.greatest.place, "ss cpar=2.5p temp=125 vdd=3.0", "{file}");
        assert_eq!(noise.worst, noise.greatest, "{file}");
        assert_eq!((noise.typical, noise.median), (4.5e-9, false), "{file}: the tt, 27 C, 3.3 V point");

        // startup is two-sided: worst is the one nearer its limit (1.60 V, 0.2 V under 1.8 V)
        let startup = spread("startup");
        assert_eq!(startup.worst.place, "fs cpar=2.5p temp=125 vdd=3.6", "{file}");

        // a statistic row has the one figure that signoff gives
        let offset = spread("input_offset_sigma");
        assert_eq!((offset.count, offset.least.value, offset.typical, offset.greatest.value), (1, 0.0014, 0.0014, 0.0014), "{file}");
        assert_eq!(offset.worst.place, "tt cpar=2.5p, sigma of 40 samples");
    }
}

#[test]
fn limits_hold_at_the_limit_and_break_just_past_it() {
    let config = config();
    let (bandwidth, noise, startup) = (config.row("bandwidth").unwrap(), config.row("input_noise").unwrap(), config.row("startup").unwrap());
    assert!(bandwidth.met_by(10e6) && !bandwidth.met_by(9.999e6));
    assert!(noise.met_by(6e-9) && !noise.met_by(6.001e-9));
    assert!(startup.met_by(1.2) && startup.met_by(1.8) && !startup.met_by(1.1999) && !startup.met_by(1.8001));
    assert!(!bandwidth.met_by(f64::NAN));
}

#[test]
fn garbled_values_fail_naming_the_line() {
    let error = values("values_garbled_number.csv").unwrap_err();
    assert!(format!("{error:#}").contains("line 3"), "{error:#}");
    let error = values("values_short_line.csv").unwrap_err();
    assert!(format!("{error:#}").contains("line 6"), "{error:#}");
    assert!(values("no_such_values.csv").is_err());

    let config = config();
    let path = Path::new("values.csv");
    let good = std::fs::read_to_string(Path::new(CASES).join("values_order_a.csv")).unwrap();
    for (case, text, expected) in [
        ("empty", String::new(), "header"),
        ("header only", "row,where,value,unit,netlist\n".to_string(), "no figures"),
        ("another header", good.replacen("row,where,value,unit,netlist", "row,place,value,unit,netlist", 1), "header"),
        ("unknown row", good.replacen("bandwidth,tt", "bandwidht,tt", 1), "no row bandwidht"),
        ("wrong unit", good.replacen("15e6,Hz", "15,MHz", 1), "unit is 'Hz'"),
        ("nan", good.replacen("15e6,Hz", "nan,Hz", 1), "line 2"),
        ("no point", good.replacen("bandwidth,tt cpar=2.5p temp=27 vdd=3.0,", "bandwidth,,", 1), "no point"),
        ("extra field", good.replacen("15e6,Hz,layout", "15e6,Hz,layout,x", 1), "line 2"),
    ] {
        let error = run::parse_values(path, &text, &config).expect_err(case);
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
    }
}

// report and inputs

#[test]
fn a_whole_report_reads_and_a_partial_one_fails() {
    let path = Path::new(CASES).join("report.json");
    let report = Report::read(&path).unwrap();
    assert_eq!((report.name.as_str(), report.verdict.as_str()), ("tia", "OPEN"));
    assert_eq!(report.figure("tia.area_um2").unwrap(), 50476.32865);

    let text = std::fs::read_to_string(&path).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let spoilt = folder.path().join("report.json");
    for (case, changed, expected) in [
        ("partial", text.replace("\"verdict\": \"OPEN\"", "\"verdict\": \"PARTIAL\""), "PARTIAL"),
        ("left out", text.replace("\"not_run\": []", "\"not_run\": [\"faults\"]"), "left out faults"),
        ("no faults check", text.replace("\"faults\": {", "\"other\": {"), "no faults check"),
        ("error verdict", text.replace("\"verdict\": \"OPEN\"", "\"verdict\": \"ERROR\""), "ERROR"),
        ("garbled", text.replace("\"figures\": {", "\"figures\" {"), "not valid JSON"),
        ("short hash", text.replace(&"0".repeat(64), "00"), "no sha256"),
    ] {
        std::fs::write(&spoilt, changed).unwrap();
        let error = Report::read(&spoilt).expect_err(case);
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
    }
    assert!(Report::read(&folder.path().join("missing.json")).is_err());
}

fn git(root: &Path, arguments: &[&str]) {
    let status = Command::new("git").args(arguments).current_dir(root).status().unwrap();
    assert!(status.success(), "git {arguments:?}");
}

#[test]
fn one_changed_input_hash_fails_the_run() {
    let tree = tempfile::tempdir().unwrap();
    let root = tree.path();
    std::fs::create_dir_all(root.join("benches")).unwrap();
    std::fs::write(root.join("benches/a.sp"), "* a\n.end\n").unwrap();
    std::fs::write(root.join("benches/b.sp"), "* b\n.end\n").unwrap();
    git(root, &["init", "-q"]);
    git(root, &["add", "."]);
    git(root, &["-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "benches"]);

    let hashes = run::sha256(root, &["benches/a.sp", "benches/b.sp"]).unwrap();
    let mut report = Report::read(&Path::new(CASES).join("report.json")).unwrap();
    report.inputs = vec![
        ("benches/a.sp".into(), hashes["benches/a.sp"].clone()),
        ("benches/b.sp".into(), hashes["benches/b.sp"].clone()),
        ("build/untracked.spice".into(), "1".repeat(64)),
    ];
    let commit = run::commit_of_inputs(&report, root).unwrap();
    assert_eq!(commit.len(), 40, "{commit}");

    let mut changed = report.clone();
    changed.inputs[1].1 = "f".repeat(64);
    let error = run::commit_of_inputs(&changed, root).unwrap_err();
    assert!(format!("{error:#}").contains("benches/b.sp differ"), "{error:#}");

    // The same bytes as the run's but not committed: the commit does not hold them.
    std::fs::write(root.join("benches/a.sp"), "* a, changed\n.end\n").unwrap();
    let mut uncommitted = report.clone();
    uncommitted.inputs[0].1 = run::sha256(root, &["benches/a.sp"]).unwrap()["benches/a.sp"].clone();
    let error = run::commit_of_inputs(&uncommitted, root).unwrap_err();
    assert!(format!("{error:#}").contains("changed against commit"), "{error:#}");
}

// the command

/// A tree with the project's configuration and a run folder holding the case report and
/// `values` as its spec/values.csv (none when `values` is None).
fn tree_with_run(values: Option<&str>) -> (tempfile::TempDir, Request) {
    let tree = tempfile::tempdir().unwrap();
    let root = tree.path();
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    for file in ["signoff/tia.toml", "signoff/tia.limits.toml"] {
        std::fs::copy(file, root.join(file)).unwrap();
    }
    let dir = root.join("build/signoff/tia");
    std::fs::create_dir_all(dir.join("spec")).unwrap();
    std::fs::copy(Path::new(CASES).join("report.json"), dir.join("report.json")).unwrap();
    if let Some(file) = values {
        std::fs::copy(Path::new(CASES).join(file), dir.join("spec/values.csv")).unwrap();
    }
    let request = Request {
        block: "tia".into(),
        dir: PathBuf::from("build/signoff/tia"),
        root: root.to_path_buf(),
        out: PathBuf::from("doc/tia_datasheet.md"),
        monte_carlo: std::fs::canonicalize(Path::new(CASES).join("monte_carlo.md")).unwrap(),
        spec: std::fs::canonicalize("specs/qpc_readout.toml").unwrap(),
        pending: std::fs::canonicalize("signoff/pending").unwrap(),
        run_root: root.join("build/run"),
        jobs: 1,
    };
    (tree, request)
}

#[test]
fn a_missing_or_garbled_run_writes_nothing() {
    for (values, expected) in [
        (None, "cannot read the run's figures"),
        (Some("values_garbled_number.csv"), "line 3"),
        (Some("values_short_line.csv"), "line 6"),
        // a good file gets as far as the run's netlists, which this run folder lacks
        (Some("values_order_a.csv"), "extracted netlist"),
    ] {
        let (tree, request) = tree_with_run(values);
        let error = datasheet::run(&request).expect_err(expected);
        assert!(format!("{error:#}").contains(expected), "{values:?}: {error:#}");
        assert!(!tree.path().join("doc").exists(), "{values:?}: wrote into doc/");
        assert!(!tree.path().join("build/run").exists(), "{values:?}: ran ngspice");
    }

    let (tree, request) = tree_with_run(Some("values_order_a.csv"));
    let report = tree.path().join("build/signoff/tia/report.json");
    let text = std::fs::read_to_string(&report).unwrap();
    for (case, changed, expected) in [("garbled report", Some(text.replacen('{', "", 1)), "not valid JSON"), ("no report", None, "cannot read the run's report")] {
        match changed {
            Some(changed) => std::fs::write(&report, changed).unwrap(),
            None => std::fs::remove_file(&report).unwrap(),
        }
        let error = datasheet::run(&request).expect_err(case);
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
        assert!(!tree.path().join("doc").exists(), "{case}: wrote into doc/");
    }
}

#[test]
fn a_run_of_another_configuration_or_block_is_refused() {
    let (tree, mut request) = tree_with_run(Some("values_order_a.csv"));
    let report = tree.path().join("build/signoff/tia/report.json");
    let text = std::fs::read_to_string(&report).unwrap();
    std::fs::write(&report, text.replace("\"name\": \"tia\"", "\"name\": \"tia_crossings\"")).unwrap();
    let error = datasheet::run(&request).unwrap_err();
    assert!(format!("{error:#}").contains("a run of tia_crossings"), "{error:#}");

    request.block = "ldo".into();
    assert!(datasheet::run(&request).is_err());
    assert!(!tree.path().join("doc").exists());
}

#[test]
fn a_missing_or_unnamed_monte_carlo_study_is_an_error() {
    let (tree, mut request) = tree_with_run(Some("values_order_a.csv"));
    request.monte_carlo = tree.path().join("build/verify/monte_carlo.md");
    let error = datasheet::run(&request).unwrap_err();
    assert!(format!("{error:#}").contains("cannot read the Monte Carlo study"), "{error:#}");

    std::fs::create_dir_all(tree.path().join("build/verify")).unwrap();
    std::fs::write(&request.monte_carlo, "# Monte Carlo\n\nno command named\n").unwrap();
    let error = datasheet::run(&request).unwrap_err();
    assert!(format!("{error:#}").contains("does not name the hoy verify command"), "{error:#}");
    assert!(!tree.path().join("doc").exists());
}

// printed tables

#[test]
fn printed_tables_read_from_ngspice_output() {
    // ngspice's output of printed.sp, with its long rules shortened (printed_output.txt, not .log, which git ignores)
    let output = std::fs::read_to_string(Path::new(CASES).join("printed_output.txt")).unwrap();
    let printed = sim::read(&output, Path::new("printed.log")).unwrap();
    assert_eq!(printed.figure("f3db_hz").unwrap(), 1.611409e5);
    assert_eq!(printed.tables.len(), 2);

    let columns = printed.columns(&["frequency", "ds_mag", "ds_deg"]).unwrap();
    assert_eq!(columns[0].len(), 7);
    assert_eq!((columns[0][4], columns[1][4], columns[2][4]), (1e5, 8.4673301596e-01, -3.214190764e+01));
    let gain = printed.columns(&["frequency", "gain_db"]).unwrap();
    assert_eq!(gain[1][6], -1.60722e+01);
    assert!(printed.columns(&["frequency", "ds_phase"]).is_err());

    // |H| at 100 kHz for 1 kOhm and 1 nF, from the table
    let hand = 1.0 / (1.0 + (2.0 * std::f64::consts::PI * 1e5 * 1e3 * 1e-9f64).powi(2)).sqrt();
    assert!((sim::at_log(&columns[0], &columns[1], 1e5).unwrap() / hand - 1.0).abs() < 1e-9);
    assert!(sim::at_log(&columns[0], &columns[1], 2e6).is_err());
}

#[test]
fn garbled_printed_tables_fail() {
    let output = std::fs::read_to_string(Path::new(CASES).join("printed_output.txt")).unwrap();
    let row = "4\t1.0000000000e+05\t8.4673301596e-01\t-3.214190764e+01\t";
    assert!(output.contains(row));
    for (case, line, expected) in [
        ("word", "4\t1.0000000000e+05\tabc\t-3.214190764e+01\t", "cannot read 'abc'"),
        ("nan", "4\t1.0000000000e+05\tnan\t-3.214190764e+01\t", "not a finite number"),
        ("complex", "4\t1.0000000000e+05\t8.46e-01,\t-3.21e+01\t", "complex"),
        ("missing column", "4\t1.0000000000e+05\t8.4673301596e-01\t", "2 values under 3 names"),
        ("extra column", "4\t1.0000000000e+05\t8.4673301596e-01\t-3.2e+01\t1.0\t", "4 values under 3 names"),
        ("index out of order", "5\t1.0000000000e+05\t8.4673301596e-01\t-3.214190764e+01\t", "index 5 where 4 was next"),
    ] {
        let spoilt = output.replace(row, line);
        let error = sim::read(&spoilt, Path::new("printed.log")).expect_err(case);
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
    }
    for (case, spoilt, expected) in [
        ("no rows", "Index   frequency       gain_db\n----------\nNote: Simulation executed from .control section\n".to_string(), "no rows"),
        ("failed measure", output.replace("f3db_hz             =  1.611409e+05", "meas f3db_hz failed!"), "failed!"),
        ("garbled figure", output.replace("=  1.611409e+05", "=  1.6114x9e+05"), "1.6114x9e+05"),
    ] {
        let error = sim::read(&spoilt, Path::new("printed.log")).expect_err(case);
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
    }
}

#[test]
fn added_lines_go_into_the_last_control_block_and_probes_are_flattened() {
    let body = "Vdd VDD 0 {vdd}\n.control\nop\nmeas tran su_v find v(xdut.xbias.SU) at=200u\n.endc\n.end\n";
    let added = sim::with_addition(body, "print x\n").unwrap();
    assert_eq!(added, "Vdd VDD 0 {vdd}\n.control\nop\nmeas tran su_v find v(xdut.xbias.SU) at=200u\nprint x\n.endc\n.end\n");
    assert!(sim::with_addition("R1 a b 1k\n.end\n", "print x\n").is_err());

    let flat = sim::flat_probes(&added);
    assert!(flat.contains("v(xdut.xbias_SU)"), "{flat}");
    assert_eq!(sim::flat_probes("v(xdut.IB2) op1.ib2_op_a 1.5e-3 {$voltage_run}.vo xdut.xota.x1.n"), "v(xdut.IB2) op1.ib2_op_a 1.5e-3 {$voltage_run}.vo xdut.xota_x1_n");
}

#[test]
fn monte_carlo_headings_sit_under_the_mismatch_heading() {
    let text = "Written by hoy verify tia --mc 40 --seed 7\n\n# Monte Carlo\n\n## Offset\n\n```\n# not a heading\n```\n#hashtag\n";
    assert_eq!(datasheet::demote(text, 3), "Written by hoy verify tia --mc 40 --seed 7\n\n### Monte Carlo\n\n#### Offset\n\n```\n# not a heading\n```\n#hashtag\n");
    assert_eq!(datasheet::demote("## Offset\n", 3), "### Offset\n");
}

// the transimpedance check on ngspice's own figures

#[test]
fn transimpedance_from_the_printed_vector_is_held_to_the_run() {
    let config = config();
    let tt = config.corner("tt").unwrap().clone();
    let point = Point { corner: tt, temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12 };
    let job = Job {
        name: "ac_typical".into(),
        bench: "tia_ac".into(),
        point,
        addition: "let ds_zt_ohm = mag(v(OUT))\nprint ds_zt_ohm\n".into(),
    };
    let cells = std::fs::read_to_string(Path::new(CASES).join("standin.spice")).unwrap();
    let runs = tempfile::tempdir().unwrap();
    let models = Models::from_env().unwrap();
    let printed = sim::run_all(&models, &config, Path::new("."), &cells, std::slice::from_ref(&job), runs.path(), 1).unwrap().remove(0);
    assert!(runs.path().join("datasheet-1/ac_typical.log").is_file());

    // 60 kOhm across 0.2 pF at 100 kHz, with the amplifier's gain taken as infinite
    let (rf, cf, f) = (60e3, 0.2e-12, 100e3);
    let hand = rf / (1.0 + (2.0 * std::f64::consts::PI * f * rf * cf).powi(2)).sqrt();
    let columns = printed.columns(&["frequency", "ds_zt_ohm"]).unwrap();
    let read = sim::at_log(&columns[0], &columns[1], f).unwrap();
    assert!((read / hand - 1.0).abs() < 1e-4, "{read} against {hand}");
    assert!((printed.figure("zt_ohm").unwrap() / hand - 1.0).abs() < 1e-4);

    // The run has tt, 27 C at 3.0 V and 3.6 V only, so both are held to the 3.3 V figure.
    let csv = |ratio_low: f64, ratio_high: f64| {
        format!(
            "row,where,value,unit,netlist\ntransimpedance,tt cpar=2.5p temp=27 vdd=3.0,{},Ohm,layout\ntransimpedance,tt cpar=2.5p temp=27 vdd=3.6,{},Ohm,layout\ntransimpedance,ss cpar=2.5p temp=27 vdd=3.0,1,Ohm,layout\n",
            hand * ratio_low,
            hand * ratio_high
        )
    };
    let check = |text: String| {
        let values = run::parse_values(Path::new("values.csv"), &text, &config).unwrap();
        datasheet::agree(&config, &values, &job, &printed, f)
    };
    let lines = check(csv(1.005, 0.995)).unwrap();
    assert_eq!(lines.len(), 2, "{lines:?}");
    for (low, high) in [(1.02, 1.0), (1.0, 0.98), (1e-3, 1.0)] {
        let error = check(csv(low, high)).unwrap_err();
        assert!(format!("{error:#}").contains("more than 1 % apart"), "{low} {high}: {error:#}");
    }
    let error = check("row,where,value,unit,netlist\ntransimpedance,ss cpar=2.5p temp=27 vdd=3.0,60000,Ohm,layout\n".into()).unwrap_err();
    assert!(format!("{error:#}").contains("no transimpedance figure"), "{error:#}");
}

// supply rejection

#[test]
fn supply_rows_pick_their_worst_points_in_either_order() {
    let config = config();
    let tt = config.corner("tt").unwrap().clone();
    let typical = Point { corner: tt, temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12 };
    for file in ["values_supply_a.csv", "values_supply_b.csv"] {
        let values = values(file).unwrap();

        // psrr is a min row, supply_step a max row
        let psrr = run::spread(config.row("psrr").unwrap(), &values, &typical_site()).unwrap();
        assert_eq!((psrr.worst.place.as_str(), psrr.worst.value), ("ff cpar=2.5p temp=125 vdd=3.0", 36.4), "{file}");
        assert_eq!(psrr.worst, psrr.least, "{file}");
        let step = run::spread(config.row("supply_step").unwrap(), &values, &typical_site()).unwrap();
        assert_eq!((step.worst.place.as_str(), step.worst.value), ("ss cpar=2.5p temp=125", 0.030), "{file}");
        assert_eq!(step.worst, step.greatest, "{file}");

        // The step's row has no vdd axis, so its tt, 27 C point is the typical one, where psrr has none at 3.3 V.
        assert_eq!((step.typical, step.median), (0.025, false), "{file}");
        assert_eq!((psrr.typical, psrr.median), (37.5, true), "{file}");

        // and its point takes the corner's own supply, which the deck never reads
        let psrr_point = datasheet::point_of(&config, &psrr.worst).unwrap();
        let step_point = datasheet::point_of(&config, &step.worst).unwrap();
        assert_eq!((psrr_point.corner.name.as_str(), psrr_point.temp_c, psrr_point.vdd_v), ("ff", 125.0, 3.0), "{file}");
        assert_eq!((step_point.corner.name.as_str(), step_point.temp_c, step_point.vdd_v), ("ss", 125.0, config.corner("ss").unwrap().vdd_v), "{file}");

        let jobs = supply::jobs(&typical, Some(&psrr_point), Some(&step_point));
        let names: Vec<(&str, &str)> = jobs.iter().map(|job| (job.name.as_str(), job.bench.as_str())).collect();
        assert_eq!(names, [("step_worst", "tia_step"), ("psrr_typical", "tia_psrr"), ("psrr_worst", "tia_psrr")], "{file}");
        assert_eq!((&jobs[0].point, &jobs[1].point, &jobs[2].point), (&step_point, &typical, &psrr_point), "{file}");
    }

    // without the rows only the typical rejection is run
    let tt = config.corner("tt").unwrap().clone();
    let jobs = supply::jobs(&Point { corner: tt, temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12 }, None, None);
    assert_eq!(jobs.iter().map(|job| job.name.as_str()).collect::<Vec<_>>(), ["psrr_typical"]);
}

#[test]
fn a_supply_row_without_a_figure_is_written_so_and_needs_a_reason() {
    let config = config();
    let typical = Point { corner: config.corner("tt").unwrap().clone(), temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12 };
    let project_pending = Path::new("signoff/pending");
    let pending = datasheet::read_pending(project_pending).unwrap();

    // supply_step has a reason in the open items
    let tables = datasheet::rows_tables(&config, &values("values_no_supply_step.csv").unwrap(), &typical, &pending, project_pending).unwrap();
    assert!(tables.contains("| supply_step | peak output deviation for a 3.0 V to 3.6 V supply step in 1 us | at most 50 mV | | | | | no figure |"), "{tables}");
    assert!(tables.contains(&format!("- supply_step: {}", pending["hoy:stretch:supply_step"])), "{tables}");
    assert!(tables.contains("| psrr | supply rejection at 100 kHz, supply to output | at least 30 dB | 36.40 dB | 37.50 dB | 38.10 dB | ff, 125 C, 3.0 V | met |"), "{tables}");

    // psrr has none there, so a run without it fails until one is given
    let error = datasheet::rows_tables(&config, &values("values_no_psrr.csv").unwrap(), &typical, &pending, project_pending).unwrap_err();
    assert!(format!("{error:#}").contains("row psrr has no figure in the run and no reason"), "{error:#}");
    let case_pending = Path::new(CASES).join("pending_no_psrr");
    let tables = datasheet::rows_tables(&config, &values("values_no_psrr.csv").unwrap(), &typical, &datasheet::read_pending(&case_pending).unwrap(), &case_pending).unwrap();
    assert!(tables.contains("| psrr | supply rejection at 100 kHz, supply to output | at least 30 dB | | | | | no figure |"), "{tables}");
    assert!(tables.contains("- psrr: the case run leaves tia_psrr out"), "{tables}");
    assert!(tables.contains("| supply_step | peak output deviation for a 3.0 V to 3.6 V supply step in 1 us | at most 50 mV | 21.00 mV | 25.00 mV | 30.00 mV | ss, 125 C | met |"), "{tables}");
}

/// Far node fixed: OUT = VREF (1 + Rf/Rqpc + jw Rf Cpar), with VREF at 1 % of VDD behind the
/// stand-in's 5 us filter.
fn stand_in_psrr_db(frequency: f64) -> f64 {
    let (rf, rqpc, cpar, tau): (f64, f64, f64, f64) = (100e3, 25e3, 2.5e-12, 5e-6);
    let w = 2.0 * std::f64::consts::PI * frequency;
    let gain = 0.01 * (1.0 + rf / rqpc).hypot(w * rf * cpar) / 1.0f64.hypot(w * tau);
    -20.0 * gain.log10()
}

#[test]
fn supply_rejection_on_the_stand_in_is_held_to_the_run_and_drawn() {
    let config = config();
    let values = values("values_supply_a.csv").unwrap();
    let (psrr_row, step_row) = (config.row("psrr").unwrap(), config.row("supply_step").unwrap());
    let psrr = run::spread(psrr_row, &values, &typical_site()).unwrap();
    let step = run::spread(step_row, &values, &typical_site()).unwrap();
    let typical = Point { corner: config.corner("tt").unwrap().clone(), temp_c: 27.0, vdd_v: 3.3, cpar_f: 2.5e-12 };
    let jobs = supply::jobs(&typical, Some(&datasheet::point_of(&config, &psrr.worst).unwrap()), Some(&datasheet::point_of(&config, &step.worst).unwrap()));

    let cells = std::fs::read_to_string(Path::new(CASES).join("standin_supply.spice")).unwrap();
    let runs = tempfile::tempdir().unwrap();
    let models = Models::from_env().unwrap();
    let printed = sim::run_all(&models, &config, Path::new("."), &cells, &jobs, runs.path(), 2).unwrap();
    let (step_worst, psrr_typical, psrr_worst) = (&printed[0], &printed[1], &printed[2]);

    // the bench's figures and the printed vector against the hand figures
    for run in [psrr_typical, psrr_worst] {
        let columns = run.columns(&["frequency", "ds_psrr_db"]).unwrap();
        assert!(columns[0][0] <= 10e3 && *columns[0].last().unwrap() >= 10e6, "{:?}", columns[0]);
        for (figure, frequency) in supply::PSRR_FIGURES {
            let hand = stand_in_psrr_db(frequency);
            let read = run.figure(figure).unwrap();
            assert!((read - hand).abs() < 0.01, "{figure}: {read} dB against {hand} dB");
            assert!((sim::at_log(&columns[0], &columns[1], frequency).unwrap() - hand).abs() < 0.01, "{figure} from the vector");
        }
    }
    // 0.6 V of step through 1 % of VDD, times 1 + Rf/Rqpc
    let deviation = step_worst.figure("out_dev_v").unwrap();
    assert!((deviation - 30e-3).abs() < 20e-6, "out_dev_v {deviation}");

    // the run's figures at the worst points, ours moved by just under and just over the bounds
    let ours_db = psrr_worst.figure("psrr_db").unwrap();
    let with = |value: &run::Value, figure: f64| run::Value { value: figure, ..value.clone() };
    let supply = |psrr_value: &run::Value, step_value: &run::Value| -> anyhow::Result<Vec<String>> {
        supply::agree(&supply::Supply {
            psrr_row,
            step_row,
            typical: &typical,
            psrr_typical,
            psrr_worst: Some((psrr_value, psrr_worst)),
            step_worst: Some((step_value, step_worst)),
            cpar_f: 2.5e-12,
            rqpc_ohm: 25e3,
        })
    };
    let step_at = |ratio: f64| with(&step.worst, deviation / ratio);
    for (psrr_apart, step_ratio) in [(0.09, 1.0), (-0.09, 1.0), (0.0, 1.009), (0.0, 0.991)] {
        let lines = supply(&with(&psrr.worst, ours_db - psrr_apart), &step_at(step_ratio)).unwrap();
        assert_eq!(lines.len(), 2, "{lines:?}");
    }
    for (psrr_apart, step_ratio, expected) in [(0.11, 1.0, "more than 0.1 dB apart"), (-0.11, 1.0, "more than 0.1 dB apart"), (0.0, 1.011, "more than 1 % apart"), (0.0, 0.989, "more than 1 % apart")] {
        let error = supply(&with(&psrr.worst, ours_db - psrr_apart), &step_at(step_ratio)).unwrap_err();
        assert!(format!("{error:#}").contains(expected), "{psrr_apart} {step_ratio}: {error:#}");
        assert!(format!("{error:#}").contains(if psrr_apart != 0.0 { "psrr (tia_psrr.psrr_db)" } else { "supply_step (tia_step.out_dev_v)" }), "{error:#}");
    }

    // a printed vector that is not the bench's figures, or none, fails
    let mut moved = psrr_typical.clone();
    *moved.figures.get_mut("psrr_1meg_db").unwrap() += 0.02;
    let mut no_vector = psrr_worst.clone();
    no_vector.tables.clear();
    for (case, typical_run, worst_run, expected) in [("moved", &moved, psrr_worst, "more than 0.01 dB apart"), ("no vector", psrr_typical, &no_vector, "no printed table holds")] {
        let error = supply::agree(&supply::Supply {
            psrr_row,
            step_row,
            typical: &typical,
            psrr_typical: typical_run,
            psrr_worst: Some((&psrr.worst, worst_run)),
            step_worst: None,
            cpar_f: 2.5e-12,
            rqpc_ohm: 25e3,
        })
        .unwrap_err();
        assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
    }

    // the section with both rows
    let whole = supply::Supply {
        psrr_row,
        step_row,
        typical: &typical,
        psrr_typical,
        psrr_worst: Some((&psrr.worst, psrr_worst)),
        step_worst: Some((&step.worst, step_worst)),
        cpar_f: 2.5e-12,
        rqpc_ohm: 25e3,
    };
    let (text, plots) = supply::section(&whole, "tia_datasheet").unwrap();
    let db = |run: &sim::Printed, figure: &str| text::engineering(run.figure(figure).unwrap(), "dB", 30.0);
    assert!(text.starts_with("## Supply rejection\n"), "{text}");
    assert!(text.contains("1 + Rf/25 kOhm times over. The psrr row judges it at 100 kHz, at least 30 dB."), "{text}");
    assert!(text.contains("The row is worst at ff, 125 C, 3.0 V with 36.40 dB, met"), "{text}");
    assert!(text.contains("| frequency | tt, 27 C, 3.3 V (typical) | ff, 125 C, 3.0 V (worst) |\n|---|---|---|\n"), "{text}");
    for (figure, frequency) in supply::PSRR_FIGURES {
        let line = format!("| {} | {} | {} |", text::frequency(frequency), db(psrr_typical, figure), db(psrr_worst, figure));
        assert!(text.contains(&line), "{line} in {text}");
    }
    assert!(text.contains("steps VDD from 3.0 V to 3.6 V in 1 us"), "{text}");
    assert!(text.contains("At ss, 125 C, where the supply_step row is worst, OUT moves by 30.00 mV against at most 50 mV, so the row is met."), "{text}");
    assert!(text.contains("![supply rejection](tia_datasheet/psrr.svg)") && text.contains("![supply step](tia_datasheet/supply_step.svg)"), "{text}");

    let names: Vec<&str> = plots.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["psrr.svg", "supply_step.svg"]);
    let (rejection, out) = (&plots[0].1, &plots[1].1);
    assert_eq!(rejection.series.len(), 2);
    assert_eq!((rejection.markers[0].x, rejection.markers[0].y, rejection.markers[0].label.as_str()), (100e3, 30.0, "limit 30 dB at 100 kHz"));
    let before = step_worst.columns(&["time", "ds_out"]).unwrap()[1][0];
    let limits: Vec<f64> = out.y_limits.iter().map(|limit| limit.0).collect();
    assert_eq!(limits, [before + 0.05, before - 0.05]);
    for (name, plot) in &plots {
        plot::svg(plot).unwrap_or_else(|error| panic!("{name}: {error:#}"));
    }

    // and without each row
    let (text, plots) = supply::section(&supply::Supply { psrr_worst: None, ..whole }, "tia_datasheet").unwrap();
    assert!(text.contains("The run has no figure of the psrr row, so the table and the plot give the typical point only."), "{text}");
    assert!(text.contains("| frequency | tt, 27 C, 3.3 V (typical) |\n|---|---|\n"), "{text}");
    assert_eq!(plots[0].1.series.len(), 1);
    let (text, plots) = supply::section(&supply::Supply { psrr_worst: Some((&psrr.worst, psrr_worst)), step_worst: None, ..whole }, "tia_datasheet").unwrap();
    assert!(text.contains("The run has no figure of the supply_step row, so the step is not drawn."), "{text}");
    assert!(!text.contains("supply_step.svg"), "{text}");
    assert_eq!(plots.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["psrr.svg"]);
}
