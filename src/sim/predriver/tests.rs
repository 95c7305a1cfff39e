//! Unit tests of src/sim/predriver.rs.

use super::*;
use crate::formats::liberty::{test_data, Cell, Pin};

fn pin(name: &str, direction: &str, function: Option<&str>) -> Pin {
    Pin {
        name: name.into(),
        direction: direction.into(),
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: function.map(String::from),
        clock: false,
        timings: Vec::new(),
        driver_waveform_rise: None,
        driver_waveform_fall: None,
    }
}

fn cell(name: &str, pins: Vec<Pin>) -> Cell {
    Cell { name: name.into(), area: 1.0, pins, ff: None, latch: None }
}

/// A kit Liberty of four cells, written as literals.
fn kit() -> Library {
    Library {
        name: "t".into(),
        header: test_data::header_ns_pf(),
        templates: BTreeMap::new(),
        cells: vec![
            cell("inv", vec![pin("A", "input", None), pin("Y", "output", Some("!A"))]),
            cell("buf", vec![pin("A", "input", None), pin("X", "output", Some("(A)"))]),
            cell("nand", vec![pin("A", "input", None), pin("B", "input", None), pin("Y", "output", Some("!(A&B)"))]),
            cell("odd", vec![pin("A", "input", None), pin("Y", "output", Some("A&A"))]),
        ],
        driver_waveforms: Vec::new(),
    }
}

fn maps(cells: &[(&str, &[&str])]) -> (BTreeMap<String, PathBuf>, BTreeMap<String, Vec<String>>) {
    let n = cells.iter().map(|(c, _)| (c.to_string(), PathBuf::from(format!("{c}.spice")))).collect();
    let p = cells.iter().map(|(c, ps)| (c.to_string(), ps.iter().map(|s| s.to_string()).collect())).collect();
    (n, p)
}

#[test]
fn chain_polarity_counts_inverting_stages() {
    let kit = kit();
    let (n, p) = maps(&[("inv", &["A", "VGND", "Y"]), ("buf", &["A", "VGND", "X"])]);
    let names = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let one = build(&names(&["inv"]), &kit, &n, &p).unwrap();
    assert!(one.inverting());
    assert_eq!((one.stages[0].input.as_str(), one.stages[0].output.as_str()), ("A", "Y"));
    assert!(!build(&names(&["inv", "inv"]), &kit, &n, &p).unwrap().inverting());
    let b = build(&names(&["buf", "inv"]), &kit, &n, &p).unwrap();
    assert!(b.inverting());
    assert!(!b.stages[0].inverting && b.stages[1].inverting);
    assert!(!build(&names(&["buf"]), &kit, &n, &p).unwrap().inverting());
}

#[test]
fn a_wrong_or_missing_cell_is_an_error_naming_it() {
    let kit = kit();
    let (n, p) = maps(&[("inv", &["A", "Y"]), ("nand", &["A", "B", "Y"]), ("odd", &["A", "Y"]), ("buf", &["A", "Z"])]);
    let one = |c: &str| build(&[c.to_string()], &kit, &n, &p).unwrap_err();
    assert!(one("nokit_inv").contains("pre-driver cell nokit_inv: not in the kit Liberty"));
    assert!(one("nand").contains("needs one input and one output pin, the kit Liberty gives 2 and 1"));
    assert!(one("odd").contains("neither A nor its complement"));
    assert!(one("buf").contains("pin X is not a port of its netlist"));
    let (n2, p2) = maps(&[]);
    assert!(build(&["inv".to_string()], &kit, &n2, &p2).unwrap_err().contains("pre-driver cell inv: no netlist"));
    assert!(build(&[], &kit, &n, &p).unwrap_err().contains("no cell given"));
}
