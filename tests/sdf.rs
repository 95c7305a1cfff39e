//! The SDF written from the spine's ngspice run, read back and read by OpenSTA
//! with the kit Liberty (moved here from src/formats/sdf/tests.rs: it runs
//! ngspice and sta). A missing tool or kit file fails.

mod common;
mod spine_run;

use eclat::formats::sdf::{read_sdf, sdf_from_run, write_sdf, RiseFall};
use eclat::model::Edge;
use eclat::path::Path;
use eclat::sim::pathsim::PathRun;
use eclat::spec::Spec;

/// Writes the SDF of `run`, reads it back and checks it against the values
/// taken from the run (the same check as the round trip unit test of
/// src/formats/sdf/tests.rs); returns the text.
fn check_round_trip(s: &Spec, p: &Path, run: &PathRun) -> String {
    let want = sdf_from_run(p, run).unwrap();
    let text = write_sdf(s, p, run).unwrap();
    let got = read_sdf(&text).unwrap();
    assert_eq!(got.design, "spine");
    assert_eq!(got.timescale_ns, 1.0);
    assert_eq!(got.cells.len(), p.instances.len());
    assert_eq!(got.interconnects.len(), want.interconnects.len());
    let close = |a: RiseFall, b: RiseFall| (a.rise - b.rise).abs() <= 5e-7 && (a.fall - b.fall).abs() <= 5e-7;
    for (a, b) in got.cells.iter().zip(want.cells.iter()) {
        assert_eq!((&a.celltype, &a.instance), (&b.celltype, &b.instance));
        assert_eq!(a.iopaths.len(), 1);
        assert_eq!((&a.iopaths[0].from, &a.iopaths[0].to), (&b.iopaths[0].from, &b.iopaths[0].to));
        assert!(close(a.iopaths[0].delay, b.iopaths[0].delay), "{a:?} {b:?}");
    }
    for (a, b) in got.interconnects.iter().zip(want.interconnects.iter()) {
        assert_eq!((&a.from, &a.to), (&b.from, &b.to));
        assert!(close(a.delay, b.delay), "{a:?} {b:?}");
    }
    text
}

#[test]
fn round_trip_of_the_spine_run_and_opensta() {
    let (s, p, run, dir) = spine_run::run_spine("test_path_sdf");
    let sdf = check_round_trip(&s, &p, &run);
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
