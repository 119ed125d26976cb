use crate::bail;
use crate::error::Result;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Terminal {
    Port,
    Register,
}

/// One pin line of the data arrival section. Times in seconds, capacitance in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub line: usize, // in the whole text, from 1
    pub pin: String,
    pub instance: Option<String>, // None for a port
    pub name: String,             // pin of the cell, or the port
    pub cell: Option<String>,
    pub rising: bool,
    pub fanout: Option<usize>, // on a driving pin only
    pub cap: Option<f64>,
    pub slew: f64,
    pub delay: f64,
    pub time: f64,
}

/// One cell of a path: its input pin point and the output pin point that follows.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_rising: bool,
    pub output_rising: bool,
    pub input_slew: f64,
    pub slew: f64,
    pub delay: f64,
    pub load: f64,
    pub fanout: usize,
    pub arrival: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathReport {
    pub name: String,
    pub startpoint: String,
    pub start: Terminal,
    pub endpoint: String,
    pub end: Terminal,
    pub group: String,
    pub clock_slew: f64,             // launching clock edge
    pub external_delay: Option<f64>, // input external delay of a port start
    pub points: Vec<Point>,
    pub arrival: f64,
    pub required: f64,
    pub slack: f64,
}

impl PathReport {
    /// Time of the first pin point, the input port or the launching CLK pin.
    pub fn start_arrival(&self) -> f64 {
        self.points.first().expect("a parsed path has pin points").time
    }

    pub fn end_arrival(&self) -> f64 {
        self.points.last().expect("a parsed path has pin points").time
    }

    pub fn path_delay(&self) -> f64 {
        self.end_arrival() - self.start_arrival()
    }

    /// Every cell of the path in order. A trailing input pin is the endpoint register's and
    /// makes no stage.
    pub fn stages(&self) -> Result<Vec<Stage>> {
        let mut stages = Vec::new();
        let mut index = 0;
        while index < self.points.len() {
            let input = &self.points[index];
            let (Some(instance), Some(cell)) = (&input.instance, &input.cell) else {
                index += 1;
                continue;
            };
            if input.fanout.is_some() {
                bail!("line {}: output pin {} of path {} follows no input pin of {instance}", input.line, input.pin, self.name);
            }
            let Some(output) = self.points.get(index + 1) else { break };

            let driving = output.fanout.zip(output.cap).filter(|_| output.instance.as_ref() == Some(instance));
            let Some((fanout, load)) = driving else {
                bail!("line {}: {} follows input pin {} of path {}, where an output pin of {instance} belongs", output.line, output.pin, input.pin, self.name)
            };
            if output.cell.as_ref() != Some(cell) {
                bail!("line {}: instance {instance} is {cell} on line {} and {} here", output.line, input.line, output.cell.as_deref().unwrap_or("a port"));
            }
            stages.push(Stage {
                instance: instance.clone(),
                cell: cell.clone(),
                input: input.name.clone(),
                output: output.name.clone(),
                input_rising: input.rising,
                output_rising: output.rising,
                input_slew: input.slew,
                slew: output.slew,
                delay: output.delay,
                load,
                fanout,
                arrival: output.time,
            });
            index += 2;
        }
        Ok(stages)
    }

    /// Every net of the path as its driving point and the path pin it drives.
    pub fn nets(&self) -> Vec<(&Point, &Point)> {
        self.points.windows(2).filter(|pair| pair[0].fanout.is_some()).map(|pair| (&pair[0], &pair[1])).collect()
    }
}

const FIELDS: [&str; 6] = ["Fanout", "Cap", "Slew", "Delay", "Time", "Description"];
const SUMMARY: [&str; 5] = ["dashed rule", "data required time", "data arrival time", "dashed rule", "slack"];
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

// LINES

#[derive(Clone, Copy, Debug, PartialEq)]
enum Adjust {
    Network,
    InputExternal,
    Reconvergence,
    OutputExternal,
    Setup,
}

#[derive(Clone, Debug, PartialEq)]
struct PinLine {
    figures: Vec<f64>, // as printed, ns and pF
    rising: bool,
    pin: String,
    cell: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
enum Line {
    Blank,
    Rule,
    Title,
    Path(String),
    Startpoint(String, Terminal),
    Endpoint(String, Terminal),
    Group(String),
    Type(String),
    Header,
    Clock(f64),
    Adjust(Adjust, f64),
    Pin(PinLine),
    Arrival(f64),
    Required(f64),
    Slack(f64),
}

fn is_number(word: &str) -> bool {
    let mut chars = word.chars();
    match chars.next() {
        Some(c) if c.is_ascii_digit() => true,
        Some('-' | '+' | '.') => chars.next().is_some_and(|c| c.is_ascii_digit() || c == '.'),
        _ => false,
    }
}

fn number(line: usize, word: &str) -> Result<f64> {
    match word.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("line {line}: '{word}' does not parse as a number"),
    }
}

fn garbled<T>(line: usize, text: &str) -> Result<T> {
    bail!("line {line}: '{}' is not a line of an OpenSTA path report", text.trim())
}

fn terminal(line: usize, words: &[&str], end: bool) -> Result<Terminal> {
    let kind = words.join(" ");
    let side = if end { "endpoint" } else { "startpoint" };
    let Some(inner) = kind.strip_prefix('(').and_then(|k| k.strip_suffix(')')) else {
        bail!("line {line}: the {side} has no kind in parentheses")
    };
    let what = match inner.rsplit_once(" clocked by ") {
        Some((what, clock)) if !clock.is_empty() && !clock.contains(' ') => what,
        _ => bail!("line {line}: {side} '{inner}' is not clocked"),
    };
    match (what, end) {
        ("input port", false) | ("output port", true) => Ok(Terminal::Port),
        ("rising edge-triggered flip-flop", _) => Ok(Terminal::Register),
        _ => bail!("line {line}: {side} '{inner}' is neither a clocked port nor a rising-edge flip-flop, which are all the path deck drives"),
    }
}

fn classify(line: usize, text: &str, cells: &[String]) -> Result<Line> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let Some(&first) = words.first() else { return Ok(Line::Blank) };
    if words.len() == 1 && first.len() > 1 && first.chars().all(|c| c == '-') {
        return Ok(Line::Rule);
    }
    if is_number(first) {
        return figures(line, text, &words, cells);
    }
    Ok(match words.as_slice() {
        ["counter", "paths,", ..] => Line::Title,
        ["path", name] => Line::Path(name.to_string()),
        ["Startpoint:", name, kind @ ..] => Line::Startpoint(name.to_string(), terminal(line, kind, false)?),
        ["Endpoint:", name, kind @ ..] => Line::Endpoint(name.to_string(), terminal(line, kind, true)?),
        ["Path", "Group:", group] => Line::Group(group.to_string()),
        ["Path", "Type:", kind] => Line::Type(kind.to_string()),
        ["No", "paths", "found."] => bail!("line {line}: OpenSTA found no paths"),
        _ if words.last() == Some(&"Description") || FIELDS.contains(&first) => {
            if words != FIELDS {
                bail!("line {line}: the fields are '{}', not the ones asked for ({})", words.join(" "), FIELDS.join(" "));
            }
            Line::Header
        }
        _ => return garbled(line, text),
    })
}

/// A line that begins with numbers: a pin, a clock edge, a delay term or a total.
fn figures(line: usize, text: &str, words: &[&str], cells: &[String]) -> Result<Line> {
    let mut values = Vec::new();
    let mut rest = words;
    while let Some((&word, tail)) = rest.split_first()
        && is_number(word)
    {
        values.push(number(line, word)?);
        rest = tail;
    }
    let rising = match rest.first() {
        Some(&"^") => Some(true),
        Some(&"v") => Some(false),
        _ => None,
    };
    if rising.is_some() {
        rest = &rest[1..];
    }

    let count = |want: usize, edge: bool| -> Result<()> {
        if values.len() != want {
            bail!("line {line}: '{}' has {} numbers where {want} belong", text.trim(), values.len());
        }
        if rising.is_some() && !edge {
            bail!("line {line}: '{}' carries an edge mark", text.trim());
        }
        Ok(())
    };
    let adjust = match rest {
        ["clock", "network", "delay", "(ideal)" | "(propagated)"] => Some(Adjust::Network),
        ["input", "external", "delay"] => Some(Adjust::InputExternal),
        ["clock", "reconvergence", "pessimism"] => Some(Adjust::Reconvergence),
        ["output", "external", "delay"] => Some(Adjust::OutputExternal),
        ["library", "setup", "time"] => Some(Adjust::Setup),
        _ => None,
    };
    if let Some(kind) = adjust {
        count(2, true)?;
        return Ok(Line::Adjust(kind, values[0]));
    }
    match rest {
        ["data", "arrival", "time"] => {
            count(1, false)?;
            Ok(Line::Arrival(values[0]))
        }
        ["data", "required", "time"] => {
            count(1, false)?;
            Ok(Line::Required(values[0]))
        }
        ["slack", "(MET)" | "(VIOLATED)"] => {
            count(1, false)?;
            Ok(Line::Slack(values[0]))
        }
        ["clock", _, "(rise" | "(fall", "edge)"] => {
            count(3, false)?;
            Ok(Line::Clock(values[0]))
        }
        [pin, owner] if owner.starts_with('(') && owner.ends_with(')') => {
            let Some(rising) = rising else { return garbled(line, text) };
            let owner = &owner[1..owner.len() - 1];
            let cell = match owner {
                "in" | "out" => None,
                cell if cells.iter().any(|c| c == cell) => Some(cell.to_string()),
                cell => bail!("line {line}: cell {cell} of {pin} is not in the library"),
            };
            Ok(Line::Pin(PinLine { figures: values, rising, pin: pin.to_string(), cell }))
        }
        _ => garbled(line, text),
    }
}

fn point(line: usize, text: &str, pin: PinLine) -> Result<Point> {
    let (fanout, cap, slew, delay, time) = match pin.figures[..] {
        [slew, delay, time] => (None, None, slew, delay, time),
        [fanout, cap, slew, delay, time] => {
            if fanout < 0.0 || fanout.fract() != 0.0 {
                bail!("line {line}: fanout {fanout} is not a whole number");
            }
            (Some(fanout as usize), Some(cap * PF), slew, delay, time)
        }
        _ => bail!(
            "line {line}: pin line '{}' has {} numbers, where 3 (Slew Delay Time) or 5 (Fanout Cap Slew Delay Time) belong",
            text.trim(),
            pin.figures.len()
        ),
    };
    let (instance, name) = match &pin.cell {
        None => (None, pin.pin.clone()),
        Some(cell) => match pin.pin.rsplit_once('/') {
            Some((instance, name)) if !instance.is_empty() && !name.is_empty() => (Some(instance.to_string()), name.to_string()),
            _ => bail!("line {line}: pin {} of {cell} names no instance", pin.pin),
        },
    };
    Ok(Point {
        line,
        pin: pin.pin,
        instance,
        name,
        cell: pin.cell,
        rising: pin.rising,
        fanout,
        cap,
        slew: slew * NS,
        delay: delay * NS,
        time: time * NS,
    })
}

// PATHS

#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    Head,
    Arrival,
    Required,
    Summary(usize),
    Done,
}

struct Draft {
    name: String,
    phase: Phase,
    startpoint: Option<(String, Terminal)>,
    endpoint: Option<(String, Terminal)>,
    group: Option<String>,
    max: bool,
    clock_slew: Option<f64>,
    external_delay: Option<f64>,
    points: Vec<Point>,
    arrival: Option<f64>,
    required: Option<f64>,
    slack: Option<f64>,
}

fn once<T>(slot: &mut Option<T>, value: T, line: usize, what: &str, path: &str) -> Result<()> {
    if slot.is_some() {
        bail!("line {line}: a second {what} line in path {path}");
    }
    *slot = Some(value);
    Ok(())
}

impl Draft {
    fn new(name: String) -> Draft {
        Draft {
            name,
            phase: Phase::Head,
            startpoint: None,
            endpoint: None,
            group: None,
            max: false,
            clock_slew: None,
            external_delay: None,
            points: Vec::new(),
            arrival: None,
            required: None,
            slack: None,
        }
    }

    fn missing_head(&self) -> Option<&'static str> {
        if self.startpoint.is_none() {
            Some("Startpoint")
        } else if self.endpoint.is_none() {
            Some("Endpoint")
        } else if self.group.is_none() {
            Some("Path Group")
        } else if !self.max {
            Some("Path Type")
        } else {
            None
        }
    }

    fn take(&mut self, line: usize, text: &str, parsed: Line) -> Result<()> {
        let name = self.name.clone();
        let text = text.trim();
        match (self.phase, parsed) {
            (_, Line::Blank) => {}

            // HEAD
            (Phase::Head, Line::Startpoint(pin, terminal)) => once(&mut self.startpoint, (pin, terminal), line, "Startpoint", &name)?,
            (Phase::Head, Line::Endpoint(pin, terminal)) => once(&mut self.endpoint, (pin, terminal), line, "Endpoint", &name)?,
            (Phase::Head, Line::Group(group)) => once(&mut self.group, group, line, "Path Group", &name)?,
            (Phase::Head, Line::Type(kind)) => {
                if kind != "max" {
                    bail!("line {line}: path {name} is of type {kind}, and only max paths are timed");
                }
                if self.max {
                    bail!("line {line}: a second Path Type line in path {name}");
                }
                self.max = true;
            }
            (Phase::Head, Line::Header) => {
                if let Some(what) = self.missing_head() {
                    bail!("path {name}: no {what} line before the column header on line {line}");
                }
                self.phase = Phase::Arrival;
            }
            (Phase::Head, _) => bail!("path {name}: no column header ({}) before line {line} ('{text}')", FIELDS.join(" ")),

            // DATA ARRIVAL
            (Phase::Arrival, Line::Rule) => {}
            (Phase::Arrival, Line::Clock(slew)) if self.points.is_empty() && self.clock_slew.is_none() => self.clock_slew = Some(slew * NS),
            (Phase::Arrival, Line::Adjust(Adjust::Network, _)) if self.points.is_empty() => {}
            (Phase::Arrival, Line::Adjust(Adjust::InputExternal, delay)) if self.points.is_empty() => {
                once(&mut self.external_delay, delay * NS, line, "input external delay", &name)?
            }
            (Phase::Arrival, Line::Pin(pin)) => self.points.push(point(line, text, pin)?),
            (Phase::Arrival, Line::Arrival(time)) => {
                self.close_arrival(line, time * NS)?;
                self.phase = Phase::Required;
            }
            (Phase::Arrival, _) if self.points.is_empty() => bail!("line {line}: '{text}' is out of place before the first pin of path {name}"),
            (Phase::Arrival, _) => bail!("path {name}: no data arrival time line before line {line} ('{text}')"),

            // DATA REQUIRED
            (Phase::Required, Line::Clock(_)) => {}
            (Phase::Required, Line::Adjust(Adjust::Network | Adjust::Reconvergence | Adjust::OutputExternal | Adjust::Setup, _)) => {}
            (Phase::Required, Line::Pin(pin)) => {
                if pin.figures.len() != 1 {
                    bail!("line {line}: capture pin line '{text}' has {} numbers where 1 (Time) belongs", pin.figures.len());
                }
            }
            (Phase::Required, Line::Required(time)) => {
                self.required = Some(time * NS);
                self.phase = Phase::Summary(0);
            }
            (Phase::Required, _) => bail!("path {name}: no data required time line before line {line} ('{text}')"),

            // SUMMARY
            (Phase::Summary(step @ (0 | 3)), Line::Rule) => self.phase = Phase::Summary(step + 1),
            (Phase::Summary(1), Line::Required(time)) => {
                if self.required != Some(time * NS) {
                    bail!("line {line}: the summary's data required time differs from that of path {name}");
                }
                self.phase = Phase::Summary(2);
            }
            (Phase::Summary(2), Line::Arrival(time)) => {
                if self.arrival != Some(-time * NS) {
                    bail!("line {line}: the summary's data arrival time is not the negated one of path {name}");
                }
                self.phase = Phase::Summary(3);
            }
            (Phase::Summary(4), Line::Slack(slack)) => {
                self.slack = Some(slack * NS);
                self.phase = Phase::Done;
            }
            (Phase::Summary(step), _) => bail!("line {line}: '{text}' stands where the summary of path {name} has its {} line", SUMMARY[step]),

            (Phase::Done, _) => bail!("line {line}: '{text}' follows the slack of path {name}"),
        }
        Ok(())
    }

    /// Checks the pin points once the data arrival time is read.
    fn close_arrival(&mut self, line: usize, arrival: f64) -> Result<()> {
        let name = &self.name;
        let (Some(first), Some(last)) = (self.points.first(), self.points.last()) else {
            bail!("path {name}: no pin point before its data arrival time line (line {line})")
        };
        if self.clock_slew.is_none() {
            bail!("path {name}: no launching clock line before line {line}");
        }
        if last.time != arrival {
            bail!("line {line}: the data arrival time of path {name} is not the time of {} on line {}", last.pin, last.line);
        }

        let (Some((startpoint, start)), Some((endpoint, end))) = (&self.startpoint, &self.endpoint) else {
            bail!("path {name}: no Startpoint or Endpoint line")
        };
        let at = |point: &Point, pin: &str, terminal: Terminal| match terminal {
            Terminal::Port => point.instance.is_none() && point.pin == pin,
            Terminal::Register => point.instance.as_deref() == Some(pin) && point.fanout.is_none(),
        };
        if !at(first, startpoint, *start) {
            bail!("line {}: path {name} starts at {}, not at its startpoint {startpoint}", first.line, first.pin);
        }
        if !at(last, endpoint, *end) {
            bail!("line {}: path {name} ends at {}, not at its endpoint {endpoint}", last.line, last.pin);
        }
        if let Some(inner) = self.points[1..self.points.len() - 1].iter().find(|p| p.instance.is_none()) {
            bail!("line {}: port {} stands inside path {name}", inner.line, inner.pin);
        }
        match (start, self.external_delay) {
            (Terminal::Port, None) => bail!("path {name}: a port start without an input external delay line"),
            (Terminal::Register, Some(_)) => bail!("path {name}: an input external delay on a path from a register"),
            _ => {}
        }
        self.arrival = Some(arrival);
        Ok(())
    }

    fn finish(self) -> Result<PathReport> {
        let name = &self.name;
        match self.phase {
            Phase::Head => match self.missing_head() {
                Some(what) => bail!("path {name}: no {what} line"),
                None => bail!("path {name}: no column header ({})", FIELDS.join(" ")),
            },
            Phase::Arrival => bail!("path {name}: no data arrival time line"),
            Phase::Required => bail!("path {name}: no data required time line"),
            Phase::Summary(step) => bail!("path {name} ends before the {} line of its summary", SUMMARY[step]),
            Phase::Done => {}
        }
        let (Some((startpoint, start)), Some((endpoint, end)), Some(group)) = (self.startpoint, self.endpoint, self.group) else {
            bail!("path {name}: an incomplete head")
        };
        let (Some(clock_slew), Some(arrival), Some(required), Some(slack)) = (self.clock_slew, self.arrival, self.required, self.slack) else {
            bail!("path {name}: an incomplete report")
        };
        let report = PathReport {
            name: self.name,
            startpoint,
            start,
            endpoint,
            end,
            group,
            clock_slew,
            external_delay: self.external_delay,
            points: self.points,
            arrival,
            required,
            slack,
        };
        report.stages()?;
        Ok(report)
    }
}

/// Every path of the script's output. `cells` are the library's cell names.
pub fn parse(text: &str, cells: &[String]) -> Result<Vec<PathReport>> {
    let mut reports: Vec<PathReport> = Vec::new();
    let mut draft: Option<Draft> = None;
    for (index, text) in text.lines().enumerate() {
        let line = index + 1;
        match classify(line, text, cells)? {
            Line::Title if line == 1 => {}
            Line::Title => bail!("line {line}: a title line below the top"),
            Line::Path(name) => {
                if let Some(done) = draft.take() {
                    reports.push(done.finish()?);
                }
                if reports.iter().any(|r| r.name == name) {
                    bail!("line {line}: path {name} is reported twice");
                }
                draft = Some(Draft::new(name));
            }
            parsed => match &mut draft {
                Some(path) => path.take(line, text, parsed)?,
                None if parsed == Line::Blank => {}
                None => bail!("line {line}: '{}' comes before the first path line", text.trim()),
            },
        }
    }
    match draft {
        Some(path) => reports.push(path.finish()?),
        None => bail!("the report has no path line"),
    }
    Ok(reports)
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = include_str!("../../tests/cases/counter/report_tt.txt");

    fn cells() -> Vec<String> {
        [
            "sky130_fd_sc_hd__dfxtp_1",
            "sky130_fd_sc_hd__nand2_1",
            "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
            "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
            "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
            "sky130_fd_sc_hd__lpflow_isobufsrc_2",
            "sky130_fd_sc_hd__lpflow_inputiso1p_1",
            "sky130_fd_sc_hd__lpflow_inputiso0n_1",
        ]
        .map(String::from)
        .to_vec()
    }

    fn without(text: &str, marker: &str) -> String {
        text.lines().filter(|l| !l.contains(marker)).map(|l| format!("{l}\n")).collect()
    }

    fn failure(text: &str) -> String {
        parse(text, &cells()).unwrap_err().0
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-6 * b.abs().max(1e-21)
    }

    #[test]
    fn kept_paths_parse() {
        let paths = parse(REPORT, &cells()).unwrap();
        assert_eq!(paths.len(), 2);

        let worst = &paths[0];
        assert_eq!((worst.name.as_str(), worst.startpoint.as_str(), worst.endpoint.as_str()), ("worst", "sleep_b", "tc"));
        assert_eq!((worst.start, worst.end, worst.group.as_str()), (Terminal::Port, Terminal::Port, "clk"));
        assert!(close(worst.clock_slew, 0.1e-9));
        assert!(close(worst.external_delay.unwrap(), 0.5e-9));
        assert!(close(worst.arrival, 1.2704e-9) && close(worst.required, 1.5e-9) && close(worst.slack, 0.2296e-9));
        assert!(close(worst.start_arrival(), 0.5e-9) && close(worst.end_arrival(), 1.2704e-9));
        assert!(close(worst.path_delay(), 0.7704e-9));
        let port = &worst.points[0];
        assert_eq!((port.line, port.pin.as_str(), port.instance.as_deref(), port.cell.as_deref()), (13, "sleep_b", None, None));
        assert_eq!((port.rising, port.fanout), (false, Some(1)));
        assert!(close(port.cap.unwrap(), 0.0011e-12));

        let stages = worst.stages().unwrap();
        assert_eq!(stages.len(), 10);
        assert_eq!((stages[0].instance.as_str(), stages[0].input.as_str(), stages[0].output.as_str()), ("iso_en", "SLEEP_B", "X"));
        let nand = &stages[1];
        assert_eq!((nand.instance.as_str(), nand.cell.as_str()), ("_39_", "sky130_fd_sc_hd__nand2_1"));
        assert_eq!((nand.input.as_str(), nand.output.as_str(), nand.input_rising, nand.output_rising), ("B", "Y", false, true));
        assert!(close(nand.delay, 0.0838e-9) && close(nand.slew, 0.0840e-9) && close(nand.input_slew, 0.0324e-9));
        assert!(close(nand.load, 0.0065e-12) && close(nand.arrival, 0.7349e-9));
        assert_eq!(nand.fanout, 3);
        assert_eq!(stages[9].instance, "iso_tc");

        let register = &paths[1];
        assert_eq!((register.name.as_str(), register.startpoint.as_str(), register.endpoint.as_str()), ("register_to_register", "_68_", "_70_"));
        assert_eq!((register.start, register.end, register.external_delay), (Terminal::Register, Terminal::Register, None));
        assert!(close(register.arrival, 0.7642e-9) && close(register.required, 1.9425e-9) && close(register.slack, 1.1783e-9));
        assert_eq!(register.points[0].pin, "_68_/CLK");
        assert_eq!(register.points.last().unwrap().pin, "_70_/D");
        assert_eq!(register.start_arrival(), 0.0);
        let stages = register.stages().unwrap();
        assert_eq!(stages.len(), 11);
        let launch = &stages[0];
        assert_eq!((launch.instance.as_str(), launch.input.as_str(), launch.output.as_str()), ("_68_", "CLK", "Q"));
        assert_eq!((launch.input_rising, launch.output_rising), (true, false));
        assert!(close(launch.delay, 0.2176e-9) && close(launch.input_slew, 0.1e-9));
        assert_eq!(stages[10].instance, "_51_");
    }

    // Every printed figure is rounded to 1e-4 ns, so a sum of k figures and the arrival may
    // part by (k + 1) half units.
    #[test]
    fn arrival_is_the_start_and_the_stage_delays() {
        let paths = parse(REPORT, &cells()).unwrap();
        let hand: [(f64, &[f64]); 2] = [
            (0.5000, &[0.1511, 0.0838, 0.0455, 0.0823, 0.0456, 0.0823, 0.0456, 0.0671, 0.0331, 0.1342]),
            (0.0000, &[0.2176, 0.0826, 0.0455, 0.0823, 0.0456, 0.0823, 0.0472, 0.0509, 0.0343, 0.0476, 0.0284]),
        ];
        for (path, (start, delays)) in paths.iter().zip(hand) {
            let stages = path.stages().unwrap();
            assert_eq!(stages.len(), delays.len(), "path {}", path.name);
            for (stage, delay) in stages.iter().zip(delays) {
                assert!(close(stage.delay, delay * 1e-9), "path {} stage {}", path.name, stage.instance);
            }
            for (_, load) in path.nets() {
                assert_eq!(load.delay, 0.0, "net into {} of path {}", load.pin, path.name);
            }
            let sum = start + delays.iter().sum::<f64>();
            let rounding = 0.5e-4 * (delays.len() + 2) as f64;
            assert!((path.arrival * 1e9 - sum).abs() <= rounding, "path {}: {} ns against {sum} ns", path.name, path.arrival * 1e9);
        }
    }

    #[test]
    fn garbled_lines_fail_naming_the_line() {
        let message = failure(&REPORT.replace("0.0840    0.0838    0.7349", "0.0840    0.08x8    0.7349"));
        assert!(message.contains("line 17") && message.contains("0.08x8"), "{message}");

        let message = failure(&REPORT.replace("0.0840    0.0838    0.7349", "0.0840    0.7349"));
        assert!(message.contains("line 17") && message.contains("4 numbers"), "{message}");

        let message = failure(&REPORT.replacen("     3    0.0065    0.0840    0.0838", "   3.5    0.0065    0.0840    0.0838", 1));
        assert!(message.contains("line 17") && message.contains("whole number"), "{message}");

        let message = failure(&REPORT.replace("   clock network delay (ideal)", "   clock network skew (ideal)"));
        assert!(message.contains("line 11") && message.contains("not a line"), "{message}");

        let message = failure(&format!("{REPORT}Warning: there are 2 unclocked register/latch pins.\n"));
        assert!(message.contains("line 97") && message.contains("Warning"), "{message}");

        let message = failure(&format!("{REPORT}counter paths, sta/worst_path.tcl on OpenSTA 3.1.0\n"));
        assert!(message.contains("line 97") && message.contains("title"), "{message}");

        let message = failure(&REPORT.replacen("Fanout       Cap      Slew     Delay", "Fanout       Cap      Delay     Slew", 1));
        assert!(message.contains("line 8") && message.contains("not the ones asked for"), "{message}");
    }

    #[test]
    fn each_missing_section_fails() {
        let sections = [
            ("path ", "before the first path line"),
            ("Startpoint:", "no Startpoint line"),
            ("Endpoint:", "no Endpoint line"),
            ("Path Group:", "no Path Group line"),
            ("Path Type:", "no Path Type line"),
            ("Description", "no column header"),
            ("data arrival time", "no data arrival time line"),
            ("data required time", "no data required time line"),
            ("slack", "slack line"),
            ("clock clk (rise edge)", "no launching clock line"),
            ("input external delay", "without an input external delay"),
        ];
        for (marker, expected) in sections {
            let message = failure(&without(REPORT, marker));
            assert!(message.contains(expected), "without '{marker}': {message}");
        }

        let no_points: String = REPORT.lines().enumerate().filter(|(i, _)| !(12..34).contains(i)).map(|(_, l)| format!("{l}\n")).collect();
        assert!(failure(&no_points).contains("no pin point"));
        assert!(failure("").contains("no path line"));
    }

    #[test]
    fn unknown_cell_fails_naming_the_line() {
        let known: Vec<String> = cells().into_iter().filter(|c| c != "sky130_fd_sc_hd__lpflow_isobufsrc_2").collect();
        let message = parse(REPORT, &known).unwrap_err().0;
        assert!(message.contains("line 32") && message.contains("isobufsrc_2"), "{message}");

        let message = failure(&REPORT.replacen("_39_/B (sky130_fd_sc_hd__nand2_1)", "_39_/B (nokit__nand2_1)", 1));
        assert!(message.contains("line 16") && message.contains("nokit__nand2_1"), "{message}");
    }

    #[test]
    fn no_paths_found_fails() {
        let (_, second) = REPORT.split_once("path register_to_register").unwrap();
        let text = format!("counter paths, sta/worst_path.tcl on OpenSTA 3.1.0\npath worst\nNo paths found.\n\npath register_to_register{second}");
        let message = failure(&text);
        assert!(message.contains("line 3") && message.contains("no paths"), "{message}");
    }

    #[test]
    fn only_max_paths_and_known_terminals_pass() {
        let message = failure(&REPORT.replacen("Path Type: max", "Path Type: min", 1));
        assert!(message.contains("line 6") && message.contains("type min"), "{message}");

        let falling = REPORT.replace("Startpoint: _68_ (rising edge-triggered", "Startpoint: _68_ (falling edge-triggered");
        let message = failure(&falling);
        assert!(message.contains("line 50") && message.contains("falling edge-triggered"), "{message}");

        let message = failure(&REPORT.replace("Endpoint: tc (output port clocked by clk)", "Endpoint: tc (output port)"));
        assert!(message.contains("line 4") && message.contains("not clocked"), "{message}");

        let message = failure(&REPORT.replace("Startpoint: sleep_b", "Startpoint: sleep"));
        assert!(message.contains("line 13") && message.contains("startpoint sleep"), "{message}");
    }

    #[test]
    fn stage_broken_across_instances_fails() {
        let broken = REPORT.replacen("0.0838    0.7349 ^ _39_/Y", "0.0838    0.7349 ^ _38_/Y", 1);
        let message = failure(&broken);
        assert!(message.contains("line 17") && message.contains("_38_/Y") && message.contains("_39_"), "{message}");

        let missing_output = without(REPORT, "^ _68_/CLK");
        let message = failure(&missing_output);
        assert!(message.contains("line 59") && message.contains("_68_/Q"), "{message}");
    }

    #[test]
    fn arrival_must_be_the_last_pin_time() {
        let message = failure(&REPORT.replacen("    1.2704   data arrival time", "    1.2705   data arrival time", 1));
        assert!(message.contains("line 35") && message.contains("tc on line 34"), "{message}");

        let message = failure(&REPORT.replacen("-1.2704   data arrival time", "-1.2703   data arrival time", 1));
        assert!(message.contains("line 44") && message.contains("negated"), "{message}");
    }

    #[test]
    fn repeated_path_name_fails() {
        let message = failure(&REPORT.replace("path register_to_register", "path worst"));
        assert!(message.contains("line 49") && message.contains("twice"), "{message}");
    }
}
