//! The parts of a signoff configuration that a datasheet reads: corners, rows, benches and the
//! ngspice options, from the file and the files it includes.

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use toml::Value;

use crate::pdk;

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    /// Resistor and capacitor corner (low, nom or high)
    pub passive: String,
    pub vdd_v: f64,
    pub temp_c: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub unit: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub stretch: bool,
    /// A row of the configuration itself, not of an included (locked) file
    pub own: bool,
    pub statistic: Option<String>,
    pub about: String,
    pub temps_c: Vec<f64>,
    pub vdds_v: Vec<f64>,
    pub cpars_f: Vec<f64>,
}

impl Row {
    /// Distance to the nearer limit, negative when the value misses it.
    pub fn margin(&self, value: f64) -> f64 {
        let low = self.min.map(|min| value - min).unwrap_or(f64::INFINITY);
        let high = self.max.map(|max| max - value).unwrap_or(f64::INFINITY);
        low.min(high)
    }

    pub fn met_by(&self, value: f64) -> bool {
        value.is_finite() && self.min.is_none_or(|min| value >= min) && self.max.is_none_or(|max| value <= max)
    }
}

#[derive(Debug, Clone)]
pub struct Config {
    pub path: PathBuf,
    pub name: String,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
    /// Bench name and deck path
    pub benches: Vec<(String, PathBuf)>,
    pub spice_options: String,
}

impl Config {
    /// Reads `path` and every file it includes, with paths taken from `root`.
    pub fn load(root: &Path, path: &Path) -> Result<Config> {
        let name = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("").to_string();
        let mut config = Config { path: path.to_path_buf(), name, corners: Vec::new(), rows: Vec::new(), benches: Vec::new(), spice_options: String::new() };
        let top = read_table(&root.join(path))?;
        if let Some(name) = top.get("name") {
            config.name = name.as_str().ok_or_else(|| anyhow!("{}: name is not a string", path.display()))?.to_string();
        }
        let includes = match top.get("include") {
            None => Vec::new(),
            Some(Value::String(file)) => vec![file.clone()],
            Some(Value::Array(files)) => files
                .iter()
                .map(|file| file.as_str().map(str::to_string).ok_or_else(|| anyhow!("{}: include holds a value that is not a path", path.display())))
                .collect::<Result<_>>()?,
            Some(_) => bail!("{}: include is neither a path nor a list of paths", path.display()),
        };
        for file in &includes {
            let table = read_table(&root.join(file))?;
            config.take(Path::new(file), &table, false)?;
        }
        config.take(path, &top, true)?;

        if let Some(spice) = top.get("spice") {
            if let Some(options) = spice.get("options") {
                config.spice_options = options.as_str().ok_or_else(|| anyhow!("{}: [spice] options is not a string", path.display()))?.to_string();
            }
        }
        if config.corners.is_empty() {
            bail!("{} and its includes define no [[corner]]", path.display());
        }
        Ok(config)
    }

    fn take(&mut self, file: &Path, table: &toml::Table, own: bool) -> Result<()> {
        let place = |what: &str, index: usize| format!("{}: {what} {}", file.display(), index + 1);
        for (index, corner) in array(table, "corner", file)?.iter().enumerate() {
            let place = place("[[corner]]", index);
            let text = |key: &str| corner.get(key).and_then(Value::as_str).map(str::to_string);
            let name = text("name").ok_or_else(|| anyhow!("{place}: no name"))?;
            let process = text("process").ok_or_else(|| anyhow!("{place} ({name}): no process"))?;
            if !pdk::CORNERS.contains(&process.as_str()) {
                bail!("{place} ({name}): unknown process {process}");
            }
            let passive = match (text("res"), text("cap")) {
                (None, None) => "nom".to_string(),
                (Some(res), Some(cap)) if res == cap && pdk::PASSIVE_CORNERS.contains(&res.as_str()) => res,
                (res, cap) => bail!("{place} ({name}): res {res:?} and cap {cap:?} must be one corner of {}", pdk::PASSIVE_CORNERS.join(", ")),
            };
            let number = |key: &str| corner.get(key).and_then(as_number).ok_or_else(|| anyhow!("{place} ({name}): {key} is not a number"));
            self.corners.push(Corner { vdd_v: number("vdd")?, temp_c: number("temp")?, name, process, passive });
        }
        for (index, row) in array(table, "spec", file)?.iter().enumerate() {
            let place = place("[[spec]]", index);
            let text = |key: &str| row.get(key).and_then(Value::as_str).map(str::to_string);
            let name = text("name").ok_or_else(|| anyhow!("{place}: no name"))?;
            let figure = text("figure").ok_or_else(|| anyhow!("{place} ({name}): no figure"))?;
            let limit = |key: &str| -> Result<Option<f64>> {
                match row.get(key) {
                    None => Ok(None),
                    Some(value) => as_number(value).map(Some).ok_or_else(|| anyhow!("{place} ({name}): {key} is not a number")),
                }
            };
            let (min, max) = (limit("min")?, limit("max")?);
            if min.is_none() && max.is_none() {
                bail!("{place} ({name}): neither min nor max");
            }
            let at = row.get("at").and_then(Value::as_table);
            let list = |key: &str, read: fn(&Value) -> Option<f64>| -> Result<Vec<f64>> {
                let values: Vec<&Value> = match at.and_then(|at| at.get(key)) {
                    None => return Ok(Vec::new()),
                    Some(Value::Array(values)) => values.iter().collect(),
                    Some(value) => vec![value],
                };
                values.into_iter().map(|value| read(value).ok_or_else(|| anyhow!("{place} ({name}): at.{key} holds {value}, not a value"))).collect()
            };
            self.rows.push(Row {
                figure,
                unit: text("unit").unwrap_or_default(),
                min,
                max,
                stretch: row.get("stretch").and_then(Value::as_bool).unwrap_or(false),
                own,
                statistic: text("statistic"),
                about: text("about").unwrap_or_default(),
                temps_c: list("temp", as_number)?,
                vdds_v: list("vdd", as_number)?,
                cpars_f: list("cpar", |value| match value {
                    Value::String(text) => spice_number(text).ok(),
                    other => as_number(other),
                })?,
                name,
            });
        }
        for (index, bench) in array(table, "bench", file)?.iter().enumerate() {
            let place = place("[[bench]]", index);
            let name = bench.get("name").and_then(Value::as_str).ok_or_else(|| anyhow!("{place}: no name"))?;
            if let Some(deck) = bench.get("deck").and_then(Value::as_str) {
                self.benches.push((name.to_string(), PathBuf::from(deck)));
            }
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|corner| corner.name == name).ok_or_else(|| anyhow!("{} defines no corner {name}", self.path.display()))
    }

    pub fn row(&self, name: &str) -> Result<&Row> {
        self.rows.iter().find(|row| row.name == name).ok_or_else(|| anyhow!("{} and its includes have no row {name}", self.path.display()))
    }

    pub fn deck(&self, bench: &str) -> Result<&Path> {
        self.benches
            .iter()
            .find(|(name, _)| name == bench)
            .map(|(_, deck)| deck.as_path())
            .ok_or_else(|| anyhow!("{} has no [[bench]] {bench} with a deck", self.path.display()))
    }
}

fn read_table(path: &Path) -> Result<toml::Table> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    text.parse::<toml::Table>().map_err(|e| anyhow!("{}: not valid TOML ({})", path.display(), e.message().replace('\n', " ")))
}

fn array<'t>(table: &'t toml::Table, key: &str, file: &Path) -> Result<Vec<&'t toml::Table>> {
    match table.get(key) {
        None => Ok(Vec::new()),
        Some(Value::Array(items)) => items.iter().map(|item| item.as_table().ok_or_else(|| anyhow!("{}: [[{key}]] holds a value that is not a table", file.display()))).collect(),
        Some(_) => bail!("{}: {key} is not an array of tables", file.display()),
    }
}

fn as_number(value: &Value) -> Option<f64> {
    match value {
        Value::Integer(number) => Some(*number as f64),
        Value::Float(number) => Some(*number),
        _ => None,
    }
}

/// A number with SPICE's scale suffix, such as 2.5p or 10meg.
pub fn spice_number(text: &str) -> Result<f64> {
    let text = text.trim();
    let end = text.find(|c: char| c.is_ascii_alphabetic() && c != 'e' && c != 'E').unwrap_or(text.len());
    // An exponent's e is part of the number only when digits follow it.
    let (digits, suffix) = match text[..end].parse::<f64>() {
        Ok(_) => text.split_at(end),
        Err(_) => {
            let end = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
            text.split_at(end)
        }
    };
    let number: f64 = digits.parse().map_err(|_| anyhow!("cannot read '{text}' as a number"))?;
    let lower = suffix.to_ascii_lowercase();
    let scale = if lower.starts_with("meg") {
        1e6
    } else {
        match lower.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            _ => bail!("cannot read '{text}' as a number (unknown suffix '{suffix}')"),
        }
    };
    let value = number * scale;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::spice_number;

    #[test]
    fn spice_numbers_read_with_their_suffix() {
        for (text, value) in [("2.5p", 2.5e-12), ("20p", 20e-12), ("1e-12", 1e-12), ("10meg", 10e6), ("3.3", 3.3), ("1.5e3k", 1.5e6), ("200k", 200e3)] {
            let read = spice_number(text).unwrap();
            assert!((read / value - 1.0).abs() < 1e-12, "{text}: {read}");
        }
        for text in ["", "p", "2.5x", "nan", "1..2p"] {
            assert!(spice_number(text).is_err(), "{text:?} read");
        }
    }
}
