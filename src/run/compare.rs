//! The comparison characterizations (spec `sample.comparisons`): other netlist
//! kinds and input modes than the run's gated ones, characterized on the same
//! grids in the same pool and compared with the kit's tables, so that the
//! effect of the stress parameters and of the input drive shows arc by arc and
//! table by table. Neither gated nor written as a library, but for the
//! default netlist kind in the other input mode: its Liberty is written (all
//! arcs, unjudged) into the comparison's folder so the spine can be timed with
//! it beside the gated library.

use super::library::{self, KindInputs};
use super::StageTimer;
use crate::judge::kit_compare::arc_kit_compare;
use crate::results::{KitCompare, RunResult};
use crate::sim::characterize::Characterized;
use crate::spec::{ComparisonSpec, InputMode, Spec};
use std::path::{Path, PathBuf};

/// One comparison: its netlist kind, its input mode and the spec it runs with
/// (the run's, in that input mode).
#[derive(Debug, Clone)]
pub struct Comparison {
    /// Netlist kind.
    pub kind: String,
    /// Input mode.
    pub input: InputMode,
    /// The run's spec with `sample.input.mode` set to `input`.
    pub spec: Spec,
}

impl Comparison {
    /// "KIND, MODE input", as the report and the console name it.
    pub fn label(&self) -> String {
        format!("{}, {} input", self.kind, self.input.name())
    }

    /// The comparison's folder: `out/comparison/KIND_MODE`.
    pub fn dir(&self, out: &Path) -> PathBuf {
        out.join("comparison").join(format!("{}_{}", self.kind, self.input.name()))
    }
}

/// The run's comparisons, from the spec (`spec` carries the run's worker
/// count).
pub fn comparisons(spec: &Spec) -> Vec<Comparison> {
    spec.sample.comparisons.iter().map(|c| comparison(spec, c)).collect()
}

/// One comparison of [`comparisons`].
fn comparison(spec: &Spec, c: &ComparisonSpec) -> Comparison {
    let mut s = spec.clone();
    s.sample.input.mode = c.input;
    Comparison { kind: c.kind.clone(), input: c.input, spec: s }
}

/// The netlist kinds the comparisons need that the run's kinds do not give.
pub fn extra_kinds(comps: &[Comparison], run_kinds: &[String]) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    for c in comps {
        if !run_kinds.contains(&c.kind) && !v.contains(&c.kind) {
            v.push(c.kind.clone());
        }
    }
    v
}

/// True when the comparison's library is written for the spine's timing: the
/// spec's default netlist kind in the other input mode.
pub fn times_spine(spec: &Spec, c: &Comparison) -> bool {
    spec.sample.netlist_kinds.first() == Some(&c.kind) && c.input != spec.sample.input.mode
}

/// The kit comparison of one characterization: every arc's model (the worst
/// over its side states, as the written library takes it) against the kit
/// arc.
pub fn kit_compare(inp: &KindInputs, kind: &str, input: InputMode, gated: bool, ch: &Characterized) -> Result<KitCompare, String> {
    let arcs = library::arc_models(inp.spec, &ch.runs, inp.cells)?;
    let mut rows = Vec::new();
    for a in &arcs {
        let k = inp.kit.arc_model(&a.arc).ok_or_else(|| format!("kit Liberty has no arc {}", a.arc))?;
        rows.push(arc_kit_compare(a, &k)?);
    }
    Ok(KitCompare { kind: kind.into(), input: input.name().into(), gated, arcs: rows })
}

/// Finishes one comparison from its sessions' results: characterized.json and
/// the kit comparison in its folder, and, when it times the spine, its Liberty
/// (every arc, unjudged; checked and read back by the writer's checks). Gives
/// the library's name and the Liberty's path when written.
pub fn finish(inp: &KindInputs, c: &Comparison, ch: &Characterized, write_lib: bool, res: &mut RunResult) -> Result<Option<(String, PathBuf)>, String> {
    let t = StageTimer::start(&format!("comparison {}: kit medians", c.label()));
    let dir = c.dir(inp.out);
    std::fs::create_dir_all(&dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    super::write_json(&dir.join("characterized.json"), ch)?;
    res.kit_compare.push(kit_compare(inp, &c.kind, c.input, false, ch)?);
    let lib = if write_lib {
        let name = library::library_name(&c.spec, &format!("{}_{}", c.kind, c.input.name()));
        let path = dir.join(format!("{name}.lib"));
        library::write_unjudged(inp, &name, ch, &path)?;
        res.checks.push(format!(
            "comparison library {name} ({}): written with every arc, not gated, for the spine's timing beside the gated library",
            c.label()
        ));
        Some((name, path))
    } else {
        None
    };
    t.end(res);
    Ok(lib)
}

#[cfg(test)]
mod tests;
