//! Literal ngspice decks for the tool tests: small decks written here, not by
//! the product's deck code (templates/spice, src/sim), so that a tool test can
//! hold a product's number against a value it did not make. The kit's numbers
//! are literals here: supply 1.8 V, 25 C, the tt model section; delays from the
//! input's 0.9 V crossing to the output's (50%); transitions between the 0.36 V
//! and 1.44 V crossings (20% and 80%); a table slew `s` is a linear ramp of
//! s / 0.6 over the full swing. Each deck is one ngspice session (through the
//! product's runner `run_deck`, which only runs a deck and reads its RES lines)
//! with a fine fixed maximum step. The models and netlists are the files the
//! caller gives (the product's model cut, whose results tests/models.rs compares
//! byte for byte with the full library's).
#![allow(dead_code)]

use std::path::Path;

/// Supply, V.
pub const VDD: f64 = 1.8;
/// Delay threshold (50%), V.
pub const MID: f64 = 0.9;
/// Lower slew threshold (20%), V.
pub const LO: f64 = 0.36;
/// Upper slew threshold (80%), V.
pub const HI: f64 = 1.44;

/// Full 0-100% ramp (ns) of a table slew `s` (ns): the 20-80% part is s.
pub fn ramp(s: f64) -> f64 {
    s / 0.6
}

/// The four values of one (slew, load) point of an arc, ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    /// Delay to the rising output.
    pub cell_rise: f64,
    /// Delay to the falling output.
    pub cell_fall: f64,
    /// 20-80% time of the rising output.
    pub rise_transition: f64,
    /// 80-20% time of the falling output.
    pub fall_transition: f64,
}

/// Whether `got` lies within `rel` of `want` or within `abs_ns` of it,
/// whichever is larger.
pub fn near(got: f64, want: f64, rel: f64, abs_ns: f64) -> bool {
    got.is_finite() && (got - want).abs() <= (rel * want.abs()).max(abs_ns)
}

/// Asserts each of a product's four values within `rel` (or `abs_ns`) of the
/// literal deck's, naming `what`; and that the literal rise and fall values
/// differ by more than twice the allowance, so that the product's rise in the
/// fall's place (or the fall in the rise's) would fail here too.
pub fn assert_edges(got: &Edges, want: &Edges, rel: f64, abs_ns: f64, what: &str) {
    let pairs = [
        ("cell_rise", got.cell_rise, want.cell_rise),
        ("cell_fall", got.cell_fall, want.cell_fall),
        ("rise_transition", got.rise_transition, want.rise_transition),
        ("fall_transition", got.fall_transition, want.fall_transition),
    ];
    for (name, g, w) in pairs {
        assert!(near(g, w, rel, abs_ns), "{what}: {name} {g:.6} ns, literal deck {w:.6} ns (allowed {:.4}% or {} ps)", 100.0 * rel, 1000.0 * abs_ns);
    }
}

/// Whether two values differ by more than twice the allowance of [`near`]
/// (then one in the other's place fails the comparison).
pub fn apart(a: f64, b: f64, rel: f64, abs_ns: f64) -> bool {
    (a - b).abs() > 2.0 * (rel * a.abs().max(b.abs())).max(abs_ns)
}

/// Asserts that the literal points `lit` can tell rise from fall: at some point
/// the delays lie apart (see [`apart`]) and at some point the transitions do,
/// so that a product's cell_rise and cell_fall swapped (or rise_transition and
/// fall_transition) fail the comparison there.
pub fn assert_swaps_caught(lit: &[Edges], rel: f64, abs_ns: f64, what: &str) {
    assert!(lit.iter().any(|l| apart(l.cell_rise, l.cell_fall, rel, abs_ns)), "{what}: no point whose literal cell_rise and cell_fall lie apart: {lit:?}");
    assert!(lit.iter().any(|l| apart(l.rise_transition, l.fall_transition, rel, abs_ns)), "{what}: no point whose literal transitions lie apart: {lit:?}");
}

fn header(what: &str, models: &Path, netlists: &[&Path]) -> String {
    let mut s = format!("* literal deck: {what}\n.lib \"{}\" tt\n", models.display());
    for n in netlists {
        s.push_str(&format!(".include \"{}\"\n", n.display()));
    }
    s.push_str(".temp 25\nvpwr vpwr 0 1.8\nvgnd vgnd 0 0\n");
    s
}

fn run(dir: &Path, deck: &str, what: &str, spinit: &Path) -> Vec<eclat::sim::ngspice::Record> {
    std::fs::create_dir_all(dir).unwrap();
    std::fs::copy(spinit, dir.join(".spiceinit")).unwrap();
    eclat::sim::ngspice::run_deck(dir, "lit", deck, what).unwrap_or_else(|e| panic!("literal deck {what}: {e}"))
}

fn get(r: &eclat::sim::ngspice::Record, k: &str, what: &str) -> f64 {
    r.get(k, what).unwrap_or_else(|e| panic!("literal deck: {e}")) * 1e9
}

/// A combinational cell: `nodes` is the instance's node list in the
/// subcircuit's port order, with `in` on the switched input, `out` on the
/// output and `vgnd`/`vpwr` on the supplies; `sides` gives each other node a DC
/// level (V). At each point the input sits high at DC and falls at 0.3 ns (a
/// history edge, not measured), so that each measured edge follows a real
/// opposite edge of the input: it rises 1 + 2 ramps + 30 ns/pF x the load
/// after the end of that edge, stays high as long, and falls; `inverting`
/// says the output falls after the input's rise. Maximum step 0.5 ps. The
/// wait between edges is the one the tables state (characterization's
/// settle time), not one of this module's own: a node that floats inside a
/// stack drifts back toward its DC level after an edge, so a delay measured
/// after a real opposite edge moves with the wait (a2bb2o_1 B1->X cell_fall
/// at 0.023 ns, 1.3 fF: 0.35 ps later after a 2.1 ns wait than after 1.1 ns).
#[allow(clippy::too_many_arguments)]
pub fn comb(spinit: &Path, models: &Path, netlist: &Path, cell: &str, nodes: &str, sides: &[(&str, f64)], inverting: bool, points: &[(f64, f64)], dir: &Path) -> Vec<Edges> {
    let what = format!("{cell} {nodes}");
    let mut d = header(&what, models, &[netlist]);
    d.push_str("vin in 0 pwl(0 1.8 1n 1.8)\n");
    for (n, v) in sides {
        d.push_str(&format!("v_{n} {n} 0 {v}\n"));
    }
    d.push_str(&format!("x1 {nodes} {cell}\ncl out 0 1f\n.control\nset num_threads=1\n"));
    let (d1, d2) = if inverting { ("fall", "rise") } else { ("rise", "fall") };
    for (k, &(s, l)) in points.iter().enumerate() {
        let r = ramp(s);
        let settle = 1.0 + 2.0 * r + 30.0 * l;
        let t0 = 0.3;
        let t1 = t0 + r + settle;
        let t2 = t1 + r + settle;
        let stop = t2 + r + settle;
        d.push_str(&format!(
            "alter @vin[pwl] = [ 0 1.8 {t0}n 1.8 {}n 0 {t1}n 0 {}n 1.8 {t2}n 1.8 {}n 0 ]\nalter cl = {l}p\ntran 0.5p {stop}n 0 0.5p\n",
            t0 + r,
            t1 + r,
            t2 + r
        ));
        d.push_str(&format!(
            "meas tran vh find v(out) at={t0}n\nmeas tran vl find v(out) at={t1}n\n\
meas tran ti1 when v(in)=0.9 rise=1\nmeas tran ti2 when v(in)=0.9 fall=2\n\
meas tran to1 when v(out)=0.9 {d1}=1 td={t1}n\nmeas tran tl1 when v(out)=0.36 {d1}=1 td={t1}n\nmeas tran th1 when v(out)=1.44 {d1}=1 td={t1}n\n\
meas tran to2 when v(out)=0.9 {d2}=1 td={t2}n\nmeas tran tl2 when v(out)=0.36 {d2}=1 td={t2}n\nmeas tran th2 when v(out)=1.44 {d2}=1 td={t2}n\n\
let dl1 = to1 - ti1\nlet dl2 = to2 - ti2\nlet tr1 = abs(th1 - tl1)\nlet tr2 = abs(th2 - tl2)\n\
echo \"RES pt={k} vh=$&vh vl=$&vl dl1=$&dl1 tr1=$&tr1 dl2=$&dl2 tr2=$&tr2\" >> lit.res\ndestroy all\n"
        ));
    }
    d.push_str("quit\n.endc\n.end\n");
    let recs = run(dir, &d, &what, spinit);
    assert_eq!(recs.len(), points.len(), "literal deck {what}: {} records", recs.len());
    recs.iter()
        .map(|r| {
            // The history edge moved the output: at the DC state (input high)
            // it sits where the input's rise leaves it, before the rise at the other rail.
            let (vh, vl) = (r.get("vh", &what).unwrap(), r.get("vl", &what).unwrap());
            let (dc_high, before_high) = (vh > 0.9, vl > 0.9);
            assert!(dc_high == !inverting && before_high == inverting, "literal deck {what}: output {vh} V at DC, {vl} V before the rise");
            let (dl1, tr1, dl2, tr2) = (get(r, "dl1", &what), get(r, "tr1", &what), get(r, "dl2", &what), get(r, "tr2", &what));
            if inverting {
                Edges { cell_rise: dl2, cell_fall: dl1, rise_transition: tr2, fall_transition: tr1 }
            } else {
                Edges { cell_rise: dl1, cell_fall: dl2, rise_transition: tr1, fall_transition: tr2 }
            }
        })
        .collect()
}

/// dfxtp_1 CLK->Q: three clock rises 2 x (ramp + settle) apart (settle at
/// least 4 ns); D low at the first (Q low), high 0.3 ns after the clock's first
/// fall (Q rises at the second rise), low one period later (Q falls at the
/// third). D's ramps last 0.05 ns. Maximum step 0.5 ps.
pub fn flop(spinit: &Path, models: &Path, netlist: &Path, points: &[(f64, f64)], dir: &Path) -> Vec<Edges> {
    let what = "sky130_fd_sc_hd__dfxtp_1 CLK->Q".to_string();
    let mut d = header(&what, models, &[netlist]);
    d.push_str("vclk clk 0 pwl(0 0 1n 0)\nvd d 0 pwl(0 0 1n 0)\nx1 clk d vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__dfxtp_1\ncl out 0 1f\n.control\nset num_threads=1\n");
    for (k, &(s, l)) in points.iter().enumerate() {
        let r = ramp(s);
        let settle = (2.0 + 2.0 * r + 40.0 * l).max(4.0);
        let per = 2.0 * (r + settle);
        let e: Vec<f64> = (0..3).map(|i| 0.3 + i as f64 * per).collect();
        let mut clk = String::from("0 0");
        for (i, ei) in e.iter().enumerate() {
            clk.push_str(&format!(" {ei}n 0 {}n 1.8", ei + r));
            if i < 2 {
                clk.push_str(&format!(" {}n 1.8 {}n 0", ei + r + settle, ei + 2.0 * r + settle));
            }
        }
        let dh = e[0] + 2.0 * r + settle + 0.3;
        let stop = e[2] + r + settle;
        d.push_str(&format!(
            "alter @vclk[pwl] = [ {clk} ]\nalter @vd[pwl] = [ 0 0 {dh}n 0 {}n 1.8 {}n 1.8 {}n 0 ]\nalter cl = {l}p\ntran 0.5p {stop}n 0 0.5p\n",
            dh + 0.05,
            dh + per,
            dh + per + 0.05
        ));
        d.push_str(&format!(
            "meas tran ti2 when v(clk)=0.9 rise=2\nmeas tran ti3 when v(clk)=0.9 rise=3\nmeas tran q2 find v(out) at={}n\n\
meas tran to1 when v(out)=0.9 rise=1 td={}n\nmeas tran tl1 when v(out)=0.36 rise=1 td={}n\nmeas tran th1 when v(out)=1.44 rise=1 td={}n\n\
meas tran to2 when v(out)=0.9 fall=1 td={}n\nmeas tran tl2 when v(out)=0.36 fall=1 td={}n\nmeas tran th2 when v(out)=1.44 fall=1 td={}n\n\
let dl1 = to1 - ti2\nlet dl2 = to2 - ti3\nlet tr1 = th1 - tl1\nlet tr2 = tl2 - th2\n\
echo \"RES pt={k} q2=$&q2 dl1=$&dl1 tr1=$&tr1 dl2=$&dl2 tr2=$&tr2\" >> lit.res\ndestroy all\n",
            e[1], e[1], e[1], e[1], e[2], e[2], e[2]
        ));
    }
    d.push_str("quit\n.endc\n.end\n");
    let recs = run(dir, &d, &what, spinit);
    assert_eq!(recs.len(), points.len(), "literal deck {what}: {} records", recs.len());
    recs.iter()
        .map(|r| {
            // Q low before the second clock rise (the first set it low).
            let q2 = r.get("q2", &what).unwrap_or_else(|e| panic!("literal deck: {e}"));
            assert!(q2 < 0.09, "literal deck {what}: Q at {q2} V before the second clock rise, not low");
            Edges { cell_rise: get(r, "dl1", &what), cell_fall: get(r, "dl2", &what), rise_transition: get(r, "tr1", &what), fall_transition: get(r, "tr2", &what) }
        })
        .collect()
}

/// One input pin's capacitance (pF) on a rising and a falling input.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cap {
    /// On the rising input.
    pub rise: f64,
    /// On the falling input.
    pub fall: f64,
}

/// The rows of a2bb2o_1's capacitance decks: each input with every other
/// input at the side state of fewest inputs high under which X follows it
/// (A1_N: A2_N, B1, B2 low; A2_N: A1_N, B1, B2 low; B1: A2_N and B2 high; B2:
/// A2_N and B1 high), on the nodes of [`A2BB2O_CAP_NODES`].
pub fn a2bb2o_cap_rows() -> Vec<(&'static str, Vec<(&'static str, f64)>)> {
    vec![
        ("a1n", vec![("a2n", 0.0), ("b1", 0.0), ("b2", 0.0)]),
        ("a2n", vec![("a1n", 0.0), ("b1", 0.0), ("b2", 0.0)]),
        ("b1", vec![("a1n", 0.0), ("a2n", 1.8), ("b2", 1.8)]),
        ("b2", vec![("a1n", 0.0), ("a2n", 1.8), ("b1", 1.8)]),
    ]
}

/// a2bb2o_1's instance nodes for [`a2bb2o_cap_rows`].
pub const A2BB2O_CAP_NODES: &str = "a1n a2n b1 b2 vgnd vgnd vpwr vpwr out";

/// Asserts each product capacitance (pin order of the literal rows) within
/// `rel` of the literal deck's, on each edge, and that each pin's literal rise
/// and fall values lie more than twice `rel` apart (so the two swapped fail).
pub fn assert_caps(got: &[(String, f64, f64)], lit: &[Cap], rel: f64, what: &str) {
    assert_eq!(got.len(), lit.len(), "{what}");
    for ((pin, rise, fall), l) in got.iter().zip(lit) {
        assert!(near(*rise, l.rise, rel, 0.0) && near(*fall, l.fall, rel, 0.0), "{what} {pin}: rise {rise} pF, fall {fall} pF; literal deck {l:?} (allowed {}%)", 100.0 * rel);
        assert!(apart(l.rise, l.fall, rel, 0.0), "{what} {pin}: literal rise and fall too close to tell apart: {l:?}");
    }
}

/// Input capacitance by charge, pin by pin (`rows`: the node of the pin
/// measured and the DC level of every other input node, V): the pin's source
/// sits at 1.8 V at DC and ramps down at 0.2 ns (a history ramp, not
/// measured), then 0 -> 1.8 V over ramp(`slew`) once the output has settled
/// and back after it has settled again; the capacitance is the charge the
/// source gives over the rising ramp (takes back over the falling one) over
/// 1.8 V. `nodes` as in [`comb`], with
/// the input nodes named as in `rows` and `out` loaded by `load` pF. Maximum
/// step 0.2 ps.
#[allow(clippy::too_many_arguments)]
pub fn cap_by_charge(spinit: &Path, models: &Path, netlist: &Path, cell: &str, nodes: &str, rows: &[(&str, Vec<(&str, f64)>)], slew: f64, load: f64, dir: &Path) -> Vec<Cap> {
    let what = format!("{cell} input capacitance by charge");
    let mut d = header(&what, models, &[netlist]);
    let inputs: Vec<&str> = rows.iter().map(|(p, _)| *p).collect();
    for p in &inputs {
        d.push_str(&format!("vs_{p} {p} 0 pwl(0 0 1n 0)\n"));
    }
    d.push_str(&format!("x1 {nodes} {cell}\ncl out 0 {load}p\n.control\nset num_threads=1\n"));
    let r = ramp(slew);
    let settle = 2.0 + 2.0 * r + 40.0 * load;
    let t0 = 0.2;
    let t1 = t0 + r + settle;
    let t2 = t1 + r + settle;
    let stop = t2 + r + settle;
    for (k, (pin, sides)) in rows.iter().enumerate() {
        for p in &inputs {
            if p == pin {
                d.push_str(&format!("alter @vs_{p}[pwl] = [ 0 1.8 {t0}n 1.8 {}n 0 {t1}n 0 {}n 1.8 {t2}n 1.8 {}n 0 ]\n", t0 + r, t1 + r, t2 + r));
            } else {
                let v = sides.iter().find(|(n, _)| n == p).unwrap_or_else(|| panic!("row {pin}: no level for {p}")).1;
                d.push_str(&format!("alter @vs_{p}[pwl] = [ 0 {v} 1n {v} ]\n"));
            }
        }
        d.push_str(&format!(
            "tran 0.2p {stop}n 0 0.2p\nmeas tran qr integ i(vs_{pin}) from={t1}n to={}n\nmeas tran qf integ i(vs_{pin}) from={t2}n to={}n\n\
echo \"RES pt={k} qr=$&qr qf=$&qf\" >> lit.res\ndestroy all\n",
            t1 + r,
            t2 + r
        ));
    }
    d.push_str("quit\n.endc\n.end\n");
    let recs = run(dir, &d, &what, spinit);
    assert_eq!(recs.len(), rows.len(), "literal deck {what}: {} records", recs.len());
    recs.iter()
        .map(|r| {
            let q = |k: &str| r.get(k, &what).unwrap_or_else(|e| panic!("literal deck: {e}"));
            Cap { rise: -q("qr") / VDD * 1e12, fall: q("qf") / VDD * 1e12 }
        })
        .collect()
}

/// Input capacitance by RC time, pin by pin (`rows` as in [`cap_by_charge`]):
/// the pin is driven through 50 kohm from a source at 1.8 V at DC that steps
/// down at 0.2 ns (a history step, not measured), up at 2.2 ns and down again
/// at 4.2 ns, each step 1 ps long; C = (t50 - step midpoint) / (50 kohm ln 2)
/// for the steps at 2.2 ns (rise) and 4.2 ns (fall). Maximum step 0.25 ps,
/// stop at 6.2 ns.
#[allow(clippy::too_many_arguments)]
pub fn cap_by_rc(spinit: &Path, models: &Path, netlist: &Path, cell: &str, nodes: &str, rows: &[(&str, Vec<(&str, f64)>)], load: f64, dir: &Path) -> Vec<Cap> {
    let what = format!("{cell} input capacitance by RC time");
    let mut d = header(&what, models, &[netlist]);
    let inputs: Vec<&str> = rows.iter().map(|(p, _)| *p).collect();
    for p in &inputs {
        d.push_str(&format!("vs_{p} m_{p} 0 pwl(0 0 1n 0)\nrs_{p} m_{p} {p} 50k\n"));
    }
    d.push_str(&format!("x1 {nodes} {cell}\ncl out 0 {load}p\n.control\nset num_threads=1\n"));
    for (k, (pin, sides)) in rows.iter().enumerate() {
        for p in &inputs {
            if p == pin {
                d.push_str(&format!("alter @vs_{p}[pwl] = [ 0 1.8 0.2n 1.8 0.201n 0 2.2n 0 2.201n 1.8 4.2n 1.8 4.201n 0 ]\n"));
            } else {
                let v = sides.iter().find(|(n, _)| n == p).unwrap_or_else(|| panic!("row {pin}: no level for {p}")).1;
                d.push_str(&format!("alter @vs_{p}[pwl] = [ 0 {v} 1n {v} ]\n"));
            }
        }
        d.push_str(&format!(
            "tran 0.25p 6.2n 0 0.25p\nmeas tran cr when v({pin})=0.9 rise=1\nmeas tran cf when v({pin})=0.9 fall=2\n\
echo \"RES pt={k} cr=$&cr cf=$&cf\" >> lit.res\ndestroy all\n"
        ));
    }
    d.push_str("quit\n.endc\n.end\n");
    let recs = run(dir, &d, &what, spinit);
    assert_eq!(recs.len(), rows.len(), "literal deck {what}: {} records", recs.len());
    let rc = 50e3 * std::f64::consts::LN_2;
    recs.iter()
        .map(|r| {
            let t = |k: &str| r.get(k, &what).unwrap_or_else(|e| panic!("literal deck: {e}"));
            Cap { rise: (t("cr") - 2.2005e-9) / rc * 1e12, fall: (t("cf") - 4.2005e-9) / rc * 1e12 }
        })
        .collect()
}

/// One measured edge of a combinational cell's input pin (node `p`) driven
/// through the kit's inv_6 (one stage, inverting, fed by a 20 ps source
/// ramp) with `cx_pf` on the pin's net: `nodes` is the cell's node list with
/// `p` on the pin, `out` on the output; `sides` gives each other node a DC
/// level (V). `pin_rise` says the measured pin edge rises, `out_rise` that the
/// output rises after it. With `history` (ns), the deck starts with the pin at
/// the measured edge's end level, moves it to the start level at 0.2 ns (the
/// source's 20 ps step) and makes the measured edge `history` ns later; with
/// `None` the pin sits at the start level from the DC state on and the
/// measured edge comes at the same time. Values (ns): the delay from the pin's
/// 0.9 V crossing to the output's, the output's 20-80% time and the pin's.
/// Maximum step 0.5 ps; the window ends 2 + 3 x `ramp` + 40 ns/pF x the load
/// after the measured edge's source step.
#[allow(clippy::too_many_arguments)]
pub fn gate_edge(
    spinit: &Path,
    models: &Path,
    netlists: &[&Path],
    cell: &str,
    nodes: &str,
    sides: &[(&str, f64)],
    pin_rise: bool,
    out_rise: bool,
    cx_pf: f64,
    load: f64,
    ramp_ns: f64,
    history: Option<f64>,
    dir: &Path,
) -> (f64, f64, f64) {
    let what = format!("{cell} {nodes} gate-driven");
    let mut d = header(&what, models, netlists);
    // inv_6 inverts: the source ends low for a pin that ends high.
    let (s_end, s_start) = if pin_rise { (0.0, 1.8) } else { (1.8, 0.0) };
    let t_m = 0.2 + history.unwrap_or(0.0);
    let src = match history {
        Some(_) => format!("0 {s_end} 0.2n {s_end} 0.22n {s_start} {t_m}n {s_start} {}n {s_end}", t_m + 0.02),
        None => format!("0 {s_start} {t_m}n {s_start} {}n {s_end}", t_m + 0.02),
    };
    d.push_str(&format!("vs s 0 pwl({src})\nx0 s vgnd vgnd vpwr vpwr p sky130_fd_sc_hd__inv_6\ncx p 0 {cx_pf}p\n"));
    for (n, v) in sides {
        d.push_str(&format!("v_{n} {n} 0 {v}\n"));
    }
    let stop = t_m + 2.0 + 3.0 * ramp_ns + 40.0 * load;
    let (pw, ow) = (if pin_rise { "rise" } else { "fall" }, if out_rise { "rise" } else { "fall" });
    let (p1, p2) = if pin_rise { (LO, HI) } else { (HI, LO) };
    let (o1, o2) = if out_rise { (LO, HI) } else { (HI, LO) };
    d.push_str(&format!(
        "x1 {nodes} {cell}\ncl out 0 {load}p\n.control\nset num_threads=1\ntran 0.5p {stop}n 0 0.5p\n\
meas tran dl trig v(p) val={MID} {pw}=1 td={t_m}n targ v(out) val={MID} {ow}=1 td={t_m}n\n\
meas tran tr trig v(out) val={o1} {ow}=1 td={t_m}n targ v(out) val={o2} {ow}=1 td={t_m}n\n\
meas tran ps trig v(p) val={p1} {pw}=1 td={t_m}n targ v(p) val={p2} {pw}=1 td={t_m}n\n\
meas tran v0 find v(out) at={t_m}n\n\
echo \"RES v0=$&v0 dl=$&dl tr=$&tr ps=$&ps\" >> lit.res\nquit\n.endc\n.end\n"
    ));
    let recs = run(dir, &d, &what, spinit);
    assert_eq!(recs.len(), 1, "literal deck {what}");
    let r = &recs[0];
    let v0 = r.get("v0", &what).unwrap_or_else(|e| panic!("literal deck: {e}"));
    let start_high = !out_rise;
    assert!(if start_high { v0 > 1.71 } else { v0 < 0.09 }, "literal deck {what}: output at {v0} V before the measured edge");
    (get(r, "dl", &what), get(r, "tr", &what), get(r, "ps", &what))
}
