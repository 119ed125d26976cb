mod axis;
mod format;
mod header;
mod model;
mod parse;
mod read;
mod shipped;
mod table;
mod write;

pub use format::{fmt_num, quote_value};
pub use header::{DriverWaveform, Header, OperatingConditions, Template, write_header};
pub use model::{Cell, PgPin, Pin, Table, TableKind, Timing};
pub use parse::{Group, Value, number_list, parse_liberty};
pub use read::{read_cell, read_table};
pub use shipped::{
    ShippedIndex, ShippedPin, lef_area, shipped_cell, shipped_cell_attributes, shipped_cell_groups,
    shipped_index, shipped_pg_pins, shipped_pins,
};
pub use table::lookup;
pub use write::{
    TEMPLATE_PREFIX, merge_library, template_line, template_line_for, template_name, write_cell,
    write_group,
};

use crate::error::{Context, Result};
use std::path::Path;

/// Reads and parses a Liberty file, naming the file in any error.
pub fn read_liberty(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).context(path.display())?;
    parse_liberty(&text).context(path.display())
}
