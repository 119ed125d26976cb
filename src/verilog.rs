use std::collections::{BTreeMap, BTreeSet, HashSet};

use crate::error::Result;
use crate::{bail, err};

/// Macros defined when the kit file is read: the functional models without power pins.
const DEFINED: [&str; 1] = ["FUNCTIONAL"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Primitive {
    Not,
    Buf,
    And,
    Nand,
    Or,
    Nor,
    Xor,
    Xnor,
}

impl Primitive {
    fn from_word(word: &str) -> Option<Primitive> {
        Some(match word {
            "not" => Primitive::Not,
            "buf" => Primitive::Buf,
            "and" => Primitive::And,
            "nand" => Primitive::Nand,
            "or" => Primitive::Or,
            "nor" => Primitive::Nor,
            "xor" => Primitive::Xor,
            "xnor" => Primitive::Xnor,
            _ => return None,
        })
    }

    /// not and buf drive every terminal but the last, the others drive only the first.
    fn single_input(self) -> bool {
        matches!(self, Primitive::Not | Primitive::Buf)
    }

    fn apply(self, inputs: &[bool]) -> bool {
        let and = inputs.iter().all(|&b| b);
        let or = inputs.iter().any(|&b| b);
        let xor = inputs.iter().filter(|&&b| b).count() % 2 == 1;
        match self {
            Primitive::Buf => inputs[0],
            Primitive::Not => !inputs[0],
            Primitive::And => and,
            Primitive::Nand => !and,
            Primitive::Or => or,
            Primitive::Nor => !or,
            Primitive::Xor => xor,
            Primitive::Xnor => !xor,
        }
    }
}

#[derive(Clone, Debug)]
struct Gate {
    primitive: Primitive,
    outputs: Vec<String>,
    inputs: Vec<String>,
}

/// The functional model of one cell, built from gate primitives.
#[derive(Clone, Debug)]
pub struct Model {
    pub name: String,
    inputs: Vec<String>,
    outputs: Vec<String>,
    supplies: BTreeMap<String, bool>,
    gates: Vec<Gate>,
}

impl Model {
    /// Input pins in the module's port order.
    pub fn inputs(&self) -> &[String] {
        &self.inputs
    }

    /// Output pins in the module's port order.
    pub fn outputs(&self) -> &[String] {
        &self.outputs
    }

    /// Output levels for one level on every input.
    pub fn eval(&self, given: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>> {
        for name in given.keys() {
            if !self.inputs.contains(name) {
                bail!("{} has no input '{name}'", self.name);
            }
        }
        let mut level: BTreeMap<&str, bool> = BTreeMap::new();
        for name in &self.inputs {
            match given.get(name) {
                Some(&v) => level.insert(name, v),
                None => bail!("{}: no level given for input '{name}'", self.name),
            };
        }
        for (name, &v) in &self.supplies {
            level.insert(name, v);
        }

        // Settle in passes. Every pass settles at least one gate or the model has a loop.
        let mut done = vec![false; self.gates.len()];
        for _ in 0..self.gates.len() {
            let mut progress = false;
            for (gate, finished) in self.gates.iter().zip(done.iter_mut()) {
                if *finished {
                    continue;
                }
                let Some(values) =
                    gate.inputs.iter().map(|n| level.get(n.as_str()).copied()).collect::<Option<Vec<bool>>>()
                else {
                    continue;
                };
                let out = gate.primitive.apply(&values);
                for name in &gate.outputs {
                    level.insert(name, out);
                }
                *finished = true;
                progress = true;
            }
            if !progress {
                break;
            }
        }
        if let Some(gate) = self.gates.iter().zip(&done).find(|(_, d)| !**d).map(|(g, _)| g) {
            bail!("{}: gate driving '{}' never settles (a loop in the model)", self.name, gate.outputs[0]);
        }
        self.outputs
            .iter()
            .map(|name| match level.get(name.as_str()) {
                Some(&v) => Ok((name.clone(), v)),
                None => Err(err!("{}: output '{name}' is not driven", self.name)),
            })
            .collect()
    }
}

// PREPROCESSOR

/// Blank out `//` and `/* */` comments, keeping line breaks so line numbers hold.
fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut chars = text.chars().peekable();
    let mut line = 1;
    while let Some(c) = chars.next() {
        match (c, chars.peek()) {
            ('/', Some('/')) => {
                for d in chars.by_ref() {
                    if d == '\n' {
                        out.push('\n');
                        line += 1;
                        break;
                    }
                }
            }
            ('/', Some('*')) => {
                chars.next();
                let start = line;
                let mut previous = ' ';
                loop {
                    let Some(d) = chars.next() else {
                        bail!("Verilog line {start}: comment is never closed");
                    };
                    if d == '\n' {
                        out.push('\n');
                        line += 1;
                    }
                    if previous == '*' && d == '/' {
                        break;
                    }
                    previous = d;
                }
                out.push(' ');
            }
            _ => {
                if c == '\n' {
                    line += 1;
                }
                out.push(c);
            }
        }
    }
    Ok(out)
}

struct Frame {
    parent: bool,
    taken: bool,
    active: bool,
    line: usize,
}

/// Text with the `ifdef` branches that are not taken blanked, as (line number, text) pairs.
fn preprocess(text: &str) -> Result<Vec<(usize, String)>> {
    let mut defined: HashSet<String> = DEFINED.iter().map(|s| s.to_string()).collect();
    let mut stack: Vec<Frame> = Vec::new();
    let mut out = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let active = stack.last().is_none_or(|f| f.active);
        let trimmed = line.trim();
        let Some(directive) = trimmed.strip_prefix('`') else {
            if active && !trimmed.is_empty() {
                out.push((number, line.to_string()));
            }
            continue;
        };
        let mut words = directive.split_whitespace();
        let keyword = words.next().unwrap_or("");
        let argument = words.next();
        let name = || argument.ok_or_else(|| err!("Verilog line {number}: `{keyword} names no macro"));
        match keyword {
            "ifdef" | "ifndef" => {
                let holds = defined.contains(name()?) == (keyword == "ifdef");
                stack.push(Frame { parent: active, taken: holds, active: active && holds, line: number });
            }
            "elsif" => {
                let holds = defined.contains(name()?);
                let Some(frame) = stack.last_mut() else {
                    bail!("Verilog line {number}: `elsif with no `ifdef");
                };
                frame.active = frame.parent && !frame.taken && holds;
                frame.taken |= holds;
            }
            "else" => {
                let Some(frame) = stack.last_mut() else {
                    bail!("Verilog line {number}: `else with no `ifdef");
                };
                frame.active = frame.parent && !frame.taken;
                frame.taken = true;
            }
            "endif" => {
                if stack.pop().is_none() {
                    bail!("Verilog line {number}: `endif with no `ifdef");
                }
            }
            "define" if active => {
                defined.insert(name()?.to_string());
            }
            "undef" if active => {
                defined.remove(name()?);
            }
            "define" | "undef" | "timescale" | "default_nettype" | "celldefine" | "endcelldefine" | "resetall" => {}
            _ if !active => {}
            _ => bail!("Verilog line {number}: unsupported directive `{keyword}"),
        }
    }
    if let Some(frame) = stack.last() {
        bail!("Verilog line {}: `ifdef has no `endif", frame.line);
    }
    Ok(out)
}

// TOKENS

#[derive(Clone, Debug)]
struct Token {
    text: String,
    line: usize,
}

fn is_word_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '$' || c == '\''
}

fn tokens(lines: &[(usize, String)]) -> Vec<Token> {
    let mut out = Vec::new();
    for (line, text) in lines {
        let mut chars = text.char_indices().peekable();
        while let Some((start, c)) = chars.next() {
            if c.is_whitespace() {
                continue;
            }
            let mut end = start + c.len_utf8();
            if is_word_char(c) || c == '\\' {
                while let Some(&(i, d)) = chars.peek() {
                    let escaped = c == '\\' && !d.is_whitespace();
                    if !(is_word_char(d) || escaped) {
                        break;
                    }
                    end = i + d.len_utf8();
                    chars.next();
                }
            }
            out.push(Token { text: text[start..end].to_string(), line: *line });
        }
    }
    out
}

fn is_identifier(word: &str) -> bool {
    word.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
        && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$')
}

// MODULE

struct Cursor<'a> {
    tokens: &'a [Token],
    at: usize,
    cell: &'a str,
}

impl Cursor<'_> {
    fn fail(&self, message: impl std::fmt::Display) -> crate::error::Error {
        let line = self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |t| t.line);
        err!("Verilog line {line}: {}: {message}", self.cell)
    }

    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(|t| t.text.as_str())
    }

    fn next(&mut self) -> Result<String> {
        let Some(token) = self.tokens.get(self.at) else {
            return Err(self.fail("the module ends early"));
        };
        self.at += 1;
        Ok(token.text.clone())
    }

    fn expect(&mut self, what: &str) -> Result<()> {
        let got = self.next()?;
        if got != what {
            self.at -= 1;
            return Err(self.fail(format!("expected '{what}' but found '{got}'")));
        }
        Ok(())
    }

    fn identifier(&mut self) -> Result<String> {
        let word = self.next()?;
        if !is_identifier(&word) {
            self.at -= 1;
            return Err(self.fail(format!("expected a name but found '{word}'")));
        }
        Ok(word)
    }

    /// Names separated by commas, up to the closing token.
    fn names(&mut self, close: &str) -> Result<Vec<String>> {
        let mut out = vec![self.identifier()?];
        loop {
            let word = self.next()?;
            if word == close {
                return Ok(out);
            }
            if word != "," {
                self.at -= 1;
                return Err(self.fail(format!("expected ',' or '{close}' but found '{word}'")));
            }
            out.push(self.identifier()?);
        }
    }
}

/// Read the kit's functional model of a cell, the variant without power pins.
pub fn cell_function(verilog_text: &str, cell: &str) -> Result<Model> {
    let lines = preprocess(&strip_comments(verilog_text)?)?;
    let tokens = tokens(&lines);
    let starts: Vec<usize> = tokens
        .windows(2)
        .enumerate()
        .filter(|(_, pair)| pair[0].text == "module" && pair[1].text == cell)
        .map(|(i, _)| i)
        .collect();
    match starts.as_slice() {
        [] => bail!("cell '{cell}' has no functional model in the Verilog"),
        [start] => parse_module(&mut Cursor { tokens: &tokens, at: start + 2, cell }),
        [_, second, ..] => {
            Err(err!("Verilog line {}: {cell}: a second functional model of the cell", tokens[*second].line))
        }
    }
}

fn parse_module(cursor: &mut Cursor) -> Result<Model> {
    let cell = cursor.cell;
    cursor.expect("(")?;
    let ports = cursor.names(")")?;
    cursor.expect(";")?;

    let mut direction: BTreeMap<String, bool> = BTreeMap::new();
    let mut wires: BTreeSet<String> = BTreeSet::new();
    let mut supplies: BTreeMap<String, bool> = BTreeMap::new();
    let mut gates = Vec::new();

    loop {
        let word = cursor.next()?;
        match word.as_str() {
            "endmodule" => break,
            "input" | "output" => {
                for name in cursor.names(";")? {
                    if !ports.contains(&name) {
                        return Err(cursor.fail(format!("'{name}' is declared {word} but is not a port")));
                    }
                    if direction.insert(name.clone(), word == "output").is_some() {
                        return Err(cursor.fail(format!("'{name}' is declared twice")));
                    }
                }
            }
            "wire" => wires.extend(cursor.names(";")?),
            "supply0" | "supply1" => {
                for name in cursor.names(";")? {
                    supplies.insert(name, word == "supply1");
                }
            }
            "specify" => while cursor.next()? != "endspecify" {},
            _ => {
                let Some(primitive) = Primitive::from_word(&word) else {
                    cursor.at -= 1;
                    if word.starts_with("sky130_fd_sc_hd__udp_") {
                        return Err(cursor.fail(format!("UDP {word} is not supported")));
                    }
                    return Err(cursor.fail(format!("'{word}' is not a gate primitive or declaration")));
                };
                if cursor.peek().is_some_and(is_identifier) {
                    cursor.next()?;
                }
                cursor.expect("(")?;
                let mut terminals = cursor.names(")")?;
                cursor.expect(";")?;
                if terminals.len() < 2 {
                    return Err(cursor.fail(format!("{word} needs an output and at least one input")));
                }
                let gate = if primitive.single_input() {
                    let input = terminals.pop().unwrap_or_default();
                    Gate { primitive, outputs: terminals, inputs: vec![input] }
                } else {
                    let inputs = terminals.split_off(1);
                    Gate { primitive, outputs: terminals, inputs }
                };
                gates.push(gate);
            }
        }
    }

    // PINS AND NETS
    for port in &ports {
        if !direction.contains_key(port) {
            bail!("{cell}: port '{port}' has no direction");
        }
    }
    let inputs: Vec<String> = ports.iter().filter(|p| !direction[*p]).cloned().collect();
    let outputs: Vec<String> = ports.iter().filter(|p| direction[*p]).cloned().collect();
    let declared = |n: &String| direction.contains_key(n) || wires.contains(n) || supplies.contains_key(n);
    let mut driven: BTreeSet<&String> = BTreeSet::new();
    for gate in &gates {
        for name in gate.inputs.iter().chain(&gate.outputs) {
            if !declared(name) {
                bail!("{cell}: net '{name}' is not declared");
            }
        }
        for name in &gate.outputs {
            if inputs.contains(name) || supplies.contains_key(name) {
                bail!("{cell}: a gate drives '{name}', which is an input or a supply");
            }
            if !driven.insert(name) {
                bail!("{cell}: net '{name}' has two drivers");
            }
        }
    }
    for name in &outputs {
        if !driven.contains(name) {
            bail!("{cell}: output '{name}' is not driven");
        }
    }
    Ok(Model { name: cell.to_string(), inputs, outputs, supplies, gates })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wrap(body: &str) -> String {
        format!(
            "`ifndef GUARD_V\n`define GUARD_V\n`ifdef USE_POWER_PINS\nmodule cell (Y, A, B, VPWR); output Y; input A, B, VPWR; endmodule\n\
             `else\n`ifdef FUNCTIONAL\n/* functional\n   model */\n`celldefine\nmodule cell (\n    Y,\n    A,\n    B\n);\n{body}\nendmodule\n`endcelldefine\n\
             `else // timing\nmodule cell (Y, A, B); output Y; input A, B; and a0 (Y, A, B); endmodule\n`endif\n`endif\n`endif\n"
        )
    }

    fn eval(model: &Model, levels: &[(&str, bool)]) -> Result<BTreeMap<String, bool>> {
        model.eval(&levels.iter().map(|(k, v)| (k.to_string(), *v)).collect())
    }

    const XOR_CELL: &str = "    output Y;\n    input A;\n    input B;\n    wire w1, w2;\n    // gates\n    \
                            xor x0 (w1, A, B);\n    not (w2, w1);\n    buf b0 (Y, w2);";

    #[test]
    fn picks_the_functional_variant() {
        let model = cell_function(&wrap(XOR_CELL), "cell").unwrap();
        assert_eq!(model.inputs(), ["A", "B"]);
        assert_eq!(model.outputs(), ["Y"]);
        let table: Vec<bool> = [(false, false), (false, true), (true, false), (true, true)]
            .iter()
            .map(|&(a, b)| eval(&model, &[("A", a), ("B", b)]).unwrap()["Y"])
            .collect();
        assert_eq!(table, [true, false, false, true]);
    }

    #[test]
    fn every_primitive() {
        let body = "output Y0, Y1, Y2, Y3, Y4, Y5, Y6, Y7, Y8; input A, B;\n\
                    and (Y0, A, B); nand (Y1, A, B); or (Y2, A, B); nor (Y3, A, B);\n\
                    xor (Y4, A, B); xnor (Y5, A, B); not (Y6, Y7, A); buf (Y8, B);";
        let text = format!("module many (Y0, Y1, Y2, Y3, Y4, Y5, Y6, Y7, Y8, A, B);\n{body}\nendmodule\n");
        let model = cell_function(&text, "many").unwrap();
        let expect = [
            ([false, false], [false, true, false, true, false, true, true, true, false]),
            ([false, true], [false, true, true, false, true, false, true, true, true]),
            ([true, false], [false, true, true, false, true, false, false, false, false]),
            ([true, true], [true, false, true, false, false, true, false, false, true]),
        ];
        for ([a, b], outs) in expect {
            let got = eval(&model, &[("A", a), ("B", b)]).unwrap();
            let row: Vec<bool> = (0..9).map(|i| got[&format!("Y{i}")]).collect();
            assert_eq!(row, outs, "A={a} B={b}");
        }
    }

    #[test]
    fn supplies_are_constants() {
        let text = "module tie (Y, A); output Y; input A; supply1 VPWR; supply0 VGND; wire w;\n\
                    and (w, A, VPWR); or (Y, w, VGND);\nendmodule\n";
        let model = cell_function(text, "tie").unwrap();
        assert!(eval(&model, &[("A", true)]).unwrap()["Y"]);
        assert!(!eval(&model, &[("A", false)]).unwrap()["Y"]);
    }

    #[test]
    fn unknown_cell_fails() {
        let e = cell_function(&wrap(XOR_CELL), "nokit").unwrap_err();
        assert!(e.0.contains("'nokit' has no functional model"), "{e}");
    }

    #[test]
    fn garbled_primitives_fail() {
        let cases = [
            ("output Y; input A, B; nand n0 (Y, A, B;", "expected ',' or ')'"),
            ("output Y; input A, B; nand n0 (Y);", "needs an output and at least one input"),
            ("output Y; input A, B; nand n0 Y, A, B);", "expected '('"),
            ("output Y; input A, B; nand n0 (Y, A, B)", "expected ';'"),
            ("output Y; input A, B; nand n0 (Y, , B);", "expected a name"),
            ("output Y; input A, B; mux2 m0 (Y, A, B);", "not a gate primitive"),
            ("output Y; input A, B; sky130_fd_sc_hd__udp_mux_2to1 m0 (Y, A, B, B);", "UDP"),
            ("output Y; input A, B; nand #1 n0 (Y, A, B);", "expected '('"),
            ("output Y; input A, B; nand n0 (Y, A, C);", "'C' is not declared"),
            ("output Y; input A, B; nand (Y, A, B); and (Y, A, B);", "two drivers"),
            ("output Y; input A, B; nand (A, Y, B);", "an input or a supply"),
            ("output Y; input A, B; wire w; and (w, A, B);", "output 'Y' is not driven"),
            ("output Y; input A;", "port 'B' has no direction"),
            ("output Y; input A, B, C;", "not a port"),
            ("output Y; input A, B; reg r;", "not a gate primitive"),
        ];
        for (body, expect) in cases {
            let e = cell_function(&wrap(body), "cell").unwrap_err();
            assert!(e.0.contains(expect), "{body}: {e}");
        }
    }

    #[test]
    fn loops_and_bad_levels_fail() {
        let text = "module ring (Y, A); output Y; input A; wire w1, w2;\nnand (w1, A, w2); not (w2, w1); buf (Y, w2);\nendmodule\n";
        let model = cell_function(text, "ring").unwrap();
        assert!(eval(&model, &[("A", true)]).unwrap_err().0.contains("never settles"));
        let model = cell_function(&wrap(XOR_CELL), "cell").unwrap();
        assert!(eval(&model, &[("A", true)]).unwrap_err().0.contains("no level given for input 'B'"));
        assert!(eval(&model, &[("A", true), ("B", true), ("C", true)]).unwrap_err().0.contains("no input 'C'"));
    }

    #[test]
    fn unbalanced_directives_fail() {
        for text in [
            "`ifdef FUNCTIONAL\nmodule m (Y, A); output Y; input A; buf (Y, A); endmodule\n",
            "`endif\n",
            "`else\n",
            "`ifdef\n`endif\n",
            "`include \"other.v\"\n",
            "/* open comment\nmodule m (Y, A); output Y; input A; buf (Y, A); endmodule\n",
        ] {
            assert!(cell_function(text, "m").is_err(), "{text}");
        }
        let inactive = "`ifdef USE_POWER_PINS\n`include \"pp.v\"\n`endif\nmodule m (Y, A); output Y; input A; buf (Y, A); endmodule\n";
        assert!(cell_function(inactive, "m").is_ok());
    }

    #[test]
    fn second_model_of_a_cell_fails() {
        let one = "module m (Y, A); output Y; input A; buf (Y, A); endmodule\n";
        let e = cell_function(&format!("{one}{one}"), "m").unwrap_err();
        assert!(e.0.contains("second functional model"), "{e}");
    }
}
