use super::model::PgPin;
use super::parse::{Group, Value};
use super::read::index;
use crate::bail;
use crate::error::{Error, Result};

/// Non-table facts of one pin of a shipped cell.
#[derive(Clone, Debug, PartialEq)]
pub struct ShippedPin {
    pub name: String,
    pub direction: String,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub function: Option<String>,
    pub clock: Option<bool>,
    pub max_transition: Option<f64>,       // ns
    pub attributes: Vec<(String, String)>, // every other non-numeric attribute, ready for Pin::attributes
}

/// Index grids of one shipped timing table.
#[derive(Clone, Debug, PartialEq)]
pub struct ShippedIndex {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>, // empty for a one-dimensional table
}

pub fn shipped_cell<'a>(library: &'a Group, cell: &str) -> Result<&'a Group> {
    library.group("cell", cell).ok_or_else(|| {
        Error(format!(
            "cell {cell} is not in library {}",
            library.name().unwrap_or("?")
        ))
    })
}

fn text_of(value: &Value) -> Option<String> {
    match value {
        Value::Number(_) => None,
        Value::Str(text) | Value::Word(text) => Some(text.clone()),
    }
}

/// Non-numeric cell attributes such as always_on, cell_footprint, is_isolation_cell and
/// the driver waveform names. Area and leakage are numbers and are left out.
pub fn shipped_cell_attributes(cell: &Group) -> Vec<(String, String)> {
    cell.attributes
        .iter()
        .filter_map(|(name, value)| text_of(value).map(|text| (name.clone(), text)))
        .collect()
}

/// Sequential groups (ff, latch, statetable) that Yosys and OpenSTA need for the function
/// of a register. They hold no numbers.
pub fn shipped_cell_groups(cell: &Group) -> Result<Vec<Group>> {
    let mut groups = Vec::new();
    for group in cell
        .groups
        .iter()
        .filter(|g| matches!(g.kind.as_str(), "ff" | "latch" | "ff_bank" | "statetable"))
    {
        if let Some((name, _)) = group
            .attributes
            .iter()
            .find(|(_, value)| matches!(value, Value::Number(_)))
        {
            bail!(
                "{}: numeric attribute {name} in a function group",
                group.label()
            );
        }
        groups.push(group.clone());
    }
    Ok(groups)
}

pub fn shipped_pg_pins(cell: &Group) -> Result<Vec<PgPin>> {
    cell.groups_of("pg_pin")
        .map(|group| {
            Ok(PgPin {
                name: group.name().unwrap_or_default().to_string(),
                pg_type: group.attr_text("pg_type"),
                voltage_name: group
                    .attr_text("voltage_name")
                    .ok_or_else(|| Error(format!("{}: voltage_name is missing", group.label())))?,
                related_bias_pin: group.attr_text("related_bias_pin"),
                physical_connection: group.attr_text("physical_connection"),
            })
        })
        .collect()
}

pub fn shipped_pins(cell: &Group) -> Result<Vec<ShippedPin>> {
    const FIELDS: [&str; 4] = [
        "direction",
        "related_power_pin",
        "related_ground_pin",
        "function",
    ];
    cell.groups_of("pin")
        .map(|group| {
            let clock = match group.attr_text("clock").as_deref() {
                None => None,
                Some("true") => Some(true),
                Some("false") => Some(false),
                Some(other) => bail!("{}: clock is '{other}'", group.label()),
            };
            let max_transition = match group.attr("max_transition") {
                None => None,
                Some(Value::Number(x)) => Some(*x),
                Some(other) => bail!("{}: max_transition is '{}'", group.label(), other.text()),
            };
            Ok(ShippedPin {
                name: group.name().unwrap_or_default().to_string(),
                direction: group
                    .attr_text("direction")
                    .ok_or_else(|| Error(format!("{}: direction is missing", group.label())))?,
                related_power_pin: group.attr_text("related_power_pin"),
                related_ground_pin: group.attr_text("related_ground_pin"),
                function: group.attr_text("function"),
                clock,
                max_transition,
                attributes: shipped_cell_attributes(group)
                    .into_iter()
                    .filter(|(name, _)| !FIELDS.contains(&name.as_str()))
                    .collect(),
            })
        })
        .collect()
}

/// Index grids of a shipped timing table, picked by pin, related pin and table name
/// (cell_rise, rise_constraint, ...). Give the timing_type when the pin has more than one
/// timing group for that related pin, as D of a flip-flop has for setup and hold.
pub fn shipped_index(
    cell: &Group,
    pin: &str,
    related_pin: &str,
    timing_type: Option<&str>,
    table: &str,
) -> Result<ShippedIndex> {
    let cell_name = cell.name().unwrap_or("?");
    let pin_group = cell
        .group("pin", pin)
        .ok_or_else(|| Error(format!("cell {cell_name} has no pin {pin}")))?;
    let timings: Vec<&Group> = pin_group
        .groups_of("timing")
        .filter(|timing| timing.attr_text("related_pin").as_deref() == Some(related_pin))
        .filter(|timing| {
            timing_type.is_none() || timing.attr_text("timing_type").as_deref() == timing_type
        })
        .collect();
    let arc = format!("cell {cell_name} pin {pin} related_pin {related_pin}");
    let timing = match timings.as_slice() {
        [one] => *one,
        [] => bail!(
            "{arc}: no timing group{}",
            timing_type
                .map(|t| format!(" of type {t}"))
                .unwrap_or_default()
        ),
        many => {
            let types: Vec<String> = many
                .iter()
                .map(|t| t.attr_text("timing_type").unwrap_or_default())
                .collect();
            bail!(
                "{arc}: {} timing groups ({}), name the timing_type",
                many.len(),
                types.join(", ")
            )
        }
    };
    let group = timing
        .groups_of(table)
        .next()
        .ok_or_else(|| Error(format!("{arc}: no {table} table")))?;
    let index_1 = index(group, "index_1")?;
    if index_1.is_empty() {
        bail!("{arc}: {table} has no index_1");
    }
    Ok(ShippedIndex {
        index_1,
        index_2: index(group, "index_2")?,
    })
}

/// Cell area in µm² from the SIZE line of the cell's MACRO in a LEF file.
pub fn lef_area(lef_text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for (number, line) in lef_text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name] if inside && *name == cell => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |text: &str| {
                    text.parse::<f64>()
                        .ok()
                        .filter(|x| x.is_finite() && *x > 0.0)
                };
                return match (parse(width), parse(height)) {
                    (Some(width), Some(height)) => Ok(width * height),
                    _ => bail!(
                        "LEF line {}: SIZE of {cell} is garbled: {}",
                        number + 1,
                        line.trim()
                    ),
                };
            }
            ["SIZE", ..] if inside => bail!(
                "LEF line {}: SIZE of {cell} is garbled: {}",
                number + 1,
                line.trim()
            ),
            _ => {}
        }
    }
    bail!("LEF: no SIZE for MACRO {cell}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_area_reads_the_named_macro_only() {
        let lef = "MACRO cell_16\n  SIZE 11.04 BY 2.72 ;\nEND cell_16\nMACRO cell_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND cell_1\n";
        assert!((lef_area(lef, "cell_1").unwrap() - 3.7536).abs() < 1e-12);
        assert!((lef_area(lef, "cell_16").unwrap() - 30.0288).abs() < 1e-12);
        assert!(
            lef_area(lef, "cell_2")
                .unwrap_err()
                .0
                .contains("no SIZE for MACRO cell_2")
        );
        let garbled = "MACRO c\n  SIZE 1.38 BY x ;\nEND c\n";
        assert!(lef_area(garbled, "c").unwrap_err().0.contains("line 2"));
        let short = "MACRO c\n  SIZE 1.38 ;\nEND c\n";
        assert!(lef_area(short, "c").is_err());
        let no_size = "MACRO c\n  CLASS CORE ;\nEND c\nMACRO d\n  SIZE 1 BY 1 ;\nEND d\n";
        assert!(lef_area(no_size, "c").is_err());
    }
}
