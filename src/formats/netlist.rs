//! Reading and writing the cell netlists Eclat simulates: the kit's schematic
//! subcircuit ("plain") or Magic's C-extracted layout netlist that passed LVS
//! against it (three "extracted" kinds that differ only in the stress
//! parameters on their devices, see [`NetlistKind`]), cut, checked and written
//! as a file holding exactly one subcircuit named like the cell, to be
//! `.include`d in an ngspice deck that loads the kit models with
//! `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`. The stage
//! that makes a kind's netlists (extraction and LVS, or the kit subcircuit) is
//! [`crate::sim::netlists`].
//!
//! Device sizes: the kit netlist writes `w=420000u l=150000u` (0.42 and 0.15 as
//! numbers) and Magic's ext2spice writes `w=0.42 l=0.15` (and areas in um^2,
//! perimeters in um). Neither file sets a scale; the combined models set
//! `.option scale=1.0u`, which multiplies both by 1e-6, so both give 0.42 um by
//! 0.15 um; areas and perimeters scale by 1e-12 and 1e-6. This was run in
//! ngspice (tests/netlist_sim.rs with templates/spice/netlist_check.sp, one
//! session a kind): both kinds give w=4.2e-7 and l=1.5e-7 on the first
//! transistor of a2bb2o_1, and the extracted one ad=1.113e-13 from ad=0.1113.

use std::path::{Path, PathBuf};

/// Which netlist of a cell is simulated. The three extracted kinds run the
/// same Magic extraction and Netgen LVS and differ only in the stress
/// parameters written on the devices ([`crate::sim::stress`]).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum NetlistKind {
    /// Magic's C-extracted layout netlist, after LVS against the kit netlist,
    /// with sa and sb measured from the layout on every device.
    Extracted,
    /// The same extraction with the kit CDL netlist's sa, sb and sd on every
    /// device.
    ExtractedCdl,
    /// The same extraction as Magic writes it, no stress parameters.
    ExtractedNostress,
    /// The kit's schematic netlist, no parasitics.
    Plain,
}

impl NetlistKind {
    /// Every kind, in the order of [`NetlistKind::name`]'s list.
    pub const ALL: [NetlistKind; 4] =
        [NetlistKind::Extracted, NetlistKind::ExtractedCdl, NetlistKind::ExtractedNostress, NetlistKind::Plain];
    /// Parses "extracted", "extracted_cdl", "extracted_nostress" or "plain".
    pub fn from_name(name: &str) -> Result<NetlistKind, String> {
        NetlistKind::ALL.into_iter().find(|k| k.name() == name).ok_or_else(|| {
            format!("unknown netlist kind {name:?} (extracted, extracted_cdl, extracted_nostress or plain)")
        })
    }
    /// "extracted", "extracted_cdl", "extracted_nostress" or "plain".
    pub fn name(self) -> &'static str {
        match self {
            NetlistKind::Extracted => "extracted",
            NetlistKind::ExtractedCdl => "extracted_cdl",
            NetlistKind::ExtractedNostress => "extracted_nostress",
            NetlistKind::Plain => "plain",
        }
    }
    /// True for the three kinds made by Magic extraction and LVS.
    pub fn is_extracted(self) -> bool {
        self != NetlistKind::Plain
    }
}

/// A cell netlist written for simulation.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CellNetlist {
    /// Cell name, also the subcircuit name.
    pub cell: String,
    /// Which netlist it is.
    pub kind: NetlistKind,
    /// The file: exactly one `.subckt CELL ... .ends`.
    pub path: PathBuf,
    /// The subcircuit's ports in order (the kit netlist's order).
    pub ports: Vec<String>,
}

fn is_subckt_line(line: &str) -> Option<Vec<&str>> {
    let t: Vec<&str> = line.split_whitespace().collect();
    if !t.is_empty() && t[0].eq_ignore_ascii_case(".subckt") { Some(t) } else { None }
}

fn is_ends_line(line: &str) -> bool {
    line.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
}

/// The `.subckt CELL ... .ends` text of one cell from the kit's all-cell
/// netlist, with its `+` continuation lines. An error names the cell when it is
/// absent or has no `.ends`.
pub fn kit_subckt(kit_netlist: &Path, cell: &str) -> Result<String, String> {
    let text = std::fs::read_to_string(kit_netlist)
        .map_err(|e| format!("{cell}: cannot read kit netlist {}: {e}", kit_netlist.display()))?;
    let mut out = String::new();
    let mut inside = false;
    for line in text.lines() {
        if !inside && is_subckt_line(line).is_some_and(|t| t.get(1) == Some(&cell)) {
            inside = true;
        }
        if inside {
            out.push_str(line);
            out.push('\n');
            if is_ends_line(line) {
                return Ok(out);
            }
        }
    }
    if inside {
        Err(format!("{cell}: subcircuit in {} has no .ends", kit_netlist.display()))
    } else {
        Err(format!("{cell}: no subcircuit {cell} in kit netlist {}", kit_netlist.display()))
    }
}

/// The name and ports of the first `.subckt` line of `text` (with `+`
/// continuations), leaving out parameters (`name=value`).
pub fn subckt_name_ports(text: &str) -> Result<(String, Vec<String>), String> {
    let mut lines = text.lines().skip_while(|l| is_subckt_line(l).is_none());
    let first = lines.next().ok_or("no .subckt line")?;
    let mut toks: Vec<String> = first.split_whitespace().skip(1).map(String::from).collect();
    for l in lines {
        let t = l.trim_start();
        if let Some(rest) = t.strip_prefix('+') {
            toks.extend(rest.split_whitespace().map(String::from));
        } else {
            break;
        }
    }
    if toks.is_empty() {
        return Err(".subckt line has no name".into());
    }
    let name = toks.remove(0);
    let ports: Vec<String> = toks.into_iter().filter(|t| !t.contains('=')).collect();
    if ports.is_empty() {
        return Err(".subckt line has no ports".into());
    }
    Ok((name, ports))
}

/// The ports of the first `.subckt` line of `text`; see [`subckt_name_ports`].
pub fn subckt_ports(text: &str) -> Result<Vec<String>, String> {
    Ok(subckt_name_ports(text)?.1)
}

/// The ports of the subcircuit in a netlist file, which must be named `cell`.
pub fn file_ports(netlist: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{cell}: cannot read netlist {}: {e}", netlist.display()))?;
    let (name, ports) = subckt_name_ports(&text).map_err(|e| format!("{cell}: {}: {e}", netlist.display()))?;
    if name != cell {
        return Err(format!("{cell}: netlist {} holds subckt {name}", netlist.display()));
    }
    Ok(ports)
}

/// Checks that a netlist's ports equal the kit netlist's, in order.
pub fn check_ports(cell: &str, got: &[String], kit: &[String]) -> Result<(), String> {
    if got == kit {
        Ok(())
    } else {
        Err(format!("{cell}: port order {} differs from the kit netlist's {}", got.join(" "), kit.join(" ")))
    }
}

/// Checks that `text` holds exactly one subcircuit, named `cell`, closed by `.ends`.
pub fn check_single_subckt(cell: &str, text: &str) -> Result<(), String> {
    let names: Vec<String> = text
        .lines()
        .filter_map(is_subckt_line)
        .map(|t| t.get(1).copied().unwrap_or("").to_string())
        .collect();
    let ends = text.lines().filter(|l| is_ends_line(l)).count();
    if names.len() != 1 || names[0] != cell || ends != 1 {
        return Err(format!(
            "{cell}: netlist must hold exactly one subcircuit {cell}; found [{}] and {ends} .ends",
            names.join(", ")
        ));
    }
    Ok(())
}

/// The one place every netlist text passes before it is written for
/// simulation (every kind, every cell): adds a header naming the cell and kind,
/// and otherwise leaves the text as it is.
pub fn finish_netlist(cell: &str, kind: NetlistKind, text: &str) -> String {
    format!("* Eclat {} netlist of {cell}\n{text}", kind.name())
}

#[cfg(test)]
mod tests;
