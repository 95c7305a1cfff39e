//! Helpers for the tests that run ngspice and Magic: netlists are cut or
//! extracted into runs/ (ignored by git) at test time from the kit under
//! $PDK_ROOT; a missing kit or tool fails the test.
#![allow(dead_code)]

pub mod literal;

use eclat::model::LibHeader;
use eclat::spec::Spec;
use std::path::{Path, PathBuf};

/// The kit Liberty's header, read in place from $PDK_ROOT (its thresholds and
/// units are what characterization uses).
pub fn kit_header() -> LibHeader {
    let spec = Spec::default_spec();
    let lib = spec.kit_file(&spec.corner.liberty).expect("PDK_ROOT and the kit Liberty");
    eclat::formats::liberty::read_file(&lib).expect("kit Liberty reads").header
}

/// The default spec with `workers` workers (at most 2 while developing).
pub fn spec(workers: usize) -> Spec {
    let mut s = Spec::default_spec();
    s.sample.workers = workers;
    s
}

/// A run folder under runs/tests/<tag> (emptied first).
pub fn run_dir(tag: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/tests").join(tag);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Cuts the cell's `.subckt` from the kit netlist into `dir/<cell>.spice`.
pub fn plain_netlist(spec: &Spec, cell: &str, dir: &Path) -> PathBuf {
    let kit = spec.kit_file(&spec.kit.spice_netlist).expect("kit netlist");
    let text = std::fs::read_to_string(kit).unwrap();
    let mut out = String::new();
    let mut inside = false;
    for l in text.lines() {
        let mut t = l.split_whitespace();
        let a = t.next().unwrap_or("");
        if a.eq_ignore_ascii_case(".subckt") && t.next() == Some(cell) {
            inside = true;
        }
        if inside {
            out.push_str(l);
            out.push('\n');
            if a.eq_ignore_ascii_case(".ends") {
                break;
            }
        }
    }
    assert!(out.contains(".ends"), "{cell} not found in the kit netlist");
    std::fs::create_dir_all(dir).unwrap();
    let p = dir.join(format!("{cell}.spice"));
    std::fs::write(&p, out).unwrap();
    p
}

/// Extracts the cell's layout with Magic (C only) into `dir/<cell>_pex.spice`.
pub fn magic_netlist(spec: &Spec, cell: &str, dir: &Path) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let mag = spec.kit_file(&format!("{}/{cell}.mag", spec.kit.mag_dir)).expect("cell layout");
    std::fs::copy(&mag, dir.join(format!("{cell}.mag"))).unwrap();
    let rc = spec.kit_file(&spec.kit.magicrc).expect("magicrc");
    let script = format!(
        "drc off\nload {cell} -dereference\nselect top cell\nextract do local\nextract all\next2spice lvs\next2spice format ngspice\next2spice cthresh 0\next2spice -o {cell}_pex.spice\nquit -noprompt\n"
    );
    std::fs::write(dir.join("extract.tcl"), script).unwrap();
    let rcs = rc.display().to_string();
    let out = eclat::tools::run("magic", &["-dnull", "-noconsole", "-rcfile", &rcs, "extract.tcl"], dir).expect("magic runs");
    let p = dir.join(format!("{cell}_pex.spice"));
    assert!(p.is_file(), "magic wrote no netlist: {} {}", out.stdout, out.stderr);
    p
}

/// The repository's top folder.
pub fn top() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Copies the tracked and untracked-but-not-ignored files of the tree to `dst`.
pub fn copy_tree(dst: &Path) {
    let out = std::process::Command::new("git")
        .args(["ls-files", "-co", "--exclude-standard", "-z"])
        .current_dir(top())
        .output()
        .expect("git runs");
    assert!(out.status.success(), "git ls-files failed: the fault test needs a git checkout");
    let _ = std::fs::remove_dir_all(dst);
    for f in out.stdout.split(|b| *b == 0).filter(|f| !f.is_empty()) {
        let rel = std::str::from_utf8(f).unwrap();
        let src = top().join(rel);
        if !src.is_file() {
            continue; // deleted in the work tree
        }
        let d = dst.join(rel);
        std::fs::create_dir_all(d.parent().unwrap()).unwrap();
        std::fs::copy(&src, &d).unwrap();
    }
}


/// The model include a run would use for `netlists`: the product's cut of the
/// spec's model library, written into `dir/models`.
pub fn models(spec: &Spec, netlists: &[PathBuf], dir: &Path) -> PathBuf {
    eclat::sim::models::cut(spec, netlists, &dir.join("models")).expect("model include").path
}

/// A cell of the default spec set up for a tool test on its plain netlist:
/// the spec with the given workers, the kit Liberty's header, the cell, a run
/// folder, the netlist and the model include for it.
pub struct PlainCell {
    pub spec: Spec,
    pub h: LibHeader,
    pub cell: eclat::spec::CellSpec,
    pub dir: PathBuf,
    pub net: PathBuf,
    pub models: PathBuf,
}

/// [`PlainCell`] for `cell` with `workers` workers in runs/tests/`tag`.
pub fn plain_cell(workers: usize, cell: &str, tag: &str) -> PlainCell {
    let spec = spec(workers);
    let h = kit_header();
    let cell = spec.cell(cell).unwrap_or_else(|| panic!("{cell} is not in the sample")).clone();
    let dir = run_dir(tag);
    let net = plain_netlist(&spec, &cell.name, &dir.join("net"));
    let models = models(&spec, std::slice::from_ref(&net), &dir);
    PlainCell { spec, h, cell, dir, net, models }
}

/// `spec` in the ramp input mode (the mode of the characterization tests
/// written before the gate mode, which pass no pre-driver).
pub fn ramp(mut spec: Spec) -> Spec {
    spec.sample.input.mode = eclat::spec::InputMode::Ramp;
    spec
}

/// The spec's pre-driver chain on the kit's plain netlists (cut into
/// `dir`), built by the product from the kit Liberty.
pub fn plain_drive(spec: &Spec, dir: &Path) -> eclat::sim::predriver::Predriver {
    let lib = spec.kit_file(&spec.corner.liberty).expect("kit Liberty");
    let kit = eclat::formats::liberty::read_file(&lib).expect("kit Liberty reads");
    let mut nets = std::collections::BTreeMap::new();
    let mut ports = std::collections::BTreeMap::new();
    for c in &spec.sample.input.predriver {
        let p = plain_netlist(spec, c, dir);
        ports.insert(c.clone(), eclat::formats::netlist::file_ports(&p, c).expect("ports"));
        nets.insert(c.clone(), p);
    }
    eclat::sim::predriver::build(&spec.sample.input.predriver, &kit, &nets, &ports).expect("pre-driver")
}

/// The kit's spinit (copied beside each literal deck as .spiceinit).
pub fn spinit(spec: &Spec) -> PathBuf {
    spec.kit_file(&spec.kit.spiceinit).expect("kit spinit")
}
