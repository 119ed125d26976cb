use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::bail;
use crate::error::{Context, Result};
use crate::measure::{self, Edge};

pub const VDD: f64 = 1.8;

const TEMPLATE: &str = include_str!("../spice/arc.sp");

/// Supply level of a power or bias port, or None for a logic port.
pub fn supply_level(port: &str) -> Option<f64> {
    match port.to_ascii_uppercase().as_str() {
        "KAPWR" | "VPWR" | "VPB" | "VPWRIN" | "LOWLVPWR" => Some(VDD),
        "VGND" | "VNB" | "VSS" => Some(0.0),
        _ => None,
    }
}

/// Port order of `.subckt CELL` in a netlist file.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    bail!("no .subckt {cell} in the netlist")
}

/// Thresholds read from the library header, as fractions of the swing.
#[derive(Clone, Copy, Debug)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// A logic input: a level, an edge that follows the driver waveform from `start`, or edges
/// of alternating sense that start at `starts`, the first one rising when `rising`.
#[derive(Clone, Debug)]
pub enum Drive {
    Level(bool),
    Edge { rising: bool, start: f64, shape: Vec<(f64, f64)> },
    Edges { rising: bool, starts: Vec<f64>, shape: Vec<(f64, f64)> },
}

/// Fraction of the swing that an edge following `shape` from `start` has reached at `time`.
fn shape_at(shape: &[(f64, f64)], start: f64, time: f64) -> f64 {
    let t = time - start;
    match shape.iter().position(|&(x, _)| x >= t) {
        Some(0) => shape[0].1,
        Some(i) => {
            let ((t0, f0), (t1, f1)) = (shape[i - 1], shape[i]);
            f0 + (f1 - f0) * (t - t0) / (t1 - t0)
        }
        None => shape.last().map_or(1.0, |p| p.1),
    }
}

/// Corners of a train of alternating edges as (time, fraction of the swing away from the
/// starting level). An edge that starts before the one ahead of it has ended clips it, so a
/// pulse shorter than its edges never reaches the far rail.
fn train_corners(starts: &[f64], shape: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let level = |t: f64| {
        let mut fraction = shape_at(shape, starts[0], t);
        for (k, &start) in starts.iter().enumerate().skip(1) {
            let edge = shape_at(shape, start, t);
            fraction = if k % 2 == 1 { fraction.min(1.0 - edge) } else { fraction.max(edge) };
        }
        fraction
    };
    let edge_level = |k: usize, t: f64| {
        let edge = shape_at(shape, starts[k], t);
        if k % 2 == 1 { 1.0 - edge } else { edge }
    };

    // the level bends only at shape corners and where two neighbouring edges cross
    let mut times: Vec<f64> = starts.iter().flat_map(|&start| shape.iter().map(move |&(t, _)| start + t)).collect();
    times.sort_by(f64::total_cmp);
    let corners = times.clone();
    for k in 1..starts.len() {
        for pair in corners.windows(2) {
            let (t0, t1) = (pair[0], pair[1]);
            let d0 = edge_level(k - 1, t0) - edge_level(k, t0);
            let d1 = edge_level(k - 1, t1) - edge_level(k, t1);
            if d0 * d1 < 0.0 {
                times.push(t0 + (t1 - t0) * d0 / (d0 - d1));
            }
        }
    }
    times.sort_by(f64::total_cmp);
    times.dedup();
    times.into_iter().map(|t| (t, level(t))).collect()
}

impl Drive {
    /// PWL corners in seconds and volts, always a PWL so that ngspice can alter it.
    pub fn pwl(&self, stop: f64) -> Vec<(f64, f64)> {
        match self {
            Drive::Level(high) => {
                let v = if *high { VDD } else { 0.0 };
                vec![(0.0, v), (stop, v)]
            }
            Drive::Edge { rising, start, shape } => {
                let level = |fraction: f64| if *rising { fraction * VDD } else { (1.0 - fraction) * VDD };
                let mut points = vec![(0.0, level(0.0))];
                for &(t, fraction) in shape {
                    let time = start + t;
                    if time > points.last().unwrap().0 {
                        points.push((time, level(fraction)));
                    }
                }
                let last = points.last().unwrap().1;
                if stop > points.last().unwrap().0 {
                    points.push((stop, last));
                }
                points
            }
            Drive::Edges { rising, starts, shape } => {
                let level = |fraction: f64| if *rising { fraction * VDD } else { (1.0 - fraction) * VDD };
                let mut points = vec![(0.0, level(0.0))];
                if !starts.is_empty() {
                    // Corners closer than a femtosecond would print as one time in the deck.
                    for (time, fraction) in train_corners(starts, shape) {
                        if time > points.last().unwrap().0 + 1e-15 {
                            points.push((time, level(fraction)));
                        }
                    }
                }
                let last = points.last().unwrap().1;
                if stop > points.last().unwrap().0 {
                    points.push((stop, last));
                }
                points
            }
        }
    }
}

/// One transient: every logic input's drive, the loaded output and the run length.
#[derive(Clone, Debug, Default)]
pub struct Stimulus {
    pub drives: Vec<(String, Drive)>,
    pub output: String,
    pub load: f64,
    pub stop: f64,
    pub tmax: f64,
    pub initial: Vec<(String, f64)>, // nodes inside the cell held during the DC point, in volts
}

impl Stimulus {
    /// Print step of the .tran line, the same in the deck and in ngspice's alter runs.
    pub fn step(&self) -> f64 {
        (self.stop / 1000.0).min(1e-12)
    }
}

/// A cell's bench at one corner: its netlist, port order and the kit models.
#[derive(Clone, Debug)]
pub struct Bench {
    pub cell: String,
    pub corner: String,
    pub ports: Vec<String>,
    pub netlist: PathBuf,
    pub models: PathBuf,
    pub options: String,
}

fn spice_number(x: f64) -> String {
    format!("{x:.9e}")
}

pub fn pwl_text(points: &[(f64, f64)]) -> String {
    let body: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", spice_number(*t), spice_number(*v))).collect();
    format!("pwl({})", body.join(" "))
}

impl Bench {
    pub fn new(cell: &str, corner: &str, netlist: &Path, models: &Path, options: &str) -> Result<Bench> {
        let text = std::fs::read_to_string(netlist).context(format!("netlist {}", netlist.display()))?;
        let ports = subckt_ports(&text, cell).context(format!("netlist {}", netlist.display()))?;
        // ngspice runs in a folder of its own, so the deck names the netlist absolutely
        let netlist = netlist.canonicalize().context(format!("netlist {}", netlist.display()))?;
        Ok(Bench {
            cell: cell.to_string(),
            corner: corner.to_string(),
            ports,
            netlist,
            models: models.to_path_buf(),
            options: options.to_string(),
        })
    }

    pub fn logic_ports(&self) -> Vec<String> {
        self.ports.iter().filter(|p| supply_level(p).is_none()).cloned().collect()
    }

    /// The deck text; `control` is placed before .end (empty for the solver).
    pub fn deck(&self, stimulus: &Stimulus, control: &str) -> Result<String> {
        let mut supplies = String::new();
        for port in &self.ports {
            if let Some(level) = supply_level(port) {
                writeln!(supplies, "v{} {} 0 {}", port.to_lowercase(), port.to_lowercase(), level).unwrap();
            }
        }

        let mut inputs = String::new();
        for (pin, drive) in &stimulus.drives {
            if !self.ports.iter().any(|p| p == pin) {
                bail!("{} has no pin {pin}", self.cell);
            }
            writeln!(inputs, "v{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), pwl_text(&drive.pwl(stimulus.stop))).unwrap();
        }
        if !self.ports.iter().any(|p| *p == stimulus.output) {
            bail!("{} has no pin {}", self.cell, stimulus.output);
        }

        let mut initial = String::new();
        for (node, volts) in &stimulus.initial {
            if node.is_empty() || node.contains(char::is_whitespace) || !volts.is_finite() {
                bail!("{}: unusable initial condition {volts} V on node '{node}'", self.cell);
            }
            writeln!(initial, ".ic v(xdut.{})={}", node.to_lowercase(), spice_number(*volts)).unwrap();
        }

        let step = stimulus.step();
        let ports: Vec<String> = self.ports.iter().map(|p| p.to_lowercase()).collect();
        Ok(TEMPLATE
            .replace("{cell}", &self.cell)
            .replace("{corner}", &self.corner)
            .replace("{models}", &self.models.display().to_string())
            .replace("{netlist}", &self.netlist.display().to_string())
            .replace("{options}", &self.options)
            .replace("{ports}", &ports.join(" "))
            .replace("{supplies}", supplies.trim_end())
            .replace("{inputs}", inputs.trim_end())
            .replace("{output}", &stimulus.output.to_lowercase())
            .replace("{load}", &spice_number(stimulus.load))
            .replace("{step}", &spice_number(step))
            .replace("{stop}", &spice_number(stimulus.stop))
            .replace("{tmax}", &spice_number(stimulus.tmax))
            .replace("{initial}", initial.trim_end())
            .replace("{control}", control.trim_end()))
    }
}

/// 50 % delay thresholds and 20 to 80 % slew thresholds with no derate, for tests.
#[cfg(test)]
pub(crate) fn plain_thresholds() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
    }
}

/// Delay and output transition of one edge, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeResult {
    pub delay: f64,
    pub transition: f64,
}

/// Delay from the input's threshold crossing to the output's, and the output slew.
pub fn measure_edge(
    time: &[f64],
    input: &[f64],
    output: &[f64],
    input_rising: bool,
    output_rising: bool,
    thresholds: &Thresholds,
) -> Result<EdgeResult> {
    let (input_level, input_edge) = if input_rising {
        (thresholds.input_rise * VDD, Edge::Rise)
    } else {
        (thresholds.input_fall * VDD, Edge::Fall)
    };
    let t_in = measure::crossing(time, input, input_level, input_edge, 0.0).context("input")?;

    let (out_level, lower, upper, edge) = if output_rising {
        (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise, Edge::Rise)
    } else {
        (thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall, Edge::Fall)
    };
    let t_out = measure::crossing(time, output, out_level * VDD, edge, 0.0).context("output")?;

    // Output slew is timed in the order the edge passes its thresholds.
    let (first, second) = if output_rising { (lower, upper) } else { (upper, lower) };
    let t_first = measure::crossing(time, output, first * VDD, edge, 0.0).context("output slew")?;
    let t_second = measure::crossing(time, output, second * VDD, edge, t_first).context("output slew")?;

    // Liberty's table value times the derate is the time between the trip points, so the
    // measured time is divided by it.
    Ok(EdgeResult { delay: t_out - t_in, transition: (t_second - t_first) / thresholds.slew_derate })
}

/// Charge delivered into a pin by its source over [from, to] (positive into the pin).
pub fn pin_charge(time: &[f64], source_current: &[f64], from: f64, to: f64) -> Result<f64> {
    // ngspice's sign: a source feeding its node reads negative.
    Ok(-measure::integral(time, source_current, from, to)?)
}

/// Capacitance of one input edge: the charge its source delivers over the whole run, over the
/// swing. The run must start and end settled, so that no charge is left out.
pub fn edge_capacitance(time: &[f64], source_current: &[f64], rising: bool) -> Result<f64> {
    let Some(&end) = time.last() else { bail!("no waveform to take the pin charge from") };
    let charge = pin_charge(time, source_current, time[0], end)?;
    Ok(if rising { charge / VDD } else { -charge / VDD })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        plain_thresholds()
    }

    fn ramp(t0: f64, t1: f64, rising: bool, time: &[f64]) -> Vec<f64> {
        time.iter()
            .map(|&t| {
                let f = ((t - t0) / (t1 - t0)).clamp(0.0, 1.0);
                if rising { f * VDD } else { (1.0 - f) * VDD }
            })
            .collect()
    }

    #[test]
    fn falling_output_delay_and_slew() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let input = ramp(100e-12, 200e-12, true, &time);
        let output = ramp(180e-12, 280e-12, false, &time);
        let r = measure_edge(&time, &input, &output, true, false, &thresholds()).unwrap();
        assert!((r.delay - 80e-12).abs() < 1e-15, "{r:?}");
        assert!((r.transition - 60e-12).abs() < 1e-15, "{r:?}");
    }

    #[test]
    fn rising_output_delay_and_slew() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let input = ramp(100e-12, 200e-12, false, &time);
        let output = ramp(130e-12, 330e-12, true, &time);
        let r = measure_edge(&time, &input, &output, false, true, &thresholds()).unwrap();
        assert!((r.delay - 80e-12).abs() < 1e-15, "{r:?}");
        assert!((r.transition - 120e-12).abs() < 1e-15, "{r:?}");
    }

    #[test]
    fn transition_is_the_trip_point_time_over_the_derate() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let input = ramp(100e-12, 200e-12, true, &time);
        let output = ramp(180e-12, 280e-12, false, &time);
        for derate in [0.5, 0.8] {
            let r = measure_edge(&time, &input, &output, true, false, &Thresholds { slew_derate: derate, ..thresholds() }).unwrap();
            assert!((r.delay - 80e-12).abs() < 1e-15, "{r:?}");
            assert!((r.transition - (260e-12 - 200e-12) / derate).abs() < 1e-15, "{derate}: {r:?}");
        }
    }

    #[test]
    fn output_that_never_switches_fails() {
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-12).collect();
        let input = ramp(10e-12, 20e-12, true, &time);
        let output = vec![VDD; time.len()];
        assert!(measure_edge(&time, &input, &output, true, false, &thresholds()).is_err());
    }

    #[test]
    fn wrong_edge_sense_fails() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let input = ramp(100e-12, 200e-12, true, &time);
        let output = ramp(180e-12, 280e-12, false, &time);
        assert!(measure_edge(&time, &input, &output, true, true, &thresholds()).is_err());
    }

    #[test]
    fn deck_reads_back_through_the_parser() {
        let dir = std::env::temp_dir().join(format!("nuvtro-bench-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("inv.spice");
        std::fs::write(
            &netlist,
            ".subckt inv A KAPWR VGND VNB VPB VPWR Y\n\
             X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n",
        )
        .unwrap();
        let bench = Bench::new("inv", "tt", &netlist, Path::new("/nokit/models.lib"), ".temp 25\n.options gmin=1e-15").unwrap();
        assert_eq!(bench.logic_ports(), vec!["A".to_string(), "Y".to_string()]);
        let shape = vec![(0.0, 0.0), (20e-12, 1.0)];
        let stimulus = Stimulus {
            drives: vec![("A".to_string(), Drive::Edge { rising: true, start: 50e-12, shape })],
            output: "Y".to_string(),
            load: 2e-15,
            stop: 1e-9,
            tmax: 10e-12,
            initial: Vec::new(),
        };
        let deck = bench.deck(&stimulus, "").unwrap();
        let circuit = crate::spice::parse_deck(&deck, &dir).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();

        assert_eq!(circuit.temp, Some(25.0));
        assert_eq!(circuit.tran.as_ref().unwrap().tmax, Some(10e-12));
        assert_eq!(circuit.geometries().len(), 2);
        let load = circuit.elements.iter().find(|e| e.name() == "cload").unwrap();
        assert!(matches!(load, crate::circuit::Element::Capacitor { farads, .. } if (*farads - 2e-15).abs() < 1e-24));
        let input = circuit.elements.iter().find(|e| e.name() == "va").unwrap();
        match input {
            crate::circuit::Element::Vsource { source, .. } => {
                assert_eq!(source.value(0.0), 0.0);
                assert!((source.value(60e-12) - 0.9).abs() < 1e-9);
                assert_eq!(source.value(1e-9), VDD);
            }
            _ => panic!("va is not a source"),
        }
        assert!(bench.deck(&Stimulus { output: "Z".to_string(), ..stimulus.clone() }, "").is_err());
    }

    #[test]
    fn edge_capacitance_from_a_known_charge() {
        // 1 fC into the pin on a rising edge and out of it on a falling one
        let time = [0.0, 1e-12, 2e-12, 3e-12];
        let rise = edge_capacitance(&time, &[0.0, -1e-3, 0.0, 0.0], true).unwrap();
        let fall = edge_capacitance(&time, &[0.0, 1e-3, 0.0, 0.0], false).unwrap();
        assert!((rise - 1e-15 / VDD).abs() < 1e-27, "{rise}");
        assert!((fall - 1e-15 / VDD).abs() < 1e-27, "{fall}");
        assert!(edge_capacitance(&time, &[0.0, -1e-3, 0.0, 0.0], false).unwrap() < 0.0);
        assert!(edge_capacitance(&[], &[], true).is_err());
        assert!(edge_capacitance(&time, &[0.0, -1e-3, 0.0], true).is_err());
    }

    // PULSE TRAINS

    const RAMP: f64 = 100e-12;

    fn ramp_shape() -> Vec<(f64, f64)> {
        vec![(0.0, 0.0), (RAMP, 1.0)]
    }

    fn columns(points: &[(f64, f64)]) -> (Vec<f64>, Vec<f64>) {
        points.iter().copied().unzip()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-6 * b.abs().max(1e-12)
    }

    fn peak(points: &[(f64, f64)]) -> (f64, f64) {
        points.iter().copied().fold((0.0, f64::MIN), |best, p| if p.1 > best.1 { p } else { best })
    }

    #[test]
    fn long_pulse_reaches_the_far_rail_at_its_starts() {
        let stop = 1e-9;
        let pulse = Drive::Edges { rising: true, starts: vec![50e-12, 400e-12], shape: ramp_shape() };
        let points = pulse.pwl(stop);
        assert_eq!(points.first().unwrap(), &(0.0, 0.0));
        assert_eq!(points.last().unwrap(), &(stop, 0.0));
        assert!(points.windows(2).all(|w| w[1].0 > w[0].0), "{points:?}");
        let (time, volts) = columns(&points);
        let (_, top) = peak(&points);
        assert!(close(top, VDD), "{points:?}");
        assert!(close(measure::value_at(&time, &volts, 300e-12).unwrap(), VDD));

        // half swing at start plus half the ramp
        let rise = measure::crossings(&time, &volts, 0.5 * VDD, Edge::Rise).unwrap();
        let fall = measure::crossings(&time, &volts, 0.5 * VDD, Edge::Fall).unwrap();
        assert_eq!(rise.len(), 1, "{points:?}");
        assert_eq!(fall.len(), 1, "{points:?}");
        assert!(close(rise[0], 100e-12), "{rise:?}");
        assert!(close(fall[0], 450e-12), "{fall:?}");

        // the same pulse starting high dips to ground
        let low = Drive::Edges { rising: false, starts: vec![50e-12, 400e-12], shape: ramp_shape() }.pwl(stop);
        assert_eq!(low.first().unwrap(), &(0.0, VDD));
        assert_eq!(low.last().unwrap(), &(stop, VDD));
        assert!(low.iter().any(|p| p.1.abs() < 1e-12), "{low:?}");
    }

    #[test]
    fn short_pulse_is_clipped_where_its_edges_cross() {
        // Rise (t - 50 ps) / 100 ps against fall 1 - (t - 100 ps) / 100 ps: they meet at
        // t = 125 ps, 0.75 of the swing (1.35 V), and the fall ends at 200 ps.
        let stop = 1e-9;
        let points = Drive::Edges { rising: true, starts: vec![50e-12, 100e-12], shape: ramp_shape() }.pwl(stop);
        let (at, top) = peak(&points);
        assert!(close(at, 125e-12), "{points:?}");
        assert!(close(top, 0.75 * VDD), "{points:?}");
        let (time, volts) = columns(&points);
        assert!(close(measure::value_at(&time, &volts, 100e-12).unwrap(), 0.5 * VDD));
        assert!(close(measure::value_at(&time, &volts, 150e-12).unwrap(), 0.5 * VDD));
        assert!(measure::value_at(&time, &volts, 200e-12).unwrap().abs() < 1e-12);
        assert_eq!(points.last().unwrap(), &(stop, 0.0));
        assert!(points.windows(2).all(|w| w[1].0 > w[0].0), "{points:?}");

        // Starts 2 ps apart: the ramps meet at 101 ps, 0.51 of the swing, so the pulse is
        // 2 ps wide at half swing.
        let sliver = Drive::Edges { rising: true, starts: vec![50e-12, 52e-12], shape: ramp_shape() }.pwl(stop);
        let (at, top) = peak(&sliver);
        assert!(close(at, 101e-12), "{sliver:?}");
        assert!(close(top, 0.51 * VDD), "{sliver:?}");
        let (time, volts) = columns(&sliver);
        let rise = measure::crossing(&time, &volts, 0.5 * VDD, Edge::Rise, 0.0).unwrap();
        let fall = measure::crossing(&time, &volts, 0.5 * VDD, Edge::Fall, 0.0).unwrap();
        assert!(close(rise, 100e-12) && close(fall, 102e-12), "{rise:e} {fall:e}");
    }

    #[test]
    fn three_edge_train_starting_low() {
        let stop = 1e-9;
        let points = Drive::Edges { rising: true, starts: vec![50e-12, 300e-12, 600e-12], shape: ramp_shape() }.pwl(stop);
        assert_eq!(points.first().unwrap(), &(0.0, 0.0));
        let (end, last) = *points.last().unwrap();
        assert!(end == stop && close(last, VDD), "{points:?}");
        let (time, volts) = columns(&points);
        let rise = measure::crossings(&time, &volts, 0.5 * VDD, Edge::Rise).unwrap();
        let fall = measure::crossings(&time, &volts, 0.5 * VDD, Edge::Fall).unwrap();
        assert_eq!(rise.len(), 2, "{points:?}");
        assert_eq!(fall.len(), 1, "{points:?}");
        assert!(close(rise[0], 100e-12) && close(fall[0], 350e-12) && close(rise[1], 650e-12), "{rise:?} {fall:?}");
        for (t, level) in [(200e-12, VDD), (500e-12, 0.0), (800e-12, VDD)] {
            assert!((measure::value_at(&time, &volts, t).unwrap() - level).abs() < 1e-12, "{t:e}: {points:?}");
        }
    }

    #[test]
    fn empty_train_holds_its_starting_level() {
        let shape = ramp_shape();
        assert_eq!(Drive::Edges { rising: true, starts: Vec::new(), shape: shape.clone() }.pwl(1e-9), vec![(0.0, 0.0), (1e-9, 0.0)]);
        assert_eq!(Drive::Edges { rising: false, starts: Vec::new(), shape }.pwl(1e-9), vec![(0.0, VDD), (1e-9, VDD)]);
    }

    // INITIAL CONDITIONS

    #[test]
    fn initial_conditions_are_written_on_cell_nodes() {
        let dir = std::env::temp_dir().join(format!("nuvtro-bench-initial-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("chain.spice");
        std::fs::write(
            &netlist,
            ".subckt chain A KAPWR VGND VNB VPB VPWR Y\n\
             X0 a_1059_315# A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X1 a_1059_315# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
             X4 Mid a_1059_315# KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X5 Mid a_1059_315# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
             X2 Y Mid KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X3 Y Mid VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n",
        )
        .unwrap();
        let bench = Bench::new("chain", "tt", &netlist, Path::new("/nokit/models.lib"), ".temp 25").unwrap();
        let stimulus = Stimulus {
            drives: vec![("A".to_string(), Drive::Level(false))],
            output: "Y".to_string(),
            load: 1e-15,
            stop: 1e-9,
            tmax: 10e-12,
            initial: vec![("Mid".to_string(), VDD), ("a_1059_315#".to_string(), 0.0)],
        };
        let deck = bench.deck(&stimulus, "").unwrap();
        let lines: Vec<&str> = deck.lines().filter(|l| l.starts_with(".ic")).collect();
        assert_eq!(lines, vec![".ic v(xdut.mid)=1.800000000e0", ".ic v(xdut.a_1059_315#)=0.000000000e0"], "{deck}");
        let circuit = crate::spice::parse_deck(&deck, &dir).unwrap();
        assert_eq!(circuit.ic, vec![(circuit.find_node("xdut.mid").unwrap(), VDD), (circuit.find_node("xdut.a_1059_315#").unwrap(), 0.0)]);
        assert!(!bench.deck(&Stimulus { initial: Vec::new(), ..stimulus.clone() }, "").unwrap().contains(".ic"));

        for (node, volts) in [("mid node", 0.0), ("mid\tnode", 0.0), ("", 0.0), ("Mid", f64::NAN), ("Mid", f64::INFINITY), ("Mid", f64::NEG_INFINITY)] {
            let bad = Stimulus { initial: vec![(node.to_string(), volts)], ..stimulus.clone() };
            let message = bench.deck(&bad, "").unwrap_err().0;
            assert!(message.contains("unusable initial condition"), "{node:?} {volts}: {message}");
            assert!(message.contains(&format!("'{node}'")), "{message}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn level_and_edge_drives() {
        assert_eq!(Drive::Level(true).pwl(1e-9), vec![(0.0, VDD), (1e-9, VDD)]);
        let edge = Drive::Edge { rising: false, start: 50e-12, shape: vec![(0.0, 0.0), (10e-12, 0.5), (20e-12, 1.0)] };
        let p = edge.pwl(1e-9);
        assert_eq!(p.first().unwrap().1, VDD);
        assert_eq!(p[2], (60e-12, 0.9));
        assert_eq!(p.last().unwrap(), &(1e-9, 0.0));
    }
}
