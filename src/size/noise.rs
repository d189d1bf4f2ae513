//! Input-referred current noise of the read-out (thesis section 3.4.1, equation 3.5).

use std::f64::consts::PI;

/// Boltzmann's constant in J/K.
pub const BOLTZMANN: f64 = 1.380649e-23;

/// The input node as the amplifier's voltage noise sees it: the QPC's resistance, the feedback
/// network and every capacitance on IN (Cpar, the pair's gate and Cf, which also returns to an AC ground).
#[derive(Debug, Clone, Copy)]
pub struct Network {
    pub rf_ohm: f64,
    pub cf_f: f64,
    pub rqpc_ohm: f64,
    /// Cpar plus the amplifier's input capacitance, Cf excluded
    pub cin_f: f64,
    pub temp_k: f64,
}

impl Network {
    /// Input-referred current noise density in A^2/Hz at `f`, for the amplifier's input voltage
    /// noise `sv` in V^2/Hz there. The QPC's resistance is noiseless, as in the benches.
    pub fn density(&self, sv: f64, f: f64) -> f64 {
        let g = 1.0 / self.rqpc_ohm + 1.0 / self.rf_ohm;
        let b = 2.0 * PI * f * (self.cin_f + self.cf_f);
        sv * (g * g + b * b) + 4.0 * BOLTZMANN * self.temp_k / self.rf_ohm
    }
}

/// Square root of the integral of `density` from `f1` to `f2`, by Simpson's rule on a
/// logarithmic grid of `per_decade` intervals a decade (rounded up to an even count).
pub fn rms(f1: f64, f2: f64, per_decade: usize, density: impl Fn(f64) -> f64) -> f64 {
    assert!(f1 > 0.0 && f2 > f1, "noise band {f1}..{f2} Hz");
    let decades = (f2 / f1).log10();
    let mut intervals = ((decades * per_decade as f64).ceil() as usize).max(2);
    intervals += intervals % 2;
    let step = (f2 / f1).ln() / intervals as f64;

    // df = f dln(f)
    let mut sum = 0.0;
    for k in 0..=intervals {
        let f = f1 * (step * k as f64).exp();
        let weight = match k {
            0 => 1.0,
            k if k == intervals => 1.0,
            k if k % 2 == 1 => 4.0,
            _ => 2.0,
        };
        sum += weight * density(f) * f;
    }
    (sum * step / 3.0).sqrt()
}
