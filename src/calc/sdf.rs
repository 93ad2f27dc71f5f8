// SDF of a timed design

use super::delay::{Design, Timing};
use super::library::{Cell, Corner, Group};
use crate::model::TimingType;
use anyhow::{anyhow, bail, Result};
use std::collections::HashMap;
use std::fmt::Write;

/// Names of the six SDF values, in their order.
const SLOTS: [&str; 6] = ["01", "10", "0Z", "Z1", "1Z", "Z0"];

/// Place of an arc among the six values. OpenSTA files an arc's value by its
/// output transition: a combinational arc ends in 01 or 10, an enable arc in
/// Z1 or Z0 and a disable arc in 0Z or 1Z.
pub fn slot(timing_type: TimingType, to_rise: bool) -> usize {
    match (timing_type, to_rise) {
        (TimingType::Combinational, true) => 0,
        (TimingType::Combinational, false) => 1,
        (TimingType::ThreeStateDisable, true) => 2,
        (TimingType::ThreeStateEnable, true) => 3,
        (TimingType::ThreeStateDisable, false) => 4,
        (TimingType::ThreeStateEnable, false) => 5,
    }
}

/// An SDF identifier for a name as calc reads it from Verilog. OpenSTA names
/// an escaped instance such as `\u_a[3] ` by its text with `[`, `]`, `/` and
/// `\` escaped, and its SDF reader turns `\[` back into that escape and any
/// other escaped character into itself, so every character but a letter,
/// digit or underscore is escaped, as is a leading digit.
pub fn identifier(name: &str) -> String {
    let mut out = String::with_capacity(name.len() + 4);
    for (k, c) in name.chars().enumerate() {
        let plain = c.is_ascii_alphabetic() || c == '_' || (k > 0 && c.is_ascii_digit());
        if !plain {
            out.push('\\');
        }
        out.push(c);
    }
    out
}

fn quoted(text: &str) -> String {
    let mut out = String::from("\"");
    for c in text.chars() {
        if c == '"' || c == '\\' {
            out.push('\\');
        }
        out.push(c);
    }
    out.push('"');
    out
}

/// The condition that OpenSTA matches a group by: its `sdf_cond`, or none.
fn condition<'a>(cell: &Cell, group: &'a Group) -> Result<Option<&'a str>> {
    match (&group.when, &group.sdf_cond) {
        (_, Some(text)) if text.trim().is_empty() || text.contains(['\n', '"']) => bail!("cell {}: {} to {} has sdf_cond {text:?}, which SDF cannot carry", cell.name, group.related, group.pin),
        (_, Some(text)) => Ok(Some(text.as_str())),
        (Some(when), None) => bail!("cell {}: {} to {} has `when` {when:?} but no sdf_cond, so an SDF IOPATH would reach every group of the pins", cell.name, group.related, group.pin),
        (None, None) => Ok(None),
    }
}

fn value(delay: Option<f64>) -> String {
    match delay {
        Some(delay) => format!("({:.4})", delay * 1e12),
        None => "()".to_string(),
    }
}

/// One arc of a group with its delay, if calc timed it.
struct Entry {
    group: usize,
    from_rise: bool,
    slot: usize,
    delay: Option<f64>,
}

/// The IOPATHs of one instance, each line indented for a DELAY ABSOLUTE block.
fn iopaths(cell: &Cell, instance: &str, delays: &HashMap<(usize, bool, bool), f64>) -> Result<Vec<String>> {
    // pin pairs in the order of their first group
    let mut pairs: Vec<(&str, &str)> = Vec::new();
    for group in &cell.groups {
        let pair = (group.related.as_str(), group.pin.as_str());
        if !pairs.contains(&pair) {
            pairs.push(pair);
        }
    }

    let mut lines = Vec::new();
    for (from, to) in pairs {
        // split the groups by condition, the default last
        let mut classes: Vec<(Option<&str>, Vec<usize>)> = Vec::new();
        for (g, group) in cell.groups.iter().enumerate().filter(|(_, group)| group.related == from && group.pin == to) {
            let key = condition(cell, group)?;
            match classes.iter_mut().find(|(other, _)| *other == key) {
                Some((_, members)) => members.push(g),
                None => classes.push((key, vec![g])),
            }
        }
        classes.sort_by_key(|(key, _)| key.is_none());
        let conditional = classes.iter().any(|(key, _)| key.is_some());

        for (key, members) in &classes {
            let place = || format!("instance {instance} ({}) {from} to {to}{}", cell.name, key.map(|text| format!(" when {text}")).unwrap_or_default());

            // every arc of the class, and no two on one input edge and slot
            let mut entries: Vec<Entry> = Vec::new();
            for &g in members {
                let group = &cell.groups[g];
                for arc in group.arcs() {
                    let slot = slot(group.timing_type, arc.to_rise);
                    if let Some(other) = entries.iter().find(|entry| entry.from_rise == arc.from_rise && entry.slot == slot) {
                        bail!("{}: groups {} and {} both time {} to {} {}, and one IOPATH cannot give them apart", place(), other.group + 1, g + 1, edge_word(arc.from_rise), to, SLOTS[slot]);
                    }
                    entries.push(Entry { group: g, from_rise: arc.from_rise, slot, delay: delays.get(&(g, arc.from_rise, arc.to_rise)).copied() });
                }
            }
            if let Some(entry) = entries.iter().find(|entry| entry.delay.is_some_and(|delay| !delay.is_finite())) {
                bail!("{}: the delay of {} {from} to {to} {} is {}, not a finite number", place(), edge_word(entry.from_rise), SLOTS[entry.slot], entry.delay.unwrap_or_default());
            }

            // OpenSTA applies an edge-qualified IOPATH to every arc from that
            // edge and takes each value by the output transition, so a slot
            // that two input edges reach needs one IOPATH per input edge.
            let split = entries.iter().any(|entry| entries.iter().any(|other| other.slot == entry.slot && other.from_rise != entry.from_rise));
            let three_state = members.iter().any(|&g| cell.groups[g].timing_type != TimingType::Combinational);
            let edges: Vec<Option<bool>> = if split { vec![Some(true), Some(false)] } else { vec![None] };
            for edge in edges {
                let mut values: [Option<f64>; 6] = [None; 6];
                let mut present = [false; 6];
                for entry in entries.iter().filter(|entry| edge.is_none_or(|rise| entry.from_rise == rise)) {
                    values[entry.slot] = entry.delay;
                    present[entry.slot] = true;
                }
                if values.iter().all(Option::is_none) {
                    continue;
                }

                // The enable input never moves the output between 0 and 1, so
                // 01 and 10 repeat Z1 and Z0, which a reader that keeps only
                // rise and fall then takes as the enable delays.
                let count = if three_state {
                    if !present[0] {
                        values[0] = values[3];
                    }
                    if !present[1] {
                        values[1] = values[5];
                    }
                    6
                } else {
                    2
                };

                let source = match edge {
                    None => identifier(from),
                    Some(rise) => format!("({} {})", edge_word(rise), identifier(from)),
                };
                let numbers: Vec<String> = values[..count].iter().map(|delay| value(*delay)).collect();
                let iopath = format!("(IOPATH {source} {} {})", identifier(to), numbers.join(" "));
                lines.push(match key {
                    Some(text) => format!("(COND {text} {iopath})"),
                    None if conditional => format!("(CONDELSE {iopath})"),
                    None => iopath,
                });
            }
        }
    }
    Ok(lines)
}

fn edge_word(rise: bool) -> &'static str {
    if rise { "posedge" } else { "negedge" }
}

/// SDF 3.0 of the timed design: one CELL per instance, and in it one IOPATH
/// per arc with its rise and fall delay, in ps.
pub fn text(design: &Design, corner: &Corner, timing: &Timing) -> Result<String> {
    let mut delays: Vec<HashMap<(usize, bool, bool), f64>> = vec![HashMap::new(); design.instances.len()];
    for timed in &timing.arcs {
        delays[timed.instance].insert((timed.group, timed.arc.from_rise, timed.arc.to_rise), timed.delay);
    }

    let mut out = String::new();
    out.push_str("(DELAYFILE\n");
    writeln!(out, "  (SDFVERSION \"3.0\")").unwrap();
    writeln!(out, "  (DESIGN {})", quoted(&design.module)).unwrap();
    writeln!(out, "  (PROGRAM \"jostle calc\")").unwrap();
    writeln!(out, "  (VERSION {})", quoted(env!("CARGO_PKG_VERSION"))).unwrap();
    writeln!(out, "  (DIVIDER /)").unwrap();
    writeln!(out, "  (TIMESCALE 1ps)").unwrap();
    for (k, instance) in design.instances.iter().enumerate() {
        let cell = corner.cells.get(&instance.cell).ok_or_else(|| anyhow!("cell {} of instance {} is not in the corner", instance.cell, instance.name))?;
        let lines = iopaths(cell, &instance.name, &delays[k])?;
        if lines.is_empty() {
            continue;
        }
        out.push_str("  (CELL\n");
        writeln!(out, "    (CELLTYPE {})", quoted(&instance.cell)).unwrap();
        writeln!(out, "    (INSTANCE {})", identifier(&instance.name)).unwrap();
        out.push_str("    (DELAY\n      (ABSOLUTE\n");
        for line in lines {
            writeln!(out, "        {line}").unwrap();
        }
        out.push_str("      )\n    )\n  )\n");
    }
    out.push_str(")\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::calc::delay::{build, time, Settings};
    use crate::calc::library::{read_corner, Tables};
    use crate::calc::verilog::parse;
    use crate::model::Sense;
    use std::path::Path;

    fn tables() -> Option<Tables> {
        Some(Tables { slew: vec![10e-12, 20e-12], load: vec![1e-15, 2e-15], values: vec![vec![vec![0.0; 2]; 2]] })
    }

    fn group(related: &str, pin: &str, timing_type: TimingType, sense: Sense, when: Option<&str>) -> Group {
        Group {
            related: related.into(),
            pin: pin.into(),
            timing_type,
            sense,
            when: when.map(String::from),
            sdf_cond: when.map(String::from),
            cell_rise: tables(),
            cell_fall: tables(),
            rise_transition: tables(),
            fall_transition: tables(),
        }
    }

    fn cell(groups: Vec<Group>) -> Cell {
        Cell { name: "nokit_cell".into(), inputs: Vec::new(), outputs: Vec::new(), three_state: Default::default(), capacitance: Default::default(), groups }
    }

    /// Every arc its own delay: 100 (group + 1) + 10 (input rises) + (output rises) ps.
    fn delays(cell: &Cell) -> HashMap<(usize, bool, bool), f64> {
        let mut out = HashMap::new();
        for (g, group) in cell.groups.iter().enumerate() {
            for arc in group.arcs() {
                let ps = 100.0 * (g + 1) as f64 + 10.0 * arc.from_rise as u8 as f64 + arc.to_rise as u8 as f64;
                out.insert((g, arc.from_rise, arc.to_rise), ps * 1e-12);
            }
        }
        out
    }

    fn lines(cell: &Cell) -> Vec<String> {
        let found = iopaths(cell, "u1", &delays(cell)).unwrap();
        for line in &found {
            println!("{line}");
        }
        found
    }

    use TimingType::{Combinational, ThreeStateDisable, ThreeStateEnable};

    #[test]
    fn escaped_names_keep_only_letters_digits_and_underscores_bare() {
        assert_eq!(identifier("_0_"), "_0_");
        assert_eq!(identifier("u_a[3]"), "u_a\\[3\\]");
        assert_eq!(identifier("u0.drive"), "u0\\.drive");
        assert_eq!(identifier("a/b\\c"), "a\\/b\\\\c");
        assert_eq!(identifier("$abc$12"), "\\$abc\\$12");
        assert_eq!(identifier("3x"), "\\3x");
        assert_eq!(quoted("a\"b"), "\"a\\\"b\"");
    }

    #[test]
    fn conditional_groups_get_cond_and_the_default_condelse() {
        // the default group first in the library still comes last
        let groups = vec![
            group("CLK", "OUT", Combinational, Sense::PositiveUnate, None),
            group("CLK", "OUT", Combinational, Sense::PositiveUnate, Some("IN0&!IN1")),
            group("CLK", "OUT", Combinational, Sense::PositiveUnate, Some("IN0&IN1")),
            group("IN0", "OUT", Combinational, Sense::PositiveUnate, Some("CLK&!IN1")),
        ];
        assert_eq!(
            lines(&cell(groups)),
            vec![
                "(COND IN0&!IN1 (IOPATH CLK OUT (211.0000) (200.0000)))",
                "(COND IN0&IN1 (IOPATH CLK OUT (311.0000) (300.0000)))",
                "(CONDELSE (IOPATH CLK OUT (111.0000) (100.0000)))",
                "(COND CLK&!IN1 (IOPATH IN0 OUT (411.0000) (400.0000)))",
            ]
        );

        // with no conditional group beside it, the default is a plain IOPATH
        let plain = vec![group("A", "Y", Combinational, Sense::NegativeUnate, None)];
        assert_eq!(lines(&cell(plain)), vec!["(IOPATH A Y (101.0000) (110.0000))"]);
    }

    #[test]
    fn the_enable_input_gets_six_values_from_its_enable_and_disable_groups() {
        let groups = vec![
            group("A", "Z", Combinational, Sense::PositiveUnate, None),
            group("TE_B", "Z", ThreeStateEnable, Sense::NegativeUnate, None),
            group("TE_B", "Z", ThreeStateDisable, Sense::PositiveUnate, None),
        ];
        // enable from TE_B falling: Z1 201, Z0 200; disable from TE_B rising: 0Z 311, 1Z 310
        assert_eq!(
            lines(&cell(groups)),
            vec!["(IOPATH A Z (111.0000) (100.0000))", "(IOPATH TE_B Z (201.0000) (200.0000) (311.0000) (201.0000) (310.0000) (200.0000))"]
        );
    }

    #[test]
    fn a_non_unate_arc_gets_one_iopath_per_input_edge() {
        let alone = vec![group("A", "Y", Combinational, Sense::NonUnate, None)];
        assert_eq!(lines(&cell(alone)), vec!["(IOPATH (posedge A) Y (111.0000) (110.0000))", "(IOPATH (negedge A) Y (101.0000) (100.0000))"]);

        // mux2i_1 S to Y: the rise value of posedge comes from the positive group, its fall value from the negative one
        let mux = vec![
            group("S", "Y", Combinational, Sense::PositiveUnate, Some("A0&!A1")),
            group("S", "Y", Combinational, Sense::NegativeUnate, Some("!A0&A1")),
            group("S", "Y", Combinational, Sense::PositiveUnate, None),
            group("S", "Y", Combinational, Sense::NegativeUnate, None),
        ];
        assert_eq!(
            lines(&cell(mux)),
            vec![
                "(COND A0&!A1 (IOPATH S Y (111.0000) (100.0000)))",
                "(COND !A0&A1 (IOPATH S Y (201.0000) (210.0000)))",
                "(CONDELSE (IOPATH (posedge S) Y (311.0000) (410.0000)))",
                "(CONDELSE (IOPATH (negedge S) Y (401.0000) (300.0000)))",
            ]
        );
    }

    #[test]
    fn an_untimed_arc_is_left_empty_and_an_untimed_path_out() {
        let one = cell(vec![group("A", "Y", Combinational, Sense::NegativeUnate, None), group("B", "Y", Combinational, Sense::NegativeUnate, None)]);
        let mut some = delays(&one);
        some.remove(&(0, true, false));
        some.retain(|(g, _, _), _| *g == 0);
        assert_eq!(iopaths(&one, "u1", &some).unwrap(), vec!["(IOPATH A Y (101.0000) ())"]);
    }

    #[test]
    fn a_value_that_is_not_finite_fails() {
        let one = cell(vec![group("A", "Y", Combinational, Sense::NegativeUnate, None)]);
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut some = delays(&one);
            some.insert((0, false, true), bad);
            let message = iopaths(&one, "u1", &some).unwrap_err().to_string();
            assert!(message.contains("instance u1 (nokit_cell) A to Y") && message.contains("not a finite number"), "{message}");
        }
    }

    #[test]
    fn groups_that_sdf_cannot_tell_apart_fail() {
        let mut unnamed = group("S", "Y", Combinational, Sense::PositiveUnate, Some("A0"));
        unnamed.sdf_cond = None;
        let message = iopaths(&cell(vec![unnamed]), "u1", &HashMap::new()).unwrap_err().to_string();
        assert!(message.contains("no sdf_cond"), "{message}");

        let twice = cell(vec![group("A", "Y", Combinational, Sense::PositiveUnate, None), group("A", "Y", Combinational, Sense::PositiveUnate, None)]);
        let message = iopaths(&twice, "u1", &delays(&twice)).unwrap_err().to_string();
        assert!(message.contains("groups 1 and 2"), "{message}");
    }

    fn timed(shift: f64) -> (Design, Corner, Timing) {
        let text = "module t(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire \\n.x ;\n  sky130_fd_sc_hd__inv_1 \\u0.drive  (.A(a), .Y(\\n.x ));\n  sky130_fd_sc_hd__nand2_1 \\u_a[3]  (.A(\\n.x ), .B(b), .Y(y));\nendmodule\n";
        let corner = read_corner(Path::new("lib"), "tt").unwrap();
        let design = build(&parse(text, "t.v").unwrap(), &corner).unwrap();
        let timing = time(&design, &corner, &vec![shift; design.instances.len()], &Settings { port_load: 5e-15, input_slew: 20e-12 }).unwrap();
        (design, corner, timing)
    }

    #[test]
    fn a_design_with_a_delay_that_is_not_finite_gives_no_text() {
        let (design, corner, mut timing) = timed(0.035);
        let last = timing.arcs.len() - 1;
        timing.arcs[last].delay = f64::NAN;
        let message = super::text(&design, &corner, &timing).unwrap_err().to_string();
        assert!(message.contains("instance u_a[3] (sky130_fd_sc_hd__nand2_1)") && message.contains("NaN, not a finite number"), "{message}");
    }

    #[test]
    fn a_design_is_written_whole_with_its_header() {
        let (design, corner, timing) = timed(0.035);
        let sdf = super::text(&design, &corner, &timing).unwrap();
        println!("{sdf}");
        for expected in ["(SDFVERSION \"3.0\")", "(DESIGN \"t\")", "(DIVIDER /)", "(TIMESCALE 1ps)", "(CELLTYPE \"sky130_fd_sc_hd__nand2_1\")", "(INSTANCE u_a\\[3\\])", "(INSTANCE u0\\.drive)"] {
            assert!(sdf.contains(expected), "no {expected}");
        }
        assert_eq!(sdf.matches("(CELL\n").count(), 2);
        assert_eq!(sdf.matches("(IOPATH").count(), 3);
        let first = &timing.arcs[0];
        assert!(sdf.contains(&format!("{:.4}", first.delay * 1e12)));
        assert!(sdf.starts_with("(DELAYFILE\n") && sdf.ends_with(")\n"));
        assert_eq!(sdf.matches('(').count(), sdf.matches(')').count());
    }
}
