//! LEF readers: the technology LEF (per routing layer width, sheet resistance and
//! capacitance, in the units of its UNITS block) and the cell LEF (macro sizes,
//! which give each cell's area). Errors name the layer or macro.

use std::collections::BTreeMap;

/// One routing layer of a technology LEF, in ohm, pF and um.
#[derive(Debug, Clone, PartialEq)]
pub struct RoutingLayer {
    /// Layer name (met1).
    pub name: String,
    /// Minimum width WIDTH, um.
    pub width_um: f64,
    /// RESISTANCE RPERSQ, ohm per square.
    pub rpersq_ohm: f64,
    /// CAPACITANCE CPERSQDIST, pF per um^2.
    pub cpersqdist_pf_um2: f64,
    /// EDGECAPACITANCE, pF per um of edge.
    pub edgecap_pf_um: f64,
}

/// The routing layers of a technology LEF.
#[derive(Debug, Clone, PartialEq)]
pub struct TechLef {
    /// Routing layers by name.
    pub layers: BTreeMap<String, RoutingLayer>,
}

impl TechLef {
    /// A routing layer by name; the error names the layer.
    pub fn layer(&self, name: &str) -> Result<&RoutingLayer, String> {
        self.layers
            .get(name)
            .ok_or_else(|| format!("tech LEF: no routing layer {name}"))
    }
}

/// Splits LEF text into tokens: `#` comments dropped, quoted strings kept
/// whole as one token with their quotes (a quoted string may run over several
/// lines, as LEF58 properties do; its line breaks are kept in the token), `;` a
/// token of its own. A quoted string still open at the end of the text is an
/// error naming the line it began on.
fn tokens(text: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut cur = String::new();
    // The line (1-based) where the open quoted string began.
    let mut quote_from: Option<usize> = None;
    for (n, line) in text.lines().enumerate() {
        for ch in line.chars() {
            if quote_from.is_some() {
                cur.push(ch);
                if ch == '"' {
                    quote_from = None;
                    out.push(std::mem::take(&mut cur));
                }
                continue;
            }
            match ch {
                '#' => break,
                '"' => {
                    if !cur.is_empty() {
                        out.push(std::mem::take(&mut cur));
                    }
                    quote_from = Some(n + 1);
                    cur.push(ch);
                }
                ';' => {
                    if !cur.is_empty() {
                        out.push(std::mem::take(&mut cur));
                    }
                    out.push(";".into());
                }
                c if c.is_whitespace() => {
                    if !cur.is_empty() {
                        out.push(std::mem::take(&mut cur));
                    }
                }
                c => cur.push(c),
            }
        }
        if quote_from.is_some() {
            cur.push('\n');
        } else if !cur.is_empty() {
            out.push(std::mem::take(&mut cur));
        }
    }
    if let Some(n) = quote_from {
        return Err(format!("LEF: the quoted string that begins on line {n} is not closed"));
    }
    Ok(out)
}

/// A block `KEYWORD name ... END name` found at the top level, as its own
/// statements (each a list of tokens without the `;`); statements of nested
/// blocks (PIN name ... END name, PORT ... END, OBS ... END) are left out.
struct Block {
    name: String,
    statements: Vec<Vec<String>>,
}

/// Reads the top-level blocks of a LEF that open with one of `kinds`
/// (`KIND name` followed by more than `;`: `LAYER met1 ;` inside a VIA is no block).
fn blocks(text: &str, kinds: &[&str]) -> Result<Vec<Block>, String> {
    let toks = tokens(text)?;
    let mut out = Vec::new();
    let mut i = 0;
    while i < toks.len() {
        let t = toks[i].as_str();
        let opens = kinds.contains(&t)
            && toks.get(i + 1).is_some_and(|n| n != ";")
            && toks.get(i + 2).is_some_and(|n| n != ";");
        if !opens {
            // Skip whole top-level blocks of other kinds, so that their inner
            // statements (LAYER x ... in PROPERTYDEFINITIONS) are not taken as blocks.
            let end_name = match t {
                "PROPERTYDEFINITIONS" | "UNITS" | "SPACING" => Some(t.to_string()),
                "VIA" | "VIARULE" | "SITE" | "NONDEFAULTRULE" | "MACRO" | "LAYER"
                    if toks.get(i + 2).is_some_and(|n| n != ";") =>
                {
                    toks.get(i + 1).cloned()
                }
                _ => None,
            };
            i += 1;
            if let Some(n) = end_name {
                while i + 1 < toks.len() && !(toks[i] == "END" && toks[i + 1] == n) {
                    i += 1;
                }
                i += 2;
            }
            continue;
        }
        let kind = t.to_string();
        let name = toks[i + 1].clone();
        i += 2;
        let mut statements = Vec::new();
        let mut cur: Vec<String> = Vec::new();
        // Nested blocks: Some(name) for PIN name, None for PORT and OBS.
        let mut stack: Vec<Option<String>> = Vec::new();
        let mut closed = false;
        while i < toks.len() {
            let tk = toks[i].as_str();
            if cur.is_empty() && tk == "END" {
                let next = toks.get(i + 1).map(|s| s.as_str());
                match stack.pop() {
                    None => {
                        if next == Some(name.as_str()) {
                            i += 2;
                            closed = true;
                            break;
                        }
                        return Err(format!("LEF: {kind} {name}: END {} out of place", next.unwrap_or("")));
                    }
                    Some(Some(n)) => {
                        if next != Some(n.as_str()) {
                            return Err(format!("LEF: {kind} {name}: PIN {n} closed by END {}", next.unwrap_or("")));
                        }
                        i += 2;
                    }
                    Some(None) => i += 1,
                }
                continue;
            }
            if cur.is_empty() && tk == "PIN" {
                stack.push(toks.get(i + 1).cloned());
                i += 2;
                continue;
            }
            if cur.is_empty() && (tk == "PORT" || tk == "OBS") {
                stack.push(None);
                i += 1;
                continue;
            }
            if tk == ";" {
                if stack.is_empty() && !cur.is_empty() {
                    statements.push(std::mem::take(&mut cur));
                }
                cur.clear();
            } else {
                cur.push(tk.to_string());
            }
            i += 1;
        }
        if !closed {
            return Err(format!("LEF: {kind} {name} has no END {name}"));
        }
        out.push(Block { name, statements });
    }
    Ok(out)
}

fn num(tok: Option<&String>, what: &str) -> Result<f64, String> {
    let t = tok.ok_or_else(|| format!("{what}: value missing"))?;
    t.parse::<f64>().map_err(|_| format!("{what}: cannot read number '{t}'"))
}

/// Reads the routing layers of a technology LEF. Its UNITS block must give
/// CAPACITANCE in PICOFARADS and RESISTANCE in OHMS (the values of the layer
/// statements are then pF and ohm); a routing layer without WIDTH, RPERSQ,
/// CPERSQDIST or EDGECAPACITANCE is an error naming the layer.
pub fn read_tech_lef(text: &str) -> Result<TechLef, String> {
    let toks = tokens(text)?;
    let upos = toks
        .iter()
        .position(|t| t == "UNITS")
        .ok_or("tech LEF: no UNITS block")?;
    let mut cap_ok = false;
    let mut res_ok = false;
    let mut j = upos + 1;
    while j + 1 < toks.len() && !(toks[j] == "END" && toks[j + 1] == "UNITS") {
        if toks[j] == "CAPACITANCE" {
            if toks[j + 1] != "PICOFARADS" {
                return Err(format!("tech LEF: CAPACITANCE unit {} (PICOFARADS expected)", toks[j + 1]));
            }
            cap_ok = true;
        }
        if toks[j] == "RESISTANCE" {
            if toks[j + 1] != "OHMS" {
                return Err(format!("tech LEF: RESISTANCE unit {} (OHMS expected)", toks[j + 1]));
            }
            res_ok = true;
        }
        j += 1;
    }
    if !cap_ok || !res_ok {
        return Err("tech LEF: UNITS block lacks CAPACITANCE PICOFARADS or RESISTANCE OHMS".into());
    }
    let mut layers = BTreeMap::new();
    for b in blocks(text, &["LAYER"])? {
        let routing = b
            .statements
            .iter()
            .any(|s| s.len() >= 2 && s[0] == "TYPE" && s[1] == "ROUTING");
        if !routing {
            continue;
        }
        let mut width = None;
        let mut rpersq = None;
        let mut cpsd = None;
        let mut edge = None;
        for s in &b.statements {
            let what = |k: &str| format!("layer {}: {k}", b.name);
            match s[0].as_str() {
                "WIDTH" if s.len() == 2 => width = Some(num(s.get(1), &what("WIDTH"))?),
                "RESISTANCE" if s.get(1).map(|x| x.as_str()) == Some("RPERSQ") => {
                    rpersq = Some(num(s.get(2), &what("RESISTANCE RPERSQ"))?)
                }
                "CAPACITANCE" if s.get(1).map(|x| x.as_str()) == Some("CPERSQDIST") => {
                    cpsd = Some(num(s.get(2), &what("CAPACITANCE CPERSQDIST"))?)
                }
                "EDGECAPACITANCE" => edge = Some(num(s.get(1), &what("EDGECAPACITANCE"))?),
                _ => {}
            }
        }
        let miss = |k: &str| format!("tech LEF: routing layer {} has no {k}", b.name);
        let layer = RoutingLayer {
            name: b.name.clone(),
            width_um: width.ok_or_else(|| miss("WIDTH"))?,
            rpersq_ohm: rpersq.ok_or_else(|| miss("RESISTANCE RPERSQ"))?,
            cpersqdist_pf_um2: cpsd.ok_or_else(|| miss("CAPACITANCE CPERSQDIST"))?,
            edgecap_pf_um: edge.ok_or_else(|| miss("EDGECAPACITANCE"))?,
        };
        if layer.width_um <= 0.0 {
            return Err(format!("tech LEF: routing layer {} has WIDTH {}", b.name, layer.width_um));
        }
        layers.insert(b.name, layer);
    }
    if layers.is_empty() {
        return Err("tech LEF: no routing layer".into());
    }
    Ok(TechLef { layers })
}

/// Reads the macro areas of a cell LEF: `SIZE w BY h` of each MACRO, as w*h um^2.
pub fn read_cell_areas(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut out = BTreeMap::new();
    for b in blocks(text, &["MACRO"])? {
        let size = b
            .statements
            .iter()
            .find(|s| s[0] == "SIZE")
            .ok_or_else(|| format!("cell LEF: macro {} has no SIZE", b.name))?;
        if size.len() != 4 || size[2] != "BY" {
            return Err(format!("cell LEF: macro {}: cannot read SIZE {}", b.name, size.join(" ")));
        }
        let w = num(size.get(1), &format!("macro {} SIZE", b.name))?;
        let h = num(size.get(3), &format!("macro {} SIZE", b.name))?;
        out.insert(b.name.clone(), w * h);
    }
    Ok(out)
}

/// The area (um^2) of one macro; the error names the macro.
pub fn cell_area(areas: &BTreeMap<String, f64>, macro_name: &str) -> Result<f64, String> {
    areas
        .get(macro_name)
        .copied()
        .ok_or_else(|| format!("cell LEF: no macro {macro_name}"))
}

#[cfg(test)]
mod tests;
