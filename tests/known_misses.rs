//! The file of known misses on real runs (ngspice, Magic, Netgen): a
//! select-stage miss that is not on the file fails the run (exit 3), a listed
//! one does not, and a listed item that now passes fails the run until it is
//! removed. Each run characterizes clkbuf_4 on its extracted netlist alone,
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

/// spec/ci.toml named `planted-test`, with clkbuf_4's grid cut to its corner
/// points and one unseen point, and its own limits; with `supply_v`, the
/// corner's supply set to it (the kit's Liberty, which the kit median
/// compares with, stays the 1.8 V one).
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
    for c in sample.get_mut("cells").unwrap().as_array_mut().unwrap() {
        let c = c.as_table_mut().unwrap();
        if c["name"].as_str() != Some(CELL) {
            continue;
        }
        let ends = |k: &str| {
            let a = c[k].as_array().unwrap();
            toml::Value::Array(vec![a[0].clone(), a[a.len() - 1].clone()])
        };
        let (slews, loads) = (ends("slews_ns"), ends("loads_pf"));
        c.insert("slews_ns".into(), slews);
        c.insert("loads_pf".into(), loads);
        c.insert("unseen".into(), toml::Value::Array(vec![toml::Value::Array(vec![0.08.into(), 0.3.into()])]));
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

fn known_rows(rows: &[&serde_json::Value]) -> String {
    rows.iter()
        .map(|r| {
            format!(
                "[[miss]]\nspec = \"planted-test\"\nkind = \"extracted\"\nitem = \"{}\"\ngate = \"{}\"\nerror = {}\nrun = \"tests/known_misses.rs\"\nreason = \"planted: characterized at a lower supply than the kit's Liberty\"\n\n",
                r["item"].as_str().unwrap(),
                r["gate"].as_str().unwrap(),
                r["value"].as_f64().unwrap()
            )
        })
        .collect()
}

#[test]
fn new_misses_fail_the_run_listed_ones_do_not_and_passing_ones_must_leave() {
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
