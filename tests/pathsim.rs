//! The spine path simulated in ngspice with the kit's plain netlists and the
//! kit Liberty's header (moved here from src/sim/pathsim/tests.rs: it runs
//! ngspice), against a literal deck of the same spine written in this file. A
//! missing tool or kit file fails.

mod common;
mod spine_run;

use eclat::model::Edge;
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

/// A secant search in `.control` for the capacitor `cap` on port node
/// `node`, fed by an inv_6 from a 20 ps source edge, that makes the port's
/// rise take 100 ps between 0.36 V and 1.44 V (20% and 80% of 1.8 V): each
/// run a transient from 0 to `stop` ns at a 1 ps step, the rise timed after
/// `td` ns; two starting values (40 fF and 60 fF), then up to 6 secant steps,
/// stopping once within 2e-15 s of the target (0.002%: ngspice echoes the
/// slew to six digits) or when the last two slews read alike. Leaves the set
/// variables `c_{name}` (F) and `s_{name}` (s).
fn secant(d: &mut String, name: &str, cap: &str, node: &str, stop: f64, td: f64) {
    let run = |d: &mut String, c: &str, s: &str| {
        writeln!(d, "alter {cap} = ${c}\ntran 1p {stop}n 0 1p").unwrap();
        writeln!(d, "meas tran ra when v({node})=0.36 rise=1 td={td}n\nmeas tran rb when v({node})=1.44 rise=1 td={td}n").unwrap();
        writeln!(d, "let rs = rb - ra\nset {s} = \"$&rs\"").unwrap();
    };
    writeln!(d, "set c0 = 4e-14\nset c1 = 6e-14").unwrap();
    run(d, "c0", "s0");
    run(d, "c1", "s1");
    writeln!(d, "foreach i 1 2 3 4 5 6").unwrap();
    writeln!(d, "let re = abs($s1 - 1e-10)\nlet rd = abs($s1 - $s0)\nif (re gt 2e-15) and (rd gt 0)").unwrap();
    writeln!(d, "let rc = $c1 + (1e-10 - $s1) * ($c1 - $c0) / ($s1 - $s0)\nset c0 = $c1\nset s0 = $s1\nset c1 = \"$&rc\"").unwrap();
    run(d, "c1", "s1");
    writeln!(d, "end\nend").unwrap();
    writeln!(d, "alter {cap} = $c1\nset c_{name} = $c1\nset s_{name} = $s1").unwrap();
}

/// The spine of the default spec written as a literal deck: three clkbuf_4
/// (clk_root driving clk_br_launch over 60 um and clk_br_capture over 90 um),
/// two dfxtp_1 and an a2bb2o_1 entered at B1 (A1_N, A2_N, B2 held at 1.8 V),
/// met1 wires of the spec's lengths, a 5 fF load on dout. Each of the ports
/// clk and din is driven by an inv_6 (the spec's pre-driver) fed by a 20 ps
/// source edge, with a capacitor on the port's node found by a secant search
/// ([`secant`], not the product's bisection) so that the port's rise takes
/// 100 ps (the SDC input_transition) between 20% and 80%: the clock's source
/// falls from 0.5 ns with a 5 ns period (the port rises at 0.5 ns, 5.5 ns,
/// ...), din's source falls at 3.5 ns (the port rises 2 ns before the second
/// clock rise, which launches Q high) and rises at 8.5 ns (Q falls after the
/// third); 1 ps maximum step. Gives, for the second and third clock rises,
/// each pin's 0.9 V crossing after the clock port's (ns), and the tuned
/// capacitors (clk, din; pF).
fn literal_spine(dir: &std::path::Path) -> (Vec<Vec<f64>>, [f64; 2]) {
    let spec = eclat::spec::Spec::default_spec();
    let net = |c: &str| common::plain_netlist(&spec, c, &dir.join("net"));
    let cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__inv_6"];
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
    d.push_str("cdout dout 0 0.005p\n");
    // inv_6 ports: A VGND VNB VPB VPWR Y.
    writeln!(d, "vsclk sclk 0 pulse(1.8 0 0.5n 20p 20p 2.48n 5n)\nxpclk sclk 0 0 vpwr vpwr clk sky130_fd_sc_hd__inv_6\ncxclk clk 0 50f").unwrap();
    writeln!(d, "vsdin sdin 0 pwl(0 1.8 3.5n 1.8 3.52n 0 8.5n 0 8.52n 1.8)\nxpdin sdin 0 0 vpwr vpwr din sky130_fd_sc_hd__inv_6\ncxdin din 0 50f").unwrap();
    d.push_str(".control\nset num_threads=1\n");
    secant(&mut d, "clk", "cxclk", "clk", 1.2, 0.5);
    secant(&mut d, "din", "cxdin", "din", 4.2, 3.5);
    d.push_str("tran 1p 18n 0 1p\n");
    let mut keys = vec!["cclk=$c_clk".to_string(), "cdin=$c_din".to_string()];
    // Each pin's crossing after the clock port's, measured as one TRIG/TARG
    // difference (ngspice keeps seven digits of it, echoes six: 1 fs at 0.66 ns).
    for (e, start) in [(0, 5.5), (1, 10.5)] {
        for (k, (_, n)) in PINS.iter().enumerate().skip(1) {
            writeln!(d, "meas tran a{e}_{k} trig v(clk) val=0.9 rise=1 td={start}n targ v({n}) val=0.9 cross=1 td={start}n").unwrap();
            keys.push(format!("a{e}_{k}=$&a{e}_{k}"));
        }
    }
    writeln!(d, "echo \"RES {}\" >> lit.res\nquit\n.endc\n.end", keys.join(" ")).unwrap();
    let ldir = dir.join("literal");
    std::fs::create_dir_all(&ldir).unwrap();
    std::fs::copy(common::spinit(&spec), ldir.join(".spiceinit")).unwrap();
    let r = eclat::sim::ngspice::run_deck(&ldir, "lit", &d, "literal spine").unwrap().remove(0);
    let caps = [r.get("cclk", "literal spine").unwrap() * 1e12, r.get("cdin", "literal spine").unwrap() * 1e12];
    let arr = (0..2)
        .map(|e| std::iter::once(0.0).chain((1..PINS.len()).map(|k| r.get(&format!("a{e}_{k}"), "literal spine").unwrap() * 1e9)).collect())
        .collect();
    (arr, caps)
}

/// Each pin's crossing on the way to ff_capture/D, after the clock port's, for
/// Q rising and Q falling, against the literal spine deck above (both decks
/// step 1 ps, both drive the ports through an inv_6 with a capacitor tuned to
/// a 100 ps rise): every stage delay (nine: five on the clock path, four on the
/// data path, four of them wires) and the arrival at ff_capture/D within 0.1%
/// or 3 fs of the literal deck's. The product's crossing times resolve
/// below 1e-19 s (the seven digits ngspice keeps of a meas result, and the
/// rest measured from them), the literal deck's differences to the clock
/// port's crossing are echoed to six digits (1 fs at 0.66 ns, so a stage of
/// two of them is within 1 fs), so 3 fs is three times what the literal deck
/// resolves, at both events; crossings kept to seven digits only (10 fs near
/// 10.6 ns) do not hold it. A factor of 2 on any stage fails at both events
/// (each stage, the shortest a wire of 0.047 ps, is asserted longer than twice
/// the allowance). Q rise and Q fall swapped fail: the literal arrivals
/// for the two edges lie more than twice the allowance apart (asserted), as do
/// the flop's and a2bb2o_1's delays. The stage delays add up to the arrival.
/// The ports' capacitors: the product's (a bisection of 12 halvings of
/// [1e-4, 4] pF in log scale, so within 0.13% of the capacitor it aims at)
/// within 0.2% of the literal deck's (its secant search stops within 2e-15 s
/// of the target slew, 0.002%); each port's rise in the product's run within 1% of
/// 0.1 ns (the product's own check) and reported as tuned, its fall reported.
#[test]
fn spine_simulation_arrivals_and_stages() {
    let (_, p, run, dir) = spine_run::run_spine("test_path_sim");
    let (lit, caps) = literal_spine(&dir);
    let rel = 0.001;
    let abs = 0.000003;
    for (e, q) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
        let allow = |b: f64| (rel * b.abs()).max(abs);
        let arr = run.arrival(&p, q).unwrap();
        let st = run.stages(&p, q).unwrap();
        assert_eq!(st.len(), 9);
        let pins: Vec<&str> = std::iter::once(st[0].from.as_str()).chain(st.iter().map(|x| x.to.as_str())).collect();
        assert_eq!(pins, PINS.map(|x| x.0));
        let sum: f64 = st.iter().map(|x| x.delay_ns).sum();
        for (k, x) in st.iter().enumerate() {
            let want = lit[e][k + 1] - lit[e][k];
            eprintln!("{:>5} {:?} {} -> {} {:.7} ns, literal {:.7} ns ({:+.2} fs)", q.word(), x.kind, x.from, x.to, x.delay_ns, want, 1e6 * (x.delay_ns - want));
            assert!((x.delay_ns - want).abs() <= allow(want), "Q {}: stage {} -> {}: {} ns, literal deck {want} ns", q.word(), x.from, x.to, x.delay_ns);
            assert!(want > 2.0 * allow(want), "stage {} -> {}: {want} ns too short for a factor of 2 to fail", x.from, x.to);
        }
        eprintln!("Q {}: arrival at ff_capture/D {:.6} ns (literal {:.6} ns), stage sum {:.6} ns", q.word(), arr, lit[e][9], sum);
        assert!((sum - arr).abs() < 1e-9);
        assert!((arr - lit[e][9]).abs() <= allow(lit[e][9]), "Q {}: arrival {arr} ns, literal deck {} ns", q.word(), lit[e][9]);
    }
    let (a, b) = (lit[0][9], lit[1][9]);
    assert!((a - b).abs() > 2.0 * (rel * a.max(b)).max(abs), "literal arrivals {a} and {b} ns too close to tell Q rise from Q fall");
    assert_eq!(run.ports.len(), 4, "{:?}", run.ports);
    for (k, port) in ["clk", "din"].into_iter().enumerate() {
        let rows: Vec<_> = run.ports.iter().filter(|r| r.port == port).collect();
        eprintln!("port {port}: {rows:?}, literal capacitor {} pF", caps[k]);
        assert_eq!(rows.len(), 2);
        assert!(rows[0].tuned && rows[0].edge == Edge::Rise && !rows[1].tuned && rows[1].edge == Edge::Fall, "{rows:?}");
        assert!(rows[0].miss.abs() <= 0.01 && (rows[0].slew_ns / 0.1 - 1.0 - rows[0].miss).abs() < 1e-12, "{rows:?}");
        assert!((rows[0].cx_pf / caps[k] - 1.0).abs() <= 0.002, "port {port}: capacitor {} pF, literal deck {} pF", rows[0].cx_pf, caps[k]);
    }
    for e in &run.events {
        for pt in &e.points {
            eprintln!("{:?} {:?} {:<16} {:?} t50 {:.6} slew {:.6}", e.clock_edge, e.q_edge, pt.pin, pt.edge, pt.t50_ns, pt.slew_ns);
        }
    }
}

/// A slew target the pre-driver cannot reach stops the path session after the
/// bracket's two ends of the first port (the clock's): with tune_cap_max_pf
/// at 5 fF the clock port's rise stays faster than 0.1 ns at both ends, and
/// the run fails naming the port, the edge and both ends' slews; the path
/// transient never runs.
#[test]
fn unreachable_port_slew_names_the_port_and_edge() {
    let (mut s, p) = spine_run::spine();
    s.sample.input.tune_cap_max_pf = 0.005;
    let (r, dir) = spine_run::run_spine_with("test_path_unreachable", &s, &p);
    let e = r.unwrap_err();
    assert!(e.contains("port clk, rise edge tuned to 0.1 ns") && e.contains("out of the pre-driver's reach") && e.contains("tune_cap_max_pf = 0.005 pF"), "{e}");
    let tune = std::fs::read_to_string(dir.join("path_tune.txt")).unwrap();
    assert_eq!(tune.lines().count(), 1, "{tune}");
    assert!(!dir.join("path_res.txt").exists(), "the path transient ran");
}
