use hoyampsizer::size::noise::{rms, Network, BOLTZMANN};
use hoyampsizer::spice;

const TEMP_K: f64 = 300.15;
const BAND: (f64, f64) = (200e3, 10e6);

/// ngspice's input-referred noise of `tests/cases/noise_network.sp` from 200 kHz to 10 MHz at 27 C.
fn simulated(network: &Network, rn_ohm: f64) -> f64 {
    let deck = std::fs::read_to_string("tests/cases/noise_network.sp").unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    let deck = format!(
        "{title}\n.temp 27\n.param rn={rn_ohm:e} rf={:e} cf={:e} cin={:e} rqpc={:e}\n{body}",
        network.rf_ohm, network.cf_f, network.cin_f, network.rqpc_ohm
    );
    let folder = tempfile::tempdir().unwrap();
    let run = spice::run(folder.path(), "noise_network", &deck).unwrap();
    run.values().unwrap()["inoise_total"]
}

fn predicted(network: &Network, sv: f64) -> f64 {
    rms(BAND.0, BAND.1, 200, |f| network.density(sv, f))
}

fn check(rn_ohm: f64, cin_f: f64) {
    let network = Network { rf_ohm: 100e3, cf_f: 0.15e-12, rqpc_ohm: 25e3, cin_f, temp_k: TEMP_K };
    let sv = 4.0 * BOLTZMANN * TEMP_K * rn_ohm;
    let ngspice = simulated(&network, rn_ohm);
    let ours = predicted(&network, sv);
    let doubled = predicted(&network, 2.0 * sv);
    eprintln!("Rn {rn_ohm} Ohm, Cin {cin_f:e} F: ngspice {ngspice:e} A, integral {ours:e} A, ratio {:.6}, with 2 Sv {doubled:e} A", ours / ngspice);
    assert!((ours / ngspice - 1.0).abs() < 0.01, "integral {ours:e} A against ngspice {ngspice:e} A");

    // The tolerance must be far below what a factor of 2 on the amplifier's noise does.
    assert!((doubled / ngspice - 1.0).abs() > 0.1, "2 Sv gives {doubled:e} A, too close to {ngspice:e} A");
}

#[test]
fn integral_matches_ngspice_with_a_quiet_amplifier() {
    check(1e3, 2.5e-12);
}

#[test]
fn integral_matches_ngspice_with_a_noisier_amplifier_and_more_capacitance() {
    check(5e3, 6e-12);
}

#[test]
#[should_panic(expected = "noise band")]
fn a_reversed_band_panics() {
    rms(BAND.1, BAND.0, 200, |_| 1.0);
}

#[test]
#[should_panic(expected = "noise band")]
fn an_empty_band_panics() {
    rms(BAND.0, BAND.0, 200, |_| 1.0);
}
