//! A model include cut for one run: the kit's model library section (the
//! corner's `.lib` section with every `.include` and nested `.lib` call
//! expanded) with only the `.subckt` blocks the run's netlists need, so that
//! each ngspice session parses a small file instead of the whole library.
//!
//! Every line outside `.subckt ... .ends` blocks (params, options, top-level
//! `.model` cards, comments) is kept in order; a block is kept when its name is
//! in the closure of the names the netlists instantiate (a kept block's own X
//! lines name further blocks). A name the library does not define is an error
//! naming the device and who names it.

use crate::spec::Spec;
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

/// A model include written for one run: only what the run's netlists name.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct ModelFile {
    /// The written file (a `.lib SECTION ... .endl SECTION` block, so decks keep `.lib "FILE" SECTION`).
    pub path: PathBuf,
    /// The section name (the corner's model section, e.g. tt).
    pub section: String,
    /// The device subcircuits it holds (sorted), the closure of what the netlists name.
    pub devices: Vec<String>,
}

/// How deep `.include` and `.lib` calls may nest before expansion stops with
/// an error (an include cycle would otherwise never end).
const MAX_DEPTH: usize = 32;

/// The subcircuit names a netlist text instantiates (X lines) but does not define (.subckt), sorted, deduplicated.
///
/// Names are compared case-insensitively (the first spelling met is kept). The
/// signature carries no error: statements that cannot be read (an X line
/// naming no subcircuit, a continuation line with no statement before it) are
/// passed over and the rest give the names; [`cut`] reads netlists with the
/// checked form, which fails on them naming the line.
pub fn netlist_devices(text: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().collect();
    let stmts = statements(&lines).unwrap_or_else(|(_, partial)| partial);
    let readable: Vec<Statement> = stmts.into_iter().filter(|st| statement_names(&st.text).is_ok()).collect();
    undefined_names(&readable).unwrap_or_default()
}

/// Cuts the spec's model library (spec.kit_file(&spec.kit.models), section spec.corner.model_section) to the devices
/// the netlist files name, writes it as `dir/models_<section>.spice` (under a temporary name, renamed when whole) and returns it
/// with its absolute path (a relative `dir` is resolved against the current folder).
///
/// Errors name what failed: an empty netlist list, a netlist that cannot be
/// read or names no device, a missing library file, section or included file,
/// an unreadable statement (file and line), and a device the library does not
/// define (with the netlist or library block that names it).
pub fn cut(spec: &Spec, netlists: &[PathBuf], dir: &Path) -> Result<ModelFile, String> {
    let lib = spec.kit_file(&spec.kit.models).map_err(|e| format!("model cut: {e}"))?;
    cut_library(&lib, &spec.corner.model_section, netlists, dir)
}

/// [`cut`] of library file `lib`, section `section`.
fn cut_library(lib: &Path, section: &str, netlists: &[PathBuf], dir: &Path) -> Result<ModelFile, String> {
    let needs = netlist_needs(netlists)?;
    let what = format!("model library {} section {section}", lib.display());
    let expanded = Expanded::of_section(lib, section).map_err(|e| format!("{what}: {e}"))?;
    let (text, devices) = cut_expanded(&expanded, &needs, section, &what)?;
    let path = dir.join(format!("models_{section}.spice"));
    write_whole(&path, &text)?;
    // Decks run in other folders (the pool's worker folders): the path they
    // read must not depend on the folder they run in.
    let path = path.canonicalize().map_err(|e| format!("model cut: cannot resolve {}: {e}", path.display()))?;
    Ok(ModelFile { path, section: section.to_string(), devices })
}

/// A subcircuit name that must be defined and who names it (for errors).
#[derive(Debug, Clone, PartialEq)]
struct Need {
    /// The name as written.
    name: String,
    /// Who names it: a netlist file, or a library block and its line.
    by: String,
}

/// Reads every netlist file and gives the subcircuits each names; an empty
/// list, an unreadable file, an unreadable statement or a netlist naming no
/// device is an error naming the file.
fn netlist_needs(netlists: &[PathBuf]) -> Result<Vec<Need>, String> {
    if netlists.is_empty() {
        return Err("model cut: no netlist given".to_string());
    }
    let mut needs = Vec::new();
    for path in netlists {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("model cut: cannot read netlist {}: {e}", path.display()))?;
        let names = checked_netlist_devices(&text).map_err(|e| format!("model cut: netlist {}: {e}", path.display()))?;
        if names.is_empty() {
            return Err(format!("model cut: netlist {} names no device subcircuit", path.display()));
        }
        needs.extend(names.into_iter().map(|name| Need { name, by: format!("netlist {}", path.display()) }));
    }
    Ok(needs)
}

/// [`netlist_devices`] that fails on a statement it cannot read, naming the line.
fn checked_netlist_devices(text: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = text.lines().collect();
    let stmts = statements(&lines).map_err(|((i, e), _)| format!("line {}: {e}", i + 1))?;
    undefined_names(&stmts)
}

/// The subcircuits `stmts` instantiate but do not define, sorted, with
/// repeats that differ only in case dropped. A statement that cannot be read
/// is an error naming its line.
fn undefined_names(stmts: &[Statement]) -> Result<Vec<String>, String> {
    let mut defined = BTreeSet::new();
    let mut named = Vec::new();
    for st in stmts {
        match statement_names(&st.text).map_err(|e| format!("line {}: {e}", st.first + 1))? {
            Named::Defines(name) => {
                defined.insert(name.to_ascii_lowercase());
            }
            Named::Instantiates(name) => named.push(name),
            Named::Nothing => {}
        }
    }
    Ok(sorted_unique(named.into_iter().filter(|n| !defined.contains(&n.to_ascii_lowercase()))))
}

/// What subcircuit name a statement carries.
#[derive(Debug, Clone, PartialEq)]
enum Named {
    /// A `.subckt` header defining this name.
    Defines(String),
    /// An X line instantiating this name.
    Instantiates(String),
    /// Any other statement.
    Nothing,
}

/// The subcircuit name a statement defines or instantiates; a `.subckt`
/// header or X line that names none is an error.
fn statement_names(text: &str) -> Result<Named, String> {
    if is_subckt_header(text) {
        subckt_header_name(text).map(Named::Defines).ok_or_else(|| ".subckt names no subcircuit".to_string())
    } else if is_x_line(text) {
        x_subckt(text).map(Named::Instantiates)
    } else {
        Ok(Named::Nothing)
    }
}

/// Sorts names and drops repeats that differ only in case (the first spelling stays).
fn sorted_unique(names: impl Iterator<Item = String>) -> Vec<String> {
    let mut by_key: BTreeMap<String, String> = BTreeMap::new();
    for n in names {
        by_key.entry(n.to_ascii_lowercase()).or_insert(n);
    }
    by_key.into_values().collect()
}

/// Writes `text` to `path` under a temporary name in the same folder, then
/// renames it, so the file is never seen half written.
fn write_whole(path: &Path, text: &str) -> Result<(), String> {
    let dir = path.parent().ok_or_else(|| format!("model cut: {} has no folder", path.display()))?;
    std::fs::create_dir_all(dir).map_err(|e| format!("model cut: cannot make {}: {e}", dir.display()))?;
    let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let tmp = dir.join(format!(".{name}.tmp"));
    std::fs::write(&tmp, text).map_err(|e| format!("model cut: cannot write {}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path)
        .map_err(|e| format!("model cut: cannot rename {} to {}: {e}", tmp.display(), path.display()))
}

/// One line of an expanded library: the file it stands in (index into
/// [`Expanded::files`]), its 0-based line number there and its byte span.
#[derive(Debug, Clone, Copy, PartialEq)]
struct LineRef {
    file: usize,
    number: usize,
    start: usize,
    end: usize,
}

/// A library section with its includes expanded. Each distinct file is read
/// once per expansion (a file included twice shares its text); the lines are
/// references into those texts, in expansion order.
#[derive(Debug, Default)]
struct Expanded {
    /// The files read, as their paths were built.
    files: Vec<PathBuf>,
    /// Their texts.
    texts: Vec<String>,
    /// Their line spans.
    spans: Vec<Vec<(usize, usize)>>,
    /// Index of each file by path.
    index: HashMap<PathBuf, usize>,
    /// The expanded lines in order.
    lines: Vec<LineRef>,
}

/// A statement of a library line that pulls in other lines.
#[derive(Debug, Clone, PartialEq)]
enum Directive {
    /// `.include FILE` or `.inc FILE`.
    Include(String),
    /// `.lib FILE SECTION`: that file's section.
    LibCall(String, String),
}

impl Expanded {
    /// Expands section `section` of library file `lib`.
    fn of_section(lib: &Path, section: &str) -> Result<Expanded, String> {
        let mut ex = Expanded::default();
        ex.push_section(lib, section, 0)?;
        Ok(ex)
    }

    /// An expansion of one text given as a literal, named `name` in errors (no
    /// include is followed: its lines stand as they are).
    #[cfg(test)]
    fn of_text(name: &str, text: &str) -> Expanded {
        let mut ex = Expanded::default();
        let f = ex.add_file(PathBuf::from(name), text.to_string());
        ex.lines = ex.spans[f]
            .iter()
            .enumerate()
            .map(|(number, &(start, end))| LineRef { file: f, number, start, end })
            .collect();
        ex
    }

    /// Records a file's text and line spans; gives its index.
    fn add_file(&mut self, path: PathBuf, text: String) -> usize {
        let f = self.files.len();
        self.spans.push(line_spans(&text));
        self.texts.push(text);
        self.index.insert(path.clone(), f);
        self.files.push(path);
        f
    }

    /// The index of file `path`, reading it on first use; a missing or
    /// unreadable file is an error naming it.
    fn load(&mut self, path: &Path) -> Result<usize, String> {
        if let Some(&f) = self.index.get(path) {
            return Ok(f);
        }
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Ok(self.add_file(path.to_path_buf(), text))
    }

    /// The text of expanded line `i`.
    fn text(&self, i: usize) -> &str {
        let l = self.lines[i];
        &self.texts[l.file][l.start..l.end]
    }

    /// Where expanded line `i` stands, as `FILE:LINE`.
    fn place(&self, i: usize) -> String {
        let l = self.lines[i];
        format!("{}:{}", self.files[l.file].display(), l.number + 1)
    }

    /// Appends the expanded lines of section `section` of file `lib`.
    fn push_section(&mut self, lib: &Path, section: &str, depth: usize) -> Result<(), String> {
        let f = self.load(lib)?;
        let lines: Vec<&str> = self.spans[f].iter().map(|&(s, e)| &self.texts[f][s..e]).collect();
        let range = section_range(&lines, section).map_err(|e| format!("{}: {e}", lib.display()))?;
        self.push_lines(f, range, depth)
    }

    /// Appends the expanded lines of the whole file `path`.
    fn push_file(&mut self, path: &Path, depth: usize) -> Result<(), String> {
        let f = self.load(path)?;
        let n = self.spans[f].len();
        self.push_lines(f, 0..n, depth)
    }

    /// Appends lines `range` of file `f`, replacing each `.include` and `.lib`
    /// call by the lines it names (paths relative to the folder of file `f`).
    fn push_lines(&mut self, f: usize, range: std::ops::Range<usize>, depth: usize) -> Result<(), String> {
        if depth > MAX_DEPTH {
            return Err(format!("{}: includes nest deeper than {MAX_DEPTH} (a cycle?)", self.files[f].display()));
        }
        let folder = self.files[f].parent().map(Path::to_path_buf).unwrap_or_default();
        for number in range {
            let (start, end) = self.spans[f][number];
            let here = || format!("{}:{}", self.files[f].display(), number + 1);
            let directive = directive(&self.texts[f][start..end]).map_err(|e| format!("{}: {e}", here()))?;
            let at = here();
            match directive {
                None => self.lines.push(LineRef { file: f, number, start, end }),
                Some(Directive::Include(p)) => {
                    let path = folder.join(&p);
                    if !path.is_file() {
                        return Err(format!("{at}: included file {} is missing", path.display()));
                    }
                    self.push_file(&path, depth + 1).map_err(|e| format!("{e} (included from {at})"))?;
                }
                Some(Directive::LibCall(p, sec)) => {
                    let path = folder.join(&p);
                    if !path.is_file() {
                        return Err(format!("{at}: library file {} is missing", path.display()));
                    }
                    self.push_section(&path, &sec, depth + 1).map_err(|e| format!("{e} (called from {at})"))?;
                }
            }
        }
        Ok(())
    }
}

/// The byte spans of the lines of `text` (without their `\n` or `\r\n`).
fn line_spans(text: &str) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    let mut start = 0;
    let bytes = text.as_bytes();
    let trimmed = |s: usize, e: usize| if e > s && bytes[e - 1] == b'\r' { (s, e - 1) } else { (s, e) };
    for (i, b) in bytes.iter().enumerate() {
        if *b == b'\n' {
            out.push(trimmed(start, i));
            start = i + 1;
        }
    }
    if start < text.len() {
        out.push(trimmed(start, text.len()));
    }
    out
}

/// The first whitespace token of a line, lower-cased.
fn keyword(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// The line indices strictly between `.lib SECTION` and its `.endl` in
/// `lines` (section names compared case-insensitively). A missing section, a
/// section with no `.endl` or an `.endl` naming another section is an error.
fn section_range(lines: &[&str], section: &str) -> Result<std::ops::Range<usize>, String> {
    let is_header = |l: &str| {
        let t: Vec<&str> = strip_inline_comment(l).split_whitespace().collect();
        t.len() == 2 && t[0].eq_ignore_ascii_case(".lib") && t[1].eq_ignore_ascii_case(section)
    };
    let start = lines.iter().position(|l| is_header(l)).ok_or_else(|| format!("no section {section} (.lib {section})"))?;
    for (i, l) in lines.iter().enumerate().skip(start + 1) {
        if keyword(l) == ".endl" {
            return match strip_inline_comment(l).split_whitespace().nth(1) {
                Some(name) if !name.eq_ignore_ascii_case(section) => {
                    Err(format!("line {}: section {section} ends with .endl {name}", i + 1))
                }
                _ => Ok(start + 1..i),
            };
        }
    }
    Err(format!("section {section} has no .endl"))
}

/// Reads a line as an include directive: `.include`/`.inc` (any keyword that
/// starts with `.inc`, as ngspice reads it; path quoted or not) or `.lib FILE
/// SECTION`, an inline comment after it left out. Other lines give `None`. A
/// directive without its path, or a section header or `.endl` (which cannot
/// stand inside an expanded section), is an error.
fn directive(line: &str) -> Result<Option<Directive>, String> {
    let kw = keyword(line);
    if !kw.starts_with(".inc") && kw != ".lib" && kw != ".endl" {
        return Ok(None);
    }
    let rest = strip_inline_comment(line.trim_start()[kw.len()..].trim()).trim();
    let (path, after) = quoted_or_token(rest);
    match kw.as_str() {
        ".endl" => Err(format!(".endl inside an expanded section: {}", line.trim())),
        _ if path.is_empty() => Err(format!("{kw} without a file: {}", line.trim())),
        ".lib" => match after.split_whitespace().collect::<Vec<_>>().as_slice() {
            [sec] => Ok(Some(Directive::LibCall(path, sec.to_string()))),
            _ => Err(format!(".lib is neither FILE SECTION nor allowed here: {}", line.trim())),
        },
        _ => Ok(Some(Directive::Include(path))),
    }
}

/// Splits a path off the front of `rest`: a quoted string (single or double
/// quotes) or the first whitespace token. Gives the path and what follows.
fn quoted_or_token(rest: &str) -> (String, &str) {
    for q in ['"', '\''] {
        if let Some(inner) = rest.strip_prefix(q)
            && let Some(end) = inner.find(q)
        {
            return (inner[..end].to_string(), &inner[end + 1..]);
        }
    }
    match rest.split_once(char::is_whitespace) {
        Some((p, after)) => (p.to_string(), after),
        None => (rest.to_string(), ""),
    }
}

/// One statement: its first and last line index (continuation lines, and the
/// comment or blank lines among them, included) and its text with the
/// continuation lines joined and inline comments removed.
#[derive(Debug, Clone, PartialEq)]
struct Statement {
    first: usize,
    last: usize,
    text: String,
}

/// Groups lines into statements: a `+` line continues the last statement
/// (comment and blank lines between do not break it, as in ngspice). A `+`
/// line with no statement before it is an error giving its index; the error
/// also carries the statements of all the other lines.
#[allow(clippy::type_complexity)]
fn statements(lines: &[&str]) -> Result<Vec<Statement>, ((usize, String), Vec<Statement>)> {
    let mut out: Vec<Statement> = Vec::new();
    let mut orphan = None;
    for (i, raw) in lines.iter().enumerate() {
        let line = raw.trim_start();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let body = strip_inline_comment(line);
        match (body.strip_prefix('+'), out.last_mut()) {
            (Some(more), Some(st)) => {
                st.text.push(' ');
                st.text.push_str(more.trim());
                st.last = i;
            }
            (Some(_), None) => {
                orphan.get_or_insert(i);
            }
            (None, _) => out.push(Statement { first: i, last: i, text: body.trim().to_string() }),
        }
    }
    match orphan {
        Some(i) => Err(((i, "continuation line with no statement before it".to_string()), out)),
        None => Ok(out),
    }
}

/// A line without its inline comment (`;` anywhere, `$` after a space or tab).
fn strip_inline_comment(line: &str) -> &str {
    let mut cut = line.len();
    if let Some(i) = line.find(';') {
        cut = i;
    }
    for pat in [" $", "\t$"] {
        if let Some(i) = line.find(pat) {
            cut = cut.min(i);
        }
    }
    &line[..cut]
}

/// Whether a statement is a `.subckt` header.
fn is_subckt_header(text: &str) -> bool {
    keyword(text) == ".subckt"
}

/// The name a `.subckt` header defines (`None` for other statements and for a
/// header with no name).
fn subckt_header_name(text: &str) -> Option<String> {
    if !is_subckt_header(text) {
        return None;
    }
    text.split_whitespace().nth(1).map(str::to_string)
}

/// Whether a statement is a subcircuit instance (X line).
fn is_x_line(text: &str) -> bool {
    text.starts_with(['x', 'X'])
}

/// The subcircuit an X statement instantiates: the last token before the
/// first `name=value` token (spaces around `=` allowed), or the last token
/// when there is none. An X line with no node or name is an error.
fn x_subckt(text: &str) -> Result<String, String> {
    let tokens: Vec<&str> = text.split_whitespace().collect();
    let mut joined: Vec<String> = Vec::new();
    let mut i = 0;
    let mut first_param = None;
    while i < tokens.len() {
        let t = tokens[i];
        if t == "=" || t.starts_with('=') {
            // `name =value` or `name = value`: the parameter name stood before.
            first_param.get_or_insert(joined.len().saturating_sub(1));
            break;
        }
        if t.contains('=') {
            first_param.get_or_insert(joined.len());
            break;
        }
        joined.push(t.to_string());
        i += 1;
    }
    let name_at = match first_param {
        Some(p) => p.checked_sub(1),
        None => joined.len().checked_sub(1),
    };
    match name_at {
        Some(k) if k >= 1 => Ok(joined[k].clone()),
        _ => Err(format!("X line names no subcircuit: {text}")),
    }
}

/// A `.subckt ... .ends` block of an expanded library.
#[derive(Debug, Clone, PartialEq)]
struct Block {
    /// The name as written.
    name: String,
    /// First and last expanded line of the block.
    first: usize,
    last: usize,
    /// The subcircuits its X lines name (less those it defines inside), with
    /// the line of each.
    refs: Vec<(String, usize)>,
}

/// The blocks of an expanded library and the X lines outside any block.
#[derive(Debug, Clone, PartialEq)]
struct Library {
    blocks: Vec<Block>,
    top_refs: Vec<(String, usize)>,
}

/// Finds the `.subckt ... .ends` blocks of `lines` (nested definitions stay
/// inside their outer block) and the subcircuits each block's X lines name. A
/// `.ends` with no open block, a block with no `.ends`, a header with no name
/// or an unreadable statement is an error giving the line index.
fn parse_library(lines: &[&str]) -> Result<Library, (usize, String)> {
    let stmts = statements(lines).map_err(|(e, _)| e)?;
    let mut blocks = Vec::new();
    let mut top_refs = Vec::new();
    let mut open: Option<(Block, BTreeSet<String>)> = None;
    let mut depth = 0usize;
    for st in &stmts {
        if keyword(&st.text) == ".ends" {
            depth = depth.checked_sub(1).ok_or((st.first, ".ends with no open .subckt".to_string()))?;
            if depth == 0 {
                let (mut block, inner) = open.take().expect("an open block at depth 1");
                block.last = st.last;
                block.refs.retain(|(n, _)| !inner.contains(&n.to_ascii_lowercase()));
                blocks.push(block);
            }
            continue;
        }
        match statement_names(&st.text).map_err(|e| (st.first, e))? {
            Named::Defines(name) => {
                match open.as_mut() {
                    None => open = Some((Block { name, first: st.first, last: st.last, refs: Vec::new() }, BTreeSet::new())),
                    Some((_, inner)) => {
                        inner.insert(name.to_ascii_lowercase());
                    }
                }
                depth += 1;
            }
            Named::Instantiates(name) => match open.as_mut() {
                Some((block, _)) => block.refs.push((name, st.first)),
                None => top_refs.push((name, st.first)),
            },
            Named::Nothing => {}
        }
    }
    if let Some((block, _)) = open {
        return Err((block.first, format!(".subckt {} has no .ends", block.name)));
    }
    Ok(Library { blocks, top_refs })
}

/// The blocks to keep: the closure of `needs` over the blocks' X lines. Every
/// block of a needed name is kept (in case the library defines one twice). A
/// needed name with no block is an error naming it and who names it; `place`
/// names a line of the library.
fn closure(lib: &Library, needs: &[Need], place: &dyn Fn(usize) -> String) -> Result<BTreeSet<usize>, String> {
    let mut by_name: HashMap<String, Vec<usize>> = HashMap::new();
    for (i, b) in lib.blocks.iter().enumerate() {
        by_name.entry(b.name.to_ascii_lowercase()).or_default().push(i);
    }
    let mut kept = BTreeSet::new();
    let mut seen = BTreeSet::new();
    let mut todo: Vec<Need> = needs.iter().rev().cloned().collect();
    while let Some(need) = todo.pop() {
        let key = need.name.to_ascii_lowercase();
        if !seen.insert(key.clone()) {
            continue;
        }
        let found = by_name
            .get(&key)
            .ok_or_else(|| format!("device {} named by {} is not defined", need.name, need.by))?;
        for &b in found {
            kept.insert(b);
            let block = &lib.blocks[b];
            for (name, at) in block.refs.iter().rev() {
                todo.push(Need { name: name.clone(), by: format!("subcircuit {} at {}", block.name, place(*at)) });
            }
        }
    }
    Ok(kept)
}

/// Cuts an expanded library section to what `needs` (and the library's own
/// X lines outside blocks) name. Gives the text of the include (a `.lib
/// SECTION ... .endl SECTION` block) and the kept device names, sorted.
/// `what` names the library in errors.
fn cut_expanded(ex: &Expanded, needs: &[Need], section: &str, what: &str) -> Result<(String, Vec<String>), String> {
    let lines: Vec<&str> = (0..ex.lines.len()).map(|i| ex.text(i)).collect();
    let lib = parse_library(&lines).map_err(|(i, e)| format!("{what}: {}: {e}", ex.place(i)))?;
    let mut all = needs.to_vec();
    all.extend(lib.top_refs.iter().map(|(n, at)| Need { name: n.clone(), by: format!("library line {}", ex.place(*at)) }));
    let kept = closure(&lib, &all, &|i| ex.place(i)).map_err(|e| format!("{what}: {e}"))?;
    let devices = sorted_unique(kept.iter().map(|&b| lib.blocks[b].name.clone()));
    let text = render(&lines, &lib, &kept, section, &devices);
    Ok((text, devices))
}

/// Writes the include: a header comment, `.lib SECTION`, every line outside
/// blocks and the lines of the kept blocks in their order, `.endl SECTION`.
fn render(lines: &[&str], lib: &Library, kept: &BTreeSet<usize>, section: &str, devices: &[String]) -> String {
    let mut out = String::new();
    out.push_str("* Eclat: model library section cut to the subcircuits the run's netlists name:\n");
    for d in devices {
        out.push_str(&format!("*   {d}\n"));
    }
    out.push_str(&format!(".lib {section}\n"));
    let mut next = 0;
    for (i, b) in lib.blocks.iter().enumerate() {
        push_lines(&mut out, &lines[next..b.first]);
        if kept.contains(&i) {
            push_lines(&mut out, &lines[b.first..=b.last]);
        }
        next = b.last + 1;
    }
    push_lines(&mut out, &lines[next..]);
    out.push_str(&format!(".endl {section}\n"));
    out
}

/// Appends lines to `out`, each with a newline.
fn push_lines(out: &mut String, lines: &[&str]) {
    for l in lines {
        out.push_str(l);
        out.push('\n');
    }
}

#[cfg(test)]
mod tests;
