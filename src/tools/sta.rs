//! OpenSTA runs: the read check, path timing with clock paths expanded, the
//! CRPR common-pin check and the arrival at the capture D pin with an SDF.
//! Every line OpenSTA prints is classified (src/tools/sta/messages.rs); a warning, an
//! error or a line of no known kind fails the run.
//!
//! The Tcl is kept as templates under templates/tcl/ and filled by
//! src/template.rs. Reports are read in OpenSTA's text format
//! (`-format full_clock_expanded`), not `-format json`: in OpenSTA 3.1.0 the
//! JSON report gives four significant digits whatever `-digits` says, gives no
//! edge (rise/fall) for a point, and is in seconds and farads; the text report
//! gives the edge of each point and the digits asked for, in library units.

pub mod crpr;
pub mod messages;
pub mod path_report;
pub mod runner;

pub use crpr::{check_crpr_common, common_clock_pin};
pub use messages::check_messages;
pub use path_report::{
    PathDelay, StaPath, StaPoint, StaTiming, UNCONSTRAINED_LINE, WantReport, parse_labeled,
    parse_report,
};

use crate::model::Edge;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Decimal digits asked of report_checks (ns: 1e-6 ns = 1 fs).
pub const DIGITS: usize = 6;

/// The start of every OpenSTA script here: templates/tcl/read_design.tcl
/// filled with the Liberty files, the Verilog linked as `top`, the SDC, and the
/// SPEF and SDF when given.
fn read_design(
    libs: &[PathBuf],
    verilog: &Path,
    top: &str,
    sdc: &Path,
    spef: Option<&Path>,
    sdf: Option<&Path>,
) -> Result<String, String> {
    if libs.is_empty() {
        return Err("no Liberty file given".into());
    }
    let mut list = Vec::new();
    for l in libs {
        list.push(runner::tcl_path(l)?);
    }
    let mut f = BTreeMap::new();
    f.insert("LIBERTY_LIST", list.join(" "));
    f.insert("VERILOG", runner::tcl_path(verilog)?);
    f.insert("TOP", runner::tcl_word(top)?);
    f.insert("SDC", runner::tcl_path(sdc)?);
    f.insert("SPEF", opt_path(spef)?);
    f.insert("SDF", opt_path(sdf)?);
    crate::template::render("tcl/read_design.tcl", &f)
}

/// OpenSTA reads every Liberty file in `libs`, the Verilog (linked with `top`),
/// the SDC, the SPEF and, when given, the SDF, with no error and no warning.
/// The run folder `dir` receives read_check.tcl and read_check.log.
pub fn read_check(
    libs: &[PathBuf],
    verilog: &Path,
    top: &str,
    spef: &Path,
    sdc: &Path,
    sdf: Option<&Path>,
    dir: &Path,
) -> Result<(), String> {
    let head = read_design(libs, verilog, top, sdc, Some(spef), sdf).map_err(|e| format!("read_check: {e}"))?;
    let script = head + &crate::template::render("tcl/read_check.tcl", &BTreeMap::new())?;
    runner::run_script(dir, "read_check", &script)?;
    Ok(())
}

/// The reports templates/tcl/time_path.tcl prints, in order: max and min to
/// each edge at `capture_d_pin`, then the capture-clock report to
/// `capture_out_port`.
pub fn time_path_reports(capture_d_pin: &str, capture_out_port: &str) -> Vec<WantReport> {
    let mut want: Vec<WantReport> = [
        (PathDelay::Max, Edge::Rise),
        (PathDelay::Max, Edge::Fall),
        (PathDelay::Min, Edge::Rise),
        (PathDelay::Min, Edge::Fall),
    ]
    .iter()
    .map(|(d, e)| WantReport::to_pin(*d, *e, capture_d_pin))
    .collect();
    want.push(WantReport {
        label: CAPTURE_CLOCK_LABEL.to_string(),
        delay: PathDelay::Max,
        edge: Edge::Rise,
        end_pin: capture_out_port.to_string(),
    });
    want
}

/// Times the path to `capture_d_pin` (inst/pin) in OpenSTA with one Liberty:
/// report_checks -unconstrained -path_delay max and min, each for -rise_to and
/// -fall_to the pin, clock paths expanded, with slew, capacitance and input pins,
/// DIGITS digits. With `-unconstrained` a Liberty with setup/hold arcs on the
/// capture flop gives constrained reports and one without them (Eclat's own
/// Liberty has none yet) gives unconstrained ones; both are parsed
/// (StaPath::constrained tells which). A fifth report, report_checks
/// -unconstrained -path_delay max -rise_to the port `capture_out_port` (the port
/// the capture flop's output drives; the SDC sets no output delay on it), gives
/// the capture clock path as its launch clock section; its startpoint must be
/// the instance of `capture_d_pin`. The run folder `dir` receives time_path.tcl
/// and time_path.log.
#[allow(clippy::too_many_arguments)]
pub fn time_path(
    liberty: &Path,
    verilog: &Path,
    top: &str,
    sdc: &Path,
    spef: &Path,
    sdf: Option<&Path>,
    capture_d_pin: &str,
    capture_out_port: &str,
    dir: &Path,
) -> Result<StaTiming, String> {
    let capture_inst = capture_d_pin
        .split_once('/')
        .map(|(a, _)| a)
        .ok_or_else(|| format!("time_path: capture D pin {capture_d_pin} is not inst/pin"))?;
    let head = read_design(&[liberty.to_path_buf()], verilog, top, sdc, Some(spef), sdf)?;
    let mut f = BTreeMap::new();
    f.insert("CAPTURE_D", runner::tcl_word(capture_d_pin)?);
    f.insert("CAPTURE_OUT", runner::tcl_word(capture_out_port)?);
    f.insert("DIGITS", DIGITS.to_string());
    let script = head + &crate::template::render("tcl/time_path.tcl", &f)?;
    let out = runner::run_script(dir, "time_path", &script)?;
    let mut paths = path_report::parse_labeled(&out, &time_path_reports(capture_d_pin, capture_out_port))?;
    let capture_clock_path = paths.pop().ok_or("time_path: no capture-clock report")?;
    let clk_pin = &capture_clock_path
        .launch_clock
        .last()
        .ok_or("time_path: capture-clock report has no clock path")?
        .pin;
    if clk_pin.split_once('/').map(|(a, _)| a) != Some(capture_inst) {
        return Err(format!(
            "time_path: the capture-clock report to {capture_out_port} starts at {clk_pin}, not at a pin of {capture_inst}"
        ));
    }
    Ok(StaTiming {
        paths,
        capture_clock_path,
    })
}

/// Marker label of the capture-clock report in time_path.tcl.
pub const CAPTURE_CLOCK_LABEL: &str = "capture_clock max rise";

/// OpenSTA's arrival time (ns) at `capture_d_pin` for each edge of the max path,
/// with the SDF read (read_sdf) and, when given, the SPEF. The reports are asked
/// with `-unconstrained`, so a Liberty with no setup/hold arcs on the capture flop
/// gives them too (either report form is read). The run folder `dir`
/// receives sdf_arrival.tcl and sdf_arrival.log.
#[allow(clippy::too_many_arguments)]
pub fn sdf_arrival(
    liberty: &Path,
    verilog: &Path,
    top: &str,
    sdc: &Path,
    spef: Option<&Path>,
    sdf: &Path,
    capture_d_pin: &str,
    dir: &Path,
) -> Result<BTreeMap<Edge, f64>, String> {
    let head = read_design(&[liberty.to_path_buf()], verilog, top, sdc, spef, Some(sdf))?;
    let mut f = BTreeMap::new();
    f.insert("CAPTURE_D", runner::tcl_word(capture_d_pin)?);
    f.insert("DIGITS", DIGITS.to_string());
    let script = head + &crate::template::render("tcl/sdf_arrival.tcl", &f)?;
    let out = runner::run_script(dir, "sdf_arrival", &script)?;
    let want = [(PathDelay::Max, Edge::Rise), (PathDelay::Max, Edge::Fall)];
    let paths = path_report::parse_reports(&out, &want, capture_d_pin)?;
    Ok(paths.iter().map(|p| (p.end_edge, p.data_arrival)).collect())
}

/// A Tcl word for an optional file: `{}` when absent.
fn opt_path(p: Option<&Path>) -> Result<String, String> {
    match p {
        Some(p) => runner::tcl_path(p),
        None => Ok("{}".to_string()),
    }
}
