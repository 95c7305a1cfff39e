//! Unit tests of src/tools/sta/path_report.rs.

use super::*;

fn case(name: &str) -> String {
    let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/sta")
        .join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

const ALL: [(PathDelay, Edge); 4] = [
    (PathDelay::Max, Edge::Rise),
    (PathDelay::Max, Edge::Fall),
    (PathDelay::Min, Edge::Rise),
    (PathDelay::Min, Edge::Fall),
];

/// The spine's launch clock path, as every saved report gives it.
const LAUNCH_CLOCK_PINS: [&str; 6] =
    ["clk", "clk_root/A", "clk_root/X", "clk_br_launch/A", "clk_br_launch/X", "ff_launch/CLK"];
/// The capture clock path of the spine, as OpenSTA lists it.
const CAPTURE_CLOCK_PINS: [&str; 6] =
    ["clk", "clk_root/A", "clk_root/X", "clk_br_capture/A", "clk_br_capture/X", "ff_capture/CLK"];

#[test]
fn clean_report_parses() {
    let paths = parse_reports(&case("time_path_test_lib.out"), &ALL, "ff_capture/D").unwrap();
    assert_eq!(paths.len(), 4);
    let p = &paths[0];
    assert_eq!((p.path_delay, p.end_edge), (PathDelay::Max, Edge::Rise));
    let pins = |v: &[StaPoint]| v.iter().map(|x| x.pin.clone()).collect::<Vec<_>>();
    assert_eq!(pins(&p.launch_clock), LAUNCH_CLOCK_PINS);
    assert_eq!(
        pins(&p.data),
        ["ff_launch/Q", "u_logic/A1_N", "u_logic/X", "ff_capture/D"]
    );
    assert_eq!(pins(&p.capture_clock), CAPTURE_CLOCK_PINS);
    assert_eq!(p.data[0].edge, Edge::Fall);
    assert_eq!(p.data[2].edge, Edge::Rise);
    assert_eq!(p.data[2].cap, Some(0.0017));
    assert_eq!(p.data[3].cap, None);
    assert_eq!(p.launch_clock[2].slew, 0.06979);
    assert_eq!(p.data_arrival, 0.785197);
    assert_eq!(p.required, 5.190748);
    assert_eq!(p.slack, 4.40555);
    assert_eq!(p.check, -0.052467);
    assert_eq!(p.crpr, 0.0);
    assert_eq!(p.capture_edge_time, 5.0);
    assert_eq!(p.launch_edge_time, 0.0);
    for q in &paths {
        assert_eq!(q.data.last().unwrap().edge, q.end_edge);
    }
    // Min paths: hold slack is arrival minus required.
    let m = &paths[2];
    assert_eq!(m.path_delay, PathDelay::Min);
    assert!((m.slack - (m.data_arrival - m.required)).abs() < 2e-6);
}

#[test]
fn violated_report_with_net_and_fanout_parses() {
    let paths = parse_reports(
        &case("time_path_violated_net_fanout.out"),
        &[(PathDelay::Max, Edge::Rise)],
        "ff_capture/D",
    )
    .unwrap();
    let p = &paths[0];
    assert_eq!(p.slack, -0.094449);
    assert_eq!(p.data.len(), 4);
    assert_eq!(p.launch_clock.len(), 6);
    assert_eq!(p.capture_clock.len(), 6);
}

#[test]
fn broken_reports_fail() {
    for f in [
        "garbled_digit.out",
        "garbled_chars.out",
        "truncated.out",
        "no_data_arrival.out",
        "no_launch_clock.out",
        "no_capture_clock.out",
    ] {
        let r = parse_reports(&case(f), &ALL, "ff_capture/D");
        assert!(r.is_err(), "{f} parsed");
    }
}

#[test]
fn wrong_expectations_fail() {
    let t = case("time_path_test_lib.out");
    assert!(parse_reports(&t, &ALL, "ff_capture/Q").is_err());
    let swapped = [ALL[1], ALL[0], ALL[2], ALL[3]];
    assert!(parse_reports(&t, &swapped, "ff_capture/D").is_err());
    assert!(parse_reports(&t, &ALL[..3], "ff_capture/D").is_err());
    assert!(parse_reports("", &ALL, "ff_capture/D").is_err());
}

/// Rounding: a sum off by one unit of the last digit is accepted, by two is not.
#[test]
fn sum_tolerance_limits() {
    let t = case("time_path_test_lib.out");
    let one = t.replacen("0.785197 ^ u_logic/X", "0.785198 ^ u_logic/X", 1);
    assert_ne!(one, t);
    assert!(parse_reports(&one, &ALL, "ff_capture/D").is_ok());
    let two = t.replacen("0.785197 ^ u_logic/X", "0.785199 ^ u_logic/X", 1);
    assert!(parse_reports(&two, &ALL, "ff_capture/D").is_err());
}

#[test]
fn slack_sign_must_match() {
    let t = case("time_path_test_lib.out");
    let bad = t.replacen("4.405550   slack (MET)", "4.405550   slack (VIOLATED)", 1);
    assert_ne!(bad, t);
    assert!(parse_reports(&bad, &ALL, "ff_capture/D").is_err());
}

/// The five reports of time_path.tcl: four to capture D, then the capture clock.
fn want5() -> Vec<WantReport> {
    let mut w: Vec<WantReport> = ALL
        .iter()
        .map(|(d, e)| WantReport::to_pin(*d, *e, "ff_capture/D"))
        .collect();
    w.push(WantReport {
        label: "capture_clock max rise".into(),
        delay: PathDelay::Max,
        edge: Edge::Rise,
        end_pin: "dout".into(),
    });
    w
}

const ECLAT: &str = "time_path_eclat_unconstrained.out";

fn pins(v: &[StaPoint]) -> Vec<String> {
    v.iter().map(|x| x.pin.clone()).collect()
}

#[test]
fn unconstrained_report_parses() {
    let paths = parse_labeled(&case(ECLAT), &want5()).unwrap();
    assert_eq!(paths.len(), 5);
    for p in &paths {
        assert!(!p.constrained);
        assert_eq!(p.launch_edge_time, 0.0);
        assert!(p.capture_clock.is_empty());
        for v in [p.required, p.slack, p.check, p.crpr, p.capture_edge_time] {
            assert!(v.is_nan());
        }
    }
    let p = &paths[0];
    assert_eq!((p.path_delay, p.end_edge), (PathDelay::Max, Edge::Rise));
    assert_eq!(pins(&p.launch_clock), LAUNCH_CLOCK_PINS);
    assert_eq!(
        pins(&p.data),
        ["ff_launch/Q", "u_logic/B1", "u_logic/X", "ff_capture/D"]
    );
    assert_eq!(p.data_arrival, 0.786575);
    assert_eq!(p.launch_clock[0].cap, Some(0.003586));
    assert_eq!(p.data[2].slew, 0.079749);
    assert_eq!(paths[3].path_delay, PathDelay::Min);
    assert_eq!(paths[3].data.last().unwrap().edge, Edge::Fall);
    let c = &paths[4];
    assert_eq!(pins(&c.launch_clock), CAPTURE_CLOCK_PINS);
    assert_eq!(pins(&c.data), ["ff_capture/Q", "dout"]);
    assert_eq!(c.data[1].cell, "out");
}

/// Constrained paths to D (a Liberty with setup/hold arcs) beside the
/// unconstrained capture-clock report, in one run.
#[test]
fn constrained_and_unconstrained_in_one_run() {
    let paths = parse_labeled(&case("time_path_test_lib_capture.out"), &want5()).unwrap();
    for p in &paths[..4] {
        assert!(p.constrained);
        assert!(p.slack.is_finite() && p.required.is_finite());
        assert_eq!(p.capture_clock.len(), 6);
    }
    assert!(!paths[4].constrained);
    assert_eq!(pins(&paths[4].launch_clock), pins(&paths[0].capture_clock));
    // The capture edge is 5 ns later; the clock delays are the same.
    let a = paths[4].launch_clock.last().unwrap().arrival;
    let b = paths[0].capture_clock.last().unwrap().arrival;
    assert!((b - 5.0 - a).abs() < 2e-6, "{a} {b}");
}

/// The first report of the Eclat run, with `f` applied to its text.
fn first_eclat(f: impl Fn(&str) -> String) -> Result<StaPath, String> {
    let t = case(ECLAT);
    let body = t
        .split("ECLAT report max rise\n")
        .nth(1)
        .unwrap()
        .split("ECLAT end report")
        .next()
        .unwrap();
    let changed = f(body);
    parse_report(&changed, PathDelay::Max, Edge::Rise, "ff_capture/D")
}

#[test]
fn unconstrained_good_and_broken() {
    first_eclat(|b| b.to_string()).unwrap();
    // A garbled number.
    let e = first_eclat(|b| b.replacen("0.159835", "0.15g835", 1)).unwrap_err();
    assert!(e.contains("not a number"), "{e}");
    let e = first_eclat(|b| b.replacen("0.159835", "0.159845", 1)).unwrap_err();
    assert!(e.contains("garbled"), "{e}");
    // No "(Path is unconstrained)".
    let e = first_eclat(|b| b.replacen("(Path is unconstrained)\n", "", 1)).unwrap_err();
    assert!(e.contains("Path is unconstrained"), "{e}");
    let e = first_eclat(|b| b.replacen("(Path is unconstrained)", "(Path is unconstrained", 1))
        .unwrap_err();
    assert!(e.contains("Path is unconstrained"), "{e}");
    // A line after it.
    let e = first_eclat(|b| {
        b.replacen(
            "(Path is unconstrained)\n",
            "(Path is unconstrained)\n\nslack\n",
            1,
        )
    })
    .unwrap_err();
    assert!(e.contains("line after"), "{e}");
    // No data arrival time line.
    let e = first_eclat(|b| {
        b.lines()
            .filter(|l| !l.ends_with("data arrival time"))
            .map(|l| format!("{l}\n"))
            .collect()
    })
    .unwrap_err();
    assert!(e.contains("data arrival"), "{e}");
    // No separator: the report ends before it.
    let e = first_eclat(|b| {
        let mut seen = 0;
        b.lines()
            .filter(|l| {
                if is_separator(l) {
                    seen += 1;
                    return seen == 1;
                }
                true
            })
            .map(|l| format!("{l}\n"))
            .collect()
    })
    .unwrap_err();
    assert!(!e.is_empty());
    // The first row is not the clock port.
    let e = first_eclat(|b| {
        b.lines()
            .filter(|l| !l.ends_with("clk (in)"))
            .map(|l| format!("{l}\n"))
            .collect()
    })
    .unwrap_err();
    assert!(e.contains("input port") || e.contains("garbled"), "{e}");
    // Wrong end pin or edge.
    let t = case(ECLAT);
    let mut w = want5();
    w[0].end_pin = "ff_capture/Q".into();
    let e = parse_labeled(&t, &w).unwrap_err();
    assert!(e.contains("expected ff_capture/Q"), "{e}");
    let mut w = want5();
    w[4].end_pin = "ff_capture/Q".into();
    assert!(parse_labeled(&t, &w).is_err());
    let swapped = [ALL[1], ALL[0], ALL[2], ALL[3]];
    assert!(
        parse_reports(
            &t.replace("ECLAT report capture_clock", "ECLAT report x"),
            &swapped,
            "ff_capture/D"
        )
        .is_err()
    );
    let mut w = want5();
    w.swap(0, 1);
    assert!(parse_labeled(&t, &w).is_err());
    // The constrained group name with the unconstrained body, and the reverse.
    assert!(
        first_eclat(|b| b.replacen("Path Group: unconstrained", "Path Group: clk", 1)).is_err()
    );
    let c = case("time_path_test_lib.out");
    assert!(
        parse_reports(
            &c.replacen("Path Group: clk", "Path Group: unconstrained", 1),
            &ALL,
            "ff_capture/D"
        )
        .is_err()
    );
}

/// Rounding in the unconstrained form: one unit of the last digit is accepted,
/// two are not.
#[test]
fn unconstrained_sum_tolerance_limits() {
    // ff_launch/Q: 0.276649 + 0.340888 = 0.617537 as printed.
    first_eclat(|b| b.replacen("0.340888", "0.340889", 1)).unwrap();
    assert!(first_eclat(|b| b.replacen("0.340888", "0.340890", 1)).is_err());
    assert!(first_eclat(|b| b.replacen("0.340888", "0.340886", 1)).is_err());
    // The clock port's arrival starts at 0.
    assert!(
        first_eclat(|b| b.replacen(
            "0.000000    0.000000 ^ clk (in)",
            "0.000000    0.000002 ^ clk (in)",
            1
        ))
        .is_err()
    );
}

/// One row of a made-up report in OpenSTA 3.1.0's column layout (Cap, Slew,
/// Delay, Time right-aligned under the header of [`made_up_report`], then the
/// description).
fn made_up_row(cap: &str, slew: &str, delay: &str, time: &str, desc: &str) -> String {
    format!("{cap:>11}{slew:>12}{delay:>12}{time:>12} {desc}\n")
}

/// A made-up constrained max report (numbers chosen here, from no run): clock
/// clk at 0 and 2 ns, flop ffa launching, ffb/D rising at 0.3 ns, setup time
/// 0.1 ns, slack 1.6 ns. `slew_clk` is the Slew printed on the first clk (in)
/// row, `q_time` the Time printed on ffa/Q and `slack` the slack printed.
fn made_up_report(slew_clk: &str, q_time: &str, slack: &str) -> String {
    let sep = format!("{}\n", "-".repeat(87));
    let mut s = String::from(
        "Startpoint: ffa (rising edge-triggered flip-flop clocked by clk)\n\
         Endpoint: ffb (rising edge-triggered flip-flop clocked by clk)\n\
         Path Group: clk\nPath Type: max\n\n\
         \x20       Cap        Slew       Delay        Time   Description\n",
    );
    s += &sep;
    s += &made_up_row("", "", "0.000000", "0.000000", "  clock clk (rise edge)");
    s += &made_up_row("", "", "0.000000", "0.000000", "  clock source latency");
    s += &made_up_row("0.002000", slew_clk, "0.000000", "0.000000", "^ clk (in)");
    s += &made_up_row("", "0.100000", "0.000000", "0.000000", "^ ffa/CLK (cellf)");
    s += &made_up_row("0.001000", "0.050000", "0.300000", q_time, "^ ffa/Q (cellf)");
    s += &made_up_row("", "0.050000", "0.000000", "0.300000", "^ ffb/D (cellf)");
    s += &made_up_row("", "", "", "0.300000", "  data arrival time");
    s += "\n";
    s += &made_up_row("", "", "2.000000", "2.000000", "  clock clk (rise edge)");
    s += &made_up_row("", "", "0.000000", "2.000000", "  clock source latency");
    s += &made_up_row("0.002000", "0.100000", "0.000000", "2.000000", "^ clk (in)");
    s += &made_up_row("", "0.100000", "0.000000", "2.000000", "^ ffb/CLK (cellf)");
    s += &made_up_row("", "", "0.000000", "2.000000", "  clock reconvergence pessimism");
    s += &made_up_row("", "", "-0.100000", "1.900000", "  library setup time");
    s += &made_up_row("", "", "", "1.900000", "  data required time");
    s += &sep;
    s += &made_up_row("", "", "", "1.900000", "  data required time");
    s += &made_up_row("", "", "", "-0.300000", "  data arrival time");
    s += &sep;
    s += &made_up_row("", "", "", slack, "  slack (MET)");
    s
}

fn parse_made_up(text: &str) -> Result<StaPath, String> {
    parse_report(text, PathDelay::Max, Edge::Rise, "ffb/D")
}

/// The tolerance of sums and slack follows the finest number printed (6
/// decimals: 1.5e-6 ns), not the coarsest: with one token of 2 decimals in
/// the report (0.10, a slew, which no sum uses), a sum or a slack off by
/// 1e-3 ns (more than 1.5e-6, less than 1.5e-2) still fails.
#[test]
fn coarse_token_keeps_fine_tolerance() {
    let good = made_up_report("0.100000", "0.300000", "1.600000");
    let p = parse_made_up(&good).unwrap_or_else(|e| panic!("{e}\n{good}"));
    assert_eq!((p.data_arrival, p.required, p.slack), (0.3, 1.9, 1.6));
    // The coarse token alone: still read.
    let coarse = made_up_report("0.10", "0.300000", "1.600000");
    assert!(coarse.contains("        0.10    0.000000"), "{coarse}");
    parse_made_up(&coarse).unwrap_or_else(|e| panic!("{e}\n{coarse}"));
    // One unit of the sixth decimal off, with the coarse token: accepted.
    parse_made_up(&made_up_report("0.10", "0.300001", "1.600000")).unwrap();
    parse_made_up(&made_up_report("0.10", "0.300000", "1.600001")).unwrap();
    // 1e-3 off: a sum (ffa/Q's time) and the slack, each alone, with and
    // without the coarse token.
    for slew in ["0.100000", "0.10"] {
        let e = parse_made_up(&made_up_report(slew, "0.301000", "1.600000")).unwrap_err();
        assert!(e.contains("ffa/Q") && e.contains("garbled"), "{e}");
        let e = parse_made_up(&made_up_report(slew, "0.300000", "1.601000")).unwrap_err();
        assert!(e.contains("slack"), "{e}");
    }
}

/// decimals takes the finest number (the most decimals) whichever comes first.
#[test]
fn decimals_is_the_finest_in_both_orders() {
    assert_eq!(decimals("0.10 0.123456"), 6);
    assert_eq!(decimals("0.123456 0.10"), 6);
    assert_eq!(decimals("5 7"), 0);
    assert!((sum_tolerance("0.10 0.123456") - 1.5e-6).abs() < 2e-12);
    assert!((sum_tolerance("0.123456 0.10") - 1.5e-6).abs() < 2e-12);
}
