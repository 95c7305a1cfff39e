//! Liberty unit strings ("1ns", "1kohm", capacitive_load_unit (1, pf)) read
//! into SI values and written back from them.

const PREFIXES: [(&str, f64); 9] = [
    ("", 1.0),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("k", 1e3),
    ("M", 1e6),
    ("G", 1e9),
];

/// Reads a unit string such as "1ns", "10ps", "1V", "1mA", "1kohm", "1nW"
/// whose base unit is `base` ("s", "V", "A", "ohm", "W"; matched without
/// regard to case). Returns the value in the base unit.
pub fn parse_unit(text: &str, base: &str) -> Result<f64, String> {
    let t = text.trim();
    let split = t
        .find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '+' | '-' | 'e' | 'E')))
        .ok_or_else(|| format!("unit '{text}' has no unit name"))?;
    // The longest numeric prefix that parses is the number.
    let mut cut = split;
    let mut num = None;
    while cut > 0 {
        if let Ok(v) = t[..cut].parse::<f64>() {
            num = Some(v);
            break;
        }
        cut -= 1;
    }
    let num = num.ok_or_else(|| format!("unit '{text}' has no number"))?;
    let rest = t[cut..].trim();
    scale_of(rest, base)
        .map(|s| num * s)
        .ok_or_else(|| format!("unit '{text}': '{rest}' is not a {base} unit"))
}

/// The scale of a prefixed unit name ("ns" with base "s" is 1e-9).
pub fn scale_of(name: &str, base: &str) -> Option<f64> {
    let lower = name.to_ascii_lowercase();
    let base_l = base.to_ascii_lowercase();
    let prefix_len = lower.strip_suffix(&base_l).map(|p| p.len())?;
    let prefix = &name[..prefix_len];
    // "M" (mega) and "m" (milli) differ only by case; Liberty writes "mA",
    // "mV", "Mohm". Upper-case M is mega, anything else by its lower case.
    if prefix == "M" {
        return Some(1e6);
    }
    let p = prefix.to_ascii_lowercase();
    PREFIXES.iter().find(|(n, _)| *n == p).map(|(_, s)| *s)
}

/// Writes an SI value as "<1|10|100><prefix><base>" (e.g. 1e-9, "s" gives
/// "1ns"), or None when it cannot be written so.
pub fn format_unit(value: f64, base: &str) -> Option<String> {
    for (p, s) in PREFIXES {
        for m in [1.0, 10.0, 100.0] {
            if ((value / s) - m).abs() <= 1e-9 * m {
                return Some(format!("{}{}{}", m as u32, p, base));
            }
        }
    }
    None
}

/// capacitive_load_unit arguments (number, "ff" or "pf") for a unit in
/// farads: pf when the unit is 1 pF or more, ff below.
pub fn format_cap_unit(farads: f64) -> Option<(String, &'static str)> {
    if !(farads.is_finite() && farads > 0.0) {
        return None;
    }
    let (name, s) = if farads >= 1e-12 * (1.0 - 1e-9) {
        ("pf", 1e-12)
    } else {
        ("ff", 1e-15)
    };
    Some((super::writer::num(farads / s), name))
}

/// A unit ratio, snapped to the exact power of ten when it is one to within
/// rounding (1e-9 / 1e-12 gives 1000 and not 1000.0000000000001).
pub fn snap_decade(ratio: f64) -> f64 {
    if !(ratio.is_finite() && ratio > 0.0) {
        return ratio;
    }
    let k = ratio.log10().round() as i32;
    let p = 10f64.powi(k);
    if (ratio / p - 1.0).abs() < 1e-12 {
        p
    } else {
        ratio
    }
}

#[cfg(test)]
mod tests;
