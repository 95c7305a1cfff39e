//! Unit test of the embedded file of known misses against spec/ci.toml: in
//! each netlist kind CI writes, at least one timing arc is no listed miss, so
//! that CI's accuracy gates judge a model of every kind (issue 26: with every
//! plain timing arc a listed miss, a 12% error planted in plain models passed
//! CI).

use super::*;
use crate::spec::{CellSpec, Spec};

/// The timing arcs of a cell as the gate rows name them: `CLK->Q` for a
/// flip-flop's clock and each output, each input to each output otherwise.
fn arcs(c: &CellSpec) -> Vec<String> {
    let related: Vec<&String> = match &c.clock {
        Some(clk) => vec![clk],
        None => c.inputs.iter().collect(),
    };
    related.iter().flat_map(|r| c.outputs.iter().map(move |o| format!("{} {r}->{o}", c.name))).collect()
}

/// The timing arcs of `spec` in `kind` that no row of `file` lists for the
/// spec: neither the arc itself, nor its cell through a capacitance miss
/// (which leaves the whole cell out).
fn judged_arcs(spec: &Spec, file: &KnownFile, kind: &str) -> Vec<String> {
    let rows: Vec<&KnownMiss> = file.miss.iter().filter(|m| m.spec == spec.name && m.kind == kind).collect();
    let cells_out: BTreeSet<&str> =
        rows.iter().filter(|m| m.gate == Gate::IndependentCap).filter_map(|m| m.item.split_whitespace().next()).collect();
    let arcs_out: BTreeSet<&str> = rows.iter().filter(|m| m.gate != Gate::IndependentCap).map(|m| m.item.as_str()).collect();
    spec.sample
        .cells
        .iter()
        .filter(|c| !cells_out.contains(c.name.as_str()))
        .flat_map(arcs)
        .filter(|a| !arcs_out.contains(a.as_str()))
        .collect()
}

fn ci_spec() -> Spec {
    toml::from_str(include_str!("../../../spec/ci.toml")).unwrap()
}

#[test]
fn ci_judges_a_timing_arc_of_each_kind_that_is_no_listed_miss() {
    let ci = ci_spec();
    let file = KnownFile::embedded().unwrap();
    for kind in &ci.sample.netlist_kinds {
        assert!(!judged_arcs(&ci, &file, kind).is_empty(), "CI's {kind} kind: every timing arc is a listed miss or its cell is left out");
    }
}

#[test]
fn a_kind_whose_every_arc_is_listed_has_none_judged() {
    let ci = ci_spec();
    let row = |item: &str, gate: Gate| KnownMiss {
        spec: "ci".into(),
        kind: "plain".into(),
        item: item.into(),
        gate,
        error: 0.07,
        run: "test".into(),
        reason: "test".into(),
    };
    let mut file = KnownFile {
        miss: vec![
            row("sky130_fd_sc_hd__clkbuf_4 A capacitance", Gate::IndependentCap),
            row("sky130_fd_sc_hd__dfxtp_1 CLK->Q", Gate::KitMedian),
            row("sky130_fd_sc_hd__a2bb2o_1 A1_N->X", Gate::Unseen),
            row("sky130_fd_sc_hd__a2bb2o_1 A2_N->X", Gate::Unseen),
            row("sky130_fd_sc_hd__a2bb2o_1 B1->X", Gate::Unseen),
        ],
        test_miss: vec![],
    };
    // One arc left unlisted: it alone is judged.
    assert_eq!(judged_arcs(&ci, &file, "plain"), vec!["sky130_fd_sc_hd__a2bb2o_1 B2->X".to_string()]);
    // The extracted kind lists nothing: all six arcs are judged.
    assert_eq!(judged_arcs(&ci, &file, "extracted").len(), 6);
    // Every arc listed: none is judged.
    file.miss.push(row("sky130_fd_sc_hd__a2bb2o_1 B2->X", Gate::KitMedian));
    assert!(judged_arcs(&ci, &file, "plain").is_empty());
    // Rows of another spec count for nothing.
    for m in &mut file.miss {
        m.spec = "eclat".into();
    }
    assert_eq!(judged_arcs(&ci, &file, "plain").len(), 6);
}
