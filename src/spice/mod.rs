//! ngspice decks, runs and their output.

pub mod pool;
pub mod subckt;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex};

use anyhow::{anyhow, bail, Context, Result};

use crate::pdk::{self, KIT};
use subckt::Subcircuit;

const FET_FILE: &str = "continuous/models_fet.spice";

/// The kit's statistical switches, all off: the typical models of each corner
const MODEL_SWITCHES: &str = ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n";

/// Which of the kit's model files a deck needs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    Mos,
    Passive,
}

/// The kit's continuous model files, read directly. Going through the `.lib` sections of
/// the combined library loads every device of the kit and costs about 7 s a run instead of 0.2 s.
#[derive(Debug, Clone)]
pub struct Models {
    combined: PathBuf,
    subcircuits: Arc<Mutex<BTreeMap<String, Arc<Subcircuit>>>>,
}

impl Models {
    pub fn from_env() -> Result<Models> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .ok_or_else(|| anyhow!("PDK_ROOT is not set: it must name the folder that holds {KIT}"))?;
        Models::at(Path::new(&root))
    }

    pub fn at(pdk_root: &Path) -> Result<Models> {
        let combined = pdk_root.join(KIT).join("libs.tech/combined");
        for file in [FET_FILE, "continuous/models_resistors.spice", "rescap/sky130_fd_pr__model__res.model.spice"] {
            if !combined.join(file).is_file() {
                bail!("PDK_ROOT={}: no {KIT} model file {}", pdk_root.display(), combined.join(file).display());
            }
        }
        Ok(Models { combined, subcircuits: Arc::default() })
    }

    /// A file of the kit's combined models, such as continuous/models_global.spice.
    pub fn kit_file(&self, relative: &str) -> PathBuf {
        self.combined.join(relative)
    }

    /// Model lines for one process corner at one temperature. Resistors and capacitors take the
    /// corner that the specification pairs with the process corner.
    pub fn header(&self, corner: &str, temp_c: f64, part: Part) -> Result<String> {
        let passive = pdk::passive_corner(corner).ok_or_else(|| anyhow!("unknown corner {corner}"))?;
        self.header_of(corner, passive, temp_c, &[part])
    }

    /// As `header`, for a deck that holds devices of several parts (a whole cell), with the
    /// resistors and capacitors at `passive` (low, nom or high), so that a corner crossing can be simulated.
    pub fn header_of(&self, corner: &str, passive: &str, temp_c: f64, parts: &[Part]) -> Result<String> {
        self.header_drawn(corner, passive, temp_c, parts, None)
    }

    /// As `header_of`, with the kit's mismatch terms switched on and ngspice's random numbers
    /// started from `seed` when one is given, so that one seed always draws the same devices.
    pub fn header_drawn(&self, corner: &str, passive: &str, temp_c: f64, parts: &[Part], seed: Option<u64>) -> Result<String> {
        let mut files = Vec::new();
        for part in parts {
            match part {
                Part::Mos => files.push(self.combined.join(FET_FILE)),
                Part::Passive => {
                    for file in ["continuous/models_resistors.spice", "continuous/models_capacitors.spice", "rescap/sky130_fd_pr__model__res.model.spice"] {
                        files.push(self.combined.join(file));
                    }
                }
            }
        }
        let switches = match seed {
            None => MODEL_SWITCHES.to_string(),
            Some(0) => bail!("a mismatch seed must be 1 or more, because ngspice takes 0 as no seed"),
            Some(seed) => format!(".option seed={seed}\n{}", MODEL_SWITCHES.replace("mc_mm_switch=0", "mc_mm_switch=1")),
        };
        self.lines(corner, passive, temp_c, &files, &switches)
    }

    /// As `header` for MOS devices, with `fet` (a file that `fet_cut` wrote) included in place
    /// of the kit's models_fet.spice.
    pub fn header_with_fet(&self, corner: &str, temp_c: f64, fet: &Path) -> Result<String> {
        let passive = pdk::passive_corner(corner).ok_or_else(|| anyhow!("unknown corner {corner}"))?;
        self.lines(corner, passive, temp_c, &[fet.to_path_buf()], MODEL_SWITCHES)
    }

    /// The kit's subcircuit of one MOS model with only the bins that a finger of `w_um` by `l_um`
    /// can fall in. ngspice parses all 2 MB of models_fet.spice for every deck and copies every
    /// one of the subcircuit's 49 to 56 model cards for each instance, which was about half of
    /// `make char`, and the cut gives the same digits.
    pub fn fet_cut(&self, model: &str, w_um: f64, l_um: f64) -> Result<String> {
        let path = self.combined.join(FET_FILE);
        let subcircuit = {
            let mut cache = self.subcircuits.lock().expect("subcircuit cache");
            match cache.get(model) {
                Some(found) => found.clone(),
                None => {
                    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
                    let found = Arc::new(Subcircuit::find(&text, model).with_context(|| path.display().to_string())?);
                    cache.insert(model.to_string(), found.clone());
                    found
                }
            }
        };
        subcircuit.for_size(w_um, l_um).with_context(|| path.display().to_string())
    }

    fn lines(&self, corner: &str, passive: &str, temp_c: f64, models: &[PathBuf], switches: &str) -> Result<String> {
        if !pdk::CORNERS.contains(&corner) {
            bail!("unknown corner {corner}");
        }
        if !pdk::PASSIVE_CORNERS.contains(&passive) {
            bail!("unknown resistor and capacitor corner {passive} (expected one of {})", pdk::PASSIVE_CORNERS.join(", "));
        }
        let mut files: Vec<PathBuf> = [
            format!("continuous/parameters_fet_{corner}.spice"),
            format!("continuous/parameters_res_{passive}.spice"),
            format!("continuous/parameters_cap_{passive}.spice"),
            "continuous/models_global.spice".to_string(),
        ]
        .iter()
        .map(|file| self.combined.join(file))
        .collect();
        files.extend(models.iter().cloned());
        let mut text = String::from(switches);
        for file in files {
            text.push_str(&format!(".include \"{}\"\n", file.display()));
        }
        text.push_str(&format!(".temp {temp_c}\n"));
        Ok(text)
    }
}

/// Fails unless `folder` can be made and a file written in it. Folders that the check makes are
/// removed again, so that a command which stops later on another fault leaves nothing behind.
pub fn check_writable(folder: &Path, what: &str) -> Result<()> {
    let mut missing = Vec::new();
    let mut step = Some(folder);
    while let Some(path) = step.filter(|p| !p.as_os_str().is_empty() && std::fs::symlink_metadata(p).is_err()) {
        missing.push(path);
        step = path.parent();
    }
    let probe = folder.join(format!(".hoy-probe-{}", std::process::id()));
    let result = std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot make the {what} {}", folder.display()))
        .and_then(|_| std::fs::write(&probe, b"").with_context(|| format!("cannot write in the {what} {}", folder.display())));
    let _ = std::fs::remove_file(&probe);
    for path in missing {
        let _ = std::fs::remove_dir(path);
    }
    result
}

/// One finished ngspice run: where its files are and what it printed.
#[derive(Debug)]
pub struct Run {
    pub deck: PathBuf,
    pub log: PathBuf,
    pub output: String,
}

impl Run {
    /// Every `name = number` line the deck printed. A line of that shape whose number does not
    /// parse, or is not finite, fails the run rather than being dropped.
    pub fn values(&self) -> Result<BTreeMap<String, f64>> {
        self.raw_values()
            .into_iter()
            .map(|(name, text)| {
                let value = parse_number(&text).map_err(|e| self.fail(format!("{name} = {text}: {e}")))?;
                Ok((name, value))
            })
            .collect()
    }

    /// The `name = text` lines as printed, for callers that name the failing point themselves.
    pub fn raw_values(&self) -> BTreeMap<String, String> {
        let mut values = BTreeMap::new();
        for line in self.output.lines() {
            let Some((name, text)) = line.split_once(" = ") else { continue };
            let name = name.trim();
            if name.is_empty() || name.contains(char::is_whitespace) {
                continue;
            }
            values.insert(name.to_string(), text.trim().to_string());
        }
        values
    }

    /// The model parameters that `showmod` printed, keyed by parameter name, for each model in turn.
    pub fn showmod(&self) -> Vec<(String, BTreeMap<String, f64>)> {
        let mut models: Vec<(String, BTreeMap<String, f64>)> = Vec::new();
        for line in self.output.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["model", name] => models.push((name.to_string(), BTreeMap::new())),
                [param, value] => {
                    if let (Some(model), Ok(number)) = (models.last_mut(), parse_number(value)) {
                        model.1.insert(param.to_string(), number);
                    }
                }
                _ => {}
            }
        }
        models
    }

    pub fn fail(&self, what: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{what} (deck {}, log {})", self.deck.display(), self.log.display())
    }
}

/// A number as ngspice prints it. Rust's parser takes "nan" and "inf", which ngspice prints for
/// a broken model evaluation, so those are refused here.
pub fn parse_number(text: &str) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| anyhow!("cannot read '{text}' as a number"))?;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value)
}

/// Columns written by `wrdata` with `wr_singlescale` and `wr_vecnames` set.
#[derive(Debug)]
pub struct Columns {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Columns {
    pub fn read(path: &Path) -> Result<Columns> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut lines = text.lines();
        let names: Vec<String> = lines
            .next()
            .ok_or_else(|| anyhow!("{}: empty", path.display()))?
            .split_whitespace()
            .map(str::to_string)
            .collect();
        let mut rows = Vec::new();
        for (index, line) in lines.enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let row = line
                .split_whitespace()
                .map(parse_number)
                .collect::<Result<Vec<f64>>>()
                .with_context(|| format!("{} line {}", path.display(), index + 2))?;
            if row.len() != names.len() {
                bail!("{} line {}: {} values under {} names", path.display(), index + 2, row.len(), names.len());
            }
            rows.push(row);
        }
        if rows.is_empty() {
            bail!("{}: no rows", path.display());
        }
        Ok(Columns { names, rows })
    }

    pub fn index(&self, name: &str) -> Result<usize> {
        self.names.iter().position(|n| n == name).ok_or_else(|| anyhow!("no column {name}"))
    }
}

/// Writes `NAME.sp` into `dir` and runs ngspice on it there, with its log beside it.
pub fn run(dir: &Path, name: &str, deck: &str) -> Result<Run> {
    let deck_path = dir.join(format!("{name}.sp"));
    let log_path = dir.join(format!("{name}.log"));
    std::fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;

    // BSIM4 evaluates devices on several threads unless told otherwise, and the pool already
    // keeps every core busy.
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n")?;

    let log = std::fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .map_err(|e| anyhow!("cannot start ngspice for {}: {e}", deck_path.display()))?;
    let output = std::fs::read_to_string(&log_path).unwrap_or_default();
    let run = Run { deck: deck_path, log: log_path, output };
    if !status.success() {
        let cause = run.output.lines().find(|l| is_error_line(l) || l.contains("Could not")).map(str::trim);
        return Err(run.fail(match cause {
            Some(line) => format!("ngspice exited with {status} after '{line}'"),
            None => format!("ngspice exited with {status}"),
        }));
    }
    if let Some(line) = run.output.lines().find(|l| is_error_line(l)) {
        return Err(run.fail(format!("ngspice reported '{}'", line.trim())));
    }
    Ok(run)
}

/// ngspice often carries on after an error in a control block and exits 0.
fn is_error_line(line: &str) -> bool {
    let line = line.trim_start();
    line.starts_with("Error") || line.starts_with("ERROR") || line.contains("Simulation interrupted") || line.contains("doAnalyses:")
}
