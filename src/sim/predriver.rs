//! The pre-driver chain of a gate-driven input (spec `[sample.input]`): which
//! kit cells, in order from the source, with their simulation netlists (of the
//! run's netlist kind), their input and output pins and whether each inverts.
//! Plain data shared by characterization and the direct runs; each writes its
//! own deck lines and tuning from it.

use crate::formats::liberty::Library;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// One cell of the chain.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    /// Cell name.
    pub cell: String,
    /// Its simulation netlist.
    pub netlist: PathBuf,
    /// The subcircuit's ports in order.
    pub ports: Vec<String>,
    /// The input pin.
    pub input: String,
    /// The output pin.
    pub output: String,
    /// True when the output function is the input's complement.
    pub inverting: bool,
}

/// The chain, first stage (fed by the source ramp) first.
#[derive(Debug, Clone, PartialEq)]
pub struct Predriver {
    /// Stages in order.
    pub stages: Vec<Stage>,
}

impl Predriver {
    /// True when the chain inverts (an odd count of inverting stages): a
    /// rising edge at the cell's pin then needs a falling source ramp.
    pub fn inverting(&self) -> bool {
        self.stages.iter().filter(|s| s.inverting).count() % 2 == 1
    }
}

/// Builds the chain of `cells` (the spec's `sample.input.predriver`) from the
/// kit Liberty (pins and functions) and the run's netlists (`netlists` by cell,
/// with `ports` by cell). Each cell must be in the kit Liberty with exactly one
/// input pin and one output pin whose function is the input or its
/// complement, and must have a netlist; otherwise the error names the cell and
/// what is wrong.
pub fn build(
    cells: &[String],
    kit: &Library,
    netlists: &BTreeMap<String, PathBuf>,
    ports: &BTreeMap<String, Vec<String>>,
) -> Result<Predriver, String> {
    if cells.is_empty() {
        return Err("pre-driver: no cell given".into());
    }
    let stages = cells.iter().map(|c| stage(c, kit, netlists, ports)).collect::<Result<Vec<_>, _>>()?;
    Ok(Predriver { stages })
}

/// One stage of [`build`].
fn stage(cell: &str, kit: &Library, netlists: &BTreeMap<String, PathBuf>, ports: &BTreeMap<String, Vec<String>>) -> Result<Stage, String> {
    let lc = kit
        .cells
        .iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| format!("pre-driver cell {cell}: not in the kit Liberty {}", kit.name))?;
    let inputs: Vec<_> = lc.pins.iter().filter(|p| p.direction == "input").collect();
    let outputs: Vec<_> = lc.pins.iter().filter(|p| p.direction == "output").collect();
    if inputs.len() != 1 || outputs.len() != 1 {
        return Err(format!(
            "pre-driver cell {cell}: needs one input and one output pin, the kit Liberty gives {} and {}",
            inputs.len(),
            outputs.len()
        ));
    }
    let (input, output) = (inputs[0].name.clone(), outputs[0].name.clone());
    let function = outputs[0]
        .function
        .as_deref()
        .ok_or_else(|| format!("pre-driver cell {cell}: output {output} has no function in the kit Liberty"))?;
    let inverting = sense_of(function, &input).ok_or_else(|| {
        format!("pre-driver cell {cell}: output function \"{function}\" is neither {input} nor its complement")
    })?;
    let netlist = netlists.get(cell).cloned().ok_or_else(|| format!("pre-driver cell {cell}: no netlist"))?;
    let ports = ports.get(cell).cloned().ok_or_else(|| format!("pre-driver cell {cell}: no port list"))?;
    for pin in [&input, &output] {
        if !ports.contains(pin) {
            return Err(format!("pre-driver cell {cell}: pin {pin} is not a port of its netlist"));
        }
    }
    Ok(Stage { cell: cell.to_string(), netlist, ports, input, output, inverting })
}

/// Some(true) for a function that is the complement of `input` ("!A", "A'",
/// "(!A)"), Some(false) for `input` itself, None otherwise.
fn sense_of(function: &str, input: &str) -> Option<bool> {
    let f: String = function.chars().filter(|c| !c.is_whitespace() && *c != '(' && *c != ')').collect();
    if f == input {
        Some(false)
    } else if f == format!("!{input}") || f == format!("{input}'") {
        Some(true)
    } else {
        None
    }
}

#[cfg(test)]
mod tests;
