//! A thin local worker pool: a fixed count of std threads take jobs in order;
//! worker k runs every job it takes in the folder `root/w{k}`. Results come
//! back in job order; every failed job is reported, not only the first.
//! Limits are by count (workers, jobs); there are no timers.

use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// The folder worker `k` uses under `root`.
pub fn worker_dir(root: &Path, k: usize) -> PathBuf {
    root.join(format!("w{k}"))
}

/// Runs `f(job, folder)` for every job on `workers` threads (at least one, at
/// most one a job). Returns the results in job order, or one error listing
/// every job that failed (by job index and message).
pub fn run_jobs<J, R>(
    workers: usize,
    root: &Path,
    jobs: Vec<J>,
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
    std::thread::scope(|s| {
        for k in 0..workers {
            let d = worker_dir(root, k);
            let (next, slots, jobs, f) = (&next, &slots, &jobs, &f);
            s.spawn(move || {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= n {
                        break;
                    }
                    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| f(&jobs[i], &d)))
                        .unwrap_or_else(|_| Err(format!("job {i} panicked")));
                    *slots[i].lock().unwrap() = Some(r);
                }
            });
        }
    });
    let mut out = Vec::with_capacity(n);
    let mut errors = Vec::new();
    for (i, slot) in slots.into_iter().enumerate() {
        match slot.into_inner().unwrap() {
            Some(Ok(r)) => out.push(r),
            Some(Err(e)) => errors.push(format!("job {i}: {e}")),
            None => errors.push(format!("job {i}: never ran")),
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
