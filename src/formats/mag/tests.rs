//! Unit tests of src/formats/mag.rs, on .mag text written as literals.

use super::*;

const CELL: &str = "magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 590 582
<< scnmos >>
rect 80 47 110 131
<< ndiff >>
rect 27 47 80 131
rect 110 47 160 131
<< labels >>
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
";

#[test]
fn reads_layers_scale_and_tech() {
    let m = parse(CELL).unwrap();
    assert_eq!(m.tech, "sky130A");
    assert_eq!(m.magscale, (1, 2));
    assert_eq!(m.rects("scnmos"), [Rect { x0: 80, y0: 47, x1: 110, y1: 131 }]);
    assert_eq!(m.rects("ndiff").len(), 2);
    assert_eq!(m.rects("nwell")[0].x0, -38);
    assert!(m.rects("pdiff").is_empty());
    assert!(!m.layers.contains_key("labels") && !m.layers.contains_key("properties"));
    assert!(m.uses.is_empty());
    // One unit is 0.01 um x 1/2: the gate's 84 units are 0.42 um.
    let u = m.unit_um(SKY130A_LAMBDA_UM);
    assert!((u - 0.005).abs() < 1e-15);
    assert!((84.0 * u - 0.42).abs() < 1e-12);
}

#[test]
fn magscale_absent_is_one_to_one_and_use_lines_are_kept() {
    let m = parse("magic\ntech sky130A\nuse sky130_fd_sc_hd__inv_1 inv_0\n").unwrap();
    assert_eq!(m.magscale, (1, 1));
    assert_eq!(m.uses, ["sky130_fd_sc_hd__inv_1"]);
}

#[test]
fn garbled_files_fail_naming_the_line() {
    assert!(parse("").unwrap_err().contains("magic"));
    assert!(parse("magik\ntech sky130A\n").is_err());
    assert!(parse("magic\nmagscale 1 2\n").unwrap_err().contains("tech"));
    let e = parse("magic\ntech sky130A\nrect 0 0 1 1\n").unwrap_err();
    assert!(e.contains("line 3") && e.contains("outside"), "{e}");
    let e = parse("magic\ntech sky130A\n<< ndiff >>\nrect 0 0 1\n").unwrap_err();
    assert!(e.contains("line 4") && e.contains("4 numbers"), "{e}");
    let e = parse("magic\ntech sky130A\n<< ndiff >>\nrect 0 0 1 x\n").unwrap_err();
    assert!(e.contains("not an integer"), "{e}");
    // Just past the limit: a rectangle with zero width fails, one unit passes.
    assert!(parse("magic\ntech sky130A\n<< ndiff >>\nrect 5 0 5 1\n").unwrap_err().contains("no area"));
    assert!(parse("magic\ntech sky130A\n<< ndiff >>\nrect 5 0 6 1\n").is_ok());
    assert!(parse("magic\ntech sky130A\nmagscale 0 2\n").unwrap_err().contains("magscale"));
    assert!(parse("magic\ntech sky130A\nmagscale 1\n").unwrap_err().contains("magscale"));
    assert!(parse("magic\ntech sky130A\n<< ndiff\n").unwrap_err().contains("section"));
}

#[test]
fn touching_needs_a_shared_edge() {
    let a = Rect { x0: 0, y0: 0, x1: 10, y1: 10 };
    assert!(a.touches(&Rect { x0: 10, y0: 5, x1: 20, y1: 15 }));
    assert!(a.touches(&Rect { x0: 5, y0: 5, x1: 6, y1: 6 }));
    assert!(a.touches(&Rect { x0: 2, y0: 10, x1: 3, y1: 12 }));
    // A corner alone, or a gap of one unit, is not touching.
    assert!(!a.touches(&Rect { x0: 10, y0: 10, x1: 20, y1: 20 }));
    assert!(!a.touches(&Rect { x0: 11, y0: 0, x1: 20, y1: 10 }));
}

#[test]
fn missing_file_fails_naming_it() {
    let e = read(Path::new("/nonexistent/nocell.mag")).unwrap_err();
    assert!(e.contains("nocell.mag"), "{e}");
}
