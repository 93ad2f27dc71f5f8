// Aged delay and slew polynomials

use crate::char::grid;
use crate::char::measure::Edges;
use crate::char::{ArcResult, CellResult, Tables};
use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Rows are weighted by 1/max(|value|, this), which matches 5% or 2 ps.
pub const WEIGHT_FLOOR_S: f64 = 40e-12;

/// Singular values below this share of the largest count as zero.
const RANK_TOLERANCE: f64 = 1e-10;

/// Positions in an interval, as shares of it, at which a piece is checked
/// against the tables' own interpolation.
const QUARTERS: [f64; 5] = [0.0, 0.25, 0.5, 0.75, 1.0];

/// Terms of Eq. 3 (delay) and Eq. 4 (slew) of the aging gate delay slides, in
/// their order, with C the load, t the input slew and dV the threshold shift.
pub const DELAY_TERMS: [&str; 10] = ["1", "C", "C^2", "C^3", "t", "t^2", "dV", "C*t", "dV*C", "dV*t"];
pub const SLEW_TERMS: [&str; 6] = ["1", "C", "t", "dV", "dV*t", "C*dV"];

/// Eq. 3 with the three terms that the aged-minus-fresh study adds.
const STUDY_TERMS: [&str; 13] = ["1", "C", "C^2", "C^3", "t", "t^2", "dV", "C*t", "dV*C", "dV*t", "dV^2", "dV^2*C", "dV^2*t"];

/// Tables of a timing group, in the order they are fitted and written.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    /// Eq. 3
    Delay,
    /// Eq. 4
    Slew,
    /// Eq. 3 with dV^2, dV^2*C and dV^2*t, never written
    Study,
}

impl Form {
    pub fn terms(self) -> &'static [&'static str] {
        match self {
            Form::Delay => &DELAY_TERMS,
            Form::Slew => &SLEW_TERMS,
            Form::Study => &STUDY_TERMS,
        }
    }

    /// The written form of a table: Eq. 3 for a delay, Eq. 4 for a slew.
    pub fn of_table(table: &str) -> Result<Form> {
        match table {
            "cell_rise" | "cell_fall" => Ok(Form::Delay),
            "rise_transition" | "fall_transition" => Ok(Form::Slew),
            other => bail!("{other:?} is not a delay or slew table"),
        }
    }

    /// Every term at scaled load `c`, slew `t` and shift `d`.
    pub fn row(self, c: f64, t: f64, d: f64) -> Vec<f64> {
        let delay = [1.0, c, c * c, c * c * c, t, t * t, d, c * t, d * c, d * t];
        match self {
            Form::Delay => delay.to_vec(),
            Form::Slew => vec![1.0, c, t, d, d * t, c * d],
            Form::Study => delay.into_iter().chain([d * d, d * d * c, d * d * t]).collect(),
        }
    }
}

/// A value scaled from `range` to [-1, 1].
pub fn scaled(x: f64, range: [f64; 2]) -> f64 {
    (2.0 * x - range[0] - range[1]) / (range[1] - range[0])
}

/// A value rounded to the six significant digits that the fit file keeps.
fn rounded(x: f64) -> f64 {
    format!("{x:.5e}").parse().unwrap_or(x)
}

/// One piece of a fit: its slew and load range, and the coefficients of its
/// form in the variables scaled to [-1, 1] over that range and over the
/// corner's shifts.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Piece {
    /// input slew (s)
    pub slew: [f64; 2],
    /// load (F)
    pub load: [f64; 2],
    pub coefficients: Vec<f64>,
}

impl Piece {
    pub fn holds(&self, slew: f64, load: f64) -> bool {
        slew >= self.slew[0] && slew <= self.slew[1] && load >= self.load[0] && load <= self.load[1]
    }

    /// The piece's value, with no check of its domain.
    pub fn value(&self, form: Form, shifts: [f64; 2], slew: f64, load: f64, shift: f64) -> f64 {
        let row = form.row(scaled(load, self.load), scaled(slew, self.slew), scaled(shift, shifts));
        row.iter().zip(&self.coefficients).map(|(term, coefficient)| term * coefficient).sum()
    }
}

/// The point where a figure is worst against its bound: the error (fit less
/// reference) and the reference value, in s.
#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
pub struct Worst {
    pub error: f64,
    pub value: f64,
    pub slew: f64,
    pub load: f64,
    pub shift: f64,
}

impl Worst {
    /// The error as a share of the 5% or 2 ps bound.
    pub fn ratio(&self) -> f64 {
        self.error.abs() / grid::bound(self.value)
    }

    pub fn describe(&self) -> String {
        let share = if self.value != 0.0 { format!(" ({:+.2}%)", 100.0 * self.error / self.value.abs()) } else { String::new() };
        format!("{:+.2} ps{share} at {:.4} ns, {:.5} pF, {:.0} mV", self.error * 1e12, self.slew * 1e9, self.load * 1e12, self.shift * 1e3)
    }
}

/// The worse of two, the first on a tie.
pub fn worse(first: Option<Worst>, second: Worst) -> Worst {
    match first {
        Some(first) if first.ratio() >= second.ratio() => first,
        _ => second,
    }
}

/// What the fit of one table holds at the points that made it.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Figures {
    /// worst at the simulated points, every shift
    pub simulated: Worst,
    /// worst against the tables' own interpolation at the quarter points
    pub quarter: Worst,
    /// of a delay table, the worst aged minus fresh delay of the fit less
    /// that of the runs at the simulated points (s)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub difference: Option<f64>,
    /// the same for the study's refit with three dV^2 terms added (s)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub study_difference: Option<f64>,
}

/// The fit of one table of one timing group.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct TableFit {
    pub group: String,
    pub table: String,
    pub figures: Figures,
    pub pieces: Vec<Piece>,
}

impl TableFit {
    pub fn form(&self) -> Result<Form> {
        Form::of_table(&self.table)
    }

    /// The fit at a point; outside every piece, or outside the shifts, is an error.
    pub fn value(&self, shifts: [f64; 2], slew: f64, load: f64, shift: f64) -> Result<f64> {
        let form = self.form()?;
        if !(shift >= shifts[0] && shift <= shifts[1]) {
            bail!("{} {}: shift {:.2} mV lies outside the fitted {:.0} to {:.0} mV", self.group, self.table, shift * 1e3, shifts[0] * 1e3, shifts[1] * 1e3);
        }
        let piece = self
            .pieces
            .iter()
            .find(|piece| piece.holds(slew, load))
            .with_context(|| format!("{} {}: {:.5} ns, {:.6} pF lies outside every piece of the fit", self.group, self.table, slew * 1e9, load * 1e12))?;
        Ok(piece.value(form, shifts, slew, load, shift))
    }
}

/// A table that has no fit, and why.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct LeftOut {
    pub group: String,
    pub table: String,
    pub reason: String,
}

/// Fits of every table of a cell's groups, and those left out.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct CellFit {
    pub fits: Vec<TableFit>,
    pub left_out: Vec<LeftOut>,
}

/// One table of one group as fitted: the written index, the values there at
/// every shift, and every simulated point with its value at every shift.
pub struct TableData {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub shifts: Vec<f64>,
    /// values[shift][slew][load]
    pub grid: Vec<Vec<Vec<f64>>>,
    /// (slew, load, value at each shift), the index points among them
    pub points: Vec<(f64, f64, Vec<f64>)>,
}

impl TableData {
    fn shift_range(&self) -> [f64; 2] {
        [self.shifts[0], self.shifts[self.shifts.len() - 1]]
    }
}

/// A piece's place as positions of index lines, first and last of each axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Span {
    pub slew: [usize; 2],
    pub load: [usize; 2],
}

impl Span {
    fn intervals(&self) -> usize {
        (self.slew[1] - self.slew[0]) * (self.load[1] - self.load[0])
    }

    /// Every way to cut the span on an index line, leaving two intervals or
    /// more of each axis in each part.
    fn cuts(&self) -> Vec<(Span, Span)> {
        let mut out = Vec::new();
        for k in self.slew[0] + 2..=self.slew[1].saturating_sub(2) {
            out.push((Span { slew: [self.slew[0], k], ..*self }, Span { slew: [k, self.slew[1]], ..*self }));
        }
        for k in self.load[0] + 2..=self.load[1].saturating_sub(2) {
            out.push((Span { load: [self.load[0], k], ..*self }, Span { load: [k, self.load[1]], ..*self }));
        }
        out
    }
}

/// Least squares by SVD of the weighted rows (c, t, d, value), each variable
/// already scaled. A rank below the number of terms is an error.
pub fn solve(form: Form, rows: &[(f64, f64, f64, f64)]) -> Result<Vec<f64>> {
    let count = form.terms().len();
    if rows.len() < count {
        bail!("{} points for {count} terms", rows.len());
    }
    let weights: Vec<f64> = rows.iter().map(|row| 1.0 / row.3.abs().max(WEIGHT_FLOOR_S)).collect();
    let mut matrix = DMatrix::zeros(rows.len(), count);
    for (r, &(c, t, d, _)) in rows.iter().enumerate() {
        for (k, term) in form.row(c, t, d).into_iter().enumerate() {
            matrix[(r, k)] = weights[r] * term;
        }
    }
    let target = DVector::from_iterator(rows.len(), rows.iter().zip(&weights).map(|(row, weight)| row.3 * weight));
    let svd = matrix.svd(true, true);
    let largest = svd.singular_values.max();
    if !(largest > 0.0) || !largest.is_finite() {
        bail!("the points give no term a value");
    }
    let rank = svd.rank(largest * RANK_TOLERANCE);
    if rank < count {
        bail!("the points determine {rank} of the {count} terms");
    }
    let solution = svd.solve(&target, largest * RANK_TOLERANCE).map_err(|error| anyhow::anyhow!("{error}"))?;
    if solution.iter().any(|x| !x.is_finite()) {
        bail!("the solve gave a coefficient that is not finite");
    }
    Ok(solution.iter().copied().collect())
}

/// How a piece holds: its worst at the simulated points and at the quarter points.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Held {
    pub simulated: Worst,
    pub quarter: Worst,
}

impl Held {
    pub fn ratio(&self) -> f64 {
        self.simulated.ratio().max(self.quarter.ratio())
    }
}

fn piece_of(data: &TableData, span: Span, coefficients: Vec<f64>) -> Piece {
    Piece { slew: [data.slews[span.slew[0]], data.slews[span.slew[1]]], load: [data.loads[span.load[0]], data.loads[span.load[1]]], coefficients }
}

/// Fit `form` to the simulated points inside a span, at every shift.
pub fn fit_span(data: &TableData, form: Form, span: Span) -> Result<Piece> {
    let frame = piece_of(data, span, Vec::new());
    let range = data.shift_range();
    let mut rows = Vec::new();
    for (slew, load, values) in data.points.iter().filter(|(slew, load, _)| frame.holds(*slew, *load)) {
        for (&shift, &value) in data.shifts.iter().zip(values) {
            rows.push((scaled(*load, frame.load), scaled(*slew, frame.slew), scaled(shift, range), value));
        }
    }
    let coefficients = solve(form, &rows)?.into_iter().map(rounded).collect();
    Ok(Piece { coefficients, ..frame })
}

/// The worst of a piece at the simulated points inside it, and at the quarter
/// points of every interval inside it against the tables' bilinear values.
pub fn held(data: &TableData, form: Form, span: Span, piece: &Piece) -> Held {
    let range = data.shift_range();
    let mut simulated: Option<Worst> = None;
    for (slew, load, values) in data.points.iter().filter(|(slew, load, _)| piece.holds(*slew, *load)) {
        for (&shift, &value) in data.shifts.iter().zip(values) {
            let error = piece.value(form, range, *slew, *load, shift) - value;
            simulated = Some(worse(simulated, Worst { error, value, slew: *slew, load: *load, shift }));
        }
    }
    let mut quarter: Option<Worst> = None;
    for i in span.slew[0]..span.slew[1] {
        for j in span.load[0]..span.load[1] {
            for &u in &QUARTERS {
                for &v in &QUARTERS {
                    if (u == 0.0 || u == 1.0) && (v == 0.0 || v == 1.0) {
                        continue;
                    }
                    let slew = data.slews[i] + u * (data.slews[i + 1] - data.slews[i]);
                    let load = data.loads[j] + v * (data.loads[j + 1] - data.loads[j]);
                    for (k, &shift) in data.shifts.iter().enumerate() {
                        let at = &data.grid[k];
                        let value = (1.0 - u) * (1.0 - v) * at[i][j] + u * (1.0 - v) * at[i + 1][j] + (1.0 - u) * v * at[i][j + 1] + u * v * at[i + 1][j + 1];
                        let error = piece.value(form, range, slew, load, shift) - value;
                        quarter = Some(worse(quarter, Worst { error, value, slew, load, shift }));
                    }
                }
            }
        }
    }
    let none = Worst { error: 0.0, value: 0.0, slew: piece.slew[0], load: piece.load[0], shift: range[0] };
    Held { simulated: simulated.unwrap_or(none), quarter: quarter.unwrap_or(none) }
}

/// Fits a search may make for one table before it gives up.
pub const MAX_FITS: usize = 20000;

/// What to do with one span: keep its piece, or try its cuts in order.
#[derive(Debug)]
pub enum Step {
    Holds(Piece, Held),
    Cut(Vec<(Span, Span)>),
    Misses(Option<Held>),
}

/// A search for pieces that cover the index, each fit made once.
pub struct Search<'a> {
    data: &'a TableData,
    form: Form,
    fitted: std::collections::HashMap<(usize, usize, usize, usize), Option<(Piece, Held)>>,
    solved: std::collections::HashMap<(usize, usize, usize, usize), Option<Vec<(Span, Piece, Held)>>>,
    pub fits: usize,
    limit: usize,
}

fn key(span: Span) -> (usize, usize, usize, usize) {
    (span.slew[0], span.slew[1], span.load[0], span.load[1])
}

impl<'a> Search<'a> {
    pub fn new(data: &'a TableData, form: Form, limit: usize) -> Search<'a> {
        Search { data, form, fitted: Default::default(), solved: Default::default(), fits: 0, limit }
    }

    /// The span's piece and how it holds, or None where its points cannot
    /// determine every term.
    fn fit(&mut self, span: Span) -> std::result::Result<Option<(Piece, Held)>, Refusal> {
        if let Some(found) = self.fitted.get(&key(span)) {
            return Ok(found.clone());
        }
        if self.fits == self.limit {
            return Err(Refusal::Search { fits: self.limit, exhausted: false });
        }
        self.fits += 1;
        let found = fit_span(self.data, self.form, span).ok().map(|piece| {
            let held = held(self.data, self.form, span, &piece);
            (piece, held)
        });
        self.fitted.insert(key(span), found.clone());
        Ok(found)
    }

    /// Fit a span and judge it. A span that misses lists its cuts, those that
    /// leave the most intervals in parts that hold first, then those whose
    /// worse part misses least.
    pub fn step(&mut self, span: Span) -> std::result::Result<Step, Refusal> {
        let own = self.fit(span)?;
        if let Some((piece, held)) = &own {
            if held.ratio() <= 1.0 {
                return Ok(Step::Holds(piece.clone(), *held));
            }
        }
        let mut scored = Vec::new();
        for (first, second) in span.cuts() {
            let ratio = |found: Option<(Piece, Held)>| found.map_or(f64::INFINITY, |(_, held)| held.ratio());
            let (a, b) = (ratio(self.fit(first)?), ratio(self.fit(second)?));
            let kept = if a <= 1.0 { first.intervals() } else { 0 } + if b <= 1.0 { second.intervals() } else { 0 };
            scored.push((kept, a.max(b), (first, second)));
        }
        if scored.is_empty() {
            return Ok(Step::Misses(own.map(|(_, held)| held)));
        }
        scored.sort_by(|x, y| y.0.cmp(&x.0).then(x.1.total_cmp(&y.1)));
        Ok(Step::Cut(scored.into_iter().map(|(_, _, cut)| cut).collect()))
    }

    /// Pieces that cover a span and each hold, trying the next cut where the
    /// parts of one cannot be covered.
    pub fn solve(&mut self, span: Span) -> std::result::Result<Option<Vec<(Span, Piece, Held)>>, Refusal> {
        if let Some(found) = self.solved.get(&key(span)) {
            return Ok(found.clone());
        }
        let found = match self.step(span)? {
            Step::Holds(piece, held) => Some(vec![(span, piece, held)]),
            Step::Misses(_) => None,
            Step::Cut(cuts) => {
                let mut found = None;
                for (first, second) in cuts {
                    let Some(mut left) = self.solve(first)? else { continue };
                    let Some(right) = self.solve(second)? else { continue };
                    left.extend(right);
                    found = Some(left);
                    break;
                }
                found
            }
        };
        self.solved.insert(key(span), found.clone());
        Ok(found)
    }
}

/// Why a table has no fit.
#[derive(Debug)]
pub enum Refusal {
    /// the index or points cannot determine every term
    Terms(String),
    /// every piece that cannot be cut and that holds this cell misses, the
    /// best as given, or none determines its terms
    Uncovered { slew: [f64; 2], load: [f64; 2], best: Option<Held> },
    /// no cover was found: in this many fits, or within the limit
    Search { fits: usize, exhausted: bool },
}

impl Refusal {
    pub fn reason(&self) -> String {
        match self {
            Refusal::Terms(text) => text.clone(),
            Refusal::Uncovered { slew, load, best } => {
                let place = format!("{:.4} to {:.4} ns and {:.5} to {:.5} pF", slew[0] * 1e9, slew[1] * 1e9, load[0] * 1e12, load[1] * 1e12);
                match best {
                    Some(held) => {
                        let (what, worst) = if held.simulated.ratio() >= held.quarter.ratio() { ("a simulated point", held.simulated) } else { ("a quarter point", held.quarter) };
                        format!("every piece of two or three intervals on each axis that holds the cell {place} misses, the best at {what} by {}, {:.3} times the 5% or 2 ps bound", worst.describe(), worst.ratio())
                    }
                    None => format!("no piece of two or three intervals on each axis that holds the cell {place} determines every term"),
                }
            }
            Refusal::Search { fits, exhausted: true } => format!("every cell lies in a piece of two or three intervals on each axis that holds, but no set of pieces that hold covers the index ({fits} fits tried)"),
            Refusal::Search { fits, exhausted: false } => format!("no set of pieces that hold was found within the limit of {fits} fits"),
        }
    }
}

/// Pieces that cover the whole index and each hold the bound, with their
/// figures. Every cell must first lie in some piece of two or three
/// intervals on each axis that holds, as a piece that cannot be cut.
pub fn pieces(data: &TableData, form: Form) -> std::result::Result<Vec<(Span, Piece, Held)>, Refusal> {
    pieces_within(data, form, MAX_FITS)
}

/// The same, giving up after `limit` fits.
pub fn pieces_within(data: &TableData, form: Form, limit: usize) -> std::result::Result<Vec<(Span, Piece, Held)>, Refusal> {
    let (slews, loads) = (data.slews.len(), data.loads.len());
    if slews < 3 || loads < 3 {
        return Err(Refusal::Terms(format!(
            "the index has {slews} slew and {loads} load lines, and a piece needs two intervals of each so that every term is determined"
        )));
    }
    let mut search = Search::new(data, form, limit);

    // every cell in a small piece that holds
    let mut best: Vec<Vec<Option<Held>>> = vec![vec![None; loads - 1]; slews - 1];
    let mut covered = vec![vec![false; loads - 1]; slews - 1];
    for width in [2, 3] {
        for height in [2, 3] {
            for i in 0..slews.saturating_sub(width) {
                for j in 0..loads.saturating_sub(height) {
                    let span = Span { slew: [i, i + width], load: [j, j + height] };
                    let Some((_, held)) = search.fit(span)? else { continue };
                    for row in &mut best[i..i + width] {
                        for cell in &mut row[j..j + height] {
                            if cell.is_none_or(|other| held.ratio() < other.ratio()) {
                                *cell = Some(held);
                            }
                        }
                    }
                    if held.ratio() <= 1.0 {
                        for row in &mut covered[i..i + width] {
                            row[j..j + height].iter_mut().for_each(|cell| *cell = true);
                        }
                    }
                }
            }
        }
    }
    for i in 0..slews - 1 {
        for j in 0..loads - 1 {
            if !covered[i][j] {
                return Err(Refusal::Uncovered { slew: [data.slews[i], data.slews[i + 1]], load: [data.loads[j], data.loads[j + 1]], best: best[i][j] });
            }
        }
    }

    search.solve(Span { slew: [0, slews - 1], load: [0, loads - 1] })?.ok_or(Refusal::Search { fits: search.fits, exhausted: true })
}

/// Worst aged minus fresh of each piece less that of the simulated points,
/// with the piece's value from `value`.
fn difference(data: &TableData, pieces: &[Piece], value: impl Fn(usize, f64, f64, f64) -> f64) -> f64 {
    let mut worst: f64 = 0.0;
    for (p, piece) in pieces.iter().enumerate() {
        for (slew, load, values) in data.points.iter().filter(|(slew, load, _)| piece.holds(*slew, *load)) {
            let fresh = value(p, *slew, *load, data.shifts[0]);
            for (k, &shift) in data.shifts.iter().enumerate().skip(1) {
                let off = (value(p, *slew, *load, shift) - fresh) - (values[k] - values[0]);
                worst = worst.max(off.abs());
            }
        }
    }
    worst
}

/// Fit one table, with its figures and, for a delay, the study's refit.
pub fn fit_table(data: &TableData, group: &str, table: &str) -> std::result::Result<TableFit, Refusal> {
    let form = Form::of_table(table).map_err(|error| Refusal::Terms(format!("{error:#}")))?;
    let found = pieces(data, form)?;
    let mut simulated = None;
    let mut quarter = None;
    for (_, _, held) in &found {
        simulated = Some(worse(simulated, held.simulated));
        quarter = Some(worse(quarter, held.quarter));
    }
    let spans: Vec<Span> = found.iter().map(|(span, ..)| *span).collect();
    let pieces: Vec<Piece> = found.into_iter().map(|(_, piece, _)| piece).collect();
    let range = data.shift_range();
    let (difference_of_fit, study) = if form == Form::Delay {
        let own = difference(data, &pieces, |p, slew, load, shift| pieces[p].value(form, range, slew, load, shift));
        // the study's refit of the same spans, where its terms are determined
        let refits: Option<Vec<Piece>> = spans.iter().map(|&span| fit_span(data, Form::Study, span).ok()).collect();
        let study = refits.map(|refits| difference(data, &refits, |p, slew, load, shift| refits[p].value(Form::Study, range, slew, load, shift)));
        (Some(own), study)
    } else {
        (None, None)
    };
    let none = Worst { error: 0.0, value: 0.0, slew: 0.0, load: 0.0, shift: 0.0 };
    Ok(TableFit {
        group: group.to_string(),
        table: table.to_string(),
        figures: Figures { simulated: simulated.unwrap_or(none), quarter: quarter.unwrap_or(none), difference: difference_of_fit, study_difference: study },
        pieces,
    })
}

fn figure_of(table: &str) -> fn(&Edges) -> f64 {
    match table {
        "cell_rise" => |e| e.rise_delay,
        "cell_fall" => |e| e.fall_delay,
        "rise_transition" => |e| e.rise_slew,
        _ => |e| e.fall_slew,
    }
}

fn values_of<'a>(tables: &'a Tables, table: &str) -> &'a Vec<Vec<f64>> {
    match table {
        "cell_rise" => &tables.cell_rise,
        "cell_fall" => &tables.cell_fall,
        "rise_transition" => &tables.rise_transition,
        _ => &tables.fall_transition,
    }
}

/// The data of one table of a group that holds the slowest of `members`.
pub fn table_data(arc: &ArcResult, shifts: &[f64], members: &[usize], table: &str) -> Result<TableData> {
    let figure = figure_of(table);
    let mut grid = Vec::new();
    for k in 0..shifts.len() {
        let mut values = values_of(&arc.tables[members[0]][k], table).clone();
        for &other in &members[1..] {
            for (row, other_row) in values.iter_mut().zip(values_of(&arc.tables[other][k], table)) {
                for (value, other) in row.iter_mut().zip(other_row) {
                    *value = value.max(*other);
                }
            }
        }
        grid.push(values);
    }
    let mut points = Vec::new();
    for (i, &slew) in arc.slews.iter().enumerate() {
        for (j, &load) in arc.loads.iter().enumerate() {
            points.push((slew, load, grid.iter().map(|values| values[i][j]).collect()));
        }
    }

    // runs off the index, the slowest of the members at each place, as the group's table holds them
    for place in arc.checks.iter().filter(|check| check.state == members[0]) {
        let mut runs: Vec<&Vec<Edges>> = Vec::new();
        for &member in members {
            let check = arc
                .checks
                .iter()
                .find(|check| check.state == member && check.slew == place.slew && check.load == place.load)
                .with_context(|| format!("side state {member} has no run at {:e} s, {:e} F", place.slew, place.load))?;
            if check.edges.len() != shifts.len() {
                bail!("a run off the index has {} shifts, not {}", check.edges.len(), shifts.len());
            }
            runs.push(&check.edges);
        }
        let values = (0..shifts.len()).map(|k| figure(&crate::char::slowest_edges(&runs.iter().map(|edges| edges[k]).collect::<Vec<Edges>>()))).collect();
        points.push((place.slew, place.load, values));
    }
    Ok(TableData { slews: arc.slews.clone(), loads: arc.loads.clone(), shifts: shifts.to_vec(), grid, points })
}

/// Fit every table of every group that the libraries write for a cell.
pub fn fit_cell(result: &CellResult) -> Result<CellFit> {
    let mut jobs = Vec::new();
    for arc in &result.arcs {
        let mixed = arc.sense == crate::model::Sense::NonUnate && arc.kind == crate::char::ArcKind::Combinational;
        for group in arc.groups() {
            let name = crate::char::unseen::group_name(&result.cell, &arc.related, &arc.pin, group.when.as_deref(), group.timing_type, mixed.then_some(group.sense));
            for table in TABLES.iter().filter(|table| !arc.rise_only() || table.contains("rise")) {
                jobs.push((arc, group.members.clone(), name.clone(), *table));
            }
        }
    }
    let done: Vec<Result<std::result::Result<TableFit, LeftOut>>> = jobs
        .par_iter()
        .map(|(arc, members, name, table)| {
            let data = table_data(arc, &result.shifts, members, table).with_context(|| format!("{name} {table}"))?;
            Ok(fit_table(&data, name, table).map_err(|refusal| LeftOut { group: name.clone(), table: table.to_string(), reason: refusal.reason() }))
        })
        .collect();
    let mut out = CellFit::default();
    for outcome in done {
        match outcome? {
            Ok(fit) => out.fits.push(fit),
            Err(left) => out.left_out.push(left),
        }
    }
    Ok(out)
}

/// The fits of a corner as written beside its libraries.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct FitFile {
    pub generated: String,
    pub corner: String,
    pub units: String,
    pub shifts: Vec<f64>,
    pub scaling: String,
    pub terms: std::collections::BTreeMap<String, Vec<String>>,
    pub fits: Vec<TableFit>,
    pub left_out: Vec<LeftOut>,
}

pub const UNITS: &str = "slew and piece ranges in s, load in F, shift in V, coefficients in s";
pub const SCALING: &str = "each variable x of a piece is scaled to (2x - low - high) / (high - low) over the piece's own slew or load range, and the shift over the file's first and last shift; C is the load, t the input slew and dV the shift";

impl FitFile {
    pub fn new(generated: &str, corner: &str, shifts: &[f64], cells: &[CellFit]) -> FitFile {
        let mut terms = std::collections::BTreeMap::new();
        for table in TABLES {
            let form = Form::of_table(table).unwrap_or(Form::Delay);
            terms.insert(table.to_string(), form.terms().iter().map(|term| term.to_string()).collect());
        }
        FitFile {
            generated: generated.to_string(),
            corner: corner.to_string(),
            units: UNITS.to_string(),
            shifts: shifts.to_vec(),
            scaling: SCALING.to_string(),
            terms,
            fits: cells.iter().flat_map(|cell| cell.fits.iter().cloned()).collect(),
            left_out: cells.iter().flat_map(|cell| cell.left_out.iter().cloned()).collect(),
        }
    }

    pub fn shift_range(&self) -> [f64; 2] {
        [self.shifts[0], self.shifts[self.shifts.len() - 1]]
    }

    /// The file's text: JSON with one line per piece.
    pub fn text(&self) -> Result<String> {
        let mut text = String::from("{\n");
        text += &format!("  \"generated\": {},\n", json(&self.generated)?);
        text += &format!("  \"corner\": {},\n", json(&self.corner)?);
        text += &format!("  \"units\": {},\n", json(&self.units)?);
        text += &format!("  \"shifts\": {},\n", json(&self.shifts)?);
        text += &format!("  \"scaling\": {},\n", json(&self.scaling)?);
        text += &format!("  \"terms\": {},\n", json(&self.terms)?);
        text += "  \"fits\": [";
        for (f, fit) in self.fits.iter().enumerate() {
            text += if f == 0 { "\n" } else { ",\n" };
            text += &format!("    {{\"group\": {}, \"table\": {}, \"figures\": {}, \"pieces\": [", json(&fit.group)?, json(&fit.table)?, json(&fit.figures)?);
            for (p, piece) in fit.pieces.iter().enumerate() {
                text += if p == 0 { "\n" } else { ",\n" };
                text += &format!("      {}", json(piece)?);
            }
            text += "\n    ]}";
        }
        text += "\n  ],\n  \"left_out\": [";
        for (l, left) in self.left_out.iter().enumerate() {
            text += if l == 0 { "\n" } else { ",\n" };
            text += &format!("    {}", json(left)?);
        }
        text += "\n  ]\n}\n";
        Ok(text)
    }

    /// Read and check a fit file; every error names it.
    pub fn read(path: &Path) -> Result<FitFile> {
        let name = path.display();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read fit file {name}"))?;
        let file: FitFile = serde_json::from_str(&text).with_context(|| format!("{name} is not a whole fit file"))?;
        file.check().with_context(|| format!("fit file {name}"))?;
        Ok(file)
    }

    /// Check that every piece is whole and every table named once.
    pub fn check(&self) -> Result<()> {
        if self.shifts.len() < 2 || self.shifts[0] != 0.0 || self.shifts.windows(2).any(|pair| !(pair[0] < pair[1])) {
            bail!("the shifts {:?} do not ascend from 0", self.shifts);
        }
        let mut seen = std::collections::BTreeSet::new();
        for fit in &self.fits {
            let name = format!("{} {}", fit.group, fit.table);
            let form = fit.form().with_context(|| name.clone())?;
            if !seen.insert((fit.group.clone(), fit.table.clone())) {
                bail!("{name} is fitted twice");
            }
            if fit.pieces.is_empty() {
                bail!("{name} has no piece");
            }
            for piece in &fit.pieces {
                let count = form.terms().len();
                if piece.coefficients.len() != count {
                    bail!("{name}: a piece has {} coefficients, but its equation has {count} terms", piece.coefficients.len());
                }
                let ordered = |range: [f64; 2]| range.iter().all(|x| x.is_finite()) && range[0] < range[1];
                if !ordered(piece.slew) || !ordered(piece.load) {
                    bail!("{name}: a piece's slew or load range is empty or not finite");
                }
                if piece.coefficients.iter().any(|c| !c.is_finite()) {
                    bail!("{name}: a coefficient is not finite");
                }
            }
        }
        for left in &self.left_out {
            Form::of_table(&left.table).with_context(|| left.group.clone())?;
            if left.reason.trim().is_empty() {
                bail!("{} {} is left out with no reason", left.group, left.table);
            }
            if !seen.insert((left.group.clone(), left.table.clone())) {
                bail!("{} {} is both fitted and left out, or left out twice", left.group, left.table);
            }
        }
        Ok(())
    }

    pub fn fit(&self, group: &str, table: &str) -> Option<&TableFit> {
        self.fits.iter().find(|fit| fit.group == group && fit.table == table)
    }

    pub fn left(&self, group: &str, table: &str) -> Option<&LeftOut> {
        self.left_out.iter().find(|left| left.group == group && left.table == table)
    }
}

fn json<T: Serialize + ?Sized>(value: &T) -> Result<String> {
    Ok(serde_json::to_string(value)?)
}

/// The fit file of a corner in a folder of libraries.
pub fn file_path(folder: &Path, corner: &str) -> std::path::PathBuf {
    folder.join(format!("jostle_{corner}_fit.json"))
}

/// The table of a group that holds the delay or slew of an output edge.
pub fn table_of(rise: bool, delay: bool) -> &'static str {
    match (rise, delay) {
        (true, true) => "cell_rise",
        (false, true) => "cell_fall",
        (true, false) => "rise_transition",
        (false, false) => "fall_transition",
    }
}

/// Check that the fit file holds or leaves out every table of the libraries'
/// groups and nothing else, and that the pending list names exactly the
/// tables it leaves out. `tables` gives each group of the libraries with the
/// tables it holds.
pub fn coverage(file: &FitFile, tables: &[(String, Vec<&'static str>)], listed: &[String], path: &Path, pending: &Path) -> Result<()> {
    let mut problems = Vec::new();
    let mut wanted = std::collections::BTreeSet::new();
    for (group, held) in tables {
        for table in held {
            wanted.insert((group.clone(), table.to_string()));
            if file.fit(group, table).is_none() && file.left(group, table).is_none() {
                problems.push(format!("{} neither fits nor leaves out {group} {table}", path.display()));
            }
        }
    }
    for (group, table) in file.fits.iter().map(|fit| (&fit.group, &fit.table)).chain(file.left_out.iter().map(|left| (&left.group, &left.table))) {
        if !wanted.contains(&(group.clone(), table.clone())) {
            problems.push(format!("{} holds {group} {table}, which the libraries do not", path.display()));
        }
    }
    for left in &file.left_out {
        if !listed.contains(&format!("{}/{}", left.group, left.table)) {
            problems.push(format!("{} leaves out {} {}, which {} does not list as fit:{}:{}/{}", path.display(), left.group, left.table, pending.display(), file.corner, left.group, left.table));
        }
    }
    for item in listed {
        let found = item.rsplit_once('/').is_some_and(|(group, table)| file.left(group, table).is_some());
        if !found {
            problems.push(format!("{} lists fit:{}:{item}, which {} does not leave out", pending.display(), file.corner, path.display()));
        }
    }
    if !problems.is_empty() {
        bail!("the fits do not match the libraries and the pending list:\n  {}", problems.join("\n  "));
    }
    Ok(())
}

/// Check that every table of `built` is fitted or left out exactly as in
/// `committed`, and return how many were compared.
pub fn same_as(built: &FitFile, committed: &FitFile, built_path: &Path, committed_path: &Path) -> Result<usize> {
    if built.fits.is_empty() && built.left_out.is_empty() {
        bail!("{} holds no table", built_path.display());
    }
    if built.shifts != committed.shifts {
        bail!("{} was fitted at the shifts {:?}, {} at {:?}", built_path.display(), built.shifts, committed_path.display(), committed.shifts);
    }
    let mut problems = Vec::new();
    for fit in &built.fits {
        match committed.fit(&fit.group, &fit.table) {
            None => problems.push(format!("{} {} has no fit in {}", fit.group, fit.table, committed_path.display())),
            Some(other) if other.pieces.len() != fit.pieces.len() => problems.push(format!("{} {} has {} pieces, and {} in {}", fit.group, fit.table, fit.pieces.len(), other.pieces.len(), committed_path.display())),
            Some(other) if other != fit => {
                let apart = fit.pieces.iter().zip(&other.pieces).flat_map(|(a, b)| a.coefficients.iter().zip(&b.coefficients).map(|(x, y)| (x - y).abs())).fold(0.0, f64::max);
                problems.push(format!("{} {} differs from {}, its coefficients by up to {apart:e} s", fit.group, fit.table, committed_path.display()));
            }
            Some(_) => {}
        }
    }
    for left in &built.left_out {
        if committed.left(&left.group, &left.table) != Some(left) {
            problems.push(format!("{} {} is left out ({}), but not so in {}", left.group, left.table, left.reason, committed_path.display()));
        }
    }
    if !problems.is_empty() {
        bail!("{} does not match the committed fits:\n  {}", built_path.display(), problems.join("\n  "));
    }
    Ok(built.fits.len() + built.left_out.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SHIFTS: [f64; 4] = [0.0, 0.02, 0.05, 0.08];

    /// A table over an index, from a function of scaled (c, t, d) over the
    /// whole index, with a centre run in every cell.
    fn data(slews: &[f64], loads: &[f64], value: impl Fn(f64, f64, f64) -> f64) -> TableData {
        let (slew_range, load_range) = ([slews[0], slews[slews.len() - 1]], [loads[0], loads[loads.len() - 1]]);
        let at = |slew: f64, load: f64, shift: f64| value(scaled(load, load_range), scaled(slew, slew_range), scaled(shift, [0.0, 0.08]));
        let grid: Vec<Vec<Vec<f64>>> = SHIFTS.iter().map(|&shift| slews.iter().map(|&slew| loads.iter().map(|&load| at(slew, load, shift)).collect()).collect()).collect();
        let mut points = Vec::new();
        for &slew in slews {
            for &load in loads {
                points.push((slew, load, SHIFTS.iter().map(|&shift| at(slew, load, shift)).collect()));
            }
        }
        for i in 0..slews.len() - 1 {
            for j in 0..loads.len() - 1 {
                let (slew, load) = (0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1]));
                points.push((slew, load, SHIFTS.iter().map(|&shift| at(slew, load, shift)).collect()));
            }
        }
        TableData { slews: slews.to_vec(), loads: loads.to_vec(), shifts: SHIFTS.to_vec(), grid, points }
    }

    const SLEWS: [f64; 5] = [10e-12, 20e-12, 30e-12, 40e-12, 50e-12];
    const LOADS: [f64; 5] = [1e-15, 2e-15, 4e-15, 7e-15, 11e-15];

    #[test]
    fn the_solve_recovers_a_polynomial_of_known_coefficients() {
        let known = [120e-12, 35e-12, -6e-12, 2.5e-12, 18e-12, -4e-12, 9e-12, 3e-12, 1.5e-12, -0.8e-12];
        let mut rows = Vec::new();
        for c in [-1.0, -0.6, -0.1, 0.4, 1.0] {
            for t in [-1.0, -0.3, 0.2, 0.7, 1.0] {
                for d in [-1.0, -0.5, 0.25, 1.0] {
                    let value: f64 = Form::Delay.row(c, t, d).iter().zip(&known).map(|(a, b)| a * b).sum();
                    rows.push((c, t, d, value));
                }
            }
        }
        let found = solve(Form::Delay, &rows).unwrap();
        for (got, want) in found.iter().zip(&known) {
            assert!((got - want).abs() < 1e-9 * 120e-12, "{got:e} against {want:e}");
        }
    }

    #[test]
    fn loads_of_three_values_are_refused_as_rank_deficient() {
        let mut rows = Vec::new();
        for c in [-1.0, 0.0, 1.0] {
            for t in [-1.0, -0.5, 0.0, 0.5, 1.0] {
                for d in [-1.0, -0.5, 0.25, 1.0] {
                    rows.push((c, t, d, 50e-12 + 10e-12 * c + 5e-12 * t));
                }
            }
        }
        let message = format!("{:#}", solve(Form::Delay, &rows).unwrap_err());
        assert!(message.contains("determine 9 of the 10 terms"), "{message}");

        // Eq. 4 has no C^3, so the same points determine it
        assert!(solve(Form::Slew, &rows).is_ok());
    }

    /// A convex slew term whose bilinear table misses it at every interval's
    /// midpoint by `share` of the 2 ps bound; values stay under 40 ps.
    fn bowed(share: f64) -> TableData {
        // t steps by 0.5, so the midpoint of an interval lies k/16 off the chord
        let k = share * 2e-12 * 16.0;
        data(&SLEWS, &LOADS, move |_, t, _| 5e-12 + k * t * t)
    }

    #[test]
    fn a_piece_just_over_the_bound_at_a_quarter_point_is_cut_and_one_just_under_is_kept() {
        let whole = Span { slew: [0, 4], load: [0, 4] };
        let over = bowed(1.01);
        match Search::new(&over, Form::Delay, MAX_FITS).step(whole).unwrap() {
            Step::Cut(cuts) => {
                assert_eq!(cuts.len(), 2, "{cuts:?}");
                assert!(cuts.iter().all(|(first, second)| first.intervals() + second.intervals() == whole.intervals()));
            }
            other => panic!("expected a cut, got {other:?}"),
        }
        let under = bowed(0.99);
        match Search::new(&under, Form::Delay, MAX_FITS).step(whole).unwrap() {
            Step::Holds(_, held) => {
                assert!((held.quarter.ratio() - 0.99).abs() < 1e-3, "{held:?}");
                assert!(held.simulated.ratio() < 1e-3, "{held:?}");
            }
            other => panic!("expected the piece to hold, got {other:?}"),
        }
        assert_eq!(pieces(&under, Form::Delay).unwrap().len(), 1);

        // every part misses alike, so the table is left out with the quarter point named
        match pieces(&over, Form::Delay) {
            Err(refusal @ Refusal::Uncovered { .. }) => assert!(refusal.reason().contains("the best at a quarter point by -2.02 ps"), "{}", refusal.reason()),
            other => panic!("expected a refusal, got {other:?}"),
        }
    }

    #[test]
    fn aged_minus_fresh_of_the_fit_and_of_the_study_match_a_hand_least_squares_line() {
        // 3 ps times dV², whose best line over dV = -1, -0.5, 0.25 and 1 has
        // the slope 0.035156 / 2.296875, so that its aged minus fresh at 50 mV
        // is off by (1.25 * 0.015306 + 0.9375) * 3 ps
        let table = data(&SLEWS, &LOADS, |_, _, d| 10e-12 + 3e-12 * d * d);
        let fit = fit_table(&table, "cell/A-Y", "cell_rise").unwrap();
        assert_eq!(fit.pieces.len(), 1);
        let hand = (1.25 * (0.035156 / 2.296875) + 0.9375) * 3e-12;
        let difference = fit.figures.difference.unwrap();
        assert!((difference - hand).abs() < 0.01e-12, "{:.4} ps against {:.4} ps", difference * 1e12, hand * 1e12);
        assert!(fit.figures.study_difference.unwrap() < 0.01e-12, "{:?}", fit.figures.study_difference);

        // a slew table gets neither figure
        let slew = fit_table(&table, "cell/A-Y", "rise_transition").unwrap();
        assert_eq!((slew.figures.difference, slew.figures.study_difference), (None, None));
    }

    #[test]
    fn a_search_past_its_limit_of_fits_gives_up_and_says_so() {
        let slews: Vec<f64> = (0..9).map(|k| 10e-12 + 10e-12 * k as f64).collect();
        let table = data(&slews, &LOADS, |c, t, _| 30e-12 + 4e-12 * c + if t > 0.0 { 60e-12 * t } else { 0.0 });

        // the small pieces of 8 x 4 intervals alone take 7 x 3 + 7 x 2 + 6 x 3 + 6 x 2 fits
        let needed = 21 + 14 + 18 + 12;
        match pieces_within(&table, Form::Delay, needed) {
            Err(refusal @ Refusal::Search { exhausted: false, .. }) => assert!(refusal.reason().contains(&format!("within the limit of {needed} fits")), "{}", refusal.reason()),
            other => panic!("expected the search to give up, got {other:?}"),
        }
        assert!(pieces_within(&table, Form::Delay, MAX_FITS).is_ok());
    }

    #[test]
    fn pieces_end_on_the_line_of_a_kink() {
        // a kink on slew line 2 of 6, which no piece across it follows
        let slews: Vec<f64> = (0..7).map(|k| 10e-12 + 10e-12 * k as f64).collect();
        let table = data(&slews, &LOADS, |c, t, _| 30e-12 + 4e-12 * c + if t > -1.0 / 3.0 { 90e-12 * (t + 1.0 / 3.0) } else { 0.0 });
        let found = pieces(&table, Form::Delay).unwrap();
        assert!(found.iter().all(|(_, piece, held)| held.ratio() <= 1.0 && (piece.slew[1] <= 30e-12 || piece.slew[0] >= 30e-12)), "{found:?}");
        let area: f64 = found.iter().map(|(_, piece, _)| (piece.slew[1] - piece.slew[0]) * (piece.load[1] - piece.load[0])).sum();
        assert!((area - 60e-12 * 10e-15).abs() < 1e-30, "pieces cover {area:e}");
    }

    #[test]
    fn the_worse_of_two_is_picked_in_either_order() {
        let small = Worst { error: 1.5e-12, value: 10e-12, slew: 1e-11, load: 1e-15, shift: 0.0 };
        let large = Worst { error: -1.8e-12, value: 10e-12, slew: 2e-11, load: 2e-15, shift: 0.02 };
        assert_eq!(worse(Some(small), large), large);
        assert_eq!(worse(Some(large), small), large);

        // one run off the polynomial by 1 ps, listed first or last
        let mut table = data(&SLEWS, &LOADS, |c, t, _| 20e-12 + 3e-12 * c + 2e-12 * t);
        let odd = table.points.len() - 1;
        table.points[odd].2[2] += 1e-12;
        let place = (table.points[odd].0, table.points[odd].1);
        let whole = Span { slew: [0, 4], load: [0, 4] };
        for reversed in [false, true] {
            if reversed {
                table.points.reverse();
            }
            let piece = fit_span(&table, Form::Delay, whole).unwrap();
            let found = held(&table, Form::Delay, whole, &piece);
            assert_eq!((found.simulated.slew, found.simulated.load, found.simulated.shift), (place.0, place.1, 0.05), "{found:?}");
        }
    }

    /// Two pieces cut on a slew line, whose corners all differ.
    fn two_pieces() -> TableFit {
        let first = Piece { slew: [10e-12, 30e-12], load: [1e-15, 11e-15], coefficients: vec![50e-12, 10e-12, 1e-12, 0.5e-12, 4e-12, 0.2e-12, 2e-12, 0.7e-12, 0.3e-12, 0.1e-12] };
        let second = Piece { slew: [30e-12, 50e-12], load: [1e-15, 11e-15], coefficients: vec![58e-12, 12e-12, 1.5e-12, 0.4e-12, 5e-12, -0.3e-12, 2.5e-12, 0.9e-12, 0.4e-12, 0.2e-12] };
        let none = Worst { error: 0.0, value: 0.0, slew: 0.0, load: 0.0, shift: 0.0 };
        TableFit { group: "cell/A-Y".into(), table: "cell_rise".into(), figures: Figures { simulated: none, quarter: none, difference: None, study_difference: None }, pieces: vec![first, second] }
    }

    #[test]
    fn a_lookup_in_the_last_interval_uses_the_last_piece_and_one_outside_fails() {
        let fit = two_pieces();
        let range = [0.0, 0.08];
        let corners: Vec<f64> = [(10e-12, 1e-15), (10e-12, 11e-15), (50e-12, 1e-15), (50e-12, 11e-15)].iter().map(|&(s, l)| fit.value(range, s, l, 0.08).unwrap()).collect();
        for a in 0..4 {
            for b in a + 1..4 {
                assert!((corners[a] - corners[b]).abs() > 1e-13, "corners {corners:?}");
            }
        }

        // 45 ps and 9 fF scale to 0.5 and 0.6, 60 mV to 0.5
        let (c, t, d) = (0.6, 0.5, 0.5);
        let k = &fit.pieces[1].coefficients;
        let hand = k[0] + k[1] * c + k[2] * c * c + k[3] * c * c * c + k[4] * t + k[5] * t * t + k[6] * d + k[7] * c * t + k[8] * d * c + k[9] * d * t;
        let got = fit.value(range, 45e-12, 9e-15, 0.06).unwrap();
        assert!((got - hand).abs() < 1e-18, "{got:e} against {hand:e}");

        for (slew, load, shift) in [(50.001e-12, 9e-15, 0.06), (9.999e-12, 9e-15, 0.06), (45e-12, 11.001e-15, 0.06), (45e-12, 9e-15, 0.0801), (45e-12, 9e-15, -0.001)] {
            let message = format!("{:#}", fit.value(range, slew, load, shift).unwrap_err());
            assert!(message.contains("outside"), "{message}");
        }
    }

    #[test]
    fn pieces_cover_the_index_where_one_polynomial_cannot() {
        // a kink on the middle slew line that no single polynomial follows
        let slews: Vec<f64> = (0..9).map(|k| 10e-12 + 10e-12 * k as f64).collect();
        let table = data(&slews, &LOADS, |c, t, _| 30e-12 + 4e-12 * c + if t > 0.0 { 60e-12 * t } else { 0.0 });
        let found = pieces(&table, Form::Delay).unwrap();
        assert!(found.len() >= 2, "{} pieces", found.len());
        let area: f64 = found.iter().map(|(_, piece, _)| (piece.slew[1] - piece.slew[0]) * (piece.load[1] - piece.load[0])).sum();
        assert!((area - 80e-12 * 10e-15).abs() < 1e-30, "pieces cover {area:e}");
        assert!(found.iter().all(|(_, _, held)| held.ratio() <= 1.0));
    }

    #[test]
    fn an_index_of_two_intervals_determines_every_term_and_one_of_one_interval_is_refused() {
        let table = data(&SLEWS[..3], &LOADS[..3], |c, t, d| 30e-12 + 4e-12 * c + 3e-12 * t + 1e-12 * d);
        assert_eq!(pieces(&table, Form::Delay).unwrap().len(), 1);
        let thin = data(&SLEWS, &LOADS[..2], |c, t, d| 30e-12 + 4e-12 * c + 3e-12 * t + 1e-12 * d);
        match pieces(&thin, Form::Delay) {
            Err(refusal @ Refusal::Terms(_)) => assert!(refusal.reason().contains("2 load lines"), "{}", refusal.reason()),
            other => panic!("expected a refusal, got {other:?}"),
        }
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-fit-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn a_fit_file_reads_back_and_a_missing_truncated_garbled_or_miscounted_one_fails_with_its_name() {
        let folder = scratch("file");
        let cell = CellFit { fits: vec![two_pieces()], left_out: vec![LeftOut { group: "cell/A-Y/disable".into(), table: "cell_rise".into(), reason: "the index has 2 load lines".into() }] };
        let file = FitFile::new("written by a test", "tt", &SHIFTS, &[cell]);
        let good = folder.join("good.json");
        std::fs::write(&good, file.text().unwrap()).unwrap();
        assert_eq!(FitFile::read(&good).unwrap(), file);

        let text = file.text().unwrap();
        let cases = [
            ("truncated.json", text[..text.len() / 2].to_string()),
            ("garbled.json", text.replacen("\"coefficients\":[5e-11", "\"coefficients\":[5e-11x", 1)),
            ("miscounted.json", text.replacen("\"coefficients\":[5e-11,", "\"coefficients\":[", 1)),
        ];
        for (name, bad) in &cases {
            assert_ne!(bad, &text, "{name} is not changed");
            let path = folder.join(name);
            std::fs::write(&path, bad).unwrap();
            let message = format!("{:#}", FitFile::read(&path).unwrap_err());
            assert!(message.contains(name), "{message}");
        }
        let message = format!("{:#}", FitFile::read(&folder.join("miscounted.json")).unwrap_err());
        assert!(message.contains("9 coefficients, but its equation has 10 terms"), "{message}");
        let message = format!("{:#}", FitFile::read(&folder.join("absent.json")).unwrap_err());
        assert!(message.contains("absent.json"), "{message}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_fits_and_the_pending_list_must_cover_the_libraries_exactly() {
        let (path, pending) = (Path::new("fit.json"), Path::new("pending"));
        let left = LeftOut { group: "cell/B-Y".into(), table: "rise_transition".into(), reason: "misses".into() };
        let file = FitFile::new("written by a test", "tt", &SHIFTS, &[CellFit { fits: vec![two_pieces()], left_out: vec![left] }]);
        let tables = |extra: &[(&str, &'static str)]| {
            let mut out = vec![("cell/A-Y".to_string(), vec!["cell_rise"]), ("cell/B-Y".to_string(), vec!["rise_transition"])];
            out.extend(extra.iter().map(|(group, table)| (group.to_string(), vec![*table])));
            out
        };
        let listed = vec!["cell/B-Y/rise_transition".to_string()];
        coverage(&file, &tables(&[]), &listed, path, pending).unwrap();

        let cases = [
            (tables(&[("cell/C-Y", "cell_fall")]), listed.clone(), "neither fits nor leaves out cell/C-Y cell_fall"),
            (vec![("cell/B-Y".to_string(), vec!["rise_transition"])], listed.clone(), "holds cell/A-Y cell_rise, which the libraries do not"),
            (tables(&[]), Vec::new(), "does not list as fit:tt:cell/B-Y/rise_transition"),
            (tables(&[]), vec![listed[0].clone(), "cell/A-Y/cell_rise".to_string()], "lists fit:tt:cell/A-Y/cell_rise, which fit.json does not leave out"),
        ];
        for (tables, listed, expected) in cases {
            let message = format!("{:#}", coverage(&file, &tables, &listed, path, pending).unwrap_err());
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn a_built_fit_must_equal_the_committed_one_to_the_last_digit() {
        let (built, committed) = (Path::new("built.json"), Path::new("committed.json"));
        let file = |fit: TableFit| FitFile::new("written by a test", "tt", &SHIFTS, &[CellFit { fits: vec![fit], left_out: Vec::new() }]);
        assert_eq!(same_as(&file(two_pieces()), &file(two_pieces()), built, committed).unwrap(), 1);

        let mut moved = two_pieces();
        moved.pieces[1].coefficients[3] = 0.400001e-12;
        let message = format!("{:#}", same_as(&file(moved), &file(two_pieces()), built, committed).unwrap_err());
        assert!(message.contains("cell/A-Y cell_rise differs from committed.json"), "{message}");

        let mut fewer = two_pieces();
        fewer.pieces.pop();
        let message = format!("{:#}", same_as(&file(fewer), &file(two_pieces()), built, committed).unwrap_err());
        assert!(message.contains("has 1 pieces, and 2 in committed.json"), "{message}");

        let empty = FitFile::new("written by a test", "tt", &SHIFTS, &[]);
        assert!(format!("{:#}", same_as(&empty, &file(two_pieces()), built, committed).unwrap_err()).contains("holds no table"));
    }
}
