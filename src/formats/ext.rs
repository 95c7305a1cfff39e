//! Reading the device lines of Magic's .ext extraction file (written beside
//! the extracted netlist). Each transistor is one line
//!
//! `device msubckt MODEL x0 y0 x1 y1 l=L w=W "bulk" "gate" len attrs "t1" len area,perim "t2" len area,perim`
//!
//! where (x0, y0) is the lower-left corner of the gate's first tile, L and W
//! are in .mag units (see [`crate::formats::mag`]) and each diffusion
//! terminal gives its net and its area and perimeter (units^2 and units),
//! which ext2spice writes as `as`/`ad` and `ps`/`pd`. Other device kinds
//! (resistors, diodes) are kept by kind and model only.

use std::collections::BTreeMap;
use std::path::Path;

/// A diffusion terminal of an .ext transistor.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ExtTerminal {
    /// Net name.
    pub net: String,
    /// Area in units^2.
    pub area: i64,
    /// Perimeter in units.
    pub perim: i64,
}

/// One `device msubckt` line.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ExtDevice {
    /// Model (subcircuit) name, e.g. sky130_fd_pr__nfet_01v8.
    pub model: String,
    /// Lower-left corner of the gate (x).
    pub x: i64,
    /// Lower-left corner of the gate (y).
    pub y: i64,
    /// Channel length in units.
    pub l: i64,
    /// Channel width in units.
    pub w: i64,
    /// Bulk net.
    pub bulk: String,
    /// Gate net.
    pub gate: String,
    /// The two diffusion terminals in file order.
    pub terms: [ExtTerminal; 2],
}

/// The devices of one .ext file.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct ExtFile {
    /// The `device msubckt` transistors in file order.
    pub devices: Vec<ExtDevice>,
    /// Every other `device` line as (kind, model).
    pub others: Vec<(String, String)>,
}

/// Splits a line into tokens at white space, keeping a double-quoted token
/// whole (without its quotes); a closing quote must end its token.
fn tokens(line: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut rest = line.trim_start();
    while !rest.is_empty() {
        if let Some(q) = rest.strip_prefix('"') {
            let end = q.find('"').ok_or("unclosed quote")?;
            out.push(q[..end].to_string());
            let after = &q[end + 1..];
            if after.starts_with(|c: char| !c.is_whitespace()) {
                return Err(format!("quoted token {:?} runs into {after:?}", &q[..end]));
            }
            rest = after.trim_start();
        } else {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            out.push(rest[..end].to_string());
            rest = rest[end..].trim_start();
        }
    }
    Ok(out)
}

fn int(t: &str, what: &str) -> Result<i64, String> {
    t.parse::<i64>().map_err(|_| format!("{what} {t:?} is not an integer"))
}

/// Parses a terminal's `area,perim` attribute.
fn area_perim(t: &str) -> Result<(i64, i64), String> {
    let (a, p) = t.split_once(',').ok_or_else(|| format!("terminal attributes {t:?} are not area,perim"))?;
    Ok((int(a, "terminal area")?, int(p, "terminal perimeter")?))
}

/// Parses the tokens after `device msubckt`.
fn parse_msubckt(t: &[String]) -> Result<ExtDevice, String> {
    if t.len() < 5 {
        return Err("device line too short".into());
    }
    let model = t[0].clone();
    let (x, y) = (int(&t[1], "x")?, int(&t[2], "y")?);
    let mut params = BTreeMap::new();
    let mut i = 5;
    while i < t.len() && t[i].contains('=') {
        let (k, v) = t[i].split_once('=').unwrap_or_default();
        params.insert(k.to_string(), int(v, k)?);
        i += 1;
    }
    let l = *params.get("l").ok_or("no l=")?;
    let w = *params.get("w").ok_or("no w=")?;
    // bulk; gate len attrs; then terminals of three tokens each.
    let rest = &t[i..];
    if rest.len() != 1 + 3 + 2 * 3 {
        return Err(format!("expected bulk, gate and two terminals after the parameters, found {} tokens", rest.len()));
    }
    let term = |k: usize| -> Result<ExtTerminal, String> {
        let (area, perim) = area_perim(&rest[k + 2])?;
        Ok(ExtTerminal { net: rest[k].clone(), area, perim })
    };
    Ok(ExtDevice { model, x, y, l, w, bulk: rest[0].clone(), gate: rest[1].clone(), terms: [term(4)?, term(7)?] })
}

/// Parses the text of an .ext file: its `device` lines (other lines are read
/// past). A `device msubckt` line that cannot be read is an error naming the
/// line.
pub fn parse(text: &str) -> Result<ExtFile, String> {
    let mut out = ExtFile::default();
    for (i, line) in text.lines().enumerate() {
        if !line.starts_with("device ") {
            continue;
        }
        let t = tokens(line).map_err(|e| format!("line {}: {e}", i + 1))?;
        let kind = t.get(1).cloned().unwrap_or_default();
        if kind == "msubckt" {
            out.devices.push(parse_msubckt(&t[2..]).map_err(|e| format!("line {}: {e}: {line}", i + 1))?);
        } else {
            out.others.push((kind, t.get(2).cloned().unwrap_or_default()));
        }
    }
    Ok(out)
}

/// Reads and parses an .ext file; an error names the file.
pub fn read(path: &Path) -> Result<ExtFile, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests;
