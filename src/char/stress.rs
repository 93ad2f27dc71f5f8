// Stress tables

use super::cell::{Cell, Precharge};
use super::measure::{self, Bench, Job};
use crate::spice::{age, deck, netlist::Subckt, run};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

pub const TEMPLATE: &str = include_str!("../../templates/stress.sp");

/// A gate within this share of VDD of a rail sits at that rail.
pub const MARGIN: f64 = 0.1;

/// Inputs of a static cell whose vectors are enumerated at most.
pub const MAX_INPUTS: usize = 12;

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Pmos {
    pub device: String,
    pub gate: String,
}

#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Precharge,
    Keeper,
    Inverter,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(rename_all = "snake_case")]
pub enum Stress {
    /// low[k][p]: the gate of pMOS p is low in input vector k
    Static { low: Vec<Vec<bool>> },
    /// roles in the order of `pmos`, with the clock, output and dynamic node
    Domino { clock: String, output: String, node: String, roles: Vec<Role> },
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CellStress {
    pub cell: String,
    pub inputs: Vec<String>,
    pub pmos: Vec<Pmos>,
    pub stress: Stress,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct StressFile {
    pub generated: String,
    pub corner: String,
    pub vdd: f64,
    pub cells: Vec<CellStress>,
}

/// Every pMOS of a subcircuit in device order, with its gate net as written.
pub fn pmos_of(subckt: &Subckt) -> Vec<Pmos> {
    subckt
        .devices
        .iter()
        .filter(|device| age::is_pmos(&device.model) && device.nodes.len() >= 3)
        .map(|device| Pmos { device: device.name.clone(), gate: device.nodes[1].clone() })
        .collect()
}

/// Levels of input vector `k`: the first input is the most significant bit.
pub fn vector(k: usize, count: usize) -> Vec<bool> {
    (0..count).map(|i| k >> (count - 1 - i) & 1 == 1).collect()
}

/// A vector for messages, as `A=1 B=0`.
pub fn vector_name(inputs: &[String], k: usize) -> String {
    inputs.iter().zip(vector(k, inputs.len())).map(|(pin, high)| format!("{pin}={}", u8::from(high))).collect::<Vec<_>>().join(" ")
}

/// Whether a gate at `voltage` is low. A gate between 10% and 90% of VDD is
/// an error, because its stress cannot be told from the logic.
pub fn is_low(cell: &str, node: &str, vector: &str, voltage: f64, vdd: f64) -> Result<bool> {
    if !voltage.is_finite() {
        bail!("{cell}: gate net {node} has no finite voltage at {vector}");
    }
    if voltage <= MARGIN * vdd {
        return Ok(true);
    }
    if voltage >= (1.0 - MARGIN) * vdd {
        return Ok(false);
    }
    bail!("{cell}: gate net {node} is at {voltage:.4} V at {vector}, between {:.0}% and {:.0}% of VDD", MARGIN * 100.0, (1.0 - MARGIN) * 100.0)
}

/// The distinct gate nets in order of first use, and the net of each pMOS.
fn gate_nets(pmos: &[Pmos]) -> (Vec<String>, Vec<usize>) {
    let mut nets: Vec<String> = Vec::new();
    let mut of_device = Vec::new();
    for device in pmos {
        let index = match nets.iter().position(|net| net.eq_ignore_ascii_case(&device.gate)) {
            Some(index) => index,
            None => {
                nets.push(device.gate.clone());
                nets.len() - 1
            }
        };
        of_device.push(index);
    }
    (nets, of_device)
}

/// The operating point deck of a static cell: one `op` per input vector,
/// printing every gate net as `jsK_G`.
pub fn deck(bench: &Bench, inputs: &[String], pmos: &[Pmos]) -> Result<Job> {
    let vdd = bench.corner.vdd;
    let (nets, _) = gate_nets(pmos);
    let probe = |net: &str| match bench.ports.iter().find(|port| port.eq_ignore_ascii_case(net)) {
        Some(port) => format!("v({})", bench.node(port)),
        None => format!("v(xdut.{net})"),
    };
    let mut vectors = Vec::new();
    for k in 0..1usize << inputs.len() {
        let mut lines: Vec<String> = inputs.iter().zip(vector(k, inputs.len())).map(|(pin, high)| format!("alterparam jlevel_{pin}={}", if high { vdd } else { 0.0 })).collect();
        lines.push("reset".into());
        lines.push("op".into());
        for (g, net) in nets.iter().enumerate() {
            lines.push(format!("let js{k}_{g} = {}", probe(net)));
            lines.push(format!("print js{k}_{g}"));
        }
        vectors.push(lines.join("\n"));
    }
    let ports: Vec<String> = bench.ports.iter().map(|port| bench.node(port)).collect();
    let shifts: Vec<String> = bench.shift_parameters.iter().map(|name| format!("{name}={{shift}}")).collect();
    let values = std::collections::BTreeMap::from([
        ("cell", bench.cell.clone()),
        ("models", bench.models.clone()),
        ("netlist", bench.netlist.clone()),
        ("levels", inputs.iter().map(|pin| format!(".param jlevel_{pin}=0")).collect::<Vec<_>>().join("\n")),
        ("temp", format!("{}", bench.corner.temp)),
        ("vdd", format!("{vdd}")),
        ("inputs", inputs.iter().map(|pin| format!("vstress_{pin} {pin} 0 {{jlevel_{pin}}}")).collect::<Vec<_>>().join("\n")),
        ("ports", ports.join(" ")),
        ("shifts", shifts.join(" ")),
        ("vectors", vectors.join("\n")),
    ]);
    Ok(Job { text: deck::fill(TEMPLATE, &values)?, points: 1 << inputs.len(), label: format!("{} pMOS gate levels", bench.cell) })
}

/// The table low[k][p] from the output of `deck`.
pub fn read_table(stdout: &str, cell: &str, inputs: &[String], pmos: &[Pmos], vdd: f64) -> Result<Vec<Vec<bool>>> {
    let found = run::measures(stdout, "js")?;
    let (nets, of_device) = gate_nets(pmos);
    let mut low = Vec::new();
    for k in 0..1usize << inputs.len() {
        let name = vector_name(inputs, k);
        let mut levels = Vec::with_capacity(nets.len());
        for (g, net) in nets.iter().enumerate() {
            let voltage = found.get(&format!("js{k}_{g}")).copied().with_context(|| format!("{cell}: js{k}_{g} (gate net {net} at {name}) is missing from the ngspice output"))?;
            levels.push(is_low(cell, net, &name, voltage, vdd)?);
        }
        low.push(of_device.iter().map(|&g| levels[g]).collect());
    }
    Ok(low)
}

/// The roles of the pMOS of a domino cell, found from what each gate connects to.
pub fn domino(cell: &str, inputs: &[String], pmos: Vec<Pmos>, precharge: &Precharge, output: &str) -> Result<CellStress> {
    let mut roles = Vec::with_capacity(pmos.len());
    for device in &pmos {
        let gate = device.gate.as_str();
        let role = if gate.eq_ignore_ascii_case(&precharge.clock) {
            Role::Precharge
        } else if gate.eq_ignore_ascii_case(output) {
            Role::Keeper
        } else if gate.eq_ignore_ascii_case(&precharge.node) {
            Role::Inverter
        } else {
            bail!("{cell}: pMOS {} is gated by {gate}, which is not the clock {}, the output {output} or the dynamic node {}", device.device, precharge.clock, precharge.node);
        };
        roles.push(role);
    }
    let stress = Stress::Domino { clock: precharge.clock.clone(), output: output.to_string(), node: precharge.node.clone(), roles };
    Ok(CellStress { cell: cell.to_string(), inputs: inputs.to_vec(), pmos, stress })
}

/// The stress table of a cell, fresh. A static cell runs one operating point
/// per input vector through the bench's cache, and a domino cell runs nothing.
pub fn of_cell(source: &Cell, bench: &Bench) -> Result<CellStress> {
    let cell = source.name();
    let inputs = &source.facts.inputs;
    let pmos = pmos_of(&source.subckt);
    if pmos.is_empty() {
        bail!("{cell} has no pMOS");
    }
    if let Some(precharge) = &source.precharge {
        let output = match source.facts.outputs.as_slice() {
            [(pin, _)] => pin,
            other => bail!("{cell}: a domino cell has one output, not {}", other.len()),
        };
        return domino(cell, inputs, pmos, precharge, output);
    }
    if inputs.is_empty() || inputs.len() > MAX_INPUTS {
        bail!("{cell} has {} inputs, and a stress table enumerates 1 to {MAX_INPUTS}", inputs.len());
    }
    let job = deck(bench, inputs, &pmos)?;
    let vdd = bench.corner.vdd;
    let mut tables = measure::run_all(std::slice::from_ref(&job), &bench.model_key, &bench.run_root, &format!("{cell} stress"), |_, stdout| read_table(stdout, cell, inputs, &pmos, vdd))?;
    let low = tables.pop().context("the stress deck gave no table")?;
    Ok(CellStress { cell: cell.to_string(), inputs: inputs.clone(), pmos, stress: Stress::Static { low } })
}

impl CellStress {
    /// Check the shape of the table, and that each domino role matches its gate.
    pub fn check(&self) -> Result<()> {
        let cell = &self.cell;
        if cell.is_empty() {
            bail!("a stress table names no cell");
        }
        if self.pmos.is_empty() {
            bail!("{cell}: the stress table lists no pMOS");
        }
        match &self.stress {
            Stress::Static { low } => {
                if self.inputs.is_empty() || self.inputs.len() > MAX_INPUTS {
                    bail!("{cell}: a static table of {} inputs", self.inputs.len());
                }
                let rows = 1usize << self.inputs.len();
                if low.len() != rows {
                    bail!("{cell}: {} rows for {} inputs, not {rows}", low.len(), self.inputs.len());
                }
                if let Some(k) = low.iter().position(|row| row.len() != self.pmos.len()) {
                    bail!("{cell}: row {k} holds {} entries for {} pMOS", low[k].len(), self.pmos.len());
                }
            }
            Stress::Domino { clock, output, node, roles } => {
                if roles.len() != self.pmos.len() {
                    bail!("{cell}: {} roles for {} pMOS", roles.len(), self.pmos.len());
                }
                for (device, role) in self.pmos.iter().zip(roles) {
                    let net = match role {
                        Role::Precharge => clock,
                        Role::Keeper => output,
                        Role::Inverter => node,
                    };
                    if !device.gate.eq_ignore_ascii_case(net) {
                        bail!("{cell}: pMOS {} is a {role:?} but is gated by {}, not {net}", device.device, device.gate);
                    }
                }
            }
        }
        Ok(())
    }
}

impl StressFile {
    /// Pretty JSON with one line per table row.
    pub fn text(&self) -> Result<String> {
        let mut text = String::from("{\n");
        text += &format!("  \"generated\": {},\n", json(&self.generated)?);
        text += &format!("  \"corner\": {},\n", json(&self.corner)?);
        text += &format!("  \"vdd\": {},\n", json(&self.vdd)?);
        text += "  \"cells\": [";
        for (c, cell) in self.cells.iter().enumerate() {
            text += if c == 0 { "\n" } else { ",\n" };
            text += &format!("    {{\n      \"cell\": {},\n      \"inputs\": {},\n      \"pmos\": {},\n", json(&cell.cell)?, json(&cell.inputs)?, json(&cell.pmos)?);
            match &cell.stress {
                Stress::Static { low } => {
                    text += "      \"stress\": {\"static\": {\"low\": [";
                    for (k, row) in low.iter().enumerate() {
                        text += if k == 0 { "\n" } else { ",\n" };
                        text += &format!("        {}", json(row)?);
                    }
                    text += "\n      ]}}\n    }";
                }
                domino => text += &format!("      \"stress\": {}\n    }}", json(domino)?),
            }
        }
        text += "\n  ]\n}\n";
        Ok(text)
    }

    /// Read and check a stress file; every error names it.
    pub fn read(path: &Path) -> Result<StressFile> {
        let name = path.display();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read stress file {name}"))?;
        let file: StressFile = serde_json::from_str(&text).with_context(|| format!("{name} is not a whole stress file"))?;
        file.check().with_context(|| format!("stress file {name}"))?;
        Ok(file)
    }

    pub fn check(&self) -> Result<()> {
        if !(self.vdd.is_finite() && self.vdd > 0.0) {
            bail!("VDD {} is not a positive voltage", self.vdd);
        }
        let mut seen = BTreeSet::new();
        for cell in &self.cells {
            if !seen.insert(cell.cell.as_str()) {
                bail!("{} is given twice", cell.cell);
            }
            cell.check()?;
        }
        Ok(())
    }

    pub fn cell(&self, name: &str) -> Option<&CellStress> {
        self.cells.iter().find(|cell| cell.cell == name)
    }
}

fn json<T: Serialize + ?Sized>(value: &T) -> Result<String> {
    Ok(serde_json::to_string(value)?)
}

/// The stress file of a corner in a folder of libraries.
pub fn file_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("jostle_{corner}_stress.json"))
}

/// Check that every table of `built` equals the committed one, and return how many were compared.
pub fn same_as(built: &StressFile, committed: &StressFile, built_path: &Path, committed_path: &Path) -> Result<usize> {
    if built.cells.is_empty() {
        bail!("{} holds no stress table", built_path.display());
    }
    if built.corner != committed.corner || built.vdd != committed.vdd {
        bail!("{} is at corner {} and {} V, {} at {} and {} V", built_path.display(), built.corner, built.vdd, committed_path.display(), committed.corner, committed.vdd);
    }
    let mut problems = Vec::new();
    for cell in &built.cells {
        match committed.cell(&cell.cell) {
            None => problems.push(format!("{} has no stress table in {}", cell.cell, committed_path.display())),
            Some(other) if other != cell => problems.push(format!("{} differs from {}: {}", cell.cell, committed_path.display(), difference(cell, other))),
            Some(_) => {}
        }
    }
    if !problems.is_empty() {
        bail!("{} does not match the committed stress tables:\n  {}", built_path.display(), problems.join("\n  "));
    }
    Ok(built.cells.len())
}

/// The first way in which two tables of one cell differ.
fn difference(built: &CellStress, committed: &CellStress) -> String {
    if built.inputs != committed.inputs || built.pmos != committed.pmos {
        return "the inputs or the pMOS differ".into();
    }
    if let (Stress::Static { low: ours }, Stress::Static { low: theirs }) = (&built.stress, &committed.stress) {
        for (k, (row, other)) in ours.iter().zip(theirs).enumerate() {
            if let Some(p) = row.iter().zip(other).position(|(a, b)| a != b) {
                let word = |low: bool| if low { "low" } else { "high" };
                let device = &built.pmos[p];
                return format!("at {} the gate of {} ({}) is {} here and {} there", vector_name(&built.inputs, k), device.device, device.gate, word(row[p]), word(other[p]));
            }
        }
    }
    "the tables differ".into()
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    fn inputs(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn pmos(pairs: &[(&str, &str)]) -> Vec<Pmos> {
        pairs.iter().map(|(device, gate)| Pmos { device: device.to_string(), gate: gate.to_string() }).collect()
    }

    /// A buf_1-like table: X1 gated by A, X3 by the inverted input.
    fn buffer() -> CellStress {
        CellStress { cell: "nokit_buf".into(), inputs: inputs(&["A"]), pmos: pmos(&[("X1", "A"), ("X3", "a_27_47#")]), stress: Stress::Static { low: vec![vec![true, false], vec![false, true]] } }
    }

    fn domino_cell() -> CellStress {
        CellStress {
            cell: "nokit_or2".into(),
            inputs: inputs(&["CLK", "IN0", "IN1"]),
            pmos: pmos(&[("Xpre", "CLK"), ("Xkeep", "OUT"), ("Xp", "node")]),
            stress: Stress::Domino { clock: "CLK".into(), output: "OUT".into(), node: "node".into(), roles: vec![Role::Precharge, Role::Keeper, Role::Inverter] },
        }
    }

    fn file(cells: Vec<CellStress>) -> StressFile {
        StressFile { generated: "written by a test".into(), corner: "tt".into(), vdd: VDD, cells }
    }

    #[test]
    fn the_first_input_is_the_most_significant_bit() {
        assert_eq!(vector(0, 3), [false, false, false]);
        assert_eq!(vector(1, 3), [false, false, true]);
        assert_eq!(vector(4, 3), [true, false, false]);
        assert_eq!(vector_name(&inputs(&["A", "B"]), 2), "A=1 B=0");
    }

    #[test]
    fn a_gate_between_ten_and_ninety_percent_is_an_error() {
        let level = |voltage: f64| is_low("nokit", "a_27_47#", "A=1 B=0", voltage, VDD);
        for (voltage, low) in [(0.0, true), (0.1799, true), (1.6201, false), (1.8, false)] {
            println!("{voltage} V: low {low}");
            assert_eq!(level(voltage).unwrap(), low, "{voltage} V");
        }
        for voltage in [0.1801, 1.6199, 0.8999, 0.9001, f64::NAN] {
            let message = format!("{:#}", level(voltage).unwrap_err());
            println!("{voltage} V: {message}");
            assert!(message.starts_with("nokit: gate net a_27_47#"), "{message}");
            assert!(voltage.is_nan() || message.contains(&format!("at {voltage:.4} V at A=1 B=0")), "{message}");
        }
    }

    #[test]
    fn the_deck_runs_one_operating_point_per_vector() {
        let corner = crate::kit::corner("tt").unwrap();
        let cell = crate::char::cell::named("sky130_fd_sc_hd__buf_1", &corner).unwrap();
        let bench = crate::char::bench(&cell.subckt, &corner, Path::new("unused")).unwrap();
        let job = deck(&bench, &cell.facts.inputs, &pmos_of(&cell.subckt)).unwrap();
        assert!(job.text.starts_with("* jostle stress deck: sky130_fd_sc_hd__buf_1 pMOS gate levels\n"));
        assert!(job.text.contains("\n.option seed=1\n"));
        assert!(job.text.contains("\nvstress_A A 0 {jlevel_A}\nxdut A vgnd vgnd vpwr vpwr X sky130_fd_sc_hd__buf_1 dvth_x1={shift} dvth_x3={shift}\n"));
        assert_eq!(job.text.matches("\nreset\nop\n").count(), 2);
        assert!(job.text.contains("\nalterparam jlevel_A=1.8\nreset\nop\nlet js1_0 = v(A)\nprint js1_0\nlet js1_1 = v(xdut.a_27_47#)\nprint js1_1\n"));
        assert_eq!(job.points, 2);
    }

    /// Output of a stress deck for the buffer: A, then the inverted input.
    fn output(values: [[f64; 2]; 2]) -> String {
        format!("Circuit: test\njs0_0 = {:e}\njs0_1 = {:e}\njs1_0 = {:e}\njs1_1 = {:e}\n", values[0][0], values[0][1], values[1][0], values[1][1])
    }

    #[test]
    fn the_table_is_read_vector_by_vector() {
        let buffer = buffer();
        let low = read_table(&output([[0.0, 1.8], [1.8, 0.0]]), "nokit_buf", &buffer.inputs, &buffer.pmos, VDD).unwrap();
        assert_eq!(Stress::Static { low }, buffer.stress);

        // two pMOS on one net read one value
        let shared = pmos(&[("X1", "A"), ("X2", "a"), ("X3", "a_27_47#")]);
        let low = read_table(&output([[0.0, 1.8], [1.8, 0.0]]), "nokit_buf", &buffer.inputs, &shared, VDD).unwrap();
        assert_eq!(low, [[true, true, false], [false, false, true]]);
    }

    #[test]
    fn a_garbled_or_truncated_output_fails() {
        let buffer = buffer();
        let read = |text: &str| read_table(text, "nokit_buf", &buffer.inputs, &buffer.pmos, VDD);
        let text = output([[0.0, 1.8], [1.8, 0.0]]);
        let garbled = text.replace("js1_0 = 1.8e0", "js1_0 = 1.8e0V");
        assert_ne!(garbled, text);
        let truncated = &text[..text.find("js1_1").unwrap()];
        for (name, bad) in [("garbled", garbled.as_str()), ("truncated", truncated)] {
            let message = format!("{:#}", read(bad).unwrap_err());
            println!("{name}: {message}");
            assert!(message.contains("js1_"), "{message}");
        }
        assert!(format!("{:#}", read(truncated).unwrap_err()).contains("gate net a_27_47# at A=1"));
        let middle = output([[0.0, 1.8], [0.9, 0.0]]);
        assert!(format!("{:#}", read(&middle).unwrap_err()).contains("gate net A is at 0.9000 V at A=1"));
    }

    #[test]
    fn domino_roles_come_from_connections() {
        let precharge = Precharge { clock: "CLK".into(), node: "node".into() };
        let expected = domino_cell();
        let found = domino("nokit_or2", &expected.inputs, expected.pmos.clone(), &precharge, "OUT").unwrap();
        assert_eq!(found, expected);

        // names do not matter, and a stray pMOS is refused
        let renamed = pmos(&[("Xkeep", "CLK"), ("Xpre", "OUT"), ("Xp", "NODE")]);
        let found = domino("nokit_or2", &expected.inputs, renamed, &precharge, "OUT").unwrap();
        assert_eq!(found.stress, expected.stress);
        let stray = pmos(&[("Xpre", "CLK"), ("Xodd", "IN0")]);
        let message = format!("{:#}", domino("nokit_or2", &expected.inputs, stray, &precharge, "OUT").unwrap_err());
        println!("{message}");
        assert!(message.contains("pMOS Xodd is gated by IN0"), "{message}");
    }

    #[test]
    fn a_stress_file_reads_back_equal() {
        let folder = std::env::temp_dir().join(format!("jostle-stress-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let written = file(vec![buffer(), domino_cell()]);
        let path = file_path(&folder, "tt");
        std::fs::write(&path, written.text().unwrap()).unwrap();
        println!("{}", written.text().unwrap());
        assert_eq!(StressFile::read(&path).unwrap(), written);
        assert_eq!(written.cell("nokit_or2"), Some(&domino_cell()));
        assert_eq!(written.cell("nokit"), None);

        // a missing, garbled or short file names itself
        let text = written.text().unwrap();
        let cases = [("garbled.json", text.replacen("[true,false]", "[true,flase]", 1)), ("short.json", text.replacen("[true,false]", "[true]", 1)), ("truncated.json", text[..text.len() / 2].to_string())];
        for (name, bad) in &cases {
            assert_ne!(bad, &text, "{name}");
            std::fs::write(folder.join(name), bad).unwrap();
        }
        for name in ["garbled.json", "short.json", "truncated.json", "absent.json"] {
            let message = format!("{:#}", StressFile::read(&folder.join(name)).unwrap_err());
            println!("{name}: {message}");
            assert!(message.contains(name), "{message}");
        }
        assert!(format!("{:#}", StressFile::read(&folder.join("short.json")).unwrap_err()).contains("row 0 holds 1 entries for 2 pMOS"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_broken_table_fails_its_check() {
        let mut cases: Vec<(StressFile, &str)> = Vec::new();
        cases.push((file(vec![buffer(), buffer()]), "nokit_buf is given twice"));
        let mut rows = buffer();
        rows.stress = Stress::Static { low: vec![vec![true, false]] };
        cases.push((file(vec![rows]), "1 rows for 1 inputs, not 2"));
        let mut roles = domino_cell();
        if let Stress::Domino { roles, .. } = &mut roles.stress {
            roles.pop();
        }
        cases.push((file(vec![roles]), "2 roles for 3 pMOS"));
        let mut swapped = domino_cell();
        if let Stress::Domino { roles, .. } = &mut swapped.stress {
            roles.swap(0, 1);
        }
        cases.push((file(vec![swapped]), "pMOS Xpre is a Keeper but is gated by CLK, not OUT"));
        let mut empty = buffer();
        empty.pmos.clear();
        cases.push((file(vec![empty]), "lists no pMOS"));
        let mut supply = file(vec![buffer()]);
        supply.vdd = 0.0;
        cases.push((supply, "not a positive voltage"));
        for (broken, words) in cases {
            let message = format!("{:#}", broken.check().unwrap_err());
            println!("{message}");
            assert!(message.contains(words), "{message}");
        }
        file(vec![buffer(), domino_cell()]).check().unwrap();
    }

    #[test]
    fn a_built_table_must_equal_the_committed_one() {
        let (built, committed) = (Path::new("built.json"), Path::new("committed.json"));
        let both = file(vec![buffer(), domino_cell()]);
        assert_eq!(same_as(&file(vec![buffer()]), &both, built, committed).unwrap(), 1);

        // a differing entry, in either file
        let mut flipped = buffer();
        flipped.stress = Stress::Static { low: vec![vec![true, false], vec![false, false]] };
        let message = format!("{:#}", same_as(&file(vec![flipped.clone()]), &both, built, committed).unwrap_err());
        println!("{message}");
        assert!(message.contains("nokit_buf differs from committed.json: at A=1 the gate of X3 (a_27_47#) is high here and low there"), "{message}");
        let message = format!("{:#}", same_as(&file(vec![buffer()]), &file(vec![flipped]), built, committed).unwrap_err());
        assert!(message.contains("is low here and high there"), "{message}");

        // a missing entry, and an empty built file
        let message = format!("{:#}", same_as(&both, &file(vec![buffer()]), built, committed).unwrap_err());
        println!("{message}");
        assert!(message.contains("nokit_or2 has no stress table in committed.json"), "{message}");
        assert!(format!("{:#}", same_as(&file(Vec::new()), &both, built, committed).unwrap_err()).contains("holds no stress table"));
    }
}
