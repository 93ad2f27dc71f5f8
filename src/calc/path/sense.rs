// Side levels that sensitise a path

use crate::calc::delay::{Design, Driver};
use crate::calc::library::Corner;
use crate::liberty::verilog::{parse_function, Function};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// Free inputs enumerated at most; more must be fixed by the user.
pub const MAX_FREE: usize = 16;

/// Distinct side states simulated at most for one path.
pub const MAX_STATES: usize = 16;

/// One arc of the path: an instance's pins, nets and edges.
#[derive(Clone, Debug, PartialEq)]
pub struct Hop {
    pub instance: usize,
    pub related: String,
    pub pin: String,
    /// `when` of the timing group that calc took
    pub when: Option<String>,
    pub from_net: usize,
    pub to_net: usize,
    pub from_rise: bool,
    pub to_rise: bool,
}

/// One output of one instance.
#[derive(Clone, Debug)]
struct Output {
    net: usize,
    function: Function,
    /// the output is off while this is true
    off: Option<Function>,
}

/// The logic of every instance of a design, from the Liberty functions.
#[derive(Clone, Debug)]
pub struct Logic {
    inputs: Vec<Vec<String>>,
    outputs: Vec<Vec<Output>>,
    /// clock pin of every domino instance
    clocks: Vec<Option<String>>,
}

fn parse(text: &str, what: &str) -> Result<Function> {
    parse_function(text).with_context(|| format!("{what} {text:?}"))
}

impl Logic {
    /// `clocks` names the clock pin of each domino cell, whose inputs must not fall while it is high.
    pub fn new(design: &Design, corner: &Corner, clocks: &BTreeMap<String, String>) -> Result<Logic> {
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for instance in &design.instances {
            let cell = &corner.cells[&instance.cell];
            inputs.push(cell.inputs.clone());
            let mut found = Vec::new();
            for pin in &cell.outputs {
                let Some(&net) = instance.pins.get(pin) else { continue };
                let text = corner.functions.get(&cell.name).and_then(|pins| pins.get(pin)).ok_or_else(|| anyhow!("cell {} has no function on output {pin}", cell.name))?;
                let function = parse(text, &format!("function of {} {pin}", cell.name))?;
                let off = cell.three_state.get(pin).map(|text| parse(text, &format!("three_state of {} {pin}", cell.name))).transpose()?;
                found.push(Output { net, function, off });
            }
            outputs.push(found);
        }
        let clocks = design.instances.iter().map(|instance| clocks.get(&instance.cell).cloned()).collect();
        Ok(Logic { inputs, outputs, clocks })
    }

    /// Level of every net for levels of the input ports; None where a net
    /// floats, fights or depends on such a net.
    pub fn levels(&self, design: &Design, inputs: &[bool]) -> Vec<Option<bool>> {
        let mut levels: Vec<Option<bool>> = design.nets.iter().map(|net| net.constant()).collect();
        for ((_, net), &level) in design.inputs.iter().zip(inputs) {
            levels[*net] = Some(level);
        }
        let mut driven: Vec<Vec<(Option<bool>, Option<bool>)>> = vec![Vec::new(); design.nets.len()];
        for &k in &design.order {
            let pins = self.pin_levels(design, k, &levels);
            for output in &self.outputs[k] {
                let value = output.function.eval(&pins).ok();
                let enabled = match &output.off {
                    None => Some(true),
                    Some(off) => off.eval(&pins).ok().map(|off| !off),
                };
                driven[output.net].push((enabled, value));
                levels[output.net] = resolve(&driven[output.net]);
            }
        }
        levels
    }

    /// Instance pins that drive a net and are enabled, or None where an enable is unknown.
    pub fn enabled(&self, design: &Design, net: usize, levels: &[Option<bool>]) -> Option<Vec<usize>> {
        let mut found = Vec::new();
        for driver in &design.nets[net].drivers {
            let Driver::Pin { instance, .. } = driver else {
                return Some(vec![usize::MAX]);
            };
            let output = self.outputs[*instance].iter().find(|output| output.net == net)?;
            let on = match &output.off {
                None => true,
                Some(off) => !off.eval(&self.pin_levels(design, *instance, levels)).ok()?,
            };
            if on {
                found.push(*instance);
            }
        }
        Some(found)
    }

    /// Known levels of the input pins of an instance. A function that reads
    /// a pin left out fails to evaluate, which stands for an unknown output.
    fn pin_levels(&self, design: &Design, instance: usize, levels: &[Option<bool>]) -> BTreeMap<String, bool> {
        let pins = &design.instances[instance].pins;
        self.inputs[instance].iter().filter_map(|pin| levels[pins[pin]].map(|level| (pin.clone(), level))).collect()
    }

    pub fn clock(&self, instance: usize) -> Option<&str> {
        self.clocks[instance].as_deref()
    }
}

fn resolve(driven: &[(Option<bool>, Option<bool>)]) -> Option<bool> {
    let mut level = None;
    for &(enabled, value) in driven {
        match enabled? {
            false => continue,
            true if level.is_some() && level != Some(value?) => return None,
            true => level = Some(value?),
        }
    }
    level
}

/// Levels of the side pins of every instance of a path, hop by hop.
pub type Side = Vec<Vec<(String, bool)>>;

/// A set of levels that fails, with the hop it reached and the reason.
pub type Failure = (usize, String);

/// Side levels that sensitise the path, one set per distinct side state.
#[derive(Clone, Debug, PartialEq)]
pub struct State {
    /// level of every input port but the start, in port order
    pub inputs: Vec<(String, bool)>,
    pub side: Side,
    /// level of every net before the start's edge
    pub before: Vec<Option<bool>>,
}

impl State {
    pub fn describe(&self) -> String {
        self.inputs.iter().map(|(name, level)| format!("{name}={}", *level as u8)).collect::<Vec<_>>().join(" ")
    }
}

fn edge(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

fn show(level: Option<bool>) -> String {
    match level {
        Some(level) => (level as u8).to_string(),
        None => "unknown".into(),
    }
}

/// Check one set of input levels against the path. A failure gives the hop it
/// reached, so that the most telling reason can be reported.
pub fn check(design: &Design, logic: &Logic, hops: &[Hop], before: &[Option<bool>], after: &[Option<bool>]) -> std::result::Result<Side, Failure> {
    let name = |net: usize| design.nets[net].name().to_string();
    let mut side = Vec::new();
    for (at, hop) in hops.iter().enumerate() {
        let instance = &design.instances[hop.instance];
        if before[hop.from_net] != Some(!hop.from_rise) || after[hop.from_net] != Some(hop.from_rise) {
            return Err((at, format!("net {} goes from {} to {} where the path needs a {}", name(hop.from_net), show(before[hop.from_net]), show(after[hop.from_net]), edge(hop.from_rise))));
        }

        // hold every side pin
        let mut levels = BTreeMap::new();
        let mut pins = Vec::new();
        for pin in &logic.inputs[hop.instance] {
            let net = instance.pins[pin];
            if *pin == hop.related {
                levels.insert(pin.clone(), hop.from_rise);
                continue;
            }
            match (before[net], after[net]) {
                (Some(first), Some(second)) if first == second => {
                    levels.insert(pin.clone(), first);
                    pins.push((pin.clone(), first));
                }
                (first, second) => return Err((at, format!("side pin {pin} of {} (net {}) is {} before the edge and {} after", instance.name, name(net), show(first), show(second)))),
            }
        }
        if let Some(when) = &hop.when {
            let condition = parse(when, &format!("when of {} {} to {}", instance.cell, hop.related, hop.pin)).map_err(|error| (at, format!("{error:#}")))?;
            if !condition.eval(&levels).map_err(|error| (at, format!("{error:#}")))? {
                return Err((at, format!("side pins of {} fail the `when` \"{when}\" of the arc {} to {}", instance.name, hop.related, hop.pin)));
            }
        }

        // require one enabled driver on a three-state net
        if design.nets[hop.to_net].drivers.len() > 1 {
            for (moment, levels) in [("before", before), ("after", after)] {
                match logic.enabled(design, hop.to_net, levels) {
                    Some(on) if on == [hop.instance] => {}
                    Some(on) => {
                        let names: Vec<&str> = on.iter().map(|&k| design.instances.get(k).map_or("a port", |instance| instance.name.as_str())).collect();
                        return Err((at, format!("net {} has the enabled drivers [{}] {moment} the edge, not {} alone", name(hop.to_net), names.join(", "), instance.name)));
                    }
                    None => return Err((at, format!("net {} has a driver whose enable is unknown {moment} the edge", name(hop.to_net)))),
                }
            }
        }
        if before[hop.to_net] != Some(!hop.to_rise) || after[hop.to_net] != Some(hop.to_rise) {
            return Err((at, format!("net {} goes from {} to {} where the path needs a {}", name(hop.to_net), show(before[hop.to_net]), show(after[hop.to_net]), edge(hop.to_rise))));
        }
        side.push(pins);
    }

    // keep every domino input from falling in evaluation
    for (k, instance) in design.instances.iter().enumerate() {
        let Some(clock) = logic.clock(k) else { continue };
        let clock_net = *instance.pins.get(clock).ok_or_else(|| (hops.len(), format!("domino {} has no net on its clock {clock}", instance.name)))?;
        if after[clock_net] == Some(false) {
            continue;
        }
        for pin in logic.inputs[k].iter().filter(|pin| *pin != clock) {
            let net = instance.pins[pin];
            let allowed = matches!((before[net], after[net]), (Some(first), Some(second)) if first == second || second);
            if !allowed {
                return Err((hops.len(), format!("domino input {pin} of {} (net {}) goes from {} to {} while its clock is {}", instance.name, name(net), show(before[net]), show(after[net]), show(after[clock_net]))));
            }
        }
    }
    Ok(side)
}

/// The distinct side states that sensitise the path from input `start`,
/// with the inputs of `fixed` at their levels and every other input tried at
/// both. The first set of levels found for each state is kept.
pub fn states(design: &Design, logic: &Logic, hops: &[Hop], start: usize, fixed: &BTreeMap<String, bool>, path: &str) -> Result<Vec<State>> {
    let (start_name, start_net) = &design.inputs[start];
    let start_rise = hops.first().map(|hop| hop.from_rise).ok_or_else(|| anyhow!("path {path} holds no arc"))?;
    for name in fixed.keys() {
        if name == start_name {
            bail!("--set {name} fixes the start of path {path}");
        }
        if !design.inputs.iter().any(|(input, _)| input == name) {
            bail!("--set {name}: {} has no input port {name}", design.module);
        }
    }
    let free: Vec<usize> = (0..design.inputs.len()).filter(|&k| k != start && !fixed.contains_key(&design.inputs[k].0)).collect();
    if free.len() > MAX_FREE {
        bail!("path {path} leaves {} inputs free, more than the {MAX_FREE} that are tried; fix some with --set INPUT=0|1", free.len());
    }

    let mut found: Vec<State> = Vec::new();
    let mut nearest: Option<(usize, String, String)> = None;
    for code in 0..1usize << free.len() {
        let mut levels: Vec<bool> = design.inputs.iter().map(|(name, _)| fixed.get(name).copied().unwrap_or(false)).collect();
        for (bit, &k) in free.iter().enumerate() {
            levels[k] = code >> (free.len() - 1 - bit) & 1 == 1;
        }
        levels[start] = !start_rise;
        let before = logic.levels(design, &levels);
        levels[start] = start_rise;
        let after = logic.levels(design, &levels);
        let inputs: Vec<(String, bool)> = design.inputs.iter().zip(&levels).enumerate().filter(|(k, _)| *k != start).map(|(_, ((name, _), &level))| (name.clone(), level)).collect();
        debug_assert_eq!(before[*start_net], Some(!start_rise));
        match check(design, logic, hops, &before, &after) {
            Ok(side) => {
                if !found.iter().any(|state| state.side == side) {
                    found.push(State { inputs, side, before });
                }
            }
            Err((depth, reason)) => {
                if nearest.as_ref().is_none_or(|(best, _, _)| depth > *best) {
                    let set = inputs.iter().map(|(name, level)| format!("{name}={}", *level as u8)).collect::<Vec<_>>().join(" ");
                    nearest = Some((depth, set, reason));
                }
            }
        }
    }
    if found.is_empty() {
        let (_, set, reason) = nearest.unwrap_or_default();
        if set.is_empty() {
            bail!("path {path} cannot be sensitised, because {reason}");
        }
        bail!("path {path} cannot be sensitised by any side levels; the levels that reach furthest ({set}) fail because {reason}");
    }
    if found.len() > MAX_STATES {
        bail!("path {path} has {} distinct side states, more than the {MAX_STATES} that are simulated; fix some side inputs with --set INPUT=0|1", found.len());
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::calc::delay::build;
    use crate::calc::library::read_corner;
    use crate::calc::verilog::parse as parse_netlist;
    use std::path::Path;
    use std::sync::OnceLock;

    fn corner() -> &'static Corner {
        static CORNER: OnceLock<Corner> = OnceLock::new();
        CORNER.get_or_init(|| read_corner(Path::new("lib"), "tt").unwrap())
    }

    fn netlist(ports: &str, body: &str) -> Design {
        let names: Vec<&str> = ports.split(',').map(|word| word.trim().trim_start_matches("input ").trim_start_matches("output ")).collect();
        let declared: String = ports.split(',').map(|word| format!("  {};\n", word.trim())).collect();
        let text = format!("module t({});\n{declared}{body}endmodule\n", names.join(", "));
        build(&parse_netlist(&text, "t.v").unwrap(), corner()).unwrap()
    }

    fn logic(design: &Design) -> Logic {
        Logic::new(design, corner(), &BTreeMap::from([("domino_or4".to_string(), "CLK".to_string())])).unwrap()
    }

    fn net(design: &Design, name: &str) -> usize {
        design.nets.iter().position(|net| net.names.iter().any(|other| other == name)).unwrap()
    }

    fn instance(design: &Design, name: &str) -> usize {
        design.instances.iter().position(|instance| instance.name == name).unwrap()
    }

    #[allow(clippy::too_many_arguments)]
    fn hop(design: &Design, name: &str, related: &str, pin: &str, when: Option<&str>, from: &str, to: &str, from_rise: bool, to_rise: bool) -> Hop {
        Hop { instance: instance(design, name), related: related.into(), pin: pin.into(), when: when.map(str::to_string), from_net: net(design, from), to_net: net(design, to), from_rise, to_rise }
    }

    #[test]
    fn a_nand_chain_needs_high_side_pins() {
        let design = netlist("input a, input b, input c, output y", "  wire n;\n  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n));\n  sky130_fd_sc_hd__nand2_1 u2 (.A(n), .B(c), .Y(y));\n");
        let hops = [hop(&design, "u1", "A", "Y", None, "a", "n", true, false), hop(&design, "u2", "A", "Y", None, "n", "y", false, true)];
        let found = states(&design, &logic(&design), &hops, 0, &BTreeMap::new(), "a").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].describe(), "b=1 c=1");
        assert_eq!(found[0].side, vec![vec![("B".to_string(), true)], vec![("B".to_string(), true)]]);
    }

    #[test]
    fn a_side_pin_that_is_the_inverse_of_the_start_fails_with_its_reason() {
        let design = netlist("input a, output y", "  wire na;\n  wire nb;\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(na));\n  sky130_fd_sc_hd__inv_1 u2 (.A(na), .Y(nb));\n  sky130_fd_sc_hd__nand2_1 u3 (.A(nb), .B(na), .Y(y));\n");
        let hops = [hop(&design, "u1", "A", "Y", None, "a", "na", true, false), hop(&design, "u2", "A", "Y", None, "na", "nb", false, true), hop(&design, "u3", "A", "Y", None, "nb", "y", true, false)];
        let message = states(&design, &logic(&design), &hops, 0, &BTreeMap::new(), "a rise to y fall").unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("path a rise to y fall cannot be sensitised") && message.contains("side pin B of u3 (net na) is 1 before the edge and 0 after"), "{message}");
    }

    #[test]
    fn a_when_that_the_side_pins_miss_fails() {
        let design = netlist("input a, input b, input s, output y", "  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(b), .S(s), .Y(y));\n");
        let mut fixed = BTreeMap::from([("a".to_string(), false), ("b".to_string(), true)]);
        let hops = [hop(&design, "u1", "S", "Y", None, "s", "y", true, true)];
        let message = states(&design, &logic(&design), &hops, 2, &fixed, "s").unwrap_err().to_string();
        assert!(message.contains("net y goes from 1 to 0 where the path needs a rise"), "{message}");
        fixed.insert("a".into(), true);
        fixed.insert("b".into(), false);
        let hops = [hop(&design, "u1", "S", "Y", Some("A0&!A1"), "s", "y", true, true)];
        assert_eq!(states(&design, &logic(&design), &hops, 2, &fixed, "s").unwrap().len(), 1);
        let hops = [hop(&design, "u1", "S", "Y", Some("!A0&A1"), "s", "y", true, true)];
        let message = states(&design, &logic(&design), &hops, 2, &fixed, "s").unwrap_err().to_string();
        assert!(message.contains("fail the `when` \"!A0&A1\""), "{message}");
    }

    #[test]
    fn a_three_state_net_needs_exactly_its_own_driver() {
        let body = "  wire enb;\n  sky130_fd_sc_hd__inv_1 u0 (.A(en), .Y(enb));\n  sky130_fd_sc_hd__ebufn_2 u1 (.A(a), .TE_B(en), .Z(y));\n  sky130_fd_sc_hd__ebufn_2 u2 (.A(b), .TE_B(enb), .Z(y));\n";
        let design = netlist("input a, input b, input en, output y", body);
        let hops = [hop(&design, "u1", "A", "Z", None, "a", "y", true, true)];
        let found = states(&design, &logic(&design), &hops, 0, &BTreeMap::new(), "a").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].describe(), "b=0 en=0");

        // both buffers enabled fight
        let body = "  sky130_fd_sc_hd__ebufn_2 u1 (.A(a), .TE_B(en), .Z(y));\n  sky130_fd_sc_hd__ebufn_2 u2 (.A(b), .TE_B(en), .Z(y));\n";
        let design = netlist("input a, input b, input en, output y", body);
        let hops = [hop(&design, "u1", "A", "Z", None, "a", "y", true, true)];
        let message = states(&design, &logic(&design), &hops, 0, &BTreeMap::new(), "a").unwrap_err().to_string();
        assert!(message.contains("net y has the enabled drivers [u1, u2] before the edge, not u1 alone"), "{message}");
    }

    #[test]
    fn a_domino_input_must_not_fall_in_evaluation() {
        let body = "  wire n;\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));\n  domino_or4 u2 (.CLK(clk), .IN0(n), .IN1(b), .IN2(b), .IN3(b), .OUT(z));\n  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(y));\n";
        let design = netlist("input a, input b, input clk, output y, output z", body);
        let hops = [hop(&design, "u1", "A", "Y", None, "a", "n", true, false), hop(&design, "u3", "A", "Y", None, "n", "y", false, true)];
        let found = states(&design, &logic(&design), &hops, 0, &BTreeMap::new(), "a").unwrap();
        assert!(found.iter().all(|state| state.inputs.contains(&("clk".to_string(), false))), "{found:?}");
        let message = states(&design, &logic(&design), &hops, 0, &BTreeMap::from([("clk".to_string(), true)]), "a").unwrap_err().to_string();
        assert!(message.contains("domino input IN0 of u2 (net n) goes from 1 to 0 while its clock is 1"), "{message}");
    }

    #[test]
    fn distinct_side_states_are_each_kept_and_too_many_fail() {
        let body = "  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(b), .S(s), .Y(y));\n";
        let single = netlist("input a, input b, input s, input spare, output y", body);
        let hops = [hop(&single, "u1", "A0", "Y", None, "a", "y", true, false)];
        let found = states(&single, &logic(&single), &hops, 0, &BTreeMap::new(), "a").unwrap();
        let described: Vec<String> = found.iter().map(State::describe).collect();
        assert_eq!(described, vec!["b=0 s=0 spare=0", "b=1 s=0 spare=0"]);
        let message = states(&single, &logic(&single), &hops, 0, &BTreeMap::from([("a".to_string(), true)]), "a").unwrap_err().to_string();
        assert!(message.contains("--set a fixes the start"), "{message}");
        let message = states(&single, &logic(&single), &hops, 0, &BTreeMap::from([("q".to_string(), true)]), "a").unwrap_err().to_string();
        assert!(message.contains("has no input port q"), "{message}");

        // five muxes in a chain, each with a free A1, give 32 states
        let mut body = String::new();
        let mut ports = vec!["input a".to_string(), "input s".to_string()];
        for k in 1..=5 {
            let from = if k == 1 { "a".to_string() } else { format!("m{}", k - 1) };
            let to = if k == 5 { "y".to_string() } else { format!("m{k}") };
            if k < 5 {
                body += &format!("  wire {to};\n");
            }
            body += &format!("  sky130_fd_sc_hd__mux2i_1 u{k} (.A0({from}), .A1(b{k}), .S(s), .Y({to}));\n");
            ports.push(format!("input b{k}"));
        }
        ports.push("output y".into());
        let chain = netlist(&ports.join(", "), &body);
        let mut hops = Vec::new();
        for k in 1..=5 {
            let from = if k == 1 { "a".to_string() } else { format!("m{}", k - 1) };
            let to = if k == 5 { "y".to_string() } else { format!("m{k}") };
            hops.push(hop(&chain, &format!("u{k}"), "A0", "Y", None, &from, &to, k % 2 == 1, k % 2 == 0));
        }
        let message = states(&chain, &logic(&chain), &hops, 0, &BTreeMap::new(), "a").unwrap_err().to_string();
        assert!(message.contains("path a has 32 distinct side states, more than the 16 that are simulated; fix some side inputs with --set INPUT=0|1"), "{message}");
        let fixed: BTreeMap<String, bool> = (1..=4).map(|k| (format!("b{k}"), false)).collect();
        assert_eq!(states(&chain, &logic(&chain), &hops, 0, &fixed, "a").unwrap().len(), 2);
    }
}
