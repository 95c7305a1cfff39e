//! The file of known misses on real runs (ngspice, Magic, Netgen): a
//! select-stage miss that is not on the file fails the run (exit 3), a listed
//! one does not, a listed one whose recorded figure lies just past the
//! tolerance from the run's does, and a listed item that now passes fails the
//! run until it is removed. Each run characterizes clkbuf_4 on its extracted netlist alone,
//! on a 2 x 2 grid with one unseen point (a spec written here from
//! spec/ci.toml), without the path, the step check or the comparisons. The
//! limits stay the CI spec's (the spec reader accepts no other value): the
//! misses are planted by characterizing at a lower supply than the kit's
//! Liberty was made at.

mod common;

use common::{run_dir, top};
use std::path::Path;
use std::process::{Command, Output};

const EXE: &str = env!("CARGO_BIN_EXE_eclat");
const CELL: &str = "sky130_fd_sc_hd__clkbuf_4";
const ARC: &str = "sky130_fd_sc_hd__clkbuf_4 A->X";

/// spec/ci.toml named `planted-test`, with clkbuf_4's grid cut to 2 x 2
/// points and one unseen point (in the middle half of both axes, as the spec
/// check asks), and its own limits; with `supply_v`, the corner's supply set
/// to it (the kit's Liberty, which the kit median compares with, stays the
/// 1.8 V one).
fn spec_text(supply_v: Option<f64>) -> String {
    let mut v: toml::Value = toml::from_str(&std::fs::read_to_string(top().join("spec/ci.toml")).unwrap()).unwrap();
    let t = v.as_table_mut().unwrap();
    t.insert("name".into(), "planted-test".into());
    if let Some(vdd) = supply_v {
        let corner = t.get_mut("corner").unwrap().as_table_mut().unwrap();
        assert_eq!(corner.insert("supply_v".into(), vdd.into()).and_then(|x| x.as_float()), Some(1.8));
    }
    let sample = t.get_mut("sample").unwrap().as_table_mut().unwrap();
    let sc = sample.get_mut("step_check").unwrap().as_table_mut().unwrap();
    sc.insert("slew_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    sc.insert("load_indices".into(), toml::Value::Array(vec![0.into(), 1.into()]));
    sc.insert("unseen_indices".into(), toml::Value::Array(vec![0.into()]));
    for c in sample.get_mut("cells").unwrap().as_array_mut().unwrap() {
        let c = c.as_table_mut().unwrap();
        if c["name"].as_str() != Some(CELL) {
            continue;
        }
        // A grid of 2 x 2 points from the CI spec's: its slews 0 and 2
        // (0.0230506 .. 0.122474 ns) and loads 0 and 2 (0.0005 .. 0.0160823
        // pF), and one unseen point in the middle of both intervals, as the
        // spec check asks. Across whole axes such a point interpolated 13 to
        // 14% off (cell_fall at (0.08 ns, 0.08 pF), cell_rise at (0.08 ns,
        // 0.005 pF)): the sample must meet the spec's own limits.
        let first_and_third = |k: &str| toml::Value::Array(c[k].as_array().unwrap()[..3].iter().step_by(2).cloned().collect());
        let (slews, loads) = (first_and_third("slews_ns"), first_and_third("loads_pf"));
        c.insert("slews_ns".into(), slews);
        c.insert("loads_pf".into(), loads);
        c.insert("unseen".into(), toml::Value::Array(vec![toml::Value::Array(vec![0.05.into(), 0.005.into()])]));
    }
    toml::to_string(&v).unwrap()
}

fn run(dir: &Path, spec: &str, known: &str, tag: &str) -> (Output, Vec<serde_json::Value>) {
    let sp = dir.join(format!("{tag}.toml"));
    std::fs::write(&sp, spec).unwrap();
    let kf = dir.join(format!("{tag}-known.toml"));
    std::fs::write(&kf, known).unwrap();
    let out = dir.join(tag);
    let o = Command::new(EXE)
        .args(["run", "--no-path", "--no-step-check", "--no-comparisons", "--kinds", "extracted", "--cells", CELL, "--workers", "4", "--spec"])
        .arg(&sp)
        .arg("--known-misses")
        .arg(&kf)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("eclat runs");
    let gates = std::fs::read_to_string(out.join("gates.json")).unwrap_or_else(|e| panic!("{tag}: no gates.json: {e}\n{}", String::from_utf8_lossy(&o.stderr)));
    (o, serde_json::from_str(&gates).unwrap())
}

/// The file of known misses listing `rows`, each with the figure `error`
/// gives for it (its index and its figure in the run).
fn known_rows_at(rows: &[&serde_json::Value], error: impl Fn(usize, f64) -> f64) -> String {
    rows.iter()
        .enumerate()
        .map(|(i, r)| {
            format!(
                "[[miss]]\nspec = \"planted-test\"\nkind = \"extracted\"\nitem = \"{}\"\ngate = \"{}\"\nerror = {}\nrun = \"tests/known_misses.rs\"\nreason = \"planted: characterized at a lower supply than the kit's Liberty\"\n\n",
                r["item"].as_str().unwrap(),
                r["gate"].as_str().unwrap(),
                error(i, r["value"].as_f64().unwrap())
            )
        })
        .collect()
}

/// The file of known misses listing `rows` with their figures in the run.
fn known_rows(rows: &[&serde_json::Value]) -> String {
    known_rows_at(rows, |_, v| v)
}

#[test]
fn new_misses_fail_the_run_listed_ones_do_not_moved_and_passing_ones_must_leave() {
    let dir = run_dir("known_misses");
    let text = |b: &[u8]| String::from_utf8_lossy(b).into_owned();
    // 1. The arc characterized at 1.5 V against the kit's 1.8 V tables (its
    // delays slower, past the kit median's 10%) and an empty file: the arc is
    // left out and its misses are new.
    let planted = spec_text(Some(1.5));
    let (o, gates) = run(&dir, &planted, "", "planted-new");
    let err = text(&o.stderr);
    assert_eq!(o.status.code(), Some(3), "{err}");
    let missed: Vec<&serde_json::Value> =
        gates.iter().filter(|r| r["judged"] == "select" && r["item"] == ARC && r["pass"] == false).collect();
    assert!(missed.iter().any(|r| r["gate"] == "kit_median"), "{gates:?}");
    for r in &missed {
        let g = r["gate"].as_str().unwrap();
        assert!(err.lines().any(|l| l.contains("NEW MISS") && l.contains(g) && l.contains(ARC)), "{g}: {err}");
    }
    // 2. The same run with those misses on the file: exit 0.
    let listed = known_rows(&missed);
    let (o, _) = run(&dir, &planted, &listed, "planted-listed");
    assert_eq!(o.status.code(), Some(0), "{}{}", text(&o.stdout), text(&o.stderr));
    let unmet = std::fs::read_to_string(dir.join("planted-listed/unmet.json")).unwrap();
    assert!(unmet.contains("\"known miss\"") && unmet.contains(ARC), "{unmet}");
    // 2b. The same run with the kit-median miss recorded just past the
    // tolerance below its figure (the miss got worse), the others as
    // measured: exit 3 on that row alone, naming the item and both figures.
    let km = missed.iter().position(|r| r["gate"] == "kit_median").unwrap();
    let tol = eclat::judge::known::FIGURE_TOLERANCE;
    let moved = known_rows_at(&missed, |i, v| if i == km { v - 1.01 * tol } else { v });
    let (o, gates) = run(&dir, &planted, &moved, "planted-moved");
    let err = text(&o.stderr);
    assert_eq!(o.status.code(), Some(3), "{}{err}", text(&o.stdout));
    let value = gates.iter().find(|r| r["judged"] == "select" && r["item"] == ARC && r["gate"] == "kit_median").unwrap()["value"].as_f64().unwrap();
    let recorded = missed[km]["value"].as_f64().unwrap() - 1.01 * tol;
    let (recorded, value) = (format!("{recorded:.6}"), format!("{value:.6}"));
    assert!(err.lines().any(|l| l.contains(ARC) && l.contains("kit_median") && l.contains(&recorded) && l.contains(&value)), "{recorded} {value}: {err}");
    assert!(err.lines().any(|l| l.starts_with("eclat run: 1 gate failures")), "{err}");
    // 3. The spec's own supply with the same file: the arc passes, and each
    // listed row fails the run until it is removed.
    let normal = spec_text(None);
    let (o, gates) = run(&dir, &normal, &listed, "normal-listed");
    let err = text(&o.stderr);
    assert!(
        gates.iter().filter(|r| r["judged"] == "select" && r["item"] == ARC).all(|r| r["pass"] == true),
        "the arc misses its own spec's limits: {gates:?}"
    );
    assert_eq!(o.status.code(), Some(3), "{err}");
    for r in &missed {
        let g = r["gate"].as_str().unwrap();
        assert!(err.lines().any(|l| l.contains("NOW PASSES") && l.contains(g) && l.contains(ARC)), "{g}: {err}");
    }
}
