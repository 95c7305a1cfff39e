//! Unit tests of src/run/provenance.rs.

use super::*;

#[test]
fn command_names_the_binary_and_its_arguments() {
    let p = current();
    let exe = portable(&std::env::current_exe().unwrap().display().to_string());
    assert!(p.command.starts_with(&exe), "{}", p.command);
    assert!(!p.command.starts_with(env!("CARGO_MANIFEST_DIR")), "{}", p.command);
    assert!(!p.line().contains("cargo run"), "{}", p.line());
    let args = ["run".to_string(), "--out".into(), "runs/a b".into(), "--cells".into(), "x,y".into()];
    assert_eq!(command_line("/t/eclat", &args), "/t/eclat run --out 'runs/a b' --cells x,y");
    assert_eq!(command_line("/t/eclat", &["it's".to_string(), String::new()]), r"/t/eclat 'it'\''s' ''");
}

#[test]
fn overrides_are_the_tool_and_template_variables_only() {
    let vars = [
        ("PATH", "/usr/bin"),
        ("ECLAT_TEMPLATES", "/tmp/t"),
        ("ECLAT_STA", "/opt/sta"),
        ("ECLAT_NGSPICE", "/opt/ngspice"),
        ("ECLAT_OTHER", "x"),
        ("PDK_ROOT", "/pdk"),
    ]
    .map(|(a, b)| (a.to_string(), b.to_string()));
    assert_eq!(overrides(vars), vec!["ECLAT_NGSPICE=/opt/ngspice", "ECLAT_STA=/opt/sta", "ECLAT_TEMPLATES=/tmp/t"]);
    for t in ["NGSPICE", "STA", "YOSYS", "MAGIC", "NETGEN", "TEMPLATES"] {
        assert!(override_names().contains(&format!("ECLAT_{t}")), "{t}");
    }
    assert!(overrides(Vec::new()).is_empty());
}

#[test]
fn utc_dates() {
    assert_eq!(utc(0), "1970-01-01 00:00:00");
    assert_eq!(utc(951_782_400), "2000-02-29 00:00:00");
    assert_eq!(utc(1_798_761_599), "2026-12-31 23:59:59");
    assert_eq!(utc(1_709_164_800 + 3_661), "2024-02-29 01:01:01");
}

#[test]
fn machine_folders_are_written_portably() {
    let f = [("/opt/pdk/", "$PDK_ROOT"), ("/tmp", "$TMPDIR")];
    assert_eq!(portable_with("/r/top/target/release/eclat run", "/r/top", &f), "target/release/eclat run");
    assert_eq!(portable_with("ECLAT_TEMPLATES=/r/top/templates", "/r/top/", &f), "ECLAT_TEMPLATES=templates");
    assert_eq!(portable_with("cannot read /opt/pdk/sky130A/x.lib", "/r/top", &f), "cannot read $PDK_ROOT/sky130A/x.lib");
    assert_eq!(portable_with("rename /tmp/a.tmp to /tmp/a", "/r/top", &f), "rename $TMPDIR/a.tmp to $TMPDIR/a");
    // A folder that only begins like the top is not the top.
    assert_eq!(portable_with("/r/topper/x", "/r/top", &f), "/r/topper/x");
    // Empty folders change nothing.
    assert_eq!(portable_with("/a/b", "", &[("", "$PDK_ROOT")]), "/a/b");
}
