mod common;

use nuvtro::chain;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::netlist::{self, Shift};

fn template() -> String {
    std::fs::read_to_string(common::root().join("tests/cases/chain/chain.sp")).unwrap()
}

fn plain_netlists(kit: &Kit, name: &str) -> std::path::PathBuf {
    let dir = common::scratch(name);
    let shift = Shift::from_corner("tt").unwrap();
    for cell in ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__nand2_1"] {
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
