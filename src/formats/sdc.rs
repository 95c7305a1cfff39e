//! SDC of the spine path (clock, propagated clock, input transitions, output
//! load, input delays of the data inputs, derates, case values) and a reader of
//! the same commands. No output delay is written: the path from the capture flop
//! to its output port stays unconstrained, and OpenSTA's report of it
//! (report_checks -unconstrained) gives the capture clock path with either
//! Liberty, also one with no setup/hold arc on the capture flop
//! (src/tools/sta.rs time_path).

use crate::path::Path;
use crate::spec::{Derates, Sdc, Spec};
use std::collections::BTreeMap;

fn ports(list: &[String]) -> String {
    format!("[get_ports {{{}}}]", list.join(" "))
}

/// The input ports that carry data, in `inputs` order: every input other than
/// the clock port and the case-analysis inputs. A case-analysis input is held
/// constant, launches no path and so takes no input delay, as a timing engineer
/// treats a constant pin.
pub fn data_inputs(inputs: &[String], clock_port: &str, case: &BTreeMap<String, u8>) -> Vec<String> {
    inputs.iter().filter(|p| *p != clock_port && !case.contains_key(*p)).cloned().collect()
}

/// Writes the SDC: create_clock on the clock port, set_propagated_clock,
/// set_input_transition on every input (the clock port among them), set_load on
/// the outputs, set_input_delay -max and -min relative to the clock on the data
/// inputs ([`data_inputs`]; none on the clock port or the case-analysis inputs),
/// no set_output_delay, set_timing_derate -early/-late for cell and net delays,
/// set_case_analysis for the case values.
pub fn write_sdc(path: &Path, sdc: &Sdc, derates: &Derates) -> String {
    let clk = &sdc.clock_name;
    let data = data_inputs(&path.ports.inputs, &path.clock_port, &path.case);
    let mut s = String::new();
    s.push_str(&format!("# SDC of {} written by Eclat (corner {}).\n", path.module, path.corner));
    s.push_str(&format!(
        "create_clock -name {clk} -period {} {}\n",
        sdc.clock_period_ns,
        ports(std::slice::from_ref(&path.clock_port))
    ));
    s.push_str(&format!("set_propagated_clock [get_clocks {{{clk}}}]\n"));
    s.push_str(&format!("set_input_transition {} {}\n", sdc.input_transition_ns, ports(&path.ports.inputs)));
    s.push_str(&format!("set_load {} {}\n", sdc.output_load_pf, ports(&path.ports.outputs)));
    if !data.is_empty() {
        for (flag, v) in [("-max", sdc.input_delay_max_ns), ("-min", sdc.input_delay_min_ns)] {
            s.push_str(&format!("set_input_delay -clock [get_clocks {{{clk}}}] {flag} {v} {}\n", ports(&data)));
        }
    }
    for kind in ["cell_delay", "net_delay"] {
        s.push_str(&format!("set_timing_derate -early -{kind} {}\n", derates.early));
        s.push_str(&format!("set_timing_derate -late -{kind} {}\n", derates.late));
    }
    for (p, v) in &path.case {
        s.push_str(&format!("set_case_analysis {v} {}\n", ports(std::slice::from_ref(p))));
    }
    s
}

/// Differences between the input delays of an SDC read back and the spec's:
/// every data input ([`data_inputs`] of the spec's path ports) must carry
/// input_delay_max_ns as its -max and input_delay_min_ns as its -min delay, both
/// relative to the spec's clock, and no other port may carry an input delay.
/// Empty when they agree.
pub fn input_delay_errors(d: &SdcData, spec: &Spec) -> Vec<String> {
    let ps = &spec.path.ports;
    let data = data_inputs(&ps.inputs, &spec.sdc.clock_port, &ps.case);
    let clk = &spec.sdc.clock_name;
    let mut errs = Vec::new();
    for (what, got, want) in [("max", &d.input_delay_max, spec.sdc.input_delay_max_ns), ("min", &d.input_delay_min, spec.sdc.input_delay_min_ns)] {
        for p in &data {
            match got.get(p) {
                Some((c, v)) if c == clk && *v == want => {}
                other => errs.push(format!("input delay -{what} on {p}: {other:?}, spec {want} ns relative to {clk}")),
            }
        }
        for p in got.keys().filter(|p| !data.contains(p)) {
            errs.push(format!("input delay -{what} on {p}, which is not a data input"));
        }
    }
    errs
}

/// The SDC read back.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct SdcData {
    /// create_clock -name.
    pub clock_name: String,
    /// create_clock port.
    pub clock_port: String,
    /// create_clock -period, ns.
    pub period_ns: f64,
    /// Clocks named in set_propagated_clock.
    pub propagated: Vec<String>,
    /// set_input_transition per port, ns.
    pub input_transition: BTreeMap<String, f64>,
    /// set_load per port, pF.
    pub load: BTreeMap<String, f64>,
    /// set_input_delay -max per port: (clock, ns). A set_input_delay with
    /// neither -max nor -min sets both.
    pub input_delay_max: BTreeMap<String, (String, f64)>,
    /// set_input_delay -min per port: (clock, ns).
    pub input_delay_min: BTreeMap<String, (String, f64)>,
    /// set_timing_derate: ("early"/"late", "cell_delay"/"net_delay") -> value.
    pub derates: BTreeMap<(String, String), f64>,
    /// set_case_analysis per port.
    pub case: BTreeMap<String, u8>,
}

/// Splits a Tcl command line into words, keeping `[...]` and `{...}` groups whole.
fn words(line: &str) -> Result<Vec<String>, String> {
    let mut v = Vec::new();
    let mut cur = String::new();
    let mut depth = 0i32;
    for ch in line.chars() {
        match ch {
            '[' | '{' => {
                depth += 1;
                cur.push(ch);
            }
            ']' | '}' => {
                depth -= 1;
                cur.push(ch);
                if depth < 0 {
                    return Err(format!("SDC: unbalanced brackets: '{line}'"));
                }
            }
            c if c.is_whitespace() && depth == 0 => {
                if !cur.is_empty() {
                    v.push(std::mem::take(&mut cur));
                }
            }
            c => cur.push(c),
        }
    }
    if depth != 0 {
        return Err(format!("SDC: unbalanced brackets: '{line}'"));
    }
    if !cur.is_empty() {
        v.push(cur);
    }
    Ok(v)
}

/// The names inside `[get_ports {a b}]` or `[get_clocks {c}]`.
fn object_names(word: &str, kind: &str) -> Result<Vec<String>, String> {
    let inner = word
        .strip_prefix('[')
        .and_then(|w| w.strip_suffix(']'))
        .ok_or_else(|| format!("SDC: expected [{kind} ...], got '{word}'"))?
        .trim();
    let rest = inner
        .strip_prefix(kind)
        .ok_or_else(|| format!("SDC: expected [{kind} ...], got '{word}'"))?
        .trim();
    let rest = rest.trim_start_matches('{').trim_end_matches('}');
    let names: Vec<String> = rest.split_whitespace().map(String::from).collect();
    if names.is_empty() {
        return Err(format!("SDC: no names in '{word}'"));
    }
    Ok(names)
}

fn number(w: &str, line: &str) -> Result<f64, String> {
    w.parse::<f64>().map_err(|_| format!("SDC: cannot read number '{w}' in '{line}'"))
}

/// Reads one `set_input_delay -clock [get_clocks {c}] [-max] [-min] VALUE
/// [get_ports {...}]` (options in any order) into `d`. An unknown option, a
/// missing clock, value or port list, a word given twice, and a second delay of
/// the same kind on one port are errors naming the line.
fn read_input_delay(w: &[String], line: &str, d: &mut SdcData) -> Result<(), String> {
    let bad = |why: &str| format!("SDC: {why} in '{line}'");
    let (mut clock, mut value, mut list) = (None, None, None);
    let (mut max, mut min) = (false, false);
    let mut i = 1;
    while i < w.len() {
        let x = w[i].as_str();
        match x {
            "-clock" => {
                let c = object_names(w.get(i + 1).ok_or_else(|| bad("-clock without a clock"))?, "get_clocks")?;
                if c.len() != 1 || clock.is_some() {
                    return Err(bad("not one clock"));
                }
                clock = Some(c[0].clone());
                i += 1;
            }
            "-max" | "-min" => {
                let flag = if x == "-max" { &mut max } else { &mut min };
                if *flag {
                    return Err(bad(&format!("{x} twice")));
                }
                *flag = true;
            }
            _ if x.starts_with('[') => {
                if list.is_some() {
                    return Err(bad("two port lists"));
                }
                list = Some(object_names(x, "get_ports")?);
            }
            _ if x.starts_with('-') && x.parse::<f64>().is_err() => return Err(bad(&format!("unknown option {x}"))),
            _ => {
                if value.is_some() {
                    return Err(bad("two values"));
                }
                value = Some(number(x, line)?);
            }
        }
        i += 1;
    }
    let clock = clock.ok_or_else(|| bad("no -clock"))?;
    let value = value.ok_or_else(|| bad("no delay value"))?;
    let list = list.ok_or_else(|| bad("no port list"))?;
    let (max, min) = if max || min { (max, min) } else { (true, true) };
    for (on, map, what) in [(max, &mut d.input_delay_max, "-max"), (min, &mut d.input_delay_min, "-min")] {
        if !on {
            continue;
        }
        for p in &list {
            if map.insert(p.clone(), (clock.clone(), value)).is_some() {
                return Err(bad(&format!("a second {what} input delay on {p}")));
            }
        }
    }
    Ok(())
}

/// Reads an SDC of the commands [`write_sdc`] writes; any other command (a
/// set_output_delay among them), or a command with options it does not know, is
/// an error naming the line.
pub fn read_sdc(text: &str) -> Result<SdcData, String> {
    let mut d = SdcData::default();
    let mut saw_clock = false;
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let w = words(line)?;
        let bad = || format!("SDC: cannot read '{line}'");
        match w[0].as_str() {
            "create_clock" => {
                if w.len() != 6 || w[1] != "-name" || w[3] != "-period" {
                    return Err(bad());
                }
                d.clock_name = w[2].clone();
                d.period_ns = number(&w[4], line)?;
                let p = object_names(&w[5], "get_ports")?;
                if p.len() != 1 {
                    return Err(bad());
                }
                d.clock_port = p[0].clone();
                saw_clock = true;
            }
            "set_propagated_clock" => {
                if w.len() != 2 {
                    return Err(bad());
                }
                d.propagated.extend(object_names(&w[1], "get_clocks")?);
            }
            "set_input_transition" | "set_load" => {
                if w.len() != 3 {
                    return Err(bad());
                }
                let v = number(&w[1], line)?;
                let map = if w[0] == "set_load" { &mut d.load } else { &mut d.input_transition };
                for p in object_names(&w[2], "get_ports")? {
                    map.insert(p, v);
                }
            }
            "set_input_delay" => read_input_delay(&w, line, &mut d)?,
            "set_timing_derate" => {
                if w.len() != 4 {
                    return Err(bad());
                }
                let el = match w[1].as_str() {
                    "-early" => "early",
                    "-late" => "late",
                    _ => return Err(bad()),
                };
                let kind = match w[2].as_str() {
                    "-cell_delay" => "cell_delay",
                    "-net_delay" => "net_delay",
                    _ => return Err(bad()),
                };
                d.derates.insert((el.into(), kind.into()), number(&w[3], line)?);
            }
            "set_case_analysis" => {
                if w.len() != 3 {
                    return Err(bad());
                }
                let v: u8 = match w[1].as_str() {
                    "0" => 0,
                    "1" => 1,
                    _ => return Err(bad()),
                };
                for p in object_names(&w[2], "get_ports")? {
                    d.case.insert(p, v);
                }
            }
            _ => return Err(format!("SDC: unknown command in '{line}'")),
        }
    }
    if !saw_clock {
        return Err("SDC: no create_clock".into());
    }
    Ok(d)
}

#[cfg(test)]
mod tests;
