//! Unit tests of src/formats/lef.rs.

use super::*;
use crate::spec::Spec;

fn kit_text(rel: &str) -> String {
    let s = Spec::default_spec();
    let p = s.kit_file(rel).expect("kit file");
    std::fs::read_to_string(p).unwrap()
}

#[test]
fn tech_lef_values_read() {
    let s = Spec::default_spec();
    let t = read_tech_lef(&kit_text(&s.rc_corners[0].tech_lef)).unwrap();
    let m1 = t.layer("met1").unwrap();
    assert_eq!(m1.width_um, 0.14);
    assert_eq!(m1.rpersq_ohm, 0.125);
    assert_eq!(m1.cpersqdist_pf_um2, 25.7784e-6);
    assert_eq!(m1.edgecap_pf_um, 40.567e-6);
    let li = t.layer("li1").unwrap();
    assert_eq!(li.rpersq_ohm, 12.8);
    assert_eq!(li.width_um, 0.17);
    let m5 = t.layer("met5").unwrap();
    assert_eq!(m5.width_um, 1.6);
    assert_eq!(t.layers.len(), 6, "{:?}", t.layers.keys());
    let e = t.layer("met9").unwrap_err();
    assert!(e.contains("met9"), "{e}");
}

const SMALL: &str = "UNITS\n  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\nEND UNITS\n\
LAYER mx\n  TYPE ROUTING ;\n  WIDTH 0.2 ;  # comment ; here\n  SPACINGTABLE\n   PARALLELRUNLENGTH 0\n   WIDTH 0 0.14 ;\n\
  EDGECAPACITANCE 1E-6 ;\n  CAPACITANCE CPERSQDIST 2E-6 ;\n  RESISTANCE RPERSQ 0.5 ;\nEND mx\n\
LAYER cut\n  TYPE CUT ;\nEND cut\n";

#[test]
fn small_tech_lef_and_missing_values() {
    let t = read_tech_lef(SMALL).unwrap();
    let l = t.layer("mx").unwrap();
    assert_eq!((l.width_um, l.rpersq_ohm, l.cpersqdist_pf_um2, l.edgecap_pf_um), (0.2, 0.5, 2e-6, 1e-6));
    assert!(!t.layers.contains_key("cut"));
    let e = read_tech_lef(&SMALL.replace("EDGECAPACITANCE 1E-6 ;", "")).unwrap_err();
    assert!(e.contains("mx") && e.contains("EDGECAPACITANCE"), "{e}");
    let e = read_tech_lef(&SMALL.replace("RPERSQ 0.5", "RPERSQ x")).unwrap_err();
    assert!(e.contains("mx"), "{e}");
    assert!(read_tech_lef(&SMALL.replace("PICOFARADS", "FEMTOFARADS")).is_err());
    assert!(read_tech_lef(&SMALL.replace("END mx", "")).is_err());
    assert!(read_tech_lef("").is_err());
}

#[test]
fn cell_lef_areas() {
    let s = Spec::default_spec();
    let a = read_cell_areas(&kit_text(&s.kit.cell_lef)).unwrap();
    let clk = cell_area(&a, "sky130_fd_sc_hd__clkbuf_4").unwrap();
    assert!((clk - 2.76 * 2.72).abs() < 1e-9, "{clk}");
    assert!(cell_area(&a, "sky130_fd_sc_hd__dfxtp_1").unwrap() > clk);
    let e = cell_area(&a, "nocell").unwrap_err();
    assert!(e.contains("nocell"));
    let e = read_cell_areas("MACRO m\n CLASS CORE ;\nEND m\n").unwrap_err();
    assert!(e.contains("macro m"), "{e}");
    let e = read_cell_areas("MACRO m\n SIZE 1 X 2 ;\nEND m\n").unwrap_err();
    assert!(e.contains("macro m"), "{e}");
}

/// A made-up technology LEF: routing layer mq holds a quoted string with `;`
/// and `END mq` inside (QUOTE below) before its WIDTH, RESISTANCE,
/// CAPACITANCE and EDGECAPACITANCE statements; routing layer my follows.
fn quoted_lef(quote: &str) -> String {
    format!(
        "UNITS\n  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\nEND UNITS\n\
LAYER mq\n  TYPE ROUTING ;\n  PROPERTY LEF58_NOTE {quote} ;\n  WIDTH 0.3 ;\n\
  RESISTANCE RPERSQ 0.7 ;\n  CAPACITANCE CPERSQDIST 3E-6 ;\n  EDGECAPACITANCE 4E-6 ;\nEND mq\n\
LAYER my\n  TYPE ROUTING ;\n  WIDTH 0.5 ;\n  RESISTANCE RPERSQ 0.25 ;\n\
  CAPACITANCE CPERSQDIST 5E-6 ;\n  EDGECAPACITANCE 6E-6 ;\nEND my\n"
    )
}

/// The values of layers mq and my of [`quoted_lef`], as written there.
fn assert_quoted_lef_values(t: &TechLef) {
    let q = t.layer("mq").unwrap();
    assert_eq!((q.width_um, q.rpersq_ohm, q.cpersqdist_pf_um2, q.edgecap_pf_um), (0.3, 0.7, 3e-6, 4e-6));
    let y = t.layer("my").unwrap();
    assert_eq!((y.width_um, y.rpersq_ohm, y.cpersqdist_pf_um2, y.edgecap_pf_um), (0.5, 0.25, 5e-6, 6e-6));
    assert_eq!(t.layers.len(), 2, "{:?}", t.layers.keys());
}

/// A quoted string on one line holding `;`, `END mq` and a WIDTH statement
/// is one token: the layer does not end inside it and its statements are
/// not read.
#[test]
fn quoted_string_inside_routing_layer() {
    let t = read_tech_lef(&quoted_lef("\"WIDTH 9 ; END mq\"")).unwrap_or_else(|e| panic!("{e}"));
    assert_quoted_lef_values(&t);
}

/// A quoted string over several lines (as LEF58 properties are written), with
/// `WIDTH 9 ;` and `END mq` on lines of their own, is one token too.
#[test]
fn multi_line_quoted_string_inside_routing_layer() {
    let t = read_tech_lef(&quoted_lef("\"\n    WIDTH 9 ;\n  END mq\n  \"")).unwrap_or_else(|e| panic!("{e}"));
    assert_quoted_lef_values(&t);
}

/// A quoted string that is never closed is an error naming its first line.
#[test]
fn unclosed_quoted_string_fails() {
    let e = read_tech_lef(&quoted_lef("\"WIDTH 9 ; END mq")).unwrap_err();
    assert!(e.contains("quoted string") && e.contains("line 7"), "{e}");
    let e = read_cell_areas("MACRO m\n SIZE 1 BY 2 ;\n PROPERTY p \"x ;\nEND m\n").unwrap_err();
    assert!(e.contains("line 3"), "{e}");
}
