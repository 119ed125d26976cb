use std::path::{Path, PathBuf};

use crate::bail;
use crate::error::Result;

pub const KIT_NAME: &str = "sky130A";
pub const LIBRARY: &str = "sky130_fd_sc_hd";

/// Paths into the installed sky130A kit.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit under $PDK_ROOT. An unset or empty PDK_ROOT is an error.
    pub fn from_env() -> Result<Kit> {
        Kit::under(std::env::var_os("PDK_ROOT"))
    }

    fn under(pdk_root: Option<std::ffi::OsString>) -> Result<Kit> {
        let pdk_root = match pdk_root {
            Some(value) if !value.is_empty() => PathBuf::from(value),
            _ => bail!("PDK_ROOT is not set, so the {KIT_NAME} kit cannot be found"),
        };
        Kit::at(&pdk_root.join(KIT_NAME))
    }

    /// A kit at an explicit folder, which must exist.
    pub fn at(root: &Path) -> Result<Kit> {
        if !root.is_dir() {
            bail!("kit folder {} does not exist", root.display());
        }
        Ok(Kit { root: root.to_path_buf() })
    }

    fn file(&self, relative: &str) -> Result<PathBuf> {
        let path = self.root.join(relative);
        if !path.is_file() {
            bail!("kit file {} is missing", path.display());
        }
        Ok(path)
    }

    pub fn models_lib(&self) -> Result<PathBuf> {
        self.file("libs.tech/combined/sky130.lib.spice")
    }

    pub fn spiceinit(&self) -> Result<PathBuf> {
        self.file("libs.tech/ngspice/spinit")
    }

    pub fn cell_spice(&self) -> Result<PathBuf> {
        self.file(&format!("libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"))
    }

    pub fn liberty(&self, corner: &str) -> Result<PathBuf> {
        self.file(&format!("libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner}.lib"))
    }

    pub fn verilog(&self) -> Result<PathBuf> {
        self.file(&format!("libs.ref/{LIBRARY}/verilog/{LIBRARY}.v"))
    }

    pub fn lef(&self) -> Result<PathBuf> {
        self.file(&format!("libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("nuvtro-kit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn unset_pdk_root_is_an_error() {
        let message = Kit::under(None).unwrap_err().0;
        assert!(message.contains("PDK_ROOT is not set"), "{message}");
        let message = Kit::under(Some("".into())).unwrap_err().0;
        assert!(message.contains("PDK_ROOT is not set"), "{message}");
    }

    #[test]
    fn missing_kit_folder_is_an_error() {
        let dir = scratch("absent");
        let message = Kit::at(&dir.join("nokit")).unwrap_err().0;
        assert!(message.contains("nokit") && message.contains("does not exist"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn missing_kit_file_names_the_file() {
        let dir = scratch("files");
        let kit = Kit::at(&dir).unwrap();
        let message = kit.models_lib().unwrap_err().0;
        assert!(message.contains("libs.tech/combined/sky130.lib.spice"), "{message}");
        assert!(message.contains("missing"), "{message}");
        let message = kit.liberty("tt_025C_1v80").unwrap_err().0;
        assert!(message.contains("sky130_fd_sc_hd__tt_025C_1v80.lib"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn present_kit_files_resolve() {
        let dir = scratch("present");
        let spinit = dir.join("libs.tech/ngspice/spinit");
        std::fs::create_dir_all(spinit.parent().unwrap()).unwrap();
        std::fs::write(&spinit, "set ngbehavior=hsa\n").unwrap();
        let kit = Kit::at(&dir).unwrap();
        assert_eq!(kit.spiceinit().unwrap(), spinit);
        assert!(kit.verilog().is_err());
        assert!(kit.lef().is_err());
        assert!(kit.cell_spice().is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
