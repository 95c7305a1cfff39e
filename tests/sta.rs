//! OpenSTA runs on the test cases in tests/cases/sta with the test Liberty
//! tests/cases/yosys/eclat_test.lib (made-up tables) and with the kit Liberty
//! read in place under $PDK_ROOT, and with a test Liberty that has no setup/hold
//! arc on the flop (eclat_test.lib with those groups removed, written into the run
//! folder), as Eclat's own Liberty has none yet. These tests run sta; a missing
//! sta or kit fails. One test, ignored by default, runs Eclat's own Liberty named
//! by ECLAT_LIBERTY.
//!
//! The spine's SDC as the code writes it (tests/cases/path/spine.sdc, and
//! tests/cases/sta/spine_b1.sdc with the same commands) is run with the kit
//! Liberty on the spine's Verilog and SPEF: the hold and setup checks from the
//! port din to ff_launch/D must be met, each read from its report_checks report
//! by this file's own reader (Eclat's path-report parser reads flop-to-flop
//! paths, not paths from an input port).

use eclat::model::Edge;
use eclat::tools::sta::{self, PathDelay};
use std::path::{Path, PathBuf};

/// OpenSTA's arrivals at D for both edges equal the SDF sums within 1 ps.
fn assert_arrivals(a: &std::collections::BTreeMap<Edge, f64>, rise: f64, fall: f64, what: &str) {
    assert_eq!(a.len(), 2, "{what}");
    for (e, want) in [(Edge::Rise, rise), (Edge::Fall, fall)] {
        assert!((a[&e] - want).abs() < 0.001, "{what} {} {} vs {want}", e.word(), a[&e]);
    }
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("runs/test")
        .join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn test_lib() -> PathBuf {
    case("yosys/eclat_test.lib")
}

fn kit_lib() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set: the kit test cannot run");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// OpenSTA's own arrival (ns) at `pin` for each (path_delay, edge), read by a
/// script written here rather than from a report the product parses: the
/// design read as time_path reads it (Liberty, Verilog, SDC, SPEF), timing
/// updated (`sta::find_timing_cmd 1`; without it the query finds no path),
/// then `sta::vertex_worst_arrival_path_rf` at the pin's vertex, printed at full
/// precision (seconds). A non-zero exit, an Error line or a missing value
/// fails.
fn own_arrivals(lib: &Path, verilog: &Path, sdc: &Path, spef: &Path, pin: &str, dir: &Path) -> std::collections::BTreeMap<(PathDelay, Edge), f64> {
    use eclat::tools::sta::runner::tcl_path;
    let t = |p: &Path| tcl_path(p).unwrap();
    let s = format!(
        "read_liberty {}\nread_verilog {}\nlink_design spine\nread_sdc {}\nread_spef {}\n\
sta::find_timing_cmd 1\nset v [lindex [[get_pins {pin}] vertices] 0]\n\
foreach mm {{max min}} {{ foreach rf {{rise fall}} {{ puts \"ARR $mm $rf [[sta::vertex_worst_arrival_path_rf $v $rf $mm] arrival]\" }} }}\n",
        t(lib),
        t(verilog),
        t(sdc),
        t(spef)
    );
    std::fs::create_dir_all(dir).unwrap();
    std::fs::write(dir.join("own.tcl"), &s).unwrap();
    let out = eclat::tools::run("sta", &["-no_init", "-no_splash", "-exit", "own.tcl"], dir).unwrap();
    assert_eq!(out.code, 0, "sta: {} {}", out.stdout, out.stderr);
    assert!(!out.stdout.contains("Error") && !out.stderr.contains("Error"), "sta: {} {}", out.stdout, out.stderr);
    let mut a = std::collections::BTreeMap::new();
    for l in out.stdout.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() == 4 && w[0] == "ARR" {
            let d = if w[1] == "max" { PathDelay::Max } else { PathDelay::Min };
            let e = if w[2] == "rise" { Edge::Rise } else { Edge::Fall };
            a.insert((d, e), w[3].parse::<f64>().unwrap_or_else(|_| panic!("sta: {l}")) * 1e9);
        }
    }
    assert_eq!(a.len(), 4, "sta: {}", out.stdout);
    a
}

/// Each report's data arrival, as the product reads it from report_checks
/// (6 digits), equals OpenSTA's own arrival at the same pin, path_delay and
/// edge from [`own_arrivals`] within 1e-6 ns (the reports' last digit). The
/// rise and fall arrivals are asserted more than 1 ps apart, so the product's
/// edges swapped fail, as does a factor of 2.
fn assert_own_arrivals(paths: &[eclat::tools::sta::StaPath], own: &std::collections::BTreeMap<(PathDelay, Edge), f64>, what: &str) {
    assert_eq!(paths.len(), 4, "{what}");
    for p in paths {
        let want = own[&(p.path_delay, p.end_edge)];
        eprintln!("{what}: {} {}: report {} ns, OpenSTA's own {want} ns", p.path_delay.word(), p.end_edge.word(), p.data_arrival);
        assert!((p.data_arrival - want).abs() <= 1e-6, "{what}: {} {} arrival {} ns, OpenSTA's own {want} ns", p.path_delay.word(), p.end_edge.word(), p.data_arrival);
    }
    for d in [PathDelay::Max, PathDelay::Min] {
        let (r, f) = (own[&(d, Edge::Rise)], own[&(d, Edge::Fall)]);
        assert!((r - f).abs() > 0.001, "{what}: {} rise {r} ns and fall {f} ns too close to tell apart", d.word());
    }
}

#[test]
fn time_path_test_lib() {
    let t = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "dout",
        &run_dir("time_path_test_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert_eq!(p.launch_clock.first().unwrap().pin, "clk");
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.capture_clock.last().unwrap().pin, "ff_capture/CLK");
        assert_eq!(p.data.first().unwrap().pin, "ff_launch/Q");
        assert!(p.constrained);
    }
    assert_eq!(t.capture_clock().last().unwrap().pin, "ff_capture/CLK");
    assert!(!t.capture_clock_path.constrained);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    assert!(sta::check_crpr_common(&t, "clk_root/A").is_err());
    let max_r = t.get(PathDelay::Max, Edge::Rise).unwrap();
    assert_eq!(max_r.data.last().unwrap().edge, Edge::Rise);
}

/// The spine with the kit Liberty: four constrained paths to ff_capture/D,
/// the CRPR common point, and each path's data arrival as the product reads it
/// against OpenSTA's own arrival from a script of this file (within 1e-6 ns;
/// rise and fall arrivals asserted more than 1 ps apart).
#[test]
fn time_path_kit_lib() {
    let t = sta::time_path(
        &kit_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "dout",
        &run_dir("time_path_kit_lib"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    let own = own_arrivals(&kit_lib(), &case("sta/spine.v"), &case("sta/spine.sdc"), &case("sta/spine.spef"), "ff_capture/D", &run_dir("time_path_kit_lib_own"));
    assert_own_arrivals(&t.paths, &own, "kit Liberty, spine");
}

#[test]
fn time_path_wrong_pin_fails() {
    // No path ends at the input port din: OpenSTA prints "No paths found.".
    let e = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        None,
        "ff_capture/D",
        "din",
        &run_dir("time_path_wrong_pin"),
    )
    .unwrap_err();
    assert!(e.contains("No paths found."), "{e}");
}

#[test]
fn read_check_passes_and_fails() {
    let d = run_dir("read_check");
    sta::read_check(
        &[test_lib()],
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.spef"),
        &case("sta/spine.sdc"),
        Some(&case("sta/spine.sdf")),
        &d.join("ok"),
    )
    .unwrap();
    sta::read_check(
        &[kit_lib()],
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.spef"),
        &case("sta/spine.sdc"),
        None,
        &d.join("kit"),
    )
    .unwrap();
    std::fs::create_dir_all(&d).unwrap();
    // A SPEF naming a net the design does not have: OpenSTA warns.
    let spef = std::fs::read_to_string(case("sta/spine.spef")).unwrap();
    let bad_spef = d.join("bad.spef");
    std::fs::write(
        &bad_spef,
        spef.replace("*D_NET clk_trunk ", "*D_NET clk_trunkX "),
    )
    .unwrap();
    let e = sta::read_check(
        &[test_lib()],
        &case("sta/spine.v"),
        "spine",
        &bad_spef,
        &case("sta/spine.sdc"),
        None,
        &d.join("bad_spef"),
    )
    .unwrap_err();
    assert!(e.contains("Warning"), "{e}");
    // An SDF naming an instance the design does not have.
    let sdf = std::fs::read_to_string(case("sta/spine.sdf")).unwrap();
    let bad_sdf = d.join("bad.sdf");
    std::fs::write(
        &bad_sdf,
        sdf.replace("(INSTANCE u_logic)", "(INSTANCE u_nologic)"),
    )
    .unwrap();
    assert!(
        sta::read_check(
            &[test_lib()],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            Some(&bad_sdf),
            &d.join("bad_sdf"),
        )
        .is_err()
    );
    // A truncated Liberty.
    let lib = std::fs::read_to_string(test_lib()).unwrap();
    let cut = d.join("cut.lib");
    std::fs::write(&cut, &lib[..lib.len() / 2]).unwrap();
    assert!(
        sta::read_check(
            &[cut],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("cut_lib"),
        )
        .is_err()
    );
    // A missing file, and no Liberty at all.
    assert!(
        sta::read_check(
            &[d.join("missing.lib")],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("missing"),
        )
        .is_err()
    );
    assert!(
        sta::read_check(
            &[],
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.spef"),
            &case("sta/spine.sdc"),
            None,
            &d.join("none"),
        )
        .is_err()
    );
}

/// With the SDF read, the arrival at ff_capture/D is the sum of the SDF delays
/// along the path (tests/cases/sta/spine.sdf), within 1 ps.
#[test]
fn sdf_arrival_is_the_sum_of_sdf_delays() {
    // D rises: clock rises through clk_root, clk_br_launch; Q falls (a2bb2o's
    // A1_N -> X is negative unate); X rises.
    let rise = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3029 + 0.0057 + 0.2014 + 0.0063;
    // D falls: Q rises, X falls.
    let fall = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3016 + 0.0051 + 0.2135 + 0.0068;
    for (name, spef) in [
        ("sdf_no_spef", None),
        ("sdf_with_spef", Some(case("sta/spine.spef"))),
    ] {
        let a = sta::sdf_arrival(
            &test_lib(),
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.sdc"),
            spef.as_deref(),
            &case("sta/spine.sdf"),
            "ff_capture/D",
            &run_dir(name),
        )
        .unwrap();
        // The two sums differ by more than 1 ps, so swapped edges fail.
        assert_arrivals(&a, rise, fall, name);
    }
    // time_path with the SDF gives the same arrivals for the max paths.
    let t = sta::time_path(
        &test_lib(),
        &case("sta/spine.v"),
        "spine",
        &case("sta/spine.sdc"),
        &case("sta/spine.spef"),
        Some(&case("sta/spine.sdf")),
        "ff_capture/D",
        "dout",
        &run_dir("time_path_sdf"),
    )
    .unwrap();
    assert!((t.get(PathDelay::Max, Edge::Rise).unwrap().data_arrival - rise).abs() < 0.001);
    assert!((t.get(PathDelay::Max, Edge::Fall).unwrap().data_arrival - fall).abs() < 0.001);
}

#[test]
fn sdf_arrival_bad_sdf_fails() {
    let d = run_dir("sdf_bad");
    std::fs::create_dir_all(&d).unwrap();
    let sdf = std::fs::read_to_string(case("sta/spine.sdf")).unwrap();
    let bad = d.join("bad.sdf");
    std::fs::write(
        &bad,
        sdf.replace("(INSTANCE ff_launch)", "(INSTANCE ff_nolaunch)"),
    )
    .unwrap();
    assert!(
        sta::sdf_arrival(
            &test_lib(),
            &case("sta/spine.v"),
            "spine",
            &case("sta/spine.sdc"),
            None,
            &bad,
            "ff_capture/D",
            &d.join("run"),
        )
        .is_err()
    );
}

/// eclat_test.lib with every setup_rising/hold_rising timing group removed (as
/// Eclat's own Liberty has none yet), written into `dir`.
fn no_check_lib(dir: &Path) -> PathBuf {
    let lib = std::fs::read_to_string(test_lib()).unwrap();
    let lines: Vec<&str> = lib.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    let mut removed = 0;
    while i < lines.len() {
        let l = lines[i];
        if l.trim() == "timing () {"
            && lines[i + 1..]
                .iter()
                .take(3)
                .any(|x| x.contains("setup_rising") || x.contains("hold_rising"))
        {
            let indent = &l[..l.len() - l.trim_start().len()];
            let close = format!("{indent}}}");
            let end = i + lines[i..].iter().position(|x| *x == close).unwrap();
            i = end + 1;
            removed += 1;
            continue;
        }
        out.push(l);
        i += 1;
    }
    assert_eq!(
        removed, 2,
        "eclat_test.lib: setup and hold groups not found"
    );
    let text = out.join("\n") + "\n";
    assert!(!text.contains("rise_constraint") && !text.contains("fall_constraint"));
    std::fs::create_dir_all(dir).unwrap();
    let p = dir.join("no_check.lib");
    std::fs::write(&p, text).unwrap();
    p
}

/// Times spine_b1.* with a Liberty that has no setup/hold arc on the flop
/// (each path's data arrival against OpenSTA's own, within 1e-6 ns, rise and
/// fall asserted more than 1 ps apart), and runs the CRPR check and
/// sdf_arrival (spine_b1.sdf, made-up delays) with it.
fn run_unconstrained(lib: &Path, d: &Path) -> sta::StaTiming {
    // The written-SDC form (no output delay) reads with no warning.
    sta::read_check(
        &[lib.to_path_buf()],
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.spef"),
        &case("sta/spine_b1.sdc"),
        Some(&case("sta/spine_b1.sdf")),
        &d.join("read"),
    )
    .unwrap();
    let t = sta::time_path(
        lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "dout",
        &d.join("time_path"),
    )
    .unwrap();
    assert_eq!(t.paths.len(), 4);
    for p in &t.paths {
        assert!(
            !p.constrained,
            "{} {}",
            p.path_delay.word(),
            p.end_edge.word()
        );
        assert!(p.slack.is_nan() && p.required.is_nan());
        assert_eq!(p.launch_clock.last().unwrap().pin, "ff_launch/CLK");
        assert_eq!(p.data[1].pin, "u_logic/B1");
    }
    let own = own_arrivals(lib, &case("sta/spine_b1.v"), &case("sta/spine_b1.sdc"), &case("sta/spine_b1.spef"), "ff_capture/D", &d.join("own"));
    assert_own_arrivals(&t.paths, &own, "no-check Liberty, spine_b1");
    let pins: Vec<&str> = t.capture_clock().iter().map(|p| p.pin.as_str()).collect();
    assert_eq!(
        pins,
        [
            "clk",
            "clk_root/A",
            "clk_root/X",
            "clk_br_capture/A",
            "clk_br_capture/X",
            "ff_capture/CLK"
        ]
    );
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
    assert!(sta::check_crpr_common(&t, "clk_root/A").is_err());
    assert!(sta::check_crpr_common(&t, "clk_br_capture/A").is_err());
    // SDF arrival: the sum of spine_b1.sdf's delays (B1 -> X positive unate).
    let rise = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3016 + 0.0051 + 0.2014 + 0.0063;
    let fall = 0.1013 + 0.0011 + 0.1117 + 0.0031 + 0.3029 + 0.0057 + 0.2135 + 0.0068;
    let a = sta::sdf_arrival(
        lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        Some(&case("sta/spine_b1.spef")),
        &case("sta/spine_b1.sdf"),
        "ff_capture/D",
        &d.join("sdf"),
    )
    .unwrap();
    assert_arrivals(&a, rise, fall, "spine_b1");
    t
}

#[test]
fn time_path_no_check_lib_unconstrained() {
    let d = run_dir("no_check_lib");
    let lib = no_check_lib(&d);
    run_unconstrained(&lib, &d);
    // Without -unconstrained's fallback there is no path: a wrong capture port.
    let e = sta::time_path(
        &lib,
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "din",
        &d.join("wrong_port"),
    )
    .unwrap_err();
    assert!(e.contains("No paths found."), "{e}");
}

/// The same design with the kit Liberty: constrained paths to D, and the capture
/// clock report's pins equal to each path's capture section.
#[test]
fn time_path_kit_lib_b1() {
    let d = run_dir("kit_lib_b1");
    sta::read_check(
        &[kit_lib()],
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.spef"),
        &case("sta/spine_b1.sdc"),
        None,
        &d.join("read"),
    )
    .unwrap();
    let t = sta::time_path(
        &kit_lib(),
        &case("sta/spine_b1.v"),
        "spine",
        &case("sta/spine_b1.sdc"),
        &case("sta/spine_b1.spef"),
        None,
        "ff_capture/D",
        "dout",
        &d.join("time_path"),
    )
    .unwrap();
    for p in &t.paths {
        assert!(p.constrained);
        assert!(p.slack.is_finite());
    }
    assert!(!t.capture_clock_path.constrained);
    sta::check_crpr_common(&t, "clk_root/X").unwrap();
}


/// One report_checks report of the path from an input port to a flop's D pin,
/// as read by [`read_input_check`].
#[derive(Debug, Clone)]
struct InputCheck {
    /// "min" (hold) or "max" (setup).
    path_type: String,
    /// The edge at the D pin.
    end_edge: Edge,
    /// The input external delay row's increment (the SDC's input delay), ns.
    external_delay: f64,
    /// Data arrival time, ns.
    arrival: f64,
    /// Data required time, ns.
    required: f64,
    /// Slack, ns.
    slack: f64,
    /// Whether the report says MET.
    met: bool,
}

/// A report row: one or two numbers, an optional edge mark (^ rise, v fall)
/// and a description; None when the line is not such a row.
fn report_row(line: &str) -> Option<(Vec<f64>, Option<Edge>, String)> {
    let mut words = line.split_whitespace().peekable();
    let mut nums = Vec::new();
    while let Some(x) = words.peek().and_then(|w| w.parse::<f64>().ok()) {
        nums.push(x);
        words.next();
    }
    let edge = match words.peek() {
        Some(&"^") => Some(Edge::Rise),
        Some(&"v") => Some(Edge::Fall),
        _ => None,
    };
    if edge.is_some() {
        words.next();
    }
    let desc = words.collect::<Vec<_>>().join(" ");
    (!nums.is_empty() && nums.len() <= 2 && !desc.is_empty()).then_some((nums, edge, desc))
}

/// Reads one report_checks report (full_clock_expanded) of a path from the
/// input port `port` to `end_pin` (inst/pin). Every line must be a header, the
/// column header, a separator or a row of one or two numbers and a description
/// of a known kind (a clock edge, clock latency or pessimism, the input external
/// delay, a pin, port or net, the times, the check or the slack);
/// the startpoint, endpoint, path type, input external delay, end pin, data
/// arrival and required times, the library hold (min) or setup (max) time and
/// the slack must be there, and the slack must equal the difference of the
/// arrival and required times and carry the word its sign gives.
fn read_input_check(report: &str, port: &str, end_pin: &str) -> Result<InputCheck, String> {
    let end_inst = end_pin.split_once('/').ok_or("end pin is not inst/pin")?.0;
    let (mut start, mut end, mut path_type) = (None, None, None);
    let (mut external, mut end_edge, mut arrival, mut required, mut check, mut slack) = (None, None, None, None, None, None);
    for line in report.lines() {
        let t = line.trim();
        if t.is_empty() || t.chars().all(|c| c == '-') || t.split_whitespace().eq(["Delay", "Time", "Description"]) {
            continue;
        }
        if let Some(r) = t.strip_prefix("Startpoint: ") {
            start = Some(r.to_string());
            continue;
        }
        if let Some(r) = t.strip_prefix("Endpoint: ") {
            end = Some(r.to_string());
            continue;
        }
        if let Some(r) = t.strip_prefix("Path Type: ") {
            path_type = Some(r.to_string());
            continue;
        }
        if t.starts_with("Path Group: ") {
            continue;
        }
        let (n, edge, desc) = report_row(t).ok_or_else(|| format!("line not read: {line:?}"))?;
        let last = n[n.len() - 1];
        match desc.as_str() {
            "input external delay" => external = external.or(Some(n[0])),
            "data arrival time" => arrival = arrival.or(Some(last)),
            "data required time" => required = required.or(Some(last)),
            "library hold time" | "library setup time" => check = Some(desc.clone()),
            "slack (MET)" => slack = Some((last, true)),
            "slack (VIOLATED)" => slack = Some((last, false)),
            _ if desc.starts_with(&format!("{end_pin} (")) => end_edge = end_edge.or(edge),
            "clock network delay (propagated)" | "clock source latency" | "clock reconvergence pessimism" => {}
            _ => {
                let w: Vec<&str> = desc.split_whitespace().collect();
                let clock_edge = w.len() == 4 && w[0] == "clock" && (w[2] == "(rise" || w[2] == "(fall") && w[3] == "edge)";
                let point = w.len() == 2 && w[1].len() > 2 && w[1].starts_with('(') && w[1].ends_with(')');
                if !clock_edge && !point {
                    return Err(format!("line not read: {line:?}"));
                }
            }
        }
    }
    let start = start.ok_or("no Startpoint")?;
    if !start.starts_with(&format!("{port} (input port clocked by ")) {
        return Err(format!("startpoint {start:?}, not the input port {port}"));
    }
    let end = end.ok_or("no Endpoint")?;
    if !end.starts_with(&format!("{end_inst} (")) {
        return Err(format!("endpoint {end:?}, not {end_inst}"));
    }
    let path_type = path_type.ok_or("no Path Type")?;
    if path_type != "min" && path_type != "max" {
        return Err(format!("path type {path_type:?}"));
    }
    let external_delay = external.ok_or("no input external delay")?;
    let end_edge = end_edge.ok_or(format!("no row of {end_pin} with an edge"))?;
    let arrival = arrival.ok_or("no data arrival time")?;
    let required = required.ok_or("no data required time")?;
    let want_check = if path_type == "min" { "library hold time" } else { "library setup time" };
    if check.as_deref() != Some(want_check) {
        return Err(format!("{check:?} in a {path_type} report, expected {want_check}"));
    }
    let (slack, met) = slack.ok_or("no slack")?;
    let want = if path_type == "min" { arrival - required } else { required - arrival };
    if (slack - want).abs() > 2e-6 {
        return Err(format!("slack {slack} is not the difference of arrival {arrival} and required {required}"));
    }
    if met != (slack >= 0.0) {
        return Err(format!("slack {slack} reported as {}", if met { "MET" } else { "VIOLATED" }));
    }
    Ok(InputCheck { path_type, end_edge, external_delay, arrival, required, slack, met })
}

/// Runs OpenSTA with the kit Liberty on the spine (`verilog`, `sdc`, `spef`)
/// and returns the four reports of report_checks from the port din to
/// ff_launch/D: max and min, to each edge of D, 6 digits, clock paths expanded.
/// A non-zero exit, a Warning or Error line, or a run that does not reach its
/// end marker is an error.
fn din_reports(verilog: &Path, sdc: &Path, spef: &Path, dir: &Path) -> Result<Vec<String>, String> {
    use eclat::tools::sta::runner::tcl_path;
    let mut s = String::new();
    s.push_str(&format!("read_liberty {}\n", tcl_path(&kit_lib())?));
    s.push_str(&format!("read_verilog {}\nlink_design spine\n", tcl_path(verilog)?));
    s.push_str(&format!("read_sdc {}\nread_spef {}\n", tcl_path(sdc)?, tcl_path(spef)?));
    s.push_str("foreach d {max min} {\n  foreach e {rise fall} {\n    puts \"ECLAT report $d $e\"\n");
    s.push_str("    report_checks -path_delay $d -from [get_ports din] -${e}_to [get_pins ff_launch/D] -format full_clock_expanded -digits 6\n");
    s.push_str("    puts \"ECLAT end report\"\n  }\n}\nputs \"ECLAT done\"\n");
    std::fs::create_dir_all(dir).map_err(|e| e.to_string())?;
    std::fs::write(dir.join("din.tcl"), &s).map_err(|e| e.to_string())?;
    let out = eclat::tools::run("sta", &["-no_init", "-no_splash", "-exit", "din.tcl"], dir)?;
    std::fs::write(dir.join("din.log"), format!("{}\n--- stderr ---\n{}", out.stdout, out.stderr)).map_err(|e| e.to_string())?;
    if out.code != 0 {
        return Err(format!("sta exit code {}: {}", out.code, out.stderr));
    }
    for l in out.stdout.lines().chain(out.stderr.lines()) {
        let low = l.trim_start().to_ascii_lowercase();
        if low.starts_with("warning") || low.starts_with("error") {
            return Err(format!("sta: {l}"));
        }
    }
    if out.stdout.lines().rev().find(|l| !l.trim().is_empty()) != Some("ECLAT done") {
        return Err("sta did not reach ECLAT done".into());
    }
    let mut reports = Vec::new();
    for part in out.stdout.split("ECLAT report ").skip(1) {
        let body = part.split_once('\n').ok_or("empty report")?.1;
        let body = body.split_once("ECLAT end report").ok_or("report without its end marker")?.0;
        reports.push(body.to_string());
    }
    if reports.len() != 4 {
        return Err(format!("{} reports, expected 4", reports.len()));
    }
    Ok(reports)
}

/// The four din -> ff_launch/D checks of one OpenSTA run, read.
fn din_checks(verilog: &Path, sdc: &Path, spef: &Path, dir: &Path) -> Vec<InputCheck> {
    let reports = din_reports(verilog, sdc, spef, dir).unwrap();
    let checks: Vec<InputCheck> = reports.iter().map(|r| read_input_check(r, "din", "ff_launch/D").unwrap()).collect();
    let kinds: Vec<(&str, Edge)> = checks.iter().map(|c| (c.path_type.as_str(), c.end_edge)).collect();
    assert_eq!(kinds, [("max", Edge::Rise), ("max", Edge::Fall), ("min", Edge::Rise), ("min", Edge::Fall)]);
    checks
}

/// `sdc` with the value after `flag` (-max or -min) of its one set_input_delay
/// line of that kind replaced by `value`.
fn with_input_delay(sdc: &str, flag: &str, value: f64) -> String {
    let mut n = 0;
    let lines: Vec<String> = sdc
        .lines()
        .map(|l| {
            let w: Vec<&str> = l.split(' ').collect();
            match w.iter().position(|x| *x == flag) {
                Some(i) if w[0] == "set_input_delay" => {
                    n += 1;
                    let mut w: Vec<String> = w.iter().map(|s| s.to_string()).collect();
                    w[i + 1] = format!("{value:.6}");
                    w.join(" ")
                }
                _ => l.to_string(),
            }
        })
        .collect();
    assert_eq!(n, 1, "{flag} lines in the SDC");
    lines.join("\n") + "\n"
}

/// The spine's SDC as the code writes it (tests/cases/path/spine.sdc, written
/// by src/formats/sdc.rs from spec/eclat.toml) gives the path from din to
/// ff_launch/D input delays with which OpenSTA, on the kit Liberty, meets the
/// hold and the setup check at both edges of D, on the written spine
/// (tests/cases/path: spine.v, spine.spef) and on spine_b1 (tests/cases/sta).
/// The input delays are the spec's; moving either one 1 ps past the value at
/// which its worst check's slack is zero fails that check, 1 ps short of it
/// meets it; the input delay of 0 the SDC once had fails the hold check.
#[test]
fn din_hold_and_setup_met_with_kit_lib() {
    let spec = eclat::spec::Spec::default_spec();
    for (tag, v, spef, sdc) in [
        ("written", case("path/spine.v"), case("path/spine.spef"), case("path/spine.sdc")),
        ("b1", case("sta/spine_b1.v"), case("sta/spine_b1.spef"), case("sta/spine_b1.sdc")),
    ] {
        let d = run_dir(&format!("din_checks_{tag}"));
        let text = std::fs::read_to_string(&sdc).unwrap();
        let s = eclat::formats::sdc::read_sdc(&text).unwrap();
        let (dmax, dmin) = (s.input_delay_max["din"].1, s.input_delay_min["din"].1);
        assert_eq!((dmax, dmin), (spec.sdc.input_delay_max_ns, spec.sdc.input_delay_min_ns), "{tag}");
        let checks = din_checks(&v, &sdc, &spef, &d.join("spec"));
        for c in &checks {
            eprintln!("{tag}: {c:?}");
            assert!(c.met && c.slack > 0.0, "{tag}: {c:?}");
            let want = if c.path_type == "max" { dmax } else { dmin };
            assert!((c.external_delay - want).abs() < 1e-9, "{tag}: {c:?}");
        }
        let worst = |k: &str| checks.iter().filter(|c| c.path_type == k).map(|c| c.slack).fold(f64::INFINITY, f64::min);
        // Slack zero at dmin - worst min slack and at dmax + worst max slack.
        let (hold_edge, setup_edge) = (dmin - worst("min"), dmax + worst("max"));
        std::fs::create_dir_all(&d).unwrap();
        for (flag, value, kind, met) in [
            ("-min", hold_edge - 0.001, "min", false),
            ("-min", hold_edge + 0.001, "min", true),
            ("-max", setup_edge + 0.001, "max", false),
            ("-max", setup_edge - 0.001, "max", true),
            ("-min", 0.0, "min", false),
        ] {
            let p = d.join(format!("din_{}_{value:.6}.sdc", &flag[1..]));
            std::fs::write(&p, with_input_delay(&text, flag, value)).unwrap();
            let cs = din_checks(&v, &p, &spef, &d.join(p.file_stem().unwrap()));
            let w = cs.iter().filter(|c| c.path_type == kind).map(|c| c.slack).fold(f64::INFINITY, f64::min);
            eprintln!("{tag}: input delay {flag} {value:.6}: worst {kind} slack {w}");
            assert_eq!(w >= 0.0, met, "{tag} {flag} {value}: worst {kind} slack {w}");
            assert!(cs.iter().filter(|c| c.path_type == kind).any(|c| c.met == met) && (met || w < 0.0));
        }
    }
}

/// The report reader fails on a report with a line removed, garbled or cut,
/// and on a slack that disagrees with its times or its word.
#[test]
fn din_check_reader_refuses_bad_reports() {
    let d = run_dir("din_checks_reader");
    let reports = din_reports(&case("sta/spine_b1.v"), &case("sta/spine_b1.sdc"), &case("sta/spine_b1.spef"), &d).unwrap();
    let min = reports.iter().find(|r| r.contains("Path Type: min")).unwrap();
    let c = read_input_check(min, "din", "ff_launch/D").unwrap();
    assert!(c.met && c.arrival > c.required);
    let drop = |needle: &str| min.lines().filter(|l| !l.contains(needle)).collect::<Vec<_>>().join("\n");
    for needle in ["Startpoint:", "Endpoint:", "Path Type:", "input external delay", "ff_launch/D (", "data arrival time", "data required time", "library hold time", "slack ("] {
        let r = drop(needle);
        assert_ne!(&r, min);
        assert!(read_input_check(&r, "din", "ff_launch/D").is_err(), "{needle} removed but read");
    }
    let bad = [
        min.replace("slack (MET)", "slack (VIOLATED)"),
        min.replace("library hold time", "library setup time"),
        min.replace("library hold time", "library hold tme"),
        min.replace("Path Type: min", "Path Type: max"),
        min.replacen("data required time", "data requird time", 1),
        min[..min.len() / 2].to_string(),
    ];
    for (i, r) in bad.iter().enumerate() {
        assert_ne!(r, min);
        assert!(read_input_check(r, "din", "ff_launch/D").is_err(), "bad report {i} read: {r}");
    }
    // One digit of the slack changed.
    let slack_line = min.lines().find(|l| l.contains("slack (")).unwrap();
    let digit = slack_line.find(|c: char| c.is_ascii_digit() && c != '0').unwrap();
    let mut changed = slack_line.to_string();
    let new = if &slack_line[digit..digit + 1] == "9" { "8" } else { "9" };
    changed.replace_range(digit..digit + 1, new);
    assert!(read_input_check(&min.replace(slack_line, &changed), "din", "ff_launch/D").is_err());
    // Another start port or end pin.
    assert!(read_input_check(min, "a1_n", "ff_launch/D").is_err());
    assert!(read_input_check(min, "din", "ff_capture/D").is_err());
}

/// spine_b1.sdc holds the commands the code writes: its lines other than
/// comments equal those of tests/cases/path/spine.sdc (written by
/// src/formats/sdc.rs from the spec, compared in its unit tests).
#[test]
fn spine_b1_sdc_is_the_written_sdc() {
    let cmds = |p: &str| -> Vec<String> {
        std::fs::read_to_string(case(p)).unwrap().lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()).map(String::from).collect()
    };
    let written = cmds("path/spine.sdc");
    assert!(written.iter().any(|l| l.starts_with("set_input_delay")));
    assert_eq!(cmds("sta/spine_b1.sdc"), written);
}
