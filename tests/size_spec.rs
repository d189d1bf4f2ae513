use std::path::{Path, PathBuf};

use hoyampsizer::size::spec::{self, Limit, RcCorner, SpecError};

const GOOD: &str = "tests/cases/spec/good.toml";

fn manifest(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn committed_spec() -> PathBuf {
    manifest("specs/qpc_readout.toml")
}

fn locked_limits() -> PathBuf {
    manifest("signoff/tia.limits.toml")
}

fn own_configuration() -> PathBuf {
    manifest("signoff/tia.toml")
}

/// `text` with each `from` replaced by its `to`. Every `from` must occur exactly once.
fn edit(text: &str, edits: &[(&str, &str)]) -> String {
    let mut text = text.to_string();
    for (from, to) in edits {
        assert_eq!(text.matches(from).count(), 1, "'{from}' must occur exactly once");
        text = text.replace(from, to);
    }
    text
}

fn good_with(edits: &[(&str, &str)]) -> String {
    edit(&std::fs::read_to_string(GOOD).unwrap(), edits)
}

fn refusal(text: &str) -> SpecError {
    spec::parse(Path::new("edited.toml"), text).expect_err("the edited file must be refused")
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

#[test]
fn committed_spec_parses() {
    let spec = spec::load(&committed_spec()).unwrap();
    assert!(close(spec.cpar_f, 2.5e-12));
    assert!(close(spec.rqpc_ohm, 25e3));
    assert!(close(spec.far_node_offset_v, 180e-6));
    assert!(close(spec.cload_f, 1e-12));
    assert!(close(spec.rf_ohm, 60e3));
    assert!(close(spec.ib_a, 10e-6));
    assert_eq!((spec.vdd_min_v, spec.vdd_max_v), (3.0, 3.6));
    assert_eq!((spec.temp_min_c, spec.temp_max_c), (-40.0, 125.0));
    assert_eq!(spec.noise_band_hz, (200e3, 10e6));
    assert_eq!(spec.node_noise_band_hz, (1e3, 10e9));

    let names: Vec<&str> = spec.rows.iter().map(|row| row.name.as_str()).collect();
    assert_eq!(names, ["bandwidth", "transimpedance", "phase_margin", "phase_margin_qpc_open", "input_noise", "power", "input_node_noise", "ota_dc_gain"]);

    let bandwidth = spec.row("bandwidth").unwrap();
    assert_eq!(bandwidth.limit, Limit::Min(10e6));
    assert_eq!(bandwidth.at[0].process, "ss");
    assert_eq!((bandwidth.at[0].temp_c, bandwidth.at[0].vdd_v, bandwidth.at[0].rescap), (125.0, 3.0, RcCorner::High));

    let transimpedance = spec.row("transimpedance").unwrap();
    assert_eq!(transimpedance.limit, Limit::Min(20e3));
    assert_eq!(transimpedance.frequency_hz, Some(100e3));

    let Limit::Max(noise) = spec.row("input_noise").unwrap().limit else { panic!("input_noise is an upper limit") };
    assert!(close(noise, 6e-9));
    let Limit::Max(power) = spec.row("power").unwrap().limit else { panic!("power is an upper limit") };
    assert!(close(power, 1e-3));
    assert_eq!(spec.row("phase_margin_qpc_open").unwrap().limit, Limit::Min(45.0));
    assert_eq!(spec.row("ota_dc_gain").unwrap().at[0].rescap, RcCorner::Nom);
    assert!(spec.row("startup").is_none());
}

/// Whether `row` of the sizer's targets holds the point (process, temperature, supply, R and C).
fn holds(points: &[hoyampsizer::size::sizer::At], process: &str, temp_c: f64, vdd_v: f64, rescap: &str) -> bool {
    points.iter().any(|at| at.process == process && at.temp_c == temp_c && at.vdd_v == vdd_v && at.rescap == rescap)
}

#[test]
fn the_sizers_hardest_points_hold_the_crossings_and_the_open_qpc() {
    let spec = spec::load(&committed_spec()).unwrap();
    let targets = hoyampsizer::size::sizer::Targets::from_spec(&spec).unwrap();

    // the crossing run at 1f3f227: the margin at 3.0 V with low R and C whatever the transistors,
    // the power at 125 C, 3.6 V with low R and C at fs and ss, bandwidth and noise at ff with high R and C
    let margin = &targets.phase_margin_deg.1;
    assert!(holds(margin, "ss", 27.0, 3.0, "low") && holds(margin, "sf", 125.0, 3.0, "low"), "{margin:?}");
    assert!(margin.iter().all(|at| at.rescap == "low"), "{margin:?}");
    let power = &targets.power_w.1;
    assert!(holds(power, "fs", 125.0, 3.6, "low") && holds(power, "ss", 125.0, 3.6, "low") && holds(power, "ff", 125.0, 3.6, "low"), "{power:?}");
    assert!(holds(&targets.bandwidth_hz.1, "ff", 125.0, 3.0, "high") && holds(&targets.bandwidth_hz.1, "ss", 125.0, 3.0, "high"));
    assert!(holds(&targets.input_noise_a.1, "ff", 125.0, 3.0, "high") && holds(&targets.input_noise_a.1, "ss", 125.0, 3.0, "high"));

    // the open QPC at the worst crossings of the schematic runs
    let (limit, open) = targets.phase_margin_open_deg.as_ref().expect("the sizer must size the loop with the QPC open");
    assert_eq!(*limit, 45.0);
    assert!(holds(open, "ss", 27.0, 3.0, "low") && holds(open, "sf", 125.0, 3.0, "low") && holds(open, "ff", 125.0, 3.0, "low"), "{open:?}");

    // the offset rule at every process corner, cold and hot, with every R and C corner
    let offsets = &targets.offset_points;
    assert_eq!(offsets.len(), 31);
    for process in ["tt", "ss", "ff", "sf", "fs"] {
        for temp_c in [-40.0, 125.0] {
            for rescap in ["low", "nom", "high"] {
                assert!(holds(offsets, process, temp_c, 3.6, rescap), "no offset point at {process}, {temp_c} C, {rescap}");
            }
        }
    }
}

#[test]
fn committed_spec_keeps_the_locked_limits() {
    let spec = spec::load(&committed_spec()).unwrap();
    assert_eq!(spec::check_limits(&spec, &locked_limits(), &own_configuration()).unwrap(), 8);
}

#[test]
fn the_own_row_is_held_to_the_own_configuration() {
    let spec = spec::load(&committed_spec()).unwrap();
    let own = std::fs::read_to_string(own_configuration()).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let row = "name = \"phase_margin_qpc_open\"\nfigure = \"tia_loop_open.pm_deg\"\ncell = \"tia\"\nmin = 45\n";
    let cases = [
        (row, row.replace("min = 45", "min = 44.9"), "min 44.9 deg in"),
        (row, row.replace("min = 45", "min = 45.1"), "min 45.1 deg in"),
        (row, row.replace("phase_margin_qpc_open", "phase_margin_open"), "row phase_margin_qpc_open is not in"),
    ];
    for (index, (from, to, expected)) in cases.iter().enumerate() {
        let path = scratch.path().join(format!("own_{index}.toml"));
        std::fs::write(&path, edit(&own, &[(from, to)])).unwrap();
        let error = spec::check_limits(&spec, &locked_limits(), &path).expect_err(to);
        assert!(format!("{error:#}").contains(expected), "{to}: {error:#}");
    }
    let error = spec::check_limits(&spec, &locked_limits(), &scratch.path().join("absent.toml")).unwrap_err();
    assert!(format!("{error:#}").contains("absent.toml"), "{error:#}");
}

#[test]
fn changed_limit_fails_the_lock_check() {
    let text = std::fs::read_to_string(committed_spec()).unwrap();
    let cases = [
        ("min = 10\nunit = \"MHz\"", "min = 9.99\nunit = \"MHz\"", "row bandwidth"),
        ("min = 10\nunit = \"MHz\"", "min = 10.01\nunit = \"MHz\"", "row bandwidth"),
        ("max = 6\n", "max = 6.01\n", "row input_noise"),
        ("max = 6\n", "max = 5.99\n", "row input_noise"),
        ("max = 1\n", "max = 1.001\n", "row power"),
        ("name = \"phase_margin\"\nmin = 45\n", "name = \"phase_margin\"\nmin = 44.9\n", "row phase_margin"),
        ("min = 20\n", "min = 19\n", "row transimpedance"),
        ("max = 180\n", "max = 181\n", "row input_node_noise"),
        ("min = 62\n", "min = 60\n", "row ota_dc_gain"),
        ("cpar_pf = 2.5", "cpar_pf = 2.4", "Cpar"),
        ("vdd_min_v = 3.0", "vdd_min_v = 2.9", "vdd spans"),
    ];
    for (from, to, expected) in cases {
        let spec = spec::parse(&committed_spec(), &edit(&text, &[(from, to)])).unwrap();
        let error = spec::check_limits(&spec, &locked_limits(), &own_configuration()).expect_err(to);
        assert!(error.to_string().contains(expected), "{to}: {error}");
    }
}

#[test]
fn faulty_limits_file_fails_the_lock_check() {
    let spec = spec::load(&committed_spec()).unwrap();
    let lock = std::fs::read_to_string(locked_limits()).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let bandwidth = "min = 10e6\nunit = \"Hz\"";
    let cases = [
        (bandwidth, "min = 10e6\nunit = \"MHz\"", "unit"),
        (bandwidth, "max = 10e6\nunit = \"Hz\"", "max 10 MHz in "),
        (bandwidth, "min = 10e6\nmax = 20e6\nunit = \"Hz\"", "both min and max"),
        (bandwidth, "unit = \"Hz\"", "no limit"),
        (bandwidth, "min = \"ten\"\nunit = \"Hz\"", "not a number"),
        ("name = \"input_node_noise\"", "name = \"input_node_noise_old\"", "is not in "),
        ("max = 6e-9", "max = 6.5e-9", "row input_noise"),
        ("temp = [-40, 27, 125], cpar = \"2.5p\" }\n\n[[spec]]\nname = \"transimpedance\"", "temp = [-40, 27, 150], cpar = \"2.5p\" }\n\n[[spec]]\nname = \"transimpedance\"", "temp spans"),
        ("vdd = [3.0, 3.6], temp = [-40, 27, 125] }\n\n[[spec]]\nname = \"bandwidth\"", "vdd = [3.3, 3.6], temp = [-40, 27, 125] }\n\n[[spec]]\nname = \"bandwidth\"", "vdd spans"),
        ("cpar = \"2.5p\" }\n\n[[spec]]\nname = \"phase_margin\"", "cpar = \"25p\" }\n\n[[spec]]\nname = \"phase_margin\"", "Cpar"),
        ("cpar = \"2.5p\" }\n\n[[spec]]\nname = \"phase_margin\"", "cpar = \"lots\" }\n\n[[spec]]\nname = \"phase_margin\"", "at.cpar"),
        ("[[spec]]\nname = \"bandwidth\"", "[[spec]\nname = \"bandwidth\"", "not valid TOML"),
    ];
    for (index, (from, to, expected)) in cases.iter().enumerate() {
        let path = scratch.path().join(format!("limits_{index}.toml"));
        std::fs::write(&path, edit(&lock, &[(from, to)])).unwrap();
        let error = spec::check_limits(&spec, &path, &own_configuration()).expect_err(to);
        assert!(format!("{error:#}").contains(expected), "{to}: {error:#}");
    }

    let error = spec::check_limits(&spec, &scratch.path().join("absent.toml"), &own_configuration()).unwrap_err();
    assert!(error.to_string().contains("absent.toml"), "{error}");
}

#[test]
fn lock_ranges_are_read_in_any_order() {
    let spec = spec::load(&committed_spec()).unwrap();
    let lock = std::fs::read_to_string(locked_limits()).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let path = scratch.path().join("reordered.toml");
    let reordered = lock.replace("vdd = [3.0, 3.6], temp = [-40, 27, 125]", "vdd = [3.6, 3.0], temp = [125, -40, 27]");
    assert_ne!(reordered, lock);
    std::fs::write(&path, reordered).unwrap();
    assert_eq!(spec::check_limits(&spec, &path, &own_configuration()).unwrap(), 8);
}

#[test]
fn good_case_parses() {
    let spec = spec::load(Path::new(GOOD)).unwrap();
    assert_eq!(spec.rows.len(), 5);
    assert!(spec.row("input_node_noise").is_none());
    assert!(spec.row("ota_dc_gain").is_none());
    assert_eq!(spec.row("power").unwrap().at[0].process, "sf");
    assert_eq!(spec.source, Path::new(GOOD));
}

#[test]
fn message_names_file_key_and_unit() {
    let error = refusal(&good_with(&[("min = 10\n", "min = \"ten\"\n")]));
    assert_eq!(error.to_string(), "edited.toml: key row[bandwidth].min: expected a frequency in MHz (a positive number), found \"ten\"");

    let error = refusal(&good_with(&[("cpar_pf = 2.5\n", "")]));
    assert_eq!(error.to_string(), "edited.toml: key source.cpar_pf: missing: expected a capacitance in pF");
}

#[test]
fn bad_files_fail_at_their_key() {
    let bandwidth_point = "at = [{ process = \"ss\", temp_c = 125, vdd_v = 3.0, rescap = \"high\" }]";
    // case, edits of the good file, key, part of the message
    type Case<'a> = (&'a str, Vec<(&'a str, &'a str)>, &'a str, &'a str);
    let cases: Vec<Case> = vec![
        // unknown keys
        ("top-level key", vec![("[source]\n", "colour = \"red\"\n\n[source]\n")], "colour", "unknown key"),
        ("section key", vec![("rqpc_kohm = 25\n", "rqpc_kohm = 25\nrqpc_ohm = 25000\n")], "source.rqpc_ohm", "unknown key"),
        ("row key", vec![("frequency_khz = 100\n", "frequency_khz = 100\nnote = \"x\"\n")], "row[transimpedance].note", "unknown key"),
        ("spot frequency off its row", vec![("min = 10\n", "min = 10\nfrequency_khz = 1\n")], "row[bandwidth].frequency_khz", "unknown key"),
        ("point key", vec![("rescap = \"high\" }", "rescap = \"high\", corner = \"x\" }")], "row[bandwidth].at[0].corner", "unknown key"),
        // missing keys
        ("source value", vec![("rqpc_kohm = 25\n", "")], "source.rqpc_kohm", "missing: expected a resistance in kOhm"),
        ("section", vec![("[readout]\nrf_kohm = 100\ncload_pf = 1\nib_ua = 10\n", "")], "readout", "missing"),
        ("supply", vec![("vdd_min_v = 3.0\n", "")], "range.vdd_min_v", "missing: expected a supply in V"),
        ("band", vec![("input_node_noise_hz = [1e3, 10e9]\n", "")], "noise.input_node_noise_hz", "missing"),
        ("spot frequency", vec![("frequency_khz = 100\n", "")], "row[transimpedance].frequency_khz", "missing: expected a frequency in kHz"),
        ("unit", vec![("unit = \"nA\"\n", "")], "row[input_noise].unit", "missing: expected \"nA\""),
        ("points", vec![(bandwidth_point, "")], "row[bandwidth].at", "missing"),
        ("point process", vec![("process = \"tt\", ", "")], "row[input_noise].at[0].process", "missing"),
        ("point rescap", vec![(", rescap = \"low\"", "")], "row[transimpedance].at[0].rescap", "missing"),
        ("row name", vec![("name = \"power\"\n", "")], "row[4].name", "missing"),
        ("rows", vec![("[[row]]\nname = \"power\"\nmax = 1\nunit = \"mW\"\nat = [{ process = \"sf\", temp_c = 0, vdd_v = 3.1, rescap = \"nom\" }]\n", "")], "row[power]", "missing: expected a [[row]] named power with its max in mW"),
        // wrong types and values
        ("text for a number", vec![("cpar_pf = 2.5", "cpar_pf = \"2.5p\"")], "source.cpar_pf", "expected a capacitance in pF (a positive number), found \"2.5p\""),
        ("nan", vec![("rqpc_kohm = 25", "rqpc_kohm = nan")], "source.rqpc_kohm", "found NaN"),
        ("inf", vec![("ib_ua = 10", "ib_ua = inf")], "readout.ib_ua", "expected a current in uA"),
        ("zero", vec![("rf_kohm = 100", "rf_kohm = 0")], "readout.rf_kohm", "a positive number"),
        ("negative", vec![("cload_pf = 1", "cload_pf = -1")], "readout.cload_pf", "a positive number"),
        ("zero offset", vec![("far_node_offset_uv = 180", "far_node_offset_uv = 0")], "source.far_node_offset_uv", "a voltage in uV"),
        ("negative limit", vec![("max = 6\n", "max = -6\n")], "row[input_noise].max", "a current in nA"),
        ("text temperature", vec![("temp_c = 27, vdd_v = 3.3, rescap = \"nom\" }]\n\n[[row]]\nname = \"input_noise\"", "temp_c = \"hot\", vdd_v = 3.3, rescap = \"nom\" }]\n\n[[row]]\nname = \"input_noise\"")], "row[phase_margin].at[0].temp_c", "a temperature in C"),
        ("points as a table", vec![(bandwidth_point, "at = { process = \"ss\" }")], "row[bandwidth].at", "a list of points"),
        ("empty points", vec![(bandwidth_point, "at = []")], "row[bandwidth].at", "at least one point"),
        ("point twice", vec![("at = [{ process = \"ff\", temp_c = 27, vdd_v = 3.3, rescap = \"nom\" }]", "at = [{ process = \"ff\", temp_c = 27, vdd_v = 3.3, rescap = \"nom\" }, { process = \"ff\", temp_c = 27, vdd_v = 3.3, rescap = \"nom\" }]")], "row[phase_margin].at[1]", "the same point as at[0]"),
        // rows
        ("unknown row", vec![("name = \"power\"", "name = \"area\"")], "row[4].name", "unknown row \"area\""),
        ("row unit", vec![("unit = \"MHz\"", "unit = \"Hz\"")], "row[bandwidth].unit", "expected \"MHz\", found \"Hz\""),
        ("both limits", vec![("max = 6\n", "max = 6\nmin = 1\n")], "row[input_noise].min", "found both"),
        ("neither limit", vec![("max = 1\n", "")], "row[power].max", "missing: expected a power in mW"),
        ("wrong side", vec![("max = 6\n", "min = 6\n")], "row[input_noise].min", "input_noise takes max"),
        ("wrong side of a lower limit", vec![("min = 45\n", "max = 45\n")], "row[phase_margin].max", "phase_margin takes min"),
        // points
        ("unknown process", vec![("process = \"tt\"", "process = \"nokit\"")], "row[input_noise].at[0].process", "expected a process corner (tt, ss, ff, sf, fs), found \"nokit\""),
        ("unknown rescap", vec![("rescap = \"low\"", "rescap = \"typical\"")], "row[transimpedance].at[0].rescap", "low, nom or high"),
        ("temperature above range", vec![("temp_c = 125", "temp_c = 125.01")], "row[bandwidth].at[0].temp_c", "within the file's range"),
        ("temperature below range", vec![("temp_c = -40", "temp_c = -40.01")], "row[transimpedance].at[0].temp_c", "within the file's range"),
        ("supply above range", vec![("vdd_v = 3.6", "vdd_v = 3.61")], "row[transimpedance].at[0].vdd_v", "within the file's range"),
        ("supply below range", vec![("vdd_v = 3.0", "vdd_v = 2.99")], "row[bandwidth].at[0].vdd_v", "within the file's range"),
        // ranges and bands
        ("equal band", vec![("[200e3, 10e6]", "[10e6, 10e6]")], "noise.input_noise_hz", "lower first"),
        ("reversed band", vec![("[200e3, 10e6]", "[10e6, 200e3]")], "noise.input_noise_hz", "lower first"),
        ("short band", vec![("[1e3, 10e9]", "[1e3]")], "noise.input_node_noise_hz", "two frequencies in Hz"),
        ("zero band edge", vec![("[1e3, 10e9]", "[0, 10e9]")], "noise.input_node_noise_hz[0]", "a frequency in Hz"),
        ("equal supplies", vec![("vdd_max_v = 3.6", "vdd_max_v = 3.0")], "range.vdd_max_v", "above vdd_min_v"),
        ("reversed supplies", vec![("vdd_min_v = 3.0", "vdd_min_v = 3.7")], "range.vdd_max_v", "above vdd_min_v"),
        ("equal temperatures", vec![("temp_min_c = -40", "temp_min_c = 125")], "range.temp_max_c", "above temp_min_c"),
        ("reversed temperatures", vec![("temp_min_c = -40", "temp_min_c = 100"), ("temp_max_c = 125", "temp_max_c = 50")], "range.temp_max_c", "above temp_min_c"),
    ];
    for (case, edits, key, fragment) in cases {
        let error = refusal(&good_with(&edits));
        assert_eq!(error.key, key, "{case}: {error}");
        let text = error.to_string();
        assert!(text.starts_with(&format!("edited.toml: key {key}: ")), "{case}: {text}");
        assert!(text.contains(fragment), "{case}: {text}");
    }
}

#[test]
fn rows_must_be_tables() {
    let good = std::fs::read_to_string(GOOD).unwrap();
    let head = &good[..good.find("[[row]]").unwrap()];
    let error = refusal(&format!("row = 3\n{head}"));
    assert_eq!(error.key, "row");
    assert!(error.to_string().contains("expected [[row]] tables, found 3"), "{error}");

    let error = refusal(head);
    assert_eq!(error.key, "row");
    assert!(error.to_string().contains("missing"), "{error}");
}

#[test]
fn broken_case_files_fail() {
    let error = spec::load(Path::new("tests/cases/spec/twice_named.toml")).unwrap_err();
    assert_eq!(error.key, "row[1].name");
    assert!(error.to_string().contains("row bandwidth is given twice"), "{error}");

    let error = spec::load(Path::new("tests/cases/spec/not_toml.toml")).unwrap_err();
    assert_eq!(error.key, "");
    assert!(error.to_string().starts_with("tests/cases/spec/not_toml.toml: line 5, column 6: not valid TOML (invalid table header, expected"), "{error}");

    // toml itself gives no reason for a value cut off at the end of the file
    let error = spec::load(Path::new("tests/cases/spec/cut_off.toml")).unwrap_err();
    assert_eq!(error.key, "");
    assert_eq!(error.to_string(), "tests/cases/spec/cut_off.toml: line 50, column 7: not valid TOML (the file ends where a value was expected)");

    let error = spec::load(Path::new("tests/cases/spec/absent.toml")).unwrap_err();
    assert!(error.to_string().starts_with("tests/cases/spec/absent.toml: cannot read"), "{error}");
}

#[test]
fn values_at_each_limit_pass_and_just_past_fail() {
    let accepted: &[&[(&str, &str)]] = &[
        &[("cpar_pf = 2.5", "cpar_pf = 0.1")],
        &[("cpar_pf = 2.5", "cpar_pf = 100")],
        &[("cload_pf = 1", "cload_pf = 1e-6")],
        &[("[200e3, 10e6]", "[9.99e6, 10e6]")],
        &[("vdd_max_v = 3.6", "vdd_max_v = 3.61")],
        &[("temp_max_c = 125", "temp_max_c = 125.0"), ("temp_min_c = -40", "temp_min_c = -40.0")],
        // points on a narrower file range
        &[("temp_min_c = -40", "temp_min_c = -30"), ("temp_c = -40", "temp_c = -30"), ("temp_max_c = 125", "temp_max_c = 100"), ("temp_c = 125", "temp_c = 100")],
        &[("vdd_max_v = 3.6", "vdd_max_v = 3.5"), ("vdd_v = 3.6", "vdd_v = 3.5")],
        &[("vdd_min_v = 3.0", "vdd_min_v = 3.1"), ("vdd_v = 3.0", "vdd_v = 3.1")],
    ];
    let refused: &[(&[(&str, &str)], &str)] = &[
        (&[("cpar_pf = 2.5", "cpar_pf = 0.0999")], "source.cpar_pf"),
        (&[("cpar_pf = 2.5", "cpar_pf = 100.01")], "source.cpar_pf"),
        (&[("cload_pf = 1", "cload_pf = 0")], "readout.cload_pf"),
        (&[("[200e3, 10e6]", "[10e6, 10e6]")], "noise.input_noise_hz"),
        (&[("temp_max_c = 125", "temp_max_c = 125.01")], "range.temp_max_c"),
        (&[("temp_min_c = -40", "temp_min_c = -40.01")], "range.temp_min_c"),
        (&[("temp_max_c = 125", "temp_max_c = 124.99")], "row[bandwidth].at[0].temp_c"),
        (&[("temp_min_c = -40", "temp_min_c = -39.99")], "row[transimpedance].at[0].temp_c"),
        (&[("vdd_max_v = 3.6", "vdd_max_v = 3.59")], "row[transimpedance].at[0].vdd_v"),
        (&[("vdd_min_v = 3.0", "vdd_min_v = 3.01")], "row[bandwidth].at[0].vdd_v"),
    ];
    for edits in accepted {
        let text = good_with(edits);
        if let Err(error) = spec::parse(Path::new("edited.toml"), &text) {
            panic!("{edits:?} must be accepted: {error}");
        }
    }
    for (edits, key) in refused {
        let error = refusal(&good_with(edits));
        assert_eq!(error.key, *key, "{edits:?}: {error}");
    }
}

#[test]
fn temperature_range_is_held_to_the_char_tables() {
    // 126 C is past the tables even when the file's own range allows it
    let text = good_with(&[("temp_max_c = 125", "temp_max_c = 126")]);
    assert_eq!(refusal(&text).key, "range.temp_max_c");
}

#[test]
fn cpar_option_reads_spice_values() {
    let accepted = [
        ("2.5p", 2.5e-12),
        ("20p", 20e-12),
        ("2.5e-12", 2.5e-12),
        ("1.5pF", 1.5e-12),
        ("1.5PF", 1.5e-12),
        (" 2.5p ", 2.5e-12),
        ("0.1p", 0.1e-12),
        ("100p", 100e-12),
        ("1e-13", 1e-13),
        ("1e-10", 1e-10),
        ("0.0001n", 0.1e-12),
        ("1e-7u", 0.1e-12),
        ("100000f", 100e-12),
        ("+3p", 3e-12),
    ];
    for (text, farads) in accepted {
        let value = spec::parse_capacitance(text).unwrap_or_else(|e| panic!("{text}: {e:#}"));
        assert!(close(value, farads), "{text}: {value}");
    }

    let refused = [
        "", "p", "pF", "ten", "2.5x", "2.5pp", "2.5 p", "2.5meg", ".p", "2.5e", "e-12", "0", "0p", "-2.5p", "nan", "NaN", "nanp", "inf", "infp",
        "2.5e-12F", "0.0999p", "100.01p", "1.0001e-10", "9.99e-14", "1e-9", "1e400",
    ];
    for text in refused {
        assert!(spec::parse_capacitance(text).is_err(), "'{text}' must be refused");
    }
    let error = spec::parse_capacitance("100.01p").unwrap_err();
    assert!(error.to_string().contains("outside 0.1 pF to 100 pF"), "{error}");
    let error = spec::parse_capacitance("-2.5p").unwrap_err();
    assert_eq!(error.to_string(), "'-2.5p' is negative, and the capacitance must be from 0.1 pF to 100 pF");
    let error = spec::parse_capacitance("-0p").unwrap_err();
    assert_eq!(error.to_string(), "'-0p' is zero, and the capacitance must be from 0.1 pF to 100 pF");
}

#[test]
fn cpar_override_changes_only_cpar() {
    let spec = spec::load(&committed_spec()).unwrap();
    let twenty = spec.with_cpar(spec::parse_capacitance("20p").unwrap());
    assert!(close(twenty.cpar_f, 20e-12));
    assert_eq!(twenty.with_cpar(spec.cpar_f), spec);
}

#[test]
#[should_panic(expected = "outside the specification's range")]
fn cpar_override_past_the_range_panics() {
    let spec = spec::load(&committed_spec()).unwrap();
    spec.with_cpar(200e-12);
}

#[test]
fn limit_is_met_at_its_value_and_not_past_it() {
    let lower = Limit::Min(10e6);
    assert!(lower.met_by(10e6));
    assert!(lower.met_by(10.001e6));
    assert!(!lower.met_by(9.999e6));
    assert!(!lower.met_by(f64::NAN));
    assert!(!lower.met_by(f64::INFINITY));

    let upper = Limit::Max(6e-9);
    assert!(upper.met_by(6e-9));
    assert!(upper.met_by(5.999e-9));
    assert!(!upper.met_by(6.001e-9));
    assert!(!upper.met_by(f64::NAN));
    assert!(!upper.met_by(f64::NEG_INFINITY));
    assert_eq!(upper.value(), 6e-9);
}
