//! Prediction benches run on the schematic netlists.

use std::collections::BTreeMap;
use std::path::Path;

pub struct Point {
    pub corner: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub cpar_f: f64,
}

pub fn simulate(_models: &crate::spice::Models, _benches: &Path, _netlists: &Path, _run_root: &Path, _jobs: usize, _point: &Point, _names: &[&str]) -> anyhow::Result<BTreeMap<String, f64>> {
    anyhow::bail!("not merged yet")
}
