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

// Paths of several lengths and the check that a line keeps a tool's name and
// hint: used here and by the unit tests of the modules whose errors carry a
// hint (ngspice, the sta runner, the Liberty reads, the Yosys map).

/// The lengths, characters, of the paths the hint tests build: short, about
/// 500 and about 3000.
pub(crate) const LENGTHS: [usize; 3] = [40, 500, 3000];

/// An absolute path of `len` characters (at least that of `/<file>`) that
/// ends in `/<file>`.
pub(crate) fn path_of(len: usize, file: &str) -> String {
    let mut p = String::from("/tmp");
    let mut i = 0;
    while p.len() + 1 + file.len() < len {
        p.push_str(&format!("/folder-{i}"));
        i += 1;
    }
    p.truncate(len.saturating_sub(1 + file.len()).max(1));
    let p = p.trim_end_matches('/').to_string();
    format!("{p}/{file}")
}

/// What a stand-in tool prints: 100 lines of garbage, each 508 characters.
pub(crate) fn garbage() -> String {
    (0..100).map(|i| format!("garbage {i} {}\n", "y".repeat(500))).collect()
}

/// Asserts that `line` names `tool` with its executable `exe` (its start and
/// its file name; whole when its word is no longer than [`PATH_CHARS`]) followed by the
/// hint and `what`, the fixed words of what was looked for; and, unless it is
/// empty, that `shown` (the start of what the tool wrote) follows.
pub(crate) fn assert_named(line: &str, tool: &str, exe: &str, what: &str, shown: &str) {
    let file = exe.rsplit('/').next().unwrap();
    let hint = format!("{file}): is it {tool}? It {what}");
    assert!(line.contains(&hint), "no hint '{hint}' ({} characters of exe) in: {line}", exe.len());
    assert!(line.contains(&format!("{tool} ({}", &exe[..20])), "the executable's start is not named in: {line}");
    // Its word is "(<exe>):", three characters more than the path.
    if exe.chars().count() + 3 <= PATH_CHARS {
        assert!(line.contains(&format!("{tool} ({exe}): is it {tool}? It {what}")), "{line}");
    }
    assert_eq!(line.matches(&format!("is it {tool}?")).count(), 1, "{line}");
    if !shown.is_empty() {
        let at = line.find(&hint).unwrap() + hint.len();
        assert!(line[at..].contains(shown), "'{shown}' does not follow the hint in: {line}");
    }
}

#[test]
fn path_of_gives_the_length_asked() {
    for n in LENGTHS {
        let p = path_of(n, "fake-ngspice");
        assert_eq!(p.len(), n, "{p}");
        assert!(p.starts_with("/tmp/folder-0") && p.ends_with("/fake-ngspice") && !p.contains("//"), "{p}");
    }
}

#[test]
fn shorten_path_keeps_its_start_and_its_file_name() {
    assert_eq!(shorten_path("/a/b", 4), "/a/b");
    let p = path_of(3000, "char.log");
    let s = shorten_path(&p, PATH_CHARS);
    assert!(s.chars().count() <= PATH_CHARS, "{s}");
    assert!(s.starts_with("/tmp/folder-0") && s.ends_with("/char.log"), "{s}");
    // The characters kept and the count left out make the whole.
    let left: usize = s.split("...(").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
    assert_eq!(s.chars().count() - format!("...({left} characters left out)...").len() + left, 3000, "{s}");
    // Just past the limit is cut.
    let q = "/".repeat(PATH_CHARS + 1);
    assert_ne!(shorten_path(&q, PATH_CHARS), q);
}

#[test]
fn shorten_paths_cuts_only_long_words_with_a_slash() {
    let long = path_of(500, "x.log");
    let plain = "y".repeat(500);
    let just = path_of(PATH_CHARS, "z.log");
    let s = shorten_paths(&format!("a {long}\tb ({long}): {plain} {just} 1/2"));
    assert!(s.starts_with("a /tmp/folder-0") && s.contains("/x.log\tb (/tmp/folder-0") && s.contains("/x.log): "), "{s}");
    assert!(s.contains(&format!(" {plain} {just} 1/2")), "{s}");
    assert_eq!(s.matches("characters left out").count(), 2, "{s}");
    // A path cut once is not cut again.
    assert_eq!(shorten_paths(&s), s);
}

#[test]
fn cap_line_shortens_paths_before_cutting_text() {
    let exe = path_of(3000, "fake");
    let m = format!("tool ({exe}): the words that matter");
    let c = cap_line(&m, 200);
    assert!(c.ends_with("/fake): the words that matter") && c.chars().count() <= 200, "{c}");
    // A line that fits is left whole, its paths too.
    assert_eq!(cap_line(&m, 3100), m);
    // Paths at their shortest and still too long: the end is cut.
    let c = cap_line(&format!("{m} {}", "w ".repeat(500)), 300);
    assert!(c.contains("/fake): the words that matter w w") && c.contains("more characters") && c.chars().count() <= 300, "{c}");
}

#[test]
fn cap_job_keeps_a_hint_and_the_end_of_any_other_message() {
    let exe = path_of(500, "fake");
    let hinted = format!("job: sta ({exe}): is it sta? It printed no banner. It printed: {}", "g ".repeat(500));
    let c = cap_job(&hinted, JOB_CHARS);
    assert!(c.chars().count() <= JOB_CHARS && c.contains("/fake): is it sta? It printed no banner. It printed: g g"), "{c}");
    let other = format!("job: ngspice exited with 1 in {exe} (log tail: {} | LAST LINE)", "t ".repeat(500));
    let c = cap_job(&other, JOB_CHARS);
    assert!(c.chars().count() <= JOB_CHARS && c.starts_with("job: ngspice exited with 1 in /tmp/") && c.ends_with("| LAST LINE)"), "{c}");
    assert!(c.contains("characters left out) ... "), "{c}");
    assert_eq!(cap_job("short", 10), "short");
}

/// The label a characterization job's message begins with (as long as the
/// longest of the kit's cells gives).
const JOB_PREFIX: &str = "sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N: 0, A2_N: 1, B2: 0} (gate-driven by sky130_fd_sc_hd__inv_6): ";

/// A job of a pool that failed with `message`.
fn job(i: usize, message: &str) -> Failed {
    Failed { index: i, label: format!("sky130_fd_sc_hd__a2bb2o_1 B1->X {{}}, chunk {}/4, 21 points", i + 1), message: format!("{JOB_PREFIX}{message}") }
}

/// The worker folders of a run folder `run`, as a pool's summary names them.
fn logs(run: &str) -> String {
    format!("{run}/sim/w0/ .. {run}/sim/w5/")
}

/// A job that failed another way than a tool's hint, its paths in `run`.
fn other(run: &str) -> String {
    format!("deck {run}/sim/w3/char.sp: ngspice exited with 1 in {run}/sim/w3 (log tail: {})", "t ".repeat(300))
}

/// Checks the cuts a hint message `m` of `tool` from `exe` passes, with a run
/// folder `run` as long: the message itself ([`MAX_LINE`]) and the first job
/// of a pool's summary ([`JOB_CHARS`]) after a job's label, each within its
/// limit and keeping the tool's name, the executable's start and file name,
/// the hint with `what` and then `shown`, the start of what the tool wrote.
pub(crate) fn check_every_cut(m: &str, tool: &str, exe: &str, what: &str, shown: &str, run: &str) {
    assert!(m.chars().count() <= MAX_LINE, "{} characters", m.chars().count());
    assert_named(m, tool, exe, what, shown);
    let failed: Vec<Failed> = (0..4).map(|i| job(i, m)).chain([job(4, &other(run))]).collect();
    let s = pool_summary(tool, 9, &failed, &logs(run));
    assert!(s.chars().count() <= MAX_LINE, "{} characters: {s}", s.chars().count());
    assert_named(&s, tool, exe, what, shown);
    assert!(s.contains("; and 3 other jobs failed the same way; job 4 ("), "{s}");
    assert!(s.contains("; their files and logs are in /tmp/folder-0") && s.ends_with("/sim/w5/"), "{s}");
}

/// Checks the cut of a job that failed another way ([`JOB_CHARS`] / 2) on a
/// hint message `m` of `tool` as a pool's jobs give it (a job's label, then
/// the tool and its executable): within the line's limit, it keeps the
/// tool's name, the executable's start and file name and the hint with
/// `what`.
pub(crate) fn check_other_way_cut(m: &str, tool: &str, exe: &str, what: &str, run: &str) {
    let s = pool_summary(tool, 9, &[job(4, &other(run)), job(0, m)], &logs(run));
    assert!(s.chars().count() <= MAX_LINE, "{} characters: {s}", s.chars().count());
    assert!(s.contains("; job 0 (") && s.contains("failed another way: "), "{s}");
    assert_named(&s, tool, exe, what, "");
}

/// What each tool checked by [`unless_own`] was looked for, as its caller
/// words it (src/tools/magic.rs, netgen.rs, sta/runner.rs, liberty_read.rs,
/// yosys.rs).
const MISSING: [(&str, &str); 5] = [
    ("magic", "no Magic banner ('Magic N.N revision ...')"),
    ("netgen", "no Netgen banner ('Netgen N.N ...')"),
    ("sta", "no line of the script it ran (no 'ECLAT' marker line) and no OpenSTA message"),
    ("sta", "no line of the script it ran (no 'ECLAT_LIB_CELLS' line) and no OpenSTA message"),
    ("yosys", "no Yosys banner ('Yosys Open SYnthesis Suite')"),
];

#[test]
fn each_tools_hint_survives_every_cut_whatever_the_paths() {
    for (tool, missing) in MISSING {
        for n in LENGTHS {
            let exe = path_of(n, &format!("fake-{tool}"));
            let m = not_own(tool, &exe, &garbage(), missing);
            let what = format!("printed {missing}");
            check_every_cut(&m, tool, &exe, &what, ". It printed: garbage 0 yyy", &path_of(n, "run"));
            check_other_way_cut(&m, tool, &exe, &what, &path_of(n, "run"));
        }
    }
}
