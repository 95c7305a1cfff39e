//! Unit tests of src/formats/netlist.rs.

use super::*;

#[test]
fn finish_adds_only_a_header() {
    let t = ".subckt c A\nX0 A n w=1 l=2\n.ends\n";
    let f = finish_netlist("c", NetlistKind::Plain, t);
    assert_eq!(f, format!("* Eclat plain netlist of c\n{t}"));
    assert!(finish_netlist("c", NetlistKind::Extracted, t).ends_with(t));
}

#[test]
fn kinds_round_trip() {
    for k in NetlistKind::ALL {
        assert_eq!(NetlistKind::from_name(k.name()).unwrap(), k);
        assert_eq!(k.is_extracted(), k.name().starts_with("extracted"));
    }
    let names: Vec<&str> = NetlistKind::ALL.iter().map(|k| k.name()).collect();
    assert_eq!(names, ["extracted", "extracted_cdl", "extracted_nostress", "plain"]);
    assert!(NetlistKind::from_name("rc").is_err());
    assert!(NetlistKind::from_name("extracted_").is_err());
    assert!(NetlistKind::from_name("Extracted").is_err());
}

#[test]
fn ports_with_continuation_and_params() {
    let t = "* x\n.subckt c A B\n+ C D p=1\nX0 A B C D n\n.ends\n";
    assert_eq!(subckt_ports(t).unwrap(), ["A", "B", "C", "D"]);
    assert!(subckt_ports("X0 a b\n").is_err());
    assert!(subckt_ports(".subckt c\n.ends\n").is_err());
    assert_eq!(subckt_name_ports(".subckt c A\n+ B x=1\n").unwrap(), ("c".to_string(), vec!["A".to_string(), "B".to_string()]));
}

#[test]
fn port_order_check() {
    let a: Vec<String> = ["A", "B"].iter().map(|s| s.to_string()).collect();
    let b: Vec<String> = ["B", "A"].iter().map(|s| s.to_string()).collect();
    assert!(check_ports("c", &a, &a).is_ok());
    let e = check_ports("c", &a, &b).unwrap_err();
    assert!(e.starts_with("c:"), "{e}");
    assert!(check_ports("c", &b, &a).is_err());
    assert!(check_ports("c", &a[..1], &a).is_err());
}

#[test]
fn single_subckt_check() {
    assert!(check_single_subckt("c", ".subckt c A\nX0 A n\n.ends\n").is_ok());
    assert!(check_single_subckt("c", ".subckt d A\n.ends\n").is_err());
    assert!(check_single_subckt("c", ".subckt c A\n.ends\n.subckt c A\n.ends\n").is_err());
    assert!(check_single_subckt("c", ".subckt c A\n").is_err());
    assert!(check_single_subckt("c", "").is_err());
}

#[test]
fn subckt_cut_from_a_file() {
    let dir = std::env::temp_dir().join(format!("eclat_netlist_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let f = dir.join("all.spice");
    std::fs::write(&f, ".subckt a X\nX0 X n\n.ends\n.subckt ab P\n+ Q\nX0 P Q n\n.ends\n").unwrap();
    assert_eq!(kit_subckt(&f, "ab").unwrap(), ".subckt ab P\n+ Q\nX0 P Q n\n.ends\n");
    let e = kit_subckt(&f, "zz").unwrap_err();
    assert!(e.contains("zz"), "{e}");
    std::fs::write(&f, ".subckt a X\nX0 X n\n").unwrap();
    assert!(kit_subckt(&f, "a").is_err());
    std::fs::remove_dir_all(&dir).ok();
}
