//! One netlist kind, stage by stage: netlists (extraction and LVS for the
//! extracted kind, [`netlists`]); the kind's ngspice sessions as pool tasks
//! ([`sim_tasks`]: characterization, and the direct runs at unseen points and
//! of pin capacitance; the main job runs every session of a run in one pool);
//! then [`finish_kind`]: models (worst over side states), the gates on the
//! models in memory and the select step (what misses is left out), the written
//! Liberty, the gates run again on the models read back from it, the kit's pin
//! capacitances, the tightness table, which paths of the spine the written
//! library can time, and the tools' reads. Each stage is a function of one job
//! that passes plain data to the next.

use super::StageTimer;
use crate::formats::liberty::Library;
use crate::formats::netlist::NetlistKind;
use crate::judge::coverage::PathNeeds;
use crate::judge::gate::{self, GateRow, UnseenLimit};
use crate::judge::select::{self, Selection};
use crate::judge::unmet::Unmet;
use crate::judge::unseen::{tightness_table, unseen_values};
use crate::model::{ArcId, ArcModel, ArcRun, CellModel, LibraryModel, PinCap, TimingType};
use crate::results::{Judged, JudgedRow, LibraryResult, RunResult};
use crate::sim::characterize::{self, Characterized};
use crate::sim::pool::Task;
use crate::sim::verify::{self, VerifyPoint};
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The library name Eclat writes for a kind.
pub fn library_name(spec: &Spec, kind: &str) -> String {
    format!("eclat_{}_{}_{}", spec.kit.library.trim_start_matches("sky130_fd_sc_"), kind, spec.corner.name)
}

/// What one kind's stages share: the spec (its worker count is the run's), the
/// kit Liberty (header values and the reference tables), the cells, the arcs
/// each path of the spine needs, and the run folder.
pub struct KindInputs<'a> {
    /// The specification.
    pub spec: &'a Spec,
    /// The kit Liberty, read.
    pub kit: &'a Library,
    /// The cells to run.
    pub cells: &'a [String],
    /// The arcs each path of the spine needs (for the timing coverage).
    pub needs: &'a [PathNeeds],
    /// The run folder (the kind's files go to `out/<kind>/`).
    pub out: &'a Path,
}

/// A kind's simulation netlists by cell.
pub type Netlists = BTreeMap<String, PathBuf>;

/// The direct ngspice runs behind the unseen-points and independent
/// capacitance gates.
#[derive(Debug, Clone, Default)]
pub struct DirectRuns {
    /// Direct runs at the unseen points, by arc.
    pub points: BTreeMap<ArcId, Vec<VerifyPoint>>,
    /// The independent capacitance run of every input pin.
    pub caps: Vec<PinCap>,
}

/// A written input pin's capacitances: rise_capacitance and fall_capacitance,
/// and the `capacitance` attribute (pF).
#[derive(Debug, Clone, PartialEq)]
pub struct PinWritten {
    /// Cell, pin, rise_capacitance and fall_capacitance.
    pub cap: PinCap,
    /// The `capacitance` attribute.
    pub capacitance: f64,
}

impl PinWritten {
    /// A model's pin as the writer writes it (`capacitance` is the mean of rise
    /// and fall, [`PinCap::capacitance`]).
    pub fn from_model(p: &PinCap) -> PinWritten {
        PinWritten { cap: p.clone(), capacitance: p.capacitance() }
    }
}

/// Netlists stage of a kind: its simulation netlists under `out/<kind>/`
/// (extraction and LVS for the extracted kind, the kit subcircuit for the
/// plain kind); one check line each.
pub fn netlists(inp: &KindInputs, kind_name: &str, res: &mut RunResult) -> Result<Netlists, String> {
    let kind = NetlistKind::from_name(kind_name)?;
    let dir = inp.out.join(kind_name);
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;
    let t = StageTimer::start(&format!("{kind_name}: netlists (extract, LVS)"));
    let nets = netlists_stage(inp, kind, &dir, res)?;
    t.end(res);
    Ok(nets)
}

/// The netlists of [`netlists`] in `dir`: the cells' and the pre-driver's
/// (spec `sample.input.predriver`, which any characterization in the gate
/// mode instantiates; made for every kind, so that a comparison in the other
/// mode finds them too).
fn netlists_stage(inp: &KindInputs, kind: NetlistKind, dir: &Path, res: &mut RunResult) -> Result<Netlists, String> {
    let mut cells: Vec<String> = inp.cells.to_vec();
    for c in &inp.spec.sample.input.predriver {
        if !cells.contains(c) {
            cells.push(c.clone());
        }
    }
    let (nets, stress) = crate::sim::netlists::prepare_with_stress(inp.spec, kind, &cells, dir)?;
    if res.stress.is_empty() {
        res.stress = stress.into_iter().filter(|c| inp.cells.contains(&c.cell)).collect();
    }
    for n in &nets {
        res.checks.push(match kind {
            NetlistKind::Extracted => format!("LVS {}: extracted netlist matches the kit netlist (netgen); sa, sb measured from the layout on every device", n.cell),
            NetlistKind::ExtractedCdl => format!("LVS {}: extracted netlist matches the kit netlist (netgen); the kit CDL's sa, sb, sd on every device", n.cell),
            NetlistKind::ExtractedNostress => format!("LVS {}: extracted netlist matches the kit netlist (netgen); no stress parameters", n.cell),
            NetlistKind::Plain => format!("plain netlist {}: kit subcircuit, ports in kit order", n.cell),
        });
    }
    let by_cell: Netlists = crate::sim::netlists::paths_by_cell(&nets);
    for c in inp.cells {
        if !by_cell.contains_key(c) {
            return Err(format!("netlists: no netlist for {c}"));
        }
    }
    Ok(by_cell)
}

/// The pre-driver chain of the spec's `sample.input.predriver` with the kind's
/// netlists `nets` (ports read from each netlist) and the kit Liberty's pins
/// and functions.
pub fn predriver(inp: &KindInputs, nets: &Netlists) -> Result<crate::sim::predriver::Predriver, String> {
    let cells = &inp.spec.sample.input.predriver;
    let mut ports = BTreeMap::new();
    for c in cells {
        let f = nets.get(c).ok_or_else(|| format!("pre-driver cell {c}: no netlist"))?;
        ports.insert(c.clone(), crate::formats::netlist::file_ports(f, c)?);
    }
    crate::sim::predriver::build(cells, inp.kit, nets, &ports)
}

/// The pre-driver chain when the spec's input mode is gate, None for ramp.
pub fn drive(inp: &KindInputs, nets: &Netlists) -> Result<Option<crate::sim::predriver::Predriver>, String> {
    match inp.spec.sample.input.mode {
        crate::spec::InputMode::Gate => Ok(Some(predriver(inp, nets)?)),
        crate::spec::InputMode::Ramp => Ok(None),
    }
}

/// The cells' specs paired with their netlists.
pub fn cell_netlists<'a>(spec: &'a Spec, cells: &[String], nets: &Netlists) -> Result<Vec<(&'a crate::spec::CellSpec, PathBuf)>, String> {
    cells
        .iter()
        .map(|c| {
            let cs = spec.cell(c).ok_or_else(|| format!("cell {c} is not in the sample"))?;
            let nl = nets.get(c).ok_or_else(|| format!("no netlist for {c}"))?;
            Ok((cs, nl.clone()))
        })
        .collect()
}

/// The timing type of a cell's delay arcs.
fn timing_type_of(spec: &Spec, id: &ArcId) -> Result<TimingType, String> {
    let cs = spec.cell(&id.cell).ok_or_else(|| format!("{id}: cell not in the sample"))?;
    Ok(if cs.is_flop() { TimingType::RisingEdge } else { TimingType::Combinational })
}

/// Runs grouped by arc, for the arcs `keep` keeps.
fn runs_by_arc(runs: &[ArcRun], keep: impl Fn(&ArcId) -> bool) -> BTreeMap<ArcId, Vec<ArcRun>> {
    let mut by_arc: BTreeMap<ArcId, Vec<ArcRun>> = BTreeMap::new();
    for r in runs.iter().filter(|r| keep(&r.arc)) {
        by_arc.entry(r.arc.clone()).or_default().push(r.clone());
    }
    by_arc
}

/// The model of each arc: the worst over its side states.
pub fn arc_models(spec: &Spec, runs: &[ArcRun], cells: &[String]) -> Result<Vec<ArcModel>, String> {
    runs_by_arc(runs, |id| cells.contains(&id.cell))
        .into_iter()
        .map(|(id, rs)| characterize::worst(&rs, timing_type_of(spec, &id)?))
        .collect()
}

/// What one of a kind's ngspice sessions gives.
#[derive(Debug, Clone)]
pub enum SimOut {
    /// A characterization session (an arc's points, or a cell's pins).
    Char(characterize::JobOut),
    /// Direct runs of one arc at the unseen points.
    Points(Vec<VerifyPoint>),
    /// The independent capacitance run of a cell's input pins.
    Caps(Vec<PinCap>),
}

/// Every ngspice session of a kind as pool tasks: characterization of every
/// arc and pin of the cells on their grids, and, by their own decks, the
/// direct runs at each cell's unseen points and the independent capacitance
/// runs. Every deck reads the model include `models`. The direct runs need
/// nothing from characterization, so they share the pool with it.
pub fn sim_tasks<'a>(inp: &KindInputs<'a>, nets: &Netlists, models: &Path) -> Result<Vec<Task<'a, SimOut>>, String> {
    let pairs = cell_netlists(inp.spec, inp.cells, nets)?;
    let pd = drive(inp, nets)?;
    let mut tasks: Vec<Task<'a, SimOut>> =
        characterize::tasks(inp.spec, &inp.kit.header, models, &pairs, pd.as_ref())?.into_iter().map(|t| t.map(SimOut::Char)).collect();
    for (cs, nl) in &pairs {
        for t in verify::point_tasks(inp.spec, &inp.kit.header, models, cs, nl, pd.as_ref(), &cs.unseen)? {
            tasks.push(t.map(SimOut::Points));
        }
        tasks.push(verify::cap_task(inp.spec, &inp.kit.header, models, cs, nl)?.map(SimOut::Caps));
    }
    Ok(tasks)
}

/// The characterization sessions alone (every arc and pin of the cells on
/// their grids), as a comparison runs them: no direct runs.
pub fn char_tasks<'a>(inp: &KindInputs<'a>, nets: &Netlists, models: &Path) -> Result<Vec<Task<'a, characterize::JobOut>>, String> {
    let pairs = cell_netlists(inp.spec, inp.cells, nets)?;
    let pd = drive(inp, nets)?;
    characterize::tasks(inp.spec, &inp.kit.header, models, &pairs, pd.as_ref())
}

/// The step check's sessions of a kind: every characterization session of
/// [`sim_tasks`] at the step check's grid points, and the direct runs at the
/// step check's unseen points ([`check_unseen`]), built by the same code from
/// `fine` (the spec with its step rules' fractions and floor divided,
/// [`Spec::divided_steps`]); their labels start "step check". The independent
/// capacitance runs take a fixed step of their own (no rule) and are not run
/// again.
pub fn check_tasks<'a>(inp: &KindInputs<'a>, fine: &'a Spec, nets: &Netlists, models: &Path) -> Result<Vec<Task<'a, SimOut>>, String> {
    let pairs = cell_netlists(fine, inp.cells, nets)?;
    let pd = drive(inp, nets)?;
    let sc = &fine.sample.step_check;
    let at = |c: &crate::spec::CellSpec| check_points(c, &sc.slew_indices, &sc.load_indices);
    let mut tasks: Vec<Task<'a, SimOut>> =
        characterize::tasks_at(fine, &inp.kit.header, models, &pairs, pd.as_ref(), at)?.into_iter().map(|t| t.map(SimOut::Char)).collect();
    for (cs, nl) in &pairs {
        let points = check_unseen(cs, &sc.unseen_indices)?;
        for t in verify::point_tasks(fine, &inp.kit.header, models, cs, nl, pd.as_ref(), &points)? {
            tasks.push(t.map(SimOut::Points));
        }
    }
    for t in tasks.iter_mut() {
        t.label = format!("step check: {}", t.label);
        t.class = format!("step check: {}", t.class);
    }
    Ok(tasks)
}

/// The unseen points whose direct runs the step check runs again: the cell's
/// unseen points at `idx` (indices into its unseen list, in the spec's
/// order); an index past the list is an error naming the cell.
pub fn check_unseen(cell: &crate::spec::CellSpec, idx: &[usize]) -> Result<Vec<[f64; 2]>, String> {
    idx.iter()
        .map(|&i| cell.unseen.get(i).copied().ok_or_else(|| format!("{}: step check unseen index {i} past its {} unseen points", cell.name, cell.unseen.len())))
        .collect()
}

/// The direct runs of `direct` that the step check ran again: for each arc,
/// the records at its cell's step-check unseen points ([`check_unseen`] with
/// `idx`), matched by the point's slew and load as the spec gives them; the
/// independent capacitances as they are. An arc whose cell is not among
/// `cells` is an error.
pub fn checked_direct(direct: &DirectRuns, cells: &[crate::spec::CellSpec], idx: &[usize]) -> Result<DirectRuns, String> {
    let mut points = BTreeMap::new();
    for (arc, vs) in &direct.points {
        let cell = cells.iter().find(|c| c.name == arc.cell).ok_or_else(|| format!("{arc}: direct runs of a cell the run has not"))?;
        let at = check_unseen(cell, idx)?;
        points.insert(arc.clone(), vs.iter().filter(|v| at.iter().any(|p| p[0] == v.slew && p[1] == v.load)).cloned().collect());
    }
    Ok(DirectRuns { points, caps: direct.caps.clone() })
}

/// The grid points the step check runs a cell's arcs at: the slews at
/// `slew_idx` crossed with the loads at `load_idx` (indices into the cell's
/// grid axes, in the spec's order); an index past an axis is an error naming
/// the cell.
pub fn check_points(cell: &crate::spec::CellSpec, slew_idx: &[usize], load_idx: &[usize]) -> Result<Vec<(f64, f64)>, String> {
    let mut out = Vec::new();
    for &i in slew_idx {
        let s = *cell.slews_ns.get(i).ok_or_else(|| format!("{}: step check slew index {i} past its {} slews", cell.name, cell.slews_ns.len()))?;
        for &j in load_idx {
            let l = *cell.loads_pf.get(j).ok_or_else(|| format!("{}: step check load index {j} past its {} loads", cell.name, cell.loads_pf.len()))?;
            out.push((s, l));
        }
    }
    Ok(out)
}

/// The run counts of the step check: by session kind, the points and runs at
/// the rule's step (`ch`) and the points and runs at the finer step (`fine`,
/// a fixed subset of the points); a session kind on one side only is an
/// error.
pub fn run_counts(kind: &str, ch: &Characterized, fine: &Characterized) -> Result<Vec<crate::results::RunCount>, String> {
    if ch.attempts.keys().ne(fine.attempts.keys()) {
        return Err(format!("{kind}: step check: session kinds {:?} at the rule's step, {:?} at the finer step", ch.attempts.keys().collect::<Vec<_>>(), fine.attempts.keys().collect::<Vec<_>>()));
    }
    let mut out = Vec::new();
    for (session, a) in &ch.attempts {
        let f = fine.attempts[session];
        if f.points > a.points {
            return Err(format!("{kind}: step check: {session} sessions ran {} points at the rule's step, {} at the finer step", a.points, f.points));
        }
        out.push(crate::results::RunCount { session: session.clone(), points: a.points, runs: a.runs, check_points: f.points, check_runs: f.runs });
    }
    Ok(out)
}

/// The step check's comparison of a kind (see [`crate::judge::step`]), on
/// plain data: the characterization runs and pin capacitances at the rule's
/// step (`ch`) against those at the finer step (`ch_fine`), and the direct
/// runs at unseen points at the rule's step (`direct`) against the finer
/// step's (`direct_fine`), each value held to the bound of `sc`. Returns the
/// gate rows (step_convergence for each table and pin capacitance, then
/// step_convergence_direct for each arc's direct runs) and the groups they
/// judge, in the same order. A run, pin or point on one side only is an error.
pub fn step_rows(
    kind: &str,
    sc: &crate::spec::StepCheckSpec,
    ch: &Characterized,
    direct: &DirectRuns,
    ch_fine: &Characterized,
    direct_fine: &DirectRuns,
) -> Result<(Vec<GateRow>, Vec<crate::judge::step::GroupChange>), String> {
    use crate::judge::step::{self, Bound};
    let table = Bound { rel: sc.table_rel, abs: sc.table_abs_ns };
    let mut groups = step::compare_runs(kind, &ch.runs, &ch_fine.runs, table)?;
    groups.extend(step::compare_caps(kind, &ch.caps, &ch_fine.caps, sc.table_rel)?);
    let direct_groups = step::compare_direct(kind, &direct.points, &direct_fine.points, Bound { rel: sc.direct_rel, abs: sc.direct_abs_ns })?;
    let mut rows: Vec<GateRow> = groups.iter().map(|g| step::gate_row(gate::Gate::StepConvergence, g)).collect();
    rows.extend(direct_groups.iter().map(|g| step::gate_row(gate::Gate::StepConvergenceDirect, g)));
    groups.extend(direct_groups);
    Ok((rows, groups))
}

/// The steps the step check's sessions of a kind ran at, read from their
/// records, against the run's own (see [`crate::judge::step`]): every
/// characterization point's kept run at most the run's step rule (`spec`'s
/// fraction and floor) over `sample.step_check.divide` at its fastest edge,
/// every capacitance session's and direct run's fixed step the run's own over
/// the divisor. Returns the run's check line; a step missing, garbled or off
/// the divided rule is an error (the check did not run at the divided step).
pub fn finer_steps(kind: &str, spec: &Spec, ch: &Characterized, direct: &DirectRuns, ch_fine: &Characterized, direct_fine: &DirectRuns) -> Result<String, String> {
    use crate::judge::step;
    let sm = &spec.sample;
    let d = sm.step_check.divide;
    let rule = step::DividedRule { fraction: sm.max_step_fraction, floor_ns: sm.min_max_step_ns, divide: d };
    let at = |e: String| format!("{kind}: step check: {e}");
    let c = step::check_char_steps(&ch.runs, &ch_fine.runs, rule).map_err(at)?;
    let caps = step::check_cap_steps(&ch.cap_steps, &ch_fine.cap_steps, d).map_err(at)?;
    let runs = step::check_direct_steps(&direct.points, &direct_fine.points, d).map_err(at)?;
    Ok(format!(
        "step check {kind}: the finer sessions ran at the run's step rule over {d}: {} characterization points (step at most {:.4} of the divided rule's, {:.3} to {:.3} of the run's own step at the same point), {caps} capacitance sessions and {runs} direct-run records at the run's fixed step over {d}",
        c.points, c.worst, c.ratio.0, c.ratio.1
    ))
}

/// Step check stage of a kind (see [`step_rows`]): the
/// characterization tables and pin capacitances (`ch`) and the direct runs at
/// unseen points (`direct`) at the rule's step, against the same sessions at
/// the finer step (`ch_fine`, `direct_fine`, written to
/// characterized_step_check.json beside characterized.json). Gate rows step_convergence
/// (tables, pin capacitances) and step_convergence_direct, judged with the
/// written files' rows (a miss fails the run), for every run compared, written
/// or left out; the groups and run counts go to the report. The finer
/// sessions' steps are checked first ([`finer_steps`]: an error when they did
/// not run at the divided step).
pub fn step_check(inp: &KindInputs, kind: &str, ch: &Characterized, direct: &DirectRuns, ch_fine: &Characterized, direct_fine: &DirectRuns, res: &mut RunResult) -> Result<(), String> {
    let t = StageTimer::start(&format!("{kind}: step check (compare)"));
    let dir = inp.out.join(kind);
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;
    super::write_json(&dir.join("characterized_step_check.json"), ch_fine)?;
    let sc = &inp.spec.sample.step_check;
    let direct = checked_direct(direct, &inp.spec.sample.cells, &sc.unseen_indices)?;
    let steps = finer_steps(kind, inp.spec, ch, &direct, ch_fine, direct_fine)?;
    res.checks.push(steps);
    let (rows, groups) = step_rows(kind, sc, ch, &direct, ch_fine, direct_fine)?;
    record_rows(res, Judged::Written, rows);
    let counts = run_counts(kind, ch, ch_fine)?;
    res.step_checks.push(crate::results::StepCheck { kind: kind.to_string(), counts, groups });
    t.end(res);
    Ok(())
}

/// A kind's session results put together: characterization, and the direct
/// runs by arc with the independent capacitances. `outs` in task order.
pub fn gather(outs: Vec<SimOut>) -> Result<(Characterized, DirectRuns), String> {
    let mut char_outs = Vec::new();
    let mut direct = DirectRuns::default();
    for o in outs {
        match o {
            SimOut::Char(c) => char_outs.push(c),
            SimOut::Points(vps) => {
                for v in vps {
                    direct.points.entry(v.arc.clone()).or_default().push(v);
                }
            }
            SimOut::Caps(c) => direct.caps.extend(c),
        }
    }
    Ok((characterize::assemble(char_outs)?, direct))
}

/// Kit median and unseen points of each arc.
fn arc_rows(spec: &Spec, kit: &Library, kind: &str, arcs: &[ArcModel], points: &BTreeMap<ArcId, Vec<VerifyPoint>>) -> Result<Vec<GateRow>, String> {
    let lim = UnseenLimit { rel: spec.limits.unseen_rel, abs_ns: spec.limits.unseen_abs_ns };
    let med_lim = spec.kit_median_limit(kind);
    let mut rows = Vec::new();
    for a in arcs {
        let k = kit.arc_model(&a.arc).ok_or_else(|| format!("kit Liberty has no arc {}", a.arc))?;
        rows.push(gate::kit_median_arc(kind, a, &k, med_lim)?);
        let vps = points.get(&a.arc).ok_or_else(|| format!("{}: no direct runs at unseen points", a.arc))?;
        let values = unseen_values(a, vps)?;
        rows.push(gate::unseen_arc(kind, a, &values, lim)?);
    }
    Ok(rows)
}

/// Each written pin against its independent capacitance run: one row for
/// rise_capacitance and fall_capacitance, one for the `capacitance`
/// attribute against the mean of the run's rise and fall.
pub fn pin_rows(kind: &str, pins: &[PinWritten], measured: &[PinCap], limit: f64) -> Result<Vec<GateRow>, String> {
    let mut rows = Vec::new();
    for p in pins {
        let (c, pin) = (&p.cap.cell, &p.cap.pin);
        let m = measured
            .iter()
            .find(|v| &v.cell == c && &v.pin == pin)
            .ok_or_else(|| format!("{c} {pin}: no independent capacitance run"))?;
        rows.push(gate::independent_cap(kind, &p.cap, m, limit)?);
        let mean = m.capacitance();
        let as_pair = |x: f64| PinCap { cell: c.clone(), pin: pin.clone(), rise: x, fall: x };
        let mut r = gate::independent_cap(kind, &as_pair(p.capacitance), &as_pair(mean), limit)?;
        r.item = select::pin_attribute_item(c, pin);
        r.detail = format!(
            "capacitance {:.6} pF vs {:.6} (mean of the run's rise and fall), {:+.1}%",
            p.capacitance,
            mean,
            100.0 * crate::judge::stats::rel_err(p.capacitance, mean)
        );
        rows.push(r);
    }
    Ok(rows)
}

/// The gate rows of a set of models (in memory or read back): arcs, then pins.
fn judge_rows(inp: &KindInputs, kind: &str, arcs: &[ArcModel], pins: &[PinWritten], direct: &DirectRuns) -> Result<Vec<GateRow>, String> {
    let mut rows = arc_rows(inp.spec, inp.kit, kind, arcs, &direct.points)?;
    rows.extend(pin_rows(kind, pins, &direct.caps, inp.spec.limits.independent_cap)?);
    Ok(rows)
}

/// Pushes rows to the run's gate rows, judged where `judged` says.
fn record_rows(res: &mut RunResult, judged: Judged, rows: Vec<GateRow>) {
    res.gates.extend(rows.into_iter().map(|row| JudgedRow { judged, row }));
}

/// The select step on the run's rows so far (see [`select::select`]).
fn select_stage(kind: &str, cells: &[String], arcs: &[ArcModel], caps: &[PinCap], res: &RunResult) -> Result<Selection, String> {
    let ids: Vec<ArcId> = arcs.iter().map(|a| a.arc.clone()).collect();
    let pins: Vec<(String, String)> = caps.iter().map(|p| (p.cell.clone(), p.pin.clone())).collect();
    select::select(kind, cells, &ids, &pins, &res.gates)
}

/// Records what the select step left out: the library's list, and the list of
/// unmet figures (a whole cell once; an arc of a cell that is written).
fn record_left_out(kind: &str, sel: &Selection, lr: &mut LibraryResult, res: &mut RunResult) {
    for c in &sel.cells_left_out {
        lr.left_out.push(format!("{} (whole cell): {}", c.cell, c.why));
        res.left_out.push(Unmet {
            what: "left out".into(),
            item: format!("{} ({kind} netlist)", c.cell),
            why: format!("pin capacitance misses the independent run: {}", c.why),
        });
    }
    for a in sel.arcs_left_out.iter().filter(|a| !a.with_cell) {
        lr.left_out.push(format!("{}: {}", a.arc, a.why));
        res.left_out.push(Unmet { what: "left out".into(), item: format!("{} ({kind} netlist)", a.arc), why: a.why.clone() });
    }
}

/// The library model of what the select step writes: the written cells with
/// their measured pins and written arcs, areas from the cell LEF.
fn library_model(inp: &KindInputs, name: &str, ch: &Characterized, arcs: &[ArcModel], sel: &Selection) -> Result<LibraryModel, String> {
    let spec = inp.spec;
    let lef = spec.kit_file(&spec.kit.cell_lef).map_err(|e| e.to_string())?;
    let areas = crate::formats::lef::read_cell_areas(&std::fs::read_to_string(&lef).map_err(|e| format!("{}: {e}", lef.display()))?)?;
    let mut cells = Vec::new();
    for c in inp.cells.iter().filter(|c| sel.writes_cell(c)) {
        let cs = spec.cell(c).ok_or_else(|| format!("cell {c} is not in the sample"))?;
        let inputs: Vec<PinCap> = cs
            .inputs
            .iter()
            .map(|p| ch.caps.iter().find(|x| &x.cell == c && &x.pin == p).cloned().ok_or_else(|| format!("{c} {p}: no capacitance measured")))
            .collect::<Result<_, _>>()?;
        cells.push(CellModel {
            name: c.clone(),
            area: crate::formats::lef::cell_area(&areas, c)?,
            inputs,
            clock: cs.clock.clone(),
            next_state: cs.next_state.clone(),
            outputs: cs.functions.clone(),
            arcs: arcs.iter().filter(|a| &a.arc.cell == c && sel.writes_arc(&a.arc)).cloned().collect(),
        });
    }
    let driver_waveforms = ch.driver_waveforms.iter().filter(|w| sel.writes_cell(&w.cell)).cloned().collect();
    Ok(LibraryModel { name: name.into(), header: inp.kit.header.clone(), cells, driver_waveforms })
}

/// Writes a library of every characterized arc and pin of `inp.cells`, with no
/// gate and no selection (a comparison's library, for timing beside the gated
/// one), checked on writing and read back whole.
pub fn write_unjudged(inp: &KindInputs, name: &str, ch: &Characterized, path: &Path) -> Result<(), String> {
    let arcs = arc_models(inp.spec, &ch.runs, inp.cells)?;
    let sel = Selection {
        written: arcs.iter().map(|a| a.arc.clone()).collect(),
        cells_written: inp.cells.to_vec(),
        cells_left_out: Vec::new(),
        arcs_left_out: Vec::new(),
    };
    let model = library_model(inp, name, ch, &arcs, &sel)?;
    write_liberty(&model, path)?;
    let back = crate::formats::liberty::read_file(path).map_err(|e| e.to_string())?;
    back_arcs(&back, &model)?;
    back_pins(&back, &model)?;
    crate::formats::liberty::compare::compare_driver_waveforms(&back, &model, WAVEFORM_TOL)?;
    Ok(())
}

/// Relative tolerance of the written driver waveforms read back against the
/// model (the writer's digits).
const WAVEFORM_TOL: f64 = 1e-6;

/// Writes the Liberty (checked first) under a temporary name and renames it.
fn write_liberty(model: &LibraryModel, path: &Path) -> Result<(), String> {
    crate::formats::liberty::check_model(model).map_err(|e| e.to_string())?;
    super::folder::write_atomic(path, crate::formats::liberty::write(model))
}

/// The written arcs as read back; an arc the model holds that the file lacks
/// is an error.
pub fn back_arcs(back: &Library, model: &LibraryModel) -> Result<Vec<ArcModel>, String> {
    let mut out = Vec::new();
    for c in &model.cells {
        for a in &c.arcs {
            out.push(back.arc_model(&a.arc).ok_or_else(|| format!("written Liberty lost arc {}", a.arc))?);
        }
    }
    Ok(out)
}

/// The written input pins as read back: rise_capacitance, fall_capacitance and
/// `capacitance`, each required.
pub fn back_pins(back: &Library, model: &LibraryModel) -> Result<Vec<PinWritten>, String> {
    let mut out = Vec::new();
    for c in &model.cells {
        for p in &c.inputs {
            let bp = back.cell(&c.name).and_then(|x| x.pin(&p.pin)).ok_or_else(|| format!("written Liberty lost pin {} {}", c.name, p.pin))?;
            let need = |v: Option<f64>, attr: &str| v.ok_or_else(|| format!("written {} {}: no {attr}", c.name, p.pin));
            out.push(PinWritten {
                cap: PinCap {
                    cell: c.name.clone(),
                    pin: p.pin.clone(),
                    rise: need(bp.rise_capacitance, "rise_capacitance")?,
                    fall: need(bp.fall_capacitance, "fall_capacitance")?,
                },
                capacitance: need(bp.capacitance, "capacitance")?,
            });
        }
    }
    Ok(out)
}

/// The kit's rise and fall capacitance of a pin.
fn kit_pin_caps(kit: &Library, cell: &str, pin: &str) -> Result<(f64, f64), String> {
    let p = kit.cell(cell).and_then(|c| c.pin(pin)).ok_or_else(|| format!("kit Liberty has no pin {cell} {pin}"))?;
    match (p.rise_capacitance, p.fall_capacitance) {
        (Some(r), Some(f)) => Ok((r, f)),
        _ => Err(format!("kit Liberty: {cell} {pin} has no rise/fall capacitance")),
    }
}

/// The written pins' capacitances beside the kit's (reported, not gated: no
/// timing table): (cell pin, rise, kit rise, fall, kit fall).
fn kit_caps(kit: &Library, pins: &[PinWritten]) -> Result<Vec<(String, f64, f64, f64, f64)>, String> {
    pins.iter()
        .map(|p| {
            let (r, f) = kit_pin_caps(kit, &p.cap.cell, &p.cap.pin)?;
            Ok((format!("{} {}", p.cap.cell, p.cap.pin), p.cap.rise, r, p.cap.fall, f))
        })
        .collect()
}

/// The least-over-side-states model of each written arc with more than one
/// side state (what a min-for-max writer would write), for the tightness table.
fn characterize_min(spec: &Spec, runs: &[ArcRun], written: &[String]) -> Result<BTreeMap<ArcId, ArcModel>, String> {
    let mut out = BTreeMap::new();
    for (id, rs) in runs_by_arc(runs, |id| written.contains(&id.to_string())) {
        if rs.len() < 2 {
            continue;
        }
        out.insert(id.clone(), characterize::least(&rs, timing_type_of(spec, &id)?)?);
    }
    Ok(out)
}

/// One tightness row: the change of `arc` named `change`, whose worst error is
/// `worst` and which the tightness table judged `caught`. The gate row's own
/// verdict (its figure past its limit) must agree with the table's; a
/// disagreement is an error, never a row.
pub fn tightness_row(kind: &str, arc: &str, change: &str, worst: f64, caught: bool, limit: f64, excused: bool) -> Result<GateRow, String> {
    let row = gate::tightness(kind, arc, change, worst, limit, excused);
    if (row.value > row.limit) != caught {
        return Err(format!(
            "tightness {arc}, {change}: the table says {} but the gate row's figure {} against its limit {} says {}",
            if caught { "caught" } else { "not caught" },
            row.value,
            row.limit,
            if row.value > row.limit { "caught" } else { "not caught" }
        ));
    }
    Ok(row)
}

/// Tightness stage: each written arc (read back) changed as a planted fault
/// would change it, judged by the unseen-points comparison. Returns the gate
/// rows and the table rows (arc, change, worst error, caught).
#[allow(clippy::type_complexity)]
fn tightness_stage(
    inp: &KindInputs,
    kind: &str,
    runs: &[ArcRun],
    written: &[ArcModel],
    points: &BTreeMap<ArcId, Vec<VerifyPoint>>,
) -> Result<(Vec<GateRow>, Vec<(String, String, f64, bool)>), String> {
    let names: Vec<String> = written.iter().map(|a| a.arc.to_string()).collect();
    let min_models = characterize_min(inp.spec, runs, &names)?;
    let lim = UnseenLimit { rel: inp.spec.limits.unseen_rel, abs_ns: inp.spec.limits.unseen_abs_ns };
    let (mut rows, mut table) = (Vec::new(), Vec::new());
    for a in written {
        let vps = points.get(&a.arc).ok_or_else(|| format!("{}: no direct runs at unseen points", a.arc))?;
        let spread = crate::judge::unseen::side_spread(a, vps)?;
        for (name, worst, caught) in tightness_table(kind, a, min_models.get(&a.arc), vps, lim)? {
            // Every change must be caught, but for min for max where the side
            // states' direct runs differ by less than the gate's tolerance (no
            // comparison of values can tell them apart, nor can it matter more).
            let excused = crate::judge::unseen::tightness_excused(&name, spread, lim);
            rows.push(tightness_row(kind, &a.arc.to_string(), &name, worst, caught, lim.rel, excused)?);
            table.push((a.arc.to_string(), name, worst, caught));
        }
    }
    Ok((rows, table))
}

/// OpenSTA and Yosys read the written Liberty with no warning.
fn tool_reads(lr: &LibraryResult, dir: &Path, res: &mut RunResult) -> Result<(), String> {
    let n = crate::tools::liberty_read::sta_reads(&lr.liberty, &lr.library, &dir.join("sta_read"))?;
    res.checks.push(format!("OpenSTA reads {} ({n} cells) with no warning", lr.library));
    let n = crate::tools::liberty_read::yosys_reads(&lr.liberty, &dir.join("yosys_read"))?;
    res.checks.push(format!("Yosys reads {} ({n} cells) with no warning", lr.library));
    Ok(())
}

/// Why a kind's library is not written: every cell the run characterized
/// was left out by the select step (each with its reason); None when the
/// selection writes a cell.
pub fn nothing_written(sel: &Selection) -> Option<String> {
    if !sel.cells_written.is_empty() {
        return None;
    }
    let whys: Vec<String> = sel.cells_left_out.iter().map(|c| format!("{} ({})", c.cell, c.why)).collect();
    Some(format!("the select step left out every cell the run characterized: {}", if whys.is_empty() { "no cell was characterized".to_string() } else { whys.join("; ") }))
}

/// Finishes one netlist kind from its sessions' results (`ch`, `direct`):
/// characterized.json, the arc models, select, writing, the gates on the
/// written Liberty, the tightness table, the timing coverage and the tools'
/// reads. A kind whose every cell is left out writes no Liberty and says
/// why (`not_written`): not an error.
pub fn finish_kind(inp: &KindInputs, kind_name: &str, nets: Netlists, ch: Characterized, direct: DirectRuns, res: &mut RunResult) -> Result<LibraryResult, String> {
    let dir = inp.out.join(kind_name);
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;
    let t = StageTimer::start(&format!("{kind_name}: select, write, gate"));
    super::write_json(&dir.join("characterized.json"), &ch)?;
    let arcs = arc_models(inp.spec, &ch.runs, inp.cells)?;
    let mem_pins: Vec<PinWritten> = ch.caps.iter().map(PinWritten::from_model).collect();
    let rows = judge_rows(inp, kind_name, &arcs, &mem_pins, &direct)?;
    record_rows(res, Judged::Select, rows);
    let sel = select_stage(kind_name, inp.cells, &arcs, &ch.caps, res)?;
    let name = library_name(inp.spec, kind_name);
    let mut lr = LibraryResult {
        kind: kind_name.into(),
        library: name.clone(),
        liberty: dir.join(format!("{name}.lib")),
        netlists: nets,
        arcs_written: sel.written.iter().map(|a| a.to_string()).collect(),
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
        timing: vec![],
        not_written: None,
    };
    record_left_out(kind_name, &sel, &mut lr, res);
    if let Some(why) = nothing_written(&sel) {
        // No cell to write: no Liberty, no gates on the written files and no
        // tools' reads (OpenSTA refuses a library without a cell); the
        // library times no path of the spine.
        lr.timing = crate::judge::coverage::coverage(inp.needs, &[]);
        lr.not_written = Some(why);
        t.end(res);
        return Ok(lr);
    }
    let model = library_model(inp, &name, &ch, &arcs, &sel)?;
    write_liberty(&model, &lr.liberty)?;

    let back = crate::formats::liberty::read_file(&lr.liberty).map_err(|e| e.to_string())?;
    // The driver waveforms are checked on the written file here; arcs and pins
    // go through the gates below (a wrong table is a gate's to catch).
    crate::formats::liberty::compare::compare_driver_waveforms(&back, &model, WAVEFORM_TOL)?;
    let written_arcs = back_arcs(&back, &model)?;
    let written_pins = back_pins(&back, &model)?;
    let rows = judge_rows(inp, kind_name, &written_arcs, &written_pins, &direct)?;
    record_rows(res, Judged::Written, rows);
    lr.kit_caps = kit_caps(inp.kit, &written_pins)?;
    let (rows, table) = tightness_stage(inp, kind_name, &ch.runs, &written_arcs, &direct.points)?;
    record_rows(res, Judged::Written, rows);
    lr.tightness = table;
    lr.timing = crate::judge::coverage::coverage(inp.needs, &crate::judge::coverage::library_arcs(&back));
    t.end(res);

    let t = StageTimer::start(&format!("{kind_name}: OpenSTA and Yosys read the Liberty"));
    tool_reads(&lr, &dir, res)?;
    t.end(res);
    Ok(lr)
}

#[cfg(test)]
mod tests;
