//! Numbers and places as the datasheet writes them.

use super::config::Row;
use super::run::Site;
use super::sim::{number, volts};

/// Units that take an SI prefix.
const PREFIXED: [&str; 7] = ["Hz", "Ohm", "A", "V", "W", "F", "s"];

/// The prefix and its scale that suit `reference` in `unit`, such as (1e-9, "n") for 5.7e-9 A.
pub fn prefix(unit: &str, reference: f64) -> (f64, &'static str) {
    if !PREFIXED.contains(&unit) || reference == 0.0 || !reference.is_finite() {
        return (1.0, "");
    }
    let power = ((reference.abs().log10() / 3.0).floor() as i32).clamp(-5, 4);
    let name = ["f", "p", "n", "u", "m", "", "k", "M", "G", "T"][(power + 5) as usize];
    (10f64.powi(3 * power), name)
}

/// `value` in `unit` with the prefix that suits `reference` and four significant digits.
pub fn engineering(value: f64, unit: &str, reference: f64) -> String {
    with_unit(digits(value / prefix(unit, reference).0), unit, reference)
}

/// The same without trailing zeros, for limits and labels (10 MHz, 1.2 V).
pub fn short(value: f64, unit: &str, reference: f64) -> String {
    let text = digits(value / prefix(unit, reference).0);
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    with_unit(text, unit, reference)
}

fn with_unit(digits: String, unit: &str, reference: f64) -> String {
    match unit {
        "" => digits,
        "deg" => format!("{digits} degrees"),
        _ => format!("{digits} {}{unit}", prefix(unit, reference).1),
    }
}

/// Four significant digits, and commas between thousands.
pub fn digits(value: f64) -> String {
    fixed(value, decimals(value.abs()))
}

fn decimals(magnitude_of: f64) -> usize {
    if magnitude_of == 0.0 || !magnitude_of.is_finite() {
        return 3;
    }
    (3 - magnitude_of.log10().floor() as i32).clamp(0, 9) as usize
}

/// `value` with `decimals` places, and commas between thousands where there are none.
pub fn fixed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    if decimals > 0 || value.abs() < 1000.0 {
        return text;
    }
    let (sign, whole) = text.strip_prefix('-').map_or(("", text.as_str()), |rest| ("-", rest));
    let mut grouped = String::new();
    for (k, c) in whole.chars().enumerate() {
        if k > 0 && (whole.len() - k) % 3 == 0 {
            grouped.push(',');
        }
        grouped.push(c);
    }
    format!("{sign}{grouped}")
}

/// The figures of one row, all with the prefix of its limit and the same decimal places, four
/// significant digits on the largest of them.
pub struct RowFormat {
    unit: String,
    reference: f64,
    scale: f64,
    decimals: usize,
}

impl RowFormat {
    pub fn new(row: &Row, values: &[f64]) -> RowFormat {
        let greatest = values.iter().fold(0.0f64, |high, value| high.max(value.abs()));
        let reference = reference(row, greatest);
        let scale = prefix(&row.unit, reference).0;
        let largest = values.iter().chain([row.min, row.max].iter().flatten()).fold(0.0f64, |high, value| high.max((value / scale).abs()));
        let mut format = RowFormat { unit: row.unit.clone(), reference, scale, decimals: decimals(largest) };

        // Figures that differ get the places to show it (IB2's ratios, 0.99999 to 1.00001).
        let least = values.iter().copied().fold(f64::INFINITY, f64::min);
        let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        while least < most && format.show(least) == format.show(most) && format.decimals < 9 {
            format.decimals += 1;
        }
        format
    }

    pub fn show(&self, value: f64) -> String {
        with_unit(fixed(value / self.scale, self.decimals), &self.unit, self.reference)
    }
}

pub fn frequency(hz: f64) -> String {
    short(hz, "Hz", hz)
}

/// The value that sets a row's prefix: its limit, or its greatest figure.
pub fn reference(row: &Row, greatest: f64) -> f64 {
    row.max.or(row.min).unwrap_or(greatest)
}

pub fn limit(row: &Row) -> String {
    let reference = reference(row, 0.0);
    let show = |value: f64| short(value, &row.unit, reference);
    match (row.min, row.max) {
        (Some(min), Some(max)) => format!("{} to {}", show(min), show(max)),
        (Some(min), None) => format!("at least {}", show(min)),
        (None, Some(max)) => format!("at most {}", show(max)),
        (None, None) => String::new(),
    }
}

/// A place as signoff writes it ("ss cpar=2.5p temp=125 vdd=3.0", "tt, sigma of 40 samples")
/// in words ("ss, 125 C, 3.0 V"), with the input capacitance only where it is not `cpar_f`.
pub fn place(text: &str, cpar_f: f64) -> String {
    let (head, tail) = match text.split_once(", ") {
        Some((head, tail)) => (head, Some(tail)),
        None => (text, None),
    };
    let Some(site) = Site::parse(head) else { return text.to_string() };
    let mut words = vec![site.corner.clone()];
    if let Some(temp) = site.temp_c {
        words.push(format!("{} C", number(temp)));
    }
    if let Some(vdd) = site.vdd_v {
        words.push(format!("{} V", volts(vdd)));
    }
    if let Some(cpar) = site.cpar_f {
        if (cpar / cpar_f - 1.0).abs() > 1e-9 {
            words.push(short(cpar, "F", cpar));
        }
    }
    words.extend(tail.map(str::to_string));
    words.join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_take_the_prefix_of_their_reference() {
        assert_eq!(engineering(5.6877e-9, "A", 6e-9), "5.688 nA");
        assert_eq!(engineering(0.54776e-3, "W", 1e-3), "0.5478 mW");
        assert_eq!(engineering(11124260.0, "Hz", 10e6), "11.12 MHz");
        assert_eq!(engineering(50476.3, "um2", 50000.0), "50,476 um2");
        assert_eq!(engineering(54.7928, "deg", 45.0), "54.79 degrees");
        assert_eq!(engineering(0.99894, "", 1.02), "0.9989");
        assert_eq!(engineering(8798.8, "um2", 50000.0), "8,799 um2");
        assert_eq!(frequency(200e3), "200 kHz");
        assert_eq!(frequency(10e6), "10 MHz");
        assert_eq!(short(1.2, "V", 1.8), "1.2 V");
        assert_eq!(short(0.3, "V", 0.3), "300 mV");
    }

    #[test]
    fn a_row_shows_its_figures_alike_and_apart() {
        let row = Row {
            name: "ratio".into(),
            figure: "b.ratio".into(),
            unit: String::new(),
            min: Some(0.98),
            max: Some(1.02),
            stretch: false,
            own: true,
            statistic: None,
            about: String::new(),
            temps_c: Vec::new(),
            vdds_v: Vec::new(),
            cpars_f: Vec::new(),
        };
        let format = RowFormat::new(&row, &[0.99999, 1.0, 1.0000085]);
        assert_eq!((format.show(0.99999), format.show(1.0000085)), ("0.99999".to_string(), "1.00001".to_string()));
        let format = RowFormat::new(&row, &[0.99894, 1.001]);
        assert_eq!(format.show(0.99894), "0.999");
        let power = Row { name: "power".into(), unit: "W".into(), min: None, max: Some(1e-3), ..row };
        assert_eq!(RowFormat::new(&power, &[0.27496e-3, 0.54776e-3]).show(0.54776e-3), "0.548 mW");
    }

    #[test]
    fn places_read_as_words() {
        assert_eq!(place("ss cpar=2.5p temp=125 vdd=3.0", 2.5e-12), "ss, 125 C, 3.0 V");
        assert_eq!(place("ff cpar=20p temp=27 vdd=3.0", 2.5e-12), "ff, 27 C, 3.0 V, 20 pF");
        assert_eq!(place("tt cpar=2.5p, sigma of 40 samples", 2.5e-12), "tt, sigma of 40 samples");
        assert_eq!(place("the bounding box of tia", 2.5e-12), "the bounding box of tia");
    }
}
