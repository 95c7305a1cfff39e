//! Layout stress parameters with the real tools (magic, netgen, ngspice) and
//! the kit under $PDK_ROOT: the three sample cells extracted, measured and
//! annotated for each extracted kind, the measured table printed, the values
//! read back by ngspice from one annotated cell, and cells whose layout cannot
//! be found or measured failing with errors that name them. A missing tool or
//! kit file fails these tests; none is skipped.

mod common;
use common::literal;

use eclat::formats::netlist::{kit_subckt, NetlistKind};
use eclat::sim::netlists::prepare_with_stress;
use eclat::sim::stress::{self, Annotation, CellFiles, CellStress};
use eclat::spec::{Spec, DEFAULT_SPEC};
use eclat::template;
use eclat::tools::magic::extract_cell;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CELLS: [&str; 3] = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__clkbuf_4"];
const CLKBUF: &str = "sky130_fd_sc_hd__clkbuf_4";

fn cells() -> Vec<String> {
    CELLS.iter().map(|s| s.to_string()).collect()
}

/// The device lines of a written netlist.
fn device_lines(path: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(path).unwrap();
    text.lines().filter(|l| l.starts_with('X')).map(String::from).collect()
}

/// The value of `key=` on a device line.
fn param<'a>(line: &'a str, key: &str) -> Option<&'a str> {
    line.split_whitespace().find_map(|t| t.strip_prefix(key).and_then(|r| r.strip_prefix('=')))
}

/// The kit's least extension of diffusion past a gate (sky130 design rule
/// poly.7: 0.25 um), in um and in .mag units of 0.005 um: no sa or sb can be
/// smaller. The least measured on the sample cells is 0.26 um, so a value
/// halved falls below it.
const DIFF_PAST_GATE_UM: f64 = 0.25;

/// The three sample cells measured and annotated: every device of the
/// "extracted" kind carries its own sa and sb and no sd; the table lists every
/// device; every sa and sb is at least the design rule's 0.25 um; and 18 of the
/// 46 devices, whose diffusion is one straight strip, have the (sa, sb) pairs
/// labelled by reading each gate's record in the kit's .mag (below, in units
/// of 0.005 um):
/// a factor of 2 on any of them, or sa and sb swapped on any but the one
/// symmetric pair, fails.
#[test]
fn measured_kind_writes_sa_sb_on_every_device() {
    let spec = Spec::default_spec();
    let dir = common::run_dir("stress/measured");
    let (nets, tables) = prepare_with_stress(&spec, NetlistKind::Extracted, &cells(), &dir).unwrap();
    println!("{}", stress::markdown_table(&tables));
    assert_eq!(tables.len(), 3);
    for (n, t) in nets.iter().zip(&tables) {
        assert_eq!(n.cell, t.cell);
        let lines = device_lines(&n.path);
        assert_eq!(lines.len(), t.devices.len(), "{}", n.cell);
        for (line, d) in lines.iter().zip(&t.devices) {
            assert!(line.starts_with(&format!("{} ", d.name)), "{line}");
            assert_eq!(param(line, "sa"), Some(stress::fmt_um(d.sa_um).as_str()), "{line}");
            assert_eq!(param(line, "sb"), Some(stress::fmt_um(d.sb_um).as_str()), "{line}");
            assert_eq!(param(line, "sd"), None, "{line}");
            assert!(d.sa_um >= DIFF_PAST_GATE_UM && d.sb_um >= DIFF_PAST_GATE_UM, "{}: sa {} um, sb {} um, below the rule's {DIFF_PAST_GATE_UM} um: {line}", n.cell, d.sa_um, d.sb_um);
            assert_eq!((d.cdl.sa, d.cdl.sb, d.cdl.sd), (0.265, 0.265, 0.28), "{}", n.cell);
        }
    }
    // (sa, sb) of a cell's devices of one model kind ("nfet" or "pfet"), as
    // written, sorted.
    let pairs = |cell: &str, kind: &str, w: f64| -> Vec<(String, String)> {
        let t = tables.iter().find(|t| t.cell == cell).unwrap();
        let mut v: Vec<(String, String)> = t
            .devices
            .iter()
            .filter(|d| d.model.contains(kind) && d.w_um == w)
            .map(|d| (stress::fmt_um(d.sa_um), stress::fmt_um(d.sb_um)))
            .collect();
        v.sort();
        v
    };
    let want = |p: &[(&str, &str)]| -> Vec<(String, String)> { p.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect() };
    // clkbuf_4: five n fingers (gates at x=80, 177, 263, 349, 435, each 30
    // long) share one diffusion from x=27 to x=523: the first has 53 units
    // (0.265 um) on its outer side, the middle one 236 and 230.
    assert_eq!(pairs(CLKBUF, "nfet", 0.42), want(&[("0.265", "2.065"), ("0.75", "1.58"), ("1.18", "1.15"), ("1.61", "0.72"), ("2.04", "0.29")]), "clkbuf_4 n fingers (sa, sb)");
    // Its five p fingers (gates at x=80, 176, 262, 348, 434) share one from
    // x=27 to x=524: 53 and 414 units for the first, 235 and 232 the middle.
    assert_eq!(pairs(CLKBUF, "pfet", 1.0), want(&[("0.265", "2.07"), ("0.745", "1.59"), ("1.175", "1.16"), ("1.605", "0.73"), ("2.035", "0.3")]), "clkbuf_4 p fingers (sa, sb)");
    // a2bb2o_1: five 0.42 um n gates (x=196, 280, 442, 526, 610) on one
    // diffusion from x=27 to x=692 (y 47..131; it runs on through the wider
    // device at x=79, whose own diffusion is not one strip): 169 and 466 units
    // for the first, 583 and 52 for the last.
    let a2 = "sky130_fd_sc_hd__a2bb2o_1";
    assert_eq!(pairs(a2, "nfet", 0.42), want(&[("0.845", "2.33"), ("1.265", "1.91"), ("2.075", "1.1"), ("2.495", "0.68"), ("2.915", "0.26")]), "a2bb2o_1 n gates on one strip (sa, sb)");
    // Its three 0.42 um p gates at the top (x=459, 543, 627; y 413..497) on a
    // diffusion from x=407 to x=709: 52 and 220, 136 and 136, 220 and 52 units
    // (by their gate nets, as Magic names them; its other 0.42 um p devices,
    // gates A1_N and A2_N at x=196 and 268, y 297..381, sit on another
    // diffusion).
    let top_p: Vec<(String, String)> = {
        let t = tables.iter().find(|t| t.cell == a2).unwrap();
        let mut v: Vec<(String, String)> = t
            .devices
            .iter()
            .filter(|d| d.model.contains("pfet") && ["B1", "B2", "a_226_47#"].contains(&d.gate.as_str()))
            .map(|d| (stress::fmt_um(d.sa_um), stress::fmt_um(d.sb_um)))
            .collect();
        v.sort();
        v
    };
    assert_eq!(top_p, want(&[("0.26", "1.1"), ("0.68", "0.68"), ("1.1", "0.26")]), "a2bb2o_1 top p gates (sa, sb)");
}

/// The CDL kind writes the CDL's triple on every device; the no-stress kind
/// writes none and gives no table.
#[test]
fn cdl_and_nostress_kinds() {
    let spec = Spec::default_spec();
    let dir = common::run_dir("stress/cdl");
    let (nets, tables) = prepare_with_stress(&spec, NetlistKind::ExtractedCdl, &cells(), &dir).unwrap();
    assert_eq!(tables.len(), 3);
    for n in &nets {
        for line in device_lines(&n.path) {
            assert_eq!((param(&line, "sa"), param(&line, "sb"), param(&line, "sd")), (Some("0.265"), Some("0.265"), Some("0.28")), "{line}");
        }
    }
    let dir = common::run_dir("stress/nostress");
    let (nets, tables) = prepare_with_stress(&spec, NetlistKind::ExtractedNostress, &cells(), &dir).unwrap();
    assert!(tables.is_empty());
    for n in &nets {
        let lines = device_lines(&n.path);
        assert!(!lines.is_empty());
        for line in lines {
            assert!(param(&line, "sa").is_none() && param(&line, "sb").is_none() && param(&line, "sd").is_none(), "{line}");
        }
    }
}

/// Runs the read-back deck on one annotated clkbuf_4 and gives the values
/// ngspice printed for `keys` (sa and sb of each named device).
fn read_back(spec: &Spec, netlist: &Path, devices: &[(String, String)], dir: &Path) -> BTreeMap<String, f64> {
    eclat::sim::ngspice::prepare_dir(spec, dir).unwrap();
    let mut lets = String::new();
    let mut echo = Vec::new();
    for (name, model) in devices {
        for p in ["sa", "sb", "sd", "l"] {
            let key = format!("{p}_{}", name.to_lowercase());
            lets.push_str(&format!("let {key} = @m.x1.{}.m{model}[{p}]\n", name.to_lowercase()));
            echo.push(format!("{key}=$&{key}"));
        }
    }
    let mut f = BTreeMap::new();
    f.insert("MODELS", spec.kit_file(&spec.kit.models).unwrap().to_string_lossy().into_owned());
    f.insert("SECTION", spec.corner.model_section.clone());
    f.insert("NETLIST", netlist.to_string_lossy().into_owned());
    f.insert("TEMP", spec.corner.temperature_c.to_string());
    f.insert("VDD", spec.corner.supply_v.to_string());
    f.insert("PORTS", "in vgnd vgnd vpwr vpwr out".to_string());
    f.insert("CELL", CLKBUF.to_string());
    f.insert("LETS", lets);
    f.insert("ECHO", echo.join(" "));
    f.insert("RESULTS", "check.res".to_string());
    let tpl = std::fs::read_to_string(common::top().join("tests/cases/stress/param_check.sp")).unwrap();
    let deck = template::fill("param_check.sp", &tpl, &f).unwrap();
    let recs = eclat::sim::ngspice::run_deck(dir, "check", &deck, "clkbuf_4 stress read-back").unwrap();
    assert_eq!(recs.len(), 1);
    recs[0].values.iter().map(|(k, v)| (k.clone(), v.unwrap_or_else(|| panic!("{k} failed")))).collect()
}

/// ngspice reads the written values as micrometres under the models'
/// `.option scale=1.0u`: each device's sa and sb print back as the written
/// number times 1e-6 m (0.265 -> 2.65e-07), l as 0.15 um; the measured kind
/// writes no sd, so the model's sd is its default, not a written value.
#[test]
fn ngspice_reads_back_the_written_values() {
    let spec = Spec::default_spec();
    let dir = common::run_dir("stress/readback");
    let cells = vec![CLKBUF.to_string()];
    let (nets, tables) = prepare_with_stress(&spec, NetlistKind::Extracted, &cells, &dir).unwrap();
    let t: &CellStress = &tables[0];
    let devices: Vec<(String, String)> = t.devices.iter().map(|d| (d.name.clone(), d.model.clone())).collect();
    let got = read_back(&spec, &nets[0].path, &devices, &dir.join("ngspice"));
    let lines = device_lines(&nets[0].path);
    for (line, d) in lines.iter().zip(&t.devices) {
        let n = d.name.to_lowercase();
        for p in ["sa", "sb"] {
            let written: f64 = param(line, p).unwrap().parse().unwrap();
            let printed = got[&format!("{p}_{n}")];
            println!("{} {} {p} written {written} um, ngspice {printed:e} m", d.name, d.model);
            assert!((printed - written * 1e-6).abs() <= 1e-6 * written * 1e-6, "{}: {p} {printed} vs {written}", d.name);
        }
        assert!((got[&format!("l_{n}")] - 0.15e-6).abs() < 1e-12, "{}", d.name);
        println!("{} sd (not written) ngspice {:e} m", d.name, got[&format!("sd_{n}")]);
    }
    // One value is the CDL's own number: the outer finger's 0.265 um.
    assert!(got.iter().any(|(k, v)| k.starts_with("sa_") && (v - 2.65e-7).abs() < 1e-13), "{got:?}");
}

/// Extracts `cell` with Magic into a fresh folder; gives the folder, the
/// extracted netlist's text and the kit CDL subcircuit.
fn extracted(tag: &str, cell: &str) -> (PathBuf, String, String) {
    let spec = Spec::default_spec();
    let dir = common::run_dir(&format!("stress/{tag}"));
    let net = extract_cell(&spec, cell, &dir).unwrap();
    let cdl = kit_subckt(&spec.kit_file(&spec.kit.cdl_netlist).unwrap(), cell).unwrap();
    (dir.clone(), std::fs::read_to_string(net).unwrap(), cdl)
}

/// Annotates `text` with the .mag at `mag` and the .ext Magic wrote in `dir`.
fn annotate_with(cell: &str, dir: &Path, mag: &Path, text: &str, cdl: &str) -> Result<(String, CellStress), String> {
    let ext = dir.join(format!("{cell}.ext"));
    stress::annotate_cell(cell, text, CellFiles { mag, ext: &ext, cdl_subckt: cdl }, Annotation::Measured)
}

/// A cell whose layout cannot be found or measured is an error naming it:
/// a kit layout folder that does not exist; a .mag missing after extraction;
/// a .mag with its n gates moved to a layer not measured; a .mag whose p
/// gates are gone; a .mag garbled.
#[test]
fn unmeasurable_layout_fails_naming_the_cell() {
    let spec = Spec::parse(&DEFAULT_SPEC.replace(
        "mag_dir = \"libs.ref/sky130_fd_sc_hd/mag\"",
        "mag_dir = \"libs.ref/sky130_fd_sc_hd/nomag\"",
    ))
    .unwrap();
    let dir = common::run_dir("stress/nomag");
    let e = prepare_with_stress(&spec, NetlistKind::Extracted, &[CLKBUF.to_string()], &dir).unwrap_err();
    assert!(e.contains(CLKBUF), "{e}");

    let (dir, text, cdl) = extracted("unmeasurable", CLKBUF);
    let mag = dir.join(format!("{CLKBUF}.mag"));
    let good = std::fs::read_to_string(&mag).unwrap();
    annotate_with(CLKBUF, &dir, &mag, &text, &cdl).unwrap();

    let e = annotate_with(CLKBUF, &dir, &dir.join("absent.mag"), &text, &cdl).unwrap_err();
    assert!(e.contains(CLKBUF) && e.contains("absent.mag"), "{e}");

    let planted = dir.join("npass.mag");
    std::fs::write(&planted, good.replace("<< scnmos >>", "<< npass >>")).unwrap();
    let e = annotate_with(CLKBUF, &dir, &planted, &text, &cdl).unwrap_err();
    assert!(e.contains(CLKBUF) && e.contains("npass"), "{e}");

    let planted = dir.join("nop.mag");
    std::fs::write(&planted, good.replace("<< scpmoshvt >>", "<< nwell >>")).unwrap();
    let e = annotate_with(CLKBUF, &dir, &planted, &text, &cdl).unwrap_err();
    assert!(e.contains(CLKBUF) && e.contains("pfet"), "{e}");

    let planted = dir.join("garbled.mag");
    std::fs::write(&planted, good.replacen("rect 80 47 110 131", "rect 80 47 110", 1)).unwrap();
    let e = annotate_with(CLKBUF, &dir, &planted, &text, &cdl).unwrap_err();
    assert!(e.contains(CLKBUF) && e.contains("rect"), "{e}");
}

/// A device of the extracted netlist that matches no layout device (its
/// width changed) is an error naming the cell and the device.
#[test]
fn netlist_device_without_layout_fails_naming_it() {
    let (dir, text, cdl) = extracted("nomatch", CLKBUF);
    let mag = dir.join(format!("{CLKBUF}.mag"));
    let first = text.lines().find(|l| l.starts_with('X')).unwrap();
    let name = first.split_whitespace().next().unwrap();
    let w = param(first, "w").unwrap();
    let planted = text.replacen(first, &first.replace(&format!("w={w} "), "w=0.5 ").replace(&format!("w={w}"), "w=0.5"), 1);
    assert_ne!(planted, text);
    let e = annotate_with(CLKBUF, &dir, &mag, &planted, &cdl).unwrap_err();
    assert!(e.contains(CLKBUF) && e.contains(&format!("device {name} ")), "{e}");
}

/// Every .mag of the kit's hd library read and every gate measured: the only
/// transistor layers are scnmos and scpmoshvt (no unknown layer touches poly
/// and diffusion), every gate is a rectangle, and every gate measures, with
/// its channel direction taken from the sides that touch diffusion (there is
/// no .ext here to give l). The cells without gates are the fill, tap, tie,
/// diode and spare-cell layouts.
#[test]
fn every_kit_layout_measures() {
    let spec = Spec::default_spec();
    let dir = spec.kit_file(&spec.kit.mag_dir).unwrap();
    let mut files: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "mag"))
        .collect();
    files.sort();
    assert!(files.len() > 400, "{} .mag files in {}", files.len(), dir.display());
    let mut layers = std::collections::BTreeSet::new();
    let (mut gates, mut slices, mut multi) = (0, 0, 0);
    let mut without = Vec::new();
    for f in &files {
        let cell = f.file_stem().unwrap().to_string_lossy().into_owned();
        let m = eclat::formats::mag::read(f).unwrap();
        assert_eq!((m.tech.as_str(), m.magscale), ("sky130A", (1, 2)), "{cell}");
        let gs = stress::gates(&cell, &m).unwrap_or_else(|e| panic!("{e}"));
        if gs.is_empty() {
            without.push(cell);
            continue;
        }
        for g in gs {
            layers.insert(g.layer.clone());
            let od = stress::od_rects(&m, g.polarity);
            let s = stress::measure_gate(&od, &g.rect, 0).unwrap_or_else(|e| panic!("{cell}: gate at ({}, {}): {e}", g.rect.x0, g.rect.y0));
            // The design rule's least extension of diffusion past a gate, in
            // .mag units of 0.005 um (a value halved falls below it where the
            // layout sits at the rule).
            let least = DIFF_PAST_GATE_UM / 0.005;
            assert!(s.sa >= least - 1e-9 && s.sb >= least - 1e-9, "{cell}: gate at ({}, {}): sa {} sb {} units, below {least}", g.rect.x0, g.rect.y0, s.sa, s.sb);
            gates += 1;
            slices += s.slices.len();
            multi += usize::from(s.slices.len() > 1);
        }
    }
    println!("{} layouts, {gates} gates ({multi} with more than one slice, {slices} slices), layers {layers:?}", files.len());
    println!("without gates: {}", without.join(" "));
    assert_eq!(layers.into_iter().collect::<Vec<_>>(), ["scnmos", "scpmoshvt"]);
    for c in &without {
        assert!(["fill", "tap", "conb", "diode", "sparecell"].iter().any(|k| c.contains(k)), "{c} has no gates");
    }
}

/// clkbuf_4 A->X at six of the kit table's grid points with each extracted
/// kind (no stress parameters, the CDL's, measured), printed beside the
/// kit's value at the same point; the stress parameters move every value.
/// Ramp input, so that only the stress parameters differ. Each kind's values
/// are held against a literal deck of the buffer on the same netlist
/// (tests/common/literal.rs): within 0.5% or 0.3 ps, so a factor of 2 fails;
/// some point's literal rise and fall delays, and some point's transitions, lie
/// more than twice that apart (asserted), so rise and fall swapped fail too.
#[test]
fn clkbuf4_delays_by_stress_kind() {
    let mut spec = common::spec(2);
    spec.sample.input.mode = eclat::spec::InputMode::Ramp;
    let h = common::kit_header();
    let cell = spec.cell(CLKBUF).unwrap().clone();
    let kit = eclat::formats::liberty::read_file(&spec.kit_file(&spec.corner.liberty).unwrap()).unwrap();
    let arc = eclat::model::ArcId { cell: CLKBUF.into(), related_pin: "A".into(), pin: "X".into() };
    let kit_arc = kit.arc_model(&arc).unwrap();
    let t = &kit_arc.tables[&eclat::model::TableKind::CellRise];
    let pts: Vec<(f64, f64)> = [1, 4].iter().flat_map(|&i| [1, 3, 5].map(|j| (t.index_1[i], t.index_2[j]))).collect();
    let mut by_kind = Vec::new();
    for kind in [NetlistKind::ExtractedNostress, NetlistKind::ExtractedCdl, NetlistKind::Extracted] {
        let dir = common::run_dir(&format!("stress/delay_{}", kind.name()));
        let (nets, _) = prepare_with_stress(&spec, kind, &[CLKBUF.to_string()], &dir).unwrap();
        let models = common::models(&spec, std::slice::from_ref(&nets[0].path), &dir);
        let runs = eclat::sim::characterize::characterize_points(&spec, &h, &models, &cell, &nets[0].path, &[], &pts, None, &dir.join("char")).unwrap();
        assert_eq!(runs.len(), 1);
        let text = std::fs::read_to_string(&nets[0].path).unwrap();
        assert!(text.lines().any(|l| l.split_whitespace().collect::<Vec<_>>() == [".subckt", CLKBUF, "A", "VGND", "VNB", "VPB", "VPWR", "X"]), "{}: ports not in the literal deck's order", kind.name());
        let lit = literal::comb(&common::spinit(&spec), &models, &nets[0].path, CLKBUF, "in vgnd vgnd vpwr vpwr out", &[], false, &pts, &dir.join("literal"));
        for (p, l) in runs[0].points.iter().zip(&lit) {
            let got = literal::Edges { cell_rise: p.cell_rise, cell_fall: p.cell_fall, rise_transition: p.rise_transition, fall_transition: p.fall_transition };
            literal::assert_edges(&got, l, 0.005, 0.0003, &format!("{} ({} ns, {} pF)", kind.name(), p.slew, p.load));
        }
        literal::assert_swaps_caught(&lit, 0.005, 0.0003, kind.name());
        by_kind.push((kind, runs[0].points.clone()));
    }
    println!("clkbuf_4 A->X (ns; % against the kit's table value at the same grid point)");
    for (n, &(slew, load)) in pts.iter().enumerate() {
        for k in eclat::model::TableKind::ALL {
            let kv = kit_arc.tables[&k].lookup(slew, load);
            let cols: Vec<String> = by_kind
                .iter()
                .map(|(kind, p)| {
                    let v = p[n].get(k);
                    format!("{} {v:.5} ({:+.1}%)", kind.name(), 100.0 * (v - kv) / kv)
                })
                .collect();
            println!("slew {slew} load {load} {}: kit {kv:.5} | {}", k.liberty_name(), cols.join(" | "));
        }
    }
    for (n, _) in pts.iter().enumerate() {
        for k in eclat::model::TableKind::ALL {
            let v: Vec<f64> = by_kind.iter().map(|(_, p)| p[n].get(k)).collect();
            assert!(v[0] != v[1] && v[0] != v[2] && v[1] != v[2], "{}: {v:?}", k.liberty_name());
        }
    }
}
