//! Unit tests of src/formats/sdf.rs.

use super::*;
use crate::sim::pathsim::{PathEvent, PinPoint};

/// A run with made-up times on every pin the real run measures (no ngspice).
fn synthetic_run(p: &Path) -> PathRun {
    let clk_l = p.clock_pins_to("ff_launch").unwrap();
    let clk_c = p.clock_pins_to("ff_capture").unwrap();
    let data = p.data_pins().unwrap();
    let mk = |pins: &[(&str, Edge)], k: f64| -> Vec<PinPoint> {
        pins.iter()
            .enumerate()
            .map(|(i, (n, e))| PinPoint { pin: n.to_string(), edge: *e, t50_ns: i as f64 * 0.1 + k * 0.001 * (i * i) as f64, slew_ns: 0.05 })
            .collect()
    };
    let mut clock: Vec<String> = clk_l.clone();
    clock.extend(clk_c[2..].iter().cloned());
    let ev = |ce: Edge, qe: Option<Edge>, k: f64| {
        let mut pins: Vec<(&str, Edge)> = clock.iter().map(|c| (c.as_str(), ce)).collect();
        let mut pts = Vec::new();
        if let Some(q) = qe {
            pins.push((data[1].as_str(), q));
            pins.push((data[2].as_str(), q));
            pins.push((data[3].as_str(), q));
            pins.push((data[4].as_str(), q));
            pts.push(PinPoint { pin: "din".into(), edge: q, t50_ns: -2.0, slew_ns: 0.1 });
            pts.push(PinPoint { pin: "ff_launch/D".into(), edge: q, t50_ns: -1.9999, slew_ns: 0.1 });
        }
        if k >= 2.0 {
            let e = if qe.is_some() { Edge::Rise } else { Edge::Fall };
            pins.push(("ff_capture/Q", e));
            pins.push(("dout", e));
        }
        let mut v = mk(&pins, k);
        v.extend(pts);
        PathEvent { clock_edge: ce, q_edge: qe, points: v }
    };
    PathRun {
        events: vec![
            ev(Edge::Rise, Some(Edge::Rise), 1.0),
            ev(Edge::Fall, None, 1.5),
            ev(Edge::Rise, Some(Edge::Fall), 2.0),
            ev(Edge::Rise, None, 3.0),
        ],
        max_step_ns: 0.001,
        ports: vec![],
    }
}

/// Writes the SDF of `run` through the checked writer and checks what the
/// tests rely on besides: one CELL per instance, each with one IOPATH.
fn check_round_trip(s: &Spec, p: &Path, run: &PathRun) -> String {
    let text = write_checked(s, p, run).unwrap_or_else(|e| panic!("{e}"));
    let got = read_sdf(&text).unwrap();
    assert_eq!((got.design.as_str(), got.timescale_ns), ("spine", 1.0));
    assert_eq!(got.cells.len(), p.instances.len());
    assert!(got.cells.iter().all(|c| c.iopaths.len() == 1), "{got:?}");
    text
}

#[test]
fn round_trip_of_a_synthetic_run() {
    let (s, p) = crate::path::tests::spine();
    let run = synthetic_run(&p);
    let text = check_round_trip(&s, &p, &run);
    let d = read_sdf(&text).unwrap();
    let ff = d.cells.iter().find(|c| c.instance == "ff_launch").unwrap();
    assert_eq!(ff.iopaths[0].from, "posedge CLK");
    let u = d.cells.iter().find(|c| c.instance == "u_logic").unwrap();
    assert_eq!(u.iopaths[0].from, "B1");
    // u_logic X rises when Q rises (B1->X is positive unate): the rise value
    // comes from the Q-rise event.
    let e1 = &run.events[0];
    assert_eq!(e1.q_edge, Some(crate::model::Edge::Rise));
    let want = e1.point("u_logic/X").unwrap().t50_ns - e1.point("u_logic/B1").unwrap().t50_ns;
    assert!((u.iopaths[0].delay.rise - want).abs() < 5e-7);
    // The fall value from the Q-fall event, which differs from the rise's.
    let e3 = &run.events[2];
    assert_eq!(e3.q_edge, Some(crate::model::Edge::Fall));
    let want_f = e3.point("u_logic/X").unwrap().t50_ns - e3.point("u_logic/B1").unwrap().t50_ns;
    assert!((want_f - want).abs() > 1e-3, "rise {want} and fall {want_f} of the synthetic run must differ");
    assert!((u.iopaths[0].delay.fall - want_f).abs() < 5e-7);
    // Case nets get no INTERCONNECT; the 8 switching nets' 9 loads do.
    assert_eq!(d.interconnects.len(), 9);
    assert!(!d.interconnects.iter().any(|i| i.from == "a2_n" || i.from == "b2"));
    crate::path::tests::regression_check_case("spine_synthetic.sdf", &text);
}

#[test]
fn a_missing_measurement_names_the_pin() {
    let (s, p) = crate::path::tests::spine();
    let mut run = synthetic_run(&p);
    for e in &mut run.events {
        e.points.retain(|x| x.pin != "ff_capture/Q" || x.edge != Edge::Rise);
    }
    let e = write_sdf(&s, &p, &run).unwrap_err();
    assert!(e.contains("ff_capture/Q") && e.contains("rise"), "{e}");
}

#[test]
fn garbled_sdf_fails() {
    let (s, p) = crate::path::tests::spine();
    let text = write_sdf(&s, &p, &synthetic_run(&p)).unwrap();
    assert!(read_sdf(&text[..text.len() - 3]).is_err());
    assert!(read_sdf(&text.replace("(TIMESCALE 1ns)", "")).is_err());
    assert!(read_sdf(&text.replacen("(IOPATH A X", "(IOPATH A", 1)).is_err());
    assert!(read_sdf(&text.replacen("ABSOLUTE", "INCREMENT", 1)).is_err());
    assert!(read_sdf(&text.replacen("(0.", "(x.", 1)).is_err());
    assert!(read_sdf("").is_err());
    // A 1ps timescale scales values to ns.
    let a = read_sdf(&text).unwrap();
    let b = read_sdf(&text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")).unwrap();
    let (x, y) = (a.cells[0].iopaths[0].delay.rise, b.cells[0].iopaths[0].delay.rise);
    assert!((y - x * 1e-3).abs() < 1e-12);
}

#[test]
fn round_trip_errors_name_each_difference() {
    let (s, p) = crate::path::tests::spine();
    let run = synthetic_run(&p);
    let want = sdf_from_run(&p, &run).unwrap();
    let got = read_sdf(&write_sdf(&s, &p, &run).unwrap()).unwrap();
    assert!(round_trip_errors(&want, &got).is_empty());
    // A delay just past the tolerance, each side; one just inside passes.
    for (d, bad) in [(1.01 * ROUND_TRIP_NS, true), (-1.01 * ROUND_TRIP_NS, true), (0.5 * ROUND_TRIP_NS, false)] {
        let mut g = got.clone();
        g.cells[2].iopaths[0].delay.fall = want.cells[2].iopaths[0].delay.fall + d;
        assert_eq!(round_trip_errors(&want, &g).len(), bad as usize, "{d}");
        let mut g = got.clone();
        g.interconnects[3].delay.rise = want.interconnects[3].delay.rise + d;
        assert_eq!(round_trip_errors(&want, &g).len(), bad as usize, "{d}");
    }
    let mut g = got.clone();
    g.interconnects.pop();
    assert!(!round_trip_errors(&want, &g).is_empty());
    let mut g = got.clone();
    g.cells[0].iopaths[0].from = "negedge CLK".into();
    assert!(!round_trip_errors(&want, &g).is_empty());
    let mut g = got.clone();
    g.design = "other".into();
    assert!(!round_trip_errors(&want, &g).is_empty());
    let mut g = got;
    g.timescale_ns = 1e-3;
    assert!(!round_trip_errors(&want, &g).is_empty());
}
