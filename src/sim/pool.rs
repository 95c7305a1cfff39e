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
mod tests {
    use super::*;

    fn root(tag: &str) -> PathBuf {
        std::env::temp_dir().join(format!("eclat_pool_{tag}_{}", std::process::id()))
    }

    #[test]
    fn results_in_job_order_and_folders_per_worker() {
        let r = root("order");
        let jobs: Vec<u32> = (0..20).collect();
        let out = run_jobs(3, &r, jobs, |j, d| {
            let name = d.file_name().unwrap().to_string_lossy().to_string();
            assert!(name == "w0" || name == "w1" || name == "w2", "{name}");
            Ok(j * 2)
        })
        .unwrap();
        assert_eq!(out, (0..20).map(|j| j * 2).collect::<Vec<_>>());
        assert!(!worker_dir(&r, 3).exists());
    }

    #[test]
    fn all_errors_reported() {
        let r = root("err");
        let e = run_jobs(2, &r, vec![1, 2, 3, 4], |j, _| if j % 2 == 0 { Err(format!("bad {j}")) } else { Ok(*j) })
            .unwrap_err();
        assert!(e.contains("2 of 4") && e.contains("bad 2") && e.contains("bad 4"), "{e}");
    }

    #[test]
    fn a_panic_is_an_error() {
        let r = root("panic");
        let e = run_jobs(1, &r, vec![1], |_, _| -> Result<u8, String> { panic!("boom") }).unwrap_err();
        assert!(e.contains("panicked"), "{e}");
    }
}
