mod common;

use std::fmt::Write as _;

use nuvtro::characterise::Setup;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::ngspice;

// An aged bench that ngspice once aborted at the stop time runs to every stop time here.
#[test]
fn aged_bench_completes_over_a_range_of_stop_times() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("tmax");
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
    let (bench, models) = common::bench(&kit, cell, "tt_vtp_p80", &dir);
    let shipped = flow::shipped_library(&kit).unwrap();
    let header = Header::from_library(&shipped).unwrap();
    let driver = flow::HeaderDriver(&header);
    let setup = Setup { bench, models: &models, thresholds: flow::thresholds(&header), driver: &driver };
    let cells = vec![cell.to_string()];
    let (_, arc, _, _) = flow::arcs_with_grids(&kit, &shipped, &cells).unwrap().remove(0);
    let mut stimulus = setup.edge_stimulus(&arc, true, 0.0531e-9, 3.63e-15).unwrap();

    let stops: Vec<f64> = (0..20).map(|k| 10e-9 + k as f64 * 0.5e-9).collect();
    stimulus.stop = stops[0];
    let mut control = String::from(".control\n");
    for (k, stop) in stops.iter().enumerate() {
        writeln!(control, "tran 1e-12 {stop:.6e} 0 {:.6e}", stimulus.tmax).unwrap();
        writeln!(control, "wrdata stop{k}.txt v({})", arc.output.to_lowercase()).unwrap();
        writeln!(control, "destroy all").unwrap();
    }
    control.push_str(".endc");

    let deck = dir.join("tmax.sp");
    std::fs::write(&deck, setup.bench.deck(&stimulus, &control).unwrap()).unwrap();
    ngspice::run(&deck, &dir, &kit).unwrap();
    for (k, stop) in stops.iter().enumerate() {
        let columns = ngspice::read_wrdata(&dir.join(format!("stop{k}.txt"))).unwrap();
        let last = *columns[0].last().unwrap();
        assert!((last - stop).abs() < 1e-15, "run {k} ended at {last} s, not {stop} s");
    }
}
