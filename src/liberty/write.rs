use super::header::check_ascending;
use super::parse::{Group, Value, number_list};
use crate::bail;
use crate::error::{Error, Result};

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

/// Lines of a written fragment that start with this are template lines, which the merge
/// sorts and writes once ahead of the cells.
pub const TEMPLATE_PREFIX: &str = "    lu_table_template (";

const TABLE_NAMES: [(&str, TableKind); 6] = [
    ("cell_rise", TableKind::Delay),
    ("rise_transition", TableKind::Delay),
    ("cell_fall", TableKind::Delay),
    ("fall_transition", TableKind::Delay),
    ("rise_constraint", TableKind::Constraint),
    ("fall_constraint", TableKind::Constraint),
];

impl Timing {
    fn tables(&self) -> [Option<&Table>; 6] {
        [
            self.cell_rise.as_ref(),
            self.rise_transition.as_ref(),
            self.cell_fall.as_ref(),
            self.fall_transition.as_ref(),
            self.rise_constraint.as_ref(),
            self.fall_constraint.as_ref(),
        ]
    }

    fn table_mut(&mut self, name: &str) -> Option<&mut Option<Table>> {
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

// NUMBER AND TEXT FORMAT

/// Shortest text that reads back as exactly the same f64, never in exponent form.
pub fn fmt_num(x: f64) -> String {
    format!("{x}")
}

/// Numbers are written bare and every other value is quoted.
pub fn quote_value(text: &str) -> String {
    let numeric = text.starts_with(|c: char| c.is_ascii_digit() || matches!(c, '.' | '-' | '+'));
    if numeric && text.parse::<f64>().is_ok_and(f64::is_finite) {
        text.to_string()
    } else {
        format!("\"{text}\"")
    }
}

pub(crate) fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|&x| fmt_num(x))
        .collect::<Vec<_>>()
        .join(", ")
}

/// `index_1`, `index_2` and a two-dimensional `values` block, at the group's indent.
pub(crate) fn write_grid(out: &mut String, pad: &str, index_1: &[f64], index_2: &[f64], rows: &[Vec<f64>]) {
    out.push_str(&format!("{pad}    index_1 (\"{}\");\n", list(index_1)));
    out.push_str(&format!("{pad}    index_2 (\"{}\");\n", list(index_2)));
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", list(row))).collect();
    out.push_str(&format!("{pad}    values ({});\n", rows.join(&format!(", \\\n{pad}        "))));
}

fn indent(depth: usize) -> String {
    " ".repeat(4 * depth)
}

// TEMPLATES

pub fn template_name(kind: TableKind, table: &Table) -> String {
    let stem = match kind {
        TableKind::Delay => "nuvtro_delay",
        TableKind::Constraint => "nuvtro_constraint",
    };
    if table.is_one_dimensional() {
        format!("{stem}_{}", table.index_1.len())
    } else {
        format!("{stem}_{}x{}", table.index_1.len(), table.index_2.len())
    }
}

/// One-line template for a table of this kind and size.
pub fn template_line_for(kind: TableKind, table: &Table) -> String {
    let (first, second) = match kind {
        TableKind::Delay => ("input_net_transition", "total_output_net_capacitance"),
        TableKind::Constraint => ("related_pin_transition", "constrained_pin_transition"),
    };
    let count = |size: usize| {
        (1..=size)
            .map(|n| n.to_string())
            .collect::<Vec<_>>()
            .join(", ")
    };
    let mut line = format!(
        "{TEMPLATE_PREFIX}\"{}\") {{ variable_1 : {first};",
        template_name(kind, table)
    );
    if !table.is_one_dimensional() {
        line.push_str(&format!(" variable_2 : {second};"));
    }
    line.push_str(&format!(" index_1 (\"{}\");", count(table.index_1.len())));
    if !table.is_one_dimensional() {
        line.push_str(&format!(" index_2 (\"{}\");", count(table.index_2.len())));
    }
    line.push_str(" }");
    line
}

pub fn template_line(table: &Table) -> String {
    template_line_for(TableKind::Delay, table)
}

// CELL WRITER

fn push_attribute(out: &mut String, depth: usize, name: &str, text: &str) {
    out.push_str(&format!(
        "{}{name} : {};\n",
        indent(depth),
        quote_value(text)
    ));
}

fn write_table(out: &mut String, depth: usize, name: &str, kind: TableKind, table: &Table) {
    let pad = indent(depth);
    out.push_str(&format!(
        "{pad}{name} (\"{}\") {{\n",
        template_name(kind, table)
    ));
    if table.is_one_dimensional() {
        let column: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        out.push_str(&format!("{pad}    index_1 (\"{}\");\n", list(&table.index_1)));
        out.push_str(&format!("{pad}    values (\"{}\");\n", list(&column)));
    } else {
        write_grid(out, &pad, &table.index_1, &table.index_2, &table.values);
    }
    out.push_str(&format!("{pad}}}\n"));
}

/// Writes any parsed group back as Liberty text.
pub fn write_group(out: &mut String, depth: usize, group: &Group) {
    let pad = indent(depth);
    let args: Vec<String> = group.args.iter().map(|arg| format!("\"{arg}\"")).collect();
    out.push_str(&format!("{pad}{} ({}) {{\n", group.kind, args.join(", ")));
    for (name, value) in &group.attributes {
        let text = match value {
            Value::Number(x) => fmt_num(*x),
            Value::Str(text) => format!("\"{text}\""),
            Value::Word(text) => text.clone(),
        };
        out.push_str(&format!("{pad}    {name} : {text};\n"));
    }
    for (name, values) in &group.complex {
        let args: Vec<String> = values
            .iter()
            .map(|value| match value {
                Value::Number(x) => fmt_num(*x),
                Value::Str(text) => format!("\"{text}\""),
                Value::Word(text) => text.clone(),
            })
            .collect();
        out.push_str(&format!("{pad}    {name} ({});\n", args.join(", ")));
    }
    for child in &group.groups {
        write_group(out, depth + 1, child);
    }
    out.push_str(&format!("{pad}}}\n"));
}

fn check_cell(cell: &Cell) -> Result<()> {
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area {} is not a positive number", cell.area);
    }
    for pin in &cell.pins {
        for value in [pin.capacitance, pin.rise_capacitance, pin.fall_capacitance]
            .into_iter()
            .flatten()
        {
            if !value.is_finite() {
                bail!("pin {} has capacitance {value}", pin.name);
            }
        }
        for timing in &pin.timing {
            for ((name, _), table) in TABLE_NAMES.iter().zip(timing.tables()) {
                if let Some(table) = table {
                    table.check().map_err(|e| {
                        e.context(format!(
                            "pin {} related_pin {} {name}",
                            pin.name, timing.related_pin
                        ))
                    })?;
                }
            }
        }
    }
    Ok(())
}

/// Writes the cell as a library fragment: its template lines, sorted and unique, then the
/// cell group. A table that does not fill its grid with finite numbers is an error.
pub fn write_cell(cell: &Cell) -> Result<String> {
    check_cell(cell).map_err(|e| e.context(format!("cell {}", cell.name)))?;

    let mut templates: Vec<String> = cell
        .pins
        .iter()
        .flat_map(|pin| &pin.timing)
        .flat_map(|timing| TABLE_NAMES.iter().zip(timing.tables()))
        .filter_map(|((_, kind), table)| table.map(|table| template_line_for(*kind, table)))
        .collect();
    templates.sort();
    templates.dedup();
    let mut out = String::new();
    for line in templates {
        out.push_str(&line);
        out.push('\n');
    }

    out.push_str(&format!("    cell (\"{}\") {{\n", cell.name));
    out.push_str(&format!("        area : {};\n", fmt_num(cell.area)));
    for (name, text) in &cell.attributes {
        push_attribute(&mut out, 2, name, text);
    }
    for group in &cell.groups {
        write_group(&mut out, 2, group);
    }

    // POWER PINS
    for pg in &cell.pg_pins {
        out.push_str(&format!("        pg_pin (\"{}\") {{\n", pg.name));
        if let Some(pg_type) = &pg.pg_type {
            push_attribute(&mut out, 3, "pg_type", pg_type);
        }
        push_attribute(&mut out, 3, "voltage_name", &pg.voltage_name);
        if let Some(bias) = &pg.related_bias_pin {
            push_attribute(&mut out, 3, "related_bias_pin", bias);
        }
        if let Some(connection) = &pg.physical_connection {
            push_attribute(&mut out, 3, "physical_connection", connection);
        }
        out.push_str("        }\n");
    }

    // SIGNAL PINS
    for pin in &cell.pins {
        out.push_str(&format!("        pin (\"{}\") {{\n", pin.name));
        push_attribute(&mut out, 3, "direction", &pin.direction);
        let capacitances = [
            ("capacitance", pin.capacitance),
            ("rise_capacitance", pin.rise_capacitance),
            ("fall_capacitance", pin.fall_capacitance),
        ];
        for (name, value) in capacitances {
            if let Some(value) = value {
                out.push_str(&format!("            {name} : {};\n", fmt_num(value)));
            }
        }
        push_attribute(&mut out, 3, "related_power_pin", &pin.related_power_pin);
        push_attribute(&mut out, 3, "related_ground_pin", &pin.related_ground_pin);
        if let Some(function) = &pin.function {
            out.push_str(&format!("            function : \"{function}\";\n"));
        }
        for (name, text) in &pin.attributes {
            push_attribute(&mut out, 3, name, text);
        }
        for timing in &pin.timing {
            out.push_str("            timing () {\n");
            push_attribute(&mut out, 4, "related_pin", &timing.related_pin);
            if !timing.timing_sense.is_empty() {
                push_attribute(&mut out, 4, "timing_sense", &timing.timing_sense);
            }
            push_attribute(&mut out, 4, "timing_type", &timing.timing_type);
            for (name, text) in &timing.attributes {
                push_attribute(&mut out, 4, name, text);
            }
            for ((name, kind), table) in TABLE_NAMES.iter().zip(timing.tables()) {
                if let Some(table) = table {
                    write_table(&mut out, 4, name, *kind, table);
                }
            }
            out.push_str("            }\n");
        }
        out.push_str("        }\n");
    }
    out.push_str("    }\n");
    Ok(out)
}

/// Builds a library the way make does: the header, the sorted unique template lines of
/// every fragment, the fragments without their template lines, and a closing brace.
pub fn merge_library(header: &str, fragments: &[&str]) -> String {
    let mut templates: Vec<&str> = fragments
        .iter()
        .flat_map(|fragment| fragment.lines())
        .filter(|line| line.starts_with(TEMPLATE_PREFIX))
        .collect();
    templates.sort();
    templates.dedup();
    let mut out = header.to_string();
    for line in templates {
        out.push_str(line);
        out.push('\n');
    }
    for fragment in fragments {
        for line in fragment
            .lines()
            .filter(|line| !line.starts_with(TEMPLATE_PREFIX))
        {
            out.push_str(line);
            out.push('\n');
        }
    }
    out.push_str("}\n");
    out
}

// READING A WRITTEN CELL BACK

fn text_attributes(group: &Group, skip: &[&str]) -> Vec<(String, String)> {
    group
        .attributes
        .iter()
        .filter(|(name, _)| !skip.contains(&name.as_str()))
        .map(|(name, value)| (name.clone(), value.text()))
        .collect()
}

fn number(group: &Group, name: &str) -> Result<Option<f64>> {
    match group.attr(name) {
        None => Ok(None),
        Some(Value::Number(x)) => Ok(Some(*x)),
        Some(other) => bail!(
            "{}: {name} is '{}', not a number",
            group.label(),
            other.text()
        ),
    }
}

fn text(group: &Group, name: &str) -> Result<String> {
    group
        .attr_text(name)
        .ok_or_else(|| Error(format!("{}: {name} is missing", group.label())))
}

pub fn read_table(group: &Group) -> Result<Table> {
    let index = |name: &str| super::shipped::index(group, name);
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    let rows = group
        .complex_first("values")
        .ok_or_else(|| Error(format!("{}: values is missing", group.label())))?;
    let rows = rows
        .iter()
        .map(|row| number_list(&row.text()))
        .collect::<Result<Vec<_>>>()
        .map_err(|e| e.context(format!("{} values", group.label())))?;
    let values = if index_2.is_empty() {
        rows.concat().into_iter().map(|x| vec![x]).collect()
    } else {
        rows
    };
    let table = Table {
        index_1,
        index_2,
        values,
    };
    table.check().map_err(|e| e.context(group.label()))?;
    Ok(table)
}

/// Reads a cell group in the form that `write_cell` produces, for checking what was written.
pub fn read_cell(group: &Group) -> Result<Cell> {
    let name = group
        .name()
        .ok_or_else(|| Error(format!("{}: cell has no name", group.label())))?;
    let area = number(group, "area")?
        .ok_or_else(|| Error(format!("{}: area is missing", group.label())))?;
    let mut cell = Cell {
        name: name.to_string(),
        area,
        attributes: text_attributes(group, &["area"]),
        ..Cell::default()
    };
    for child in &group.groups {
        match child.kind.as_str() {
            "pg_pin" => cell.pg_pins.push(PgPin {
                name: child.name().unwrap_or_default().to_string(),
                pg_type: child.attr_text("pg_type"),
                voltage_name: text(child, "voltage_name")?,
                related_bias_pin: child.attr_text("related_bias_pin"),
                physical_connection: child.attr_text("physical_connection"),
            }),
            "pin" => cell.pins.push(read_pin(child)?),
            _ => cell.groups.push(child.clone()),
        }
    }
    Ok(cell)
}

fn read_pin(group: &Group) -> Result<Pin> {
    const FIELDS: [&str; 7] = [
        "direction",
        "capacitance",
        "rise_capacitance",
        "fall_capacitance",
        "related_power_pin",
        "related_ground_pin",
        "function",
    ];
    let mut pin = Pin {
        name: group.name().unwrap_or_default().to_string(),
        direction: text(group, "direction")?,
        capacitance: number(group, "capacitance")?,
        rise_capacitance: number(group, "rise_capacitance")?,
        fall_capacitance: number(group, "fall_capacitance")?,
        related_power_pin: text(group, "related_power_pin")?,
        related_ground_pin: text(group, "related_ground_pin")?,
        function: group.attr_text("function"),
        attributes: text_attributes(group, &FIELDS),
        timing: Vec::new(),
    };
    for child in &group.groups {
        if child.kind != "timing" {
            bail!("{}: unexpected group in a written pin", child.label());
        }
        let mut timing = Timing {
            related_pin: text(child, "related_pin")?,
            timing_sense: child.attr_text("timing_sense").unwrap_or_default(),
            timing_type: text(child, "timing_type")?,
            attributes: text_attributes(child, &["related_pin", "timing_sense", "timing_type"]),
            ..Timing::default()
        };
        for table in &child.groups {
            let slot = timing
                .table_mut(&table.kind)
                .ok_or_else(|| Error(format!("{}: unknown table", table.label())))?;
            *slot = Some(read_table(table)?);
        }
        pin.timing.push(timing);
    }
    Ok(pin)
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

    #[test]
    fn numbers_read_back_exactly() {
        let mut x = 0.123_456_789_f64;
        for step in 0..200 {
            x = (x * 7.391 + 0.017 * step as f64).fract() * 10f64.powi(step % 13 - 8);
            for value in [x, -x] {
                assert_eq!(fmt_num(value).parse::<f64>().unwrap(), value);
                assert!(!fmt_num(value).contains('e'));
            }
        }
        assert_eq!(fmt_num(1e-20).parse::<f64>().unwrap(), 1e-20);
        assert_eq!(fmt_num(0.0), "0");
    }

    #[test]
    fn only_numbers_go_bare() {
        assert_eq!(quote_value("1.5"), "1.5");
        assert_eq!(quote_value("-2e-3"), "-2e-3");
        for word in ["true", "inf", "nan", "-", "1ns", "(!A)", ""] {
            assert_eq!(quote_value(word), format!("\"{word}\""));
        }
    }
}
