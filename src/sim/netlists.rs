//! The stage that makes a netlist kind's simulation netlists: for "plain" the
//! kit's subcircuit of each cell, for the extracted kinds Magic's layout
//! extraction that passed Netgen LVS against it, with the stress parameters of
//! the kind written on every device ([`crate::sim::stress`]: measured from the
//! layout for "extracted", the kit CDL's for "extracted_cdl", none for
//! "extracted_nostress"). The netlist reader and writer it uses are in
//! [`crate::formats::netlist`].

use crate::formats::netlist::{
    check_ports, check_single_subckt, finish_netlist, kit_subckt, subckt_ports, CellNetlist, NetlistKind,
};
use crate::sim::stress::{self, Annotation, CellFiles, CellStress};
use crate::spec::Spec;
use crate::tools::netgen::{self, LvsReport};
use crate::tools::magic;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Writes the simulation netlist of each cell under `run_dir/netlists/KIND/CELL.spice`.
/// Plain: the kit subcircuit. Extracted kinds: Magic extraction and Netgen LVS
/// against the kit subcircuit in `run_dir/extract/CELL/` for every cell, then
/// the verdict over all of them ([`netgen::cells_verdict`]): an error names
/// every cell that fails LVS or could not be checked; then the kind's stress
/// parameters ([`prepare_with_stress`]). A cell missing from the kit netlist,
/// or ports not in the kit netlist's order, is an error naming the cell.
pub fn prepare(spec: &Spec, kind: NetlistKind, cells: &[String], run_dir: &Path) -> Result<Vec<CellNetlist>, String> {
    Ok(prepare_with_stress(spec, kind, cells, run_dir)?.0)
}

/// [`prepare`], also giving the stress table of every cell for the kinds that
/// write stress parameters ("extracted" and "extracted_cdl": each measures
/// the layout and reads the kit CDL, so both give the same table); empty for
/// "extracted_nostress" and "plain". A cell whose layout cannot be measured,
/// whose CDL devices do not carry one (sa, sb, sd), or a device left without
/// its values is an error naming the cell and device.
pub fn prepare_with_stress(
    spec: &Spec,
    kind: NetlistKind,
    cells: &[String],
    run_dir: &Path,
) -> Result<(Vec<CellNetlist>, Vec<CellStress>), String> {
    let kit_netlist = spec.kit_file(&spec.kit.spice_netlist).map_err(|e| e.to_string())?;
    let out_dir = run_dir.join("netlists").join(kind.name());
    std::fs::create_dir_all(&out_dir).map_err(|e| format!("cannot make {}: {e}", out_dir.display()))?;
    let references: Vec<String> = cells.iter().map(|c| kit_subckt(&kit_netlist, c)).collect::<Result<_, _>>()?;
    let (texts, tables) = if kind.is_extracted() {
        let texts = extracted_texts(spec, cells, &references, run_dir)?;
        match annotation(kind) {
            Some(how) => with_stress(spec, cells, &texts, run_dir, how)?,
            None => (texts, Vec::new()),
        }
    } else {
        (references.clone(), Vec::new())
    };
    let mut out = Vec::new();
    for ((cell, reference), text) in cells.iter().zip(&references).zip(&texts) {
        out.push(write_netlist(cell, kind, reference, text, &out_dir)?);
    }
    Ok((out, tables))
}

/// The stress parameters a kind writes (None for "extracted_nostress" and "plain").
fn annotation(kind: NetlistKind) -> Option<Annotation> {
    match kind {
        NetlistKind::Extracted => Some(Annotation::Measured),
        NetlistKind::ExtractedCdl => Some(Annotation::Cdl),
        NetlistKind::ExtractedNostress | NetlistKind::Plain => None,
    }
}

/// Writes `how`'s stress parameters on every device of each cell's extracted
/// netlist (`texts`, in the order of `cells`), from the .mag and .ext Magic
/// left in `run_dir/extract/CELL/` and the kit CDL subcircuit of the cell.
/// Gives the annotated texts and the cells' stress tables.
fn with_stress(
    spec: &Spec,
    cells: &[String],
    texts: &[String],
    run_dir: &Path,
    how: Annotation,
) -> Result<(Vec<String>, Vec<CellStress>), String> {
    let cdl = spec.kit_file(&spec.kit.cdl_netlist).map_err(|e| e.to_string())?;
    let mut out = (Vec::new(), Vec::new());
    for (cell, text) in cells.iter().zip(texts) {
        let work = run_dir.join("extract").join(cell);
        let cdl_subckt = kit_subckt(&cdl, cell).map_err(|e| format!("{cell}: CDL: {e}"))?;
        let (mag, ext) = (work.join(format!("{cell}.mag")), work.join(format!("{cell}.ext")));
        let files = CellFiles { mag: &mag, ext: &ext, cdl_subckt: &cdl_subckt };
        let (annotated, table) = stress::annotate_cell(cell, text, files, how)?;
        out.0.push(annotated);
        out.1.push(table);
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
