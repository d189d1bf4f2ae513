use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use hoyampsizer::char::mos::{self, Bias, Job, Plan};
use hoyampsizer::char::{self, passive, Request};
use hoyampsizer::pdk::DeviceKind;
use hoyampsizer::spice::{self, Models};

const BOLTZMANN: f64 = 1.380649e-23;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A"))
}

fn models() -> Models {
    Models::from_env().unwrap()
}

/// Model lines written out here rather than taken from `Models`, so that a wrong corner file in
/// the tool would not be copied into the reference.
fn reference_header(temp_c: f64) -> String {
    let combined = pdk_root().join("sky130A/libs.tech/combined");
    let mut text = String::from("* reference deck\n.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n");
    for file in [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
    ] {
        text.push_str(&format!(".include \"{}\"\n", combined.join(file).display()));
    }
    text.push_str(&format!(".temp {temp_c}\n"));
    text
}

fn run_reference(name: &str, deck: &str) -> BTreeMap<String, f64> {
    let folder = tempfile::tempdir().unwrap();
    let run = spice::run(folder.path(), name, deck).unwrap();
    run.values().unwrap()
}

fn job(device: DeviceKind, l_um: f64) -> Job {
    Job { device, corner: "tt", temp_c: 27.0, w_um: 10.0, l_um }
}

fn close(what: &str, ours: f64, reference: f64, tolerance: f64) {
    let error = (ours / reference - 1.0).abs();
    assert!(error <= tolerance, "{what}: table {ours:e}, reference {reference:e}, off by {:.3} %", error * 100.0);
}

/// One point of the DC table, with a body bias, against a separate operating point of the same
/// device. gm, gds and gmb come from central differences of the drain current, and the gate
/// capacitances from the gate current of AC runs (so they include the overlap capacitance).
fn table_point_against_operating_point(device: DeviceKind, sign: f64, (vgs, vds, vsb): (f64, f64, f64), l_um: f64) {
    let mut plan = Plan::standard();
    plan.vds = vec![0.6, vds];
    plan.vsb = if vsb == 0.0 { vec![0.0] } else { vec![0.0, vsb] };
    let folder = tempfile::tempdir().unwrap();
    let (points, _) = mos::sweep(&models(), folder.path(), &job(device, l_um), &plan).unwrap();
    let point = points.iter().find(|p| p.vds == vds && p.vsb == vsb && (p.vgs - vgs).abs() < 1e-9).unwrap();

    let model = device.model();
    let (g, d, b) = (sign * vgs, sign * vds, -sign * vsb);
    // Each step moves its terminal away from the source, so every difference is positive.
    let step = 0.5e-3 * sign;
    let omega = 2.0 * std::f64::consts::PI * 1e6;
    let mut deck = reference_header(27.0);
    deck.push_str(&format!(
        "Vg g 0 {g}\nVd d 0 {d}\nVb b 0 {b}\nVs s 0 0\nVb1 b1 0 {b}\nX1 d g s b1 {model} w=10 l={l_um}\n\
         Vga ga 0 dc {g} ac 1\nVda da 0 {d}\nX2 da ga 0 b {model} w=10 l={l_um}\n\
         Vgd gd 0 {g}\nVdd dd 0 dc {d} ac 1\nX3 dd gd 0 b {model} w=10 l={l_um}\n\
         Vgs gs 0 {g}\nVds ds 0 {d}\nVss ss 0 dc 0 ac 1\nX4 ds gs ss b {model} w=10 l={l_um}\n"
    ));
    // The source carries the channel current alone. The drain adds the impact-ionisation current,
    // which leaves through the body. Each analysis starts a plot of its own, so every value is
    // printed where it was made.
    deck.push_str(".control\nset numdgt=15\nop\nlet id = abs(i(vs))\nlet isub = abs(i(vb1))\nprint id isub\n");
    deck.push_str(&format!("let vth = abs(@m.x1.m{model}[vth])\nlet vdsat = abs(@m.x1.m{model}[vdsat])\nprint vth vdsat\n"));
    for (source, value, name) in [("vg", g, "g"), ("vd", d, "d"), ("vb1", b, "b")] {
        deck.push_str(&format!(
            "alter {source} dc={}\nop\nlet {name}_up = abs(i(vs))\nprint {name}_up\n\
             alter {source} dc={}\nop\nlet {name}_down = abs(i(vs))\nprint {name}_down\nalter {source} dc={value}\n",
            value + step,
            value - step
        ));
    }
    deck.push_str(&format!(
        "ac lin 1 1e6 1e6\nlet cgg = abs(imag(i(vga))) / {omega}\nlet cgd = abs(imag(i(vgd))) / {omega}\nlet cgs = abs(imag(i(vgs))) / {omega}\n"
    ));
    deck.push_str("print cgg cgd cgs\n.endc\n.end\n");
    let values = run_reference("op_point", &deck);
    let derivative = |name: &str| (values[&format!("{name}_up")] - values[&format!("{name}_down")]) / (2.0 * step.abs());

    let width = 10.0;
    close("id", point.id * width, values["id"], 1e-4);
    // The body also carries the junctions' leakage, a few pA here.
    let isub_error = (point.isub * width - values["isub"]).abs();
    assert!(isub_error <= 1e-2 * values["isub"] + 1e-11, "isub: table {:e}, body current {:e}", point.isub * width, values["isub"]);
    close("gm", point.gm * width, derivative("g"), 2e-4);
    close("gds", point.gds * width, derivative("d"), 5e-4);
    close("gmb", point.gmb * width, derivative("b"), 2e-4);
    close("cgg", point.cgg * width, values["cgg"], 1e-3);
    close("cgd", point.cgd * width, values["cgd"], 1e-3);
    close("cgs", point.cgs * width, values["cgs"], 1e-3);
    close("vth", point.vth, values["vth"], 1e-6);
    close("vdsat", point.vdsat, values["vdsat"], 1e-6);
}

#[test]
fn nfet_table_point_with_body_bias_matches_an_operating_point() {
    table_point_against_operating_point(DeviceKind::Nfet5, 1.0, (1.2, 1.0, 0.4), 2.01);
}

#[test]
fn pfet_table_point_with_body_bias_matches_an_operating_point() {
    table_point_against_operating_point(DeviceKind::Pfet5, -1.0, (1.2, 1.0, 0.4), 2.01);
}

/// At full drive on the shortest gate the diffusion resistance takes 3 % off the pfet's gm.
#[test]
fn pfet_table_point_at_full_drive_is_taken_at_the_terminals() {
    table_point_against_operating_point(DeviceKind::Pfet5, -1.0, (3.3, 1.65, 0.0), 0.5);
}

#[test]
fn fully_on_nfet_noise_fails_naming_deck_and_bias() {
    let folder = tempfile::tempdir().unwrap();
    let bias = Bias { vgs: 3.3, vds: 0.1, vsb: 0.0 };
    let error = mos::noise(&models(), folder.path(), &job(DeviceKind::Nfet5, 1.01), &Plan::standard(), &[bias]).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("VGS = 3.3 V, VDS = 0.1 V, VSB = 0 V: thermal noise density"), "{text}");
    assert!(text.contains("noise.sp") && text.contains("noise.log"), "{text}");
}

#[test]
fn noise_grid_keeps_out_of_the_linear_region() {
    let plan = Plan::standard();
    let point = |vgs: f64, vds: f64, vdsat: f64, id: f64| mos::DcPoint {
        vds,
        vsb: 0.0,
        vgs,
        id,
        isub: 0.0,
        gm: 1e-6,
        gds: 1e-8,
        gmb: 1e-7,
        cgg: 1e-15,
        cgs: 1e-15,
        cgd: 1e-16,
        vth: 0.8,
        vdsat,
    };
    let inside = point(1.0, 1.65, 1.55, 1e-6);
    let just_past = point(1.1, 1.65, 1.5501, 1e-6);
    let fully_on = point(3.3, 1.0, 1.2, 1e-4);
    let too_little_current = point(0.2, 1.65, 0.05, plan.noise_min_id * 0.99);
    let enough_current = point(0.3, 1.65, 0.05, plan.noise_min_id);
    let biases = mos::noise_biases(&[inside, just_past, fully_on, too_little_current, enough_current], &plan);
    let vgs: Vec<f64> = biases.iter().map(|b| b.vgs).collect();
    assert_eq!(vgs, vec![0.3, 1.0]);
}

/// The split of one noise point against ngspice's own account of the device's noise sources at
/// the same bias: the channel's thermal term and the flicker term, each read at 1 kHz. The gamma
/// column, with 4 k T worked out here, must give the channel term back.
fn noise_split_against_the_kits_noise_sources(device: DeviceKind, sign: f64) {
    let (vgs, vds, l_um) = (1.0, 1.65, 1.01);
    let plan = Plan::standard();
    let folder = tempfile::tempdir().unwrap();
    let bias = Bias { vgs, vds, vsb: 0.0 };
    let points = mos::noise(&models(), folder.path(), &job(device, l_um), &plan, &[bias]).unwrap();
    let point = &points[0];

    let model = device.model();
    let mut deck = reference_header(27.0);
    deck.push_str(&format!(
        "Vg g 0 dc {} ac 1\nVd d 0 {}\nVsense d dm 0\nHsense out 0 Vsense 1\nX1 dm g 0 0 {model} w=10 l={l_um}\n",
        sign * vgs,
        sign * vds
    ));
    deck.push_str(".control\nset numdgt=15\nnoise v(out) vg dec 1 10 1e3 1\nsetplot previous\n");
    deck.push_str(&format!("let channel = onoise.m.x1.m{model}.id[2]\nlet flicker = onoise.m.x1.m{model}.1overf[2]\n"));
    deck.push_str("print channel flicker\n.endc\n.end\n");
    let values = run_reference("noise_sources", &deck);

    let width = 10.0;
    let channel = values["channel"].powi(2);
    let four_k_t_gamma_gm = 4.0 * BOLTZMANN * 300.15 * point.gamma * point.gm * width;
    close("thermal density", point.thermal * width, channel, 1e-2);
    close("4kT gamma gm", four_k_t_gamma_gm, channel, 1e-2);
    close("flicker at 1 kHz", point.flicker_1hz * width / 1e3f64.powf(point.exponent), values["flicker"].powi(2), 1e-2);
}

#[test]
fn nfet_noise_split_matches_the_kits_noise_sources() {
    noise_split_against_the_kits_noise_sources(DeviceKind::Nfet5, 1.0);
}

#[test]
fn pfet_noise_split_matches_the_kits_noise_sources() {
    noise_split_against_the_kits_noise_sources(DeviceKind::Pfet5, -1.0);
}

/// In weak inversion the channel noise is shot noise, 2 q ID, which is 4 k T (n / 2) gm with
/// n = 1 + gmb / gm. A factor of 2 anywhere in the split or the normalisation shows here.
#[test]
fn weak_inversion_nfet_noise_is_near_shot_noise() {
    let mut plan = Plan::standard();
    plan.vds = vec![1.65];
    plan.vsb = vec![0.0];
    let folder = tempfile::tempdir().unwrap();
    let job = job(DeviceKind::Nfet5, 1.01);
    let (dc, _) = mos::sweep(&models(), folder.path(), &job, &plan).unwrap();
    let dc_point = dc.iter().find(|p| (p.vgs - 0.6).abs() < 1e-9).unwrap();
    let noise = mos::noise(&models(), folder.path(), &job, &plan, &[Bias { vgs: 0.6, vds: 1.65, vsb: 0.0 }]).unwrap();
    let slope = 1.0 + dc_point.gmb / dc_point.gm;
    assert!(dc_point.gm / dc_point.id > 15.0, "VGS = 0.6 V is not in weak inversion (gm/ID {})", dc_point.gm / dc_point.id);
    close("gamma against n/2", noise[0].gamma, slope / 2.0, 0.25);
}

fn small_request(out: &Path, run_root: &Path, jobs: usize) -> Request {
    let mut plan = Plan::standard();
    plan.l_um = vec![0.99, 1.01, 2.01];
    plan.w_um = vec![5.0, 10.0];
    plan.vds = vec![0.3, 1.65];
    plan.vsb = vec![0.0, 0.4];
    plan.noise_vgs = vec![0.6, 1.0, 1.5, 3.3];
    plan.noise_vds = vec![0.3, 1.65];
    Request {
        devices: vec![DeviceKind::Nfet5, DeviceKind::ResHighPo],
        corners: vec!["tt", "ss"],
        temps: vec![125.0],
        out: out.to_path_buf(),
        run_root: run_root.to_path_buf(),
        jobs,
        plan,
    }
}

fn read_tree(root: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut folders = vec![root.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else {
                files.insert(path.strip_prefix(root).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
            }
        }
    }
    files
}

#[test]
fn one_worker_and_three_write_identical_tables_that_pandas_reads() {
    let scratch = tempfile::tempdir().unwrap();
    let (one, three) = (scratch.path().join("one"), scratch.path().join("three"));
    char::run(&small_request(&one, &scratch.path().join("run1"), 1), &models(), false).unwrap();
    char::run(&small_request(&three, &scratch.path().join("run3"), 3), &models(), false).unwrap();
    assert!(scratch.path().join("run3/char-3").is_dir());
    let (a, b) = (read_tree(&one), read_tree(&three));
    let names: Vec<String> = a.keys().map(|p| p.display().to_string()).collect();
    assert_eq!(
        names,
        [
            "nfet_g5v0d10v5/bin_steps.csv",
            "nfet_g5v0d10v5/bins.csv",
            "nfet_g5v0d10v5/ss_125c.csv",
            "nfet_g5v0d10v5/ss_125c_noise.csv",
            "nfet_g5v0d10v5/tt_125c.csv",
            "nfet_g5v0d10v5/tt_125c_noise.csv",
            "res_high_po.csv",
        ]
    );
    assert!(a == b, "tables differ between one and three workers");

    // two edges for each of two widths at two corners
    let steps = String::from_utf8(a[Path::new("nfet_g5v0d10v5/bin_steps.csv")].clone()).unwrap();
    assert_eq!(steps.lines().count(), 1 + 2 * 2 * 2, "{steps}");
    assert!(steps.contains("tt,125,10,0.99,1.01,nhv_model.19,nhv_model.18"), "{steps}");
    assert!(steps.contains("tt,125,5,0.99,1.01,nhv_model.33,nhv_model.32"), "{steps}");
    let noise = String::from_utf8(a[Path::new("nfet_g5v0d10v5/tt_125c_noise.csv")].clone()).unwrap();
    assert!(!noise.lines().any(|l| l.contains(",0.3,0,3.3,")), "a linear-region point reached the noise table");

    let script = "import pandas, sys\n\
                  for name in sys.argv[1:]:\n\
                  \x20   table = pandas.read_csv(name)\n\
                  \x20   text = [c for c in table.columns if not pandas.api.types.is_numeric_dtype(table[c])]\n\
                  \x20   print(name, len(table), ' '.join(text))\n";
    let files: Vec<PathBuf> = a.keys().map(|p| one.join(p)).collect();
    let run = Command::new("python3").arg("-c").arg(script).args(&files).output().expect("python3 with pandas");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let report = String::from_utf8(run.stdout).unwrap();
    // 2 widths x 3 lengths x 2 VDS x 2 VSB x 331 VGS
    assert!(report.contains("tt_125c.csv 7944 corner\n"), "{report}");
    assert!(report.contains("bins.csv 6 bin\n"), "{report}");
    assert!(report.contains("res_high_po.csv 10 corner rescap\n"), "{report}");

    // The body's drift from 27 C to 125 C by the kit's tc1 and tc2 about 30 C, worked by hand.
    let drift = |t: f64| 1.0 + 0.514e-3 * (t - 30.0) + 1.22e-6 * (t - 30.0).powi(2);
    let resistors = String::from_utf8(a[Path::new("res_high_po.csv")].clone()).unwrap();
    let row = resistors.lines().find(|l| l.starts_with("tt,nom,125,1.41,")).expect("tt row at 1.41 um");
    let ratio: f64 = row.rsplit(',').next().unwrap().parse().unwrap();
    close("rsh over 27 C", ratio, drift(125.0) / drift(27.0), 1e-5);
}

/// res_high_po and cap_mim_m3_1 against the kit's formulas worked by hand at tt. res_high_po is a
/// body of 325 Ohm per square on the effective width (drawn less 1 nm) and length (drawn plus
/// 0.247 um), with tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C, in series with a head of
/// 345.83 Ohm um over the effective width plus 0.156 um. cap_mim_m3_1 is 2 fF/um2 on each side
/// drawn plus 0.15 um.
#[test]
fn passives_match_the_kits_formulas() {
    let folder = tempfile::tempdir().unwrap();
    let res = passive::characterise(&models(), folder.path(), &passive::Job { device: DeviceKind::ResHighPo, corner: "tt", temp_c: 125.0 }).unwrap();
    let passive::Figures::Res(fits) = res else { panic!("resistor figures expected") };
    let fit = fits.iter().find(|f| f.w_um == 1.41).unwrap();
    let drift = 1.0 + 0.514e-3 * 95.0 + 1.22e-6 * 95.0f64.powi(2);
    let w_eff = 1.41 - 0.001;
    close("rsh", fit.rsh_ohm_sq, 325.0 * drift * 1.41 / w_eff, 1e-4);
    close("head", fit.head_ohm, 325.0 * drift * 0.247 / w_eff + 345.8312 / (w_eff + 0.1558), 1e-4);

    let cap = passive::characterise(&models(), folder.path(), &passive::Job { device: DeviceKind::CapMim, corner: "tt", temp_c: 27.0 }).unwrap();
    let passive::Figures::Cap(fit) = cap else { panic!("capacitor figures expected") };
    close("area", fit.area_f_um2, 2e-15, 1e-4);
    close("perimeter", fit.perimeter_f_um, 2e-15 * 0.15 / 2.0, 1e-4);
    close("corner", fit.corner_f, 2e-15 * 0.15 * 0.15, 1e-3);
}

/// The header's corner files give the same device as the kit's own `.lib` section.
#[test]
fn header_matches_the_kits_lib_section() {
    let model = DeviceKind::Pfet5.model();
    let body = format!("Vg g 0 -1.0\nVd d 0 -1.5\nX1 d g 0 0 {model} w=5 l=4.01\n.control\nset numdgt=12\nop\nlet id = abs(i(vd))\nprint id\n.endc\n.end\n");
    let ours = format!("* ours\n{}{body}", models().header("ss", 125.0, spice::Part::Mos).unwrap());
    let library = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let kit = format!("* kit\n.lib \"{}\" ss\n.temp 125\n{body}", library.display());
    close("id", run_reference("ours", &ours)["id"], run_reference("kit", &kit)["id"], 1e-9);
}

/// The decks of a job include the kit's subcircuit cut to the bins of the job's size. Beside the
/// whole models_fet.spice it must print the same digits and pick the same bin: inside a bin, on
/// the nfet's 5 um width edge, 10 nm either side of a length edge, and 0.5 nm past one, where
/// both bins hold the gate and ngspice goes by their order.
#[test]
fn subcircuit_cut_prints_what_the_whole_model_file_prints() {
    let models = models();
    let cases = [
        (DeviceKind::Nfet5, 5.0, 1.01),
        (DeviceKind::Nfet5, 10.0, 0.99),
        (DeviceKind::Nfet5, 10.0, 1.0005),
        (DeviceKind::Pfet5, 5.0, 2.01),
        (DeviceKind::Pfet5, 10.0, 20.0),
    ];
    for (device, w_um, l_um) in cases {
        let folder = tempfile::tempdir().unwrap();
        let cut = folder.path().join("cut.spice");
        std::fs::write(&cut, models.fet_cut(device.model(), w_um, l_um).unwrap()).unwrap();

        let model = device.model();
        let sign = if device == DeviceKind::Pfet5 { -1.0 } else { 1.0 };
        let mut body = format!("Vg g 0 {}\nVd d 0 {}\nVb b 0 {}\nX1 d g 0 b {model} w={w_um} l={l_um} nf=1\n", sign * 1.2, sign * 1.0, -sign * 0.4);
        body.push_str(".control\nset numdgt=16\nop\n");
        for param in ["id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat"] {
            body.push_str(&format!("let {param} = @m.x1.m{model}[{param}]\n"));
        }
        body.push_str(&format!("print id gm gds gmbs cgg vth vdsat\nshowmod m.x1.m{model} : lmin lmax wmin wmax\n.endc\n.end\n"));
        let whole = format!("* whole\n{}{body}", models.header("ss", -40.0, spice::Part::Mos).unwrap());
        let ours = format!("* cut\n{}{body}", models.header_with_fet("ss", -40.0, &cut).unwrap());
        let (whole, ours) = (spice::run(folder.path(), "whole", &whole).unwrap(), spice::run(folder.path(), "cut", &ours).unwrap());
        let at = format!("{model} W = {w_um} um, L = {l_um} um");
        assert_eq!(ours.raw_values().len(), 7, "{at}");
        assert_eq!(whole.raw_values(), ours.raw_values(), "{at}");
        assert_eq!(whole.showmod(), ours.showmod(), "{at}");
    }
}

/// make char runs in build/run, a folder given relative to the checkout.
#[test]
fn decks_find_their_model_cut_from_a_relative_run_folder() {
    let scratch = tempfile::tempdir_in(env!("CARGO_TARGET_TMPDIR")).unwrap();
    let relative = scratch.path().strip_prefix(std::env::current_dir().unwrap()).unwrap();
    assert!(relative.is_relative());
    let mut plan = Plan::standard();
    plan.vds = vec![1.65];
    plan.vsb = vec![0.0];
    let job = job(DeviceKind::Nfet5, 2.01);
    let (dc, bin) = mos::sweep(&models(), relative, &job, &plan).unwrap();
    assert_eq!((dc.len(), bin.model.as_str()), (plan.vgs_points(), "nhv_model.17"));
    let noise = mos::noise(&models(), relative, &job, &plan, &[Bias { vgs: 1.0, vds: 1.65, vsb: 0.0 }]).unwrap();
    assert_eq!(noise.len(), 1);
}

#[test]
fn gate_shorter_than_every_bin_fails_naming_device_and_size() {
    let folder = tempfile::tempdir().unwrap();
    let error = mos::sweep(&models(), folder.path(), &job(DeviceKind::Nfet5, 0.3), &Plan::standard()).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("no bin of sky130_fd_pr__nfet_g5v0d10v5 holds W = 10 um, L = 0.3 um"), "{text}");
    assert!(text.contains("models_fet.spice"), "{text}");
}

fn hoy_char(args: &[&str], pdk_root: Option<&Path>) -> (bool, String, tempfile::TempDir) {
    let scratch = tempfile::tempdir().unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_hoy"));
    command.arg("char").args(args).arg("--out").arg(scratch.path().join("out")).arg("--run-dir").arg(scratch.path().join("run"));
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    let run = command.output().unwrap();
    (run.status.success(), String::from_utf8_lossy(&run.stderr).into_owned(), scratch)
}

#[test]
fn bad_char_requests_name_the_fault_and_write_nothing() {
    let root = pdk_root();
    let empty = tempfile::tempdir().unwrap();
    let cases: [(&[&str], Option<&Path>, &str); 15] = [
        (&["--dev", "nokit_fet"], Some(&root), "unknown device nokit_fet"),
        (&["--dev", "nfet_g5v0d10v5,nfet_g5v0d10v5"], Some(&root), "nfet_g5v0d10v5 is listed twice"),
        (&["--dev", "nfet_g5v0d10v5", "--corners", "tt,xx"], Some(&root), "unknown corner xx"),
        (&["--dev", "nfet_g5v0d10v5", "--temps", "-40,abc"], Some(&root), "cannot read 'abc' as a temperature"),
        (&["--dev", "nfet_g5v0d10v5", "--temps", "-40.5"], Some(&root), "-40.5 C is outside -40 C to 125 C"),
        (&["--dev", "nfet_g5v0d10v5", "--temps", "125.5"], Some(&root), "125.5 C is outside -40 C to 125 C"),
        (&["--dev", "nfet_g5v0d10v5", "--temps", ""], Some(&root), "--temps: nothing given"),
        (&["--dev", "nfet_g5v0d10v5", "--jobs", "0"], Some(&root), "at least one worker"),
        (&["--dev", "nfet_g5v0d10v5", "--widths", "0.415"], Some(&root), "0.415 um is outside 0.42 um to 100 um"),
        (&["--dev", "nfet_g5v0d10v5", "--widths", "100.005"], Some(&root), "100.005 um is outside 0.42 um to 100 um"),
        (&["--dev", "nfet_g5v0d10v5", "--widths", "5.0025"], Some(&root), "5.0025 um is off the 5 nm grid"),
        (&["--dev", "nfet_g5v0d10v5", "--widths", "5,wide"], Some(&root), "cannot read 'wide' as a width"),
        (&["--dev", "nfet_g5v0d10v5", "--widths", "5,5"], Some(&root), "5 um is listed twice"),
        (&["--dev", "nfet_g5v0d10v5"], None, "PDK_ROOT is not set"),
        (&["--dev", "nfet_g5v0d10v5"], Some(empty.path()), "no sky130A model file"),
    ];
    for (args, pdk, expected) in cases {
        let (passed, stderr, scratch) = hoy_char(args, pdk);
        assert!(!passed, "{args:?} passed");
        assert!(stderr.contains(expected), "{args:?}: {stderr}");
        assert!(!scratch.path().join("out").exists() && !scratch.path().join("run").exists(), "{args:?} wrote files");
    }
}

#[test]
fn temperature_and_width_limits_are_inclusive() {
    assert_eq!(char::parse_widths("0.42,100").unwrap(), vec![0.42, 100.0]);
    assert_eq!(char::parse_temps("-40,125").unwrap(), vec![-40.0, 125.0]);
    assert!(char::parse_temps("nan").is_err());
    assert!(char::parse_temps("inf").is_err());
}

#[test]
fn line_fit_recovers_a_resistor_and_refuses_garbled_input() {
    let (head, per_um) = passive::fit_line(&[10.0, 40.0, 160.0], &[1300.0, 3700.0, 13300.0]).unwrap();
    assert!((head - 500.0).abs() < 1e-9 && (per_um - 80.0).abs() < 1e-12, "{head} {per_um}");
    assert!(passive::fit_line(&[10.0], &[1.0]).is_err());
    assert!(passive::fit_line(&[10.0, 10.0], &[1.0, 2.0]).is_err());
    assert!(passive::fit_line(&[10.0, 20.0], &[1.0, f64::NAN]).is_err());
    assert!(passive::fit_line(&[10.0, 20.0, 30.0], &[1.0, 2.0]).is_err());
}

#[test]
fn capacitor_fit_recovers_area_perimeter_and_corner_and_refuses_garbled_input() {
    let (area, perimeter, corner) = (2e-15, 1.5e-16, 4.5e-17);
    let sizes = passive::CAP_SIZES;
    let farads: Vec<f64> = sizes.iter().map(|&(w, l)| area * w * l + perimeter * 2.0 * (w + l) + corner).collect();
    let fit = passive::fit_cap(&sizes, &farads).unwrap();
    assert!((fit.area_f_um2 / area - 1.0).abs() < 1e-9);
    assert!((fit.perimeter_f_um / perimeter - 1.0).abs() < 1e-9);
    assert!((fit.corner_f / corner - 1.0).abs() < 1e-6);

    let repeated = [(5.0, 10.0), (10.0, 5.0), (5.0, 10.0)];
    assert!(passive::fit_cap(&repeated, &[1e-13, 1e-13, 1e-13]).is_err());
    assert!(passive::fit_cap(&sizes, &[farads[0], -farads[1], farads[2]]).is_err());
    assert!(passive::fit_cap(&sizes, &[farads[0], f64::NAN, farads[2]]).is_err());
    assert!(passive::fit_cap(&sizes[..2], &farads[..2]).is_err());
}

#[test]
fn passive_runs_always_include_the_reference_temperature_once() {
    let temps = |jobs: Vec<passive::Job>| jobs.iter().map(|j| j.temp_c).collect::<Vec<f64>>();
    assert_eq!(temps(passive::jobs(&[DeviceKind::CapMim], &["tt"], &[-40.0, 125.0])), vec![-40.0, 125.0, 27.0]);
    assert_eq!(temps(passive::jobs(&[DeviceKind::CapMim], &["tt"], &[27.0, 125.0])), vec![27.0, 125.0]);
}

fn step_fixture(bin: &str, id: f64, vth: f64, vgs: f64) -> mos::Characterised {
    let point = mos::DcPoint {
        vds: 1.65,
        vsb: 0.0,
        vgs,
        id,
        isub: 0.0,
        gm: 1e-5,
        gds: 1e-7,
        gmb: 1e-6,
        cgg: 3e-15,
        cgs: 2e-15,
        cgd: 3e-16,
        vth,
        vdsat: 0.3,
    };
    let bin = mos::Bin { model: bin.to_string(), l_min_um: 1.0, l_max_um: 2.0, w_min_um: 7.0, w_max_um: 15.0, series: mos::Series { rs_ohm: 6.0, rd_ohm: 6.0 } };
    mos::Characterised { dc: vec![point], noise: Vec::new(), bin }
}

#[test]
fn bin_steps_are_read_across_edges_only_in_either_order() {
    let mut plan = Plan::standard();
    plan.vds = vec![0.1, 1.65];
    let (a, b, c) = (step_fixture("nhv_model.19", 1.00e-5, 0.800, 1.5), step_fixture("nhv_model.19", 0.99e-5, 0.801, 1.5), step_fixture("nhv_model.18", 0.95e-5, 0.805, 1.5));
    let forward = mos::bin_steps(&[(0.9, &a), (0.99, &b), (1.01, &c)], &plan).unwrap();
    let backward = mos::bin_steps(&[(1.01, &c), (0.99, &b), (0.9, &a)], &plan).unwrap();
    assert_eq!(forward, backward);
    assert_eq!(forward.len(), 1);
    let step = &forward[0];
    assert_eq!((step.l_below, step.l_above), (0.99, 1.01));
    assert_eq!((step.bin_below.as_str(), step.bin_above.as_str()), ("nhv_model.19", "nhv_model.18"));
    assert!((step.vth_step_mv - 4.0).abs() < 1e-9, "{step:?}");
    assert!((step.id_step_pct - (0.95 / 0.99 - 1.0) * 100.0).abs() < 1e-9, "{step:?}");
    assert!((step.length_step_pct - (0.99 / 1.01 - 1.0) * 100.0).abs() < 1e-9, "{step:?}");

    let off_grid = step_fixture("nhv_model.18", 0.95e-5, 0.805, 1.49);
    assert!(mos::bin_steps(&[(0.99, &b), (1.01, &off_grid)], &plan).is_err());
}

#[test]
fn plans_whose_noise_grid_is_off_the_dc_grid_are_refused() {
    assert!(Plan::standard().check().is_ok());
    let mut plan = Plan::standard();
    plan.noise_vds = vec![0.9];
    assert!(plan.check().unwrap_err().to_string().contains("noise VDS 0.9 V"));
    let mut plan = Plan::standard();
    plan.noise_vgs = vec![0.605];
    assert!(plan.check().unwrap_err().to_string().contains("noise VGS 0.605 V"));
    let mut plan = Plan::standard();
    plan.noise_high_hz = plan.noise_low_hz;
    assert!(plan.check().is_err());
    let mut plan = Plan::standard();
    plan.vsb = vec![0.4];
    assert!(plan.check().is_err());
}

#[test]
fn diffusion_resistance_divides_every_conductance_and_refuses_garbled_drops() {
    let series = mos::Series::from_drops(6e-3, 12e-3, 1e-3).unwrap();
    assert!((series.rs_ohm - 6.0).abs() < 1e-12 && (series.rd_ohm - 6.0).abs() < 1e-12, "{series:?}");
    // 1 + (10 + 2) mS x 6 Ohm + 0.1 mS x 12 Ohm = 1.0732
    let (gm, gds, gmb) = series.terminal(10e-3, 0.1e-3, 2e-3);
    assert!((gm - 10e-3 / 1.0732).abs() < 1e-12 && (gds - 0.1e-3 / 1.0732).abs() < 1e-15 && (gmb - 2e-3 / 1.0732).abs() < 1e-12);
    assert!(mos::Series::from_drops(6e-3, 12e-3, 0.0).is_err());
    assert!(mos::Series::from_drops(6e-3, 4e-3, 1e-3).is_err());
    assert!(mos::Series::from_drops(f64::NAN, 12e-3, 1e-3).is_err());
}
