//! Planted faults. Each patch in tests/faults/ is a deliberate test bug: the test
//! applies it to a copy of the source tree, builds the copy, runs it on the
//! CI spec's sample (spec/ci.toml), and requires the named gate to miss on the
//! named item through a value outside its tolerance (a gate row with
//! pass=false and its figure past the limit), not through a simulator error.
//! The list is fixed; every fault runs every time; a fault listed as a miss
//! prints its outcome and does not fail the test.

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
    /// Gate that must miss.
    gate: &'static str,
    /// Item of the gate row that must miss.
    item: &'static str,
    /// For a fault the gates no longer catch: why. It still runs every time;
    /// not being caught is printed as a listed miss and does not fail the
    /// test (a catch is printed too).
    listed_miss: Option<&'static str>,
}

const FAULTS: [Fault; 5] = [
    Fault {
        patch: "a-clk-q-rise-fall-swapped.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        listed_miss: None,
    },
    Fault {
        patch: "b-capacitance-unit-off-by-1000.patch",
        cells: "sky130_fd_sc_hd__a2bb2o_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__a2bb2o_1 B1->X",
        listed_miss: None,
    },
    Fault {
        patch: "c-a2bb2o-wrong-timing-sense.patch",
        cells: "sky130_fd_sc_hd__a2bb2o_1",
        gate: "unseen_points",
        item: "sky130_fd_sc_hd__a2bb2o_1 B1->X",
        listed_miss: None,
    },
    Fault {
        patch: "d-dfxtp-transistor-length-doubled.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "kit_median",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        listed_miss: Some(
            "with stress parameters measured from the layout, doubling the Q pull-down alone moves only the fall tables; \
             in the run that found it (planted_faults at 59878dc, ramp input) the kit median over all four tables was 5.9% \
             against the 10% limit (13.3% without stress parameters), so the kit-median gate no longer catches it; \
             fault e doubles both Q drivers",
        ),
    },
    Fault {
        patch: "e-dfxtp-both-q-drivers-length-doubled.patch",
        cells: "sky130_fd_sc_hd__dfxtp_1",
        gate: "kit_median",
        item: "sky130_fd_sc_hd__dfxtp_1 CLK->Q",
        listed_miss: None,
    },
];

fn run_fault(f: &Fault, work: &Path) -> Result<(), String> {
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
        .args(["run", "--no-path", "--no-step-check", "--no-comparisons", "--kinds", "extracted", "--cells", f.cells, "--spec"])
        .arg(tree.join("spec/ci.toml"))
        .arg("--out")
        .arg(&run)
        .env("ECLAT_TEMPLATES", tree.join("templates"))
        .output()
        .map_err(|e| e.to_string())?;
    let code = out.status.code().unwrap_or(-1);
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    // 0: all written arcs pass (a missing arc was left out); 3: a gate missed.
    // Anything else is a run that could not finish: not a catch.
    if code != 0 && code != 3 {
        return Err(format!("{}: faulty run ended with code {code}, not a gate verdict:\n{log}", f.patch));
    }
    let gates = std::fs::read_to_string(run.join("gates.json")).map_err(|e| format!("{}: no gates.json: {e}\n{log}", f.patch))?;
    let rows: Vec<serde_json::Value> = serde_json::from_str(&gates).map_err(|e| e.to_string())?;
    let hit = rows.iter().find(|r| {
        r["gate"].as_str() == Some(f.gate)
            && r["item"].as_str() == Some(f.item)
            && r["pass"] == serde_json::Value::Bool(false)
            && r["value"].as_f64().unwrap_or(0.0) > r["limit"].as_f64().unwrap_or(f64::INFINITY)
    });
    let Some(hit) = hit else {
        let figures: Vec<String> = rows
            .iter()
            .filter(|r| r["gate"].as_str() == Some(f.gate) && r["item"].as_str() == Some(f.item))
            .map(|r| format!("{} {:.4} (limit {})", r["judged"].as_str().unwrap_or("?"), r["value"].as_f64().unwrap_or(f64::NAN), r["limit"]))
            .collect();
        return Err(format!(
            "{}: gate {} did not miss on {} through a value past its limit (its rows: {})\n{log}",
            f.patch,
            f.gate,
            f.item,
            figures.join(", ")
        ));
    };
    println!(
        "caught: {} by {} ({}) on {}: {:.4} > limit {} ({})",
        f.patch,
        f.gate,
        hit["judged"].as_str().unwrap_or("?"),
        f.item,
        hit["value"].as_f64().unwrap_or(f64::NAN),
        hit["limit"],
        hit["detail"].as_str().unwrap_or("")
    );
    Ok(())
}

#[test]
fn planted_faults_are_caught() {
    let work = top().join("target/fault-runs");
    std::fs::create_dir_all(&work).unwrap();
    let mut errors = Vec::new();
    for f in &FAULTS {
        match (run_fault(f, &work), f.listed_miss) {
            (Err(e), None) => errors.push(e),
            (Err(e), Some(why)) => println!("listed miss (does not fail the test): {}: {why}\n  this run: {}", f.patch, e.lines().next().unwrap_or("")),
            (Ok(()), Some(_)) => println!("{}: caught though listed as a miss", f.patch),
            (Ok(()), None) => {}
        }
    }
    assert!(errors.is_empty(), "{} of {} planted faults not caught:\n{}", errors.len(), FAULTS.len(), errors.join("\n\n"));
}
