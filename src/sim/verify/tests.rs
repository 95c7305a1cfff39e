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
/// before the rise, high before the fall, low at the third edge, high at the end;
/// every time echoed as whole picoseconds and the fraction, as the decks do.
fn row(ends: [f64; 4], step: f64) -> String {
    let t = |k: &str, s: f64| {
        let ps = s * 1e12;
        let w = ps.floor();
        format!("{k}_wps={w} {k}_fps={}", ps - w)
    };
    let none = |k: &str| format!("{k}_wps= {k}_fps=");
    format!(
        "RES pt=0 step={step} {} {} v1={} v2={} v3={} v4={} {} {} {} {} {} {} {} {} {} {} {} {}",
        t("tin1", 1e-9),
        t("tin2", 3e-9),
        ends[0],
        ends[1],
        ends[2],
        ends[3],
        t("o1r", 1.1e-9),
        t("d1r", 1e-10),
        t("s1r", 3e-11),
        none("o1f"),
        none("d1f"),
        none("s1f"),
        none("o2r"),
        none("d2r"),
        none("s2r"),
        t("o2f", 3.2e-9),
        t("d2f", 2e-10),
        t("s2f", 4e-11)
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
    assert!(read(&rec(&row([0.0, 1.8, 0.0, 1.8], 1e-12).replace(" tin2_fps=0", "")), None).is_err());
    // Derate 0.6 (header_ps_ff): a transition is the measured time over 0.6
    // (30 ps -> 50 ps, 40 ps -> 66.67 ps); the delays are as measured; the step
    // is still held to 0.3 of the fastest measured time (30 ps): 9 ps.
    let o = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let read6 = |r: &Record| row_points(&spec, &o, r, "t", &arc, &SideState::new(), 0.1, 0.01, [Edge::Rise, Edge::Fall], [(0.1, None), (0.1, None)], None);
    let p = read6(&good).unwrap();
    let (d, t) = p[0].out[&Edge::Rise].unwrap();
    assert!(close(d, 0.1) && close(t, 0.05), "{d} {t}");
    let (d, t) = p[1].out[&Edge::Fall].unwrap();
    assert!(close(d, 0.2) && close(t, 0.04 / 0.6), "{d} {t}");
    assert!(read6(&rec(&row([0.0, 1.8, 0.0, 1.8], 9e-12))).is_ok());
    assert!(read6(&rec(&row([0.0, 1.8, 0.0, 1.8], 1e-11))).is_err());
}

/// A flop row as the flop decks print it: every time, delay and transition
/// as whole picoseconds and the fraction (the fall after the first window and
/// the rise after the second failed: empty values).
fn flop_fine_row(step: f64) -> String {
    let t = |k: &str, ps: f64| {
        let w = ps.floor();
        format!("{k}_wps={w} {k}_fps={}", ps - w)
    };
    let none = |k: &str| format!("{k}_wps= {k}_fps=");
    format!(
        "RES pt=0 step={step} v1=0 v2=1.8 v3=0 v4=1.8 {} {} {} {} {} {} {} {} {} {} {} {}",
        t("tin1", 10234.5678901),
        t("tin2", 20234.5678901),
        t("o1r", 10425.5079911),
        t("d1r", 190.941101),
        t("s1r", 18.15293401),
        none("o1f"),
        none("d1f"),
        none("s1f"),
        none("o2r"),
        none("d2r"),
        none("s2r"),
        [t("o2f", 20403.4451201), t("d2f", 168.8772300), t("s2f", 10.745316)].join(" ")
    )
}

/// The flop decks' records read at fine resolution: each delay and transition
/// to the attosecond (a whole echo would have kept 1 fs of the delay and
/// 10 fs of the absolute times), a failed crossing as none, the step checked
/// against the fine transitions, and the whole keys refused.
#[test]
fn row_points_read_fine_times() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let arc = ArcId { cell: "c".into(), related_pin: "CLK".into(), pin: "Q".into() };
    let read = |r: &Record| row_points(&spec, &lv, r, "t", &arc, &SideState::new(), 0.1, 0.01, [Edge::Rise, Edge::Rise], [(0.1, None), (0.1, None)], Some([false, true, false, true]));
    let r = rec(&flop_fine_row(1e-12));
    let p = read(&r).unwrap();
    let exact = |a: f64, b: f64| (a - b).abs() < 1e-12;
    assert!(exact(p[0].t_in, 10.2345678901) && exact(p[1].t_in, 20.2345678901), "{p:?}");
    let (d, t) = p[0].out[&Edge::Rise].unwrap();
    assert!(exact(d, 0.190941101) && exact(t, 0.01815293401), "{d} {t}");
    assert!(p[0].out[&Edge::Fall].is_none() && p[1].out[&Edge::Rise].is_none());
    let (d, t) = p[1].out[&Edge::Fall].unwrap();
    assert!(exact(d, 0.16887723) && exact(t, 0.010745316), "{d} {t}");
    // The step rule on the fine transitions: fastest 10.745316 ps, fraction
    // 0.3: 3.2235948 ps allowed (with the check's 1% margin), 3.3 ps is not.
    assert!(read(&rec(&flop_fine_row(3.2e-12))).is_ok());
    assert!(read(&rec(&flop_fine_row(3.3e-12))).is_err());
    // A record echoed whole is not read; a fraction lost beside its whole
    // part is an error.
    assert!(read(&rec("RES pt=0 step=1e-12 tin1=1e-9 tin2=3e-9 v1=0 v2=1.8 v3=0 v4=1.8 o1r=1.1e-9 d1r=1e-10 s1r=3e-11 o1f= d1f= s1f= o2r= d2r= s2r= o2f=3.2e-9 d2f=2e-10 s2f=4e-11")).is_err());
    let line = flop_fine_row(1e-12);
    let at = line.find(" d1r_fps=").unwrap();
    let end = line[at + 1..].find(' ').map(|e| at + 1 + e).unwrap();
    assert!(read(&rec(&format!("{}{}", &line[..at], &line[end..]))).is_err());
}

#[test]
fn flop_measures_measure_every_crossing_fine() {
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let (m, e) = flop_measures(&lv, ["$e2", "$e3"]);
    // The clock's rises at its threshold (45%), then each output crossing
    // (rise 48%, 10%, 90%; fall 52%, 70%, 30%), each measured with `when`
    // and again from that time.
    for want in [
        "  meas tran tin1_c when v(clk)=0.810000 rise=2",
        "  set tin1_r = \"$&tin1_c\"",
        "  meas tran tin1_o trig at=$tin1_r targ v(clk) val=0.810000 rise=2",
        "  let tin1 = $tin1_r + tin1_o",
        "  meas tran tin2_c when v(clk)=0.810000 rise=3",
        "  meas tran o1r_c when v(out)=0.864000 rise=1 td=$e2",
        "  meas tran o1r_o trig at=$o1r_r targ v(out) val=0.864000 rise=1 td=$e2",
        "  meas tran a1r_c when v(out)=0.180000 rise=1 td=$e2",
        "  meas tran b1r_c when v(out)=1.620000 rise=1 td=$e2",
        "  meas tran o2f_c when v(out)=0.936000 fall=1 td=$e3",
        "  meas tran a2f_c when v(out)=1.260000 fall=1 td=$e3",
        "  meas tran b2f_c when v(out)=0.540000 fall=1 td=$e3",
        "  let dl2f = o2f - tin2",
        "  let sl1r = b1r - a1r",
        "  let dl2f_w = floor(dl2f*1e12)",
        "  let dl2f_f = dl2f*1e12 - dl2f_w",
    ] {
        assert!(m.lines().any(|l| l == want), "{want:?} not in:\n{m}");
    }
    // The crossings come before the differences taken from them.
    assert!(m.find("let tin2 =").unwrap() < m.find("let dl2f =").unwrap());
    assert!(m.find("let b1r =").unwrap() < m.find("let sl1r =").unwrap());
    for want in ["tin1_wps=$&tin1_w tin1_fps=$&tin1_f", "o1r_wps=$&o1r_w", "d2f_wps=$&dl2f_w d2f_fps=$&dl2f_f", "s1r_wps=$&sl1r_w s1r_fps=$&sl1r_f"] {
        assert!(e.contains(want), "{want:?} not in {e}");
    }
    // Whole values are not echoed.
    assert!(!e.contains("d2f=") && !e.contains("tin1=") && !e.contains("o1r="), "{e}");
}

// ---- Gate-shaped input ----

use crate::sim::predriver::Stage;

const INV_PORTS: [&str; 6] = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"];

/// A stage whose netlist is written into the test folder under `file`.
fn stage(cell: &str, file: &str, inverting: bool) -> Stage {
    let ports: Vec<String> = INV_PORTS.iter().map(|p| p.to_string()).collect();
    let p = netlist(file, &format!(".subckt {cell} {}\n.ends\n", ports.join(" ")));
    Stage { cell: cell.into(), netlist: p, ports, input: "A".into(), output: "Y".into(), inverting }
}

/// inv_8 into inv_16: two inverting stages, a non-inverting chain; its files
/// named with `tag` (tests run at once write files of their own).
fn chain2(tag: &str) -> Predriver {
    Predriver {
        stages: vec![
            stage("sky130_fd_sc_hd__inv_8", &format!("inv_8_{tag}.spice"), true),
            stage("sky130_fd_sc_hd__inv_16", &format!("inv_16_{tag}.spice"), true),
        ],
    }
}

fn gdrive(tag: &str) -> GateDrive {
    gate_drive(&Spec::default_spec(), Some(&chain2(tag))).unwrap().unwrap()
}

#[test]
fn gate_drive_follows_the_spec_mode_and_the_chain_polarity() {
    let spec = Spec::default_spec();
    assert_eq!(spec.sample.input.mode, InputMode::Gate);
    let g = gdrive("gate_drive_f");
    // Two inverters: the source moves as the pin does.
    assert_eq!((g.src_low, g.src_high), (0.0, 1.8));
    let i = &spec.sample.input;
    assert_eq!((g.src_ramp_ns, g.cmin_pf, g.cmax_pf, g.count, g.tol), (i.source_ramp_ns, i.tune_cap_min_pf, i.tune_cap_max_pf, i.tune_halvings, i.slew_tolerance));
    // One inverter: the source moves against the pin.
    let one = Predriver { stages: vec![stage("sky130_fd_sc_hd__inv_8", "inv_8_gate_drive_f.spice", true)] };
    let g1 = gate_drive(&spec, Some(&one)).unwrap().unwrap();
    assert_eq!((g1.src_low, g1.src_high), (1.8, 0.0));
    // Gate mode without a chain, or with an empty one; ramp mode with one.
    let e = gate_drive(&spec, None).unwrap_err();
    assert!(e.contains("\"gate\"") && e.contains("no pre-driver"), "{e}");
    assert!(gate_drive(&spec, Some(&Predriver { stages: vec![] })).unwrap_err().contains("no stage"));
    let mut ramp = spec.clone();
    ramp.sample.input.mode = InputMode::Ramp;
    assert_eq!(gate_drive(&ramp, None).unwrap(), None);
    let e = gate_drive(&ramp, Some(&chain2("gate_drive_f"))).unwrap_err();
    assert!(e.contains("\"ramp\"") && e.contains("was given"), "{e}");
}

#[test]
fn chain_lines_instantiate_each_stage_from_source_to_pin() {
    let pd = chain2("chain_lines_");
    let cell_net = netlist("ok_chain_lines_.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let (inc, xs) = chain_lines(&pd, "sky130_fd_sc_hd__clkbuf_4", &cell_net, "src", "in").unwrap();
    assert_eq!(inc.lines().count(), 2, "{inc}");
    assert!(inc.lines().next().unwrap().starts_with(".include \"") && inc.contains("inv_8_chain_lines_.spice") && inc.contains("inv_16_chain_lines_.spice"), "{inc}");
    assert_eq!(
        xs,
        "xpd1 src vgnd vgnd vpwr vpwr pd_1 sky130_fd_sc_hd__inv_8\nxpd2 pd_1 vgnd vgnd vpwr vpwr in sky130_fd_sc_hd__inv_16"
    );
    // One file for two stages is included once; the cell's own file not at all.
    let twice = Predriver { stages: vec![pd.stages[1].clone(), pd.stages[1].clone()] };
    let (inc, xs) = chain_lines(&twice, "c", &cell_net, "src", "clk").unwrap();
    assert_eq!(inc.lines().count(), 1, "{inc}");
    assert!(xs.ends_with("xpd2 pd_1 vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__inv_16"), "{xs}");
    let own = Predriver { stages: vec![stage("sky130_fd_sc_hd__clkbuf_4", "ok_chain_lines_.spice", false)] };
    let own_net = own.stages[0].netlist.clone();
    let (inc, _) = chain_lines(&own, "sky130_fd_sc_hd__clkbuf_4", &own_net, "src", "in").unwrap();
    assert!(inc.is_empty(), "{inc}");
}

#[test]
fn chain_lines_errors_name_the_stage() {
    let cell_net = netlist("ok_chain_errors.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let run = |pd: &Predriver| chain_lines(pd, "sky130_fd_sc_hd__clkbuf_4", &cell_net, "src", "in").unwrap_err();
    // A missing file.
    let mut pd = chain2("chain_errors");
    pd.stages[1].netlist = pd.stages[1].netlist.with_file_name("no_such.spice");
    let e = run(&pd);
    assert!(e.contains("sky130_fd_sc_hd__inv_16") && e.contains("no_such.spice"), "{e}");
    // A garbled file: no subcircuit line.
    let mut pd = chain2("chain_errors");
    pd.stages[0].netlist = netlist("garbled_chain_errors.spice", "* nothing here\nM1 a b c d nfet\n");
    let e = run(&pd);
    assert!(e.contains("sky130_fd_sc_hd__inv_8") && e.contains("garbled_chain_errors.spice"), "{e}");
    // Another subcircuit in the file.
    let mut pd = chain2("chain_errors");
    pd.stages[0].netlist = pd.stages[1].netlist.clone();
    assert!(run(&pd).contains("sky130_fd_sc_hd__inv_8"));
    // Ports in another order than the chain's.
    let mut pd = chain2("chain_errors");
    pd.stages[0].netlist = netlist("swapped_chain_errors.spice", ".subckt sky130_fd_sc_hd__inv_8 Y VGND VNB VPB VPWR A\n.ends\n");
    let e = run(&pd);
    assert!(e.contains("sky130_fd_sc_hd__inv_8") && e.contains("ports"), "{e}");
    // A port that is neither input, output nor rail.
    let mut pd = chain2("chain_errors");
    pd.stages[0].netlist = netlist("extra_chain_errors.spice", ".subckt sky130_fd_sc_hd__inv_8 A B VGND VNB VPB VPWR Y\n.ends\n");
    pd.stages[0].ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|p| p.to_string()).collect();
    let e = run(&pd);
    assert!(e.contains("sky130_fd_sc_hd__inv_8") && e.contains("port B"), "{e}");
    // The cell under test as a stage with another netlist.
    let pd = Predriver { stages: vec![stage("sky130_fd_sc_hd__clkbuf_4", "clkbuf_other_chain_errors.spice", false)] };
    let pd = Predriver {
        stages: vec![Stage {
            netlist: netlist("clkbuf_other_chain_errors.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR Y\n.ends\n"),
            ..pd.stages[0].clone()
        }],
    };
    let e = run(&pd);
    assert!(e.contains("cell under test"), "{e}");
}

#[test]
fn tune_lines_use_the_edges_thresholds_bracket_count_and_polarity() {
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let g = gdrive("tune_lines_u");
    let r = tune_lines(&lv, &g, 1, Edge::Rise, "in");
    for want in [
        "alter @vsrc[pwl] = [ 0 0.000000 $q0 0.000000 $q0s 1.800000 ]",
        "let tcl = 1.000000e-16",
        "let tch = 4.000000e-12",
        "let taim = 2.500000e-3 * $g1",
        "tran $sq $qe1 0 $sq",
        "meas tran qend find v(in) at=$qw1",
        "if qend gt 1.440000",
        "meas tran qa when v(in)=0.360000 rise=1",
        "meas tran qb when v(in)=1.440000 rise=1",
        "let qs = $qw1",
        "if (tfl le 0) and (tfh ge 0)",
        "repeat 12",
        "let tc = tch - tfh * (tch - tcl) / (tfh - tfl)",
        "set lo1 = \"$q\"",
        "set hi1 = \"$q\"",
        "set cx1 = \"$&tc\"",
        "set nt1 = \"$&tn\"",
    ] {
        assert!(r.contains(want), "{want:?} not in:\n{r}");
    }
    // The two bracket ends and the loop's run: three slew readings.
    assert_eq!(r.matches("meas tran qend").count(), 3);
    let f = tune_lines(&lv, &g, 2, Edge::Fall, "clk");
    for want in [
        "alter @vsrc[pwl] = [ 0 1.800000 $q0 1.800000 $q0s 0.000000 ]",
        "if qend lt 0.360000",
        "meas tran qa when v(clk)=1.440000 fall=1",
        "meas tran qb when v(clk)=0.360000 fall=1",
        "set cx2 = \"$&tc\"",
    ] {
        assert!(f.contains(want), "{want:?} not in:\n{f}");
    }
    // Rise and fall thresholds that differ (header_ps_ff: rise 10/90, fall 30/70).
    let o = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let r = tune_lines(&o, &g, 1, Edge::Rise, "in");
    for want in ["if qend gt 1.620000", "meas tran qa when v(in)=0.180000 rise=1", "meas tran qb when v(in)=1.620000 rise=1"] {
        assert!(r.contains(want), "{want:?} not in:\n{r}");
    }
    let f = tune_lines(&o, &g, 2, Edge::Fall, "clk");
    for want in ["if qend lt 0.540000", "meas tran qa when v(clk)=1.260000 fall=1", "meas tran qb when v(clk)=0.540000 fall=1"] {
        assert!(f.contains(want), "{want:?} not in:\n{f}");
    }
    // An inverting chain: the pin's rise needs a falling source.
    let one = Predriver { stages: vec![stage("sky130_fd_sc_hd__inv_8", "inv_8_tune_lines_u.spice", true)] };
    let g1 = gate_drive(&Spec::default_spec(), Some(&one)).unwrap().unwrap();
    assert!(tune_lines(&lv, &g1, 1, Edge::Rise, "in").contains("[ 0 1.800000 $q0 1.800000 $q0s 0.000000 ]"));
}

#[test]
fn source_pwl_and_pin_slew_lines() {
    let g = gdrive("source_pwl_a");
    assert_eq!(
        source_pwl(&g, false, &[("t1", "t1s", true), ("t2", "t2s", false)]),
        "[ 0 0.000000 $t1 0.000000 $t1s 1.800000 $t2 1.800000 $t2s 0.000000 ]"
    );
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let (m, e) = pin_slew_fine(&lv, 2, Edge::Fall, "in", 1, Some("$t3"));
    // Fall: 70% then 30% of the supply, each crossing at full precision, the
    // time their difference, printed fine.
    assert!(m.contains(&ngspice::fine_crossing("pa2", "v(in)", "1.260000", "fall", 1, Some("$t3"), "  ")), "{m}");
    assert!(m.contains(&ngspice::fine_crossing("pb2", "v(in)", "0.540000", "fall", 1, Some("$t3"), "  ")), "{m}");
    assert!(m.contains("  let ps2 = pb2 - pa2\n  let ps2_w = floor(ps2*1e12)") && e == "ps2_wps=$&ps2_w ps2_fps=$&ps2_f", "{m} {e}");
    assert_no_bare_trig(&m, "pin slew");
    let (m, _) = pin_slew_fine(&lv, 1, Edge::Rise, "clk", 3, None);
    assert!(m.contains("meas tran pa1_c when v(clk)=0.180000 rise=3\n") && m.contains("meas tran pb1_o trig at=$pb1_r targ v(clk) val=1.620000 rise=3\n"), "{m}");
    assert!(!m.contains("td="), "{m}");
}

/// Asserts that every `trig` of a deck `d` is the second half of a crossing
/// measured at full precision (`meas tran NAME_o trig at=$NAME_r targ ...`
/// after `meas tran NAME_c when ...`), never a delay or a time measured as one
/// `meas` over a difference (seven significant digits of it: 1 fs steps from
/// 1 ns).
fn assert_no_bare_trig(d: &str, what: &str) {
    for l in d.lines().filter(|l| l.contains(" trig ")) {
        let name = l.split_whitespace().nth(2).unwrap_or("");
        let base = name.strip_suffix("_o").unwrap_or_else(|| panic!("{what}: a trig/targ measurement that is not a crossing's offset: {l:?}"));
        assert!(l.contains(&format!(" trig at=${base}_r targ ")), "{what}: {l:?}");
        assert!(d.contains(&format!("meas tran {base}_c when ")), "{what}: no crossing {base}_c before {l:?}");
    }
}

#[test]
fn gate_step_takes_the_fastest_input_edge() {
    let spec = Spec::default_spec();
    let (f, floor) = (spec.sample.direct_step_fraction, spec.sample.min_max_step_ns);
    // The pin edges, the source ramp, 10 ps: the least counts, in any place.
    assert!(close(gate_step(&spec, 0.008, 0.009, 0.05), f * 0.008));
    assert!(close(gate_step(&spec, 0.009, 0.007, 0.05), f * 0.007));
    assert!(close(gate_step(&spec, 0.5, 0.5, 0.006), f * 0.006));
    assert!(close(gate_step(&spec, 0.5, 0.5, 0.05), f * 0.01));
    assert!(close(gate_step(&spec, 0.0005, 0.5, 0.05), floor));
}

#[test]
fn gate_columns_windows_targets_and_cost() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let g = gdrive("gate_columns");
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let job = VJob { input: "B1".into(), output: "X".into(), sides: side_states(A2BB2O_X, &cell.inputs, "B1").unwrap() };
    let (cols, rows) = gate_comb_columns(&spec, &lv, &g, cell, &job, &[[0.19, 0.015]]).unwrap();
    assert_eq!(rows.len(), 3);
    // Targets: the slew times the derate (0.6), in seconds.
    assert!(close(cols["g1"][0], 0.19 * 0.6e-9) && close(cols["g2"][2], 0.19 * 0.6e-9));
    // Tuning window: edge at 0.3 ns, source ramp, 1 ns and three ramps of the target.
    let qw = 0.3 + spec.sample.input.source_ramp_ns + 1.0 + 3.0 * lv.ramp_ns(0.19, Edge::Fall);
    assert!(close(cols["qw2"][0], qw * 1e-9) && close(cols["qe2"][0], (qw + 0.01) * 1e-9));
    // Windows in order, each edge given the source ramp and two target ramps.
    let t: Vec<f64> = ["t1", "t1s", "t2", "t2s", "t3", "t3s", "t4", "t4s", "tnd", "tst"].iter().map(|k| cols[*k][0]).collect();
    assert!(t.windows(2).all(|w| w[0] < w[1]), "{t:?}");
    let (r1, r2) = (lv.ramp_ns(0.19, Edge::Rise), lv.ramp_ns(0.19, Edge::Fall));
    let set = settle_ns(2.0 * r1.max(r2), 0.015);
    // The history edge at t1 is a fall (given its own ramp), the measured
    // rise at t2, the measured fall at t3, the return at t4.
    let src = spec.sample.input.source_ramp_ns;
    assert!(close(cols["t2"][0], (0.3 + src + 2.0 * r2 + set) * 1e-9));
    assert!(close(cols["t3"][0], (0.3 + 2.0 * src + 2.0 * (r1 + r2) + 2.0 * set) * 1e-9));
    assert!(close(cols["t4"][0], (0.3 + 3.0 * src + 2.0 * (r1 + 2.0 * r2) + 3.0 * set) * 1e-9));
    assert!(close(cols["hold"][0], set * 1e-9));
    assert!(close(cols["st"][0], gate_step(&spec, r1, r2, 0.05) * 1e-9));
    // Side levels for each row's side state.
    assert_eq!(cols["s_b2"], vec![1.8, 1.8, 1.8]);
    // Cost: per row two runs of tst and, per tuning, 2 + count runs of qe.
    let runs_pts = |tst: f64, qe: f64, st: f64| 2.0 * tst / st + 2.0 * (2.0 + 14.0) * qe / st;
    let want: f64 = (0..3).map(|i| runs_pts(cols["tst"][i], cols["qe1"][i], cols["st"][i])).sum::<f64>() * 10.0;
    // qe1 and qe2 are equal here (20/80 thresholds are not: the fall's span differs).
    let got = gate_columns_cost(&cols, 10, 2, &[1, 2], 14);
    let want_exact: f64 = (0..3)
        .map(|i| 2.0 * cols["tst"][i] / cols["st"][i] + 16.0 * (cols["qe1"][i] + cols["qe2"][i]) / cols["st"][i])
        .sum::<f64>()
        * 10.0;
    assert!((got - want_exact).abs() < 1e-6 * want_exact, "{got} {want_exact}");
    assert!(want > 0.0);
    // Flop: one tuning, of the rise.
    let fc = gate_flop_columns(&spec, &lv, &g, &[[0.19, 0.015], [0.9, 0.005]]).unwrap();
    assert!(fc.contains_key("g1") && !fc.contains_key("g2") && fc["e2"].len() == 2);
    assert!(fc["e1"][0] < fc["e1s"][0] && fc["e1s"][0] < fc["e1h"][0] && fc["e3hs"][0] < fc["e4"][0]);
}

#[test]
fn merge_halves_joins_a_rows_two_lines() {
    let a = rec("RES pt=3 half=1 step=3e-12 cx1=4e-14 tin1=1e-9 v1=0");
    let b = rec("RES pt=3 half=2 step=3e-12 cx2=9e-14 tin2=3e-9 v2=1.8");
    let m = merge_halves(&a, &b, "t").unwrap();
    assert_eq!(m.get("pt", "t").unwrap(), 3.0);
    assert_eq!(m.get("cx2", "t").unwrap(), 9e-14);
    assert_eq!(m.get("tin1", "t").unwrap(), 1e-9);
    assert!(!m.values.contains_key("half"));
    // Halves out of order, another row, two steps, a key on both lines.
    assert!(merge_halves(&b, &a, "t").is_err());
    assert!(merge_halves(&a, &rec("RES pt=4 half=2 step=3e-12 cx2=9e-14"), "t").unwrap_err().contains("rows"));
    assert!(merge_halves(&a, &rec("RES pt=3 half=2 step=2e-12 cx2=9e-14"), "t").unwrap_err().contains("steps"));
    assert!(merge_halves(&a, &rec("RES pt=3 half=2 step=3e-12 tin1=9e-14"), "t").unwrap_err().contains("tin1"));
    // A line without its half.
    assert!(merge_halves(&rec("RES pt=3 step=3e-12"), &b, "t").is_err());
}

#[test]
fn reach_is_checked_at_both_bracket_ends() {
    let g = gdrive("reach_is_che");
    assert!(check_reach(0.01, 2.0, 0.035, &g, "w").is_ok());
    assert!(check_reach(0.035, 2.0, 0.035, &g, "w").is_ok());
    assert!(check_reach(0.01, 0.035, 0.035, &g, "w").is_ok());
    let e = check_reach(0.0350001, 2.0, 0.035, &g, "c A rise (0.035 ns, 0.01 pF)").unwrap_err();
    assert!(e.contains("c A rise (0.035 ns, 0.01 pF)") && e.contains("lower end 0.0001 pF") && e.contains("out of the pre-driver's reach"), "{e}");
    let e = check_reach(0.01, 0.0349999, 0.035, &g, "w").unwrap_err();
    assert!(e.contains(&format!("upper end {} pF", g.cmax_pf)), "{e}");
    assert!(check_reach(0.0, 2.0, 0.035, &g, "w").is_err());
    assert!(check_reach(0.01, f64::NAN, 0.035, &g, "w").is_err());
}

#[test]
fn pin_slew_tolerance_just_inside_and_just_past_each_side() {
    let t = 0.2;
    assert!(check_pin_slew(t, t, 0.01, "w").is_ok());
    assert!(check_pin_slew(t * (1.0 + 0.0099999), t, 0.01, "w").is_ok());
    assert!(check_pin_slew(t * (1.0 - 0.0099999), t, 0.01, "w").is_ok());
    let e = check_pin_slew(t * (1.0 + 0.0100001), t, 0.01, "c A fall").unwrap_err();
    assert!(e.contains("c A fall") && e.contains("misses the target 0.2 ns"), "{e}");
    assert!(check_pin_slew(t * (1.0 - 0.0100001), t, 0.01, "w").is_err());
    assert!(check_pin_slew(f64::NAN, t, 0.01, "w").is_err());
}

/// A gate-driven record: tuning n's ends, Cx and count (seconds, farads), and
/// pin slews ps1, ps2 (seconds, printed at fine resolution).
fn gate_rec(ps1: f64, ps2: f64) -> Record {
    rec(&format!(
        "RES pt=0 cx1=4e-14 lo1=1e-11 hi1=1.5e-9 nt1=3 cx2=9e-14 lo2=1.1e-11 hi2=1.5e-9 nt2=4 {} {}",
        fine("ps1", ps1 * 1e12),
        fine("ps2", ps2 * 1e12)
    ))
}

#[test]
fn gate_pin_slews_read_units_derate_and_checks() {
    let g = gdrive("gate_pin_sle");
    // Derate 1: the pin slew is the measured time; derate 0.6: the time over 0.6.
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let p = gate_pin_slews(&gate_rec(35e-12, 35.2e-12), &lv, &g, "A", 0.035, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap();
    assert!(close(p[0].0, 0.035) && close(p[1].0, 0.0352), "{p:?}");
    assert!(close(p[0].1.unwrap(), 0.04) && close(p[1].1.unwrap(), 0.09), "{p:?}");
    let lv6 = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let p = gate_pin_slews(&gate_rec(60e-12, 60e-12), &lv6, &g, "A", 0.1, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap();
    assert!(close(p[0].0, 0.1), "{p:?}");
    // A flop: both clock rises from tuning 1.
    let p = gate_pin_slews(&gate_rec(35e-12, 35.1e-12), &lv, &g, "CLK", 0.035, 0.01, [Edge::Rise, Edge::Rise], [1, 1], "c").unwrap();
    assert!(close(p[1].1.unwrap(), 0.04), "{p:?}");
    // The fall's pin slew 1.2% off: an error naming the pin, edge and point.
    let e = gate_pin_slews(&gate_rec(35e-12, 35.42e-12), &lv, &g, "A", 0.035, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap_err();
    assert!(e.contains("pin A fall edge at (0.035 ns, 0.01 pF)") && e.contains("Cx 0.09 pF after 4 tuning runs"), "{e}");
    // Out of reach: a target below the lower end's slew.
    let e = gate_pin_slews(&gate_rec(35e-12, 35e-12), &lv, &g, "A", 0.009, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap_err();
    assert!(e.contains("pin A rise edge at (0.009 ns, 0.01 pF)") && e.contains("reach"), "{e}");
    // A missing or failed key.
    let r = rec("RES pt=0 cx1=4e-14 lo1=1e-11 hi1=1.5e-9 nt1=3 ps1_wps=35 ps1_fps=0 ps2_wps=35 ps2_fps=0");
    assert!(gate_pin_slews(&r, &lv, &g, "A", 0.035, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap_err().contains("lo2"));
    let r = rec("RES pt=0 cx1=4e-14 lo1=1e-11 hi1=1.5e-9 nt1=3 cx2=9e-14 lo2=1.1e-11 hi2=1.5e-9 nt2=4 ps1_wps=35 ps1_fps=0 ps2_wps= ps2_fps=");
    assert!(gate_pin_slews(&r, &lv, &g, "A", 0.035, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap_err().contains("ps2_wps failed"));
    // A pin slew echoed whole (six digits) is not read.
    let r = rec("RES pt=0 cx1=4e-14 lo1=1e-11 hi1=1.5e-9 nt1=3 cx2=9e-14 lo2=1.1e-11 hi2=1.5e-9 nt2=4 ps1_wps=35 ps1_fps=0 ps2=35e-12");
    assert!(gate_pin_slews(&r, &lv, &g, "A", 0.035, 0.01, [Edge::Rise, Edge::Fall], [1, 2], "c").unwrap_err().contains("ps2_wps missing"));
}

#[test]
fn gate_decks_fill_every_field() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let g = gdrive("gate_decks_f");
    let models = std::path::Path::new("/models.spice");
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let net = netlist("ok_gate_decks_f.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let job = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    let (d, rows) = gate_comb_deck(&spec, &lv, &g, cell, &net, models, &job, &[[0.035, 0.0031], [0.08, 0.3]]).unwrap();
    assert_eq!(rows.len(), 2);
    assert!(!d.contains("{{"), "{d}");
    for want in [
        "xpd1 src vgnd vgnd vpwr vpwr pd_1 sky130_fd_sc_hd__inv_8",
        "xpd2 pd_1 vgnd vgnd vpwr vpwr in sky130_fd_sc_hd__inv_16",
        "cx in 0 1f",
        "xdut in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkbuf_4",
        "vsrc src 0 pwl(0 0.000000 1n 0.000000)",
        "* tuning 1: pin rise",
        "* tuning 2: pin fall",
        "alter @vsrc[pwl] = [ 0 1.800000 $t1 1.800000 $t1s 0.000000 $t2 0.000000 $t2s 1.800000 $t3 1.800000 $t3s 0.000000 $t4 0.000000 $t4s 1.800000 ]",
        "alter cx = $cx1",
        "alter cx = $cx2",
        "meas tran tin1_c when v(in)=0.900000 rise=1 td=$t2",
        "meas tran tin2_c when v(in)=0.900000 fall=1 td=$t3",
        "meas tran pa1_c when v(in)=0.360000 rise=1 td=$t2",
        "meas tran pb1_c when v(in)=1.440000 rise=1 td=$t2",
        "let ps1 = pb1 - pa1",
        "meas tran pa2_c when v(in)=1.440000 fall=1 td=$t3",
        "meas tran pb2_c when v(in)=0.360000 fall=1 td=$t3",
        "let ps2 = pb2 - pa2",
        "meas tran o1r_c when v(out)=0.900000 rise=1 td=$t2",
        "meas tran o2f_c when v(out)=0.900000 fall=1 td=$t3",
        "let dl1r = o1r - tin1",
        "let sl2f = b2f - a2f",
        "tin1_wps=$&tin1_w tin1_fps=$&tin1_f",
        "tin2_wps=$&tin2_w tin2_fps=$&tin2_f",
        "meas tran vd find v(out) at=$t1",
        "half=1",
        "half=2",
        "settle=$hold",
        "ps1_wps=$&ps1_w ps1_fps=$&ps1_f",
        "ps2_wps=$&ps2_w ps2_fps=$&ps2_f",
        "inv_8 -> sky130_fd_sc_hd__inv_16",
        "set g1_l = ( ",
    ] {
        assert!(d.contains(want), "{want:?} not in the deck:\n{d}");
    }
    let vecs = deck_vectors(&d);
    assert!(near(vecs["g1"][0], 3.5e-11) && near(vecs["g1"][1], 8e-11), "{:?}", vecs["g1"]);
    // Only the edge-1 values in the first half, the edge-2 values in the second.
    let (h1, h2) = d.split_at(d.find("alter cx = $cx2").unwrap());
    assert!(h1.contains("o1r_wps=$&o1r_w") && !h1.contains("meas tran o2r_c") && h2.contains("o2f_wps=$&o2f_w") && !h2.contains("meas tran o1r_c"));
    assert!(h1.contains("meas tran tin1_c") && !h1.contains("meas tran tin2_c") && h2.contains("meas tran tin2_c") && !h2.contains("meas tran tin1_c"));
    assert_no_bare_trig(&d, "gate comb deck");
    // The source's waveform in row 0: the pin high at DC, the history fall
    // first, then the measured rise (half 1) and fall (half 2), the return.
    // (deck_pwl reads the first PWL line of a source: the row's, with the
    // tunings' lines taken out.)
    let rows_only: String = d.lines().filter(|l| !l.contains("alter @vsrc[pwl]") || l.contains("$t1")).collect::<Vec<_>>().join("\n");
    let p = deck_pwl(&rows_only, "vsrc", 0);
    assert_increasing(&p, "vsrc");
    let levels: Vec<f64> = p.iter().map(|x| x.1).collect();
    assert_eq!(levels, [1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]);
    let dff = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap();
    let fnet = netlist("dff_gate_decks_f.spice", ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n");
    let job = VJob { input: "CLK".into(), output: "Q".into(), sides: vec![SideState::new()] };
    let d = gate_flop_deck(&spec, &lv, &g, dff, &fnet, models, &job, &[[0.19, 0.015]]).unwrap();
    assert!(!d.contains("{{"), "{d}");
    for want in [
        "xpd2 pd_1 vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__inv_16",
        "cx clk 0 1f",
        "xdut clk d vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__dfxtp_1",
        "* tuning 1: pin rise",
        "$e1 0.000000 $e1s 1.800000 $e1h 1.800000 $e1hs 0.000000 $e2 0.000000",
        "$e4 0.000000 $e4s 1.800000 ]",
        "meas tran pa1_c when v(clk)=0.360000 rise=2",
        "meas tran pa2_c when v(clk)=0.360000 rise=3",
        "let ps2 = pb2 - pa2",
        "ps1_wps=$&ps1_w ps1_fps=$&ps1_f",
    ] {
        assert!(d.contains(want), "{want:?} not in the deck:\n{d}");
    }
    assert!(!d.contains("ps1=$&"), "a pin slew printed at six digits");
    assert_no_bare_trig(&d, "gate flop deck");
    assert!(!d.contains("tuning 2"));
    // Rise and fall thresholds that differ (header_ps_ff: input 45/55%, output
    // 48/52%, rise 10/90, fall 30/70, derate 0.6): each edge's own levels,
    // targets of slew x 0.6.
    let o = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let job = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    let (d, _) = gate_comb_deck(&spec, &o, &g, cell, &net, models, &job, &[[0.035, 0.0031], [0.08, 0.3]]).unwrap();
    for want in [
        "meas tran tin1_c when v(in)=0.810000 rise=1 td=$t2",
        "meas tran tin2_c when v(in)=0.990000 fall=1 td=$t3",
        "meas tran pa1_c when v(in)=0.180000 rise=1 td=$t2",
        "meas tran pb1_c when v(in)=1.620000 rise=1 td=$t2",
        "meas tran pa2_c when v(in)=1.260000 fall=1 td=$t3",
        "meas tran pb2_o trig at=$pb2_r targ v(in) val=0.540000 fall=1 td=$t3",
        "meas tran o1r_c when v(out)=0.864000 rise=1 td=$t2",
        "meas tran o2f_c when v(out)=0.936000 fall=1 td=$t3",
    ] {
        assert!(d.contains(want), "{want:?} not in the deck:\n{d}");
    }
    let vecs = deck_vectors(&d);
    for g in ["g1", "g2"] {
        assert!(near(vecs[g][0], 2.1e-11) && near(vecs[g][1], 4.8e-11), "{g}: {:?}", vecs[g]);
    }
    let job = VJob { input: "CLK".into(), output: "Q".into(), sides: vec![SideState::new()] };
    let d = gate_flop_deck(&spec, &o, &g, dff, &fnet, models, &job, &[[0.19, 0.015]]).unwrap();
    for want in ["meas tran pa1_c when v(clk)=0.180000 rise=2", "meas tran pb2_c when v(clk)=1.620000 rise=3", "meas tran tin1_c when v(clk)=0.810000 rise=2"] {
        assert!(d.contains(want), "{want:?} not in the deck:\n{d}");
    }
}

// ---- Ramp decks on a header whose rise and fall values differ ----

/// A value read back from a deck's column list (written at full precision)
/// against a literal expected value derived in the test's comments from the
/// header: within one part in a million.
fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * b.abs()
}

/// The columns of a deck's `set NAME_l = ( "v0" "v1" ... )` lines (see
/// `column_lists`) and its `compose NAME values ...` lines (the capacitance
/// deck's), by NAME.
fn deck_vectors(deck: &str) -> BTreeMap<String, Vec<f64>> {
    let mut out = BTreeMap::new();
    for l in deck.lines() {
        if let Some(rest) = l.trim().strip_prefix("compose ") {
            let mut w = rest.split_whitespace();
            let name = w.next().unwrap().to_string();
            assert_eq!(w.next(), Some("values"), "{l}");
            out.insert(name, w.map(|x| x.parse::<f64>().unwrap_or_else(|_| panic!("{l}"))).collect());
            continue;
        }
        let Some(rest) = l.trim().strip_prefix("set ") else { continue };
        let Some((name, list)) = rest.split_once("_l = ( ") else { continue };
        let list = list.strip_suffix(" )").unwrap_or_else(|| panic!("{l}"));
        let vals = list.split_whitespace().map(|x| x.trim_matches('"').parse::<f64>().unwrap_or_else(|_| panic!("{l}"))).collect();
        out.insert(name.to_string(), vals);
    }
    out
}

/// The points (s, V) of source `src`'s `alter @src[pwl] = [ ... ]` line in
/// `deck` for row `k` of the session: each `$name` is read from the deck's own
/// column list of that name, which the row loop loads into the set variable
/// of that name.
fn deck_pwl(deck: &str, src: &str, k: usize) -> Vec<(f64, f64)> {
    let vecs = deck_vectors(deck);
    let head = format!("alter @{src}[pwl] = [");
    let line = deck.lines().find(|l| l.trim().starts_with(&head)).unwrap_or_else(|| panic!("no PWL of {src} in:\n{deck}"));
    let inner = line.split_once("= [").unwrap().1.trim().strip_suffix(']').unwrap();
    let val = |t: &str| match t.strip_prefix('$') {
        Some(n) => vecs.get(n).unwrap_or_else(|| panic!("no column list for {n}"))[k],
        None => t.parse::<f64>().unwrap_or_else(|_| panic!("{t} in {line}")),
    };
    let toks: Vec<f64> = inner.split_whitespace().map(val).collect();
    assert_eq!(toks.len() % 2, 0, "{line}");
    toks.chunks(2).map(|c| (c[0], c[1])).collect()
}

/// Checks a PWL's time points increase strictly (ngspice turns a PWL whose
/// time goes back into a step, with only a warning).
fn assert_increasing(pwl: &[(f64, f64)], what: &str) {
    for w in pwl.windows(2) {
        assert!(w[1].0 > w[0].0, "{what}: PWL time {} s after {} s: not increasing in {pwl:?}", w[1].0, w[0].0);
    }
}

/// Most a deck's time (ns) lies after the one worked out in these tests: each
/// edge start and stop is placed clear of the steps (`corners::place_row`),
/// up by less than a hundredth of the row's 3 ps step, and moves every later
/// time with it; a row has at most 11 such corners (the flop's), so 0.33 ps.
const PLACED_LATE_NS: f64 = 11.0 * 0.003 / 100.0;

/// A deck's time `got` (s) against a time `want` (ns) worked out without the
/// placement: at or after it, by at most [`PLACED_LATE_NS`].
fn near_placed(got: f64, want: f64) -> bool {
    let d = got * 1e9 - want;
    (-1e-9..=PLACED_LATE_NS + 1e-9).contains(&d)
}

/// Checks a PWL against literal (ns, V) points, each time as [`near_placed`].
fn assert_pwl(pwl: &[(f64, f64)], want: &[(f64, f64)], what: &str) {
    assert_eq!(pwl.len(), want.len(), "{what}: {pwl:?}");
    for (g, w) in pwl.iter().zip(want) {
        assert!(near_placed(g.0, w.0) && g.1 == w.1, "{what}: {g:?} where ({} s, {}) was worked out, in {pwl:?}", w.0 * 1e-9, w.1);
    }
}

#[test]
fn ramp_comb_deck_times_each_edge_by_its_own_ramp() {
    let mut spec = Spec::default_spec();
    spec.sample.direct_step_fraction = 0.3;
    spec.sample.min_max_step_ns = 0.00025;
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    let net = netlist("ok_ramp_comb_deck.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let job = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    let models = std::path::Path::new("/models.spice");
    // header_ps_ff: rise slew 10/90 (span 0.8), fall 30/70 (span 0.4), derate
    // 0.6. At 0.2 ns the rising ramp lasts 0.2 * 0.6 / 0.8 = 0.15 ns, the
    // falling one 0.2 * 0.6 / 0.4 = 0.3 ns; at 0.01 pF each window settles for
    // 1 + 2 * 0.3 (the slower ramp) + 30 * 0.01 = 1.9 ns. The input sits high
    // at DC and falls at 0.3 (history, to 0.6), rises at 0.6 + 1.9 = 2.5 (to
    // 2.65), falls at 4.55 (to 4.85), rises again at 6.75 (to 6.9); the end
    // 1.9 ns later, 8.8 ns.
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let (d, rows) = comb_deck(&spec, &lv, &cell, &net, models, &job, &[[0.2, 0.01]]).unwrap();
    assert_eq!(rows, vec![(0.2, 0.01, 0)]);
    let p = deck_pwl(&d, "vin", 0);
    assert_increasing(&p, "vin, asymmetric header");
    assert_pwl(&p, &[(0.0, 1.8), (0.3, 1.8), (0.6, 0.0), (2.5, 0.0), (2.65, 1.8), (4.55, 1.8), (4.85, 0.0), (6.75, 0.0), (6.9, 1.8)], "vin, asymmetric header");
    let vecs = deck_vectors(&d);
    // The stop: 0.05 ns after the end, placed clear of the steps.
    assert!(near_placed(vecs["tnd"][0], 8.8) && near_placed(vecs["tst"][0], 8.85), "{:?} {:?}", vecs["tnd"], vecs["tst"]);
    assert!(near(vecs["hold"][0], 1.9e-9), "{:?}", vecs["hold"]);
    // The fixed step: 0.3 of the faster ramp (0.15 ns) and 10 ps: 3 ps.
    assert!(near(vecs["st"][0], 3e-12), "{:?}", vecs["st"]);
    // The measured edges are the rise at t2 and the fall at t3, each after a
    // real opposite edge: every measurement of a record starts at its edge.
    // Delay and slew thresholds of each edge: input 45% rising, 55% falling.
    for want in [
        "  meas tran tin1_c when v(in)=0.810000 rise=1 td=$t2\n  set tin1_r = \"$&tin1_c\"\n  meas tran tin1_o trig at=$tin1_r targ v(in) val=0.810000 rise=1 td=$t2\n  let tin1 = $tin1_r + tin1_o",
        "meas tran tin2_c when v(in)=0.990000 fall=1 td=$t3",
        "meas tran vd find v(out) at=$t1",
        "meas tran v1 find v(out) at=$t2",
        "meas tran v2 find v(out) at=$t3",
        "meas tran v3 find v(out) at=$t4",
        // Each delay and time a difference of crossings measured fine, each
        // crossing of the edge's own thresholds after the edge's start.
        "meas tran o1r_c when v(out)=0.864000 rise=1 td=$t2",
        "meas tran a1r_c when v(out)=0.180000 rise=1 td=$t2",
        "meas tran b1r_o trig at=$b1r_r targ v(out) val=1.620000 rise=1 td=$t2",
        "meas tran o2f_c when v(out)=0.936000 fall=1 td=$t3",
        "meas tran a2f_c when v(out)=1.260000 fall=1 td=$t3",
        "meas tran b2f_c when v(out)=0.540000 fall=1 td=$t3",
        "let dl1r = o1r - tin1",
        "let dl2f = o2f - tin2",
        "let sl1r = b1r - a1r",
        "let sl2f = b2f - a2f",
        "meas tran o1f_c when v(out)=0.936000 fall=1 td=$t2",
        "d1r_wps=$&dl1r_w d1r_fps=$&dl1r_f",
        "s2f_wps=$&sl2f_w s2f_fps=$&sl2f_f",
        "o2r_wps=$&o2r_w o2r_fps=$&o2r_f",
        "tin1_wps=$&tin1_w tin1_fps=$&tin1_f",
        "settle=$hold",
    ] {
        assert!(d.contains(want), "{want:?} not in the deck:\n{d}");
    }
    assert!(!d.contains("tin1=$&tin1") && !d.contains("d1r=$&"), "a time printed at six digits");
    assert_no_bare_trig(&d, "ramp comb deck");
    // The kit's header (20/80, derate 1): both ramps 0.2 / 0.6 ns, settle 1 + 2 * 0.2 / 0.6 + 0.3.
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let (d, _) = comb_deck(&spec, &lv, &cell, &net, models, &job, &[[0.2, 0.01]]).unwrap();
    let (r, set) = (0.2 / 0.6, 1.3 + 0.4 / 0.6);
    let p = deck_pwl(&d, "vin", 0);
    assert_increasing(&p, "vin, kit header");
    let (t2, t3, t4) = (0.3 + r + set, 0.3 + 2.0 * (r + set), 0.3 + 3.0 * (r + set));
    assert_pwl(&p, &[(0.0, 1.8), (0.3, 1.8), (0.3 + r, 0.0), (t2, 0.0), (t2 + r, 1.8), (t3, 1.8), (t3 + r, 0.0), (t4, 0.0), (t4 + r, 1.8)], "vin, kit header");
}

#[test]
fn ramp_flop_deck_data_moves_forward_between_clock_edges() {
    let spec = Spec::default_spec();
    let dff = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap().clone();
    let net = netlist("dff_ramp_flop_deck.spice", ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n");
    let job = VJob { input: "CLK".into(), output: "Q".into(), sides: vec![SideState::new()] };
    let models = std::path::Path::new("/models.spice");
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let d = flop_deck(&spec, &lv, &dff, &net, models, &job, &[[0.2, 0.01], [1.0, 0.05]]).unwrap();
    assert!(d.contains("xdut clk d vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__dfxtp_1"), "{d}");
    // Row 0, header_ps_ff at (0.2 ns, 0.01 pF): clock rise 0.15 ns, fall 0.3 ns;
    // settle max(1 + 2 * 0.3 + 0.3, 4) = 4 ns; period 0.15 + 4 + 0.3 + 4 = 8.45 ns.
    // D rises 0.3 ns after the first clock fall ends (0.3 + 0.15 + 4 + 0.3), over
    // 0.05 ns, and moves again one period later each time.
    // Row 1 at (1.0 ns, 0.05 pF): rise 0.75 ns, fall 1.5 ns; settle 1 + 2 * 1.5
    // + 30 * 0.05 = 5.5 ns; period 0.75 + 5.5 + 1.5 + 5.5 = 13.25 ns.
    let want_clk: [&[(f64, f64)]; 2] = [
        &[
            (0.0, 0.0), (0.3, 0.0), (0.45, 1.8), (4.45, 1.8), (4.75, 0.0), (8.75, 0.0), (8.9, 1.8), (12.9, 1.8), (13.2, 0.0),
            (17.2, 0.0), (17.35, 1.8), (21.35, 1.8), (21.65, 0.0), (25.65, 0.0), (25.8, 1.8),
        ],
        &[
            (0.0, 0.0), (0.3, 0.0), (1.05, 1.8), (6.55, 1.8), (8.05, 0.0), (13.55, 0.0), (14.3, 1.8), (19.8, 1.8), (21.3, 0.0),
            (26.8, 0.0), (27.55, 1.8), (33.05, 1.8), (34.55, 0.0), (40.05, 0.0), (40.8, 1.8),
        ],
    ];
    let want_d: [&[(f64, f64)]; 2] = [
        &[(0.0, 0.0), (5.05, 0.0), (5.1, 1.8), (13.5, 1.8), (13.55, 0.0), (21.95, 0.0), (22.0, 1.8)],
        &[(0.0, 0.0), (8.35, 0.0), (8.4, 1.8), (21.6, 1.8), (21.65, 0.0), (34.85, 0.0), (34.9, 1.8)],
    ];
    let vecs = deck_vectors(&d);
    for k in 0..2 {
        let clk = deck_pwl(&d, "vclk", k);
        let dat = deck_pwl(&d, "vd", k);
        assert_increasing(&clk, &format!("vclk row {k}"));
        assert_increasing(&dat, &format!("vd row {k}"));
        assert_pwl(&clk, want_clk[k], &format!("vclk row {k}"));
        assert_pwl(&dat, want_d[k], &format!("vd row {k}"));
        // Each D edge starts and ends while the clock is low, before the next rise.
        for (j, n) in [(1usize, 5usize), (3, 9), (5, 13)] {
            assert!(dat[j].0 > clk[n - 1].0 && dat[j + 1].0 < clk[n].0, "vd row {k}: edge {j} not between clock points {} and {n}", n - 1);
        }
    }
    assert!(near_placed(vecs["tnd"][0], 29.8) && near_placed(vecs["tnd"][1], 46.3), "{:?}", vecs["tnd"]);
    // The kit's header: ramps 0.2 / 0.6 ns, settle 4 ns, D at 0.3 + 2 ramps + 4 + 0.3.
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let d = flop_deck(&spec, &lv, &dff, &net, models, &job, &[[0.2, 0.01]]).unwrap();
    let r = 0.2 / 0.6;
    let (d1, per) = (4.6 + 2.0 * r, 8.0 + 2.0 * r);
    let dat = deck_pwl(&d, "vd", 0);
    assert_increasing(&dat, "vd, kit header");
    assert_pwl(&dat, &[(0.0, 0.0), (d1, 0.0), (d1 + 0.05, 1.8), (d1 + per, 1.8), (d1 + per + 0.05, 0.0), (d1 + 2.0 * per, 0.0), (d1 + 2.0 * per + 0.05, 1.8)], "vd, kit header");
    assert_increasing(&deck_pwl(&d, "vclk", 0), "vclk, kit header");
}

#[test]
fn gate_tunings_wait_for_their_own_edges_ramp() {
    let spec = Spec::default_spec();
    let g = gdrive("gate_tunings_w");
    assert_eq!(g.src_ramp_ns, 0.02);
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let job = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    // header_ps_ff at 0.19 ns: the rise's ramp 0.19 * 0.6 / 0.8 = 0.1425 ns, the
    // fall's 0.19 * 0.6 / 0.4 = 0.285 ns. Window: edge at 0.3 ns, the 0.02 ns
    // source ramp, 1 ns and three target ramps: 1.7475 ns (rise), 2.175 ns (fall).
    // Target: 0.19 * 0.6 = 0.114 ns between the thresholds, both edges.
    let lv = Levels::from_header(&header_ps_ff(), 1.8).unwrap();
    let (c, _) = gate_comb_columns(&spec, &lv, &g, cell, &job, &[[0.19, 0.015]]).unwrap();
    let want = [("qw1", 1.7475), ("qe1", 1.7575), ("qw2", 2.175), ("qe2", 2.185)];
    for (k, ns) in want {
        assert!(near_placed(c[k][0], ns), "{k}: {} s, worked out {ns} ns", c[k][0]);
    }
    assert!(near(c["g1"][0], 0.114e-9) && near(c["g2"][0], 0.114e-9), "{:?} {:?}", c["g1"], c["g2"]);
    // The flop's one tuning is of the clock's rise: 0.9 ns gives a 0.675 ns ramp.
    let fc = gate_flop_columns(&spec, &lv, &g, &[[0.19, 0.015], [0.9, 0.005]]).unwrap();
    assert!(near_placed(fc["qw1"][0], 1.7475) && near_placed(fc["qw1"][1], 3.345), "{:?}", fc["qw1"]);
    // The kit's header: one ramp 0.19 / 0.6 for both edges, 1.32 + 0.95 = 2.27 ns.
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let (c, _) = gate_comb_columns(&spec, &lv, &g, cell, &job, &[[0.19, 0.015]]).unwrap();
    assert!(near_placed(c["qw1"][0], 2.27) && near_placed(c["qw2"][0], 2.27) && near(c["g1"][0], 0.19e-9), "{:?} {:?}", c["qw1"], c["qw2"]);
}

/// Names a deck's control block makes with `let NAME =` or `meas tran NAME`
/// that are also the names of its columns (the loader's `k1` aside). Such a
/// vector stands beside the column's set variable of the same name, so that
/// `$NAME` and `$&NAME` would read different values (when the columns were
/// const vectors, such a `let` overwrote one and the next row loaded a stale
/// value).
fn let_names_on_compose_vectors(deck: &str) -> Vec<String> {
    let cols = deck_vectors(deck);
    let mut out = Vec::new();
    for l in deck.lines() {
        let t = l.trim();
        let name = t.strip_prefix("let ").or_else(|| t.strip_prefix("meas tran ")).and_then(|r| r.split_whitespace().next());
        if let Some(n) = name {
            let n = n.split('[').next().unwrap();
            if n != "k1" && cols.contains_key(n) && !out.iter().any(|o| o == n) {
                out.push(n.to_string());
            }
        }
    }
    out
}

#[test]
fn no_deck_makes_a_vector_named_like_its_columns() {
    let spec = Spec::default_spec();
    let models = std::path::Path::new("/models.spice");
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap().clone();
    let net = netlist("ok_no_deck_vec.spice", ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n");
    let dff = spec.cell("sky130_fd_sc_hd__dfxtp_1").unwrap().clone();
    let fnet = netlist("dff_no_deck_vec.spice", ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n");
    let comb = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    let flop = VJob { input: "CLK".into(), output: "Q".into(), sides: vec![SideState::new()] };
    let g = gdrive("no_deck_vec");
    let pts = [[0.2, 0.01], [1.0, 0.05]];
    for h in [header_ns_pf(), header_ps_ff()] {
        let lv = Levels::from_header(&h, 1.8).unwrap();
        let decks = [
            ("ramp comb", comb_deck(&spec, &lv, &cell, &net, models, &comb, &pts).unwrap().0),
            ("ramp flop", flop_deck(&spec, &lv, &dff, &fnet, models, &flop, &pts).unwrap()),
            ("gate comb", gate_comb_deck(&spec, &lv, &g, &cell, &net, models, &comb, &pts).unwrap().0),
            ("gate flop", gate_flop_deck(&spec, &lv, &g, &dff, &fnet, models, &flop, &pts).unwrap()),
        ];
        for (what, d) in decks {
            assert!(d.contains("set cload_l = ( "), "{what}: no column list");
            assert_eq!(let_names_on_compose_vectors(&d), Vec::<String>::new(), "{what}");
            assert_no_bare_trig(&d, what);
        }
    }
    // The check finds such a name: the flop deck's measured delay once was `d1r`.
    let planted = "set d1r_l = ( \"1e-9\" \"2e-9\" )\nforeach k 0 1\n  let k1 = $k + 1\n  set d1r = \"$d1r_l[$&k1]\"\n  meas tran o1r when v(out)=0.9 rise=1\n  let d1r = o1r - tin1\nend\n";
    assert_eq!(let_names_on_compose_vectors(planted), vec!["d1r".to_string()]);
}

/// A time of `ps` picoseconds as the combinational decks print it.
fn fine(name: &str, ps: f64) -> String {
    format!("{name}_wps={} {name}_fps={}", ps.floor(), ps - ps.floor())
}

/// A combinational row at fine resolution (positive unate): the rise record's
/// output rises (100.25 ps, 30.5 ps), the fall record's falls (200.125 ps,
/// 40.75 ps); the far crossings failed; `settle` (s) and `vd` (V) as given.
fn fine_row(settle: f64, vd: f64) -> String {
    let failed = |k: &str| format!("{k}_wps= {k}_fps=");
    format!(
        "RES pt=0 step=1e-12 settle={settle:e} vd={vd} v1=0 v2=1.8 v3=0 v4=1.8 {} {} {} {} {} {} {} {} {} {} {} {} {} {}",
        fine("tin1", 1000.0),
        fine("tin2", 3000.0),
        fine("o1r", 1100.25),
        fine("d1r", 100.25),
        fine("s1r", 30.5),
        failed("o1f"),
        failed("d1f"),
        failed("s1f"),
        failed("o2r"),
        failed("d2r"),
        failed("s2r"),
        fine("o2f", 3200.125),
        fine("d2f", 200.125),
        fine("s2f", 40.75),
    )
}

#[test]
fn row_points_read_fine_lines() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let arc = ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() };
    let read = |line: &str| row_points(&spec, &lv, &rec(line), "t", &arc, &SideState::new(), 0.1, 0.01, [Edge::Rise, Edge::Fall], [(0.1, None), (0.1, None)], None);
    let p = read(&fine_row(1e-9, 1.8)).unwrap();
    let (d, t) = p[0].out[&Edge::Rise].unwrap();
    assert!((d - 0.10025).abs() < 1e-12 && (t - 0.0305).abs() < 1e-12, "{d} {t}");
    assert!(p[0].out[&Edge::Fall].is_none() && p[1].out[&Edge::Rise].is_none());
    let (d, t) = p[1].out[&Edge::Fall].unwrap();
    assert!((d - 0.200125).abs() < 1e-12 && (t - 0.04075).abs() < 1e-12, "{d} {t}");
    assert!((p[1].t_in - 3.0).abs() < 1e-12);
    // A crossing whose delay failed while its time did not, a fraction
    // missing, and a whole part without a fraction are errors.
    let row = fine_row(1e-9, 1.8);
    assert!(read(&row.replace("d1r_fps=0.25", "d1r_fps=")).unwrap_err().contains("d1r_fps failed"));
    assert!(read(&row.replace(" s2f_fps=0.75", "")).unwrap_err().contains("s2f_fps missing"));
    assert!(read(&row.replace(" tin1_fps=0", "")).unwrap_err().contains("tin1_fps missing"));
}

#[test]
fn history_checks_the_dc_level_and_the_settle_time() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let arc = ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() };
    let check = |line: &str| {
        let r = rec(line);
        let p = row_points(&spec, &lv, &r, "t", &arc, &SideState::new(), 0.1, 0.01, [Edge::Rise, Edge::Fall], [(0.1, None), (0.1, None)], None).unwrap();
        check_history(&lv, &r, &p, "t")
    };
    // The slowest output transition is 40.75 ps: HOLD_COUNT (3) times it is
    // 122.25 ps.
    assert_eq!(HOLD_COUNT, 3.0);
    assert!(check(&fine_row(122.25e-12, 1.8)).is_ok());
    let e = check(&fine_row(122.25e-12 * (1.0 - 1e-6), 1.8)).unwrap_err();
    assert!(e.contains("settle time") && e.contains("0.0408 ns"), "{e}");
    // At the DC state the input is high: a positive-unate output high there
    // (the level before the fall record); low, or between the rails, fails.
    assert!(check(&fine_row(1e-9, 0.0)).unwrap_err().contains("DC state"));
    assert!(check(&fine_row(1e-9, 0.9)).unwrap_err().contains("DC state"));
    // A negative-unate row: low before the fall record, so low at DC.
    let neg = fine_row(1e-9, 0.0).replace("v1=0 v2=1.8 v3=0 v4=1.8", "v1=1.8 v2=0 v3=1.8 v4=0");
    let neg = neg.replace("o1r_", "o1x_").replace("d1r_", "d1x_").replace("s1r_", "s1x_");
    let neg = neg.replace("o1f_wps= o1f_fps=", &fine("o1f", 1100.25)).replace("d1f_wps= d1f_fps=", &fine("d1f", 100.25)).replace("s1f_wps= s1f_fps=", &fine("s1f", 30.5));
    let neg = neg.replace("o1x_", "o1r_").replace("d1x_", "d1r_").replace("s1x_", "s1r_");
    let neg = neg.replace(&fine("o1r", 1100.25), "o1r_wps= o1r_fps=").replace(&fine("d1r", 100.25), "d1r_wps= d1r_fps=").replace(&fine("s1r", 30.5), "s1r_wps= s1r_fps=");
    assert!(check(&neg).is_ok(), "{neg}");
    assert!(check(&neg.replace("vd=0 ", "vd=1.8 ")).unwrap_err().contains("DC state"));
    // The settle time or the DC level missing is an error.
    assert!(check(&fine_row(1e-9, 1.8).replace(" vd=1.8", "")).unwrap_err().contains("vd missing"));
    assert!(check(&fine_row(1e-9, 1.8).replace(" settle=1e-9", "")).unwrap_err().contains("settle missing"));
}

#[test]
fn cap_deck_steps_each_pin_after_a_real_opposite_step() {
    let spec = Spec::default_spec();
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let net = netlist("a2_cap_deck.spice", ".subckt sky130_fd_sc_hd__a2bb2o_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR X\n.ends\n");
    let d = cap_deck(&spec, cell, &net, std::path::Path::new("/models.spice")).unwrap();
    assert!(!d.contains("{{"));
    // Row 0 steps A1_N: its source at the supply at DC, down at 0.2 ns
    // (history), up at 2.2 ns, down at 4.2 ns, each 1 ps long.
    let want = "alter @vs0[pwl] = [ 0 $b0 2.000000e-10 $b0 2.010000e-10 $a0 2.200000e-9 $a0 2.201000e-9 $b0 4.200000e-9 $b0 4.201000e-9 $a0 ]";
    assert!(d.contains(want), "{d}");
    let v = deck_vectors(&d);
    assert_eq!((v["a0"][0], v["b0"][0]), (0.0, 1.8));
    // Each time from the measured step's middle to the pin's half-supply
    // crossing (measured at full precision), printed fine.
    assert!(d.contains(&ngspice::fine_crossing("x0r", "v(n_a1_n)", "0.900000", "rise", 1, Some("2.200000e-9"), "  ")), "{d}");
    assert!(d.contains("  let c0r = x0r - 2.200500e-9\n  let c0r_w = floor(c0r*1e12)"), "{d}");
    assert!(d.contains(&ngspice::fine_crossing("x0f", "v(n_a1_n)", "0.900000", "fall", 1, Some("4.200000e-9"), "  ")), "{d}");
    assert!(d.contains("  let c0f = x0f - 4.200500e-9"), "{d}");
    assert_no_bare_trig(&d, "capacitance deck");
    assert!(d.contains("c3f_wps=$&c3f_w c3f_fps=$&c3f_f") && !d.contains("c0r=$&c0r"));
    assert!(d.contains("tran 5e-13 6.2e-9 0 5e-13"), "{d}");
}

#[test]
fn source_pwl_starts_at_either_level() {
    let g = gdrive("source_pwl_b");
    assert_eq!(
        source_pwl(&g, true, &[("t1", "t1s", false), ("t2", "t2s", true)]),
        "[ 0 1.800000 $t1 1.800000 $t1s 0.000000 $t2 0.000000 $t2s 1.800000 ]"
    );
}

/// The breakpoints of each row of `cols` (the names in time order, each with
/// whether it ends a quiet stretch) follow each other, and each edge start and
/// stop lies clear of the steps after the breakpoint before it (issue 36).
fn assert_placed(cols: &BTreeMap<String, Vec<f64>>, names: &[(&str, bool)], rows: usize) {
    use crate::sim::corners::is_clear;
    for i in 0..rows {
        let step = cols["st"][i] * 1e9;
        let mut last = 0.0;
        for (n, free) in names {
            let t = cols[*n][i] * 1e9;
            assert!(t > last, "row {i} {n}: {t} ns not after {last} ns");
            if *free {
                assert!(is_clear(last, t, step), "row {i} {n}: {t} ns on the steps after {last} ns at {step} ns");
            }
            last = t;
        }
        assert!(cols["tst"][i] >= cols["tnd"][i] + 0.05e-9 - 1e-18, "row {i}: stop before the window's end");
    }
}

#[test]
fn every_deck_places_its_edge_starts_and_stop_clear_of_the_steps() {
    let spec = Spec::default_spec();
    let lv = Levels::from_header(&header_ns_pf(), 1.8).unwrap();
    let cell = spec.cell("sky130_fd_sc_hd__clkbuf_4").unwrap();
    let job = VJob { input: "A".into(), output: "X".into(), sides: vec![SideState::new()] };
    let g = gdrive("stop_grid");
    // Issue 36's point (its fourth edge asked at 31.17162 ns, read as 31.1716
    // ns: on the 3 ps steps after the third edge's end) and others.
    let pts = [[0.9, 0.009018], [0.004, 0.0031], [0.19, 0.015], [0.9, 0.0375449]];
    let comb = |e: [&'static str; 4]| -> Vec<(&'static str, bool)> {
        vec![("t1", true), (e[0], false), ("t2", true), (e[1], false), ("t3", true), (e[2], false), ("t4", true), (e[3], false), ("tst", true)]
    };
    assert_placed(&comb_columns(&spec, &lv, cell, &job, &pts).unwrap().0, &comb(["t1f", "t2r", "t3f", "t4r"]), pts.len());
    let gc = gate_comb_columns(&spec, &lv, &g, cell, &job, &pts).unwrap().0;
    assert_placed(&gc, &comb(["t1s", "t2s", "t3s", "t4s"]), pts.len());
    assert!((gc["t4"][0] * 1e9 - 31.1716).abs() > 1e-7, "issue 36's fourth edge still at 31.1716 ns");
    let flop = |r: &'static str, f: &'static str| -> Vec<(String, bool)> {
        let mut v = Vec::new();
        for n in 1..=3 {
            v.push((format!("e{n}"), true));
            v.push((format!("e{n}{r}"), false));
            v.push((format!("e{n}h"), true));
            v.push((format!("e{n}{f}"), false));
            v.push((["d1", "d2", "d3"][n - 1].to_string(), true));
            v.push((["d1r", "d2f", "d3r"][n - 1].to_string(), false));
        }
        v.push(("e4".into(), true));
        v.push((format!("e4{r}"), false));
        v.push(("tst".into(), true));
        v
    };
    let names = |v: &Vec<(String, bool)>| -> Vec<(String, bool)> { v.clone() };
    for (cols, order) in [(flop_columns(&spec, &lv, &pts).unwrap(), flop("r", "f")), (gate_flop_columns(&spec, &lv, &g, &pts).unwrap(), flop("s", "hs"))] {
        let o = names(&order);
        let refs: Vec<(&str, bool)> = o.iter().map(|(n, f)| (n.as_str(), *f)).collect();
        assert_placed(&cols, &refs, pts.len());
    }
    // The tunings: the source edge's start and the stop.
    for i in 0..pts.len() {
        let sq = gc["sq"][i] * 1e9;
        let (q0, q0s) = (gc["q0"][i] * 1e9, gc["q0s"][i] * 1e9);
        assert!(crate::sim::corners::is_clear(0.0, q0, sq), "row {i}: tuning edge at {q0} ns");
        for n in 1..=2 {
            let qe = gc[&format!("qe{n}")][i] * 1e9;
            assert!(crate::sim::corners::is_clear(q0s, qe, sq), "row {i}: tuning {n} stop at {qe} ns");
        }
    }
}

#[test]
fn an_arcs_points_are_cut_into_sessions_of_at_most_five() {
    // a2bb2o_1: 12 points give each of its four arcs three sessions (5, 5 and
    // 2 points, each with every side state); 5 points one session an arc.
    // (Ramp input: the sessions are cut alike in either mode.)
    let mut spec = Spec::default_spec();
    spec.sample.input.mode = InputMode::Ramp;
    let cell = spec.cell("sky130_fd_sc_hd__a2bb2o_1").unwrap();
    let net = netlist("a2_chunks.spice", ".subckt sky130_fd_sc_hd__a2bb2o_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR X\nM1 X A1_N VGND VNB nfet\n.ends\n");
    let pts: Vec<[f64; 2]> = cell.unseen[..12].to_vec();
    let tasks = point_tasks(&spec, &header_ns_pf(), std::path::Path::new("/models.spice"), cell, &net, None, &pts).unwrap();
    let labels: Vec<String> = tasks.iter().map(|t| t.label.clone()).collect();
    assert_eq!(labels.len(), 4 * 3, "{labels:?}");
    assert!(labels.contains(&"sky130_fd_sc_hd__a2bb2o_1 A1_N->X (verify), chunk 1/3, 5 points x 3 side states".to_string()), "{labels:?}");
    assert!(labels.contains(&"sky130_fd_sc_hd__a2bb2o_1 B2->X (verify), chunk 3/3, 2 points x 3 side states".to_string()), "{labels:?}");
    let five = point_tasks(&spec, &header_ns_pf(), std::path::Path::new("/models.spice"), cell, &net, None, &pts[..5]).unwrap();
    assert_eq!(five.len(), 4);
    assert!(five.iter().all(|t| t.label.contains("chunk 1/1, 5 points")));
}
