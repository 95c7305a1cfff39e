//! The markdown report of a run: what the run did not run (a partial run), the
//! command, commit and overrides that made it, per arc and netlist kind the kit
//! median and the worst unseen-point error, the independent checks, which
//! paths each written library can time, the path errors stage by stage, the
//! step check (run counts, the largest changes per kind and table, its cost),
//! ABC's warnings, what was left out, and the stage times.

mod accuracy;
mod progress;

use crate::judge::gate::Gate;
use crate::judge::step::{self, EntryChange, GroupChange};
use crate::results::{Judged, LibraryResult, PathResult, RunResult, StepCheck};
use crate::spec::Spec;
use std::fmt::Write as _;

fn pct(x: f64) -> String {
    format!("{:+.1}%", 100.0 * x)
}

/// The partial-run notice: what the run did not run (empty for a whole run).
fn partial_notice(res: &RunResult) -> String {
    let mut s = String::new();
    if res.is_partial() {
        let _ = writeln!(s, "**PARTIAL RUN.** This run did not run these stages and gates; its verdict covers only what ran, and it cannot be published:
");
        for n in &res.not_run {
            let _ = writeln!(s, "- {n}");
        }
        let _ = writeln!(s);
    }
    s
}

/// The libraries' notices: each kind that wrote no library, and each written
/// library that cannot time the spine (empty when every library can).
fn library_notice(res: &RunResult) -> String {
    let mut s = String::new();
    for n in crate::results::library_notices(res) {
        let _ = writeln!(s, "**{n}.**\n");
    }
    s
}

/// Where the run came from: command, commit, start time, overrides.
fn provenance(res: &RunResult) -> String {
    let p = &res.provenance;
    let overrides = if p.overrides.is_empty() {
        "none (tools found on PATH, templates from the source tree's templates/)".to_string()
    } else {
        p.overrides.iter().map(|o| format!("`{o}`")).collect::<Vec<_>>().join(", ")
    };
    format!("Made by {}, started {} UTC. Overrides in force (ECLAT_<TOOL>, ECLAT_TEMPLATES): {overrides}.\n\n", p.line(), p.started)
}

/// Which paths of the spine a library can time, and what it lacks.
fn timing_coverage(lib: &LibraryResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "\nPaths {} can time in OpenSTA, from the arcs it holds (read back): OpenSTA drops a path through a missing arc without a warning (\"No paths found\").\n", lib.library);
    let _ = writeln!(s, "| path | can time | needs | lacks |");
    let _ = writeln!(s, "|---|---|---|---|");
    for p in &lib.timing {
        let _ = writeln!(s, "| {} | {} | {} | {} |", p.path, if p.can_time() { "yes" } else { "NO" }, p.needs.join(", "), if p.missing.is_empty() { "-".to_string() } else { p.missing.join(", ") });
    }
    if lib.timing.is_empty() {
        let _ = writeln!(s, "| (no path judged) | NO | | |");
    }
    let _ = writeln!(
        s,
        "\n{}",
        if lib.times_spine() {
            format!("{} can time the spine's clock paths and data path; publishing copies it to samples/.", lib.library)
        } else {
            format!("{} CANNOT time the spine: publishing leaves it out of samples/ (and removes a stale copy) and says why in samples/README.md.", lib.library)
        }
    );
    s
}

/// What the SDF arrival check checks.
pub const SDF_ROUND_TRIP: &str = "The SDF arrival check (gate sdf_arrival) compares OpenSTA, reading an SDF written from this same ngspice run, with that run: it checks the SDF's writing and reading (a round trip), not the models.";

/// ABC's warnings in the Yosys mapping check of each library mapped, or why
/// there are none.
fn abc_warnings(res: &RunResult) -> String {
    let mut s = String::from("## Yosys mapping check: ABC's warnings\n\n");
    match &res.abc_warnings {
        None => s.push_str("The Yosys mapping check did not run in this run.\n\n"),
        Some(libs) if libs.is_empty() => s.push_str("The Yosys mapping check mapped no library in this run.\n\n"),
        Some(libs) => {
            s.push_str("Kept from each library's mapping log (yosys_map/LIBRARY/map.log) as printed, with the machine's folders written as $TMPDIR, $PDK_ROOT or relative to the repository; they do not fail the check (the ABC cache fallback warnings are accepted only in an ABC pass that maps nothing):\n\n");
            for (lib, w) in libs {
                if w.is_empty() {
                    let _ = writeln!(s, "- {lib} (yosys_map/{lib}/map.log): no ABC warning");
                    continue;
                }
                let _ = writeln!(s, "- {lib} (yosys_map/{lib}/map.log):");
                for l in w {
                    let _ = writeln!(s, "  - {l}");
                }
            }
            s.push('\n');
        }
    }
    s
}

/// One kind's arc table: kit median (the worst table's, with every table's and the median over all entries beside it) and the worst unseen-point error of each arc judged before writing, and whether it was written.
fn arc_table(res: &RunResult, lib: &LibraryResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "## {} netlists: library {}\n", lib.kind, lib.library);
    let _ = writeln!(s, "Kit median: each of the arc's tables (cell_rise, cell_fall, rise_transition, fall_transition) against the kit's table of the same kind at the grid points; each table's median |error| is held to the limit, and the arc's timing_sense must be the kit's. The kit median column gives the worst table's median; the next column names the tables past the limit and gives each table's median |error| with the median of the signed error (+ where Eclat's model is slower or larger than the kit's), and the median |error| over all entries of the four tables together (reported, not gated). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.\n");
    let _ = writeln!(s, "| arc | kit median (worst table) | per table, all entries | unseen worst | at | written |");
    let _ = writeln!(s, "|---|---|---|---|---|---|");
    let sel: Vec<_> = res
        .gates
        .iter()
        .filter(|g| g.judged == Judged::Select && g.row.kind == lib.kind)
        .filter(|g| matches!(g.row.gate, Gate::KitMedian | Gate::Unseen))
        .collect();
    let mut items: Vec<String> = Vec::new();
    for g in &sel {
        if !items.contains(&g.row.item) {
            items.push(g.row.item.clone());
        }
    }
    for item in &items {
        let km = sel.iter().find(|g| &g.row.item == item && g.row.gate == Gate::KitMedian);
        let un = sel.iter().find(|g| &g.row.item == item && g.row.gate == Gate::Unseen);
        let written = lib.arcs_written.contains(item);
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} |",
            item,
            km.map(|g| format!("{:.1}% {}", 100.0 * g.row.value, if g.row.pass { "pass" } else { "MISS" })).unwrap_or("-".into()),
            km.map(|g| g.row.detail.clone()).unwrap_or_default(),
            un.map(|g| format!("{:.2}% {}", 100.0 * g.row.value, if g.row.pass { "pass" } else { "MISS" })).unwrap_or("-".into()),
            un.map(|g| g.row.detail.split(';').next().unwrap_or("").to_string()).unwrap_or_default(),
            if written { "yes" } else { "left out" }
        );
    }
    s
}

/// One kind's pin capacitance table: the written entries read back against the independent run (gated) and against the kit's (reported).
fn pin_table(res: &RunResult, lib: &LibraryResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "\nPin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).\n");
    let _ = writeln!(s, "| pin | independent run | detail | rise vs kit | fall vs kit |");
    let _ = writeln!(s, "|---|---|---|---|---|");
    for g in res.gates.iter().filter(|g| g.judged == Judged::Written && g.row.kind == lib.kind && g.row.gate == Gate::IndependentCap) {
        let kc = lib.kit_caps.iter().find(|k| format!("{} capacitance", k.0) == g.row.item);
        let _ = writeln!(
            s,
            "| {} | {:.1}% {} | {} | {} | {} |",
            g.row.item,
            100.0 * g.row.value,
            if g.row.pass { "pass" } else { "MISS" },
            g.row.detail,
            kc.map(|k| pct((k.1 - k.2) / k.2)).unwrap_or("-".into()),
            kc.map(|k| pct((k.3 - k.4) / k.4)).unwrap_or("-".into())
        );
    }
    s
}

/// One kind's tightness table: each planted change of each written arc and whether the unseen-points comparison catches it.
fn tightness_table(lib: &LibraryResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "\nTightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.\n");
    let _ = writeln!(s, "| arc | change | worst error | caught |");
    let _ = writeln!(s, "|---|---|---|---|");
    for (a, m, w, c) in &lib.tightness {
        let _ = writeln!(s, "| {a} | {m} | {:.1}% | {} |", 100.0 * w, if *c { "yes" } else { "NO" });
    }
    s
}

/// One kind's section: its arc, pin and tightness tables, what was left out and which paths the library can time.
fn library_section(res: &RunResult, lib: &LibraryResult) -> String {
    let mut s = String::new();
    s.push_str(&arc_table(res, lib));
    if let Some(why) = &lib.not_written {
        let _ = writeln!(s, "\nNO LIBRARY WRITTEN: {} was not written ({why}); no gate ran on written files of this kind, and no tool read it.", lib.library);
    }
    s.push_str(&pin_table(res, lib));
    s.push_str(&tightness_table(lib));
    if !lib.left_out.is_empty() {
        let _ = writeln!(s, "\nLeft out of {}:\n", lib.library);
        for l in &lib.left_out {
            let _ = writeln!(s, "- {l}");
        }
    }
    s.push_str(&timing_coverage(lib));
    let _ = writeln!(s);
    s
}

/// The spine path's summary: whole-path arrivals against ngspice per library, path_delay and edge, and the SDF round trip.
fn path_summary(spec: &Spec, p: &PathResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "## Spine path\n");
    let _ = writeln!(s, "ngspice simulates the path with the {} netlists and the same R and C elements as the SPEF; OpenSTA times it with the kit Liberty and with Eclat's, clock paths expanded. CRPR common point: {}.\n", spec.sample.netlist_kinds[0], p.crpr_common_point);
    let _ = writeln!(s, "| library | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | error |");
    let _ = writeln!(s, "|---|---|---|---|---|---|");
    for c in &p.compares {
        let _ = writeln!(s, "| {} | {} | {} | {:.4} | {:.4} | {} |", c.library, c.path_delay, c.end_edge.word(), c.sta_arrival, c.spice_arrival, pct((c.sta_arrival - c.spice_arrival) / c.spice_arrival));
    }
    s.push_str(&port_drive_table(spec, p));
    let _ = writeln!(s, "\n{SDF_ROUND_TRIP}\n");
    let _ = writeln!(s, "| SDF | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | difference |");
    let _ = writeln!(s, "|---|---|---|---|---|---|");
    for (e, a) in &p.sdf_arrival {
        let sp = p.spice_arrival.iter().find(|x| x.0 == *e).map(|x| x.1).unwrap_or(f64::NAN);
        let _ = writeln!(s, "| Eclat SDF | max | {} | {:.5} | {:.5} | {:.3} ps |", e.word(), a, sp, 1000.0 * (a - sp));
    }
    s.push('\n');
    s
}

/// The ports of the path run: for each switching port and edge, the tuned
/// capacitor, the target (the SDC input_transition), the slew measured in the
/// path run and its miss; the tuned edge is held to
/// sample.input.slew_tolerance, the other is reported only.
fn port_drive_table(spec: &Spec, p: &PathResult) -> String {
    let mut s = String::new();
    if p.port_drive.is_empty() {
        return s;
    }
    let _ = writeln!(s, "\nThe switching ports (clock and data) are driven in ngspice through the pre-driver {} with a capacitor on each port's net, tuned in the path's session (bisection) so that the port's slew on the tuned edge is the SDC input_transition, as OpenSTA reads it; the measured slew of a tuned edge must lie within {}% of it (sample.input.slew_tolerance). The other edge runs with the same capacitor and is reported only.\n", spec.sample.input.predriver.join(" -> "), 100.0 * spec.sample.input.slew_tolerance);
    let _ = writeln!(s, "| port | edge | tuned | target ns | capacitor pF | ngspice slew ns | miss |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for r in &p.port_drive {
        let _ = writeln!(s, "| {} | {} | {} | {:.4} | {:.5} | {:.5} | {:+.3}% |", r.port, r.edge.word(), if r.tuned { "yes" } else { "no" }, r.target_ns, r.cx_pf, r.slew_ns, 100.0 * r.miss);
    }
    s
}

/// The spine path stage by stage for each max path: delay and slew of each stage, OpenSTA against ngspice, and the capture clock from the common point.
fn path_stages(p: &PathResult) -> String {
    let mut s = String::new();
    for c in p.compares.iter().filter(|c| c.path_delay == "max") {
        let _ = writeln!(s, "\n### {} Liberty, max path, {} at D: stage by stage\n", c.library, c.end_edge.word());
        let _ = writeln!(s, "| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |");
        let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|");
        for r in c.stages.iter().chain(c.capture_clock.iter().map(|r| r)) {
            let _ = writeln!(s, "| {} | {} {} | {} | {:.4} | {:.4} | {:+.1} | {:.4} | {:.4} | {} |", r.from, r.to, r.edge.word(), r.stage, r.sta_delay, r.spice_delay, 1000.0 * r.delay_err(), r.sta_slew, r.spice_slew, pct(r.slew_rel()));
        }
        let _ = writeln!(s, "\nCapture clock from the common point: OpenSTA {:.4} ns, ngspice {:.4} ns.",
            c.capture_clock.last().map(|r| r.sta_arrival).unwrap_or(f64::NAN),
            c.capture_clock.last().map(|r| r.spice_arrival).unwrap_or(f64::NAN));
    }
    let _ = writeln!(s);
    s
}

/// A change in the unit a reader expects: fF for a capacitance (pF values),
/// ps for a time (ns values), with its relative size.
fn change_text(table: &str, e: &EntryChange) -> String {
    if table == step::CAPACITANCE {
        format!("{:+.4} fF ({:+.3}%)", 1000.0 * e.change(), 100.0 * e.rel())
    } else {
        format!("{:+.3} ps ({:+.3}%)", 1000.0 * e.change(), 100.0 * e.rel())
    }
}

/// The step rule and the check's bounds, from the spec.
fn step_rule(spec: &Spec) -> String {
    let sm = &spec.sample;
    let sc = &sm.step_check;
    let (slack, share) = (step::RULE_SLACK, step::FLOOR_SHARE);
    format!(
        "The step rule (spec [sample]): characterization's maximum step is at most {} of the fastest edge counted at a point (its input ramps, the output transitions measured there, and {} ps standing in for the cell's internal edges, which the decks do not measure), never below {} ps; each point's first step is chosen up front, {} of the rule's step from the output transition measured at the point before it (the decks run a session's points by load, then slew), and a point is run again with a smaller step only while its step breaks the rule. The pin capacitance runs take a fixed step of {} of the faster of their input ramps, the direct runs at unseen points {} of the faster of their input ramps and 10 ps. The step check runs every characterization session again at {grid} grid points a cell (the spec's slew and load indices, crossed), and the direct runs at {unseen} of each cell's unseen points (its unseen indices), with those fractions and the floor divided by {}, and holds each value to max({}%, {} ps) (tables), {}% (pin capacitances: an absolute part in ns does not apply to pF) and max({}%, {} ps) (direct runs: every delay and transition of every output crossing). Every run is compared, written to a library or left out; a value past its bound misses gate step_convergence (tables, pin capacitances) or step_convergence_direct, judged with the written files' rows. The independent capacitance runs take a fixed step of their own (no rule) and are not run again. The steps the check's sessions ran at are read from their records first: each characterization point's at most {slack} times the run's own rule so divided at the fastest edge that point counted, and at least {share} of the divided floor; each capacitance session's and direct run's fixed step the run's own so divided. A session that ran at another step stops the run (the check would compare nothing); the checks below give per kind the points read and how far their steps lay from the run's own at the same points.\n\n",
        sm.max_step_fraction,
        1000.0 * sm.internal_edge_ns,
        1000.0 * sm.min_max_step_ns,
        crate::sim::characterize::AHEAD_SHARE,
        sm.cap_step_fraction,
        sm.direct_step_fraction,
        sc.divide,
        100.0 * sc.table_rel,
        1000.0 * sc.table_abs_ns,
        100.0 * sc.table_rel,
        100.0 * sc.direct_rel,
        1000.0 * sc.direct_abs_ns,
        grid = sc.slew_indices.len() * sc.load_indices.len(),
        unseen = sc.unseen_indices.len()
    )
}

/// The largest figures of a set of groups, one line (or a note that there
/// are none).
fn largest_line(what: &str, groups: &[&GroupChange]) -> String {
    let Some(sm) = step::summary(groups.iter().copied()) else {
        return format!("- {what}: nothing compared.\n");
    };
    let table_of = |item: &str| groups.iter().find(|g| g.item == item).map(|g| g.table.clone()).unwrap_or_default();
    format!(
        "- {what}: {} of {} values past the bound; largest change {} at {} {}; largest relative change {} at {} {}; nearest the bound {:.2} of it at {} {}.\n",
        sm.past,
        sm.entries,
        change_text(&table_of(&sm.largest.0), &sm.largest.1),
        sm.largest.0,
        sm.largest.1.at,
        change_text(&table_of(&sm.largest_rel.0), &sm.largest_rel.1),
        sm.largest_rel.0,
        sm.largest_rel.1.at,
        sm.worst.1.ratio(),
        sm.worst.0,
        sm.worst.1.at
    )
}

/// One kind's step check: run counts, the largest change per table kind, and
/// every group.
fn step_kind(sc: &StepCheck) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "\n### {} netlists\n", sc.kind);
    let _ = writeln!(s, "Transient runs of the characterization sessions (a repeat is a run of a point past its first):\n");
    let _ = writeln!(s, "| sessions | points | runs | repeats | points, step check | runs, step check | repeats, step check |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for c in &sc.counts {
        let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} | {} |", c.session, c.points, c.runs, c.repeats(), c.check_points, c.check_runs, c.check_repeats());
    }
    let _ = writeln!(s, "\nLargest change per table kind (over every arc and side state), when the step is made finer:\n");
    let _ = writeln!(s, "| table | groups | values | past the bound | largest change | at | largest relative change | at | nearest the bound |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|");
    let mut tables: Vec<&str> = Vec::new();
    for g in &sc.groups {
        if !tables.contains(&g.table.as_str()) {
            tables.push(&g.table);
        }
    }
    for t in tables {
        let Some(sm) = step::summary(sc.groups.iter().filter(|g| g.table == t)) else { continue };
        let _ = writeln!(
            s,
            "| {t} | {} | {} | {} | {} | {} {} | {} | {} {} | {:.2} |",
            sm.groups,
            sm.entries,
            sm.past,
            change_text(t, &sm.largest.1),
            sm.largest.0,
            sm.largest.1.at,
            change_text(t, &sm.largest_rel.1),
            sm.largest_rel.0,
            sm.largest_rel.1.at,
            sm.worst.1.ratio()
        );
    }
    let _ = writeln!(s, "\nEvery group (nearest the bound: the value's |change| over its bound, past above 1):\n");
    let _ = writeln!(s, "| group | values | past | largest change | at | nearest the bound | at |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for g in &sc.groups {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {:.2} | {} |",
            g.item,
            g.entries,
            g.past,
            change_text(&g.table, &g.largest),
            g.largest.at,
            g.worst.ratio(),
            g.worst.at
        );
    }
    s
}

/// The step check section: the rule, the largest figures over the run, the
/// cost, and each kind's tables.
fn step_section(spec: &Spec, res: &RunResult) -> String {
    let mut s = String::from("## Step check\n\n");
    if res.step_checks.is_empty() {
        s.push_str("The step check did not run in this run.\n\n");
        return s;
    }
    s.push_str(&step_rule(spec));
    let all: Vec<&GroupChange> = res.step_checks.iter().flat_map(|c| c.groups.iter()).collect();
    let tables: Vec<&GroupChange> = all.iter().copied().filter(|g| g.table != step::CAPACITANCE && g.table != step::DIRECT).collect();
    let caps: Vec<&GroupChange> = all.iter().copied().filter(|g| g.table == step::CAPACITANCE).collect();
    let direct: Vec<&GroupChange> = all.iter().copied().filter(|g| g.table == step::DIRECT).collect();
    s.push_str("Step-convergence figures of this run (every netlist kind):\n\n");
    s.push_str(&largest_line("tables", &tables));
    s.push_str(&largest_line("pin capacitances", &caps));
    s.push_str(&largest_line("direct runs at unseen points", &direct));
    if let Some(b) = &res.pool_busy {
        let _ = writeln!(
            s,
            "\nCost: the run's own ngspice sessions ({}) took {:.1} s of session time, the step check's ({}) {:.1} s, {:.2} times as much (session wall times summed over the pool's workers).",
            b.sessions,
            b.seconds,
            b.check_sessions,
            b.check_seconds,
            if b.seconds > 0.0 { b.check_seconds / b.seconds } else { f64::NAN }
        );
    }
    for sc in &res.step_checks {
        s.push_str(&step_kind(sc));
    }
    s.push('\n');
    s
}

/// The file of known misses against this run: each known miss of the run's
/// spec with this run's figure beside the recorded one, each new miss, each
/// known miss that now passes and each whose figure moved past the tolerance
/// (all three fail the run).
fn known_section(res: &RunResult) -> String {
    use crate::judge::known::Outcome;
    let mut s = String::from("## Known misses (spec/known-misses.toml)\n\n");
    let Some(k) = &res.known else {
        s.push_str("Not judged: the run stopped before its gates.\n\n");
        return s;
    };
    let _ = writeln!(
        s,
        "Every select-stage miss must be on the file for spec `{}`, and every row of the file for that spec must miss again with its recorded figure, within {} either way; a new miss, a known miss that passes or one whose figure moved past that tolerance fails the run (exit 3). {} rows of the file for this spec, {} new misses.\n",
        k.spec,
        crate::judge::known::FIGURE_TOLERANCE,
        k.listed.len(),
        k.new_misses.len()
    );
    if k.listed.is_empty() && k.new_misses.is_empty() {
        return s;
    }
    let _ = writeln!(s, "| item | kind | gate | this run | limit | recorded | verdict |\n|---|---|---|---|---|---|---|");
    for l in &k.listed {
        let m = &l.known;
        let (this, limit, verdict) = match &l.outcome {
            Outcome::Missed { value, limit, .. } => (format!("{value:.4}"), format!("{limit}"), "known miss".to_string()),
            Outcome::Moved { value, limit, .. } => (
                format!("{value:.4}"),
                format!("{limit}"),
                format!("MOVED {:+.4} from the recorded figure, past the tolerance {}: update its row (fails the run)", value - m.error, crate::judge::known::FIGURE_TOLERANCE),
            ),
            Outcome::NowPasses { value, limit } => (format!("{value:.4}"), format!("{limit}"), "NOW PASSES: remove it from the file (fails the run)".to_string()),
            Outcome::NotJudged => ("not judged".into(), "".into(), if k.partial { "not judged (partial run)".into() } else { "NOT JUDGED by a whole run (fails the run)".into() }),
        };
        let _ = writeln!(s, "| {} | {} | {} | {this} | {limit} | {:.4} ({}) | {verdict} |", m.item, m.kind, m.gate.name(), m.error, m.run);
    }
    for r in &k.new_misses {
        let _ = writeln!(s, "| {} | {} | {} | {:.4} | {} | | NEW MISS (fails the run) |", r.item, r.kind, r.gate.name(), r.value, r.limit);
    }
    s.push('\n');
    s
}

/// The report as markdown.
pub fn markdown(spec: &Spec, res: &RunResult) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Eclat run report: {} at {}\n", spec.kit.library, spec.corner.name);
    s.push_str(&partial_notice(res));
    s.push_str(&library_notice(res));
    s.push_str(&provenance(res));
    let _ = writeln!(s, "Every number below comes from that run's own ngspice, OpenSTA, Magic, Netgen and Yosys runs; the kit Liberty ({}) is the reference compared with.\n", spec.corner.liberty.rsplit('/').next().unwrap_or(""));
    let misses = crate::results::misses(res);
    let known_fail = res.known.as_ref().map(|k| k.failures().len());
    let _ = writeln!(
        s,
        "Verdict: {} gate rows judged on the written files, {} missed{}. {} items left out of the written libraries (on the list of unmet figures); against the file of known misses: {}.\n",
        res.gates.iter().filter(|g| g.judged == Judged::Written).count(),
        misses.len(),
        if res.is_partial() { " (a PARTIAL run: see above)" } else { "" },
        res.left_out.len(),
        match known_fail {
            None => "not judged".to_string(),
            Some(0) => "every select-stage miss is known and every known miss missed again with its recorded figure".to_string(),
            Some(n) => format!("{n} failures (see Known misses)"),
        }
    );
    let _ = writeln!(s, "Limits (spec `{}`): kit median of each table {}% extracted, {}% plain; unseen points max({}%, {} ps); timed path {}%; SDF arrival {} ps; written pin capacitance against an independent run {}%; step convergence (step divided by {}) max({}%, {} ps) for tables ({}% for pin capacitances), max({}%, {} ps) for the direct runs.\n",
        spec.name, 100.0 * spec.limits.kit_median_extracted, 100.0 * spec.limits.kit_median_plain,
        100.0 * spec.limits.unseen_rel, 1000.0 * spec.limits.unseen_abs_ns, 100.0 * spec.limits.timed_path, 1000.0 * spec.limits.sdf_arrival_ns,
        100.0 * spec.limits.independent_cap,
        spec.sample.step_check.divide, 100.0 * spec.sample.step_check.table_rel, 1000.0 * spec.sample.step_check.table_abs_ns,
        100.0 * spec.sample.step_check.table_rel, 100.0 * spec.sample.step_check.direct_rel, 1000.0 * spec.sample.step_check.direct_abs_ns);

    s.push_str(&known_section(res));
    s.push_str(&accuracy::goals_section(spec, res));
    for lib in &res.libraries {
        s.push_str(&library_section(res, lib));
    }
    s.push_str(&accuracy::stress_section(res));
    s.push_str(&accuracy::drive_section(spec, res));
    s.push_str(&accuracy::kit_medians(spec, res));
    if let Some(p) = &res.path {
        s.push_str(&path_summary(spec, p));
        s.push_str(&accuracy::path_side_by_side(p));
        s.push_str(&path_stages(p));
    }
    s.push_str(&step_section(spec, res));
    s.push_str(&abc_warnings(res));
    let _ = writeln!(s, "## Gate rows on the written files (tightness rows are in the tables above; step_convergence rows that pass are in the step check's tables)\n");
    let listed = |g: &Gate, pass: bool| match g {
        Gate::Tightness => false,
        Gate::StepConvergence | Gate::StepConvergenceDirect => !pass,
        _ => true,
    };
    for g in res.gates.iter().filter(|g| g.judged == Judged::Written && listed(&g.row.gate, g.row.pass)) {
        let _ = writeln!(s, "- {}", g.row.line());
    }
    let _ = writeln!(s, "\n## Other checks that ran and passed\n");
    for c in &res.checks {
        let _ = writeln!(s, "- {c}");
    }
    s.push_str(&progress::progress_section(res));
    let _ = writeln!(s, "\n## Stage wall and CPU times\n");
    let _ = writeln!(s, "CPU: this process and the tools it ran (ngspice, OpenSTA, Magic, Netgen, Yosys), from /proc/self/stat.\n");
    for (i, (n, t)) in res.stage_seconds.iter().enumerate() {
        let cpu = match res.stage_cpu_seconds.get(i) {
            Some((m, Some(c))) if m == n => format!("{c:.1} s CPU"),
            _ => "CPU not read".to_string(),
        };
        let _ = writeln!(s, "- {n}: {t:.1} s wall, {cpu}");
    }
    s
}

#[cfg(test)]
mod tests;
