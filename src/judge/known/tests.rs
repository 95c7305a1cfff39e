//! Unit tests of src/judge/known.rs.

use super::*;

fn row(gate: Gate, kind: &str, item: &str, value: f64, limit: f64) -> GateRow {
    GateRow { gate, kind: kind.into(), item: item.into(), value, limit, pass: value <= limit, detail: format!("detail of {item}") }
}

fn sel(r: GateRow) -> JudgedRow {
    JudgedRow { judged: Judged::Select, row: r }
}

/// A row of the file recording `error` (the figure of arc A's kit-median
/// miss in [`run_rows`] unless changed).
fn known_at(spec: &str, kind: &str, gate: Gate, item: &str, error: f64) -> KnownMiss {
    KnownMiss { spec: spec.into(), kind: kind.into(), item: item.into(), gate, error, run: "eclat run at abc".into(), reason: "why".into() }
}

fn known(spec: &str, kind: &str, gate: Gate, item: &str) -> KnownMiss {
    known_at(spec, kind, gate, item, 0.1001)
}

const A: &str = "cell_a A->X";
const B: &str = "cell_b B->X";

/// The rows of a run: arc A misses the kit median just past its limit, arc
/// B passes just inside; both pass the unseen points.
fn run_rows() -> Vec<JudgedRow> {
    vec![
        sel(row(Gate::KitMedian, "extracted", A, 0.1001, 0.10)),
        sel(row(Gate::Unseen, "extracted", A, 0.01, 0.05)),
        sel(row(Gate::KitMedian, "extracted", B, 0.0999, 0.10)),
        sel(row(Gate::Unseen, "extracted", B, 0.01, 0.05)),
    ]
}

/// The known-miss tolerance, written here again from its sources (not from
/// the constant): README, "Gates and limits", Known misses, and the header of
/// spec/known-misses.toml each say a known miss fails the run when it misses
/// again "with a figure more than 0.00025 away" from its recorded one (the
/// README: the run-to-run spread measured, 0.00019, plus the rounding,
/// 0.00005, rounded up). Each row: the source, its text, the figure.
const TOLERANCE_STATED: [(&str, &str, f64); 2] = [
    ("README.md", include_str!("../../../README.md"), 0.00025),
    ("spec/known-misses.toml", include_str!("../../../spec/known-misses.toml"), 0.00025),
];

/// Every figure `text` states as "figure more than X away", as written (the
/// words of each line, leading comment marks taken off, so a sentence may
/// run over lines).
fn stated_tolerances(text: &str) -> Vec<&str> {
    let words: Vec<&str> = text.lines().flat_map(|l| l.trim_start().trim_start_matches('#').split_whitespace()).collect();
    words.windows(5).filter(|w| w[..3] == ["figure", "more", "than"] && w[4] == "away").map(|w| w[3]).collect()
}

#[test]
fn the_tolerance_is_the_figure_the_readme_and_the_file_state() {
    for (name, text, want) in TOLERANCE_STATED {
        let stated = stated_tolerances(text);
        assert!(!stated.is_empty(), "{name}: states no \"figure more than X away\"");
        for x in stated {
            let x: f64 = x.parse().unwrap_or_else(|e| panic!("{name}: \"{x}\" is no figure: {e}"));
            assert_eq!(x, want, "{name} states {x}, the table {want}");
        }
        let how = if FIGURE_TOLERANCE > want {
            "wider than"
        } else if FIGURE_TOLERANCE < want {
            "tighter than"
        } else {
            "not a number; it must be"
        };
        assert!(FIGURE_TOLERANCE == want, "FIGURE_TOLERANCE = {FIGURE_TOLERANCE}: {how} {name}'s figure {want}");
    }
}

#[test]
fn the_embedded_file_parses() {
    KnownFile::embedded().unwrap();
}

#[test]
fn a_select_miss_on_the_file_does_not_fail_the_run() {
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A)], test_miss: vec![] };
    let v = judge(&f, "ci", &run_rows(), false);
    assert!(v.failures().is_empty(), "{:?}", v.failures());
    assert!(matches!(v.listed[0].outcome, Outcome::Missed { value, .. } if value == 0.1001));
}

#[test]
fn a_select_miss_not_on_the_file_fails_the_run() {
    // The file is empty, or lists the miss for another spec, another kind or
    // another gate: each time the one miss among four rows is new.
    for f in [
        KnownFile::default(),
        KnownFile { miss: vec![known("eclat", "extracted", Gate::KitMedian, A)], test_miss: vec![] },
        KnownFile { miss: vec![known("ci", "plain", Gate::KitMedian, A)], test_miss: vec![] },
        KnownFile { miss: vec![known("ci", "extracted", Gate::Unseen, A)], test_miss: vec![] },
    ] {
        let v = judge(&f, "ci", &run_rows(), false);
        assert_eq!(v.new_misses.len(), 1, "{f:?}");
        assert_eq!(v.new_misses[0].item, A);
        assert!(v.failures().iter().any(|l| l.starts_with("NEW MISS") && l.contains(A)), "{:?}", v.failures());
    }
}

#[test]
fn a_known_miss_that_passes_fails_the_run_until_removed() {
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A), known("ci", "extracted", Gate::KitMedian, B)], test_miss: vec![] };
    let v = judge(&f, "ci", &run_rows(), false);
    let fl = v.failures();
    assert_eq!(fl.len(), 1, "{fl:?}");
    assert!(fl[0].starts_with("KNOWN MISS NOW PASSES") && fl[0].contains(B), "{fl:?}");
    // Removed from the file, the run passes.
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A)], test_miss: vec![] };
    assert!(judge(&f, "ci", &run_rows(), false).failures().is_empty());
}

#[test]
fn rows_judged_on_the_written_files_are_not_this_files() {
    // A written-stage miss fails the run by itself (results::misses); it is
    // no new miss here, and a written-stage pass does not make a known miss
    // pass.
    let mut rows = run_rows();
    rows.push(JudgedRow { judged: Judged::Written, row: row(Gate::KitMedian, "extracted", B, 0.2, 0.10) });
    rows.push(JudgedRow { judged: Judged::Written, row: row(Gate::KitMedian, "extracted", A, 0.01, 0.10) });
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A)], test_miss: vec![] };
    let v = judge(&f, "ci", &rows, false);
    assert!(v.failures().is_empty(), "{:?}", v.failures());
}

#[test]
fn a_row_not_judged_fails_a_whole_run_only() {
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A), known("ci", "extracted", Gate::Unseen, "cell_c C->X")], test_miss: vec![] };
    let whole = judge(&f, "ci", &run_rows(), false);
    assert_eq!(whole.failures().len(), 1);
    assert!(whole.failures()[0].contains("NOT JUDGED") && whole.failures()[0].contains("cell_c C->X"));
    let partial = judge(&f, "ci", &run_rows(), true);
    assert!(partial.failures().is_empty(), "{:?}", partial.failures());
    assert_eq!(partial.listed[1].outcome, Outcome::NotJudged);
}

#[test]
fn the_rows_of_another_spec_are_not_judged() {
    let f = KnownFile { miss: vec![known("ci", "extracted", Gate::KitMedian, A), known("eclat", "extracted", Gate::KitMedian, B)], test_miss: vec![] };
    let v = judge(&f, "ci", &run_rows(), false);
    assert_eq!(v.listed.len(), 1);
    assert!(v.failures().is_empty());
}

#[test]
fn a_pin_capacitance_miss_is_judged_like_an_arc() {
    let item = "cell_b A capacitance";
    let rows = vec![sel(row(Gate::IndependentCap, "plain", item, 0.111, 0.10))];
    assert_eq!(judge(&KnownFile::default(), "eclat", &rows, false).new_misses.len(), 1);
    let f = KnownFile { miss: vec![known_at("eclat", "plain", Gate::IndependentCap, item, 0.111)], test_miss: vec![] };
    assert!(judge(&f, "eclat", &rows, false).failures().is_empty());
}

#[test]
fn the_list_gives_this_runs_figure_beside_the_files() {
    let f = KnownFile {
        miss: vec![known("ci", "extracted", Gate::KitMedian, A), known("ci", "extracted", Gate::KitMedian, B)],
        test_miss: vec![TestMiss { test: "t".into(), item: "i".into(), figure: "7%".into(), run: "r".into(), reason: "why".into() }],
    };
    let v = judge(&f, "ci", &run_rows(), false);
    let rows = unmet_rows(&v, &f);
    assert_eq!(rows.len(), 3);
    assert_eq!(rows[0].what, "known miss");
    assert!(rows[0].why.contains("this run 0.1001") && rows[0].why.contains("recorded 0.1001"), "{:?}", rows[0]);
    assert_eq!(rows[1].what, "known miss now passes");
    assert!(rows[1].why.contains("this run 0.0999"), "{:?}", rows[1]);
    assert_eq!(rows[2].what, "listed test miss");
    let new = judge(&KnownFile::default(), "ci", &run_rows(), false);
    let rows = unmet_rows(&new, &KnownFile::default());
    assert_eq!(rows.len(), 1);
    assert_eq!(rows[0].what, "new miss");
    assert!(rows[0].why.contains("0.1001"));
}

/// Each gate the file holds, with a run figure past its limit: a recorded
/// figure just inside the tolerance of 0.00025 (0.00024 away), on either side,
/// is the known miss; one just past it (0.00026 away), worse or better, fails
/// the run naming the item, the gate, both figures and the tolerance. The
/// moves are literal numbers, not computed from [`FIGURE_TOLERANCE`].
#[test]
fn a_known_miss_whose_figure_moved_past_the_tolerance_fails_either_way() {
    let item = "cell_a A->X";
    for (gate, value, limit) in [(Gate::KitMedian, 0.3694, 0.25), (Gate::Unseen, 0.0618, 0.05), (Gate::IndependentCap, 0.1106, 0.10)] {
        let rows = vec![sel(row(gate, "plain", item, value, limit))];
        let at = |error: f64| judge(&KnownFile { miss: vec![known_at("ci", "plain", gate, item, error)], test_miss: vec![] }, "ci", &rows, false);
        let (inside, past) = (0.00024, 0.00026);
        for error in [value - inside, value + inside, value] {
            let v = at(error);
            assert!(v.failures().is_empty(), "{gate:?} recorded {error}: {:?}", v.failures());
            assert!(matches!(v.listed[0].outcome, Outcome::Missed { .. }), "{gate:?} recorded {error}");
        }
        // Recorded below this run's figure: the miss got worse; above it:
        // better, but still a miss.
        for (error, way) in [(value - past, "worse"), (value + past, "better")] {
            let v = at(error);
            assert!(matches!(v.listed[0].outcome, Outcome::Moved { .. }), "{gate:?} recorded {error}");
            let fl = v.failures();
            assert_eq!(fl.len(), 1, "{gate:?} recorded {error}: {fl:?}");
            let l = &fl[0];
            for want in ["KNOWN MISS MOVED", way, gate.name(), item, &format!("recorded {error:.6}"), &format!("this run {value:.6}"), "tolerance 0.00025"] {
                assert!(l.contains(want), "{gate:?} recorded {error}: want {want}: {l}");
            }
            assert!(v.new_misses.is_empty());
        }
    }
}

/// One listed item whose figure moved among several that stay put: the one
/// fails, the rest are known misses.
#[test]
fn one_moved_known_miss_among_several_fails_alone() {
    let items = ["cell_a A->X", "cell_a B->X", "cell_b A->X", "cell_c C->X"];
    let rows: Vec<JudgedRow> = items.iter().enumerate().map(|(i, it)| sel(row(Gate::Unseen, "plain", it, 0.06 + 0.001 * i as f64, 0.05))).collect();
    let file = |moved: usize| KnownFile {
        miss: items
            .iter()
            .enumerate()
            .map(|(i, it)| known_at("ci", "plain", Gate::Unseen, it, 0.06 + 0.001 * i as f64 - if i == moved { 2.0 * FIGURE_TOLERANCE } else { 0.0 }))
            .collect(),
        test_miss: vec![],
    };
    for moved in 0..items.len() {
        let v = judge(&file(moved), "ci", &rows, false);
        let fl = v.failures();
        assert_eq!(fl.len(), 1, "{fl:?}");
        assert!(fl[0].contains("KNOWN MISS MOVED") && fl[0].contains(&format!("{} ci:", items[moved])), "{fl:?}");
        for (i, l) in v.listed.iter().enumerate() {
            assert_eq!(matches!(l.outcome, Outcome::Moved { .. }), i == moved, "{i}: {:?}", l.outcome);
        }
        let un = unmet_rows(&v, &file(moved));
        assert_eq!(un.iter().filter(|u| u.what == "known miss moved").count(), 1, "{un:?}");
        assert!(un[moved].what == "known miss moved" && un[moved].why.contains("past the tolerance"), "{:?}", un[moved]);
        assert_eq!(un.iter().filter(|u| u.what == "known miss").count(), items.len() - 1);
    }
    assert!(judge(&file(usize::MAX), "ci", &rows, false).failures().is_empty());
}

const GOOD: &str = r#"
[[miss]]
spec = "ci"
kind = "plain"
item = "cell_a A->X"
gate = "unseen_points"
error = 0.061
run = "eclat run --spec spec/ci.toml at abc"
reason = "coarse grid"
"#;

#[test]
fn the_file_is_checked_on_reading() {
    let f = KnownFile::parse(GOOD).unwrap();
    assert_eq!(f.miss[0].gate, Gate::Unseen);
    let bad = [
        (GOOD.replace("reason = \"coarse grid\"", "reason = \" \""), "reason is empty"),
        (GOOD.replace("spec = \"ci\"", "spec = \"\""), "spec is empty"),
        (GOOD.replace("run = \"eclat run --spec spec/ci.toml at abc\"", "run = \"\""), "run is empty"),
        (GOOD.replace("gate = \"unseen_points\"", "gate = \"timed_path\""), "leaves no item out"),
        (GOOD.replace("gate = \"unseen_points\"", "gate = \"unseen\""), "unknown variant"),
        (GOOD.replace("error = 0.061", "error = nan"), "not a finite figure"),
        (GOOD.replace("error = 0.061", "error = \"6%\""), "invalid type"),
        (GOOD.replace("error = 0.061\n", ""), "missing field `error`"),
        (format!("{GOOD}figure = 1\n"), "unknown field"),
        (format!("{GOOD}{GOOD}"), "given twice"),
        (GOOD.replace("[[miss]]", "[[miss"), "known misses"),
    ];
    for (text, want) in bad {
        let e = KnownFile::parse(&text).unwrap_err();
        assert!(e.contains(want), "want {want}: {e}");
    }
    let t = "[[test_miss]]\ntest = \"t\"\nitem = \"i\"\nfigure = \"\"\nrun = \"r\"\nreason = \"x\"\n";
    assert!(KnownFile::parse(t).unwrap_err().contains("figure is empty"));
}
