// Each test file uses only some of these helpers.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use nuvtro::bench::Bench;
use nuvtro::circuit::Models;
use nuvtro::device;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::netlist::{self, Shift};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Device tables shared with the main build, so tests sweep nothing that make has swept.
pub fn cache() -> PathBuf {
    root().join("build/devices")
}

pub fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/test").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Aged netlist, bench and tables of one cell at one corner.
pub fn bench(kit: &Kit, cell: &str, corner: &str, dir: &Path) -> (Bench, Models) {
    let shift = Shift::from_corner(corner).unwrap();
    let path = netlist::netlist_path(dir, cell, &shift).unwrap();
    netlist::write_netlist(&kit.cell_spice().unwrap(), cell, &shift, &path).unwrap();
    let models = flow::models_for(&[(path.clone(), cell.to_string())], kit, &cache()).unwrap();
    let bench = Bench::new(cell, corner, &path, &kit.models_lib().unwrap(), device::SIM_OPTIONS).unwrap();
    (bench, models)
}

/// Every cell of the library; the seven combinational ones come first, in the order the
/// point list holds them.
pub const LIBRARY_CELLS: [&str; 8] = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_isobufsrc_2",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__dfxtp_1",
];

pub const COMBINATIONAL_CELLS: &[&str] = LIBRARY_CELLS.split_at(7).0;
