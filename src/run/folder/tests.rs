//! Unit tests of src/run/folder.rs, in folders under the system's temporary
//! folder.

use super::*;
use crate::results::check_run_finished;

fn temp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-folder-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn prov() -> Provenance {
    Provenance {
        command: "/x/eclat run --out d".into(),
        commit: "0123456789ab".into(),
        uncommitted: false,
        overrides: vec![],
        started: "2026-01-02 03:04:05".into(),
    }
}

/// A folder as a previous finished run left it, with a file of the user's.
fn previous_run(d: &Path) {
    for f in OUTPUT_FILES {
        std::fs::write(d.join(f), "old").unwrap();
    }
    for sub in ["extracted", "plain", "path", "yosys_map"] {
        std::fs::create_dir_all(d.join(sub)).unwrap();
        std::fs::write(d.join(sub).join("old.lib"), "old").unwrap();
    }
    std::fs::write(d.join("report.md.part"), "half").unwrap();
    std::fs::write(d.join("notes.txt"), "the user's").unwrap();
}

#[test]
fn start_marks_the_folder_and_removes_the_previous_outputs() {
    let d = temp("start");
    previous_run(&d);
    assert!(check_run_finished(&d).is_ok(), "a finished run's folder passes");
    let kinds = vec!["extracted".to_string(), "plain".to_string(), "extracted".to_string()];
    let dir = start(&d, &prov(), &kinds).unwrap();
    let mark = std::fs::read_to_string(dir.join(RUN_INCOMPLETE)).unwrap();
    for want in ["/x/eclat run --out d", "0123456789ab", "2026-01-02 03:04:05"] {
        assert!(mark.contains(want), "mark lacks {want}: {mark}");
    }
    for f in OUTPUT_FILES {
        assert!(!dir.join(f).exists(), "previous {f} left in place");
    }
    for sub in ["extracted", "plain", "path", "yosys_map", "report.md.part"] {
        assert!(!dir.join(sub).exists(), "previous {sub} left in place");
    }
    assert!(dir.join("notes.txt").exists(), "a file no run writes is kept");
    let e = check_run_finished(&dir).unwrap_err();
    assert!(e.contains("did not finish") && e.contains("0123456789ab"), "{e}");
    // A run that stops says why in the mark, and the mark stays.
    note_error(&dir, "tool sta not found on PATH\nsecond line").unwrap();
    let e = check_run_finished(&dir).unwrap_err();
    assert!(e.contains("tool sta not found"), "{e}");
    finish(&dir).unwrap();
    assert!(check_run_finished(&dir).is_ok());
    assert!(finish(&dir).is_err(), "finishing twice: the mark is already gone");
}

#[test]
fn a_stop_by_a_signal_is_added_to_the_mark_and_the_mark_stays() {
    let d = temp("stop");
    let dir = start(&d, &prov(), &[]).unwrap();
    note_stop(&dir, "SIGTERM").unwrap();
    let mark = std::fs::read_to_string(dir.join(RUN_INCOMPLETE)).unwrap();
    assert!(mark.starts_with(&mark_text(&prov())), "the mark lost its start: {mark}");
    assert!(mark.ends_with("stopped by SIGTERM: the tools it had started were ended\n"), "{mark}");
    let e = check_run_finished(&dir).unwrap_err();
    assert!(e.contains("stopped by SIGTERM"), "{e}");
    // A folder with no mark cannot be marked stopped: an error, not a new mark.
    finish(&dir).unwrap();
    assert!(note_stop(&dir, "SIGINT").is_err());
    assert!(!dir.join(RUN_INCOMPLETE).exists());
}

#[test]
fn write_atomic_leaves_no_temporary_file() {
    let d = temp("atomic");
    let p = d.join("report.md");
    write_atomic(&p, "one").unwrap();
    write_atomic(&p, "two").unwrap();
    assert_eq!(std::fs::read_to_string(&p).unwrap(), "two");
    let names: Vec<_> = std::fs::read_dir(&d).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(names.len(), 1, "{names:?}");
    assert!(write_atomic(&d.join("no_such_folder/x"), "x").is_err());
}

#[test]
fn a_missing_folder_is_not_a_finished_run() {
    let d = temp("missing");
    assert!(check_run_finished(&d.join("none")).is_err());
}

#[test]
fn a_folder_in_use_by_a_running_run_is_refused() {
    let d = temp("in-use");
    std::fs::write(d.join("report.md"), "another run's").unwrap();
    // This test process is a running eclat (its binary is eclat-<hash>).
    std::fs::write(d.join(RUN_INCOMPLETE), format!("command: x\npid: {}\n", std::process::id())).unwrap();
    let e = start(&d, &prov(), &[]).unwrap_err();
    assert!(e.contains("in use"), "{e}");
    assert!(d.join("report.md").exists(), "a refused start removed another run's file");
    // A mark whose process has ended (or that names none) is a stopped run's.
    let mut child = std::process::Command::new("true").spawn().unwrap();
    let gone = child.id();
    child.wait().unwrap();
    for mark in [format!("pid: {gone}\n"), "command: x\n".to_string()] {
        std::fs::write(d.join(RUN_INCOMPLETE), mark).unwrap();
        start(&d, &prov(), &[]).unwrap();
        let now = std::fs::read_to_string(d.join(RUN_INCOMPLETE)).unwrap();
        assert_eq!(mark_pid(&now), Some(std::process::id()));
    }
}
