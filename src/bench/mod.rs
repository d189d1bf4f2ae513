//! The prediction benches' runner: a design's schematic netlists, with the sizer's wiring
//! allowance, simulated with the `benches/predict_*` decks at one point.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use std::fmt::Write;

use anyhow::{anyhow, bail, Context, Result};

use crate::design::{self, Design};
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

impl Point {
    pub fn describe(&self) -> String {
        format!("{}, {} C, {} V, {} R and C", self.corner, self.temp_c, self.vdd_v, self.rescap)
    }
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
    simulate_drawn(models, benches, netlists, files, run_root, jobs, point, names, None)
}

/// As `simulate_cells`, with the kit's mismatch drawn from `seed` when one is given. Every deck
/// of one seed draws the same devices, because the benches instantiate the cells in the same order.
#[allow(clippy::too_many_arguments)]
pub fn simulate_drawn(
    models: &Models,
    benches: &Path,
    netlists: &Path,
    files: &[&str],
    run_root: &Path,
    jobs: usize,
    point: &Point,
    names: &[&str],
    seed: Option<u64>,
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
    let parts = [Part::Mos, Part::Passive];
    let header = models.header_drawn(&point.corner, &point.rescap, point.temp_c, &parts, seed)?;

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
pub fn body(path: &Path, text: &str) -> Result<String> {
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

/// Wiring that the schematic netlists lack and the drawn cells have: capacitors from the ota's
/// nodes to VSS and between them, a resistance in series with Rf and a capacitance across Cf.
#[derive(Debug, Clone, PartialEq)]
pub struct Allowance {
    pub to_vss: Vec<(&'static str, f64)>,
    pub couplings: Vec<(&'static str, &'static str, f64)>,
    pub rf_ohm: f64,
    pub across_cf_f: f64,
}

/// The ota's netlist with the allowance's capacitors, so that ngspice sees the loop that the
/// model solves.
pub fn with_wiring(netlist: &str, allowance: &Allowance) -> Result<String> {
    let end = netlist.find(".ends ota").context("the ota netlist has no .ends ota")?;
    let mut lines = String::from("* wiring allowance of hoy size, not part of the drawn cell\n");
    for (node, value) in &allowance.to_vss {
        if *value > 0.0 {
            writeln!(lines, "Cwire_{} {node} VSS {value:e}", node.to_lowercase()).unwrap();
        }
    }
    for (a, b, value) in &allowance.couplings {
        if *value > 0.0 {
            writeln!(lines, "Cwire_{}_{} {a} {b} {value:e}", a.to_lowercase(), b.to_lowercase()).unwrap();
        }
    }
    Ok(format!("{}{lines}{}", &netlist[..end], &netlist[end..]))
}

/// The feedback cell's netlist with the allowance's resistance between Rf's last segment and FB,
/// and its capacitance between IN and FB.
pub fn with_feedback_wiring(netlist: &str, allowance: &Allowance) -> Result<String> {
    let end = netlist.find(".ends feedback").context("the feedback netlist has no .ends feedback")?;
    let last: Vec<usize> = netlist
        .lines()
        .enumerate()
        .filter(|(_, line)| line.starts_with("XRf_") && line.split_whitespace().nth(2) == Some("FB"))
        .map(|(k, _)| k)
        .collect();
    let [last] = last[..] else { bail!("the feedback netlist needs exactly one Rf segment on FB, and has {}", last.len()) };
    let mut out = String::new();
    for (k, line) in netlist[..end].lines().enumerate() {
        if k == last {
            let mut words: Vec<&str> = line.split_whitespace().collect();
            words[2] = "FB_WIRE";
            out.push_str(&words.join(" "));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    writeln!(out, "* wiring allowance of hoy size, not part of the drawn cell").unwrap();
    writeln!(out, "Rwire_rf FB_WIRE FB {:e}", allowance.rf_ohm.max(1e-3)).unwrap();
    if allowance.across_cf_f > 0.0 {
        writeln!(out, "Cwire_cf IN FB {:e}", allowance.across_cf_f).unwrap();
    }
    Ok(out + &netlist[end..])
}

/// The design's ota and feedback netlists with the allowance, written into `folder`.
pub fn write_netlists(design: &Design, allowance: &Allowance, folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    for cell in ["ota", "feedback"] {
        let text = design::netlist::write(design, cell).with_context(|| format!("{}: no cell {cell}", design.source.display()))?;
        let text = match cell {
            "ota" => with_wiring(&text, allowance)?,
            _ => with_feedback_wiring(&text, allowance)?,
        };
        let path = folder.join(format!("{cell}.spice"));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}

/// The design's bias cell netlist, written into `folder` as bias.spice.
pub fn write_bias_netlist(design: &Design, folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let text = design::netlist::write(design, "bias").with_context(|| format!("{}: no cell bias", design.source.display()))?;
    let path = folder.join("bias.spice");
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// What the bias cell gives and draws at one point, with its outputs held at a diode voltage.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BiasCurrents {
    pub ib_a: f64,
    pub ib2_a: f64,
    /// From VDD, the two outputs included
    pub idd_a: f64,
}

/// The design's bias cell simulated alone at `point` with `predict_bias`.
pub fn bias_cell(design: &Design, point: &Point, benches: &Path, out: &Path, run_root: &Path) -> Result<BiasCurrents> {
    let models = Models::from_env()?;
    let netlists = out.join("netlist");
    write_bias_netlist(design, &netlists)?;
    let values = simulate_cells(&models, benches, &netlists, &["bias.spice"], run_root, 1, point, &["predict_bias"])?;
    let value = |name: &str| -> Result<f64> {
        let v = *values.get(&format!("predict_bias.{name}")).with_context(|| format!("predict_bias printed no {name}"))?;
        if !(v.is_finite() && v > 0.0) {
            bail!("the bias cell gives {name} = {v} at {}", point.describe());
        }
        Ok(v)
    };
    Ok(BiasCurrents { ib_a: value("ibias_a")?, ib2_a: value("ib2_a")?, idd_a: value("idd_a")? })
}
