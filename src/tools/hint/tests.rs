//! Unit tests of src/tools/hint.rs.

use super::*;

#[test]
fn cap_keeps_short_text_and_cuts_long_text_saying_how_much() {
    assert_eq!(cap("abc", 3), "abc");
    let long = "x".repeat(1000);
    let c = cap(&long, 100);
    assert!(c.chars().count() <= 100, "{c}");
    // The characters kept and the count left out make the whole.
    let kept = c.find(" ... (").unwrap();
    let left: usize = c[kept + 6..].split(' ').next().unwrap().parse().unwrap();
    assert_eq!(kept + left, 1000, "{c}");
    // Just past the limit is cut; multi-byte characters are cut on a boundary.
    assert_ne!(cap("abcd", 3), "abcd");
    let c = cap(&"é".repeat(500), 60);
    assert!(c.starts_with('é') && c.chars().count() == 60, "{c}");
}

#[test]
fn cap_middle_keeps_the_head_and_the_end() {
    assert_eq!(cap_middle("abc", 3), "abc");
    let s = format!("HEAD{}END", "m".repeat(1000));
    let c = cap_middle(&s, 100);
    assert!(c.chars().count() <= 100 && c.starts_with("HEAD") && c.ends_with("END"), "{c}");
    let at = c.find(" ... (").unwrap();
    let left: usize = c[at + 6..].split(' ').next().unwrap().parse().unwrap();
    assert_eq!(c.chars().count() - format!(" ... ({left} characters left out) ... ").len() + left, s.len(), "{c}");
    assert_ne!(cap_middle("abcd", 3), "abcd");
}

#[test]
fn first_lines_skip_blanks_and_cut_each_line() {
    assert_eq!(first_lines("\n\n one \n\ntwo\nthree\n", 2), "one | two");
    assert_eq!(first_lines("  \n", 3), "(nothing)");
    let t = format!("{}\n{}\n", "a".repeat(10_000), "b".repeat(10_000));
    let f = first_lines(&t, 5);
    assert!(f.chars().count() <= EXCERPT_CHARS, "{}", f.len());
    assert!(f.contains("more characters"), "{f}");
}

#[test]
fn failure_shape_drops_labels_numbers_and_paths() {
    let a = "sky130_fd_sc_hd__clkbuf_4 A->X {}, chunk 1/2: ngspice (/tmp/x/fake) exited 0 but wrote no log char.log: is it ngspice?";
    let b = "sky130_fd_sc_hd__dfxtp_1 CLK->Q, input capacitance (verify): ngspice (/tmp/y/fake) exited 0 but wrote no log verify.log: is it ngspice?";
    assert_eq!(failure_shape(a), failure_shape(b));
    assert_eq!(failure_shape(a), "ngspice exited but wrote no log is it ngspice");
    let c = "x: ngspice (/tmp/x/fake) wrote a log with no ngspice line in it: is it ngspice?";
    assert_ne!(failure_shape(a), failure_shape(c));
    // No tool named: the whole message.
    assert_eq!(failure_shape("bad 2"), "bad");
    // A tool's name inside a word is not the tool.
    assert_eq!(failure_shape("instance: thing"), "instance thing");
}

fn failed(i: usize, message: &str) -> Failed {
    Failed { index: i, label: format!("job label {i}"), message: message.into() }
}

const NO_LOG: &str = "ngspice (/tmp/fake) exited 0 but wrote no log char.log: is it ngspice? It printed: garbage";

#[test]
fn a_pool_whose_jobs_fail_alike_gives_one_and_the_count() {
    let all: Vec<Failed> = (0..187).map(|i| failed(i, &format!("cell {i}: {NO_LOG} {}", "z".repeat(300)))).collect();
    let s = pool_summary("ngspice", 187, &all, "sim/w0/ .. sim/w5/");
    assert!(s.starts_with("187 of 187 ngspice jobs failed; job 0 (job label 0): cell 0: ngspice (/tmp/fake) exited 0"), "{s}");
    assert!(s.contains("; and 186 other jobs failed the same way; their files and logs are in sim/w0/ .. sim/w5/"), "{s}");
    assert!(!s.contains("job 1 ("), "{s}");
    assert!(s.chars().count() <= MAX_LINE, "{}", s.len());
    // One other job: singular.
    let s = pool_summary("ngspice", 5, &all[..2], "w/");
    assert!(s.contains("; and 1 other job failed the same way;"), "{s}");
}

#[test]
fn jobs_that_fail_another_way_are_named_and_the_rest_counted() {
    let mut v = vec![failed(0, NO_LOG), failed(1, NO_LOG)];
    v.push(failed(2, "deck d.sp: ngspice reported 1 warning or error line(s): line 4: Warning: singular matrix"));
    let s = pool_summary("ngspice", 10, &v, "w/");
    assert!(s.contains("and 1 other job failed the same way; job 2 (job label 2) failed another way: deck d.sp: ngspice reported"), "{s}");
    // One more than the named count of jobs failing other ways: the last is counted.
    let mut v = vec![failed(0, NO_LOG)];
    for i in 1..=OTHER_WAYS_NAMED + 1 {
        v.push(failed(i, &format!("ngspice way{} went wrong", "x".repeat(i))));
    }
    let s = pool_summary("ngspice", 10, &v, "w/");
    assert!(!s.contains("the same way"), "{s}");
    for i in 1..=OTHER_WAYS_NAMED {
        assert!(s.contains(&format!("job {i} (job label {i}) failed another way")), "{s}");
    }
    assert!(!s.contains(&format!("job {} (", OTHER_WAYS_NAMED + 1)), "{s}");
    assert!(s.contains("; and 1 more jobs failed in other ways"), "{s}");
}

#[test]
fn a_pool_summary_is_capped_but_keeps_where_the_logs_are() {
    let v: Vec<Failed> = (0..50).map(|i| failed(i, &format!("ngspice way{} {}", "q".repeat(i), "w".repeat(5000)))).collect();
    let s = pool_summary("ngspice", 50, &v, "sim/w0/ .. sim/w1/");
    assert!(s.chars().count() <= MAX_LINE, "{}", s.chars().count());
    assert!(s.ends_with("; their files and logs are in sim/w0/ .. sim/w1/"), "{s}");
}

#[test]
fn not_the_tool_names_the_tool_its_executable_and_the_hint() {
    let m = not_the_tool("ngspice", "/x/fake", "wrote no log run.log", "It printed: hello");
    assert_eq!(m, "ngspice (/x/fake): is it ngspice? It wrote no log run.log. It printed: hello");
    assert!(not_the_tool("sta", "/x", "w", &"y".repeat(10_000)).chars().count() <= MAX_LINE);
}
