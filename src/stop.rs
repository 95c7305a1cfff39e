//! Stopping a run without orphans. Every tool a run starts (ngspice, OpenSTA,
//! Yosys, Magic, Netgen, and git for the provenance) goes through [`output`],
//! which starts it and enters its process id in a process-wide registry under
//! one lock, so no child escapes a stop that takes the same lock. Each child
//! is set up before it execs:
//! - its parent-death signal is SIGKILL (Linux `prctl(PR_SET_PDEATHSIG)`), so
//!   it dies with eclat even when eclat itself is killed with SIGKILL. The
//!   signal fires when the *thread* that started the child ends, not the
//!   process: [`output`] starts the child and then waits for it on that same
//!   thread, so that thread outlives the child (or dies with the process);
//! - it leads a process group of its own (`setpgid(0, 0)`), so a stop signals
//!   the tool and anything the tool started, and a terminal's Ctrl-C reaches
//!   eclat alone, which then ends its children itself.
//!
//! [`install`] (called by `eclat run`) sets handlers for SIGINT and SIGTERM
//! that only store the signal's number, and starts a watcher thread that polls
//! it. On a signal the watcher takes the registry's lock for good (no tool
//! starts after it), sends SIGTERM to every registered child's process group,
//! SIGKILL after a grace counted in polls to those that have not exited, adds
//! "stopped by SIGxxx" to the RUN-INCOMPLETE mark of every run folder
//! registered ([`watch_folder`]), prints one line and exits with 128 + the
//! signal's number. Outputs are written under temporary names and renamed
//! (see [`crate::run::folder`]), so a stop mid-stage leaves no output that
//! looks whole and current, and the mark stays.

use std::collections::BTreeSet;
use std::io::Read;
use std::os::raw::{c_int, c_ulong};
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::sync::atomic::{AtomicI32, Ordering};
use std::sync::{Mutex, MutexGuard};
use std::time::Duration;

/// SIGINT's number (Linux).
pub const SIGINT: i32 = 2;
/// SIGKILL's number (Linux).
pub const SIGKILL: i32 = 9;
/// SIGTERM's number (Linux).
pub const SIGTERM: i32 = 15;

/// How often the watcher looks for a signal and, during a stop, for children
/// that have exited. Not a limit: only the poll counts below bound anything.
const POLL: Duration = Duration::from_millis(50);
/// Polls a stop waits after SIGTERM before it sends SIGKILL to the process
/// groups of children that have not exited.
const GRACE_POLLS: u32 = 20;
/// Polls a stop waits after SIGKILL for the children to exit before it exits.
const KILL_POLLS: u32 = 20;

const PR_SET_PDEATHSIG: c_int = 1;
const P_PID: c_int = 1;
const WNOHANG: c_int = 1;
const WEXITED: c_int = 4;
const WNOWAIT: c_int = 0x0100_0000;
const EINTR: i32 = 4;
const ESRCH: i32 = 3;

/// Room for Linux's siginfo_t (128 bytes); the child's pid is the int at byte
/// 16 on 64-bit targets, and 0 when WNOHANG found no child that exited.
#[repr(C)]
struct SigInfo([u64; 16]);

impl SigInfo {
    fn pid(&self) -> i32 {
        let b = self.0[2].to_ne_bytes();
        i32::from_ne_bytes([b[0], b[1], b[2], b[3]])
    }
}

unsafe extern "C" {
    fn signal(signum: c_int, handler: usize) -> usize;
    fn kill(pid: c_int, sig: c_int) -> c_int;
    fn prctl(option: c_int, ...) -> c_int;
    fn setpgid(pid: c_int, pgid: c_int) -> c_int;
    fn getppid() -> c_int;
    fn waitid(idtype: c_int, id: u32, infop: *mut SigInfo, options: c_int) -> c_int;
}

/// The children running and the run folders of this process, and whether a
/// stop has begun.
#[derive(Debug, Default)]
pub struct Registry {
    /// The signal a stop began on.
    pub stopping: Option<i32>,
    /// Process ids of the children started and not yet reaped (each leads its
    /// own process group).
    pub children: BTreeSet<u32>,
    /// Run folders whose mark a stop adds to.
    pub folders: BTreeSet<PathBuf>,
}

static REGISTRY: Mutex<Registry> = Mutex::new(Registry { stopping: None, children: BTreeSet::new(), folders: BTreeSet::new() });

/// The signal a handler stored (0: none yet).
static PENDING: AtomicI32 = AtomicI32::new(0);

/// The registry, locked (a lock poisoned by a panic elsewhere is still used).
fn registry() -> MutexGuard<'static, Registry> {
    REGISTRY.lock().unwrap_or_else(|e| e.into_inner())
}

/// A signal's name ("SIGTERM"), or "signal N".
pub fn signal_name(sig: i32) -> String {
    match sig {
        SIGINT => "SIGINT".into(),
        SIGKILL => "SIGKILL".into(),
        SIGTERM => "SIGTERM".into(),
        n => format!("signal {n}"),
    }
}

/// Runs in the child between fork and exec, so it makes only
/// async-signal-safe calls and allocates nothing: SIGKILL when the thread
/// that started it ends, an end at once when eclat already died before that
/// was set (the parent is then another process), and a process group of its
/// own.
fn child_setup(parent: c_int) -> std::io::Result<()> {
    // SAFETY: plain system calls with integer arguments.
    unsafe {
        if prctl(PR_SET_PDEATHSIG, SIGKILL as c_ulong) != 0 {
            return Err(std::io::Error::last_os_error());
        }
        if getppid() != parent {
            return Err(std::io::Error::from_raw_os_error(ESRCH));
        }
        if setpgid(0, 0) != 0 {
            return Err(std::io::Error::last_os_error());
        }
    }
    Ok(())
}

/// Waits until child `pid` has exited, without reaping it (its process id
/// stays taken until [`output`] has removed it from the registry).
fn wait_exited(pid: u32) -> std::io::Result<()> {
    loop {
        let mut info = SigInfo([0; 16]);
        // SAFETY: `info` is as large as siginfo_t and lives across the call.
        if unsafe { waitid(P_PID, pid, &mut info, WEXITED | WNOWAIT) } == 0 {
            return Ok(());
        }
        let e = std::io::Error::last_os_error();
        if e.raw_os_error() != Some(EINTR) {
            return Err(e);
        }
    }
}

/// True when child `pid` of this process has exited (or is no child of it);
/// it is not reaped.
fn has_exited(pid: u32) -> bool {
    let mut info = SigInfo([0; 16]);
    // SAFETY: as in wait_exited.
    let r = unsafe { waitid(P_PID, pid, &mut info, WEXITED | WNOHANG | WNOWAIT) };
    r != 0 || info.pid() != 0
}

/// Starts `cmd` with its stdout and stderr piped, registered (see the module
/// doc), reads both to their end, waits for it and returns what it left, like
/// [`Command::output`]. Refused once a stop has begun.
pub fn output(cmd: &mut Command) -> std::io::Result<Output> {
    cmd.stdout(Stdio::piped()).stderr(Stdio::piped());
    let parent = std::process::id() as c_int;
    // SAFETY: child_setup makes only async-signal-safe calls.
    unsafe {
        cmd.pre_exec(move || child_setup(parent));
    }
    let mut child = {
        let mut reg = registry();
        if let Some(sig) = reg.stopping {
            return Err(std::io::Error::other(format!("not started: the run is stopping on {}", signal_name(sig))));
        }
        let child = cmd.spawn()?;
        reg.children.insert(child.id());
        child
    };
    let read = read_pipes(&mut child);
    let exited = wait_exited(child.id());
    registry().children.remove(&child.id());
    let status = child.wait()?;
    exited?;
    let (stdout, stderr) = read?;
    Ok(Output { status, stdout, stderr })
}

/// Reads a child's stdout and stderr to their ends (stderr on a thread of its
/// own, so that neither pipe fills while the other is read).
fn read_pipes(child: &mut Child) -> std::io::Result<(Vec<u8>, Vec<u8>)> {
    let mut err_pipe = child.stderr.take();
    let err_reader = std::thread::spawn(move || {
        let mut v = Vec::new();
        if let Some(p) = err_pipe.as_mut() {
            p.read_to_end(&mut v)?;
        }
        Ok::<_, std::io::Error>(v)
    });
    let mut out = Vec::new();
    let r = match child.stdout.take() {
        Some(mut p) => p.read_to_end(&mut out).map(|_| ()),
        None => Ok(()),
    };
    let err = err_reader.join().unwrap_or_else(|_| Err(std::io::Error::other("the stderr reader panicked")));
    r?;
    Ok((out, err?))
}

/// Enters a run folder: a stop adds "stopped by SIGxxx" to its mark.
pub fn watch_folder(dir: &Path) {
    registry().folders.insert(dir.to_path_buf());
}

/// Runs `f` (the last change to the run folder's mark: its removal, or the
/// error added) while no stop can begin, then forgets the folder. A stop that
/// began first holds the lock until the process exits, so `f` never runs
/// after a stop has marked the folder.
pub fn release_folder<R>(dir: &Path, f: impl FnOnce() -> R) -> R {
    let mut reg = registry();
    let r = f();
    reg.folders.remove(dir);
    r
}

extern "C" fn on_signal(sig: c_int) {
    PENDING.store(sig, Ordering::SeqCst);
}

/// Sets the handlers of SIGINT and SIGTERM (which store the signal only) and
/// starts the watcher thread that stops the run on one (see the module doc).
/// Called once, by `eclat run`, before the run starts.
pub fn install() {
    // SAFETY: the handler only stores into an atomic, which is
    // async-signal-safe. glibc's signal() installs it with BSD semantics (it
    // stays installed, and interrupted system calls restart).
    unsafe {
        signal(SIGINT, on_signal as extern "C" fn(c_int) as usize);
        signal(SIGTERM, on_signal as extern "C" fn(c_int) as usize);
    }
    let started = std::thread::Builder::new().name("eclat-stop".into()).spawn(|| {
        loop {
            std::thread::sleep(POLL);
            let sig = PENDING.load(Ordering::SeqCst);
            if sig != 0 {
                stop(sig);
            }
        }
    });
    if let Err(e) = started {
        crate::console::err(&format!("eclat run: cannot start the signal watcher: {e}; SIGINT and SIGTERM will not end the run's children"));
    }
}

/// What a stop did, for its console line.
#[derive(Debug, Clone, PartialEq)]
pub struct Stopped {
    /// Children sent SIGTERM.
    pub children: usize,
    /// Of those, children sent SIGKILL after the grace.
    pub killed: usize,
    /// Children still not exited when the stop gave up waiting.
    pub left: usize,
    /// Run folders marked, and the errors of those that could not be.
    pub marked: Vec<Result<PathBuf, String>>,
}

/// Ends every child in `reg` (SIGTERM to its process group; SIGKILL after
/// [`GRACE_POLLS`] polls to those not exited; up to [`KILL_POLLS`] polls more
/// for them to exit) and adds "stopped by SIGxxx" to the mark of every folder
/// in it. The caller holds the lock, so no child starts meanwhile.
pub fn end_children(reg: &mut Registry, sig: i32) -> Stopped {
    reg.stopping = Some(sig);
    let pids: Vec<u32> = reg.children.iter().copied().collect();
    let group = |pid: u32, s: i32| {
        // SAFETY: kill(2) on a registered child's process group; the child is
        // not reaped yet (it leaves the registry first), so its id is not reused.
        unsafe { kill(-(pid as c_int), s) };
    };
    for &p in &pids {
        group(p, SIGTERM);
    }
    let running = |ps: &[u32]| ps.iter().copied().filter(|&p| !has_exited(p)).collect::<Vec<u32>>();
    let mut polls = 0;
    while polls < GRACE_POLLS && !running(&pids).is_empty() {
        std::thread::sleep(POLL);
        polls += 1;
    }
    let stubborn = running(&pids);
    for &p in &stubborn {
        group(p, SIGKILL);
    }
    let mut polls = 0;
    while polls < KILL_POLLS && !running(&stubborn).is_empty() {
        std::thread::sleep(POLL);
        polls += 1;
    }
    let why = signal_name(sig);
    let marked = reg
        .folders
        .iter()
        .map(|d| crate::run::folder::note_stop(d, &why).map(|_| d.clone()).map_err(|e| format!("{}: {e}", d.display())))
        .collect();
    Stopped { children: pids.len(), killed: stubborn.len(), left: running(&stubborn).len(), marked }
}

/// The console line of a stop on `sig`.
pub fn stop_line(sig: i32, s: &Stopped) -> String {
    let mut line = format!(
        "eclat run: stopped by {}: ended {} running tool{} ({} with SIGKILL after the grace)",
        signal_name(sig),
        s.children,
        if s.children == 1 { "" } else { "s" },
        s.killed
    );
    if s.left > 0 {
        line.push_str(&format!("; {} still had not exited", s.left));
    }
    for m in &s.marked {
        match m {
            Ok(d) => line.push_str(&format!("; the run folder {} keeps its {} mark", d.display(), crate::results::RUN_INCOMPLETE)),
            Err(e) => line.push_str(&format!("; cannot mark the run folder: {e}")),
        }
    }
    line
}

/// The stop on `sig`: takes the registry's lock and keeps it (no tool
/// starts, no mark changes after this), ends the children, marks the
/// folders, prints one line and exits with 128 + `sig`.
fn stop(sig: i32) -> ! {
    let mut reg = registry();
    let s = end_children(&mut reg, sig);
    crate::console::err(&stop_line(sig, &s));
    std::process::exit(128 + sig);
}

#[cfg(test)]
mod tests;
