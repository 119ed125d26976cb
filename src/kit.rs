use std::path::PathBuf;

use crate::error::Result;

/// Paths into the installed sky130A kit.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// From $PDK_ROOT/sky130A; an error names what is missing.
    pub fn from_env() -> Result<Kit> {
        todo!("kit")
    }
}
