//! Unit tests of src/sim/stress.rs, on layouts, .ext lines and netlists
//! written as literals. Expected distances are counted from the literal
//! rectangles (units of the layout), not from the code under test.

use super::*;
use crate::formats::{ext, mag};

/// A .mag text of `sections` (layer, rect lines).
fn mag_text(sections: &[(&str, &[[i64; 4]])]) -> String {
    let mut s = String::from("magic\ntech sky130A\nmagscale 1 2\n");
    for (layer, rects) in sections {
        s.push_str(&format!("<< {layer} >>\n"));
        for r in *rects {
            s.push_str(&format!("rect {} {} {} {}\n", r[0], r[1], r[2], r[3]));
        }
    }
    s + "<< end >>\n"
}

fn layout(sections: &[(&str, &[[i64; 4]])]) -> MagLayout {
    mag::parse(&mag_text(sections)).unwrap()
}

fn rect(r: [i64; 4]) -> Rect {
    Rect { x0: r[0], y0: r[1], x1: r[2], y1: r[3] }
}

/// Measures the gate `g` of `m` (n-channel) with length `l`.
fn measure(m: &MagLayout, g: [i64; 4], l: i64) -> Result<GateStress, String> {
    measure_gate(&od_rects(m, Polarity::N), &rect(g), l)
}

#[test]
fn single_finger() {
    let m = layout(&[
        ("scnmos", &[[80, 47, 110, 131]]),
        ("ndiff", &[[27, 47, 80, 131], [110, 47, 160, 131]]),
        ("poly", &[[80, 21, 110, 47], [80, 131, 110, 157]]),
    ]);
    let s = measure(&m, [80, 47, 110, 131], 30).unwrap();
    assert!(s.channel_along_x);
    assert_eq!(s.slices, [Slice { width: 84, sa: 53, sb: 50 }]);
    assert_eq!((s.sa, s.sb), (53.0, 50.0));
}

#[test]
fn single_finger_with_channel_along_y() {
    let m = layout(&[("scnmos", &[[0, 80, 84, 110]]), ("ndiff", &[[0, 27, 84, 80], [0, 110, 84, 160]])]);
    let s = measure(&m, [0, 80, 84, 110], 30).unwrap();
    assert!(!s.channel_along_x);
    assert_eq!(s.slices, [Slice { width: 84, sa: 53, sb: 50 }]);
}

/// Three fingers on one diffusion from x=20 to x=300; the middle diffusion
/// carries a contact, which is part of the OD and splits the slices into
/// runs of equal values (merged back to one).
#[test]
fn three_fingers_share_one_diffusion() {
    let m = layout(&[
        ("scnmos", &[[80, 47, 110, 131], [150, 47, 180, 131], [220, 47, 250, 131]]),
        (
            "ndiff",
            &[[20, 47, 80, 131], [110, 47, 120, 131], [120, 47, 140, 60], [120, 100, 140, 131], [140, 47, 150, 131], [180, 47, 220, 131], [250, 47, 300, 131]],
        ),
        ("ndiffc", &[[120, 60, 140, 100]]),
    ]);
    // Outer left finger: 80-20 and 300-110.
    let a = measure(&m, [80, 47, 110, 131], 30).unwrap();
    assert_eq!(a.slices, [Slice { width: 84, sa: 60, sb: 190 }]);
    // Inner finger: 150-20 and 300-180.
    let b = measure(&m, [150, 47, 180, 131], 30).unwrap();
    assert_eq!(b.slices, [Slice { width: 84, sa: 130, sb: 120 }]);
    // Outer right finger: 220-20 and 300-250.
    let c = measure(&m, [220, 47, 250, 131], 30).unwrap();
    assert_eq!(c.slices, [Slice { width: 84, sa: 200, sb: 50 }]);
}

/// An L-shaped OD: left of the gate the diffusion is 60 long over y 0..40 and
/// 30 long over y 40..100. BSIM4's rule with L=30:
/// 1/(sa+15) = 0.4/(60+15) + 0.6/(30+15), so sa = 1/(0.4/75 + 0.6/45) - 15
/// = 38.5714286 (worked out from the literal numbers).
#[test]
fn l_shaped_od_uses_the_weighted_rule() {
    let m = layout(&[
        ("scnmos", &[[80, 0, 110, 100]]),
        ("ndiff", &[[20, 0, 80, 40], [50, 40, 80, 100], [110, 0, 160, 100]]),
        // A butted tap beyond the right end is not part of the OD.
        ("psubdiff", &[[160, 0, 200, 100]]),
    ]);
    let s = measure(&m, [80, 0, 110, 100], 30).unwrap();
    assert_eq!(s.slices, [Slice { width: 40, sa: 60, sb: 50 }, Slice { width: 60, sa: 30, sb: 50 }]);
    assert!((s.sa - 38.5714286).abs() < 1e-6, "{}", s.sa);
    assert!((s.sb - 50.0).abs() < 1e-9, "{}", s.sb);
}

#[test]
fn gate_touching_no_diffusion_fails() {
    let m = layout(&[("scnmos", &[[80, 47, 110, 131]]), ("poly", &[[80, 21, 110, 47]])]);
    let e = measure(&m, [80, 47, 110, 131], 30).unwrap_err();
    assert!(e.contains("no diffusion"), "{e}");
    // Diffusion on one side only.
    let m = layout(&[("scnmos", &[[80, 47, 110, 131]]), ("ndiff", &[[27, 47, 80, 131]])]);
    let e = measure(&m, [80, 47, 110, 131], 30).unwrap_err();
    assert!(e.contains("high"), "{e}");
    // Just past the limit on each side: one unit of diffusion beyond the
    // high edge measures as 1; a gap of one unit before it fails.
    let m = layout(&[("scnmos", &[[80, 47, 110, 131]]), ("ndiff", &[[27, 47, 80, 131], [110, 47, 111, 131]])]);
    assert_eq!(measure(&m, [80, 47, 110, 131], 30).unwrap().slices, [Slice { width: 84, sa: 53, sb: 1 }]);
    let m = layout(&[("scnmos", &[[80, 47, 110, 131]]), ("ndiff", &[[27, 47, 80, 131], [111, 47, 160, 131]])]);
    assert!(measure(&m, [80, 47, 110, 131], 30).unwrap_err().contains("high"));
    // Diffusion of the other type does not count.
    let m = layout(&[("scnmos", &[[80, 47, 110, 131]]), ("pdiff", &[[27, 47, 80, 131], [110, 47, 160, 131]])]);
    assert!(measure(&m, [80, 47, 110, 131], 30).is_err());
}

#[test]
fn square_gate_direction_from_diffusion_sides() {
    let m = layout(&[("scnmos", &[[0, 0, 30, 30]]), ("ndiff", &[[-20, 0, 0, 30], [30, 0, 60, 30]])]);
    let s = measure(&m, [0, 0, 30, 30], 30).unwrap();
    assert!(s.channel_along_x);
    assert_eq!(s.slices, [Slice { width: 30, sa: 20, sb: 30 }]);
    let m = layout(&[("scnmos", &[[0, 0, 30, 30]]), ("ndiff", &[[0, -20, 30, 0], [0, 30, 30, 45]])]);
    assert!(!measure(&m, [0, 0, 30, 30], 30).unwrap().channel_along_x);
    // Diffusion on all four sides: undecided.
    let m = layout(&[
        ("scnmos", &[[0, 0, 30, 30]]),
        ("ndiff", &[[-20, 0, 0, 30], [30, 0, 60, 30], [0, -20, 30, 0], [0, 30, 30, 45]]),
    ]);
    assert!(measure(&m, [0, 0, 30, 30], 30).unwrap_err().contains("undecided"));
    // Neither extent equals l and diffusion on one side only: undecided.
    let m = layout(&[("scnmos", &[[0, 0, 40, 84]]), ("ndiff", &[[-20, 0, 0, 84]])]);
    assert!(measure(&m, [0, 0, 40, 84], 30).unwrap_err().contains("undecided"));
}

#[test]
fn gates_merge_touching_rects_and_reject_other_shapes() {
    let m = layout(&[("scnmos", &[[80, 47, 110, 100], [80, 100, 110, 131]]), ("scpmoshvt", &[[80, 297, 110, 497]])]);
    let g = gates("c", &m).unwrap();
    assert_eq!(g.len(), 2);
    assert!(g.contains(&Gate { layer: "scnmos".into(), polarity: Polarity::N, rect: rect([80, 47, 110, 131]) }));
    assert!(g.contains(&Gate { layer: "scpmoshvt".into(), polarity: Polarity::P, rect: rect([80, 297, 110, 497]) }));
    let m = layout(&[("scnmos", &[[80, 47, 110, 100], [80, 100, 140, 131]])]);
    let e = gates("c", &m).unwrap_err();
    assert!(e.contains("c:") && e.contains("not a rectangle"), "{e}");
}

#[test]
fn unknown_transistor_layer_fails_naming_cell_and_layer() {
    let base: [(&str, &[[i64; 4]]); 2] = [("ndiff", &[[27, 47, 80, 131]]), ("poly", &[[80, 131, 110, 157]])];
    let mut with = base.to_vec();
    with.push(("npass", &[[80, 47, 110, 131]]));
    let e = gates("sky130_fd_sc_hd__x_1", &layout(&with)).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__x_1") && e.contains("npass"), "{e}");
    // An unknown layer that touches diffusion but no poly is not a device.
    let mut apart = base.to_vec();
    apart.push(("npass", &[[0, 47, 27, 131]]));
    assert!(gates("c", &layout(&apart)).unwrap().is_empty());
    // A known layer on another plane overlapping both is not a device.
    let mut li = base.to_vec();
    li.push(("locali", &[[20, 40, 120, 160]]));
    assert!(gates("c", &layout(&li)).is_ok());
}

#[test]
fn effective_of_one_slice_is_its_own() {
    assert_eq!(effective(&[Slice { width: 84, sa: 53, sb: 413 }], 30), (53.0, 413.0));
    // Two equal halves of different values: 1/(sa+15) = 0.5/25 + 0.5/65.
    let (sa, _) = effective(&[Slice { width: 10, sa: 10, sb: 1 }, Slice { width: 10, sa: 50, sb: 1 }], 30);
    assert!((sa - (1.0 / (0.5 / 25.0 + 0.5 / 65.0) - 15.0)).abs() < 1e-9);
}

/// Two n fingers sharing a diffusion (equal signatures: both drive X from
/// VGND with equal areas) and one p device, as Magic would extract them.
const LAYOUT: [(&str, &[[i64; 4]]); 4] = [
    ("scnmos", &[[80, 47, 110, 131], [150, 47, 180, 131]]),
    ("ndiff", &[[20, 47, 80, 131], [110, 47, 150, 131], [180, 47, 220, 131]]),
    ("scpmoshvt", &[[80, 297, 110, 497]]),
    ("pdiff", &[[27, 297, 80, 497], [110, 297, 170, 497]]),
];

const EXT: &str = r#"device msubckt sky130_fd_pr__nfet_01v8 80 47 81 48 l=30 w=84 "VNB" "A" 60 0 "VGND" 84 5040,288 "X" 84 3360,248
device msubckt sky130_fd_pr__nfet_01v8 150 47 151 48 l=30 w=84 "VNB" "A" 60 0 "X" 84 3360,248 "VGND" 84 5040,288
device msubckt sky130_fd_pr__pfet_01v8_hvt 80 297 81 298 l=30 w=200 "VPB" "A" 60 0 "VPWR" 200 10600,506 "X" 200 12000,520
"#;

/// The X lines ext2spice would write for [`EXT`], in another order, with
/// drain and source in either order.
const NETLIST: &str = ".subckt c A VGND VNB VPB VPWR X
X0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.265 ps=2.53 w=1 l=0.15
X1 VGND A X VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.084 ps=1.24 w=0.42 l=0.15
X2 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.084 pd=1.24 as=0.126 ps=1.44 w=0.42 l=0.15
C0 X VGND 0.1f
.ends
";

const UNIT: f64 = 0.005;

fn measured() -> (MagLayout, ext::ExtFile, Vec<MeasuredDevice>) {
    let m = layout(&LAYOUT);
    let e = ext::parse(EXT).unwrap();
    let d = measure_cell("c", &m, &e).unwrap();
    (m, e, d)
}

#[test]
fn cell_devices_tie_to_gates_by_position() {
    let (_, _, d) = measured();
    let got: Vec<(i64, i64, f64, f64)> = d.iter().map(|m| (m.device.x, m.device.y, m.stress.sa, m.stress.sb)).collect();
    // 80-20, 220-110; 150-20, 220-180; 80-27, 170-110.
    assert_eq!(got, [(80, 47, 60.0, 110.0), (150, 47, 130.0, 40.0), (80, 297, 53.0, 60.0)]);
}

#[test]
fn cell_with_loose_devices_or_gates_fails_naming_them() {
    let m = layout(&LAYOUT);
    let moved = ext::parse(&EXT.replacen("150 47 151 48", "151 47 152 48", 1)).unwrap();
    let e = measure_cell("c", &m, &moved).unwrap_err();
    assert!(e.contains("c: device sky130_fd_pr__nfet_01v8 at (151, 47)"), "{e}");
    let fewer = ext::parse(&EXT.lines().skip(1).map(|l| format!("{l}\n")).collect::<String>()).unwrap();
    let e = measure_cell("c", &m, &fewer).unwrap_err();
    assert!(e.contains("c: gate scnmos at (80, 47)"), "{e}");
    let swapped = ext::parse(&EXT.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")).unwrap();
    let e = measure_cell("c", &m, &swapped).unwrap_err();
    assert!(e.contains("(80, 297)") && e.contains("does not fit"), "{e}");
    let longer = ext::parse(&EXT.replacen("l=30 w=84", "l=30 w=80", 1)).unwrap();
    let e = measure_cell("c", &m, &longer).unwrap_err();
    assert!(e.contains("(80, 47)") && e.contains("w=80"), "{e}");
    let empty = layout(&[("ndiff", &[[0, 0, 10, 10]])]);
    assert!(measure_cell("c", &empty, &ext::parse(EXT).unwrap()).unwrap_err().contains("no transistor gates"));
    let mut nested = layout(&LAYOUT);
    nested.uses.push("sky130_fd_sc_hd__inv_1".into());
    assert!(measure_cell("c", &nested, &ext::parse(EXT).unwrap()).unwrap_err().contains("subcells"));
}

#[test]
fn matcher_ties_parallel_fingers_one_to_one() {
    let (_, e, _) = measured();
    let xs = x_devices(NETLIST).unwrap();
    assert_eq!(xs.len(), 3);
    let tie = match_devices("c", &xs, &e.devices, UNIT).unwrap();
    assert_eq!(tie[0], 2);
    // The two n fingers are interchangeable; each is used once.
    let mut n = vec![tie[1], tie[2]];
    n.sort();
    assert_eq!(n, [0, 1]);
}

#[test]
fn matcher_fails_on_a_device_with_no_match_or_one_left_over() {
    let (_, e, _) = measured();
    let xs = x_devices(&NETLIST.replace("ad=0.3 pd=2.6 as=0.265 ps=2.53 w=1 ", "ad=0.3 pd=2.6 as=0.265 ps=2.53 w=1.1 ")).unwrap();
    let err = match_devices("c", &xs, &e.devices, UNIT).unwrap_err();
    assert!(err.contains("c: device X0 "), "{err}");
    let xs = x_devices(&NETLIST.replace("X2 X A VGND", "X2 X B VGND")).unwrap();
    let err = match_devices("c", &xs, &e.devices, UNIT).unwrap_err();
    assert!(err.contains("device X2 "), "{err}");
    let xs: Vec<XDevice> = x_devices(NETLIST).unwrap().into_iter().take(2).collect();
    let err = match_devices("c", &xs, &e.devices, UNIT).unwrap_err();
    assert!(err.contains("c: .ext device sky130_fd_pr__nfet_01v8 at ("), "{err}");
}

/// ext2spice writes about five significant digits: 7155 units^2 is 0.178875
/// um^2, written 0.17887. The tolerance is 1e-4 relative (1.79e-5 um^2 here).
#[test]
fn signature_tolerance_on_each_side() {
    let d = ext::parse(r#"device msubckt m 0 0 1 1 l=30 w=84 "B" "G" 60 0 "S" 84 7155,252 "D" 84 2310,139"#).unwrap().devices.remove(0);
    let x = |area: &str| x_devices(&format!("X0 D G S B m ad=0.05775 pd=0.695 as={area} ps=1.26 w=0.42 l=0.15\n")).unwrap().remove(0);
    assert!(same_signature(&x("0.17887"), &d, UNIT).unwrap());
    assert!(same_signature(&x("0.178858"), &d, UNIT).unwrap());
    assert!(!same_signature(&x("0.178856"), &d, UNIT).unwrap());
    assert!(!same_signature(&x("0.178894"), &d, UNIT).unwrap());
    let garbled = x_devices("X0 D G S B m ad=0.05775 pd=0.695 as=abc ps=1.26 w=0.42 l=0.15\n").unwrap().remove(0);
    assert!(same_signature(&garbled, &d, UNIT).unwrap_err().contains("X0"));
}

/// The measured values of [`LAYOUT`] by X line (X0 is the p device).
fn written() -> (BTreeMap<String, StressValues>, Vec<StressValues>) {
    let (_, e, d) = measured();
    let xs = x_devices(NETLIST).unwrap();
    let tie = match_devices("c", &xs, &e.devices, UNIT).unwrap();
    let values = values_for(&d, &CdlStress { sa: 0.265, sb: 0.265, sd: 0.28 }, Annotation::Measured, UNIT);
    (xs.iter().zip(&tie).map(|(x, &i)| (x.name.clone(), values[i].clone())).collect(), values)
}

#[test]
fn annotation_writes_each_device_its_values() {
    let (by_name, expected) = written();
    let text = annotate("c", NETLIST, &by_name).unwrap();
    assert!(text.contains("w=1 l=0.15 sa=0.265 sb=0.3\n"), "{text}");
    assert_eq!(text.matches(" sa=").count(), 3);
    assert!(!text.contains("sd="));
    let (_, e, _) = measured();
    check_annotation("c", &text, &e.devices, &expected, UNIT).unwrap();
    // A continuation line gets the values at its end.
    let cont = NETLIST.replace("w=1 l=0.15\n", "w=1\n+ l=0.15\n");
    let text = annotate("c", &cont, &by_name).unwrap();
    assert!(text.contains("\n+ l=0.15 sa=0.265 sb=0.3\n"), "{text}");
    check_annotation("c", &text, &e.devices, &expected, UNIT).unwrap();
}

#[test]
fn annotation_refuses_missing_or_present_values() {
    let (mut by_name, _) = written();
    let e = annotate("c", &NETLIST.replace("w=1 l=0.15", "w=1 l=0.15 sa=1"), &by_name).unwrap_err();
    assert!(e.contains("c: device X0 already"), "{e}");
    by_name.remove("X1");
    let e = annotate("c", NETLIST, &by_name).unwrap_err();
    assert!(e.contains("c: device X1:"), "{e}");
}

/// Planted netlists: one device without sa/sb, one carrying its neighbour's
/// values, one with an sd the measured kind never writes.
#[test]
fn check_catches_planted_values_naming_the_device() {
    let (by_name, expected) = written();
    let (_, e, _) = measured();
    let good = annotate("c", NETLIST, &by_name).unwrap();
    let x1 = good.lines().find(|l| l.starts_with("X1 ")).unwrap();
    let (x1_sa, x1_sb) = (by_name["X1"].sa.clone(), by_name["X1"].sb.clone());
    let lacking = good.replace(x1, x1.split(" sa=").next().unwrap());
    let err = check_annotation("c", &lacking, &e.devices, &expected, UNIT).unwrap_err();
    assert!(err.contains("c: device X1: no sa"), "{err}");
    // X1 (inner or outer n finger) takes the values of X2, its neighbour on
    // the same diffusion with the same signature and other values.
    let (x2_sa, x2_sb) = (by_name["X2"].sa.clone(), by_name["X2"].sb.clone());
    assert_ne!((&x1_sa, &x1_sb), (&x2_sa, &x2_sb));
    let neighbour = good.replace(x1, &x1.replace(&format!("sa={x1_sa} sb={x1_sb}"), &format!("sa={x2_sa} sb={x2_sb}")));
    let err = check_annotation("c", &neighbour, &e.devices, &expected, UNIT).unwrap_err();
    assert!(err.contains("device X") && err.contains("not the values"), "{err}");
    // The p device carrying an n finger's values.
    let x0 = good.lines().find(|l| l.starts_with("X0 ")).unwrap();
    let p = &by_name["X0"];
    let wrong = good.replace(x0, &x0.replace(&format!("sa={} sb={}", p.sa, p.sb), &format!("sa={x1_sa} sb={x1_sb}")));
    let err = check_annotation("c", &wrong, &e.devices, &expected, UNIT).unwrap_err();
    assert!(err.contains("c: device X0: carries"), "{err}");
    let with_sd = good.replace(x0, &format!("{x0} sd=0.28"));
    let err = check_annotation("c", &with_sd, &e.devices, &expected, UNIT).unwrap_err();
    assert!(err.contains("c: device X0: carries") && err.contains("sd=0.28"), "{err}");
    let fewer = good.replace(&format!("{x0}\n"), "");
    assert!(check_annotation("c", &fewer, &e.devices, &expected, UNIT).unwrap_err().contains("2 device lines"));
}

const CDL: &str = ".SUBCKT sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMIN0 Ab A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIN1 X Ab VGND VNB nfet_01v8 m=4 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__clkbuf_4
";

#[test]
fn cdl_gives_one_triple_or_an_error_naming_the_cell() {
    assert_eq!(cdl_triple("k", CDL).unwrap(), CdlStress { sa: 0.265, sb: 0.265, sd: 0.28 });
    let two = CDL.replacen("+ sb=0.265 sd=0.28", "+ sb=0.265 sd=0.3", 1);
    let e = cdl_triple("sky130_fd_sc_hd__clkbuf_4", &two).unwrap_err();
    assert!(e.contains("sky130_fd_sc_hd__clkbuf_4") && e.contains("more than one"), "{e}");
    let e = cdl_triple("k", &CDL.replacen(" sd=0.28", "", 1)).unwrap_err();
    assert!(e.contains("k: CDL device MMIN0 has no sd="), "{e}");
    let e = cdl_triple("k", &CDL.replacen("sa=0.265", "sa=x", 1)).unwrap_err();
    assert!(e.contains("not a number"), "{e}");
    assert!(cdl_triple("k", ".SUBCKT k A\n.ENDS\n").unwrap_err().contains("no devices"));
}

#[test]
fn numbers_are_written_in_um() {
    assert_eq!(fmt_um(53.0 * UNIT), "0.265");
    assert_eq!(fmt_um(400.0 * UNIT), "2");
    assert_eq!(fmt_um(38.5714286 * UNIT), "0.192857");
    assert_eq!(fmt_um(0.0), "0");
}

#[test]
fn table_lists_every_device() {
    let cdl = CdlStress { sa: 0.265, sb: 0.265, sd: 0.28 };
    let d = DeviceStress {
        name: "X0".into(),
        model: "sky130_fd_pr__nfet_01v8".into(),
        w_um: 0.42,
        l_um: 0.15,
        gate: "A".into(),
        sa_um: 0.265,
        sb_um: 2.065,
        slices: 1,
        cdl,
    };
    let t = markdown_table(&[CellStress { cell: "sky130_fd_sc_hd__clkbuf_4".into(), devices: vec![d.clone(), d] }]);
    assert_eq!(t.lines().count(), 4);
    assert!(t.contains("| clkbuf_4 | X0 | nfet_01v8 | 0.42 | 0.15 | A | 0.265 | 2.065 | 1 | 0.265 | 0.265 | 0.28 |"), "{t}");
}
