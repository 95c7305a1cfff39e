//! Layout extraction of one standard cell with Magic: the C-extracted ngspice
//! netlist of the kit's .mag, from templates/magic/extract.tcl. Its LVS against
//! the kit netlist is in [`crate::tools::netgen`].

use crate::spec::Spec;
use crate::template;
use crate::tools;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Copies the cell's .mag from the kit into `dir`, runs Magic on
/// templates/magic/extract.tcl there, and returns the extracted netlist
/// (`dir/CELL_pex.spice`). Magic's output is kept in `dir/magic.log`.
/// A missing .mag, a Magic failure or no netlist is an error naming the cell.
pub fn extract_cell(spec: &Spec, cell: &str, dir: &Path) -> Result<PathBuf, String> {
    let err = |m: String| format!("extract {cell}: {m}");
    std::fs::create_dir_all(dir).map_err(|e| err(format!("cannot make {}: {e}", dir.display())))?;
    let mag = spec
        .kit_file(&format!("{}/{}.mag", spec.kit.mag_dir, cell))
        .map_err(|e| err(e.to_string()))?;
    let rcfile = spec.kit_file(&spec.kit.magicrc).map_err(|e| err(e.to_string()))?;
    let local_mag = dir.join(format!("{cell}.mag"));
    std::fs::copy(&mag, &local_mag).map_err(|e| err(format!("cannot copy {}: {e}", mag.display())))?;
    let out_name = format!("{cell}_pex.spice");
    let out = dir.join(&out_name);
    for stale in [out.clone(), dir.join(format!("{cell}.ext")), dir.join("magic.log")] {
        if stale.exists() {
            std::fs::remove_file(&stale).map_err(|e| err(format!("cannot remove {}: {e}", stale.display())))?;
        }
    }
    let mut f = BTreeMap::new();
    f.insert("CELL", cell.to_string());
    f.insert("OUT", out_name.clone());
    let script = template::render("magic/extract.tcl", &f).map_err(err)?;
    std::fs::write(dir.join("extract.tcl"), script).map_err(|e| err(format!("cannot write script: {e}")))?;
    let rc = rcfile.to_string_lossy().into_owned();
    let res = tools::run("magic", &["-dnull", "-noconsole", "-rcfile", &rc, "extract.tcl"], dir).map_err(err)?;
    let log = format!("{}{}", res.stdout, res.stderr);
    std::fs::write(dir.join("magic.log"), &log).map_err(|e| err(format!("cannot write magic.log: {e}")))?;
    let banner = |l: &str| l.trim_start().starts_with("Magic ") && l.contains(" revision ");
    if let Some(e) = tools::hint::unless_own("magic", &res.stdout, &res.stderr, "no Magic banner ('Magic N.N revision ...')", banner) {
        return Err(err(e));
    }
    if res.code != 0 {
        return Err(err(format!("magic exited with code {} (log {})", res.code, dir.join("magic.log").display())));
    }
    let text = std::fs::read_to_string(&out)
        .map_err(|e| err(format!("magic wrote no netlist {}: {e} (log {})", out.display(), dir.join("magic.log").display())))?;
    let has_subckt = text.lines().any(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == cell
    });
    let devices = text.lines().filter(|l| l.starts_with('X') || l.starts_with('x')).count();
    if !has_subckt || devices == 0 {
        return Err(err(format!("netlist {} holds no subcircuit {cell} with devices", out.display())));
    }
    Ok(out)
}
