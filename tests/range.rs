mod common;

use nuvtro::bench::{Drive, Stimulus};
use nuvtro::characterise::{self, Setup};
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;
use nuvtro::spice;
use nuvtro::solver;

// Every bias of the fastest edges at the least load stays inside the tables, shifted or not.
#[test]
fn fastest_edges_stay_inside_the_tables() {
    let kit = Kit::from_env().unwrap();
    let shipped = flow::shipped_library(&kit).unwrap();
    let header = Header::from_library(&shipped).unwrap();
    let driver = flow::HeaderDriver(&header);
    let dir = common::scratch("range");
    let cells: Vec<String> = common::COMBINATIONAL_CELLS.iter().map(|c| c.to_string()).collect();
    let arcs = flow::arcs_with_grids(&kit, &shipped, &cells).unwrap();

    for corner in ["tt", "tt_vtn_p80", "tt_vtn_m80", "tt_vtp_p80", "tt_vtp_m80"] {
        for (cell, arc, slews, loads) in &arcs {
            let (bench, models) = common::bench(&kit, cell, corner, &dir);
            let setup = Setup { bench, models: &models, thresholds: flow::thresholds(&header), driver: &driver };
            for output_rising in [true, false] {
                setup
                    .edge(arc, output_rising, slews[0], loads[0])
                    .unwrap_or_else(|e| panic!("{cell} at {corner}: {e}"));
            }
        }
    }
}

// A supply past the p*Vds axis makes the run fail and name the transistor.
#[test]
fn bias_outside_a_table_fails_with_the_device_named() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("range_fail");
    let cell = common::COMBINATIONAL_CELLS[0];
    let (bench, models) = common::bench(&kit, cell, "tt", &dir);
    let stimulus = Stimulus {
        drives: vec![("A".to_string(), Drive::Level(true))],
        output: "Y".to_string(),
        load: 1e-15,
        stop: 1e-9,
        tmax: characterise::TMAX,
        initial: Vec::new(),
    };
    let deck = bench.deck(&stimulus, "").unwrap().replace("vkapwr kapwr 0 1.8", "vkapwr kapwr 0 3.2");
    let circuit = spice::parse_deck(&deck, &dir).unwrap();
    let error = solver::operating_point(&circuit, &models).unwrap_err().to_string();
    assert!(error.contains("x0") || error.contains("x2"), "{error}");
    assert!(error.to_lowercase().contains("outside") || error.to_lowercase().contains("bound"), "{error}");
}
