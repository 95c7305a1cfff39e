//! The spine path simulated in ngspice with the kit's plain netlists and the
//! kit Liberty's header (moved here from src/sim/pathsim/tests.rs: it runs
//! ngspice), against a literal deck of the same spine written in this file. A
//! missing tool or kit file fails.

mod common;
mod spine_run;

use eclat::model::Edge;
use eclat::sim::pathsim::StageKind;
use std::fmt::Write;

/// met1 at its minimum width (0.14 um): 0.125 ohm a square, 25.7784e-6 pF/um^2
/// of area and 40.567e-6 pF/um of each edge (the kit's nom tech LEF), as
/// literals: ohm and pF per um of wire.
const R_PER_UM: f64 = 0.125 / 0.14;
const C_PER_UM: f64 = 25.7784e-6 * 0.14 + 2.0 * 40.567e-6;

/// One net of the literal spine: a star of wires from `driver`, each to its
/// load cut into 4 pi sections (each section's C half at each end).
fn wire(out: &mut String, name: &str, driver: &str, loads: &[(&str, f64)]) {
    for (b, (load, len)) in loads.iter().enumerate() {
        let (r, c) = (len * R_PER_UM / 4.0, len * C_PER_UM / 4.0);
        let nodes: Vec<String> = std::iter::once(driver.to_string())
            .chain((1..4).map(|k| format!("{name}_{b}_{k}")))
            .chain(std::iter::once(load.to_string()))
            .collect();
        for k in 0..4 {
            writeln!(out, "r{name}_{b}_{k} {} {} {r}", nodes[k], nodes[k + 1]).unwrap();
            writeln!(out, "c{name}_{b}_{k}a {} 0 {}p", nodes[k], c / 2.0).unwrap();
            writeln!(out, "c{name}_{b}_{k}b {} 0 {}p", nodes[k + 1], c / 2.0).unwrap();
        }
    }
}

/// The pins of the stages from the clock port to the capture flop's D, in the
/// literal deck's node names.
const PINS: [(&str, &str); 10] = [
    ("clk", "clk"),
    ("clk_root/A", "root_a"),
    ("clk_root/X", "root_x"),
    ("clk_br_launch/A", "brl_a"),
    ("clk_br_launch/X", "brl_x"),
    ("ff_launch/CLK", "ffl_clk"),
    ("ff_launch/Q", "ffl_q"),
    ("u_logic/B1", "u_b1"),
    ("u_logic/X", "u_x"),
    ("ff_capture/D", "ffc_d"),
];

/// The spine of the default spec written as a literal deck: three clkbuf_4
/// (clk_root driving clk_br_launch over 60 um and clk_br_capture over 90 um),
/// two dfxtp_1 and an a2bb2o_1 entered at B1 (A1_N, A2_N, B2 held at 1.8 V),
/// met1 wires of the spec's lengths, a 5 fF load on dout; the clock port ramps
/// over 0.1/0.6 ns from 0.5 ns with a 5 ns period; din rises 2 ns before the
/// second clock rise (which launches Q high) and falls 2 ns before the third
/// (Q low); 1 ps maximum step. Gives, for the second and third clock rises,
/// each pin's 0.9 V crossing after the clock port's (ns).
fn literal_spine(dir: &std::path::Path) -> Vec<Vec<f64>> {
    let spec = eclat::spec::Spec::default_spec();
    let net = |c: &str| common::plain_netlist(&spec, c, &dir.join("net"));
    let cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1"];
    let files: Vec<std::path::PathBuf> = cells.iter().map(|c| net(c)).collect();
    let models = common::models(&spec, &files, dir);
    let mut d = format!("* literal spine\n.lib \"{}\" tt\n", models.display());
    for f in &files {
        writeln!(d, ".include \"{}\"", f.display()).unwrap();
    }
    d.push_str(".temp 25\nvpwr vpwr 0 1.8\nvcase hi 0 1.8\n");
    d.push_str("xroot root_a 0 0 vpwr vpwr root_x sky130_fd_sc_hd__clkbuf_4\n");
    d.push_str("xbrl brl_a 0 0 vpwr vpwr brl_x sky130_fd_sc_hd__clkbuf_4\n");
    d.push_str("xbrc brc_a 0 0 vpwr vpwr brc_x sky130_fd_sc_hd__clkbuf_4\n");
    d.push_str("xffl ffl_clk ffl_d 0 0 vpwr vpwr ffl_q sky130_fd_sc_hd__dfxtp_1\n");
    d.push_str("xu hi hi u_b1 hi 0 0 vpwr vpwr u_x sky130_fd_sc_hd__a2bb2o_1\n");
    d.push_str("xffc ffc_clk ffc_d 0 0 vpwr vpwr ffc_q sky130_fd_sc_hd__dfxtp_1\n");
    wire(&mut d, "wclk", "clk", &[("root_a", 20.0)]);
    wire(&mut d, "wtrunk", "root_x", &[("brl_a", 60.0), ("brc_a", 90.0)]);
    wire(&mut d, "wl", "brl_x", &[("ffl_clk", 30.0)]);
    wire(&mut d, "wc", "brc_x", &[("ffc_clk", 45.0)]);
    wire(&mut d, "wdin", "din", &[("ffl_d", 10.0)]);
    wire(&mut d, "wq", "ffl_q", &[("u_b1", 80.0)]);
    wire(&mut d, "wx", "u_x", &[("ffc_d", 50.0)]);
    wire(&mut d, "wdout", "ffc_q", &[("dout", 10.0)]);
    let tr = 0.1 / 0.6;
    writeln!(d, "cdout dout 0 0.005p\nvclk clk 0 pulse(0 1.8 0.5n {tr}n {tr}n {}n 5n)", 2.5 - tr).unwrap();
    writeln!(d, "vdin din 0 pwl(0 0 3.5n 0 {}n 1.8 8.5n 1.8 {}n 0)", 3.5 + tr, 8.5 + tr).unwrap();
    d.push_str(".control\nset num_threads=1\ntran 1p 18n 0 1p\n");
    let mut keys = Vec::new();
    for (e, start) in [(0, 5.5), (1, 10.5)] {
        for (k, (_, n)) in PINS.iter().enumerate() {
            writeln!(d, "meas tran t{e}_{k} when v({n})=0.9 cross=1 td={start}n").unwrap();
            if k > 0 {
                writeln!(d, "let a{e}_{k} = t{e}_{k} - t{e}_0").unwrap();
                keys.push(format!("a{e}_{k}=$&a{e}_{k}"));
            }
        }
    }
    writeln!(d, "echo \"RES {}\" >> lit.res\nquit\n.endc\n.end", keys.join(" ")).unwrap();
    let ldir = dir.join("literal");
    std::fs::create_dir_all(&ldir).unwrap();
    std::fs::copy(common::spinit(&spec), ldir.join(".spiceinit")).unwrap();
    let r = eclat::sim::ngspice::run_deck(&ldir, "lit", &d, "literal spine").unwrap().remove(0);
    (0..2)
        .map(|e| std::iter::once(0.0).chain((1..PINS.len()).map(|k| r.get(&format!("a{e}_{k}"), "literal spine").unwrap() * 1e9)).collect())
        .collect()
}

/// Each pin's crossing on the way to ff_capture/D, after the clock port's, for
/// Q rising and Q falling, against the literal spine deck above (both decks
/// step 1 ps): every stage delay (nine: five on the clock path, four on the
/// data path, four of them wires) and the arrival at ff_capture/D within 0.1%
/// or an absolute allowance of the literal deck's. The allowance follows what
/// the product prints: its crossing times are written with 6 digits, 0.01 ps
/// at the Q-rise event (near 5.5 ns) and 0.1 ps at the Q-fall event (near
/// 10.5 ns), so 0.02 ps there and 0.15 ps here (measured: within 0.008 ps and
/// 0.06 ps). A factor of 2 on any stage fails at the Q-rise event (each stage,
/// the shortest wire 0.05 ps, is asserted longer than twice the allowance) and
/// on the cell stages at the Q-fall event; the wire stages there (0.05 to 0.31
/// ps) are below what the product prints and a factor of 2 on them is not
/// caught. Q rise and Q fall swapped fail: the literal arrivals for the two
/// edges lie more than twice the allowance apart (asserted), as do the flop's
/// and a2bb2o_1's delays. The stage delays add up to the arrival.
#[test]
fn spine_simulation_arrivals_and_stages() {
    let (_, p, run, dir) = spine_run::run_spine("test_path_sim");
    let lit = literal_spine(&dir);
    let rel = 0.001;
    for (e, (q, abs)) in [(Edge::Rise, 0.00002), (Edge::Fall, 0.00015)].into_iter().enumerate() {
        let allow = |b: f64| (rel * b.abs()).max(abs);
        let arr = run.arrival(&p, q).unwrap();
        let st = run.stages(&p, q).unwrap();
        assert_eq!(st.len(), 9);
        let pins: Vec<&str> = std::iter::once(st[0].from.as_str()).chain(st.iter().map(|x| x.to.as_str())).collect();
        assert_eq!(pins, PINS.map(|x| x.0));
        let sum: f64 = st.iter().map(|x| x.delay_ns).sum();
        for (k, x) in st.iter().enumerate() {
            let want = lit[e][k + 1] - lit[e][k];
            eprintln!("{:>5} {:?} {} -> {} {:.6} ns, literal {:.6} ns", q.word(), x.kind, x.from, x.to, x.delay_ns, want);
            assert!((x.delay_ns - want).abs() <= allow(want), "Q {}: stage {} -> {}: {} ns, literal deck {want} ns", q.word(), x.from, x.to, x.delay_ns);
            if q == Edge::Rise || x.kind == StageKind::Cell {
                assert!(want > 2.0 * allow(want), "stage {} -> {}: {want} ns too short for a factor of 2 to fail", x.from, x.to);
            }
        }
        eprintln!("Q {}: arrival at ff_capture/D {:.5} ns (literal {:.5} ns), stage sum {:.5} ns", q.word(), arr, lit[e][9], sum);
        assert!((sum - arr).abs() < 1e-9);
        assert!((arr - lit[e][9]).abs() <= allow(lit[e][9]), "Q {}: arrival {arr} ns, literal deck {} ns", q.word(), lit[e][9]);
    }
    let (a, b) = (lit[0][9], lit[1][9]);
    assert!((a - b).abs() > 2.0 * (rel * a.max(b)).max(0.00015), "literal arrivals {a} and {b} ns too close to tell Q rise from Q fall");
    for e in &run.events {
        for pt in &e.points {
            eprintln!("{:?} {:?} {:<16} {:?} t50 {:.4} slew {:.4}", e.clock_edge, e.q_edge, pt.pin, pt.edge, pt.t50_ns, pt.slew_ns);
        }
    }
}
