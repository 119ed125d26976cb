use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::bail;
use crate::bench::{self, Drive, EdgeResult, Thresholds, VDD};
use crate::characterise::{Arc, EDGE_START, TMAX};
use crate::counter::mapped::{Design, HIGH, Instance, LOW};
use crate::counter::report::{PathReport, Terminal};
use crate::error::{Context, Result};
use crate::measure::{self, Edge};
use crate::register::Pins;

const TEMPLATE: &str = include_str!("../../spice/path.sp");

/// After the last edge the run goes on for this long, plus twice OpenSTA's path delay.
const SETTLE: f64 = 0.3e-9;

/// What the deck needs of a library cell.
#[derive(Clone, Debug)]
pub enum Function {
    Logic { inputs: Vec<String>, outputs: Vec<String>, arcs: Vec<Arc> },
    Register(Pins),
}

#[derive(Clone, Debug)]
pub struct CellView {
    pub ports: Vec<String>, // subckt port order
    pub netlist: PathBuf,
    pub function: Function,
    pub capacitance: BTreeMap<String, (f64, f64)>, // input pin, rise and fall, in farads
}

impl CellView {
    fn pin_capacitance(&self, cell: &str, pin: &str) -> Result<(f64, f64)> {
        match self.capacitance.get(pin) {
            Some(&c) => Ok(c),
            None => bail!("{cell} has no capacitance on input {pin} in the library"),
        }
    }

    fn is_output(&self, pin: &str) -> bool {
        match &self.function {
            Function::Logic { outputs, .. } => outputs.iter().any(|o| o == pin),
            Function::Register(pins) => pins.output == pin,
        }
    }
}

/// One cell of the path between two of its nets in the deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Hop {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub from: String, // node
    pub to: String,   // node
    pub input_rising: bool,
    pub output_rising: bool,
}

/// An input held at a level: strong when a path cell needs it, weak for a load cell.
#[derive(Clone, Debug, PartialEq)]
struct Held {
    high: bool,
    strong: bool,
    by: String,
}

/// The deck of one reported path before it is written out.
#[derive(Clone, Debug)]
pub struct Plan {
    pub path: String,
    pub start: String, // node driven by the start ramp
    pub start_rising: bool,
    pub start_slew: f64,
    pub hops: Vec<Hop>,
    pub cells: Vec<(String, String, Vec<String>)>, // instance, cell, node on each subckt port
    pub held: BTreeMap<String, bool>,
    pub loads: Vec<(String, f64)>, // node, farads: output ports of the path, and the outputs of load cells
    pub initial: Vec<(String, f64)>, // node inside an instance, volts
    pub supplies: BTreeSet<String>,
    pub sta_delay: f64,
}

impl Plan {
    pub fn end(&self) -> &str {
        &self.hops.last().expect("a plan holds a hop").to
    }

    pub fn end_rising(&self) -> bool {
        self.hops.last().expect("a plan holds a hop").output_rising
    }

    /// Nodes whose waveforms the measurement reads: the start, then every hop's output.
    pub fn probes(&self) -> Vec<String> {
        std::iter::once(self.start.clone()).chain(self.hops.iter().map(|h| h.to.clone())).collect()
    }
}

// NAMES

fn spice_name(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect()
}

/// Deck names of nets and instances, which must stay apart once case and brackets are gone.
#[derive(Default)]
struct Names {
    taken: BTreeMap<String, String>,
}

impl Names {
    fn get(&mut self, prefix: &str, name: &str) -> Result<String> {
        let spice = format!("{prefix}{}", spice_name(name));
        match self.taken.get(&spice) {
            Some(other) if other != name => bail!("{name} and {other} would both be {spice} in the deck"),
            _ => {
                self.taken.insert(spice.clone(), name.to_string());
                Ok(spice)
            }
        }
    }
}

fn net_node(names: &mut Names, net: &str) -> Result<String> {
    match net {
        LOW => Ok("vgnd".to_string()),
        HIGH => Ok("vpwr".to_string()),
        _ => names.get("n_", net),
    }
}

// PLAN

fn view<'a>(cells: &'a BTreeMap<String, CellView>, instance: &Instance) -> Result<&'a CellView> {
    match cells.get(&instance.cell) {
        Some(view) => Ok(view),
        None => bail!("instance {} is a {}, which is not one of the deck's cells", instance.name, instance.cell),
    }
}

fn pin_net<'a>(instance: &'a Instance, pin: &str) -> Result<&'a str> {
    match instance.pins.get(pin) {
        Some(net) => Ok(net),
        None => bail!("instance {} has nothing on pin {pin}", instance.name),
    }
}

fn hold(held: &mut BTreeMap<String, Held>, net: &str, wanted: Held) -> Result<()> {
    match held.get(net) {
        None => {
            held.insert(net.to_string(), wanted);
        }
        Some(now) if now.high == wanted.high => {}
        Some(now) if now.strong && wanted.strong => bail!(
            "net {net} must be {} for {} and {} for {}, so no static state sensitises the path",
            u8::from(now.high),
            now.by,
            u8::from(wanted.high),
            wanted.by
        ),
        Some(now) if !now.strong && wanted.strong => {
            held.insert(net.to_string(), wanted);
        }
        Some(_) => {}
    }
    Ok(())
}

/// Input pins on a net and the capacitance they and an output port put on it, in the
/// direction of `rising` (None for the mean of both).
fn net_load(design: &Design, cells: &BTreeMap<String, CellView>, port_loads: &BTreeMap<String, f64>, net: &str, rising: Option<bool>) -> Result<(usize, f64)> {
    let mut count = 0;
    let mut total = 0.0;
    for (instance, pin) in design.pins_on(net) {
        let view = view(cells, instance)?;
        if view.is_output(pin) {
            continue;
        }
        let (rise, fall) = view.pin_capacitance(&instance.cell, pin)?;
        count += 1;
        total += match rising {
            Some(true) => rise,
            Some(false) => fall,
            None => (rise + fall) / 2.0,
        };
    }
    if design.outputs.iter().any(|p| p == net) {
        let Some(&load) = port_loads.get(net) else { bail!("output port {net} has no load in the constraints") };
        count += 1;
        total += load;
    }
    Ok((count, total))
}

/// OpenSTA prints capacitance in pF to four places.
const CAP_RESOLUTION: f64 = 0.05e-15;

/// The arc of a logic cell from `input` to `output` whose sense agrees with the reported edges.
pub fn sensitising_arc<'a>(view: &'a CellView, cell: &str, input: &str, output: &str, input_rising: bool, output_rising: bool) -> Result<&'a Arc> {
    let Function::Logic { arcs, .. } = &view.function else { bail!("{cell} is a register, not a logic cell") };
    let Some(arc) = arcs.iter().find(|a| a.input == input && a.output == output) else {
        bail!("{cell} has no arc from {input} to {output}")
    };
    if (input_rising == output_rising) != arc.positive {
        bail!(
            "the report has {cell} {input} {} and {output} {}, but the arc is {}",
            if input_rising { "rising" } else { "falling" },
            if output_rising { "rising" } else { "falling" },
            arc.timing_sense()
        );
    }
    Ok(arc)
}

/// Every cell of the path, every cell on one of its nets as a load, and the levels that hold
/// the other inputs. `port_loads` gives the capacitance on each output port.
pub fn plan(design: &Design, report: &PathReport, cells: &BTreeMap<String, CellView>, port_loads: &BTreeMap<String, f64>) -> Result<Plan> {
    let stages = report.stages()?;
    let Some(first) = report.points.first() else { bail!("path {} has no pin point", report.name) };
    let mut names = Names::default();

    // PATH NETS
    let (start_net, start_rising, start_slew) = match report.start {
        Terminal::Port => {
            if !design.inputs.iter().any(|p| *p == first.name) {
                bail!("path {} starts at {}, which is not an input port of {}", report.name, first.name, design.module);
            }
            (first.name.clone(), first.rising, first.slew)
        }
        Terminal::Register => {
            let Some(stage) = stages.first() else { bail!("path {} has no stage after its register", report.name) };
            let instance = design.instance(&stage.instance)?;
            let Function::Register(pins) = &view(cells, instance)?.function else {
                bail!("path {} starts at {}, which is not a register", report.name, stage.instance)
            };
            if stage.input != pins.clock || !stage.input_rising {
                bail!("path {} starts at {}/{}, not at the rising {} of the register", report.name, stage.instance, stage.input, pins.clock);
            }
            (pin_net(instance, &pins.clock)?.to_string(), true, stage.input_slew)
        }
    };
    let mut path_nets = vec![start_net.clone()];
    let mut hops = Vec::new();
    for stage in &stages {
        let instance = design.instance(&stage.instance)?;
        if instance.cell != stage.cell {
            bail!("the report has {} as a {}, the netlist as a {}", stage.instance, stage.cell, instance.cell);
        }
        let from = pin_net(instance, &stage.input)?;
        let to = pin_net(instance, &stage.output)?;
        let previous = path_nets.last().unwrap();
        if from != previous {
            bail!("{}/{} is on net {from}, but the path arrives there on net {previous}", stage.instance, stage.input);
        }
        if path_nets.iter().any(|n| n == to) {
            bail!("net {to} comes twice on path {}", report.name);
        }
        hops.push(Hop {
            instance: stage.instance.clone(),
            cell: stage.cell.clone(),
            input: stage.input.clone(),
            output: stage.output.clone(),
            from: net_node(&mut names, from)?,
            to: net_node(&mut names, to)?,
            input_rising: stage.input_rising,
            output_rising: stage.output_rising,
        });
        path_nets.push(to.to_string());
    }
    if hops.is_empty() {
        bail!("path {} holds no cell", report.name);
    }
    let end_net = path_nets.last().unwrap().clone();
    let last = report.points.last().unwrap();
    match report.end {
        Terminal::Port if last.name != end_net => bail!("path {} ends at port {}, but its last net is {end_net}", report.name, last.name),
        Terminal::Register => {
            let instance = last.instance.as_deref().unwrap_or_default();
            if pin_net(design.instance(instance)?, &last.name)? != end_net {
                bail!("path {} ends at {}, which is not on its last net {end_net}", report.name, last.pin);
            }
        }
        _ => {}
    }

    // LOADS AGAINST THE REPORT
    // Each driving line gives the pins on its net and their capacitance, which the deck must hold too.
    let mut driven = Vec::new();
    if report.start == Terminal::Port {
        driven.push((start_net.clone(), first.fanout, first.cap, first.rising, first.pin.clone()));
    }
    for (stage, net) in stages.iter().zip(&path_nets[1..]) {
        driven.push((net.clone(), Some(stage.fanout), Some(stage.load), stage.output_rising, format!("{}/{}", stage.instance, stage.output)));
    }
    for (net, fanout, cap, rising, pin) in driven {
        let (Some(fanout), Some(cap)) = (fanout, cap) else { bail!("the report gives {pin} no fanout or capacitance") };
        let (count, total) = net_load(design, cells, port_loads, &net, Some(rising))?;
        if count != fanout || (total - cap).abs() > CAP_RESOLUTION + 1e-21 {
            bail!(
                "net {net} holds {count} loads of {:.4} fF in the netlist, and the report gives {pin} {fanout} of {:.4} fF",
                total * 1e15,
                cap * 1e15
            );
        }
    }

    // CELLS ON THE PATH NETS
    let on_path = |net: &str| path_nets.iter().any(|n| n == net);
    let path_instances: Vec<&str> = stages.iter().map(|s| s.instance.as_str()).collect();
    let mut placed: Vec<&Instance> = Vec::new();
    for instance in &design.instances {
        let is_stage = path_instances.contains(&instance.name.as_str());
        let view = view(cells, instance)?;
        let loads_a_net = instance.pins.iter().any(|(pin, net)| {
            // the clock is ideal in the report, so nothing but the launching register sits on it
            let ideal_clock = report.start == Terminal::Register && *net == start_net;
            !view.is_output(pin) && on_path(net) && !ideal_clock
        });
        if is_stage || loads_a_net {
            placed.push(instance);
        }
    }

    // HELD INPUTS AND INITIAL STATE
    let mut held: BTreeMap<String, Held> = BTreeMap::new();
    let mut initial = Vec::new();
    let mut rows = Vec::new();
    let mut supplies = BTreeSet::new();
    let mut output_loads = Vec::new();
    for instance in &placed {
        let view = view(cells, instance)?;
        let stage = stages.iter().find(|s| s.instance == instance.name);
        let mut wanted: BTreeMap<String, Held> = BTreeMap::new();
        let mut clock_low = None;
        match (&view.function, stage) {
            (Function::Logic { .. }, Some(stage)) => {
                let arc = sensitising_arc(view, &instance.cell, &stage.input, &stage.output, stage.input_rising, stage.output_rising)
                    .context(format!("{} on path {}", instance.name, report.name))?;
                for (pin, high) in &arc.side {
                    wanted.insert(pin.clone(), Held { high: *high, strong: true, by: format!("{}/{pin}", instance.name) });
                }
            }
            (Function::Logic { inputs, arcs, .. }, None) => {
                let first_on_path = inputs.iter().find(|pin| instance.pins.get(*pin).is_some_and(|n| on_path(n)));
                if let Some(arc) = first_on_path.and_then(|pin| arcs.iter().find(|a| a.input == *pin)) {
                    for (pin, high) in &arc.side {
                        wanted.insert(pin.clone(), Held { high: *high, strong: false, by: format!("{}/{pin}", instance.name) });
                    }
                }
            }
            (Function::Register(pins), Some(stage)) => {
                // Q starts at the old level, D already at the new one. Where D is on the path
                // its level comes from the path's own start, and the switching check shows
                // whether the register launches from it.
                let q_high = stage.output_rising;
                if !instance.pins.get(&pins.data).is_some_and(|n| on_path(n)) {
                    wanted.insert(pins.data.clone(), Held { high: q_high, strong: true, by: format!("{}/{}", instance.name, pins.data) });
                }
                initial.push((format!("x{}.{}", spice_name(&instance.name), pins.store.to_lowercase()), if q_high { VDD } else { 0.0 }));
            }
            (Function::Register(pins), None) => clock_low = Some(pins.clock.clone()),
        }

        let mut nodes = Vec::new();
        for port in &view.ports {
            if bench::supply_level(port).is_some() {
                supplies.insert(port.to_lowercase());
                nodes.push(port.to_lowercase());
                continue;
            }
            let net = instance.pins.get(port).map(String::as_str);
            let node = match net {
                _ if clock_low.as_deref() == Some(port.as_str()) => "vgnd".to_string(),
                Some(net) if on_path(net) => net_node(&mut names, net)?,
                Some(net) if view.is_output(port) => {
                    // a load's own output sees its net's pins as capacitance
                    let node = names.get("out_", &format!("{}_{port}", instance.name))?;
                    let (_, load) = net_load(design, cells, port_loads, net, None)?;
                    if load > 0.0 {
                        output_loads.push((node.clone(), load));
                    }
                    node
                }
                None if view.is_output(port) => names.get("out_", &format!("{}_{port}", instance.name))?,
                Some(net @ (LOW | HIGH)) => net_node(&mut names, net)?,
                Some(net) => {
                    let level = match wanted.get(port) {
                        Some(level) => level.clone(),
                        None => Held { high: false, strong: false, by: format!("{}/{port}", instance.name) },
                    };
                    hold(&mut held, net, level)?;
                    net_node(&mut names, net)?
                }
                None => bail!("input {port} of {} is not connected", instance.name),
            };
            nodes.push(node);
        }
        for (pin, level) in &wanted {
            if level.strong && instance.pins.get(pin).is_some_and(|n| on_path(n)) {
                bail!("{}/{pin} must be held for path {}, but it is on the path", instance.name, report.name);
            }
        }
        rows.push((instance.name.clone(), instance.cell.clone(), nodes));
    }
    // the held levels go on the constants' supplies too
    supplies.insert("vgnd".to_string());
    supplies.insert("vpwr".to_string());

    let mut loads = Vec::new();
    for net in &path_nets {
        if design.outputs.iter().any(|p| p == net) {
            let Some(&load) = port_loads.get(net) else { bail!("output port {net} has no load in the constraints") };
            loads.push((net_node(&mut names, net)?, load));
        }
    }
    loads.extend(output_loads);
    let held = held.into_iter().map(|(net, level)| Ok((net_node(&mut names, &net)?, level.high))).collect::<Result<_>>()?;

    Ok(Plan {
        path: report.name.clone(),
        start: net_node(&mut names, &start_net)?,
        start_rising,
        start_slew,
        hops,
        cells: rows,
        held,
        loads,
        initial,
        supplies,
        sta_delay: report.path_delay(),
    })
}

// DECK

fn number(x: f64) -> String {
    format!("{x:.9e}")
}

/// Run length and print step of a plan's transient.
pub fn span(plan: &Plan, ramp: &[(f64, f64)]) -> (f64, f64) {
    let stop = EDGE_START + ramp.last().map_or(0.0, |p| p.0) + 2.0 * plan.sta_delay.max(0.0) + SETTLE;
    (stop, (stop / 1000.0).min(1e-12))
}

/// The deck text of a plan. `ramp` is the driver waveform at the start slew (rising, as
/// fractions of the swing), and `control` goes before .end (empty for the solver).
pub fn deck(plan: &Plan, views: &BTreeMap<String, CellView>, ramp: &[(f64, f64)], models: &str, options: &str, corner: &str, control: &str) -> Result<String> {
    let (stop, step) = span(plan, ramp);

    let mut includes = String::new();
    let used: BTreeSet<&str> = plan.cells.iter().map(|(_, cell, _)| cell.as_str()).collect();
    for cell in &used {
        let view = &views[*cell];
        writeln!(includes, ".include \"{}\"", view.netlist.display()).unwrap();
    }

    let mut supplies = String::new();
    for port in &plan.supplies {
        let Some(level) = bench::supply_level(port) else { bail!("{port} is not a supply") };
        writeln!(supplies, "v{port} {port} 0 {level}").unwrap();
    }

    let drive = Drive::Edge { rising: plan.start_rising, start: EDGE_START, shape: ramp.to_vec() };
    let start = format!("vstart {} 0 {}", plan.start, bench::pwl_text(&drive.pwl(stop)));

    let mut held = String::new();
    for (node, high) in &plan.held {
        writeln!(held, "vhold_{node} {node} 0 {}", if *high { VDD } else { 0.0 }).unwrap();
    }

    let mut cells = String::new();
    for (instance, cell, nodes) in &plan.cells {
        writeln!(cells, "x{} {} {cell}", spice_name(instance), nodes.join(" ")).unwrap();
    }

    let mut loads = String::new();
    for (node, load) in &plan.loads {
        writeln!(loads, "cload_{node} {node} 0 {}", number(*load)).unwrap();
    }

    let mut initial = String::new();
    for (node, volts) in &plan.initial {
        writeln!(initial, ".ic v({node})={}", number(*volts)).unwrap();
    }

    let text = TEMPLATE
        .replace("{path}", &plan.path)
        .replace("{corner}", corner)
        .replace("{models}", models)
        .replace("{includes}", includes.trim_end())
        .replace("{options}", options)
        .replace("{supplies}", supplies.trim_end())
        .replace("{start}", &start)
        .replace("{held}", held.trim_end())
        .replace("{cells}", cells.trim_end())
        .replace("{loads}", loads.trim_end())
        .replace("{initial}", initial.trim_end())
        .replace("{step}", &number(step))
        .replace("{stop}", &number(stop))
        .replace("{tmax}", &number(TMAX))
        .replace("{control}", control.trim_end());
    if let Some(at) = text.find('{') {
        let rest = &text[at..];
        bail!("path deck template holds {}, which nuvtro does not fill", &rest[..rest.find('}').map_or(rest.len(), |e| e + 1)]);
    }
    Ok(text)
}

/// ngspice's part of the deck: the transient and a wrdata file of every probe.
pub fn control(plan: &Plan, ramp: &[(f64, f64)], file: &str) -> String {
    let (stop, step) = span(plan, ramp);
    let vectors: Vec<String> = plan.probes().iter().map(|n| format!("v({n})")).collect();
    format!(".control\ntran {} {} 0 {}\nwrdata {file} {}\n.endc", number(step), number(stop), number(TMAX), vectors.join(" "))
}

// MEASUREMENT

/// Delay and slew of every hop, and the path delay from the start's threshold crossing to
/// the end's, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub hops: Vec<EdgeResult>,
    pub path: f64,
}

fn edge(rising: bool) -> Edge {
    if rising { Edge::Rise } else { Edge::Fall }
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

/// Every probe must cross mid-swing once, in the reported direction, and never the other way.
/// A net that does not switch, or switches back, shows that the held inputs do not sensitise
/// the path as OpenSTA timed it.
fn check_switching(time: &[f64], wave: &[f64], node: &str, rising: bool) -> Result<()> {
    let middle = VDD / 2.0;
    let along = measure::crossings(time, wave, middle, edge(rising))?.len();
    let against = measure::crossings(time, wave, middle, edge(!rising))?.len();
    if along != 1 || against != 0 {
        bail!(
            "net {node} crosses mid-swing {along} times {} and {against} times {}, where the path needs one {} edge",
            edge_name(rising),
            edge_name(!rising),
            edge_name(rising)
        );
    }
    Ok(())
}

/// Figures of a plan from the waveform of each probe, in the order of `Plan::probes`.
pub fn measure(plan: &Plan, time: &[f64], waves: &[&[f64]], thresholds: &Thresholds) -> Result<Figures> {
    let probes = plan.probes();
    if waves.len() != probes.len() {
        bail!("{} waveforms for {} probes of path {}", waves.len(), probes.len(), plan.path);
    }
    check_switching(time, waves[0], &probes[0], plan.start_rising)?;
    let mut hops = Vec::new();
    for (k, hop) in plan.hops.iter().enumerate() {
        check_switching(time, waves[k + 1], &hop.to, hop.output_rising)?;
        let result = bench::measure_edge(time, waves[k], waves[k + 1], hop.input_rising, hop.output_rising, thresholds)
            .context(format!("{} {}->{}", hop.instance, hop.input, hop.output))?;
        hops.push(result);
    }

    let (start_level, end_level) = (
        if plan.start_rising { thresholds.input_rise } else { thresholds.input_fall } * VDD,
        if plan.end_rising() { thresholds.output_rise } else { thresholds.output_fall } * VDD,
    );
    let start = measure::crossing(time, waves[0], start_level, edge(plan.start_rising), 0.0).context("path start")?;
    let end = measure::crossing(time, waves[probes.len() - 1], end_level, edge(plan.end_rising()), 0.0).context("path end")?;
    Ok(Figures { hops, path: end - start })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::{find_arcs, input_vectors};
    use crate::counter::{mapped, report};

    const REPORT: &str = include_str!("../../tests/cases/counter/report_tt.txt");
    const NETLIST: &str = include_str!("../../tests/cases/counter/mapped_tt.v");

    fn logic(inputs: &[&str], output: &str, function: impl Fn(&BTreeMap<String, bool>) -> bool) -> Function {
        let inputs: Vec<String> = inputs.iter().map(|p| p.to_string()).collect();
        let outputs = vec![output.to_string()];
        let table: Vec<_> = input_vectors(&inputs)
            .into_iter()
            .map(|v| {
                let y = function(&v);
                (v, BTreeMap::from([(output.to_string(), y)]))
            })
            .collect();
        let arcs = find_arcs(&inputs, &outputs, &table).unwrap();
        Function::Logic { inputs, outputs, arcs }
    }

    /// Pin capacitances of the tt library, in fF, rise and fall.
    fn view(ports: &[&str], function: Function, capacitance: &[(&str, f64, f64)]) -> CellView {
        CellView {
            ports: ports.iter().map(|p| p.to_string()).collect(),
            netlist: PathBuf::from("/cells.spice"),
            function,
            capacitance: capacitance.iter().map(|(pin, rise, fall)| (pin.to_string(), (rise * 1e-15, fall * 1e-15))).collect(),
        }
    }

    /// The counter's cells, with truth tables given as functions in this test.
    fn views() -> BTreeMap<String, CellView> {
        let cell = |name: &str| format!("sky130_fd_sc_hd__{name}");
        BTreeMap::from([
            (
                cell("nand2_1"),
                view(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], logic(&["A", "B"], "Y", |v| !(v["A"] && v["B"])), &[("A", 2.0567, 2.0567), ("B", 2.0295, 1.9989)]),
            ),
            (cell("lpflow_clkinvkapwr_1"), view(&["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"], logic(&["A"], "Y", |v| !v["A"]), &[("A", 2.4526, 2.4523)])),
            (
                cell("lpflow_inputiso0n_1"),
                view(&["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"], logic(&["A", "SLEEP_B"], "X", |v| v["A"] && v["SLEEP_B"]), &[("A", 1.0900, 1.0902), ("SLEEP_B", 1.0716, 1.0515)]),
            ),
            (
                cell("lpflow_inputiso1p_1"),
                view(&["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], logic(&["A", "SLEEP"], "X", |v| v["A"] || v["SLEEP"]), &[("A", 1.0903, 1.0907), ("SLEEP", 1.0768, 1.0833)]),
            ),
            (
                cell("lpflow_isobufsrc_2"),
                view(&["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"], logic(&["A", "SLEEP"], "X", |v| v["A"] && !v["SLEEP"]), &[("A", 1.0902, 1.0905), ("SLEEP", 4.0489, 4.0814)]),
            ),
            (
                cell("dfxtp_1"),
                view(
                    &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
                    Function::Register(Pins { clock: "CLK".into(), data: "D".into(), output: "Q".into(), store: "a_634_159#".into() }),
                    &[("CLK", 1.3301, 1.3309), ("D", 1.0901, 1.0902)],
                ),
            ),
        ])
    }

    fn cells() -> Vec<String> {
        views().keys().cloned().collect()
    }

    fn loads(design: &Design) -> BTreeMap<String, f64> {
        design.outputs.iter().map(|p| (p.clone(), 5e-15)).collect()
    }

    fn path(text: &str, name: &str) -> PathReport {
        report::parse(text, &cells()).unwrap().into_iter().find(|p| p.name == name).unwrap()
    }

    #[test]
    fn nand_side_input_is_held_high_for_both_arcs() {
        // hand table of nand2_1: Y falls only when both inputs are high
        let views = views();
        let nand = &views["sky130_fd_sc_hd__nand2_1"];
        let a = sensitising_arc(nand, "nand2_1", "A", "Y", true, false).unwrap();
        assert_eq!(a.side, vec![("B".to_string(), true)]);
        assert!(!a.positive);
        let b = sensitising_arc(nand, "nand2_1", "B", "Y", false, true).unwrap();
        assert_eq!(b.side, vec![("A".to_string(), true)]);

        // the isolation cells are transparent with SLEEP low and SLEEP_B high
        let iso = sensitising_arc(&views["sky130_fd_sc_hd__lpflow_isobufsrc_2"], "isobufsrc_2", "A", "X", true, true).unwrap();
        assert_eq!(iso.side, vec![("SLEEP".to_string(), false)]);
        let iso = sensitising_arc(&views["sky130_fd_sc_hd__lpflow_inputiso0n_1"], "inputiso0n_1", "SLEEP_B", "X", false, false).unwrap();
        assert_eq!(iso.side, vec![("A".to_string(), true)]);

        let message = sensitising_arc(nand, "nand2_1", "A", "Y", true, true).unwrap_err().to_string();
        assert!(message.contains("negative_unate"), "{message}");
        assert!(sensitising_arc(nand, "nand2_1", "C", "Y", true, false).is_err());
    }

    #[test]
    fn worst_path_holds_its_side_inputs_at_sensitising_levels() {
        let design = mapped::read(NETLIST).unwrap();
        let report = path(REPORT, "worst");
        let plan = plan(&design, &report, &views(), &loads(&design)).unwrap();

        assert_eq!((plan.start.as_str(), plan.start_rising), ("n_sleep_b", false));
        assert_eq!(plan.hops.len(), 10);
        assert_eq!((plan.end(), plan.end_rising()), ("n_tc", false));
        for (node, high) in [("n_en", true), ("n_count_0_", true), ("n_count_1_", true), ("n_count_2_", true), ("n_count_3_", true), ("n_sleep", false)] {
            assert_eq!(plan.held.get(node), Some(&high), "{node}");
        }
        // loads on the path nets hold their other input where their own arc is sensitised
        for node in ["n__26_", "n__29_", "n__27_", "n__14_", "n__28_", "n__10_", "n__6_"] {
            assert_eq!(plan.held.get(node), Some(&true), "{node}");
        }
        assert_eq!(plan.held.len(), 13);
        let placed: BTreeSet<&str> = plan.cells.iter().map(|(name, _, _)| name.as_str()).collect();
        for load in ["_34_", "_57_", "_63_", "_52_", "_60_", "_47_", "_55_", "_50_"] {
            assert!(placed.contains(load), "{load}");
        }
        assert_eq!(placed.len(), 18);
        // tc carries its port load, and each load's own output the pins on its net (hand sums)
        assert_eq!(plan.loads[0], ("n_tc".to_string(), 5e-15));
        assert_eq!(plan.loads.len(), 9);
        let out = |node: &str| plan.loads.iter().find(|(n, _)| n == node).unwrap().1;
        assert!((out("out__50__y") - (2.4526 + 2.4523) / 2.0 * 1e-15).abs() < 1e-21);
        assert!((out("out__34__y") - (2.0295 + 1.9989) / 2.0 * 1e-15).abs() < 1e-21);
        assert!(plan.initial.is_empty());
        assert!((plan.sta_delay - 0.7704e-9).abs() < 1e-15);
    }

    #[test]
    fn register_path_starts_from_the_stored_level() {
        let design = mapped::read(NETLIST).unwrap();
        let report = path(REPORT, "register_to_register");
        let plan = plan(&design, &report, &views(), &loads(&design)).unwrap();

        // Q of _68_ falls, so D is held low and the store starts low under a high Q
        assert_eq!((plan.start.as_str(), plan.start_rising), ("n_clk", true));
        assert_eq!(plan.hops[0].instance, "_68_");
        assert_eq!(plan.held.get("n__22_"), Some(&false));
        assert_eq!(plan.initial, vec![("x_68_.a_634_159#".to_string(), 0.0)]);
        // count[0] is an output port on the path, and the capturing register's clock is held low
        assert_eq!(plan.loads[0], ("n_count_0_".to_string(), 5e-15));
        // count[3] drives an inverter, nand2_1 A and its port
        let q = plan.loads.iter().find(|(n, _)| n == "out__70__q").unwrap().1;
        assert!((q - ((2.4526 + 2.4523) / 2.0 + 2.0567 + 5.0) * 1e-15).abs() < 1e-21, "{q:e}");
        let capture = plan.cells.iter().find(|(name, _, _)| name == "_70_").unwrap();
        assert_eq!(capture.2[0], "vgnd");
        // the other registers only sit on the ideal clock
        assert!(!plan.cells.iter().any(|(name, _, _)| name == "_67_" || name == "_69_"));
    }

    #[test]
    fn register_on_its_own_path_takes_d_from_the_path() {
        // _67_'s D is the end of the path, so it is not held
        let design = mapped::read(NETLIST).unwrap();
        let report = path(include_str!("../../tests/cases/counter/self_loop_tt.txt"), "self_loop");
        let plan = plan(&design, &report, &views(), &loads(&design)).unwrap();
        assert_eq!(plan.end(), "n__23_");
        assert!(!plan.held.contains_key("n__23_"));
        assert_eq!(plan.initial, vec![("x_67_.a_634_159#".to_string(), 1.8)]);
    }

    #[test]
    fn loads_must_agree_with_the_report() {
        // _63_ loads _39_'s output, which the report gives three loads of 6.5 fF
        let design = mapped::read(&NETLIST.replace("sky130_fd_sc_hd__nand2_1 _63_ (\n    .A(_29_),\n    .B(_30_),\n    .Y(_17_)\n  );\n", "")).unwrap();
        assert!(design.instance("_63_").is_err());
        let message = plan(&design, &path(REPORT, "worst"), &views(), &loads(&design)).unwrap_err().to_string();
        assert!(message.contains("net _30_ holds 2 loads") && message.contains("_39_/Y 3 of 6.5000 fF"), "{message}");

        // OpenSTA sums the rise or fall capacitance of the net's edge. en_iso falls onto 4.4512 fF,
        // printed as 0.0045 pF, just inside the rounding of 0.05 fF, and _39_'s output rises onto
        // 6.5116 fF, which an inverter input 0.06 fF larger puts just past it.
        let mut views = views();
        views.get_mut("sky130_fd_sc_hd__lpflow_clkinvkapwr_1").unwrap().capacitance.insert("A".into(), (2.4526e-15 + 0.06e-15, 2.4523e-15));
        let design = mapped::read(NETLIST).unwrap();
        assert!(plan(&design, &path(REPORT, "worst"), &views, &loads(&design)).is_err());
    }

    #[test]
    fn a_side_input_on_the_path_or_an_edge_against_the_arc_fails() {
        // the report is given the extra load that the edited netlist puts on en_iso
        let design = mapped::read(&NETLIST.replace(".A(count[0]),\n    .B(en_iso),", ".A(en_iso),\n    .B(en_iso),")).unwrap();
        let report = path(&REPORT.replace("     2    0.0045    0.0324    0.1511    0.6511 v iso_en/X", "     3    0.0065    0.0324    0.1511    0.6511 v iso_en/X"), "worst");
        let message = plan(&design, &report, &views(), &loads(&design)).unwrap_err().to_string();
        assert!(message.contains("_39_/A"), "{message}");

        // _40_ is an inverter, so its output cannot rise with its input
        let turned = REPORT.replacen("0.7349 ^ _40_/A", "0.7349 v _40_/A", 1);
        let design = mapped::read(NETLIST).unwrap();
        let message = plan(&design, &path(&turned, "worst"), &views(), &loads(&design)).unwrap_err().to_string();
        assert!(message.contains("negative_unate"), "{message}");

        // a load on tc is needed
        let message = plan(&design, &path(REPORT, "worst"), &views(), &BTreeMap::new()).unwrap_err().to_string();
        assert!(message.contains("tc"), "{message}");
    }

    #[test]
    fn deck_holds_every_part_once() {
        let design = mapped::read(NETLIST).unwrap();
        let views = views();
        let plan = plan(&design, &path(REPORT, "register_to_register"), &views, &loads(&design)).unwrap();
        let ramp = [(0.0, 0.0), (100e-12, 1.0)];
        let text = deck(&plan, &views, &ramp, "/kit/sky130.lib.spice", ".option x=1", "tt", "").unwrap();
        assert!(text.starts_with("* nuvtro counter path register_to_register at tt\n"), "{text}");
        assert_eq!(text.matches(".include \"/cells.spice\"").count(), 3, "one include a cell kind");
        assert!(text.contains("vstart n_clk 0 pwl("), "{text}");
        assert!(text.contains("vhold_n__22_ n__22_ 0 0\n"), "{text}");
        assert!(text.contains(".ic v(x_68_.a_634_159#)=0.000000000e0"), "{text}");
        assert!(text.contains("cload_n_count_0_ n_count_0_ 0 5.000000000e-15"), "{text}");
        assert!(text.contains("x_68_ n_clk n__22_ vgnd vnb vpb vpwr n_count_0_ sky130_fd_sc_hd__dfxtp_1"), "{text}");
        assert!(!text.contains('{'), "{text}");

        let control = control(&plan, &ramp, "path.txt");
        assert!(control.contains("wrdata path.txt v(n_clk) v(n_count_0_)"), "{control}");
    }

    fn ramp_wave(time: &[f64], start: f64, rising: bool) -> Vec<f64> {
        time.iter()
            .map(|&t| {
                let x = ((t - start) / 100e-12).clamp(0.0, 1.0);
                VDD * if rising { x } else { 1.0 - x }
            })
            .collect()
    }

    #[test]
    fn measured_path_runs_from_start_to_end_crossing() {
        let design = mapped::read(NETLIST).unwrap();
        let mut plan = plan(&design, &path(REPORT, "worst"), &views(), &loads(&design)).unwrap();
        plan.hops.truncate(2);
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let thresholds = bench::plain_thresholds();
        // start falls at 100 ps, iso_en's output falls at 250 ps, _39_'s output rises at 330 ps
        let waves = [ramp_wave(&time, 100e-12, false), ramp_wave(&time, 250e-12, false), ramp_wave(&time, 330e-12, true)];
        let refs: Vec<&[f64]> = waves.iter().map(Vec::as_slice).collect();
        let figures = measure(&plan, &time, &refs, &thresholds).unwrap();
        assert!((figures.path - 230e-12).abs() < 1e-15, "{figures:?}");
        assert!((figures.hops[0].delay - 150e-12).abs() < 1e-15);
        assert!((figures.hops[1].delay - 80e-12).abs() < 1e-15);
        assert!((figures.hops[1].transition - 60e-12).abs() < 1e-15);

        // a net that stays put, or glitches back, is a path that was not sensitised
        let flat = vec![0.0; time.len()];
        let refs: Vec<&[f64]> = vec![&waves[0], &waves[1], &flat];
        let message = measure(&plan, &time, &refs, &thresholds).unwrap_err().to_string();
        assert!(message.contains("0 times"), "{message}");
        let mut glitch = waves[2].clone();
        for (k, v) in glitch.iter_mut().enumerate() {
            if (600..700).contains(&k) {
                *v = 0.0;
            }
        }
        let refs: Vec<&[f64]> = vec![&waves[0], &waves[1], &glitch];
        assert!(measure(&plan, &time, &refs, &thresholds).is_err());
        assert!(measure(&plan, &time, &refs[..2], &thresholds).is_err());
    }
}
