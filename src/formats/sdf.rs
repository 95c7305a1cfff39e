//! SDF 3.0 of the spine path written from a path run (every value a delay
//! measured in ngspice at the delay thresholds), and its reader.
//! One CELL per instance with the IOPATH of the input the path uses
//! (`(IOPATH (posedge CLK) Q ...)` for a flop), and one INTERCONNECT per driver
//! to load pin pair. Nets driven by a case port never switch in the run and get
//! no INTERCONNECT.

use crate::model::Edge;
use crate::path::{split_pin, Path};
use crate::sim::pathsim::PathRun;
use crate::spec::Spec;

/// A rise/fall delay pair, ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RiseFall {
    /// Delay to the output (or load) rising, ns.
    pub rise: f64,
    /// Delay to the output (or load) falling, ns.
    pub fall: f64,
}

/// An IOPATH.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfIopath {
    /// Input port spec: `A` or `posedge CLK`.
    pub from: String,
    /// Output pin.
    pub to: String,
    /// Delays.
    pub delay: RiseFall,
}

/// A CELL entry.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfCell {
    /// CELLTYPE.
    pub celltype: String,
    /// INSTANCE (empty for the top).
    pub instance: String,
    /// IOPATHs.
    pub iopaths: Vec<SdfIopath>,
}

/// An INTERCONNECT.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfInterconnect {
    /// Driver (`inst/pin` or port).
    pub from: String,
    /// Load (`inst/pin` or port).
    pub to: String,
    /// Delays.
    pub delay: RiseFall,
}

/// An SDF's delays.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfData {
    /// DESIGN.
    pub design: String,
    /// TIMESCALE in ns.
    pub timescale_ns: f64,
    /// Cells with IOPATHs.
    pub cells: Vec<SdfCell>,
    /// INTERCONNECTs.
    pub interconnects: Vec<SdfInterconnect>,
}

/// The delay from `from` to `to` in the first event that measured both with
/// `to` moving `edge`; the error names the pins and edge.
fn delay(run: &PathRun, from: &str, to: &str, edge: Edge, rising_from: bool) -> Result<f64, String> {
    for e in &run.events {
        let (Ok(a), Ok(b)) = (e.point(from), e.point(to)) else { continue };
        if b.edge == edge && (!rising_from || a.edge == Edge::Rise) {
            return Ok(b.t50_ns - a.t50_ns);
        }
    }
    Err(format!("SDF: no measurement of {from} -> {to} with {to} {}", edge.word()))
}

fn pair(run: &PathRun, from: &str, to: &str, rising_from: bool) -> Result<RiseFall, String> {
    Ok(RiseFall {
        rise: delay(run, from, to, Edge::Rise, rising_from)?,
        fall: delay(run, from, to, Edge::Fall, rising_from)?,
    })
}

/// The SDF's delays taken from a path run.
pub fn sdf_from_run(path: &Path, run: &PathRun) -> Result<SdfData, String> {
    let measured = |pin: &str| run.events.iter().any(|e| e.point(pin).is_ok());
    let mut cells = Vec::new();
    for inst in &path.instances {
        let outs = path.output_pins(&inst.name);
        if outs.len() != 1 {
            return Err(format!("SDF: instance {} has {} outputs on nets", inst.name, outs.len()));
        }
        let out = &outs[0];
        let opin = split_pin(out).unwrap().1.to_string();
        let (from_pin, from_spec, rising) = match &inst.clock {
            Some(c) => (format!("{}/{c}", inst.name), format!("posedge {c}"), true),
            None => {
                let ins: Vec<String> = path.input_pins(&inst.name).into_iter().filter(|p| measured(p)).collect();
                if ins.len() != 1 {
                    return Err(format!("SDF: instance {} has {} switching inputs in the run (one expected)", inst.name, ins.len()));
                }
                let p = split_pin(&ins[0]).unwrap().1.to_string();
                (ins[0].clone(), p, false)
            }
        };
        let d = pair(run, &from_pin, out, rising).map_err(|e| format!("{e} (instance {})", inst.name))?;
        cells.push(SdfCell {
            celltype: inst.cell.clone(),
            instance: inst.name.clone(),
            iopaths: vec![SdfIopath { from: from_spec, to: opin, delay: d }],
        });
    }
    let mut ics = Vec::new();
    for n in &path.nets {
        if path.case.contains_key(&n.driver) {
            continue;
        }
        for l in &n.loads {
            let d = pair(run, &n.driver, &l.pin, false).map_err(|e| format!("{e} (net {})", n.name))?;
            ics.push(SdfInterconnect { from: n.driver.clone(), to: l.pin.clone(), delay: d });
        }
    }
    Ok(SdfData { design: path.module.clone(), timescale_ns: 1.0, cells, interconnects: ics })
}

fn rv(v: f64) -> String {
    format!("({v:.6}:{v:.6}:{v:.6})")
}

/// Writes SDF 3.0 text (TIMESCALE 1ns) of the path's delays from a run.
pub fn write_sdf(spec: &Spec, path: &Path, run: &PathRun) -> Result<String, String> {
    let d = sdf_from_run(path, run)?;
    let c = &spec.corner;
    let mut s = String::new();
    s.push_str("(DELAYFILE\n");
    s.push_str("  (SDFVERSION \"3.0\")\n");
    s.push_str(&format!("  (DESIGN \"{}\")\n", d.design));
    s.push_str("  (VENDOR \"Eclat\")\n");
    s.push_str("  (PROGRAM \"eclat\")\n");
    s.push_str(&format!("  (VERSION \"{}\")\n", env!("CARGO_PKG_VERSION")));
    s.push_str("  (DIVIDER /)\n");
    s.push_str(&format!("  (VOLTAGE {v}:{v}:{v})\n", v = c.supply_v));
    s.push_str(&format!("  (PROCESS \"{}\")\n", c.model_section));
    s.push_str(&format!("  (TEMPERATURE {t}:{t}:{t})\n", t = c.temperature_c));
    s.push_str("  (TIMESCALE 1ns)\n");
    s.push_str(&format!("  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n", d.design));
    for i in &d.interconnects {
        s.push_str(&format!(
            "        (INTERCONNECT {} {} {} {})\n",
            i.from,
            i.to,
            rv(i.delay.rise),
            rv(i.delay.fall)
        ));
    }
    s.push_str("      )\n    )\n  )\n");
    for cell in &d.cells {
        s.push_str(&format!("  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE {})\n    (DELAY\n      (ABSOLUTE\n", cell.celltype, cell.instance));
        for io in &cell.iopaths {
            let from = if io.from.contains(' ') { format!("({})", io.from) } else { io.from.clone() };
            s.push_str(&format!("        (IOPATH {from} {} {} {})\n", io.to, rv(io.delay.rise), rv(io.delay.fall)));
        }
        s.push_str("      )\n    )\n  )\n");
    }
    s.push_str(")\n");
    Ok(s)
}

/// An s-expression node.
#[derive(Debug, Clone)]
enum Sx {
    Atom(String),
    List(Vec<Sx>),
}

fn parse_sx(text: &str) -> Result<Sx, String> {
    let mut toks = Vec::new();
    let mut cur = String::new();
    let mut in_q = false;
    for ch in text.chars() {
        if in_q {
            if ch == '"' {
                in_q = false;
                toks.push(std::mem::take(&mut cur));
            } else {
                cur.push(ch);
            }
            continue;
        }
        match ch {
            '"' => in_q = true,
            '(' | ')' => {
                if !cur.is_empty() {
                    toks.push(std::mem::take(&mut cur));
                }
                toks.push(ch.to_string());
            }
            c if c.is_whitespace() => {
                if !cur.is_empty() {
                    toks.push(std::mem::take(&mut cur));
                }
            }
            c => cur.push(c),
        }
    }
    if in_q {
        return Err("SDF: unclosed string".into());
    }
    if !cur.is_empty() {
        toks.push(cur);
    }
    let mut stack: Vec<Vec<Sx>> = vec![Vec::new()];
    for t in toks {
        match t.as_str() {
            "(" => stack.push(Vec::new()),
            ")" => {
                let l = stack.pop().unwrap();
                stack.last_mut().ok_or("SDF: unbalanced ')'")?.push(Sx::List(l));
                if stack.is_empty() {
                    return Err("SDF: unbalanced ')'".into());
                }
            }
            _ => stack.last_mut().unwrap().push(Sx::Atom(t)),
        }
    }
    if stack.len() != 1 {
        return Err("SDF: unbalanced '('".into());
    }
    let mut top = stack.pop().unwrap();
    if top.len() != 1 {
        return Err("SDF: expected one DELAYFILE".into());
    }
    Ok(top.pop().unwrap())
}

fn head(l: &[Sx]) -> &str {
    match l.first() {
        Some(Sx::Atom(a)) => a,
        _ => "",
    }
}

fn atom(x: &Sx, what: &str) -> Result<String, String> {
    match x {
        Sx::Atom(a) => Ok(a.clone()),
        Sx::List(_) => Err(format!("SDF: {what}: expected a name")),
    }
}

/// An rvalue `(a:b:c)` or `(v)`: the typical (middle) value, or the only one;
/// every part must be a number.
fn rvalue(x: &Sx, scale: f64, what: &str) -> Result<f64, String> {
    let Sx::List(l) = x else { return Err(format!("SDF: {what}: expected a value in parentheses")) };
    if l.len() != 1 {
        return Err(format!("SDF: {what}: empty or odd value"));
    }
    let a = atom(&l[0], what)?;
    let parts: Vec<&str> = a.split(':').collect();
    if parts.len() != 1 && parts.len() != 3 {
        return Err(format!("SDF: {what}: cannot read value {a}"));
    }
    let vals = parts
        .iter()
        .map(|t| t.parse::<f64>().map_err(|_| format!("SDF: {what}: cannot read value {a}")))
        .collect::<Result<Vec<f64>, String>>()?;
    Ok(vals[vals.len() / 2] * scale)
}

fn timescale(l: &[Sx]) -> Result<f64, String> {
    let s: String = l[1..].iter().map(|x| atom(x, "TIMESCALE")).collect::<Result<Vec<_>, _>>()?.join("");
    let (num, unit) = s.split_at(s.find(|c: char| c.is_alphabetic()).ok_or("SDF: TIMESCALE without unit")?);
    let n: f64 = num.parse().map_err(|_| format!("SDF: TIMESCALE {s}"))?;
    let u = match unit {
        "us" => 1e3,
        "ns" => 1.0,
        "ps" => 1e-3,
        _ => return Err(format!("SDF: TIMESCALE unit {unit}")),
    };
    Ok(n * u)
}

/// Reads an SDF of the form [`write_sdf`] writes (DELAY ABSOLUTE with IOPATH and
/// INTERCONNECT); values in ns. Other delay entries are an error naming them.
pub fn read_sdf(text: &str) -> Result<SdfData, String> {
    let Sx::List(top) = parse_sx(text)? else { return Err("SDF: no DELAYFILE".into()) };
    if head(&top) != "DELAYFILE" {
        return Err("SDF: no DELAYFILE".into());
    }
    let mut d = SdfData { design: String::new(), timescale_ns: 0.0, cells: vec![], interconnects: vec![] };
    let mut version_ok = false;
    for x in &top[1..] {
        let Sx::List(l) = x else { return Err("SDF: stray atom in DELAYFILE".into()) };
        match head(l) {
            "SDFVERSION" => version_ok = l.len() == 2 && atom(&l[1], "SDFVERSION")?.starts_with('3'),
            "DESIGN" => d.design = atom(l.get(1).ok_or("SDF: DESIGN empty")?, "DESIGN")?,
            "TIMESCALE" => d.timescale_ns = timescale(l)?,
            "VENDOR" | "PROGRAM" | "VERSION" | "DIVIDER" | "VOLTAGE" | "PROCESS" | "TEMPERATURE" | "DATE" => {}
            "CELL" => {
                if d.timescale_ns == 0.0 {
                    return Err("SDF: CELL before TIMESCALE".into());
                }
                let sc = d.timescale_ns;
                let mut cell = SdfCell { celltype: String::new(), instance: String::new(), iopaths: vec![] };
                for y in &l[1..] {
                    let Sx::List(m) = y else { return Err("SDF: stray atom in CELL".into()) };
                    match head(m) {
                        "CELLTYPE" => cell.celltype = atom(m.get(1).ok_or("SDF: CELLTYPE empty")?, "CELLTYPE")?,
                        "INSTANCE" => {
                            if let Some(i) = m.get(1) {
                                cell.instance = atom(i, "INSTANCE")?;
                            }
                        }
                        "DELAY" => {
                            for z in &m[1..] {
                                let Sx::List(a) = z else { return Err("SDF: stray atom in DELAY".into()) };
                                if head(a) != "ABSOLUTE" {
                                    return Err(format!("SDF: {} delays not read", head(a)));
                                }
                                for e in &a[1..] {
                                    let Sx::List(en) = e else { return Err("SDF: stray atom in ABSOLUTE".into()) };
                                    let what = format!("{} in cell {}", head(en), cell.instance);
                                    if en.len() != 5 {
                                        return Err(format!("SDF: {what}: expected two ports and rise and fall values"));
                                    }
                                    let rf = RiseFall { rise: rvalue(&en[3], sc, &what)?, fall: rvalue(&en[4], sc, &what)? };
                                    match head(en) {
                                        "IOPATH" => {
                                            let from = match &en[1] {
                                                Sx::Atom(a) => a.clone(),
                                                Sx::List(p) => p.iter().map(|q| atom(q, &what)).collect::<Result<Vec<_>, _>>()?.join(" "),
                                            };
                                            cell.iopaths.push(SdfIopath { from, to: atom(&en[2], &what)?, delay: rf });
                                        }
                                        "INTERCONNECT" => d.interconnects.push(SdfInterconnect {
                                            from: atom(&en[1], &what)?,
                                            to: atom(&en[2], &what)?,
                                            delay: rf,
                                        }),
                                        other => return Err(format!("SDF: entry {other} not read")),
                                    }
                                }
                            }
                        }
                        other => return Err(format!("SDF: CELL entry {other} not read")),
                    }
                }
                if !cell.iopaths.is_empty() || !cell.instance.is_empty() {
                    d.cells.push(cell);
                }
            }
            other => return Err(format!("SDF: header entry {other} not read")),
        }
    }
    if !version_ok || d.timescale_ns == 0.0 {
        return Err("SDF: no SDFVERSION 3.x or no TIMESCALE".into());
    }
    Ok(d)
}


/// How far a value read back from a written SDF may lie from the run's, ns
/// (the writer's six decimals, half a unit of the last).
pub const ROUND_TRIP_NS: f64 = 5e-7;

/// Every difference between an SDF as read back (`got`) and the data it was
/// written from (`want`): design, timescale, each CELL's type, instance and
/// IOPATH, each INTERCONNECT's pins, and each delay within [`ROUND_TRIP_NS`].
/// Empty when they agree.
pub fn round_trip_errors(want: &SdfData, got: &SdfData) -> Vec<String> {
    let mut errs = Vec::new();
    if got.design != want.design {
        errs.push(format!("DESIGN {:?}, written {:?}", got.design, want.design));
    }
    if got.timescale_ns != want.timescale_ns {
        errs.push(format!("TIMESCALE {} ns, written {} ns", got.timescale_ns, want.timescale_ns));
    }
    if got.cells.len() != want.cells.len() || got.interconnects.len() != want.interconnects.len() {
        errs.push(format!(
            "{} CELLs and {} INTERCONNECTs read back, {} and {} written",
            got.cells.len(),
            got.interconnects.len(),
            want.cells.len(),
            want.interconnects.len()
        ));
    }
    let close = |a: RiseFall, b: RiseFall| (a.rise - b.rise).abs() <= ROUND_TRIP_NS && (a.fall - b.fall).abs() <= ROUND_TRIP_NS;
    for (a, b) in got.cells.iter().zip(&want.cells) {
        let same = (&a.celltype, &a.instance) == (&b.celltype, &b.instance)
            && a.iopaths.len() == b.iopaths.len()
            && a.iopaths.iter().zip(&b.iopaths).all(|(x, y)| (&x.from, &x.to) == (&y.from, &y.to) && close(x.delay, y.delay));
        if !same {
            errs.push(format!("CELL read back as {a:?}, written {b:?}"));
        }
    }
    for (a, b) in got.interconnects.iter().zip(&want.interconnects) {
        if (&a.from, &a.to) != (&b.from, &b.to) || !close(a.delay, b.delay) {
            errs.push(format!("INTERCONNECT read back as {a:?}, written {b:?}"));
        }
    }
    errs
}

/// The SDF of `run`, written and read back: its text once the values read
/// back equal the run's ([`round_trip_errors`]); an error naming every
/// difference otherwise.
pub fn write_checked(spec: &Spec, path: &Path, run: &PathRun) -> Result<String, String> {
    let want = sdf_from_run(path, run)?;
    let text = write_sdf(spec, path, run)?;
    let got = read_sdf(&text).map_err(|e| format!("SDF read back: {e}"))?;
    let errs = round_trip_errors(&want, &got);
    if !errs.is_empty() {
        return Err(format!("SDF read back differs from the run: {}", errs.join("; ")));
    }
    Ok(text)
}

#[cfg(test)]
mod tests;
