//! Layout stress parameters of the extracted netlists (BSIM4's length of
//! diffusion, LOD): `sa` and `sb`, the distances from each gate edge to the end
//! of its diffusion (OD) along the channel on either side, through neighbouring
//! fingers of the same diffusion, measured from the cell's .mag layout and
//! written on every transistor of Magic's extracted netlist; or the kit CDL
//! netlist's `sa`, `sb`, `sd` written as given.
//!
//! The chain: the .mag's gate rectangles ([`gates`]) are measured
//! ([`measure_gate`]), each is tied to its .ext device by position (the .ext
//! gives a device's gate lower-left corner), and the .ext devices are tied to
//! ext2spice's X lines, which carry no position, by signature
//! ([`match_devices`]). The written netlist is then read back and its values
//! compared with a fresh measurement ([`check_annotation`]).
//!
//! `sd` (the spacing of neighbouring fingers of one multi-finger device) is
//! read by BSIM4 only when nf > 1. Every device Magic extracts is a single
//! finger (nf = 1, ext2spice writes no nf), so no `sd` is written on measured
//! devices; the CDL kind writes the CDL's `sd` as given.
//!
//! Units: values are written in micrometres, as ext2spice writes w and l; the
//! kit's combined models set `.option scale=1.0u`, under which ngspice reads
//! `sa=0.265` as 0.265 um (it prints 2.65e-07 m back, tests/stress.rs).

use crate::formats::ext::{ExtDevice, ExtFile};
use crate::formats::mag::{MagLayout, Rect, SKY130A_LAMBDA_UM};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// The n-channel transistor layers of the sky130A tech (`active` types). The
/// kit's hd .mag files use `scnmos` only (every one of the 446 files was read);
/// the others are the tech's other 1.8 V n-channel layers, measured the same way.
pub const N_GATE_LAYERS: [&str; 3] = ["scnmos", "nmos", "nmoslvt"];
/// The p-channel transistor layers: the hd .mag files use `scpmoshvt` only;
/// the others are the tech's other 1.8 V p-channel layers.
pub const P_GATE_LAYERS: [&str; 6] = ["scpmoshvt", "scpmos", "pmos", "pmoshvt", "pmoslvt", "pmosmvt"];
/// The n diffusion layers of an n-channel device's OD (taps excluded).
pub const N_DIFF_LAYERS: [&str; 2] = ["ndiff", "ndiffc"];
/// The p diffusion layers of a p-channel device's OD (taps excluded).
pub const P_DIFF_LAYERS: [&str; 2] = ["pdiff", "pdiffc"];
/// Every other layer found in the kit's hd .mag files (wells, taps, diodes,
/// poly, contacts, metals, vias, resistor markers). A layer in none of these
/// lists whose rectangle touches both poly and diffusion is an unknown device
/// and an error.
pub const OTHER_LAYERS: [&str; 26] = [
    "nwell", "pwell", "dnwell", "poly", "polycont", "locali", "viali", "metal1", "metal2", "metal3", "metal4",
    "metal5", "via1", "via2", "via3", "via4", "rm5", "rmp", "ndiode", "ndiodec", "nsubdiff", "nsubdiffcont",
    "psubdiff", "psubdiffcont", "pdiode", "pdiodec",
];

/// Relative tolerance when an X line's w, l, area or perimeter (ext2spice
/// writes about five significant digits: 0.17887 for 7155 units^2 = 0.178875
/// um^2) is compared with the .ext's integer value.
pub const SIGNATURE_REL_TOL: f64 = 1e-4;

/// Channel type of a gate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Polarity {
    /// n-channel.
    N,
    /// p-channel.
    P,
}

/// A transistor gate of the layout: one rectangle of a transistor layer.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Gate {
    /// Its layer.
    pub layer: String,
    /// Its channel type.
    pub polarity: Polarity,
    /// Its rectangle (.mag units).
    pub rect: Rect,
}

/// One slice of a gate across its width: a run of the width with one pair of
/// distances to the OD's ends (.mag units).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Slice {
    /// Width of the run.
    pub width: i64,
    /// Distance from the low-coordinate gate edge (left or bottom) to the OD's end.
    pub sa: i64,
    /// Distance from the high-coordinate gate edge (right or top) to the OD's end.
    pub sb: i64,
}

/// A measured gate.
#[derive(Debug, Clone, PartialEq)]
pub struct GateStress {
    /// True when the channel runs along x (the gate's x extent is its length).
    pub channel_along_x: bool,
    /// Runs of the width with one (sa, sb), adjacent equal runs merged.
    pub slices: Vec<Slice>,
    /// Effective sa in .mag units (BSIM4's rule over the slices).
    pub sa: f64,
    /// Effective sb in .mag units.
    pub sb: f64,
}

/// A .ext device with its gate's measurement.
#[derive(Debug, Clone, PartialEq)]
pub struct MeasuredDevice {
    /// The .ext device.
    pub device: ExtDevice,
    /// Its gate's measurement.
    pub stress: GateStress,
}

/// A transistor line of ext2spice's netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct XDevice {
    /// Instance name (X0, X1, ...).
    pub name: String,
    /// Drain, gate, source, bulk nets.
    pub nets: [String; 4],
    /// Model (subcircuit) name.
    pub model: String,
    /// Parameters by lower-case name, values as written.
    pub params: BTreeMap<String, String>,
}

/// The stress values written on one device, in micrometres as written.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct StressValues {
    /// sa as written.
    pub sa: String,
    /// sb as written.
    pub sb: String,
    /// sd as written (CDL kind only).
    pub sd: Option<String>,
}

/// The CDL netlist's stress triple of one cell, in micrometres.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CdlStress {
    /// sa.
    pub sa: f64,
    /// sb.
    pub sb: f64,
    /// sd.
    pub sd: f64,
}

/// Which values are written on the extracted devices.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Annotation {
    /// sa, sb measured from the layout.
    Measured,
    /// The kit CDL netlist's sa, sb, sd.
    Cdl,
}

/// One extracted device in the report's table.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct DeviceStress {
    /// Instance name in the extracted netlist.
    pub name: String,
    /// Model name.
    pub model: String,
    /// Width in um.
    pub w_um: f64,
    /// Length in um.
    pub l_um: f64,
    /// Gate net.
    pub gate: String,
    /// Measured effective sa in um (as written on the measured kind).
    pub sa_um: f64,
    /// Measured effective sb in um.
    pub sb_um: f64,
    /// Number of slices (runs of the width with one sa, sb).
    pub slices: usize,
    /// The CDL's values for the cell.
    pub cdl: CdlStress,
}

/// The stress table of one cell: every extracted device, in netlist order.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CellStress {
    /// Cell name.
    pub cell: String,
    /// Its devices.
    pub devices: Vec<DeviceStress>,
}

/// The polarity of a transistor layer, or None for any other layer.
pub fn gate_polarity(layer: &str) -> Option<Polarity> {
    if N_GATE_LAYERS.contains(&layer) {
        Some(Polarity::N)
    } else if P_GATE_LAYERS.contains(&layer) {
        Some(Polarity::P)
    } else {
        None
    }
}

/// True for a layer of the gate or diffusion lists or [`OTHER_LAYERS`].
fn known_layer(layer: &str) -> bool {
    gate_polarity(layer).is_some()
        || N_DIFF_LAYERS.contains(&layer)
        || P_DIFF_LAYERS.contains(&layer)
        || OTHER_LAYERS.contains(&layer)
}

/// Errors on a layer not known here with a rectangle that touches both a
/// poly and a diffusion rectangle (a transistor of a type not measured).
pub fn check_unknown_layers(cell: &str, layout: &MagLayout) -> Result<(), String> {
    let poly = layout.rects("poly");
    let diff: Vec<Rect> = N_DIFF_LAYERS.iter().chain(&P_DIFF_LAYERS).flat_map(|l| layout.rects(l).iter().copied()).collect();
    for (layer, rects) in &layout.layers {
        if known_layer(layer) {
            continue;
        }
        if rects.iter().any(|r| poly.iter().any(|p| p.touches(r)) && diff.iter().any(|d| d.touches(r))) {
            return Err(format!("{cell}: layer {layer} touches poly and diffusion: a transistor layer not measured"));
        }
    }
    Ok(())
}

/// The gates of a layout: every rectangle of a transistor layer, touching
/// rectangles of one layer merged when their union is a rectangle. A union
/// that is not a rectangle, or an unknown transistor layer
/// ([`check_unknown_layers`]), is an error naming the cell.
pub fn gates(cell: &str, layout: &MagLayout) -> Result<Vec<Gate>, String> {
    check_unknown_layers(cell, layout)?;
    let mut out = Vec::new();
    for (layer, rects) in &layout.layers {
        let Some(polarity) = gate_polarity(layer) else { continue };
        for group in touching_groups(rects) {
            let rect = union_rect(&group).ok_or_else(|| {
                format!("{cell}: gate of layer {layer} at ({}, {}) is not a rectangle: not measured", group[0].x0, group[0].y0)
            })?;
            out.push(Gate { layer: layer.clone(), polarity, rect });
        }
    }
    Ok(out)
}

/// Groups rectangles into sets connected by [`Rect::touches`].
fn touching_groups(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    for i in 0..rects.len() {
        for j in 0..i {
            if rects[i].touches(&rects[j]) {
                let (from, to) = (group[i], group[j]);
                group.iter_mut().filter(|g| **g == from).for_each(|g| *g = to);
            }
        }
    }
    let mut by: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (i, r) in rects.iter().enumerate() {
        by.entry(group[i]).or_default().push(*r);
    }
    by.into_values().collect()
}

/// The bounding rectangle of `rects` when their areas fill it exactly.
fn union_rect(rects: &[Rect]) -> Option<Rect> {
    let b = Rect {
        x0: rects.iter().map(|r| r.x0).min()?,
        y0: rects.iter().map(|r| r.y0).min()?,
        x1: rects.iter().map(|r| r.x1).max()?,
        y1: rects.iter().map(|r| r.y1).max()?,
    };
    let area: i64 = rects.iter().map(|r| r.width() * r.height()).sum();
    (area == b.width() * b.height()).then_some(b)
}

/// The OD of a polarity: its diffusion layers, their contacts and its gate
/// layers (the diffusion continues under neighbouring gates). Substrate taps
/// are not part of it.
pub fn od_rects(layout: &MagLayout, polarity: Polarity) -> Vec<Rect> {
    let layers: Vec<&str> = match polarity {
        Polarity::N => N_DIFF_LAYERS.iter().chain(&N_GATE_LAYERS).copied().collect(),
        Polarity::P => P_DIFF_LAYERS.iter().chain(&P_GATE_LAYERS).copied().collect(),
    };
    layers.iter().flat_map(|l| layout.rects(l).iter().copied()).collect()
}

/// Which sides of `gate` an OD rectangle (other than the gate) touches with
/// an edge: (left or right, bottom or top) as two flags each.
fn touching_sides(od: &[Rect], gate: &Rect) -> ([bool; 2], [bool; 2]) {
    let yo = |r: &Rect| r.y1.min(gate.y1) > r.y0.max(gate.y0);
    let xo = |r: &Rect| r.x1.min(gate.x1) > r.x0.max(gate.x0);
    let others = || od.iter().filter(|r| *r != gate);
    (
        [others().any(|r| r.x1 == gate.x0 && yo(r)), others().any(|r| r.x0 == gate.x1 && yo(r))],
        [others().any(|r| r.y1 == gate.y0 && xo(r)), others().any(|r| r.y0 == gate.y1 && xo(r))],
    )
}

/// The channel direction of a gate of length `l` (units): along the extent
/// equal to `l`; for a square gate, or one with neither extent equal to `l`,
/// along the axis whose two sides touch diffusion (the other's not). Else an
/// error.
pub fn channel_along_x(od: &[Rect], gate: &Rect, l: i64) -> Result<bool, String> {
    match (gate.width() == l, gate.height() == l) {
        (true, false) => return Ok(true),
        (false, true) => return Ok(false),
        _ => {}
    }
    let (x, y) = touching_sides(od, gate);
    match (x == [true, true], y == [true, true]) {
        (true, false) => Ok(true),
        (false, true) => Ok(false),
        _ => Err(format!(
            "gate {}x{} with l={l}: channel direction undecided (diffusion on left/right {x:?}, bottom/top {y:?})",
            gate.width(),
            gate.height()
        )),
    }
}

/// A rectangle as (u0, u1, v0, v1): u along the channel, v across it.
fn oriented(r: &Rect, along_x: bool) -> (i64, i64, i64, i64) {
    if along_x { (r.x0, r.x1, r.y0, r.y1) } else { (r.y0, r.y1, r.x0, r.x1) }
}

/// Slices the gate across its width at every edge of an OD rectangle that
/// falls inside it and, in each slice, walks from each gate edge along the
/// channel through the OD (touching or overlapping rectangles merged) to its
/// end. A slice with no OD beyond one gate edge is an error. Adjacent slices
/// with equal distances are merged.
pub fn slices(od: &[Rect], gate: &Rect, along_x: bool) -> Result<Vec<Slice>, String> {
    let (gu0, gu1, gv0, gv1) = oriented(gate, along_x);
    let mut cuts = vec![gv0, gv1];
    for r in od {
        let (_, _, v0, v1) = oriented(r, along_x);
        cuts.extend([v0, v1].into_iter().filter(|v| *v > gv0 && *v < gv1));
    }
    cuts.sort();
    cuts.dedup();
    let mut out: Vec<Slice> = Vec::new();
    for win in cuts.windows(2) {
        let (va, vb) = (win[0], win[1]);
        let mut spans: Vec<(i64, i64)> = od
            .iter()
            .map(|r| oriented(r, along_x))
            .filter(|&(_, _, v0, v1)| v0 <= va && v1 >= vb)
            .map(|(u0, u1, _, _)| (u0, u1))
            .chain([(gu0, gu1)])
            .collect();
        spans.sort();
        let (start, end) = run_through(&spans, gu0, gu1);
        let (sa, sb) = (gu0 - start, end - gu1);
        let axis = if along_x { "y" } else { "x" };
        if sa == 0 || sb == 0 {
            let side = if sa == 0 { "low" } else { "high" };
            return Err(format!("no diffusion beyond the {side} gate edge over {axis} {va}..{vb}"));
        }
        match out.last_mut() {
            Some(last) if last.sa == sa && last.sb == sb => last.width += vb - va,
            _ => out.push(Slice { width: vb - va, sa, sb }),
        }
    }
    Ok(out)
}

/// The merged run of sorted `spans` that holds [u0, u1] (spans touching or
/// overlapping are one run).
fn run_through(spans: &[(i64, i64)], u0: i64, u1: i64) -> (i64, i64) {
    let mut runs: Vec<(i64, i64)> = Vec::new();
    for &(a, b) in spans {
        match runs.last_mut() {
            Some(last) if a <= last.1 => last.1 = last.1.max(b),
            _ => runs.push((a, b)),
        }
    }
    runs.into_iter().find(|&(a, b)| a <= u0 && b >= u1).unwrap_or((u0, u1))
}

/// Effective (sa, sb) of a gate of length `l` over its slices, by BSIM4's
/// rule for an irregular LOD (BSIM4 manual, "Effective SA and SB for
/// Irregular LOD"): 1/(SAeff + L/2) = sum_i (sw_i/W) / (sa_i + L/2), and the
/// same for SB, with W the sum of the slice widths sw_i. A value equal over
/// every slice is given as is.
pub fn effective(slices: &[Slice], l: i64) -> (f64, f64) {
    let w: i64 = slices.iter().map(|s| s.width).sum();
    let half = l as f64 / 2.0;
    let eff = |d: &dyn Fn(&Slice) -> i64| {
        if slices.iter().all(|s| d(s) == d(&slices[0])) {
            // One value over the whole width: the rule gives it back; taken
            // as is so that no rounding enters.
            return d(&slices[0]) as f64;
        }
        let inv: f64 = slices.iter().map(|s| s.width as f64 / w as f64 / (d(s) as f64 + half)).sum();
        1.0 / inv - half
    };
    (eff(&|s| s.sa), eff(&|s| s.sb))
}

/// Measures one gate of length `l` (units): channel direction, slices and
/// effective values.
pub fn measure_gate(od: &[Rect], gate: &Rect, l: i64) -> Result<GateStress, String> {
    let along_x = channel_along_x(od, gate, l)?;
    let slices = slices(od, gate, along_x)?;
    let (sa, sb) = effective(&slices, l);
    Ok(GateStress { channel_along_x: along_x, slices, sa, sb })
}

/// The polarity a model name implies (nfet or pfet in its name).
fn model_polarity(model: &str) -> Option<Polarity> {
    if model.contains("nfet") {
        Some(Polarity::N)
    } else if model.contains("pfet") {
        Some(Polarity::P)
    } else {
        None
    }
}

/// A device's name in errors: model and position.
fn ext_name(d: &ExtDevice) -> String {
    format!("{} at ({}, {})", d.model, d.x, d.y)
}

/// Ties every .ext device to the gate whose lower-left corner is its
/// position, checks the model's polarity and the gate's length and width
/// against the device's l and w, and measures it. A device with no gate or
/// a gate with no device (each used once), a cell with subcells or devices
/// other than transistors, or no gates at all, is an error naming the cell
/// and device.
pub fn measure_cell(cell: &str, layout: &MagLayout, ext: &ExtFile) -> Result<Vec<MeasuredDevice>, String> {
    if !layout.uses.is_empty() {
        return Err(format!("{cell}: layout places subcells ({}): not measured", layout.uses.join(", ")));
    }
    if let Some((kind, model)) = ext.others.first() {
        return Err(format!("{cell}: device {kind} {model} in the .ext is not a transistor: not measured"));
    }
    let gates = gates(cell, layout)?;
    if gates.is_empty() || ext.devices.is_empty() {
        return Err(format!("{cell}: no transistor gates in the layout ({} gates, {} .ext devices)", gates.len(), ext.devices.len()));
    }
    let mut used = vec![false; gates.len()];
    let mut out = Vec::new();
    for d in &ext.devices {
        let err = |m: String| format!("{cell}: device {}: {m}", ext_name(d));
        let i = gates
            .iter()
            .position(|g| g.rect.x0 == d.x && g.rect.y0 == d.y)
            .ok_or_else(|| err("no gate rectangle of a transistor layer has its lower-left corner there".into()))?;
        if std::mem::replace(&mut used[i], true) {
            return Err(err("its gate is already another device's".into()));
        }
        let g = &gates[i];
        if model_polarity(&d.model) != Some(g.polarity) {
            return Err(err(format!("gate layer {} does not fit the model", g.layer)));
        }
        let od = od_rects(layout, g.polarity);
        let stress = measure_gate(&od, &g.rect, d.l).map_err(err)?;
        let (len, wid) = if stress.channel_along_x { (g.rect.width(), g.rect.height()) } else { (g.rect.height(), g.rect.width()) };
        if (len, wid) != (d.l, d.w) {
            return Err(err(format!("gate is {len} long and {wid} wide, the device l={} w={}", d.l, d.w)));
        }
        out.push(MeasuredDevice { device: d.clone(), stress });
    }
    if let Some(i) = used.iter().position(|u| !u) {
        let g = &gates[i];
        return Err(format!("{cell}: gate {} at ({}, {}) is no .ext device's", g.layer, g.rect.x0, g.rect.y0));
    }
    Ok(out)
}

/// The transistor lines of a netlist (`X` lines with `+` continuations): name,
/// four nets, the model (the last token without `=`) and parameters. A line
/// without four nets is an error naming it.
pub fn x_devices(text: &str) -> Result<Vec<XDevice>, String> {
    x_line_groups(text).into_iter().map(|(_, toks)| parse_x(&toks)).collect()
}

/// The X lines of `text` as (index of the last physical line, tokens of the
/// line and its continuations).
fn x_line_groups(text: &str) -> Vec<(usize, Vec<String>)> {
    let mut out: Vec<(usize, Vec<String>)> = Vec::new();
    let mut open = false;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim_start();
        if let (true, Some(rest)) = (open, t.strip_prefix('+')) {
            let last = out.last_mut().expect("open X line");
            last.0 = i;
            last.1.extend(rest.split_whitespace().map(String::from));
            continue;
        }
        open = t.starts_with('X') || t.starts_with('x');
        if open {
            out.push((i, t.split_whitespace().map(String::from).collect()));
        }
    }
    out
}

/// Parses the tokens of one X line.
fn parse_x(t: &[String]) -> Result<XDevice, String> {
    let line = t.join(" ");
    let m = t.iter().rposition(|w| !w.contains('=')).unwrap_or(0);
    if m != 5 {
        return Err(format!("device line {line:?}: expected name, four nets and a model"));
    }
    let mut params = BTreeMap::new();
    for p in &t[m + 1..] {
        let (k, v) = p.split_once('=').unwrap_or_default();
        params.insert(k.to_ascii_lowercase(), v.to_string());
    }
    Ok(XDevice {
        name: t[0].clone(),
        nets: [t[1].clone(), t[2].clone(), t[3].clone(), t[4].clone()],
        model: t[5].clone(),
        params,
    })
}

/// A parameter of an X device as a number; an error names the device.
fn num(x: &XDevice, key: &str) -> Result<f64, String> {
    let v = x.params.get(key).ok_or_else(|| format!("device {}: no {key}=", x.name))?;
    v.parse::<f64>().map_err(|_| format!("device {}: {key}={v} is not a number", x.name))
}

/// True when `value` (um or um^2) is within [`SIGNATURE_REL_TOL`] of
/// `units` x `scale`.
fn close(value: f64, units: i64, scale: f64) -> bool {
    let want = units as f64 * scale;
    (value - want).abs() <= SIGNATURE_REL_TOL * want.abs().max(scale)
}

/// True when an X line and an .ext device have the same signature: model,
/// bulk and gate nets, w and l, and the unordered pair of {drain, source}
/// nets with their areas and perimeters (`unit` = um per .mag unit).
pub fn same_signature(x: &XDevice, d: &ExtDevice, unit: f64) -> Result<bool, String> {
    let [drain, gate, source, bulk] = &x.nets;
    if x.model != d.model || *gate != d.gate || *bulk != d.bulk {
        return Ok(false);
    }
    if !close(num(x, "w")?, d.w, unit) || !close(num(x, "l")?, d.l, unit) {
        return Ok(false);
    }
    let xd = (drain, num(x, "ad")?, num(x, "pd")?);
    let xs = (source, num(x, "as")?, num(x, "ps")?);
    let fits = |t: &(&String, f64, f64), e: &crate::formats::ext::ExtTerminal| {
        *t.0 == e.net && close(t.1, e.area, unit * unit) && close(t.2, e.perim, unit)
    };
    Ok((fits(&xd, &d.terms[0]) && fits(&xs, &d.terms[1])) || (fits(&xd, &d.terms[1]) && fits(&xs, &d.terms[0])))
}

/// Ties each X line to one .ext device of the same signature (the result
/// gives the .ext index of each X line). Devices with equal signatures are
/// electrically parallel (same model, size, nets and diffusion areas) and
/// interchangeable, so any one-to-one assignment among them gives the same
/// circuit; BSIM4's stress terms are symmetric in sa and sb, so which
/// diffusion side is the drain does not matter either. An X line with no
/// unused device of its signature, or a device left over, is an error naming
/// the cell and device.
pub fn match_devices(cell: &str, xs: &[XDevice], devs: &[ExtDevice], unit: f64) -> Result<Vec<usize>, String> {
    let mut used = vec![false; devs.len()];
    let mut out = Vec::new();
    for x in xs {
        let mut found = None;
        for (i, d) in devs.iter().enumerate() {
            if !used[i] && same_signature(x, d, unit).map_err(|e| format!("{cell}: {e}"))? {
                found = Some(i);
                break;
            }
        }
        let i = found.ok_or_else(|| format!("{cell}: device {} ({}) matches no unused .ext device by signature", x.name, x.model))?;
        used[i] = true;
        out.push(i);
    }
    if let Some(i) = used.iter().position(|u| !u) {
        return Err(format!("{cell}: .ext device {} matches no device line of the netlist", ext_name(&devs[i])));
    }
    Ok(out)
}

/// A length in um as written: at most six decimals, trailing zeros dropped.
pub fn fmt_um(v: f64) -> String {
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s == "-0" { "0".to_string() } else { s.to_string() }
}

/// Appends ` sa=.. sb=..` (and ` sd=..`) to every X line of `text` (to its
/// last continuation line), from `values` by instance name. A device with no
/// values, or one that already carries sa, sb or sd, is an error naming the
/// cell and device.
pub fn annotate(cell: &str, text: &str, values: &BTreeMap<String, StressValues>) -> Result<String, String> {
    let mut suffix: BTreeMap<usize, String> = BTreeMap::new();
    for (last, toks) in x_line_groups(text) {
        let x = parse_x(&toks).map_err(|e| format!("{cell}: {e}"))?;
        if ["sa", "sb", "sd"].iter().any(|k| x.params.contains_key(*k)) {
            return Err(format!("{cell}: device {} already carries stress parameters", x.name));
        }
        let v = values.get(&x.name).ok_or_else(|| format!("{cell}: device {}: no stress values to write", x.name))?;
        let mut s = format!(" sa={} sb={}", v.sa, v.sb);
        if let Some(sd) = &v.sd {
            let _ = write!(s, " sd={sd}");
        }
        suffix.insert(last, s);
    }
    let mut out = String::with_capacity(text.len() + 32 * suffix.len());
    for (i, line) in text.lines().enumerate() {
        out.push_str(line);
        if let Some(s) = suffix.get(&i) {
            out.push_str(s);
        }
        out.push('\n');
    }
    Ok(out)
}

/// Reads the annotated netlist back and checks that every device carries
/// sa and sb (and sd exactly when the expected values have it), and that the
/// multiset of (signature, values) over its devices equals the expected one:
/// `expected[i]` are the values the .ext device `devs[i]` must carry. A
/// device's signature class is the set of .ext devices it matches
/// ([`same_signature`]). An error names the cell and the first device whose
/// values are missing or are no unused expectation of its signature.
pub fn check_annotation(cell: &str, text: &str, devs: &[ExtDevice], expected: &[StressValues], unit: f64) -> Result<(), String> {
    let xs = x_devices(text).map_err(|e| format!("{cell}: {e}"))?;
    if xs.len() != devs.len() {
        return Err(format!("{cell}: {} device lines after annotation, {} layout devices", xs.len(), devs.len()));
    }
    let mut left: Vec<Option<&StressValues>> = expected.iter().map(Some).collect();
    for x in &xs {
        let err = |m: &str| format!("{cell}: device {}: {m}", x.name);
        let got = StressValues {
            sa: x.params.get("sa").cloned().ok_or_else(|| err("no sa after annotation"))?,
            sb: x.params.get("sb").cloned().ok_or_else(|| err("no sb after annotation"))?,
            sd: x.params.get("sd").cloned(),
        };
        let mut hit = None;
        for (i, d) in devs.iter().enumerate() {
            if left[i] == Some(&got) && same_signature(x, d, unit).map_err(|e| format!("{cell}: {e}"))? {
                hit = Some(i);
                break;
            }
        }
        let i = hit.ok_or_else(|| {
            err(&format!(
                "carries sa={} sb={}{} which are not the values of any layout device of its signature",
                got.sa,
                got.sb,
                got.sd.as_ref().map(|s| format!(" sd={s}")).unwrap_or_default()
            ))
        })?;
        left[i] = None;
    }
    Ok(())
}

/// The kit CDL subcircuit's one (sa, sb, sd) triple: every device line (`M`
/// lines with `+` continuations) must carry all three with the same values.
/// No device, a device without one of them, or two different triples is an
/// error naming the cell (mapping CDL devices to extracted fingers is not
/// built).
pub fn cdl_triple(cell: &str, cdl_subckt: &str) -> Result<CdlStress, String> {
    let mut logical: Vec<Vec<String>> = Vec::new();
    for line in cdl_subckt.lines() {
        let t = line.trim_start();
        match (t.strip_prefix('+'), logical.last_mut()) {
            (Some(rest), Some(last)) => last.extend(rest.split_whitespace().map(String::from)),
            _ => logical.push(t.split_whitespace().map(String::from).collect()),
        }
    }
    let devices: Vec<Vec<String>> =
        logical.into_iter().filter(|d| d.first().is_some_and(|n| n.starts_with(['M', 'm']))).collect();
    let mut triples: Vec<(String, CdlStress)> = Vec::new();
    for d in &devices {
        let get = |k: &str| -> Result<f64, String> {
            let v = d
                .iter()
                .find_map(|t| t.split_once('=').filter(|(a, _)| a.eq_ignore_ascii_case(k)).map(|(_, v)| v.to_string()))
                .ok_or_else(|| format!("{cell}: CDL device {} has no {k}=", d[0]))?;
            v.parse::<f64>().map_err(|_| format!("{cell}: CDL device {}: {k}={v} is not a number", d[0]))
        };
        triples.push((d[0].clone(), CdlStress { sa: get("sa")?, sb: get("sb")?, sd: get("sd")? }));
    }
    let (first_name, first) = triples.first().cloned().ok_or_else(|| format!("{cell}: CDL subcircuit has no devices"))?;
    if let Some((name, t)) = triples.iter().find(|(_, t)| *t != first) {
        return Err(format!(
            "{cell}: CDL devices carry more than one (sa, sb, sd): {first_name} ({}, {}, {}) and {name} ({}, {}, {}); mapping CDL devices to extracted fingers is not built",
            first.sa, first.sb, first.sd, t.sa, t.sb, t.sd
        ));
    }
    Ok(first)
}

/// The values each .ext device carries for `how` (in the order of `measured`).
fn values_for(measured: &[MeasuredDevice], cdl: &CdlStress, how: Annotation, unit: f64) -> Vec<StressValues> {
    measured
        .iter()
        .map(|m| match how {
            Annotation::Measured => StressValues { sa: fmt_um(m.stress.sa * unit), sb: fmt_um(m.stress.sb * unit), sd: None },
            Annotation::Cdl => StressValues { sa: fmt_um(cdl.sa), sb: fmt_um(cdl.sb), sd: Some(fmt_um(cdl.sd)) },
        })
        .collect()
}

/// The files of one cell's stress annotation.
#[derive(Debug, Clone, Copy)]
pub struct CellFiles<'a> {
    /// The cell's .mag layout (the copy Magic extracted).
    pub mag: &'a Path,
    /// Magic's .ext of it.
    pub ext: &'a Path,
    /// The kit CDL subcircuit text of the cell.
    pub cdl_subckt: &'a str,
}

/// Measures a cell, writes `how`'s values on every device of the extracted
/// netlist `text`, and checks the written text against a fresh measurement.
/// Gives the annotated text and the cell's table. Every error names the cell
/// (and the device where there is one).
pub fn annotate_cell(cell: &str, text: &str, files: CellFiles, how: Annotation) -> Result<(String, CellStress), String> {
    let layout = crate::formats::mag::read(files.mag).map_err(|e| format!("{cell}: layout: {e}"))?;
    if layout.tech != "sky130A" {
        return Err(format!("{cell}: layout tech {} is not sky130A (unit length unknown)", layout.tech));
    }
    let unit = layout.unit_um(SKY130A_LAMBDA_UM);
    let ext = crate::formats::ext::read(files.ext).map_err(|e| format!("{cell}: {e}"))?;
    let cdl = cdl_triple(cell, files.cdl_subckt)?;
    let measured = measure_cell(cell, &layout, &ext)?;
    let xs = x_devices(text).map_err(|e| format!("{cell}: {e}"))?;
    let tie = match_devices(cell, &xs, &ext.devices, unit)?;
    let values = values_for(&measured, &cdl, how, unit);
    let by_name: BTreeMap<String, StressValues> = xs.iter().zip(&tie).map(|(x, &i)| (x.name.clone(), values[i].clone())).collect();
    let annotated = annotate(cell, text, &by_name)?;
    // The check measures the layout again rather than reusing the values written.
    let again = values_for(&measure_cell(cell, &layout, &ext)?, &cdl, how, unit);
    check_annotation(cell, &annotated, &ext.devices, &again, unit)?;
    let devices = xs
        .iter()
        .zip(&tie)
        .map(|(x, &i)| {
            let m = &measured[i];
            DeviceStress {
                name: x.name.clone(),
                model: x.model.clone(),
                w_um: m.device.w as f64 * unit,
                l_um: m.device.l as f64 * unit,
                gate: m.device.gate.clone(),
                sa_um: m.stress.sa * unit,
                sb_um: m.stress.sb * unit,
                slices: m.stress.slices.len(),
                cdl,
            }
        })
        .collect();
    Ok((annotated, CellStress { cell: cell.to_string(), devices }))
}

/// The stress tables of `cells` as one markdown table: every extracted
/// device with its measured sa, sb (effective, um), slice count, and the kit
/// CDL's sa, sb, sd.
pub fn markdown_table(cells: &[CellStress]) -> String {
    let mut s = String::from(
        "| cell | device | model | w (um) | l (um) | gate net | sa measured (um) | sb measured (um) | slices | sa CDL | sb CDL | sd CDL |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for c in cells {
        for d in &c.devices {
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                c.cell.trim_start_matches("sky130_fd_sc_hd__"),
                d.name,
                d.model.trim_start_matches("sky130_fd_pr__"),
                fmt_um(d.w_um),
                fmt_um(d.l_um),
                d.gate,
                fmt_um(d.sa_um),
                fmt_um(d.sb_um),
                d.slices,
                fmt_um(d.cdl.sa),
                fmt_um(d.cdl.sb),
                fmt_um(d.cdl.sd)
            );
        }
    }
    s
}

#[cfg(test)]
mod tests;
