//! Small-signal model of the read-out: the two-stage Miller OTA with its mirror node, the nulling
//! resistor, Rf parallel Cf, and the source model on IN, solved by nodal analysis at each frequency.

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Neg, Sub};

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
    /// Conductance to AC ground at the first-stage output X and at OUT
    pub g1: f64,
    pub g2: f64,
    pub c_mirror: f64,
    pub c_x: f64,
    /// OUT to AC ground, load included
    pub c_out: f64,
    pub cc: f64,
    pub rz: f64,
    pub rf: f64,
    pub cf: f64,
    pub rqpc: f64,
    /// IN to AC ground: Cpar and the input pair
    pub c_in: f64,
}

const MIRROR: usize = 0;
const X: usize = 1;
const CZ: usize = 2;
const OUT: usize = 3;
const IN: usize = 4;

impl Loop {
    /// Node voltages for a current `drive` into IN. With `test` set, the pair is driven by that
    /// voltage instead of V(IN), which breaks the loop at the OTA's input.
    fn solve(&self, f: f64, drive: f64, test: Option<f64>) -> [Complex; 5] {
        let s = |c: f64| Complex::new(0.0, 2.0 * PI * f * c);
        let g = |value: f64| Complex::new(value, 0.0);
        let mut y = [[Complex::ZERO; 5]; 5];
        let mut i = [Complex::ZERO; 5];
        let between = |y: &mut [[Complex; 5]; 5], a: usize, b: usize, value: Complex| {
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
        between(&mut y, X, CZ, s(self.cc));
        between(&mut y, CZ, OUT, g(1.0 / self.rz));

        // feedback and the source model
        between(&mut y, OUT, IN, g(1.0 / self.rf) + s(self.cf));
        y[IN][IN] = y[IN][IN] + g(1.0 / self.rqpc) + s(self.c_in);
        i[IN] = g(drive);

        // The tail is an ideal current source, so each side of the pair sees half of V(IN).
        match test {
            None => {
                y[MIRROR][IN] = y[MIRROR][IN] + g(self.gm1 / 2.0);
                y[X][IN] = y[X][IN] - g(self.gm1 / 2.0);
            }
            Some(v) => {
                i[MIRROR] = i[MIRROR] - g(self.gm1 / 2.0 * v);
                i[X] = i[X] + g(self.gm1 / 2.0 * v);
            }
        }
        gauss(y, i)
    }

    /// V(OUT) over the input current.
    pub fn transimpedance(&self, f: f64) -> Complex {
        self.solve(f, 1.0, None)[OUT]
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

fn gauss(mut a: [[Complex; 5]; 5], mut b: [Complex; 5]) -> [Complex; 5] {
    for col in 0..5 {
        let pivot = (col..5).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs())).unwrap();
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..5 {
            let factor = a[row][col] / a[col][col];
            for k in col..5 {
                a[row][k] = a[row][k] - factor * a[col][k];
            }
            b[row] = b[row] - factor * b[col];
        }
    }
    let mut x = [Complex::ZERO; 5];
    for row in (0..5).rev() {
        let mut sum = b[row];
        for k in row + 1..5 {
            sum = sum - a[row][k] * x[k];
        }
        x[row] = sum / a[row][row];
    }
    x
}
