//! Planted faults. Each patch in tests/faults/ is a deliberate test bug: the test
//! applies it to a copy of the source tree, builds the copy, runs it on the
//! CI spec's sample (spec/ci.toml) in the named netlist kind, and requires the
//! named gate to miss on the named item through a value outside its tolerance
//! (a gate row with pass=false and its figure past the limit), not through a
//! simulator error, and the run to fail on that row (exit 3): a miss on the
//! written files, or a select-stage miss that the file of known misses fails
//! (a new miss, or a known miss whose figure moved past the tolerance; a known
//! miss that misses again with its recorded figure is no catch).
//! The list is fixed; every fault runs every time. A fault listed as a miss
//! (and on spec/known-misses.toml, so that CI's list of unmet figures shows
//! it) prints its figures and does not fail the test when it is not caught;
//! it still fails the test when its patch does not apply or build, when its
//! run ends without a gate verdict or without the gate rows it names, and
//! when it is caught (it must then leave the list). Beside them, issue 34's
//! case (tests/fixtures/c-step-check-divided) plants a fault that no gate row
//! can show, the step check run at the rule's own step: the run must stop
//! with exit 1 (`the_step_check_at_the_rules_own_step_stops_the_run`).

mod common;

use common::{copy_tree, top};
use std::path::Path;
use std::process::Command;

/// One planted fault and what must catch it.
struct Fault {
    /// Patch file under tests/faults/.
    patch: &'static str,
    /// Cells the faulty build runs on.
    cells: &'static str,
    /// Netlist kind the faulty build runs (`--kinds`).
    kind: &'static str,
    /// Gate that must miss.
    gate: &'static str,
    /// Item of the gate row that must miss.
    item: &'static str,
    /// For a fault the gates no longer catch: why. It still runs every time;
    /// not being caught is printed as a listed miss and does not fail the
    /// test (a catch is printed too).
    listed_miss: Option<&'static str>,
}

const FAULTS: [Fault; 6] = [
    Fault {
        patch: "a-clk-q-rise-fall-swapped.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        kind: "extracted",
        listed_miss: None,
    },
    Fault {
        patch: "b-capacitance-unit-off-by-1000.patch",
        cells: "sky130_fd_sc_hd__a2bb2o_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__a2bb2o_1 B1->X",
        kind: "extracted",
        listed_miss: None,
    },
    Fault {
        patch: "c-a2bb2o-wrong-timing-sense.patch",
        cells: "sky130_fd_sc_hd__a2bb2o_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__a2bb2o_1 B1->X",
        kind: "extracted",
        listed_miss: None,
    },
    Fault {
        patch: "d-dfxtp-transistor-length-doubled.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "kit_median",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        kind: "extracted",
        listed_miss: None,
    },
    Fault {
        patch: "e-dfxtp-both-q-drivers-length-doubled.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "kit_median",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        kind: "extracted",
        listed_miss: None,
    },
    Fault {
        patch: "f-a2bb2o-plain-delays-12-percent-slow.patch",
        cells: "sky130_fd_sc_hd__a2bb2o_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__a2bb2o_1 B1->X",
        kind: "plain",
        listed_miss: None,
    },
];

/// How a fault's run ended: caught (the line printed), or not caught with
/// the named gate's figures on the named item. A run that cannot judge the
/// fault (the patch does not apply, the copy does not build, the run ends
/// without a gate verdict or without a row of the named gate on the named
/// item) is an error, listed miss or not.
enum Outcome {
    Caught(String),
    NotCaught(String),
}

fn run_fault(f: &Fault, work: &Path) -> Result<Outcome, String> {
    let tree = work.join(format!("tree-{}", f.patch.trim_end_matches(".patch")));
    copy_tree(&tree);
    let patch = top().join("tests/faults").join(f.patch);
    let text = std::fs::read_to_string(&patch).map_err(|e| format!("{}: {e}", patch.display()))?;
    if !text.lines().next().unwrap_or("").contains("deliberate test bug") {
        return Err(format!("{}: first line must say it is a deliberate test bug", f.patch));
    }
    let st = Command::new("git")
        .args(["apply", "--verbose"])
        .env("GIT_CEILING_DIRECTORIES", work)
        .arg(&patch)
        .current_dir(&tree)
        .status()
        .map_err(|e| e.to_string())?;
    if !st.success() {
        return Err(format!("{}: patch does not apply", f.patch));
    }
    let target = top().join("target/faults");
    let st = Command::new("cargo")
        .args(["build", "--release", "--offline", "--quiet"])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(&tree)
        .status()
        .map_err(|e| e.to_string())?;
    if !st.success() {
        return Err(format!("{}: faulty copy does not build", f.patch));
    }
    let run = work.join(format!("run-{}", f.patch.trim_end_matches(".patch")));
    let _ = std::fs::remove_dir_all(&run);
    let out = Command::new(target.join("release/eclat"))
        .args(["run", "--no-path", "--no-step-check", "--no-comparisons", "--kinds", f.kind, "--cells", f.cells, "--spec"])
        .arg(tree.join("spec/ci.toml"))
        .arg("--out")
        .arg(&run)
        .env("ECLAT_TEMPLATES", tree.join("templates"))
        .output()
        .map_err(|e| e.to_string())?;
    let code = out.status.code().unwrap_or(-1);
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let read = |name: &str| std::fs::read_to_string(run.join(name)).ok();
    judge_fault(f, code, read("gates.json").as_deref(), read("result.json").as_deref(), &log)
}

/// The failure lines of the file of known misses' verdict in a run's
/// result.json; an error when there is no result.json or no verdict in it.
fn known_failures(f: &Fault, result: Option<&str>, log: &str) -> Result<Vec<String>, String> {
    let text = result.ok_or_else(|| format!("{}: the run left no result.json\n{log}", f.patch))?;
    let v: serde_json::Value = serde_json::from_str(text).map_err(|e| format!("{}: result.json: {e}", f.patch))?;
    let known: Option<eclat::judge::known::KnownVerdict> =
        serde_json::from_value(v["known"].clone()).map_err(|e| format!("{}: result.json: known: {e}", f.patch))?;
    Ok(known.ok_or_else(|| format!("{}: result.json holds no verdict of the file of known misses\n{log}", f.patch))?.failures())
}

/// The verdict on a faulty run from its exit code, gates.json and
/// result.json: caught when the run failed (exit 3) with the named gate
/// missing on the named item of the named kind through a value past its limit,
/// on the written files or on the models in memory with the file of known
/// misses failing on that row (a failure line naming the gate, the kind and
/// the item); not caught when that gate's rows on the item are there and none
/// missed so; an error when the run gave no gate verdict (a code other than 0
/// or 3), no gates.json, no row of the gate on the item, or no verdict of the
/// file of known misses.
fn judge_fault(f: &Fault, code: i32, gates: Option<&str>, result: Option<&str>, log: &str) -> Result<Outcome, String> {
    // 0: all written arcs pass (a missing arc was left out and is known); 3: a
    // gate missed. Anything else is a run that could not finish: not a catch.
    if code != 0 && code != 3 {
        return Err(format!("{}: faulty run ended with code {code}, not a gate verdict:\n{log}", f.patch));
    }
    let gates = gates.ok_or_else(|| format!("{}: the run left no gates.json\n{log}", f.patch))?;
    let rows: Vec<serde_json::Value> = serde_json::from_str(gates).map_err(|e| format!("{}: gates.json: {e}", f.patch))?;
    let mine: Vec<&serde_json::Value> = rows
        .iter()
        .filter(|r| r["gate"].as_str() == Some(f.gate) && r["item"].as_str() == Some(f.item) && r["kind"].as_str() == Some(f.kind))
        .collect();
    if mine.is_empty() {
        return Err(format!("{}: the run judged no {} row on {} ({}): it cannot say whether the fault is caught\n{log}", f.patch, f.gate, f.item, f.kind));
    }
    let known_fails =
        known_failures(f, result, log)?.iter().any(|l| l.contains(f.gate) && l.contains(f.item) && l.contains(&format!(" {} ", f.kind)));
    let figure = |r: &serde_json::Value| -> Result<(f64, f64), String> {
        match (r["value"].as_f64(), r["limit"].as_f64()) {
            (Some(v), Some(l)) if v.is_finite() && l.is_finite() => Ok((v, l)),
            _ => Err(format!("{}: a {} row on {} has no finite value and limit: {r}", f.patch, f.gate, f.item)),
        }
    };
    let mut caught = None;
    for r in &mine {
        let (v, l) = figure(r)?;
        let fails_run = code == 3 && (r["judged"] == "written" || known_fails);
        if r["pass"] == serde_json::Value::Bool(false) && v > l && fails_run && caught.is_none() {
            caught = Some(format!(
                "caught: {} by {} ({}, {}) on {}: {v:.4} > limit {l} ({})",
                f.patch,
                f.gate,
                r["judged"].as_str().unwrap_or("?"),
                f.kind,
                f.item,
                r["detail"].as_str().unwrap_or("")
            ));
        }
    }
    Ok(match caught {
        Some(line) => Outcome::Caught(line),
        None => Outcome::NotCaught(
            mine.iter()
                .map(|r| format!("{} {:.4} (limit {}): {}", r["judged"].as_str().unwrap_or("?"), r["value"].as_f64().unwrap_or(f64::NAN), r["limit"], r["detail"].as_str().unwrap_or("")))
                .collect::<Vec<_>>()
                .join("; "),
        ),
    })
}

/// The planted faults listed as misses in spec/known-misses.toml (its
/// test_miss rows for this test, as the binary embeds the file), by patch.
fn listed_in_file() -> Vec<String> {
    let file = eclat::judge::known::KnownFile::embedded().unwrap_or_else(|e| panic!("{e}"));
    file.test_miss
        .iter()
        .filter_map(|t| t.test.strip_prefix("tests/planted_faults.rs ").map(|p| p.trim().to_string()))
        .collect()
}

/// Every fault listed as a miss here is on the list of unmet figures CI
/// prints (a test_miss row of spec/known-misses.toml naming its patch), and
/// the file lists no other fault of this test.
#[test]
fn listed_misses_stand_on_the_list_of_unmet_figures() {
    let mut here: Vec<String> = FAULTS.iter().filter(|f| f.listed_miss.is_some()).map(|f| f.patch.to_string()).collect();
    let mut file = listed_in_file();
    here.sort();
    file.sort();
    assert_eq!(here, file, "faults listed as misses here and test_miss rows of spec/known-misses.toml for tests/planted_faults.rs differ");
}

/// result.json of a run whose gate rows are `gates`, judged against a file of
/// known misses that lists `listed` (item, figure) rows of the fault's gate
/// and kind for spec `ci` (a partial run, as a fault's run is).
fn result_json(f: &Fault, gates: &str, listed: &[(&str, f64)]) -> String {
    use eclat::judge::known::{judge, KnownFile, KnownMiss};
    let rows: Vec<eclat::results::JudgedRow> = serde_json::from_str(gates).unwrap();
    let gate: eclat::judge::gate::Gate = serde_json::from_value(serde_json::Value::String(f.gate.into())).unwrap();
    let miss = listed
        .iter()
        .map(|(item, error)| KnownMiss { spec: "ci".into(), kind: f.kind.into(), item: item.to_string(), gate, error: *error, run: "r".into(), reason: "x".into() })
        .collect();
    serde_json::json!({ "known": judge(&KnownFile { miss, test_miss: vec![] }, "ci", &rows, true) }).to_string()
}

/// A listed miss still fails on a run that cannot judge it: no gate verdict,
/// no gates.json, no row of the named gate on the named item and kind, a
/// garbled row, no verdict of the file of known misses.
#[test]
fn a_run_without_the_gates_it_names_is_an_error_listed_miss_or_not() {
    let f = &FAULTS[3];
    let row = |pass: bool, value: f64| format!(r#"[{{"judged":"select","gate":"{}","kind":"extracted","item":"{}","value":{value},"limit":0.1,"pass":{pass},"detail":""}}]"#, f.gate, f.item);
    let res = |gates: &str| result_json(f, gates, &[]);
    assert!(matches!(judge_fault(f, 3, Some(&row(false, 0.2)), Some(&res(&row(false, 0.2))), ""), Ok(Outcome::Caught(_))));
    assert!(matches!(judge_fault(f, 0, Some(&row(true, 0.05)), Some(&res(&row(true, 0.05))), ""), Ok(Outcome::NotCaught(_))));
    // A row that fails without a value past its limit is not a catch.
    assert!(matches!(judge_fault(f, 3, Some(&row(false, 0.05)), Some(&res(&row(false, 0.05))), ""), Ok(Outcome::NotCaught(_))));
    for (code, gates) in [
        (1, Some(row(false, 0.2))),
        (101, Some(row(false, 0.2))),
        (3, None),
        (0, Some("[]".to_string())),
        (0, Some(row(true, 0.05).replace(f.item, "another arc"))),
        (0, Some(row(true, 0.05).replace("\"kind\":\"extracted\"", "\"kind\":\"plain\""))),
        (0, Some("[{".to_string())),
        (3, Some(row(false, 0.2).replace("\"value\":0.2", "\"value\":null"))),
    ] {
        assert!(judge_fault(f, code, gates.as_deref(), Some(&res(&row(false, 0.2))), "").is_err(), "code {code}, gates {gates:?}");
    }
    // No result.json, or one without the verdict of the file of known misses.
    for result in [None, Some("{}"), Some(r#"{"known":null}"#), Some("{")] {
        assert!(judge_fault(f, 3, Some(&row(false, 0.2)), result, "").is_err(), "{result:?}");
    }
}

/// A select-stage miss is a catch only when the file of known misses fails
/// the run on it: a new miss, or a known miss whose figure moved past the
/// tolerance, either way; a known miss that misses again with its recorded
/// figure is no catch, nor is a failure of the file on another item. A miss
/// on the written files is a catch by itself.
#[test]
fn a_select_miss_is_caught_only_through_a_failing_known_miss_verdict() {
    let f = &FAULTS[5];
    let tol = eclat::judge::known::FIGURE_TOLERANCE;
    let row = |judged: &str, item: &str, value: f64| {
        format!(r#"{{"judged":"{judged}","gate":"{}","kind":"{}","item":"{item}","value":{value},"limit":0.05,"pass":false,"detail":""}}"#, f.gate, f.kind)
    };
    let other = "sky130_fd_sc_hd__a2bb2o_1 B2->X";
    let gates = format!("[{},{}]", row("select", f.item, 0.119), row("select", other, 0.119));
    let judged = |listed: &[(&str, f64)]| {
        let result = result_json(f, &gates, listed);
        let code = if known_failures(f, Some(&result), "").unwrap().is_empty() { 0 } else { 3 };
        judge_fault(f, code, Some(&gates), Some(&result), "").unwrap()
    };
    // Moved worse or better past the tolerance, or not on the file: caught.
    for listed in [vec![(f.item, 0.0607), (other, 0.119)], vec![(f.item, 0.119 + 2.0 * tol), (other, 0.119)], vec![(other, 0.119)]] {
        assert!(matches!(judged(&listed), Outcome::Caught(_)), "{listed:?}");
    }
    // The known miss again, within the tolerance: not caught, also when the
    // file fails the run on another item.
    for listed in [vec![(f.item, 0.119), (other, 0.119)], vec![(f.item, 0.119 - 0.5 * tol), (other, 0.0674)], vec![(f.item, 0.119)]] {
        assert!(matches!(judged(&listed), Outcome::NotCaught(_)), "{listed:?}");
    }
    // A miss on the written files fails the run by itself.
    let written = format!("[{}]", row("written", f.item, 0.119));
    let result = result_json(f, &written, &[]);
    assert!(matches!(judge_fault(f, 3, Some(&written), Some(&result), ""), Ok(Outcome::Caught(_))));
    assert!(matches!(judge_fault(f, 0, Some(&written), Some(&result), ""), Ok(Outcome::NotCaught(_))));
}

#[test]
fn planted_faults_are_caught() {
    let work = top().join("target/fault-runs");
    std::fs::create_dir_all(&work).unwrap();
    let mut errors = Vec::new();
    for f in &FAULTS {
        match (run_fault(f, &work), f.listed_miss) {
            (Err(e), _) => errors.push(e),
            (Ok(Outcome::Caught(line)), None) => println!("{line}"),
            (Ok(Outcome::Caught(line)), Some(_)) => {
                println!("{line}");
                errors.push(format!("{}: caught though listed as a miss: take it off the list (here and in spec/known-misses.toml)", f.patch));
            }
            (Ok(Outcome::NotCaught(figures)), Some(why)) => {
                println!("listed miss (does not fail the test): {}: {why}\n  this run: {} on {}: {figures}", f.patch, f.gate, f.item)
            }
            (Ok(Outcome::NotCaught(figures)), None) => {
                errors.push(format!("{}: gate {} did not miss on {} through a value past its limit (its rows: {figures})", f.patch, f.gate, f.item))
            }
        }
    }
    assert!(errors.is_empty(), "{} of {} planted faults failed:\n{}", errors.len(), FAULTS.len(), errors.join("\n\n"));
}

/// Issue 34's case (tests/fixtures/c-step-check-divided/break.patch, a
/// deliberate test bug: the main job builds the step check's sessions from
/// the run's own spec, not the spec with its steps divided, so that every
/// checked session runs again at the step it checks). A copy of the tree
/// with the patch applied, run on one cell and one kind of the CI spec with
/// the step check on, must stop with exit 1 naming a session that did not
/// run at the divided step; the same run of the tree as it is must pass
/// that check (exit 0 or 3, a gate verdict). The copy builds into a target
/// folder of its own, apart from the planted faults'.
#[test]
fn the_step_check_at_the_rules_own_step_stops_the_run() {
    let work = top().join("target/step-check-divided");
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).unwrap();
    let tree = work.join("tree");
    copy_tree(&tree);
    let patch = top().join("tests/fixtures/c-step-check-divided/break.patch");
    let text = std::fs::read_to_string(&patch).unwrap();
    assert!(text.lines().next().unwrap_or("").contains("deliberate test bug"), "{}: first line must say it is a deliberate test bug", patch.display());
    let st = Command::new("git").args(["apply", "--verbose"]).env("GIT_CEILING_DIRECTORIES", &work).arg(&patch).current_dir(&tree).status().unwrap();
    assert!(st.success(), "{}: patch does not apply", patch.display());
    let target = top().join("target/step-check-divided-build");
    let st = Command::new("cargo").args(["build", "--release", "--offline", "--quiet"]).env("CARGO_TARGET_DIR", &target).current_dir(&tree).status().unwrap();
    assert!(st.success(), "the patched copy does not build");
    let run = |bin: &Path, templates: &Path, out: &str| {
        let o = Command::new(bin)
            .args(["run", "--no-path", "--no-comparisons", "--workers", "2", "--kinds", "plain", "--cells", "sky130_fd_sc_hd__clkbuf_4", "--spec"])
            .arg(tree.join("spec/ci.toml"))
            .arg("--out")
            .arg(work.join(out))
            .env("ECLAT_TEMPLATES", templates)
            .output()
            .unwrap();
        (o.status.code().unwrap_or(-1), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
    };
    let (code, log) = run(&target.join("release/eclat"), &tree.join("templates"), "run-patched");
    println!("step check at the rule's own step: exit {code}");
    assert_eq!(code, 1, "the patched run did not stop with exit 1:\n{log}");
    assert!(log.contains("did not run at the divided step"), "the patched run stopped, but not on the step check's steps:\n{log}");
    let (code, log) = run(Path::new(env!("CARGO_BIN_EXE_eclat")), &top().join("templates"), "run-as-is");
    assert!(code == 0 || code == 3, "the run of the tree as it is ended with exit {code}, not a gate verdict:\n{log}");
    assert!(!log.contains("did not run at the divided step"), "{log}");
}
