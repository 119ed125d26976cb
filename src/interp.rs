use crate::bail;
use crate::error::Result;

/// Cubic Hermite basis at t in [0, 1] and its derivatives by t.
/// Order: value at the left node, slope at the left node, value at the right node,
/// slope at the right node.
#[inline]
pub fn hermite_basis(t: f64) -> ([f64; 4], [f64; 4]) {
    let t2 = t * t;
    let t3 = t2 * t;
    (
        [2.0 * t3 - 3.0 * t2 + 1.0, t3 - 2.0 * t2 + t, -2.0 * t3 + 3.0 * t2, t3 - t2],
        [6.0 * t2 - 6.0 * t, 3.0 * t2 - 4.0 * t + 1.0, -6.0 * t2 + 6.0 * t, 3.0 * t2 - 2.0 * t],
    )
}

/// Weights of four consecutive nodes, from `start`, giving the interpolated value
/// and its derivative at one point.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Weights {
    pub start: usize,
    pub value: [f64; 4],
    pub slope: [f64; 4],
}

#[derive(Clone, Copy, Debug)]
struct Interval {
    start: usize,
    left: usize, // offset of the left node within the stencil
    width: f64,
    inverse_width: f64,
    left_slope: [f64; 4], // node slope as weights over the stencil
    right_slope: [f64; 4],
}

/// A strictly increasing grid with cubic Hermite weights. Node slopes are
/// three-point finite differences (one-sided at the ends), exact for quadratics,
/// so the interpolant is C1 and each point depends on four nodes.
#[derive(Clone, Debug)]
pub struct Axis {
    points: Vec<f64>,
    intervals: Vec<Interval>,
    inverse_bucket_width: f64,
    buckets: Vec<u32>, // first interval that reaches into each bucket
}

const MOST_BUCKETS: usize = 1 << 16;

impl Axis {
    pub fn new(points: Vec<f64>) -> Result<Axis> {
        if points.len() < 4 {
            bail!("an interpolation axis needs at least 4 points, this one has {}", points.len());
        }
        if let Some(bad) = points.iter().find(|p| !p.is_finite()) {
            bail!("interpolation axis holds {bad}");
        }
        if let Some(i) = (1..points.len()).find(|&i| points[i] <= points[i - 1]) {
            bail!(
                "interpolation axis is not increasing at point {i} ({} after {})",
                points[i],
                points[i - 1]
            );
        }
        let n = points.len();
        let mut intervals = Vec::with_capacity(n - 1);
        for i in 0..n - 1 {
            let start = i.saturating_sub(1).min(n - 4);
            let mut left_slope = [0.0; 4];
            let mut right_slope = [0.0; 4];
            for (node, slope) in [(i, &mut left_slope), (i + 1, &mut right_slope)] {
                let (first, weights) = node_slope(&points, node);
                for k in 0..3 {
                    slope[first + k - start] += weights[k];
                }
            }
            let width = points[i + 1] - points[i];
            intervals.push(Interval {
                start,
                left: i - start,
                width,
                inverse_width: 1.0 / width,
                left_slope,
                right_slope,
            });
        }
        // Equal buckets no wider than the narrowest interval find an interval in one
        // or two steps.
        let span = points[n - 1] - points[0];
        let narrowest = points.windows(2).map(|w| w[1] - w[0]).fold(f64::INFINITY, f64::min);
        let count = ((span / narrowest).ceil() as usize + 1).min(MOST_BUCKETS);
        let bucket_width = span / (count - 1) as f64;
        let mut buckets = Vec::with_capacity(count);
        let mut interval = 0;
        for b in 0..count {
            let start = points[0] + b as f64 * bucket_width;
            while interval + 2 < n && points[interval + 1] <= start {
                interval += 1;
            }
            buckets.push(interval as u32);
        }
        Ok(Axis { points, intervals, inverse_bucket_width: 1.0 / bucket_width, buckets })
    }

    pub fn points(&self) -> &[f64] {
        &self.points
    }

    pub fn len(&self) -> usize {
        self.points.len()
    }

    pub fn is_empty(&self) -> bool {
        self.points.is_empty()
    }

    pub fn first(&self) -> f64 {
        self.points[0]
    }

    pub fn last(&self) -> f64 {
        self.points[self.points.len() - 1]
    }

    /// The interval that holds x, the end intervals taking points beyond the grid.
    #[inline]
    pub fn interval(&self, x: f64) -> usize {
        let position = (x - self.points[0]) * self.inverse_bucket_width;
        if !(position > 0.0) {
            return 0;
        }
        let bucket = (position as usize).min(self.buckets.len() - 1);
        let mut interval = self.buckets[bucket] as usize;
        let last = self.points.len() - 2;
        while interval < last && self.points[interval + 1] <= x {
            interval += 1;
        }
        interval
    }

    /// Weights at x. Beyond the grid the end cubic is continued.
    #[inline]
    pub fn weights(&self, x: f64) -> Weights {
        let interval = &self.intervals[self.interval(x)];
        let left = self.points[interval.start + interval.left];
        let t = (x - left) * interval.inverse_width;
        let (basis, basis_dt) = hermite_basis(t);
        let h = interval.width;
        let mut value = [0.0; 4];
        let mut slope = [0.0; 4];
        for k in 0..4 {
            value[k] = h * (basis[1] * interval.left_slope[k] + basis[3] * interval.right_slope[k]);
            slope[k] = basis_dt[1] * interval.left_slope[k] + basis_dt[3] * interval.right_slope[k];
        }
        value[interval.left] += basis[0];
        value[interval.left + 1] += basis[2];
        slope[interval.left] += basis_dt[0] * interval.inverse_width;
        slope[interval.left + 1] += basis_dt[2] * interval.inverse_width;
        Weights { start: interval.start, value, slope }
    }
}

/// Slope at a node as weights over three nodes starting at the returned index.
fn node_slope(points: &[f64], node: usize) -> (usize, [f64; 3]) {
    let n = points.len();
    if node == 0 {
        let (h0, h1) = (points[1] - points[0], points[2] - points[1]);
        (0, [-(2.0 * h0 + h1) / (h0 * (h0 + h1)), (h0 + h1) / (h0 * h1), -h0 / (h1 * (h0 + h1))])
    } else if node == n - 1 {
        let (h0, h1) = (points[n - 2] - points[n - 3], points[n - 1] - points[n - 2]);
        (n - 3, [h1 / (h0 * (h0 + h1)), -(h0 + h1) / (h0 * h1), (2.0 * h1 + h0) / (h1 * (h0 + h1))])
    } else {
        let (h0, h1) = (points[node] - points[node - 1], points[node + 1] - points[node]);
        (node - 1, [-h1 / (h0 * (h0 + h1)), (h1 - h0) / (h0 * h1), h0 / (h1 * (h0 + h1))])
    }
}

/// Tensor-product cubic Hermite over three axes. Node data is laid out with the
/// last axis fastest, Q quantities a node, Q even.
#[inline]
pub fn tensor3<const Q: usize>(
    axes: &[Axis; 3],
    data: &[[f64; Q]],
    x: [f64; 3],
) -> ([f64; Q], [[f64; 3]; Q]) {
    const { assert!(Q % 2 == 0, "tensor3 takes quantities in pairs") };
    let weights = [axes[0].weights(x[0]), axes[1].weights(x[1]), axes[2].weights(x[2])];
    let (n1, n2) = (axes[1].len(), axes[2].len());
    let rows: [&[[f64; Q]; 4]; 16] = std::array::from_fn(|k| {
        let base = ((weights[0].start + k / 4) * n1 + weights[1].start + k % 4) * n2 + weights[2].start;
        data[base..base + 4].try_into().unwrap()
    });
    // SSE2 is part of every x86_64 processor. AVX2 with FMA is taken where present.
    #[cfg(target_arch = "x86_64")]
    let result = if Q % 4 == 0
        && std::arch::is_x86_feature_detected!("avx2")
        && std::arch::is_x86_feature_detected!("fma")
    {
        unsafe { contract_avx2(&weights, &rows) }
    } else {
        unsafe { contract_sse2(&weights, &rows) }
    };
    #[cfg(not(target_arch = "x86_64"))]
    let result = contract(&weights, &rows);
    result
}

/// Contraction of a 4x4x4 stencil, one pair of quantities at a time so that the
/// accumulators stay in registers. The portable form compiles to about twice the
/// instructions.
#[cfg(target_arch = "x86_64")]
#[target_feature(enable = "sse2")]
fn contract_sse2<const Q: usize>(w: &[Weights; 3], rows: &[&[[f64; Q]; 4]; 16]) -> ([f64; Q], [[f64; 3]; Q]) {
    use std::arch::x86_64::{
        _mm_add_pd, _mm_cvtsd_f64, _mm_mul_pd, _mm_set_pd, _mm_set1_pd, _mm_setzero_pd, _mm_unpackhi_pd,
    };
    let splat = |v: &[f64; 4]| v.map(|x| _mm_set1_pd(x));
    let (v0, s0, v1, s1, v2, s2) = (
        splat(&w[0].value),
        splat(&w[0].slope),
        splat(&w[1].value),
        splat(&w[1].slope),
        splat(&w[2].value),
        splat(&w[2].slope),
    );
    let mut value = [0.0; Q];
    let mut grad = [[0.0; 3]; Q];
    for lane in (0..Q).step_by(2) {
        let zero = _mm_setzero_pd();
        let (mut total, mut total_d0, mut total_d1, mut total_d2) = (zero, zero, zero, zero);
        for a in 0..4 {
            let (mut plane, mut plane_d1, mut plane_d2) = (zero, zero, zero);
            for b in 0..4 {
                let row = rows[4 * a + b];
                let (mut line, mut line_d2) = (zero, zero);
                for c in 0..4 {
                    let node = _mm_set_pd(row[c][lane + 1], row[c][lane]);
                    line = _mm_add_pd(line, _mm_mul_pd(v2[c], node));
                    line_d2 = _mm_add_pd(line_d2, _mm_mul_pd(s2[c], node));
                }
                plane = _mm_add_pd(plane, _mm_mul_pd(v1[b], line));
                plane_d1 = _mm_add_pd(plane_d1, _mm_mul_pd(s1[b], line));
                plane_d2 = _mm_add_pd(plane_d2, _mm_mul_pd(v1[b], line_d2));
            }
            total = _mm_add_pd(total, _mm_mul_pd(v0[a], plane));
            total_d0 = _mm_add_pd(total_d0, _mm_mul_pd(s0[a], plane));
            total_d1 = _mm_add_pd(total_d1, _mm_mul_pd(v0[a], plane_d1));
            total_d2 = _mm_add_pd(total_d2, _mm_mul_pd(v0[a], plane_d2));
        }
        let low = |v| _mm_cvtsd_f64(v);
        let high = |v| _mm_cvtsd_f64(_mm_unpackhi_pd(v, v));
        value[lane] = low(total);
        value[lane + 1] = high(total);
        grad[lane] = [low(total_d0), low(total_d1), low(total_d2)];
        grad[lane + 1] = [high(total_d0), high(total_d1), high(total_d2)];
    }
    (value, grad)
}

/// The same contraction four quantities at a time with fused multiply-adds.
#[cfg(target_arch = "x86_64")]
#[target_feature(enable = "avx2,fma")]
fn contract_avx2<const Q: usize>(w: &[Weights; 3], rows: &[&[[f64; Q]; 4]; 16]) -> ([f64; Q], [[f64; 3]; Q]) {
    use std::arch::x86_64::{
        __m256d, _mm256_fmadd_pd, _mm256_mul_pd, _mm256_set_pd, _mm256_set1_pd, _mm256_setzero_pd,
        _mm256_storeu_pd,
    };
    let splat = |v: &[f64; 4]| v.map(|x| _mm256_set1_pd(x));
    let (v0, s0, v1, s1, v2, s2) = (
        splat(&w[0].value),
        splat(&w[0].slope),
        splat(&w[1].value),
        splat(&w[1].slope),
        splat(&w[2].value),
        splat(&w[2].slope),
    );
    let mut value = [0.0; Q];
    let mut grad = [[0.0; 3]; Q];
    for lane in (0..Q).step_by(4) {
        let zero = _mm256_setzero_pd();
        let (mut total, mut total_d0, mut total_d1, mut total_d2) = (zero, zero, zero, zero);
        for a in 0..4 {
            let (mut plane, mut plane_d1, mut plane_d2) = (zero, zero, zero);
            for b in 0..4 {
                let row = rows[4 * a + b];
                let node = |c: usize| {
                    _mm256_set_pd(row[c][lane + 3], row[c][lane + 2], row[c][lane + 1], row[c][lane])
                };
                let first = node(0);
                let mut line = _mm256_mul_pd(v2[0], first);
                let mut line_d2 = _mm256_mul_pd(s2[0], first);
                for c in 1..4 {
                    let n = node(c);
                    line = _mm256_fmadd_pd(v2[c], n, line);
                    line_d2 = _mm256_fmadd_pd(s2[c], n, line_d2);
                }
                plane = _mm256_fmadd_pd(v1[b], line, plane);
                plane_d1 = _mm256_fmadd_pd(s1[b], line, plane_d1);
                plane_d2 = _mm256_fmadd_pd(v1[b], line_d2, plane_d2);
            }
            total = _mm256_fmadd_pd(v0[a], plane, total);
            total_d0 = _mm256_fmadd_pd(s0[a], plane, total_d0);
            total_d1 = _mm256_fmadd_pd(v0[a], plane_d1, total_d1);
            total_d2 = _mm256_fmadd_pd(v0[a], plane_d2, total_d2);
        }
        let out = |v: __m256d| {
            let mut o = [0.0; 4];
            unsafe { _mm256_storeu_pd(o.as_mut_ptr(), v) };
            o
        };
        let (t, d0, d1, d2) = (out(total), out(total_d0), out(total_d1), out(total_d2));
        for k in 0..4 {
            value[lane + k] = t[k];
            grad[lane + k] = [d0[k], d1[k], d2[k]];
        }
    }
    (value, grad)
}

/// The same contraction in plain arithmetic, in the same order.
#[cfg(any(test, not(target_arch = "x86_64")))]
fn contract<const Q: usize>(w: &[Weights; 3], rows: &[&[[f64; Q]; 4]; 16]) -> ([f64; Q], [[f64; 3]; Q]) {
    let mut value = [0.0; Q];
    let mut grad = [[0.0; 3]; Q];
    for q in 0..Q {
        let (mut total, mut total_d0, mut total_d1, mut total_d2) = (0.0, 0.0, 0.0, 0.0);
        for a in 0..4 {
            let (mut plane, mut plane_d1, mut plane_d2) = (0.0, 0.0, 0.0);
            for b in 0..4 {
                let row = rows[4 * a + b];
                let (mut line, mut line_d2) = (0.0, 0.0);
                for c in 0..4 {
                    line += w[2].value[c] * row[c][q];
                    line_d2 += w[2].slope[c] * row[c][q];
                }
                plane += w[1].value[b] * line;
                plane_d1 += w[1].slope[b] * line;
                plane_d2 += w[1].value[b] * line_d2;
            }
            total += w[0].value[a] * plane;
            total_d0 += w[0].slope[a] * plane;
            total_d1 += w[0].value[a] * plane_d1;
            total_d2 += w[0].value[a] * plane_d2;
        }
        value[q] = total;
        grad[q] = [total_d0, total_d1, total_d2];
    }
    (value, grad)
}

/// A two-index table looked up bilinearly, extrapolated linearly from the end
/// intervals as NLDM tables are. Values are stored with the second index fastest.
#[derive(Clone, Debug, PartialEq)]
pub struct Bilinear {
    pub index1: Vec<f64>,
    pub index2: Vec<f64>,
    pub values: Vec<f64>,
}

impl Bilinear {
    pub fn new(index1: Vec<f64>, index2: Vec<f64>, values: Vec<f64>) -> Result<Bilinear> {
        for (name, index) in [("index_1", &index1), ("index_2", &index2)] {
            if index.is_empty() {
                bail!("table {name} is empty");
            }
            if let Some(bad) = index.iter().find(|p| !p.is_finite()) {
                bail!("table {name} holds {bad}");
            }
            if let Some(i) = (1..index.len()).find(|&i| index[i] <= index[i - 1]) {
                bail!("table {name} is not increasing at entry {i} ({} after {})", index[i], index[i - 1]);
            }
        }
        if values.len() != index1.len() * index2.len() {
            bail!("table has {} values for {} by {} indices", values.len(), index1.len(), index2.len());
        }
        if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
            bail!("table holds the value {bad}");
        }
        Ok(Bilinear { index1, index2, values })
    }

    pub fn eval(&self, x1: f64, x2: f64) -> f64 {
        let (i, t) = linear_position(&self.index1, x1);
        let (j, u) = linear_position(&self.index2, x2);
        let n2 = self.index2.len();
        let at = |a: usize, b: usize| self.values[a * n2 + b];
        let i1 = (i + 1).min(self.index1.len() - 1);
        let j1 = (j + 1).min(n2 - 1);
        let low = at(i, j) + (at(i, j1) - at(i, j)) * u;
        let high = at(i1, j) + (at(i1, j1) - at(i1, j)) * u;
        low + (high - low) * t
    }
}

/// Left node and fraction within the interval that holds x, or the end interval
/// beyond the grid, so the fraction may fall outside [0, 1].
fn linear_position(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() == 1 {
        return (0, 0.0);
    }
    let above = index.partition_point(|&p| p <= x);
    let i = above.clamp(1, index.len() - 1) - 1;
    (i, (x - index[i]) / (index[i + 1] - index[i]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * (1.0 + b.abs())
    }

    #[test]
    fn hermite_basis_reproduces_a_cubic_with_exact_slopes() {
        let f = |x: f64| 0.7 - 1.3 * x + 2.1 * x * x - 0.9 * x * x * x;
        let df = |x: f64| -1.3 + 4.2 * x - 2.7 * x * x;
        let (x0, x1) = (0.4, 1.15);
        let h = x1 - x0;
        for x in [0.4, 0.55, 0.9, 1.1, 1.15] {
            let (b, db) = hermite_basis((x - x0) / h);
            let value = b[0] * f(x0) + b[1] * h * df(x0) + b[2] * f(x1) + b[3] * h * df(x1);
            let slope = (db[0] * f(x0) + db[2] * f(x1)) / h + db[1] * df(x0) + db[3] * df(x1);
            assert!(close(value, f(x), 1e-13), "{x}: {value} against {}", f(x));
            assert!(close(slope, df(x), 1e-13), "{x}: {slope} against {}", df(x));
        }
    }

    fn quadratic(x: f64) -> (f64, f64) {
        (1.5 - 0.8 * x + 0.35 * x * x, -0.8 + 0.7 * x)
    }

    #[test]
    fn axis_weights_are_exact_for_a_quadratic_on_an_uneven_grid() {
        let axis = Axis::new(vec![-2.0, -1.0, -0.5, -0.3, 0.0, 0.1, 0.4]).unwrap();
        let nodes: Vec<f64> = axis.points().iter().map(|&x| quadratic(x).0).collect();
        // first interval, a step change of spacing, last interval, and beyond each end
        for x in [-1.9, -1.3, -0.62, -0.31, 0.05, 0.33, 0.4, -2.1, 0.45] {
            let w = axis.weights(x);
            let value: f64 = (0..4).map(|k| w.value[k] * nodes[w.start + k]).sum();
            let slope: f64 = (0..4).map(|k| w.slope[k] * nodes[w.start + k]).sum();
            assert!(close(value, quadratic(x).0, 1e-12), "{x}: {value}");
            assert!(close(slope, quadratic(x).1, 1e-12), "{x}: {slope}");
        }
    }

    #[test]
    fn axis_hits_node_values_and_is_c1_at_nodes() {
        let axis = Axis::new(vec![0.0, 0.1, 0.3, 0.35, 1.0]).unwrap();
        let nodes = [0.2, -1.0, 4.0, 0.5, 3.0];
        let eval = |x: f64| {
            let w = axis.weights(x);
            let v: f64 = (0..4).map(|k| w.value[k] * nodes[w.start + k]).sum();
            let d: f64 = (0..4).map(|k| w.slope[k] * nodes[w.start + k]).sum();
            (v, d)
        };
        for (i, &x) in axis.points().iter().enumerate() {
            assert!(close(eval(x).0, nodes[i], 1e-13));
        }
        for &x in &axis.points()[1..4] {
            let (below, above) = (eval(x - 1e-9), eval(x + 1e-9));
            assert!((below.1 - above.1).abs() < 1e-5, "slope jumps at {x}: {} {}", below.1, above.1);
        }
    }

    #[test]
    fn interval_lookup_agrees_with_a_search() {
        let axis = Axis::new(vec![-2.4, -2.3, -0.5, -0.48, -0.46, 0.0, 1e-3, 2.4]).unwrap();
        let search = |x: f64| axis.points().partition_point(|&p| p <= x).clamp(1, axis.len() - 1) - 1;
        let mut x = -2.6;
        while x < 2.6 {
            assert_eq!(axis.interval(x), search(x), "{x}");
            x += 0.000_37;
        }
        for &p in axis.points() {
            for x in [p, p - 1e-12, p + 1e-12] {
                assert_eq!(axis.interval(x), search(x), "{x}");
            }
        }
        assert_eq!(axis.interval(f64::NAN), 0);
    }

    #[test]
    fn axis_rejects_bad_grids() {
        assert!(Axis::new(vec![0.0, 1.0, 2.0]).unwrap_err().0.contains("at least 4"));
        assert!(Axis::new(vec![0.0, 1.0, 1.0, 2.0]).unwrap_err().0.contains("not increasing"));
        assert!(Axis::new(vec![0.0, 2.0, 1.0, 3.0]).unwrap_err().0.contains("not increasing"));
        assert!(Axis::new(vec![0.0, 1.0, f64::NAN, 3.0]).is_err());
    }

    // A product of quadratics plus cross terms, so every corner differs and the
    // finite-difference slopes are exact.
    fn field(x: [f64; 3]) -> ([f64; 2], [[f64; 3]; 2]) {
        let [a, b, c] = x;
        let p = 1.0 + 0.5 * a - 0.2 * a * a;
        let q = -0.3 + 0.9 * b + 0.4 * b * b;
        let r = 2.0 - 0.7 * c + 0.1 * c * c;
        let (dp, dq, dr) = (0.5 - 0.4 * a, 0.9 + 0.8 * b, -0.7 + 0.2 * c);
        let second = a * b - 2.0 * b * c + 0.3 * a * c + c * c;
        (
            [p * q * r, second],
            [[dp * q * r, p * dq * r, p * q * dr], [b + 0.3 * c, a - 2.0 * c, -2.0 * b + 0.3 * a + 2.0 * c]],
        )
    }

    fn table() -> ([Axis; 3], Vec<[f64; 2]>) {
        let axes = [
            Axis::new(vec![-2.4, -1.4, -0.5, -0.3, -0.1, 0.1, 0.3]).unwrap(),
            Axis::new(vec![0.0, 0.2, 0.4, 0.6, 0.8]).unwrap(),
            Axis::new(vec![-1.0, -0.6, -0.1, 0.2, 0.6]).unwrap(),
        ];
        let mut data = Vec::new();
        for &a in axes[0].points() {
            for &b in axes[1].points() {
                for &c in axes[2].points() {
                    data.push(field([a, b, c]).0);
                }
            }
        }
        (axes, data)
    }

    #[test]
    fn tensor3_is_exact_off_grid_in_every_axis() {
        let (axes, data) = table();
        let corners: Vec<f64> = [(0, 0, 0), (6, 4, 4), (0, 4, 0), (6, 0, 4)]
            .iter()
            .map(|&(i, j, k)| data[(i * 5 + j) * 5 + k][0])
            .collect();
        for i in 0..corners.len() {
            for j in 0..i {
                assert!(corners[i] != corners[j]);
            }
        }
        let points = [
            [-1.9, 0.2, -0.6],  // off grid in the first axis only
            [-0.3, 0.33, -0.1], // second axis only
            [-0.5, 0.4, 0.05],  // third axis only
            [0.25, 0.71, 0.47], // last interval of every axis
            [-2.3, 0.05, -0.93],
            [-0.44, 0.5, -0.35],
        ];
        for x in points {
            let (value, grad) = tensor3(&axes, &data, x);
            let (exact, exact_grad) = field(x);
            for q in 0..2 {
                assert!(close(value[q], exact[q], 1e-12), "{x:?} q{q}: {} against {}", value[q], exact[q]);
                for d in 0..3 {
                    assert!(
                        close(grad[q][d], exact_grad[q][d], 1e-11),
                        "{x:?} q{q} d{d}: {} against {}",
                        grad[q][d],
                        exact_grad[q][d]
                    );
                }
            }
        }
    }

    #[cfg(target_arch = "x86_64")]
    #[test]
    fn vector_and_plain_contractions_agree() {
        let axes = [
            Axis::new(vec![0.0, 0.3, 0.5, 0.6, 1.0]).unwrap(),
            Axis::new(vec![-1.0, -0.2, 0.0, 0.7]).unwrap(),
            Axis::new(vec![2.0, 2.1, 2.2, 2.3, 2.5]).unwrap(),
        ];
        // a fixed pseudo-random field
        let mut state = 12345u64;
        let data: Vec<[f64; 4]> = (0..5 * 4 * 5)
            .map(|_| {
                std::array::from_fn(|_| {
                    state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                    (state >> 11) as f64 / (1u64 << 53) as f64 - 0.5
                })
            })
            .collect();
        for x in [[0.1, -0.9, 2.05], [0.95, 0.6, 2.45], [0.55, -0.1, 2.2]] {
            let weights = [axes[0].weights(x[0]), axes[1].weights(x[1]), axes[2].weights(x[2])];
            let rows: [&[[f64; 4]; 4]; 16] = std::array::from_fn(|k| {
                let base = ((weights[0].start + k / 4) * 4 + weights[1].start + k % 4) * 5 + weights[2].start;
                data[base..base + 4].try_into().unwrap()
            });
            let plain = contract(&weights, &rows);
            let vector = unsafe { contract_sse2(&weights, &rows) };
            assert_eq!(vector.0, plain.0);
            assert_eq!(vector.1, plain.1);
            // Fused multiply-adds round differently, so that path agrees to rounding.
            if std::arch::is_x86_feature_detected!("avx2") && std::arch::is_x86_feature_detected!("fma") {
                let fused = unsafe { contract_avx2(&weights, &rows) };
                for q in 0..4 {
                    assert!((fused.0[q] - plain.0[q]).abs() < 1e-14, "{x:?} q{q}");
                    for d in 0..3 {
                        assert!((fused.1[q][d] - plain.1[q][d]).abs() < 1e-12, "{x:?} q{q} d{d}");
                    }
                }
                assert_eq!(tensor3(&axes, &data, x).0, fused.0);
            } else {
                assert_eq!(tensor3(&axes, &data, x).0, plain.0);
            }
        }
    }

    #[test]
    fn tensor3_returns_node_values() {
        let (axes, data) = table();
        let x = [axes[0].points()[3], axes[1].points()[4], axes[2].points()[0]];
        let (value, _) = tensor3(&axes, &data, x);
        assert_eq!(value[0], data[(3 * 5 + 4) * 5][0]);
    }

    fn plane(x: f64, y: f64) -> f64 {
        0.3 + 1.7 * x - 0.6 * y + 2.2 * x * y
    }

    fn bilinear_table() -> Bilinear {
        let index1 = vec![0.01, 0.05, 0.2, 0.9];
        let index2 = vec![0.001, 0.004, 0.03];
        let values = index1.iter().flat_map(|&x| index2.iter().map(move |&y| plane(x, y))).collect();
        Bilinear::new(index1, index2, values).unwrap()
    }

    #[test]
    fn bilinear_is_exact_off_grid_and_extrapolates() {
        let table = bilinear_table();
        let corners = [plane(0.01, 0.001), plane(0.01, 0.03), plane(0.9, 0.001), plane(0.9, 0.03)];
        assert!(corners.iter().enumerate().all(|(i, a)| corners[..i].iter().all(|b| a != b)));
        for (x, y) in
            [(0.03, 0.004), (0.05, 0.02), (0.5, 0.02), (0.7, 0.01), (1.3, 0.05), (0.0, 0.0), (0.5, -0.01)]
        {
            let value = table.eval(x, y);
            assert!(close(value, plane(x, y), 1e-13), "({x}, {y}): {value} against {}", plane(x, y));
        }
    }

    #[test]
    fn bilinear_single_entry_axes() {
        let table = Bilinear::new(vec![0.1], vec![1.0, 2.0], vec![5.0, 7.0]).unwrap();
        assert!(close(table.eval(3.0, 1.5), 6.0, 1e-15));
        assert!(close(table.eval(0.1, 2.5), 8.0, 1e-15));
    }

    #[test]
    fn bilinear_rejects_bad_tables() {
        assert!(Bilinear::new(vec![0.1, 0.2], vec![1.0], vec![1.0]).unwrap_err().0.contains("2 by 1"));
        assert!(Bilinear::new(vec![0.2, 0.1], vec![1.0], vec![1.0, 2.0]).unwrap_err().0.contains("index_1"));
        assert!(Bilinear::new(vec![], vec![1.0], vec![]).is_err());
        assert!(Bilinear::new(vec![0.1], vec![1.0], vec![f64::NAN]).is_err());
    }
}
