//! `hoy datasheet`: the read-out's datasheet from one whole signoff run, with plots from
//! ngspice runs of the project's benches on the same extracted netlists.

pub mod config;
pub mod json;
pub mod plots;
pub mod run;
pub mod sim;
pub mod supply;
pub mod text;

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::size::{self, plot};
use crate::spice::Models;
use config::{Config, Row};
use plots::Curve;
use run::{Report, Site, Spread, Value};
use sim::{Job, Point, Printed};
use supply::Supply;
use text::{engineering, frequency, place, short};

/// How far a figure of our own runs may lie from the signoff run's at the same point.
pub const AGREEMENT: f64 = 0.01;

/// The ports of the tia cell in the order of its subcircuit, with direction and use.
pub const PORTS: [(&str, &str, &str); 6] = [
    ("IN", "input", "QPC current input, held at VREF"),
    ("OUT", "output", "VREF plus the input current times Rf"),
    ("FB", "input", "output end of Rf and Cf, to be joined to OUT outside the cell"),
    ("VREF", "output", "input common-mode reference, for gates only, since its output resistance is high"),
    ("VDD", "supply", ""),
    ("VSS", "supply", "ground and substrate"),
];

#[derive(Debug, Clone)]
pub struct Request {
    pub block: String,
    /// The signoff run's folder
    pub dir: PathBuf,
    /// The tree whose files the run read, and where relative paths start
    pub root: PathBuf,
    pub out: PathBuf,
    pub monte_carlo: PathBuf,
    pub spec: PathBuf,
    pub pending: PathBuf,
    pub run_root: PathBuf,
    pub jobs: usize,
}

/// Everything the datasheet reads before any simulation, checked.
struct Inputs {
    config: Config,
    report: Report,
    commit: String,
    values: Vec<Value>,
    spec: size::spec::Spec,
    range: Range,
    pending: BTreeMap<String, String>,
    monte_carlo: String,
    cells: String,
}

/// The specification's operating range, as its rows and corners give it.
#[derive(Debug, Clone)]
struct Range {
    vdd_v: (f64, f64),
    temp_c: (f64, f64),
    temps_c: Vec<f64>,
    cpar_f: f64,
    typical: Point,
}

pub fn run(request: &Request) -> Result<Vec<PathBuf>> {
    if request.block != "tia" {
        bail!("no datasheet for block {}: only tia has one", request.block);
    }
    let inputs = read(request)?;
    let rows = rows_tables(&inputs.config, &inputs.values, &inputs.range.typical, &inputs.pending, &request.pending)?;

    // points
    let typical = inputs.range.typical.clone();
    let bandwidth = spread_of(&inputs, "bandwidth")?;
    let phase_margin = spread_of(&inputs, "phase_margin")?;
    let noise = spread_of(&inputs, "input_noise")?;
    let point = |value: &Value| point_of(&inputs.config, value);
    let (band_low, band_high) = inputs.spec.noise_band_hz;
    let noise_sweep = format!(
        "noise v(OUT) Iin dec 20 {:e} {:e}\nsetplot previous\nlet ds_in_density = inoise_spectrum\nprint ds_in_density\n",
        band_low / 20.0,
        band_high * 10.0
    );
    let ac = "let ds_zt_ohm = mag(v(OUT))\nprint ds_zt_ohm\n".to_string();
    let (psrr_row, step_row) = (inputs.config.row("psrr")?, inputs.config.row("supply_step")?);
    let psrr = run::spread(psrr_row, &inputs.values, &typical_site(&inputs.range));
    let step = run::spread(step_row, &inputs.values, &typical_site(&inputs.range));
    let psrr_point = psrr.as_ref().map(|spread| point(&spread.worst)).transpose()?;
    let step_point = step.as_ref().map(|spread| point(&spread.worst)).transpose()?;
    let mut jobs = supply::jobs(&typical, psrr_point.as_ref(), step_point.as_ref());
    jobs.extend([
        job("startup_typical", "tia_startup", &typical, "setplot tran1\nlet ds_vref = v(VREF)\nlet ds_vdd = v(VDD)\nprint ds_vref ds_vdd\n"),
        job("noise_typical", "tia_noise", &typical, &noise_sweep),
        job("noise_worst", "tia_noise", &point(&noise.worst)?, &noise_sweep),
        job("loop_worst", "tia_loop", &point(&phase_margin.worst)?, "let ds_loop_db = db(loop_gain)\nlet ds_loop_deg = 180 / pi * cph(loop_gain)\nprint ds_loop_db ds_loop_deg\n"),
        job("ac_typical", "tia_ac", &typical, &ac),
        job("ac_least_bandwidth", "tia_ac", &point(&bandwidth.least)?, &ac),
        job("ac_greatest_bandwidth", "tia_ac", &point(&bandwidth.greatest)?, &ac),
    ]);

    let models = Models::from_env()?;
    let printed = sim::run_all(&models, &inputs.config, &request.root, &inputs.cells, &jobs, &request.run_root, request.jobs)?;
    let by_name: BTreeMap<&str, &Printed> = jobs.iter().map(|job| job.name.as_str()).zip(&printed).collect();
    let spot_hz = inputs.spec.row("transimpedance").and_then(|row| row.frequency_hz).ok_or_else(|| anyhow!("{}: the transimpedance row has no frequency", inputs.spec.source.display()))?;
    for (job, printed) in jobs.iter().zip(&printed) {
        for line in agree(&inputs.config, &inputs.values, job, printed, spot_hz)? {
            eprintln!("datasheet: {line}");
        }
    }
    let supply = Supply {
        psrr_row,
        step_row,
        typical: &typical,
        psrr_typical: by_name["psrr_typical"],
        psrr_worst: psrr.as_ref().map(|spread| (&spread.worst, by_name["psrr_worst"])),
        step_worst: step.as_ref().map(|spread| (&spread.worst, by_name["step_worst"])),
        cpar_f: inputs.range.cpar_f,
        rqpc_ohm: inputs.spec.rqpc_ohm,
    };
    for line in supply::agree(&supply)? {
        eprintln!("datasheet: {line}");
    }

    // plots
    let label = |point: &Point, why: &str| if why.is_empty() { point.describe() } else { format!("{} ({why})", point.describe()) };
    let transimpedance = plots::transimpedance(&[
        Curve { label: label(&typical, "typical"), printed: by_name["ac_typical"] },
        Curve { label: label(&point(&bandwidth.least)?, "least bandwidth"), printed: by_name["ac_least_bandwidth"] },
        Curve { label: label(&point(&bandwidth.greatest)?, "greatest bandwidth"), printed: by_name["ac_greatest_bandwidth"] },
    ])?;
    let (loop_magnitude, loop_phase) = plots::loop_gain(&Curve { label: label(&point(&phase_margin.worst)?, ""), printed: by_name["loop_worst"] })?;
    let noise_plot = plots::noise(
        &[
            Curve { label: label(&typical, "typical"), printed: by_name["noise_typical"] },
            Curve { label: label(&point(&noise.worst)?, "greatest noise"), printed: by_name["noise_worst"] },
        ],
        inputs.spec.noise_band_hz,
    )?;
    let startup = plots::startup(&Curve { label: typical.describe(), printed: by_name["startup_typical"] })?;
    let plot_folder = plot_folder(&request.out)?;
    let folder_name = plot_folder.file_name().and_then(|name| name.to_str()).unwrap_or("").to_string();
    let (supply_text, supply_plots) = supply::section(&supply, &folder_name)?;
    let mut figures = vec![
        ("transimpedance.svg".to_string(), transimpedance),
        ("loop_gain_magnitude.svg".to_string(), loop_magnitude),
        ("loop_gain_phase.svg".to_string(), loop_phase),
        ("input_noise.svg".to_string(), noise_plot),
        ("startup.svg".to_string(), startup),
    ];
    figures.extend(supply_plots);
    let mut svgs = Vec::new();
    let dir = shown(&request.root, &request.dir);
    for (file, figure) in &figures {
        let svg = plot::svg(figure).with_context(|| format!("plot {file}"))?;
        svgs.push((file.clone(), format!("<!-- Generated by hoy datasheet {} {dir}, with the datasheet beside this folder -->\n{svg}", request.block)));
    }

    let sheet = Sheet {
        inputs: &inputs,
        request,
        folder: folder_name,
        spot_hz,
        jobs: &jobs,
        printed: &by_name,
        bandwidth: &bandwidth,
        noise: &noise,
        rows: &rows,
        supply: &supply_text,
    };
    let markdown = markdown(&sheet)?;
    write_all(&request.root.join(&request.out), &markdown, &svgs)
}

fn job(name: &str, bench: &str, point: &Point, addition: &str) -> Job {
    Job { name: name.to_string(), bench: bench.to_string(), point: point.clone(), addition: addition.to_string() }
}

fn read(request: &Request) -> Result<Inputs> {
    let root = &request.root;
    let config = Config::load(root, Path::new(&format!("signoff/{}.toml", request.block)))?;
    let dir = root.join(&request.dir);
    let report = Report::read(&dir.join("report.json"))?;
    if report.name != config.name {
        bail!("{} is a run of {}, not of {}", dir.display(), report.name, config.path.display());
    }
    let values = run::read_values(&dir.join("spec/values.csv"), &config)?;
    let spec = size::spec::load(&root.join(&request.spec)).map_err(|e| anyhow!("{e}"))?;
    let range = range(&config, &spec)?;
    let pending = read_pending(&root.join(&request.pending))?;
    let monte_carlo = read_monte_carlo(&root.join(&request.monte_carlo))?;

    let netlist = dir.join("netlists").join(format!("{}.spice", request.block));
    let cells = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read the run's extracted netlist {}", netlist.display()))?;
    let ports = subckt_ports(&cells, &request.block).with_context(|| netlist.display().to_string())?;
    let described: Vec<&str> = PORTS.iter().map(|port| port.0).collect();
    if ports != described {
        bail!("{}: the cell's ports are {}, and the datasheet describes {}", netlist.display(), ports.join(" "), described.join(" "));
    }
    let commit = run::commit_of_inputs(&report, root)?;
    Ok(Inputs { config, report, commit, values, spec, range, pending, monte_carlo, cells })
}

/// The ports of `.subckt CELL` in `netlist`.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect());
        }
    }
    bail!("no .subckt {cell}")
}

fn range(config: &Config, spec: &size::spec::Spec) -> Result<Range> {
    let binding: Vec<&Row> = config.rows.iter().filter(|row| !row.own && !row.stretch).collect();
    let collect = |take: fn(&Row) -> &Vec<f64>| {
        let mut values: Vec<f64> = binding.iter().flat_map(|row| take(row).iter().copied()).collect();
        values.sort_by(f64::total_cmp);
        values.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * a.abs().max(b.abs()));
        values
    };
    let (vdds, temps, cpars) = (collect(|row| &row.vdds_v), collect(|row| &row.temps_c), collect(|row| &row.cpars_f));
    let (Some(&vdd_low), Some(&vdd_high), Some(&temp_low), Some(&temp_high)) = (vdds.first(), vdds.last(), temps.first(), temps.last()) else {
        bail!("the binding rows of {} name no supplies or temperatures", config.path.display());
    };
    let source = spec.source.display();
    let differs = |a: f64, b: f64| (a - b).abs() > 1e-9 * a.abs().max(b.abs());
    if differs(vdd_low, spec.vdd_min_v) || differs(vdd_high, spec.vdd_max_v) {
        bail!("the binding rows run from {vdd_low} V to {vdd_high} V, and {source} from {} V to {} V", spec.vdd_min_v, spec.vdd_max_v);
    }
    if differs(temp_low, spec.temp_min_c) || differs(temp_high, spec.temp_max_c) {
        bail!("the binding rows run from {temp_low} C to {temp_high} C, and {source} from {} C to {} C", spec.temp_min_c, spec.temp_max_c);
    }
    let [cpar] = cpars[..] else { bail!("the binding rows of {} name {} input capacitances, not one", config.path.display(), cpars.len()) };
    if differs(cpar, spec.cpar_f) {
        bail!("the binding rows set cpar to {cpar:e} F, and {source} to {:e} F", spec.cpar_f);
    }
    let typical = config
        .corners
        .iter()
        .find(|corner| corner.process == "tt" && corner.passive == "nom")
        .ok_or_else(|| anyhow!("{} has no typical corner (tt with nominal R and C)", config.path.display()))?;
    Ok(Range {
        vdd_v: (vdd_low, vdd_high),
        temp_c: (temp_low, temp_high),
        temps_c: temps.clone(),
        cpar_f: cpar,
        typical: Point { corner: typical.clone(), temp_c: typical.temp_c, vdd_v: typical.vdd_v, cpar_f: cpar },
    })
}

/// Keys and reasons of signoff/pending.
pub fn read_pending(path: &Path) -> Result<BTreeMap<String, String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the open items {}", path.display()))?;
    Ok(text
        .lines()
        .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('#'))
        .map(|line| {
            let line = line.trim();
            let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
            (key.to_string(), reason.trim().to_string())
        })
        .collect())
}

fn read_monte_carlo(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the Monte Carlo study {} (hoy verify tia --mc N --seed S writes it)", path.display()))?;
    let first = text.lines().next().unwrap_or("");
    if !first.contains("hoy verify") {
        bail!("{}: the first line does not name the hoy verify command that wrote it", path.display());
    }
    Ok(text)
}

/// Markdown with its headings moved down so that the highest of them is at `level`, code
/// blocks left alone.
pub fn demote(text: &str, level: usize) -> String {
    let heading = |line: &str| {
        let hashes = line.chars().take_while(|c| *c == '#').count();
        (hashes > 0 && line[hashes..].starts_with(' ')).then_some(hashes)
    };
    let mut code = false;
    let mut highest = usize::MAX;
    for line in text.lines() {
        if line.trim_start().starts_with("```") {
            code = !code;
        } else if !code {
            highest = highest.min(heading(line).unwrap_or(usize::MAX));
        }
    }
    let shift = level.saturating_sub(highest.min(level));
    let mut out = String::new();
    code = false;
    for line in text.lines() {
        if line.trim_start().starts_with("```") {
            code = !code;
        } else if !code && heading(line).is_some() {
            out.push_str(&"#".repeat(shift));
        }
        out.push_str(line);
        out.push('\n');
    }
    out
}

fn spread_of(inputs: &Inputs, name: &str) -> Result<Spread> {
    let row = inputs.config.row(name)?;
    run::spread(row, &inputs.values, &typical_site(&inputs.range)).ok_or_else(|| anyhow!("the run has no figure of row {name}"))
}

fn typical_site(range: &Range) -> Site {
    let point = &range.typical;
    Site { corner: point.corner.name.clone(), temp_c: Some(point.temp_c), vdd_v: Some(point.vdd_v), cpar_f: Some(point.cpar_f) }
}

/// The point where signoff read `value`, with the corner's own temperature and supply where
/// the place names none.
pub fn point_of(config: &Config, value: &Value) -> Result<Point> {
    let site = value.site.as_ref().ok_or_else(|| anyhow!("{} at '{}' is not at a point that can be simulated", value.row, value.place))?;
    let corner = config.corner(&site.corner)?.clone();
    let cpar_f = site.cpar_f.ok_or_else(|| anyhow!("{} at '{}' names no cpar", value.row, value.place))?;
    Ok(Point { temp_c: site.temp_c.unwrap_or(corner.temp_c), vdd_v: site.vdd_v.unwrap_or(corner.vdd_v), cpar_f, corner })
}

fn site_of(point: &Point) -> Site {
    Site { corner: point.corner.name.clone(), temp_c: Some(point.temp_c), vdd_v: Some(point.vdd_v), cpar_f: Some(point.cpar_f) }
}

/// How far a figure in dB may lie from the run's. A share of a figure in dB would grow with the
/// figure, and 0.1 dB is 1.2 % of the magnitude, about what the other figures are held to.
pub const AGREEMENT_DB: f64 = 0.1;

/// Our figure at `at` against the run's, within `AGREEMENT`, or `AGREEMENT_DB` for a figure in
/// dB. Returns the line of the comparison.
pub fn hold(what: &str, ours: f64, theirs: &Value, at: &str, log: &Path) -> Result<String> {
    let (apart, bound, unit) = if theirs.unit == "dB" {
        (ours - theirs.value, AGREEMENT_DB, "dB")
    } else {
        ((ours / theirs.value - 1.0) * 100.0, AGREEMENT * 100.0, "%")
    };
    if apart.is_nan() || apart.abs() > bound {
        bail!(
            "{what} reads {ours:e} at {at} in our run (log {}) and {:e} {} at '{}' in the signoff run, more than {bound} {unit} apart",
            log.display(),
            theirs.value,
            theirs.unit,
            theirs.place
        );
    }
    Ok(format!("{what} at {at}: {ours:e} against the run's {:e} at '{}', {apart:+.3} {unit}", theirs.value, theirs.place))
}

/// The bench figures that the datasheet draws or quotes, which our runs must read as signoff
/// did at the same point.
pub const DRAWN: [&str; 5] = ["tia_ac.zt_ohm", "tia_ac.bw_hz", "tia_loop.pm_deg", "tia_noise.in_rms_a", "tia_startup.vref_fast_v"];

/// Our runs must read what signoff read: each drawn figure that the bench printed at a point of
/// the run, and the transimpedance at `spot_hz` from our own printed vector, where the run has
/// that corner and temperature (at the nearest supplies when it lacks the job's). A wrong
/// netlist, corner or unit shows here first. Returns a line for each comparison.
pub fn agree(config: &Config, values: &[Value], job: &Job, printed: &Printed, spot_hz: f64) -> Result<Vec<String>> {
    let site = site_of(&job.point);
    let mut lines = Vec::new();
    let mut check = |what: &str, ours: f64, theirs: &Value| -> Result<()> {
        lines.push(hold(what, ours, theirs, &job.point.describe(), &printed.log)?);
        Ok(())
    };
    for row in config.rows.iter().filter(|row| DRAWN.contains(&row.figure.as_str())) {
        let Some(name) = row.figure.strip_prefix(&format!("{}.", job.bench)) else { continue };
        let Some(ours) = printed.figures.get(name) else { continue };
        for theirs in values.iter().filter(|value| value.row == row.name && value.site.as_ref().is_some_and(|s| s.same(&site))) {
            check(&format!("{} ({})", row.name, row.figure), *ours, theirs)?;
        }
    }

    if job.bench == "tia_ac" {
        let columns = printed.columns(&["frequency", "ds_zt_ohm"])?;
        let ours = sim::at_log(&columns[0], &columns[1], spot_hz)?;
        let row = config.rows.iter().find(|row| row.figure == "tia_ac.zt_ohm" && !row.own).ok_or_else(|| anyhow!("no row reads tia_ac.zt_ohm"))?;
        let same_but_supply = |value: &&Value| {
            value.row == row.name && value.site.as_ref().is_some_and(|s| Site { vdd_v: site.vdd_v, ..s.clone() }.same(&site))
        };
        let near: Vec<&Value> = values.iter().filter(same_but_supply).collect();
        let exact: Vec<&Value> = near.iter().copied().filter(|value| value.site.as_ref().is_some_and(|s| s.same(&site))).collect();
        let theirs = if exact.is_empty() { near } else { exact };
        if theirs.is_empty() {
            bail!("the signoff run has no {} figure at {} to hold our transimpedance against", row.name, job.point.describe());
        }
        for value in theirs {
            check(&format!("|Zt| at {} from the printed vector", frequency(spot_hz)), ours, value)?;
        }
    }
    Ok(lines)
}

struct Sheet<'a> {
    inputs: &'a Inputs,
    request: &'a Request,
    folder: String,
    spot_hz: f64,
    jobs: &'a [Job],
    printed: &'a BTreeMap<&'a str, &'a Printed>,
    bandwidth: &'a Spread,
    noise: &'a Spread,
    rows: &'a str,
    supply: &'a str,
}

/// The folder of the plots beside the datasheet: doc/tia_datasheet/ for doc/tia_datasheet.md.
pub fn plot_folder(out: &Path) -> Result<PathBuf> {
    let stem = out.file_stem().and_then(|stem| stem.to_str()).filter(|stem| !stem.is_empty()).ok_or_else(|| anyhow!("{} names no file", out.display()))?;
    if out.extension().and_then(|e| e.to_str()) != Some("md") {
        bail!("{} is not a markdown file (.md)", out.display());
    }
    Ok(out.with_file_name(stem))
}

/// The path as the command line would give it from the tree's root.
fn shown(root: &Path, path: &Path) -> String {
    let absolute = |path: &Path| std::fs::canonicalize(path).ok();
    match (absolute(root), absolute(&root.join(path))) {
        (Some(root), Some(path)) => path.strip_prefix(&root).map(|relative| relative.display().to_string()).unwrap_or_else(|_| path.display().to_string()),
        _ => path.display().to_string(),
    }
}

fn markdown(context: &Sheet) -> Result<String> {
    let inputs = context.inputs;
    let range = &inputs.range;
    let config = &inputs.config;
    let dir = shown(&context.request.root, &context.request.dir);
    let mut out = String::new();
    let mut command = format!("hoy datasheet {} {dir}", context.request.block);
    if context.request.monte_carlo != Path::new(DEFAULT_MONTE_CARLO) {
        write!(command, " --mc {}", shown(&context.request.root, &context.request.monte_carlo)).unwrap();
    }
    writeln!(
        out,
        "Generated by `{command}` from the figures of `signoff run {}` at commit {} (SIGNOFF {}); edit the generator in src/datasheet, not this file.\n",
        config.path.display(),
        inputs.commit,
        inputs.report.verdict
    )
    .unwrap();

    writeln!(out, "# QPC current read-out (tia)\n").unwrap();
    writeln!(
        out,
        "The tia cell turns the current of a quantum point contact (QPC) into a voltage. A two-stage ota holds IN at VREF, and the input current flows through the feedback resistor Rf to OUT, so the transimpedance is Rf. Cf across Rf sets the loop's phase margin, and a gm-constant bias gives the ota's currents and VREF. The cell uses only nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1 from the kit.\n"
    )
    .unwrap();
    writeln!(
        out,
        "The tables and plots are from the netlists extracted with R and C that signoff judged. A row is given at its least, typical and greatest point, and at the point where it is worst against its limit.\n"
    )
    .unwrap();

    // ports
    let supply = format!("{} V to {} V", sim::volts(range.vdd_v.0), sim::volts(range.vdd_v.1));
    writeln!(out, "## Ports\n\n| port | direction | description |\n|---|---|---|").unwrap();
    for (name, direction, description) in PORTS {
        let description = if name == "VDD" { supply.clone() } else { description.to_string() };
        writeln!(out, "| {name} | {direction} | {description} |").unwrap();
    }
    writeln!(
        out,
        "\nFB is a port of its own so that a loop probe can sit between OUT and FB. FB must be joined to OUT outside the cell, because the loop is open without that connection.\n"
    )
    .unwrap();

    // operating range
    let spec = &inputs.spec;
    let corners: Vec<String> = config
        .corners
        .iter()
        .map(|corner| match corner.passive.as_str() {
            "nom" => corner.process.clone(),
            passive => format!("{} with {passive} R and C", corner.process),
        })
        .collect();
    let temps: Vec<String> = range.temps_c.iter().map(|t| format!("{} C", sim::number(*t))).collect();
    writeln!(out, "## Operating range\n\n| condition | range |\n|---|---|").unwrap();
    writeln!(out, "| supply VDD | {supply} |").unwrap();
    writeln!(out, "| temperature | {} C to {} C (judged at {}) |", sim::number(range.temp_c.0), sim::number(range.temp_c.1), temps.join(", ")).unwrap();
    writeln!(out, "| process corners | {} |", corners.join(", ")).unwrap();
    writeln!(
        out,
        "| source at IN | {} to VSS, and the QPC as {} to a fixed bias {} above the operating point of IN |",
        short(range.cpar_f, "F", range.cpar_f),
        short(spec.rqpc_ohm, "Ohm", spec.rqpc_ohm),
        short(spec.far_node_offset_v, "V", spec.far_node_offset_v)
    )
    .unwrap();
    writeln!(out, "| load on OUT | {} |", short(spec.cload_f, "F", spec.cload_f)).unwrap();
    writeln!(out, "| typical point | {} |\n", range.typical.describe()).unwrap();

    // power and area
    let power = spread_of(inputs, "power")?;
    let power_row = config.row("power")?;
    let area = inputs.report.figure(&format!("{}.area_um2", context.request.block))?;
    writeln!(out, "## Power and area\n").unwrap();
    writeln!(
        out,
        "The read-out with its bias draws {} at the least ({}) and {} at the most ({}), {} typical. The cell's bounding box holds {}, of which the ota takes {} and the bias cell {}.\n",
        engineering(power.least.value, &power_row.unit, 1e-3),
        place(&power.least.place, range.cpar_f),
        engineering(power.greatest.value, &power_row.unit, 1e-3),
        place(&power.greatest.place, range.cpar_f),
        engineering(power.typical, &power_row.unit, 1e-3),
        engineering(area, "um2", area),
        engineering(inputs.report.figure("ota.area_um2")?, "um2", area),
        engineering(inputs.report.figure("bias.area_um2")?, "um2", area),
    )
    .unwrap();

    out.push_str(context.rows);

    // notes on use
    if let Ok(offset) = spread_of(inputs, "input_offset_sigma") {
        let row = config.row("input_offset_sigma")?;
        if !row.met_by(offset.worst.value) {
            writeln!(
                out,
                "The ota's offset lands on IN: V(IN) minus VREF has a sigma of {} over mismatch against the {} of the QPC's bias. Until a trim is added, the QPC bias must be referenced to the sensed IN level rather than to VREF.\n",
                engineering(offset.worst.value, &row.unit, offset.worst.value),
                short(spec.far_node_offset_v, "V", spec.far_node_offset_v)
            )
            .unwrap();
        }
    }

    figures_section(&mut out, context)?;
    out.push_str(context.supply);

    writeln!(out, "## Mismatch\n").unwrap();
    out.push_str(&demote(&inputs.monte_carlo, 3));
    Ok(out)
}

fn figures_section(out: &mut String, context: &Sheet) -> Result<()> {
    let folder = &context.folder;
    let jobs = context.jobs;
    let point = |name: &str| jobs.iter().find(|job| job.name == name).map(|job| job.point.describe()).expect("every plot's job is in the list");
    let printed = context.printed;
    let range = &context.inputs.range;
    let (band_low, band_high) = context.inputs.spec.noise_band_hz;
    writeln!(
        out,
        "## Figures\n\nThe curves come from ngspice runs of the project's benches on the run's extracted netlist of the cell, made by the command that writes this datasheet. Its figures at the run's own points are held to the run's within {} %.\n",
        AGREEMENT * 100.0
    )
    .unwrap();

    let zt = printed["ac_typical"].figure("zt_ohm")?;
    writeln!(
        out,
        "### Transimpedance\n\n![transimpedance]({folder}/transimpedance.svg)\n\n|Zt| is {} at {} at the typical point. The other two curves are at the points of the least and the greatest bandwidth ({}, {}). Each marker is the curve's -3 dB point.\n",
        engineering(zt, "Ohm", zt),
        frequency(context.spot_hz),
        place(&context.bandwidth.least.place, range.cpar_f),
        place(&context.bandwidth.greatest.place, range.cpar_f)
    )
    .unwrap();

    let loop_run = printed["loop_worst"];
    writeln!(
        out,
        "### Loop gain\n\n![loop gain magnitude]({folder}/loop_gain_magnitude.svg)\n\n![loop gain phase]({folder}/loop_gain_phase.svg)\n\nThe loop gain is read by Tian's probe between OUT and FB at the point of the least phase margin ({}). It crosses 0 dB at {} with {} of margin.\n",
        point("loop_worst"),
        frequency(loop_run.figure("fc_hz")?),
        engineering(loop_run.figure("pm_deg")?, "deg", 45.0)
    )
    .unwrap();

    writeln!(
        out,
        "### Input noise\n\n![input noise]({folder}/input_noise.svg)\n\nThe noise on OUT is referred to the input current through the transimpedance at each frequency. The dashed lines mark the band from {} to {}, over which it integrates to {} at the typical point and {} at the point of the greatest noise ({}).\n",
        frequency(band_low),
        frequency(band_high),
        engineering(printed["noise_typical"].figure("in_rms_a")?, "A", 6e-9),
        engineering(printed["noise_worst"].figure("in_rms_a")?, "A", 6e-9),
        place(&context.noise.worst.place, range.cpar_f)
    )
    .unwrap();

    let startup = printed["startup_typical"];
    let columns = startup.columns(&["time", "ds_vref", "ds_vdd"])?;
    let settled = columns[2].last().copied().unwrap_or(0.0);
    let ramp = columns[0].iter().zip(&columns[2]).find(|(_, vdd)| **vdd >= settled * (1.0 - 1e-6)).map(|(t, _)| *t).unwrap_or(0.0);
    let end = columns[0].last().copied().unwrap_or(0.0);
    writeln!(
        out,
        "### Start-up\n\n![start-up]({folder}/startup.svg)\n\nVDD rises from 0 V to {} in {} at the typical point, and VREF reads {} at {}.\n",
        short(settled, "V", settled),
        short(ramp, "s", ramp),
        engineering(startup.figure("vref_fast_v")?, "V", 1.0),
        short(end, "s", end)
    )
    .unwrap();
    Ok(())
}

/// The tables of the specification's rows, the project's own and the stretch rows, each row at
/// its least, typical and greatest figure. A row that the run has no figure of is written so,
/// with the reason that the open items give, and a row without a reason fails.
pub fn rows_tables(config: &Config, values: &[Value], typical: &Point, pending: &BTreeMap<String, String>, pending_path: &Path) -> Result<String> {
    let mut out = String::new();
    let mut medians = 0;
    let mut missing = Vec::new();
    for (title, rows) in [
        ("Specification", config.rows.iter().filter(|row| !row.own && !row.stretch).collect::<Vec<_>>()),
        ("Own rows", config.rows.iter().filter(|row| row.own).collect()),
        ("Stretch rows", config.rows.iter().filter(|row| !row.own && row.stretch).collect()),
    ] {
        if rows.is_empty() {
            continue;
        }
        writeln!(out, "## {title}\n").unwrap();
        match title {
            "Specification" => writeln!(out, "The binding rows of the specification, each at every combination of its supplies and temperatures at each corner.\n").unwrap(),
            "Own rows" => writeln!(out, "Rows that the project added to the specification's, judged in the same run.\n").unwrap(),
            _ => writeln!(out, "Rows that gate nothing and show how far the design goes past the binding ones.\n").unwrap(),
        }
        writeln!(out, "| row | figure | limit | least | typical | greatest | worst at | |\n|---|---|---|---|---|---|---|---|").unwrap();
        for row in rows {
            match run::spread(row, values, &site_of(typical)) {
                Some(spread) => {
                    medians += usize::from(spread.median);
                    let format = text::RowFormat::new(row, &[spread.least.value, spread.typical, spread.greatest.value]);
                    let show = |value: f64| format.show(value);
                    let status = if row.met_by(spread.worst.value) { "met" } else { "missed" };
                    writeln!(
                        out,
                        "| {} | {} | {} | {} | {} | {} | {} | {status} |",
                        row.name,
                        row.about,
                        text::limit(row),
                        show(spread.least.value),
                        show(spread.typical),
                        show(spread.greatest.value),
                        place(&spread.worst.place, typical.cpar_f)
                    )
                    .unwrap();
                }
                None => {
                    let reason = pending_reason(pending, &config.name, &row.name)
                        .ok_or_else(|| anyhow!("row {} has no figure in the run and no reason in {}", row.name, pending_path.display()))?;
                    writeln!(out, "| {} | {} | {} | | | | | no figure |", row.name, row.about, text::limit(row)).unwrap();
                    missing.push((row.name.clone(), reason));
                }
            }
        }
        out.push('\n');
    }
    if medians > 0 {
        writeln!(
            out,
            "The typical figure is the one at {} where the run has that point. The run has none for {medians} of the rows above, and there the typical figure is the median over the row's points.\n",
            typical.describe()
        )
        .unwrap();
    }
    if !missing.is_empty() {
        writeln!(out, "Rows without a figure, as the open items give them:\n").unwrap();
        for (name, reason) in missing {
            writeln!(out, "- {name}: {reason}").unwrap();
        }
        out.push('\n');
    }

    Ok(out)
}

/// The reason that signoff/pending gives for a row with no figure.
fn pending_reason(pending: &BTreeMap<String, String>, name: &str, row: &str) -> Option<String> {
    [format!("{name}:spec:{row}"), format!("hoy:stretch:{row}"), format!("hoy:spec:{row}")].iter().find_map(|key| pending.get(key).cloned())
}

pub const DEFAULT_MONTE_CARLO: &str = "build/verify/monte_carlo.md";

/// Writes the datasheet and its plots into a folder beside `out`, then moves them into place,
/// so that a failure leaves the old ones as they were.
fn write_all(out: &Path, markdown: &str, svgs: &[(String, String)]) -> Result<Vec<PathBuf>> {
    let parent = out.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
    std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    let folder = plot_folder(out)?;
    let stem = folder.file_name().and_then(|name| name.to_str()).unwrap_or("datasheet");
    let staging = parent.join(format!(".{stem}.partial"));
    if staging.exists() {
        std::fs::remove_dir_all(&staging).with_context(|| format!("cannot clear {}", staging.display()))?;
    }
    let staged_folder = staging.join(stem);
    std::fs::create_dir_all(&staged_folder).with_context(|| format!("cannot make {}", staged_folder.display()))?;
    let mut written = Vec::new();
    for (file, svg) in svgs {
        std::fs::write(staged_folder.join(file), svg).with_context(|| format!("cannot write {}", staged_folder.join(file).display()))?;
        written.push(folder.join(file));
    }
    let staged_markdown = staging.join(out.file_name().expect("a file name"));
    std::fs::write(&staged_markdown, markdown).with_context(|| format!("cannot write {}", staged_markdown.display()))?;

    // The old plots go only when the folder holds nothing else.
    if folder.exists() {
        for entry in std::fs::read_dir(&folder).with_context(|| format!("cannot read {}", folder.display()))? {
            let path = entry?.path();
            if path.extension().and_then(|e| e.to_str()) != Some("svg") {
                bail!("{} holds {}, which is no plot of the datasheet: move it away", folder.display(), path.display());
            }
        }
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot remove the old plots {}", folder.display()))?;
    }
    std::fs::rename(&staged_folder, &folder).with_context(|| format!("cannot move the plots into {}", folder.display()))?;
    std::fs::rename(&staged_markdown, out).with_context(|| format!("cannot move the datasheet into {}", out.display()))?;
    std::fs::remove_dir_all(&staging).ok();
    written.insert(0, out.to_path_buf());
    Ok(written)
}
