// Libraries of one corner at every shift

use crate::char::grid;
use crate::liberty::header;
use crate::liberty::tables::{table, timing_kind};
use crate::model::{Sense, Table, TimingType};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// One table kind of a group at every shift, on the index that every shift shares (s, F).
#[derive(Clone, Debug)]
pub struct Tables {
    pub slew: Vec<f64>,
    pub load: Vec<f64>,
    /// values[shift][slew][load] in s
    pub values: Vec<Vec<Vec<f64>>>,
}

/// A lookup below the first index value, which is extended linearly as OpenSTA does.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Outside {
    pub slew: bool,
    /// first index value less the value looked up (s or F)
    pub distance: f64,
}

/// Weights of the three characterised shifts nearest an instance's shift.
pub type Weights = [(usize, f64); 3];

impl Tables {
    /// Bilinear lookup with OpenSTA's extension of the first interval below the
    /// index; above the last index value the library's limit is broken, which is an error.
    pub fn lookup(&self, weights: &Weights, slew: f64, load: f64, outside: &mut Vec<Outside>) -> Result<f64> {
        for (index, value, name, is_slew) in [(&self.slew, slew, "input slew", true), (&self.load, load, "load", false)] {
            let last = index[index.len() - 1];
            if value > last * (1.0 + 1e-9) {
                bail!("{name} {} lies above the last index value {}", show(value, is_slew), show(last, is_slew));
            }
            if value < index[0] {
                outside.push(Outside { slew: is_slew, distance: index[0] - value });
            }
        }
        let mut sum = 0.0;
        for &(shift, weight) in weights {
            sum += weight * grid::bilinear(&self.slew, &self.load, &self.values[shift], slew, load)?;
        }
        Ok(sum)
    }
}

fn show(value: f64, slew: bool) -> String {
    if slew {
        format!("{:.2} ps", value * 1e12)
    } else {
        format!("{:.4} fF", value * 1e15)
    }
}

/// One timing group, as Liberty gives it.
#[derive(Clone, Debug)]
pub struct Group {
    pub related: String,
    pub pin: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub cell_rise: Option<Tables>,
    pub cell_fall: Option<Tables>,
    pub rise_transition: Option<Tables>,
    pub fall_transition: Option<Tables>,
}

/// One arc of a group: the input edge and the output edge (true for rise).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Arc {
    pub from_rise: bool,
    pub to_rise: bool,
}

impl Group {
    pub fn delay(&self, rise: bool) -> Option<&Tables> {
        if rise { self.cell_rise.as_ref() } else { self.cell_fall.as_ref() }
    }

    pub fn slew(&self, rise: bool) -> Option<&Tables> {
        if rise { self.rise_transition.as_ref() } else { self.fall_transition.as_ref() }
    }

    /// The arcs that OpenSTA builds from the group. An enable or disable group
    /// starts both output edges from one input edge, the one that turns the
    /// output on or off, where a combinational group inverts per output edge.
    pub fn arcs(&self) -> Vec<Arc> {
        let mut arcs = Vec::new();
        for to_rise in [true, false] {
            if self.delay(to_rise).is_none() {
                continue;
            }
            let from: Vec<bool> = match (self.timing_type, self.sense) {
                (_, Sense::NonUnate) => vec![true, false],
                (TimingType::Combinational, Sense::PositiveUnate) => vec![to_rise],
                (TimingType::Combinational, Sense::NegativeUnate) => vec![!to_rise],
                (_, Sense::PositiveUnate) => vec![true],
                (_, Sense::NegativeUnate) => vec![false],
            };
            arcs.extend(from.into_iter().map(|from_rise| Arc { from_rise, to_rise }));
        }
        arcs
    }
}

/// One cell of the corner.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Liberty `three_state` of each three-state output
    pub three_state: BTreeMap<String, String>,
    /// rise and fall capacitance of every pin that has one, at every shift (F)
    pub capacitance: BTreeMap<String, Vec<(f64, f64)>>,
    pub groups: Vec<Group>,
}

/// The libraries of one corner at every characterised shift.
#[derive(Clone, Debug)]
pub struct Corner {
    pub corner: String,
    /// shifts in V, ascending
    pub shifts: Vec<f64>,
    pub files: Vec<PathBuf>,
    pub cells: BTreeMap<String, Cell>,
    /// Liberty `function` of every output that has one, by cell and pin
    pub functions: BTreeMap<String, BTreeMap<String, String>>,
}

impl Corner {
    /// Lagrange weights of the three shifts nearest `shift`, which reproduce
    /// every characterised shift exactly.
    pub fn weights(&self, shift: f64) -> Result<Weights> {
        let largest = self.shifts[self.shifts.len() - 1];
        if !shift.is_finite() || shift < 0.0 || shift > largest {
            bail!("shift {:.2} mV lies outside the characterised 0 to {:.0} mV", shift * 1e3, largest * 1e3);
        }
        let three = grid::nearest_three(&self.shifts, shift)?;
        let mut weights = [(0, 0.0); 3];
        for (slot, &k) in three.iter().enumerate() {
            let mut weight = 1.0;
            for &m in &three {
                if m != k {
                    weight *= (shift - self.shifts[m]) / (self.shifts[k] - self.shifts[m]);
                }
            }
            weights[slot] = (k, weight);
        }
        Ok(weights)
    }

    /// Capacitance of one pin for one edge at an instance's shift, or None where the pin has none.
    pub fn capacitance(&self, cell: &Cell, pin: &str, rise: bool, weights: &Weights) -> Option<f64> {
        let values = cell.capacitance.get(pin)?;
        Some(weights.iter().map(|&(k, weight)| weight * if rise { values[k].0 } else { values[k].1 }).sum())
    }
}

/// The library files `jostle_CORNER_dvNmV.lib` of a folder, by shift.
pub fn corner_files(folder: &Path, corner: &str) -> Result<Vec<(f64, PathBuf)>> {
    let prefix = format!("jostle_{corner}_dv");
    let entries = std::fs::read_dir(folder).with_context(|| format!("cannot read the library folder {}", folder.display()))?;
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("cannot read the library folder {}", folder.display()))?.path();
        let Some(name) = path.file_name().and_then(|name| name.to_str()) else { continue };
        let Some(millivolts) = name.strip_prefix(&prefix).and_then(|rest| rest.strip_suffix("mV.lib")) else { continue };
        let value: u32 = millivolts.parse().map_err(|_| anyhow!("{}: the shift in the name is not a whole number of mV", path.display()))?;
        found.push((value as f64 / 1e3, path));
    }
    found.sort_by(|a, b| a.0.total_cmp(&b.0));
    if found.len() < 3 {
        bail!("{} holds {} libraries {prefix}NmV.lib of corner {corner}, and calc needs three shifts or more, 0 mV among them", folder.display(), found.len());
    }
    if found[0].0 != 0.0 {
        bail!("{} has no fresh library {prefix}0mV.lib", folder.display());
    }
    Ok(found)
}

struct Read {
    inputs: Vec<String>,
    outputs: Vec<String>,
    three_state: BTreeMap<String, String>,
    functions: BTreeMap<String, String>,
    capacitance: BTreeMap<String, (f64, f64)>,
    groups: Vec<(Group, [Option<Table>; 4])>,
}

fn read_one(path: &Path) -> Result<BTreeMap<String, Read>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let file = path.display().to_string();
    let document = header::parse_liberty(&text, &file)?;
    let library = document.library()?;
    let units = header::header_of(&document)?;
    let (time, farad) = (units.time_unit, units.capacitance_unit);
    let mut cells = BTreeMap::new();
    for (statement, cell) in library.groups("cell") {
        let name = statement.title().ok_or_else(|| anyhow!("{}: cell without a name", document.place(statement)))?.to_string();
        let mut read = Read { inputs: Vec::new(), outputs: Vec::new(), three_state: BTreeMap::new(), functions: BTreeMap::new(), capacitance: BTreeMap::new(), groups: Vec::new() };
        for (pin_statement, pin) in cell.groups("pin") {
            let place = document.place(pin_statement);
            let pin_name = pin_statement.title().ok_or_else(|| anyhow!("{place}: pin without a name"))?.to_string();
            match pin.simple("direction").map(|value| value.text) {
                Some("input") => read.inputs.push(pin_name.clone()),
                Some("output") => read.outputs.push(pin_name.clone()),
                _ => bail!("{place}: pin {pin_name} is neither an input nor an output"),
            }
            if let Some(condition) = pin.simple("three_state") {
                read.three_state.insert(pin_name.clone(), condition.text.to_string());
            }
            if let Some(function) = pin.simple("function") {
                read.functions.insert(pin_name.clone(), function.text.to_string());
            }

            // take rise and fall capacitance, or the plain one for both
            let number = |name: &str| -> Result<Option<f64>> {
                match pin.simple(name) {
                    None => Ok(None),
                    Some(value) => value.number().map(|x| Some(x * farad)).ok_or_else(|| anyhow!("{place}: {name} of {pin_name} is not a number")),
                }
            };
            let plain = number("capacitance")?;
            let rise = number("rise_capacitance")?.or(plain);
            let fall = number("fall_capacitance")?.or(plain);
            match (rise, fall) {
                (Some(rise), Some(fall)) => {
                    read.capacitance.insert(pin_name.clone(), (rise, fall));
                }
                (None, None) if read.outputs.last() == Some(&pin_name) && !read.three_state.contains_key(&pin_name) => {}
                _ => bail!("{place}: pin {pin_name} has no rise and fall capacitance"),
            }

            for (timing_statement, timing) in pin.groups("timing") {
                let place = document.place(timing_statement);
                let (related, timing_type, sense) = timing_kind(timing, &place)?;
                let tables = [
                    table(timing, "cell_rise", time, farad, &place)?,
                    table(timing, "cell_fall", time, farad, &place)?,
                    table(timing, "rise_transition", time, farad, &place)?,
                    table(timing, "fall_transition", time, farad, &place)?,
                ];
                if tables[0].is_none() && tables[1].is_none() {
                    bail!("{place}: timing without a cell_rise or cell_fall table");
                }
                for found in tables.iter().flatten() {
                    if found.slew.len() < 2 || found.load.len() < 2 {
                        bail!("{place}: a table needs two index values on each axis");
                    }
                    let ascending = |index: &[f64]| index.windows(2).all(|pair| pair[0] < pair[1]);
                    if !ascending(&found.slew) || !ascending(&found.load) {
                        bail!("{place}: a table index is not ascending");
                    }
                }
                let group = Group {
                    related,
                    pin: pin_name.clone(),
                    timing_type,
                    sense,
                    when: timing.simple("when").map(|value| value.text.to_string()),
                    sdf_cond: timing.simple("sdf_cond").map(|value| value.text.to_string()),
                    cell_rise: None,
                    cell_fall: None,
                    rise_transition: None,
                    fall_transition: None,
                };
                read.groups.push((group, tables));
            }
        }
        if cells.insert(name.clone(), read).is_some() {
            bail!("{}: cell {name} is written twice", document.place(statement));
        }
    }
    if cells.is_empty() {
        bail!("{file}: no cell");
    }
    Ok(cells)
}

/// Read the libraries of one corner at every shift. Every shift must hold the
/// same cells, pins and groups on the same index, because calc interpolates
/// between the shifts entry by entry.
pub fn read_corner(folder: &Path, corner: &str) -> Result<Corner> {
    let files = corner_files(folder, corner)?;
    let mut read: Vec<BTreeMap<String, Read>> = Vec::new();
    for (_, path) in &files {
        read.push(read_one(path)?);
    }
    let first = &files[0].1;
    let mut cells = BTreeMap::new();
    let mut functions = BTreeMap::new();
    for (name, fresh) in &read[0] {
        let mut capacitance: BTreeMap<String, Vec<(f64, f64)>> = BTreeMap::new();
        let mut groups: Vec<Group> = fresh.groups.iter().map(|(group, _)| group.clone()).collect();
        let mut collected: Vec<[Vec<Table>; 4]> = vec![Default::default(); groups.len()];
        for ((_, path), library) in files.iter().zip(&read) {
            let other = library.get(name).ok_or_else(|| anyhow!("{} has cell {name} but {} does not", first.display(), path.display()))?;
            let differ = |what: &str| anyhow!("cell {name} differs in its {what} between {} and {}", first.display(), path.display());
            if other.inputs != fresh.inputs || other.outputs != fresh.outputs || other.three_state != fresh.three_state || other.functions != fresh.functions {
                return Err(differ("pins"));
            }
            if other.capacitance.keys().ne(fresh.capacitance.keys()) || other.groups.len() != fresh.groups.len() {
                return Err(differ("pins or timing groups"));
            }
            for (pin, &value) in &other.capacitance {
                capacitance.entry(pin.clone()).or_default().push(value);
            }
            for (k, ((group, tables), (mine, own_tables))) in other.groups.iter().zip(&fresh.groups).enumerate() {
                if (&group.related, &group.pin, group.timing_type, group.sense, &group.when) != (&mine.related, &mine.pin, mine.timing_type, mine.sense, &mine.when) {
                    return Err(differ(&format!("timing group {} ({} to {})", k + 1, mine.related, mine.pin)));
                }
                for (slot, (table, own)) in tables.iter().zip(own_tables).enumerate() {
                    match (table, own) {
                        (Some(table), Some(own)) if table.slew == own.slew && table.load == own.load => collected[k][slot].push(table.clone()),
                        (None, None) => {}
                        _ => return Err(differ(&format!("tables or index of timing group {} ({} to {})", k + 1, mine.related, mine.pin))),
                    }
                }
            }
        }
        for (group, tables) in groups.iter_mut().zip(collected) {
            let [rise, fall, rise_slew, fall_slew] = tables.map(|per_shift| {
                (!per_shift.is_empty()).then(|| Tables { slew: per_shift[0].slew.clone(), load: per_shift[0].load.clone(), values: per_shift.into_iter().map(|table| table.values).collect() })
            });
            group.cell_rise = rise;
            group.cell_fall = fall;
            group.rise_transition = rise_slew;
            group.fall_transition = fall_slew;
        }
        cells.insert(name.clone(), Cell { name: name.clone(), inputs: fresh.inputs.clone(), outputs: fresh.outputs.clone(), three_state: fresh.three_state.clone(), capacitance, groups });
        functions.insert(name.clone(), fresh.functions.clone());
    }
    for ((_, path), library) in files.iter().zip(&read) {
        if let Some(extra) = library.keys().find(|name| !read[0].contains_key(*name)) {
            bail!("{} has cell {extra} but {} does not", path.display(), first.display());
        }
    }
    Ok(Corner { corner: corner.to_string(), shifts: files.iter().map(|(shift, _)| *shift).collect(), files: files.into_iter().map(|(_, path)| path).collect(), cells, functions })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    // corners all differ: value = 10 + 7 i + 3 j + i j (ps) at slew i, load j
    fn tables() -> Tables {
        let values = (0..3).map(|i| (0..3).map(|j| (10.0 + 7.0 * i as f64 + 3.0 * j as f64 + (i * j) as f64) * PS).collect()).collect();
        Tables { slew: vec![10.0 * PS, 20.0 * PS, 40.0 * PS], load: vec![1.0 * FF, 2.0 * FF, 4.0 * FF], values: vec![values] }
    }

    fn fresh() -> Weights {
        [(0, 1.0), (0, 0.0), (0, 0.0)]
    }

    #[test]
    fn lookup_off_the_grid_in_both_axes() {
        let mut outside = Vec::new();
        // slew 12.5 ps is a quarter into the first interval, load 1.5 fF half into the first
        let value = tables().lookup(&fresh(), 12.5 * PS, 1.5 * FF, &mut outside).unwrap();
        let by_hand = 0.75 * 0.5 * 10.0 + 0.25 * 0.5 * 17.0 + 0.75 * 0.5 * 13.0 + 0.25 * 0.5 * 21.0;
        println!("off grid: {:.4} ps, by hand {by_hand:.4} ps", value / PS);
        assert!((value / PS - by_hand).abs() < 1e-9);
        assert!(outside.is_empty());
    }

    #[test]
    fn lookup_in_the_last_interval() {
        let mut outside = Vec::new();
        // the middle of the last cell is the mean of its four corners: 21, 29, 25, 34 ps
        let value = tables().lookup(&fresh(), 30.0 * PS, 3.0 * FF, &mut outside).unwrap();
        assert!((value / PS - (21.0 + 29.0 + 25.0 + 34.0) / 4.0).abs() < 1e-9, "{}", value / PS);
        // the last index value itself is inside
        let corner = tables().lookup(&fresh(), 40.0 * PS, 4.0 * FF, &mut outside).unwrap();
        assert!((corner / PS - 34.0).abs() < 1e-9);
        assert!(outside.is_empty());
    }

    #[test]
    fn lookup_below_the_index_extends_the_first_interval_and_is_counted() {
        let mut outside = Vec::new();
        // slew 5 ps is half an interval below: 10 - 0.5 * 7 = 6.5 ps at load 1 fF
        let value = tables().lookup(&fresh(), 5.0 * PS, 1.0 * FF, &mut outside).unwrap();
        assert!((value / PS - 6.5).abs() < 1e-9, "{}", value / PS);
        assert_eq!(outside, vec![Outside { slew: true, distance: 5.0 * PS }]);
        let value = tables().lookup(&fresh(), 10.0 * PS, 0.5 * FF, &mut outside).unwrap();
        assert!((value / PS - 8.5).abs() < 1e-9, "{}", value / PS);
        assert_eq!(outside.len(), 2);
        assert!(!outside[1].slew && (outside[1].distance - 0.5 * FF).abs() < 1e-24);
    }

    #[test]
    fn lookup_just_past_the_last_index_value_fails() {
        let mut outside = Vec::new();
        let slew = tables().lookup(&fresh(), 40.0 * PS * 1.0001, 1.0 * FF, &mut outside).unwrap_err().to_string();
        assert!(slew.contains("input slew 40.00 ps lies above the last index value 40.00 ps"), "{slew}");
        let load = tables().lookup(&fresh(), 10.0 * PS, 4.0 * FF * 1.0001, &mut outside).unwrap_err().to_string();
        assert!(load.contains("load 4.0004 fF lies above the last index value 4.0000 fF"), "{load}");
    }

    fn corner(shifts: &[f64]) -> Corner {
        Corner { corner: "tt".into(), shifts: shifts.to_vec(), files: Vec::new(), cells: BTreeMap::new(), functions: BTreeMap::new() }
    }

    #[test]
    fn quadratic_in_shift_between_50_and_80_millivolts() {
        let shifts = [0.0, 0.02, 0.05, 0.08];
        // a delay that bends in dVth: 100 + 300 s + 2000 s^2 ps
        let curve = |s: f64| (100.0 + 300.0 * s + 2000.0 * s * s) * PS;
        let values: Vec<Vec<Vec<f64>>> = shifts.iter().map(|&s| (0..2).map(|i| (0..2).map(|j| curve(s) + (i * 2 + j) as f64 * PS).collect()).collect()).collect();
        let table = Tables { slew: vec![10.0 * PS, 20.0 * PS], load: vec![1.0 * FF, 2.0 * FF], values };
        let weights = corner(&shifts).weights(0.065).unwrap();
        assert_eq!([weights[0].0, weights[1].0, weights[2].0], [1, 2, 3]);
        let mut outside = Vec::new();
        let value = table.lookup(&weights, 10.0 * PS, 1.0 * FF, &mut outside).unwrap();
        println!("65 mV: {:.6} ps, the curve {:.6} ps", value / PS, curve(0.065) / PS);
        assert!((value - curve(0.065)).abs() < 1e-6 * PS);

        // a straight line between 50 and 80 mV would be off by 2000 * 0.015 * 0.015 ps
        let line = (curve(0.05) + curve(0.08)) / 2.0;
        assert!((value - line).abs() > 0.4 * PS);

        // every characterised shift is reproduced exactly
        for (k, &shift) in shifts.iter().enumerate() {
            let at = table.lookup(&corner(&shifts).weights(shift).unwrap(), 20.0 * PS, 2.0 * FF, &mut outside).unwrap();
            assert_eq!(at, table.values[k][1][1]);
        }
    }

    #[test]
    fn shift_outside_the_libraries_fails() {
        let shifts = [0.0, 0.02, 0.05, 0.08];
        assert!(corner(&shifts).weights(0.08).is_ok());
        assert!(corner(&shifts).weights(0.0800001).unwrap_err().to_string().contains("outside the characterised 0 to 80 mV"));
        assert!(corner(&shifts).weights(-1e-9).is_err());
        assert!(corner(&shifts).weights(f64::NAN).is_err());
    }

    #[test]
    fn arcs_follow_openstas_rules() {
        let group = |timing_type, sense, rise_only: bool| Group {
            related: "A".into(),
            pin: "Y".into(),
            timing_type,
            sense,
            when: None,
            sdf_cond: None,
            cell_rise: Some(tables()),
            cell_fall: (!rise_only).then(tables),
            rise_transition: None,
            fall_transition: None,
        };
        let pairs = |group: Group| group.arcs().into_iter().map(|arc| (arc.from_rise, arc.to_rise)).collect::<Vec<_>>();
        assert_eq!(pairs(group(TimingType::Combinational, Sense::NegativeUnate, false)), vec![(false, true), (true, false)]);
        assert_eq!(pairs(group(TimingType::Combinational, Sense::PositiveUnate, true)), vec![(true, true)]);
        assert_eq!(pairs(group(TimingType::Combinational, Sense::NonUnate, false)), vec![(true, true), (false, true), (true, false), (false, false)]);
        // TE_B falling enables ebufn_2 to either edge, TE_B rising disables it from either
        assert_eq!(pairs(group(TimingType::ThreeStateEnable, Sense::NegativeUnate, false)), vec![(false, true), (false, false)]);
        assert_eq!(pairs(group(TimingType::ThreeStateDisable, Sense::PositiveUnate, false)), vec![(true, true), (true, false)]);
    }

    #[test]
    fn committed_libraries_read_as_one_corner() {
        let corner = read_corner(Path::new("lib"), "tt").unwrap();
        assert_eq!(corner.shifts, vec![0.0, 0.02, 0.05, 0.08]);
        let ebufn = &corner.cells["sky130_fd_sc_hd__ebufn_2"];
        assert_eq!(ebufn.three_state["Z"], "TE_B");
        assert_eq!(corner.functions["sky130_fd_sc_hd__ebufn_2"]["Z"], "(A)");
        assert_eq!(corner.functions["domino_or4"]["OUT"], "CLK&(IN0|IN1|IN2|IN3)");
        assert!((ebufn.capacitance["Z"][0].0 - 2.408606768e-15).abs() < 1e-21);
        let nand = &corner.cells["sky130_fd_sc_hd__nand2_1"];
        assert_eq!(nand.groups.len(), 2);
        assert_eq!(nand.groups[0].cell_rise.as_ref().unwrap().values.len(), 4);
    }

    #[test]
    fn missing_garbled_or_unequal_libraries_fail() {
        let folder = std::env::temp_dir().join(format!("jostle-calc-library-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read_corner(&folder, "tt").unwrap_err().to_string().contains("holds 0 libraries"));
        assert!(read_corner(Path::new("tests/cases/nowhere"), "tt").is_err());

        // a library cut short
        for millivolts in [0, 20, 50, 80] {
            std::fs::copy(format!("lib/jostle_tt_dv{millivolts}mV.lib"), folder.join(format!("jostle_tt_dv{millivolts}mV.lib"))).unwrap();
        }
        let text = std::fs::read_to_string("lib/jostle_tt_dv50mV.lib").unwrap();
        std::fs::write(folder.join("jostle_tt_dv50mV.lib"), &text[..text.len() / 2]).unwrap();
        let message = format!("{:#}", read_corner(&folder, "tt").unwrap_err());
        println!("cut: {message}");
        assert!(message.contains("jostle_tt_dv50mV.lib"), "{message}");

        // a function that differs at one shift
        std::fs::write(folder.join("jostle_tt_dv50mV.lib"), text.replacen("function : \"(!A) | (!B)\"", "function : \"(!A) & (!B)\"", 1)).unwrap();
        let message = format!("{:#}", read_corner(&folder, "tt").unwrap_err());
        println!("function: {message}");
        assert!(message.contains("cell sky130_fd_sc_hd__nand2_1 differs in its pins"), "{message}");

        // one cell left out at one shift
        let start = text.find("cell (\"sky130_fd_sc_hd__buf_1\")").unwrap();
        let end = text[start..].find("cell (\"sky130_fd_sc_hd__").map(|k| k + start).filter(|&k| k > start + 10).unwrap_or(text.len());
        let next = text[start + 10..].find("    cell (").map(|k| k + start + 10).unwrap_or(end);
        std::fs::write(folder.join("jostle_tt_dv50mV.lib"), format!("{}{}", &text[..start], &text[next..])).unwrap();
        let message = format!("{:#}", read_corner(&folder, "tt").unwrap_err());
        println!("left out: {message}");
        assert!(message.contains("sky130_fd_sc_hd__buf_1"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
