//! Unit tests of src/sim/pool.rs.

use super::*;

fn root(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("eclat_pool_{tag}_{}", std::process::id()))
}

fn labeled<J>(jobs: Vec<J>) -> Vec<Labeled<J>> {
    jobs.into_iter().enumerate().map(|(i, job)| Labeled { label: format!("item {i}"), job }).collect()
}

#[test]
fn results_in_job_order_and_folders_per_worker() {
    let r = root("order");
    let jobs: Vec<u32> = (0..20).collect();
    let out = run_jobs("test", 3, &r, labeled(jobs), |j, d| {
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
    let e = run_jobs("test", 2, &r, labeled(vec![1, 2, 3, 4]), |j, _| if j % 2 == 0 { Err(format!("bad {j}")) } else { Ok(*j) })
        .unwrap_err();
    // One job in full and the other counted: they failed the same way.
    assert!(e.contains("2 of 4 test jobs failed; job 1 (item 1): bad 2; and 1 other job failed the same way"), "{e}");
    // Failing another way, each is named.
    let r = root("err2");
    let e = run_jobs("test", 2, &r, labeled(vec![1, 2, 3, 4]), |j, _| match j {
        2 => Err("bad".to_string()),
        4 => Err("worse".to_string()),
        _ => Ok(*j),
    })
    .unwrap_err();
    assert!(e.contains("job 1 (item 1): bad; job 3 (item 3) failed another way: worse"), "{e}");
    assert!(e.contains(&format!("their files and logs are in {}/ .. {}/", worker_dir(&r, 0).display(), worker_dir(&r, 1).display())), "{e}");
}

#[test]
fn an_error_names_the_job_label() {
    let r = root("label");
    let jobs = vec![Labeled { label: "cell X A->Y".to_string(), job: 1 }, Labeled { label: "cell X B->Y".to_string(), job: 2 }];
    let e = run_jobs("test", 1, &r, jobs, |j, _| if *j == 2 { Err("no crossing".to_string()) } else { Ok(*j) }).unwrap_err();
    assert!(e.contains("1 of 2") && e.contains("job 1 (cell X B->Y): no crossing") && !e.contains("A->Y"), "{e}");
}

#[test]
fn a_panic_is_an_error() {
    let r = root("panic");
    let e = run_jobs("test", 1, &r, labeled(vec![1]), |_, _| -> Result<u8, String> { panic!("boom") }).unwrap_err();
    assert!(e.contains("panicked"), "{e}");
}

#[test]
fn eta_is_time_per_unit_times_units_left_over_workers() {
    // 2 s a unit, 6 units left, 3 workers: two rounds of 2 s.
    assert_eq!(eta_seconds(2.0, 6.0, 3), 4.0);
    // Unequal counts in both roles: 10 left on 4 workers, 4 left on 10.
    assert_eq!(eta_seconds(1.5, 10.0, 4), 3.75);
    assert_eq!(eta_seconds(1.5, 4.0, 10), 0.6);
    assert_eq!(eta_seconds(3.0, 1.0, 1), 3.0);
}

#[test]
fn eta_is_zero_with_nothing_left_and_counts_zero_workers_as_one() {
    assert_eq!(eta_seconds(5.0, 0.0, 4), 0.0);
    assert_eq!(eta_seconds(5.0, -1.0, 4), 0.0);
    assert_eq!(eta_seconds(5.0, 2.0, 0), 10.0);
}

#[test]
fn tally_mean_is_over_ended_jobs_in_either_order() {
    for order in [[1.0, 3.0, 8.0], [3.0, 1.0, 8.0]] {
        let mut t = Tally::default();
        assert_eq!(t.mean_s(), 0.0);
        assert_eq!(t.add(order[0], 1.0), 1);
        assert_eq!(t.mean_s(), order[0]);
        assert_eq!(t.add(order[1], 1.0), 2);
        assert_eq!(t.mean_s(), 2.0);
        assert_eq!(t.add(order[2], 1.0), 3);
        assert_eq!(t.mean_s(), 4.0);
    }
}

#[test]
fn time_per_unit_is_over_the_lengths_ended() {
    let mut t = Tally::default();
    assert_eq!(t.s_per_unit(), 0.0);
    // A task of length 4 took 2 s, one of length 1 took 3 s: 5 s over 5 units.
    t.add(2.0, 4.0);
    assert_eq!(t.s_per_unit(), 0.5);
    t.add(3.0, 1.0);
    assert_eq!(t.s_per_unit(), 1.0);
}

#[test]
fn start_order_is_longest_first_ties_in_task_order() {
    assert_eq!(start_order(&[1.0, 5.0, 3.0, 5.0, 0.5]), vec![1, 3, 2, 0, 4]);
    // The same lengths given in the other order start in the other order.
    assert_eq!(start_order(&[0.5, 5.0, 3.0, 5.0, 1.0]), vec![1, 3, 2, 4, 0]);
    assert_eq!(start_order(&[2.0, 2.0, 2.0]), vec![0, 1, 2]);
    // A length that is not a number counts as 0 (last), never first.
    assert_eq!(start_order(&[f64::NAN, 1.0]), vec![1, 0]);
    assert!(start_order(&[]).is_empty());
}

#[test]
fn tasks_start_longest_first_and_results_come_back_in_task_order() {
    let r = root("longest");
    let started = Mutex::new(Vec::new());
    let costs = [2.0, 9.0, 1.0, 5.0];
    let tasks: Vec<Task<usize>> = costs
        .iter()
        .enumerate()
        .map(|(i, c)| {
            let started = &started;
            Task::new(format!("t{i}"), *c, move |_d: &Path| {
                started.lock().unwrap().push(i);
                Ok(i * 10)
            })
        })
        .collect();
    let out = run_tasks("test", 1, &r, tasks).unwrap();
    assert_eq!(out, vec![0, 10, 20, 30]);
    assert_eq!(*started.lock().unwrap(), vec![1, 3, 0, 2]);
}

#[test]
fn a_mapped_task_keeps_label_and_length() {
    let t: Task<u32> = Task::new("x".into(), 3.5, |_d: &Path| Ok(4));
    let m = t.map(|v| format!("v{v}"));
    assert_eq!((m.label.as_str(), m.cost), ("x", 3.5));
    assert_eq!((m.run)(Path::new(".")).unwrap(), "v4");
    let e: Task<u32> = Task::new("y".into(), 1.0, |_d: &Path| Err("bad".into()));
    assert_eq!((e.map(|v| v + 1).run)(Path::new(".")).unwrap_err(), "bad");
}

#[test]
fn progress_line_format() {
    assert_eq!(
        progress_line("characterize", 3, 40, "sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points", true, 4.56, 12.345, 149.6),
        "[characterize] job 3/40 done in 4.6 s: sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points; 12.3 s elapsed, about 150 s left"
    );
    assert_eq!(
        progress_line("verify", 1, 2, "a B1->X", false, 0.04, 0.04, 0.0),
        "[verify] job 1/2 failed in 0.0 s: a B1->X; 0.0 s elapsed, about 0 s left"
    );
}

#[test]
fn chunks_numbered_per_key_in_order() {
    let keys: Vec<String> = ["a", "b", "a", "c", "a", "b"].iter().map(|s| s.to_string()).collect();
    assert_eq!(
        number_chunks(&keys),
        vec!["a, chunk 1/3", "b, chunk 1/2", "a, chunk 2/3", "c", "a, chunk 3/3", "b, chunk 2/2"]
    );
    assert!(number_chunks(&[]).is_empty());
}

#[test]
fn each_ended_job_gives_its_line_with_the_jobs_left() {
    let p = Progress { stage: "characterize", n: 4, total_cost: 4.0, workers: 2, t0: Instant::now(), tally: Mutex::new(Tally::default()) };
    let mut t = Tally::default();
    // 2 s: mean 2 s, 3 jobs left on 2 workers.
    assert_eq!(p.count(&mut t, "a", true, 2.0, 1.0, 2.0), "[characterize] job 1/4 done in 2.0 s: a; 2.0 s elapsed, about 3 s left");
    // 6 s: mean 4 s, 2 left on 2 workers.
    assert_eq!(p.count(&mut t, "b", false, 6.0, 1.0, 6.5), "[characterize] job 2/4 failed in 6.0 s: b; 6.5 s elapsed, about 4 s left");
    assert_eq!(p.count(&mut t, "c", true, 1.0, 1.0, 7.0), "[characterize] job 3/4 done in 1.0 s: c; 7.0 s elapsed, about 2 s left");
    assert_eq!(p.count(&mut t, "d", true, 1.0, 1.0, 8.0), "[characterize] job 4/4 done in 1.0 s: d; 8.0 s elapsed, about 0 s left");
}

#[test]
fn the_estimate_left_weighs_the_lengths_left() {
    // Lengths 6, 1, 1 (total 8): the long task ends first in 6 s (1 s a unit),
    // 2 units are left on 1 worker: about 2 s.
    let p = Progress { stage: "s", n: 3, total_cost: 8.0, workers: 1, t0: Instant::now(), tally: Mutex::new(Tally::default()) };
    let mut t = Tally::default();
    assert_eq!(p.count(&mut t, "long", true, 6.0, 6.0, 6.0), "[s] job 1/3 done in 6.0 s: long; 6.0 s elapsed, about 2 s left");
}

/// Each task sleeps a known time and measures its own wall time inside the
/// task; the pool's time for it wraps the task's own run, so it is at least the
/// task's own measure, which is at least the sleep. The tasks' lengths put the
/// start order (1, 2, 0) apart from the task order, and their sleeps (90, 0 and
/// 30 ms) differ, so times given back in start order, or all the same, or
/// zero, fail: the bounds are lower bounds only (a sleep never ends early), so
/// a slow machine cannot fail it, and no time is compared with an upper bound.
#[test]
fn timed_results_come_back_in_task_order_with_a_time_each() {
    let r = root("timed");
    let sleeps_ms = [90u64, 0, 30];
    let costs = [1.0, 4.0, 2.0];
    assert_eq!(start_order(&costs), vec![1, 2, 0]);
    let tasks: Vec<Task<(usize, f64)>> = costs
        .iter()
        .zip(sleeps_ms)
        .enumerate()
        .map(|(i, (c, ms))| {
            Task::new(format!("t{i}"), *c, move |_d: &Path| {
                let t = Instant::now();
                std::thread::sleep(std::time::Duration::from_millis(ms));
                Ok((i, t.elapsed().as_secs_f64()))
            })
        })
        .collect();
    let out = run_tasks_timed("test", 2, &r, tasks).unwrap();
    assert_eq!(out.iter().map(|((i, _), _)| *i).collect::<Vec<_>>(), vec![0, 1, 2]);
    for (k, ((i, own), pool)) in out.iter().enumerate() {
        let slept = sleeps_ms[k] as f64 / 1000.0;
        assert!(*own >= slept, "task {i}: own time {own} s, slept {slept} s");
        assert!(pool.is_finite() && *pool >= *own, "task {i}: pool time {pool} s, less than its own time {own} s");
    }
    let bad: Vec<Task<usize>> = vec![Task::new("b".into(), 1.0, |_d: &Path| Err("no".into()))];
    assert!(run_tasks_timed("test", 1, &r, bad).unwrap_err().contains("job 0 (b): no"));
}
