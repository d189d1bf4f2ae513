//! Line plots as SVG, such as the input noise against the input pair's width.

use anyhow::{anyhow, bail, Result};
use plotters::coord::ranged1d::{Ranged, ValueFormatter};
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
    pub log_y: bool,
    pub series: Vec<Series>,
    pub markers: Vec<Marker>,
    /// Horizontal limit lines and their labels (for example the 6 nA noise row)
    pub y_limits: Vec<(f64, String)>,
    /// Vertical lines and their labels (for example the edges of a noise band)
    pub x_lines: Vec<(f64, String)>,
}

const SIZE: (u32, u32) = (800, 500);
const FONT: &str = "sans-serif";

/// Widest span on a logarithmic axis. plotters runs out of memory on a log axis of about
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
const LINE_COLOR: RGBColor = RGBColor(0x55, 0x55, 0x55);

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
        let log_x = (x_range.0..x_range.1).log_scale().with_key_points(log_ticks(x_range));
        let log_y = (y_range.0..y_range.1).log_scale().with_key_points(log_ticks(y_range));
        let (linear_x, linear_y) = (x_range.0..x_range.1, y_range.0..y_range.1);
        match (plot.log_x, plot.log_y) {
            (true, true) => draw(builder.build_cartesian_2d(log_x, log_y).map_err(drawing)?, plot, x_range, y_range)?,
            (true, false) => draw(builder.build_cartesian_2d(log_x, linear_y).map_err(drawing)?, plot, x_range, y_range)?,
            (false, true) => draw(builder.build_cartesian_2d(linear_x, log_y).map_err(drawing)?, plot, x_range, y_range)?,
            (false, false) => draw(builder.build_cartesian_2d(linear_x, linear_y).map_err(drawing)?, plot, x_range, y_range)?,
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
    for (value, label) in &plot.y_limits {
        if !value.is_finite() || (plot.log_y && *value <= 0.0) {
            bail!("plot '{}': limit '{label}' is at {value}", plot.title);
        }
    }
    for (value, label) in &plot.x_lines {
        if !value.is_finite() || (plot.log_x && *value <= 0.0) {
            bail!("plot '{}': line '{label}' is at x = {value}", plot.title);
        }
    }
    let (x_values, y_values) = values(plot);
    for (log, axis, values) in [(plot.log_x, "x", x_values), (plot.log_y, "y", y_values)] {
        let (low, high) = span(values.into_iter());
        let decades = (high / low).log10();
        if log && decades > MAX_DECADES * (1.0 + 1e-9) {
            bail!("plot '{}': {axis} spans {decades:.2} decades, more than the {MAX_DECADES} a logarithmic axis shows", plot.title);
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
    if plot.log_y && y <= 0.0 {
        bail!("plot '{}': {what} has y = {y}, which a logarithmic axis cannot show", plot.title);
    }
    Ok(())
}

/// Every x and every y that the plot must show: the series, the markers, the limits and the lines.
fn values(plot: &Plot) -> (Vec<f64>, Vec<f64>) {
    let points = plot.series.iter().flat_map(|series| series.points.iter().copied());
    let points: Vec<(f64, f64)> = points.chain(plot.markers.iter().map(|marker| (marker.x, marker.y))).collect();
    let x_values = points.iter().map(|point| point.0).chain(plot.x_lines.iter().map(|line| line.0)).collect();
    let y_values = points.iter().map(|point| point.1).chain(plot.y_limits.iter().map(|limit| limit.0)).collect();
    (x_values, y_values)
}

/// Axis ranges over every series, marker, limit and line, with a little room at each end.
fn ranges(plot: &Plot) -> ((f64, f64), (f64, f64)) {
    let (x_values, y_values) = values(plot);
    let (x, y) = (span(x_values.into_iter()), span(y_values.into_iter()));
    let x = if plot.log_x { log_pad(x, 0.03) } else { pad(x, 0.03) };
    let y = if plot.log_y { log_pad(y, 0.06) } else { pad(y, 0.06) };
    (x, y)
}

fn log_pad((low, high): (f64, f64), fraction: f64) -> (f64, f64) {
    let ratio = if high > low { (high / low).powf(fraction) } else { 2.0 };
    (low / ratio, high * ratio)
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

fn draw<'a, X, Y>(mut chart: ChartContext<'a, SVGBackend<'a>, Cartesian2d<X, Y>>, plot: &Plot, x_range: (f64, f64), y_range: (f64, f64)) -> Result<()>
where
    X: Ranged<ValueType = f64> + ValueFormatter<f64>,
    Y: Ranged<ValueType = f64> + ValueFormatter<f64>,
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

    // Limit lines
    for (value, label) in &plot.y_limits {
        chart
            .draw_series(LineSeries::new([(x_range.0, *value), (x_range.1, *value)], LIMIT_COLOR.stroke_width(1)))
            .map_err(drawing)?;
        let style = TextStyle::from((FONT, 13).into_font()).color(&LIMIT_COLOR);
        chart
            .draw_series(std::iter::once(EmptyElement::at((x_range.0, *value)) + Text::new(label.clone(), (6, -16), style)))
            .map_err(drawing)?;
    }

    // Vertical lines
    for (value, label) in &plot.x_lines {
        chart
            .draw_series(DashedLineSeries::new([(*value, y_range.0), (*value, y_range.1)], 6, 4, LINE_COLOR.stroke_width(1)))
            .map_err(drawing)?;
        let style = TextStyle::from((FONT, 13).into_font()).color(&LINE_COLOR);
        chart
            .draw_series(std::iter::once(EmptyElement::at((*value, y_range.1)) + Text::new(label.clone(), (4, 4), style)))
            .map_err(drawing)?;
    }

    // Markers
    chart
        .draw_series(plot.markers.iter().map(|marker| {
            // A label near the right edge goes to the left of its marker, so that it stays inside.
            let right = fraction(marker.x, x_range, plot.log_x) > 0.7;
            let offset = if right { -7 - 7 * marker.label.chars().count() as i32 } else { 7 };
            EmptyElement::at((marker.x, marker.y)) + Circle::new((0, 0), 4, BLACK.filled()) + Text::new(marker.label.clone(), (offset, -16), (FONT, 13).into_font())
        }))
        .map_err(drawing)?;

    chart
        .configure_series_labels()
        .position(legend_corner(plot, x_range, y_range))
        .label_font((FONT, 14))
        .background_style(WHITE.mix(0.85))
        .border_style(BLACK)
        .draw()
        .map_err(drawing)?;
    Ok(())
}

/// Where `value` falls along an axis, from 0 at its low end to 1 at its high end.
fn fraction(value: f64, (low, high): (f64, f64), log: bool) -> f64 {
    if log {
        (value / low).ln() / (high / low).ln()
    } else {
        (value - low) / (high - low)
    }
}

/// The corner of the plot that its curves, markers and line labels cross least, upper right
/// unless another is emptier.
fn legend_corner(plot: &Plot, x_range: (f64, f64), y_range: (f64, f64)) -> SeriesLabelPosition {
    let mut places: Vec<(f64, f64)> = Vec::new();
    for series in &plot.series {
        for pair in series.points.windows(2) {
            let a = (fraction(pair[0].0, x_range, plot.log_x), fraction(pair[0].1, y_range, plot.log_y));
            let b = (fraction(pair[1].0, x_range, plot.log_x), fraction(pair[1].1, y_range, plot.log_y));
            places.extend((0..8).map(|k| {
                let t = k as f64 / 8.0;
                (a.0 + (b.0 - a.0) * t, a.1 + (b.1 - a.1) * t)
            }));
        }
    }
    places.extend(plot.markers.iter().map(|marker| (fraction(marker.x, x_range, plot.log_x), fraction(marker.y, y_range, plot.log_y))));
    places.extend(plot.x_lines.iter().map(|line| (fraction(line.0, x_range, plot.log_x), 0.97)));
    let (width, height) = (0.45, 0.3);
    let corners = [
        (SeriesLabelPosition::UpperRight, 1.0 - width, 1.0 - height),
        (SeriesLabelPosition::UpperLeft, 0.0, 1.0 - height),
        (SeriesLabelPosition::LowerRight, 1.0 - width, 0.0),
        (SeriesLabelPosition::LowerLeft, 0.0, 0.0),
    ];
    let crossed = |x0: f64, y0: f64| places.iter().filter(|(x, y)| *x >= x0 && *x <= x0 + width && *y >= y0 && *y <= y0 + height).count();
    let mut best = (SeriesLabelPosition::UpperRight, usize::MAX);
    for (corner, x0, y0) in corners {
        let count = crossed(x0, y0);
        if count < best.1 {
            best = (corner, count);
        }
    }
    best.0
}

fn drawing(error: impl std::fmt::Display) -> anyhow::Error {
    anyhow!("cannot draw the plot ({error})")
}
