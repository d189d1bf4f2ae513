//! The read-out's sizes, its figures at one operating point, and the search for the least power.

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::circuit::Loop;
use super::noise::{self, BOLTZMANN};
use crate::model::{Fit, Key, Library};
use crate::design::Design;
use crate::pdk::DeviceKind;

/// An operating point of the specification: process, temperature, supply and passive corner.
#[derive(Debug, Clone, PartialEq)]
pub struct At {
    pub process: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    pub rescap: String,
}

impl At {
    pub fn new(process: &str, temp_c: f64, vdd_v: f64, rescap: &str) -> At {
        At { process: process.to_string(), temp_c, vdd_v, rescap: rescap.to_string() }
    }

    pub fn typical() -> At {
        At::new("tt", 27.0, 3.3, "nom")
    }

    pub fn describe(&self) -> String {
        format!("{}, {} C, {} V, {} R and C", self.process, self.temp_c, self.vdd_v, self.rescap)
    }
}

/// What the sizer must meet, in SI units, each row with its hardest points.
#[derive(Debug, Clone)]
pub struct Targets {
    pub cpar_f: f64,
    pub rqpc_ohm: f64,
    pub cload_f: f64,
    pub rf_ohm: f64,
    pub ib_a: f64,
    pub noise_band_hz: (f64, f64),
    pub bandwidth_hz: (f64, Vec<At>),
    pub phase_margin_deg: (f64, Vec<At>),
    pub input_noise_a: (f64, Vec<At>),
    pub power_w: (f64, Vec<At>),
    pub transimpedance_ohm: (f64, Vec<At>),
    /// The ota's open-loop gain in dB, when the specification gives the row
    pub ota_dc_gain_db: Option<(f64, Vec<At>)>,
    /// The loop margin with the QPC pinched off, an own row that never outranks a binding one
    pub phase_margin_open_deg: Option<(f64, Vec<At>)>,
    /// Points where the systematic offset is held under SYSTEMATIC_OFFSET_V
    pub offset_points: Vec<At>,
}

/// The extremes where the systematic offset rule applies: every process corner, hot and cold,
/// with each resistor and capacitor corner. IB follows the core and IB2 the flat reference, so
/// M3's and M6's source-gate voltages part most at the ends of the temperature range.
pub fn offset_points(temp_min_c: f64, temp_max_c: f64, vdd_v: f64) -> Vec<At> {
    let mut points = vec![At::typical()];
    for process in crate::pdk::CORNERS {
        for temp_c in [temp_min_c, temp_max_c] {
            for rescap in crate::pdk::PASSIVE_CORNERS {
                points.push(At::new(process, temp_c, vdd_v, rescap));
            }
        }
    }
    points
}

/// Every size the sizer chooses. Widths are of one finger, in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub tail_a: f64,
    pub second_a: f64,
    pub pair_l_um: f64,
    pub pair_w_um: f64,
    pub pair_fingers: u32,
    pub mirror_l_um: f64,
    pub mirror_w_um: f64,
    pub mirror_fingers: u32,
    pub second_l_um: f64,
    pub second_w_um: f64,
    pub second_fingers: u32,
    /// M1C and M2C, each
    pub cascode_l_um: f64,
    pub cascode_w_um: f64,
    pub cascode_fingers: u32,
    pub bias_l_um: f64,
    pub bias_w_um: f64,
    pub reference_fingers: u32,
    pub cc_side_um: f64,
    pub cf_side_um: f64,
    pub rz_l_um: f64,
    pub rf_l_um: f64,
    pub rf_segments: u32,
    /// Pair width per side between whole fingers, for the noise curves only
    pub pair_total_um: Option<f64>,
}

/// Width of every res_high_po segment that the read-out draws.
pub const RES_W_UM: f64 = 1.41;

/// Bias branches beside the OTA, as the power budget counts them: name, typical current and
/// whether the current follows the gm-constant core (else the temperature-flat reference).
pub const BIAS_BRANCHES: [(&str, f64, bool); 4] = [
    ("gm-constant core, two branches", 10e-6, true),
    ("IB output to the ota", 10e-6, true),
    ("VREF branch", 5e-6, true),
    ("flat reference for IB2, core and output", 10e-6, false),
];

/// Capacitance that the drawn ota adds to each node of the loop, to ground, in F, beyond the
/// devices' own gate capacitances. Each node has a fixed part and parts for each pair finger a
/// side (growing with the pair's L), each M5, M7 and M6 finger, each cascode finger a side and
/// each mirror finger a side (growing with the mirror's L), since the nets run the length of the
/// rows that hold those fingers. `DRAWN` is the wiring alone, fitted to the sums of Magic's
/// capacitors (`rules/net_capacitance.py` on `signoff extract`) over the cascode ota drawn at
/// b7a6ebb and ten variants of it (pair of 12 and 28 fingers, pair L of 1.5 um, M5 of 20, M7
/// of 28 and M6 of 6 fingers, cascodes of 2 and 8 fingers and of L 0.5 um, mirror of 4 fingers
/// of L 1 um), and over the design of ffc7a8f with Cc of 10, 12.095 and 14 um and Rz of 25,
/// 66.345 and 100 um, for the terms in Cc, Cf and Rz. IN is the ota's INN with the top cell's
/// wiring to Rf and Cf. The feedback network
/// gains capacitance between IN and FB along Cf's edge, and resistance in Rf's contacts and
/// links, both read from the tia extracted with the designs of 8c614fb and of the first sizing
/// with Rf at 60 kOhm. `JUNCTIONS` is the drain and source junctions that Magic gives the
/// devices and the schematic leaves out, and `ALLOWANCE` is the sum that the sizer takes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Wiring {
    pub x: NodeTerms,
    pub mirror: NodeTerms,
    pub xc: NodeTerms,
    pub n1c: NodeTerms,
    pub tail: NodeTerms,
    pub out: NodeTerms,
    pub input: NodeTerms,
    /// The node between Cc and Rz
    pub cz: NodeTerms,
    /// Between the nodes, where the coupling shapes the loop: the part of each node's wiring
    /// that these hold is not in its own term to ground
    pub couplings: Couplings<NodeTerms>,
    /// F across Cf for each um of its perimeter
    pub across_cf_per_um: f64,
    /// Ohm in series with Rf for each segment
    pub rf_per_segment: f64,
}

/// Wiring between pairs of the loop's nodes: XC to OUT beside Cc and Rz, XC to CZ beside Cc,
/// each cascode's drain to its source, X to N1 beside M4's gate, and the cascode nodes to each
/// other and to the tail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Couplings<T> {
    pub xc_out: T,
    pub xc_cz: T,
    pub x_xc: T,
    pub n1_n1c: T,
    pub x_n1: T,
    pub xc_n1c: T,
    pub xc_tail: T,
    pub n1c_tail: T,
}

impl<T: Copy> Couplings<T> {
    pub fn map<U>(&self, f: impl Fn(T) -> U) -> Couplings<U> {
        Couplings {
            xc_out: f(self.xc_out),
            xc_cz: f(self.xc_cz),
            x_xc: f(self.x_xc),
            n1_n1c: f(self.n1_n1c),
            x_n1: f(self.x_n1),
            xc_n1c: f(self.xc_n1c),
            xc_tail: f(self.xc_tail),
            n1c_tail: f(self.n1c_tail),
        }
    }

    /// Each coupling with the names of its two nodes, as the ota's netlist names them.
    pub fn named(&self) -> [(&'static str, &'static str, T); 8] {
        [
            ("XC", "OUT", self.xc_out),
            ("XC", "CZ", self.xc_cz),
            ("X", "XC", self.x_xc),
            ("N1", "N1C", self.n1_n1c),
            ("X", "N1", self.x_n1),
            ("XC", "N1C", self.xc_n1c),
            ("XC", "TAIL", self.xc_tail),
            ("N1C", "TAIL", self.n1c_tail),
        ]
    }
}

impl Couplings<f64> {
    pub const ZERO: Couplings<f64> = Couplings { xc_out: 0.0, xc_cz: 0.0, x_xc: 0.0, n1_n1c: 0.0, x_n1: 0.0, xc_n1c: 0.0, xc_tail: 0.0, n1c_tail: 0.0 };
}

impl Couplings<NodeTerms> {
    const NONE: Couplings<NodeTerms> = Couplings {
        xc_out: NodeTerms::ZERO,
        xc_cz: NodeTerms::ZERO,
        x_xc: NodeTerms::ZERO,
        n1_n1c: NodeTerms::ZERO,
        x_n1: NodeTerms::ZERO,
        xc_n1c: NodeTerms::ZERO,
        xc_tail: NodeTerms::ZERO,
        n1c_tail: NodeTerms::ZERO,
    };

    const fn plus(&self, other: &Couplings<NodeTerms>) -> Couplings<NodeTerms> {
        Couplings {
            xc_out: self.xc_out.plus(&other.xc_out),
            xc_cz: self.xc_cz.plus(&other.xc_cz),
            x_xc: self.x_xc.plus(&other.x_xc),
            n1_n1c: self.n1_n1c.plus(&other.n1_n1c),
            x_n1: self.x_n1.plus(&other.x_n1),
            xc_n1c: self.xc_n1c.plus(&other.xc_n1c),
            xc_tail: self.xc_tail.plus(&other.xc_tail),
            n1c_tail: self.n1c_tail.plus(&other.n1c_tail),
        }
    }
}

/// One node's allowance, each term a side where the device is a pair: fixed, for each pair
/// finger (and each um of the pair's L), each M5, M7 and M6 finger, each cascode finger, each
/// mirror finger (and each um of the mirror's L), each um2 of Cc and of Cf, and each um of Rz.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NodeTerms {
    pub fixed: f64,
    pub pair: f64,
    pub pair_per_um: f64,
    pub tail_source: f64,
    pub second_load: f64,
    pub second: f64,
    pub cascode: f64,
    pub mirror: f64,
    pub mirror_per_um: f64,
    pub cc_area: f64,
    pub cf_area: f64,
    pub rz_length: f64,
}

impl NodeTerms {
    const ZERO: NodeTerms =
        NodeTerms { fixed: 0.0, pair: 0.0, pair_per_um: 0.0, tail_source: 0.0, second_load: 0.0, second: 0.0, cascode: 0.0, mirror: 0.0, mirror_per_um: 0.0, cc_area: 0.0, cf_area: 0.0, rz_length: 0.0 };

    /// The same terms read as fF.
    const fn femto(self) -> NodeTerms {
        self.times(1e-15)
    }

    const fn times(self, k: f64) -> NodeTerms {
        NodeTerms {
            fixed: self.fixed * k,
            pair: self.pair * k,
            pair_per_um: self.pair_per_um * k,
            tail_source: self.tail_source * k,
            second_load: self.second_load * k,
            second: self.second * k,
            cascode: self.cascode * k,
            mirror: self.mirror * k,
            mirror_per_um: self.mirror_per_um * k,
            cc_area: self.cc_area * k,
            cf_area: self.cf_area * k,
            rz_length: self.rz_length * k,
        }
    }

    const fn plus(&self, other: &NodeTerms) -> NodeTerms {
        NodeTerms {
            fixed: self.fixed + other.fixed,
            pair: self.pair + other.pair,
            pair_per_um: self.pair_per_um + other.pair_per_um,
            tail_source: self.tail_source + other.tail_source,
            second_load: self.second_load + other.second_load,
            second: self.second + other.second,
            cascode: self.cascode + other.cascode,
            mirror: self.mirror + other.mirror,
            mirror_per_um: self.mirror_per_um + other.mirror_per_um,
            cc_area: self.cc_area + other.cc_area,
            cf_area: self.cf_area + other.cf_area,
            rz_length: self.rz_length + other.rz_length,
        }
    }
}

/// The allowance's capacitance on each node for one set of sizes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NodeWiring {
    pub x: f64,
    pub mirror: f64,
    pub xc: f64,
    pub n1c: f64,
    pub tail: f64,
    pub out: f64,
    pub input: f64,
    pub cz: f64,
    pub couplings: Couplings<f64>,
    /// Between IN and FB, beside Cf
    pub across_cf: f64,
    /// In series with Rf
    pub rf: f64,
}

impl NodeWiring {
    /// The allowance as the prediction benches add it to the schematic netlists.
    pub fn allowance(&self) -> crate::bench::Allowance {
        crate::bench::Allowance {
            to_vss: vec![("X", self.x), ("N1", self.mirror), ("XC", self.xc), ("N1C", self.n1c), ("TAIL", self.tail), ("OUT", self.out), ("INN", self.input), ("CZ", self.cz)],
            couplings: self.couplings.named().to_vec(),
            rf_ohm: self.rf,
            across_cf_f: self.across_cf,
        }
    }

    /// Everything on one of the ota's nets, to ground and to the other nodes, as a sum of the
    /// extracted netlist's capacitors counts it.
    pub fn total(&self, net: &str) -> f64 {
        let own = match net {
            "X" => self.x,
            "N1" => self.mirror,
            "XC" => self.xc,
            "N1C" => self.n1c,
            "TAIL" => self.tail,
            "OUT" => self.out,
            "INN" | "IN" => self.input,
            "CZ" => self.cz,
            _ => 0.0,
        };
        own + self.couplings.named().iter().filter(|(a, b, _)| *a == net || *b == net).map(|(_, _, c)| c).sum::<f64>()
    }
}

/// Junction capacitance in fF of one finger's share of an inner drain or source region as
/// `hoy gen` draws it (0.14 um2 and W + 0.28 um of edge a um of width), from AC runs of the kit's
/// models at tt, 27 C with 1 V of reverse bias on the nfet and 1.1 V on the pfet: a 10 um and a
/// 5 um nfet finger, a 5 um and a 10 um pfet finger. A region at a row's end is not shared and
/// holds 1.64 fF more than an inner share at 10 um.
const JUNCTION_N10: f64 = 0.92;
const JUNCTION_N5: f64 = 0.47;
const JUNCTION_P5: f64 = 0.39;
const JUNCTION_P10: f64 = 0.77;
const JUNCTION_ROW_ENDS_N10: f64 = 2.0 * 1.64;

impl Wiring {
    pub const NONE: Wiring = Wiring {
        x: NodeTerms::ZERO,
        mirror: NodeTerms::ZERO,
        xc: NodeTerms::ZERO,
        n1c: NodeTerms::ZERO,
        tail: NodeTerms::ZERO,
        out: NodeTerms::ZERO,
        input: NodeTerms::ZERO,
        cz: NodeTerms::ZERO,
        couplings: Couplings::NONE,
        across_cf_per_um: 0.0,
        rf_per_segment: 0.0,
    };

    pub const DRAWN: Wiring = Wiring {
        x: NodeTerms { fixed: 4.03, second: 1.18, cascode: 0.625, mirror: 0.66, ..NodeTerms::ZERO }.femto(),
        mirror: NodeTerms { fixed: 2.54, cascode: 0.625, mirror: 2.24, mirror_per_um: 1.07, ..NodeTerms::ZERO }.femto(),
        xc: NodeTerms { fixed: 5.33, pair: 0.60, pair_per_um: 0.31, cascode: 0.605, cc_area: 0.0135, rz_length: 0.043, ..NodeTerms::ZERO }.femto(),
        n1c: NodeTerms { fixed: 1.5, pair: 0.60, pair_per_um: 0.32, cascode: 0.605, ..NodeTerms::ZERO }.femto(),
        tail: NodeTerms { fixed: 8.84, pair: 0.78, pair_per_um: 0.68, tail_source: 1.74, second_load: 0.675, ..NodeTerms::ZERO }.femto(),
        out: NodeTerms { fixed: 25.5, tail_source: 0.25, second_load: 1.31, second: 1.63, cc_area: 0.0076, rz_length: 0.098, ..NodeTerms::ZERO }.femto(),
        input: NodeTerms { fixed: 1.75, pair: 2.31, pair_per_um: 1.47, tail_source: 0.14, second_load: 0.13, cf_area: 0.10, rz_length: 0.135, ..NodeTerms::ZERO }.femto(),
        cz: NodeTerms { fixed: 4.9, cc_area: 0.023, rz_length: 0.123, ..NodeTerms::ZERO }.femto(),
        couplings: Couplings {
            xc_out: NodeTerms { fixed: 7.5, rz_length: 0.080, ..NodeTerms::ZERO }.femto(),
            xc_cz: NodeTerms { fixed: 1.7, cc_area: 0.0865, rz_length: 0.0108, ..NodeTerms::ZERO }.femto(),
            x_xc: NodeTerms { fixed: 2.87, cascode: 0.845, ..NodeTerms::ZERO }.femto(),
            n1_n1c: NodeTerms { fixed: 0.46, cascode: 0.845, ..NodeTerms::ZERO }.femto(),
            x_n1: NodeTerms { fixed: 2.0, mirror_per_um: 0.489, ..NodeTerms::ZERO }.femto(),
            xc_n1c: NodeTerms { fixed: 1.19, pair: 0.196, pair_per_um: 0.2025, ..NodeTerms::ZERO }.femto(),
            xc_tail: NodeTerms { fixed: 1.31, pair: 1.149, pair_per_um: -0.223, ..NodeTerms::ZERO }.femto(),
            n1c_tail: NodeTerms { fixed: 1.85, pair: 1.149, pair_per_um: -0.223, ..NodeTerms::ZERO }.femto(),
        },
        across_cf_per_um: 0.31e-15,
        rf_per_segment: 62.0,
    };

    /// Junctions of the pair (drains on XC and N1C, sources on the tail), the cascodes (sources
    /// on XC and N1C with the ends of their rows, drains on X and N1), the mirror, M5, M7 and M6.
    pub const JUNCTIONS: Wiring = Wiring {
        x: NodeTerms { cascode: JUNCTION_N10, mirror: JUNCTION_P5, ..NodeTerms::ZERO }.femto(),
        mirror: NodeTerms { cascode: JUNCTION_N10, mirror: JUNCTION_P5, ..NodeTerms::ZERO }.femto(),
        xc: NodeTerms { fixed: JUNCTION_ROW_ENDS_N10, pair: JUNCTION_N10, cascode: JUNCTION_N10, ..NodeTerms::ZERO }.femto(),
        n1c: NodeTerms { fixed: JUNCTION_ROW_ENDS_N10, pair: JUNCTION_N10, cascode: JUNCTION_N10, ..NodeTerms::ZERO }.femto(),
        tail: NodeTerms { pair: JUNCTION_N10, tail_source: JUNCTION_N5, ..NodeTerms::ZERO }.femto(),
        out: NodeTerms { second_load: JUNCTION_N5, second: JUNCTION_P10, ..NodeTerms::ZERO }.femto(),
        input: NodeTerms::ZERO,
        cz: NodeTerms::ZERO,
        couplings: Couplings::NONE,
        across_cf_per_um: 0.0,
        rf_per_segment: 0.0,
    };

    /// What the sizer takes: the drawn wiring and the junctions.
    pub const ALLOWANCE: Wiring = Wiring::DRAWN.plus(&Wiring::JUNCTIONS);

    pub const fn plus(&self, other: &Wiring) -> Wiring {
        Wiring {
            x: self.x.plus(&other.x),
            mirror: self.mirror.plus(&other.mirror),
            xc: self.xc.plus(&other.xc),
            n1c: self.n1c.plus(&other.n1c),
            tail: self.tail.plus(&other.tail),
            out: self.out.plus(&other.out),
            input: self.input.plus(&other.input),
            cz: self.cz.plus(&other.cz),
            couplings: self.couplings.plus(&other.couplings),
            across_cf_per_um: self.across_cf_per_um + other.across_cf_per_um,
            rf_per_segment: self.rf_per_segment + other.rf_per_segment,
        }
    }

    /// At `sizes`, with M5 and M7 counted as the mirrors from `ib_a` draw them.
    pub fn of(&self, sizes: &Sizes, ib_a: f64) -> NodeWiring {
        let pair = sizes.pair_fingers as f64;
        let tail_source = sizes.mirror_fingers(sizes.tail_a, ib_a) as f64;
        let second_load = sizes.mirror_fingers(sizes.second_a, ib_a) as f64;
        let second = sizes.second_fingers as f64;
        let (cascode, mirror) = (sizes.cascode_fingers as f64, sizes.mirror_fingers as f64);
        let at = |t: NodeTerms| {
            t.fixed
                + pair * (t.pair + t.pair_per_um * sizes.pair_l_um)
                + tail_source * t.tail_source
                + second_load * t.second_load
                + second * t.second
                + cascode * t.cascode
                + mirror * (t.mirror + t.mirror_per_um * sizes.mirror_l_um)
                + t.cc_area * sizes.cc_side_um * sizes.cc_side_um
                + t.cf_area * sizes.cf_side_um * sizes.cf_side_um
                + t.rz_length * sizes.rz_l_um
        };
        NodeWiring {
            x: at(self.x),
            mirror: at(self.mirror),
            xc: at(self.xc),
            n1c: at(self.n1c),
            tail: at(self.tail),
            out: at(self.out),
            input: at(self.input),
            cz: at(self.cz),
            couplings: self.couplings.map(at),
            across_cf: self.across_cf_per_um * 4.0 * sizes.cf_side_um,
            rf: self.rf_per_segment * sizes.rf_segments as f64,
        }
    }
}

/// The resistor and MiM tables of `hoy char`.
pub struct Passives {
    res: Vec<(String, String, f64, f64, f64, f64)>,
    cap: Vec<(String, String, f64, [f64; 3])>,
}

impl Passives {
    pub fn load(root: &Path) -> Result<Passives> {
        let mut res = Vec::new();
        for row in read_rows(&root.join("res_high_po.csv"), &["corner", "rescap", "temp_c", "w_um", "rsh_ohm_sq", "head_ohm"])? {
            res.push((row[0].clone(), row[1].clone(), number(&row[2])?, number(&row[3])?, number(&row[4])?, number(&row[5])?));
        }
        let mut cap = Vec::new();
        for row in read_rows(&root.join("cap_mim_m3_1.csv"), &["corner", "rescap", "temp_c", "c_area_f_um2", "c_perim_f_um", "c_corner_f"])? {
            cap.push((row[0].clone(), row[1].clone(), number(&row[2])?, [number(&row[3])?, number(&row[4])?, number(&row[5])?]));
        }

        // Rows of one passive corner under several process corners must agree, so that any
        // transistor corner can be read against any passive corner.
        let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
        for (k, r) in res.iter().enumerate() {
            if let Some(other) = res[..k].iter().find(|o| o.1 == r.1 && o.2 == r.2 && o.3 == r.3 && !(same(o.4, r.4) && same(o.5, r.5))) {
                bail!("{}: {} R at {} C and W = {} um differs between {} and {}", root.join("res_high_po.csv").display(), r.1, r.2, r.3, other.0, r.0);
            }
        }
        for (k, c) in cap.iter().enumerate() {
            if let Some(other) = cap[..k].iter().find(|o| o.1 == c.1 && o.2 == c.2 && !o.3.iter().zip(&c.3).all(|(a, b)| same(*a, *b))) {
                bail!("{}: {} C at {} C differs between {} and {}", root.join("cap_mim_m3_1.csv").display(), c.1, c.2, other.0, c.0);
            }
        }
        Ok(Passives { res, cap })
    }

    /// Sheet resistance and head resistance of one segment end pair at `at`. The kit's resistor
    /// and capacitor models follow their own corner only, so a corner crossing reads the row of
    /// the process corner that the table pairs with that corner.
    pub fn res(&self, at: &At, w_um: f64) -> Result<(f64, f64)> {
        self.res
            .iter()
            .find(|r| r.1 == at.rescap && (r.2 - at.temp_c).abs() < 1e-9 && (r.3 - w_um).abs() < 1e-9)
            .map(|r| (r.4, r.5))
            .ok_or_else(|| anyhow!("res_high_po table has no row for W = {w_um} um at {}", at.describe()))
    }

    /// Capacitance of a resistor to the substrate. The kit's res_high_po model hangs half of
    /// its poly-to-substrate capacitance (0.106 fF/um2 over the body plus 2.08 um of heads) on
    /// each end of every segment, and the capacitor corner moves it by 19 %.
    pub fn resistor_capacitance(&self, at: &At, l_um: f64, segments: u32) -> f64 {
        let corner = match at.rescap.as_str() {
            "high" => 1.19,
            "low" => 0.81,
            _ => 1.0,
        };
        segments as f64 * RES_W_UM * (l_um + 2.08) * 0.106e-15 * corner
    }

    pub fn resistor(&self, at: &At, l_um: f64, segments: u32) -> Result<f64> {
        let (rsh, head) = self.res(at, RES_W_UM)?;
        Ok(segments as f64 * (rsh * l_um / RES_W_UM + head))
    }

    /// A square MiM of side `side_um`.
    pub fn capacitor(&self, at: &At, side_um: f64) -> Result<f64> {
        let [area, perimeter, corner] = self
            .cap
            .iter()
            .find(|c| c.1 == at.rescap && (c.2 - at.temp_c).abs() < 1e-9)
            .map(|c| c.3)
            .ok_or_else(|| anyhow!("cap_mim_m3_1 table has no row at {}", at.describe()))?;
        Ok(area * side_um * side_um + perimeter * 4.0 * side_um + corner)
    }

    /// Side on the 5 nm grid of a square MiM of `farads` at the typical point.
    pub fn cap_side(&self, farads: f64) -> Result<f64> {
        let at = At::typical();
        let (mut low, mut high) = (1.0, 200.0);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if self.capacitor(&at, middle)? < farads {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(grid(high))
    }
}

fn grid(um: f64) -> f64 {
    (um * 200.0).round() / 200.0
}

fn number(text: &str) -> Result<f64> {
    crate::spice::parse_number(text)
}

fn read_rows(path: &Path, columns: &[&str]) -> Result<Vec<Vec<String>>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("cannot read char table {}", path.display()))?;
    let header = reader.headers()?.clone();
    let index: Vec<usize> = columns
        .iter()
        .map(|name| header.iter().position(|h| h == *name).ok_or_else(|| anyhow!("{}: no column {name}", path.display())))
        .collect::<Result<_>>()?;
    let mut rows = Vec::new();
    for record in reader.records() {
        let record = record.with_context(|| format!("{}: unreadable row", path.display()))?;
        rows.push(index.iter().map(|&i| record.get(i).unwrap_or("").to_string()).collect());
    }
    if rows.is_empty() {
        bail!("{}: the table has no rows", path.display());
    }
    Ok(rows)
}

/// Which equations give gm and Cgs: the continuous model, or the thesis's weak- and
/// strong-inversion equations stitched at IC = 1 (section 3.4.1, equation 3.5-b).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Equations {
    Continuous,
    Stitched,
}

/// gm and the gate-source capacitance of one pair device of total width `w_um`. The stitched
/// equations take W Cov in weak inversion and W (Cov + 2/3 L Cox) in strong inversion, from the
/// ends of the continuous fit.
pub fn pair_terms(fit: &Fit, id_a: f64, w_um: f64, equations: Equations) -> (f64, f64) {
    match equations {
        Equations::Continuous => (fit.gm(id_a, w_um), fit.cgs(id_a, w_um)),
        Equations::Stitched => {
            let ic = fit.ic(id_a, w_um);
            let weak = ic < 1.0;
            let ut = fit.ut();
            let gm = if weak { id_a / (fit.n * ut) } else { id_a / (ut * (fit.n * ic).sqrt()) };
            let gate = if weak { fit.cgs.low } else { fit.cgs.low + fit.cgs.step };
            (gm, w_um * gate)
        }
    }
}

/// Model errors taken as margins: each figure is judged with gm, gamma, flicker and the gate
/// capacitances moved by their fits' rms error in the direction that hurts.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Margins {
    pub gm: f64,
    pub gds: f64,
    pub cap: f64,
    pub gamma: f64,
    pub flicker: f64,
}

impl Margins {
    fn of(fits: &[&Fit]) -> Margins {
        let mut m = Margins::default();
        for fit in fits {
            m.gm = m.gm.max(fit.gm_error.rms);
            m.gds = m.gds.max(fit.gds_error.rms);
            m.cap = m.cap.max(fit.cgg_error.rms.max(fit.cgs_error.rms).max(fit.cgd_error.rms));
            m.gamma = m.gamma.max(fit.gamma_error.rms);
            m.flicker = m.flicker.max(fit.flicker_error.rms);
        }
        m
    }
}

/// The read-out's figures at one point.
#[derive(Debug, Clone)]
pub struct Figures {
    pub at: At,
    pub tail_a: f64,
    pub second_a: f64,
    pub ib_a: f64,
    pub ic1: f64,
    pub ic3: f64,
    pub ic6: f64,
    pub ic_c: f64,
    pub gm1: f64,
    pub gm3: f64,
    pub gm6: f64,
    pub gm_c: f64,
    /// The pair's gate capacitance seen from IN at low frequency, where the tail follows half of V(IN)
    pub c_pair: f64,
    pub circuit: Loop,
    pub gbw_hz: f64,
    pub dc_gain_db: f64,
    pub bandwidth_hz: Option<f64>,
    pub phase_margin_deg: Option<f64>,
    /// With the QPC pinched off
    pub phase_margin_open_deg: Option<f64>,
    pub crossover_hz: Option<f64>,
    pub input_noise_a: f64,
    /// Input offset from M4's drain sitting at M6's source-gate voltage rather than at M3's, at this point
    pub systematic_offset_v: f64,
    /// Input-referred current noise density at 1 MHz, A/sqrt(Hz)
    pub noise_1meg_a: f64,
    pub transimpedance_ohm: f64,
    pub power_w: f64,
    pub margins: Margins,
}

/// Current factors of the gm-constant core and of the flat reference at `at`, against the
/// typical point. A weak-inversion core gives n UT / R; the flat reference only follows 1/R.
pub fn bias_factors(library: &Library, passives: &Passives, at: &At, bias_l_um: f64, bias_w_um: f64) -> Result<(f64, f64)> {
    let typical = At::typical();
    let n = |at: &At| -> Result<f64> { Ok(library.fit(&key(DeviceKind::Nfet5, at, bias_l_um, bias_w_um, 1.0, 0.0))?.n) };
    let r = |at: &At| -> Result<f64> { Ok(passives.res(at, RES_W_UM)?.0) };
    let flat = r(&typical)? / r(at)?;
    let core = flat * n(at)? / n(&typical)? * (at.temp_c + 273.15) / (typical.temp_c + 273.15);
    Ok((core, flat))
}

pub fn key(device: DeviceKind, at: &At, l_um: f64, w_um: f64, vds_v: f64, vsb_v: f64) -> Key {
    Key { device, corner: at.process.clone(), temp_c: at.temp_c, l_um, w_um, vds_v, vsb_v }
}

/// Largest systematic input offset the sizer accepts. It lands on the QPC's 180 uV bias
/// directly (design review R8), so it is held well under the 2 mV of the offset row.
pub const SYSTEMATIC_OFFSET_V: f64 = 1e-3;

pub fn offset_acceptable(offset_v: f64) -> bool {
    offset_v.abs() <= SYSTEMATIC_OFFSET_V
}

/// Whether an inversion coefficient lies where the fits were judged.
pub fn within_model(ic: f64) -> bool {
    (crate::model::IC_RANGE.0..=crate::model::IC_RANGE.1).contains(&ic)
}

/// Source-bulk voltage that the pair's fits take: the tail sits near VREF minus one gate-source voltage.
pub const PAIR_VSB_V: f64 = 0.4;

#[derive(Clone, Copy)]
pub struct Sizer<'a> {
    pub library: &'a Library,
    pub passives: &'a Passives,
    pub targets: &'a Targets,
    pub equations: Equations,
    /// Whether the figures take the model's errors as margins
    pub with_margins: bool,
    pub noise: NoiseScale,
    pub corrections: Corrections,
    pub wiring: Wiring,
}

/// Factors that move each predicted row figure to where ngspice put it at the typical point,
/// taken only in the direction that hurts the row. A DC gain factor is on the linear gain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corrections {
    pub bandwidth: f64,
    pub phase_margin: f64,
    pub phase_margin_open: f64,
    pub input_noise: f64,
    pub ota_dc_gain: f64,
    pub power: f64,
}

impl Corrections {
    pub const NONE: Corrections = Corrections { bandwidth: 1.0, phase_margin: 1.0, phase_margin_open: 1.0, input_noise: 1.0, ota_dc_gain: 1.0, power: 1.0 };

    /// From (row, predicted, simulated) triples; a row not given keeps 1.
    pub fn from_ratios(ratios: &[(&str, f64, f64)]) -> Result<Corrections> {
        let mut c = Corrections::NONE;
        for &(row, predicted, simulated) in ratios {
            if !(predicted.is_finite() && simulated.is_finite() && predicted > 0.0 && simulated > 0.0) {
                bail!("cannot correct {row} from a predicted {predicted} and a simulated {simulated}");
            }
            let ratio = simulated / predicted;
            match row {
                "bandwidth" => c.bandwidth = ratio.min(1.0),
                "phase_margin" => c.phase_margin = ratio.min(1.0),
                OPEN_ROW => c.phase_margin_open = ratio.min(1.0),
                "ota_dc_gain" => c.ota_dc_gain = ratio.min(1.0),
                "input_noise" => c.input_noise = ratio.max(1.0),
                "power" => c.power = ratio.max(1.0),
                _ => bail!("no correction for row {row}"),
            }
        }
        Ok(c)
    }

    /// Row by row, the correction that hurts more.
    pub fn worst(&self, other: &Corrections) -> Corrections {
        Corrections {
            bandwidth: self.bandwidth.min(other.bandwidth),
            phase_margin: self.phase_margin.min(other.phase_margin),
            phase_margin_open: self.phase_margin_open.min(other.phase_margin_open),
            input_noise: self.input_noise.max(other.input_noise),
            ota_dc_gain: self.ota_dc_gain.min(other.ota_dc_gain),
            power: self.power.max(other.power),
        }
    }

    fn apply(&self, row: &str, value: f64) -> f64 {
        match row {
            "bandwidth" => value * self.bandwidth,
            "phase_margin" => value * self.phase_margin,
            OPEN_ROW => value * self.phase_margin_open,
            "ota_dc_gain" => value + 20.0 * self.ota_dc_gain.log10(),
            "input_noise" => value * self.input_noise,
            "power" => value * self.power,
            _ => value,
        }
    }
}

/// Multipliers on the devices' noise, and the resistors' temperature where it differs from the
/// models'. The thesis's deep-cold model divides the thermal noise by alpha and multiplies the
/// flicker noise by beta (section 3.4.1).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NoiseScale {
    pub thermal: f64,
    pub flicker: f64,
    pub resistor_temp_k: Option<f64>,
}

impl NoiseScale {
    pub const MODELS: NoiseScale = NoiseScale { thermal: 1.0, flicker: 1.0, resistor_temp_k: None };

    pub fn deep_cold(alpha: f64, beta: f64) -> NoiseScale {
        NoiseScale { thermal: 1.0 / alpha, flicker: beta, resistor_temp_k: Some(4.2) }
    }
}

/// Operating point that the cascodes' fits take: X sits near a volt above XC, and XC over a
/// volt above VSS, past the tables' 0.8 V of source-bulk voltage, so the largest is taken.
pub const CASCODE_VDS_V: f64 = 1.0;
pub const CASCODE_VSB_V: f64 = 0.8;

/// Which loop the phase margin is taken on: with the QPC's resistance of the specification, or
/// with the QPC pinched off.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Qpc {
    Biased,
    Open,
}

/// What `figures_with` computes beside the plain figures.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Wanted {
    pub bandwidth: bool,
    pub phase_margin: bool,
    pub phase_margin_open: bool,
}

impl Wanted {
    pub const PLAIN: Wanted = Wanted { bandwidth: false, phase_margin: false, phase_margin_open: false };
    pub const ALL: Wanted = Wanted { bandwidth: true, phase_margin: true, phase_margin_open: true };
}

/// The devices' fits at one point.
struct Devices {
    pair: std::sync::Arc<Fit>,
    cascode: std::sync::Arc<Fit>,
    mirror: std::sync::Arc<Fit>,
    second: std::sync::Arc<Fit>,
    load: std::sync::Arc<Fit>,
}

impl Sizer<'_> {
    fn devices(&self, sizes: &Sizes, at: &At) -> Result<Devices> {
        Ok(Devices {
            pair: self.library.fit(&key(DeviceKind::Nfet5, at, sizes.pair_l_um, sizes.pair_w_um, 1.65, PAIR_VSB_V))?,
            cascode: self.library.fit(&key(DeviceKind::Nfet5, at, sizes.cascode_l_um, sizes.cascode_w_um, CASCODE_VDS_V, CASCODE_VSB_V))?,
            mirror: self.library.fit(&key(DeviceKind::Pfet5, at, sizes.mirror_l_um, sizes.mirror_w_um, 1.0, 0.0))?,
            second: self.library.fit(&key(DeviceKind::Pfet5, at, sizes.second_l_um, sizes.second_w_um, 1.65, 0.0))?,
            load: self.library.fit(&key(DeviceKind::Nfet5, at, sizes.bias_l_um, sizes.bias_w_um, 1.65, 0.0))?,
        })
    }

    /// Input offset at `at` from M4's drain sitting at M6's source-gate voltage rather than at
    /// M3's: the difference drives the first stage's output conductance, M4's own and the
    /// cascoded pair's, and is divided by gm1.
    pub fn systematic_offset(&self, sizes: &Sizes, at: &At) -> Result<f64> {
        let (core, flat) = bias_factors(self.library, self.passives, at, sizes.bias_l_um, sizes.bias_w_um)?;
        let d = self.devices(sizes, at)?;
        let side = sizes.tail_a * core / 2.0;
        let second_a = sizes.second_a * flat;
        let (w1, w3, w6, wc) = widths(sizes);
        let output = d.mirror.gds(side, w3) + cascoded(d.pair.gds(side, w1), d.cascode.gm(side, wc), d.cascode.gds(side, wc));
        Ok(match (d.mirror.vgs(side, w3), d.second.vgs(second_a, w6)) {
            (Some(vsg3), Some(vsg6)) => (vsg3 - vsg6) * output / d.pair.gm(side, w1),
            _ => f64::INFINITY,
        })
    }

    /// The offset at the worst of the targets' offset points, and that point.
    pub fn worst_offset(&self, sizes: &Sizes) -> Result<(f64, At)> {
        let mut worst: Option<(f64, At)> = None;
        for at in &self.targets.offset_points {
            let offset = self.systematic_offset(sizes, at)?;
            if worst.as_ref().is_none_or(|(w, _)| offset.abs() > w.abs()) {
                worst = Some((offset, at.clone()));
            }
        }
        worst.context("the targets hold no offset point")
    }

    /// Whether the systematic input offset stays within SYSTEMATIC_OFFSET_V at every offset point.
    pub fn offset_ok(&self, sizes: &Sizes) -> Result<bool> {
        Ok(offset_acceptable(self.worst_offset(sizes)?.0))
    }

    /// Whether the pair, its cascodes, the mirror and the second stage sit at the typical point
    /// inside the range of inversion coefficient that the fits were judged on.
    pub fn in_model_range(&self, sizes: &Sizes) -> Result<bool> {
        let at = At::typical();
        let side = sizes.tail_a / 2.0;
        let inside = |fit: &Fit, id: f64, w: f64| within_model(fit.ic(id, w));
        let d = self.devices(sizes, &at)?;
        let (w1, w3, w6, wc) = widths(sizes);
        Ok(inside(&d.pair, side, w1) && inside(&d.cascode, side, wc) && inside(&d.mirror, side, w3) && inside(&d.second, sizes.second_a, w6))
    }

    /// gm of the second stage at `at`.
    pub fn second_stage_gm(&self, sizes: &Sizes, at: &At) -> Result<f64> {
        let (_, flat) = bias_factors(self.library, self.passives, at, sizes.bias_l_um, sizes.bias_w_um)?;
        let second = self.library.fit(&key(DeviceKind::Pfet5, at, sizes.second_l_um, sizes.second_w_um, 1.65, 0.0))?;
        Ok(second.gm(sizes.second_a * flat, sizes.second_w_um * sizes.second_fingers as f64))
    }

    pub fn evaluate(&self, sizes: &Sizes, at: &At) -> Result<Figures> {
        self.figures_with(sizes, at, Wanted::ALL)
    }

    /// The figures at `at`; without `with_loop`, bandwidth and phase margins are left out.
    pub fn figures(&self, sizes: &Sizes, at: &At, with_loop: bool) -> Result<Figures> {
        self.figures_with(sizes, at, if with_loop { Wanted::ALL } else { Wanted::PLAIN })
    }

    /// The figures at `at`, with the bandwidth and the phase margins only where asked for.
    pub fn figures_with(&self, sizes: &Sizes, at: &At, wanted: Wanted) -> Result<Figures> {
        let (core, flat) = bias_factors(self.library, self.passives, at, sizes.bias_l_um, sizes.bias_w_um)?;
        let ib_a = self.targets.ib_a * core;
        let tail_a = sizes.tail_a * core;
        let second_a = sizes.second_a * flat;
        let side = tail_a / 2.0;

        let Devices { pair, cascode, mirror, second, load } = self.devices(sizes, at)?;
        let margins = if self.with_margins { Margins::of(&[&pair, &cascode, &mirror, &second]) } else { Margins::default() };

        let (w1, w3, w6, wc) = widths(sizes);
        let (gm1, c_gs1) = pair_terms(&pair, side, w1, self.equations);
        let gm3 = mirror.gm(side, w3);
        let gm6 = second.gm(second_a, w6);
        let (gm_c, g_c, g_pair) = (cascode.gm(side, wc), cascode.gds(side, wc), pair.gds(side, w1));

        let wiring = self.wiring.of(sizes, self.targets.ib_a);
        let rf = self.passives.resistor(at, sizes.rf_l_um, sizes.rf_segments)? + wiring.rf;
        let rz = self.passives.resistor(at, sizes.rz_l_um, 1)?;
        let cc = self.passives.capacitor(at, sizes.cc_side_um)?;
        let cf = self.passives.capacitor(at, sizes.cf_side_um)? + wiring.across_cf;
        let w7 = sizes.bias_w_um * sizes.mirror_fingers(sizes.second_a, self.targets.ib_a) as f64;
        let w5 = sizes.bias_w_um * sizes.mirror_fingers(sizes.tail_a, self.targets.ib_a) as f64;
        let g1 = mirror.gds(side, w3);
        let g2 = second.gds(second_a, w6) + load.gds(second_a, w7);
        let circuit = Loop {
            gm1,
            gm3,
            gm6,
            g1,
            g2,
            gm_c,
            g_c,
            g_pair,
            c_n1c: cascode.cgs(side, wc) + wiring.n1c,
            c_xc: cascode.cgs(side, wc) + pair.cgd(side, w1) + wiring.xc,
            c_mirror: 2.0 * mirror.cgg(side, w3) + cascode.cgd(side, wc) + wiring.mirror,
            c_x: second.cgg(second_a, w6) - second.cgd(second_a, w6) + cascode.cgd(side, wc) + mirror.cgd(side, w3) + wiring.x,
            c_out: self.targets.cload_f + load.cgd(second_a, w7) + wiring.out,
            c_x_out: second.cgd(second_a, w6),
            cc,
            rz,
            c_cz: wiring.cz,
            couplings: wiring.couplings,
            rf,
            c_rf: self.passives.resistor_capacitance(at, sizes.rf_l_um, sizes.rf_segments),
            cf,
            rqpc: self.targets.rqpc_ohm,
            c_in: self.targets.cpar_f + wiring.input,
            c_gs1,
            c_gd1: pair.cgd(side, w1),
            c_gb1: pair.cgg(side, w1) - pair.cgs(side, w1) - pair.cgd(side, w1),
            c_tail: c_gs1 + load.cgd(tail_a, w5) + wiring.tail,
            g_tail: load.gds(tail_a, w5),
        };

        // Each row judged with the model's errors against it
        let m = margins;
        let slow = Loop {
            gm1: gm1 * (1.0 - m.gm),
            gm6: gm6 * (1.0 - m.gm),
            c_mirror: circuit.c_mirror * (1.0 + m.cap),
            c_x: circuit.c_x * (1.0 + m.cap),
            c_gb1: circuit.c_gb1 * (1.0 + m.cap),
            c_gd1: circuit.c_gd1 * (1.0 + m.cap),
            c_gs1: circuit.c_gs1 * (1.0 + m.cap),
            ..circuit
        };
        let unstable = Loop {
            gm1: gm1 * (1.0 + m.gm),
            gm3: gm3 * (1.0 - m.gm),
            gm6: gm6 * (1.0 - m.gm),
            gm_c: gm_c * (1.0 - m.gm),
            c_mirror: circuit.c_mirror * (1.0 + m.cap),
            c_x: circuit.c_x * (1.0 + m.cap),
            c_xc: circuit.c_xc * (1.0 + m.cap),
            c_n1c: circuit.c_n1c * (1.0 + m.cap),
            ..circuit
        };
        let bandwidth_hz = if wanted.bandwidth { slow.bandwidth() } else { None };
        let (phase_margin_deg, crossover_hz) = match if wanted.phase_margin { unstable.phase_margin() } else { None } {
            Some((pm, fc)) => (Some(pm), Some(fc)),
            None => (None, None),
        };
        let phase_margin_open_deg = if wanted.phase_margin_open { Loop { rqpc: f64::INFINITY, ..unstable }.phase_margin().map(|(pm, _)| pm) } else { None };

        let temp_k = at.temp_c + 273.15;
        let scale = self.noise;
        let (gm1_n, gm3_n) = (gm1 * (1.0 - m.gm), gm3 * (1.0 + m.gm));
        let four_kt = 4.0 * BOLTZMANN * temp_k;
        let thermal1 = four_kt * pair.gamma.value(pair.ic(side, w1)) / gm1_n * (1.0 + m.gamma) * scale.thermal;
        let thermal3 = mirror.thermal_sv(side, w3) * (1.0 + m.gamma) * scale.thermal;
        let sv = |f: f64| {
            let first = thermal1 + pair.flicker_sv(side, w1, f) * (1.0 + m.flicker) * scale.flicker;
            let load = thermal3 + mirror.flicker_sv(side, w3, f) * (1.0 + m.flicker) * scale.flicker;
            let ratio = gm3_n / gm1_n;
            2.0 * first + 2.0 * ratio * ratio * load
        };
        let (f1, f2) = self.targets.noise_band_hz;
        // The OTA's noise goes through the whole small-signal model, so that the pair's Cgd on its
        // cascode node and the tail's own dynamics count. The cascodes' own channel noise is left
        // out: the pair's output resistance under each one holds it to a few per cent of the
        // pair's. Rf's noise is 4kT/Rf at the input.
        let resistor = 4.0 * BOLTZMANN * scale.resistor_temp_k.unwrap_or(temp_k) / rf;
        let density = |f: f64| sv(f) * (slow.noise_gain(f) / slow.transimpedance(f)).abs().powi(2) + resistor;
        let input_noise_a = noise::rms(f1, f2, 40, density);
        let noise_1meg_a = density(1e6).sqrt();

        let output1 = g1 + cascoded(g_pair, gm_c, g_c);
        let systematic_offset_v = match (mirror.vgs(side, w3), second.vgs(second_a, w6)) {
            (Some(vsg3), Some(vsg6)) => (vsg3 - vsg6) * output1 / gm1,
            _ => f64::INFINITY,
        };

        let mut power_w = at.vdd_v * (tail_a + second_a);
        for (_, current, follows_core) in BIAS_BRANCHES {
            power_w += at.vdd_v * current * if follows_core { core } else { flat };
        }

        let output1_worst = g1 * (1.0 + m.gds) + cascoded(g_pair * (1.0 + m.gds), gm_c * (1.0 - m.gm), g_c * (1.0 + m.gds));
        Ok(Figures {
            at: at.clone(),
            tail_a,
            second_a,
            ib_a,
            ic1: pair.ic(side, w1),
            ic3: mirror.ic(side, w3),
            ic6: second.ic(second_a, w6),
            ic_c: cascode.ic(side, wc),
            gm1,
            gm3,
            gm6,
            gm_c,
            c_pair: circuit.c_gb1 + circuit.c_gd1 + c_gs1 / 2.0,
            circuit,
            gbw_hz: gm1 / (2.0 * std::f64::consts::PI * cc),
            dc_gain_db: 20.0 * (gm1 * (1.0 - m.gm) / output1_worst * gm6 * (1.0 - m.gm) / (g2 * (1.0 + m.gds) + 1.0 / rf)).log10(),
            bandwidth_hz,
            phase_margin_deg,
            phase_margin_open_deg,
            crossover_hz,
            input_noise_a,
            systematic_offset_v,
            noise_1meg_a,
            transimpedance_ohm: circuit.transimpedance(1e5).abs(),
            power_w,
            margins,
        })
    }
}

/// Total widths of a pair device, a mirror device, the second stage and a cascode.
fn widths(sizes: &Sizes) -> (f64, f64, f64, f64) {
    (
        sizes.pair_total_um.unwrap_or(sizes.pair_w_um * sizes.pair_fingers as f64),
        sizes.mirror_w_um * sizes.mirror_fingers as f64,
        sizes.second_w_um * sizes.second_fingers as f64,
        sizes.cascode_w_um * sizes.cascode_fingers as f64,
    )
}

/// Output conductance at a cascode's drain: the device's own, divided by the gain that its
/// source node gives it over the conductance below.
pub fn cascoded(below: f64, gm_c: f64, g_c: f64) -> f64 {
    below * g_c / (gm_c + g_c + below)
}

/// How one row stands at its hardest point: the figure and its margin to the limit as a
/// fraction (positive when met).
#[derive(Debug, Clone, PartialEq)]
pub struct Standing {
    pub row: &'static str,
    pub at: At,
    pub value: Option<f64>,
    pub limit: f64,
    pub is_min: bool,
}

impl Standing {
    pub fn margin(&self) -> f64 {
        match self.value {
            None => f64::NEG_INFINITY,
            Some(v) if self.is_min => v / self.limit - 1.0,
            Some(v) => 1.0 - v / self.limit,
        }
    }

    pub fn met(&self) -> bool {
        self.margin() >= 0.0
    }
}

/// The own row of the loop margin with the QPC pinched off. It is judged and reported, and the
/// search never gives up a binding row for it.
pub const OPEN_ROW: &str = "phase_margin_qpc_open";

/// Whether a row is the specification's, rather than the project's own.
pub fn binding(row: &str) -> bool {
    row != OPEN_ROW
}

/// The worst standing of a row over its points: least margin, the first point on a tie.
pub fn worst(standings: &[Standing]) -> Option<&Standing> {
    standings.iter().fold(None, |worst: Option<&Standing>, s| match worst {
        Some(w) if w.margin() <= s.margin() => Some(w),
        _ => Some(s),
    })
}

impl Sizer<'_> {
    /// Every binding row at each of its hardest points, each point evaluated once.
    pub fn judge(&self, sizes: &Sizes) -> Result<Vec<Standing>> {
        self.judge_until(sizes, false)
    }

    /// How many (row, point) pairs `judge` gives.
    pub fn judge_rows(&self) -> usize {
        let t = self.targets;
        t.power_w.1.len()
            + t.ota_dc_gain_db.as_ref().map_or(0, |g| g.1.len())
            + t.input_noise_a.1.len()
            + t.transimpedance_ohm.1.len()
            + t.bandwidth_hz.1.len()
            + t.phase_margin_deg.1.len()
            + t.phase_margin_open_deg.as_ref().map_or(0, |p| p.1.len())
    }

    /// The rows in order of cost, the loop's last and the own row after the binding ones. With
    /// `stop_at_miss`, the list ends at the first row before the loop's that is not met; power
    /// and the loop's rows are always judged.
    pub fn judge_until(&self, sizes: &Sizes, stop_at_miss: bool) -> Result<Vec<Standing>> {
        let t = self.targets;
        let none = Vec::new();
        let gain = t.ota_dc_gain_db.as_ref().map(|(limit, points)| (*limit, points)).unwrap_or((0.0, &none));
        let open = t.phase_margin_open_deg.as_ref().map(|(limit, points)| (*limit, points)).unwrap_or((0.0, &none));
        let rows: [(&'static str, f64, &Vec<At>, bool); 7] = [
            ("power", t.power_w.0, &t.power_w.1, false),
            ("ota_dc_gain", gain.0, gain.1, true),
            ("input_noise", t.input_noise_a.0, &t.input_noise_a.1, false),
            ("transimpedance", t.transimpedance_ohm.0, &t.transimpedance_ohm.1, true),
            ("bandwidth", t.bandwidth_hz.0, &t.bandwidth_hz.1, true),
            ("phase_margin", t.phase_margin_deg.0, &t.phase_margin_deg.1, true),
            (OPEN_ROW, open.0, open.1, true),
        ];
        let mut plain: Vec<Figures> = Vec::new();
        let mut out = Vec::new();
        for (row, limit, points, is_min) in rows {
            for at in points {
                let only = |wanted: Wanted| self.figures_with(sizes, at, wanted);
                let value = match row {
                    "bandwidth" => only(Wanted { bandwidth: true, ..Wanted::PLAIN })?.bandwidth_hz,
                    "phase_margin" => only(Wanted { phase_margin: true, ..Wanted::PLAIN })?.phase_margin_deg,
                    OPEN_ROW => only(Wanted { phase_margin_open: true, ..Wanted::PLAIN })?.phase_margin_open_deg,
                    _ => {
                        let figures = match plain.iter().position(|f| &f.at == at) {
                            Some(k) => &plain[k],
                            None => {
                                plain.push(self.figures(sizes, at, false)?);
                                plain.last().unwrap()
                            }
                        };
                        Some(match row {
                            "input_noise" => figures.input_noise_a,
                            "transimpedance" => figures.transimpedance_ohm,
                            "ota_dc_gain" => figures.dc_gain_db,
                            _ => figures.power_w,
                        })
                    }
                };
                let value = value.map(|v| self.corrections.apply(row, v));
                let standing = Standing { row, at: at.clone(), value, limit, is_min };
                let missed = !standing.met();
                out.push(standing);
                if stop_at_miss && missed && !matches!(row, "power" | "bandwidth" | "phase_margin" | OPEN_ROW) {
                    return Ok(out);
                }
            }
        }
        Ok(out)
    }
}

impl Sizes {
    /// Fingers of a bias mirror output (M5, M7) that carries `current_a` from the reference `ib_a`.
    pub fn mirror_fingers(&self, current_a: f64, ib_a: f64) -> u32 {
        (current_a / ib_a * self.reference_fingers as f64).round() as u32
    }

    /// The sizes that a design file holds, read back for predictions. The tail and second-stage
    /// currents follow from the bias mirror's finger counts and the reference current.
    pub fn from_design(design: &Design, ib_a: f64) -> Result<Sizes> {
        let source = design.source.display();
        let ota = design.cell("ota").ok_or_else(|| anyhow!("{source}: no cell ota"))?;
        let feedback = design.cell("feedback").ok_or_else(|| anyhow!("{source}: no cell feedback (Rf and Cf)"))?;
        let mos = |name: &str| ota.mos(name).ok_or_else(|| anyhow!("{source}: cell ota has no transistor {name}"));
        let um = |nm: i64| nm as f64 / 1e3;
        let square = |cell: &crate::design::Cell, name: &str| -> Result<f64> {
            let cap = cell.cap(name).ok_or_else(|| anyhow!("{source}: cell {} has no capacitor {name}", cell.name))?;
            if cap.w != cap.l {
                bail!("{source}: capacitor {name} is {} x {} um, and the sizer models square MiMs only", um(cap.w), um(cap.l));
            }
            Ok(um(cap.w))
        };
        let resistor = |cell: &crate::design::Cell, name: &str| -> Result<(f64, u32)> {
            let res = cell.res(name).ok_or_else(|| anyhow!("{source}: cell {} has no resistor {name}", cell.name))?;
            if um(res.w) != RES_W_UM {
                bail!("{source}: resistor {name} is {} um wide, and the sizer models {RES_W_UM} um segments only", um(res.w));
            }
            Ok((um(res.l), res.segments))
        };

        let (m1, m3, m6) = (mos("M1")?, mos("M3")?, mos("M6")?);
        let (m1c, m2c, mbc) = (mos("M1C")?, mos("M2C")?, mos("MBC")?);
        let (mb, mb2, m5, m7) = (mos("MB")?, mos("MB2")?, mos("M5")?, mos("M7")?);
        if [mb2, m5, m7].iter().any(|m| m.w != mb.w || m.l != mb.l) {
            bail!("{source}: MB, MB2, M5 and M7 must share W and L for their currents to follow from finger counts");
        }
        if mb2.fingers != mb.fingers {
            bail!("{source}: MB2 must have MB's finger count, because IB2 takes IB's reference current");
        }
        if (m1c.w, m1c.l, m1c.fingers) != (m2c.w, m2c.l, m2c.fingers) {
            bail!("{source}: M1C and M2C must be the same device, because the sizer models the pair's cascodes as one");
        }
        if (mbc.w, mbc.l, mbc.fingers) != (mb.w, mb.l, mb.fingers) {
            bail!("{source}: MBC must be MB's size, because the sizer sets the cascodes' gate two of MB's gate-source voltages up");
        }
        let (rz_l_um, _) = resistor(ota, "Rz")?;
        let (rf_l_um, rf_segments) = resistor(feedback, "Rf")?;
        Ok(Sizes {
            tail_a: ib_a * m5.fingers as f64 / mb.fingers as f64,
            second_a: ib_a * m7.fingers as f64 / mb2.fingers as f64,
            pair_l_um: um(m1.l),
            pair_w_um: um(m1.w),
            pair_fingers: m1.fingers,
            mirror_l_um: um(m3.l),
            mirror_w_um: um(m3.w),
            mirror_fingers: m3.fingers,
            second_l_um: um(m6.l),
            second_w_um: um(m6.w),
            second_fingers: m6.fingers,
            cascode_l_um: um(m1c.l),
            cascode_w_um: um(m1c.w),
            cascode_fingers: m1c.fingers,
            bias_l_um: um(mb.l),
            bias_w_um: um(mb.w),
            reference_fingers: mb.fingers,
            cc_side_um: square(ota, "Cc")?,
            cf_side_um: square(feedback, "Cf")?,
            rz_l_um,
            rf_l_um,
            rf_segments,
            pair_total_um: None,
        })
    }
}
