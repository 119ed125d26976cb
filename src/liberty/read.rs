use super::model::{Cell, PgPin, Pin, Table, Timing};
use super::parse::{Group, Value, number_list};
use crate::bail;
use crate::error::{Error, Result};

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

pub(crate) fn index(group: &Group, name: &str) -> Result<Vec<f64>> {
    match group.complex_first(name) {
        None => Ok(Vec::new()),
        Some(args) => {
            let joined: Vec<String> = args.iter().map(Value::text).collect();
            number_list(&joined.join(","))
                .map_err(|e| e.context(format!("{} {name}", group.label())))
        }
    }
}

pub fn read_table(group: &Group) -> Result<Table> {
    let index_1 = index(group, "index_1")?;
    let index_2 = index(group, "index_2")?;
    let rows = group.number_rows("values")?;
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
