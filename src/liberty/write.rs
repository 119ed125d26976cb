use super::format::{fmt_num, list, quote_value, write_grid};
use super::model::{Cell, TABLE_NAMES, Table, TableKind};
use super::parse::{Group, Value};
use crate::bail;
use crate::error::Result;

/// Lines of a written fragment that start with this are template lines, which the merge
/// sorts and writes once ahead of the cells.
pub const TEMPLATE_PREFIX: &str = "    lu_table_template (";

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
