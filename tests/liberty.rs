use std::path::PathBuf;
use std::time::Instant;

use nuvtro::liberty::*;

fn kit_file(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root");
    let path = PathBuf::from(root).join("sky130A").join(relative);
    assert!(path.is_file(), "kit file {} is missing", path.display());
    path
}

fn shipped_path() -> PathBuf {
    kit_file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

#[test]
fn reads_the_shipped_library_quickly() {
    let start = Instant::now();
    let library = read_liberty(&shipped_path()).unwrap();
    let seconds = start.elapsed().as_secs_f64();
    eprintln!("shipped library parsed in {seconds:.2} s");
    assert_eq!(library.kind, "library");
    assert!(library.groups_of("cell").count() > 400);
}
