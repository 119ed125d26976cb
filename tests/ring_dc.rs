mod common;

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use nuvtro::bench::VDD;
use nuvtro::characterise::TMAX;
use nuvtro::circuit::{Circuit, Models};
use nuvtro::device;
use nuvtro::flow;
use nuvtro::kit::Kit;
use nuvtro::netlist::{self, Shift};
use nuvtro::ngspice;
use nuvtro::ring::{self, Load, Ring};
use nuvtro::solver::{self, Limits, Options};
use nuvtro::spice;

// With EN low every node of a ring is held at a rail, so the two solutions differ only by what
// each Newton leaves, at most reltol 1e-4 of 1.8 V plus 10 µV (0.19 mV) in each simulator. 1 mV
// holds that with room, and a node in the wrong state is off by volts.
const BOUND: f64 = 1e-3; // V

const CLKINV_4: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4";
const CLKBUF_8: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

/// A ring at a corner whose EN stays low until 1 ns, its netlists written under `dir`.
fn ring_at(kit: &Kit, cell: &str, corner: &str, n: usize, load: Load, dir: &Path) -> (Ring, PathBuf) {
    let shift = Shift::from_corner(corner).unwrap();
    for name in [cell, ring::ENABLE_CELL] {
        let path = netlist::netlist_path(dir, name, &shift).unwrap();
        if !path.exists() {
            netlist::write_netlist(&kit.cell_spice().unwrap(), name, &shift, &path).unwrap();
        }
    }
    let ring = Ring { cell: cell.to_string(), corner: corner.to_string(), n, load, stop: 2e-9, tmax: TMAX, enable: 1e-9 };
    (ring, dir.join("netlist"))
}

fn ring_at_tt(kit: &Kit, cell: &str, n: usize, load: Load, dir: &Path) -> (Ring, PathBuf) {
    ring_at(kit, cell, "tt", n, load, dir)
}

fn models(kit: &Kit, ring: &Ring, netlists: &Path) -> Models {
    flow::models_for(&ring.netlists(netlists), kit, &common::cache()).unwrap()
}

fn solver_circuit(kit: &Kit, ring: &Ring, netlists: &Path) -> Circuit {
    let deck = ring.deck(netlists, &kit.models_lib().unwrap(), device::SIM_OPTIONS, "").unwrap();
    spice::parse_deck(&deck, Path::new(".")).unwrap()
}

/// ngspice's `op` on the same deck, every node voltage by name.
fn ngspice_op(kit: &Kit, ring: &Ring, netlists: &Path, folder: &Path) -> ngspice::RawPlot {
    let control = ".control\nset filetype=binary\nop\nwrite op.raw\n.endc";
    let deck = ring.deck(netlists, &kit.models_lib().unwrap(), device::SIM_OPTIONS, control).unwrap();
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("ring.sp");
    std::fs::write(&path, deck).unwrap();
    ngspice::run(&path, folder, kit).unwrap();
    let mut plots = ngspice::read_raw(&folder.join("op.raw")).unwrap();
    assert_eq!(plots.len(), 1, "op.raw holds {} plots", plots.len());
    let plot = plots.remove(0);
    assert_eq!(plot.points(), 1);
    plot
}

fn ngspice_voltage(plot: &ngspice::RawPlot, node: &str) -> f64 {
    match plot.column(&format!("v({node})")) {
        Ok(column) => column[0],
        Err(e) => panic!("{e}"),
    }
}

// DC POINT

/// The ring's DC point and the Newton iterations that found it.
fn dc_point(circuit: &Circuit, models: &Models) -> Result<(Vec<f64>, usize), String> {
    solver::operating_point_counted(circuit, models, &Options::default()).map_err(|e| e.to_string())
}

/// Iterations of a plain Newton solve from zero, or None where it does not converge within
/// `most`. With no stepping stage there is no fallback, and the iterates do not depend on the
/// limit, so the count is the least limit that converges.
fn plain_newton_iterations(circuit: &Circuit, models: &Models, most: usize) -> Option<usize> {
    let converges = |limit: usize| {
        let options = Options { limits: Limits { dc_iterations: limit, dc_stages: 0, ..Limits::default() }, ..Options::default() };
        solver::operating_point_with(circuit, models, &options).is_ok()
    };
    if !converges(most) {
        return None;
    }
    let (mut fails, mut works) = (0, most);
    while works - fails > 1 {
        let middle = (fails + works) / 2;
        if converges(middle) {
            works = middle;
        } else {
            fails = middle;
        }
    }
    Some(works)
}

#[test]
fn dc_count_is_the_plain_newton_count() {
    // a ring whose plain Newton solve converges, so the DC point takes exactly that
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("ring_dc/count");
    let (ring, netlists) = ring_at_tt(&kit, CLKINV_4, 12, Load::Fo1, &dir);
    let circuit = solver_circuit(&kit, &ring, &netlists);
    let models = models(&kit, &ring, &netlists);
    let plain = plain_newton_iterations(&circuit, &models, Limits::default().dc_iterations).expect("plain Newton converges");
    let (volts, count) = dc_point(&circuit, &models).unwrap();
    assert_eq!(count, plain);
    let direct = solver::operating_point(&circuit, &models).unwrap();
    assert_eq!(volts, direct);
}

// AGAINST NGSPICE

/// The solver's DC point against ngspice's on every node of the deck, the cells' own included.
fn matches_ngspice(name: &str, cell: &str, corner: &str, n: usize, load: Load) {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch(&format!("ring_dc/{name}"));
    let (ring, netlists) = ring_at(&kit, cell, corner, n, load, &dir);
    let circuit = solver_circuit(&kit, &ring, &netlists);
    let (solved, iterations) = dc_point(&circuit, &models(&kit, &ring, &netlists)).unwrap();
    let reference = ngspice_op(&kit, &ring, &netlists, &dir.join("ngspice"));

    let mut worst = (0.0f64, String::new());
    for (index, node) in circuit.nodes.iter().enumerate().skip(1) {
        let (ours, theirs) = (solved[index], ngspice_voltage(&reference, node));
        let error = (ours - theirs).abs();
        assert!(error <= BOUND, "{name}: {node} is {ours:.6} V in the solver and {theirs:.6} V in ngspice");
        if error >= worst.0 {
            worst = (error, node.clone());
        }
    }
    // every stage output is among them
    for k in 0..=ring.stages() {
        circuit.find_node(&ring::stage_node(k)).unwrap();
    }
    println!(
        "{name}: DC point in {iterations} Newton iterations, {} nodes within {:.1} µV of ngspice, worst at {}",
        circuit.nodes.len() - 1,
        worst.0 * 1e6,
        worst.1
    );
}

#[test]
fn clkinvkapwr_4_n12_fo1_against_ngspice() {
    matches_ngspice("clkinvkapwr_4_n12_fo1", CLKINV_4, "tt", 12, Load::Fo1);
}

#[test]
fn clkbufkapwr_8_16_stages_fo1_against_ngspice() {
    matches_ngspice("clkbufkapwr_8_n8_fo1", CLKBUF_8, "tt", 8, Load::Fo1);
}

#[test]
fn clkbufkapwr_8_n12_fo3_against_ngspice() {
    matches_ngspice("clkbufkapwr_8_n12_fo3", CLKBUF_8, "tt", 12, Load::Fo3);
}

// Aged rings on which gmin stepping by fixed tenfold steps left the per-node limit cycling
// between two iterates, so the solver found no DC point where ngspice's op did.

#[test]
fn clkinvkapwr_4_n12_fo1_at_tt_vtn_m40_against_ngspice() {
    matches_ngspice("clkinvkapwr_4_n12_fo1_tt_vtn_m40", CLKINV_4, "tt_vtn_m40", 12, Load::Fo1);
}

#[test]
fn clkinvkapwr_4_n12_fo1_at_tt_vtp_m10_against_ngspice() {
    matches_ngspice("clkinvkapwr_4_n12_fo1_tt_vtp_m10", CLKINV_4, "tt_vtp_m10", 12, Load::Fo1);
}

#[test]
fn isobufsrc_2_n12_fo1_at_tt_vtn_m80_against_ngspice() {
    matches_ngspice("isobufsrc_2_n12_fo1_tt_vtn_m80", "sky130_fd_sc_hd__lpflow_isobufsrc_2", "tt_vtn_m80", 12, Load::Fo1);
}

#[test]
fn inputiso1p_1_n12_fo1_at_tt_vtn_m80_against_ngspice() {
    matches_ngspice("inputiso1p_1_n12_fo1_tt_vtn_m80", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "tt_vtn_m80", 12, Load::Fo1);
}

/// The n = 12 FO1 rings of the CI ring set: every ring cell at the nine corners and at 10 mV
/// either side of zero for each type.
#[test]
fn every_ci_ring_finds_its_dc_point() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("ring_dc/ci");
    let corners = [
        "tt", "tt_vtn_m80", "tt_vtn_m40", "tt_vtn_m10", "tt_vtn_p10", "tt_vtn_p40", "tt_vtn_p80",
        "tt_vtp_m80", "tt_vtp_m40", "tt_vtp_m10", "tt_vtp_p10", "tt_vtp_p40", "tt_vtp_p80",
    ];
    let mut rings = Vec::new();
    for cell in &ring::STAGE_CELLS {
        for corner in corners {
            rings.push(ring_at(&kit, cell.name, corner, 12, Load::Fo1, &dir));
        }
    }
    assert_eq!(rings.len(), 78);
    let failed: Vec<String> = rings
        .par_iter()
        .filter_map(|(ring, netlists)| {
            let circuit = solver_circuit(&kit, ring, netlists);
            let outcome = dc_point(&circuit, &models(&kit, ring, netlists)).and_then(|(volts, _)| stage_levels(ring, &circuit, &volts));
            outcome.err().map(|e| format!("{} at {}: {e}", ring.cell, ring.corner))
        })
        .collect();
    assert!(failed.is_empty(), "{} of 78 rings have no DC point:\n{}", failed.len(), failed.join("\n"));
}

// EVERY RING

#[test]
fn every_ring_finds_its_dc_point() {
    let kit = Kit::from_env().unwrap();
    let dir = common::scratch("ring_dc/every");
    let mut rings = Vec::new();
    for cell in &ring::STAGE_CELLS {
        for n in [12, 25] {
            for load in Load::all(cell) {
                rings.push(ring_at_tt(&kit, cell.name, n, load, &dir));
            }
        }
    }
    assert_eq!(rings.len(), 36);

    let outcomes: Vec<(&Ring, Result<usize, String>)> = rings
        .par_iter()
        .map(|(ring, netlists)| {
            let circuit = solver_circuit(&kit, ring, netlists);
            let outcome = dc_point(&circuit, &models(&kit, ring, netlists))
                .and_then(|(volts, count)| stage_levels(ring, &circuit, &volts).map(|_| count));
            (ring, outcome)
        })
        .collect();

    let mut report = String::from("cell,n,load,newton_iterations\n");
    let mut failed = Vec::new();
    for (ring, outcome) in &outcomes {
        let label = format!("{},{},{}", ring.cell, ring.n, ring.load.name());
        match outcome {
            Ok(count) => writeln!(report, "{label},{count}").unwrap(),
            Err(e) => {
                writeln!(report, "{label},failed").unwrap();
                failed.push(format!("{} n = {} {}: {e}", ring.cell, ring.n, ring.load.name()));
            }
        }
    }
    std::fs::write(dir.join("iterations.csv"), &report).unwrap();
    print!("{report}");
    assert!(failed.is_empty(), "{} of 36 rings have no DC point:\n{}", failed.len(), failed.join("\n"));
}

/// With EN low the gate's output is high, and each stage passes it on, turned over by an
/// inverting cell. Every output must sit within 10 % of its rail.
fn stage_levels(ring: &Ring, circuit: &Circuit, volts: &[f64]) -> Result<(), String> {
    let cell = ring::stage_cell(&ring.cell).map_err(|e| e.to_string())?;
    for k in 0..=ring.stages() {
        let node = ring::stage_node(k);
        let v = volts[circuit.find_node(&node).map_err(|e| e.to_string())?];
        let high = !cell.inverting || k % 2 == 0;
        let rail = if high { VDD } else { 0.0 };
        if (v - rail).abs() > 0.1 * VDD {
            return Err(format!("{node} settles at {v:.3} V, expected {rail} V"));
        }
    }
    Ok(())
}
