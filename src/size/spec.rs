//! Specification files: the source model, load, ranges and binding rows of the read-out.

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use toml::Value;

use crate::char::TEMP_RANGE;
use crate::design::toml_fault;
use crate::pdk::CORNERS;

/// Input capacitances that a specification or `--cpar` may give, in pF.
pub const CPAR_RANGE_PF: (f64, f64) = (0.1, 100.0);

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub source: PathBuf,
    pub cpar_f: f64,
    pub rqpc_ohm: f64,
    pub far_node_offset_v: f64,
    pub cload_f: f64,
    pub rf_ohm: f64,
    pub ib_a: f64,
    pub vdd_min_v: f64,
    pub vdd_max_v: f64,
    pub temp_min_c: f64,
    pub temp_max_c: f64,
    pub noise_band_hz: (f64, f64),
    pub node_noise_band_hz: (f64, f64),
    pub rows: Vec<Row>,
}

impl Spec {
    pub fn row(&self, name: &str) -> Option<&Row> {
        self.rows.iter().find(|row| row.name == name)
    }

    /// The same specification with another input capacitance. Read the value with
    /// `parse_capacitance`, which holds it to `CPAR_RANGE_PF`.
    pub fn with_cpar(&self, cpar_f: f64) -> Spec {
        assert!(in_cpar_range(cpar_f * 1e12), "Cpar of {cpar_f} F is outside the specification's range");
        Spec { cpar_f, ..self.clone() }
    }
}

/// A row's limit in SI units (Hz, Ohm, deg, A, W, V, dB).
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Limit {
    Min(f64),
    Max(f64),
}

impl Limit {
    pub fn value(self) -> f64 {
        match self {
            Limit::Min(value) | Limit::Max(value) => value,
        }
    }

    /// A figure at the limit meets it. A non-finite figure never does.
    pub fn met_by(self, figure: f64) -> bool {
        figure.is_finite()
            && match self {
                Limit::Min(limit) => figure >= limit,
                Limit::Max(limit) => figure <= limit,
            }
    }
}

/// Corner of res_high_po and cap_mim_m3_1 at a point.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RcCorner {
    Low,
    Nom,
    High,
}

impl RcCorner {
    pub fn name(self) -> &'static str {
        match self {
            RcCorner::Low => "low",
            RcCorner::Nom => "nom",
            RcCorner::High => "high",
        }
    }

    fn from_name(name: &str) -> Option<RcCorner> {
        [RcCorner::Low, RcCorner::Nom, RcCorner::High].into_iter().find(|corner| corner.name() == name)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub process: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub rescap: RcCorner,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub limit: Limit,
    /// Points where the row is hardest to meet
    pub at: Vec<Point>,
    /// Frequency of a spot figure (the transimpedance), in Hz
    pub frequency_hz: Option<f64>,
}

/// What each row is, the unit the file writes it in, and the unit of the locked limits.
struct RowKind {
    name: &'static str,
    quantity: &'static str,
    unit: &'static str,
    scale: f64,
    si_unit: &'static str,
    lower: bool,
    required: bool,
    spot_frequency: bool,
    /// The project's own row, whose limit stands in the project's sign-off configuration
    /// rather than in the locked limits
    own: bool,
}

const ROW_KINDS: [RowKind; 8] = [
    RowKind { name: "bandwidth", quantity: "a frequency", unit: "MHz", scale: 1e6, si_unit: "Hz", lower: true, required: true, spot_frequency: false, own: false },
    RowKind { name: "transimpedance", quantity: "a resistance", unit: "kOhm", scale: 1e3, si_unit: "Ohm", lower: true, required: true, spot_frequency: true, own: false },
    RowKind { name: "phase_margin", quantity: "an angle", unit: "deg", scale: 1.0, si_unit: "deg", lower: true, required: true, spot_frequency: false, own: false },
    RowKind { name: "input_noise", quantity: "a current", unit: "nA", scale: 1e-9, si_unit: "A", lower: false, required: true, spot_frequency: false, own: false },
    RowKind { name: "power", quantity: "a power", unit: "mW", scale: 1e-3, si_unit: "W", lower: false, required: true, spot_frequency: false, own: false },
    RowKind { name: "input_node_noise", quantity: "a voltage", unit: "uV", scale: 1e-6, si_unit: "V", lower: false, required: false, spot_frequency: false, own: false },
    RowKind { name: "ota_dc_gain", quantity: "a gain", unit: "dB", scale: 1.0, si_unit: "dB", lower: true, required: false, spot_frequency: false, own: false },
    RowKind { name: "phase_margin_qpc_open", quantity: "an angle", unit: "deg", scale: 1.0, si_unit: "deg", lower: true, required: false, spot_frequency: false, own: true },
];

fn row_kind(name: &str) -> Option<&'static RowKind> {
    ROW_KINDS.iter().find(|kind| kind.name == name)
}

/// A fault in a specification file, told as a design file's faults are.
pub use crate::design::DesignError as SpecError;

pub fn load(path: &Path) -> Result<Spec, SpecError> {
    let text = std::fs::read_to_string(path).map_err(|e| SpecError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the specification file ({e})"),
    })?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Spec, SpecError> {
    let reader = Reader { file: path };
    let root: toml::Table = text.parse().map_err(|e: toml::de::Error| reader.fail("", &toml_fault(text, &e)))?;
    reader.known_keys("", &root, &["source", "readout", "range", "noise", "row"])?;

    // Source and load
    let source = reader.section(&root, "source")?;
    reader.known_keys("source", source, &["cpar_pf", "rqpc_kohm", "far_node_offset_uv"])?;
    let cpar_pf = reader.number("source.cpar_pf", source.get("cpar_pf"), "a capacitance in pF", true)?;
    if !in_cpar_range(cpar_pf) {
        return Err(reader.fail("source.cpar_pf", &format!("expected a capacitance in pF from {} to {}, found {cpar_pf}", CPAR_RANGE_PF.0, CPAR_RANGE_PF.1)));
    }
    let rqpc_kohm = reader.number("source.rqpc_kohm", source.get("rqpc_kohm"), "a resistance in kOhm", true)?;
    let far_node_uv = reader.number("source.far_node_offset_uv", source.get("far_node_offset_uv"), "a voltage in uV", true)?;

    let readout = reader.section(&root, "readout")?;
    reader.known_keys("readout", readout, &["rf_kohm", "cload_pf", "ib_ua"])?;
    let rf_kohm = reader.number("readout.rf_kohm", readout.get("rf_kohm"), "a resistance in kOhm", true)?;
    let cload_pf = reader.number("readout.cload_pf", readout.get("cload_pf"), "a capacitance in pF", true)?;
    let ib_ua = reader.number("readout.ib_ua", readout.get("ib_ua"), "a current in uA", true)?;

    // Supply and temperature
    let range = reader.section(&root, "range")?;
    reader.known_keys("range", range, &["vdd_min_v", "vdd_max_v", "temp_min_c", "temp_max_c"])?;
    let vdd_min_v = reader.number("range.vdd_min_v", range.get("vdd_min_v"), "a supply in V", true)?;
    let vdd_max_v = reader.number("range.vdd_max_v", range.get("vdd_max_v"), "a supply in V", true)?;
    if vdd_max_v <= vdd_min_v {
        return Err(reader.fail("range.vdd_max_v", &format!("expected a supply in V above vdd_min_v ({vdd_min_v} V), found {vdd_max_v}")));
    }
    let temp_min_c = reader.number("range.temp_min_c", range.get("temp_min_c"), "a temperature in C", false)?;
    let temp_max_c = reader.number("range.temp_max_c", range.get("temp_max_c"), "a temperature in C", false)?;
    for (key, temp) in [("range.temp_min_c", temp_min_c), ("range.temp_max_c", temp_max_c)] {
        if temp < TEMP_RANGE.0 || temp > TEMP_RANGE.1 {
            return Err(reader.fail(key, &format!("expected a temperature in C from {} to {} (the range of the char tables), found {temp}", TEMP_RANGE.0, TEMP_RANGE.1)));
        }
    }
    if temp_max_c <= temp_min_c {
        return Err(reader.fail("range.temp_max_c", &format!("expected a temperature in C above temp_min_c ({temp_min_c} C), found {temp_max_c}")));
    }

    // Noise bands
    let noise = reader.section(&root, "noise")?;
    reader.known_keys("noise", noise, &["input_noise_hz", "input_node_noise_hz"])?;
    let noise_band_hz = reader.band("noise.input_noise_hz", noise.get("input_noise_hz"))?;
    let node_noise_band_hz = reader.band("noise.input_node_noise_hz", noise.get("input_node_noise_hz"))?;

    let mut spec = Spec {
        source: path.to_path_buf(),
        cpar_f: cpar_pf * 1e-12,
        rqpc_ohm: rqpc_kohm * 1e3,
        far_node_offset_v: far_node_uv * 1e-6,
        cload_f: cload_pf * 1e-12,
        rf_ohm: rf_kohm * 1e3,
        ib_a: ib_ua * 1e-6,
        vdd_min_v,
        vdd_max_v,
        temp_min_c,
        temp_max_c,
        noise_band_hz,
        node_noise_band_hz,
        rows: Vec::new(),
    };

    // Rows
    let rows = match root.get("row") {
        Some(Value::Array(rows)) => rows,
        Some(other) => return Err(reader.fail("row", &format!("expected [[row]] tables, found {}", describe(other)))),
        None => return Err(reader.fail("row", "missing: expected [[row]] tables")),
    };
    for (index, value) in rows.iter().enumerate() {
        let row = reader.row(index, value, &spec)?;
        if spec.row(&row.name).is_some() {
            return Err(reader.fail(&format!("row[{index}].name"), &format!("row {} is given twice", row.name)));
        }
        spec.rows.push(row);
    }
    for kind in ROW_KINDS.iter().filter(|kind| kind.required) {
        if spec.row(kind.name).is_none() {
            let side = if kind.lower { "min" } else { "max" };
            return Err(reader.fail(&format!("row[{}]", kind.name), &format!("missing: expected a [[row]] named {} with its {side} in {}", kind.name, kind.unit)));
        }
    }
    Ok(spec)
}

/// A `--cpar` value as SPICE writes it: a number with an optional scale (f, p, n, u, m) and an
/// optional F after the scale (2.5p, 1.5pF, 2.5e-12). Held to `CPAR_RANGE_PF`.
pub fn parse_capacitance(text: &str) -> Result<f64> {
    let trimmed = text.trim();
    let expected = "a capacitance such as 2.5p, 1.5pF or 2.5e-12";
    let length = number_length(trimmed);
    if length == 0 {
        bail!("cannot read '{text}' as {expected}");
    }
    let (digits, suffix) = trimmed.split_at(length);
    let number: f64 = digits.parse().map_err(|_| anyhow!("cannot read '{text}' as {expected}"))?;

    // A lone f is femto, as in SPICE, so 2.5e-12F reads as 2.5e-27 F and is refused by the range.
    let pf_per_unit = match suffix.to_ascii_lowercase().as_str() {
        "" => 1e12,
        "f" | "ff" => 1e-3,
        "p" | "pf" => 1.0,
        "n" | "nf" => 1e3,
        "u" | "uf" => 1e6,
        "m" | "mf" => 1e9,
        _ => bail!("cannot read '{text}' as {expected} (unknown suffix '{suffix}')"),
    };
    let pf = number * pf_per_unit;
    let range = format!("{} pF to {} pF", CPAR_RANGE_PF.0, CPAR_RANGE_PF.1);
    if pf < 0.0 {
        bail!("'{trimmed}' is negative, and the capacitance must be from {range}");
    }
    if pf == 0.0 {
        bail!("'{trimmed}' is zero, and the capacitance must be from {range}");
    }
    if !in_cpar_range(pf) {
        let femto = if suffix.eq_ignore_ascii_case("f") { " (a lone f is femto, as in SPICE)" } else { "" };
        bail!("'{text}' is {} pF, outside {range}{femto}", tidy(pf));
    }
    Ok(pf * 1e-12)
}

/// Length of the leading decimal number: sign, digits, fraction, exponent. Words such as nan
/// and inf, which Rust's parser takes, are not numbers here.
fn number_length(text: &str) -> usize {
    let bytes = text.as_bytes();
    let digits = |mut at: usize| {
        let start = at;
        while at < bytes.len() && bytes[at].is_ascii_digit() {
            at += 1;
        }
        (at, at - start)
    };

    let mut at = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        at = 1;
    }
    let (after_whole, whole) = digits(at);
    at = after_whole;
    let mut fraction = 0;
    if bytes.get(at) == Some(&b'.') {
        let (after_fraction, count) = digits(at + 1);
        at = after_fraction;
        fraction = count;
    }
    if whole + fraction == 0 {
        return 0;
    }

    if matches!(bytes.get(at), Some(b'e' | b'E')) {
        let mut exponent = at + 1;
        if matches!(bytes.get(exponent), Some(b'+' | b'-')) {
            exponent += 1;
        }
        let (after_exponent, count) = digits(exponent);
        if count > 0 {
            at = after_exponent;
        }
    }
    at
}

/// Edge values that come out a rounding step past the limit (1e-7u is 0.09999999999999999 pF)
/// count as at it.
fn in_cpar_range(pf: f64) -> bool {
    let slack = 1e-9;
    pf.is_finite() && pf >= CPAR_RANGE_PF.0 * (1.0 - slack) && pf <= CPAR_RANGE_PF.1 * (1.0 + slack)
}

/// The [[spec]] rows of a file of the signoff format, by name.
fn spec_rows(path: &Path, what: &str) -> Result<Vec<(String, toml::Table)>> {
    let name = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the {what} {name}"))?;
    let root: toml::Table = text.parse().map_err(|e: toml::de::Error| anyhow!("{name}: {}", toml_fault(&text, &e)))?;
    let entries = match root.get("spec") {
        Some(Value::Array(entries)) => entries,
        _ => bail!("{name}: no [[spec]] rows"),
    };
    let mut rows = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let table = entry.as_table().ok_or_else(|| anyhow!("{name}: spec[{index}] is not a table"))?;
        let row_name = table.get("name").and_then(Value::as_str).ok_or_else(|| anyhow!("{name}: spec[{index}] has no name"))?;
        rows.push((row_name.to_string(), table.clone()));
    }
    Ok(rows)
}

/// Compares every row with the row of the same name in a limits file of the signoff format:
/// the same side, the same value after unit conversion and the SI unit there. The project's own
/// rows are looked up in its own sign-off configuration `own` instead. Where that row lists
/// supplies, temperatures or a Cpar, their extremes must be the specification's own ranges and
/// its Cpar. A row missing from its file is a mismatch too. Returns the number of rows compared.
pub fn check_limits(spec: &Spec, limits: &Path, own: &Path) -> Result<usize> {
    let locked = spec_rows(limits, "limits file")?;
    let own_rows = if spec.rows.iter().any(|row| row_kind(&row.name).is_some_and(|kind| kind.own)) { spec_rows(own, "sign-off configuration")? } else { Vec::new() };

    let mut mismatches = Vec::new();
    for row in &spec.rows {
        let kind = row_kind(&row.name).ok_or_else(|| anyhow!("{}: unknown row {}", spec.source.display(), row.name))?;
        let (rows, file) = if kind.own { (&own_rows, own) } else { (&locked, limits) };
        let name = file.display();
        let Some((_, table)) = rows.iter().find(|(row_name, _)| *row_name == row.name) else {
            mismatches.push(format!("row {} is not in {name}", row.name));
            continue;
        };
        let number = |key: &str| -> Result<Option<f64>> {
            match table.get(key) {
                None => Ok(None),
                Some(Value::Integer(i)) => Ok(Some(*i as f64)),
                Some(Value::Float(f)) if f.is_finite() => Ok(Some(*f)),
                Some(other) => bail!("{name}: row {} key {key} is not a number ({other})", row.name),
            }
        };

        let unit = table.get("unit").and_then(Value::as_str).unwrap_or("");
        if unit != kind.si_unit {
            mismatches.push(format!("row {}: unit '{unit}' in {name}, {} expected", row.name, kind.si_unit));
        }
        let ours = match row.limit {
            Limit::Min(value) => ("min", value),
            Limit::Max(value) => ("max", value),
        };
        let theirs = match (number("min")?, number("max")?) {
            (Some(value), None) => ("min", value),
            (None, Some(value)) => ("max", value),
            (Some(_), Some(_)) => {
                mismatches.push(format!("row {}: the limits file gives both min and max", row.name));
                continue;
            }
            (None, None) => {
                mismatches.push(format!("row {}: the limits file gives no limit", row.name));
                continue;
            }
        };
        if ours.0 != theirs.0 || !same(ours.1, theirs.1) {
            let shown = |value: f64| format!("{} {}", tidy(value / kind.scale), kind.unit);
            mismatches.push(format!("row {}: {} {} in {name}, {} {} here", row.name, theirs.0, shown(theirs.1), ours.0, shown(ours.1)));
        }

        // Points of the locked row
        let Some(at) = table.get("at") else { continue };
        let at = at.as_table().ok_or_else(|| anyhow!("{name}: row {} key at is not a table", row.name))?;
        for (key, low, high, unit) in [("vdd", spec.vdd_min_v, spec.vdd_max_v, "V"), ("temp", spec.temp_min_c, spec.temp_max_c, "C")] {
            let Some(list) = at.get(key) else { continue };
            let values = list
                .as_array()
                .and_then(|items| items.iter().map(|item| item.as_float().or(item.as_integer().map(|i| i as f64))).collect::<Option<Vec<f64>>>())
                .filter(|values| !values.is_empty() && values.iter().all(|v| v.is_finite()))
                .ok_or_else(|| anyhow!("{name}: row {} key at.{key} is not a list of numbers", row.name))?;
            let least = values.iter().copied().fold(f64::INFINITY, f64::min);
            let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            if !same(least, low) || !same(greatest, high) {
                mismatches.push(format!("row {}: {key} spans {least} {unit} to {greatest} {unit} in {name}, {low} {unit} to {high} {unit} here", row.name));
            }
        }
        if let Some(cpar) = at.get("cpar") {
            let text = cpar.as_str().ok_or_else(|| anyhow!("{name}: row {} key at.cpar is not a SPICE value in quotes", row.name))?;
            let cpar_f = parse_capacitance(text).with_context(|| format!("{name}: row {} key at.cpar", row.name))?;
            if !same(cpar_f, spec.cpar_f) {
                mismatches.push(format!("row {}: Cpar {text} in {name}, {} pF here", row.name, tidy(spec.cpar_f * 1e12)));
            }
        }
    }

    if !mismatches.is_empty() {
        bail!("{} against {}:\n  {}", spec.source.display(), limits.display(), mismatches.join("\n  "));
    }
    Ok(spec.rows.len())
}

/// A value for a message, rounded to hide the unit conversion and in exponent form when far from 1.
fn tidy(value: f64) -> String {
    if value != 0.0 && (value.abs() < 1e-3 || value.abs() >= 1e6) {
        format!("{value:e}")
    } else {
        format!("{}", (value * 1e9).round() / 1e9)
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn fail(&self, key: &str, message: &str) -> SpecError {
        SpecError { file: self.file.to_path_buf(), key: key.to_string(), message: message.to_string() }
    }

    fn section<'v>(&self, root: &'v toml::Table, name: &str) -> Result<&'v toml::Table, SpecError> {
        match root.get(name) {
            Some(Value::Table(table)) => Ok(table),
            Some(other) => Err(self.fail(name, &format!("expected a [{name}] table, found {}", describe(other)))),
            None => Err(self.fail(name, &format!("missing: expected a [{name}] table"))),
        }
    }

    fn known_keys(&self, key: &str, table: &toml::Table, allowed: &[&str]) -> Result<(), SpecError> {
        for name in table.keys() {
            if !allowed.contains(&name.as_str()) {
                let full = if key.is_empty() { name.clone() } else { format!("{key}.{name}") };
                return Err(self.fail(&full, &format!("unknown key (expected one of: {})", allowed.join(", "))));
            }
        }
        Ok(())
    }

    /// A finite number, positive where `positive` is set. `what` names the quantity and unit.
    fn number(&self, key: &str, value: Option<&Value>, what: &str, positive: bool) -> Result<f64, SpecError> {
        let kind = if positive { "a positive number" } else { "a number" };
        let number = match value {
            None => return Err(self.fail(key, &format!("missing: expected {what}"))),
            Some(Value::Integer(i)) => *i as f64,
            Some(Value::Float(f)) => *f,
            Some(other) => return Err(self.fail(key, &format!("expected {what} ({kind}), found {}", describe(other)))),
        };
        if !number.is_finite() || (positive && number <= 0.0) {
            return Err(self.fail(key, &format!("expected {what} ({kind}), found {number}")));
        }
        Ok(number)
    }

    fn band(&self, key: &str, value: Option<&Value>) -> Result<(f64, f64), SpecError> {
        let expected = "expected two frequencies in Hz, lower first";
        let items = match value {
            Some(Value::Array(items)) if items.len() == 2 => items,
            Some(other) => return Err(self.fail(key, &format!("{expected}, found {}", describe(other)))),
            None => return Err(self.fail(key, &format!("missing: {expected}"))),
        };
        let low = self.number(&format!("{key}[0]"), items.first(), "a frequency in Hz", true)?;
        let high = self.number(&format!("{key}[1]"), items.get(1), "a frequency in Hz", true)?;
        if high <= low {
            return Err(self.fail(key, &format!("{expected}, found {low} Hz to {high} Hz")));
        }
        Ok((low, high))
    }

    fn row(&self, index: usize, value: &Value, spec: &Spec) -> Result<Row, SpecError> {
        let key = format!("row[{index}]");
        let table = match value {
            Value::Table(table) => table,
            other => return Err(self.fail(&key, &format!("expected a [[row]] table, found {}", describe(other)))),
        };
        let names: Vec<&str> = ROW_KINDS.iter().map(|kind| kind.name).collect();
        let name = match table.get("name") {
            Some(Value::String(name)) => name,
            Some(other) => return Err(self.fail(&format!("{key}.name"), &format!("expected a row name in quotes, found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.name"), &format!("missing: expected one of {}", names.join(", ")))),
        };
        let Some(kind) = row_kind(name) else {
            return Err(self.fail(&format!("{key}.name"), &format!("unknown row \"{name}\" (expected one of {})", names.join(", "))));
        };

        let key = format!("row[{name}]");
        let mut allowed = vec!["name", "min", "max", "unit", "at"];
        if kind.spot_frequency {
            allowed.push("frequency_khz");
        }
        self.known_keys(&key, table, &allowed)?;

        match table.get("unit") {
            Some(Value::String(unit)) if unit == kind.unit => {}
            Some(other) => return Err(self.fail(&format!("{key}.unit"), &format!("expected \"{}\", found {}", kind.unit, describe(other)))),
            None => return Err(self.fail(&format!("{key}.unit"), &format!("missing: expected \"{}\"", kind.unit))),
        }

        // Limit
        let (side, wrong) = if kind.lower { ("min", "max") } else { ("max", "min") };
        let what = format!("{} in {}", kind.quantity, kind.unit);
        if table.contains_key(wrong) {
            let message = if table.contains_key(side) {
                format!("expected exactly one of min and max, found both ({} takes {side})", kind.name)
            } else {
                format!("{} takes {side}, not {wrong} (expected {what})", kind.name)
            };
            return Err(self.fail(&format!("{key}.{wrong}"), &message));
        }
        let value = self.number(&format!("{key}.{side}"), table.get(side), &what, true)? * kind.scale;
        let limit = if kind.lower { Limit::Min(value) } else { Limit::Max(value) };

        let frequency_hz = if kind.spot_frequency {
            Some(self.number(&format!("{key}.frequency_khz"), table.get("frequency_khz"), "a frequency in kHz", true)? * 1e3)
        } else {
            None
        };

        // Hardest points
        let points = match table.get("at") {
            Some(Value::Array(points)) if !points.is_empty() => points,
            Some(Value::Array(_)) => return Err(self.fail(&format!("{key}.at"), "expected at least one point, found an empty list")),
            Some(other) => return Err(self.fail(&format!("{key}.at"), &format!("expected a list of points, found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.at"), "missing: expected a list of points")),
        };
        let mut at = Vec::new();
        for (index, value) in points.iter().enumerate() {
            let point = self.point(&format!("{key}.at[{index}]"), value, spec)?;
            if let Some(first) = at.iter().position(|other| *other == point) {
                return Err(self.fail(&format!("{key}.at[{index}]"), &format!("the same point as at[{first}]")));
            }
            at.push(point);
        }

        Ok(Row { name: name.clone(), limit, at, frequency_hz })
    }

    fn point(&self, key: &str, value: &Value, spec: &Spec) -> Result<Point, SpecError> {
        let table = match value {
            Value::Table(table) => table,
            other => return Err(self.fail(key, &format!("expected a point such as {{ process = \"ss\", temp_c = 125, vdd_v = 3.0, rescap = \"high\" }}, found {}", describe(other)))),
        };
        self.known_keys(key, table, &["process", "temp_c", "vdd_v", "rescap"])?;

        let process = match table.get("process") {
            Some(Value::String(name)) if CORNERS.contains(&name.as_str()) => name.clone(),
            Some(other) => return Err(self.fail(&format!("{key}.process"), &format!("expected a process corner ({}), found {}", CORNERS.join(", "), describe(other)))),
            None => return Err(self.fail(&format!("{key}.process"), &format!("missing: expected a process corner ({})", CORNERS.join(", ")))),
        };

        let temp_c = self.number(&format!("{key}.temp_c"), table.get("temp_c"), "a temperature in C", false)?;
        if temp_c < spec.temp_min_c || temp_c > spec.temp_max_c {
            return Err(self.fail(&format!("{key}.temp_c"), &format!("expected a temperature in C within the file's range ({} to {}), found {temp_c}", spec.temp_min_c, spec.temp_max_c)));
        }
        let vdd_v = self.number(&format!("{key}.vdd_v"), table.get("vdd_v"), "a supply in V", true)?;
        if vdd_v < spec.vdd_min_v || vdd_v > spec.vdd_max_v {
            return Err(self.fail(&format!("{key}.vdd_v"), &format!("expected a supply in V within the file's range ({} to {}), found {vdd_v}", spec.vdd_min_v, spec.vdd_max_v)));
        }

        let expected = "a resistor and capacitor corner (low, nom or high)";
        let rescap = match table.get("rescap") {
            Some(Value::String(name)) => RcCorner::from_name(name)
                .ok_or_else(|| self.fail(&format!("{key}.rescap"), &format!("expected {expected}, found \"{name}\"")))?,
            Some(other) => return Err(self.fail(&format!("{key}.rescap"), &format!("expected {expected}, found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.rescap"), &format!("missing: expected {expected}"))),
        };

        Ok(Point { process, temp_c, vdd_v, rescap })
    }
}

fn describe(value: &Value) -> String {
    match value {
        Value::String(s) => format!("\"{s}\""),
        Value::Integer(i) => format!("{i}"),
        Value::Float(f) => format!("{f}"),
        Value::Boolean(b) => format!("{b}"),
        Value::Datetime(d) => format!("the date {d}"),
        Value::Array(items) => format!("a list of {}", items.len()),
        Value::Table(_) => "a table".to_string(),
    }
}
