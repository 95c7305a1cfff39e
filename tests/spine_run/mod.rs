//! The spine path of the default spec and its ngspice run with the kit's plain
//! netlists, shared by the tool tests that need a real path run
//! (tests/pathsim.rs, tests/sdf.rs). Files are written under runs/tests/ (ignored
//! by git); a missing kit or ngspice fails the test. Include `mod common;`
//! beside `mod spine_run;`.
#![allow(dead_code)]

use crate::common;
use eclat::formats::lef::read_tech_lef;
use eclat::path::Path;
use eclat::sim::pathsim::{run_path, PathRun, PathSimInput};
use eclat::spec::Spec;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// The default spec's path with its tech LEF (kit files under $PDK_ROOT).
pub fn spine() -> (Spec, Path) {
    let s = Spec::default_spec();
    let t = std::fs::read_to_string(s.kit_file(&s.rc_corners[0].tech_lef).unwrap()).unwrap();
    let tech = read_tech_lef(&t).unwrap();
    let p = Path::from_spec(&s, &tech, 0).unwrap();
    (s, p)
}

/// The kit's plain netlists of the sample's cells and of the pre-driver's,
/// written into `dir`.
pub fn kit_netlists(spec: &Spec, dir: &std::path::Path) -> BTreeMap<String, PathBuf> {
    let mut cells: Vec<String> = spec.sample.cells.iter().map(|c| c.name.clone()).collect();
    cells.extend(spec.sample.input.predriver.iter().cloned());
    let nets = eclat::sim::netlists::prepare(spec, eclat::formats::netlist::NetlistKind::Plain, &cells, dir).unwrap();
    eclat::sim::netlists::paths_by_cell(&nets)
}

/// The spec's pre-driver chain with the netlists `nl` (ports read from each)
/// and the kit Liberty's pins and functions.
pub fn predriver(spec: &Spec, nl: &BTreeMap<String, PathBuf>) -> eclat::sim::predriver::Predriver {
    let kit = eclat::formats::liberty::read_file(&spec.kit_file(&spec.corner.liberty).unwrap()).unwrap();
    let cells = &spec.sample.input.predriver;
    let ports: BTreeMap<String, Vec<String>> =
        cells.iter().map(|c| (c.clone(), eclat::formats::netlist::file_ports(&nl[c], c).unwrap())).collect();
    eclat::sim::predriver::build(cells, &kit, nl, &ports).unwrap()
}

/// Runs the spine path with the kit's plain netlists (written into the run
/// folder runs/tests/`dir_name`, emptied first), its ports driven through the
/// spec's pre-driver, and returns it with that folder.
pub fn run_spine(dir_name: &str) -> (Spec, Path, PathRun, PathBuf) {
    let (s, p) = spine();
    let (run, dir) = run_spine_with(dir_name, &s, &p);
    (s, p, run.unwrap(), dir)
}

/// [`run_spine`] with the spec `s` and its path `p`: the path run's result
/// (an error as the product gives it) and the run folder.
pub fn run_spine_with(dir_name: &str, s: &Spec, p: &Path) -> (Result<PathRun, String>, PathBuf) {
    let h = common::kit_header();
    let dir = common::run_dir(dir_name);
    let nl = kit_netlists(s, &dir);
    let pd = predriver(s, &nl);
    let files: Vec<PathBuf> = nl.values().cloned().collect();
    let models = common::models(s, &files, &dir);
    let inp = PathSimInput { spec: s, path: p, header: &h, netlists: &nl, models: &models, max_step_ns: s.sample.path_max_step_ns, predriver: &pd };
    (run_path(&inp, &dir), dir)
}
