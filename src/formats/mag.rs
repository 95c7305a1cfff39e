//! Reading Magic's .mag layout files (the kit's `libs.ref/sky130_fd_sc_hd/mag`
//! cells): the `tech` and `magscale` lines, the rectangles of each layer
//! (`<< layer >>` sections of `rect x0 y0 x1 y1` lines) and the names of
//! any subcells (`use` lines). Labels and properties are read past.
//!
//! Units: a .mag coordinate is one internal unit; at `magscale 1 1` a unit is
//! the technology's lambda, which the sky130A tech file sets to 10 nm
//! (`scalefactor 10 nanometers`). The kit's cells say `magscale 1 2`, so one
//! unit is 0.01 um x 1 / 2 = 0.005 um: a gate 84 units wide is 0.42 um, as the
//! .ext file's `w=84` and ext2spice's `w=0.42` of the same device show.

use std::collections::BTreeMap;
use std::path::Path;

/// The length of one unit at `magscale 1 1` in the sky130A technology, in
/// micrometres (the tech file's `scalefactor 10 nanometers`).
pub const SKY130A_LAMBDA_UM: f64 = 0.01;

/// A rectangle in .mag units: x0 < x1, y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    /// Left edge.
    pub x0: i64,
    /// Bottom edge.
    pub y0: i64,
    /// Right edge.
    pub x1: i64,
    /// Top edge.
    pub y1: i64,
}

impl Rect {
    /// Extent along x.
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    /// Extent along y.
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    /// True when the two rectangles overlap or share a stretch of edge of
    /// positive length (corners alone do not count).
    pub fn touches(&self, o: &Rect) -> bool {
        let ox = self.x1.min(o.x1) - self.x0.max(o.x0);
        let oy = self.y1.min(o.y1) - self.y0.max(o.y0);
        (ox >= 0 && oy > 0) || (ox > 0 && oy >= 0)
    }
}

/// One .mag file as read.
#[derive(Debug, Clone, PartialEq)]
pub struct MagLayout {
    /// The `tech` line's name (sky130A).
    pub tech: String,
    /// The `magscale N D` line: one unit is lambda x N / D (1 1 when absent).
    pub magscale: (i64, i64),
    /// Rectangles by layer name, in file order.
    pub layers: BTreeMap<String, Vec<Rect>>,
    /// Names of the subcells placed by `use` lines.
    pub uses: Vec<String>,
}

impl MagLayout {
    /// The length of one unit in micrometres for a tech whose lambda at
    /// `magscale 1 1` is `lambda_um`.
    pub fn unit_um(&self, lambda_um: f64) -> f64 {
        lambda_um * self.magscale.0 as f64 / self.magscale.1 as f64
    }
    /// The rectangles of `layer` (none when the layer is absent).
    pub fn rects(&self, layer: &str) -> &[Rect] {
        self.layers.get(layer).map_or(&[], |v| v.as_slice())
    }
}

/// Parses the four numbers of a `rect` line into a rectangle with positive
/// extents.
fn parse_rect(rest: &[&str]) -> Result<Rect, String> {
    if rest.len() != 4 {
        return Err(format!("rect needs 4 numbers, found {}", rest.len()));
    }
    let n: Vec<i64> = rest
        .iter()
        .map(|t| t.parse::<i64>().map_err(|_| format!("rect coordinate {t:?} is not an integer")))
        .collect::<Result<_, _>>()?;
    let r = Rect { x0: n[0], y0: n[1], x1: n[2], y1: n[3] };
    if r.width() <= 0 || r.height() <= 0 {
        return Err(format!("rect {} {} {} {} has no area", n[0], n[1], n[2], n[3]));
    }
    Ok(r)
}

/// Parses a `magscale N D` line's numbers (both positive).
fn parse_magscale(rest: &[&str]) -> Result<(i64, i64), String> {
    let n: Vec<i64> = rest.iter().filter_map(|t| t.parse::<i64>().ok()).collect();
    if rest.len() != 2 || n.len() != 2 || n[0] <= 0 || n[1] <= 0 {
        return Err(format!("magscale needs two positive integers, found {:?}", rest.join(" ")));
    }
    Ok((n[0], n[1]))
}

/// Parses the text of a .mag file. The first line must be `magic`; a `rect`
/// outside a layer section, a rect with no area or with non-integer numbers, a
/// bad `magscale` or no `tech` line is an error naming the line.
pub fn parse(text: &str) -> Result<MagLayout, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, l)) if l.trim() == "magic" => {}
        _ => return Err("first line is not \"magic\"".into()),
    }
    let mut out = MagLayout { tech: String::new(), magscale: (1, 1), layers: BTreeMap::new(), uses: Vec::new() };
    let mut section: Option<String> = None;
    for (i, line) in lines {
        let at = |m: String| format!("line {}: {m}", i + 1);
        let t: Vec<&str> = line.split_whitespace().collect();
        let Some(&head) = t.first() else { continue };
        if head == "<<" {
            let name = t.get(1).filter(|_| t.len() == 3 && t[2] == ">>").ok_or_else(|| at(format!("bad section line {line:?}")))?;
            section = Some(name.to_string());
            continue;
        }
        match head {
            "tech" => out.tech = t.get(1).ok_or_else(|| at("tech line names no technology".into()))?.to_string(),
            "magscale" => out.magscale = parse_magscale(&t[1..]).map_err(at)?,
            "use" => out.uses.push(t.get(1).ok_or_else(|| at("use line names no cell".into()))?.to_string()),
            "rect" => {
                let layer = section.as_deref().ok_or_else(|| at("rect outside a layer section".into()))?;
                let r = parse_rect(&t[1..]).map_err(at)?;
                out.layers.entry(layer.to_string()).or_default().push(r);
            }
            _ => {}
        }
    }
    if out.tech.is_empty() {
        return Err("no tech line".into());
    }
    // Rects of the labels and properties sections are not layout.
    for s in ["labels", "properties", "end", "checkpaint"] {
        out.layers.remove(s);
    }
    Ok(out)
}

/// Reads and parses a .mag file; an error names the file.
pub fn read(path: &Path) -> Result<MagLayout, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests;
