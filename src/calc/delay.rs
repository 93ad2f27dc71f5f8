// Delay calculation on the aged tables

use super::library::{Arc, Corner, Outside, Weights};
use super::verilog::{Direction, Netlist, Source};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, HashMap};

/// What drives a net.
#[derive(Clone, Debug, PartialEq)]
pub enum Driver {
    Port(String),
    Pin { instance: usize, pin: String },
    Constant(bool),
}

#[derive(Clone, Debug, Default)]
pub struct Net {
    /// every name of the net, its first name first; assigns join names
    pub names: Vec<String>,
    pub drivers: Vec<Driver>,
    /// instance input pins
    pub loads: Vec<(usize, String)>,
    /// output ports on the net
    pub ports: Vec<String>,
}

impl Net {
    pub fn name(&self) -> &str {
        &self.names[0]
    }

    pub fn constant(&self) -> Option<bool> {
        self.drivers.iter().find_map(|driver| match driver {
            Driver::Constant(value) => Some(*value),
            _ => None,
        })
    }
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub line: usize,
    /// net of every connected pin
    pub pins: BTreeMap<String, usize>,
}

/// A mapped netlist joined to the cells of a corner.
#[derive(Clone, Debug)]
pub struct Design {
    pub file: String,
    pub module: String,
    pub nets: Vec<Net>,
    pub instances: Vec<Instance>,
    /// input ports and their nets
    pub inputs: Vec<(String, usize)>,
    /// output ports and their nets
    pub outputs: Vec<(String, usize)>,
    /// instances in topological order
    pub order: Vec<usize>,
}

fn find(parent: &mut [usize], mut x: usize) -> usize {
    while parent[x] != x {
        parent[x] = parent[parent[x]];
        x = parent[x];
    }
    x
}

/// Join the netlist to the corner's cells, find every net's drivers and loads,
/// and order the instances. A net with two drivers that are not all three-state
/// outputs, an undriven load and a combinational loop are errors.
pub fn build(netlist: &Netlist, corner: &Corner) -> Result<Design> {
    let file = &netlist.file;

    // join the names that assigns connect
    let mut index: HashMap<&str, usize> = HashMap::new();
    for (k, name) in netlist.nets.iter().enumerate() {
        index.insert(name.as_str(), k);
    }
    let known = |name: &str, line: usize| index.get(name).copied().ok_or_else(|| anyhow!("{file}:{line}: net {name} is not declared"));
    let mut parent: Vec<usize> = (0..netlist.nets.len() + 2).collect();
    let constants = [netlist.nets.len(), netlist.nets.len() + 1];
    for assign in &netlist.assigns {
        let target = known(&assign.target, assign.line)?;
        let source = match &assign.source {
            Source::Net(name) => known(name, assign.line)?,
            Source::Constant(value) => constants[*value as usize],
        };
        let (a, b) = (find(&mut parent, target), find(&mut parent, source));
        if a != b {
            // keep the earlier name, and a constant as the root
            let (root, child) = if b >= netlist.nets.len() || (a < netlist.nets.len() && b < a) { (b, a) } else { (a, b) };
            parent[child] = root;
        }
    }

    // number the joined nets
    let mut net_of: Vec<usize> = vec![usize::MAX; parent.len()];
    let mut nets: Vec<Net> = Vec::new();
    for k in 0..parent.len() {
        let root = find(&mut parent, k);
        if net_of[root] == usize::MAX {
            net_of[root] = nets.len();
            nets.push(Net::default());
            if root >= netlist.nets.len() {
                nets[net_of[root]].drivers.push(Driver::Constant(root == constants[1]));
            }
        }
        net_of[k] = net_of[root];
        if k < netlist.nets.len() {
            nets[net_of[k]].names.push(netlist.nets[k].clone());
        }
    }
    for (value, &slot) in constants.iter().enumerate() {
        let net = &mut nets[net_of[slot]];
        if net.names.is_empty() {
            net.names.push(format!("1'b{value}"));
        }
    }
    if let Some(net) = nets.iter().find(|net| net.drivers.iter().filter(|driver| matches!(driver, Driver::Constant(_))).count() > 1) {
        bail!("{file}: net {} is tied to both 0 and 1", net.name());
    }

    // ports
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &netlist.ports {
        let net = net_of[known(&port.name, port.line)?];
        match port.direction {
            Direction::Input => {
                nets[net].drivers.push(Driver::Port(port.name.clone()));
                inputs.push((port.name.clone(), net));
            }
            Direction::Output => {
                nets[net].ports.push(port.name.clone());
                outputs.push((port.name.clone(), net));
            }
            Direction::Inout => bail!("{file}:{}: inout port {} is not timed by calc", port.line, port.name),
        }
    }

    // instances
    let mut instances = Vec::new();
    let mut names: HashMap<&str, usize> = HashMap::new();
    for (k, instance) in netlist.instances.iter().enumerate() {
        let place = format!("{file}:{}", instance.line);
        if names.insert(instance.name.as_str(), k).is_some() {
            bail!("{place}: instance {} is placed twice", instance.name);
        }
        let cell = corner.cells.get(&instance.cell).ok_or_else(|| anyhow!("{place}: cell {} of instance {} is not in the libraries of corner {}", instance.cell, instance.name, corner.corner))?;
        let mut pins = BTreeMap::new();
        for (pin, source) in &instance.connections {
            let is_input = cell.inputs.contains(pin);
            if !is_input && !cell.outputs.contains(pin) {
                bail!("{place}: cell {} has no pin {pin} (instance {})", cell.name, instance.name);
            }
            let Some(source) = source else {
                if is_input {
                    bail!("{place}: input {pin} of instance {} is not connected", instance.name);
                }
                continue;
            };
            let net = match source {
                Source::Net(name) => net_of[known(name, instance.line)?],
                Source::Constant(value) => net_of[constants[*value as usize]],
            };
            if pins.insert(pin.clone(), net).is_some() {
                bail!("{place}: pin {pin} of instance {} is connected twice", instance.name);
            }
            if is_input {
                nets[net].loads.push((k, pin.clone()));
            } else {
                nets[net].drivers.push(Driver::Pin { instance: k, pin: pin.clone() });
            }
        }
        if let Some(pin) = cell.inputs.iter().find(|pin| !pins.contains_key(*pin)) {
            bail!("{place}: input {pin} of instance {} is not connected", instance.name);
        }
        instances.push(Instance { name: instance.name.clone(), cell: instance.cell.clone(), line: instance.line, pins });
    }

    // check the drivers of every net in use
    for net in &nets {
        if net.loads.is_empty() && net.ports.is_empty() {
            continue;
        }
        match net.drivers.as_slice() {
            [] => bail!("{file}: net {} has loads but no driver", net.name()),
            [_] => {}
            many => {
                let three_state = many.iter().all(|driver| match driver {
                    Driver::Pin { instance, pin } => corner.cells[&instances[*instance].cell].three_state.contains_key(pin),
                    _ => false,
                });
                if !three_state {
                    let named: Vec<String> = many.iter().map(|driver| describe(driver, &instances)).collect();
                    bail!("{file}: net {} is driven by {}, and only three-state outputs may share a net", net.name(), named.join(" and "));
                }
            }
        }
    }

    let order = topological(&nets, &instances, corner, file)?;
    Ok(Design { file: file.clone(), module: netlist.module.clone(), nets, instances, inputs, outputs, order })
}

fn describe(driver: &Driver, instances: &[Instance]) -> String {
    match driver {
        Driver::Port(name) => format!("input port {name}"),
        Driver::Pin { instance, pin } => format!("{}/{pin}", instances[*instance].name),
        Driver::Constant(value) => format!("constant {}", *value as u8),
    }
}

/// Order the instances so that each comes after every instance that drives one of its inputs.
fn topological(nets: &[Net], instances: &[Instance], corner: &Corner, file: &str) -> Result<Vec<usize>> {
    let mut waiting = vec![0usize; instances.len()];
    let mut fanout: Vec<Vec<usize>> = vec![Vec::new(); instances.len()];
    for net in nets {
        for driver in &net.drivers {
            if let Driver::Pin { instance, .. } = driver {
                for (load, _) in &net.loads {
                    fanout[*instance].push(*load);
                    waiting[*load] += 1;
                }
            }
        }
    }
    let mut ready: Vec<usize> = (0..instances.len()).filter(|&k| waiting[k] == 0).rev().collect();
    let mut order = Vec::with_capacity(instances.len());
    while let Some(k) = ready.pop() {
        order.push(k);
        for &next in &fanout[k] {
            waiting[next] -= 1;
            if waiting[next] == 0 {
                ready.push(next);
            }
        }
    }
    if order.len() == instances.len() {
        return Ok(order);
    }

    // walk back from a waiting instance until one repeats, which closes a loop
    let stuck = (0..instances.len()).find(|&k| waiting[k] > 0).unwrap_or(0);
    let mut seen: Vec<Option<usize>> = vec![None; instances.len()];
    let mut path: Vec<(usize, usize)> = Vec::new();
    let mut at = stuck;
    loop {
        if let Some(start) = seen[at] {
            let names: Vec<&str> = path[start..].iter().map(|&(_, net)| nets[net].name()).collect();
            bail!("{file}: combinational loop through nets {}", names.join(", "));
        }
        seen[at] = Some(path.len());
        let cell = &instances[at];
        let (net, driver) = cell
            .pins
            .iter()
            .filter(|(pin, _)| corner.cells[&cell.cell].inputs.contains(pin))
            .find_map(|(_, &net)| {
                nets[net].drivers.iter().find_map(|driver| match driver {
                    Driver::Pin { instance, .. } if waiting[*instance] > 0 => Some((net, *instance)),
                    _ => None,
                })
            })
            .ok_or_else(|| anyhow!("{file}: the instances cannot be ordered, and no loop is found"))?;
        path.push((at, net));
        at = driver;
    }
}

/// Arrival and slew of one net and edge, with the arc that gave the arrival.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct EdgeState {
    pub arrival: Option<f64>,
    pub slew: f64,
    pub from: Option<usize>,
}

/// One timed arc of one instance.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    pub instance: usize,
    pub group: usize,
    pub arc: Arc,
    pub from_net: usize,
    pub to_net: usize,
    pub input_slew: f64,
    pub load: f64,
    pub delay: f64,
    pub slew: f64,
}

#[derive(Clone, Debug)]
pub struct Timing {
    /// [rise, fall] of every net
    pub nets: Vec<[EdgeState; 2]>,
    /// [rise, fall] load of every net (F)
    pub loads: Vec<[f64; 2]>,
    pub arcs: Vec<Timed>,
    /// lookups below the first index value, per instance
    pub outside: Vec<Vec<Outside>>,
}

#[derive(Clone, Copy, Debug)]
pub struct Settings {
    /// capacitance of each output port (F)
    pub port_load: f64,
    /// slew of every input port, both edges (s)
    pub input_slew: f64,
}

fn edge(rise: bool) -> usize {
    if rise { 0 } else { 1 }
}

/// Load of every net and edge: every pin's capacitance at its own instance's
/// shift, a three-state driver's own included as OpenSTA sums it, and the port load.
pub fn loads(design: &Design, corner: &Corner, weights: &[Weights], settings: &Settings) -> Vec<[f64; 2]> {
    let mut out = vec![[0.0; 2]; design.nets.len()];
    for (net, load) in design.nets.iter().zip(out.iter_mut()) {
        for rise in [true, false] {
            let mut sum = settings.port_load * net.ports.len() as f64;
            let pins = net.loads.iter().map(|(k, pin)| (*k, pin)).chain(net.drivers.iter().filter_map(|driver| match driver {
                Driver::Pin { instance, pin } => Some((*instance, pin)),
                _ => None,
            }));
            for (k, pin) in pins {
                let cell = &corner.cells[&design.instances[k].cell];
                sum += corner.capacitance(cell, pin, rise, &weights[k]).unwrap_or(0.0);
            }
            load[edge(rise)] = sum;
        }
    }
    out
}

/// Keep the latest arrival with the arc that gave it, and the largest slew,
/// each on its own as OpenSTA does; a tie keeps the earlier arc.
pub fn keep_worst(state: &mut EdgeState, arrival: f64, slew: f64, arc: usize) {
    if state.arrival.is_none_or(|worst| arrival > worst) {
        state.arrival = Some(arrival);
        state.from = Some(arc);
    }
    state.slew = state.slew.max(slew);
}

/// Time the design with every instance at its own shift.
pub fn time(design: &Design, corner: &Corner, shifts: &[f64], settings: &Settings) -> Result<Timing> {
    if shifts.len() != design.instances.len() {
        bail!("{} shifts for {} instances", shifts.len(), design.instances.len());
    }
    let weights: Vec<Weights> = design
        .instances
        .iter()
        .zip(shifts)
        .map(|(instance, &shift)| corner.weights(shift).map_err(|error| anyhow!("instance {}: {error}", instance.name)))
        .collect::<Result<_>>()?;
    let loads = loads(design, corner, &weights, settings);
    let mut nets = vec![[EdgeState::default(); 2]; design.nets.len()];
    for (_, net) in &design.inputs {
        for state in nets[*net].iter_mut() {
            state.arrival = Some(0.0);
            state.slew = state.slew.max(settings.input_slew);
        }
    }
    let mut arcs = Vec::new();
    let mut outside = vec![Vec::new(); design.instances.len()];
    for &k in &design.order {
        let instance = &design.instances[k];
        let cell = &corner.cells[&instance.cell];
        for (g, group) in cell.groups.iter().enumerate() {
            let (Some(&from_net), Some(&to_net)) = (instance.pins.get(&group.related), instance.pins.get(&group.pin)) else { continue };
            for arc in group.arcs() {
                let from = nets[from_net][edge(arc.from_rise)];
                let Some(arrival) = from.arrival else { continue };
                let load = loads[to_net][edge(arc.to_rise)];
                let place = || format!("{}:{}: instance {} ({}) {} to {}", design.file, instance.line, instance.name, cell.name, group.related, group.pin);
                let delay_table = group.delay(arc.to_rise).ok_or_else(|| anyhow!("{}: no delay table", place()))?;
                let delay = delay_table.lookup(&weights[k], from.slew, load, &mut outside[k]).map_err(|error| anyhow!("{}: {error}", place()))?;
                let slew = match group.slew(arc.to_rise) {
                    Some(table) => table.lookup(&weights[k], from.slew, load, &mut outside[k]).map_err(|error| anyhow!("{}: {error}", place()))?.max(0.0),
                    None => 0.0,
                };
                let index = arcs.len();
                arcs.push(Timed { instance: k, group: g, arc, from_net, to_net, input_slew: from.slew, load, delay, slew });
                keep_worst(&mut nets[to_net][edge(arc.to_rise)], arrival + delay, slew, index);
            }
        }
    }
    Ok(Timing { nets, loads, arcs, outside })
}

/// One step of a path: the net reached, its edge, and the arc that reached it (None at the start).
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub net: usize,
    pub rise: bool,
    pub arc: Option<usize>,
}

/// The path to the worst arrival of one net and edge, from its start.
pub fn path(timing: &Timing, net: usize, rise: bool) -> Vec<Step> {
    let mut steps = Vec::new();
    let (mut net, mut rise) = (net, rise);
    loop {
        let from = timing.nets[net][edge(rise)].from;
        steps.push(Step { net, rise, arc: from });
        match from {
            Some(index) => {
                let arc = &timing.arcs[index];
                net = arc.from_net;
                rise = arc.arc.from_rise;
            }
            None => break,
        }
    }
    steps.reverse();
    steps
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::calc::library::read_corner;
    use crate::calc::verilog::parse;
    use std::path::Path;
    use std::sync::OnceLock;

    fn corner() -> &'static Corner {
        static CORNER: OnceLock<Corner> = OnceLock::new();
        CORNER.get_or_init(|| read_corner(Path::new("lib"), "tt").unwrap())
    }

    fn design(body: &str) -> Result<Design> {
        let text = format!("module t(a, b, c, y);\n  input a;\n  input b;\n  input c;\n  output y;\n{body}endmodule\n");
        build(&parse(&text, "t.v")?, corner())
    }

    const SETTINGS: Settings = Settings { port_load: 5e-15, input_slew: 20e-12 };

    #[test]
    fn worst_arrival_and_slew_are_kept_in_either_order() {
        let mut first = EdgeState::default();
        keep_worst(&mut first, 1.0, 5.0, 0);
        keep_worst(&mut first, 2.0, 3.0, 1);
        let mut second = EdgeState::default();
        keep_worst(&mut second, 2.0, 3.0, 1);
        keep_worst(&mut second, 1.0, 5.0, 0);
        for state in [first, second] {
            assert_eq!((state.arrival, state.slew, state.from), (Some(2.0), 5.0, Some(1)));
        }
    }

    #[test]
    fn a_chain_is_timed_in_order_with_every_pin_in_the_load() {
        let body = "  wire n1;\n  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(c), .Y(y));\n  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1));\n";
        let design = design(body).unwrap();
        assert_eq!(design.order, vec![1, 0]);
        let timing = time(&design, corner(), &[0.0, 0.0], &SETTINGS).unwrap();
        let n1 = design.nets.iter().position(|net| net.name() == "n1").unwrap();
        let nand = &corner().cells["sky130_fd_sc_hd__nand2_1"];
        let rise_a = nand.capacitance["A"][0].0;
        assert!((timing.loads[n1][0] - rise_a).abs() < 1e-24);
        let y = design.outputs[0].1;
        assert!((timing.loads[y][0] - 5e-15).abs() < 1e-24);
        let arrival = timing.nets[y][0].arrival.unwrap();
        let steps = path(&timing, y, true);
        assert_eq!(steps.len(), 3);
        let sum: f64 = steps.iter().filter_map(|step| step.arc).map(|arc| timing.arcs[arc].delay).sum();
        assert!((sum - arrival).abs() < 1e-18);
    }

    #[test]
    fn a_combinational_loop_names_its_nets() {
        let body = "  wire n1;\n  wire n2;\n  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(n2), .Y(n1));\n  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(b), .Y(n2));\n  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));\n";
        let message = design(body).unwrap_err().to_string();
        assert!(message.contains("combinational loop through nets") && message.contains("n1") && message.contains("n2"), "{message}");
    }

    #[test]
    fn two_ordinary_drivers_or_none_fail() {
        let body = "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n  sky130_fd_sc_hd__inv_1 u2 (.A(b), .Y(y));\n";
        let message = design(body).unwrap_err().to_string();
        assert!(message.contains("net y is driven by u1/Y and u2/Y"), "{message}");
        let body = "  wire n1;\n  sky130_fd_sc_hd__inv_1 u1 (.A(n1), .Y(y));\n";
        assert!(design(body).unwrap_err().to_string().contains("net n1 has loads but no driver"));
    }

    #[test]
    fn two_enable_buffers_share_a_net_with_both_z_pins_in_its_load() {
        let body = "  wire n1;\n  sky130_fd_sc_hd__inv_1 u0 (.A(c), .Y(n1));\n  sky130_fd_sc_hd__ebufn_2 u1 (.A(a), .TE_B(c), .Z(y));\n  sky130_fd_sc_hd__ebufn_2 u2 (.A(b), .TE_B(n1), .Z(y));\n";
        let design = design(body).unwrap();
        let timing = time(&design, corner(), &[0.0; 3], &SETTINGS).unwrap();
        let z = corner().cells["sky130_fd_sc_hd__ebufn_2"].capacitance["Z"][0];
        let y = design.outputs[0].1;
        assert!((timing.loads[y][0] - (5e-15 + 2.0 * z.0)).abs() < 1e-24, "{}", timing.loads[y][0]);
    }

    #[test]
    fn unknown_cells_and_pins_fail_with_file_and_line() {
        let message = design("  nokit_nand2 u1 (.A(a), .B(b), .Y(y));\n").unwrap_err().to_string();
        assert!(message.starts_with("t.v:6:") && message.contains("cell nokit_nand2"), "{message}");
        let message = design("  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .C(b), .Y(y));\n").unwrap_err().to_string();
        assert!(message.starts_with("t.v:6:") && message.contains("no pin C"), "{message}");
        let message = design("  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .Y(y));\n").unwrap_err().to_string();
        assert!(message.contains("input B of instance u1 is not connected"), "{message}");
    }

    #[test]
    fn a_slew_above_the_index_names_the_instance() {
        // a chain of inv_1 into a large port load gives a slew far above 1.5 ns
        let body = "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n";
        let design = design(body).unwrap();
        let heavy = Settings { port_load: 1e-12, input_slew: 20e-12 };
        let message = time(&design, corner(), &[0.0], &heavy).unwrap_err().to_string();
        assert!(message.contains("instance u1 (sky130_fd_sc_hd__inv_1) A to Y") && message.contains("above the last index value"), "{message}");
    }
}
