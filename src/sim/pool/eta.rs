//! The pool's estimate of the time left, and its error over a run.
//!
//! Each session has an expected length in the abstract unit of
//! [`crate::sim::cost`] and a class (what kind of session it is; see
//! [`super::Task::class`]). The sessions ended so far give seconds per unit:
//! within each class; for a class none of whose sessions has ended yet,
//! within its family (the classes of the same first word, the step check's
//! and the run's own together: characterization, direct runs, ...; see
//! [`family`]); else over every class ([`Rates`]). The time left is then the
//! rest of the pool's schedule played out with those lengths ([`left_s`]):
//! each running session's expected length less the time it has run, then the
//! queue in start order, each session onto the first worker to come free
//! (list scheduling, as the pool does), until the last worker is done. A few
//! long sessions at the end thus count at their length, not shared among
//! the workers.

use crate::results::{ClassTime, EtaLine};
use std::collections::BTreeMap;

/// Seconds per unit of expected length, from the sessions ended so far, by
/// class.
#[derive(Debug, Clone, Default)]
pub struct Rates {
    /// Class -> (sessions, seconds, expected length, seconds of the
    /// sessions with a length).
    by_class: BTreeMap<String, (usize, f64, f64, f64)>,
    /// Each class's prior seconds per unit against the others' (see
    /// [`crate::sim::cost::class_weight`]); None: all alike.
    weights: Option<fn(&str) -> f64>,
}

/// A length that is a finite positive number, else 0.
fn units(cost: f64) -> f64 {
    if cost.is_finite() && cost > 0.0 { cost } else { 0.0 }
}

impl Rates {
    /// No session ended; a class not seen takes the ratio of the classes
    /// seen (its family's, else every one's) in units weighted by `weight`,
    /// times its own weight.
    pub fn with_weights(weight: fn(&str) -> f64) -> Rates {
        Rates { weights: Some(weight), ..Rates::default() }
    }

    /// The prior weight of a class (1 without weights; a weight that is not
    /// a finite positive number counts as 1).
    fn weight(&self, class: &str) -> f64 {
        let w = self.weights.map_or(1.0, |f| f(class));
        if w.is_finite() && w > 0.0 { w } else { 1.0 }
    }

    /// Counts an ended session of class `class` that took `secs` seconds and
    /// was expected at `cost` units.
    pub fn add(&mut self, class: &str, secs: f64, cost: f64) {
        let e = self.by_class.entry(class.to_string()).or_default();
        e.0 += 1;
        e.1 += secs;
        e.2 += units(cost);
        if units(cost) > 0.0 {
            e.3 += secs;
        }
    }

    /// Seconds per unit for a session of class `class`: its class's measured
    /// over expected when a session of the class with a length has ended,
    /// else the same ratio over the ended sessions of its [`family`], else
    /// over every ended session, these two in units weighted by each
    /// class's weight and times the class's own (see [`Rates::with_weights`]);
    /// None when no ended session has a length.
    pub fn s_per_unit(&self, class: &str) -> Option<f64> {
        let ratio = |keep: &dyn Fn(&str) -> bool| {
            let (s, c) = self.by_class.iter().filter(|(k, _)| keep(k)).fold((0.0, 0.0), |(s, c), (k, &(_, _, c1, s1))| (s + s1, c + c1 * self.weight(k)));
            if c > 0.0 { Some(s / c) } else { None }
        };
        let own = self.by_class.get(class).filter(|e| e.2 > 0.0).map(|e| e.3 / e.2);
        let fam = family(class);
        let w = self.weight(class);
        own.or_else(|| ratio(&|k| family(k) == fam).map(|r| r * w)).or_else(|| ratio(&|_| true).map(|r| r * w))
    }

    /// Expected seconds of a session of class `class` and length `cost`
    /// (see [`Rates::s_per_unit`]).
    pub fn expected_s(&self, class: &str, cost: f64) -> Option<f64> {
        self.s_per_unit(class).map(|r| r * units(cost))
    }

    /// The ended sessions by class, in class order.
    pub fn classes(&self) -> Vec<ClassTime> {
        self.by_class.iter().map(|(k, &(n, s, c, _))| ClassTime { class: k.clone(), sessions: n, seconds: s, cost: c }).collect()
    }
}

/// The family of a session class: its first word, the step check's prefix
/// `step check: ` set aside ("step check: direct comb gate" and "direct flop
/// ramp" are both "direct").
pub fn family(class: &str) -> &str {
    class.strip_prefix("step check: ").unwrap_or(class).split_whitespace().next().unwrap_or("")
}

/// The time until the last of `workers` workers is done (at least one
/// worker, and at least one a running session): the running sessions hold a
/// worker each for the time they have left (`running_left`, s; a negative
/// one counts as 0), the other workers are free now, and the queued
/// sessions (`queued`, s, in start order) each go to the worker that comes
/// free first (the lowest-numbered among equals). 0 with nothing running or
/// queued.
pub fn list_schedule(running_left: &[f64], queued: &[f64], workers: usize) -> f64 {
    let w = workers.max(1).max(running_left.len());
    let mut free: Vec<f64> = running_left.iter().map(|t| t.max(0.0)).collect();
    free.resize(w, 0.0);
    for q in queued {
        let mut k = 0;
        for (i, f) in free.iter().enumerate() {
            if *f < free[k] {
                k = i;
            }
        }
        free[k] += q.max(0.0);
    }
    free.into_iter().fold(0.0, f64::max)
}

/// A session not ended: its class, expected length and, when it runs, the
/// seconds it has run.
#[derive(Debug, Clone, PartialEq)]
pub struct Open<'a> {
    /// Its class.
    pub class: &'a str,
    /// Its expected length (units).
    pub cost: f64,
    /// Seconds it has run; None while it waits in the queue.
    pub ran_s: Option<f64>,
}

/// The estimated time left, s: the running sessions' expected lengths less
/// the time each has run (never below 0), then the queued ones in the order
/// given, played out on `workers` workers by [`list_schedule`], each length
/// from `rates`. None while no ended session gives a rate.
pub fn left_s(rates: &Rates, open: &[Open], workers: usize) -> Option<f64> {
    let mut running = Vec::new();
    let mut queued = Vec::new();
    for o in open {
        let e = rates.expected_s(o.class, o.cost)?;
        match o.ran_s {
            Some(r) => running.push(e - r),
            None => queued.push(e),
        }
    }
    Some(list_schedule(&running, &queued, workers))
}

/// One row of the estimate's error: the last line printed at or before a
/// share of the pool's wall time, its estimate and the time that was
/// actually left then.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ErrorRow {
    /// The share of the pool's wall time asked for (0.25 for 25%).
    pub share: f64,
    /// The line's wall time since the pool's start, s.
    pub elapsed_s: f64,
    /// The time left it gave, s.
    pub estimate_s: f64,
    /// The pool's wall time less `elapsed_s`.
    pub actual_s: f64,
}

impl ErrorRow {
    /// Estimate over actual (infinite when the actual is 0 and the estimate
    /// not).
    pub fn ratio(&self) -> f64 {
        ratio(self.estimate_s, self.actual_s)
    }
}

fn ratio(est: f64, actual: f64) -> f64 {
    if actual > 0.0 {
        est / actual
    } else if est > 0.0 {
        f64::INFINITY
    } else {
        1.0
    }
}

/// The estimate's error at each share of the pool's wall time `wall_s`: for
/// each, the last of `lines` printed at or before that time (none before
/// the first line).
pub fn error_rows(lines: &[EtaLine], wall_s: f64, shares: &[f64]) -> Vec<Option<ErrorRow>> {
    shares
        .iter()
        .map(|&f| {
            let t = f * wall_s;
            lines.iter().rfind(|l| l.elapsed_s <= t).map(|l| ErrorRow { share: f, elapsed_s: l.elapsed_s, estimate_s: l.left_s, actual_s: wall_s - l.elapsed_s })
        })
        .collect()
}

/// The largest ratio each way over the lines printed while at least
/// `min_left` of the wall time `wall_s` was left (a share: 0.1 for 10%):
/// (largest estimate over actual, largest actual over estimate), each with
/// the line's elapsed time; None when no line qualifies. An estimate of 0
/// with time left is an infinite ratio.
pub fn largest_ratios(lines: &[EtaLine], wall_s: f64, min_left: f64) -> Option<((f64, f64), (f64, f64))> {
    let mut over: Option<(f64, f64)> = None;
    let mut under: Option<(f64, f64)> = None;
    for l in lines.iter().filter(|l| wall_s - l.elapsed_s >= min_left * wall_s) {
        let actual = wall_s - l.elapsed_s;
        let o = ratio(l.left_s, actual);
        let u = ratio(actual, l.left_s);
        if over.is_none_or(|(r, _)| o > r) {
            over = Some((o, l.elapsed_s));
        }
        if under.is_none_or(|(r, _)| u > r) {
            under = Some((u, l.elapsed_s));
        }
    }
    Some((over?, under?))
}

#[cfg(test)]
mod tests;
