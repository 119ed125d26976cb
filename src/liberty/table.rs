use super::axis::interval;
use super::model::Table;

/// Bilinear interpolation in slew (index_1) and load (index_2), extended linearly past the
/// grid from the end intervals as OpenSTA does for NLDM tables. A one-dimensional table is
/// interpolated in index_1 only and ignores the load. An axis of one point holds its value.
/// The table must pass `Table::check`.
pub fn lookup(table: &Table, slew: f64, load: f64) -> f64 {
    assert!(
        !table.index_1.is_empty() && !table.values.is_empty(),
        "lookup on an empty table"
    );
    let (row, row_fraction) = position(&table.index_1, slew);
    let value_at = |row: usize| -> f64 {
        if table.is_one_dimensional() {
            return table.values[row][0];
        }
        let (column, fraction) = position(&table.index_2, load);
        let line = &table.values[row];
        let near = line[column];
        let far = line.get(column + 1).copied().unwrap_or(near);
        near + fraction * (far - near)
    };
    let near = value_at(row);
    if table.index_1.len() == 1 {
        return near;
    }
    let far = value_at(row + 1);
    near + row_fraction * (far - near)
}

fn position(axis: &[f64], x: f64) -> (usize, f64) {
    if axis.len() == 1 {
        (0, 0.0)
    } else {
        interval(axis, x)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // value = 1 + 2 s + 10 c + 5 s c is reproduced exactly by bilinear interpolation
    fn plane(slew: f64, load: f64) -> f64 {
        1.0 + 2.0 * slew + 10.0 * load + 5.0 * slew * load
    }

    fn grid() -> Table {
        let index_1 = vec![0.01, 0.05, 0.2, 1.5];
        let index_2 = vec![0.0005, 0.002, 0.01, 0.1];
        let values = index_1
            .iter()
            .map(|&s| index_2.iter().map(|&c| plane(s, c)).collect())
            .collect();
        Table {
            index_1,
            index_2,
            values,
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    #[test]
    fn on_and_off_the_grid() {
        let table = grid();
        for &(slew, load) in &[
            (0.05, 0.01),
            (0.03, 0.004),
            (0.7, 0.05),
            (1.2, 0.03),
            (0.1, 0.09),
        ] {
            assert!(
                close(lookup(&table, slew, load), plane(slew, load)),
                "{slew} {load}"
            );
        }
    }

    #[test]
    fn off_grid_in_one_interval_with_unequal_corners() {
        // corners of the last interval in both axes: 3, 7, 11, 29
        let table = Table {
            index_1: vec![0.0, 1.0, 2.0],
            index_2: vec![0.0, 1.0, 3.0],
            values: vec![
                vec![0.0, 1.0, 2.0],
                vec![1.0, 3.0, 7.0],
                vec![2.0, 11.0, 29.0],
            ],
        };
        // s = 1.25 is a quarter into [1, 2], c = 2.5 three quarters into [1, 3]
        let expected =
            0.75 * 0.25 * 3.0 + 0.75 * 0.75 * 7.0 + 0.25 * 0.25 * 11.0 + 0.25 * 0.75 * 29.0;
        assert!(close(lookup(&table, 1.25, 2.5), expected));
        // the mirrored point must differ, so the axes cannot be swapped unnoticed
        let mirrored =
            0.25 * 0.25 * 3.0 + 0.25 * 0.75 * 7.0 + 0.75 * 0.25 * 11.0 + 0.75 * 0.75 * 29.0;
        assert!(close(lookup(&table, 1.75, 2.5), mirrored));
        assert!(!close(expected, mirrored));
        // off the grid in one axis at a time
        assert!(close(lookup(&table, 0.5, 1.0), 2.0));
        assert!(close(lookup(&table, 2.0, 2.0), 20.0));
    }

    #[test]
    fn extends_the_end_intervals_linearly() {
        let table = grid();
        for &(slew, load) in &[
            (3.0, 0.05),
            (0.001, 0.05),
            (0.5, 0.2),
            (0.5, 0.0001),
            (2.0, 0.3),
            (0.0, 0.0),
        ] {
            assert!(
                close(lookup(&table, slew, load), plane(slew, load)),
                "{slew} {load}"
            );
        }
        // a curved table shows that the last interval, not the whole axis, sets the slope
        let curved = Table {
            index_1: vec![0.0, 1.0, 2.0],
            index_2: vec![],
            values: vec![vec![0.0], vec![1.0], vec![4.0]],
        };
        assert!(close(lookup(&curved, 3.0, 123.0), 7.0));
        assert!(close(lookup(&curved, -1.0, 0.0), -1.0));
        assert!(close(lookup(&curved, 1.5, 0.0), 2.5));
    }
}
