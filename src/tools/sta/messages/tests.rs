//! Unit tests of src/tools/sta/messages.rs.

use super::*;

fn case(name: &str) -> String {
    let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/sta")
        .join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

#[test]
fn clean_logs_pass() {
    check_messages(&case("time_path_test_lib.out")).unwrap();
    check_messages(&case("time_path_violated_net_fanout.out")).unwrap();
    check_messages(&case("time_path_eclat_unconstrained.out")).unwrap();
    check_messages(&case("time_path_test_lib_capture.out")).unwrap();
    check_messages("ECLAT read_liberty /x.lib\n\nECLAT done\n").unwrap();
    check_messages("").unwrap();
}

#[test]
fn warning_fails() {
    let e = check_messages(&case("messages_warning.log")).unwrap_err();
    assert!(e.contains("Warning 1650"), "{e}");
    assert!(check_messages("Error: cannot read file nofile.sdf.\n").is_err());
}

#[test]
fn unknown_line_fails() {
    let e = check_messages(&case("messages_unknown.log")).unwrap_err();
    assert!(e.contains("No paths found."), "{e}");
    for bad in [
        "OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.",
        "                 0.1000    0.1000   clock network delay (propagated)",
        "Path Type: unconstrained",
        "(Path is unconstrained) ",
        " (Path is unconstrained)",
        "(Path is unconstrained).",
        "(Path is unconstrained",
        "Path is unconstrained",
        "(path is unconstrained)",
        "(Path is constrained)",
        "   0.1  0.2  0.3  0.4  0.5  0.6 ^ a/B (cell)",
        "   0.1000 ^ a/B (cell) extra",
        "0.1000 ^",
        "clk_root/X (sky130_fd_sc_hd__clkbuf_4)",
        "   0.1000   clk (net)",
        "ECLAT",
    ] {
        assert!(check_messages(bad).is_err(), "{bad:?} passed");
    }
}

#[test]
fn report_lines_classified() {
    for good in [
        "   0.0022    0.1000    0.0000    0.0000 ^ clk (in)",
        "             0.0263    0.0000    5.2782 v ff_capture/CLK (sky130_fd_sc_hd__dfxtp_1)",
        "                                 5.2237   data required time",
        "                                -0.8081   data arrival time",
        "                                 4.4155   slack (MET)",
        "                                -0.0944   slack (VIOLATED)",
        "                       5.0000    5.0000   clock clk (fall edge)",
        "                                                         clk_trunk (net)",
        "Fanout         Cap        Slew       Delay        Time   Description",
        "(Path is unconstrained)",
        "Path Group: unconstrained",
    ] {
        assert_eq!(classify_line(good), Some(LineKind::Report), "{good:?}");
    }
}
