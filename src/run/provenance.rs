//! Where a run came from (with the machine's folders written portably: paths
//! relative to the repository, `$PDK_ROOT`, `$TMPDIR`): the command actually run (the binary's path and its
//! arguments), the commit the binary was built from (recorded by build.rs, the
//! same as `eclat --version` prints), whether the source tree, whose templates
//! the run reads, has uncommitted changes, the ECLAT_<TOOL> and ECLAT_TEMPLATES
//! overrides in force, and the start time.

use crate::results::Provenance;
use std::path::Path;

/// A command line: each word as is, or in single quotes when it holds white
/// space, quotes or shell characters.
pub fn command_line(exe: &str, args: &[String]) -> String {
    let quote = |w: &str| {
        if !w.is_empty() && w.chars().all(|c| c.is_ascii_alphanumeric() || "-_./=,:+@%".contains(c)) {
            w.to_string()
        } else {
            format!("'{}'", w.replace('\'', r"'\''"))
        }
    };
    std::iter::once(exe).chain(args.iter().map(|a| a.as_str())).map(quote).collect::<Vec<_>>().join(" ")
}

/// The environment variables that change what a run uses: ECLAT_<TOOL> for
/// each tool Eclat runs and ECLAT_TEMPLATES.
pub fn override_names() -> Vec<String> {
    let mut v: Vec<String> = crate::tools::TOOLS.iter().map(|t| format!("ECLAT_{}", t.to_uppercase())).collect();
    v.push("ECLAT_TEMPLATES".into());
    v
}

/// The overrides among `vars` (name, value), as NAME=VALUE in name order.
pub fn overrides(vars: impl IntoIterator<Item = (String, String)>) -> Vec<String> {
    let names = override_names();
    let mut v: Vec<String> = vars.into_iter().filter(|(n, _)| names.contains(n)).map(|(n, val)| format!("{n}={val}")).collect();
    v.sort();
    v
}

/// Seconds since 1970-01-01 UTC as `YYYY-MM-DD hh:mm:ss` (proleptic Gregorian
/// calendar).
pub fn utc(secs: u64) -> String {
    let days = (secs / 86_400) as i64;
    let rem = secs % 86_400;
    // Days to civil date (H. Hinnant's algorithm).
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z - era * 146_097;
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let d = doy - (153 * mp + 2) / 5 + 1;
    let m = if mp < 10 { mp + 3 } else { mp - 9 };
    let y = yoe + era * 400 + i64::from(m <= 2);
    format!("{y:04}-{m:02}-{d:02} {:02}:{:02}:{:02}", rem / 3600, rem % 3600 / 60, rem % 60)
}

/// `text` with the machine's own folders written portably: a path under the
/// repository (`top`) relative to it, the kit root as `$PDK_ROOT` and the
/// temporary folder as `$TMPDIR`. Each folder is given as (folder, name); an
/// empty folder is left alone.
pub fn portable_with(text: &str, top: &str, folders: &[(&str, &str)]) -> String {
    let mut t = text.to_string();
    let top = top.trim_end_matches('/');
    if !top.is_empty() {
        t = t.replace(&format!("{top}/"), "");
    }
    for (dir, name) in folders {
        let dir = dir.trim_end_matches('/');
        if !dir.is_empty() {
            t = t.replace(&format!("{dir}/"), &format!("{name}/"));
        }
    }
    t
}

/// [`portable_with`] for this machine: the source tree, $PDK_ROOT and /tmp
/// (the TMPDIR every tool run is given, src/tools/mod.rs).
pub fn portable(text: &str) -> String {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_default();
    portable_with(text, env!("CARGO_MANIFEST_DIR"), &[(&pdk, "$PDK_ROOT"), ("/tmp", "$TMPDIR")])
}

/// Output of `git args` in `dir`, when git ran and succeeded (registered with
/// [`crate::stop`] like every tool a run starts).
fn git(dir: &Path, args: &[&str]) -> Option<String> {
    let o = crate::stop::output(std::process::Command::new("git").args(args).current_dir(dir).stdin(std::process::Stdio::null())).ok()?;
    o.status.success().then(|| String::from_utf8_lossy(&o.stdout).trim().to_string())
}

/// The commit the binary was built from (`git rev-parse --short=12 HEAD` at
/// build time), or "unknown" for a tree without .git.
pub const BUILT_FROM: &str = env!("ECLAT_COMMIT");

/// The provenance of the running process: its binary and arguments, the
/// commit it was built from, the source tree's state, the overrides in force,
/// the time now.
pub fn current() -> Provenance {
    let exe = std::env::current_exe().map(|p| p.display().to_string()).unwrap_or_else(|_| "eclat (binary path unknown)".into());
    let args: Vec<String> = std::env::args().skip(1).collect();
    let top = Path::new(env!("CARGO_MANIFEST_DIR"));
    let now = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0);
    Provenance {
        command: portable(&command_line(&exe, &args)),
        commit: BUILT_FROM.to_string(),
        uncommitted: git(top, &["status", "--porcelain", "--untracked-files=no"]).is_none_or(|s| !s.is_empty()),
        overrides: overrides(std::env::vars()).iter().map(|o| portable(o)).collect(),
        started: utc(now),
    }
}

#[cfg(test)]
mod tests;
