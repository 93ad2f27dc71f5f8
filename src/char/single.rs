// The slides' single fit

use crate::char::fit::{self, FitFile, Form, Worst};
use crate::char::measure::{Edges, Point, Request};
use crate::char::unseen::{clear, Draw};
use crate::char::{bench, cell, function};
use crate::kit::Corner;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The slides' range: loads 0 to 2 fF and input slews 10 to 110 ps.
pub const LOADS: [f64; 5] = [0.0, 0.5e-15, 1.0e-15, 1.5e-15, 2.0e-15];
pub const SLEWS: [f64; 5] = [10e-12, 35e-12, 60e-12, 85e-12, 110e-12];

pub const CELL: &str = "sky130_fd_sc_hd__nand2_1";
pub const RELATED: &str = "A";
pub const PIN: &str = "Y";

/// The four figures of an edge pair, with the table whose form each takes.
const FIGURES: [(&str, fn(&Edges) -> f64); 4] = [("cell_rise", |e| e.rise_delay), ("cell_fall", |e| e.fall_delay), ("rise_transition", |e| e.rise_slew), ("fall_transition", |e| e.fall_slew)];

/// One compared point of the study: the fit less the run, for one figure.
#[derive(Clone, Debug)]
pub struct Error {
    pub table: &'static str,
    pub point: Point,
    pub single: f64,
    /// the piecewise fit of the libraries, where its domain holds the point
    pub piecewise: Option<f64>,
    pub run: f64,
}

impl Error {
    fn worst(&self, fitted: f64) -> Worst {
        Worst { error: fitted - self.run, value: self.run, slew: self.point.slew, load: self.point.load, shift: self.point.shift }
    }
}

pub struct Study {
    /// coefficients of each table, in the variables scaled over the range
    pub coefficients: Vec<(&'static str, Vec<f64>)>,
    /// the fit at its own grid points
    pub grid: Vec<Error>,
    pub unseen: Vec<Error>,
}

/// Unseen points uniform over the range, clear of every grid line and shift.
pub fn points(seed: u64, count: usize, shifts: &[f64]) -> Result<Vec<Point>> {
    let mut draw = Draw::new(seed, "single fit");
    let span = |range: &[f64], x: f64| range[0] + x * (range[range.len() - 1] - range[0]);
    let mut out = Vec::new();
    for _ in 0..1000 * count {
        if out.len() == count {
            break;
        }
        let point = Point { slew: span(&SLEWS, draw.fraction()), load: span(&LOADS, draw.fraction()), shift: span(shifts, draw.fraction()) };
        if clear(point.slew, &SLEWS) && clear(point.load, &LOADS) && clear(point.shift, shifts) {
            out.push(point);
        }
    }
    if out.len() < count {
        bail!("only {} of {count} points clear of the grid in 1000 draws each", out.len());
    }
    Ok(out)
}

/// Run nand2_1 A to Y on the slides' grid at every shift, fit one set of
/// Eq. 3 and 4 to each table, and compare both that fit and the libraries'
/// piecewise one with direct runs at unseen points.
pub fn study(corner: &Corner, shifts: &[f64], pieces: &FitFile, count: usize, seed: u64, run_root: &Path) -> Result<Study> {
    let source = cell::named(CELL, corner)?;
    let bench = bench(&source.subckt, corner, run_root)?;
    let function = source.facts.outputs.iter().find(|(pin, _)| pin == PIN).with_context(|| format!("{CELL} has no output {PIN}"))?;
    let states = function::side_states(&crate::liberty::verilog::parse_function(&function.1)?, &source.facts.inputs, RELATED)?;
    let [state] = states.as_slice() else { bail!("{CELL} {RELATED} to {PIN} has {} side states, not one", states.len()) };

    // drive, grid and unseen points in one set of decks
    let label = format!("{CELL} {RELATED} to {PIN} single fit");
    let probe = Request::probe(RELATED, PIN, &state.levels, state.positive, &SLEWS, &[LOADS[1], LOADS[4]], shifts[shifts.len() - 1], label.clone());
    let drive = bench.drives(&[probe], &format!("{CELL} drive"))?[0];
    let mut grid_points = Vec::new();
    for &shift in shifts {
        for &slew in &SLEWS {
            for &load in &LOADS {
                grid_points.push(Point { slew, load, shift });
            }
        }
    }
    let unseen_points = points(seed, count, shifts)?;
    let request = |points: Vec<Point>| Request { related: RELATED, pin: PIN, levels: &state.levels, positive: state.positive, drive, points, label: label.clone(), kind: crate::char::ArcKind::Combinational };
    let runs = bench.run_requests(&[request(grid_points.clone()), request(unseen_points.clone())], &label)?;
    let (grid_runs, unseen_runs) = (&runs[0], &runs[1]);

    // one set of coefficients per table over the whole range
    let (slew_range, load_range, shift_range) = ([SLEWS[0], SLEWS[4]], [LOADS[0], LOADS[4]], [shifts[0], shifts[shifts.len() - 1]]);
    let piece_of = |coefficients: Vec<f64>| fit::Piece { slew: slew_range, load: load_range, coefficients };
    let mut coefficients = Vec::new();
    let mut grid_errors = Vec::new();
    let mut unseen_errors = Vec::new();
    let group = crate::char::unseen::group_name(CELL, RELATED, PIN, None, crate::model::TimingType::Combinational, None);
    for (table, figure) in FIGURES {
        let form = Form::of_table(table)?;
        let rows: Vec<(f64, f64, f64, f64)> = grid_points
            .iter()
            .zip(grid_runs)
            .map(|(point, edges)| (fit::scaled(point.load, load_range), fit::scaled(point.slew, slew_range), fit::scaled(point.shift, shift_range), figure(edges)))
            .collect();
        let piece = piece_of(fit::solve(form, &rows).with_context(|| format!("{table} of the single fit"))?);
        let piecewise = pieces.fit(&group, table);
        for (points, runs, out) in [(&grid_points, grid_runs, &mut grid_errors), (&unseen_points, unseen_runs, &mut unseen_errors)] {
            for (point, edges) in points.iter().zip(runs) {
                let inside = piecewise.filter(|fit| fit.pieces.iter().any(|piece| piece.holds(point.slew, point.load)));
                out.push(Error {
                    table,
                    point: *point,
                    single: piece.value(form, shift_range, point.slew, point.load, point.shift),
                    piecewise: inside.map(|fit| fit.value(pieces.shift_range(), point.slew, point.load, point.shift)).transpose()?,
                    run: figure(edges),
                });
            }
        }
        coefficients.push((table, piece.coefficients));
    }
    Ok(Study { coefficients, grid: grid_errors, unseen: unseen_errors })
}

/// Where a set of errors holds the bound, in plain numbers.
fn summary(errors: &[&Error], fitted: fn(&Error) -> Option<f64>) -> String {
    let judged: Vec<Worst> = errors.iter().filter_map(|e| fitted(e).map(|value| e.worst(value))).collect();
    if judged.is_empty() {
        return "no point".into();
    }
    let held = judged.iter().filter(|w| w.ratio() <= 1.0).count();
    let worst = judged.iter().copied().reduce(|a, b| fit::worse(Some(a), b)).unwrap_or(judged[0]);
    format!("{held} of {} hold, worst {}", judged.len(), worst.describe())
}

/// The report of the study, with the histograms it names.
pub fn report(study: &Study, command: &str, charts: (&str, &str)) -> String {
    let mut text = format!(
        "# The slides' single fit\n\nGenerated by `{command}`. {CELL} {RELATED} to {PIN} was run on the slides' own grid, loads of 0, 0.5, 1, 1.5 and 2 fF by input slews of 10, 35, 60, 85 and 110 ps at every shift, and one set of coefficients of Eq. 3 (delay) and Eq. 4 (slew) was fitted to each table over the whole range, with the same scaling and weights as the piecewise fit. Each figure is the fit less a direct run, against the bound of 5% or 2 ps. The piecewise fit is that of the libraries, compared where its domain (0.5 fF and up) holds the point.\n\n"
    );
    text += "| table | single fit at its grid points | single fit at unseen points | single fit at unseen points inside the piecewise domain | piecewise fit at the same points |\n|---|---|---|---|---|\n";
    for (table, _) in FIGURES {
        let grid: Vec<&Error> = study.grid.iter().filter(|e| e.table == table).collect();
        let unseen: Vec<&Error> = study.unseen.iter().filter(|e| e.table == table).collect();
        let shared: Vec<&Error> = unseen.iter().copied().filter(|e| e.piecewise.is_some()).collect();
        text += &format!(
            "| {table} | {} | {} | {} | {} |\n",
            summary(&grid, |e| Some(e.single)),
            summary(&unseen, |e| Some(e.single)),
            summary(&shared, |e| Some(e.single)),
            summary(&shared, |e| e.piecewise)
        );
    }

    // where one set misses, by region
    text += "\n## Where one set misses\n\n";
    let misses: Vec<&Error> = study.grid.iter().chain(&study.unseen).filter(|e| e.worst(e.single).ratio() > 1.0).collect();
    if misses.is_empty() {
        text += "One set holds the bound at every grid and unseen point.\n";
    } else {
        text += "| table | input slew (ps) | load (fF) | shift (mV) | run (ps) | error (ps) | share of the bound |\n|---|---|---|---|---|---|---|\n";
        for e in misses {
            let worst = e.worst(e.single);
            text += &format!(
                "| {} | {:.1} | {:.3} | {:.1} | {:.2} | {:+.2} | {:.2} |\n",
                e.table,
                e.point.slew * 1e12,
                e.point.load * 1e15,
                e.point.shift * 1e3,
                e.run * 1e12,
                worst.error * 1e12,
                worst.ratio()
            );
        }
    }
    text += &format!("\nThe error histograms of the unseen points inside the piecewise domain are [{}]({}) for the single fit and [{}]({}) for the piecewise fit.\n", charts.0, charts.0, charts.1, charts.1);

    text += "\n## Coefficients\n\nEach set is in the variables scaled to [-1, 1] over the range, in seconds, in the order of the slides' terms.\n\n| table | coefficients |\n|---|---|\n";
    for (table, values) in &study.coefficients {
        let shown: Vec<String> = values.iter().map(|v| format!("{v:.4e}")).collect();
        text += &format!("| {table} | {} |\n", shown.join(", "));
    }
    text
}

/// The percentage errors of the points inside the piecewise domain, of the
/// single fit and of the piecewise one.
pub fn shared_errors(study: &Study) -> (Vec<f64>, Vec<f64>) {
    let shared: Vec<&Error> = study.unseen.iter().filter(|e| e.piecewise.is_some() && e.run != 0.0).collect();
    let single = shared.iter().map(|e| 100.0 * (e.single - e.run) / e.run).collect();
    let piecewise = shared.iter().filter_map(|e| e.piecewise.map(|p| 100.0 * (p - e.run) / e.run)).collect();
    (single, piecewise)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_lie_inside_the_range_and_clear_of_the_grid() {
        let shifts = [0.0, 0.02, 0.05, 0.08];
        let drawn = points(1, 24, &shifts).unwrap();
        assert_eq!(drawn.len(), 24);
        for point in &drawn {
            assert!(point.slew > SLEWS[0] && point.slew < SLEWS[4] && point.load > LOADS[0] && point.load < LOADS[4], "{point:?}");
            assert!(clear(point.load, &LOADS) && clear(point.slew, &SLEWS) && clear(point.shift, &shifts), "{point:?}");
        }
        assert_eq!(points(1, 24, &shifts).unwrap(), drawn);
    }

    #[test]
    fn a_summary_counts_the_points_that_hold_and_names_the_worst() {
        let error = |run: f64, single: f64| Error { table: "cell_rise", point: Point { slew: 2e-11, load: 1e-15, shift: 0.0 }, single, piecewise: None, run };
        let (a, b) = (error(100e-12, 104e-12), error(100e-12, 93e-12));
        for order in [[&a, &b], [&b, &a]] {
            let text = summary(&order, |e| Some(e.single));
            assert!(text.starts_with("1 of 2 hold, worst -7.00 ps"), "{text}");
        }
        assert_eq!(summary(&[&a], |e| e.piecewise), "no point");
    }
}
