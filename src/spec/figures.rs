//! The figures the run's limits are fixed to, in one table: the
//! specification's (kit median, unseen points, timed path) and the project's
//! own, as its README states them (SDF arrival, pin capacitance, the step
//! check's bounds, the input drive's slew tolerance). The spec reader rejects
//! a spec file whose limit differs from its figure, wider or tighter, naming
//! the field, the value and the figure.

use super::{Spec, SpecError};

/// Kit median, extracted netlists: 10%. The specification (the project's
/// issue 1): per arc and table, the median |error| against the kit's shipped
/// table at most 10% for extracted netlists.
pub const KIT_MEDIAN_EXTRACTED: f64 = 0.10;

/// Kit median, plain netlists: 25%. The specification (issue 1): the same
/// median at most 25% for the kit's plain netlists.
pub const KIT_MEDIAN_PLAIN: f64 = 0.25;

/// Unseen points, relative part: 5%. The specification (issue 1): "against
/// direct transistor-level runs the worst error ... is at most 5% or 2 ps,
/// whichever is larger, over points that the fit never saw".
pub const UNSEEN_REL: f64 = 0.05;

/// Unseen points, absolute part: 2 ps (0.002 ns). The specification
/// (issue 1), in the words quoted at [`UNSEEN_REL`].
pub const UNSEEN_ABS_NS: f64 = 0.002;

/// Timed path: 10%. The specification (issue 1): "... and 10% over whole
/// timed paths".
pub const TIMED_PATH: f64 = 0.10;

/// SDF arrival: 1 ps (0.001 ns), the project's own figure. README, "Gates
/// and limits": "SDF arrival: OpenSTA with Eclat's SDF against ngspice,
/// within 1 ps".
pub const SDF_ARRIVAL_NS: f64 = 0.001;

/// Pin capacitance against an independent run: 10%, the project's own
/// figure. README, "Gates and limits": "pin capacitance: ... at most 10%".
pub const INDEPENDENT_CAP: f64 = 0.10;

/// Step convergence, tables and pin capacitances, relative part: 0.2%, the
/// project's own figure. README, "Gates and limits": "may move by at most
/// max(0.2%, 0.5 ps) (0.2% for a capacitance)".
pub const STEP_TABLE_REL: f64 = 0.002;

/// Step convergence, tables, absolute part: 0.5 ps (0.0005 ns). README,
/// "Gates and limits", in the words quoted at [`STEP_TABLE_REL`].
pub const STEP_TABLE_ABS_NS: f64 = 0.0005;

/// Step convergence, direct runs at unseen points, relative part: 0.5%, the
/// project's own figure. README, "Gates and limits": "each delay and
/// transition of the direct runs by at most max(0.5%, 1 ps)".
pub const STEP_DIRECT_REL: f64 = 0.005;

/// Step convergence, direct runs, absolute part: 1 ps (0.001 ns). README,
/// "Gates and limits", in the words quoted at [`STEP_DIRECT_REL`].
pub const STEP_DIRECT_ABS_NS: f64 = 0.001;

/// The input drive's slew tolerance: 1%, the project's own figure. README,
/// "Accuracy method": every point's measured pin slew "must lie within 1% of
/// its index"; "How the spine is built": "a tuned edge more than
/// `slew_tolerance` (1%) off ... is an error".
pub const SLEW_TOLERANCE: f64 = 0.01;

/// Where a figure comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// The specification (the project's issue 1).
    Specification,
    /// The project's README (its own figures).
    Readme,
}

impl Source {
    /// The words an error uses for the source.
    pub fn words(self) -> &'static str {
        match self {
            Source::Specification => "the specification's figure",
            Source::Readme => "the README's figure",
        }
    }
}

/// One limit the run applies, fixed to its figure.
#[derive(Debug, Clone, Copy)]
pub struct Figure {
    /// The field's path in a spec file.
    pub field: &'static str,
    /// The figure, in the field's unit.
    pub value: f64,
    /// The figure as its source writes it.
    pub written: &'static str,
    /// Where the figure comes from.
    pub source: Source,
    /// The field's value in a spec.
    pub get: fn(&Spec) -> f64,
}

/// Every limit the run applies, with its figure; the spec reader holds each
/// field to it.
pub const FIGURES: [Figure; 12] = [
    Figure { field: "limits.kit_median_extracted", value: KIT_MEDIAN_EXTRACTED, written: "kit median 10% (extracted)", source: Source::Specification, get: |s| s.limits.kit_median_extracted },
    Figure { field: "limits.kit_median_plain", value: KIT_MEDIAN_PLAIN, written: "kit median 25% (plain)", source: Source::Specification, get: |s| s.limits.kit_median_plain },
    Figure { field: "limits.unseen_rel", value: UNSEEN_REL, written: "unseen points 5%", source: Source::Specification, get: |s| s.limits.unseen_rel },
    Figure { field: "limits.unseen_abs_ns", value: UNSEEN_ABS_NS, written: "unseen points 2 ps", source: Source::Specification, get: |s| s.limits.unseen_abs_ns },
    Figure { field: "limits.timed_path", value: TIMED_PATH, written: "timed path 10%", source: Source::Specification, get: |s| s.limits.timed_path },
    Figure { field: "limits.sdf_arrival_ns", value: SDF_ARRIVAL_NS, written: "SDF arrival 1 ps", source: Source::Readme, get: |s| s.limits.sdf_arrival_ns },
    Figure { field: "limits.independent_cap", value: INDEPENDENT_CAP, written: "pin capacitance 10%", source: Source::Readme, get: |s| s.limits.independent_cap },
    Figure { field: "sample.step_check.table_rel", value: STEP_TABLE_REL, written: "step convergence 0.2% (tables, capacitances)", source: Source::Readme, get: |s| s.sample.step_check.table_rel },
    Figure { field: "sample.step_check.table_abs_ns", value: STEP_TABLE_ABS_NS, written: "step convergence 0.5 ps (tables)", source: Source::Readme, get: |s| s.sample.step_check.table_abs_ns },
    Figure { field: "sample.step_check.direct_rel", value: STEP_DIRECT_REL, written: "step convergence 0.5% (direct runs)", source: Source::Readme, get: |s| s.sample.step_check.direct_rel },
    Figure { field: "sample.step_check.direct_abs_ns", value: STEP_DIRECT_ABS_NS, written: "step convergence 1 ps (direct runs)", source: Source::Readme, get: |s| s.sample.step_check.direct_abs_ns },
    Figure { field: "sample.input.slew_tolerance", value: SLEW_TOLERANCE, written: "slew tolerance 1%", source: Source::Readme, get: |s| s.sample.input.slew_tolerance },
];

/// Fails on the first limit of `spec` (in the order of [`FIGURES`]) that is
/// not its figure: above it (wider), below it (tighter) or not a number.
pub fn check_figures(spec: &Spec) -> Result<(), SpecError> {
    FIGURES.iter().try_for_each(|f| check_figure(f, (f.get)(spec)))
}

/// Fails unless `x` (the value of `f.field`) is exactly `f.value`.
fn check_figure(f: &Figure, x: f64) -> Result<(), SpecError> {
    if x == f.value {
        return Ok(());
    }
    let how = if x > f.value {
        "wider than"
    } else if x < f.value {
        "tighter than"
    } else {
        "not a number; it must be"
    };
    Err(SpecError(format!(
        "{} = {x}: {how} {} {} ({}); the spec reader accepts no other value",
        f.field,
        f.source.words(),
        f.value,
        f.written
    )))
}

#[cfg(test)]
mod tests;
