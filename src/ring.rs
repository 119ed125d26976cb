use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::bail;
use crate::bench::{self, VDD};
use crate::error::{Context, Result};

const TEMPLATE: &str = include_str!("../spice/ring.sp");

pub const ENABLE_CELL: &str = "sky130_fd_sc_hd__nand2_1";
const ENABLE_PIN: &str = "A";
const LOOP_PIN: &str = "B";
const ENABLE_OUTPUT: &str = "Y";

/// EN ramps from 0 to VDD in this time from the ring's enable time.
pub const ENABLE_RISE: f64 = 20e-12;

/// A cell that rings, with its side pin held at the level that passes A through.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StageCell {
    pub name: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub side: Option<(&'static str, bool)>,
    pub inverting: bool,
    pub cl: f64, // F, the capacitor of the FO1+CL ring
}

// CL of the FO1+CL rings is twice the capacitance of pin A, rounded to 0.5 fF. The
// capacitance is that of the fragments build/lib/tt/CELL.lib that `make` wrote at commit
// 469568f, which go into the tt library nuvtro_tt_025C_1v80.
//
// | cell                 | A capacitance (fF) | CL (fF) |
// |----------------------|--------------------|---------|
// | lpflow_clkinvkapwr_1 | 2.4526             | 5.0     |
// | lpflow_clkinvkapwr_4 | 8.9905             | 18.0    |
// | lpflow_clkbufkapwr_8 | 3.4172             | 7.0     |
// | lpflow_isobufsrc_2   | 1.0904             | 2.0     |
// | lpflow_inputiso1p_1  | 1.0904             | 2.0     |
// | lpflow_inputiso0n_1  | 1.0901             | 2.0     |
pub const STAGE_CELLS: [StageCell; 6] = [
    StageCell { name: "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", input: "A", output: "Y", side: None, inverting: true, cl: 5.0e-15 },
    StageCell { name: "sky130_fd_sc_hd__lpflow_clkinvkapwr_4", input: "A", output: "Y", side: None, inverting: true, cl: 18.0e-15 },
    StageCell { name: "sky130_fd_sc_hd__lpflow_clkbufkapwr_8", input: "A", output: "X", side: None, inverting: false, cl: 7.0e-15 },
    StageCell { name: "sky130_fd_sc_hd__lpflow_isobufsrc_2", input: "A", output: "X", side: Some(("SLEEP", false)), inverting: false, cl: 2.0e-15 },
    StageCell { name: "sky130_fd_sc_hd__lpflow_inputiso1p_1", input: "A", output: "X", side: Some(("SLEEP", false)), inverting: false, cl: 2.0e-15 },
    StageCell { name: "sky130_fd_sc_hd__lpflow_inputiso0n_1", input: "A", output: "X", side: Some(("SLEEP_B", true)), inverting: false, cl: 2.0e-15 },
];

pub fn stage_cell(name: &str) -> Result<&'static StageCell> {
    match STAGE_CELLS.iter().find(|c| c.name == name) {
        Some(cell) => Ok(cell),
        None => bail!("{name} is not a ring cell"),
    }
}

/// What each stage drives besides the next stage.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Load {
    Fo1,
    Fo3,         // two copies of the cell with open outputs
    Fo1Cl(f64),  // an ideal capacitor, F
}

impl Load {
    pub fn name(&self) -> &'static str {
        match self {
            Load::Fo1 => "FO1",
            Load::Fo3 => "FO3",
            Load::Fo1Cl(_) => "FO1+CL",
        }
    }

    /// The three loads of a cell, CL from its table.
    pub fn all(cell: &StageCell) -> [Load; 3] {
        [Load::Fo1, Load::Fo3, Load::Fo1Cl(cell.cl)]
    }

    fn title(&self) -> String {
        match self {
            Load::Fo1Cl(farads) => format!("FO1+CL, CL = {:.3} fF", farads * 1e15),
            _ => self.name().to_string(),
        }
    }
}

// NODES

/// Output of stage k; s0 is the enable gate's output and s(2n) feeds its B pin.
pub fn stage_node(k: usize) -> String {
    format!("s{k}")
}

/// The 0 V source through which stage k (1 to 2n) takes its supply from the ring source.
pub fn meter(k: usize) -> String {
    format!("vm{k}")
}

pub const RING_SOURCE: &str = "vring";
pub const PERIPHERAL_SOURCE: &str = "vperi";
pub const ENABLE_SOURCE: &str = "ven";

// DECK

/// One ring of 2n stages of `cell` plus the enable gate, at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Ring {
    pub cell: String,
    pub corner: String,
    pub n: usize,
    pub load: Load,
    pub stop: f64,   // s
    pub tmax: f64,   // s
    pub enable: f64, // s, EN starts to rise here
}

fn spice_number(x: f64) -> String {
    format!("{x:.9e}")
}

/// An instance line with its ports in the subcircuit's order. Supply ports go to `supply`,
/// ground ports to 0 and logic pins to the node `logic` gives them.
fn instance(name: &str, cell: &str, ports: &[String], supply: &str, logic: &[(&str, String)]) -> Result<String> {
    let mut nodes = Vec::with_capacity(ports.len());
    for port in ports {
        let node = match bench::supply_level(port) {
            Some(level) if level > 0.0 => supply.to_string(),
            Some(_) => "0".to_string(),
            None => match logic.iter().find(|(pin, _)| pin == port) {
                Some((_, node)) => node.clone(),
                None => bail!("{cell}: port {port} has no connection in the ring"),
            },
        };
        nodes.push(node);
    }
    for (pin, _) in logic {
        if !ports.iter().any(|p| p == pin) {
            bail!("{cell} has no pin {pin}");
        }
    }
    Ok(format!("{name} {} {cell}", nodes.join(" ")))
}

impl Ring {
    pub fn stages(&self) -> usize {
        2 * self.n
    }

    /// Print step of the .tran line.
    pub fn step(&self) -> f64 {
        (self.stop / 1000.0).min(1e-12)
    }

    /// Netlists of the cell and of the enable gate, read as FOLDER/CORNER/CELL.spice.
    pub fn netlists(&self, folder: &Path) -> [(PathBuf, String); 2] {
        let path = |cell: &str| folder.join(&self.corner).join(format!("{cell}.spice"));
        [(path(&self.cell), self.cell.clone()), (path(ENABLE_CELL), ENABLE_CELL.to_string())]
    }

    fn check(&self) -> Result<&'static StageCell> {
        let cell = stage_cell(&self.cell)?;
        let label = format!("ring of {} at {}", self.cell, self.corner);
        if self.n == 0 {
            bail!("{label}: n must be at least 1");
        }
        for (name, value) in [("stop", self.stop), ("TMAX", self.tmax)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("{label}: unusable {name} of {value:e} s");
            }
        }
        if !(self.enable > 0.0 && self.enable + ENABLE_RISE < self.stop) {
            bail!("{label}: EN at {:e} s does not rise within the run of {:e} s", self.enable, self.stop);
        }
        if let Load::Fo1Cl(farads) = self.load {
            if !(farads > 0.0 && farads.is_finite()) {
                bail!("{label}: unusable CL of {farads:e} F");
            }
        }
        Ok(cell)
    }

    /// The deck text; `control` is placed before .end (empty for the solver).
    pub fn deck(&self, netlists: &Path, models: &Path, options: &str, control: &str) -> Result<String> {
        let cell = self.check()?;
        let [(netlist, _), (enable_netlist, _)] = self.netlists(netlists);
        let ports = |path: &Path, name: &str| -> Result<(PathBuf, Vec<String>)> {
            let text = std::fs::read_to_string(path).context(format!("netlist {}", path.display()))?;
            let ports = bench::subckt_ports(&text, name).context(format!("netlist {}", path.display()))?;
            // ngspice runs in a folder of its own, so the deck names the netlist absolutely
            Ok((path.canonicalize().context(path.display())?, ports))
        };
        let (netlist, cell_ports) = ports(&netlist, cell.name)?;
        let (enable_netlist, enable_ports) = ports(&enable_netlist, ENABLE_CELL)?;
        let last = self.stages();

        let gate = instance(
            "xen",
            ENABLE_CELL,
            &enable_ports,
            "peri",
            &[(ENABLE_PIN, "en".to_string()), (LOOP_PIN, stage_node(last)), (ENABLE_OUTPUT, stage_node(0))],
        )?;

        // A side pin held high takes the supply of its own instance.
        let copy = |name: &str, input: String, output: String, supply: &str| -> Result<String> {
            let mut logic = vec![(cell.input, input), (cell.output, output)];
            if let Some((pin, high)) = cell.side {
                logic.push((pin, if high { supply.to_string() } else { "0".to_string() }));
            }
            instance(name, cell.name, &cell_ports, supply, &logic)
        };

        let mut stages = String::new();
        for k in 1..=last {
            let supply = format!("r{k}");
            writeln!(stages, "{} ring {supply} 0", meter(k)).unwrap();
            writeln!(stages, "{}", copy(&format!("xs{k}"), stage_node(k - 1), stage_node(k), &supply)?).unwrap();
        }

        let mut loads = String::new();
        for k in 0..=last {
            match self.load {
                Load::Fo1 => {}
                Load::Fo3 => {
                    for copy_name in ["a", "b"] {
                        let line = copy(&format!("xd{k}{copy_name}"), stage_node(k), format!("o{k}{copy_name}"), "peri")?;
                        writeln!(loads, "{line}").unwrap();
                    }
                }
                Load::Fo1Cl(farads) => writeln!(loads, "cl{k} {} 0 {}", stage_node(k), spice_number(farads)).unwrap(),
            }
        }

        let enable = bench::pwl_text(&[(0.0, 0.0), (self.enable, 0.0), (self.enable + ENABLE_RISE, VDD), (self.stop, VDD)]);
        Ok(TEMPLATE
            .replace("{cell}", cell.name)
            .replace("{corner}", &self.corner)
            .replace("{n}", &self.n.to_string())
            .replace("{load}", &self.load.title())
            .replace("{models}", &models.display().to_string())
            .replace("{netlist}", &netlist.display().to_string())
            .replace("{enable_netlist}", &enable_netlist.display().to_string())
            .replace("{options}", options)
            .replace("{vdd}", &VDD.to_string())
            .replace("{enable}", &enable)
            .replace("{gate}", &gate)
            .replace("{stages}", stages.trim_end())
            .replace("{loads}", loads.trim_end())
            .replace("{step}", &spice_number(self.step()))
            .replace("{stop}", &spice_number(self.stop))
            .replace("{tmax}", &spice_number(self.tmax))
            .replace("{control}", control.trim_end()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::{Circuit, Element, GROUND};

    const BUFFER: &str = "sky130_fd_sc_hd__lpflow_inputiso0n_1";

    /// Netlists of a two-transistor stand-in for inputiso0n_1 and of the enable gate at tt.
    fn netlists(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("nuvtro-ring-{name}-{}", std::process::id()));
        let tt = dir.join("tt");
        std::fs::create_dir_all(&tt).unwrap();
        std::fs::write(
            tt.join(format!("{BUFFER}.spice")),
            format!(
                ".subckt {BUFFER} A SLEEP_B VGND VNB VPB VPWR X\n\
                 X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
                 X1 X SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n"
            ),
        )
        .unwrap();
        std::fs::write(
            tt.join(format!("{ENABLE_CELL}.spice")),
            format!(
                ".subckt {ENABLE_CELL} A B VGND VNB VPB VPWR Y\n\
                 X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
                 X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
                 X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                 X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
            ),
        )
        .unwrap();
        dir
    }

    fn ring(load: Load) -> Ring {
        Ring { cell: BUFFER.to_string(), corner: "tt".to_string(), n: 2, load, stop: 2e-9, tmax: 10e-12, enable: 100e-12 }
    }

    fn circuit(ring: &Ring, dir: &Path) -> Circuit {
        let deck = ring.deck(dir, Path::new("/nokit/models.lib"), ".temp 25\n.options gmin=1e-15", "").unwrap();
        crate::spice::parse_deck(&deck, dir).unwrap()
    }

    fn count(circuit: &Circuit, keep: impl Fn(&Element) -> bool) -> usize {
        circuit.elements.iter().filter(|e| keep(e)).count()
    }

    fn mos_on(circuit: &Circuit, prefix: &str) -> Vec<[usize; 4]> {
        circuit
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Mos(m) if m.name.starts_with(prefix) => Some([m.drain, m.gate, m.source, m.body]),
                _ => None,
            })
            .collect()
    }

    #[test]
    fn stages_take_their_supply_through_their_own_meters() {
        let dir = netlists("meters");
        let c = circuit(&ring(Load::Fo1), &dir);
        let node = |name: &str| c.find_node(name).unwrap();

        // three sources of the template and one meter a stage
        let sources: Vec<&str> = c.elements.iter().filter(|e| matches!(e, Element::Vsource { .. })).map(|e| e.name()).collect();
        assert_eq!(sources, vec!["vring", "vperi", "ven", "vm1", "vm2", "vm3", "vm4"]);
        for k in 1..=4 {
            let meter = c.elements.iter().find(|e| e.name() == meter(k)).unwrap();
            match meter {
                Element::Vsource { pos, neg, source, .. } => {
                    assert_eq!((*pos, *neg), (node("ring"), node(&format!("r{k}"))));
                    assert_eq!(source.value(0.0), 0.0);
                }
                _ => panic!("{} is not a source", meter.name()),
            }
            // pull-up body and source on the meter, SLEEP_B held at the stage's own supply
            let supply = node(&format!("r{k}"));
            let devices = mos_on(&c, &format!("xs{k}."));
            assert_eq!(devices, vec![
                [node(&stage_node(k)), node(&stage_node(k - 1)), supply, supply],
                [node(&stage_node(k)), supply, GROUND, GROUND],
            ]);
        }

        // the gate: EN on A, the last stage on B, its output into stage 1, on the peripheral source
        let gate = mos_on(&c, "xen.");
        let peri = node("peri");
        assert_eq!(gate[0], [node("s0"), node("en"), peri, peri]);
        assert_eq!(gate[1], [peri, node("s4"), node("s0"), peri]);
        assert_eq!(count(&c, |e| matches!(e, Element::Capacitor { .. })), 0);
        assert_eq!(count(&c, |e| matches!(e, Element::Mos(_))), 4 * 2 + 4);
        assert_eq!(c.tran.as_ref().unwrap().tmax, Some(10e-12));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn enable_rises_at_a_breakpoint() {
        let dir = netlists("enable");
        let c = circuit(&ring(Load::Fo1), &dir);
        let Some(Element::Vsource { source, .. }) = c.elements.iter().find(|e| e.name() == ENABLE_SOURCE) else {
            panic!("no enable source");
        };
        assert_eq!(source.value(0.0), 0.0);
        assert_eq!(source.value(100e-12), 0.0);
        assert_eq!(source.value(100e-12 + ENABLE_RISE), VDD);
        assert_eq!(source.value(2e-9), VDD);
        let breakpoints = source.breakpoints(2e-9);
        assert!(breakpoints.contains(&100e-12) && breakpoints.contains(&(100e-12 + ENABLE_RISE)), "{breakpoints:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn fo3_copies_hang_on_every_stage_and_the_gate() {
        let dir = netlists("fo3");
        let c = circuit(&ring(Load::Fo3), &dir);
        let node = |name: &str| c.find_node(name).unwrap();
        let peri = node("peri");
        for k in 0..=4 {
            for copy in ["a", "b"] {
                let devices = mos_on(&c, &format!("xd{k}{copy}."));
                let open = node(&format!("o{k}{copy}"));
                assert_eq!(devices, vec![[open, node(&stage_node(k)), peri, peri], [open, peri, GROUND, GROUND]], "xd{k}{copy}");
            }
        }
        assert_eq!(count(&c, |e| matches!(e, Element::Mos(_))), 4 * 2 + 4 + 5 * 2 * 2);
        assert_eq!(count(&c, |e| matches!(e, Element::Vsource { .. })), 3 + 4);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn fo1_cl_puts_one_capacitor_on_every_output() {
        let dir = netlists("cl");
        let c = circuit(&ring(Load::Fo1Cl(4.5e-15)), &dir);
        for k in 0..=4 {
            let load = c.elements.iter().find(|e| e.name() == format!("cl{k}")).unwrap();
            match load {
                Element::Capacitor { a, b, farads, .. } => {
                    assert_eq!((*a, *b), (c.find_node(&stage_node(k)).unwrap(), GROUND));
                    assert!((farads - 4.5e-15).abs() < 1e-27);
                }
                _ => panic!("cl{k} is not a capacitor"),
            }
        }
        assert_eq!(count(&c, |e| matches!(e, Element::Capacitor { .. })), 5);
        assert!(c.title.contains("FO1+CL, CL = 4.500 fF"), "{}", c.title);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn control_block_goes_before_end() {
        let dir = netlists("control");
        let deck = ring(Load::Fo1).deck(&dir, Path::new("/nokit/models.lib"), "", ".control\nop\n.endc").unwrap();
        assert!(deck.ends_with(".control\nop\n.endc\n.end\n"), "{deck}");
        assert!(deck.starts_with(&format!("* nuvtro ring {BUFFER} at tt, n = 2, FO1\n")), "{deck}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn unusable_rings_are_refused() {
        let dir = netlists("refused");
        let models = Path::new("/nokit/models.lib");
        let good = ring(Load::Fo1);
        assert!(good.deck(&dir, models, "", "").is_ok());
        let cases = [
            (Ring { n: 0, ..good.clone() }, "n must be at least 1"),
            (Ring { stop: 0.0, ..good.clone() }, "unusable stop"),
            (Ring { tmax: f64::NAN, ..good.clone() }, "unusable TMAX"),
            (Ring { tmax: -1e-12, ..good.clone() }, "unusable TMAX"),
            (Ring { enable: 0.0, ..good.clone() }, "does not rise within the run"),
            (Ring { enable: 2e-9 - ENABLE_RISE, ..good.clone() }, "does not rise within the run"),
            (Ring { enable: f64::NAN, ..good.clone() }, "does not rise within the run"),
            (Ring { load: Load::Fo1Cl(0.0), ..good.clone() }, "unusable CL"),
            (Ring { load: Load::Fo1Cl(f64::INFINITY), ..good.clone() }, "unusable CL"),
            (Ring { cell: ENABLE_CELL.to_string(), ..good.clone() }, "is not a ring cell"),
            (Ring { cell: "nokit_inv".to_string(), ..good.clone() }, "is not a ring cell"),
            (Ring { corner: "tt_vtn_p80".to_string(), ..good.clone() }, "netlist"),
        ];
        for (bad, message) in cases {
            let e = bad.deck(&dir, models, "", "").unwrap_err().0;
            assert!(e.contains(message), "{bad:?}: {e}");
        }

        // EN a femtosecond inside the run still rises within it
        let late = Ring { enable: 2e-9 - ENABLE_RISE - 1e-15, ..good.clone() };
        assert!(late.deck(&dir, models, "", "").is_ok());

        // a netlist without the side pin
        let path = dir.join("tt").join(format!("{BUFFER}.spice"));
        let text = std::fs::read_to_string(&path).unwrap().replace("SLEEP_B", "SLEEP");
        std::fs::write(&path, text).unwrap();
        let e = good.deck(&dir, models, "", "").unwrap_err().0;
        assert!(e.contains("port SLEEP has no connection"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn ring_cells_and_their_loads() {
        assert_eq!(STAGE_CELLS.iter().filter(|c| c.inverting).count(), 2);
        for cell in &STAGE_CELLS {
            assert!(cell.cl > 0.5e-15 && cell.cl < 20e-15, "{}: CL {:e}", cell.name, cell.cl);
            assert_eq!(Load::all(cell)[2], Load::Fo1Cl(cell.cl));
        }
        assert!(stage_cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8").is_ok());
        assert!(stage_cell("sky130_fd_sc_hd__dfxtp_1").is_err());
    }
}
