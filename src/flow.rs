use std::collections::BTreeMap;

use rayon::prelude::*;
use std::path::{Path, PathBuf};

use crate::bail;
use crate::bench::{self, Bench, Thresholds};
use crate::axes;
use crate::constraints;
use crate::characterise::{self, Arc, ArcTables, Driver, Refined, Setup};
use crate::circuit::{Geometry, Models};
use crate::device;
use crate::error::{Context, Result};
use crate::kit::Kit;
use crate::liberty::{self, Group, Header};
use crate::netlist::{self, Shift, write_atomic};
use crate::offgrid;
use crate::constraints::Kind;
use crate::register::{self, Check, Guess, Register, Searched};
use crate::solver;
use crate::spice;
use crate::unseen::{self, Point};
use crate::verilog;

pub const SHIPPED_CORNER: &str = "tt_025C_1v80";

// SHARED INPUTS

pub struct HeaderDriver<'a>(pub &'a Header);

impl Driver for HeaderDriver<'_> {
    fn shape(&self, slew: f64, _rising: bool) -> Result<Vec<(f64, f64)>> {
        // Always the rising shape: Drive turns it over for a falling edge.
        let ramp = self.0.driver_ramp(slew * 1e9, true)?;
        Ok(ramp.into_iter().map(|(t, level)| (t * 1e-9, level)).collect())
    }
}

pub fn thresholds(header: &Header) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
        slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
        slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
        slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
        slew_derate: header.slew_derate_from_library,
    }
}

pub fn shipped_library(kit: &Kit) -> Result<Group> {
    let path = kit.liberty(SHIPPED_CORNER)?;
    eprintln!("nuvtro: reading {}", path.display());
    liberty::read_liberty(&path)
}


/// Transistor geometries of a cell, read by flattening one instance of its netlist.
pub fn cell_geometries(netlist: &Path, cell: &str) -> Result<Vec<Geometry>> {
    let text = std::fs::read_to_string(netlist).context(netlist.display())?;
    let ports = bench::subckt_ports(&text, cell).context(netlist.display())?;
    let deck = format!("* geometries of {cell}\n.include \"{}\"\nxdut {} {cell}\n.end\n", netlist.display(), ports.join(" "));
    let circuit = spice::parse_deck(&deck, Path::new("."))?;
    Ok(circuit.geometries())
}

pub fn models_for(netlists: &[(PathBuf, String)], kit: &Kit, cache: &Path) -> Result<Models> {
    let mut geometries = Vec::new();
    for (path, cell) in netlists {
        geometries.extend(cell_geometries(path, cell)?);
    }
    geometries.sort();
    geometries.dedup();
    device::models(&geometries, kit, cache)
}

/// The cell name a netlist file holds, from its file name.
pub fn cell_of(netlist: &Path) -> Result<String> {
    match netlist.file_stem().and_then(|s| s.to_str()) {
        Some(stem) => Ok(stem.to_string()),
        None => bail!("{} does not name a cell", netlist.display()),
    }
}

// COMMANDS

/// What the results read from the kit and ngspice, one line each, for make's input stamp.
pub fn fingerprint(kit: &Kit) -> Result<String> {
    let mut out = format!("models {}\n", device::kit_fingerprint(kit)?);
    for (name, path) in [
        ("cell_spice", kit.cell_spice()?),
        ("liberty", kit.liberty(SHIPPED_CORNER)?),
        ("lef", kit.lef()?),
        ("verilog", kit.verilog()?),
    ] {
        let bytes = std::fs::read(&path).context(path.display())?;
        out.push_str(&format!("{name} {}\n", digest(&bytes)));
    }
    Ok(out)
}

pub fn write_cell_netlist(kit: &Kit, cell: &str, corner: &str, out: &Path) -> Result<()> {
    let shift = Shift::from_corner(corner)?;
    netlist::write_netlist(&kit.cell_spice()?, cell, &shift, out)
}

pub fn write_header(kit: &Kit, library: &str, out: &Path) -> Result<()> {
    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    write_atomic(out, &liberty::write_header(&header, library))
}

/// Truth table of the kit's Verilog model.
pub fn verilog_table(model: &verilog::Model) -> Result<Vec<(BTreeMap<String, bool>, BTreeMap<String, bool>)>> {
    characterise::input_vectors(model.inputs())
        .into_iter()
        .map(|vector| {
            let out = model.eval(&vector)?;
            Ok((vector, out))
        })
        .collect()
}

pub fn kit_model(kit: &Kit, cell: &str) -> Result<verilog::Model> {
    let path = kit.verilog()?;
    let text = std::fs::read_to_string(&path).context(path.display())?;
    verilog::cell_function(&text, cell)
}

/// Slews and loads of the shipped cell_rise table of an arc, in seconds and farads.
pub fn shipped_grid(shipped_cell: &Group, arc: &Arc) -> Result<(Vec<f64>, Vec<f64>)> {
    let index = liberty::shipped_index(shipped_cell, &arc.output, &arc.input, None, "cell_rise")?;
    if index.index_2.len() < 2 || index.index_1.len() < 2 {
        bail!("{}->{}: shipped cell_rise is not a two-dimensional table", arc.input, arc.output);
    }
    Ok((index.index_1.iter().map(|x| x * 1e-9).collect(), index.index_2.iter().map(|x| x * 1e-12).collect()))
}

/// Slew and load at which a pin's capacitance is measured: the middle of its arc's grid.
pub fn capacitance_point(shipped_cell: &Group, arc: &Arc) -> Result<(f64, f64)> {
    let (slews, loads) = shipped_grid(shipped_cell, arc)?;
    Ok((slews[slews.len() / 2], loads[loads.len() / 2]))
}

/// Ten significant digits, so that scaled and bisected grid values print cleanly.
pub fn significant(x: f64) -> f64 {
    if x == 0.0 || !x.is_finite() {
        return x;
    }
    format!("{x:.9e}").parse().unwrap_or(x)
}

fn ns_table(slews: &[f64], loads: &[f64], values: &[Vec<f64>]) -> liberty::Table {
    liberty::Table {
        index_1: slews.iter().map(|x| significant(x * 1e9)).collect(),
        index_2: loads.iter().map(|x| significant(x * 1e12)).collect(),
        values: values.iter().map(|row| row.iter().map(|x| significant(x * 1e9)).collect()).collect(),
    }
}

/// SHA-256 of a file's bytes, in hex.
pub fn digest(bytes: &[u8]) -> String {
    use sha2::{Digest, Sha256};
    device::hex(&Sha256::digest(bytes))
}

/// Digest of the running nuvtro binary.
pub fn binary_digest() -> Result<String> {
    let path = std::env::current_exe().context("path of the running binary")?;
    Ok(digest(&std::fs::read(&path).context(path.display())?))
}

fn corner_setup<'a>(kit: &Kit, cell: &str, corner: &str, netlist: &Path, models: &'a Models, header: &Header, driver: &'a HeaderDriver) -> Result<Setup<'a>> {
    let bench = Bench::new(cell, corner, netlist, &kit.models_lib()?, device::SIM_OPTIONS)?;
    Ok(Setup { bench, models, thresholds: thresholds(header), driver })
}

/// Arcs of a cell from its DC truth table in the solver, which must equal the kit's Verilog model.
fn checked_arcs(setup: &Setup, model: &verilog::Model) -> Result<Vec<Arc>> {
    let cell = &setup.bench.cell;
    let inputs = model.inputs().to_vec();
    let outputs = model.outputs().to_vec();
    let logic: Vec<String> = setup.bench.logic_ports();
    for pin in inputs.iter().chain(&outputs) {
        if !logic.contains(pin) {
            bail!("{cell}: Verilog pin {pin} is not a port of the netlist");
        }
    }
    let mut table = Vec::new();
    for (vector, expected) in verilog_table(model)? {
        let got = setup.dc_outputs(&vector, &outputs)?;
        if got != expected {
            bail!(
                "{cell} at {}: inputs {vector:?} give {got:?} in the solver, the kit's Verilog model says {expected:?}",
                setup.bench.corner
            );
        }
        table.push((vector, got));
    }
    characterise::find_arcs(&inputs, &outputs, &table)
}

fn axes_file(axes: &Path, cell: &str) -> PathBuf {
    axes.join(format!("{cell}.axes"))
}

/// The axes that `refine_axes` left for a cell.
fn cell_axes(folder: &Path, cell: &str) -> Result<axes::Axes> {
    let path = axes_file(folder, cell);
    let text = std::fs::read_to_string(&path).context(format!("axes of {cell}, {}", path.display()))?;
    axes::read_axes(&text).context(path.display())
}

fn points_file(axes: &Path, cell: &str, corner: &str) -> PathBuf {
    axes.join(cell).join(format!("{corner}.points"))
}

fn miss_file(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.miss"))
}

/// A register's shipped cell and its ff group.
fn shipped_register<'a>(shipped: &'a Group, cell: &str) -> Result<(&'a Group, &'a Group)> {
    let shipped_cell = liberty::shipped_cell(shipped, cell)?;
    match register::flip_flop(shipped_cell)? {
        Some(ff) => Ok((shipped_cell, ff)),
        None => bail!("{cell} has no ff group, so it has no constraint tables"),
    }
}

/// The netlist of a cell at each corner, NETLISTS/CORNER/CELL.spice.
fn corner_netlists(cell: &str, corners: &[String], netlists: &Path) -> Result<Vec<(PathBuf, String)>> {
    corners
        .iter()
        .map(|corner| {
            Shift::from_corner(corner)?;
            Ok((netlists.join(corner).join(format!("{cell}.spice")), cell.to_string()))
        })
        .collect()
}

/// A bench of a cell at each corner, on the netlists of `corner_netlists`.
fn corner_setups<'a>(
    kit: &Kit,
    cell: &str,
    corners: &[String],
    paths: &[(PathBuf, String)],
    models: &'a Models,
    header: &Header,
    driver: &'a HeaderDriver,
) -> Result<Vec<Setup<'a>>> {
    corners.iter().zip(paths).map(|(corner, (path, _))| corner_setup(kit, cell, corner, path, models, header, driver)).collect()
}

/// Refines the axes of every arc of a cell over several corners together into `out/CELL.axes`,
/// keeping each corner's grid points in `out/CELL/CORNER.points`. A table that still misses
/// leaves `out/CELL.miss` instead, and the cell is then left out at every corner.
pub fn refine_axes(kit: &Kit, cell: &str, corners: &[String], netlists: &Path, cache: &Path, out: &Path) -> Result<bool> {
    if corners.is_empty() {
        bail!("axes: no corner given for {cell}");
    }
    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let shipped_cell = liberty::shipped_cell(&shipped, cell)?;
    let driver = HeaderDriver(&header);

    let paths = corner_netlists(cell, corners, netlists)?;
    let models = models_for(&paths, kit, cache)?;
    let setups = corner_setups(kit, cell, corners, &paths, &models, &header, &driver)?;

    // A register has one arc, CLK to Q, and must store and hold both levels at every corner.
    // Other cells take one set of arcs from the truth table at every corner.
    let registers = match register::flip_flop(shipped_cell)? {
        Some(ff) => Some(
            setups.iter().zip(&paths).map(|(setup, (path, _))| register_at(setup, shipped_cell, ff, path)).collect::<Result<Vec<_>>>()?,
        ),
        None => None,
    };
    let arcs = match &registers {
        Some(registers) => {
            let arc = clock_arc(&registers[0].pins);
            let (slews, loads) = register_grid(shipped_cell, &arc)?;
            for register in registers {
                register.check_capture(slews[0], loads[0])?;
            }
            eprintln!("nuvtro: {cell}: a register, stores and holds both levels at {}", corners.join(" "));
            vec![arc]
        }
        None => {
            let model = kit_model(kit, cell)?;
            let arcs = checked_arcs(&setups[0], &model)?;
            for setup in &setups[1..] {
                if checked_arcs(setup, &model)? != arcs {
                    bail!("{cell}: the arcs at {} differ from those at {}", setup.bench.corner, corners[0]);
                }
            }
            eprintln!("nuvtro: {cell}: {} arcs from the truth table, refined over {}", arcs.len(), corners.join(" "));
            arcs
        }
    };

    let mut refined: Vec<Vec<ArcTables>> = vec![Vec::new(); corners.len()];
    let mut checked = Vec::new();
    for arc in &arcs {
        let (slews, loads) = match &registers {
            Some(_) => register_grid(shipped_cell, arc)?,
            None => shipped_grid(shipped_cell, arc)?,
        };
        let label = format!("{cell} {}->{}", arc.input, arc.output);
        let outcome = characterise::refine_with(&label, arc, &slews, &loads, setups.len(), |corner, s, l| match &registers {
            Some(registers) => registers[corner].point(s, l),
            None => setups[corner].point(arc, s, l),
        })?;
        match outcome {
            Refined::Done(tables) => {
                let held: usize = tables.iter().map(|t| t.checked).sum();
                checked.push(held);
                eprintln!(
                    "nuvtro: {cell} {}->{}: {}x{} grid after {} passes, {held} midpoints and centres within {}% or {} ps over {} corners",
                    arc.input,
                    arc.output,
                    tables[0].slews.len(),
                    tables[0].loads.len(),
                    tables[0].passes,
                    characterise::REFINE_PERCENT,
                    characterise::REFINE_PS,
                    tables.len(),
                );
                for (corner, t) in tables.into_iter().enumerate() {
                    refined[corner].push(t);
                }
            }
            Refined::Missed(_, miss) => {
                let text = miss.line(cell, arc, &corners[miss.corner]);
                eprintln!("nuvtro: left out at every corner: {text}");
                write_atomic(&miss_file(out, cell), &format!("{text}\n"))?;
                let _ = std::fs::remove_file(axes_file(out, cell));
                let _ = std::fs::remove_dir_all(out.join(cell));
                return Ok(false);
            }
        }
    }

    let binary = binary_digest()?;
    for ((corner, (path, _)), tables) in corners.iter().zip(&paths).zip(&refined) {
        let bytes = std::fs::read(path).context(path.display())?;
        let source = axes::Source { netlist: digest(&bytes), binary: binary.clone() };
        write_atomic(&points_file(out, cell, corner), &axes::write_points(cell, corner, &source, tables))?;
    }
    write_atomic(&axes_file(out, cell), &axes::write_axes(cell, corners, &refined[0], &checked))?;
    let _ = std::fs::remove_file(miss_file(out, cell));
    Ok(true)
}

/// Points already run at this corner, read from `path`, taken only when this very netlist and
/// binary made them, so that a fault planted in the simulation path is never hidden by them. A
/// missing file holds none.
fn made_here<T: Default>(path: &Path, netlist: &Path, read: impl Fn(&str) -> Result<(axes::Source, T)>) -> Result<T> {
    let Ok(text) = std::fs::read_to_string(path) else {
        return Ok(T::default());
    };
    let (made_from, points) = read(&text).context(path.display())?;
    let bytes = std::fs::read(netlist).context(netlist.display())?;
    if made_from == (axes::Source { netlist: digest(&bytes), binary: binary_digest()? }) {
        return Ok(points);
    }
    eprintln!("nuvtro: {} was made from another netlist or binary, so every point is run again", path.display());
    Ok(T::default())
}

fn known_points(axes_folder: &Path, cell: &str, corner: &str, netlist: &Path) -> Result<axes::Points> {
    made_here(&points_file(axes_folder, cell, corner), netlist, axes::read_points)
}

/// Characterises one cell at one corner on the axes that `refine_axes` left in `axes`, into
/// `out/CELL.lib`. A cell whose axes missed leaves `out/CELL.miss` and no library.
pub fn characterise_cell(kit: &Kit, cell: &str, corner: &str, netlist: &Path, axes_folder: &Path, cache: &Path, out: &Path) -> Result<bool> {
    Shift::from_corner(corner)?;
    if let Ok(text) = std::fs::read_to_string(miss_file(axes_folder, cell)) {
        let line = format!("{cell} left out at {corner}, its axes missed: {}", text.trim());
        eprintln!("nuvtro: {line}");
        write_atomic(&miss_file(out, cell), &format!("{line}\n"))?;
        let _ = std::fs::remove_file(out.join(format!("{cell}.lib")));
        return Ok(false);
    }
    let axes = cell_axes(axes_folder, cell)?;

    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let shipped_cell = liberty::shipped_cell(&shipped, cell)?;
    let driver = HeaderDriver(&header);
    let models = models_for(&[(netlist.to_path_buf(), cell.to_string())], kit, cache)?;
    let setup = corner_setup(kit, cell, corner, netlist, &models, &header, &driver)?;
    let known = known_points(axes_folder, cell, corner, netlist)?;
    if let Some(ff) = register::flip_flop(shipped_cell)? {
        let register = register_at(&setup, shipped_cell, ff, netlist)?;
        // OpenSTA checks nothing where a constraint table is missing, so a register with a table
        // that misses is left out whole, and a design that uses it fails to map or time.
        let (written, left_out) = characterise_register(kit, &register, shipped_cell, &axes, &known, axes_folder)?;
        if !left_out.is_empty() {
            let lines: Vec<String> = left_out.values().map(|miss| format!("{cell} left out at {corner}, a constraint table missed: {miss}")).collect();
            for line in &lines {
                eprintln!("nuvtro: {line}");
            }
            write_atomic(&miss_file(out, cell), &lines.iter().map(|line| format!("{line}\n")).collect::<String>())?;
            let _ = std::fs::remove_file(out.join(format!("{cell}.lib")));
            return Ok(false);
        }
        write_atomic(&out.join(format!("{cell}.lib")), &liberty::write_cell(&written)?)?;
        let _ = std::fs::remove_file(miss_file(out, cell));
        return Ok(true);
    }
    let model = kit_model(kit, cell)?;
    let inputs = model.inputs().to_vec();
    let outputs = model.outputs().to_vec();
    let arcs = checked_arcs(&setup, &model)?;
    eprintln!("nuvtro: {cell} at {corner}: {} arcs from the truth table", arcs.len());
    let mut named: Vec<(String, String)> = arcs.iter().map(|a| (a.input.clone(), a.output.clone())).collect();
    named.sort();
    if axes.keys().cloned().collect::<Vec<_>>() != named {
        bail!("{cell}: {} holds axes of other arcs than the truth table gives", axes_file(axes_folder, cell).display());
    }

    // timing tables on the shared axes
    let mut refined = Vec::new();
    for arc in &arcs {
        let name = (arc.input.clone(), arc.output.clone());
        let (slews, loads) = &axes[&name];
        let label = format!("{cell} at {corner} {}->{}", arc.input, arc.output);
        let empty = BTreeMap::new();
        let (tables, _) =
            characterise::grid_tables(&label, arc, slews, loads, known.get(&name).unwrap_or(&empty), |s, l| setup.point(arc, s, l))?;
        refined.push(tables);
    }

    // pin capacitance at the middle slew and load of the pin's own arc
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for pin in &inputs {
        let arc = match arcs.iter().find(|a| a.input == *pin) {
            Some(a) => a,
            None => bail!("{cell}: input {pin} moves no output, so its capacitance has no bench"),
        };
        let (slew, load) = capacitance_point(shipped_cell, arc)?;
        let rise = setup.pin_capacitance(arc, true, slew, load)?;
        let fall = setup.pin_capacitance(arc, false, slew, load)?;
        capacitance.insert(pin.clone(), (rise, fall));
    }

    // Liberty cell
    let netlist_text = std::fs::read_to_string(netlist).context(netlist.display())?;
    let lef = std::fs::read_to_string(kit.lef()?).context("kit LEF")?;
    let shipped_pins = liberty::shipped_pins(shipped_cell)?;
    let mut pins = Vec::new();
    for name in inputs.iter().chain(&outputs) {
        let shipped_pin = match shipped_pins.iter().find(|p| p.name == *name) {
            Some(p) => p,
            None => bail!("{cell}: the shipped Liberty has no pin {name}"),
        };
        let power = shipped_pin.related_power_pin.clone().unwrap_or_default();
        let ground = shipped_pin.related_ground_pin.clone().unwrap_or_default();
        let mut pin = liberty::Pin {
            name: name.clone(),
            direction: shipped_pin.direction.clone(),
            related_power_pin: power.clone(),
            related_ground_pin: ground,
            attributes: shipped_pin.attributes.clone(),
            ..Default::default()
        };
        if let Some(&(rise, fall)) = capacitance.get(name) {
            pin.rise_capacitance = Some(significant(rise * 1e12));
            pin.fall_capacitance = Some(significant(fall * 1e12));
            pin.capacitance = Some(significant(0.5 * (rise + fall) * 1e12));
        } else {
            let traced = characterise::pull_up_supply(&netlist_text, cell, name)?;
            if traced != power {
                bail!("{cell}: output {name} is pulled up from {traced} in the netlist, the shipped related_power_pin is {power}");
            }
            pin.function = shipped_pin.function.clone();
            for tables in refined.iter().filter(|t| t.arc.output == *name) {
                let make = |f: usize| Some(ns_table(&tables.slews, &tables.loads, &tables.values[f]));
                pin.timing.push(liberty::Timing {
                    related_pin: tables.arc.input.clone(),
                    timing_sense: tables.arc.timing_sense().to_string(),
                    timing_type: "combinational".to_string(),
                    cell_rise: make(0),
                    rise_transition: make(1),
                    cell_fall: make(2),
                    fall_transition: make(3),
                    ..Default::default()
                });
                let max_load = significant(tables.loads.last().unwrap() * 1e12);
                pin.attributes.retain(|(k, _)| k != "max_capacitance");
                pin.attributes.push(("max_capacitance".to_string(), liberty::fmt_num(max_load)));
            }
        }
        pins.push(pin);
    }
    let written = liberty::Cell {
        name: cell.to_string(),
        area: liberty::lef_area(&lef, cell)?,
        attributes: liberty::shipped_cell_attributes(shipped_cell),
        groups: liberty::shipped_cell_groups(shipped_cell)?,
        pg_pins: liberty::shipped_pg_pins(shipped_cell)?,
        pins,
    };
    write_atomic(&out.join(format!("{cell}.lib")), &liberty::write_cell(&written)?)?;
    let _ = std::fs::remove_file(miss_file(out, cell));
    Ok(true)
}

/// Arcs of the kit's Verilog model with the shipped grid of each, for the point lists. A
/// register has no DC truth table, so it gives its CLK to Q arc on the rising_edge grid.
pub fn arcs_with_grids(kit: &Kit, shipped: &Group, cells: &[String]) -> Result<Vec<(String, Arc, Vec<f64>, Vec<f64>)>> {
    let mut out = Vec::new();
    for cell in cells {
        let shipped_cell = liberty::shipped_cell(shipped, cell)?;
        if let Some(ff) = register::flip_flop(shipped_cell)? {
            let pins = kit_register_pins(kit, shipped_cell, ff, cell)?;
            let arc = clock_arc(&pins);
            let (slews, loads) = register_grid(shipped_cell, &arc)?;
            out.push((cell.clone(), arc, slews, loads));
            continue;
        }
        let model = kit_model(kit, cell)?;
        let arcs = characterise::find_arcs(model.inputs(), model.outputs(), &verilog_table(&model)?)?;
        for arc in arcs {
            let (slews, loads) = shipped_grid(shipped_cell, &arc)?;
            out.push((cell.clone(), arc, slews, loads));
        }
    }
    Ok(out)
}

pub fn write_points(kit: &Kit, cells: &[String], out: &Path) -> Result<()> {
    let shipped = shipped_library(kit)?;
    let arcs = arcs_with_grids(kit, &shipped, cells)?;
    let mut text = String::from(
        "# Generated by 'nuvtro unseen-points' from the shipped tt index grids; slews at 0.3 and loads at 0.7 of an interval.\n",
    );
    text.push_str(unseen::HEADER);
    text.push('\n');
    for point in unseen::fixed_points(&arcs) {
        text.push_str(&point.csv());
        text.push('\n');
    }
    write_atomic(out, &text)
}

pub struct UnseenRun {
    pub outcomes: Vec<unseen::Outcome>,
    pub timing: unseen::Timing,
}

pub fn run_unseen(kit: &Kit, points: &[Point], cache: &Path, build: &Path, workdir: &Path) -> Result<UnseenRun> {
    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let driver = HeaderDriver(&header);

    let mut cells: Vec<String> = points.iter().map(|p| p.cell.clone()).collect();
    cells.sort();
    cells.dedup();
    let mut flip_flops = BTreeMap::new();
    for cell in &cells {
        let shipped_cell = liberty::shipped_cell(&shipped, cell)?;
        if let Some(ff) = register::flip_flop(shipped_cell)? {
            flip_flops.insert(cell.clone(), (shipped_cell, ff));
        }
    }
    let mut arcs = BTreeMap::new();
    for (cell, arc, _, _) in arcs_with_grids(kit, &shipped, &cells)? {
        let key = (cell.clone(), arc.input.clone(), arc.output.clone());
        let launch = if flip_flops.contains_key(&cell) { unseen::Launch::Clock(arc) } else { unseen::Launch::Input(arc) };
        arcs.insert(key, launch);
    }

    // netlists of every corner the points name
    let mut netlists = Vec::new();
    for point in points {
        let shift = Shift { dvtn_mv: point.dvtn_mv, dvtp_mv: point.dvtp_mv };
        let path = netlist::netlist_path(build, &point.cell, &shift)?;
        if !netlists.iter().any(|(p, _)| *p == path) {
            netlist::write_netlist(&kit.cell_spice()?, &point.cell, &shift, &path)?;
            netlists.push((path, point.cell.clone()));
        }
    }
    let models = models_for(&netlists, kit, cache)?;

    // register pins, the same in the netlist of every corner
    let mut registers: BTreeMap<String, register::Pins> = BTreeMap::new();
    for (path, cell) in &netlists {
        let Some((shipped_cell, ff)) = flip_flops.get(cell) else { continue };
        let text = std::fs::read_to_string(path).context(path.display())?;
        let pins = register::pins(shipped_cell, ff, &text, cell).context(path.display())?;
        match registers.get(cell) {
            Some(first) if *first != pins => bail!("{cell}: register pins {pins:?} in {} differ from {first:?}", path.display()),
            Some(_) => {}
            None => {
                registers.insert(cell.clone(), pins);
            }
        }
    }

    let netlist_of = |cell: &str, corner: &str| -> Result<PathBuf> {
        netlist::netlist_path(build, cell, &Shift::from_corner(corner)?)
    };
    let gate = unseen::Gate {
        kit,
        models: &models,
        thresholds: thresholds(&header),
        driver: &driver,
        options: device::SIM_OPTIONS.to_string(),
        netlist: &netlist_of,
        arcs: &arcs,
        registers: &registers,
        workdir: workdir.to_path_buf(),
    };
    let (outcomes, timing) = unseen::run(&gate, points)?;
    Ok(UnseenRun { outcomes, timing })
}


// REGISTERS

/// Pins of a register read from the kit's own netlist of the cell.
fn kit_register_pins(kit: &Kit, shipped_cell: &Group, ff: &Group, cell: &str) -> Result<register::Pins> {
    let path = kit.cell_spice()?;
    let text = std::fs::read_to_string(&path).context(path.display())?;
    register::pins(shipped_cell, ff, &text, cell).context(path.display())
}

fn register_at<'a>(setup: &'a Setup<'a>, shipped_cell: &Group, ff: &Group, netlist: &Path) -> Result<Register<'a>> {
    let text = std::fs::read_to_string(netlist).context(netlist.display())?;
    let pins = register::pins(shipped_cell, ff, &text, &setup.bench.cell)?;
    Ok(Register { setup, pins, solver: Default::default() })
}

/// The rising_edge arc of a register. Its sense is not used: the clock always rises.
pub fn clock_arc(pins: &register::Pins) -> Arc {
    Arc { input: pins.clock.clone(), output: pins.output.clone(), side: Vec::new(), positive: true }
}

/// CLK slews and Q loads of the shipped rising_edge cell_rise table, in seconds and farads.
pub fn register_grid(shipped_cell: &Group, arc: &Arc) -> Result<(Vec<f64>, Vec<f64>)> {
    let index = liberty::shipped_index(shipped_cell, &arc.output, &arc.input, Some("rising_edge"), "cell_rise")?;
    if index.index_1.len() < 2 || index.index_2.len() < 2 {
        bail!("{}->{}: shipped cell_rise is not a two-dimensional table", arc.input, arc.output);
    }
    Ok((index.index_1.iter().map(|x| x * 1e-9).collect(), index.index_2.iter().map(|x| x * 1e-12).collect()))
}

/// Shipped index of a constraint table in seconds: related (CLK) slews, then constrained slews.
fn constraint_grid(shipped_cell: &Group, pin: &str, related: &str, timing_type: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let index = liberty::shipped_index(shipped_cell, pin, related, Some(timing_type), "rise_constraint")?;
    Ok((index.index_1.iter().map(|x| x * 1e-9).collect(), index.index_2.iter().map(|x| x * 1e-9).collect()))
}

/// A constraint table in ns. A search's arithmetic can leave a value some zeptoseconds off
/// zero, so values are written to the attosecond, far below the search's resolution.
fn ns_constraint(related: &[f64], constrained: &[f64], values: &[f64]) -> liberty::Table {
    let attoseconds = |x: f64| (x * 1e18).round() * 1e-18 + 0.0;
    let values: Vec<f64> = values.iter().map(|&x| attoseconds(x)).collect();
    let columns = constrained.len().max(1);
    liberty::Table {
        index_1: related.iter().map(|x| significant(x * 1e9)).collect(),
        index_2: constrained.iter().map(|x| significant(x * 1e9)).collect(),
        values: values.chunks(columns).map(|row| row.iter().map(|x| significant(x * 1e9)).collect()).collect(),
    }
}

/// One table of constraint searches over CLK slews by constrained slews, each constrained slew
/// in turn over every CLK slew. A pulse has no constrained slew, and each of its searches covers
/// both stored levels.
struct Chain {
    check: Check,
    rising: bool, // the D edge of setup and hold
    clock: Vec<f64>,
    constrained: Vec<f64>,
}

impl Chain {
    /// The table this chain searches.
    fn kind(&self) -> Kind {
        match (self.check, self.rising) {
            (Check::Setup, true) => Kind::SetupRise,
            (Check::Setup, false) => Kind::SetupFall,
            (Check::Hold, true) => Kind::HoldRise,
            (Check::Hold, false) => Kind::HoldFall,
            (Check::PulseHigh, _) => Kind::PulseHigh,
            (Check::PulseLow, _) => Kind::PulseLow,
        }
    }

    /// The key of a value in a table of constraint points. A pulse has the constrained slew 0.
    fn key(&self, i: usize, j: usize) -> (String, u64, u64) {
        (self.kind().label().to_string(), self.clock[i].to_bits(), self.constrained.get(j).copied().unwrap_or(0.0).to_bits())
    }

    /// The table's values, row by row, taken from `known` where it holds them. A search starts
    /// near the value that `guesses` holds for its point, or else from its neighbours. `partner`
    /// is empty, or holds a table on the same slews whose sum with this one moves less over the
    /// slews than either, and the guesses are then made on that sum.
    fn run(
        &self,
        register: &Register,
        load: f64,
        reference: &BTreeMap<u64, characterise::PointResult>,
        partner: &[f64],
        known: &axes::ConstraintPoints,
        guesses: &axes::ConstraintPoints,
    ) -> Result<Vec<Searched>> {
        let columns = self.constrained.len().max(1);
        let mut found: Vec<Option<Searched>> = vec![None; self.count()];
        let from: Option<Vec<f64>> = (0..self.count()).map(|k| guesses.get(&self.key(k / columns, k % columns)).copied()).collect();
        for j in 0..columns {
            for (i, &clock) in self.clock.iter().enumerate() {
                if let Some(&value) = known.get(&self.key(i, j)) {
                    found[i * columns + j] = Some(Searched { value, probes: 0, seconds: 0.0, wall: false });
                    continue;
                }
                let values: Vec<f64> = found.iter().map(|f| f.map_or(f64::NAN, |f| f.value)).collect();
                let guess = match &from {
                    Some(from) => guess_from(&values, from, columns, i, j),
                    None => partnered_guess(&values, partner, columns, i, j),
                };
                let reference = &reference[&clock.to_bits()];
                let searched = search_kind(register, self.kind(), clock, self.constrained.get(j).copied().unwrap_or(clock), load, reference, guess)?;
                found[i * columns + j] = Some(searched);
            }
        }
        Ok(found.into_iter().flatten().collect())
    }

    fn count(&self) -> usize {
        self.clock.len() * self.constrained.len().max(1)
    }
}

/// One search of a table's value at a CLK slew and constrained slew.
fn search_kind(register: &Register, kind: Kind, clock: f64, constrained: f64, load: f64, reference: &characterise::PointResult, guess: Guess) -> Result<Searched> {
    match kind {
        Kind::PulseHigh => register.pulse_width(Check::PulseHigh, clock, load, reference, guess),
        Kind::PulseLow => register.pulse_width(Check::PulseLow, clock, load, reference, guess),
        _ => {
            let [(check, rising)] = kind.searches()[..] else { bail!("{kind:?} is not one search") };
            register.constraint(check, rising, clock, constrained, load, reference, guess)
        }
    }
}

/// The guess at CLK slew `i` and constrained slew `j` of a table whose values so far lie row by
/// row in `values`, from a table `from` of another corner on the same slews. The difference
/// between the two corners moves far less over the slews than either, so the guess is `from`
/// plus the plane of the differences at the neighbours, and every search starts with the small
/// step.
fn guess_from(values: &[f64], from: &[f64], columns: usize, i: usize, j: usize) -> Guess {
    let at = |i: usize, j: usize| values[i * columns + j] - from[i * columns + j];
    let plane = match (i, j) {
        (0, 0) => 0.0,
        _ => match table_guess(at, i, j, Guess::Near) {
            Guess::Far(x) | Guess::Near(x) => x,
        },
    };
    Guess::Near(from[i * columns + j] + plane)
}

/// The guess at CLK slew `i` and constrained slew `j` of a table whose values so far lie row by row
/// in `values`, made on its sum with `partner` where that is not empty.
fn partnered_guess(values: &[f64], partner: &[f64], columns: usize, i: usize, j: usize) -> Guess {
    let shift = |i: usize, j: usize| partner.get(i * columns + j).copied().unwrap_or(0.0);
    let along_clock = if partner.is_empty() { Guess::Far } else { Guess::Near };
    match table_guess(|i, j| values[i * columns + j] + shift(i, j), i, j, along_clock) {
        Guess::Far(x) => Guess::Far(x - shift(i, j)),
        Guess::Near(x) => Guess::Near(x - shift(i, j)),
    }
}

/// The guess of the search at CLK slew `i` and constrained slew `j` from the values `at` the
/// slews before. Inside the table it is the plane through the three neighbours. Across the
/// constrained slews a value often moves by tens of picoseconds, so a search along the first CLK
/// slew starts far. A search along the first constrained slew starts as `along_clock` says.
fn table_guess(at: impl Fn(usize, usize) -> f64, i: usize, j: usize, along_clock: fn(f64) -> Guess) -> Guess {
    match (i, j) {
        (0, 0) => Guess::Far(0.0),
        (0, _) => Guess::Far(at(0, j - 1)),
        (_, 0) => along_clock(at(i - 1, 0)),
        _ => Guess::Near(at(i - 1, j) + at(i, j - 1) - at(i - 1, j - 1)),
    }
}

/// Probes of the constraint searches and the time of their runs, in total and a value.
fn search_cost<'a>(searched: impl Iterator<Item = &'a Searched>) -> String {
    let (mut values, mut probes, mut most, mut seconds, mut wall) = (0, 0, 0, 0.0, false);
    for s in searched {
        values += 1;
        probes += s.probes;
        most = most.max(s.probes);
        seconds += s.seconds;
        wall |= s.wall;
    }
    let per = |x: f64| x / values.max(1) as f64;
    format!(
        "{values} constraint values took {probes} probes ({:.2} a value, at most {most}) and {seconds:.2} s of {} time ({:.3} s a value)",
        per(probes as f64),
        if wall { "wall" } else { "CPU" },
        per(seconds)
    )
}

/// The register's Liberty cell at one corner: CLK to Q on the shared axes, setup and hold of
/// both D edges, CLK pulse widths and pin capacitance.
fn characterise_register(
    kit: &Kit,
    register: &Register,
    shipped_cell: &Group,
    axes: &axes::Axes,
    known: &axes::Points,
    axes_folder: &Path,
) -> Result<(liberty::Cell, BTreeMap<String, String>)> {
    let setup = register.setup;
    let (cell, corner) = (&setup.bench.cell, &setup.bench.corner);
    let pins = &register.pins;
    let arc = clock_arc(pins);
    let name = (arc.input.clone(), arc.output.clone());
    if axes.keys().cloned().collect::<Vec<_>>() != vec![name.clone()] {
        bail!("{cell}: the axes hold other arcs than {}->{}", arc.input, arc.output);
    }
    let (slews, loads) = &axes[&name];
    register.check_capture(slews[0], loads[0])?;
    eprintln!("nuvtro: {cell} at {corner}: stores and holds both levels");

    // CLK to Q
    let label = format!("{cell} at {corner} {}->{}", arc.input, arc.output);
    let empty = BTreeMap::new();
    let (tables, _) = characterise::grid_tables(&label, &arc, slews, loads, known.get(&name).unwrap_or(&empty), |s, l| register.point(s, l))?;

    // CONSTRAINTS
    // Every search runs at the least Q load of the axes, against CLK to Q at that load. The
    // axes and the tables left out come from 'nuvtro constraint-axes', and so do the values at
    // the corners it refined over.
    let load = loads[0];
    let constraint_axes = read_constraint_axes_file(axes_folder, cell)?;
    let known = known_constraints(axes_folder, cell, corner, &setup.bench.netlist)?;
    let grids = &constraint_axes.axes;
    // A corner that was not refined starts each search from the first refined corner's value.
    let guesses = match constraint_axes.corners.first() {
        Some(first) if !constraint_axes.corners.contains(corner) => refined_values(axes_folder, cell, first)?,
        _ => axes::ConstraintPoints::new(),
    };
    let (values, searched) = search_tables(register, load, grids, &known, &guesses)?;
    eprintln!("nuvtro: {cell} at {corner}: {} known, {}", values.len() - searched.len(), search_cost(searched.iter()));
    let mut left_out = constraint_axes.left_out.clone();
    for (table, miss) in &left_out {
        eprintln!("nuvtro: {cell} at {corner}: {table} left out, its refinement missed: {miss}");
    }
    let on_grid = |kind: Kind| -> liberty::Table {
        let (clock, constrained) = &grids[kind.label()];
        let pulse = kind.timing_type() == "min_pulse_width";
        let found: Vec<f64> = clock.iter().flat_map(|&c| constrained.iter().map(move |&d| (c, d))).map(|(c, d)| values[&(kind.label().to_string(), c.to_bits(), d.to_bits())]).collect();
        ns_constraint(clock, if pulse { &[] } else { constrained }, &found)
    };

    // A corner of the off-grid list that was not refined is held to the list here, and a table
    // that misses it leaves the cell out at this corner.
    if offgrid::CORNERS.contains(&corner.as_str()) && !constraint_axes.corners.contains(corner) {
        let points: Vec<offgrid::Point> = offgrid_points(shipped_cell, pins)?.into_iter().filter(|p| p.corner == *corner).collect();
        let table = |kind: Kind| Ok((!left_out.contains_key(kind.label())).then(|| on_grid(kind)));
        let found = search_offgrid(register, load, &points, &table)?;
        let mut misses = 0;
        for (point, found) in points.iter().zip(found) {
            let outcome = offgrid::judge(point, found, &[]);
            if outcome.verdict == offgrid::Verdict::Outside && !left_out.contains_key(point.kind.label()) {
                let (table, search) = found.unwrap_or_default();
                let line = format!(
                    "{cell} {} at {corner}: table {:.3} ps against {:.3} ps searched at {} (bound {:.3} ps), off the grid of the axes refined at {}",
                    point.kind.label(),
                    table * 1e12,
                    search * 1e12,
                    point.name,
                    constraints::bound(search) * 1e12,
                    constraint_axes.corners.join(" ")
                );
                eprintln!("nuvtro: left out at {corner}: {line}");
                left_out.insert(point.kind.label().to_string(), line);
            }
            misses += usize::from(outcome.verdict == offgrid::Verdict::Outside);
        }
        eprintln!("nuvtro: {cell} at {corner}: {} off-grid points searched, {misses} outside {} % or {} ps", points.len(), constraints::BOUND_PERCENT, constraints::BOUND_PS);
    }
    let table_of = |kind: Kind| (!left_out.contains_key(kind.label())).then(|| on_grid(kind));

    // pin capacitance at the middle slew of each pin's shipped grid, Q at its middle load
    let (shipped_slews, shipped_loads) = register_grid(shipped_cell, &arc)?;
    let middle_load = shipped_loads[shipped_loads.len() / 2];
    let clock_capacitance = register.pin_capacitance(&pins.clock, shipped_slews[shipped_slews.len() / 2], middle_load)?;
    let (_, shipped_data) = constraint_grid(shipped_cell, &pins.data, &pins.clock, "setup_rising")?;
    let data_capacitance = register.pin_capacitance(&pins.data, shipped_data[shipped_data.len() / 2], middle_load)?;

    // Liberty cell
    let netlist_text = std::fs::read_to_string(&setup.bench.netlist).context(setup.bench.netlist.display())?;
    let lef = std::fs::read_to_string(kit.lef()?).context("kit LEF")?;
    let mut written_pins = Vec::new();
    for shipped_pin in liberty::shipped_pins(shipped_cell)? {
        let power = shipped_pin.related_power_pin.clone().unwrap_or_default();
        let mut pin = liberty::Pin {
            name: shipped_pin.name.clone(),
            direction: shipped_pin.direction.clone(),
            related_power_pin: power.clone(),
            related_ground_pin: shipped_pin.related_ground_pin.clone().unwrap_or_default(),
            attributes: shipped_pin.attributes.clone(),
            ..Default::default()
        };
        let capacitance = |(rise, fall): (f64, f64), pin: &mut liberty::Pin| {
            pin.rise_capacitance = Some(significant(rise * 1e12));
            pin.fall_capacitance = Some(significant(fall * 1e12));
            pin.capacitance = Some(significant(0.5 * (rise + fall) * 1e12));
        };
        if shipped_pin.name == pins.clock {
            capacitance(clock_capacitance, &mut pin);
            let (rise_constraint, fall_constraint) = (table_of(Kind::PulseHigh), table_of(Kind::PulseLow));
            if rise_constraint.is_some() || fall_constraint.is_some() {
                pin.timing.push(liberty::Timing {
                    related_pin: pins.clock.clone(),
                    timing_type: "min_pulse_width".to_string(),
                    rise_constraint,
                    fall_constraint,
                    attributes: vec![("related_output_pin".to_string(), pins.output.clone())],
                    ..Default::default()
                });
            }
        } else if shipped_pin.name == pins.data {
            capacitance(data_capacitance, &mut pin);
            for (timing_type, rise, fall) in [("setup_rising", Kind::SetupRise, Kind::SetupFall), ("hold_rising", Kind::HoldRise, Kind::HoldFall)] {
                let (rise_constraint, fall_constraint) = (table_of(rise), table_of(fall));
                if rise_constraint.is_none() && fall_constraint.is_none() {
                    continue;
                }
                pin.timing.push(liberty::Timing {
                    related_pin: pins.clock.clone(),
                    timing_type: timing_type.to_string(),
                    rise_constraint,
                    fall_constraint,
                    ..Default::default()
                });
            }
        } else if shipped_pin.name == pins.output {
            let traced = characterise::pull_up_supply(&netlist_text, cell, &pins.output)?;
            if traced != power {
                bail!("{cell}: output {} is pulled up from {traced} in the netlist, the shipped related_power_pin is {power}", pins.output);
            }
            pin.function = shipped_pin.function.clone();
            let make = |f: usize| Some(ns_table(&tables.slews, &tables.loads, &tables.values[f]));
            pin.timing.push(liberty::Timing {
                related_pin: pins.clock.clone(),
                timing_sense: "non_unate".to_string(),
                timing_type: "rising_edge".to_string(),
                cell_rise: make(0),
                rise_transition: make(1),
                cell_fall: make(2),
                fall_transition: make(3),
                ..Default::default()
            });
            pin.attributes.retain(|(k, _)| k != "max_capacitance");
            pin.attributes.push(("max_capacitance".to_string(), liberty::fmt_num(significant(tables.loads.last().unwrap() * 1e12))));
        } else {
            bail!("{cell}: pin {} is neither the clock, the data nor the output of its ff group", shipped_pin.name);
        }
        written_pins.push(pin);
    }
    let written = liberty::Cell {
        name: cell.to_string(),
        area: liberty::lef_area(&lef, cell)?,
        attributes: liberty::shipped_cell_attributes(shipped_cell),
        groups: liberty::shipped_cell_groups(shipped_cell)?,
        pg_pins: liberty::shipped_pg_pins(shipped_cell)?,
        pins: written_pins,
    };
    Ok((written, left_out))
}

/// Constraint grids by timing_type: CLK slews and constrained slews, the one value 0 for a
/// pulse width.
pub type ConstraintGrids = BTreeMap<String, (Vec<f64>, Vec<f64>)>;

/// The register's constraint tables, each refined on its own axes. A Liberty table holds its
/// own index, so the rise and fall tables of a timing group need not share them.
pub const CONSTRAINT_TABLES: [Kind; 6] = Kind::ALL;

/// The shipped constraint grids of a register, by table.
pub fn shipped_constraint_grids(shipped_cell: &Group, pins: &register::Pins) -> Result<ConstraintGrids> {
    let mut grids = ConstraintGrids::new();
    for kind in CONSTRAINT_TABLES {
        let timing_type = kind.timing_type();
        let pulse = timing_type == "min_pulse_width";
        let pin = if pulse { &pins.clock } else { &pins.data };
        let (clock, constrained) = constraint_grid(shipped_cell, pin, &pins.clock, timing_type)?;
        let constrained = if pulse { vec![0.0] } else { constrained };
        if clock.len() < 2 || constrained.is_empty() {
            bail!("{timing_type}: the shipped table has fewer than two CLK slews");
        }
        grids.insert(kind.label().to_string(), (clock, constrained));
    }
    Ok(grids)
}

/// CLK to Q at `load` for each distinct CLK slew, by the slew's bits.
fn clock_references(register: &Register, load: f64, slews: impl Iterator<Item = f64>) -> Result<BTreeMap<u64, characterise::PointResult>> {
    let mut slews: Vec<f64> = slews.collect();
    slews.sort_by(f64::total_cmp);
    slews.dedup();
    let found: Vec<Result<characterise::PointResult>> = slews.par_iter().map(|&s| register.point(s, load)).collect();
    slews.iter().zip(found).map(|(&s, r)| Ok((s.to_bits(), r?))).collect()
}

/// Every constraint table of a register on `grids`, searched as the characterisation searches
/// them, taking the values that `known` holds. Returns every value and the new searches.
fn search_tables(
    register: &Register,
    load: f64,
    grids: &ConstraintGrids,
    known: &axes::ConstraintPoints,
    guesses: &axes::ConstraintPoints,
) -> Result<(axes::ConstraintPoints, Vec<Searched>)> {
    let grid = |kind: Kind| -> Result<&(Vec<f64>, Vec<f64>)> {
        grids.get(kind.label()).ok_or_else(|| crate::err!("no {} axes", kind.label()))
    };
    let chain = |check: Check, rising: bool, kind: Kind| -> Result<Chain> {
        let (clock, constrained) = grid(kind)?;
        let constrained = if matches!(check, Check::PulseHigh | Check::PulseLow) { Vec::new() } else { constrained.clone() };
        Ok(Chain { check, rising, clock: clock.clone(), constrained })
    };
    // Hold of a D edge is searched after its setup. Their sum moves far less over the slews
    // than either, so its guesses start near, where the two tables share their slews.
    // rayon splits the tasks in halves, so each half holds one long and one short task
    let tasks = [
        vec![chain(Check::Setup, true, Kind::SetupRise)?, chain(Check::Hold, true, Kind::HoldRise)?],
        vec![chain(Check::PulseHigh, true, Kind::PulseHigh)?],
        vec![chain(Check::Setup, false, Kind::SetupFall)?, chain(Check::Hold, false, Kind::HoldFall)?],
        vec![chain(Check::PulseLow, true, Kind::PulseLow)?],
    ];
    let reference = clock_references(register, load, tasks.iter().flatten().flat_map(|c| c.clock.iter().copied()))?;
    let searched: Vec<Result<Vec<(Chain, Vec<Searched>)>>> = tasks
        .into_par_iter()
        .map(|task| {
            let mut tables: Vec<(Chain, Vec<Searched>)> = Vec::new();
            for chain in task {
                let partner: Vec<f64> = match tables.last() {
                    Some((before, values)) if before.clock == chain.clock && before.constrained == chain.constrained => values.iter().map(|s| s.value).collect(),
                    _ => Vec::new(),
                };
                let found = chain.run(register, load, &reference, &partner, known, guesses)?;
                tables.push((chain, found));
            }
            Ok(tables)
        })
        .collect();
    let (mut values, mut new) = (axes::ConstraintPoints::new(), Vec::new());
    for task in searched {
        for (chain, found) in task? {
            let columns = chain.constrained.len().max(1);
            for (k, s) in found.into_iter().enumerate() {
                values.insert(chain.key(k / columns, k % columns), s.value);
                if s.probes > 0 {
                    new.push(s);
                }
            }
        }
    }
    Ok((values, new))
}

/// The solver setting under which every table's grid is searched a second time. A step that
/// grows to 0.7 instead of 0.8 of what its estimate allows meets the same tolerances on
/// another sequence of steps.
pub fn second_setting() -> solver::Options {
    solver::Options { step_safety: 0.7, ..solver::Options::default() }
}

/// A midpoint joins its axis only past this many times the noise of its table.
pub const NOISE_FACTOR: f64 = 2.0;

fn constraint_axes_file(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.constraints"))
}

fn constraint_points_file(folder: &Path, cell: &str, corner: &str) -> PathBuf {
    folder.join(cell).join(format!("{corner}.constraints"))
}

fn read_constraint_axes_file(folder: &Path, cell: &str) -> Result<axes::ConstraintAxes> {
    let path = constraint_axes_file(folder, cell);
    let text = std::fs::read_to_string(&path).context(format!("constraint axes of {cell}, {}", path.display()))?;
    axes::read_constraint_axes(&text).context(path.display())
}

fn known_constraints(folder: &Path, cell: &str, corner: &str, netlist: &Path) -> Result<axes::ConstraintPoints> {
    made_here(&constraint_points_file(folder, cell, corner), netlist, axes::read_constraint_points)
}

/// The values of a corner that the constraint refinement searched, whatever made them, for
/// guesses alone.
fn refined_values(folder: &Path, cell: &str, corner: &str) -> Result<axes::ConstraintPoints> {
    let path = constraint_points_file(folder, cell, corner);
    let text = std::fs::read_to_string(&path).context(path.display())?;
    Ok(axes::read_constraint_points(&text).context(path.display())?.1)
}

/// CLK to Q at the constraint load, run once for each corner and CLK slew.
struct References<'a> {
    registers: &'a [Register<'a>],
    load: f64,
    done: std::sync::Mutex<BTreeMap<(usize, u64), characterise::PointResult>>,
}

impl References<'_> {
    fn at(&self, corner: usize, slew: f64) -> Result<characterise::PointResult> {
        let key = (corner, slew.to_bits());
        if let Some(found) = self.done.lock().map_err(|_| crate::err!("reference table poisoned"))?.get(&key) {
            return Ok(*found);
        }
        let point = self.registers[corner].point(slew, self.load)?;
        self.done.lock().map_err(|_| crate::err!("reference table poisoned"))?.insert(key, point);
        Ok(point)
    }
}

/// The line that names a constraint table left out, with its miss.
fn constraint_miss_line(cell: &str, kind: Kind, corner: &str, miss: &characterise::GridMiss, pulse: bool) -> String {
    let place = if pulse { format!("CLK {:.4} ns", miss.slew * 1e9) } else { format!("CLK {:.4} ns, D {:.4} ns", miss.slew * 1e9, miss.load * 1e9) };
    format!(
        "{cell} {} at {corner}: bilinear {:.3} ps against {:.3} ps searched at {place} after {} passes",
        kind.label(),
        miss.interpolated * 1e12,
        miss.simulated * 1e12,
        characterise::REFINE_PASSES
    )
}

/// Refines the constraint axes of a register over several corners together into
/// `out/CELL.constraints`, keeping each corner's values in `out/CELL/CORNER.constraints`. Each
/// table's grid is searched again under the second setting first, and the larger difference is
/// its noise. A table that still misses after the last pass is left out at every corner.
pub fn refine_constraint_axes(kit: &Kit, cell: &str, corners: &[String], netlists: &Path, cache: &Path, out: &Path) -> Result<()> {
    if corners.is_empty() {
        bail!("constraint-axes: no corner given for {cell}");
    }
    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let (shipped_cell, ff) = shipped_register(&shipped, cell)?;
    let driver = HeaderDriver(&header);
    let paths = corner_netlists(cell, corners, netlists)?;
    let models = models_for(&paths, kit, cache)?;
    let setups = corner_setups(kit, cell, corners, &paths, &models, &header, &driver)?;
    let registers: Vec<Register> = setups.iter().zip(&paths).map(|(setup, (path, _))| register_at(setup, shipped_cell, ff, path)).collect::<Result<_>>()?;
    let seconds: Vec<Register> = registers.iter().map(|r| Register { setup: r.setup, pins: r.pins.clone(), solver: second_setting() }).collect();
    let pins = &registers[0].pins;
    let load = register_grid(shipped_cell, &clock_arc(pins))?.1[0];
    let kit_grids = shipped_constraint_grids(shipped_cell, pins)?;

    // shipped grids at every corner
    let first: Vec<Result<(axes::ConstraintPoints, Vec<Searched>)>> =
        registers.par_iter().map(|register| search_tables(register, load, &kit_grids, &axes::ConstraintPoints::new(), &axes::ConstraintPoints::new())).collect();
    let mut values: Vec<axes::ConstraintPoints> = Vec::new();
    let mut cost = Vec::new();
    for result in first {
        let (found, searched) = result?;
        values.push(found);
        cost.extend(searched);
    }
    eprintln!("nuvtro: {cell}: shipped grids over {} corners: {}", corners.len(), search_cost(cost.iter()));

    // noise: the shipped grids again under the second setting, each from its own value
    let noise_runs: Vec<(usize, String, u64, u64, f64)> =
        values.iter().enumerate().flat_map(|(c, found)| found.iter().map(move |((t, s, d), &v)| (c, t.clone(), *s, *d, v))).collect();
    let second_references = References { registers: &seconds, load, done: Default::default() };
    let again: Vec<Result<Searched>> = noise_runs
        .par_iter()
        .map(|(c, table, s, d, v)| {
            let kind = Kind::ALL.into_iter().find(|k| k.label() == table).ok_or_else(|| crate::err!("no table {table}"))?;
            let (clock, constrained) = (f64::from_bits(*s), f64::from_bits(*d));
            search_kind(&seconds[*c], kind, clock, if constrained == 0.0 { clock } else { constrained }, load, &second_references.at(*c, clock)?, Guess::Near(*v))
        })
        .collect();
    // A value is known to within one step of the search's grid, so the noise is never taken
    // below that step.
    let mut differences: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut noise_cost = Vec::new();
    for ((c, table, _, _, v), result) in noise_runs.iter().zip(again) {
        let searched = result?;
        let slot = differences.entry((table.clone(), corners[*c].clone())).or_insert(0.0);
        *slot = slot.max((searched.value - v).abs());
        noise_cost.push(searched);
    }
    eprintln!("nuvtro: {cell}: shipped grids again under the second setting: {}", search_cost(noise_cost.iter()));
    // CLK to Q under both settings, to show how far the second one moves the runs at all
    let references = References { registers: &registers, load, done: Default::default() };
    let mut moved = 0.0f64;
    for c in 0..corners.len() {
        for &s in &kit_grids[Kind::PulseHigh.label()].0 {
            let (first, second) = (references.at(c, s)?, second_references.at(c, s)?);
            moved = moved.max((first.rise.delay - second.rise.delay).abs()).max((first.fall.delay - second.fall.delay).abs());
        }
    }
    eprintln!("nuvtro: {cell}: the second setting moved CLK->Q by at most {:.4} ps at the shipped CLK transitions", moved * 1e12);
    let resolution = register::SEARCH.resolution;
    let mut noise = BTreeMap::new();
    for ((table, corner), difference) in differences {
        eprintln!(
            "nuvtro: {cell} {table} at {corner}: largest difference {:.3} ps, noise {:.3} ps",
            difference * 1e12,
            difference.max(resolution) * 1e12
        );
        noise.insert((table, corner), difference.max(resolution));
    }

    // refinement of each table over every corner
    let refine_cost = std::sync::Mutex::new(Vec::new());
    let outcomes: Vec<Result<characterise::GridOutcome>> = CONSTRAINT_TABLES
        .par_iter()
        .map(|&kind| {
            let (clock, constrained) = &kit_grids[kind.label()];
            let known: Vec<BTreeMap<(u64, u64), Vec<f64>>> = values
                .iter()
                .map(|found| {
                    let mut grid = BTreeMap::new();
                    for &s in clock {
                        for &d in constrained {
                            grid.insert(characterise::key(s, d), vec![found[&(kind.label().to_string(), s.to_bits(), d.to_bits())]]);
                        }
                    }
                    grid
                })
                .collect();
            let bound = |c: usize, _: usize, simulated: f64| {
                let n = noise.get(&(kind.label().to_string(), corners[c].clone())).copied().unwrap_or(0.0);
                characterise::refine_bound(simulated).max(NOISE_FACTOR * n)
            };
            let point = |c: usize, s: f64, d: f64, guess: Option<Vec<f64>>| -> Result<Vec<f64>> {
                let reference = references.at(c, s)?;
                let start = guess.as_ref().map_or(Guess::Far(0.0), |g| Guess::Near(g[0]));
                let searched = search_kind(&registers[c], kind, s, if d == 0.0 { s } else { d }, load, &reference, start)?;
                refine_cost.lock().map_err(|_| crate::err!("cost table poisoned"))?.push(searched);
                Ok(vec![searched.value])
            };
            characterise::refine_grid(&format!("{cell} {}", kind.label()), clock, constrained, known, 1, bound, point)
        })
        .collect();
    let refine_cost = refine_cost.into_inner().map_err(|_| crate::err!("cost table poisoned"))?;
    eprintln!("nuvtro: {cell}: refinement: {}", search_cost(refine_cost.iter()));
    let total = cost.len() + noise_cost.len() + refine_cost.len();
    let spent: f64 = cost.iter().chain(&noise_cost).chain(&refine_cost).map(|s| s.seconds).sum();
    eprintln!("nuvtro: {cell}: {total} constraint searches in all, {:.3} s a search", spent / total.max(1) as f64);

    let mut written = axes::ConstraintAxes { corners: corners.to_vec(), noise, ..Default::default() };
    let mut refined: Vec<axes::ConstraintPoints> = vec![axes::ConstraintPoints::new(); corners.len()];
    for (&kind, outcome) in CONSTRAINT_TABLES.iter().zip(outcomes) {
        let pulse = kind.timing_type() == "min_pulse_width";
        let (grid, misses) = match outcome? {
            characterise::GridOutcome::Done(grid) => (grid, Vec::new()),
            characterise::GridOutcome::Missed(grid, misses) => (grid, misses),
        };
        let held: usize = grid.checked.iter().sum();
        eprintln!(
            "nuvtro: {cell} {}: {}x{} grid after {} passes, {held} midpoints and centres within {} % or {} ps or {NOISE_FACTOR} times the noise over {} corners",
            kind.label(),
            grid.slews.len(),
            if pulse { 1 } else { grid.loads.len() },
            grid.passes,
            characterise::REFINE_PERCENT,
            characterise::REFINE_PS,
            corners.len()
        );
        for miss in &misses {
            let line = constraint_miss_line(cell, kind, &corners[miss.corner], miss, pulse);
            eprintln!("nuvtro: left out at every corner: {line}");
            written.left_out.insert(kind.label().to_string(), line);
        }
        for (c, corner_values) in grid.values.iter().enumerate() {
            for (i, &s) in grid.slews.iter().enumerate() {
                for (j, &d) in grid.loads.iter().enumerate() {
                    refined[c].insert((kind.label().to_string(), s.to_bits(), d.to_bits()), corner_values[0][i][j]);
                }
            }
        }
        written.held.insert(kind.label().to_string(), held);
        written.axes.insert(kind.label().to_string(), (grid.slews, grid.loads));
    }

    let binary = binary_digest()?;
    for ((corner, (path, _)), points) in corners.iter().zip(&paths).zip(&refined) {
        let bytes = std::fs::read(path).context(path.display())?;
        let source = axes::Source { netlist: digest(&bytes), binary: binary.clone() };
        write_atomic(&constraint_points_file(out, cell, corner), &axes::write_constraint_points(cell, corner, &source, points))?;
    }
    write_atomic(&constraint_axes_file(out, cell), &axes::write_constraint_axes(cell, &written))
}

// CONSTRAINTS OFF THE GRID

/// Searches at off-grid points of one corner, each from the written value read between its
/// grid points as OpenSTA reads it: the value read and the search, or None where `table` gives
/// no table of the point's kind.
fn search_offgrid(register: &Register, load: f64, points: &[offgrid::Point], table: &(dyn Fn(Kind) -> Result<Option<liberty::Table>> + Sync)) -> Result<Vec<Option<(f64, f64)>>> {
    let references = clock_references(register, load, points.iter().map(|p| p.clock_slew))?;
    points
        .par_iter()
        .map(|p| {
            let Some(written) = table(p.kind)? else { return Ok(None) };
            let value = liberty::lookup(&written, p.clock_slew * 1e9, p.data_slew * 1e9) * 1e-9;
            let constrained = if p.data_slew == 0.0 { p.clock_slew } else { p.data_slew };
            let searched = search_kind(register, p.kind, p.clock_slew, constrained, load, &references[&p.clock_slew.to_bits()], Guess::Near(value))
                .context(&p.name)?;
            Ok(Some((value, searched.value)))
        })
        .collect()
}

/// The off-grid points of the constraint tables at one corner, from the shipped grids.
pub fn offgrid_points(shipped_cell: &Group, pins: &register::Pins) -> Result<Vec<offgrid::Point>> {
    let grids = shipped_constraint_grids(shipped_cell, pins)?;
    let grids: Vec<(Kind, Vec<f64>, Vec<f64>)> = CONSTRAINT_TABLES
        .iter()
        .map(|&kind| {
            let (clock, constrained) = &grids[kind.label()];
            (kind, clock.clone(), if kind.timing_type() == "min_pulse_width" { Vec::new() } else { constrained.clone() })
        })
        .collect();
    offgrid::fixed_points(&grids)
}

/// Writes the fixed list of off-grid constraint points of a register.
pub fn write_constraint_points(kit: &Kit, cell: &str, out: &Path) -> Result<()> {
    let shipped = shipped_library(kit)?;
    let (shipped_cell, ff) = shipped_register(&shipped, cell)?;
    let pins = kit_register_pins(kit, shipped_cell, ff, cell)?;
    write_atomic(out, &offgrid::write_points(&offgrid_points(shipped_cell, &pins)?))
}

pub struct OffgridRun {
    pub outcomes: Vec<offgrid::Outcome>,
    pub searches: usize,
}

/// The written constraint tables of a register at every corner of the list against solver
/// searches at the list's points.
#[allow(clippy::too_many_arguments)]
pub fn check_offgrid(kit: &Kit, points_file: &Path, lib_dir: &Path, library: &str, cell: &str, netlists: &Path, cache: &Path, pending: &Path, out: &Path) -> Result<OffgridRun> {
    let text = std::fs::read_to_string(points_file).context(points_file.display())?;
    let points = offgrid::parse_points(&text).context(points_file.display())?;
    let pending_text = std::fs::read_to_string(pending).context(format!("pending list {}", pending.display()))?;
    let misses = constraints::listed_misses(&pending_text).context(pending.display())?;
    let mut corners: Vec<String> = points.iter().map(|p| p.corner.clone()).collect();
    corners.sort();
    corners.dedup();

    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let (shipped_cell, ff) = shipped_register(&shipped, cell)?;
    let driver = HeaderDriver(&header);
    let paths = corner_netlists(cell, &corners, netlists)?;
    let models = models_for(&paths, kit, cache)?;
    let mut outcomes = Vec::new();
    let mut searches = 0;
    for (corner, (netlist, _)) in corners.iter().zip(&paths) {
        let lib = crate::physics::library_path(lib_dir, library, corner);
        let written = liberty::read_liberty(&lib)?;
        let setup = corner_setup(kit, cell, corner, netlist, &models, &header, &driver)?;
        let register = register_at(&setup, shipped_cell, ff, netlist)?;
        let load = constraints::written_load(&written, cell, &register.pins).context(lib.display())?;
        let here: Vec<offgrid::Point> = points.iter().filter(|p| p.corner == *corner).cloned().collect();
        offgrid::whole(&written, cell).context(lib.display())?;
        let table = |kind: Kind| constraints::written_table(&written, cell, kind);
        let found = search_offgrid(&register, load, &here, &table)?;
        searches += found.iter().flatten().count();
        eprintln!("nuvtro: {cell} at {corner}: {} off-grid points, {} searched", here.len(), found.iter().flatten().count());
        outcomes.extend(here.iter().zip(found).map(|(p, f)| offgrid::judge(p, f, &misses)));
    }
    write_atomic(&out.join("report.csv"), &offgrid::report_csv(&outcomes))?;
    Ok(OffgridRun { outcomes, searches })
}

pub struct ConstraintRun {
    pub comparisons: Vec<constraints::Comparison>,
    pub load: f64,
    pub ngspice_runs: usize,
}

/// The constraint tables of a register in a written library against the same searches in
/// ngspice, on the netlist and axes that the library was characterised from.
#[allow(clippy::too_many_arguments)]
pub fn compare_constraints(
    kit: &Kit,
    lib: &Path,
    cell: &str,
    corner: &str,
    netlists: &Path,
    axes_folder: &Path,
    cache: &Path,
    pending: &Path,
    out: &Path,
) -> Result<ConstraintRun> {
    Shift::from_corner(corner)?;
    let pending_text = std::fs::read_to_string(pending).context(format!("pending list {}", pending.display()))?;
    let listed = constraints::listed_misses(&pending_text).context(pending.display())?;
    let library = liberty::read_liberty(lib)?;
    let axes = cell_axes(axes_folder, cell)?;

    let shipped = shipped_library(kit)?;
    let header = Header::from_library(&shipped)?;
    let (shipped_cell, ff) = shipped_register(&shipped, cell)?;
    let driver = HeaderDriver(&header);
    let netlist = netlists.join(corner).join(format!("{cell}.spice"));
    let models = models_for(&[(netlist.clone(), cell.to_string())], kit, cache)?;
    let setup = corner_setup(kit, cell, corner, &netlist, &models, &header, &driver)?;
    let register = register_at(&setup, shipped_cell, ff, &netlist)?;
    let arc = (register.pins.clock.clone(), register.pins.output.clone());
    let Some((_, loads)) = axes.get(&arc) else {
        bail!("{}: no {}->{} axes", axes_file(axes_folder, cell).display(), arc.0, arc.1);
    };

    let workdir = out.join("runs");
    let _ = std::fs::remove_dir_all(&workdir);
    let ngspice = constraints::Ngspice { kit, register: &register, workdir, runs: Default::default() };
    let comparisons = constraints::run(&ngspice, &library, corner, loads[0], &listed)?;
    write_atomic(&out.join("report.csv"), &constraints::report_csv(&comparisons, loads[0]))?;
    Ok(ConstraintRun { comparisons, load: loads[0], ngspice_runs: ngspice.runs.into_inner() })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cell_whose_axes_missed_is_left_out_at_every_corner() {
        let dir = std::env::temp_dir().join(format!("nuvtro-flow-miss-{}", std::process::id()));
        let (axes, out) = (dir.join("axes"), dir.join("lib"));
        std::fs::create_dir_all(&axes).unwrap();
        std::fs::create_dir_all(&out).unwrap();
        let line = "cellx A->Y cell_rise at tt_vtn_p80: bilinear 34.000 ps against 30.000 ps simulated";
        std::fs::write(axes.join("cellx.miss"), format!("{line}\n")).unwrap();
        let kit = Kit::from_env().unwrap();
        for corner in ["tt", "tt_vtn_m40", "tt_vtp_p80"] {
            std::fs::write(out.join("cellx.lib"), "stale").unwrap();
            let written = characterise_cell(&kit, "cellx", corner, &dir.join("absent.spice"), &axes, &dir, &out).unwrap();
            assert!(!written);
            assert!(!out.join("cellx.lib").exists());
            let miss = std::fs::read_to_string(out.join("cellx.miss")).unwrap();
            assert_eq!(miss, format!("cellx left out at {corner}, its axes missed: {line}\n"));
        }
        assert!(characterise_cell(&kit, "cellx", "nokit", &dir.join("absent.spice"), &axes, &dir, &out).is_err());
        let no_axes = characterise_cell(&kit, "celly", "tt", &dir.join("absent.spice"), &axes, &dir, &out).unwrap_err();
        assert!(no_axes.0.contains("axes of celly"), "{no_axes}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn axes_need_a_corner() {
        let kit = Kit::from_env().unwrap();
        let e = refine_axes(&kit, "cellx", &[], Path::new("."), Path::new("."), Path::new(".")).unwrap_err();
        assert!(e.0.contains("no corner"), "{e}");
    }

    #[test]
    fn guesses_from_the_neighbours_before() {
        // a plane, 3 by 3 row by row, with a far jump along the constrained slews
        let plane: Vec<f64> = (0..9).map(|k| (10.0 * (k / 3) as f64 + 200.0 * (k % 3) as f64 + 1.0) * 1e-12).collect();
        let guess = |i: usize, j: usize| partnered_guess(&plane, &[], 3, i, j);
        assert_eq!(guess(0, 0), Guess::Far(0.0));
        assert_eq!(guess(0, 1), Guess::Far(plane[0]));
        assert_eq!(guess(0, 2), Guess::Far(plane[1]));
        assert_eq!(guess(1, 0), Guess::Far(plane[0]));
        assert_eq!(guess(2, 0), Guess::Far(plane[3]));
        for (i, j) in [(1, 1), (1, 2), (2, 1), (2, 2)] {
            let Guess::Near(x) = guess(i, j) else { panic!("({i}, {j}) is not near") };
            assert!((x - plane[i * 3 + j]).abs() < 1e-21, "({i}, {j}): {x:e}");
        }
        // off the plane the guess takes the neighbours, each with its own sign
        let mut bent = plane.clone();
        bent[3] += 5e-12;
        bent[1] += 7e-12;
        let Guess::Near(x) = partnered_guess(&bent, &[], 3, 1, 1) else { panic!() };
        assert!((x - (plane[4] + 12e-12)).abs() < 1e-21, "{x:e}");
        // a pulse has one column
        let pulse = [100e-12, 180e-12, 200e-12];
        assert_eq!(partnered_guess(&pulse, &[], 1, 0, 0), Guess::Far(0.0));
        assert_eq!(partnered_guess(&pulse, &[], 1, 2, 0), Guess::Far(180e-12));
    }

    #[test]
    fn guesses_from_a_partner_take_the_sum() {
        // setup and hold whose sum is 40 ps everywhere
        let setup = [90e-12, 320e-12, 640e-12, 25e-12, 250e-12, 575e-12];
        let hold: Vec<f64> = setup.iter().map(|s| 40e-12 - s).collect();
        let guess = |i: usize, j: usize| partnered_guess(&hold, &setup, 3, i, j);
        assert_eq!(guess(0, 0), Guess::Far(-setup[0]));
        let close = |g: Guess, near: bool, x: f64| match g {
            Guess::Near(v) => near && (v - x).abs() < 1e-21,
            Guess::Far(v) => !near && (v - x).abs() < 1e-21,
        };
        assert!(close(guess(0, 1), false, hold[1]), "{:?}", guess(0, 1));
        assert!(close(guess(1, 0), true, hold[3]), "{:?}", guess(1, 0));
        assert!(close(guess(1, 2), true, hold[5]), "{:?}", guess(1, 2));
    }

    #[test]
    fn constraint_values_to_the_attosecond() {
        let table = ns_constraint(&[0.01e-9, 0.5e-9], &[], &[-3.786532345e-21, 57.62e-12]);
        assert_eq!(table.index_1, vec![0.01, 0.5]);
        assert!(table.index_2.is_empty());
        assert_eq!(table.values, vec![vec![0.0], vec![0.05762]]);
        assert!(table.values[0][0].is_sign_positive());
        let grid = ns_constraint(&[0.01e-9, 0.5e-9], &[0.01e-9, 1.5e-9], &[1e-12, 2e-12, 3e-12, -4e-12]);
        assert_eq!(grid.values, vec![vec![0.001, 0.002], vec![0.003, -0.004]]);
    }

    #[test]
    fn ten_significant_digits() {
        assert_eq!(significant(0.053132900000000004), 0.0531329);
        assert_eq!(significant(0.08780344999999999), 0.08780345);
        assert_eq!(significant(1.0000000000123e-13), 1e-13);
        assert_eq!(significant(-2.5), -2.5);
        assert_eq!(significant(0.0), 0.0);
        assert!((significant(123456.78912345) - 123456.7891).abs() < 1e-9);
    }

    #[test]
    fn guesses_from_another_corner_take_the_plane_of_the_differences() {
        // two rows of two columns: the other corner is 100, 120 / 200, 260 ps
        let from = [100e-12, 120e-12, 200e-12, 260e-12];
        let near = |g: Guess| match g {
            Guess::Near(x) => x,
            Guess::Far(x) => panic!("far guess {x:e}"),
        };
        let nan = f64::NAN;
        assert!((near(guess_from(&[nan; 4], &from, 2, 0, 0)) - 100e-12).abs() < 1e-24);
        // 5 ps above at (0, 0): the neighbours along either axis carry the difference
        assert!((near(guess_from(&[105e-12, nan, nan, nan], &from, 2, 1, 0)) - 205e-12).abs() < 1e-24);
        assert!((near(guess_from(&[105e-12, nan, nan, nan], &from, 2, 0, 1)) - 125e-12).abs() < 1e-24);
        // differences 5, 7 and 6 ps at the three neighbours give 8 ps
        assert!((near(guess_from(&[105e-12, 127e-12, 206e-12, nan], &from, 2, 1, 1)) - 268e-12).abs() < 1e-24);
    }
}
