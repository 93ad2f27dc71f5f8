// Table entries across the shifts of a corner

use crate::char::grid;
use crate::liberty::tables::{ArcTables, Library};
use crate::model::Table;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Lines of a failure listed in full before the rest are counted.
pub const LISTED: usize = 20;

const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

fn table<'a>(arc: &'a ArcTables, name: &str) -> Option<&'a Table> {
    match name {
        "cell_rise" => arc.cell_rise.as_ref(),
        "cell_fall" => arc.cell_fall.as_ref(),
        "rise_transition" => arc.rise_transition.as_ref(),
        _ => arc.fall_transition.as_ref(),
    }
}

/// What tells the groups of one cell apart. Two groups of one pin pair can
/// differ by their sense alone, so the sense is part of it.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Key {
    cell: String,
    related: String,
    pin: String,
    timing_type: &'static str,
    when: Option<String>,
    sense: &'static str,
}

impl Key {
    fn of(arc: &ArcTables) -> Key {
        Key {
            cell: arc.cell.clone(),
            related: arc.related.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.liberty(),
            when: arc.when.clone(),
            sense: arc.sense.liberty(),
        }
    }

    fn name(&self) -> String {
        let when = self.when.as_ref().map(|when| format!(", when {when}")).unwrap_or_default();
        format!("{} {} to {} ({}{when}, {})", self.cell, self.related, self.pin, self.timing_type, self.sense)
    }
}

/// One table entry against the quadratic through the same entry at the other
/// three shifts. Positions count from 1.
#[derive(Clone, Debug)]
pub struct Entry {
    pub file: String,
    pub group: String,
    pub table: &'static str,
    pub slew: (usize, f64),
    pub load: (usize, f64),
    pub size: (usize, usize),
    pub value: f64,
    pub quadratic: f64,
    pub bound: f64,
}

impl Entry {
    pub fn ratio(&self) -> f64 {
        (self.value - self.quadratic).abs() / self.bound
    }

    pub fn place(&self) -> String {
        format!(
            "{} {} {} at slew {} of {} ({:.4} ns) and load {} of {} ({:.5} pF)",
            self.file,
            self.group,
            self.table,
            self.slew.0,
            self.size.0,
            self.slew.1 * 1e9,
            self.load.0,
            self.size.1,
            self.load.1 * 1e12
        )
    }

    pub fn describe(&self) -> String {
        format!(
            "{}: entry {:.3} ps, quadratic {:.3} ps, off by {:+.3} ps against a bound of {:.3} ps",
            self.place(),
            self.value * 1e12,
            self.quadratic * 1e12,
            (self.value - self.quadratic) * 1e12,
            self.bound * 1e12
        )
    }
}

/// Entries checked and the one nearest its bound.
#[derive(Clone, Debug)]
pub struct Summary {
    pub checked: usize,
    pub worst: Entry,
}

/// The Lagrange quadratic through three points, taken at `x` (inside or outside them).
pub fn through(xs: [f64; 3], ys: [f64; 3], x: f64) -> f64 {
    (0..3)
        .map(|k| {
            let weight: f64 = (0..3).filter(|&m| m != k).map(|m| (x - xs[m]) / (xs[k] - xs[m])).product();
            weight * ys[k]
        })
        .sum()
}

fn first_lines(lines: &[String]) -> String {
    let mut text = lines.iter().take(LISTED).cloned().collect::<Vec<_>>().join("\n  ");
    if lines.len() > LISTED {
        text += &format!("\n  and {} more", lines.len() - LISTED);
    }
    text
}

fn shape_problem(table: &Table) -> Option<String> {
    if table.slew.is_empty() || table.load.is_empty() {
        return Some(format!("has a {} x {} index", table.slew.len(), table.load.len()));
    }
    if table.values.len() != table.slew.len() || table.values.iter().any(|row| row.len() != table.load.len()) {
        let rows: Vec<String> = table.values.iter().map(|row| row.len().to_string()).collect();
        return Some(format!("holds rows of {} values for a {} x {} index", rows.join(", "), table.slew.len(), table.load.len()));
    }
    None
}

/// Check every entry of every delay and slew table of every group at every
/// shift against the quadratic through the same entry at the other three,
/// within the unseen bound taken at the quadratic. The four libraries must
/// hold the same groups, each table on one index at every shift. Any miss or
/// problem fails, and every one is listed (the first `LISTED` and a count).
pub fn check(libraries: &[(&Path, &Library)], shifts: &[f64]) -> Result<Summary> {
    if libraries.len() != 4 || shifts.len() != 4 {
        bail!("the entry check needs four libraries at four shifts, not {} libraries at {} shifts", libraries.len(), shifts.len());
    }
    let distinct = (0..4).all(|a| shifts[a].is_finite() && (0..a).all(|b| shifts[a] != shifts[b]));
    if !distinct {
        bail!("the entry check needs four distinct shifts, not {shifts:?}");
    }
    let files: Vec<String> = libraries.iter().map(|(path, _)| path.display().to_string()).collect();

    // index the groups of each library, in the order they are first met
    let mut problems = Vec::new();
    let mut order: Vec<Key> = Vec::new();
    let mut seen = BTreeSet::new();
    let mut groups: Vec<BTreeMap<Key, &ArcTables>> = Vec::new();
    for ((_, library), file) in libraries.iter().zip(&files) {
        let mut held = BTreeMap::new();
        for arc in &library.arcs {
            let key = Key::of(arc);
            if held.insert(key.clone(), arc).is_some() {
                problems.push(format!("{file} holds {} twice", key.name()));
            }
            if seen.insert(key.clone()) {
                order.push(key);
            }
        }
        groups.push(held);
    }

    let mut checked = 0;
    let mut worst: Option<Entry> = None;
    let mut misses = Vec::new();
    for key in &order {
        let name = key.name();
        let Some(same) = groups.iter().map(|held| held.get(key).copied()).collect::<Option<Vec<&ArcTables>>>() else {
            let holder = groups.iter().position(|held| held.contains_key(key)).unwrap_or(0);
            for (held, file) in groups.iter().zip(&files) {
                if !held.contains_key(key) {
                    problems.push(format!("{file} lacks the group {name}, which {} holds", files[holder]));
                }
            }
            continue;
        };

        for kind in TABLES {
            let found: Vec<Option<&Table>> = same.iter().map(|arc| table(arc, kind)).collect();
            if found.iter().all(Option::is_none) {
                continue;
            }
            let Some(tables) = found.iter().copied().collect::<Option<Vec<&Table>>>() else {
                let holder = found.iter().position(Option::is_some).unwrap_or(0);
                for (table, file) in found.iter().zip(&files) {
                    if table.is_none() {
                        problems.push(format!("{file} lacks the {kind} table of {name}, which {} holds", files[holder]));
                    }
                }
                continue;
            };

            // check the shape and the index before any entry
            let shapes: Vec<String> = tables.iter().zip(&files).filter_map(|(table, file)| shape_problem(table).map(|problem| format!("{file}: the {kind} table of {name} {problem}"))).collect();
            if !shapes.is_empty() {
                problems.extend(shapes);
                continue;
            }
            let first = tables[0];
            let differing: Vec<String> = tables
                .iter()
                .zip(&files)
                .skip(1)
                .filter(|(table, _)| table.slew != first.slew || table.load != first.load)
                .map(|(_, file)| format!("{file}: the {kind} table of {name} has another index than in {}", files[0]))
                .collect();
            if !differing.is_empty() {
                problems.extend(differing);
                continue;
            }

            for i in 0..first.slew.len() {
                for j in 0..first.load.len() {
                    let values: Vec<f64> = tables.iter().map(|table| table.values[i][j]).collect();
                    if values.iter().any(|value| !value.is_finite()) {
                        problems.push(format!("{name} {kind} at slew {} and load {} holds {values:?} across the shifts, not four numbers", i + 1, j + 1));
                        continue;
                    }
                    for k in 0..4 {
                        let others: Vec<usize> = (0..4).filter(|&m| m != k).collect();
                        let pick = |list: &[f64]| [list[others[0]], list[others[1]], list[others[2]]];
                        let quadratic = through(pick(shifts), pick(&values), shifts[k]);
                        let entry = Entry {
                            file: files[k].clone(),
                            group: name.clone(),
                            table: kind,
                            slew: (i + 1, first.slew[i]),
                            load: (j + 1, first.load[j]),
                            size: (first.slew.len(), first.load.len()),
                            value: values[k],
                            quadratic,
                            bound: grid::bound(quadratic),
                        };
                        checked += 1;
                        if (entry.value - entry.quadratic).abs() > entry.bound {
                            misses.push(entry.describe());
                        }
                        if worst.as_ref().is_none_or(|top| entry.ratio() > top.ratio()) {
                            worst = Some(entry);
                        }
                    }
                }
            }
        }
    }

    if !problems.is_empty() {
        bail!("the libraries of the corner do not hold the same groups and tables:\n  {}", first_lines(&problems));
    }
    let Some(worst) = worst else {
        bail!("the libraries hold no table entry to check");
    };
    if !misses.is_empty() {
        bail!(
            "{} of {checked} table entries lie further from the quadratic through the other three shifts than the unseen bound (5% or 2 ps of the quadratic):\n  {}",
            misses.len(),
            first_lines(&misses)
        );
    }
    Ok(Summary { checked, worst })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{Sense, TimingType};

    const SHIFTS: [f64; 4] = [0.0, 0.02, 0.05, 0.08];
    const FILES: [&str; 4] = ["libs/nokit_dv0mV.lib", "libs/nokit_dv20mV.lib", "libs/nokit_dv50mV.lib", "libs/nokit_dv80mV.lib"];

    /// A quadratic in the shift with its least value `floor` ps at `lowest` mV.
    fn dip(lowest: f64, floor: f64, bend: f64) -> impl Fn(f64) -> f64 {
        move |shift: f64| (floor + bend * (shift * 1e3 - lowest).powi(2)) * 1e-12
    }

    /// A 3 x 2 table whose entries all differ, `value` times a factor of the position.
    fn table(value: f64) -> Table {
        let values = (0..3).map(|i| (0..2).map(|j| value * (1.0 + 0.1 * i as f64 + 0.03 * j as f64 + 0.01 * (i * j) as f64)).collect()).collect();
        Table { slew: vec![0.01e-9, 0.1e-9, 1.5e-9], load: vec![0.5e-15, 0.02e-12], values }
    }

    fn group(related: &str, sense: Sense, value: f64) -> ArcTables {
        ArcTables {
            cell: "nokit_nand2".into(),
            related: related.into(),
            pin: "Y".into(),
            timing_type: TimingType::Combinational,
            when: None,
            sense,
            cell_rise: Some(table(value)),
            cell_fall: Some(table(0.9 * value)),
            rise_transition: Some(table(0.7 * value)),
            fall_transition: Some(table(0.6 * value)),
        }
    }

    /// Four libraries of groups A to Y and B to Y whose tables follow `curve` over the shifts.
    fn libraries(curve: impl Fn(f64) -> f64) -> Vec<Library> {
        SHIFTS
            .iter()
            .map(|&shift| Library {
                inputs: BTreeMap::from([("nokit_nand2".to_string(), vec!["A".to_string(), "B".to_string()])]),
                functions: BTreeMap::new(),
                arcs: vec![group("A", Sense::NegativeUnate, curve(shift)), group("B", Sense::NegativeUnate, 1.2 * curve(shift))],
                output_capacitance: BTreeMap::new(),
            })
            .collect()
    }

    fn run(libraries: &[Library]) -> Result<Summary> {
        let held: Vec<(&Path, &Library)> = FILES.iter().map(Path::new).zip(libraries).collect();
        check(&held, &SHIFTS)
    }

    fn error(libraries: &[Library]) -> String {
        let message = format!("{:#}", run(libraries).unwrap_err());
        println!("{message}");
        message
    }

    fn cell_rise(library: &mut Library, group: usize) -> &mut Table {
        library.arcs[group].cell_rise.as_mut().unwrap()
    }

    #[test]
    fn quadratic_goes_through_its_points_and_beyond() {
        let f = |x: f64| 3.0 - 2.0 * x + 0.5 * x * x;
        for x in [-1.0, 0.0, 0.5, 2.0, 4.0] {
            assert!((through([0.0, 1.0, 3.0], [f(0.0), f(1.0), f(3.0)], x) - f(x)).abs() < 1e-12, "{x}");
        }
    }

    #[test]
    fn an_entry_just_past_the_bound_fails_at_every_shift() {
        // each curve leaves room at the other shifts, where an edit shows up to four times larger
        let cases: [(usize, Box<dyn Fn(f64) -> f64>); 5] = [
            (0, Box::new(dip(0.0, 60.0, 0.01))),
            (1, Box::new(dip(25.0, 25.0, 0.12))),
            (2, Box::new(dip(50.0, 25.0, 0.15))),
            (3, Box::new(dip(0.0, 100.0, 0.002))),
            (0, Box::new(|shift| -dip(0.0, 60.0, 0.01)(shift))),
        ];
        for (shift, curve) in cases {
            let clean = libraries(&curve);
            let value = clean[shift].arcs[1].cell_rise.as_ref().unwrap().values[2][0];
            let bound = grid::bound(value);
            println!("{} entry {:.3} ps, bound {:.3} ps", FILES[shift], value * 1e12, bound * 1e12);
            assert!(run(&clean).unwrap().worst.ratio() < 1e-9);

            for sign in [1.0, -1.0] {
                let mut inside = libraries(&curve);
                cell_rise(&mut inside[shift], 1).values[2][0] += sign * 0.999 * bound;
                let summary = run(&inside).unwrap();
                assert_eq!(summary.checked, 2 * 4 * 6 * 4);
                let worst = &summary.worst;
                assert_eq!((worst.file.as_str(), worst.table, worst.slew.0, worst.load.0), (FILES[shift], "cell_rise", 3, 1), "{}", worst.describe());
                assert!(worst.group.contains("B to Y") && (worst.ratio() - 0.999).abs() < 1e-6, "{}", worst.describe());

                let mut past = libraries(&curve);
                cell_rise(&mut past[shift], 1).values[2][0] += sign * 1.001 * bound;
                let message = error(&past);
                assert!(message.starts_with("1 of 192 table entries lie further"), "{message}");
                let place = format!("{} nokit_nand2 B to Y (combinational, negative_unate) cell_rise at slew 3 of 3 (1.5000 ns) and load 1 of 2 (0.00050 pF): entry", FILES[shift]);
                assert!(message.contains(&place), "{message}");
            }
        }
    }

    #[test]
    fn zero_tables_and_negative_delays_pass() {
        let mut zero = libraries(|shift| -dip(0.0, 100.0, 0.002)(shift));
        for library in zero.iter_mut() {
            for arc in library.arcs.iter_mut() {
                arc.timing_type = TimingType::ThreeStateDisable;
                for slew in [arc.rise_transition.as_mut().unwrap(), arc.fall_transition.as_mut().unwrap()] {
                    slew.values = vec![vec![0.0; 2]; 3];
                }
            }
        }
        let summary = run(&zero).unwrap();
        println!("worst {:.4}: {}", summary.worst.ratio(), summary.worst.describe());
        assert_eq!(summary.checked, 192);
        assert!(summary.worst.ratio() < 1e-9);

        // a negative entry is bounded by its size
        let value = cell_rise(&mut zero[3], 0).values[1][1];
        assert!(value < -40e-12 && grid::bound(value) > 2e-12);
        cell_rise(&mut zero[3], 0).values[1][1] = value - 0.999 * grid::bound(value);
        run(&zero).unwrap();
        cell_rise(&mut zero[3], 0).values[1][1] = value - 1.001 * grid::bound(value);
        assert!(error(&zero).contains("nokit_nand2 A to Y (three_state_disable, negative_unate) cell_rise at slew 2 of 3"));
    }

    #[test]
    fn the_worst_entry_is_found_in_either_order() {
        let curve = dip(0.0, 100.0, 0.002);
        for (first, second) in [(0.3, 0.6), (0.6, 0.3)] {
            let mut edited = libraries(&curve);
            for (group, share) in [(0, first), (1, second)] {
                let table = cell_rise(&mut edited[3], group);
                let bound = grid::bound(table.values[1][1]);
                table.values[1][1] += share * bound;
            }
            let worst = run(&edited).unwrap().worst;
            println!("{first} then {second}: {:.4} at {}", worst.ratio(), worst.place());
            let group = if first > second { "A to Y" } else { "B to Y" };
            assert!(worst.group.contains(group) && worst.file == FILES[3], "{}", worst.describe());
            assert!((worst.ratio() - 0.6).abs() < 1e-6);
        }
    }

    #[test]
    fn every_miss_is_counted_and_the_first_twenty_listed() {
        let mut edited = libraries(dip(0.0, 100.0, 0.002));
        for group in 0..2 {
            for row in cell_rise(&mut edited[3], group).values.iter_mut() {
                for value in row.iter_mut() {
                    *value *= 2.0;
                }
            }
        }
        let message = error(&edited);
        let count: usize = message.split(' ').next().unwrap().parse().unwrap();
        assert!(count >= 12, "{message}");
        assert_eq!(message.lines().count(), 1 + LISTED + 1, "{message}");
        assert!(message.ends_with(&format!("and {} more", count - LISTED)), "{message}");
    }

    #[test]
    fn groups_that_differ_by_sense_alone_stay_apart() {
        // a non-unate pin pair written as one group of each sense, in either order
        let mut pair = libraries(dip(0.0, 100.0, 0.002));
        for library in pair.iter_mut() {
            library.arcs[1].related = "A".into();
            library.arcs[1].sense = Sense::PositiveUnate;
        }
        pair[2].arcs.swap(0, 1);
        run(&pair).unwrap();

        let mut lost = pair;
        lost[1].arcs.retain(|arc| arc.sense != Sense::PositiveUnate);
        let message = error(&lost);
        assert!(message.contains("libs/nokit_dv20mV.lib lacks the group nokit_nand2 A to Y (combinational, positive_unate), which libs/nokit_dv0mV.lib holds"), "{message}");
        assert!(!message.contains("negative_unate"), "{message}");
    }

    #[test]
    fn a_missing_group_or_table_a_differing_index_and_a_garbled_shape_fail() {
        let curve = dip(0.0, 100.0, 0.002);
        let mut cases: Vec<(Vec<Library>, &str)> = Vec::new();

        let mut missing = libraries(&curve);
        missing[2].arcs.remove(1);
        cases.push((missing, "libs/nokit_dv50mV.lib lacks the group nokit_nand2 B to Y (combinational, negative_unate), which libs/nokit_dv0mV.lib holds"));

        let mut when = libraries(&curve);
        when[0].arcs[0].when = Some("B".into());
        cases.push((when, "libs/nokit_dv20mV.lib lacks the group nokit_nand2 A to Y (combinational, when B, negative_unate), which libs/nokit_dv0mV.lib holds"));

        let mut table_lost = libraries(&curve);
        table_lost[3].arcs[0].fall_transition = None;
        cases.push((table_lost, "libs/nokit_dv80mV.lib lacks the fall_transition table of nokit_nand2 A to Y"));

        let mut index = libraries(&curve);
        cell_rise(&mut index[1], 0).load[1] = 0.03e-12;
        cases.push((index, "libs/nokit_dv20mV.lib: the cell_rise table of nokit_nand2 A to Y (combinational, negative_unate) has another index than in libs/nokit_dv0mV.lib"));

        let mut short = libraries(&curve);
        cell_rise(&mut short[0], 1).values[1].pop();
        cases.push((short, "libs/nokit_dv0mV.lib: the cell_rise table of nokit_nand2 B to Y (combinational, negative_unate) holds rows of 2, 1, 2 values for a 3 x 2 index"));

        let mut rows = libraries(&curve);
        rows[1].arcs[0].rise_transition.as_mut().unwrap().values.pop();
        cases.push((rows, "rise_transition table of nokit_nand2 A to Y (combinational, negative_unate) holds rows of 2, 2 values for a 3 x 2 index"));

        let mut bare = libraries(&curve);
        cell_rise(&mut bare[3], 0).slew.clear();
        cases.push((bare, "has a 0 x 2 index"));

        let mut twice = libraries(&curve);
        let copy = twice[1].arcs[0].clone();
        twice[1].arcs.push(copy);
        cases.push((twice, "libs/nokit_dv20mV.lib holds nokit_nand2 A to Y (combinational, negative_unate) twice"));

        let mut unread = libraries(&curve);
        cell_rise(&mut unread[2], 0).values[0][1] = f64::NAN;
        cases.push((unread, "cell_rise at slew 1 and load 2 holds"));

        for (broken, words) in cases {
            let message = error(&broken);
            assert!(message.contains(words), "{words}: {message}");
        }

        let clean = libraries(&curve);
        let three: Vec<(&Path, &Library)> = FILES.iter().map(Path::new).zip(&clean).take(3).collect();
        assert!(check(&three, &SHIFTS[..3]).is_err());
        let four: Vec<(&Path, &Library)> = FILES.iter().map(Path::new).zip(&clean).collect();
        assert!(check(&four, &[0.0, 0.02, 0.02, 0.08]).unwrap_err().to_string().contains("four distinct shifts"));
        let empty: Vec<Library> = libraries(&curve).into_iter().map(|library| Library { arcs: Vec::new(), ..library }).collect();
        assert!(error(&empty).contains("no table entry"));
    }

    #[test]
    fn committed_libraries_pass() {
        let paths: Vec<std::path::PathBuf> = [0, 20, 50, 80].iter().map(|millivolts| std::path::PathBuf::from(format!("lib/jostle_tt_dv{millivolts}mV.lib"))).collect();
        let libraries: Vec<Library> = paths.iter().map(|path| crate::liberty::tables::read_library(path).unwrap()).collect();
        let held: Vec<(&Path, &Library)> = paths.iter().map(|path| path.as_path()).zip(&libraries).collect();
        let summary = check(&held, &SHIFTS).unwrap();
        println!("{} entries, the worst at {:.3} of its bound: {}", summary.checked, summary.worst.ratio(), summary.worst.describe());
        assert!(summary.worst.ratio() <= 1.0);
    }
}
