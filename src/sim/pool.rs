//! A thin local worker pool: a fixed count of std threads take tasks longest
//! first (by each task's expected length, ties in task order; see
//! [`start_order`]); worker k runs every task it takes in the folder
//! `root/w{k}`. Results come back in task order; every failed task is
//! counted: the error gives one in full, the count of the others that failed
//! the same way and a few that failed another way (see
//! [`crate::tools::hint::pool_summary`]). Limits are by count (workers,
//! tasks); there are no timers.
//!
//! Each task carries a label, an expected length (its cost, in a unit the
//! tasks of one pool share: the run's ngspice sessions use simulated time
//! points times devices, see [`crate::sim::cost`]) and a class (what kind of
//! session it is). The pool prints a line when it starts (tasks, workers),
//! one as each task starts (see [`start_line`]) and one as each ends (see
//! [`progress_line`]): the task's place among the tasks ended so far, its
//! label, the wall time since the pool started and an estimate of the time
//! left (see [`eta`]: the rest of the schedule played out with the lengths
//! scaled by measured over expected of the tasks ended, by class). The lines
//! go to a [`Watch`], which also records each estimate. The pool reads the
//! clock when a task starts and ends; it starts no thread of its own beyond
//! the workers.

pub mod eta;

use std::path::{Path, PathBuf};
use crate::results::{EtaLine, PoolProgress};
use std::sync::Mutex;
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
    /// What kind of session it is (the estimate of the time left scales the
    /// expected lengths of each class by its own ended tasks; see
    /// [`eta::Rates`]); empty unless set with [`Task::in_class`].
    pub class: String,
    /// The work.
    pub run: TaskFn<'a, T>,
}

impl<'a, T: 'a> Task<'a, T> {
    /// A task from its parts.
    pub fn new(label: String, cost: f64, run: impl Fn(&Path) -> Result<T, String> + Send + Sync + 'a) -> Task<'a, T> {
        Task { label, cost, class: String::new(), run: Box::new(run) }
    }

    /// The same task in the class `class` (see [`Task::class`]).
    pub fn in_class(mut self, class: impl Into<String>) -> Task<'a, T> {
        self.class = class.into();
        self
    }

    /// The same task with its result passed through `f` (to gather tasks of
    /// several kinds into one pool).
    pub fn map<U: 'a>(self, f: impl Fn(T) -> U + Send + Sync + 'a) -> Task<'a, U> {
        let run = self.run;
        Task { label: self.label, cost: self.cost, class: self.class, run: Box::new(move |d: &Path| run(d).map(&f)) }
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

/// The line a pool prints as it starts, before any task runs:
/// `[<stage>] <n> jobs on <workers> workers, longest first; a line as each
/// starts and as each ends, the time left from the first end on`.
pub fn pool_line(stage: &str, n: usize, workers: usize) -> String {
    let w = if workers == 1 { "worker" } else { "workers" };
    format!("[{stage}] {n} jobs on {workers} {w}, longest first; a line as each starts and as each ends, the time left from the first end on")
}

/// The line of the k-th task to start of n, on worker `w`:
/// `[<stage>] start k/n on w<w>: <label>`.
pub fn start_line(stage: &str, k: usize, n: usize, worker: usize, label: &str) -> String {
    format!("[{stage}] start {k}/{n} on w{worker}: {label}")
}

/// The progress line of the k-th job to end of n:
/// `[<stage>] job k/n done in <job> s: <label>; <elapsed> s elapsed, about <eta> s left`
/// ("failed" in place of "done" for a job that failed; "time left not known
/// yet" while no ended job gives a rate, see [`eta::left_s`]). Times are given
/// to a tenth of a second, the estimate to the second.
#[allow(clippy::too_many_arguments)]
pub fn progress_line(stage: &str, k: usize, n: usize, label: &str, ok: bool, job_s: f64, elapsed_s: f64, eta_s: Option<f64>) -> String {
    let how = if ok { "done" } else { "failed" };
    let left = match eta_s {
        Some(e) => format!("about {e:.0} s left"),
        None => "time left not known yet".to_string(),
    };
    format!("[{stage}] job {k}/{n} {how} in {job_s:.1} s: {label}; {elapsed_s:.1} s elapsed, {left}")
}

/// Where a pool's lines go, and what it records of them: each estimate of
/// the time left, the pool's wall time and its ended tasks by class.
pub struct Watch<'s> {
    /// Prints one line.
    pub print: &'s (dyn Fn(&str) + Sync),
    /// The record, set when the pool returns.
    pub record: PoolProgress,
}

impl Watch<'static> {
    /// Lines to standard error (best effort, see [`crate::console::err`]).
    pub fn console() -> Watch<'static> {
        Watch { print: &crate::console::err, record: PoolProgress::default() }
    }
}

/// What the workers share under one lock: the next place in the start
/// order, the task each worker runs and since when, and what has ended.
struct State {
    /// Place in the start order of the next task to start.
    next: usize,
    /// Per worker: the task it runs and when it started.
    running: Vec<Option<(usize, Instant)>>,
    /// Tasks ended.
    ended: usize,
    /// Seconds per unit of the ended tasks, by class.
    rates: eta::Rates,
    /// Every estimate given.
    estimates: Vec<EtaLine>,
}

/// The pool's schedule and the lines it prints.
struct Progress<'p, 'a, T> {
    stage: &'p str,
    tasks: &'p [Task<'a, T>],
    order: &'p [usize],
    workers: usize,
    t0: Instant,
    print: &'p (dyn Fn(&str) + Sync),
    state: Mutex<State>,
}

impl<T> Progress<'_, '_, T> {
    fn lock(&self) -> std::sync::MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|e| e.into_inner())
    }

    /// The next task for worker `k` in the start order, marked running, and
    /// its start line printed; None when every task has started.
    fn take(&self, k: usize) -> Option<usize> {
        let mut st = self.lock();
        let pos = st.next;
        let &i = self.order.get(pos)?;
        st.next += 1;
        st.running[k] = Some((i, Instant::now()));
        (self.print)(&start_line(self.stage, pos + 1, self.order.len(), k, &self.tasks[i].label));
        Some(i)
    }

    /// Counts task `i`, run by worker `k` for `job_s` seconds, as ended and
    /// prints its line with the estimate of the time left (under the lock, so
    /// the lines come out in the order of the count).
    fn ended(&self, k: usize, i: usize, ok: bool, job_s: f64) {
        let mut st = self.lock();
        st.running[k] = None;
        st.ended += 1;
        let t = &self.tasks[i];
        st.rates.add(&t.class, job_s, t.cost);
        let now = Instant::now();
        let elapsed_s = now.duration_since(self.t0).as_secs_f64();
        let left = self.left_s(&st, now);
        if let Some(l) = left {
            st.estimates.push(EtaLine { elapsed_s, left_s: l });
        }
        (self.print)(&progress_line(self.stage, st.ended, self.order.len(), &t.label, ok, job_s, elapsed_s, left));
    }

    /// The time left at `now` (see [`eta::left_s`]): the running tasks with
    /// the time each has run, then the tasks not started in start order; 0
    /// when every task has ended.
    fn left_s(&self, st: &State, now: Instant) -> Option<f64> {
        if st.ended >= self.order.len() {
            return Some(0.0);
        }
        let mut open = Vec::new();
        for &(i, since) in st.running.iter().flatten() {
            let t = &self.tasks[i];
            open.push(eta::Open { class: &t.class, cost: t.cost, ran_s: Some(now.saturating_duration_since(since).as_secs_f64()) });
        }
        for &i in &self.order[st.next.min(self.order.len())..] {
            let t = &self.tasks[i];
            open.push(eta::Open { class: &t.class, cost: t.cost, ran_s: None });
        }
        eta::left_s(&st.rates, &open, self.workers)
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
    run_tasks_watched(stage, workers, root, tasks, &mut Watch::console())
}

/// [`run_tasks_timed`] with the lines going to `watch`, whose record holds
/// the pool's estimates when it returns (whether or not a task failed).
pub fn run_tasks_watched<T: Send>(stage: &str, workers: usize, root: &Path, tasks: Vec<Task<T>>, watch: &mut Watch) -> Result<Vec<(T, f64)>, String> {
    let n = tasks.len();
    if n == 0 {
        return Ok(Vec::new());
    }
    let workers = workers.max(1).min(n);
    let costs: Vec<f64> = tasks.iter().map(|t| t.cost).collect();
    let order = start_order(&costs);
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
    (watch.print)(&pool_line(stage, n, workers));
    let state = State { next: 0, running: vec![None; workers], ended: 0, rates: eta::Rates::with_weights(crate::sim::cost::class_weight), estimates: Vec::new() };
    let progress = Progress { stage, tasks: &tasks, order: &order, workers, t0: Instant::now(), print: watch.print, state: Mutex::new(state) };
    std::thread::scope(|s| {
        for k in 0..workers {
            let d = worker_dir(root, k);
            let (slots, tasks, progress) = (&slots, &tasks, &progress);
            s.spawn(move || {
                while let Some(i) = progress.take(k) {
                    let t = Instant::now();
                    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| (tasks[i].run)(&d)))
                        .unwrap_or_else(|_| Err(format!("job {i} panicked")));
                    let secs = t.elapsed().as_secs_f64();
                    progress.ended(k, i, r.is_ok(), secs);
                    *slots[i].lock().unwrap() = Some((r, secs));
                }
            });
        }
    });
    let wall_s = progress.t0.elapsed().as_secs_f64();
    let st = progress.state.into_inner().unwrap_or_else(|e| e.into_inner());
    watch.record = PoolProgress { sessions: n, workers, wall_s, estimates: st.estimates, classes: st.rates.classes() };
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
