//! Numbers with their units, for messages and tables.

/// SI prefixes by power of ten; u stands for micro, as in the rest of the tool.
const PREFIXES: [(i32, &str); 11] = [(-18, "a"), (-15, "f"), (-12, "p"), (-9, "n"), (-6, "u"), (-3, "m"), (0, ""), (3, "k"), (6, "M"), (9, "G"), (12, "T")];

/// A value in engineering form with four significant digits, trailing zeros dropped:
/// 2.5e-12 F is "2.5 pF" and 1.2344e-3 S is "1.234 mS". Gains in dB and angles in deg take no
/// prefix and two decimals. Values past the prefixes are printed with an exponent, and NaN as
/// "nan".
pub fn eng(value: f64, unit: &str) -> String {
    let joined = |number: String, prefix: &str| if unit.is_empty() && prefix.is_empty() { number } else { format!("{number} {prefix}{unit}") };
    if value.is_nan() {
        return joined("nan".to_string(), "");
    }
    if value.is_infinite() {
        return joined(if value > 0.0 { "inf" } else { "-inf" }.to_string(), "");
    }
    if unit == "dB" || unit == "deg" {
        return joined(trimmed(format!("{value:.2}")), "");
    }
    if value == 0.0 {
        return joined("0".to_string(), "");
    }

    let mut power = (value.abs().log10() / 3.0).floor() as i32 * 3;
    let (lowest, highest) = (PREFIXES[0].0, PREFIXES[PREFIXES.len() - 1].0);
    if power < lowest || power > highest {
        return joined(format!("{value:.3e}"), "");
    }
    let mut text = four_digits(value / 10f64.powi(power));

    // Rounding can carry into the next prefix (999.96e3 is 1 M, not 1000 k).
    if power < highest && text.trim_start_matches('-').parse::<f64>().is_ok_and(|shown| shown >= 1000.0) {
        power += 3;
        text = four_digits(value / 10f64.powi(power));
    }
    let prefix = PREFIXES.iter().find(|(exponent, _)| *exponent == power).map_or("", |(_, prefix)| prefix);
    joined(text, prefix)
}

/// Four significant digits of a number from 1 to 1000, trailing zeros dropped.
fn four_digits(scaled: f64) -> String {
    let decimals = match scaled.abs() {
        magnitude if magnitude >= 100.0 => 1,
        magnitude if magnitude >= 10.0 => 2,
        _ => 3,
    };
    trimmed(format!("{scaled:.decimals$}"))
}

fn trimmed(text: String) -> String {
    if !text.contains('.') {
        return text;
    }
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}
