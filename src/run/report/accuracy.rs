//! The report's accuracy-method sections: every characterization's kit medians
//! (gated kinds and comparisons) side by side, arc by arc and table by table,
//! with the effect of the stress parameters and of the input drive each on its
//! own; the spine stage by stage with the gate-driven and the ramp-driven
//! library; the figures against the project's goals.

use crate::judge::kit_compare::ArcKitCompare;
use crate::model::TableKind;
use crate::results::{KitCompare, PathCompare, PathResult, RunResult};
use crate::spec::Spec;
use std::fmt::Write as _;

/// The order of the netlist kinds in the tables; a kind not named comes last.
const KIND_ORDER: [&str; 4] = ["extracted_nostress", "extracted_cdl", "extracted", "plain"];

/// The characterizations in the report's order: by kind (KIND_ORDER), ramp
/// before gate.
fn ordered(kc: &[KitCompare]) -> Vec<&KitCompare> {
    let rank = |k: &KitCompare| (KIND_ORDER.iter().position(|x| *x == k.kind).unwrap_or(KIND_ORDER.len()), k.input != "ramp");
    let mut v: Vec<&KitCompare> = kc.iter().collect();
    v.sort_by_key(|k| rank(k));
    v
}

/// A column head: kind, input and whether it is gated.
fn head(k: &KitCompare) -> String {
    format!("{} {}{}", k.kind, k.input, if k.gated { " (gated)" } else { "" })
}

/// "u% (s%)" for one median pair.
fn cell(unsigned: f64, signed: f64) -> String {
    format!("{:.1}% ({:+.1}%)", 100.0 * unsigned, 100.0 * signed)
}

/// The arcs in order of first appearance.
fn arc_names(cols: &[&KitCompare]) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    for k in cols {
        for a in &k.arcs {
            if !v.contains(&a.arc) {
                v.push(a.arc.clone());
            }
        }
    }
    v
}

/// One arc's medians in one characterization.
fn find<'a>(k: &'a KitCompare, arc: &str) -> Option<&'a ArcKitCompare> {
    k.arcs.iter().find(|a| a.arc == arc)
}

/// The characterization of `kind` in `input` mode, if the run has it.
fn pick<'a>(kc: &'a [KitCompare], kind: &str, input: &str) -> Option<&'a KitCompare> {
    kc.iter().find(|k| k.kind == kind && k.input == input)
}

/// The change of the signed median of one arc from `a` to `b`, in
/// percentage points, or "-" where either lacks the arc.
fn effect(a: Option<&KitCompare>, b: Option<&KitCompare>, arc: &str) -> String {
    match (a.and_then(|k| find(k, arc)), b.and_then(|k| find(k, arc))) {
        (Some(x), Some(y)) => format!("{:+.1} pp", 100.0 * (y.signed - x.signed)),
        _ => "-".into(),
    }
}

/// The kit-median section: per arc over the four tables, then per arc and
/// table, each characterization a column; two effect columns (the signed
/// median's change from no stress parameters to the measured ones with ramp
/// input, and from ramp to gate input with the measured ones).
pub fn kit_medians(spec: &Spec, res: &RunResult) -> String {
    let mut s = String::from("## Kit medians by netlist kind and input drive\n\n");
    if res.kit_compare.is_empty() {
        let _ = writeln!(s, "No characterization was compared with the kit in this run.\n");
        return s;
    }
    let cols = ordered(&res.kit_compare);
    let _ = writeln!(
        s,
        "Each entry is the median |error| against the kit's tables at the grid points, with the signed median in brackets (model over kit, minus 1): first over all entries of an arc's four tables, then table by table. The kit-median gate holds each table's median to its limit (the table-by-table figures); the median over all entries is reported beside them and is the figure the goals judge. \"gated\" marks the libraries this run writes and gates (input mode {}); the others are comparison characterizations (spec `sample.comparisons`), reported only: neither gated nor run again by the step check. extracted: sa and sb measured from each cell's layout on every extracted device; extracted_cdl: the kit CDL netlist's sa, sb and sd on every device; extracted_nostress: as Magic writes it. The effect columns give the change of the signed median over the four tables: stress = extracted ramp minus extracted_nostress ramp; input = extracted gate minus extracted ramp.\n",
        spec.sample.input.mode.name()
    );
    let stress = (pick(&res.kit_compare, "extracted_nostress", "ramp"), pick(&res.kit_compare, "extracted", "ramp"));
    let input = (pick(&res.kit_compare, "extracted", "ramp"), pick(&res.kit_compare, "extracted", "gate"));
    let heads: Vec<String> = cols.iter().map(|k| head(k)).collect();
    let _ = writeln!(s, "| arc | {} | stress effect | input effect |", heads.join(" | "));
    let _ = writeln!(s, "|---|{}---|---|", "---|".repeat(cols.len()));
    let arcs = arc_names(&cols);
    for arc in &arcs {
        let vals: Vec<String> = cols.iter().map(|k| find(k, arc).map(|a| cell(a.unsigned, a.signed)).unwrap_or_else(|| "-".into())).collect();
        let _ = writeln!(s, "| {arc} | {} | {} | {} |", vals.join(" | "), effect(stress.0, stress.1, arc), effect(input.0, input.1, arc));
    }
    let _ = writeln!(s, "\nTable by table:\n");
    let _ = writeln!(s, "| arc | table | {} |", heads.join(" | "));
    let _ = writeln!(s, "|---|---|{}", "---|".repeat(cols.len()));
    for arc in &arcs {
        for t in TableKind::ALL {
            let vals: Vec<String> = cols
                .iter()
                .map(|k| find(k, arc).and_then(|a| a.table(t)).map(|m| cell(m.unsigned, m.signed)).unwrap_or_else(|| "-".into()))
                .collect();
            let _ = writeln!(s, "| {arc} | {} | {} |", t.liberty_name(), vals.join(" | "));
        }
    }
    let _ = writeln!(s);
    s
}

/// The eclat comparisons of one max path at one edge: the gated library's and
/// each comparison library's (named "eclat KIND, MODE input").
fn eclat_compares<'a>(p: &'a PathResult, edge: crate::model::Edge) -> Vec<&'a PathCompare> {
    p.compares
        .iter()
        .filter(|c| c.path_delay == "max" && c.end_edge == edge && (c.library == "eclat" || c.library.starts_with("eclat ")))
        .collect()
}

/// The spine stage by stage with each of Eclat's libraries side by side (the
/// gated, gate-driven one and the ramp-driven comparison), delay errors in ps
/// against ngspice; then the whole path and the capture clock from the common
/// point.
pub fn path_side_by_side(p: &PathResult) -> String {
    let mut s = String::from("## Spine path: Eclat's libraries side by side\n\n");
    for edge in [crate::model::Edge::Rise, crate::model::Edge::Fall] {
        let cs = eclat_compares(p, edge);
        let Some(first) = cs.first() else { continue };
        let _ = writeln!(s, "### max path, {} at D\n", edge.word());
        let names: Vec<String> = cs.iter().map(|c| if c.library == "eclat" { "eclat (gated)".to_string() } else { c.library.clone() }).collect();
        let _ = writeln!(s, "| from | to | stage | ngspice delay ns | {} |", names.iter().map(|n| format!("{n} error ps")).collect::<Vec<_>>().join(" | "));
        let _ = writeln!(s, "|---|---|---|---|{}", "---|".repeat(cs.len()));
        for r in first.stages.iter().chain(first.capture_clock.iter()) {
            let errs: Vec<String> = cs
                .iter()
                .map(|c| {
                    c.stages
                        .iter()
                        .chain(c.capture_clock.iter())
                        .find(|x| x.from == r.from && x.to == r.to && x.edge == r.edge)
                        .map(|x| format!("{:+.1}", 1000.0 * x.delay_err()))
                        .unwrap_or_else(|| "-".into())
                })
                .collect();
            let _ = writeln!(s, "| {} | {} {} | {} | {:.4} | {} |", r.from, r.to, r.edge.word(), r.stage, r.spice_delay, errs.join(" | "));
        }
        let whole: Vec<String> =
            cs.iter().map(|c| format!("{:+.2}%", 100.0 * (c.sta_arrival - c.spice_arrival) / c.spice_arrival)).collect();
        let cap: Vec<String> = cs
            .iter()
            .map(|c| match c.capture_clock.last() {
                Some(l) => format!("{:+.2}%", 100.0 * (l.sta_arrival - l.spice_arrival) / l.spice_arrival),
                None => "-".into(),
            })
            .collect();
        let _ = writeln!(s, "\nWhole path at D against ngspice ({:.4} ns): {}.", first.spice_arrival, pairs(&names, &whole));
        let _ = writeln!(s, "Capture clock from the common point against ngspice: {}.\n", pairs(&names, &cap));
    }
    s
}

/// "name value, name value".
fn pairs(names: &[String], vals: &[String]) -> String {
    names.iter().zip(vals).map(|(n, v)| format!("{n} {v}")).collect::<Vec<_>>().join(", ")
}

/// The stress-parameter section: every extracted device's sa and sb measured
/// from the layout beside the kit CDL's values, for each cell of the
/// run's sample (the pre-driver's cells carry theirs too; not listed).
pub fn stress_section(res: &RunResult) -> String {
    let mut s = String::from("## Stress parameters of the extracted devices

");
    if res.stress.is_empty() {
        let _ = writeln!(s, "No extracted kind with stress parameters ran in this run.\n");
        return s;
    }
    let _ = writeln!(
        s,
        "The default \"extracted\" kind writes on every extracted device its sa and sb measured from the cell's layout (Magic's .mag, each gate walked to the ends of its diffusion on either side through neighbouring fingers; a gate whose diffusion is not a rectangle is cut into slices and combined by BSIM4's rule for irregular diffusion); no sd, since every Magic-extracted device is a single finger and BSIM4 reads sd only for several. The \"extracted_cdl\" comparison writes the kit CDL netlist's values instead, the same on every device; \"extracted_nostress\" writes none. Values in um.\n"
    );
    s.push_str(&crate::sim::stress::markdown_table(&res.stress));
    let _ = writeln!(s);
    s
}

/// The input-drive section: the mode, the pre-driver, and per gated kind the
/// tunings and the largest misses of the pins' measured slews.
pub fn drive_section(spec: &Spec, res: &RunResult) -> String {
    let i = &spec.sample.input;
    let mut s = String::from("## Input drive

");
    match i.mode {
        crate::spec::InputMode::Ramp => {
            let _ = writeln!(s, "Mode ramp: every table's related pin is driven by a linear ramp whose 0-100% length is the slew over the width of the slew thresholds.\n");
            return s;
        }
        crate::spec::InputMode::Gate => {}
    }
    let _ = writeln!(
        s,
        "Mode gate: every delay and transition table's related pin, and every direct run's at unseen points, is driven by the pre-driver {} (of the kind's netlists), fed by a {} ns source ramp, with a capacitor on the pin's net tuned inside each session: characterization by bisection ({} halvings in log scale of [{}, {}] pF, both ends checked first), the direct runs by their own regula falsi within the same bracket and count. Each point's measured 20-80% slew at the pin must lie within {:.1}% of its index_1 value. The tables and the driver waveforms written (normalized_driver_waveform, one a cell, pin and edge) assume that gate-shaped input; pin capacitances are measured with ramps. The kit's index_1 point 0.01 ns is out of any kit gate's reach and not on the grids.\n",
        i.predriver.join(" -> "),
        i.source_ramp_ns,
        i.tune_halvings,
        i.tune_cap_min_pf,
        i.tune_cap_max_pf,
        100.0 * i.slew_tolerance
    );
    let _ = writeln!(s, "| kind | tunings | Cx pF (least .. greatest) | largest tuning-run miss | largest point miss | direct runs | largest direct-run miss |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for d in &res.drive {
        let _ = writeln!(
            s,
            "| {} | {} | {:.5} .. {:.4} | {:.3}% | {:.3}% | {} | {:.3}% |",
            d.kind,
            d.tunings,
            d.cx_pf.0,
            d.cx_pf.1,
            100.0 * d.tuning_miss,
            100.0 * d.point_miss,
            d.direct_rows,
            100.0 * d.direct_miss
        );
    }
    let _ = writeln!(s);
    s
}

/// The figures against the project's goals: the goals, and each figure that
/// misses one (also on the list of unmet figures).
pub fn goals_section(spec: &Spec, res: &RunResult) -> String {
    let g = &spec.goals;
    let mut s = String::from("## Figures against the project's goals\n\n");
    let _ = writeln!(
        s,
        "Goals (spec `[goals]`, tighter than the limits; they gate nothing): kit median over all entries of the four tables at most {:.0}% on every written arc of an extracted library; the spine path with Eclat's Liberty within {:.0}% of ngspice for each path_delay and edge; the capture clock from the common point within {:.0}%.\n",
        100.0 * g.kit_median_extracted,
        100.0 * g.path_edge,
        100.0 * g.capture_clock
    );
    if res.goals_missed.is_empty() {
        let _ = writeln!(s, "Every figure judged met its goal in this run.\n");
    } else {
        let _ = writeln!(s, "Not met in this run (each also on the list of unmet figures):\n");
        for r in &res.goals_missed {
            let _ = writeln!(s, "- {}: {}", r.item, r.why);
        }
        let _ = writeln!(s);
    }
    s
}

#[cfg(test)]
mod tests;
