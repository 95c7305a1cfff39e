//! Unit tests of src/sim/verify.rs: its independence from characterization's
//! code (read from the source text), its side states, capacitance side levels
//! and load, threshold and ramp conversions, settle time, step rule, rail test,
//! port reading and row reading.

use super::*;
use crate::formats::liberty::test_data::{header_ns_pf, header_ps_ff};

/// The text of src/sim/verify.rs as compiled into this test.
const SOURCE: &str = include_str!("../verify.rs");

/// The code of a Rust source: each line cut at a `//` outside a string literal,
/// so that comments and doc comments are left out.
fn code_of(src: &str) -> String {
    let mut out = String::new();
    for line in src.lines() {
        let (mut in_str, mut escaped, mut prev) = (false, false, ' ');
        let mut cut = line.len();
        for (i, c) in line.char_indices() {
            if in_str {
                if escaped {
                    escaped = false;
                } else if c == '\\' {
                    escaped = true;
                } else if c == '"' {
                    in_str = false;
                }
            } else if c == '"' {
                in_str = true;
            } else if c == '/' && prev == '/' {
                cut = i - 1;
                break;
            }
            prev = c;
        }
        out.push_str(&line[..cut]);
        out.push('\n');
    }
    out
}

/// Names in `code` that reach characterization's code or the side-state
/// helpers of the function module.
fn foreign_names(code: &str) -> Vec<&'static str> {
    ["characterize", "sensitizing_states", "function::sense"].into_iter().filter(|n| code.contains(n)).collect()
}

#[test]
fn verify_code_names_no_characterization_module() {
    assert_eq!(foreign_names(&code_of(SOURCE)), Vec::<&str>::new());
    // The file was read: it holds its own helpers.
    assert!(code_of(SOURCE).contains("fn side_states("));
}

#[test]
fn the_import_check_finds_planted_imports() {
    let planted = format!("use crate::sim::characterize::{{settle_ns, Thresholds}};\n{SOURCE}");
    assert_eq!(foreign_names(&code_of(&planted)), vec!["characterize"]);
    let planted = format!("use crate::sim::{{characterize, ngspice}};\n{SOURCE}");
    assert_eq!(foreign_names(&code_of(&planted)), vec!["characterize"]);
    let planted = SOURCE.replacen(
        "sides: side_states(f, &cell.inputs, input)?",
        "sides: crate::formats::liberty::function::sensitizing_states(f, &cell.inputs, input)?",
        1,
    );
    assert_ne!(planted, SOURCE);
    assert_eq!(foreign_names(&code_of(&planted)), vec!["sensitizing_states"]);
    // A comment naming the module is not code; a string holding `//` does not
    // hide the code after it.
    assert!(foreign_names(&code_of("// see characterize.rs\n/// characterize\nfn x() {}\n")).is_empty());
    assert_eq!(foreign_names(&code_of("let s = \"a//b\"; use characterize;\n")), vec!["characterize"]);
}

fn pins(p: &[&str]) -> Vec<String> {
    p.iter().map(|s| s.to_string()).collect()
}

fn st(v: &[(&str, u8)]) -> SideState {
    v.iter().map(|(k, x)| (k.to_string(), *x)).collect()
}

const A2BB2O_X: &str = "(B1&B2) | (!A1_N&!A2_N)";

/// a2bb2o_1 X = (B1&B2) | (!A1_N&!A2_N): the side states written as literals from
/// the truth table (labelled by reading each row), not computed by the code under test.
fn a2bb2o_expected(input: &str) -> Vec<SideState> {
    match input {
        // A1_N moves X when A2_N = 0 and B1&B2 = 0.
        "A1_N" => vec![
            st(&[("A2_N", 0), ("B1", 0), ("B2", 0)]),
            st(&[("A2_N", 0), ("B1", 0), ("B2", 1)]),
            st(&[("A2_N", 0), ("B1", 1), ("B2", 0)]),
        ],
        "A2_N" => vec![
            st(&[("A1_N", 0), ("B1", 0), ("B2", 0)]),
            st(&[("A1_N", 0), ("B1", 0), ("B2", 1)]),
            st(&[("A1_N", 0), ("B1", 1), ("B2", 0)]),
        ],
        // B1 moves X when B2 = 1 and not both A inputs are low.
        "B1" => vec![
            st(&[("A1_N", 0), ("A2_N", 1), ("B2", 1)]),
            st(&[("A1_N", 1), ("A2_N", 0), ("B2", 1)]),
            st(&[("A1_N", 1), ("A2_N", 1), ("B2", 1)]),
        ],
        "B2" => vec![
            st(&[("A1_N", 0), ("A2_N", 1), ("B1", 1)]),
            st(&[("A1_N", 1), ("A2_N", 0), ("B1", 1)]),
            st(&[("A1_N", 1), ("A2_N", 1), ("B1", 1)]),
        ],
        _ => unreachable!(),
    }
}

#[test]
fn a2bb2o_side_states_each_pin_both_orders() {
    let spec_order = pins(&["A1_N", "A2_N", "B1", "B2"]);
    let reversed = pins(&["B2", "B1", "A2_N", "A1_N"]);
    let mixed = pins(&["B1", "A2_N", "B2", "A1_N"]);
    for input in ["A1_N", "A2_N", "B1", "B2"] {
        let want = a2bb2o_expected(input);
        for order in [&spec_order, &reversed, &mixed] {
            assert_eq!(side_states(A2BB2O_X, order, input).unwrap(), want, "{input} with pins {order:?}");
        }
    }
    // The spec's own cell reads the same.
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    assert_eq!(cell.functions["X"], A2BB2O_X);
    for input in &cell.inputs {
        assert_eq!(side_states(&cell.functions["X"], &cell.inputs, input).unwrap(), a2bb2o_expected(input));
    }
}

#[test]
fn side_states_one_and_all_but_one() {
    // A single sensitizing state among four.
    assert_eq!(side_states("A&B&C", &pins(&["A", "B", "C"]), "A").unwrap(), vec![st(&[("B", 1), ("C", 1)])]);
    // Every state but one.
    assert_eq!(
        side_states("A | (B&C)", &pins(&["C", "B", "A"]), "A").unwrap(),
        vec![st(&[("B", 0), ("C", 0)]), st(&[("B", 0), ("C", 1)]), st(&[("B", 1), ("C", 0)])]
    );
    // A buffer: one empty side state.
    assert_eq!(side_states("A", &pins(&["A"]), "A").unwrap(), vec![SideState::new()]);
    // Both levels of a side input for an xor.
    assert_eq!(side_states("A^B", &pins(&["A", "B"]), "B").unwrap(), vec![st(&[("A", 0)]), st(&[("A", 1)])]);
}

#[test]
fn side_states_errors() {
    let p = pins(&["A", "B"]);
    // The input is not a pin.
    assert!(side_states("A&B", &p, "C").is_err());
    // The function names a pin that is not listed.
    assert!(side_states("A&C", &p, "A").is_err());
    // The output never follows B.
    let e = side_states("A", &p, "B").unwrap_err();
    assert!(e.contains("never follows B"), "{e}");
    // A garbled function and an empty one.
    assert!(side_states("A&&B", &p, "A").is_err());
    assert!(side_states("", &p, "A").is_err());
    // A pin named twice.
    assert!(side_states("A&B", &pins(&["A", "B", "B"]), "A").is_err());
}

#[test]
fn cap_side_takes_the_fewest_high_both_orders() {
    let spec = Spec::default_spec();
    let mut cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap().clone();
    let want = [
        ("A1_N", st(&[("A2_N", 0), ("B1", 0), ("B2", 0)])),
        ("A2_N", st(&[("A1_N", 0), ("B1", 0), ("B2", 0)])),
        // Two states with two inputs high and one with three: the least count
        // wins, then the order of SideState (A1_N low first).
        ("B1", st(&[("A1_N", 0), ("A2_N", 1), ("B2", 1)])),
        ("B2", st(&[("A1_N", 0), ("A2_N", 1), ("B1", 1)])),
    ];
    for _ in 0..2 {
        for (pin, side) in &want {
            assert_eq!(&cap_side(&cell, pin).unwrap(), side, "{pin} with pins {:?}", cell.inputs);
        }
        cell.inputs.reverse();
    }
    // Fewest high, neither the first in order nor the most: of the two states
    // under which the output follows A, {B=0, C=1, D=1} comes first and has two
    // inputs high, {B=1, C=0, D=0} has one.
    let mut c = cell.clone();
    c.inputs = pins(&["A", "B", "C", "D"]);
    c.functions.insert("X".into(), "A & ((!B & C & D) | (B & !C & !D))".into());
    assert_eq!(side_states(&c.functions["X"], &c.inputs, "A").unwrap(), vec![st(&[("B", 0), ("C", 1), ("D", 1)]), st(&[("B", 1), ("C", 0), ("D", 0)])]);
    assert_eq!(cap_side(&c, "A").unwrap(), st(&[("B", 1), ("C", 0), ("D", 0)]));
    c.inputs.reverse();
    assert_eq!(cap_side(&c, "A").unwrap(), st(&[("B", 1), ("C", 0), ("D", 0)]));
    assert!(cap_side(&c, "E").is_err());
}

#[test]
fn cap_side_of_a_flop_holds_the_others_low() {
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap();
    assert_eq!(cap_side(cell, "D").unwrap(), st(&[("CLK", 0)]));
    assert_eq!(cap_side(cell, "CLK").unwrap(), st(&[("D", 0)]));
}

#[test]
fn cap_levels_of_a2bb2o() {
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let l = cap_levels(cell, 1.8).unwrap();
    // Rows k = A1_N, A2_N, B1, B2; entry j = the source of input j.
    let h = 1.8;
    let want: Vec<(Vec<f64>, Vec<f64>)> = vec![
        // A1_N: stepped in row 0; low under A2_N's side, low under B1's and B2's.
        (vec![0.0, 0.0, 0.0, 0.0], vec![h, 0.0, 0.0, 0.0]),
        // A2_N: high in rows B1 and B2.
        (vec![0.0, 0.0, h, h], vec![0.0, h, h, h]),
        // B1: high in row B2 only.
        (vec![0.0, 0.0, 0.0, h], vec![0.0, 0.0, h, h]),
        // B2: high in row B1 only.
        (vec![0.0, 0.0, h, 0.0], vec![0.0, 0.0, h, h]),
    ];
    assert_eq!(l, want);
}

#[test]
fn cap_load_is_the_second_smallest() {
    let spec = Spec::default_spec();
    let mut cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    cell.loads_pf = vec![0.3, 0.001, 0.02, 0.0005];
    assert_eq!(cap_load_pf(&cell).unwrap(), 0.001);
    cell.loads_pf.reverse();
    assert_eq!(cap_load_pf(&cell).unwrap(), 0.001);
    cell.loads_pf = vec![0.004];
    assert_eq!(cap_load_pf(&cell).unwrap(), 0.004);
    cell.loads_pf.clear();
    assert!(cap_load_pf(&cell).is_err());
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-12
}

#[test]
fn levels_and_ramps_from_the_header() {
    let k = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    // 20/80 and derate 1: the ramp lasts slew / 0.6.
    assert!(close(k.ramp_ns(0.06, Edge::Rise), 0.1) && close(k.ramp_ns(0.06, Edge::Fall), 0.1));
    assert!(close(k.in_rise, 0.9) && close(k.rise_lo, 0.36) && close(k.fall_hi, 1.44));
    assert!(close(k.transition_ns(0.3), 0.3));
    // Other thresholds for each edge: rise 10/90, fall 30/70, derate 0.6.
    let o = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    assert!(close(o.ramp_ns(1.0, Edge::Rise), 0.6 / 0.8), "{}", o.ramp_ns(1.0, Edge::Rise));
    assert!(close(o.ramp_ns(1.0, Edge::Fall), 0.6 / 0.4), "{}", o.ramp_ns(1.0, Edge::Fall));
    assert!(close(o.transition_ns(0.3), 0.5));
    assert!(close(o.in_rise, 0.81) && close(o.in_fall, 0.99));
    assert!(close(o.out_rise, 0.864) && close(o.out_fall, 0.936));
    assert!(close(o.rise_lo, 0.18) && close(o.rise_hi, 1.62) && close(o.fall_lo, 0.54) && close(o.fall_hi, 1.26));
}

#[test]
fn levels_limits() {
    let h = header_ns_pf();
    // Lower slew threshold at, just above and just below the upper one.
    let mut b = h.clone();
    b.slew_lower_threshold_pct_rise = 80.0;
    assert!(Levels::from_header(&b, 1.8).is_err());
    b.slew_lower_threshold_pct_rise = 80.001;
    assert!(Levels::from_header(&b, 1.8).is_err());
    b.slew_lower_threshold_pct_rise = 79.999;
    assert!(Levels::from_header(&b, 1.8).is_ok());
    let mut b = h.clone();
    b.slew_upper_threshold_pct_fall = 19.999;
    assert!(Levels::from_header(&b, 1.8).is_err());
    // A percentage just past 100 or below 0.
    let mut b = h.clone();
    b.output_threshold_pct_fall = 100.001;
    assert!(Levels::from_header(&b, 1.8).is_err());
    b.output_threshold_pct_fall = 100.0;
    assert!(Levels::from_header(&b, 1.8).is_ok());
    let mut b = h.clone();
    b.input_threshold_pct_rise = -0.001;
    assert!(Levels::from_header(&b, 1.8).is_err());
    // Derate and supply not positive.
    let mut b = h.clone();
    b.slew_derate_from_library = 0.0;
    assert!(Levels::from_header(&b, 1.8).is_err());
    b.slew_derate_from_library = f64::NAN;
    assert!(Levels::from_header(&b, 1.8).is_err());
    assert!(Levels::from_header(&h, 0.0).is_err());
}

#[test]
fn units_settle_and_rails() {
    assert!(close(farads(0.005), 5e-15));
    assert!(close(seconds(2.5), 2.5e-9));
    // 1 ns + 2 ramps + 30 ns/pF.
    assert!(close(settle_ns(0.5, 0.1), 5.0));
    assert!(close(settle_ns(0.0, 0.0), 1.0));
    // 5% of 1.8 V from each rail, just inside and just outside.
    assert!(at_rail(1.7101, true, 1.8) && !at_rail(1.7099, true, 1.8));
    assert!(at_rail(0.0899, false, 1.8) && !at_rail(0.0901, false, 1.8));
    assert!(!at_rail(0.0, true, 1.8) && !at_rail(1.8, false, 1.8));
}

#[test]
fn fixed_step_takes_the_faster_ramp_both_orders() {
    let spec = Spec::default_spec();
    let (f, floor) = (spec.sample.direct_step_fraction, spec.sample.min_max_step_ns);
    assert!(close(fixed_step(&spec, 0.008, 0.005), f * 0.005));
    assert!(close(fixed_step(&spec, 0.005, 0.008), f * 0.005));
    // Ramps slower than 10 ps: the step is set by 10 ps.
    assert!(close(fixed_step(&spec, 1.0, 2.0), f * 0.01));
    // Faster than the floor allows.
    assert!(floor > f * 0.0005);
    assert!(close(fixed_step(&spec, 0.0005, 0.0008), floor));
    // The direct runs' own fraction, not characterization's.
    let mut other = spec.clone();
    other.sample.max_step_fraction = 0.5 * spec.sample.max_step_fraction;
    assert!(close(fixed_step(&other, 1.0, 2.0), f * 0.01));
    other.sample.direct_step_fraction = 0.5 * f;
    assert!(close(fixed_step(&other, 1.0, 2.0), 0.5 * f * 0.01));
}

#[test]
fn fixed_step_check_limits() {
    let spec = Spec::default_spec();
    let (f, floor) = (spec.sample.direct_step_fraction, spec.sample.min_max_step_ns);
    // Fastest output 20 ps: f x 20 ps allowed, with the 1% the printed step may lose.
    assert!(check_fixed_step(&spec, f * 0.02, 0.02, "t", "p").is_ok());
    assert!(check_fixed_step(&spec, f * 0.02 * 1.01, 0.02, "t", "p").is_ok());
    let e = check_fixed_step(&spec, f * 0.02 * 1.0102, 0.02, "t", "p").unwrap_err();
    assert!(e.contains("fixed step") && e.contains("t, p"), "{e}");
    // Below the floor's reach the floor is allowed, and no more.
    assert!(check_fixed_step(&spec, floor, 1e-5, "t", "p").is_ok());
    assert!(check_fixed_step(&spec, floor * 1.0102, 1e-5, "t", "p").is_err());
    // A step that is not a number fails.
    assert!(check_fixed_step(&spec, f64::NAN, 0.02, "t", "p").is_err());
}

/// A netlist file of one subcircuit, written into a test folder.
fn netlist(name: &str, text: &str) -> PathBuf {
    let d = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/test_verify_bench");
    std::fs::create_dir_all(&d).unwrap();
    let p = d.join(name);
    std::fs::write(&p, text).unwrap();
    p
}

#[test]
fn bench_reads_ports_and_maps_rails() {
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let ok = netlist("ok.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let b = Bench::new(cell, &ok).unwrap();
    assert_eq!(b.port_nodes(|p| format!("n_{p}")), "n_A vgnd vgnd vpwr vpwr n_X");
    // A missing body port, and another subcircuit's name.
    let no_vnb = netlist("no_vnb.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VPB VPWR X\n.ends\n");
    let e = Bench::new(cell, &no_vnb).err().unwrap();
    assert!(e.contains("VNB"), "{e}");
    let other = netlist("other.spice", ".subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X\n.ends\n");
    assert!(Bench::new(cell, &other).is_err());
    assert!(Bench::new(cell, &ok.with_extension("none")).is_err());
}

fn rec(line: &str) -> Record {
    ngspice::parse_results(line, "t").unwrap().remove(0)
}

/// A row of a rising-then-falling input on a positive-unate arc: the output low
/// before the rise, high before the fall, low at the third edge, high at the end.
fn row(ends: [f64; 4], step: f64) -> String {
    format!(
        "RES pt=0 step={step} tin1=1e-9 tin2=3e-9 v1={} v2={} v3={} v4={} o1r=1.1e-9 d1r=1e-10 s1r=3e-11 o1f= d1f= s1f= o2r= d2r= s2r= o2f=3.2e-9 d2f=2e-10 s2f=4e-11",
        ends[0], ends[1], ends[2], ends[3]
    )
}

#[test]
fn row_points_reads_and_checks() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let arc = ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() };
    let read = |r: &Record, want: Option<[bool; 4]>| row_points(&spec, &lv, r, "t", &arc, &SideState::new(), 0.1, 0.01, [Edge::Rise, Edge::Fall], [(0.1, None), (0.1, None)], want);
    let good = rec(&row([0.0, 1.8, 0.0, 1.8], 1e-12));
    let p = read(&good, Some([false, true, false, true])).unwrap();
    assert_eq!(p.len(), 2);
    assert_eq!((p[0].out_before, p[1].out_before), (0, 1));
    let (d, t) = p[0].out[&Edge::Rise].unwrap();
    assert!(close(d, 0.1) && close(t, 0.03), "{d} {t}");
    assert!(p[0].out[&Edge::Fall].is_none());
    assert!(close(p[1].out[&Edge::Fall].unwrap().0, 0.2));
    // Levels other than those expected.
    assert!(read(&good, Some([true, false, true, false])).is_err());
    // A window end between the rails.
    assert!(read(&rec(&row([0.0, 1.0, 0.0, 1.8], 1e-12)), None).is_err());
    // Fastest output edge 30 ps, fraction 0.3: 9 ps allowed; 10 ps is not.
    assert!(read(&rec(&row([0.0, 1.8, 0.0, 1.8], 9e-12)), None).is_ok());
    assert!(read(&rec(&row([0.0, 1.8, 0.0, 1.8], 1e-11)), None).is_err());
    // A key missing from the line.
    assert!(read(&rec(&row([0.0, 1.8, 0.0, 1.8], 1e-12).replace(" tin2=3e-9", "")), None).is_err());
}

#[test]
fn crossing_measures_use_each_edges_thresholds() {
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let (m, e) = crossing_measures(&lv, ["$t1", "$t2"]);
    // Rise: output threshold 48%, slew 10% then 90%; fall: 52%, 70% then 30%.
    assert!(m.contains("meas tran o1r when v(out)=0.864000 rise=1 td=$t1"), "{m}");
    assert!(m.contains("meas tran a1r when v(out)=0.180000 rise=1 td=$t1"), "{m}");
    assert!(m.contains("meas tran b1r when v(out)=1.620000 rise=1 td=$t1"), "{m}");
    assert!(m.contains("meas tran o2f when v(out)=0.936000 fall=1 td=$t2"), "{m}");
    assert!(m.contains("meas tran a2f when v(out)=1.260000 fall=1 td=$t2"), "{m}");
    assert!(m.contains("meas tran b2f when v(out)=0.540000 fall=1 td=$t2"), "{m}");
    assert!(e.contains("d2f=$&d2f") && e.contains("s1r=$&s1r"), "{e}");
}
