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
        progress_line("characterize", 3, 40, "sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points", true, 4.56, 12.345, Some(149.6)),
        "[characterize] job 3/40 done in 4.6 s: sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points; 12.3 s elapsed, about 150 s left"
    );
    assert_eq!(
        progress_line("verify", 1, 2, "a B1->X", false, 0.04, 0.04, Some(0.0)),
        "[verify] job 1/2 failed in 0.0 s: a B1->X; 0.0 s elapsed, about 0 s left"
    );
    assert_eq!(progress_line("s", 1, 2, "a", true, 1.0, 1.0, None), "[s] job 1/2 done in 1.0 s: a; 1.0 s elapsed, time left not known yet");
    assert_eq!(start_line("ngspice", 2, 9, 1, "cell A->X"), "[ngspice] start 2/9 on w1: cell A->X");
    assert_eq!(pool_line("ngspice", 9, 2), "[ngspice] 9 jobs on 2 workers, longest first; a line as each starts and as each ends, the time left from the first end on");
    assert!(pool_line("s", 1, 1).contains("1 jobs on 1 worker,"));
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

/// A sink that keeps the lines printed, in order.
struct Lines(Mutex<Vec<String>>);

impl Lines {
    fn new() -> Lines {
        Lines(Mutex::new(Vec::new()))
    }
    fn push(&self, l: &str) {
        self.0.lock().unwrap().push(l.to_string());
    }
    fn take(&self) -> Vec<String> {
        std::mem::take(&mut *self.0.lock().unwrap())
    }
}

/// The longest task (it starts first) sleeps; a short one follows. The pool's
/// own line and the long task's start line come before its end line, so a
/// reader sees a line at once however long the first task runs. Checked by
/// the order of the lines, not by a clock.
#[test]
fn a_line_comes_before_the_first_task_ends() {
    let r = root("first_line");
    let lines = Lines::new();
    let print = |l: &str| lines.push(l);
    let mut watch = Watch { print: &print, record: PoolProgress::default() };
    let tasks: Vec<Task<u8>> = vec![
        Task::new("short".into(), 1.0, |_d: &Path| Ok(1)),
        Task::new("long".into(), 5.0, |_d: &Path| {
            std::thread::sleep(std::time::Duration::from_millis(50));
            Ok(2)
        }),
    ];
    run_tasks_watched("t", 1, &r, tasks, &mut watch).unwrap();
    let got = lines.take();
    assert_eq!(got.len(), 5, "{got:?}");
    assert_eq!(got[0], pool_line("t", 2, 1));
    assert_eq!(got[1], "[t] start 1/2 on w0: long");
    assert!(got[2].starts_with("[t] job 1/2 done in ") && got[2].contains(": long;"), "{got:?}");
    assert_eq!(got[3], "[t] start 2/2 on w0: short");
    assert!(got[4].starts_with("[t] job 2/2 done in ") && got[4].ends_with("about 0 s left"), "{got:?}");
}

/// On two workers, both start lines come before any end line.
#[test]
fn every_worker_prints_its_start_line() {
    let r = root("starts");
    let lines = Lines::new();
    let print = |l: &str| lines.push(l);
    let mut watch = Watch { print: &print, record: PoolProgress::default() };
    let gate = std::sync::Barrier::new(2);
    let tasks: Vec<Task<u8>> = (0..2u8)
        .map(|i| {
            let gate = &gate;
            Task::new(format!("t{i}"), 1.0, move |_d: &Path| {
                // Neither task ends before both have started.
                gate.wait();
                Ok(i)
            })
        })
        .collect();
    run_tasks_watched("t", 2, &r, tasks, &mut watch).unwrap();
    let got = lines.take();
    assert_eq!(got.len(), 5, "{got:?}");
    assert!(got[1].starts_with("[t] start 1/2 on w") && got[2].starts_with("[t] start 2/2 on w"), "{got:?}");
    assert!(got[3].starts_with("[t] job 1/2 ") && got[4].starts_with("[t] job 2/2 "), "{got:?}");
}

/// The pool's record: one estimate a task, the last 0, in the order
/// printed; its sessions by class; its wall time at least each task's.
#[test]
fn the_pool_records_its_estimates_and_classes() {
    let r = root("record");
    let lines = Lines::new();
    let print = |l: &str| lines.push(l);
    let mut watch = Watch { print: &print, record: PoolProgress::default() };
    let tasks: Vec<Task<u8>> = vec![
        Task::new("a".into(), 2.0, |_d: &Path| Ok(1)).in_class("x"),
        Task::new("b".into(), 3.0, |_d: &Path| Ok(2)).in_class("y"),
        Task::new("c".into(), 1.0, |_d: &Path| Ok(3)).in_class("x"),
    ];
    let out = run_tasks_watched("t", 1, &r, tasks, &mut watch).unwrap();
    let rec = &watch.record;
    assert_eq!((rec.sessions, rec.workers), (3, 1));
    assert_eq!(rec.estimates.len(), 3);
    assert_eq!(rec.estimates[2].left_s, 0.0);
    assert!(rec.estimates.windows(2).all(|w| w[0].elapsed_s <= w[1].elapsed_s));
    assert!(out.iter().all(|(_, s)| *s <= rec.wall_s));
    let classes: Vec<(&str, usize, f64)> = rec.classes.iter().map(|c| (c.class.as_str(), c.sessions, c.cost)).collect();
    assert_eq!(classes, vec![("x", 2, 3.0), ("y", 1, 3.0)]);
    // A failed pool keeps its record too.
    let mut watch = Watch { print: &print, record: PoolProgress::default() };
    let bad: Vec<Task<u8>> = vec![Task::new("b".into(), 1.0, |_d: &Path| Err("no".into()))];
    assert!(run_tasks_watched("t", 1, &r, bad, &mut watch).is_err());
    assert_eq!(watch.record.estimates.len(), 1);
}

/// The estimate the pool gives mid-run, from a state the test sets: a long
/// running task nearly done, one just started, and the queue in start order.
#[test]
fn the_pool_estimate_plays_the_queue_after_the_running_tasks() {
    let tasks: Vec<Task<u8>> = [("l", 10.0, "x"), ("m", 4.0, "x"), ("q1", 3.0, "y"), ("q2", 3.0, "x"), ("q3", 1.0, "x")]
        .into_iter()
        .map(|(l, c, k)| Task::new(l.into(), c, |_d: &Path| Ok(0)).in_class(k))
        .collect();
    let order = start_order(&tasks.iter().map(|t| t.cost).collect::<Vec<_>>());
    assert_eq!(order, vec![0, 1, 2, 3, 4]);
    let now = Instant::now();
    let ago = |s: u64| now - std::time::Duration::from_secs(s);
    let mut rates = eta::Rates::default();
    rates.add("x", 20.0, 10.0); // 2 s a unit
    rates.add("y", 3.0, 3.0); // 1 s a unit
    // Worker 0 runs l (20 s expected) for 18 s: 2 s left; worker 1 runs m
    // (8 s) for 1 s: 7 s left. Queued: q1 (3 s), q2 (6 s), q3 (2 s).
    let st = State { next: 2, running: vec![Some((0, ago(18))), Some((1, ago(1)))], ended: 1, rates, estimates: Vec::new() };
    let print = |_: &str| {};
    let p = Progress { stage: "t", tasks: &tasks, order: &order, workers: 2, t0: ago(30), print: &print, state: Mutex::new(State { next: 0, running: vec![], ended: 0, rates: eta::Rates::default(), estimates: vec![] }) };
    // w0: 2 + 3 (q1) = 5, + 6 (q2) = 11; w1: 7 + 2 (q3) = 9. Done at 11 s.
    let left = p.left_s(&st, now).unwrap();
    assert!((left - 11.0).abs() < 1e-9, "{left}");
    // Every task ended: 0.
    let done = State { next: 5, running: vec![None, None], ended: 5, rates: eta::Rates::default(), estimates: Vec::new() };
    assert_eq!(p.left_s(&done, now), Some(0.0));
}
