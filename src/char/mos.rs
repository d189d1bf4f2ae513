//! Sweeps of the 5 V MOS devices: operating-point tables from DC sweeps and noise from `.noise` runs.

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use super::table::{grid, num, Table};
use super::{device_name, point_name};
use crate::pdk::DeviceKind;
use crate::spice::pool::in_order;
use crate::spice::{self, Columns, Models, Run};

const BOLTZMANN: f64 = 1.380649e-23;

/// Bias and size grid of one characterisation.
#[derive(Debug, Clone)]
pub struct Plan {
    /// Finger widths simulated, one finger at a time. Tables are divided by the width.
    pub w_um: Vec<f64>,
    pub l_um: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vgs_step: f64,
    pub vgs_max: f64,
    pub noise_vgs: Vec<f64>,
    pub noise_vds: Vec<f64>,
    /// Noise is taken only where the drain current is at least this, in A per um of width.
    pub noise_min_id: f64,
    /// The two frequencies that split thermal from flicker noise, in Hz. They stay low because the
    /// noise of BSIM4's body resistors reaches the drain through the device capacitances and
    /// rises as f^2 above about 100 kHz, which the 1/f^ef split would read as negative flicker noise.
    pub noise_low_hz: f64,
    pub noise_high_hz: f64,
}

impl Plan {
    /// The kit bins the 5 V devices at L = 0.6, 0.8, 1, 2, 4 and 8 um. A gate exactly on an edge
    /// goes to the shorter bin, so the grid keeps off the edges and puts a point 10 nm inside
    /// each side of every one, where the kit's steps show. The widths are the fingers the ota is
    /// drawn with. The pfet's current per um depends on the finger width, 8 % between these two.
    pub fn standard() -> Plan {
        Plan {
            w_um: vec![5.0, 10.0],
            l_um: vec![
                0.5, 0.55, 0.59, 0.61, 0.7, 0.79, 0.81, 0.9, 0.99, 1.01, 1.5, 1.99, 2.01, 3.0, 3.99, 4.01, 6.0, 7.99, 8.01, 14.0, 20.0,
            ],
            vds: vec![0.1, 0.3, 0.6, 1.0, 1.65],
            vsb: vec![0.0, 0.2, 0.4, 0.8],
            vgs_step: 0.01,
            vgs_max: 3.3,
            noise_vgs: (2..=33).map(|k| k as f64 / 10.0).collect(),
            noise_vds: vec![1.0, 1.65],
            noise_min_id: 1e-10,
            noise_low_hz: 10.0,
            noise_high_hz: 1e4,
        }
    }

    /// A plan whose noise grid is not on the DC grid would lose its noise points without a word.
    pub fn check(&self) -> Result<()> {
        for (name, list) in [("widths", &self.w_um), ("lengths", &self.l_um), ("VDS", &self.vds), ("VSB", &self.vsb)] {
            if list.is_empty() {
                bail!("the plan has no {name}");
            }
        }
        if !self.vsb.contains(&0.0) {
            bail!("the plan's VSB list must hold 0, where noise and bin steps are read");
        }
        if let Some(vds) = self.noise_vds.iter().find(|v| !self.vds.contains(v)) {
            bail!("noise VDS {vds} V is not on the plan's VDS list");
        }
        if let Some(vgs) = self.noise_vgs.iter().find(|v| ((**v / self.vgs_step).round() * self.vgs_step - **v).abs() > 1e-9 || **v > self.vgs_max) {
            bail!("noise VGS {vgs} V is not on the plan's VGS sweep");
        }
        if !(self.noise_low_hz > 0.0 && self.noise_low_hz < self.noise_high_hz) {
            bail!("the noise split needs 0 < {} Hz < {} Hz", self.noise_low_hz, self.noise_high_hz);
        }
        Ok(())
    }

    pub fn vgs_points(&self) -> usize {
        (self.vgs_max / self.vgs_step).round() as usize + 1
    }
}

pub fn is_mos(kind: DeviceKind) -> bool {
    matches!(kind, DeviceKind::Nfet5 | DeviceKind::Pfet5)
}

/// +1 for the NMOS, -1 for the PMOS: every bias is applied with this sign and tabulated as a magnitude.
fn polarity(kind: DeviceKind) -> f64 {
    if kind == DeviceKind::Pfet5 { -1.0 } else { 1.0 }
}

#[derive(Debug, Clone)]
pub struct Job {
    pub device: DeviceKind,
    pub corner: &'static str,
    pub temp_c: f64,
    pub w_um: f64,
    pub l_um: f64,
}

impl Job {
    pub fn describe(&self) -> String {
        format!("{} at {}, {} C, W = {} um, L = {} um", device_name(self.device), self.corner, self.temp_c, self.w_um, self.l_um)
    }

    /// Name of the one device inside the kit's subcircuit, as ngspice's `@` vectors reach it.
    fn internal(&self, instance: &str) -> String {
        format!("m.{instance}.m{}", self.device.model())
    }
}

pub fn jobs(devices: &[DeviceKind], corners: &[&'static str], temps: &[f64], plan: &Plan) -> Vec<Job> {
    let mut jobs = Vec::new();
    for &device in devices {
        for &corner in corners {
            for &temp_c in temps {
                for &w_um in &plan.w_um {
                    for &l_um in &plan.l_um {
                        jobs.push(Job { device, corner, temp_c, w_um, l_um });
                    }
                }
            }
        }
    }
    jobs
}

/// One bias point of the DC table, per um of width. Voltages are magnitudes, source referred.
#[derive(Debug, Clone, PartialEq)]
pub struct DcPoint {
    pub vds: f64,
    pub vsb: f64,
    pub vgs: f64,
    pub id: f64,
    /// Impact-ionisation current from drain to body, which the drain carries on top of ID.
    pub isub: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    /// Gate capacitances at the terminals, overlap included.
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub vth: f64,
    pub vdsat: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NoisePoint {
    pub bias: Bias,
    pub id: f64,
    pub gm: f64,
    pub vdsat: f64,
    /// Drain current noise, A^2/Hz per um: the white part, and the flicker part at 1 Hz, which
    /// falls as 1/f^exponent.
    pub thermal: f64,
    pub flicker_1hz: f64,
    pub exponent: f64,
    /// Excess noise factor, thermal / (4 k T gm).
    pub gamma: f64,
}

/// The kit's model bin that one gate length lands in.
#[derive(Debug, Clone, PartialEq)]
pub struct Bin {
    pub model: String,
    pub l_min_um: f64,
    pub l_max_um: f64,
    pub w_min_um: f64,
    pub w_max_um: f64,
    /// Diffusion resistance of the finger, which depends on its width alone.
    pub series: Series,
}

#[derive(Debug, Clone)]
pub struct Characterised {
    pub dc: Vec<DcPoint>,
    pub noise: Vec<NoisePoint>,
    pub bin: Bin,
}

pub fn characterise(models: &Models, folder: &Path, job: &Job, plan: &Plan) -> Result<Characterised> {
    let (dc, bin) = sweep(models, folder, job, plan)?;
    let biases = noise_biases(&dc, plan);
    let noise = noise(models, folder, job, plan, &biases)?;
    Ok(Characterised { dc, noise, bin })
}

/// Model lines for the decks of one job. They include the kit's subcircuit of the device with
/// only the bins that the job's finger can fall in, written beside the decks as `models.spice`.
/// The include names it by its absolute path, because ngspice runs inside the folder and would
/// look for a relative run folder (`build/run`) inside itself.
pub fn job_header(models: &Models, folder: &Path, job: &Job) -> Result<String> {
    let path = std::path::absolute(folder.join("models.spice"))?;
    let cut = models.fet_cut(job.device.model(), job.w_um, job.l_um)?;
    std::fs::write(&path, cut).with_context(|| format!("cannot write {}", path.display()))?;
    models.header_with_fet(job.corner, job.temp_c, &path)
}

/// Every (VDS, VSB) pair is an instance of its own, so one DC sweep of the gate gives the whole grid.
pub fn sweep_deck(header: &str, job: &Job, plan: &Plan) -> String {
    let sign = polarity(job.device);
    let mut deck = format!("* hoy char: {}\n", job.describe());
    deck.push_str(header);
    deck.push_str("Vg g 0 0\n");
    let mut vectors = Vec::new();
    let mut instance = 0;
    for &vds in &plan.vds {
        for &vsb in &plan.vsb {
            instance += 1;
            deck.push_str(&format!("Vd{instance} d{instance} 0 {}\n", sign * vds));
            deck.push_str(&format!("Vb{instance} b{instance} 0 {}\n", -sign * vsb));
            deck.push_str(&format!(
                "x{instance} d{instance} g 0 b{instance} {} w={} l={} nf=1\n",
                job.device.model(),
                job.w_um,
                job.l_um
            ));
            for param in SWEPT {
                vectors.push(format!("@{}[{param}]", job.internal(&format!("x{instance}"))));
            }
        }
    }
    let vectors = vectors.join(" ");
    deck.push_str(".control\n");
    deck.push_str(&format!("save {vectors}\n"));
    deck.push_str(&format!("dc vg 0 {} {}\n", sign * plan.vgs_max, sign * plan.vgs_step));
    deck.push_str("set wr_singlescale\nset wr_vecnames\n");
    deck.push_str(&format!("wrdata dc.txt {vectors}\n"));
    deck.push_str(&format!("showmod {} : lmin lmax wmin wmax\n", job.internal("x1")));
    deck.push_str(".endc\n.end\n");
    deck
}

/// BSIM4's operating-point values saved along the sweep. `vgs` and `vds` are the internal ones,
/// behind the diffusion resistance.
const SWEPT: [&str; 15] = ["id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat", "isub", "vgs", "vds"];

pub fn sweep(models: &Models, folder: &Path, job: &Job, plan: &Plan) -> Result<(Vec<DcPoint>, Bin)> {
    let data = folder.join("dc.txt");
    if data.exists() {
        std::fs::remove_file(&data)?;
    }
    let header = job_header(models, folder, job)?;
    let run = spice::run(folder, "dc", &sweep_deck(&header, job, plan))?;
    let columns = Columns::read(&data).map_err(|e| run.fail(format!("{e:#}")))?;
    if columns.rows.len() != plan.vgs_points() {
        return Err(run.fail(format!("{} sweep points where {} were asked for", columns.rows.len(), plan.vgs_points())));
    }
    let (points, series) = read_sweep(&columns, job, plan).map_err(|e| run.fail(format!("{e:#}")))?;
    let bin = read_bin(&run, series)?;
    Ok((points, bin))
}

fn read_sweep(columns: &Columns, job: &Job, plan: &Plan) -> Result<(Vec<DcPoint>, Series)> {
    let sweep = columns.index("v-sweep")?;
    let mut instances = Vec::new();
    for &vds in &plan.vds {
        for &vsb in &plan.vsb {
            let internal = job.internal(&format!("x{}", instances.len() + 1));
            let index: Vec<usize> = SWEPT
                .iter()
                .map(|param| columns.index(&format!("@{internal}[{param}]")))
                .collect::<Result<_>>()?;
            instances.push((vds, vsb, index));
        }
    }

    // The diffusion resistance is read where the current, and so its drop, is largest.
    let mut strongest: Option<(f64, f64, &[f64], &[usize])> = None;
    for (vds, _, index) in &instances {
        for row in &columns.rows {
            if strongest.is_none_or(|(_, _, best, best_index)| row[index[0]] > best[best_index[0]]) {
                strongest = Some((row[sweep].abs(), *vds, row, index));
            }
        }
    }
    let (vgs, vds, row, index) = strongest.ok_or_else(|| anyhow!("no sweep points"))?;
    let series = Series::from_drops(vgs - row[index[13]], vds - row[index[14]], row[index[0]])?;

    let mut points = Vec::with_capacity(instances.len() * columns.rows.len());
    for (vds, vsb, index) in &instances {
        for row in &columns.rows {
            let value = |k: usize| row[index[k]];
            let conductances = series.terminal(value(1), value(2), value(3));
            let (gm, gds, gmb) = conductances;
            let internal = (value(4) + value(7) + value(8) + value(9), -value(5) + value(7), -value(6) + value(8));
            let (cgg, cgs, cgd) = series.terminal_caps(internal, conductances);
            points.push(DcPoint {
                vds: *vds,
                vsb: *vsb,
                vgs: (row[sweep].abs() * 1e4).round() / 1e4,
                id: value(0) / job.w_um,
                isub: value(12) / job.w_um,
                gm: gm / job.w_um,
                gds: gds / job.w_um,
                gmb: gmb / job.w_um,
                cgg: cgg / job.w_um,
                cgs: cgs / job.w_um,
                cgd: cgd / job.w_um,
                vth: value(10),
                vdsat: value(11),
            });
        }
    }
    Ok((points, series))
}

/// The kit's source and drain diffusion resistance (its sheet resistance times NRS and NRD),
/// which sits outside BSIM4's internal nodes. BSIM4 reports gm, gds and gmb at the internal
/// nodes, and at full drive they stand 1.4 % (nfet) and 3.3 % (pfet) above the terminal values.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Series {
    pub rs_ohm: f64,
    pub rd_ohm: f64,
}

impl Series {
    /// From the drops across the source resistor (VGS less its internal value) and across both
    /// (VDS less its internal value) at one current.
    pub fn from_drops(source_drop: f64, both_drop: f64, id: f64) -> Result<Series> {
        if id.is_nan() || id <= 0.0 || !source_drop.is_finite() || !both_drop.is_finite() {
            bail!("cannot read the diffusion resistance from a drop of {source_drop:e} V and {both_drop:e} V at {id:e} A");
        }
        let series = Series { rs_ohm: source_drop / id, rd_ohm: (both_drop - source_drop) / id };
        if series.rs_ohm < 0.0 || series.rd_ohm < 0.0 {
            bail!("diffusion resistance came out negative: Rs {:e} Ohm, Rd {:e} Ohm", series.rs_ohm, series.rd_ohm);
        }
        Ok(series)
    }

    /// gm, gds and gmb at the terminals. With the source resistance in the loop every one of them
    /// is divided by 1 + (gm + gmb) Rs + gds (Rs + Rd).
    pub fn terminal(&self, gm: f64, gds: f64, gmb: f64) -> (f64, f64, f64) {
        let degeneration = 1.0 + (gm + gmb) * self.rs_ohm + gds * (self.rs_ohm + self.rd_ohm);
        (gm / degeneration, gds / degeneration, gmb / degeneration)
    }

    /// Cgg, Cgs and Cgd at the terminals at low frequency, from the internal ones and the
    /// terminal conductances. A signal on one terminal moves the internal source and drain by the
    /// drop its current makes on Rs and Rd, which the gate charge follows.
    pub fn terminal_caps(&self, (cgg, cgs, cgd): (f64, f64, f64), (gm, gds, gmb): (f64, f64, f64)) -> (f64, f64, f64) {
        let (rs, rd) = (self.rs_ohm, self.rd_ohm);
        let from_source = gm + gmb + gds;
        (
            cgg - cgs * gm * rs + cgd * gm * rd,
            cgs * (1.0 - from_source * rs) + cgd * from_source * rd,
            cgd * (1.0 - gds * rd) + cgs * gds * rs,
        )
    }
}

fn read_bin(run: &Run, series: Series) -> Result<Bin> {
    let models = run.showmod();
    let (name, params) = models.first().ok_or_else(|| run.fail("no showmod output"))?;
    let get = |key: &str| params.get(key).copied().ok_or_else(|| run.fail(format!("showmod gave no {key}")));
    Ok(Bin {
        model: name.rsplit(':').next().unwrap_or(name).to_string(),
        l_min_um: get("lmin")? * 1e6,
        l_max_um: get("lmax")? * 1e6,
        w_min_um: get("wmin")? * 1e6,
        w_max_um: get("wmax")? * 1e6,
        series,
    })
}

/// Bias points of the noise grid where the device is in saturation (VDS at least VDSAT + 0.1 V)
/// and carries enough current for the thermal part to stand above the flicker part's rounding.
pub fn noise_biases(dc: &[DcPoint], plan: &Plan) -> Vec<Bias> {
    let mut biases = Vec::new();
    for &vds in &plan.noise_vds {
        for &vgs in &plan.noise_vgs {
            let found = dc.iter().find(|p| p.vsb == 0.0 && p.vds == vds && (p.vgs - vgs).abs() < 1e-6);
            if let Some(point) = found {
                if in_saturation(point) && point.id >= plan.noise_min_id {
                    biases.push(Bias { vgs, vds, vsb: 0.0 });
                }
            }
        }
    }
    biases
}

/// Biases sit on a millivolt grid, so a nanovolt of slack keeps rounding from deciding the edge.
pub fn in_saturation(point: &DcPoint) -> bool {
    point.vds + 1e-9 >= point.vdsat + 0.1
}

const NOISE_OP: [&str; 5] = ["id", "gm", "gds", "gmbs", "vdsat"];

pub fn noise_deck(header: &str, job: &Job, plan: &Plan, biases: &[Bias]) -> String {
    let sign = polarity(job.device);
    let internal = job.internal("x1");
    let mut deck = format!("* hoy char: noise of {}\n", job.describe());
    deck.push_str(header);
    deck.push_str("Vg g 0 dc 0 ac 1\nVd d 0 0\nVb b 0 0\n");

    // The 1 Ohm transresistance turns the drain current noise into the output voltage noise.
    deck.push_str("Vsense d dm 0\nHsense out 0 Vsense 1\n");
    deck.push_str(&format!("x1 dm g 0 b {} w={} l={} nf=1\n", job.device.model(), job.w_um, job.l_um));
    deck.push_str(".control\nset numdgt=16\n");

    // full drive, for the diffusion resistance
    let vds_max = plan.vds.iter().copied().fold(0.0, f64::max);
    deck.push_str(&format!("alter vg dc={}\nalter vd dc={}\nop\n", sign * plan.vgs_max, sign * vds_max));
    for param in ["id", "vgs", "vds"] {
        deck.push_str(&format!("let drive_{param} = @{internal}[{param}]\n"));
    }
    deck.push_str("print drive_id drive_vgs drive_vds\ndestroy all\n");

    for (k, bias) in biases.iter().enumerate() {
        deck.push_str(&format!(
            "alter vg dc={}\nalter vd dc={}\nalter vb dc={}\n",
            sign * bias.vgs,
            sign * bias.vds,
            -sign * bias.vsb
        ));
        deck.push_str(&format!("noise v(out) vg dec 1 {} {}\n", plan.noise_low_hz, plan.noise_high_hz));

        // The spectrum is the plot before the integrated noise.
        deck.push_str("setplot previous\n");
        deck.push_str(&format!("let n{k}_low = onoise_spectrum[0]\n"));
        deck.push_str(&format!("let n{k}_high = onoise_spectrum[length(onoise_spectrum) - 1]\n"));
        for param in NOISE_OP {
            deck.push_str(&format!("let n{k}_{param} = @{internal}[{param}]\n"));
        }
        let names: Vec<String> = ["low", "high"].iter().chain(NOISE_OP.iter()).map(|name| format!("n{k}_{name}")).collect();
        deck.push_str(&format!("print {}\n", names.join(" ")));
        deck.push_str("destroy all\n");
    }
    deck.push_str(&format!("showmod {internal} : ef\n"));
    deck.push_str(".endc\n.end\n");
    deck
}

/// Runs the noise deck at the given biases. Every bias must give a finite, positive thermal and
/// flicker density; the kit gives negative thermal noise for a fully-on nfet_g5v0d10v5.
pub fn noise(models: &Models, folder: &Path, job: &Job, plan: &Plan, biases: &[Bias]) -> Result<Vec<NoisePoint>> {
    if biases.is_empty() {
        return Ok(Vec::new());
    }
    let header = job_header(models, folder, job)?;
    let run = spice::run(folder, "noise", &noise_deck(&header, job, plan, biases))?;
    let raw = run.raw_values();
    let exponent = run
        .showmod()
        .first()
        .and_then(|(_, params)| params.get("ef").copied())
        .ok_or_else(|| run.fail("showmod gave no flicker exponent ef"))?;
    let kelvin = job.temp_c + 273.15;
    let ratio = (plan.noise_high_hz / plan.noise_low_hz).powf(exponent);
    let drive = |name: &str| -> Result<f64> {
        let text = raw.get(name).ok_or_else(|| run.fail(format!("ngspice printed no {name}")))?;
        spice::parse_number(text).map_err(|e| run.fail(format!("{name}: {e}")))
    };
    let vds_max = plan.vds.iter().copied().fold(0.0, f64::max);
    let series = Series::from_drops(plan.vgs_max - drive("drive_vgs")?, vds_max - drive("drive_vds")?, drive("drive_id")?)
        .map_err(|e| run.fail(e))?;

    let mut points = Vec::with_capacity(biases.len());
    for (k, bias) in biases.iter().enumerate() {
        let at = || format!("VGS = {} V, VDS = {} V, VSB = {} V", grid(bias.vgs), grid(bias.vds), grid(bias.vsb));
        let value = |name: &str| -> Result<f64> {
            let key = format!("n{k}_{name}");
            let text = raw.get(&key).ok_or_else(|| run.fail(format!("{}: ngspice printed no {key}", at())))?;
            spice::parse_number(text).map_err(|e| run.fail(format!("{}: {key}: {e}", at())))
        };
        let low = value("low")?.powi(2);
        let high = value("high")?.powi(2);
        let thermal = (high * ratio - low) / (ratio - 1.0);
        let flicker_low = low - thermal;
        if !(thermal > 0.0 && thermal.is_finite()) {
            return Err(run.fail(format!("{}: thermal noise density {thermal:e} A^2/Hz is not positive", at())));
        }
        if !(flicker_low >= 0.0 && flicker_low.is_finite()) {
            return Err(run.fail(format!("{}: flicker noise density {flicker_low:e} A^2/Hz is negative", at())));
        }
        let (gm, _, _) = series.terminal(value("gm")?, value("gds")?, value("gmbs")?);
        points.push(NoisePoint {
            bias: *bias,
            id: value("id")? / job.w_um,
            gm: gm / job.w_um,
            vdsat: value("vdsat")?,
            thermal: thermal / job.w_um,
            flicker_1hz: flicker_low * plan.noise_low_hz.powf(exponent) / job.w_um,
            exponent,
            gamma: thermal / (4.0 * BOLTZMANN * kelvin * gm),
        });
    }
    Ok(points)
}

const DC_HEADER: [&str; 17] = [
    "corner", "temp_c", "l_um", "w_um", "vds_v", "vsb_v", "vgs_v", "id_a_um", "gm_s_um", "gds_s_um", "gmb_s_um", "cgg_f_um",
    "cgs_f_um", "cgd_f_um", "vth_v", "vdsat_v", "isub_a_um",
];

const NOISE_HEADER: [&str; 14] = [
    "corner",
    "temp_c",
    "l_um",
    "w_um",
    "vds_v",
    "vsb_v",
    "vgs_v",
    "id_a_um",
    "gm_s_um",
    "vdsat_v",
    "thermal_a2_hz_um",
    "flicker_1hz_a2_hz_um",
    "flicker_exponent",
    "gamma",
];

/// Writes the tables of one device: one DC and one noise table for each corner and temperature,
/// the bin of every gate length, and the steps at the bin edges. The large tables are written on
/// `workers` threads, one corner and temperature at a time each.
pub fn write_tables(
    folder: &Path,
    device: DeviceKind,
    jobs: &[Job],
    results: &[Characterised],
    plan: &Plan,
    workers: usize,
) -> Result<Vec<PathBuf>> {
    let mut points: Vec<(&'static str, f64)> = Vec::new();
    for job in jobs.iter().filter(|j| j.device == device) {
        if !points.contains(&(job.corner, job.temp_c)) {
            points.push((job.corner, job.temp_c));
        }
    }
    let at_point = |corner: &str, temp_c: f64| -> Vec<(&Job, &Characterised)> {
        jobs.iter().zip(results).filter(|(j, _)| j.device == device && j.corner == corner && j.temp_c == temp_c).collect()
    };

    let mut written: Vec<PathBuf> =
        in_order(&points, workers, |_, &(corner, temp_c)| write_point(folder, corner, temp_c, &at_point(corner, temp_c)))?
            .into_iter()
            .flatten()
            .collect();

    let mut steps = Table::create(&folder.join("bin_steps.csv"), &STEP_HEADER)?;
    for (&(corner, temp_c), &w_um) in points.iter().flat_map(|p| plan.w_um.iter().map(move |w| (p, w))) {
        let by_length: Vec<(f64, &Characterised)> =
            at_point(corner, temp_c).iter().filter(|(j, _)| j.w_um == w_um).map(|(j, r)| (j.l_um, *r)).collect();
        for step in bin_steps(&by_length, plan)? {
            let mut row = vec![corner.to_string(), grid(temp_c), grid(w_um), grid(step.l_below), grid(step.l_above)];
            row.extend([step.bin_below.clone(), step.bin_above.clone()]);
            row.extend([step.vth_step_mv, step.id_step_pct, step.length_step_pct].map(|v| format!("{v:.3}")));
            steps.row(&row)?;
        }
    }
    written.push(steps.finish()?);

    let mut bins = Table::create(
        &folder.join("bins.csv"),
        &["l_um", "w_um", "bin", "l_min_um", "l_max_um", "w_min_um", "w_max_um", "rs_ohm", "rd_ohm"],
    )?;
    if let Some(&(corner, temp_c)) = points.first() {
        for (job, result) in at_point(corner, temp_c) {
            let b = &result.bin;
            let mut row = vec![grid(job.l_um), grid(job.w_um), b.model.clone()];
            row.extend([b.l_min_um, b.l_max_um, b.w_min_um, b.w_max_um].map(grid));
            row.extend([b.series.rs_ohm, b.series.rd_ohm].map(|r| format!("{r:.3}")));
            bins.row(&row)?;
        }
    }
    written.push(bins.finish()?);
    Ok(written)
}

fn write_point(folder: &Path, corner: &str, temp_c: f64, at_point: &[(&Job, &Characterised)]) -> Result<Vec<PathBuf>> {
    let name = point_name(corner, temp_c);
    let mut dc = Table::create(&folder.join(format!("{name}.csv")), &DC_HEADER)?;
    let mut noise = Table::create(&folder.join(format!("{name}_noise.csv")), &NOISE_HEADER)?;
    for (job, result) in at_point {
        let lead = [corner.to_string(), grid(temp_c), grid(job.l_um), grid(job.w_um)];
        for p in &result.dc {
            let mut row = lead.to_vec();
            row.extend([grid(p.vds), grid(p.vsb), grid(p.vgs)]);
            row.extend([p.id, p.gm, p.gds, p.gmb, p.cgg, p.cgs, p.cgd, p.vth, p.vdsat, p.isub].map(num));
            dc.row(&row)?;
        }
        for p in &result.noise {
            let mut row = lead.to_vec();
            row.extend([grid(p.bias.vds), grid(p.bias.vsb), grid(p.bias.vgs)]);
            row.extend([p.id, p.gm, p.vdsat, p.thermal, p.flicker_1hz, p.exponent, p.gamma].map(num));
            noise.row(&row)?;
        }
    }
    Ok(vec![dc.finish()?, noise.finish()?])
}

const STEP_HEADER: [&str; 10] = [
    "corner",
    "temp_c",
    "w_um",
    "l_below_um",
    "l_above_um",
    "bin_below",
    "bin_above",
    "vth_step_mv",
    "id_step_pct",
    "length_step_pct",
];

/// Where the steps at the bin edges are read: strong inversion in saturation, no body bias.
pub const STEP_VGS: f64 = 1.5;

#[derive(Debug, Clone, PartialEq)]
pub struct BinStep {
    pub l_below: f64,
    pub l_above: f64,
    pub bin_below: String,
    pub bin_above: String,
    pub vth_step_mv: f64,
    pub id_step_pct: f64,
    /// What the drain current would change by from 1/L alone, for comparison.
    pub length_step_pct: f64,
}

/// The change across every pair of neighbouring gate lengths that sit in different bins, at
/// VGS = 1.5 V, the largest VDS of the grid and VSB = 0. Nothing is smoothed.
pub fn bin_steps(by_length: &[(f64, &Characterised)], plan: &Plan) -> Result<Vec<BinStep>> {
    let vds = plan.vds.iter().copied().fold(f64::NAN, f64::max);
    let pick = |l_um: f64, result: &Characterised| -> Result<DcPoint> {
        result
            .dc
            .iter()
            .find(|p| p.vds == vds && p.vsb == 0.0 && (p.vgs - STEP_VGS).abs() < 1e-6)
            .cloned()
            .ok_or_else(|| anyhow!("L = {l_um} um: no point at VGS = {STEP_VGS} V, VDS = {vds} V, VSB = 0"))
    };
    let mut sorted: Vec<(f64, &Characterised)> = by_length.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut steps = Vec::new();
    for pair in sorted.windows(2) {
        let ((l_below, below), (l_above, above)) = (pair[0], pair[1]);
        if below.bin.model == above.bin.model {
            continue;
        }
        let (p, q) = (pick(l_below, below)?, pick(l_above, above)?);
        if p.id <= 0.0 {
            bail!("L = {l_below} um: drain current {} A/um at VGS = {STEP_VGS} V is not positive", p.id);
        }
        steps.push(BinStep {
            l_below,
            l_above,
            bin_below: below.bin.model.clone(),
            bin_above: above.bin.model.clone(),
            vth_step_mv: (q.vth - p.vth) * 1e3,
            id_step_pct: (q.id / p.id - 1.0) * 100.0,
            length_step_pct: (l_below / l_above - 1.0) * 100.0,
        });
    }
    Ok(steps)
}
