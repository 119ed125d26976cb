mod header;
mod parse;
mod shipped;
mod table;
mod write;

pub use header::{DriverWaveform, Header, OperatingConditions, Template, write_header};
pub use parse::{Group, Value, number_list, parse_liberty};
pub use shipped::{
    ShippedIndex, ShippedPin, lef_area, shipped_cell, shipped_cell_attributes, shipped_cell_groups,
    shipped_index, shipped_pg_pins, shipped_pins,
};
pub use table::lookup;
pub use write::{
    Cell, PgPin, Pin, TEMPLATE_PREFIX, Table, TableKind, Timing, fmt_num, merge_library,
    quote_value, read_cell, read_table, template_line, template_line_for, template_name,
    write_cell, write_group,
};

use crate::error::{Context, Result};
use std::path::Path;

/// Reads and parses a Liberty file, naming the file in any error.
pub fn read_liberty(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).context(path.display())?;
    parse_liberty(&text).context(path.display())
}
