//! SPEF (IEEE 1481-1998) of the path's RC, and its reader. Units: *T_UNIT 1 NS,
//! *C_UNIT 1 PF, *R_UNIT 1 OHM. The corner-RC pair is written in the header as
//! `*DESIGN_FLOW "CORNER <corner>" "RC <rc>"` and read back.
//! Node names: `inst:pin` for instance pins, the port name for ports, `net:k`
//! for inner nodes (the path's `inst/pin` becomes `inst:pin`).

use crate::path::{is_inst_pin, Path};

/// A node name of the path in SPEF form.
pub fn spef_node(node: &str) -> String {
    if is_inst_pin(node) { node.replacen('/', ":", 1) } else { node.to_string() }
}

/// Writes the path's SPEF.
pub fn write_spef(path: &Path) -> String {
    let mut s = String::new();
    s.push_str("*SPEF \"IEEE 1481-1998\"\n");
    s.push_str(&format!("*DESIGN \"{}\"\n", path.module));
    s.push_str("*DATE \"not recorded\"\n");
    s.push_str("*VENDOR \"Eclat\"\n");
    s.push_str("*PROGRAM \"eclat\"\n");
    s.push_str(&format!("*VERSION \"{}\"\n", env!("CARGO_PKG_VERSION")));
    s.push_str(&format!("*DESIGN_FLOW \"CORNER {}\" \"RC {}\"\n", path.corner, path.rc));
    s.push_str("*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    s.push_str("*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n");
    s.push_str("*PORTS\n");
    for p in &path.ports.inputs {
        s.push_str(&format!("{p} I\n"));
    }
    for p in &path.ports.outputs {
        s.push_str(&format!("{p} O\n"));
    }
    for n in &path.nets {
        s.push_str(&format!("\n*D_NET {} {}\n", n.name, n.total_cap()));
        s.push_str("*CONN\n");
        let conn = |s: &mut String, node: &str, dir: &str| {
            if is_inst_pin(node) {
                s.push_str(&format!("*I {} {dir}\n", spef_node(node)));
            } else {
                s.push_str(&format!("*P {node} {dir}\n"));
            }
        };
        // A port driving the net is an input port (I); a cell output pin is O.
        conn(&mut s, &n.driver, if is_inst_pin(&n.driver) { "O" } else { "I" });
        for l in &n.loads {
            conn(&mut s, &l.pin, if is_inst_pin(&l.pin) { "I" } else { "O" });
        }
        s.push_str("*CAP\n");
        for (i, c) in n.caps.iter().enumerate() {
            s.push_str(&format!("{} {} {}\n", i + 1, spef_node(&c.node), c.c_pf));
        }
        s.push_str("*RES\n");
        for (i, r) in n.res.iter().enumerate() {
            s.push_str(&format!("{} {} {} {}\n", i + 1, spef_node(&r.a), spef_node(&r.b), r.r_ohm));
        }
        s.push_str("*END\n");
    }
    s
}

/// One net read back from a SPEF.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefNet {
    /// Net name.
    pub name: String,
    /// Total capacitance of the *D_NET line, pF.
    pub total_cap_pf: f64,
    /// *CONN entries: (node, direction I/O/B).
    pub conns: Vec<(String, String)>,
    /// Ground capacitors (node, pF).
    pub caps: Vec<(String, f64)>,
    /// Resistors (node, node, ohm).
    pub res: Vec<(String, String, f64)>,
}

impl SpefNet {
    /// Sum of the resistors, ohm.
    pub fn total_res(&self) -> f64 {
        self.res.iter().map(|r| r.2).sum()
    }
}

/// A SPEF read back.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefData {
    /// *DESIGN.
    pub design: String,
    /// PVT corner from *DESIGN_FLOW "CORNER ...".
    pub corner: Option<String>,
    /// RC corner from *DESIGN_FLOW "RC ...".
    pub rc: Option<String>,
    /// *PORTS: (name, direction).
    pub ports: Vec<(String, String)>,
    /// Nets.
    pub nets: Vec<SpefNet>,
}

fn unquote(s: &str) -> String {
    s.trim().trim_matches('"').to_string()
}

/// Reads a SPEF as written by [`write_spef`]: header, *PORTS and *D_NET
/// sections with ground caps. Units must be 1 NS / PF or FF / OHM or KOHM
/// (values are returned in pF and ohm). An unknown line, a coupling cap, a
/// *D_NET whose total differs from the sum of its caps by more than 1e-9
/// relative, or a net without *END is an error naming the net.
pub fn read_spef(text: &str) -> Result<SpefData, String> {
    #[derive(PartialEq)]
    enum Sec {
        Header,
        Ports,
        Conn,
        Cap,
        Res,
    }
    let mut d = SpefData { design: String::new(), corner: None, rc: None, ports: vec![], nets: vec![] };
    let mut c_scale = None;
    let mut r_scale = None;
    let mut t_ok = false;
    let mut sec = Sec::Header;
    let mut cur: Option<SpefNet> = None;
    let mut saw_spef = false;
    for (ln, raw) in text.lines().enumerate() {
        let line = raw.split("//").next().unwrap().trim();
        if line.is_empty() {
            continue;
        }
        let w: Vec<&str> = line.split_whitespace().collect();
        let err = |m: &str| format!("SPEF line {}: {m}: '{line}'", ln + 1);
        let num = |t: &str| t.parse::<f64>().map_err(|_| err("cannot read number"));
        match w[0] {
            "*SPEF" => saw_spef = true,
            "*DESIGN" => d.design = unquote(&line["*DESIGN".len()..]),
            "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" | "*DIVIDER" | "*DELIMITER" | "*BUS_DELIMITER"
            | "*L_UNIT" => {}
            "*DESIGN_FLOW" => {
                for q in line["*DESIGN_FLOW".len()..].split('"').map(str::trim).filter(|x| !x.is_empty()) {
                    if let Some(c) = q.strip_prefix("CORNER ") {
                        d.corner = Some(c.trim().to_string());
                    } else if let Some(r) = q.strip_prefix("RC ") {
                        d.rc = Some(r.trim().to_string());
                    }
                }
            }
            "*T_UNIT" => {
                if w.len() != 3 || num(w[1])? != 1.0 || w[2] != "NS" {
                    return Err(err("time unit other than 1 NS"));
                }
                t_ok = true;
            }
            "*C_UNIT" => {
                if w.len() != 3 {
                    return Err(err("cannot read unit"));
                }
                let m = match w[2] {
                    "PF" => 1.0,
                    "FF" => 1e-3,
                    _ => return Err(err("capacitance unit")),
                };
                c_scale = Some(num(w[1])? * m);
            }
            "*R_UNIT" => {
                if w.len() != 3 {
                    return Err(err("cannot read unit"));
                }
                let m = match w[2] {
                    "OHM" => 1.0,
                    "KOHM" => 1e3,
                    _ => return Err(err("resistance unit")),
                };
                r_scale = Some(num(w[1])? * m);
            }
            "*PORTS" => sec = Sec::Ports,
            "*D_NET" => {
                if cur.is_some() {
                    return Err(err("*D_NET before *END of the previous net"));
                }
                let cs = c_scale.ok_or_else(|| err("*D_NET before *C_UNIT"))?;
                if w.len() != 3 {
                    return Err(err("cannot read *D_NET"));
                }
                cur = Some(SpefNet {
                    name: w[1].to_string(),
                    total_cap_pf: num(w[2])? * cs,
                    conns: vec![],
                    caps: vec![],
                    res: vec![],
                });
                sec = Sec::Header;
            }
            "*CONN" => sec = Sec::Conn,
            "*CAP" => sec = Sec::Cap,
            "*RES" => sec = Sec::Res,
            "*END" => {
                let n = cur.take().ok_or_else(|| err("*END outside a net"))?;
                let sum: f64 = n.caps.iter().map(|c| c.1).sum();
                if (sum - n.total_cap_pf).abs() > 1e-9 * n.total_cap_pf.abs().max(1e-12) {
                    return Err(format!(
                        "SPEF net {}: *D_NET total {} pF but caps sum to {} pF",
                        n.name, n.total_cap_pf, sum
                    ));
                }
                d.nets.push(n);
                sec = Sec::Header;
            }
            "*P" | "*I" if sec == Sec::Conn => {
                if w.len() < 3 {
                    return Err(err("cannot read connection"));
                }
                cur.as_mut().ok_or_else(|| err("*CONN outside a net"))?.conns.push((w[1].to_string(), w[2].to_string()));
            }
            _ => match sec {
                Sec::Ports if w.len() == 2 && matches!(w[1], "I" | "O" | "B") => {
                    d.ports.push((w[0].to_string(), w[1].to_string()))
                }
                Sec::Cap => {
                    let n = cur.as_mut().ok_or_else(|| err("*CAP outside a net"))?;
                    if w.len() == 4 {
                        return Err(format!("SPEF net {}: coupling capacitor not supported: '{line}'", n.name));
                    }
                    if w.len() != 3 {
                        return Err(format!("SPEF net {}: cannot read cap '{line}'", n.name));
                    }
                    let v = num(w[2])? * c_scale.unwrap();
                    n.caps.push((w[1].to_string(), v));
                }
                Sec::Res => {
                    let n = cur.as_mut().ok_or_else(|| err("*RES outside a net"))?;
                    if w.len() != 4 {
                        return Err(format!("SPEF net {}: cannot read resistor '{line}'", n.name));
                    }
                    let rs = r_scale.ok_or_else(|| err("resistor before *R_UNIT"))?;
                    n.res.push((w[1].to_string(), w[2].to_string(), num(w[3])? * rs));
                }
                _ => return Err(err("unknown line")),
            },
        }
    }
    if let Some(n) = cur {
        return Err(format!("SPEF net {} has no *END", n.name));
    }
    if !saw_spef || !t_ok || c_scale.is_none() || r_scale.is_none() {
        return Err("SPEF: header lacks *SPEF, *T_UNIT, *C_UNIT or *R_UNIT".into());
    }
    Ok(d)
}

#[cfg(test)]
mod tests;
