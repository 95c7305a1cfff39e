//! A thin local worker pool: a fixed count of std threads take jobs in order;
//! worker k runs every job it takes in the folder `root/w{k}`. Results come
//! back in job order; every failed job is reported, not only the first.
//! Limits are by count (workers, jobs); there are no timers.
//!
//! Each job carries a label. When a job ends, the worker that ran it prints one
//! progress line to stderr (see [`progress_line`]): the job's place among the
//! jobs ended so far, its label, the wall time since the pool started and an
//! estimate of the time left (see [`eta_seconds`]). The pool reads the clock
//! when a job starts and ends; it starts no thread of its own beyond the
//! workers.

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

/// Estimated seconds left: the mean wall time of the jobs ended so far times
/// the jobs left, shared among the workers (a worker count of 0 counts as 1).
/// 0 when no job is left. The pool calls it after each job ends, so the mean
/// is over at least one job.
pub fn eta_seconds(mean_job_s: f64, jobs_left: usize, workers: usize) -> f64 {
    if jobs_left == 0 {
        return 0.0;
    }
    mean_job_s * jobs_left as f64 / workers.max(1) as f64
}

/// The progress line of the k-th job to end of n:
/// `[<stage>] job k/n done: <label>; <elapsed> s elapsed, about <eta> s left`
/// ("failed" in place of "done" for a job that failed). Elapsed is given to a
/// tenth of a second, the estimate to the second.
pub fn progress_line(stage: &str, k: usize, n: usize, label: &str, ok: bool, elapsed_s: f64, eta_s: f64) -> String {
    let how = if ok { "done" } else { "failed" };
    format!("[{stage}] job {k}/{n} {how}: {label}; {elapsed_s:.1} s elapsed, about {eta_s:.0} s left")
}

/// Jobs ended so far and the sum of their wall times.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Tally {
    /// Jobs ended.
    pub ended: usize,
    /// Sum of their wall times, s.
    pub busy_s: f64,
}

impl Tally {
    /// Counts one more ended job of `job_s` seconds; returns its place k (1-based).
    pub fn add(&mut self, job_s: f64) -> usize {
        self.ended += 1;
        self.busy_s += job_s;
        self.ended
    }

    /// Mean wall time of the ended jobs, s (0 before any has ended).
    pub fn mean_s(&self) -> f64 {
        if self.ended == 0 { 0.0 } else { self.busy_s / self.ended as f64 }
    }
}

/// What the workers share to print progress.
struct Progress<'a> {
    stage: &'a str,
    n: usize,
    workers: usize,
    t0: Instant,
    tally: Mutex<Tally>,
}

impl Progress<'_> {
    /// Counts an ended job and prints its line (under the lock, so the lines
    /// come out in the order of k).
    fn ended(&self, label: &str, ok: bool, job_s: f64) {
        let mut t = self.tally.lock().unwrap_or_else(|e| e.into_inner());
        eprintln!("{}", self.count(&mut t, label, ok, job_s, self.t0.elapsed().as_secs_f64()));
    }

    /// Counts an ended job of `job_s` seconds in `t` and gives its line, with
    /// `elapsed_s` since the pool started.
    fn count(&self, t: &mut Tally, label: &str, ok: bool, job_s: f64, elapsed_s: f64) -> String {
        let k = t.add(job_s);
        let eta = eta_seconds(t.mean_s(), self.n - k, self.workers);
        progress_line(self.stage, k, self.n, label, ok, elapsed_s, eta)
    }
}

/// Runs `f(job, folder)` for every job on `workers` threads (at least one, at
/// most one a job), printing a progress line under `stage` as each ends.
/// Returns the results in job order, or one error listing every job that
/// failed (by job index, label and message).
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
    let n = jobs.len();
    if n == 0 {
        return Ok(Vec::new());
    }
    let workers = workers.max(1).min(n);
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<R, String>>>> = (0..n).map(|_| Mutex::new(None)).collect();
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
    let progress = Progress { stage, n, workers, t0: Instant::now(), tally: Mutex::new(Tally::default()) };
    std::thread::scope(|s| {
        for k in 0..workers {
            let d = worker_dir(root, k);
            let (next, slots, jobs, f, progress) = (&next, &slots, &jobs, &f, &progress);
            s.spawn(move || {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= n {
                        break;
                    }
                    let t = Instant::now();
                    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| f(&jobs[i].job, &d)))
                        .unwrap_or_else(|_| Err(format!("job {i} panicked")));
                    progress.ended(&jobs[i].label, r.is_ok(), t.elapsed().as_secs_f64());
                    *slots[i].lock().unwrap() = Some(r);
                }
            });
        }
    });
    let mut out = Vec::with_capacity(n);
    let mut errors = Vec::new();
    for (i, slot) in slots.into_iter().enumerate() {
        let label = &jobs[i].label;
        match slot.into_inner().unwrap() {
            Some(Ok(r)) => out.push(r),
            Some(Err(e)) => errors.push(format!("job {i} ({label}): {e}")),
            None => errors.push(format!("job {i} ({label}): never ran")),
        }
    }
    if errors.is_empty() {
        Ok(out)
    } else {
        Err(format!("{} of {n} jobs failed: {}", errors.len(), errors.join("; ")))
    }
}

#[cfg(test)]
mod tests;
