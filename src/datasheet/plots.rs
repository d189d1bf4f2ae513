//! The datasheet's plots, from the tables that its ngspice runs printed.

use anyhow::{bail, Result};

use super::sim::Printed;
use super::text::{engineering, frequency, short};
use crate::size::plot::{Marker, Plot, Series};

/// One curve and the words that name it.
pub struct Curve<'a> {
    pub label: String,
    pub printed: &'a Printed,
}

fn finite_positive(what: &str, values: &[f64]) -> Result<()> {
    if let Some(bad) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("{what} holds {bad}, which a logarithmic axis can't show");
    }
    Ok(())
}

/// |Zt| in dB Ohm against frequency, with each curve's -3 dB point marked and its bandwidth
/// in its label.
pub fn transimpedance(curves: &[Curve]) -> Result<Plot> {
    let mut series = Vec::new();
    let mut markers = Vec::new();
    for curve in curves {
        let columns = curve.printed.columns(&["frequency", "ds_zt_ohm"])?;
        finite_positive(&format!("|Zt| at {}", curve.label), &columns[1])?;
        let points = columns[0].iter().zip(&columns[1]).map(|(f, zt)| (*f, 20.0 * zt.log10())).collect();
        let bandwidth = curve.printed.figure("bw_hz")?;
        let zt = curve.printed.figure("zt_ohm")?;
        series.push(Series { label: format!("{}, {}", curve.label, engineering(bandwidth, "Hz", bandwidth)), points, dashed: false });
        markers.push(Marker { x: bandwidth, y: 20.0 * zt.log10() - 3.0, label: String::new() });
    }
    Ok(Plot {
        title: "Transimpedance".into(),
        x_label: "frequency (Hz)".into(),
        y_label: "|Zt| (dB Ohm)".into(),
        log_x: true,
        log_y: false,
        series,
        markers,
        y_limits: Vec::new(),
        x_lines: Vec::new(),
    })
}

/// The loop gain's magnitude and phase from the probe, with the crossover marked on both.
pub fn loop_gain(curve: &Curve) -> Result<(Plot, Plot)> {
    let columns = curve.printed.columns(&["frequency", "ds_loop_db", "ds_loop_deg"])?;
    let crossover = curve.printed.figure("fc_hz")?;
    let margin = curve.printed.figure("pm_deg")?;
    let magnitude: Vec<(f64, f64)> = columns[0].iter().zip(&columns[1]).map(|(f, db)| (*f, *db)).collect();
    let phase: Vec<(f64, f64)> = columns[0].iter().zip(&columns[2]).map(|(f, deg)| (*f, *deg)).collect();
    let title = |what: &str| format!("Loop gain {what} at {}", curve.label);
    let magnitude_plot = Plot {
        title: title("magnitude"),
        x_label: "frequency (Hz)".into(),
        y_label: "|T| (dB)".into(),
        log_x: true,
        log_y: false,
        series: vec![Series { label: "loop gain".into(), points: magnitude, dashed: false }],
        markers: vec![Marker { x: crossover, y: 0.0, label: format!("crossover {}", frequency(crossover)) }],
        y_limits: vec![(0.0, "0 dB".into())],
        x_lines: Vec::new(),
    };
    let phase_plot = Plot {
        title: title("phase"),
        x_label: "frequency (Hz)".into(),
        y_label: "phase of T (degrees)".into(),
        log_x: true,
        log_y: false,
        series: vec![Series { label: "loop gain".into(), points: phase, dashed: false }],
        markers: vec![Marker { x: crossover, y: margin - 180.0, label: format!("margin {margin:.1} degrees") }],
        y_limits: vec![(-180.0, "-180 degrees".into())],
        x_lines: Vec::new(),
    };
    Ok((magnitude_plot, phase_plot))
}

/// Input-referred current noise density with the integration band's edges.
pub fn noise(curves: &[Curve], band_hz: (f64, f64)) -> Result<Plot> {
    let mut series = Vec::new();
    for curve in curves {
        let columns = curve.printed.columns(&["frequency", "ds_in_density"])?;
        finite_positive(&format!("the noise density at {}", curve.label), &columns[1])?;
        let points = columns[0].iter().zip(&columns[1]).map(|(f, density)| (*f, density * 1e12)).collect();
        series.push(Series { label: curve.label.clone(), points, dashed: false });
    }
    Ok(Plot {
        title: "Input-referred current noise".into(),
        x_label: "frequency (Hz)".into(),
        y_label: "noise density (pA/sqrt(Hz))".into(),
        log_x: true,
        log_y: true,
        series,
        markers: Vec::new(),
        y_limits: Vec::new(),
        x_lines: vec![(band_hz.0, frequency(band_hz.0)), (band_hz.1, frequency(band_hz.1))],
    })
}

/// VREF and VDD over the fast supply ramp, with VREF's reading marked.
pub fn startup(curve: &Curve) -> Result<Plot> {
    let columns = curve.printed.columns(&["time", "ds_vref", "ds_vdd"])?;
    let end = *columns[0].last().expect("a table has rows");
    let vref = curve.printed.figure("vref_fast_v")?;
    let series = vec![
        Series { label: "VREF".into(), points: columns[0].iter().zip(&columns[1]).map(|(t, v)| (t * 1e6, *v)).collect(), dashed: false },
        Series { label: "VDD".into(), points: columns[0].iter().zip(&columns[2]).map(|(t, v)| (t * 1e6, *v)).collect(), dashed: true },
    ];
    Ok(Plot {
        title: format!("Start-up at {}", curve.label),
        x_label: "time (us)".into(),
        y_label: "voltage (V)".into(),
        log_x: false,
        log_y: false,
        series,
        markers: vec![Marker { x: end * 1e6, y: vref, label: engineering(vref, "V", vref) }],
        y_limits: Vec::new(),
        x_lines: Vec::new(),
    })
}

/// VDD over OUT against frequency, with the row's limit marked at the frequency where it is read.
pub fn psrr(curves: &[Curve], limit_db: f64, spot_hz: f64) -> Result<Plot> {
    let mut series = Vec::new();
    for curve in curves {
        let columns = curve.printed.columns(&["frequency", "ds_psrr_db"])?;
        series.push(Series { label: curve.label.clone(), points: columns[0].iter().zip(&columns[1]).map(|(f, db)| (*f, *db)).collect(), dashed: false });
    }
    Ok(Plot {
        title: "Supply rejection, VDD to OUT".into(),
        x_label: "frequency (Hz)".into(),
        y_label: "PSRR (dB)".into(),
        log_x: true,
        log_y: false,
        series,
        markers: vec![Marker { x: spot_hz, y: limit_db, label: format!("limit {} at {}", short(limit_db, "dB", limit_db), frequency(spot_hz)) }],
        y_limits: Vec::new(),
        x_lines: vec![(spot_hz, frequency(spot_hz))],
    })
}

/// OUT over the supply step, with the row's limit either side of OUT before the step.
pub fn supply_step(curve: &Curve, limit_v: f64) -> Result<Plot> {
    let columns = curve.printed.columns(&["time", "ds_out"])?;
    let before = columns[1][0];
    let limit = short(limit_v, "V", limit_v);
    Ok(Plot {
        title: format!("OUT over the supply step at {}", curve.label),
        x_label: "time (us)".into(),
        y_label: "OUT (V)".into(),
        log_x: false,
        log_y: false,
        series: vec![Series { label: "OUT".into(), points: columns[0].iter().zip(&columns[1]).map(|(t, v)| (t * 1e6, *v)).collect(), dashed: false }],
        markers: Vec::new(),
        y_limits: vec![(before + limit_v, format!("+{limit}")), (before - limit_v, format!("-{limit}"))],
        x_lines: Vec::new(),
    })
}
