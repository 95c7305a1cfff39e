//! The SDF written from the spine's ngspice run, read back and read by OpenSTA
//! with the kit Liberty (moved here from src/formats/sdf/tests.rs: it runs
//! ngspice and sta). A missing tool or kit file fails.

mod common;
mod spine_run;

use eclat::formats::sdf::write_checked as write_sdf_checked;
use eclat::model::Edge;

#[test]
fn round_trip_of_the_spine_run_and_opensta() {
    let (s, p, run, dir) = spine_run::run_spine("test_path_sdf");
    let sdf = write_sdf_checked(&s, &p, &run).unwrap_or_else(|e| panic!("{e}"));
    let lib = s.kit_file(&s.corner.liberty).unwrap();
    let files = [
        ("spine.v", eclat::formats::verilog::write_verilog(&p).unwrap()),
        ("spine.sdc", eclat::formats::sdc::write_sdc(&p, &s.sdc, &s.derates)),
        ("spine.spef", eclat::formats::spef::write_spef(&p)),
        ("spine.sdf", sdf),
    ];
    for (n, t) in &files {
        std::fs::write(dir.join(n), t).unwrap();
    }
    let (v, sdc, spef, sdf) = (dir.join("spine.v"), dir.join("spine.sdc"), dir.join("spine.spef"), dir.join("spine.sdf"));
    eclat::tools::sta::read_check(&[lib.clone()], &v, &p.module, &spef, &sdc, Some(&sdf), &dir.join("sta_read")).unwrap();
    let arr = eclat::tools::sta::sdf_arrival(&lib, &v, &p.module, &sdc, Some(&spef), &sdf, "ff_capture/D", &dir.join("sta_sdf")).unwrap();
    // With the SDF, OpenSTA's arrival at D for each edge is ngspice's for the
    // launch event that moves D that way.
    for e in [Edge::Rise, Edge::Fall] {
        let ev = run
            .events
            .iter()
            .filter(|x| x.q_edge.is_some())
            .find(|x| x.point("ff_capture/D").is_ok_and(|d| d.edge == e))
            .unwrap();
        let sp = ev.point("ff_capture/D").unwrap().t50_ns;
        eprintln!("D {}: OpenSTA with the SDF {:.5} ns, ngspice {sp:.5} ns", e.word(), arr[&e]);
        assert!((arr[&e] - sp).abs() <= s.limits.sdf_arrival_ns, "{} vs {sp}", arr[&e]);
    }
}
