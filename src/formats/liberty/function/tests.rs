//! Unit tests of src/formats/liberty/function.rs.

use super::*;

fn pins(p: &[&str]) -> Vec<String> {
    p.iter().map(|s| s.to_string()).collect()
}
fn st(p: &[(&str, u8)]) -> SideState {
    p.iter().map(|(k, v)| (k.to_string(), *v)).collect()
}
const A2BB2O: &str = "(B1&B2) | (!A1_N&!A2_N)";

#[test]
fn a2bb2o_states_and_sense() {
    let p = pins(&["A1_N", "A2_N", "B1", "B2"]);
    let s = sensitizing_states(A2BB2O, &p, "A1_N").unwrap();
    assert_eq!(
        s,
        vec![
            st(&[("A2_N", 0), ("B1", 0), ("B2", 0)]),
            st(&[("A2_N", 0), ("B1", 0), ("B2", 1)]),
            st(&[("A2_N", 0), ("B1", 1), ("B2", 0)]),
        ]
    );
    assert_eq!(sense(A2BB2O, &p, "A1_N").unwrap(), TimingSense::NegativeUnate);
    let s = sensitizing_states(A2BB2O, &p, "B1").unwrap();
    assert_eq!(
        s,
        vec![
            st(&[("A1_N", 0), ("A2_N", 1), ("B2", 1)]),
            st(&[("A1_N", 1), ("A2_N", 0), ("B2", 1)]),
            st(&[("A1_N", 1), ("A2_N", 1), ("B2", 1)]),
        ]
    );
    assert_eq!(sense(A2BB2O, &p, "B1").unwrap(), TimingSense::PositiveUnate);
}

#[test]
fn operators_and_precedence() {
    let v = |a: u8, b: u8, c: u8| -> BTreeMap<String, u8> {
        [("A", a), ("B", b), ("C", c)].iter().map(|(k, v)| (k.to_string(), *v)).collect()
    };
    for (f, want) in [
        ("A B", [false, false, false, true]),
        ("A*B", [false, false, false, true]),
        ("A+B", [false, true, true, true]),
        ("A^B", [false, true, true, false]),
        ("(A B)'", [true, true, true, false]),
        ("!A&B | 0", [false, true, false, false]),
        ("A'|1", [true, true, true, true]),
    ] {
        let e = parse(f).unwrap();
        for (i, (a, b)) in [(0, 0), (0, 1), (1, 0), (1, 1)].iter().enumerate() {
            assert_eq!(e.eval(&v(*a, *b, 0)).unwrap(), want[i], "{f} at A={a} B={b}");
        }
    }
    // and binds tighter than or: A | B & C with A=0,B=1,C=0 is 0.
    assert!(!parse("A | B & C").unwrap().eval(&v(0, 1, 0)).unwrap());
    assert!(!parse("A | B C").unwrap().eval(&v(0, 1, 0)).unwrap());
}

#[test]
fn senses() {
    let p = pins(&["A", "B"]);
    assert_eq!(sense("A", &pins(&["A"]), "A").unwrap(), TimingSense::PositiveUnate);
    assert_eq!(sense("!(A&B)", &p, "A").unwrap(), TimingSense::NegativeUnate);
    assert_eq!(sense("A^B", &p, "A").unwrap(), TimingSense::NonUnate);
    assert_eq!(sensitizing_states("A^B", &p, "A").unwrap().len(), 2);
    assert!(sense("B", &p, "A").is_err());
}

#[test]
fn garbled_functions_fail() {
    for f in ["", "(A&B", "A&", "A # B", "A)", "&A"] {
        assert!(parse(f).is_err(), "{f:?} parsed");
    }
    assert!(sense("A&C", &pins(&["A", "B"]), "A").is_err());
    assert!(sense("A", &pins(&["A"]), "Z").is_err());
}
