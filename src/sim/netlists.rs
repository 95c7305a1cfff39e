//! The stage that makes a netlist kind's simulation netlists: for "plain" the
//! kit's subcircuit of each cell, for "extracted" Magic's layout extraction that
//! passed Netgen LVS against it. The netlist reader and writer it uses are in
//! [`crate::formats::netlist`].

use crate::formats::netlist::{
    check_ports, check_single_subckt, finish_netlist, kit_subckt, subckt_ports, CellNetlist, NetlistKind,
};
use crate::spec::Spec;
use crate::tools::{magic, netgen};
use std::path::Path;

/// Writes the simulation netlist of each cell under `run_dir/netlists/KIND/CELL.spice`.
/// Plain: the kit subcircuit. Extracted: Magic extraction and Netgen LVS
/// against the kit subcircuit in `run_dir/extract/CELL/`; a failed LVS, or ports
/// not in the kit netlist's order, is an error naming the cell.
pub fn prepare(spec: &Spec, kind: NetlistKind, cells: &[String], run_dir: &Path) -> Result<Vec<CellNetlist>, String> {
    let kit_netlist = spec.kit_file(&spec.kit.spice_netlist).map_err(|e| e.to_string())?;
    let out_dir = run_dir.join("netlists").join(kind.name());
    std::fs::create_dir_all(&out_dir).map_err(|e| format!("cannot make {}: {e}", out_dir.display()))?;
    let mut out = Vec::new();
    for cell in cells {
        let reference = kit_subckt(&kit_netlist, cell)?;
        let kit_ports = subckt_ports(&reference).map_err(|e| format!("{cell}: kit netlist: {e}"))?;
        let text = match kind {
            NetlistKind::Plain => reference,
            NetlistKind::Extracted => {
                let work = run_dir.join("extract").join(cell);
                std::fs::create_dir_all(&work).map_err(|e| format!("{cell}: cannot make {}: {e}", work.display()))?;
                let ref_path = work.join(format!("{cell}_kit.spice"));
                std::fs::write(&ref_path, &reference)
                    .map_err(|e| format!("{cell}: cannot write {}: {e}", ref_path.display()))?;
                let ext = magic::extract_cell(spec, cell, &work)?;
                netgen::lvs(spec, cell, &ext, &ref_path, &work)?.verdict()?;
                std::fs::read_to_string(&ext).map_err(|e| format!("{cell}: cannot read {}: {e}", ext.display()))?
            }
        };
        check_single_subckt(cell, &text)?;
        let ports = subckt_ports(&text).map_err(|e| format!("{cell}: {e}"))?;
        check_ports(cell, &ports, &kit_ports)?;
        let finished = finish_netlist(cell, kind, &text);
        check_single_subckt(cell, &finished)?;
        let path = out_dir.join(format!("{cell}.spice"));
        std::fs::write(&path, finished).map_err(|e| format!("{cell}: cannot write {}: {e}", path.display()))?;
        out.push(CellNetlist { cell: cell.clone(), kind, path, ports });
    }
    Ok(out)
}
