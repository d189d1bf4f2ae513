//! Least-squares fits behind the model.

use anyhow::{bail, Result};

use super::gm_factor;

/// y = low + step / (1 + (middle / IC)^slope): a smooth step in IC from `low` to `low + step`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sigmoid {
    pub low: f64,
    pub step: f64,
    pub middle: f64,
    pub slope: f64,
    /// IC span of the fitted points; the curve is held flat outside it
    pub span: (f64, f64),
}

impl Sigmoid {
    pub fn value(&self, ic: f64) -> f64 {
        self.low + self.step * shape(ic.clamp(self.span.0, self.span.1), self.middle, self.slope)
    }

    /// Least relative squares over (IC, y) points. The middle and the slope are searched on a
    /// grid, and for each pair `low` and `step` follow by linear least squares.
    pub fn fit(points: &[(f64, f64)]) -> Result<Sigmoid> {
        if points.len() < 3 {
            bail!("{} points are too few for a fit", points.len());
        }
        if let Some(&(x, y)) = points.iter().find(|(x, y)| !(x.is_finite() && y.is_finite() && *x > 0.0 && *y != 0.0)) {
            bail!("point IC = {x}, value = {y} cannot be fitted");
        }
        let span = points.iter().fold((f64::INFINITY, 0.0f64), |(a, b), &(x, _)| (a.min(x), b.max(x)));
        let mut best: Option<(f64, Sigmoid)> = None;
        for u in 0..=120 {
            let middle = 10f64.powf(-3.0 + 0.05 * u as f64);
            for k in 0..=56 {
                let slope = 0.2 + 0.05 * k as f64;

                // weighted normal equations for low and step
                let (mut s00, mut s01, mut s11, mut t0, mut t1) = (0.0, 0.0, 0.0, 0.0, 0.0);
                for &(x, y) in points {
                    let w = 1.0 / (y * y);
                    let s = shape(x, middle, slope);
                    s00 += w;
                    s01 += w * s;
                    s11 += w * s * s;
                    t0 += w * y;
                    t1 += w * s * y;
                }
                let det = s00 * s11 - s01 * s01;
                if det.abs() < 1e-300 * s00.max(1.0) {
                    continue;
                }
                let low = (t0 * s11 - t1 * s01) / det;
                let step = (s00 * t1 - s01 * t0) / det;
                let candidate = Sigmoid { low, step, middle, slope, span };
                let cost: f64 = points.iter().map(|&(x, y)| ((candidate.value(x) - y) / y).powi(2)).sum();
                if cost.is_finite() && best.as_ref().is_none_or(|(c, _)| cost < *c) {
                    best = Some((cost, candidate));
                }
            }
        }
        match best {
            Some((_, fit)) => Ok(fit),
            None => bail!("no fit converged"),
        }
    }
}

fn shape(ic: f64, middle: f64, slope: f64) -> f64 {
    1.0 / (1.0 + (middle / ic).powf(slope))
}

/// n, I0 and lc of the gm/ID expression, from points of (ID L / W, gm / ID), by
/// Levenberg-Marquardt on the logarithm of gm/ID.
pub fn fit_gm(points: &[(f64, f64)], ut: f64) -> Result<(f64, f64, f64)> {
    if points.len() < 4 {
        bail!("{} points are too few for a gm/ID fit", points.len());
    }
    let peak = points.iter().map(|p| p.1).fold(0.0, f64::max);
    if !(peak.is_finite() && peak > 0.0) {
        bail!("gm/ID has no positive peak");
    }

    // Start from weak inversion and from the point at half the peak, which sits near IC = 2
    let half = points.iter().min_by(|a, b| (a.1 - peak / 2.0).abs().total_cmp(&(b.1 - peak / 2.0).abs())).unwrap();
    let mut theta = [(1.0 / (ut * peak)).ln(), (half.0 / 2.0).ln(), 0.05f64.ln()];

    let residuals = |theta: &[f64; 3]| -> Vec<f64> {
        let (n, i0, lambda_c) = (theta[0].exp(), theta[1].exp(), theta[2].exp());
        points.iter().map(|&(x, gm_id)| (gm_factor(x / i0, lambda_c) / (n * ut)).ln() - gm_id.ln()).collect()
    };
    let cost = |r: &[f64]| r.iter().map(|v| v * v).sum::<f64>();

    let mut r = residuals(&theta);
    let mut current = cost(&r);
    let mut damping = 1e-3;
    for _ in 0..200 {
        // forward-difference Jacobian
        let mut jacobian = vec![[0.0; 3]; points.len()];
        for p in 0..3 {
            let mut shifted = theta;
            shifted[p] += 1e-6;
            let rs = residuals(&shifted);
            for (row, (a, b)) in jacobian.iter_mut().zip(rs.iter().zip(&r)) {
                row[p] = (a - b) / 1e-6;
            }
        }
        let mut jtj = [[0.0; 3]; 3];
        let mut jtr = [0.0; 3];
        for (row, value) in jacobian.iter().zip(&r) {
            for a in 0..3 {
                jtr[a] += row[a] * value;
                for b in 0..3 {
                    jtj[a][b] += row[a] * row[b];
                }
            }
        }

        let mut improved = false;
        for _ in 0..20 {
            let mut system = jtj;
            for (a, line) in system.iter_mut().enumerate() {
                line[a] *= 1.0 + damping;
            }
            let Some(delta) = solve3(system, [-jtr[0], -jtr[1], -jtr[2]]) else {
                damping *= 10.0;
                continue;
            };
            let trial = [theta[0] + delta[0], theta[1] + delta[1], (theta[2] + delta[2]).max(-12.0)];
            let rt = residuals(&trial);
            let trial_cost = cost(&rt);
            if trial_cost.is_finite() && trial_cost < current {
                let gain = current - trial_cost;
                theta = trial;
                r = rt;
                current = trial_cost;
                damping = (damping / 3.0).max(1e-9);
                improved = gain > 1e-14 * current.max(1e-30);
                break;
            }
            damping *= 10.0;
        }
        if !improved {
            break;
        }
    }
    let (n, i0, lambda_c) = (theta[0].exp(), theta[1].exp(), theta[2].exp());
    if !(n.is_finite() && i0.is_finite() && lambda_c.is_finite() && (0.8..=4.0).contains(&n)) {
        bail!("the gm/ID fit did not settle (n = {n}, I0 = {i0} A, lc = {lambda_c})");
    }
    Ok((n, i0, lambda_c))
}

fn solve3(mut a: [[f64; 3]; 3], mut b: [f64; 3]) -> Option<[f64; 3]> {
    for col in 0..3 {
        let pivot = (col..3).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs()))?;
        if a[pivot][col].abs() < 1e-300 {
            return None;
        }
        a.swap(col, pivot);
        b.swap(col, pivot);
        let pivot_row = a[col];
        for row in col + 1..3 {
            let factor = a[row][col] / pivot_row[col];
            for (value, above) in a[row].iter_mut().zip(pivot_row).skip(col) {
                *value -= factor * above;
            }
            b[row] -= factor * b[col];
        }
    }
    let mut x = [0.0; 3];
    for row in (0..3).rev() {
        let sum: f64 = (row + 1..3).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - sum) / a[row][row];
    }
    Some(x)
}
