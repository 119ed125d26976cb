use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_while1};
use nom::character::complete::{alpha0, char, digit0, digit1, multispace0, one_of};
use nom::combinator::{all_consuming, map, opt, value};
use nom::multi::many1;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::circuit::{Circuit, Element, GROUND, Geometry, Mos, Source, Tran};
use crate::error::{Error, Result};
use crate::{bail, err};

const INCLUDE_DEPTH: usize = 32;
const SUBCKT_DEPTH: usize = 64;
const KIT_DEVICE_PREFIX: &str = "sky130_fd_pr__";

/// Cards that belong to ngspice's own output and control, passed over by the solver.
const NGSPICE_ONLY: [&str; 7] = [".meas", ".measure", ".save", ".print", ".options", ".option", ".end"];

/// A `.lib FILE SECTION` card. It is recorded and never followed, because the models come from our tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub file: PathBuf,
    pub section: String,
}

/// A flattened circuit with the library cards that its deck names.
#[derive(Clone, Debug)]
pub struct Deck {
    pub circuit: Circuit,
    pub libraries: Vec<Library>,
}

/// Parse a deck (with .include followed relative to `dir`) and flatten it.
pub fn parse_deck(text: &str, dir: &Path) -> Result<Circuit> {
    Ok(read_deck(text, dir)?.circuit)
}

pub fn parse_file(path: &Path) -> Result<Circuit> {
    Ok(read_file(path)?.circuit)
}

pub fn read_deck(text: &str, dir: &Path) -> Result<Deck> {
    read(text, "deck", dir)
}

pub fn read_file(path: &Path) -> Result<Deck> {
    let text = fs::read_to_string(path).map_err(|e| err!("cannot read deck {}: {e}", path.display()))?;
    read(&text, &path.display().to_string(), folder_of(path))
}

fn folder_of(path: &Path) -> &Path {
    match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p,
        _ => Path::new("."),
    }
}

fn read(text: &str, label: &str, dir: &Path) -> Result<Deck> {
    let Some(title) = text.lines().next() else {
        bail!("{label}: empty deck, the first line must be the title");
    };
    let mut lines = Vec::new();
    gather(text, label, dir, true, 0, &mut lines)?;
    let layout = Layout::sort(lines)?;
    let params = evaluate_params(&layout.params)?;
    let deck = Cards::parse(&layout, &params)?;
    deck.flatten(title.trim())
}

// NUMBERS

/// Significand text and decimal exponent. The significand is cut from the input by length
/// because nom 8.0.0's recognize drops the tail when digit0 ends the input
/// (rust-bakery/nom#1808), which would read 1.8 as 1.
fn mantissa(input: &str) -> IResult<&str, (&str, i32)> {
    let (after, _) =
        (opt(one_of("+-")), alt(((digit1, opt((char('.'), digit0))).map(|_| ()), (char('.'), digit1).map(|_| ()))))
            .parse(input)?;
    let significand = &input[..input.len() - after.len()];
    let (rest, exponent) = opt(preceded(one_of("eE"), (opt(one_of("+-")), digit1))).parse(after)?;
    let exponent = match exponent {
        None => 0,
        Some((sign, digits)) => match digits.parse::<i32>() {
            Ok(e) if sign == Some('-') => -e,
            Ok(e) => e,
            Err(_) => return Err(nom::Err::Error(nom::error::Error::new(after, nom::error::ErrorKind::Digit))),
        },
    };
    Ok((rest, (significand, exponent)))
}

#[derive(Clone, Copy)]
enum Scale {
    Decade(i32),
    Factor(f64),
}

fn scale_factor(input: &str) -> IResult<&str, Scale> {
    alt((
        value(Scale::Decade(6), tag_no_case("meg")),
        value(Scale::Factor(25.4e-6), tag_no_case("mil")),
        value(Scale::Decade(12), one_of("tT")),
        value(Scale::Decade(9), one_of("gG")),
        value(Scale::Decade(3), one_of("kK")),
        value(Scale::Decade(-3), one_of("mM")),
        value(Scale::Decade(-6), one_of("uU")),
        value(Scale::Decade(-9), one_of("nN")),
        value(Scale::Decade(-12), one_of("pP")),
        value(Scale::Decade(-15), one_of("fF")),
        value(Scale::Decade(-18), one_of("aA")),
    ))
    .parse(input)
}

/// A SPICE number: mantissa, optional scale letter, then unit letters that are ignored (1fF, 10ps).
/// Decimal scales go into the exponent, so 6n reads as exactly the double nearest 6e-9.
fn spice_number(input: &str) -> IResult<&str, f64> {
    let (rest, ((significand, exponent), scale, _)) = (mantissa, opt(scale_factor), alpha0).parse(input)?;
    let (decade, factor) = match scale {
        None => (0, 1.0),
        Some(Scale::Decade(k)) => (k, 1.0),
        Some(Scale::Factor(f)) => (0, f),
    };
    match format!("{significand}e{}", exponent.saturating_add(decade)).parse::<f64>() {
        Ok(v) => Ok((rest, v * factor)),
        Err(_) => Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))),
    }
}

/// Read one SPICE number such as `1.8`, `420000u`, `1meg` or `10ps`.
pub fn number(text: &str) -> Result<f64> {
    match all_consuming(spice_number).parse(text) {
        Ok((_, v)) if v.is_finite() => Ok(v),
        _ => bail!("'{text}' is not a number"),
    }
}

fn is_name_start(c: char) -> bool {
    c.is_ascii_alphabetic() || c == '_'
}

/// A number, or a `.param` name bare or in braces.
fn quantity(text: &str, params: &Params) -> Result<f64> {
    let inner = text.strip_prefix('{').and_then(|t| t.strip_suffix('}')).map(str::trim);
    let name = match inner {
        Some(n) => n,
        None if text.starts_with(is_name_start) => text,
        None => return number(text),
    };
    let key = name.to_ascii_lowercase();
    if !key.starts_with(is_name_start) || !key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("'{text}' is not a number or a parameter name (expressions are not supported)");
    }
    match params.get(&key) {
        Some(v) => Ok(*v),
        None => bail!("'{text}' is not a number or a defined parameter"),
    }
}

type Params = HashMap<String, f64>;

// LINES

#[derive(Debug)]
struct Origin {
    label: String,
    dir: PathBuf,
}

#[derive(Clone, Debug)]
struct Line {
    origin: Arc<Origin>,
    number: usize,
    text: String,
}

impl Line {
    fn fail(&self, message: impl fmt::Display) -> Error {
        err!("{}:{}: {}: {}", self.origin.label, self.number, message, self.text)
    }

    fn keyword(&self) -> String {
        self.text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }

    fn words(&self) -> Vec<String> {
        words(&self.text)
    }

    /// The text after the first word.
    fn rest(&self) -> &str {
        let text = self.text.trim_start();
        let end = text.find(char::is_whitespace).unwrap_or(text.len());
        text[end..].trim()
    }
}

/// Words of a card with `name = value` closed up into `name=value`.
pub(crate) fn words(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let mut glue = false;
    for word in text.split_whitespace() {
        if (glue || word.starts_with('='))
            && let Some(last) = out.last_mut()
        {
            last.push_str(word);
            glue = word.ends_with('=');
            continue;
        }
        glue = word.ends_with('=');
        out.push(word.to_string());
    }
    out
}

/// Drop `;` comments and `$` comments that stand apart from the text.
pub(crate) fn strip_comment(raw: &str) -> &str {
    let mut text = raw;
    if let Some(i) = text.find(';') {
        text = &text[..i];
    }
    let bytes = text.as_bytes();
    for (i, &b) in bytes.iter().enumerate() {
        if b == b'$' {
            let before = i == 0 || bytes[i - 1].is_ascii_whitespace();
            let after = i + 1 == bytes.len() || bytes[i + 1].is_ascii_whitespace();
            if before && after {
                return &text[..i];
            }
        }
    }
    text
}

fn unquote(text: &str) -> &str {
    let t = text.trim();
    for q in ['"', '\''] {
        if let Some(inner) = t.strip_prefix(q).and_then(|s| s.strip_suffix(q)) {
            return inner;
        }
    }
    t
}

fn resolve(dir: &Path, file: &str) -> PathBuf {
    let path = Path::new(file);
    if path.is_absolute() { path.to_path_buf() } else { dir.join(path) }
}

/// Logical lines of one file with comments dropped, continuations joined, includes
/// expanded in place and control blocks left out.
fn gather(text: &str, label: &str, dir: &Path, titled: bool, depth: usize, out: &mut Vec<Line>) -> Result<()> {
    let origin = Arc::new(Origin { label: label.to_string(), dir: dir.to_path_buf() });
    let mut joined: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        if titled && index == 0 {
            continue;
        }
        let number = index + 1;
        let body = strip_comment(raw).trim();
        if body.is_empty() || body.starts_with('*') {
            continue;
        }
        if let Some(more) = body.strip_prefix('+') {
            match joined.last_mut() {
                Some(last) => {
                    last.text.push(' ');
                    last.text.push_str(more.trim());
                }
                None => bail!("{label}:{number}: continuation line with no line to continue: {raw}"),
            }
            continue;
        }
        joined.push(Line { origin: origin.clone(), number, text: body.to_string() });
    }

    let mut control: Option<Line> = None;
    for line in joined {
        let keyword = line.keyword();
        if control.is_some() {
            if keyword == ".endc" {
                control = None;
            }
            continue;
        }
        match keyword.as_str() {
            ".control" => control = Some(line),
            ".endc" => return Err(line.fail(".endc with no .control")),
            ".end" => break,
            ".include" | ".inc" => {
                let name = unquote(line.rest());
                if name.is_empty() {
                    return Err(line.fail(".include names no file"));
                }
                if depth >= INCLUDE_DEPTH {
                    return Err(line.fail(format!("includes nest deeper than {INCLUDE_DEPTH} files")));
                }
                let path = resolve(dir, name);
                let text = fs::read_to_string(&path)
                    .map_err(|e| line.fail(format!("cannot read included file {}: {e}", path.display())))?;
                gather(&text, &path.display().to_string(), folder_of(&path), false, depth + 1, out)?;
            }
            _ => out.push(line),
        }
    }
    if let Some(line) = control {
        return Err(line.fail(".control block has no .endc"));
    }
    Ok(())
}

// LAYOUT

struct Definition {
    ports: Vec<String>,
    body: Vec<Line>,
    line: Line,
}

/// Lines sorted into top-level cards, subcircuit bodies and options.
struct Layout {
    top: Vec<Line>,
    subckts: BTreeMap<String, Definition>,
    params: Vec<Line>,
    tran: Option<Line>,
    ic: Vec<Line>,
    temp: Option<Line>,
    libraries: Vec<Library>,
}

fn is_element(line: &Line) -> bool {
    matches!(line.text.chars().next().map(|c| c.to_ascii_lowercase()), Some('x' | 'v' | 'c' | 'r'))
}

impl Layout {
    fn sort(lines: Vec<Line>) -> Result<Layout> {
        let mut layout = Layout {
            top: Vec::new(),
            subckts: BTreeMap::new(),
            params: Vec::new(),
            tran: None,
            ic: Vec::new(),
            temp: None,
            libraries: Vec::new(),
        };
        let mut open: Option<(String, Definition)> = None;

        for line in lines {
            let keyword = line.keyword();
            if NGSPICE_ONLY.contains(&keyword.as_str()) {
                continue;
            }
            if keyword == ".subckt" {
                if let Some((name, _)) = &open {
                    return Err(line.fail(format!("nested .subckt inside '{name}' is not supported")));
                }
                let words = line.words();
                let Some(name) = words.get(1).map(|n| n.to_ascii_lowercase()) else {
                    return Err(line.fail(".subckt has no name"));
                };
                let mut ports = Vec::new();
                for word in &words[2..] {
                    let port = word.to_ascii_lowercase();
                    if port.contains('=') || port == "params:" {
                        return Err(line.fail("subcircuit parameters are not supported"));
                    }
                    if ports.contains(&port) {
                        return Err(line.fail(format!("port '{port}' is listed twice")));
                    }
                    ports.push(port);
                }
                open = Some((name, Definition { ports, body: Vec::new(), line }));
                continue;
            }
            if keyword == ".ends" {
                let Some((name, definition)) = open.take() else {
                    return Err(line.fail(".ends with no .subckt"));
                };
                if let Some(given) = line.words().get(1)
                    && given.to_ascii_lowercase() != name
                {
                    return Err(line.fail(format!(".ends names '{given}' but the open subcircuit is '{name}'")));
                }
                if let Some(first) = layout.subckts.get(&name) {
                    return Err(definition.line.fail(format!(
                        "subcircuit '{name}' is already defined at {}:{}",
                        first.line.origin.label, first.line.number
                    )));
                }
                layout.subckts.insert(name, definition);
                continue;
            }

            if let Some((name, definition)) = open.as_mut() {
                if !is_element(&line) {
                    return Err(line.fail(format!("not supported inside subcircuit '{name}'")));
                }
                definition.body.push(line);
                continue;
            }

            if is_element(&line) {
                layout.top.push(line);
                continue;
            }
            match keyword.as_str() {
                ".param" => layout.params.push(line),
                ".ic" => layout.ic.push(line),
                ".tran" => {
                    if layout.tran.is_some() {
                        return Err(line.fail("a second .tran"));
                    }
                    layout.tran = Some(line);
                }
                ".temp" => {
                    if layout.temp.is_some() {
                        return Err(line.fail("a second .temp"));
                    }
                    layout.temp = Some(line);
                }
                ".lib" => {
                    let words = line.words();
                    if words.len() != 3 {
                        return Err(line.fail(".lib must name a file and a section"));
                    }
                    let file = resolve(&line.origin.dir, unquote(&words[1]));
                    layout.libraries.push(Library { file, section: words[2].to_ascii_lowercase() });
                }
                _ => return Err(line.fail("unsupported line")),
            }
        }
        if let Some((name, definition)) = open {
            return Err(definition.line.fail(format!("subcircuit '{name}' has no .ends")));
        }
        Ok(layout)
    }
}

fn evaluate_params(lines: &[Line]) -> Result<Params> {
    let mut params = Params::new();
    for line in lines {
        let words = line.words();
        if words.len() < 2 {
            return Err(line.fail(".param defines nothing"));
        }
        for word in &words[1..] {
            let Some((name, text)) = word.split_once('=') else {
                return Err(line.fail(format!("'{word}' is not of the form name=value")));
            };
            let name = name.to_ascii_lowercase();
            if !name.starts_with(is_name_start) || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(line.fail(format!("'{name}' is not a parameter name")));
            }
            if params.contains_key(&name) {
                return Err(line.fail(format!("parameter '{name}' is defined twice")));
            }
            let v = quantity(text, &params).map_err(|e| line.fail(e))?;
            params.insert(name, v);
        }
    }
    Ok(params)
}

// CARDS

#[derive(Clone, Debug)]
enum Card {
    Resistor { name: String, a: String, b: String, ohms: f64 },
    Capacitor { name: String, a: String, b: String, farads: f64 },
    Vsource { name: String, pos: String, neg: String, source: Source },
    Instance { name: String, nodes: Vec<String>, model: String, params: Vec<(String, f64)> },
}

struct Placed {
    card: Card,
    line: Line,
}

struct Body {
    ports: Vec<String>,
    cards: Vec<Placed>,
}

/// Every element parsed, including those of subcircuits never placed, so a bad line
/// anywhere in the deck is caught.
struct Cards {
    top: Vec<Placed>,
    subckts: BTreeMap<String, Body>,
    tran: Option<Tran>,
    temp: Option<f64>,
    ic: Vec<(Line, String, f64)>,
    libraries: Vec<Library>,
}

fn parse_element(line: &Line, params: &Params) -> Result<Card> {
    let words = line.words();
    let name = words[0].to_ascii_lowercase();
    let lower = |i: usize| words[i].to_ascii_lowercase();
    let two_terminal = |what: &str| -> Result<(String, String, f64)> {
        if words.len() != 4 || words[3].contains('=') {
            bail!("{what} takes two nodes and a value");
        }
        let v = quantity(&words[3], params)?;
        Ok((lower(1), lower(2), v))
    };
    match name.as_bytes()[0] {
        b'r' => {
            let (a, b, ohms) = two_terminal("a resistor")?;
            if ohms <= 0.0 {
                bail!("resistance must be positive");
            }
            Ok(Card::Resistor { name, a, b, ohms })
        }
        b'c' => {
            let (a, b, farads) = two_terminal("a capacitor")?;
            if farads < 0.0 {
                bail!("capacitance must not be negative");
            }
            Ok(Card::Capacitor { name, a, b, farads })
        }
        b'v' => {
            if words.len() < 4 {
                bail!("a voltage source takes two nodes and a value");
            }
            let source = parse_source(&words[3..].join(" "), params)?;
            Ok(Card::Vsource { name, pos: lower(1), neg: lower(2), source })
        }
        _ => {
            let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
            if words[split..].iter().any(|w| !w.contains('=')) {
                bail!("instance parameters must come after the subcircuit name");
            }
            if split < 3 {
                bail!("an instance needs at least one node and a subcircuit name");
            }
            let nodes = (1..split - 1).map(lower).collect();
            let model = lower(split - 1);
            let mut list = Vec::new();
            for word in &words[split..] {
                let (key, text) = word.split_once('=').unwrap_or((word, ""));
                if key.is_empty() || text.is_empty() {
                    bail!("'{word}' is not of the form name=value");
                }
                list.push((key.to_ascii_lowercase(), quantity(text, params)?));
            }
            Ok(Card::Instance { name, nodes, model, params: list })
        }
    }
}

// SOURCES

#[derive(Clone, Debug, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Open,
    Close,
}

fn source_tokens(input: &str) -> IResult<&str, Vec<Token<'_>>> {
    let separator = |c: char| c.is_whitespace() || c == ',';
    all_consuming(delimited(
        take_while_sep,
        nom::multi::many0(nom::sequence::terminated(
            alt((
                value(Token::Open, tag("(")),
                value(Token::Close, tag(")")),
                map(take_while1(move |c: char| !separator(c) && c != '(' && c != ')'), Token::Word),
            )),
            take_while_sep,
        )),
        multispace0,
    ))
    .parse(input)
}

fn take_while_sep(input: &str) -> IResult<&str, &str> {
    nom::bytes::complete::take_while(|c: char| c.is_whitespace() || c == ',').parse(input)
}

fn parse_source(spec: &str, params: &Params) -> Result<Source> {
    let Ok((_, tokens)) = source_tokens(spec) else {
        bail!("cannot read the source value '{spec}'");
    };
    let mut dc = None;
    let mut function: Option<(String, Vec<f64>)> = None;
    let mut i = 0;
    while i < tokens.len() {
        let Token::Word(word) = tokens[i] else {
            bail!("unexpected parenthesis in '{spec}'");
        };
        let key = word.to_ascii_lowercase();
        i += 1;
        match key.as_str() {
            "dc" => {
                let Some(Token::Word(v)) = tokens.get(i) else {
                    bail!("DC has no value in '{spec}'");
                };
                if dc.is_some() {
                    bail!("two DC values in '{spec}'");
                }
                dc = Some(quantity(v, params)?);
                i += 1;
            }
            "pwl" | "pulse" => {
                if function.is_some() {
                    bail!("two transient functions in '{spec}'");
                }
                let bracketed = tokens.get(i) == Some(&Token::Open);
                if bracketed {
                    i += 1;
                }
                let mut values = Vec::new();
                loop {
                    match tokens.get(i) {
                        Some(Token::Word(v)) => values.push(quantity(v, params)?),
                        Some(Token::Close) if bracketed => {
                            i += 1;
                            break;
                        }
                        None if !bracketed => break,
                        None => bail!("{} has no closing parenthesis in '{spec}'", key.to_uppercase()),
                        _ => bail!("unexpected parenthesis in '{spec}'"),
                    }
                    i += 1;
                }
                function = Some((key, values));
            }
            _ if dc.is_none() && function.is_none() && i == 1 => dc = Some(quantity(word, params)?),
            _ => bail!("unsupported source specification '{word}' in '{spec}'"),
        }
    }
    match (dc, function) {
        (Some(v), None) => Ok(Source::Dc(v)),
        (None, Some((kind, values))) if kind == "pwl" => pwl(&values),
        (None, Some((_, values))) => pulse(&values),
        (Some(_), Some(_)) => bail!("give either a DC value or one transient function, not both, in '{spec}'"),
        (None, None) => bail!("no source value in '{spec}'"),
    }
}

fn pwl(values: &[f64]) -> Result<Source> {
    if values.is_empty() || !values.len().is_multiple_of(2) {
        bail!("PWL needs time and value pairs, got {} numbers", values.len());
    }
    let points: Vec<(f64, f64)> = values.chunks(2).map(|p| (p[0], p[1])).collect();
    if points[0].0 < 0.0 {
        bail!("PWL starts at a negative time {}", points[0].0);
    }
    for pair in points.windows(2) {
        if pair[1].0 <= pair[0].0 {
            bail!("PWL times must increase, {} follows {}", pair[1].0, pair[0].0);
        }
    }
    Ok(Source::Pwl(points))
}

fn pulse(values: &[f64]) -> Result<Source> {
    if values.len() != 6 && values.len() != 7 {
        bail!("PULSE needs v1 v2 delay rise fall width [period], got {} numbers", values.len());
    }
    let (v1, v2, delay, rise, fall, width) = (values[0], values[1], values[2], values[3], values[4], values[5]);
    let period = values.get(6).copied().unwrap_or(0.0);
    if rise <= 0.0 || fall <= 0.0 {
        bail!("PULSE rise and fall times must be positive (ngspice would substitute the time step)");
    }
    if delay < 0.0 || width < 0.0 || period < 0.0 {
        bail!("PULSE delay, width and period must not be negative");
    }
    if period > 0.0 && period < rise + width + fall {
        bail!("PULSE period {period} is shorter than rise, width and fall together");
    }
    Ok(Source::Pulse { v1, v2, delay, rise, fall, width, period })
}

// ANALYSES

fn parse_tran(line: &Line, params: &Params) -> Result<Tran> {
    let words = line.words();
    if !(3..=5).contains(&words.len()) {
        return Err(line.fail(".tran takes step, stop, and optionally start and tmax (uic is not supported)"));
    }
    let values = words[1..].iter().map(|w| quantity(w, params)).collect::<Result<Vec<f64>>>();
    let values = values.map_err(|e| line.fail(e))?;
    let tran = Tran {
        step: values[0],
        stop: values[1],
        start: values.get(2).copied().unwrap_or(0.0),
        tmax: values.get(3).copied(),
    };
    if tran.step <= 0.0 || tran.stop <= 0.0 || tran.start < 0.0 || tran.start >= tran.stop {
        return Err(line.fail("need step > 0, stop > 0 and 0 <= start < stop"));
    }
    if tran.tmax.is_some_and(|t| t <= 0.0) {
        return Err(line.fail("tmax must be positive"));
    }
    Ok(tran)
}

fn ic_entry(input: &str) -> IResult<&str, (&str, &str)> {
    (
        preceded(
            (multispace0, tag_no_case("v"), multispace0, char('('), multispace0),
            take_while1(|c: char| !c.is_whitespace() && c != ')' && c != '('),
        ),
        preceded(
            (multispace0, char(')'), multispace0, char('='), multispace0),
            take_while1(|c: char| !c.is_whitespace()),
        ),
    )
        .parse(input)
}

fn parse_ic(line: &Line, params: &Params) -> Result<Vec<(String, f64)>> {
    let Ok((_, entries)) = all_consuming((many1(ic_entry), multispace0)).parse(line.rest()) else {
        return Err(line.fail(".ic must be a list of v(node)=value"));
    };
    entries
        .0
        .into_iter()
        .map(|(node, text)| Ok((node.to_ascii_lowercase(), quantity(text, params).map_err(|e| line.fail(e))?)))
        .collect()
}

impl Cards {
    fn parse(layout: &Layout, params: &Params) -> Result<Cards> {
        let place = |lines: &[Line]| -> Result<Vec<Placed>> {
            lines
                .iter()
                .map(|line| {
                    let card = parse_element(line, params).map_err(|e| line.fail(e))?;
                    Ok(Placed { card, line: line.clone() })
                })
                .collect()
        };
        let mut subckts = BTreeMap::new();
        for (name, definition) in &layout.subckts {
            subckts.insert(name.clone(), Body { ports: definition.ports.clone(), cards: place(&definition.body)? });
        }
        let tran = layout.tran.as_ref().map(|l| parse_tran(l, params)).transpose()?;
        let temp = match &layout.temp {
            Some(line) => {
                let words = line.words();
                if words.len() != 2 {
                    return Err(line.fail(".temp takes one temperature"));
                }
                Some(quantity(&words[1], params).map_err(|e| line.fail(e))?)
            }
            None => None,
        };
        let mut ic = Vec::new();
        for line in &layout.ic {
            for (node, v) in parse_ic(line, params)? {
                ic.push((line.clone(), node, v));
            }
        }
        Ok(Cards { top: place(&layout.top)?, subckts, tran, temp, ic, libraries: layout.libraries.clone() })
    }

    fn flatten(self, title: &str) -> Result<Deck> {
        let mut flat = Flattener { subckts: &self.subckts, circuit: Circuit::new(title), names: HashSet::new() };
        flat.place(&self.top, "", &HashMap::new(), 0)?;
        let mut circuit = flat.circuit;
        circuit.tran = self.tran;
        circuit.temp = self.temp;
        let mut seen = HashSet::new();
        for (line, node, v) in self.ic {
            let index = circuit.find_node(&node).map_err(|e| line.fail(e))?;
            if index == GROUND {
                return Err(line.fail("an initial condition on ground"));
            }
            if !seen.insert(index) {
                return Err(line.fail(format!("node '{node}' has two initial conditions")));
            }
            circuit.ic.push((index, v));
        }
        Ok(Deck { circuit, libraries: self.libraries })
    }
}

// FLATTENING

struct Flattener<'a> {
    subckts: &'a BTreeMap<String, Body>,
    circuit: Circuit,
    names: HashSet<String>,
}

/// Allowed transistor parameters with the only value each may take.
const DEVICE_DEFAULTS: [(&str, f64); 6] = [("nf", 1.0), ("m", 1.0), ("as", 0.0), ("ad", 0.0), ("ps", 0.0), ("pd", 0.0)];

/// Drawn size in nm. Cell netlists give `w=420000u`, which ngspice's hsa scale of 1e-6 makes 0.42 um.
fn nanometres(what: &str, value: f64) -> Result<u64> {
    let nm = value * 1e3;
    let whole = nm.round();
    if whole.is_nan() || whole < 1.0 || (nm - whole).abs() > 1e-6 * whole {
        bail!("{what}={value} is not a positive whole number of nanometres after the 1e-6 scale");
    }
    Ok(whole as u64)
}

impl Flattener<'_> {
    fn node(&mut self, local: &str, prefix: &str, ports: &HashMap<String, usize>) -> usize {
        if local == "0" || local == "gnd" {
            return GROUND;
        }
        match ports.get(local) {
            Some(&i) => i,
            None => self.circuit.node(&format!("{prefix}{local}")),
        }
    }

    fn add(&mut self, element: Element, line: &Line) -> Result<()> {
        if !self.names.insert(element.name().to_string()) {
            return Err(line.fail(format!("element '{}' is defined twice", element.name())));
        }
        self.circuit.elements.push(element);
        Ok(())
    }

    fn place(&mut self, cards: &[Placed], prefix: &str, ports: &HashMap<String, usize>, depth: usize) -> Result<()> {
        for Placed { card, line } in cards {
            match card {
                Card::Resistor { name, a, b, ohms } => {
                    let (a, b) = (self.node(a, prefix, ports), self.node(b, prefix, ports));
                    self.add(Element::Resistor { name: format!("{prefix}{name}"), a, b, ohms: *ohms }, line)?;
                }
                Card::Capacitor { name, a, b, farads } => {
                    let (a, b) = (self.node(a, prefix, ports), self.node(b, prefix, ports));
                    self.add(Element::Capacitor { name: format!("{prefix}{name}"), a, b, farads: *farads }, line)?;
                }
                Card::Vsource { name, pos, neg, source } => {
                    let (pos, neg) = (self.node(pos, prefix, ports), self.node(neg, prefix, ports));
                    let element =
                        Element::Vsource { name: format!("{prefix}{name}"), pos, neg, source: source.clone() };
                    self.add(element, line)?;
                }
                Card::Instance { name, nodes, model, params } => {
                    let outer: Vec<usize> = nodes.iter().map(|n| self.node(n, prefix, ports)).collect();
                    let full = format!("{prefix}{name}");
                    if let Some(body) = self.subckts.get(model) {
                        if !params.is_empty() {
                            return Err(line.fail("subcircuit instance parameters are not supported"));
                        }
                        if body.ports.len() != outer.len() {
                            return Err(line.fail(format!(
                                "subcircuit '{model}' has {} ports but the instance gives {} nodes",
                                body.ports.len(),
                                outer.len()
                            )));
                        }
                        if depth >= SUBCKT_DEPTH {
                            return Err(line.fail(format!("subcircuits nest deeper than {SUBCKT_DEPTH} (recursive?)")));
                        }
                        let inner: HashMap<String, usize> = body.ports.iter().cloned().zip(outer).collect();
                        self.place(&body.cards, &format!("{full}."), &inner, depth + 1)?;
                    } else if model.starts_with(KIT_DEVICE_PREFIX) {
                        let mos = transistor(full, &outer, model, params).map_err(|e| line.fail(e))?;
                        self.add(Element::Mos(mos), line)?;
                    } else {
                        return Err(line.fail(format!("unknown subcircuit '{model}'")));
                    }
                }
            }
        }
        Ok(())
    }
}

fn transistor(name: String, nodes: &[usize], model: &str, params: &[(String, f64)]) -> Result<Mos> {
    if nodes.len() != 4 {
        bail!("kit transistor '{model}' takes drain, gate, source and body, got {} nodes", nodes.len());
    }
    let (mut w, mut l) = (None, None);
    for (key, v) in params {
        match key.as_str() {
            "w" if w.is_none() => w = Some(*v),
            "l" if l.is_none() => l = Some(*v),
            "w" | "l" => bail!("parameter {key} is given twice"),
            _ => match DEVICE_DEFAULTS.iter().find(|(k, _)| k == key) {
                Some((_, default)) if v == default => {}
                Some((_, default)) => bail!("{key}={v} is not supported, only the default {key}={default}"),
                None => bail!("transistor parameter '{key}' is not supported"),
            },
        }
    }
    let (Some(w), Some(l)) = (w, l) else {
        bail!("kit transistor needs both w= and l=");
    };
    let geometry = Geometry { model: model.to_string(), w_nm: nanometres("w", w)?, l_nm: nanometres("l", l)? };
    Ok(Mos { name, drain: nodes[0], gate: nodes[1], source: nodes[2], body: nodes[3], geometry })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck(text: &str) -> Result<Circuit> {
        parse_deck(text, Path::new("."))
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    #[test]
    fn numbers_with_suffixes_and_units() {
        let cases = [
            ("1.8", 1.8),
            ("420000u", 0.42),
            ("1e+06u", 1.0),
            ("1fF", 1e-15),
            ("10ps", 10e-12),
            ("1meg", 1e6),
            ("1MEGohm", 1e6),
            ("2mil", 50.8e-6),
            ("1m", 1e-3),
            ("1Mv", 1e-3),
            ("-.5n", -0.5e-9),
            ("3k", 3e3),
            ("1a", 1e-18),
            ("2g", 2e9),
            ("1t", 1e12),
            ("1.", 1.0),
            ("+2e-3", 2e-3),
        ];
        for (text, expect) in cases {
            let got = number(text).unwrap();
            assert!(close(got, expect), "{text}: {got} against {expect}");
        }
    }

    #[test]
    fn decimal_scales_are_exact() {
        assert_eq!(number("6n").unwrap(), 6e-9);
        assert_eq!(number("420000u").unwrap(), 0.42);
        assert_eq!(number("1.5e3k").unwrap(), 1.5e6);
        assert_eq!(number("2.2meg").unwrap(), 2.2e6);
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in ["", "abc", "1.5.3", "1k5", "--1", "e3", "1u_m", ".", "1e5.2", "1e99999999999", "1e400"] {
            assert!(number(text).is_err(), "'{text}' was read as a number");
        }
    }

    #[test]
    fn comments_and_continuations() {
        let c = deck(
            "My Title\n* a comment\nR1 a 0 1k ; trailing\n  * indented comment\nR2 a\n+ b $ dollar comment\n+ 2k\nV1 b 0 1.8\n",
        )
        .unwrap();
        assert_eq!(c.title, "My Title");
        assert_eq!(c.elements.len(), 3);
        match &c.elements[1] {
            Element::Resistor { name, a, b, ohms } => {
                assert_eq!(name, "r2");
                assert_eq!(c.nodes[*a], "a");
                assert_eq!(c.nodes[*b], "b");
                assert_eq!(*ohms, 2e3);
            }
            e => panic!("{e:?}"),
        }
    }

    #[test]
    fn dollar_inside_a_word_is_kept() {
        let c = deck("t\nR1 a$b 0 1k\n").unwrap();
        assert_eq!(c.nodes[1], "a$b");
    }

    #[test]
    fn continuation_without_line_fails() {
        let e = deck("t\n+ R1 a 0 1k\n").unwrap_err();
        assert!(e.0.contains("deck:2"), "{e}");
    }

    #[test]
    fn names_are_lower_case() {
        let c = deck("t\nRload OUT Gnd 1K\n").unwrap();
        assert_eq!(c.elements[0].name(), "rload");
        assert_eq!(c.nodes, vec!["0", "out"]);
        match &c.elements[0] {
            Element::Resistor { b, .. } => assert_eq!(*b, GROUND),
            e => panic!("{e:?}"),
        }
    }

    #[test]
    fn sources() {
        let c = deck(
            "t\nV1 a 0 DC 1.8\nV2 b 0 pwl(0 0 10p 1.8)\nV3 c 0 PWL (0 0\n+ 1n 0.9 2n 1.8)\nV4 d 0 PULSE(0 1.8 1n 10p 20p 2n 5n)\n\
             V5 e 0 pwl 0 0 1n 1\nV6 f 0 0.9\nV7 g 0 pulse(0, 1.8, 0, 1p, 1p, 1n)\n",
        )
        .unwrap();
        let sources: Vec<&Source> = c
            .elements
            .iter()
            .map(|e| match e {
                Element::Vsource { source, .. } => source,
                e => panic!("{e:?}"),
            })
            .collect();
        assert_eq!(*sources[0], Source::Dc(1.8));
        assert_eq!(*sources[1], Source::Pwl(vec![(0.0, 0.0), (10e-12, 1.8)]));
        assert_eq!(*sources[2], Source::Pwl(vec![(0.0, 0.0), (1e-9, 0.9), (2e-9, 1.8)]));
        assert_eq!(
            *sources[3],
            Source::Pulse { v1: 0.0, v2: 1.8, delay: 1e-9, rise: 10e-12, fall: 20e-12, width: 2e-9, period: 5e-9 }
        );
        assert_eq!(*sources[4], Source::Pwl(vec![(0.0, 0.0), (1e-9, 1.0)]));
        assert_eq!(*sources[5], Source::Dc(0.9));
        assert_eq!(
            *sources[6],
            Source::Pulse { v1: 0.0, v2: 1.8, delay: 0.0, rise: 1e-12, fall: 1e-12, width: 1e-9, period: 0.0 }
        );
    }

    #[test]
    fn bad_sources_fail() {
        for line in [
            "V1 a 0",
            "V1 a 0 pwl(0 0 1n)",
            "V1 a 0 pwl(0 0 1n 1 1n 2)",
            "V1 a 0 pwl(0 0 1n 1",
            "V1 a 0 sin(0 1 1meg)",
            "V1 a 0 DC 0 PWL(0 0 1n 1)",
            "V1 a 0 pulse(0 1.8 0 0 1p 1n)",
            "V1 a 0 pulse(0 1.8 0 1p 1p)",
            "V1 a 0 pulse(0 1.8 0 1p 1p 1n 0.5n)",
            "V1 a 0 ac 1",
            "V1 a 0 1.8 2.0",
            "V1 a 0 dc",
        ] {
            let e = deck(&format!("t\n{line}\n")).unwrap_err();
            assert!(e.0.contains("deck:2") && e.0.contains(line), "{line}: {e}");
        }
    }

    #[test]
    fn transistor_geometry() {
        let c = deck("t\nX0 d g s b sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX1 d g 0 0 SKY130_FD_PR__NFET_01V8 w = 420000u l=150000u nf=1 m=1\n")
            .unwrap();
        let Element::Mos(p) = &c.elements[0] else { panic!() };
        assert_eq!(p.geometry, Geometry { model: "sky130_fd_pr__pfet_01v8_hvt".into(), w_nm: 1000, l_nm: 150 });
        assert_eq!([p.drain, p.gate, p.source, p.body], [1, 2, 3, 4]);
        let Element::Mos(n) = &c.elements[1] else { panic!() };
        assert_eq!(n.geometry, Geometry { model: "sky130_fd_pr__nfet_01v8".into(), w_nm: 420, l_nm: 150 });
        assert_eq!([n.source, n.body], [GROUND, GROUND]);
    }

    #[test]
    fn transistor_parameters_past_defaults_fail() {
        for params in [
            "w=420000u l=150000u nf=2",
            "w=420000u l=150000u m=2",
            "w=420000u l=150000u as=1",
            "w=420000u l=150000u ad=1e-12",
            "w=420000u l=150000u sa=1",
            "w=420000u",
            "l=150000u",
            "w=420000u l=150000u w=1",
            "w=0.4205 l=0.15",
            "w=0 l=0.15",
            "w=-420000u l=150000u",
            "w=420000u l=150000q x",
        ] {
            let line = format!("X1 d g s b sky130_fd_pr__nfet_01v8 {params}");
            let e = deck(&format!("t\n{line}\n")).unwrap_err();
            assert!(e.0.contains("deck:2"), "{params}: {e}");
        }
        assert!(deck("t\nX1 d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n").is_err());
    }

    #[test]
    fn default_transistor_parameters_pass() {
        let c =
            deck("t\nX1 d g s b sky130_fd_pr__nfet_01v8 w=420000u l=150000u nf=1 m=1 as=0 ad=0 ps=0 pd=0\n").unwrap();
        assert_eq!(c.elements.len(), 1);
    }

    #[test]
    fn flattening_names() {
        let c = deck(
            "t\n.subckt inner a y\nX0 y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR1 a mid 1k\nR2 mid y 1k\n.ends inner\n\
             .SUBCKT outer in out\nX1 in m inner\nX2 m out INNER\n.ENDS\nXtop p q outer\nV1 p 0 1\n",
        )
        .unwrap();
        let names: Vec<&str> = c.elements.iter().map(|e| e.name()).collect();
        assert_eq!(names, ["xtop.x1.x0", "xtop.x1.r1", "xtop.x1.r2", "xtop.x2.x0", "xtop.x2.r1", "xtop.x2.r2", "v1"]);
        assert_eq!(c.nodes, ["0", "p", "q", "xtop.m", "xtop.x1.mid", "xtop.x2.mid"]);
        let Element::Mos(m) = &c.elements[3] else { panic!() };
        assert_eq!((c.nodes[m.drain].as_str(), c.nodes[m.gate].as_str()), ("q", "xtop.m"));
    }

    #[test]
    fn instance_errors() {
        let cases = [
            ("t\nX1 a b missing\n", "unknown subcircuit 'missing'"),
            ("t\n.subckt s a b\nR1 a b 1\n.ends\nX1 a s\n", "has 2 ports but the instance gives 1"),
            ("t\n.subckt s a b\nR1 a b 1\n.ends\nX1 a b c s\n", "has 2 ports but the instance gives 3"),
            ("t\n.subckt s a b\nX1 a b s\n.ends\nX1 a b s\n", "deeper than"),
            ("t\n.subckt s a b\nR1 a b 1\n.ends\nX1 a b s k=1\n", "instance parameters"),
            ("t\n.subckt s a\nR1 a 0 1\n.ends\n.subckt s a\nR1 a 0 1\n.ends\n", "already defined"),
            ("t\n.subckt s a\nR1 a 0 1\n", "has no .ends"),
            ("t\n.ends\n", ".ends with no .subckt"),
            ("t\n.subckt s a\n.subckt u b\n.ends\n.ends\n", "nested"),
            ("t\n.subckt s a\n.tran 1p 1n\n.ends\n", "inside subcircuit"),
            ("t\n.subckt s a k=1\n.ends\n", "parameters"),
            ("t\nR1 a 0 1\nR1 a 0 2\n", "defined twice"),
        ];
        for (text, expect) in cases {
            let e = deck(text).unwrap_err();
            assert!(e.0.contains(expect), "{text:?}: {e}");
        }
    }

    #[test]
    fn unused_subcircuit_lines_are_still_read() {
        let e = deck("t\n.subckt s a\nR1 a 0 1x.5\n.ends\n").unwrap_err();
        assert!(e.0.contains("deck:3"), "{e}");
    }

    #[test]
    fn unsupported_lines_name_the_line() {
        for line in [
            "L1 a 0 1n",
            "D1 a 0 dmod",
            "M1 d g s b nmos",
            ".model dmod d",
            ".dc V1 0 1 0.1",
            "R1 a 0 1.2.3",
            "C1 a 0",
            ".global vdd",
            ".tran 1p 1n 0 1p uic",
            ".lib foo.spice",
            "I1 a 0 1m",
        ] {
            let e = deck(&format!("title\nR0 a 0 1\n{line}\n")).unwrap_err();
            assert!(e.0.starts_with("deck:3:") && e.0.ends_with(line), "{line}: {e}");
        }
    }

    #[test]
    fn analyses_and_options() {
        let c = deck(
            "t\n.param vdd=1.8 slope = 10p\nV1 a 0 {vdd}\nV2 b 0 pwl(0 0 slope vdd)\nR1 a b 1k\n.tran 1p 2n 0 10p\n.temp 25\n\
             .ic v(b)=0.9 V( a ) = 1.8\n.options gmin=1e-15\n.save v(a)\n.print tran v(a)\n.meas tran x find v(a) at=1n\n\
             .control\nrun\nR9 x y what\n.endc\n.end\nL1 after the end\n",
        )
        .unwrap();
        assert_eq!(c.tran, Some(Tran { step: 1e-12, stop: 2e-9, start: 0.0, tmax: Some(10e-12) }));
        assert_eq!(c.temp, Some(25.0));
        assert_eq!(c.ic, vec![(c.find_node("b").unwrap(), 0.9), (c.find_node("a").unwrap(), 1.8)]);
        let Element::Vsource { source, .. } = &c.elements[1] else { panic!() };
        assert_eq!(*source, Source::Pwl(vec![(0.0, 0.0), (10e-12, 1.8)]));
    }

    #[test]
    fn analysis_errors() {
        let cases = [
            ".tran 1p",
            ".tran 0 1n",
            ".tran 1p 1n 2n",
            ".tran 1p 1n 0 0",
            ".temp",
            ".temp hot",
            ".ic v(nowhere)=1",
            ".ic v(a)=1 v(a)=0",
            ".ic a=1",
            ".ic v(a)",
            ".ic v(0)=1",
            ".param x",
            ".param x=1 x=2",
            ".param 1x=2",
            ".param x={y*2}",
            ".control",
            ".endc",
        ];
        for line in cases {
            let e = deck(&format!("t\nR1 a 0 1\n{line}\n")).unwrap_err();
            assert!(e.0.contains(line), "{line}: {e}");
        }
        assert!(deck("t\n.tran 1p 1n\n.tran 1p 2n\n").is_err());
        assert!(deck("t\n.temp 25\n.temp 27\n").is_err());
        assert!(deck("t\nR1 a 0 {undefined}\n").is_err());
        assert!(deck("").is_err());
    }

    #[test]
    fn libraries_are_recorded() {
        let d = read_deck(
            "t\n.lib \"/opt/x/sky130.lib.spice\" TT\n.lib models.spice ff\nR1 a 0 1\n",
            Path::new("/tmp/bench"),
        )
        .unwrap();
        assert_eq!(
            d.libraries,
            vec![
                Library { file: "/opt/x/sky130.lib.spice".into(), section: "tt".into() },
                Library { file: "/tmp/bench/models.spice".into(), section: "ff".into() },
            ]
        );
        assert_eq!(d.circuit.elements.len(), 1);
    }

    #[test]
    fn missing_include_names_the_file() {
        let e = deck("t\n.include \"no_such_file.spice\"\n").unwrap_err();
        assert!(e.0.contains("no_such_file.spice") && e.0.contains("deck:2"), "{e}");
    }
}
