//! Unit tests of src/formats/spef.rs.

use super::*;

#[test]
fn round_trip_totals_per_net() {
    let (s, p) = crate::path::tests::spine();
    let text = write_spef(&p);
    let d = read_spef(&text).unwrap();
    assert_eq!(d.design, "spine");
    assert_eq!(d.nets.len(), p.nets.len());
    for (a, b) in d.nets.iter().zip(p.nets.iter()) {
        assert_eq!(a.name, b.name);
        assert_eq!(a.total_cap_pf, b.total_cap());
        let sum: f64 = a.caps.iter().map(|c| c.1).sum();
        assert!((sum - b.total_cap()).abs() < 1e-15);
        assert_eq!(a.res.len(), b.res.len());
        for (x, y) in a.res.iter().zip(b.res.iter()) {
            assert_eq!((x.0.as_str(), x.1.as_str(), x.2), (spef_node(&y.a).as_str(), spef_node(&y.b).as_str(), y.r_ohm));
        }
        assert!((a.total_res() - b.total_res()).abs() < 1e-9);
        assert_eq!(a.conns.len(), 1 + b.loads.len());
    }
    // The corner-RC pair comes back and equals the spec's.
    assert_eq!(d.corner.as_deref(), Some(s.rc_corners[0].corner.as_str()));
    assert_eq!(d.rc.as_deref(), Some(s.rc_corners[0].rc.as_str()));
    assert_eq!(d.corner.as_deref(), Some(s.corner.name.as_str()));
    assert_eq!(d.ports.len(), 6);
    crate::path::tests::regression_check_case("spine.spef", &text);
}

#[test]
fn units_scale() {
    let (_, p) = crate::path::tests::spine();
    let text = write_spef(&p);
    let d0 = read_spef(&text).unwrap();
    let d = read_spef(&text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")).unwrap();
    for (a, b) in d.nets.iter().zip(d0.nets.iter()) {
        assert!((a.total_cap_pf - b.total_cap_pf * 1e-3).abs() < 1e-18);
        assert!((a.total_res() - b.total_res() * 1e3).abs() < 1e-6);
    }
}

#[test]
fn garbled_spef_fails() {
    let (_, p) = crate::path::tests::spine();
    let text = write_spef(&p);
    // A total that disagrees with the caps.
    let first = p.nets[0].total_cap().to_string();
    let bad = text.replacen(&format!("*D_NET clk {first}"), &format!("*D_NET clk {}", p.nets[0].total_cap() * 1.001), 1);
    assert_ne!(bad, text);
    let e = read_spef(&bad).unwrap_err();
    assert!(e.contains("clk"), "{e}");
    // Just inside the 1e-9 relative tolerance passes.
    let ok = text.replacen(&format!("*D_NET clk {first}"), &format!("*D_NET clk {}", p.nets[0].total_cap() * (1.0 + 5e-10)), 1);
    assert!(read_spef(&ok).is_ok());
    assert!(read_spef(&text.replacen("*END\n", "", 1)).is_err());
    assert!(read_spef(&text.replace("*T_UNIT 1 NS", "*T_UNIT 1 PS")).is_err());
    assert!(read_spef(&text.replacen("*RES\n1 ", "*RES\n1 x ", 1)).is_err());
    assert!(read_spef(&text.replacen("*CAP\n", "*CAP\n9 a b 0.1\n", 1)).is_err());
    assert!(read_spef(&text.replacen("*PORTS", "*PORTZ", 1)).is_err());
    assert!(read_spef("").is_err());
    assert!(read_spef(&text[..text.len() / 2]).is_err());
}
