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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::pathsim::{PathEvent, PinPoint};

    /// A run with made-up times on every pin the real run measures (no ngspice).
    fn synthetic_run(p: &Path) -> PathRun {
        let clk_l = p.clock_pins_to("ff_launch").unwrap();
        let clk_c = p.clock_pins_to("ff_capture").unwrap();
        let data = p.data_pins().unwrap();
        let mk = |pins: &[(&str, Edge)], k: f64| -> Vec<PinPoint> {
            pins.iter()
                .enumerate()
                .map(|(i, (n, e))| PinPoint { pin: n.to_string(), edge: *e, t50_ns: i as f64 * 0.1 + k * 0.001 * (i * i) as f64, slew_ns: 0.05 })
                .collect()
        };
        let mut clock: Vec<String> = clk_l.clone();
        clock.extend(clk_c[2..].iter().cloned());
        let ev = |ce: Edge, qe: Option<Edge>, k: f64| {
            let mut pins: Vec<(&str, Edge)> = clock.iter().map(|c| (c.as_str(), ce)).collect();
            let mut pts = Vec::new();
            if let Some(q) = qe {
                pins.push((data[1].as_str(), q));
                pins.push((data[2].as_str(), q));
                pins.push((data[3].as_str(), q));
                pins.push((data[4].as_str(), q));
                pts.push(PinPoint { pin: "din".into(), edge: q, t50_ns: -2.0, slew_ns: 0.1 });
                pts.push(PinPoint { pin: "ff_launch/D".into(), edge: q, t50_ns: -1.9999, slew_ns: 0.1 });
            }
            if k >= 2.0 {
                let e = if qe.is_some() { Edge::Rise } else { Edge::Fall };
                pins.push(("ff_capture/Q", e));
                pins.push(("dout", e));
            }
            let mut v = mk(&pins, k);
            v.extend(pts);
            PathEvent { clock_edge: ce, q_edge: qe, points: v }
        };
        PathRun {
            events: vec![
                ev(Edge::Rise, Some(Edge::Rise), 1.0),
                ev(Edge::Fall, None, 1.5),
                ev(Edge::Rise, Some(Edge::Fall), 2.0),
                ev(Edge::Rise, None, 3.0),
            ],
            max_step_ns: 0.001,
        }
    }

    fn check_round_trip(s: &Spec, p: &Path, run: &PathRun) -> String {
        let want = sdf_from_run(p, run).unwrap();
        let text = write_sdf(s, p, run).unwrap();
        let got = read_sdf(&text).unwrap();
        assert_eq!(got.design, "spine");
        assert_eq!(got.timescale_ns, 1.0);
        assert_eq!(got.cells.len(), p.instances.len());
        assert_eq!(got.interconnects.len(), want.interconnects.len());
        let close = |a: RiseFall, b: RiseFall| (a.rise - b.rise).abs() <= 5e-7 && (a.fall - b.fall).abs() <= 5e-7;
        for (a, b) in got.cells.iter().zip(want.cells.iter()) {
            assert_eq!((&a.celltype, &a.instance), (&b.celltype, &b.instance));
            assert_eq!(a.iopaths.len(), 1);
            assert_eq!((&a.iopaths[0].from, &a.iopaths[0].to), (&b.iopaths[0].from, &b.iopaths[0].to));
            assert!(close(a.iopaths[0].delay, b.iopaths[0].delay), "{a:?} {b:?}");
        }
        for (a, b) in got.interconnects.iter().zip(want.interconnects.iter()) {
            assert_eq!((&a.from, &a.to), (&b.from, &b.to));
            assert!(close(a.delay, b.delay), "{a:?} {b:?}");
        }
        text
    }

    #[test]
    fn round_trip_of_a_synthetic_run() {
        let (s, p) = crate::path::tests::spine();
        let run = synthetic_run(&p);
        let text = check_round_trip(&s, &p, &run);
        let d = read_sdf(&text).unwrap();
        let ff = d.cells.iter().find(|c| c.instance == "ff_launch").unwrap();
        assert_eq!(ff.iopaths[0].from, "posedge CLK");
        let u = d.cells.iter().find(|c| c.instance == "u_logic").unwrap();
        assert_eq!(u.iopaths[0].from, "B1");
        // u_logic X rises when Q rises (B1->X is positive unate): the rise value
        // comes from the Q-rise event.
        let e1 = &run.events[0];
        assert_eq!(e1.q_edge, Some(crate::model::Edge::Rise));
        let want = e1.point("u_logic/X").unwrap().t50_ns - e1.point("u_logic/B1").unwrap().t50_ns;
        assert!((u.iopaths[0].delay.rise - want).abs() < 5e-7);
        // Case nets get no INTERCONNECT; the 8 switching nets' 9 loads do.
        assert_eq!(d.interconnects.len(), 9);
        assert!(!d.interconnects.iter().any(|i| i.from == "a2_n" || i.from == "b2"));
        crate::path::tests::check_case("spine_synthetic.sdf", &text);
    }

    #[test]
    fn a_missing_measurement_names_the_pin() {
        let (s, p) = crate::path::tests::spine();
        let mut run = synthetic_run(&p);
        for e in &mut run.events {
            e.points.retain(|x| x.pin != "ff_capture/Q" || x.edge != Edge::Rise);
        }
        let e = write_sdf(&s, &p, &run).unwrap_err();
        assert!(e.contains("ff_capture/Q") && e.contains("rise"), "{e}");
    }

    #[test]
    fn garbled_sdf_fails() {
        let (s, p) = crate::path::tests::spine();
        let text = write_sdf(&s, &p, &synthetic_run(&p)).unwrap();
        assert!(read_sdf(&text[..text.len() - 3]).is_err());
        assert!(read_sdf(&text.replace("(TIMESCALE 1ns)", "")).is_err());
        assert!(read_sdf(&text.replacen("(IOPATH A X", "(IOPATH A", 1)).is_err());
        assert!(read_sdf(&text.replacen("ABSOLUTE", "INCREMENT", 1)).is_err());
        assert!(read_sdf(&text.replacen("(0.", "(x.", 1)).is_err());
        assert!(read_sdf("").is_err());
        // A 1ps timescale scales values to ns.
        let a = read_sdf(&text).unwrap();
        let b = read_sdf(&text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")).unwrap();
        let (x, y) = (a.cells[0].iopaths[0].delay.rise, b.cells[0].iopaths[0].delay.rise);
        assert!((y - x * 1e-3).abs() < 1e-12);
    }

    #[test]
    fn round_trip_of_the_spine_run_and_opensta() {
        let (s, p, run) = crate::sim::pathsim::tests::run_spine("test_path_sdf");
        let sdf = check_round_trip(&s, &p, &run);
        let dir = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_path_sdf");
        let lib = s.kit_file(&s.corner.liberty).unwrap();
        let files = [
            ("spine.v", crate::formats::verilog::write_verilog(&p).unwrap()),
            ("spine.sdc", crate::formats::sdc::write_sdc(&p, &s.sdc, &s.derates)),
            ("spine.spef", crate::formats::spef::write_spef(&p)),
            ("spine.sdf", sdf),
        ];
        for (n, t) in &files {
            std::fs::write(dir.join(n), t).unwrap();
        }
        let (v, sdc, spef, sdf) = (dir.join("spine.v"), dir.join("spine.sdc"), dir.join("spine.spef"), dir.join("spine.sdf"));
        crate::tools::sta::read_check(&[lib.clone()], &v, &p.module, &spef, &sdc, Some(&sdf), &dir.join("sta_read")).unwrap();
        let arr = crate::tools::sta::sdf_arrival(&lib, &v, &p.module, &sdc, Some(&spef), &sdf, "ff_capture/D", &dir.join("sta_sdf")).unwrap();
        // With the SDF, OpenSTA's arrival at D for each edge is ngspice's for the
        // launch event that moves D that way.
        for e in [Edge::Rise, Edge::Fall] {
            let ev = run
                .events
                .iter()
                .filter(|x| x.q_edge.is_some())
                .find(|x| x.point("ff_capture/D").is_ok_and(|d| d.edge == e))
                .unwrap();
            let sp = ev.point("ff_capture/D").unwrap().t50_ns;
            eprintln!("D {}: OpenSTA with the SDF {:.5} ns, ngspice {sp:.5} ns", e.word(), arr[&e]);
            assert!((arr[&e] - sp).abs() <= s.limits.sdf_arrival_ns, "{} vs {sp}", arr[&e]);
        }
    }
}
