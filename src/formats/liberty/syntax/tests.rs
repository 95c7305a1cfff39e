//! Unit tests of src/formats/liberty/syntax.rs.

use super::*;

#[test]
fn parses_all_forms() {
    let t = "library (x) {\n  define(a, cell, string);\n  time_unit : \"1ns\" ;\n  /* c\n omment */ cap (1.0, \"pf\");\n  g (\"n\") {\n    values(\"1, 2\", \\\n \"3, 4\");\n    s : top\n  }\n}\n";
    let g = parse_groups(t, "t.lib").unwrap();
    assert_eq!(g.args, vec!["x"]);
    assert_eq!(g.complex("define").unwrap().0, &["a", "cell", "string"]);
    assert_eq!(g.simple("time_unit"), Some(("1ns", 3)));
    assert_eq!(
        g.complex("cap"),
        Some((&["1.0".to_string(), "pf".to_string()][..], 5))
    );
    let sub = g.groups_of("g").next().unwrap();
    assert_eq!(sub.line, 6);
    assert_eq!(sub.complex("values").unwrap().0, &["1, 2", "3, 4"]);
    assert_eq!(sub.simple("s"), Some(("top", 9)));
}

fn err_line(t: &str) -> usize {
    let e = parse_groups(t, "bad.lib").unwrap_err();
    assert_eq!(e.file, "bad.lib");
    assert!(e.to_string().starts_with("bad.lib: line "), "{e}");
    e.line.unwrap()
}

#[test]
fn garbled_lines_name_their_line() {
    assert_eq!(err_line("library (x) {\n a : b;\n c d e;\n}\n"), 3);
    assert_eq!(err_line("library (x) {\n a : b;\n g (\"x\" {\n}\n}\n"), 3);
    assert_eq!(err_line("library (x) {\n a : \"b;\n}\n"), 2);
    assert_eq!(err_line("library (x) {\n a : ;\n}\n"), 2);
    assert_eq!(err_line("library (x) {\n a : b;\n /* open\n\n}\n"), 3);
    assert_eq!(err_line("library (x) {\n a \\ b;\n}\n"), 2);
    assert_eq!(err_line("library (x) {\n a : b;\n}\n}\n"), 4);
    assert_eq!(err_line("library (x) {\n a (1, 2) c;\n}\n"), 2);
}

#[test]
fn a_second_token_after_a_simple_value_is_an_error_on_its_line() {
    // A value without its ';' may end its line; a second token on the same
    // line is an error there (line 2), not at the next line's token.
    let e = parse_groups("library (x) {\n a : b c\n d : e;\n}\n", "bad.lib").unwrap_err();
    assert_eq!(e.line, Some(2), "{e}");
    assert!(e.message.contains("attribute a: expected ';' after one value, found"), "{e}");
    // Two attributes on one line without the ';' between them.
    let e = parse_groups("library (x) {\n a : b c : d;\n}\n", "bad.lib").unwrap_err();
    assert_eq!(e.line, Some(2), "{e}");
    assert!(e.message.contains("attribute a: expected ';'"), "{e}");
    // The value ending its line is read, and the next line's attribute too.
    let g = parse_groups("library (x) {\n a : b\n d : e;\n}\n", "ok.lib").unwrap();
    assert_eq!((g.simple("a"), g.simple("d")), (Some(("b", 2)), Some(("e", 3))));
}

#[test]
fn truncated_file_names_open_group() {
    let e = parse_groups("library (x) {\n cell (a) {\n  area : 1;\n", "cut.lib").unwrap_err();
    assert_eq!(e.line, Some(4));
    assert!(e.message.contains("cell (a) opened at line 2"), "{e}");
}
