mod common;

use std::time::Instant;

use nuvtro::bench;
use nuvtro::chain;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::netlist::{self, Shift};
use nuvtro::solver;
use nuvtro::spice;
use nuvtro::unseen;

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__nand2_1"];

fn template() -> String {
    std::fs::read_to_string(common::root().join("tests/cases/chain/chain.sp")).unwrap()
}

fn plain_netlists(kit: &Kit, name: &str) -> std::path::PathBuf {
    let dir = common::scratch(name);
    let shift = Shift::from_corner("tt").unwrap();
    for cell in CELLS {
        netlist::write_netlist(&kit.cell_spice().unwrap(), cell, &shift, &dir.join(format!("{cell}.spice"))).unwrap();
    }
    dir
}

// The committed deck is filled from the header's thresholds and driver, with nothing left over.
#[test]
fn chain_deck_takes_the_header_thresholds() {
    let kit = Kit::from_env().unwrap();
    let header = Header::from_library(&flow::shipped_library(&kit).unwrap()).unwrap();
    let netlists = plain_netlists(&kit, "chain_deck");
    let deck = chain::deck(&template(), &kit.models_lib().unwrap(), &netlists, &header).unwrap();

    assert!(!deck.contains('{'), "{deck}");
    assert!(deck.contains("trig v(in) val=0.900000 rise=1 targ v(n1) val=0.900000 fall=1"), "{deck}");
    assert!(deck.contains("trig v(n4) val=0.360000 rise=1 targ v(n4) val=1.440000 rise=1"), "{deck}");
    assert!(deck.contains("cload out 0 5.000000000e-15"), "{deck}");
    assert_eq!(deck.matches(".meas tran ").count(), 4 * chain::STAGES);

    // the shipped ramp reaches the rail 0.1 ns / 0.6 after it starts
    let ramp = header.driver_ramp(0.1, true).unwrap();
    assert!((ramp.last().unwrap().0 - 0.1 / 0.6).abs() < 1e-6, "{ramp:?}");
}

#[test]
fn chain_deck_with_an_unknown_field_or_no_netlist_fails() {
    let kit = Kit::from_env().unwrap();
    let header = Header::from_library(&flow::shipped_library(&kit).unwrap()).unwrap();
    let netlists = plain_netlists(&kit, "chain_deck_bad");
    let models = kit.models_lib().unwrap();

    let unknown = template().replace("cload out 0 {load}", "cload out 0 {fanout_load}");
    let message = chain::deck(&unknown, &models, &netlists, &header).unwrap_err().0;
    assert!(message.contains("{fanout_load}"), "{message}");

    std::fs::remove_file(netlists.join("sky130_fd_sc_hd__nand2_1.spice")).unwrap();
    let message = chain::deck(&template(), &models, &netlists, &header).unwrap_err().0;
    assert!(message.contains("sky130_fd_sc_hd__nand2_1.spice"), "{message}");
}

// The deck that `nuvtro chain` fills and runs in ngspice, run again in the solver. Every
// stage's delay and slew, both output edges, must agree within the unseen-point limit.
#[test]
fn chain_ngspice_figures_match_the_solver() {
    let started = Instant::now();
    let kit = Kit::from_env().unwrap();
    let header = Header::from_library(&flow::shipped_library(&kit).unwrap()).unwrap();
    let netlists = plain_netlists(&kit, "chain_solver_netlists");
    let out = common::scratch("chain_solver");
    let case = common::root().join("tests/cases/chain");
    let reference = chain::run_ngspice(&kit, &case, &header, &netlists, &out).unwrap();

    // SOLVER RUN OF THE SAME DECK
    let deck = std::fs::read_to_string(out.join("chain.sp")).unwrap();
    let circuit = spice::parse_deck(&deck, &out).unwrap();
    let cells: Vec<_> = CELLS.iter().map(|c| (netlists.join(format!("{c}.spice")), c.to_string())).collect();
    let models = flow::models_for(&cells, &kit, &common::cache()).unwrap();
    let wave = solver::transient(&circuit, &models).unwrap();

    // STAGE BY STAGE
    let thresholds = flow::thresholds(&header);
    let nodes = ["in", "n1", "n2", "n3", "n4", "out"];
    let mut misses = Vec::new();
    println!("stage edge | delay ngspice solver error | slew ngspice solver error");
    for stage in 1..=chain::STAGES {
        let input = wave.node(nodes[stage - 1]).unwrap();
        let output = wave.node(nodes[stage]).unwrap();
        for rising in [true, false] {
            let edge = if rising { "rise" } else { "fall" };
            let solver = bench::measure_edge(&wave.time, input, output, !rising, rising, &thresholds).unwrap();
            let ngspice = reference[&(stage, rising)];
            let (delay_error, delay_ok) = unseen::within(solver.delay, ngspice.delay);
            let (slew_error, slew_ok) = unseen::within(solver.transition, ngspice.slew);
            println!(
                "{stage} {edge} | {:.3} ps {:.3} ps {:+.3} ps ({:+.2} %) | {:.3} ps {:.3} ps {:+.3} ps ({:+.2} %)",
                ngspice.delay * 1e12,
                solver.delay * 1e12,
                delay_error * 1e12,
                delay_error / ngspice.delay * 100.0,
                ngspice.slew * 1e12,
                solver.transition * 1e12,
                slew_error * 1e12,
                slew_error / ngspice.slew * 100.0
            );
            if !delay_ok {
                misses.push(format!("stage {stage} {edge} delay {:+.2} %", delay_error / ngspice.delay * 100.0));
            }
            if !slew_ok {
                misses.push(format!("stage {stage} {edge} slew {:+.2} %", slew_error / ngspice.slew * 100.0));
            }
        }
    }
    println!("solver steps {}, run time {:.1} s", wave.stats.accepted, started.elapsed().as_secs_f64());
    assert!(misses.is_empty(), "outside {} % or {} ps: {}", unseen::LIMIT_PERCENT, unseen::LIMIT_PS, misses.join(", "));
}
