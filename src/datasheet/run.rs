//! One signoff run's folder: its report, its inputs against the tree, and the figure of every
//! row at every point (spec/values.csv).

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use super::config::{spice_number, Config};
use super::json::Json;

/// Checks that a whole run holds, whatever its verdict.
pub const WHOLE_RUN_CHECKS: [&str; 7] = ["lock", "drc", "lvs", "pex", "lef", "spec", "faults"];

#[derive(Debug, Clone)]
pub struct Report {
    pub name: String,
    pub verdict: String,
    pub figures: BTreeMap<String, f64>,
    /// Path and sha256 of every file the run read
    pub inputs: Vec<(String, String)>,
}

impl Report {
    pub fn read(path: &Path) -> Result<Report> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the run's report {}", path.display()))?;
        let json = Json::parse(&text).with_context(|| format!("{}: not valid JSON", path.display()))?;
        let field = |key: &str| json.get(key).ok_or_else(|| anyhow!("{}: no {key}", path.display()));
        let text_of = |key: &str| -> Result<String> { field(key)?.as_str().map(str::to_string).ok_or_else(|| anyhow!("{}: {key} is not a string", path.display())) };
        let (name, verdict) = (text_of("name")?, text_of("verdict")?);

        if verdict == "PARTIAL" {
            bail!("{}: the run is PARTIAL, and a datasheet needs a whole run", path.display());
        }
        if !["PASS", "OPEN", "FAIL"].contains(&verdict.as_str()) {
            bail!("{}: verdict {verdict} is not one of a whole run (PASS, OPEN, FAIL)", path.display());
        }
        let not_run = field("not_run")?.items().ok_or_else(|| anyhow!("{}: not_run is not a list", path.display()))?;
        if !not_run.is_empty() {
            let names: Vec<String> = not_run.iter().map(|item| item.as_str().unwrap_or("?").to_string()).collect();
            bail!("{}: the run left out {}, and a datasheet needs a whole run", path.display(), names.join(", "));
        }
        let checks = field("checks")?.members().ok_or_else(|| anyhow!("{}: checks is not an object", path.display()))?;
        for check in WHOLE_RUN_CHECKS {
            let status = checks.iter().find(|(name, _)| name == check).and_then(|(_, value)| value.get("status")).and_then(Json::as_str);
            match status {
                None => bail!("{}: the run has no {check} check, and a datasheet needs a whole run", path.display()),
                Some("pass" | "open" | "fail" | "n/a") => {}
                Some(other) => bail!("{}: the {check} check is '{other}'", path.display()),
            }
        }

        let mut figures = BTreeMap::new();
        for (key, value) in field("figures")?.members().ok_or_else(|| anyhow!("{}: figures is not an object", path.display()))? {
            let value = value.as_f64().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("{}: figure {key} is not a number", path.display()))?;
            figures.insert(key.clone(), value);
        }
        let mut inputs = Vec::new();
        for (file, hash) in field("inputs")?.members().ok_or_else(|| anyhow!("{}: inputs is not an object", path.display()))? {
            let hash = hash.as_str().filter(|hash| is_sha256(hash)).ok_or_else(|| anyhow!("{}: input {file} has no sha256", path.display()))?;
            inputs.push((file.clone(), hash.to_string()));
        }
        if inputs.is_empty() {
            bail!("{}: the run names no input files", path.display());
        }
        Ok(Report { name, verdict, figures, inputs })
    }

    pub fn figure(&self, key: &str) -> Result<f64> {
        self.figures.get(key).copied().ok_or_else(|| anyhow!("the run's report has no figure {key}"))
    }
}

fn is_sha256(text: &str) -> bool {
    text.len() == 64 && text.bytes().all(|b| b.is_ascii_hexdigit())
}

/// The commit of the tree at `root`, after checking that every input of the run that is a
/// tracked file is in the tree now as the run read it, and as the commit holds it.
pub fn commit_of_inputs(report: &Report, root: &Path) -> Result<String> {
    let commit = git(root, &["rev-parse", "HEAD"])?.trim().to_string();
    let tracked: BTreeSet<String> = git(root, &["ls-files", "-z"])?.split('\0').filter(|path| !path.is_empty()).map(str::to_string).collect();
    let files: Vec<&str> = report.inputs.iter().map(|(file, _)| file.as_str()).filter(|file| tracked.contains(*file)).collect();
    if files.is_empty() {
        bail!("no input of the run is a tracked file of the tree at {}, so the run can't be tied to its commit", root.display());
    }
    let hashes = sha256(root, &files)?;
    compare_inputs(&report.inputs, &tracked, &hashes)?;

    let mut arguments = vec!["status", "--porcelain", "--"];
    arguments.extend(&files);
    let changed: Vec<String> = git(root, &arguments)?.lines().map(|line| line.get(3..).unwrap_or(line).to_string()).collect();
    if !changed.is_empty() {
        bail!("{} changed against commit {commit}, so the commit does not hold the run's inputs", changed.join(", "));
    }
    Ok(commit)
}

/// Fails naming every tracked input whose hash in the tree is not the run's.
pub fn compare_inputs(inputs: &[(String, String)], tracked: &BTreeSet<String>, hashes: &BTreeMap<String, String>) -> Result<()> {
    let mut differ = Vec::new();
    for (file, hash) in inputs {
        if !tracked.contains(file) {
            continue;
        }
        match hashes.get(file) {
            Some(now) if now.eq_ignore_ascii_case(hash) => {}
            Some(_) => differ.push(file.clone()),
            None => bail!("no sha256 of the tracked input {file}"),
        }
    }
    if !differ.is_empty() {
        bail!("{} differ from the files that the run read, so its figures are not the tree's: sign off again", differ.join(", "));
    }
    Ok(())
}

fn git(root: &Path, arguments: &[&str]) -> Result<String> {
    let output = Command::new("git").args(arguments).current_dir(root).output().map_err(|e| anyhow!("cannot run git in {}: {e}", root.display()))?;
    if !output.status.success() {
        bail!("git {} in {} failed: {}", arguments.join(" "), root.display(), String::from_utf8_lossy(&output.stderr).trim());
    }
    String::from_utf8(output.stdout).map_err(|_| anyhow!("git {} printed text that is not UTF-8", arguments.join(" ")))
}

/// sha256 of each file by coreutils' sha256sum, keyed by the path as given.
pub fn sha256(root: &Path, files: &[&str]) -> Result<BTreeMap<String, String>> {
    let output = Command::new("sha256sum").arg("--").args(files).current_dir(root).output().map_err(|e| anyhow!("cannot run sha256sum: {e}"))?;
    if !output.status.success() {
        bail!("sha256sum failed in {}: {}", root.display(), String::from_utf8_lossy(&output.stderr).trim());
    }
    let text = String::from_utf8(output.stdout).map_err(|_| anyhow!("sha256sum printed text that is not UTF-8"))?;
    let mut hashes = BTreeMap::new();
    for line in text.lines() {
        let (hash, file) = line.split_once(' ').ok_or_else(|| anyhow!("sha256sum printed '{line}'"))?;
        let file = file.strip_prefix(' ').or_else(|| file.strip_prefix('*')).unwrap_or(file);
        if !is_sha256(hash) {
            bail!("sha256sum printed '{line}'");
        }
        hashes.insert(file.to_string(), hash.to_ascii_lowercase());
    }
    for file in files {
        if !hashes.contains_key(*file) {
            bail!("sha256sum gave no hash of {file}");
        }
    }
    Ok(hashes)
}

/// A point of the run: the corner's name and the values that signoff wrote beside it.
#[derive(Debug, Clone, PartialEq)]
pub struct Site {
    pub corner: String,
    pub temp_c: Option<f64>,
    pub vdd_v: Option<f64>,
    pub cpar_f: Option<f64>,
}

impl Site {
    /// Reads "ss cpar=2.5p temp=125 vdd=3.0"; a text of another shape is no site.
    pub fn parse(text: &str) -> Option<Site> {
        let mut words = text.split_whitespace();
        let corner = words.next()?;
        if corner.contains('=') || corner.contains(',') {
            return None;
        }
        let mut site = Site { corner: corner.to_string(), temp_c: None, vdd_v: None, cpar_f: None };
        for word in words {
            let (key, value) = word.split_once('=')?;
            let value = spice_number(value).ok()?;
            match key {
                "temp" => site.temp_c = Some(value),
                "vdd" => site.vdd_v = Some(value),
                "cpar" => site.cpar_f = Some(value),
                _ => return None,
            }
        }
        Some(site)
    }

    /// The same place, with a little room for the digits in which numbers are written.
    pub fn same(&self, other: &Site) -> bool {
        let close = |a: Option<f64>, b: Option<f64>| match (a, b) {
            (None, None) => true,
            (Some(a), Some(b)) => (a - b).abs() <= 1e-9 * a.abs().max(b.abs()),
            _ => false,
        };
        self.corner == other.corner && close(self.temp_c, other.temp_c) && close(self.vdd_v, other.vdd_v) && close(self.cpar_f, other.cpar_f)
    }
}

/// One line of spec/values.csv.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub site: Option<Site>,
    pub value: f64,
    pub unit: String,
}

pub const VALUES_HEADER: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

/// Every line of a run's spec/values.csv, each for a row of `config` in that row's unit.
pub fn read_values(path: &Path, config: &Config) -> Result<Vec<Value>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the run's figures {}", path.display()))?;
    parse_values(path, &text, config)
}

pub fn parse_values(path: &Path, text: &str, config: &Config) -> Result<Vec<Value>> {
    let mut reader = csv::ReaderBuilder::new().has_headers(true).from_reader(text.as_bytes());
    let header = reader.headers().with_context(|| format!("{}: no header line", path.display()))?.clone();
    if header.iter().collect::<Vec<_>>() != VALUES_HEADER {
        bail!("{}: the header is '{}', not '{}'", path.display(), header.iter().collect::<Vec<_>>().join(","), VALUES_HEADER.join(","));
    }
    let mut values = Vec::new();
    for record in reader.records() {
        let record = record.map_err(|e| match e.kind() {
            csv::ErrorKind::UnequalLengths { pos, expected_len, len } => {
                let line = pos.as_ref().map_or(0, |pos| pos.line());
                anyhow!("{} line {line}: {len} fields, where the header has {expected_len}", path.display())
            }
            _ => anyhow!("{}: {e}", path.display()),
        })?;
        let line = record.position().map(|position| position.line()).unwrap_or(0);
        let place = || format!("{} line {line}", path.display());
        let row_name = &record[0];
        let row = config.row(row_name).with_context(place)?;
        let value: f64 = record[2].trim().parse().map_err(|_| anyhow!("{}: '{}' is not a number", place(), &record[2]))?;
        if !value.is_finite() {
            bail!("{}: {row_name} is {value}", place());
        }
        if record[3] != row.unit {
            bail!("{}: {row_name} is in '{}', where the row's unit is '{}'", place(), &record[3], row.unit);
        }
        if record[1].trim().is_empty() {
            bail!("{}: {row_name} has no point", place());
        }
        values.push(Value { row: row_name.to_string(), place: record[1].to_string(), site: Site::parse(&record[1]), value, unit: record[3].to_string() });
    }
    if values.is_empty() {
        bail!("{}: no figures", path.display());
    }
    Ok(values)
}

/// What a row reads over its points: the least, the typical and the greatest figure, and the
/// figure that is nearest its limit (or furthest past it).
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub least: Value,
    pub greatest: Value,
    pub worst: Value,
    pub typical: f64,
    /// Whether the typical figure is the median, because the run has no typical point
    pub median: bool,
    pub count: usize,
}

/// The spread of `row` over `values`, with the typical figure at `typical` where the run has it.
/// `typical` is at its corner's own temperature and supply, so where the row has no axis of
/// one of them (supply_step has no vdd), the row's places name none and match it there.
pub fn spread(row: &super::config::Row, values: &[Value], typical: &Site) -> Option<Spread> {
    let typical = &Site {
        temp_c: typical.temp_c.filter(|_| !row.temps_c.is_empty()),
        vdd_v: typical.vdd_v.filter(|_| !row.vdds_v.is_empty()),
        cpar_f: typical.cpar_f.filter(|_| !row.cpars_f.is_empty()),
        ..typical.clone()
    };
    let own: Vec<&Value> = values.iter().filter(|value| value.row == row.name).collect();
    let first = *own.first()?;
    let (mut least, mut greatest, mut worst) = (first, first, first);
    for value in &own[1..] {
        if value.value < least.value {
            least = value;
        }
        if value.value > greatest.value {
            greatest = value;
        }
        if row.margin(value.value) < row.margin(worst.value) {
            worst = value;
        }
    }
    let at_typical = own.iter().find(|value| value.site.as_ref().is_some_and(|site| site.same(typical)));
    let (typical, median) = match at_typical {
        Some(value) => (value.value, false),
        None => {
            let mut sorted: Vec<f64> = own.iter().map(|value| value.value).collect();
            sorted.sort_by(f64::total_cmp);
            let middle = sorted.len() / 2;
            let median = if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 };
            (median, own.len() > 1)
        }
    };
    Some(Spread { least: least.clone(), greatest: greatest.clone(), worst: worst.clone(), typical, median, count: own.len() })
}
