// SPICE subcircuit reader

use anyhow::{anyhow, bail, Context, Result};
use nom::branch::alt;
use nom::bytes::complete::{take_while, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{cut, recognize};
use nom::multi::separated_list0;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};
use crate::kit;
use std::collections::HashSet;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// parameters with their defaults, in the order written
    pub params: Vec<(String, String)>,
    pub devices: Vec<Device>,
}

/// One element line. For an X instance the nodes are its connections and
/// the model is the subcircuit it instantiates, so a kit transistor has
/// nodes [d, g, s, b]. For R, C and L the model holds the value (and model
/// name, if any), for V and I the whole source specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
    /// line of the file where the element starts
    pub line: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

/// Channel of a kit transistor (sky130_fd_pr__pfet_01v8_hvt,
/// sky130_fd_pr__special_nfet_01v8, ...); None for any other model, and for a
/// name that looks like a transistor but that the kit does not define.
pub fn channel(model: &str) -> Option<Channel> {
    let name = kit::device(model)?;
    let rest = name.strip_prefix("sky130_fd_pr__")?;
    let kind = rest.strip_prefix("special_").or_else(|| rest.strip_prefix("esd_")).unwrap_or(rest);
    if kind.starts_with("pfet_") {
        Some(Channel::P)
    } else if kind.starts_with("nfet_") {
        Some(Channel::N)
    } else {
        None
    }
}

/// Read every subcircuit of a SPICE library file. Lines outside subcircuits
/// are checked for syntax and otherwise ignored. The first line is not taken
/// as a title, so the text must be an included file, not a whole deck.
pub fn parse(text: &str, file: &str) -> Result<Vec<Subckt>> {
    let lines = logical_lines(text).map_err(|(line, message)| anyhow!("{file}:{line}: {message}"))?;
    let mut found = Vec::new();
    let mut open: Option<(Subckt, usize)> = None;
    for statement in lines {
        let at = |message: String| anyhow!("{file}:{}: {message}", statement.line);
        let head = match statement.items.first() {
            Some(Item::Word(word)) => word.to_ascii_lowercase(),
            Some(Item::Param(name, _)) => return Err(at(format!("line starts with parameter {name:?}"))),
            None => continue,
        };

        // open and close subcircuits
        if head == ".subckt" {
            if let Some((inner, start)) = &open {
                return Err(at(format!("subcircuit inside subcircuit {} (line {start})", inner.name)));
            }
            open = Some((subckt_header(&statement.items[1..]).map_err(at)?, statement.line));
            continue;
        }
        if head == ".ends" {
            let Some((subckt, _)) = open.take() else {
                return Err(at(".ends without .subckt".into()));
            };
            match &statement.items[1..] {
                [] => {}
                [Item::Word(name)] if name.eq_ignore_ascii_case(&subckt.name) => {}
                rest => return Err(at(format!(".ends {} does not close subcircuit {}", render(rest), subckt.name))),
            }
            found.push(subckt);
            continue;
        }

        // refuse other statements inside subcircuits
        if head.starts_with('.') {
            if let Some((subckt, _)) = &open {
                return Err(at(format!("statement {head} inside subcircuit {} is not supported", subckt.name)));
            }
            continue;
        }

        // add elements, checking those outside too
        let device = device(&statement.items, statement.line).map_err(at)?;
        if let Some((subckt, _)) = &mut open {
            kit_device(&device).map_err(at)?;
            if subckt.devices.iter().any(|other| other.name.eq_ignore_ascii_case(&device.name)) {
                return Err(at(format!("element {} appears twice in subcircuit {}", device.name, subckt.name)));
            }
            subckt.devices.push(device);
        }
    }
    if let Some((subckt, start)) = open {
        bail!("{file}:{start}: subcircuit {} has no .ends", subckt.name);
    }
    Ok(found)
}

pub fn read(path: &Path) -> Result<Vec<Subckt>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// The subcircuit of that name (case-insensitive, as in SPICE).
pub fn find(path: &Path, name: &str) -> Result<Subckt> {
    let mut matches = read(path)?.into_iter().filter(|subckt| subckt.name.eq_ignore_ascii_case(name));
    let Some(subckt) = matches.next() else {
        bail!("cell {name} is not in {}", path.display());
    };
    if matches.next().is_some() {
        bail!("cell {name} is defined twice in {}", path.display());
    }
    Ok(subckt)
}

/// The one subcircuit of a file, or the one named like the file.
pub fn pick(mut subckts: Vec<Subckt>, path: &Path) -> Result<Subckt> {
    let file = path.display();
    match subckts.len() {
        0 => bail!("{file}: the file holds no .subckt"),
        1 => return Ok(subckts.remove(0)),
        _ => {}
    }
    let stem = path.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let named: Vec<usize> = (0..subckts.len()).filter(|&k| subckts[k].name.eq_ignore_ascii_case(&stem)).collect();
    match named.as_slice() {
        [k] => Ok(subckts.swap_remove(*k)),
        [] => {
            let names: Vec<&str> = subckts.iter().map(|s| s.name.as_str()).collect();
            bail!("{file}: the file holds {} subcircuits ({}) and none is named {stem}", names.len(), names.join(", "))
        }
        _ => bail!("{file}: subcircuit {stem} is defined {} times", named.len()),
    }
}

impl Subckt {
    /// The subcircuit as SPICE text, with long lines continued by `+`.
    pub fn text(&self) -> String {
        let mut header = vec![".subckt".to_string(), self.name.clone()];
        header.extend(self.ports.iter().cloned());
        header.extend(self.params.iter().map(|(name, value)| format!("{name}={value}")));
        let mut out = wrap(&header);
        for device in &self.devices {
            out.push_str(&wrap(&device.words()));
        }
        out.push_str(".ends\n");
        out
    }
}

impl Device {
    fn words(&self) -> Vec<String> {
        let mut words = vec![self.name.clone()];
        words.extend(self.nodes.iter().cloned());
        if !self.model.is_empty() {
            words.push(self.model.clone());
        }
        words.extend(self.params.iter().map(|(name, value)| format!("{name}={value}")));
        words
    }
}

const WIDTH: usize = 80;

fn wrap(words: &[String]) -> String {
    let mut out = String::new();
    let mut column = 0;
    for word in words {
        if column > 0 && column + 1 + word.len() > WIDTH {
            out.push_str("\n+");
            column = 1;
        }
        if column > 0 {
            out.push(' ');
            column += 1;
        }
        out.push_str(word);
        column += word.len();
    }
    out.push('\n');
    out
}

#[derive(Clone, Debug, PartialEq)]
enum Item {
    Word(String),
    Param(String, String),
}

struct Statement {
    line: usize,
    items: Vec<Item>,
}

// Split lines and join continuations

fn logical_lines(text: &str) -> std::result::Result<Vec<Statement>, (usize, String)> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let (continued, body) = match trimmed.strip_prefix('+') {
            Some(rest) => (true, rest),
            None => (false, trimmed),
        };
        let items = items(strip_comment(body)).map_err(|message| (line, message))?;
        if continued {
            let Some(last) = statements.last_mut() else {
                return Err((line, "continuation line with nothing to continue".into()));
            };
            last.items.extend(items);
        } else if !items.is_empty() {
            statements.push(Statement { line, items });
        }
    }
    Ok(statements)
}

/// Cut a trailing comment: `;` anywhere, `$` at the start of a word.
fn strip_comment(line: &str) -> &str {
    let mut after_blank = true;
    for (index, c) in line.char_indices() {
        if c == ';' || (c == '$' && after_blank) {
            return &line[..index];
        }
        after_blank = c.is_whitespace();
    }
    line
}

// Read words and parameters

fn bare(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, '=' | '{' | '}' | '\'')).parse(input)
}

fn braced(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('{'), take_while(|c: char| c != '}'), char('}'))).parse(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    recognize(delimited(char('\''), take_while(|c: char| c != '\''), char('\''))).parse(input)
}

fn item(input: &str) -> IResult<&str, Item> {
    let (rest, name) = alt((braced, quoted, bare)).parse(input)?;
    match preceded(space0::<&str, nom::error::Error<&str>>, char('=')).parse(rest) {
        Ok((rest, _)) => {
            let (rest, value) = cut(preceded(space0, alt((braced, quoted, bare)))).parse(rest)?;

            // reject `w= l=1`, which would otherwise read as w=l
            if rest.trim_start().starts_with('=') {
                return Err(nom::Err::Failure(nom::error::Error::new(input, nom::error::ErrorKind::Verify)));
            }
            Ok((rest, Item::Param(name.to_string(), value.to_string())))
        }
        Err(_) => Ok((rest, Item::Word(name.to_string()))),
    }
}

fn items(body: &str) -> std::result::Result<Vec<Item>, String> {
    let parsed = delimited(space0, separated_list0(space1, item), space0).parse(body);
    match parsed {
        Ok(("", items)) => Ok(items),
        Ok((rest, _)) => Err(format!("cannot read {:?}", rest.trim_end())),
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => {
            Err(format!("cannot read {:?} (a parameter needs a value)", error.input.trim_end()))
        }
        Err(nom::Err::Incomplete(_)) => Err("line ends too early".into()),
    }
}

fn render(items: &[Item]) -> String {
    let words: Vec<String> = items
        .iter()
        .map(|item| match item {
            Item::Word(word) => word.clone(),
            Item::Param(name, value) => format!("{name}={value}"),
        })
        .collect();
    words.join(" ")
}

// Build statements

fn subckt_header(items: &[Item]) -> std::result::Result<Subckt, String> {
    let name = match items.first() {
        Some(Item::Word(name)) if !name.eq_ignore_ascii_case("params:") => name.clone(),
        _ => return Err(".subckt has no name".into()),
    };
    let mut subckt = Subckt { name, ports: Vec::new(), params: Vec::new(), devices: Vec::new() };
    let mut in_params = false;
    for item in &items[1..] {
        match item {
            Item::Word(word) if word.eq_ignore_ascii_case("params:") => in_params = true,
            Item::Word(word) if !in_params => subckt.ports.push(word.clone()),
            Item::Word(word) => return Err(format!("port {word:?} after the parameters of {}", subckt.name)),
            Item::Param(name, value) => {
                in_params = true;
                subckt.params.push((name.clone(), value.clone()));
            }
        }
    }
    let mut seen = HashSet::new();
    for port in &subckt.ports {
        if !seen.insert(port.to_ascii_lowercase()) {
            return Err(format!("port {port} appears twice in {}", subckt.name));
        }
    }
    Ok(subckt)
}

fn device(items: &[Item], line: usize) -> std::result::Result<Device, String> {
    let Some(Item::Word(name)) = items.first() else {
        return Err("element has no name".into());
    };
    let kind = name.chars().next().map(|c| c.to_ascii_lowercase()).unwrap_or(' ');
    if !kind.is_ascii_alphabetic() {
        return Err(format!("cannot read element {name:?}"));
    }
    let rest = &items[1..];
    let mut device = Device { name: name.clone(), nodes: Vec::new(), model: String::new(), params: Vec::new(), line };

    // keep a source's whole specification
    if matches!(kind, 'v' | 'i') {
        let nodes = node_words(rest, 2).ok_or_else(|| format!("source {name} needs two nodes"))?;
        device.nodes = nodes;
        device.model = render(&rest[2..]);
        return Ok(device);
    }

    // take words, then parameters
    let mut words = Vec::new();
    for item in rest {
        match item {
            Item::Word(word) if device.params.is_empty() => words.push(word.clone()),
            Item::Word(word) => return Err(format!("{word:?} after the parameters of {name}")),
            Item::Param(key, value) => device.params.push((key.clone(), value.clone())),
        }
    }
    if matches!(kind, 'r' | 'c' | 'l') {
        if words.len() < 3 {
            return Err(format!("element {name} needs two nodes and a value"));
        }
        device.model = words.split_off(2).join(" ");
        device.nodes = words;
        return Ok(device);
    }
    if words.len() < 2 {
        return Err(format!("element {name} needs nodes and a model"));
    }
    device.model = words.pop().unwrap_or_default();
    device.nodes = words;
    if kind == 'x' && channel(&device.model).is_some() {
        let expected = if device.model.to_ascii_lowercase().ends_with("_iso") { 5 } else { 4 };
        if device.nodes.len() != expected {
            return Err(format!("transistor {name} has {} nodes, {} needs {expected}", device.nodes.len(), device.model));
        }
    }
    Ok(device)
}

/// Refuse, inside a subcircuit, a MOSFET element, an instance whose model is
/// no name, or looks like a kit device but is none, a kit device parameter
/// that is not a number or an expression, and a width or length written as a
/// number that is not above zero.
fn kit_device(device: &Device) -> std::result::Result<(), String> {
    let name = &device.name;
    let model = &device.model;
    let is_name = model.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') && model.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '-'));
    match name.chars().next().map(|c| c.to_ascii_lowercase()) {
        Some('m') => Err(format!("{name} is a MOSFET element, but kit transistors are subcircuits, so write it as an X line")),
        Some('x') if kit::device(model).is_some() => {
            if let Some((key, value)) = device.params.iter().find(|(_, value)| !number_or_expression(value)) {
                return Err(format!("{name}: parameter {key}={value} is not a number"));
            }
            let size = |(key, _): &&(String, String)| key.eq_ignore_ascii_case("w") || key.eq_ignore_ascii_case("l");
            match device.params.iter().filter(size).find(|(_, value)| mantissa(value).is_some_and(|number| number <= 0.0)) {
                Some((key, value)) => Err(format!("{name}: {key}={value} is not above zero, so {model} has no channel to simulate")),
                None => Ok(()),
            }
        }
        Some('x') if !is_name => Err(format!("cannot read the model {model:?} of {name}")),
        Some('x') if model.to_ascii_lowercase().starts_with("sky130_fd_pr__") => Err(format!("{name} instantiates {model}, which is not a device of {}", kit::KIT)),
        _ => Ok(()),
    }
}

/// Refuse instances of other subcircuits, which the deck would not hold and
/// the ageing would not reach.
pub fn check_flat(subckt: &Subckt, file: &str) -> Result<()> {
    for device in &subckt.devices {
        let instance = device.name.starts_with(['x', 'X']);
        if instance && kit::device(&device.model).is_none() {
            bail!("{file}:{}: {} instantiates {}, but only kit devices can be characterised or aged, so flatten the netlist", device.line, device.name, device.model);
        }
    }
    Ok(())
}

/// A SPICE number with an optional exponent and scale (650000u, 1e+06u, 0.15),
/// or a braced or quoted expression.
fn number_or_expression(text: &str) -> bool {
    if text.starts_with('{') || text.starts_with('\'') {
        return true;
    }
    let body = text.strip_prefix(['+', '-']).unwrap_or(text);
    let mantissa_end = body.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(body.len());
    let mantissa = &body[..mantissa_end];
    if mantissa.is_empty() || mantissa == "." || mantissa.matches('.').count() > 1 {
        return false;
    }
    let mut rest = &body[mantissa_end..];
    if let Some(exponent) = rest.strip_prefix(['e', 'E']) {
        let digits = exponent.strip_prefix(['+', '-']).unwrap_or(exponent);
        let end = digits.find(|c: char| !c.is_ascii_digit()).unwrap_or(digits.len());
        if end > 0 {
            rest = &digits[end..];
        }
    }
    rest.chars().all(|c| c.is_ascii_alphabetic())
}

/// Value of a plain SPICE number without its scale, which keeps its sign;
/// None for an expression.
fn mantissa(text: &str) -> Option<f64> {
    if text.starts_with(['{', '\'']) || !number_or_expression(text) {
        return None;
    }
    text.trim_end_matches(|c: char| c.is_ascii_alphabetic()).parse().ok()
}

fn node_words(items: &[Item], count: usize) -> Option<Vec<String>> {
    let nodes: Vec<String> = items
        .iter()
        .take(count)
        .filter_map(|item| match item {
            Item::Word(word) => Some(word.clone()),
            Item::Param(..) => None,
        })
        .collect();
    (nodes.len() == count).then_some(nodes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;
    use std::time::Instant;

    fn error(text: &str) -> String {
        format!("{:#}", parse(text, "case.spice").unwrap_err())
    }

    #[test]
    fn reads_devices_ports_and_parameters() {
        let text = "* two cells\n\
            .subckt inv A Y VGND VNB VPB VPWR\n\
            X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
            X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u $ pull-up\n\
            .ends\n\
            \n\
            .SUBCKT load IN params: c=2f r = {2*1k}\n\
            C0 IN 0 {c} ; load\n\
            R0 IN mid {r}\n\
            V0 mid 0 pulse(0 1.8 0 10p 10p 1n 2n)\n\
            .ENDS load\n";
        let cells = parse(text, "case.spice").unwrap();
        assert_eq!(cells.len(), 2);

        let inv = &cells[0];
        assert_eq!(inv.ports, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(inv.devices[1].nodes, ["Y", "A", "VPWR", "VPB"]);
        assert_eq!(inv.devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(inv.devices[1].params, [("w".into(), "1e+06u".into()), ("l".into(), "150000u".into())]);
        assert_eq!(inv.devices[1].line, 4);

        let load = &cells[1];
        assert_eq!(load.name, "load");
        assert_eq!(load.params, [("c".into(), "2f".into()), ("r".into(), "{2*1k}".into())]);
        assert_eq!(load.devices[0].model, "{c}");
        assert_eq!(load.devices[2].nodes, ["mid", "0"]);
        assert_eq!(load.devices[2].model, "pulse(0 1.8 0 10p 10p 1n 2n)");
    }

    #[test]
    fn joins_continuation_lines() {
        let text = ".subckt buf A VGND VNB VPB VPWR\n\
            + X\n\
            * comment between\n\
            X0 X A VGND\n\
            + VNB sky130_fd_pr__nfet_01v8\n\
            + w=420000u\n\
            + l=150000u\n\
            .ends\n";
        let cells = parse(text, "case.spice").unwrap();
        assert_eq!(cells[0].ports.last().unwrap(), "X");
        let device = &cells[0].devices[0];
        assert_eq!(device.nodes, ["X", "A", "VGND", "VNB"]);
        assert_eq!(device.params.len(), 2);
        assert_eq!(device.line, 4);
    }

    #[test]
    fn ignores_statements_outside_subcircuits() {
        let text = ".include models.spice\n.param vdd=1.8\nV1 vdd 0 {vdd}\nX9 a b top\n.subckt one A\nR1 A 0 1k\n.ends\n.end\n";
        let cells = parse(text, "case.spice").unwrap();
        assert_eq!(cells.len(), 1);
        assert_eq!(cells[0].devices.len(), 1);
    }

    #[test]
    fn garbled_lines_fail_naming_the_line() {
        let cases = [
            (".subckt c A\nX0 w=1 l=2\n.ends\n", 2, "needs nodes and a model"),
            (".subckt c A\nX0\n.ends\n", 2, "needs nodes and a model"),
            (".subckt\n.ends\n", 1, "no name"),
            (".subckt params: a=1\n.ends\n", 1, "no name"),
            ("* cell\n.ends\n", 2, "without .subckt"),
            (".subckt c A\nR0 A 0 1k\n", 1, "has no .ends"),
            (".subckt c A\nX0 A B C D sky130_fd_pr__nfet_01v8 w= l=1\n.ends\n", 2, "needs a value"),
            (".subckt c A\nX0 A B C D sky130_fd_pr__nfet_01v8 l=1 w=\n.ends\n", 2, "needs a value"),
            (".subckt c A\nX0 A B C sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", 2, "has 3 nodes"),
            (".subckt c A\nX0 A B C D E sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n", 2, "has 5 nodes"),
            (".subckt c A\nX0 A B model w=1 C\n.ends\n", 2, "after the parameters"),
            (".subckt c A\n.subckt d B\n.ends\n.ends\n", 2, "inside subcircuit"),
            (".subckt c A\n.ends d\n", 2, "does not close"),
            (".subckt c A\n.param x=1\n.ends\n", 2, "not supported"),
            (".subckt c A\nR0 A 0\n.ends\n", 2, "two nodes and a value"),
            (".subckt c A\nV0 A\n.ends\n", 2, "two nodes"),
            (".subckt c A\nR0 A 0 1k\nr0 A 0 2k\n.ends\n", 3, "appears twice"),
            (".subckt c A A\n.ends\n", 1, "port A appears twice"),
            (".subckt c A\nX0 A B {unclosed model\n.ends\n", 2, "cannot read"),
            (".subckt c A\nX0 A B model w=1=2\n.ends\n", 2, "cannot read"),
            ("+ A B\n", 1, "nothing to continue"),
            ("w=1 l=2\n", 1, "starts with parameter"),
            ("X9 a b top\n.subckt c A\nX0 a=1\n", 3, "needs nodes and a model"),
        ];
        for (text, line, words) in cases {
            let message = error(text);
            assert!(message.starts_with(&format!("case.spice:{line}: ")), "{text:?} gave {message:?}");
            assert!(message.contains(words), "{text:?} gave {message:?}");
        }
    }

    #[test]
    fn device_lines_must_name_kit_devices() {
        let cases = [
            (".subckt c A Y\nX0 Y A VGND VNB (((\n.ends\n", 2, "cannot read the model \"(((\" of X0"),
            (".subckt c A Y\nX0 Y A VGND VNB ((( w=1 l=0.15\n.ends\n", 2, "cannot read the model"),
            (".subckt c A Y\n\nX1 Y A VPWR VPB sky130_fd_pr__pfet_nokit w=1 l=0.15\n.ends\n", 3, "X1 instantiates sky130_fd_pr__pfet_nokit, which is not a device of sky130A"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ends\n", 2, "parameter w=abc is not a number"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1,5 l=0.15\n.ends\n", 2, "parameter w=1,5 is not a number"),
            (".subckt c A Y\nM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", 2, "M0 is a MOSFET element"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=0.15\n.ends\n", 2, "X0: w=0 is not above zero"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.0e+00u l=0.15\n.ends\n", 2, "X0: w=0.0e+00u is not above zero"),
            (".subckt c A Y\n\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=-1e+06u l=150000u\n.ends\n", 3, "X1: W=-1e+06u is not above zero"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=-150000u\n.ends\n", 2, "X0: l=-150000u is not above zero"),
            (".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u L=0u\n.ends\n", 2, "X0: L=0u is not above zero"),
        ];
        for (text, line, words) in cases {
            let message = error(text);
            println!("{message}");
            assert!(message.starts_with(&format!("case.spice:{line}: ")), "{text:?} gave {message:?}");
            assert!(message.contains(words), "{text:?} gave {message:?}");
        }

        // numbers with exponents and scales, and expressions, read
        let good = ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=0.15 mult={m} nf='2'\n.ends\n";
        assert_eq!(parse(good, "case.spice").unwrap()[0].devices[0].params.len(), 4);
        for (value, number) in [("650000u", true), ("-1.5e-3", true), ("0.15", true), (".5", true), ("1.2.3", false), ("u", false), ("", false), ("1e+", false)] {
            assert_eq!(number_or_expression(value), number, "{value:?}");
        }

        // the least width above zero reads, and an expression is left to ngspice
        let least = ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e-300u l={-1}\n.ends\n";
        assert_eq!(parse(least, "case.spice").unwrap()[0].devices.len(), 1);
        for (value, number) in [("650000u", Some(650000.0)), ("1e+06u", Some(1e6)), ("-0.15", Some(-0.15)), ("2meg", Some(2.0)), ("{w}", None), ("'-1'", None), ("wide", None)] {
            assert_eq!(mantissa(value), number, "{value:?}");
        }

        // an instance of another subcircuit reads, but is not flat
        let nested = parse(".subckt inner A\nR0 A 0 1k\n.ends\n.subckt outer A\nX9 A inner\n.ends\n", "case.spice").unwrap();
        let message = format!("{:#}", check_flat(&nested[1], "case.spice").unwrap_err());
        assert!(message.starts_with("case.spice:5: X9 instantiates inner"), "{message}");
        check_flat(&nested[0], "case.spice").unwrap();
    }

    #[test]
    fn missing_file_fails() {
        let path = Path::new("tests/cases/no_such_netlist.spice");
        let message = format!("{:#}", read(path).unwrap_err());
        assert!(message.contains("no_such_netlist.spice"), "{message}");
        assert!(find(path, "c").is_err());
    }

    #[test]
    fn channel_of_kit_transistors() {
        assert_eq!(channel("sky130_fd_pr__pfet_01v8_hvt"), Some(Channel::P));
        assert_eq!(channel("SKY130_FD_PR__PFET_01V8"), Some(Channel::P));
        assert_eq!(channel("sky130_fd_pr__special_pfet_01v8_hvt"), Some(Channel::P));
        assert_eq!(channel("sky130_fd_pr__nfet_01v8"), Some(Channel::N));
        assert_eq!(channel("sky130_fd_pr__special_nfet_01v8"), Some(Channel::N));
        assert_eq!(channel("sky130_fd_pr__res_generic_po"), None);
        assert_eq!(channel("sky130_fd_sc_hd__inv_2"), None);
        assert_eq!(channel("pfet_01v8"), None);
    }

    #[test]
    fn kit_library_parses_and_writes_back() {
        let path = kit::cell_netlists().unwrap();
        let start = Instant::now();
        let cells = read(&path).unwrap();
        let elapsed = start.elapsed();
        println!("read {} subcircuits of {} in {:?}", cells.len(), path.display(), elapsed);
        assert!(cells.len() > 400, "only {} subcircuits", cells.len());

        let nand3 = cells.iter().find(|cell| cell.name == "sky130_fd_sc_hd__nand3_1").unwrap();
        assert_eq!(nand3.ports, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(nand3.devices.len(), 6);
        assert_eq!(nand3.devices[0].nodes, ["VPWR", "A", "Y", "VPB"]);
        assert_eq!(nand3.devices[0].params[0], ("w".into(), "1e+06u".into()));

        // read every subcircuit back from its text
        for cell in &cells {
            let again = parse(&cell.text(), "again").unwrap();
            assert_eq!(again.len(), 1);
            assert_eq!(again[0].name, cell.name);
            assert_eq!(again[0].ports, cell.ports);
            assert_eq!(again[0].params, cell.params);
            let strip = |devices: &[Device]| -> Vec<Device> {
                devices.iter().map(|device| Device { line: 0, ..device.clone() }).collect()
            };
            assert_eq!(strip(&again[0].devices), strip(&cell.devices), "{}", cell.name);
        }
    }

    #[test]
    fn find_names_an_absent_cell_and_file() {
        let path = kit::cell_netlists().unwrap();
        let nand3 = find(&path, "sky130_fd_sc_hd__nand3_1").unwrap();
        assert_eq!(nand3.devices.len(), 6);
        let message = format!("{:#}", find(&path, "sky130_fd_sc_hd__nokit_1").unwrap_err());
        assert!(message.contains("sky130_fd_sc_hd__nokit_1"), "{message}");
        assert!(message.contains("sky130_fd_sc_hd.spice"), "{message}");
    }

    #[test]
    fn long_lines_wrap_with_continuations() {
        let ports: Vec<String> = (0..40).map(|index| format!("IN{index}")).collect();
        let subckt = Subckt { name: "wide".into(), ports: ports.clone(), params: vec![("p".into(), "1".into())], devices: Vec::new() };
        let text = subckt.text();
        assert!(text.lines().all(|line| line.len() <= WIDTH), "{text}");
        assert!(text.lines().nth(1).unwrap().starts_with("+ "));
        let again = parse(&text, "again").unwrap();
        assert_eq!(again[0].ports, ports);
        assert_eq!(again[0].params, subckt.params);
    }
}
