//! Extraction and LVS with the real tools (magic, netgen) and the kit under
//! $PDK_ROOT. A missing tool or kit fails these tests; none is skipped.
//! Planted netlists (a transistor removed or added, two nets merged, a net
//! split, drain and gate swapped, a width or length changed) are made at run
//! time from the extracted netlists (or, for one test, from the kit
//! subcircuits) and written under runs/tests/lvs/, never committed.

mod common;

use eclat::formats::netlist::{kit_subckt, subckt_ports, NetlistKind};
use eclat::sim::netlists::prepare;
use eclat::spec::{Spec, DEFAULT_SPEC};
use eclat::tools::magic::extract_cell;
use eclat::tools::netgen::{cells_verdict, lvs, LvsReport};
use std::path::{Path, PathBuf};

const DFF: &str = "sky130_fd_sc_hd__dfxtp_1";
const CELLS: [&str; 3] = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__clkbuf_4"];

fn work(tag: &str) -> PathBuf {
    common::run_dir(&format!("lvs/{tag}"))
}

/// Extracts `cell` into a fresh folder and writes its kit subcircuit beside it.
fn extracted(tag: &str, cell: &str) -> (Spec, PathBuf, PathBuf, PathBuf) {
    let spec = Spec::default_spec();
    let dir = work(tag);
    let ext = extract_cell(&spec, cell, &dir).unwrap();
    let kit = spec.kit_file(&spec.kit.spice_netlist).unwrap();
    let reference = dir.join(format!("{cell}_kit.spice"));
    std::fs::write(&reference, kit_subckt(&kit, cell).unwrap()).unwrap();
    (spec, dir, ext, reference)
}

/// Runs LVS of dfxtp_1 on `text` written as a planted copy of the extracted netlist.
fn lvs_of(spec: &Spec, dir: &Path, reference: &Path, name: &str, text: &str) -> Result<LvsReport, String> {
    lvs_cell_of(spec, DFF, dir, reference, name, text)
}

/// Runs LVS of `cell` on `text` written as `dir/name`, in `dir/lvs_name/`.
fn lvs_cell_of(spec: &Spec, cell: &str, dir: &Path, reference: &Path, name: &str, text: &str) -> Result<LvsReport, String> {
    let p = dir.join(name);
    std::fs::write(&p, text).unwrap();
    lvs(spec, cell, &p, reference, &dir.join(format!("lvs_{name}")))
}

/// `text` without its first transistor line.
fn without_first_device(text: &str) -> String {
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let i = first_device(&lines);
    lines.remove(i);
    lines.join("\n") + "\n"
}

/// `text` with a copy of its first n-channel transistor line added before
/// `.ends`, renamed and connected as `terminals` (drain gate source bulk).
fn with_added_device(text: &str, terminals: [&str; 4]) -> String {
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let nfet = lines
        .iter()
        .find(|l| l.starts_with('X') && l.contains("sky130_fd_pr__nfet_01v8 "))
        .expect("an nfet line")
        .clone();
    let t: Vec<&str> = nfet.split_whitespace().collect();
    let added = format!("Xeclat_added {} {}", terminals.join(" "), t[5..].join(" "));
    let end = lines.iter().position(|l| l.trim().eq_ignore_ascii_case(".ends")).expect(".ends");
    lines.insert(end, added);
    lines.join("\n") + "\n"
}

/// `text` with every token `from` (a whole net name) replaced by `to`.
fn with_net_renamed(text: &str, from: &str, to: &str) -> String {
    assert!(text.split_whitespace().any(|t| t == from), "no net {from}");
    text.lines()
        .map(|l| l.split_whitespace().map(|t| if t == from { to } else { t }).collect::<Vec<_>>().join(" ") + "\n")
        .collect()
}

/// `text` with the source of the first transistor whose source is an internal
/// net (named a_...) moved to a new net of its own.
fn with_net_split(text: &str) -> String {
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let i = lines
        .iter()
        .position(|l| l.starts_with('X') && l.split_whitespace().nth(3).is_some_and(|s| s.starts_with("a_")))
        .expect("a transistor with an internal source net");
    let mut t: Vec<String> = lines[i].split_whitespace().map(String::from).collect();
    t[3] = "eclat_split_net".to_string();
    lines[i] = t.join(" ");
    lines.join("\n") + "\n"
}

/// The index of the first transistor line.
fn first_device(lines: &[String]) -> usize {
    lines.iter().position(|l| l.starts_with('X')).expect("a device line")
}

/// Scales parameter `key` of the first transistor by `factor`.
fn scale_param(text: &str, key: &str, factor: f64) -> (String, f64, f64) {
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let i = first_device(&lines);
    let mut old = 0.0;
    let mut new = 0.0;
    let toks: Vec<String> = lines[i]
        .split_whitespace()
        .map(|t| {
            if let Some(v) = t.strip_prefix(&format!("{key}=")) {
                old = v.parse::<f64>().unwrap();
                new = old * factor;
                format!("{key}={new:.7}")
            } else {
                t.to_string()
            }
        })
        .collect();
    assert!(old > 0.0, "no {key}= on {}", lines[i]);
    lines[i] = toks.join(" ");
    (lines.join("\n") + "\n", old, new)
}

#[test]
fn three_cells_extract_and_pass_lvs() {
    let spec = Spec::default_spec();
    let dir = work("prepare_extracted");
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    let nets = prepare(&spec, NetlistKind::Extracted, &cells, &dir).unwrap();
    let kit = spec.kit_file(&spec.kit.spice_netlist).unwrap();
    assert_eq!(nets.len(), 3);
    for n in &nets {
        let text = std::fs::read_to_string(&n.path).unwrap();
        assert_eq!(n.path, dir.join("netlists/extracted").join(format!("{}.spice", n.cell)));
        assert_eq!(text.matches(".subckt").count(), 1);
        // Parasitic capacitors are kept in the simulated netlist.
        assert!(text.lines().any(|l| l.starts_with('C')), "{}: no capacitors", n.cell);
        let kit_ports = subckt_ports(&kit_subckt(&kit, &n.cell).unwrap()).unwrap();
        assert_eq!(n.ports, kit_ports);
        let report = std::fs::read_to_string(dir.join("extract").join(&n.cell).join(format!("{}_lvs.out", n.cell))).unwrap();
        assert!(report.contains("Final result: Circuits match uniquely."), "{}", n.cell);
        assert!(dir.join("extract").join(&n.cell).join("magic.log").is_file());
    }
}

#[test]
fn three_cells_plain() {
    let spec = Spec::default_spec();
    let dir = work("prepare_plain");
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    let nets = prepare(&spec, NetlistKind::Plain, &cells, &dir).unwrap();
    for n in &nets {
        let text = std::fs::read_to_string(&n.path).unwrap();
        assert_eq!(n.path, dir.join("netlists/plain").join(format!("{}.spice", n.cell)));
        assert_eq!(text.matches(".subckt").count(), 1);
        assert!(text.contains(&format!(".subckt {} ", n.cell)));
        assert!(n.ports.contains(&"VPWR".to_string()));
    }
}

#[test]
fn clean_extraction_passes() {
    let (spec, dir, ext, reference) = extracted("clean", DFF);
    let r = lvs(&spec, DFF, &ext, &reference, &dir.join("lvs")).unwrap();
    assert!(r.matched(), "{}", r.summary());
    r.verdict().unwrap();
}

/// One device fewer in the layout netlist than in the kit netlist.
#[test]
fn removed_transistor_fails() {
    let (spec, dir, ext, reference) = extracted("removed", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    let r = lvs_of(&spec, &dir, &reference, "removed.spice", &without_first_device(&text)).unwrap();
    assert!(!r.matched());
    assert_eq!(r.layout.devices + 1, r.kit.devices, "{}", r.summary());
    assert_eq!(r.layout.nets, r.kit.nets, "{}", r.summary());
    let e = r.verdict().unwrap_err();
    assert!(e.contains(DFF) && e.contains("Mismatch") && e.contains("Number of devices:"), "{e}");
}

/// One device more in the layout netlist (an n-channel transistor from D to
/// Q to VGND, in parallel with no device of the cell).
#[test]
fn added_transistor_fails() {
    let (spec, dir, ext, reference) = extracted("added", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    let r = lvs_of(&spec, &dir, &reference, "added.spice", &with_added_device(&text, ["Q", "D", "VGND", "VNB"])).unwrap();
    assert!(!r.matched());
    assert_eq!(r.layout.devices, r.kit.devices + 1, "{}", r.summary());
    assert_eq!(r.layout.nets, r.kit.nets, "{}", r.summary());
    let e = r.verdict().unwrap_err();
    assert!(e.contains(DFF) && e.contains("Number of devices:"), "{e}");
}

/// One net fewer in the layout netlist: two internal nets of dfxtp_1
/// (a_1017_47# and a_592_47#, named by Magic from the layout) made one.
#[test]
fn merged_nets_fail() {
    let (spec, dir, ext, reference) = extracted("merged", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    let merged = with_net_renamed(&text, "a_1017_47#", "a_592_47#");
    let r = lvs_of(&spec, &dir, &reference, "merged.spice", &merged).unwrap();
    assert!(!r.matched());
    assert_eq!(r.layout.nets + 1, r.kit.nets, "{}", r.summary());
    assert_eq!(r.layout.devices, r.kit.devices, "{}", r.summary());
    let e = r.verdict().unwrap_err();
    assert!(e.contains(DFF) && e.contains("Number of nets:"), "{e}");
}

/// One net more in the layout netlist: one transistor's source moved to a net
/// of its own.
#[test]
fn split_net_fails() {
    let (spec, dir, ext, reference) = extracted("split", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    let r = lvs_of(&spec, &dir, &reference, "split.spice", &with_net_split(&text)).unwrap();
    assert!(!r.matched());
    assert_eq!(r.layout.nets, r.kit.nets + 1, "{}", r.summary());
    assert_eq!(r.layout.devices, r.kit.devices, "{}", r.summary());
    let e = r.verdict().unwrap_err();
    assert!(e.contains(DFF) && e.contains("Number of nets:"), "{e}");
}

#[test]
fn swapped_nets_fail() {
    let (spec, dir, ext, reference) = extracted("swapped", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    // Swap drain and gate of the first transistor whose drain and gate differ
    // (drain and source are permutable, so that swap would be no fault).
    let i = lines
        .iter()
        .position(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            l.starts_with('X') && t[1] != t[2]
        })
        .unwrap();
    let mut t: Vec<String> = lines[i].split_whitespace().map(String::from).collect();
    t.swap(1, 2);
    lines[i] = t.join(" ");
    let r = lvs_of(&spec, &dir, &reference, "swapped.spice", &(lines.join("\n") + "\n")).unwrap();
    assert!(!r.matched(), "{}", r.summary());
    assert!(r.verdict().unwrap_err().contains("do not match"), "{}", r.summary());
}

/// Netgen's kit tolerance on W and L is 1% of the mean of the two values
/// (measured: w=0.4242 against 0.42 matches, 0.4243 does not; 0.41585 matches,
/// 0.41582 does not). Factors 1.0095/0.9905 lie just inside (0.95% of the
/// mean), 1.0105/0.9895 just past (1.04% and 1.06%).
#[test]
fn width_change_against_tolerance() {
    let (spec, dir, ext, reference) = extracted("width", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    for (name, factor, pass) in [
        ("w_up_inside", 1.0095, true),
        ("w_up_past", 1.0105, false),
        ("w_down_inside", 0.9905, true),
        ("w_down_past", 0.9895, false),
    ] {
        let (g, old, new) = scale_param(&text, "w", factor);
        let r = lvs_of(&spec, &dir, &reference, &format!("{name}.spice"), &g).unwrap();
        assert_eq!(r.matched(), pass, "{name}: w {old} -> {new}: {}", r.summary());
        if !pass {
            let e = r.verdict().unwrap_err();
            assert!(e.contains("Property errors were found") && e.contains("cutoff=1%"), "{name}: {e}");
        }
    }
}

/// The same tolerance on L (1% of the mean of the two values), on each side:
/// factors 1.0095/0.9905 lie just inside, 1.0105/0.9895 just past, and 2.0 and
/// 0.5 far past. A change past the tolerance fails with Netgen's property
/// error at its 1% cutoff.
#[test]
fn length_change_against_tolerance() {
    let (spec, dir, ext, reference) = extracted("length", DFF);
    let text = std::fs::read_to_string(&ext).unwrap();
    for (name, factor, pass) in [
        ("l_up_inside", 1.0095, true),
        ("l_up_past", 1.0105, false),
        ("l_double", 2.0, false),
        ("l_down_inside", 0.9905, true),
        ("l_down_past", 0.9895, false),
        ("l_half", 0.5, false),
    ] {
        let (g, old, new) = scale_param(&text, "l", factor);
        let r = lvs_of(&spec, &dir, &reference, &format!("{name}.spice"), &g).unwrap();
        assert_eq!(r.matched(), pass, "{name}: l {old} -> {new}: {}", r.summary());
        if !pass {
            let e = r.verdict().unwrap_err();
            assert!(e.contains("Property errors were found") && e.contains("cutoff=1%"), "{name}: l {old} -> {new}: {e}");
        }
    }
}

#[test]
fn missing_or_empty_netlist_fails() {
    let (spec, dir, _ext, reference) = extracted("missing", DFF);
    let e = lvs(&spec, DFF, &dir.join("no_such.spice"), &reference, &dir.join("lvs_missing")).unwrap_err();
    assert!(e.contains(DFF) && e.contains("no report"), "{e}");
    let empty = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lvs/empty.spice");
    assert_eq!(std::fs::read_to_string(&empty).unwrap().trim(), "");
    let e = lvs(&spec, DFF, &empty, &reference, &dir.join("lvs_empty")).unwrap_err();
    assert!(e.contains(DFF) && e.contains("no report"), "{e}");
    // An empty reference fails too.
    let e = lvs(&spec, DFF, &_ext, &empty, &dir.join("lvs_empty_ref")).unwrap_err();
    assert!(e.contains(DFF), "{e}");
}

#[test]
fn missing_layout_fails_naming_the_cell() {
    let spec = Spec::default_spec();
    let dir = work("nomag");
    let e = extract_cell(&spec, "sky130_fd_sc_hd__nocell_1", &dir).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__nocell_1"), "{e}");
    let cells = vec!["sky130_fd_sc_hd__nocell_1".to_string()];
    let e = prepare(&spec, NetlistKind::Plain, &cells, &dir).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__nocell_1"), "{e}");
}

#[test]
fn wrong_kit_name_fails_clearly() {
    let spec = Spec::parse(&DEFAULT_SPEC.replace("pdk = \"sky130A\"", "pdk = \"nokit\"")).unwrap();
    let dir = work("nokit");
    let e = extract_cell(&spec, DFF, &dir).unwrap_err();
    assert!(e.contains("nokit") && e.contains(DFF), "{e}");
    let cells = vec![DFF.to_string()];
    for kind in [NetlistKind::Extracted, NetlistKind::Plain] {
        let e = prepare(&spec, kind, &cells, &dir).unwrap_err();
        assert!(e.contains("nokit"), "{e}");
    }
    let e = lvs(&spec, DFF, &dir.join("a.spice"), &dir.join("b.spice"), &dir).unwrap_err();
    assert!(e.contains("nokit"), "{e}");
}

/// The kit's abstract views (maglef) hold pins and no transistors: extraction
/// from them gives a netlist with no devices, which is an error naming the cell.
#[test]
fn extraction_without_devices_fails() {
    let cell = "sky130_fd_sc_hd__clkbuf_4";
    let spec = Spec::parse(&DEFAULT_SPEC.replace(
        "mag_dir = \"libs.ref/sky130_fd_sc_hd/mag\"",
        "mag_dir = \"libs.ref/sky130_fd_sc_hd/maglef\"",
    ))
    .unwrap();
    assert!(spec.kit.mag_dir.ends_with("maglef"));
    let dir = work("maglef");
    let e = extract_cell(&spec, cell, &dir).unwrap_err();
    assert!(e.contains(cell) && e.contains("no subcircuit"), "{e}");
    assert!(dir.join("magic.log").is_file());
}

/// A setup file netgen cannot read in full (here Magic's rc file) is an error,
/// not a result.
#[test]
fn broken_netgen_setup_fails() {
    let (_, dir, ext, reference) = extracted("badsetup", DFF);
    let spec = Spec::parse(&DEFAULT_SPEC.replace(
        "netgen_setup = \"libs.tech/netgen/sky130A_setup.tcl\"",
        "netgen_setup = \"libs.tech/magic/sky130A.magicrc\"",
    ))
    .unwrap();
    assert!(spec.kit.netgen_setup.ends_with("magicrc"));
    let e = lvs(&spec, DFF, &ext, &reference, &dir.join("lvs")).unwrap_err();
    assert!(e.contains(DFF) && e.contains("setup"), "{e}");
}

/// The kind's verdict over three cells from real runs: with every extracted
/// netlist as Magic wrote it, it passes; with one cell's netlist planted (its
/// first transistor removed) and the other two real, it fails and names that
/// cell and no other, whichever of the three it is.
#[test]
fn one_planted_cell_of_three_fails_the_kind_naming_it() {
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    let runs: Vec<(Spec, PathBuf, PathBuf, PathBuf)> =
        CELLS.iter().map(|c| extracted(&format!("kind_{c}"), c)).collect();
    let real: Vec<(String, Result<LvsReport, String>)> = cells
        .iter()
        .zip(&runs)
        .map(|(c, (spec, dir, ext, reference))| (c.clone(), lvs(spec, c, ext, reference, &dir.join("lvs"))))
        .collect();
    cells_verdict(&cells, &real).unwrap();
    for bad in 0..cells.len() {
        let (spec, dir, ext, reference) = &runs[bad];
        let text = std::fs::read_to_string(ext).unwrap();
        let planted = lvs_cell_of(spec, &cells[bad], dir, reference, "planted.spice", &without_first_device(&text));
        let mut outcomes = real.clone();
        outcomes[bad].1 = planted;
        let e = cells_verdict(&cells, &outcomes).unwrap_err();
        assert!(e.starts_with("LVS failed for 1 of 3 cells") && e.contains("Number of devices:"), "{e}");
        for (i, c) in cells.iter().enumerate() {
            assert_eq!(e.contains(&format!("LVS {c} ")), i == bad, "planted {}: {e}", cells[bad]);
        }
    }
}

/// The netlist stage runs LVS on every cell before it judges them: with the
/// kit netlist of one cell planted (its first transistor removed, so the real
/// layout has one device more) and the other two real, `prepare` fails naming
/// that cell and no other, and writes no netlist of the kind.
#[test]
fn prepare_fails_naming_the_cell_whose_lvs_fails() {
    let mut spec = Spec::default_spec();
    let dir = work("prepare_planted");
    let bad = "sky130_fd_sc_hd__a2bb2o_1";
    let kit = spec.kit_file(&spec.kit.spice_netlist).unwrap();
    let text: String = CELLS
        .iter()
        .map(|c| {
            let s = kit_subckt(&kit, c).unwrap();
            if *c == bad { without_first_device(&s) } else { s }
        })
        .collect();
    let planted = dir.join("kit_planted.spice");
    std::fs::write(&planted, text).unwrap();
    spec.kit.spice_netlist = planted.to_string_lossy().into_owned();
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    let e = prepare(&spec, NetlistKind::Extracted, &cells, &dir).unwrap_err();
    assert!(e.starts_with("LVS failed for 1 of 3 cells") && e.contains("Number of devices:"), "{e}");
    for c in CELLS {
        assert_eq!(e.contains(&format!("LVS {c} ")), c == bad, "{e}");
        assert!(!dir.join("netlists/extracted").join(format!("{c}.spice")).exists(), "{c}");
        // Every cell was extracted and compared.
        assert!(dir.join("extract").join(c).join(format!("{c}_lvs.out")).is_file(), "{c}");
    }
}
