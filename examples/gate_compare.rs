//! Characterizes the spec's sample cells twice on one netlist kind, ramp-driven
//! and gate-driven (the spec's pre-driver chain), over each cell's whole grid
//! (or the step check's subset with `subset`), and prints the tuned Cx range,
//! the largest tuning miss, the CPU seconds of each mode and how cell_rise
//! and cell_fall (worst over side states) moved. Writes both
//! characterizations as JSON into RUN_DIR.
//! Usage: gate_compare KIND RUN_DIR [workers] [subset]   (KIND: plain or extracted)
use eclat::formats::netlist::NetlistKind;
use eclat::model::{Edge, TableKind, TimingType};
use eclat::sim::characterize::{characterize_points_full, worst, Characterized};
use eclat::spec::{InputMode, Spec};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn fail(e: String) -> ! {
    eprintln!("{e}");
    std::process::exit(1)
}

fn main() {
    let a: Vec<String> = std::env::args().collect();
    if a.len() < 3 {
        fail("usage: gate_compare KIND RUN_DIR [workers] [subset]".into());
    }
    let kind = NetlistKind::from_name(&a[1]).unwrap_or_else(|e| fail(e));
    let rd = PathBuf::from(&a[2]);
    let mut spec = Spec::default_spec();
    spec.sample.workers = a.get(3).map(|w| w.parse().unwrap_or_else(|_| fail(format!("workers {w:?}")))).unwrap_or(2);
    let subset = a.get(4).map(String::as_str) == Some("subset");
    let lib = spec.kit_file(&spec.corner.liberty).unwrap_or_else(|e| fail(e.to_string()));
    let kit = eclat::formats::liberty::read_file(&lib).unwrap_or_else(|e| fail(e.to_string()));
    let mut cells: Vec<String> = spec.sample.cells.iter().map(|c| c.name.clone()).collect();
    for c in &spec.sample.input.predriver {
        if !cells.contains(c) {
            cells.push(c.clone());
        }
    }
    let nets = eclat::sim::netlists::prepare(&spec, kind, &cells, &rd).unwrap_or_else(|e| fail(e));
    let by_cell = eclat::sim::netlists::paths_by_cell(&nets);
    let files: Vec<PathBuf> = nets.iter().map(|n| n.path.clone()).collect();
    let models = eclat::sim::models::cut(&spec, &files, &rd.join("models")).unwrap_or_else(|e| fail(e)).path;
    let mut ports = BTreeMap::new();
    for c in &spec.sample.input.predriver {
        ports.insert(c.clone(), eclat::formats::netlist::file_ports(&by_cell[c], c).unwrap_or_else(|e| fail(e)));
    }
    let drive = eclat::sim::predriver::build(&spec.sample.input.predriver, &kit, &by_cell, &ports).unwrap_or_else(|e| fail(e));
    let mut ramp_spec = spec.clone();
    ramp_spec.sample.input.mode = InputMode::Ramp;
    let sc = &spec.sample.step_check;
    for cs in &spec.sample.cells {
        let pts: Vec<(f64, f64)> = if subset {
            eclat::run::library::check_points(cs, &sc.slew_indices, &sc.load_indices).unwrap_or_else(|e| fail(e))
        } else {
            cs.slews_ns.iter().flat_map(|s| cs.loads_pf.iter().map(move |l| (*s, *l))).collect()
        };
        let net = &by_cell[&cs.name];
        let timed = |s: &Spec, d: Option<&eclat::sim::predriver::Predriver>, tag: &str| -> (Characterized, f64, f64) {
            let dir = rd.join(format!("{}_{tag}", cs.name));
            let _ = std::fs::remove_dir_all(&dir);
            let c0 = eclat::run::cpu::cpu_seconds().unwrap_or_else(|| fail("no CPU time".into()));
            let t0 = std::time::Instant::now();
            let ch = characterize_points_full(s, &kit.header, &models, cs, net, &[], &pts, d, &dir).unwrap_or_else(|e| fail(e));
            let cpu = eclat::run::cpu::cpu_seconds().unwrap() - c0;
            std::fs::write(rd.join(format!("{}_{tag}.json", cs.name)), serde_json::to_string(&ch).unwrap()).unwrap();
            (ch, cpu, t0.elapsed().as_secs_f64())
        };
        let (r, rcpu, rwall) = timed(&ramp_spec, None, "ramp");
        let (g, gcpu, gwall) = timed(&spec, Some(&drive), "gate");
        report(cs, &pts, &r, &g, (rcpu, rwall), (gcpu, gwall), spec.sample.input.slew_tolerance);
    }
}

/// Prints one cell's figures.
fn report(cs: &eclat::spec::CellSpec, pts: &[(f64, f64)], r: &Characterized, g: &Characterized, rt: (f64, f64), gt: (f64, f64), tol: f64) {
    let sessions = |c: &Characterized| c.attempts.values().map(|a| a.points).sum::<usize>();
    println!("== {} ({} points a run, {} sessions' points ramp, {} gate)", cs.name, pts.len(), sessions(r), sessions(g));
    println!("CPU s: ramp {:.1} (wall {:.1}), gate {:.1} (wall {:.1}), gate/ramp {:.2}", rt.0, rt.1, gt.0, gt.1, gt.0 / rt.0);
    for e in [Edge::Rise, Edge::Fall] {
        let ts: Vec<_> = g.tunings.iter().filter(|t| t.edge == e).collect();
        if ts.is_empty() {
            continue;
        }
        let (lo, hi) = ts.iter().fold((f64::MAX, 0.0f64), |(a, b), t| (a.min(t.cx_pf), b.max(t.cx_pf)));
        let tune_miss = ts.iter().map(|t| (t.slew_ns / t.target_ns - 1.0).abs()).fold(0.0, f64::max);
        let point_miss = ts.iter().map(|t| t.max_miss).fold(0.0, f64::max);
        println!(
            "pin {} edge: {} tunings, Cx {:.6} .. {:.6} pF, largest tuning-run miss {:.4}%, largest point miss {:.4}% (tolerance {:.1}%)",
            e.word(),
            ts.len(),
            lo,
            hi,
            100.0 * tune_miss,
            100.0 * point_miss,
            100.0 * tol
        );
    }
    let tt = if cs.is_flop() { TimingType::RisingEdge } else { TimingType::Combinational };
    let mut by: BTreeMap<_, (Vec<_>, Vec<_>)> = BTreeMap::new();
    for x in &r.runs {
        by.entry(x.arc.clone()).or_default().0.push(x.clone());
    }
    for x in &g.runs {
        by.entry(x.arc.clone()).or_default().1.push(x.clone());
    }
    for (arc, (rr, gg)) in by {
        let (mr, mg) = (worst(&rr, tt).unwrap_or_else(|e| fail(e)), worst(&gg, tt).unwrap_or_else(|e| fail(e)));
        for k in [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition] {
            let (a, b) = (&mr.tables[&k], &mg.tables[&k]);
            let mut rel: Vec<f64> = Vec::new();
            for (ra, rb) in a.values.iter().zip(&b.values) {
                for (x, y) in ra.iter().zip(rb) {
                    rel.push(y / x - 1.0);
                }
            }
            let mut sorted = rel.clone();
            sorted.sort_by(|x, y| x.total_cmp(y));
            println!(
                "{arc} {}: gate vs ramp median {:+.2}%, min {:+.2}%, max {:+.2}%",
                k.liberty_name(),
                100.0 * sorted[sorted.len() / 2],
                100.0 * sorted[0],
                100.0 * sorted[sorted.len() - 1]
            );
            if k.is_delay() {
                let (i_last, j_last) = (a.index_1.len() - 1, a.index_2.len() - 1);
                let picks = [(0, 0), (i_last / 2, j_last / 2), (i_last, 0), (0, j_last), (i_last, j_last)];
                let cells: Vec<String> = picks
                    .iter()
                    .map(|&(i, j)| format!("({}, {}) {:.4} -> {:.4} ns ({:+.1} ps)", a.index_1[i], a.index_2[j], a.values[i][j], b.values[i][j], 1e3 * (b.values[i][j] - a.values[i][j])))
                    .collect();
                println!("    {}", cells.join("; "));
            }
        }
    }
}
