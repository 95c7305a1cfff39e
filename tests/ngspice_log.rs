//! Real ngspice runs of small decks through the library's runner (need
//! ngspice and $PDK_ROOT for the kit's spinit; a missing one fails): a deck
//! whose PWL source goes back in time fails the session, naming the deck and
//! the source, while the same deck with its time points in order passes and
//! gives its number; an `alter` of a device the deck does not have fails too.

mod common;
use eclat::sim::ngspice::{prepare_dir, run_deck};

/// An RC deck whose source `v1` holds `pwl` (ns, V) and whose control block
/// runs `alter_line` (may be empty) before the transient, then writes the
/// time (s) the capacitor crosses 0.5 V to `d.res`.
fn deck(pwl: &str, alter_line: &str) -> String {
    format!(
        "* eclat test deck: one RC stage\nv1 a 0 pwl({pwl})\nr1 a b 1k\nc1 b 0 1p\n.control\n{alter_line}\ntran 10p 6n\nmeas tran t50 when v(b)=0.5 rise=1\necho \"RES t50=$&t50\" >> d.res\nquit\n.endc\n.end\n"
    )
}

#[test]
fn a_backwards_pwl_fails_the_session_naming_deck_and_source() {
    let spec = common::spec(1);
    let dir = common::run_dir("ngspice_log_pwl");
    prepare_dir(&spec, &dir).unwrap();
    // Time points in order: the session passes; the step at 1 ns into 1k and
    // 1 pF (a 1 ns time constant) crosses 0.5 V ln(2) ns later.
    let recs = run_deck(&dir, "d", &deck("0 0 1n 0 1.001n 1 6n 1", ""), "rc ok").unwrap();
    let t = recs[0].get("t50", "rc ok").unwrap();
    let want = 1.0005e-9 + 1e-9 * std::f64::consts::LN_2;
    assert!((t - want).abs() < 0.02e-9, "{t} against {want}");
    // The same deck with its third time point before the second: ngspice
    // warns and goes on (exit 0, a number in the results file); the session fails.
    let e = run_deck(&dir, "d", &deck("0 0 1n 0 0.9n 1 6n 1", ""), "rc backwards").unwrap_err();
    assert!(e.starts_with("rc backwards: deck ") && e.contains("d.sp") && e.contains("[source v1]") && e.contains("non-increasing PWL"), "{e}");
    let res = std::fs::read_to_string(dir.join("d.res")).unwrap();
    assert!(res.starts_with("RES t50=") && res.trim().len() > "RES t50=".len(), "ngspice wrote a number for the backwards deck: {res:?}");
    // Set by `alter`, as the decks set their sources.
    let e = run_deck(&dir, "d", &deck("0 0 1n 0", "alter @v1[pwl] = [ 0 0 2n 0 1.5n 1 6n 1 ]"), "rc alter").unwrap_err();
    assert!(e.contains("[source v1]"), "{e}");
}

#[test]
fn an_alter_of_a_missing_device_fails_the_session() {
    let spec = common::spec(1);
    let dir = common::run_dir("ngspice_log_alter");
    prepare_dir(&spec, &dir).unwrap();
    let e = run_deck(&dir, "d", &deck("0 0 1n 0 1.001n 1 6n 1", "alter cx = 2p"), "rc alter cx").unwrap_err();
    assert!(e.contains("[device cx]") && e.contains("no such device"), "{e}");
}
