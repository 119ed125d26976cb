use nom::IResult;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::error::{ErrorKind, ParseError};

use crate::error::{Error, Result};

/// Value of a simple attribute or one argument of a complex attribute.
#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Str(String),  // quoted in the source
    Word(String), // bare and not a number
}

impl Value {
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Number(x) => Some(*x),
            _ => None,
        }
    }

    /// The text of the value without quotes, numbers as written by `{}`.
    pub fn text(&self) -> String {
        match self {
            Value::Number(x) => format!("{x}"),
            Value::Str(s) | Value::Word(s) => s.clone(),
        }
    }
}

#[derive(Clone, Debug, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Value)>,
    pub complex: Vec<(String, Vec<Value>)>,
    pub groups: Vec<Group>,
    pub line: usize, // of the group's opening statement
}

// Two groups are equal when their contents are, wherever they stand in a file.
impl PartialEq for Group {
    fn eq(&self, other: &Self) -> bool {
        self.kind == other.kind
            && self.args == other.args
            && self.attributes == other.attributes
            && self.complex == other.complex
            && self.groups == other.groups
    }
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value)
    }

    pub fn attr_text(&self, name: &str) -> Option<String> {
        self.attr(name).map(Value::text)
    }

    pub fn complex_all<'a, 'b>(
        &'a self,
        name: &'b str,
    ) -> impl Iterator<Item = &'a Vec<Value>> + use<'a, 'b> {
        self.complex
            .iter()
            .filter(move |(key, _)| key == name)
            .map(|(_, args)| args)
    }

    pub fn complex_first(&self, name: &str) -> Option<&Vec<Value>> {
        self.complex_all(name).next()
    }

    /// Rows of a complex attribute such as `values`, each a quoted list of numbers.
    pub fn number_rows(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let rows = self
            .complex_first(name)
            .ok_or_else(|| Error(format!("{}: {name} is missing", self.label())))?;
        rows.iter()
            .map(|row| number_list(&row.text()))
            .collect::<Result<Vec<_>>>()
            .map_err(|e| e.context(format!("{} {name}", self.label())))
    }

    pub fn groups_of<'a, 'b>(
        &'a self,
        kind: &'b str,
    ) -> impl Iterator<Item = &'a Group> + use<'a, 'b> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups_of(kind)
            .find(|group| group.name() == Some(name))
    }

    /// Describes the group for error messages, e.g. `pin (A) at line 12`.
    pub fn label(&self) -> String {
        format!(
            "{} ({}) at line {}",
            self.kind,
            self.args.join(", "),
            self.line
        )
    }
}

/// Parses a comma separated list of numbers such as an index or a values row.
pub fn number_list(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(str::trim)
        .filter(|item| !item.is_empty())
        .map(|item| {
            item.parse::<f64>()
                .ok()
                .filter(|x| x.is_finite())
                .ok_or_else(|| Error(format!("'{item}' is not a number")))
        })
        .collect()
}

/// Reads one Liberty file whose top level is a single group, normally `library`.
pub fn parse_liberty(text: &str) -> Result<Group> {
    let located = |rest: &str, expected: &str| {
        let offset = text.len() - rest.len();
        let line = text[..offset].bytes().filter(|&b| b == b'\n').count() + 1;
        Error(format!("liberty line {line}: {expected}"))
    };
    match top_level(text) {
        Ok(("", group)) => Ok(group),
        Ok((rest, _)) => Err(located(rest, "text after the end of the top-level group")),
        Err(nom::Err::Error(fail) | nom::Err::Failure(fail)) => {
            Err(located(fail.at, &fail.expected))
        }
        Err(nom::Err::Incomplete(_)) => Err(Error("liberty: input ends early".into())),
    }
}

fn top_level(text: &str) -> IResult<&str, Group, Fail<'_>> {
    let (input, _) = skip(text)?;
    let source = Source::new(text);
    let (input, statement) = statement(input, &source)?;
    let (input, _) = skip(input)?;
    match statement {
        Statement::Group(group) => Ok((input, group)),
        _ => Err(failure(text, "the file must hold one top-level group")),
    }
}

// PARSER ERRORS

#[derive(Debug)]
struct Fail<'a> {
    at: &'a str,
    expected: String,
}

impl<'a> ParseError<&'a str> for Fail<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Fail {
            at: input,
            expected: format!("parse error ({})", kind.description()),
        }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

fn failure<'a>(at: &'a str, expected: &str) -> nom::Err<Fail<'a>> {
    nom::Err::Failure(Fail {
        at,
        expected: expected.to_string(),
    })
}

// Offsets of every newline, so that a line number costs one binary search.
struct Source<'a> {
    text: &'a str,
    newlines: Vec<usize>,
}

impl<'a> Source<'a> {
    fn new(text: &'a str) -> Self {
        let newlines = text
            .bytes()
            .enumerate()
            .filter(|&(_, b)| b == b'\n')
            .map(|(at, _)| at)
            .collect();
        Source { text, newlines }
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.newlines.partition_point(|&at| at < offset) + 1
    }
}

// WHITESPACE AND COMMENTS

fn skip(mut input: &str) -> IResult<&str, (), Fail<'_>> {
    loop {
        let (rest, _) = take_while(|c: char| c.is_ascii_whitespace())(input)?;
        input = rest;
        if let Ok((rest, _)) = tag::<_, _, Fail>("/*")(input) {
            match take_until::<_, _, Fail>("*/")(rest) {
                Ok((rest, _)) => input = &rest[2..],
                Err(_) => return Err(failure(input, "comment is never closed")),
            }
        } else if let Some(rest) = continuation(input) {
            input = rest;
        } else {
            return Ok((input, ()));
        }
    }
}

// A backslash that ends a line joins it to the next one.
fn continuation(input: &str) -> Option<&str> {
    let rest = input.strip_prefix('\\')?;
    let rest = rest.trim_start_matches([' ', '\t']);
    rest.strip_prefix("\r\n")
        .or_else(|| rest.strip_prefix('\n'))
}

fn skip_blanks(input: &str) -> &str {
    input.trim_start_matches([' ', '\t'])
}

// TOKENS

fn identifier(input: &str) -> IResult<&str, &str, Fail<'_>> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> IResult<&str, String, Fail<'_>> {
    let Some(body) = input.strip_prefix('"') else {
        return Err(failure(input, "expected '\"'"));
    };
    let mut out = String::new();
    let mut rest = body;
    loop {
        let stop = rest
            .find(['"', '\\'])
            .ok_or_else(|| failure(input, "string is never closed"))?;
        out.push_str(&rest[..stop]);
        rest = &rest[stop..];
        if let Some(after) = rest.strip_prefix('"') {
            return Ok((after, out));
        }
        if let Some(after) = continuation(rest) {
            rest = after;
        } else {
            out.push('\\');
            rest = &rest[1..];
        }
    }
}

fn bare(text: &str) -> Value {
    let numeric = text.starts_with(|c: char| c.is_ascii_digit() || matches!(c, '.' | '-' | '+'));
    match text.parse::<f64>() {
        Ok(x) if numeric && x.is_finite() => Value::Number(x),
        _ => Value::Word(text.to_string()),
    }
}

fn simple_value(input: &str) -> IResult<&str, Value, Fail<'_>> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Value::Str(text)));
    }
    let end = input.find([';', '\n', '}']).unwrap_or(input.len());
    let text = input[..end].trim_end();
    let text = text.strip_suffix('\\').map(str::trim_end).unwrap_or(text);
    if text.is_empty() {
        return Err(failure(input, "expected a value after ':'"));
    }
    Ok((&input[end..], bare(text)))
}

fn argument(input: &str) -> IResult<&str, Value, Fail<'_>> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Value::Str(text)));
    }
    let (rest, text) = take_while1(|c: char| {
        !c.is_ascii_whitespace() && !matches!(c, ',' | '(' | ')' | '"' | '{' | '}' | ';' | '\\')
    })(input)
    .map_err(|_: nom::Err<Fail>| failure(input, "expected an argument"))?;
    Ok((rest, bare(text)))
}

fn arguments(input: &str) -> IResult<&str, Vec<Value>, Fail<'_>> {
    let (mut input, _) = skip(input)?;
    let mut values = Vec::new();
    if let Some(rest) = input.strip_prefix(')') {
        return Ok((rest, values));
    }
    loop {
        let (rest, value) = argument(input)?;
        values.push(value);
        let (rest, _) = skip(rest)?;
        if let Some(rest) = rest.strip_prefix(',') {
            let (rest, _) = skip(rest)?;
            input = rest;
        } else if let Some(rest) = rest.strip_prefix(')') {
            return Ok((rest, values));
        } else {
            return Err(failure(rest, "expected ',' or ')' in an argument list"));
        }
    }
}

// STATEMENTS

enum Statement {
    Simple(String, Value),
    Complex(String, Vec<Value>),
    Group(Group),
}

fn statement<'a>(input: &'a str, source: &Source<'a>) -> IResult<&'a str, Statement, Fail<'a>> {
    let line = source.line(input);
    let (rest, name) =
        identifier(input).map_err(|_| failure(input, "expected an attribute or group name"))?;
    let (rest, _) = skip(rest)?;

    if let Some(rest) = rest.strip_prefix(':') {
        let (rest, value) = simple_value(skip_blanks(rest))?;
        let rest = skip_blanks(rest);
        let rest = rest.strip_prefix(';').unwrap_or(rest);
        return Ok((rest, Statement::Simple(name.to_string(), value)));
    }

    let Some(rest) = rest.strip_prefix('(') else {
        return Err(failure(
            rest,
            &format!("expected ':' or '(' after '{name}'"),
        ));
    };
    let (rest, args) = arguments(rest)?;
    let (after, _) = skip(rest)?;
    let Some(mut rest) = after.strip_prefix('{') else {
        let rest = skip_blanks(rest);
        let rest = rest.strip_prefix(';').unwrap_or(rest);
        return Ok((rest, Statement::Complex(name.to_string(), args)));
    };

    let mut group = Group {
        kind: name.to_string(),
        args: args.iter().map(Value::text).collect(),
        line,
        ..Group::default()
    };
    loop {
        let (next, _) = skip(rest)?;
        if let Some(next) = next.strip_prefix('}') {
            let next = skip_blanks(next);
            let next = next.strip_prefix(';').unwrap_or(next);
            return Ok((next, Statement::Group(group)));
        }
        if next.is_empty() {
            return Err(failure(
                next,
                &format!("group {name} opened at line {line} is never closed"),
            ));
        }
        let (next, inner) = statement(next, source)?;
        match inner {
            Statement::Simple(key, value) => group.attributes.push((key, value)),
            Statement::Complex(key, values) => group.complex.push((key, values)),
            Statement::Group(child) => group.groups.push(child),
        }
        rest = next;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_statements_of_every_form() {
        let text = "library (demo) {\n  /* units */\n  time_unit : \"1ns\" ;\n  revision : 2.5;\n  mode : top\n  \
                    capacitive_load_unit(1, pf);\n  cell (\"inv\") {\n    pin (A) { direction : input; }\n  }\n  \
                    table (t) {\n    values(\"1, 2\", \\\n      \"3, 4\");\n  }\n}\n";
        let library = parse_liberty(text).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.name(), Some("demo"));
        assert_eq!(library.attr("time_unit"), Some(&Value::Str("1ns".into())));
        assert_eq!(library.attr("revision"), Some(&Value::Number(2.5)));
        assert_eq!(library.attr("mode"), Some(&Value::Word("top".into())));
        assert_eq!(
            library.complex_first("capacitive_load_unit"),
            Some(&vec![Value::Number(1.0), Value::Word("pf".into())])
        );
        let cell = library.group("cell", "inv").unwrap();
        assert_eq!(cell.line, 7);
        assert_eq!(
            cell.group("pin", "A")
                .unwrap()
                .attr_text("direction")
                .as_deref(),
            Some("input")
        );
        let values = library
            .group("table", "t")
            .unwrap()
            .complex_first("values")
            .unwrap();
        assert_eq!(
            values,
            &vec![Value::Str("1, 2".into()), Value::Str("3, 4".into())]
        );
    }

    #[test]
    fn continuation_inside_a_string_is_dropped() {
        let library = parse_liberty("library (x) {\n  index_1(\"1, \\\n 2\");\n}\n").unwrap();
        let args = library.complex_first("index_1").unwrap();
        assert_eq!(number_list(&args[0].text()).unwrap(), vec![1.0, 2.0]);
    }

    #[test]
    fn garbled_input_names_its_line() {
        let cases = [
            ("library (x) {\n  a : 1;\n  b = 2;\n}\n", "line 3"),
            ("library (x) {\n  cell (y) {\n    a : 1;\n", "never closed"),
            ("library (x) {\n  a : \"open;\n}\n", "line 2"),
            ("library (x) {\n  /* open\n}\n", "line 2"),
            ("library (x) {\n  f(a b);\n}\n", "line 2"),
            ("library (x) {\n}\n}\n", "line 3"),
            ("a : 1;\n", "top-level group"),
            ("", "line 1"),
        ];
        for (text, expected) in cases {
            let message = parse_liberty(text).unwrap_err().0;
            assert!(message.contains(expected), "{text:?} gave {message}");
        }
    }

    #[test]
    fn number_lists_reject_words() {
        assert_eq!(number_list("0.5, 1e-3 ,2").unwrap(), vec![0.5, 1e-3, 2.0]);
        assert!(number_list("1, x").is_err());
        assert!(number_list("1, nan").is_err());
    }
}
