// Characterisation

pub mod cell;
pub mod entries;
pub mod fit;
pub mod function;
pub mod grid;
pub mod measure;
pub mod single;
pub mod stress;
pub mod topology;
pub mod unseen;

use crate::kit::{self, Corner};
use crate::liberty::header;
use crate::model::{ArcView, CellView, Direction, PgPin, PinView, Sense, Table, TimingType};
use crate::spice::netlist::Subckt;
use crate::spice::{age, deck};
use anyhow::{bail, Context, Result};
use function::SideState;
use measure::{Bench, Drive, Edges, Point, Request};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Rounds of midpoint insertion before the remaining misses are reported.
pub const MAX_ROUNDS: usize = 4;

/// Turns of pruning, one axis at a time.
const PRUNE_TURNS: usize = 4;

/// Slew and load at which input capacitance is measured.
pub const PINCAP_SLEW: f64 = 0.05e-9;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StateResult {
    pub when: String,
    pub levels: BTreeMap<String, bool>,
    pub positive: bool,
}

/// Delay and slew tables of one side state at one shift.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Tables {
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

/// A midpoint that still missed the insertion limit after the last round.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Miss {
    pub text: String,
    /// table less run (s)
    pub error: f64,
    /// the arc bound at the run's value (s)
    pub bound: f64,
    /// aged minus fresh, table less run (s), where that missed
    pub difference: Option<f64>,
}

impl Miss {
    /// Whether the miss breaks the specification's own bound, not only the
    /// tighter insertion limit.
    pub fn breaks_bound(&self) -> bool {
        self.error.abs() > self.bound || self.difference.is_some_and(|off| off.abs() > grid::DIFFERENCE_GATE_S)
    }
}

/// How an arc is benched and written.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum ArcKind {
    /// static logic: both edges, each side state
    #[default]
    Combinational,
    /// a domino input in evaluation: the output rise alone
    DominoInput,
    /// a domino clock: evaluation (rise) and precharge (fall)
    DominoClock,
    /// the pin that turns a three-state output on: Z to 1 (rise) and Z to 0 (fall)
    ThreeStateEnable,
    /// the pin that turns it off: 0 to Z (rise) and 1 to Z (fall)
    ThreeStateDisable,
}

impl ArcKind {
    /// Whether the bench holds the output by a source, so that no load sets
    /// the step or window of its runs.
    pub fn held_by_source(self) -> bool {
        self == ArcKind::ThreeStateDisable
    }

    /// Words after "A to Y" that tell the arcs of one pin pair apart.
    pub fn label(self) -> &'static str {
        match self {
            ArcKind::ThreeStateEnable => " enable",
            ArcKind::ThreeStateDisable => " disable",
            _ => "",
        }
    }

    pub fn timing_type(self) -> TimingType {
        match self {
            ArcKind::ThreeStateEnable => TimingType::ThreeStateEnable,
            ArcKind::ThreeStateDisable => TimingType::ThreeStateDisable,
            _ => TimingType::Combinational,
        }
    }
}

/// Delays of every sensitising state of a domino clock arc at one grid point.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Scan {
    pub slew: f64,
    pub load: f64,
    /// per state: its when, and (rise, fall) delay at each shift
    pub states: Vec<(String, Vec<(f64, f64)>)>,
    /// per shift: the when of the slowest and fastest state of each edge
    pub slowest_rise: Vec<String>,
    pub slowest_fall: Vec<String>,
    pub fastest_rise: Vec<String>,
    pub fastest_fall: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub related: String,
    pub pin: String,
    pub sense: Sense,
    pub states: Vec<StateResult>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// tables[state][shift]
    pub tables: Vec<Vec<Tables>>,
    /// midpoint checks that still missed after the last round
    pub misses: Vec<Miss>,
    pub rounds: usize,
    /// drive of each side state, which sets the step and window of its runs
    #[serde(default)]
    pub drives: Vec<Drive>,
    /// every index line that was run as a grid line, of slew and of load
    #[serde(default)]
    pub converged: (Vec<f64>, Vec<f64>),
    /// transients run for the arc, drive runs included
    #[serde(default)]
    pub transients: usize,
    #[serde(default)]
    pub kind: ArcKind,
    /// the state scan of a domino clock arc
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub scan: Option<Scan>,
    /// every run off the written index (centre runs and dropped lines)
    #[serde(default)]
    pub checks: Vec<Checked>,
}

/// One run of a side state off the written index, at every shift in order.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Checked {
    pub state: usize,
    pub slew: f64,
    pub load: f64,
    pub edges: Vec<Edges>,
}

/// A timing group that the libraries write for an arc: its `when`, sense and
/// timing type, and the side states whose slowest it holds.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub when: Option<String>,
    pub sense: Sense,
    pub timing_type: TimingType,
    pub members: Vec<usize>,
}

impl ArcResult {
    /// A domino input arc holds the output rise alone.
    pub fn rise_only(&self) -> bool {
        self.kind == ArcKind::DominoInput
    }

    /// Every group written for the arc, in the libraries' order.
    pub fn groups(&self) -> Vec<Group> {
        let own = |k: usize, sense: Sense| Group { when: Some(self.states[k].when.clone()), sense, timing_type: TimingType::Combinational, members: vec![k] };
        let mut out = Vec::new();
        match self.kind {
            ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable => {
                return vec![Group { when: None, sense: self.sense, timing_type: self.kind.timing_type(), members: vec![0] }];
            }
            ArcKind::DominoInput => return if self.states.is_empty() { Vec::new() } else { vec![own(0, Sense::PositiveUnate)] },
            ArcKind::DominoClock => {
                for (k, state) in self.states.iter().enumerate() {
                    if own_group(state, self.scan.as_ref()) {
                        out.push(own(k, Sense::PositiveUnate));
                    }
                }
            }
            ArcKind::Combinational if self.sense == Sense::NonUnate => {
                for (k, state) in self.states.iter().enumerate() {
                    out.push(own(k, if state.positive { Sense::PositiveUnate } else { Sense::NegativeUnate }));
                }
            }
            ArcKind::Combinational => {}
        }

        // each sense's group without when holds the slowest of its states
        for positive in [true, false] {
            let members: Vec<usize> = (0..self.states.len()).filter(|&k| self.states[k].positive == positive).collect();
            if !members.is_empty() {
                out.push(Group { when: None, sense: if positive { Sense::PositiveUnate } else { Sense::NegativeUnate }, timing_type: TimingType::Combinational, members });
            }
        }
        out
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub shifts: Vec<f64>,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, String)>,
    /// input pin to (rise, fall) capacitance at each shift
    pub capacitance: BTreeMap<String, Vec<(f64, f64)>>,
    pub arcs: Vec<ArcResult>,
    /// hash of the subcircuit text that was characterised
    #[serde(default)]
    pub netlist: String,
    /// the clock of a domino cell, which precharges while it is low
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub precharge: Option<String>,
    /// each three-state output and the condition that turns it off; its
    /// capacitance, with the driver off, stands beside the inputs'
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub three_state: Vec<(String, String)>,
    /// delay-equivalent capacitance of each three-state output with its
    /// driver off, every case at each shift; their mean is the written one
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub idle_load: BTreeMap<String, Vec<Vec<measure::IdleCase>>>,
    /// Eq. 3 and 4 fitted to every table of every group
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fit: Option<fit::CellFit>,
    /// the fresh level of every pMOS gate in every input vector, or the
    /// role of each pMOS of a domino cell
    #[serde(default)]
    pub stress: Option<stress::CellStress>,
}

/// Hash of a subcircuit's text, which ties a result to the netlist it came from.
pub fn netlist_key(subckt: &crate::spice::netlist::Subckt) -> String {
    measure::digest(&[&subckt.text()])
}

pub struct Options {
    pub shifts: Vec<f64>,
    pub char_dir: PathBuf,
    pub largest_load: Option<f64>,
}

pub fn result_path(char_dir: &Path, corner: &str, cell: &str) -> PathBuf {
    char_dir.join(corner).join(format!("{cell}.json"))
}

pub fn load_result(path: &Path) -> Result<CellResult> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{} is not a characterisation result", path.display()))
}

/// The kit's max_capacitance of the cell's outputs, so that the load index spans
/// the kit's own range. Only this limit is read, never a table.
pub fn largest_load(liberty: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(liberty).with_context(|| format!("cannot read {}", liberty.display()))?;
    let document = header::parse_liberty(&text, &liberty.display().to_string())?;
    let library = document.library()?;
    let (_, group) = library
        .groups("cell")
        .find(|(statement, _)| statement.title() == Some(cell))
        .with_context(|| format!("{cell} not found in {}", liberty.display()))?;
    let scale = header::header_of(&document)?.capacitance_unit;
    let mut largest = f64::INFINITY;
    for (_, pin) in group.groups("pin") {
        if pin.simple("direction").map(|d| d.text) == Some("output") {
            let value = pin.simple("max_capacitance").and_then(|v| v.number()).with_context(|| format!("{cell} output has no max_capacitance"))?;
            largest = largest.min(value * scale);
        }
    }
    if !largest.is_finite() {
        bail!("{cell} has no output pin");
    }
    Ok(largest)
}

/// The shared parts of every deck of one subcircuit at one corner.
pub fn bench(subckt: &Subckt, corner: &Corner, run_root: &Path) -> Result<Bench> {
    kit::check_kit(kit::KIT)?;
    let header = header::read_header(&kit::liberty(&corner.header)?)?;
    let library = kit::combined_models()?;
    let models = deck::model_section(&library, &corner.process)?;
    let netlist = age::aged_cell_text(subckt, 0.0)?;
    let size = std::fs::metadata(&library).map(|m| m.len()).unwrap_or(0);
    Ok(Bench {
        cell: subckt.name.clone(),
        corner: corner.clone(),
        header,
        models,
        model_key: format!("{}:{size}", library.display()),
        netlist,
        ports: subckt.ports.clone(),
        shift_parameters: age::shift_parameters(subckt),
        shift_sources: age::shift_sources(subckt),
        run_root: run_root.to_path_buf(),
        step_scale: 1.0,
        domino: None,
        three_state: None,
    })
}

#[derive(Clone)]
struct ArcWork {
    related: String,
    pin: String,
    states: Vec<SideState>,
    drives: Vec<Drive>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    done: BTreeMap<(usize, u64, u64, u64), Edges>,
    finished: bool,
    misses: Vec<Miss>,
    rounds: usize,
    transients: usize,
    kind: ArcKind,
    /// every line run as a grid line, kept or not
    simulated: (Vec<f64>, Vec<f64>),
}

/// A table's name, how to read it from a run, and whether it is a delay.
type TablePick = (&'static str, fn(&Edges) -> f64, bool);

fn key(state: usize, point: &Point) -> (usize, u64, u64, u64) {
    (state, point.shift.to_bits(), point.slew.to_bits(), point.load.to_bits())
}

impl ArcWork {
    fn new(related: &str, pin: &str, states: Vec<SideState>, loads: &[f64], kind: ArcKind) -> ArcWork {
        ArcWork {
            related: related.to_string(),
            pin: pin.to_string(),
            states,
            drives: Vec::new(),
            slews: grid::SLEW_INDEX.to_vec(),
            loads: loads.to_vec(),
            done: BTreeMap::new(),
            finished: false,
            misses: Vec::new(),
            rounds: 0,
            transients: 0,
            kind,
            simulated: (Vec::new(), Vec::new()),
        }
    }

    /// Points still to run: every grid point of the index, and the centre of
    /// every cell that holds no simulated point strictly inside it. A cell
    /// that pruning merged keeps the runs of its parts as its checks.
    fn wanted(&self, shifts: &[f64]) -> Vec<(usize, Point)> {
        let inside: Vec<(f64, f64)> = self
            .done
            .keys()
            .filter(|(state, shift, _, _)| *state == 0 && f64::from_bits(*shift) == shifts[0])
            .map(|&(_, _, slew, load)| (f64::from_bits(slew), f64::from_bits(load)))
            .collect();
        let mut places = Vec::new();
        for &slew in &self.slews {
            for &load in &self.loads {
                places.push((slew, load));
            }
        }
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                let (low_slew, high_slew, low_load, high_load) = (self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]);
                let held = inside.iter().any(|&(slew, load)| slew > low_slew && slew < high_slew && load > low_load && load < high_load);
                if !held {
                    places.push((0.5 * (low_slew + high_slew), 0.5 * (low_load + high_load)));
                }
            }
        }
        let mut out = Vec::new();
        for state in 0..self.states.len() {
            for &shift in shifts {
                for &(slew, load) in &places {
                    let point = Point { slew, load, shift };
                    if !self.done.contains_key(&key(state, &point)) {
                        out.push((state, point));
                    }
                }
            }
        }
        out
    }

    fn table(&self, state: usize, shift: f64, pick: fn(&Edges) -> f64) -> Result<Vec<Vec<f64>>> {
        self.slews
            .iter()
            .map(|&slew| {
                self.loads
                    .iter()
                    .map(|&load| {
                        self.done
                            .get(&key(state, &Point { slew, load, shift }))
                            .map(pick)
                            .with_context(|| format!("no run at slew {slew:e}, load {load:e}"))
                    })
                    .collect()
            })
            .collect()
    }

    /// The states of each sense that share a group without `when`, for every
    /// sense with more than one state. A sense with one state is written with
    /// that state's own tables, and a domino input has no such group.
    fn default_groups(&self) -> Vec<Vec<usize>> {
        let Some(first) = self.states.first() else { return Vec::new() };
        if self.kind == ArcKind::DominoInput {
            return Vec::new();
        }
        [first.positive, !first.positive]
            .into_iter()
            .map(|positive| (0..self.states.len()).filter(|&k| self.states[k].positive == positive).collect::<Vec<usize>>())
            .filter(|members| members.len() > 1)
            .collect()
    }

    /// The arc with one more state for each default group, made of the slowest
    /// of that sense's states at every point that all of them ran, edge by edge.
    /// The slowest state can change inside an interval, so a default table bends
    /// where no state does, and it must hold the insertion limits on its own.
    /// A default never spans two senses, as in the kit's library, so the bend
    /// where the two senses cross (row C1 of the design review) is never
    /// tabulated.
    fn with_default(&self) -> ArcWork {
        let mut work = self.clone();
        for members in self.default_groups() {
            let default = work.states.len();
            work.states.push(SideState { levels: BTreeMap::new(), positive: self.states[members[0]].positive });
            for &(state, shift, slew, load) in self.done.keys() {
                if state != members[0] {
                    continue;
                }
                let all: Option<Vec<Edges>> = members.iter().map(|&other| self.done.get(&(other, shift, slew, load)).copied()).collect();
                if let Some(all) = all {
                    work.done.insert((default, shift, slew, load), slowest_edges(&all));
                }
            }
        }
        work
    }

    /// A state's name in messages. A default state has no levels of its own, and
    /// on an arc of both senses its name carries the sense it holds.
    fn state_name(&self, state: usize) -> String {
        let side = &self.states[state];
        if !side.levels.is_empty() || self.states.len() == 1 {
            return side.when();
        }
        if self.states.iter().all(|other| other.positive == side.positive) {
            "default".into()
        } else if side.positive {
            "default positive_unate".into()
        } else {
            "default negative_unate".into()
        }
    }

    /// Flag the intervals whose centre misses half the bound, or whose aged minus
    /// fresh delay misses by more than 0.5 ps, in any state or the default group.
    /// Each miss flags the axis whose curvature, judged from the grid around it,
    /// explains it.
    fn check(&self, shifts: &[f64]) -> Result<(Vec<usize>, Vec<usize>, Vec<Miss>)> {
        self.with_default().check_states(shifts)
    }

    fn check_states(&self, shifts: &[f64]) -> Result<(Vec<usize>, Vec<usize>, Vec<Miss>)> {
        let every: [TablePick; 4] = [
            ("cell_rise", |e| e.rise_delay, true),
            ("cell_fall", |e| e.fall_delay, true),
            ("rise_transition", |e| e.rise_slew, false),
            ("fall_transition", |e| e.fall_slew, false),
        ];
        let picks: Vec<TablePick> = every.into_iter().filter(|(name, ..)| !self.rise_only() || name.contains("rise")).collect();
        let on = |index: &[f64], x: f64| index.iter().any(|&line| line == x);
        let samples = self.samples(shifts);
        let (mut flag_slew, mut flag_load, mut notes) = (Vec::new(), Vec::new(), Vec::new());
        for state in 0..self.states.len() {
            for &(name, pick, is_delay) in &picks {
                let tables: Vec<Vec<Vec<f64>>> = shifts.iter().map(|&shift| self.table(state, shift, pick)).collect::<Result<_>>()?;
                for sample in samples.iter().filter(|sample| sample.state == state) {
                    let (on_slew, on_load) = (on(&self.slews, sample.slew), on(&self.loads, sample.load));
                    if on_slew && on_load {
                        continue;
                    }
                    let (slew, load) = (sample.slew, sample.load);
                    let i = grid::interval(&self.slews, slew);
                    let j = grid::interval(&self.loads, load);
                    let u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i]);
                    let v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j]);
                    let fresh_run = pick(&sample.edges[0]);
                    let fresh_table = grid::bilinear(&self.slews, &self.loads, &tables[0], slew, load)?;
                    for (k, &shift) in shifts.iter().enumerate() {
                        let run = pick(&sample.edges[k]);
                        let table = grid::bilinear(&self.slews, &self.loads, &tables[k], slew, load)?;
                        let own = (table - run).abs() / (0.5 * grid::bound(run));
                        let off = (table - fresh_table) - (run - fresh_run);
                        let difference = if k > 0 && is_delay { off.abs() / grid::DIFFERENCE_S } else { 0.0 };
                        if own <= 1.0 && difference <= 1.0 {
                            continue;
                        }
                        let mut text = format!(
                            "{name} {} at {:.4} ns, {:.4} pF, {:.0} mV: table {:.2} ps, run {:.2} ps",
                            self.state_name(state),
                            slew * 1e9,
                            load * 1e12,
                            shift * 1e3,
                            table * 1e12,
                            run * 1e12
                        );
                        if difference > 1.0 {
                            text += &format!(", aged minus fresh off by {:.2} ps", off * 1e12);
                        }
                        notes.push(Miss { text, error: table - run, bound: grid::bound(run), difference: (difference > 1.0).then_some(off) });

                        // a point on a line of one axis tells only of the other
                        if on_slew {
                            flag_load.push(j);
                            continue;
                        }
                        if on_load {
                            flag_slew.push(i);
                            continue;
                        }

                        // judge the axis on the table that missed: own values, or the difference
                        let judged: Vec<Vec<f64>> = if own > 1.0 {
                            tables[k].clone()
                        } else {
                            tables[k].iter().zip(&tables[0]).map(|(a, f)| a.iter().zip(f).map(|(x, y)| x - y).collect()).collect()
                        };
                        let (along_slew, along_load) = grid::curvature(&self.slews, &self.loads, &judged, i, j);
                        let known = |index: &[f64], along: f64| if index.len() < 3 { f64::NAN } else { along };
                        let (slew_part, load_part) = (4.0 * u * (1.0 - u) * known(&self.slews, along_slew), 4.0 * v * (1.0 - v) * known(&self.loads, along_load));
                        let (flags_slew, flags_load) = grid::axes(own.max(difference), slew_part, load_part);
                        if flags_slew {
                            flag_slew.push(i);
                        }
                        if flags_load {
                            flag_load.push(j);
                        }
                    }
                }
            }
        }
        flag_slew.sort();
        flag_slew.dedup();
        flag_load.sort();
        flag_load.dedup();
        Ok((flag_slew, flag_load, notes))
    }
}

/// Every simulated point of an arc, each with its edges at every shift in order.
struct Sample {
    state: usize,
    slew: f64,
    load: f64,
    edges: Vec<Edges>,
}

fn figures(edges: &Edges) -> [f64; 4] {
    [edges.rise_delay, edges.fall_delay, edges.rise_slew, edges.fall_slew]
}

impl ArcWork {
    fn rise_only(&self) -> bool {
        self.kind == ArcKind::DominoInput
    }

    /// Positions in `figures` that the arc's tables hold.
    fn figures(&self) -> Vec<usize> {
        if self.rise_only() { vec![0, 2] } else { vec![0, 1, 2, 3] }
    }

    fn samples(&self, shifts: &[f64]) -> Vec<Sample> {
        let mut out: Vec<Sample> = Vec::new();
        for (&(state, shift, slew, load), _) in self.done.iter().filter(|((_, shift, _, _), _)| f64::from_bits(*shift) == shifts[0]) {
            let (slew, load) = (f64::from_bits(slew), f64::from_bits(load));
            let edges: Option<Vec<Edges>> = shifts.iter().map(|&shift| self.done.get(&key(state, &Point { slew, load, shift })).copied()).collect();
            if let Some(edges) = edges {
                out.push(Sample { state, slew, load, edges });
            }
            let _ = shift;
        }
        out
    }

    /// Worst ratio of error to insertion limit over the samples inside the band
    /// (low, high) of one axis, predicted from the grid lines `kept_slews` and
    /// `kept_loads` (positions in the full index). Aged minus fresh delay is held
    /// to 0.5 ps, and delay and slew to half the bound.
    fn worst(&self, grid: &[Vec<Vec<Vec<Edges>>>], samples: &[&Sample], kept_slews: &[usize], kept_loads: &[usize]) -> f64 {
        let locate = |index: &[f64], kept: &[usize], x: f64| -> (usize, usize, f64) {
            let last = kept.len() - 2;
            let k = (0..=last).find(|&k| x <= index[kept[k + 1]]).unwrap_or(last);
            let (a, b) = (kept[k], kept[k + 1]);
            (a, b, (x - index[a]) / (index[b] - index[a]))
        };
        let mut worst: f64 = 0.0;
        for sample in samples {
            let (i0, i1, u) = locate(&self.slews, kept_slews, sample.slew);
            let (j0, j1, v) = locate(&self.loads, kept_loads, sample.load);
            let table = &grid[sample.state];
            let predict = |k: usize| -> [f64; 4] {
                let corner = |i: usize, j: usize| figures(&table[k][i][j]);
                let (a, b, c, d) = (corner(i0, j0), corner(i1, j0), corner(i0, j1), corner(i1, j1));
                std::array::from_fn(|f| (1.0 - u) * (1.0 - v) * a[f] + u * (1.0 - v) * b[f] + (1.0 - u) * v * c[f] + u * v * d[f])
            };
            let fresh_table = predict(0);
            let fresh_run = figures(&sample.edges[0]);
            for (k, edges) in sample.edges.iter().enumerate() {
                let table = if k == 0 { fresh_table } else { predict(k) };
                let run = figures(edges);
                for f in self.figures() {
                    worst = worst.max((table[f] - run[f]).abs() / (0.5 * grid::bound(run[f])));
                    if k > 0 && f < 2 {
                        let off = (table[f] - fresh_table[f]) - (run[f] - fresh_run[f]);
                        worst = worst.max(off.abs() / grid::DIFFERENCE_S);
                    }
                }
            }
        }
        worst
    }

    /// The fewest lines of one axis, first and last kept, such that every sample
    /// between two neighbouring kept lines holds the insertion limits, with the
    /// other axis at `other`. Neighbours in the full index always pass, so that
    /// a miss that insertion left stays where it was.
    fn fewest(&self, grid: &[Vec<Vec<Vec<Edges>>>], samples: &[Sample], along_slew: bool, other: &[usize]) -> Vec<usize> {
        let index = if along_slew { &self.slews } else { &self.loads };
        let count = index.len();
        let mut lines = vec![usize::MAX; count];
        let mut before = vec![0; count];
        lines[0] = 1;
        for last in 1..count {
            for first in (0..last).rev() {
                if lines[first] == usize::MAX || lines[first] + 1 >= lines[last] {
                    continue;
                }
                let holds = last == first + 1 || {
                    let (low, high) = (index[first], index[last]);
                    let band: Vec<&Sample> = samples
                        .iter()
                        .filter(|sample| {
                            let x = if along_slew { sample.slew } else { sample.load };
                            x > low && x < high
                        })
                        .collect();
                    let pair = [first, last];
                    let worst = if along_slew { self.worst(grid, &band, &pair, other) } else { self.worst(grid, &band, other, &pair) };
                    worst <= 1.0
                };
                if holds {
                    lines[last] = lines[first] + 1;
                    before[last] = first;
                }
            }
        }
        let mut kept = vec![count - 1];
        while let Some(&at) = kept.last() {
            if at == 0 {
                break;
            }
            kept.push(before[at]);
        }
        kept.reverse();
        kept
    }

    /// The index left once the lines that the rest predicts have been dropped.
    /// Lines may go when every simulated point inside the interval that the drop
    /// merges (grid values on the dropped lines, and centre runs) holds the
    /// insertion limits at every shift. Each axis in turn keeps its fewest lines
    /// for the other as it stands, and the smallest table of both orders wins.
    fn prune(&self, shifts: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
        self.with_default().prune_states(shifts)
    }

    fn prune_states(&self, shifts: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
        // grid[state][shift][slew][load]
        let mut grid_runs = Vec::new();
        for state in 0..self.states.len() {
            let mut per_shift = Vec::new();
            for &shift in shifts {
                let rows: Vec<Vec<Edges>> = self
                    .slews
                    .iter()
                    .map(|&slew| {
                        self.loads
                            .iter()
                            .map(|&load| self.done.get(&key(state, &Point { slew, load, shift })).copied().with_context(|| format!("no run at slew {slew:e}, load {load:e}")))
                            .collect::<Result<Vec<_>>>()
                    })
                    .collect::<Result<_>>()?;
                per_shift.push(rows);
            }
            grid_runs.push(per_shift);
        }
        let samples = self.samples(shifts);

        // fewest lines on one axis for the other as it stands, in turn, from either axis first
        let all_slews: Vec<usize> = (0..self.slews.len()).collect();
        let all_loads: Vec<usize> = (0..self.loads.len()).collect();
        let mut best = (all_slews.clone(), all_loads.clone());
        for slews_first in [true, false] {
            let (mut kept_slews, mut kept_loads) = (all_slews.clone(), all_loads.clone());
            let mut along_slew = slews_first;
            for _ in 0..PRUNE_TURNS {
                if along_slew {
                    kept_slews = self.fewest(&grid_runs, &samples, true, &kept_loads);
                } else {
                    kept_loads = self.fewest(&grid_runs, &samples, false, &kept_slews);
                }
                if kept_slews.len() * kept_loads.len() < best.0.len() * best.1.len() {
                    best = (kept_slews.clone(), kept_loads.clone());
                }
                along_slew = !along_slew;
            }
        }
        let (kept_slews, kept_loads) = best;
        Ok((kept_slews.iter().map(|&i| self.slews[i]).collect(), kept_loads.iter().map(|&j| self.loads[j]).collect()))
    }
}

/// The shifts to characterise, in order: each between 0 and 0.3 V, with 0 among them.
pub fn shift_set(given: &[f64]) -> Result<Vec<f64>> {
    let mut shifts = given.to_vec();
    if shifts.iter().any(|s| !(0.0..=0.3).contains(s)) {
        bail!("shifts must lie between 0 and 0.3 V, got {given:?}");
    }
    shifts.sort_by(f64::total_cmp);
    shifts.dedup();
    if shifts.first() != Some(&0.0) {
        bail!("the shifts must include 0, the fresh tables");
    }
    Ok(shifts)
}

/// Characterise one cell at one corner over every shift, and save the result.
pub fn characterise(source: &cell::Cell, corner: &Corner, options: &Options) -> Result<CellResult> {
    let cell = source.name();
    if corner.dvth != 0.0 {
        bail!("characterise at the fresh corner ({}), the shifts are given with --dvth", corner.process);
    }
    let shifts = shift_set(&options.shifts)?;
    let run_root = options.char_dir.parent().unwrap_or(Path::new(".")).join("run");
    let mut bench = bench(&source.subckt, corner, &run_root)?;
    bench.domino = source.precharge.clone();
    let facts = &source.facts;
    let inputs = facts.inputs.clone();
    if facts.outputs.is_empty() {
        bail!("{cell} has no output with a function");
    }
    let largest = options.largest_load.unwrap_or(source.largest_load);
    let loads = grid::load_index(largest)?;

    // own capacitance of a three-state output with its driver off, which its tables count in the load
    let three_state = match facts.three_state.as_slice() {
        [] => None,
        [(pin, condition)] => {
            if source.precharge.is_some() {
                bail!("{cell}: a domino cell with a three-state output is not benched");
            }
            let function = facts.outputs.iter().find(|(output, _)| output == pin).with_context(|| format!("{cell}: three-state pin {pin} has no function"))?;
            let mut three = three_state_plan(&crate::liberty::verilog::parse_function(&function.1)?, &crate::liberty::verilog::parse_function(condition)?, &inputs, pin)
                .with_context(|| format!("{cell} three-state output {pin}"))?;
            let mut jobs = Vec::new();
            for levels in [&three.high, &three.low] {
                let mut sides = levels.clone();
                sides.insert(three.enable.clone(), three.off_high);
                jobs.push(bench.off_pincap_deck(pin, &sides, PINCAP_SLEW, &shifts)?);
            }
            let found = measure::run_all(&jobs, &bench.model_key, &run_root, &format!("{cell} {pin} capacitance"), |_, stdout| bench.pincap_results(stdout, shifts.len()))?;
            let larger: Vec<(f64, f64)> = found[0].iter().zip(&found[1]).map(|(a, b)| (a.0.max(b.0), a.1.max(b.1))).collect();

            // weigh Z by delay, with the charge figures beside it
            bench.three_state = Some(three.clone());
            let cases = idle_load(&bench, &shifts, &run_root)?;
            three.own = Vec::new();
            for ((&shift, charge), cases) in shifts.iter().zip(&larger).zip(&cases) {
                let figure = measure::idle_figure(cases)?;
                eprintln!("{}", idle_report(cell, pin, shift, figure, *charge, cases));
                three.own.push((shift, figure));
            }
            bench.three_state = Some(three.clone());
            Some((three, larger, cases))
        }
        more => bail!("{cell} has {} three-state outputs, and char benches one", more.len()),
    };
    let own_loads: Vec<f64> = match &three_state {
        Some((three, ..)) => loads.iter().map(|load| load + three.own[0].1).collect(),
        None => loads.clone(),
    };

    // arcs and side states from the function
    let mut work = Vec::new();
    let mut scans = Vec::new();
    for (pin, text) in &facts.outputs {
        let function = crate::liberty::verilog::parse_function(text).with_context(|| format!("function of {cell} {pin}"))?;
        if let Some(precharge) = &source.precharge {
            let (arcs, scan) = domino_arcs(&bench, &function, &inputs, &precharge.clock, pin, &loads, &shifts)?;
            work.extend(arcs);
            scans.push((pin.clone(), scan));
            continue;
        }
        let three = three_state.as_ref().map(|(three, ..)| three).filter(|three| &three.pin == pin);
        for input in &inputs {
            if let Some(three) = three.filter(|three| &three.enable == input) {
                for kind in [ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable] {
                    work.push(ArcWork::new(input, pin, vec![three.arc_state(kind)], &own_loads, kind));
                }
                continue;
            }
            let mut states = function::side_states(&function, &inputs, input)?;
            if let Some(three) = three {
                states.retain(|state| three.enabled(state));
            }
            if states.is_empty() {
                continue;
            }
            work.push(ArcWork::new(input, pin, states, if three.is_some() { &own_loads } else { &loads }, ArcKind::Combinational));
        }
    }

    // drive of every side state, for the step and window of its runs
    let largest_shift = shifts[shifts.len() - 1];
    let mut requests = Vec::new();
    for arc in work.iter().filter(|arc| !arc.kind.held_by_source()) {
        for state in &arc.states {
            let label = format!("{cell} {} to {}{} {}", arc.related, arc.pin, arc.kind.label(), state.when());
            requests.push(Request::probe(&arc.related, &arc.pin, &state.levels, state.positive, &grid::SLEW_INDEX, &arc.loads, largest_shift, label).in_bench(arc.kind));
        }
    }
    let probes = requests.first().map(|request| request.points.len()).unwrap_or(0);
    let mut drives = bench.drives(&requests, &format!("{cell} drive"))?.into_iter();
    drop(requests);
    for arc in work.iter_mut() {
        if arc.kind.held_by_source() {
            arc.drives = vec![Drive::PROBE; arc.states.len()];
            continue;
        }
        arc.drives = drives.by_ref().take(arc.states.len()).collect();
        arc.transients += probes * arc.states.len();
    }

    // grid and checks, then insertion until every check holds
    for round in 0.. {
        let mut requests = Vec::new();
        let mut owners = Vec::new();
        for (a, arc) in work.iter().enumerate() {
            if arc.finished {
                continue;
            }
            let wanted = arc.wanted(&shifts);
            for (state, side) in arc.states.iter().enumerate() {
                let points: Vec<Point> = wanted.iter().filter(|(s, _)| *s == state).map(|(_, p)| *p).collect();
                if points.is_empty() {
                    continue;
                }
                requests.push(Request {
                    related: &arc.related,
                    pin: &arc.pin,
                    levels: &side.levels,
                    positive: side.positive,
                    drive: arc.drives[state],
                    points,
                    label: format!("{cell} {} to {}{} {}", arc.related, arc.pin, arc.kind.label(), side.when()),
                    kind: arc.kind,
                });
                owners.push((a, state));
            }
        }
        if !requests.is_empty() {
            eprintln!("{cell} round {round}: {} points", requests.iter().map(|r| r.points.len()).sum::<usize>());
            let outputs = bench.run_requests(&requests, &format!("{cell} round {round}"))?;
            let points: Vec<Vec<Point>> = requests.into_iter().map(|request| request.points).collect();
            for ((a, state), (points, edges)) in owners.into_iter().zip(points.into_iter().zip(outputs)) {
                work[a].transients += points.len();
                for (point, edge) in points.iter().zip(edges) {
                    work[a].done.insert(key(state, point), edge);
                }
            }
        }
        for arc in work.iter_mut().filter(|arc| !arc.finished) {
            arc.simulated.0 = grid::union(&[arc.simulated.0.clone(), arc.slews.clone()]);
            arc.simulated.1 = grid::union(&[arc.simulated.1.clone(), arc.loads.clone()]);
            let name = format!("{cell} {} to {}{}", arc.related, arc.pin, arc.kind.label());

            // drop the lines that every run between them allows, then check what is left
            let (slews, loads) = arc.prune(&shifts)?;
            if (slews.len(), loads.len()) != (arc.slews.len(), arc.loads.len()) {
                eprintln!("{name}: index {}x{} pruned to {}x{}", arc.slews.len(), arc.loads.len(), slews.len(), loads.len());
            }
            arc.slews = slews;
            arc.loads = loads;
            let (flag_slew, flag_load, notes) = arc.check(&shifts)?;
            if notes.is_empty() {
                arc.finished = true;
            } else if arc.rounds == MAX_ROUNDS {
                arc.misses = notes;
                arc.finished = true;
            } else {
                if std::env::var_os("JOSTLE_NOTES").is_some() {
                    for note in &notes {
                        eprintln!("  {}", note.text);
                    }
                }
                eprintln!("{name}: {} misses between grid points in round {}, inserting {} slews and {} loads", notes.len(), arc.rounds, flag_slew.len(), flag_load.len());
                arc.slews = grid::insert(&arc.slews, &flag_slew);
                arc.loads = grid::insert(&arc.loads, &flag_load);
                arc.rounds += 1;
            }
        }
        if work.iter().all(|arc| arc.finished) {
            break;
        }
    }

    for arc in &work {
        eprintln!(
            "{cell} {} to {}{}: {}x{} lines run, {}x{} written, {} transients",
            arc.related,
            arc.pin,
            arc.kind.label(),
            arc.simulated.0.len(),
            arc.simulated.1.len(),
            arc.slews.len(),
            arc.loads.len(),
            arc.transients
        );
    }

    // input capacitance, with the first side state that switches the output
    let mut cap_jobs = Vec::new();
    let mut cap_pins = Vec::new();
    for input in &inputs {
        let arc = work.iter().find(|arc| &arc.related == input && !arc.kind.held_by_source()).with_context(|| format!("{cell} input {input} has no arc"))?;
        // an enable pin switches the output it drives high
        let sides = match (&three_state, arc.kind) {
            (Some((three, ..)), ArcKind::ThreeStateEnable) => three.high.clone(),
            _ => arc.states[0].levels.clone(),
        };
        cap_jobs.push(bench.pincap_deck(input, &arc.pin, &sides, &arc.drives[0], PINCAP_SLEW, loads[0], &shifts)?);
        cap_pins.push(input.clone());
    }
    let outputs = measure::run_all(&cap_jobs, &bench.model_key, &run_root, &format!("{cell} capacitance"), |_, stdout| bench.pincap_results(stdout, shifts.len()))?;
    let mut capacitance: BTreeMap<String, Vec<(f64, f64)>> = cap_pins.into_iter().zip(outputs).collect();
    let mut idle = BTreeMap::new();
    if let Some((three, larger, cases)) = &three_state {
        capacitance.insert(three.pin.clone(), larger.clone());
        idle.insert(three.pin.clone(), cases.clone());
    }

    let mut arcs = Vec::new();
    for arc in &work {
        let positives: Vec<bool> = arc.states.iter().map(|s| s.positive).collect();
        let sense = if positives.iter().all(|p| *p) {
            Sense::PositiveUnate
        } else if positives.iter().all(|p| !*p) {
            Sense::NegativeUnate
        } else {
            Sense::NonUnate
        };
        let mut tables = Vec::new();
        for state in 0..arc.states.len() {
            let mut per_shift = Vec::new();
            for &shift in &shifts {
                let fall = |pick: fn(&Edges) -> f64| if arc.rise_only() { Ok(Vec::new()) } else { arc.table(state, shift, pick) };
                per_shift.push(Tables {
                    cell_rise: arc.table(state, shift, |e| e.rise_delay)?,
                    cell_fall: fall(|e| e.fall_delay)?,
                    rise_transition: arc.table(state, shift, |e| e.rise_slew)?,
                    fall_transition: fall(|e| e.fall_slew)?,
                });
            }
            tables.push(per_shift);
        }
        arcs.push(ArcResult {
            related: arc.related.clone(),
            pin: arc.pin.clone(),
            sense,
            states: arc
                .states
                .iter()
                .map(|s| StateResult { when: s.when(), levels: s.levels.clone(), positive: s.positive })
                .collect(),
            slews: arc.slews.clone(),
            loads: arc.loads.clone(),
            tables,
            misses: arc.misses.clone(),
            rounds: arc.rounds,
            drives: arc.drives.clone(),
            converged: arc.simulated.clone(),
            transients: arc.transients,
            kind: arc.kind,
            scan: (arc.kind == ArcKind::DominoClock).then(|| scans.iter().find(|(pin, _)| *pin == arc.pin).map(|(_, scan)| scan.clone())).flatten(),
            checks: arc
                .samples(&shifts)
                .into_iter()
                .filter(|sample| !(arc.slews.contains(&sample.slew) && arc.loads.contains(&sample.load)))
                .map(|sample| Checked { state: sample.state, slew: sample.slew, load: sample.load, edges: sample.edges })
                .collect(),
        });
    }

    // Take the stress table after the benches, so that a domino stage they
    // refuse (a keeper that never turns off) is reported by its dynamic node.
    let stress = stress::of_cell(source, &bench)?;

    let mut result = CellResult {
        cell: cell.to_string(),
        corner: corner.name.clone(),
        shifts,
        area: facts.area,
        pg_pins: facts.pg_pins.clone(),
        inputs,
        outputs: facts.outputs.clone(),
        capacitance,
        arcs,
        idle_load: idle,
        netlist: netlist_key(&source.subckt),
        precharge: source.precharge.as_ref().map(|precharge| precharge.clock.clone()),
        three_state: facts.three_state.clone(),
        fit: None,
        stress: Some(stress),
    };

    // fit the polynomials to the same runs
    let started = std::time::Instant::now();
    let fitted = fit::fit_cell(&result)?;
    eprintln!("{cell}: {} tables fitted in {} pieces, {} left out, in {:.1} s", fitted.fits.len(), fitted.fits.iter().map(|f| f.pieces.len()).sum::<usize>(), fitted.left_out.len(), started.elapsed().as_secs_f64());
    result.fit = Some(fitted);
    let path = result_path(&options.char_dir, &corner.name, cell);
    crate::output::write(&path, &serde_json::to_string_pretty(&result)?)?;
    Ok(result)
}

/// Delay-equivalent cases of the bench's three-state output with its driver
/// off, at each shift: both edges, both data levels of the idle cell and
/// every external capacitor of IDLE_EXTERNALS.
pub fn idle_load(bench: &Bench, shifts: &[f64], run_root: &Path) -> Result<Vec<Vec<measure::IdleCase>>> {
    let three = bench.three_state.as_ref().with_context(|| format!("{} has no three-state output", bench.cell))?;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (k, &shift) in shifts.iter().enumerate() {
        for high in [true, false] {
            for external in measure::IDLE_EXTERNALS {
                jobs.push(bench.idle_load_deck(high, external, shift)?);
                owners.push((k, high, external));
            }
        }
    }
    let found = measure::run_all(&jobs, &bench.model_key, run_root, &format!("{} {} idle load", bench.cell, three.pin), |index, stdout| {
        let (_, high, external) = owners[index];
        bench.idle_load_results(stdout, high, external).with_context(|| jobs[index].label.clone())
    })?;
    let mut cases = vec![Vec::new(); shifts.len()];
    for ((k, ..), pair) in owners.into_iter().zip(found) {
        cases[k].extend(pair);
    }
    Ok(cases)
}

/// One line of an idle pin's figure at a shift, with its cases and the
/// charge figures beside it.
pub fn idle_report(cell: &str, pin: &str, shift: f64, figure: f64, charge: (f64, f64), cases: &[measure::IdleCase]) -> String {
    let mut text = format!("{cell} {pin} at {:.0} mV: {:.4} fF delay-equivalent with the driver off (charge {:.4} fF rise, {:.4} fF fall);", shift * 1e3, figure * 1e15, charge.0 * 1e15, charge.1 * 1e15);
    for rise in [true, false] {
        for high in [true, false] {
            let values: Vec<String> = cases.iter().filter(|case| case.rise == rise && case.high == high).map(|case| format!("{:.3}", case.capacitance * 1e15)).collect();
            text += &format!(" {} with the data of a {} output {} fF,", if rise { "rise" } else { "fall" }, if high { "high" } else { "low" }, values.join(" / "));
        }
    }
    text.pop();
    text
}

/// The benches of a three-state output: its one enable pin, the level of
/// that pin that turns the output off, and the levels of the other inputs
/// that drive the output high and low. Each level must come from exactly one
/// state, so that the enable and disable tables need no side states.
pub fn three_state_plan(function: &crate::liberty::verilog::Function, condition: &crate::liberty::verilog::Function, inputs: &[String], pin: &str) -> Result<measure::ThreeState> {
    let enable = match condition.pins().as_slice() {
        [one] => one.clone(),
        other => bail!("the three_state condition names {} pins, and char benches one enable pin", other.len()),
    };
    if !inputs.contains(&enable) {
        bail!("the enable pin {enable} is not an input");
    }
    let off_high = condition.eval(&BTreeMap::from([(enable.clone(), true)]))?;
    if condition.eval(&BTreeMap::from([(enable.clone(), false)]))? == off_high {
        bail!("the three_state condition does not follow {enable}");
    }
    let others: Vec<&String> = inputs.iter().filter(|input| **input != enable).collect();
    if others.len() > 16 {
        bail!("{} inputs are too many to enumerate", others.len());
    }
    let (mut high, mut low) = (Vec::new(), Vec::new());
    for code in 0..(1u32 << others.len()) {
        let levels: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| ((*name).clone(), code >> bit & 1 == 1)).collect();
        if function.eval(&levels)? {
            high.push(levels);
        } else {
            low.push(levels);
        }
    }
    match (high.as_slice(), low.as_slice()) {
        ([high], [low]) => Ok(measure::ThreeState { pin: pin.to_string(), enable, off_high, high: high.clone(), low: low.clone(), own: Vec::new() }),
        _ => bail!("the output is high in {} states and low in {}, and char benches a three-state output with one of each", high.len(), low.len()),
    }
}

/// Positions of the slowest and the fastest value, the first of equals.
pub fn extremes(values: &[f64]) -> Result<(usize, usize)> {
    if values.is_empty() {
        bail!("no state to choose from");
    }
    if let Some(bad) = values.iter().position(|value| !value.is_finite()) {
        bail!("state {bad} has no finite delay");
    }
    let (mut slowest, mut fastest) = (0, 0);
    for (k, &value) in values.iter().enumerate() {
        if value > values[slowest] {
            slowest = k;
        }
        if value < values[fastest] {
            fastest = k;
        }
    }
    Ok((slowest, fastest))
}

/// Whether a domino clock state gets a group of its own: one input alone
/// high, every input high, or the fastest state of an edge in the scan, so
/// that a minimum-delay check finds the fastest evaluation. Any other state
/// only feeds the default group.
pub fn own_group(state: &StateResult, scan: Option<&Scan>) -> bool {
    let fastest = scan.is_some_and(|scan| scan.fastest_rise.iter().chain(&scan.fastest_fall).any(|when| *when == state.when));
    named_state(&state.levels) || fastest
}

/// One input alone high, or every input high: the domino clock states that
/// always have a group.
fn named_state(levels: &BTreeMap<String, bool>) -> bool {
    let high = levels.values().filter(|high| **high).count();
    high == 1 || high == levels.len()
}

/// The arcs of a domino output. Each input arc has the one state in which it
/// exists, the clock high and every other input low, and holds the output
/// rise alone. The clock arc holds each input alone high, every input high,
/// and the slowest and fastest state of each edge at any shift, as found by a
/// scan of every sensitising state at the middle of the index.
fn domino_arcs(bench: &Bench, function: &crate::liberty::verilog::Function, inputs: &[String], clock: &str, pin: &str, loads: &[f64], shifts: &[f64]) -> Result<(Vec<ArcWork>, Scan)> {
    let cell = &bench.cell;
    let data: Vec<&String> = inputs.iter().filter(|input| *input != clock).collect();
    if data.is_empty() || data.len() == inputs.len() {
        bail!("{cell}: a domino cell needs its clock {clock} and at least one other input");
    }
    let mut arcs = Vec::new();

    // each input with the clock high and the rest low
    for input in &data {
        let mut levels: BTreeMap<String, bool> = data.iter().filter(|other| other != &input).map(|other| ((*other).clone(), false)).collect();
        levels.insert(clock.to_string(), true);
        let mut probe = levels.clone();
        probe.insert((*input).clone(), false);
        let low = function.eval(&probe)?;
        probe.insert((*input).clone(), true);
        if low || !function.eval(&probe)? {
            bail!("{cell}: {pin} does not rise with {input} while {clock} is high and the other inputs are low");
        }
        arcs.push(ArcWork::new(input, pin, vec![SideState { levels, positive: true }], loads, ArcKind::DominoInput));
    }

    // scan every sensitising clock state at one point per shift
    let every = function::side_states(function, inputs, clock)?;
    if every.is_empty() || every.iter().any(|state| !state.positive) {
        bail!("{cell}: {pin} must follow {clock} in every state that makes it sensitive");
    }
    let (slew, load) = (grid::SLEW_INDEX[grid::SLEW_INDEX.len() / 2], loads[loads.len() / 2]);
    let points: Vec<Point> = shifts.iter().map(|&shift| Point { slew, load, shift }).collect();
    let requests: Vec<Request> = every
        .iter()
        .map(|state| Request {
            related: clock,
            pin,
            levels: &state.levels,
            positive: true,
            drive: Drive::PROBE,
            points: points.clone(),
            label: format!("{cell} {clock} to {pin} scan {}", state.when()),
            kind: ArcKind::DominoClock,
        })
        .collect();
    let runs = bench.run_requests(&requests, &format!("{cell} {clock} state scan"))?;
    let mut scan = Scan {
        slew,
        load,
        states: every.iter().zip(&runs).map(|(state, edges)| (state.when(), edges.iter().map(|e| (e.rise_delay, e.fall_delay)).collect())).collect(),
        slowest_rise: Vec::new(),
        slowest_fall: Vec::new(),
        fastest_rise: Vec::new(),
        fastest_fall: Vec::new(),
    };
    let mut chosen: Vec<usize> = (0..every.len()).filter(|&k| named_state(&every[k].levels)).collect();
    for k in 0..shifts.len() {
        let (slow_rise, fast_rise) = extremes(&runs.iter().map(|edges| edges[k].rise_delay).collect::<Vec<_>>())?;
        let (slow_fall, fast_fall) = extremes(&runs.iter().map(|edges| edges[k].fall_delay).collect::<Vec<_>>())?;
        scan.slowest_rise.push(every[slow_rise].when());
        scan.slowest_fall.push(every[slow_fall].when());
        scan.fastest_rise.push(every[fast_rise].when());
        scan.fastest_fall.push(every[fast_fall].when());
        for extreme in [slow_rise, slow_fall, fast_rise, fast_fall] {
            if !chosen.contains(&extreme) {
                chosen.push(extreme);
            }
        }
    }
    eprintln!(
        "{cell} {clock} to {pin}: slowest evaluation {}, slowest precharge {}, fastest evaluation {}, fastest precharge {} (at {:.0} mV)",
        scan.slowest_rise.last().map(String::as_str).unwrap_or_default(),
        scan.slowest_fall.last().map(String::as_str).unwrap_or_default(),
        scan.fastest_rise.last().map(String::as_str).unwrap_or_default(),
        scan.fastest_fall.last().map(String::as_str).unwrap_or_default(),
        shifts[shifts.len() - 1] * 1e3
    );
    let states: Vec<SideState> = chosen.iter().map(|&k| every[k].clone()).collect();
    let mut clock_arc = ArcWork::new(clock, pin, states, loads, ArcKind::DominoClock);
    clock_arc.transients += every.len() * points.len();
    arcs.push(clock_arc);
    Ok((arcs, scan))
}

/// The largest delay and the largest slew of each edge over several states,
/// as the default group holds them.
pub fn slowest_edges(all: &[Edges]) -> Edges {
    let mut out = all[0];
    for edges in &all[1..] {
        out.rise_delay = out.rise_delay.max(edges.rise_delay);
        out.rise_slew = out.rise_slew.max(edges.rise_slew);
        out.fall_delay = out.fall_delay.max(edges.fall_delay);
        out.fall_slew = out.fall_slew.max(edges.fall_slew);
    }
    out
}

/// Delay and slew values of one edge over the index.
pub type EdgeValues = (Vec<Vec<f64>>, Vec<Vec<f64>>);

/// Per point, the largest delay and the largest slew of one output edge over
/// the side states. Each is taken on its own: the slew of the slowest state
/// would jump where two states' delays cross, and no index can follow a jump.
pub fn slowest(delays: &[Vec<Vec<f64>>], slews: &[Vec<Vec<f64>>]) -> Result<EdgeValues> {
    let first = delays.first().context("an arc needs at least one side state")?;
    if delays.len() != slews.len() {
        bail!("delay and slew tables differ in count");
    }
    let mut delay = first.clone();
    let mut slew = slews[0].clone();
    for (table, slew_table) in delays.iter().zip(slews).skip(1) {
        for (i, row) in table.iter().enumerate() {
            for (j, &value) in row.iter().enumerate() {
                delay[i][j] = delay[i][j].max(value);
                slew[i][j] = slew[i][j].max(slew_table[i][j]);
            }
        }
    }
    Ok((delay, slew))
}

/// How far a miss lies past the bound, as a share of it (above 1 breaks it).
fn excess(miss: &Miss) -> f64 {
    let own = miss.error.abs() / miss.bound;
    miss.difference.map_or(own, |off| own.max(off.abs() / grid::DIFFERENCE_GATE_S))
}

/// The cells that every library of a corner may hold, and one line for each
/// arc of a cell left out. The shifts of a corner are one model, so a cell
/// with an arc that breaks the bound at any shift is left out of every
/// library of the corner. The whole cell goes, because a cell without one of
/// its arcs would time that path as free.
pub fn corner_cells(results: &[CellResult]) -> (Vec<&CellResult>, Vec<String>) {
    let mut fit = Vec::new();
    let mut left_out = Vec::new();
    for result in results {
        let mut lines = Vec::new();
        for arc in &result.arcs {
            let breaking: Vec<&Miss> = arc.misses.iter().filter(|miss| miss.breaks_bound()).collect();
            let Some(worst) = breaking.iter().copied().reduce(|a, b| if excess(b) > excess(a) { b } else { a }) else { continue };
            lines.push(format!(
                "{} is left out of every library of corner {}: arc {} to {}{} breaks the bound at {} midpoint run{}, the worst {}",
                result.cell,
                result.corner,
                arc.related,
                arc.pin,
                arc.kind.label(),
                breaking.len(),
                if breaking.len() == 1 { "" } else { "s" },
                worst.text
            ));
        }
        if lines.is_empty() {
            fit.push(result);
        }
        left_out.extend(lines);
    }
    (fit, left_out)
}

/// The sense that an arc's side states give it together.
fn sense_of(states: &[StateResult]) -> Sense {
    if states.iter().all(|state| state.positive) {
        Sense::PositiveUnate
    } else if states.iter().all(|state| !state.positive) {
        Sense::NegativeUnate
    } else {
        Sense::NonUnate
    }
}

fn ascending(values: &[f64]) -> bool {
    !values.is_empty() && values.iter().all(|v| v.is_finite()) && values.windows(2).all(|pair| pair[0] < pair[1])
}

impl CellResult {
    /// Check that a result read from a file is whole, so that no view of it can
    /// index past a table: ascending shifts from 0, an index and a table of the
    /// right size for every side state and shift, and a capacitance at every shift.
    pub fn check(&self) -> Result<()> {
        let cell = &self.cell;
        if cell.is_empty() {
            bail!("the result names no cell");
        }
        if !ascending(&self.shifts) || self.shifts[0] != 0.0 {
            bail!("{cell}: the shifts {:?} do not ascend from 0", self.shifts);
        }
        let count = self.shifts.len();
        let three_state: Vec<&String> = self.three_state.iter().map(|(pin, _)| pin).collect();
        for (pin, _) in &self.three_state {
            if !self.outputs.iter().any(|(output, _)| output == pin) {
                bail!("{cell}: three-state pin {pin} is not an output");
            }
        }
        for pin in &three_state {
            let cases = self.idle_load.get(*pin).with_context(|| format!("{cell}: three-state pin {pin} has no delay-equivalent capacitance; characterise the cell again"))?;
            if cases.len() != count {
                bail!("{cell}: pin {pin} has delay-equivalent capacitances at {} shifts, not {count}", cases.len());
            }
            for at in cases {
                let whole = at.len() == 4 * measure::IDLE_EXTERNALS.len() && at.iter().all(|case| case.capacitance.is_finite() && case.capacitance >= 0.0);
                if !whole {
                    bail!("{cell}: pin {pin} does not have every delay-equivalent case at every shift");
                }
            }
        }
        for input in self.inputs.iter().chain(three_state.iter().copied()) {
            match self.capacitance.get(input) {
                Some(values) if values.len() == count && values.iter().all(|(rise, fall)| rise.is_finite() && fall.is_finite()) => {}
                Some(values) => bail!("{cell}: pin {input} has {} capacitances for {count} shifts", values.len()),
                None => bail!("{cell}: pin {input} has no capacitance"),
            }
        }
        if let Some(table) = &self.stress {
            table.check()?;
            if table.cell != *cell || table.inputs != self.inputs {
                bail!("{cell}: the stress table is of {} with inputs {}", table.cell, table.inputs.join(", "));
            }
            if self.precharge.is_some() != matches!(table.stress, stress::Stress::Domino { .. }) {
                bail!("{cell}: the stress table is not of the cell's kind, domino or static");
            }
        }
        if self.arcs.is_empty() {
            bail!("{cell}: the result holds no arc");
        }
        for arc in &self.arcs {
            let name = format!("{cell} arc {} to {}", arc.related, arc.pin);
            if !self.inputs.contains(&arc.related) || !self.outputs.iter().any(|(pin, _)| pin == &arc.pin) {
                bail!("{name}: the pins are not an input and an output of the cell");
            }
            if !ascending(&arc.slews) || !ascending(&arc.loads) {
                bail!("{name}: the slew or load index is empty, not finite or not ascending");
            }
            if arc.states.is_empty() || arc.tables.len() != arc.states.len() {
                bail!("{name}: {} tables for {} side states", arc.tables.len(), arc.states.len());
            }
            let given = sense_of(&arc.states);
            if !matches!(arc.kind, ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable) && arc.sense != given {
                bail!("{name}: the arc is {} but its side states make it {}", arc.sense.liberty(), given.liberty());
            }
            for per_shift in &arc.tables {
                if per_shift.len() != count {
                    bail!("{name}: tables at {} shifts, not {count}", per_shift.len());
                }
                for tables in per_shift {
                    if matches!(arc.kind, ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable) && !three_state.contains(&&arc.pin) {
                        bail!("{name}: a three-state arc on an output that is not three-state");
                    }
                    for values in [&tables.cell_rise, &tables.rise_transition] {
                        if values.len() != arc.slews.len() || values.iter().any(|row| row.len() != arc.loads.len() || row.iter().any(|v| !v.is_finite())) {
                            bail!("{name}: a table does not match the {} x {} index", arc.slews.len(), arc.loads.len());
                        }
                    }
                    for values in [&tables.cell_fall, &tables.fall_transition] {
                        if arc.rise_only() {
                            if !values.is_empty() {
                                bail!("{name}: a domino input arc holds the output rise alone, but has a fall table");
                            }
                        } else if values.len() != arc.slews.len() || values.iter().any(|row| row.len() != arc.loads.len() || row.iter().any(|v| !v.is_finite())) {
                            bail!("{name}: a table does not match the {} x {} index", arc.slews.len(), arc.loads.len());
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// Whether the result was characterised at every shift of `wanted`.
    pub fn holds_shifts(&self, wanted: &[f64]) -> bool {
        wanted.iter().all(|w| self.shifts.iter().any(|s| (s - w).abs() < 1e-9))
    }

    fn shift_at(&self, dvth: f64) -> Result<usize> {
        self.shifts
            .iter()
            .position(|s| (s - dvth).abs() < 1e-9)
            .with_context(|| format!("{} was characterised at {:?} V, not at {dvth} V", self.cell, self.shifts))
    }

    /// The cell's Verilog model, from the fresh view, so that the libraries of every shift share it.
    pub fn verilog_model(&self) -> Result<String> {
        crate::liberty::verilog::verilog_model(&self.view(0.0)?)
    }

    /// The Liberty view of the cell at one characterised shift.
    pub fn view(&self, dvth: f64) -> Result<CellView> {
        let k = self.shift_at(dvth)?;
        let kit_liberty = kit::liberty(&kit::corner(&self.corner)?.header)?;

        // A cell outside the kit is its own footprint, and its output slew
        // limit is the header's default, which also set its max_capacitance.
        let (footprint, output_limits) = if cell::is_kit_name(&self.cell) {
            let limits = crate::liberty::kit::kit_limits(&kit_liberty, &self.cell)?;
            (limits.footprint, limits.max_transition)
        } else {
            let header = header::read_header(&kit_liberty)?;
            let limit = header.default_max_transition.with_context(|| format!("{} is not a kit cell and the header gives no default_max_transition", self.cell))?;
            (self.cell.clone(), self.outputs.iter().map(|(pin, _)| (pin.clone(), limit)).collect())
        };
        let mut pins = Vec::new();
        for input in &self.inputs {
            let (rise, fall) = self.capacitance.get(input).and_then(|c| c.get(k)).copied().with_context(|| format!("{} pin {input} has no capacitance", self.cell))?;
            let largest_slew = self.arcs.iter().filter(|a| &a.related == input).filter_map(|a| a.slews.last().copied()).fold(0.0, f64::max);
            pins.push(PinView {
                name: input.clone(),
                direction: Direction::Input,
                function: None,
                rise_capacitance: Some(rise),
                fall_capacitance: Some(fall),
                max_capacitance: None,
                max_transition: Some(largest_slew),
                three_state: None,
            });
        }
        for (pin, function) in &self.outputs {
            let largest = self.arcs.iter().filter(|a| &a.pin == pin).filter_map(|a| a.loads.last().copied()).fold(f64::INFINITY, f64::min);
            let slew_limit = output_limits.iter().find(|(name, _)| name == pin).map(|(_, limit)| *limit).with_context(|| format!("{} output {pin} has no max_transition in the kit", self.cell))?;
            // A three-state output's own capacitance is one figure, because its
            // tables count that same figure in the load on both edges.
            let condition = self.three_state.iter().find(|(name, _)| name == pin).map(|(_, condition)| condition.clone());
            let own = match &condition {
                Some(_) => {
                    let cases = self.idle_load.get(pin).and_then(|c| c.get(k)).with_context(|| format!("{} pin {pin} has no delay-equivalent capacitance", self.cell))?;
                    Some(measure::idle_figure(cases)?)
                }
                None => None,
            };
            pins.push(PinView {
                name: pin.clone(),
                direction: Direction::Output,
                function: Some(function.clone()),
                rise_capacitance: own,
                fall_capacitance: own,
                max_capacitance: largest.is_finite().then_some(largest),
                max_transition: Some(slew_limit),
                three_state: condition,
            });
        }
        let mut arcs = Vec::new();
        for arc in &self.arcs {
            let table = |values: Vec<Vec<f64>>| Table { slew: arc.slews.clone(), load: arc.loads.clone(), values };
            let at: Vec<&Tables> = arc.tables.iter().map(|per_shift| &per_shift[k]).collect();
            fn edge(t: &Tables, rise: bool) -> (&Vec<Vec<f64>>, &Vec<Vec<f64>>) {
                if rise { (&t.cell_rise, &t.rise_transition) } else { (&t.cell_fall, &t.fall_transition) }
            }
            for group in arc.groups() {
                let held = |rise: bool| -> Result<(Table, Table)> {
                    if !rise && arc.rise_only() {
                        return Ok((Table::default(), Table::default()));
                    }
                    let members: Vec<&Tables> = group.members.iter().map(|&m| at[m]).collect();
                    if group.when.is_some() || group.timing_type != TimingType::Combinational {
                        let (delay, slew) = edge(members[0], rise);
                        return Ok((table(delay.clone()), table(slew.clone())));
                    }
                    let (delays, slews): (Vec<Vec<Vec<f64>>>, Vec<Vec<Vec<f64>>>) = members.iter().map(|t| { let (d, s) = edge(t, rise); (d.clone(), s.clone()) }).unzip();
                    let (delay, slew) = slowest(&delays, &slews)?;
                    Ok((table(delay), table(slew)))
                };
                let (cell_rise, rise_transition) = held(true)?;
                let (cell_fall, fall_transition) = held(false)?;
                arcs.push(ArcView {
                    related_pin: arc.related.clone(),
                    pin: arc.pin.clone(),
                    sense: group.sense,
                    timing_type: group.timing_type,
                    when: group.when.clone(),
                    cell_rise,
                    cell_fall,
                    rise_transition,
                    fall_transition,
                });
            }
        }
        Ok(CellView { name: self.cell.clone(), area: self.area, footprint: Some(footprint), pg_pins: self.pg_pins.clone(), pins, arcs, dont_use: self.precharge.is_some() })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An arc whose runs follow `value(slew, load, shift)` for every edge, or only
    /// the slews when `slews_only`, on a 3 x 2 grid.
    fn arc(value: &dyn Fn(f64, f64, f64) -> f64, slews_only: bool) -> ArcWork {
        arc_on(vec![0.0, 1e-10, 2e-10], vec![0.0, 1e-14], value, slews_only)
    }

    fn arc_on(slews: Vec<f64>, loads: Vec<f64>, value: &dyn Fn(f64, f64, f64) -> f64, slews_only: bool) -> ArcWork {
        let mut work = ArcWork {
            related: "A".into(),
            pin: "Y".into(),
            states: vec![SideState { levels: BTreeMap::new(), positive: false }],
            drives: vec![Drive::PROBE],
            slews,
            loads,
            done: BTreeMap::new(),
            finished: false,
            misses: Vec::new(),
            rounds: 0,
            transients: 0,
            kind: ArcKind::Combinational,
            simulated: (Vec::new(), Vec::new()),
        };
        for (state, point) in work.wanted(&[0.0, 0.08]) {
            let v = value(point.slew, point.load, point.shift);
            let plain = value(point.slew, point.load, 0.0);
            let delay = if slews_only { plain } else { v };
            work.done.insert(key(state, &point), Edges { rise_delay: delay, fall_delay: delay, rise_slew: v, fall_slew: v });
        }
        work
    }

    #[test]
    fn midpoint_limit_is_half_the_bound_on_the_bent_axis() {
        // error of K s^2 at the midpoint of an interval of width h is K h^2 / 4
        let base = |s: f64, l: f64| 1e-9 + 2.0 * s + 3e3 * l + 1e13 * s * l;
        let h: f64 = 1e-10;
        let middle = base(0.5e-10, 0.5e-14);
        for (scale, flagged) in [(0.99, false), (1.01, true)] {
            // choose K so that the error is just below or above half the bound
            let mut k = 0.5 * grid::bound(middle) * 4.0 / (h * h);
            for _ in 0..20 {
                let run = middle + k * 0.25e-20;
                k = scale * 0.5 * grid::bound(run) * 4.0 / (h * h);
            }
            let work = arc_on(vec![0.0, 1e-10, 2e-10], vec![0.0, 1e-14, 2e-14], &|s, l, _| base(s, l) + k * s * s, false);
            let (slews, loads, notes) = work.check(&[0.0, 0.08]).unwrap();
            assert_eq!(!notes.is_empty(), flagged, "scale {scale}: {notes:?}");
            if flagged {
                assert!(!slews.is_empty() && loads.is_empty(), "only the slew axis is bent: {slews:?} {loads:?}");

                // two load lines cannot tell whether load is bent, so both axes split
                let (slews, loads, _) = arc(&|s, l, _| base(s, l) + k * s * s, false).check(&[0.0, 0.08]).unwrap();
                assert!(!slews.is_empty() && !loads.is_empty(), "{slews:?} {loads:?}");
            }
        }
        // bilinear data never flags
        let work = arc(&|s, l, x| base(s, l) * (1.0 + x), false);
        assert!(work.check(&[0.0, 0.08]).unwrap().2.is_empty());
    }

    #[test]
    fn a_merged_cell_keeps_its_runs_as_checks() {
        let work = arc_on(vec![0.0, 1e-10, 2e-10], vec![0.0, 1e-14, 2e-14], &|s, l, _| 1e-10 + s + 1e3 * l, false);
        assert!(work.wanted(&[0.0, 0.08]).is_empty());

        // dropping the middle slew line leaves two centres inside each merged cell
        let mut merged = work.clone();
        merged.slews = vec![0.0, 2e-10];
        assert!(merged.wanted(&[0.0, 0.08]).is_empty());

        // a new load line puts both old centres on it, so its cells need centres of their own
        merged.loads = vec![0.0, 0.5e-14, 1e-14, 2e-14];
        let wanted = merged.wanted(&[0.0, 0.08]);
        let centres: Vec<(f64, f64)> = wanted.iter().filter(|(_, p)| p.shift == 0.0 && p.slew == 1e-10).map(|(_, p)| (p.slew, p.load)).collect();
        assert_eq!(centres, vec![(1e-10, 0.25e-14), (1e-10, 0.75e-14)]);
        assert!(wanted.iter().all(|(_, p)| p.slew == 1e-10 || p.load == 0.5e-14), "{wanted:?}");
    }

    #[test]
    fn a_miss_on_a_grid_line_splits_only_the_other_axis() {
        // a bump at 0.1 ns and 10 fF, where both dropped lines met
        let bump = |s: f64, l: f64| if s == 1e-10 && l == 1e-14 { 20e-12 } else { 0.0 };
        let work = arc_on(vec![0.0, 1e-10, 2e-10], vec![0.0, 1e-14, 2e-14], &|s, l, _| 1e-10 + s + 1e3 * l + bump(s, l), true);

        // on a kept load line, only the slew interval can help
        let mut kept_loads = work.clone();
        kept_loads.slews = vec![0.0, 2e-10];
        let (slews, loads, notes) = kept_loads.check(&[0.0, 0.08]).unwrap();
        assert!(!notes.is_empty() && notes.iter().all(|note| note.text.contains("at 0.1000 ns, 0.0100 pF")), "{notes:?}");
        assert_eq!((slews, loads), (vec![0], vec![]));

        // on a kept slew line, only the load interval
        let mut kept_slews = work.clone();
        kept_slews.loads = vec![0.0, 2e-14];
        let (slews, loads, notes) = kept_slews.check(&[0.0, 0.08]).unwrap();
        assert!(!notes.is_empty(), "{notes:?}");
        assert_eq!((slews, loads), (vec![], vec![0]));
    }

    /// Two states, each linear in slew, whose delays cross at 87.5 ps, so that
    /// only their slowest bends inside the interval from 0 to 100 ps.
    fn crossing(first_is_rising: bool, kind: ArcKind) -> ArcWork {
        let rising = |s: f64| 100e-12 + 0.4 * s;
        let falling = |s: f64| 170e-12 - 0.4 * s;
        let mut work = arc_on(vec![0.0, 100e-12, 200e-12], vec![0.0, 1e-14], &|s, _, _| rising(s), true);
        work.kind = kind;
        work.states.push(SideState { levels: BTreeMap::from([("B".to_string(), true)]), positive: false });
        work.states[0].levels.insert("B".into(), false);
        let first: Vec<_> = work.done.iter().map(|(k, e)| (*k, *e)).collect();
        for ((_, shift, slew, load), edges) in first {
            let s = f64::from_bits(slew);
            let (a, b) = if first_is_rising { (rising(s), falling(s)) } else { (falling(s), rising(s)) };
            let set = |value: f64| Edges { rise_delay: value, fall_delay: value, rise_slew: edges.rise_slew, fall_slew: edges.fall_slew };
            work.done.insert((0, shift, slew, load), set(a));
            work.done.insert((1, shift, slew, load), set(b));
        }
        work
    }

    #[test]
    fn the_slowest_state_is_held_where_the_states_cross() {
        for first_is_rising in [true, false] {
            // each state alone is linear, so only the default group misses
            let work = crossing(first_is_rising, ArcKind::Combinational);
            assert!(work.check_states(&[0.0, 0.08]).unwrap().2.is_empty());
            let (slews, _, notes) = work.check(&[0.0, 0.08]).unwrap();
            println!("{}", notes.iter().map(|note| note.text.as_str()).collect::<Vec<_>>().join("\n"));
            assert!(!notes.is_empty() && notes.iter().all(|note| note.text.contains(" default at 0.0500 ns")), "{notes:?}");
            assert_eq!(slews, vec![0]);

            // pruning keeps the line that the default group needs
            assert_eq!(work.prune(&[0.0, 0.08]).unwrap().0.len(), 3);
            assert_eq!(work.prune_states(&[0.0, 0.08]).unwrap().0.len(), 2);

            // a domino clock arc has a default group, an input arc has none
            assert!(!crossing(first_is_rising, ArcKind::DominoClock).check(&[0.0, 0.08]).unwrap().2.is_empty());
            assert!(crossing(first_is_rising, ArcKind::DominoInput).check(&[0.0, 0.08]).unwrap().2.is_empty());
        }
    }

    /// An arc of the given states, each a sense and the same edges at every
    /// point, shift and level of B and C.
    fn states_of(given: &[(bool, Edges)]) -> ArcWork {
        let mut work = arc_on(vec![0.0, 100e-12], vec![0.0, 1e-14], &|_, _, _| 1e-12, false);
        work.states = given
            .iter()
            .enumerate()
            .map(|(k, &(positive, _))| SideState { levels: BTreeMap::from([("B".to_string(), k & 1 == 1), ("C".to_string(), k & 2 == 2)]), positive })
            .collect();
        let points: Vec<_> = work.done.keys().copied().collect();
        for (_, shift, slew, load) in points {
            for (k, &(_, edges)) in given.iter().enumerate() {
                work.done.insert((k, shift, slew, load), edges);
            }
        }
        work
    }

    fn edges(rise_delay: f64, fall_delay: f64, rise_slew: f64, fall_slew: f64) -> Edges {
        Edges { rise_delay, fall_delay, rise_slew, fall_slew }
    }

    #[test]
    fn each_sense_has_its_own_default_of_its_own_states() {
        // the negative states are the slower, so a default across senses would hold theirs
        let positive = [edges(50e-12, 20e-12, 11e-12, 32e-12), edges(40e-12, 25e-12, 21e-12, 12e-12)];
        let negative = [edges(90e-12, 70e-12, 41e-12, 62e-12), edges(80e-12, 75e-12, 51e-12, 42e-12)];
        let slowest_positive = edges(50e-12, 25e-12, 21e-12, 32e-12);
        let slowest_negative = edges(90e-12, 75e-12, 51e-12, 62e-12);
        for order in [[0, 1], [1, 0]] {
            let given = [(true, positive[order[0]]), (false, negative[order[0]]), (true, positive[order[1]]), (false, negative[order[1]])];
            let work = states_of(&given).with_default();
            assert_eq!(work.states.len(), 6);
            let names: Vec<String> = (4..6).map(|k| work.state_name(k)).collect();
            println!("order {order:?}: defaults {names:?}");
            assert_eq!(names, ["default positive_unate", "default negative_unate"]);
            assert!(work.states[4].positive && !work.states[5].positive);
            assert!(work.states[4].levels.is_empty() && work.states[5].levels.is_empty());
            for (&(state, shift, slew, load), edges) in &work.done {
                match state {
                    4 => assert_eq!(*edges, slowest_positive, "{shift} {slew} {load}"),
                    5 => assert_eq!(*edges, slowest_negative, "{shift} {slew} {load}"),
                    _ => {}
                }
            }
            assert_eq!(work.done.keys().filter(|key| key.0 == 4).count(), work.done.keys().filter(|key| key.0 == 0).count());
        }

        // a sense of one state is held by that state's own tables
        let work = states_of(&[(true, positive[0]), (false, negative[0]), (false, negative[1])]).with_default();
        assert_eq!(work.states.len(), 4);
        assert!(!work.states[3].positive);
        assert_eq!(work.state_name(3), "default negative_unate");
        assert!(work.done.iter().filter(|(key, _)| key.0 == 3).all(|(_, edges)| *edges == slowest_negative));
        assert_eq!(states_of(&[(true, positive[0]), (false, negative[0])]).with_default().states.len(), 2);

        // one sense of several states keeps today's one default
        let work = states_of(&[(false, negative[1]), (false, negative[0]), (false, positive[0])]).with_default();
        assert_eq!(work.states.len(), 4);
        assert_eq!(work.state_name(3), "default");
        assert!(work.done.iter().filter(|(key, _)| key.0 == 3).all(|(_, edges)| *edges == slowest_negative));
    }

    #[test]
    fn states_of_two_senses_that_cross_get_no_default_across_them() {
        for first_is_rising in [true, false] {
            let mut work = crossing(first_is_rising, ArcKind::Combinational);
            work.states[0].positive = true;
            assert_eq!(work.with_default().states.len(), 2);
            let (slews, loads, notes) = work.check(&[0.0, 0.08]).unwrap();
            assert!(notes.is_empty() && slews.is_empty() && loads.is_empty(), "{notes:?}");
            assert_eq!(work.prune(&[0.0, 0.08]).unwrap().0.len(), 2);
        }
    }

    #[test]
    fn a_miss_breaks_the_bound_just_past_it() {
        let miss = |error: f64, difference: Option<f64>| Miss { text: String::new(), error, bound: 2e-12, difference };
        assert!(!miss(1.99e-12, None).breaks_bound());
        assert!(miss(2.01e-12, None).breaks_bound());
        assert!(miss(-2.01e-12, None).breaks_bound());
        assert!(!miss(0.0, Some(0.99e-12)).breaks_bound());
        assert!(miss(0.0, Some(-1.01e-12)).breaks_bound());
    }

    #[test]
    fn aged_minus_fresh_limit_is_half_a_picosecond_on_delays() {
        let h: f64 = 1e-10;
        let base = |s: f64, l: f64| 1e-9 + 2.0 * s + 3e3 * l;
        for (off, flagged) in [(0.49e-12, false), (0.51e-12, true)] {
            let d = off * 4.0 / (h * h);
            let work = arc(&|s, l, x| base(s, l) + if x > 0.0 { d * s * s } else { 0.0 }, false);
            let (_, _, notes) = work.check(&[0.0, 0.08]).unwrap();
            assert_eq!(!notes.is_empty(), flagged, "{off}: {notes:?}");
        }
        // the same difference on slews alone is not a delay miss
        let d = 0.6e-12 * 4.0 / (h * h);
        let work = arc(&|s, l, x| base(s, l) + if x > 0.0 { d * s * s } else { 0.0 }, true);
        let (_, _, notes) = work.check(&[0.0, 0.08]).unwrap();
        assert!(notes.is_empty(), "{notes:?}");
    }

    #[test]
    fn pruning_drops_every_line_of_a_bilinear_table() {
        let slews = vec![0.0, 1e-10, 2e-10, 4e-10, 8e-10];
        let loads = vec![0.0, 1e-14, 3e-14, 9e-14];
        let work = arc_on(slews.clone(), loads.clone(), &|s, l, x| (20e-12 + 0.5 * s + 2e3 * l + 1e12 * s * l) * (1.0 + 2.0 * x), false);
        let (kept_slews, kept_loads) = work.prune(&[0.0, 0.08]).unwrap();
        assert_eq!(kept_slews, vec![0.0, 8e-10]);
        assert_eq!(kept_loads, vec![0.0, 9e-14]);
    }

    #[test]
    fn a_centre_run_at_three_quarters_decides_a_drop() {
        // A tent of height h around 2.5 on slews 1, 2, 3 leaves every grid value
        // on one line, so dropping line 2 is judged by the centre run at 2.5
        // alone, at three quarters of the merged interval 1 to 3.
        let slews = vec![1e-10, 2e-10, 3e-10];
        let loads = vec![0.0, 1e-14];
        let line = |s: f64, l: f64| 100e-12 + 0.2 * s + 1e3 * l;
        let tent = |s: f64, height: f64| height * (1.0 - (s - 2.5e-10).abs() / 0.5e-10).max(0.0);
        // half the bound of a value near 150 ps is about 3.8 ps
        for (height, dropped) in [(3.0e-12, true), (4.5e-12, false)] {
            let work = arc_on(slews.clone(), loads.clone(), &|s, l, _| line(s, l) + tent(s, height), true);
            let (kept, _) = work.prune(&[0.0, 0.08]).unwrap();
            assert_eq!(kept.len() == 2, dropped, "tent {height:e}: {kept:?}");
        }
    }

    #[test]
    fn pruning_holds_aged_minus_fresh_just_past_half_a_picosecond() {
        // Aged minus fresh delay is a tent at the middle line 2 of slews 1, 2, 3,
        // and both fresh and aged tables are otherwise linear. Dropping line 2
        // errs there by the tent height in the difference alone.
        let slews = vec![1e-10, 2e-10, 3e-10];
        let loads = vec![0.0, 1e-14];
        for (height, dropped) in [(0.49e-12, true), (0.51e-12, false)] {
            let tent = move |s: f64| height * (1.0 - (s - 2e-10).abs() / 1e-10).max(0.0);
            let work = arc_on(slews.clone(), loads.clone(), &|s, l, x| 100e-12 + 0.2 * s + 1e3 * l + if x > 0.0 { tent(s) } else { 0.0 }, true);
            // the delays carry the difference, the slews none
            let mut work = work;
            for (key, edges) in work.done.iter_mut() {
                let (shift, slew) = (f64::from_bits(key.1), f64::from_bits(key.2));
                let difference = if shift > 0.0 { tent(slew) } else { 0.0 };
                edges.rise_delay += difference;
                edges.fall_delay += difference;
            }
            let (kept, _) = work.prune(&[0.0, 0.08]).unwrap();
            assert_eq!(kept.len() == 2, dropped, "difference {height:e}: {kept:?}");
        }
    }

    #[test]
    fn largest_delay_and_slew_are_kept_in_either_order() {
        let a = vec![vec![10.0, 20.0]];
        let b = vec![vec![15.0, 5.0]];
        let slew_a = vec![vec![1.0, 2.0]];
        let slew_b = vec![vec![3.0, 4.0]];
        let (delay, slew) = slowest(&[a.clone(), b.clone()], &[slew_a.clone(), slew_b.clone()]).unwrap();
        assert_eq!(delay, vec![vec![15.0, 20.0]]);
        assert_eq!(slew, vec![vec![3.0, 4.0]]);
        let (delay, slew) = slowest(&[b, a], &[slew_b, slew_a]).unwrap();
        assert_eq!(delay, vec![vec![15.0, 20.0]]);
        assert_eq!(slew, vec![vec![3.0, 4.0]]);
        assert!(slowest(&[], &[]).is_err());
    }

    #[test]
    fn the_scan_picks_the_slowest_and_fastest_state_in_either_order() {
        assert_eq!(extremes(&[140e-12, 138e-12]).unwrap(), (0, 1));
        assert_eq!(extremes(&[138e-12, 140e-12]).unwrap(), (1, 0));
        assert_eq!(extremes(&[139e-12, 141e-12, 137e-12]).unwrap(), (1, 2));
        // the first of equals stands
        assert_eq!(extremes(&[5.0, 5.0]).unwrap(), (0, 0));
        assert_eq!(extremes(&[7.0]).unwrap(), (0, 0));
        assert!(extremes(&[]).is_err());
        assert!(extremes(&[1.0, f64::NAN]).unwrap_err().to_string().contains("state 1"));
    }

    #[test]
    fn domino_clock_groups_are_single_inputs_every_input_and_the_fastest() {
        let state = |high: &[&str]| {
            let levels: BTreeMap<String, bool> = ["IN0", "IN1", "IN2", "IN3"].iter().map(|pin| (pin.to_string(), high.contains(pin))).collect();
            let when = SideState { levels: levels.clone(), positive: true }.when();
            StateResult { when, levels, positive: true }
        };
        assert!(own_group(&state(&["IN2"]), None));
        assert!(own_group(&state(&["IN0", "IN1", "IN2", "IN3"]), None));
        assert!(!own_group(&state(&["IN0", "IN1"]), None));
        let three = state(&["IN0", "IN1", "IN2"]);
        assert!(!own_group(&three, None));
        let scan = Scan {
            slew: 0.1e-9,
            load: 0.01e-12,
            states: Vec::new(),
            slowest_rise: vec!["IN0&!IN1&!IN2&!IN3".into()],
            slowest_fall: vec!["IN0&IN1&IN2&IN3".into()],
            fastest_rise: vec![three.when.clone()],
            fastest_fall: vec!["IN0&!IN1&!IN2&!IN3".into()],
        };
        assert!(own_group(&three, Some(&scan)));
        assert!(!own_group(&state(&["IN0", "IN1"]), Some(&scan)));
    }

    /// A result of one arc on a 2 x 2 index at the four library shifts, with
    /// the given misses.
    fn result(cell: &str, misses: Vec<Miss>) -> CellResult {
        let shifts = vec![0.0, 0.02, 0.05, 0.08];
        let table = vec![vec![10e-12, 20e-12], vec![30e-12, 40e-12]];
        let tables = Tables { cell_rise: table.clone(), cell_fall: table.clone(), rise_transition: table.clone(), fall_transition: table };
        CellResult {
            cell: cell.into(),
            corner: "tt".into(),
            shifts: shifts.clone(),
            area: 1.0,
            pg_pins: Vec::new(),
            inputs: vec!["A".into()],
            outputs: vec![("Y".into(), "(!A)".into())],
            capacitance: [("A".to_string(), vec![(1e-15, 1e-15); 4])].into_iter().collect(),
            arcs: vec![ArcResult {
                related: "A".into(),
                pin: "Y".into(),
                sense: Sense::NegativeUnate,
                states: vec![StateResult { when: String::new(), levels: BTreeMap::new(), positive: false }],
                slews: vec![1e-11, 1e-10],
                loads: vec![1e-15, 1e-14],
                tables: vec![vec![tables; 4]],
                misses,
                rounds: MAX_ROUNDS,
                drives: Vec::new(),
                converged: (Vec::new(), Vec::new()),
                transients: 0,
                kind: ArcKind::Combinational,
                scan: None,
                checks: Vec::new(),
            }],
            netlist: String::new(),
            precharge: None,
            three_state: Vec::new(),
            idle_load: BTreeMap::new(),
            fit: None,
            stress: None,
        }
    }

    fn miss(shift_mv: u32, error: f64) -> Miss {
        Miss { text: format!("cell_rise at 0.1000 ns, 0.0100 pF, {shift_mv} mV"), error, bound: 2e-12, difference: None }
    }

    #[test]
    fn a_miss_at_the_largest_shift_leaves_the_cell_out_of_every_library() {
        let kept = result("kept", vec![miss(80, 1.99e-12)]);
        let dropped = result("dropped", vec![miss(80, 2.01e-12)]);
        for results in [vec![kept.clone(), dropped.clone()], vec![dropped.clone(), kept.clone()]] {
            let (fit, left_out) = corner_cells(&results);
            println!("{left_out:?}");
            assert_eq!(fit.iter().map(|r| r.cell.as_str()).collect::<Vec<_>>(), ["kept"]);
            assert_eq!(left_out.len(), 1);
            assert!(left_out[0].starts_with("dropped is left out of every library of corner tt: arc A to Y breaks the bound at 1 midpoint run, the worst cell_rise"), "{}", left_out[0]);
            assert!(left_out[0].contains("80 mV"));
        }
        assert!(corner_cells(&[]).0.is_empty());
    }

    #[test]
    fn the_worst_of_several_misses_is_named_in_either_order() {
        let small = miss(20, 2.5e-12);
        let large = Miss { text: "aged minus fresh at 50 mV".into(), error: 0.0, bound: 2e-12, difference: Some(-1.5e-12) };
        for misses in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let (_, left_out) = corner_cells(&[result("cell", misses)]);
            assert_eq!(left_out.len(), 1, "{left_out:?}");
            assert!(left_out[0].contains("at 2 midpoint runs, the worst aged minus fresh at 50 mV"), "{}", left_out[0]);
        }
    }

    #[test]
    fn a_whole_result_checks_and_a_broken_one_fails() {
        let whole = result("cell", Vec::new());
        whole.check().unwrap();
        assert!(whole.holds_shifts(&[0.0, 0.02, 0.05, 0.08]) && whole.holds_shifts(&[0.0, 0.05]));
        assert!(!whole.holds_shifts(&[0.0, 0.03]));

        let mut cases: Vec<(CellResult, &str)> = Vec::new();
        let mut broken = whole.clone();
        broken.arcs[0].tables[0].pop();
        cases.push((broken, "tables at 3 shifts, not 4"));
        let mut broken = whole.clone();
        broken.arcs[0].tables[0][1].cell_fall[1].pop();
        cases.push((broken, "does not match the 2 x 2 index"));
        let mut broken = whole.clone();
        broken.shifts = vec![0.02, 0.0, 0.05, 0.08];
        cases.push((broken, "do not ascend from 0"));
        let mut broken = whole.clone();
        broken.capacitance.insert("A".into(), vec![(1e-15, 1e-15); 3]);
        cases.push((broken, "pin A has 3 capacitances for 4 shifts"));
        let mut broken = whole.clone();
        broken.arcs[0].loads = vec![1e-14, 1e-15];
        cases.push((broken, "not ascending"));
        let mut broken = whole.clone();
        broken.arcs[0].related = "B".into();
        cases.push((broken, "not an input and an output"));
        let mut broken = whole.clone();
        broken.arcs.clear();
        cases.push((broken, "holds no arc"));
        let mut broken = whole.clone();
        broken.arcs[0].sense = Sense::PositiveUnate;
        cases.push((broken, "the arc is positive_unate but its side states make it negative_unate"));
        let mut broken = whole.clone();
        broken.arcs[0].sense = Sense::NonUnate;
        cases.push((broken, "the arc is non_unate but its side states make it negative_unate"));
        for (broken, words) in cases {
            let message = format!("{:#}", broken.check().unwrap_err());
            println!("{message}");
            assert!(message.contains(words), "{message}");
        }
    }

    #[test]
    fn shifts_lie_between_0_and_0_3_volts_with_0_among_them() {
        assert_eq!(shift_set(&[0.05, 0.0, 0.05]).unwrap(), [0.0, 0.05]);
        assert_eq!(shift_set(&[0.0, 0.3]).unwrap(), [0.0, 0.3]);
        for (given, words) in [(vec![0.0, 0.3001], "between 0 and 0.3 V"), (vec![-0.0001, 0.0], "between 0 and 0.3 V"), (vec![0.02, 0.05], "must include 0"), (vec![f64::NAN, 0.0], "between 0 and 0.3 V")] {
            let message = shift_set(&given).unwrap_err().to_string();
            assert!(message.contains(words), "{given:?}: {message}");
        }
    }

    fn plan(function: &str, condition: &str, inputs: &[&str]) -> Result<measure::ThreeState> {
        let inputs: Vec<String> = inputs.iter().map(|name| name.to_string()).collect();
        let parse = crate::liberty::verilog::parse_function;
        three_state_plan(&parse(function)?, &parse(condition)?, &inputs, "Z")
    }

    #[test]
    fn three_state_plan_finds_the_enable_pin_and_the_output_levels() {
        let ebufn = plan("(A)", "(TE_B)", &["A", "TE_B"]).unwrap();
        assert_eq!((ebufn.enable.as_str(), ebufn.off_high), ("TE_B", true));
        assert_eq!(ebufn.high, BTreeMap::from([("A".to_string(), true)]));
        assert_eq!(ebufn.low, BTreeMap::from([("A".to_string(), false)]));

        // an active-high enable and an inverting output swap both
        let einv = plan("(!A)", "(!EN)", &["A", "EN"]).unwrap();
        assert_eq!((einv.enable.as_str(), einv.off_high), ("EN", false));
        assert_eq!(einv.high, BTreeMap::from([("A".to_string(), false)]));

        // the enable arc follows the edge that turns Z on, the disable arc the other
        let senses = |three: &measure::ThreeState| [ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable].map(|kind| three.arc_state(kind).positive);
        assert_eq!(senses(&ebufn), [false, true]);
        assert_eq!(senses(&einv), [true, false]);
        let side = |level: bool, pin: &str| SideState { levels: BTreeMap::from([(pin.to_string(), level)]), positive: true };
        assert!(ebufn.enabled(&side(false, "TE_B")) && !ebufn.enabled(&side(true, "TE_B")));
        assert!(einv.enabled(&side(true, "EN")) && !einv.enabled(&side(false, "EN")));
        assert!(!ebufn.enabled(&side(false, "EN")));
        assert_eq!(measure::ThreeState::one_figure((3.0e-15, 2.0e-15)), 2.5e-15);

        // refuse what the benches cannot drive
        for (function, condition, inputs, words) in [
            ("(A)", "(TE_B&A)", &["A", "TE_B"][..], "names 2 pins"),
            ("(A)", "(OE)", &["A", "TE_B"][..], "not an input"),
            ("(A&B)", "(TE_B)", &["A", "B", "TE_B"][..], "high in 1 states and low in 3"),
            ("(A)", "(TE_B", &["A", "TE_B"][..], ""),
        ] {
            let error = format!("{:#}", plan(function, condition, inputs).unwrap_err());
            println!("{function} off when {condition}: {error}");
            assert!(error.contains(words), "{error}");
        }
    }

    /// A result of an ebufn-like cell: A to Z, and TE_B enable and disable.
    fn three_state_result() -> CellResult {
        let mut result = result("nokit_ebufn", Vec::new());
        result.inputs = vec!["A".into(), "TE_B".into()];
        result.outputs = vec![("Z".into(), "(A)".into())];
        result.three_state = vec![("Z".into(), "(TE_B)".into())];
        result.capacitance.insert("TE_B".into(), vec![(2e-15, 2e-15); 4]);
        result.capacitance.insert("Z".into(), vec![(3e-15, 2e-15); 4]);
        let cases: Vec<measure::IdleCase> = [(true, true, 1.0e-15), (true, false, 3.0e-15), (false, true, 4.0e-15), (false, false, 1.2e-15)]
            .iter()
            .flat_map(|&(rise, high, capacitance)| measure::IDLE_EXTERNALS.map(|external| measure::IdleCase { rise, high, external, capacitance }))
            .collect();
        result.idle_load.insert("Z".into(), vec![cases; 4]);
        let mut plain = result.arcs.remove(0);
        plain.pin = "Z".into();
        plain.sense = Sense::PositiveUnate;
        plain.states[0].positive = true;
        let mut enable = plain.clone();
        enable.related = "TE_B".into();
        enable.sense = Sense::NegativeUnate;
        enable.kind = ArcKind::ThreeStateEnable;
        let mut disable = enable.clone();
        disable.sense = Sense::PositiveUnate;
        disable.kind = ArcKind::ThreeStateDisable;
        result.arcs = vec![plain, enable, disable];
        result
    }

    #[test]
    fn a_three_state_result_gives_its_pin_and_timing_types() {
        let result = three_state_result();
        result.check().unwrap();
        let view = result.view(0.05).unwrap();
        let z = view.pins.iter().find(|pin| pin.name == "Z").unwrap();
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
        println!("Z written as {:?} F, the charge figure being 2.5 fF", z.rise_capacitance);
        assert_eq!(z.rise_capacitance, z.fall_capacitance);
        assert!((z.rise_capacitance.unwrap() - 2.3e-15).abs() < 1e-21);
        let types: Vec<(String, TimingType, Sense)> = view.arcs.iter().map(|arc| (arc.related_pin.clone(), arc.timing_type, arc.sense)).collect();
        assert_eq!(
            types,
            [
                ("A".to_string(), TimingType::Combinational, Sense::PositiveUnate),
                ("TE_B".to_string(), TimingType::ThreeStateEnable, Sense::NegativeUnate),
                ("TE_B".to_string(), TimingType::ThreeStateDisable, Sense::PositiveUnate),
            ]
        );
    }

    #[test]
    fn a_broken_three_state_result_fails() {
        let mut no_capacitance = three_state_result();
        no_capacitance.capacitance.remove("Z");
        let mut short = three_state_result();
        short.arcs[2].tables[0][1].fall_transition = vec![vec![1e-11, 1e-11]];
        let mut plain = three_state_result();
        plain.three_state.clear();
        let mut stranger = three_state_result();
        stranger.three_state = vec![("TE_B".into(), "(TE_B)".into())];
        let mut no_idle = three_state_result();
        no_idle.idle_load.clear();
        let mut short_idle = three_state_result();
        short_idle.idle_load.get_mut("Z").unwrap()[2].pop();
        let mut garbled_idle = three_state_result();
        garbled_idle.idle_load.get_mut("Z").unwrap()[1][0].capacitance = f64::NAN;
        let mut few_shifts = three_state_result();
        few_shifts.idle_load.get_mut("Z").unwrap().pop();
        let cases = [
            (no_capacitance, "pin Z has no capacitance"),
            (short, "does not match"),
            (plain, "not three-state"),
            (stranger, "is not an output"),
            (no_idle, "no delay-equivalent capacitance"),
            (short_idle, "every delay-equivalent case"),
            (garbled_idle, "every delay-equivalent case"),
            (few_shifts, "at 3 shifts, not 4"),
        ];
        for (result, words) in cases {
            let error = format!("{:#}", result.check().unwrap_err());
            println!("{error}");
            assert!(error.contains(words), "{error}");
        }
    }
}
