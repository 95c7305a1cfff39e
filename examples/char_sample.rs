//! Characterizes the spec's sample cells (full grids and caps) from netlists in
//! a folder (`<dir>/<cell>.spice` or `<dir>/<cell>_pex.spice`) and writes the
//! runs and caps as JSON. Usage: char_sample NETLIST_DIR RUN_DIR OUT.json [workers]
use eclat::sim::characterize::characterize;
use std::path::PathBuf;

fn main() {
    let a: Vec<String> = std::env::args().collect();
    let (nd, rd, out) = (PathBuf::from(&a[1]), PathBuf::from(&a[2]), PathBuf::from(&a[3]));
    let mut spec = eclat::spec::Spec::default_spec();
    // Ramp-driven (this example passes no pre-driver chain).
    spec.sample.input.mode = eclat::spec::InputMode::Ramp;
    if let Some(w) = a.get(4) {
        spec.sample.workers = w.parse().unwrap();
    }
    let fail = |e: String| -> ! {
        eprintln!("{e}");
        std::process::exit(1)
    };
    // Thresholds and units from the kit Liberty's header, read where it lies.
    let lib = spec.kit_file(&spec.corner.liberty).unwrap_or_else(|e| fail(e.to_string()));
    let h = eclat::formats::liberty::read_file(&lib).unwrap_or_else(|e| fail(e.to_string())).header;
    let cells: Vec<_> = spec.sample.cells.iter().map(|c| {
        let p = nd.join(format!("{}.spice", c.name));
        let p = if p.is_file() { p } else { nd.join(format!("{}_pex.spice", c.name)) };
        (c, p)
    }).collect();
    let t0 = std::time::Instant::now();
    // The run's model include, cut to the devices the netlists name, as the main job writes it.
    let files: Vec<PathBuf> = cells.iter().map(|(_, p)| p.clone()).collect();
    let models = eclat::sim::models::cut(&spec, &files, &rd.join("models")).unwrap_or_else(|e| fail(e));
    let r = characterize(&spec, &h, &models.path, &cells, None, &rd).unwrap_or_else(|e| fail(e));
    let n: usize = r.runs.iter().map(|x| x.points.len()).sum();
    eprintln!("total {n} points in {:.1} s wall", t0.elapsed().as_secs_f64());
    std::fs::write(out, serde_json::to_string(&(r.runs, r.caps)).unwrap()).unwrap();
}
