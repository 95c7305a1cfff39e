//! Unit tests of src/formats/ext.rs, on .ext lines written as literals
//! (copied in form from a Magic extraction of clkbuf_4).

use super::*;

const LINE: &str = r#"device msubckt sky130_fd_pr__nfet_01v8 435 47 436 48 l=30 w=84 "VNB" "a_27_47#" 60 0 "X" 84 2352,140 "VGND" 84 4872,284"#;

#[test]
fn reads_a_transistor_line() {
    let text = format!("tech sky130A\nnode \"X\" 2933 67.0 397 289 li 0 0\n{LINE}\ndevice resistor sky130_fd_pr__res_generic_po 1 2 3 4 \"a\" 1 0\n");
    let f = parse(&text).unwrap();
    assert_eq!(f.devices.len(), 1);
    let d = &f.devices[0];
    assert_eq!((d.model.as_str(), d.x, d.y, d.l, d.w), ("sky130_fd_pr__nfet_01v8", 435, 47, 30, 84));
    assert_eq!((d.bulk.as_str(), d.gate.as_str()), ("VNB", "a_27_47#"));
    assert_eq!(d.terms[0], ExtTerminal { net: "X".into(), area: 2352, perim: 140 });
    assert_eq!(d.terms[1], ExtTerminal { net: "VGND".into(), area: 4872, perim: 284 });
    assert_eq!(f.others, [("resistor".to_string(), "sky130_fd_pr__res_generic_po".to_string())]);
}

#[test]
fn garbled_lines_fail_naming_the_line() {
    let e = parse(&format!("x\n{}", LINE.replace("2352,140", "2352"))).unwrap_err();
    assert!(e.contains("line 2") && e.contains("area,perim"), "{e}");
    let e = parse(&LINE.replace(" w=84", "")).unwrap_err();
    assert!(e.contains("no w="), "{e}");
    let e = parse(&LINE.replace(" \"VGND\" 84 4872,284", "")).unwrap_err();
    assert!(e.contains("two terminals"), "{e}");
    let e = parse(&LINE.replace("\"VNB\"", "\"VNB")).unwrap_err();
    assert!(e.contains("quote") || e.contains("terminals"), "{e}");
    let e = parse(&LINE.replace("435 47", "435.5 47")).unwrap_err();
    assert!(e.contains("not an integer"), "{e}");
    let e = parse("device msubckt m 1 2\n").unwrap_err();
    assert!(e.contains("too short"), "{e}");
    assert!(read(Path::new("/nonexistent/nocell.ext")).unwrap_err().contains("nocell.ext"));
}
