mod common;

use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::physics::{self, CORNERS};
use nuvtro::unseen::Point;

// The derates that the shift-physics check reports from build/lib, against the ratio of two
// ngspice runs at the same table point. clkinvkapwr_1 at tt_vtn_p80 has rise and fall derates
// 20 % apart at its middle point, so 2 % catches a swapped edge as well as a factor of 2.
#[test]
fn reported_derate_matches_ngspice() {
    let kit = Kit::from_env().unwrap();
    let root = common::root();
    let dir = common::scratch("derate");
    let check =
        physics::run(&root.join("build/lib"), "nuvtro_tt_025C_1v80", &root.join("build/netlist/tt"), &dir.join("physics")).unwrap();
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
    let arc = check.arcs.iter().find(|a| a.cell == cell && a.arc == "A->Y").expect("clkinvkapwr_1 A->Y in the check");
    let corner = CORNERS.iter().position(|c| c.name == "tt_vtn_p80").unwrap();
    let reported = arc.middle[corner];

    let point = |output_rising: bool, dvtn_mv: f64| Point {
        cell: cell.to_string(),
        input: "A".to_string(),
        output: "Y".to_string(),
        output_rising,
        slew: reported.slew * 1e-9,
        load: reported.load * 1e-12,
        dvtn_mv,
        dvtp_mv: 0.0,
    };
    let points = vec![point(true, 0.0), point(false, 0.0), point(true, 80.0), point(false, 80.0)];
    let run = flow::run_unseen(&kit, &points, &common::cache(), &dir, &dir.join("runs")).unwrap();
    let delay = |rising: bool, dvtn: f64| {
        run.outcomes.iter().find(|o| o.point.output_rising == rising && o.point.dvtn_mv == dvtn).unwrap().ngspice.delay
    };
    let ngspice_rise = delay(true, 80.0) / delay(true, 0.0);
    let ngspice_fall = delay(false, 80.0) / delay(false, 0.0);
    println!(
        "clkinvkapwr_1 A->Y at tt_vtn_p80, slew {} ns, load {} pF: rise {:.4} reported, {:.4} ngspice; fall {:.4} reported, {:.4} ngspice",
        reported.slew, reported.load, reported.rise, ngspice_rise, reported.fall, ngspice_fall
    );
    assert!((reported.rise / ngspice_rise - 1.0).abs() < 0.02, "rise {} against {ngspice_rise}", reported.rise);
    assert!((reported.fall / ngspice_fall - 1.0).abs() < 0.02, "fall {} against {ngspice_fall}", reported.fall);
    assert!((ngspice_fall - ngspice_rise).abs() > 0.1, "the edges must differ for the swap to show");
}
