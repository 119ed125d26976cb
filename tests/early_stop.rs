mod common;

use nuvtro::bench;
use nuvtro::characterise::Setup;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::liberty::Header;

// Delay and transition of an edge whose run stops once the output has passed its last slew
// threshold equal those of the full run, on clkinvkapwr_1 at tt.
#[test]
fn early_stop_gives_the_full_run_figures() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("early_stop");
    let cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
    let (bench, models) = common::bench(&kit, cell, "tt", &dir);
    let shipped = flow::shipped_library(&kit).unwrap();
    let header = Header::from_library(&shipped).unwrap();
    let driver = flow::HeaderDriver(&header);
    let setup = Setup { bench, models: &models, thresholds: flow::thresholds(&header), driver: &driver };
    let cells = vec![cell.to_string()];
    let (_, arc, slews, loads) = flow::arcs_with_grids(&kit, &shipped, &cells).unwrap().remove(0);

    let (least, most) = (loads[0], loads[loads.len() - 1]);
    for (slew, load) in [(slews[0], least), (slews[0], most), (slews[slews.len() - 1], least), (slews[slews.len() - 1], most)] {
        for output_rising in [true, false] {
            let place = format!("slew {slew:e} s, load {load:e} F, output rising {output_rising}");
            let stimulus = setup.edge_stimulus(&arc, output_rising, slew, load).unwrap();
            let full = setup.simulate(&stimulus).unwrap();
            let expected = bench::measure_edge(
                &full.time,
                full.node(&arc.input.to_lowercase()).unwrap(),
                full.node(&arc.output.to_lowercase()).unwrap(),
                arc.input_rising(output_rising),
                output_rising,
                &setup.thresholds,
            )
            .unwrap();
            let early = setup.edge(&arc, output_rising, slew, load).unwrap();
            assert_eq!(early.delay.to_bits(), expected.delay.to_bits(), "{place}: {early:?} against {expected:?}");
            assert_eq!(early.transition.to_bits(), expected.transition.to_bits(), "{place}: {early:?} against {expected:?}");

            let stopped = setup.simulate_until(&stimulus, &setup.edge_crossings(&arc, output_rising)).unwrap();
            let end = *stopped.time.last().unwrap();
            assert!(end < stimulus.stop, "{place}: run went on to {end:e} s");
            let points = (stopped.time.len(), full.time.len());
            println!("{place}: {} of {} points, ends at {:.1} of {:.1} ps", points.0, points.1, end * 1e12, stimulus.stop * 1e12);
        }
    }
}
