//! The commit a source tree is at, for the build script (build.rs) and its
//! tests (tests/cli.rs): `git rev-parse --short=12 HEAD` in the tree, and the
//! git files whose change means another commit (HEAD and the ref it names).

use std::path::{Path, PathBuf};
use std::process::Command;

/// What [`probe`] found.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    /// The short commit (12 hex digits or more when 12 are ambiguous); None
    /// when the tree has no `.git` or git cannot tell.
    pub commit: Option<String>,
    /// Files (and, for a packed ref, folders) to watch for a new commit.
    pub watch: Vec<PathBuf>,
}

/// Runs `git -C dir ARGS` and gives its trimmed output, None on any failure
/// (no git, not a repository, an error status, empty output).
fn git(dir: &Path, args: &[&str]) -> Option<String> {
    let out = Command::new("git").arg("-C").arg(dir).args(args).output().ok()?;
    if !out.status.success() {
        return None;
    }
    let text = String::from_utf8(out.stdout).ok()?.trim().to_string();
    if text.is_empty() { None } else { Some(text) }
}

/// A path git printed, made absolute against `dir`.
fn git_path(dir: &Path, rel: &str) -> Option<PathBuf> {
    let p = PathBuf::from(git(dir, &["rev-parse", "--git-path", rel])?);
    Some(if p.is_absolute() { p } else { dir.join(p) })
}

/// The files to watch for the ref `name` (refs/heads/...): its loose file when
/// there is one, otherwise packed-refs and the folder a loose file would be
/// written to.
fn ref_watch(dir: &Path, name: &str) -> Vec<PathBuf> {
    let mut w = Vec::new();
    let Some(loose) = git_path(dir, name) else { return w };
    if loose.is_file() {
        w.push(loose);
        return w;
    }
    if let Some(packed) = git_path(dir, "packed-refs").filter(|p| p.is_file()) {
        w.push(packed);
    }
    if let Some(parent) = loose.parent().filter(|p| p.is_dir()) {
        w.push(parent.to_path_buf());
    }
    w
}

/// The commit of the tree at `dir` and the files to watch. A tree without
/// `.git` (a file for a worktree, a folder otherwise) gives no commit and
/// nothing to watch, even when a folder above it is a repository.
pub fn probe(dir: &Path) -> Probe {
    if !dir.join(".git").exists() {
        return Probe { commit: None, watch: Vec::new() };
    }
    let commit = git(dir, &["rev-parse", "--short=12", "HEAD"]);
    let mut watch: Vec<PathBuf> = git_path(dir, "HEAD").into_iter().collect();
    if let Some(name) = git(dir, &["symbolic-ref", "-q", "HEAD"]) {
        watch.extend(ref_watch(dir, &name));
    }
    Probe { commit, watch }
}
