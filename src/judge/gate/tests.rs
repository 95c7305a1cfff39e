//! Planted cases for the gates: just past each limit on each side (must fail),
//! just inside (must pass), garbled input (must fail), and one item failing
//! among several that pass.

use super::*;
use crate::model::{ArcId, Table, TimingSense, TimingType};
use std::collections::BTreeMap;

fn arc(cell: &str, pin: &str, scale: f64, sense: TimingSense) -> ArcModel {
    let mut tables = BTreeMap::new();
    for (n, k) in TableKind::ALL.iter().enumerate() {
        let b = 0.1 + 0.01 * n as f64;
        tables.insert(
            *k,
            Table {
                index_1: vec![0.01, 0.1, 1.0],
                index_2: vec![0.001, 0.01, 0.1],
                values: vec![
                    vec![b * scale, 2.0 * b * scale, 5.0 * b * scale],
                    vec![1.3 * b * scale, 2.4 * b * scale, 5.9 * b * scale],
                    vec![2.0 * b * scale, 3.1 * b * scale, 7.7 * b * scale],
                ],
            },
        );
    }
    ArcModel {
        arc: ArcId { cell: cell.into(), related_pin: pin.into(), pin: "X".into() },
        timing_type: TimingType::Combinational,
        timing_sense: sense,
        tables,
    }
}

const P: TimingSense = TimingSense::PositiveUnate;

#[test]
fn kit_median_just_past_and_inside_both_sides() {
    let kit = arc("c", "A", 1.0, P);
    for (e, pass) in [(0.1001, false), (-0.1001, false), (0.0999, true), (-0.0999, true)] {
        let m = arc("c", "A", 1.0 + e, P);
        let r = kit_median_arc("extracted", &m, &kit, 0.10).unwrap();
        assert_eq!(r.pass, pass, "error {e}: {}", r.line());
        assert!((r.value - e.abs()).abs() < 1e-9);
    }
}

#[test]
fn kit_median_sense_mismatch_fails() {
    let kit = arc("c", "A", 1.0, P);
    let m = arc("c", "A", 1.0, TimingSense::NegativeUnate);
    assert!(!kit_median_arc("extracted", &m, &kit, 0.10).unwrap().pass);
}

#[test]
fn kit_median_garbled_input_fails() {
    let kit = arc("c", "A", 1.0, P);
    let mut m = arc("c", "A", 1.0, P);
    m.tables.remove(&TableKind::CellFall);
    assert!(kit_median_arc("extracted", &m, &kit, 0.10).is_err());
    let mut k2 = kit.clone();
    k2.tables.get_mut(&TableKind::CellRise).unwrap().values[0][0] = 0.0;
    assert!(kit_median_arc("extracted", &arc("c", "A", 1.0, P), &k2, 0.10).is_err());
}

#[test]
fn kit_median_median_not_worst() {
    // One entry far off among 36 moves the median only a little: the figure is
    // the median, not the worst; a swap of median for max would fail this test.
    let kit = arc("c", "A", 1.0, P);
    let mut m = kit.clone();
    m.tables.get_mut(&TableKind::CellRise).unwrap().values[2][2] *= 3.0;
    let r = kit_median_arc("extracted", &m, &kit, 0.10).unwrap();
    assert!(r.pass && r.value < 1e-9, "{}", r.line());
}

/// `m` with every entry of its table `k` multiplied by `f`.
fn scale_table(m: &mut ArcModel, k: TableKind, f: f64) {
    for row in m.tables.get_mut(&k).unwrap().values.iter_mut() {
        for v in row.iter_mut() {
            *v *= f;
        }
    }
}

/// The kit-median limit of each netlist kind, from the specification.
fn kit_limits() -> [(&'static str, f64); 2] {
    let spec = crate::spec::Spec::default_spec();
    ["extracted", "plain"].map(|k| (k, spec.kit_median_limit(k)))
}

#[test]
fn kit_median_limits_are_the_specs() {
    // The limits the per-table cases run on: extracted 10%, plain 25%.
    let l = kit_limits();
    assert_eq!((l[0].0, l[1].0), ("extracted", "plain"));
    assert!((l[0].1 - 0.10).abs() < 1e-12 && (l[1].1 - 0.25).abs() < 1e-12, "{l:?}");
}

#[test]
fn kit_median_one_table_just_past_its_limit_misses() {
    // For each netlist kind's limit, each table kind and each side: one table
    // just past the limit (0.1% of it) while the other three sit just inside
    // on the other side (99% of it). The median over all 36 entries is then
    // inside the limit; the arc must still miss, with the figure that table's
    // median, and the detail must name that table alone. The same table just
    // inside (99.9%) passes.
    let kit = arc("c", "A", 1.0, P);
    for (kind, lim) in kit_limits() {
        for bad in TableKind::ALL {
            for side in [1.0, -1.0] {
                for (at, pass) in [(1.001, false), (0.999, true)] {
                    let mut m = kit.clone();
                    for k in TableKind::ALL {
                        let e = if k == bad { side * at * lim } else { -side * 0.99 * lim };
                        scale_table(&mut m, k, 1.0 + e);
                    }
                    let r = kit_median_arc(kind, &m, &kit, lim).unwrap();
                    let what = format!("{kind} {} {side} {at}: {}", bad.liberty_name(), r.line());
                    assert_eq!(r.pass, pass, "{what}");
                    assert!((r.value - at * lim).abs() < 1e-9, "{what}");
                    assert_eq!(r.limit, lim);
                    if pass {
                        assert!(!r.detail.contains("past the limit"), "{what}");
                    } else {
                        assert!(r.detail.starts_with(&format!("past the limit: {}; ", bad.liberty_name())), "{what}");
                    }
                }
            }
        }
    }
}

#[test]
fn kit_median_figure_is_the_worst_table_in_both_orders() {
    // Table medians 2%, 8%, 4%, 6%, and the same set with the greatest first
    // and with it last: the figure is the greatest, 8%, wherever it sits; a
    // least would give 2%. Judged against 10% all pass; against 7% only the
    // 8% table misses and is named.
    let kit = arc("c", "A", 1.0, P);
    for errs in [[0.02, 0.08, 0.04, 0.06], [0.08, 0.06, 0.04, 0.02], [0.02, 0.04, 0.06, 0.08]] {
        for sign in [1.0, -1.0] {
            let mut m = kit.clone();
            for (k, e) in TableKind::ALL.iter().zip(errs) {
                scale_table(&mut m, *k, 1.0 + sign * e);
            }
            let worst = TableKind::ALL[errs.iter().position(|&e| e == 0.08).unwrap()].liberty_name();
            let r = kit_median_arc("extracted", &m, &kit, 0.10).unwrap();
            assert!(r.pass && (r.value - 0.08).abs() < 1e-9, "{errs:?}: {}", r.line());
            let r = kit_median_arc("extracted", &m, &kit, 0.07).unwrap();
            assert!(!r.pass && (r.value - 0.08).abs() < 1e-9, "{errs:?}: {}", r.line());
            assert!(r.detail.starts_with(&format!("past the limit: {worst}; ")), "{errs:?}: {}", r.detail);
        }
    }
}

#[test]
fn kit_median_timing_sense_alone_fails_the_arc() {
    // Every table just inside the limit of each kind; the timing_sense term is
    // the one that fails. With the kit's sense the same tables pass.
    for (kind, lim) in kit_limits() {
        let kit = arc("c", "A", 1.0, P);
        for sense in [TimingSense::NegativeUnate, TimingSense::NonUnate, P] {
            let mut m = arc("c", "A", 1.0, sense);
            for k in TableKind::ALL {
                scale_table(&mut m, k, 1.0 + 0.999 * lim);
            }
            let r = kit_median_arc(kind, &m, &kit, lim).unwrap();
            assert!(r.value <= r.limit && !r.detail.contains("past the limit"), "{}", r.line());
            assert_eq!(r.pass, sense == P, "{sense:?}: {}", r.line());
            assert_eq!(r.detail.starts_with("timing_sense "), sense != P, "{}", r.detail);
        }
    }
}

#[test]
fn kit_median_detail_keeps_the_median_over_all_entries() {
    // Two tables 20% off and two 1% off: each table's median is its own
    // figure; the median over all 36 entries, the mean of the 18th and 19th
    // (1% and 20%), is 10.5% and stands in the detail beside them. The arc
    // misses on the 20% tables, which are named.
    let kit = arc("c", "A", 1.0, P);
    for (bad, good) in [([TableKind::CellRise, TableKind::RiseTransition], [TableKind::CellFall, TableKind::FallTransition]),
                        ([TableKind::CellFall, TableKind::FallTransition], [TableKind::CellRise, TableKind::RiseTransition])] {
        let mut m = kit.clone();
        for (ks, f) in [(bad, 1.2), (good, 1.01)] {
            for k in ks {
                scale_table(&mut m, k, f);
            }
        }
        let r = kit_median_arc("extracted", &m, &kit, 0.10).unwrap();
        assert!(!r.pass && (r.value - 0.2).abs() < 1e-9, "{}", r.line());
        assert!(r.detail.contains("all entries 10.5% (signed +10.5%)"), "{}", r.detail);
        let mut named = [bad[0].liberty_name(), bad[1].liberty_name()];
        named.sort_by_key(|n| TableKind::ALL.iter().position(|k| k.liberty_name() == *n));
        assert!(r.detail.starts_with(&format!("past the limit: {}, {}; ", named[0], named[1])), "{}", r.detail);
        for k in TableKind::ALL {
            let want = if bad.contains(&k) { "20.0%" } else { "1.0%" };
            assert!(r.detail.contains(&format!("{} {want} (signed +{want})", k.liberty_name())), "{}", r.detail);
        }
    }
}

#[test]
fn kit_median_one_of_several_arcs_fails_each_side() {
    for e in [0.1001, -0.1001] {
        let rows: Vec<GateRow> = ["A", "B", "C"]
            .iter()
            .map(|p| {
                let kit = arc("c", p, 1.0, P);
                let s = if *p == "B" { 1.0 + e } else { 1.0 };
                kit_median_arc("extracted", &arc("c", p, s, P), &kit, 0.10).unwrap()
            })
            .collect();
        let v = verdict(&rows).unwrap_err();
        assert!(v.contains("c B->X") && !v.contains("c A->X") && !v.contains("c C->X"), "{v}");
    }
}

#[test]
fn independent_cap_both_sides_and_both_orders() {
    let pc = |r: f64, f: f64| PinCap { cell: "c".into(), pin: "A".into(), rise: r, fall: f };
    let m = pc(1.0, 1.0);
    for (r, f, pass) in [(1.0 / 1.1001, 1.0, false), (1.0, 1.0 / 0.8999, false), (1.0 / 1.0999, 1.0 / 0.9001, true)] {
        let row = independent_cap("x", &m, &pc(r, f), 0.10).unwrap();
        assert_eq!(row.pass, pass, "{}", row.line());
    }
    // The figure is the greater error, whichever edge holds it.
    let a = independent_cap("x", &pc(1.2, 1.05), &pc(1.0, 1.0), 0.10).unwrap();
    let b = independent_cap("x", &pc(1.05, 1.2), &pc(1.0, 1.0), 0.10).unwrap();
    assert!((a.value - 0.2).abs() < 1e-9 && (b.value - 0.2).abs() < 1e-9);
    assert!(independent_cap("x", &m, &pc(0.0, 1.0), 0.10).is_err());
}

fn uv(m: &ArcModel, slew: f64, load: f64, k: TableKind, factor: f64, add: f64) -> UnseenValue {
    let v = m.tables[&k].lookup(slew, load);
    UnseenValue { slew, load, table: k, measured: (v - add) / factor }
}

const LIM: UnseenLimit = UnseenLimit { rel: 0.05, abs_ns: 0.002 };

#[test]
fn unseen_relative_part_both_sides() {
    let m = arc("c", "A", 1.0, P);
    // Values near 0.3 ns: 5% is 15 ps, above the 2 ps floor.
    for (f, pass) in [(1.0501, false), (0.9499, false), (1.0499, true), (0.9501, true)] {
        let v = vec![uv(&m, 0.5, 0.05, TableKind::CellFall, f, 0.0)];
        let r = unseen_arc("extracted", &m, &v, LIM).unwrap();
        assert_eq!(r.pass, pass, "factor {f}: {}", r.line());
    }
}

#[test]
fn unseen_absolute_floor_both_sides() {
    let mut m = arc("c", "A", 1.0, P);
    // A small table: values about 10 ps, so the 2 ps floor governs.
    for t in m.tables.values_mut() {
        for row in t.values.iter_mut() {
            for v in row.iter_mut() {
                *v *= 0.05;
            }
        }
    }
    for (add, pass) in [(0.00201, false), (-0.00201, false), (0.00199, true), (-0.00199, true)] {
        let v = vec![uv(&m, 0.02, 0.002, TableKind::CellRise, 1.0, add)];
        let r = unseen_arc("extracted", &m, &v, LIM).unwrap();
        assert_eq!(r.pass, pass, "add {add}: {}", r.line());
    }
}

#[test]
fn unseen_one_of_several_points_fails() {
    let m = arc("c", "A", 1.0, P);
    for f in [1.06, 0.94] {
        let mut v: Vec<UnseenValue> = [(0.05, 0.005), (0.5, 0.05), (0.9, 0.09)]
            .iter()
            .map(|&(s, l)| uv(&m, s, l, TableKind::RiseTransition, 1.0, 0.0))
            .collect();
        v.push(uv(&m, 0.3, 0.03, TableKind::CellFall, f, 0.0));
        assert!(!unseen_arc("extracted", &m, &v, LIM).unwrap().pass);
        v.pop();
        assert!(unseen_arc("extracted", &m, &v, LIM).unwrap().pass);
    }
}

#[test]
fn unseen_garbled_input_fails() {
    let m = arc("c", "A", 1.0, P);
    assert!(unseen_arc("extracted", &m, &[], LIM).is_err());
    let mut v = vec![uv(&m, 0.5, 0.05, TableKind::CellFall, 1.0, 0.0)];
    v[0].measured = f64::NAN;
    assert!(unseen_arc("extracted", &m, &v, LIM).is_err());
    let mut m2 = m.clone();
    m2.tables.remove(&TableKind::CellFall);
    let v = vec![uv(&m, 0.5, 0.05, TableKind::CellFall, 1.0, 0.0)];
    assert!(unseen_arc("extracted", &m2, &v, LIM).is_err());
}

#[test]
fn timed_path_both_sides() {
    for (sta, pass) in [(1.1001, false), (0.8999, false), (1.0999, true), (0.9001, true)] {
        assert_eq!(timed_path("max rise", sta, 1.0, 0.10).unwrap().pass, pass, "{sta}");
    }
    assert!(timed_path("max rise", 1.0, 0.0, 0.10).is_err());
    assert!(timed_path("max rise", f64::NAN, 1.0, 0.10).is_err());
}

#[test]
fn sdf_arrival_both_sides() {
    for (sta, pass) in [(1.001001, false), (0.998999, false), (1.000999, true), (0.999001, true)] {
        assert_eq!(sdf_arrival("rise", sta, 1.0, 0.001).unwrap().pass, pass, "{sta}");
    }
    assert!(sdf_arrival("rise", f64::NAN, 1.0, 0.001).is_err());
}

#[test]
fn timed_path_one_edge_of_several_fails() {
    for sta in [1.2, 0.8] {
        let rows = vec![
            timed_path("max rise", 1.0, 1.0, 0.1).unwrap(),
            timed_path("max fall", sta, 1.0, 0.1).unwrap(),
            timed_path("min rise", 1.0, 1.0, 0.1).unwrap(),
        ];
        let v = verdict(&rows).unwrap_err();
        assert!(v.contains("max fall") && !v.contains("max rise"), "{v}");
    }
}

#[test]
fn tightness_caught_just_past_the_limit() {
    assert!(tightness("x", "a", "factor 2", 0.0501, 0.05, false).pass);
    assert!(!tightness("x", "a", "factor 2", 0.0499, 0.05, false).pass);
    assert!(tightness("x", "a", "min for max", 0.0499, 0.05, true).pass);
}

#[test]
fn kit_median_error_is_signed_and_relative_to_the_kit() {
    // The model 25% above the kit and 20% below: (model - kit) / kit, with its
    // sign in the detail. Relative to the model the figures would be 20% and 25%.
    let kit = arc("c", "A", 1.0, P);
    for (f, want, sign) in [(1.25, 0.25, "signed +25.0%"), (0.8, 0.2, "signed -20.0%")] {
        let r = kit_median_arc("extracted", &arc("c", "A", f, P), &kit, 0.10).unwrap();
        assert!((r.value - want).abs() < 1e-9 && !r.pass, "{}", r.line());
        // Each of the four tables and the median over all entries.
        assert_eq!(r.detail.matches(sign).count(), 5, "{}", r.detail);
    }
}

#[test]
fn independent_cap_one_pin_of_several_fails_each_side_and_edge() {
    // Pins A, B, C: B's rise or fall term just past the limit, too large or too
    // small; every other term just inside. Only B misses.
    let pc = |p: &str, r: f64, f: f64| PinCap { cell: "c".into(), pin: p.into(), rise: r, fall: f };
    let measured = |p: &str| pc(p, 1.0, 1.0);
    for (r, f) in [(1.1001, 1.0999), (0.8999, 0.9001), (1.0999, 1.1001), (0.9001, 0.8999)] {
        let rows: Vec<GateRow> = ["A", "B", "C"]
            .iter()
            .map(|p| {
                let m = if *p == "B" { pc(p, r, f) } else { pc(p, 1.0999, 0.9001) };
                independent_cap("extracted", &m, &measured(p), 0.10).unwrap()
            })
            .collect();
        let v = verdict(&rows).unwrap_err();
        assert!(v.contains("c B capacitance") && !v.contains("c A ") && !v.contains("c C "), "{v}");
        assert!((rows[1].value - 0.1001).abs() < 1e-9, "{}", rows[1].line());
        assert!(rows[0].pass && rows[2].pass);
    }
}

#[test]
fn independent_cap_error_is_relative_to_the_independent_run() {
    // Written 1.25 against measured 1.0: 25% (relative to the written value it
    // would be 20%, inside a 0.21 limit).
    let pc = |r: f64, f: f64| PinCap { cell: "c".into(), pin: "A".into(), rise: r, fall: f };
    for (m, meas) in [(pc(1.25, 1.0), pc(1.0, 1.0)), (pc(1.0, 1.25), pc(1.0, 1.0))] {
        let row = independent_cap("x", &m, &meas, 0.21).unwrap();
        assert!(!row.pass && (row.value - 0.25).abs() < 1e-9, "{}", row.line());
    }
    let row = independent_cap("x", &pc(0.8, 1.0), &pc(1.0, 1.0), 0.21).unwrap();
    assert!(row.detail.contains("(-20.0%)"), "{}", row.detail);
}

#[test]
fn unseen_figure_is_the_worst_relative_error() {
    // Two points 1% and 3% off, in both orders, and the 3% one above or below
    // the direct run: the figure is 3%, the greatest |error|.
    let m = arc("c", "A", 1.0, P);
    for f in [1.03, 1.0 / 1.03] {
        let a = uv(&m, 0.05, 0.005, TableKind::CellRise, 1.01, 0.0);
        let b = uv(&m, 0.5, 0.05, TableKind::CellFall, f, 0.0);
        for v in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let r = unseen_arc("extracted", &m, &v, LIM).unwrap();
            let want = (f - 1.0f64).abs();
            assert!((r.value - want).abs() < 1e-9 && r.pass, "{}", r.line());
        }
    }
}

#[test]
fn unseen_detail_names_the_worst_point_in_both_orders() {
    // The worst point is the one farthest past its allowance: 4% at 0.5 ns
    // against 1% at 0.05 ns, whichever comes first.
    let m = arc("c", "A", 1.0, P);
    let a = uv(&m, 0.05, 0.005, TableKind::CellRise, 1.01, 0.0);
    let b = uv(&m, 0.5, 0.05, TableKind::CellFall, 1.04, 0.0);
    for v in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let r = unseen_arc("extracted", &m, &v, LIM).unwrap();
        assert!(r.detail.starts_with("worst cell_fall at (0.5 ns, 0.05 pF)"), "{}", r.detail);
        assert!(r.detail.contains("error +4.00%"), "{}", r.detail);
    }
    // A model below the direct run gives a negative error.
    let c = uv(&m, 0.5, 0.05, TableKind::CellFall, 0.96, 0.0);
    let r = unseen_arc("extracted", &m, &[c], LIM).unwrap();
    assert!(r.detail.contains("error -4.00%"), "{}", r.detail);
}

/// The worst point prints at the precision of the table's axes: a pin slew
/// measured at 0.900125 ns (held with float noise) and a load of 0.0052 pF
/// on the sample's grids of six digits, not 0.9001250000000001.
#[test]
fn unseen_detail_prints_the_point_at_its_axis_precision() {
    let mut m = arc("c", "A", 1.0, P);
    for t in m.tables.values_mut() {
        t.index_1 = vec![0.0230506, 0.282311, 1.5];
        t.index_2 = vec![0.0005, 0.00900162, 0.162058];
    }
    let v = uv(&m, 0.9001250000000001, 0.0052000000000000006, TableKind::CellFall, 1.04, 0.0);
    let r = unseen_arc("extracted", &m, &[v.clone()], LIM).unwrap();
    assert!(r.detail.starts_with("worst cell_fall at (0.900125 ns, 0.0052 pF): "), "{}", r.detail);
    // A point that is not usable is named the same way.
    let bad = UnseenValue { measured: f64::NAN, ..v };
    let e = unseen_arc("extracted", &m, &[bad], LIM).unwrap_err();
    assert!(e.contains("at (0.900125 ns, 0.0052 pF)"), "{e}");
}

#[test]
fn unseen_allowance_is_the_greater_of_relative_and_floor() {
    // At 30 ps the relative part (1.5 ps) is below the 2 ps floor: 1.9 ps off
    // passes. At 300 ps the relative part (15 ps) is above it: 14 ps off
    // passes, 16 ps misses. A least of the two, or a floor alone, fails one.
    let mut m = arc("c", "A", 1.0, P);
    m.tables.get_mut(&TableKind::CellRise).unwrap().values = vec![vec![0.03; 3]; 3];
    m.tables.get_mut(&TableKind::CellFall).unwrap().values = vec![vec![0.3; 3]; 3];
    let at = |k: TableKind, measured: f64| UnseenValue { slew: 0.5, load: 0.05, table: k, measured };
    for (v, pass) in [
        (at(TableKind::CellRise, 0.03 - 0.0019), true),
        (at(TableKind::CellRise, 0.03 + 0.0021), false),
        (at(TableKind::CellFall, 0.3 - 0.014), true),
        (at(TableKind::CellFall, 0.3 + 0.014), true),
        (at(TableKind::CellFall, 0.3 - 0.016), false),
    ] {
        let r = unseen_arc("extracted", &m, &[v.clone()], LIM).unwrap();
        assert_eq!(r.pass, pass, "{v:?}: {}", r.line());
    }
}

#[test]
fn timed_path_error_is_signed_and_relative_to_ngspice() {
    // OpenSTA 1.25 against ngspice 1.0: +25% (relative to OpenSTA, 20%).
    let r = timed_path("max rise", 1.25, 1.0, 0.21).unwrap();
    assert!(!r.pass && (r.value - 0.25).abs() < 1e-9 && r.detail.contains("+25.00%"), "{}", r.line());
    let r = timed_path("max rise", 0.8, 1.0, 0.21).unwrap();
    assert!(r.pass && (r.value - 0.2).abs() < 1e-9 && r.detail.contains("-20.00%"), "{}", r.line());
}

#[test]
fn sdf_edges_one_edge_fails_each_side() {
    // One edge just past 1 ps, too late or too early, the other just inside:
    // only that edge misses, whichever edge and in either order of the lists.
    let spice = [(Edge::Rise, 1.0), (Edge::Fall, 2.0)];
    for bad in [Edge::Rise, Edge::Fall] {
        for d in [0.001001f64, -0.001001] {
            let sta: Vec<(Edge, f64)> =
                spice.iter().map(|&(e, v)| (e, if e == bad { v + d } else { v - d.signum() * 0.000999 })).collect();
            let rev: Vec<(Edge, f64)> = sta.iter().rev().cloned().collect();
            for list in [sta.clone(), rev] {
                let rows = sdf_arrival_edges("ff/D", &list, &spice, 0.001).unwrap();
                assert_eq!(rows.len(), 2);
                assert_eq!(rows[0].item, "rise at ff/D");
                assert_eq!(rows[1].item, "fall at ff/D");
                let v = verdict(&rows).unwrap_err();
                let good = bad.flip();
                assert!(v.contains(&format!("{} at ff/D", bad.word())) && !v.contains(&format!("{} at ff/D", good.word())), "{v}");
            }
        }
    }
    let ok = sdf_arrival_edges("ff/D", &[(Edge::Fall, 2.0), (Edge::Rise, 1.0)], &spice, 0.001).unwrap();
    assert!(verdict(&ok).is_ok());
}

#[test]
fn sdf_edges_missing_doubled_or_garbled_fail() {
    let spice = [(Edge::Rise, 1.0), (Edge::Fall, 2.0)];
    let one = [(Edge::Rise, 1.0)];
    assert!(sdf_arrival_edges("ff/D", &one, &spice, 0.001).is_err());
    assert!(sdf_arrival_edges("ff/D", &spice, &one, 0.001).is_err());
    assert!(sdf_arrival_edges("ff/D", &[], &[], 0.001).is_err());
    let twice = [(Edge::Rise, 1.0), (Edge::Fall, 2.0), (Edge::Rise, 1.0)];
    assert!(sdf_arrival_edges("ff/D", &twice, &spice, 0.001).is_err());
    assert!(sdf_arrival_edges("ff/D", &spice, &twice, 0.001).is_err());
    let nan = [(Edge::Rise, 1.0), (Edge::Fall, f64::NAN)];
    assert!(sdf_arrival_edges("ff/D", &nan, &spice, 0.001).is_err());
}

#[test]
fn unseen_detail_gives_the_error_in_picoseconds() {
    // Model 0.3 ns against 0.29 ns and 0.31 ns: +10.00 ps and -10.00 ps
    // (3.45% and 3.23%, inside 5%); the allowance max(5%, 2 ps).
    let mut m = arc("c", "A", 1.0, P);
    m.tables.get_mut(&TableKind::CellFall).unwrap().values = vec![vec![0.3; 3]; 3];
    for (measured, ps) in [(0.29, "(+10.00 ps)"), (0.31, "(-10.00 ps)")] {
        let v = UnseenValue { slew: 0.5, load: 0.05, table: TableKind::CellFall, measured };
        let r = unseen_arc("extracted", &m, &[v], LIM).unwrap();
        assert!(r.pass && r.detail.contains(&format!("ngspice {measured:.5} ns, error")), "{}", r.detail);
        assert!(r.detail.contains(ps), "{ps}: {}", r.detail);
        assert!(r.detail.ends_with("; allowed max(5%, 2 ps)"), "{}", r.detail);
    }
}

#[test]
fn unseen_absolute_floor_alone_fails_one_point_of_several() {
    // cell_rise about 10 ps, where 5% is 0.5 ps and the 2 ps floor governs;
    // cell_fall about 0.3 ns, where 5% (15 ps) governs. Passing points: 4% off
    // at 0.3 ns, and 1.9 ps (19%) off at 10 ps, inside only by the floor. The
    // one failing point is 2.01 ps off at 10 ps, above or below: past the
    // floor, which is the term that decides it.
    let mut m = arc("c", "A", 1.0, P);
    m.tables.get_mut(&TableKind::CellRise).unwrap().values = vec![vec![0.01; 3]; 3];
    m.tables.get_mut(&TableKind::CellFall).unwrap().values = vec![vec![0.3; 3]; 3];
    let at = |slew: f64, k: TableKind, measured: f64| UnseenValue { slew, load: 0.05, table: k, measured };
    for sign in [1.0, -1.0] {
        let passing = vec![
            at(0.05, TableKind::CellFall, 0.3 / (1.0 + sign * 0.04)),
            at(0.5, TableKind::CellRise, 0.01 - sign * 0.0019),
            at(0.9, TableKind::CellFall, 0.3),
        ];
        let r = unseen_arc("extracted", &m, &passing, LIM).unwrap();
        assert!(r.pass, "{}", r.line());
        for i in 0..=passing.len() {
            let mut v = passing.clone();
            v.insert(i, at(0.3, TableKind::CellRise, 0.01 - sign * 0.00201));
            let r = unseen_arc("extracted", &m, &v, LIM).unwrap();
            assert!(!r.pass, "sign {sign}, at {i}: {}", r.line());
            assert!(r.detail.starts_with("worst cell_rise at (0.3 ns, 0.05 pF)"), "{}", r.detail);
        }
    }
}

#[test]
fn tightness_garbled_worst_is_never_caught_nor_excused() {
    // A worst error that is not a number: not caught, and the min-for-max
    // excuse does not cover it; the row fails either way.
    for worst in [f64::NAN, f64::NEG_INFINITY] {
        for excused in [false, true] {
            let r = tightness("extracted", "c A->X", "factor 2", worst, 0.05, excused);
            assert!(!r.pass, "{worst} excused {excused}: {}", r.line());
            assert!(r.detail.contains("not a finite number"), "{}", r.detail);
        }
    }
}

#[test]
fn tightness_one_change_of_several_not_caught_fails_alone() {
    // An arc's five changes: four caught (just past the 5% limit) and the
    // min-for-max change just inside it, its side states' spread just inside
    // the excuse's limit (passes) or at and just past it (misses alone). Then
    // a caught-or-not change other than min for max, just inside: it misses
    // alone, whatever the spread.
    use crate::judge::unseen::{tightness_excused, LEAST_SIDE};
    let lim = LIM;
    let least = format!("{LEAST_SIDE} (side states' direct runs differ by up to 5.0%)");
    let changes = ["factor 2", "factor 1/2", "rise and fall swapped", "timing_sense flipped", least.as_str()];
    let rows_of = |not_caught: &str, spread: f64| -> Vec<GateRow> {
        changes
            .iter()
            .map(|c| {
                let worst = if *c == not_caught { 0.0499 } else { 0.0501 };
                tightness("extracted", "c A->X", c, worst, lim.rel, tightness_excused(c, spread, lim))
            })
            .collect()
    };
    assert!(verdict(&rows_of(&least, 0.0499)).is_ok());
    for spread in [0.05, 0.0501] {
        let rows = rows_of(&least, spread);
        let v = verdict(&rows).unwrap_err();
        assert_eq!(v.lines().count(), 1, "{v}");
        assert!(v.contains(LEAST_SIDE), "{v}");
    }
    for c in &changes[..4] {
        let rows = rows_of(c, 0.0);
        let v = verdict(&rows).unwrap_err();
        assert_eq!(v.lines().count(), 1, "{v}");
        assert!(v.contains(&format!("c A->X: {c}: ")), "{v}");
    }
}
