//! Unit tests of src/sim/cost.rs.

use super::*;

#[test]
fn time_points_are_stop_over_step() {
    assert_eq!(time_points(10.0, 0.5), 20.0);
    assert_eq!(time_points(10.0, 0.0), 0.0);
    assert_eq!(time_points(10.0, -1.0), 0.0);
}

#[test]
fn a_session_counts_devices_times_points_of_every_run() {
    // 4 devices, runs of 10 and 30 points.
    assert_eq!(session(4, &[(1.0, 0.1), (3.0, 0.1)]), 160.0);
    // A longer run weighs more than a shorter one on the same netlist.
    assert!(session(4, &[(3.0, 0.01)]) > session(4, &[(3.0, 0.1)]));
    // A netlist with no device line still counts as one.
    assert_eq!(session(0, &[(1.0, 0.5)]), 2.0);
    assert_eq!(session(3, &[]), 0.0);
}

#[test]
fn devices_are_instance_lines_only() {
    let text = "* header\n.subckt c A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n+ ad=1\nx1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nM2 a b c d nmos\nC0 A 0 1f\n.ends\n";
    assert_eq!(count_devices(text), 3);
    assert_eq!(count_devices(""), 0);
}

#[test]
fn a_missing_netlist_is_an_error_naming_it() {
    let e = netlist_devices(Path::new("/nonexistent/eclat_cost_x.spice")).unwrap_err();
    assert!(e.contains("eclat_cost_x.spice"), "{e}");
}

#[test]
fn a_tuning_counts_its_bracket_halvings_and_final_run() {
    let runs = tuning_runs(3, 2.0, 5.0, 0.5);
    assert_eq!(runs, vec![(2.0, 0.5), (2.0, 0.5), (2.0, 0.5), (2.0, 0.5), (2.0, 0.5), (5.0, 0.5)]);
    assert_eq!(session(10, &runs), 10.0 * (5.0 * 4.0 + 10.0));
    // More halvings cost more; the pre-driver's devices count with the cell's.
    assert!(session(10, &tuning_runs(14, 2.0, 5.0, 0.5)) > session(10, &runs));
    assert!(session(10 + 8, &runs) > session(10, &runs));
}

#[test]
fn class_weights_are_named_once_each_and_positive() {
    let mut names: Vec<&str> = CLASS_WEIGHTS.iter().map(|(c, _)| *c).collect();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), CLASS_WEIGHTS.len());
    assert!(CLASS_WEIGHTS.iter().all(|(_, w)| w.is_finite() && *w > 0.0));
    assert_eq!(class_weight("characterize comb gate"), 1.0);
    assert_eq!(class_weight("step check: direct comb gate"), 0.26);
    assert_eq!(class_weight("no such class"), 1.0);
}
