// Cells to characterise

use super::{largest_load, topology};
use crate::kit::{self, Corner};
use crate::liberty::kit::{self as kitlib, KitCell};
use crate::liberty::verilog::parse_function;
use crate::model::PgPin;
use crate::spice::netlist::{self, Subckt};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// Folder of the project's own cell netlists, `cells/NAME.spice`.
pub const CELL_FOLDER: &str = "cells";

/// First word of a fact line, after the `*`.
pub const MARK: &str = "jostle";

/// Power ports and the pg_type each one gets.
const POWER_PORTS: [(&str, &str); 4] = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")];

/// A subcircuit and the facts of its Liberty cell.
#[derive(Clone, Debug)]
pub struct Cell {
    pub subckt: Subckt,
    pub facts: KitCell,
    /// largest load of the index (F)
    pub largest_load: f64,
    /// clock and dynamic node of a domino cell
    pub precharge: Option<Precharge>,
}

/// A domino cell precharges while its clock is low.
#[derive(Clone, Debug, PartialEq)]
pub struct Precharge {
    pub clock: String,
    /// the node that the precharge pMOS pulls up, inside the subcircuit
    pub node: String,
}

impl Cell {
    pub fn name(&self) -> &str {
        &self.subckt.name
    }
}

pub fn is_kit_name(name: &str) -> bool {
    name.to_ascii_lowercase().starts_with(&format!("{}__", kit::LIBRARY))
}

/// A cell by name: a kit cell from the kit netlist, any other from `cells/NAME.spice`.
pub fn named(name: &str, corner: &Corner) -> Result<Cell> {
    if is_kit_name(name) {
        let path = kit::cell_netlists()?;
        let subckt = netlist::find(&path, name)?;
        netlist::check_flat(&subckt, &path.display().to_string())?;
        return kit_cell(subckt, corner, &path.display().to_string());
    }
    let path = Path::new(CELL_FOLDER).join(format!("{name}.spice"));
    let cell = from_file(&path, corner)?;
    if cell.subckt.name != name {
        bail!("{} holds subcircuit {}, not {name}", path.display(), cell.subckt.name);
    }
    Ok(cell)
}

/// The cell of a netlist file: its one subcircuit, or the one named like the file.
pub fn from_file(path: &Path, corner: &Corner) -> Result<Cell> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    from_text(&text, path, corner)
}

/// As `from_file`, on text already read from `path`.
pub fn from_text(text: &str, path: &Path, corner: &Corner) -> Result<Cell> {
    let file = path.display().to_string();
    let subckt = netlist::pick(netlist::parse(text, &file)?, path)?;
    netlist::check_flat(&subckt, &file)?;
    let facts = fact_lines(text, &file)?;

    // take kit facts from the kit, whatever the file says
    if is_kit_name(&subckt.name) {
        if let Some((line, _)) = facts.first() {
            bail!("{file}:{line}: {} is a kit cell, whose facts come from the kit Liberty and LEF, so remove the fact lines", subckt.name);
        }
        return kit_cell(subckt, corner, &file);
    }
    let (cell_facts, largest, clock) = file_facts(&subckt, &facts, &file)?;
    let place = |pin: &str| {
        let line = facts.iter().find(|(_, fact)| matches!(fact, Fact::Input(name) | Fact::Output { pin: name, .. } if name == pin));
        line.map(|(line, _)| format!("{file}:{line}")).unwrap_or_else(|| file.clone())
    };
    check_devices(&subckt, &cell_facts, clock.is_some(), &file, place)?;
    let precharge = clock.map(|clock| dynamic_node(&subckt, &clock, &file).map(|node| Precharge { clock, node })).transpose()?;
    Ok(Cell { subckt, facts: cell_facts, largest_load: largest, precharge })
}

/// Check the facts against the devices before any bench: every input gates
/// a transistor, each three-state output is off exactly where its condition
/// holds, and a cell without a precharge fact has no domino stage. `place`
/// gives the file and line of a pin's fact.
fn check_devices(subckt: &Subckt, facts: &KitCell, precharged: bool, file: &str, place: impl Fn(&str) -> String) -> Result<()> {
    let name = &subckt.name;
    topology::check_inputs(subckt, &facts.inputs).map_err(|(pin, message)| anyhow!("{}: {message}", place(&pin)))?;

    // check each three-state output at switch level
    for (pin, condition) in &facts.three_state {
        let function = facts.outputs.iter().find(|(output, _)| output == pin).map(|(_, function)| function).with_context(|| format!("{file}: three-state pin {pin} of {name} is not an output"))?;
        topology::check_three_state(subckt, &facts.inputs, pin, function, condition).with_context(|| place(pin))?;
    }

    // refuse a domino stage without its precharge fact
    if !precharged && let Some(stage) = topology::domino_stage(subckt).with_context(|| format!("{file}: {name}"))? {
        bail!(
            "{file}:{}: {name} has a domino stage, {} precharging {} while {} is low and {} with {} discharging it, but no `* {MARK} precharge \"!{}\"` line, so it would be benched as a static cell",
            stage.line,
            stage.precharge,
            stage.node,
            stage.clock,
            stage.foot,
            stage.evaluate,
            stage.clock
        );
    }
    Ok(())
}

fn kit_cell(subckt: Subckt, corner: &Corner, file: &str) -> Result<Cell> {
    let liberty = kit::liberty(&corner.header)?;
    let facts = kitlib::kit_cell(&liberty, &subckt.name)?;
    let pins: Vec<&String> = facts.inputs.iter().chain(facts.outputs.iter().map(|(pin, _)| pin)).collect();
    if let Some(pin) = pins.iter().find(|pin| !subckt.ports.contains(pin)) {
        bail!("{file}: kit cell {} has pin {pin}, which is not a port of its subcircuit", subckt.name);
    }
    if let Some(port) = subckt.ports.iter().find(|port| power_type(port).is_none() && !pins.contains(port)) {
        bail!("{file}: port {port} of {} is no pin of the kit cell", subckt.name);
    }
    check_devices(&subckt, &facts, false, file, |_| file.to_string())?;
    let largest_load = largest_load(&liberty, &subckt.name)?;
    Ok(Cell { subckt, facts, largest_load, precharge: None })
}

fn power_type(port: &str) -> Option<&'static str> {
    POWER_PORTS.iter().find(|(power, _)| power.eq_ignore_ascii_case(port)).map(|(_, pg_type)| *pg_type)
}

#[derive(Clone, Debug, PartialEq)]
enum Fact {
    Input(String),
    Output { pin: String, function: String, three_state: Option<String> },
    Area(f64),
    MaxCapacitance(f64),
    /// the clock pin of a cell that precharges while it is low
    Precharge(String),
}

/// Split a fact into words; a double-quoted string is one word, kept with its quotes.
fn words(body: &str) -> std::result::Result<Vec<String>, String> {
    let mut found = Vec::new();
    let mut rest = body.trim_start();
    while !rest.is_empty() {
        let end = if let Some(inner) = rest.strip_prefix('"') {
            let close = inner.find('"').ok_or("a quoted expression is not closed")?;
            close + 2
        } else {
            rest.find(char::is_whitespace).unwrap_or(rest.len())
        };
        let word = &rest[..end];
        if !word.starts_with('"') && word.contains('"') {
            return Err(format!("cannot read {word:?}"));
        }
        let after = &rest[end..];
        if !after.is_empty() && !after.starts_with(char::is_whitespace) {
            return Err(format!("cannot read {:?}", rest.split_whitespace().next().unwrap_or(rest)));
        }
        found.push(word.to_string());
        rest = after.trim_start();
    }
    Ok(found)
}

fn quoted(word: &str) -> Option<String> {
    let inner = word.strip_prefix('"')?.strip_suffix('"')?;
    (!inner.trim().is_empty()).then(|| inner.to_string())
}

fn expression(word: &str, what: &str) -> std::result::Result<String, String> {
    let text = quoted(word).ok_or_else(|| format!("{what} must be a quoted expression"))?;
    parse_function(&text).map_err(|error| format!("{what}: {error:#}"))?;
    Ok(text)
}

fn positive(word: &str, what: &str) -> std::result::Result<f64, String> {
    match word.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => Err(format!("{what} needs a positive number, got {word:?}")),
    }
}

fn bare(word: &str) -> bool {
    !word.starts_with('"')
}

fn fact(body: &str) -> std::result::Result<Fact, String> {
    const FORMS: &str = "`pin NAME input`, `pin NAME output function \"EXPRESSION\"` (with an optional `three_state \"EXPRESSION\"`), `area UM2`, `max_capacitance PF` and `precharge \"!CLOCK\"`";
    let words = words(body)?;
    let text: Vec<&str> = words.iter().map(String::as_str).collect();
    match text.as_slice() {
        ["pin", pin, "input"] if bare(pin) => Ok(Fact::Input(pin.to_string())),
        ["pin", pin, "output", "function", function, tail @ ..] if bare(pin) => {
            let function = expression(function, &format!("the function of {pin}"))?;
            let three_state = match tail {
                [] => None,
                ["three_state", enable] => Some(expression(enable, &format!("three_state of {pin}"))?),
                _ => return Err(format!("cannot read {:?} after the function of {pin}", tail.join(" "))),
            };
            Ok(Fact::Output { pin: pin.to_string(), function, three_state })
        }
        ["area", value] => Ok(Fact::Area(positive(value, "area")?)),
        ["max_capacitance", value] => Ok(Fact::MaxCapacitance(positive(value, "max_capacitance")?)),
        ["precharge", condition] => {
            let text = quoted(condition).ok_or("precharge must be a quoted expression")?;
            match text.trim().strip_prefix('!').map(str::trim) {
                Some(clock) if !clock.is_empty() && clock.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => Ok(Fact::Precharge(clock.to_string())),
                _ => Err(format!("precharge takes the form \"!CLOCK\" (a domino cell precharges while its clock is low), got {condition}")),
            }
        }
        ["pin" | "area" | "max_capacitance" | "precharge", ..] => Err(format!("cannot read this {} line; the forms are {FORMS}", text[0])),
        [] => Err(format!("empty fact line; the forms are {FORMS}")),
        [other, ..] => Err(format!("unknown fact {other:?}; the forms are {FORMS}")),
    }
}

/// Whether the first word of a comment is a slip of the fact mark: the mark
/// in other case, or with one letter missing, wrong or added, or two
/// neighbouring letters swapped. A word that goes on past the whole mark
/// (jostles, jostle_tt_dv50mV) is another word.
pub fn near_miss(word: &str) -> bool {
    let lower = word.to_ascii_lowercase();
    if word == MARK || (lower.starts_with(MARK) && lower != MARK) {
        return false;
    }
    let (given, mark): (Vec<char>, Vec<char>) = (lower.chars().collect(), MARK.chars().collect());
    let (short, long) = if given.len() <= mark.len() { (&given, &mark) } else { (&mark, &given) };
    match long.len() - short.len() {
        0 => {
            let differ: Vec<usize> = (0..long.len()).filter(|&k| short[k] != long[k]).collect();
            match differ.as_slice() {
                [] | [_] => true,
                [first, second] => *second == first + 1 && short[*first] == long[*second] && short[*second] == long[*first],
                _ => false,
            }
        }
        1 => (0..long.len()).any(|skip| long.iter().enumerate().filter(|(k, _)| *k != skip).map(|(_, c)| c).eq(short.iter())),
        _ => false,
    }
}

/// Every `* jostle ...` comment line of the file, with its line number. A
/// comment that begins with a near miss of the mark is refused, because a
/// misspelt fact would otherwise be dropped without a word.
fn fact_lines(text: &str, file: &str) -> Result<Vec<(usize, Fact)>> {
    let mut found = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let Some(comment) = raw.trim_start().strip_prefix('*') else { continue };
        let comment = comment.trim_start();
        if let Some(first) = comment.split_whitespace().next()
            && near_miss(first)
        {
            bail!("{file}:{line}: the comment begins with {first:?}, which is close to the fact mark; begin a fact line with `* {MARK}`, or a free comment with another word");
        }
        let Some(body) = comment.strip_prefix(MARK) else { continue };
        if !(body.is_empty() || body.starts_with(char::is_whitespace)) {
            continue;
        }
        found.push((line, fact(body).map_err(|message| anyhow!("{file}:{line}: {message}"))?));
    }
    Ok(found)
}

/// Facts of a cell that is not in the kit, its largest load in farads and its
/// precharge clock, if any.
fn file_facts(subckt: &Subckt, facts: &[(usize, Fact)], file: &str) -> Result<(KitCell, f64, Option<String>)> {
    let name = &subckt.name;
    let (mut area, mut largest, mut clock) = (None, None, None);
    let (mut inputs, mut outputs, mut three_state) = (Vec::new(), Vec::new(), Vec::new());
    let mut pins: Vec<(String, usize)> = Vec::new();
    let mut expressions: Vec<(usize, String, String)> = Vec::new();

    // gather, refusing repeats and pins that are no signal port
    for (line, fact) in facts {
        let at = |message: String| anyhow!("{file}:{line}: {message}");
        let pin = match fact {
            Fact::Area(value) => {
                if area.replace(*value).is_some() {
                    return Err(at("a second area line".into()));
                }
                continue;
            }
            Fact::MaxCapacitance(value) => {
                if largest.replace(*value).is_some() {
                    return Err(at("a second max_capacitance line".into()));
                }
                continue;
            }
            Fact::Precharge(pin) => {
                if clock.replace((*line, pin.clone())).is_some() {
                    return Err(at("a second precharge line".into()));
                }
                continue;
            }
            Fact::Input(pin) => pin,
            Fact::Output { pin, .. } => pin,
        };
        if !subckt.ports.contains(pin) {
            return Err(at(format!("pin {pin} is not a port of {name} ({})", subckt.ports.join(" "))));
        }
        if power_type(pin).is_some() {
            return Err(at(format!("{pin} is a power port, whose pg_pin is taken from the port list")));
        }
        if let Some((_, first)) = pins.iter().find(|(other, _)| other == pin) {
            return Err(at(format!("pin {pin} is given twice (line {first})")));
        }
        pins.push((pin.clone(), *line));
        match fact {
            Fact::Input(pin) => inputs.push(pin.clone()),
            Fact::Output { pin, function, three_state: enable } => {
                outputs.push((pin.clone(), function.clone()));
                expressions.push((*line, pin.clone(), function.clone()));
                if let Some(enable) = enable {
                    three_state.push((pin.clone(), enable.clone()));
                    expressions.push((*line, pin.clone(), enable.clone()));
                }
            }
            _ => {}
        }
    }

    // require a pin line for every signal port
    let mut pg_pins = Vec::new();
    for port in &subckt.ports {
        match power_type(port) {
            Some(pg_type) => pg_pins.push(PgPin { name: port.clone(), pg_type: pg_type.to_string() }),
            None if !pins.iter().any(|(pin, _)| pin == port) => bail!("{file}: port {port} of {name} has no `* {MARK} pin` line"),
            None => {}
        }
    }

    // check that every expression names inputs only
    for (line, pin, text) in &expressions {
        let function = parse_function(text).map_err(|error| anyhow!("{file}:{line}: {error:#}"))?;
        for used in function.pins() {
            if !subckt.ports.contains(&used) {
                bail!("{file}:{line}: the expression {text:?} of {pin} names {used}, which is not a port of {name}");
            }
            if !inputs.contains(&used) {
                bail!("{file}:{line}: the expression {text:?} of {pin} names {used}, which is not an input of {name}");
            }
        }
    }

    // require both rails and the figures
    for rail in ["VPWR", "VGND"] {
        if !pg_pins.iter().any(|pin| pin.name.eq_ignore_ascii_case(rail)) {
            bail!("{file}: {name} has no {rail} port");
        }
    }
    if outputs.is_empty() {
        bail!("{file}: {name} has no output pin");
    }
    if let Some((line, pin)) = &clock
        && !inputs.contains(pin)
    {
        bail!("{file}:{line}: the precharge clock {pin} is not an input of {name}");
    }
    let area = area.ok_or_else(|| anyhow!("{file}: {name} has no `* {MARK} area` line"))?;
    let largest = largest.ok_or_else(|| anyhow!("{file}: {name} has no `* {MARK} max_capacitance` line"))?;
    Ok((KitCell { name: name.clone(), area, pg_pins, inputs, outputs, three_state }, largest * 1e-12, clock.map(|(_, pin)| pin)))
}

/// Whether the inputs of a cell other than `clock` are interchangeable: the
/// devices that each one gates are the same, model, sizes and every other
/// node, and no input reaches a device but through a gate. States that set
/// the same number of such inputs high are then electrically alike.
pub fn interchangeable(subckt: &Subckt, inputs: &[String], clock: &str) -> bool {
    let data: Vec<&String> = inputs.iter().filter(|input| *input != clock).collect();
    let mut signatures: Vec<Vec<String>> = Vec::new();
    for input in &data {
        let mut gated = Vec::new();
        for device in &subckt.devices {
            let touches: Vec<usize> = (0..device.nodes.len()).filter(|&k| device.nodes[k].eq_ignore_ascii_case(input)).collect();
            match touches.as_slice() {
                [] => continue,
                [1] => {}
                _ => return false,
            }
            let mut params = device.params.clone();
            params.sort();
            let nodes: Vec<&str> = device.nodes.iter().enumerate().map(|(k, node)| if k == 1 { "gate" } else { node.as_str() }).collect();
            gated.push(format!("{} {} {:?}", device.model, nodes.join(" "), params));
        }
        gated.sort();
        signatures.push(gated);
    }
    !signatures.is_empty() && signatures.iter().all(|signature| !signature.is_empty() && *signature == signatures[0])
}

/// The dynamic node of a domino cell: the one node other than a supply that
/// the pMOS gated by the clock connects to. It is found by connection, so
/// device names do not matter.
fn dynamic_node(subckt: &Subckt, clock: &str, file: &str) -> Result<String> {
    let mut nodes: Vec<String> = Vec::new();
    for device in &subckt.devices {
        if !crate::spice::age::is_pmos(&device.model) || device.nodes.len() < 3 || !device.nodes[1].eq_ignore_ascii_case(clock) {
            continue;
        }
        for node in [&device.nodes[0], &device.nodes[2]] {
            if power_type(node).is_none() && !nodes.iter().any(|known| known.eq_ignore_ascii_case(node)) {
                nodes.push(node.clone());
            }
        }
    }
    match nodes.as_slice() {
        [node] if !subckt.ports.iter().any(|port| port.eq_ignore_ascii_case(node)) => Ok(node.clone()),
        [node] => bail!("{file}: the precharge pMOS of {} drives port {node}, not an inner dynamic node", subckt.name),
        [] => bail!("{file}: {} has no pMOS gated by its precharge clock {clock}", subckt.name),
        _ => bail!("{file}: the pMOS gated by {clock} in {} reach {} nodes ({}), not one dynamic node", subckt.name, nodes.len(), nodes.join(", ")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const BODY: &str = ".subckt mux_cell A B S VGND VNB VPB VPWR Y\n\
        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        Xs VGND S Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        .ends\n";

    /// Y follows A while S is high and is off while S is low; B gates a spare nMOS.
    const THREE_STATE: &str = ".subckt mux_cell A B S VGND VNB VPB VPWR Y\n\
        Xsn sb S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        Xsp sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n\
        Xan an A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        Xap an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n\
        Xup up sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        Xpy Y an up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        Xny Y an down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xdown down S VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xb spare B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        .ends\n";

    const FACTS: &str = "* A cell for the fact tests\n\
        * jostle pin A input\n\
        * jostle pin B input\n\
        * jostle pin S input\n\
        * jostle pin Y output function \"(A&!S) | (B&S)\"\n\
        * jostle area 12.5\n\
        * jostle max_capacitance 0.15\n";

    fn tt() -> Corner {
        kit::corner("tt").unwrap()
    }

    fn read(text: &str) -> Result<Cell> {
        from_text(text, Path::new("cases/mux_cell.spice"), &tt())
    }

    fn error(text: &str) -> String {
        format!("{:#}", read(text).unwrap_err())
    }

    #[test]
    fn facts_from_comment_lines() {
        let cell = read(&format!("{FACTS}{BODY}")).unwrap();
        assert_eq!(cell.name(), "mux_cell");
        assert_eq!(cell.facts.name, "mux_cell");
        assert_eq!(cell.facts.inputs, ["A", "B", "S"]);
        assert_eq!(cell.facts.outputs, [("Y".to_string(), "(A&!S) | (B&S)".to_string())]);
        assert!(cell.facts.three_state.is_empty());
        assert_eq!(cell.facts.area, 12.5);
        assert!((cell.largest_load - 0.15e-12).abs() < 1e-24);
        let pg: Vec<(&str, &str)> = cell.facts.pg_pins.iter().map(|pin| (pin.name.as_str(), pin.pg_type.as_str())).collect();
        assert_eq!(pg, [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]);

        // accept facts after the subcircuit and a three-state output
        let late = format!("{THREE_STATE}{}", FACTS.replace("\"(A&!S) | (B&S)\"", "\"A\" three_state \"!S\""));
        let cell = read(&late).unwrap();
        assert_eq!(cell.facts.three_state, [("Y".to_string(), "!S".to_string())]);
    }

    #[test]
    fn broken_fact_lines_fail_naming_file_and_line() {
        let cases = [
            ("* jostle pin A input", "* jostle pin A inptu", 2, "cannot read this pin line"),
            ("* jostle pin A input", "* jostle pins A input", 2, "unknown fact \"pins\""),
            ("* jostle pin A input", "* jostle", 2, "empty fact line"),
            ("* jostle pin A input", "* jostle pin A input extra", 2, "cannot read this pin line"),
            ("* jostle pin A input", "* jostle pin \"A\" input", 2, "cannot read this pin line"),
            ("* jostle pin A input", "* jostle pin a input", 2, "pin a is not a port"),
            ("* jostle pin A input", "* jostle pin VPB input", 2, "VPB is a power port"),
            ("* jostle pin B input", "* jostle pin A input", 3, "pin A is given twice (line 2)"),
            ("* jostle area 12.5", "* jostle area 0", 6, "area needs a positive number"),
            ("* jostle area 12.5", "* jostle area -1", 6, "area needs a positive number"),
            ("* jostle area 12.5", "* jostle area 12.5um", 6, "area needs a positive number"),
            ("* jostle area 12.5", "* jostle area 12.5\n* jostle area 12.5", 7, "a second area line"),
            ("* jostle max_capacitance 0.15", "* jostle max_capacitance 0", 7, "max_capacitance needs a positive number"),
            ("* jostle max_capacitance 0.15", "* jostle max_capacitance nan", 7, "max_capacitance needs a positive number"),
            ("\"(A&!S) | (B&S)\"", "(A&!S)|(B&S)", 5, "must be a quoted expression"),
            ("\"(A&!S) | (B&S)\"", "\"(A&!S) | (B&S)", 5, "not closed"),
            ("\"(A&!S) | (B&S)\"", "\"(A&!S) | (B&S)\"x", 5, "cannot read"),
            ("\"(A&!S) | (B&S)\"", "\"\"", 5, "must be a quoted expression"),
            ("\"(A&!S) | (B&S)\"", "\"(A&!S) | (B&\"", 5, "lacks an operand"),
            ("\"(A&!S) | (B&S)\"", "\"(A&!S) | (B&T)\"", 5, "names T, which is not a port"),
            ("\"(A&!S) | (B&S)\"", "\"(A&!S) | (Y&S)\"", 5, "names Y, which is not an input"),
            ("\"(A&!S) | (B&S)\"", "\"A\" three_state \"!T\"", 5, "names T, which is not a port"),
            ("\"(A&!S) | (B&S)\"", "\"A\" three_state", 5, "cannot read \"three_state\""),
        ];
        for (from, to, line, words) in cases {
            assert!(FACTS.contains(from), "{from}");
            let message = error(&format!("{}{BODY}", FACTS.replacen(from, to, 1)));
            println!("{to:?}: {message}");
            assert!(message.starts_with(&format!("cases/mux_cell.spice:{line}: ")), "{to:?} gave {message:?}");
            assert!(message.contains(words), "{to:?} gave {message:?}");
        }
    }

    const DOMINO: &str = "* jostle pin CLK input\n\
        * jostle pin IN0 input\n\
        * jostle pin IN1 input\n\
        * jostle pin OUT output function \"CLK&(IN0|IN1)\"\n\
        * jostle area 9.5\n\
        * jostle max_capacitance 0.2\n\
        * jostle precharge \"!CLK\"\n\
        .subckt or2_cell CLK IN0 IN1 OUT VPWR VGND VPB VNB\n\
        Xpre node CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        Xkeep node OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=330000u\n\
        Xa node IN0 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xb node IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=780000u l=150000u\n\
        Xn OUT node VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xp OUT node VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.6e+06u l=150000u\n\
        .ends\n";

    fn domino(text: &str) -> Result<Cell> {
        from_text(text, Path::new("cases/or2_cell.spice"), &tt())
    }

    #[test]
    fn a_precharge_line_names_the_clock_and_the_dynamic_node() {
        let cell = domino(DOMINO).unwrap();
        assert_eq!(cell.precharge, Some(Precharge { clock: "CLK".into(), node: "node".into() }));
        assert_eq!(read(&format!("{FACTS}{BODY}")).unwrap().precharge, None);

        // device names do not matter, connections do
        let renamed = DOMINO.replace("Xpre ", "Xz9 ").replace("Xkeep ", "Xpre ");
        assert_eq!(domino(&renamed).unwrap().precharge.unwrap().node, "node");
    }

    #[test]
    fn domino_inputs_are_interchangeable_and_a_stack_is_not() {
        let inputs: Vec<String> = ["CLK", "IN0", "IN1"].iter().map(|pin| pin.to_string()).collect();
        let cell = domino(DOMINO).unwrap();
        assert!(interchangeable(&cell.subckt, &inputs, "CLK"));

        // a wider pull-down, or an input on a drain, breaks the symmetry
        let wider = domino(&DOMINO.replace("Xb node IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u", "Xb node IN1 foot VNB sky130_fd_pr__nfet_01v8 w=700000u")).unwrap();
        assert!(!interchangeable(&wider.subckt, &inputs, "CLK"));
        let drain = domino(&DOMINO.replace("Xb node IN1 foot", "Xb IN1 IN1 foot")).unwrap();
        assert!(!interchangeable(&drain.subckt, &inputs, "CLK"));
        assert!(!interchangeable(&cell.subckt, &inputs[..1], "CLK"));

        // the inputs of a series stack reach different nodes
        let nand3 = named("sky130_fd_sc_hd__nand3_1", &tt()).unwrap();
        assert!(!interchangeable(&nand3.subckt, &nand3.facts.inputs, "none"));
        let written = named("domino_or4", &tt()).unwrap();
        assert!(interchangeable(&written.subckt, &written.facts.inputs, "CLK"));
    }

    #[test]
    fn a_broken_precharge_line_fails() {
        let cases = [
            ("\"!CLK\"", "!CLK", "must be a quoted expression"),
            ("\"!CLK\"", "\"CLK\"", "takes the form"),
            ("\"!CLK\"", "\"!(CLK)\"", "takes the form"),
            ("\"!CLK\"", "\"!IN0&CLK\"", "takes the form"),
            ("\"!CLK\"", "\"!OUT\"", "is not an input"),
            ("\"!CLK\"", "\"!CLK\"\n* jostle precharge \"!CLK\"", "a second precharge line"),
            ("\"!CLK\"", "\"!IN1\"", "has no pMOS gated by its precharge clock IN1"),
        ];
        for (from, to, words) in cases {
            let message = format!("{:#}", domino(&DOMINO.replacen(from, to, 1)).unwrap_err());
            println!("{to:?}: {message}");
            assert!(message.starts_with("cases/or2_cell.spice:"), "{message}");
            assert!(message.contains(words), "{to:?} gave {message:?}");
        }

        // the clock's pMOS must reach one inner node
        let two = DOMINO.replace("Xkeep node OUT", "Xkeep other CLK");
        let message = format!("{:#}", domino(&two).unwrap_err());
        assert!(message.contains("reach 2 nodes (node, other)"), "{message}");
        let port = DOMINO.replace("Xpre node CLK", "Xpre OUT CLK");
        let message = format!("{:#}", domino(&port).unwrap_err());
        assert!(message.contains("drives port OUT"), "{message}");
    }

    #[test]
    fn missing_facts_fail_naming_the_file() {
        let cases = [
            ("* jostle pin S input\n", "", "port S of mux_cell has no `* jostle pin` line"),
            ("* jostle area 12.5\n", "", "has no `* jostle area` line"),
            ("* jostle max_capacitance 0.15\n", "", "has no `* jostle max_capacitance` line"),
            ("* jostle pin Y output function \"(A&!S) | (B&S)\"\n", "* jostle pin Y input\n", "has no output pin"),
        ];
        for (from, to, words) in cases {
            let message = error(&format!("{}{BODY}", FACTS.replace(from, to)));
            println!("{message}");
            assert!(message.starts_with("cases/mux_cell.spice: "), "{message}");
            assert!(message.contains(words), "{message}");
        }

        // both rails must be ports
        let no_ground = format!("{FACTS}{}", BODY.replace("S VGND VNB", "S VNB").replace("Y A VGND", "Y A VNB"));
        let message = error(&no_ground);
        assert!(message.contains("has no VGND port"), "{message}");
        let no_supply = format!("{FACTS}{}", BODY.replace("VPB VPWR Y", "VPB Y").replace("Y B VPWR", "Y B VPB"));
        let message = error(&no_supply);
        assert!(message.contains("has no VPWR port"), "{message}");

        // free comments stay free
        let free = format!("* jostles on\n*jostle pin S input\n{}{BODY}", FACTS.replace("* jostle pin S input\n", ""));
        assert_eq!(read(&free).unwrap().facts.inputs, ["S", "A", "B"]);
    }

    #[test]
    fn a_near_miss_of_the_fact_mark_is_refused() {
        let slips = [
            ("* jostle pin A input", "* jostel pin A input", "\"jostel\""),
            ("* jostle pin A input", "* Jostle pin A input", "\"Jostle\""),
            ("* jostle pin A input", "* JOSTLE pin A input", "\"JOSTLE\""),
            ("* jostle pin A input", "* Jostel pin A input", "\"Jostel\""),
            ("* jostle pin A input", "*jostl pin A input", "\"jostl\""),
            ("* jostle pin A input", "* ostle pin A input", "\"ostle\""),
            ("* jostle pin A input", "* jostla pin A input", "\"jostla\""),
            ("* jostle pin A input", "* josttle pin A input", "\"josttle\""),
            ("* jostle pin A input", "* ojstle pin A input", "\"ojstle\""),
        ];
        for (from, to, word) in slips {
            let message = error(&format!("{}{BODY}", FACTS.replacen(from, to, 1)));
            println!("{to:?}: {message}");
            assert!(message.starts_with(&format!("cases/mux_cell.spice:2: the comment begins with {word}, which is close to the fact mark")), "{to:?} gave {message:?}");
        }

        // two slips, or a word that goes on past the mark, is another word
        for free in ["jotsel", "hostel", "jostling", "jostles", "Jostled", "jostle_tt_dv50mV", "jo", "JOSTLER"] {
            assert!(!near_miss(free), "{free}");
            let text = format!("* {free} and more\n{FACTS}{BODY}");
            assert_eq!(read(&text).unwrap().facts.inputs, ["A", "B", "S"], "{free}");
        }
        for slip in ["jostel", "Jostle", "jostl", "jstle", "jostlf", "josstle", "jjostle", "ojstle"] {
            assert!(near_miss(slip), "{slip}");
        }
        assert!(!near_miss("jostle"));
    }

    #[test]
    fn device_faults_are_named_before_any_bench() {
        // an input that gates no transistor names its pin line
        let floating = BODY.replace("Xs VGND S Y", "Xs VGND A Y");
        let message = error(&format!("{FACTS}{floating}"));
        println!("{message}");
        assert!(message.starts_with("cases/mux_cell.spice:4: input S of mux_cell is floating"), "{message}");
        let channel_only = BODY.replace("Xs VGND S Y", "Xs S A Y");
        let message = error(&format!("{FACTS}{channel_only}"));
        assert!(message.starts_with("cases/mux_cell.spice:4: input S of mux_cell gates no transistor (it reaches only Xs)"), "{message}");

        // an inverted or misplaced three-state condition names the output line
        let facts = |condition: &str| FACTS.replace("\"(A&!S) | (B&S)\"", &format!("\"A\" three_state \"{condition}\""));
        read(&format!("{}{THREE_STATE}", facts("!S"))).unwrap();
        let message = error(&format!("{}{THREE_STATE}", facts("S")));
        println!("{message}");
        assert!(message.starts_with("cases/mux_cell.spice:5: the three_state condition \"S\" of Y is inverted"), "{message}");
        let message = error(&format!("{}{THREE_STATE}", facts("!S&!B")));
        assert!(message.contains("Y is off at A=0 B=1 S=0, where its three_state condition \"!S&!B\" is false"), "{message}");
    }

    #[test]
    fn a_domino_stage_without_its_precharge_line_is_refused() {
        let message = format!("{:#}", domino(&DOMINO.replace("* jostle precharge \"!CLK\"\n", "")).unwrap_err());
        println!("{message}");
        assert!(message.starts_with("cases/or2_cell.spice:8: or2_cell has a domino stage, Xpre precharging node while CLK is low and Xfoot with Xa discharging it, but no `* jostle precharge \"!CLK\"` line"), "{message}");

        // a misspelt line is caught as a near miss first
        for slip in ["jostel", "Jostle"] {
            let message = format!("{:#}", domino(&DOMINO.replace("* jostle precharge", &format!("* {slip} precharge"))).unwrap_err());
            assert!(message.starts_with(&format!("cases/or2_cell.spice:7: the comment begins with \"{slip}\"")), "{message}");
        }

        // the written cells and every kit cell of the libraries read
        for name in ["domino_or4", "domino_or8"] {
            assert!(named(name, &tt()).unwrap().precharge.is_some(), "{name}");
        }
        for name in ["inv_1", "nand2_1", "buf_1", "nand3_1", "o21ai_2", "mux2i_1", "xnor2_1", "clkinv_8", "ebufn_2", "inv_16"] {
            let cell = named(&format!("sky130_fd_sc_hd__{name}"), &tt()).unwrap();
            println!("{}: inputs {:?}, three-state {:?}", cell.name(), cell.facts.inputs, cell.facts.three_state);
            assert!(cell.precharge.is_none());
        }
    }

    #[test]
    fn subcircuit_is_the_only_one_or_the_one_named_like_the_file() {
        let other = ".subckt helper P Q\nR0 P Q 1k\n.ends\n";
        let cell = read(&format!("{FACTS}{other}{BODY}")).unwrap();
        assert_eq!(cell.name(), "mux_cell");
        let message = format!("{:#}", from_text(&format!("{FACTS}{other}{BODY}"), Path::new("cases/nokit.spice"), &tt()).unwrap_err());
        assert!(message.starts_with("cases/nokit.spice: the file holds 2 subcircuits (helper, mux_cell) and none is named nokit"), "{message}");
        let message = error(&format!("{FACTS}{BODY}{}", BODY.replace("mux_cell", "MUX_CELL")));
        assert!(message.contains("subcircuit mux_cell is defined 2 times"), "{message}");
        let message = error(FACTS);
        assert!(message.starts_with("cases/mux_cell.spice: the file holds no .subckt"), "{message}");
        let message = error("* jostle area 1\n.subckt mux_cell A\nR0 A 0 1k\n");
        assert!(message.starts_with("cases/mux_cell.spice:2: "), "{message}");
    }

    #[test]
    fn instances_of_other_subcircuits_are_refused() {
        let nested = BODY.replace(".ends", "X2 Y S VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1\n.ends");
        let message = error(&format!("{FACTS}{nested}"));
        assert!(message.starts_with("cases/mux_cell.spice:12: X2 instantiates sky130_fd_sc_hd__inv_1"), "{message}");
    }

    #[test]
    fn kit_cells_take_the_kit_facts() {
        let kit_text = std::fs::read_to_string(kit::cell_netlists().unwrap()).unwrap();
        let start = kit_text.find(".subckt sky130_fd_sc_hd__inv_1 ").unwrap();
        let end = start + kit_text[start..].find(".ends").unwrap() + 5;
        let body = format!("{}\n", &kit_text[start..end]);

        let cell = from_text(&body, Path::new("cases/inv.spice"), &tt()).unwrap();
        let named = named("sky130_fd_sc_hd__inv_1", &tt()).unwrap();
        assert_eq!(cell.subckt, Subckt { devices: cell.subckt.devices.clone(), ..named.subckt.clone() });
        assert_eq!((cell.facts.inputs, cell.facts.outputs), (named.facts.inputs, named.facts.outputs));
        assert_eq!(cell.facts.area, named.facts.area);
        assert_eq!(cell.largest_load, named.largest_load);

        // refuse fact lines on a kit cell, and a kit pin missing from the ports
        let message = format!("{:#}", from_text(&format!("* jostle area 1\n{body}"), Path::new("cases/inv.spice"), &tt()).unwrap_err());
        assert!(message.starts_with("cases/inv.spice:1: sky130_fd_sc_hd__inv_1 is a kit cell"), "{message}");
        let renamed = body.replace(" A ", " IN ").replace("Y A ", "Y IN ");
        let message = format!("{:#}", from_text(&renamed, Path::new("cases/inv.spice"), &tt()).unwrap_err());
        assert!(message.contains("has pin A, which is not a port"), "{message}");
        let extra = body.replace(" VPWR Y", " VPWR Y SPARE");
        let message = format!("{:#}", from_text(&extra, Path::new("cases/inv.spice"), &tt()).unwrap_err());
        assert!(message.contains("port SPARE of sky130_fd_sc_hd__inv_1 is no pin of the kit cell"), "{message}");
        let unknown = body.replace("inv_1", "nokit_1");
        assert!(format!("{:#}", from_text(&unknown, Path::new("cases/inv.spice"), &tt()).unwrap_err()).contains("nokit_1"));
    }

    #[test]
    fn cells_by_name() {
        assert_eq!(named("sky130_fd_sc_hd__nand3_1", &tt()).unwrap().facts.inputs, ["A", "B", "C"]);
        assert!(format!("{:#}", named("sky130_fd_sc_hd__nokit_1", &tt()).unwrap_err()).contains("nokit_1"));
        let message = format!("{:#}", named("nokit_or8", &tt()).unwrap_err());
        assert!(message.contains("cells/nokit_or8.spice"), "{message}");
    }
}
