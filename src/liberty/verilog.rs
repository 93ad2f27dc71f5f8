// Verilog cell models

use crate::model::{ArcView, CellView, Direction, Table, TimingType};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

/// A Liberty Boolean expression.
#[derive(Clone, Debug, PartialEq)]
pub enum Function {
    Pin(String),
    Constant(bool),
    Not(Box<Function>),
    And(Vec<Function>),
    Or(Vec<Function>),
    Xor(Vec<Function>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Open,
    Close,
    Not,
    Prime,
    And,
    Or,
    Xor,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let mut chars = text.char_indices().peekable();
    while let Some((at, c)) = chars.next() {
        let token = match c {
            ' ' | '\t' => continue,
            '(' => Token::Open,
            ')' => Token::Close,
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut end = at + c.len_utf8();
                while let Some(&(next, c)) = chars.peek() {
                    if !(c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']') {
                        break;
                    }
                    end = next + c.len_utf8();
                    chars.next();
                }
                match &text[at..end] {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    word if word.starts_with(|c: char| c.is_ascii_digit()) => bail!("{word:?} is not a pin name in function {text:?}"),
                    word => Token::Name(word.to_string()),
                }
            }
            other => bail!("character {other:?} is not allowed in function {text:?}"),
        };
        found.push(token);
    }
    Ok(found)
}

struct Reader<'t> {
    tokens: &'t [Token],
    at: usize,
    text: &'t str,
}

impl Reader<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn chain(&mut self, operator: Token, next: fn(&mut Self) -> Result<Function>, make: fn(Vec<Function>) -> Function) -> Result<Function> {
        let mut operands = vec![next(self)?];
        loop {
            let juxtaposed = operator == Token::And && matches!(self.peek(), Some(Token::Name(_) | Token::Constant(_) | Token::Open | Token::Not));
            if self.peek() == Some(&operator) {
                self.at += 1;
            } else if !juxtaposed {
                break;
            }
            operands.push(next(self)?);
        }
        Ok(if operands.len() == 1 { operands.remove(0) } else { make(operands) })
    }

    fn or(&mut self) -> Result<Function> {
        self.chain(Token::Or, Self::and, Function::Or)
    }

    fn and(&mut self) -> Result<Function> {
        self.chain(Token::And, Self::xor, Function::And)
    }

    fn xor(&mut self) -> Result<Function> {
        self.chain(Token::Xor, Self::unary, Function::Xor)
    }

    fn unary(&mut self) -> Result<Function> {
        let token = self.peek().cloned();
        self.at += 1;
        let mut found = match token {
            Some(Token::Not) => return Ok(Function::Not(Box::new(self.unary()?))),
            Some(Token::Name(name)) => Function::Pin(name),
            Some(Token::Constant(value)) => Function::Constant(value),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("missing ')' in function {:?}", self.text);
                }
                self.at += 1;
                inner
            }
            _ => bail!("function {:?} lacks an operand at token {}", self.text, self.at),
        };
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            found = Function::Not(Box::new(found));
        }
        Ok(found)
    }
}

/// Parse a Liberty function; precedence from high to low is `!` and `'`, `^`, AND, OR.
pub fn parse_function(text: &str) -> Result<Function> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        bail!("empty function");
    }
    let mut reader = Reader { tokens: &tokens, at: 0, text };
    let found = reader.or()?;
    if reader.at != tokens.len() {
        bail!("function {text:?} has an unexpected {:?}", tokens[reader.at]);
    }
    Ok(found)
}

impl Function {
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Function::Pin(name) => *levels.get(name).ok_or_else(|| anyhow!("pin {name} has no level"))?,
            Function::Constant(value) => *value,
            Function::Not(inner) => !inner.eval(levels)?,
            Function::And(operands) => operands.iter().try_fold(true, |all, operand| Ok::<_, anyhow::Error>(operand.eval(levels)? && all))?,
            Function::Or(operands) => operands.iter().try_fold(false, |any, operand| Ok::<_, anyhow::Error>(operand.eval(levels)? || any))?,
            Function::Xor(operands) => operands.iter().try_fold(false, |odd, operand| Ok::<_, anyhow::Error>(operand.eval(levels)? ^ odd))?,
        })
    }

    /// Pin names in order of first use.
    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Function::Pin(name) if !names.contains(name) => names.push(name.clone()),
            Function::Pin(_) | Function::Constant(_) => {}
            Function::Not(inner) => inner.collect(names),
            Function::And(operands) | Function::Or(operands) | Function::Xor(operands) => operands.iter().for_each(|operand| operand.collect(names)),
        }
    }

    /// Verilog expression with bitwise operators.
    pub fn verilog(&self) -> String {
        self.show(&Notation { not: "~", and: " & ", or: " | ", xor: " ^ ", low: "1'b0", high: "1'b1", escape: true })
    }

    /// Compact Liberty form such as `A&!B`, also used as `sdf_cond`.
    pub fn liberty(&self) -> String {
        self.show(&Notation { not: "!", and: "&", or: "|", xor: "^", low: "0", high: "1", escape: false })
    }

    fn show(&self, notation: &Notation) -> String {
        let operand = |inner: &Function| match inner {
            Function::And(_) | Function::Or(_) | Function::Xor(_) => format!("({})", inner.show(notation)),
            _ => inner.show(notation),
        };
        let join = |operands: &[Function], separator: &str| operands.iter().map(operand).collect::<Vec<_>>().join(separator);
        match self {
            Function::Pin(name) if notation.escape => identifier(name),
            Function::Pin(name) => name.clone(),
            Function::Constant(false) => notation.low.to_string(),
            Function::Constant(true) => notation.high.to_string(),
            Function::Not(inner) => format!("{}{}", notation.not, operand(inner)),
            Function::And(operands) => join(operands, notation.and),
            Function::Or(operands) => join(operands, notation.or),
            Function::Xor(operands) => join(operands, notation.xor),
        }
    }
}

struct Notation {
    not: &'static str,
    and: &'static str,
    or: &'static str,
    xor: &'static str,
    low: &'static str,
    high: &'static str,
    escape: bool,
}

/// A Verilog identifier for a pin, escaped when it is not a plain one.
pub fn identifier(name: &str) -> String {
    let plain = name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$');
    if plain { name.to_string() } else { format!("\\{name} ") }
}

/// Input slew and load at which the specify delays are read, a typical stage inside a design.
pub const SPECIFY_SLEW: f64 = 20e-12;
pub const SPECIFY_LOAD: f64 = 5e-15;

/// Position of the index value nearest `x`, the lower one on a tie.
fn nearest(index: &[f64], x: f64) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (position, value) in index.iter().enumerate() {
        if best.is_none_or(|found| (value - x).abs() < (index[found] - x).abs()) {
            best = Some(position);
        }
    }
    best
}

/// Table entry at the index point nearest SPECIFY_SLEW and SPECIFY_LOAD, in seconds; `None` for an absent table.
fn typical(table: &Table) -> Option<f64> {
    let row = table.values.get(nearest(&table.slew, SPECIFY_SLEW)?)?;
    row.get(nearest(&table.load, SPECIFY_LOAD)?).copied()
}

/// (input, output, timing type) and its rise and fall delay in seconds
type PathDelay = ((String, String, TimingType), Option<f64>, Option<f64>);

/// Path delays per input, output and timing type: the typical entry of the cell_rise and
/// cell_fall tables, the largest over the arcs of that key.
fn path_delays(arcs: &[ArcView]) -> Vec<PathDelay> {
    let mut paths: Vec<PathDelay> = Vec::new();
    for arc in arcs {
        let key = (arc.related_pin.clone(), arc.pin.clone(), arc.timing_type);
        let index = match paths.iter().position(|(found, ..)| *found == key) {
            Some(index) => index,
            None => {
                paths.push((key, None, None));
                paths.len() - 1
            }
        };
        let larger = |old: Option<f64>, new: Option<f64>| match (old, new) {
            (Some(a), Some(b)) => Some(a.max(b)),
            (a, b) => a.or(b),
        };
        paths[index].1 = larger(paths[index].1, typical(&arc.cell_rise));
        paths[index].2 = larger(paths[index].2, typical(&arc.cell_fall));
    }
    paths
}

/// Delays of one specify path in ns: (rise, fall) of a combinational path, or the six delays
/// (01, 10, 0z, z1, 1z, z0) from a three-state control.
fn specify_delays(cell: &CellView, input: &str, output: &str, paths: &[PathDelay]) -> Result<String> {
    let find = |kind: TimingType| paths.iter().find(|((from, to, found), ..)| from == input && to == output && *found == kind).map(|(_, rise, fall)| (*rise, *fall));
    let nanoseconds = |seconds: f64| format!("{:.4}", seconds * 1e9);
    let both = |kind: TimingType| -> Result<(f64, f64)> {
        match find(kind) {
            Some((Some(rise), Some(fall))) => Ok((rise, fall)),
            Some(_) => bail!("{} arc {input} to {output} of {} lacks cell_rise or cell_fall", kind.liberty(), cell.name),
            None => bail!("{input} to {output} of {} has no {} arc", cell.name, kind.liberty()),
        }
    };
    let combinational = find(TimingType::Combinational);
    let three_state = find(TimingType::ThreeStateEnable).is_some() || find(TimingType::ThreeStateDisable).is_some();
    if combinational.is_some() && three_state {
        bail!("{input} to {output} of {} has both combinational and three-state arcs, which one specify path cannot hold", cell.name);
    }
    if !three_state {
        return match combinational {
            Some((Some(rise), Some(fall))) => Ok(format!("({}, {})", nanoseconds(rise), nanoseconds(fall))),
            Some((Some(only), None) | (None, Some(only))) => Ok(nanoseconds(only)),
            _ => bail!("arc {input} to {output} of {} has no delay table", cell.name),
        };
    }

    // Repeat the enable delays as 01 and 10, because a control pin has no plain edge of its
    // own and sign-off wants every delay inside the range of its own tables
    let (enable_rise, enable_fall) = both(TimingType::ThreeStateEnable)?;
    let (disable_rise, disable_fall) = both(TimingType::ThreeStateDisable)?;
    let order = [enable_rise, enable_fall, disable_rise, enable_rise, disable_fall, enable_fall];
    Ok(format!("({})", order.map(nanoseconds).join(", ")))
}

/// A functional Verilog module of a cell, with a specify block whose delays come from its tables.
/// Every library shares one model of a cell, so give the fresh view (no shift).
pub fn verilog_model(cell: &CellView) -> Result<String> {
    if cell.pins.is_empty() {
        bail!("{} has no signal pins", cell.name);
    }
    let inputs: Vec<&str> = cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.as_str()).collect();
    let mut text = String::new();

    // Declare ports
    writeln!(text, "// {} model, generated by jostle from its Liberty function", cell.name)?;
    writeln!(
        text,
        "// Path delays of the fresh tables at the index point nearest {} ns input slew and {} pF load",
        super::writer::number(SPECIFY_SLEW * 1e9),
        super::writer::number(SPECIFY_LOAD * 1e12)
    )?;
    writeln!(text, "`timescale 1ns/1ps")?;
    let ports: Vec<String> = cell.pins.iter().map(|pin| identifier(&pin.name)).collect();
    writeln!(text, "module {} ({});", identifier(&cell.name), ports.join(", "))?;
    for pin in &cell.pins {
        let direction = match pin.direction {
            Direction::Input => "input",
            Direction::Output => "output",
        };
        writeln!(text, "    {direction} {};", identifier(&pin.name))?;
    }
    text.push('\n');

    // Assign outputs
    let parsed = |source: &str, pin: &str, what: &str| -> Result<Function> {
        let function = parse_function(source).map_err(|error| anyhow!("{} pin {pin}: {what}: {error}", cell.name))?;
        if let Some(stranger) = function.pins().into_iter().find(|name| !inputs.contains(&name.as_str())) {
            bail!("{what} {source:?} of {} pin {pin} names {stranger}, which is not an input", cell.name);
        }
        Ok(function)
    };
    for pin in cell.pins.iter().filter(|pin| pin.direction == Direction::Output) {
        let source = pin.function.as_deref().ok_or_else(|| anyhow!("output {} of {} has no function", pin.name, cell.name))?;
        let function = parsed(source, &pin.name, "function")?;
        match &pin.three_state {
            Some(control) => {
                let control = parsed(control, &pin.name, "three_state")?;
                writeln!(text, "    assign {} = ({}) ? 1'bz : ({});", identifier(&pin.name), control.verilog(), function.verilog())?;
            }
            None => writeln!(text, "    assign {} = {};", identifier(&pin.name), function.verilog())?,
        }
    }

    // Check that each three-state arc ends on an output that its pin turns off
    for arc in &cell.arcs {
        super::writer::check_control(cell, arc).map_err(|error| anyhow!("{} arc {} to {} of {}: {error}", arc.timing_type.liberty(), arc.related_pin, arc.pin, cell.name))?;
    }

    // Add path delays
    let paths = path_delays(&cell.arcs);
    let mut pairs: Vec<(&str, &str)> = Vec::new();
    for ((input, output, _), ..) in &paths {
        if !pairs.contains(&(input.as_str(), output.as_str())) {
            pairs.push((input, output));
        }
    }
    if !pairs.is_empty() {
        writeln!(text, "\n    specify")?;
        for (input, output) in pairs {
            let delays = specify_delays(cell, input, output, &paths)?;
            writeln!(text, "        ({} => {}) = {delays};", identifier(input), identifier(output))?;
        }
        writeln!(text, "    endspecify")?;
    }
    writeln!(text, "endmodule")?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{PgPin, PinView, Sense, TimingType};
    use std::path::PathBuf;
    use std::process::Command;

    fn pin(name: &str, direction: Direction, function: Option<&str>) -> PinView {
        PinView {
            name: name.into(),
            direction,
            function: function.map(String::from),
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            max_transition: None,
            three_state: None,
        }
    }

    fn table(scale: f64) -> Table {
        Table { slew: vec![1e-11, 1e-10, 1e-9], load: vec![1e-15, 1e-14, 1e-13], values: (0..3).map(|i| (0..3).map(|j| scale * (1 + i + 3 * j) as f64).collect()).collect() }
    }

    fn arc(related: &str, output: &str) -> ArcView {
        ArcView {
            related_pin: related.into(),
            pin: output.into(),
            sense: Sense::NegativeUnate,
            timing_type: TimingType::Combinational,
            when: None,
            cell_rise: table(1e-11),
            cell_fall: table(2e-11),
            rise_transition: table(1e-11),
            fall_transition: table(1e-11),
        }
    }

    fn cell(name: &str, inputs: &[&str], output: &str, function: &str) -> CellView {
        let mut pins: Vec<PinView> = inputs.iter().map(|name| pin(name, Direction::Input, None)).collect();
        pins.push(pin(output, Direction::Output, Some(function)));
        CellView {
            name: name.into(),
            area: 1.0,
            footprint: None,
            pg_pins: vec![PgPin { name: "VPWR".into(), pg_type: "primary_power".into() }],
            pins,
            arcs: inputs.iter().map(|input| arc(input, output)).collect(),
            dont_use: false,
        }
    }

    fn folder(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-liberty-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Run every input vector of a model in Icarus and compare its output with the parsed function
    /// and with the truth table written out here.
    fn check_truth_table(cell: &CellView, truth: fn(&[bool]) -> bool) {
        let model = verilog_model(cell).unwrap();
        eprintln!("{model}");
        let inputs: Vec<&str> = cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.as_str()).collect();
        let output = cell.pins.iter().find(|pin| pin.direction == Direction::Output).unwrap();
        let function = parse_function(output.function.as_deref().unwrap()).unwrap();
        let connections: Vec<String> = inputs.iter().enumerate().map(|(bit, name)| format!(".{name}(vector[{bit}])")).collect();
        let bench = format!(
            "`timescale 1ns/1ps\nmodule bench;\n    reg [{width}:0] vector;\n    wire out;\n    {name} dut({ports}, .{output}(out));\n    integer code;\n    initial begin\n        for (code = 0; code < {count}; code = code + 1) begin\n            vector = code;\n            #1 $display(\"ROW %b %b\", vector, out);\n        end\n    end\nendmodule\n",
            width = inputs.len() - 1,
            name = cell.name,
            ports = connections.join(", "),
            output = output.name,
            count = 1 << inputs.len(),
        );
        let folder = folder(&cell.name);
        std::fs::write(folder.join("model.v"), &model).unwrap();
        std::fs::write(folder.join("bench.v"), bench).unwrap();
        let compiled = Command::new("iverilog").args(["-g2012", "-o", "bench.vvp", "bench.v", "model.v"]).current_dir(&folder).output().expect("iverilog must be on PATH");
        assert!(compiled.status.success(), "iverilog failed: {}", String::from_utf8_lossy(&compiled.stderr));
        let run = Command::new("vvp").args(["-n", "bench.vvp"]).current_dir(&folder).output().expect("vvp must be on PATH");
        let stdout = String::from_utf8_lossy(&run.stdout);
        let rows: Vec<&str> = stdout.lines().filter(|line| line.starts_with("ROW ")).collect();
        assert_eq!(rows.len(), 1 << inputs.len(), "vvp printed: {stdout}");
        for row in rows {
            let words: Vec<&str> = row.split_whitespace().collect();
            let levels: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(bit, name)| (name.to_string(), words[1].as_bytes()[inputs.len() - 1 - bit] == b'1')).collect();
            let vector: Vec<bool> = inputs.iter().map(|name| levels[*name]).collect();
            assert_eq!(function.eval(&levels).unwrap(), truth(&vector), "parsed function of {} at {levels:?}", cell.name);
            let expected = if truth(&vector) { "1" } else { "0" };
            eprintln!("{}: inputs {} out {} expected {expected}", cell.name, words[1], words[2]);
            assert_eq!(words[2], expected, "{} at {:?}", cell.name, levels);
        }
        std::fs::remove_dir_all(folder).ok();
    }

    #[test]
    fn nand3_and_buf_models_follow_their_functions() {
        check_truth_table(&cell("sky130_fd_sc_hd__nand3_1", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"), |v| !(v[0] && v[1] && v[2]));
        check_truth_table(&cell("sky130_fd_sc_hd__buf_1", &["A"], "X", "(A)"), |v| v[0]);
        check_truth_table(&cell("jostle_test_mux", &["A0", "A1", "S"], "Y", "A0 S' + A1*S"), |v| if v[2] { v[1] } else { v[0] });
        check_truth_table(&cell("jostle_test_or", &["CLK", "IN0", "IN1", "IN2"], "OUT", "CLK & (IN0 | IN1 | IN2)"), |v| v[0] && (v[1] || v[2] || v[3]));
        check_truth_table(&cell("jostle_test_xnor", &["A", "B", "C"], "Y", "!(A ^ B) & C"), |v| (v[0] == v[1]) && v[2]);
    }

    #[test]
    fn functions_parse_with_every_operator() {
        let levels = |a: bool, b: bool, c: bool| -> BTreeMap<String, bool> { [("A", a), ("B", b), ("C", c)].iter().map(|(k, v)| (k.to_string(), *v)).collect() };
        assert_eq!(parse_function("A B' + C").unwrap(), parse_function("(A & !B) | C").unwrap());
        assert_eq!(parse_function("A ^ B & C").unwrap(), parse_function("(A ^ B) & C").unwrap());
        assert_eq!(parse_function("A*B").unwrap(), parse_function("A&B").unwrap());
        assert_eq!(parse_function("!(A|B)").unwrap().verilog(), "~(A | B)");
        assert_eq!(parse_function("(!A) | (!B) | (!C)").unwrap().verilog(), "~A | ~B | ~C");
        assert_eq!(parse_function("A&!B").unwrap().liberty(), "A&!B");
        assert_eq!(parse_function("A (B + 1)").unwrap().verilog(), "A & (B | 1'b1)");
        let xnor = parse_function("!(A ^ B)").unwrap();
        assert!(xnor.eval(&levels(true, true, false)).unwrap() && !xnor.eval(&levels(true, false, false)).unwrap());
        assert_eq!(parse_function("A^B^C").unwrap().eval(&levels(true, true, true)).unwrap(), true);
        assert!(parse_function("Z").unwrap().eval(&levels(true, true, true)).is_err());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A &", "(A | B", "A | B)", "A $ B", "A | | B", "2A", "!", "()"] {
            assert!(parse_function(text).is_err(), "{text:?} parsed");
        }
        let mut bad = cell("jostle_test_bad", &["A"], "Y", "(A");
        assert!(verilog_model(&bad).is_err());
        bad.pins[1].function = Some("A & B".into());
        assert!(verilog_model(&bad).unwrap_err().to_string().contains("B"));
        bad.pins[1].function = None;
        assert!(verilog_model(&bad).is_err());
    }

    #[test]
    fn specify_takes_the_typical_entry_of_the_slower_arc() {
        let mut nand = cell("jostle_test_nand", &["A", "B"], "Y", "!(A&B)");
        let mut slower = arc("A", "Y");
        slower.when = Some("B".into());
        slower.cell_rise = table(3e-11);
        nand.arcs.push(slower.clone());
        let model = verilog_model(&nand).unwrap();
        // The entry at 10 ps and 1 fF is 1 unit, so 0.03 ns for the slower rise and 0.02 ns for the fall
        assert!(model.contains("(A => Y) = (0.0300, 0.0200);"), "{model}");
        assert!(model.contains("(B => Y) = (0.0100, 0.0200);"), "{model}");

        // Swap the order of the arcs and expect the same largest entry
        nand.arcs.swap(0, 2);
        assert!(verilog_model(&nand).unwrap().contains("(A => Y) = (0.0300, 0.0200);"));
        slower.cell_rise = table(0.5e-11);
        nand.arcs[0] = slower;
        assert!(verilog_model(&nand).unwrap().contains("(A => Y) = (0.0100, 0.0200);"));
    }

    #[test]
    fn nearest_index_takes_the_lower_on_a_tie() {
        assert_eq!(nearest(&[1.0, 3.0], 2.0), Some(0));
        assert_eq!(nearest(&[1.0, 2.9], 2.0), Some(1));
        assert_eq!(nearest(&[1.1, 3.0], 2.0), Some(0));
        assert_eq!(nearest(&[5.0, 6.0, 7.0], 2.0), Some(0));
        assert_eq!(nearest(&[-3.0, -2.0], 2.0), Some(1));
        assert_eq!(nearest(&[], 2.0), None);
    }

    #[test]
    fn specify_takes_the_entry_nearest_twenty_picoseconds_and_five_femtofarads() {
        // Each axis has its nearer value below or above the typical point
        let below_slew = [15e-12, 30e-12];
        let above_slew = [5e-12, 25e-12];
        let below_load = [4e-15, 10e-15];
        let above_load = [1e-15, 6e-15];
        let cases = [(below_slew, below_load, 0, 0), (below_slew, above_load, 0, 1), (above_slew, below_load, 1, 0), (above_slew, above_load, 1, 1)];
        for (slew, load, row, column) in cases {
            // Four corners that all differ, and rise and fall tables that differ too
            let rise = Table { slew: slew.to_vec(), load: load.to_vec(), values: vec![vec![11e-12, 12e-12], vec![21e-12, 22e-12]] };
            let fall = Table { values: rise.values.iter().map(|line| line.iter().map(|value| value + 100e-12).collect()).collect(), ..rise.clone() };
            let mut inverter = cell("jostle_test_inv", &["A"], "Y", "!A");
            inverter.arcs[0].cell_rise = rise.clone();
            inverter.arcs[0].cell_fall = fall.clone();
            let model = verilog_model(&inverter).unwrap();
            let expected = format!("(A => Y) = ({:.4}, {:.4});", rise.values[row][column] * 1e9, fall.values[row][column] * 1e9);
            eprintln!("slews {slew:?}, loads {load:?}: expect {expected}");
            assert!(model.contains(&expected), "{model}");
            assert_eq!(typical(&rise), Some(rise.values[row][column]));

            // Mirror the values and expect the mirrored entry
            let mut flipped = rise.clone();
            flipped.values.reverse();
            flipped.values.iter_mut().for_each(|line| line.reverse());
            assert_eq!(typical(&flipped), Some(rise.values[1 - row][1 - column]));
        }

        // On the kit's slew index the nearest point is the second, 23 ps
        let slew = crate::char::grid::SLEW_INDEX.to_vec();
        let load = crate::char::grid::load_index(0.1666e-12).unwrap();
        let column = nearest(&load, SPECIFY_LOAD).unwrap();
        eprintln!("load index {load:?}, nearest 5 fF at {column}");
        assert!(load[column] < SPECIFY_LOAD * 1.6 && load[column] > SPECIFY_LOAD / 1.6);
        let values: Vec<Vec<f64>> = (0..slew.len()).map(|i| (0..load.len()).map(|j| 1e-12 * (10 * i + j) as f64).collect()).collect();
        assert_eq!(typical(&Table { slew, load, values }), Some(1e-12 * (10 + column) as f64));
        assert_eq!(typical(&Table::default()), None);
    }

    /// A cell like ebufn_2 whose typical delays all differ: 11 and 12 ps from A, 31 and 32 ps
    /// to turn Z on (rise, fall), 41 and 42 ps to turn it off (from 0, from 1).
    fn ebufn() -> CellView {
        let mut ebufn = cell("jostle_test_ebufn_2", &["A", "TE_B"], "Z", "(A)");
        ebufn.pins[2].three_state = Some("(TE_B)".into());
        let mut data = arc("A", "Z");
        data.cell_rise = table(1.1e-11);
        data.cell_fall = table(1.2e-11);
        let mut enable = arc("TE_B", "Z");
        enable.timing_type = TimingType::ThreeStateEnable;
        enable.cell_rise = table(3.1e-11);
        enable.cell_fall = table(3.2e-11);
        let mut disable = arc("TE_B", "Z");
        disable.timing_type = TimingType::ThreeStateDisable;
        disable.cell_rise = table(4.1e-11);
        disable.cell_fall = table(4.2e-11);
        disable.rise_transition = table(1e-11);
        disable.fall_transition = table(1e-11);
        ebufn.arcs = vec![data, enable, disable];
        ebufn
    }

    /// Drive a three-state model through every change of A and TE_B in Icarus with its specify
    /// delays, and check the level of Z after each step and, where given, the delay of each change.
    fn simulate_three_state(cell: &CellView, test: &str, delays: Option<[f64; 6]>) {
        let model = verilog_model(cell).unwrap();
        eprintln!("{model}");

        // Step through (A, TE_B, Z at the end, index of the expected delay)
        let steps = [(0, 1, "z", None), (0, 0, "0", Some(0)), (1, 0, "1", Some(1)), (1, 1, "z", Some(2)), (1, 0, "1", Some(3)), (0, 0, "0", Some(4)), (0, 1, "z", Some(5)), (1, 1, "z", None)];
        let mut stimulus = String::new();
        for (a, te_b, ..) in steps {
            stimulus.push_str(&format!("        A = {a}; TE_B = {te_b};\n        #4 $display(\"STEP %b %b %b\", A, TE_B, Z);\n        #1;\n"));
        }
        let bench = format!(
            "`timescale 1ns/1ps\nmodule bench;\n    reg A, TE_B;\n    wire Z;\n    {} dut(.A(A), .TE_B(TE_B), .Z(Z));\n    always @(Z) $display(\"CHANGE %0.4f %b\", $realtime, Z);\n    initial begin\n{stimulus}    end\nendmodule\n",
            cell.name
        );
        let folder = folder(test);
        std::fs::write(folder.join("model.v"), &model).unwrap();
        std::fs::write(folder.join("bench.v"), bench).unwrap();
        let compiled = Command::new("iverilog").args(["-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "model.v"]).current_dir(&folder).output().expect("iverilog must be on PATH");
        let messages = format!("{}{}", String::from_utf8_lossy(&compiled.stdout), String::from_utf8_lossy(&compiled.stderr));
        assert!(compiled.status.success() && messages.trim().is_empty(), "iverilog: {messages}");
        let run = Command::new("vvp").args(["-n", "bench.vvp"]).current_dir(&folder).output().expect("vvp must be on PATH");
        let stdout = String::from_utf8_lossy(&run.stdout);
        assert!(run.status.success(), "vvp failed: {stdout}");

        // Check the level after each step
        let levels: Vec<&str> = stdout.lines().filter(|line| line.starts_with("STEP ")).collect();
        assert_eq!(levels.len(), steps.len(), "vvp printed: {stdout}");
        for (line, (a, te_b, z, _)) in levels.iter().zip(steps) {
            eprintln!("{line}, expected Z {z}");
            assert_eq!(*line, format!("STEP {a} {te_b} {z}"));
        }

        // Check the time of each change
        let changes: Vec<(f64, &str)> = stdout
            .lines()
            .filter_map(|line| line.strip_prefix("CHANGE "))
            .map(|change| change.split_once(' ').map(|(time, level)| (time.parse().unwrap(), level)).unwrap())
            .filter(|(time, _)| *time >= 5.0)
            .collect();
        let expected: Vec<usize> = steps.iter().filter_map(|step| step.3).collect();
        assert_eq!(changes.len(), expected.len(), "vvp printed: {stdout}");
        if let Some(delays) = delays {
            for ((time, level), (step, (.., z, index))) in changes.iter().zip(steps.iter().enumerate().filter(|(_, step)| step.3.is_some())) {
                let delay = time - 5.0 * step as f64;
                eprintln!("step {step}: Z to {level} after {delay:.4} ns, expected {:.4} ns", delays[index.unwrap()]);
                assert_eq!(level, z);
                assert!((delay - delays[index.unwrap()]).abs() < 0.5e-3, "step {step}: delay {delay} ns");
            }
        }
        std::fs::remove_dir_all(folder).ok();
    }

    #[test]
    fn three_state_model_turns_off_and_takes_six_delays() {
        let mut ebufn = ebufn();
        let model = verilog_model(&ebufn).unwrap();
        println!("assign and specify lines of {}", ebufn.name);
        assert!(model.contains("    assign Z = (TE_B) ? 1'bz : (A);\n"), "{model}");
        assert!(model.contains("        (A => Z) = (0.0110, 0.0120);\n"), "{model}");
        assert!(model.contains("        (TE_B => Z) = (0.0310, 0.0320, 0.0410, 0.0310, 0.0420, 0.0320);\n"), "{model}");
        assert_eq!(model.matches("=>").count(), 2);

        println!("the order of the arcs does not matter");
        ebufn.arcs.swap(1, 2);
        assert_eq!(verilog_model(&ebufn).unwrap(), model);

        println!("Icarus: Z is off while TE_B is high and follows A while it is low, with delays in the order 0z to z0");
        // Z changes to 0 (enable), 1 (A), z (disable from 1), 1 (enable), 0 (A), z (disable from 0)
        simulate_three_state(&ebufn, "three-state", Some([0.032, 0.011, 0.042, 0.031, 0.012, 0.041]));

        println!("an active-low control gives an inverted condition");
        let mut einvp = ebufn.clone();
        einvp.pins[2].three_state = Some("!TE".into());
        einvp.pins[1].name = "TE".into();
        einvp.arcs.iter_mut().filter(|arc| arc.related_pin == "TE_B").for_each(|arc| arc.related_pin = "TE".into());
        let model = verilog_model(&einvp).unwrap();
        assert!(model.contains("    assign Z = (~TE) ? 1'bz : (A);\n"), "{model}");
        assert!(model.contains("        (TE => Z) = (0.0310, 0.0320, 0.0410, 0.0310, 0.0420, 0.0320);\n"), "{model}");
    }

    #[test]
    fn negative_disable_delay_is_written_as_it_is() {
        let mut ebufn = ebufn();
        ebufn.arcs[2].cell_rise = table(-0.5e-11);
        let model = verilog_model(&ebufn).unwrap();
        println!("a disable delay of -5 ps stays negative");
        assert!(model.contains("        (TE_B => Z) = (0.0310, 0.0320, -0.0050, 0.0310, 0.0420, 0.0320);\n"), "{model}");
        println!("Icarus compiles it with no message and Z keeps its levels");
        simulate_three_state(&ebufn, "negative-disable", None);
    }

    #[test]
    fn three_state_arcs_without_their_control_fail() {
        type Edit = fn(&mut CellView);
        let cases: [(&str, Edit); 6] = [
            ("no three_state_disable arc", |cell| cell.arcs.truncate(2)),
            ("no three_state_enable arc", |cell| {
                cell.arcs.remove(1);
            }),
            ("Z is not a three-state output", |cell| cell.pins[2].three_state = None),
            ("A is not named in three_state", |cell| cell.arcs[2].related_pin = "A".into()),
            ("both combinational and three-state", |cell| cell.arcs.push(arc("TE_B", "Z"))),
            ("names EN, which is not an input", |cell| cell.pins[2].three_state = Some("EN".into())),
        ];
        for (expected, edit) in cases {
            let mut cell = ebufn();
            edit(&mut cell);
            let error = verilog_model(&cell).err().unwrap_or_else(|| panic!("{expected}: written")).to_string();
            println!("{expected}: {error}");
            assert!(error.contains(expected), "expected {expected:?} in {error}");
        }
    }

    #[test]
    fn model_names_its_delay_point() {
        let model = verilog_model(&cell("jostle_test_buf", &["A"], "X", "A")).unwrap();
        assert!(model.contains("nearest 0.02 ns input slew and 0.005 pF load"), "{model}");
    }
}
