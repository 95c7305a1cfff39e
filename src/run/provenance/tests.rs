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
    assert_eq!(command_line("target/release/eclat", &args), "target/release/eclat run --out 'runs/a b' --cells x,y");
    assert_eq!(command_line("target/release/eclat", &["it's".to_string(), String::new()]), r"target/release/eclat 'it'\''s' ''");
}

#[test]
fn overrides_are_the_tool_and_template_variables_only() {
    // Values as a user gives them: folders relative to the repo.
    let vars = [
        ("PATH", "bin"),
        ("ECLAT_TEMPLATES", "runs/templates"),
        ("ECLAT_STA", "runs/bin/sta"),
        ("ECLAT_NGSPICE", "runs/bin/ngspice"),
        ("ECLAT_OTHER", "x"),
        ("PDK_ROOT", "runs/pdk"),
    ]
    .map(|(a, b)| (a.to_string(), b.to_string()));
    assert_eq!(overrides(vars), vec!["ECLAT_NGSPICE=runs/bin/ngspice", "ECLAT_STA=runs/bin/sta", "ECLAT_TEMPLATES=runs/templates"]);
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
    // The folders of this machine: the source tree, $PDK_ROOT and the temp
    // folder, each read from where it is set, never written as a literal.
    let top = env!("CARGO_MANIFEST_DIR");
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let tmp = std::env::temp_dir().display().to_string();
    let f = [(pdk.as_str(), "$PDK_ROOT"), (tmp.as_str(), "$TMPDIR")];
    assert_eq!(portable_with(&format!("{top}/target/release/eclat run"), top, &f), "target/release/eclat run");
    assert_eq!(portable_with(&format!("ECLAT_TEMPLATES={top}/templates"), &format!("{top}/"), &f), "ECLAT_TEMPLATES=templates");
    assert_eq!(portable_with(&format!("cannot read {pdk}/sky130A/x.lib"), top, &f), "cannot read $PDK_ROOT/sky130A/x.lib");
    assert_eq!(portable_with(&format!("rename {tmp}/a.tmp to {tmp}/a"), top, &f), "rename $TMPDIR/a.tmp to $TMPDIR/a");
    // A folder that only begins like the top is not the top (no other
    // folder given: the tree may itself lie in the temp folder).
    assert_eq!(portable_with(&format!("{top}per/x"), top, &[]), format!("{top}per/x"));
    // Empty folders change nothing.
    assert_eq!(portable_with("a/b", "", &[("", "$PDK_ROOT")]), "a/b");
    // portable() uses the same folders.
    assert_eq!(portable(&format!("{top}/src and {pdk}/sky130A")), "src and $PDK_ROOT/sky130A");
}
