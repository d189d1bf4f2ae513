//! `hoy gen`: every view of every drawn cell is built in memory first, so a fault writes nothing.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context};

use crate::design::{self, netlist, Design};
use crate::layout::{bias, gds, lef, ota, tia};

/// Cells drawn so far, in the order they are written.
const DRAWN: [&str; 3] = ["ota", "bias", "tia"];

/// Cells written as a netlist only, after the drawn ones.
const NETLISTED: [&str; 1] = ["feedback"];

pub struct View {
    pub file: String,
    pub bytes: Vec<u8>,
}

pub fn views(design: &Design) -> anyhow::Result<Vec<View>> {
    let mut views = Vec::new();
    for name in DRAWN {
        let Some(cell) = design.cell(name) else {
            bail!("{}: no cell {name} in the design", design.source.display());
        };
        let spice = netlist::write(design, name).context("netlist")?;
        let (layout, pins) = match name {
            "ota" => (ota::draw(cell).with_context(|| format!("layout of cell {name}"))?, &ota::PINS[..]),
            "bias" => (bias::draw(cell).with_context(|| format!("layout of cell {name}"))?, &bias::PINS[..]),
            "tia" => (tia::draw(design, cell).with_context(|| format!("layout of cell {name}"))?, &tia::PINS[..]),
            _ => unreachable!(),
        };
        let library = gds::library(name, &[&layout]);
        let abstract_view = lef::library(&layout, pins)?.to_string().map_err(|e| anyhow::anyhow!("LEF writer failed: {e:?}"))?;
        views.push(View { file: format!("{name}.spice"), bytes: spice.into_bytes() });
        views.push(View { file: format!("{name}.gds"), bytes: gds::to_bytes(&library)? });
        views.push(View { file: format!("{name}.lef"), bytes: abstract_view.into_bytes() });
    }
    for name in NETLISTED {
        let spice = netlist::write(design, name).ok_or_else(|| anyhow::anyhow!("{}: no cell {name} in the design", design.source.display()))?;
        views.push(View { file: format!("{name}.spice"), bytes: spice.into_bytes() });
    }
    Ok(views)
}

pub fn run(block: &str, design_file: &Path, out: &Path) -> anyhow::Result<Vec<PathBuf>> {
    if block != "tia" {
        bail!("unknown block {block} (hoy draws the block tia)");
    }
    let design = design::load(design_file)?;
    let views = views(&design)?;
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    let mut written = Vec::new();
    for view in views {
        let path = out.join(&view.file);
        std::fs::write(&path, &view.bytes).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}
