//! Both netlist kinds of the three sample cells run in ngspice with the kit's
//! combined models (templates/spice/netlist_check.sp, one session a kind, run
//! one after the other). A missing tool, kit file or measurement fails.

use eclat::formats::netlist::{CellNetlist, NetlistKind};
use eclat::sim::netlists::prepare;
use eclat::sim::ngspice;
use eclat::spec::Spec;
use eclat::{template, tools};
use std::collections::BTreeMap;
use std::path::Path;

const CELLS: [&str; 3] = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__clkbuf_4"];
const KEYS: [&str; 7] = [
    "a2bb2o_a1n_x_fall",
    "a2bb2o_a1n_x_rise",
    "clkbuf4_a_x_rise",
    "dfxtp_clk_q_rise",
    "w_a_x0",
    "l_a_x0",
    "ad_a_x0",
];

/// The `ad=` of the first transistor of the a2bb2o_1 netlist (0 when absent).
fn first_ad(nets: &[CellNetlist]) -> f64 {
    let a2bb2o = nets.iter().find(|n| n.cell.ends_with("a2bb2o_1")).unwrap();
    let text = std::fs::read_to_string(&a2bb2o.path).unwrap();
    let first = text.lines().find(|l| l.starts_with('X')).unwrap();
    first.split_whitespace().find_map(|t| t.strip_prefix("ad=")).map_or(0.0, |v| v.parse().unwrap())
}

fn simulate(spec: &Spec, nets: &[CellNetlist], dir: &Path) -> BTreeMap<String, f64> {
    let a2bb2o = nets.iter().find(|n| n.cell.ends_with("a2bb2o_1")).unwrap();
    let text = std::fs::read_to_string(&a2bb2o.path).unwrap();
    let first = text.lines().find(|l| l.starts_with('X')).unwrap();
    let fet = first
        .split_whitespace()
        .find_map(|t| t.strip_prefix("sky130_fd_pr__"))
        .unwrap()
        .to_string();
    let mut f = BTreeMap::new();
    f.insert("MODELS", spec.kit_file(&spec.kit.models).unwrap().to_string_lossy().into_owned());
    f.insert("SECTION", spec.corner.model_section.clone());
    f.insert(
        "INCLUDES",
        nets.iter().map(|n| format!(".include {}\n", n.path.display())).collect::<String>(),
    );
    f.insert("TEMP", spec.corner.temperature_c.to_string());
    f.insert("VDD", spec.corner.supply_v.to_string());
    f.insert("HALF", (spec.corner.supply_v / 2.0).to_string());
    f.insert("FET0", fet);
    f.insert("OUT", "res.txt".to_string());
    let deck = template::render("spice/netlist_check.sp", &f).unwrap();
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    std::fs::copy(spec.kit_file(&spec.kit.spiceinit).unwrap(), dir.join(".spiceinit")).unwrap();
    let out = tools::run("ngspice", &["-b", "deck.sp"], dir).unwrap();
    std::fs::write(dir.join("ngspice.log"), format!("{}{}", out.stdout, out.stderr)).unwrap();
    assert_eq!(out.code, 0, "ngspice failed in {}", dir.display());
    let res = std::fs::read_to_string(dir.join("res.txt")).unwrap();
    let recs = ngspice::parse_results(&res, "netlist check").unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(recs.len(), 1, "one RES line in {res}");
    // The delays are echoed at fine resolution, the device sizes whole.
    let mut vals = BTreeMap::new();
    for (i, k) in KEYS.iter().enumerate() {
        let v = if i < 4 { recs[0].fine(k, "netlist check") } else { recs[0].get(k, "netlist check") };
        vals.insert(k.to_string(), v.unwrap_or_else(|e| panic!("{e}")));
    }
    vals
}

#[test]
fn both_kinds_simulate() {
    let spec = Spec::default_spec();
    let cells: Vec<String> = CELLS.iter().map(|s| s.to_string()).collect();
    let mut all = BTreeMap::new();
    for kind in [NetlistKind::Extracted, NetlistKind::Plain] {
        let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("netlist_sim").join(kind.name());
        if dir.exists() {
            std::fs::remove_dir_all(&dir).unwrap();
        }
        std::fs::create_dir_all(&dir).unwrap();
        let nets = prepare(&spec, kind, &cells, &dir).unwrap();
        let vals = simulate(&spec, &nets, &dir);
        for (k, v) in &vals {
            println!("{} {k} = {v:e}", kind.name());
        }
        // Device sizes as ngspice holds them: 0.42 um x 0.15 um in both kinds
        // (w=420000u and w=0.42, each times .option scale=1.0u).
        assert!((vals["w_a_x0"] - 0.42e-6).abs() < 1e-12, "{} w {}", kind.name(), vals["w_a_x0"]);
        assert!((vals["l_a_x0"] - 0.15e-6).abs() < 1e-12, "{} l {}", kind.name(), vals["l_a_x0"]);
        // Areas scale by 1e-12: ad=0.1113 (um^2) in the extracted netlist; the
        // kit netlist gives none and the model's default is 0.
        let ad = first_ad(&nets);
        assert!((vals["ad_a_x0"] - ad * 1e-12).abs() < 1e-18, "{} ad {} vs {ad}", kind.name(), vals["ad_a_x0"]);
        assert_eq!(ad > 0.0, kind == NetlistKind::Extracted);
        all.insert(kind.name(), vals);
    }
    // The extracted netlists carry layout capacitances the plain ones lack, so
    // each delay is longer.
    for k in &KEYS[..4] {
        let (e, p) = (all["extracted"][*k], all["plain"][*k]);
        assert!(e > 0.0 && p > 0.0 && e < 1e-9 && p < 1e-9, "{k}: {e} {p}");
        assert!(e > p, "{k}: extracted {e} not above plain {p}");
    }
}
