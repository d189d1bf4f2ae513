//! The model's input noise over the input pair's length and finger grid, and its error against ngspice.

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use hoyampsizer::model::Library;
use hoyampsizer::size::search::Grid;
use hoyampsizer::size::sizer::{At, Corrections, Equations, NoiseScale, Passives, Sizer, Sizes, Targets, Wiring};
use hoyampsizer::size::{design_sizes, spec};

const USAGE: &str = "usage: noise_grid TABLES | noise_grid compare MODEL.csv SPICE.csv";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        [tables] => model_grid(Path::new(tables)),
        ["compare", model, spice] => compare_files(Path::new(model), Path::new(spice)),
        _ => Err(anyhow!("{USAGE}")),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("noise_grid: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn repository(file: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(file)
}

/// One point of the grid and the input noise found there, in A rms.
#[derive(Debug, Clone, PartialEq)]
struct Point {
    l_um: f64,
    fingers: u32,
    noise_a: f64,
}

// model grid

fn model_grid(tables: &Path) -> Result<()> {
    let spec = spec::load(&repository("specs/qpc_readout.toml"))?;
    let targets = Targets::from_spec(&spec)?;
    let base = design_sizes(&repository("designs/tia.toml"), spec.ib_a)?;
    let grid = Grid::standard();
    let at = At::typical();

    // The tables are read and the fits made on first use, so the first pass carries that cost
    // and the second shows the model alone.
    let started = Instant::now();
    let library = Library::open(tables)?;
    let passives = Passives::load(tables)?;
    let sizer = Sizer {
        library: &library,
        passives: &passives,
        targets: &targets,
        equations: Equations::Continuous,
        with_margins: false,
        noise: NoiseScale::MODELS,
        corrections: Corrections::NONE,
        // the grid's ngspice decks hold the bare devices, so the model leaves the wiring out too
        wiring: Wiring::NONE,
    };
    let points = evaluate(&sizer, &base, &grid, &at)?;
    let cold_s = started.elapsed().as_secs_f64();

    let started = Instant::now();
    let again = evaluate(&sizer, &base, &grid, &at)?;
    let warm_s = started.elapsed().as_secs_f64();
    if again != points {
        bail!("the second pass over the grid gave other figures than the first");
    }

    println!("l_um,fingers,model_a");
    for p in &points {
        println!("{},{},{:.6e}", p.l_um, p.fingers, p.noise_a);
    }
    println!("# {} points at {}, pair finger W {} um", points.len(), at.describe(), base.pair_w_um);
    println!("# first pass {cold_s:.6} s (tables read and fitted), second pass {warm_s:.6} s, one thread");
    Ok(())
}

fn evaluate(sizer: &Sizer, base: &Sizes, grid: &Grid, at: &At) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for &l_um in &grid.pair_lengths_um {
        for &fingers in &grid.pair_fingers {
            let sizes = Sizes { pair_l_um: l_um, pair_fingers: fingers, ..base.clone() };
            let figures = sizer.figures(&sizes, at, false).with_context(|| format!("L = {l_um} um, {fingers} fingers"))?;
            points.push(Point { l_um, fingers, noise_a: figures.input_noise_a });
        }
    }
    Ok(points)
}

// comparison

/// The points of a CSV file with columns l_um, fingers and `column`. Lines starting with # are skipped.
fn parse_points(text: &str, column: &str, source: &str) -> Result<Vec<Point>> {
    let mut reader = csv::ReaderBuilder::new().comment(Some(b'#')).from_reader(text.as_bytes());
    let header = reader.headers().with_context(|| format!("{source}: no header line"))?.clone();
    let index = |name: &str| header.iter().position(|h| h.trim() == name).ok_or_else(|| anyhow!("{source}: no column {name}"));
    let (l_at, fingers_at, value_at) = (index("l_um")?, index("fingers")?, index(column)?);

    let mut points: Vec<Point> = Vec::new();
    for (row, record) in reader.records().enumerate() {
        let record = record.with_context(|| format!("{source}: row {} is not a CSV row", row + 1))?;
        let field = |at: usize| record.get(at).unwrap_or("").trim();
        let l_um: f64 = field(l_at).parse().map_err(|_| anyhow!("{source}: row {}: l_um '{}' is not a number", row + 1, field(l_at)))?;
        let fingers: u32 = field(fingers_at).parse().map_err(|_| anyhow!("{source}: row {}: fingers '{}' is not a count", row + 1, field(fingers_at)))?;
        let noise_a: f64 = field(value_at).parse().map_err(|_| anyhow!("{source}: row {}: {column} '{}' is not a number", row + 1, field(value_at)))?;
        if !(l_um.is_finite() && l_um > 0.0 && noise_a.is_finite() && noise_a > 0.0) {
            bail!("{source}: row {}: L of {l_um} um and noise of {noise_a} A must both be positive", row + 1);
        }
        if points.iter().any(|p| same_place(p, l_um, fingers)) {
            bail!("{source}: L = {l_um} um with {fingers} fingers appears twice");
        }
        points.push(Point { l_um, fingers, noise_a });
    }
    if points.is_empty() {
        bail!("{source}: no points");
    }
    Ok(points)
}

fn same_place(p: &Point, l_um: f64, fingers: u32) -> bool {
    p.fingers == fingers && (p.l_um - l_um).abs() < 1e-6
}

/// A grid point with both figures and the model's error, model / ngspice - 1.
#[derive(Debug, Clone, PartialEq)]
struct Pair {
    l_um: f64,
    fingers: u32,
    model_a: f64,
    spice_a: f64,
    error: f64,
}

#[derive(Debug, Clone, PartialEq)]
struct Summary {
    largest: Pair,
    rms: f64,
    mean: f64,
}

/// Both files must hold the same points, in any order.
fn compare(model: &[Point], spice: &[Point]) -> Result<(Vec<Pair>, Summary)> {
    let mut pairs = Vec::new();
    for m in model {
        let s = spice
            .iter()
            .find(|s| same_place(s, m.l_um, m.fingers))
            .ok_or_else(|| anyhow!("ngspice has no point at L = {} um with {} fingers", m.l_um, m.fingers))?;
        pairs.push(Pair { l_um: m.l_um, fingers: m.fingers, model_a: m.noise_a, spice_a: s.noise_a, error: m.noise_a / s.noise_a - 1.0 });
    }
    if let Some(s) = spice.iter().find(|s| !model.iter().any(|m| same_place(m, s.l_um, s.fingers))) {
        bail!("the model has no point at L = {} um with {} fingers", s.l_um, s.fingers);
    }

    // the first point on a tie
    let mut largest = pairs.first().cloned().context("no points to compare")?;
    for p in &pairs {
        if p.error.abs() > largest.error.abs() {
            largest = p.clone();
        }
    }
    let count = pairs.len() as f64;
    let rms = (pairs.iter().map(|p| p.error * p.error).sum::<f64>() / count).sqrt();
    let mean = pairs.iter().map(|p| p.error).sum::<f64>() / count;
    Ok((pairs, Summary { largest, rms, mean }))
}

fn compare_files(model: &Path, spice: &Path) -> Result<()> {
    let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
    let model = parse_points(&read(model)?, "model_a", &model.display().to_string())?;
    let spice = parse_points(&read(spice)?, "spice_a", &spice.display().to_string())?;
    let (pairs, summary) = compare(&model, &spice)?;

    println!("l_um,fingers,model_a,spice_a,error");
    for p in &pairs {
        println!("{},{},{:.6e},{:.6e},{:.5}", p.l_um, p.fingers, p.model_a, p.spice_a, p.error);
    }
    let l = &summary.largest;
    println!("# {} points, rms error {:.2} %, mean error {:+.2} %", pairs.len(), summary.rms * 100.0, summary.mean * 100.0);
    println!("# largest error {:+.2} % at L = {} um, {} fingers (model {:.4e} A, ngspice {:.4e} A)", l.error * 100.0, l.l_um, l.fingers, l.model_a, l.spice_a);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(l_um: f64, fingers: u32, noise_a: f64) -> Point {
        Point { l_um, fingers, noise_a }
    }

    fn error_of(text: &str) -> String {
        format!("{:#}", parse_points(text, "spice_a", "case").expect_err(text))
    }

    #[test]
    fn reads_points_and_skips_comments() {
        let text = "l_um,fingers,spice_a,seconds\n0.5,4,5.1e-9,1.2\n# a note\n2,96,3.0e-9,1.3\n";
        let points = parse_points(text, "spice_a", "case").unwrap();
        assert_eq!(points, vec![point(0.5, 4, 5.1e-9), point(2.0, 96, 3.0e-9)]);
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        assert!(error_of("l_um,fingers,spice_a\n0.5,4,5.1e-9x\n").contains("is not a number"));
        assert!(error_of("l_um,fingers,spice_a\n0.5,4.5,5.1e-9\n").contains("is not a count"));
        assert!(error_of("l_um,fingers,spice_a\n0.5,4\n").contains("is not a CSV row"));
        assert!(error_of("l_um,fingers,model_a\n0.5,4,5.1e-9\n").contains("no column spice_a"));
        assert!(error_of("l_um,fingers,spice_a\n").contains("no points"));
        assert!(error_of("").contains("no column"));
        assert!(error_of("l_um,fingers,spice_a\n0.5,4,nan\n").contains("must both be positive"));
        assert!(error_of("l_um,fingers,spice_a\n0.5,4,0\n").contains("must both be positive"));
        assert!(error_of("l_um,fingers,spice_a\n0.5,4,1e-9\n0.5,4,2e-9\n").contains("appears twice"));
        assert!(compare_files(Path::new("tests/cases/no_such_model.csv"), Path::new("tests/cases/no_such_spice.csv")).is_err());
    }

    #[test]
    fn every_point_must_be_in_both() {
        let model = [point(0.5, 4, 1e-9), point(0.5, 8, 1e-9)];
        let short = [point(0.5, 4, 1e-9)];
        assert!(format!("{:#}", compare(&model, &short).unwrap_err()).contains("ngspice has no point at L = 0.5 um with 8 fingers"));
        assert!(format!("{:#}", compare(&short, &model).unwrap_err()).contains("the model has no point at L = 0.5 um with 8 fingers"));
        let moved = [point(0.5, 4, 1e-9), point(0.7, 8, 1e-9)];
        assert!(compare(&model, &moved).is_err());
    }

    #[test]
    fn largest_error_by_size_in_either_order() {
        let spice = [point(1.0, 4, 1e-9), point(2.0, 4, 1e-9)];
        let under = [point(1.0, 4, 1.1e-9), point(2.0, 4, 0.8e-9)];
        let (_, summary) = compare(&under, &spice).unwrap();
        assert_eq!((summary.largest.l_um, summary.largest.fingers), (2.0, 4));
        assert!((summary.largest.error + 0.2).abs() < 1e-12);

        let over = [point(1.0, 4, 0.8e-9), point(2.0, 4, 1.1e-9)];
        let (_, summary) = compare(&over, &spice).unwrap();
        assert_eq!((summary.largest.l_um, summary.largest.fingers), (1.0, 4));

        let reversed: Vec<Point> = spice.iter().rev().cloned().collect();
        let (_, summary) = compare(&over, &reversed).unwrap();
        assert_eq!((summary.largest.l_um, summary.largest.fingers), (1.0, 4));
    }

    #[test]
    fn rms_and_mean() {
        let spice = [point(1.0, 4, 1e-9), point(2.0, 4, 1e-9)];
        let model = [point(1.0, 4, 1.3e-9), point(2.0, 4, 0.9e-9)];
        let (pairs, summary) = compare(&model, &spice).unwrap();
        assert_eq!(pairs.len(), 2);
        assert!((summary.rms - (0.05f64).sqrt()).abs() < 1e-12);
        assert!((summary.mean - 0.1).abs() < 1e-12);
    }

    #[test]
    fn tie_keeps_the_first_point() {
        let spice = [point(1.0, 4, 1e-9), point(2.0, 4, 1e-9)];
        let model = [point(1.0, 4, 1.25e-9), point(2.0, 4, 1.25e-9)];
        let (_, summary) = compare(&model, &spice).unwrap();
        assert_eq!(summary.largest.l_um, 1.0);
        let (_, summary) = compare(&model, &[spice[1].clone(), spice[0].clone()]).unwrap();
        assert_eq!(summary.largest.l_um, 1.0);
    }
}
