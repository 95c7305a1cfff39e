//! Short messages about a tool whose output is not what it should be: the tool
//! and its executable named with a hint ("is it ngspice?"), the first lines of
//! what it wrote, every piece cut to a stated length, and the summary of a
//! pool's failed jobs (one job in full, the count of those that failed the
//! same way, a few that failed otherwise, where the logs are). A message too
//! long for its limit loses the middles of its long paths first
//! ([`shorten_paths`]) and only then text, so that the length of a path (the
//! executable, a log, the run folder) never pushes the tool's name and its
//! hint out of the cut ([`cap_line`], [`cap_job`]). Pure functions over text
//! but [`exe`], which looks the executable up.

/// The longest excerpt of a tool's output a message quotes, characters.
pub const EXCERPT_CHARS: usize = 400;

/// The longest line a quoted excerpt keeps, characters.
pub const LINE_CHARS: usize = 160;

/// The longest one job's message in a pool's summary, characters (its
/// middle is left out: see [`cap_middle`]).
pub const JOB_CHARS: usize = 700;

/// The longest error line Eclat prints for a failed pool or tool, characters.
pub const MAX_LINE: usize = 2000;

/// The length, characters, a cut shortens each longer path of a message to
/// (see [`shorten_paths`]).
pub const PATH_CHARS: usize = 80;

/// `s` cut to at most `n` characters (on a character boundary), with the
/// count of characters left out when it was cut.
pub fn cap(s: &str, n: usize) -> String {
    let count = s.chars().count();
    if count <= n {
        return s.to_string();
    }
    // The note's length with as many digits as the whole count: at least its own.
    let note_len = " ... ( more characters)".len() + count.to_string().len();
    let keep = n.saturating_sub(note_len);
    let head: String = s.chars().take(keep).collect();
    format!("{head} ... ({} more characters)", count - keep)
}

/// `s` cut to at most `n` characters by leaving out its middle (a message's
/// head names the job and the tool, its end the last lines of a log), with
/// the count of characters left out.
pub fn cap_middle(s: &str, n: usize) -> String {
    cut_middle(s, n, " ... ")
}

/// `p` (a path) cut to at most `n` characters by leaving out its middle:
/// its start and its end (the file name) stay, with the count of characters
/// left out between them. A note longer than `n` leaves only the note.
pub fn shorten_path(p: &str, n: usize) -> String {
    cut_middle(p, n, "...")
}

/// `s` cut to at most `n` characters by leaving out its middle, in its place
/// `<sep>(N characters left out)<sep>`; the start and the end keep half of
/// what the note leaves each.
fn cut_middle(s: &str, n: usize, sep: &str) -> String {
    let count = s.chars().count();
    if count <= n {
        return s.to_string();
    }
    let note_len = 2 * sep.len() + "( characters left out)".len() + count.to_string().len();
    let keep = n.saturating_sub(note_len);
    let (head, tail) = (keep / 2, keep - keep / 2);
    let h: String = s.chars().take(head).collect();
    let t: String = s.chars().skip(count - tail).collect();
    format!("{h}{sep}({} characters left out){sep}{t}", count - head - tail)
}

/// `s` with each word (a run of non-blank characters) that holds a '/' and
/// is longer than [`PATH_CHARS`] cut to [`PATH_CHARS`] by [`shorten_path`];
/// the other words and the blanks between them stay as they are. A path cut
/// once is not cut again (each word of it is shorter than [`PATH_CHARS`]).
pub fn shorten_paths(s: &str) -> String {
    let mut out = String::with_capacity(s.len());
    let mut word = String::new();
    let flush = |word: &mut String, out: &mut String| {
        if word.contains('/') && word.chars().count() > PATH_CHARS {
            out.push_str(&shorten_path(word, PATH_CHARS));
        } else {
            out.push_str(word);
        }
        word.clear();
    };
    for c in s.chars() {
        if c.is_whitespace() {
            flush(&mut word, &mut out);
            out.push(c);
        } else {
            word.push(c);
        }
    }
    flush(&mut word, &mut out);
    out
}

/// `s` cut to at most `n` characters, paths first: a text that fits stays
/// as it is; a longer one has its long paths shortened ([`shorten_paths`])
/// and then, if it is still too long, its end cut ([`cap`]). What comes
/// before the paths (the tool's name, its hint) is never what a long path
/// pushes out.
pub fn cap_line(s: &str, n: usize) -> String {
    if s.chars().count() <= n {
        return s.to_string();
    }
    cap(&shorten_paths(s), n)
}

/// True when `s` holds a tool's hint as [`not_the_tool`] writes it (`is it
/// <tool>?` for a tool of [`crate::tools::TOOLS`]).
pub fn holds_hint(s: &str) -> bool {
    crate::tools::TOOLS.iter().any(|t| s.contains(&format!("is it {t}?")))
}

/// One job's message `s` cut to at most `n` characters for a pool's summary,
/// paths first: a message that fits stays as it is; a longer one has its
/// long paths shortened ([`shorten_paths`]); if it is still too long, one
/// with a tool's hint ([`holds_hint`]) keeps its head (the job, the tool, the
/// hint, then the first lines the tool wrote) and loses its end ([`cap`]),
/// and any other keeps its head and its end (the last lines of a log) and
/// loses its middle ([`cap_middle`]).
pub fn cap_job(s: &str, n: usize) -> String {
    if s.chars().count() <= n {
        return s.to_string();
    }
    let short = shorten_paths(s);
    if holds_hint(&short) { cap(&short, n) } else { cap_middle(&short, n) }
}

/// The first `lines` non-blank lines of `text`, each cut to [`LINE_CHARS`],
/// joined by " | " and cut to [`EXCERPT_CHARS`]; "(nothing)" for a text with
/// no such line.
pub fn first_lines(text: &str, lines: usize) -> String {
    let v: Vec<String> = text.lines().map(str::trim).filter(|l| !l.is_empty()).take(lines).map(|l| cap(l, LINE_CHARS)).collect();
    if v.is_empty() {
        return "(nothing)".into();
    }
    cap(&v.join(" | "), EXCERPT_CHARS)
}

/// The executable a tool runs from, as a message names it: the file
/// ECLAT_<TOOL> names or the one found on PATH, or the tool's name when it
/// cannot be found.
pub fn exe(tool: &str) -> String {
    crate::tools::find(tool).map(|p| p.display().to_string()).unwrap_or_else(|_| tool.to_string())
}

/// The message for a tool whose output is not its own: `<tool> (<exe>): is
/// it <tool>? It <what>. <shown>` (what it wrote, as the caller gives it;
/// `what` gives its fixed words before any path), cut to [`MAX_LINE`] by
/// [`cap_line`]. The executable is the only path before the hint, and a cut
/// shortens it before it cuts text, so the hint and the start of what the
/// tool wrote stay whatever the length of the paths.
pub fn not_the_tool(tool: &str, exe: &str, what: &str, shown: &str) -> String {
    cap_line(&format!("{tool} ({exe}): is it {tool}? It {what}. {shown}"), MAX_LINE)
}

/// The words that give a failure its shape: from the first tool name in
/// `msg` (a word of [`crate::tools::TOOLS`]; the start when there is none),
/// the words made of letters only. Numbers, paths, file names and the job's
/// own label before the tool's name drop out, so that jobs whose tool failed
/// alike share a shape.
pub fn failure_shape(msg: &str) -> String {
    let is_word_char = |c: char| c.is_ascii_alphanumeric() || c == '_';
    let mut start = msg.len();
    for t in crate::tools::TOOLS {
        let mut from = 0;
        while let Some(i) = msg[from..].find(t) {
            let at = from + i;
            let before_ok = msg[..at].chars().next_back().is_none_or(|c| !is_word_char(c));
            let after_ok = msg[at + t.len()..].chars().next().is_none_or(|c| !is_word_char(c));
            if before_ok && after_ok {
                start = start.min(at);
                break;
            }
            from = at + t.len();
        }
    }
    if start == msg.len() {
        start = 0;
    }
    msg[start..]
        .split(|c: char| c.is_whitespace() || matches!(c, ':' | ';' | ',' | '(' | ')' | '[' | ']' | '\'' | '"' | '|' | '?' | '!' | '=' | '{' | '}'))
        .filter(|w| !w.is_empty() && w.chars().all(|c| c.is_ascii_alphabetic()))
        .collect::<Vec<_>>()
        .join(" ")
}

/// One failed job of a pool: its index in task order, its label and its
/// message.
#[derive(Debug, Clone, PartialEq)]
pub struct Failed {
    /// Index in task order.
    pub index: usize,
    /// The task's label.
    pub label: String,
    /// Its error.
    pub message: String,
}

/// The most jobs that failed another way a summary names.
pub const OTHER_WAYS_NAMED: usize = 3;

/// One line for a pool under `stage` whose `failed` jobs (in task order)
/// failed among `n`: the first failed job with its message cut to
/// [`JOB_CHARS`] by [`cap_job`], the count of the other jobs that failed the
/// same way (the same [`failure_shape`]), up to [`OTHER_WAYS_NAMED`] jobs that
/// failed another way (each cut to half as much) and the count of the rest,
/// and where the jobs' files are (`logs`, its paths shortened when the line
/// is too long); the whole cut to [`MAX_LINE`] by [`cap_line`].
pub fn pool_summary(stage: &str, n: usize, failed: &[Failed], logs: &str) -> String {
    let Some(first) = failed.first() else {
        return format!("[{stage}] no job failed");
    };
    let shape = failure_shape(&first.message);
    let mut s = format!("{} of {n} {stage} jobs failed; job {} ({}): {}", failed.len(), first.index, first.label, cap_job(&first.message, JOB_CHARS));
    let (same, other): (Vec<&Failed>, Vec<&Failed>) = failed[1..].iter().partition(|f| failure_shape(&f.message) == shape);
    if !same.is_empty() {
        s.push_str(&format!("; and {} other job{} failed the same way", same.len(), if same.len() == 1 { "" } else { "s" }));
    }
    for f in other.iter().take(OTHER_WAYS_NAMED) {
        s.push_str(&format!("; job {} ({}) failed another way: {}", f.index, f.label, cap_job(&f.message, JOB_CHARS / 2)));
    }
    if other.len() > OTHER_WAYS_NAMED {
        s.push_str(&format!("; and {} more jobs failed in other ways", other.len() - OTHER_WAYS_NAMED));
    }
    let mut tail = format!("; their files and logs are in {logs}");
    if s.chars().count() + tail.chars().count() > MAX_LINE {
        tail = shorten_paths(&tail);
    }
    format!("{}{tail}", cap_line(&s, MAX_LINE.saturating_sub(tail.chars().count())))
}

/// The error for a tool run whose output (`stdout` and `stderr`) holds no
/// line that `own` says is the tool's own (its banner, or a marker line of
/// the script it ran): the tool and its executable with the hint, `missing`
/// naming what was looked for, and the first lines it printed. None when a
/// line is its own.
pub fn unless_own(tool: &str, stdout: &str, stderr: &str, missing: &str, own: impl Fn(&str) -> bool) -> Option<String> {
    let all = format!("{stdout}\n{stderr}");
    if all.lines().any(|l| own(l)) {
        return None;
    }
    Some(not_own(tool, &exe(tool), &all, missing))
}

/// The error of [`unless_own`] for `tool` run from `exe` that printed `all`
/// (its standard output and error) with no line of its own.
pub(crate) fn not_own(tool: &str, exe: &str, all: &str, missing: &str) -> String {
    not_the_tool(tool, exe, &format!("printed {missing}"), &format!("It printed: {}", first_lines(all, 3)))
}

// Its helpers (paths of given lengths, the check that a line keeps a tool's
// name and hint) serve the unit tests of the modules whose errors carry a hint.
#[cfg(test)]
pub(crate) mod tests;
