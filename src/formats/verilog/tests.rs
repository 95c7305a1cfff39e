//! Unit tests of src/formats/verilog.rs.

use super::*;

#[test]
fn round_trip_of_the_spine() {
    let (_, p) = crate::path::tests::spine();
    let v = write_verilog(&p).unwrap();
    let insts = read_module_instances(&v).unwrap();
    assert_eq!(insts.len(), p.instances.len());
    for (a, b) in insts.iter().zip(p.instances.iter()) {
        assert_eq!((a.cell.as_str(), a.name.as_str()), (b.cell.as_str(), b.name.as_str()));
    }
    // Every pin of every net comes back on its net.
    for n in &p.nets {
        for pin in std::iter::once(&n.driver).chain(n.loads.iter().map(|l| &l.pin)) {
            if let Some((i, pn)) = split_pin(pin) {
                let vi = insts.iter().find(|x| x.name == i).unwrap();
                assert!(vi.conns.contains(&(pn.to_string(), n.name.clone())), "{pin}");
            }
        }
    }
    let u = insts.iter().find(|x| x.name == "u_logic").unwrap();
    assert_eq!(u.conns.len(), 5);
    assert!(!v.contains("VPWR") && !v.contains("VGND"));
    // Regression check: the written file equals the committed case, which
    // an earlier version of this code wrote.
    crate::path::tests::regression_check_case("spine.v", &v);
}

#[test]
fn yosys_style_netlist() {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/path/yosys_style.v")).unwrap();
    let i = read_instances(&text).unwrap();
    assert_eq!(
        i,
        vec![
            ("sky130_fd_sc_hd__dfxtp_1".to_string(), "_3_".to_string()),
            ("sky130_fd_sc_hd__a2bb2o_1".to_string(), "_4_".to_string()),
            ("sky130_fd_sc_hd__clkbuf_4".to_string(), "u$x[0]".to_string()),
            ("sky130_fd_sc_hd__dfxtp_1".to_string(), "ff2".to_string()),
        ]
    );
}

#[test]
fn garbled_netlists_fail() {
    assert!(read_instances("module m (a); sky130_x u1 (.A(a), B); endmodule").is_err());
    assert!(read_instances("module m (a); sky130_x u1 .A(a); endmodule").is_err());
    assert!(read_instances("module m (a); /* open ").is_err());
    assert!(read_instances("module m (a); foo; endmodule").is_err());
}
