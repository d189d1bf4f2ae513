use hoyampsizer::size::plot::{self, Marker, Plot, Series, SERIES_COLORS};

fn curve(label: &str, dashed: bool, scale: f64) -> Series {
    let points = (1..=20).map(|k| (k as f64 * 10.0, scale * (4.0 + 40.0 / (k as f64 * 10.0) + k as f64 * 0.05))).collect();
    Series { label: label.to_string(), points, dashed }
}

fn noise_plot() -> Plot {
    Plot {
        title: "Input noise against input pair width".to_string(),
        x_label: "W (um)".to_string(),
        y_label: "input noise (nA)".to_string(),
        log_x: true,
        log_y: false,
        series: vec![curve("L = 1 um", false, 1.0), curve("L = 2 um", false, 1.1), curve("L = 4 um", false, 1.2), curve("weak & strong", true, 0.95)],
        markers: vec![Marker { x: 100.0, y: 4.6, label: "chosen".to_string() }, Marker { x: 25.0, y: 5.8, label: "quarter width".to_string() }],
        y_limits: vec![(6.0, "limit 6 nA".to_string())],
        x_lines: Vec::new(),
    }
}

/// Opening tags of one kind, such as "polyline", with their attributes.
fn tags<'a>(svg: &'a str, name: &str) -> Vec<&'a str> {
    svg.split('<').filter(|tag| tag.strip_prefix(name).is_some_and(|rest| rest.starts_with(char::is_whitespace))).collect()
}

fn stroke(index: usize) -> String {
    let color = SERIES_COLORS[index];
    format!("stroke=\"#{:02X}{:02X}{:02X}\"", color.0, color.1, color.2)
}

#[test]
fn noise_plot_draws_each_series_and_label() {
    let plot = noise_plot();
    let svg = plot::svg(&plot).unwrap();
    assert!(svg.starts_with("<svg"), "{}", &svg[..40]);
    assert!(svg.trim_end().ends_with("</svg>"));

    let polylines = tags(&svg, "polyline");
    for (index, series) in plot.series.iter().enumerate() {
        let own: Vec<&&str> = polylines.iter().filter(|tag| tag.contains(&stroke(index))).collect();
        if series.dashed {
            // plotters draws a dashed line as one short polyline a dash
            assert!(own.len() > 2, "{}: {} dashes", series.label, own.len());
        } else {
            assert_eq!(own.len(), 1, "{}", series.label);
            let points = own[0].split("points=\"").nth(1).unwrap().split('"').next().unwrap();
            assert_eq!(points.split_whitespace().count(), series.points.len(), "{}", series.label);
        }
    }
    assert_eq!(tags(&svg, "circle").len(), plot.markers.len());

    for label in ["Input noise against input pair width", "W (um)", "input noise (nA)", "L = 1 um", "L = 2 um", "L = 4 um", "weak &amp; strong", "chosen", "quarter width", "limit 6 nA"] {
        assert!(svg.contains(label), "label '{label}' missing");
    }
}

#[test]
fn linear_axis_takes_zero_and_negative_x() {
    let mut plot = noise_plot();
    plot.log_x = false;
    plot.series[0].points[0].0 = 0.0;
    plot.series[1].points[0].0 = -5.0;
    let svg = plot::svg(&plot).unwrap();
    assert_eq!(tags(&svg, "polyline").iter().filter(|tag| tag.contains(&stroke(0))).count(), 1);
}

#[test]
fn flat_series_and_single_x_still_draw() {
    let plot = Plot {
        title: "flat".to_string(),
        x_label: "x".to_string(),
        y_label: "y".to_string(),
        log_x: true,
        log_y: false,
        series: vec![Series { label: "flat".to_string(), points: vec![(3.0, 1.0), (3.0, 1.0)], dashed: false }],
        markers: Vec::new(),
        y_limits: Vec::new(),
        x_lines: Vec::new(),
    };
    let svg = plot::svg(&plot).unwrap();
    assert_eq!(tags(&svg, "polyline").iter().filter(|tag| tag.contains(&stroke(0))).count(), 1);
}

#[test]
fn eight_series_draw_and_nine_are_refused() {
    let mut plot = noise_plot();
    plot.series = (0..8).map(|k| curve(&format!("L{k}"), false, 1.0 + k as f64 * 0.1)).collect();
    assert!(plot::svg(&plot).is_ok());
    plot.series.push(curve("L8", false, 2.0));
    let error = plot::svg(&plot).unwrap_err();
    assert!(error.to_string().contains("9 series"), "{error}");
}

#[test]
fn bad_plots_are_refused_naming_the_series() {
    type Spoil = Box<dyn Fn(&mut Plot)>;
    let cases: Vec<(&str, Spoil, &str)> = vec![
        ("no series", Box::new(|plot| plot.series.clear()), "no series"),
        ("one point", Box::new(|plot| plot.series[1].points.truncate(1)), "series 'L = 2 um' has 1 point"),
        ("no points", Box::new(|plot| plot.series[2].points.clear()), "series 'L = 4 um' has 0 point"),
        ("nan y", Box::new(|plot| plot.series[3].points[4].1 = f64::NAN), "series 'weak & strong'"),
        ("infinite x", Box::new(|plot| plot.series[0].points[0].0 = f64::INFINITY), "series 'L = 1 um'"),
        ("zero x on log", Box::new(|plot| plot.series[2].points[0].0 = 0.0), "series 'L = 4 um' has x = 0"),
        ("negative x on log", Box::new(|plot| plot.series[1].points[3].0 = -1.0), "series 'L = 2 um' has x = -1"),
        ("nan marker", Box::new(|plot| plot.markers[1].y = f64::NAN), "marker 'quarter width'"),
        ("marker at zero on log", Box::new(|plot| plot.markers[0].x = 0.0), "marker 'chosen' has x = 0"),
        ("nan limit", Box::new(|plot| plot.y_limits = vec![(f64::NAN, "limit 6 nA".to_string())]), "limit 'limit 6 nA'"),
    ];
    for (case, spoil, expected) in cases {
        let mut plot = noise_plot();
        spoil(&mut plot);
        let error = plot::svg(&plot).expect_err(case);
        assert!(error.to_string().contains(expected), "{case}: {error}");
    }
}

#[test]
fn log_axis_takes_twelve_decades_and_no_more() {
    let mut plot = noise_plot();
    plot.series[0].points[0].0 = 200e-12;
    assert!(plot::svg(&plot).is_ok());

    plot.series[0].points[0].0 = 199e-12;
    let error = plot::svg(&plot).unwrap_err();
    assert!(error.to_string().contains("12.00 decades"), "{error}");

    let mut plot = noise_plot();
    plot.markers[0].x = 1e-300;
    assert!(plot::svg(&plot).is_err());
}

#[test]
fn values_too_large_for_the_axes_are_refused() {
    let mut plot = noise_plot();
    plot.log_x = false;
    plot.series[0].points[0].1 = 1.7e308;
    plot.series[0].points[1].1 = -1.7e308;
    let error = plot::svg(&plot).unwrap_err();
    assert!(error.to_string().contains("too large"), "{error}");
}

#[test]
fn a_log_y_axis_and_vertical_lines_draw_with_their_labels() {
    let mut plot = noise_plot();
    plot.log_y = true;
    plot.x_lines = vec![(20.0, "band from 20 um".to_string()), (150.0, "to 150 um".to_string())];
    let svg = plot::svg(&plot).unwrap();
    for label in ["band from 20 um", "to 150 um"] {
        assert!(svg.contains(label), "label '{label}' missing");
    }
    // each line is dashed, so it is drawn as several short polylines in its own grey
    assert!(tags(&svg, "polyline").iter().filter(|tag| tag.contains("stroke=\"#555555\"")).count() > 4);
}

#[test]
fn what_a_log_axis_cannot_show_is_refused() {
    type Spoil = Box<dyn Fn(&mut Plot)>;
    let cases: Vec<(&str, Spoil, &str)> = vec![
        ("zero y on log y", Box::new(|plot| plot.series[0].points[2].1 = 0.0), "series 'L = 1 um' has y = 0"),
        ("negative limit on log y", Box::new(|plot| plot.y_limits = vec![(-1.0, "limit".to_string())]), "limit 'limit' is at -1"),
        ("line at zero on log x", Box::new(|plot| plot.x_lines = vec![(0.0, "edge".to_string())]), "line 'edge' is at x = 0"),
        ("nan line", Box::new(|plot| plot.x_lines = vec![(f64::NAN, "edge".to_string())]), "line 'edge'"),
    ];
    for (case, spoil, expected) in cases {
        let mut plot = noise_plot();
        plot.log_y = true;
        spoil(&mut plot);
        let error = plot::svg(&plot).expect_err(case);
        assert!(error.to_string().contains(expected), "{case}: {error}");
    }
}
