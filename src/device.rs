use std::collections::{BTreeSet, HashMap};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, OnceLock};
use std::time::Instant;

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::bail;
use crate::circuit::{Device, Geometry, Models, MosPoint, QUANTITIES};
use crate::error::{Context, Result};
use crate::interp::{tensor3, Axis};
use crate::kit::Kit;
use crate::ngspice;

/// Temperature and options shared by every deck that is compared with the tables.
/// ngspice's default gmin of 1e-12 S shows as picoamps of false junction leakage, and its
/// default chgtol of 1e-14 C is loose for femtocoulomb nodes (an inverter's slew moved 11 %).
pub const SIM_OPTIONS: &str = ".temp 25\n.options gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1";

const TEMPLATE: &str = include_str!("../spice/sweep.sp");
const TABLE_CODE: &str = include_str!("device.rs");
const FORMAT: &str = "nuvtro device table 1";

// AXES
const VGS_DEEP: (i32, i32, f64) = (-24, -6, 10.0); // tenths of a volt
const VGS_FINE: (i32, i32, f64) = (-25, 120, 50.0); // fiftieths
const VDS: (i32, i32, f64) = (0, 130, 50.0);
const VBS: (i32, i32, f64) = (-26, 6, 10.0);

// JUNCTIONS
// Capacitance is sampled at the midpoints of a 10 mV grid and summed, so no sample
// falls on 0 V, where the kit's capbd and capbs step.
const JUNCTION_STEP: f64 = 0.01;
const JUNCTION_LOW: i32 = -520;
const JUNCTION_HIGH: i32 = 60;

const GRID_TOLERANCE: f64 = 1e-9;
const OVERLAP_TOLERANCE: f64 = 1e-9;

fn steps((low, high, per_volt): (i32, i32, f64)) -> Vec<f64> {
    (low..=high).map(|k| k as f64 / per_volt).collect()
}

/// Folded axis values: p*Vgs, p*Vds and p*Vbs.
pub fn axis_values() -> [Vec<f64>; 3] {
    let mut vgs = steps(VGS_DEEP);
    vgs.extend(steps(VGS_FINE));
    [vgs, steps(VDS), steps(VBS)]
}

/// One transistor geometry on a folded, source-referenced grid. Quantities are
/// p times the actual terminal currents and charges.
pub struct DeviceTable {
    pub geometry: Geometry,
    pub key: String,
    axes: [Axis; 3],
    data: Vec<[f64; QUANTITIES]>,
}

impl DeviceTable {
    pub fn axes(&self) -> &[Axis; 3] {
        &self.axes
    }

    pub fn node(&self, i0: usize, i1: usize, i2: usize) -> [f64; QUANTITIES] {
        self.data[(i0 * self.axes[1].len() + i1) * self.axes[2].len() + i2]
    }

    pub fn points(&self) -> usize {
        self.data.len()
    }

    fn new(geometry: Geometry, key: String, data: Vec<[f64; QUANTITIES]>) -> Result<DeviceTable> {
        let [a0, a1, a2] = axis_values();
        let axes = [Axis::new(a0)?, Axis::new(a1)?, Axis::new(a2)?];
        let expected = axes.iter().map(|a| a.len()).product::<usize>();
        if data.len() != expected {
            bail!("table of {} holds {} points, expected {expected}", geometry.label(), data.len());
        }
        Ok(DeviceTable { geometry, key, axes, data })
    }
}

impl Device for DeviceTable {
    fn bounds(&self) -> [(f64, f64); 3] {
        [0, 1, 2].map(|i| (self.axes[i].first(), self.axes[i].last()))
    }

    fn eval(&self, x: [f64; 3]) -> MosPoint {
        let (value, grad) = tensor3(&self.axes, &self.data, x);
        MosPoint { value, grad }
    }
}

/// Actual currents into and charges on the four terminals, in drain, gate,
/// source, body order.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Terminals {
    pub current: [f64; 4],
    pub charge: [f64; 4],
}

/// A device at actual node voltages (drain, gate, source, body). A negative
/// p*Vds is taken by exchanging drain and source. A bias outside the table is an error.
pub fn terminals(device: &dyn Device, polarity: f64, voltages: [f64; 4]) -> Result<Terminals> {
    let [vd, vg, vs, vb] = voltages;
    let swapped = polarity * (vd - vs) < 0.0;
    let (drain, source) = if swapped { (vs, vd) } else { (vd, vs) };
    let x = [polarity * (vg - source), polarity * (drain - source), polarity * (vb - source)];
    for (axis, (value, (low, high))) in x.iter().zip(device.bounds()).enumerate() {
        if *value < low || *value > high {
            bail!("bias {value} V on axis {axis} lies outside the table ({low} to {high} V)");
        }
    }
    let point = device.eval(x);
    let v = point.value.map(|q| polarity * q);
    let (id, is, qd, qs) = if swapped {
        (v[crate::circuit::IS], v[crate::circuit::ID], v[crate::circuit::QS], v[crate::circuit::QD])
    } else {
        (v[crate::circuit::ID], v[crate::circuit::IS], v[crate::circuit::QD], v[crate::circuit::QS])
    };
    Ok(Terminals {
        current: [id, 0.0, is, v[crate::circuit::IB]],
        charge: [qd, v[crate::circuit::QG], qs, v[crate::circuit::QB]],
    })
}

// SWEEP DECK

fn format_sweep((low, high, per_volt): (i32, i32, f64)) -> String {
    format!("{} {} {}", low as f64 / per_volt, high as f64 / per_volt, 1.0 / per_volt)
}

fn instance(geometry: &Geometry) -> String {
    format!("@m.x1.m{}", geometry.model.to_ascii_lowercase())
}

/// The sweep deck for one geometry, raw files written in the working folder.
pub fn sweep_deck(geometry: &Geometry, kit: &Kit) -> Result<String> {
    if !geometry.model.starts_with("sky130_fd_pr__") || !(geometry.model.contains("nfet") || geometry.model.contains("pfet")) {
        bail!("'{}' is not a sky130A transistor model", geometry.model);
    }
    if geometry.w_nm == 0 || geometry.l_nm == 0 {
        bail!("geometry {} has a zero size", geometry.label());
    }
    let models_lib = kit.models_lib()?;
    let nodes = |node: &str| if geometry.is_pfet() { format!("0 {node}") } else { format!("{node} 0") };
    let vbs_values: Vec<String> = steps(VBS).iter().map(|v| v.to_string()).collect();
    let junction_low = (JUNCTION_LOW as f64 + 0.5) * JUNCTION_STEP;
    let junction_high = (JUNCTION_HIGH as f64 - 0.5) * JUNCTION_STEP;
    let replacements = [
        ("{model}", geometry.model.clone()),
        ("{w_um}", geometry.w_um().to_string()),
        ("{l_um}", geometry.l_um().to_string()),
        ("{models_lib}", models_lib.display().to_string()),
        ("{options}", SIM_OPTIONS.to_string()),
        ("{w_units}", (geometry.w_nm * 1000).to_string()),
        ("{l_units}", (geometry.l_nm * 1000).to_string()),
        ("{drain_nodes}", nodes("d")),
        ("{gate_nodes}", nodes("g")),
        ("{source_nodes}", nodes("s")),
        ("{body_nodes}", nodes("b")),
        ("{device}", instance(geometry)),
        ("{vbs_values}", vbs_values.join(" ")),
        ("{vds_sweep}", format_sweep(VDS)),
        ("{vgs_on_sweep}", format_sweep(VGS_FINE)),
        ("{vgs_off_sweep}", format_sweep(VGS_DEEP)),
        ("{channel_raw}", "channel.raw".to_string()),
        ("{junction_sweep}", format!("{junction_low:.3} {junction_high:.3} {JUNCTION_STEP}")),
        ("{junction_raw}", "junction.raw".to_string()),
    ];
    let mut deck = TEMPLATE.to_string();
    for (name, value) in replacements {
        deck = deck.replace(name, &value);
    }
    if let Some(start) = deck.find('{') {
        let end = deck[start..].find('}').map_or(deck.len(), |e| start + e + 1);
        bail!("sweep template leaves {} unfilled", &deck[start..end]);
    }
    Ok(deck)
}

// CACHE KEY

/// Files that a `.lib FILE SECTION` pulls in, followed through .lib and .include.
pub fn model_files(lib: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let mut seen = BTreeSet::new();
    let mut order = Vec::new();
    collect_models(lib, Some(section), &mut seen, &mut order, 0)?;
    Ok(order)
}

fn collect_models(
    path: &Path,
    section: Option<&str>,
    seen: &mut BTreeSet<(PathBuf, String)>,
    order: &mut Vec<PathBuf>,
    depth: usize,
) -> Result<()> {
    if depth > 32 {
        bail!("model includes nest deeper than 32 at {}", path.display());
    }
    if !seen.insert((path.to_path_buf(), section.unwrap_or("").to_ascii_lowercase())) {
        return Ok(());
    }
    let text = std::fs::read_to_string(path).context(format!("reading model file {}", path.display()))?;
    if !order.iter().any(|p| p == path) {
        order.push(path.to_path_buf());
    }
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut inside = section.is_none();
    let mut found = section.is_none();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        let argument = |i: usize| words.get(i).map(|w| w.trim_matches(|c| c == '"' || c == '\''));
        match keyword.as_str() {
            ".lib" if words.len() == 2 => {
                if let Some(wanted) = section {
                    if argument(1).is_some_and(|s| s.eq_ignore_ascii_case(wanted)) {
                        inside = true;
                        found = true;
                    }
                }
            }
            ".endl" => {
                if section.is_some() {
                    inside = false;
                }
            }
            ".lib" if inside && words.len() >= 3 => {
                let file = folder.join(argument(1).unwrap());
                collect_models(&file, argument(2), seen, order, depth + 1)?;
            }
            ".include" | ".inc" if inside => {
                let Some(file) = argument(1) else { bail!("{}: .include without a file", path.display()) };
                collect_models(&folder.join(file), None, seen, order, depth + 1)?;
            }
            _ => {}
        }
    }
    if !found {
        bail!("model file {} has no section '{}'", path.display(), section.unwrap_or(""));
    }
    Ok(())
}

fn kit_fingerprint(kit: &Kit) -> Result<String> {
    static CACHE: OnceLock<Mutex<HashMap<PathBuf, String>>> = OnceLock::new();
    let cache = CACHE.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(found) = cache.lock().unwrap().get(&kit.root) {
        return Ok(found.clone());
    }
    let mut hasher = Sha256::new();
    for file in model_files(&kit.models_lib()?, "tt")? {
        let bytes = std::fs::read(&file).context(format!("reading model file {}", file.display()))?;
        let name = file.strip_prefix(&kit.root).unwrap_or(&file);
        hasher.update(format!("file {} {}\n", name.display(), bytes.len()).as_bytes());
        hasher.update(&bytes);
    }
    let spinit = kit.spiceinit()?;
    hasher.update(b"spinit\n");
    hasher.update(&std::fs::read(&spinit).context(format!("reading {}", spinit.display()))?);
    hasher.update(format!("ngspice {}\n", ngspice::version()?).as_bytes());
    let fingerprint = hex(&hasher.finalize());
    cache.lock().unwrap().insert(kit.root.clone(), fingerprint.clone());
    Ok(fingerprint)
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// The cache key of a sweep deck: deck text, every model file, spinit, ngspice
/// version and the table code.
pub fn cache_key(deck: &str, kit: &Kit) -> Result<String> {
    let mut hasher = Sha256::new();
    hasher.update(format!("{FORMAT}\ndeck {}\n", deck.len()).as_bytes());
    hasher.update(deck.as_bytes());
    hasher.update(format!("kit {}\n", kit_fingerprint(kit)?).as_bytes());
    let mut code = Sha256::new();
    code.update(TABLE_CODE.as_bytes());
    code.update(TEMPLATE.as_bytes());
    hasher.update(format!("code {}\n", hex(&code.finalize())).as_bytes());
    Ok(hex(&hasher.finalize()))
}

// TABLE FILE

fn header(geometry: &Geometry, key: &str) -> String {
    let mut text = format!("{FORMAT}\nkey {key}\ngeometry {} {} {}\n", geometry.model, geometry.w_nm, geometry.l_nm);
    for (i, axis) in axis_values().iter().enumerate() {
        let values: Vec<String> = axis.iter().map(|v| format!("{v:?}")).collect();
        text.push_str(&format!("axis{i} {} {}\n", axis.len(), values.join(" ")));
    }
    text.push_str(&format!("quantities {QUANTITIES}\ndata\n"));
    text
}

fn write_table(path: &Path, table: &DeviceTable) -> Result<()> {
    static COUNTER: AtomicUsize = AtomicUsize::new(0);
    let temporary = path.with_extension(format!("tmp.{}.{}", std::process::id(), COUNTER.fetch_add(1, Ordering::Relaxed)));
    let mut bytes = header(&table.geometry, &table.key).into_bytes();
    bytes.reserve(table.data.len() * QUANTITIES * 8);
    for node in &table.data {
        for value in node {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
    }
    let mut file = std::fs::File::create(&temporary).context(format!("creating {}", temporary.display()))?;
    file.write_all(&bytes).context(format!("writing {}", temporary.display()))?;
    file.sync_all().context(format!("writing {}", temporary.display()))?;
    drop(file);
    std::fs::rename(&temporary, path).context(format!("renaming {} to {}", temporary.display(), path.display()))?;
    Ok(())
}

/// A stored table, which must carry exactly the expected key, geometry and axes.
pub fn read_table(path: &Path, geometry: &Geometry, key: &str) -> Result<DeviceTable> {
    let bytes = std::fs::read(path).context(format!("reading device table {}", path.display()))?;
    parse_table(&bytes, geometry, key).map_err(|e| e.context(format!("device table {}", path.display())))
}

fn parse_table(bytes: &[u8], geometry: &Geometry, key: &str) -> Result<DeviceTable> {
    let expected = header(geometry, key);
    let Some(end) = bytes.windows(6).position(|w| w == b"\ndata\n") else {
        bail!("header is incomplete");
    };
    let found = String::from_utf8_lossy(&bytes[..end + 6]);
    if found != expected {
        let line = found.lines().zip(expected.lines()).find(|(a, b)| a != b);
        match line {
            Some((a, b)) => {
                let clip = |s: &str| s.chars().take(100).collect::<String>();
                bail!("header does not match its key: '{}' where '{}' was expected", clip(a), clip(b))
            }
            None => bail!("header does not match its key"),
        }
    }
    let data_bytes = &bytes[end + 6..];
    let count = axis_values().iter().map(|a| a.len()).product::<usize>();
    let length = count * QUANTITIES * 8;
    if data_bytes.len() != length {
        bail!("data is truncated or overlong: {} bytes where {length} were expected", data_bytes.len());
    }
    let mut data = Vec::with_capacity(count);
    for chunk in data_bytes.chunks_exact(QUANTITIES * 8) {
        let mut node = [0.0; QUANTITIES];
        for (q, value) in node.iter_mut().enumerate() {
            *value = f64::from_le_bytes(chunk[q * 8..q * 8 + 8].try_into().unwrap());
            if !value.is_finite() {
                bail!("data holds the value {value}");
            }
        }
        data.push(node);
    }
    DeviceTable::new(geometry.clone(), key.to_string(), data)
}

// SWEEP

/// Folded junction charge, integrated from 0 V at the 10 mV nodes.
struct Junction {
    charge: Vec<f64>, // at (JUNCTION_LOW + k) steps
}

impl Junction {
    fn from_capacitance(capacitance: &[f64]) -> Junction {
        let zero = (-JUNCTION_LOW) as usize;
        let mut charge = vec![0.0; capacitance.len() + 1];
        for k in zero..capacitance.len() {
            charge[k + 1] = charge[k] + JUNCTION_STEP * capacitance[k];
        }
        for k in (0..zero).rev() {
            charge[k] = charge[k + 1] - JUNCTION_STEP * capacitance[k];
        }
        Junction { charge }
    }

    fn at(&self, voltage: f64) -> Result<f64> {
        let step = (voltage / JUNCTION_STEP).round();
        if (voltage - step * JUNCTION_STEP).abs() > GRID_TOLERANCE {
            bail!("junction voltage {voltage} V is not on the {JUNCTION_STEP} V grid");
        }
        let index = step as i64 - JUNCTION_LOW as i64;
        if index < 0 || index as usize >= self.charge.len() {
            bail!("junction voltage {voltage} V lies outside the junction sweep");
        }
        Ok(self.charge[index as usize])
    }
}

fn check_grid(what: &str, found: &[f64], expected: impl Fn(usize) -> f64) -> Result<()> {
    for (i, &value) in found.iter().enumerate() {
        if (value - expected(i)).abs() > GRID_TOLERANCE {
            bail!("{what} at point {i} is {value} V, expected {} V", expected(i));
        }
    }
    Ok(())
}

fn constant(name: &str, values: impl Iterator<Item = f64>) -> Result<f64> {
    let (mut low, mut high) = (f64::INFINITY, f64::NEG_INFINITY);
    for v in values {
        low = low.min(v);
        high = high.max(v);
    }
    if !low.is_finite() || !high.is_finite() {
        bail!("{name} is missing or not finite");
    }
    if high - low > OVERLAP_TOLERANCE * high.abs().max(low.abs()) {
        bail!("{name} varies over the sweep, from {low} to {high} F");
    }
    Ok(0.5 * (low + high))
}

fn assemble(geometry: &Geometry, channel: &[ngspice::RawPlot], junction: &[ngspice::RawPlot]) -> Result<Vec<[f64; QUANTITIES]>> {
    let p = geometry.polarity();
    let axes = axis_values();
    let deep = steps(VGS_DEEP).len();
    let n1 = axes[1].len();
    let n2 = axes[2].len();
    if channel.len() != 2 * n2 {
        bail!("channel sweep wrote {} plots, expected {}", channel.len(), 2 * n2);
    }
    let device = instance(geometry);
    let name = |quantity: &str| format!("{device}[{quantity}]");

    // junction charges by their folded voltage
    let [plot] = junction else { bail!("junction sweep wrote {} plots, expected 1", junction.len()) };
    let count = (JUNCTION_HIGH - JUNCTION_LOW) as usize;
    if plot.points() != count {
        bail!("junction sweep has {} points, expected {count}", plot.points());
    }
    check_grid("junction body voltage", plot.column("v(b)")?, |k| {
        p * (JUNCTION_LOW as f64 + k as f64 + 0.5) * JUNCTION_STEP
    })?;
    let drain_junction = Junction::from_capacitance(plot.column(&name("capbd"))?);
    let source_junction = Junction::from_capacitance(plot.column(&name("capbs"))?);

    let mut data = vec![[f64::NAN; QUANTITIES]; axes[0].len() * n1 * n2];
    let mut overlap = [Vec::new(), Vec::new(), Vec::new()];
    for (i2, &x2) in axes[2].iter().enumerate() {
        for (part, plot) in channel[2 * i2..2 * i2 + 2].iter().enumerate() {
            let offset = if part == 0 { deep } else { 0 };
            let gate_points = if part == 0 { axes[0].len() - deep } else { deep };
            if plot.points() != gate_points * n1 {
                bail!("channel plot at p*Vbs = {x2} V has {} points, expected {}", plot.points(), gate_points * n1);
            }
            check_grid("drain voltage", plot.column("v(d)")?, |k| p * axes[1][k % n1])?;
            check_grid("gate voltage", plot.column("v(g)")?, |k| p * axes[0][offset + k / n1])?;
            check_grid("body voltage", plot.column("v(b)")?, |_| p * x2)?;
            let columns = [
                plot.column("i(vd)")?,
                plot.column("i(vs)")?,
                plot.column("i(vb)")?,
                plot.column(&name("qg"))?,
                plot.column(&name("qd"))?,
                plot.column(&name("qs"))?,
                plot.column(&name("qb"))?,
            ];
            for (o, quantity) in ["cgso", "cgdo", "cgbo"].iter().enumerate() {
                overlap[o].extend_from_slice(plot.column(&name(quantity))?);
            }
            for k in 0..plot.points() {
                let (i0, i1) = (offset + k / n1, k % n1);
                let node = &mut data[(i0 * n1 + i1) * n2 + i2];
                // Reversed PFET sources make -i(v) the folded current in both types.
                for q in 0..3 {
                    node[q] = -columns[q][k];
                }
                for q in 3..QUANTITIES {
                    node[q] = columns[q][k];
                }
            }
        }
    }
    let cgso = constant("cgso", overlap[0].iter().copied())?;
    let cgdo = constant("cgdo", overlap[1].iter().copied())?;
    let cgbo = constant("cgbo", overlap[2].iter().copied())?;

    // terminal charges: intrinsic, overlap and junction
    use crate::circuit::{QB, QD, QG, QS};
    for (i0, &x0) in axes[0].iter().enumerate() {
        for (i1, &x1) in axes[1].iter().enumerate() {
            for (i2, &x2) in axes[2].iter().enumerate() {
                let node = &mut data[(i0 * n1 + i1) * n2 + i2];
                let (over_s, over_d, over_b) = (cgso * x0, cgdo * (x0 - x1), cgbo * (x0 - x2));
                let (drain_charge, source_charge) = (drain_junction.at(x2 - x1)?, source_junction.at(x2)?);
                node[QG] += over_s + over_d + over_b;
                node[QS] -= over_s + source_charge;
                node[QD] -= over_d + drain_charge;
                node[QB] += drain_charge + source_charge - over_b;
            }
        }
    }
    if let Some(k) = data.iter().position(|node| node.iter().any(|v| !v.is_finite())) {
        bail!("sweep left table point {k} unfilled or not finite");
    }
    Ok(data)
}

fn sweep(geometry: &Geometry, kit: &Kit, deck: &str, key: &str, cache_dir: &Path) -> Result<DeviceTable> {
    let workdir = cache_dir.join(format!("sweep-{}-{}", &key[..16], std::process::id()));
    if workdir.exists() {
        std::fs::remove_dir_all(&workdir).context(format!("clearing {}", workdir.display()))?;
    }
    std::fs::create_dir_all(&workdir).context(format!("creating {}", workdir.display()))?;
    let deck_path = workdir.join("sweep.sp");
    std::fs::write(&deck_path, deck).context(format!("writing {}", deck_path.display()))?;
    ngspice::run(&deck_path, &workdir, kit)?;
    let channel = ngspice::read_raw(&workdir.join("channel.raw"))?;
    let junction = ngspice::read_raw(&workdir.join("junction.raw"))?;
    let data = assemble(geometry, &channel, &junction).map_err(|e| e.context(format!("sweep of {}", geometry.label())))?;
    std::fs::remove_dir_all(&workdir).context(format!("removing {}", workdir.display()))?;
    DeviceTable::new(geometry.clone(), key.to_string(), data)
}

/// The table of one geometry, swept when the cache holds none.
pub fn table(geometry: &Geometry, kit: &Kit, cache_dir: &Path) -> Result<Arc<DeviceTable>> {
    let deck = sweep_deck(geometry, kit)?;
    let key = cache_key(&deck, kit)?;
    let path = cache_dir.join(format!("{key}.tbl"));
    if path.exists() {
        return Ok(Arc::new(read_table(&path, geometry, &key)?));
    }
    std::fs::create_dir_all(cache_dir).context(format!("creating {}", cache_dir.display()))?;
    let start = Instant::now();
    let table = sweep(geometry, kit, &deck, &key, cache_dir)?;
    write_table(&path, &table)?;
    eprintln!(
        "device sweep {}: {} points in {:.1} s, {}",
        geometry.label(),
        table.points(),
        start.elapsed().as_secs_f64(),
        path.display()
    );
    Ok(Arc::new(table))
}

/// Tables of every geometry, swept in parallel with one ngspice each.
pub fn models(geometries: &[Geometry], kit: &Kit, cache_dir: &Path) -> Result<Models> {
    let tables: Vec<Result<Arc<DeviceTable>>> = geometries.par_iter().map(|g| table(g, kit, cache_dir)).collect();
    let mut out = Models::default();
    for (geometry, table) in geometries.iter().zip(tables) {
        let table: Arc<dyn Device> = table?;
        out.devices.insert(geometry.clone(), table);
    }
    Ok(out)
}
