//! Unit tests of src/sim/pool.rs.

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
