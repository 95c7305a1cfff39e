//! Unit tests of src/run/compare.rs.

use super::*;

#[test]
fn comparisons_carry_their_input_mode_and_folder() {
    let spec = Spec::default_spec();
    let cs = comparisons(&spec);
    assert_eq!(cs.len(), spec.sample.comparisons.len());
    for (c, s) in cs.iter().zip(&spec.sample.comparisons) {
        assert_eq!(c.spec.sample.input.mode, s.input);
        assert_eq!(c.kind, s.kind);
    }
    let c = &cs[0];
    assert_eq!(c.dir(Path::new("runs/x")), Path::new("runs/x/comparison").join(format!("{}_{}", c.kind, c.input.name())));
    assert!(c.label().contains(" input"));
}

#[test]
fn extra_kinds_are_the_ones_the_run_lacks_once_each() {
    let spec = Spec::default_spec();
    let cs = comparisons(&spec);
    let run = vec!["extracted".to_string(), "plain".to_string()];
    assert_eq!(extra_kinds(&cs, &run), vec!["extracted_nostress".to_string(), "extracted_cdl".to_string()]);
    assert_eq!(extra_kinds(&cs, &["plain".to_string()]), vec!["extracted_nostress", "extracted_cdl", "extracted"]);
}

#[test]
fn only_the_default_kind_in_the_other_mode_times_the_spine() {
    let spec = Spec::default_spec();
    let cs = comparisons(&spec);
    let timing: Vec<String> = cs.iter().filter(|c| times_spine(&spec, c)).map(|c| c.label()).collect();
    assert_eq!(timing, vec!["extracted, ramp input".to_string()]);
}
