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
        if *p != s.sdc.clock_port {
            assert_eq!(d.input_delay[p], (s.sdc.clock_name.clone(), 0.0));
        }
    }
    assert!(!d.input_delay.contains_key(&s.sdc.clock_port));
    for p in &s.path.ports.outputs {
        assert_eq!(d.load[p], s.sdc.output_load_pf);
    }
    for k in ["cell_delay", "net_delay"] {
        assert_eq!(d.derates[&("early".to_string(), k.to_string())], s.derates.early);
        assert_eq!(d.derates[&("late".to_string(), k.to_string())], s.derates.late);
    }
    assert_eq!(d.derates.len(), 4);
    assert_eq!(d.case, s.path.ports.case);
    crate::path::tests::check_case("spine.sdc", &text);
}

#[test]
fn unequal_derates_keep_their_sides() {
    let (mut s, p) = crate::path::tests::spine();
    for (e, l) in [(0.95, 1.05), (1.05, 0.95)] {
        s.derates.early = e;
        s.derates.late = l;
        let d = read_sdc(&write_sdc(&p, &s.sdc, &s.derates)).unwrap();
        assert_eq!(d.derates[&("early".to_string(), "cell_delay".to_string())], e);
        assert_eq!(d.derates[&("late".to_string(), "net_delay".to_string())], l);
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
