use std::collections::BTreeMap;

use crate::bail;
use crate::error::{Context, Result};

/// One cell instance of a mapped netlist, with the net on each of its pins.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

/// A flat gate-level module as Yosys's write_verilog leaves it. Nets joined by an assign are
/// one net under the name of a port where there is one. A constant pin reads 1'b0 or 1'b1.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Design {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

pub const LOW: &str = "1'b0";
pub const HIGH: &str = "1'b1";

impl Design {
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        match self.instances.iter().find(|i| i.name == name) {
            Some(instance) => Ok(instance),
            None => bail!("module {} has no instance {name}", self.module),
        }
    }

    /// Every instance pin on a net, as (instance, pin), in netlist order.
    pub fn pins_on(&self, net: &str) -> Vec<(&Instance, &str)> {
        let mut found = Vec::new();
        for instance in &self.instances {
            for (pin, on) in &instance.pins {
                if on == net {
                    found.push((instance, pin.as_str()));
                }
            }
        }
        found
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.inputs.iter().chain(&self.outputs).any(|p| p == net)
    }

    /// Instances by cell, in name order.
    pub fn cell_counts(&self) -> BTreeMap<String, usize> {
        let mut counts = BTreeMap::new();
        for instance in &self.instances {
            *counts.entry(instance.cell.clone()).or_insert(0) += 1;
        }
        counts
    }
}

// TOKENS

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Number(String),
    Symbol(char),
}

fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(after) = rest.strip_prefix("//") {
            rest = after.find('\n').map_or("", |end| &after[end..]);
        } else if let Some(after) = rest.strip_prefix("/*") {
            let Some(end) = after.find("*/") else { bail!("a /* comment is never closed") };
            out.push(' ');
            rest = &after[end + 2..];
        } else if let Some(after) = rest.strip_prefix("(*") {
            let Some(end) = after.find("*)") else { bail!("an attribute (* is never closed") };
            out.push(' ');
            rest = &after[end + 2..];
        } else {
            let c = rest.chars().next().unwrap();
            out.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
    Ok(out)
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let text = strip_comments(text)?;
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let mut chars = line.char_indices().peekable();
        while let Some(&(start, c)) = chars.peek() {
            if c.is_whitespace() {
                chars.next();
            } else if c == '\\' {
                // an escaped name runs to the next white space
                let end = line[start..].find(char::is_whitespace).map_or(line.len(), |e| start + e);
                found.push((Token::Name(line[start + 1..end].to_string()), number));
                while chars.peek().is_some_and(|&(i, _)| i < end) {
                    chars.next();
                }
            } else if c.is_ascii_alphabetic() || c == '_' || c == '$' {
                let end = line[start..].find(|x: char| !(x.is_ascii_alphanumeric() || x == '_' || x == '$')).map_or(line.len(), |e| start + e);
                found.push((Token::Name(line[start..end].to_string()), number));
                while chars.peek().is_some_and(|&(i, _)| i < end) {
                    chars.next();
                }
            } else if c.is_ascii_digit() {
                let end = line[start..]
                    .find(|x: char| !(x.is_ascii_alphanumeric() || x == '\'' || x == '_'))
                    .map_or(line.len(), |e| start + e);
                found.push((Token::Number(line[start..end].to_string()), number));
                while chars.peek().is_some_and(|&(i, _)| i < end) {
                    chars.next();
                }
            } else if "(),;.[]:={}".contains(c) {
                found.push((Token::Symbol(c), number));
                chars.next();
            } else {
                bail!("line {number}: '{c}' has no place in a gate-level netlist");
            }
        }
    }
    Ok(found)
}

// PARSER

struct Reader {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |t| t.1)
    }

    fn fail<T>(&self, what: &str) -> Result<T> {
        bail!("line {}: {what}", self.line())
    }

    fn next(&mut self) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some((token, _)) => {
                self.at += 1;
                Ok(token.clone())
            }
            None => bail!("the netlist ends inside a statement"),
        }
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.0)
    }

    fn symbol(&mut self, want: char) -> Result<()> {
        match self.next()? {
            Token::Symbol(c) if c == want => Ok(()),
            other => self.fail(&format!("expected '{want}', found {other:?}")),
        }
    }

    fn name(&mut self) -> Result<String> {
        match self.next()? {
            Token::Name(name) => Ok(name),
            other => self.fail(&format!("expected a name, found {other:?}")),
        }
    }

    fn integer(&mut self) -> Result<i64> {
        match self.next()? {
            Token::Number(text) => match text.parse() {
                Ok(n) => Ok(n),
                Err(_) => self.fail(&format!("'{text}' is not an index")),
            },
            other => self.fail(&format!("expected an index, found {other:?}")),
        }
    }

    /// `[MSB:LSB]` as the bit indices from MSB to LSB, or None where there is no range.
    fn range(&mut self) -> Result<Option<Vec<i64>>> {
        if self.peek() != Some(&Token::Symbol('[')) {
            return Ok(None);
        }
        self.symbol('[')?;
        let msb = self.integer()?;
        self.symbol(':')?;
        let lsb = self.integer()?;
        self.symbol(']')?;
        let bits = if msb >= lsb { (lsb..=msb).rev().collect() } else { (msb..=lsb).collect() };
        Ok(Some(bits))
    }

    /// A one-bit net: a name, a name with a bit index, or a one-bit constant.
    fn net(&mut self) -> Result<String> {
        match self.next()? {
            Token::Name(name) => {
                if self.peek() == Some(&Token::Symbol('[')) {
                    self.symbol('[')?;
                    let bit = self.integer()?;
                    self.symbol(']')?;
                    Ok(format!("{name}[{bit}]"))
                } else {
                    Ok(name)
                }
            }
            Token::Number(text) => match text.as_str() {
                "1'h0" | "1'b0" => Ok(LOW.to_string()),
                "1'h1" | "1'b1" => Ok(HIGH.to_string()),
                _ => self.fail(&format!("constant {text} is not one bit of 0 or 1")),
            },
            other => self.fail(&format!("expected a net, found {other:?}")),
        }
    }

    /// Names of a declaration up to its semicolon, each bit of a range on its own.
    fn declared(&mut self) -> Result<Vec<String>> {
        let bits = self.range()?;
        let mut names = Vec::new();
        loop {
            let name = self.name()?;
            match &bits {
                None => names.push(name),
                Some(bits) => names.extend(bits.iter().map(|b| format!("{name}[{b}]"))),
            }
            match self.next()? {
                Token::Symbol(',') => {}
                Token::Symbol(';') => return Ok(names),
                other => return self.fail(&format!("expected ',' or ';', found {other:?}")),
            }
        }
    }
}

/// Nets joined by assigns, each mapped to the name that stands for the whole net.
fn join(aliases: &[(String, String)], ports: &[String]) -> BTreeMap<String, String> {
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn root(parent: &BTreeMap<String, String>, net: &str) -> String {
        let mut at = net.to_string();
        while let Some(up) = parent.get(&at) {
            at = up.clone();
        }
        at
    }
    for (left, right) in aliases {
        let (a, b) = (root(&parent, left), root(&parent, right));
        if a == b {
            continue;
        }
        // a constant, then a port, names the net
        let rank = |n: &str| if n == LOW || n == HIGH { 0 } else if ports.iter().any(|p| p == n) { 1 } else { 2 };
        let (keep, drop) = if (rank(&b), b.as_str()) < (rank(&a), a.as_str()) { (b, a) } else { (a, b) };
        parent.insert(drop, keep);
    }
    parent.keys().map(|net| (net.clone(), root(&parent, net))).collect()
}

/// Reads one module of a gate-level netlist: ports, wires, assigns of one net to another and
/// cell instances with named connections.
pub fn read(text: &str) -> Result<Design> {
    let mut reader = Reader { tokens: tokens(text)?, at: 0 };
    if reader.name()? != "module" {
        return reader.fail("the netlist does not begin with a module");
    }
    let mut design = Design { module: reader.name()?, ..Design::default() };
    if reader.peek() == Some(&Token::Symbol('(')) {
        reader.symbol('(')?;
        while reader.next()? != Token::Symbol(')') {}
    }
    reader.symbol(';')?;

    let mut aliases = Vec::new();
    loop {
        let line = reader.line();
        let keyword = reader.name().context(format!("module {}", design.module))?;
        match keyword.as_str() {
            "endmodule" => break,
            "input" => design.inputs.extend(reader.declared()?),
            "output" => design.outputs.extend(reader.declared()?),
            "wire" => {
                reader.declared()?;
            }
            "assign" => {
                let left = reader.net()?;
                reader.symbol('=')?;
                let right = reader.net()?;
                reader.symbol(';')?;
                aliases.push((left, right));
            }
            "inout" | "reg" | "always" | "initial" | "module" | "function" | "generate" => {
                bail!("line {line}: '{keyword}' is not gate level")
            }
            cell => {
                let name = reader.name()?;
                reader.symbol('(')?;
                let mut pins = BTreeMap::new();
                if reader.peek() == Some(&Token::Symbol(')')) {
                    reader.symbol(')')?;
                } else {
                    loop {
                        reader.symbol('.').context(format!("instance {name}"))?;
                        let pin = reader.name()?;
                        reader.symbol('(')?;
                        if reader.peek() == Some(&Token::Symbol(')')) {
                            reader.symbol(')')?;
                        } else {
                            let net = reader.net()?;
                            reader.symbol(')')?;
                            if pins.insert(pin.clone(), net).is_some() {
                                bail!("line {line}: instance {name} connects {pin} twice");
                            }
                        }
                        match reader.next()? {
                            Token::Symbol(',') => {}
                            Token::Symbol(')') => break,
                            other => return reader.fail(&format!("instance {name}: expected ',' or ')', found {other:?}")),
                        }
                    }
                }
                reader.symbol(';')?;
                if design.instances.iter().any(|i| i.name == name) {
                    bail!("line {line}: instance {name} is declared twice");
                }
                design.instances.push(Instance { name, cell: cell.to_string(), pins });
            }
        }
    }
    if reader.peek().is_some() {
        return reader.fail("the netlist holds more than one module");
    }

    let ports: Vec<String> = design.inputs.iter().chain(&design.outputs).cloned().collect();
    let joined = join(&aliases, &ports);
    for instance in &mut design.instances {
        for net in instance.pins.values_mut() {
            if let Some(root) = joined.get(net) {
                *net = root.clone();
            }
        }
    }
    for (left, right) in &aliases {
        if ports.contains(left) && ports.contains(right) && joined.get(left) == joined.get(right) && left != right {
            bail!("ports {left} and {right} are one net, which the path deck cannot drive apart");
        }
    }
    Ok(design)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "/* Generated by Yosys */\n\
        module counter(clk, count, tc);\n  input clk;\n  wire clk;\n  output [1:0] count;\n  wire [1:0] count;\n  output tc;\n\
        wire _0_;\n  wire \\n$9 ;\n\
        sky130_fd_sc_hd__nand2_1 _1_ (\n    .A(count[0]),\n    .B(1'h1),\n    .Y(_0_)\n  );\n\
        sky130_fd_sc_hd__dfxtp_1 \\q$reg[0]  (.CLK(clk), .D(\\n$9 ), .Q(count[0]));\n\
        sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _2_ (.A(_0_), .Y(\\n$9 ));\n\
        assign tc = _0_;\n  assign count[1] = 1'h0;\nendmodule\n";

    #[test]
    fn reads_ports_instances_and_assigns() {
        let design = read(NETLIST).unwrap();
        assert_eq!(design.module, "counter");
        assert_eq!(design.inputs, vec!["clk"]);
        assert_eq!(design.outputs, vec!["count[1]", "count[0]", "tc"]);
        assert_eq!(design.instances.len(), 3);
        let nand = design.instance("_1_").unwrap();
        assert_eq!(nand.pins["B"], HIGH);
        // the assigned wire goes by the port's name
        assert_eq!(nand.pins["Y"], "tc");
        assert_eq!(design.instance("_2_").unwrap().pins["A"], "tc");
        let register = design.instance("q$reg[0]").unwrap();
        assert_eq!(register.pins["D"], "n$9");
        let on: Vec<(&str, &str)> = design.pins_on("tc").iter().map(|(i, p)| (i.name.as_str(), *p)).collect();
        assert_eq!(on, vec![("_1_", "Y"), ("_2_", "A")]);
        assert_eq!(design.cell_counts()["sky130_fd_sc_hd__nand2_1"], 1);
    }

    #[test]
    fn reads_the_kept_counter() {
        let design = read(include_str!("../../tests/cases/counter/mapped_tt.v")).unwrap();
        let counts = design.cell_counts();
        assert_eq!(design.instances.len(), 41);
        assert_eq!(counts["sky130_fd_sc_hd__dfxtp_1"], 4);
        assert_eq!(design.instance("iso_tc").unwrap().pins["X"], "tc");
        assert_eq!(design.outputs, vec!["count[3]", "count[2]", "count[1]", "count[0]", "tc"]);
    }

    #[test]
    fn garbled_netlists_fail_naming_the_line() {
        let garbled = NETLIST.replace(".B(1'h1),", ".B(1'h1) .C(x),");
        assert!(read(&garbled).unwrap_err().to_string().contains("line"), "a missing comma");
        assert!(read(&NETLIST.replace("endmodule\n", "")).is_err(), "no endmodule");
        assert!(read(&NETLIST.replace(".B(1'h1)", ".B(2'h3)")).unwrap_err().to_string().contains("one bit"));
        assert!(read(&NETLIST.replace("wire _0_;", "reg _0_;")).unwrap_err().to_string().contains("not gate level"));
        assert!(read(&NETLIST.replace(".Y(_0_)", ".Y(_0_), .A(x)")).unwrap_err().to_string().contains("twice"));
        assert!(read(&NETLIST.replace("/* Generated by Yosys */", "/* open")).is_err());
        assert!(read("").is_err());
    }
}
