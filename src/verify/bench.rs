//! Prediction benches run on the schematic netlists.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::spice::{self, pool, Models, Part};

/// Netlists that the prediction benches instantiate, as `hoy gen` writes them.
pub const NETLISTS: [&str; 2] = ["ota.spice", "feedback.spice"];

/// One simulation point: process corner, resistor and capacitor corner, temperature, supply,
/// the QPC's parasitic capacitance, and the currents that the bench's sources feed into IB and IB2.
#[derive(Debug, Clone)]
pub struct Point {
    pub corner: String,
    pub rescap: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub cpar_f: f64,
    pub ib_a: f64,
    pub ib2_a: f64,
}

/// Runs each named bench deck from `benches` on the netlists in `netlists` (ota.spice,
/// feedback.spice), one run folder per worker under `run_root`, `jobs` at a time, and returns
/// every printed figure keyed "BENCH.NAME".
pub fn simulate(
    models: &Models,
    benches: &Path,
    netlists: &Path,
    run_root: &Path,
    jobs: usize,
    point: &Point,
    names: &[&str],
) -> Result<BTreeMap<String, f64>> {
    simulate_cells(models, benches, netlists, &NETLISTS, run_root, jobs, point, names)
}

/// The same with the netlist files `files` from `netlists`.
#[allow(clippy::too_many_arguments)]
pub fn simulate_cells(
    models: &Models,
    benches: &Path,
    netlists: &Path,
    files: &[&str],
    run_root: &Path,
    jobs: usize,
    point: &Point,
    names: &[&str],
) -> Result<BTreeMap<String, f64>> {
    for (what, value) in [("temperature", point.temp_c), ("supply", point.vdd_v), ("cpar", point.cpar_f), ("IB current", point.ib_a), ("IB2 current", point.ib2_a)] {
        if !value.is_finite() {
            bail!("the point's {what} is {value}");
        }
    }
    if point.ib_a <= 0.0 || point.ib2_a <= 0.0 {
        bail!("the point needs positive bias currents, not {} A and {} A", point.ib_a, point.ib2_a);
    }
    if point.vdd_v <= 0.0 || point.cpar_f < 0.0 {
        bail!("the point needs a positive supply and a cpar of 0 or more, not {} V and {} F", point.vdd_v, point.cpar_f);
    }

    // cells
    let mut cells = String::new();
    for file in files {
        let path = netlists.join(file);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read the netlist {} that the benches {} instantiate", path.display(), names.join(", ")))?;
        cells.push_str(&text);
        cells.push('\n');
    }
    let header = models.header_of(&point.corner, &point.rescap, point.temp_c, &[Part::Mos, Part::Passive])?;

    // decks
    let mut decks = Vec::new();
    for name in names {
        let path = benches.join(format!("{name}.sp"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("bench {name}: cannot read its deck {}", path.display()))?;
        let body = body(&path, &text)?;
        let deck = format!(
            "* {name} at {}, {} R and C, {} C, {} V, cpar {:e} F\n{header}.param vdd={:e} cpar={:e} ib={:e} ib2={:e}\n\n{cells}{body}",
            point.corner, point.rescap, point.temp_c, point.vdd_v, point.cpar_f, point.vdd_v, point.cpar_f, point.ib_a, point.ib2_a
        );
        decks.push((name.to_string(), deck));
    }

    let results = pool::in_order(&decks, jobs, |worker, (name, deck)| {
        let folder = run_root.join(format!("verify-{}", worker + 1));
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
        let run = spice::run(&folder, name, deck)?;
        figures(&run)
    })?;

    let mut all = BTreeMap::new();
    for ((name, _), values) in decks.iter().zip(results) {
        for (figure, value) in values {
            all.insert(format!("{name}.{figure}"), value);
        }
    }
    Ok(all)
}

/// The deck without its title line, and with each relative `.include` made absolute from the
/// deck's own folder. A deck must not set what the point sets, because ngspice keeps the last
/// `.param` it reads and the deck comes after the point's.
fn body(path: &Path, text: &str) -> Result<String> {
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut out = String::new();
    for (index, line) in text.lines().enumerate().skip(1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        match first.as_str() {
            ".include" | ".inc" => {
                let file = words.get(1).map(|w| w.trim_matches(|c| c == '"' || c == '\'')).unwrap_or("");
                if file.is_empty() {
                    bail!("{} line {}: .include names no file", path.display(), index + 1);
                }
                // ngspice reads $NAME from the environment itself.
                let target = if file.starts_with('$') {
                    PathBuf::from(file)
                } else {
                    let target = folder.join(file);
                    std::fs::canonicalize(&target).map_err(|_| anyhow!("{} line {}: no file {} to include", path.display(), index + 1, target.display()))?
                };
                out.push_str(&format!(".include \"{}\"\n", target.display()));
                continue;
            }
            ".temp" => bail!("{} line {}: the deck sets its own temperature, which the point sets", path.display(), index + 1),
            ".param" => {
                let lower = line.to_ascii_lowercase();
                let pieces: Vec<&str> = lower.split('=').collect();
                let mut defined = pieces[..pieces.len() - 1].iter().filter_map(|piece| piece.split_whitespace().last());
                if let Some(name) = defined.find(|name| *name == "vdd" || *name == "cpar") {
                    bail!("{} line {}: the deck defines {name}, which the point sets", path.display(), index + 1);
                }
            }
            _ => {}
        }
        out.push_str(line);
        out.push('\n');
    }
    Ok(out)
}

/// Every `name = number` line of a run. ngspice only warns when a measure finds nothing or a
/// printed vector does not exist, and exits 0, so those lines fail the run here.
fn figures(run: &spice::Run) -> Result<BTreeMap<String, f64>> {
    for line in run.output.lines() {
        let line = line.trim();
        if line.ends_with("failed!") || line.contains("is not available or has zero length") {
            return Err(run.fail(format!("ngspice reported '{line}'")));
        }
    }
    let values = run.values()?;
    if values.is_empty() {
        return Err(run.fail("the deck printed no figure"));
    }
    Ok(values)
}
