pub mod gate;
pub mod mapped;
pub mod path;
pub mod report;
pub mod synth;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::bail;
use crate::chain;
use crate::bench::{self, Thresholds};
use crate::characterise::{self, Driver};
use crate::device;
use crate::error::{Context, Result};
use crate::flow::{self, HeaderDriver};
use crate::kit::Kit;
use crate::liberty::{self, Group, Header};
use crate::netlist::write_atomic;
use crate::ngspice;
use crate::physics;
use crate::register;
use crate::solver;
use crate::spice;

use gate::{PathResult, StageRow};
use mapped::Design;
use path::{CellView, Function, Plan};
use report::PathReport;

// CONSTRAINTS

/// Output port loads of `set_load VALUE [get_ports {NAMES}]` lines, in farads. A name may end
/// in `[*]` for every bit of a bus.
pub fn port_loads(sdc: &str, outputs: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut loads = BTreeMap::new();
    for (index, line) in sdc.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"set_load") {
            continue;
        }
        let place = format!("constraints line {}", index + 1);
        let (Some(value), Some((_, rest))) = (words.get(1), line.split_once("[get_ports")) else {
            bail!("{place}: '{}' is not set_load VALUE [get_ports ...]", line.trim())
        };
        let value: f64 = match value.parse() {
            Ok(v) if f64::is_finite(v) && v >= 0.0 => v,
            _ => bail!("{place}: load '{value}' is not a capacitance"),
        };
        let Some(list) = rest.trim().strip_suffix(']') else { bail!("{place}: get_ports is not closed") };
        let list = list.trim().trim_start_matches('{').trim_end_matches('}');
        for pattern in list.split_whitespace() {
            let matched: Vec<&String> = match pattern.strip_suffix("[*]") {
                Some(bus) => outputs.iter().filter(|p| p.strip_prefix(bus).is_some_and(|b| b.starts_with('['))).collect(),
                None => outputs.iter().filter(|p| *p == pattern).collect(),
            };
            if matched.is_empty() {
                bail!("{place}: {pattern} names no output port");
            }
            for port in matched {
                if loads.insert(port.clone(), value * 1e-12).is_some() {
                    bail!("{place}: port {port} is loaded twice");
                }
            }
        }
    }
    Ok(loads)
}

// CELLS

/// Netlist, port order and logic of every cell of the design at one corner. A cell with an
/// ff group in the library is a register, every other one takes its arcs from the kit's
/// Verilog model, as the characterisation does.
pub fn cell_views(kit: &Kit, design: &Design, library: &Group, netlists: &Path) -> Result<BTreeMap<String, CellView>> {
    let mut views = BTreeMap::new();
    for cell in design.cell_counts().keys() {
        let netlist = netlists.join(format!("{cell}.spice"));
        let text = std::fs::read_to_string(&netlist).context(format!("netlist of {cell}, {}", netlist.display()))?;
        let ports = bench::subckt_ports(&text, cell).context(netlist.display())?;
        let Some(group) = library.groups_of("cell").find(|g| g.name() == Some(cell.as_str())) else {
            bail!("{cell} is not in the library")
        };
        let function = match register::flip_flop(group)? {
            Some(ff) => Function::Register(register::pins(group, ff, &text, cell)?),
            None => {
                let model = flow::kit_model(kit, cell)?;
                let table = flow::verilog_table(&model)?;
                let arcs = characterise::find_arcs(model.inputs(), model.outputs(), &table).context(cell.clone())?;
                Function::Logic { inputs: model.inputs().to_vec(), outputs: model.outputs().to_vec(), arcs }
            }
        };
        let mut capacitance = BTreeMap::new();
        for pin in group.groups_of("pin") {
            if pin.attr_text("direction").as_deref() != Some("input") {
                continue;
            }
            let Some(name) = pin.name() else { bail!("{cell} has a pin without a name") };
            let value = |key: &str| match pin.attr(key).and_then(|v| v.as_f64()) {
                Some(c) if c.is_finite() && c >= 0.0 => Ok(c * 1e-12),
                _ => bail!("{cell} pin {name} has no usable {key}"),
            };
            capacitance.insert(name.to_string(), (value("rise_capacitance")?, value("fall_capacitance")?));
        }
        let netlist = netlist.canonicalize().context(netlist.display())?;
        views.insert(cell.clone(), CellView { ports, netlist, function, capacitance });
    }
    Ok(views)
}

// ONE PATH

/// What every path of one corner shares.
pub struct Corner<'a> {
    pub kit: &'a Kit,
    pub name: String,
    pub design: &'a Design,
    pub views: BTreeMap<String, CellView>,
    pub header: Header,
    pub port_loads: BTreeMap<String, f64>,
    pub cache: PathBuf,
}

impl Corner<'_> {
    fn thresholds(&self) -> Thresholds {
        flow::thresholds(&self.header)
    }

    fn ramp(&self, plan: &Plan) -> Result<Vec<(f64, f64)>> {
        HeaderDriver(&self.header).shape(plan.start_slew, true)
    }

    /// The deck of a reported path, for ngspice when `control` holds its commands.
    pub fn deck(&self, plan: &Plan, control: &str) -> Result<String> {
        let models = self.kit.models_lib()?.display().to_string();
        path::deck(plan, &self.views, &self.ramp(plan)?, &models, device::SIM_OPTIONS, &self.name, control)
    }

    pub fn ngspice(&self, plan: &Plan, folder: &Path) -> Result<path::Figures> {
        std::fs::create_dir_all(folder).context(folder.display())?;
        let control = path::control(plan, &self.ramp(plan)?, "path.txt");
        let deck = folder.join("path.sp");
        write_atomic(&deck, &self.deck(plan, &control)?)?;
        let log = ngspice::run(&deck, folder, self.kit)?;
        write_atomic(&folder.join("ngspice.log"), &log)?;
        let columns = ngspice::read_wrdata(&folder.join("path.txt"))?;
        let waves: Vec<&[f64]> = columns[1..].iter().map(Vec::as_slice).collect();
        path::measure(plan, &columns[0], &waves, &self.thresholds()).context(format!("ngspice run of {}", deck.display()))
    }

    pub fn solver(&self, plan: &Plan, folder: &Path) -> Result<path::Figures> {
        let text = self.deck(plan, "")?;
        write_atomic(&folder.join("solver.sp"), &text)?;
        let circuit = spice::parse_deck(&text, folder)?;
        let models = device::models(&circuit.geometries(), self.kit, &self.cache)?;
        let wave = solver::transient(&circuit, &models)?;
        let probes = plan.probes();
        let waves = probes.iter().map(|n| wave.node(n)).collect::<Result<Vec<_>>>()?;
        path::measure(plan, &wave.time, &waves, &self.thresholds()).context(format!("solver run of {}", folder.join("solver.sp").display()))
    }

    /// Times one reported path in ngspice and in the solver.
    pub fn time(&self, report: &PathReport, out: &Path) -> Result<PathResult> {
        let place = format!("path {} at {}", report.name, self.name);
        let plan = path::plan(self.design, report, &self.views, &self.port_loads).context(&place)?;
        let folder = out.join(&report.name);
        eprintln!("nuvtro: counter {place}, {} stages, in ngspice and in the solver", plan.hops.len());
        let reference = self.ngspice(&plan, &folder).context(&place)?;
        let second = self.solver(&plan, &folder).context(&place)?;

        let stages = report.stages()?;
        for (what, figures) in [("ngspice", &reference), ("the solver", &second)] {
            if figures.hops.len() != stages.len() {
                bail!("{place}: {what} measured {} stages of the report's {}", figures.hops.len(), stages.len());
            }
        }
        let rows = stages
            .iter()
            .zip(&reference.hops)
            .zip(&second.hops)
            .map(|((s, n), v)| StageRow {
                instance: s.instance.clone(),
                cell: s.cell.clone(),
                input: s.input.clone(),
                output: s.output.clone(),
                output_rising: s.output_rising,
                sta_delay: s.delay,
                ngspice_delay: n.delay,
                solver_delay: v.delay,
                sta_slew: s.slew,
                ngspice_slew: n.transition,
                solver_slew: v.transition,
            })
            .collect();
        Ok(PathResult {
            corner: self.name.clone(),
            path: report.name.clone(),
            startpoint: report.startpoint.clone(),
            endpoint: report.endpoint.clone(),
            sta: report.path_delay(),
            ngspice: reference.path,
            solver: second.path,
            stages: rows,
        })
    }
}

// RUN

/// Times the mapped counter at each corner: OpenSTA's paths on the corner's library, each
/// written as a path deck on the corner's netlists and run in ngspice and in the solver.
/// Reports go to OUT/CORNER/, and the judgement to OUT/summary.md.
#[allow(clippy::too_many_arguments)]
pub fn run(
    kit: &Kit,
    netlist: &Path,
    sdc: &Path,
    script: &Path,
    lib_dir: &Path,
    library: &str,
    corners: &[String],
    netlists: &Path,
    cache: &Path,
    out: &Path,
) -> Result<Vec<PathResult>> {
    let text = std::fs::read_to_string(netlist).context(netlist.display())?;
    let design = mapped::read(&text).context(netlist.display())?;
    let sdc_text = std::fs::read_to_string(sdc).context(sdc.display())?;
    let loads = port_loads(&sdc_text, &design.outputs).context(sdc.display())?;

    let mut jobs = Vec::new();
    let mut setups = Vec::new();
    for corner in corners {
        let lib = physics::library_path(lib_dir, library, corner);
        let group = liberty::read_liberty(&lib)?;
        let cells: Vec<String> = group.groups_of("cell").filter_map(|g| g.name().map(str::to_string)).collect();
        let folder = out.join(corner);
        std::fs::create_dir_all(&folder).context(folder.display())?;
        let report_text = chain::run_sta(script, &[("COUNTER_LIBERTY", &lib), ("COUNTER_NETLIST", netlist), ("COUNTER_SDC", sdc)])
            .context(format!("OpenSTA with {}", lib.display()))?;
        write_atomic(&folder.join("report.txt"), &report_text)?;
        let reports = report::parse(&report_text, &cells).context(folder.join("report.txt").display())?;
        let views = cell_views(kit, &design, &group, &netlists.join(corner)).context(format!("cells at {corner}"))?;
        let header = Header::from_library(&group).context(lib.display())?;
        setups.push(Corner {
            kit,
            name: corner.clone(),
            design: &design,
            views,
            header,
            port_loads: loads.clone(),
            cache: cache.to_path_buf(),
        });
        jobs.push((folder, reports));
    }

    let work: Vec<(usize, &PathReport, &PathBuf)> =
        jobs.iter().enumerate().flat_map(|(k, (folder, reports))| reports.iter().map(move |r| (k, r, folder))).collect();
    let results: Vec<PathResult> = work.par_iter().map(|(k, report, folder)| setups[*k].time(report, folder)).collect::<Result<_>>()?;

    write_atomic(&out.join("summary.md"), &gate::summary(&results))?;
    write_atomic(&out.join("stages.csv"), &gate::stages_csv(&results))?;
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outputs() -> Vec<String> {
        ["count[3]", "count[2]", "count[1]", "count[0]", "tc"].iter().map(|p| p.to_string()).collect()
    }

    #[test]
    fn set_load_reaches_every_named_port() {
        let loads = port_loads("set_load 0.005 [get_ports {count[*] tc}]\n", &outputs()).unwrap();
        assert_eq!(loads.len(), 5);
        assert!((loads["count[2]"] - 5e-15).abs() < 1e-27);
        let loads = port_loads("# load\nset_load 0.002 [get_ports tc]\nset_load 0.001 [get_ports {count[0]}]\n", &outputs()).unwrap();
        assert_eq!(loads.len(), 2);
        assert!((loads["tc"] - 2e-15).abs() < 1e-27 && (loads["count[0]"] - 1e-15).abs() < 1e-27);
    }

    #[test]
    fn garbled_set_load_fails_naming_its_line() {
        for (sdc, says) in [
            ("set_load 0.0x5 [get_ports tc]", "line 1"),
            ("set_load -1 [get_ports tc]", "not a capacitance"),
            ("set_load 0.005 tc", "get_ports"),
            ("set_load 0.005 [get_ports {tc}", "not closed"),
            ("set_load 0.005 [get_ports {nothere}]", "nothere names no output port"),
            ("set_load 0.005 [get_ports {tc}]\nset_load 0.004 [get_ports tc]", "line 2: port tc is loaded twice"),
        ] {
            let message = port_loads(sdc, &outputs()).unwrap_err().to_string();
            assert!(message.contains(says), "{sdc}: {message}");
        }
    }
}
