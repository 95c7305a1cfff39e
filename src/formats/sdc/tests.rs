//! Unit tests of src/formats/sdc.rs.

use super::*;

#[test]
fn round_trip_equals_the_spec() {
    let (s, p) = crate::path::tests::spine();
    let text = write_sdc(&p, &s.sdc, &s.derates);
    let d = read_sdc(&text).unwrap();
    assert!(!text.contains("set_output_delay"));
    assert_eq!(d.clock_name, s.sdc.clock_name);
    assert_eq!(d.clock_port, s.sdc.clock_port);
    assert_eq!(d.period_ns, s.sdc.clock_period_ns);
    assert_eq!(d.propagated, vec![s.sdc.clock_name.clone()]);
    assert_eq!(d.input_transition.len(), s.path.ports.inputs.len());
    for p in &s.path.ports.inputs {
        assert_eq!(d.input_transition[p], s.sdc.input_transition_ns);
    }
    // din is the only data input: clk is the clock, a1_n, a2_n and b2 are
    // case-analysis inputs.
    let clk = s.sdc.clock_name.clone();
    assert_eq!(d.input_delay_max, BTreeMap::from([("din".to_string(), (clk.clone(), s.sdc.input_delay_max_ns))]));
    assert_eq!(d.input_delay_min, BTreeMap::from([("din".to_string(), (clk.clone(), s.sdc.input_delay_min_ns))]));
    assert_eq!(input_delay_errors(&d, &s), Vec::<String>::new());
    for p in &s.path.ports.outputs {
        assert_eq!(d.load[p], s.sdc.output_load_pf);
    }
    for k in ["cell_delay", "net_delay"] {
        assert_eq!(d.derates[&("early".to_string(), k.to_string())], s.derates.early);
        assert_eq!(d.derates[&("late".to_string(), k.to_string())], s.derates.late);
    }
    assert_eq!(d.derates.len(), 4);
    assert_eq!(d.case, s.path.ports.case);
    crate::path::tests::regression_check_case("spine.sdc", &text);
}

#[test]
fn unequal_derates_keep_their_sides() {
    let (mut s, p) = crate::path::tests::spine();
    for (e, l) in [(0.95, 1.05), (1.05, 0.95)] {
        s.derates.early = e;
        s.derates.late = l;
        let d = read_sdc(&write_sdc(&p, &s.sdc, &s.derates)).unwrap();
        for k in ["cell_delay", "net_delay"] {
            assert_eq!(d.derates[&("early".to_string(), k.to_string())], e, "early {k}");
            assert_eq!(d.derates[&("late".to_string(), k.to_string())], l, "late {k}");
        }
        assert_eq!(d.derates.len(), 4);
    }
}

#[test]
fn garbled_sdc_fails() {
    let (s, p) = crate::path::tests::spine();
    let text = write_sdc(&p, &s.sdc, &s.derates);
    assert!(read_sdc(&text.replace("create_clock", "create_clok")).is_err());
    assert!(read_sdc(&text.replace("-period 5", "-period x")).is_err());
    assert!(read_sdc(&text.replace("[get_ports {a2_n}]", "[get_ports {a2_n}")).is_err());
    assert!(read_sdc(&text.replace("set_case_analysis 1", "set_case_analysis 2")).is_err());
    assert!(read_sdc(&text.replace("-early -cell_delay", "-early -cell_check")).is_err());
    let no_clock: String = text.lines().filter(|l| !l.starts_with("create_clock")).map(|l| format!("{l}\n")).collect();
    assert!(read_sdc(&no_clock).is_err());
    assert!(read_sdc("").is_err());
    // An output delay is not a command Eclat writes: it would constrain the
    // capture flop's output path.
    let out_delay = format!("{text}set_output_delay 0 -clock [get_clocks {{clk}}] [get_ports {{dout}}]\n");
    let e = read_sdc(&out_delay).unwrap_err();
    assert!(e.contains("set_output_delay"), "{e}");
}

#[test]
fn data_inputs_leave_out_clock_and_case_inputs() {
    let ins: Vec<String> = ["clk", "din", "a1_n", "d2", "b2"].iter().map(|s| s.to_string()).collect();
    let case = BTreeMap::from([("a1_n".to_string(), 1u8), ("b2".to_string(), 0u8)]);
    assert_eq!(data_inputs(&ins, "clk", &case), vec!["din".to_string(), "d2".to_string()]);
    assert_eq!(data_inputs(&ins, "din", &BTreeMap::new()), vec!["clk", "a1_n", "d2", "b2"]);
    // No data input: no set_input_delay line at all.
    let (mut s, mut p) = crate::path::tests::spine();
    p.case.insert("din".into(), 0);
    s.path.ports.case.insert("din".into(), 0);
    let text = write_sdc(&p, &s.sdc, &s.derates);
    assert!(!text.contains("set_input_delay"), "{text}");
    let d = read_sdc(&text).unwrap();
    assert_eq!(input_delay_errors(&d, &s), Vec::<String>::new());
}

/// The written SDC's input delays keep their sides when -max and -min differ
/// either way.
#[test]
fn unequal_input_delays_keep_their_sides() {
    let (mut s, p) = crate::path::tests::spine();
    for (max, min) in [(1.25, 0.75), (0.75, 1.25)] {
        s.sdc.input_delay_max_ns = max;
        s.sdc.input_delay_min_ns = min;
        let d = read_sdc(&write_sdc(&p, &s.sdc, &s.derates)).unwrap();
        assert_eq!(d.input_delay_max["din"].1, max);
        assert_eq!(d.input_delay_min["din"].1, min);
        assert_eq!(input_delay_errors(&d, &s), Vec::<String>::new());
        // The same SDC against a spec with the two values exchanged.
        let mut swapped = s.clone();
        (swapped.sdc.input_delay_max_ns, swapped.sdc.input_delay_min_ns) = (min, max);
        assert_eq!(input_delay_errors(&d, &swapped).len(), 2, "{max} {min}");
    }
}

#[test]
fn input_delay_just_past_the_spec_fails_each_kind() {
    let (s, p) = crate::path::tests::spine();
    let d = read_sdc(&write_sdc(&p, &s.sdc, &s.derates)).unwrap();
    let mut cases: Vec<(&str, crate::spec::Spec)> = Vec::new();
    for f in [1.0001, 0.9999] {
        let mut t = s.clone();
        t.sdc.input_delay_max_ns *= f;
        cases.push(("max", t));
        let mut t = s.clone();
        t.sdc.input_delay_min_ns *= f;
        cases.push(("min", t));
    }
    let mut t = s.clone();
    t.sdc.clock_name = "clk2".into();
    cases.push(("clock", t));
    // A case input made a data input: it has no input delay.
    let mut t = s.clone();
    t.path.ports.case.remove("a1_n");
    cases.push(("a1_n a data input", t));
    // din made a case input: its input delay is one too many.
    let mut t = s.clone();
    t.path.ports.case.insert("din".into(), 1);
    cases.push(("din a case input", t));
    for (what, t) in cases {
        let e = input_delay_errors(&d, &t);
        assert!(!e.is_empty(), "{what} changed but passed");
    }
}

#[test]
fn input_delay_removed_or_misplaced_fails() {
    let (s, p) = crate::path::tests::spine();
    let text = write_sdc(&p, &s.sdc, &s.derates);
    // One line removed: the -min delay is missing.
    let no_min: String = text.lines().filter(|l| !l.contains(" -min ")).map(|l| format!("{l}\n")).collect();
    let e = input_delay_errors(&read_sdc(&no_min).unwrap(), &s);
    assert_eq!(e.len(), 1, "{e:?}");
    assert!(e[0].contains("-min on din"), "{e:?}");
    // An input delay on the clock port or on a case-analysis input.
    for port in ["clk", "b2"] {
        let extra = format!("{text}set_input_delay -clock [get_clocks {{clk}}] -max 1 [get_ports {{{port}}}]\n");
        let e = input_delay_errors(&read_sdc(&extra).unwrap(), &s);
        assert_eq!(e.len(), 1, "{e:?}");
        assert!(e[0].contains(port), "{e:?}");
    }
    // Relative to another clock.
    let other = text.replace("-clock [get_clocks {clk}] -max", "-clock [get_clocks {vclk}] -max");
    assert_ne!(other, text);
    assert_eq!(input_delay_errors(&read_sdc(&other).unwrap(), &s).len(), 1);
}

#[test]
fn input_delay_reader_forms_and_errors() {
    let head = "create_clock -name clk -period 5 [get_ports {clk}]\n";
    let read = |l: &str| read_sdc(&format!("{head}{l}\n"));
    // Neither -max nor -min: both; options in another order.
    let d = read("set_input_delay 0.3 -clock [get_clocks {clk}] [get_ports {a b}]").unwrap();
    assert_eq!(d.input_delay_max["b"], ("clk".to_string(), 0.3));
    assert_eq!(d.input_delay_min["a"], ("clk".to_string(), 0.3));
    let d = read("set_input_delay -min -0.2 [get_ports {a}] -clock [get_clocks {clk}]").unwrap();
    assert_eq!(d.input_delay_min["a"], ("clk".to_string(), -0.2));
    assert!(d.input_delay_max.is_empty());
    for bad in [
        "set_input_delay -clock [get_clocks {clk}] -max 1 -add_delay [get_ports {a}]",
        "set_input_delay -max 1 [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk}] -max [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk}] -max 1",
        "set_input_delay -clock [get_clocks {clk}] -max -max 1 [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk}] -max 1 2 [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk}] -max x1 [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk c2}] -max 1 [get_ports {a}]",
        "set_input_delay -clock -max 1 [get_ports {a}]",
        "set_input_delay -clock [get_clocks {clk}] -max 1 [get_ports {a}] [get_ports {b}]",
        "set_input_delay -clock",
        "set_input_delay -clock [get_clocks {clk}] -max 1 [get_ports {a}]\nset_input_delay -clock [get_clocks {clk}] -max 2 [get_ports {a}]",
    ] {
        assert!(read(bad).is_err(), "{bad}");
    }
    // A -min and a -max line on one port read together.
    let d = read("set_input_delay -clock [get_clocks {clk}] -max 1 [get_ports {a}]\nset_input_delay -clock [get_clocks {clk}] -min 0.5 [get_ports {a}]").unwrap();
    assert_eq!((d.input_delay_max["a"].1, d.input_delay_min["a"].1), (1.0, 0.5));
}
