// Transistor-level check of one path

pub mod deck;
pub mod figures;
pub mod sense;

use super::delay::{self, Design, Step, Timing};
use super::{Ageing, Outcome as Calc};
use crate::spice::{age, run};
use crate::{char, kit, output};
use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

/// ngspice runs of one command at once, each on one thread.
pub const RUNS_AT_ONCE: usize = 3;

/// Largest transient step, and the share of the fastest path edge below it.
const MAX_STEP: f64 = 2e-12;
const MIN_STEP: f64 = 0.05e-12;
const STEP_DIVISOR: f64 = 10.0;

/// Inputs that `--vary` runs at each level, at most.
pub const MAX_VARIED: usize = 3;

/// Time after the slowest expected edge for the path to settle (s).
const TAIL: f64 = 0.2e-9;

/// Numbers the run folders of this process.
static FOLDERS: AtomicUsize = AtomicUsize::new(0);

pub struct Options {
    pub netlist: PathBuf,
    pub libs: PathBuf,
    pub corner: String,
    pub ageing: Ageing,
    pub settings: delay::Settings,
    /// output port at the end of the path, and its edge
    pub to: String,
    pub rise: bool,
    pub through: Option<String>,
    /// input ports held at a level
    pub set: BTreeMap<String, bool>,
    /// input ports run at each level, such as the data input of an idle
    /// three-state driver, which moves only a load
    pub vary: Vec<String>,
    pub report: PathBuf,
    /// command line, for the head of the report
    pub command: String,
}

/// What the check found, with its report as written.
pub struct Outcome {
    pub text: String,
    pub arcs: Vec<figures::Arc>,
    pub levels: Vec<figures::Level>,
    pub verdict: figures::Verdict,
}

/// Parse `INPUT=0` or `INPUT=1` of `--set`.
pub fn parse_set(words: &[String]) -> Result<BTreeMap<String, bool>> {
    let mut set = BTreeMap::new();
    for word in words {
        let (name, level) = word.split_once('=').ok_or_else(|| anyhow!("--set {word:?} is not INPUT=0 or INPUT=1"))?;
        let level = match level.trim() {
            "0" => false,
            "1" => true,
            _ => bail!("--set {word:?} is not INPUT=0 or INPUT=1"),
        };
        if set.insert(name.trim().to_string(), level).is_some() {
            bail!("--set gives input {} twice", name.trim());
        }
    }
    Ok(set)
}

fn edge(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

fn slot(rise: bool) -> usize {
    if rise { 0 } else { 1 }
}

fn net_named(design: &Design, name: &str) -> Option<usize> {
    design.nets.iter().position(|net| net.names.iter().any(|other| other == name))
}

/// The worst path to a net and edge that passes through `through`: the
/// worst arrival at one of its edges, then the longest way on from there.
pub fn worst_through(design: &Design, timing: &Timing, net: usize, rise: bool, through: usize) -> Result<Vec<Step>> {
    // find the longest way from each net and edge to the end, with its first arc, latest arcs first
    type Way = Option<(f64, Option<usize>)>;
    let mut rest: Vec<[Way; 2]> = vec![[None; 2]; design.nets.len()];
    rest[net][slot(rise)] = Some((0.0, None));
    for (index, arc) in timing.arcs.iter().enumerate().rev() {
        let Some((after, _)) = rest[arc.to_net][slot(arc.arc.to_rise)] else { continue };
        let here = &mut rest[arc.from_net][slot(arc.arc.from_rise)];
        let length = arc.delay + after;
        if here.is_none_or(|(best, _)| length > best) {
            *here = Some((length, Some(index)));
        }
    }

    // pick the edge of the named net that gives the latest arrival
    let mut best: Option<(f64, bool)> = None;
    for through_rise in [true, false] {
        let (Some(arrival), Some((length, _))) = (timing.nets[through][slot(through_rise)].arrival, rest[through][slot(through_rise)]) else { continue };
        if best.is_none_or(|(total, _)| arrival + length > total) {
            best = Some((arrival + length, through_rise));
        }
    }
    let (_, through_rise) = best.ok_or_else(|| anyhow!("net {} is on no timed path to {} {}", design.nets[through].name(), design.nets[net].name(), edge(rise)))?;

    let mut steps = delay::path(timing, through, through_rise);
    let (mut at, mut at_rise) = (through, through_rise);
    while let Some((_, Some(index))) = rest[at][slot(at_rise)] {
        let arc = &timing.arcs[index];
        steps.push(Step { net: arc.to_net, rise: arc.arc.to_rise, arc: Some(index) });
        (at, at_rise) = (arc.to_net, arc.arc.to_rise);
    }
    Ok(steps)
}

/// calc's arcs of a path and their hops for the side-level search.
fn hops(design: &Design, corner: &super::library::Corner, timing: &Timing, steps: &[Step]) -> Result<Vec<(usize, sense::Hop)>> {
    let mut found = Vec::new();
    for step in steps.iter().skip(1) {
        let index = step.arc.context("a path step after the start has no arc")?;
        let arc = &timing.arcs[index];
        let instance = &design.instances[arc.instance];
        let group = &corner.cells[&instance.cell].groups[arc.group];
        found.push((index, sense::Hop { instance: arc.instance, related: group.related.clone(), pin: group.pin.clone(), when: group.when.clone(), from_net: arc.from_net, to_net: arc.to_net, from_rise: arc.arc.from_rise, to_rise: arc.arc.to_rise }));
    }
    Ok(found)
}

/// Shift of every pMOS of every instance, in the order of its cell's shift parameters.
fn device_shifts(calc: &Calc, netlists: &BTreeMap<String, deck::Netlist>) -> Result<Vec<Vec<f64>>> {
    let design = &calc.design;
    let mut out = Vec::new();
    for (k, instance) in design.instances.iter().enumerate() {
        let netlist = &netlists[&instance.cell];
        match &calc.activity {
            None => out.push(vec![calc.shifts[k]; netlist.parameters.len()]),
            Some(activity) => {
                let devices: Vec<&str> = activity.devices[k].iter().map(|device| device.device.as_str()).collect();
                if devices.len() != netlist.devices.len() || devices.iter().zip(&netlist.devices).any(|(stress, own)| !stress.eq_ignore_ascii_case(own)) {
                    bail!("the stress table of {} names the pMOS [{}], and its netlist [{}]", instance.cell, devices.join(", "), netlist.devices.join(", "));
                }
                out.push(calc.dvth[k].clone());
            }
        }
    }
    Ok(out)
}

/// Run calc with the instances' own shifts and at no shift, find the path,
/// simulate it in ngspice for every side state, and write the report.
pub fn run(options: Options) -> Result<Outcome> {
    output::check_file(&options.report)?;
    let scratch = output::Scratch::new(std::env::temp_dir().join(format!("jostle-path-{}-{}", std::process::id(), FOLDERS.fetch_add(1, Ordering::Relaxed))));
    let fresh_corner = kit::corner(&options.corner)?;
    if fresh_corner.dvth != 0.0 {
        bail!("give the fresh corner with --corner, not {}", options.corner);
    }

    // run calc twice, with its reports in the run folder
    let calc_options = |ageing: Ageing, folder: &str| super::Options { netlist: options.netlist.clone(), libs: options.libs.clone(), corner: options.corner.clone(), ageing, settings: options.settings, reports: scratch.path().join(folder), arcs: None, sdf: None };
    let aged = super::run(&calc_options(options.ageing, "aged"))?;
    let fresh = super::run(&calc_options(Ageing::Fixed(0.0), "fresh"))?;
    let design = &aged.design;
    let corner = &aged.corner;

    // find calc's worst path to the output
    let (_, out_net) = design.outputs.iter().find(|(name, _)| *name == options.to).ok_or_else(|| anyhow!("{} has no output port {}", design.module, options.to))?;
    if aged.timing.nets[*out_net][slot(options.rise)].arrival.is_none() {
        bail!("output {} has no timed {} edge", options.to, edge(options.rise));
    }
    let steps = match &options.through {
        None => delay::path(&aged.timing, *out_net, options.rise),
        Some(name) => {
            let net = net_named(design, name).ok_or_else(|| anyhow!("{} has no net {name}", design.module))?;
            worst_through(design, &aged.timing, *out_net, options.rise, net)?
        }
    };
    let start = design.inputs.iter().position(|(_, net)| *net == steps[0].net).ok_or_else(|| anyhow!("the path to {} starts at net {}, which is no input port", options.to, design.nets[steps[0].net].name()))?;
    let path_name: String = {
        let mut names = vec![format!("{} {}", design.inputs[start].0, edge(steps[0].rise))];
        names.extend(steps.iter().skip(1).map(|step| format!("{} {}", design.nets[step.net].name(), edge(step.rise))));
        names.join(", ")
    };
    let hops = hops(design, corner, &aged.timing, &steps)?;
    if hops.is_empty() {
        bail!("the path {path_name} holds no arc");
    }

    // take calc's arcs from both runs
    let mut arcs = Vec::new();
    for (index, hop) in &hops {
        let (mine, other) = (&aged.timing.arcs[*index], fresh.timing.arcs.get(*index));
        let other = other.filter(|other| (other.instance, other.group, other.arc, other.from_net, other.to_net) == (mine.instance, mine.group, mine.arc, mine.from_net, mine.to_net)).ok_or_else(|| anyhow!("the fresh run of calc has no arc {index} as the aged run has"))?;
        let instance = &design.instances[hop.instance];
        arcs.push(figures::Arc {
            name: format!("{} {} {} to {} {}", instance.name, hop.related, edge(hop.from_rise), hop.pin, edge(hop.to_rise)),
            cell: instance.cell.trim_start_matches(&format!("{}__", kit::LIBRARY)).to_string(),
            calc_fresh: other.delay,
            calc_aged: mine.delay,
        });
    }

    // read the aged subcircuit of every cell
    let mut netlists: BTreeMap<String, deck::Netlist> = BTreeMap::new();
    let mut clocks = BTreeMap::new();
    let mut first = None;
    for instance in &design.instances {
        if netlists.contains_key(&instance.cell) {
            continue;
        }
        let cell = char::cell::named(&instance.cell, &fresh_corner)?;
        let devices = char::stress::pmos_of(&cell.subckt).into_iter().map(|pmos| pmos.device).collect();
        if let Some(precharge) = &cell.precharge {
            clocks.insert(instance.cell.clone(), precharge.clock.clone());
        }
        netlists.insert(
            instance.cell.clone(),
            deck::Netlist { ports: cell.subckt.ports.clone(), text: age::aged_cell_text(&cell.subckt, 0.0)?, parameters: age::shift_parameters(&cell.subckt), devices, precharge: cell.precharge.clone() },
        );
        first.get_or_insert(cell.subckt);
    }
    let aged_shifts = device_shifts(&aged, &netlists)?;
    let fresh_shifts: Vec<Vec<f64>> = aged_shifts.iter().map(|values| vec![0.0; values.len()]).collect();

    // find the side levels
    let logic = sense::Logic::new(design, corner, &clocks)?;
    let only: Vec<sense::Hop> = hops.iter().map(|(_, hop)| hop.clone()).collect();
    if options.vary.len() > MAX_VARIED {
        bail!("--vary names {} inputs, more than the {MAX_VARIED} that are run", options.vary.len());
    }
    let mut variants = Vec::new();
    for code in 0..1usize << options.vary.len() {
        let mut set = options.set.clone();
        let mut label = Vec::new();
        for (bit, name) in options.vary.iter().enumerate() {
            let level = code >> (options.vary.len() - 1 - bit) & 1 == 1;
            if set.insert(name.clone(), level).is_some() {
                bail!("input {name} is both set and varied, or varied twice");
            }
            label.push(format!("{name}={}", level as u8));
        }
        let states = sense::states(design, &logic, &only, start, &set, &path_name).with_context(|| if label.is_empty() { String::new() } else { format!("with {}", label.join(" ")) })?;
        variants.push((label.join(" "), states));
    }

    // write one deck per state and age
    let bench_of = char::bench(first.as_ref().context("the design has no instance")?, &fresh_corner, &scratch.path().join("cache"))?;
    let ramp = options.settings.input_slew * char::measure::ramp_per_slew(&bench_of.header)?;
    let nets: Vec<(usize, bool)> = steps.iter().map(|step| (step.net, step.rise)).collect();
    let slews: Vec<f64> = hops.iter().flat_map(|(index, _)| [aged.timing.arcs[*index].slew, fresh.timing.arcs[*index].slew]).chain([options.settings.input_slew]).collect();
    let fastest = slews.iter().copied().filter(|slew| *slew > 0.0).fold(f64::INFINITY, f64::min);
    let slowest = slews.iter().copied().fold(0.0, f64::max);
    let arrival: f64 = arcs.iter().map(|arc| arc.calc_aged.max(arc.calc_fresh)).sum();
    let bench = deck::Bench {
        design,
        netlists: &netlists,
        models: bench_of.models.clone(),
        header: bench_of.header.clone(),
        vdd: fresh_corner.vdd,
        temp: fresh_corner.temp,
        port_load: options.settings.port_load,
        ramp,
        nets,
        step: (fastest / STEP_DIVISOR).clamp(MIN_STEP, MAX_STEP),
        stop: deck::LEAD + ramp + 2.0 * arrival + 4.0 * slowest + TAIL,
    };
    let mut jobs = Vec::new();
    for (v, (_, states)) in variants.iter().enumerate() {
        for (k, state) in states.iter().enumerate() {
            for (aged_run, shifts) in [(false, &fresh_shifts), (true, &aged_shifts)] {
                let label = format!("{} {} to {} {}, side levels {}, {}", design.module, path_name.split(',').next().unwrap_or(""), options.to, edge(options.rise), state.describe(), if aged_run { "aged" } else { "fresh" });
                jobs.push(((v, k), aged_run, label.clone(), bench.deck(state, shifts, &label)?));
            }
        }
    }

    // run at most three at once
    let count: usize = variants.iter().map(|(_, states)| states.len()).sum();
    eprintln!("path: {count} side states of {path_name}, {} ngspice runs", jobs.len());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(RUNS_AT_ONCE.min(jobs.len())).build()?;
    let folder = scratch.path().join("run");
    let results: Vec<Result<deck::Measured>> = pool.install(|| {
        jobs.par_iter()
            .enumerate()
            .map(|(j, (_, _, label, text))| {
                let stdout = run::ngspice(text, &folder.join(format!("{j}"))).with_context(|| label.clone())?;
                bench.read(&stdout).with_context(|| label.clone())
            })
            .collect()
    });
    let mut measured: Vec<Vec<[Option<deck::Measured>; 2]>> = variants.iter().map(|(_, states)| vec![[None, None]; states.len()]).collect();
    for (((v, k), aged_run, _, _), result) in jobs.iter().zip(results) {
        measured[*v][*k][*aged_run as usize] = Some(result?);
    }
    let mut levels = Vec::new();
    for ((label, states), measured) in variants.iter().zip(measured) {
        let runs: Vec<figures::Run> = states
            .iter()
            .zip(measured)
            .map(|(state, [fresh_run, aged_run])| Ok(figures::Run { state: state.describe(), fresh: fresh_run.context("a fresh run is missing")?, aged: aged_run.context("an aged run is missing")? }))
            .collect::<Result<_>>()?;
        let chosen = figures::slowest(&runs).context("no run")?;
        levels.push(figures::Level { label: label.clone(), runs, chosen });
    }

    // write the report
    let through = options.through.as_ref().map(|name| format!(" through {name}")).unwrap_or_default();
    let head = format!(
        "Transistor-level path check of {} ({}), {} {}{through}\nCommand: {}\n{}\nPath: {path_name}",
        design.module,
        design.file,
        options.to,
        edge(options.rise),
        options.command,
        aged.summary
    );
    let (text, verdict) = figures::report(&head, &arcs, &levels);
    output::write(&options.report, &text)?;
    drop(scratch);
    Ok(Outcome { text, arcs, levels, verdict })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::calc::library::read_corner;

    /// Every path's arcs from an input to a net and edge, by brute force.
    fn every_path(timing: &Timing, inputs: &[usize], net: usize, rise: bool) -> Vec<Vec<usize>> {
        if inputs.contains(&net) {
            return vec![Vec::new()];
        }
        let mut found = Vec::new();
        for (index, arc) in timing.arcs.iter().enumerate().filter(|(_, arc)| arc.to_net == net && arc.arc.to_rise == rise) {
            for mut before in every_path(timing, inputs, arc.from_net, arc.arc.from_rise) {
                before.push(index);
                found.push(before);
            }
        }
        found
    }

    #[test]
    fn the_worst_path_through_a_net_is_the_longest_of_every_path_in_either_pin_order() {
        let corner = read_corner(std::path::Path::new("lib"), "tt").unwrap();
        let settings = delay::Settings { port_load: 5e-15, input_slew: 20e-12 };
        for (first, second) in [("p", "q"), ("q", "p")] {
            // two ways from t to y, one of them an inverter longer
            let text = format!(
                "module t(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire t;\n  wire p;\n  wire q;\n  wire r;\n\
                 sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(t));\n  sky130_fd_sc_hd__inv_1 u2 (.A(t), .Y(p));\n\
                 sky130_fd_sc_hd__inv_1 u3 (.A(t), .Y(r));\n  sky130_fd_sc_hd__inv_1 u4 (.A(r), .Y(q));\n\
                 sky130_fd_sc_hd__nand2_1 u5 (.A({first}), .B({second}), .Y(y));\nendmodule\n"
            );
            let design = delay::build(&crate::calc::verilog::parse(&text, "t.v").unwrap(), &corner).unwrap();
            let timing = delay::time(&design, &corner, &vec![0.0; design.instances.len()], &settings).unwrap();
            let net = |name: &str| net_named(&design, name).unwrap();
            let inputs: Vec<usize> = design.inputs.iter().map(|(_, net)| *net).collect();
            for rise in [true, false] {
                for through in ["t", "p", "q"] {
                    let steps = worst_through(&design, &timing, net("y"), rise, net(through)).unwrap();
                    let total: f64 = steps.iter().filter_map(|step| step.arc).map(|index| timing.arcs[index].delay).sum();
                    let longest = every_path(&timing, &inputs, net("y"), rise)
                        .into_iter()
                        .filter(|arcs| arcs.iter().any(|&index| timing.arcs[index].from_net == net(through) || timing.arcs[index].to_net == net(through)))
                        .map(|arcs| arcs.iter().map(|&index| timing.arcs[index].delay).sum::<f64>())
                        .fold(f64::NEG_INFINITY, f64::max);
                    println!("{first} on A, y {}, through {through}: {:.3} ps, longest {:.3} ps", if rise { "rise" } else { "fall" }, total * 1e12, longest * 1e12);
                    assert!((total - longest).abs() < 1e-18);
                    assert!(steps.iter().any(|step| step.net == net(through)));
                    assert_eq!(steps.last().map(|step| (step.net, step.rise)), Some((net("y"), rise)));
                }
            }
            let message = worst_through(&design, &timing, net("p"), true, net("q")).unwrap_err().to_string();
            assert!(message.contains("net q is on no timed path to p rise"), "{message}");
        }
    }

    #[test]
    fn set_takes_zero_or_one_once_per_input() {
        let words = |list: &[&str]| list.iter().map(|word| word.to_string()).collect::<Vec<_>>();
        assert_eq!(parse_set(&words(&["a=1", "b=0"])).unwrap(), BTreeMap::from([("a".to_string(), true), ("b".to_string(), false)]));
        assert!(parse_set(&words(&["a=2"])).is_err());
        assert!(parse_set(&words(&["a"])).is_err());
        assert!(parse_set(&words(&["a=1", "a=0"])).unwrap_err().to_string().contains("twice"));
    }
}
