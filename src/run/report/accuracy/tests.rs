//! Unit tests of src/run/report/accuracy.rs.

use super::*;
use crate::judge::correlate::StageRow;
use crate::judge::kit_compare::TableMedian;
use crate::model::Edge;

fn arc(name: &str, unsigned: f64, signed: f64) -> ArcKitCompare {
    let tables = TableKind::ALL.iter().enumerate().map(|(i, t)| TableMedian { table: *t, signed: signed + 0.001 * i as f64, unsigned }).collect();
    ArcKitCompare { arc: name.into(), tables, signed, unsigned }
}

fn kc(kind: &str, input: &str, gated: bool, arcs: Vec<ArcKitCompare>) -> KitCompare {
    KitCompare { kind: kind.into(), input: input.into(), gated, arcs }
}

#[test]
fn columns_in_kind_order_ramp_before_gate_and_effects_signed_both_ways() {
    let mut res = RunResult::default();
    res.kit_compare = vec![
        kc("extracted", "gate", true, vec![arc("c A->X", 0.03, -0.03)]),
        kc("plain", "gate", true, vec![arc("c A->X", 0.2, -0.2)]),
        kc("extracted", "ramp", false, vec![arc("c A->X", 0.06, -0.06)]),
        kc("extracted_nostress", "ramp", false, vec![arc("c A->X", 0.11, 0.11), arc("c B->X", 0.09, 0.09)]),
    ];
    let text = kit_medians(&Spec::default_spec(), &res);
    let head = text.lines().find(|l| l.starts_with("| arc | extracted_nostress")).expect(&text);
    let order: Vec<&str> = head.split(" | ").collect();
    assert_eq!(&order[1..5], &["extracted_nostress ramp", "extracted ramp", "extracted gate (gated)", "plain gate (gated)"], "{head}");
    // stress: -0.06 - 0.11 = -17 pp; input: -0.03 - (-0.06) = +3 pp.
    let row = text.lines().find(|l| l.starts_with("| c A->X | 11.0%")).expect(&text);
    assert!(row.ends_with("| -17.0 pp | +3.0 pp |"), "{row}");
    // An arc only one characterization has: dashes elsewhere.
    let row = text.lines().find(|l| l.starts_with("| c B->X | 9.0%")).expect(&text);
    assert!(row.contains("| - | - | - | - | - |"), "{row}");
    // Table by table: each table's own signed median.
    assert!(text.contains("| c A->X | fall_transition | 11.0% (+11.3%) |"), "{text}");
}

#[test]
fn no_comparison_says_so() {
    let text = kit_medians(&Spec::default_spec(), &RunResult::default());
    assert!(text.contains("No characterization was compared with the kit"));
}

fn stage(to: &str, sta: f64, spice: f64) -> StageRow {
    StageRow {
        from: "a".into(),
        to: to.into(),
        edge: Edge::Rise,
        stage: "cell".into(),
        sta_delay: sta,
        spice_delay: spice,
        sta_slew: 0.1,
        spice_slew: 0.1,
        sta_arrival: sta,
        spice_arrival: spice,
    }
}

fn pc(library: &str, sta: f64) -> PathCompare {
    PathCompare {
        library: library.into(),
        path_delay: "max".into(),
        end_edge: Edge::Rise,
        sta_arrival: sta,
        spice_arrival: 1.0,
        stages: vec![stage("u/X", sta - 0.9, 0.1)],
        capture_clock: vec![stage("ff/CLK", 0.5 * sta, 0.5)],
    }
}

#[test]
fn path_side_by_side_gives_each_librarys_own_errors() {
    let p = PathResult {
        crpr_common_point: "c".into(),
        spice_arrival: vec![],
        sdf_arrival: vec![],
        compares: vec![pc("kit", 1.5), pc("eclat", 1.01), pc("eclat extracted, ramp input", 0.97)],
        files: vec![],
        port_drive: vec![],
    };
    let text = path_side_by_side(&p);
    assert!(text.contains("| eclat (gated) error ps | eclat extracted, ramp input error ps |"), "{text}");
    // Stage u/X: eclat 0.11 - 0.1 = +10 ps; ramp 0.07 - 0.1 = -30 ps; the kit is not a column.
    assert!(text.contains("| a | u/X rise | cell | 0.1000 | +10.0 | -30.0 |"), "{text}");
    assert!(text.contains("eclat (gated) +1.00%, eclat extracted, ramp input -3.00%"), "{text}");
    assert!(!text.contains("+50.0"), "{text}");
}

#[test]
fn drive_section_gives_each_kinds_tunings_and_the_ramp_mode_says_so() {
    let mut res = RunResult::default();
    res.drive.push(crate::results::DriveSummary {
        kind: "extracted".into(),
        tunings: 84,
        cx_pf: (0.0213, 2.5),
        tuning_miss: 0.0004,
        point_miss: 0.0047,
        direct_rows: 30,
        direct_miss: 0.002,
    });
    let spec = Spec::default_spec();
    let text = drive_section(&spec, &res);
    assert!(text.contains("pre-driver sky130_fd_sc_hd__inv_6"), "{text}");
    assert!(text.contains("| extracted | 84 | 0.02130 .. 2.5000 | 0.040% | 0.470% | 30 | 0.200% |"), "{text}");
    let mut ramp = spec.clone();
    ramp.sample.input.mode = crate::spec::InputMode::Ramp;
    assert!(drive_section(&ramp, &res).contains("Mode ramp"));
}
