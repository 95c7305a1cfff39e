//! Deck and Tcl templates kept as files under templates/: `{{NAME}}` fields are
//! filled from a map. A field left unfilled, or a value given for a field the
//! template does not have, is an error naming it.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The templates folder of the source tree (templates are read at run time, so a
/// deck can be read and changed without a rebuild).
pub fn templates_dir() -> PathBuf {
    if let Ok(d) = std::env::var("ECLAT_TEMPLATES") {
        return PathBuf::from(d);
    }
    Path::new(env!("CARGO_MANIFEST_DIR")).join("templates")
}

/// Reads a template by its path under templates/ (for example "spice/char_comb.sp").
pub fn load(rel: &str) -> Result<String, String> {
    let p = templates_dir().join(rel);
    std::fs::read_to_string(&p).map_err(|e| format!("template {}: {e}", p.display()))
}

/// Fills every `{{NAME}}` field of `text` from `fields`.
pub fn fill(name: &str, text: &str, fields: &BTreeMap<&str, String>) -> Result<String, String> {
    let mut out = String::with_capacity(text.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after
            .find("}}")
            .ok_or_else(|| format!("template {name}: unclosed field"))?;
        let key = after[..end].trim();
        let val = fields
            .get(key)
            .ok_or_else(|| format!("template {name}: field {key} not given"))?;
        used.insert(key.to_string());
        out.push_str(val);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for k in fields.keys() {
        if !used.contains(*k) {
            return Err(format!("template {name}: no field {k}"));
        }
    }
    Ok(out)
}

/// Loads and fills a template.
pub fn render(rel: &str, fields: &BTreeMap<&str, String>) -> Result<String, String> {
    fill(rel, &load(rel)?, fields)
}

#[cfg(test)]
mod tests;
