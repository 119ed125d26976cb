use std::collections::BTreeMap;
use std::sync::Arc;

use crate::bail;
use crate::error::Result;

pub const GROUND: usize = 0;

/// A kit transistor as it is tabled: model name and drawn size in nanometres.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Geometry {
    pub model: String,
    pub w_nm: u64,
    pub l_nm: u64,
}

impl Geometry {
    /// +1 for an NFET and -1 for a PFET, the sign that folds the table axes.
    pub fn polarity(&self) -> f64 {
        if self.model.contains("pfet") { -1.0 } else { 1.0 }
    }

    pub fn is_pfet(&self) -> bool {
        self.polarity() < 0.0
    }

    pub fn w_um(&self) -> f64 {
        self.w_nm as f64 * 1e-3
    }

    pub fn l_um(&self) -> f64 {
        self.l_nm as f64 * 1e-3
    }

    pub fn label(&self) -> String {
        format!("{} w={} l={}", self.model, self.w_um(), self.l_um())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Source {
    Dc(f64),
    Pwl(Vec<(f64, f64)>),
    Pulse { v1: f64, v2: f64, delay: f64, rise: f64, fall: f64, width: f64, period: f64 },
}

impl Source {
    pub fn value(&self, t: f64) -> f64 {
        match self {
            Source::Dc(v) => *v,
            Source::Pwl(points) => pwl_value(points, t),
            Source::Pulse { v1, v2, delay, rise, fall, width, period } => {
                if t <= *delay {
                    return *v1;
                }
                let mut local = t - delay;
                if *period > 0.0 {
                    local %= period;
                }
                if local < *rise {
                    v1 + (v2 - v1) * local / rise
                } else if local < rise + width {
                    *v2
                } else if local < rise + width + fall {
                    v2 + (v1 - v2) * (local - rise - width) / fall
                } else {
                    *v1
                }
            }
        }
    }

    /// Corner times inside (0, stop], where the step must land.
    pub fn breakpoints(&self, stop: f64) -> Vec<f64> {
        let mut out = Vec::new();
        match self {
            Source::Dc(_) => {}
            Source::Pwl(points) => {
                out.extend(points.iter().map(|p| p.0).filter(|&t| t > 0.0 && t <= stop));
            }
            Source::Pulse { delay, rise, fall, width, period, .. } => {
                let mut start = *delay;
                loop {
                    for t in [start, start + rise, start + rise + width, start + rise + width + fall] {
                        if t > 0.0 && t <= stop {
                            out.push(t);
                        }
                    }
                    if *period <= 0.0 || start + period > stop {
                        break;
                    }
                    start += period;
                }
            }
        }
        out
    }
}

fn pwl_value(points: &[(f64, f64)], t: f64) -> f64 {
    match points.iter().position(|p| p.0 >= t) {
        None => points.last().map_or(0.0, |p| p.1),
        Some(0) => points[0].1,
        Some(i) => {
            let (t0, v0) = points[i - 1];
            let (t1, v1) = points[i];
            if t1 <= t0 { v1 } else { v0 + (v1 - v0) * (t - t0) / (t1 - t0) }
        }
    }
}

#[derive(Clone, Debug)]
pub struct Mos {
    pub name: String,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub body: usize,
    pub geometry: Geometry,
}

#[derive(Clone, Debug)]
pub enum Element {
    Resistor { name: String, a: usize, b: usize, ohms: f64 },
    Capacitor { name: String, a: usize, b: usize, farads: f64 },
    Vsource { name: String, pos: usize, neg: usize, source: Source },
    Mos(Mos),
}

impl Element {
    pub fn name(&self) -> &str {
        match self {
            Element::Resistor { name, .. }
            | Element::Capacitor { name, .. }
            | Element::Vsource { name, .. } => name,
            Element::Mos(m) => &m.name,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Tran {
    pub step: f64,
    pub stop: f64,
    pub start: f64,
    pub tmax: Option<f64>,
}

/// A flattened circuit. Node 0 is ground; names are lower case, hierarchical with '.'.
#[derive(Clone, Debug, Default)]
pub struct Circuit {
    pub title: String,
    pub nodes: Vec<String>,
    pub elements: Vec<Element>,
    pub tran: Option<Tran>,
    pub ic: Vec<(usize, f64)>,
    pub temp: Option<f64>,
}

impl Circuit {
    pub fn new(title: &str) -> Self {
        Circuit { title: title.to_string(), nodes: vec!["0".to_string()], ..Default::default() }
    }

    /// Index of a node, adding it when new. "0" and "gnd" are ground.
    pub fn node(&mut self, name: &str) -> usize {
        let name = name.to_ascii_lowercase();
        if name == "0" || name == "gnd" {
            return GROUND;
        }
        if let Some(i) = self.nodes.iter().position(|n| *n == name) {
            return i;
        }
        self.nodes.push(name);
        self.nodes.len() - 1
    }

    pub fn find_node(&self, name: &str) -> Result<usize> {
        let name = name.to_ascii_lowercase();
        if name == "0" || name == "gnd" {
            return Ok(GROUND);
        }
        match self.nodes.iter().position(|n| *n == name) {
            Some(i) => Ok(i),
            None => bail!("circuit '{}' has no node '{}'", self.title, name),
        }
    }

    pub fn vsource_index(&self, name: &str) -> Result<usize> {
        let name = name.to_ascii_lowercase();
        let mut index = 0;
        for e in &self.elements {
            if let Element::Vsource { name: n, .. } = e {
                if *n == name {
                    return Ok(index);
                }
                index += 1;
            }
        }
        bail!("circuit '{}' has no voltage source '{}'", self.title, name)
    }

    pub fn geometries(&self) -> Vec<Geometry> {
        let mut out: Vec<Geometry> = self
            .elements
            .iter()
            .filter_map(|e| if let Element::Mos(m) = e { Some(m.geometry.clone()) } else { None })
            .collect();
        out.sort();
        out.dedup();
        out
    }
}

/// Terminal quantities of one transistor in the folded, source-referenced frame.
/// Order: drain, source and body DC currents (into the terminal), then gate, drain,
/// source and body charges. Gradients are by p*Vgs, p*Vds and p*Vbs.
pub const QUANTITIES: usize = 7;
pub const ID: usize = 0;
pub const IS: usize = 1;
pub const IB: usize = 2;
pub const QG: usize = 3;
pub const QD: usize = 4;
pub const QS: usize = 5;
pub const QB: usize = 6;

#[derive(Clone, Copy, Debug, Default)]
pub struct MosPoint {
    pub value: [f64; QUANTITIES],
    pub grad: [[f64; 3]; QUANTITIES],
}

/// A transistor model on folded axes (p*Vgs, p*Vds >= 0, p*Vbs).
pub trait Device: Send + Sync {
    /// Lower and upper bound of each axis.
    fn bounds(&self) -> [(f64, f64); 3];
    /// Values and gradients at a point inside the bounds.
    fn eval(&self, x: [f64; 3]) -> MosPoint;
}

#[derive(Clone, Default)]
pub struct Models {
    pub devices: BTreeMap<Geometry, Arc<dyn Device>>,
}

impl Models {
    pub fn get(&self, geometry: &Geometry) -> Result<&Arc<dyn Device>> {
        match self.devices.get(geometry) {
            Some(d) => Ok(d),
            None => bail!("no device table for {}", geometry.label()),
        }
    }
}
