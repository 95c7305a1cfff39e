//! Characterizes the spec's sample cells (full grids and caps) from netlists in
//! a folder (`<dir>/<cell>.spice` or `<dir>/<cell>_pex.spice`) and writes the
//! runs and caps as JSON. Usage: char_sample NETLIST_DIR RUN_DIR OUT.json [workers]
use eclat::sim::characterize::characterize;
use eclat::model::LibHeader;
use std::path::PathBuf;

fn main() {
    let a: Vec<String> = std::env::args().collect();
    let (nd, rd, out) = (PathBuf::from(&a[1]), PathBuf::from(&a[2]), PathBuf::from(&a[3]));
    let mut spec = eclat::spec::Spec::default_spec();
    if let Some(w) = a.get(4) {
        spec.sample.workers = w.parse().unwrap();
    }
    // The kit's header values (percent); the Liberty reader is another stage.
    let h = LibHeader {
        time_unit_s: 1e-9, cap_unit_f: 1e-12, voltage_unit_v: 1.0, current_unit_a: 1e-3, resistance_unit_ohm: 1e3,
        leakage_power_unit_w: 1e-9, input_threshold_pct_rise: 50.0, input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0, output_threshold_pct_fall: 50.0, slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0, slew_upper_threshold_pct_rise: 80.0, slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0, nom_process: 1.0, nom_temperature: 25.0, nom_voltage: 1.8,
        operating_conditions: "tt_025C_1v80".into(),
    };
    let cells: Vec<_> = spec.sample.cells.iter().map(|c| {
        let p = nd.join(format!("{}.spice", c.name));
        let p = if p.is_file() { p } else { nd.join(format!("{}_pex.spice", c.name)) };
        (c, p)
    }).collect();
    let t0 = std::time::Instant::now();
    let models = spec.kit_file(&spec.kit.models).unwrap_or_else(|e| { eprintln!("{e}"); std::process::exit(1) });
    let r = characterize(&spec, &h, &models, &cells, &rd).unwrap_or_else(|e| { eprintln!("{e}"); std::process::exit(1) });
    let n: usize = r.runs.iter().map(|x| x.points.len()).sum();
    eprintln!("total {n} points in {:.1} s wall", t0.elapsed().as_secs_f64());
    std::fs::write(out, serde_json::to_string(&(r.runs, r.caps)).unwrap()).unwrap();
}
