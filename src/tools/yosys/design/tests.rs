//! Unit tests of src/tools/yosys/design.rs.

use super::*;
use crate::formats::liberty::{Ff, Pin};
use std::path::Path;

fn test_lib() -> Library {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/yosys/eclat_test.lib");
    crate::formats::liberty::read_file(&p).unwrap()
}

fn cell<'a>(lib: &'a mut Library, name: &str) -> &'a mut Cell {
    lib.cells.iter_mut().find(|c| c.name == format!("sky130_fd_sc_hd__{name}")).unwrap()
}

fn flop() -> Cell {
    cell(&mut test_lib(), "dfxtp_1").clone()
}

fn ff(f: &mut Cell) -> &mut Ff {
    f.ff.as_mut().unwrap()
}

fn input(name: &str) -> Pin {
    let mut p = flop().pins.into_iter().find(|p| p.name == "D").unwrap();
    p.name = name.into();
    p
}

#[test]
fn test_library_design() {
    let d = map_design(&test_lib()).unwrap();
    let names = |v: &[&str]| v.iter().map(|s| format!("sky130_fd_sc_hd__{s}")).collect::<BTreeSet<_>>();
    assert_eq!(d.instantiated, names(&["a2bb2o_1", "clkbuf_4"]));
    assert_eq!(d.register_cells, names(&["dfxtp_1"]));
    assert_eq!(d.shapes, vec![RegShape { rising: true, async_set: None }]);
    let v = &d.verilog;
    assert!(v.contains(&format!("module {TOP} (clk, ")), "{v}");
    // Five inputs and two outputs of the instantiated cells, each through a register.
    assert_eq!(v.matches("always @(posedge clk)").count(), 7, "{v}");
    assert!(v.contains("sky130_fd_sc_hd__a2bb2o_1 u"), "{v}");
    assert!(v.contains("sky130_fd_sc_hd__clkbuf_4 u"), "{v}");
}

#[test]
fn library_without_flop_has_no_register() {
    let mut lib = test_lib();
    lib.cells.retain(|c| c.ff.is_none());
    let d = map_design(&lib).unwrap();
    assert!(d.shapes.is_empty() && d.register_cells.is_empty());
    assert_eq!(d.instantiated.len(), 2);
    assert!(!d.verilog.contains("always") && !d.verilog.contains("input clk"), "{}", d.verilog);
}

#[test]
fn library_of_one_flop_has_a_register() {
    let mut lib = test_lib();
    lib.cells.retain(|c| c.ff.is_some());
    let d = map_design(&lib).unwrap();
    assert!(d.instantiated.is_empty());
    assert_eq!(d.verilog.matches("always @(posedge clk) q0 <= d0;").count(), 1, "{}", d.verilog);
}

#[test]
fn register_shapes() {
    let shape = |c: &Cell| reg_shape(c).unwrap();
    assert_eq!(shape(&flop()), Some(RegShape { rising: true, async_set: None }));
    let mut f = flop();
    ff(&mut f).clocked_on = "!CLK".into();
    assert_eq!(shape(&f), Some(RegShape { rising: false, async_set: None }));
    let mut f = flop();
    f.pins.push(input("RESET_B"));
    ff(&mut f).clear = Some("!RESET_B".into());
    assert_eq!(shape(&f), Some(RegShape { rising: true, async_set: Some((false, false)) }));
    let mut g = f.clone();
    ff(&mut g).clear = None;
    ff(&mut g).preset = Some("RESET_B".into());
    assert_eq!(shape(&g), Some(RegShape { rising: true, async_set: Some((true, true)) }));
    // Both a clear and a preset, or an enable in next_state: instantiated.
    ff(&mut f).preset = Some("RESET_B".into());
    assert_eq!(shape(&f), None);
    let mut e = flop();
    e.pins.push(input("DE"));
    ff(&mut e).next_state = "(D&DE) | (IQ&!DE)".into();
    assert_eq!(shape(&e), None);
    // next_state the state variable itself: not a register of an input pin.
    ff(&mut e).next_state = "IQ_N".into();
    assert_eq!(shape(&e), None);
    ff(&mut e).next_state = "(D&DE) | (NOPIN&!DE)".into();
    assert!(reg_shape(&e).unwrap_err().contains("names NOPIN"));
    // Not a flop.
    assert_eq!(shape(cell(&mut test_lib(), "a2bb2o_1")), None);
}

#[test]
fn shapes_are_each_written() {
    let mut lib = test_lib();
    let mut f = flop();
    f.name = "neg_flop".into();
    ff(&mut f).clocked_on = "!CLK".into();
    let mut r = flop();
    r.name = "clear_flop".into();
    r.pins.push(input("RESET_B"));
    ff(&mut r).clear = Some("!RESET_B".into());
    lib.cells.push(f);
    lib.cells.push(r);
    let d = map_design(&lib).unwrap();
    assert_eq!(d.shapes.len(), 3);
    let v = &d.verilog;
    assert!(v.contains("always @(negedge clk) "), "{v}");
    assert!(v.contains("always @(posedge clk or negedge s"), "{v}");
    assert!(v.contains("always @(posedge clk) "), "{v}");
}

#[test]
fn garbled_cells_are_errors_naming_the_cell() {
    let mut lib = test_lib();
    cell(&mut lib, "a2bb2o_1").pins.iter_mut().find(|p| p.name == "X").unwrap().function = Some("(B1&B2 | (!A1_N".into());
    let e = map_design(&lib).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__a2bb2o_1") && e.contains("function"), "{e}");
    let mut lib = test_lib();
    cell(&mut lib, "a2bb2o_1").pins.iter_mut().find(|p| p.name == "X").unwrap().function = Some("B1&B3".into());
    assert!(map_design(&lib).unwrap_err().contains("names B3"));
    let mut lib = test_lib();
    cell(&mut lib, "clkbuf_4").pins.iter_mut().find(|p| p.name == "X").unwrap().function = None;
    assert!(map_design(&lib).unwrap_err().contains("no function"));
    let mut lib = test_lib();
    ff(cell(&mut lib, "dfxtp_1")).next_state = "Q".into();
    assert!(map_design(&lib).unwrap_err().contains("sky130_fd_sc_hd__dfxtp_1 ff next_state"));
    let mut lib = test_lib();
    cell(&mut lib, "clkbuf_4").pins[0].direction = "inout".into();
    assert!(map_design(&lib).unwrap_err().contains("direction"));
    let mut lib = test_lib();
    cell(&mut lib, "clkbuf_4").name = "a b".into();
    assert!(map_design(&lib).unwrap_err().contains("identifier"));
    let mut lib = test_lib();
    lib.cells.clear();
    assert!(map_design(&lib).unwrap_err().contains("no cell"));
}
