//! Line plots as SVG, such as the input noise against the input pair's width.

use anyhow::{anyhow, bail, Result};
use plotters::coord::ranged1d::{Ranged, ValueFormatter};
use plotters::coord::types::RangedCoordf64;
use plotters::prelude::*;

#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub dashed: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Marker {
    pub x: f64,
    pub y: f64,
    pub label: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub log_x: bool,
    pub series: Vec<Series>,
    pub markers: Vec<Marker>,
    /// A horizontal limit line and its label (for example the 6 nA noise row)
    pub y_limit: Option<(f64, String)>,
}

const SIZE: (u32, u32) = (800, 500);
const FONT: &str = "sans-serif";

/// Widest x span on a logarithmic axis. plotters runs out of memory on a log axis of about
/// 300 decades, so far wider spans than any plot of ours needs are refused.
pub const MAX_DECADES: f64 = 12.0;

/// One colour a series. Red is kept for the limit line and black for the markers.
pub const SERIES_COLORS: [RGBColor; 8] = [
    RGBColor(0x1f, 0x77, 0xb4),
    RGBColor(0xff, 0x7f, 0x0e),
    RGBColor(0x2c, 0xa0, 0x2c),
    RGBColor(0x94, 0x67, 0xbd),
    RGBColor(0x8c, 0x56, 0x4b),
    RGBColor(0xe3, 0x77, 0xc2),
    RGBColor(0x7f, 0x7f, 0x7f),
    RGBColor(0x17, 0xbe, 0xcf),
];
const LIMIT_COLOR: RGBColor = RGBColor(0xd6, 0x27, 0x28);

pub fn svg(plot: &Plot) -> Result<String> {
    check(plot)?;
    let (x_range, y_range) = ranges(plot);
    if ![x_range.0, x_range.1, y_range.0, y_range.1].iter().all(|value| value.is_finite()) {
        bail!("plot '{}': the values are too large to plot", plot.title);
    }

    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, SIZE).into_drawing_area();
        root.fill(&WHITE).map_err(drawing)?;
        let mut builder = ChartBuilder::on(&root);
        builder.caption(&plot.title, (FONT, 20)).margin(15).x_label_area_size(45).y_label_area_size(65);
        if plot.log_x {
            let axis = (x_range.0..x_range.1).log_scale().with_key_points(log_ticks(x_range));
            let chart = builder.build_cartesian_2d(axis, y_range.0..y_range.1).map_err(drawing)?;
            draw(chart, plot, x_range)?;
        } else {
            let chart = builder.build_cartesian_2d(x_range.0..x_range.1, y_range.0..y_range.1).map_err(drawing)?;
            draw(chart, plot, x_range)?;
        }
        root.present().map_err(drawing)?;
    }
    Ok(text)
}

fn check(plot: &Plot) -> Result<()> {
    if plot.series.is_empty() {
        bail!("plot '{}': no series to draw", plot.title);
    }
    if plot.series.len() > SERIES_COLORS.len() {
        bail!("plot '{}': {} series, at most {} can be told apart by colour", plot.title, plot.series.len(), SERIES_COLORS.len());
    }
    for series in &plot.series {
        if series.points.len() < 2 {
            bail!("plot '{}': series '{}' has {} point(s), a line needs at least two", plot.title, series.label, series.points.len());
        }
        for &(x, y) in &series.points {
            check_point(plot, &format!("series '{}'", series.label), x, y)?;
        }
    }
    for marker in &plot.markers {
        check_point(plot, &format!("marker '{}'", marker.label), marker.x, marker.y)?;
    }
    if plot.log_x {
        let xs = plot.series.iter().flat_map(|series| series.points.iter().map(|point| point.0));
        let (low, high) = span(xs.chain(plot.markers.iter().map(|marker| marker.x)));
        let decades = (high / low).log10();
        if decades > MAX_DECADES * (1.0 + 1e-9) {
            bail!("plot '{}': x spans {decades:.2} decades, more than the {MAX_DECADES} a logarithmic axis shows", plot.title);
        }
    }
    if let Some((value, label)) = &plot.y_limit {
        if !value.is_finite() {
            bail!("plot '{}': limit '{label}' is at {value}", plot.title);
        }
    }
    Ok(())
}

fn check_point(plot: &Plot, what: &str, x: f64, y: f64) -> Result<()> {
    if !x.is_finite() || !y.is_finite() {
        bail!("plot '{}': {what} has the point ({x}, {y})", plot.title);
    }
    if plot.log_x && x <= 0.0 {
        bail!("plot '{}': {what} has x = {x}, which a logarithmic axis cannot show", plot.title);
    }
    Ok(())
}

/// Axis ranges over every series, marker and the limit, with a little room at each end.
fn ranges(plot: &Plot) -> ((f64, f64), (f64, f64)) {
    let points = plot.series.iter().flat_map(|series| series.points.iter().copied());
    let points: Vec<(f64, f64)> = points.chain(plot.markers.iter().map(|marker| (marker.x, marker.y))).collect();
    let x_values = points.iter().map(|point| point.0);
    let y_values = points.iter().map(|point| point.1).chain(plot.y_limit.iter().map(|limit| limit.0));

    let x = span(x_values);
    let x = if plot.log_x {
        let ratio = if x.1 > x.0 { (x.1 / x.0).powf(0.03) } else { 2.0 };
        (x.0 / ratio, x.1 * ratio)
    } else {
        pad(x, 0.03)
    };
    (x, pad(span(y_values), 0.06))
}

fn span(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
}

fn pad((low, high): (f64, f64), fraction: f64) -> (f64, f64) {
    let room = if high > low { (high - low) * fraction } else { low.abs().max(1.0) * 0.1 };
    (low - room, high + room)
}

/// Ticks at 1, 2 and 5 times each power of ten, or at the powers alone where those are too many.
fn log_ticks((low, high): (f64, f64)) -> Vec<f64> {
    let first = low.log10().floor() as i32;
    let last = high.log10().ceil() as i32;
    let within = |value: &f64| *value >= low && *value <= high;
    let decades: Vec<f64> = (first..=last).map(|power| 10f64.powi(power)).collect();
    let fine: Vec<f64> = decades.iter().flat_map(|decade| [1.0, 2.0, 5.0].map(|step| step * decade)).filter(within).collect();
    if fine.len() <= 10 {
        fine
    } else {
        decades.into_iter().filter(within).collect()
    }
}

fn tick(value: f64) -> String {
    if value != 0.0 && (value.abs() < 1e-3 || value.abs() >= 1e6) {
        format!("{value:e}")
    } else {
        format!("{}", (value * 1e6).round() / 1e6)
    }
}

fn draw<'a, X>(mut chart: ChartContext<'a, SVGBackend<'a>, Cartesian2d<X, RangedCoordf64>>, plot: &Plot, x_range: (f64, f64)) -> Result<()>
where
    X: Ranged<ValueType = f64> + ValueFormatter<f64>,
{
    chart
        .configure_mesh()
        .x_desc(plot.x_label.as_str())
        .y_desc(plot.y_label.as_str())
        .label_style((FONT, 14))
        .axis_desc_style((FONT, 16))
        .light_line_style(WHITE.mix(0.0))
        .x_label_formatter(&|value| tick(*value))
        .y_label_formatter(&|value| tick(*value))
        .draw()
        .map_err(drawing)?;

    // Series
    for (series, color) in plot.series.iter().zip(SERIES_COLORS) {
        let style = color.stroke_width(2);
        let drawn = if series.dashed {
            chart.draw_series(DashedLineSeries::new(series.points.iter().copied(), 8, 5, style))
        } else {
            chart.draw_series(LineSeries::new(series.points.iter().copied(), style))
        };
        // The legend shows a swatch, not a line, so each solid series stays a single polyline.
        drawn
            .map_err(drawing)?
            .label(series.label.as_str())
            .legend(move |(x, y)| Rectangle::new([(x, y - 4), (x + 16, y + 4)], color.filled()));
    }

    // Limit line
    if let Some((value, label)) = &plot.y_limit {
        chart
            .draw_series(LineSeries::new([(x_range.0, *value), (x_range.1, *value)], LIMIT_COLOR.stroke_width(1)))
            .map_err(drawing)?;
        let style = TextStyle::from((FONT, 13).into_font()).color(&LIMIT_COLOR);
        chart
            .draw_series(std::iter::once(EmptyElement::at((x_range.0, *value)) + Text::new(label.clone(), (6, -16), style)))
            .map_err(drawing)?;
    }

    // Markers
    chart
        .draw_series(plot.markers.iter().map(|marker| {
            EmptyElement::at((marker.x, marker.y)) + Circle::new((0, 0), 4, BLACK.filled()) + Text::new(marker.label.clone(), (7, -16), (FONT, 13).into_font())
        }))
        .map_err(drawing)?;

    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .label_font((FONT, 14))
        .background_style(WHITE.mix(0.85))
        .border_style(BLACK)
        .draw()
        .map_err(drawing)?;
    Ok(())
}

fn drawing(error: impl std::fmt::Display) -> anyhow::Error {
    anyhow!("cannot draw the plot ({error})")
}
