//! Which paths of the spine a written library can time. OpenSTA drops a path
//! through a cell or an arc the library lacks without a warning ("No paths
//! found"), so the arcs each path needs are found from the built path and
//! looked up among the library's timing groups. Pure functions over plain data.

use crate::formats::liberty::Library;
use crate::path::{split_pin, Path};
use crate::results::PathTiming;

/// A timing arc as a Liberty library holds it: the timing group of `pin` in
/// `cell` with that related_pin and timing_type.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct LibArc {
    /// Cell name.
    pub cell: String,
    /// related_pin.
    pub related_pin: String,
    /// The pin whose timing group it is (the output of a delay arc, the
    /// constrained pin of a check).
    pub pin: String,
    /// timing_type (combinational, rising_edge, setup_rising, hold_rising, ...).
    pub timing_type: String,
}

impl std::fmt::Display for LibArc {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {}->{} ({})", self.cell, self.related_pin, self.pin, self.timing_type)
    }
}

/// The arcs one path of the spine needs.
#[derive(Debug, Clone, PartialEq)]
pub struct PathNeeds {
    /// The path, in words.
    pub path: String,
    /// True when a library must time it to time the spine (clock paths and
    /// data path).
    pub spine: bool,
    /// The arcs, each once, in path order.
    pub arcs: Vec<LibArc>,
}

/// The arc of an instance entered at pin `from` and left at pin `to` (both
/// `inst/pin`): rising_edge when `from` is the instance's clock pin (the
/// sample's flops are rising-edge flops), combinational otherwise.
fn arc_through(path: &Path, from: &str, to: &str) -> Result<LibArc, String> {
    let (inst, a) = split_pin(from).ok_or_else(|| format!("coverage: {from} is no instance pin"))?;
    let (inst_b, b) = split_pin(to).ok_or_else(|| format!("coverage: {to} is no instance pin"))?;
    if inst != inst_b {
        return Err(format!("coverage: {from} and {to} are pins of different instances"));
    }
    let i = path.instance(inst)?;
    let timing_type = if i.clock.as_deref() == Some(a) { "rising_edge" } else { "combinational" };
    Ok(LibArc { cell: i.cell.clone(), related_pin: a.into(), pin: b.into(), timing_type: timing_type.into() })
}

/// The arcs along a pin list of the path (port or instance pins, as
/// [`Path::clock_pins_to`] and [`Path::data_pins`] give them): one arc for each
/// pair of consecutive pins of the same instance, each arc once.
fn arcs_along(path: &Path, pins: &[String]) -> Result<Vec<LibArc>, String> {
    let mut out: Vec<LibArc> = Vec::new();
    for w in pins.windows(2) {
        let same = match (split_pin(&w[0]), split_pin(&w[1])) {
            (Some((a, _)), Some((b, _))) => a == b,
            _ => false,
        };
        if same {
            let arc = arc_through(path, &w[0], &w[1])?;
            if !out.contains(&arc) {
                out.push(arc);
            }
        }
    }
    Ok(out)
}

/// The setup or hold check of the capture flop's data pin (`inst/D`):
/// `<kind>_rising` from its clock pin.
fn capture_check(path: &Path, d_pin: &str, kind: &str) -> Result<LibArc, String> {
    let (inst, d) = split_pin(d_pin).ok_or_else(|| format!("coverage: {d_pin} is no instance pin"))?;
    let i = path.instance(inst)?;
    let clk = i.clock.as_ref().ok_or_else(|| format!("coverage: {inst} ({}) has no clock pin", i.cell))?;
    Ok(LibArc { cell: i.cell.clone(), related_pin: clk.clone(), pin: d.into(), timing_type: format!("{kind}_rising") })
}

/// The arcs each path of the spine needs, from the built path: the launch and
/// capture clock paths (clock port to each flop's clock pin), the data path
/// (launch clock pin to the capture flop's data pin), and the setup and hold
/// checks at the capture flop's data pin (not part of what a library must time
/// to time the spine: no library of this sample holds those arcs yet).
pub fn spine_needs(path: &Path) -> Result<Vec<PathNeeds>, String> {
    let data = path.data_pins()?;
    let d_pin = data.last().ok_or("coverage: the path has no data pins")?.clone();
    let mut out = vec![
        PathNeeds {
            path: format!("launch clock path {} -> {}", path.clock_port, path.clock_pin(&path.launch)?),
            spine: true,
            arcs: arcs_along(path, &path.clock_pins_to(&path.launch)?)?,
        },
        PathNeeds {
            path: format!("data path {} -> {d_pin}", path.clock_pin(&path.launch)?),
            spine: true,
            arcs: arcs_along(path, &data)?,
        },
        PathNeeds {
            path: format!("capture clock path {} -> {}", path.clock_port, path.clock_pin(&path.capture)?),
            spine: true,
            arcs: arcs_along(path, &path.clock_pins_to(&path.capture)?)?,
        },
    ];
    for kind in ["setup", "hold"] {
        out.push(PathNeeds {
            path: format!("{kind} check at {d_pin}"),
            spine: false,
            arcs: vec![capture_check(path, &d_pin, kind)?],
        });
    }
    if let Some(p) = out.iter().find(|p| p.spine && p.arcs.is_empty()) {
        return Err(format!("coverage: the {} passes no cell arc", p.path));
    }
    Ok(out)
}

/// Every timing group of a library as a [`LibArc`].
pub fn library_arcs(lib: &Library) -> Vec<LibArc> {
    let mut out = Vec::new();
    for c in &lib.cells {
        for p in &c.pins {
            for t in &p.timings {
                out.push(LibArc {
                    cell: c.name.clone(),
                    related_pin: t.related_pin.clone(),
                    pin: p.name.clone(),
                    timing_type: t.timing_type.clone(),
                });
            }
        }
    }
    out
}

/// For each path, the arcs it needs that `have` lacks: a path can be timed
/// only when none is missing.
pub fn coverage(needs: &[PathNeeds], have: &[LibArc]) -> Vec<PathTiming> {
    needs
        .iter()
        .map(|n| PathTiming {
            path: n.path.clone(),
            spine: n.spine,
            needs: n.arcs.iter().map(|a| a.to_string()).collect(),
            missing: n.arcs.iter().filter(|a| !have.contains(a)).map(|a| a.to_string()).collect(),
        })
        .collect()
}

#[cfg(test)]
mod tests;
