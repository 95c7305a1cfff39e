//! A thin local worker pool: a fixed count of std threads take tasks longest
//! first (by each task's expected length, ties in task order; see
//! [`start_order`]); worker k runs every task it takes in the folder
//! `root/w{k}`. Results come back in task order; every failed task is
//! counted: the error gives one in full, the count of the others that failed
//! the same way and a few that failed another way (see
//! [`crate::tools::hint::pool_summary`]). Limits are by count (workers,
//! tasks); there are no timers.
//!
//! Each task carries a label and an expected length (its cost, in a unit the
//! tasks of one pool share: the run's ngspice sessions use simulated time
//! points times devices, see [`crate::sim::cost`]). When a task ends, the worker
//! that ran it prints one progress line to stderr (see [`progress_line`]): the
//! task's place among the tasks ended so far, its label, the wall time since the
//! pool started and an estimate of the time left (see [`eta_seconds`]). The
//! pool reads the clock when a task starts and ends; it starts no thread of its
//! own beyond the workers.

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// A job and the label its progress line and error name it by (the cell, the
/// arc or pin, the chunk).
#[derive(Debug, Clone)]
pub struct Labeled<J> {
    /// What the job is, for a reader.
    pub label: String,
    /// The job.
    pub job: J,
}

/// The work a task does in its worker's folder.
pub type TaskFn<'a, T> = Box<dyn Fn(&Path) -> Result<T, String> + Send + Sync + 'a>;

/// One unit of work for [`run_tasks`]: a label, an expected length and what to
/// run in the worker's folder.
pub struct Task<'a, T> {
    /// What the task is, for a reader (cell, arc or pin, chunk, point count).
    pub label: String,
    /// Expected length, in a unit shared by the tasks of one pool; only the
    /// order matters for the start order, the ratios for the estimate left.
    pub cost: f64,
    /// The work.
    pub run: TaskFn<'a, T>,
}

impl<'a, T: 'a> Task<'a, T> {
    /// A task from its parts.
    pub fn new(label: String, cost: f64, run: impl Fn(&Path) -> Result<T, String> + Send + Sync + 'a) -> Task<'a, T> {
        Task { label, cost, run: Box::new(run) }
    }

    /// The same task with its result passed through `f` (to gather tasks of
    /// several kinds into one pool).
    pub fn map<U: 'a>(self, f: impl Fn(T) -> U + Send + Sync + 'a) -> Task<'a, U> {
        let run = self.run;
        Task { label: self.label, cost: self.cost, run: Box::new(move |d: &Path| run(d).map(&f)) }
    }
}

/// The order tasks start in: by expected length, longest first; equal lengths
/// (and lengths that are not numbers) keep their task order.
pub fn start_order(costs: &[f64]) -> Vec<usize> {
    let mut idx: Vec<usize> = (0..costs.len()).collect();
    let key = |i: usize| if costs[i].is_finite() { costs[i] } else { 0.0 };
    idx.sort_by(|&a, &b| key(b).total_cmp(&key(a)).then(a.cmp(&b)));
    idx
}

/// The folder worker `k` uses under `root`.
pub fn worker_dir(root: &Path, k: usize) -> PathBuf {
    root.join(format!("w{k}"))
}

/// Numbers repeated keys as chunks: a key that occurs m > 1 times becomes
/// `<key>, chunk c/m` at its c-th occurrence (in order); a key that occurs once
/// is kept as it is.
pub fn number_chunks(keys: &[String]) -> Vec<String> {
    let mut count = std::collections::BTreeMap::<&str, usize>::new();
    for k in keys {
        *count.entry(k.as_str()).or_default() += 1;
    }
    let mut seen = std::collections::BTreeMap::<&str, usize>::new();
    keys.iter()
        .map(|k| {
            let m = count[k.as_str()];
            let c = seen.entry(k.as_str()).or_default();
            *c += 1;
            if m > 1 { format!("{k}, chunk {c}/{m}") } else { k.clone() }
        })
        .collect()
}

/// Estimated seconds left: the wall time per unit of expected length of the
/// tasks ended so far times the length left, shared among the workers (a
/// worker count of 0 counts as 1). 0 when nothing is left. With every task of
/// length 1 this is the mean task time times the tasks left.
pub fn eta_seconds(s_per_unit: f64, units_left: f64, workers: usize) -> f64 {
    if units_left <= 0.0 {
        return 0.0;
    }
    s_per_unit * units_left / workers.max(1) as f64
}

/// The progress line of the k-th job to end of n:
/// `[<stage>] job k/n done: <label>; <elapsed> s elapsed, about <eta> s left`
/// ("failed" in place of "done" for a job that failed). Elapsed is given to a
/// tenth of a second, the estimate to the second.
pub fn progress_line(stage: &str, k: usize, n: usize, label: &str, ok: bool, job_s: f64, elapsed_s: f64, eta_s: f64) -> String {
    let how = if ok { "done" } else { "failed" };
    format!("[{stage}] job {k}/{n} {how} in {job_s:.1} s: {label}; {elapsed_s:.1} s elapsed, about {eta_s:.0} s left")
}

/// Tasks ended so far, the sum of their wall times and of their expected
/// lengths.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Tally {
    /// Tasks ended.
    pub ended: usize,
    /// Sum of their wall times, s.
    pub busy_s: f64,
    /// Sum of their expected lengths.
    pub cost_done: f64,
}

impl Tally {
    /// Counts one more ended task of `job_s` seconds and expected length
    /// `cost`; returns its place k (1-based).
    pub fn add(&mut self, job_s: f64, cost: f64) -> usize {
        self.ended += 1;
        self.busy_s += job_s;
        self.cost_done += cost;
        self.ended
    }

    /// Mean wall time of the ended tasks, s (0 before any has ended).
    pub fn mean_s(&self) -> f64 {
        if self.ended == 0 { 0.0 } else { self.busy_s / self.ended as f64 }
    }

    /// Wall time per unit of expected length of the ended tasks (their mean
    /// time when no length is known yet).
    pub fn s_per_unit(&self) -> f64 {
        if self.cost_done > 0.0 { self.busy_s / self.cost_done } else { self.mean_s() }
    }
}

/// What the workers share to print progress.
struct Progress<'a> {
    stage: &'a str,
    n: usize,
    /// Sum of every task's expected length.
    total_cost: f64,
    workers: usize,
    t0: Instant,
    tally: Mutex<Tally>,
}

impl Progress<'_> {
    /// Counts an ended task and prints its line (under the lock, so the lines
    /// come out in the order of k).
    fn ended(&self, label: &str, ok: bool, job_s: f64, cost: f64) {
        let mut t = self.tally.lock().unwrap_or_else(|e| e.into_inner());
        crate::console::err(&self.count(&mut t, label, ok, job_s, cost, self.t0.elapsed().as_secs_f64()));
    }

    /// Counts an ended task of `job_s` seconds and expected length `cost` in
    /// `t` and gives its line, with `elapsed_s` since the pool started.
    fn count(&self, t: &mut Tally, label: &str, ok: bool, job_s: f64, cost: f64, elapsed_s: f64) -> String {
        let k = t.add(job_s, cost);
        let left = if k >= self.n { 0.0 } else { (self.total_cost - t.cost_done).max(0.0) };
        let eta = eta_seconds(t.s_per_unit(), left, self.workers);
        progress_line(self.stage, k, self.n, label, ok, job_s, elapsed_s, eta)
    }
}

/// Runs `f(job, folder)` for every job on `workers` threads (at least one, at
/// most one a job), in job order (every job has the same expected length),
/// printing a progress line under `stage` as each ends. Returns the results in
/// job order, or one error listing every job that failed (by job index, label
/// and message).
pub fn run_jobs<J, R>(
    stage: &str,
    workers: usize,
    root: &Path,
    jobs: Vec<Labeled<J>>,
    f: impl Fn(&J, &Path) -> Result<R, String> + Sync,
) -> Result<Vec<R>, String>
where
    J: Sync,
    R: Send,
{
    let f = &f;
    let tasks: Vec<Task<R>> = jobs.iter().map(|j| Task::new(j.label.clone(), 1.0, move |d: &Path| f(&j.job, d))).collect();
    run_tasks(stage, workers, root, tasks)
}

/// Runs every task on `workers` threads (at least one, at most one a task),
/// longest first (see [`start_order`]), printing a progress line under
/// `stage` as each ends. Returns the results in task order, or one error
/// listing every task that failed (by task index, label and message).
pub fn run_tasks<T: Send>(stage: &str, workers: usize, root: &Path, tasks: Vec<Task<T>>) -> Result<Vec<T>, String> {
    Ok(run_tasks_timed(stage, workers, root, tasks)?.into_iter().map(|(r, _)| r).collect())
}

/// [`run_tasks`], each result with the wall time (s) its task took, the one
/// its progress line counted.
pub fn run_tasks_timed<T: Send>(stage: &str, workers: usize, root: &Path, tasks: Vec<Task<T>>) -> Result<Vec<(T, f64)>, String> {
    let n = tasks.len();
    if n == 0 {
        return Ok(Vec::new());
    }
    let workers = workers.max(1).min(n);
    let costs: Vec<f64> = tasks.iter().map(|t| t.cost).collect();
    let order = start_order(&costs);
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<(Result<T, String>, f64)>>> = (0..n).map(|_| Mutex::new(None)).collect();
    let mut setup_errors = Vec::new();
    for k in 0..workers {
        let d = worker_dir(root, k);
        if let Err(e) = std::fs::create_dir_all(&d) {
            setup_errors.push(format!("cannot make {}: {e}", d.display()));
        }
    }
    if !setup_errors.is_empty() {
        return Err(setup_errors.join("; "));
    }
    let total_cost = costs.iter().filter(|c| c.is_finite()).sum();
    let progress = Progress { stage, n, total_cost, workers, t0: Instant::now(), tally: Mutex::new(Tally::default()) };
    std::thread::scope(|s| {
        for k in 0..workers {
            let d = worker_dir(root, k);
            let (next, slots, tasks, order, progress) = (&next, &slots, &tasks, &order, &progress);
            s.spawn(move || {
                loop {
                    let pos = next.fetch_add(1, Ordering::SeqCst);
                    if pos >= n {
                        break;
                    }
                    let i = order[pos];
                    let t = Instant::now();
                    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| (tasks[i].run)(&d)))
                        .unwrap_or_else(|_| Err(format!("job {i} panicked")));
                    let secs = t.elapsed().as_secs_f64();
                    progress.ended(&tasks[i].label, r.is_ok(), secs, tasks[i].cost);
                    *slots[i].lock().unwrap() = Some((r, secs));
                }
            });
        }
    });
    let mut out = Vec::with_capacity(n);
    let mut failed = Vec::new();
    for (i, slot) in slots.into_iter().enumerate() {
        let label = tasks[i].label.clone();
        match slot.into_inner().unwrap() {
            Some((Ok(r), secs)) => out.push((r, secs)),
            Some((Err(message), _)) => failed.push(crate::tools::hint::Failed { index: i, label, message }),
            None => failed.push(crate::tools::hint::Failed { index: i, label, message: "never ran".into() }),
        }
    }
    if failed.is_empty() {
        Ok(out)
    } else {
        Err(failure_summary(stage, n, &failed, root, workers))
    }
}

/// The error of a pool whose `failed` jobs (in task order) failed among `n`:
/// one job's message, the count of the others that failed the same way, a few
/// that failed otherwise (see [`crate::tools::hint::pool_summary`]), and the
/// worker folders their files and logs are in.
fn failure_summary(stage: &str, n: usize, failed: &[crate::tools::hint::Failed], root: &Path, workers: usize) -> String {
    let logs = if workers <= 1 {
        format!("{}/", worker_dir(root, 0).display())
    } else {
        format!("{}/ .. {}/", worker_dir(root, 0).display(), worker_dir(root, workers - 1).display())
    };
    crate::tools::hint::pool_summary(stage, n, failed, &logs)
}

#[cfg(test)]
mod tests;
