mod common;

use std::collections::BTreeMap;

use nuvtro::counter::path::{self, Function};
use nuvtro::counter::{self, Corner, mapped, report};
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::netlist::{self, Shift};

fn case(name: &str) -> String {
    std::fs::read_to_string(common::root().join("tests/cases/counter").join(name)).unwrap()
}

/// Rise and fall capacitance of the library that timed the kept reports, in fF.
const CAPACITANCE: [(&str, &str, f64, f64); 11] = [
    ("nand2_1", "A", 2.0567, 2.0567),
    ("nand2_1", "B", 2.0295, 1.9989),
    ("lpflow_clkinvkapwr_1", "A", 2.4526, 2.4523),
    ("lpflow_inputiso0n_1", "A", 1.0900, 1.0902),
    ("lpflow_inputiso0n_1", "SLEEP_B", 1.0716, 1.0515),
    ("lpflow_inputiso1p_1", "A", 1.0903, 1.0907),
    ("lpflow_inputiso1p_1", "SLEEP", 1.0768, 1.0833),
    ("lpflow_isobufsrc_2", "A", 1.0902, 1.0905),
    ("lpflow_isobufsrc_2", "SLEEP", 4.0489, 4.0814),
    ("dfxtp_1", "CLK", 1.3301, 1.3309),
    ("dfxtp_1", "D", 1.0901, 1.0902),
];

/// The kept tt map of the counter at tt, on plain netlists written for the test, with the
/// kit's library telling the register apart.
fn corner<'a>(kit: &'a Kit, design: &'a mapped::Design, name: &str) -> Corner<'a> {
    let shipped = flow::shipped_library(kit).unwrap();
    let netlists = common::scratch(name);
    let shift = Shift::from_corner("tt").unwrap();
    for cell in design.cell_counts().keys() {
        netlist::write_netlist(&kit.cell_spice().unwrap(), cell, &shift, &netlists.join(format!("{cell}.spice"))).unwrap();
    }
    // the kept report was timed on our tt library, whose pin capacitances the deck is checked against
    let mut views = counter::cell_views(kit, design, &shipped, &netlists).unwrap();
    for (cell, pin, rise, fall) in CAPACITANCE {
        views.get_mut(&format!("sky130_fd_sc_hd__{cell}")).unwrap().capacitance.insert(pin.to_string(), (rise * 1e-15, fall * 1e-15));
    }
    Corner {
        kit,
        name: "tt".to_string(),
        design,
        views,
        header: Header::from_library(&shipped).unwrap(),
        port_loads: counter::port_loads(&case("counter.sdc"), &design.outputs).unwrap(),
        cache: common::cache(),
    }
}

fn kept_path(corner: &Corner, file: &str, name: &str) -> report::PathReport {
    let cells: Vec<String> = corner.views.keys().cloned().collect();
    report::parse(&case(file), &cells).unwrap().into_iter().find(|p| p.name == name).unwrap()
}

// nand2_1's arcs from the kit's Verilog model against its truth table as this test states it:
// Y falls only with A and B high, so each input is sensitised by the other held high.
#[test]
fn nand_side_levels_from_the_kit_model() {
    let kit = Kit::from_env().unwrap();
    let design = mapped::read(&case("mapped_tt.v")).unwrap();
    let corner = corner(&kit, &design, "counter_views");
    let Function::Logic { arcs, .. } = &corner.views["sky130_fd_sc_hd__nand2_1"].function else { panic!("nand2_1 is not logic") };
    let found: BTreeMap<String, (Vec<(String, bool)>, bool)> = arcs.iter().map(|a| (a.input.clone(), (a.side.clone(), a.positive))).collect();
    let hand = BTreeMap::from([
        ("A".to_string(), (vec![("B".to_string(), true)], false)),
        ("B".to_string(), (vec![("A".to_string(), true)], false)),
    ]);
    assert_eq!(found, hand);
    assert!(matches!(corner.views["sky130_fd_sc_hd__dfxtp_1"].function, Function::Register(_)));
}

// The worst path's deck in the solver switches every net once. The same deck with one side
// input of the path at its controlling level stops the path there, and the check fails.
#[test]
fn wrong_side_level_fails_the_path_check() {
    let kit = Kit::from_env().unwrap();
    let design = mapped::read(&case("mapped_tt.v")).unwrap();
    let corner = corner(&kit, &design, "counter_netlists");
    let report = kept_path(&corner, "report_tt.txt", "worst");
    let out = common::scratch("counter_side");
    let plan = path::plan(&design, &report, &corner.views, &corner.port_loads).unwrap();

    let right = corner.solver(&plan, &out).unwrap();
    let error = (plan.sta_delay - right.path) / right.path * 100.0;
    println!("worst path: OpenSTA {:.2} ps, solver {:.2} ps ({error:+.2} %)", plan.sta_delay * 1e12, right.path * 1e12);
    assert!(error.abs() < 10.0);

    // _45_ is a NAND whose A input holds count[3]
    let mut wrong = plan.clone();
    assert_eq!(wrong.held.insert("n_count_3_".to_string(), false), Some(true));
    let message = corner.solver(&wrong, &out).unwrap_err().to_string();
    assert!(message.contains("net n__3_ crosses mid-swing 0 times"), "{message}");
}

// OpenSTA times _67_'s Q rising back to its own D rising, but with every side input at its
// sensitising level D follows Q, so D is low before the edge and the register cannot launch
// the reported edge. The deck runs, and the switching check refuses the path.
#[test]
fn register_that_cannot_launch_its_own_path_fails_the_check() {
    let kit = Kit::from_env().unwrap();
    let design = mapped::read(&case("mapped_tt.v")).unwrap();
    let corner = corner(&kit, &design, "counter_loop_netlists");
    let report = kept_path(&corner, "self_loop_tt.txt", "self_loop");
    let plan = path::plan(&design, &report, &corner.views, &corner.port_loads).unwrap();
    let message = corner.solver(&plan, &common::scratch("counter_loop")).unwrap_err().to_string();
    assert!(message.contains("net n_count_1_ crosses mid-swing 0 times"), "{message}");
}
