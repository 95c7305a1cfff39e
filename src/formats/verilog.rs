//! Structural Verilog of the spine path (ports and cell instances, power pins
//! left out) and a reader of instances and connections that also takes a
//! Yosys-written netlist.

use crate::path::{split_pin, Path};

/// Writes the path as a structural module named `path.module`.
pub fn write_verilog(path: &Path) -> Result<String, String> {
    let mut ports: Vec<&String> = path.ports.inputs.iter().collect();
    ports.extend(path.ports.outputs.iter());
    let mut s = String::new();
    s.push_str(&format!("// Spine path written by Eclat (corner {}, RC {}).\n", path.corner, path.rc));
    s.push_str(&format!(
        "module {} ({});\n",
        path.module,
        ports.iter().map(|p| p.as_str()).collect::<Vec<_>>().join(", ")
    ));
    for p in &path.ports.inputs {
        s.push_str(&format!("  input {p};\n"));
    }
    for p in &path.ports.outputs {
        s.push_str(&format!("  output {p};\n"));
    }
    for n in &path.nets {
        if !ports.iter().any(|p| **p == n.name) {
            s.push_str(&format!("  wire {};\n", n.name));
        }
    }
    for inst in &path.instances {
        let mut conns = Vec::new();
        for n in &path.nets {
            let pins = std::iter::once(&n.driver).chain(n.loads.iter().map(|l| &l.pin));
            for p in pins {
                if let Some((i, pin)) = split_pin(p) {
                    if i == inst.name {
                        conns.push(format!(".{pin}({})", n.name));
                    }
                }
            }
        }
        if conns.is_empty() {
            return Err(format!("verilog: instance {} is on no net", inst.name));
        }
        s.push_str(&format!("  {} {} ({});\n", inst.cell, inst.name, conns.join(", ")));
    }
    s.push_str("endmodule\n");
    Ok(s)
}

/// Removes `//` and `/* */` comments and `(* *)` attributes.
fn strip(text: &str) -> Result<String, String> {
    let mut out = String::with_capacity(text.len());
    let b = text.as_bytes();
    let mut i = 0;
    while i < b.len() {
        if b[i] == b'\\' {
            // Escaped identifier: copy up to whitespace.
            while i < b.len() && !(b[i] as char).is_whitespace() {
                out.push(b[i] as char);
                i += 1;
            }
            continue;
        }
        if text[i..].starts_with("//") {
            while i < b.len() && b[i] != b'\n' {
                i += 1;
            }
        } else if text[i..].starts_with("/*") {
            let e = text[i + 2..].find("*/").ok_or("verilog: unclosed /* comment")?;
            i += e + 4;
        } else if text[i..].starts_with("(*") {
            let e = text[i + 2..].find("*)").ok_or("verilog: unclosed (* attribute")?;
            i += e + 4;
        } else {
            out.push(b[i] as char);
            i += 1;
        }
    }
    Ok(out)
}

const KEYWORDS: [&str; 12] = [
    "module", "input", "output", "inout", "wire", "reg", "assign", "parameter", "localparam", "supply0",
    "supply1", "defparam",
];

/// One cell instance with its named connections (`pin -> net`).
#[derive(Debug, Clone, PartialEq)]
pub struct VInstance {
    /// Cell type.
    pub cell: String,
    /// Instance name (an escaped name without its backslash).
    pub name: String,
    /// Named connections, pin to net expression, in text order.
    pub conns: Vec<(String, String)>,
}

fn unescape(s: &str) -> String {
    s.strip_prefix('\\').unwrap_or(s).to_string()
}

/// Reads the cell instances of every module: statements `CELL [#(...)] NAME ( ... );`.
/// A statement that is not a declaration, assign or instance is an error.
pub fn read_module_instances(text: &str) -> Result<Vec<VInstance>, String> {
    let t = strip(text)?;
    let mut out = Vec::new();
    for stmt in t.split(';') {
        let st = stmt.trim();
        if st.is_empty() {
            continue;
        }
        let st = st.strip_prefix("endmodule").map(|x| x.trim()).unwrap_or(st);
        if st.is_empty() {
            continue;
        }
        let first = st.split_whitespace().next().unwrap_or("");
        if KEYWORDS.contains(&first) || first.starts_with("module") {
            continue;
        }
        // CELL [#(...)] NAME ( .pin(net), ... )
        let (cell, rest) = st
            .split_once(|c: char| c.is_whitespace() || c == '#')
            .ok_or_else(|| format!("verilog: cannot read statement '{st}'"))?;
        let mut rest = rest.trim_start();
        if rest.starts_with('#') || st[cell.len()..].trim_start().starts_with('#') {
            let r = st[cell.len()..].trim_start().trim_start_matches('#').trim_start();
            let close = matching_paren(r).ok_or_else(|| format!("verilog: parameters of {cell} not closed"))?;
            rest = r[close + 1..].trim_start();
        }
        let (name, body) = if rest.starts_with('\\') {
            let e = rest.find(char::is_whitespace).ok_or_else(|| format!("verilog: cannot read instance of {cell}"))?;
            (&rest[..e], rest[e..].trim_start())
        } else {
            let e = rest.find(|c: char| c == '(' || c.is_whitespace()).ok_or_else(|| format!("verilog: cannot read instance of {cell}"))?;
            (&rest[..e], rest[e..].trim_start())
        };
        if !body.starts_with('(') || !body.ends_with(')') {
            return Err(format!("verilog: instance {name} of {cell}: no connection list"));
        }
        let inner = &body[1..body.len() - 1];
        let mut conns = Vec::new();
        for c in split_top(inner) {
            let c = c.trim();
            if c.is_empty() {
                continue;
            }
            let c2 = c
                .strip_prefix('.')
                .ok_or_else(|| format!("verilog: instance {name}: positional connection '{c}'"))?;
            let open = c2.find('(').ok_or_else(|| format!("verilog: instance {name}: cannot read '{c}'"))?;
            if !c2.ends_with(')') {
                return Err(format!("verilog: instance {name}: cannot read '{c}'"));
            }
            conns.push((c2[..open].trim().to_string(), c2[open + 1..c2.len() - 1].trim().to_string()));
        }
        out.push(VInstance { cell: cell.to_string(), name: unescape(name), conns });
    }
    Ok(out)
}

fn matching_paren(s: &str) -> Option<usize> {
    let mut d = 0i32;
    for (i, c) in s.char_indices() {
        match c {
            '(' => d += 1,
            ')' => {
                d -= 1;
                if d == 0 {
                    return Some(i);
                }
            }
            _ => {}
        }
    }
    None
}

fn split_top(s: &str) -> Vec<&str> {
    let mut v = Vec::new();
    let mut d = 0i32;
    let mut start = 0;
    for (i, c) in s.char_indices() {
        match c {
            '(' | '{' => d += 1,
            ')' | '}' => d -= 1,
            ',' if d == 0 => {
                v.push(&s[start..i]);
                start = i + 1;
            }
            _ => {}
        }
    }
    v.push(&s[start..]);
    v
}

/// The cell instances of a netlist as (cell type, instance name), in text order.
pub fn read_instances(text: &str) -> Result<Vec<(String, String)>, String> {
    Ok(read_module_instances(text)?.into_iter().map(|i| (i.cell, i.name)).collect())
}

#[cfg(test)]
mod tests;
