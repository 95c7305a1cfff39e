//! Reader of OpenSTA's `report_checks -format full_clock_expanded` text report
//! (OpenSTA 3.1.0), with the fields slew, capacitance and input_pin (a fanout
//! column and net lines are recognised too). Columns are found from the column
//! header line; each report is split into launch clock, data path and capture
//! clock, and its sums are checked: a missing section, a line out of place, an
//! unknown line or numbers that do not add up are errors.
//!
//! Two forms are read. The constrained form (a setup or hold check at the
//! endpoint) has a launch section led by `clock NAME (rise edge)`, a capture
//! section, a required/arrival summary and a slack line. The unconstrained form
//! (`report_checks -unconstrained` to a pin that no check constrains; `Path
//! Group: unconstrained`) has one section from the clock port's point to the
//! data arrival time, a separator and the line `(Path is unconstrained)`, and
//! nothing after it.

use crate::model::Edge;
use serde::{Deserialize, Serialize};

/// report_checks -path_delay.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum PathDelay {
    /// Latest arrival, setup check.
    Max,
    /// Earliest arrival, hold check.
    Min,
}

impl PathDelay {
    /// "max" or "min", as OpenSTA writes it.
    pub fn word(self) -> &'static str {
        match self {
            PathDelay::Max => "max",
            PathDelay::Min => "min",
        }
    }
}

/// One pin of a reported path (times ns, slew ns, capacitance pF: the library's units).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StaPoint {
    /// Pin as inst/pin, or a port name.
    pub pin: String,
    /// What OpenSTA prints in parentheses: the cell name, or "in"/"out" for a port.
    pub cell: String,
    /// Edge at the pin.
    pub edge: Edge,
    /// Delay from the previous point (ns).
    pub incr: f64,
    /// Arrival time (ns).
    pub arrival: f64,
    /// Slew (ns).
    pub slew: f64,
    /// Load capacitance (pF), printed on driving pins only.
    pub cap: Option<f64>,
}

/// One parsed report_checks path.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StaPath {
    /// max or min.
    pub path_delay: PathDelay,
    /// Edge at the endpoint pin.
    pub end_edge: Edge,
    /// Startpoint line (text after "Startpoint: ").
    pub startpoint: String,
    /// Endpoint line (text after "Endpoint: ").
    pub endpoint: String,
    /// True for the constrained form (capture section, check and slack); false
    /// for the unconstrained form ("(Path is unconstrained)").
    pub constrained: bool,
    /// Time of the launching clock edge (ns). In the unconstrained form OpenSTA
    /// prints no clock edge line: 0, the time the clock port's arrival starts from.
    pub launch_edge_time: f64,
    /// Launch clock path, from the clock port to the launching flop's clock pin.
    pub launch_clock: Vec<StaPoint>,
    /// Data path, from the launching flop's output to the endpoint pin.
    pub data: Vec<StaPoint>,
    /// Time of the capturing clock edge (ns); NaN in the unconstrained form.
    pub capture_edge_time: f64,
    /// Capture clock path, from the clock port to the capturing flop's clock pin;
    /// empty in the unconstrained form.
    pub capture_clock: Vec<StaPoint>,
    /// Clock reconvergence pessimism removal (ns), as printed; NaN in the
    /// unconstrained form.
    pub crpr: f64,
    /// Library setup (max) or hold (min) time line (ns), as printed; NaN in the
    /// unconstrained form.
    pub check: f64,
    /// Data arrival time (ns).
    pub data_arrival: f64,
    /// Data required time (ns); NaN in the unconstrained form.
    pub required: f64,
    /// Slack (ns); negative when VIOLATED; NaN in the unconstrained form.
    pub slack: f64,
}

/// The line that ends an unconstrained report.
pub const UNCONSTRAINED_LINE: &str = "(Path is unconstrained)";

/// The paths of one time_path run: max and min, each to the rise and the fall
/// at the capture D pin, and the capture flop's clock path.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StaTiming {
    /// The parsed paths to the capture D pin, in the order run (constrained with
    /// a Liberty that has setup/hold arcs on the capture flop, unconstrained
    /// without them).
    pub paths: Vec<StaPath>,
    /// The max path from the clock port through the capture flop to its output
    /// port (rising there): its launch_clock is the capture clock path, from the
    /// clock port to the capture flop's clock pin.
    pub capture_clock_path: StaPath,
}

impl StaTiming {
    /// The capture clock path (clock port to the capture flop's clock pin), from
    /// the capture-clock report.
    #[allow(clippy::misnamed_getters)]
    pub fn capture_clock(&self) -> &[StaPoint] {
        &self.capture_clock_path.launch_clock
    }

    /// The path of one delay kind ending with one edge.
    pub fn get(&self, delay: PathDelay, edge: Edge) -> Option<&StaPath> {
        self.paths
            .iter()
            .find(|p| p.path_delay == delay && p.end_edge == edge)
    }
}

/// What the description column of a report row holds.
#[derive(Debug, Clone, PartialEq)]
pub(crate) enum Desc {
    /// `clock NAME (rise edge)`.
    ClockEdge,
    /// `clock source latency`.
    SourceLatency,
    /// `PIN (CELL)` with an edge mark.
    Point { pin: String, cell: String },
    /// `NET (net)`.
    Net,
    /// `data arrival time`.
    DataArrival,
    /// `data required time`.
    DataRequired,
    /// `clock reconvergence pessimism`.
    Crpr,
    /// `library setup time`.
    SetupTime,
    /// `library hold time`.
    HoldTime,
    /// `slack (MET)` or `slack (VIOLATED)`.
    Slack { met: bool },
}

/// Classifies a description with its edge mark (None when no mark was printed).
pub(crate) fn classify_desc(edge: Option<Edge>, d: &str) -> Option<Desc> {
    let d = d.trim();
    if edge.is_none() {
        return match d {
            "clock source latency" => Some(Desc::SourceLatency),
            "data arrival time" => Some(Desc::DataArrival),
            "data required time" => Some(Desc::DataRequired),
            "clock reconvergence pessimism" => Some(Desc::Crpr),
            "library setup time" => Some(Desc::SetupTime),
            "library hold time" => Some(Desc::HoldTime),
            "slack (MET)" => Some(Desc::Slack { met: true }),
            "slack (VIOLATED)" => Some(Desc::Slack { met: false }),
            _ => {
                let w: Vec<&str> = d.split_whitespace().collect();
                if w.len() == 4
                    && w[0] == "clock"
                    && (w[2] == "(rise" || w[2] == "(fall")
                    && w[3] == "edge)"
                {
                    Some(Desc::ClockEdge)
                } else if w.len() == 2 && w[1] == "(net)" {
                    Some(Desc::Net)
                } else {
                    None
                }
            }
        };
    }
    let w: Vec<&str> = d.split_whitespace().collect();
    if w.len() != 2 || !w[1].starts_with('(') || !w[1].ends_with(')') || w[1].len() < 3 {
        return None;
    }
    let cell = &w[1][1..w[1].len() - 1];
    if cell == "net" || cell.contains(['(', ')']) || w[0].contains(['(', ')']) {
        return None;
    }
    Some(Desc::Point {
        pin: w[0].to_string(),
        cell: cell.to_string(),
    })
}

/// Splits an edge mark ("^ " rise, "v " fall) off a description.
pub(crate) fn split_edge(rest: &str) -> (Option<Edge>, &str) {
    let r = rest.trim_start();
    if let Some(x) = r.strip_prefix("^ ") {
        (Some(Edge::Rise), x)
    } else if let Some(x) = r.strip_prefix("v ") {
        (Some(Edge::Fall), x)
    } else {
        (None, r)
    }
}

/// The numeric column names OpenSTA 3.1.0 prints in this report.
pub(crate) const COLUMN_NAMES: [&str; 5] = ["Fanout", "Cap", "Slew", "Delay", "Time"];

/// True for a column header line: known column names ending in "Description".
pub(crate) fn is_column_header(line: &str) -> bool {
    let w: Vec<&str> = line.split_whitespace().collect();
    w.len() >= 2
        && w.last() == Some(&"Description")
        && w[..w.len() - 1].iter().all(|x| COLUMN_NAMES.contains(x))
}

/// True for a separator line (dashes only).
pub(crate) fn is_separator(line: &str) -> bool {
    let t = line.trim_end();
    t.len() >= 10 && t.chars().all(|c| c == '-')
}

/// Column positions from the header line: (name, start, end) byte spans.
struct Columns {
    cols: Vec<(String, usize, usize)>,
    /// End of the Time column: the description follows.
    desc_from: usize,
}

impl Columns {
    fn parse(line: &str) -> Result<Columns, String> {
        if !line.is_ascii() || !is_column_header(line) {
            return Err(format!("not a column header: {line:?}"));
        }
        let mut cols = Vec::new();
        let mut start = 0;
        let mut i = 0;
        let b = line.as_bytes();
        while i < b.len() {
            if b[i] == b' ' {
                i += 1;
                continue;
            }
            let s = i;
            while i < b.len() && b[i] != b' ' {
                i += 1;
            }
            let name = &line[s..i];
            if name == "Description" {
                break;
            }
            cols.push((name.to_string(), start, i));
            start = i;
        }
        for need in ["Cap", "Slew", "Delay", "Time"] {
            if !cols.iter().any(|c| c.0 == need) {
                return Err(format!("column header has no {need} column: {line:?}"));
            }
        }
        let last = cols.last().ok_or("column header has no columns")?;
        if last.0 != "Time" {
            return Err(format!("column header does not end with Time: {line:?}"));
        }
        let desc_from = last.2;
        Ok(Columns { cols, desc_from })
    }

    /// Values of each column (None where blank) and the description part.
    fn row<'a>(&self, line: &'a str) -> Result<(Vec<Option<f64>>, &'a str), String> {
        if !line.is_ascii() {
            return Err(format!("non-ASCII report line {line:?}"));
        }
        let mut vals = Vec::new();
        for (name, s, e) in &self.cols {
            let s = (*s).min(line.len());
            let e = (*e).min(line.len());
            let cell = line[s..e].trim();
            if cell.is_empty() {
                vals.push(None);
                continue;
            }
            if cell.contains(' ') {
                return Err(format!("column {name} holds {cell:?} in {line:?}"));
            }
            let v: f64 = cell
                .parse()
                .map_err(|_| format!("column {name} value {cell:?} is not a number in {line:?}"))?;
            if !v.is_finite() {
                return Err(format!(
                    "column {name} value {cell:?} is not finite in {line:?}"
                ));
            }
            vals.push(Some(v));
        }
        let rest = if line.len() > self.desc_from {
            &line[self.desc_from..]
        } else {
            ""
        };
        if !rest.is_empty() && !rest.starts_with(' ') {
            return Err(format!("description runs into the Time column in {line:?}"));
        }
        Ok((vals, rest))
    }

    fn get(&self, vals: &[Option<f64>], name: &str) -> Option<f64> {
        self.cols
            .iter()
            .position(|c| c.0 == name)
            .and_then(|i| vals[i])
    }
}

/// One row of a report section.
struct Row {
    desc: Desc,
    edge: Option<Edge>,
    cap: Option<f64>,
    slew: Option<f64>,
    incr: Option<f64>,
    time: Option<f64>,
    line: String,
}

/// Decimal places of the Time column values, for rounding tolerances.
fn decimals(s: &str) -> usize {
    s.split_whitespace()
        .filter_map(|t| t.split_once('.').map(|(_, f)| f.len()))
        .max()
        .unwrap_or(0)
}

/// Parses one report_checks report (the text between its markers) of the
/// expected delay kind ending with `end_edge` at `end_pin`.
pub fn parse_report(
    text: &str,
    delay: PathDelay,
    end_edge: Edge,
    end_pin: &str,
) -> Result<StaPath, String> {
    let what = format!("{} {} report to {end_pin}", delay.word(), end_edge.word());
    let err = |m: String| format!("{what}: {m}");
    let lines: Vec<&str> = text.lines().collect();
    let mut i = 0;
    let skip_blank = |i: &mut usize| {
        while *i < lines.len() && lines[*i].trim().is_empty() {
            *i += 1;
        }
    };
    let take_prefixed = |i: &mut usize, prefix: &str| -> Result<String, String> {
        skip_blank(i);
        let l = lines
            .get(*i)
            .ok_or_else(|| err(format!("report ends before {prefix:?}")))?;
        let v = l
            .strip_prefix(prefix)
            .ok_or_else(|| err(format!("expected {prefix:?}, found {l:?}")))?;
        *i += 1;
        if v.trim().is_empty() {
            return Err(err(format!("empty {prefix:?} line")));
        }
        Ok(v.trim().to_string())
    };
    let startpoint = take_prefixed(&mut i, "Startpoint: ")?;
    let endpoint = take_prefixed(&mut i, "Endpoint: ")?;
    let group = take_prefixed(&mut i, "Path Group: ")?;
    let ptype = take_prefixed(&mut i, "Path Type: ")?;
    if ptype != delay.word() {
        return Err(err(format!("path type {ptype}, expected {}", delay.word())));
    }
    skip_blank(&mut i);
    let header = lines.get(i).ok_or_else(|| err("no column header".into()))?;
    let cols = Columns::parse(header).map_err(&err)?;
    i += 1;
    if !lines.get(i).is_some_and(|l| is_separator(l)) {
        return Err(err("no separator under the column header".into()));
    }
    i += 1;
    let res = 10f64.powi(-(decimals(text) as i32));
    let tol = 1.5 * res + 1e-12;
    let near = |a: f64, b: f64| (a - b).abs() <= tol;

    if group == "unconstrained" {
        // One section: clock port point .. endpoint, data arrival time; then a
        // separator, "(Path is unconstrained)" and nothing else.
        let mut rows = Vec::new();
        loop {
            let l = lines.get(i).ok_or_else(|| {
                err("report ends before the separator under the data arrival time".into())
            })?;
            i += 1;
            if is_separator(l) {
                break;
            }
            if l.trim().is_empty() {
                return Err(err(format!(
                    "blank line inside the unconstrained report (line {i})"
                )));
            }
            rows.push(read_row(&cols, l, &err)?);
        }
        let l = lines
            .get(i)
            .ok_or_else(|| err(format!("no {UNCONSTRAINED_LINE:?} line")))?;
        if *l != UNCONSTRAINED_LINE {
            return Err(err(format!("expected {UNCONSTRAINED_LINE:?}, found {l:?}")));
        }
        i += 1;
        if let Some(l) = lines[i..].iter().find(|l| !l.trim().is_empty()) {
            return Err(err(format!("line after {UNCONSTRAINED_LINE:?}: {l:?}")));
        }
        let first = rows
            .first()
            .ok_or_else(|| err("unconstrained report has no rows".into()))?;
        if !matches!(first.desc, Desc::Point { .. }) {
            return Err(err(format!(
                "unconstrained report starts with {:?}, not the clock port",
                first.line
            )));
        }
        let (pts, after) = read_points(&rows, 0, &err)?;
        if pts[0].cell != "in" {
            return Err(err(format!(
                "unconstrained report starts at {} ({}), not an input port",
                pts[0].pin, pts[0].cell
            )));
        }
        let launch_edge_time = 0.0;
        let (launch_clock, data, data_arrival) = launch_and_data(
            &rows,
            launch_edge_time,
            &pts,
            after,
            &startpoint,
            (end_pin, end_edge),
            &err,
            tol,
        )?;
        return Ok(StaPath {
            path_delay: delay,
            end_edge,
            startpoint,
            endpoint,
            constrained: false,
            launch_edge_time,
            launch_clock,
            data,
            capture_edge_time: f64::NAN,
            capture_clock: Vec::new(),
            crpr: f64::NAN,
            check: f64::NAN,
            data_arrival,
            required: f64::NAN,
            slack: f64::NAN,
        });
    }

    // Read rows up to the slack line, noting blank lines and separators as breaks.
    enum Item {
        Row(Row),
        Break,
    }
    let mut items = Vec::new();
    let mut saw_slack = false;
    while i < lines.len() {
        let l = lines[i];
        i += 1;
        if l.trim().is_empty() || is_separator(l) {
            items.push(Item::Break);
            continue;
        }
        if saw_slack {
            return Err(err(format!("line after the slack line: {l:?}")));
        }
        let row = read_row(&cols, l, &err)?;
        if matches!(row.desc, Desc::Slack { .. }) {
            saw_slack = true;
        }
        items.push(Item::Row(row));
    }
    if !saw_slack {
        return Err(err("no slack line".into()));
    }
    // Group rows into blocks separated by breaks.
    let mut blocks: Vec<Vec<Row>> = vec![Vec::new()];
    for it in items {
        match it {
            Item::Break => {
                if !blocks.last().unwrap().is_empty() {
                    blocks.push(Vec::new());
                }
            }
            Item::Row(r) => blocks.last_mut().unwrap().push(r),
        }
    }
    if blocks.last().is_some_and(|b| b.is_empty()) {
        blocks.pop();
    }
    if blocks.len() != 4 {
        return Err(err(format!(
            "expected 4 sections (launch and data, capture, required-arrival, slack), found {}",
            blocks.len()
        )));
    }
    let time_of = |r: &Row| -> Result<f64, String> {
        r.time
            .ok_or_else(|| err(format!("no time in {:?}", r.line)))
    };

    // Section 1: launch clock edge, points, data arrival time.
    let (launch_edge_time, points1, arrival_row) = clock_section(&blocks[0], &err)?;
    let (launch_clock, data, data_arrival) = launch_and_data(
        &blocks[0],
        launch_edge_time,
        &points1,
        arrival_row,
        &startpoint,
        (end_pin, end_edge),
        &err,
        tol,
    )?;

    // Section 2: capture clock edge, points, crpr, setup/hold, data required time.
    let (capture_edge_time, capture_clock) = capture_section(&blocks[1], &err)?;
    if capture_clock.len() < 2 {
        return Err(err(
            "capture clock path has fewer than two points (no clock lines)".into(),
        ));
    }
    check_sums(&capture_clock, capture_edge_time, &err, tol)?;
    let rows2 = &blocks[1];
    let n2 = rows2.len();
    let (crpr_r, check_r, req_r) = (&rows2[n2 - 3], &rows2[n2 - 2], &rows2[n2 - 1]);
    if !matches!(crpr_r.desc, Desc::Crpr) {
        return Err(err(format!(
            "expected clock reconvergence pessimism, found {:?}",
            crpr_r.line
        )));
    }
    let want_check = match delay {
        PathDelay::Max => Desc::SetupTime,
        PathDelay::Min => Desc::HoldTime,
    };
    if check_r.desc != want_check {
        return Err(err(format!(
            "expected the library {} time, found {:?}",
            if delay == PathDelay::Max {
                "setup"
            } else {
                "hold"
            },
            check_r.line
        )));
    }
    if !matches!(req_r.desc, Desc::DataRequired) {
        return Err(err(format!(
            "expected data required time, found {:?}",
            req_r.line
        )));
    }
    let crpr = crpr_r
        .incr
        .ok_or_else(|| err(format!("no value in {:?}", crpr_r.line)))?;
    let check = check_r
        .incr
        .ok_or_else(|| err(format!("no value in {:?}", check_r.line)))?;
    let required = time_of(req_r)?;
    let clk_end = capture_clock.last().unwrap().arrival;
    if !near(clk_end + crpr, time_of(crpr_r)?) || !near(time_of(crpr_r)? + check, required) {
        return Err(err("capture section times do not add up".into()));
    }

    // Section 3: data required time, data arrival time (negated).
    let b3 = &blocks[2];
    if b3.len() != 2
        || !matches!(b3[0].desc, Desc::DataRequired)
        || !matches!(b3[1].desc, Desc::DataArrival)
    {
        return Err(err(
            "summary section is not data required time, data arrival time".into(),
        ));
    }
    if !near(time_of(&b3[0])?, required) || !near(time_of(&b3[1])?, -data_arrival) {
        return Err(err("summary times differ from the sections above".into()));
    }
    // Section 4: slack.
    let b4 = &blocks[3];
    if b4.len() != 1 {
        return Err(err("slack section has more than one line".into()));
    }
    let met = match b4[0].desc {
        Desc::Slack { met } => met,
        _ => return Err(err(format!("expected slack, found {:?}", b4[0].line))),
    };
    let slack = time_of(&b4[0])?;
    let expect = match delay {
        PathDelay::Max => required - data_arrival,
        PathDelay::Min => data_arrival - required,
    };
    if !near(slack, expect) {
        return Err(err(format!(
            "slack {slack} differs from {expect} (required and arrival)"
        )));
    }
    if met != (slack >= 0.0) {
        return Err(err(format!("slack {slack} with MET={met}")));
    }
    Ok(StaPath {
        path_delay: delay,
        end_edge,
        startpoint,
        endpoint,
        constrained: true,
        launch_edge_time,
        launch_clock,
        data,
        capture_edge_time,
        capture_clock,
        crpr,
        check,
        data_arrival,
        required,
        slack,
    })
}

type ErrFn<'a> = &'a dyn Fn(String) -> String;

/// Reads one report row: column values, edge mark and description kind.
fn read_row(cols: &Columns, l: &str, err: ErrFn) -> Result<Row, String> {
    let (vals, rest) = cols.row(l).map_err(err)?;
    let (edge, d) = split_edge(rest);
    let desc = classify_desc(edge, d).ok_or_else(|| err(format!("unknown report line {l:?}")))?;
    Ok(Row {
        desc,
        edge,
        cap: cols.get(&vals, "Cap"),
        slew: cols.get(&vals, "Slew"),
        incr: cols.get(&vals, "Delay"),
        time: cols.get(&vals, "Time"),
        line: l.to_string(),
    })
}

/// The launch section after its clock lines: `points` (clock port to endpoint)
/// must be followed by the data arrival time as the last row of `rows`; they are
/// split at the startpoint instance's first pin (its clock pin) into the launch
/// clock path and the data path; arrivals must add up from `launch_edge_time`;
/// the path must end at `end` (pin, edge) at the data arrival time.
#[allow(clippy::too_many_arguments)]
fn launch_and_data(
    rows: &[Row],
    launch_edge_time: f64,
    points: &[StaPoint],
    arrival_row: Option<&Row>,
    startpoint: &str,
    end: (&str, Edge),
    err: ErrFn,
    tol: f64,
) -> Result<(Vec<StaPoint>, Vec<StaPoint>, f64), String> {
    let (end_pin, end_edge) = end;
    let last1 = arrival_row.ok_or_else(|| err("no data arrival time line".into()))?;
    if !matches!(last1.desc, Desc::DataArrival) {
        return Err(err(format!(
            "launch section ends with {:?}, not data arrival time",
            last1.line
        )));
    }
    if !rows.last().is_some_and(|r| std::ptr::eq(last1, r)) {
        return Err(err(
            "lines follow the data arrival time in the launch section".into(),
        ));
    }
    let data_arrival = last1
        .time
        .ok_or_else(|| err(format!("no time in {:?}", last1.line)))?;
    let inst = startpoint
        .split_whitespace()
        .next()
        .ok_or_else(|| err("empty startpoint".into()))?
        .to_string();
    let split = points
        .iter()
        .position(|p| p.pin.split_once('/').is_some_and(|(a, _)| a == inst))
        .ok_or_else(|| {
            err(format!(
                "no clock pin of startpoint {inst} in the launch section"
            ))
        })?;
    let launch_clock = points[..=split].to_vec();
    let data = points[split + 1..].to_vec();
    if launch_clock.len() < 2 {
        return Err(err(
            "launch clock path has fewer than two points (no clock lines)".into(),
        ));
    }
    if data.is_empty() {
        return Err(err("no data path points".into()));
    }
    check_sums(points, launch_edge_time, err, tol)?;
    let end = data.last().unwrap();
    if end.pin != end_pin || end.edge != end_edge {
        return Err(err(format!(
            "path ends at {} {}, expected {end_pin} {}",
            end.pin,
            end.edge.word(),
            end_edge.word()
        )));
    }
    if (end.arrival - data_arrival).abs() > tol {
        return Err(err(format!(
            "data arrival time {data_arrival} differs from the endpoint arrival {}",
            end.arrival
        )));
    }
    Ok((launch_clock, data, data_arrival))
}

/// Reads a clock-led section: the clock edge line, an optional source latency,
/// then points (net lines dropped) up to the first line that is neither.
/// Returns the edge time, the points and the first row after them.
fn clock_section<'r>(
    rows: &'r [Row],
    err: ErrFn,
) -> Result<(f64, Vec<StaPoint>, Option<&'r Row>), String> {
    let first = rows.first().ok_or_else(|| err("empty section".into()))?;
    if first.desc != Desc::ClockEdge {
        return Err(err(format!(
            "section starts with {:?}, not a clock edge (no clock lines)",
            first.line
        )));
    }
    let edge_time = first
        .time
        .ok_or_else(|| err(format!("no time in {:?}", first.line)))?;
    let mut k = 1;
    if rows.get(k).is_some_and(|r| r.desc == Desc::SourceLatency) {
        k += 1;
    }
    let (pts, after) = read_points(rows, k, err)?;
    Ok((edge_time, pts, after))
}

/// Reads points (net lines dropped) from row `k` up to the first row that is
/// neither; returns them and that row.
fn read_points<'r>(
    rows: &'r [Row],
    mut k: usize,
    err: ErrFn,
) -> Result<(Vec<StaPoint>, Option<&'r Row>), String> {
    let mut pts = Vec::new();
    while k < rows.len() {
        let r = &rows[k];
        match &r.desc {
            Desc::Net => {}
            Desc::Point { pin, cell } => {
                let need = |v: Option<f64>, n: &str| {
                    v.ok_or_else(|| err(format!("no {n} in {:?}", r.line)))
                };
                pts.push(StaPoint {
                    pin: pin.clone(),
                    cell: cell.clone(),
                    edge: r
                        .edge
                        .ok_or_else(|| err(format!("no edge in {:?}", r.line)))?,
                    incr: need(r.incr, "delay")?,
                    arrival: need(r.time, "time")?,
                    slew: need(r.slew, "slew")?,
                    cap: r.cap,
                });
            }
            _ => return Ok((pts, Some(r))),
        }
        k += 1;
    }
    Ok((pts, None))
}

/// The capture section: clock edge, points, then exactly crpr, check and required.
fn capture_section(rows: &[Row], err: ErrFn) -> Result<(f64, Vec<StaPoint>), String> {
    let (t, pts, _) = clock_section(rows, err)?;
    let n_points_rows = rows
        .iter()
        .filter(|r| {
            matches!(
                r.desc,
                Desc::Point { .. } | Desc::Net | Desc::ClockEdge | Desc::SourceLatency
            )
        })
        .count();
    if rows.len() != n_points_rows + 3 {
        return Err(err(
            "capture section is not clock path, crpr, check, required".into(),
        ));
    }
    Ok((t, pts))
}

/// Each point's arrival is the previous arrival plus its delay, within rounding.
fn check_sums(pts: &[StaPoint], start: f64, err: ErrFn, tol: f64) -> Result<(), String> {
    let mut prev = start;
    for p in pts {
        if (prev + p.incr - p.arrival).abs() > tol {
            return Err(err(format!(
                "at {}: {} + {} is not {} (report garbled?)",
                p.pin, prev, p.incr, p.arrival
            )));
        }
        if p.slew < 0.0 || p.cap.is_some_and(|c| c < 0.0) {
            return Err(err(format!("negative slew or capacitance at {}", p.pin)));
        }
        prev = p.arrival;
    }
    Ok(())
}

/// One report expected in a run's standard output.
#[derive(Debug, Clone, PartialEq)]
pub struct WantReport {
    /// Marker label: the text after `ECLAT report `.
    pub label: String,
    /// max or min.
    pub delay: PathDelay,
    /// Edge at the endpoint pin.
    pub edge: Edge,
    /// Endpoint pin (inst/pin) or port.
    pub end_pin: String,
}

impl WantReport {
    /// A report labelled `<max|min> <rise|fall>` to `end_pin`.
    pub fn to_pin(delay: PathDelay, edge: Edge, end_pin: &str) -> WantReport {
        WantReport {
            label: format!("{} {}", delay.word(), edge.word()),
            delay,
            edge,
            end_pin: end_pin.to_string(),
        }
    }
}

/// Splits a run's standard output into (label, body) pairs between the markers
/// `ECLAT report <label>` and `ECLAT end report`.
fn split_reports(out: &str) -> Result<Vec<(String, String)>, String> {
    let mut found: Vec<(String, String)> = Vec::new();
    let mut cur: Option<(String, String)> = None;
    for l in out.lines() {
        if let Some(label) = l.strip_prefix("ECLAT report ") {
            if cur.is_some() {
                return Err(format!("report {label} starts inside another report"));
            }
            cur = Some((label.trim().to_string(), String::new()));
        } else if l == "ECLAT end report" {
            let c = cur.take().ok_or("end-of-report marker outside a report")?;
            found.push(c);
        } else if let Some((_, body)) = cur.as_mut() {
            body.push_str(l);
            body.push('\n');
        }
    }
    if cur.is_some() {
        return Err("the last report has no end marker".into());
    }
    Ok(found)
}

/// Splits a run's standard output into its marked reports and parses each
/// (either form); the reports must be exactly those in `want`, in that order.
pub fn parse_labeled(out: &str, want: &[WantReport]) -> Result<Vec<StaPath>, String> {
    let found = split_reports(out)?;
    if found.len() != want.len() {
        return Err(format!(
            "{} reports found, {} expected",
            found.len(),
            want.len()
        ));
    }
    let mut paths = Vec::new();
    for ((label, body), w) in found.iter().zip(want) {
        if *label != w.label {
            return Err(format!("report {label:?} where {:?} was expected", w.label));
        }
        paths.push(parse_report(body, w.delay, w.edge, &w.end_pin)?);
    }
    Ok(paths)
}

/// Splits a run's standard output into the reports between the markers
/// `ECLAT report <max|min> <rise|fall>` and `ECLAT end report`, and parses each;
/// the reports must be exactly those in `want`, in that order, all to `end_pin`.
pub fn parse_reports(
    out: &str,
    want: &[(PathDelay, Edge)],
    end_pin: &str,
) -> Result<Vec<StaPath>, String> {
    let w: Vec<WantReport> = want
        .iter()
        .map(|(d, e)| WantReport::to_pin(*d, *e, end_pin))
        .collect();
    parse_labeled(out, &w)
}

#[cfg(test)]
mod tests;
