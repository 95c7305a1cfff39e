//! The spine path as plain data, built from spec [path] and a technology LEF:
//! instances, nets with their RC elements, ports, launch and capture flops and
//! case values. Each load wire of length L on the path's layer at the layer's
//! minimum width W has R = RPERSQ*L/W and C = CPERSQDIST*L*W + 2*EDGECAP*L, cut
//! into `segments` pi sections. The same elements go into the SPEF and the SPICE deck.
//!
//! Node names: a port by its name, an instance pin as `inst/pin`, a wire's
//! inner node as `net:k` (k = 1, 2, ... over the whole net).

use crate::formats::lef::TechLef;
use crate::spec::Spec;
use std::collections::BTreeMap;

/// A cell instance.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// Instance name.
    pub name: String,
    /// Cell name.
    pub cell: String,
    /// Clock pin, for a flop (from the sample's cell entry).
    pub clock: Option<String>,
}

/// One load of a net with its wire's totals.
#[derive(Debug, Clone, PartialEq)]
pub struct RcLoad {
    /// Load pin (`inst/pin` or a port).
    pub pin: String,
    /// Wire length, um.
    pub length_um: f64,
    /// Wire resistance, ohm.
    pub r_ohm: f64,
    /// Wire capacitance to ground, pF.
    pub c_pf: f64,
}

/// A ground capacitor at a node.
#[derive(Debug, Clone, PartialEq)]
pub struct RcCap {
    /// Node name.
    pub node: String,
    /// Capacitance, pF.
    pub c_pf: f64,
}

/// A resistor between two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct RcRes {
    /// One end.
    pub a: String,
    /// Other end.
    pub b: String,
    /// Resistance, ohm.
    pub r_ohm: f64,
}

/// A net with its RC elements.
#[derive(Debug, Clone, PartialEq)]
pub struct RcNet {
    /// Net name.
    pub name: String,
    /// Driver (`inst/pin` or an input port).
    pub driver: String,
    /// Loads.
    pub loads: Vec<RcLoad>,
    /// Ground capacitors, one per node, in node order (driver first).
    pub caps: Vec<RcCap>,
    /// Resistors.
    pub res: Vec<RcRes>,
}

impl RcNet {
    /// Total wire capacitance, pF.
    pub fn total_cap(&self) -> f64 {
        self.caps.iter().map(|c| c.c_pf).sum()
    }
    /// Total resistance of all resistors, ohm.
    pub fn total_res(&self) -> f64 {
        self.res.iter().map(|r| r.r_ohm).sum()
    }
}

/// Input and output ports.
#[derive(Debug, Clone, PartialEq)]
pub struct Ports {
    /// Input ports.
    pub inputs: Vec<String>,
    /// Output ports.
    pub outputs: Vec<String>,
}

/// The spine path.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    /// Module name (spine).
    pub module: String,
    /// Cell instances.
    pub instances: Vec<Instance>,
    /// Nets with RC.
    pub nets: Vec<RcNet>,
    /// Ports.
    pub ports: Ports,
    /// Clock port.
    pub clock_port: String,
    /// Launch flop instance.
    pub launch: String,
    /// Capture flop instance.
    pub capture: String,
    /// Case values on input ports.
    pub case: BTreeMap<String, u8>,
    /// PVT corner name the RC is paired with.
    pub corner: String,
    /// RC corner name.
    pub rc: String,
}

/// R (ohm) and C (pF) of a wire of `length_um` on a layer at its minimum width.
pub fn wire_rc(layer: &crate::formats::lef::RoutingLayer, length_um: f64) -> (f64, f64) {
    let w = layer.width_um;
    let r = layer.rpersq_ohm * length_um / w;
    let c = layer.cpersqdist_pf_um2 * length_um * w + 2.0 * layer.edgecap_pf_um * length_um;
    (r, c)
}

/// True when a node name is an instance pin (`inst/pin`).
pub fn is_inst_pin(node: &str) -> bool {
    node.contains('/')
}

/// Splits `inst/pin`.
pub fn split_pin(node: &str) -> Option<(&str, &str)> {
    node.split_once('/')
}

impl Path {
    /// Builds the path from the spec, the technology LEF of the corner-RC pair
    /// `rc_index` of spec.rc_corners.
    pub fn from_spec(spec: &Spec, tech: &TechLef, rc_index: usize) -> Result<Path, String> {
        let ps = &spec.path;
        let rcc = spec
            .rc_corners
            .get(rc_index)
            .ok_or_else(|| format!("path: no corner-RC pair {rc_index}"))?;
        if rcc.corner != spec.corner.name {
            return Err(format!("path: corner-RC pair {} is for corner {}, not {}", rcc.rc, rcc.corner, spec.corner.name));
        }
        if ps.segments == 0 {
            return Err("path: segments must be at least 1".into());
        }
        let layer = tech.layer(&ps.layer)?;
        let mut instances = Vec::new();
        for i in &ps.instances {
            if instances.iter().any(|x: &Instance| x.name == i.name) {
                return Err(format!("path: instance {} given twice", i.name));
            }
            instances.push(Instance {
                name: i.name.clone(),
                cell: i.cell.clone(),
                clock: spec.cell(&i.cell).and_then(|c| c.clock.clone()),
            });
        }
        let is_port = |n: &str| ps.ports.inputs.iter().any(|p| p == n) || ps.ports.outputs.iter().any(|p| p == n);
        let check_node = |n: &str, what: &str| -> Result<(), String> {
            match split_pin(n) {
                Some((inst, _)) => {
                    if !instances.iter().any(|x| x.name == inst) {
                        return Err(format!("path: {what} {n}: no instance {inst}"));
                    }
                }
                None => {
                    if !is_port(n) {
                        return Err(format!("path: {what} {n} is neither a port nor inst/pin"));
                    }
                }
            }
            Ok(())
        };
        let mut nets = Vec::new();
        for n in &ps.nets {
            check_node(&n.driver, &format!("net {} driver", n.name))?;
            if !is_inst_pin(&n.driver) && !ps.ports.inputs.contains(&n.driver) {
                return Err(format!("path: net {} is driven by {}, not an input port", n.name, n.driver));
            }
            if n.loads.is_empty() {
                return Err(format!("path: net {} has no load", n.name));
            }
            let mut port_on_net = None;
            if !is_inst_pin(&n.driver) {
                port_on_net = Some(n.driver.clone());
            }
            let mut loads = Vec::new();
            let mut caps: Vec<RcCap> = Vec::new();
            let mut res = Vec::new();
            let add_cap = |caps: &mut Vec<RcCap>, node: &str, c: f64| {
                if let Some(x) = caps.iter_mut().find(|x| x.node == node) {
                    x.c_pf += c;
                } else {
                    caps.push(RcCap { node: node.to_string(), c_pf: c });
                }
            };
            let mut k = 0usize;
            for l in &n.loads {
                check_node(&l.pin, &format!("net {} load", n.name))?;
                if !is_inst_pin(&l.pin) {
                    if !ps.ports.outputs.contains(&l.pin) {
                        return Err(format!("path: net {} loads {}, not an output port", n.name, l.pin));
                    }
                    port_on_net = Some(l.pin.clone());
                }
                if !(l.length_um.is_finite() && l.length_um > 0.0) {
                    return Err(format!("path: net {} load {}: length {} um", n.name, l.pin, l.length_um));
                }
                let (r, c) = wire_rc(layer, l.length_um);
                let seg = ps.segments;
                let (rs, cs) = (r / seg as f64, c / seg as f64);
                let mut prev = n.driver.clone();
                for s in 1..=seg {
                    let node = if s == seg {
                        l.pin.clone()
                    } else {
                        k += 1;
                        format!("{}:{}", n.name, k)
                    };
                    add_cap(&mut caps, &prev, cs / 2.0);
                    add_cap(&mut caps, &node, cs / 2.0);
                    res.push(RcRes { a: prev.clone(), b: node.clone(), r_ohm: rs });
                    prev = node;
                }
                loads.push(RcLoad { pin: l.pin.clone(), length_um: l.length_um, r_ohm: r, c_pf: c });
            }
            if let Some(p) = port_on_net {
                if p != n.name {
                    return Err(format!("path: net {} carries port {p}: a port's net is named for the port", n.name));
                }
            }
            nets.push(RcNet { name: n.name.clone(), driver: n.driver.clone(), loads, caps, res });
        }
        for (p, v) in &ps.ports.case {
            if !ps.ports.inputs.contains(p) {
                return Err(format!("path: case value on {p}, not an input port"));
            }
            if *v > 1 {
                return Err(format!("path: case value {v} on {p}"));
            }
        }
        if !ps.ports.inputs.contains(&spec.sdc.clock_port) {
            return Err(format!("path: clock port {} is not an input", spec.sdc.clock_port));
        }
        let path = Path {
            module: "spine".into(),
            instances,
            nets,
            ports: crate::path::Ports { inputs: ps.ports.inputs.clone(), outputs: ps.ports.outputs.clone() },
            clock_port: spec.sdc.clock_port.clone(),
            launch: ps.ports.launch.clone(),
            capture: ps.ports.capture.clone(),
            case: ps.ports.case.clone(),
            corner: rcc.corner.clone(),
            rc: rcc.rc.clone(),
        };
        for f in [&path.launch, &path.capture] {
            path.clock_pin(f)?;
        }
        Ok(path)
    }

    /// An instance by name.
    pub fn instance(&self, name: &str) -> Result<&Instance, String> {
        self.instances
            .iter()
            .find(|i| i.name == name)
            .ok_or_else(|| format!("path: no instance {name}"))
    }

    /// A flop's clock pin as `inst/CLK`.
    pub fn clock_pin(&self, flop: &str) -> Result<String, String> {
        let i = self.instance(flop)?;
        let c = i
            .clock
            .as_ref()
            .ok_or_else(|| format!("path: {flop} ({}) is not a flop of the sample", i.cell))?;
        Ok(format!("{flop}/{c}"))
    }

    /// The net that has `pin` as a load.
    pub fn net_loading(&self, pin: &str) -> Option<&RcNet> {
        self.nets.iter().find(|n| n.loads.iter().any(|l| l.pin == pin))
    }

    /// The net driven by `pin`.
    pub fn net_driven_by(&self, pin: &str) -> Option<&RcNet> {
        self.nets.iter().find(|n| n.driver == pin)
    }

    /// An instance's input pins (`inst/pin`, loads of nets), in net order.
    pub fn input_pins(&self, inst: &str) -> Vec<String> {
        let pre = format!("{inst}/");
        let mut v = Vec::new();
        for n in &self.nets {
            for l in &n.loads {
                if l.pin.starts_with(&pre) {
                    v.push(l.pin.clone());
                }
            }
        }
        v
    }

    /// An instance's output pins (`inst/pin`, drivers of nets), in net order.
    pub fn output_pins(&self, inst: &str) -> Vec<String> {
        let pre = format!("{inst}/");
        self.nets.iter().filter(|n| n.driver.starts_with(&pre)).map(|n| n.driver.clone()).collect()
    }

    /// The clock path pins from the clock port to a flop's clock pin:
    /// port, then input and output of each buffer, then the flop's clock pin.
    pub fn clock_pins_to(&self, flop: &str) -> Result<Vec<String>, String> {
        let mut pin = self.clock_pin(flop)?;
        let mut back = vec![pin.clone()];
        for _ in 0..=self.nets.len() {
            let net = self
                .net_loading(&pin)
                .ok_or_else(|| format!("path: clock pin {pin} of {flop} is on no net"))?;
            back.push(net.driver.clone());
            let Some((inst, _)) = split_pin(&net.driver) else {
                if net.driver != self.clock_port {
                    return Err(format!("path: clock of {flop} comes from port {}, not {}", net.driver, self.clock_port));
                }
                back.reverse();
                return Ok(back);
            };
            let ins = self.input_pins(inst);
            if ins.len() != 1 {
                return Err(format!(
                    "path: clock path of {flop} passes {inst} with {} inputs (one expected)",
                    ins.len()
                ));
            }
            pin = ins[0].clone();
            back.push(pin.clone());
        }
        Err(format!("path: clock path of {flop} loops"))
    }

    /// The data path pins: launch clock pin, launch output, then input and output
    /// of each cell, ending at the capture flop's data pin.
    pub fn data_pins(&self) -> Result<Vec<String>, String> {
        let start = self.clock_pin(&self.launch)?;
        let outs = self.output_pins(&self.launch);
        if outs.len() != 1 {
            return Err(format!("path: launch flop {} has {} outputs on nets", self.launch, outs.len()));
        }
        let cap_clk = self.clock_pin(&self.capture)?;
        let cap_pre = format!("{}/", self.capture);
        // Depth-first search from the launch output, at most one visit a pin.
        let mut seen = std::collections::BTreeSet::new();
        fn dfs(
            p: &Path,
            pin: &str,
            cap_pre: &str,
            cap_clk: &str,
            seen: &mut std::collections::BTreeSet<String>,
        ) -> Option<Vec<String>> {
            if !seen.insert(pin.to_string()) {
                return None;
            }
            let net = p.net_driven_by(pin)?;
            for l in &net.loads {
                if l.pin.starts_with(cap_pre) && l.pin != cap_clk {
                    return Some(vec![l.pin.clone()]);
                }
                let (inst, _) = split_pin(&l.pin)?;
                if p.instance(inst).ok()?.clock.is_some() {
                    continue;
                }
                for o in p.output_pins(inst) {
                    if let Some(mut rest) = dfs(p, &o, cap_pre, cap_clk, seen) {
                        let mut v = vec![l.pin.clone(), o];
                        v.append(&mut rest);
                        return Some(v);
                    }
                }
            }
            None
        }
        let rest = dfs(self, &outs[0], &cap_pre, &cap_clk, &mut seen)
            .ok_or_else(|| format!("path: no data path from {} to {}", outs[0], self.capture))?;
        let mut v = vec![start, outs[0].clone()];
        v.extend(rest);
        Ok(v)
    }

    /// The last pin shared by the launch and capture clock paths (the CRPR
    /// common point), found from the structure.
    pub fn crpr_common_point(&self) -> Result<String, String> {
        let a = self.clock_pins_to(&self.launch)?;
        let b = self.clock_pins_to(&self.capture)?;
        let mut last = None;
        for (x, y) in a.iter().zip(b.iter()) {
            if x != y {
                break;
            }
            last = Some(x.clone());
        }
        last.ok_or_else(|| "path: launch and capture clock paths share no pin".into())
    }
}

#[cfg(test)]
pub(crate) mod tests;
