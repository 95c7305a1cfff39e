//! Liberty function strings: parsing, evaluation, sensitizing side states and
//! timing sense from the truth table.
//!
//! Operators: `!x` and `x'` (not), `^` (xor), `&`, `*` or a space (and),
//! `|` or `+` (or), parentheses, constants 0 and 1. Precedence from tight to
//! loose: not, xor, and, or.

use crate::model::{SideState, TimingSense};
use std::collections::BTreeMap;

/// A parsed Boolean expression.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    /// A constant.
    Const(bool),
    /// A pin.
    Var(String),
    /// Negation.
    Not(Box<Expr>),
    /// Conjunction.
    And(Box<Expr>, Box<Expr>),
    /// Disjunction.
    Or(Box<Expr>, Box<Expr>),
    /// Exclusive or.
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Id(String),
    Const(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    LP,
    RP,
}

fn lex(s: &str) -> Result<Vec<Tok>, String> {
    let c: Vec<char> = s.chars().collect();
    let mut i = 0;
    let mut out = Vec::new();
    while i < c.len() {
        let ch = c[i];
        match ch {
            ' ' | '\t' => {
                i += 1;
                continue;
            }
            '!' => out.push(Tok::Not),
            '\'' => out.push(Tok::Prime),
            '&' | '*' => out.push(Tok::And),
            '|' | '+' => out.push(Tok::Or),
            '^' => out.push(Tok::Xor),
            '(' => out.push(Tok::LP),
            ')' => out.push(Tok::RP),
            '0' | '1' if !c.get(i + 1).is_some_and(|n| n.is_ascii_alphanumeric() || *n == '_') => {
                out.push(Tok::Const(ch == '1'))
            }
            _ if ch.is_ascii_alphabetic() || ch == '_' => {
                let st = i;
                while i < c.len() && (c[i].is_ascii_alphanumeric() || c[i] == '_' || c[i] == '[' || c[i] == ']') {
                    i += 1;
                }
                out.push(Tok::Id(c[st..i].iter().collect()));
                continue;
            }
            _ => return Err(format!("function {s:?}: unexpected character {ch:?}")),
        }
        i += 1;
    }
    Ok(out)
}

struct P<'a> {
    t: Vec<Tok>,
    i: usize,
    src: &'a str,
}

impl P<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.t.get(self.i)
    }
    fn or(&mut self) -> Result<Expr, String> {
        let mut l = self.and()?;
        while self.peek() == Some(&Tok::Or) {
            self.i += 1;
            let r = self.and()?;
            l = Expr::Or(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn and(&mut self) -> Result<Expr, String> {
        let mut l = self.xor()?;
        loop {
            match self.peek() {
                Some(Tok::And) => {
                    self.i += 1;
                }
                // A space between two operands is an AND.
                Some(Tok::Id(_)) | Some(Tok::Const(_)) | Some(Tok::LP) | Some(Tok::Not) => {}
                _ => break,
            }
            let r = self.xor()?;
            l = Expr::And(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn xor(&mut self) -> Result<Expr, String> {
        let mut l = self.unary()?;
        while self.peek() == Some(&Tok::Xor) {
            self.i += 1;
            let r = self.unary()?;
            l = Expr::Xor(Box::new(l), Box::new(r));
        }
        Ok(l)
    }
    fn unary(&mut self) -> Result<Expr, String> {
        let mut e = match self.peek().cloned() {
            Some(Tok::Not) => {
                self.i += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Tok::LP) => {
                self.i += 1;
                let e = self.or()?;
                if self.peek() != Some(&Tok::RP) {
                    return Err(format!("function {:?}: missing ')'", self.src));
                }
                self.i += 1;
                e
            }
            Some(Tok::Id(n)) => {
                self.i += 1;
                Expr::Var(n)
            }
            Some(Tok::Const(b)) => {
                self.i += 1;
                Expr::Const(b)
            }
            other => return Err(format!("function {:?}: expected an operand, found {other:?}", self.src)),
        };
        while self.peek() == Some(&Tok::Prime) {
            self.i += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

/// Parses a Liberty function string.
pub fn parse(s: &str) -> Result<Expr, String> {
    let t = lex(s)?;
    if t.is_empty() {
        return Err(format!("function {s:?} is empty"));
    }
    let mut p = P { t, i: 0, src: s };
    let e = p.or()?;
    if p.i != p.t.len() {
        return Err(format!("function {s:?}: unexpected {:?}", p.t[p.i]));
    }
    Ok(e)
}

impl Expr {
    /// Evaluates under an assignment; a pin with no value is an error.
    pub fn eval(&self, v: &BTreeMap<String, u8>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(n) => *v.get(n).ok_or_else(|| format!("pin {n} has no value"))? != 0,
            Expr::Not(a) => !a.eval(v)?,
            Expr::And(a, b) => a.eval(v)? & b.eval(v)?,
            Expr::Or(a, b) => a.eval(v)? | b.eval(v)?,
            Expr::Xor(a, b) => a.eval(v)? ^ b.eval(v)?,
        })
    }

    /// Pins the expression names.
    pub fn vars(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(n) => {
                if !out.contains(n) {
                    out.push(n.clone())
                }
            }
            Expr::Not(a) => a.vars(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.vars(out);
                b.vars(out)
            }
        }
    }
}

/// For each assignment of the pins other than `input` (in `pins` order,
/// counted as a binary number with the first other pin most significant):
/// (side state, output at input=0, output at input=1).
fn table(function: &str, pins: &[String], input: &str) -> Result<Vec<(SideState, bool, bool)>, String> {
    let e = parse(function)?;
    if !pins.iter().any(|p| p == input) {
        return Err(format!("input {input} is not among the pins {pins:?}"));
    }
    let mut named = Vec::new();
    e.vars(&mut named);
    for n in &named {
        if !pins.contains(n) {
            return Err(format!("function {function:?} names {n}, which is not among the pins {pins:?}"));
        }
    }
    let others: Vec<&String> = pins.iter().filter(|p| *p != input).collect();
    if others.len() > 16 {
        return Err(format!("too many pins ({}) for a truth table", others.len()));
    }
    let mut out = Vec::new();
    for m in 0..(1u32 << others.len()) {
        let mut side = SideState::new();
        for (k, p) in others.iter().enumerate() {
            side.insert((*p).clone(), ((m >> (others.len() - 1 - k)) & 1) as u8);
        }
        let mut a = side.clone();
        a.insert(input.to_string(), 0);
        let f0 = e.eval(&a)?;
        a.insert(input.to_string(), 1);
        let f1 = e.eval(&a)?;
        out.push((side, f0, f1));
    }
    Ok(out)
}

/// Every assignment of the other pins for which the output follows `input`
/// (changes when `input` changes).
pub fn sensitizing_states(function: &str, pins: &[String], input: &str) -> Result<Vec<SideState>, String> {
    Ok(table(function, pins, input)?
        .into_iter()
        .filter(|(_, f0, f1)| f0 != f1)
        .map(|(s, _, _)| s)
        .collect())
}

/// Timing sense of `input` from the truth table: positive_unate when the output
/// only ever rises with it, negative_unate when it only ever falls, non_unate
/// when both happen. An input the output never follows is an error.
pub fn sense(function: &str, pins: &[String], input: &str) -> Result<TimingSense, String> {
    let t = table(function, pins, input)?;
    let up = t.iter().any(|(_, f0, f1)| !f0 && *f1);
    let down = t.iter().any(|(_, f0, f1)| *f0 && !f1);
    match (up, down) {
        (true, false) => Ok(TimingSense::PositiveUnate),
        (false, true) => Ok(TimingSense::NegativeUnate),
        (true, true) => Ok(TimingSense::NonUnate),
        (false, false) => Err(format!("function {function:?}: output never follows {input}")),
    }
}

#[cfg(test)]
mod tests;
