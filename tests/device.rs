use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

use nuvtro::circuit::{Device, Geometry, IB, ID, IS, QUANTITIES};
use nuvtro::device::{self, DeviceTable, SIM_OPTIONS};
use nuvtro::kit::Kit;
use nuvtro::ngspice;

const NFET: (&str, u64, u64) = ("sky130_fd_pr__nfet_01v8", 420, 150);
const PFET: (&str, u64, u64) = ("sky130_fd_pr__pfet_01v8_hvt", 840, 150);

// HELPERS

/// Tables go to NUVTRO_DEVICE_CACHE when it is set, else to the crate's build/devices.
fn cache_dir() -> PathBuf {
    match std::env::var_os("NUVTRO_DEVICE_CACHE") {
        Some(dir) if !dir.is_empty() => PathBuf::from(dir),
        _ => Path::new(env!("CARGO_MANIFEST_DIR")).join("build/devices"),
    }
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("nuvtro-device-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn kit() -> Kit {
    Kit::from_env().expect("the sky130A kit")
}

fn geometry((model, w_nm, l_nm): (&str, u64, u64)) -> Geometry {
    Geometry { model: model.to_string(), w_nm, l_nm }
}

/// Each geometry is swept or loaded once for the whole test binary.
fn shared(g: &Geometry) -> Arc<DeviceTable> {
    static TABLES: OnceLock<Mutex<HashMap<Geometry, Arc<DeviceTable>>>> = OnceLock::new();
    let tables = TABLES.get_or_init(|| Mutex::new(HashMap::new()));
    let mut tables = tables.lock().unwrap();
    if let Some(t) = tables.get(g) {
        return t.clone();
    }
    let table = device::table(g, &kit(), &cache_dir()).unwrap();
    tables.insert(g.clone(), table.clone());
    table
}

fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (name, value) in values {
        text = text.replace(&format!("{{{name}}}"), value);
    }
    assert!(!text.contains('{'), "template left unfilled: {text}");
    text
}

fn relative(found: f64, expected: f64) -> f64 {
    (found - expected).abs() / expected.abs()
}

/// DC currents into drain, source and body from ngspice op points at actual
/// biases (vd, vg, vb) with the source at 0.
fn ngspice_currents(g: &Geometry, biases: &[[f64; 3]], name: &str) -> Vec<[f64; 3]> {
    let kit = kit();
    let mut deck = format!(
        "* nuvtro op points of {}\n.lib {} tt\n{SIM_OPTIONS}\nX1 d g s b {} w={}u l={}u\nvd d 0 0\nvg g 0 0\nvs s 0 0\nvb b 0 0\n.control\nset numdgt=12\n",
        g.label(),
        kit.models_lib().unwrap().display(),
        g.model,
        g.w_nm * 1000,
        g.l_nm * 1000
    );
    for [vd, vg, vb] in biases {
        deck.push_str(&format!(
            "alter vd = {vd}\nalter vg = {vg}\nalter vb = {vb}\nop\nprint i(vd) i(vs) i(vb)\n"
        ));
    }
    deck.push_str(".endc\n.end\n");
    let dir = scratch(name);
    std::fs::write(dir.join("op.sp"), deck).unwrap();
    let log = ngspice::run(&dir.join("op.sp"), &dir, &kit).unwrap();
    let values: Vec<f64> = log
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .filter(|(name, _)| name.starts_with("i(v"))
        .map(|(_, value)| value.trim().parse::<f64>().unwrap())
        .collect();
    assert_eq!(values.len(), 3 * biases.len(), "op log: {log}");
    std::fs::remove_dir_all(&dir).unwrap();
    values.chunks(3).map(|c| [-c[0], -c[1], -c[2]]).collect()
}

/// Transistors of one kit cell: name, drain, gate, source, body and geometry.
fn cell_transistors(kit: &Kit, cell: &str) -> Vec<(String, [String; 4], Geometry)> {
    let text = std::fs::read_to_string(kit.cell_spice().unwrap()).unwrap();
    let head = format!(".subckt {cell} ");
    let start = text.find(&head).unwrap_or_else(|| panic!("no subckt {cell}"));
    let body = &text[start..];
    let end = body.find(".ends").unwrap();
    let size = |word: &str, key: &str| -> u64 {
        let value = word.strip_prefix(key).unwrap().strip_suffix('u').unwrap();
        (value.parse::<f64>().unwrap() * 1e-3).round() as u64
    };
    body[..end]
        .lines()
        .filter(|line| line.starts_with('X'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let nodes = [1, 2, 3, 4].map(|i| words[i].to_ascii_lowercase());
            let g = Geometry {
                model: words[5].to_string(),
                w_nm: size(words[6], "w="),
                l_nm: size(words[7], "l="),
            };
            (words[0].to_string(), nodes, g)
        })
        .collect()
}

// TABLE RANGE AND VALUES

#[test]
fn table_range_holds_the_stated_axes() {
    let table = shared(&geometry(NFET));
    let bounds = table.bounds();
    let expected = [(-2.4, 2.4), (0.0, 2.6), (-2.6, 0.6)];
    for axis in 0..3 {
        assert!((bounds[axis].0 - expected[axis].0).abs() < 1e-12, "axis {axis}: {:?}", bounds[axis]);
        assert!((bounds[axis].1 - expected[axis].1).abs() < 1e-12, "axis {axis}: {:?}", bounds[axis]);
    }
    let axes = table.axes();
    assert_eq!([axes[0].len(), axes[1].len(), axes[2].len()], [165, 131, 33]);
    let gaps = |points: &[f64]| points.windows(2).map(|w| w[1] - w[0]).collect::<Vec<f64>>();
    for (i, step) in gaps(axes[0].points()).iter().enumerate() {
        let expected = if axes[0].points()[i] < -0.5 - 1e-9 { 0.1 } else { 0.02 };
        assert!((step - expected).abs() < 1e-9, "p*Vgs step {step} at {}", axes[0].points()[i]);
    }
    assert!(gaps(axes[1].points()).iter().all(|s| (s - 0.02).abs() < 1e-9));
    assert!(gaps(axes[2].points()).iter().all(|s| (s - 0.1).abs() < 1e-9));
    assert_eq!(table.points(), 165 * 131 * 33);
}

#[test]
fn eval_at_a_grid_point_returns_the_stored_value() {
    for g in [geometry(NFET), geometry(PFET)] {
        let table = shared(&g);
        let axes = table.axes();
        for (i0, i1, i2) in [(0, 0, 0), (164, 130, 32), (120, 65, 26), (19, 1, 31), (100, 130, 0)] {
            let x = [axes[0].points()[i0], axes[1].points()[i1], axes[2].points()[i2]];
            let stored = table.node(i0, i1, i2);
            let value = table.eval(x).value;
            for q in 0..QUANTITIES {
                let scale = stored[q].abs().max(1e-30);
                assert!(
                    (value[q] - stored[q]).abs() <= 1e-12 * scale,
                    "{} {x:?} q{q}: {} against {}",
                    g.label(),
                    value[q],
                    stored[q]
                );
            }
        }
    }
}

#[test]
fn gradients_match_differences_of_eval() {
    let table = shared(&geometry(NFET));
    let x = [0.913, 0.517, -0.337];
    let point = table.eval(x);
    let h = 1e-6;
    for axis in 0..3 {
        let (mut up, mut down) = (x, x);
        up[axis] += h;
        down[axis] -= h;
        let (above, below) = (table.eval(up).value, table.eval(down).value);
        for q in 0..QUANTITIES {
            let difference = (above[q] - below[q]) / (2.0 * h);
            let scale = difference.abs().max(point.grad[q].iter().fold(0.0f64, |m, g| m.max(g.abs())));
            assert!(
                (point.grad[q][axis] - difference).abs() <= 1e-5 * scale,
                "q{q} axis {axis}: {} against {difference}",
                point.grad[q][axis]
            );
        }
    }
}

#[test]
fn off_grid_currents_against_ngspice_op_points() {
    // folded (p*Vgs, p*Vds, p*Vbs), off the grid in every axis
    let biases = [
        [0.713, 0.331, -0.273],
        [1.237, 1.113, -0.051],
        [1.791, 1.577, -1.333],
        [0.947, 0.093, -0.617],
        [1.509, 2.287, 0.147],
    ];
    let tolerance = 1e-3;
    for g in [geometry(NFET), geometry(PFET)] {
        let p = g.polarity();
        let table = shared(&g);
        let actual: Vec<[f64; 3]> = biases.iter().map(|[x0, x1, x2]| [p * x1, p * x0, p * x2]).collect();
        let reference = ngspice_currents(&g, &actual, &format!("offgrid-{}", g.w_nm));
        let mut worst: f64 = 0.0;
        for (x, currents) in biases.iter().zip(&reference) {
            let value = table.eval(*x).value;
            let error = relative(p * value[ID], currents[0]);
            eprintln!(
                "{} at {x:?}: Id table {:.6e} A, ngspice {:.6e} A, error {:.3e}",
                g.label(),
                p * value[ID],
                currents[0],
                error
            );
            worst = worst.max(error);
            assert!(relative(p * value[IS], currents[1]) < tolerance);
        }
        eprintln!("{}: worst off-grid Id error {worst:.3e}", g.label());
        assert!(worst < tolerance, "{}: off-grid Id error {worst}", g.label());
    }
}

#[test]
fn negative_vds_matches_the_exchanged_table() {
    // folded (p*Vgs, p*Vds < 0, p*Vbs) chosen so that the exchanged bias is a grid node
    let biases =
        [[1.0, -0.2, 0.0], [0.2, -1.6, -1.6], [0.6, -0.4, -0.4], [1.4, -0.06, -1.26], [-0.3, -1.8, -2.0]];
    let mut worst: f64 = 0.0;
    for g in [geometry(NFET), geometry(PFET)] {
        let p = g.polarity();
        let table = shared(&g);
        let actual: Vec<[f64; 3]> = biases.iter().map(|[x0, x1, x2]| [p * x1, p * x0, p * x2]).collect();
        let reference = ngspice_currents(&g, &actual, &format!("negative-{}", g.w_nm));
        for ([vd, vg, vb], currents) in actual.iter().zip(&reference) {
            let t = device::terminals(table.as_ref(), p, [*vd, *vg, 0.0, *vb]).unwrap();
            let error = relative(t.current[0], currents[0]);
            eprintln!(
                "{} at vd {vd} vg {vg} vb {vb}: Id exchanged table {:.6e} A, ngspice {:.6e} A, difference {:.3e}",
                g.label(),
                t.current[0],
                currents[0],
                error
            );
            worst = worst.max(error).max(relative(t.current[2], currents[1]));
        }
    }
    eprintln!("negative p*Vds: worst difference {worst:.3e}");
    assert!(worst < 1e-3, "negative p*Vds differs from the exchanged table by {worst}");
}

// CHARGE

fn integrate(time: &[f64], current: &[f64]) -> f64 {
    time.windows(2).zip(current.windows(2)).map(|(t, i)| 0.5 * (t[1] - t[0]) * (i[0] + i[1])).sum()
}

#[test]
fn step_charges_match_ngspice() {
    let kit = kit();
    let dir = scratch("charge");
    let template =
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/charge_steps.sp"))
            .unwrap();
    let deck = fill(
        &template,
        &[
            ("models_lib", kit.models_lib().unwrap().display().to_string()),
            ("cells", kit.cell_spice().unwrap().display().to_string()),
            ("options", SIM_OPTIONS.to_string()),
            ("output", "steps.txt".to_string()),
        ],
    );
    std::fs::write(dir.join("steps.sp"), deck).unwrap();
    ngspice::run(&dir.join("steps.sp"), &dir, &kit).unwrap();
    let columns = ngspice::read_wrdata(&dir.join("steps.txt")).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
    let time = &columns[0];
    let y = &columns[6];
    assert!(
        y[0] > 1.799 && y[y.len() - 1].abs() < 1e-3,
        "output not settled: {} to {}",
        y[0],
        y[y.len() - 1]
    );
    for column in &columns[1..6] {
        let last = column[column.len() - 1].abs();
        assert!(last < 1e-9, "a source current has not settled: {last} A");
    }
    // charge into the stepped node is minus the integral of its source current
    let ngspice_charge: Vec<f64> = columns[1..6].iter().map(|i| -integrate(time, i)).collect();

    let nfet = shared(&geometry(NFET));
    let pfet = shared(&geometry(PFET));
    let table_of = |g: &Geometry| -> Arc<DeviceTable> { shared(g) };

    // inverter input: every transistor whose gate is A, between the two DC states
    let mut gate = 0.0;
    let mut count = 0;
    for (name, nodes, g) in cell_transistors(&kit, "sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        if nodes[1] != "a" {
            continue;
        }
        let table = table_of(&g);
        let voltage = |node: &str, a: f64, y: f64| match node {
            "a" => a,
            "y" => y,
            "kapwr" | "vpb" | "vpwr" => 1.8,
            "vgnd" | "vnb" => 0.0,
            other => panic!("{name}: unexpected node {other}"),
        };
        let bias = |a: f64, y: f64| [0, 1, 2, 3].map(|i| voltage(&nodes[i], a, y));
        let before = device::terminals(table.as_ref(), g.polarity(), bias(0.0, 1.8)).unwrap();
        let after = device::terminals(table.as_ref(), g.polarity(), bias(1.8, 0.0)).unwrap();
        gate += after.charge[1] - before.charge[1];
        count += 1;
    }
    assert_eq!(count, 3);

    let step = |table: &DeviceTable, p: f64, before: [f64; 4], after: [f64; 4], terminal: usize| {
        let a = device::terminals(table, p, before).unwrap();
        let b = device::terminals(table, p, after).unwrap();
        b.charge[terminal] - a.charge[terminal]
    };
    let table_charge = [
        gate,
        step(&nfet, 1.0, [0.0; 4], [1.8, 0.0, 0.0, 0.0], 0),
        step(&nfet, 1.0, [0.0; 4], [0.0, 0.0, 0.0, -1.8], 3),
        step(&pfet, -1.0, [1.8; 4], [0.0, 1.8, 1.8, 1.8], 0),
        step(&pfet, -1.0, [1.8; 4], [1.8, 1.8, 1.8, 3.6], 3),
    ];
    let names = ["clkinvkapwr_1 gate A", "NFET drain", "NFET body", "PFET drain", "PFET body"];
    for k in 0..5 {
        let error = relative(table_charge[k], ngspice_charge[k]);
        eprintln!(
            "{}: ngspice {:.4} fC, tables {:.4} fC, difference {:.3e}",
            names[k],
            ngspice_charge[k] * 1e15,
            table_charge[k] * 1e15,
            error
        );
    }
    for k in 0..5 {
        assert!(
            relative(table_charge[k], ngspice_charge[k]) < 0.01,
            "{}: tables {} C, ngspice {} C",
            names[k],
            table_charge[k],
            ngspice_charge[k]
        );
    }
}

// ERRORS

#[test]
fn failed_ngspice_run_is_a_clear_error() {
    let dir = scratch("garbled");
    let deck = dir.join("garbled.sp");
    std::fs::write(&deck, "* garbled deck\nX1 a b nosuchcell\nR1 a\n.tran 1n 2n\n.end\n").unwrap();
    let message = ngspice::run(&deck, &dir, &kit()).unwrap_err().0;
    eprintln!("{message}");
    assert!(message.contains("garbled.sp"), "{message}");
    assert!(message.contains("rror"), "{message}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn missing_kit_file_is_a_clear_error() {
    let dir = scratch("nokit");
    let kit = Kit::at(&dir).unwrap();
    let message = device::table(&geometry(NFET), &kit, &dir.join("cache")).unwrap_err().0;
    assert!(message.contains("sky130.lib.spice") && message.contains("missing"), "{message}");
    std::fs::remove_dir_all(&dir).unwrap();
}

fn planted(name: &str, bytes: impl FnOnce(Vec<u8>) -> Vec<u8>) -> String {
    let kit = kit();
    let g = geometry(NFET);
    let good = shared(&g);
    let key = device::cache_key(&device::sweep_deck(&g, &kit).unwrap(), &kit).unwrap();
    assert_eq!(good.key, key);
    let source = std::fs::read(cache_dir().join(format!("{key}.tbl"))).unwrap();
    let dir = scratch(name);
    let path = dir.join(format!("{key}.tbl"));
    std::fs::write(&path, bytes(source)).unwrap();
    let message = device::table(&g, &kit, &dir).unwrap_err().0;
    assert!(path.exists(), "the planted table was replaced");
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 1, "a sweep was started");
    std::fs::remove_dir_all(&dir).unwrap();
    message
}

#[test]
fn truncated_table_is_a_clear_error() {
    let message = planted("truncated", |mut b| {
        b.truncate(b.len() - 8);
        b
    });
    assert!(message.contains("truncated") && message.contains(".tbl"), "{message}");
    let message = planted("header", |b| b[..100].to_vec());
    assert!(message.contains("header is incomplete"), "{message}");
}

#[test]
fn table_with_another_key_is_a_clear_error() {
    let message = planted("key", |mut b| {
        let at = b.windows(4).position(|w| w == b"key ").unwrap() + 4;
        b[at] = if b[at] == b'0' { b'1' } else { b'0' };
        b
    });
    assert!(message.contains("does not match its key"), "{message}");
}

// ALL FIRST GEOMETRIES

#[test]
fn models_of_clkinvkapwr_1_and_nand2_1() {
    let kit = kit();
    let mut geometries = Vec::new();
    for cell in ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__nand2_1"] {
        geometries.extend(cell_transistors(&kit, cell).into_iter().map(|t| t.2));
    }
    geometries.sort();
    geometries.dedup();
    assert_eq!(geometries.len(), 4);
    let models = device::models(&geometries, &kit, &cache_dir()).unwrap();
    for g in &geometries {
        let device = models.get(g).unwrap();
        // on current at |Vgs| = |Vds| = 1.8 V
        let on = device.eval([1.8, 1.8, 0.0]).value[ID];
        let off = device.eval([0.0, 1.8, 0.0]).value[ID];
        eprintln!("{}: on {on:.4e} A, off {off:.4e} A", g.label());
        assert!(on > 1e-5 && off > 0.0 && off < 1e-9, "{}: on {on} off {off}", g.label());
        let balance = device.eval([1.2, 0.9, -0.4]).value;
        assert!(
            (balance[ID] + balance[IS] + balance[IB]).abs() < 1e-12,
            "{}: currents do not balance",
            g.label()
        );
    }
}

#[test]
fn eval_speed() {
    let table = shared(&geometry(PFET));
    let count = 200_000;
    let mut sum = 0.0;

    // nearby points, as a transient visits them
    let start = std::time::Instant::now();
    for k in 0..count {
        let t = k as f64 / count as f64;
        sum += table.eval([-0.4 + 2.2 * t, 1.7 * t, -0.3 * t]).value[0];
    }
    let near = start.elapsed().as_secs_f64() / count as f64;

    // scattered points, fixed seed
    let mut state = 1u64;
    let mut draw = move || {
        state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        (state >> 11) as f64 / (1u64 << 53) as f64
    };
    let start = std::time::Instant::now();
    for _ in 0..count {
        sum += table.eval([-2.0 + 4.0 * draw(), 2.5 * draw(), -2.5 + 3.0 * draw()]).value[0];
    }
    let scattered = start.elapsed().as_secs_f64() / count as f64;
    eprintln!(
        "eval: {:.0} ns a call at nearby points, {:.0} ns at scattered points ({count} calls each)",
        near * 1e9,
        scattered * 1e9
    );
    assert!(sum.is_finite());
}

/// A small kit folder whose tt section pulls in one model file.
fn small_kit(name: &str, model_text: &str, spinit_text: &str) -> Kit {
    let root = scratch(name);
    let combined = root.join("libs.tech/combined");
    std::fs::create_dir_all(&combined).unwrap();
    std::fs::create_dir_all(root.join("libs.tech/ngspice")).unwrap();
    std::fs::write(combined.join("sky130.lib.spice"), ".lib tt\n.include \"models_fet.spice\"\n.endl tt\n").unwrap();
    std::fs::write(combined.join("models_fet.spice"), model_text).unwrap();
    std::fs::write(root.join("libs.tech/ngspice/spinit"), spinit_text).unwrap();
    Kit::at(&root).unwrap()
}

// A kit update at the same path, or a new spinit, must give tables a new key.
#[test]
fn cache_key_follows_model_files_and_spinit() {
    let deck = "* same sweep deck\n.end\n";
    let base = device::cache_key(deck, &small_kit("key-base", "* model v1\n", "set ngbehavior=hsa\n")).unwrap();
    let same = device::cache_key(deck, &small_kit("key-same", "* model v1\n", "set ngbehavior=hsa\n")).unwrap();
    let model = device::cache_key(deck, &small_kit("key-model", "* model v2\n", "set ngbehavior=hsa\n")).unwrap();
    let spinit = device::cache_key(deck, &small_kit("key-spinit", "* model v1\n", "set ngbehavior=hs\n")).unwrap();
    let other_deck = device::cache_key("* another sweep deck\n.end\n", &small_kit("key-deck", "* model v1\n", "set ngbehavior=hsa\n")).unwrap();
    assert_eq!(base, same);
    assert_ne!(base, model);
    assert_ne!(base, spinit);
    assert_ne!(base, other_deck);
}
