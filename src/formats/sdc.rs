//! SDC of the spine path (clock, propagated clock, input transitions, output
//! load, input delays, derates, case values) and a reader of the same commands.
//! No output delay is written: the path from the capture flop to its output port
//! stays unconstrained, and OpenSTA's report of it (report_checks
//! -unconstrained) gives the capture clock path with either Liberty, also one
//! with no setup/hold arc on the capture flop (src/tools/sta.rs time_path).

use crate::path::Path;
use crate::spec::{Derates, Sdc};
use std::collections::BTreeMap;

fn ports(list: &[String]) -> String {
    format!("[get_ports {{{}}}]", list.join(" "))
}

/// Writes the SDC: create_clock on the clock port, set_propagated_clock,
/// set_input_transition on every input (the clock port among them), set_load on
/// the outputs, set_input_delay 0 on the other inputs relative to the clock (no
/// set_output_delay), set_timing_derate -early/-late for cell and net delays,
/// set_case_analysis for the case values.
pub fn write_sdc(path: &Path, sdc: &Sdc, derates: &Derates) -> String {
    let clk = &sdc.clock_name;
    let others: Vec<String> = path.ports.inputs.iter().filter(|p| **p != path.clock_port).cloned().collect();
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
    if !others.is_empty() {
        s.push_str(&format!("set_input_delay 0 -clock [get_clocks {{{clk}}}] {}\n", ports(&others)));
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
    /// set_input_delay per port: (clock, ns).
    pub input_delay: BTreeMap<String, (String, f64)>,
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
            "set_input_delay" => {
                if w.len() != 5 || w[2] != "-clock" {
                    return Err(bad());
                }
                let v = number(&w[1], line)?;
                let c = object_names(&w[3], "get_clocks")?;
                if c.len() != 1 {
                    return Err(bad());
                }
                for p in object_names(&w[4], "get_ports")? {
                    d.input_delay.insert(p, (c[0].clone(), v));
                }
            }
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
