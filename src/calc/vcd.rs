// Value change dump reader

use anyhow::{anyhow, bail, Context, Error, Result};
use std::collections::{HashMap, HashSet};
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Level {
    Zero,
    One,
    X,
    Z,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Variable {
    /// dot-joined scope path, e.g. "tb.dut"
    pub scope: String,
    /// canonical bit name, e.g. "a[3]" or "n1"
    pub name: String,
    pub code: String,
    /// bit position inside the code's value, 0 = rightmost
    pub bit: usize,
}

pub struct Vcd {
    pub file: String,
    /// seconds per time unit of the file
    pub timescale: f64,
    pub variables: Vec<Variable>,
    /// last timestamp in the file, in file units
    pub end: u64,
    /// distinct timestamps in file order
    stamps: Vec<u64>,
    channels: Vec<Channel>,
    /// channel and declaration line of each variable
    homes: Vec<(usize, usize)>,
    scopes: Vec<Scope>,
    scope_index: HashMap<String, usize>,
}

struct Scope {
    path: String,
    /// variable indices by canonical name
    names: HashMap<String, Vec<usize>>,
    order: Vec<String>,
}

/// Changes of one identifier code, two bits per value bit, packed four to a byte.
struct Channel {
    width: usize,
    real: bool,
    line: usize,
    stamps: Vec<u32>,
    values: Vec<u8>,
}

impl Channel {
    fn bytes(&self) -> usize {
        self.width.div_ceil(4)
    }

    /// Keep a value, replacing one written earlier at the same timestamp.
    fn store(&mut self, stamp: u32, value: &[u8]) {
        if self.stamps.last() == Some(&stamp) {
            let start = self.values.len() - value.len();
            self.values[start..].copy_from_slice(value);
        } else {
            self.stamps.push(stamp);
            self.values.extend_from_slice(value);
        }
    }

    fn level(&self, change: usize, bit: usize) -> Level {
        let byte = self.values[change * self.bytes() + bit / 4];
        match byte >> (bit % 4 * 2) & 3 {
            0 => Level::Zero,
            1 => Level::One,
            2 => Level::X,
            _ => Level::Z,
        }
    }
}

fn level_code(byte: u8) -> Option<u8> {
    match byte {
        b'0' => Some(0),
        b'1' => Some(1),
        b'x' | b'X' => Some(2),
        b'z' | b'Z' => Some(3),
        _ => None,
    }
}

/// Channel of each identifier code. Codes of up to three printable characters (every
/// code of an Icarus dump with up to 839,514 codes) index a table directly, because
/// a hash lookup for each value change was the largest cost of a parse.
#[derive(Default)]
struct Codes<'a> {
    table: Vec<u32>,
    others: HashMap<&'a str, usize>,
}

const NO_CHANNEL: u32 = u32::MAX;

fn table_key(code: &str) -> Option<usize> {
    let bytes = code.as_bytes();
    if bytes.len() > 3 {
        return None;
    }
    let mut key = 0;
    for &byte in bytes.iter().rev() {
        if !(33..=126).contains(&byte) {
            return None;
        }
        key = key * 95 + (byte - 32) as usize;
    }
    Some(key)
}

impl<'a> Codes<'a> {
    fn get(&self, code: &str) -> Option<usize> {
        match table_key(code) {
            Some(key) => self.table.get(key).filter(|&&channel| channel != NO_CHANNEL).map(|&channel| channel as usize),
            None => self.others.get(code).copied(),
        }
    }

    fn insert(&mut self, code: &'a str, channel: usize) {
        match table_key(code) {
            Some(key) => {
                if self.table.len() <= key {
                    self.table.resize(key + 1, NO_CHANNEL);
                }
                self.table[key] = channel as u32;
            }
            None => {
                self.others.insert(code, channel);
            }
        }
    }
}

/// Words separated by white space, with the line each starts on.
struct Scanner<'a> {
    text: &'a str,
    at: usize,
    line: usize,
    /// line of the last word read, where an early end of the file is reported
    last: usize,
}

impl<'a> Scanner<'a> {
    fn word(&mut self) -> Option<(&'a str, usize)> {
        let bytes = self.text.as_bytes();
        while self.at < bytes.len() {
            match bytes[self.at] {
                b'\n' => self.line += 1,
                byte if byte.is_ascii_whitespace() => {}
                _ => break,
            }
            self.at += 1;
        }
        if self.at == bytes.len() {
            return None;
        }
        let start = self.at;
        while self.at < bytes.len() && !bytes[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
        self.last = self.line;
        Some((&self.text[start..self.at], self.line))
    }

    /// Words up to `$end`, for a section opened on `line`.
    fn section(&mut self, keyword: &str, line: usize, file: &str) -> Result<Vec<&'a str>> {
        let mut words = Vec::new();
        loop {
            match self.word() {
                Some(("$end", _)) => return Ok(words),
                Some((word, _)) => words.push(word),
                None => bail!("{file}:{line}: the file ends inside the {keyword} section that starts here"),
            }
        }
    }
}

/// Read a VCD file.
pub fn read(path: &Path) -> Result<Vcd> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read waveform {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Parse the text of a VCD file; `file` names it in errors.
pub fn parse(text: &str, file: &str) -> Result<Vcd> {
    let mut scanner = Scanner { text, at: 0, line: 1, last: 1 };
    let mut vcd = Vcd { file: file.to_string(), timescale: 0.0, variables: Vec::new(), end: 0, stamps: Vec::new(), channels: Vec::new(), homes: Vec::new(), scopes: Vec::new(), scope_index: HashMap::new() };
    let mut codes = Codes::default();
    let error = |line: usize, message: String| anyhow!("{file}:{line}: {message}");

    // Header
    let mut timescale = None;
    let mut path: Vec<&str> = Vec::new();
    loop {
        let Some((word, line)) = scanner.word() else {
            bail!("{file}:{}: the file ends before $enddefinitions", scanner.last);
        };
        match word {
            "$date" | "$version" | "$comment" => {
                scanner.section(word, line, file)?;
            }
            "$timescale" => {
                let words = scanner.section(word, line, file)?;
                timescale = Some(parse_timescale(&words.concat()).map_err(|message| error(line, message))?);
            }
            "$scope" => match scanner.section(word, line, file)?[..] {
                [_, name] => path.push(name.strip_prefix('\\').unwrap_or(name)),
                _ => bail!("{file}:{line}: $scope takes a type and a name"),
            },
            "$upscope" => {
                if !scanner.section(word, line, file)?.is_empty() || path.pop().is_none() {
                    bail!("{file}:{line}: $upscope with no open scope or with words before its $end");
                }
            }
            "$var" => {
                let words = scanner.section(word, line, file)?;
                vcd.declare(&words, &path, line, &mut codes).map_err(|message| error(line, message))?;
            }
            "$enddefinitions" => {
                scanner.section(word, line, file)?;
                vcd.timescale = timescale.ok_or_else(|| error(line, "the header has no $timescale".to_string()))?;
                break;
            }
            other if other.starts_with('$') => bail!("{file}:{line}: unknown keyword {other} in the header"),
            other => bail!("{file}:{line}: {other:?} before $enddefinitions, where a header keyword is expected"),
        }
    }

    // Value changes
    let mut value = Vec::new();
    while let Some((word, line)) = scanner.word() {
        let bytes = word.as_bytes();
        match bytes[0] {
            b'#' => {
                let time = word[1..].parse::<u64>().map_err(|_| if word.len() == 1 { error(line, "'#' with no time after it".to_string()) } else { error(line, format!("bad time {word}")) })?;
                match vcd.stamps.last() {
                    Some(&last) if time < last => bail!("{file}:{line}: time {time} goes back from {last}"),
                    Some(&last) if time == last => {}
                    _ => vcd.stamps.push(time),
                }
            }
            b'0' | b'1' | b'x' | b'X' | b'z' | b'Z' => {
                let index = lookup(&codes, &word[1..]).map_err(|message| error(line, message))?;
                let channel = &vcd.channels[index];
                if channel.width != 1 || channel.real {
                    bail!("{file}:{line}: scalar change {word} for code {} of {} bits, declared on line {}", &word[1..], channel.width, channel.line);
                }
                let stamp = stamp(&mut vcd.stamps);
                vcd.channels[index].store(stamp, &[level_code(bytes[0]).unwrap_or(2)]);
            }
            b'b' | b'B' => {
                let Some((code, _)) = scanner.word() else {
                    bail!("{file}:{line}: the file ends after value {word}, before its identifier code");
                };
                let index = lookup(&codes, code).map_err(|message| error(line, message))?;
                let channel = &vcd.channels[index];
                let digits = &bytes[1..];
                if digits.is_empty() {
                    bail!("{file}:{line}: value {word} has no digits");
                }
                if channel.real {
                    bail!("{file}:{line}: bit value {word} for code {code}, a real variable declared on line {}", channel.line);
                }
                if digits.len() > channel.width {
                    bail!("{file}:{line}: value {word} has {} bits, wider than the {} bits of code {code} declared on line {}", digits.len(), channel.width, channel.line);
                }

                // Pack from the right, extending the leftmost digit
                value.clear();
                value.resize(channel.bytes(), 0);
                let mut extension = 0;
                for (bit, &digit) in digits.iter().rev().enumerate() {
                    let Some(level) = level_code(digit) else {
                        bail!("{file}:{line}: bad character {:?} in value {word}", digit as char);
                    };
                    value[bit / 4] |= level << (bit % 4 * 2);
                    extension = if level == 1 { 0 } else { level };
                }
                for bit in digits.len()..channel.width {
                    value[bit / 4] |= extension << (bit % 4 * 2);
                }
                let stamp = stamp(&mut vcd.stamps);
                vcd.channels[index].store(stamp, &value);
            }
            b'r' | b'R' => {
                let Some((code, _)) = scanner.word() else {
                    bail!("{file}:{line}: the file ends after value {word}, before its identifier code");
                };
                if word[1..].parse::<f64>().is_err() {
                    bail!("{file}:{line}: bad real value {word}");
                }
                let index = lookup(&codes, code).map_err(|message| error(line, message))?;
                if !vcd.channels[index].real {
                    bail!("{file}:{line}: real value {word} for code {code}, a bit variable declared on line {}", vcd.channels[index].line);
                }
            }
            b'$' => match word {
                "$dumpvars" | "$dumpall" | "$dumpon" | "$dumpoff" | "$end" => {}
                "$comment" => {
                    scanner.section(word, line, file)?;
                }
                other => bail!("{file}:{line}: unknown keyword {other} among the value changes"),
            },
            _ => bail!("{file}:{line}: bad value change {word:?}"),
        }
    }
    vcd.end = vcd.stamps.last().copied().unwrap_or(0);
    Ok(vcd)
}

fn lookup(codes: &Codes, code: &str) -> std::result::Result<usize, String> {
    if code.is_empty() {
        return Err("value change with no identifier code".to_string());
    }
    codes.get(code).ok_or_else(|| format!("change for code {code}, which no $var declares"))
}

/// Index of the current timestamp; changes before the first `#` are at time 0.
fn stamp(stamps: &mut Vec<u64>) -> u32 {
    if stamps.is_empty() {
        stamps.push(0);
    }
    (stamps.len() - 1) as u32
}

fn parse_timescale(text: &str) -> std::result::Result<f64, String> {
    let split = text.find(|c: char| !c.is_ascii_digit()).unwrap_or(text.len());
    if !["1", "10", "100"].contains(&&text[..split]) {
        return Err(format!("timescale {text:?} does not start with 1, 10 or 100"));
    }
    let unit = &text[split..];
    if !["s", "ms", "us", "ns", "ps", "fs"].contains(&unit) {
        return Err(format!("timescale {text:?} has no unit s, ms, us, ns, ps or fs"));
    }
    crate::liberty::header::time_scale(text).ok_or_else(|| format!("timescale {text:?} cannot be read"))
}

/// Bounds of `[msb:lsb]` or `[bit]`.
fn parse_index(text: &str) -> Option<(i64, i64)> {
    let inside = text.strip_prefix('[')?.strip_suffix(']')?;
    match inside.split_once(':') {
        Some((left, right)) => Some((left.trim().parse().ok()?, right.trim().parse().ok()?)),
        None => {
            let bit = inside.trim().parse().ok()?;
            Some((bit, bit))
        }
    }
}

impl Vcd {
    fn declare<'a>(&mut self, words: &[&'a str], path: &[&str], line: usize, codes: &mut Codes<'a>) -> std::result::Result<(), String> {
        let (kind, size, code, reference, index) = match *words {
            [kind, size, code, reference] => (kind, size, code, reference, None),
            [kind, size, code, reference, index] => (kind, size, code, reference, Some(index)),
            _ => return Err(format!("$var takes a type, a size, a code, a name and an optional range, not {:?}", words.join(" "))),
        };
        let size = match size.parse::<usize>() {
            Ok(size) if (1..=1 << 24).contains(&size) => size,
            _ => return Err(format!("bad size {size} in $var")),
        };
        let real = matches!(kind, "real" | "realtime" | "shortreal");

        // Split off the range, keeping the brackets of an escaped name
        let (name, index) = match (reference.strip_prefix('\\'), index) {
            (Some(escaped), index) => (escaped, index),
            (None, Some(index)) => (reference, Some(index)),
            (None, None) => match reference.rfind('[') {
                Some(open) if reference.ends_with(']') && open > 0 => (&reference[..open], Some(&reference[open..])),
                _ => (reference, None),
            },
        };
        let bounds = match index {
            Some(index) => Some(parse_index(index).ok_or_else(|| format!("bad range {index} in $var"))?),
            None => None,
        };

        // One entry per bit, leftmost bit first
        let bits: Vec<(String, usize)> = match bounds {
            _ if real => vec![(name.to_string(), 0)],
            Some((left, right)) => {
                let width = left.abs_diff(right) as usize + 1;
                if width != size {
                    return Err(format!("{name} has range {} of {width} bits but size {size}", index.unwrap_or_default()));
                }
                let step: i64 = if left >= right { -1 } else { 1 };
                (0..size).map(|offset| (format!("{name}[{}]", left + step * offset as i64), size - 1 - offset)).collect()
            }
            None if size == 1 => vec![(name.to_string(), 0)],
            None => (0..size).rev().map(|bit| (format!("{name}[{bit}]"), bit)).collect(),
        };

        // Share the channel of an alias
        let channel = match codes.get(code) {
            Some(channel) => {
                let earlier = &self.channels[channel];
                if earlier.width != size || earlier.real != real {
                    let kind = |real: bool, width: usize| if real { "a real".to_string() } else { format!("a {width}-bit") };
                    return Err(format!("code {code} is declared here as {} variable and on line {} as {} variable", kind(real, size), earlier.line, kind(earlier.real, earlier.width)));
                }
                channel
            }
            None => {
                codes.insert(code, self.channels.len());
                self.channels.push(Channel { width: size, real, line, stamps: Vec::new(), values: Vec::new() });
                self.channels.len() - 1
            }
        };

        let scope_path = path.join(".");
        let scope = match self.scope_index.get(&scope_path) {
            Some(&scope) => scope,
            None => {
                self.scope_index.insert(scope_path.clone(), self.scopes.len());
                self.scopes.push(Scope { path: scope_path.clone(), names: HashMap::new(), order: Vec::new() });
                self.scopes.len() - 1
            }
        };
        for (name, bit) in bits {
            let scope = &mut self.scopes[scope];
            let entry = scope.names.entry(name.clone()).or_default();
            if entry.is_empty() {
                scope.order.push(name.clone());
            }
            entry.push(self.variables.len());
            self.homes.push((channel, line));
            self.variables.push(Variable { scope: scope_path.clone(), name, code: code.to_string(), bit });
        }
        Ok(())
    }

    /// Every scope path that holds a variable, in the order of the header.
    pub fn scopes(&self) -> Vec<String> {
        self.scopes.iter().map(|scope| scope.path.clone()).collect()
    }

    /// Canonical bit names directly in one scope, in the order of the header.
    pub fn names(&self, scope: &str) -> Vec<String> {
        self.scope_index.get(scope).map(|&index| self.scopes[index].order.clone()).unwrap_or_default()
    }

    fn problem(&self, message: String) -> Error {
        anyhow!("{}: {message}", self.file)
    }

    /// Every change of one bit net of one scope, in time order, the changes of one
    /// timestamp collapsed to the last one written. The first entry is the value at
    /// the first timestamp that gives it one, and each later entry differs from the
    /// one before it.
    pub fn wave(&self, scope: &str, name: &str) -> Result<Vec<(u64, Level)>> {
        let Some(&index) = self.scope_index.get(scope) else {
            return Err(self.problem(format!("no scope {scope} holds a variable")));
        };
        let variable = match self.scopes[index].names.get(name).map(Vec::as_slice) {
            Some([variable]) => *variable,
            Some(several) => {
                let lines: Vec<String> = several.iter().map(|&variable| self.homes[variable].1.to_string()).collect();
                return Err(self.problem(format!("{name} in scope {scope} is declared more than once, on lines {}", lines.join(", "))));
            }
            None => return Err(self.problem(format!("scope {scope} has no variable {name}"))),
        };
        let (channel, line) = self.homes[variable];
        let channel = &self.channels[channel];
        if channel.real {
            return Err(anyhow!("{}:{line}: {scope}.{name} is a real variable, which has no bit levels", self.file));
        }
        let bit = self.variables[variable].bit;
        let mut wave: Vec<(u64, Level)> = Vec::new();
        for (change, &stamp) in channel.stamps.iter().enumerate() {
            let level = channel.level(change, bit);
            if wave.last().map(|&(_, last)| last) != Some(level) {
                wave.push((self.stamps[stamp as usize], level));
            }
        }
        Ok(wave)
    }
}

fn listed(names: &[&str], limit: usize) -> String {
    let mut text = names.iter().take(limit).copied().collect::<Vec<_>>().join(", ");
    if names.len() > limit {
        text += &format!(" and {} more", names.len() - limit);
    }
    text
}

/// The design's scope: the one named `wanted` when given, else the one scope whose
/// variable names contain every name in `nets` (every bit net of the netlist,
/// so that a testbench scope that repeats the port names does not match).
pub fn design_scope(vcd: &Vcd, nets: &[String], wanted: Option<&str>) -> Result<String> {
    let names: Vec<&str> = {
        let mut seen = HashSet::new();
        nets.iter().map(String::as_str).filter(|net| seen.insert(*net)).collect()
    };
    let lacking = |scope: &Scope| -> Vec<&str> { names.iter().copied().filter(|net| !scope.names.contains_key(*net)).collect() };

    // Named scope
    if let Some(wanted) = wanted {
        let Some(&index) = vcd.scope_index.get(wanted) else {
            let paths: Vec<&str> = vcd.scopes.iter().map(|scope| scope.path.as_str()).collect();
            return Err(vcd.problem(format!("no scope {wanted} holds a variable; the scopes are {}", listed(&paths, 10))));
        };
        let missing = lacking(&vcd.scopes[index]);
        if !missing.is_empty() {
            return Err(vcd.problem(format!("scope {wanted} lacks {} of the {} nets of the netlist: {}", missing.len(), names.len(), listed(&missing, 10))));
        }
        return Ok(wanted.to_string());
    }

    // Count the nets each scope lacks
    let wanted_names: HashSet<&str> = names.iter().copied().collect();
    let mut counts: Vec<(usize, usize)> = vcd
        .scopes
        .iter()
        .enumerate()
        .map(|(index, scope)| (names.len() - scope.names.keys().filter(|name| wanted_names.contains(name.as_str())).count(), index))
        .collect();
    let complete: Vec<&str> = counts.iter().filter(|(missing, _)| *missing == 0).map(|&(_, index)| vcd.scopes[index].path.as_str()).collect();
    match complete[..] {
        [scope] => Ok(scope.to_string()),
        [] => {
            counts.sort();
            let closest: Vec<String> = counts
                .iter()
                .take(5)
                .map(|&(missing, index)| {
                    let scope = &vcd.scopes[index];
                    format!("{} lacks {missing} ({})", scope.path, listed(&lacking(scope), 4))
                })
                .collect();
            Err(vcd.problem(format!("no scope holds all {} nets of the netlist; the closest: {}", names.len(), closest.join("; "))))
        }
        _ => Err(vcd.problem(format!("several scopes hold all {} nets of the netlist, so one must be named: {}", names.len(), complete.join(", ")))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::process::Command;
    use Level::{One, Zero, X, Z};

    const HEADER: &str = "$date
	Mon Dec 21 19:29:51 2026
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tb $end
$var wire 1 ! y $end
$var reg 1 \" a $end
$var reg 4 # bus [3:0] $end
$var reg 4 $ up [0:3] $end
$var real 1 % r $end
$scope module dut $end
$var wire 1 \" a $end
$var wire 1 ! y $end
$var wire 8 & word[7:0] $end
$var wire 1 ' pick [5] $end
$var wire 1 ( \\u0.n1 $end
$var wire 2 ) \\a[3] [1:0] $end
$var integer 3 * count $end
$upscope $end
$upscope $end
$enddefinitions $end
";

    /// Parse a text that must fail, and check the place and words of the message.
    fn fails(text: &str, line: usize, words: &str) {
        let message = match parse(text, "bad.vcd") {
            Ok(_) => panic!("parsed without error, expected line {line} to fail with {words:?}:\n{text}"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("refused as expected: {message}");
        assert!(message.starts_with(&format!("bad.vcd:{line}: ")), "wrong place in {message:?}, expected line {line}");
        assert!(message.contains(words), "{message:?} does not say {words:?}");
    }

    fn dump(body: &str) -> Vcd {
        parse(&format!("{HEADER}{body}"), "test.vcd").unwrap()
    }

    #[test]
    fn header_declares_scopes_bits_and_aliases() {
        let vcd = dump("#0\n$dumpvars\n0!\n$end\n");
        assert_eq!(vcd.file, "test.vcd");
        assert_eq!(vcd.timescale, 1e-12);
        assert_eq!(vcd.scopes(), ["tb", "tb.dut"]);
        assert_eq!(vcd.names("tb"), ["y", "a", "bus[3]", "bus[2]", "bus[1]", "bus[0]", "up[0]", "up[1]", "up[2]", "up[3]", "r"]);
        let dut = ["a", "y", "word[7]", "word[6]", "word[5]", "word[4]", "word[3]", "word[2]", "word[1]", "word[0]", "pick[5]", "u0.n1", "a[3][1]", "a[3][0]", "count[2]", "count[1]", "count[0]"];
        assert_eq!(vcd.names("tb.dut"), dut);
        assert!(vcd.names("tb.nothing").is_empty());

        // Bit positions count from the right of each code's value
        let place = |scope: &str, name: &str| -> (String, usize) {
            let variable = vcd.variables.iter().find(|variable| variable.scope == scope && variable.name == name).unwrap();
            (variable.code.clone(), variable.bit)
        };
        assert_eq!(place("tb", "bus[3]"), ("#".to_string(), 3));
        assert_eq!(place("tb", "up[0]"), ("$".to_string(), 3));
        assert_eq!(place("tb", "up[3]"), ("$".to_string(), 0));
        assert_eq!(place("tb.dut", "pick[5]"), ("'".to_string(), 0));
        assert_eq!(place("tb.dut", "count[2]"), ("*".to_string(), 2));

        // Both scopes keep the shared codes
        assert_eq!(place("tb", "a"), place("tb.dut", "a"));
        assert_eq!(vcd.variables.iter().filter(|variable| variable.code == "!").count(), 2);
        assert_eq!(vcd.variables.len(), 11 + 17);
    }

    #[test]
    fn timescales_in_every_spelling() {
        for (written, seconds) in [("1ps", 1e-12), ("1 ns", 1e-9), ("10 ps", 10e-12), ("100fs", 100e-15), ("1s", 1.0), ("10ms", 10e-3), ("100 us", 100e-6)] {
            let text = format!("$timescale {written} $end\n$scope module tb $end\n$var wire 1 ! y $end\n$upscope $end\n$enddefinitions $end\n#0\n1!\n");
            let vcd = parse(&text, "scale.vcd").unwrap();
            eprintln!("timescale {written:?} is {} s", vcd.timescale);
            assert!((vcd.timescale - seconds).abs() <= seconds * 1e-12, "{written}: {}", vcd.timescale);
        }
    }

    #[test]
    fn changes_collapse_per_timestamp_and_skip_repeats() {
        let body = "$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
x!
0\"
b0 #
b11 $
r1.5 %
b10000001 &
z'
1(
bx )
b101 *
$end
#10
1\"
r2.5 %
0!
1!
#20
$dumpoff
x!
x\"
bx #
$end
#30
$dumpon
1!
0\"
b1010 #
$end
1\"
#40
1!
b1x0 #
#45
";
        let vcd = dump(body);
        assert_eq!(vcd.end, 45);
        assert_eq!(vcd.wave("tb", "y").unwrap(), [(0, X), (10, One), (20, X), (30, One)]);
        assert_eq!(vcd.wave("tb.dut", "y").unwrap(), vcd.wave("tb", "y").unwrap());
        assert_eq!(vcd.wave("tb", "a").unwrap(), [(0, Zero), (10, One), (20, X), (30, One)]);
        assert_eq!(vcd.wave("tb", "bus[3]").unwrap(), [(0, Zero), (20, X), (30, One), (40, Zero)]);
        assert_eq!(vcd.wave("tb", "bus[1]").unwrap(), [(0, Zero), (20, X), (30, One), (40, X)]);
        assert_eq!(vcd.wave("tb", "up[0]").unwrap(), [(0, Zero)]);
        assert_eq!(vcd.wave("tb", "up[3]").unwrap(), [(0, One)]);
        assert_eq!(vcd.wave("tb.dut", "word[7]").unwrap(), [(0, One)]);
        assert_eq!(vcd.wave("tb.dut", "word[1]").unwrap(), [(0, Zero)]);
        assert_eq!(vcd.wave("tb.dut", "pick[5]").unwrap(), [(0, Z)]);
        assert_eq!(vcd.wave("tb.dut", "u0.n1").unwrap(), [(0, One)]);
        assert_eq!(vcd.wave("tb.dut", "a[3][1]").unwrap(), [(0, X)]);
        assert_eq!(vcd.wave("tb.dut", "count[2]").unwrap(), [(0, One)]);
        assert_eq!(vcd.wave("tb.dut", "count[1]").unwrap(), [(0, Zero)]);

        // Real variables and unknown names
        assert!(format!("{:#}", vcd.wave("tb", "r").unwrap_err()).contains("test.vcd:15: tb.r is a real variable"));
        assert!(format!("{:#}", vcd.wave("tb", "nothing").unwrap_err()).contains("scope tb has no variable nothing"));
        assert!(format!("{:#}", vcd.wave("tb.none", "y").unwrap_err()).contains("no scope tb.none"));
    }

    #[test]
    fn short_vectors_extend_on_the_left() {
        let text = "$timescale 1ns $end
$scope module tb $end
$var wire 6 ! v [5:0] $end
$upscope $end
$enddefinitions $end
#0
b1 !
#1
b10 !
#2
bx1 !
#3
bz !
#4
b0x !
#5
bZ10 !
#6
b101010 !
";
        let vcd = parse(text, "extend.vcd").unwrap();
        let mut rows = Vec::new();
        for bit in (0..6).rev() {
            let wave = vcd.wave("tb", &format!("v[{bit}]")).unwrap();
            let mut levels = String::new();
            for time in 0..7 {
                let level = wave.iter().rev().find(|(when, _)| *when <= time).map(|(_, level)| *level).unwrap();
                levels.push(match level {
                    Zero => '0',
                    One => '1',
                    X => 'x',
                    Z => 'z',
                });
            }
            rows.push(levels);
        }

        // Each column is one timestamp, read from the top bit down
        let columns: Vec<String> = (0..7).map(|time| rows.iter().map(|row| row.as_bytes()[time] as char).collect()).collect();
        assert_eq!(columns, ["000001", "000010", "xxxxx1", "zzzzzz", "00000x", "zzzz10", "101010"]);
    }

    #[test]
    fn errors_name_file_and_line() {
        let head = "$timescale 1ps $end\n$scope module tb $end\n$var wire 1 ! y $end\n$var wire 4 \" bus [3:0] $end\n$upscope $end\n$enddefinitions $end\n";
        let body_cases: [(&str, usize, &str); 12] = [
            ("#0\n1?\n", 8, "change for code ?"),
            ("#0\nb1 ?\n", 8, "change for code ?"),
            ("#0\nq!\n", 8, "bad value change \"q!\""),
            ("#0\nb10q1 \"\n", 8, "bad character 'q'"),
            ("#0\nb10101 \"\n", 8, "wider than the 4 bits"),
            ("#0\n1!\n#10\n0!\n#5\n", 11, "time 5 goes back from 10"),
            ("#0\n1!\n#\n", 9, "'#' with no time"),
            ("#0\n#1x\n", 8, "bad time #1x"),
            ("#0\n1\"\n", 8, "scalar change"),
            ("#0\n$dumpports\n", 8, "unknown keyword $dumpports"),
            ("#0\nr1.0 !\n", 8, "real value"),
            ("#0\n1\n", 8, "no identifier code"),
        ];
        for (body, line, words) in body_cases {
            fails(&format!("{head}{body}"), line, words);
        }
        let header_cases: [(&str, usize, &str); 11] = [
            ("$timescale 1ps $end\n$scope module tb $end\n$wire 1 ! y $end\n", 3, "unknown keyword $wire in the header"),
            ("$timescale 1ps $end\n$scope module tb $end\n#0\n", 3, "before $enddefinitions"),
            ("$timescale 1ps $end\n$scope module tb $end\n$var wire 1 ! y\n", 3, "ends inside the $var section"),
            ("$timescale 1ps $end\n$scope module tb $end\n$var wire 1 ! y $end\n$upscope $end\n", 4, "ends before $enddefinitions"),
            ("$scope module tb $end\n$var wire 1 ! y $end\n$upscope $end\n$enddefinitions $end\n", 4, "no $timescale"),
            ("$timescale 2ps $end\n", 1, "1, 10 or 100"),
            ("$timescale 1 ks $end\n", 1, "no unit"),
            ("$timescale 1ps $end\n$scope module tb $end\n$var wire 3 ! y [3:0] $end\n", 3, "size 3"),
            ("$timescale 1ps $end\n$upscope $end\n", 2, "no open scope"),
            ("$timescale 1ps $end\n$scope module tb $end\n$var wire 1 ! y $end\n\n$var wire 2 ! w [1:0] $end\n", 5, "here as a 2-bit variable and on line 3 as a 1-bit variable"),
            ("$timescale 1ps $end\n$scope module tb $end\n$var wire x ! y $end\n", 3, "bad size x"),
        ];
        for (text, line, words) in header_cases {
            fails(text, line, words);
        }
        fails("", 1, "ends before $enddefinitions");
    }

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn design_scope_finds_one_and_refuses_none_or_several() {
        let vcd = dump("#0\n0!\n");

        // One scope holds a, pick[5] and u0.n1
        assert_eq!(design_scope(&vcd, &ports(&["a", "pick[5]", "u0.n1"]), None).unwrap(), "tb.dut");
        assert_eq!(design_scope(&vcd, &ports(&["a", "bus[0]"]), None).unwrap(), "tb");
        assert_eq!(design_scope(&vcd, &ports(&["a", "y"]), Some("tb.dut")).unwrap(), "tb.dut");

        // Two scopes hold a and y
        let several = format!("{:#}", design_scope(&vcd, &ports(&["a", "y"]), None).unwrap_err());
        eprintln!("{several}");
        assert!(several.starts_with("test.vcd: several scopes") && several.contains("tb, tb.dut"), "{several}");

        // No scope holds all, and the closest comes first
        let none = format!("{:#}", design_scope(&vcd, &ports(&["a", "y", "bus[3]", "up[1]", "word[0]"]), None).unwrap_err());
        eprintln!("{none}");
        assert!(none.contains("no scope holds all 5 nets"), "{none}");
        assert!(none.contains("tb lacks 1 (word[0]); tb.dut lacks 2 (bus[3], up[1])"), "{none}");
        let reversed = format!("{:#}", design_scope(&vcd, &ports(&["a", "y", "bus[3]", "word[0]", "word[1]"]), None).unwrap_err());
        assert!(reversed.contains("tb.dut lacks 1 (bus[3]); tb lacks 2 (word[0], word[1])"), "{reversed}");

        // A named scope must hold every port
        let lacking = format!("{:#}", design_scope(&vcd, &ports(&["a", "y", "bus[3]"]), Some("tb.dut")).unwrap_err());
        eprintln!("{lacking}");
        assert!(lacking.contains("scope tb.dut lacks 1 of the 3 nets of the netlist: bus[3]"), "{lacking}");
        let unknown = format!("{:#}", design_scope(&vcd, &ports(&["a"]), Some("top")).unwrap_err());
        assert!(unknown.contains("no scope top") && unknown.contains("tb, tb.dut"), "{unknown}");
    }

    #[test]
    fn icarus_dump_reads_back() {
        let folder = std::env::temp_dir().join(format!("jostle-calc-vcd-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let bench = "`timescale 1ns/100ps
module gate(input a, b, output y);
  assign #0.5 y = ~(a & b);
endmodule
module tb;
  reg a = 0, b = 0;
  reg [3:0] count = 4'd0;
  wire y;
  gate dut(.a(a), .b(b), .y(y));
  initial begin
    $dumpfile(\"wave.vcd\");
    $dumpvars(0, tb);
    #2 a = 1; count = 4'd9;
    #2 b = 1; count = 4'bx01z;
    #2 a = 0;
    #2 $finish;
  end
endmodule
";
        std::fs::write(folder.join("bench.v"), bench).unwrap();
        eprintln!("simulating in {}", folder.display());
        let compiled = Command::new("iverilog").args(["-o", "bench.vvp", "bench.v"]).current_dir(&folder).output().expect("iverilog must be on PATH");
        assert!(compiled.status.success(), "iverilog failed: {}", String::from_utf8_lossy(&compiled.stderr));
        let run = Command::new("vvp").args(["-n", "bench.vvp"]).current_dir(&folder).output().expect("vvp must be on PATH");
        assert!(run.status.success(), "vvp failed: {}", String::from_utf8_lossy(&run.stderr));

        let vcd = read(&folder.join("wave.vcd")).unwrap();
        assert!((vcd.timescale - 100e-12).abs() < 1e-24, "timescale {}", vcd.timescale);
        assert_eq!(vcd.end, 80);
        assert_eq!(vcd.scopes(), ["tb", "tb.dut"]);
        assert_eq!(vcd.wave("tb.dut", "y").unwrap(), [(0, X), (5, One), (45, Zero), (65, One)]);
        assert_eq!(vcd.wave("tb.dut", "a").unwrap(), [(0, Zero), (20, One), (60, Zero)]);
        assert_eq!(vcd.wave("tb", "count[3]").unwrap(), [(0, Zero), (20, One), (40, X)]);
        assert_eq!(vcd.wave("tb", "count[0]").unwrap(), [(0, Zero), (20, One), (40, Z)]);
        assert_eq!(design_scope(&vcd, &["a".to_string(), "b".to_string(), "y".to_string()], Some("tb.dut")).unwrap(), "tb.dut");
        std::fs::remove_dir_all(folder).ok();
    }
}
