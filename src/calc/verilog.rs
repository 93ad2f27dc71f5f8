// Mapped netlist reader

use anyhow::{anyhow, Context, Error, Result};
use std::collections::HashMap;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub file: String,
    pub module: String,
    /// ports in declaration order, one entry per bit, e.g. "a[3]"
    pub ports: Vec<Port>,
    /// every bit net, ports included, canonical names
    pub nets: Vec<String>,
    /// one entry per bit: target net, source
    pub assigns: Vec<Assign>,
    pub instances: Vec<Instance>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Source {
    Net(String),
    Constant(bool),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Assign {
    pub target: String,
    pub source: Source,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<(String, Option<Source>)>,
    pub line: usize,
}

/// Read a netlist file.
pub fn read(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Parse the text of a netlist; `file` names it in errors.
pub fn parse(text: &str, file: &str) -> Result<Netlist> {
    let tokens = lex(text, file)?;
    let mut parser = Parser { tokens, at: 0, file, module: "" };
    let module = parser.module()?;
    module.resolve(file)
}

// Tokens

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Word,
    Escaped,
    Number,
    Constant,
    Symbol,
    End,
}

#[derive(Clone, Copy, Debug)]
struct Token<'a> {
    kind: Kind,
    /// the text as written, without the backslash of an escaped name
    text: &'a str,
    line: usize,
}

fn lex<'a>(text: &'a str, file: &str) -> Result<Vec<Token<'a>>> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut at = 0;
    let mut line = 1;
    while at < bytes.len() {
        let start = at;
        let kind = match bytes[at] {
            b'\n' => {
                line += 1;
                at += 1;
                continue;
            }
            byte if byte.is_ascii_whitespace() => {
                at += 1;
                continue;
            }

            // Comments
            b'/' if bytes.get(at + 1) == Some(&b'/') => {
                while at < bytes.len() && bytes[at] != b'\n' {
                    at += 1;
                }
                continue;
            }
            b'/' if bytes.get(at + 1) == Some(&b'*') => {
                let Some(length) = text[at + 2..].find("*/") else {
                    return Err(anyhow!("{file}:{line}: comment is not closed before the end of the file"));
                };
                let end = at + 2 + length + 2;
                line += bytes[at..end].iter().filter(|&&byte| byte == b'\n').count();
                at = end;
                continue;
            }

            // Escaped name, ended by white space
            b'\\' => {
                at += 1;
                while at < bytes.len() && !bytes[at].is_ascii_whitespace() {
                    at += 1;
                }
                if at == start + 1 {
                    return Err(anyhow!("{file}:{line}: backslash with no name after it"));
                }
                tokens.push(Token { kind: Kind::Escaped, text: &text[start + 1..at], line });
                continue;
            }

            byte if byte.is_ascii_alphabetic() || byte == b'_' => {
                while at < bytes.len() && (bytes[at].is_ascii_alphanumeric() || bytes[at] == b'_' || bytes[at] == b'$') {
                    at += 1;
                }
                Kind::Word
            }

            // Number, or the size of a sized constant
            byte if byte.is_ascii_digit() => {
                while at < bytes.len() && (bytes[at].is_ascii_digit() || bytes[at] == b'_') {
                    at += 1;
                }
                let mut quote = at;
                while quote < bytes.len() && (bytes[quote] == b' ' || bytes[quote] == b'\t') {
                    quote += 1;
                }
                if bytes.get(quote) == Some(&b'\'') {
                    at = constant_end(bytes, quote);
                    Kind::Constant
                } else {
                    Kind::Number
                }
            }
            b'\'' => {
                at = constant_end(bytes, at);
                Kind::Constant
            }

            _ => {
                at += text[at..].chars().next().map_or(1, char::len_utf8);
                Kind::Symbol
            }
        };
        tokens.push(Token { kind, text: &text[start..at], line });
    }

    // Place the end on the last line that holds text
    let last = if text.ends_with('\n') { line - 1 } else { line };
    tokens.push(Token { kind: Kind::End, text: "", line: last.max(1) });
    Ok(tokens)
}

/// End of a constant whose quote is at `quote`: base letters, blanks, then digits.
fn constant_end(bytes: &[u8], quote: usize) -> usize {
    let mut at = quote + 1;
    while at < bytes.len() && matches!(bytes[at], b's' | b'S') {
        at += 1;
    }
    if at < bytes.len() && bytes[at].is_ascii_alphabetic() {
        at += 1;
    }
    while at < bytes.len() && (bytes[at] == b' ' || bytes[at] == b'\t') {
        at += 1;
    }
    while at < bytes.len() && (bytes[at].is_ascii_alphanumeric() || bytes[at] == b'_' || bytes[at] == b'?') {
        at += 1;
    }
    at
}

/// Bits of a sized constant, most significant first.
fn constant_bits(text: &str) -> std::result::Result<Vec<bool>, String> {
    let (size, value) = text.split_once('\'').unwrap_or(("", text));
    let size: String = size.trim().chars().filter(|&c| c != '_').collect();
    if size.is_empty() {
        return Err(format!("unsized constant {text}; give it a size, as in 1'b0"));
    }
    let width = match size.parse::<usize>() {
        Ok(width) if (1..=MAX_WIDTH).contains(&width) => width,
        _ => return Err(format!("constant {text} has a size outside 1 to {MAX_WIDTH}")),
    };
    let value = value.trim_start_matches(['s', 'S']);
    let mut chars = value.chars();
    let base = chars.next().map(|c| c.to_ascii_lowercase());
    let digits: Vec<char> = chars.as_str().trim().chars().filter(|&c| c != '_').collect();
    if digits.is_empty() {
        return Err(format!("constant {text} has no digits"));
    }
    if digits.iter().any(|c| matches!(c, 'x' | 'X' | 'z' | 'Z' | '?')) {
        return Err(format!("constant {text} holds x or z bits, which a mapped netlist cannot use"));
    }

    // Collect the bits from the least significant end
    let mut bits: Vec<bool> = Vec::new();
    match base {
        Some('b') | Some('o') | Some('h') => {
            let (radix, step) = match base {
                Some('b') => (2, 1),
                Some('o') => (8, 3),
                _ => (16, 4),
            };
            for &digit in digits.iter().rev() {
                let Some(value) = digit.to_digit(radix) else {
                    return Err(format!("constant {text} has a bad digit {digit:?}"));
                };
                bits.extend((0..step).map(|bit| value >> bit & 1 == 1));
            }
        }
        Some('d') => {
            let decimal: String = digits.iter().collect();
            let Ok(mut value) = decimal.parse::<u128>() else {
                return Err(format!("constant {text} is not a decimal number that fits 128 bits"));
            };
            while value > 0 {
                bits.push(value & 1 == 1);
                value >>= 1;
            }
        }
        _ => return Err(format!("constant {text} has no base b, o, d or h")),
    }
    if bits.iter().skip(width).any(|&bit| bit) {
        return Err(format!("constant {text} does not fit in {width} bits"));
    }
    bits.resize(width, false);
    bits.reverse();
    Ok(bits)
}

const MAX_WIDTH: usize = 1 << 20;

/// Reserved words of Verilog-2005 that a mapped netlist has no use for.
const KEYWORDS: [&str; 96] = [
    "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex", "casez", "cell", "cmos", "config", "deassign", "default", "defparam", "design", "disable", "edge", "else", "end", "endcase", "endconfig", "endfunction", "endgenerate", "endmodule", "endprimitive", "endspecify", "endtable", "endtask", "event", "for", "force", "forever", "fork", "function", "generate", "genvar", "highz0", "highz1", "if", "ifnone", "incdir", "include", "initial", "inout", "input", "instance", "integer", "join", "large", "liblist", "library", "localparam", "macromodule", "medium", "module", "nand", "negedge", "nmos", "nor", "noshowcancelled", "not", "notif0", "notif1", "or", "output", "parameter", "pmos", "posedge", "primitive", "pull0", "pull1", "pulldown", "pullup", "real", "realtime", "reg", "release", "repeat", "signed", "specify", "specparam", "supply0", "supply1", "task", "time", "tran", "tri", "tri0", "tri1", "wait", "wire", "while", "xor",
];

fn keyword(token: &Token) -> bool {
    token.kind == Kind::Word && KEYWORDS.contains(&token.text)
}

fn describe(token: &Token) -> String {
    match token.kind {
        Kind::End => "the end of the file".to_string(),
        Kind::Escaped => format!("'\\{}'", token.text),
        _ => format!("'{}'", token.text),
    }
}

// Statements as written

#[derive(Clone, Copy, Debug, PartialEq)]
enum Select {
    Whole,
    Bit(i64),
    Slice(i64, i64),
}

#[derive(Clone, Debug)]
enum Part<'a> {
    Net { name: &'a str, select: Select, line: usize },
    Constant(Vec<bool>),
}

struct Declaration<'a> {
    name: &'a str,
    range: Option<(i64, i64)>,
    direction: Option<Direction>,
    wire: bool,
    line: usize,
}

struct Written<'a> {
    left: Vec<Part<'a>>,
    right: Vec<Part<'a>>,
    line: usize,
}

/// Pin, its net if any, and the line of the pin.
type Connection<'a> = (&'a str, Option<Vec<Part<'a>>>, usize);

struct Placed<'a> {
    name: &'a str,
    cell: &'a str,
    connections: Vec<Connection<'a>>,
    line: usize,
}

struct Module<'a> {
    name: &'a str,
    line: usize,
    /// port names of the header, with their lines
    header: Vec<(&'a str, usize)>,
    declarations: Vec<Declaration<'a>>,
    declared: HashMap<&'a str, usize>,
    assigns: Vec<Written<'a>>,
    instances: Vec<Placed<'a>>,
}

// Parser

struct Parser<'a, 'f> {
    tokens: Vec<Token<'a>>,
    at: usize,
    file: &'f str,
    module: &'a str,
}

impl<'a> Parser<'a, '_> {
    fn peek(&self) -> Token<'a> {
        self.tokens[self.at]
    }

    fn next(&mut self) -> Token<'a> {
        let token = self.tokens[self.at];
        if token.kind != Kind::End {
            self.at += 1;
        }
        token
    }

    fn is(&self, symbol: &str) -> bool {
        let token = self.peek();
        token.kind == Kind::Symbol && token.text == symbol
    }

    fn is_word(&self, word: &str) -> bool {
        let token = self.peek();
        token.kind == Kind::Word && token.text == word
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> Error {
        anyhow!("{}:{line}: {message}", self.file)
    }

    /// Error for the next token, placed on the line of the token before it,
    /// where the missing text belongs.
    fn unexpected(&self, expected: &str) -> Error {
        let token = self.peek();
        if token.kind == Kind::End {
            return if self.module.is_empty() {
                self.error(token.line, format!("the file ends where {expected} is expected"))
            } else {
                self.error(token.line, format!("the file ends inside module {} (expected {expected})", self.module))
            };
        }
        let line = if self.at > 0 { self.tokens[self.at - 1].line } else { token.line };
        if token.line == line {
            self.error(line, format!("expected {expected}, found {}", describe(&token)))
        } else {
            self.error(line, format!("expected {expected}, found {} on line {}", describe(&token), token.line))
        }
    }

    fn expect(&mut self, symbol: &str, expected: &str) -> Result<Token<'a>> {
        if self.is(symbol) { Ok(self.next()) } else { Err(self.unexpected(expected)) }
    }

    fn name(&mut self, what: &str) -> Result<(&'a str, usize)> {
        let token = self.peek();
        match token.kind {
            Kind::Escaped => {}
            Kind::Word if keyword(&token) => return Err(self.error(token.line, format!("keyword '{}' where {what} is expected", token.text))),
            Kind::Word => {}
            _ => return Err(self.unexpected(what)),
        }
        self.next();
        Ok((token.text, token.line))
    }

    fn integer(&mut self) -> Result<i64> {
        let negative = self.is("-");
        if negative {
            self.next();
        }
        let token = self.peek();
        if token.kind != Kind::Number {
            return Err(self.unexpected("an integer"));
        }
        self.next();
        let digits: String = token.text.chars().filter(|&c| c != '_').collect();
        let value: i64 = digits.parse().map_err(|_| self.error(token.line, format!("integer {} is too large", token.text)))?;
        Ok(if negative { -value } else { value })
    }

    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.is("[") {
            return Ok(None);
        }
        let open = self.next();
        let left = self.integer()?;
        self.expect(":", "':' in the range")?;
        let right = self.integer()?;
        self.expect("]", "']' after the range")?;
        if left.abs_diff(right) >= MAX_WIDTH as u64 {
            return Err(self.error(open.line, format!("range [{left}:{right}] is wider than {MAX_WIDTH} bits")));
        }
        Ok(Some((left, right)))
    }

    fn module(&mut self) -> Result<Module<'a>> {
        if !self.is_word("module") {
            return Err(self.unexpected("'module'"));
        }
        let start = self.next();
        let (name, _) = self.name("a module name")?;
        self.module = name;
        let mut module = Module { name, line: start.line, header: Vec::new(), declarations: Vec::new(), declared: HashMap::new(), assigns: Vec::new(), instances: Vec::new() };

        // Port list, plain names or declarations
        if self.is("(") {
            self.next();
            if self.is(")") {
                self.next();
            } else if ["input", "output", "inout"].iter().any(|word| self.is_word(word)) {
                self.ports_declared(&mut module)?;
            } else {
                loop {
                    let port = self.name("a port name")?;
                    module.header.push(port);
                    if self.is(",") {
                        self.next();
                    } else {
                        self.expect(")", "',' or ')' in the port list")?;
                        break;
                    }
                }
            }
        }
        self.expect(";", "';' after the port list")?;

        // Module items
        loop {
            let token = self.peek();
            match (token.kind, token.text) {
                (Kind::Word, "endmodule") => {
                    self.next();
                    break;
                }
                (Kind::Word, "input") => self.declaration(&mut module, Some(Direction::Input))?,
                (Kind::Word, "output") => self.declaration(&mut module, Some(Direction::Output))?,
                (Kind::Word, "inout") => self.declaration(&mut module, Some(Direction::Inout))?,
                (Kind::Word, "wire") => self.declaration(&mut module, None)?,
                (Kind::Word, "assign") => self.assign(&mut module)?,
                (Kind::Word, "module") => return Err(self.error(token.line, format!("module {name} is not closed before the next module starts"))),
                (Kind::Word, word) if keyword(&token) => return Err(self.error(token.line, format!("'{word}' is not allowed in a mapped netlist"))),
                (Kind::Word | Kind::Escaped, _) => self.instance(&mut module)?,
                _ => return Err(self.unexpected("a declaration, an assign, a cell instance or 'endmodule'")),
            }
        }

        // Only comments may follow
        let token = self.peek();
        match token.kind {
            Kind::End => Ok(module),
            Kind::Word if token.text == "module" => Err(self.error(token.line, format!("a second module follows module {name}; the netlist must hold one module"))),
            _ => Err(self.error(token.line, format!("{} after endmodule", describe(&token)))),
        }
    }

    /// Port list written as declarations, as in `(input [3:0] a, b, output y)`.
    fn ports_declared(&mut self, module: &mut Module<'a>) -> Result<()> {
        let mut current = None;
        loop {
            let direction = match self.peek().text {
                "input" if self.peek().kind == Kind::Word => Some(Direction::Input),
                "output" if self.peek().kind == Kind::Word => Some(Direction::Output),
                "inout" if self.peek().kind == Kind::Word => Some(Direction::Inout),
                _ => None,
            };
            if let Some(direction) = direction {
                self.next();
                self.qualifiers();
                current = Some((direction, self.range()?));
            }
            let Some((direction, range)) = current else {
                return Err(self.unexpected("'input', 'output' or 'inout'"));
            };
            let (name, line) = self.name("a port name")?;
            module.header.push((name, line));
            self.declare(module, name, line, Some(direction), range)?;
            if self.is(",") {
                self.next();
            } else {
                self.expect(")", "',' or ')' in the port list")?;
                return Ok(());
            }
        }
    }

    /// Skip `wire` and `signed` after a direction.
    fn qualifiers(&mut self) {
        for word in ["wire", "signed"] {
            if self.is_word(word) {
                self.next();
            }
        }
    }

    fn declaration(&mut self, module: &mut Module<'a>, direction: Option<Direction>) -> Result<()> {
        self.next();
        self.qualifiers();
        let range = self.range()?;
        loop {
            let (name, line) = self.name("a net name")?;
            self.declare(module, name, line, direction, range)?;
            if self.is(",") {
                self.next();
            } else {
                self.expect(";", "',' or ';' after the name")?;
                return Ok(());
            }
        }
    }

    fn declare(&self, module: &mut Module<'a>, name: &'a str, line: usize, direction: Option<Direction>, range: Option<(i64, i64)>) -> Result<()> {
        let Some(&index) = module.declared.get(name) else {
            module.declared.insert(name, module.declarations.len());
            module.declarations.push(Declaration { name, range, direction, wire: direction.is_none(), line });
            return Ok(());
        };
        let earlier = &mut module.declarations[index];
        if direction.is_some() && earlier.direction.is_some() {
            return Err(self.error(line, format!("port {name} is declared a second time (first on line {})", earlier.line)));
        }
        if direction.is_none() && earlier.wire {
            return Err(self.error(line, format!("wire {name} is declared a second time (first on line {})", earlier.line)));
        }
        if earlier.range != range {
            return Err(self.error(line, format!("{name} is declared as {} here and as {} on line {}", shape(range), shape(earlier.range), earlier.line)));
        }
        earlier.direction = earlier.direction.or(direction);
        earlier.wire |= direction.is_none();
        Ok(())
    }

    fn assign(&mut self, module: &mut Module<'a>) -> Result<()> {
        self.next();
        loop {
            let line = self.peek().line;
            let left = self.expression(false)?;
            self.expect("=", "'=' in the assign")?;
            let right = self.expression(true)?;
            module.assigns.push(Written { left, right, line });
            if self.is(",") {
                self.next();
            } else {
                self.expect(";", "';' after the assign")?;
                return Ok(());
            }
        }
    }

    /// A name, bit select, part select, concatenation or (on the right) sized constant.
    fn expression(&mut self, constants: bool) -> Result<Vec<Part<'a>>> {
        let token = self.peek();
        match token.kind {
            Kind::Symbol if token.text == "{" => {
                self.next();
                let after = self.tokens.get(self.at + 1).copied().unwrap_or(token);
                if matches!(self.peek().kind, Kind::Number | Kind::Constant) && after.kind == Kind::Symbol && after.text == "{" {
                    return Err(self.error(token.line, "replication is not allowed in a mapped netlist"));
                }
                let mut parts = Vec::new();
                loop {
                    parts.extend(self.expression(constants)?);
                    if self.is(",") {
                        self.next();
                    } else {
                        self.expect("}", "',' or '}' in the concatenation")?;
                        return Ok(parts);
                    }
                }
            }
            Kind::Word | Kind::Escaped => {
                let (name, line) = self.name("a net name")?;
                let select = if self.is("[") {
                    self.next();
                    let left = self.integer()?;
                    let select = if self.is(":") {
                        self.next();
                        Select::Slice(left, self.integer()?)
                    } else {
                        Select::Bit(left)
                    };
                    self.expect("]", "']' after the select")?;
                    select
                } else {
                    Select::Whole
                };
                Ok(vec![Part::Net { name, select, line }])
            }
            Kind::Constant if constants => {
                self.next();
                let bits = constant_bits(token.text).map_err(|message| self.error(token.line, message))?;
                Ok(vec![Part::Constant(bits)])
            }
            Kind::Constant => Err(self.error(token.line, format!("constant {} where a net to drive is expected", token.text))),
            Kind::Number => Err(self.error(token.line, format!("unsized number {}; give it a size, as in 1'b0", token.text))),
            _ => Err(self.unexpected("a net name, a select, a constant or a concatenation")),
        }
    }

    fn instance(&mut self, module: &mut Module<'a>) -> Result<()> {
        let (cell, _) = self.name("a cell name")?;
        loop {
            if self.is("#") {
                return Err(self.error(self.peek().line, format!("parameters on an instance of {cell} are not allowed in a mapped netlist")));
            }
            let (name, line) = self.name("an instance name")?;
            if self.is("[") {
                return Err(self.error(line, format!("instance array {name} is not allowed in a mapped netlist")));
            }
            self.expect("(", "'(' after the instance name")?;
            let connections = self.connections(name)?;
            module.instances.push(Placed { name, cell, connections, line });
            if self.is(",") {
                self.next();
            } else {
                self.expect(";", "';' after the instance")?;
                return Ok(());
            }
        }
    }

    fn connections(&mut self, instance: &str) -> Result<Vec<Connection<'a>>> {
        let mut connections: Vec<Connection<'a>> = Vec::new();
        if self.is(")") {
            self.next();
            return Ok(connections);
        }
        loop {
            if !self.is(".") {
                let token = self.peek();
                return Err(match token.kind {
                    Kind::Word | Kind::Escaped | Kind::Constant => self.error(token.line, format!("instance {instance} connects {} by position; connect every pin by name, as in .A(net)", describe(&token))),
                    _ => self.unexpected("'.' and a pin name"),
                });
            }
            self.next();
            let (pin, line) = self.name("a pin name")?;
            if connections.iter().any(|(earlier, _, _)| *earlier == pin) {
                return Err(self.error(line, format!("pin {pin} of instance {instance} is connected twice")));
            }
            self.expect("(", "'(' after the pin name")?;
            let net = if self.is(")") { None } else { Some(self.expression(true)?) };
            self.expect(")", "')' after the pin's net")?;
            connections.push((pin, net, line));
            if self.is(",") {
                self.next();
            } else {
                self.expect(")", "',' or ')' in the connections")?;
                return Ok(connections);
            }
        }
    }
}

fn shape(range: Option<(i64, i64)>) -> String {
    match range {
        Some((left, right)) => format!("[{left}:{right}]"),
        None => "a scalar".to_string(),
    }
}

fn bit_name(name: &str, index: i64) -> String {
    format!("{name}[{index}]")
}

/// Indices from `left` to `right`, both included.
fn span(left: i64, right: i64) -> Box<dyn Iterator<Item = i64>> {
    if left >= right { Box::new((right..=left).rev()) } else { Box::new(left..=right) }
}

// Bits and checks

impl<'a> Module<'a> {
    fn resolve(self, file: &str) -> Result<Netlist> {
        let error = |line: usize, message: String| anyhow!("{file}:{line}: {message}");

        // Bit nets of every declaration
        let mut nets = Vec::new();
        let mut owners: HashMap<String, usize> = HashMap::new();
        for (index, declaration) in self.declarations.iter().enumerate() {
            let bits: Vec<String> = match declaration.range {
                Some((left, right)) => span(left, right).map(|bit| bit_name(declaration.name, bit)).collect(),
                None => vec![declaration.name.to_string()],
            };
            for bit in bits {
                if let Some(&other) = owners.get(&bit) {
                    let earlier = &self.declarations[other];
                    return Err(error(declaration.line, format!("net {bit} of {} {} collides with net {bit} of {} {} on line {}", shape(declaration.range), declaration.name, shape(earlier.range), earlier.name, earlier.line)));
                }
                owners.insert(bit.clone(), index);
                nets.push(bit);
            }
        }

        // Ports in header order
        let mut ports = Vec::new();
        for &(name, line) in &self.header {
            let declaration = self.declared.get(name).map(|&index| &self.declarations[index]);
            let Some((declaration, direction)) = declaration.and_then(|declaration| Some((declaration, declaration.direction?))) else {
                return Err(error(line, format!("port {name} of module {} has no input, output or inout declaration", self.name)));
            };
            match declaration.range {
                Some((left, right)) => ports.extend(span(left, right).map(|bit| Port { name: bit_name(name, bit), direction, line: declaration.line })),
                None => ports.push(Port { name: name.to_string(), direction, line: declaration.line }),
            }
        }
        for declaration in &self.declarations {
            if declaration.direction.is_some() && !self.header.iter().any(|(name, _)| *name == declaration.name) {
                return Err(error(declaration.line, format!("{} is declared as a port but is not in the port list of module {} on line {}", declaration.name, self.name, self.line)));
            }
        }

        // One source per assigned bit
        let mut assigns = Vec::new();
        let mut driven: HashMap<String, usize> = HashMap::new();
        for written in &self.assigns {
            let left = self.bits(&written.left, file)?;
            let right = self.bits(&written.right, file)?;
            if left.len() != right.len() {
                return Err(error(written.line, format!("assign of {} bits from {} bits; the widths must match", left.len(), right.len())));
            }
            for (target, source) in left.into_iter().zip(right) {
                let Source::Net(target) = target else { unreachable!("constants are refused on the left") };
                if let Some(first) = driven.insert(target.clone(), written.line) {
                    return Err(error(written.line, format!("net {target} is assigned a second time (first on line {first})")));
                }
                assigns.push(Assign { target, source, line: written.line });
            }
        }

        // One bit per pin
        let mut instances = Vec::with_capacity(self.instances.len());
        let mut placed: HashMap<&str, usize> = HashMap::new();
        for instance in &self.instances {
            if let Some(first) = placed.insert(instance.name, instance.line) {
                return Err(error(instance.line, format!("instance name {} is used a second time (first on line {first})", instance.name)));
            }
            let mut connections = Vec::with_capacity(instance.connections.len());
            for (pin, parts, line) in &instance.connections {
                let source = match parts {
                    None => None,
                    Some(parts) => {
                        let mut bits = self.bits(parts, file)?;
                        if bits.len() != 1 {
                            return Err(error(*line, format!("pin {pin} of instance {} connects {} bits; a pin takes a single bit", instance.name, bits.len())));
                        }
                        bits.pop()
                    }
                };
                connections.push((pin.to_string(), source));
            }
            instances.push(Instance { name: instance.name.to_string(), cell: instance.cell.to_string(), connections, line: instance.line });
        }

        Ok(Netlist { file: file.to_string(), module: self.name.to_string(), ports, nets, assigns, instances })
    }

    /// Bits of an expression, most significant first.
    fn bits(&self, parts: &[Part], file: &str) -> Result<Vec<Source>> {
        let mut bits = Vec::new();
        for part in parts {
            let (name, select, line) = match part {
                Part::Constant(values) => {
                    bits.extend(values.iter().map(|&value| Source::Constant(value)));
                    continue;
                }
                Part::Net { name, select, line } => (*name, *select, *line),
            };
            let error = |message: String| anyhow!("{file}:{line}: {message}");
            let Some(declaration) = self.declared.get(name).map(|&index| &self.declarations[index]) else {
                return Err(error(format!("net {name} is not declared")));
            };
            let inside = |bit: i64, (left, right): (i64, i64)| left.min(right) <= bit && bit <= left.max(right);
            match (select, declaration.range) {
                (Select::Whole, None) => bits.push(Source::Net(name.to_string())),
                (Select::Whole, Some((left, right))) => bits.extend(span(left, right).map(|bit| Source::Net(bit_name(name, bit)))),
                (Select::Bit(bit) | Select::Slice(bit, _), None) => return Err(error(format!("{name} is a scalar, so [{bit}] cannot select from it"))),
                (Select::Bit(bit), Some(range)) => {
                    if !inside(bit, range) {
                        return Err(error(format!("bit {bit} is outside {name}{}", shape(Some(range)))));
                    }
                    bits.push(Source::Net(bit_name(name, bit)));
                }
                (Select::Slice(first, last), Some(range)) => {
                    if !inside(first, range) || !inside(last, range) {
                        return Err(error(format!("part [{first}:{last}] is outside {name}{}", shape(Some(range)))));
                    }
                    if first != last && (first > last) != (range.0 > range.1) {
                        return Err(error(format!("part [{first}:{last}] runs against the direction of {name}{}", shape(Some(range)))));
                    }
                    bits.extend(span(first, last).map(|bit| Source::Net(bit_name(name, bit))));
                }
            }
        }
        Ok(bits)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Command;

    fn net(name: &str) -> Option<Source> {
        Some(Source::Net(name.to_string()))
    }

    fn assigned(netlist: &Netlist) -> Vec<(String, Source)> {
        netlist.assigns.iter().map(|assign| (assign.target.clone(), assign.source.clone())).collect()
    }

    /// Parse a text that must fail, and check the place and words of the message.
    fn fails(text: &str, line: usize, words: &str) {
        let message = match parse(text, "bad.v") {
            Ok(_) => panic!("parsed without error, expected line {line} to fail with {words:?}:\n{text}"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("refused as expected: {message}");
        assert!(message.starts_with(&format!("bad.v:{line}: ")), "wrong place in {message:?}, expected line {line}");
        assert!(message.contains(words), "{message:?} does not say {words:?}");
    }

    // Written by Yosys write_verilog -noattr for tests/fixtures/c17.v
    const C17: &str = "/* Generated by Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0) */

module c17(N1, N2, N3, N6, N7, N22, N23);
  input N1;
  wire N1;
  input N2;
  wire N2;
  input N3;
  wire N3;
  input N6;
  wire N6;
  input N7;
  wire N7;
  output N22;
  wire N22;
  output N23;
  wire N23;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(N3),
    .B(N6),
    .Y(_2_)
  );
  sky130_fd_sc_hd__nand2_1 _5_ (
    .A(N2),
    .B(_2_),
    .Y(_3_)
  );
  sky130_fd_sc_hd__nand2_1 _6_ (
    .A(N7),
    .B(_2_),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _7_ (
    .A(_3_),
    .B(_0_),
    .Y(N23)
  );
  sky130_fd_sc_hd__nand2_1 _8_ (
    .A(N3),
    .B(N1),
    .Y(_1_)
  );
  sky130_fd_sc_hd__nand2_1 _9_ (
    .A(_3_),
    .B(_1_),
    .Y(N22)
  );
endmodule
";

    #[test]
    fn yosys_c17_reads_in_full() {
        let netlist = parse(C17, "c17.v").unwrap();
        eprintln!("{netlist:?}");
        assert_eq!(netlist.file, "c17.v");
        assert_eq!(netlist.module, "c17");
        let ports: Vec<(&str, Direction, usize)> = netlist.ports.iter().map(|port| (port.name.as_str(), port.direction, port.line)).collect();
        assert_eq!(ports, [("N1", Direction::Input, 4), ("N2", Direction::Input, 6), ("N3", Direction::Input, 8), ("N6", Direction::Input, 10), ("N7", Direction::Input, 12), ("N22", Direction::Output, 14), ("N23", Direction::Output, 16)]);
        assert_eq!(netlist.nets, ["N1", "N2", "N3", "N6", "N7", "N22", "N23", "_0_", "_1_", "_2_", "_3_"]);
        assert!(netlist.assigns.is_empty());
        assert_eq!(netlist.instances.len(), 6);
        let last = &netlist.instances[5];
        assert_eq!((last.name.as_str(), last.cell.as_str(), last.line), ("_9_", "sky130_fd_sc_hd__nand2_1", 47));
        assert_eq!(last.connections, [("A".to_string(), net("_3_")), ("B".to_string(), net("_1_")), ("Y".to_string(), net("N22"))]);
    }

    #[test]
    fn vectors_selects_concatenations_and_constants_expand_to_bits() {
        let text = "module top2(a, s, io, y, w, v);
  input [0:3] a;
  wire [0:3] a;
  input s;
  inout io;
  output [1:0] y;
  output [3:0] w;
  output [7:0] v;
  wire [15:0] k;
  wire [3:0] \\u0.d ;
  sky130_fd_sc_hd__mux2i_1 _0_ (.A0(a[3]), .A1(\\u0.d [1]), .S(s), .Y(w[2]));
  assign \\u0.d  = a;
  assign v = { a, 4'h5 };
  assign w[1:0] = a[0:1];
  assign y = w[3:2], w[3] = 1'b1;
  assign k = {4'b0101, 4'hf, 3'o7, 1'h0, 4'd9};
endmodule
";
        let netlist = parse(text, "top2.v").unwrap();
        let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(ports, ["a[0]", "a[1]", "a[2]", "a[3]", "s", "io", "y[1]", "y[0]", "w[3]", "w[2]", "w[1]", "w[0]", "v[7]", "v[6]", "v[5]", "v[4]", "v[3]", "v[2]", "v[1]", "v[0]"]);
        assert_eq!(netlist.ports[5].direction, Direction::Inout);
        assert_eq!(netlist.nets.len(), 20 + 16 + 4);
        assert_eq!(&netlist.nets[36..], ["u0.d[3]", "u0.d[2]", "u0.d[1]", "u0.d[0]"]);
        assert_eq!(netlist.instances[0].connections[1], ("A1".to_string(), net("u0.d[1]")));

        let bits = assigned(&netlist);
        let nets = |pairs: &[(&str, &str)]| -> Vec<(String, Source)> { pairs.iter().map(|(target, source)| (target.to_string(), Source::Net(source.to_string()))).collect() };
        assert_eq!(bits[0..4], nets(&[("u0.d[3]", "a[0]"), ("u0.d[2]", "a[1]"), ("u0.d[1]", "a[2]"), ("u0.d[0]", "a[3]")]));
        assert_eq!(bits[4..8], nets(&[("v[7]", "a[0]"), ("v[6]", "a[1]"), ("v[5]", "a[2]"), ("v[4]", "a[3]")]));
        let constants: Vec<bool> = bits[8..12].iter().map(|(_, source)| *source == Source::Constant(true)).collect();
        assert_eq!(constants, [false, true, false, true]);
        assert_eq!(bits[12..14], nets(&[("w[1]", "a[0]"), ("w[0]", "a[1]")]));
        assert_eq!(bits[14..16], nets(&[("y[1]", "w[3]"), ("y[0]", "w[2]")]));
        assert_eq!(bits[16], ("w[3]".to_string(), Source::Constant(true)));
        let word: String = bits[17..33].iter().map(|(_, source)| if *source == Source::Constant(true) { '1' } else { '0' }).collect();
        assert_eq!(word, "0101111111101001");
        assert_eq!(bits[17].0, "k[15]");
        assert_eq!(netlist.assigns[16].line, 15);
    }

    #[test]
    fn declared_port_list_comments_and_empty_pins_are_read() {
        let text = "// Hand-written netlist
/* the header
   declares the ports */ module m (input [3:0] a, b, input c, output wire [1:0] y, output z);
  wire n1, n2; // two nets
  sky130_fd_sc_hd__nand2_1 u1 (.A(a[0]), .B(b[3]), .Y(n1)), u2 (.A(1'b1), .B(c), .Y(n2));
  sky130_fd_sc_hd__ebufn_2 \\u3.buf[0]  (.A(n1), .TE_B(1'h0), .Z(z));
  sky130_fd_sc_hd__inv_1 spare (.A(n2), .Y());
  assign y = {n1, n2};
endmodule // m
";
        let netlist = parse(text, "m.v").unwrap();
        let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(ports, ["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]", "c", "y[1]", "y[0]", "z"]);
        assert_eq!(netlist.ports[4].direction, Direction::Input);
        assert_eq!(netlist.ports[11].direction, Direction::Output);
        assert_eq!(netlist.ports[0].line, 3);
        let names: Vec<(&str, usize)> = netlist.instances.iter().map(|instance| (instance.name.as_str(), instance.line)).collect();
        assert_eq!(names, [("u1", 5), ("u2", 5), ("u3.buf[0]", 6), ("spare", 7)]);
        assert_eq!(netlist.instances[1].connections[0], ("A".to_string(), Some(Source::Constant(true))));
        assert_eq!(netlist.instances[2].connections[1], ("TE_B".to_string(), Some(Source::Constant(false))));
        assert_eq!(netlist.instances[3].connections[1], ("Y".to_string(), None));
        assert_eq!(assigned(&netlist), [("y[1]".to_string(), Source::Net("n1".into())), ("y[0]".to_string(), Source::Net("n2".into()))]);
    }

    #[test]
    fn escaped_names_lose_the_backslash() {
        let text = "module \\top$1 (\\a[3] , b, \\y );
  input \\a[3] ;
  input [1:0] b;
  output y;
  wire \\u0.n1 ;
  \\cells.inv \\u0.i1  (.\\A (\\a[3] ), .Y(\\u0.n1 ));
  assign \\y  = \\u0.n1 ;
endmodule
";
        let netlist = parse(text, "escaped.v").unwrap();
        assert_eq!(netlist.module, "top$1");
        let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(ports, ["a[3]", "b[1]", "b[0]", "y"]);
        assert_eq!(netlist.nets, ["a[3]", "b[1]", "b[0]", "y", "u0.n1"]);
        let instance = &netlist.instances[0];
        assert_eq!((instance.name.as_str(), instance.cell.as_str()), ("u0.i1", "cells.inv"));
        assert_eq!(instance.connections, [("A".to_string(), net("a[3]")), ("Y".to_string(), net("u0.n1"))]);
        assert_eq!(assigned(&netlist), [("y".to_string(), Source::Net("u0.n1".into()))]);
    }

    #[test]
    fn errors_name_file_and_line() {
        let head = "module m(a, y);\n  input a;\n  output y;\n";
        let cases: [(&str, usize, &str); 26] = [
            ("endmodule\nmodule n(b);\n  input b;\nendmodule\n", 5, "second module"),
            ("  always @(a) y = a;\nendmodule\n", 4, "'always' is not allowed"),
            ("  sky130_fd_sc_hd__inv_1 u1 (a, y);\nendmodule\n", 4, "by position"),
            ("  assign y = 1'bx;\nendmodule\n", 4, "x or z"),
            ("  assign y = 1'hz;\nendmodule\n", 4, "x or z"),
            ("  wire [1:0] n;\n  assign n = a;\nendmodule\n", 5, "widths must match"),
            ("  wire [1:0] n;\n  assign y = n[2];\nendmodule\n", 5, "bit 2 is outside n[1:0]"),
            ("  wire [3:0] n;\n  assign n[1:0] = {a, a};\n  assign y = n[4:3];\nendmodule\n", 6, "outside n[3:0]"),
            ("  wire [3:0] n;\n  assign n[0:1] = {a, a};\nendmodule\n", 5, "against the direction"),
            ("  assign y = a[0];\nendmodule\n", 4, "a is a scalar"),
            ("  assign y = n;\nendmodule\n", 4, "net n is not declared"),
            ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));\nendmodule\n", 4, "net n is not declared"),
            ("  assign y = a;\n\n  assign y = 1'b0;\nendmodule\n", 6, "assigned a second time (first on line 4)"),
            ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y());\nendmodule\n", 5, "used a second time (first on line 4)"),
            ("  wire n1\n  wire n2;\nendmodule\n", 4, "expected ',' or ';'"),
            ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y))\nendmodule\n", 4, "expected ';' after the instance, found 'endmodule' on line 5"),
            ("endmodule\nwire stray;\n", 5, "'wire' after endmodule"),
            ("  sky130_fd_sc_hd__inv_1 u1 (.A(a),\n", 4, "the file ends inside module m"),
            ("  wire \\n[3] ;\n  wire [3:0] n3;\n  wire [3:0] \\n ;\nendmodule\n", 6, "collides"),
            ("  wire [3:0] n;\n  sky130_fd_sc_hd__inv_1 u1 (.A(n[1:0]), .Y(y));\nendmodule\n", 5, "connects 2 bits"),
            ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .A(a));\nendmodule\n", 4, "connected twice"),
            ("  assign y = 1;\nendmodule\n", 4, "unsized number"),
            ("  assign y = 2'b100;\nendmodule\n", 4, "does not fit"),
            ("  /* open\n comment\nendmodule\n", 4, "comment is not closed"),
            ("  wire [1:0] a;\nendmodule\n", 4, "declared as [1:0] here and as a scalar on line 2"),
            ("  input b;\nendmodule\n", 4, "not in the port list"),
        ];
        for (tail, line, words) in cases {
            fails(&format!("{head}{tail}"), line, words);
        }
        fails("module m(a, y);\n  input a;\nendmodule\n", 1, "port y of module m has no input");
        fails("\n\nmodule m(a,\n  y;\nendmodule\n", 4, "expected ',' or ')' in the port list");
        fails("// nothing\n", 1, "the file ends where 'module' is expected");
        fails("module m(a);\n  input a;\n  sky130_fd_sc_hd__buf_1 #(1) u1 (.A(a));\nendmodule\n", 3, "parameters");
        fails("module m(a);\n  input a;\n  wire [1:0] n;\n  assign n = {2{a}};\nendmodule\n", 4, "replication");
        fails("module m(a);\n  input a;\n  assign a = {", 3, "the file ends inside module m");
    }

    #[test]
    fn constants_of_every_base_and_size() {
        let bits = |text: &str| -> String { constant_bits(text).unwrap().iter().map(|&bit| if bit { '1' } else { '0' }).collect() };
        assert_eq!(bits("1'h0"), "0");
        assert_eq!(bits("1'b1"), "1");
        assert_eq!(bits("4'b0101"), "0101");
        assert_eq!(bits("4'hf"), "1111");
        assert_eq!(bits("8'hA_5"), "10100101");
        assert_eq!(bits("6'o17"), "001111");
        assert_eq!(bits("5 'd 9"), "01001");
        assert_eq!(bits("3'sb101"), "101");
        assert_eq!(bits("4'h01"), "0001");
        assert!(constant_bits("4'd16").unwrap_err().contains("does not fit"));
        assert!(constant_bits("3'b1010").unwrap_err().contains("does not fit"));
        assert!(constant_bits("'b1").unwrap_err().contains("unsized"));
        assert!(constant_bits("2'q1").unwrap_err().contains("no base"));
        assert!(constant_bits("2'b12").unwrap_err().contains("bad digit"));
        assert!(constant_bits("4'b").unwrap_err().contains("no digits"));
        assert!(constant_bits("0'b0").unwrap_err().contains("size outside"));
    }

    #[test]
    fn yosys_flattened_output_reads_back() {
        let folder = std::env::temp_dir().join(format!("jostle-calc-verilog-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let design = "module half(input a, b, output s, c);
  assign s = a ^ b;
  assign c = a & b;
endmodule
module top(input [1:0] a, input b, output [1:0] s, output c, output zero, output copy, output [2:0] mix);
  half u0(.a(a[0]), .b(b), .s(s[0]), .c(c));
  half u1(.a(a[1]), .b(b), .s(s[1]));
  assign zero = 1'b0;
  assign copy = b;
  assign mix = {a[0], 1'b1, b};
endmodule
";
        std::fs::write(folder.join("design.v"), design).unwrap();
        let library = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/jostle_tt_dv0mV.lib");
        let script = format!(
            "read_liberty -lib {library}; read_verilog design.v; synth -flatten -top top; delete t:$scopeinfo; abc -liberty {library}; opt_clean; write_verilog -noattr mapped.v",
            library = library.display()
        );
        eprintln!("running yosys in {}", folder.display());
        let run = Command::new("yosys").args(["-q", "-p", &script]).current_dir(&folder).env("TMPDIR", "/tmp").output().expect("yosys must be on PATH");
        assert!(run.status.success(), "yosys failed: {}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        let mapped = std::fs::read_to_string(folder.join("mapped.v")).unwrap();
        eprintln!("{mapped}");
        let netlist = read(&folder.join("mapped.v")).unwrap();

        // Ports, flattened names and constant outputs
        let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(ports, ["a[1]", "a[0]", "b", "s[1]", "s[0]", "c", "zero", "copy", "mix[2]", "mix[1]", "mix[0]"]);
        assert!(mapped.contains("\\u0."), "Yosys wrote no escaped names:\n{mapped}");
        assert!(netlist.nets.iter().any(|net| net.starts_with("u0.")), "{:?}", netlist.nets);
        let bits = assigned(&netlist);
        for expected in [("zero", Source::Constant(false)), ("copy", Source::Net("b".into())), ("mix[2]", Source::Net("a[0]".into())), ("mix[1]", Source::Constant(true)), ("mix[0]", Source::Net("b".into()))] {
            assert!(bits.contains(&(expected.0.to_string(), expected.1.clone())), "no assign {expected:?} in {bits:?}");
        }
        assert!(netlist.instances.iter().all(|instance| instance.cell.starts_with("sky130_fd_sc_hd__")));
        assert!(netlist.instances.len() >= 3);
        std::fs::remove_dir_all(folder).ok();
    }
}
