use std::collections::{BTreeSet, HashMap};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, OnceLock};
use std::time::Instant;

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::bail;
use crate::circuit::{Device, Geometry, IB, ID, IS, Models, MosPoint, QB, QD, QG, QS, QUANTITIES};
use crate::error::{Context, Result};
use crate::interp::{Axis, tensor3};
use crate::kit::Kit;
use crate::ngspice;

/// Temperature and options shared by every deck that is compared with the tables.
/// ngspice's default gmin of 1e-12 S shows as picoamps of false junction leakage, and its
/// default chgtol of 1e-14 C is loose for femtocoulomb nodes (an inverter's slew moved 11 %).
pub const SIM_OPTIONS: &str = ".temp 25\n.options gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1";

const TEMPLATE: &str = include_str!("../spice/sweep.sp");
const TABLE_CODE: &str = include_str!("device.rs");
const RAW_READER: &str = include_str!("ngspice.rs");
const QUANTITY_ORDER: &str = include_str!("circuit.rs");
const FORMAT: &str = "nuvtro device table 1";

// AXES
const VGS_DEEP: (i32, i32, f64) = (-24, -6, 10.0); // tenths of a volt
const VGS_FINE: (i32, i32, f64) = (-25, 120, 50.0); // fiftieths
const VDS: (i32, i32, f64) = (0, 130, 50.0);
const VBS: (i32, i32, f64) = (-26, 6, 10.0);

// CAPACITANCE PROFILES
// Junction and overlap capacitances are swept against their own voltage at 5 mV.
// Charge sums the samples at the midpoints of the 10 mV grid, so no summed sample
// falls on 0 V, where the kit's capbd and capbs step. The ranges reach 0.2 V past
// the table because the internal biases differ from the swept ones by the drop
// across the kit's source and drain resistances.
const PROFILE_STEP: f64 = 0.01;
const JUNCTION_RANGE: (i32, i32) = (-540, 80); // p*Vbd from -5.2 V, p*Vbs up to 0.6 V
const OVERLAP_RANGE: (i32, i32) = (-520, 260); // p*Vgd from -5.0 V, p*Vgs up to 2.4 V

const GRID_TOLERANCE: f64 = 1e-9;
const CONSTANT_TOLERANCE: f64 = 1e-9;
// An overlap capacitance that also followed another terminal voltage would differ by
// percents. A few parts per million remain from ngspice settling node voltages to 1 uV.
const PROFILE_TOLERANCE: f64 = 1e-6;

fn steps((low, high, per_volt): (i32, i32, f64)) -> Vec<f64> {
    (low..=high).map(|k| k as f64 / per_volt).collect()
}

/// Folded axis values: p*Vgs, p*Vds and p*Vbs.
pub fn axis_values() -> [Vec<f64>; 3] {
    let mut vgs = steps(VGS_DEEP);
    vgs.extend(steps(VGS_FINE));
    [vgs, steps(VDS), steps(VBS)]
}

const AXIS_NAMES: [&str; 3] = ["p*Vgs", "p*Vds", "p*Vbs"];

// Nodes are padded to eight values so that the interpolation runs in whole vectors.
const LANES: usize = 8;

/// One transistor geometry on a folded, source-referenced grid. Quantities are
/// p times the actual terminal currents and charges.
pub struct DeviceTable {
    pub geometry: Geometry,
    pub key: String,
    axes: [Axis; 3],
    data: Vec<[f64; LANES]>,
}

impl DeviceTable {
    pub fn axes(&self) -> &[Axis; 3] {
        &self.axes
    }

    pub fn node(&self, i0: usize, i1: usize, i2: usize) -> [f64; QUANTITIES] {
        let node = &self.data[(i0 * self.axes[1].len() + i1) * self.axes[2].len() + i2];
        std::array::from_fn(|q| node[q])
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
        let data = data
            .iter()
            .map(|node| std::array::from_fn(|q| if q < QUANTITIES { node[q] } else { 0.0 }))
            .collect();
        Ok(DeviceTable { geometry, key, axes, data })
    }
}

impl std::fmt::Debug for DeviceTable {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "DeviceTable({}, {} points, key {})", self.geometry.label(), self.data.len(), self.key)
    }
}

impl Device for DeviceTable {
    fn bounds(&self) -> [(f64, f64); 3] {
        [0, 1, 2].map(|i| (self.axes[i].first(), self.axes[i].last()))
    }

    fn eval(&self, x: [f64; 3]) -> MosPoint {
        let (value, grad) = tensor3(&self.axes, &self.data, x);
        MosPoint { value: std::array::from_fn(|q| value[q]), grad: std::array::from_fn(|q| grad[q]) }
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
    for ((value, (low, high)), name) in x.iter().zip(device.bounds()).zip(AXIS_NAMES) {
        if !(*value >= low && *value <= high) {
            bail!("{name} = {value} V lies outside the table ({low} to {high} V)");
        }
    }
    let v = device.eval(x).value.map(|q| polarity * q);
    let (id, is, qd, qs) = if swapped { (v[IS], v[ID], v[QS], v[QD]) } else { (v[ID], v[IS], v[QD], v[QS]) };
    Ok(Terminals { current: [id, 0.0, is, v[IB]], charge: [qd, v[QG], qs, v[QB]] })
}

// SWEEP DECK

fn format_sweep((low, high, per_volt): (i32, i32, f64)) -> String {
    format!("{} {} {}", low as f64 / per_volt, high as f64 / per_volt, 1.0 / per_volt)
}

fn profile_sweep((low, high): (i32, i32)) -> String {
    format!("{} {} {}", low as f64 * PROFILE_STEP, high as f64 * PROFILE_STEP, PROFILE_STEP / 2.0)
}

fn instance(geometry: &Geometry) -> String {
    format!("@m.x1.m{}", geometry.model.to_ascii_lowercase())
}

/// The sweep deck for one geometry, raw files written in the working folder.
pub fn sweep_deck(geometry: &Geometry, kit: &Kit) -> Result<String> {
    if !geometry.model.starts_with("sky130_fd_pr__")
        || !(geometry.model.contains("nfet") || geometry.model.contains("pfet"))
    {
        bail!("'{}' is not a sky130A transistor model", geometry.model);
    }
    if geometry.w_nm == 0 || geometry.l_nm == 0 {
        bail!("geometry {} has a zero size", geometry.label());
    }
    let models_lib = kit.models_lib()?;
    let nodes = |node: &str| if geometry.is_pfet() { format!("0 {node}") } else { format!("{node} 0") };
    let vbs_values: Vec<String> = steps(VBS).iter().map(|v| v.to_string()).collect();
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
        ("{junction_sweep}", profile_sweep(JUNCTION_RANGE)),
        ("{junction_raw}", "junction.raw".to_string()),
        ("{overlap_sweep}", profile_sweep(OVERLAP_RANGE)),
        ("{overlap_raw}", "overlap.raw".to_string()),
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
    let path = &std::fs::canonicalize(path).context(format!("model file {}", path.display()))?;
    if !seen.insert((path.clone(), section.unwrap_or("").to_ascii_lowercase())) {
        return Ok(());
    }
    let text = std::fs::read_to_string(path).context(format!("reading model file {}", path.display()))?;
    if !order.iter().any(|p| p == path) {
        order.push(path.clone());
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

pub fn kit_fingerprint(kit: &Kit) -> Result<String> {
    static CACHE: OnceLock<Mutex<HashMap<PathBuf, String>>> = OnceLock::new();
    let cache = CACHE.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(found) = cache.lock().unwrap().get(&kit.root) {
        return Ok(found.clone());
    }
    let root = std::fs::canonicalize(&kit.root).context(format!("kit folder {}", kit.root.display()))?;
    let mut hasher = Sha256::new();
    for file in model_files(&kit.models_lib()?, "tt")? {
        let bytes = std::fs::read(&file).context(format!("reading model file {}", file.display()))?;
        let name = file.strip_prefix(&root).unwrap_or(&file);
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

pub fn hex(bytes: &[u8]) -> String {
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
    code.update(RAW_READER.as_bytes());
    code.update(QUANTITY_ORDER.as_bytes());
    code.update(TEMPLATE.as_bytes());
    hasher.update(format!("code {}\n", hex(&code.finalize())).as_bytes());
    Ok(hex(&hasher.finalize()))
}

// TABLE FILE

fn header(geometry: &Geometry, key: &str) -> String {
    let mut text =
        format!("{FORMAT}\nkey {key}\ngeometry {} {} {}\n", geometry.model, geometry.w_nm, geometry.l_nm);
    for (i, axis) in axis_values().iter().enumerate() {
        let values: Vec<String> = axis.iter().map(|v| format!("{v:?}")).collect();
        text.push_str(&format!("axis{i} {} {}\n", axis.len(), values.join(" ")));
    }
    text.push_str(&format!("quantities {QUANTITIES}\ndata\n"));
    text
}

/// A name suffix that no other sweep or write of this process uses.
fn unique_suffix() -> String {
    static COUNTER: AtomicUsize = AtomicUsize::new(0);
    format!("{}.{}", std::process::id(), COUNTER.fetch_add(1, Ordering::Relaxed))
}

fn write_table(path: &Path, table: &DeviceTable) -> Result<()> {
    let temporary = path.with_extension(format!("tmp.{}", unique_suffix()));
    let mut bytes = header(&table.geometry, &table.key).into_bytes();
    bytes.reserve(table.data.len() * QUANTITIES * 8);
    for node in &table.data {
        for value in &node[..QUANTITIES] {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
    }
    let mut file = std::fs::File::create(&temporary).context(format!("creating {}", temporary.display()))?;
    file.write_all(&bytes).context(format!("writing {}", temporary.display()))?;
    file.sync_all().context(format!("writing {}", temporary.display()))?;
    drop(file);
    std::fs::rename(&temporary, path).context(format!(
        "renaming {} to {}",
        temporary.display(),
        path.display()
    ))?;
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

/// A capacitance against its own folded voltage, with its charge integrated from
/// 0 V at the 10 mV nodes.
#[derive(Debug)]
struct Profile {
    name: &'static str,
    low: i32,
    samples: Vec<f64>, // 5 mV apart
    charge: Vec<f64>,  // at the 10 mV nodes
}

impl Profile {
    /// From 5 mV samples: even ones at the nodes, odd ones at the midpoints.
    fn new(name: &'static str, (low, high): (i32, i32), samples: &[f64]) -> Result<Profile> {
        let nodes = (high - low) as usize + 1;
        if samples.len() != 2 * nodes - 1 {
            bail!("{name} sweep has {} points, expected {}", samples.len(), 2 * nodes - 1);
        }
        if let Some(bad) = samples.iter().find(|v| !v.is_finite()) {
            bail!("{name} sweep holds {bad}");
        }
        let zero = (-low) as usize;
        let mut charge = vec![0.0; nodes];
        for k in zero..nodes - 1 {
            charge[k + 1] = charge[k] + PROFILE_STEP * samples[2 * k + 1];
        }
        for k in (0..zero).rev() {
            charge[k] = charge[k + 1] - PROFILE_STEP * samples[2 * k + 1];
        }
        Ok(Profile { name, low, samples: samples.to_vec(), charge })
    }

    fn first(&self) -> f64 {
        self.low as f64 * PROFILE_STEP
    }

    fn check_range(&self, voltage: f64) -> Result<()> {
        let last = self.first() + (self.charge.len() - 1) as f64 * PROFILE_STEP;
        if !(voltage >= self.first() - GRID_TOLERANCE && voltage <= last + GRID_TOLERANCE) {
            bail!("{} voltage {voltage} V lies outside its sweep ({} to {last} V)", self.name, self.first());
        }
        Ok(())
    }

    /// Charge at a voltage, the midpoint sample standing for the capacitance
    /// across its 10 mV interval.
    fn charge(&self, voltage: f64) -> Result<f64> {
        self.check_range(voltage)?;
        let position = (voltage - self.first()) / PROFILE_STEP;
        let k = (position.max(0.0).floor() as usize).min(self.charge.len() - 2);
        let node = self.first() + k as f64 * PROFILE_STEP;
        Ok(self.charge[k] + (voltage - node) * self.samples[2 * k + 1])
    }

    /// Capacitance at a voltage, quadratic through the three nearest samples.
    fn capacitance(&self, voltage: f64) -> Result<f64> {
        self.check_range(voltage)?;
        let position = (voltage - self.first()) / (PROFILE_STEP / 2.0);
        let centre = (position.round().max(0.0) as usize).clamp(1, self.samples.len() - 2);
        let t = position - centre as f64;
        let (below, at, above) = (self.samples[centre - 1], self.samples[centre], self.samples[centre + 1]);
        Ok(at + 0.5 * t * (above - below) + 0.5 * t * t * (above - 2.0 * at + below))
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
        if !v.is_finite() {
            bail!("{name} is not finite somewhere in the sweep");
        }
        low = low.min(v);
        high = high.max(v);
    }
    if !low.is_finite() || !high.is_finite() {
        bail!("{name} is missing or not finite");
    }
    if high - low > CONSTANT_TOLERANCE * high.abs().max(low.abs()) {
        bail!("{name} varies over the sweep, from {low} to {high} F");
    }
    Ok(0.5 * (low + high))
}

fn single<'a>(plots: &'a [ngspice::RawPlot], what: &str) -> Result<&'a ngspice::RawPlot> {
    match plots {
        [plot] => Ok(plot),
        _ => bail!("{what} sweep wrote {} plots, expected 1", plots.len()),
    }
}

fn profile_voltage((low, _): (i32, i32), sample: usize) -> f64 {
    (low as f64 + sample as f64 / 2.0) * PROFILE_STEP
}

fn same_capacitance(name: &str, found: f64, profile: &Profile, voltage: f64) -> Result<()> {
    let expected = profile.capacitance(voltage)?;
    if (found - expected).abs() > PROFILE_TOLERANCE * found.abs().max(expected.abs()) {
        bail!(
            "{name} is {found} F in the channel sweep but {expected} F against its own voltage {voltage} V"
        );
    }
    Ok(())
}

fn assemble(
    geometry: &Geometry,
    channel: &[ngspice::RawPlot],
    junction: &[ngspice::RawPlot],
    overlap: &[ngspice::RawPlot],
) -> Result<Vec<[f64; QUANTITIES]>> {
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

    // capacitance profiles
    let plot = single(junction, "junction")?;
    check_grid("junction body voltage", plot.column("v(b)")?, |k| p * profile_voltage(JUNCTION_RANGE, k))?;
    let drain_junction = Profile::new("capbd", JUNCTION_RANGE, plot.column(&name("capbd"))?)?;
    let source_junction = Profile::new("capbs", JUNCTION_RANGE, plot.column(&name("capbs"))?)?;
    let plot = single(overlap, "overlap")?;
    check_grid("overlap gate voltage", plot.column("v(g)")?, |k| p * profile_voltage(OVERLAP_RANGE, k))?;
    let source_overlap = Profile::new("cgso", OVERLAP_RANGE, plot.column(&name("cgso"))?)?;
    let drain_overlap = Profile::new("cgdo", OVERLAP_RANGE, plot.column(&name("cgdo"))?)?;
    let mut bulk_overlap = plot.column(&name("cgbo"))?.to_vec();

    // channel
    // The kit's source and drain resistances put the intrinsic device a little
    // inside the swept bias, so overlap and junction charges follow the internal
    // voltages that ngspice reports.
    let mut data = vec![[f64::NAN; QUANTITIES]; axes[0].len() * n1 * n2];
    let mut internal = vec![[f64::NAN; 3]; data.len()];
    for (i2, &x2) in axes[2].iter().enumerate() {
        for (part, plot) in channel[2 * i2..2 * i2 + 2].iter().enumerate() {
            let offset = if part == 0 { deep } else { 0 };
            let gate_points = if part == 0 { axes[0].len() - deep } else { deep };
            if plot.points() != gate_points * n1 {
                bail!(
                    "channel plot at p*Vbs = {x2} V has {} points, expected {}",
                    plot.points(),
                    gate_points * n1
                );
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
            let voltage = |quantity: &str| plot.column(&format!("v({})", name(quantity)));
            let voltages = [voltage("vgs")?, voltage("vds")?, voltage("vbs")?];
            let (cgso, cgdo) = (plot.column(&name("cgso"))?, plot.column(&name("cgdo"))?);
            bulk_overlap.extend_from_slice(plot.column(&name("cgbo"))?);
            for k in 0..plot.points() {
                let (i0, i1) = (offset + k / n1, k % n1);
                let index = (i0 * n1 + i1) * n2 + i2;
                let [vgs, vds, vbs] = voltages.map(|column| column[k]);
                let at = |e: crate::error::Error| {
                    e.context(format!("at p*Vgs {} V, p*Vds {} V, p*Vbs {x2} V", axes[0][i0], axes[1][i1]))
                };
                same_capacitance("cgso", cgso[k], &source_overlap, vgs).map_err(at)?;
                same_capacitance("cgdo", cgdo[k], &drain_overlap, vgs - vds).map_err(at)?;
                internal[index] = [vgs, vds, vbs];
                // Reversed PFET sources make -i(v) the folded current in both types.
                let node = &mut data[index];
                for q in 0..3 {
                    node[q] = -columns[q][k];
                }
                for q in 3..QUANTITIES {
                    node[q] = columns[q][k];
                }
            }
        }
    }
    let cgbo = constant("cgbo", bulk_overlap.into_iter())?;

    // terminal charges: intrinsic, overlap and junction
    for (index, (node, &[vgs, vds, vbs])) in data.iter_mut().zip(&internal).enumerate() {
        let at = |e: crate::error::Error| {
            let (i0, i1, i2) = (index / (n1 * n2), index / n2 % n1, index % n2);
            e.context(format!("at p*Vgs {} V, p*Vds {} V, p*Vbs {} V", axes[0][i0], axes[1][i1], axes[2][i2]))
        };
        let over_s = source_overlap.charge(vgs).map_err(at)?;
        let over_d = drain_overlap.charge(vgs - vds).map_err(at)?;
        let over_b = cgbo * (vgs - vbs);
        let drain_charge = drain_junction.charge(vbs - vds).map_err(at)?;
        let source_charge = source_junction.charge(vbs).map_err(at)?;
        node[QG] += over_s + over_d + over_b;
        node[QS] -= over_s + source_charge;
        node[QD] -= over_d + drain_charge;
        node[QB] += drain_charge + source_charge - over_b;
    }
    if let Some(k) = data.iter().position(|node| node.iter().any(|v| !v.is_finite())) {
        bail!("sweep left table point {k} unfilled or not finite");
    }
    Ok(data)
}

fn sweep(geometry: &Geometry, kit: &Kit, deck: &str, key: &str, cache_dir: &Path) -> Result<DeviceTable> {
    let workdir = cache_dir.join(format!("sweep-{}-{}", &key[..16], unique_suffix()));
    if workdir.exists() {
        std::fs::remove_dir_all(&workdir).context(format!("clearing {}", workdir.display()))?;
    }
    std::fs::create_dir_all(&workdir).context(format!("creating {}", workdir.display()))?;
    let deck_path = workdir.join("sweep.sp");
    std::fs::write(&deck_path, deck).context(format!("writing {}", deck_path.display()))?;
    ngspice::run(&deck_path, &workdir, kit)?;
    let channel = ngspice::read_raw(&workdir.join("channel.raw"))?;
    let junction = ngspice::read_raw(&workdir.join("junction.raw"))?;
    let overlap = ngspice::read_raw(&workdir.join("overlap.raw"))?;
    let data = assemble(geometry, &channel, &junction, &overlap)
        .map_err(|e| e.context(format!("sweep of {}", geometry.label())))?;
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
    let unique: Vec<&Geometry> = geometries.iter().collect::<BTreeSet<_>>().into_iter().collect();
    let tables: Vec<Result<Arc<DeviceTable>>> = unique.par_iter().map(|g| table(g, kit, cache_dir)).collect();
    let mut out = Models::default();
    for (geometry, table) in unique.into_iter().zip(tables) {
        let table: Arc<dyn Device> =
            table.map_err(|e| e.context(format!("device table of {}", geometry.label())))?;
        out.devices.insert(geometry.clone(), table);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("nuvtro-device-unit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn nfet() -> Geometry {
        Geometry { model: "sky130_fd_pr__nfet_01v8".to_string(), w_nm: 420, l_nm: 150 }
    }

    // MODEL FILES

    #[test]
    fn model_files_follow_the_section_and_its_includes() {
        let dir = scratch("models");
        std::fs::create_dir_all(dir.join("sub")).unwrap();
        std::fs::write(
            dir.join("top.lib"),
            "* top\n.lib ss\n.include \"sub/slow.spice\"\n.endl ss\n.lib tt\n.include \"sub/a.spice\"\n.lib 'top.lib' common\n.endl tt\n.lib common\n.inc sub/b.spice\n.endl common\n",
        )
        .unwrap();
        std::fs::write(dir.join("sub/a.spice"), ".include \"../sub/b.spice\"\n").unwrap();
        std::fs::write(dir.join("sub/b.spice"), "* leaf\n").unwrap();
        let files = model_files(&dir.join("top.lib"), "tt").unwrap();
        let names: Vec<String> =
            files.iter().map(|f| f.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names, ["top.lib", "a.spice", "b.spice"]);
        assert!(model_files(&dir.join("top.lib"), "ff").unwrap_err().0.contains("no section 'ff'"));
        let message = model_files(&dir.join("top.lib"), "ss").unwrap_err().0;
        assert!(message.contains("slow.spice"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    // DECK

    #[test]
    fn sweep_deck_fills_the_template_and_reverses_pfet_sources() {
        let dir = scratch("deck");
        let lib = dir.join("libs.tech/combined/sky130.lib.spice");
        std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
        std::fs::write(&lib, ".lib tt\n.endl tt\n").unwrap();
        let kit = Kit::at(&dir).unwrap();
        let deck = sweep_deck(&nfet(), &kit).unwrap();
        assert!(deck.starts_with("* nuvtro device sweep of sky130_fd_pr__nfet_01v8"));
        assert!(deck.contains("X1 d g s b sky130_fd_pr__nfet_01v8 w=420000u l=150000u"));
        assert!(deck.contains("vd d 0 0") && deck.contains(SIM_OPTIONS));
        assert!(deck.contains("@m.x1.msky130_fd_pr__nfet_01v8[qg]"));
        assert!(deck.contains("dc vd 0 2.6 0.02 vg -0.5 2.4 0.02"));
        assert!(deck.contains("dc vd 0 2.6 0.02 vg -2.4 -0.6 0.1"));
        assert!(deck.contains("dc vb -5.4 0.8 0.005") && deck.contains("dc vg -5.2 2.6 0.005"));
        let pfet = Geometry { model: "sky130_fd_pr__pfet_01v8_hvt".to_string(), w_nm: 1000, l_nm: 150 };
        let deck = sweep_deck(&pfet, &kit).unwrap();
        assert!(deck.contains("vd 0 d 0") && deck.contains("vb 0 b 0") && deck.contains("w=1000000u"));
        let wrong = Geometry { model: "nokit__nfet_01v8".to_string(), w_nm: 420, l_nm: 150 };
        assert!(sweep_deck(&wrong, &kit).unwrap_err().0.contains("nokit__nfet_01v8"));
        let empty = Geometry { w_nm: 0, ..nfet() };
        assert!(sweep_deck(&empty, &kit).unwrap_err().0.contains("zero size"));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    // TABLE FILE

    fn synthetic() -> DeviceTable {
        let count = axis_values().iter().map(|a| a.len()).product::<usize>();
        let data = (0..count).map(|k| std::array::from_fn(|q| k as f64 * 1e-9 + q as f64)).collect();
        DeviceTable::new(nfet(), "ab".repeat(32), data).unwrap()
    }

    #[test]
    fn table_file_round_trips() {
        let dir = scratch("roundtrip");
        let table = synthetic();
        let path = dir.join("t.tbl");
        write_table(&path, &table).unwrap();
        let back = read_table(&path, &table.geometry, &table.key).unwrap();
        assert_eq!(back.data, table.data);
        assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 1);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn table_file_faults_are_errors() {
        let table = synthetic();
        let mut bytes = header(&table.geometry, &table.key).into_bytes();
        for node in &table.data {
            for v in &node[..QUANTITIES] {
                bytes.extend_from_slice(&v.to_le_bytes());
            }
        }
        let (g, key) = (&table.geometry, table.key.as_str());
        assert!(parse_table(&bytes, g, key).is_ok());
        assert!(parse_table(&bytes[..bytes.len() - 1], g, key).unwrap_err().0.contains("truncated"));
        let mut longer = bytes.clone();
        longer.push(0);
        assert!(parse_table(&longer, g, key).unwrap_err().0.contains("overlong"));
        assert!(parse_table(&bytes, g, &"cd".repeat(32)).unwrap_err().0.contains("does not match its key"));
        let wider = Geometry { w_nm: 421, ..g.clone() };
        assert!(parse_table(&bytes, &wider, key).unwrap_err().0.contains("does not match"));
        assert!(parse_table(&bytes[..50], g, key).unwrap_err().0.contains("incomplete"));
        let mut poisoned = bytes.clone();
        let end = poisoned.len();
        poisoned[end - 8..].copy_from_slice(&f64::NAN.to_le_bytes());
        assert!(parse_table(&poisoned, g, key).unwrap_err().0.contains("NaN"));
    }

    // JUNCTIONS AND CHECKS

    fn junction_samples(capacitance: impl Fn(f64) -> f64) -> Vec<f64> {
        let count = 2 * (JUNCTION_RANGE.1 - JUNCTION_RANGE.0) as usize + 1;
        (0..count).map(|k| capacitance(profile_voltage(JUNCTION_RANGE, k))).collect()
    }

    #[test]
    fn profile_charge_integrates_the_capacitance() {
        // linear on each side, with a step at 0 V as the kit's junctions have
        let samples = junction_samples(|v| if v < 0.0 { 2e-16 + 1e-17 * v } else { 1.3e-16 + 7e-17 * v });
        let profile = Profile::new("capbs", JUNCTION_RANGE, &samples).unwrap();
        let exact =
            |v: f64| if v < 0.0 { 2e-16 * v + 0.5e-17 * v * v } else { 1.3e-16 * v + 3.5e-17 * v * v };
        for v in [-5.4, -2.6, -0.02, 0.0, 0.02, 0.8] {
            let found = profile.charge(v).unwrap();
            assert!((found - exact(v)).abs() < 1e-28, "{v}: {found} against {}", exact(v));
        }
        assert!(profile.charge(0.8 + 2e-9).unwrap_err().0.contains("outside"));
        assert!(profile.charge(-5.4 - 2e-9).unwrap_err().0.contains("outside"));
        assert!(profile.charge(f64::NAN).is_err());
        assert!(Profile::new("capbs", JUNCTION_RANGE, &samples[1..]).unwrap_err().0.contains("points"));
        let mut poisoned = samples.clone();
        poisoned[7] = f64::NAN;
        assert!(Profile::new("capbs", JUNCTION_RANGE, &poisoned).is_err());
    }

    #[test]
    fn profile_charge_between_nodes() {
        let samples = junction_samples(|v| if v < 0.0 { 2e-16 } else { 1.3e-16 });
        let profile = Profile::new("capbd", JUNCTION_RANGE, &samples).unwrap();
        for v in [-5.3963, -0.013, -0.0004, 0.0042, 0.7971, 0.8] {
            let exact = if v < 0.0 { 2e-16 * v } else { 1.3e-16 * v };
            assert!((profile.charge(v).unwrap() - exact).abs() < 1e-28, "{v}");
        }
    }

    #[test]
    fn profile_capacitance_is_quadratic_between_samples() {
        let shape = |v: f64| 6e-17 + 2e-18 * v - 3e-18 * v * v;
        let samples = junction_samples(shape);
        let profile = Profile::new("cgdo", JUNCTION_RANGE, &samples).unwrap();
        for v in [-5.4, -5.3987, -1.2345, -0.0011, 0.3, 0.7999, 0.8] {
            let found = profile.capacitance(v).unwrap();
            assert!((found - shape(v)).abs() < 1e-30, "{v}: {found} against {}", shape(v));
        }
        assert!(profile.capacitance(0.81).is_err());
    }

    #[test]
    fn channel_overlap_must_match_its_profile() {
        let samples = junction_samples(|v| 6e-17 + 1e-18 * v);
        let profile = Profile::new("cgdo", JUNCTION_RANGE, &samples).unwrap();
        let at = 6e-17 + 1e-18 * -1.2;
        assert!(same_capacitance("cgdo", at * (1.0 + 0.5e-6), &profile, -1.2).is_ok());
        assert!(
            same_capacitance("cgdo", at * (1.0 + 2e-6), &profile, -1.2)
                .unwrap_err()
                .0
                .contains("own voltage")
        );
        assert!(same_capacitance("cgdo", at * (1.0 - 2e-6), &profile, -1.2).is_err());
        assert!(same_capacitance("cgdo", at, &profile, -5.5).unwrap_err().0.contains("outside"));
    }

    #[test]
    fn overlap_must_be_constant() {
        let base = 1.0345e-16;
        assert!((constant("cgso", [base, base].into_iter()).unwrap() - base).abs() < 1e-30);
        assert!(constant("cgso", [base, base * (1.0 + 0.5e-9)].into_iter()).is_ok());
        for values in [[base, base * (1.0 + 2e-9)], [base * (1.0 + 2e-9), base]] {
            assert!(constant("cgso", values.into_iter()).unwrap_err().0.contains("varies"));
        }
        assert!(constant("cgso", std::iter::empty()).unwrap_err().0.contains("missing"));
        assert!(constant("cgso", [base, f64::NAN].into_iter()).unwrap_err().0.contains("not finite"));
    }

    #[test]
    fn grid_check_limits() {
        assert!(check_grid("v", &[0.0, 0.02 + 0.9e-9], |k| k as f64 * 0.02).is_ok());
        assert!(
            check_grid("v", &[0.0, 0.02 + 1.1e-9], |k| k as f64 * 0.02).unwrap_err().0.contains("point 1")
        );
        assert!(check_grid("v", &[-1.1e-9, 0.02], |k| k as f64 * 0.02).unwrap_err().0.contains("point 0"));
    }

    // TERMINALS

    /// Quantity q at x is q + x0 + 10 x1 + 100 x2, so every value names its source.
    struct Probe;

    impl Device for Probe {
        fn bounds(&self) -> [(f64, f64); 3] {
            [(-2.4, 2.4), (0.0, 2.6), (-2.6, 0.6)]
        }

        fn eval(&self, x: [f64; 3]) -> MosPoint {
            let base = x[0] + 10.0 * x[1] + 100.0 * x[2];
            MosPoint {
                value: std::array::from_fn(|q| q as f64 + base),
                grad: [[1.0, 10.0, 100.0]; QUANTITIES],
            }
        }
    }

    #[test]
    fn terminals_fold_and_exchange() {
        // NFET, forward: x = (1.0, 0.5, -0.2)
        let t = terminals(&Probe, 1.0, [0.7, 1.2, 0.2, 0.0]).unwrap();
        let base = 1.0 + 5.0 - 20.0;
        assert_eq!(t.current, [base, 0.0, 1.0 + base, 2.0 + base]);
        assert_eq!(t.charge, [4.0 + base, 3.0 + base, 5.0 + base, 6.0 + base]);

        // NFET, drain below source: exchanged, x = (1.2 - 0.2, 0.5, 0.0 - 0.2)
        let t = terminals(&Probe, 1.0, [0.2, 1.2, 0.7, 0.0]).unwrap();
        assert_eq!(t.current[0], 1.0 + base);
        assert_eq!(t.current[2], base);
        assert_eq!(t.charge[0], 5.0 + base);
        assert_eq!(t.charge[2], 4.0 + base);

        // PFET: folded values carry the sign back
        let t = terminals(&Probe, -1.0, [1.3, 0.8, 1.8, 1.8]).unwrap();
        let base = 1.0 + 5.0;
        assert_eq!(t.current[0], -base);
        assert_eq!(t.charge[1], -(QG as f64 + base));
        assert_eq!(t.current[3], -(IB as f64 + base));

        let message = terminals(&Probe, 1.0, [0.0, -3.0, 0.0, 0.0]).unwrap_err().0;
        assert!(message.contains("p*Vgs") && message.contains("outside"), "{message}");
        assert!(terminals(&Probe, 1.0, [0.0, 0.0, 0.0, 0.7]).unwrap_err().0.contains("p*Vbs"));
        assert!(terminals(&Probe, 1.0, [2.7, 0.0, 0.0, 0.0]).unwrap_err().0.contains("p*Vds"));
        assert!(terminals(&Probe, 1.0, [0.0, f64::NAN, 0.0, 0.0]).is_err());
    }
}
