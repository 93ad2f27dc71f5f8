// Whole-design deck of one path

use super::sense::State;
use crate::calc::delay::Design;
use crate::char::cell::Precharge;
use crate::liberty::header::Header;
use crate::spice::{deck, run};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

pub const TEMPLATE: &str = include_str!("../../../templates/path.sp");

/// A path net must lie within this share of VDD of its rail before the edge and at the end.
pub const SETTLED: f64 = 0.1;

/// A net whose last crossing of its threshold comes this much later than its first has glitched (s).
pub const GLITCH: f64 = 1e-12;

/// Time before the start's edge begins (s).
pub const LEAD: f64 = 0.1e-9;

/// The aged subcircuit of one cell and what an instance of it needs.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub ports: Vec<String>,
    /// subcircuit text with one shift parameter per pMOS
    pub text: String,
    /// shift parameters in pMOS order
    pub parameters: Vec<String>,
    /// pMOS device names in the same order
    pub devices: Vec<String>,
    pub precharge: Option<Precharge>,
}

/// What every deck of one path shares.
pub struct Bench<'a> {
    pub design: &'a Design,
    pub netlists: &'a BTreeMap<String, Netlist>,
    pub models: String,
    pub header: Header,
    pub vdd: f64,
    pub temp: f64,
    pub port_load: f64,
    /// time of the start's ramp from rail to rail (s)
    pub ramp: f64,
    /// nets of the path with their edges, the start first
    pub nets: Vec<(usize, bool)>,
    pub step: f64,
    pub stop: f64,
}

/// Delays of one run: every arc of the path, and the path (s).
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub arcs: Vec<f64>,
    pub path: f64,
}

fn node(design: &Design, net: usize) -> String {
    match design.nets[net].constant() {
        Some(true) => "vpwr".into(),
        Some(false) => "vgnd".into(),
        None => format!("n{net}"),
    }
}

fn power(port: &str) -> Option<&'static str> {
    match port.to_ascii_uppercase().as_str() {
        "VPWR" | "VPB" => Some("vpwr"),
        "VGND" | "VNB" => Some("vgnd"),
        _ => None,
    }
}

impl Bench<'_> {
    fn input_threshold(&self, rise: bool) -> f64 {
        self.vdd * if rise { self.header.input_threshold_rise } else { self.header.input_threshold_fall }
    }

    fn output_threshold(&self, rise: bool) -> f64 {
        self.vdd * if rise { self.header.output_threshold_rise } else { self.header.output_threshold_fall }
    }

    fn name(&self, k: usize) -> &str {
        self.design.nets[self.nets[k].0].name()
    }

    /// The deck of one side state with every pMOS at its own shift (V), in
    /// the order of its cell's shift parameters.
    pub fn deck(&self, state: &State, dvth: &[Vec<f64>], title: &str) -> Result<String> {
        let design = self.design;
        let vdd = self.vdd;
        let (start_net, start_rise) = self.nets[0];
        if dvth.len() != design.instances.len() {
            bail!("{} lists of shifts for {} instances", dvth.len(), design.instances.len());
        }

        // collect the subcircuits of the cells in use
        let mut subcircuits = String::new();
        let used: std::collections::BTreeSet<&str> = design.instances.iter().map(|instance| instance.cell.as_str()).collect();
        for cell in &used {
            let netlist = self.netlists.get(*cell).ok_or_else(|| anyhow!("cell {cell} has no netlist"))?;
            subcircuits += &netlist.text;
        }

        // drive the start with a ramp and hold the side inputs
        let (low, high) = if start_rise { (0.0, vdd) } else { (vdd, 0.0) };
        let mut corners = vec![(0.0, low), (LEAD, low)];
        corners.extend((1..=4).map(|q| (LEAD + 0.25 * q as f64 * self.ramp, low + 0.25 * q as f64 * (high - low))));
        let pwl: Vec<String> = corners.iter().map(|(time, level)| format!("{time:e} {level:e}")).collect();
        let mut inputs = vec![format!("vstart {} 0 pwl({})", node(design, start_net), pwl.join(" "))];
        for (name, level) in &state.inputs {
            let net = design.inputs.iter().find(|(input, _)| input == name).map(|(_, net)| *net).ok_or_else(|| anyhow!("{} has no input port {name}", design.module))?;
            inputs.push(format!("vside{net} {} 0 {}", node(design, net), if *level { vdd } else { 0.0 }));
        }

        // place every instance with its own shifts
        let mut instances = Vec::new();
        let mut nodesets = Vec::new();
        for (k, instance) in design.instances.iter().enumerate() {
            let netlist = &self.netlists[&instance.cell];
            let mut words = vec![format!("xi{k}")];
            for port in &netlist.ports {
                let pin = instance.pins.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port));
                words.push(match (power(port), pin) {
                    (Some(rail), _) => rail.to_string(),
                    (None, Some((_, &net))) => node(design, net),
                    (None, None) => format!("open{k}_{port}"),
                });
            }
            words.push(instance.cell.clone());
            if dvth[k].len() != netlist.parameters.len() {
                bail!("instance {} has {} shifts for {} pMOS", instance.name, dvth[k].len(), netlist.parameters.len());
            }
            words.extend(netlist.parameters.iter().zip(&dvth[k]).map(|(parameter, value)| format!("{parameter}={value:e}")));
            instances.push(format!("* {} ({})\n{}", instance.name, instance.cell, words.join(" ")));

            // start a domino precharged or evaluated, as its output says
            if let Some(precharge) = &netlist.precharge {
                let output = design.nets.iter().position(|net| net.drivers.iter().any(|driver| matches!(driver, crate::calc::delay::Driver::Pin { instance: at, .. } if *at == k)));
                if let Some(level) = output.and_then(|net| state.before[net]) {
                    nodesets.push(format!(".nodeset v(xi{k}.{})={}", precharge.node, if level { 0.0 } else { vdd }));
                }
            }
        }

        // load every output port
        let loads: Vec<String> = design.outputs.iter().enumerate().map(|(j, (name, net))| format!("cport{j} {} 0 {:e} $ {name}", node(design, *net), self.port_load)).collect();

        // measure the crossings and levels of every path net
        let mut measures = Vec::new();
        let last = self.nets.len() - 1;
        for (k, &(net, rise)) in self.nets.iter().enumerate() {
            let edge = if rise { "rise" } else { "fall" };
            let at = node(design, net);
            measures.push(format!("* {} {edge}", self.name(k)));
            if k < last {
                measures.push(format!("meas tran jp_in{k} when v({at})={:.4} {edge}=1 td={LEAD:e}", self.input_threshold(rise)));
            }
            if k > 0 {
                measures.push(format!("meas tran jp_out{k} when v({at})={:.4} {edge}=1 td={LEAD:e}", self.output_threshold(rise)));
                measures.push(format!("meas tran jp_last{k} when v({at})={:.4} {edge}=last", self.output_threshold(rise)));
            }
            measures.push(format!("meas tran jp_begin{k} find v({at}) at={LEAD:e}"));
            measures.push(format!("meas tran jp_end{k} find v({at}) at={:e}", self.stop - 1e-12));
        }

        let values = BTreeMap::from([
            ("title", title.to_string()),
            ("models", self.models.clone()),
            ("subcircuits", subcircuits),
            ("temp", format!("{}", self.temp)),
            ("vdd", format!("{vdd}")),
            ("inputs", inputs.join("\n")),
            ("instances", instances.join("\n")),
            ("loads", loads.join("\n")),
            ("nodesets", nodesets.join("\n")),
            ("step", format!("{:e}", self.step)),
            ("stop", format!("{:e}", self.stop)),
            ("measures", measures.join("\n")),
        ]);
        deck::fill(TEMPLATE, &values)
    }

    /// Read the delays of a run. A missing or garbled measure, a net that is
    /// off its rail before the edge or at the end, and a net that crosses its
    /// threshold twice are errors.
    pub fn read(&self, stdout: &str) -> Result<Measured> {
        let found = run::measures(stdout, "jp_")?;
        let get = |name: String, what: &str| found.get(&name).copied().ok_or_else(|| anyhow!("measure {name} is missing: {what}"));
        let last = self.nets.len() - 1;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for (k, &(_, rise)) in self.nets.iter().enumerate() {
            let name = self.name(k).to_string();
            let edge = if rise { "rise" } else { "fall" };
            let rails = if rise { (0.0, self.vdd) } else { (self.vdd, 0.0) };
            for (moment, measure, rail) in [("before the edge", format!("jp_begin{k}"), rails.0), ("at the end of the run", format!("jp_end{k}"), rails.1)] {
                let level = get(measure, &format!("no level of net {name}"))?;
                if (level - rail).abs() > SETTLED * self.vdd {
                    bail!("net {name} is at {level:.3} V {moment}, not within {:.0}% of its rail at {rail} V", SETTLED * 100.0);
                }
            }
            if k < last {
                inputs.push(get(format!("jp_in{k}"), &format!("net {name} never crosses {:.3} V ({edge})", self.input_threshold(rise)))?);
            }
            if k > 0 {
                let what = format!("net {name} never crosses {:.3} V ({edge})", self.output_threshold(rise));
                let first = get(format!("jp_out{k}"), &what)?;
                let again = get(format!("jp_last{k}"), &what)?;
                if again - first > GLITCH {
                    bail!("net {name} crosses {:.3} V ({edge}) at {:.2} ps and again at {:.2} ps", self.output_threshold(rise), first * 1e12, again * 1e12);
                }
                outputs.push(first);
            }
        }
        let arcs: Vec<f64> = outputs.iter().zip(&inputs).map(|(output, input)| output - input).collect();
        let path = outputs.last().zip(inputs.first()).map(|(output, input)| output - input).context("the path has no arc")?;
        Ok(Measured { arcs, path })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Output of a run of a path of two arcs (start, n1, y) with every figure in place.
    fn stdout() -> String {
        [
            "jp_in0              =  1.100000e-10",
            "jp_begin0           =  0.000000e+00",
            "jp_end0             =  1.800000e+00",
            "jp_in1              =  1.400000e-10",
            "jp_out1             =  1.400000e-10",
            "jp_last1            =  1.400000e-10",
            "jp_begin1           =  1.800000e+00",
            "jp_end1             =  1.000000e-03",
            "jp_out2             =  1.900000e-10",
            "jp_last2            =  1.900000e-10",
            "jp_begin2           =  0.000000e+00",
            "jp_end2             =  1.799000e+00",
        ]
        .join("\n")
    }

    fn check(stdout: &str) -> Result<Measured> {
        let design = crate::calc::delay::Design {
            file: "t.v".into(),
            module: "t".into(),
            nets: ["a", "n1", "y"].iter().map(|name| crate::calc::delay::Net { names: vec![name.to_string()], ..Default::default() }).collect(),
            instances: Vec::new(),
            inputs: vec![("a".into(), 0)],
            outputs: vec![("y".into(), 2)],
            order: Vec::new(),
        };
        let header = crate::liberty::header::read_header(&crate::kit::liberty(&crate::kit::corner("tt").unwrap().header).unwrap()).unwrap();
        let netlists = BTreeMap::new();
        let bench = Bench { design: &design, netlists: &netlists, models: String::new(), header, vdd: 1.8, temp: 25.0, port_load: 5e-15, ramp: 33e-12, nets: vec![(0, true), (1, false), (2, true)], step: 1e-12, stop: 1e-9 };
        bench.read(stdout)
    }

    #[test]
    fn the_deck_holds_every_pmos_shift_and_starts_the_domino_as_its_output_says() {
        use crate::calc::path::sense::{states, Hop, Logic};
        let corner = crate::calc::library::read_corner(std::path::Path::new("lib"), "tt").unwrap();
        let text = "module t(a, clk, b, y, z);\n  input a;\n  input clk;\n  input b;\n  output y;\n  output z;\n  wire n;\n\
                    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));\n  domino_or4 u2 (.CLK(clk), .IN0(n), .IN1(b), .IN2(b), .IN3(b), .OUT(y));\n  sky130_fd_sc_hd__inv_1 u3 (.A(b), .Y(z));\nendmodule\n";
        let design = crate::calc::delay::build(&crate::calc::verilog::parse(text, "t.v").unwrap(), &corner).unwrap();
        let kit = crate::kit::corner("tt").unwrap();
        let mut netlists = BTreeMap::new();
        for name in ["sky130_fd_sc_hd__inv_1", "domino_or4"] {
            let cell = crate::char::cell::named(name, &kit).unwrap();
            let devices = crate::char::stress::pmos_of(&cell.subckt).into_iter().map(|pmos| pmos.device).collect();
            let netlist = Netlist { ports: cell.subckt.ports.clone(), text: crate::spice::age::aged_cell_text(&cell.subckt, 0.0).unwrap(), parameters: crate::spice::age::shift_parameters(&cell.subckt), devices, precharge: cell.precharge.clone() };
            netlists.insert(name.to_string(), netlist);
        }
        let clocks = BTreeMap::from([("domino_or4".to_string(), "CLK".to_string())]);
        let logic = Logic::new(&design, &corner, &clocks).unwrap();
        let net = |name: &str| design.nets.iter().position(|net| net.name() == name).unwrap();

        // a falls, so IN0 rises in evaluation with every other input low
        let hops = [
            Hop { instance: 0, related: "A".into(), pin: "Y".into(), when: None, from_net: net("a"), to_net: net("n"), from_rise: false, to_rise: true },
            Hop { instance: 1, related: "IN0".into(), pin: "OUT".into(), when: Some("CLK&!IN1&!IN2&!IN3".into()), from_net: net("n"), to_net: net("y"), from_rise: true, to_rise: true },
        ];
        let found = states(&design, &logic, &hops, 0, &BTreeMap::new(), "a").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].describe(), "clk=1 b=0");
        let header = crate::liberty::header::read_header(&crate::kit::liberty(&kit.header).unwrap()).unwrap();
        let bench = Bench { design: &design, netlists: &netlists, models: String::new(), header, vdd: 1.8, temp: 25.0, port_load: 5e-15, ramp: 33e-12, nets: vec![(net("a"), false), (net("n"), true), (net("y"), true)], step: 1e-12, stop: 1e-9 };
        let shifts = vec![vec![0.061], vec![0.062, 0.063, 0.064], vec![0.065]];
        let deck = bench.deck(&found[0], &shifts, "test").unwrap();
        println!("{}", deck.lines().filter(|line| line.starts_with("xi") || line.starts_with(".nodeset") || line.starts_with('v')).collect::<Vec<_>>().join("\n"));
        assert!(deck.contains(".nodeset v(xi1.dynamic)=1.8\n"), "the domino must start precharged");
        assert!(deck.contains("sky130_fd_sc_hd__inv_1 dvth_x1=6.1e-2\n"));
        assert!(deck.contains("domino_or4 dvth_xprecharge=6.2e-2 dvth_xkeeper=6.3e-2 dvth_xout_p=6.4e-2\n"));
        assert!(deck.contains(&format!("vside{} n{} 0 1.8\n", net("clk"), net("clk"))));
        assert_eq!(deck.matches("cport").count(), 2);
        assert!(bench.deck(&found[0], &shifts[..2], "test").unwrap_err().to_string().contains("2 lists of shifts for 3 instances"));
        let short = vec![vec![0.061], vec![0.062, 0.063], vec![0.065]];
        assert!(bench.deck(&found[0], &short, "test").unwrap_err().to_string().contains("instance u2 has 2 shifts for 3 pMOS"));
    }

    #[test]
    fn arcs_run_from_each_input_crossing_to_the_next_output_crossing() {
        let measured = check(&stdout()).unwrap();
        assert_eq!(measured.arcs.len(), 2);
        assert!((measured.arcs[0] - 30e-12).abs() < 1e-18 && (measured.arcs[1] - 50e-12).abs() < 1e-18, "{measured:?}");
        assert!((measured.path - 80e-12).abs() < 1e-18);
    }

    #[test]
    fn a_missing_measure_fails() {
        let text: String = stdout().lines().filter(|line| !line.starts_with("jp_out2")).collect::<Vec<_>>().join("\n");
        let message = check(&text).unwrap_err().to_string();
        assert!(message.contains("measure jp_out2 is missing: net y never crosses 0.900 V (rise)"), "{message}");
    }

    #[test]
    fn a_garbled_measure_fails() {
        let text = stdout().replace("jp_in1              =  1.400000e-10", "jp_in1              =  failed");
        assert!(check(&text).unwrap_err().to_string().contains("jp_in1"));
        let text = stdout().replace("jp_end2             =  1.799000e+00", "jp_end2 1.799");
        assert!(check(&text).is_err());
    }

    #[test]
    fn a_net_off_its_rail_or_crossing_twice_fails() {
        // 10% of 1.8 V is 0.18 V: 1.621 V holds and 1.619 V does not
        let text = stdout().replace("jp_end2             =  1.799000e+00", "jp_end2 = 1.621");
        assert!(check(&text).is_ok());
        let text = stdout().replace("jp_end2             =  1.799000e+00", "jp_end2 = 1.619");
        let message = check(&text).unwrap_err().to_string();
        assert!(message.contains("net y is at 1.619 V at the end of the run, not within 10% of its rail at 1.8 V"), "{message}");
        let text = stdout().replace("jp_begin1           =  1.800000e+00", "jp_begin1 = 0.9");
        assert!(check(&text).unwrap_err().to_string().contains("before the edge"));
        let text = stdout().replace("jp_last1            =  1.400000e-10", "jp_last1 = 2.5e-10");
        let message = check(&text).unwrap_err().to_string();
        assert!(message.contains("net n1 crosses 0.900 V (fall) at 140.00 ps and again at 250.00 ps"), "{message}");
    }
}
