use super::axis::check_ascending;
use super::parse::Group;
use crate::bail;
use crate::error::Result;

/// An NLDM table. A one-dimensional table has an empty index_2 and one value per row.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,     // ns, input or related pin transition
    pub index_2: Vec<f64>,     // pF for delay tables, ns for constraint tables
    pub values: Vec<Vec<f64>>, // ns, [i1][i2]
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: String, // left out when empty
    pub timing_type: String,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
    pub attributes: Vec<(String, String)>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>, // pF
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub function: Option<String>,
    pub attributes: Vec<(String, String)>, // non-numeric, from the shipped cell
    pub timing: Vec<Timing>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: Option<String>,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64, // µm²
    pub attributes: Vec<(String, String)>,
    pub groups: Vec<Group>, // non-numeric groups from the shipped cell, such as ff
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
}

/// Which template variables a table is written with.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TableKind {
    Delay,      // input_net_transition by total_output_net_capacitance
    Constraint, // related_pin_transition by constrained_pin_transition
}

pub(crate) const TABLE_NAMES: [(&str, TableKind); 6] = [
    ("cell_rise", TableKind::Delay),
    ("rise_transition", TableKind::Delay),
    ("cell_fall", TableKind::Delay),
    ("fall_transition", TableKind::Delay),
    ("rise_constraint", TableKind::Constraint),
    ("fall_constraint", TableKind::Constraint),
];

impl Timing {
    pub(crate) fn tables(&self) -> [Option<&Table>; 6] {
        [
            self.cell_rise.as_ref(),
            self.rise_transition.as_ref(),
            self.cell_fall.as_ref(),
            self.fall_transition.as_ref(),
            self.rise_constraint.as_ref(),
            self.fall_constraint.as_ref(),
        ]
    }

    pub(crate) fn table_mut(&mut self, name: &str) -> Option<&mut Option<Table>> {
        Some(match name {
            "cell_rise" => &mut self.cell_rise,
            "rise_transition" => &mut self.rise_transition,
            "cell_fall" => &mut self.cell_fall,
            "fall_transition" => &mut self.fall_transition,
            "rise_constraint" => &mut self.rise_constraint,
            "fall_constraint" => &mut self.fall_constraint,
            _ => return None,
        })
    }
}

impl Table {
    pub fn is_one_dimensional(&self) -> bool {
        self.index_2.is_empty()
    }

    /// Checks that both indices ascend and that the values fill the grid with finite numbers.
    pub fn check(&self) -> Result<()> {
        check_ascending(&self.index_1).map_err(|e| e.context("index_1"))?;
        let columns = if self.is_one_dimensional() {
            1
        } else {
            check_ascending(&self.index_2).map_err(|e| e.context("index_2"))?;
            self.index_2.len()
        };
        if self.values.len() != self.index_1.len()
            || self.values.iter().any(|row| row.len() != columns)
        {
            bail!("values are not {} by {columns}", self.index_1.len());
        }
        let all = self
            .index_1
            .iter()
            .chain(&self.index_2)
            .chain(self.values.iter().flatten());
        if let Some(bad) = all.into_iter().find(|x| !x.is_finite()) {
            bail!("table holds {bad}");
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn square() -> Table {
        Table {
            index_1: vec![0.1, 0.2],
            index_2: vec![0.001, 0.002],
            values: vec![vec![1.0, 2.0], vec![3.0, 4.0]],
        }
    }

    #[test]
    fn table_check_limits() {
        assert!(square().check().is_ok());
        let mut equal = square();
        equal.index_1[1] = 0.1;
        assert!(equal.check().unwrap_err().0.contains("index_1"));
        let mut descending = square();
        descending.index_2 = vec![0.002, 0.001];
        assert!(descending.check().unwrap_err().0.contains("index_2"));
        let mut single = square();
        single.index_1.truncate(1);
        single.values.truncate(1);
        assert!(single.check().unwrap_err().0.contains("two points"));
        let mut ragged = square();
        ragged.values[1].push(5.0);
        assert!(ragged.check().unwrap_err().0.contains("2 by 2"));
        let mut infinite = square();
        infinite.index_2[1] = f64::INFINITY;
        assert!(infinite.check().is_err());
        let one_dimensional = Table {
            index_1: vec![0.1, 0.2],
            index_2: vec![],
            values: vec![vec![1.0], vec![2.0]],
        };
        assert!(one_dimensional.check().is_ok());
        let wide = Table {
            values: vec![vec![1.0, 1.5], vec![2.0, 2.5]],
            ..one_dimensional
        };
        assert!(wide.check().unwrap_err().0.contains("2 by 1"));
    }
}
