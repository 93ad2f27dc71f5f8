// Liberty writer

use super::header::Header;
use super::verilog::parse_function;
use crate::model::{ArcView, CellView, Direction, PinView, Sense, Table, TimingType};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write;

/// A number with 10 significant digits and no trailing zeros.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let trim = |text: String| -> String {
        match text.split_once('e') {
            Some((mantissa, exponent)) if mantissa.contains('.') => format!("{}e{exponent}", mantissa.trim_end_matches('0').trim_end_matches('.')),
            None if text.contains('.') => text.trim_end_matches('0').trim_end_matches('.').to_string(),
            _ => text,
        }
    };
    if (-5..10).contains(&magnitude) {
        let decimals = (9 - magnitude).max(0) as usize;
        trim(format!("{value:.decimals$}"))
    } else {
        trim(format!("{value:.9e}"))
    }
}

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|value| number(value / scale)).collect::<Vec<_>>().join(", ")
}

fn finite(value: f64, what: &str) -> Result<f64> {
    if value.is_finite() { Ok(value) } else { bail!("{what} is {value}") }
}

/// An absent table has no index and no values.
fn present(table: &Table) -> bool {
    !(table.slew.is_empty() && table.load.is_empty() && table.values.is_empty())
}

fn check_table(table: &Table, what: &str) -> Result<()> {
    if table.slew.is_empty() || table.load.is_empty() {
        bail!("{what} has an empty index");
    }
    for (index, name) in [(&table.slew, "slew"), (&table.load, "load")] {
        for value in index.iter() {
            finite(*value, &format!("{what}: a {name} index value"))?;
        }
        if index.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!("{what}: the {name} index does not rise strictly");
        }
    }
    if table.values.len() != table.slew.len() {
        bail!("{what} has {} rows for {} slews", table.values.len(), table.slew.len());
    }
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.load.len() {
            bail!("{what} row {row} has {} values for {} loads", values.len(), table.load.len());
        }
        for value in values {
            finite(*value, &format!("{what}: a value of row {row}"))?;
        }
    }
    Ok(())
}

fn check_arc(cell: &CellView, arc: &ArcView) -> Result<()> {
    let what = match arc.timing_type {
        TimingType::Combinational => format!("{} arc {} to {}", cell.name, arc.related_pin, arc.pin),
        other => format!("{} {} arc {} to {}", cell.name, other.liberty(), arc.related_pin, arc.pin),
    };
    let pin = |name: &str, direction: Direction| cell.pins.iter().any(|pin| pin.name == name && pin.direction == direction);
    if !pin(&arc.related_pin, Direction::Input) {
        bail!("{what}: {} is not an input pin of the cell", arc.related_pin);
    }
    if !pin(&arc.pin, Direction::Output) {
        bail!("{what}: {} is not an output pin of the cell", arc.pin);
    }

    // Refuse a group across both senses, as its slowest bends where their delays cross
    if arc.sense == Sense::NonUnate {
        bail!("{what} is non_unate, and a group holds the states of one sense");
    }
    if let Some(when) = &arc.when {
        if arc.timing_type != TimingType::Combinational {
            bail!("{what} has a when, which a three-state arc cannot carry");
        }
        let function = parse_function(when).map_err(|error| anyhow!("{what}: when: {error}"))?;
        if let Some(stranger) = function.pins().into_iter().find(|name| !pin(name, Direction::Input)) {
            bail!("{what}: when {when:?} names {stranger}, which is not an input pin");
        }
    }

    check_control(cell, arc).map_err(|error| anyhow!("{what}: {error}"))?;

    let tables = [("cell_rise", &arc.cell_rise), ("rise_transition", &arc.rise_transition), ("cell_fall", &arc.cell_fall), ("fall_transition", &arc.fall_transition)];
    match arc.timing_type {
        TimingType::Combinational => {
            for (delay, slew, edge) in [(&arc.cell_rise, &arc.rise_transition, "rise"), (&arc.cell_fall, &arc.fall_transition, "fall")] {
                if present(delay) != present(slew) {
                    bail!("{what}: cell_{edge} and {edge}_transition must both be given or both be absent");
                }
            }
            if !present(&arc.cell_rise) && !present(&arc.cell_fall) {
                bail!("{what} has no table");
            }
        }
        // A disable group's slews are zero, but OpenSTA warns when they are missing
        TimingType::ThreeStateEnable | TimingType::ThreeStateDisable => {
            if let Some((kind, _)) = tables.iter().find(|(_, table)| !present(table)) {
                bail!("{what} has no {kind} table, and a three-state arc needs all four");
            }
        }
    }
    for (kind, table) in tables {
        if present(table) {
            check_table(table, &format!("{what} {kind}"))?;
        }
    }
    Ok(())
}

/// Check that a three-state arc ends on an output whose three_state condition
/// names the arc's pin. A combinational arc passes.
pub fn check_control(cell: &CellView, arc: &ArcView) -> Result<()> {
    if arc.timing_type == TimingType::Combinational {
        return Ok(());
    }
    let output = cell.pins.iter().find(|pin| pin.name == arc.pin).ok_or_else(|| anyhow!("no pin {}", arc.pin))?;
    let control = output.three_state.as_deref().ok_or_else(|| anyhow!("{} is not a three-state output", arc.pin))?;
    let function = parse_function(control).map_err(|error| anyhow!("three_state: {error}"))?;
    if !function.pins().contains(&arc.related_pin) {
        bail!("{} is not named in three_state {control:?} of {}", arc.related_pin, arc.pin);
    }
    Ok(())
}

/// Whether the header asks tools to swap cells only within a footprint.
fn matches_footprint(header: &Header) -> bool {
    header.text.lines().any(|line| {
        let words: Vec<&str> = line.split([' ', '\t', ':', ';', '"']).filter(|word| !word.is_empty()).collect();
        words == ["in_place_swap_mode", "match_footprint"]
    })
}

fn check_cell(header: &Header, cell: &CellView) -> Result<()> {
    let name = &cell.name;
    if name.is_empty() || name.contains(['"', '\\']) {
        bail!("cell name {name:?} cannot be written");
    }
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("{name}: area {} is not a positive number", cell.area);
    }
    match &cell.footprint {
        Some(footprint) if footprint.is_empty() || footprint.contains(['"', '\\']) => bail!("{name}: cell_footprint {footprint:?} cannot be written"),
        Some(_) => {}
        None if matches_footprint(header) => bail!("{name} has no cell_footprint, which the header's in_place_swap_mode : match_footprint needs"),
        None => {}
    }
    for pg_pin in &cell.pg_pins {
        if !header.voltage_map.iter().any(|(supply, _)| *supply == pg_pin.name) {
            bail!("{name}: pg_pin {} has no voltage_map in the header", pg_pin.name);
        }
        if !["primary_power", "primary_ground", "nwell", "pwell"].contains(&pg_pin.pg_type.as_str()) {
            bail!("{name}: pg_pin {} has pg_type {:?}", pg_pin.name, pg_pin.pg_type);
        }
    }
    for pg_type in ["primary_power", "primary_ground"] {
        if cell.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).count() != 1 {
            bail!("{name} must have exactly one {pg_type} pg_pin");
        }
    }
    for (index, pin) in cell.pins.iter().enumerate() {
        if cell.pins[..index].iter().any(|other| other.name == pin.name) || cell.pg_pins.iter().any(|other| other.name == pin.name) {
            bail!("{name}: pin {} appears twice", pin.name);
        }
        for (value, what) in [(pin.rise_capacitance, "rise_capacitance"), (pin.fall_capacitance, "fall_capacitance"), (pin.max_capacitance, "max_capacitance"), (pin.max_transition, "max_transition")] {
            if let Some(value) = value
                && !(value.is_finite() && value > 0.0)
            {
                bail!("{name} pin {}: {what} {value} is not a positive number", pin.name);
            }
        }
        if pin.rise_capacitance.is_some() != pin.fall_capacitance.is_some() {
            bail!("{name} pin {}: rise and fall capacitance must both be given", pin.name);
        }
        match pin.direction {
            Direction::Input if pin.rise_capacitance.is_none() => bail!("{name}: input {} has no capacitance", pin.name),
            Direction::Input if pin.function.is_some() => bail!("{name}: input {} has a function", pin.name),
            Direction::Input if pin.three_state.is_some() => bail!("{name}: input {} has a three_state", pin.name),
            Direction::Input => {}
            Direction::Output => {
                if pin.max_transition.is_none() {
                    bail!("{name}: output {} has no max_transition", pin.name);
                }
                let text = pin.function.as_deref().ok_or_else(|| anyhow!("{name}: output {} has no function", pin.name))?;
                let function = parse_function(text).map_err(|error| anyhow!("{name} pin {}: {error}", pin.name))?;
                if let Some(stranger) = function.pins().into_iter().find(|other| !cell.pins.iter().any(|pin| pin.name == *other && pin.direction == Direction::Input)) {
                    bail!("{name}: function {text:?} of {} names {stranger}, which is not an input pin", pin.name);
                }

                // Check the three-state control and the capacitance of the idle output
                match &pin.three_state {
                    Some(control) => {
                        let function = parse_function(control).map_err(|error| anyhow!("{name} pin {} three_state: {error}", pin.name))?;
                        if let Some(stranger) = function.pins().into_iter().find(|other| !cell.pins.iter().any(|pin| pin.name == *other && pin.direction == Direction::Input)) {
                            bail!("{name}: three_state {control:?} of {} names {stranger}, which is not an input pin", pin.name);
                        }
                        if pin.rise_capacitance.is_none() {
                            bail!("{name}: three-state output {} has no capacitance", pin.name);
                        }
                    }
                    None if pin.rise_capacitance.is_some() => bail!("{name}: output {} has a capacitance, which only a three-state output may have", pin.name),
                    None => {}
                }
            }
        }
    }
    for (index, arc) in cell.arcs.iter().enumerate() {
        check_arc(cell, arc)?;
        // Allow a pin pair one group without when for each sense
        let same = |other: &&ArcView| other.related_pin == arc.related_pin && other.pin == arc.pin && other.when == arc.when && other.timing_type == arc.timing_type;
        if cell.arcs[..index].iter().filter(same).any(|other| arc.when.is_some() || other.sense == arc.sense) {
            bail!("{name}: {} arc {} to {} with when {:?} appears twice", arc.timing_type.liberty(), arc.related_pin, arc.pin, arc.when);
        }
    }
    Ok(())
}

/// Distinct (slew, load) indexes of every table, in order of first use.
struct Templates {
    indexes: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Templates {
    fn name(&self, table: &Table) -> Result<String> {
        let position = self.indexes.iter().position(|(slew, load)| *slew == table.slew && *load == table.load).ok_or_else(|| anyhow!("a table index has no template"))?;
        Ok(format!("jostle_table_{}", position + 1))
    }
}

fn write_table(text: &mut String, header: &Header, templates: &Templates, kind: &str, table: &Table) -> Result<()> {
    let indent = " ".repeat(16);
    writeln!(text, "{indent}{kind} (\"{}\") {{", templates.name(table)?)?;
    writeln!(text, "{indent}    index_1(\"{}\");", list(&table.slew, header.time_unit))?;
    writeln!(text, "{indent}    index_2(\"{}\");", list(&table.load, header.capacitance_unit))?;
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row, header.time_unit))).collect();
    writeln!(text, "{indent}    values({});", rows.join(&format!(", \\\n{indent}           ")))?;
    writeln!(text, "{indent}}}")?;
    Ok(())
}

fn write_pin(text: &mut String, header: &Header, templates: &Templates, cell: &CellView, pin: &PinView, power: &str, ground: &str) -> Result<()> {
    let cap = |farads: f64| number(farads / header.capacitance_unit);
    writeln!(text, "        pin (\"{}\") {{", pin.name)?;
    match pin.direction {
        Direction::Input => writeln!(text, "            direction : \"input\";")?,
        Direction::Output => {
            writeln!(text, "            direction : \"output\";")?;
            writeln!(text, "            function : \"{}\";", pin.function.as_deref().unwrap_or_default())?;
            if let Some(control) = &pin.three_state {
                writeln!(text, "            three_state : \"{}\";", parse_function(control)?.liberty())?;
            }
        }
    }
    writeln!(text, "            related_power_pin : \"{power}\";")?;
    writeln!(text, "            related_ground_pin : \"{ground}\";")?;

    // The plain capacitance is the mean of rise and fall, as the kit writes it, and a
    // three-state output gets the mean alone, as the kit writes Z of ebufn_2
    if let (Some(rise), Some(fall)) = (pin.rise_capacitance, pin.fall_capacitance) {
        writeln!(text, "            capacitance : {};", cap((rise + fall) / 2.0))?;
        if pin.direction == Direction::Input {
            writeln!(text, "            rise_capacitance : {};", cap(rise))?;
            writeln!(text, "            fall_capacitance : {};", cap(fall))?;
        }
    }
    if let (Direction::Output, Some(load)) = (pin.direction, pin.max_capacitance) {
        writeln!(text, "            max_capacitance : {};", cap(load))?;
    }
    if let Some(slew) = pin.max_transition {
        writeln!(text, "            max_transition : {};", number(slew / header.time_unit))?;
    }

    // Write timing arcs
    for arc in cell.arcs.iter().filter(|arc| arc.pin == pin.name) {
        writeln!(text, "            timing () {{")?;
        writeln!(text, "                related_pin : \"{}\";", arc.related_pin)?;
        writeln!(text, "                timing_sense : \"{}\";", arc.sense.liberty())?;
        writeln!(text, "                timing_type : \"{}\";", arc.timing_type.liberty())?;
        if let Some(when) = &arc.when {
            let condition = parse_function(when)?.liberty();
            writeln!(text, "                when : \"{condition}\";")?;
            writeln!(text, "                sdf_cond : \"{condition}\";")?;
        }
        for (kind, table) in [("cell_rise", &arc.cell_rise), ("rise_transition", &arc.rise_transition), ("cell_fall", &arc.cell_fall), ("fall_transition", &arc.fall_transition)] {
            if present(table) {
                write_table(text, header, templates, kind, table)?;
            }
        }
        writeln!(text, "            }}")?;
    }
    writeln!(text, "        }}")?;
    Ok(())
}

fn write_cell(text: &mut String, header: &Header, templates: &Templates, cell: &CellView) -> Result<()> {
    writeln!(text, "\n    cell (\"{}\") {{", cell.name)?;
    writeln!(text, "        area : {};", number(cell.area))?;
    if let Some(footprint) = &cell.footprint {
        writeln!(text, "        cell_footprint : \"{footprint}\";")?;
    }
    if cell.dont_use {
        writeln!(text, "        dont_use : true;")?;
    }

    // Write supply pins
    let named = |pg_type: &str| cell.pg_pins.iter().find(|pin| pin.pg_type == pg_type).map(|pin| pin.name.as_str());
    let power = named("primary_power").unwrap_or_default();
    let ground = named("primary_ground").unwrap_or_default();
    for pg_pin in &cell.pg_pins {
        writeln!(text, "        pg_pin (\"{}\") {{", pg_pin.name)?;
        writeln!(text, "            pg_type : \"{}\";", pg_pin.pg_type)?;
        let bias = match pg_pin.pg_type.as_str() {
            "primary_power" => named("nwell"),
            "primary_ground" => named("pwell"),
            _ => {
                writeln!(text, "            physical_connection : \"device_layer\";")?;
                None
            }
        };
        if let Some(bias) = bias {
            writeln!(text, "            related_bias_pin : \"{bias}\";")?;
        }
        writeln!(text, "            voltage_name : \"{}\";", pg_pin.name)?;
        writeln!(text, "        }}")?;
    }

    for pin in &cell.pins {
        write_pin(text, header, templates, cell, pin, power, ground)?;
    }
    writeln!(text, "    }}")?;
    Ok(())
}

/// A whole Liberty library: the kit header as read, one template per table index, then the cells in the order given.
pub fn write_library(header: &Header, name: &str, comment: &str, cells: &[CellView]) -> Result<String> {
    if name.is_empty() || name.contains(['"', '\\']) {
        bail!("library name {name:?} cannot be written");
    }
    if comment.contains("*/") {
        bail!("the library comment must not contain */");
    }
    if cells.is_empty() {
        bail!("library {name} has no cells");
    }
    for (index, cell) in cells.iter().enumerate() {
        if cells[..index].iter().any(|other| other.name == cell.name) {
            bail!("cell {} appears twice in library {name}", cell.name);
        }
        check_cell(header, cell)?;
    }

    // Collect table templates
    let mut templates = Templates { indexes: Vec::new() };
    for arc in cells.iter().flat_map(|cell| &cell.arcs) {
        for table in [&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition] {
            if present(table) && !templates.indexes.iter().any(|(slew, load)| *slew == table.slew && *load == table.load) {
                templates.indexes.push((table.slew.clone(), table.load.clone()));
            }
        }
    }

    let mut text = String::new();
    writeln!(text, "library (\"{name}\") {{")?;
    writeln!(text, "    /* Generated file, written by jostle.")?;
    for line in comment.trim().lines() {
        writeln!(text, "       {}", line.trim_end())?;
    }
    writeln!(text, "    */")?;
    text.push_str(&header.text);
    for (number, (slew, load)) in templates.indexes.iter().enumerate() {
        let template = format!("jostle_table_{}", number + 1);
        if header.text.contains(&format!("\"{template}\"")) {
            bail!("the header already has a group named {template}");
        }
        writeln!(text, "    lu_table_template (\"{template}\") {{")?;
        writeln!(text, "        variable_1 : \"input_net_transition\";")?;
        writeln!(text, "        variable_2 : \"total_output_net_capacitance\";")?;
        writeln!(text, "        index_1(\"{}\");", list(slew, header.time_unit))?;
        writeln!(text, "        index_2(\"{}\");", list(load, header.capacitance_unit))?;
        writeln!(text, "    }}")?;
    }
    for cell in cells {
        write_cell(&mut text, header, &templates, cell)?;
    }
    writeln!(text, "}}")?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;
    use crate::liberty::header::{parse_liberty, read_header, Body};
    use crate::model::{PgPin, TimingType};
    use std::path::{Path, PathBuf};
    use std::process::Command;

    fn tt_header() -> Header {
        read_header(&kit::liberty("sky130_fd_sc_hd__tt_025C_1v80").unwrap()).unwrap()
    }

    fn pg_pins() -> Vec<PgPin> {
        [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
            .iter()
            .map(|(name, pg_type)| PgPin { name: name.to_string(), pg_type: pg_type.to_string() })
            .collect()
    }

    fn input(name: &str, rise: f64, fall: f64) -> PinView {
        PinView { name: name.into(), direction: Direction::Input, function: None, rise_capacitance: Some(rise), fall_capacitance: Some(fall), max_capacitance: None, max_transition: Some(1.5e-9), three_state: None }
    }

    fn output(name: &str, function: &str) -> PinView {
        PinView { name: name.into(), direction: Direction::Output, function: Some(function.into()), rise_capacitance: None, fall_capacitance: None, max_capacitance: Some(0.1465e-12), max_transition: Some(1.496376e-9), three_state: None }
    }

    /// A 3 x 2 table whose entries all differ; the first entry is 85.9 ps.
    fn table(slew: &[f64], offset: f64) -> Table {
        let load = vec![0.5e-15, 0.1465e-12];
        let values = slew.iter().enumerate().map(|(i, _)| load.iter().enumerate().map(|(j, _)| 85.9e-12 + offset + 10e-12 * i as f64 + 100e-12 * j as f64).collect()).collect();
        Table { slew: slew.to_vec(), load, values }
    }

    fn arc(related: &str, pin: &str, when: Option<&str>, slew: &[f64]) -> ArcView {
        ArcView {
            related_pin: related.into(),
            pin: pin.into(),
            sense: Sense::NegativeUnate,
            timing_type: TimingType::Combinational,
            when: when.map(String::from),
            cell_rise: table(slew, 0.0),
            cell_fall: table(slew, 1e-12),
            rise_transition: table(slew, 2e-12),
            fall_transition: table(slew, 3e-12),
        }
    }

    const SLEW: [f64; 3] = [10e-12, 100e-12, 1.5e-9];

    fn cells() -> Vec<CellView> {
        let nand = CellView {
            name: "jostle_test_nand2".into(),
            area: 3.7536,
            footprint: Some("sky130_fd_sc_hd__nand2".into()),
            pg_pins: pg_pins(),
            pins: vec![input("A", 2.3e-15, 2.1e-15), input("B", 2.4e-15, 2.2e-15), output("Y", "(!A) | (!B)")],
            arcs: vec![arc("A", "Y", None, &SLEW), arc("B", "Y", Some("A"), &SLEW)],
            dont_use: false,
        };
        let mut or = CellView {
            name: "jostle_test_or2".into(),
            area: 5.0048,
            footprint: Some("jostle_test_or".into()),
            pg_pins: pg_pins(),
            pins: vec![input("CLK", 1.9e-15, 1.8e-15), input("IN0", 1.7e-15, 1.6e-15), output("OUT", "CLK & (IN0)")],
            arcs: vec![arc("CLK", "OUT", Some("IN0"), &[10e-12, 200e-12, 1.5e-9]), arc("IN0", "OUT", Some("CLK"), &SLEW)],
            dont_use: true,
        };
        or.arcs[1].sense = Sense::PositiveUnate;
        or.arcs[1].cell_fall = Table::default();
        or.arcs[1].fall_transition = Table::default();
        vec![nand, or, ebufn()]
    }

    /// A cell like ebufn_2, with a different offset for each table of its arcs.
    fn ebufn() -> CellView {
        let mut z = output("Z", "(A)");
        z.three_state = Some("(TE_B)".into());
        z.rise_capacitance = Some(2.8e-15);
        z.fall_capacitance = Some(2.7e-15);
        let mut data = arc("A", "Z", None, &SLEW);
        data.sense = Sense::PositiveUnate;
        let mut enable = arc("TE_B", "Z", None, &SLEW);
        enable.timing_type = TimingType::ThreeStateEnable;
        enable.cell_rise = table(&SLEW, 20e-12);
        enable.cell_fall = table(&SLEW, 21e-12);
        enable.rise_transition = table(&SLEW, 22e-12);
        enable.fall_transition = table(&SLEW, 23e-12);
        let mut disable = arc("TE_B", "Z", None, &SLEW);
        disable.sense = Sense::PositiveUnate;
        disable.timing_type = TimingType::ThreeStateDisable;
        disable.cell_rise = table(&SLEW, 30e-12);
        disable.cell_fall = table(&SLEW, 31e-12);
        // the driver makes no edge when it turns off
        let zero = |table: Table| Table { values: table.values.iter().map(|row| vec![0.0; row.len()]).collect(), ..table };
        disable.rise_transition = zero(table(&SLEW, 0.0));
        disable.fall_transition = zero(table(&SLEW, 0.0));
        CellView {
            name: "jostle_test_ebufn_2".into(),
            area: 11.2608,
            footprint: Some("sky130_fd_sc_hd__ebufn".into()),
            pg_pins: pg_pins(),
            pins: vec![input("A", 1.9e-15, 1.7e-15), input("TE_B", 4.4e-15, 3.8e-15), z],
            arcs: vec![data, enable, disable],
            dont_use: false,
        }
    }

    fn folder(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-liberty-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn written() -> String {
        write_library(&tt_header(), "jostle_test_dv0mV", "jostle lib --corner tt --dvth 0 (test)\nshift 0 mV", &cells()).unwrap()
    }

    #[test]
    fn numbers_keep_ten_digits() {
        assert_eq!(number(85.9e-12 / 1e-9), "0.0859");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.5), "1.5");
        assert_eq!(number(16.265600000000003), "16.2656");
        assert_eq!(number(1.0 / 3.0), "0.3333333333");
        assert_eq!(number(-2.0 / 3.0), "-0.6666666667");
        assert_eq!(number(12345678901.0), "1.23456789e10");
        assert_eq!(number(1.234e-7), "1.234e-7");
        assert_eq!(number(0.1465e-12 / 1e-12), "0.1465");
    }

    #[test]
    fn written_library_reads_back_in_header_units() {
        let text = written();
        let document = parse_liberty(&text, "written").unwrap();
        let library = document.library().unwrap();
        assert_eq!(document.root.title(), Some("jostle_test_dv0mV"));
        assert!(text.contains("    /* Generated file, written by jostle.\n       jostle lib --corner tt --dvth 0 (test)\n       shift 0 mV\n    */\n"));

        // Read the kept header again
        let again = crate::liberty::header::parse_header(&text, "written").unwrap();
        assert_eq!(again.text.matches("lu_table_template").count(), tt_header().text.matches("lu_table_template").count() + 2);

        // Check one template per distinct index
        let templates: Vec<_> = library.groups("lu_table_template").filter(|(statement, _)| statement.title().unwrap().starts_with("jostle_table_")).collect();
        assert_eq!(templates.len(), 2);
        assert_eq!(templates[0].1.complex("index_1").unwrap()[0].numbers(), Some(vec![0.01, 0.1, 1.5]));
        assert_eq!(templates[1].1.complex("index_1").unwrap()[0].numbers(), Some(vec![0.01, 0.2, 1.5]));
        assert_eq!(templates[0].1.complex("index_2").unwrap()[0].numbers(), Some(vec![0.0005, 0.1465]));

        // Check units of the cell values
        let (_, nand) = library.groups("cell").next().unwrap();
        assert_eq!(nand.simple("area").unwrap().text, "3.7536");
        assert_eq!(nand.simple("cell_footprint").unwrap().text, "sky130_fd_sc_hd__nand2");
        assert!(nand.simple("dont_use").is_none());
        let (_, a) = nand.groups("pin").next().unwrap();
        assert_eq!(a.simple("capacitance").unwrap().number(), Some(0.0022));
        assert_eq!(a.simple("rise_capacitance").unwrap().text, "0.0023");
        assert_eq!(a.simple("max_transition").unwrap().text, "1.5");
        let (_, y) = nand.groups("pin").nth(2).unwrap();
        assert_eq!(y.simple("max_capacitance").unwrap().text, "0.1465");
        assert_eq!(y.simple("max_transition").unwrap().text, "1.496376");
        let timings: Vec<_> = y.groups("timing").collect();
        assert_eq!(timings.len(), 2);
        let (_, rise) = timings[0].1.groups("cell_rise").next().unwrap();
        let values = rise.complex("values").unwrap();
        assert_eq!(values[0].text, "0.0859, 0.1859");
        assert_eq!(values[2].numbers(), Some(vec![0.1059, 0.2059]));
        assert_eq!(timings[1].1.simple("when").unwrap().text, "A");
        assert_eq!(timings[1].1.simple("sdf_cond").unwrap().text, "A");
        assert_eq!(timings[0].1.simple("timing_sense").unwrap().text, "negative_unate");

        // Check supply pins against the kit's form
        let (_, vpwr) = nand.groups("pg_pin").find(|(statement, _)| statement.title() == Some("VPWR")).unwrap();
        assert_eq!(vpwr.simple("related_bias_pin").unwrap().text, "VPB");
        let (_, vgnd) = nand.groups("pg_pin").find(|(statement, _)| statement.title() == Some("VGND")).unwrap();
        assert_eq!(vgnd.simple("related_bias_pin").unwrap().text, "VNB");

        // Check dont_use and the rise-only arc
        let (_, or) = library.groups("cell").nth(1).unwrap();
        assert_eq!(or.simple("dont_use").unwrap().text, "true");
        assert_eq!(or.simple("cell_footprint").unwrap().text, "jostle_test_or");
        let (_, out) = or.groups("pin").nth(2).unwrap();
        let (_, rise_only) = out.groups("timing").nth(1).unwrap();
        assert!(rise_only.groups("cell_fall").next().is_none() && rise_only.groups("cell_rise").next().is_some());
        assert!(matches!(library.statements.last().unwrap().body, Body::Group(_)));
    }

    /// The text without the first `kind` group after `from`.
    fn without(text: &str, from: &str, kind: &str) -> String {
        let start = text.find(from).unwrap();
        let open = start + text[start..].find(&format!("{kind} (")).unwrap();
        let mut depth = 0;
        let close = text[open..]
            .char_indices()
            .find_map(|(k, c)| {
                match c {
                    '{' => depth += 1,
                    '}' if depth == 1 => return Some(open + k + 1),
                    '}' => depth -= 1,
                    _ => {}
                }
                None
            })
            .unwrap();
        format!("{}{}", &text[..open], &text[close..])
    }

    #[test]
    fn rise_only_group_reads_back_without_fall_tables() {
        let folder = folder("tables");
        let path = folder.join("written.lib");
        std::fs::write(&path, written()).unwrap();
        println!("reading {}", path.display());
        let library = crate::liberty::tables::read_library(&path).unwrap();
        let input = library.arcs.iter().find(|arc| arc.cell == "jostle_test_or2" && arc.related == "IN0").unwrap();
        assert!(input.cell_rise.is_some() && input.rise_transition.is_some());
        assert!(input.cell_fall.is_none() && input.fall_transition.is_none());
        let clock = library.arcs.iter().find(|arc| arc.cell == "jostle_test_or2" && arc.related == "CLK").unwrap();
        assert!(clock.cell_fall.is_some() && clock.fall_transition.is_some());

        println!("a group left with no delay table, or with a garbled one, fails");
        let bare = without(&without(&written(), "related_pin : \"IN0\"", "cell_rise"), "related_pin : \"IN0\"", "rise_transition");
        std::fs::write(&path, bare).unwrap();
        let message = format!("{:#}", crate::liberty::tables::read_library(&path).unwrap_err());
        println!("  {message}");
        assert!(message.contains("timing without a cell_rise or cell_fall table"), "{message}");
        let garbled = written().replacen("values(\"0.0859, 0.1859\"", "values(\"0.0859, x\"", 1);
        std::fs::write(&path, garbled).unwrap();
        let message = format!("{:#}", crate::liberty::tables::read_library(&path).unwrap_err());
        println!("  {message}");
        assert!(message.contains("cell_rise has an unreadable row"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn three_state_pin_reads_back() {
        let text = written();
        let document = parse_liberty(&text, "written").unwrap();
        let library = document.library().unwrap();
        let (_, cell) = library.groups("cell").find(|(statement, _)| statement.title() == Some("jostle_test_ebufn_2")).unwrap();
        let (_, z) = cell.groups("pin").find(|(statement, _)| statement.title() == Some("Z")).unwrap();

        println!("Z: three_state, and one capacitance in pF");
        assert_eq!(z.simple("function").unwrap().text, "(A)");
        assert_eq!(z.simple("three_state").unwrap().text, "TE_B");
        assert_eq!(z.simple("capacitance").unwrap().text, "0.00275");
        assert!(z.simple("rise_capacitance").is_none() && z.simple("fall_capacitance").is_none());
        let (_, te_b) = cell.groups("pin").find(|(statement, _)| statement.title() == Some("TE_B")).unwrap();
        assert_eq!(te_b.simple("capacitance").unwrap().number(), Some(0.0041));
        assert_eq!(te_b.simple("rise_capacitance").unwrap().text, "0.0044");
        let (_, y) = library.groups("cell").next().unwrap().1.groups("pin").nth(2).unwrap();
        assert!(y.simple("capacitance").is_none() && y.simple("three_state").is_none());

        println!("Z: timing type, sense and tables of each group");
        let expected = [
            ("A", "combinational", "positive_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].as_slice()),
            ("TE_B", "three_state_enable", "negative_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].as_slice()),
            ("TE_B", "three_state_disable", "positive_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].as_slice()),
        ];
        let timings: Vec<_> = z.groups("timing").collect();
        assert_eq!(timings.len(), expected.len());
        for ((_, timing), (related, timing_type, sense, kinds)) in timings.iter().zip(expected) {
            println!("  {related} {timing_type} {sense} {kinds:?}");
            assert_eq!(timing.simple("related_pin").unwrap().text, related);
            assert_eq!(timing.simple("timing_type").unwrap().text, timing_type);
            assert_eq!(timing.simple("timing_sense").unwrap().text, sense);
            assert!(timing.simple("when").is_none());
            let found: Vec<&str> = timing.statements.iter().filter(|statement| matches!(statement.body, Body::Group(_))).map(|statement| statement.name).collect();
            assert_eq!(found, kinds);
        }
        let (_, disable_rise) = timings[2].1.groups("cell_rise").next().unwrap();
        assert_eq!(disable_rise.complex("values").unwrap()[0].text, "0.1159, 0.2159");

        println!("the library reader keeps the timing type and every table of the disable group");
        let folder = folder("three-state");
        let path = folder.join("written.lib");
        std::fs::write(&path, &text).unwrap();
        let tables = crate::liberty::tables::read_library(&path).unwrap();
        let arcs: Vec<_> = tables.arcs.iter().filter(|arc| arc.cell == "jostle_test_ebufn_2").collect();
        assert_eq!(arcs.iter().map(|arc| arc.timing_type).collect::<Vec<_>>(), [TimingType::Combinational, TimingType::ThreeStateEnable, TimingType::ThreeStateDisable]);
        assert!(arcs[1].rise_transition.is_some() && arcs[1].fall_transition.is_some());
        assert!(arcs[2].cell_rise.is_some() && arcs[2].cell_fall.is_some());
        assert!(arcs[2].rise_transition.is_some() && arcs[2].fall_transition.is_some());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_pin_pair_has_one_group_without_when_per_sense() {
        println!("nand2 B to Y with a positive_unate group beside its negative one");
        let mut both = cells();
        let mut positive = arc("B", "Y", None, &SLEW);
        positive.sense = Sense::PositiveUnate;
        positive.cell_rise = table(&SLEW, 40e-12);
        let mut negative = arc("B", "Y", None, &SLEW);
        negative.cell_rise = table(&SLEW, 50e-12);
        both[0].arcs.push(positive);
        both[0].arcs.push(negative);
        let folder = folder("senses");
        let path = folder.join("written.lib");
        std::fs::write(&path, write_library(&tt_header(), "jostle_test", "test", &both).unwrap()).unwrap();
        let library = crate::liberty::tables::read_library(&path).unwrap();
        let groups: Vec<(Option<&str>, Sense, f64)> = library
            .arcs
            .iter()
            .filter(|arc| arc.cell == "jostle_test_nand2" && arc.related == "B")
            .map(|arc| (arc.when.as_deref(), arc.sense, arc.cell_rise.as_ref().unwrap().values[0][0]))
            .collect();
        println!("  {groups:?}");
        assert_eq!(groups.len(), 3);
        assert_eq!((groups[1].0, groups[1].1), (None, Sense::PositiveUnate));
        assert_eq!((groups[2].0, groups[2].1), (None, Sense::NegativeUnate));
        assert!((groups[1].2 - 125.9e-12).abs() < 1e-18 && (groups[2].2 - 135.9e-12).abs() < 1e-18);

        println!("a second group of one sense, or a non_unate group, is refused");
        let mut twice = both.clone();
        twice[0].arcs[2].sense = Sense::NegativeUnate;
        twice[0].arcs[3].sense = Sense::PositiveUnate;
        write_library(&tt_header(), "jostle_test", "test", &twice).unwrap();
        twice[0].arcs[3].sense = Sense::NegativeUnate;
        let message = write_library(&tt_header(), "jostle_test", "test", &twice).unwrap_err().to_string();
        println!("  {message}");
        assert!(message.contains("combinational arc B to Y with when None appears twice"), "{message}");
        let mut across = both.clone();
        across[0].arcs[2].sense = Sense::NonUnate;
        let message = write_library(&tt_header(), "jostle_test", "test", &across).unwrap_err().to_string();
        println!("  {message}");
        assert!(message.contains("jostle_test_nand2 arc B to Y is non_unate, and a group holds the states of one sense"), "{message}");

        println!("a group of either sense with the same when is one group twice");
        let mut when = cells();
        let mut other = when[0].arcs[1].clone();
        other.sense = Sense::PositiveUnate;
        when[0].arcs.push(other);
        assert!(write_library(&tt_header(), "jostle_test", "test", &when).unwrap_err().to_string().contains("with when Some(\"A\") appears twice"));

        println!("a group with no timing_sense, or an unknown one, does not read back");
        let text = written();
        for (edited, words) in [
            (text.replacen("timing_sense : \"negative_unate\";", "", 1), "timing without timing_sense"),
            (text.replacen("timing_sense : \"negative_unate\";", "timing_sense : \"nokit_unate\";", 1), "timing_sense nokit_unate is not one jostle writes"),
        ] {
            std::fs::write(&path, edited).unwrap();
            let message = format!("{:#}", crate::liberty::tables::read_library(&path).unwrap_err());
            println!("  {message}");
            assert!(message.contains(words), "{message}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn footprint_is_needed_only_under_match_footprint() {
        let header = tt_header();
        assert!(matches_footprint(&header));
        let mut bare = cells();
        bare.iter_mut().for_each(|cell| cell.footprint = None);
        assert!(write_library(&header, "jostle_test", "test", &bare).unwrap_err().to_string().contains("match_footprint"));

        // Drop the swap mode and expect cells with no footprint
        let mut free = header.clone();
        free.text = header.text.lines().filter(|line| !line.contains("in_place_swap_mode")).map(|line| format!("{line}\n")).collect();
        assert!(!matches_footprint(&free));
        let text = write_library(&free, "jostle_test", "test", &bare).unwrap();
        assert!(!text.contains("cell_footprint"));
        free.text.push_str("    in_place_swap_mode : \"no_swapping\";\n");
        assert!(!matches_footprint(&free));
    }

    fn print_and_fail_on(tool: &str, output: std::process::Output, bad: &[&str]) {
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        eprintln!("--- {tool}\n{text}---");
        assert!(output.status.success(), "{tool} exited with {}", output.status);
        let complaints: Vec<&str> = text.lines().filter(|line| bad.iter().any(|word| line.contains(word))).collect();
        assert!(complaints.is_empty(), "{tool} complained: {complaints:?}");
    }

    fn read_in_tools(path: &Path) {
        let script = path.with_extension("tcl");
        let report = "report_lib_cell [get_name [lindex [get_libs *] 0]]/jostle_test_ebufn_2";
        std::fs::write(&script, format!("read_liberty {}\nputs \"read [get_name [lindex [get_libs *] 0]]\"\n{report}\n", path.display())).unwrap();
        let sta = Command::new("sta").arg("-no_init").arg("-exit").arg(&script).output().expect("sta must be on PATH");
        let text = String::from_utf8_lossy(&sta.stdout).to_string();
        print_and_fail_on("sta", sta, &["Warning", "Error", "warning", "error"]);
        assert!(text.contains("read jostle_test"), "sta did not report the library: {text}");

        // Check that OpenSTA sees the three-state pin and both of its arcs
        let lines: Vec<&str> = text.lines().map(str::trim).collect();
        assert!(lines.iter().any(|line| line.starts_with("Z tristate enable=!TE_B function=A")), "sta did not see Z as three-state: {text}");
        for arc in [["TE_B -> Z", "tristate enable", "v -> Z1", "v -> Z0"], ["TE_B -> Z", "tristate disable", "^ -> 0Z", "^ -> 1Z"]] {
            assert!(lines.windows(4).any(|window| window == arc), "sta did not report {arc:?}: {text}");
        }
        let yosys = Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", path.display())).output().expect("yosys must be on PATH");
        print_and_fail_on("yosys", yosys, &["ERROR", "Warning"]);
    }

    #[test]
    fn opensta_and_yosys_read_it_at_every_kit_header() {
        let folder = folder("tools");
        for header in ["sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__ss_100C_1v60", "sky130_fd_sc_hd__ff_n40C_1v95"] {
            let text = write_library(&read_header(&kit::liberty(header).unwrap()).unwrap(), "jostle_test_lib", "generated for a test", &cells()).unwrap();
            let path = folder.join(format!("{header}.lib"));
            std::fs::write(&path, text).unwrap();
            eprintln!("reading {}", path.display());
            read_in_tools(&path);
        }
        std::fs::remove_dir_all(folder).ok();
    }

    #[test]
    fn bad_cells_fail() {
        let header = tt_header();
        type Edit = fn(&mut Vec<CellView>);
        let cases: [(&str, Edit); 30] = [
            ("rows", |cells| cells[0].arcs[0].cell_rise.values.pop().map(|_| ()).unwrap()),
            ("values for", |cells| cells[0].arcs[0].fall_transition.values[1].push(1e-12)),
            ("is NaN", |cells| cells[0].arcs[0].cell_fall.values[2][1] = f64::NAN),
            ("is inf", |cells| cells[0].arcs[1].rise_transition.slew[0] = f64::INFINITY),
            ("does not rise", |cells| cells[0].arcs[1].cell_rise.load.reverse()),
            ("not an input", |cells| cells[0].arcs[0].related_pin = "C".into()),
            ("not an output", |cells| cells[0].arcs[0].pin = "A".into()),
            ("names C", |cells| cells[0].arcs[1].when = Some("C".into())),
            ("when", |cells| cells[0].arcs[1].when = Some("A &".into())),
            ("both", |cells| cells[0].arcs[0].rise_transition = Table::default()),
            ("appears twice", |cells| {
                cells[0].arcs[1].related_pin = "A".into();
                cells[0].arcs[1].when = None;
            }),
            ("appears twice", |cells| cells[1].name = cells[0].name.clone()),
            ("no capacitance", |cells| {
                cells[0].pins[0].rise_capacitance = None;
                cells[0].pins[0].fall_capacitance = None;
            }),
            ("both be given", |cells| cells[0].pins[1].fall_capacitance = None),
            ("no function", |cells| cells[0].pins[2].function = None),
            ("primary_power", |cells| cells[0].pg_pins.retain(|pin| pin.pg_type != "primary_power")),
            ("voltage_map", |cells| cells[0].pg_pins[0].name = "NOKIT".into()),
            ("area", |cells| cells[1].area = 0.0),
            ("no max_transition", |cells| cells[1].pins[2].max_transition = None),
            ("no cell_footprint", |cells| cells[0].footprint = None),
            ("cannot be written", |cells| cells[1].footprint = Some("a\"b".into())),
            ("three-state output Z has no capacitance", |cells| {
                cells[2].pins[2].rise_capacitance = None;
                cells[2].pins[2].fall_capacitance = None;
            }),
            ("only a three-state output", |cells| {
                cells[0].pins[2].rise_capacitance = Some(2e-15);
                cells[0].pins[2].fall_capacitance = Some(2e-15);
            }),
            ("no rise_transition table, and a three-state arc needs all four", |cells| cells[2].arcs[2].rise_transition = Table::default()),
            ("no cell_fall table, and a three-state arc needs all four", |cells| cells[2].arcs[2].cell_fall = Table::default()),
            ("no fall_transition table, and a three-state arc needs all four", |cells| cells[2].arcs[1].fall_transition = Table::default()),
            ("Y is not a three-state output", |cells| cells[0].arcs[0].timing_type = TimingType::ThreeStateEnable),
            ("A is not named in three_state", |cells| cells[2].arcs[2].related_pin = "A".into()),
            ("three-state arc cannot carry", |cells| cells[2].arcs[1].when = Some("A".into())),
            ("input TE_B has a three_state", |cells| cells[2].pins[1].three_state = Some("A".into())),
        ];
        for (expected, edit) in cases {
            let mut edited = cells();
            edit(&mut edited);
            let error = write_library(&header, "jostle_test", "test", &edited).err().unwrap_or_else(|| panic!("{expected}: written")).to_string();
            assert!(error.contains(expected), "expected {expected:?} in {error}");
        }
        let mut clash = header.clone();
        clash.text.push_str("    lu_table_template (\"jostle_table_2\") {\n    }\n");
        assert!(write_library(&clash, "jostle_test", "test", &cells()).unwrap_err().to_string().contains("jostle_table_2"));
        assert!(write_library(&header, "jostle_test", "a */ b", &cells()).is_err());
        assert!(write_library(&header, "jostle_test", "test", &[]).is_err());
        assert!(write_library(&header, "jostle\"test", "test", &cells()).is_err());
    }
}
