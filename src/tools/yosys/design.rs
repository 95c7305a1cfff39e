//! The design the Yosys mapping check maps onto one Liberty, written from that
//! Liberty's own cells (see [`super::map_library`]), so that every library a
//! run writes is mapped with a design that uses the cells it holds.
//!
//! A flop whose ff group is a plain register (one clock edge, next_state one
//! input pin, at most one asynchronous clear or preset on one pin) is written
//! as `always` blocks, one register shape for each such ff group, for
//! dfflibmap to map. Every other cell (combinational cells, latches, other
//! flops) is instantiated: ABC cannot map logic onto a library of few
//! combinational cells (Yosys 0.69's ABC refuses a library with fewer than
//! three combinational cell classes), so the design does not ask it to.
//! When the library holds a register shape, each instantiated cell's inputs
//! come from registers and its outputs go into registers; otherwise they are
//! the module's ports. Input pins marked `clock : true` take the clock.

use crate::formats::liberty::function::{self, Expr};
use crate::formats::liberty::{Cell, Library};
use std::collections::BTreeSet;
use std::fmt::Write as _;

/// The top module of every mapping design.
pub const TOP: &str = "small_cells";

/// A plain register as an ff group gives it: the clock edge and an optional
/// asynchronous clear or preset with its active level.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct RegShape {
    /// True for the rising clock edge (clocked_on "CLK"), false for the
    /// falling one ("!CLK").
    pub rising: bool,
    /// An asynchronous clear (false) or preset (true), and true when it is
    /// active high; None for a register without one.
    pub async_set: Option<(bool, bool)>,
}

/// A mapping design written for one library.
#[derive(Debug, Clone, PartialEq)]
pub struct MapDesign {
    /// The Verilog text, top module [`TOP`].
    pub verilog: String,
    /// The cells instantiated (each must be in the mapped netlist).
    pub instantiated: BTreeSet<String>,
    /// The flop cells whose ff group gave a register shape (the registers
    /// must map onto some of these).
    pub register_cells: BTreeSet<String>,
    /// The register shapes written, each at least once.
    pub shapes: Vec<RegShape>,
}

/// A name the design may use as it is (a plain Verilog identifier).
fn ident(what: &str, s: &str) -> Result<(), String> {
    let mut ch = s.chars();
    let first_ok = ch.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_ok || !s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$') {
        return Err(format!("{what} {s:?} is not a plain Verilog identifier"));
    }
    Ok(())
}

/// Input and output pins of a cell, in file order; any other direction is an
/// error.
fn pins(cell: &Cell) -> Result<(Vec<&str>, Vec<&str>), String> {
    let (mut ins, mut outs) = (Vec::new(), Vec::new());
    for p in &cell.pins {
        ident(&format!("cell {} pin", cell.name), &p.name)?;
        match p.direction.as_str() {
            "input" => ins.push(p.name.as_str()),
            "output" => outs.push(p.name.as_str()),
            d => return Err(format!("cell {} pin {}: direction {d:?}, which the mapping design does not connect", cell.name, p.name)),
        }
    }
    if outs.is_empty() {
        return Err(format!("cell {}: no output pin", cell.name));
    }
    Ok((ins, outs))
}

/// Parses `text` (attribute `what` of a cell) and checks that it names only
/// `known` pins or state variables.
fn expr(cell: &Cell, what: &str, text: &str, known: &[&str]) -> Result<Expr, String> {
    let e = function::parse(text).map_err(|e| format!("cell {} {what}: {e}", cell.name))?;
    let mut vars = Vec::new();
    e.vars(&mut vars);
    if let Some(v) = vars.iter().find(|v| !known.contains(&v.as_str())) {
        return Err(format!("cell {} {what} {text:?} names {v}, which is none of {}", cell.name, known.join(", ")));
    }
    Ok(e)
}

/// Checks every output function of a cell (it must parse and name only the
/// cell's input pins or its ff or latch group's state variables).
fn check_functions(cell: &Cell, ins: &[&str]) -> Result<(), String> {
    let mut known: Vec<&str> = ins.to_vec();
    if let Some(ff) = &cell.ff {
        known.extend(ff.names.iter().map(|s| s.as_str()));
    }
    if let Some(l) = &cell.latch {
        known.extend(l.names.iter().map(|s| s.as_str()));
    }
    for p in cell.pins.iter().filter(|p| p.direction == "output") {
        let f = p.function.as_deref().ok_or_else(|| format!("cell {} output {}: no function", cell.name, p.name))?;
        expr(cell, &format!("output {} function", p.name), f, &known)?;
    }
    Ok(())
}

/// A pin or its negation: (pin, true when not negated).
fn literal(e: &Expr) -> Option<(&str, bool)> {
    match e {
        Expr::Var(v) => Some((v, true)),
        Expr::Not(a) => match a.as_ref() {
            Expr::Var(v) => Some((v, false)),
            _ => None,
        },
        _ => None,
    }
}

/// The register shape of a flop cell, None when it is not a plain register
/// (a latch, an ff group with an enable, scan or both a clear and a preset).
/// A clocked_on, clear or preset that does not parse or names a name other
/// than an input pin of the cell, or a next_state that names one other than
/// an input pin or a state variable, is an error.
pub fn reg_shape(cell: &Cell) -> Result<Option<RegShape>, String> {
    let Some(ff) = &cell.ff else { return Ok(None) };
    if cell.latch.is_some() {
        return Ok(None);
    }
    let (ins, _) = pins(cell)?;
    let clock = expr(cell, "ff clocked_on", &ff.clocked_on, &ins)?;
    let mut state: Vec<&str> = ins.clone();
    state.extend(ff.names.iter().map(|s| s.as_str()));
    let next = expr(cell, "ff next_state", &ff.next_state, &state)?;
    let clear = ff.clear.as_deref().map(|t| expr(cell, "ff clear", t, &ins)).transpose()?;
    let preset = ff.preset.as_deref().map(|t| expr(cell, "ff preset", t, &ins)).transpose()?;
    let (Some((_, rising)), Some((d, true))) = (literal(&clock), literal(&next)) else {
        return Ok(None);
    };
    if !ins.contains(&d) {
        return Ok(None);
    }
    let async_set = match (&clear, &preset) {
        (None, None) => None,
        (Some(c), None) => match literal(c) {
            Some((_, high)) => Some((false, high)),
            None => return Ok(None),
        },
        (None, Some(p)) => match literal(p) {
            Some((_, high)) => Some((true, high)),
            None => return Ok(None),
        },
        (Some(_), Some(_)) => return Ok(None),
    };
    Ok(Some(RegShape { rising, async_set }))
}

/// The Verilog lines being written: ports, declarations and statements.
#[derive(Default)]
struct Writer {
    ports: Vec<String>,
    decls: Vec<String>,
    body: Vec<String>,
    inputs: usize,
    outputs: usize,
    regs: usize,
    next_shape: usize,
    used: BTreeSet<usize>,
}

impl Writer {
    /// A new module input; gives its name.
    fn input(&mut self) -> String {
        let n = format!("d{}", self.inputs);
        self.inputs += 1;
        self.ports.push(n.clone());
        self.decls.push(format!("input {n};"));
        n
    }

    /// A new module output; gives its name.
    fn output(&mut self, reg: bool) -> String {
        let n = format!("q{}", self.outputs);
        self.outputs += 1;
        self.ports.push(n.clone());
        self.decls.push(format!("output {}{n};", if reg { "reg " } else { "" }));
        n
    }

    /// The next register shape, in turn.
    fn shape(&mut self, shapes: &[RegShape]) -> usize {
        let k = self.next_shape % shapes.len();
        self.next_shape += 1;
        k
    }

    /// `q <= d` on a register of shape `k`.
    fn register(&mut self, shapes: &[RegShape], k: usize, d: &str, q: &str) {
        let s = shapes[k];
        self.used.insert(k);
        let edge = if s.rising { "posedge" } else { "negedge" };
        self.body.push(match s.async_set {
            None => format!("always @({edge} clk) {q} <= {d};"),
            Some((preset, high)) => {
                let (r, value) = (format!("s{k}"), if preset { "1'b1" } else { "1'b0" });
                let (level, cond) = if high { ("posedge", r.clone()) } else { ("negedge", format!("!{r}")) };
                format!("always @({edge} clk or {level} {r}) if ({cond}) {q} <= {value}; else {q} <= {d};")
            }
        });
    }

    /// The net that drives an input pin: the clock, a register fed from a
    /// new module input, or a new module input.
    fn drive(&mut self, shapes: &[RegShape], clock: bool) -> String {
        if clock {
            return "clk".into();
        }
        let d = self.input();
        if shapes.is_empty() {
            return d;
        }
        let r = format!("r{}", self.regs);
        self.regs += 1;
        self.decls.push(format!("reg {r};"));
        let k = self.shape(shapes);
        self.register(shapes, k, &d, &r);
        r
    }

    /// The net an output pin drives: a wire into a register whose output is
    /// a module output, or a module output.
    fn sink(&mut self, shapes: &[RegShape]) -> String {
        if shapes.is_empty() {
            return self.output(false);
        }
        let w = format!("w{}", self.regs);
        self.regs += 1;
        self.decls.push(format!("wire {w};"));
        let q = self.output(true);
        let k = self.shape(shapes);
        self.register(shapes, k, &w, &q);
        w
    }
}

/// Writes the mapping design of `lib` (see the module's doc). A library with
/// no cell, a cell name or pin name that is not a plain Verilog identifier, a
/// pin that is neither input nor output, a cell without an output, or an
/// output function or ff group that does not parse or names no pin of its
/// cell is an error naming the cell.
pub fn map_design(lib: &Library) -> Result<MapDesign, String> {
    if lib.cells.is_empty() {
        return Err(format!("library {}: no cell", lib.name));
    }
    let mut shapes: Vec<RegShape> = Vec::new();
    let mut register_cells = BTreeSet::new();
    let mut inst: Vec<&Cell> = Vec::new();
    for c in &lib.cells {
        ident("cell name", &c.name)?;
        let (ins, _) = pins(c)?;
        check_functions(c, &ins)?;
        match reg_shape(c)? {
            Some(s) => {
                register_cells.insert(c.name.clone());
                if !shapes.contains(&s) {
                    shapes.push(s);
                }
            }
            None => inst.push(c),
        }
    }
    shapes.sort();
    let mut w = Writer::default();
    let mut instances = Vec::new();
    for (i, c) in inst.iter().enumerate() {
        let mut conns = Vec::new();
        for p in &c.pins {
            let net = if p.direction == "input" { w.drive(&shapes, p.clock) } else { w.sink(&shapes) };
            conns.push(format!(".{}({net})", p.name));
        }
        instances.push(format!("{} u{i} ({});", c.name, conns.join(", ")));
    }
    for k in 0..shapes.len() {
        if !w.used.contains(&k) {
            let d = w.input();
            let q = w.output(true);
            w.register(&shapes, k, &d, &q);
        }
    }
    let clocked = !shapes.is_empty() || inst.iter().any(|c| c.pins.iter().any(|p| p.clock && p.direction == "input"));
    let mut ports: Vec<String> = Vec::new();
    let mut decls: Vec<String> = Vec::new();
    if clocked {
        ports.push("clk".into());
        decls.push("input clk;".into());
    }
    for (k, s) in shapes.iter().enumerate() {
        if s.async_set.is_some() {
            ports.push(format!("s{k}"));
            decls.push(format!("input s{k};"));
        }
    }
    ports.extend(w.ports);
    decls.extend(w.decls);
    let mut v = String::new();
    let _ = writeln!(v, "// Written by Eclat for the Yosys mapping check of library {} (src/tools/yosys/design.rs):", lib.name);
    let _ = writeln!(v, "// {} register shape(s) for dfflibmap, {} cell(s) instantiated.", shapes.len(), inst.len());
    let _ = writeln!(v, "module {TOP} ({});", ports.join(", "));
    for l in decls.iter().chain(&instances).chain(&w.body) {
        let _ = writeln!(v, "  {l}");
    }
    v.push_str("endmodule\n");
    Ok(MapDesign { verilog: v, instantiated: inst.iter().map(|c| c.name.clone()).collect(), register_cells, shapes })
}

#[cfg(test)]
mod tests;
