//! The specification (spec/eclat.toml): kit, corner, corner-RC pairs, SDC values,
//! derates, limits, characterization sample, spine path and seed.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub mod figures;
pub mod unseen;

/// The default specification, embedded in the binary.
pub const DEFAULT_SPEC: &str = include_str!("../spec/eclat.toml");

/// The whole specification.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    /// The spec's name: the file of known misses (spec/known-misses.toml)
    /// names the spec each miss was found with by it.
    pub name: String,
    /// Seed for anything drawn at random (ngspice's rndseed among them).
    pub seed: u64,
    /// Process kit and library.
    pub kit: Kit,
    /// The PVT corner.
    pub corner: Corner,
    /// Corner-RC pairs.
    pub rc_corners: Vec<RcCorner>,
    /// SDC values.
    pub sdc: Sdc,
    /// Timing derates.
    pub derates: Derates,
    /// Gate limits.
    pub limits: Limits,
    /// The project's goals: tighter than the limits, never gating; a figure
    /// that misses one stands on the list of unmet figures.
    pub goals: Goals,
    /// Characterization sample.
    pub sample: Sample,
    /// The spine path.
    pub path: PathSpec,
}

/// Process kit and standard-cell library; paths are relative to `$PDK_ROOT/<pdk>`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    /// Kit name under $PDK_ROOT (sky130A).
    pub pdk: String,
    /// Library name (sky130_fd_sc_hd).
    pub library: String,
    /// The kit's SPICE netlist of all cells.
    pub spice_netlist: String,
    /// Folder of the cells' Magic layouts.
    pub mag_dir: String,
    /// The cell LEF (areas).
    pub cell_lef: String,
    /// Magic's rc file.
    pub magicrc: String,
    /// Netgen's setup file.
    pub netgen_setup: String,
    /// ngspice's init file, copied beside each deck as .spiceinit.
    pub spiceinit: String,
    /// Model library loaded with `.lib ... <model_section>`.
    pub models: String,
    /// The kit's CDL netlist of all cells (its devices' stress parameters
    /// sa, sb, sd are what the "extracted_cdl" kind writes on the extracted
    /// devices).
    pub cdl_netlist: String,
}

/// A PVT corner.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    /// Corner name (tt_025C_1v80).
    pub name: String,
    /// Section of the model library (tt).
    pub model_section: String,
    /// Temperature in degrees C.
    pub temperature_c: f64,
    /// Supply in V.
    pub supply_v: f64,
    /// The kit's Liberty for this corner, a reference to compare with.
    pub liberty: String,
}

/// A corner-RC pair.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RcCorner {
    /// PVT corner name.
    pub corner: String,
    /// RC corner name (nom).
    pub rc: String,
    /// Technology LEF giving per-layer R and C.
    pub tech_lef: String,
}

/// SDC values.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sdc {
    /// Clock name.
    pub clock_name: String,
    /// Clock port.
    pub clock_port: String,
    /// Clock period in ns.
    pub clock_period_ns: f64,
    /// Input transition on every input port, ns.
    pub input_transition_ns: f64,
    /// Load on every output port, pF.
    pub output_load_pf: f64,
    /// set_input_delay -max on the data inputs (neither the clock port nor a
    /// case-analysis input), ns after the edge of the clock `clock_name`.
    pub input_delay_max_ns: f64,
    /// set_input_delay -min on the data inputs, ns after the edge of the clock
    /// `clock_name`.
    pub input_delay_min_ns: f64,
}

/// Timing derates.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Derates {
    /// Early derate.
    pub early: f64,
    /// Late derate.
    pub late: f64,
}

/// The specification's limits, each fixed to its figure
/// ([`figures::FIGURES`]: the spec reader rejects any other value).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    /// Kit median, extracted netlists (fraction).
    pub kit_median_extracted: f64,
    /// Kit median, plain netlists (fraction).
    pub kit_median_plain: f64,
    /// Unseen points, relative part (fraction).
    pub unseen_rel: f64,
    /// Unseen points, absolute floor (ns).
    pub unseen_abs_ns: f64,
    /// Timed path (fraction).
    pub timed_path: f64,
    /// SDF arrival (ns).
    pub sdf_arrival_ns: f64,
    /// Written pin capacitance against an independent run (fraction).
    pub independent_cap: f64,
    /// Wider bounds. None is implemented: the list must be empty, and its
    /// members are not parsed (a non-empty list is an error).
    pub wider: Vec<serde::de::IgnoredAny>,
}

/// The project's goals (fractions). A run's figure past a goal is a row of the
/// list of unmet figures with its value; it fails no gate.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Goals {
    /// Kit median (unsigned, over the four tables) of every written arc of an
    /// extracted library.
    pub kit_median_extracted: f64,
    /// The spine's whole-path arrival at capture D with Eclat's Liberty
    /// against ngspice, each path_delay and edge.
    pub path_edge: f64,
    /// The capture clock's arrival from the CRPR common point with Eclat's
    /// Liberty against ngspice.
    pub capture_clock: f64,
}

/// The characterization sample.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    /// Netlist kinds, "extracted" and/or "plain"; the first is the default.
    pub netlist_kinds: Vec<String>,
    /// Worker count.
    pub workers: usize,
    /// Characterization: the max time step of a point as a fraction of the
    /// fastest edge simulated there (input ramps, output transitions).
    pub max_step_fraction: f64,
    /// Characterization: the longest edge the rule counts, ns: a stand-in for
    /// the cells' internal edges, which the decks do not measure (the max
    /// step is at most max_step_fraction of the fastest of the input ramps,
    /// the output transitions and this).
    pub internal_edge_ns: f64,
    /// Lower bound of the max time step (characterization and direct runs), ns.
    pub min_max_step_ns: f64,
    /// Pin capacitance runs of characterization: the fixed max step as a
    /// fraction of the faster of the input ramps (floored at
    /// `min_max_step_ns`).
    pub cap_step_fraction: f64,
    /// Direct runs at unseen points: the fixed max step of a row as a fraction
    /// of the faster of its input ramps and 10 ps (floored at
    /// `min_max_step_ns`).
    pub direct_step_fraction: f64,
    /// The spine path run's fixed max step, ns.
    pub path_max_step_ns: f64,
    /// The step check's divisor and bounds.
    pub step_check: StepCheckSpec,
    /// How the related input of each delay and transition table is driven.
    pub input: InputSpec,
    /// Comparison characterizations: a netlist kind and input mode each,
    /// characterized at the grid and compared with the kit's tables in the
    /// report; neither gated nor written.
    pub comparisons: Vec<ComparisonSpec>,
    /// Cells.
    pub cells: Vec<CellSpec>,
}

/// How a table's related input pin is driven.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, serde::Serialize)]
#[serde(rename_all = "lowercase")]
pub enum InputMode {
    /// By the pre-driver chain of `InputSpec`, its output slew at the cell's
    /// input pin tuned to each index_1 value.
    Gate,
    /// By a linear ramp whose 0-100% length is the slew over the width of
    /// the slew thresholds.
    Ramp,
}

impl InputMode {
    /// The spec's word for the mode.
    pub fn name(self) -> &'static str {
        match self {
            InputMode::Gate => "gate",
            InputMode::Ramp => "ramp",
        }
    }
}

/// The input drive of characterization and of the direct runs.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputSpec {
    /// "gate" or "ramp".
    pub mode: InputMode,
    /// The pre-driver: kit cells of one input and one output, in order from
    /// the source; the last drives the cell's input pin. Their netlists are
    /// of the run's netlist kind.
    pub predriver: Vec<String>,
    /// The 0-100% length of the ramp into the first pre-driver cell, ns.
    pub source_ramp_ns: f64,
    /// The tuned capacitor on the cell's input net: lower end of the
    /// bisection's bracket, pF (positive; the bisection halves the bracket
    /// in log scale).
    pub tune_cap_min_pf: f64,
    /// Upper end of the bracket, pF.
    pub tune_cap_max_pf: f64,
    /// Halvings of the bracket (a count).
    pub tune_halvings: u32,
    /// Characterization's tuning runs: the maximum step as a fraction of the
    /// fastest edge shaping the pin (not divided by the step check, so that
    /// its sessions tune the same capacitor and drive the pin alike).
    pub tune_step_fraction: f64,
    /// The direct runs' tuning runs: the same for their own tuning.
    pub direct_tune_step_fraction: f64,
    /// The measured 20-80% slew at the cell's input pin may differ from the
    /// table's index_1 value by at most this fraction of it; the spine path
    /// run's ports (driven by the same pre-driver) hold their tuned edge to
    /// it against the SDC input_transition.
    pub slew_tolerance: f64,
    /// The normalized voltage levels (fractions of the supply; for a
    /// falling edge, 1 minus the voltage over the supply) at which the pin's
    /// measured waveform is recorded for each tuned slew and edge (the
    /// driver waveforms' index_2): strictly increasing, inside (0, 1), at
    /// least two.
    pub waveform_levels: Vec<f64>,
}

/// One comparison characterization.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComparisonSpec {
    /// Netlist kind: "extracted", "extracted_cdl", "extracted_nostress" or
    /// "plain".
    pub kind: String,
    /// Input mode.
    pub input: InputMode,
}

/// The step check: every characterization and direct-run session run again
/// with its step rule's fraction and floor divided by `divide`, each value
/// held to a bound.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepCheckSpec {
    /// The divisor of the step rule's fraction and floor (at least 2).
    pub divide: u32,
    /// Tables and pin capacitances: relative part of the bound.
    pub table_rel: f64,
    /// Tables: absolute part of the bound, ns.
    pub table_abs_ns: f64,
    /// Direct runs at unseen points: relative part of the bound.
    pub direct_rel: f64,
    /// Direct runs at unseen points: absolute part of the bound, ns.
    pub direct_abs_ns: f64,
    /// The grid slews (indices into each cell's slews_ns) the check runs each
    /// arc at, crossed with `load_indices`.
    pub slew_indices: Vec<usize>,
    /// The grid loads (indices into each cell's loads_pf) the check runs each
    /// arc at.
    pub load_indices: Vec<usize>,
    /// The unseen points (indices into each cell's unseen list) whose direct
    /// runs the check runs again at the finer step.
    pub unseen_indices: Vec<usize>,
}

/// One cell of the sample.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    /// Cell name.
    pub name: String,
    /// Clock pin, for a flip-flop.
    #[serde(default)]
    pub clock: Option<String>,
    /// next_state, for a flip-flop.
    #[serde(default)]
    pub next_state: Option<String>,
    /// Input pins.
    pub inputs: Vec<String>,
    /// Output pins.
    pub outputs: Vec<String>,
    /// Output functions in Liberty syntax ("IQ" for a flop's state).
    pub functions: BTreeMap<String, String>,
    /// index_1: input transitions, ns.
    pub slews_ns: Vec<f64>,
    /// index_2: output loads, pF.
    pub loads_pf: Vec<f64>,
    /// Unseen points (slew ns, load pF).
    pub unseen: Vec<[f64; 2]>,
}

impl CellSpec {
    /// True for a flip-flop (has a clock pin).
    pub fn is_flop(&self) -> bool {
        self.clock.is_some()
    }
}

/// The spine path.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathSpec {
    /// Pi sections a wire.
    pub segments: usize,
    /// Routing layer of every wire.
    pub layer: String,
    /// Cell instances.
    pub instances: Vec<InstanceSpec>,
    /// Nets.
    pub nets: Vec<NetSpec>,
    /// Ports and roles.
    pub ports: PortsSpec,
}

/// A cell instance of the path.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InstanceSpec {
    /// Instance name.
    pub name: String,
    /// Cell name.
    pub cell: String,
}

/// A net of the path: a driver and loads with wire lengths.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetSpec {
    /// Net name.
    pub name: String,
    /// Driver: a port name or "inst/pin".
    pub driver: String,
    /// Loads.
    pub loads: Vec<LoadSpec>,
}

/// One load of a net.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadSpec {
    /// A port name or "inst/pin".
    pub pin: String,
    /// Wire length from the driver, um.
    pub length_um: f64,
}

/// Ports and the roles of the path's flops.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PortsSpec {
    /// Input ports.
    pub inputs: Vec<String>,
    /// Output ports.
    pub outputs: Vec<String>,
    /// Case values on input ports (side inputs).
    pub case: BTreeMap<String, u8>,
    /// Launch flop instance.
    pub launch: String,
    /// Capture flop instance.
    pub capture: String,
}

/// An error in the specification or in the kit it names.
#[derive(Debug)]
pub struct SpecError(pub String);

impl std::fmt::Display for SpecError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "spec: {}", self.0)
    }
}
impl std::error::Error for SpecError {}

impl Spec {
    /// Parses a specification from TOML text and checks it.
    pub fn parse(text: &str) -> Result<Spec, SpecError> {
        let spec: Spec = toml::from_str(text).map_err(|e| toml_error(text, &e))?;
        spec.check()?;
        Ok(spec)
    }

    /// The embedded default specification.
    pub fn default_spec() -> Spec {
        Spec::parse(DEFAULT_SPEC).expect("embedded spec parses")
    }

    /// Reads a specification file.
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| SpecError(format!("cannot read {}: {e}", path.display())))?;
        Spec::parse(&text)
    }

    fn check(&self) -> Result<(), SpecError> {
        if self.name.trim().is_empty() || self.name.chars().any(|c| c.is_whitespace()) {
            return Err(SpecError(format!("name = {:?}: give the spec a name of one word", self.name)));
        }
        check_wider(&self.limits)?;
        figures::check_figures(self)?;
        check_fraction("goals.kit_median_extracted", self.goals.kit_median_extracted)?;
        check_fraction("goals.path_edge", self.goals.path_edge)?;
        check_fraction("goals.capture_clock", self.goals.capture_clock)?;
        check_sdc(&self.sdc)?;
        for (i, c) in self.sample.cells.iter().enumerate() {
            check_cell(i, c)?;
        }
        check_wires(&self.path)?;
        for k in &self.sample.netlist_kinds {
            if k != "extracted" && k != "plain" {
                return Err(SpecError(format!("sample.netlist_kinds: unknown netlist kind {k}")));
            }
        }
        check_input(&self.sample.input)?;
        check_comparisons(&self.sample)?;
        check_steps(&self.sample)?;
        check_step_check(&self.sample.step_check)?;
        check_step_check_points(&self.sample.step_check, &self.sample.cells)?;
        check_workers("sample.workers", self.sample.workers)
    }

    /// The spec of the step check's runs: the characterization rule's fraction
    /// and floor, the pin capacitance runs' fraction and the direct runs'
    /// fraction divided by `sample.step_check.divide`; everything else as it
    /// is.
    pub fn divided_steps(&self) -> Spec {
        let mut s = self.clone();
        let d = self.sample.step_check.divide.max(1) as f64;
        s.sample.max_step_fraction /= d;
        s.sample.min_max_step_ns /= d;
        s.sample.direct_step_fraction /= d;
        s.sample.cap_step_fraction /= d;
        s
    }

    /// `$PDK_ROOT/<pdk>`; fails with a clear error when $PDK_ROOT is unset or
    /// the kit is not there.
    pub fn kit_root(&self) -> Result<PathBuf, SpecError> {
        let root = std::env::var("PDK_ROOT")
            .map_err(|_| SpecError("PDK_ROOT is not set".into()))?;
        let dir = Path::new(&root).join(&self.kit.pdk);
        if !dir.is_dir() {
            return Err(SpecError(format!(
                "kit {} not found: no folder {}",
                self.kit.pdk,
                dir.display()
            )));
        }
        Ok(dir)
    }

    /// A kit file named relative to the kit root; fails when it is missing.
    pub fn kit_file(&self, rel: &str) -> Result<PathBuf, SpecError> {
        let p = self.kit_root()?.join(rel);
        if !p.exists() {
            return Err(SpecError(format!("kit {}: missing file {}", self.kit.pdk, p.display())));
        }
        Ok(p)
    }

    /// The cell spec by name.
    pub fn cell(&self, name: &str) -> Option<&CellSpec> {
        self.sample.cells.iter().find(|c| c.name == name)
    }

    /// The limit in force for a kit-median check of a netlist kind.
    pub fn kit_median_limit(&self, kind: &str) -> f64 {
        if kind == "plain" { self.limits.kit_median_plain } else { self.limits.kit_median_extracted }
    }
}

/// A TOML error as a spec error that begins with the field it is about, its
/// path written with the array indices (`sample.cells[1].slews_ns[2]: invalid
/// type: ...`): the field whose key or value holds the error's place in the
/// text, found in the text parsed with places; for a missing field, the
/// table's path and the field's name (`sample.workers: missing field`); for
/// an unknown one, its own path. A text that is not TOML names no field: its
/// error begins with the line and column (`line 3, column 10: ...`).
fn toml_error(text: &str, e: &toml::de::Error) -> SpecError {
    let msg = e.message().trim().replace('\n', " ");
    let span = e.span();
    let at = span.as_ref().map(|s| s.start);
    let doc = toml::de::DeTable::parse(text).ok();
    let Some(doc) = doc else {
        return SpecError(match at {
            Some(a) => {
                let (line, col) = line_column(text, a);
                let word: String = text[a..].chars().take_while(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.')).collect();
                let word = if word.is_empty() { String::new() } else { format!(" (at `{word}`)") };
                format!("line {line}, column {col}{word}: {msg}: the file is not TOML")
            }
            None => format!("{msg}: the file is not TOML"),
        });
    };
    // The document itself (a missing top-level field) comes with an empty range.
    let path = span.filter(|s| !s.is_empty()).and_then(|s| field_at(doc.get_ref(), &s, "")).unwrap_or_default();
    let join = |p: &str, k: &str| if p.is_empty() { k.to_string() } else { format!("{p}.{k}") };
    let quoted = |rest: &str| rest.strip_prefix('`').and_then(|r| r.split_once('`')).map(|(name, tail)| (name.to_string(), tail.trim_start_matches(',').trim().to_string()));
    if let Some((name, _)) = msg.strip_prefix("missing field ").and_then(quoted) {
        return SpecError(format!("{}: missing field (the spec needs it)", join(&path, &name)));
    }
    if let Some((name, tail)) = msg.strip_prefix("unknown field ").and_then(quoted) {
        let field = if path.rsplit('.').next() == Some(name.as_str()) { path } else { join(&path, &name) };
        return SpecError(format!("{field}: unknown field{}", if tail.is_empty() { String::new() } else { format!(", {tail}") }));
    }
    if path.is_empty() {
        return SpecError(format!("(the whole file): {msg}"));
    }
    SpecError(format!("{path}: {msg}"))
}

/// The 1-based line and column of byte `at` of `text`.
fn line_column(text: &str, at: usize) -> (usize, usize) {
    let at = at.min(text.len());
    let before = text.get(..at).unwrap_or(text);
    let line = before.matches('\n').count() + 1;
    let col = before.rsplit('\n').next().map(|l| l.chars().count()).unwrap_or(0) + 1;
    (line, col)
}

/// True when the text range `outer` holds the whole range `r`.
fn holds(outer: &std::ops::Range<usize>, r: &std::ops::Range<usize>) -> bool {
    outer.start <= r.start && r.end <= outer.end
}

/// The path of the deepest field of `t` (under `prefix`) whose key or value
/// holds the whole range `r` of the text (the error's place: a value, a key,
/// or the table a field is missing from): keys joined by dots, array members
/// by index. None when no field holds it (the document itself).
fn field_at(t: &toml::de::DeTable, r: &std::ops::Range<usize>, prefix: &str) -> Option<String> {
    for (k, v) in t.iter() {
        let p = if prefix.is_empty() { k.get_ref().to_string() } else { format!("{prefix}.{}", k.get_ref()) };
        if let Some(f) = value_field_at(v, r, &p) {
            return Some(f);
        }
        if holds(&k.span(), r) {
            return Some(p);
        }
    }
    None
}

/// [`field_at`] inside one value named `path`: its deepest member holding
/// `r`, or the value itself.
fn value_field_at(v: &toml::Spanned<toml::de::DeValue>, r: &std::ops::Range<usize>, path: &str) -> Option<String> {
    match v.get_ref() {
        toml::de::DeValue::Table(t) => {
            if let Some(f) = field_at(t, r, path) {
                return Some(f);
            }
        }
        toml::de::DeValue::Array(a) => {
            for (i, x) in a.iter().enumerate() {
                if let Some(f) = value_field_at(x, r, &format!("{path}[{i}]")) {
                    return Some(f);
                }
            }
        }
        _ => {}
    }
    holds(&v.span(), r).then(|| path.to_string())
}

/// Fails unless `workers` (the value of `field`, a spec key or a command-line
/// option) is at least 1.
pub fn check_workers(field: &str, workers: usize) -> Result<(), SpecError> {
    if workers == 0 {
        return Err(SpecError(format!("{field} = 0: at least one worker is needed")));
    }
    Ok(())
}

/// Checks the SDC values: a positive period, input transition and output load,
/// and input delays with 0 <= min <= max < period.
fn check_sdc(sdc: &Sdc) -> Result<(), SpecError> {
    check_positive("sdc.clock_period_ns", sdc.clock_period_ns, "ns")?;
    check_positive("sdc.input_transition_ns", sdc.input_transition_ns, "ns")?;
    check_positive("sdc.output_load_pf", sdc.output_load_pf, "pF")?;
    let (lo, hi) = (sdc.input_delay_min_ns, sdc.input_delay_max_ns);
    if !(lo >= 0.0) {
        return Err(SpecError(format!("sdc.input_delay_min_ns = {lo}: must be 0 or more")));
    }
    if !(lo <= hi) {
        return Err(SpecError(format!("sdc.input_delay_min_ns = {lo} is above sdc.input_delay_max_ns = {hi}")));
    }
    if !(hi < sdc.clock_period_ns) {
        return Err(SpecError(format!(
            "sdc.input_delay_max_ns = {hi}: must be below sdc.clock_period_ns = {}",
            sdc.clock_period_ns
        )));
    }
    Ok(())
}

/// A fraction in (0, 1], or an error naming `what`.
fn check_fraction(what: &str, x: f64) -> Result<(), SpecError> {
    if x.is_finite() && x > 0.0 && x <= 1.0 {
        Ok(())
    } else {
        Err(SpecError(format!("{what} = {x}: must be a fraction above 0 and at most 1")))
    }
}

/// The step rules: fractions in (0, 1], a positive floor and path step.
fn check_steps(s: &Sample) -> Result<(), SpecError> {
    check_fraction("sample.max_step_fraction", s.max_step_fraction)?;
    check_fraction("sample.direct_step_fraction", s.direct_step_fraction)?;
    check_fraction("sample.cap_step_fraction", s.cap_step_fraction)?;
    check_positive("sample.internal_edge_ns", s.internal_edge_ns, "ns")?;
    check_positive("sample.min_max_step_ns", s.min_max_step_ns, "ns")?;
    check_positive("sample.path_max_step_ns", s.path_max_step_ns, "ns")
}

/// The step check's grid and unseen-point indices: each list non-empty and
/// strictly increasing, every index within every cell's axis or unseen list.
fn check_step_check_points(c: &StepCheckSpec, cells: &[CellSpec]) -> Result<(), SpecError> {
    for (field, idx, axis) in [("slew_indices", &c.slew_indices, "slews_ns"), ("load_indices", &c.load_indices, "loads_pf"), ("unseen_indices", &c.unseen_indices, "unseen points")] {
        if idx.is_empty() {
            return Err(SpecError(format!("sample.step_check.{field}: empty (the check needs at least one point)")));
        }
        if idx.windows(2).any(|w| w[1] <= w[0]) {
            return Err(SpecError(format!("sample.step_check.{field} = {idx:?}: must be strictly increasing")));
        }
        for cell in cells {
            let n = match axis {
                "slews_ns" => cell.slews_ns.len(),
                "loads_pf" => cell.loads_pf.len(),
                _ => cell.unseen.len(),
            };
            if let Some(i) = idx.iter().find(|i| **i >= n) {
                return Err(SpecError(format!("sample.step_check.{field}: index {i} past {}'s {n} {axis}", cell.name)));
            }
        }
    }
    Ok(())
}

/// The step check: a divisor of at least 2. Its bounds are fixed to their
/// figures ([`figures::check_figures`]), which put the direct runs' bound
/// below the unseen-points tolerance in both parts (a looser one could hide a
/// step error as large as the gate's own tolerance).
fn check_step_check(c: &StepCheckSpec) -> Result<(), SpecError> {
    if c.divide < 2 {
        return Err(SpecError(format!("sample.step_check.divide = {}: must be at least 2 (the check runs a finer step)", c.divide)));
    }
    Ok(())
}

/// The netlist kinds a comparison may name.
pub const COMPARISON_KINDS: [&str; 4] = ["extracted", "extracted_cdl", "extracted_nostress", "plain"];

/// The input drive: a non-empty pre-driver, a positive source ramp, a
/// bracket 0 < min < max, at least one halving and waveform levels (see
/// [`check_levels`]); the slew tolerance is fixed to its figure
/// ([`figures::check_figures`]).
fn check_input(i: &InputSpec) -> Result<(), SpecError> {
    if i.predriver.is_empty() {
        return Err(SpecError("sample.input.predriver: empty (the gate mode needs at least one kit cell)".into()));
    }
    check_positive("sample.input.source_ramp_ns", i.source_ramp_ns, "ns")?;
    check_positive("sample.input.tune_cap_min_pf", i.tune_cap_min_pf, "pF")?;
    check_positive("sample.input.tune_cap_max_pf", i.tune_cap_max_pf, "pF")?;
    if !(i.tune_cap_min_pf < i.tune_cap_max_pf) {
        return Err(SpecError(format!(
            "sample.input.tune_cap_min_pf = {} is not below tune_cap_max_pf = {}",
            i.tune_cap_min_pf, i.tune_cap_max_pf
        )));
    }
    check_fraction("sample.input.tune_step_fraction", i.tune_step_fraction)?;
    check_fraction("sample.input.direct_tune_step_fraction", i.direct_tune_step_fraction)?;
    if i.tune_halvings == 0 {
        return Err(SpecError("sample.input.tune_halvings = 0: the tuning needs at least one halving".into()));
    }
    check_levels("sample.input.waveform_levels", &i.waveform_levels)
}

/// Waveform levels: at least two, each strictly inside (0, 1), strictly
/// increasing.
fn check_levels(what: &str, v: &[f64]) -> Result<(), SpecError> {
    if v.len() < 2 {
        return Err(SpecError(format!("{what}: {} level(s), at least two are needed", v.len())));
    }
    for (k, x) in v.iter().enumerate() {
        if !(x.is_finite() && *x > 0.0 && *x < 1.0) {
            return Err(SpecError(format!("{what}[{k}] = {x}: must lie strictly between 0 and 1")));
        }
        if k > 0 && !(*x > v[k - 1]) {
            return Err(SpecError(format!("{what}[{k}] = {x}: not above the level before it ({})", v[k - 1])));
        }
    }
    Ok(())
}

/// The comparisons: known kinds, no pair twice, none equal to a gated
/// characterization (a netlist kind of the run in the spec's input mode).
fn check_comparisons(s: &Sample) -> Result<(), SpecError> {
    for (n, c) in s.comparisons.iter().enumerate() {
        if !COMPARISON_KINDS.contains(&c.kind.as_str()) {
            return Err(SpecError(format!("sample.comparisons[{n}]: unknown netlist kind {}", c.kind)));
        }
        if c.input == s.input.mode && s.netlist_kinds.contains(&c.kind) {
            return Err(SpecError(format!(
                "sample.comparisons[{n}]: {} with {} input is a gated characterization of the run already",
                c.kind,
                c.input.name()
            )));
        }
        if s.comparisons[..n].iter().any(|d| d.kind == c.kind && d.input == c.input) {
            return Err(SpecError(format!("sample.comparisons[{n}]: {} with {} input is listed twice", c.kind, c.input.name())));
        }
    }
    Ok(())
}

/// Fails on a non-empty `wider` list: no wider bound is implemented.
fn check_wider(limits: &Limits) -> Result<(), SpecError> {
    if limits.wider.is_empty() {
        return Ok(());
    }
    Err(SpecError(format!(
        "limits.wider holds {} entr{}: no wider bound is implemented, the list must be empty",
        limits.wider.len(),
        if limits.wider.len() == 1 { "y" } else { "ies" }
    )))
}

/// Checks one cell's grid and unseen points; `i` is its index in sample.cells.
fn check_cell(i: usize, c: &CellSpec) -> Result<(), SpecError> {
    let at = format!("sample.cells[{i}]");
    let who = format!(" ({})", c.name);
    check_axis(&at, &who, "slews_ns", "ns", &c.slews_ns)?;
    check_axis(&at, &who, "loads_pf", "pF", &c.loads_pf)?;
    for (k, p) in c.unseen.iter().enumerate() {
        check_unseen_point(&format!("{at}.unseen[{k}]{who}"), c, p)?;
    }
    unseen::check_every_grid_cell(&format!("{at}.unseen{who}"), &c.slews_ns, &c.loads_pf, &c.unseen)
}

/// The spine's wires: every load's length a positive finite number of um
/// (zero, negative, NaN and infinite lengths are refused here, before any
/// stage runs).
fn check_wires(p: &PathSpec) -> Result<(), SpecError> {
    for (i, n) in p.nets.iter().enumerate() {
        for (j, l) in n.loads.iter().enumerate() {
            let x = l.length_um;
            if !(x.is_finite() && x > 0.0) {
                return Err(SpecError(format!(
                    "path.nets[{i}].loads[{j}].length_um = {x} (net {}, load {}): a wire length must be a positive finite number of um",
                    n.name, l.pin
                )));
            }
        }
    }
    Ok(())
}

/// A positive finite number, or an error naming `what`.
fn check_positive(what: &str, x: f64, unit: &str) -> Result<(), SpecError> {
    if x.is_finite() && x > 0.0 {
        Ok(())
    } else {
        Err(SpecError(format!("{what} {x} {unit} is not a positive number")))
    }
}

/// One grid axis `at.key` of the cell `who`: at least two points, each
/// positive, strictly increasing.
fn check_axis(at: &str, who: &str, key: &str, unit: &str, v: &[f64]) -> Result<(), SpecError> {
    if v.len() < 2 {
        return Err(SpecError(format!("{at}.{key}{who}: a grid needs at least two points an axis, it has {}", v.len())));
    }
    for (j, x) in v.iter().enumerate() {
        check_positive(&format!("{at}.{key}[{j}]{who}:"), *x, unit)?;
    }
    for j in 1..v.len() {
        if !(v[j] > v[j - 1]) {
            return Err(SpecError(format!(
                "{at}.{key}[{j}]{who}: {} {unit} is not greater than {key}[{}] = {} {unit}: the grid must be strictly increasing",
                v[j],
                j - 1,
                v[j - 1]
            )));
        }
    }
    Ok(())
}

/// One unseen point: positive in both axes and on neither axis's grid.
fn check_unseen_point(at: &str, c: &CellSpec, p: &[f64; 2]) -> Result<(), SpecError> {
    check_positive(&format!("{at}: slew"), p[0], "ns")?;
    check_positive(&format!("{at}: load"), p[1], "pF")?;
    if let Some(j) = c.slews_ns.iter().position(|s| *s == p[0]) {
        return Err(SpecError(format!("{at}: slew {} ns is on the grid (slews_ns[{j}])", p[0])));
    }
    if let Some(j) = c.loads_pf.iter().position(|l| *l == p[1]) {
        return Err(SpecError(format!("{at}: load {} pF is on the grid (loads_pf[{j}])", p[1])));
    }
    Ok(())
}

#[cfg(test)]
mod tests;
