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
    assert!(e.contains("2 of 4") && e.contains("bad 2") && e.contains("bad 4"), "{e}");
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
fn eta_is_mean_times_jobs_left_over_workers() {
    // Mean 2 s, 6 jobs left, 3 workers: two rounds of 2 s.
    assert_eq!(eta_seconds(2.0, 6, 3), 4.0);
    // Unequal counts in both roles: 10 left on 4 workers, 4 left on 10.
    assert_eq!(eta_seconds(1.5, 10, 4), 3.75);
    assert_eq!(eta_seconds(1.5, 4, 10), 0.6);
    assert_eq!(eta_seconds(3.0, 1, 1), 3.0);
}

#[test]
fn eta_is_zero_with_no_job_left_and_counts_zero_workers_as_one() {
    assert_eq!(eta_seconds(5.0, 0, 4), 0.0);
    assert_eq!(eta_seconds(5.0, 2, 0), 10.0);
}

#[test]
fn tally_mean_is_over_ended_jobs_in_either_order() {
    for order in [[1.0, 3.0, 8.0], [3.0, 1.0, 8.0]] {
        let mut t = Tally::default();
        assert_eq!(t.mean_s(), 0.0);
        assert_eq!(t.add(order[0]), 1);
        assert_eq!(t.mean_s(), order[0]);
        assert_eq!(t.add(order[1]), 2);
        assert_eq!(t.mean_s(), 2.0);
        assert_eq!(t.add(order[2]), 3);
        assert_eq!(t.mean_s(), 4.0);
    }
}

#[test]
fn progress_line_format() {
    assert_eq!(
        progress_line("characterize", 3, 40, "sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points", true, 12.345, 149.6),
        "[characterize] job 3/40 done: sky130_fd_sc_hd__dfxtp_1 CLK->Q, chunk 2/4, 13 points; 12.3 s elapsed, about 150 s left"
    );
    assert_eq!(
        progress_line("verify", 1, 2, "a B1->X", false, 0.04, 0.0),
        "[verify] job 1/2 failed: a B1->X; 0.0 s elapsed, about 0 s left"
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
    let p = Progress { stage: "characterize", n: 4, workers: 2, t0: Instant::now(), tally: Mutex::new(Tally::default()) };
    let mut t = Tally::default();
    // 2 s: mean 2 s, 3 jobs left on 2 workers.
    assert_eq!(p.count(&mut t, "a", true, 2.0, 2.0), "[characterize] job 1/4 done: a; 2.0 s elapsed, about 3 s left");
    // 6 s: mean 4 s, 2 left on 2 workers.
    assert_eq!(p.count(&mut t, "b", false, 6.0, 6.5), "[characterize] job 2/4 failed: b; 6.5 s elapsed, about 4 s left");
    assert_eq!(p.count(&mut t, "c", true, 1.0, 7.0), "[characterize] job 3/4 done: c; 7.0 s elapsed, about 2 s left");
    assert_eq!(p.count(&mut t, "d", true, 1.0, 8.0), "[characterize] job 4/4 done: d; 8.0 s elapsed, about 0 s left");
}
