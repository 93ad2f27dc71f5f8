// Kit cell facts

use super::header::{parse_liberty, time_scale, Body, Document, Group};
use crate::model::PgPin;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

#[derive(Clone, Debug)]
pub struct KitCell {
    pub name: String,
    /// um^2, from the kit LEF
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<String>,
    /// (pin, Liberty function)
    pub outputs: Vec<(String, String)>,
    /// (pin, Liberty three_state expression)
    pub three_state: Vec<(String, String)>,
}

/// Limits that the kit cell states for itself, never a table.
#[derive(Clone, Debug, PartialEq)]
pub struct KitLimits {
    pub footprint: String,
    /// (output pin, max_transition in s)
    pub max_transition: Vec<(String, f64)>,
}

#[derive(Clone, Debug)]
struct PinFacts {
    name: String,
    direction: Option<String>,
    function: Option<String>,
    three_state: Option<String>,
    /// in the library's time unit
    max_transition: Option<f64>,
}

/// What the kit Liberty says of one cell; faults are kept and raised only when the cell is asked for.
#[derive(Clone, Debug)]
struct CellFacts {
    place: String,
    area: Option<f64>,
    footprint: Option<String>,
    /// the library's time unit in s
    time_unit: Option<f64>,
    pg_pins: Vec<(String, Option<String>)>,
    pins: Vec<PinFacts>,
    unsupported: Vec<String>,
}

type Cache<T> = OnceLock<Mutex<HashMap<PathBuf, Arc<T>>>>;

static LIBERTY: Cache<BTreeMap<String, CellFacts>> = OnceLock::new();
static LEF: Cache<BTreeMap<String, Result<f64, String>>> = OnceLock::new();

/// Load a file once per process and keep what `read` makes of it.
fn cached<T>(cache: &'static Cache<T>, path: &Path, read: impl FnOnce(&str, &str) -> Result<T>) -> Result<Arc<T>> {
    let mut map = cache.get_or_init(Default::default).lock().map_err(|_| anyhow!("kit cache lock poisoned"))?;
    if let Some(found) = map.get(path) {
        return Ok(found.clone());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let made = Arc::new(read(&text, &path.display().to_string())?);
    map.insert(path.to_path_buf(), made.clone());
    Ok(made)
}

fn cell_facts(document: &Document, group: &Group, place: String, time_unit: Option<f64>) -> CellFacts {
    let text = |group: &Group, name: &str| group.simple(name).map(|value| value.text.to_string());
    let mut facts = CellFacts {
        place,
        area: group.simple("area").and_then(|value| value.number()),
        footprint: text(group, "cell_footprint"),
        time_unit,
        pg_pins: Vec::new(),
        pins: Vec::new(),
        unsupported: Vec::new(),
    };
    for statement in &group.statements {
        match (statement.name, &statement.body) {
            ("pg_pin", Body::Group(pin)) => facts.pg_pins.push((statement.title().unwrap_or_default().to_string(), text(pin, "pg_type"))),
            ("pin", Body::Group(pin)) => facts.pins.push(PinFacts {
                name: statement.title().unwrap_or_default().to_string(),
                direction: text(pin, "direction"),
                function: text(pin, "function"),
                three_state: text(pin, "three_state"),
                max_transition: pin.simple("max_transition").and_then(|value| value.number()),
            }),
            ("bus" | "bundle", _) => facts.unsupported.push(format!("{} at {}", statement.name, document.place(statement))),
            _ => {}
        }
    }
    facts
}

fn read_cells(text: &str, file: &str) -> Result<BTreeMap<String, CellFacts>> {
    let document = parse_liberty(text, file)?;
    let mut cells = BTreeMap::new();
    let time_unit = document.library()?.simple("time_unit").and_then(|value| time_scale(value.text));

    // Count lines from one cell to the next, since counting each from the top is quadratic
    let (mut offset, mut line) = (0, 1);
    for (statement, group) in document.library()?.groups("cell") {
        let start = statement.span.as_ptr() as usize - text.as_ptr() as usize;
        line += text.as_bytes()[offset..start].iter().filter(|&&byte| byte == b'\n').count();
        offset = start;
        let name = statement.title().ok_or_else(|| anyhow!("{file}:{line}: cell group without a name"))?;
        cells.insert(name.to_string(), cell_facts(&document, group, format!("{file}:{line}"), time_unit));
    }
    Ok(cells)
}

fn facts(liberty: &Path, cell: &str) -> Result<CellFacts> {
    let cells = cached(&LIBERTY, liberty, read_cells)?;
    cells.get(cell).cloned().ok_or_else(|| anyhow!("cell {cell} is not in the kit Liberty {}", liberty.display()))
}

/// Pins, functions and pg_pin groups of a kit cell; no table or capacitance is read.
pub fn kit_cell(liberty: &Path, cell: &str) -> Result<KitCell> {
    let facts = facts(liberty, cell)?;
    let mut found = build(&facts, cell)?;
    found.area = lef_area(&crate::kit::lef()?, cell)?;
    Ok(found)
}

fn build(facts: &CellFacts, cell: &str) -> Result<KitCell> {
    if let Some(first) = facts.unsupported.first() {
        bail!("{cell} has a {first}, which jostle does not handle");
    }

    let mut pg_pins = Vec::new();
    for (name, pg_type) in &facts.pg_pins {
        let pg_type = pg_type.clone().ok_or_else(|| anyhow!("{}: pg_pin {name} of {cell} has no pg_type", facts.place))?;
        pg_pins.push(PgPin { name: name.clone(), pg_type });
    }

    let (mut inputs, mut outputs, mut three_state) = (Vec::new(), Vec::new(), Vec::new());
    for pin in &facts.pins {
        match pin.direction.as_deref() {
            Some("input") => inputs.push(pin.name.clone()),
            Some("output") => {
                let function = pin.function.clone().ok_or_else(|| anyhow!("{}: output {} of {cell} has no function", facts.place, pin.name))?;
                outputs.push((pin.name.clone(), function));
                if let Some(expression) = &pin.three_state {
                    three_state.push((pin.name.clone(), expression.clone()));
                }
            }
            other => bail!("{}: pin {} of {cell} has direction {}, which jostle does not handle", facts.place, pin.name, other.unwrap_or("(none)")),
        }
    }
    if outputs.is_empty() {
        bail!("{}: {cell} has no output pin", facts.place);
    }

    Ok(KitCell { name: cell.to_string(), area: f64::NAN, pg_pins, inputs, outputs, three_state })
}

/// Area of the kit Liberty's own `area` attribute, kept apart from KitCell.
pub fn liberty_area(liberty: &Path, cell: &str) -> Result<f64> {
    let facts = facts(liberty, cell)?;
    facts.area.ok_or_else(|| anyhow!("{}: {cell} has no numeric area", facts.place))
}

/// The kit cell's `cell_footprint` and the `max_transition` of each of its outputs.
pub fn kit_limits(liberty: &Path, cell: &str) -> Result<KitLimits> {
    limits(&facts(liberty, cell)?, cell)
}

fn limits(facts: &CellFacts, cell: &str) -> Result<KitLimits> {
    let footprint = facts.footprint.clone().ok_or_else(|| anyhow!("{}: {cell} has no cell_footprint", facts.place))?;
    if footprint.is_empty() || footprint.contains(['"', '\\']) {
        bail!("{}: cell_footprint {footprint:?} of {cell} cannot be written", facts.place);
    }

    // Convert each output's limit to seconds
    let mut max_transition = Vec::new();
    for pin in facts.pins.iter().filter(|pin| pin.direction.as_deref() == Some("output")) {
        let value = pin.max_transition.ok_or_else(|| anyhow!("{}: output {} of {cell} has no numeric max_transition", facts.place, pin.name))?;
        let unit = facts.time_unit.ok_or_else(|| anyhow!("{}: the library of {cell} has no time_unit that jostle can convert", facts.place))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("{}: max_transition {value} of {cell} pin {} is not a positive number", facts.place, pin.name);
        }
        max_transition.push((pin.name.clone(), value * unit));
    }
    if max_transition.is_empty() {
        bail!("{}: {cell} has no output pin", facts.place);
    }
    Ok(KitLimits { footprint, max_transition })
}

fn read_sizes(text: &str, file: &str) -> Result<BTreeMap<String, Result<f64, String>>> {
    let mut sizes = BTreeMap::new();
    let mut current: Option<(String, Option<f64>, usize)> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let place = format!("{file}:{}", index + 1);
        match words.as_slice() {
            ["MACRO", name] => {
                if let Some((open, ..)) = &current {
                    bail!("{place}: MACRO {name} starts before MACRO {open} ends");
                }
                current = Some((name.to_string(), None, index + 1));
            }
            ["MACRO", ..] => bail!("{place}: MACRO line must hold one name"),
            ["SIZE", rest @ ..] => {
                let Some((name, size, _)) = current.as_mut() else { continue };
                let area = match rest {
                    [width, "BY", height, ";"] => width.parse::<f64>().ok().zip(height.parse::<f64>().ok()).map(|(w, h)| w * h),
                    _ => None,
                };
                match area {
                    Some(area) if area.is_finite() && area > 0.0 => *size = Some(area),
                    _ => bail!("{place}: SIZE of {name} is not `SIZE W BY H ;`"),
                }
            }
            ["END", name] if current.as_ref().is_some_and(|(open, ..)| open == name) => {
                let (name, size, line) = current.take().unwrap_or_default();
                sizes.insert(name.clone(), size.ok_or(format!("{file}:{line}: MACRO {name} has no SIZE")));
            }
            _ => {}
        }
    }
    if let Some((name, _, line)) = current {
        bail!("{file}:{line}: MACRO {name} has no END");
    }
    Ok(sizes)
}

/// Area of a MACRO in a LEF file from its `SIZE W BY H`, in um^2.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let sizes = cached(&LEF, lef, read_sizes)?;
    match sizes.get(cell) {
        Some(Ok(area)) => Ok(*area),
        Some(Err(message)) => Err(anyhow!("{message}")),
        None => bail!("cell {cell} has no MACRO in {}", lef.display()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit;

    fn tt() -> PathBuf {
        kit::liberty("sky130_fd_sc_hd__tt_025C_1v80").unwrap()
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn kit_cells_read() {
        let cases: [(&str, &[&str], &str, &str); 6] = [
            ("nand3_1", &["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
            ("clkinv_8", &["A"], "Y", "(!A)"),
            ("inv_1", &["A"], "Y", "(!A)"),
            ("nand2_1", &["A", "B"], "Y", "(!A) | (!B)"),
            ("buf_1", &["A"], "X", "(A)"),
            ("ebufn_2", &["A", "TE_B"], "Z", "(A)"),
        ];
        for (short, inputs, output, function) in cases {
            let name = format!("sky130_fd_sc_hd__{short}");
            let cell = kit_cell(&tt(), &name).unwrap();
            eprintln!("{name}: inputs {:?}, outputs {:?}, three_state {:?}, area {}", cell.inputs, cell.outputs, cell.three_state, cell.area);
            assert_eq!(cell.name, name);
            assert_eq!(cell.inputs, names(inputs));
            assert_eq!(cell.outputs, vec![(output.to_string(), function.to_string())]);
            let pg: Vec<(&str, &str)> = cell.pg_pins.iter().map(|pin| (pin.name.as_str(), pin.pg_type.as_str())).collect();
            assert_eq!(pg, [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]);
            let expected_three_state = if short == "ebufn_2" { vec![("Z".to_string(), "(TE_B)".to_string())] } else { vec![] };
            assert_eq!(cell.three_state, expected_three_state);
        }
    }

    #[test]
    fn lef_area_agrees_with_kit_liberty() {
        for short in ["nand3_1", "clkinv_8", "inv_1", "nand2_1", "buf_1", "ebufn_2"] {
            let name = format!("sky130_fd_sc_hd__{short}");
            let lef = lef_area(&kit::lef().unwrap(), &name).unwrap();
            let liberty = liberty_area(&tt(), &name).unwrap();
            eprintln!("{name}: LEF {lef:.6} um2, kit Liberty {liberty:.6} um2");
            assert!((lef - liberty).abs() <= 1e-6 * liberty, "{name}: LEF {lef} and Liberty {liberty} disagree");
        }
        assert!((lef_area(&kit::lef().unwrap(), "sky130_fd_sc_hd__nand3_1").unwrap() - 1.84 * 2.72).abs() < 1e-9);
    }

    #[test]
    fn absent_cell_fails() {
        let error = kit_cell(&tt(), "sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
        assert!(error.contains("nokit_1"), "{error}");
        assert!(lef_area(&kit::lef().unwrap(), "sky130_fd_sc_hd__nokit_1").is_err());
        assert!(kit_cell(Path::new("/nonexistent/nokit.lib"), "sky130_fd_sc_hd__inv_1").is_err());
        assert!(lef_area(Path::new("/nonexistent/nokit.lef"), "sky130_fd_sc_hd__inv_1").is_err());
    }

    #[test]
    fn garbled_lef_fails() {
        let cases = [
            ("MACRO a\n  SIZE 1.0 BY ;\nEND a\n", "case:2:"),
            ("MACRO a\n  SIZE 1.0 2.0 ;\nEND a\n", "case:2:"),
            ("MACRO a\n  CLASS CORE ;\n", "case:1:"),
            ("MACRO a\nMACRO b\nEND b\n", "case:2:"),
        ];
        for (text, place) in cases {
            let error = read_sizes(text, "case").unwrap_err().to_string();
            assert!(error.starts_with(place), "{text:?}: {error}");
        }
        let sizes = read_sizes("MACRO a\n  CLASS CORE ;\nEND a\nMACRO b\n  SIZE 0.46 BY 2.72 ;\nEND b\n", "case").unwrap();
        assert!(sizes["a"].is_err());
        assert!((sizes["b"].clone().unwrap() - 0.46 * 2.72).abs() < 1e-12);
    }

    #[test]
    fn unsupported_pins_fail() {
        let good = "    pg_pin (VPWR) { pg_type : primary_power; }\n    pin (A) { direction : input; }\n    pin (Y) { direction : output; function : \"!A\"; }\n";
        let cases = [
            ("", "good"),
            ("    pin (B) { direction : inout; }\n", "inout"),
            ("    pin (B) { capacitance : 0.001; }\n", "(none)"),
            ("    pin (Z) { direction : output; }\n", "no function"),
            ("    pg_pin (VGND) { voltage_name : VGND; }\n", "no pg_type"),
            ("    bus (D) { bus_type : word; }\n", "bus at case:"),
        ];
        for (extra, expected) in cases {
            let text = format!("library (x) {{\n  cell (c) {{\n{good}{extra}  }}\n}}\n");
            let cells = read_cells(&text, "case").unwrap();
            assert_eq!(cells["c"].place, "case:2");
            match build(&cells["c"], "c") {
                Ok(cell) => {
                    assert_eq!(expected, "good");
                    assert_eq!((cell.inputs, cell.outputs), (names(&["A"]), vec![("Y".to_string(), "!A".to_string())]));
                }
                Err(error) => assert!(error.to_string().contains(expected), "{extra}: {error}"),
            }
        }
        let text = "library (x) {\n  cell (b) {\n  }\n  cell (c) {\n    pin (A) { direction : input; }\n  }\n}\n";
        assert_eq!(read_cells(text, "case").unwrap()["c"].place, "case:4");
        assert!(build(&read_cells(text, "case").unwrap()["c"], "c").unwrap_err().to_string().contains("no output"));
    }

    #[test]
    fn kit_limits_read_in_seconds() {
        let cases = [
            ("nand3_1", "sky130_fd_sc_hd__nand3", "Y", 1.4958090e-9),
            ("clkinv_8", "sky130_fd_sc_hd__clkinv", "Y", 1.4998770e-9),
            ("inv_1", "sky130_fd_sc_hd__inv", "Y", 1.4983500e-9),
            ("nand2_1", "sky130_fd_sc_hd__nand2", "Y", 1.4963760e-9),
            ("buf_1", "sky130_fd_sc_hd__buf", "X", 1.5061030e-9),
        ];
        for (short, footprint, output, limit) in cases {
            let name = format!("sky130_fd_sc_hd__{short}");
            let found = kit_limits(&tt(), &name).unwrap();
            eprintln!("{name}: footprint {}, max_transition {:?}", found.footprint, found.max_transition);
            assert_eq!(found.footprint, footprint);
            assert_eq!(found.max_transition.len(), 1);
            assert_eq!(found.max_transition[0].0, output);
            assert!((found.max_transition[0].1 - limit).abs() < 1e-18, "{name}: {:e}", found.max_transition[0].1);
        }
        assert!(kit_limits(&tt(), "sky130_fd_sc_hd__nokit_1").is_err());
    }

    #[test]
    fn missing_limits_fail() {
        let good = "    cell_footprint : \"foot\";\n    pin (A) { direction : input; max_transition : 1.5; }\n    pin (Y) { direction : output; function : \"!A\"; max_transition : 1.25; }\n";
        let cases = [
            ("time_unit : \"1ns\";", good.to_string(), "good"),
            ("time_unit : \"10ps\";", good.to_string(), "good"),
            ("time_unit : \"1ns\";", good.replace("    cell_footprint : \"foot\";\n", ""), "no cell_footprint"),
            ("time_unit : \"1ns\";", good.replace(" max_transition : 1.25;", ""), "no numeric max_transition"),
            ("time_unit : \"1ns\";", good.replace("max_transition : 1.25", "max_transition : fast"), "no numeric max_transition"),
            ("time_unit : \"1ns\";", good.replace("max_transition : 1.25", "max_transition : 0"), "not a positive"),
            ("", good.to_string(), "no time_unit"),
            ("time_unit : \"1 fortnight\";", good.to_string(), "no time_unit"),
        ];
        for (unit, body, expected) in cases {
            let text = format!("library (x) {{\n  {unit}\n  cell (c) {{\n{body}  }}\n}}\n");
            let cells = read_cells(&text, "case").unwrap();
            match limits(&cells["c"], "c") {
                Ok(found) => {
                    assert_eq!(expected, "good", "{text}");
                    let scale = if unit.contains("10ps") { 1e-11 } else { 1e-9 };
                    assert_eq!(found, KitLimits { footprint: "foot".into(), max_transition: vec![("Y".into(), 1.25 * scale)] });
                }
                Err(error) => assert!(error.to_string().contains(expected), "{text}: {error}"),
            }
        }
    }
}
