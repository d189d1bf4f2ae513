//! CSV tables with one header line, as pandas reads them.

use std::fs::File;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

/// Writes a table row by row, so that no table is held as text as well as in numbers.
pub struct Table {
    writer: csv::Writer<File>,
    path: PathBuf,
    width: usize,
}

impl Table {
    pub fn create(path: &Path, header: &[&str]) -> Result<Table> {
        let mut writer = csv::Writer::from_path(path).with_context(|| format!("cannot write {}", path.display()))?;
        writer.write_record(header).with_context(|| format!("cannot write {}", path.display()))?;
        Ok(Table { writer, path: path.to_path_buf(), width: header.len() })
    }

    pub fn row<S: AsRef<[u8]>>(&mut self, fields: &[S]) -> Result<()> {
        if fields.len() != self.width {
            bail!("{}: a row of {} fields under {} names", self.path.display(), fields.len(), self.width);
        }
        self.writer.write_record(fields).with_context(|| format!("cannot write {}", self.path.display()))
    }

    pub fn finish(mut self) -> Result<PathBuf> {
        self.writer.flush().with_context(|| format!("cannot write {}", self.path.display()))?;
        Ok(self.path)
    }
}

/// Seven significant digits, enough for the tables' derivatives and the same on every run.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
}

/// A bias or size, at the grid's own resolution.
pub fn grid(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}
