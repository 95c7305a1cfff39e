//! Unit tests of src/spec/figures.rs.

use super::*;
use crate::spec::DEFAULT_SPEC;

/// The CI spec file.
const CI_SPEC: &str = include_str!("../../../spec/ci.toml");

/// Both spec files the project ships, by name.
const SPECS: [(&str, &str); 2] = [("spec/eclat.toml", DEFAULT_SPEC), ("spec/ci.toml", CI_SPEC)];

/// Every limit and its figure, written here again from the sources (not
/// from the constants): the specification's unseen points 5% and 2 ps, timed
/// path 10%, kit median 10% extracted and 25% plain; the README's SDF
/// arrival 1 ps, pin capacitance 10%, step convergence max(0.2%, 0.5 ps) for
/// tables and max(0.5%, 1 ps) for direct runs, slew tolerance 1%.
const WANT: [(&str, f64); 12] = [
    ("limits.kit_median_extracted", 0.10),
    ("limits.kit_median_plain", 0.25),
    ("limits.unseen_rel", 0.05),
    ("limits.unseen_abs_ns", 0.002),
    ("limits.timed_path", 0.10),
    ("limits.sdf_arrival_ns", 0.001),
    ("limits.independent_cap", 0.10),
    ("sample.step_check.table_rel", 0.002),
    ("sample.step_check.table_abs_ns", 0.0005),
    ("sample.step_check.direct_rel", 0.005),
    ("sample.step_check.direct_abs_ns", 0.001),
    ("sample.input.slew_tolerance", 0.01),
];

/// `text` (a spec file) with the field at the dotted path `field` set to
/// `v`, or taken out when `v` is None; panics when the field is not there.
fn with_field(text: &str, field: &str, v: Option<toml::Value>) -> String {
    let mut doc: toml::Value = toml::from_str(text).unwrap();
    let mut keys: Vec<&str> = field.split('.').collect();
    let last = keys.pop().unwrap();
    let mut t = doc.as_table_mut().unwrap();
    for k in keys {
        t = t.get_mut(k).unwrap_or_else(|| panic!("{field}: no table {k}")).as_table_mut().unwrap();
    }
    let old = match v {
        Some(v) => t.insert(last.into(), v),
        None => t.remove(last),
    };
    assert!(old.is_some(), "{field}: not in the spec");
    toml::to_string(&doc).unwrap()
}

/// The spec reader's message for `text` (without "spec: "); panics when the
/// text is accepted.
fn message(text: &str) -> String {
    match Spec::parse(text) {
        Ok(_) => panic!("the spec passed"),
        Err(e) => e.0,
    }
}

/// The neighbours of a positive `x`: the next number up and down.
fn neighbours(x: f64) -> (f64, f64) {
    (f64::from_bits(x.to_bits() + 1), f64::from_bits(x.to_bits() - 1))
}

#[test]
fn the_table_holds_each_figure_of_its_source() {
    assert_eq!(FIGURES.len(), WANT.len());
    for (f, (field, value)) in FIGURES.iter().zip(WANT) {
        assert_eq!((f.field, f.value), (field, value));
    }
    // The specification's five, then the README's.
    let spec: Vec<&str> = FIGURES.iter().filter(|f| f.source == Source::Specification).map(|f| f.field).collect();
    assert_eq!(spec, ["limits.kit_median_extracted", "limits.kit_median_plain", "limits.unseen_rel", "limits.unseen_abs_ns", "limits.timed_path"]);
}

#[test]
fn every_limit_the_run_applies_is_its_figure_in_both_spec_files() {
    for (name, text) in SPECS {
        let s = Spec::parse(text).unwrap_or_else(|e| panic!("{name}: {e}"));
        // The values the stages read, from the fields they read them from.
        let applied = [
            s.kit_median_limit("extracted"),
            s.kit_median_limit("plain"),
            s.limits.unseen_rel,
            s.limits.unseen_abs_ns,
            s.limits.timed_path,
            s.limits.sdf_arrival_ns,
            s.limits.independent_cap,
            s.sample.step_check.table_rel,
            s.sample.step_check.table_abs_ns,
            s.sample.step_check.direct_rel,
            s.sample.step_check.direct_abs_ns,
            s.sample.input.slew_tolerance,
        ];
        for ((field, want), got) in WANT.iter().zip(applied) {
            assert_eq!(got, *want, "{name}: {field}");
        }
        // The table reads the same fields.
        for f in FIGURES {
            assert_eq!((f.get)(&s), f.value, "{name}: {}", f.field);
        }
        assert!(s.limits.wider.is_empty(), "{name}");
    }
}

#[test]
fn each_limit_just_past_its_figure_on_either_side_is_rejected_naming_the_field() {
    for (name, text) in SPECS {
        for f in FIGURES {
            // The text written again with the figure itself passes: the
            // rejections below come from the changed value.
            Spec::parse(&with_field(text, f.field, Some(f.value.into()))).unwrap_or_else(|e| panic!("{name}: {}: {e}", f.field));
            let (up, down) = neighbours(f.value);
            for (x, how) in [(up, "wider than"), (2.0 * f.value, "wider than"), (down, "tighter than"), (0.5 * f.value, "tighter than")] {
                let e = message(&with_field(text, f.field, Some(x.into())));
                let want = format!("{} = {x}: {how} {} {} ({})", f.field, f.source.words(), f.value, f.written);
                assert!(e.starts_with(&want), "{name}: {x}: wanted {want:?}, got {e:?}");
            }
        }
    }
}

#[test]
fn a_garbled_or_missing_limit_is_rejected_naming_the_field() {
    for (name, text) in SPECS {
        for f in FIGURES {
            let e = message(&with_field(text, f.field, Some("ten".into())));
            assert_eq!(e, format!("{}: invalid type: string \"ten\", expected f64", f.field), "{name}");
            let e = message(&with_field(text, f.field, Some(f64::NAN.into())));
            assert!(e.starts_with(&format!("{} = NaN: not a number; it must be {} {}", f.field, f.source.words(), f.value)), "{name}: {e}");
            let e = message(&with_field(text, f.field, Some(f64::INFINITY.into())));
            assert!(e.starts_with(&format!("{} = inf: wider than", f.field)), "{name}: {e}");
            let e = message(&with_field(text, f.field, None));
            assert_eq!(e, format!("{}: missing field (the spec needs it)", f.field), "{name}");
        }
    }
}

#[test]
fn the_issues_loosened_limits_are_rejected() {
    // Issue 28: timed_path 0.20 and unseen_rel 0.06 in both spec files, each
    // alone and together (unseen_rel comes first in the table).
    for (name, text) in SPECS {
        assert!(text.contains("timed_path = 0.10\n") && text.contains("unseen_rel = 0.05\n"), "{name}");
        let timed = text.replace("timed_path = 0.10\n", "timed_path = 0.20\n");
        assert!(message(&timed).starts_with("limits.timed_path = 0.2: wider than the specification's figure 0.1"), "{name}");
        let unseen = text.replace("unseen_rel = 0.05\n", "unseen_rel = 0.06\n");
        assert!(message(&unseen).starts_with("limits.unseen_rel = 0.06: wider than the specification's figure 0.05"), "{name}");
        let both = timed.replace("unseen_rel = 0.05\n", "unseen_rel = 0.06\n");
        assert!(message(&both).starts_with("limits.unseen_rel = 0.06: wider than"), "{name}");
    }
}

#[test]
fn a_wider_list_stays_rejected_with_every_limit_at_its_figure() {
    for (name, text) in SPECS {
        let e = message(&text.replace("wider = []", "wider = [{ limit = \"timed_path\", value = 0.2 }]"));
        assert!(e.starts_with("limits.wider holds 1 entry: no wider bound is implemented"), "{name}: {e}");
    }
}

#[test]
fn the_direct_runs_step_bound_lies_below_the_unseen_tolerance() {
    // README, "Gates and limits": the step of the runs the unseen-points gate
    // trusts must move its figure by a small part of its tolerance (a tenth
    // in the relative part, half in the absolute part).
    let (rel, abs) = (STEP_DIRECT_REL, STEP_DIRECT_ABS_NS);
    assert!(rel < UNSEEN_REL && abs < UNSEEN_ABS_NS, "{rel} {abs}");
}
