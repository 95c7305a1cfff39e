//! One netlist kind: netlists (extraction and LVS for the extracted kind),
//! characterization, models (worst over side states), direct runs at unseen
//! points, the select stage (what misses is left out), the written Liberty, and
//! the gates run again on the models read back from it.

use crate::judge::unseen::{tightness_table, unseen_values};
use super::StageTimer;
use crate::results::{Judged, JudgedRow, LibraryResult, RunResult};
use crate::sim::characterize;
use crate::judge::gate::{self, GateRow, UnseenLimit};
use crate::formats::liberty::Library;
use crate::model::{ArcId, ArcModel, CellModel, LibraryModel, PinCap, TimingType};
use crate::formats::netlist::NetlistKind;
use crate::spec::Spec;
use crate::judge::unmet::Unmet;
use crate::sim::verify;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};


/// The library name Eclat writes for a kind.
pub fn library_name(spec: &Spec, kind: &str) -> String {
    format!("eclat_{}_{}_{}", spec.kit.library.trim_start_matches("sky130_fd_sc_"), kind, spec.corner.name)
}

fn arc_models(spec: &Spec, runs: &[crate::model::ArcRun], cells: &[String]) -> Result<Vec<ArcModel>, String> {
    let mut by_arc: BTreeMap<ArcId, Vec<crate::model::ArcRun>> = BTreeMap::new();
    for r in runs {
        by_arc.entry(r.arc.clone()).or_default().push(r.clone());
    }
    let mut out = Vec::new();
    for (id, rs) in by_arc {
        if !cells.contains(&id.cell) {
            continue;
        }
        let cs = spec.cell(&id.cell).ok_or_else(|| format!("{id}: cell not in the sample"))?;
        let tt = if cs.is_flop() { TimingType::RisingEdge } else { TimingType::Combinational };
        out.push(characterize::worst(&rs, tt)?);
    }
    Ok(out)
}

fn kit_pin_caps(kit: &Library, cell: &str, pin: &str) -> Result<(f64, f64), String> {
    let p = kit
        .cell(cell)
        .and_then(|c| c.pin(pin))
        .ok_or_else(|| format!("kit Liberty has no pin {cell} {pin}"))?;
    match (p.rise_capacitance, p.fall_capacitance) {
        (Some(r), Some(f)) => Ok((r, f)),
        _ => Err(format!("kit Liberty: {cell} {pin} has no rise/fall capacitance")),
    }
}

/// Judges arcs and pins of a set of models (in memory or read back): kit median
/// and unseen points per arc, the independent capacitance run per pin.
fn judge(
    spec: &Spec,
    kit: &Library,
    kind: &str,
    arcs: &[ArcModel],
    caps: &[PinCap],
    verify: &BTreeMap<ArcId, Vec<verify::VerifyPoint>>,
    vcaps: &[PinCap],
) -> Result<Vec<GateRow>, String> {
    let lim = UnseenLimit { rel: spec.limits.unseen_rel, abs_ns: spec.limits.unseen_abs_ns };
    let med_lim = spec.kit_median_limit(kind);
    let mut rows = Vec::new();
    for a in arcs {
        let k = kit.arc_model(&a.arc).ok_or_else(|| format!("kit Liberty has no arc {}", a.arc))?;
        rows.push(gate::kit_median_arc(kind, a, &k, med_lim)?);
        let vps = verify.get(&a.arc).ok_or_else(|| format!("{}: no direct runs at unseen points", a.arc))?;
        let values = unseen_values(a, vps)?;
        rows.push(gate::unseen_arc(kind, a, &values, lim)?);
    }
    for p in caps {
        let v = vcaps
            .iter()
            .find(|v| v.cell == p.cell && v.pin == p.pin)
            .ok_or_else(|| format!("{} {}: no independent capacitance run", p.cell, p.pin))?;
        rows.push(gate::independent_cap(kind, p, v, spec.limits.independent_cap)?);
    }
    Ok(rows)
}

/// Runs one netlist kind through characterization, selection, writing and the
/// gates on the written Liberty.
pub fn run_kind(
    spec: &Spec,
    kit: &Library,
    kind_name: &str,
    cells: &[String],
    workers: usize,
    out: &Path,
    res: &mut RunResult,
) -> Result<LibraryResult, String> {
    let kind = NetlistKind::from_name(kind_name)?;
    let dir = out.join(kind_name);
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;

    let t = StageTimer::start(&format!("{kind_name}: netlists (extract, LVS)"));
    let nets = crate::sim::netlists::prepare(spec, kind, cells, &dir)?;
    for n in &nets {
        res.checks.push(match kind {
            NetlistKind::Extracted => format!("LVS {}: extracted netlist matches the kit netlist (netgen)", n.cell),
            NetlistKind::Plain => format!("plain netlist {}: kit subcircuit, ports in kit order", n.cell),
        });
    }
    let netlists: BTreeMap<String, PathBuf> = nets.iter().map(|n| (n.cell.clone(), n.path.clone())).collect();
    t.end(res);

    let t = StageTimer::start(&format!("{kind_name}: characterize"));
    let mut spec_w = spec.clone();
    spec_w.sample.workers = workers;
    let pairs: Vec<(&crate::spec::CellSpec, PathBuf)> = cells
        .iter()
        .map(|c| (spec.cell(c).unwrap(), netlists[c].clone()))
        .collect();
    let ch = characterize::characterize(&spec_w, &kit.header, &pairs, &dir.join("char"))?;
    super::write_json(&dir.join("characterized.json"), &ch)?;
    let arcs = arc_models(spec, &ch.runs, cells)?;
    t.end(res);

    let t = StageTimer::start(&format!("{kind_name}: direct runs at unseen points"));
    let mut vmap: BTreeMap<ArcId, Vec<verify::VerifyPoint>> = BTreeMap::new();
    let mut vcaps = Vec::new();
    // One thread a cell, each with its own run folders; the cells' pools share
    // the worker count.
    let mut spec_v = spec_w.clone();
    spec_v.sample.workers = workers.div_ceil(pairs.len().max(1)).max(1);
    type DirectRuns = (Vec<verify::VerifyPoint>, Vec<PinCap>);
    let results: Vec<Result<DirectRuns, String>> = std::thread::scope(|sc| {
        let hs: Vec<_> = pairs
            .iter()
            .map(|(cs, nl)| {
                let (spec_v, dir) = (&spec_v, &dir);
                let header = &kit.header;
                sc.spawn(move || {
                    let d = dir.join("verify").join(&cs.name);
                    let vps = verify::verify_points(spec_v, header, cs, nl, &cs.unseen, &d)?;
                    let caps = verify::verify_caps(spec_v, header, cs, nl, &d.join("caps"))?;
                    Ok((vps, caps))
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("verify thread panicked".into()))).collect()
    });
    for r in results {
        let (vps, caps) = r?;
        for v in vps {
            vmap.entry(v.arc.clone()).or_default().push(v);
        }
        vcaps.extend(caps);
    }
    t.end(res);

    // Select: judge in memory; what misses is left out.
    let t = StageTimer::start(&format!("{kind_name}: select, write, gate"));
    let rows = judge(spec, kit, kind_name, &arcs, &ch.caps, &vmap, &vcaps)?;
    let mut left_arcs = BTreeMap::new();
    let mut left_cells = BTreeMap::new();
    for r in rows.iter().filter(|r| !r.pass) {
        if let Some(a) = arcs.iter().find(|a| a.arc.to_string() == r.item) {
            left_arcs.entry(a.arc.clone()).or_insert_with(Vec::new).push(r.clone());
        } else if let Some(p) = ch.caps.iter().find(|p| format!("{} {} capacitance", p.cell, p.pin) == r.item) {
            left_cells.entry(p.cell.clone()).or_insert_with(Vec::new).push(r.clone());
        }
    }
    let mut lr = LibraryResult {
        kind: kind_name.into(),
        library: library_name(spec, kind_name),
        liberty: dir.join(format!("{}.lib", library_name(spec, kind_name))),
        netlists: netlists.clone(),
        arcs_written: vec![],
        left_out: vec![],
        kit_caps: vec![],
        tightness: vec![],
    };
    for (cell, rs) in &left_cells {
        let why = rs.iter().map(|r| format!("{} {:.1}% > {:.0}%", r.item, 100.0 * r.value, 100.0 * r.limit)).collect::<Vec<_>>().join("; ");
        lr.left_out.push(format!("{cell} (whole cell): {why}"));
        res.left_out.push(Unmet { what: "left out".into(), item: format!("{cell} ({kind_name} netlist)"), why: format!("pin capacitance misses the independent run: {why}") });
    }
    for (id, rs) in &left_arcs {
        if left_cells.contains_key(&id.cell) {
            continue;
        }
        let why = rs.iter().map(|r| format!("{} {:.1}% > {:.0}% ({})", r.gate.name(), 100.0 * r.value, 100.0 * r.limit, r.detail)).collect::<Vec<_>>().join("; ");
        lr.left_out.push(format!("{id}: {why}"));
        res.left_out.push(Unmet { what: "left out".into(), item: format!("{id} ({kind_name} netlist)"), why });
    }
    for r in rows {
        res.gates.push(JudgedRow { judged: Judged::Select, row: r });
    }

    // Write what passed.
    let mut model_cells = Vec::new();
    let areas = crate::formats::lef::read_cell_areas(
        &std::fs::read_to_string(spec.kit_file(&spec.kit.cell_lef).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?,
    )?;
    for c in cells {
        if left_cells.contains_key(c) {
            continue;
        }
        let cs = spec.cell(c).unwrap();
        let inputs: Vec<PinCap> = cs
            .inputs
            .iter()
            .map(|p| {
                ch.caps.iter().find(|x| &x.cell == c && &x.pin == p).cloned().ok_or_else(|| format!("{c} {p}: no capacitance measured"))
            })
            .collect::<Result<_, _>>()?;
        let cell_arcs: Vec<ArcModel> = arcs.iter().filter(|a| &a.arc.cell == c && !left_arcs.contains_key(&a.arc)).cloned().collect();
        lr.arcs_written.extend(cell_arcs.iter().map(|a| a.arc.to_string()));
        model_cells.push(CellModel {
            name: c.clone(),
            area: crate::formats::lef::cell_area(&areas, c)?,
            inputs,
            clock: cs.clock.clone(),
            next_state: cs.next_state.clone(),
            outputs: cs.functions.clone(),
            arcs: cell_arcs,
        });
    }
    let lib_model = LibraryModel { name: lr.library.clone(), header: kit.header.clone(), cells: model_cells };
    crate::formats::liberty::write_file(&lib_model, &lr.liberty).map_err(|e| e.to_string())?;

    // Gates on what was written, read back.
    let back = crate::formats::liberty::read_file(&lr.liberty).map_err(|e| e.to_string())?;
    let mut back_arcs = Vec::new();
    for c in &lib_model.cells {
        for a in &c.arcs {
            back_arcs.push(back.arc_model(&a.arc).ok_or_else(|| format!("written Liberty lost arc {}", a.arc))?);
        }
    }
    let mut back_caps = Vec::new();
    for c in &lib_model.cells {
        for p in &c.inputs {
            let bp = back
                .cell(&c.name)
                .and_then(|x| x.pin(&p.pin))
                .ok_or_else(|| format!("written Liberty lost pin {} {}", c.name, p.pin))?;
            let (r, f) = (bp.rise_capacitance, bp.fall_capacitance);
            back_caps.push(PinCap {
                cell: c.name.clone(),
                pin: p.pin.clone(),
                rise: r.ok_or_else(|| format!("written {} {}: no rise_capacitance", c.name, p.pin))?,
                fall: f.ok_or_else(|| format!("written {} {}: no fall_capacitance", c.name, p.pin))?,
            });
        }
    }
    let rows = judge(spec, kit, kind_name, &back_arcs, &back_caps, &vmap, &vcaps)?;
    for r in rows {
        res.gates.push(JudgedRow { judged: Judged::Written, row: r });
    }

    // The kit's pin capacitances, compared (no gate: they are no timing table).
    for p in &back_caps {
        let (r, f) = kit_pin_caps(kit, &p.cell, &p.pin)?;
        lr.kit_caps.push((format!("{} {}", p.cell, p.pin), p.rise, r, p.fall, f));
    }
    // How tight the unseen comparison is: planted mutations of each written arc.
    let min_models = characterize_min(spec, &ch.runs, &lr.arcs_written)?;
    for a in &back_arcs {
        let vps = &vmap[&a.arc];
        let lim = UnseenLimit { rel: spec.limits.unseen_rel, abs_ns: spec.limits.unseen_abs_ns };
        let spread = crate::judge::unseen::side_spread(a, vps)?;
        for (name, worst, caught) in
            tightness_table(kind_name, a, min_models.get(&a.arc), vps, lim)?
        {
            // Every change must be caught, but for min for max where the side
            // states' direct runs differ by less than the gate's tolerance (no
            // comparison of values can tell them apart, nor can it matter more).
            let excused = name.starts_with("least side state") && spread < lim.rel;
            let row = gate::tightness(kind_name, &a.arc.to_string(), &name, worst, lim.rel, excused);
            debug_assert_eq!(row.value > row.limit, caught);
            res.gates.push(JudgedRow { judged: Judged::Written, row });
            lr.tightness.push((a.arc.to_string(), name, worst, caught));
        }
    }
    t.end(res);

    let t = StageTimer::start(&format!("{kind_name}: OpenSTA and Yosys read the Liberty"));
    let n = crate::tools::liberty_read::sta_reads(&lr.liberty, &lr.library, &dir.join("sta_read"))?;
    res.checks.push(format!("OpenSTA reads {} ({n} cells) with no warning", lr.library));
    let n = crate::tools::liberty_read::yosys_reads(&lr.liberty, &dir.join("yosys_read"))?;
    res.checks.push(format!("Yosys reads {} ({n} cells) with no warning", lr.library));
    t.end(res);
    Ok(lr)
}

/// The least-over-side-states model of each arc with more than one side state
/// (what a min-for-max writer would write), for the tightness table.
fn characterize_min(
    spec: &Spec,
    runs: &[crate::model::ArcRun],
    written: &[String],
) -> Result<BTreeMap<ArcId, ArcModel>, String> {
    let mut by_arc: BTreeMap<ArcId, Vec<crate::model::ArcRun>> = BTreeMap::new();
    for r in runs {
        by_arc.entry(r.arc.clone()).or_default().push(r.clone());
    }
    let mut out = BTreeMap::new();
    for (id, rs) in by_arc {
        if rs.len() < 2 || !written.contains(&id.to_string()) {
            continue;
        }
        let cs = spec.cell(&id.cell).ok_or_else(|| format!("{id}: not in the sample"))?;
        let tt = if cs.is_flop() { TimingType::RisingEdge } else { TimingType::Combinational };
        out.insert(id, characterize::least(&rs, tt)?);
    }
    Ok(out)
}
