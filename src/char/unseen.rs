// Unseen-point check of written libraries

use crate::char::{bench, cell, function, grid, measure};
use crate::kit::Corner;
use crate::liberty::tables::{ArcTables, Library};
use crate::liberty::verilog::parse_function;
use crate::model::Table;
use anyhow::{anyhow, bail, Context, Result};
use measure::{Edges, Point, Request};
use std::collections::BTreeMap;
use std::path::Path;

/// Bound on aged minus fresh delay at an unseen point.
pub const DIFFERENCE_GATE_S: f64 = grid::DIFFERENCE_GATE_S;

/// Cells of the index whose bend draws the band points.
pub const BAND_CELLS: usize = 3;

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

/// Cells of the index, as (slew interval, load interval), ordered by how much the
/// table bends in them, the most first: the larger of the two midpoint errors
/// of linear interpolation along each axis.
pub fn bend_cells(slews: &[f64], loads: &[f64], values: &[Vec<f64>]) -> Vec<(usize, usize)> {
    let mut cells = Vec::new();
    for i in 0..slews.len().saturating_sub(1) {
        for j in 0..loads.len().saturating_sub(1) {
            let (along_slew, along_load) = grid::curvature(slews, loads, values, i, j);
            cells.push((along_slew.max(along_load), i, j));
        }
    }
    cells.sort_by(|a, b| b.0.total_cmp(&a.0).then((a.1, a.2).cmp(&(b.1, b.2))));
    cells.into_iter().map(|(_, i, j)| (i, j)).collect()
}

/// Draw `count` points in the given cells in turn, uniform in log slew, log load
/// and shift within each, clear of every grid line.
pub fn points_in(draw: &mut Draw, slews: &[f64], loads: &[f64], shifts: &[f64], cells: &[(usize, usize)], count: usize) -> Result<Vec<Point>> {
    if cells.is_empty() {
        bail!("no cell to draw band points in");
    }
    let (d0, d1) = (shifts[0], shifts[shifts.len() - 1]);
    let mut out = Vec::new();
    for n in 0..count {
        let (i, j) = cells[n % cells.len()];
        let (s0, s1) = (slews[i].max(1e-15).ln(), slews[i + 1].ln());
        let (l0, l1) = (loads[j].max(1e-18).ln(), loads[j + 1].ln());
        let point = (0..1000).find_map(|_| {
            let point = Point {
                slew: (s0 + (s1 - s0) * draw.next()).exp(),
                load: (l0 + (l1 - l0) * draw.next()).exp(),
                shift: d0 + (d1 - d0) * draw.next(),
            };
            (clear(point.slew, slews) && clear(point.load, loads) && clear(point.shift, shifts)).then_some(point)
        });
        out.push(point.with_context(|| format!("no point clear of the grid lines in cell ({i}, {j}) in 1000 draws"))?);
    }
    Ok(out)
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

fn arc_name(arc: &ArcTables) -> String {
    format!("{}/{}-{}{}", arc.cell, arc.related, arc.pin, arc.when.as_ref().map(|w| format!("/{w}")).unwrap_or_default())
}

fn listed(names: &[String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// Check, before any run, that the libraries of a corner hold the same cells
/// and arcs, each holding every arc of every other, and that each holds the
/// cells it must (`required`, one list per library). Every shift of a corner
/// is one model, so a library that lacks what another holds is an error, and
/// so is a judged cell that is absent from all of them. `judged_by` names
/// where the required cells come from.
pub fn coverage(libraries: &[(&Path, &Library)], required: &[Vec<String>], judged_by: &str) -> Result<()> {
    if libraries.len() != required.len() {
        bail!("{} libraries but {} lists of required cells", libraries.len(), required.len());
    }
    let cells_of = |library: &Library| -> std::collections::BTreeSet<String> { library.inputs.keys().cloned().chain(library.arcs.iter().map(|arc| arc.cell.clone())).collect() };
    let arcs_of = |library: &Library| -> std::collections::BTreeSet<String> { library.arcs.iter().map(arc_name).collect() };
    let every_cell: std::collections::BTreeSet<String> = libraries.iter().flat_map(|(_, library)| cells_of(library)).collect();
    let every_arc: std::collections::BTreeSet<String> = libraries.iter().flat_map(|(_, library)| arcs_of(library)).collect();

    let mut problems = Vec::new();
    for ((path, library), required) in libraries.iter().zip(required) {
        let (cells, arcs) = (cells_of(library), arcs_of(library));

        // find what another library of the corner holds
        let absent: Vec<String> = every_cell.difference(&cells).cloned().collect();
        let lost: Vec<String> = every_arc.difference(&arcs).filter(|arc| !absent.iter().any(|cell| arc.starts_with(&format!("{cell}/")))).map(|arc| format!("arc {arc}")).collect();
        let missing: Vec<String> = absent.iter().cloned().chain(lost).collect();
        if !missing.is_empty() {
            problems.push(format!("{} lacks {}, which another library of the corner holds", path.display(), listed(&missing)));
        }

        // find the judged cells that no library holds
        let unjudged: Vec<String> = required.iter().filter(|cell| !cells.contains(*cell) && !every_cell.contains(*cell)).cloned().collect();
        if !unjudged.is_empty() {
            problems.push(format!("{} lacks {}, which {judged_by}", path.display(), listed(&unjudged)));
        }
    }
    if !problems.is_empty() {
        bail!("the libraries do not cover the corner:\n  {}", problems.join("\n  "));
    }
    Ok(())
}

/// Compare unseen points of every arc of the libraries at `shifts` with direct
/// aged runs: `count` per arc and edge, half uniform over the characterised
/// range and half in the cells where that edge's aged minus fresh delay table
/// bends most. Returns every compared point; a failed run is an error.
pub fn check(libraries: &[(f64, Library)], corner: &Corner, count: usize, seed: u64, run_root: &Path) -> Result<Vec<Compared>> {
    let shifts: Vec<f64> = libraries.iter().map(|(shift, _)| *shift).collect();
    if shifts.len() < 3 || shifts[0] != 0.0 {
        bail!("the check needs the fresh library and at least two aged ones");
    }
    if count < 2 {
        bail!("the check needs at least two points per arc and edge");
    }
    let (_, fresh) = &libraries[0];

    // points and side states of every arc
    struct Planned<'a> {
        name: String,
        same: Vec<&'a ArcTables>,
        drawn: Vec<Point>,
        states: Vec<function::SideState>,
    }
    let mut planned = Vec::new();
    for arc in &fresh.arcs {
        let name = arc_name(arc);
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
        let (slews, loads) = (&arc.cell_rise.slew, &arc.cell_rise.load);
        let mut draw = Draw::new(seed, &name);
        let uniform = count / 2;
        let mut drawn = points(&mut draw, slews, loads, &shifts, uniform)?;
        let last = same.len() - 1;
        for (aged, plain) in [(&same[last].cell_rise, &same[0].cell_rise), (&same[last].cell_fall, &same[0].cell_fall)] {
            let difference: Vec<Vec<f64>> = aged.values.iter().zip(&plain.values).map(|(aged, fresh)| aged.iter().zip(fresh).map(|(a, f)| a - f).collect()).collect();
            let cells = bend_cells(slews, loads, &difference);
            let band = &cells[..cells.len().min(BAND_CELLS)];
            drawn.extend(points_in(&mut draw, slews, loads, &shifts, band, count - uniform).with_context(|| name.clone())?);
        }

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
        planned.push(Planned { name, same, drawn, states });
    }

    // set up every cell's bench before the first run
    let cells: Vec<String> = fresh.arcs.iter().map(|arc| arc.cell.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let benches: Vec<_> = cells.iter().map(|cell| bench(&cell::named(cell, corner)?.subckt, corner, run_root)).collect::<Result<_>>()?;

    // run each cell's drives, then its points, aged and fresh in pairs
    let mut runs: Vec<Vec<Vec<Edges>>> = Vec::new();
    let mut by_arc: BTreeMap<usize, Vec<Vec<Edges>>> = BTreeMap::new();
    for (cell, bench) in cells.iter().zip(&benches) {
        let members: Vec<usize> = (0..planned.len()).filter(|&k| &fresh.arcs[k].cell == cell).collect();
        let mut requests = Vec::new();
        let mut owners = Vec::new();
        for &k in &members {
            let arc = &fresh.arcs[k];
            for state in &planned[k].states {
                let label = format!("{} {}", planned[k].name, state.when());
                requests.push(Request::probe(&arc.related, &arc.pin, &state.levels, state.positive, &arc.cell_rise.slew, &arc.cell_rise.load, shifts[shifts.len() - 1], label));
                owners.push(k);
            }
        }
        let drives = bench.drives(&requests, &format!("{cell} drive"))?;
        let mut requests = Vec::new();
        let mut index = 0;
        for &k in &members {
            let arc = &fresh.arcs[k];
            let pairs: Vec<Point> = planned[k].drawn.iter().flat_map(|p| [*p, Point { shift: 0.0, ..*p }]).collect();
            for state in &planned[k].states {
                requests.push(Request {
                    related: &arc.related,
                    pin: &arc.pin,
                    levels: &state.levels,
                    positive: state.positive,
                    drive: drives[index],
                    points: pairs.clone(),
                    label: format!("{} {}", planned[k].name, state.when()),
                });
                index += 1;
            }
        }
        let measured = bench.run_requests(&requests, &format!("{cell} unseen points"))?;
        for (edges, k) in measured.into_iter().zip(&owners) {
            by_arc.entry(*k).or_default().push(edges);
        }
    }
    runs.extend((0..planned.len()).map(|k| by_arc.remove(&k).unwrap_or_default()));

    // slowest side state of each point and edge
    let mut compared = Vec::new();
    for (plan, state_runs) in planned.iter().zip(runs) {
        let mut slowest: Vec<(Edges, Edges)> = state_runs.first().context("an arc has no runs")?.chunks(2).map(|pair| (pair[0], pair[1])).collect();
        for edges in state_runs.iter().skip(1) {
            for (kept, new) in slowest.iter_mut().zip(edges.chunks(2)) {
                if new[0].rise_delay > kept.0.rise_delay {
                    kept.0.rise_delay = new[0].rise_delay;
                    kept.0.rise_slew = new[0].rise_slew;
                    kept.1.rise_delay = new[1].rise_delay;
                }
                if new[0].fall_delay > kept.0.fall_delay {
                    kept.0.fall_delay = new[0].fall_delay;
                    kept.0.fall_slew = new[0].fall_slew;
                    kept.1.fall_delay = new[1].fall_delay;
                }
            }
        }
        for (point, (aged, fresh_run)) in plan.drawn.iter().zip(slowest) {
            for rise in [true, false] {
                let pick = |arc: &ArcTables, delay: bool| -> Table {
                    match (rise, delay) {
                        (true, true) => arc.cell_rise.clone(),
                        (false, true) => arc.cell_fall.clone(),
                        (true, false) => arc.rise_transition.clone(),
                        (false, false) => arc.fall_transition.clone(),
                    }
                };
                let delays: Vec<Table> = plan.same.iter().map(|arc| pick(arc, true)).collect();
                let slews: Vec<Table> = plan.same.iter().map(|arc| pick(arc, false)).collect();
                let table_delay = predict(&delays.iter().collect::<Vec<_>>(), &shifts, point)?;
                let table_slew = predict(&slews.iter().collect::<Vec<_>>(), &shifts, point)?;
                let table_fresh = grid::bilinear(&delays[0].slew, &delays[0].load, &delays[0].values, point.slew, point.load)?;
                let (run_delay, run_slew, run_fresh) = if rise {
                    (aged.rise_delay, aged.rise_slew, fresh_run.rise_delay)
                } else {
                    (aged.fall_delay, aged.fall_slew, fresh_run.fall_delay)
                };
                compared.push(Compared {
                    name: format!("{}/{}", plan.name, if rise { "rise" } else { "fall" }),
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

    /// A flat table with a bump of `first` on slew line 1 and of `second` on
    /// load line 3, so that the cells beside each bend.
    fn two_bends(first: f64, second: f64) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let slews = vec![1.0, 2.0, 3.0, 4.0, 5.0];
        let loads = vec![1.0, 2.0, 3.0, 4.0, 5.0];
        let mut values = vec![vec![0.0; 5]; 5];
        for j in 0..5 {
            values[1][j] += first;
        }
        for row in values.iter_mut() {
            row[3] += second;
        }
        (slews, loads, values)
    }

    #[test]
    fn band_follows_the_larger_bend_in_either_order() {
        let (slews, loads, values) = two_bends(2.0, 1.0);
        let cells = bend_cells(&slews, &loads, &values);
        assert!(cells[0].0 == 0 || cells[0].0 == 1, "slew bend first: {cells:?}");
        let (slews, loads, values) = two_bends(1.0, 2.0);
        let cells = bend_cells(&slews, &loads, &values);
        assert!(cells[0].1 == 2 || cells[0].1 == 3, "load bend first: {cells:?}");
        assert!(cells.len() == 16);
        assert!(bend_cells(&slews[..1], &loads, &values[..1]).is_empty());
    }

    #[test]
    fn band_points_lie_in_their_cells_clear_of_the_grid() {
        let slews = [1e-11, 1e-10, 1e-9];
        let loads = [1e-15, 1e-14, 1e-13];
        let shifts = [0.0, 0.02, 0.05, 0.08];
        let cells = [(1, 0), (0, 1)];
        let drawn = points_in(&mut Draw::new(1, "band"), &slews, &loads, &shifts, &cells, 6).unwrap();
        for (n, p) in drawn.iter().enumerate() {
            let (i, j) = cells[n % 2];
            assert!(p.slew > slews[i] && p.slew < slews[i + 1] && p.load > loads[j] && p.load < loads[j + 1], "{n}: {p:?}");
            assert!(clear(p.slew, &slews) && clear(p.load, &loads) && clear(p.shift, &shifts));
        }
        assert!(points_in(&mut Draw::new(1, "band"), &slews, &loads, &shifts, &[], 2).is_err());
        // an interval narrower than the clearance has no point
        assert!(points_in(&mut Draw::new(1, "band"), &[1e-10, 1.03e-10], &loads, &shifts, &[(0, 0)], 1).is_err());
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


    const JUDGED: &str = "signoff judges and the pending list does not excuse";

    /// A library of the given cells, each with arcs A-Y and, for names that end in 2, B-Y.
    fn library(cells: &[&str]) -> Library {
        let empty = Table { slew: vec![1e-11], load: vec![1e-15], values: vec![vec![1e-11]] };
        let mut out = Library { inputs: BTreeMap::new(), functions: BTreeMap::new(), arcs: Vec::new() };
        for cell in cells {
            let inputs: Vec<String> = if cell.ends_with('2') { vec!["A".into(), "B".into()] } else { vec!["A".into()] };
            for input in &inputs {
                out.arcs.push(ArcTables {
                    cell: cell.to_string(),
                    related: input.clone(),
                    pin: "Y".into(),
                    when: None,
                    cell_rise: empty.clone(),
                    cell_fall: empty.clone(),
                    rise_transition: empty.clone(),
                    fall_transition: empty.clone(),
                });
            }
            out.inputs.insert(cell.to_string(), inputs);
        }
        out
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn coverage_error(libraries: &[(&Path, &Library)], required: &[Vec<String>]) -> String {
        let message = format!("{:#}", coverage(libraries, required, JUDGED).unwrap_err());
        println!("{message}");
        message
    }

    #[test]
    fn libraries_of_a_corner_hold_the_same_cells_and_arcs() {
        let (fresh_path, aged_path) = (Path::new("libs/fresh.lib"), Path::new("libs/aged.lib"));
        let full = library(&["inv", "nand2"]);
        let none = vec![Vec::new(), Vec::new()];
        coverage(&[(fresh_path, &full), (aged_path, &full)], &none, JUDGED).unwrap();

        // a library cut after its first cell lacks the whole second cell
        let cut = library(&["inv"]);
        let message = coverage_error(&[(fresh_path, &cut), (aged_path, &full)], &none);
        assert!(message.contains("libs/fresh.lib lacks nand2, which another library of the corner holds"), "{message}");
        assert!(!message.contains("aged.lib lacks"), "{message}");

        // one arc missing, from the fresh library or from the aged one
        let mut short = library(&["inv", "nand2"]);
        short.arcs.retain(|arc| !(arc.cell == "nand2" && arc.related == "B"));
        let message = coverage_error(&[(fresh_path, &short), (aged_path, &full)], &none);
        assert!(message.contains("libs/fresh.lib lacks arc nand2/B-Y"), "{message}");
        let message = coverage_error(&[(fresh_path, &full), (aged_path, &short)], &none);
        assert!(message.contains("libs/aged.lib lacks arc nand2/B-Y"), "{message}");
        assert!(!message.contains("fresh.lib lacks"), "{message}");

        // an arc of its own in one library differs by its when
        let mut extra = library(&["inv", "nand2"]);
        extra.arcs[0].when = Some("B".into());
        let message = coverage_error(&[(fresh_path, &full), (aged_path, &extra)], &none);
        assert!(message.contains("libs/fresh.lib lacks arc inv/A-Y/B") && message.contains("libs/aged.lib lacks arc inv/A-Y,"), "{message}");
    }

    #[test]
    fn a_judged_cell_must_be_held_unless_excused() {
        let (fresh_path, aged_path) = (Path::new("libs/fresh.lib"), Path::new("libs/aged.lib"));
        let full = library(&["inv", "nand2"]);
        let judged = vec![names(&["inv", "nand2", "o21ai"]), names(&["inv", "nand2", "o21ai"])];
        let message = coverage_error(&[(fresh_path, &full), (aged_path, &full)], &judged);
        assert!(message.contains("libs/fresh.lib lacks o21ai, which signoff judges and the pending list does not excuse"), "{message}");
        assert!(message.contains("libs/aged.lib lacks o21ai, which signoff judges and the pending list does not excuse"), "{message}");

        // excused at the fresh corner only
        let judged = vec![names(&["inv", "nand2"]), names(&["inv", "nand2", "o21ai"])];
        let message = coverage_error(&[(fresh_path, &full), (aged_path, &full)], &judged);
        assert!(!message.contains("fresh.lib") && message.contains("libs/aged.lib lacks o21ai"), "{message}");
        coverage(&[(fresh_path, &full), (aged_path, &full)], &[names(&["inv", "nand2"]), names(&["nand2"])], JUDGED).unwrap();
        assert!(coverage(&[(fresh_path, &full)], &judged, JUDGED).is_err());
    }
}
