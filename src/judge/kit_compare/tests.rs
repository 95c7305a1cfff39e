//! Unit tests of src/judge/kit_compare.rs.

use super::*;
use crate::model::{ArcId, Table, TimingSense, TimingType};
use std::collections::BTreeMap;

/// An arc whose four tables are `base` scaled by a factor a table.
fn arc(scales: [f64; 4], base: &Table) -> ArcModel {
    let mut tables = BTreeMap::new();
    for (k, f) in TableKind::ALL.iter().zip(scales) {
        let mut t = base.clone();
        t.values.iter_mut().flatten().for_each(|v| *v *= f);
        tables.insert(*k, t);
    }
    ArcModel {
        arc: ArcId { cell: "c".into(), related_pin: "A".into(), pin: "X".into() },
        timing_type: TimingType::Combinational,
        timing_sense: TimingSense::PositiveUnate,
        tables,
    }
}

/// A 3 x 3 table whose entries all differ.
fn base() -> Table {
    Table {
        index_1: vec![0.01, 0.1, 1.0],
        index_2: vec![0.001, 0.01, 0.1],
        values: vec![vec![0.10, 0.20, 0.50], vec![0.13, 0.24, 0.59], vec![0.20, 0.31, 0.77]],
    }
}

#[test]
fn per_table_signed_and_unsigned_medians() {
    let kit = arc([1.0; 4], &base());
    let m = arc([1.04, 0.97, 1.10, 0.92], &base());
    let c = arc_kit_compare(&m, &kit).unwrap();
    let want = [0.04, -0.03, 0.10, -0.08];
    for (k, w) in TableKind::ALL.iter().zip(want) {
        let t = c.table(*k).unwrap();
        assert!((t.signed - w).abs() < 1e-12, "{k:?} {}", t.signed);
        assert!((t.unsigned - w.abs()).abs() < 1e-12, "{k:?} {}", t.unsigned);
    }
    // Over all 36 entries: signed values -0.08 x9, -0.03 x9, 0.04 x9, 0.10 x9:
    // the signed median lies between -0.03 and 0.04, the unsigned between
    // 0.04 and 0.08.
    assert!((c.signed - 0.005).abs() < 1e-12, "{}", c.signed);
    assert!((c.unsigned - 0.06).abs() < 1e-12, "{}", c.unsigned);
}

#[test]
fn model_over_kit_not_kit_over_model_in_both_orders() {
    // Swapping model and kit changes the sign and the size: 1.25 / 1 - 1 =
    // +0.25, 1 / 1.25 - 1 = -0.20.
    let a = arc([1.25; 4], &base());
    let b = arc([1.0; 4], &base());
    let ab = arc_kit_compare(&a, &b).unwrap();
    let ba = arc_kit_compare(&b, &a).unwrap();
    assert!((ab.signed - 0.25).abs() < 1e-12 && (ab.unsigned - 0.25).abs() < 1e-12);
    assert!((ba.signed + 0.20).abs() < 1e-12 && (ba.unsigned - 0.20).abs() < 1e-12);
}

#[test]
fn kit_looked_up_off_its_grid_in_both_axes_and_the_last_interval() {
    // The kit table is bilinear in slew and load with corners that all
    // differ; the model's grid lies off the kit's in both axes, with points in
    // each last interval. A model equal to the kit's bilinear values there has
    // no error; one 10% above has +10% in every table.
    let kit_t = Table {
        index_1: vec![0.01, 0.1, 1.0],
        index_2: vec![0.001, 0.01, 0.1],
        values: vec![vec![0.11, 0.23, 0.47], vec![0.17, 0.29, 0.61], vec![0.37, 0.53, 0.97]],
    };
    let slews = [0.05, 0.5, 0.9];
    let loads = [0.005, 0.05, 0.09];
    let at = |s: f64, l: f64| kit_t.lookup(s, l);
    let model_t = Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: slews.iter().map(|&s| loads.iter().map(|&l| at(s, l)).collect()).collect(),
    };
    let kit = arc([1.0; 4], &kit_t);
    let c0 = arc_kit_compare(&arc([1.0; 4], &model_t), &kit).unwrap();
    assert!(c0.unsigned.abs() < 1e-12);
    let c1 = arc_kit_compare(&arc([1.1; 4], &model_t), &kit).unwrap();
    assert!((c1.signed - 0.1).abs() < 1e-9 && (c1.unsigned - 0.1).abs() < 1e-9);
    // The value at (0.9, 0.09) from the bilinear rule written out, from the corners
    // of the last interval in both axes.
    let (fs, fl) = ((0.9 - 0.1) / 0.9, (0.09 - 0.01) / 0.09);
    let want = (1.0 - fs) * ((1.0 - fl) * 0.29 + fl * 0.61) + fs * ((1.0 - fl) * 0.53 + fl * 0.97);
    assert!((at(0.9, 0.09) - want).abs() < 1e-12);
}

#[test]
fn a_missing_table_or_a_zero_kit_entry_is_an_error_naming_it() {
    let kit = arc([1.0; 4], &base());
    let mut m = arc([1.0; 4], &base());
    m.tables.remove(&TableKind::FallTransition);
    assert!(arc_kit_compare(&m, &kit).unwrap_err().contains("model has no fall_transition"));
    let mut k2 = kit.clone();
    k2.tables.remove(&TableKind::CellRise);
    assert!(arc_kit_compare(&arc([1.0; 4], &base()), &k2).unwrap_err().contains("kit has no cell_rise"));
    let mut k3 = kit.clone();
    k3.tables.get_mut(&TableKind::CellFall).unwrap().values[0][0] = 0.0;
    assert!(arc_kit_compare(&arc([1.0; 4], &base()), &k3).unwrap_err().contains("cell_fall at (0.01, 0.001): error not finite"));
}
