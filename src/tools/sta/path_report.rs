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

/// Decimal places of the finest number in a report's text: the most digits
/// after a '.' in any of its whitespace-separated tokens (a name holding a
/// '.' counts too, which can only make the tolerance tighter).
fn decimals(s: &str) -> usize {
    s.split_whitespace()
        .filter_map(|t| t.split_once('.').map(|(_, f)| f.len()))
        .max()
        .unwrap_or(0)
}

/// The rounding tolerance of a report's sums and slack (ns): one and a half
/// units of the finest printed digit, from [`decimals`].
fn sum_tolerance(text: &str) -> f64 {
    let res = 10f64.powi(-(decimals(text) as i32));
    1.5 * res + 1e-12
}

/// The report a caller asks for: its delay kind and the pin and edge its
/// path must end at.
struct Expect<'a> {
    delay: PathDelay,
    end_edge: Edge,
    end_pin: &'a str,
}

/// What one report's errors are prefixed with, and its rounding tolerance.
struct Ctx {
    what: String,
    tol: f64,
}

impl Ctx {
    /// An error message of this report.
    fn err(&self, m: String) -> String {
        format!("{}: {m}", self.what)
    }

    /// True when two printed times agree within the rounding tolerance.
    fn near(&self, a: f64, b: f64) -> bool {
        (a - b).abs() <= self.tol
    }
}

/// The report's lines and the index of the next one to read.
struct Cursor<'t> {
    lines: Vec<&'t str>,
    i: usize,
}

impl<'t> Cursor<'t> {
    fn new(text: &'t str) -> Cursor<'t> {
        Cursor {
            lines: text.lines().collect(),
            i: 0,
        }
    }

    /// The next line, and the cursor moved past it.
    fn next_line(&mut self) -> Option<&'t str> {
        let l = self.lines.get(self.i).copied();
        if l.is_some() {
            self.i += 1;
        }
        l
    }

    fn skip_blank(&mut self) {
        while self.i < self.lines.len() && self.lines[self.i].trim().is_empty() {
            self.i += 1;
        }
    }

    /// After blank lines, a line starting with `prefix`: the rest of it, trimmed
    /// and not empty.
    fn take_prefixed(&mut self, prefix: &str, ctx: &Ctx) -> Result<String, String> {
        self.skip_blank();
        let l = self
            .lines
            .get(self.i)
            .ok_or_else(|| ctx.err(format!("report ends before {prefix:?}")))?;
        let v = l
            .strip_prefix(prefix)
            .ok_or_else(|| ctx.err(format!("expected {prefix:?}, found {l:?}")))?;
        self.i += 1;
        if v.trim().is_empty() {
            return Err(ctx.err(format!("empty {prefix:?} line")));
        }
        Ok(v.trim().to_string())
    }
}

/// The lines above the column header.
struct Head {
    startpoint: String,
    endpoint: String,
    group: String,
}

/// Reads the Startpoint, Endpoint, Path Group and Path Type lines; the path
/// type must be `delay`.
fn read_head(cur: &mut Cursor, delay: PathDelay, ctx: &Ctx) -> Result<Head, String> {
    let startpoint = cur.take_prefixed("Startpoint: ", ctx)?;
    let endpoint = cur.take_prefixed("Endpoint: ", ctx)?;
    let group = cur.take_prefixed("Path Group: ", ctx)?;
    let ptype = cur.take_prefixed("Path Type: ", ctx)?;
    if ptype != delay.word() {
        return Err(ctx.err(format!("path type {ptype}, expected {}", delay.word())));
    }
    Ok(Head {
        startpoint,
        endpoint,
        group,
    })
}

/// Finds the column header after blank lines and reads its columns; a
/// separator line must follow it.
fn read_column_header(cur: &mut Cursor, ctx: &Ctx) -> Result<Columns, String> {
    cur.skip_blank();
    let header = cur
        .next_line()
        .ok_or_else(|| ctx.err("no column header".into()))?;
    let cols = Columns::parse(header).map_err(|m| ctx.err(m))?;
    if !cur.next_line().is_some_and(is_separator) {
        return Err(ctx.err("no separator under the column header".into()));
    }
    Ok(cols)
}

/// Parses one report_checks report (the text between its markers) of the
/// expected delay kind ending with `end_edge` at `end_pin`.
pub fn parse_report(
    text: &str,
    delay: PathDelay,
    end_edge: Edge,
    end_pin: &str,
) -> Result<StaPath, String> {
    let ctx = Ctx {
        what: format!("{} {} report to {end_pin}", delay.word(), end_edge.word()),
        tol: sum_tolerance(text),
    };
    let want = Expect {
        delay,
        end_edge,
        end_pin,
    };
    let mut cur = Cursor::new(text);
    let head = read_head(&mut cur, delay, &ctx)?;
    let cols = read_column_header(&mut cur, &ctx)?;
    if head.group == "unconstrained" {
        parse_unconstrained(&mut cur, &cols, head, &want, &ctx)
    } else {
        parse_constrained(&mut cur, &cols, head, &want, &ctx)
    }
}

/// The rows of the unconstrained form, up to the separator under the data
/// arrival time (a blank line before it is an error); the separator must be
/// followed by the line `(Path is unconstrained)` and nothing else.
fn unconstrained_rows(cur: &mut Cursor, cols: &Columns, ctx: &Ctx) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    loop {
        let l = cur.next_line().ok_or_else(|| {
            ctx.err("report ends before the separator under the data arrival time".into())
        })?;
        if is_separator(l) {
            break;
        }
        if l.trim().is_empty() {
            return Err(ctx.err(format!(
                "blank line inside the unconstrained report (line {})",
                cur.i
            )));
        }
        rows.push(read_row(cols, l, ctx)?);
    }
    let l = cur
        .next_line()
        .ok_or_else(|| ctx.err(format!("no {UNCONSTRAINED_LINE:?} line")))?;
    if l != UNCONSTRAINED_LINE {
        return Err(ctx.err(format!("expected {UNCONSTRAINED_LINE:?}, found {l:?}")));
    }
    if let Some(l) = cur.lines[cur.i..].iter().find(|l| !l.trim().is_empty()) {
        return Err(ctx.err(format!("line after {UNCONSTRAINED_LINE:?}: {l:?}")));
    }
    Ok(rows)
}

/// The unconstrained form: one section from the clock port (an input port)
/// to the endpoint and the data arrival time; the launch edge is at 0.
fn parse_unconstrained(
    cur: &mut Cursor,
    cols: &Columns,
    head: Head,
    want: &Expect,
    ctx: &Ctx,
) -> Result<StaPath, String> {
    let rows = unconstrained_rows(cur, cols, ctx)?;
    let first = rows
        .first()
        .ok_or_else(|| ctx.err("unconstrained report has no rows".into()))?;
    if !matches!(first.desc, Desc::Point { .. }) {
        return Err(ctx.err(format!(
            "unconstrained report starts with {:?}, not the clock port",
            first.line
        )));
    }
    let (pts, after) = read_points(&rows, 0, ctx)?;
    if pts[0].cell != "in" {
        return Err(ctx.err(format!(
            "unconstrained report starts at {} ({}), not an input port",
            pts[0].pin, pts[0].cell
        )));
    }
    let launch_edge_time = 0.0;
    let (launch_clock, data, data_arrival) =
        launch_and_data(&rows, launch_edge_time, &pts, after, &head.startpoint, want, ctx)?;
    Ok(StaPath {
        path_delay: want.delay,
        end_edge: want.end_edge,
        startpoint: head.startpoint,
        endpoint: head.endpoint,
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
    })
}

/// The constrained form: launch clock and data path, capture clock and
/// check, the required/arrival summary and the slack, each checked.
fn parse_constrained(
    cur: &mut Cursor,
    cols: &Columns,
    head: Head,
    want: &Expect,
    ctx: &Ctx,
) -> Result<StaPath, String> {
    let sections = constrained_sections(cur, cols, ctx)?;
    // Section 1: launch clock edge, points, data arrival time.
    let (launch_edge_time, points1, arrival_row) = clock_section(&sections[0], ctx)?;
    let (launch_clock, data, data_arrival) = launch_and_data(
        &sections[0],
        launch_edge_time,
        &points1,
        arrival_row,
        &head.startpoint,
        want,
        ctx,
    )?;
    // Section 2: capture clock edge, points, crpr, setup/hold, data required time.
    let (capture_edge_time, capture_clock) = capture_section(&sections[1], ctx)?;
    if capture_clock.len() < 2 {
        return Err(ctx.err(
            "capture clock path has fewer than two points (no clock lines)".into(),
        ));
    }
    check_sums(&capture_clock, capture_edge_time, ctx)?;
    let clk_end = capture_clock.last().unwrap().arrival;
    let (crpr, check, required) = capture_check(&sections[1], want.delay, clk_end, ctx)?;
    // Section 3: data required time, data arrival time (negated).
    check_summary(&sections[2], required, data_arrival, ctx)?;
    // Section 4: slack.
    let slack = read_slack(&sections[3], want.delay, required, data_arrival, ctx)?;
    Ok(StaPath {
        path_delay: want.delay,
        end_edge: want.end_edge,
        startpoint: head.startpoint,
        endpoint: head.endpoint,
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

/// A report row, or a blank or separator line between sections.
enum Item {
    Row(Row),
    Break,
}

/// The rows of the constrained form up to the slack line, with blank lines
/// and separators noted as breaks; after the slack line only breaks may come.
fn rows_to_slack(cur: &mut Cursor, cols: &Columns, ctx: &Ctx) -> Result<Vec<Item>, String> {
    let mut items = Vec::new();
    let mut saw_slack = false;
    while let Some(l) = cur.next_line() {
        if l.trim().is_empty() || is_separator(l) {
            items.push(Item::Break);
            continue;
        }
        if saw_slack {
            return Err(ctx.err(format!("line after the slack line: {l:?}")));
        }
        let row = read_row(cols, l, ctx)?;
        if matches!(row.desc, Desc::Slack { .. }) {
            saw_slack = true;
        }
        items.push(Item::Row(row));
    }
    if !saw_slack {
        return Err(ctx.err("no slack line".into()));
    }
    Ok(items)
}

/// Groups rows into sections at the breaks (several breaks in a row make one).
fn group_sections(items: Vec<Item>) -> Vec<Vec<Row>> {
    let mut sections: Vec<Vec<Row>> = vec![Vec::new()];
    for it in items {
        match it {
            Item::Break => {
                if !sections.last().unwrap().is_empty() {
                    sections.push(Vec::new());
                }
            }
            Item::Row(r) => sections.last_mut().unwrap().push(r),
        }
    }
    if sections.last().is_some_and(|b| b.is_empty()) {
        sections.pop();
    }
    sections
}

/// The four sections of the constrained form: launch and data, capture,
/// required-arrival summary, slack.
fn constrained_sections(
    cur: &mut Cursor,
    cols: &Columns,
    ctx: &Ctx,
) -> Result<Vec<Vec<Row>>, String> {
    let sections = group_sections(rows_to_slack(cur, cols, ctx)?);
    if sections.len() != 4 {
        return Err(ctx.err(format!(
            "expected 4 sections (launch and data, capture, required-arrival, slack), found {}",
            sections.len()
        )));
    }
    Ok(sections)
}

/// The Time column of a row, which must be printed.
fn time_of(r: &Row, ctx: &Ctx) -> Result<f64, String> {
    r.time
        .ok_or_else(|| ctx.err(format!("no time in {:?}", r.line)))
}

/// The last three rows of the capture section: clock reconvergence
/// pessimism, the library setup (max) or hold (min) time and the data
/// required time. Each time must be the one before plus its delay, from the
/// capture clock path's end `clk_end`. Returns (crpr, check, required).
fn capture_check(
    rows: &[Row],
    delay: PathDelay,
    clk_end: f64,
    ctx: &Ctx,
) -> Result<(f64, f64, f64), String> {
    let n = rows.len();
    let (crpr_r, check_r, req_r) = (&rows[n - 3], &rows[n - 2], &rows[n - 1]);
    if !matches!(crpr_r.desc, Desc::Crpr) {
        return Err(ctx.err(format!(
            "expected clock reconvergence pessimism, found {:?}",
            crpr_r.line
        )));
    }
    let want_check = match delay {
        PathDelay::Max => Desc::SetupTime,
        PathDelay::Min => Desc::HoldTime,
    };
    if check_r.desc != want_check {
        return Err(ctx.err(format!(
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
        return Err(ctx.err(format!(
            "expected data required time, found {:?}",
            req_r.line
        )));
    }
    let crpr = crpr_r
        .incr
        .ok_or_else(|| ctx.err(format!("no value in {:?}", crpr_r.line)))?;
    let check = check_r
        .incr
        .ok_or_else(|| ctx.err(format!("no value in {:?}", check_r.line)))?;
    let required = time_of(req_r, ctx)?;
    let crpr_time = time_of(crpr_r, ctx)?;
    if !ctx.near(clk_end + crpr, crpr_time) || !ctx.near(crpr_time + check, required) {
        return Err(ctx.err("capture section times do not add up".into()));
    }
    Ok((crpr, check, required))
}

/// The summary section: data required time and data arrival time (negated),
/// equal to those of the sections above.
fn check_summary(rows: &[Row], required: f64, data_arrival: f64, ctx: &Ctx) -> Result<(), String> {
    if rows.len() != 2
        || !matches!(rows[0].desc, Desc::DataRequired)
        || !matches!(rows[1].desc, Desc::DataArrival)
    {
        return Err(ctx.err(
            "summary section is not data required time, data arrival time".into(),
        ));
    }
    if !ctx.near(time_of(&rows[0], ctx)?, required)
        || !ctx.near(time_of(&rows[1], ctx)?, -data_arrival)
    {
        return Err(ctx.err("summary times differ from the sections above".into()));
    }
    Ok(())
}

/// The slack section: one slack line whose time is required minus arrival
/// (max) or arrival minus required (min), MET exactly when it is not negative.
fn read_slack(
    rows: &[Row],
    delay: PathDelay,
    required: f64,
    data_arrival: f64,
    ctx: &Ctx,
) -> Result<f64, String> {
    if rows.len() != 1 {
        return Err(ctx.err("slack section has more than one line".into()));
    }
    let met = match rows[0].desc {
        Desc::Slack { met } => met,
        _ => return Err(ctx.err(format!("expected slack, found {:?}", rows[0].line))),
    };
    let slack = time_of(&rows[0], ctx)?;
    let expect = match delay {
        PathDelay::Max => required - data_arrival,
        PathDelay::Min => data_arrival - required,
    };
    if !ctx.near(slack, expect) {
        return Err(ctx.err(format!(
            "slack {slack} differs from {expect} (required and arrival)"
        )));
    }
    if met != (slack >= 0.0) {
        return Err(ctx.err(format!("slack {slack} with MET={met}")));
    }
    Ok(slack)
}

/// Reads one report row: column values, edge mark and description kind.
fn read_row(cols: &Columns, l: &str, ctx: &Ctx) -> Result<Row, String> {
    let (vals, rest) = cols.row(l).map_err(|m| ctx.err(m))?;
    let (edge, d) = split_edge(rest);
    let desc =
        classify_desc(edge, d).ok_or_else(|| ctx.err(format!("unknown report line {l:?}")))?;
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

/// The data arrival time of the launch section: `arrival_row`, the row after
/// its points, must be the data arrival time line and the last of `rows`.
fn launch_arrival(rows: &[Row], arrival_row: Option<&Row>, ctx: &Ctx) -> Result<f64, String> {
    let last1 = arrival_row.ok_or_else(|| ctx.err("no data arrival time line".into()))?;
    if !matches!(last1.desc, Desc::DataArrival) {
        return Err(ctx.err(format!(
            "launch section ends with {:?}, not data arrival time",
            last1.line
        )));
    }
    if !rows.last().is_some_and(|r| std::ptr::eq(last1, r)) {
        return Err(ctx.err(
            "lines follow the data arrival time in the launch section".into(),
        ));
    }
    time_of(last1, ctx)
}

/// Splits the launch section's points at the startpoint instance's first pin
/// (its clock pin): the launch clock path up to it (at least two points) and
/// the data path after it (at least one).
fn split_at_startpoint(
    points: &[StaPoint],
    startpoint: &str,
    ctx: &Ctx,
) -> Result<(Vec<StaPoint>, Vec<StaPoint>), String> {
    let inst = startpoint
        .split_whitespace()
        .next()
        .ok_or_else(|| ctx.err("empty startpoint".into()))?
        .to_string();
    let split = points
        .iter()
        .position(|p| p.pin.split_once('/').is_some_and(|(a, _)| a == inst))
        .ok_or_else(|| {
            ctx.err(format!(
                "no clock pin of startpoint {inst} in the launch section"
            ))
        })?;
    let launch_clock = points[..=split].to_vec();
    let data = points[split + 1..].to_vec();
    if launch_clock.len() < 2 {
        return Err(ctx.err(
            "launch clock path has fewer than two points (no clock lines)".into(),
        ));
    }
    if data.is_empty() {
        return Err(ctx.err("no data path points".into()));
    }
    Ok((launch_clock, data))
}

/// The data path's last point must be the expected pin and edge, at the data
/// arrival time.
fn check_endpoint(
    data: &[StaPoint],
    data_arrival: f64,
    want: &Expect,
    ctx: &Ctx,
) -> Result<(), String> {
    let end = data.last().ok_or_else(|| ctx.err("no data path points".into()))?;
    if end.pin != want.end_pin || end.edge != want.end_edge {
        return Err(ctx.err(format!(
            "path ends at {} {}, expected {} {}",
            end.pin,
            end.edge.word(),
            want.end_pin,
            want.end_edge.word()
        )));
    }
    if (end.arrival - data_arrival).abs() > ctx.tol {
        return Err(ctx.err(format!(
            "data arrival time {data_arrival} differs from the endpoint arrival {}",
            end.arrival
        )));
    }
    Ok(())
}

/// The launch section after its clock lines: `points` (clock port to endpoint)
/// must be followed by the data arrival time as the last row of `rows`; they are
/// split at the startpoint instance's first pin into the launch clock path and
/// the data path; arrivals must add up from `launch_edge_time`; the path must
/// end at the expected pin and edge at the data arrival time.
fn launch_and_data(
    rows: &[Row],
    launch_edge_time: f64,
    points: &[StaPoint],
    arrival_row: Option<&Row>,
    startpoint: &str,
    want: &Expect,
    ctx: &Ctx,
) -> Result<(Vec<StaPoint>, Vec<StaPoint>, f64), String> {
    let data_arrival = launch_arrival(rows, arrival_row, ctx)?;
    let (launch_clock, data) = split_at_startpoint(points, startpoint, ctx)?;
    check_sums(points, launch_edge_time, ctx)?;
    check_endpoint(&data, data_arrival, want, ctx)?;
    Ok((launch_clock, data, data_arrival))
}

/// Reads a clock-led section: the clock edge line, an optional source latency,
/// then points (net lines dropped) up to the first line that is neither.
/// Returns the edge time, the points and the first row after them.
fn clock_section<'r>(
    rows: &'r [Row],
    ctx: &Ctx,
) -> Result<(f64, Vec<StaPoint>, Option<&'r Row>), String> {
    let first = rows.first().ok_or_else(|| ctx.err("empty section".into()))?;
    if first.desc != Desc::ClockEdge {
        return Err(ctx.err(format!(
            "section starts with {:?}, not a clock edge (no clock lines)",
            first.line
        )));
    }
    let edge_time = time_of(first, ctx)?;
    let mut k = 1;
    if rows.get(k).is_some_and(|r| r.desc == Desc::SourceLatency) {
        k += 1;
    }
    let (pts, after) = read_points(rows, k, ctx)?;
    Ok((edge_time, pts, after))
}

/// One pin row as a point: its edge, delay, time and slew must be printed.
fn point_of(r: &Row, pin: &str, cell: &str, ctx: &Ctx) -> Result<StaPoint, String> {
    let need = |v: Option<f64>, n: &str| v.ok_or_else(|| ctx.err(format!("no {n} in {:?}", r.line)));
    Ok(StaPoint {
        pin: pin.to_string(),
        cell: cell.to_string(),
        edge: r
            .edge
            .ok_or_else(|| ctx.err(format!("no edge in {:?}", r.line)))?,
        incr: need(r.incr, "delay")?,
        arrival: need(r.time, "time")?,
        slew: need(r.slew, "slew")?,
        cap: r.cap,
    })
}

/// Reads points (net lines dropped) from row `k` up to the first row that is
/// neither; returns them and that row.
fn read_points<'r>(
    rows: &'r [Row],
    k: usize,
    ctx: &Ctx,
) -> Result<(Vec<StaPoint>, Option<&'r Row>), String> {
    let mut pts = Vec::new();
    for r in &rows[k.min(rows.len())..] {
        match &r.desc {
            Desc::Net => {}
            Desc::Point { pin, cell } => pts.push(point_of(r, pin, cell, ctx)?),
            _ => return Ok((pts, Some(r))),
        }
    }
    Ok((pts, None))
}

/// The capture section: clock edge, points, then exactly crpr, check and required.
fn capture_section(rows: &[Row], ctx: &Ctx) -> Result<(f64, Vec<StaPoint>), String> {
    let (t, pts, _) = clock_section(rows, ctx)?;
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
        return Err(ctx.err(
            "capture section is not clock path, crpr, check, required".into(),
        ));
    }
    Ok((t, pts))
}

/// Each point's arrival is the previous arrival plus its delay, within
/// rounding; no slew or capacitance is negative.
fn check_sums(pts: &[StaPoint], start: f64, ctx: &Ctx) -> Result<(), String> {
    let mut prev = start;
    for p in pts {
        if (prev + p.incr - p.arrival).abs() > ctx.tol {
            return Err(ctx.err(format!(
                "at {}: {} + {} is not {} (report garbled?)",
                p.pin, prev, p.incr, p.arrival
            )));
        }
        if p.slew < 0.0 || p.cap.is_some_and(|c| c < 0.0) {
            return Err(ctx.err(format!("negative slew or capacitance at {}", p.pin)));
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
