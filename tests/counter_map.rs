mod common;

use std::path::PathBuf;

use nuvtro::counter::synth::{self, ISOLATION};

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases/counter").join(name)
}

fn sample() -> PathBuf {
    common::root().join("lib/nuvtro_tt_025C_1v80.lib")
}

// The committed sample holds two combinational cells only, so Yosys itself must stop at the
// first isolation cell that the RTL instantiates. A missing yosys fails here too.
#[test]
fn yosys_stops_on_a_cell_the_sample_lacks() {
    let out = common::scratch("counter_map_yosys");
    let template = std::fs::read_to_string(common::root().join("synth/counter.ys")).unwrap();
    let cells: Vec<&str> = ISOLATION.iter().map(|(_, cell)| *cell).collect();
    let script = synth::script(&template, &sample(), &case("counter.v"), &out.join("counter.v"), &cells).unwrap();
    let script_file = out.join("counter.ys");
    std::fs::write(&script_file, script).unwrap();

    let error = synth::run_yosys(&script_file, &out.join("yosys.log")).unwrap_err().to_string();
    assert!(error.contains("counter.ys"), "{error}");
    assert!(error.contains("sky130_fd_sc_hd__lpflow_isobufsrc_2' referenced in module `\\counter'"), "{error}");
    assert!(!out.join("counter.v").exists());
    let log = std::fs::read_to_string(out.join("yosys.log")).unwrap();
    assert!(synth::check_log(&log).is_err());
}

#[test]
fn the_sample_cannot_map_the_counter() {
    let out = common::scratch("counter_map_sample");
    let error = synth::map(&common::root().join("synth/counter.ys"), &case("counter.v"), &sample(), &out).unwrap_err().to_string();
    assert!(error.contains("flip-flop"), "{error}");
    for (_, cell) in ISOLATION {
        assert!(error.contains(cell), "{error}");
    }
}

#[test]
fn a_missing_corner_library_fails_naming_it() {
    let out = common::scratch("counter_map_corners");
    let lib_dir = common::root().join("lib");
    let error = synth::map_corners(&common::root().join("synth/counter.ys"), &case("counter.v"), &lib_dir, "nuvtro_tt_025C_1v80", &["tt_vtn_m80"], &out)
        .unwrap_err()
        .to_string();
    assert!(error.contains("nuvtro_tt_025C_1v80_vtn_m80.lib"), "{error}");
}
