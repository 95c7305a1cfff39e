//! CPU time of this process and of its children that have ended (ngspice,
//! OpenSTA, Magic, ...), read from /proc/self/stat: user and system time of
//! the process (fields 14 and 15) and of its waited-for children (16 and 17),
//! in clock ticks of USER_HZ, which Linux fixes at 100 a second for
//! /proc on every architecture this project runs on (x86_64).

/// Clock ticks a second in /proc/self/stat (Linux USER_HZ).
pub const TICKS_PER_S: f64 = 100.0;

/// CPU seconds (user and system, this process and its ended children) from the
/// text of /proc/self/stat; None for a text that does not parse.
pub fn parse_stat(text: &str) -> Option<f64> {
    // The command name (field 2) is in parentheses and may hold spaces: the
    // fields after it start after the last ')'.
    let rest = &text[text.rfind(')')? + 1..];
    let f: Vec<&str> = rest.split_whitespace().collect();
    // rest starts at field 3 (state): field n is f[n - 3].
    let tick = |n: usize| -> Option<f64> { f.get(n - 3)?.parse::<u64>().ok().map(|v| v as f64) };
    Some((tick(14)? + tick(15)? + tick(16)? + tick(17)?) / TICKS_PER_S)
}

/// CPU seconds used so far by this process and its ended children; None where
/// /proc/self/stat cannot be read or parsed.
pub fn cpu_seconds() -> Option<f64> {
    parse_stat(&std::fs::read_to_string("/proc/self/stat").ok()?)
}

#[cfg(test)]
mod tests;
