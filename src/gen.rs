//! `hoy gen`: every view of every drawn cell is built in memory first, so a fault writes nothing.

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context};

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
    write(&views, out)
}

/// Writes every view into a new folder beside `out` and then swaps it in, so that `out` holds
/// either the old design or the new one. A failure removes the new folder and leaves `out` as it was.
pub fn write(views: &[View], out: &Path) -> anyhow::Result<Vec<PathBuf>> {
    let left = |error: anyhow::Error| anyhow!("{error:#}. {} was left as it was", out.display());
    let Some(name) = out.file_name().map(|n| n.to_string_lossy().into_owned()) else {
        bail!("--out {} must name a folder of its own", out.display());
    };
    if out.exists() && !out.is_dir() {
        return Err(left(anyhow!("{} is not a folder", out.display())));
    }
    let parent = out.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let fresh = parent.join(format!(".{name}.new-{}", std::process::id()));
    let old = parent.join(format!(".{name}.old-{}", std::process::id()));

    // new views
    let staged = (|| -> anyhow::Result<()> {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
        let _ = std::fs::remove_dir_all(&fresh);
        std::fs::create_dir(&fresh).with_context(|| format!("cannot make {}", fresh.display()))?;
        for view in views {
            let path = fresh.join(&view.file);
            std::fs::write(&path, &view.bytes).with_context(|| format!("cannot write {}", path.display()))?;
        }
        Ok(())
    })();
    if let Err(error) = staged {
        let _ = std::fs::remove_dir_all(&fresh);
        return Err(left(error));
    }

    // swap
    let had_old = out.exists();
    if had_old {
        if let Err(error) = std::fs::rename(out, &old) {
            let _ = std::fs::remove_dir_all(&fresh);
            return Err(left(anyhow!("cannot move {} to {}: {error}", out.display(), old.display())));
        }
    }
    if let Err(error) = std::fs::rename(&fresh, out) {
        let _ = std::fs::remove_dir_all(&fresh);
        let cause = anyhow!("cannot move {} to {}: {error}", fresh.display(), out.display());
        if had_old {
            if let Err(back) = std::fs::rename(&old, out) {
                bail!("{cause:#}, and cannot move the old views back from {} to {}: {back}", old.display(), out.display());
            }
        }
        return Err(left(cause));
    }
    if had_old {
        std::fs::remove_dir_all(&old).with_context(|| format!("{} holds the new views, but the old ones in {} cannot be removed", out.display(), old.display()))?;
    }
    Ok(views.iter().map(|view| out.join(&view.file)).collect())
}
