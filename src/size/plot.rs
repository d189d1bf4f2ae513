//! SVG plots.

pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub dashed: bool,
}

pub struct Marker {
    pub x: f64,
    pub y: f64,
    pub label: String,
}

pub struct Plot {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub log_x: bool,
    pub series: Vec<Series>,
    pub markers: Vec<Marker>,
    pub y_limit: Option<(f64, String)>,
}

pub fn svg(_plot: &Plot) -> anyhow::Result<String> {
    anyhow::bail!("no plot writer yet")
}
