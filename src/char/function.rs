// Boolean functions and the arcs they give

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Parse a Liberty function: `!` and postfix `'` negate, `&`, `*` and juxtaposition
/// are AND, `|` and `+` are OR, `^` is XOR; precedence NOT, XOR, AND, OR.
pub fn parse(text: &str) -> Result<Expr> {
    let tokens = tokenize(text)?;
    let mut parser = Parser { tokens, at: 0 };
    let expr = parser.or()?;
    if parser.at != parser.tokens.len() {
        bail!("unexpected {:?} in function {text:?}", parser.tokens[parser.at]);
    }
    Ok(expr)
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Open,
    Close,
    Not,
    Prime,
    And,
    Or,
    Xor,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
            }
            '(' => { chars.next(); tokens.push(Token::Open) }
            ')' => { chars.next(); tokens.push(Token::Close) }
            '!' => { chars.next(); tokens.push(Token::Not) }
            '\'' => { chars.next(); tokens.push(Token::Prime) }
            '&' | '*' => { chars.next(); tokens.push(Token::And) }
            '|' | '+' => { chars.next(); tokens.push(Token::Or) }
            '^' => { chars.next(); tokens.push(Token::Xor) }
            c if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                tokens.push(Token::Name(name));
            }
            other => bail!("character {other:?} is not allowed in function {text:?}"),
        }
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.at += 1;
                    left = Expr::And(Box::new(left), Box::new(self.xor()?));
                }
                // juxtaposition
                Some(Token::Name(_)) | Some(Token::Open) | Some(Token::Not) => {
                    left = Expr::And(Box::new(left), Box::new(self.xor()?));
                }
                _ => return Ok(left),
            }
        }
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("missing ')'");
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                match name.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => bail!("bad pin name {name:?}"),
                    _ => Expr::Pin(name),
                }
            }
            other => return Err(anyhow!("expected a pin, '(' or '!', found {other:?}")),
        };
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => *values.get(name).ok_or_else(|| anyhow!("pin {name} has no value"))?,
            Expr::Constant(value) => *value,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self, into: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !into.contains(name) {
                    into.push(name.clone());
                }
            }
            Expr::Constant(_) => {}
            Expr::Not(inner) => inner.pins(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(into);
                b.pins(into);
            }
        }
    }
}

/// One side state of an arc: the other inputs' levels and the output's sense there.
#[derive(Clone, Debug, PartialEq)]
pub struct SideState {
    pub levels: BTreeMap<String, bool>,
    /// true when the output follows the input in this state
    pub positive: bool,
}

impl SideState {
    /// Liberty `when` text, e.g. `B&!C`; "1" for a state with no other input
    pub fn when(&self) -> String {
        if self.levels.is_empty() {
            return "1".into();
        }
        self.levels
            .iter()
            .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
            .collect::<Vec<_>>()
            .join("&")
    }
}

/// Every side state in which `output` depends on `input`.
pub fn side_states(function: &Expr, inputs: &[String], input: &str) -> Result<Vec<SideState>> {
    if !inputs.iter().any(|name| name == input) {
        bail!("{input} is not an input of the cell");
    }
    let others: Vec<&String> = inputs.iter().filter(|name| *name != input).collect();
    if others.len() > 16 {
        bail!("{} side inputs are too many to enumerate", others.len());
    }
    let mut states = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let mut levels: BTreeMap<String, bool> = others
            .iter()
            .enumerate()
            .map(|(bit, name)| ((*name).clone(), code >> bit & 1 == 1))
            .collect();
        levels.insert(input.to_string(), false);
        let low = function.eval(&levels)?;
        levels.insert(input.to_string(), true);
        let high = function.eval(&levels)?;
        levels.remove(input);
        if low != high {
            states.push(SideState { levels, positive: high });
        }
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn kit_forms_parse_and_evaluate() {
        let nand3 = parse("(!A) | (!B) | (!C)").unwrap();
        let mut levels: BTreeMap<String, bool> = [("A", true), ("B", true), ("C", true)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(!nand3.eval(&levels).unwrap());
        levels.insert("B".into(), false);
        assert!(nand3.eval(&levels).unwrap());
        let juxtaposed = parse("A B' + C").unwrap();
        assert_eq!(juxtaposed, parse("(A & !B) | C").unwrap());
        let xor_first = parse("A ^ B & C").unwrap();
        assert_eq!(xor_first, parse("(A ^ B) & C").unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A &", "(A | B", "A $ B", "A | | B", "1A"] {
            assert!(parse(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn nand3_arcs_have_one_negative_state() {
        let nand3 = parse("(!A) | (!B) | (!C)").unwrap();
        let states = side_states(&nand3, &names(&["A", "B", "C"]), "B").unwrap();
        assert_eq!(states.len(), 1);
        assert!(!states[0].positive);
        assert_eq!(states[0].when(), "A&C");
    }

    #[test]
    fn xnor_is_non_unate_and_o21ai_has_three_states() {
        let xnor = parse("!(A ^ B)").unwrap();
        let states = side_states(&xnor, &names(&["A", "B"]), "A").unwrap();
        assert_eq!(states.len(), 2);
        assert_ne!(states[0].positive, states[1].positive);
        let o21ai = parse("(!A1&!A2) | (!B1)").unwrap();
        let states = side_states(&o21ai, &names(&["A1", "A2", "B1"]), "B1").unwrap();
        assert_eq!(states.len(), 3);
        assert!(states.iter().all(|state| !state.positive));
    }

    #[test]
    fn unknown_input_fails() {
        let inv = parse("!A").unwrap();
        assert!(side_states(&inv, &names(&["A"]), "Z").is_err());
        assert!(inv.eval(&BTreeMap::new()).is_err());
    }
}
