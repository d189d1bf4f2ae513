//! The typed device tree: cells of kit devices and cell instances, read from a design file.

pub mod netlist;

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use toml::Value;

use crate::pdk::{self, DeviceKind, GRID_NM};
pub use crate::pdk::Nm;

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: DeviceKind,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

/// A res_high_po drawn as `segments` straight pieces of `w` by `l`, joined in series.
#[derive(Debug, Clone, PartialEq)]
pub struct Res {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub segments: u32,
    pub p: String,
    pub n: String,
    pub b: String,
}

/// A cap_mim_m3_1 with its top plate (met4 side) on `top`.
#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub top: String,
    pub bottom: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Port of the instantiated cell and the net it meets, in that cell's port order.
    pub pins: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Mos(Mos),
    Res(Res),
    Cap(Cap),
    Instance(Instance),
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Mos(m) => &m.name,
            Element::Res(r) => &r.name,
            Element::Cap(c) => &c.name,
            Element::Instance(i) => &i.name,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

impl Cell {
    pub fn mos(&self, name: &str) -> Option<&Mos> {
        self.elements.iter().find_map(|e| match e {
            Element::Mos(m) if m.name == name => Some(m),
            _ => None,
        })
    }

    pub fn res(&self, name: &str) -> Option<&Res> {
        self.elements.iter().find_map(|e| match e {
            Element::Res(r) if r.name == name => Some(r),
            _ => None,
        })
    }

    pub fn cap(&self, name: &str) -> Option<&Cap> {
        self.elements.iter().find_map(|e| match e {
            Element::Cap(c) if c.name == name => Some(c),
            _ => None,
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub source: PathBuf,
    pub cells: Vec<Cell>,
}

impl Design {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}

/// A fault in an input file (a design or a specification): the file, the key that holds it and
/// what was expected.
#[derive(Debug, Clone, PartialEq)]
pub struct DesignError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}: key {}: {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for DesignError {}

/// A TOML syntax error as its line, column and toml's own reason. toml gives no reason for a
/// value missing at the end of the file, which is how a file cut off short often ends, so we
/// name that case ourselves.
pub fn toml_fault(text: &str, error: &toml::de::Error) -> String {
    let start = error.span().map_or(text.len(), |span| span.start);
    let before = text.get(..start).unwrap_or(text);
    let line = before.matches('\n').count() + 1;
    let column = before.rsplit('\n').next().unwrap_or("").chars().count() + 1;
    let reason = error.message().trim().replace('\n', ", ");
    let reason = if !reason.is_empty() {
        reason
    } else if text.get(start..).unwrap_or("").trim().is_empty() {
        "the file ends where a value was expected".to_string()
    } else {
        "a value was expected here".to_string()
    };
    format!("line {line}, column {column}: not valid TOML ({reason})")
}

pub fn load(path: &Path) -> Result<Design, DesignError> {
    let text = std::fs::read_to_string(path).map_err(|e| DesignError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the design file ({e})"),
    })?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Design, DesignError> {
    let reader = Reader { file: path };
    let root: toml::Table = text.parse().map_err(|e: toml::de::Error| reader.fail("", &toml_fault(text, &e)))?;

    for key in root.keys() {
        if key != "cell" {
            return Err(reader.fail(key, "unknown key (a design file holds [[cell]] tables only)"));
        }
    }
    let cells = match root.get("cell") {
        Some(Value::Array(cells)) => cells,
        Some(_) => return Err(reader.fail("cell", "expected an array of [[cell]] tables")),
        None => return Err(reader.fail("cell", "missing: the design has no [[cell]]")),
    };

    let mut design = Design { source: path.to_path_buf(), cells: Vec::new() };
    for (index, cell) in cells.iter().enumerate() {
        let parsed = reader.cell(&format!("cell[{index}]"), cell)?;
        if design.cell(&parsed.name).is_some() {
            return Err(reader.fail(&format!("cell[{index}].name"), &format!("cell {} is defined twice", parsed.name)));
        }
        design.cells.push(parsed);
    }
    reader.order_instances(design)
}

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn fail(&self, key: &str, message: &str) -> DesignError {
        DesignError { file: self.file.to_path_buf(), key: key.to_string(), message: message.to_string() }
    }

    fn table<'v>(&self, key: &str, value: &'v Value) -> Result<&'v toml::Table, DesignError> {
        value.as_table().ok_or_else(|| self.fail(key, &format!("expected a table, found {}", describe(value))))
    }

    fn known_keys(&self, key: &str, table: &toml::Table, allowed: &[&str]) -> Result<(), DesignError> {
        for name in table.keys() {
            if !allowed.contains(&name.as_str()) {
                return Err(self.fail(&format!("{key}.{name}"), &format!("unknown key (expected one of: {})", allowed.join(", "))));
            }
        }
        Ok(())
    }

    /// A name in quotes. `what` says which name, as in "a cell name in quotes".
    fn text(&self, key: &str, table: &toml::Table, name: &str, what: &str) -> Result<String, DesignError> {
        let full = format!("{key}.{name}");
        match table.get(name) {
            Some(Value::String(s)) if is_identifier(s) => Ok(s.clone()),
            Some(Value::String(s)) => Err(self.fail(&full, &format!("\"{s}\" is not a usable name (letters, digits and _ only, starting with a letter)"))),
            Some(other) => Err(self.fail(&full, &format!("expected {what}, found {}", describe(other)))),
            None => Err(self.fail(&full, &format!("missing: expected {what}"))),
        }
    }

    fn net(&self, key: &str, table: &toml::Table, terminal: &str, device: &str, terminals: &[&str]) -> Result<String, DesignError> {
        self.text(key, table, terminal, &format!("a net name in quotes for terminal {terminal} ({device} has the terminals {})", listed(terminals)))
    }

    fn size(&self, key: &str, table: &toml::Table, name: &str) -> Result<Nm, DesignError> {
        let full = format!("{key}.{name}");
        let expected = "expected a size in um (a number such as 10 or 0.5) on the kit's 5 nm grid";
        let um = match table.get(name) {
            Some(Value::Float(f)) => *f,
            Some(Value::Integer(i)) => *i as f64,
            Some(other) => return Err(self.fail(&full, &format!("{expected}, found {}", describe(other)))),
            None => return Err(self.fail(&full, &format!("missing: {expected}"))),
        };
        if !um.is_finite() || um <= 0.0 {
            return Err(self.fail(&full, &format!("{expected}, found {um}")));
        }
        let nm = (um * 1000.0).round();
        if (um * 1000.0 - nm).abs() > 1e-6 || nm as i64 % GRID_NM != 0 || nm > 1e9 {
            return Err(self.fail(&full, &format!("{expected}, found {um}")));
        }
        Ok(nm as Nm)
    }

    fn count(&self, key: &str, table: &toml::Table, name: &str) -> Result<u32, DesignError> {
        let full = format!("{key}.{name}");
        match table.get(name) {
            None => Ok(1),
            Some(Value::Integer(n)) if (1..=1000).contains(n) => Ok(*n as u32),
            Some(other) => Err(self.fail(&full, &format!("expected a whole count from 1 to 1000, found {}", describe(other)))),
        }
    }

    fn cell(&self, key: &str, value: &Value) -> Result<Cell, DesignError> {
        let table = self.table(key, value)?;
        self.known_keys(key, table, &["name", "ports", "device", "instance"])?;
        let name = self.text(key, table, "name", "a cell name in quotes")?;
        let key = format!("cell[{name}]");

        let ports = match table.get("ports") {
            Some(Value::Array(items)) if !items.is_empty() => {
                let mut ports = Vec::new();
                for (index, item) in items.iter().enumerate() {
                    match item {
                        Value::String(s) if is_identifier(s) && !ports.contains(s) => ports.push(s.clone()),
                        _ => return Err(self.fail(&format!("{key}.ports[{index}]"), &format!("expected a distinct port name, found {}", describe(item)))),
                    }
                }
                ports
            }
            Some(other) => return Err(self.fail(&format!("{key}.ports"), &format!("expected a list of port names, found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.ports"), "missing: expected a list of port names in quotes")),
        };

        let mut elements = Vec::new();
        let mut names = BTreeSet::new();
        for (group, is_device) in [("device", true), ("instance", false)] {
            let items = match table.get(group) {
                None => continue,
                Some(Value::Array(items)) => items,
                Some(other) => return Err(self.fail(&format!("{key}.{group}"), &format!("expected an array of [[cell.{group}]] tables, found {}", describe(other)))),
            };
            for (index, item) in items.iter().enumerate() {
                let element = if is_device {
                    self.device(&format!("{key}.device[{index}]"), item)?
                } else {
                    self.instance(&format!("{key}.instance[{index}]"), item)?
                };
                if !names.insert(element.name().to_string()) {
                    return Err(self.fail(&format!("{key}.{group}[{index}].name"), &format!("{} is used twice in cell {name}", element.name())));
                }
                elements.push(element);
            }
        }
        if elements.is_empty() {
            return Err(self.fail(&key, "the cell holds no device or instance"));
        }
        Ok(Cell { name, ports, elements })
    }

    fn device(&self, key: &str, value: &Value) -> Result<Element, DesignError> {
        let table = self.table(key, value)?;
        let name = self.text(key, table, "name", "the device's own name in quotes (such as \"M1\")")?;
        let key = format!("{}[{name}]", key.rsplit_once('[').map(|(head, _)| head).unwrap_or(key));
        let kinds = pdk::DEVICE_NAMES.join(", ");
        let kind_name = match table.get("device") {
            Some(Value::String(s)) => s.clone(),
            Some(other) => return Err(self.fail(&format!("{key}.device"), &format!("expected a device name in quotes ({kinds}), found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.device"), &format!("missing: expected a device name in quotes ({kinds})"))),
        };
        let kind = DeviceKind::from_name(&kind_name).ok_or_else(|| {
            self.fail(&format!("{key}.device"), &format!("unknown device {kind_name} (the kit devices drawn here are {})", pdk::DEVICE_NAMES.join(", ")))
        })?;

        match kind {
            DeviceKind::Nfet5 | DeviceKind::Pfet5 => {
                self.known_keys(&key, table, &["name", "device", "w", "l", "fingers", "d", "g", "s", "b"])?;
                let terminals = ["d", "g", "s", "b"];
                let mos = Mos {
                    name,
                    kind,
                    w: self.size(&key, table, "w")?,
                    l: self.size(&key, table, "l")?,
                    fingers: self.count(&key, table, "fingers")?,
                    d: self.net(&key, table, "d", &kind_name, &terminals)?,
                    g: self.net(&key, table, "g", &kind_name, &terminals)?,
                    s: self.net(&key, table, "s", &kind_name, &terminals)?,
                    b: self.net(&key, table, "b", &kind_name, &terminals)?,
                };
                let limits = pdk::mos_limits(kind);
                if mos.l < limits.l_min || mos.w < limits.w_min {
                    return Err(self.fail(&key, &format!("{kind_name} needs L of at least {} um and W of at least {} um", um(limits.l_min), um(limits.w_min))));
                }
                Ok(Element::Mos(mos))
            }
            DeviceKind::ResHighPo => {
                self.known_keys(&key, table, &["name", "device", "w", "l", "segments", "p", "n", "b"])?;
                let w = self.size(&key, table, "w")?;
                if pdk::res_high_po_model(w).is_none() {
                    let widths: Vec<String> = pdk::RES_HIGH_PO_WIDTHS.iter().map(|(width, _)| um(*width)).collect();
                    return Err(self.fail(&format!("{key}.w"), &format!("res_high_po is drawn only at the widths {} um (rpm.1b to rpm.1f), found {}", widths.join(", "), um(w))));
                }
                Ok(Element::Res(Res {
                    name,
                    w,
                    l: self.size(&key, table, "l")?,
                    segments: self.count(&key, table, "segments")?,
                    p: self.net(&key, table, "p", &kind_name, &["p", "n", "b"])?,
                    n: self.net(&key, table, "n", &kind_name, &["p", "n", "b"])?,
                    b: self.net(&key, table, "b", &kind_name, &["p", "n", "b"])?,
                }))
            }
            DeviceKind::CapMim => {
                self.known_keys(&key, table, &["name", "device", "w", "l", "top", "bottom"])?;
                Ok(Element::Cap(Cap {
                    name,
                    w: self.size(&key, table, "w")?,
                    l: self.size(&key, table, "l")?,
                    top: self.net(&key, table, "top", &kind_name, &["top", "bottom"])?,
                    bottom: self.net(&key, table, "bottom", &kind_name, &["top", "bottom"])?,
                }))
            }
        }
    }

    fn instance(&self, key: &str, value: &Value) -> Result<Element, DesignError> {
        let table = self.table(key, value)?;
        self.known_keys(key, table, &["name", "cell", "pins"])?;
        let name = self.text(key, table, "name", "the instance's own name in quotes (such as \"X1\")")?;
        let cell = self.text(key, table, "cell", "the name of a cell of this design in quotes")?;
        let pins_table = match table.get("pins") {
            Some(Value::Table(t)) => t,
            Some(other) => return Err(self.fail(&format!("{key}.pins"), &format!("expected a table of port = net, found {}", describe(other)))),
            None => return Err(self.fail(&format!("{key}.pins"), "missing: expected a table of port = net, one for each port of the cell")),
        };
        let mut pins = Vec::new();
        for port in pins_table.keys() {
            pins.push((port.clone(), self.text(&format!("{key}.pins"), pins_table, port, &format!("a net name in quotes for port {port}"))?));
        }
        Ok(Element::Instance(Instance { name, cell, pins }))
    }

    /// Instances must name a defined cell other than their own and give each of its ports a net.
    fn order_instances(&self, design: Design) -> Result<Design, DesignError> {
        let mut ordered = design.clone();
        for (cell_index, cell) in design.cells.iter().enumerate() {
            for (element_index, element) in cell.elements.iter().enumerate() {
                let Element::Instance(instance) = element else { continue };
                let key = format!("cell[{}].instance[{}]", cell.name, instance.name);
                let Some(target) = design.cell(&instance.cell) else {
                    return Err(self.fail(&format!("{key}.cell"), &format!("no cell {} in this design", instance.cell)));
                };
                if target.name == cell.name {
                    return Err(self.fail(&format!("{key}.cell"), "a cell cannot hold itself"));
                }
                let mut pins = Vec::new();
                for port in &target.ports {
                    let net = instance.pins.iter().find(|(p, _)| p == port).map(|(_, n)| n.clone());
                    let net = net.ok_or_else(|| self.fail(&format!("{key}.pins.{port}"), &format!("missing: expected a net name in quotes for port {port} of cell {}", target.name)))?;
                    pins.push((port.clone(), net));
                }
                if let Some((extra, _)) = instance.pins.iter().find(|(p, _)| !target.ports.contains(p)) {
                    return Err(self.fail(&format!("{key}.pins.{extra}"), &format!("cell {} has no port {extra}", target.name)));
                }
                if let Element::Instance(slot) = &mut ordered.cells[cell_index].elements[element_index] {
                    slot.pins = pins;
                }
            }
        }
        Ok(ordered)
    }
}

pub fn um(nm: Nm) -> String {
    let whole = nm / 1000;
    let fraction = (nm % 1000).abs();
    let sign = if nm < 0 && whole == 0 { "-" } else { "" };
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// "p, n and b"
fn listed(items: &[&str]) -> String {
    match items {
        [] => String::new(),
        [only] => only.to_string(),
        [head @ .., last] => format!("{} and {last}", head.join(", ")),
    }
}

fn is_identifier(s: &str) -> bool {
    let mut chars = s.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn describe(value: &Value) -> String {
    match value {
        Value::String(s) => format!("the text \"{s}\""),
        Value::Integer(i) => format!("the number {i}"),
        Value::Float(f) => format!("the number {f}"),
        Value::Boolean(b) => format!("{b}"),
        Value::Datetime(d) => format!("the date {d}"),
        Value::Array(_) => "a list".to_string(),
        Value::Table(_) => "a table".to_string(),
    }
}
