// Unseen-point check of written libraries

use crate::char::fit::{self, FitFile};
use crate::char::{bench, cell, function, grid, measure, ArcKind};
use crate::kit::Corner;
use crate::liberty::tables::{ArcTables, Library};
use crate::liberty::verilog::{parse_function, Function};
use crate::model::{Sense, Table, TimingType};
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

    pub fn fraction(&mut self) -> f64 {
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

/// Whether interval `k` of an index leaves at least half its width clear of
/// both its lines. Insertion can leave intervals too narrow for the random
/// draws of `points_in` to land clear, so band points skip them.
pub fn roomy(index: &[f64], k: usize) -> bool {
    let span = index.last().copied().unwrap_or(0.0) - index.first().copied().unwrap_or(0.0);
    let (low, high) = (index[k], index[k + 1]);
    let first = if low > 0.0 { low * (1.0 + CLEARANCE) } else { low + CLEARANCE * span };
    high * (1.0 - CLEARANCE) - first >= 0.5 * (high - low)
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
            slew: (s0 + (s1 - s0) * draw.fraction()).exp(),
            load: (l0 + (l1 - l0) * draw.fraction()).exp(),
            shift: d0 + (d1 - d0) * draw.fraction(),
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
                slew: (s0 + (s1 - s0) * draw.fraction()).exp(),
                load: (l0 + (l1 - l0) * draw.fraction()).exp(),
                shift: d0 + (d1 - d0) * draw.fraction(),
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

/// One compared point of one group and edge.
#[derive(Clone, Debug)]
pub struct Compared {
    pub group: String,
    pub edge: &'static str,
    /// the set of alike groups that shared the points, if any
    pub set: Option<String>,
    pub point: Point,
    pub table_delay: f64,
    pub run_delay: f64,
    pub table_slew: f64,
    pub run_slew: f64,
    /// aged minus fresh delay, table less run
    pub difference: f64,
    pub run_fresh_delay: f64,
    /// the fitted polynomial's delay and slew, where the fit file holds them
    pub fit_delay: Option<f64>,
    pub fit_slew: Option<f64>,
    /// aged minus fresh delay, fit less run
    pub fit_difference: Option<f64>,
}

impl Compared {
    pub fn name(&self) -> String {
        format!("{}/{}", self.group, self.edge)
    }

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
        for (what, fitted, run) in [("fit delay", self.fit_delay, self.run_delay), ("fit slew", self.fit_slew, self.run_slew)] {
            if let Some(fitted) = fitted {
                let error = fitted - run;
                if error.abs() > grid::bound(run) {
                    out.push(format!("{what} {:+.2} ps ({:+.1}%)", error * 1e12, 100.0 * error / run));
                }
            }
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

/// A group's name in reports and in the fit file. `sense` is given for a
/// group without `when` whose pins also hold groups of another sense, because
/// a non-unate arc has one such group per sense.
pub fn group_name(cell: &str, related: &str, pin: &str, when: Option<&str>, timing_type: TimingType, sense: Option<Sense>) -> String {
    let kind = match timing_type {
        TimingType::Combinational => "",
        TimingType::ThreeStateEnable => "/enable",
        TimingType::ThreeStateDisable => "/disable",
    };
    let mut name = format!("{cell}/{related}-{pin}{}{kind}", when.map(|w| format!("/{w}")).unwrap_or_default());
    if let (None, Some(sense)) = (when, sense) {
        name += &format!("/{}", sense.liberty());
    }
    name
}

/// The name of every group of a library.
pub fn group_names(arcs: &[ArcTables]) -> Vec<String> {
    arcs.iter()
        .map(|arc| {
            let mixed = arcs.iter().any(|other| other.cell == arc.cell && other.related == arc.related && other.pin == arc.pin && other.timing_type == arc.timing_type && other.sense != arc.sense);
            group_name(&arc.cell, &arc.related, &arc.pin, arc.when.as_deref(), arc.timing_type, mixed.then_some(arc.sense))
        })
        .collect()
}

/// The group of another library that stands for `arc`: the same pins, timing
/// type, `when` and sense.
pub fn same_group<'a>(library: &'a Library, arc: &ArcTables) -> Option<&'a ArcTables> {
    library
        .arcs
        .iter()
        .find(|other| other.cell == arc.cell && other.related == arc.related && other.pin == arc.pin && other.when == arc.when && other.timing_type == arc.timing_type && other.sense == arc.sense)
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
    let arcs_of = |library: &Library| -> std::collections::BTreeSet<String> { group_names(&library.arcs).into_iter().collect() };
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

/// Output edges of a group, the rise first: the rise alone for a domino
/// input, both for any other group. The group must hold the delay and slew
/// tables of exactly these edges.
pub fn held_edges(arc: &ArcTables, kind: ArcKind, name: &str) -> Result<Vec<bool>> {
    let (edges, rule) = match kind {
        ArcKind::DominoInput => (vec![true], "a domino input group must hold cell_rise and rise_transition alone"),
        ArcKind::DominoClock => (vec![true, false], "a domino clock group must hold the delay and slew tables of both edges"),
        _ => (vec![true, false], "a group must hold the delay and slew tables of both edges"),
    };
    let tables = [("cell_rise", &arc.cell_rise, true), ("rise_transition", &arc.rise_transition, true), ("cell_fall", &arc.cell_fall, false), ("fall_transition", &arc.fall_transition, false)];
    let missing: Vec<String> = tables.iter().filter(|(_, table, rise)| edges.contains(rise) && table.is_none()).map(|(kind, ..)| kind.to_string()).collect();
    let extra: Vec<String> = tables.iter().filter(|(_, table, rise)| !edges.contains(rise) && table.is_some()).map(|(kind, ..)| kind.to_string()).collect();
    if !missing.is_empty() {
        bail!("{name} lacks {}, and {rule}", listed(&missing));
    }
    if !extra.is_empty() {
        bail!("{name} has {}, but {rule}", listed(&extra));
    }
    Ok(edges)
}

fn held<'a>(table: Option<&'a Table>, name: &str) -> Result<&'a Table> {
    table.with_context(|| format!("{name} lacks a table of an edge it is compared on"))
}

/// The set of electrically alike groups that a group belongs to, if any:
/// every input group of one domino output, or the clock groups of one domino
/// output whose `when` has exactly one input high. `states` are the side
/// states that the group is run in.
pub fn alike(arc: &ArcTables, kind: ArcKind, states: &[function::SideState]) -> Option<String> {
    match (kind, states) {
        (ArcKind::DominoInput, _) => Some(format!("{} inputs to {}", arc.cell, arc.pin)),
        (ArcKind::DominoClock, [state]) if arc.when.is_some() && state.levels.values().filter(|high| **high).count() == 1 => {
            Some(format!("{} {} to {} with one input high", arc.cell, arc.related, arc.pin))
        }
        _ => None,
    }
}

/// The side states that a group is compared with: those of the function in
/// which the arc exists, or the three-state bench's own, then the one that
/// `when` names, then those that give the group its sense.
pub fn group_states(arc: &ArcTables, kind: ArcKind, function: &Function, inputs: &[String], three: Option<&measure::ThreeState>, name: &str) -> Result<Vec<function::SideState>> {
    let mut states = match (kind, three) {
        (ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable, Some(three)) if three.enable == arc.related => vec![three.arc_state(kind)],
        (ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable, _) => bail!("{name}: a three-state group on a pin that the cell's netlist does not turn off by {}", arc.related),
        _ => function::side_states(function, inputs, &arc.related)?,
    };
    if let Some(three) = three
        && kind == ArcKind::Combinational
    {
        states.retain(|state| three.enabled(state));
    }
    if let Some(when) = &arc.when {
        states.retain(|state| &state.when() == when);
    }
    if states.is_empty() {
        bail!("{name}: no side state makes the arc");
    }
    if matches!(kind, ArcKind::DominoClock | ArcKind::DominoInput) && states.iter().any(|state| !state.positive) {
        bail!("{name}: a domino output must follow its inputs and clock in every state");
    }

    // keep the states of the group's own sense
    let states = of_sense(states, arc.sense);
    if states.is_empty() {
        bail!("{name}: no side state gives the group its sense, {}", arc.sense.liberty());
    }
    Ok(states)
}

/// The states that a group of one sense holds: those that give it that sense,
/// or every state for a non_unate group.
pub fn of_sense(states: Vec<function::SideState>, sense: Sense) -> Vec<function::SideState> {
    match sense {
        Sense::PositiveUnate => states.into_iter().filter(|state| state.positive).collect(),
        Sense::NegativeUnate => states.into_iter().filter(|state| !state.positive).collect(),
        Sense::NonUnate => states,
    }
}

/// The first state of each number of high inputs, in order.
pub fn one_per_count(states: Vec<function::SideState>) -> Vec<function::SideState> {
    let mut seen = Vec::new();
    states
        .into_iter()
        .filter(|state| {
            let high = state.levels.values().filter(|high| **high).count();
            let first = !seen.contains(&high);
            seen.push(high);
            first
        })
        .collect()
}

/// Points of each of `members` alike groups as (uniform, band), so that the
/// set gets `count`, half uniform and half band, as one arc would. The band
/// remainder goes to the last members, which keeps the shares even. Every
/// member needs at least one point of each kind.
pub fn shares(count: usize, members: usize, set: &str) -> Result<Vec<(usize, usize)>> {
    let uniform = count / 2;
    let band = count - uniform;
    if members == 0 {
        bail!("{set} has no member");
    }
    if uniform < members {
        bail!("{count} points cannot be shared among the {members} groups of {set}, which need one uniform and one band point each (give --count {} or more)", 2 * members);
    }
    Ok((0..members)
        .map(|k| (uniform / members + usize::from(k < uniform % members), band / members + usize::from(k >= members - band % members)))
        .collect())
}

/// Points of every group as (uniform, band), given the set of alike groups
/// that each belongs to: the count of one arc for a group alone, and a share
/// of it for a member of a set.
pub fn share_points(sets: &[Option<String>], count: usize) -> Result<Vec<(usize, usize)>> {
    let mut members: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (k, set) in sets.iter().enumerate() {
        if let Some(set) = set {
            members.entry(set).or_default().push(k);
        }
    }
    let mut share = vec![(count / 2, count - count / 2); sets.len()];
    for (set, list) in &members {
        for (&k, split) in list.iter().zip(shares(count, list.len(), set)?) {
            share[k] = split;
        }
    }
    Ok(share)
}

/// The points of one group: `uniform` over the characterised range, then
/// `band` for each edge in the cells where that edge's aged minus fresh delay
/// table bends most. `same` holds the group in each library, fresh first.
pub fn group_points(same: &[&ArcTables], edges: &[bool], shifts: &[f64], uniform: usize, band: usize, draw: &mut Draw, name: &str) -> Result<Vec<Point>> {
    let (first, last) = (same.first().context("no library")?, same.last().context("no library")?);
    let index = held(first.cell_rise.as_ref(), name)?;
    let (slews, loads) = (&index.slew, &index.load);
    let mut drawn = points(draw, slews, loads, shifts, uniform)?;
    for &rise in edges {
        let aged = held(last.edge(rise).0, name)?;
        let plain = held(first.edge(rise).0, name)?;
        let difference: Vec<Vec<f64>> = aged.values.iter().zip(&plain.values).map(|(aged, fresh)| aged.iter().zip(fresh).map(|(a, f)| a - f).collect()).collect();
        let cells: Vec<(usize, usize)> = bend_cells(slews, loads, &difference).into_iter().filter(|&(i, j)| roomy(slews, i) && roomy(loads, j)).collect();
        let cells = &cells[..cells.len().min(BAND_CELLS)];
        drawn.extend(points_in(draw, slews, loads, shifts, cells, band).with_context(|| name.to_string())?);
    }
    Ok(drawn)
}

/// Per point, the aged and fresh edges that a group of several side states
/// holds: the largest delay and the largest slew of each edge, each taken on
/// its own. Each state's runs come aged and fresh in pairs.
pub fn slowest_edges(state_runs: &[Vec<Edges>]) -> Result<Vec<(Edges, Edges)>> {
    let first = state_runs.first().context("an arc has no runs")?;
    if state_runs.iter().any(|runs| runs.len() != first.len() || runs.len() % 2 != 0) {
        bail!("the side states of an arc differ in their runs");
    }
    let group = |pair: usize, aged: usize| -> Vec<Edges> { state_runs.iter().map(|runs| runs[2 * pair + aged]).collect() };
    Ok((0..first.len() / 2).map(|pair| (crate::char::slowest_edges(&group(pair, 0)), crate::char::slowest_edges(&group(pair, 1)))).collect())
}

/// Compare one group's tables with the slowest runs at its points, on the
/// edges that the group holds. `same` holds the group in each library at
/// `shifts`.
pub fn compare(same: &[&ArcTables], edges: &[bool], shifts: &[f64], drawn: &[Point], slowest: &[(Edges, Edges)], group: &str, set: Option<&String>) -> Result<Vec<Compared>> {
    if drawn.len() != slowest.len() {
        bail!("{group}: {} points but {} runs", drawn.len(), slowest.len());
    }
    let mut compared = Vec::new();
    for (point, (aged, fresh_run)) in drawn.iter().zip(slowest) {
        for &rise in edges {
            let delays: Vec<&Table> = same.iter().map(|arc| held(arc.edge(rise).0, group)).collect::<Result<_>>()?;
            let slews: Vec<&Table> = same.iter().map(|arc| held(arc.edge(rise).1, group)).collect::<Result<_>>()?;
            let table_delay = predict(&delays, shifts, point)?;
            let table_slew = predict(&slews, shifts, point)?;
            let table_fresh = grid::bilinear(&delays[0].slew, &delays[0].load, &delays[0].values, point.slew, point.load)?;
            let (run_delay, run_slew, run_fresh) = if rise {
                (aged.rise_delay, aged.rise_slew, fresh_run.rise_delay)
            } else {
                (aged.fall_delay, aged.fall_slew, fresh_run.fall_delay)
            };
            compared.push(Compared {
                group: group.to_string(),
                edge: if rise { "rise" } else { "fall" },
                set: set.cloned(),
                point: *point,
                table_delay,
                run_delay,
                table_slew,
                run_slew,
                difference: (table_delay - table_fresh) - (run_delay - run_fresh),
                run_fresh_delay: run_fresh,
                fit_delay: None,
                fit_slew: None,
                fit_difference: None,
            });
        }
    }
    Ok(compared)
}

/// Compare unseen points of every group of the libraries at `shifts` with
/// direct aged runs. A group gets `count` points per edge, half uniform over
/// the characterised range and half in the cells where that edge's aged minus
/// fresh delay table bends most, and alike groups share the count of one.
/// Returns every compared point; a failed run is an error.
pub fn check(libraries: &[(f64, Library)], corner: &Corner, count: usize, seed: u64, run_root: &Path) -> Result<Vec<Compared>> {
    let shifts: Vec<f64> = libraries.iter().map(|(shift, _)| *shift).collect();
    if shifts.len() < 3 || shifts[0] != 0.0 {
        bail!("the check needs the fresh library and at least two aged ones");
    }
    if count < 2 {
        bail!("the check needs at least two points per arc and edge");
    }
    let (_, fresh) = &libraries[0];

    // read every cell, for the clock of a domino
    let cells: Vec<String> = fresh.arcs.iter().map(|arc| arc.cell.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let sources: Vec<cell::Cell> = cells.iter().map(|name| cell::named(name, corner)).collect::<Result<_>>()?;
    let clock_of = |name: &str| -> Option<&str> {
        cells.iter().zip(&sources).find(|(cell, _)| *cell == name).and_then(|(_, source)| source.precharge.as_ref()).map(|precharge| precharge.clock.as_str())
    };

    // the three-state output of a cell, with its own capacitance at each shift from the libraries
    let three_state_of = |name: &str, pin: &str| -> Result<Option<measure::ThreeState>> {
        let Some(source) = cells.iter().zip(&sources).find(|(cell, _)| *cell == name).map(|(_, source)| source) else {
            return Ok(None);
        };
        let Some((_, condition)) = source.facts.three_state.iter().find(|(output, _)| output == pin) else {
            return Ok(None);
        };
        let function = fresh.functions.get(&(name.to_string(), pin.to_string())).ok_or_else(|| anyhow!("{name} {pin}: no function"))?;
        let inputs = fresh.inputs.get(name).ok_or_else(|| anyhow!("{name}: no inputs"))?;
        let mut three = crate::char::three_state_plan(&parse_function(function)?, &parse_function(condition)?, inputs, pin).with_context(|| format!("{name} {pin}"))?;
        for (shift, library) in libraries {
            let own = library.output_capacitance.get(&(name.to_string(), pin.to_string())).ok_or_else(|| anyhow!("{name} three-state pin {pin} has no capacitance in the library at {:.0} mV", shift * 1e3))?;
            three.own.push((*shift, *own));
        }
        Ok(Some(three))
    };

    // tables, edges and side states of every group
    struct Planned<'a> {
        name: String,
        kind: ArcKind,
        same: Vec<&'a ArcTables>,
        edges: Vec<bool>,
        states: Vec<function::SideState>,
        set: Option<String>,
        drawn: Vec<Point>,
    }
    let mut planned = Vec::new();
    for (arc, name) in fresh.arcs.iter().zip(group_names(&fresh.arcs)) {
        let kind = match (arc.timing_type, clock_of(&arc.cell)) {
            (TimingType::ThreeStateEnable, _) => ArcKind::ThreeStateEnable,
            (TimingType::ThreeStateDisable, _) => ArcKind::ThreeStateDisable,
            (_, Some(clock)) if arc.related == clock => ArcKind::DominoClock,
            (_, Some(_)) => ArcKind::DominoInput,
            (_, None) => ArcKind::Combinational,
        };
        let same: Vec<&ArcTables> = libraries
            .iter()
            .map(|(shift, library)| {
                same_group(library, arc).ok_or_else(|| anyhow!("{name} is missing from the library at {:.0} mV", shift * 1e3))
            })
            .collect::<Result<_>>()?;
        for (other, (shift, _)) in same.iter().zip(libraries) {
            held_edges(other, kind, &name).with_context(|| format!("the library at {:.0} mV", shift * 1e3))?;
        }
        let edges = held_edges(arc, kind, &name)?;
        let index = held(arc.cell_rise.as_ref(), &name)?;
        for other in &same {
            let tables = [other.cell_rise.as_ref(), other.rise_transition.as_ref(), other.cell_fall.as_ref(), other.fall_transition.as_ref()];
            if tables.iter().flatten().any(|table| table.slew != index.slew || table.load != index.load) {
                bail!("{name}: the libraries do not share one index");
            }
        }

        // side states from the function, or the one that `when` names
        let function = fresh.functions.get(&(arc.cell.clone(), arc.pin.clone())).ok_or_else(|| anyhow!("{name}: no function"))?;
        let inputs = fresh.inputs.get(&arc.cell).ok_or_else(|| anyhow!("{name}: no inputs"))?;
        let three = three_state_of(&arc.cell, &arc.pin)?;
        let mut states = group_states(arc, kind, &parse_function(function)?, inputs, three.as_ref(), &name)?;

        // one state per count of high inputs, where the inputs are interchangeable
        if kind == ArcKind::DominoClock && arc.when.is_none() {
            let source = &sources[cells.iter().position(|cell| *cell == arc.cell).context("a cell without its netlist")?];
            if cell::interchangeable(&source.subckt, inputs, &arc.related) {
                states = one_per_count(states);
            }
        }
        let set = alike(arc, kind, &states);
        planned.push(Planned { name, kind, same, edges, states, set, drawn: Vec::new() });
    }

    // share the count within each set of alike groups
    let sets: Vec<Option<String>> = planned.iter().map(|plan| plan.set.clone()).collect();
    let share = share_points(&sets, count)?;

    // draw every group's points
    for (plan, (uniform, band)) in planned.iter_mut().zip(share) {
        let mut draw = Draw::new(seed, &plan.name);
        plan.drawn = group_points(&plan.same, &plan.edges, &shifts, uniform, band, &mut draw, &plan.name)?;
    }

    // set up every cell's bench before the first run
    let benches: Vec<_> = sources
        .iter()
        .map(|source| {
            let mut bench = bench(&source.subckt, corner, run_root)?;
            bench.domino = source.precharge.clone();
            if let Some((pin, _)) = source.facts.three_state.first() {
                bench.three_state = three_state_of(source.name(), pin)?;
            }
            Ok(bench)
        })
        .collect::<Result<_>>()?;

    // run each cell's drives, then its points, aged and fresh in pairs
    let mut runs: Vec<Vec<Vec<Edges>>> = Vec::new();
    let mut by_arc: BTreeMap<usize, Vec<Vec<Edges>>> = BTreeMap::new();
    for (cell, bench) in cells.iter().zip(&benches) {
        let members: Vec<usize> = (0..planned.len()).filter(|&k| &fresh.arcs[k].cell == cell).collect();
        let mut requests = Vec::new();
        let mut owners = Vec::new();
        for &k in &members {
            let arc = &fresh.arcs[k];
            let index = held(arc.cell_rise.as_ref(), &planned[k].name)?;
            for state in &planned[k].states {
                owners.push(k);
                if planned[k].kind.held_by_source() {
                    continue;
                }
                let label = format!("{} {}", planned[k].name, state.when());
                requests.push(Request::probe(&arc.related, &arc.pin, &state.levels, state.positive, &index.slew, &index.load, shifts[shifts.len() - 1], label).in_bench(planned[k].kind));
            }
        }
        let drives = bench.drives(&requests, &format!("{cell} drive"))?;
        let mut requests = Vec::new();
        let mut index = 0;
        for &k in &members {
            let arc = &fresh.arcs[k];
            let pairs: Vec<Point> = planned[k].drawn.iter().flat_map(|p| [*p, Point { shift: 0.0, ..*p }]).collect();
            for state in &planned[k].states {
                // a disable bench holds its output by a source, so no drive was run for it
                let drive = if planned[k].kind.held_by_source() {
                    measure::Drive::PROBE
                } else {
                    index += 1;
                    drives[index - 1]
                };
                requests.push(Request {
                    related: &arc.related,
                    pin: &arc.pin,
                    levels: &state.levels,
                    positive: state.positive,
                    drive,
                    points: pairs.clone(),
                    label: format!("{} {}", planned[k].name, state.when()),
                    kind: planned[k].kind,
                });
            }
        }
        let measured = bench.run_requests(&requests, &format!("{cell} unseen points"))?;
        for (edges, k) in measured.into_iter().zip(&owners) {
            by_arc.entry(*k).or_default().push(edges);
        }
    }
    runs.extend((0..planned.len()).map(|k| by_arc.remove(&k).unwrap_or_default()));

    // compare the slowest side state of each point and edge
    let mut compared = Vec::new();
    for (plan, state_runs) in planned.iter().zip(runs) {
        let slowest = slowest_edges(&state_runs).with_context(|| plan.name.clone())?;
        compared.extend(compare(&plan.same, &plan.edges, &shifts, &plan.drawn, &slowest, &plan.name, plan.set.as_ref())?);
    }
    Ok(compared)
}

/// A short Markdown report of the compared points, worst first by arc.
pub fn report(compared: &[Compared], command: &str) -> String {
    let mut text = format!(
        "# Unseen points\n\nGenerated by `{command}`. Each row is one arc and output edge of the written libraries, compared at fixed-seed points at least 2% from every grid line and shift, against direct aged ngspice runs. The bound is 5% or 2 ps for delay and slew, and 1 ps for aged minus fresh delay.\n\n"
    );

    // list the groups that shared points
    let mut sets: Vec<(&String, Vec<&String>)> = Vec::new();
    for c in compared {
        let Some(set) = &c.set else { continue };
        match sets.iter_mut().find(|(name, _)| *name == set) {
            Some((_, groups)) if !groups.contains(&&c.group) => groups.push(&c.group),
            Some(_) => {}
            None => sets.push((set, vec![&c.group])),
        }
    }
    if !sets.is_empty() {
        text += "Groups of one set are electrically alike, so they share the points of one arc between them.\n\n| set | groups |\n|---|---|\n";
        for (set, groups) in &sets {
            let names: Vec<String> = groups.iter().map(|group| group.to_string()).collect();
            text += &format!("| {set} | {} |\n", names.join(", "));
        }
        text += "\n";
    }

    text += "| arc | points | worst delay error | worst slew error | worst aged minus fresh | misses |\n|---|---|---|---|---|---|\n";
    let mut names: Vec<String> = Vec::new();
    for c in compared {
        if !names.contains(&c.name()) {
            names.push(c.name());
        }
    }
    for name in names {
        let rows: Vec<Compared> = compared.iter().filter(|c| c.name() == name).cloned().collect();
        // a disable group's slew is zero in the table and the run alike, so it has no share
        let cell = |figure: fn(&Compared) -> f64, relative: fn(&Compared) -> f64| match worst(&rows, figure) {
            Some((k, value)) if relative(&rows[k]) != 0.0 => format!("{:.2} ps ({:.2}%)", value * 1e12, 100.0 * value / relative(&rows[k]).abs()),
            Some((_, value)) => format!("{:.2} ps", value * 1e12),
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
                c.name(),
                c.point.slew * 1e9,
                c.point.load * 1e12,
                c.point.shift * 1e3,
                c.misses().join(", ")
            );
        }
    }
    text
}

/// Every group of a library with the tables it holds.
pub fn held_tables(library: &Library) -> Vec<(String, Vec<&'static str>)> {
    library
        .arcs
        .iter()
        .zip(group_names(&library.arcs))
        .map(|(arc, name)| {
            let tables = [("cell_rise", arc.cell_rise.is_some()), ("cell_fall", arc.cell_fall.is_some()), ("rise_transition", arc.rise_transition.is_some()), ("fall_transition", arc.fall_transition.is_some())];
            (name, tables.into_iter().filter(|(_, held)| *held).map(|(table, _)| table).collect())
        })
        .collect()
}

/// Evaluate the fit file at every compared point whose table it fits.
pub fn apply_fit(compared: &mut [Compared], file: &FitFile) -> Result<()> {
    let range = file.shift_range();
    for c in compared.iter_mut() {
        let rise = c.edge == "rise";
        if let Some(fit) = file.fit(&c.group, fit::table_of(rise, true)) {
            let point = c.point;
            let aged = fit.value(range, point.slew, point.load, point.shift)?;
            let fresh = fit.value(range, point.slew, point.load, range[0])?;
            c.fit_delay = Some(aged);
            c.fit_difference = Some((aged - fresh) - (c.run_delay - c.run_fresh_delay));
        }
        if let Some(fit) = file.fit(&c.group, fit::table_of(rise, false)) {
            c.fit_slew = Some(fit.value(range, c.point.slew, c.point.load, c.point.shift)?);
        }
    }
    Ok(())
}

/// The fit report: per group and table, its pieces, the pieces that hold no
/// unseen point, and its worst errors, then the tables left out.
pub fn fit_report(file: &FitFile, path: &Path, compared: &[Compared], command: &str) -> String {
    let mut text = format!(
        "# Fitted polynomials\n\nGenerated by `{command}`. The figures at the simulated and quarter points are those stored in `{}`, which `jostle char` worked out from the runs that made the tables, and those at the unseen points come from the direct runs of this command. Each error is the fit less the reference, the worst against the bound of 5% or 2 ps, with its share of the reference value. Aged minus fresh delay is the fit's less the runs', and it is reported, not gated.\n\n",
        path.display()
    );
    text += "| group | table | pieces | pieces without an unseen point | simulated points | quarter points | unseen points | aged minus fresh, Eq. 3 | aged minus fresh, with dV² terms | aged minus fresh at unseen points |\n|---|---|---|---|---|---|---|---|---|---|\n";
    let ps = |value: Option<f64>| value.map(|v| format!("{:.2} ps", v * 1e12)).unwrap_or_else(|| "none".into());
    let share = |worst: &fit::Worst| {
        if worst.value != 0.0 { format!("{:.2} ps ({:.2}%)", worst.error.abs() * 1e12, 100.0 * worst.error.abs() / worst.value.abs()) } else { format!("{:.2} ps", worst.error.abs() * 1e12) }
    };
    for table_fit in &file.fits {
        let delay = table_fit.table.starts_with("cell_");
        let rise = table_fit.table.contains("rise");
        let rows: Vec<&Compared> = compared.iter().filter(|c| c.group == table_fit.group && (c.edge == "rise") == rise).collect();
        let empty = table_fit.pieces.iter().filter(|piece| !rows.iter().any(|c| piece.holds(c.point.slew, c.point.load))).count();
        let mut unseen: Option<fit::Worst> = None;
        let mut difference: Option<f64> = None;
        for c in &rows {
            let (fitted, run) = if delay { (c.fit_delay, c.run_delay) } else { (c.fit_slew, c.run_slew) };
            if let Some(fitted) = fitted {
                unseen = Some(fit::worse(unseen, fit::Worst { error: fitted - run, value: run, slew: c.point.slew, load: c.point.load, shift: c.point.shift }));
            }
            if let (true, Some(off)) = (delay, c.fit_difference) {
                difference = Some(difference.unwrap_or(0.0).max(off.abs()));
            }
        }
        let figures = &table_fit.figures;
        text += &format!(
            "| {} | {} | {} | {empty} | {} | {} | {} | {} | {} | {} |\n",
            table_fit.group,
            table_fit.table,
            table_fit.pieces.len(),
            share(&figures.simulated),
            share(&figures.quarter),
            unseen.map(|worst| share(&worst)).unwrap_or_else(|| "no point".into()),
            if delay { ps(figures.difference) } else { "".into() },
            if delay { figures.study_difference.map(|v| format!("{:.2} ps", v * 1e12)).unwrap_or_else(|| "not determined".into()) } else { "".into() },
            if delay { ps(difference) } else { "".into() },
        );
    }
    let pieces: usize = file.fits.iter().map(|fit| fit.pieces.len()).sum();
    text += &format!("\n{} tables are fitted in {pieces} pieces, and {} are left out.\n", file.fits.len(), file.left_out.len());
    if !file.left_out.is_empty() {
        text += "\n## Left out\n\nThese tables have no fit, and each stands on the pending list. Their Liberty tables stay in the libraries.\n\n| group | table | reason |\n|---|---|---|\n";
        for left in &file.left_out {
            text += &format!("| {} | {} | {} |\n", left.group, left.table, left.reason);
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn compared(delay_error: f64, slew_error: f64, difference: f64) -> Compared {
        Compared {
            group: "cell/A-Y".into(),
            edge: "rise",
            set: None,
            point: Point { slew: 1e-10, load: 1e-14, shift: 0.03 },
            table_delay: 100e-12 + delay_error,
            run_delay: 100e-12,
            table_slew: 20e-12 + slew_error,
            run_slew: 20e-12,
            difference,
            run_fresh_delay: 0.0,
            fit_delay: None,
            fit_slew: None,
            fit_difference: None,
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
    fn a_fit_that_misses_its_bound_fails_the_point_and_its_aged_minus_fresh_does_not() {
        let with_fit = |delay: f64, slew: f64, difference: f64| Compared { fit_delay: Some(100e-12 + delay), fit_slew: Some(20e-12 + slew), fit_difference: Some(difference), ..compared(0.0, 0.0, 0.0) };
        assert!(with_fit(4.99e-12, -1.99e-12, 3e-12).misses().is_empty());
        for (delay, slew) in [(5.01e-12, 0.0), (-5.01e-12, 0.0), (0.0, 2.01e-12), (0.0, -2.01e-12)] {
            let misses = with_fit(delay, slew, 0.0).misses();
            assert_eq!(misses.len(), 1, "{misses:?}");
            assert!(misses[0].starts_with(if delay != 0.0 { "fit delay" } else { "fit slew" }), "{misses:?}");
        }
    }

    #[test]
    fn the_fit_is_evaluated_at_each_point_of_its_own_group_and_edge() {
        let piece = |base: f64| fit::Piece { slew: [0.5e-10, 2e-10], load: [0.5e-14, 2e-14], coefficients: vec![base, 0.0, 0.0, 0.0, 0.0, 0.0, 10e-12, 0.0, 0.0, 0.0] };
        let none = fit::Worst { error: 0.0, value: 0.0, slew: 0.0, load: 0.0, shift: 0.0 };
        let table = |name: &str, base: f64| fit::TableFit { group: "cell/A-Y".into(), table: name.into(), figures: fit::Figures { simulated: none, quarter: none, difference: None, study_difference: None }, pieces: vec![piece(base)] };
        let file = FitFile::new("written by a test", "tt", &[0.0, 0.02, 0.05, 0.08], &[fit::CellFit { fits: vec![table("cell_rise", 101e-12), table("cell_fall", 90e-12)], left_out: Vec::new() }]);
        let mut points = vec![compared(0.0, 0.0, 0.0), Compared { edge: "fall", ..compared(0.0, 0.0, 0.0) }];
        apply_fit(&mut points, &file).unwrap();

        // 30 mV scales to -0.25, so the dV term gives -2.5 ps and the fresh fit -10 ps
        assert!((points[0].fit_delay.unwrap() - 98.5e-12).abs() < 1e-18, "{:?}", points[0].fit_delay);
        assert!((points[1].fit_delay.unwrap() - 87.5e-12).abs() < 1e-18, "{:?}", points[1].fit_delay);
        assert!((points[0].fit_difference.unwrap() - (7.5e-12 - 100e-12)).abs() < 1e-18, "{:?}", points[0].fit_difference);
        assert_eq!(points[0].fit_slew, None);

        // a point outside the fit's domain is an error
        let mut outside = vec![Compared { point: Point { slew: 3e-10, load: 1e-14, shift: 0.03 }, ..compared(0.0, 0.0, 0.0) }];
        assert!(format!("{:#}", apply_fit(&mut outside, &file).unwrap_err()).contains("outside every piece"));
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
        for value in values[1].iter_mut() {
            *value += first;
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
        let empty = Some(Table { slew: vec![1e-11], load: vec![1e-15], values: vec![vec![1e-11]] });
        let mut out = Library { inputs: BTreeMap::new(), functions: BTreeMap::new(), arcs: Vec::new(), output_capacitance: BTreeMap::new() };
        for cell in cells {
            let inputs: Vec<String> = if cell.ends_with('2') { vec!["A".into(), "B".into()] } else { vec!["A".into()] };
            for input in &inputs {
                out.arcs.push(ArcTables {
                    cell: cell.to_string(),
                    related: input.clone(),
                    pin: "Y".into(),
                    timing_type: TimingType::Combinational,
                    sense: Sense::NegativeUnate,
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

    /// A combinational group on Y of the given sense, all tables alike.
    fn plain(cell: &str, related: &str, when: Option<&str>, sense: Sense) -> ArcTables {
        let mut arc = library(&[cell]).arcs.remove(0);
        arc.related = related.into();
        arc.when = when.map(String::from);
        arc.sense = sense;
        arc
    }

    /// The `when` of every state that a group of the given cell is compared with.
    fn compared_states(cell: &str, function: &str, inputs: &[&str], arc: &ArcTables) -> Result<Vec<String>> {
        let states = group_states(arc, ArcKind::Combinational, &parse_function(function)?, &names(inputs), None, &format!("{cell}/{}-Y", arc.related))?;
        Ok(states.iter().map(|state| state.when()).collect())
    }

    #[test]
    fn each_group_without_when_is_compared_with_its_own_sense() {
        let xnor = |related: &str, when: Option<&str>, sense: Sense| compared_states("xnor2_1", "(!A&!B) | (A&B)", &["A", "B"], &plain("xnor2_1", related, when, sense));
        let mux = |when: Option<&str>, sense: Sense| compared_states("mux2i_1", "(!A0&!S) | (!A1&S)", &["A0", "A1", "S"], &plain("mux2i_1", "S", when, sense));
        let o21ai = |related: &str, sense: Sense| compared_states("o21ai_2", "(!A1&!A2) | (!B1)", &["A1", "A2", "B1"], &plain("o21ai_2", related, None, sense));

        println!("xnor2_1: one state per sense on each input");
        assert_eq!(xnor("B", None, Sense::PositiveUnate).unwrap(), ["A"]);
        assert_eq!(xnor("B", None, Sense::NegativeUnate).unwrap(), ["!A"]);
        assert_eq!(xnor("A", None, Sense::PositiveUnate).unwrap(), ["B"]);
        assert_eq!(xnor("A", None, Sense::NegativeUnate).unwrap(), ["!B"]);
        assert_eq!(xnor("B", Some("A"), Sense::PositiveUnate).unwrap(), ["A"]);

        println!("mux2i_1 S: one state per sense");
        assert_eq!(mux(None, Sense::PositiveUnate).unwrap(), ["A0&!A1"]);
        assert_eq!(mux(None, Sense::NegativeUnate).unwrap(), ["!A0&A1"]);

        println!("o21ai_2 B1: every state of the one sense");
        assert_eq!(o21ai("B1", Sense::NegativeUnate).unwrap(), ["A1&!A2", "!A1&A2", "A1&A2"]);

        println!("a non_unate group of an older library holds every state");
        assert_eq!(xnor("B", None, Sense::NonUnate).unwrap(), ["!A", "A"]);

        println!("a group whose sense no state gives fails");
        for (found, words) in [
            (o21ai("B1", Sense::PositiveUnate), "o21ai_2/B1-Y: no side state gives the group its sense, positive_unate"),
            (xnor("B", Some("A"), Sense::NegativeUnate), "xnor2_1/B-Y: no side state gives the group its sense, negative_unate"),
            (mux(Some("A0&A1"), Sense::PositiveUnate), "mux2i_1/S-Y: no side state makes the arc"),
        ] {
            let message = found.unwrap_err().to_string();
            println!("  {message}");
            assert!(message.contains(words), "{message}");
        }
    }

    /// nand2 beside an xnor2 whose B to Y has a group with `when` for each
    /// state and the groups without `when` of the given senses, in that order.
    fn with_xnor(defaults: &[Sense]) -> Library {
        let mut out = library(&["nand2"]);
        out.arcs.push(plain("xnor2", "B", Some("A"), Sense::PositiveUnate));
        out.arcs.push(plain("xnor2", "B", Some("!A"), Sense::NegativeUnate));
        out.arcs.extend(defaults.iter().map(|&sense| plain("xnor2", "B", None, sense)));
        out.inputs.insert("xnor2".into(), names(&["A", "B"]));
        out
    }

    #[test]
    fn groups_without_when_of_both_senses_keep_apart() {
        let (fresh_path, aged_path) = (Path::new("libs/fresh.lib"), Path::new("libs/aged.lib"));
        let full = with_xnor(&[Sense::PositiveUnate, Sense::NegativeUnate]);
        let found = group_names(&full.arcs);
        println!("{found:?}");
        assert_eq!(found, ["nand2/A-Y", "nand2/B-Y", "xnor2/B-Y/A", "xnor2/B-Y/!A", "xnor2/B-Y/positive_unate", "xnor2/B-Y/negative_unate"]);
        assert_eq!(group_names(&with_xnor(&[Sense::NonUnate]).arcs)[4], "xnor2/B-Y/non_unate");

        println!("each library finds the group of the same sense, in either order");
        let swapped = with_xnor(&[Sense::NegativeUnate, Sense::PositiveUnate]);
        for arc in &full.arcs[4..] {
            assert_eq!(same_group(&swapped, arc).unwrap().sense, arc.sense);
            assert_eq!(same_group(&full, arc).unwrap().sense, arc.sense);
        }
        let mut stranger = plain("xnor2", "B", None, Sense::NonUnate);
        assert!(same_group(&full, &stranger).is_none());
        stranger.sense = Sense::PositiveUnate;
        stranger.timing_type = TimingType::ThreeStateEnable;
        assert!(same_group(&full, &stranger).is_none());

        println!("a library that lacks one sense lacks that group alone");
        let short = with_xnor(&[Sense::NegativeUnate]);
        let none = vec![Vec::new(), Vec::new()];
        coverage(&[(fresh_path, &full), (aged_path, &swapped)], &none, JUDGED).unwrap();
        let message = coverage_error(&[(fresh_path, &full), (aged_path, &short)], &none);
        assert!(message.contains("libs/aged.lib lacks arc xnor2/B-Y/positive_unate, which another"), "{message}");
        assert!(!message.contains("fresh.lib"), "{message}");
    }

    const DOMINO: &str = "domino_or4";
    const OR4: &str = "CLK&(IN0|IN1|IN2|IN3)";

    /// A 3 x 3 table whose entries all differ, grow with the shift and bend.
    fn grown(shift: f64, offset: f64) -> Table {
        let values = (0..3).map(|i| (0..3).map(|j| (10.0 + offset + 7.0 * i as f64 + 3.0 * j as f64 + (i * j * i) as f64) * 1e-12 * (1.0 + 5.0 * shift)).collect()).collect();
        Table { slew: vec![1e-11, 1e-10, 1e-9], load: vec![1e-15, 1e-14, 1e-13], values }
    }

    /// A group of domino_or4 at one shift, with the rise alone or both edges.
    fn group(related: &str, when: Option<&str>, shift: f64, rise_only: bool) -> ArcTables {
        let fall = |offset: f64| (!rise_only).then(|| grown(shift, offset));
        ArcTables {
            cell: DOMINO.into(),
            related: related.into(),
            pin: "OUT".into(),
            timing_type: TimingType::Combinational,
            sense: Sense::PositiveUnate,
            when: when.map(String::from),
            cell_rise: Some(grown(shift, 1.0)),
            cell_fall: fall(0.5),
            rise_transition: Some(grown(shift, 2.0)),
            fall_transition: fall(3.0),
        }
    }

    fn states(function: &str, inputs: &[&str], related: &str, when: Option<&str>) -> Vec<function::SideState> {
        let mut states = function::side_states(&parse_function(function).unwrap(), &names(inputs), related).unwrap();
        if let Some(when) = when {
            states.retain(|state| state.when() == when);
        }
        states
    }

    fn or4_states(related: &str, when: Option<&str>) -> Vec<function::SideState> {
        states(OR4, &["CLK", "IN0", "IN1", "IN2", "IN3"], related, when)
    }

    #[test]
    fn one_state_stands_for_each_count_of_high_inputs() {
        let kept = one_per_count(or4_states("CLK", None));
        let whens: Vec<String> = kept.iter().map(|state| state.when()).collect();
        println!("{whens:?}");
        assert_eq!(whens, ["IN0&!IN1&!IN2&!IN3", "IN0&IN1&!IN2&!IN3", "IN0&IN1&IN2&!IN3", "IN0&IN1&IN2&IN3"]);
        assert!(one_per_count(Vec::new()).is_empty());
    }

    #[test]
    fn a_band_point_is_never_drawn_in_an_interval_too_narrow_for_it() {
        // 1.4204 to 1.4735 ns is 3.7% wide, and 1.4735 to 1.5 ns 1.8%
        let slews = [0.01e-9, 0.6507e-9, 1.4204e-9, 1.4735e-9, 1.5e-9];
        assert!(roomy(&slews, 0) && roomy(&slews, 1));
        assert!(!roomy(&slews, 2) && !roomy(&slews, 3));
        // half the width is clear at a ratio of 0.52 / 0.48, just either side of it
        let ratio = 0.52 / 0.48;
        assert!(roomy(&[1.0, ratio * 1.0001], 0));
        assert!(!roomy(&[1.0, ratio * 0.9999], 0));
        // from 0 the clearance is a share of the span
        assert!(roomy(&[0.0, 1.0], 0) && roomy(&[0.0, 0.1, 1.0], 0) && !roomy(&[0.0, 0.039, 1.0], 0));
    }

    const SHIFTS: [f64; 4] = [0.0, 0.02, 0.05, 0.08];

    #[test]
    fn domino_groups_find_the_state_their_when_names() {
        println!("input groups: the when holds the clock high and the other inputs low");
        for (input, when) in [("IN0", "CLK&!IN1&!IN2&!IN3"), ("IN3", "CLK&!IN0&!IN1&!IN2")] {
            let found = or4_states(input, Some(when));
            assert_eq!(found.len(), 1, "{input}");
            assert!(found[0].positive && found[0].levels["CLK"]);
        }
        println!("clock groups: one state per when, every state for the default group");
        assert_eq!(or4_states("CLK", Some("IN0&!IN1&!IN2&!IN3")).len(), 1);
        assert_eq!(or4_states("CLK", Some("IN0&IN1&IN2&!IN3")).len(), 1);
        let every = or4_states("CLK", None);
        assert_eq!(every.len(), 15);
        assert!(every.iter().all(|state| state.positive));
        assert!(or4_states("IN0", Some("!CLK&!IN1&!IN2&!IN3")).is_empty());
    }

    #[test]
    fn alike_sets_follow_the_rule() {
        println!("input groups of one output form one set");
        let inputs: Vec<Option<String>> = ["IN0", "IN1", "IN2", "IN3"]
            .iter()
            .map(|input| {
                let when = or4_states(input, None)[0].when();
                alike(&group(input, Some(&when), 0.0, true), ArcKind::DominoInput, &or4_states(input, Some(&when)))
            })
            .collect();
        assert!(inputs[0].is_some() && inputs.iter().all(|set| *set == inputs[0]), "{inputs:?}");
        let mut other_pin = group("IN0", Some("CLK&!IN1&!IN2&!IN3"), 0.0, true);
        other_pin.pin = "OUT2".into();
        assert_ne!(alike(&other_pin, ArcKind::DominoInput, &or4_states("IN0", None)), inputs[0]);

        println!("clock groups with one input high form another set");
        let clock = |when: Option<&str>| alike(&group("CLK", when, 0.0, false), ArcKind::DominoClock, &or4_states("CLK", when));
        let single = clock(Some("IN0&!IN1&!IN2&!IN3"));
        assert!(single.is_some() && single != inputs[0]);
        assert_eq!(clock(Some("!IN0&!IN1&IN2&!IN3")), single);
        assert_eq!(clock(Some("IN0&IN1&IN2&IN3")), None);
        assert_eq!(clock(Some("IN0&IN1&IN2&!IN3")), None);
        assert_eq!(clock(None), None);
        assert_eq!(alike(&group("CLK", None, 0.0, false), ArcKind::DominoClock, &or4_states("CLK", Some("IN0&!IN1&!IN2&!IN3"))), None);

        println!("the rule reads the kind and the levels, not the pin names");
        let renamed = states("PHI&(A|B)", &["PHI", "A", "B"], "PHI", Some("!A&B"));
        let mut arc = group("PHI", Some("!A&B"), 0.0, false);
        arc.cell = "other_or2".into();
        assert_eq!(alike(&arc, ArcKind::DominoClock, &renamed).as_deref(), Some("other_or2 PHI to OUT with one input high"));
        assert_eq!(alike(&arc, ArcKind::Combinational, &renamed), None);
    }

    #[test]
    fn alike_groups_split_the_count_of_one_arc() {
        let total = |split: &[(usize, usize)]| split.iter().fold((0, 0), |sum, (uniform, band)| (sum.0 + uniform, sum.1 + band));
        println!("four members of 24 get 6 each, and a lone member gets all");
        assert_eq!(shares(24, 4, "set").unwrap(), vec![(3, 3); 4]);
        assert_eq!(shares(24, 1, "set").unwrap(), vec![(12, 12)]);
        assert_eq!(shares(25, 1, "set").unwrap(), vec![(12, 13)]);

        println!("an uneven split keeps half of each kind and even shares");
        for members in [3, 5, 7] {
            let split = shares(24, members, "set").unwrap();
            println!("  {members} members: {split:?}");
            assert_eq!(total(&split), (12, 12));
            let sizes: Vec<usize> = split.iter().map(|(uniform, band)| uniform + band).collect();
            assert!(sizes.iter().max().unwrap() - sizes.iter().min().unwrap() <= 1, "{sizes:?}");
            assert!(split.iter().all(|(uniform, band)| *uniform >= 1 && *band >= 1));
        }

        println!("every member needs one point of each kind");
        assert_eq!(shares(8, 4, "set").unwrap(), vec![(1, 1); 4]);
        let message = shares(7, 4, "domino_or4 inputs to OUT").unwrap_err().to_string();
        assert!(message.contains("4 groups of domino_or4 inputs to OUT") && message.contains("--count 8"), "{message}");
        assert!(shares(24, 0, "set").is_err());

        println!("sets of unequal size, interleaved, beside groups alone");
        let set = |name: &str| Some(name.to_string());
        let sets = vec![set("a"), set("b"), set("a"), None, set("b"), set("a"), set("b"), set("a"), set("b"), set("b"), set("c"), None];
        let split = share_points(&sets, 24).unwrap();
        for name in ["a", "b", "c"] {
            let members: Vec<(usize, usize)> = sets.iter().zip(&split).filter(|(s, _)| **s == set(name)).map(|(_, share)| *share).collect();
            println!("  set {name}: {members:?}");
            assert_eq!(total(&members), (12, 12), "{name}");
        }
        assert_eq!(split[3], (12, 12));
        assert_eq!(split[11], (12, 12));
        assert_eq!(split[10], (12, 12));
        assert_eq!(split[0], (3, 3));
        assert!(share_points(&sets, 9).is_err());
    }

    fn same(related: &str, when: Option<&str>, rise_only: bool) -> Vec<ArcTables> {
        SHIFTS.iter().map(|&shift| group(related, when, shift, rise_only)).collect()
    }

    #[test]
    fn a_domino_input_group_holds_the_rise_alone() {
        let when = Some("CLK&!IN1&!IN2&!IN3");
        println!("a rise-only input group, and a clock group with both edges");
        assert_eq!(held_edges(&group("IN0", when, 0.0, true), ArcKind::DominoInput, "in").unwrap(), vec![true]);
        assert_eq!(held_edges(&group("CLK", None, 0.0, false), ArcKind::DominoClock, "clock").unwrap(), vec![true, false]);
        assert_eq!(held_edges(&group("CLK", None, 0.0, false), ArcKind::Combinational, "plain").unwrap(), vec![true, false]);

        println!("an input group with a fall table, or without its rise, fails");
        let name = "domino_or4/IN0-OUT/CLK&!IN1&!IN2&!IN3";
        let message = held_edges(&group("IN0", when, 0.0, false), ArcKind::DominoInput, name).unwrap_err().to_string();
        println!("  {message}");
        assert!(message.contains(&format!("{name} has cell_fall and fall_transition, but a domino input group must hold cell_rise and rise_transition alone")), "{message}");
        let mut one = group("IN0", when, 0.0, true);
        one.fall_transition = Some(grown(0.0, 3.0));
        assert!(held_edges(&one, ArcKind::DominoInput, name).unwrap_err().to_string().contains("has fall_transition, but"));
        for lost in ["cell_rise", "rise_transition"] {
            let mut bare = group("IN0", when, 0.0, true);
            if lost == "cell_rise" {
                bare.cell_rise = None;
            } else {
                bare.rise_transition = None;
            }
            let message = held_edges(&bare, ArcKind::DominoInput, name).unwrap_err().to_string();
            println!("  {message}");
            assert!(message.contains(&format!("{name} lacks {lost}, and a domino input group")), "{message}");
        }

        println!("a clock or plain group without a fall table fails");
        let mut clock = group("CLK", None, 0.0, false);
        clock.fall_transition = None;
        assert!(held_edges(&clock, ArcKind::DominoClock, "clock").unwrap_err().to_string().contains("clock lacks fall_transition, and a domino clock group"));
        assert!(held_edges(&group("A", None, 0.0, true), ArcKind::Combinational, "plain").unwrap_err().to_string().contains("lacks cell_fall and fall_transition"));
    }

    fn edges(rise_delay: f64, fall_delay: f64, rise_slew: f64, fall_slew: f64) -> Edges {
        Edges { rise_delay, fall_delay, rise_slew, fall_slew }
    }

    #[test]
    fn rise_only_groups_draw_and_compare_the_rise_alone() {
        println!("a rise-only group draws its band from the rise alone");
        let input = same("IN0", Some("CLK&!IN1&!IN2&!IN3"), true);
        let input: Vec<&ArcTables> = input.iter().collect();
        let drawn = group_points(&input, &[true], &SHIFTS, 3, 3, &mut Draw::new(1, "in"), "in").unwrap();
        assert_eq!(drawn.len(), 6);
        let clock = same("CLK", Some("IN0&!IN1&!IN2&!IN3"), false);
        let clock: Vec<&ArcTables> = clock.iter().collect();
        assert_eq!(group_points(&clock, &[true, false], &SHIFTS, 3, 3, &mut Draw::new(1, "clock"), "clock").unwrap().len(), 9);

        println!("its runs give no fall rows, whatever their fall edge holds");
        let runs: Vec<(Edges, Edges)> = drawn.iter().map(|_| (edges(30e-12, f64::NAN, 20e-12, f64::NAN), edges(25e-12, f64::NAN, 18e-12, f64::NAN))).collect();
        let rows = compare(&input, &[true], &SHIFTS, &drawn, &runs, "in", Some(&"set".to_string())).unwrap();
        assert_eq!(rows.len(), 6);
        assert!(rows.iter().all(|row| row.edge == "rise" && row.set.as_deref() == Some("set") && row.table_delay.is_finite() && row.difference.is_finite()));

        println!("asked for the fall, a rise-only group fails rather than reading a table it lacks");
        assert!(compare(&input, &[true, false], &SHIFTS, &drawn, &runs, "in", None).unwrap_err().to_string().contains("in lacks a table"));
        assert!(group_points(&input, &[true, false], &SHIFTS, 3, 3, &mut Draw::new(1, "in"), "in").is_err());
        assert!(compare(&input, &[true], &SHIFTS, &drawn[1..], &runs, "in", None).is_err());
    }

    #[test]
    fn largest_delay_and_slew_are_taken_edge_by_edge_in_either_order() {
        // state one is slower on the rise, state two on the fall and in both slews,
        // and fresh, state two is slower on the rise
        let one = vec![edges(50e-12, 20e-12, 11e-12, 12e-12), edges(40e-12, 15e-12, 0.0, 0.0)];
        let two = vec![edges(30e-12, 60e-12, 21e-12, 22e-12), edges(42e-12, 45e-12, 0.0, 0.0)];
        for runs in [vec![one.clone(), two.clone()], vec![two.clone(), one.clone()]] {
            let slowest = slowest_edges(&runs).unwrap();
            println!("slowest: {slowest:?}");
            let (aged, fresh) = slowest[0];
            assert_eq!((aged.rise_delay, aged.rise_slew, fresh.rise_delay), (50e-12, 21e-12, 42e-12));
            assert_eq!((aged.fall_delay, aged.fall_slew, fresh.fall_delay), (60e-12, 22e-12, 45e-12));
        }
        assert!(slowest_edges(&[]).is_err());
        assert!(slowest_edges(&[one.clone(), two[..1].to_vec()]).is_err());
        assert!(slowest_edges(&[one[..1].to_vec()]).is_err());
    }

    #[test]
    fn report_names_the_groups_that_shared_points() {
        let mut rows = Vec::new();
        for (group, set, edge) in [
            ("domino_or4/IN0-OUT/CLK&!IN1&!IN2&!IN3", Some("domino_or4 inputs to OUT"), "rise"),
            ("domino_or4/IN1-OUT/CLK&!IN0&!IN2&!IN3", Some("domino_or4 inputs to OUT"), "rise"),
            ("domino_or4/CLK-OUT", None, "rise"),
            ("domino_or4/CLK-OUT", None, "fall"),
        ] {
            let mut row = compared(1e-12, 0.0, 0.0);
            (row.group, row.set, row.edge) = (group.into(), set.map(String::from), edge);
            rows.push(row);
        }
        let text = report(&rows, "jostle unseen");
        println!("{text}");
        assert!(text.contains("| domino_or4 inputs to OUT | domino_or4/IN0-OUT/CLK&!IN1&!IN2&!IN3, domino_or4/IN1-OUT/CLK&!IN0&!IN2&!IN3 |\n"));
        assert!(text.contains("| domino_or4/IN0-OUT/CLK&!IN1&!IN2&!IN3/rise | 1 |") && !text.contains("IN0-OUT/CLK&!IN1&!IN2&!IN3/fall"));
        assert!(text.contains("| domino_or4/CLK-OUT/fall | 1 |"));
        assert!(!report(&[compared(0.0, 0.0, 0.0)], "jostle unseen").contains("| set |"));

        // a disable group's zero slew is reported without a share
        let mut disable = compared(1e-12, 0.0, 0.0);
        (disable.group, disable.table_slew, disable.run_slew) = ("cell/EN-Z/disable".into(), 0.0, 0.0);
        let text = report(&[disable], "jostle unseen");
        assert!(text.contains("| cell/EN-Z/disable/rise | 1 | 1.00 ps (1.00%) | 0.00 ps | 0.00 ps | 0 |"), "{text}");
    }
}
