//! The kit as the tool sees it: device names, model library, corners, layers and rule values.

pub mod rules;

/// A length in nanometres, always on the kit's 5 nm grid.
pub type Nm = i64;

pub const KIT: &str = "sky130A";

/// Manufacturing grid of the kit, in nm.
pub const GRID_NM: Nm = 5;

/// The combined model library loads several times faster than the per-corner ngspice one.
pub const MODEL_LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Corners of the resistor and capacitor models, which the kit sets apart from the transistors'.
pub const PASSIVE_CORNERS: [&str; 3] = ["low", "nom", "high"];

/// Resistor and capacitor corner that goes with a process corner. The specification
/// pairs ss with high R and C and ff with low ones; the other pairings are the corner crossings.
pub fn passive_corner(corner: &str) -> Option<&'static str> {
    match corner {
        "tt" | "sf" | "fs" => Some("nom"),
        "ss" => Some("high"),
        "ff" => Some("low"),
        _ => None,
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    Nfet5,
    Pfet5,
    ResHighPo,
    CapMim,
}

pub const DEVICE_NAMES: [&str; 4] = ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_high_po", "cap_mim_m3_1"];

impl DeviceKind {
    pub fn from_name(name: &str) -> Option<DeviceKind> {
        match name {
            "nfet_g5v0d10v5" => Some(DeviceKind::Nfet5),
            "pfet_g5v0d10v5" => Some(DeviceKind::Pfet5),
            "res_high_po" => Some(DeviceKind::ResHighPo),
            "cap_mim_m3_1" => Some(DeviceKind::CapMim),
            _ => None,
        }
    }

    /// Subcircuit name in the kit's model library.
    pub fn model(self) -> &'static str {
        match self {
            DeviceKind::Nfet5 => "sky130_fd_pr__nfet_g5v0d10v5",
            DeviceKind::Pfet5 => "sky130_fd_pr__pfet_g5v0d10v5",
            DeviceKind::ResHighPo => "sky130_fd_pr__res_high_po",
            DeviceKind::CapMim => "sky130_fd_pr__cap_mim_m3_1",
        }
    }
}

/// The only widths at which res_high_po may be drawn (rpm.1b to rpm.1f), each with its own model name.
pub const RES_HIGH_PO_WIDTHS: [(Nm, &str); 5] = [
    (350, "sky130_fd_pr__res_high_po_0p35"),
    (690, "sky130_fd_pr__res_high_po_0p69"),
    (1410, "sky130_fd_pr__res_high_po_1p41"),
    (2850, "sky130_fd_pr__res_high_po_2p85"),
    (5730, "sky130_fd_pr__res_high_po_5p73"),
];

/// Magic extracts a res_high_po of an allowed width under its width's own name, so the netlist uses it too.
pub fn res_high_po_model(w: Nm) -> Option<&'static str> {
    RES_HIGH_PO_WIDTHS.iter().find(|(width, _)| *width == w).map(|(_, name)| *name)
}

pub struct MosLimits {
    pub l_min: Nm,
    pub w_min: Nm,
}

/// Smallest drawn gate of the 5 V devices (the models start at L = 0.5 um, W = 0.42 um).
pub fn mos_limits(_kind: DeviceKind) -> MosLimits {
    MosLimits { l_min: 500, w_min: 420 }
}

/// GDS layer and datatype of every drawn layer, named as in the kit's layer map.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Capm,
    Via3,
    Met4,
    Nsdm,
    Psdm,
    Hvi,
    Npc,
    Rpm,
    Urpm,
    PolyRes,
    Hvntm,
}

pub const LAYERS: [Layer; 23] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via1,
    Layer::Met2,
    Layer::Via2,
    Layer::Met3,
    Layer::Capm,
    Layer::Via3,
    Layer::Met4,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvi,
    Layer::Npc,
    Layer::Rpm,
    Layer::Urpm,
    Layer::PolyRes,
    Layer::Hvntm,
];

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Capm => (89, 44),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvi => (75, 20),
            Layer::Npc => (95, 20),
            Layer::Rpm => (86, 20),
            Layer::Urpm => (79, 20),
            Layer::PolyRes => (66, 13),
            Layer::Hvntm => (125, 20),
        }
    }

    /// Label and pin datatypes exist for the routing layers only.
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }

    /// Name of the layer in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        LAYERS.iter().copied().find(|l| l.gds() == (layer, datatype))
    }
}
