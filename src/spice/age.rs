// Ageing rewrite

use super::netlist::{self, Channel, Device, Subckt};
use crate::kit;
use anyhow::{bail, Context, Result};
use std::collections::HashSet;
use std::path::{Path, PathBuf};

pub fn is_pmos(model: &str) -> bool {
    netlist::channel(model) == Some(Channel::P)
}

fn shifted(device: &Device) -> bool {
    is_pmos(&device.model)
}

/// Names added for one shifted device.
struct Shift {
    device: usize,
    parameter: String,
    node: String,
    source: String,
}

fn plan(sub: &Subckt) -> Vec<Shift> {
    // collect every name in use, in lower case as ngspice folds it
    let mut taken: HashSet<String> = HashSet::new();
    taken.extend(sub.ports.iter().map(|port| port.to_ascii_lowercase()));
    taken.extend(sub.params.iter().map(|(name, _)| name.to_ascii_lowercase()));
    for device in &sub.devices {
        taken.insert(device.name.to_ascii_lowercase());
        taken.extend(device.nodes.iter().map(|node| node.to_ascii_lowercase()));
    }

    let mut unique = |wanted: String| {
        let mut name = wanted.clone();
        let mut count = 1;
        while !taken.insert(name.to_ascii_lowercase()) {
            count += 1;
            name = format!("{wanted}_{count}");
        }
        name
    };
    sub.devices
        .iter()
        .enumerate()
        .filter(|(_, device)| shifted(device))
        .map(|(index, device)| Shift {
            device: index,
            parameter: unique(format!("dvth_{}", device.name.to_ascii_lowercase())),
            node: unique(format!("{}_gate_aged", device.name)),
            source: unique(format!("V{}_shift", device.name)),
        })
        .collect()
}

/// Names of the shift parameters that `aged` adds, one per pMOS, in device order.
pub fn shift_parameters(sub: &Subckt) -> Vec<String> {
    plan(sub).into_iter().map(|shift| shift.parameter).collect()
}

/// Names of the gate sources that `aged` adds, one per pMOS, in device order.
pub fn shift_sources(sub: &Subckt) -> Vec<String> {
    plan(sub).into_iter().map(|shift| shift.source).collect()
}

/// The subcircuit with each pMOS gate driven through its own DC source from
/// the original gate net, positive at the device. The source value is the
/// subcircuit parameter `dvth_<device>` with `dvth` as its default, so the
/// device sees |Vgs| lowered, and |Vth| raised, by that value. The name,
/// ports and every other device are kept.
pub fn aged(sub: &Subckt, dvth: f64) -> Subckt {
    let shifts = plan(sub);
    let value = format!("{dvth}");
    let mut out = Subckt { devices: Vec::with_capacity(sub.devices.len() + shifts.len()), ..sub.clone() };
    out.params.extend(shifts.iter().map(|shift| (shift.parameter.clone(), value.clone())));

    let mut shifts = shifts.iter().peekable();
    for (index, device) in sub.devices.iter().enumerate() {
        let Some(shift) = shifts.next_if(|shift| shift.device == index) else {
            out.devices.push(device.clone());
            continue;
        };

        // move the gate and bridge it back through the source
        let mut moved = device.clone();
        let gate = std::mem::replace(&mut moved.nodes[1], shift.node.clone());
        out.devices.push(moved);
        out.devices.push(Device {
            name: shift.source.clone(),
            nodes: vec![shift.node.clone(), gate],
            model: format!("{{{}}}", shift.parameter),
            params: Vec::new(),
            line: device.line,
        });
    }
    out
}

pub fn aged_text(sub: &Subckt, dvth: f64) -> String {
    aged(sub, dvth).text()
}

/// As `aged_text`, for a cell that is written or simulated as aged, so a
/// subcircuit in which no pMOS is shifted is an error.
pub fn aged_cell_text(sub: &Subckt, dvth: f64) -> Result<String> {
    if !plan(sub).iter().any(|shift| is_pmos(&sub.devices[shift.device].model)) {
        bail!("{} has no pMOS, so its aged netlist would shift nothing", sub.name);
    }
    Ok(aged_text(sub, dvth))
}

/// A cell's subcircuit: kit cells from the kit library, a netlist file (ending
/// in .spice or .sp) as given, and other names from `cells/<cell>.spice` in the
/// current directory.
pub fn source(cell: &str) -> Result<Subckt> {
    source_in(cell, Path::new("cells"))
}

fn source_in(cell: &str, folder: &Path) -> Result<Subckt> {
    let (path, sub) = if cell.ends_with(".spice") || cell.ends_with(".sp") {
        let path = PathBuf::from(cell);
        let sub = netlist::pick(netlist::read(&path)?, &path)?;
        (path, sub)
    } else if cell.starts_with(&format!("{}__", kit::LIBRARY)) {
        let path = kit::cell_netlists()?;
        let sub = netlist::find(&path, cell)?;
        (path, sub)
    } else {
        let path = folder.join(format!("{cell}.spice"));
        if !path.is_file() {
            bail!("cell {cell} has no netlist: {} does not exist", path.display());
        }
        let sub = netlist::find(&path, cell)?;
        (path, sub)
    };
    netlist::check_flat(&sub, &path.display().to_string())?;
    Ok(sub)
}

/// Write `out_root/<corner>/<cell>.sp`, the aged subcircuit of each cell at
/// the corner's shift, and return the paths written. Every cell is read and
/// aged before the first file is written.
pub fn write_netlists(corner: &kit::Corner, cells: &[String], out_root: &Path) -> Result<Vec<PathBuf>> {
    if cells.is_empty() {
        bail!("no cells given for corner {}", corner.name);
    }
    if !corner.dvth.is_finite() {
        bail!("corner {} has no usable shift ({})", corner.name, corner.dvth);
    }
    let folder = out_root.join(&corner.name);
    let millivolts = format!("{:.3}", corner.dvth * 1e3);
    let millivolts = millivolts.trim_end_matches('0').trim_end_matches('.');

    // read and age every cell
    let mut texts: Vec<(PathBuf, String)> = Vec::new();
    for cell in cells {
        let sub = source(cell)?;
        let body = age_for_file(&sub, corner.dvth, cell)?;
        let header = format!(
            "* {name} at corner {corner}, pMOS threshold shift {millivolts} mV\n\
             * Written by jostle netlist --corner {corner}. Each pMOS gate is driven through\n\
             * a source of dvth_<device> volts, which an instance can override.\n",
            name = sub.name,
            corner = corner.name
        );
        let path = folder.join(format!("{}.sp", sub.name));
        if texts.iter().any(|(other, _)| other == &path) {
            bail!("cell {} is given twice", sub.name);
        }
        texts.push((path, header + &body));
    }

    // write them
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut written = Vec::new();
    for (path, text) in texts {
        crate::output::write(&path, &text)?;
        written.push(path);
    }
    Ok(written)
}

fn age_for_file(sub: &Subckt, dvth: f64, given: &str) -> Result<String> {
    let text = aged_cell_text(sub, dvth);
    if given.ends_with(".spice") || given.ends_with(".sp") {
        return text.with_context(|| given.to_string());
    }
    text
}

/// Gate voltage at which |drain current| crosses `level` in a DC sweep,
/// interpolated in log current between the two points around the crossing.
/// The sweep may run either way but must cross the level exactly once.
pub fn constant_current_threshold(gate: &[f64], current: &[f64], level: f64) -> Result<f64> {
    if gate.len() != current.len() {
        bail!("sweep has {} gate points and {} currents", gate.len(), current.len());
    }
    if gate.len() < 2 {
        bail!("sweep has {} points, at least 2 are needed", gate.len());
    }
    if !(level.is_finite() && level > 0.0) {
        bail!("current level {level} must be positive");
    }
    if gate.iter().chain(current).any(|value| !value.is_finite()) {
        bail!("sweep holds a value that is not finite");
    }
    let rising = gate[1] > gate[0];
    if gate.windows(2).any(|pair| (pair[1] > pair[0]) != rising || pair[1] == pair[0]) {
        bail!("gate voltage is not monotonic in the sweep");
    }

    // find the one crossing
    let above: Vec<bool> = current.iter().map(|value| value.abs() >= level).collect();
    let crossings: Vec<usize> = (0..above.len() - 1).filter(|&index| above[index] != above[index + 1]).collect();
    let index = match crossings.as_slice() {
        [index] => *index,
        [] => bail!(
            "|Id| never crosses {level:e} A between {} V and {} V",
            gate[0],
            gate[gate.len() - 1]
        ),
        many => bail!("|Id| crosses {level:e} A {} times", many.len()),
    };

    // interpolate, in log current where both points allow it
    let (low, high) = (current[index].abs(), current[index + 1].abs());
    let fraction = if low > 0.0 && high > 0.0 {
        (level.ln() - low.ln()) / (high.ln() - low.ln())
    } else {
        (level - low) / (high - low)
    };
    Ok(gate[index] + fraction * (gate[index + 1] - gate[index]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nand3() -> Subckt {
        netlist::find(&kit::cell_netlists().unwrap(), "sky130_fd_sc_hd__nand3_1").unwrap()
    }

    #[test]
    fn pmos_models() {
        assert!(is_pmos("sky130_fd_pr__pfet_01v8_hvt"));
        assert!(is_pmos("sky130_fd_pr__pfet_01v8"));
        assert!(is_pmos("sky130_fd_pr__special_pfet_01v8_hvt"));
        assert!(!is_pmos("sky130_fd_pr__nfet_01v8"));
        assert!(!is_pmos("sky130_fd_pr__res_generic_po"));
        assert!(!is_pmos("sky130_fd_sc_hd__inv_2"));
    }

    #[test]
    fn every_pmos_gets_its_own_source_and_parameter() {
        let plain = nand3();
        let aged = aged(&plain, 0.05);
        assert_eq!(aged.name, plain.name);
        assert_eq!(aged.ports, plain.ports);
        assert_eq!(shift_parameters(&plain), ["dvth_x0", "dvth_x4", "dvth_x5"]);
        assert_eq!(shift_sources(&plain), ["VX0_shift", "VX4_shift", "VX5_shift"]);
        assert_eq!(
            aged.params,
            [("dvth_x0".into(), "0.05".into()), ("dvth_x4".into(), "0.05".into()), ("dvth_x5".into(), "0.05".into())]
        );
        assert_eq!(aged.devices.len(), plain.devices.len() + 3);

        // check nMOS untouched and each pMOS followed by its source
        let mut devices = aged.devices.iter();
        for device in &plain.devices {
            let written = devices.next().unwrap();
            if !is_pmos(&device.model) {
                assert_eq!(written, device);
                continue;
            }
            let source = devices.next().unwrap();
            let node = format!("{}_gate_aged", device.name);
            assert_eq!(written.nodes, [device.nodes[0].clone(), node.clone(), device.nodes[2].clone(), device.nodes[3].clone()]);
            assert_eq!((&written.model, &written.params), (&device.model, &device.params));
            assert_eq!(source.name, format!("V{}_shift", device.name));
            assert_eq!(source.nodes, [node, device.nodes[1].clone()]);
            assert_eq!(source.model, format!("{{dvth_{}}}", device.name.to_ascii_lowercase()));
        }
    }

    #[test]
    fn aged_text_reads_back() {
        let text = aged_text(&nand3(), 0.02);
        println!("{text}");
        let again = netlist::parse(&text, "aged").unwrap();
        let strip = |sub: &Subckt| Subckt {
            devices: sub.devices.iter().map(|device| Device { line: 0, ..device.clone() }).collect(),
            ..sub.clone()
        };
        assert_eq!(strip(&again[0]), strip(&aged(&nand3(), 0.02)));
        assert!(text.contains("VX4_shift X4_gate_aged C {dvth_x4}"));
    }

    #[test]
    fn zero_shift_still_adds_sources() {
        let aged = aged(&nand3(), 0.0);
        assert_eq!(aged.params.iter().filter(|(_, value)| value == "0").count(), 3);
    }

    #[test]
    fn cell_without_pmos_is_unchanged() {
        let text = ".subckt pulldown A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n";
        let plain = netlist::parse(text, "case").unwrap().remove(0);
        assert_eq!(aged(&plain, 0.05), plain);
        assert!(shift_parameters(&plain).is_empty());
    }

    #[test]
    fn added_names_avoid_existing_ones() {
        let text = ".subckt clash A Y VPB x0_gate_aged dvth_x0=1\n\
            X0 Y A VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
            VX0_shift A Y 0\n\
            .ends\n";
        let plain = netlist::parse(text, "case").unwrap().remove(0);
        let aged = aged(&plain, 0.05);
        assert_eq!(shift_parameters(&plain), ["dvth_x0_2"]);
        assert_eq!(aged.devices[0].nodes[1], "X0_gate_aged_2");
        assert_eq!(aged.devices[1].name, "VX0_shift_2");
        assert_eq!(aged.devices[1].model, "{dvth_x0_2}");
        assert_eq!(aged.params[0], ("dvth_x0".into(), "1".into()));
    }

    #[test]
    fn sources_from_kit_and_cell_folder() {
        assert_eq!(source("sky130_fd_sc_hd__nand3_1").unwrap().devices.len(), 6);
        let own = source_in("idvg_pair", Path::new("tests/cases")).unwrap();
        assert_eq!(shift_parameters(&own), ["dvth_x0"]);

        let message = format!("{:#}", source("sky130_fd_sc_hd__nokit_1").unwrap_err());
        assert!(message.contains("sky130_fd_sc_hd__nokit_1"), "{message}");
        let message = format!("{:#}", source_in("nokit_or8", Path::new("tests/cases")).unwrap_err());
        assert!(message.contains("nokit_or8"), "{message}");
    }

    #[test]
    fn writes_one_netlist_per_cell() {
        let root = std::env::temp_dir().join(format!("jostle-age-{}", std::process::id()));
        let corner = kit::corner("tt_dv50").unwrap();
        let cells = vec!["sky130_fd_sc_hd__nand3_1".to_string(), "sky130_fd_sc_hd__inv_1".to_string()];
        let written = write_netlists(&corner, &cells, &root).unwrap();
        assert_eq!(written, [root.join("tt_dv50/sky130_fd_sc_hd__nand3_1.sp"), root.join("tt_dv50/sky130_fd_sc_hd__inv_1.sp")]);

        let text = std::fs::read_to_string(&written[0]).unwrap();
        println!("{text}");
        assert!(text.starts_with("* sky130_fd_sc_hd__nand3_1 at corner tt_dv50, pMOS threshold shift 50 mV\n"));
        assert!(text.contains("jostle netlist --corner tt_dv50"));
        let again = netlist::parse(&text, "written").unwrap();
        assert_eq!(again.len(), 1);
        assert_eq!(again[0].name, "sky130_fd_sc_hd__nand3_1");
        assert_eq!(again[0].params[0], ("dvth_x0".into(), "0.05".into()));

        // fail on a missing cell or an empty list
        let missing = vec!["nokit_or8".to_string()];
        let message = format!("{:#}", write_netlists(&corner, &missing, &root).unwrap_err());
        assert!(message.contains("nokit_or8"), "{message}");
        assert!(write_netlists(&corner, &[], &root).is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_cell_without_pmos_is_no_aged_netlist_and_writes_nothing() {
        let root = std::env::temp_dir().join(format!("jostle-age-nopmos-{}", std::process::id()));
        let folder = root.join("cells");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pulldown.spice");
        std::fs::write(&path, ".subckt pulldown A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n").unwrap();
        let plain = netlist::read(&path).unwrap().remove(0);
        let message = format!("{:#}", aged_cell_text(&plain, 0.05).unwrap_err());
        assert!(message.contains("pulldown has no pMOS"), "{message}");

        // a good cell listed first is not written either
        let out = root.join("netlists");
        let corner = kit::corner("tt_dv50").unwrap();
        let cells = vec!["sky130_fd_sc_hd__inv_1".to_string(), path.display().to_string()];
        let message = format!("{:#}", write_netlists(&corner, &cells, &out).unwrap_err());
        println!("{message}");
        assert!(message.starts_with(&format!("{}: pulldown has no pMOS", path.display())), "{message}");
        assert!(!out.exists(), "a failed netlist run must leave no folder");
        let twice = vec!["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__inv_1".to_string()];
        assert!(format!("{:#}", write_netlists(&corner, &twice, &out).unwrap_err()).contains("given twice"));
        assert!(!out.exists());
        std::fs::remove_dir_all(&root).unwrap();
    }

    // make a subthreshold curve, 1 uA at 0.4 V and 80 mV per decade
    fn curve(points: usize) -> (Vec<f64>, Vec<f64>) {
        let gate: Vec<f64> = (0..points).map(|index| index as f64 * 1e-3).collect();
        let current = gate.iter().map(|v| 1e-6 * 10f64.powf((v - 0.4) / 0.08)).collect();
        (gate, current)
    }

    #[test]
    fn threshold_of_a_known_curve() {
        let (gate, current) = curve(801);
        let found = constant_current_threshold(&gate, &current, 2e-6).unwrap();
        let expected = 0.4 + 0.08 * 2f64.log10();
        assert!((found - expected).abs() < 1e-9, "{found} against {expected}");

        // sweep downward with negative current
        let gate_down: Vec<f64> = gate.iter().rev().copied().collect();
        let current_down: Vec<f64> = current.iter().rev().map(|value| -value).collect();
        let down = constant_current_threshold(&gate_down, &current_down, 2e-6).unwrap();
        assert!((down - expected).abs() < 1e-9, "{down} against {expected}");

        // mirror the current as a pFET swept upward
        let falling: Vec<f64> = current.iter().rev().copied().collect();
        let mirrored = constant_current_threshold(&gate, &falling, 2e-6).unwrap();
        assert!((mirrored - (0.8 - expected)).abs() < 1e-9, "{mirrored}");
    }

    #[test]
    fn threshold_at_the_ends_of_the_sweep() {
        let (gate, current) = curve(801);
        let top = current[800];

        // pass just inside the sweep, fail just past it
        let inside = constant_current_threshold(&gate, &current, top * 0.999).unwrap();
        assert!(inside > 0.799 && inside <= 0.8, "{inside}");
        let message = format!("{:#}", constant_current_threshold(&gate, &current, top * 1.001).unwrap_err());
        assert!(message.contains("never crosses"), "{message}");
        assert!(constant_current_threshold(&gate, &current, current[0] * 0.999).is_err());
    }

    #[test]
    fn threshold_rejects_bad_sweeps() {
        let (gate, current) = curve(101);

        // reject a curve that crosses twice
        let mut hump = current.clone();
        hump.extend(current.iter().rev());
        let long_gate: Vec<f64> = (0..hump.len()).map(|index| index as f64 * 1e-3).collect();
        let message = format!("{:#}", constant_current_threshold(&long_gate, &hump, current[50]).unwrap_err());
        assert!(message.contains("2 times"), "{message}");

        assert!(constant_current_threshold(&gate, &current[..100], current[50]).is_err());
        assert!(constant_current_threshold(&gate[..1], &current[..1], current[0]).is_err());
        assert!(constant_current_threshold(&[], &[], 1e-6).is_err());
        assert!(constant_current_threshold(&gate, &current, 0.0).is_err());
        assert!(constant_current_threshold(&gate, &current, f64::NAN).is_err());

        let mut garbled = current.clone();
        garbled[10] = f64::NAN;
        assert!(constant_current_threshold(&gate, &garbled, current[50]).is_err());
        let mut unordered = gate.clone();
        unordered.swap(20, 21);
        assert!(constant_current_threshold(&unordered, &current, current[50]).is_err());
        let mut repeated = gate.clone();
        repeated[21] = repeated[20];
        assert!(constant_current_threshold(&repeated, &current, current[50]).is_err());
    }
}
