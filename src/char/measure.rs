// Decks, runs and measurements

use crate::kit::Corner;
use crate::liberty::header::Header;
use crate::spice::{deck, run};
use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

pub const ARC_TEMPLATE: &str = include_str!("../../templates/arc.sp");
pub const PINCAP_TEMPLATE: &str = include_str!("../../templates/pincap.sp");
pub const DOMINO_CLOCK_TEMPLATE: &str = include_str!("../../templates/domino_clock.sp");
pub const DOMINO_INPUT_TEMPLATE: &str = include_str!("../../templates/domino_input.sp");
pub const ENABLE_TEMPLATE: &str = include_str!("../../templates/three_state_enable.sp");
pub const DISABLE_TEMPLATE: &str = include_str!("../../templates/three_state_disable.sp");
pub const IDLE_TEMPLATE: &str = include_str!("../../templates/idle_load.sp");

/// Points of one deck; small enough to spread a cell over the workers.
pub const CHUNK: usize = 48;

/// The output counts as settled within this share of VDD of its rail.
pub const SETTLED: f64 = 0.01;

/// Time points per fastest output edge, and the limits of the largest step (s).
pub const STEP_DIVISOR: f64 = 10.0;
pub const MIN_STEP: f64 = 0.05e-12;
pub const MAX_STEP: f64 = 10e-12;

/// Each edge gets the input ramp plus this many times the settling time.
pub const WINDOW_MARGIN: f64 = 1.5;

/// Reruns of an unsettled point, each with its window doubled.
pub const MAX_STRETCHES: usize = 2;

/// A domino's dynamic node must end each phase beyond this share of VDD from
/// the rail it left.
pub const DYNAMIC_MARGIN: f64 = 0.1;

/// Time that the clock of a domino input bench is held high before the
/// input rises, after its own ramp (s).
pub const CLOCK_HOLD: f64 = 0.2e-9;

/// The hold switch of an enable bench opens this long before the enabling
/// edge, with the driver still off (s).
pub const HOLD_RELEASE: f64 = 20e-12;

/// A disable bench holds the output this share of VDD short of the rail it
/// is driven to.
pub const DISABLE_HOLD: f64 = 0.1;

/// The disable time ends when the output current has fallen to this share
/// of its enabled value.
pub const DISABLE_CURRENT: f64 = 0.1;

/// Time after the disabling ramp for the current to die away, and the share
/// of the enabled current that it must be below by then.
pub const DISABLE_WINDOW: f64 = 0.4e-9;
pub const DISABLE_SETTLED: f64 = 0.02;

/// Largest step of a disable bench, which has no load to set it (s).
pub const DISABLE_STEP: f64 = 0.5e-12;

/// External capacitors of the idle-load decks (F). They lie near either end
/// of the load index, where the idle pin's share of the delay differs most.
pub const IDLE_EXTERNALS: [f64; 2] = [7e-15, 50e-15];

/// Capacitors added to the external one on the reference drivers of an
/// idle-load deck: this many, this far apart from 0 (F).
pub const IDLE_SWEEP: usize = 17;
pub const IDLE_SWEEP_STEP: f64 = 0.5e-15;

/// Input slew of the idle-load decks, the time each edge is given after its
/// ramp, and the largest step (s).
pub const IDLE_SLEW: f64 = 0.05e-9;
pub const IDLE_WINDOW: f64 = 2e-9;
pub const IDLE_STEP: f64 = 0.5e-12;

/// One delay-equivalent capacitance of an idle three-state pin.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct IdleCase {
    /// the driven net rises
    pub rise: bool,
    /// the idle cell's data inputs sit at the levels of a high output
    pub high: bool,
    /// capacitor beside the idle pin (F)
    pub external: f64,
    /// plain capacitor that gives the same delay (F)
    pub capacitance: f64,
}

/// The one figure of an idle pin: the mean of its cases.
pub fn idle_figure(cases: &[IdleCase]) -> Result<f64> {
    if cases.is_empty() || cases.iter().any(|case| !case.capacitance.is_finite()) {
        bail!("the idle pin has no whole set of delay-equivalent capacitances");
    }
    Ok(cases.iter().map(|case| case.capacitance).sum::<f64>() / cases.len() as f64)
}

/// The capacitance at which the delay reaches `target`, linear between the
/// swept capacitors. A target outside the sweep, or delays that do not rise
/// with the capacitance, are an error.
pub fn equal_delay(capacitors: &[f64], delays: &[f64], target: f64) -> Result<f64> {
    if capacitors.len() != delays.len() || capacitors.len() < 2 {
        bail!("{} capacitors against {} delays", capacitors.len(), delays.len());
    }
    if delays.windows(2).any(|pair| pair[1] <= pair[0]) || capacitors.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the swept delays do not rise with the capacitance");
    }
    let last = delays.len() - 1;
    if !(delays[0]..=delays[last]).contains(&target) {
        bail!(
            "the delay {:.3} ps lies outside the swept {:.3} to {:.3} ps ({:.2} to {:.2} fF)",
            target * 1e12,
            delays[0] * 1e12,
            delays[last] * 1e12,
            capacitors[0] * 1e15,
            capacitors[last] * 1e15
        );
    }
    let j = delays.windows(2).position(|pair| target <= pair[1]).unwrap_or(last - 1);
    let share = (target - delays[j]) / (delays[j + 1] - delays[j]);
    Ok(capacitors[j] + share * (capacitors[j + 1] - capacitors[j]))
}

/// A three-state output as its benches see it.
#[derive(Clone, Debug, PartialEq)]
pub struct ThreeState {
    pub pin: String,
    /// the one input of the three_state condition
    pub enable: String,
    /// whether the output is off while the enable pin is high
    pub off_high: bool,
    /// levels of the other inputs that drive the output high, and low
    pub high: BTreeMap<String, bool>,
    pub low: BTreeMap<String, bool>,
    /// own capacitance with the driver off at each shift, as (shift, F)
    pub own: Vec<(f64, f64)>,
}

impl ThreeState {
    /// The one bench state of the enable or disable arc of the enable pin. The
    /// bench sets the other inputs itself, and the state is positive where
    /// the arc's edge of the enable pin rises.
    pub fn arc_state(&self, kind: super::ArcKind) -> super::function::SideState {
        let enabling = kind == super::ArcKind::ThreeStateEnable;
        super::function::SideState { levels: BTreeMap::new(), positive: enabling != self.off_high }
    }

    /// Whether a side state of a data arc leaves the output on.
    pub fn enabled(&self, state: &super::function::SideState) -> bool {
        state.levels.get(&self.enable) == Some(&!self.off_high)
    }

    /// The one capacitance of the pin, written in Liberty and taken off the
    /// table load: the mean of its rise and fall.
    pub fn one_figure((rise, fall): (f64, f64)) -> f64 {
        (rise + fall) / 2.0
    }

    /// The output's own capacitance at a shift: as measured at a shift of
    /// the characterisation, and between them quadratic in the shift, as the
    /// tables are interpolated.
    pub fn own_at(&self, shift: f64) -> Result<f64> {
        if let Some((_, capacitance)) = self.own.iter().find(|(at, _)| (at - shift).abs() < 1e-12) {
            return Ok(*capacitance);
        }
        let (shifts, values): (Vec<f64>, Vec<f64>) = self.own.iter().copied().unzip();
        super::grid::quadratic(&shifts, &values, shift).with_context(|| format!("{} has no own capacitance at {:.1} mV", self.pin, shift * 1e3))
    }
}

/// Output edge and settling time of one side state against load, measured
/// once per cell and corner at the fastest input slew.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Drive {
    /// fastest output slew: at no load (s) and per farad (s/F)
    pub edge: (f64, f64),
    /// slowest delay plus three output slews: at no load (s) and per farad (s/F)
    pub settle: (f64, f64),
}

impl Drive {
    /// The drive assumed for the runs that measure it: a 500 ohm driver for the
    /// step and a 20 kohm driver for the window.
    pub const PROBE: Drive = Drive { edge: (1e-12, 700.0), settle: (0.1e-9, 20e3) };

    /// Fit the drive through runs at two loads; every run gives both edges.
    pub fn from_runs(runs: &[(f64, Edges)]) -> Result<Drive> {
        let mut loads: Vec<f64> = runs.iter().map(|(load, _)| *load).collect();
        loads.sort_by(f64::total_cmp);
        loads.dedup();
        let [small, large] = loads[..] else {
            bail!("the drive needs runs at exactly two loads, got {}", loads.len());
        };
        if runs.iter().any(|(_, e)| ![e.rise_delay, e.fall_delay, e.rise_slew, e.fall_slew].iter().all(|v| v.is_finite())) {
            bail!("a drive run holds a figure that is not finite");
        }
        let at = |load: f64, figure: fn(&Edges) -> f64, keep: fn(f64, f64) -> f64| {
            runs.iter().filter(|(l, _)| *l == load).map(|(_, e)| figure(e)).reduce(keep).unwrap_or(f64::NAN)
        };
        let fastest = |e: &Edges| e.rise_slew.min(e.fall_slew);
        let slowest = |e: &Edges| (e.rise_delay + 3.0 * e.rise_slew).max(e.fall_delay + 3.0 * e.fall_slew);
        let line = |low: f64, high: f64| {
            let slope = ((high - low) / (large - small)).max(0.0);
            (low - slope * small, slope)
        };
        let edge = line(at(small, fastest, f64::min), at(large, fastest, f64::min));
        let settle = line(at(small, slowest, f64::max), at(large, slowest, f64::max));
        if ![edge.0, edge.1, settle.0, settle.1].iter().all(|v| v.is_finite()) {
            bail!("the drive runs give no finite edge or settling time");
        }
        Ok(Drive { edge, settle: (settle.0.max(0.0), settle.1) })
    }

    /// Fastest output edge expected at a load, never below a picosecond.
    pub fn fastest_edge(&self, load: f64) -> f64 {
        (self.edge.0 + self.edge.1 * load).max(1e-12)
    }

    pub fn settling(&self, load: f64) -> f64 {
        self.settle.0 + self.settle.1 * load
    }

    /// Time given to each input edge.
    pub fn window(&self, ramp: f64, load: f64) -> f64 {
        ramp + WINDOW_MARGIN * self.settling(load) + 20e-12
    }
}

/// Points of the drive runs, fresh and at the largest shift: the fastest slew
/// at the smallest load, and the slowest slew at the largest load. The slow
/// input at the large load keeps the step coarse where the output edge is slow
/// anyway, and errs towards a longer window.
pub fn drive_points(slews: (f64, f64), loads: (f64, f64), shift: f64) -> Vec<Point> {
    [(slews.0, loads.0), (slews.1, loads.1)].iter().flat_map(|&(slew, load)| [0.0, shift].map(|shift| Point { slew, load, shift })).collect()
}

/// One point's measurement, or why it must run again.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Settled(Edges),
    Unsettled(String),
}

/// Points of one side state of one arc, with the drive that sets their step and window.
pub struct Request<'a> {
    pub related: &'a str,
    pub pin: &'a str,
    pub levels: &'a BTreeMap<String, bool>,
    pub positive: bool,
    pub drive: Drive,
    pub points: Vec<Point>,
    /// names the cell, arc and state in messages
    pub label: String,
    /// which bench the points run in
    pub kind: super::ArcKind,
}

impl<'a> Request<'a> {
    /// The drive runs of one side state, at the slews and loads that bound its index.
    #[allow(clippy::too_many_arguments)]
    pub fn probe(related: &'a str, pin: &'a str, levels: &'a BTreeMap<String, bool>, positive: bool, slews: &[f64], loads: &[f64], shift: f64, label: String) -> Request<'a> {
        let points = drive_points((slews[0], slews[slews.len() - 1]), (loads[0], loads[loads.len() - 1]), shift);
        Request { related, pin, levels, positive, drive: Drive::PROBE, points, label, kind: super::ArcKind::Combinational }
    }

    /// The same request in another bench.
    pub fn in_bench(self, kind: super::ArcKind) -> Request<'a> {
        Request { kind, ..self }
    }
}

/// What every deck of one cell shares.
pub struct Bench {
    pub cell: String,
    pub corner: Corner,
    pub header: Header,
    /// model section text, loaded in place of `.lib`
    pub models: String,
    pub model_key: String,
    /// aged subcircuit text with its shift parameters
    pub netlist: String,
    pub ports: Vec<String>,
    pub shift_parameters: Vec<String>,
    /// gate sources of the pMOS inside the instance, in the same order
    pub shift_sources: Vec<String>,
    pub run_root: PathBuf,
    /// multiplies every transient step; 1 except in the step convergence test
    pub step_scale: f64,
    /// the clock and dynamic node of a domino cell, whose benches precharge first
    pub domino: Option<super::cell::Precharge>,
    /// a three-state output, whose tables count its own capacitance in the load
    pub three_state: Option<ThreeState>,
}

/// One simulated grid point of one side state.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub shift: f64,
}

impl std::fmt::Display for Point {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{:.4} ns, {:.5} pF, {:.1} mV", self.slew * 1e9, self.load * 1e12, self.shift * 1e3)
    }
}

/// The points of a deck for messages: the first three, and how many more.
pub fn describe(points: &[Point]) -> String {
    let shown: Vec<String> = points.iter().take(3).map(|point| point.to_string()).collect();
    let mut text = shown.join("; ");
    if points.len() > 3 {
        text += &format!(" and {} more points", points.len() - 3);
    }
    text
}

/// Output edges of one point: the input rises first, then falls.
#[derive(Clone, Copy, Debug, Default, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Edges {
    pub rise_delay: f64,
    pub fall_delay: f64,
    pub rise_slew: f64,
    pub fall_slew: f64,
}

/// A deck to run: its text, how many points it holds, and what it measures.
pub struct Job {
    pub text: String,
    pub points: usize,
    /// cell, arc and points, for messages
    pub label: String,
}

impl Bench {
    pub fn node(&self, port: &str) -> String {
        match port.to_ascii_uppercase().as_str() {
            "VPWR" | "VPB" => "vpwr".into(),
            "VGND" | "VNB" => "vgnd".into(),
            _ => port.to_string(),
        }
    }

    fn common(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>) -> BTreeMap<&'static str, String> {
        let vdd = self.corner.vdd;
        let ports: Vec<String> = self.ports.iter().map(|p| self.node(p)).collect();
        let shifts: Vec<String> = self.shift_parameters.iter().map(|name| format!("{name}={{shift}}")).collect();
        let sides: Vec<String> = sides
            .iter()
            .map(|(name, high)| format!("vside_{name} {name} 0 {}", if *high { vdd } else { 0.0 }))
            .collect();
        BTreeMap::from([
            ("cell", self.cell.clone()),
            ("related", related.to_string()),
            ("pin", pin.to_string()),
            ("models", self.models.clone()),
            ("netlist", self.netlist.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{vdd}")),
            ("sides", sides.join("\n")),
            ("ports", ports.join(" ")),
            ("shifts", shifts.join(" ")),
        ])
    }

    /// Largest transient step at a point: a tenth of the fastest output edge,
    /// because `meas` interpolates linearly between time points. The input
    /// ramp needs no share of it, since the corners of its quarters are
    /// breakpoints, after each of which ngspice steps a tenth of the segment.
    pub fn step(load: f64, drive: &Drive) -> f64 {
        (drive.fastest_edge(load) / STEP_DIVISOR).clamp(MIN_STEP, MAX_STEP)
    }

    /// The capacitor placed on `pin` for a table load. The tables of a
    /// three-state output are indexed by the whole net, its own capacitance
    /// included, because OpenSTA adds the pin's capacitance to the net load.
    pub fn external_load(&self, pin: &str, point: &Point) -> Result<f64> {
        let Some(three) = self.three_state.as_ref().filter(|three| three.pin == pin) else {
            return Ok(point.load);
        };
        let own = three.own_at(point.shift)?;
        let external = point.load - own;
        if external <= 0.0 {
            bail!("{} {pin}: load {:.4} fF is not above the pin's own {:.4} fF", self.cell, point.load * 1e15, own * 1e15);
        }
        Ok(external)
    }

    /// A delay and slew deck over `points` for the arc `related` to `pin`, the
    /// output rising on the input's rise when `positive`. Each edge gets the
    /// window that `drive` predicts, times `stretch`.
    #[allow(clippy::too_many_arguments)]
    pub fn arc_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, positive: bool, drive: &Drive, stretch: f64, points: &[Point]) -> Result<Job> {
        if let Some(precharge) = &self.domino {
            if !positive {
                bail!("{} {related} to {pin}: a domino arc is positive unate", self.cell);
            }
            return self.domino_deck(precharge, related, pin, sides, drive, stretch, points);
        }
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp_per_slew = ramp_per_slew(h)?;
        let mut lines = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let window = stretch * drive.window(point.slew * ramp_per_slew, point.load);
            let first = 0.1e-9;
            let second = first + window;
            let stop = second + window;
            let (out_first, out_second) = if positive { ("rise", "fall") } else { ("fall", "rise") };
            let threshold = |edge: &str| if edge == "rise" { h.output_threshold_rise } else { h.output_threshold_fall } * vdd;
            let slew_pair = |edge: &str| {
                if edge == "rise" {
                    (h.slew_lower_rise * vdd, h.slew_upper_rise * vdd)
                } else {
                    (h.slew_upper_fall * vdd, h.slew_lower_fall * vdd)
                }
            };
            let (a1, b1) = slew_pair(out_first);
            let (a2, b2) = slew_pair(out_second);
            let external = self.external_load(pin, point)?;
            let ramp = point.slew * ramp_per_slew;
            let mut corners = vec![(0.0, 0.0), (first, 0.0)];
            corners.extend((1..=4).map(|q| (first + 0.25 * q as f64 * ramp, 0.25 * q as f64 * vdd)));
            corners.push((second, vdd));
            corners.extend((1..=4).map(|q| (second + 0.25 * q as f64 * ramp, (1.0 - 0.25 * q as f64) * vdd)));
            let pwl: Vec<String> = corners.iter().map(|(time, level)| format!("{time:e} {level:e}")).collect();
            let shifts: String = self.shift_sources.iter().map(|source| format!("alter @v.xdut.{}[dc] = {}\n", source.to_ascii_lowercase(), point.shift)).collect();
            lines.push(format!(
                "alter @vin[pwl] = [ {} ]\nalter cload = {external:e}\n{shifts}tran {:e} {stop:e}\n\
                 meas tran jm{k}_d1 trig v({related}) val={:.4} rise=1 targ v({pin}) val={:.4} {out_first}=1\n\
                 meas tran jm{k}_s1 trig v({pin}) val={a1:.4} {out_first}=1 targ v({pin}) val={b1:.4} {out_first}=1\n\
                 meas tran jm{k}_d2 trig v({related}) val={:.4} fall=1 targ v({pin}) val={:.4} {out_second}=1 td={second:e}\n\
                 meas tran jm{k}_s2 trig v({pin}) val={a2:.4} {out_second}=1 td={second:e} targ v({pin}) val={b2:.4} {out_second}=1 td={second:e}\n\
                 meas tran jm{k}_v1 find v({pin}) at={second:e}\n\
                 meas tran jm{k}_v2 find v({pin}) at={:e}",
                pwl.join(" "),
                Self::step(point.load, drive) * self.step_scale,
                h.input_threshold_rise * vdd,
                threshold(out_first),
                h.input_threshold_fall * vdd,
                threshold(out_second),
                stop - 1e-12,
            ));
        }
        let mut values = self.common(related, pin, sides);
        values.remove("shifts");
        values.insert("points", lines.join("\n"));
        Ok(Job { text: deck::fill(ARC_TEMPLATE, &values)?, points: points.len(), label: format!("{} {related} to {pin} at {}", self.cell, describe(points)) })
    }

    /// Read the edges of an arc deck's points. A point whose output had not
    /// reached its rail before the next edge is returned as unsettled; a
    /// missing, garbled or unphysical measurement is an error.
    pub fn arc_results(&self, stdout: &str, positive: bool, count: usize) -> Result<Vec<Outcome>> {
        let found = run::measures(stdout, "jm")?;
        let vdd = self.corner.vdd;
        let mut out = Vec::with_capacity(count);
        for k in 0..count {
            let get = |name: &str| measured(&found, k, name);
            let (v1, v2) = (get("v1")?, get("v2")?);

            // check the rails before each next edge; an edge that never finished may lack its crossings
            let (rail1, rail2) = if positive { (vdd, 0.0) } else { (0.0, vdd) };
            if (v1 - rail1).abs() > SETTLED * vdd || (v2 - rail2).abs() > SETTLED * vdd {
                out.push(Outcome::Unsettled(format!("output not settled ({v1:.3} V and {v2:.3} V against rails {rail1} V and {rail2} V)")));
                continue;
            }
            let (d1, s1, d2, s2) = edge_figures(k, &get)?;
            let edges = if positive {
                Edges { rise_delay: d1, rise_slew: s1, fall_delay: d2, fall_slew: s2 }
            } else {
                Edges { fall_delay: d1, fall_slew: s1, rise_delay: d2, rise_slew: s2 }
            };
            out.push(Outcome::Settled(edges));
        }
        Ok(out)
    }

    /// A domino delay and slew deck. With the clock as `related`, the inputs
    /// sit at `sides`, the clock rise evaluates and its fall precharges. With
    /// an input as `related`, the clock rises with every input low, the input
    /// rises in evaluation, and the clock falls to precharge; the second edge
    /// then belongs to the clock and only checks the bench.
    #[allow(clippy::too_many_arguments)]
    fn domino_deck(&self, precharge: &super::cell::Precharge, related: &str, pin: &str, sides: &BTreeMap<String, bool>, drive: &Drive, stretch: f64, points: &[Point]) -> Result<Job> {
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp_per_slew = ramp_per_slew(h)?;
        let clocked = related == precharge.clock;
        let mut sides = sides.clone();
        if !clocked && sides.remove(&precharge.clock) != Some(true) {
            bail!("{} {related} to {pin}: a domino input arc needs its clock {} high", self.cell, precharge.clock);
        }
        let (rise_low, rise_high) = (h.slew_lower_rise * vdd, h.slew_upper_rise * vdd);
        let (fall_high, fall_low) = (h.slew_upper_fall * vdd, h.slew_lower_fall * vdd);
        let node = format!("xdut.{}", precharge.node);
        let mut lines = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let ramp = point.slew * ramp_per_slew;
            let window = stretch * drive.window(ramp, point.load);
            let clock = 0.1e-9;
            let first = if clocked { clock } else { clock + ramp + stretch * CLOCK_HOLD };
            let second = first + window;
            let stop = second + window;
            let trigger_fall = if clocked { related } else { precharge.clock.as_str() };
            lines.push(format!(
                "alterparam slew={:e}\nalterparam cload={:e}\nalterparam shift={}\n{}alterparam tfirst={first:e}\nalterparam tsecond={second:e}\nreset\ntran {:e} {stop:e}\n\
                 meas tran jm{k}_d1 trig v({related}) val={:.4} rise=1 targ v({pin}) val={:.4} rise=1 td={first:e}\n\
                 meas tran jm{k}_s1 trig v({pin}) val={rise_low:.4} rise=1 td={first:e} targ v({pin}) val={rise_high:.4} rise=1 td={first:e}\n\
                 meas tran jm{k}_d2 trig v({trigger_fall}) val={:.4} fall=1 targ v({pin}) val={:.4} fall=1 td={second:e}\n\
                 meas tran jm{k}_s2 trig v({pin}) val={fall_high:.4} fall=1 td={second:e} targ v({pin}) val={fall_low:.4} fall=1 td={second:e}\n\
                 meas tran jm{k}_v0 find v({pin}) at={first:e}\n\
                 meas tran jm{k}_v1 find v({pin}) at={second:e}\n\
                 meas tran jm{k}_v2 find v({pin}) at={:e}\n\
                 meas tran jm{k}_n0 find v({node}) at={first:e}\n\
                 meas tran jm{k}_n1 find v({node}) at={second:e}\n\
                 meas tran jm{k}_n2 find v({node}) at={:e}",
                point.slew,
                point.load,
                point.shift,
                if clocked { String::new() } else { format!("alterparam tclock={clock:e}\n") },
                Self::step(point.load, drive) * self.step_scale,
                h.input_threshold_rise * vdd,
                h.output_threshold_rise * vdd,
                h.input_threshold_fall * vdd,
                h.output_threshold_fall * vdd,
                stop - 1e-12,
                stop - 1e-12,
            ));
        }
        let mut values = self.common(related, pin, &sides);
        values.insert("ramp_per_slew", format!("{ramp_per_slew}"));
        values.insert("node", precharge.node.clone());
        values.insert("points", lines.join("\n"));
        let template = if clocked {
            DOMINO_CLOCK_TEMPLATE
        } else {
            values.insert("clock", precharge.clock.clone());
            DOMINO_INPUT_TEMPLATE
        };
        Ok(Job { text: deck::fill(template, &values)?, points: points.len(), label: format!("{} {related} to {pin} at {}", self.cell, describe(points)) })
    }

    /// Read the edges of a domino deck's points. The output must sit low before
    /// evaluation, reach VDD before precharge and return to ground, or the point
    /// runs again with a longer window. The dynamic node must be high before
    /// evaluation, low after it and high after precharge, each within 10% of
    /// VDD; a node between is an error for the cell, never a default.
    pub fn domino_results(&self, stdout: &str, count: usize) -> Result<Vec<Outcome>> {
        let found = run::measures(stdout, "jm")?;
        let vdd = self.corner.vdd;
        let mut out = Vec::with_capacity(count);
        for k in 0..count {
            let get = |name: &str| measured(&found, k, name);
            let (v0, v1, v2) = (get("v0")?, get("v1")?, get("v2")?);
            let (n0, n1, n2) = (get("n0")?, get("n1")?, get("n2")?);

            // check the output at each phase end, then the dynamic node
            if v0.abs() > SETTLED * vdd || (v1 - vdd).abs() > SETTLED * vdd || v2.abs() > SETTLED * vdd {
                out.push(Outcome::Unsettled(format!("output not settled ({v0:.3} V before evaluation, {v1:.3} V after it, {v2:.3} V after precharge)")));
                continue;
            }
            for (value, high, when) in [(n0, true, "before evaluation"), (n1, false, "after evaluation"), (n2, true, "after precharge")] {
                let held = if high { value >= (1.0 - DYNAMIC_MARGIN) * vdd } else { value <= DYNAMIC_MARGIN * vdd };
                if !held {
                    bail!("point {k}: the dynamic node is at {value:.3} V {when}, not within {:.0}% of {}", DYNAMIC_MARGIN * 100.0, if high { "VDD" } else { "ground" });
                }
            }
            let (d1, s1, d2, s2) = edge_figures(k, &get)?;
            out.push(Outcome::Settled(Edges { rise_delay: d1, rise_slew: s1, fall_delay: d2, fall_slew: s2 }));
        }
        Ok(out)
    }

    /// Parameter lines of the inputs that differ between the output's high and
    /// low states, and the sources that drive them.
    fn data_sources(&self, three: &ThreeState) -> Result<(String, String)> {
        let mut params = Vec::new();
        let mut sources = Vec::new();
        for (name, high) in &three.high {
            let low = three.low.get(name).with_context(|| format!("{}: {name} has no level for the low output", self.cell))?;
            if low == high {
                sources.push(format!("vdata_{name} {name} 0 {}", if *high { self.corner.vdd } else { 0.0 }));
            } else {
                params.push(format!(".param jlevel_{name}=0"));
                sources.push(format!("vdata_{name} {name} 0 {{jlevel_{name}}}"));
            }
        }
        Ok((params.join("\n"), sources.join("\n")))
    }

    /// alterparam lines that set the inputs for the output high or low.
    fn data_levels(&self, three: &ThreeState, high: bool) -> String {
        let levels = if high { &three.high } else { &three.low };
        three
            .high
            .iter()
            .filter(|(name, level)| three.low.get(*name) != Some(*level))
            .map(|(name, _)| format!("alterparam jlevel_{name}={}\n", if levels[name] { self.corner.vdd } else { 0.0 }))
            .collect()
    }

    fn three_state_values(&self, three: &ThreeState, related: &str, pin: &str, sides: &BTreeMap<String, bool>) -> Result<BTreeMap<&'static str, String>> {
        if related != three.enable || pin != three.pin {
            bail!("{} {related} to {pin} is no three-state arc of the cell", self.cell);
        }
        let vdd = self.corner.vdd;
        let (params, sources) = self.data_sources(three)?;
        let mut values = self.common(related, pin, sides);
        values.insert("ramp_per_slew", format!("{}", ramp_per_slew(&self.header)?));
        values.insert("on", format!("{}", if three.off_high { 0.0 } else { vdd }));
        values.insert("off", format!("{}", if three.off_high { vdd } else { 0.0 }));
        values.insert("levels", params);
        values.insert("data", sources);
        Ok(values)
    }

    /// A three-state enable deck. Each point runs twice: the output leaves
    /// ground for VDD, then VDD for ground, each time held at the rail it
    /// leaves until just before the enable pin moves.
    fn enable_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, drive: &Drive, stretch: f64, points: &[Point]) -> Result<Job> {
        let three = self.three_state.as_ref().with_context(|| format!("{} has no three-state output", self.cell))?;
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp_per_slew = ramp_per_slew(h)?;
        let edge = if three.off_high { "fall" } else { "rise" };
        let input = if three.off_high { h.input_threshold_fall } else { h.input_threshold_rise } * vdd;
        let first = 0.1e-9;
        let mut lines = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let stop = first + stretch * drive.window(point.slew * ramp_per_slew, point.load);
            let external = self.external_load(pin, point)?;
            let step = Self::step(point.load, drive) * self.step_scale;
            let common = format!(
                "alterparam slew={:e}\nalterparam cload={external:e}\nalterparam shift={}\nalterparam tfirst={first:e}\nalterparam trelease={:e}\n",
                point.slew,
                point.shift,
                first - HOLD_RELEASE
            );
            for (high, number) in [(true, 1), (false, 2)] {
                let (out, start, (low_mark, high_mark), threshold) = if high {
                    ("rise", 0.0, (h.slew_lower_rise * vdd, h.slew_upper_rise * vdd), h.output_threshold_rise * vdd)
                } else {
                    ("fall", vdd, (h.slew_upper_fall * vdd, h.slew_lower_fall * vdd), h.output_threshold_fall * vdd)
                };
                lines.push(format!(
                    "{common}alterparam hold={start}\n{}reset\ntran {step:e} {stop:e}\n\
                     meas tran jm{k}_d{number} trig v({related}) val={input:.4} {edge}=1 targ v({pin}) val={threshold:.4} {out}=1\n\
                     meas tran jm{k}_s{number} trig v({pin}) val={low_mark:.4} {out}=1 targ v({pin}) val={high_mark:.4} {out}=1\n\
                     meas tran jm{k}_b{number} find v({pin}) at={first:e}\n\
                     meas tran jm{k}_v{number} find v({pin}) at={:e}",
                    self.data_levels(three, high),
                    stop - 1e-12
                ));
            }
        }
        let mut values = self.three_state_values(three, related, pin, sides)?;
        values.insert("points", lines.join("\n"));
        Ok(Job { text: deck::fill(ENABLE_TEMPLATE, &values)?, points: points.len(), label: format!("{} {related} to {pin} enable at {}", self.cell, describe(points)) })
    }

    /// Read an enable deck: the output must start at the rail it leaves and
    /// end at the other, or the point runs again with a longer window.
    pub fn enable_results(&self, stdout: &str, count: usize) -> Result<Vec<Outcome>> {
        let found = run::measures(stdout, "jm")?;
        let vdd = self.corner.vdd;
        let mut out = Vec::with_capacity(count);
        for k in 0..count {
            let get = |name: &str| measured(&found, k, name);
            let (b1, v1, b2, v2) = (get("b1")?, get("v1")?, get("b2")?, get("v2")?);
            if b1.abs() > SETTLED * vdd || (b2 - vdd).abs() > SETTLED * vdd {
                bail!("point {k}: the output starts at {b1:.3} V and {b2:.3} V, not at ground and VDD, so the hold switch did not hold it");
            }
            if (v1 - vdd).abs() > SETTLED * vdd || v2.abs() > SETTLED * vdd {
                out.push(Outcome::Unsettled(format!("output not settled ({v1:.3} V after the rise, {v2:.3} V after the fall)")));
                continue;
            }
            let (d1, s1, d2, s2) = edge_figures(k, &get)?;
            out.push(Outcome::Settled(Edges { rise_delay: d1, rise_slew: s1, fall_delay: d2, fall_slew: s2 }));
        }
        Ok(out)
    }

    /// A three-state disable deck. Each point runs twice, the output driven
    /// high then low, each time against a source held 10% of VDD short of
    /// that rail. The disable time runs from the enable pin's threshold to
    /// the point where the current into the source has fallen to 10% of its
    /// enabled value.
    fn disable_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, stretch: f64, points: &[Point]) -> Result<Job> {
        let three = self.three_state.as_ref().with_context(|| format!("{} has no three-state output", self.cell))?;
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp_per_slew = ramp_per_slew(h)?;
        let edge = if three.off_high { "rise" } else { "fall" };
        let input = if three.off_high { h.input_threshold_rise } else { h.input_threshold_fall } * vdd;
        let first = 0.1e-9;
        let mut lines = Vec::new();
        for (k, point) in points.iter().enumerate() {
            let stop = first + point.slew * ramp_per_slew + stretch * DISABLE_WINDOW;
            let common = format!("alterparam slew={:e}\nalterparam shift={}\nalterparam tfirst={first:e}\n", point.slew, point.shift);
            for (high, number) in [(true, 1), (false, 2)] {
                let held = if high { (1.0 - DISABLE_HOLD) * vdd } else { DISABLE_HOLD * vdd };
                lines.push(format!(
                    "{common}alterparam held={held}\n{}reset\ntran {:e} {stop:e}\n\
                     meas tran jm{k}_on{number} find i(vheld) at={first:e}\n\
                     let jtarget = {DISABLE_CURRENT}*jm{k}_on{number}\n\
                     meas tran jm{k}_d{number} trig v({related}) val={input:.4} {edge}=1 targ i(vheld) val=$&jtarget cross=1 td={first:e}\n\
                     meas tran jm{k}_end{number} find i(vheld) at={:e}",
                    self.data_levels(three, high),
                    DISABLE_STEP * self.step_scale,
                    stop - 1e-12
                ));
            }
        }
        let mut values = self.three_state_values(three, related, pin, sides)?;
        values.insert("points", lines.join("\n"));
        Ok(Job { text: deck::fill(DISABLE_TEMPLATE, &values)?, points: points.len(), label: format!("{} {related} to {pin} disable at {}", self.cell, describe(points)) })
    }

    /// Read a disable deck. The driver pushes current into the held output
    /// when it drives high and pulls it out when it drives low; the opposite
    /// sign means a swapped bench and is an error. A current that has not died
    /// away by the end runs again with a longer window. The time from the
    /// output high is the 1 to Z delay (cell_fall), from the output low the 0
    /// to Z delay (cell_rise). The driver makes no edge when it turns off, so
    /// both slews are zero.
    pub fn disable_results(&self, stdout: &str, count: usize) -> Result<Vec<Outcome>> {
        let found = run::measures(stdout, "jm")?;
        let mut out = Vec::with_capacity(count);
        for k in 0..count {
            let get = |name: &str| measured(&found, k, name);
            let (on_high, end_high, on_low, end_low) = (get("on1")?, get("end1")?, get("on2")?, get("end2")?);
            if !(on_high > 0.0 && on_low < 0.0) {
                bail!("point {k}: the enabled output current is {on_high:e} A driven high and {on_low:e} A driven low, where the first must flow into the held output and the second out of it");
            }
            if end_high.abs() > DISABLE_SETTLED * on_high.abs() || end_low.abs() > DISABLE_SETTLED * on_low.abs() {
                out.push(Outcome::Unsettled(format!("output current not settled ({end_high:e} A and {end_low:e} A at the end, against {on_high:e} A and {on_low:e} A enabled)")));
                continue;
            }
            let (fall_delay, rise_delay) = (get("d1")?, get("d2")?);
            out.push(Outcome::Settled(Edges { rise_delay, fall_delay, rise_slew: 0.0, fall_slew: 0.0 }));
        }
        Ok(out)
    }

    /// The deck of a request's points in the bench of its arc kind.
    fn request_deck(&self, request: &Request, stretch: f64, points: &[Point]) -> Result<Job> {
        match request.kind {
            super::ArcKind::ThreeStateEnable => self.enable_deck(request.related, request.pin, request.levels, &request.drive, stretch, points),
            super::ArcKind::ThreeStateDisable => self.disable_deck(request.related, request.pin, request.levels, stretch, points),
            _ => self.arc_deck(request.related, request.pin, request.levels, request.positive, &request.drive, stretch, points),
        }
    }

    /// Read a deck made by `request_deck`.
    fn request_results(&self, request: &Request, stdout: &str, count: usize) -> Result<Vec<Outcome>> {
        match (request.kind, &self.domino) {
            (super::ArcKind::ThreeStateEnable, _) => self.enable_results(stdout, count),
            (super::ArcKind::ThreeStateDisable, _) => self.disable_results(stdout, count),
            (_, Some(_)) => self.domino_results(stdout, count),
            (_, None) => self.arc_results(stdout, request.positive, count),
        }
    }

    /// A pin capacitance deck: charge delivered by the input source over each
    /// swing, at every shift.
    #[allow(clippy::too_many_arguments)]
    pub fn pincap_deck(&self, related: &str, pin: &str, sides: &BTreeMap<String, bool>, drive: &Drive, slew: f64, load: f64, shifts: &[f64]) -> Result<Job> {
        let label = format!("{} {related} capacitance at {:.4} ns, {:.5} pF", self.cell, slew * 1e9, load * 1e12);
        self.charge_deck(related, Some((pin, load)), sides, drive, slew, shifts, label)
    }

    /// A charge deck on a three-state output with its driver off, `sides`
    /// holding the enable pin at its off level. Only the pin's own
    /// capacitance is charged, so the window is the probe drive's at no load.
    pub fn off_pincap_deck(&self, pin: &str, sides: &BTreeMap<String, bool>, slew: f64, shifts: &[f64]) -> Result<Job> {
        let label = format!("{} {pin} capacitance with the driver off at {:.4} ns", self.cell, slew * 1e9);
        self.charge_deck(pin, None, sides, &Drive::PROBE, slew, shifts, label)
    }

    /// An idle-load deck at one shift: an enabled copy of the cell drives a
    /// net that holds `external` and the output of a disabled copy, whose data
    /// inputs sit at the levels of a high output when `high`. Enabled copies
    /// beside it drive `external` plus each swept capacitor, from the same
    /// inputs. The output rises, then falls, each from the operating point.
    pub fn idle_load_deck(&self, high: bool, external: f64, shift: f64) -> Result<Job> {
        let three = self.three_state.as_ref().with_context(|| format!("{} has no three-state output", self.cell))?;
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp = IDLE_SLEW * ramp_per_slew(h)?;
        let level = |high: bool| if high { vdd } else { 0.0 };

        // ramp the data inputs that differ between the output levels
        let mut drive = Vec::new();
        let mut moving = Vec::new();
        for (name, &up) in &three.high {
            let down = *three.low.get(name).with_context(|| format!("{}: {name} has no level for the low output", self.cell))?;
            if up == down {
                drive.push(format!("vdata_{name} jd_{name} 0 {}", level(up)));
                continue;
            }
            let (low, span) = (level(down), level(up) - level(down));
            let at = |share: f64| format!("{{{low}+(1-jup)*{span}+{share}*(2*jup-1)*{span}}}");
            let corners: Vec<String> = [0.0, 0.25, 0.5, 0.75, 1.0].iter().map(|&share| format!("{{tfirst+{share}*ramp}} {}", at(share))).collect();
            drive.push(format!("vdata_{name} jd_{name} 0 pwl(0 {} {})", at(0.0), corners.join(" ")));
            moving.push((name.clone(), up));
        }
        let Some((trigger, trigger_up)) = moving.first().cloned() else {
            bail!("{}: no data input differs between the output levels", self.cell);
        };
        let idle_levels = if high { &three.high } else { &three.low };
        let idle: Vec<String> = idle_levels.iter().map(|(name, &up)| format!("vidle_{name} ji_{name} 0 {}", level(up))).collect();

        // wire the enabled copies and the idle one
        let ports = |net: &str, enabled: bool| -> Result<String> {
            let nodes: Result<Vec<String>> = self
                .ports
                .iter()
                .map(|port| {
                    let node = self.node(port);
                    if node == "vpwr" || node == "vgnd" {
                        Ok(node)
                    } else if *port == three.pin {
                        Ok(net.to_string())
                    } else if *port == three.enable {
                        Ok(if enabled { "jon" } else { "joff" }.to_string())
                    } else if three.high.contains_key(port) {
                        Ok(format!("{}_{port}", if enabled { "jd" } else { "ji" }))
                    } else {
                        bail!("{}: port {port} is neither a supply, the output, the enable nor a data input", self.cell)
                    }
                })
                .collect();
            Ok(nodes?.join(" "))
        };
        let mut values = self.common(&three.enable, &three.pin, &BTreeMap::new());
        let mut references = Vec::new();
        for j in 0..IDLE_SWEEP {
            references.push(format!("xref{j} {} {} {}", ports(&format!("jref{j}"), true)?, self.cell, values["shifts"]));
            references.push(format!("cref{j} jref{j} 0 {:e}", external + j as f64 * IDLE_SWEEP_STEP));
        }

        // measure every net's delay and end level, rise then fall
        let first = 0.1e-9;
        let stop = first + ramp + IDLE_WINDOW;
        let mut lines = Vec::new();
        for (up, number) in [(true, 1), (false, 2)] {
            let input_rises = up == trigger_up;
            let input = if input_rises { h.input_threshold_rise } else { h.input_threshold_fall } * vdd;
            let output = if up { h.output_threshold_rise } else { h.output_threshold_fall } * vdd;
            let (edge, out) = (if input_rises { "rise" } else { "fall" }, if up { "rise" } else { "fall" });
            lines.push(format!("alterparam jup={}
reset
tran {:e} {stop:e}", u8::from(up), IDLE_STEP * self.step_scale));
            let nets = std::iter::once(("idle".to_string(), "jnet".to_string())).chain((0..IDLE_SWEEP).map(|j| (format!("r{j}"), format!("jref{j}"))));
            for (name, net) in nets {
                lines.push(format!(
                    "meas tran jq_d{number}_{name} trig v(jd_{trigger}) val={input:.4} {edge}=1 targ v({net}) val={output:.4} {out}=1\n\
                     meas tran jq_e{number}_{name} find v({net}) at={:e}",
                    stop - 1e-12
                ));
            }
        }

        values.remove("sides");
        values.remove("ports");
        values.insert("ramp", format!("{ramp:e}"));
        values.insert("shift", format!("{shift}"));
        values.insert("drive", drive.join("\n"));
        values.insert("on", format!("{}", level(!three.off_high)));
        values.insert("off", format!("{}", level(three.off_high)));
        values.insert("idle", idle.join("\n"));
        values.insert("driver_ports", ports("jnet", true)?);
        values.insert("idle_ports", ports("jnet", false)?);
        values.insert("external", format!("{external:e}"));
        values.insert("references", references.join("\n"));
        values.insert("points", lines.join("\n"));
        let label = format!("{} {} idle load, data for a {} output, {:.1} fF beside it, {:.1} mV", self.cell, three.pin, if high { "high" } else { "low" }, external * 1e15, shift * 1e3);
        Ok(Job { text: deck::fill(IDLE_TEMPLATE, &values)?, points: 2, label })
    }

    /// Read an idle-load deck: the rise case, then the fall case. Every net
    /// must end within SETTLED of its rail, and the idle net's delay must
    /// fall inside the delays of the sweep.
    pub fn idle_load_results(&self, stdout: &str, high: bool, external: f64) -> Result<Vec<IdleCase>> {
        let found = run::measures(stdout, "jq")?;
        let vdd = self.corner.vdd;
        let get = |name: &str| found.get(&format!("jq_{name}")).copied().with_context(|| format!("measurement jq_{name} missing from the ngspice output"));
        let capacitors: Vec<f64> = (0..IDLE_SWEEP).map(|j| j as f64 * IDLE_SWEEP_STEP).collect();
        let mut cases = Vec::new();
        for (rise, number) in [(true, 1), (false, 2)] {
            let rail = if rise { vdd } else { 0.0 };
            let mut delays = Vec::new();
            for name in std::iter::once("idle".to_string()).chain((0..IDLE_SWEEP).map(|j| format!("r{j}"))) {
                let end = get(&format!("e{number}_{name}"))?;
                if (end - rail).abs() > SETTLED * vdd {
                    bail!("net {name} ends at {end:.4} V on the {} edge, short of its rail", if rise { "rising" } else { "falling" });
                }
                delays.push(get(&format!("d{number}_{name}"))?);
            }
            let capacitance = equal_delay(&capacitors, &delays[1..], delays[0]).with_context(|| format!("no plain capacitor matches the idle pin on the {} edge", if rise { "rising" } else { "falling" }))?;
            cases.push(IdleCase { rise, high, external, capacitance });
        }
        Ok(cases)
    }

    #[allow(clippy::too_many_arguments)]
    fn charge_deck(&self, related: &str, load: Option<(&str, f64)>, sides: &BTreeMap<String, bool>, drive: &Drive, slew: f64, shifts: &[f64], label: String) -> Result<Job> {
        let h = &self.header;
        let ramp = slew * ramp_per_slew(h)?;
        let capacitance = load.map_or(0.0, |(_, capacitance)| capacitance);
        let window = drive.window(ramp, capacitance);
        let second = 0.1e-9 + window;
        let stop = second + window;
        let mut lines = Vec::new();
        for (k, shift) in shifts.iter().enumerate() {
            lines.push(format!(
                "alterparam shift={shift}\nreset\ntran {:e} {stop:e}\n\
                 meas tran jc{k}_qr integ i(vin) from=0 to={second:e}\n\
                 meas tran jc{k}_qf integ i(vin) from={second:e} to={:e}",
                Self::step(capacitance, drive) * self.step_scale,
                stop - 1e-12
            ));
        }
        let mut values = self.common(related, "", sides);
        values.remove("pin");
        let nodeset = match &self.domino {
            Some(precharge) => format!(".nodeset v(xdut.{})={}", precharge.node, self.corner.vdd),
            None => String::new(),
        };
        values.insert("nodeset", nodeset);
        values.insert("ramp", format!("{ramp:e}"));
        values.insert("cload", format!("{capacitance:e}"));
        values.insert("load", match load {
            Some((pin, _)) => format!("cload {pin} 0 {{cload}}"),
            None => "* no load: the driver is off and the pin is driven directly".into(),
        });
        values.insert("tsecond", format!("{second:e}"));
        values.insert("points", lines.join("\n"));
        let millivolts: Vec<String> = shifts.iter().map(|shift| format!("{:.1}", shift * 1e3)).collect();
        Ok(Job { text: deck::fill(PINCAP_TEMPLATE, &values)?, points: shifts.len(), label: format!("{label}, {} mV", millivolts.join(", ")) })
    }

    /// (rise, fall) capacitance for each shift, in farads.
    pub fn pincap_results(&self, stdout: &str, count: usize) -> Result<Vec<(f64, f64)>> {
        let found = run::measures(stdout, "jc")?;
        let vdd = self.corner.vdd;
        (0..count)
            .map(|k| {
                let get = |name: &str| {
                    found.get(&format!("jc{k}_{name}")).copied().with_context(|| format!("measurement jc{k}_{name} missing from the ngspice output"))
                };
                // the source delivers negative current into the pin on a rise
                let rise = get("qr")?.abs() / vdd;
                let fall = get("qf")?.abs() / vdd;
                if !(rise > 0.0 && fall > 0.0) {
                    bail!("shift {k}: zero charge on the input");
                }
                Ok((rise, fall))
            })
            .collect()
    }

    /// Run the drive requests made by `Request::probe` and fit each drive.
    pub fn drives(&self, requests: &[Request], label: &str) -> Result<Vec<Drive>> {
        let measured = self.run_requests(requests, label)?;
        requests
            .iter()
            .zip(measured)
            .map(|(request, edges)| {
                let runs: Vec<(f64, Edges)> = request.points.iter().map(|point| point.load).zip(edges).collect();
                Drive::from_runs(&runs).with_context(|| request.label.clone())
            })
            .collect()
    }

    /// Run every request in decks of at most CHUNK points and return the edges
    /// of each point in order. A point whose output has not settled runs again
    /// with its window doubled, at most MAX_STRETCHES times, and is then an error.
    pub fn run_requests(&self, requests: &[Request], label: &str) -> Result<Vec<Vec<Edges>>> {
        let mut found: Vec<Vec<Option<Edges>>> = requests.iter().map(|request| vec![None; request.points.len()]).collect();
        let mut pending: Vec<(usize, Vec<usize>)> = requests.iter().enumerate().map(|(r, request)| (r, (0..request.points.len()).collect())).collect();
        let mut stretch = 1.0;
        for attempt in 0..=MAX_STRETCHES {
            let mut jobs = Vec::new();
            let mut owners = Vec::new();
            for (r, indices) in &pending {
                let request = &requests[*r];
                for chunk in indices.chunks(CHUNK) {
                    let points: Vec<Point> = chunk.iter().map(|&i| request.points[i]).collect();
                    let mut job = self.request_deck(request, stretch, &points)?;
                    job.label = format!("{} at {}", request.label, describe(&points));
                    jobs.push(job);
                    owners.push((*r, chunk.to_vec()));
                }
            }
            if jobs.is_empty() {
                break;
            }
            // use an output with an unsettled point, but never cache it
            let read = |index: usize, stdout: &str| {
                let (r, chunk) = &owners[index];
                let outcomes = self.request_results(&requests[*r], stdout, chunk.len())?;
                let passed = outcomes.iter().all(|outcome| matches!(outcome, Outcome::Settled(_)));
                Ok(Reading { value: outcomes, passed })
            };
            let outputs = run_judged(&jobs, &self.model_key, &self.run_root, label, read)?;

            // collect settled points, and those that need a longer window
            let mut again: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
            let mut unsettled = Vec::new();
            for ((r, chunk), outcomes) in owners.iter().zip(outputs) {
                let request = &requests[*r];
                for (&i, outcome) in chunk.iter().zip(outcomes) {
                    match outcome {
                        Outcome::Settled(edges) => found[*r][i] = Some(edges),
                        Outcome::Unsettled(text) => {
                            let point = request.points[i];
                            unsettled.push(format!("{} at {point}: {text}", request.label));
                            again.entry(*r).or_default().push(i);
                        }
                    }
                }
            }
            if again.is_empty() {
                break;
            }
            if attempt == MAX_STRETCHES {
                bail!("{} points did not settle with the window doubled {MAX_STRETCHES} times, first {}", unsettled.len(), unsettled[0]);
            }
            eprintln!("{label}: {} points did not settle, running them again with {}x the window", unsettled.len(), stretch * 2.0);
            pending = again.into_iter().collect();
            stretch *= 2.0;
        }
        found
            .into_iter()
            .zip(requests)
            .map(|(points, request)| points.into_iter().map(|edges| edges.with_context(|| format!("{}: a point has no result", request.label))).collect())
            .collect()
    }
}

/// One measurement of point `k` of a deck's output.
fn measured(found: &BTreeMap<String, f64>, k: usize, name: &str) -> Result<f64> {
    found.get(&format!("jm{k}_{name}")).copied().with_context(|| format!("measurement jm{k}_{name} missing from the ngspice output"))
}

/// The first edge's delay and slew, then the second's, of a point whose
/// output settled; a negative delay past a nanosecond or a slew that is not
/// positive is an error.
fn edge_figures(k: usize, get: &dyn Fn(&str) -> Result<f64>) -> Result<(f64, f64, f64, f64)> {
    let (d1, s1, d2, s2) = (get("d1")?, get("s1")?, get("d2")?, get("s2")?);
    if d1 <= 0.0 && d1.abs() > 1e-9 || s1 <= 0.0 || s2 <= 0.0 {
        bail!("point {k}: unphysical delay or slew ({d1:e}, {s1:e}, {s2:e})");
    }
    Ok((d1, s1, d2, s2))
}

/// Rail-to-rail ramp time per second of table slew. The decks drive both input
/// edges with one ramp, so a header whose rise and fall slew thresholds differ
/// is refused rather than measured on the wrong edge.
pub fn ramp_per_slew(header: &Header) -> Result<f64> {
    let rise = header.slew_upper_rise - header.slew_lower_rise;
    let fall = header.slew_upper_fall - header.slew_lower_fall;
    if (rise - fall).abs() > 1e-9 {
        bail!("rise and fall slew thresholds span {:.1}% and {:.1}% of the swing; jostle drives both edges with one ramp", rise * 100.0, fall * 100.0);
    }
    Ok(header.slew_derate / rise)
}

/// SHA-256 of the parts one after another, in hex.
pub fn digest(parts: &[&str]) -> String {
    let mut hash = Sha256::new();
    for part in parts {
        hash.update(part.as_bytes());
    }
    hash.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Key of a deck's cached output: the deck text, the model file's path and
/// size, and the identity of the ngspice that runs it.
pub fn cache_key(text: &str, model_key: &str, simulator: &str) -> String {
    digest(&[text, model_key, simulator])
}

/// Numbers the run folders that one process makes under a run root.
static RUNS: AtomicUsize = AtomicUsize::new(0);

/// Layout of the progress line of `run_all`.
pub const PROGRESS: &str = "{msg} [{bar:30}] {pos}/{len} points, {elapsed} elapsed, about {eta} left";

/// Cells of a command that are done and that it characterises in all, for the progress line.
static CELLS: Mutex<Option<(usize, usize)>> = Mutex::new(None);

/// Give the progress line the cells that are done and the cells in all.
pub fn count_cells(done: usize, total: usize) {
    *CELLS.lock().unwrap_or_else(|poisoned| poisoned.into_inner()) = Some((done, total));
}

/// Message of the progress line: the cells and decks done of the total.
pub fn progress_message(cells: Option<(usize, usize)>, label: &str, done: usize, decks: usize) -> String {
    match cells {
        Some((finished, total)) => format!("{label}: {finished}/{total} cells, {done}/{decks} decks done"),
        None => format!("{label}: {done}/{decks} decks done"),
    }
}

/// What a reader made of one output, and whether every point in it passed
/// its checks. Only an output that passed is cached.
pub struct Reading<T> {
    pub value: T,
    pub passed: bool,
}

/// Run the decks on the current rayon pool and return what `read` makes of
/// each output (given the deck's index), in order. Every output that reads
/// counts as passed, see `run_judged`.
pub fn run_all<T: Send>(jobs: &[Job], model_key: &str, run_root: &Path, label: &str, read: impl Fn(usize, &str) -> Result<T> + Sync) -> Result<Vec<T>> {
    run_judged(jobs, model_key, run_root, label, |index, stdout| Ok(Reading { value: read(index, stdout)?, passed: true }))
}

/// Run the decks as `run_all` does. A deck that was run before by the same
/// ngspice is read from the cache, and an output enters the cache only once
/// `read` accepts it and every point passed. The first deck that fails stops
/// the run, and its text and log are kept under its key in the `failures`
/// folder of the run root.
pub fn run_judged<T: Send>(jobs: &[Job], model_key: &str, run_root: &Path, label: &str, read: impl Fn(usize, &str) -> Result<Reading<T>> + Sync) -> Result<Vec<T>> {
    let simulator = run::simulator()?;
    let cache = run_root.join("cache");
    std::fs::create_dir_all(&cache).with_context(|| format!("cannot make {}", cache.display()))?;
    let own = format!("{}-{}", std::process::id(), RUNS.fetch_add(1, Ordering::SeqCst));

    // remove the worker folders on every way out, since a failed deck is kept in failures
    let _folders = crate::output::Scratch::new(run_root.join(&own));

    // count points for the bar and its estimate, decks and cells in the message
    let total: usize = jobs.iter().map(|job| job.points).sum();
    let cells = *CELLS.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let bar = ProgressBar::new(total as u64);
    bar.set_style(ProgressStyle::with_template(PROGRESS).unwrap_or_else(|_| ProgressStyle::default_bar()));
    bar.set_message(progress_message(cells, label, 0, jobs.len()));
    let decks_done = AtomicUsize::new(0);

    let say = |text: &str| bar.suspend(|| eprintln!("jostle: {text}"));
    let stop = AtomicBool::new(false);
    let failure: Mutex<Option<anyhow::Error>> = Mutex::new(None);
    let outputs: Vec<Option<T>> = jobs
        .par_iter()
        .enumerate()
        .map(|(index, job)| {
            if stop.load(Ordering::SeqCst) {
                return None;
            }
            let deck = Deck { job, key: cache_key(&job.text, model_key, &simulator.identity), program: &simulator.path, run_root, own: &own };
            let watch = run::Watch { label: &job.label, stop: &stop, notice: run::NOTICE, say: &say };
            match deck.run(&watch, |stdout| read(index, stdout)) {
                Ok(value) => {
                    let done = decks_done.fetch_add(1, Ordering::SeqCst) + 1;
                    bar.set_message(progress_message(cells, label, done, jobs.len()));
                    bar.inc(job.points as u64);
                    Some(value)
                }
                Err(error) => {
                    stop.store(true, Ordering::SeqCst);
                    if !run::ended(&error) {
                        failure.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).get_or_insert(error);
                    }
                    None
                }
            }
        })
        .collect();
    bar.finish_and_clear();
    if let Some(error) = failure.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()) {
        return Err(error);
    }
    outputs.into_iter().map(|output| output.ok_or_else(|| anyhow::Error::new(run::Ended))).collect()
}

/// One deck of `run_all` and where its files go.
struct Deck<'a> {
    job: &'a Job,
    key: String,
    /// the ngspice that the key names
    program: &'a Path,
    run_root: &'a Path,
    /// this process's run folder under the run root
    own: &'a str,
}

impl Deck<'_> {
    /// The deck's result from the cache, or from a run that `read` accepts,
    /// which is then cached if every point passed. A failed run is kept and
    /// named in the error.
    fn run<T>(&self, watch: &run::Watch, read: impl Fn(&str) -> Result<Reading<T>>) -> Result<T> {
        let cached = self.run_root.join("cache").join(format!("{}.out", self.key));
        if let Ok(text) = std::fs::read_to_string(&cached) {
            match read(&text) {
                Ok(reading) if reading.passed => return Ok(reading.value),
                Ok(_) => (watch.say)(&format!("{}: cached output {} holds a point that fails its checks, running the deck again", self.job.label, cached.display())),
                Err(error) => (watch.say)(&format!("{}: cached output {} is unreadable ({error:#}), running the deck again", self.job.label, cached.display())),
            }
        }

        // run in a worker folder of this process alone
        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = self.run_root.join(self.own).join(format!("worker{worker}"));
        let started = std::time::Instant::now();
        let result = run::batch(std::process::Command::new(self.program), &self.job.text, &folder, watch).and_then(|stdout| Ok((read(&stdout)?, stdout)));
        let (reading, stdout) = match result {
            Ok(found) => found,
            Err(error) if run::ended(&error) => return Err(error),
            Err(error) => {
                let kept = match self.keep_failure(&folder) {
                    Ok(path) => format!("deck and ngspice log kept in {}", path.display()),
                    Err(reason) => format!("the deck could not be kept ({reason:#})"),
                };
                return Err(error.context(format!("{}: {kept}", self.job.label)));
            }
        };
        let seconds = started.elapsed().as_secs_f64();

        // cache only an output whose every point passed, written whole so that a reader never sees half of it
        if reading.passed {
            crate::output::write(&cached, &stdout)?;
        }

        // record deck times for the benchmark
        use std::io::Write;
        if let Ok(mut log) = std::fs::OpenOptions::new().create(true).append(true).open(self.run_root.join("times.tsv")) {
            let _ = log.write_all(format!("{seconds:.3}\t{}\n", self.job.points).as_bytes());
        }
        Ok(reading.value)
    }

    /// Copy the deck, its `.spiceinit` and its log to `failures/KEY`, so that
    /// the run can be repeated by hand there.
    fn keep_failure(&self, folder: &Path) -> Result<PathBuf> {
        let kept = self.run_root.join("failures").join(&self.key);
        std::fs::create_dir_all(&kept)?;
        std::fs::write(kept.join("deck.sp"), &self.job.text)?;
        std::fs::write(kept.join(".spiceinit"), run::SPICEINIT)?;
        match std::fs::read(folder.join("deck.log")) {
            Ok(log) => std::fs::write(kept.join("deck.log"), log)?,
            Err(_) => std::fs::write(kept.join("deck.log"), "ngspice left no log\n")?,
        }
        Ok(kept)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header;

    fn bench() -> Bench {
        let corner = crate::kit::corner("tt").unwrap();
        Bench {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            header: header::read_header(&crate::kit::liberty(&corner.header).unwrap()).unwrap(),
            corner,
            models: String::new(),
            model_key: String::new(),
            netlist: String::new(),
            ports: vec!["A".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
            shift_parameters: vec!["dvth_x0".into()],
            shift_sources: vec!["VX0_shift".into()],
            run_root: PathBuf::from("unused"),
            step_scale: 1.0,
            domino: None,
            three_state: None,
        }
    }

    fn output(v1: f64, v2: f64) -> String {
        format!(
            "Circuit: test\njm0_d1              =  2.0e-11 targ=  1e-10 trig=  8e-11\njm0_s1 = 1.5e-11\njm0_d2 = 3.0e-11\njm0_s2 = 2.5e-11\njm0_v1 = {v1}\njm0_v2 = {v2}\n"
        )
    }

    fn settled(outcome: &Outcome) -> Edges {
        match outcome {
            Outcome::Settled(edges) => *edges,
            Outcome::Unsettled(text) => panic!("unsettled: {text}"),
        }
    }

    #[test]
    fn negative_arc_takes_the_fall_first() {
        let edges = bench().arc_results(&output(0.0, 1.8), false, 1).unwrap();
        assert_eq!(settled(&edges[0]), Edges { fall_delay: 2.0e-11, fall_slew: 1.5e-11, rise_delay: 3.0e-11, rise_slew: 2.5e-11 });
        let edges = bench().arc_results(&output(1.8, 0.0), true, 1).unwrap();
        assert_eq!(settled(&edges[0]), Edges { rise_delay: 2.0e-11, rise_slew: 1.5e-11, fall_delay: 3.0e-11, fall_slew: 2.5e-11 });
    }

    #[test]
    fn settling_limit_is_one_percent_of_the_supply() {
        let unsettled = |v1: f64, v2: f64| matches!(bench().arc_results(&output(v1, v2), false, 1).unwrap()[0], Outcome::Unsettled(_));
        assert!(!unsettled(0.0179, 1.8));
        assert!(unsettled(0.0181, 1.8));
        assert!(unsettled(0.0, 1.7819));
        assert!(!unsettled(0.0, 1.7821));

        // an edge that never finished may lack its crossings, and is still only unsettled
        let cut = output(0.9, 1.8).replace("jm0_d1              =  2.0e-11 targ=  1e-10 trig=  8e-11\n", "");
        assert!(matches!(bench().arc_results(&cut, false, 1).unwrap()[0], Outcome::Unsettled(_)));
        let cut = output(0.0, 1.8).replace("jm0_d1              =  2.0e-11 targ=  1e-10 trig=  8e-11\n", "");
        assert!(bench().arc_results(&cut, false, 1).is_err());
    }

    #[test]
    fn missing_or_garbled_measurements_fail() {
        let text = output(0.0, 1.8);
        let missing = text.replace("jm0_s2 = 2.5e-11\n", "");
        assert!(bench().arc_results(&missing, false, 1).is_err());
        let garbled = text.replace("jm0_s2 = 2.5e-11", "jm0_s2 = failed");
        assert!(bench().arc_results(&garbled, false, 1).is_err());
        assert!(bench().arc_results(&text, false, 2).is_err());
        assert!(bench().pincap_results("jc0_qr = -3.6e-15\n", 1).is_err());
        let caps = bench().pincap_results("jc0_qr = -3.6e-15\njc0_qf = 3.2e-15\n", 1).unwrap();
        assert!((caps[0].0 - 2.0e-15).abs() < 1e-20 && (caps[0].1 - 3.2e-15 / 1.8).abs() < 1e-20);
    }

    #[test]
    fn the_idle_match_holds_just_inside_the_sweep_and_fails_just_past_it() {
        let capacitors = [0.0, 1e-15, 2e-15];
        let delays = [50e-12, 53e-12, 56e-12];
        let at = |target: f64| equal_delay(&capacitors, &delays, target);
        assert!((at(54.5e-12).unwrap() - 1.5e-15).abs() < 1e-24);
        assert!((at(55.999e-12).unwrap() - 1.999667e-15).abs() < 1e-20);
        assert!((at(50.001e-12).unwrap() - 0.000333e-15).abs() < 1e-20);
        assert_eq!(at(56e-12).unwrap(), 2e-15);
        assert_eq!(at(50e-12).unwrap(), 0.0);
        for past in [56.001e-12, 49.999e-12] {
            let error = format!("{:#}", at(past).unwrap_err());
            println!("{error}");
            assert!(error.contains("outside the swept"), "{error}");
        }
        assert!(equal_delay(&capacitors, &[50e-12, 56e-12, 53e-12], 51e-12).is_err());
        assert!(equal_delay(&capacitors, &[50e-12, 53e-12], 51e-12).is_err());
        assert!(equal_delay(&capacitors, &[f64::NAN, 53e-12, 56e-12], 54e-12).is_err());
    }

    #[test]
    fn the_idle_figure_is_the_mean_of_its_cases_in_either_order() {
        let case = |capacitance: f64| IdleCase { rise: true, high: true, external: 7e-15, capacitance };
        let forward = idle_figure(&[case(1e-15), case(4e-15)]).unwrap();
        let backward = idle_figure(&[case(4e-15), case(1e-15)]).unwrap();
        println!("mean of 1 and 4 fF: {forward:e} F, the other way round {backward:e} F");
        assert!((forward - 2.5e-15).abs() < 1e-27 && (backward - 2.5e-15).abs() < 1e-27);
        assert!(idle_figure(&[]).is_err());
        assert!(idle_figure(&[case(1e-15), case(f64::NAN)]).is_err());
    }

    /// An idle-load deck's output: idle net delays for rise and fall, each
    /// swept net 3 ps per step slower than the one before from `first`.
    fn idle_output(idle: (f64, f64), first: f64) -> String {
        let mut text = String::from("Circuit: idle\n");
        for (number, rail, delay) in [(1, 1.8, idle.0), (2, 0.0, idle.1)] {
            text += &format!("jq_d{number}_idle = {delay:e} targ= 1e-10 trig= 8e-11\njq_e{number}_idle = {rail}\n");
            for j in 0..IDLE_SWEEP {
                text += &format!("jq_d{number}_r{j} = {:e}\njq_e{number}_r{j} = {rail}\n", first + j as f64 * 3e-12);
            }
        }
        text
    }

    #[test]
    fn idle_results_read_rise_then_fall_and_fail_on_a_missing_or_garbled_measure() {
        let mut bench = bench();
        bench.corner.vdd = 1.8;
        let cases = bench.idle_load_results(&idle_output((56e-12, 51.5e-12), 50e-12), true, 7e-15).unwrap();
        println!("{cases:?}");
        assert!(cases[0].rise && !cases[1].rise && cases.iter().all(|case| case.high && case.external == 7e-15));
        assert!((cases[0].capacitance - 1e-15).abs() < 1e-24 && (cases[1].capacitance - 0.25e-15).abs() < 1e-24);

        let text = idle_output((56e-12, 51.5e-12), 50e-12);
        for broken in [
            text.replace("jq_d2_r3 = ", "jq_d2_r3x = "),
            text.replace("jq_e1_idle = 1.8", ""),
            text.replace("jq_d1_idle = 5.6e-11", "jq_d1_idle = failed"),
            text.replace("jq_e2_r16 = 0", "jq_e2_r16 = 0.0181"),
            idle_output((49e-12, 51.5e-12), 50e-12),
            idle_output((56e-12, 99e-12), 50e-12),
        ] {
            let error = format!("{:#}", bench.idle_load_results(&broken, true, 7e-15).unwrap_err());
            println!("{error}");
        }
        assert!(bench.idle_load_results(&text.replace("jq_e2_r16 = 0", "jq_e2_r16 = 0.0179"), true, 7e-15).is_ok());
    }

    /// A domino deck's output: the output before, after evaluation and after
    /// precharge, and the dynamic node at the same three times.
    fn domino_output(outputs: [f64; 3], nodes: [f64; 3]) -> String {
        format!(
            "jm0_d1 = 2.0e-11\njm0_s1 = 1.5e-11\njm0_d2 = 3.0e-11\njm0_s2 = 2.5e-11\njm0_v0 = {}\njm0_v1 = {}\njm0_v2 = {}\njm0_n0 = {}\njm0_n1 = {}\njm0_n2 = {}\n",
            outputs[0], outputs[1], outputs[2], nodes[0], nodes[1], nodes[2]
        )
    }

    #[test]
    fn domino_points_read_the_evaluation_first() {
        let read = bench().domino_results(&domino_output([0.0, 1.8, 0.0], [1.8, 0.0, 1.8]), 1).unwrap();
        assert_eq!(settled(&read[0]), Edges { rise_delay: 2.0e-11, rise_slew: 1.5e-11, fall_delay: 3.0e-11, fall_slew: 2.5e-11 });
    }

    #[test]
    fn a_domino_output_off_its_rail_runs_again() {
        let unsettled = |outputs: [f64; 3]| matches!(bench().domino_results(&domino_output(outputs, [1.8, 0.0, 1.8]), 1).unwrap()[0], Outcome::Unsettled(_));
        assert!(!unsettled([0.0179, 1.8, 0.0]));
        assert!(unsettled([0.0181, 1.8, 0.0]));
        assert!(unsettled([0.0, 1.7819, 0.0]));
        assert!(!unsettled([0.0, 1.7821, 0.0]));
        assert!(unsettled([0.0, 1.8, 0.0181]));
    }

    #[test]
    fn a_dynamic_node_between_ten_and_ninety_percent_is_an_error() {
        let read = |nodes: [f64; 3]| bench().domino_results(&domino_output([0.0, 1.8, 0.0], nodes), 1);
        for (nodes, held) in [
            ([1.621, 0.0, 1.8], true),
            ([1.619, 0.0, 1.8], false),
            ([1.8, 0.179, 1.8], true),
            ([1.8, 0.181, 1.8], false),
            ([1.8, 0.0, 1.621], true),
            ([1.8, 0.0, 1.619], false),
            ([1.8, 1.8, 1.8], false),
        ] {
            match read(nodes) {
                Ok(_) => assert!(held, "{nodes:?} passed"),
                Err(error) => {
                    println!("{nodes:?}: {error}");
                    assert!(!held && error.to_string().contains("dynamic node"), "{nodes:?}: {error}");
                }
            }
        }
    }

    #[test]
    fn a_missing_domino_measurement_fails() {
        let text = domino_output([0.0, 1.8, 0.0], [1.8, 0.0, 1.8]);
        for name in ["jm0_n1", "jm0_v0", "jm0_s2"] {
            let line = text.lines().find(|line| line.starts_with(name)).unwrap();
            let cut = text.replace(&format!("{line}\n"), "");
            assert!(bench().domino_results(&cut, 1).is_err(), "{name}");
        }
        assert!(bench().domino_results(&text.replace("jm0_n2 = 1.8", "jm0_n2 = high"), 1).is_err());
        assert!(bench().domino_results(&text, 2).is_err());
    }

    /// An enable deck's output: the output at the edge and at the end of
    /// the rise, then of the fall.
    fn enable_output(starts: [f64; 2], ends: [f64; 2]) -> String {
        format!(
            "jm0_d1 = 2.0e-11\njm0_s1 = 1.5e-11\njm0_d2 = 3.0e-11\njm0_s2 = 2.5e-11\njm0_b1 = {}\njm0_v1 = {}\njm0_b2 = {}\njm0_v2 = {}\n",
            starts[0], ends[0], starts[1], ends[1]
        )
    }

    #[test]
    fn enable_points_read_the_rise_first_and_start_at_the_other_rail() {
        let read = bench().enable_results(&enable_output([0.0, 1.8], [1.8, 0.0]), 1).unwrap();
        assert_eq!(settled(&read[0]), Edges { rise_delay: 2.0e-11, rise_slew: 1.5e-11, fall_delay: 3.0e-11, fall_slew: 2.5e-11 });

        // an output that ends off its rail runs again, one that starts off it is a broken bench
        let unsettled = |ends: [f64; 2]| matches!(bench().enable_results(&enable_output([0.0, 1.8], ends), 1).unwrap()[0], Outcome::Unsettled(_));
        assert!(!unsettled([1.7821, 0.0179]));
        assert!(unsettled([1.7819, 0.0]));
        assert!(unsettled([1.8, 0.0181]));
        for starts in [[0.0181, 1.8], [0.0, 1.7819], [1.8, 0.0]] {
            let error = bench().enable_results(&enable_output(starts, [1.8, 0.0]), 1).unwrap_err().to_string();
            assert!(error.contains("hold switch"), "{error}");
        }
        assert!(bench().enable_results(&enable_output([0.0179, 1.7821], [1.8, 0.0]), 1).is_ok());

        // a missing or garbled figure fails
        let text = enable_output([0.0, 1.8], [1.8, 0.0]);
        assert!(bench().enable_results(&text.replace("jm0_b2 = 1.8\n", ""), 1).is_err());
        assert!(bench().enable_results(&text.replace("jm0_s1 = 1.5e-11", "jm0_s1 = failed"), 1).is_err());
        assert!(bench().enable_results(&text, 2).is_err());
    }

    /// A disable deck's output: enabled and final current, driven high then low.
    fn disable_output(high: (f64, f64), low: (f64, f64)) -> String {
        format!("jm0_on1 = {}\njm0_d1 = 2.0e-11\njm0_end1 = {}\njm0_on2 = {}\njm0_d2 = 3.0e-11\njm0_end2 = {}\n", high.0, high.1, low.0, low.1)
    }

    #[test]
    fn disable_points_take_one_to_z_from_the_output_high() {
        let read = bench().disable_results(&disable_output((1e-4, 0.0), (-2e-4, 0.0)), 1).unwrap();
        assert_eq!(settled(&read[0]), Edges { fall_delay: 2.0e-11, rise_delay: 3.0e-11, rise_slew: 0.0, fall_slew: 0.0 });

        // a current of the wrong sign means a swapped bench
        for (high, low) in [((-1e-4, 0.0), (-2e-4, 0.0)), ((1e-4, 0.0), (2e-4, 0.0)), ((0.0, 0.0), (-2e-4, 0.0))] {
            let error = bench().disable_results(&disable_output(high, low), 1).unwrap_err().to_string();
            assert!(error.contains("must flow into"), "{error}");
        }

        // a current left above 2% of its enabled value runs again
        let unsettled = |high_end: f64, low_end: f64| matches!(bench().disable_results(&disable_output((1e-4, high_end), (-2e-4, low_end)), 1).unwrap()[0], Outcome::Unsettled(_));
        assert!(!unsettled(1.99e-6, -3.99e-6));
        assert!(unsettled(2.01e-6, 0.0));
        assert!(unsettled(0.0, -4.01e-6));

        // a missing or garbled figure fails
        let text = disable_output((1e-4, 0.0), (-2e-4, 0.0));
        assert!(bench().disable_results(&text.replace("jm0_d2 = 3.0e-11\n", ""), 1).is_err());
        assert!(bench().disable_results(&text.replace("jm0_on1 = 0.0001", "jm0_on1 = none"), 1).is_err());
        assert!(bench().disable_results(&text, 2).is_err());
    }

    #[test]
    fn a_three_state_output_counts_its_own_capacitance_in_the_load() {
        let mut bench = bench();
        bench.three_state = Some(ThreeState {
            pin: "Y".into(),
            enable: "A".into(),
            off_high: true,
            high: BTreeMap::new(),
            low: BTreeMap::new(),
            own: vec![(0.0, 3.0e-15), (0.05, 3.1e-15)],
        });
        let at = |load: f64, shift: f64| bench.external_load("Y", &Point { slew: 1e-11, load, shift });
        assert!((at(10e-15, 0.0).unwrap() - 7.0e-15).abs() < 1e-24);
        assert!((at(10e-15, 0.05).unwrap() - 6.9e-15).abs() < 1e-24);
        assert!(at(3.0e-15, 0.0).is_err());
        assert!(at(3.01e-15, 0.0).is_ok());
        assert!(at(10e-15, 0.02).is_err());

        // between shifts the capacitance is quadratic through the three nearest
        let three = bench.three_state.as_mut().unwrap();
        three.own = vec![(0.0, 3.0e-15), (0.02, 3.05e-15), (0.05, 3.2e-15), (0.08, 3.5e-15)];
        let at = |load: f64, shift: f64| bench.external_load("Y", &Point { slew: 1e-11, load, shift });
        // Newton's form through 0, 20 and 50 mV
        let expected = 3.0e-15 + 0.035 * (0.05e-15 / 0.02) + 0.035 * (0.035 - 0.02) * ((0.15e-15 / 0.03 - 0.05e-15 / 0.02) / 0.05);
        println!("own capacitance at 35 mV: {:.5} fF", (10e-15 - at(10e-15, 0.035).unwrap()) * 1e15);
        assert!((10e-15 - at(10e-15, 0.035).unwrap() - expected).abs() < 1e-22);
        assert!(at(10e-15, 0.09).is_err());
        assert_eq!(bench.external_load("A", &Point { slew: 1e-11, load: 10e-15, shift: 0.02 }).unwrap(), 10e-15);
    }

    fn edges(rise_delay: f64, fall_delay: f64, rise_slew: f64, fall_slew: f64) -> Edges {
        Edges { rise_delay, fall_delay, rise_slew, fall_slew }
    }

    #[test]
    fn drive_takes_the_fastest_edge_and_the_slowest_settling() {
        // two loads, two shifts each; figures differ so that a wrong pick shows
        let small = [(1e-15, edges(10e-12, 12e-12, 6e-12, 8e-12)), (1e-15, edges(11e-12, 11e-12, 7e-12, 5e-12))];
        let large = [(101e-15, edges(100e-12, 90e-12, 206e-12, 150e-12)), (101e-15, edges(95e-12, 120e-12, 200e-12, 160e-12))];
        for runs in [[small[0], small[1], large[0], large[1]], [large[1], large[0], small[1], small[0]]] {
            let drive = Drive::from_runs(&runs).unwrap();
            // fastest edge 5 ps at 1 fF and 150 ps at 101 fF
            assert!((drive.fastest_edge(1e-15) - 5e-12).abs() < 1e-18, "{drive:?}");
            assert!((drive.fastest_edge(101e-15) - 150e-12).abs() < 1e-18, "{drive:?}");
            // slowest delay plus three slews: 36 ps at 1 fF, 100 + 618 = 718 ps at 101 fF
            assert!((drive.settling(1e-15) - 36e-12).abs() < 1e-18, "{drive:?}");
            assert!((drive.settling(101e-15) - 718e-12).abs() < 1e-18, "{drive:?}");
        }
        assert!(Drive::from_runs(&small).is_err());
        assert!(Drive::from_runs(&[]).is_err());
        let mut broken = [small[0], large[0]];
        broken[1].1.rise_slew = f64::NAN;
        assert!(Drive::from_runs(&broken).is_err());
    }

    #[test]
    fn step_follows_the_faster_edge_within_its_limits() {
        let drive = Drive { edge: (5e-12, 1000.0), settle: (0.0, 0.0) };
        assert!((Bench::step(10e-15, &drive) - 1.5e-12).abs() < 1e-20);
        assert!((Bench::step(94e-15, &drive) - 9.9e-12).abs() < 1e-20);
        assert_eq!(Bench::step(96e-15, &drive), MAX_STEP);
        let fast = Drive { edge: (0.0, 0.0), settle: (0.0, 0.0) };
        assert_eq!(Bench::step(0.0, &fast), 1e-12 / STEP_DIVISOR);
        let window = Drive { edge: (0.0, 0.0), settle: (50e-12, 1000.0) }.window(100e-12, 100e-15);
        assert!((window - (100e-12 + WINDOW_MARGIN * 150e-12 + 20e-12)).abs() < 1e-20);
    }

    #[test]
    fn one_ramp_serves_both_edges_only_when_thresholds_match() {
        let mut header = bench().header;
        assert!((ramp_per_slew(&header).unwrap() - 1.0 / 0.6).abs() < 1e-12);
        header.slew_upper_fall = 0.8001;
        assert!(ramp_per_slew(&header).is_err());
        header.slew_upper_fall = 0.8;
        header.slew_lower_rise = 0.1999;
        assert!(ramp_per_slew(&header).is_err());
    }

    #[test]
    fn deck_carries_thresholds_and_shift_parameters() {
        let sides = BTreeMap::new();
        let job = bench().arc_deck("A", "Y", &sides, false, &Drive::PROBE, 1.0, &[Point { slew: 1e-11, load: 5e-16, shift: 0.05 }]).unwrap();
        assert!(job.text.starts_with("* jostle delay and slew deck"));
        assert!(job.text.contains("xdut A vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__inv_1\n"));
        assert!(job.text.contains("alter @v.xdut.vx0_shift[dc] = 0.05\n"));
        assert!(job.text.contains("alter cload = 5e-16\n"));
        assert!(!job.text.lines().any(|line| line.trim() == "reset"));

        // ramp corners: 10 ps at 20% to 80% is a 16.67 ps ramp from 0.1 ns
        let ramp = 1e-11 / 0.6;
        let line = job.text.lines().find(|line| line.starts_with("alter @vin[pwl]")).unwrap();
        let values: Vec<f64> = line.split_whitespace().filter_map(|word| word.parse().ok()).collect();
        assert_eq!(values.len(), 22, "{line}");
        assert_eq!((values[2], values[3]), (1e-10, 0.0));
        assert!((values[6] - (1e-10 + 0.5 * ramp)).abs() < 1e-22 && (values[7] - 0.9).abs() < 1e-12);
        assert!((values[10] - (1e-10 + ramp)).abs() < 1e-22 && (values[11] - 1.8).abs() < 1e-12);
        assert_eq!(values[13], 1.8);
        assert!((values[21] - 0.0).abs() < 1e-12 && values[20] > values[12]);
        assert!(job.text.contains("trig v(A) val=0.9000 rise=1 targ v(Y) val=0.9000 fall=1"));
        assert!(job.text.contains("trig v(Y) val=1.4400 fall=1 targ v(Y) val=0.3600 fall=1"));
    }

    fn echo(label: &str, lines: &[&str]) -> Job {
        let echoes: Vec<String> = lines.iter().map(|line| format!("echo {line}")).collect();
        Job { text: format!("* jostle cache test {label}\n.control\n{}\nquit 0\n.endc\n.end\n", echoes.join("\n")), points: 1, label: label.into() }
    }

    fn root(name: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("jostle-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        root
    }

    fn first(_: usize, stdout: &str) -> Result<f64> {
        run::measures(stdout, "jx")?.get("jx0").copied().context("jx0 is missing")
    }

    /// Run the jobs one after another, in order.
    fn run_in_order<T: Send>(jobs: &[Job], root: &Path, read: impl Fn(usize, &str) -> Result<T> + Sync + Send) -> Result<Vec<T>> {
        rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap().install(|| run_all(jobs, "models", root, "test", read))
    }

    fn key(job: &Job) -> String {
        cache_key(&job.text, "models", &run::simulator().unwrap().identity)
    }

    fn entry(root: &Path, job: &Job) -> PathBuf {
        root.join("cache").join(format!("{}.out", key(job)))
    }

    fn entries(root: &Path) -> usize {
        std::fs::read_dir(root.join("cache")).map(|folder| folder.count()).unwrap_or(0)
    }

    #[test]
    fn an_output_is_cached_only_once_it_reads() {
        let root = root("reads");
        let good = echo("good", &["jx0 = 1.5"]);
        assert_eq!(run_in_order(std::slice::from_ref(&good), &root, first).unwrap(), [1.5]);
        let cached = entry(&root, &good);
        assert!(cached.exists());

        // the cache answers while its entry reads, and a garbled entry runs again
        std::fs::write(&cached, "jx0 = 2.5\n").unwrap();
        assert_eq!(run_in_order(std::slice::from_ref(&good), &root, first).unwrap(), [2.5]);
        std::fs::write(&cached, "jx0 = failed\n").unwrap();
        assert_eq!(run_in_order(std::slice::from_ref(&good), &root, first).unwrap(), [1.5]);
        assert!(std::fs::read_to_string(&cached).unwrap().contains("jx0 = 1.5"));

        // an output that does not read stays out of the cache and is kept with its log
        let garbled = echo("inv_1 A to Y at 0.0100 ns", &["jx0 = failed"]);
        let error = format!("{:#}", run_in_order(std::slice::from_ref(&garbled), &root, first).unwrap_err());
        println!("{error}");
        let kept = root.join("failures").join(key(&garbled));
        assert!(error.starts_with(&format!("inv_1 A to Y at 0.0100 ns: deck and ngspice log kept in {}: ", kept.display())), "{error}");
        assert!(!entry(&root, &garbled).exists());
        assert_eq!(std::fs::read_to_string(kept.join("deck.sp")).unwrap(), garbled.text);
        assert!(std::fs::read_to_string(kept.join("deck.log")).unwrap().contains("jx0 = failed"));

        // a missing measurement is refused as well
        let missing = echo("missing", &["jy0 = 1.5"]);
        assert!(run_in_order(std::slice::from_ref(&missing), &root, first).is_err());
        assert!(!entry(&root, &missing).exists());

        // nothing of the worker folders is left
        let mut left: Vec<String> = std::fs::read_dir(&root).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        left.sort();
        assert_eq!(left, ["cache", "failures", "times.tsv"]);
    }

    #[test]
    fn an_output_is_cached_only_when_every_point_passed() {
        let root = root("unsettled");
        let bench = bench();
        let read = |_: usize, stdout: &str| {
            let outcomes = bench.arc_results(stdout, false, 2)?;
            let passed = outcomes.iter().all(|outcome| matches!(outcome, Outcome::Settled(_)));
            Ok(Reading { value: outcomes, passed })
        };
        let run = |job: &Job| rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap().install(|| run_judged(std::slice::from_ref(job), "models", &root, "test", read));
        let point = |k: usize, v1: f64| {
            [format!("jm{k}_d1 = 2e-11"), format!("jm{k}_s1 = 1.5e-11"), format!("jm{k}_d2 = 3e-11"), format!("jm{k}_s2 = 2.5e-11"), format!("jm{k}_v1 = {v1}"), format!("jm{k}_v2 = 1.8")]
        };

        // one unsettled point of two keeps the deck out of the cache, whichever it is
        for (name, first, second) in [("second", 0.0, 0.9), ("first", 0.9, 0.0)] {
            let lines: Vec<String> = point(0, first).into_iter().chain(point(1, second)).collect();
            let job = echo(&format!("unsettled {name}"), &lines.iter().map(String::as_str).collect::<Vec<_>>());
            let found = run(&job).unwrap();
            println!("{name}: {:?}", found[0]);
            assert_eq!(found[0].iter().filter(|outcome| matches!(outcome, Outcome::Unsettled(_))).count(), 1);
            assert!(!entry(&root, &job).exists(), "{name}");
        }

        // both settled, just inside 1% of VDD, is cached
        let lines: Vec<String> = point(0, 0.0179).into_iter().chain(point(1, 0.0)).collect();
        let job = echo("settled", &lines.iter().map(String::as_str).collect::<Vec<_>>());
        run(&job).unwrap();
        assert!(entry(&root, &job).exists());

        // an entry with an unsettled point, as older runs cached, runs again and is replaced
        std::fs::write(entry(&root, &job), std::fs::read_to_string(entry(&root, &job)).unwrap().replace("jm0_v1 = 0.0179", "jm0_v1 = 0.0181")).unwrap();
        let found = run(&job).unwrap();
        assert!(found[0].iter().all(|outcome| matches!(outcome, Outcome::Settled(_))), "{found:?}");
        assert!(std::fs::read_to_string(entry(&root, &job)).unwrap().contains("jm0_v1 = 0.0179"));
    }

    #[test]
    fn the_key_names_the_deck_the_models_and_the_simulator() {
        let key = cache_key("deck", "models", "ngspice-45\n8631008 bytes\nmodified 1.000000000");
        assert_ne!(key, cache_key("deck", "models", "ngspice-45\n8631009 bytes\nmodified 1.000000000"));
        assert_ne!(key, cache_key("deck", "other models", "ngspice-45\n8631008 bytes\nmodified 1.000000000"));
        assert_ne!(key, cache_key("other deck", "models", "ngspice-45\n8631008 bytes\nmodified 1.000000000"));

        // the netlist hash of saved results is the plain SHA-256 of the text, as before
        assert_eq!(digest(&["abc"]), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }

    #[test]
    fn the_progress_line_counts_cells_and_decks() {
        assert!(ProgressStyle::with_template(PROGRESS).is_ok());
        assert_eq!(progress_message(Some((1, 5)), "nand3_1 round 0", 12, 30), "nand3_1 round 0: 1/5 cells, 12/30 decks done");
        assert_eq!(progress_message(None, "inv_1 unseen points", 0, 3), "inv_1 unseen points: 0/3 decks done");
    }

    #[test]
    fn the_first_failure_starts_no_further_deck() {
        let broken = echo("broken", &["Error: planted"]);
        let (one, two) = (echo("one", &["jx0 = 1"]), echo("two", &["jx0 = 2"]));

        // failing first, then second of three
        for (name, jobs, cached) in [("first", [&broken, &one, &two], 0), ("second", [&one, &broken, &two], 1)] {
            let root = root(name);
            let jobs: Vec<Job> = jobs.iter().map(|job| Job { text: job.text.clone(), points: 1, label: job.label.clone() }).collect();
            let error = format!("{:#}", run_in_order(&jobs, &root, first).unwrap_err());
            println!("{name}: {error}");
            assert!(error.starts_with("broken: deck and ngspice log kept in") && error.ends_with("ngspice reported \"Error: planted\""), "{error}");
            assert_eq!(entries(&root), cached, "{name}");
            assert!(!entry(&root, &two).exists(), "{name}");
        }
    }
}
