//! Unit tests of src/bench.rs: the deck lines the per-point bench adds, the
//! reader of ngspice's clock lines, the goals just inside and just past each
//! limit, the efficiency arithmetic, the stage rows of result.json and the
//! markdown tables.

use super::*;
use std::collections::BTreeMap;

/// A deck shaped as the product's characterization decks (written as literals).
const DECK: &str = "* title\n.lib \"m.lib\" tt\n.control\nset num_threads=1\nforeach k 0 1\n  foreach att 1 2\n    tran $st $tst 0 $st\n    meas tran toa when v(out)=0.9 rise=1\n    echo \"RES pt=$k\" >> char.res\n    destroy all\n  end\nend\nquit\n.endc\n.end\n";

/// A log of an instrumented session: lines as ngspice 45 printed them, with
/// other lines between (written as literals from a measured log).
const LOG: &str = "\nCircuit: * title\n\nTotal elapsed time (seconds) = 5.100 \nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNo. of Data Rows : 1203\nTransient analysis time = 0.0337219\nTransient analysis time = 0.0873314\nTransient analysis time = 0.10085\nTransient analysis time = 0.117473\nTotal elapsed time (seconds) = 5.232 \n";

#[test]
fn instrument_adds_the_clock_lines_and_nothing_else() {
    let d = instrument_deck(DECK).unwrap();
    let want = "* title\n.lib \"m.lib\" tt\n.control\nrusage totalcputime\nset num_threads=1\nforeach k 0 1\n  foreach att 1 2\n    tran $st $tst 0 $st\n    rusage trantime\n    meas tran toa when v(out)=0.9 rise=1\n    echo \"RES pt=$k\" >> char.res\n    destroy all\n  end\nend\nrusage totalcputime\nquit\n.endc\n.end\n";
    assert_eq!(d, want);
}

#[test]
fn instrument_adds_a_line_after_every_tran_line() {
    let deck = DECK.replace("    destroy all\n", "    tran 1p 1n\n    destroy all\n");
    let d = instrument_deck(&deck).unwrap();
    assert_eq!(d.matches(TRANTIME_CMD).count(), 2);
    assert_eq!(d.matches(ELAPSED_CMD).count(), 2);
}

#[test]
fn instrument_refuses_a_deck_without_its_parts() {
    let no_control = DECK.replace(".control\n", "");
    assert!(instrument_deck(&no_control).unwrap_err().contains(".control"));
    let no_endc = DECK.replace(".endc\n", "");
    assert!(instrument_deck(&no_endc).unwrap_err().contains(".endc"));
    let no_tran = DECK.replace("    tran $st $tst 0 $st\n", "");
    assert!(instrument_deck(&no_tran).unwrap_err().contains("no tran"));
    let no_quit = DECK.replace("quit\n", "");
    assert!(instrument_deck(&no_quit).unwrap_err().contains("0 quit"));
    let two_quits = DECK.replace("quit\n", "quit\nquit\n");
    assert!(instrument_deck(&two_quits).unwrap_err().contains("2 quit"));
    let two_blocks = format!("{DECK}.control\n.endc\n");
    assert!(instrument_deck(&two_blocks).is_err());
    assert!(instrument_deck("").is_err());
}

#[test]
fn a_meas_tran_line_is_not_a_tran_line() {
    let no_tran = DECK.replace("    tran $st $tst 0 $st\n", "");
    // Only the meas line holds "tran" now.
    assert!(no_tran.contains("meas tran"));
    assert!(instrument_deck(&no_tran).is_err());
}

#[test]
fn zero_point_deck_quits_at_the_start_of_control() {
    let d = zero_point_deck(DECK).unwrap();
    assert!(d.contains(".control\nquit\nset num_threads=1\n"), "{d}");
    assert_eq!(d.len(), DECK.len() + "quit\n".len());
    assert!(zero_point_deck(&DECK.replace(".control\n", "")).is_err());
}

#[test]
fn the_session_log_reads() {
    let c = parse_session_log(LOG).unwrap();
    assert_eq!(c, SessionClock { start_s: 5.1, end_s: 5.232, tran_s: 0.117473, runs: 4 });
}

#[test]
fn a_log_without_two_elapsed_lines_is_an_error() {
    let one = LOG.replacen("Total elapsed time (seconds) = 5.100 \n", "", 1);
    assert!(parse_session_log(&one).unwrap_err().contains("1 lines"));
    let three = format!("{LOG}Total elapsed time (seconds) = 5.300\n");
    assert!(parse_session_log(&three).unwrap_err().contains("3 lines"));
}

#[test]
fn a_log_without_transient_lines_is_an_error() {
    let none: String = LOG.lines().filter(|l| !l.starts_with("Transient")).map(|l| format!("{l}\n")).collect();
    assert!(parse_session_log(&none).unwrap_err().contains("Transient analysis time"));
}

#[test]
fn a_garbled_number_names_its_line() {
    let bad = LOG.replace("= 0.10085", "= 0.1oo85");
    let e = parse_session_log(&bad).unwrap_err();
    assert!(e.contains("line 9") && e.contains("no number"), "{e}");
    let neg = LOG.replace("= 0.10085", "= -0.10085");
    assert!(parse_session_log(&neg).unwrap_err().contains("not a time"));
    let nan = LOG.replace("= 5.232", "= NaN");
    assert!(parse_session_log(&nan).unwrap_err().contains("not a time"));
}

#[test]
fn a_transient_time_that_falls_is_an_error() {
    // A value just below the one before fails; an equal one passes.
    let fell = LOG.replace("= 0.10085", "= 0.0873313");
    assert!(parse_session_log(&fell).unwrap_err().contains("not a sum"));
    let same = LOG.replace("= 0.10085", "= 0.0873314");
    assert_eq!(parse_session_log(&same).unwrap().runs, 4);
}

#[test]
fn an_end_before_the_start_is_an_error() {
    let back = LOG.replace("= 5.232", "= 5.099");
    assert!(parse_session_log(&back).unwrap_err().contains("before the start"));
    let same = LOG.replace("= 5.232", "= 5.100");
    assert_eq!(parse_session_log(&same).unwrap().end_s, 5.1);
}

fn rec(line: usize, pt: Option<f64>) -> Record {
    let mut values = BTreeMap::new();
    if let Some(p) = pt {
        values.insert("pt".to_string(), Some(p));
    }
    values.insert("da".to_string(), Some(1e-10));
    Record { line, values }
}

#[test]
fn session_points_counts_distinct_points() {
    let r = vec![rec(1, Some(0.0)), rec(2, Some(0.0)), rec(3, Some(1.0)), rec(4, Some(2.0))];
    assert_eq!(session_points(&r).unwrap(), 3);
    assert_eq!(session_points(&[]).unwrap(), 0);
    let missing = vec![rec(1, Some(0.0)), rec(2, None)];
    assert!(session_points(&missing).unwrap_err().contains("pt"));
}

#[test]
fn grid_in_the_products_order_and_strides() {
    let g = grid_points(&[1.0, 2.0], &[0.1, 0.2, 0.3]);
    assert_eq!(g, vec![(1.0, 0.1), (1.0, 0.2), (1.0, 0.3), (2.0, 0.1), (2.0, 0.2), (2.0, 0.3)]);
    assert_eq!(every_kth(&g, 1).unwrap(), g);
    assert_eq!(every_kth(&g, 4).unwrap(), vec![(1.0, 0.1), (2.0, 0.2)]);
    let g49 = grid_points(&[0.0; 7], &[0.0; 7]);
    assert_eq!(every_kth(&g49, 4).unwrap().len(), 13);
    assert!(every_kth(&g, 0).is_err());
    assert!(every_kth(&[], 1).is_err());
}

#[test]
fn overhead_in_percent() {
    assert_eq!(overhead_pct(1.25, 1.0).unwrap(), 25.0);
    assert_eq!(overhead_pct(1.0, 1.0).unwrap(), 0.0);
    assert!(overhead_pct(1.0, 0.0).is_err());
    assert!(overhead_pct(1.0, -1.0).is_err());
    assert!(overhead_pct(f64::NAN, 1.0).is_err());
    assert!(overhead_pct(1.0, f64::INFINITY).is_err());
}

#[test]
fn per_point_figures() {
    let p = PerPoint { points: 4, clock: SessionClock { start_s: 5.0, end_s: 6.0, tran_s: 0.8, runs: 6 }, product_wall_s: 7.2, zero_wall_s: 6.0 };
    assert!((p.cost_s() - 0.25).abs() < 1e-12);
    assert!((p.bare_s() - 0.2).abs() < 1e-12);
    assert!((p.product_cost_s() - 0.3).abs() < 1e-12);
    assert!((overhead_pct(p.cost_s(), p.bare_s()).unwrap() - 25.0).abs() < 1e-9);
}

#[test]
fn goals_just_inside_and_just_past_each_limit() {
    assert!(PER_POINT_GOAL.met(25.0));
    assert!(!PER_POINT_GOAL.met(25.0001));
    assert!(PER_POINT_GOAL.met(-3.0));
    assert!(PER_POINT_AIM.met(5.0));
    assert!(!PER_POINT_AIM.met(5.0001));
    assert!(EFFICIENCY_GOAL.met(0.8));
    assert!(!EFFICIENCY_GOAL.met(0.7999));
    assert!(SESSION_GOAL.met(10.0));
    assert!(!SESSION_GOAL.met(9.999));
    for g in [PER_POINT_GOAL, PER_POINT_AIM, EFFICIENCY_GOAL, SESSION_GOAL] {
        assert!(!g.met(f64::NAN));
    }
}

#[test]
fn goal_lines() {
    assert_eq!(SESSION_GOAL.line(12.345), "one process a point over one session, wall ratio 12.35 (goal at least 10.00): met");
    assert_eq!(PER_POINT_GOAL.line(31.0), "per-point cost over bare transient time, % 31.00 (goal at most 25.00): not met");
}

#[test]
fn speedup_and_efficiency() {
    assert_eq!(speedup(800.0, 125.0).unwrap(), 6.4);
    assert_eq!(efficiency(800.0, 8, 125.0).unwrap(), 0.8);
    assert_eq!(efficiency(800.0, 1, 800.0).unwrap(), 1.0);
    // Just past the goal's limit on the other side of T(8) = 125 s.
    assert!(!EFFICIENCY_GOAL.met(efficiency(800.0, 8, 125.02).unwrap()));
    assert!(EFFICIENCY_GOAL.met(efficiency(800.0, 8, 124.98).unwrap()));
    assert!(efficiency(800.0, 0, 100.0).is_err());
    assert!(speedup(0.0, 1.0).is_err());
    assert!(speedup(1.0, 0.0).is_err());
    assert!(speedup(f64::NAN, 1.0).is_err());
}

#[test]
fn medians() {
    assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
    assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
    assert_eq!(median(&[7.0]).unwrap(), 7.0);
    assert!(median(&[]).is_err());
    assert!(median(&[1.0, f64::NAN]).is_err());
}

#[test]
fn paired_runs_alternate() {
    let w = [1, 2, 4, 8];
    assert_eq!(paired_order(&w, 0), vec![1, 2, 4, 8]);
    assert_eq!(paired_order(&w, 1), vec![8, 4, 2, 1]);
    assert_eq!(paired_order(&w, 2), vec![1, 2, 4, 8]);
}

const RESULT: &str = r#"{"gates": [], "stage_seconds": [["tools", 0.5], ["ngspice", 100.0]], "stage_cpu_seconds": [["tools", 0.25], ["ngspice", 190.0]], "not_run": []}"#;

#[test]
fn stage_rows_of_result_json() {
    let r = stage_rows(RESULT).unwrap();
    assert_eq!(r.len(), 2);
    assert_eq!(r[1], StageRow { name: "ngspice".into(), wall_s: 100.0, cpu_s: 190.0 });
    assert_eq!(stage_totals(&r), (100.5, 190.25));
}

#[test]
fn stage_rows_refuse_a_missing_or_garbled_list() {
    let no_cpu = r#"{"stage_seconds": [["tools", 0.5]]}"#;
    assert!(stage_rows(no_cpu).unwrap_err().contains("stage_cpu_seconds"));
    let no_wall = r#"{"stage_cpu_seconds": [["tools", 0.5]]}"#;
    assert!(stage_rows(no_wall).unwrap_err().contains("stage_seconds"));
    let null_cpu = RESULT.replace("[\"ngspice\", 190.0]", "[\"ngspice\", null]");
    assert!(stage_rows(&null_cpu).unwrap_err().contains("no CPU time"));
    let renamed = RESULT.replace("[\"ngspice\", 190.0]", "[\"spice\", 190.0]");
    assert!(stage_rows(&renamed).unwrap_err().contains("\"spice\""));
    let short = RESULT.replace(", [\"ngspice\", 190.0]", "");
    assert!(stage_rows(&short).unwrap_err().contains("2 stages"));
    let empty = r#"{"stage_seconds": [], "stage_cpu_seconds": []}"#;
    assert!(stage_rows(empty).unwrap_err().contains("no stage"));
    let text = RESULT.replace("100.0", "\"100 s\"");
    assert!(stage_rows(&text).is_err());
    assert!(stage_rows(&RESULT[..40]).is_err());
}

#[test]
fn ratios_of_stages_too_short_to_time_are_not_given() {
    assert_eq!(ratio_text(0.2, 0.1), "2.00");
    assert_eq!(ratio_text(0.02, 0.0999), "-");
    assert_eq!(ratio_text(560.8, 282.6), "1.98");
    assert_eq!(ratio_text(1.0, f64::NAN), "-");
}

#[test]
fn markdown_tables() {
    let t = markdown_table(&["a", "b|c"], &[vec!["1".into(), "x|y".into()]]).unwrap();
    assert_eq!(t, "| a | b\\|c |\n|---|---|\n| 1 | x\\|y |\n");
    assert!(markdown_table(&["a", "b"], &[vec!["1".into()]]).unwrap_err().contains("row 1"));
    assert!(markdown_table(&[], &[]).is_err());
}

#[test]
fn numbers_to_three_places_or_so() {
    assert_eq!(fmt_num(123.456), "123.5");
    assert_eq!(fmt_num(5.1), "5.10");
    assert_eq!(fmt_num(0.0337), "0.0337");
    assert_eq!(fmt_num(0.00123), "0.001230");
    assert_eq!(fmt_num(f64::NAN), "NaN");
}

#[test]
fn header_names_what_made_the_figures() {
    let m = Made {
        command: "perf per-point".into(),
        commit: "abc123".into(),
        eclat_version: Some("eclat 0.1.0 (commit abc123)".into()),
        workers: "1".into(),
        nproc: 8,
        started: "2026-01-01 00:00:00".into(),
    };
    let h = header("per-point", &m);
    for want in ["# Eclat bench: per-point", "`perf per-point`", "commit: abc123", "main job: eclat 0.1.0", "workers: 1", "nproc: 8", "2026-01-01 00:00:00 UTC"] {
        assert!(h.contains(want), "{want} missing from {h}");
    }
    let h = header("x", &Made { eclat_version: None, ..m });
    assert!(!h.contains("main job"));
}
