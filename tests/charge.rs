mod common;

use nuvtro::characterise::Setup;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::measure;
use nuvtro::ngspice;

// A fast input step on clkinvkapwr_1 moves the same charge through the input source and
// through ground (the output node and its load discharging) in the solver as in ngspice.
#[test]
fn input_and_output_charge_match_ngspice() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("charge");
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
    let (bench, models) = common::bench(&kit, cell, "tt", &dir);
    let shipped = flow::shipped_library(&kit).unwrap();
    let header = Header::from_library(&shipped).unwrap();
    let driver = flow::HeaderDriver(&header);
    let setup = Setup { bench, models: &models, thresholds: flow::thresholds(&header), driver: &driver };
    let cells = vec![cell.to_string()];
    let (_, arc, _, _) = flow::arcs_with_grids(&kit, &shipped, &cells).unwrap().remove(0);
    let stimulus = setup.edge_stimulus(&arc, false, 0.01e-9, 5e-15).unwrap();

    let control = ".control\nrun\nwrdata charge.txt i(va) i(vvgnd)\n.endc";
    let deck = dir.join("charge.sp");
    std::fs::write(&deck, setup.bench.deck(&stimulus, control).unwrap()).unwrap();
    ngspice::run(&deck, &dir, &kit).unwrap();
    let columns = ngspice::read_wrdata(&dir.join("charge.txt")).unwrap();
    let stop = stimulus.stop;
    let gate_ngspice = -measure::integral(&columns[0], &columns[1], 0.0, stop).unwrap();
    let ground_ngspice = measure::integral(&columns[0], &columns[2], 0.0, stop).unwrap();

    let wave = setup.simulate(&stimulus).unwrap();
    let gate_solver = -measure::integral(&wave.time, wave.source_current("va").unwrap(), 0.0, stop).unwrap();
    let ground_solver = measure::integral(&wave.time, wave.source_current("vvgnd").unwrap(), 0.0, stop).unwrap();

    println!("gate charge: ngspice {:.4} fC, solver {:.4} fC", gate_ngspice * 1e15, gate_solver * 1e15);
    println!("ground charge: ngspice {:.4} fC, solver {:.4} fC", ground_ngspice * 1e15, ground_solver * 1e15);
    assert!(gate_ngspice > 3e-15, "an input step moves a few fC into the gate, not {gate_ngspice}");
    assert!(ground_ngspice > 5e-15 * 1.8, "ground takes at least the load's charge, not {ground_ngspice}");
    assert!(((gate_solver - gate_ngspice) / gate_ngspice).abs() < 0.01);
    assert!(((ground_solver - ground_ngspice) / ground_ngspice).abs() < 0.01);
}

// The pin capacitance written to the Liberty against ngspice's charge over swing on the same deck.
#[test]
fn pin_capacitance_matches_ngspice() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("pin_capacitance");
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
    let (bench, models) = common::bench(&kit, cell, "tt", &dir);
    let shipped = flow::shipped_library(&kit).unwrap();
    let header = Header::from_library(&shipped).unwrap();
    let driver = flow::HeaderDriver(&header);
    let cells = vec![cell.to_string()];
    let (_, arc, slews, loads) = flow::arcs_with_grids(&kit, &shipped, &cells).unwrap().remove(0);
    let (slew, load) = (slews[slews.len() / 2], loads[loads.len() / 2]);
    let setup = Setup { bench, models: &models, thresholds: flow::thresholds(&header), driver: &driver };

    for pin_rising in [true, false] {
        let solver = setup.pin_capacitance(&arc, pin_rising, slew, load).unwrap();
        let stimulus = setup.edge_stimulus(&arc, pin_rising == arc.positive, slew, load).unwrap();
        let name = if pin_rising { "rise" } else { "fall" };
        let control = format!(".control\nrun\nwrdata {name}.txt i(va)\n.endc");
        let deck = dir.join(format!("{name}.sp"));
        std::fs::write(&deck, setup.bench.deck(&stimulus, &control).unwrap()).unwrap();
        ngspice::run(&deck, &dir, &kit).unwrap();
        let columns = ngspice::read_wrdata(&dir.join(format!("{name}.txt"))).unwrap();
        let charge = -measure::integral(&columns[0], &columns[1], 0.0, stimulus.stop).unwrap();
        let reference = if pin_rising { charge / 1.8 } else { -charge / 1.8 };
        println!("{name}: solver {:.4} fF, ngspice {:.4} fF", solver * 1e15, reference * 1e15);
        assert!(reference > 1e-15, "an inverter input holds more than 1 fF, not {reference}");
        assert!(((solver - reference) / reference).abs() < 0.01);
    }
}
