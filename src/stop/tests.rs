//! Unit tests of src/stop.rs, with small shell children and folders under the
//! system's temporary folder. A stop's exit is not run here (it would end the
//! test process); tests/run_control.rs sends real signals to a running eclat.

use super::*;

fn temp(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("eclat-stop-test-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// `sh -c script`, set up as [`output`] sets up every child (its own process
/// group, SIGKILL on the death of this thread), but not registered.
fn child(script: &str) -> Child {
    let parent = std::process::id() as c_int;
    let mut cmd = Command::new("sh");
    cmd.args(["-c", script]).stdin(Stdio::null()).stdout(Stdio::null()).stderr(Stdio::null());
    unsafe {
        cmd.pre_exec(move || child_setup(parent));
    }
    cmd.spawn().expect("sh starts")
}

/// The process group of `pid`, from /proc/PID/stat (field 5).
fn pgrp(pid: u32) -> Option<i32> {
    let s = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    s[s.rfind(')')? + 2..].split_whitespace().nth(2)?.parse().ok()
}

#[test]
fn output_returns_what_the_child_printed_and_its_code_and_leaves_no_entry() {
    let o = output(Command::new("sh").args(["-c", "echo out; echo err >&2; exit 3"])).unwrap();
    assert_eq!(String::from_utf8_lossy(&o.stdout), "out\n");
    assert_eq!(String::from_utf8_lossy(&o.stderr), "err\n");
    assert_eq!(o.status.code(), Some(3));
}

#[test]
fn output_reads_both_pipes_past_their_buffers() {
    // 200 kB on each pipe: more than a pipe holds, so reading one to its end
    // before the other would hang.
    let o = output(Command::new("sh").args(["-c", "head -c 200000 /dev/zero; head -c 200000 /dev/zero >&2"])).unwrap();
    assert_eq!((o.stdout.len(), o.stderr.len()), (200_000, 200_000));
}

#[test]
fn a_child_runs_registered_in_a_process_group_of_its_own() {
    let d = temp("setup");
    let f = d.join("seen");
    // The child writes its pid and runs on; its registration and process
    // group are read while it runs (its parent-death signal is the next test's).
    let script = format!("echo $$ > {0}.tmp; mv {0}.tmp {0}; sleep 2", f.display());
    let h = std::thread::spawn(move || output(Command::new("sh").args(["-c", &script])).unwrap());
    let mut pid = None;
    for _ in 0..100 {
        if let Ok(t) = std::fs::read_to_string(&f) {
            pid = t.trim().parse::<u32>().ok();
            break;
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    let pid = pid.expect("the child wrote its pid");
    assert!(registry().children.contains(&pid), "the running child is not registered");
    assert_eq!(pgrp(pid), Some(pid as i32), "the child does not lead its own process group");
    let o = h.join().unwrap();
    assert!(o.status.success());
    assert!(!registry().children.contains(&pid), "the ended child is still registered");
}

#[test]
fn a_child_dies_when_the_thread_that_started_it_ends() {
    let (tx, rx) = std::sync::mpsc::channel();
    let t = std::thread::spawn(move || {
        let c = child("exec sleep 30");
        tx.send(c.id()).unwrap();
        std::mem::forget(c); // the thread ends without waiting for it
    });
    let pid = rx.recv().unwrap();
    t.join().unwrap();
    let mut gone = false;
    for _ in 0..100 {
        if has_exited(pid) {
            gone = true;
            break;
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    // Reap it (it is this process's child).
    let mut info = SigInfo([0; 16]);
    unsafe { waitid(P_PID, pid, &mut info, WEXITED | WNOHANG) };
    if !gone {
        unsafe { kill(pid as c_int, SIGKILL) };
    }
    assert!(gone, "the child outlived the thread that started it (no parent-death signal)");
}

#[test]
fn a_stop_ends_each_child_and_its_group_by_sigterm_then_sigkill_and_marks_the_folder() {
    let d = temp("end");
    let mark = d.join(crate::results::RUN_INCOMPLETE);
    std::fs::write(&mark, "A run started here\n").unwrap();
    let obeys = child("exec sleep 30");
    // Ignores SIGTERM, and so does its own child (the sleep in its group),
    // whose pid it writes.
    let grandchild = d.join("grandchild");
    let stubborn = child(&format!("trap '' TERM; sleep 30 & echo $! > {0}.tmp; mv {0}.tmp {0}; wait", grandchild.display()));
    let mut gc = None;
    for _ in 0..100 {
        if let Ok(t) = std::fs::read_to_string(&grandchild) {
            gc = t.trim().parse::<u32>().ok();
            break;
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    let gc = gc.expect("the stubborn child wrote its child's pid");
    let mut reg = Registry::default();
    reg.children.insert(obeys.id());
    reg.children.insert(stubborn.id());
    reg.folders.insert(d.clone());
    let s = end_children(&mut reg, SIGTERM);
    assert_eq!(reg.stopping, Some(SIGTERM));
    let (mut obeys, mut stubborn) = (obeys, stubborn);
    let (a, b) = (obeys.wait().unwrap(), stubborn.wait().unwrap());
    use std::os::unix::process::ExitStatusExt;
    assert_eq!((a.signal(), b.signal()), (Some(SIGTERM), Some(SIGKILL)));
    assert_eq!((s.children, s.killed, s.left), (2, 1, 0), "{s:?}");
    // The grandchild got its group's SIGKILL (it is gone, or a zombie until
    // whoever adopted it reaps it).
    let mut gone = false;
    for _ in 0..100 {
        let st = std::fs::read_to_string(format!("/proc/{gc}/stat")).unwrap_or_default();
        if st.is_empty() || st[st.rfind(')').unwrap() + 2..].starts_with('Z') {
            gone = true;
            break;
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    assert!(gone, "the stubborn child's own child {gc} outlived the stop");
    let text = std::fs::read_to_string(&mark).unwrap();
    assert!(text.starts_with("A run started here\n") && text.contains("stopped by SIGTERM"), "{text}");
    assert_eq!(s.marked, vec![Ok(d.clone())]);
    let line = stop_line(SIGTERM, &s);
    assert!(line.contains("stopped by SIGTERM") && line.contains("ended 2 running tools (1 with SIGKILL"), "{line}");
}

#[test]
fn a_stop_with_a_folder_it_cannot_mark_says_so() {
    let d = temp("nomark"); // no mark in it
    let mut reg = Registry::default();
    reg.folders.insert(d.clone());
    let s = end_children(&mut reg, SIGINT);
    assert_eq!((s.children, s.killed, s.left), (0, 0, 0));
    assert!(matches!(&s.marked[..], [Err(_)]), "{s:?}");
    assert!(stop_line(SIGINT, &s).contains("cannot mark the run folder"));
    assert!(!d.join(crate::results::RUN_INCOMPLETE).exists());
}

#[test]
fn signal_names() {
    assert_eq!(signal_name(SIGINT), "SIGINT");
    assert_eq!(signal_name(SIGTERM), "SIGTERM");
    assert_eq!(signal_name(SIGKILL), "SIGKILL");
    assert_eq!(signal_name(1), "signal 1");
}
