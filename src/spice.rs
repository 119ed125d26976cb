use std::path::Path;

use crate::circuit::Circuit;
use crate::error::Result;

/// Parse a deck (with .include followed relative to `dir`) and flatten it.
pub fn parse_deck(text: &str, dir: &Path) -> Result<Circuit> {
    let _ = (text, dir);
    todo!("spice parser")
}
