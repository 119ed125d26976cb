use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::bail;
use crate::bench::{self, Drive, VDD};
use crate::characterise::{Driver, EDGE_START, TMAX};
use crate::device;
use crate::error::{Context, Result};
use crate::flow::{self, HeaderDriver};
use crate::kit::Kit;
use crate::liberty::{self, Header};
use crate::ngspice;

pub const STAGES: usize = 5;
pub const INPUT_SLEW: f64 = 0.1e-9;
pub const OUTPUT_LOAD: f64 = 5e-15;

const INVERTER: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";

// The path settles within 0.5 ns, so each input edge has 1.5 ns to itself.
const FALL_START: f64 = 1.55e-9;
const STOP: f64 = 3.05e-9;
const STEP: f64 = 1e-12;

/// Delay and output slew of one stage edge, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub slew: f64,
}

/// Stage number and whether its output rises.
pub type Key = (usize, bool);

fn edge_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

fn parse_edge(word: &str) -> Option<bool> {
    match word {
        "rise" => Some(true),
        "fall" => Some(false),
        _ => None,
    }
}

fn number(word: &str, what: &str) -> Result<f64> {
    match word.parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => bail!("{what} '{word}' is not a number"),
    }
}

fn complete<T>(found: &BTreeMap<Key, T>, source: &str) -> Result<()> {
    for stage in 1..=STAGES {
        for rising in [true, false] {
            if !found.contains_key(&(stage, rising)) {
                bail!("{source} has no figures for stage {stage} {}", edge_name(rising));
            }
        }
    }
    Ok(())
}

// OPENSTA

/// One stage edge as OpenSTA reports it, with the stage's input pin and cell.
#[derive(Clone, Debug, PartialEq)]
pub struct StaStage {
    pub pin: String,
    pub cell: String,
    pub figures: Figures,
}

/// Output of chain.tcl. Every line must be a chain or a stage line, and every stage
/// edge must appear exactly once.
pub fn parse_sta(text: &str) -> Result<BTreeMap<Key, StaStage>> {
    let mut drive = None;
    let mut stages: BTreeMap<Key, StaStage> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let place = format!("OpenSTA output line {}", index + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            ["chain", "input_slew", slew, "output_load", load] => {
                if drive.is_some() {
                    bail!("{place}: a second chain line");
                }
                drive = Some((number(slew, "input slew").context(&place)? * 1e-9, number(load, "output load").context(&place)? * 1e-12));
            }
            ["stage", stage, pin, cell, edge, "delay", delay, "slew", slew] => {
                let stage = match stage.parse::<usize>() {
                    Ok(n) if (1..=STAGES).contains(&n) => n,
                    _ => bail!("{place}: stage '{stage}' is not one of 1 to {STAGES}"),
                };
                let Some(rising) = parse_edge(edge) else { bail!("{place}: edge '{edge}' is neither rise nor fall") };
                let figures = Figures {
                    delay: number(delay, "delay").context(&place)? * 1e-9,
                    slew: number(slew, "slew").context(&place)? * 1e-9,
                };
                if figures.slew <= 0.0 {
                    bail!("{place}: slew {slew} ns is not positive");
                }
                if let Some((_, other)) = stages.iter().find(|((s, _), _)| *s == stage)
                    && (other.pin != *pin || other.cell != *cell)
                {
                    bail!("{place}: stage {stage} is {pin} of {cell} here and {} of {} before", other.pin, other.cell);
                }
                let entry = StaStage { pin: pin.to_string(), cell: cell.to_string(), figures };
                if stages.insert((stage, rising), entry).is_some() {
                    bail!("{place}: stage {stage} {edge} appears twice");
                }
            }
            _ => bail!("{place}: '{}' is neither a chain nor a stage line", line.trim()),
        }
    }

    let Some((slew, load)) = drive else { bail!("OpenSTA output has no chain line") };
    if (slew - INPUT_SLEW).abs() > 1e-6 * INPUT_SLEW || (load - OUTPUT_LOAD).abs() > 1e-6 * OUTPUT_LOAD {
        bail!(
            "OpenSTA ran the chain at {:.4} ns and {:.4} fF, the deck at {:.4} ns and {:.4} fF",
            slew * 1e9,
            load * 1e15,
            INPUT_SLEW * 1e9,
            OUTPUT_LOAD * 1e15
        );
    }
    complete(&stages, "OpenSTA output")?;
    Ok(stages)
}

/// Runs an OpenSTA script with files named by environment variables, each given absolutely,
/// and returns what it printed.
pub fn run_sta(script: &Path, files: &[(&str, &Path)]) -> Result<String> {
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(script);
    for (name, path) in files {
        command.env(name, path.canonicalize().context(format!("{name} {}", path.display()))?);
    }
    let output = match command.output() {
        Ok(output) => output,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => bail!("sta was not found on PATH, so {} cannot run", script.display()),
        Err(e) => bail!("starting sta on {}: {e}", script.display()),
    };
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        bail!("sta on {} ended with {}:\n{text}", script.display(), output.status);
    }
    Ok(text)
}

// NGSPICE

fn measure_name(word: &str) -> Option<(&'static str, usize, bool)> {
    let (kind, rest) = if let Some(rest) = word.strip_prefix("delay") {
        ("delay", rest)
    } else if let Some(rest) = word.strip_prefix("slew") {
        ("slew", rest)
    } else {
        return None;
    };
    let (stage, edge) = rest.split_once('_')?;
    Some((kind, stage.parse().ok()?, parse_edge(edge)?))
}

/// The `.meas` results of chain.sp from an ngspice log. Slews are the trip-point times divided
/// by `derate`, as a Liberty table holds them and OpenSTA reports them.
/// A measure line without a number, a measure given twice and a missing one are errors.
pub fn parse_ngspice(log: &str, derate: f64) -> Result<BTreeMap<Key, Figures>> {
    let mut delays: BTreeMap<Key, f64> = BTreeMap::new();
    let mut slews: BTreeMap<Key, f64> = BTreeMap::new();
    for (index, line) in log.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some((kind, stage, rising)) = words.first().and_then(|w| measure_name(w)) else { continue };
        let place = format!("ngspice log line {}", index + 1);
        if !(1..=STAGES).contains(&stage) {
            bail!("{place}: measure {} names stage {stage}, the chain has {STAGES}", words[0]);
        }
        let value = match words.as_slice() {
            [_, "=", value, ..] => number(value, words[0]).context(&place)?,
            _ => bail!("{place}: '{}' holds no value", line.trim()),
        };
        let map = if kind == "delay" { &mut delays } else { &mut slews };
        if map.insert((stage, rising), value).is_some() {
            bail!("{place}: {} appears twice", words[0]);
        }
    }
    complete(&delays, "ngspice delay measures")?;
    complete(&slews, "ngspice slew measures")?;
    Ok(delays.iter().map(|(key, &delay)| (*key, Figures { delay, slew: slews[key] / derate })).collect())
}

/// Input of the deck: one rising edge at EDGE_START and one falling edge at FALL_START.
pub fn input_pwl(shape: &[(f64, f64)]) -> Result<Vec<(f64, f64)>> {
    let end = shape.last().map_or(0.0, |p| p.0);
    if EDGE_START + end >= FALL_START {
        bail!("the rising input edge lasts {:.4} ns and runs into the falling one", end * 1e9);
    }
    let rise = Drive::Edge { rising: true, start: EDGE_START, shape: shape.to_vec() };
    let fall = Drive::Edge { rising: false, start: FALL_START, shape: shape.to_vec() };
    let mut points = rise.pwl(FALL_START);
    for point in fall.pwl(STOP) {
        if point.0 > points.last().unwrap().0 {
            points.push(point);
        }
    }
    Ok(points)
}

pub fn deck(template: &str, models: &Path, netlists: &Path, header: &Header) -> Result<String> {
    let netlist = |cell: &str| -> Result<String> {
        let path = netlists.join(format!("{cell}.spice"));
        let path = path.canonicalize().context(format!("netlist {}", path.display()))?;
        Ok(path.display().to_string())
    };
    let shape = HeaderDriver(header).shape(INPUT_SLEW, true)?;
    let thresholds = flow::thresholds(header);
    let volts = |fraction: f64| format!("{:.6}", fraction * VDD);
    let text = template
        .replace("{models}", &models.display().to_string())
        .replace("{inverter}", &netlist(INVERTER)?)
        .replace("{nand}", &netlist(NAND)?)
        .replace("{options}", device::SIM_OPTIONS)
        .replace("{input}", &bench::pwl_text(&input_pwl(&shape)?))
        .replace("{load}", &format!("{OUTPUT_LOAD:.9e}"))
        .replace("{step}", &format!("{STEP:.9e}"))
        .replace("{stop}", &format!("{STOP:.9e}"))
        .replace("{tmax}", &format!("{TMAX:.9e}"))
        .replace("{input_rise}", &volts(thresholds.input_rise))
        .replace("{input_fall}", &volts(thresholds.input_fall))
        .replace("{output_rise}", &volts(thresholds.output_rise))
        .replace("{output_fall}", &volts(thresholds.output_fall))
        .replace("{lower_rise}", &volts(thresholds.slew_lower_rise))
        .replace("{upper_rise}", &volts(thresholds.slew_upper_rise))
        .replace("{lower_fall}", &volts(thresholds.slew_lower_fall))
        .replace("{upper_fall}", &volts(thresholds.slew_upper_fall));
    if let Some(at) = text.find('{') {
        let rest = &text[at..];
        let name = &rest[..rest.find('}').map_or(rest.len(), |e| e + 1)];
        bail!("chain deck template holds {name}, which nuvtro does not fill");
    }
    Ok(text)
}

// COMPARISON

#[derive(Clone, Debug)]
pub struct Row {
    pub stage: usize,
    pub pin: String,
    pub cell: String,
    pub rising: bool,
    pub sta: Figures,
    pub ngspice: Figures,
}

/// Error over the reference's magnitude, so that a negative reference keeps the sign.
pub fn percent(value: f64, reference: f64) -> f64 {
    (value - reference) / reference.abs() * 100.0
}

impl Row {
    pub fn delay_error(&self) -> f64 {
        percent(self.sta.delay, self.ngspice.delay)
    }

    pub fn slew_error(&self) -> f64 {
        percent(self.sta.slew, self.ngspice.slew)
    }
}

pub fn rows(sta: &BTreeMap<Key, StaStage>, ngspice: &BTreeMap<Key, Figures>) -> Result<Vec<Row>> {
    complete(sta, "OpenSTA output")?;
    complete(ngspice, "ngspice measures")?;
    Ok(sta
        .iter()
        .map(|(&(stage, rising), s)| Row {
            stage,
            pin: s.pin.clone(),
            cell: s.cell.clone(),
            rising,
            sta: s.figures,
            ngspice: ngspice[&(stage, rising)],
        })
        .collect())
}

/// Error of the greatest size, with its sign, and the RMS over all rows, in percent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Score {
    pub worst: f64,
    pub rms: f64,
}

pub fn score(errors: &[f64]) -> Result<Score> {
    let Some(worst) = errors.iter().copied().max_by(|a, b| a.abs().total_cmp(&b.abs())) else { bail!("no errors to score") };
    let rms = (errors.iter().map(|e| e * e).sum::<f64>() / errors.len() as f64).sqrt();
    Ok(Score { worst, rms })
}

/// Input-to-output delay of the chain for one input edge, summed over its stages.
pub fn path_delay(rows: &[Row], input_rising: bool, figures: impl Fn(&Row) -> Figures) -> f64 {
    // Odd stages invert the input edge and even stages restore it.
    rows.iter().filter(|r| r.rising == (input_rising == (r.stage % 2 == 0))).map(|r| figures(r).delay).sum()
}

pub fn report_csv(rows: &[Row]) -> String {
    let mut out = String::from(
        "stage,pin,cell,output_edge,sta_delay_ps,ngspice_delay_ps,delay_error_pct,sta_slew_ps,ngspice_slew_ps,slew_error_pct\n",
    );
    for r in rows {
        writeln!(
            out,
            "{},{},{},{},{:.3},{:.3},{:.2},{:.3},{:.3},{:.2}",
            r.stage,
            r.pin,
            r.cell,
            edge_name(r.rising),
            r.sta.delay * 1e12,
            r.ngspice.delay * 1e12,
            r.delay_error(),
            r.sta.slew * 1e12,
            r.ngspice.slew * 1e12,
            r.slew_error()
        )
        .unwrap();
    }
    out
}

pub fn summary(rows: &[Row]) -> Result<String> {
    let mut out = String::from("| stage | pin | output edge | OpenSTA delay | ngspice delay | error | OpenSTA slew | ngspice slew | error |\n|---|---|---|---|---|---|---|---|---|\n");
    for r in rows {
        writeln!(
            out,
            "| {} | {} {} | {} | {:.2} ps | {:.2} ps | {:+.2} % | {:.2} ps | {:.2} ps | {:+.2} % |",
            r.stage,
            r.cell.trim_start_matches("sky130_fd_sc_hd__"),
            r.pin.rsplit('/').next().unwrap_or(&r.pin),
            edge_name(r.rising),
            r.sta.delay * 1e12,
            r.ngspice.delay * 1e12,
            r.delay_error(),
            r.sta.slew * 1e12,
            r.ngspice.slew * 1e12,
            r.slew_error()
        )
        .unwrap();
    }
    for input_rising in [true, false] {
        let sta = path_delay(rows, input_rising, |r| r.sta);
        let spice = path_delay(rows, input_rising, |r| r.ngspice);
        writeln!(
            out,
            "path, input {}: OpenSTA {:.2} ps, ngspice {:.2} ps ({:+.2} %)",
            edge_name(input_rising),
            sta * 1e12,
            spice * 1e12,
            percent(sta, spice)
        )
        .unwrap();
    }
    let delay = score(&rows.iter().map(Row::delay_error).collect::<Vec<_>>())?;
    let slew = score(&rows.iter().map(Row::slew_error).collect::<Vec<_>>())?;
    writeln!(out, "stage delay error: worst {:+.2} %, RMS {:.2} %", delay.worst, delay.rms).unwrap();
    writeln!(out, "stage slew error: worst {:+.2} %, RMS {:.2} %", slew.worst, slew.rms).unwrap();
    Ok(out)
}

// RUN

/// Fills chain.sp of `case` from `header`, runs it in ngspice on the plain netlists in
/// `netlists`, and reads its measures. The deck and log are left in `out`.
pub fn run_ngspice(kit: &Kit, case: &Path, header: &Header, netlists: &Path, out: &Path) -> Result<BTreeMap<Key, Figures>> {
    std::fs::create_dir_all(out).context(out.display())?;
    let template_path = case.join("chain.sp");
    let template = std::fs::read_to_string(&template_path).context(template_path.display())?;
    let deck_path = out.join("chain.sp");
    std::fs::write(&deck_path, deck(&template, &kit.models_lib()?, netlists, header)?).context(deck_path.display())?;
    let log = ngspice::run(&deck_path, out, kit)?;
    std::fs::write(out.join("ngspice.log"), &log)?;
    parse_ngspice(&log, header.slew_derate_from_library).context(out.join("ngspice.log").display())
}

/// Times the chain in OpenSTA on `library` and in ngspice on the plain netlists in
/// `netlists`, with the case files from `case`, and writes the logs, deck and table to `out`.
pub fn run(kit: &Kit, case: &Path, library: &Path, netlists: &Path, out: &Path) -> Result<Vec<Row>> {
    let header = Header::from_library(&liberty::read_liberty(library)?).context(library.display())?;
    let reference = run_ngspice(kit, case, &header, netlists, out)?;

    let text = run_sta(&case.join("chain.tcl"), &[("CHAIN_LIBERTY", library)])?;
    std::fs::write(out.join("sta.log"), &text)?;
    let sta = parse_sta(&text).context(out.join("sta.log").display())?;

    let rows = rows(&sta, &reference)?;
    std::fs::write(out.join("chain.csv"), report_csv(&rows))?;
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn percent_keeps_its_sign_on_a_negative_reference() {
        assert!((percent(-9.0, -10.0) - 10.0).abs() < 1e-12);
        assert!((percent(11.0, 10.0) - 10.0).abs() < 1e-12);
        assert!((percent(9.0, 10.0) + 10.0).abs() < 1e-12);
    }

    const STA: &str = "chain input_slew 0.100000 output_load 0.005000
stage 1 s1/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise delay 0.071175 slew 0.042753
stage 1 s1/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall delay 0.067818 slew 0.044929
stage 2 s2/A sky130_fd_sc_hd__nand2_1 rise delay 0.069408 slew 0.060256
stage 2 s2/A sky130_fd_sc_hd__nand2_1 fall delay 0.051602 slew 0.042721
stage 3 s3/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise delay 0.046381 slew 0.033523
stage 3 s3/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall delay 0.054603 slew 0.037019
stage 4 s4/B sky130_fd_sc_hd__nand2_1 rise delay 0.073812 slew 0.067063
stage 4 s4/B sky130_fd_sc_hd__nand2_1 fall delay 0.051284 slew 0.042171
stage 5 s5/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise delay 0.048440 slew 0.036434
stage 5 s5/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 fall delay 0.060097 slew 0.041290
";

    const NGSPICE: &str = " Measurements for Transient Analysis

delay1_fall         =  6.006441e-11 targ=  1.933994e-10 trig=  1.333350e-10
delay1_rise         =  7.008585e-11 targ=  1.703436e-09 trig=  1.633350e-09
delay2_rise         =  7.472740e-11 targ=  2.681268e-10 trig=  1.933994e-10
delay2_fall         =  4.471653e-11 targ=  1.748152e-09 trig=  1.703436e-09
delay3_fall         =  5.325057e-11 targ=  3.213774e-10 trig=  2.681268e-10
delay3_rise         =  5.282694e-11 targ=  1.800979e-09 trig=  1.748152e-09
delay4_rise         =  8.310184e-11 targ=  4.044792e-10 trig=  3.213774e-10
delay4_fall         =  4.673039e-11 targ=  1.847710e-09 trig=  1.800979e-09
delay5_fall         =  6.418930e-11 targ=  4.686685e-10 trig=  4.044792e-10
delay5_rise         =  5.677845e-11 targ=  1.904488e-09 trig=  1.847710e-09
slew1_rise          =  4.215136e-11 targ=  1.723819e-09 trig=  1.681667e-09
slew1_fall          =  4.592471e-11 targ=  2.165869e-10 trig=  1.706622e-10
slew2_rise          =  6.505491e-11 targ=  3.045903e-10 trig=  2.395354e-10
slew2_fall          =  4.411429e-11 targ=  1.774583e-09 trig=  1.730469e-09
slew3_rise          =  4.158719e-11 targ=  1.823717e-09 trig=  1.782130e-09
slew3_fall          =  4.181647e-11 targ=  3.439444e-10 trig=  3.021280e-10
slew4_rise          =  7.067906e-11 targ=  4.414443e-10 trig=  3.707653e-10
slew4_fall          =  4.231221e-11 targ=  1.873674e-09 trig=  1.831362e-09
slew5_rise          =  4.306343e-11 targ=  1.927115e-09 trig=  1.884051e-09
slew5_fall          =  4.579622e-11 targ=  4.913340e-10 trig=  4.455378e-10

Total analysis time (seconds) = 0.26942
";

    fn without(text: &str, marker: &str) -> String {
        text.lines().filter(|l| !l.contains(marker)).map(|l| format!("{l}\n")).collect()
    }

    #[test]
    fn sta_output_reads_every_stage() {
        let stages = parse_sta(STA).unwrap();
        assert_eq!(stages.len(), 2 * STAGES);
        let s4 = &stages[&(4, true)];
        assert_eq!((s4.pin.as_str(), s4.cell.as_str()), ("s4/B", "sky130_fd_sc_hd__nand2_1"));
        assert!((s4.figures.delay - 73.812e-12).abs() < 1e-18);
        assert!((s4.figures.slew - 67.063e-12).abs() < 1e-18);
    }

    #[test]
    fn sta_garbled_line_fails() {
        let garbled = STA.replace("stage 3 s3/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise delay 0.046381", "stage 3 s3/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise delay 0.0463x1");
        let message = parse_sta(&garbled).unwrap_err().0;
        assert!(message.contains("line 6") && message.contains("0.0463x1"), "{message}");
        let warning = format!("{STA}Warning: chain.v line 3, module sky130 not found.\n");
        assert!(parse_sta(&warning).unwrap_err().0.contains("neither a chain nor a stage line"));
        assert!(parse_sta(&STA.replace("1 s1/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise", "1 s1/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 up")).is_err());
        assert!(parse_sta(&STA.replace("stage 5 s5/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise", "stage 6 s5/A sky130_fd_sc_hd__lpflow_clkinvkapwr_1 rise")).is_err());
        assert!(parse_sta(&STA.replace("slew 0.036434", "slew 0.000000")).is_err());
        assert!(parse_sta(&STA.replace("delay 0.048440 slew 0.036434", "delay 0.048440")).is_err());
    }

    #[test]
    fn sta_missing_stage_fails() {
        let message = parse_sta(&without(STA, "stage 4 s4/B sky130_fd_sc_hd__nand2_1 fall")).unwrap_err().0;
        assert!(message.contains("stage 4 fall"), "{message}");
        assert!(parse_sta(&without(STA, "chain input_slew")).unwrap_err().0.contains("no chain line"));
        assert!(parse_sta("").is_err());
    }

    #[test]
    fn sta_repeated_or_mismatched_lines_fail() {
        let line = STA.lines().nth(3).unwrap();
        assert!(parse_sta(&format!("{STA}{line}\n")).unwrap_err().0.contains("twice"));
        let moved = STA.replace("stage 2 s2/A sky130_fd_sc_hd__nand2_1 fall", "stage 2 s2/B sky130_fd_sc_hd__nand2_1 fall");
        assert!(parse_sta(&moved).unwrap_err().0.contains("before"));
        let slower = STA.replace("input_slew 0.100000", "input_slew 0.200000");
        assert!(parse_sta(&slower).unwrap_err().0.contains("0.2000 ns"));
        let heavier = STA.replace("output_load 0.005000", "output_load 0.005100");
        assert!(parse_sta(&heavier).is_err());
    }

    #[test]
    fn ngspice_log_reads_every_measure() {
        let figures = parse_ngspice(NGSPICE, 1.0).unwrap();
        assert_eq!(figures.len(), 2 * STAGES);
        assert_eq!(figures[&(4, true)], Figures { delay: 8.310184e-11, slew: 7.067906e-11 });
        let derated = parse_ngspice(NGSPICE, 0.5).unwrap();
        assert_eq!(derated[&(4, true)], Figures { delay: 8.310184e-11, slew: 7.067906e-11 / 0.5 });
    }

    #[test]
    fn ngspice_garbled_measure_fails() {
        let failed = NGSPICE.replace("delay3_rise         =  5.282694e-11", "delay3_rise         =  failed");
        let message = parse_ngspice(&failed, 1.0).unwrap_err().0;
        assert!(message.contains("line 8") && message.contains("failed"), "{message}");
        let bare = NGSPICE.replace("slew2_fall          =  4.411429e-11", "slew2_fall");
        assert!(parse_ngspice(&bare, 1.0).unwrap_err().0.contains("holds no value"));
        let line = NGSPICE.lines().nth(5).unwrap();
        assert!(parse_ngspice(&format!("{NGSPICE}{line}\n"), 1.0).unwrap_err().0.contains("twice"));
        assert!(parse_ngspice(&format!("{NGSPICE}delay6_rise = 1e-11\n"), 1.0).unwrap_err().0.contains("stage 6"));
    }

    #[test]
    fn ngspice_missing_stage_fails() {
        let message = parse_ngspice(&without(NGSPICE, "slew5_fall"), 1.0).unwrap_err().0;
        assert!(message.contains("stage 5 fall"), "{message}");
        assert!(parse_ngspice(&without(NGSPICE, "delay2_rise"), 1.0).unwrap_err().0.contains("stage 2 rise"));
        assert!(parse_ngspice("", 1.0).is_err());
    }

    #[test]
    fn path_delays_follow_the_inverting_stages() {
        let rows = rows(&parse_sta(STA).unwrap(), &parse_ngspice(NGSPICE, 1.0).unwrap()).unwrap();
        // fall, rise, fall, rise, fall for a rising input, as in OpenSTA's own path report
        assert!((path_delay(&rows, true, |r| r.sta) - 325.7e-12).abs() < 0.1e-12);
        assert!((path_delay(&rows, false, |r| r.sta) - 268.9e-12).abs() < 0.1e-12);
        assert!((path_delay(&rows, true, |r| r.ngspice) - 335.3e-12).abs() < 0.1e-12);
        assert!((path_delay(&rows, false, |r| r.ngspice) - 271.2e-12).abs() < 0.1e-12);
        let first = &rows[0];
        assert_eq!((first.stage, first.rising), (1, false));
        assert!((first.delay_error() - (67.818 / 60.06441 - 1.0) * 100.0).abs() < 1e-9);
        assert!(report_csv(&rows).lines().count() == 1 + 2 * STAGES);
        assert!(summary(&rows).unwrap().contains("stage delay error: worst +15.40 %"));
    }

    #[test]
    fn score_picks_the_largest_error_in_either_order() {
        assert_eq!(score(&[3.0, -4.0]).unwrap().worst, -4.0);
        assert_eq!(score(&[-4.0, 3.0]).unwrap().worst, -4.0);
        assert_eq!(score(&[-3.0, 4.0]).unwrap().worst, 4.0);
        assert_eq!(score(&[4.0, -3.0]).unwrap().worst, 4.0);
        assert!((score(&[3.0, -4.0]).unwrap().rms - 12.5f64.sqrt()).abs() < 1e-12);
        assert!(score(&[]).is_err());
    }

    #[test]
    fn input_has_both_edges_of_the_driver() {
        let shape = vec![(0.0, 0.0), (0.1e-9, 0.5), (0.2e-9, 1.0)];
        let points = input_pwl(&shape).unwrap();
        assert_eq!(points[0], (0.0, 0.0));
        assert_eq!(points[2], (EDGE_START + 0.1e-9, 0.5 * VDD));
        assert_eq!(points[3], (EDGE_START + 0.2e-9, VDD));
        assert_eq!(points[4], (FALL_START, VDD));
        assert_eq!(points[6], (FALL_START + 0.2e-9, 0.0));
        assert_eq!(points.last().unwrap(), &(STOP, 0.0));
        assert!(points.windows(2).all(|w| w[1].0 > w[0].0));
        assert!(input_pwl(&[(0.0, 0.0), (FALL_START, 1.0)]).is_err());
    }
}
