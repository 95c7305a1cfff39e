//! Liberty syntax: a tokenizer and a parser into a tree of groups and
//! attributes, with the line of each item. Groups `name (args) { ... }`, simple
//! attributes `name : value ;`, complex attributes `name (a, b) ;` (define(...)
//! among them), quoted strings, `\` line continuations and /* */ comments.
//! A semicolon may be left off only at the end of a line. Anything else, a
//! string not closed on its line, an unclosed comment or group, is an error
//! naming the file and the line.

use super::LibertyError;

/// A group `kind (args) { ... }`.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    /// Group kind (library, cell, pin, timing, cell_rise, ...).
    pub kind: String,
    /// Arguments, quotes removed.
    pub args: Vec<String>,
    /// Line of the group's name.
    pub line: usize,
    /// Simple and complex attributes, in file order.
    pub attrs: Vec<Attr>,
    /// Sub-groups, in file order.
    pub groups: Vec<Group>,
}

/// An attribute.
#[derive(Debug, Clone, PartialEq)]
pub struct Attr {
    /// Attribute name.
    pub name: String,
    /// Value.
    pub value: Value,
    /// Line of the attribute's name.
    pub line: usize,
    /// Line of each argument of a complex attribute (empty for a simple one).
    pub arg_lines: Vec<usize>,
}

/// An attribute's value.
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    /// `name : value ;` (one word or string; quotes removed).
    Simple(String),
    /// `name (a, b, ...) ;` (quotes removed).
    Complex(Vec<String>),
}

impl Group {
    /// The first attribute of that name.
    pub fn attr(&self, name: &str) -> Option<&Attr> {
        self.attrs.iter().find(|a| a.name == name)
    }
    /// The value of the first simple attribute of that name.
    pub fn simple(&self, name: &str) -> Option<(&str, usize)> {
        self.attrs.iter().find_map(|a| match &a.value {
            Value::Simple(s) if a.name == name => Some((s.as_str(), a.line)),
            _ => None,
        })
    }
    /// The arguments of the first complex attribute of that name.
    pub fn complex(&self, name: &str) -> Option<(&[String], usize)> {
        self.attrs.iter().find_map(|a| match &a.value {
            Value::Complex(v) if a.name == name => Some((v.as_slice(), a.line)),
            _ => None,
        })
    }
    /// The arguments of the first complex attribute of that name, each with its line.
    pub fn complex_lines(&self, name: &str) -> Option<(&[String], &[usize])> {
        self.attrs.iter().find_map(|a| match &a.value {
            Value::Complex(v) if a.name == name => Some((v.as_slice(), a.arg_lines.as_slice())),
            _ => None,
        })
    }
    /// Sub-groups of that kind.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    LParen,
    RParen,
    LBrace,
    RBrace,
    Colon,
    Semi,
    Comma,
    Eof,
}

impl Tok {
    fn describe(&self) -> String {
        match self {
            Tok::Word(w) => format!("'{w}'"),
            Tok::Str(s) => format!("string \"{}\"", truncate(s)),
            Tok::LParen => "'('".into(),
            Tok::RParen => "')'".into(),
            Tok::LBrace => "'{'".into(),
            Tok::RBrace => "'}'".into(),
            Tok::Colon => "':'".into(),
            Tok::Semi => "';'".into(),
            Tok::Comma => "','".into(),
            Tok::Eof => "end of file".into(),
        }
    }
}

fn truncate(s: &str) -> String {
    if s.chars().count() > 40 {
        let t: String = s.chars().take(40).collect();
        format!("{t}...")
    } else {
        s.to_string()
    }
}

struct Lexer<'a> {
    b: &'a [u8],
    pos: usize,
    line: usize,
    file: &'a str,
    peeked: Option<(Tok, usize)>,
}

fn is_word_byte(c: u8) -> bool {
    !matches!(
        c,
        b' ' | b'\t'
            | b'\r'
            | b'\n'
            | b'('
            | b')'
            | b'{'
            | b'}'
            | b':'
            | b';'
            | b','
            | b'"'
            | b'\\'
    )
}

impl<'a> Lexer<'a> {
    fn err(&self, line: usize, msg: impl Into<String>) -> LibertyError {
        LibertyError::at(self.file, line, msg)
    }

    /// After a backslash at `self.pos`: true (and skips it) when only blanks
    /// follow it up to the end of the line.
    fn continuation(&mut self) -> bool {
        let mut p = self.pos + 1;
        while p < self.b.len() && matches!(self.b[p], b' ' | b'\t' | b'\r') {
            p += 1;
        }
        if p < self.b.len() && self.b[p] == b'\n' {
            self.pos = p + 1;
            self.line += 1;
            true
        } else if p >= self.b.len() {
            self.pos = p;
            true
        } else {
            false
        }
    }

    fn peek(&mut self) -> Result<&(Tok, usize), LibertyError> {
        if self.peeked.is_none() {
            let t = self.lex()?;
            self.peeked = Some(t);
        }
        Ok(self.peeked.as_ref().unwrap())
    }

    fn next(&mut self) -> Result<(Tok, usize), LibertyError> {
        if let Some(t) = self.peeked.take() {
            return Ok(t);
        }
        self.lex()
    }

    fn lex(&mut self) -> Result<(Tok, usize), LibertyError> {
        let b = self.b;
        loop {
            if self.pos >= b.len() {
                return Ok((Tok::Eof, self.line));
            }
            match b[self.pos] {
                b'\n' => {
                    self.line += 1;
                    self.pos += 1;
                }
                b' ' | b'\t' | b'\r' => self.pos += 1,
                b'\\' => {
                    if !self.continuation() {
                        return Err(self.err(self.line, "backslash that does not end the line"));
                    }
                }
                b'/' if b.get(self.pos + 1) == Some(&b'*') => {
                    let start = self.line;
                    self.pos += 2;
                    loop {
                        if self.pos + 1 >= b.len() {
                            return Err(self.err(start, "comment /* is not closed"));
                        }
                        if b[self.pos] == b'*' && b[self.pos + 1] == b'/' {
                            self.pos += 2;
                            break;
                        }
                        if b[self.pos] == b'\n' {
                            self.line += 1;
                        }
                        self.pos += 1;
                    }
                }
                _ => break,
            }
        }
        let line = self.line;
        let c = b[self.pos];
        let single = match c {
            b'(' => Some(Tok::LParen),
            b')' => Some(Tok::RParen),
            b'{' => Some(Tok::LBrace),
            b'}' => Some(Tok::RBrace),
            b':' => Some(Tok::Colon),
            b';' => Some(Tok::Semi),
            b',' => Some(Tok::Comma),
            _ => None,
        };
        if let Some(t) = single {
            self.pos += 1;
            return Ok((t, line));
        }
        if c == b'"' {
            self.pos += 1;
            let mut s: Vec<u8> = Vec::new();
            let mut start = self.pos;
            loop {
                if self.pos >= b.len() {
                    return Err(self.err(line, "string is not closed"));
                }
                match b[self.pos] {
                    b'"' => {
                        s.extend_from_slice(&b[start..self.pos]);
                        self.pos += 1;
                        break;
                    }
                    b'\n' => return Err(self.err(line, "string is not closed on its line")),
                    b'\\' => {
                        s.extend_from_slice(&b[start..self.pos]);
                        if self.continuation() {
                            start = self.pos;
                        } else {
                            // An escaped character: keep it as it is.
                            let next = b.get(self.pos + 1).copied();
                            match next {
                                Some(b'\n') | None => {
                                    return Err(self.err(line, "string is not closed"));
                                }
                                Some(ch) => {
                                    s.push(ch);
                                    self.pos += 2;
                                    start = self.pos;
                                }
                            }
                        }
                    }
                    _ => self.pos += 1,
                }
            }
            let s = String::from_utf8(s).map_err(|_| self.err(line, "string is not UTF-8"))?;
            return Ok((Tok::Str(s), line));
        }
        let start = self.pos;
        while self.pos < b.len() && is_word_byte(b[self.pos]) {
            // "/*" starts a comment even right after a word.
            if b[self.pos] == b'/' && b.get(self.pos + 1) == Some(&b'*') {
                break;
            }
            self.pos += 1;
        }
        let w = std::str::from_utf8(&b[start..self.pos])
            .map_err(|_| self.err(line, "text is not UTF-8"))?;
        Ok((Tok::Word(w.to_string()), line))
    }
}

/// Parses Liberty text into its top `library` group. `name` (usually the file
/// path) goes into error messages.
pub fn parse_groups(text: &str, name: &str) -> Result<Group, LibertyError> {
    let mut lx = Lexer {
        b: text.as_bytes(),
        pos: 0,
        line: 1,
        file: name,
        peeked: None,
    };
    let (t, line) = lx.next()?;
    let kind = match t {
        Tok::Word(w) => w,
        Tok::Eof => return Err(LibertyError::at(name, line, "empty file: no library group")),
        other => {
            return Err(lx.err(
                line,
                format!("expected 'library', found {}", other.describe()),
            ));
        }
    };
    if kind != "library" {
        return Err(lx.err(line, format!("expected a library group, found '{kind}'")));
    }
    let (t, l2) = lx.next()?;
    if t != Tok::LParen {
        return Err(lx.err(
            l2,
            format!("expected '(' after library, found {}", t.describe()),
        ));
    }
    let (args, _) = parse_args(&mut lx)?;
    let (t, l3) = lx.next()?;
    if t != Tok::LBrace {
        return Err(lx.err(
            l3,
            format!(
                "expected '{{' to open the library group, found {}",
                t.describe()
            ),
        ));
    }
    let mut g = Group {
        kind,
        args,
        line,
        attrs: Vec::new(),
        groups: Vec::new(),
    };
    parse_body(&mut lx, &mut g)?;
    let (t, l4) = lx.next()?;
    if t != Tok::Eof {
        return Err(lx.err(
            l4,
            format!("{} after the end of the library group", t.describe()),
        ));
    }
    Ok(g)
}

/// Reads `a, b, ...)` after an opening parenthesis: the arguments and the line of each.
fn parse_args(lx: &mut Lexer) -> Result<(Vec<String>, Vec<usize>), LibertyError> {
    let mut args = Vec::new();
    let mut lines = Vec::new();
    let (t, line) = lx.next()?;
    match t {
        Tok::RParen => return Ok((args, lines)),
        Tok::Word(w) | Tok::Str(w) => {
            args.push(w);
            lines.push(line);
        }
        other => {
            return Err(lx.err(
                line,
                format!("expected an argument or ')', found {}", other.describe()),
            ));
        }
    }
    loop {
        let (t, line) = lx.next()?;
        match t {
            Tok::RParen => return Ok((args, lines)),
            Tok::Comma => {}
            other => {
                return Err(lx.err(
                    line,
                    format!("expected ',' or ')', found {}", other.describe()),
                ));
            }
        }
        let (t, line) = lx.next()?;
        match t {
            Tok::Word(w) | Tok::Str(w) => {
                args.push(w);
                lines.push(line);
            }
            other => {
                return Err(lx.err(
                    line,
                    format!("expected an argument after ',', found {}", other.describe()),
                ));
            }
        }
    }
}

/// Reads statements up to the `}` that closes `g`.
fn parse_body(lx: &mut Lexer, g: &mut Group) -> Result<(), LibertyError> {
    loop {
        let (t, line) = lx.next()?;
        let name = match t {
            Tok::RBrace => return Ok(()),
            Tok::Eof => {
                return Err(lx.err(
                    line,
                    format!(
                        "file ends inside group {} opened at line {}: missing '}}'",
                        describe_group(g),
                        g.line
                    ),
                ));
            }
            Tok::Word(w) => w,
            other => {
                return Err(lx.err(
                    line,
                    format!(
                        "expected an attribute or group name, found {}",
                        other.describe()
                    ),
                ));
            }
        };
        let (t, l2) = lx.next()?;
        match t {
            Tok::Colon => {
                let (t, last) = lx.next()?;
                let value = match t {
                    Tok::Word(w) | Tok::Str(w) => w,
                    other => {
                        return Err(lx.err(
                            last,
                            format!(
                                "attribute {name}: expected a value, found {}",
                                other.describe()
                            ),
                        ));
                    }
                };
                let (t, l3) = lx.peek()?.clone();
                match t {
                    Tok::Semi => {
                        lx.next()?;
                    }
                    // No ';' at the end of the line, or before '}': the value ends there.
                    _ if l3 > last => {}
                    Tok::RBrace => {}
                    other => {
                        return Err(lx.err(
                            l3,
                            format!(
                                "attribute {name}: expected ';' after one value, found {}",
                                other.describe()
                            ),
                        ));
                    }
                }
                g.attrs.push(Attr {
                    name,
                    value: Value::Simple(value),
                    line,
                    arg_lines: Vec::new(),
                });
            }
            Tok::LParen => {
                let (args, arg_lines) = parse_args(lx)?;
                let (t, l3) = lx.peek()?.clone();
                match t {
                    Tok::LBrace => {
                        lx.next()?;
                        let mut sub = Group {
                            kind: name,
                            args,
                            line,
                            attrs: Vec::new(),
                            groups: Vec::new(),
                        };
                        parse_body(lx, &mut sub)?;
                        g.groups.push(sub);
                    }
                    Tok::Semi => {
                        lx.next()?;
                        g.attrs.push(Attr {
                            name,
                            value: Value::Complex(args),
                            line,
                            arg_lines,
                        });
                    }
                    _ if l3 > line => {
                        g.attrs.push(Attr {
                            name,
                            value: Value::Complex(args),
                            line,
                            arg_lines,
                        });
                    }
                    Tok::RBrace => {
                        g.attrs.push(Attr {
                            name,
                            value: Value::Complex(args),
                            line,
                            arg_lines,
                        });
                    }
                    other => {
                        return Err(lx.err(
                            l3,
                            format!(
                                "{name}(...): expected ';' or '{{', found {}",
                                other.describe()
                            ),
                        ));
                    }
                }
            }
            other => {
                return Err(lx.err(
                    l2,
                    format!(
                        "after '{name}': expected ':' or '(', found {}",
                        other.describe()
                    ),
                ));
            }
        }
    }
}

fn describe_group(g: &Group) -> String {
    match g.args.first() {
        Some(a) => format!("{} ({})", g.kind, a),
        None => g.kind.clone(),
    }
}

#[cfg(test)]
mod tests;
