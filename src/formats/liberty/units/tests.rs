//! Unit tests of src/formats/liberty/units.rs.

use super::*;

#[test]
fn reads_and_writes_units() {
    assert_eq!(parse_unit("1ns", "s").unwrap(), 1e-9);
    assert_eq!(parse_unit("10ps", "s").unwrap(), 10.0 * 1e-12);
    assert_eq!(parse_unit("1kohm", "ohm").unwrap(), 1e3);
    assert_eq!(parse_unit("1Mohm", "ohm").unwrap(), 1e6);
    assert_eq!(parse_unit("1mA", "A").unwrap(), 1e-3);
    assert_eq!(parse_unit("1nW", "W").unwrap(), 1e-9);
    assert_eq!(parse_unit("1V", "V").unwrap(), 1.0);
    assert!(parse_unit("1nx", "s").is_err());
    assert!(parse_unit("ns", "s").is_err());
    assert_eq!(format_unit(1e-9, "s").unwrap(), "1ns");
    assert_eq!(format_unit(1e-11, "s").unwrap(), "10ps");
    assert_eq!(format_unit(1e3, "ohm").unwrap(), "1kohm");
    assert_eq!(format_unit(1e-3, "A").unwrap(), "1mA");
    assert!(format_unit(3e-9, "s").is_none());
    assert_eq!(format_cap_unit(1e-12).unwrap(), ("1".to_string(), "pf"));
    assert_eq!(format_cap_unit(1e-15).unwrap(), ("1".to_string(), "ff"));
    assert_eq!(snap_decade(1e-9 / 1e-12), 1000.0);
    assert_eq!(snap_decade(1e-12 / 1e-9), 1e-3);
    assert_eq!(snap_decade(1.0), 1.0);
    assert_eq!(snap_decade(3.0), 3.0);
}
