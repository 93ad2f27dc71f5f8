// Timing tables of written libraries

use super::header::{self, Group};
use crate::model::{Sense, Table, TimingType};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// One timing group of a written library. A table that the group does not
/// hold is None (a domino input group holds the output rise alone).
#[derive(Clone, Debug)]
pub struct ArcTables {
    pub cell: String,
    pub related: String,
    pub pin: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

impl ArcTables {
    /// The delay and slew tables of one output edge.
    pub fn edge(&self, rise: bool) -> (Option<&Table>, Option<&Table>) {
        if rise {
            (self.cell_rise.as_ref(), self.rise_transition.as_ref())
        } else {
            (self.cell_fall.as_ref(), self.fall_transition.as_ref())
        }
    }
}

/// A written library: its cells' input pins, output functions and timing groups.
#[derive(Debug)]
pub struct Library {
    pub inputs: BTreeMap<String, Vec<String>>,
    pub functions: BTreeMap<(String, String), String>,
    pub arcs: Vec<ArcTables>,
    /// capacitance of each output that has one, a three-state output's (F)
    pub output_capacitance: BTreeMap<(String, String), f64>,
}

pub fn table(group: &Group, kind: &str, time: f64, capacitance: f64, place: &str) -> Result<Option<Table>> {
    let Some((_, found)) = group.groups(kind).next() else {
        return Ok(None);
    };
    let axis = |name: &str| -> Result<Vec<f64>> {
        found
            .complex(name)
            .and_then(|args| args.first())
            .and_then(|value| value.numbers())
            .ok_or_else(|| anyhow!("{place}: {kind} has no readable {name}"))
    };
    let slew: Vec<f64> = axis("index_1")?.iter().map(|x| x * time).collect();
    let load: Vec<f64> = axis("index_2")?.iter().map(|x| x * capacitance).collect();
    let rows = found.complex("values").ok_or_else(|| anyhow!("{place}: {kind} has no values"))?;
    let values: Vec<Vec<f64>> = rows
        .iter()
        .map(|row| row.numbers().map(|line| line.iter().map(|x| x * time).collect()).ok_or_else(|| anyhow!("{place}: {kind} has an unreadable row")))
        .collect::<Result<_>>()?;
    if values.len() != slew.len() || values.iter().any(|row| row.len() != load.len()) {
        bail!("{place}: {kind} values do not match its index");
    }
    Ok(Some(Table { slew, load, values }))
}

/// Related pin, timing type and sense of a timing group, each one that jostle writes.
pub fn timing_kind(timing: &Group, place: &str) -> Result<(String, TimingType, Sense)> {
    let related = timing.simple("related_pin").ok_or_else(|| anyhow!("{place}: timing without related_pin"))?.text.to_string();
    let timing_type = match timing.simple("timing_type").map(|kind| kind.text) {
        None | Some("combinational") => TimingType::Combinational,
        Some("three_state_enable") => TimingType::ThreeStateEnable,
        Some("three_state_disable") => TimingType::ThreeStateDisable,
        Some(other) => bail!("{place}: timing_type {other} is not one jostle writes"),
    };
    let sense = match timing.simple("timing_sense").map(|sense| sense.text) {
        Some("positive_unate") => Sense::PositiveUnate,
        Some("negative_unate") => Sense::NegativeUnate,
        Some("non_unate") => Sense::NonUnate,
        Some(other) => bail!("{place}: timing_sense {other} is not one jostle writes"),
        None => bail!("{place}: timing without timing_sense"),
    };
    Ok((related, timing_type, sense))
}

/// Read the timing tables of a library written by `jostle lib`.
pub fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let file = path.display().to_string();
    let document = header::parse_liberty(&text, &file)?;
    let library = document.library()?;
    let units = header::header_of(&document)?;
    let (time, capacitance) = (units.time_unit, units.capacitance_unit);
    let mut out = Library { inputs: BTreeMap::new(), functions: BTreeMap::new(), arcs: Vec::new(), output_capacitance: BTreeMap::new() };
    for (statement, cell) in library.groups("cell") {
        let name = statement.title().ok_or_else(|| anyhow!("{}: cell without a name", document.place(statement)))?.to_string();
        let mut inputs = Vec::new();
        for (pin_statement, pin) in cell.groups("pin") {
            let pin_name = pin_statement.title().unwrap_or_default().to_string();
            match pin.simple("direction").map(|d| d.text) {
                Some("input") => inputs.push(pin_name.clone()),
                Some("output") => {
                    let function = pin.simple("function").ok_or_else(|| anyhow!("{}: output without a function", document.place(pin_statement)))?;
                    out.functions.insert((name.clone(), pin_name.clone()), function.text.to_string());
                    if let Some(value) = pin.simple("capacitance") {
                        let farads = value.number().ok_or_else(|| anyhow!("{}: capacitance of {pin_name} is not a number", document.place(pin_statement)))? * capacitance;
                        out.output_capacitance.insert((name.clone(), pin_name.clone()), farads);
                    }
                }
                _ => bail!("{}: pin {pin_name} has no known direction", document.place(pin_statement)),
            }
            for (timing_statement, timing) in pin.groups("timing") {
                let place = document.place(timing_statement);
                let (related, timing_type, sense) = timing_kind(timing, &place)?;
                let arc = ArcTables {
                    cell: name.clone(),
                    related,
                    pin: pin_name.clone(),
                    timing_type,
                    sense,
                    when: timing.simple("when").map(|w| w.text.to_string()),
                    cell_rise: table(timing, "cell_rise", time, capacitance, &place)?,
                    cell_fall: table(timing, "cell_fall", time, capacitance, &place)?,
                    rise_transition: table(timing, "rise_transition", time, capacitance, &place)?,
                    fall_transition: table(timing, "fall_transition", time, capacitance, &place)?,
                };
                if arc.cell_rise.is_none() && arc.cell_fall.is_none() {
                    bail!("{place}: timing without a cell_rise or cell_fall table");
                }
                out.arcs.push(arc);
            }
        }
        out.inputs.insert(name, inputs);
    }
    if out.arcs.is_empty() {
        bail!("{file}: no timing tables");
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_library_reads_in_seconds_and_farads() {
        let library = read_library(Path::new("lib/jostle_tt_dv0mV.lib")).unwrap();
        let arc = library.arcs.iter().find(|arc| arc.cell == "sky130_fd_sc_hd__nand3_1" && arc.related == "A").unwrap();
        let rise = arc.cell_rise.as_ref().unwrap();
        assert!((rise.slew[0] - 0.01e-9).abs() < 1e-20);
        assert!((rise.load[0] - 0.5e-15).abs() < 1e-24);
        assert!(rise.values[0][0] > 1e-12 && rise.values[0][0] < 1e-10);
        assert!(arc.cell_fall.is_some() && arc.rise_transition.is_some() && arc.fall_transition.is_some());
        assert_eq!(library.inputs["sky130_fd_sc_hd__nand3_1"], vec!["A", "B", "C"]);
    }

    #[test]
    fn missing_or_garbled_libraries_fail() {
        assert!(read_library(Path::new("tests/cases/nokit.lib")).is_err());
        assert!(read_library(Path::new("tests/cases/liberty_garbled.lib")).is_err());
        // a header with no units is refused
        let folder = std::env::temp_dir().join(format!("jostle-tables-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let bare = folder.join("bare.lib");
        std::fs::write(&bare, "library (bare) {\n  cell (x) {\n    pin (Y) { direction : output; function : \"A\"; }\n  }\n}\n").unwrap();
        assert!(read_library(&bare).is_err());
    }
}
