// Unseen-point check of written libraries

use crate::char::{bench, cell, function, grid, measure};
use crate::kit::Corner;
use crate::liberty::tables::{ArcTables, Library};
use crate::liberty::verilog::parse_function;
use crate::model::Table;
use anyhow::{anyhow, bail, Context, Result};
use measure::{Edges, Point};
use std::collections::BTreeMap;
use std::path::Path;

/// Bound on aged minus fresh delay at an unseen point.
pub const DIFFERENCE_GATE_S: f64 = grid::DIFFERENCE_GATE_S;

/// Unseen points are kept this far, relatively, from every grid line.
pub const CLEARANCE: f64 = 0.02;

/// splitmix64: a small fixed-seed generator, so that the points never change.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64, name: &str) -> Draw {
        let mut state = seed;
        for byte in name.bytes() {
            state = (state ^ byte as u64).wrapping_mul(0x100_0000_01b3);
        }
        Draw(state)
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        (z >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// Whether `x` lies at least the clearance away from every line of `index`,
/// relative to the line (or to the span, for an index that starts at 0).
pub fn clear(x: f64, index: &[f64]) -> bool {
    let span = index.last().copied().unwrap_or(0.0) - index.first().copied().unwrap_or(0.0);
    index.iter().all(|&line| {
        let scale = if line > 0.0 { line } else { span };
        (x - line).abs() >= CLEARANCE * scale
    })
}

/// Draw `count` points uniform in log slew, log load and shift, clear of every grid line.
pub fn points(draw: &mut Draw, slews: &[f64], loads: &[f64], shifts: &[f64], count: usize) -> Result<Vec<Point>> {
    let (s0, s1) = (slews[0].ln(), slews[slews.len() - 1].ln());
    let (l0, l1) = (loads[0].ln(), loads[loads.len() - 1].ln());
    let (d0, d1) = (shifts[0], shifts[shifts.len() - 1]);
    let mut out = Vec::new();
    for _ in 0..count * 1000 {
        if out.len() == count {
            return Ok(out);
        }
        let point = Point {
            slew: (s0 + (s1 - s0) * draw.next()).exp(),
            load: (l0 + (l1 - l0) * draw.next()).exp(),
            shift: d0 + (d1 - d0) * draw.next(),
        };
        if clear(point.slew, slews) && clear(point.load, loads) && clear(point.shift, shifts) {
            out.push(point);
        }
    }
    bail!("no {count} points clear of the grid lines in 1000 draws each")
}

/// Table value at a point: bilinear at each shift, quadratic in the shift.
pub fn predict(tables: &[&Table], shifts: &[f64], point: &Point) -> Result<f64> {
    let at: Vec<f64> = tables.iter().map(|t| grid::bilinear(&t.slew, &t.load, &t.values, point.slew, point.load)).collect::<Result<_>>()?;
    grid::quadratic(shifts, &at, point.shift)
}

/// One compared point of one arc and edge.
#[derive(Clone, Debug)]
pub struct Compared {
    pub name: String,
    pub point: Point,
    pub table_delay: f64,
    pub run_delay: f64,
    pub table_slew: f64,
    pub run_slew: f64,
    /// aged minus fresh delay, table less run
    pub difference: f64,
}

impl Compared {
    pub fn delay_error(&self) -> f64 {
        self.table_delay - self.run_delay
    }

    pub fn slew_error(&self) -> f64 {
        self.table_slew - self.run_slew
    }

    pub fn misses(&self) -> Vec<String> {
        let mut out = Vec::new();
        if self.delay_error().abs() > grid::bound(self.run_delay) {
            out.push(format!("delay {:+.2} ps ({:+.1}%)", self.delay_error() * 1e12, 100.0 * self.delay_error() / self.run_delay));
        }
        if self.slew_error().abs() > grid::bound(self.run_slew) {
            out.push(format!("slew {:+.2} ps ({:+.1}%)", self.slew_error() * 1e12, 100.0 * self.slew_error() / self.run_slew));
        }
        if self.difference.abs() > DIFFERENCE_GATE_S {
            out.push(format!("aged minus fresh delay {:+.2} ps", self.difference * 1e12));
        }
        out
    }
}

/// The worst of the compared points by a figure, as (index, |value|).
pub fn worst(compared: &[Compared], figure: fn(&Compared) -> f64) -> Option<(usize, f64)> {
    compared.iter().enumerate().map(|(k, c)| (k, figure(c).abs())).fold(None, |best, (k, value)| match best {
        Some((_, top)) if top >= value => best,
        _ => Some((k, value)),
    })
}

/// Compare `count` unseen points of every arc of the libraries at `shifts` with
/// direct aged runs. Returns every compared point; a failed run is an error.
pub fn check(libraries: &[(f64, Library)], corner: &Corner, count: usize, seed: u64, run_root: &Path) -> Result<Vec<Compared>> {
    let shifts: Vec<f64> = libraries.iter().map(|(shift, _)| *shift).collect();
    if shifts.len() < 3 || shifts[0] != 0.0 {
        bail!("the check needs the fresh library and at least two aged ones");
    }
    let (_, fresh) = &libraries[0];
    let mut compared = Vec::new();
    let mut benches: BTreeMap<String, measure::Bench> = BTreeMap::new();
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (index, arc) in fresh.arcs.iter().enumerate() {
        let name = format!("{}/{}-{}{}", arc.cell, arc.related, arc.pin, arc.when.as_ref().map(|w| format!("/{w}")).unwrap_or_default());
        let same: Vec<&ArcTables> = libraries
            .iter()
            .map(|(shift, library)| {
                library
                    .arcs
                    .iter()
                    .find(|other| other.cell == arc.cell && other.related == arc.related && other.pin == arc.pin && other.when == arc.when)
                    .ok_or_else(|| anyhow!("{name} is missing from the library at {:.0} mV", shift * 1e3))
            })
            .collect::<Result<_>>()?;
        if same.iter().any(|other| other.cell_rise.slew != arc.cell_rise.slew || other.cell_rise.load != arc.cell_rise.load) {
            bail!("{name}: the libraries do not share one index");
        }
        let mut draw = Draw::new(seed, &name);
        let drawn = points(&mut draw, &arc.cell_rise.slew, &arc.cell_rise.load, &shifts, count)?;

        // side states from the function, or the one that `when` names
        let function = fresh.functions.get(&(arc.cell.clone(), arc.pin.clone())).ok_or_else(|| anyhow!("{name}: no function"))?;
        let inputs = fresh.inputs.get(&arc.cell).ok_or_else(|| anyhow!("{name}: no inputs"))?;
        let mut states = function::side_states(&parse_function(function)?, inputs, &arc.related)?;
        if let Some(when) = &arc.when {
            states.retain(|state| &state.when() == when);
        }
        if states.is_empty() {
            bail!("{name}: no side state makes the arc");
        }
        if !benches.contains_key(&arc.cell) {
            benches.insert(arc.cell.clone(), bench(&cell::named(&arc.cell, corner)?.subckt, corner, run_root)?);
        }
        let bench = &benches[&arc.cell];
        let runs: Vec<Point> = drawn.iter().flat_map(|p| [*p, Point { shift: 0.0, ..*p }]).collect();
        for (state_index, state) in states.iter().enumerate() {
            jobs.push(bench.arc_deck(&arc.related, &arc.pin, &state.levels, state.positive, &runs)?);
            owners.push((index, name.clone(), state_index, state.positive, drawn.clone(), same.clone()));
        }
    }
    let outputs = measure::run_all(&jobs, &benches.values().next().map(|b| b.model_key.clone()).unwrap_or_default(), run_root, "unseen points")?;

    // slowest side state of each arc and point
    let mut slowest: BTreeMap<usize, Vec<(Edges, Edges)>> = BTreeMap::new();
    let mut meta = BTreeMap::new();
    for ((index, name, _, positive, drawn, same), stdout) in owners.into_iter().zip(outputs) {
        let bench = &benches[&fresh.arcs[index].cell];
        let edges = bench.arc_results(&stdout, positive, drawn.len() * 2).with_context(|| name.clone())?;
        let pairs: Vec<(Edges, Edges)> = edges.chunks(2).map(|pair| (pair[0], pair[1])).collect();
        let entry = slowest.entry(index).or_insert_with(|| pairs.clone());
        for (kept, new) in entry.iter_mut().zip(&pairs) {
            if new.0.rise_delay > kept.0.rise_delay {
                kept.0.rise_delay = new.0.rise_delay;
                kept.0.rise_slew = new.0.rise_slew;
                kept.1.rise_delay = new.1.rise_delay;
            }
            if new.0.fall_delay > kept.0.fall_delay {
                kept.0.fall_delay = new.0.fall_delay;
                kept.0.fall_slew = new.0.fall_slew;
                kept.1.fall_delay = new.1.fall_delay;
            }
        }
        meta.insert(index, (name, drawn, same));
    }
    for (index, pairs) in slowest {
        let (name, drawn, same) = &meta[&index];
        for (point, (aged, fresh_run)) in drawn.iter().zip(pairs) {
            for rise in [true, false] {
                let pick = |arc: &ArcTables, delay: bool| -> Table {
                    match (rise, delay) {
                        (true, true) => arc.cell_rise.clone(),
                        (false, true) => arc.cell_fall.clone(),
                        (true, false) => arc.rise_transition.clone(),
                        (false, false) => arc.fall_transition.clone(),
                    }
                };
                let delays: Vec<Table> = same.iter().map(|arc| pick(arc, true)).collect();
                let slews: Vec<Table> = same.iter().map(|arc| pick(arc, false)).collect();
                let table_delay = predict(&delays.iter().collect::<Vec<_>>(), &shifts, point)?;
                let table_slew = predict(&slews.iter().collect::<Vec<_>>(), &shifts, point)?;
                let table_fresh = grid::bilinear(&delays[0].slew, &delays[0].load, &delays[0].values, point.slew, point.load)?;
                let (run_delay, run_slew, run_fresh) = if rise {
                    (aged.rise_delay, aged.rise_slew, fresh_run.rise_delay)
                } else {
                    (aged.fall_delay, aged.fall_slew, fresh_run.fall_delay)
                };
                compared.push(Compared {
                    name: format!("{name}/{}", if rise { "rise" } else { "fall" }),
                    point: *point,
                    table_delay,
                    run_delay,
                    table_slew,
                    run_slew,
                    difference: (table_delay - table_fresh) - (run_delay - run_fresh),
                });
            }
        }
    }
    Ok(compared)
}

/// A short Markdown report of the compared points, worst first by arc.
pub fn report(compared: &[Compared], command: &str) -> String {
    let mut text = format!(
        "# Unseen points\n\nGenerated by `{command}`. Each row is one arc and output edge of the written libraries, compared at fixed-seed points at least 2% from every grid line and shift, against direct aged ngspice runs. The bound is 5% or 2 ps for delay and slew, and 1 ps for aged minus fresh delay.\n\n| arc | points | worst delay error | worst slew error | worst aged minus fresh | misses |\n|---|---|---|---|---|---|\n"
    );
    let mut names: Vec<&String> = Vec::new();
    for c in compared {
        if !names.contains(&&c.name) {
            names.push(&c.name);
        }
    }
    for name in names {
        let rows: Vec<Compared> = compared.iter().filter(|c| &c.name == name).cloned().collect();
        let cell = |figure: fn(&Compared) -> f64, relative: fn(&Compared) -> f64| match worst(&rows, figure) {
            Some((k, value)) => format!("{:.2} ps ({:.2}%)", value * 1e12, 100.0 * value / relative(&rows[k]).abs()),
            None => "none".into(),
        };
        let difference = worst(&rows, |c| c.difference).map(|(_, v)| format!("{:.2} ps", v * 1e12)).unwrap_or_default();
        let misses: usize = rows.iter().filter(|c| !c.misses().is_empty()).count();
        text += &format!(
            "| {name} | {} | {} | {} | {difference} | {misses} |\n",
            rows.len(),
            cell(|c| c.delay_error(), |c| c.run_delay),
            cell(|c| c.slew_error(), |c| c.run_slew)
        );
    }
    let failed: Vec<&Compared> = compared.iter().filter(|c| !c.misses().is_empty()).collect();
    if failed.is_empty() {
        text += "\nEvery point holds its bound.\n";
    } else {
        text += "\n## Misses\n\n";
        for c in failed {
            text += &format!(
                "- {} at {:.4} ns, {:.5} pF, {:.1} mV: {}\n",
                c.name,
                c.point.slew * 1e9,
                c.point.load * 1e12,
                c.point.shift * 1e3,
                c.misses().join(", ")
            );
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn compared(delay_error: f64, slew_error: f64, difference: f64) -> Compared {
        Compared {
            name: "cell/A-Y/rise".into(),
            point: Point { slew: 1e-10, load: 1e-14, shift: 0.03 },
            table_delay: 100e-12 + delay_error,
            run_delay: 100e-12,
            table_slew: 20e-12 + slew_error,
            run_slew: 20e-12,
            difference,
        }
    }

    #[test]
    fn bounds_hold_just_inside_and_fail_just_past() {
        assert!(compared(4.99e-12, 1.99e-12, 0.99e-12).misses().is_empty());
        assert_eq!(compared(5.01e-12, 0.0, 0.0).misses().len(), 1);
        assert_eq!(compared(-5.01e-12, 0.0, 0.0).misses().len(), 1);
        assert_eq!(compared(0.0, 2.01e-12, 0.0).misses().len(), 1);
        assert_eq!(compared(0.0, 0.0, -1.01e-12).misses().len(), 1);
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = compared(1e-12, 0.0, 0.0);
        let large = compared(-3e-12, 0.0, 0.0);
        assert_eq!(worst(&[small.clone(), large.clone()], |c| c.delay_error()).map(|(k, _)| k), Some(1));
        assert_eq!(worst(&[large, small], |c| c.delay_error()).map(|(k, _)| k), Some(0));
        assert_eq!(worst(&[], |c| c.delay_error()), None);
    }

    #[test]
    fn draws_are_fixed_and_clear_of_the_grid() {
        let slews = [1e-11, 1e-10, 1e-9];
        let loads = [1e-15, 1e-14, 1e-13];
        let shifts = [0.0, 0.02, 0.05, 0.08];
        let first = points(&mut Draw::new(1, "arc"), &slews, &loads, &shifts, 8).unwrap();
        let again = points(&mut Draw::new(1, "arc"), &slews, &loads, &shifts, 8).unwrap();
        assert_eq!(first, again);
        assert_ne!(first, points(&mut Draw::new(1, "other arc"), &slews, &loads, &shifts, 8).unwrap());
        for p in &first {
            assert!(p.slew > 1e-11 && p.slew < 1e-9 && p.load > 1e-15 && p.load < 1e-13 && p.shift > 0.0 && p.shift < 0.08);
            assert!(clear(p.slew, &slews) && clear(p.load, &loads) && clear(p.shift, &shifts));
        }
        // the clearance is 2%, relative to the line, or to the span at a line of 0
        assert!(clear(1.0205e-10, &slews) && !clear(1.0195e-10, &slews));
        assert!(clear(0.0017, &shifts) && !clear(0.0015, &shifts));
    }

    #[test]
    fn prediction_is_quadratic_in_shift_and_bilinear_in_slew_and_load() {
        // corners all differ; value = (1 + s + 2 l + 3 s l) * (1 + 4 x + 5 x^2)
        let slews = vec![0.0, 1.0, 3.0];
        let loads = vec![0.0, 2.0];
        let shifts = [0.0, 0.02, 0.05, 0.08];
        let tables: Vec<Table> = shifts
            .iter()
            .map(|&x| Table {
                slew: slews.clone(),
                load: loads.clone(),
                values: slews.iter().map(|&s| loads.iter().map(|&l| (1.0 + s + 2.0 * l + 3.0 * s * l) * (1.0 + 4.0 * x + 5.0 * x * x)).collect()).collect(),
            })
            .collect();
        let point = Point { slew: 2.2, load: 1.3, shift: 0.066 };
        let expected = (1.0 + 2.2 + 2.6 + 3.0 * 2.2 * 1.3) * (1.0 + 4.0 * 0.066 + 5.0 * 0.066 * 0.066);
        let found = predict(&tables.iter().collect::<Vec<_>>(), &shifts, &point).unwrap();
        assert!((found - expected).abs() < 1e-12, "{found} {expected}");
    }

}
