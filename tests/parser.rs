use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use nuvtro::circuit::{Circuit, Element, GROUND, Geometry, Source, Tran};
use nuvtro::netlist::{Shift, aged_subckt, kit_subckt, netlist_path, write_netlist};
use nuvtro::spice::{Library, parse_deck, parse_file, read_file};
use nuvtro::verilog::cell_function;

mod common;
use common::LIBRARY_CELLS as CELLS;

const NAND2: &str = "sky130_fd_sc_hd__nand2_1";
const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

// KIT AND FOLDERS

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder that holds sky130A"))
}

fn kit_spice() -> PathBuf {
    let path = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    assert!(path.is_file(), "kit netlist {} is missing", path.display());
    path
}

fn kit_verilog() -> String {
    let path = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v");
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("nuvtro-parser-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn node_name(c: &Circuit, i: usize) -> &str {
    &c.nodes[i]
}

fn transistors(c: &Circuit) -> Vec<(&str, [&str; 4], &Geometry)> {
    c.elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos(m) => {
                Some((m.name.as_str(), [m.drain, m.gate, m.source, m.body].map(|n| node_name(c, n)), &m.geometry))
            }
            _ => None,
        })
        .collect()
}

/// Gate sources as (name, pos, neg, volts).
fn dc_sources(c: &Circuit) -> Vec<(&str, &str, &str, f64)> {
    c.elements
        .iter()
        .filter_map(|e| match e {
            Element::Vsource { name, pos, neg, source: Source::Dc(v) } => {
                Some((name.as_str(), node_name(c, *pos), node_name(c, *neg), *v))
            }
            _ => None,
        })
        .collect()
}

// DECKS

#[test]
fn buffer_bench_deck() {
    let deck = read_file(&cases().join("buffer_bench.spice")).unwrap();
    let c = &deck.circuit;
    assert_eq!(c.title, "Buffer bench with a ramp input");
    assert_eq!(
        deck.libraries,
        [Library { file: "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice".into(), section: "tt".into() }]
    );
    assert_eq!(c.tran, Some(Tran { step: 1e-12, stop: 2e-9, start: 0.0, tmax: Some(10e-12) }));
    assert_eq!(c.temp, Some(25.0));
    assert_eq!(c.nodes, ["0", "vdd", "in", "out", "xbuf.mid"]);
    assert_eq!(c.ic, [(3, 0.0), (4, 1.8)]);

    let names: Vec<&str> = c.elements.iter().map(|e| e.name()).collect();
    assert_eq!(names, ["vdd", "vin", "xbuf.x1.xp", "xbuf.x1.xn", "xbuf.x2.xp", "xbuf.x2.xn", "xbuf.cmid", "cload"]);
    let mos = transistors(c);
    assert_eq!(mos[0].1, ["xbuf.mid", "in", "vdd", "vdd"]);
    assert_eq!(mos[1].1, ["xbuf.mid", "in", "0", "0"]);
    assert_eq!(mos[3].1, ["out", "xbuf.mid", "0", "0"]);
    assert_eq!(*mos[0].2, Geometry { model: "sky130_fd_pr__pfet_01v8_hvt".into(), w_nm: 840, l_nm: 150 });
    assert_eq!(*mos[1].2, Geometry { model: "sky130_fd_pr__nfet_01v8".into(), w_nm: 420, l_nm: 150 });

    match &c.elements[1] {
        Element::Vsource { source, .. } => {
            assert_eq!(*source, Source::Pwl(vec![(0.0, 0.0), (100e-12, 0.0), (120e-12, 1.8), (2e-9, 1.8)]))
        }
        e => panic!("{e:?}"),
    }
    match &c.elements[0] {
        Element::Vsource { source, .. } => assert_eq!(*source, Source::Dc(1.8)),
        e => panic!("{e:?}"),
    }
    match &c.elements[6] {
        Element::Capacitor { a, b, farads, .. } => {
            assert_eq!((*a, *b), (4, GROUND));
            assert!((farads - 0.5e-15).abs() < 1e-30);
        }
        e => panic!("{e:?}"),
    }
}

#[test]
fn pulse_chain_deck() {
    let c = parse_file(&cases().join("pulse_chain.spice")).unwrap();
    assert_eq!(c.nodes, ["0", "a", "b", "c"]);
    assert_eq!(c.tran, Some(Tran { step: 1e-12, stop: 6e-9, start: 0.0, tmax: None }));
    match &c.elements[0] {
        Element::Vsource { source, .. } => assert_eq!(
            *source,
            Source::Pulse { v1: 0.0, v2: 1.8, delay: 0.5e-9, rise: 20e-12, fall: 30e-12, width: 1e-9, period: 3e-9 }
        ),
        e => panic!("{e:?}"),
    }
}

#[test]
fn bad_decks_name_file_line_and_text() {
    let cases_dir = cases();
    let expect = [
        ("bad_inductor.spice", ":3: unsupported line: L1 a b 1n"),
        ("bad_number.spice", ":3: '1.0.0f' is not a number: C1 a 0 1.0.0f"),
        (
            "bad_ports.spice",
            ":3: subcircuit 'inverter' has 4 ports but the instance gives 3 nodes: X1 a b vdd inverter",
        ),
        ("bad_unknown.spice", ":3: unknown subcircuit 'nosuchcell': X1 a b vdd 0 nosuchcell"),
        ("bad_include.spice", ":2: cannot read included file"),
    ];
    for (file, message) in expect {
        let path = cases_dir.join(file);
        let e = parse_file(&path).unwrap_err();
        assert!(e.0.starts_with(&path.display().to_string()) && e.0.contains(message), "{file}: {e}");
    }
}

#[test]
fn missing_deck_is_an_error() {
    let e = parse_file(&cases().join("absent.spice")).unwrap_err();
    assert!(e.0.contains("cannot read deck") && e.0.contains("absent.spice"), "{e}");
}

// KIT NETLISTS


#[test]
fn whole_kit_netlist_includes_and_places_every_cell() {
    let kit = kit_spice();
    let mut deck = format!("kit cells\n.include \"{}\"\n", kit.display());
    for (i, cell) in CELLS.iter().enumerate() {
        deck.push_str(&format!("X{i} a{i} b{i} c{i} d{i} e{i} f{i} g{i} {cell}\n"));
    }
    let c = parse_deck(&deck, Path::new(".")).unwrap();

    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for (name, _, _) in transistors(&c) {
        *count.entry(name.split('.').next().unwrap().to_string()).or_default() += 1;
    }
    let expect = [3, 10, 20, 10, 6, 6, 4, 24];
    for (i, n) in expect.iter().enumerate() {
        assert_eq!(count[&format!("x{i}")], *n, "{}", CELLS[i]);
    }
    let sizes: Vec<String> = c.geometries().iter().map(|g| format!("{} {} {}", g.model, g.w_nm, g.l_nm)).collect();
    assert_eq!(
        sizes,
        [
            "sky130_fd_pr__nfet_01v8 420 150",
            "sky130_fd_pr__nfet_01v8 640 150",
            "sky130_fd_pr__nfet_01v8 650 150",
            "sky130_fd_pr__pfet_01v8_hvt 420 150",
            "sky130_fd_pr__pfet_01v8_hvt 640 150",
            "sky130_fd_pr__pfet_01v8_hvt 750 150",
            "sky130_fd_pr__pfet_01v8_hvt 840 150",
            "sky130_fd_pr__pfet_01v8_hvt 1000 150",
            "sky130_fd_pr__special_nfet_01v8 360 150",
        ]
    );
}

#[test]
fn kit_cell_that_holds_a_diode_is_refused_when_placed() {
    let deck = format!("diode cell\n.include \"{}\"\nX1 a b c d e sky130_fd_sc_hd__diode_2\n", kit_spice().display());
    let e = parse_deck(&deck, Path::new(".")).unwrap_err();
    assert!(e.0.contains("XD0") && e.0.contains("takes drain, gate, source and body"), "{e}");
}

fn kit_cell(cell: &str) -> String {
    kit_subckt(&fs::read_to_string(kit_spice()).unwrap(), cell).unwrap()
}

fn device_lines(text: &str) -> Vec<Vec<String>> {
    text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().map(str::to_string).collect()).collect()
}

#[test]
fn fresh_netlists_equal_the_kit_devices() {
    for cell in CELLS {
        let kit = kit_cell(cell);
        let aged = aged_subckt(&kit, &Shift::FRESH).unwrap();
        assert!(!aged.lines().any(|l| l.starts_with('V')), "{cell}");
        assert_eq!(device_lines(&aged), device_lines(&kit), "{cell}");
        assert_eq!(aged.lines().next(), kit.lines().next());
    }
}

#[test]
fn nfet_shift_on_kit_nand2() {
    let aged = aged_subckt(&kit_cell(NAND2), &Shift::from_corner("tt_vtn_p80").unwrap()).unwrap();
    let sources: Vec<&str> = aged.lines().filter(|l| l.starts_with('V')).collect();
    assert_eq!(sources, ["Vvt_X2 B B_vtX2 DC 0.08", "Vvt_X3 A A_vtX3 DC 0.08"]);

    let deck = format!("nand2 at tt_vtn_p80\n{aged}X1 a b vgnd vnb vpb vpwr y {NAND2}\n");
    let c = parse_deck(&deck, Path::new(".")).unwrap();
    assert_eq!(c.nodes, ["0", "a", "b", "vgnd", "vnb", "vpb", "vpwr", "y", "x1.b_vtx2", "x1.a_113_47#", "x1.a_vtx3"]);
    let mos = transistors(&c);
    assert_eq!(mos[2].1, ["vgnd", "x1.b_vtx2", "x1.a_113_47#", "vnb"]);
    assert_eq!(mos[3].1, ["x1.a_113_47#", "x1.a_vtx3", "y", "vnb"]);
    assert_eq!(mos[0].1, ["y", "a", "vpwr", "vpb"]);

    // V(G) - V(G_vt) = +dVtn, so the internal gate sits 80 mV below the pin
    assert_eq!(dc_sources(&c), [("x1.vvt_x2", "b", "x1.b_vtx2", 0.08), ("x1.vvt_x3", "a", "x1.a_vtx3", 0.08)]);
}

#[test]
fn pfet_shift_on_kit_clkinvkapwr() {
    let aged = aged_subckt(&kit_cell(CLKINV), &Shift::from_corner("tt_vtp_m40").unwrap()).unwrap();
    let sources: Vec<&str> = aged.lines().filter(|l| l.starts_with('V')).collect();
    assert_eq!(sources, ["Vvt_X0 A_vtX0 A DC -0.04", "Vvt_X2 A_vtX2 A DC -0.04"]);

    let deck = format!("clkinv at tt_vtp_m40\n{aged}X1 a kapwr vgnd vnb vpb vpwr y {CLKINV}\n");
    let c = parse_deck(&deck, Path::new(".")).unwrap();
    let mos = transistors(&c);
    assert_eq!(mos[0].1, ["y", "x1.a_vtx0", "kapwr", "vpb"]);
    assert_eq!(mos[1].1, ["y", "a", "vgnd", "vnb"]);
    assert_eq!(mos[2].1, ["kapwr", "x1.a_vtx2", "y", "vpb"]);

    // V(G_vt) - V(G) = dVtp, so the internal gate sits 40 mV below the pin for this negative shift
    assert_eq!(dc_sources(&c), [("x1.vvt_x0", "x1.a_vtx0", "a", -0.04), ("x1.vvt_x2", "x1.a_vtx2", "a", -0.04)]);
}

#[test]
fn unknown_cell_and_missing_kit() {
    let text = fs::read_to_string(kit_spice()).unwrap();
    let e = kit_subckt(&text, "sky130_fd_sc_hd__nokit_1").unwrap_err();
    assert!(e.0.contains("sky130_fd_sc_hd__nokit_1") && e.0.contains("not in the kit"), "{e}");
    let dir = scratch("missing");
    let out = dir.join("x.spice");
    let e = write_netlist(Path::new("/nonexistent/nokit.spice"), NAND2, &Shift::FRESH, &out).unwrap_err();
    assert!(e.0.contains("cannot read the kit netlist /nonexistent/nokit.spice"), "{e}");
    assert!(!out.exists());
    fs::remove_dir_all(&dir).unwrap();
}

// NGSPICE

fn value(output: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = output
        .lines()
        .find_map(|l| l.trim().strip_prefix(&prefix))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{output}"));
    line.trim().parse().unwrap_or_else(|_| panic!("cannot read {name} from '{line}'"))
}

#[test]
fn ngspice_accepts_written_aged_netlists() {
    let dir = scratch("ngspice");
    let kit = kit_spice();
    let build = dir.join("build");
    let nand = Shift::from_corner("tt_vtn_p80").unwrap();
    let clkinv = Shift::from_corner("tt_vtp_m40").unwrap();
    let nand_path = netlist_path(&build, NAND2, &nand).unwrap();
    let clkinv_path = netlist_path(&build, CLKINV, &clkinv).unwrap();
    write_netlist(&kit, NAND2, &nand, &nand_path).unwrap();
    write_netlist(&kit, CLKINV, &clkinv, &clkinv_path).unwrap();
    fs::copy(pdk_root().join("sky130A/libs.tech/ngspice/spinit"), dir.join(".spiceinit")).unwrap();

    let lib = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let deck = format!(
        "aged netlists in ngspice\n.lib {} tt\n.include \"{}\"\n.include \"{}\"\n\
         Vpwr vpwr 0 1.8\nVa a 0 1.8\nVb b 0 1.8\nVc c 0 0.9\n\
         X1 a b 0 0 vpwr vpwr y1 {NAND2}\nX2 c vpwr 0 0 vpwr vpwr y2 {CLKINV}\n\
         .control\nset num_threads=1\nop\nprint v(b) v(x1.b_vtx2) v(a) v(x1.a_vtx3) v(c) v(x2.a_vtx0) v(x2.a_vtx2) v(y1)\n.endc\n.end\n",
        lib.display(),
        nand_path.display(),
        clkinv_path.display()
    );
    fs::write(dir.join("deck.spice"), &deck).unwrap();
    let run = Command::new("ngspice")
        .args(["-b", "deck.spice"])
        .current_dir(&dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "ngspice failed:\n{stdout}\n{stderr}");
    let all = format!("{stdout}\n{stderr}");
    assert!(!all.to_ascii_lowercase().contains("error"), "ngspice reported an error:\n{all}");

    // NFET pin minus internal gate is +dVtn, PFET internal gate minus pin is dVtp
    assert!((value(&stdout, "v(b)") - value(&stdout, "v(x1.b_vtx2)") - 0.08).abs() < 1e-9);
    assert!((value(&stdout, "v(a)") - value(&stdout, "v(x1.a_vtx3)") - 0.08).abs() < 1e-9);
    assert!((value(&stdout, "v(x2.a_vtx0)") - value(&stdout, "v(c)") + 0.04).abs() < 1e-9);
    assert!((value(&stdout, "v(x2.a_vtx2)") - value(&stdout, "v(c)") + 0.04).abs() < 1e-9);
    assert!(value(&stdout, "v(y1)") < 0.1, "nand2 with both inputs high must pull low");

    // the same files read by our parser
    let ours = parse_deck(&deck, &dir).unwrap();
    assert_eq!(transistors(&ours).len(), 7);
    assert_eq!(dc_sources(&ours).len(), 8);
    fs::remove_dir_all(&dir).unwrap();
}

// VERILOG MODELS

fn truth_table(cell: &str, inputs: &[&str]) -> Vec<(Vec<bool>, BTreeMap<String, bool>)> {
    let model = cell_function(&kit_verilog(), cell).unwrap();
    let mut names: Vec<&str> = model.inputs().iter().map(String::as_str).collect();
    names.sort();
    let mut sorted = inputs.to_vec();
    sorted.sort();
    assert_eq!(names, sorted, "{cell} inputs");
    let mut rows = Vec::new();
    for code in 0..1u32 << inputs.len() {
        let bits: Vec<bool> = (0..inputs.len()).map(|i| code >> (inputs.len() - 1 - i) & 1 == 1).collect();
        let given: BTreeMap<String, bool> = inputs.iter().map(|s| s.to_string()).zip(bits.iter().copied()).collect();
        rows.push((bits, model.eval(&given).unwrap()));
    }
    rows
}

#[test]
fn kit_truth_tables() {
    let one = |rows: Vec<(Vec<bool>, BTreeMap<String, bool>)>, out: &str| -> Vec<bool> {
        rows.into_iter().map(|(_, o)| o[out]).collect()
    };
    assert_eq!(one(truth_table(NAND2, &["A", "B"]), "Y"), [true, true, true, false]);
    assert_eq!(one(truth_table(CLKINV, &["A"]), "Y"), [true, false]);
    assert_eq!(one(truth_table("sky130_fd_sc_hd__lpflow_clkinvkapwr_4", &["A"]), "Y"), [true, false]);
    assert_eq!(one(truth_table("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", &["A"]), "X"), [false, true]);
    // rows in the order (A, SLEEP) = 00, 01, 10, 11
    assert_eq!(
        one(truth_table("sky130_fd_sc_hd__lpflow_isobufsrc_2", &["A", "SLEEP"]), "X"),
        [false, false, true, false]
    );
    assert_eq!(
        one(truth_table("sky130_fd_sc_hd__lpflow_inputiso1p_1", &["A", "SLEEP"]), "X"),
        [false, true, true, true]
    );
    assert_eq!(
        one(truth_table("sky130_fd_sc_hd__lpflow_inputiso0n_1", &["A", "SLEEP_B"]), "X"),
        [false, false, false, true]
    );
}

#[test]
fn kit_model_ports_are_logic_pins_only() {
    let text = kit_verilog();
    let model = cell_function(&text, CLKINV).unwrap();
    assert_eq!(model.inputs(), ["A"]);
    assert_eq!(model.outputs(), ["Y"]);
    let model = cell_function(&text, NAND2).unwrap();
    assert_eq!(model.inputs(), ["A", "B"]);
    assert_eq!(model.outputs(), ["Y"]);
}

#[test]
fn unknown_verilog_cell_is_an_error() {
    let Err(e) = cell_function(&kit_verilog(), "sky130_fd_sc_hd__nokit_1") else {
        panic!("nokit must not be found");
    };
    assert!(e.0.contains("sky130_fd_sc_hd__nokit_1"), "{e}");
}
