//! The spine path simulated in ngspice with the kit's plain netlists and the
//! kit Liberty's header (moved here from src/sim/pathsim/tests.rs: it runs
//! ngspice). A missing tool or kit file fails.

mod common;
mod spine_run;

use eclat::model::Edge;

#[test]
fn spine_simulation_arrivals_and_stages() {
    let (_, p, run, _) = spine_run::run_spine("test_path_sim");
    for q in [Edge::Rise, Edge::Fall] {
        let arr = run.arrival(&p, q).unwrap();
        let st = run.stages(&p, q).unwrap();
        let sum: f64 = st.iter().map(|x| x.delay_ns).sum();
        for x in &st {
            eprintln!("{:>5} {:?} {} -> {} {:.4} ns", q.word(), x.kind, x.from, x.to, x.delay_ns);
            assert!(x.delay_ns > 0.0, "{x:?}");
        }
        eprintln!("Q {}: arrival at ff_capture/D {:.4} ns, stage sum {:.4} ns", q.word(), arr, sum);
        assert!((sum - arr).abs() < 1e-9);
        assert!(arr > 0.3 && arr < 3.0, "{arr}");
        assert_eq!(st.len(), 9);
    }
    for e in &run.events {
        for pt in &e.points {
            eprintln!("{:?} {:?} {:<16} {:?} t50 {:.4} slew {:.4}", e.clock_edge, e.q_edge, pt.pin, pt.edge, pt.t50_ns, pt.slew_ns);
        }
    }
}
