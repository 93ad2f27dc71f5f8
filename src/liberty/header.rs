// Liberty reader and library header

use anyhow::{anyhow, bail, Context, Result};
use nom::bytes::complete::take_while1;
use nom::character::complete::char;
use nom::error::{ErrorKind, ParseError};
use nom::multi::separated_list0;
use nom::{IResult, Parser};
use std::collections::BTreeMap;
use std::path::Path;

/// A value as written: the text inside the quotes, or the bare word.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Value<'a> {
    pub text: &'a str,
    pub quoted: bool,
}

impl Value<'_> {
    pub fn number(&self) -> Option<f64> {
        self.text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
    }

    /// Numbers of a comma-separated list such as `index_1("0.01, 0.02")`.
    pub fn numbers(&self) -> Option<Vec<f64>> {
        self.text
            .split(',')
            .map(|word| word.trim_matches(|c: char| c.is_whitespace() || c == '\\'))
            .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect()
    }
}

#[derive(Clone, Debug)]
pub enum Body<'a> {
    /// `name : value ;`
    Simple(Value<'a>),
    /// `name (args) ;`
    Complex(Vec<Value<'a>>),
    /// `name (args) { ... }`
    Group(Group<'a>),
}

#[derive(Clone, Debug)]
pub struct Statement<'a> {
    pub name: &'a str,
    /// the statement's source text, from its name to its `;` or `}`
    pub span: &'a str,
    pub body: Body<'a>,
}

#[derive(Clone, Debug)]
pub struct Group<'a> {
    pub args: Vec<Value<'a>>,
    pub statements: Vec<Statement<'a>>,
}

impl<'a> Statement<'a> {
    pub fn group(&self) -> Option<&Group<'a>> {
        match &self.body {
            Body::Group(group) => Some(group),
            _ => None,
        }
    }

    /// First argument of a group or complex attribute.
    pub fn title(&self) -> Option<&'a str> {
        match &self.body {
            Body::Group(group) => group.args.first().map(|arg| arg.text),
            Body::Complex(args) => args.first().map(|arg| arg.text),
            Body::Simple(_) => None,
        }
    }
}

impl<'a> Group<'a> {
    pub fn simple(&self, name: &str) -> Option<Value<'a>> {
        self.statements.iter().find_map(|statement| match statement.body {
            Body::Simple(value) if statement.name == name => Some(value),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[Value<'a>]> {
        self.statements.iter().find_map(|statement| match &statement.body {
            Body::Complex(args) if statement.name == name => Some(args.as_slice()),
            _ => None,
        })
    }

    /// Subgroups of one kind with their statements, in file order.
    pub fn groups<'s>(&'s self, kind: &'s str) -> impl Iterator<Item = (&'s Statement<'a>, &'s Group<'a>)> + 's {
        self.statements.iter().filter(move |statement| statement.name == kind).filter_map(|statement| Some((statement, statement.group()?)))
    }
}

/// A parsed Liberty file; line numbers are found from statement spans.
pub struct Document<'a> {
    pub file: String,
    pub text: &'a str,
    pub root: Statement<'a>,
}

impl<'a> Document<'a> {
    pub fn line(&self, span: &str) -> usize {
        let offset = (span.as_ptr() as usize).saturating_sub(self.text.as_ptr() as usize).min(self.text.len());
        line_at(self.text, offset)
    }

    pub fn place(&self, statement: &Statement) -> String {
        format!("{}:{}", self.file, self.line(statement.span))
    }

    pub fn library(&self) -> Result<&Group<'a>> {
        match (&self.root.body, self.root.name) {
            (Body::Group(group), "library") => Ok(group),
            _ => bail!("{}: the file holds a {} group, not a library", self.place(&self.root), self.root.name),
        }
    }
}

fn line_at(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset].iter().filter(|&&byte| byte == b'\n').count() + 1
}

#[derive(Debug)]
struct Syntax<'a> {
    at: &'a str,
    expected: &'static str,
}

impl<'a> ParseError<&'a str> for Syntax<'a> {
    fn from_error_kind(input: &'a str, _: ErrorKind) -> Self {
        Syntax { at: input, expected: "valid Liberty syntax" }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Syntax<'a>>;

fn failure<'a, T>(at: &'a str, expected: &'static str) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Syntax { at, expected }))
}

/// Run a parser and turn its plain error into a failure that says what was expected.
fn expect<'a, O>(expected: &'static str, mut parser: impl Parser<&'a str, Output = O, Error = Syntax<'a>>) -> impl FnMut(&'a str) -> Parsed<'a, O> {
    move |input| {
        parser.parse(input).map_err(|error| match error {
            nom::Err::Error(inner) => nom::Err::Failure(Syntax { at: inner.at, expected }),
            other => other,
        })
    }
}

/// Skip blanks, `/* */` comments and backslash line continuations.
fn blank(input: &str) -> Parsed<'_, ()> {
    let mut rest = input;
    loop {
        rest = rest.trim_start_matches([' ', '\t', '\r', '\n']);
        if let Some(after) = rest.strip_prefix("/*") {
            match after.find("*/") {
                Some(end) => rest = &after[end + 2..],
                None => return failure(rest, "the end of this comment"),
            }
        } else if let Some(after) = rest.strip_prefix('\\') {
            let after = after.trim_start_matches([' ', '\t', '\r']);
            match after.strip_prefix('\n') {
                Some(next) => rest = next,
                None => return failure(rest, "a line end after the backslash"),
            }
        } else {
            return Ok((rest, ()));
        }
    }
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.').parse(input)
}

fn quoted(input: &str) -> Parsed<'_, Value<'_>> {
    let (body, _) = char('"').parse(input)?;
    let bytes = body.as_bytes();
    let mut at = 0;
    while at < bytes.len() {
        match bytes[at] {
            b'"' => return Ok((&body[at + 1..], Value { text: &body[..at], quoted: true })),
            b'\\' => at += 2,
            _ => at += 1,
        }
    }
    failure(input, "a closing quote for this string")
}

fn bare_argument(input: &str) -> Parsed<'_, Value<'_>> {
    let (rest, word) = take_while1(|c: char| !matches!(c, ',' | '(' | ')' | '"' | '{' | '}' | ';' | '\n' | '\\')).parse(input)?;
    let text = word.trim_end();
    if text.is_empty() {
        return Err(nom::Err::Error(Syntax { at: input, expected: "a value" }));
    }
    Ok((rest, Value { text, quoted: false }))
}

fn argument(input: &str) -> Parsed<'_, Value<'_>> {
    if input.starts_with('"') { quoted(input) } else { bare_argument(input) }
}

fn arguments(input: &str) -> Parsed<'_, Vec<Value<'_>>> {
    let (input, _) = char('(').parse(input)?;
    let (input, _) = blank(input)?;
    let separator = (blank, char(','), blank);
    let (input, args) = separated_list0(separator, argument).parse(input)?;
    let (input, _) = blank(input)?;
    let (input, _) = expect("',' or ')' in the argument list", char(')'))(input)?;
    Ok((input, args))
}

fn simple_value(input: &str) -> Parsed<'_, Value<'_>> {
    if input.starts_with('"') {
        return quoted(input);
    }
    let (rest, word) = take_while1(|c: char| !matches!(c, ';' | '\n' | '{' | '}' | '"')).parse(input)?;
    let text = word.trim_end();
    if text.is_empty() {
        return failure(input, "a value");
    }
    Ok((rest, Value { text, quoted: false }))
}

fn statement(input: &str) -> Parsed<'_, Statement<'_>> {
    let start = input;
    let (input, name) = expect("an attribute or group name", identifier)(input)?;
    let (input, _) = blank(input)?;
    let (rest, body) = if let Some(after) = input.strip_prefix(':') {
        let (after, _) = blank(after)?;
        let (after, value) = expect("a value", simple_value)(after)?;
        let (after, _) = blank(after)?;
        let (after, _) = expect("';' after the value", char(';'))(after)?;
        (after, Body::Simple(value))
    } else if input.starts_with('(') {
        let (after, args) = expect("'('", arguments)(input)?;
        let (after, _) = blank(after)?;
        if let Some(inside) = after.strip_prefix('{') {
            let (after, statements) = group_body(inside)?;
            (after, Body::Group(Group { args, statements }))
        } else {
            let (after, _) = expect("';' or '{' after the arguments", char(';'))(after)?;
            (after, Body::Complex(args))
        }
    } else {
        return failure(input, "':' or '(' after the name");
    };
    let span = &start[..start.len() - rest.len()];
    Ok((rest, Statement { name, span, body }))
}

fn group_body(input: &str) -> Parsed<'_, Vec<Statement<'_>>> {
    let mut statements = Vec::new();
    let mut rest = input;
    loop {
        let (after, _) = blank(rest)?;
        if let Some(after) = after.strip_prefix('}') {
            return Ok((after, statements));
        }
        if after.is_empty() {
            return failure(input, "a closing '}' for this group");
        }
        let (after, statement) = statement(after)?;
        statements.push(statement);
        rest = after;
    }
}

/// Parse the text of a Liberty file into its top-level group.
pub fn parse_liberty<'a>(text: &'a str, file: &str) -> Result<Document<'a>> {
    let located = |at: &str, expected: &str| {
        let offset = text.len() - at.len();
        let line = line_at(text, offset);
        let shown: String = at.chars().take_while(|&c| c != '\n').take(40).collect();
        anyhow!("{file}:{line}: Liberty syntax error: expected {expected}, found {shown:?}")
    };
    let parsed = (|| {
        let (rest, _) = blank(text)?;
        let (rest, root) = statement(rest)?;
        let (rest, _) = blank(rest)?;
        Ok((rest, root))
    })();
    let root = match parsed {
        Ok(("", root)) => root,
        Ok((rest, _)) => return Err(located(rest, "the end of the file after the library group")),
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => return Err(located(error.at, error.expected)),
        Err(nom::Err::Incomplete(_)) => return Err(located("", "more text")),
    };
    if root.group().is_none() {
        bail!("{file}:{}: the file does not start with a group", line_at(text, 0));
    }
    Ok(Document { file: file.to_string(), text, root })
}

/// Library-level statements of the kit headers (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95).
pub const KNOWN: [&str; 50] = [
    "bus_naming_style",
    "capacitive_load_unit",
    "clk_width",
    "current_unit",
    "default_arc_mode",
    "default_cell_leakage_power",
    "default_constraint_arc_mode",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_leakage_power_density",
    "default_max_transition",
    "default_operating_conditions",
    "default_output_pin_cap",
    "default_wire_load",
    "default_wire_load_mode",
    "define",
    "delay_model",
    "driver_model",
    "in_place_swap_mode",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "input_voltage",
    "leakage_power_unit",
    "library_features",
    "lu_table_template",
    "min_pulse_width_mode",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "normalized_driver_waveform",
    "operating_conditions",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_voltage",
    "power_lut_template",
    "pulling_resistance_unit",
    "revision",
    "simulation",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "switching_power_split_model",
    "technology",
    "time_unit",
    "voltage_map",
    "voltage_unit",
    "wire_load",
];

/// Statements that may appear more than once at library level.
const REPEATED: [&str; 10] = [
    "define",
    "input_voltage",
    "output_voltage",
    "library_features",
    "lu_table_template",
    "operating_conditions",
    "power_lut_template",
    "voltage_map",
    "wire_load",
    "normalized_driver_waveform",
];

#[derive(Clone, Debug)]
pub struct Header {
    /// library name in the kit file
    pub kit_name: String,
    /// every library-level statement except cells, as read
    pub text: String,
    /// seconds per Liberty time unit
    pub time_unit: f64,
    /// farads per capacitive load unit
    pub capacitance_unit: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub input_threshold_rise: f64,
    pub input_threshold_fall: f64,
    pub output_threshold_rise: f64,
    pub output_threshold_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    /// default_max_transition in seconds, where the header gives one
    pub default_max_transition: Option<f64>,
    pub voltage_map: Vec<(String, f64)>,
}

pub fn read_header(path: &Path) -> Result<Header> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the Liberty file {}", path.display()))?;
    parse_header(&text, &path.display().to_string())
}

pub fn parse_header(text: &str, file: &str) -> Result<Header> {
    let document = parse_liberty(text, file)?;
    header_of(&document)
}

/// Time unit such as `1ns` or `10ps`, in seconds.
pub fn time_scale(text: &str) -> Option<f64> {
    let text = text.trim();
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let (count, unit) = (text[..split].trim().parse::<f64>().ok()?, &text[split..]);
    let scale = match unit.to_ascii_lowercase().as_str() {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => return None,
    };
    (count > 0.0 && count.is_finite()).then_some(count * scale)
}

/// Voltage unit such as `1V` or `1mV`, in volts.
pub fn voltage_scale(text: &str) -> Option<f64> {
    let text = text.trim();
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let (count, unit) = (text[..split].trim().parse::<f64>().ok()?, &text[split..]);
    let scale = match unit.to_ascii_lowercase().as_str() {
        "v" => 1.0,
        "mv" => 1e-3,
        _ => return None,
    };
    (count > 0.0 && count.is_finite()).then_some(count * scale)
}

/// Capacitive load unit from `capacitive_load_unit(1, "pf")`, in farads.
pub fn capacitance_scale(count: &str, unit: &str) -> Option<f64> {
    let count = count.trim().parse::<f64>().ok()?;
    let scale = match unit.trim().to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        _ => return None,
    };
    (count > 0.0 && count.is_finite()).then_some(count * scale)
}

/// The header of a parsed library, with its units converted.
pub fn header_of(document: &Document) -> Result<Header> {
    let library = document.library()?;
    let kit_name = library.args.first().map(|arg| arg.text.to_string()).ok_or_else(|| anyhow!("{}: the library has no name", document.place(&document.root)))?;

    // Keep every statement but the cells, and refuse names jostle does not know
    let mut text = String::new();
    let mut seen: BTreeMap<&str, &Statement> = BTreeMap::new();
    for statement in &library.statements {
        if statement.name == "cell" {
            continue;
        }
        if !KNOWN.contains(&statement.name) {
            bail!("{}: library-level {} is not one that jostle knows", document.place(statement), statement.name);
        }
        if let Some(first) = seen.insert(statement.name, statement)
            && !REPEATED.contains(&statement.name)
        {
            bail!("{}: {} appears again (first at line {})", document.place(statement), statement.name, document.line(first.span));
        }
        text.push_str("    ");
        text.push_str(statement.span);
        text.push('\n');
    }

    let simple = |name: &str| -> Result<(&Statement, Value)> {
        let statement = seen.get(name).ok_or_else(|| anyhow!("{}: the library header has no {name}", document.file))?;
        match statement.body {
            Body::Simple(value) => Ok((*statement, value)),
            _ => bail!("{}: {name} must be a simple attribute", document.place(statement)),
        }
    };
    let number = |name: &str| -> Result<f64> {
        let (statement, value) = simple(name)?;
        value.number().ok_or_else(|| anyhow!("{}: {name} {:?} is not a number", document.place(statement), value.text))
    };
    let share = |name: &str| -> Result<f64> {
        let percent = number(name)?;
        if !(0.0..=100.0).contains(&percent) {
            bail!("{}: {name} is {percent}, outside 0 to 100", document.place(seen[name]));
        }
        Ok(percent / 100.0)
    };

    // Convert units
    let (statement, value) = simple("time_unit")?;
    let time_unit = time_scale(value.text).ok_or_else(|| anyhow!("{}: time_unit {:?} is not a unit jostle can convert", document.place(statement), value.text))?;
    let (statement, value) = simple("voltage_unit")?;
    let voltage_unit = voltage_scale(value.text).ok_or_else(|| anyhow!("{}: voltage_unit {:?} is not a unit jostle can convert", document.place(statement), value.text))?;
    let statement = seen.get("capacitive_load_unit").ok_or_else(|| anyhow!("{}: the library header has no capacitive_load_unit", document.file))?;
    let capacitance_unit = match &statement.body {
        Body::Complex(args) if args.len() == 2 => capacitance_scale(args[0].text, args[1].text),
        _ => None,
    }
    .ok_or_else(|| anyhow!("{}: capacitive_load_unit is not a unit jostle can convert", document.place(statement)))?;

    // Find the default operating conditions
    let (statement, value) = simple("default_operating_conditions")?;
    let conditions = library
        .groups("operating_conditions")
        .find(|(found, _)| found.title() == Some(value.text))
        .map(|(_, group)| group)
        .ok_or_else(|| anyhow!("{}: no operating_conditions group named {:?}", document.place(statement), value.text))?;
    let condition = |name: &str| -> Result<f64> {
        conditions
            .simple(name)
            .and_then(|value| value.number())
            .ok_or_else(|| anyhow!("{}: operating_conditions {:?} has no numeric {name}", document.place(statement), value.text))
    };
    let (voltage, temperature, process) = (condition("voltage")? * voltage_unit, condition("temperature")?, condition("process")?);

    // Read the transition limit, which is optional
    let default_max_transition = match seen.get("default_max_transition") {
        None => None,
        Some(statement) => {
            let limit = number("default_max_transition")?;
            if !(limit.is_finite() && limit > 0.0) {
                bail!("{}: default_max_transition must be above zero", document.place(statement));
            }
            Some(limit * time_unit)
        }
    };

    // Read thresholds and nominal values
    let header = Header {
        kit_name,
        time_unit,
        capacitance_unit,
        voltage,
        temperature,
        process,
        nom_voltage: number("nom_voltage")? * voltage_unit,
        nom_temperature: number("nom_temperature")?,
        nom_process: number("nom_process")?,
        input_threshold_rise: share("input_threshold_pct_rise")?,
        input_threshold_fall: share("input_threshold_pct_fall")?,
        output_threshold_rise: share("output_threshold_pct_rise")?,
        output_threshold_fall: share("output_threshold_pct_fall")?,
        slew_lower_rise: share("slew_lower_threshold_pct_rise")?,
        slew_lower_fall: share("slew_lower_threshold_pct_fall")?,
        slew_upper_rise: share("slew_upper_threshold_pct_rise")?,
        slew_upper_fall: share("slew_upper_threshold_pct_fall")?,
        slew_derate: number("slew_derate_from_library")?,
        default_max_transition,
        voltage_map: voltage_map(document, library, voltage_unit)?,
        text,
    };
    if header.slew_lower_rise >= header.slew_upper_rise || header.slew_lower_fall >= header.slew_upper_fall {
        bail!("{}: a lower slew threshold is not below its upper one", document.file);
    }
    if header.slew_derate <= 0.0 {
        bail!("{}: slew_derate_from_library must be above zero", document.file);
    }
    Ok(header)
}

fn voltage_map(document: &Document, library: &Group, voltage_unit: f64) -> Result<Vec<(String, f64)>> {
    let mut map: Vec<(String, f64)> = Vec::new();
    for statement in library.statements.iter().filter(|statement| statement.name == "voltage_map") {
        let entry = match &statement.body {
            Body::Complex(args) if args.len() == 2 => args[1].number().map(|volts| (args[0].text.to_string(), volts * voltage_unit)),
            _ => None,
        };
        let (name, volts) = entry.ok_or_else(|| anyhow!("{}: voltage_map must hold a name and a number", document.place(statement)))?;
        if map.iter().any(|(other, _)| *other == name) {
            bail!("{}: voltage_map {name} appears again", document.place(statement));
        }
        map.push((name, volts));
    }
    if map.is_empty() {
        bail!("{}: the library header has no voltage_map", document.file);
    }
    Ok(map)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    const HEADERS: [&str; 3] = ["sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__ss_100C_1v60", "sky130_fd_sc_hd__ff_n40C_1v95"];

    fn kit_text(name: &str) -> String {
        let path = kit::liberty(name).unwrap();
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    /// The kit header of tt_025C_1v80 without its cells, to edit in tests.
    fn tt_header_text() -> String {
        let text = kit_text(HEADERS[0]);
        let first_cell = text.find("\n    cell (").expect("kit file has cells");
        format!("{}\n}}\n", &text[..first_cell])
    }

    fn replace_line(text: &str, start: &str, new_line: &str) -> String {
        let mut found = false;
        let lines: Vec<String> = text
            .lines()
            .map(|line| {
                if !found && line.trim_start().starts_with(start) {
                    found = true;
                    new_line.to_string()
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert!(found, "no line starts with {start}");
        lines.join("\n")
    }

    #[test]
    fn kit_headers_read() {
        for (name, volts, celsius) in [(HEADERS[0], 1.8, 25.0), (HEADERS[1], 1.6, 100.0), (HEADERS[2], 1.95, -40.0)] {
            let started = std::time::Instant::now();
            let header = read_header(&kit::liberty(name).unwrap()).unwrap();
            eprintln!("read {name} in {:.2} s", started.elapsed().as_secs_f64());
            assert_eq!(header.kit_name, name);
            assert_eq!(header.time_unit, 1e-9);
            assert_eq!(header.capacitance_unit, 1e-12);
            assert!((header.voltage - volts).abs() < 1e-12 && (header.nom_voltage - volts).abs() < 1e-12);
            assert!((header.temperature - celsius).abs() < 1e-12 && (header.nom_temperature - celsius).abs() < 1e-12);
            assert_eq!((header.process, header.nom_process), (1.0, 1.0));
            assert_eq!((header.input_threshold_rise, header.input_threshold_fall), (0.5, 0.5));
            assert_eq!((header.output_threshold_rise, header.output_threshold_fall), (0.5, 0.5));
            assert_eq!((header.slew_lower_rise, header.slew_lower_fall), (0.2, 0.2));
            assert_eq!((header.slew_upper_rise, header.slew_upper_fall), (0.8, 0.8));
            assert_eq!(header.slew_derate, 1.0);
            let vpwr = header.voltage_map.iter().find(|(pin, _)| pin == "VPWR").unwrap().1;
            assert!((vpwr - volts).abs() < 1e-12);
            assert!(header.text.contains("define(def_sim_opt,library,string);"));
            assert!(header.text.contains("normalized_driver_waveform (\"driver_waveform_template\")"));
            assert!(!header.text.contains("cell ("));
        }
    }

    #[test]
    fn header_text_parses_back_alone() {
        let header = parse_header(&tt_header_text(), "tt header").unwrap();
        let again = parse_header(&format!("library (\"again\") {{\n{}}}\n", header.text), "again").unwrap();
        assert_eq!(again.text, header.text);
        assert_eq!(again.voltage_map, header.voltage_map);
    }

    #[test]
    fn missing_threshold_fails() {
        let text = replace_line(&tt_header_text(), "input_threshold_pct_rise", "");
        let error = parse_header(&text, "case").unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("input_threshold_pct_rise"), "{error}");
    }

    #[test]
    fn missing_conditions_fail() {
        let text = replace_line(&tt_header_text(), "default_operating_conditions", "    default_operating_conditions : \"nokit\";");
        let error = parse_header(&text, "case").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        let text = replace_line(&tt_header_text(), "voltage :", "");
        assert!(parse_header(&text, "case").is_err());
    }

    #[test]
    fn unknown_attribute_fails() {
        let text = replace_line(&tt_header_text(), "revision", "    revision : 1.0;\n    jostle_made_up_attribute : 3;");
        let error = parse_header(&text, "case").unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("jostle_made_up_attribute") && error.contains("case:22:"), "{error}");
        let text = replace_line(&tt_header_text(), "revision", "    made_up_group (\"x\") {\n        value : 1;\n    }");
        assert!(parse_header(&text, "case").unwrap_err().to_string().contains("made_up_group"));
    }

    #[test]
    fn repeated_attribute_fails() {
        let text = replace_line(&tt_header_text(), "revision", "    time_unit : \"1ps\";");
        assert!(parse_header(&text, "case").unwrap_err().to_string().contains("appears again"));
    }

    #[test]
    fn thresholds_just_past_limits_fail() {
        let text = tt_header_text();
        let edits = [
            ("input_threshold_pct_rise", "    input_threshold_pct_rise : 100.001;"),
            ("output_threshold_pct_fall", "    output_threshold_pct_fall : -0.001;"),
            ("slew_lower_threshold_pct_rise", "    slew_lower_threshold_pct_rise : 80.0;"),
            ("slew_upper_threshold_pct_fall", "    slew_upper_threshold_pct_fall : 19.999;"),
            ("slew_derate_from_library", "    slew_derate_from_library : 0.0;"),
            ("input_threshold_pct_fall", "    input_threshold_pct_fall : half;"),
        ];
        for (start, line) in edits {
            let result = parse_header(&replace_line(&text, start, line), "case");
            assert!(result.is_err(), "{line} was accepted");
        }
        let inside = [
            ("input_threshold_pct_rise", "    input_threshold_pct_rise : 100.0;", 1.0),
            ("output_threshold_pct_fall", "    output_threshold_pct_fall : 0.0;", 0.0),
        ];
        for (start, line, share) in inside {
            let header = parse_header(&replace_line(&text, start, line), "case").unwrap();
            assert!(header.input_threshold_rise == share || header.output_threshold_fall == share);
        }
    }

    #[test]
    fn transition_limit_reads_in_seconds_or_fails() {
        let text = tt_header_text();
        assert!((parse_header(&text, "case").unwrap().default_max_transition.unwrap() - 1.5e-9).abs() < 1e-21);
        let scaled = replace_line(&text, "time_unit", "    time_unit : \"10ps\";");
        assert!((parse_header(&scaled, "case").unwrap().default_max_transition.unwrap() - 1.5e-11).abs() < 1e-24);
        let without = replace_line(&text, "default_max_transition", "");
        assert_eq!(parse_header(&without, "case").unwrap().default_max_transition, None);
        for line in ["    default_max_transition : 0.0;", "    default_max_transition : -1.5;", "    default_max_transition : slow;"] {
            let error = parse_header(&replace_line(&text, "default_max_transition", line), "case").unwrap_err().to_string();
            println!("{line}: {error}");
            assert!(error.contains("default_max_transition"), "{error}");
        }
    }

    #[test]
    fn units_convert_or_fail() {
        assert_eq!(time_scale("1ns"), Some(1e-9));
        assert_eq!(time_scale("10ps"), Some(1e-11));
        assert_eq!(time_scale("1furlong"), None);
        assert_eq!(time_scale("ns"), None);
        assert_eq!(capacitance_scale("1.0000000000", "pf"), Some(1e-12));
        assert_eq!(capacitance_scale("1", "ff"), Some(1e-15));
        assert_eq!(capacitance_scale("1", "kf"), None);
        assert_eq!(voltage_scale("1V"), Some(1.0));
        assert_eq!(voltage_scale("1kV"), None);
        let text = replace_line(&tt_header_text(), "time_unit", "    time_unit : \"1 fortnight\";");
        assert!(parse_header(&text, "case").unwrap_err().to_string().contains("time_unit"));
        let text = replace_line(&tt_header_text(), "capacitive_load_unit", "    capacitive_load_unit(1.0, \"nf\");");
        assert!(parse_header(&text, "case").unwrap_err().to_string().contains("capacitive_load_unit"));
        let text = replace_line(&tt_header_text(), "time_unit", "    time_unit : \"10ps\";");
        assert_eq!(parse_header(&text, "case").unwrap().time_unit, 1e-11);
    }

    #[test]
    fn garbled_file_fails_with_line() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty_garbled.lib");
        let error = read_header(&path).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("liberty_garbled.lib:6:"), "{error}");
        for (text, line) in [
            ("library (x) {\n  time_unit : \"1ns\"\n}\n", 3),
            ("library (x) {\n  /* open comment\n", 2),
            ("library (x) {\n  values(\"1, 2\", \"3);\n}\n", 2),
            ("library (x) {\n  index_1(1, 2;\n}\n", 2),
            ("library (x) {\n  time_unit : \"1ns\";\n", 1),
            ("library (x) {\n}\n}\n", 3),
            ("", 1),
        ] {
            let error = parse_liberty(text, "case").err().unwrap_or_else(|| panic!("{text:?} parsed")).to_string();
            assert!(error.starts_with(&format!("case:{line}:")), "{text:?}: {error}");
        }
    }

    #[test]
    fn missing_file_fails() {
        let error = read_header(Path::new("/nonexistent/nokit.lib")).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/nokit.lib"), "{error}");
    }

    #[test]
    fn continuations_and_comments_parse() {
        let text = "/* lead */ library (\"x\") {\n  values(\"1, 2\", \\\n    \"3, 4\"); /* note */\n  a : b c ;\n  g () { }\n}\n";
        let document = parse_liberty(text, "case").unwrap();
        let library = document.library().unwrap();
        let values = library.complex("values").unwrap();
        assert_eq!(values.len(), 2);
        assert_eq!(values[1].numbers(), Some(vec![3.0, 4.0]));
        assert_eq!(library.simple("a").unwrap().text, "b c");
        assert_eq!(library.groups("g").count(), 1);
        assert_eq!(document.line(library.statements[1].span), 4);
    }

    #[test]
    fn whole_kit_file_parses_quickly() {
        let text = kit_text(HEADERS[0]);
        let started = std::time::Instant::now();
        let document = parse_liberty(&text, "tt").unwrap();
        let seconds = started.elapsed().as_secs_f64();
        let cells = document.library().unwrap().groups("cell").count();
        eprintln!("parsed {} bytes, {cells} cells, in {seconds:.2} s", text.len());
        assert!(cells > 400);
        if !cfg!(debug_assertions) {
            assert!(seconds < 1.0, "parse took {seconds:.2} s");
        }
    }
}
