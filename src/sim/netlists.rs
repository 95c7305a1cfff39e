//! The stage that makes a netlist kind's simulation netlists: for "plain" the
//! kit's subcircuit of each cell, for "extracted" Magic's layout extraction that
//! passed Netgen LVS against it. The netlist reader and writer it uses are in
//! [`crate::formats::netlist`].

use crate::formats::netlist::{
    check_ports, check_single_subckt, finish_netlist, kit_subckt, subckt_ports, CellNetlist, NetlistKind,
};
use crate::spec::Spec;
use crate::tools::netgen::{self, LvsReport};
use crate::tools::magic;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Writes the simulation netlist of each cell under `run_dir/netlists/KIND/CELL.spice`.
/// Plain: the kit subcircuit. Extracted: Magic extraction and Netgen LVS
/// against the kit subcircuit in `run_dir/extract/CELL/` for every cell, then
/// the verdict over all of them ([`netgen::cells_verdict`]): an error names
/// every cell that fails LVS or could not be checked. A cell missing from the
/// kit netlist, or ports not in the kit netlist's order, is an error naming the
/// cell.
pub fn prepare(spec: &Spec, kind: NetlistKind, cells: &[String], run_dir: &Path) -> Result<Vec<CellNetlist>, String> {
    let kit_netlist = spec.kit_file(&spec.kit.spice_netlist).map_err(|e| e.to_string())?;
    let out_dir = run_dir.join("netlists").join(kind.name());
    std::fs::create_dir_all(&out_dir).map_err(|e| format!("cannot make {}: {e}", out_dir.display()))?;
    let references: Vec<String> = cells.iter().map(|c| kit_subckt(&kit_netlist, c)).collect::<Result<_, _>>()?;
    let texts = match kind {
        NetlistKind::Plain => references.clone(),
        NetlistKind::Extracted => extracted_texts(spec, cells, &references, run_dir)?,
    };
    let mut out = Vec::new();
    for ((cell, reference), text) in cells.iter().zip(&references).zip(&texts) {
        out.push(write_netlist(cell, kind, reference, text, &out_dir)?);
    }
    Ok(out)
}

/// Extracts every cell and runs its LVS against `references` (the kit
/// subcircuits, in the order of `cells`), judges them together with
/// [`netgen::cells_verdict`], and on a pass returns the extracted netlists'
/// texts in the order of `cells`.
fn extracted_texts(spec: &Spec, cells: &[String], references: &[String], run_dir: &Path) -> Result<Vec<String>, String> {
    let checked: Vec<(String, Result<(PathBuf, LvsReport), String>)> = cells
        .iter()
        .zip(references)
        .map(|(cell, reference)| (cell.clone(), extract_and_compare(spec, cell, reference, run_dir)))
        .collect();
    let outcomes: Vec<(String, Result<LvsReport, String>)> =
        checked.iter().map(|(c, r)| (c.clone(), r.as_ref().map(|(_, rep)| rep.clone()).map_err(String::clone))).collect();
    netgen::cells_verdict(cells, &outcomes)?;
    checked
        .into_iter()
        .map(|(cell, r)| {
            let ext = r?.0;
            std::fs::read_to_string(&ext).map_err(|e| format!("{cell}: cannot read {}: {e}", ext.display()))
        })
        .collect()
}

/// In `run_dir/extract/CELL/`: writes the kit subcircuit `reference`, extracts
/// the cell's layout with Magic and runs Netgen LVS of it against the
/// reference. Gives the extracted netlist and the LVS report (not yet judged).
fn extract_and_compare(spec: &Spec, cell: &str, reference: &str, run_dir: &Path) -> Result<(PathBuf, LvsReport), String> {
    let work = run_dir.join("extract").join(cell);
    std::fs::create_dir_all(&work).map_err(|e| format!("{cell}: cannot make {}: {e}", work.display()))?;
    let ref_path = work.join(format!("{cell}_kit.spice"));
    std::fs::write(&ref_path, reference).map_err(|e| format!("{cell}: cannot write {}: {e}", ref_path.display()))?;
    let ext = magic::extract_cell(spec, cell, &work)?;
    let report = netgen::lvs(spec, cell, &ext, &ref_path, &work)?;
    Ok((ext, report))
}

/// Checks `text` (one subcircuit named `cell`, ports in the order of the kit
/// subcircuit `reference`), finishes it and writes it as `out_dir/CELL.spice`.
fn write_netlist(cell: &str, kind: NetlistKind, reference: &str, text: &str, out_dir: &Path) -> Result<CellNetlist, String> {
    let kit_ports = subckt_ports(reference).map_err(|e| format!("{cell}: kit netlist: {e}"))?;
    check_single_subckt(cell, text)?;
    let ports = subckt_ports(text).map_err(|e| format!("{cell}: {e}"))?;
    check_ports(cell, &ports, &kit_ports)?;
    let finished = finish_netlist(cell, kind, text);
    check_single_subckt(cell, &finished)?;
    let path = out_dir.join(format!("{cell}.spice"));
    std::fs::write(&path, finished).map_err(|e| format!("{cell}: cannot write {}: {e}", path.display()))?;
    Ok(CellNetlist { cell: cell.to_string(), kind, path, ports })
}

/// The netlist files of `nets` by cell name (what the decks include).
pub fn paths_by_cell(nets: &[CellNetlist]) -> BTreeMap<String, PathBuf> {
    nets.iter().map(|n| (n.cell.clone(), n.path.clone())).collect()
}
