// Checks of a cell from its devices

use crate::liberty::verilog::{parse_function, Function};
use crate::spice::netlist::{channel, Channel, Device, Subckt};
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

const SUPPLY: &str = "vpwr";
const GROUND: &str = "vgnd";

/// Simple pull-down paths tried before a domino search gives up.
const PATH_LIMIT: usize = 100_000;

/// Inputs that one three-state check enumerates at most.
const STATE_LIMIT: usize = 12;

/// A transistor as a switch between two nodes, names in lower case.
struct Switch<'a> {
    device: &'a Device,
    channel: Channel,
    gate: String,
    ends: [String; 2],
}

fn switches(subckt: &Subckt) -> Vec<Switch<'_>> {
    subckt
        .devices
        .iter()
        .filter(|device| device.nodes.len() >= 3)
        .filter_map(|device| {
            let channel = channel(&device.model)?;
            let node = |k: usize| device.nodes[k].to_ascii_lowercase();
            Some(Switch { device, channel, gate: node(1), ends: [node(0), node(2)] })
        })
        .collect()
}

impl Switch<'_> {
    fn other_end(&self, node: &str) -> Option<&str> {
        match &self.ends {
            [a, b] if a == node => Some(b),
            [a, b] if b == node => Some(a),
            _ => None,
        }
    }
}

/// Refuse an input that gates no transistor. Its benches would only find an
/// output that never moves, and report that it did not settle.
pub fn check_inputs(subckt: &Subckt, inputs: &[String]) -> std::result::Result<(), (String, String)> {
    let all = switches(subckt);
    for input in inputs {
        let lower = input.to_ascii_lowercase();
        if all.iter().any(|switch| switch.gate == lower) {
            continue;
        }
        let touching: Vec<&str> = subckt.devices.iter().filter(|device| device.nodes.iter().any(|node| node.eq_ignore_ascii_case(input))).map(|device| device.name.as_str()).collect();
        let message = match touching.as_slice() {
            [] => format!("input {input} of {} is floating: no device connects to it", subckt.name),
            some => format!("input {input} of {} gates no transistor (it reaches only {}), so no arc from it can switch the output", subckt.name, some.join(", ")),
        };
        return Err((input.clone(), message));
    }
    Ok(())
}

/// A footed domino stage found by connection.
#[derive(Clone, Debug, PartialEq)]
pub struct DominoStage {
    /// the pMOS from the supply to the dynamic node, and its line
    pub precharge: String,
    pub line: usize,
    pub node: String,
    pub clock: String,
    /// the nMOS of the pull-down path that the clock gates
    pub foot: String,
    /// an nMOS of that path whose gate drives no pMOS of the node's pull-up
    pub evaluate: String,
    pub input: String,
}

/// The first domino stage of a subcircuit, if any. A stage is a pMOS from
/// VPWR to an inner node (no port) whose gate net also gates an nMOS on a
/// path of nMOS channels from that node to VGND. A static CMOS stage such as
/// the inverter of buf_1 has that shape too, but every gate of its pull-down
/// also gates its pull-up. A domino stage is told apart by an nMOS on the
/// same path whose gate reaches no pMOS of the node's pull-up network: the
/// evaluation input.
pub fn domino_stage(subckt: &Subckt) -> Result<Option<DominoStage>> {
    let all = switches(subckt);
    let ports: BTreeSet<String> = subckt.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let inner = |node: &str| node != SUPPLY && node != GROUND && !ports.contains(node);
    let mut budget = PATH_LIMIT;

    for precharge in all.iter().filter(|switch| switch.channel == Channel::P) {
        let Some(node) = precharge.other_end(SUPPLY).filter(|node| inner(node)) else { continue };

        // gather the gates of the node's pull-up network
        let mut reached = vec![node.to_string()];
        let mut pull_up = BTreeSet::new();
        let mut next = 0;
        while next < reached.len() {
            let at = reached[next].clone();
            next += 1;
            for switch in all.iter().filter(|switch| switch.channel == Channel::P) {
                let Some(far) = switch.other_end(&at) else { continue };
                pull_up.insert(switch.gate.clone());
                if inner(far) && !reached.iter().any(|known| known == far) {
                    reached.push(far.to_string());
                }
            }
        }

        // walk every simple nMOS path from the node to ground
        let pull_down: Vec<&Switch> = all.iter().filter(|switch| switch.channel == Channel::N).collect();
        let mut path: Vec<&Switch> = Vec::new();
        let mut visited = vec![node.to_string()];
        if let Some(found) = walk(&pull_down, node, &mut path, &mut visited, &inner, &mut budget, &|path: &[&Switch]| {
            let foot = path.iter().find(|switch| switch.gate == precharge.gate)?;
            let evaluate = path.iter().find(|switch| !pull_up.contains(&switch.gate))?;
            Some((foot.device.name.clone(), evaluate.device.name.clone(), evaluate.device.nodes[1].clone()))
        })? {
            let (foot, evaluate, input) = found;
            return Ok(Some(DominoStage {
                precharge: precharge.device.name.clone(),
                line: precharge.device.line,
                node: precharge.device.nodes.iter().find(|known| known.eq_ignore_ascii_case(node)).cloned().unwrap_or_default(),
                clock: precharge.device.nodes[1].clone(),
                foot,
                evaluate,
                input,
            }));
        }
    }
    Ok(None)
}

type Found = (String, String, String);

fn walk<'a>(
    pull_down: &[&'a Switch<'a>],
    at: &str,
    path: &mut Vec<&'a Switch<'a>>,
    visited: &mut Vec<String>,
    inner: &dyn Fn(&str) -> bool,
    budget: &mut usize,
    judge: &dyn Fn(&[&Switch]) -> Option<Found>,
) -> Result<Option<Found>> {
    for switch in pull_down {
        let Some(far) = switch.other_end(at) else { continue };
        if visited.iter().any(|known| known == far) {
            continue;
        }
        if *budget == 0 {
            bail!("the pull-down network holds more than {PATH_LIMIT} paths, too many to look for a domino stage");
        }
        *budget -= 1;
        path.push(switch);
        if far == GROUND {
            if let Some(found) = judge(path) {
                return Ok(Some(found));
            }
        } else if inner(far) {
            visited.push(far.to_string());
            let found = walk(pull_down, far, path, visited, inner, budget, judge)?;
            visited.pop();
            if found.is_some() {
                return Ok(found);
            }
        }
        path.pop();
    }
    Ok(None)
}

/// A node of a switch-level evaluation.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Level {
    Low,
    High,
    /// connected to no rail or input through any switch that may conduct
    Off,
    /// a switch on some path is not known to conduct or not, or two drivers fight
    Unknown,
}

/// Two nodes that a switch joins, with its channel and gate, or no gate for a resistor.
type Link = (Option<(Channel, String)>, [String; 2]);

/// Levels of every node for the given input levels, at switch level: an
/// nMOS conducts with its gate high, a pMOS with its gate low, a resistor
/// always, and a node takes the level of the rails and inputs that it
/// reaches. Bulks, diodes and capacitors are left out.
pub fn evaluate(subckt: &Subckt, inputs: &BTreeMap<String, bool>) -> BTreeMap<String, Level> {
    let mut links: Vec<Link> = switches(subckt).into_iter().map(|switch| (Some((switch.channel, switch.gate)), switch.ends)).collect();
    for device in &subckt.devices {
        let resistor = device.name.starts_with(['r', 'R']) || device.model.to_ascii_lowercase().starts_with("sky130_fd_pr__res");
        if resistor && device.nodes.len() >= 2 {
            links.push((None, [device.nodes[0].to_ascii_lowercase(), device.nodes[1].to_ascii_lowercase()]));
        }
    }

    // fix the rails and inputs, and start every other node unknown
    let mut fixed: BTreeMap<String, Level> = BTreeMap::from([(SUPPLY.to_string(), Level::High), (GROUND.to_string(), Level::Low)]);
    for (input, high) in inputs {
        fixed.insert(input.to_ascii_lowercase(), if *high { Level::High } else { Level::Low });
    }
    let mut levels: BTreeMap<String, Level> = BTreeMap::new();
    for (gate, ends) in &links {
        for node in ends.iter().chain(gate.as_ref().map(|(_, gate)| gate)) {
            if !fixed.contains_key(node) {
                levels.insert(node.clone(), Level::Unknown);
            }
        }
    }

    // refine until no node changes, which a node does at most once
    for _ in 0..=levels.len() {
        let level_of = |node: &str| fixed.get(node).or_else(|| levels.get(node)).copied().unwrap_or(Level::Unknown);
        let conducts: Vec<Option<bool>> = links
            .iter()
            .map(|(gate, _)| match gate {
                None => Some(true),
                Some((channel, gate)) => match (channel, level_of(gate)) {
                    (Channel::N, Level::High) | (Channel::P, Level::Low) => Some(true),
                    (Channel::N, Level::Low) | (Channel::P, Level::High) => Some(false),
                    _ => None,
                },
            })
            .collect();
        let mut next = levels.clone();
        for (node, level) in next.iter_mut() {
            let sure = reach(node, &links, &conducts, &fixed, false);
            let maybe = reach(node, &links, &conducts, &fixed, true);
            *level = match (sure.as_slice(), maybe.as_slice()) {
                (_, []) => Level::Off,
                ([one], [same]) if one == same => *one,
                _ => Level::Unknown,
            };
        }
        if next == levels {
            break;
        }
        levels = next;
    }
    levels.extend(fixed);
    levels
}

/// Distinct levels of the rails and inputs that a node reaches through
/// switches that conduct, or that may conduct.
fn reach(start: &str, links: &[Link], conducts: &[Option<bool>], fixed: &BTreeMap<String, Level>, maybe: bool) -> Vec<Level> {
    let mut seen = vec![start.to_string()];
    let mut found = Vec::new();
    let mut next = 0;
    while next < seen.len() {
        let at = seen[next].clone();
        next += 1;
        for ((_, ends), state) in links.iter().zip(conducts) {
            let open = match state {
                Some(on) => *on,
                None => maybe,
            };
            let far = match ends {
                [a, b] if *a == at => b,
                [a, b] if *b == at => a,
                _ => continue,
            };
            if !open || seen.contains(far) || found_at(far, fixed, &mut found) {
                continue;
            }
            seen.push(far.clone());
        }
    }
    found.sort_by_key(|level| *level == Level::High);
    found
}

/// Note the level of a rail or input, where a search stops.
fn found_at(node: &str, fixed: &BTreeMap<String, Level>, found: &mut Vec<Level>) -> bool {
    let Some(level) = fixed.get(node) else { return false };
    if !found.contains(level) {
        found.push(*level);
    }
    true
}

/// Check a three-state output against its devices over every input state:
/// off where the condition holds, and driven to its function elsewhere.
/// An output whose level the switches cannot settle fails the check.
pub fn check_three_state(subckt: &Subckt, inputs: &[String], pin: &str, function: &str, condition: &str) -> Result<()> {
    let function: Function = parse_function(function)?;
    let stated: Function = parse_function(condition)?;
    if inputs.len() > STATE_LIMIT {
        bail!("{} has {} inputs, too many to check the three_state condition of {pin} state by state", subckt.name, inputs.len());
    }
    let name = |levels: &BTreeMap<String, bool>| levels.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ");
    let word = |high: bool| if high { "high" } else { "low" };

    let mut first_wrong: Option<String> = None;
    let mut inverted = true;
    for code in 0..(1u32 << inputs.len()) {
        let levels: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(bit, input)| (input.clone(), code >> bit & 1 == 1)).collect();
        let off = stated.eval(&levels)?;
        let wanted = function.eval(&levels)?;
        let found = evaluate(subckt, &levels).get(&pin.to_ascii_lowercase()).copied().unwrap_or(Level::Off);
        let wrong = match (off, found) {
            (_, Level::Unknown) => bail!("the switches of {} cannot tell whether {pin} is driven at {}, so its three_state condition \"{condition}\" cannot be checked", subckt.name, name(&levels)),
            (true, Level::Off) => None,
            (true, driven) => Some(format!("{pin} is driven {} at {}, where its three_state condition \"{condition}\" holds and the output must be off", word(driven == Level::High), name(&levels))),
            (false, Level::Off) => Some(format!("{pin} is off at {}, where its three_state condition \"{condition}\" is false and the output must be driven", name(&levels))),
            (false, driven) if (driven == Level::High) != wanted => Some(format!("{pin} is driven {} at {}, where its function gives {}", word(driven == Level::High), name(&levels), word(wanted))),
            (false, _) => None,
        };
        inverted &= (off && found != Level::Off) || (!off && found == Level::Off);
        if first_wrong.is_none() {
            first_wrong = wrong;
        }
    }
    match first_wrong {
        None => Ok(()),
        Some(_) if inverted => bail!("the three_state condition \"{condition}\" of {pin} is inverted: the devices of {} drive {pin} where it holds and turn it off where it is false", subckt.name),
        Some(wrong) => bail!("{wrong}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::netlist::parse;

    fn subckt(text: &str) -> Subckt {
        parse(text, "case.spice").unwrap().remove(0)
    }

    const DOMINO: &str = ".subckt or2 CLK IN0 IN1 OUT VPWR VGND VPB VNB\n\
        Xpre node CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        Xkeep node OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=330000u\n\
        Xa node IN0 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xb node IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=780000u l=150000u\n\
        Xn OUT node VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        Xp OUT node VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.6e+06u l=150000u\n\
        .ends\n";

    #[test]
    fn a_footed_stage_is_found_by_connection() {
        let stage = domino_stage(&subckt(DOMINO)).unwrap().unwrap();
        println!("{stage:?}");
        assert_eq!((stage.precharge.as_str(), stage.line, stage.node.as_str(), stage.clock.as_str()), ("Xpre", 2, "node", "CLK"));
        assert_eq!((stage.foot.as_str(), stage.evaluate.as_str(), stage.input.as_str()), ("Xfoot", "Xa", "IN0"));

        // the foot above the inputs, and the supply written first, are the same stage
        let swapped = DOMINO.replace("Xa node IN0 foot", "Xa foot IN0 VGND").replace("Xb node IN1 foot", "Xb foot IN1 VGND").replace("Xfoot foot CLK VGND", "Xfoot node CLK foot").replace("Xpre node CLK VPWR", "Xpre VPWR CLK node");
        let stage = domino_stage(&subckt(&swapped)).unwrap().unwrap();
        assert_eq!((stage.foot.as_str(), stage.evaluate.as_str()), ("Xfoot", "Xa"));
    }

    #[test]
    fn near_shapes_are_no_domino_stage() {
        // a footless stage has no clocked nMOS
        let footless = DOMINO.replace("Xfoot foot CLK VGND", "Xfoot foot VPWR VGND");
        assert_eq!(domino_stage(&subckt(&footless)).unwrap(), None);

        // a dynamic node on a port is the output of a static gate
        let on_port = DOMINO.replace("CLK IN0 IN1 OUT", "CLK IN0 IN1 OUT node");
        assert_eq!(domino_stage(&subckt(&on_port)).unwrap(), None);

        // a pull-up gated by every input of the pull-down is static
        let static_stage = DOMINO.replace("Xkeep node OUT VPWR", "Xkeep node IN0 VPWR").replace("Xb node IN1 foot", "Xb node IN0 foot");
        assert_eq!(domino_stage(&subckt(&static_stage)).unwrap(), None);

        // and one more input in the pull-down makes it a stage again
        let one_more = static_stage.replace(".ends", "Xc node IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends");
        assert_eq!(domino_stage(&subckt(&one_more)).unwrap().unwrap().input, "IN1");
    }

    #[test]
    fn no_kit_cell_of_the_libraries_is_a_domino_stage() {
        let path = crate::kit::cell_netlists().unwrap();
        let kit = crate::spice::netlist::read(&path).unwrap();
        let used = ["inv_1", "nand2_1", "buf_1", "nand3_1", "o21ai_2", "mux2i_1", "xnor2_1", "clkinv_8", "ebufn_2", "inv_16"];
        for cell in used {
            let name = format!("sky130_fd_sc_hd__{cell}");
            let found = kit.iter().find(|subckt| subckt.name == name).unwrap();
            let stage = domino_stage(found).unwrap();
            println!("{name}: {stage:?}");
            assert_eq!(stage, None, "{name}");
        }

        // nor is any other subcircuit of the kit, which holds static cells only
        let flagged: Vec<&str> = kit.iter().filter(|subckt| domino_stage(subckt).unwrap().is_some()).map(|subckt| subckt.name.as_str()).collect();
        println!("{} of {} kit subcircuits have a domino stage: {flagged:?}", flagged.len(), kit.len());
        assert!(flagged.is_empty());
    }

    #[test]
    fn a_pull_down_with_too_many_paths_fails() {
        // twenty stages of two parallel nMOS give 2^20 paths, none of them clocked
        let mut text = String::from(".subckt deep A B VPWR VGND\nXpre n0 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n");
        for k in 0..20 {
            let next = if k == 19 { "VGND".to_string() } else { format!("n{}", k + 1) };
            text += &format!("Xa{k} n{k} A {next} VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXb{k} n{k} B {next} VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n");
        }
        text += ".ends\n";
        let message = format!("{:#}", domino_stage(&subckt(&text)).unwrap_err());
        assert!(message.contains("more than 100000 paths"), "{message}");
    }

    const INVERTER: &str = ".subckt cell A B Y VPWR VGND VPB VNB\n\
        X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
        X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
        .ends\n";

    #[test]
    fn an_input_that_gates_nothing_is_named() {
        let inputs = |names: &[&str]| names.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        check_inputs(&subckt(INVERTER), &inputs(&["A"])).unwrap();
        let (pin, message) = check_inputs(&subckt(INVERTER), &inputs(&["A", "B"])).unwrap_err();
        assert_eq!(pin, "B");
        assert!(message.contains("input B of cell is floating"), "{message}");
        let drain = INVERTER.replace("X1 Y A VGND", "X1 Y A B");
        let (_, message) = check_inputs(&subckt(&drain), &inputs(&["A", "B"])).unwrap_err();
        assert!(message.contains("input B of cell gates no transistor (it reaches only X1)"), "{message}");
        let (_, message) = check_inputs(&subckt(INVERTER), &inputs(&["b", "A"])).unwrap_err();
        assert!(message.contains("input b"), "{message}");
    }

    const EBUFN: &str = ".subckt ebufn A TE_B Z VGND VNB VPB VPWR\n\
        X0 VGND TE_B en VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        X1 low a_n Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        X2 VPWR TE_B en VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n\
        X3 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n\
        X4 Z a_n high VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
        X5 VGND en low VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
        X6 VPWR TE_B high VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u\n\
        X7 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
        .ends\n";

    fn ebufn_inputs() -> Vec<String> {
        vec!["A".into(), "TE_B".into()]
    }

    #[test]
    fn switch_levels_of_a_three_state_buffer() {
        let cell = subckt(EBUFN);
        for (a, enable_low, z) in [(false, false, Level::Low), (true, false, Level::High), (false, true, Level::Off), (true, true, Level::Off)] {
            let levels = evaluate(&cell, &BTreeMap::from([("A".to_string(), a), ("TE_B".to_string(), enable_low)]));
            println!("A={a} TE_B={enable_low}: {levels:?}");
            assert_eq!(levels["z"], z);
            assert_eq!(levels["en"], if enable_low { Level::Low } else { Level::High });
        }

        // a node whose only switch is gated by a floating node stays unknown
        let loose = EBUFN.replace("X7 a_n A VGND", "X7 a_n loose VGND").replace("X3 a_n A VPWR", "X3 a_n loose VPWR");
        let levels = evaluate(&subckt(&loose), &BTreeMap::from([("A".to_string(), true), ("TE_B".to_string(), false)]));
        assert_eq!((levels["loose"], levels["a_n"], levels["z"]), (Level::Off, Level::Unknown, Level::Unknown));

        // a fight between the rails is unknown
        let fight = ".subckt f A Y VPWR VGND\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX1 Y A VGND VNB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        assert_eq!(evaluate(&subckt(fight), &BTreeMap::from([("A".to_string(), false)]))["y"], Level::Unknown);

        // a resistor always conducts
        let resistor = ".subckt r A Y VPWR VGND\nR0 Y VPWR 10k\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n";
        assert_eq!(evaluate(&subckt(resistor), &BTreeMap::from([("A".to_string(), false)]))["y"], Level::High);
    }

    #[test]
    fn a_three_state_condition_must_match_the_devices() {
        let cell = subckt(EBUFN);
        check_three_state(&cell, &ebufn_inputs(), "Z", "A", "TE_B").unwrap();
        check_three_state(&cell, &ebufn_inputs(), "Z", "A", "!(!TE_B)").unwrap();

        let cases = [
            ("A", "!TE_B", "the three_state condition \"!TE_B\" of Z is inverted"),
            ("!A", "TE_B", "Z is driven low at A=0 TE_B=0, where its function gives high"),
            ("A", "TE_B&A", "Z is off at A=0 TE_B=1, where its three_state condition \"TE_B&A\" is false"),
            ("A", "TE_B|A", "Z is driven high at A=1 TE_B=0, where its three_state condition \"TE_B|A\" holds"),
        ];
        for (function, condition, words) in cases {
            let message = format!("{:#}", check_three_state(&cell, &ebufn_inputs(), "Z", function, condition).unwrap_err());
            println!("{function} {condition}: {message}");
            assert!(message.contains(words), "{condition}: {message}");
        }

        // an output that the switches cannot settle is no pass
        let loose = EBUFN.replace("X7 a_n A VGND", "X7 a_n loose VGND").replace("X3 a_n A VPWR", "X3 a_n loose VPWR");
        let message = format!("{:#}", check_three_state(&subckt(&loose), &ebufn_inputs(), "Z", "A", "TE_B").unwrap_err());
        assert!(message.contains("cannot tell whether Z is driven at A=0 TE_B=0"), "{message}");
        let many: Vec<String> = (0..13).map(|k| format!("I{k}")).collect();
        assert!(format!("{:#}", check_three_state(&cell, &many, "Z", "A", "TE_B").unwrap_err()).contains("13 inputs, too many"));
        assert!(check_three_state(&cell, &ebufn_inputs(), "Z", "A", "TE_B &").is_err());
    }
}
