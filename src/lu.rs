use std::collections::{BTreeMap, BTreeSet, HashMap};

/// Pivot a plan picks: at least this share of the largest entry left in its column.
pub const PLAN_THRESHOLD: f64 = 0.1;

/// Pivot a reused plan accepts: at least this share of the largest entry below it in its
/// column. ngspice's Sparse takes the same ratio (pivrel).
pub const REUSE_THRESHOLD: f64 = 1e-3;

/// Largest entry a reused plan may leave in its factor, over the matrix's largest. Pivots that
/// each pass REUSE_THRESHOLD can still compound into a factor that has lost every digit.
pub const REUSE_GROWTH: f64 = 1e6;

/// LU factorisation of a matrix of fixed pattern whose pivot order and fill are found once, by
/// Markowitz's rule with threshold pivoting, and then reused while every pivot stays sound. The
/// elimination is then a fixed list of multiply-adds on the slots of the factor.
pub struct PlannedLu {
    n: usize,
    pattern: Vec<(usize, usize)>, // (column, row) of each value, as the caller gives them
    plan: Option<Plan>,
    lu: Vec<f64>,
    work: Vec<f64>,
    pub plans: usize,
}

struct Plan {
    scatter: Vec<usize>, // slot of each pattern entry
    slots: usize,
    row_of: Vec<usize>,    // original row of pivot k
    column_of: Vec<usize>, // original column of pivot k
    pivot: Vec<usize>,     // slot of pivot k
    // Pivot k's entries below it in its column are lower[lower_start[k]..lower_start[k + 1]],
    // with their positions in lower_rows, and those right of it in its row are laid out the
    // same way. The targets of its elimination follow row by row.
    lower_start: Vec<usize>,
    lower: Vec<usize>,
    lower_rows: Vec<usize>,
    upper_start: Vec<usize>,
    upper: Vec<usize>,
    upper_columns: Vec<usize>,
    target_start: Vec<usize>,
    targets: Vec<usize>,
}

impl Plan {
    fn operations(&self) -> usize {
        self.targets.len()
    }
}

pub enum Outcome {
    Solved,
    Singular,
}

impl PlannedLu {
    pub fn new(n: usize, pattern: &[(usize, usize)]) -> PlannedLu {
        PlannedLu { n, pattern: pattern.to_vec(), plan: None, lu: Vec::new(), work: vec![0.0; n], plans: 0 }
    }

    /// Multiply-adds of one factorisation under the current plan.
    pub fn operations(&self) -> Option<usize> {
        self.plan.as_ref().map(Plan::operations)
    }

    /// Solves A x = rhs in place. A plan whose pivot has gone bad is dropped and the matrix is
    /// planned afresh from its own values.
    pub fn solve(&mut self, values: &[f64], rhs: &mut [f64]) -> Outcome {
        if self.plan.is_some() && self.factor(values, true) {
            self.substitute(rhs);
            return Outcome::Solved;
        }
        match plan(self.n, &self.pattern, values) {
            Some(plan) => {
                self.plans += 1;
                self.lu = vec![0.0; plan.slots];
                self.plan = Some(plan);
            }
            None => {
                self.plan = None;
                return Outcome::Singular;
            }
        }
        if !self.factor(values, false) {
            self.plan = None;
            return Outcome::Singular;
        }
        self.substitute(rhs);
        Outcome::Solved
    }

    /// Numeric factorisation under the plan, false where a pivot fails its check or, for a
    /// reused plan, where the factor has grown past REUSE_GROWTH.
    fn factor(&mut self, values: &[f64], reused: bool) -> bool {
        let plan = self.plan.as_ref().unwrap();
        let lu = &mut self.lu;
        lu.fill(0.0);
        let mut largest_entry = 0.0f64;
        for (&slot, &v) in plan.scatter.iter().zip(values) {
            lu[slot] = v;
            largest_entry = largest_entry.max(v.abs());
        }
        for k in 0..self.n {
            let pivot = lu[plan.pivot[k]];
            let lower = &plan.lower[plan.lower_start[k]..plan.lower_start[k + 1]];
            let largest = lower.iter().fold(0.0f64, |m, &s| m.max(lu[s].abs()));
            if !(pivot.abs() > 0.0 && pivot.is_finite() && pivot.abs() >= REUSE_THRESHOLD * largest) {
                return false;
            }
            let upper = &plan.upper[plan.upper_start[k]..plan.upper_start[k + 1]];
            let targets = &plan.targets[plan.target_start[k]..plan.target_start[k + 1]];
            if upper.is_empty() {
                for &s in lower {
                    lu[s] /= pivot;
                }
                continue;
            }
            for (&s, row_targets) in lower.iter().zip(targets.chunks_exact(upper.len())) {
                let l = lu[s] / pivot;
                lu[s] = l;
                for (&u, &t) in upper.iter().zip(row_targets) {
                    lu[t] -= l * lu[u];
                }
            }
        }
        !reused || lu.iter().all(|v| v.abs() <= REUSE_GROWTH * largest_entry)
    }

    fn substitute(&mut self, rhs: &mut [f64]) {
        let plan = self.plan.as_ref().unwrap();
        let lu = &self.lu;
        let y = &mut self.work;

        // forward, L unit lower in pivot order
        for k in 0..self.n {
            y[k] = rhs[plan.row_of[k]];
        }
        for k in 0..self.n {
            let yk = y[k];
            if yk != 0.0 {
                let range = plan.lower_start[k]..plan.lower_start[k + 1];
                for (&s, &i) in plan.lower[range.clone()].iter().zip(&plan.lower_rows[range]) {
                    y[i] -= lu[s] * yk;
                }
            }
        }

        // backward
        for k in (0..self.n).rev() {
            let mut sum = y[k];
            let range = plan.upper_start[k]..plan.upper_start[k + 1];
            for (&s, &j) in plan.upper[range.clone()].iter().zip(&plan.upper_columns[range]) {
                sum -= lu[s] * y[j];
            }
            y[k] = sum / lu[plan.pivot[k]];
        }
        for k in 0..self.n {
            rhs[plan.column_of[k]] = y[k];
        }
    }
}

// PLANNING

/// Pivot order and fill by Markowitz's rule on the active submatrix, taking only pivots of at
/// least PLAN_THRESHOLD of their column's largest entry. None for a singular matrix.
fn plan(n: usize, pattern: &[(usize, usize)], values: &[f64]) -> Option<Plan> {
    // active rows hold (column, value); columns hold the rows with an entry
    let mut rows: Vec<BTreeMap<usize, f64>> = vec![BTreeMap::new(); n];
    let mut columns: Vec<Vec<usize>> = vec![Vec::new(); n];
    for (&(c, r), &v) in pattern.iter().zip(values) {
        rows[r].insert(c, v);
        columns[c].push(r);
    }
    let mut column_done = vec![false; n];
    let mut row_count: Vec<usize> = rows.iter().map(BTreeMap::len).collect();
    let mut order: Vec<(usize, usize)> = Vec::with_capacity(n);

    for _ in 0..n {
        // candidate columns: the fewest entries first
        let mut candidates: Vec<(usize, usize)> =
            (0..n).filter(|&c| !column_done[c]).map(|c| (columns[c].len(), c)).collect();
        candidates.sort_unstable();
        let mut best: Option<(usize, f64, usize, usize)> = None; // (cost, -ratio, row, column)
        for &(count, c) in candidates.iter().take(4) {
            let largest = columns[c].iter().fold(0.0f64, |m, &r| m.max(rows[r][&c].abs()));
            if !(largest > 0.0) {
                continue;
            }
            for &r in &columns[c] {
                let v = rows[r][&c].abs();
                if v < PLAN_THRESHOLD * largest {
                    continue;
                }
                let cost = (row_count[r] - 1) * (count - 1);
                let ratio = v / largest;
                let better = match best {
                    None => true,
                    Some((bc, br, brow, bcol)) => (cost, -ratio, r, c) < (bc, br, brow, bcol),
                };
                if better {
                    best = Some((cost, -ratio, r, c));
                }
            }
        }
        let (_, _, pr, pc) = best?;
        let pivot = rows[pr][&pc];
        if !(pivot.abs() > 0.0 && pivot.is_finite()) {
            return None;
        }

        // eliminate column pc from the other active rows
        let upper: Vec<(usize, f64)> = rows[pr].iter().filter(|(c, _)| **c != pc).map(|(c, v)| (*c, *v)).collect();
        let lower: Vec<usize> = columns[pc].iter().copied().filter(|&r| r != pr).collect();
        for &r in &lower {
            let l = rows[r].remove(&pc).unwrap() / pivot;
            row_count[r] -= 1;
            for &(c, u) in &upper {
                let entry = rows[r].entry(c).or_insert_with(|| {
                    columns[c].push(r);
                    row_count[r] += 1;
                    0.0
                });
                *entry -= l * u;
            }
        }
        for &(c, _) in &upper {
            columns[c].retain(|&r| r != pr);
        }
        rows[pr].clear();
        column_done[pc] = true;
        columns[pc].clear();
        order.push((pr, pc));
    }
    build(n, pattern, &order)
}

/// Static structure of the factor in pivot order from the order alone: the fill of each step is
/// the product of its lower and upper sets.
fn build(n: usize, pattern: &[(usize, usize)], order: &[(usize, usize)]) -> Option<Plan> {
    let mut row_position = vec![usize::MAX; n];
    let mut column_position = vec![usize::MAX; n];
    for (k, &(r, c)) in order.iter().enumerate() {
        row_position[r] = k;
        column_position[c] = k;
    }

    // nonzeros in pivot order, rows as sets of columns
    let mut structure: Vec<BTreeSet<usize>> = vec![Default::default(); n];
    for &(c, r) in pattern {
        structure[row_position[r]].insert(column_position[c]);
    }
    let mut columns_below: Vec<BTreeSet<usize>> = vec![Default::default(); n];
    for (i, row) in structure.iter().enumerate() {
        for &j in row {
            if i > j {
                columns_below[j].insert(i);
            }
        }
    }
    for k in 0..n {
        let upper: Vec<usize> = structure[k].range(k + 1..).copied().collect();
        let lower: Vec<usize> = columns_below[k].iter().copied().collect();
        for &i in &lower {
            for &j in &upper {
                if structure[i].insert(j) && i > j {
                    columns_below[j].insert(i);
                }
            }
        }
    }

    // slots
    let mut slot_of: HashMap<(usize, usize), usize> = HashMap::new();
    let mut slots = 0;
    for (i, row) in structure.iter().enumerate() {
        for &j in row {
            slot_of.insert((i, j), slots);
            slots += 1;
        }
    }
    let scatter = pattern.iter().map(|&(c, r)| slot_of[&(row_position[r], column_position[c])]).collect();
    let mut plan = Plan {
        scatter,
        slots,
        row_of: order.iter().map(|&(r, _)| r).collect(),
        column_of: order.iter().map(|&(_, c)| c).collect(),
        pivot: Vec::with_capacity(n),
        lower_start: vec![0],
        lower: Vec::new(),
        lower_rows: Vec::new(),
        upper_start: vec![0],
        upper: Vec::new(),
        upper_columns: Vec::new(),
        target_start: vec![0],
        targets: Vec::new(),
    };
    for k in 0..n {
        plan.pivot.push(*slot_of.get(&(k, k))?);
        let below: Vec<usize> = columns_below[k].iter().copied().collect();
        let right: Vec<usize> = structure[k].range(k + 1..).copied().collect();
        plan.lower.extend(below.iter().map(|&i| slot_of[&(i, k)]));
        plan.upper.extend(right.iter().map(|&j| slot_of[&(k, j)]));
        for &i in &below {
            for &j in &right {
                plan.targets.push(slot_of[&(i, j)]);
            }
        }
        plan.lower_rows.extend(below);
        plan.upper_columns.extend(right);
        plan.lower_start.push(plan.lower.len());
        plan.upper_start.push(plan.upper.len());
        plan.target_start.push(plan.targets.len());
    }
    Some(plan)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Pattern and values of a dense row-major matrix, zeros left out.
    fn sparse(rows: &[&[f64]]) -> (Vec<(usize, usize)>, Vec<f64>) {
        let mut entries: Vec<((usize, usize), f64)> = Vec::new();
        for (r, row) in rows.iter().enumerate() {
            for (c, &v) in row.iter().enumerate() {
                if v != 0.0 {
                    entries.push(((c, r), v));
                }
            }
        }
        entries.sort_by(|a, b| a.0.cmp(&b.0));
        entries.into_iter().unzip()
    }

    fn product(rows: &[&[f64]], x: &[f64]) -> Vec<f64> {
        rows.iter().map(|row| row.iter().zip(x).map(|(a, b)| a * b).sum()).collect()
    }

    fn solved(lu: &mut PlannedLu, values: &[f64], rhs: &[f64]) -> Vec<f64> {
        let mut x = rhs.to_vec();
        assert!(matches!(lu.solve(values, &mut x), Outcome::Solved));
        x
    }

    fn close(a: &[f64], b: &[f64]) -> bool {
        a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-12 * (1.0 + y.abs()))
    }

    #[test]
    fn solves_a_circuit_matrix_with_a_zero_diagonal() {
        // two nodes and a voltage source branch, whose row and column have no diagonal
        let rows: [&[f64]; 3] = [&[2e-3, -1e-3, 1.0], &[-1e-3, 3e-3, 0.0], &[1.0, 0.0, 0.0]];
        let (pattern, values) = sparse(&rows);
        let x = [1.8, 0.6, -2.4e-3];
        let mut lu = PlannedLu::new(3, &pattern);
        assert!(close(&solved(&mut lu, &values, &product(&rows, &x)), &x));
        assert_eq!(lu.plans, 1);
    }

    #[test]
    fn plan_is_reused_while_its_pivots_hold() {
        let rows: [&[f64]; 4] = [&[4.0, 1.0, 0.0, 0.0], &[1.0, 5.0, 2.0, 0.0], &[0.0, 2.0, 6.0, 1.0], &[0.0, 0.0, 1.0, 7.0]];
        let (pattern, values) = sparse(&rows);
        let x = [1.0, -2.0, 3.0, -4.0];
        let mut lu = PlannedLu::new(4, &pattern);
        assert!(close(&solved(&mut lu, &values, &product(&rows, &x)), &x));

        // other values on the same pattern, every pivot still sound
        let scaled: Vec<f64> = values.iter().enumerate().map(|(k, v)| v * (1.0 + 0.1 * k as f64)).collect();
        let mut dense = [[0.0; 4]; 4];
        for (&(c, r), &v) in pattern.iter().zip(&scaled) {
            dense[r][c] = v;
        }
        let rows2: Vec<&[f64]> = dense.iter().map(|r| &r[..]).collect();
        assert!(close(&solved(&mut lu, &scaled, &product(&rows2, &x)), &x));
        assert_eq!(lu.plans, 1);

        // a tridiagonal matrix fills nothing
        assert_eq!(lu.operations(), Some(3));
    }

    #[test]
    fn bad_pivot_after_planning_is_planned_afresh() {
        // The plan takes the diagonal. A diagonal entry that then falls to 1e-4 of the entry
        // below it, under REUSE_THRESHOLD, must not be used as a pivot.
        let rows: [&[f64]; 2] = [&[1.0, 1.0], &[0.5, 2.0]];
        let (pattern, values) = sparse(&rows);
        let x = [0.25, -1.5];
        let mut lu = PlannedLu::new(2, &pattern);
        assert!(close(&solved(&mut lu, &values, &product(&rows, &x)), &x));
        assert_eq!(lu.plans, 1);

        for (small, replanned) in [(0.5 * 1.01e-3, 1), (0.5 * 0.99e-3, 2)] {
            let rows: [&[f64]; 2] = [&[small, 1.0], &[0.5, 2.0]];
            let (_, values) = sparse(&rows);
            let mut lu = PlannedLu::new(2, &pattern);
            solved(&mut lu, &[1.0, 0.5, 1.0, 2.0], &[1.0, 1.0]);
            let got = solved(&mut lu, &values, &product(&rows, &x));
            assert!(close(&got, &x), "{small:e}: {got:?}");
            assert_eq!(lu.plans, replanned, "{small:e}");
        }
    }

    #[test]
    fn reused_plan_whose_factor_grows_is_planned_afresh() {
        // Pivots p on the diagonal, 1 below each and 1 down the last column. With p just over
        // REUSE_THRESHOLD every pivot passes its check, and the last column grows as (1/p)^k.
        for n in [6, 8] {
            let build = |p: f64| {
                let mut dense = vec![vec![0.0; n]; n];
                for k in 0..n {
                    dense[k][k] = p;
                    dense[k][n - 1] = 1.0;
                    if k + 1 < n {
                        dense[k + 1][k] = 1.0;
                    }
                }
                dense
            };
            let planned = build(2.0);
            let rows: Vec<&[f64]> = planned.iter().map(|r| &r[..]).collect();
            let (pattern, values) = sparse(&rows);
            let mut lu = PlannedLu::new(n, &pattern);
            let x: Vec<f64> = (0..n).map(|k| 1.0 + k as f64).collect();
            assert!(close(&solved(&mut lu, &values, &product(&rows, &x)), &x));
            assert_eq!(lu.plans, 1);

            let steep = build(1.001e-3);
            let rows: Vec<&[f64]> = steep.iter().map(|r| &r[..]).collect();
            let (_, values) = sparse(&rows);
            let got = solved(&mut lu, &values, &product(&rows, &x));
            assert!(got.iter().zip(&x).all(|(a, b)| (a - b).abs() <= 1e-9 * b.abs()), "n = {n}: {got:?}");
            assert_eq!(lu.plans, 2, "n = {n}");
        }
    }

    #[test]
    fn singular_matrix_is_refused() {
        let rows: [&[f64]; 2] = [&[1.0, 2.0], &[2.0, 4.0]];
        let (pattern, values) = sparse(&rows);
        let mut lu = PlannedLu::new(2, &pattern);
        let mut x = vec![1.0, 1.0];
        assert!(matches!(lu.solve(&values, &mut x), Outcome::Singular));

        // a column with no entry at all
        let mut lu = PlannedLu::new(2, &[(0, 0), (0, 1)]);
        assert!(matches!(lu.solve(&[1.0, 1.0], &mut x), Outcome::Singular));
    }

    #[test]
    fn fill_of_an_arrow_matrix_follows_the_pivot_order() {
        // An arrow with its dense row and column first fills the whole matrix if pivoted first;
        // Markowitz takes the sparse rows first and fills nothing.
        let n = 6;
        let mut dense = vec![vec![0.0; n]; n];
        for k in 0..n {
            dense[k][k] = 4.0 + k as f64;
            dense[0][k] += 1.0;
            dense[k][0] += 1.0;
        }
        let rows: Vec<&[f64]> = dense.iter().map(|r| &r[..]).collect();
        let (pattern, values) = sparse(&rows);
        let x: Vec<f64> = (0..n).map(|k| k as f64 - 2.5).collect();
        let mut lu = PlannedLu::new(n, &pattern);
        assert!(close(&solved(&mut lu, &values, &product(&rows, &x)), &x));
        assert_eq!(lu.operations(), Some(n - 1));
    }
}
