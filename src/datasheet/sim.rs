//! The datasheet's own ngspice runs: a bench of the project on the run's extracted netlist at
//! one point, with print lines added, and the tables that ngspice prints.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use super::config::{Config, Corner};
use crate::bench;
use crate::spice::{self, pool::Pool, Models, Part};

/// A point to simulate.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: Corner,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub cpar_f: f64,
}

impl Point {
    pub fn describe(&self) -> String {
        format!("{}, {} C, {} V", self.corner.name, number(self.temp_c), volts(self.vdd_v))
    }
}

pub fn number(value: f64) -> String {
    format!("{}", (value * 1e6).round() / 1e6)
}

/// A supply as the specification writes it, 3.0 rather than 3.
pub fn volts(value: f64) -> String {
    if (value * 10.0 - (value * 10.0).round()).abs() < 1e-9 {
        format!("{value:.1}")
    } else {
        number(value)
    }
}

#[derive(Debug, Clone)]
pub struct Job {
    /// Deck and log name in the worker's folder
    pub name: String,
    pub bench: String,
    pub point: Point,
    /// ngspice lines run after the bench's own, inside its .control block
    pub addition: String,
}

/// What one run printed: its `name = number` figures and its tables.
#[derive(Debug, Clone)]
pub struct Printed {
    pub figures: BTreeMap<String, f64>,
    pub tables: Vec<Table>,
    pub log: PathBuf,
}

impl Printed {
    pub fn figure(&self, name: &str) -> Result<f64> {
        self.figures.get(name).copied().ok_or_else(|| anyhow!("the run printed no {name} (log {})", self.log.display()))
    }

    /// The columns `names` of the last table that holds them all.
    pub fn columns(&self, names: &[&str]) -> Result<Vec<Vec<f64>>> {
        columns(&self.tables, names).with_context(|| format!("log {}", self.log.display()))
    }
}

/// Lines that make ngspice print a table in one piece and with more digits.
pub const PRINT_SETUP: &str = "set nobreak\nset width=1000\nset numdgt=10\n";

/// The deck of `job`: the kit's models at the point, the configuration's options, the point's
/// supply and input capacitance, the cell's netlist and the bench with the job's lines added.
pub fn deck(models: &Models, config: &Config, root: &Path, cells: &str, job: &Job) -> Result<String> {
    let point = &job.point;
    let path = root.join(config.deck(&job.bench)?);
    let text = std::fs::read_to_string(&path).with_context(|| format!("bench {}: cannot read its deck {}", job.bench, path.display()))?;
    let body = bench::body(&path, &text)?;
    let body = with_addition(&body, &format!("* datasheet\n{PRINT_SETUP}{}", job.addition)).with_context(|| path.display().to_string())?;
    let body = flat_probes(&body);
    let header = models.header_of(&point.corner.process, &point.corner.passive, point.temp_c, &[Part::Mos, Part::Passive])?;
    let options = if config.spice_options.trim().is_empty() { String::new() } else { format!(".option {}\n", config.spice_options.trim()) };
    Ok(format!(
        "* {} at {}, {} R and C, cpar {:e} F, for the datasheet\n{header}{options}.param vdd={:e} cpar={:e}\n\n{cells}\n{body}",
        job.bench,
        point.describe(),
        point.corner.passive,
        point.cpar_f,
        point.vdd_v,
        point.cpar_f
    ))
}

/// `body` with `addition` before the end of its last .control block.
pub fn with_addition(body: &str, addition: &str) -> Result<String> {
    let lines: Vec<&str> = body.lines().collect();
    let end = lines
        .iter()
        .rposition(|line| line.trim().eq_ignore_ascii_case(".endc"))
        .ok_or_else(|| anyhow!("the deck has no .control block to add print lines to"))?;
    let mut out = String::new();
    for line in &lines[..end] {
        out.push_str(line);
        out.push('\n');
    }
    out.push_str(addition);
    if !addition.ends_with('\n') {
        out.push('\n');
    }
    for line in &lines[end..] {
        out.push_str(line);
        out.push('\n');
    }
    Ok(out)
}

/// An extracted netlist is flat, and a net inside a subcircuit is named by its path joined with
/// underscores (xbias_SU), so a probe written as v(xdut.xbias.SU) becomes v(xdut.xbias_SU), as
/// signoff writes the same decks.
pub fn flat_probes(body: &str) -> String {
    let is_word = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.';
    let mut out = String::with_capacity(body.len());
    let mut rest = body;
    let mut previous: Option<char> = None;
    while let Some(first) = rest.chars().next() {
        let starts_word = previous.is_none_or(|c| !is_word(c));
        if starts_word && (first == 'x' || first == 'X') {
            let length = rest.find(|c: char| !is_word(c)).unwrap_or(rest.len());
            let word = &rest[..length];
            let parts: Vec<&str> = word.split('.').collect();
            if parts.len() > 2 && parts.iter().all(|part| !part.is_empty()) {
                out.push_str(parts[0]);
                out.push('.');
                out.push_str(&parts[1..].join("_"));
            } else {
                out.push_str(word);
            }
            previous = word.chars().last();
            rest = &rest[length..];
        } else {
            out.push(first);
            previous = Some(first);
            rest = &rest[first.len_utf8()..];
        }
    }
    out
}

/// Runs every job on `workers` workers, each in its own folder `ROOT/datasheet-N`.
pub fn run_all(models: &Models, config: &Config, root: &Path, cells: &str, jobs: &[Job], run_root: &Path, workers: usize) -> Result<Vec<Printed>> {
    let decks: Vec<(Job, String)> = jobs.iter().map(|job| Ok((job.clone(), deck(models, config, root, cells, job)?))).collect::<Result<_>>()?;
    let pool = Pool::new(run_root, "datasheet", workers);
    pool.run(
        &decks,
        |(job, _)| format!("{} at {}", job.bench, job.point.describe()),
        |folder, (job, deck)| {
            let run = spice::run(folder, &job.name, deck)?;
            read(&run.output, &run.log).map_err(|e| run.fail(format!("{e:#}")))
        },
    )
}

/// The figures and tables of a run's output. ngspice only warns when a measure finds nothing or
/// a vector does not exist, and exits 0, so those lines fail here.
pub fn read(output: &str, log: &Path) -> Result<Printed> {
    for line in output.lines() {
        let line = line.trim();
        if line.ends_with("failed!") || line.contains("is not available or has zero length") || line.contains("no such vector") {
            bail!("ngspice reported '{line}'");
        }
    }
    Ok(Printed { figures: figures(output)?, tables: tables(output)?, log: log.to_path_buf() })
}

/// Every `name = number` line. A measure may add words after its number (`at= ...`).
pub fn figures(output: &str) -> Result<BTreeMap<String, f64>> {
    let mut figures = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) || name.contains('(') {
            continue;
        }
        let Some(first) = rest.split_whitespace().next() else { bail!("'{}' prints no number", line.trim()) };
        let value = spice::parse_number(first).map_err(|e| anyhow!("'{}': {e}", line.trim()))?;
        figures.insert(name.to_string(), value);
    }
    Ok(figures)
}

/// A table as ngspice's print writes it: the names over the columns (the scale first), and
/// the rows without their index.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

/// Every table in the output. A row line that does not read (a word for a number, a complex
/// value, a missing or extra column, an index out of order) fails, naming the line. A table that
/// ngspice broke over pages would go on at its next index and fail here, and `PRINT_SETUP`
/// keeps it in one piece.
pub fn tables(output: &str) -> Result<Vec<Table>> {
    let mut tables = Vec::new();
    let lines: Vec<&str> = output.lines().collect();
    let mut at = 0;
    while at < lines.len() {
        let words: Vec<&str> = lines[at].split_whitespace().collect();
        if words.first() != Some(&"Index") || words.len() < 2 {
            at += 1;
            continue;
        }
        let names: Vec<String> = words[1..].iter().map(|word| word.to_ascii_lowercase()).collect();
        at += 1;
        while at < lines.len() && is_rule(lines[at]) {
            at += 1;
        }

        let mut rows: Vec<Vec<f64>> = Vec::new();
        while at < lines.len() {
            let line = lines[at];
            let mut words = line.split_whitespace();
            let Some(index) = words.next().and_then(|word| word.parse::<usize>().ok()) else { break };
            let place = || format!("output line {}, '{}'", at + 1, line.trim());
            let cells: Vec<&str> = words.collect();
            if cells.iter().any(|cell| cell.ends_with(',')) {
                bail!("{}: a complex value, where the datasheet prints real vectors", place());
            }
            if cells.len() != names.len() {
                bail!("{}: {} values under {} names", place(), cells.len(), names.len());
            }
            if index != rows.len() {
                bail!("{}: index {index} where {} was next", place(), rows.len());
            }
            let values = cells.iter().map(|cell| spice::parse_number(cell)).collect::<Result<Vec<f64>>>().with_context(place)?;
            rows.push(values);
            at += 1;
        }
        if rows.is_empty() {
            bail!("output line {at}: a table under '{}' with no rows", names.join(" "));
        }
        tables.push(Table { names, rows });
    }
    Ok(tables)
}

fn is_rule(line: &str) -> bool {
    let line = line.trim();
    !line.is_empty() && line.chars().all(|c| c == '-')
}

/// The columns `names` of the last table that holds them all, matched without case.
pub fn columns(tables: &[Table], names: &[&str]) -> Result<Vec<Vec<f64>>> {
    let wanted: Vec<String> = names.iter().map(|name| name.to_ascii_lowercase()).collect();
    let table = tables
        .iter()
        .rev()
        .find(|table| wanted.iter().all(|name| table.names.contains(name)))
        .ok_or_else(|| anyhow!("no printed table holds {}", names.join(", ")))?;
    Ok(wanted
        .iter()
        .map(|name| {
            let column = table.names.iter().position(|n| n == name).expect("found above");
            table.rows.iter().map(|row| row[column]).collect()
        })
        .collect())
}

/// The value of `ys` at `x`, linear in log x between the samples that bracket it.
pub fn at_log(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    if xs.len() != ys.len() || xs.len() < 2 {
        bail!("{} x values and {} y values", xs.len(), ys.len());
    }
    for k in 1..xs.len() {
        let (x0, x1) = (xs[k - 1], xs[k]);
        if x0 <= 0.0 || x1 <= x0 {
            bail!("the sweep is not rising and positive at {x0} and {x1}");
        }
        if x >= x0 && x <= x1 {
            let t = (x / x0).ln() / (x1 / x0).ln();
            return Ok(ys[k - 1] + t * (ys[k] - ys[k - 1]));
        }
    }
    bail!("{x} is outside the sweep from {} to {}", xs[0], xs[xs.len() - 1])
}
