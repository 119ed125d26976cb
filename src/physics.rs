use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::bench;
use crate::error::{Context as _, Result};
use crate::liberty::{Cell, Table, Timing, fmt_num, read_cell, read_liberty};
use crate::netlist::{kit_subckt, transistors, write_atomic};
use crate::{bail, err};

// CORNERS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet,
    Pfet,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Corner {
    pub name: &'static str,
    pub device: Device,
    pub shift_mv: i32,
}

const fn corner(name: &'static str, device: Device, shift_mv: i32) -> Corner {
    Corner { name, device, shift_mv }
}

pub const CORNERS: [Corner; 8] = [
    corner("tt_vtn_m80", Device::Nfet, -80),
    corner("tt_vtn_m40", Device::Nfet, -40),
    corner("tt_vtn_p40", Device::Nfet, 40),
    corner("tt_vtn_p80", Device::Nfet, 80),
    corner("tt_vtp_m80", Device::Pfet, -80),
    corner("tt_vtp_m40", Device::Pfet, -40),
    corner("tt_vtp_p40", Device::Pfet, 40),
    corner("tt_vtp_p80", Device::Pfet, 80),
];

impl Corner {
    /// The corner of the same device and sign next nearer to tt, if it is not tt itself.
    pub fn nearer(&self) -> Option<&'static Corner> {
        CORNERS
            .iter()
            .filter(|c| c.device == self.device && c.shift_mv.signum() == self.shift_mv.signum())
            .filter(|c| c.shift_mv.abs() < self.shift_mv.abs())
            .max_by_key(|c| c.shift_mv.abs())
    }
}

/// File of the library at a corner, e.g. nuvtro_tt_025C_1v80_vtn_m80.lib for tt_vtn_m80.
pub fn library_path(dir: &Path, library: &str, corner: &str) -> PathBuf {
    let suffix = corner.strip_prefix("tt").unwrap_or(corner);
    dir.join(format!("{library}{suffix}.lib"))
}

/// Index of the middle point of an axis: the centre of an odd axis, the upper of the two
/// centre points of an even one.
pub fn middle(len: usize) -> usize {
    len / 2
}

// DERATES

/// Rise and fall derates of one arc at one table point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64, // ns
    pub load: f64, // pF
    pub rise: f64,
    pub fall: f64,
}

impl Point {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

/// Derates of one arc at every shift corner, in the order of CORNERS.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcDerates {
    pub cell: String,
    pub arc: String,
    pub single_stage: bool,
    pub fastest: Vec<Point>, // fastest slew, middle load
    pub middle: Vec<Point>,  // middle slew and load
}

pub fn derate(aged: f64, fresh: f64) -> Result<f64> {
    if fresh == 0.0 {
        bail!("the tt entry is zero, so no derate can be formed");
    }
    // A negative delay turns the ratio around, so it cannot say slower or faster.
    if fresh < 0.0 {
        bail!("the tt entry is {fresh} ns, below zero, so its derate cannot be read");
    }
    let ratio = aged / fresh;
    if !ratio.is_finite() {
        bail!("derate {aged} / {fresh} is not finite");
    }
    Ok(ratio)
}

fn delay_tables<'a>(timing: &'a Timing, corner: &str) -> Result<(&'a Table, &'a Table)> {
    let rise = timing
        .cell_rise
        .as_ref()
        .ok_or_else(|| err!("no cell_rise table at {corner}"))?;
    let fall = timing
        .cell_fall
        .as_ref()
        .ok_or_else(|| err!("no cell_fall table at {corner}"))?;
    for (name, table) in [("cell_rise", rise), ("cell_fall", fall)] {
        if table.is_one_dimensional() {
            bail!("{name} at {corner} has no load axis");
        }
    }
    if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
        bail!("cell_rise and cell_fall have different axes at {corner}, so the edges cannot be compared at one point");
    }
    Ok((rise, fall))
}

fn point(fresh: (&Table, &Table), aged: (&Table, &Table), slew: usize, load: usize) -> Result<Point> {
    let at = |table: &Table| table.values[slew][load];
    let edge = |name: &str, fresh: &Table, aged: &Table| {
        derate(at(aged), at(fresh)).map_err(|e| {
            e.context(format!(
                "{name} at slew {} ns, load {} pF",
                fmt_num(fresh.index_1[slew]),
                fmt_num(fresh.index_2[load])
            ))
        })
    };
    Ok(Point {
        slew: fresh.0.index_1[slew],
        load: fresh.0.index_2[load],
        rise: edge("cell_rise", fresh.0, aged.0)?,
        fall: edge("cell_fall", fresh.1, aged.1)?,
    })
}

/// Derates at the fastest slew and middle load, then at the middle slew and load.
pub fn arc_points(fresh: &Timing, aged: &Timing, corner: &str) -> Result<(Point, Point)> {
    let fresh = delay_tables(fresh, "tt")?;
    let aged = delay_tables(aged, corner)?;
    for (name, tt, shifted) in [("cell_rise", fresh.0, aged.0), ("cell_fall", fresh.1, aged.1)] {
        if tt.index_1 != shifted.index_1 || tt.index_2 != shifted.index_2 {
            bail!("{name} axes differ between tt and {corner}, so derates cannot be taken entry by entry");
        }
    }
    let load = middle(fresh.0.index_2.len());
    let fastest = point(fresh, aged, 0, load)?;
    let centre = point(fresh, aged, middle(fresh.0.index_1.len()), load)?;
    Ok((fastest, centre))
}

// RULES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rule {
    Edge,
    Mean,
}

impl Rule {
    pub fn key(self) -> &'static str {
        match self {
            Rule::Edge => "edge",
            Rule::Mean => "mean",
        }
    }
}

/// Broken parts of the edge rule at one corner; empty when it holds. The shifted device
/// pulls the output fall (NFET) or rise (PFET), and that edge must move past 1 and past
/// the other edge in the direction of the shift.
pub fn edge_rule(corner: &Corner, point: &Point) -> Vec<String> {
    let (pulled, other, pulled_name, other_name) = match corner.device {
        Device::Nfet => (point.fall, point.rise, "fall", "rise"),
        Device::Pfet => (point.rise, point.fall, "rise", "fall"),
    };
    let mut broken = Vec::new();
    if corner.shift_mv > 0 {
        if !(pulled > 1.0) {
            broken.push(format!("{pulled_name} derate not above 1"));
        }
        if !(pulled > other) {
            broken.push(format!("{pulled_name} derate not above the {other_name} derate"));
        }
    } else {
        if !(pulled < 1.0) {
            broken.push(format!("{pulled_name} derate not below 1"));
        }
        if !(pulled < other) {
            broken.push(format!("{pulled_name} derate not below the {other_name} derate"));
        }
    }
    broken
}

/// Broken parts of the mean rule at one corner. `nearer` is the mean at the corner of the
/// same sign next nearer to tt, where there is one (the 40 mV corner for an 80 mV one).
pub fn mean_rule(corner: &Corner, mean: f64, nearer: Option<(&str, f64)>) -> Vec<String> {
    let mut broken = Vec::new();
    if corner.shift_mv > 0 {
        if !(mean > 1.0) {
            broken.push("mean not above 1".to_string());
        }
        if let Some((name, nearer)) = nearer
            && !(mean > nearer)
        {
            broken.push(format!("mean not above the {name} mean"));
        }
    } else {
        if !(mean < 1.0) {
            broken.push("mean not below 1".to_string());
        }
        if let Some((name, nearer)) = nearer
            && !(mean < nearer)
        {
            broken.push(format!("mean not below the {name} mean"));
        }
    }
    broken
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    pub corner: &'static str,
    pub rule: Rule,
    pub point: Point,
    pub broken: Vec<String>,
}

impl Row {
    pub fn passes(&self) -> bool {
        self.broken.is_empty()
    }

    pub fn verdict(&self) -> String {
        if self.passes() {
            "pass".to_string()
        } else {
            self.broken.join("; ")
        }
    }
}

/// Every rule row of one arc: per corner the edge rule (single-stage arcs only), then the mean rule.
pub fn check_arc(arc: &ArcDerates) -> Result<Vec<Row>> {
    if arc.fastest.len() != CORNERS.len() || arc.middle.len() != CORNERS.len() {
        bail!(
            "{} {}: derates for {} corners, expected {}",
            arc.cell,
            arc.arc,
            arc.middle.len(),
            CORNERS.len()
        );
    }
    let row = |corner: &Corner, rule, point: Point, broken| Row {
        cell: arc.cell.clone(),
        arc: arc.arc.clone(),
        corner: corner.name,
        rule,
        point,
        broken,
    };
    let mut rows = Vec::new();
    for (index, corner) in CORNERS.iter().enumerate() {
        if arc.single_stage {
            let point = arc.fastest[index];
            rows.push(row(corner, Rule::Edge, point, edge_rule(corner, &point)));
        }
        let point = arc.middle[index];
        let nearer = corner.nearer().map(|near| {
            let at = CORNERS
                .iter()
                .position(|c| c == near)
                .expect("nearer corner is in CORNERS");
            (near.name, arc.middle[at].mean())
        });
        rows.push(row(corner, Rule::Mean, point, mean_rule(corner, point.mean(), nearer)));
    }
    Ok(rows)
}

// ARCS OF A CELL

fn carries_delay(timing: &Timing) -> bool {
    [
        &timing.cell_rise,
        &timing.cell_fall,
        &timing.rise_transition,
        &timing.fall_transition,
    ]
    .iter()
    .any(|t| t.is_some())
}

fn carries_constraint(timing: &Timing) -> bool {
    timing.rise_constraint.is_some() || timing.fall_constraint.is_some()
}

/// Timing groups with constraint tables only (setup, hold, pulse width), which the rules
/// do not cover.
pub fn constraint_arcs(cells: &[Cell]) -> usize {
    let timings = cells.iter().flat_map(|c| &c.pins).flat_map(|p| &p.timing);
    timings.filter(|t| !carries_delay(t) && carries_constraint(t)).count()
}

fn delay_arcs(cell: &Cell) -> Result<BTreeMap<String, &Timing>> {
    let mut arcs = BTreeMap::new();
    for pin in &cell.pins {
        for timing in &pin.timing {
            if !carries_delay(timing) {
                if carries_constraint(timing) {
                    continue;
                }
                bail!(
                    "cell {}: the timing group of pin {} related to {} holds no table",
                    cell.name,
                    pin.name,
                    timing.related_pin
                );
            }
            let mut label = format!("{}->{}", timing.related_pin, pin.name);
            if timing.timing_type != "combinational" {
                label.push_str(&format!(" {}", timing.timing_type));
            }
            if arcs.insert(label.clone(), timing).is_some() {
                bail!("cell {}: arc {label} is given twice", cell.name);
            }
        }
    }
    Ok(arcs)
}

/// Input and output pin of an arc label such as `A->Y` or `CLK->Q rising_edge`.
pub fn arc_pins(label: &str) -> Result<(&str, &str)> {
    let pins = label.split_whitespace().next().unwrap_or_default();
    match pins.split_once("->") {
        Some((input, output)) if !input.is_empty() && !output.is_empty() => Ok((input, output)),
        _ => bail!("arc '{label}' is not INPUT->OUTPUT"),
    }
}

/// Library of one corner as read from its file.
#[derive(Clone, Debug)]
pub struct Library {
    pub corner: &'static str,
    pub path: PathBuf,
    pub cells: Vec<Cell>,
}

/// Derates of every delay arc of every cell of the tt library. `aged` holds one library per
/// entry of CORNERS, in that order; `single_stage` answers for (cell, input, output).
pub fn derates(
    fresh: &Library,
    aged: &[Library],
    mut single_stage: impl FnMut(&str, &str, &str) -> Result<bool>,
) -> Result<Vec<ArcDerates>> {
    let names: Vec<&str> = aged.iter().map(|l| l.corner).collect();
    let expected: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
    if names != expected {
        bail!(
            "shift libraries given for {}, expected {}",
            names.join(", "),
            expected.join(", ")
        );
    }

    // same cells at every corner
    for library in aged {
        for cell in &fresh.cells {
            if !library.cells.iter().any(|c| c.name == cell.name) {
                bail!(
                    "cell {} is in the tt library but not at {} ({})",
                    cell.name,
                    library.corner,
                    library.path.display()
                );
            }
        }
        for cell in &library.cells {
            if !fresh.cells.iter().any(|c| c.name == cell.name) {
                bail!(
                    "cell {} is at {} ({}) but not in the tt library",
                    cell.name,
                    library.corner,
                    library.path.display()
                );
            }
        }
    }

    let mut all = Vec::new();
    for cell in &fresh.cells {
        let arcs = delay_arcs(cell)?;
        let mut shifted = Vec::new();
        for library in aged {
            let found = library
                .cells
                .iter()
                .find(|c| c.name == cell.name)
                .expect("cell sets checked above");
            let corner_arcs = delay_arcs(found)?;
            if let Some(extra) = corner_arcs.keys().find(|k| !arcs.contains_key(*k)) {
                bail!("cell {} has arc {extra} at {} but not at tt", cell.name, library.corner);
            }
            shifted.push(corner_arcs);
        }

        for (label, timing) in &arcs {
            let (input, output) = arc_pins(label)?;
            let mut derates = ArcDerates {
                cell: cell.name.clone(),
                arc: label.clone(),
                single_stage: single_stage(&cell.name, input, output)
                    .map_err(|e| e.context(format!("cell {} arc {label}", cell.name)))?,
                fastest: Vec::new(),
                middle: Vec::new(),
            };
            for (library, corner_arcs) in aged.iter().zip(&shifted) {
                let Some(aged_timing) = corner_arcs.get(label) else {
                    bail!("cell {} arc {label} is at tt but not at {}", cell.name, library.corner);
                };
                let (fastest, centre) = arc_points(timing, aged_timing, library.corner)
                    .map_err(|e| e.context(format!("cell {} arc {label}", cell.name)))?;
                derates.fastest.push(fastest);
                derates.middle.push(centre);
            }
            all.push(derates);
        }
    }
    if all.is_empty() {
        bail!("the tt library {} holds no delay arc", fresh.path.display());
    }
    Ok(all)
}

// SINGLE-STAGE ARCS

/// Ports and transistors of one cell, node names in lower case.
#[derive(Clone, Debug)]
pub struct Channels {
    pub cell: String,
    pub ports: Vec<String>,
    pub transistors: Vec<[String; 3]>, // drain, gate, source
}

impl Channels {
    /// Reads `.subckt CELL` from a file of the project's netlists or from the kit netlist.
    pub fn parse(text: &str, cell: &str) -> Result<Channels> {
        let (ports, found) = transistors(&kit_subckt(text, cell)?)?;
        let lower = |node: &str| node.to_ascii_lowercase();
        Ok(Channels {
            cell: cell.to_string(),
            ports: ports.iter().map(|p| lower(p)).collect(),
            transistors: found.iter().map(|t| [lower(&t.drain), lower(&t.gate), lower(&t.source)]).collect(),
        })
    }

    pub fn read(path: &Path, cell: &str) -> Result<Channels> {
        let text = std::fs::read_to_string(path).context(path.display())?;
        Channels::parse(&text, cell).context(path.display())
    }

    fn port(&self, name: &str) -> Result<String> {
        let lower = name.to_ascii_lowercase();
        if !self.ports.contains(&lower) {
            bail!("{name} is not a port of {}", self.cell);
        }
        Ok(lower)
    }

    /// Nodes reached from the output through transistor channels, not passing a supply port.
    pub fn region(&self, output: &str) -> Result<Vec<String>> {
        let output = self.port(output)?;
        if bench::supply_level(&output).is_some() {
            bail!("{output} of {} is a supply port", self.cell);
        }
        let mut region = vec![output.clone()];
        let mut frontier = vec![output];
        while let Some(node) = frontier.pop() {
            for [drain, _, source] in &self.transistors {
                for (from, to) in [(drain, source), (source, drain)] {
                    if *from == node && !region.contains(to) && bench::supply_level(to).is_none() {
                        region.push(to.clone());
                        frontier.push(to.clone());
                    }
                }
            }
        }
        Ok(region)
    }

    /// Whether the input drives a gate in the output's channel-connected region.
    pub fn single_stage(&self, input: &str, output: &str) -> Result<bool> {
        let input = self.port(input)?;
        let region = self.region(output)?;
        let inside: Vec<&[String; 3]> = self
            .transistors
            .iter()
            .filter(|[d, _, s]| region.contains(d) || region.contains(s))
            .collect();
        if inside.is_empty() {
            bail!("no transistor channel of {} reaches {output}", self.cell);
        }
        Ok(inside.iter().any(|[_, gate, _]| *gate == input))
    }
}

// FILES

pub fn read_library(path: &Path, corner: &'static str) -> Result<Library> {
    let group = read_liberty(path)?;
    if group.kind != "library" {
        bail!("{}: the top-level group is {}, not library", path.display(), group.kind);
    }
    let cells = group
        .groups_of("cell")
        .map(read_cell)
        .collect::<Result<Vec<_>>>()
        .context(path.display())?;
    if cells.is_empty() {
        bail!("{}: the library holds no cell", path.display());
    }
    for (index, cell) in cells.iter().enumerate() {
        if cells[..index].iter().any(|c| c.name == cell.name) {
            bail!("{}: cell {} is given twice", path.display(), cell.name);
        }
    }
    Ok(Library {
        corner,
        path: path.to_path_buf(),
        cells,
    })
}

pub const COLUMNS: [&str; 10] = [
    "cell",
    "arc",
    "corner",
    "rule",
    "slew_ns",
    "load_pf",
    "rise_derate",
    "fall_derate",
    "mean",
    "verdict",
];

pub fn derates_csv(rows: &[Row], source: &str) -> String {
    let mut out = format!("# generated by nuvtro physics from {source}\n{}\n", COLUMNS.join(","));
    for row in rows {
        let p = &row.point;
        writeln!(
            out,
            "{},{},{},{},{},{},{:.6},{:.6},{:.6},{}",
            row.cell,
            row.arc,
            row.corner,
            row.rule.key(),
            fmt_num(p.slew),
            fmt_num(p.load),
            p.rise,
            p.fall,
            p.mean(),
            row.verdict()
        )
        .unwrap();
    }
    out
}

#[derive(Clone, Debug)]
pub struct Check {
    pub arcs: Vec<ArcDerates>,
    pub rows: Vec<Row>,
    pub constraints: usize, // timing groups of the tt library left out, having no delay
    pub csv: PathBuf,
}

impl Check {
    pub fn violations(&self) -> usize {
        self.rows.iter().map(|r| r.broken.len()).sum()
    }

    /// An error that says how many rules are broken, if any is.
    pub fn verdict(&self) -> Result<()> {
        let count = self.violations();
        if count > 0 {
            let failing = self.rows.iter().filter(|r| !r.passes()).count();
            let plural = if count == 1 { "" } else { "s" };
            bail!(
                "shift physics: {count} rule{plural} broken in {failing} of {} rows, see {}",
                self.rows.len(),
                self.csv.display()
            );
        }
        Ok(())
    }
}

/// Reads the nine libraries and the tt netlists, writes OUT/derates.csv and returns every
/// row. Broken rules are in the result, see `Check::verdict`; unreadable input is an error.
pub fn run(lib_dir: &Path, library: &str, netlists: &Path, out: &Path) -> Result<Check> {
    let fresh = read_library(&library_path(lib_dir, library, "tt"), "tt")?;
    let aged = CORNERS
        .iter()
        .map(|c| read_library(&library_path(lib_dir, library, c.name), c.name))
        .collect::<Result<Vec<_>>>()?;

    let mut netlist_cache: BTreeMap<String, Channels> = BTreeMap::new();
    let arcs = derates(&fresh, &aged, |cell, input, output| {
        if !netlist_cache.contains_key(cell) {
            let channels = Channels::read(&netlists.join(format!("{cell}.spice")), cell)?;
            netlist_cache.insert(cell.to_string(), channels);
        }
        netlist_cache[cell].single_stage(input, output)
    })?;

    let mut rows = Vec::new();
    for arc in &arcs {
        rows.extend(check_arc(arc)?);
    }
    let source = format!(
        "{}/{library}*.lib and the netlists in {}",
        lib_dir.display(),
        netlists.display()
    );
    let csv = out.join("derates.csv");
    write_atomic(&csv, &derates_csv(&rows, &source))?;
    Ok(Check {
        arcs,
        rows,
        constraints: constraint_arcs(&fresh.cells),
        csv,
    })
}

/// Table for the terminal: rise and fall derates at ±80 mV at the middle slew and load,
/// then every broken rule with its figures.
pub fn summary(check: &Check) -> String {
    let extremes: Vec<(usize, &Corner)> = CORNERS
        .iter()
        .enumerate()
        .filter(|(_, c)| c.shift_mv.abs() == 80)
        .collect();
    let cell_width = check.arcs.iter().map(|a| a.cell.len()).max().unwrap_or(4).max(4);
    let arc_width = check.arcs.iter().map(|a| a.arc.len()).max().unwrap_or(3).max(3);

    let mut out = String::from("Shift physics, rise/fall derates at the middle slew and load:\n");
    write!(out, "{:cell_width$}  {:arc_width$}  stage ", "cell", "arc").unwrap();
    for (_, corner) in &extremes {
        write!(out, " {:>15}", corner.name.trim_start_matches("tt_")).unwrap();
    }
    out.push('\n');
    for arc in &check.arcs {
        let stage = if arc.single_stage { "single" } else { "multi " };
        write!(out, "{:cell_width$}  {:arc_width$}  {stage}", arc.cell, arc.arc).unwrap();
        for (index, _) in &extremes {
            let p = &arc.middle[*index];
            write!(out, " {:>15}", format!("{:.4}/{:.4}", p.rise, p.fall)).unwrap();
        }
        out.push('\n');
    }

    if check.constraints > 0 {
        writeln!(
            out,
            "{} constraint groups (setup, hold, pulse width) carry no delay and are not checked",
            check.constraints
        )
        .unwrap();
    }
    let broken: Vec<&Row> = check.rows.iter().filter(|r| !r.passes()).collect();
    if broken.is_empty() {
        writeln!(
            out,
            "{} rows on {} arcs, every rule holds",
            check.rows.len(),
            check.arcs.len()
        )
        .unwrap();
    } else {
        out.push_str("Broken rules:\n");
        for row in broken {
            let p = &row.point;
            writeln!(
                out,
                "  {} {} {} {} at {} ns, {} pF: rise {:.4}, fall {:.4}, mean {:.4}: {}",
                row.cell,
                row.arc,
                row.corner,
                row.rule.key(),
                fmt_num(p.slew),
                fmt_num(p.load),
                p.rise,
                p.fall,
                p.mean(),
                row.verdict()
            )
            .unwrap();
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Shift;

    fn at(name: &str) -> &'static Corner {
        CORNERS.iter().find(|c| c.name == name).unwrap()
    }

    fn edge(rise: f64, fall: f64) -> Point {
        Point {
            slew: 0.01,
            load: 0.005,
            rise,
            fall,
        }
    }

    fn broken_edge(corner: &str, rise: f64, fall: f64) -> Vec<String> {
        edge_rule(at(corner), &edge(rise, fall))
    }

    #[test]
    fn corners_agree_with_their_names() {
        for corner in &CORNERS {
            let shift = Shift::from_corner(corner.name).unwrap();
            let (shifted, other) = match corner.device {
                Device::Nfet => (shift.dvtn_mv, shift.dvtp_mv),
                Device::Pfet => (shift.dvtp_mv, shift.dvtn_mv),
            };
            assert_eq!(shifted, corner.shift_mv as f64, "{}", corner.name);
            assert_eq!(other, 0.0, "{}", corner.name);
        }
        assert_eq!(at("tt_vtn_p80").nearer().unwrap().name, "tt_vtn_p40");
        assert_eq!(at("tt_vtp_m80").nearer().unwrap().name, "tt_vtp_m40");
        assert!(at("tt_vtp_p40").nearer().is_none());
        assert!(at("tt_vtn_m40").nearer().is_none());
        let path = library_path(Path::new("lib"), "nuvtro_tt_025C_1v80", "tt_vtn_m80");
        assert_eq!(path, Path::new("lib/nuvtro_tt_025C_1v80_vtn_m80.lib"));
        assert_eq!(library_path(Path::new("lib"), "x", "tt"), Path::new("lib/x.lib"));
    }

    #[test]
    fn middle_of_odd_and_even_axes() {
        // odd length: the centre; even length: the upper of the two centre points
        assert_eq!(middle(3), 1);
        assert_eq!(middle(9), 4);
        assert_eq!(middle(2), 1);
        assert_eq!(middle(4), 2);
        assert_eq!(middle(18), 9);
    }

    #[test]
    fn pulled_edge_above_one_just_past_the_limit() {
        // NFET shift pulls the fall, the rise stays below 1 so only "above 1" is at stake
        assert_eq!(broken_edge("tt_vtn_p40", 0.99, 1.0), ["fall derate not above 1"]);
        assert_eq!(broken_edge("tt_vtn_p40", 0.99, 0.9999), ["fall derate not above 1"]);
        assert!(broken_edge("tt_vtn_p40", 0.99, 1.0001).is_empty());
        assert_eq!(broken_edge("tt_vtp_p80", 1.0, 0.99), ["rise derate not above 1"]);
        assert_eq!(broken_edge("tt_vtp_p80", 0.9999, 0.99), ["rise derate not above 1"]);
        assert!(broken_edge("tt_vtp_p80", 1.0001, 0.99).is_empty());
    }

    #[test]
    fn pulled_edge_below_one_at_negative_shifts() {
        assert_eq!(broken_edge("tt_vtn_m40", 1.01, 1.0), ["fall derate not below 1"]);
        assert_eq!(broken_edge("tt_vtn_m40", 1.01, 1.0001), ["fall derate not below 1"]);
        assert!(broken_edge("tt_vtn_m40", 1.01, 0.9999).is_empty());
        assert_eq!(broken_edge("tt_vtp_m80", 1.0, 1.01), ["rise derate not below 1"]);
        assert!(broken_edge("tt_vtp_m80", 0.9999, 1.01).is_empty());
    }

    #[test]
    fn pulled_edge_against_the_other_edge() {
        // equal fails, just past passes
        assert_eq!(
            broken_edge("tt_vtn_p40", 1.05, 1.05),
            ["fall derate not above the rise derate"]
        );
        assert!(broken_edge("tt_vtn_p40", 1.05, 1.0501).is_empty());
        assert_eq!(
            broken_edge("tt_vtp_p40", 1.05, 1.05),
            ["rise derate not above the fall derate"]
        );
        assert!(broken_edge("tt_vtp_p40", 1.0501, 1.05).is_empty());
        assert_eq!(
            broken_edge("tt_vtn_m80", 0.95, 0.95),
            ["fall derate not below the rise derate"]
        );
        assert!(broken_edge("tt_vtn_m80", 0.95, 0.9499).is_empty());
        assert_eq!(
            broken_edge("tt_vtp_m40", 0.95, 0.95),
            ["rise derate not below the fall derate"]
        );
        assert!(broken_edge("tt_vtp_m40", 0.9499, 0.95).is_empty());
    }

    #[test]
    fn edge_rule_in_both_orders() {
        // rise > fall and fall > rise, both above 1, at an NFET and a PFET corner
        for corner in ["tt_vtn_p40", "tt_vtn_p80"] {
            assert!(broken_edge(corner, 1.02, 1.10).is_empty());
            assert_eq!(
                broken_edge(corner, 1.10, 1.02),
                ["fall derate not above the rise derate"]
            );
        }
        for corner in ["tt_vtp_p40", "tt_vtp_p80"] {
            assert!(broken_edge(corner, 1.10, 1.02).is_empty());
            assert_eq!(
                broken_edge(corner, 1.02, 1.10),
                ["rise derate not above the fall derate"]
            );
        }
        // both below 1 at the negative corners
        for corner in ["tt_vtn_m40", "tt_vtn_m80"] {
            assert!(broken_edge(corner, 0.98, 0.90).is_empty());
            assert_eq!(
                broken_edge(corner, 0.90, 0.98),
                ["fall derate not below the rise derate"]
            );
        }
        for corner in ["tt_vtp_m40", "tt_vtp_m80"] {
            assert!(broken_edge(corner, 0.90, 0.98).is_empty());
            assert_eq!(
                broken_edge(corner, 0.98, 0.90),
                ["rise derate not below the fall derate"]
            );
        }
        // both parts broken at once, and a NaN breaks both
        assert_eq!(broken_edge("tt_vtn_p80", 1.2, 0.9).len(), 2);
        assert_eq!(broken_edge("tt_vtp_p80", f64::NAN, 1.1).len(), 2);
    }

    #[test]
    fn mean_above_or_below_one() {
        let p40 = at("tt_vtn_p40");
        let m40 = at("tt_vtp_m40");
        assert_eq!(mean_rule(p40, 1.0, None), ["mean not above 1"]);
        assert_eq!(mean_rule(p40, 0.9999, None), ["mean not above 1"]);
        assert!(mean_rule(p40, 1.0001, None).is_empty());
        assert_eq!(mean_rule(m40, 1.0, None), ["mean not below 1"]);
        assert_eq!(mean_rule(m40, 1.0001, None), ["mean not below 1"]);
        assert!(mean_rule(m40, 0.9999, None).is_empty());
    }

    #[test]
    fn mean_steps_against_the_nearer_corner() {
        let p80 = at("tt_vtp_p80");
        let m80 = at("tt_vtn_m80");
        assert_eq!(
            mean_rule(p80, 1.08, Some(("tt_vtp_p40", 1.08))),
            ["mean not above the tt_vtp_p40 mean"]
        );
        assert!(mean_rule(p80, 1.0801, Some(("tt_vtp_p40", 1.08))).is_empty());
        assert_eq!(
            mean_rule(p80, 1.07, Some(("tt_vtp_p40", 1.08))),
            ["mean not above the tt_vtp_p40 mean"]
        );
        assert_eq!(
            mean_rule(m80, 0.92, Some(("tt_vtn_m40", 0.92))),
            ["mean not below the tt_vtn_m40 mean"]
        );
        assert!(mean_rule(m80, 0.9199, Some(("tt_vtn_m40", 0.92))).is_empty());
        assert_eq!(
            mean_rule(m80, 0.93, Some(("tt_vtn_m40", 0.92))),
            ["mean not below the tt_vtn_m40 mean"]
        );
    }

    // mean m at every corner, rise = fall = m, in the order of CORNERS
    fn arc_with_means(means: [f64; 8], single_stage: bool) -> ArcDerates {
        let points: Vec<Point> = means.iter().map(|&m| edge(m, m)).collect();
        ArcDerates {
            cell: "c".into(),
            arc: "A->Y".into(),
            single_stage,
            fastest: points.clone(),
            middle: points,
        }
    }

    fn broken_rows(arc: &ArcDerates) -> Vec<(String, &'static str, Vec<String>)> {
        check_arc(arc)
            .unwrap()
            .into_iter()
            .filter(|r| !r.passes())
            .map(|r| (r.rule.key().to_string(), r.corner, r.broken))
            .collect()
    }

    #[test]
    fn mean_sequence_strictly_rising() {
        let good = [0.84, 0.92, 1.08, 1.16, 0.86, 0.93, 1.07, 1.15];
        assert!(broken_rows(&arc_with_means(good, false)).is_empty());

        // one equal step on each side of tt, at either device
        let mut flat = good;
        flat[0] = flat[1];
        assert_eq!(
            broken_rows(&arc_with_means(flat, false)),
            [(
                "mean".to_string(),
                "tt_vtn_m80",
                vec!["mean not below the tt_vtn_m40 mean".to_string()]
            )]
        );
        let mut flat = good;
        flat[7] = flat[6];
        assert_eq!(
            broken_rows(&arc_with_means(flat, false)),
            [(
                "mean".to_string(),
                "tt_vtp_p80",
                vec!["mean not above the tt_vtp_p40 mean".to_string()]
            )]
        );

        // a negative-shift mean of exactly 1, which also flattens the step to tt
        let mut at_one = good;
        at_one[5] = 1.0;
        assert_eq!(
            broken_rows(&arc_with_means(at_one, false)),
            [("mean".to_string(), "tt_vtp_m40", vec!["mean not below 1".to_string()])]
        );
    }

    #[test]
    fn edge_rows_only_on_single_stage_arcs() {
        // equal edges break the edge rule at every corner, and the means are in order
        let means = [0.84, 0.92, 1.08, 1.16, 0.86, 0.93, 1.07, 1.15];
        let multi = arc_with_means(means, false);
        assert_eq!(check_arc(&multi).unwrap().len(), 8);
        assert!(broken_rows(&multi).is_empty());
        let single = arc_with_means(means, true);
        assert_eq!(check_arc(&single).unwrap().len(), 16);
        let broken = broken_rows(&single);
        assert_eq!(broken.len(), 8);
        assert!(broken.iter().all(|(rule, _, parts)| rule == "edge" && parts.len() == 1));

        let mut short = single;
        short.middle.pop();
        assert!(check_arc(&short).unwrap_err().0.contains("7 corners"));
    }

    #[test]
    fn derate_needs_a_positive_tt_entry_and_a_finite_ratio() {
        assert_eq!(derate(0.12, 0.1).unwrap(), 0.12 / 0.1);
        assert!(derate(0.1, 0.0).unwrap_err().0.contains("zero"));
        assert!(derate(0.1, -0.01).unwrap_err().0.contains("below zero"));
        assert!(derate(1e300, 1e-300).unwrap_err().0.contains("not finite"));
        assert!(derate(f64::NAN, 0.1).unwrap_err().0.contains("not finite"));
    }

    // entries 0.02 + 0.1 s + 3 c + 7 s c, which all differ on these axes
    fn table(slews: &[f64], loads: &[f64], scale: impl Fn(usize, usize) -> f64) -> Table {
        let values = slews
            .iter()
            .enumerate()
            .map(|(i, s)| {
                loads
                    .iter()
                    .enumerate()
                    .map(|(j, c)| (0.02 + 0.1 * s + 3.0 * c + 7.0 * s * c) * scale(i, j))
                    .collect()
            })
            .collect();
        Table {
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values,
        }
    }

    fn timing(rise: Table, fall: Table) -> Timing {
        Timing {
            cell_rise: Some(rise),
            cell_fall: Some(fall),
            ..Timing::default()
        }
    }

    #[test]
    fn points_at_fastest_and_middle_on_odd_and_even_axes() {
        // derate 1 + i/100 + j/1000 for the rise and 1 + i/10 + j/10000 for the fall
        for (slews, loads, centre_row, centre_column) in [
            (vec![0.01, 0.1, 0.5], vec![0.001, 0.004, 0.02, 0.1], 1, 2),
            (vec![0.01, 0.05, 0.2, 1.0], vec![0.001, 0.01, 0.1], 2, 1),
        ] {
            let fresh = timing(table(&slews, &loads, |_, _| 1.0), table(&slews, &loads, |_, _| 1.5));
            let aged = timing(
                table(&slews, &loads, |i, j| 1.0 + i as f64 / 100.0 + j as f64 / 1000.0),
                table(&slews, &loads, |i, j| {
                    1.5 * (1.0 + i as f64 / 10.0 + j as f64 / 10000.0)
                }),
            );
            let (fastest, centre) = arc_points(&fresh, &aged, "tt_vtn_p40").unwrap();
            let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
            assert_eq!((fastest.slew, fastest.load), (slews[0], loads[centre_column]));
            assert_eq!((centre.slew, centre.load), (slews[centre_row], loads[centre_column]));
            assert!(close(fastest.rise, 1.0 + centre_column as f64 / 1000.0));
            assert!(close(fastest.fall, 1.0 + centre_column as f64 / 10000.0));
            assert!(close(
                centre.rise,
                1.0 + centre_row as f64 / 100.0 + centre_column as f64 / 1000.0
            ));
            assert!(close(
                centre.fall,
                1.0 + centre_row as f64 / 10.0 + centre_column as f64 / 10000.0
            ));
        }
    }

    #[test]
    fn points_refuse_missing_tables_and_differing_axes() {
        let slews = [0.01, 0.1, 0.5];
        let loads = [0.001, 0.01, 0.1];
        let plain = || table(&slews, &loads, |_, _| 1.0);
        let fresh = timing(plain(), plain());

        let mut no_fall = fresh.clone();
        no_fall.cell_fall = None;
        assert!(
            arc_points(&fresh, &no_fall, "tt_vtp_p80")
                .unwrap_err()
                .0
                .contains("no cell_fall table at tt_vtp_p80")
        );
        assert!(
            arc_points(&no_fall, &fresh, "tt_vtp_p80")
                .unwrap_err()
                .0
                .contains("no cell_fall table at tt")
        );
        let mut no_rise = fresh.clone();
        no_rise.cell_rise = None;
        assert!(
            arc_points(&fresh, &no_rise, "tt_vtn_m40")
                .unwrap_err()
                .0
                .contains("no cell_rise table at tt_vtn_m40")
        );

        let mut moved = fresh.clone();
        moved.cell_fall.as_mut().unwrap().index_2[2] = 0.2;
        moved.cell_rise.as_mut().unwrap().index_2[2] = 0.2;
        let message = arc_points(&fresh, &moved, "tt_vtn_m40").unwrap_err().0;
        assert!(message.contains("axes differ between tt and tt_vtn_m40"), "{message}");
        let mut slews_moved = fresh.clone();
        slews_moved.cell_rise.as_mut().unwrap().index_1[0] = 0.005;
        slews_moved.cell_fall.as_mut().unwrap().index_1[0] = 0.005;
        assert!(
            arc_points(&fresh, &slews_moved, "tt_vtn_m40")
                .unwrap_err()
                .0
                .contains("axes differ")
        );

        let mut split = fresh.clone();
        split.cell_fall.as_mut().unwrap().index_2[2] = 0.2;
        assert!(
            arc_points(&fresh, &split, "tt_vtn_m40")
                .unwrap_err()
                .0
                .contains("different axes at tt_vtn_m40")
        );

        let mut zero = fresh.clone();
        zero.cell_rise.as_mut().unwrap().values[1][1] = 0.0;
        let message = arc_points(&zero, &fresh, "tt_vtp_p40").unwrap_err().0;
        assert!(
            message.contains("cell_rise at slew 0.1 ns, load 0.01 pF") && message.contains("zero"),
            "{message}"
        );

        let flat = Table {
            index_1: slews.to_vec(),
            index_2: vec![],
            values: vec![vec![0.1], vec![0.2], vec![0.3]],
        };
        assert!(
            arc_points(&timing(flat.clone(), flat), &fresh, "tt_vtp_p40")
                .unwrap_err()
                .0
                .contains("no load axis")
        );
    }

    fn library(corner: &'static str, cells: Vec<Cell>) -> Library {
        Library {
            corner,
            path: PathBuf::from(format!("{corner}.lib")),
            cells,
        }
    }

    // a flop-like cell: CLK->Q with delay tables, D with a setup table only
    fn flop(scale: f64) -> Cell {
        let slews = [0.01, 0.1, 0.5];
        let loads = [0.001, 0.01, 0.1];
        let clock = Timing {
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            ..timing(
                table(&slews, &loads, |_, _| scale),
                table(&slews, &loads, |_, _| 1.2 * scale),
            )
        };
        let setup = Timing {
            related_pin: "CLK".into(),
            timing_type: "setup_rising".into(),
            rise_constraint: Some(table(&slews, &loads, |_, _| 1.0)),
            ..Timing::default()
        };
        let pin = |name: &str, timing: Vec<Timing>| crate::liberty::Pin {
            name: name.into(),
            timing,
            ..Default::default()
        };
        Cell {
            name: "flop".into(),
            pins: vec![pin("D", vec![setup]), pin("Q", vec![clock])],
            ..Cell::default()
        }
    }

    fn aged_set(edit: impl Fn(&Corner, &mut Vec<Cell>)) -> Vec<Library> {
        CORNERS
            .iter()
            .map(|c| {
                let mut cells = vec![flop(1.0 + c.shift_mv as f64 / 1000.0)];
                edit(c, &mut cells);
                library(c.name, cells)
            })
            .collect()
    }

    #[test]
    fn derates_of_every_delay_arc_in_memory() {
        let fresh = library("tt", vec![flop(1.0)]);
        let mut asked = Vec::new();
        let arcs = derates(&fresh, &aged_set(|_, _| {}), |cell, input, output| {
            asked.push(format!("{cell} {input} {output}"));
            Ok(false)
        })
        .unwrap();
        assert_eq!(asked, ["flop CLK Q"]);
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].arc, "CLK->Q rising_edge");
        assert!((arcs[0].middle[3].rise - 1.08).abs() < 1e-12 && (arcs[0].middle[3].fall - 1.08).abs() < 1e-12);
        assert_eq!(constraint_arcs(&fresh.cells), 1);
        assert!(check_arc(&arcs[0]).unwrap().iter().all(Row::passes));

        let message = derates(
            &fresh,
            &aged_set(|c, cells| {
                if c.name == "tt_vtp_m40" {
                    cells.clear()
                }
            }),
            |_, _, _| Ok(true),
        )
        .unwrap_err()
        .0;
        assert!(
            message.contains("cell flop is in the tt library but not at tt_vtp_m40"),
            "{message}"
        );
        let message = derates(
            &fresh,
            &aged_set(|c, cells| {
                if c.name == "tt_vtn_p80" {
                    let mut extra = cells[0].clone();
                    extra.name = "flop2".into();
                    cells.push(extra);
                }
            }),
            |_, _, _| Ok(true),
        )
        .unwrap_err()
        .0;
        assert!(message.contains("cell flop2 is at tt_vtn_p80"), "{message}");
        let message = derates(&fresh, &aged_set(|_, _| {})[1..], |_, _, _| Ok(true))
            .unwrap_err()
            .0;
        assert!(message.contains("expected tt_vtn_m80, tt_vtn_m40"), "{message}");

        let mut bare = flop(1.0);
        bare.pins[0].timing[0].rise_constraint = None;
        let message = derates(&library("tt", vec![bare]), &aged_set(|_, _| {}), |_, _, _| Ok(true))
            .unwrap_err()
            .0;
        assert!(message.contains("holds no table"), "{message}");
        let message = derates(&fresh, &aged_set(|_, _| {}), |_, _, _| Err(err!("no netlist")))
            .unwrap_err()
            .0;
        assert!(
            message.contains("cell flop arc CLK->Q rising_edge: no netlist"),
            "{message}"
        );
    }

    const AND2: &str = "\
* two stages, continuation line and comments as the kit writes them
.subckt fixture_and2 A B VGND VNB VPB VPWR X
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt
+ w=420000u l=150000u
X2 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

    #[test]
    fn second_stage_is_not_single_stage() {
        let channels = Channels::parse(AND2, "fixture_and2").unwrap();
        assert_eq!(channels.region("X").unwrap(), ["x"]);
        assert!(!channels.single_stage("A", "X").unwrap());
        assert!(!channels.single_stage("B", "X").unwrap());
        // the inner node's region runs down the stack through n2
        let mut inner = Channels::parse(&AND2.replace(" X\n", " X n1\n"), "fixture_and2")
            .unwrap()
            .region("n1")
            .unwrap();
        inner.sort();
        assert_eq!(inner, ["n1", "n2"]);
    }

    #[test]
    fn channels_refuse_bad_netlists() {
        let channels = Channels::parse(AND2, "fixture_and2").unwrap();
        assert!(
            channels
                .single_stage("C", "X")
                .unwrap_err()
                .0
                .contains("C is not a port")
        );
        assert!(
            channels
                .single_stage("A", "Z")
                .unwrap_err()
                .0
                .contains("Z is not a port")
        );
        assert!(
            channels
                .single_stage("A", "VGND")
                .unwrap_err()
                .0
                .contains("supply port")
        );
        assert!(
            Channels::parse(AND2, "nokit_cell")
                .unwrap_err()
                .0
                .contains("not in the kit netlist")
        );
        let resistor = AND2.replace(
            "X5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "R1 X VGND 1k",
        );
        assert!(Channels::parse(&resistor, "fixture_and2").is_err());
        let floating = AND2.replace("VPWR X\n", "VPWR X Z\n");
        let channels = Channels::parse(&floating, "fixture_and2").unwrap();
        assert!(channels.single_stage("A", "Z").unwrap_err().0.contains("reaches Z"));
    }
}
