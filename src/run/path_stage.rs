//! The spine path stages: build, extract RC and write (Verilog, SPEF, SDC),
//! simulate in ngspice, write the SDF, time in OpenSTA with the kit Liberty and
//! with Eclat's, check the CRPR common point, correlate and gate. The written
//! files go under temporary names and are renamed when whole.

use super::folder::write_atomic;
use super::StageTimer;
use crate::results::{Judged, JudgedRow, LibraryResult, PathCompare, PathResult, RunResult};
use crate::judge::correlate::{self, PathPoint};
use crate::judge::gate;
use crate::model::Edge;
use crate::path::Path as SpinePath;
use crate::sim::pathsim::{self, PathRun, PathSimInput};
use crate::spec::Spec;
use crate::tools::sta::{self, PathDelay, StaPath, StaTiming};
use std::path::Path;



/// The library name the comparisons with the kit's Liberty carry.
pub const KIT: &str = "kit";

/// The library name the comparisons with Eclat's written library of the
/// run's default kind carry: the one library the timed_path gate judges (the
/// comparison libraries carry "eclat KIND, MODE input").
pub const GATED: &str = "eclat";

/// The path delays and edges at capture D the timed_path gate judges, in the
/// order of its rows.
const TIMED: [(&str, Edge); 4] = [("max", Edge::Rise), ("max", Edge::Fall), ("min", Edge::Rise), ("min", Edge::Fall)];

/// The timed_path gate rows from the comparisons of every timed library
/// (`compares`: the kit's, Eclat's written library's and the comparison
/// libraries'): one row for each of max and min and each edge at capture D
/// (`d_pin`), made from the comparison of Eclat's written library ([`GATED`])
/// alone, OpenSTA's arrival against ngspice's, held to `limit`. A path delay
/// and edge with no comparison of that library, or with more than one, is an
/// error naming it, never a pass.
pub fn timed_path_rows(compares: &[PathCompare], d_pin: &str, limit: f64) -> Result<Vec<gate::GateRow>, String> {
    let mut rows = Vec::new();
    for (delay, edge) in TIMED {
        let item = format!("{delay} {} at {d_pin}", edge.word());
        let mut found = compares.iter().filter(|c| c.library == GATED && c.path_delay == delay && c.end_edge == edge);
        let c = found.next().ok_or_else(|| format!("timed path {item}: no comparison of Eclat's library ({GATED})"))?;
        if found.next().is_some() {
            return Err(format!("timed path {item}: more than one comparison of Eclat's library ({GATED})"));
        }
        rows.push(gate::timed_path(&item, c.sta_arrival, c.spice_arrival, limit)?);
    }
    Ok(rows)
}

/// One library the spine is timed with in OpenSTA: the name its comparisons
/// carry, its Liberty, and the folder under the path folder its timing runs in.
#[derive(Debug, Clone, PartialEq)]
pub struct ToTime<'a> {
    /// The name the comparisons carry ([`KIT`], [`GATED`] or a comparison
    /// library's own name).
    pub name: &'a str,
    /// The Liberty OpenSTA reads.
    pub liberty: &'a Path,
    /// The folder name under the path folder (`sta_kit`, `sta_eclat`,
    /// `sta_other_K`).
    pub folder: String,
}

/// The libraries the spine is timed with, in order: the kit's Liberty
/// (`kit_liberty`) under [`KIT`] in `sta_kit`, the run's written library of
/// the default kind (`written`, its `lib.liberty`) under [`GATED`] in
/// `sta_eclat`, and each comparison library of `others` (name, Liberty) under
/// its own name in `sta_other_K` (K its index in `others`).
pub fn libraries_to_time<'a>(kit_liberty: &'a Path, written: &'a Path, others: &'a [(String, std::path::PathBuf)]) -> Vec<ToTime<'a>> {
    let mut out = vec![
        ToTime { name: KIT, liberty: kit_liberty, folder: "sta_kit".into() },
        ToTime { name: GATED, liberty: written, folder: "sta_eclat".into() },
    ];
    for (k, (name, liberty)) in others.iter().enumerate() {
        out.push(ToTime { name: name.as_str(), liberty: liberty.as_path(), folder: format!("sta_other_{k}") });
    }
    out
}

fn points(p: &[crate::tools::sta::StaPoint]) -> Vec<PathPoint> {
    p.iter().map(|s| PathPoint { pin: s.pin.clone(), edge: s.edge, arrival: s.arrival, slew: s.slew }).collect()
}

fn spice_points(ev: &pathsim::PathEvent) -> Vec<PathPoint> {
    ev.points.iter().map(|p| PathPoint { pin: p.pin.clone(), edge: p.edge, arrival: p.t50_ns, slew: p.slew_ns }).collect()
}

/// The launch event of the path run whose capture D edge is `d_edge`.
fn event_for_d<'a>(run: &'a PathRun, d_pin: &str, d_edge: Edge) -> Result<&'a pathsim::PathEvent, String> {
    run.events
        .iter()
        .filter(|e| e.q_edge.is_some())
        .find(|e| e.points.iter().any(|p| p.pin == d_pin && p.edge == d_edge))
        .ok_or_else(|| format!("path run: no launch event with {d_pin} {}", d_edge.word()))
}

fn compare_one(
    lib: &str,
    p: &StaPath,
    capture: &[crate::tools::sta::StaPoint],
    run: &PathRun,
    d_pin: &str,
    common: &str,
) -> Result<PathCompare, String> {
    let ev = event_for_d(run, d_pin, p.end_edge)?;
    let sp = spice_points(ev);
    let mut launch = points(&p.launch_clock);
    for x in points(&p.data) {
        if !launch.iter().any(|l| l.pin == x.pin) {
            launch.push(x);
        }
    }
    let stages = correlate::compare(&launch, &sp)?;
    let spice_arrival = ev.point(d_pin)?.t50_ns;
    let cap = correlate::from_pin(&points(capture), common)?;
    let capture_clock = correlate::compare(&cap, &sp)?;
    Ok(PathCompare {
        library: lib.into(),
        path_delay: match p.path_delay {
            PathDelay::Max => "max".into(),
            PathDelay::Min => "min".into(),
        },
        end_edge: p.end_edge,
        sta_arrival: p.data_arrival,
        spice_arrival,
        stages,
        capture_clock,
    })
}

/// The spine path built from the spec with the RC of the corner-RC pair of
/// the spec's corner (the pair's technology LEF read from the kit), and that
/// pair's index.
pub fn build_spine(spec: &Spec) -> Result<(SpinePath, usize), String> {
    let idx = spec
        .rc_corners
        .iter()
        .position(|r| r.corner == spec.corner.name)
        .ok_or_else(|| format!("no corner-RC pair for corner {}", spec.corner.name))?;
    let lef_path = spec.kit_file(&spec.rc_corners[idx].tech_lef).map_err(|e| e.to_string())?;
    let text = std::fs::read_to_string(&lef_path).map_err(|e| format!("{}: {e}", lef_path.display()))?;
    let tech = crate::formats::lef::read_tech_lef(&text)?;
    Ok((SpinePath::from_spec(spec, &tech, idx)?, idx))
}

/// The spine as built and written: the path, the index of its corner-RC
/// pair, and its Verilog, SPEF and SDC files in the run's path folder.
pub struct Spine {
    /// The path.
    pub path: SpinePath,
    /// The path folder (`out/path`).
    pub dir: std::path::PathBuf,
    /// Written Verilog.
    pub verilog: std::path::PathBuf,
    /// Written SPEF.
    pub spef: std::path::PathBuf,
    /// Written SDC.
    pub sdc: std::path::PathBuf,
}

/// Path stage "build, RC, write": the spine built from the spec, its Verilog,
/// SPEF and SDC written into `out/path/` and read back against the spec.
pub fn write_spine(spec: &Spec, out: &Path, res: &mut RunResult) -> Result<Spine, String> {
    let dir = out.join("path");
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;
    let t = StageTimer::start("path: build, RC, write Verilog/SPEF/SDC");
    let (path, idx) = build_spine(spec)?;
    let v = dir.join("spine.v");
    let spef = dir.join("spine.spef");
    let sdc = dir.join("spine.sdc");
    write_atomic(&v, crate::formats::verilog::write_verilog(&path)?)?;
    write_atomic(&spef, crate::formats::spef::write_spef(&path))?;
    write_atomic(&sdc, crate::formats::sdc::write_sdc(&path, &spec.sdc, &spec.derates))?;
    check_written_against_spec(spec, idx, &sdc, &spef)?;
    res.checks.push("SDC, derates, case values and corner-RC pair written equal the spec's (read back)".into());
    t.end(res);
    Ok(Spine { path, dir, verilog: v, spef, sdc })
}

/// The path run of the spine as a pool task (the run's one pool runs it beside
/// the cells' sessions), with the default kind's netlists, the kit Liberty's
/// header, the model include `models` and the pre-driver chain `predriver`
/// (of the default kind's netlists) that drives the switching ports.
pub fn sim_task<'a>(
    spec: &'a Spec,
    spine: &'a Spine,
    header: &'a crate::model::LibHeader,
    netlists: &'a crate::run::library::Netlists,
    models: &'a Path,
    predriver: &'a crate::sim::predriver::Predriver,
) -> Result<crate::sim::pool::Task<'a, PathRun>, String> {
    let inp = PathSimInput { spec, path: &spine.path, header, netlists, models, max_step_ns: spec.sample.path_max_step_ns, predriver };
    let cost = pathsim::expected_length(&inp)?;
    Ok(crate::sim::pool::Task::new(format!("path {} (ngspice)", spine.path.module), cost, move |dir: &Path| pathsim::run_path(&inp, dir)).in_class("path"))
}

/// The path stages after the path run: the SDF written from `run`, OpenSTA with
/// the kit Liberty, with the default kind's and with each of `others` (name,
/// Liberty: comparison libraries, timed and correlated stage by stage beside
/// it, not gated), each Liberty timed in its own folder as
/// [`libraries_to_time`] lists them, the CRPR check, correlation and the gates.
pub fn time_spine(
    spec: &Spec,
    kit_liberty: &Path,
    lib: &LibraryResult,
    others: &[(String, std::path::PathBuf)],
    spine: Spine,
    run: &PathRun,
    res: &mut RunResult,
) -> Result<PathResult, String> {
    let Spine { path, dir, verilog: v, spef, sdc } = spine;
    let t = StageTimer::start("path: SDF");
    let sdf = dir.join("spine.sdf");
    write_atomic(&sdf, crate::formats::sdf::write_checked(spec, &path, run)?)?;
    t.end(res);

    let t = StageTimer::start("path: OpenSTA");
    let top = path.module.clone();
    let d_pin = path.data_pins()?.last().cloned().ok_or("path has no data pins")?;
    // The path is linked with the default kind's library; every written
    // library was read on its own in its library stage.
    sta::read_check(std::slice::from_ref(&lib.liberty), &v, &top, &spef, &sdc, Some(&sdf), &dir.join("sta_read"))?;
    res.checks.push(format!(
        "OpenSTA reads {} with the path's Verilog, SPEF, SDC and SDF, no warning",
        lib.library
    ));
    // The output port the capture flop drives: its report gives the capture clock path.
    let cap_out = path
        .output_pins(&path.capture)
        .iter()
        .filter_map(|q| path.net_driven_by(q))
        .flat_map(|n| n.loads.iter().map(|l| l.pin.clone()))
        .find(|p| path.ports.outputs.contains(p))
        .ok_or_else(|| format!("path: capture flop {} drives no output port", path.capture))?;
    let mut timed: Vec<(&str, StaTiming)> = Vec::new();
    for x in libraries_to_time(kit_liberty, &lib.liberty, others) {
        let t = sta::time_path(x.liberty, &v, &top, &sdc, &spef, None, &d_pin, &cap_out, &dir.join(&x.folder))?;
        timed.push((x.name, t));
    }
    let sdf_arr = sta::sdf_arrival(&lib.liberty, &v, &top, &sdc, Some(&spef), &sdf, &d_pin, &dir.join("sta_sdf"))?;
    let common = path.crpr_common_point()?;
    for (_, t) in &timed {
        sta::check_crpr_common(t, &common)?;
    }
    res.checks.push(format!("CRPR common point {common}: found from the built clock paths, equal to the last pin the launch and capture clock paths OpenSTA reports share"));
    t.end(res);

    let t = StageTimer::start("path: correlate and gate");
    let mut compares = Vec::new();
    for (name, timing) in &timed {
        for p in &timing.paths {
            compares.push(compare_one(name, p, timing.capture_clock(), run, &d_pin, &common)?);
        }
    }
    let rows = timed_path_rows(&compares, &d_pin, spec.limits.timed_path)?;
    res.gates.extend(rows.into_iter().map(|row| JudgedRow { judged: Judged::Written, row }));
    let mut spice_arrival = Vec::new();
    let mut sdf_list = Vec::new();
    for e in [Edge::Rise, Edge::Fall] {
        let sp = event_for_d(run, &d_pin, e)?.point(&d_pin)?.t50_ns;
        let st = *sdf_arr.get(&e).ok_or_else(|| format!("SDF arrival: no {} at {d_pin}", e.word()))?;
        spice_arrival.push((e, sp));
        sdf_list.push((e, st));
    }
    res.gates.extend(gate::sdf_arrival_edges(&d_pin, &sdf_list, &spice_arrival, spec.limits.sdf_arrival_ns)?.into_iter().map(|row| JudgedRow { judged: Judged::Written, row }));
    t.end(res);
    Ok(PathResult {
        crpr_common_point: common,
        spice_arrival,
        sdf_arrival: sdf_list,
        compares,
        files: vec![v, spef, sdc, sdf],
        port_drive: run.ports.clone(),
    })
}

/// Reads the written SDC and SPEF back and compares the SDC values, derates,
/// case values and corner-RC pair with the spec's.
pub fn check_written_against_spec(spec: &Spec, rc_index: usize, sdc: &Path, spef: &Path) -> Result<(), String> {
    let s = crate::formats::sdc::read_sdc(&std::fs::read_to_string(sdc).map_err(|e| e.to_string())?)?;
    let want = &spec.sdc;
    let mut errs = Vec::new();
    if s.clock_name != want.clock_name || s.clock_port != want.clock_port {
        errs.push(format!("clock {} on {}, spec {} on {}", s.clock_name, s.clock_port, want.clock_name, want.clock_port));
    }
    if s.period_ns != want.clock_period_ns {
        errs.push(format!("period {} ns, spec {}", s.period_ns, want.clock_period_ns));
    }
    for p in &spec.path.ports.inputs {
        match s.input_transition.get(p) {
            Some(&v) if v == want.input_transition_ns => {}
            other => errs.push(format!("input transition on {p}: {other:?}, spec {}", want.input_transition_ns)),
        }
    }
    for p in &spec.path.ports.outputs {
        match s.load.get(p) {
            Some(&v) if v == want.output_load_pf => {}
            other => errs.push(format!("load on {p}: {other:?}, spec {}", want.output_load_pf)),
        }
    }
    for ((el, _), v) in &s.derates {
        let w = if el == "early" { spec.derates.early } else { spec.derates.late };
        if *v != w {
            errs.push(format!("derate {el}: {v}, spec {w}"));
        }
    }
    for el in ["early", "late"] {
        if !s.derates.keys().any(|(e, _)| e == el) {
            errs.push(format!("no {el} derate written"));
        }
    }
    if s.case != spec.path.ports.case {
        errs.push(format!("case values {:?}, spec {:?}", s.case, spec.path.ports.case));
    }
    errs.extend(crate::formats::sdc::input_delay_errors(&s, spec));
    let sp = crate::formats::spef::read_spef(&std::fs::read_to_string(spef).map_err(|e| e.to_string())?)?;
    let rc = &spec.rc_corners[rc_index];
    if sp.corner.as_deref() != Some(rc.corner.as_str()) || sp.rc.as_deref() != Some(rc.rc.as_str()) {
        errs.push(format!("SPEF corner-RC pair {:?}/{:?}, spec {}/{}", sp.corner, sp.rc, rc.corner, rc.rc));
    }
    if errs.is_empty() { Ok(()) } else { Err(format!("written SDC/SPEF differ from the spec: {}", errs.join("; "))) }
}

#[cfg(test)]
mod tests;
