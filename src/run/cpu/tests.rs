//! Unit tests of src/run/cpu.rs.

use super::*;

#[test]
fn fields_14_to_17_summed_in_ticks() {
    // pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime ...
    let t = "4242 (eclat) R 1 2 3 0 -1 4194304 10 20 0 0 150 50 700 100 20 0 9 0 123";
    assert_eq!(parse_stat(t), Some(10.0));
}

#[test]
fn a_name_with_spaces_and_parentheses_is_skipped() {
    let t = "7 (a (b) c) S 1 2 3 0 -1 0 0 0 0 0 1 2 3 4 20 0";
    assert_eq!(parse_stat(t), Some(0.1));
}

#[test]
fn a_short_or_garbled_line_is_none() {
    assert_eq!(parse_stat("7 (x) S 1 2 3"), None);
    assert_eq!(parse_stat("7 (x) S 1 2 3 0 -1 0 0 0 0 0 a 2 3 4"), None);
    assert_eq!(parse_stat("no parenthesis"), None);
}

#[test]
fn this_process_reads() {
    assert!(cpu_seconds().is_some());
}
