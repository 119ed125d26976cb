use crate::bail;
use crate::bench::{self, Drive, EdgeResult, Stimulus, VDD};
use crate::characterise::{EDGE_START, PointResult, Setup, TMAX, stop_time};
use crate::error::{Context, Result};
use crate::liberty::Group;
use crate::measure::{self, Edge};
use crate::netlist;
use crate::solver::{Crossing, Waveforms};

/// A constraint is the least margin at which CLK→Q is pushed out by no more than this share of
/// its value with ample margin. A capture that fails counts as pushed out.
pub const PUSH_OUT: f64 = 0.10;

/// Share of the swing within which an output counts as settled at a rail.
pub const SETTLED: f64 = 0.10;

// SEARCH

/// Bracket search and bisection for the least working value of a check that works above a
/// threshold and fails below it. Every limit is a count.
#[derive(Clone, Copy, Debug)]
pub struct Search {
    pub step: f64,       // first bracket step, doubled on each probe
    pub probes: usize,   // bracket probes after the guess
    pub resolution: f64, // width at which bisection stops
    pub halvings: usize,
    pub floor: Option<f64>, // least value that can be tried
}

pub const SEARCH: Search = Search { step: 20e-12, probes: 8, resolution: 0.5e-12, halvings: 14, floor: None };

/// The search of a check. A pulse width cannot go below zero.
pub fn search_for(check: Check) -> Search {
    match check {
        Check::PulseHigh | Check::PulseLow => Search { floor: Some(0.0), ..SEARCH },
        Check::Setup | Check::Hold => SEARCH,
    }
}

/// The least value at which `works` holds, to within the search's resolution, or the floor
/// where it works there. The value returned always worked. A search that never brackets or
/// never narrows enough fails.
pub fn least_working(label: &str, guess: f64, search: &Search, mut works: impl FnMut(f64) -> Result<bool>) -> Result<f64> {
    if !guess.is_finite() || !(search.step > 0.0) || !(search.resolution > 0.0) {
        bail!("{label}: unusable search from {guess:e} with step {:e} and resolution {:e}", search.step, search.resolution);
    }
    let clamp = |x: f64| search.floor.map_or(x, |floor| x.max(floor));
    let start = clamp(guess);
    let mut step = search.step;

    // bracket: lo fails, hi works
    let (mut lo, mut hi);
    if works(start)? {
        hi = start;
        let mut failed = None;
        for _ in 0..search.probes {
            let x = clamp(hi - step);
            if x >= hi {
                return Ok(hi);
            }
            if works(x)? {
                hi = x;
                step *= 2.0;
            } else {
                failed = Some(x);
                break;
            }
        }
        let Some(x) = failed else {
            bail!("{label}: never brackets, still works at {:.4} ps after {} probes", hi * 1e12, search.probes);
        };
        lo = x;
    } else {
        lo = start;
        let mut worked = None;
        for _ in 0..search.probes {
            let x = lo + step;
            if works(x)? {
                worked = Some(x);
                break;
            }
            lo = x;
            step *= 2.0;
        }
        let Some(x) = worked else {
            bail!("{label}: never brackets, still fails at {:.4} ps after {} probes", lo * 1e12, search.probes);
        };
        hi = x;
    }

    let mut halvings = 0;
    while hi - lo > search.resolution {
        if halvings == search.halvings {
            bail!("{label}: undecided, {:.4} ps wide after {halvings} halvings", (hi - lo) * 1e12);
        }
        let middle = 0.5 * (lo + hi);
        if works(middle)? {
            hi = middle;
        } else {
            lo = middle;
        }
        halvings += 1;
    }
    Ok(hi)
}

// PORTS

/// Pins of a D flip-flop clocked on the rising edge, read from the shipped ff group, and the
/// node inside the cell that holds the inverse of Q, read from the netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub output: String,
    pub store: String,
}

/// The one ff group of a shipped cell, or None for a cell without one.
pub fn flip_flop(shipped_cell: &Group) -> Result<Option<&Group>> {
    let groups: Vec<&Group> = shipped_cell.groups.iter().filter(|g| matches!(g.kind.as_str(), "ff" | "latch" | "ff_bank" | "statetable")).collect();
    match groups.as_slice() {
        [] => Ok(None),
        [group] if group.kind == "ff" => Ok(Some(group)),
        _ => bail!("{}: only a cell with one ff group is characterised as a register", shipped_cell.label()),
    }
}

fn pin_name(text: &str) -> Option<String> {
    let text = text.trim();
    (!text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')).then(|| text.to_string())
}

/// Clock, data and output pins from the ff group and the pins' functions, and the stored node
/// from the netlist: the one gate node of the transistors that drive the output.
pub fn pins(shipped_cell: &Group, ff: &Group, netlist_text: &str, cell: &str) -> Result<Pins> {
    let label = ff.label();
    let state = match ff.args.first() {
        Some(name) => name.clone(),
        None => bail!("{label} names no state"),
    };
    let clock = ff.attr_text("clocked_on").and_then(|t| pin_name(&t));
    let data = ff.attr_text("next_state").and_then(|t| pin_name(&t));
    let (Some(clock), Some(data)) = (clock, data) else {
        bail!("{label}: only a D flip-flop clocked on the rising edge of one pin is characterised");
    };
    let outputs: Vec<String> = shipped_cell
        .groups_of("pin")
        .filter(|pin| pin.attr_text("function").as_deref() == Some(state.as_str()))
        .filter_map(|pin| pin.name().map(str::to_string))
        .collect();
    let output = match outputs.as_slice() {
        [one] => one.clone(),
        _ => bail!("{label}: {} pins have the function {state}, one is needed", outputs.len()),
    };

    let (ports, transistors) = netlist::transistors(&netlist::kit_subckt(netlist_text, cell)?)?;
    for pin in [&clock, &data, &output] {
        if !ports.contains(pin) {
            bail!("{label}: pin {pin} is not a port of the netlist");
        }
    }
    let mut gates: Vec<String> = transistors
        .iter()
        .filter(|t| t.drain == output || t.source == output)
        .map(|t| t.gate.strip_suffix(&format!("_vt{}", t.name)).unwrap_or(&t.gate).to_string())
        .collect();
    gates.sort();
    gates.dedup();
    let store = match gates.as_slice() {
        [one] if !ports.contains(one) => one.clone(),
        _ => bail!("{label}: output {output} is not driven by one inverter from a node inside the cell (gates {gates:?})"),
    };
    Ok(Pins { clock, data, output, store })
}

// BENCHES

/// Which constraint a run probes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Setup,      // data edge ahead of the rising clock
    Hold,       // data edge after the rising clock
    PulseHigh,  // width of a clock pulse high
    PulseLow,   // width of a clock pulse low
}

pub struct Register<'a> {
    pub setup: &'a Setup<'a>,
    pub pins: Pins,
}

/// Time from an edge's start to its input threshold crossing, and the edge's length.
fn edge_times(setup: &Setup, slew: f64, rising: bool) -> Result<(f64, f64)> {
    let shape = setup.driver.shape(slew, true)?;
    let Some(&(end, _)) = shape.last() else { bail!("driver waveform at {slew:e} s has no points") };
    let fraction = if rising { setup.thresholds.input_rise } else { 1.0 - setup.thresholds.input_fall };
    let at = shape.windows(2).find(|w| w[0].1 <= fraction && w[1].1 >= fraction);
    match at {
        Some(w) => Ok((w[0].0 + (w[1].0 - w[0].0) * (fraction - w[0].1) / (w[1].1 - w[0].1), end)),
        None => bail!("driver waveform at {slew:e} s never reaches {fraction}"),
    }
}

/// Whether Q made one clean edge toward `to_high` by `deadline` and ended settled at that rail.
pub fn judge(time: &[f64], q: &[f64], to_high: bool, deadline: f64, output_threshold: f64) -> Result<bool> {
    let level = output_threshold * VDD;
    let (edge, back) = if to_high { (Edge::Rise, Edge::Fall) } else { (Edge::Fall, Edge::Rise) };
    let Some(&last) = q.last() else { bail!("no output waveform to judge") };
    let crossing = match measure::crossing(time, q, level, edge, time[0]) {
        Ok(t) => t,
        Err(_) => return Ok(false),
    };
    if crossing > deadline {
        return Ok(false);
    }
    if measure::crossing(time, q, level, back, crossing).is_ok() {
        return Ok(false);
    }
    let rail = if to_high { VDD } else { 0.0 };
    Ok((last - rail).abs() <= SETTLED * VDD)
}

impl Register<'_> {
    fn initial(&self, q_high: bool) -> Vec<(String, f64)> {
        vec![(self.pins.store.clone(), if q_high { 0.0 } else { VDD })]
    }

    fn shape(&self, slew: f64) -> Result<Vec<(f64, f64)>> {
        self.setup.driver.shape(slew, true)
    }

    fn run(&self, drives: Vec<(String, Drive)>, load: f64, stop: f64, q_high: bool) -> Result<Waveforms> {
        let stimulus = Stimulus {
            drives,
            output: self.pins.output.clone(),
            load,
            stop,
            tmax: TMAX,
            initial: self.initial(q_high),
        };
        self.setup.simulate(&stimulus)
    }

    fn waves<'w>(&self, wave: &'w Waveforms) -> Result<(&'w [f64], &'w [f64])> {
        Ok((wave.node(&self.pins.clock.to_lowercase())?, wave.node(&self.pins.output.to_lowercase())?))
    }

    /// Stimulus of a CLK→Q edge: Q starts at the other level, D already at the new one.
    pub fn clock_stimulus(&self, q_rising: bool, slew: f64, load: f64) -> Result<Stimulus> {
        let shape = self.shape(slew)?;
        let end = shape.last().map_or(0.0, |p| p.0);
        Ok(Stimulus {
            drives: vec![
                (self.pins.clock.clone(), Drive::Edge { rising: true, start: EDGE_START, shape }),
                (self.pins.data.clone(), Drive::Level(q_rising)),
            ],
            output: self.pins.output.clone(),
            load,
            stop: stop_time(end, load),
            tmax: TMAX,
            initial: self.initial(!q_rising),
        })
    }

    pub fn clock_edge(&self, q_rising: bool, slew: f64, load: f64) -> Result<EdgeResult> {
        let place = format!(
            "{} at {} {}->{} {} at slew {:.4} ns, load {:.5} pF",
            self.setup.bench.cell,
            self.setup.bench.corner,
            self.pins.clock,
            self.pins.output,
            if q_rising { "rise" } else { "fall" },
            slew * 1e9,
            load * 1e12
        );
        let stimulus = self.clock_stimulus(q_rising, slew, load)?;
        let t = &self.setup.thresholds;
        let watch = [
            Crossing { node: self.pins.clock.to_lowercase(), level: t.input_rise * VDD, rising: true, after: EDGE_START },
            Crossing {
                node: self.pins.output.to_lowercase(),
                level: if q_rising { t.slew_upper_rise } else { t.slew_lower_fall } * VDD,
                rising: q_rising,
                after: EDGE_START,
            },
        ];
        let wave = self.setup.simulate_until(&stimulus, &watch).context(&place)?;
        let (clock, q) = self.waves(&wave)?;
        bench::measure_edge(&wave.time, clock, q, true, q_rising, &self.setup.thresholds).context(place)
    }

    /// Both Q edges at one CLK slew and Q load, as the tables of a rising_edge arc hold them.
    pub fn point(&self, slew: f64, load: f64) -> Result<PointResult> {
        Ok(PointResult { rise: self.clock_edge(true, slew, load)?, fall: self.clock_edge(false, slew, load)? })
    }

    /// Stores a 0 and a 1 on the rising clock edge and holds each through the falling edge
    /// while D moves away from it, or fails saying which it did not.
    pub fn check_capture(&self, slew: f64, load: f64) -> Result<()> {
        let shape = self.shape(slew)?;
        let end = shape.last().map_or(0.0, |p| p.0);
        let data_move = EDGE_START + end + 1e-9;
        let clock_fall = data_move + end + 0.5e-9;
        let stop = clock_fall + end + 1e-9;
        for value in [false, true] {
            let drives = vec![
                (self.pins.clock.clone(), Drive::Edges { rising: true, starts: vec![EDGE_START, clock_fall], shape: shape.clone() }),
                (self.pins.data.clone(), Drive::Edge { rising: !value, start: data_move, shape: shape.clone() }),
            ];
            let wave = self.run(drives, load, stop, !value)?;
            let (_, q) = self.waves(&wave)?;
            let rail = if value { VDD } else { 0.0 };
            let stored = measure::value_at(&wave.time, q, data_move)?;
            let held = *q.last().unwrap();
            let cell = &self.setup.bench.cell;
            let corner = &self.setup.bench.corner;
            let bit = u8::from(value);
            if (stored - rail).abs() > SETTLED * VDD {
                bail!("{cell} at {corner} does not store a {bit} on the rising clock edge: Q is {stored:.3} V");
            }
            if (held - rail).abs() > SETTLED * VDD {
                bail!("{cell} at {corner} does not hold a {bit} through the falling clock edge: Q ends at {held:.3} V");
            }
        }
        Ok(())
    }

    /// Whether the register works at `value` of a check. `rising` is the data edge for setup
    /// and hold, and the level stored for a pulse. `reference` is CLK→Q at `clock_slew` with
    /// ample margin, at `load`.
    pub fn works(&self, check: Check, rising: bool, clock_slew: f64, data_slew: f64, load: f64, reference: &PointResult, value: f64) -> Result<bool> {
        let (stimulus, to_high, deadline) = self.constraint_stimulus(check, rising, clock_slew, data_slew, load, reference, value)?;
        let place = format!(
            "{} at {} {check:?} {} at {:.4} ps, clock slew {:.4} ns, data slew {:.4} ns",
            self.setup.bench.cell,
            self.setup.bench.corner,
            if rising { "rise" } else { "fall" },
            value * 1e12,
            clock_slew * 1e9,
            data_slew * 1e9
        );
        let wave = self.setup.simulate(&stimulus).context(place)?;
        let (_, q) = self.waves(&wave)?;
        let threshold = if to_high { self.setup.thresholds.output_rise } else { self.setup.thresholds.output_fall };
        judge(&wave.time, q, to_high, deadline, threshold)
    }

    /// The stimulus of one constraint run, the Q edge it must make and the time by which Q must
    /// cross its threshold.
    pub fn constraint_stimulus(
        &self,
        check: Check,
        rising: bool,
        clock_slew: f64,
        data_slew: f64,
        load: f64,
        reference: &PointResult,
        value: f64,
    ) -> Result<(Stimulus, bool, f64)> {
        let clock_shape = self.shape(clock_slew)?;
        let data_shape = self.shape(data_slew)?;
        let (clock_rise, clock_end) = edge_times(self.setup, clock_slew, true)?;
        let (clock_fall, _) = edge_times(self.setup, clock_slew, false)?;
        let (data_half, data_end) = edge_times(self.setup, data_slew, rising)?;
        let edge_of = |to_high: bool| if to_high { reference.rise } else { reference.fall };
        let settle = |to_high: bool| 50e-12 + 2.0 * edge_of(to_high).transition;
        let late = |clock_at: f64, to_high: bool| clock_at + (1.0 + PUSH_OUT) * edge_of(to_high).delay;
        let clock = self.pins.clock.clone();
        let data = self.pins.data.clone();

        let (drives, q_start, to_high, deadline, stop) = match check {
            Check::Setup | Check::Hold => {
                // Setup captures the new level. Hold captures the old one, so Q starts at the new.
                let separation = if check == Check::Setup { -value } else { value };
                let clock_at = EDGE_START + clock_rise.max(data_half - separation);
                let data_at = clock_at + separation;
                let to_high = if check == Check::Setup { rising } else { !rising };
                let deadline = late(clock_at, to_high);
                let data_done = data_at - data_half + data_end;
                let stop = deadline.max(late(data_done, to_high)) + settle(to_high);
                let drives = vec![
                    (clock, Drive::Edge { rising: true, start: clock_at - clock_rise, shape: clock_shape }),
                    (data, Drive::Edge { rising, start: data_at - data_half, shape: data_shape }),
                ];
                (drives, !to_high, to_high, deadline, stop)
            }
            Check::PulseHigh => {
                let clock_at = EDGE_START + clock_rise;
                let back = clock_at + value - clock_fall;
                let deadline = late(clock_at, rising);
                let stop = deadline.max(back + clock_end) + settle(rising);
                let drives = vec![
                    (clock, Drive::Edges { rising: true, starts: vec![EDGE_START, back], shape: clock_shape }),
                    (data, Drive::Level(rising)),
                ];
                (drives, !rising, rising, deadline, stop)
            }
            Check::PulseLow => {
                // CLK rises first with D at the old level, D moves while CLK is high and the
                // master is closed, and the low pulse then lets the new level in.
                let data_start = EDGE_START + clock_end + 50e-12;
                let fall_start = data_start + data_end + 200e-12;
                let clock_at = fall_start + clock_fall + value;
                let rise_start = clock_at - clock_rise;
                let deadline = late(clock_at, rising);
                let stop = deadline + settle(rising);
                let drives = vec![
                    (clock, Drive::Edges { rising: true, starts: vec![EDGE_START, fall_start, rise_start], shape: clock_shape }),
                    (data, Drive::Edge { rising, start: data_start, shape: data_shape }),
                ];
                (drives, !rising, rising, deadline, stop)
            }
        };
        let stimulus = Stimulus {
            drives,
            output: self.pins.output.clone(),
            load,
            stop,
            tmax: TMAX,
            initial: self.initial(q_start),
        };
        Ok((stimulus, to_high, deadline))
    }

    /// The least working value of a check by bracket search and bisection from `guess`.
    pub fn constraint(&self, check: Check, rising: bool, clock_slew: f64, data_slew: f64, load: f64, reference: &PointResult, guess: f64) -> Result<f64> {
        let label = format!(
            "{} at {} {check:?} {} at clock slew {:.4} ns, data slew {:.4} ns",
            self.setup.bench.cell,
            self.setup.bench.corner,
            if rising { "rise" } else { "fall" },
            clock_slew * 1e9,
            data_slew * 1e9
        );
        least_working(&label, guess, &search_for(check), |value| self.works(check, rising, clock_slew, data_slew, load, reference, value))
    }

    /// The run that measures a pin's capacitance at `slew` with Q at `load`, and the time at
    /// which its falling edge starts. The pin pulses high once, with CLK low while D moves.
    pub fn capacitance_stimulus(&self, pin: &str, slew: f64, load: f64) -> Result<(Stimulus, f64)> {
        let shape = self.shape(slew)?;
        let end = shape.last().map_or(0.0, |p| p.0);
        let fall_start = EDGE_START + stop_time(end, load);
        let stop = fall_start + stop_time(end, load);
        let mut drives = vec![(pin.to_string(), Drive::Edges { rising: true, starts: vec![EDGE_START, fall_start], shape })];
        if *pin != self.pins.clock {
            drives.push((self.pins.clock.clone(), Drive::Level(false)));
        }
        if *pin != self.pins.data {
            drives.push((self.pins.data.clone(), Drive::Level(true)));
        }
        let stimulus = Stimulus { drives, output: self.pins.output.clone(), load, stop, tmax: TMAX, initial: self.initial(false) };
        Ok((stimulus, fall_start))
    }

    /// Charge over the swing of a pin's rising and falling edge, at `slew` with Q at `load`.
    pub fn pin_capacitance(&self, pin: &str, slew: f64, load: f64) -> Result<(f64, f64)> {
        let (stimulus, fall_start) = self.capacitance_stimulus(pin, slew, load)?;
        let wave = self.setup.simulate(&stimulus)?;
        let current = wave.source_current(&format!("v{}", pin.to_lowercase()))?;
        pulse_capacitance(&wave.time, current, fall_start).context(format!("{} pin {pin}", self.setup.bench.cell))
    }
}

/// A pulse width per CLK slew from the searches of the two stored levels: the larger of each pair.
pub fn wider(one: &[f64], other: &[f64]) -> Result<Vec<f64>> {
    if one.len() != other.len() {
        bail!("pulse widths of the two levels number {} and {}", one.len(), other.len());
    }
    Ok(one.iter().zip(other).map(|(a, b)| a.max(*b)).collect())
}

/// Capacitance of a pulse's rising and falling edge: the charge that the pin's source delivers
/// from the start of the run to `fall_start`, and from there to the end, over the swing.
pub fn pulse_capacitance(time: &[f64], current: &[f64], fall_start: f64) -> Result<(f64, f64)> {
    // The run ends at the stop time as the deck prints it, which can fall short of the stop asked for.
    let (Some(&first), Some(&end)) = (time.first(), time.last()) else { bail!("no waveform to take the pin charge from") };
    let rise = bench::pin_charge(time, current, first, fall_start)? / VDD;
    let fall = -bench::pin_charge(time, current, fall_start, end)? / VDD;
    for (c, edge) in [(rise, "rising"), (fall, "falling")] {
        if !(c > 0.0) {
            bail!("{c:.4e} F on the {edge} edge is no capacitance");
        }
    }
    Ok((rise, fall))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn count(threshold: f64, search: &Search, guess: f64) -> (Result<f64>, usize) {
        let mut runs = 0;
        let result = least_working("test", guess, search, |x| {
            runs += 1;
            Ok(x >= threshold)
        });
        (result, runs)
    }

    #[test]
    fn bisection_finds_the_threshold_from_either_side() {
        for (threshold, guess) in [(37.3e-12, 0.0), (-123.4e-12, 0.0), (0.2e-12, 0.0), (400e-12, 500e-12), (-1e-9, 1e-9)] {
            let (result, runs) = count(threshold, &SEARCH, guess);
            let found = result.unwrap();
            assert!(found >= threshold && found - threshold <= SEARCH.resolution, "{threshold:e}: {found:e}");
            assert!(runs <= 1 + SEARCH.probes + SEARCH.halvings, "{runs} runs");
        }
    }

    #[test]
    fn bisection_that_never_brackets_fails() {
        let (result, runs) = count(1.0, &SEARCH, 0.0);
        assert!(result.unwrap_err().0.contains("never brackets, still fails"));
        assert_eq!(runs, 1 + SEARCH.probes);
        let (result, _) = count(-1.0, &SEARCH, 0.0);
        assert!(result.unwrap_err().0.contains("never brackets, still works"));
        // just inside the reach of the last probe it brackets
        let reach: f64 = (0..SEARCH.probes).map(|k| SEARCH.step * 2f64.powi(k as i32)).sum();
        assert!(count(reach - 1e-15, &SEARCH, 0.0).0.is_ok());
        assert!(count(reach + 1e-15, &SEARCH, 0.0).0.is_err());
    }

    #[test]
    fn bisection_stops_at_its_halving_count() {
        let fine = Search { resolution: 1e-18, ..SEARCH };
        let (result, runs) = count(37.3e-12, &fine, 0.0);
        assert!(result.unwrap_err().0.contains("undecided"));
        assert!(runs <= 1 + SEARCH.probes + SEARCH.halvings);
        let bad = Search { step: 0.0, ..SEARCH };
        assert!(count(1e-12, &bad, 0.0).0.is_err());
        assert!(count(1e-12, &SEARCH, f64::NAN).0.is_err());
    }

    #[test]
    fn floor_limits_the_search() {
        let floored = Search { floor: Some(0.0), ..SEARCH };
        let found = count(3e-12, &floored, -50e-12).0.unwrap();
        assert!((3e-12..=3.5e-12).contains(&found), "{found:e}");
        let (found, runs) = count(-3e-12, &floored, 10e-12);
        assert_eq!(found.unwrap(), 0.0);
        assert_eq!(runs, 2);
        let (found, runs) = count(-3e-12, &floored, -10e-12);
        assert_eq!(found.unwrap(), 0.0);
        assert_eq!(runs, 1);
    }

    #[test]
    fn errors_of_a_run_pass_through() {
        let result = least_working("test", 0.0, &SEARCH, |_| bail!("solver gave up"));
        assert!(result.unwrap_err().0.contains("solver gave up"));
    }

    #[test]
    fn pulse_width_takes_the_wider_level_in_either_order() {
        assert_eq!(wider(&[96e-12, 150e-12, 0.0], &[53e-12, 190e-12, 0.0]).unwrap(), vec![96e-12, 190e-12, 0.0]);
        assert_eq!(wider(&[53e-12, 190e-12], &[96e-12, 150e-12]).unwrap(), vec![96e-12, 190e-12]);
        assert!(wider(&[1e-12], &[1e-12, 2e-12]).is_err());
    }

    #[test]
    fn pulse_capacitance_from_known_charges() {
        // 1.8 fC in on the rising edge and 0.9 fC out on the falling one, which starts at 3 ps
        let time = [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12];
        let current = [0.0, -1.8e-3, 0.0, 0.0, 0.9e-3, 0.0];
        let (rise, fall) = pulse_capacitance(&time, &current, 3e-12).unwrap();
        assert!((rise - 1e-15).abs() < 1e-27, "{rise:e}");
        assert!((fall - 0.5e-15).abs() < 1e-27, "{fall:e}");
        // the two edges in the other order of size
        let (rise, fall) = pulse_capacitance(&time, &[0.0, -0.9e-3, 0.0, 0.0, 1.8e-3, 0.0], 3e-12).unwrap();
        assert!(rise < fall, "{rise:e} {fall:e}");
        assert!(pulse_capacitance(&time, &[0.0, 1.8e-3, 0.0, 0.0, 0.9e-3, 0.0], 3e-12).unwrap_err().0.contains("rising edge is no capacitance"));
        assert!(pulse_capacitance(&time, &[0.0, -1.8e-3, 0.0, 0.0, -0.9e-3, 0.0], 3e-12).unwrap_err().0.contains("falling edge"));
        assert!(pulse_capacitance(&time, &current, 9e-12).is_err());
        assert!(pulse_capacitance(&[], &[], 3e-12).is_err());
        assert!(pulse_capacitance(&time, &current[..4], 3e-12).is_err());
    }

    fn ramp(t0: f64, t1: f64, from: f64, to: f64, time: &[f64]) -> Vec<f64> {
        time.iter().map(|&t| from + (to - from) * ((t - t0) / (t1 - t0)).clamp(0.0, 1.0)).collect()
    }

    #[test]
    fn judge_reads_time_sense_and_settling() {
        let time: Vec<f64> = (0..=1000).map(|k| k as f64 * 1e-12).collect();
        let rise = ramp(400e-12, 500e-12, 0.0, VDD, &time);
        assert!(judge(&time, &rise, true, 451e-12, 0.5).unwrap());
        assert!(!judge(&time, &rise, true, 449e-12, 0.5).unwrap());
        assert!(!judge(&time, &rise, false, 1e-9, 0.5).unwrap());
        let fall = ramp(400e-12, 500e-12, VDD, 0.0, &time);
        assert!(judge(&time, &fall, false, 451e-12, 0.5).unwrap());
        assert!(!judge(&time, &fall, true, 1e-9, 0.5).unwrap());
        // a rise that comes back, and one that stops short of the rail
        let back: Vec<f64> = rise.iter().zip(ramp(700e-12, 800e-12, 0.0, VDD, &time)).map(|(a, b)| a - b).collect();
        assert!(!judge(&time, &back, true, 1e-9, 0.5).unwrap());
        let short = ramp(400e-12, 500e-12, 0.0, 0.85 * VDD, &time);
        assert!(!judge(&time, &short, true, 1e-9, 0.5).unwrap());
        let nearly = ramp(400e-12, 500e-12, 0.0, 0.91 * VDD, &time);
        assert!(judge(&time, &nearly, true, 1e-9, 0.5).unwrap());
        assert!(judge(&time, &[], true, 1e-9, 0.5).is_err());
    }
}
