//! Small-signal model of the read-out: the two-stage OTA with its mirror node, the cascodes over
//! the pair and the compensation from OUT into M2's cascode node, Rf parallel Cf, and the source
//! model on IN, solved by nodal analysis at each frequency.

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Neg, Sub};

use super::sizer::Couplings;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn exp(self) -> Complex {
        let scale = self.re.exp();
        Complex::new(scale * self.im.cos(), scale * self.im.sin())
    }

    pub fn sqrt(self) -> Complex {
        let (magnitude, angle) = (self.abs().sqrt(), self.arg() / 2.0);
        Complex::new(magnitude * angle.cos(), magnitude * angle.sin())
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

/// Element values of the read-out at one operating point, in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Loop {
    pub gm1: f64,
    pub gm3: f64,
    pub gm6: f64,
    /// Conductance to AC ground at the first-stage output X (M4's own) and at OUT
    pub g1: f64,
    pub g2: f64,
    /// The cascodes M1C and M2C: gm and output conductance, gates on AC ground
    pub gm_c: f64,
    pub g_c: f64,
    /// Output conductance of each pair device, at its cascode node
    pub g_pair: f64,
    /// The cascode nodes N1C (under M1C) and XC (under M2C, where Cc feeds back) to AC ground
    pub c_n1c: f64,
    pub c_xc: f64,
    pub c_mirror: f64,
    pub c_x: f64,
    /// OUT to AC ground, load included
    pub c_out: f64,
    /// X to OUT beside Cc: the second stage's gate-drain capacitance
    pub c_x_out: f64,
    pub cc: f64,
    pub rz: f64,
    /// The node between Cc and Rz to AC ground
    pub c_cz: f64,
    /// Wiring between the nodes
    pub couplings: Couplings<f64>,
    pub rf: f64,
    /// Rf's capacitance to the substrate, spread along it
    pub c_rf: f64,
    pub cf: f64,
    /// The QPC's resistance, infinite when it is pinched off
    pub rqpc: f64,
    /// IN to AC ground: Cpar and the pair's gate-bulk capacitance
    pub c_in: f64,
    /// The driven device's gate to its source (the tail) and to its drain (N1C)
    pub c_gs1: f64,
    pub c_gd1: f64,
    pub c_gb1: f64,
    /// The tail node to AC ground, the other device's gate-source capacitance included,
    /// and the tail source's output conductance
    pub c_tail: f64,
    pub g_tail: f64,
}

const MIRROR: usize = 0;
const X: usize = 1;
const CZ: usize = 2;
const OUT: usize = 3;
const IN: usize = 4;
const TAIL: usize = 5;
const N1C: usize = 6;
const XC: usize = 7;
const NODES: usize = 8;

/// The model's node for a net of the ota.
fn node(net: &str) -> usize {
    match net {
        "N1" => MIRROR,
        "X" => X,
        "CZ" => CZ,
        "OUT" => OUT,
        "TAIL" => TAIL,
        "N1C" => N1C,
        "XC" => XC,
        _ => panic!("the loop model has no node {net}"),
    }
}

impl Loop {
    /// Node voltages for a current `drive` into IN. With `test` set, the pair is driven by that
    /// voltage instead of V(IN), which breaks the loop at the OTA's input. With `series` set, a
    /// voltage of that size adds to M1's gate-source voltage, as its noise does.
    fn solve(&self, f: f64, drive: f64, test: Option<f64>) -> [Complex; NODES] {
        self.solve_with(f, drive, test, 0.0)
    }

    fn solve_with(&self, f: f64, drive: f64, test: Option<f64>, series: f64) -> [Complex; NODES] {
        let s = |c: f64| Complex::new(0.0, 2.0 * PI * f * c);
        let g = |value: f64| Complex::new(value, 0.0);
        let mut y = [[Complex::ZERO; NODES]; NODES];
        let mut i = [Complex::ZERO; NODES];
        let between = |y: &mut [[Complex; NODES]; NODES], a: usize, b: usize, value: Complex| {
            y[a][a] = y[a][a] + value;
            y[b][b] = y[b][b] + value;
            y[a][b] = y[a][b] - value;
            y[b][a] = y[b][a] - value;
        };

        // mirror diode, first-stage output, second stage
        y[MIRROR][MIRROR] = g(self.gm3) + s(self.c_mirror);
        y[X][MIRROR] = g(self.gm3);
        y[X][X] = g(self.g1) + s(self.c_x);
        y[OUT][X] = g(self.gm6);
        y[OUT][OUT] = g(self.g2) + s(self.c_out);
        between(&mut y, XC, CZ, s(self.cc));
        between(&mut y, X, OUT, s(self.c_x_out));
        between(&mut y, CZ, OUT, g(1.0 / self.rz));
        y[CZ][CZ] = y[CZ][CZ] + s(self.c_cz);
        for (a, b, c) in self.couplings.named() {
            if c != 0.0 {
                between(&mut y, node(a), node(b), s(c));
            }
        }

        // Cascodes, M1C from N1 down to N1C and M2C from X down to XC, gates on AC ground
        for (drain, source) in [(MIRROR, N1C), (X, XC)] {
            y[drain][drain] = y[drain][drain] + g(self.g_c);
            y[drain][source] = y[drain][source] - g(self.gm_c + self.g_c);
            y[source][source] = y[source][source] + g(self.gm_c + self.g_c + self.g_pair) + s(if source == N1C { self.c_n1c } else { self.c_xc });
            y[source][drain] = y[source][drain] - g(self.g_c);
        }

        // feedback and the source model
        between(&mut y, OUT, IN, s(self.cf));
        let (own, across) = rc_line(self.rf, self.c_rf, f);
        y[OUT][OUT] = y[OUT][OUT] + own;
        y[IN][IN] = y[IN][IN] + own;
        y[OUT][IN] = y[OUT][IN] - across;
        y[IN][OUT] = y[IN][OUT] - across;
        y[IN][IN] = y[IN][IN] + g(1.0 / self.rqpc) + s(self.c_in);
        i[IN] = g(drive);

        // The pair: M1 from N1C to the tail, driven by V(IN), and M2 from XC to the tail with
        // its gate on AC ground.
        between(&mut y, IN, TAIL, s(self.c_gs1));
        between(&mut y, IN, N1C, s(self.c_gd1));
        y[IN][IN] = y[IN][IN] + s(self.c_gb1);
        y[TAIL][TAIL] = y[TAIL][TAIL] + g(self.g_tail) + s(self.c_tail);
        let gm = g(self.gm1);
        y[N1C][TAIL] = y[N1C][TAIL] - gm;
        y[TAIL][TAIL] = y[TAIL][TAIL] + gm + gm;
        y[XC][TAIL] = y[XC][TAIL] - gm;
        // Channel noise referred to the gate adds to M1's controlling voltage only; the gate
        // capacitances still see the terminal voltages.
        if series != 0.0 {
            let e = g(series);
            i[TAIL] = i[TAIL] + gm * e;
            i[N1C] = i[N1C] - gm * e;
        }
        match test {
            None => {
                y[N1C][IN] = y[N1C][IN] + gm;
                y[TAIL][IN] = y[TAIL][IN] - gm;
            }
            Some(v) => {
                i[N1C] = i[N1C] - gm * g(v);
                i[TAIL] = i[TAIL] + gm * g(v);
            }
        }
        gauss(y, i)
    }

    /// V(OUT) over the input current.
    pub fn transimpedance(&self, f: f64) -> Complex {
        self.solve(f, 1.0, None)[OUT]
    }

    /// V(OUT) over a voltage added to M1's gate-source voltage: the gain of the OTA's input noise.
    pub fn noise_gain(&self, f: f64) -> Complex {
        self.solve_with(f, 0.0, None, 1.0)[OUT]
    }

    /// Loop gain, positive at low frequency.
    pub fn loop_gain(&self, f: f64) -> Complex {
        -self.solve(f, 0.0, Some(1.0))[IN]
    }

    /// OTA gain from the pair to OUT, with the feedback network as its load.
    pub fn open_loop(&self, f: f64) -> Complex {
        -self.solve(f, 0.0, Some(1.0))[OUT]
    }

    /// Frequency where the transimpedance falls 3 dB under its value at 100 kHz.
    pub fn bandwidth(&self) -> Option<f64> {
        let reference = self.transimpedance(1e5).abs() / 2f64.sqrt();
        crossing(1e5, 1e10, |f| self.transimpedance(f).abs() - reference)
    }

    /// Phase margin in degrees from the unwrapped loop phase, and the crossover frequency.
    pub fn phase_margin(&self) -> Option<(f64, f64)> {
        let steps_per_decade = 40;
        let mut previous: Option<(f64, f64, f64)> = None;
        let (mut unwrapped, mut last_raw) = (0.0, 0.0);
        for k in 0..=8 * steps_per_decade {
            let f = 100.0 * 10f64.powf(k as f64 / steps_per_decade as f64);
            let t = self.loop_gain(f);
            let phase = t.arg().to_degrees();
            if previous.is_none() {
                unwrapped = phase;
            } else {
                unwrapped += (phase - last_raw + 180.0).rem_euclid(360.0) - 180.0;
            }
            last_raw = phase;
            let magnitude = t.abs().log10();
            if let Some((f0, m0, p0)) = previous {
                if m0 >= 0.0 && magnitude < 0.0 {
                    let x = m0 / (m0 - magnitude);
                    let fc = f0 * (f / f0).powf(x);
                    return Some((180.0 + p0 + x * (unwrapped - p0), fc));
                }
            }
            previous = Some((f, magnitude, unwrapped));
        }
        None
    }
}

/// Admittances of a uniform RC line of total `r` and `c` to ground: each end's own, and the
/// one across, (t / R) coth t and (t / R) csch t with t = sqrt(j w R C).
fn rc_line(r: f64, c: f64, f: f64) -> (Complex, Complex) {
    let theta = Complex::new(0.0, 2.0 * PI * f * r * c).sqrt();
    // first order, where the exponentials would cancel
    if theta.abs() < 1e-6 {
        let third = Complex::new(0.0, 2.0 * PI * f * c / 3.0);
        let sixth = Complex::new(0.0, 2.0 * PI * f * c / 6.0);
        return (Complex::new(1.0 / r, 0.0) + third, Complex::new(1.0 / r, 0.0) - sixth);
    }
    let twice = (theta + theta).exp();
    let one = Complex::new(1.0, 0.0);
    let per_r = theta / Complex::new(r, 0.0);
    let coth = (twice + one) / (twice - one);
    let csch = (theta.exp() + theta.exp()) / (twice - one);
    (per_r * coth, per_r * csch)
}

/// First frequency in `from..to` where `value` turns negative, on a log grid refined by bisection.
fn crossing(from: f64, to: f64, value: impl Fn(f64) -> f64) -> Option<f64> {
    let steps = 200;
    let ratio = (to / from).powf(1.0 / steps as f64);
    let mut low = from;
    if value(low) < 0.0 {
        return None;
    }
    for _ in 0..steps {
        let high = low * ratio;
        if value(high) < 0.0 {
            let (mut a, mut b) = (low, high);
            for _ in 0..50 {
                let middle = (a * b).sqrt();
                if value(middle) < 0.0 {
                    b = middle;
                } else {
                    a = middle;
                }
            }
            return Some((a * b).sqrt());
        }
        low = high;
    }
    None
}

fn gauss(mut a: [[Complex; NODES]; NODES], mut b: [Complex; NODES]) -> [Complex; NODES] {
    for col in 0..NODES {
        let pivot = (col..NODES).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs())).unwrap();
        a.swap(col, pivot);
        b.swap(col, pivot);
        let pivot_row = a[col];
        for row in col + 1..NODES {
            let factor = a[row][col] / pivot_row[col];
            for (value, above) in a[row].iter_mut().zip(pivot_row).skip(col) {
                *value = *value - factor * above;
            }
            b[row] = b[row] - factor * b[col];
        }
    }
    let mut x = [Complex::ZERO; NODES];
    for row in (0..NODES).rev() {
        let mut sum = b[row];
        for k in row + 1..NODES {
            sum = sum - a[row][k] * x[k];
        }
        x[row] = sum / a[row][row];
    }
    x
}
