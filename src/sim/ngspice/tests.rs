//! Unit tests of src/sim/ngspice.rs.

use super::*;

fn case(name: &str) -> String {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice").join(name);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

#[test]
fn parses_good_results() {
    let r = parse_results(&case("good.res"), "t").unwrap();
    assert_eq!(r.len(), 2);
    assert_eq!(r[0].get("pt", "t").unwrap(), 0.0);
    assert!((r[1].get("tin", "t").unwrap() - 4.5e-10).abs() < 1e-20);
}

#[test]
fn garbled_results_fail() {
    let e = parse_results(&case("garbled.res"), "cellX A->X").unwrap_err();
    assert!(e.contains("cellX A->X") && e.contains("line 2"), "{e}");
}

#[test]
fn failed_measurement_fails_with_point() {
    let r = parse_results(&case("failed_meas.res"), "t").unwrap();
    let e = r[1].get("tout", "a2bb2o_1 A1_N->X side {A2_N=0}").unwrap_err();
    assert!(e.contains("tout failed") && e.contains("pt=1") && e.contains("A1_N->X"), "{e}");
    assert!(r[0].get("tout", "t").is_ok());
    // A key absent from a line is an error even for an optional value.
    assert!(r[0].opt("nokey", "t").is_err());
    assert_eq!(r[1].opt("tout", "t").unwrap(), None);
}

#[test]
fn bad_tokens_fail() {
    assert!(parse_results("RES a=1 a=2", "t").is_err());
    assert!(parse_results("RES a=x", "t").is_err());
    assert!(parse_results("RES a", "t").is_err());
    assert!(parse_results("RES", "t").is_err());
    assert!(parse_results("RES a=nan", "t").is_err());
    assert!(parse_results("RES a=1e-9 b=", "t").is_ok());
}

// ---- The log check, on literal excerpts of ngspice-45 logs ----

/// The head of a normal session's log (a direct run's, as the full run wrote it).
const HEAD: &str = "\
Note: Compatibility modes selected: hs a


Circuit: * eclat verification, gate-shaped input: flip-flop clock arc sky130_fd_sc_hd__dfxtp_1 clk -> q

option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vpwr                                       1.8
vgnd                                         0
d                                            0
vd#branch                                    0


No. of Data Rows : 516
qend                =  1.800000e+00
qa                  =  3.312376e-10
";

/// The last line of a session that ran to its end.
const DONE: &str = "ngspice-45 done\n";

fn log(middle: &str) -> String {
    format!("{HEAD}{middle}{DONE}")
}

const DECK: &str = "/runs/sim/w0/verify.sp";

/// The control lines of a deck that computes vectors from its measurements
/// (as the characterization and direct-run decks do).
const TEXT: &str = "\
.control
  meas tran tob when v(out)=0.900000 rise=1 td=$tf0
  meas tran tb1 when v(out)=0.360000 rise=1 td=$tf0
  meas tran tb2 when v(out)=1.440000 rise=1 td=$tf0
  meas tran o1f when v(out)=0.9 fall=1 td=1e-9
  let db = tob - tinf
  let sb = tb2 - tb1
  let tb = abs(sb)
  let dl1f = o1f - tin1
  let x = d1r[$k]
.endc
";

#[test]
fn a_normal_log_passes() {
    check_log(&log(""), TEXT, DECK).unwrap();
    // A title that happens to say "warning" is the deck's own line.
    check_log(&log("").replace("Circuit: * eclat", "Circuit: * warning: eclat"), TEXT, DECK).unwrap();
}

#[test]
fn non_increasing_pwl_fails_naming_the_deck_and_the_source() {
    let l = log("Warning : voltage source vd has non-increasing PWL time points.\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n");
    let e = check_log(&l, TEXT, DECK).unwrap_err();
    assert!(e.contains("deck /runs/sim/w0/verify.sp") && e.contains("[source vd]") && e.contains("non-increasing PWL"), "{e}");
    let n = HEAD.lines().count() + 1;
    assert!(e.contains(&format!("line {n}:")), "{e}");
}

#[test]
fn each_kind_of_warning_or_error_fails_with_what_it_names() {
    let cases: [(&str, &str); 12] = [
        ("Warning: Model issue on line 4 :\n  .model nm nmos level=1 vto=0.5 xyz=1 ...\nunrecognized parameter (xyz) - ignored\n", "Model issue"),
        ("Error: no such device or model name cx\n", "[device cx]"),
        ("Error: no such parameter nosuch.\n", "no such parameter"),
        ("Error: indexing a scalar (d1r)\n  in term: d1r[1]\n\nError: Can't evaluate \"d1r[1]\"\n", "[vector d1r]"),
        ("Warning: singular matrix:  check node c\n", "[node c]"),
        ("doAnalyses: TRAN:  Timestep too small; time = 1.00035e-09, timestep = 1.25e-24: trouble with node \"b\"\ntran simulation(s) aborted\n", "[node b]"),
        ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "gmin stepping failed"),
        ("Error: Transient op failed, timestep too small\n", "timestep too small"),
        ("Warning from checkvalid: vector nosuchvec is not available or has zero length.\nError: RHS \"nosuchvec + 1\" invalid\n", "checkvalid"),
        ("warning, can't find model 'nomodel' from line\n", "can't find model"),
        ("WARNING: something else\n", "WARNING: something else"),
        ("Error: &y: no such variable.\n", "&y"),
    ];
    for (middle, want) in cases {
        let e = check_log(&log(middle), TEXT, DECK).unwrap_err();
        assert!(e.contains(DECK) && e.contains(want), "{middle:?}: {e}");
    }
}

#[test]
fn one_bad_line_among_good_ones_fails() {
    let good = "tin1                =  8.619562e-09\ntin2                =  1.689292e-08\n".repeat(50);
    let l = log(&format!("{good}Warning : voltage source vclk has non-increasing PWL time points.\n{good}"));
    let e = check_log(&l, TEXT, DECK).unwrap_err();
    assert!(e.contains("[source vclk]") && e.contains("1 warning or error line"), "{e}");
}

#[test]
fn a_failed_measurement_passes_to_the_results_reader() {
    let l = log("Error: measure  o1f  when(WHEN) : out of interval\n meas tran o1f when v(out)=0.9 fall=1 td=1e-9 failed!\nError: &o1f: no such variable.\n");
    check_log(&l, TEXT, DECK).unwrap();
    // Its echo names only the measurement that failed: another variable's is an error.
    let l = log("Error: measure  o1f  when(WHEN) : out of interval\nError: &o2f: no such variable.\n");
    assert!(check_log(&l, TEXT, DECK).unwrap_err().contains("&o2f"));
    // What follows from failed measurements in a characterization deck (a
    // wrong sense: the output does not rise after the input's fall), as the
    // log of that run printed it: the vectors computed from them are unset
    // too, through two lets (sb from tb1 and tb2, tb from sb).
    let cascade = "\
Error: measure  tob  when(WHEN) : out of interval
 meas tran tob when v(out)=0.900000 rise=1 td=1.6E-09 failed!
Error: measure  tb1  when(WHEN) : out of interval
 meas tran tb1 when v(out)=0.360000 rise=1 td=1.6E-09 failed!
Error: measure  tb2  when(WHEN) : out of interval
 meas tran tb2 when v(out)=1.440000 rise=1 td=1.6E-09 failed!
Warning from checkvalid: vector tob is not available or has zero length.
Error: RHS \"tob - tinf\" invalid
Warning from checkvalid: vector tb2 is not available or has zero length.
Error: RHS \"tb2 - tb1\" invalid
Error: &tob: no such variable.
Error: &db: no such variable.
Error: &sb: no such variable.
Warning from checkvalid: vector sb is not available or has zero length.
Error: RHS \"abs(sb)\" invalid
Warning from checkvalid: vector tb is not available or has zero length.
";
    check_log(&log(cascade), TEXT, DECK).unwrap();
    // The same lines for vectors no failed measurement left unset fail.
    for other in [
        "Warning from checkvalid: vector tin1 is not available or has zero length.\n",
        "Error: RHS \"tin1 + 1\" invalid\n",
        "Error: &dl1f: no such variable.\n",
    ] {
        let e = check_log(&log(&format!("{cascade}{other}")), TEXT, DECK).unwrap_err();
        assert!(e.contains("1 warning or error line"), "{other:?}: {e}");
    }
    // dl1f is computed from o1f: unset once o1f's measurement failed.
    check_log(&log("Error: measure  o1f  when(WHEN) : out of interval\nError: &dl1f: no such variable.\n"), TEXT, DECK).unwrap();
    // Without the deck's text, a computed vector's lines are errors.
    assert!(check_log(&log(cascade), "", DECK).is_err());
}

#[test]
fn an_empty_cut_or_missing_log_is_an_error() {
    assert!(check_log("", TEXT, DECK).unwrap_err().contains("empty"));
    assert!(check_log("\n  \n", TEXT, DECK).unwrap_err().contains("empty"));
    // The session stopped before its end: no 'done' line.
    let e = check_log(HEAD, TEXT, DECK).unwrap_err();
    assert!(e.contains(DECK) && e.contains("ends before"), "{e}");
    let e = read_log(Path::new("/nonexistent/verify.log"), DECK).unwrap_err();
    assert!(e.contains("/nonexistent/verify.log") && e.contains(DECK), "{e}");
}

#[test]
fn fine_time_joins_whole_and_fraction_of_a_picosecond() {
    // As ngspice-45 echoes x = 10.123456789e-9: floor(x*1e12) = 10123, the rest 0.456789.
    let r = parse_results("RES pt=0 t_wps=10123 t_fps=0.456789 n_wps=-5 n_fps=0.25", "t").unwrap();
    assert!((r[0].fine("t", "t").unwrap() - 10.123456789e-9).abs() < 1e-18);
    // Negative times: floor goes down, the fraction stays in [0, 1).
    assert!((r[0].fine("n", "t").unwrap() - (-4.75e-12)).abs() < 1e-24);
}

#[test]
fn fine_time_garbled_parts_fail() {
    let bad = [
        "RES pt=0 t_wps=10123.5 t_fps=0.4",   // whole part not whole
        "RES pt=0 t_wps=1.23457E+06 t_fps=0.4", // whole part past what echo prints exactly
        "RES pt=0 t_wps=10123 t_fps=1.5",     // fraction past 1
        "RES pt=0 t_wps=10123 t_fps=-0.1",    // fraction below 0
        "RES pt=0 t_wps=10123",               // fraction missing
        "RES pt=0 t_wps= t_fps=0.2",          // failed measurement
    ];
    for b in bad {
        let r = parse_results(b, "t").unwrap();
        assert!(r[0].fine("t", "cellX").is_err(), "{b}");
    }
}

#[test]
fn fine_time_that_may_have_failed() {
    let r = parse_results("RES a_wps=12 a_fps=0.5 b_wps= b_fps= c_wps=3", "t").unwrap();
    assert!((r[0].fine_opt("a", "t").unwrap().unwrap() - 12.5e-12).abs() < 1e-24);
    assert_eq!(r[0].fine_opt("b", "t").unwrap(), None);
    // A fraction missing beside a whole part, or a key not on the line, is an error.
    assert!(r[0].fine_opt("c", "t").is_err());
    assert!(r[0].fine_opt("d", "t").is_err());
}

#[test]
fn fine_crossing_and_echo_lines() {
    let m = fine_crossing("toa", "v(out)", "0.900000", "rise", 1, Some("$te2"), "  ");
    assert_eq!(
        m,
        "  meas tran toa_c when v(out)=0.900000 rise=1 td=$te2\n  set toa_r = \"$&toa_c\"\n  meas tran toa_o trig at=$toa_r targ v(out) val=0.900000 rise=1 td=$te2\n  let toa = $toa_r + toa_o"
    );
    assert!(!fine_crossing("tc2", "v(clk)", "0.9", "rise", 2, None, "").contains("td="));
    let (l, e) = fine_echo("dl1r", "d1r", "");
    assert_eq!(l, "let dl1r_w = floor(dl1r*1e12)\nlet dl1r_f = dl1r*1e12 - dl1r_w");
    assert_eq!(e, "d1r_wps=$&dl1r_w d1r_fps=$&dl1r_f");
}

/// A crossing that did not happen: the log lines of the failed `when`, the
/// echo of its missing value, the failed `trig at=` and the `let`s after it
/// (as ngspice-45 printed them for a small deck of these lines whose output
/// never fell) are let through by the log check (the results reader then
/// reports the empty value), and a real error beside them is not.
#[test]
fn a_failed_fine_crossing_passes_to_the_results_reader() {
    let mut deck = String::from("* t\n.control\n");
    deck.push_str(&fine_crossing("tob", "v(out)", "0.9", "fall", 1, Some("$te3"), ""));
    let (l, _) = fine_echo("tob", "tob", "");
    deck.push_str(&format!("\n{l}\n.endc\n"));
    let middle = "Error: measure  tob_c  when(WHEN) : out of interval
 meas tran tob_c when v(out)=0.9 fall=1 td=1.6E-09 failed!

Error: &tob_c: no such variable.

Error: measure  tob_o  trig(TRIG) : bad syntax. equal sign missing ?
 meas tran tob_o trig at= targ v(out) val=0.9 fall=1 td=1.6E-09 failed!

PPerror: syntax error in line segment
    + tob_o
near
      tob_o
Error: RHS \" + tob_o\" invalid
Warning from checkvalid: vector tob is not available or has zero length.
Error: RHS \"floor(tob*1e12)\" invalid
Warning from checkvalid: vector tob is not available or has zero length.
Error: RHS \"tob*1e12 - tob_w\" invalid
Error: &tob_w: no such variable.
Error: &tob_f: no such variable.
";
    check_log(&log(middle), &deck, "d.sp").unwrap();
    let e = check_log(&log(&format!("{middle}Error: no such device or model name cx\n")), &deck, "d.sp").unwrap_err();
    assert!(e.contains("device cx"), "{e}");
}

#[test]
fn ngspice_hints_survive_every_cut_whatever_the_paths() {
    use crate::tools::hint::tests::{check_every_cut, check_other_way_cut, garbage, path_of, LENGTHS};
    for n in LENGTHS {
        let (exe, log, run) = (path_of(n, "fake-ngspice"), path_of(n, "char.log"), path_of(n, "run"));
        let m = not_its_log(&exe, Path::new(&log), &garbage());
        let what = "wrote a log with no line of ngspice's own in it (no 'Circuit:' line, no 'ngspice-NN done' line)";
        check_every_cut(&m, "ngspice", &exe, what, "Its log begins: garbage 0 yyy", &run);
        check_other_way_cut(&m, "ngspice", &exe, what, &run);
        let m = wrote_no_log(&exe, Path::new(&log), &garbage());
        let what = "exited 0 but wrote no ngspice log /tmp/folder-0";
        check_every_cut(&m, "ngspice", &exe, what, "It printed: garbage 0 yyy", &run);
        check_other_way_cut(&m, "ngspice", &exe, what, &run);
    }
}
