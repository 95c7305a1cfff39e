//! Real ngspice runs of the direct runs at unseen points with a gate-shaped
//! input (need $PDK_ROOT, ngspice and, for the planted faults' effects, Magic):
//! the pre-driver chain of the spec drives the related pin, a capacitor on the
//! pin's net tuned to each point's slew and edge.

mod common;

use eclat::formats::netlist::NetlistKind;
use eclat::judge::gate::{unseen_arc, UnseenLimit};
use eclat::judge::unseen::unseen_values;
use eclat::model::{ArcId, ArcModel, Edge, TimingSense};
use eclat::sim::predriver::{self, Predriver};
use eclat::sim::verify::{point_tasks, verify_points, VerifyPoint};
use eclat::spec::{InputMode, Spec};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The spec's pre-driver chain built from the kit Liberty, with the
/// netlists `net(cell)` gives for its cells.
fn chain(spec: &Spec, net: impl Fn(&str) -> PathBuf) -> Predriver {
    let kit = eclat::formats::liberty::read_file(&spec.kit_file(&spec.corner.liberty).unwrap()).unwrap();
    let mut nets = BTreeMap::new();
    let mut ports = BTreeMap::new();
    for c in &spec.sample.input.predriver {
        let p = net(c);
        ports.insert(c.clone(), eclat::formats::netlist::file_ports(&p, c).unwrap());
        nets.insert(c.clone(), p);
    }
    predriver::build(&spec.sample.input.predriver, &kit, &nets, &ports).unwrap()
}

/// A cell on plain netlists with the chain on plain netlists, and the model
/// include cut for all of them.
struct GateCell {
    spec: Spec,
    h: eclat::model::LibHeader,
    cell: eclat::spec::CellSpec,
    dir: PathBuf,
    net: PathBuf,
    models: PathBuf,
    pd: Predriver,
}

fn gate_cell(workers: usize, cell: &str, tag: &str) -> GateCell {
    let spec = common::spec(workers);
    assert_eq!(spec.sample.input.mode, InputMode::Gate, "the default spec drives inputs by a gate");
    let h = common::kit_header();
    let cell = spec.cell(cell).unwrap().clone();
    let dir = common::run_dir(tag);
    let net = common::plain_netlist(&spec, &cell.name, &dir.join("net"));
    let pd = chain(&spec, |c| common::plain_netlist(&spec, c, &dir.join("net")));
    let mut all = vec![net.clone()];
    all.extend(pd.stages.iter().map(|s| s.netlist.clone()));
    let models = common::models(&spec, &all, &dir);
    GateCell { spec, h, cell, dir, net, models, pd }
}

fn rec(v: &[VerifyPoint], slew: f64, edge: Edge) -> &VerifyPoint {
    v.iter().find(|p| p.slew == slew && p.input_edge == edge).unwrap()
}

/// clkbuf_4 A->X at two unseen points: every record's pin slew within the
/// tolerance of its point's slew; the same points with ramps for the cost and
/// the delays' change; one value against a deck written as a literal here.
#[test]
fn clkbuf4_gate_two_points_against_ramp_and_a_literal_deck() {
    let GateCell { spec, h, cell, dir, net, models, pd } = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "verify_gate_clkbuf4");
    // Two unseen points of different slews (the records are found by slew):
    // the middles of the grid cells of the first slew interval with the
    // first load interval and of the second with the fourth.
    let pts = [cell.unseen[0], cell.unseen[9]];
    assert!(pts[0][0] != pts[1][0], "{pts:?}");
    let tasks = point_tasks(&spec, &h, &models, &cell, &net, Some(&pd), &pts).unwrap();
    let (gate, t_gate) = eclat::sim::pool::run_tasks_timed("gate", 1, &dir.join("gate"), tasks).unwrap().remove(0);
    let mut ramp_spec = spec.clone();
    ramp_spec.sample.input.mode = InputMode::Ramp;
    let tasks = point_tasks(&ramp_spec, &h, &models, &cell, &net, None, &pts).unwrap();
    let (ramp, t_ramp) = eclat::sim::pool::run_tasks_timed("ramp", 1, &dir.join("ramp"), tasks).unwrap().remove(0);
    eprintln!("clkbuf_4 A->X, 2 points: gate session {t_gate:.2} s, ramp session {t_ramp:.2} s, ratio {:.1}", t_gate / t_ramp);
    assert_eq!(gate.len(), 4);
    let tol = spec.sample.input.slew_tolerance;
    for p in &gate {
        let miss = (p.pin_slew - p.slew) / p.slew;
        let cx = p.tuned_cap.unwrap();
        eprintln!("  ({} ns, {} pF) input {}: pin slew {:.5} ns ({:+.3}%), Cx {:.5} pF", p.slew, p.load, p.input_edge.word(), p.pin_slew, 100.0 * miss, cx);
        assert!(miss.abs() <= tol, "{p:?}");
        assert!(cx > spec.sample.input.tune_cap_min_pf && cx < spec.sample.input.tune_cap_max_pf, "{p:?}");
    }
    for p in &ramp {
        let g = rec(&gate, p.slew, p.input_edge);
        // clkbuf_4 is positive unate: the output follows the input's direction.
        let (dg, tg) = g.out[&g.input_edge].unwrap();
        let (dr, tr) = p.out[&p.input_edge].unwrap();
        eprintln!(
            "  ({} ns, {} pF) input {}: delay gate {:.2} ps, ramp {:.2} ps ({:+.2} ps); transition gate {:.2} ps, ramp {:.2} ps",
            p.slew,
            p.load,
            p.input_edge.word(),
            1000.0 * dg,
            1000.0 * dr,
            1000.0 * (dg - dr),
            1000.0 * tg,
            1000.0 * tr
        );
        // The same cell at the same slew and load: within 20% of each other.
        assert!((dg / dr - 1.0).abs() < 0.2 && (tg / tr - 1.0).abs() < 0.2, "{g:?} {p:?}");
    }
    literal_deck_check(&spec, &dir, &net, &models, &pd, rec(&gate, pts[0][0], Edge::Rise));
}

/// One record (clkbuf_4, input rise) against a deck written here as a literal:
/// the spec's one-inverter chain with the record's tuned Cx, its source ramp, the cell and
/// its load; the pin's 20-80% time, the delay from the pin's 50% crossing to
/// the output's, and the output's 20-80% time, rising. A factor of 2 in a unit,
/// or the fall's values in the rise's place, would miss by far more than the
/// 1% and 0.3 ps allowed here.
fn literal_deck_check(spec: &Spec, dir: &Path, net: &Path, models: &Path, pd: &Predriver, p: &VerifyPoint) {
    assert_eq!(spec.sample.input.predriver, ["sky130_fd_sc_hd__inv_6"]);
    assert!(pd.inverting());
    let d = dir.join("literal");
    eclat::sim::ngspice::prepare_dir(spec, &d).unwrap();
    let inc = |p: &Path| p.canonicalize().unwrap().display().to_string();
    // One inverter: the source falls for a rising pin, over the spec's source ramp.
    let src_end = 0.3 + spec.sample.input.source_ramp_ns;
    let deck = format!(
        "* literal check\n.lib \"{m}\" {sec}\n.include \"{c}\"\n.include \"{i6}\"\n.temp 25\n\
vpwr vpwr 0 1.8\nvgnd vgnd 0 0\nvsrc src 0 pwl(0 1.8 0.3n 1.8 {src_end}n 0)\n\
x1 src vgnd vgnd vpwr vpwr a sky130_fd_sc_hd__inv_6\n\
cx a 0 {cx}p\nxdut a vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__clkbuf_4\ncl x 0 {cl}p\n\
.control\nset num_threads=1\ntran 0.5p 3n 0 0.5p\n\
meas tran a20 when v(a)=0.36 rise=1\nmeas tran a80 when v(a)=1.44 rise=1\nmeas tran a50 when v(a)=0.9 rise=1\n\
meas tran x50 when v(x)=0.9 rise=1\nmeas tran x20 when v(x)=0.36 rise=1\nmeas tran x80 when v(x)=1.44 rise=1\n\
let ps = a80 - a20\nlet dl = x50 - a50\nlet tr = x80 - x20\necho \"RES ps=$&ps dl=$&dl tr=$&tr\" >> lit.res\nquit\n.endc\n.end\n",
        m = inc(models),
        sec = spec.corner.model_section,
        c = inc(net),
        i6 = inc(&pd.stages[0].netlist),
        cx = p.tuned_cap.unwrap(),
        cl = p.load,
    );
    let r = eclat::sim::ngspice::run_deck(&d, "lit", &deck, "literal clkbuf_4 deck").unwrap().remove(0);
    let get = |k: &str| r.get(k, "literal").unwrap() * 1e9;
    let (d_rec, t_rec) = p.out[&Edge::Rise].unwrap();
    eprintln!(
        "  literal deck: pin slew {:.5} ns (record {:.5}), delay {:.5} ns (record {:.5}), rise transition {:.5} ns (record {:.5})",
        get("ps"),
        p.pin_slew,
        get("dl"),
        d_rec,
        get("tr"),
        t_rec
    );
    let near = |a: f64, b: f64| (a - b).abs() <= (0.01 * b.abs()).max(0.0003);
    assert!(near(get("ps"), p.pin_slew) && near(get("dl"), d_rec) && near(get("tr"), t_rec), "{p:?}");
}

/// A target the chain cannot reach (faster than the chain's own output with
/// Cx at the bracket's lower end) is an error naming the cell, pin, edge and
/// point.
#[test]
fn unreachable_target_is_an_error_naming_it() {
    let GateCell { spec, h, cell, dir, net, models, pd } = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "verify_gate_reach");
    let e = verify_points(&spec, &h, &models, &cell, &net, Some(&pd), &[[0.004, 0.0031]], &dir).unwrap_err();
    eprintln!("{e}");
    for w in ["sky130_fd_sc_hd__clkbuf_4", "pin A", "rise edge", "(0.004 ns, 0.0031 pF)", "out of the pre-driver's reach", "lower end"] {
        assert!(e.contains(w), "{w:?} not in: {e}");
    }
}

/// A missing pre-driver netlist, and a garbled one, fail with an error naming
/// the pre-driver cell and the file; a spec in ramp mode refuses a chain and
/// one in gate mode needs one.
#[test]
fn missing_or_garbled_predriver_netlist_fails_clearly() {
    let GateCell { spec, h, cell, dir, net, models, pd } = gate_cell(1, "sky130_fd_sc_hd__clkbuf_4", "verify_gate_garbled");
    let pts = [cell.unseen[0]];
    let first = pd.stages[0].cell.clone();
    let mut missing = pd.clone();
    missing.stages[0].netlist = dir.join("net/no_such_predriver.spice");
    let e = verify_points(&spec, &h, &models, &cell, &net, Some(&missing), &pts, &dir).unwrap_err();
    assert!(e.contains(&first) && e.contains("no_such_predriver.spice"), "{e}");
    let garbled = dir.join("net/garbled_predriver.spice");
    std::fs::write(&garbled, "* not a netlist\nM1 a b c d nfet\n").unwrap();
    let mut bad = pd.clone();
    bad.stages[0].netlist = garbled;
    let e = verify_points(&spec, &h, &models, &cell, &net, Some(&bad), &pts, &dir).unwrap_err();
    assert!(e.contains(&first) && e.contains("garbled_predriver.spice"), "{e}");
    let e = verify_points(&spec, &h, &models, &cell, &net, None, &pts, &dir).unwrap_err();
    assert!(e.contains("\"gate\"") && e.contains("no pre-driver"), "{e}");
    let mut ramp = spec.clone();
    ramp.sample.input.mode = InputMode::Ramp;
    let e = verify_points(&ramp, &h, &models, &cell, &net, Some(&pd), &pts, &dir).unwrap_err();
    assert!(e.contains("\"ramp\"") && e.contains("pre-driver chain was given"), "{e}");
}

/// The planted faults' effects (tests/faults/: rise and fall swapped on
/// dfxtp_1 CLK->Q, capacitance written in fF under a pF header, a2bb2o_1 B1->X
/// written negative_unate) on the models of the published sample library
/// (samples/, Eclat's own extracted characterization), against gate-driven
/// direct values at every unseen point of those arcs on the netlists of the
/// sample's kind (Magic-extracted with sa and sb measured from the layout, the
/// chain too): first each model as written passes the unseen-points gate (the
/// baseline; on extracted netlists without sa and sb, dfxtp_1's
/// rise_transition missed it by 8.3%), then each faulted model misses it
/// through a value past its limit.
#[test]
fn planted_fault_effects_miss_against_gate_driven_values() {
    let spec = common::spec(2);
    let h = common::kit_header();
    let dir = common::run_dir("verify_gate_faults");
    let lib = eclat::formats::liberty::read_file(&common::top().join("samples/eclat_hd_extracted_tt_025C_1v80.lib")).unwrap();
    let lim = UnseenLimit { rel: spec.limits.unseen_rel, abs_ns: spec.limits.unseen_abs_ns };
    // The sample library's netlist kind: "extracted", with sa and sb measured
    // from the layout on every device (Magic, Netgen LVS, the product's
    // netlist stage), for the cells and the pre-driver chain alike.
    let cells = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1"];
    let mut all_cells: Vec<String> = cells.iter().map(|c| c.to_string()).collect();
    all_cells.extend(spec.sample.input.predriver.iter().cloned());
    let (prepared, _) = eclat::sim::netlists::prepare_with_stress(&spec, NetlistKind::Extracted, &all_cells, &dir.join("net")).unwrap();
    let by_cell = eclat::sim::netlists::paths_by_cell(&prepared);
    let ext = |c: &str| by_cell[c].clone();
    let pd = chain(&spec, ext);
    let nets: Vec<PathBuf> = cells.iter().map(|c| ext(c)).collect();
    let mut all = nets.clone();
    all.extend(pd.stages.iter().map(|s| s.netlist.clone()));
    let models = common::models(&spec, &all, &dir);
    let arcs = [("sky130_fd_sc_hd__dfxtp_1", "CLK", "Q"), ("sky130_fd_sc_hd__a2bb2o_1", "B1", "X")];
    let mut found = Vec::new();
    for ((c, pin, out), net) in arcs.iter().zip(&nets) {
        let cell = spec.cell(c).unwrap().clone();
        let tasks: Vec<_> = point_tasks(&spec, &h, &models, &cell, net, Some(&pd), &cell.unseen)
            .unwrap()
            .into_iter()
            .filter(|t| t.label.contains(&format!(" {pin}->{out} ")))
            .collect();
        // The arc's points in sessions of at most verify::POINTS_A_SESSION.
        assert_eq!(tasks.len(), cell.unseen.len().div_ceil(eclat::sim::verify::POINTS_A_SESSION));
        let runs = eclat::sim::pool::run_tasks_timed("faults", 2, &dir.join(c), tasks).unwrap();
        let t: f64 = runs.iter().map(|r| r.1).sum();
        let v: Vec<VerifyPoint> = runs.into_iter().flat_map(|r| r.0).collect();
        let worst = v.iter().map(|p| ((p.pin_slew - p.slew) / p.slew).abs()).fold(0.0, f64::max);
        let cx: Vec<f64> = v.iter().map(|p| p.tuned_cap.unwrap()).collect();
        eprintln!(
            "{c} {pin}->{out}: {} records in {t:.1} s, largest pin slew miss {:.3}%, Cx {:.4}..{:.4} pF",
            v.len(),
            100.0 * worst,
            cx.iter().cloned().fold(f64::INFINITY, f64::min),
            cx.iter().cloned().fold(0.0, f64::max)
        );
        ramp_against_gate(&spec, &h, &models, &cell, net, pin, out, &v, t, &dir.join(format!("{c}-ramp")));
        let id = ArcId { cell: c.to_string(), related_pin: pin.to_string(), pin: out.to_string() };
        let model = lib.arc_model(&id).unwrap_or_else(|| panic!("{id} not in the sample library"));
        found.push((model, v));
    }
    let judge = |name: &str, m: &ArcModel, v: &[VerifyPoint]| {
        let row = unseen_arc("extracted", m, &unseen_values(m, v).unwrap(), lim).unwrap();
        eprintln!("  {name}: {} worst {:.2}% pass {} ({})", m.arc, 100.0 * row.value, row.pass, row.detail);
        row
    };
    let (dff, dff_v) = &found[0];
    let (a2, a2_v) = &found[1];
    // The baseline: each model as written passes the gate against the same
    // direct values, so that each fault's miss below is the fault's and not a
    // miss the unfaulted model already had.
    for (m, v) in [(dff, dff_v), (a2, a2_v)] {
        let row = judge("as written", m, v);
        assert!(row.pass, "baseline {} misses the unseen-points gate before any fault: {row:?}", m.arc);
    }
    // (a) rise and fall swapped on the clock arc.
    let a = eclat::judge::unseen::swapped(dff);
    // (b) load indices written in fF under a pF header: read back 1000 times larger.
    let mut b = a2.clone();
    for tb in b.tables.values_mut() {
        for x in tb.index_2.iter_mut() {
            *x *= 1000.0;
        }
    }
    // (c) B1->X written negative_unate.
    let mut c = a2.clone();
    assert_eq!(c.timing_sense, TimingSense::PositiveUnate);
    c.timing_sense = TimingSense::NegativeUnate;
    for (name, m, v) in [("fault a", &a, dff_v), ("fault b", &b, a2_v), ("fault c", &c, a2_v)] {
        let row = judge(name, m, v);
        assert!(!row.pass && row.value > row.limit, "{name} not caught: {row:?}");
    }
}

/// The same arc's direct runs with ramps: the session's time against the
/// gate-driven one's and, for each record's followed output crossing, how far
/// the gate-driven delay lies from the ramp-driven one (printed).
#[allow(clippy::too_many_arguments)]
fn ramp_against_gate(spec: &Spec, h: &eclat::model::LibHeader, models: &Path, cell: &eclat::spec::CellSpec, net: &Path, pin: &str, out: &str, gate: &[VerifyPoint], t_gate: f64, dir: &Path) {
    let mut ramp_spec = spec.clone();
    ramp_spec.sample.input.mode = InputMode::Ramp;
    let tasks: Vec<_> = point_tasks(&ramp_spec, h, models, cell, net, None, &cell.unseen)
        .unwrap()
        .into_iter()
        .filter(|t| t.label.contains(&format!(" {pin}->{out} ")))
        .collect();
    let runs = eclat::sim::pool::run_tasks_timed("ramp", 2, dir, tasks).unwrap();
    let t: f64 = runs.iter().map(|r| r.1).sum();
    let ramp: Vec<VerifyPoint> = runs.into_iter().flat_map(|r| r.0).collect();
    let mut moves = Vec::new();
    for g in gate {
        let r = ramp.iter().find(|r| r.slew == g.slew && r.load == g.load && r.side == g.side && r.input_edge == g.input_edge && r.out_before == g.out_before).unwrap();
        // The crossing nearest the edge: the one the output follows with.
        let near = |p: &VerifyPoint| p.out.values().flatten().cloned().fold(None::<(f64, f64)>, |a, x| match a { Some(a) if a.0 <= x.0 => Some(a), _ => Some(x) }).unwrap();
        let (dg, dr) = (near(g).0, near(r).0);
        moves.push((1000.0 * (dg - dr), 100.0 * (dg - dr) / dr));
    }
    let ps: Vec<f64> = moves.iter().map(|m| m.0).collect();
    let rel: Vec<f64> = moves.iter().map(|m| m.1).collect();
    let mm = |v: &[f64]| (v.iter().cloned().fold(f64::INFINITY, f64::min), v.iter().cloned().fold(f64::NEG_INFINITY, f64::max), v.iter().sum::<f64>() / v.len() as f64);
    let (a, b, c) = mm(&ps);
    let (x, y, z) = mm(&rel);
    eprintln!(
        "  ramp session {t:.1} s (gate {t_gate:.1} s, ratio {:.1}); delay gate - ramp over {} records: {a:+.2}..{b:+.2} ps (mean {c:+.2}), {x:+.2}..{y:+.2}% (mean {z:+.2}%)",
        t_gate / t,
        moves.len()
    );
}
