// Domino OR cells

use crate::char::{self, grid, measure};
use crate::kit::{self, Corner};
use crate::liberty::header::{self, Header};
use crate::spice::{deck, netlist, run};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const NMOS: &str = "sky130_fd_pr__nfet_01v8";
pub const PMOS: &str = "sky130_fd_pr__pfet_01v8_hvt";

/// Device sizes of the typical rules, in um.
pub const LENGTH: f64 = 0.15;
pub const PRECHARGE_WIDTH: f64 = 1.0;
pub const PULL_WIDTH: f64 = 0.65;
pub const FOOT_WIDTH: f64 = 0.78;
pub const KEEPER_WIDTH: f64 = 0.42;
pub const OUT_N_WIDTH: f64 = 0.65;
pub const OUT_P_WIDTH: f64 = 2.6;

/// Keeper saturation current over the current of one input path.
pub const KEEPER_RATIO: f64 = 0.15;

/// Relative tolerance of both bisections.
pub const TOLERANCE: f64 = 0.005;

/// Keeper lengths searched (um).
pub const KEEPER_BRACKET: (f64, f64) = (0.15, 1.0);

/// Keeper widths searched on the grid when the length alone misses (um).
/// 0.42 um is the narrowest bin of the hvt pMOS models, so the width can only grow.
pub const KEEPER_WIDTH_BRACKET: (f64, f64) = (0.42, 1.0);

/// Manufacturing grid of the kit (nm).
pub const GRID_NM: i64 = 5;

/// Loads searched for max_capacitance (F).
pub const LOAD_BRACKET: (f64, f64) = (1e-15, 2e-12);

/// Bisection steps before a search gives up.
pub const MAX_STEPS: usize = 40;

pub const MIN_FANIN: usize = 1;
pub const MAX_FANIN: usize = 16;

/// Margin around each device in the area rule (um).
pub const AREA_MARGIN: f64 = 0.5;

/// Input slew of CLK and IN0 in the output edge bench (s).
pub const EDGE_SLEW: f64 = 0.05e-9;

/// Largest transient step of the output edge bench (s).
pub const EDGE_STEP: f64 = 2e-12;

/// Time given to each output edge: a fixed part plus a part per farad of load.
/// The part per farad is about nine times the slower output slew per farad
/// of the sized cells (4.5 ns/pF at 80 mV), so OUT settles well inside it.
pub const WINDOW_FIXED: f64 = 1e-9;
pub const WINDOW_PER_FARAD: f64 = 40e3;

/// The cell whose pin A capacitance is the load of the sizing rules and of audit.
pub const INVERTER: &str = "sky130_fd_sc_hd__inv_16";

pub const CURRENTS_TEMPLATE: &str = include_str!("../templates/domino_currents.sp");
pub const EDGES_TEMPLATE: &str = include_str!("../templates/domino_edges.sp");

pub fn cell_name(fanin: usize) -> String {
    format!("domino_or{fanin}")
}

pub fn inputs(fanin: usize) -> Vec<String> {
    (0..fanin).map(|k| format!("IN{k}")).collect()
}

pub fn function(fanin: usize) -> String {
    format!("CLK&({})", inputs(fanin).join("|"))
}

pub fn check_fanin(fanin: usize) -> Result<()> {
    if !(MIN_FANIN..=MAX_FANIN).contains(&fanin) {
        bail!("--fanin {fanin} is outside {MIN_FANIN} to {MAX_FANIN}");
    }
    Ok(())
}

/// A length in um as the kit's cell netlists write it: micrometres times 1e6,
/// printed as C's %g does, with the unit u (0.65 um is 650000u, 1 um is 1e+06u).
pub fn kit_units(micrometres: f64) -> String {
    let value = micrometres * 1e6;
    if value.abs() < 1e6 {
        return format!("{value:.0}u");
    }
    let exponent = value.abs().log10().floor() as i32;
    let mantissa = format!("{:.5}", value / 10f64.powi(exponent));
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    format!("{mantissa}e+{exponent:02}u")
}

/// The grid value nearest a size, in um.
pub fn snap(micrometres: f64) -> Result<f64> {
    if !(micrometres.is_finite() && micrometres > 0.0) {
        bail!("the size {micrometres} um is no positive number");
    }
    let steps = (micrometres * 1e3 / GRID_NM as f64).round() as i64;
    if steps < 1 {
        bail!("the size {micrometres} um is below one grid step of {GRID_NM} nm");
    }
    Ok((steps * GRID_NM) as f64 / 1e3)
}

/// Check that a size, as the netlist writes it, lies on the grid.
pub fn check_grid(micrometres: f64, what: &str) -> Result<()> {
    let text = kit_units(micrometres);
    let picometres: f64 = text.trim_end_matches('u').parse().with_context(|| format!("cannot read back {text}"))?;
    let steps = picometres / (GRID_NM as f64 * 1e3);
    if !(steps.is_finite() && steps >= 1.0 && (steps - steps.round()).abs() < 1e-6) {
        bail!("{what} {text} is off the {GRID_NM} nm grid");
    }
    Ok(())
}

/// Width and length of a device, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub width: f64,
    pub length: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub model: &'static str,
    /// drain, gate, source and bulk
    pub nodes: [String; 4],
    pub width: f64,
    pub length: f64,
}

impl Transistor {
    fn new(name: &str, model: &'static str, nodes: [&str; 4], width: f64, length: f64) -> Transistor {
        Transistor { name: name.into(), model, nodes: nodes.map(String::from), width, length }
    }

    pub fn line(&self) -> String {
        format!("{} {} {} w={} l={}", self.name, self.nodes.join(" "), self.model, kit_units(self.width), kit_units(self.length))
    }

    /// Area of the rule: (W + 2 x 0.5 um) x (L + 2 x 0.5 um), in um^2.
    pub fn area(&self) -> f64 {
        (self.width + 2.0 * AREA_MARGIN) * (self.length + 2.0 * AREA_MARGIN)
    }

    fn on(&self, nodes: [&str; 4]) -> Transistor {
        Transistor { nodes: nodes.map(String::from), ..self.clone() }
    }
}

/// The devices of a footed domino OR, in netlist order.
pub fn devices(fanin: usize, keeper: Size) -> Vec<Transistor> {
    let mut devices = vec![
        Transistor::new("Xprecharge", PMOS, ["dynamic", "CLK", "VPWR", "VPB"], PRECHARGE_WIDTH, LENGTH),
        Transistor::new("Xkeeper", PMOS, ["dynamic", "OUT", "VPWR", "VPB"], keeper.width, keeper.length),
    ];
    for input in inputs(fanin) {
        let name = format!("Xpull{}", &input[2..]);
        devices.push(Transistor::new(&name, NMOS, ["dynamic", &input, "foot", "VNB"], PULL_WIDTH, LENGTH));
    }
    devices.push(Transistor::new("Xfoot", NMOS, ["foot", "CLK", "VGND", "VNB"], FOOT_WIDTH, LENGTH));
    devices.push(Transistor::new("Xout_n", NMOS, ["OUT", "dynamic", "VGND", "VNB"], OUT_N_WIDTH, LENGTH));
    devices.push(Transistor::new("Xout_p", PMOS, ["OUT", "dynamic", "VPWR", "VPB"], OUT_P_WIDTH, LENGTH));
    devices
}

pub fn ports(fanin: usize) -> Vec<String> {
    let mut ports = vec!["CLK".to_string()];
    ports.extend(inputs(fanin));
    ports.extend(["OUT", "VPWR", "VGND", "VPB", "VNB"].map(String::from));
    ports
}

/// Check that every width and length of a cell is on the grid.
pub fn check_devices(fanin: usize, keeper: Size) -> Result<()> {
    for device in devices(fanin, keeper) {
        check_grid(device.width, &format!("{} W", device.name))?;
        check_grid(device.length, &format!("{} L", device.name))?;
    }
    Ok(())
}

pub fn subckt_text(fanin: usize, keeper: Size) -> String {
    let mut text = format!(".subckt {} {}\n", cell_name(fanin), ports(fanin).join(" "));
    for device in devices(fanin, keeper) {
        text += &device.line();
        text.push('\n');
    }
    text + ".ends\n"
}

/// How the area of a domino cell is estimated, for the netlist and the libraries.
pub fn area_rule() -> String {
    format!("sum over the devices of (W + {}) x (L + {}) um^2, an estimate with no layout behind it", 2.0 * AREA_MARGIN, 2.0 * AREA_MARGIN)
}

pub fn area(fanin: usize, keeper: Size) -> f64 {
    devices(fanin, keeper).iter().map(Transistor::area).sum()
}

/// Result of a bisection: the point, the value there and the evaluations spent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub x: f64,
    pub value: f64,
    pub evaluations: usize,
}

/// Bisect a monotonic `f` over `bracket` until f(x) is within `tolerance`
/// (relative) of `target`. The ends are evaluated first, and a target that
/// they do not enclose is an error, as is a search still outside the
/// tolerance after `steps` midpoints.
pub fn bisect(mut f: impl FnMut(f64) -> Result<f64>, bracket: (f64, f64), target: f64, tolerance: f64, steps: usize) -> Result<Found> {
    let (mut low, mut high) = bracket;
    if !(low.is_finite() && high.is_finite() && low < high) {
        bail!("the bracket {low:e} to {high:e} is empty");
    }
    if !(target.is_finite() && target != 0.0 && tolerance > 0.0) {
        bail!("the target {target:e} or the tolerance {tolerance} is unusable");
    }
    let mut evaluations = 0;
    let mut evaluate = |x: f64| -> Result<Found> {
        evaluations += 1;
        let value = f(x)?;
        if !value.is_finite() {
            bail!("the value at {x:e} is not finite");
        }
        Ok(Found { x, value, evaluations })
    };
    let within = |found: &Found| (found.value / target - 1.0).abs() <= tolerance;

    // check the ends
    let (at_low, at_high) = (evaluate(low)?, evaluate(high)?);
    for found in [at_low, at_high] {
        if within(&found) {
            return Ok(found);
        }
    }
    let below_at_low = at_low.value < target;
    if below_at_low == (at_high.value < target) {
        bail!("the target {target:e} lies outside the values {:e} at {low:e} and {:e} at {high:e}", at_low.value, at_high.value);
    }

    // halve the bracket
    for _ in 0..steps {
        let middle = evaluate(0.5 * (low + high))?;
        if within(&middle) {
            return Ok(middle);
        }
        if (middle.value < target) == below_at_low {
            low = middle.x;
        } else {
            high = middle.x;
        }
    }
    bail!("no point within {:.2}% of {target:e} after {steps} halvings, between {low:e} and {high:e}", tolerance * 100.0)
}

/// Search the grid values of `bracket` (um, both ends on the grid) for the
/// one where a monotonic `f` comes nearest `target`, by halving the steps
/// between the ends. A target beyond both ends gives the nearer end, and of
/// two values equally near the smaller size is taken.
pub fn search_grid(mut f: impl FnMut(f64) -> Result<f64>, bracket: (f64, f64), target: f64) -> Result<Found> {
    for end in [bracket.0, bracket.1] {
        check_grid(end, "the search end")?;
    }
    let step = |micrometres: f64| (micrometres * 1e3 / GRID_NM as f64).round() as i64;
    let (mut low, mut high) = (step(bracket.0), step(bracket.1));
    if low >= high {
        bail!("the grid bracket {} to {} um is empty", bracket.0, bracket.1);
    }
    if !(target.is_finite() && target != 0.0) {
        bail!("the target {target:e} is unusable");
    }
    let mut evaluations = 0;
    let mut evaluate = |index: i64| -> Result<Found> {
        evaluations += 1;
        let x = (index * GRID_NM) as f64 / 1e3;
        let value = f(x)?;
        if !value.is_finite() {
            bail!("the value at {x} um is not finite");
        }
        Ok(Found { x, value, evaluations })
    };

    // halve the steps while the ends enclose the target
    let (mut at_low, mut at_high) = (evaluate(low)?, evaluate(high)?);
    while high - low > 1 && (at_low.value - target) * (at_high.value - target) < 0.0 {
        let middle = (low + high) / 2;
        let at_middle = evaluate(middle)?;
        if (at_middle.value < target) == (at_low.value < target) {
            (low, at_low) = (middle, at_middle);
        } else {
            (high, at_high) = (middle, at_middle);
        }
    }

    // take the nearer end
    let distance = |found: &Found| (found.value / target - 1.0).abs();
    let nearest = if distance(&at_high) < distance(&at_low) { at_high } else { at_low };
    Ok(Found { evaluations, ..nearest })
}

/// Whether a current ratio is within the tolerance of KEEPER_RATIO.
pub fn keeper_within(ratio: f64) -> bool {
    (ratio / KEEPER_RATIO - 1.0).abs() <= TOLERANCE
}

/// The keeper as written, with the currents measured at its size.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Keeper {
    pub size: Size,
    pub currents: Currents,
    /// length found by the bisection, before it was put on the grid (um)
    pub bisected: f64,
    pub length_runs: usize,
    /// runs of the width search, zero when the typical width is kept
    pub width_runs: usize,
}

/// Put a bisected keeper length on the grid at the typical width. If the
/// ratio there misses the tolerance, search the width on the grid at that
/// length, which fails when no grid width is within the tolerance.
pub fn grid_keeper(bisected: &Found, mut currents: impl FnMut(Size) -> Result<Currents>) -> Result<Keeper> {
    let length = snap(bisected.x).context("keeper length")?;
    let typical = Size { width: KEEPER_WIDTH, length };
    let mut keeper = Keeper { size: typical, currents: currents(typical)?, bisected: bisected.x, length_runs: bisected.evaluations, width_runs: 0 };
    if keeper_within(keeper.currents.ratio()) {
        return Ok(keeper);
    }

    // search the width at the grid length
    let found = search_grid(|width| Ok(currents(Size { width, length })?.ratio()), KEEPER_WIDTH_BRACKET, KEEPER_RATIO).context("keeper width")?;
    if !keeper_within(found.value) {
        bail!(
            "no keeper width from {} to {} um on the {GRID_NM} nm grid at L {length} um gives a current ratio within {:.1}% of {:.0}%; the nearest is {:.4}% at W {} um",
            KEEPER_WIDTH_BRACKET.0,
            KEEPER_WIDTH_BRACKET.1,
            TOLERANCE * 100.0,
            KEEPER_RATIO * 100.0,
            found.value * 100.0,
            found.x
        );
    }

    // measure again at the width found
    keeper.size.width = found.x;
    keeper.currents = currents(keeper.size)?;
    keeper.width_runs = found.evaluations + 1;
    if !keeper_within(keeper.currents.ratio()) {
        bail!("the keeper at W {} um, L {length} um gives a current ratio of {:.4}% when measured again", found.x, keeper.currents.ratio() * 100.0);
    }
    Ok(keeper)
}

/// An output edge of the domino bench.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    /// OUT rises in evaluation, when IN0 rises with CLK high
    Rise,
    /// OUT falls in precharge, when CLK falls
    Fall,
}

impl std::fmt::Display for Edge {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Edge::Rise => write!(f, "OUT rise in evaluation"),
            Edge::Fall => write!(f, "OUT fall in precharge"),
        }
    }
}

/// The edge with the largest slew. Equal slews give the first edge listed.
pub fn slower(edges: &[(Edge, f64)]) -> Result<(Edge, f64)> {
    if let Some((edge, slew)) = edges.iter().find(|(_, slew)| !(slew.is_finite() && *slew > 0.0)) {
        bail!("the {edge} slew {slew:e} s is not a positive number");
    }
    edges.iter().copied().reduce(|worst, next| if next.1 > worst.1 { next } else { worst }).context("no output edge to compare")
}

/// Currents of the input path and of the keeper (A).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub path: f64,
    pub keeper: f64,
}

impl Currents {
    pub fn ratio(&self) -> f64 {
        self.keeper / self.path
    }
}

/// Output slews of one edge bench run (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Slews {
    pub rise: f64,
    pub fall: f64,
}

impl Slews {
    pub fn slower(&self) -> Result<(Edge, f64)> {
        slower(&[(Edge::Rise, self.rise), (Edge::Fall, self.fall)])
    }
}

/// Everything `jostle size` measures for one fan-in.
#[derive(Clone, Debug)]
pub struct Sizing {
    pub fanin: usize,
    pub keeper: Keeper,
    /// rise and fall input capacitance of the inverter's pin A (F)
    pub inverter: (f64, f64),
    pub max_transition: f64,
    pub shift: f64,
    pub max_capacitance: f64,
    pub load_evaluations: usize,
    /// slews at max_capacitance, and the edge that set it
    pub slews: Slews,
    pub edge: Edge,
}

/// What every deck of a sizing run shares.
pub struct Sizer {
    pub corner: Corner,
    pub header: Header,
    pub models: String,
    pub model_key: String,
    pub run_root: PathBuf,
}

impl Sizer {
    pub fn new(run_root: &Path) -> Result<Sizer> {
        kit::check_kit(kit::KIT)?;
        let corner = kit::corner("tt")?;
        let header = header::read_header(&kit::liberty(&corner.header)?)?;
        let library = kit::combined_models()?;
        let models = deck::model_section(&library, &corner.process)?;
        let size = std::fs::metadata(&library).map(|m| m.len()).unwrap_or(0);
        Ok(Sizer { corner, header, models, model_key: format!("{}:{size}", library.display()), run_root: run_root.to_path_buf() })
    }

    fn run<T: Send>(&self, job: measure::Job, read: impl Fn(&str) -> Result<T> + Sync) -> Result<T> {
        let label = job.label.clone();
        let mut found = measure::run_all(std::slice::from_ref(&job), &self.model_key, &self.run_root, &label, |_, stdout| read(stdout))?;
        found.pop().with_context(|| format!("{label}: no result"))
    }

    /// The current deck of one input path and of the keeper at a size.
    pub fn currents_deck(&self, keeper: Size) -> Result<measure::Job> {
        let cell = devices(1, keeper);
        let find = |name: &str| cell.iter().find(|device| device.name == name).cloned().with_context(|| format!("no device {name}"));
        let path = [find("Xpull0")?.on(["dynamic", "gate", "foot", "0"]), find("Xfoot")?.on(["foot", "gate", "0", "0"])];
        let keeper_device = find("Xkeeper")?.on(["0", "0", "keeper_source", "keeper_source"]);
        let values = BTreeMap::from([
            ("cell", "domino".to_string()),
            ("models", self.models.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{}", self.corner.vdd)),
            ("path", path.iter().map(Transistor::line).collect::<Vec<_>>().join("\n")),
            ("keeper", keeper_device.line()),
        ]);
        let text = deck::fill(CURRENTS_TEMPLATE, &values)?;
        Ok(measure::Job { text, points: 1, label: format!("domino currents at keeper W {:.3} um, L {:.6} um", keeper.width, keeper.length) })
    }

    pub fn currents(&self, keeper: Size) -> Result<Currents> {
        let currents = self.run(self.currents_deck(keeper)?, currents_results)?;
        eprintln!(
            "keeper W {:.3} um, L {:.6} um: keeper {:.3} uA, input path {:.3} uA, ratio {:.5}",
            keeper.width,
            keeper.length,
            currents.keeper * 1e6,
            currents.path * 1e6,
            currents.ratio()
        );
        Ok(currents)
    }

    /// Bisect the keeper length at the typical width until the current ratio
    /// is KEEPER_RATIO, then put the keeper on the grid.
    pub fn keeper(&self) -> Result<Keeper> {
        let found = bisect(
            |length| Ok(self.currents(Size { width: KEEPER_WIDTH, length })?.ratio()),
            KEEPER_BRACKET,
            KEEPER_RATIO,
            TOLERANCE,
            MAX_STEPS,
        )
        .context("keeper length")?;
        grid_keeper(&found, |size| self.currents(size))
    }

    /// Input capacitance of the inverter's pin A by charge over each swing,
    /// with the drive, slew and load that `jostle char` uses.
    pub fn inverter_capacitance(&self) -> Result<(f64, f64)> {
        let cell = char::cell::named(INVERTER, &self.corner)?;
        let bench = char::bench(&cell.subckt, &self.corner, &self.run_root)?;
        let sides = BTreeMap::new();
        let loads = grid::load_index(cell.largest_load)?;
        let probe = measure::Request::probe("A", "Y", &sides, false, &grid::SLEW_INDEX, &loads, 0.0, format!("{INVERTER} A to Y"));
        let drive = bench.drives(&[probe], &format!("{INVERTER} drive"))?[0];
        let job = bench.pincap_deck("A", "Y", &sides, &drive, char::PINCAP_SLEW, loads[0], &[0.0])?;
        self.run(job, |stdout| Ok(bench.pincap_results(stdout, 1)?[0]))
    }

    /// The output edge deck of a cell at a load and a shift of every pMOS.
    pub fn edges_deck(&self, bench: &measure::Bench, fanin: usize, load: f64, shift: f64) -> Result<measure::Job> {
        let h = &self.header;
        let vdd = self.corner.vdd;
        let ramp = EDGE_SLEW * measure::ramp_per_slew(h)?;
        let window = WINDOW_FIXED + WINDOW_PER_FARAD * load;
        let tclock = 0.1e-9;
        let tinput = tclock + ramp + 0.2e-9;
        let tprecharge = tinput + window;
        let end = tprecharge + window;
        let node = |port: &String| match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            _ => port.clone(),
        };
        let sides: Vec<String> = inputs(fanin).iter().skip(1).map(|input| format!("vside_{input} {input} 0 0")).collect();
        let shifts: Vec<String> = bench.shift_parameters.iter().map(|name| format!("{name}={shift}")).collect();
        let values = BTreeMap::from([
            ("cell", bench.cell.clone()),
            ("models", self.models.clone()),
            ("netlist", bench.netlist.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{vdd}")),
            ("ramp", format!("{ramp:e}")),
            ("tclock", format!("{tclock:e}")),
            ("tinput", format!("{tinput:e}")),
            ("tprecharge", format!("{tprecharge:e}")),
            ("end", format!("{end:e}")),
            ("stop", format!("{:e}", end + 1e-12)),
            ("step", format!("{EDGE_STEP:e}")),
            ("load", format!("{load:e}")),
            ("sides", sides.join("\n")),
            ("ports", bench.ports.iter().map(node).collect::<Vec<_>>().join(" ")),
            ("shifts", shifts.join(" ")),
            ("rise_low", format!("{:.4}", h.slew_lower_rise * vdd)),
            ("rise_high", format!("{:.4}", h.slew_upper_rise * vdd)),
            ("fall_high", format!("{:.4}", h.slew_upper_fall * vdd)),
            ("fall_low", format!("{:.4}", h.slew_lower_fall * vdd)),
        ]);
        let text = deck::fill(EDGES_TEMPLATE, &values)?;
        Ok(measure::Job { text, points: 1, label: format!("{} output edges at {:.5} pF, {:.1} mV", bench.cell, load * 1e12, shift * 1e3) })
    }

    /// Read the slews of an edge deck. OUT must stay low until IN0 rises and
    /// reach each rail before the next edge, or the run is an error.
    pub fn edges_results(&self, stdout: &str) -> Result<Slews> {
        let found = run::measures(stdout, "jd_")?;
        let get = |name: &str| found.get(name).copied().with_context(|| format!("{name} missing from the ngspice output"));
        let vdd = self.corner.vdd;
        let limit = measure::SETTLED * vdd;
        let (held, evaluated, precharged) = (get("jd_held")?, get("jd_evaluated")?, get("jd_precharged")?);
        if held.abs() > limit {
            bail!("OUT is at {held:.3} V before IN0 rises, so CLK alone evaluated the cell");
        }
        if (evaluated - vdd).abs() > limit || precharged.abs() > limit {
            bail!("OUT did not settle ({evaluated:.3} V at the end of evaluation, {precharged:.3} V at the end of precharge)");
        }
        let slews = Slews { rise: get("jd_rise")?, fall: get("jd_fall")? };
        if !(slews.rise > 0.0 && slews.fall > 0.0) {
            bail!("unphysical slews ({:e} s, {:e} s)", slews.rise, slews.fall);
        }
        Ok(slews)
    }

    pub fn slews(&self, bench: &measure::Bench, fanin: usize, load: f64, shift: f64) -> Result<Slews> {
        self.run(self.edges_deck(bench, fanin, load, shift)?, |stdout| self.edges_results(stdout))
    }

    /// Bisect the load until the slower output edge reaches the header's
    /// default_max_transition with every pMOS shifted by `shift`.
    pub fn max_capacitance(&self, fanin: usize, keeper: Size, shift: f64) -> Result<(Found, Slews, Edge)> {
        let limit = self.header.default_max_transition.with_context(|| format!("the {} header has no default_max_transition", self.corner.header))?;
        let subckt = netlist::parse(&subckt_text(fanin, keeper), "domino")?.remove(0);
        let bench = char::bench(&subckt, &self.corner, &self.run_root)?;
        let found = bisect(
            |load| {
                let slews = self.slews(&bench, fanin, load, shift)?;
                let (edge, slew) = slews.slower()?;
                eprintln!("load {:.5} pF: rise {:.4} ns, fall {:.4} ns, slower {edge}", load * 1e12, slews.rise * 1e9, slews.fall * 1e9);
                Ok(slew)
            },
            LOAD_BRACKET,
            limit,
            TOLERANCE,
            MAX_STEPS,
        )
        .context("max_capacitance")?;

        // measure again at the load as written
        let load = written_capacitance(found.x)? * 1e-12;
        let slews = self.slews(&bench, fanin, load, shift)?;
        let (edge, slew) = slews.slower()?;
        Ok((Found { x: load, value: slew, evaluations: found.evaluations + 1 }, slews, edge))
    }
}

/// Read the currents of a current deck; both must flow into the device.
pub fn currents_results(stdout: &str) -> Result<Currents> {
    let found = run::measures(stdout, "jc_")?;
    let get = |name: &str| found.get(name).copied().with_context(|| format!("{name} missing from the ngspice output"));
    let currents = Currents { path: get("jc_path")?, keeper: get("jc_keeper")? };
    if !(currents.path > 0.0 && currents.keeper > 0.0) {
        bail!("a current flows the wrong way or not at all ({:e} A, {:e} A)", currents.path, currents.keeper);
    }
    Ok(currents)
}

/// max_capacitance as the fact line holds it (pF).
pub fn written_capacitance(load: f64) -> Result<f64> {
    let text = format!("{:.6}", load * 1e12);
    text.parse().with_context(|| format!("cannot read back {text}"))
}

/// Size the domino OR of `fanin` inputs at tt: keeper length, inverter load and max_capacitance.
pub fn size(fanin: usize, shift: f64, run_root: &Path) -> Result<Sizing> {
    check_fanin(fanin)?;
    let sizer = Sizer::new(run_root)?;

    eprintln!("{}: keeper", cell_name(fanin));
    let keeper = sizer.keeper()?;
    check_devices(fanin, keeper.size)?;

    eprintln!("{}: input capacitance of {INVERTER} A", cell_name(fanin));
    let inverter = sizer.inverter_capacitance()?;

    eprintln!("{}: max_capacitance at {:.0} mV", cell_name(fanin), shift * 1e3);
    let (load, slews, edge) = sizer.max_capacitance(fanin, keeper.size, shift)?;
    let max_transition = sizer.header.default_max_transition.context("no default_max_transition")?;
    if (load.value / max_transition - 1.0).abs() > TOLERANCE {
        bail!("max_capacitance as written, {:.6} pF, gives a slew of {:.4} ns", load.x * 1e12, load.value * 1e9);
    }

    Ok(Sizing {
        fanin,
        keeper,
        inverter,
        max_transition,
        shift,
        max_capacitance: load.x,
        load_evaluations: load.evaluations,
        slews,
        edge,
    })
}

/// The netlist file of a sized cell: its header comment, fact lines and subcircuit.
pub fn netlist_file(sizing: &Sizing, command: &str) -> String {
    let fanin = sizing.fanin;
    let name = cell_name(fanin);
    let percent = |value: f64| value * 100.0;
    let keeper = &sizing.keeper;
    let width = match keeper.width_runs {
        0 => "W is the typical width".to_string(),
        runs => format!("W was searched on the grid in {runs} runs"),
    };
    let mut lines = vec![
        format!("* {name}: footed domino OR of {fanin} inputs, sized by the typical rules of the domino paper (section 2)"),
        "* Generated file, do not edit.".to_string(),
        format!("* Generated by: {command}"),
        "*".to_string(),
        format!("* Devices are {NMOS} and {PMOS} at L = {LENGTH} um, except the keeper."),
        "* Measured at tt, 25 C, 1.8 V in ngspice:".to_string(),
        format!("*   input path current (one pull-down over the foot, gates and dynamic node at VDD): {:.3} uA", keeper.currents.path * 1e6),
        format!("*   keeper saturation current at |Vgs| = |Vds| = VDD: {:.3} uA", keeper.currents.keeper * 1e6),
        format!(
            "*   keeper W {} um and L {} um on the {GRID_NM} nm grid, current ratio reached {:.4}% against a target of {:.0}% within {:.1}%",
            keeper.size.width,
            keeper.size.length,
            percent(keeper.currents.ratio()),
            percent(KEEPER_RATIO),
            percent(TOLERANCE)
        ),
        format!("*     (L is the grid value nearest the {:.6} um that bisection found in {} runs, and {width})", keeper.bisected, keeper.length_runs),
        format!("*   input capacitance of {INVERTER} pin A, the load that the sizing rules and audit use (char sweeps its own load index): rise {:.4} fF, fall {:.4} fF", sizing.inverter.0 * 1e15, sizing.inverter.1 * 1e15),
        format!("*     (charge over each swing at {:.2} ns slew and 0.5 fF load)", char::PINCAP_SLEW * 1e9),
        format!(
            "*   max_capacitance {:.6} pF, set by the {}, whose slew reaches default_max_transition {:.4} ns",
            sizing.max_capacitance * 1e12,
            sizing.edge,
            sizing.max_transition * 1e9
        ),
        format!(
            "*     with every pMOS shifted by {:.0} mV ({} runs); there OUT rise {:.4} ns and OUT fall {:.4} ns at {:.2} ns input slew",
            sizing.shift * 1e3,
            sizing.load_evaluations,
            sizing.slews.rise * 1e9,
            sizing.slews.fall * 1e9,
            EDGE_SLEW * 1e9
        ),
        format!("* Area: {}.", area_rule()),
        "*".to_string(),
        format!("* {} pin CLK input", char::cell::MARK),
    ];
    for input in inputs(fanin) {
        lines.push(format!("* {} pin {input} input", char::cell::MARK));
    }
    lines.push(format!("* {} pin OUT output function \"{}\"", char::cell::MARK, function(fanin)));
    lines.push(format!("* {} area {:.4}", char::cell::MARK, area(fanin, keeper.size)));
    lines.push(format!("* {} max_capacitance {:.6}", char::cell::MARK, sizing.max_capacitance * 1e12));
    lines.push(format!("* {} precharge \"!CLK\"", char::cell::MARK));
    lines.push(String::new());
    lines.join("\n") + "\n" + &subckt_text(fanin, keeper.size)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::age;

    const KEEPER: Size = Size { width: KEEPER_WIDTH, length: 0.33 };
    const HALF_MICRON: Size = Size { width: KEEPER_WIDTH, length: 0.5 };

    #[test]
    fn lengths_are_written_as_the_kit_writes_them() {
        for (micrometres, text) in [(0.65, "650000u"), (0.15, "150000u"), (1.0, "1e+06u"), (2.6, "2.6e+06u"), (0.329297, "329297u"), (1.2345678, "1.23457e+06u"), (12.5, "1.25e+07u")] {
            assert_eq!(kit_units(micrometres), text, "{micrometres} um");
        }

        // every width and length of the kit cells reads back to its own text
        let kit = std::fs::read_to_string(kit::cell_netlists().unwrap()).unwrap();
        let mut sizes: Vec<&str> = kit.split_whitespace().filter_map(|word| word.strip_prefix("w=").or_else(|| word.strip_prefix("l="))).collect();
        sizes.sort();
        sizes.dedup();
        println!("{} distinct sizes in the kit netlists", sizes.len());
        assert!(sizes.len() > 20);
        for text in sizes {
            let micrometres: f64 = text.strip_suffix('u').unwrap().parse::<f64>().unwrap() * 1e-6;
            assert_eq!(kit_units(micrometres), text);
        }
    }

    #[test]
    fn netlist_reads_back_flat_with_every_pmos_aged() {
        for fanin in [1, 3, 16] {
            let text = subckt_text(fanin, KEEPER);
            let subckt = netlist::parse(&text, "domino").unwrap().remove(0);
            netlist::check_flat(&subckt, "domino").unwrap();
            assert_eq!(subckt.name, cell_name(fanin));
            assert_eq!(subckt.ports, ports(fanin));
            assert_eq!(subckt.devices.len(), fanin + 5);
            assert_eq!(age::shift_parameters(&subckt), ["dvth_xprecharge", "dvth_xkeeper", "dvth_xout_p"]);
        }
        let text = subckt_text(2, KEEPER);
        println!("{text}");
        assert!(text.contains("Xkeeper dynamic OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=330000u\n"));
        assert!(text.contains("Xpull1 dynamic IN1 foot VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"));
        assert!(text.contains("Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=780000u l=150000u\n"));
        assert_eq!(function(3), "CLK&(IN0|IN1|IN2)");
    }

    #[test]
    fn lengths_just_off_the_grid_round_to_the_nearest() {
        let cases = [(0.3274, 0.325), (0.3276, 0.33), (0.329297, 0.33), (0.3324, 0.33), (0.3326, 0.335), (0.33, 0.33), (0.15, 0.15), (1.0, 1.0), (1.0024, 1.0), (1.0026, 1.005)];
        for (length, nearest) in cases {
            println!("{length} um goes to {} um", snap(length).unwrap());
            assert_eq!(snap(length).unwrap(), nearest, "{length} um");
            assert_eq!(kit_units(snap(length).unwrap()), kit_units(nearest));
        }

        // nothing to round
        for broken in [f64::NAN, f64::INFINITY, 0.0, -0.33, 0.0024] {
            assert!(snap(broken).is_err(), "{broken}");
        }
    }

    #[test]
    fn every_typical_size_is_on_the_grid_and_one_picometre_off_is_not() {
        for fanin in [1, 4, 8, 16] {
            check_devices(fanin, KEEPER).unwrap();
        }
        for size in [0.33, 0.325, 1.005, 2.6] {
            check_grid(size, "size").unwrap();
        }
        for size in [0.329297, 0.330001, 0.329999, 1.00001, 0.0] {
            let message = check_grid(size, "size").unwrap_err().to_string();
            println!("{message}");
            assert!(message.ends_with("is off the 5 nm grid"), "{message}");
        }
        let message = check_devices(4, Size { width: KEEPER_WIDTH, length: 0.329297 }).unwrap_err().to_string();
        assert_eq!(message, "Xkeeper L 329297u is off the 5 nm grid");
        let message = check_devices(4, Size { width: 0.4225, length: 0.33 }).unwrap_err().to_string();
        assert_eq!(message, "Xkeeper W 422500u is off the 5 nm grid");
    }

    #[test]
    fn grid_search_takes_the_nearer_neighbour_either_way() {
        // rising and falling functions, the target nearer the lower and then the upper neighbour
        type Model = fn(f64) -> f64;
        let cases: [(Model, f64, f64); 4] = [(|w| w, 0.5012, 0.5), (|w| w, 0.5038, 0.505), (|w| 1.0 / w, 1.0 / 0.5012, 0.5), (|w| 1.0 / w, 1.0 / 0.5038, 0.505)];
        for (f, target, nearest) in cases {
            let found = search_grid(|w| Ok(f(w)), KEEPER_WIDTH_BRACKET, target).unwrap();
            println!("target {target}: {} um after {} evaluations", found.x, found.evaluations);
            assert_eq!((found.x, found.value), (nearest, f(nearest)));
            assert!(found.evaluations <= 9, "{} evaluations for 116 steps", found.evaluations);
        }

        // a target beyond either end gives that end
        assert_eq!(search_grid(Ok, KEEPER_WIDTH_BRACKET, 0.3).unwrap().x, 0.42);
        assert_eq!(search_grid(Ok, KEEPER_WIDTH_BRACKET, 1.2).unwrap().x, 1.0);
        assert_eq!(search_grid(Ok, KEEPER_WIDTH_BRACKET, 0.3).unwrap().evaluations, 2);

        // halfway between two neighbours the smaller size is taken
        assert_eq!(search_grid(|w| Ok((w * 1e3).round()), (0.42, 0.425), 422.5).unwrap().x, 0.42);
    }

    #[test]
    fn a_failed_or_garbled_grid_search_stops() {
        let mut calls = 0;
        let failed = search_grid(
            |w| {
                calls += 1;
                if calls == 3 { bail!("ngspice failed") } else { Ok(w) }
            },
            KEEPER_WIDTH_BRACKET,
            0.6,
        );
        assert_eq!(failed.unwrap_err().to_string(), "ngspice failed");
        assert!(search_grid(|w| Ok(if w > 0.7 { f64::NAN } else { w }), KEEPER_WIDTH_BRACKET, 0.6).is_err());
        for bracket in [(0.42, 0.42), (0.5, 0.42), (0.4225, 1.0), (0.42, f64::NAN)] {
            assert!(search_grid(Ok, bracket, 0.6).is_err(), "{bracket:?}");
        }
        assert!(search_grid(Ok, KEEPER_WIDTH_BRACKET, 0.0).is_err());
    }

    /// A keeper whose ratio at the typical width and L = 0.33 um is `at_typical`
    /// times the target and grows with the width; the sizes asked for are kept.
    fn model_keeper(at_typical: f64, asked: &mut Vec<Size>) -> impl FnMut(Size) -> Result<Currents> + '_ {
        move |size| {
            asked.push(size);
            let ratio = KEEPER_RATIO * at_typical * size.width / KEEPER_WIDTH * 0.33 / size.length;
            Ok(Currents { path: 200e-6, keeper: 200e-6 * ratio })
        }
    }

    fn bisected(length: f64) -> Found {
        Found { x: length, value: KEEPER_RATIO, evaluations: 10 }
    }

    #[test]
    fn the_width_is_searched_only_when_the_grid_length_misses() {
        // just inside, below and above the target: the typical width stays
        for at_typical in [0.9951, 1.0049] {
            let mut asked = Vec::new();
            let keeper = grid_keeper(&bisected(0.329297), model_keeper(at_typical, &mut asked)).unwrap();
            println!("{at_typical}: W {} um, L {} um, ratio {:.5}", keeper.size.width, keeper.size.length, keeper.currents.ratio());
            assert_eq!(asked, [Size { width: 0.42, length: 0.33 }]);
            assert_eq!((keeper.size, keeper.bisected, keeper.length_runs, keeper.width_runs), (asked[0], 0.329297, 10, 0));
        }

        // just outside below: in this model one width step is 1.2%, so 0.42 um and 0.425 um both miss
        let mut asked = Vec::new();
        let message = grid_keeper(&bisected(0.3276), model_keeper(0.9949, &mut asked)).unwrap_err().to_string();
        println!("{message}");
        assert_eq!(message, "no keeper width from 0.42 to 1 um on the 5 nm grid at L 0.33 um gives a current ratio within 0.5% of 15%; the nearest is 14.9235% at W 0.42 um");
        assert!(asked.len() > 2 && asked.iter().all(|size| size.length == 0.33));
        assert!(asked.contains(&Size { width: 0.425, length: 0.33 }));

        // just outside above: the width cannot shrink below the narrowest bin
        let mut asked = Vec::new();
        let message = grid_keeper(&bisected(0.3276), model_keeper(1.0051, &mut asked)).unwrap_err().to_string();
        println!("{message}");
        assert!(message.ends_with("the nearest is 15.0765% at W 0.42 um"), "{message}");
        assert_eq!(asked.len(), 3);

        // further below: 0.425 um reaches the target, measured again there
        let mut asked = Vec::new();
        let keeper = grid_keeper(&bisected(0.3301), model_keeper(0.99, &mut asked)).unwrap();
        println!("0.99: W {} um after {} runs, ratio {:.5}", keeper.size.width, keeper.width_runs, keeper.currents.ratio());
        assert_eq!(keeper.size, Size { width: 0.425, length: 0.33 });
        assert!(keeper_within(keeper.currents.ratio()));
        assert_eq!(asked.last(), Some(&keeper.size));
        assert_eq!(keeper.width_runs, asked.len() - 1);
    }

    #[test]
    fn a_missing_or_garbled_keeper_measurement_fails() {
        let mut asked = Vec::new();
        assert!(grid_keeper(&bisected(f64::NAN), model_keeper(1.0, &mut asked)).is_err());
        assert!(asked.is_empty());
        assert!(grid_keeper(&bisected(0.33), |_| bail!("jc_keeper missing from the ngspice output")).is_err());
        let garbled = grid_keeper(&bisected(0.33), |_| Ok(Currents { path: 200e-6, keeper: f64::NAN }));
        assert!(garbled.unwrap_err().to_string().contains("keeper width"));
    }

    #[test]
    fn widths_follow_the_typical_rules() {
        assert!((FOOT_WIDTH - 1.2 * PULL_WIDTH).abs() < 1e-12);
        assert!((OUT_P_WIDTH - 4.0 * OUT_N_WIDTH).abs() < 1e-12);
    }

    #[test]
    fn area_by_hand() {
        // one input: precharge, keeper, pull-down, foot, inverter nMOS and pMOS
        let by_hand = 2.0 * 1.15 + 1.42 * 1.5 + 1.65 * 1.15 + 1.78 * 1.15 + 1.65 * 1.15 + 3.6 * 1.15;
        assert!((area(1, HALF_MICRON) - by_hand).abs() < 1e-9, "{} against {by_hand}", area(1, HALF_MICRON));
        assert!((area(4, HALF_MICRON) - area(1, HALF_MICRON) - 3.0 * 1.65 * 1.15).abs() < 1e-9);
    }

    #[test]
    fn fanin_just_past_each_limit_fails() {
        assert!(check_fanin(1).is_ok() && check_fanin(16).is_ok());
        for fanin in [0, 17] {
            let message = check_fanin(fanin).unwrap_err().to_string();
            assert_eq!(message, format!("--fanin {fanin} is outside 1 to 16"));
        }
    }

    #[test]
    fn the_slower_edge_wins_in_either_order() {
        let cases = [
            ([(Edge::Rise, 1.2e-9), (Edge::Fall, 1.5e-9)], Edge::Fall, 1.5e-9),
            ([(Edge::Fall, 1.5e-9), (Edge::Rise, 1.2e-9)], Edge::Fall, 1.5e-9),
            ([(Edge::Rise, 1.5e-9), (Edge::Fall, 1.4e-9)], Edge::Rise, 1.5e-9),
            ([(Edge::Fall, 1.4e-9), (Edge::Rise, 1.5e-9)], Edge::Rise, 1.5e-9),
        ];
        for (edges, edge, slew) in cases {
            assert_eq!(slower(&edges).unwrap(), (edge, slew), "{edges:?}");
        }
        assert_eq!(Slews { rise: 1.5006e-9, fall: 1.4334e-9 }.slower().unwrap().0, Edge::Rise);
        assert_eq!(Slews { rise: 1.4334e-9, fall: 1.5006e-9 }.slower().unwrap().0, Edge::Fall);

        // no edge, or a slew that is no positive number
        assert!(slower(&[]).is_err());
        for broken in [f64::NAN, f64::INFINITY, 0.0, -1e-9] {
            assert!(slower(&[(Edge::Rise, 1e-9), (Edge::Fall, broken)]).is_err(), "{broken}");
            assert!(slower(&[(Edge::Fall, broken), (Edge::Rise, 1e-9)]).is_err(), "{broken}");
        }
    }

    #[test]
    fn bisection_finds_a_monotonic_target_either_way() {
        // rising and falling functions
        let rising = bisect(|x| Ok(x * x), (0.0, 3.0), 2.0, TOLERANCE, MAX_STEPS).unwrap();
        println!("x^2 = 2 at {} after {} evaluations", rising.x, rising.evaluations);
        assert!((rising.value / 2.0 - 1.0).abs() <= TOLERANCE);
        assert!((rising.x - 2f64.sqrt()).abs() < 0.01);
        let falling = bisect(|x| Ok(1.0 / x), (0.15, 1.0), 1.0 / 0.33, TOLERANCE, MAX_STEPS).unwrap();
        println!("1/x = 1/0.33 at {} after {} evaluations", falling.x, falling.evaluations);
        assert!((falling.x - 0.33).abs() < 0.33 * 0.006);

        // an end within the tolerance is taken as it is
        assert_eq!(bisect(Ok, (1.0, 2.0), 1.004, TOLERANCE, MAX_STEPS).unwrap().x, 1.0);
    }

    #[test]
    fn a_target_outside_the_bracket_fails() {
        for target in [0.5, 3.0] {
            let message = bisect(Ok, (1.0, 2.0), target, TOLERANCE, MAX_STEPS).unwrap_err().to_string();
            println!("{message}");
            assert!(message.contains("lies outside"), "{message}");
        }
        for target in [0.5, 3.0] {
            assert!(bisect(|x| Ok(3.0 - x), (1.0, 2.0), target, TOLERANCE, MAX_STEPS).is_err());
        }
    }

    #[test]
    fn tolerance_just_inside_passes_and_just_past_fails() {
        // a step that never comes closer than `near` to the target
        let step = |near: f64| move |x: f64| Ok(if x < 0.25 { 2.0 } else if x < 0.5 { near } else { 0.5 });
        for near in [1.0049, 0.9951] {
            let found = bisect(step(near), (0.0, 1.0), 1.0, TOLERANCE, MAX_STEPS).unwrap();
            assert_eq!((found.x, found.value, found.evaluations), (0.25, near, 4));
        }
        for near in [1.0051, 0.9949] {
            let message = bisect(step(near), (0.0, 1.0), 1.0, TOLERANCE, MAX_STEPS).unwrap_err().to_string();
            println!("{message}");
            assert!(message.contains("after 40 halvings"), "{message}");
        }
    }

    #[test]
    fn a_failed_or_garbled_evaluation_stops_the_search() {
        let mut calls = 0;
        let failed = bisect(
            |x| {
                calls += 1;
                if calls == 3 { bail!("ngspice failed") } else { Ok(x) }
            },
            (0.0, 1.0),
            0.3,
            TOLERANCE,
            MAX_STEPS,
        );
        assert_eq!(failed.unwrap_err().to_string(), "ngspice failed");
        assert!(bisect(|x| Ok(if x > 0.7 { f64::NAN } else { x }), (0.0, 1.0), 0.3, TOLERANCE, MAX_STEPS).is_err());
        assert!(bisect(Ok, (1.0, 1.0), 1.0, TOLERANCE, MAX_STEPS).is_err());
        assert!(bisect(Ok, (0.0, 1.0), 0.0, TOLERANCE, MAX_STEPS).is_err());
    }

    #[test]
    fn currents_read_or_fail() {
        let good = "jc_path = 1.948620e-04\njc_keeper = 2.916200e-05\n";
        let currents = currents_results(good).unwrap();
        assert!((currents.ratio() - 2.9162e-5 / 1.94862e-4).abs() < 1e-12);
        assert!(currents_results("jc_path = 1.948620e-04\n").is_err());
        assert!(currents_results(&good.replace("2.916200e-05", "-2.916200e-05")).is_err());
        assert!(currents_results(&good.replace("2.916200e-05", "garbled")).is_err());
    }

    fn sizer() -> Sizer {
        let corner = kit::corner("tt").unwrap();
        let header = header::read_header(&kit::liberty(&corner.header).unwrap()).unwrap();
        Sizer { corner, header, models: String::new(), model_key: String::new(), run_root: PathBuf::from("unused") }
    }

    fn edges(held: f64, evaluated: f64, precharged: f64) -> String {
        format!("jd_rise = 1.5e-09 targ= 3e-09 trig= 1.5e-09\njd_fall = 1.4e-09\njd_held = {held}\njd_evaluated = {evaluated}\njd_precharged = {precharged}\n")
    }

    #[test]
    fn edges_must_hold_and_settle() {
        let sizer = sizer();
        assert_eq!(sizer.edges_results(&edges(0.0, 1.8, 0.0)).unwrap(), Slews { rise: 1.5e-9, fall: 1.4e-9 });

        // one percent of the supply, just inside and just past
        assert!(sizer.edges_results(&edges(0.0179, 1.7821, 0.0179)).is_ok());
        let message = sizer.edges_results(&edges(0.0181, 1.8, 0.0)).unwrap_err().to_string();
        assert!(message.contains("CLK alone evaluated"), "{message}");
        for (evaluated, precharged) in [(1.7819, 0.0), (1.8, 0.0181)] {
            let message = sizer.edges_results(&edges(0.0, evaluated, precharged)).unwrap_err().to_string();
            assert!(message.contains("did not settle"), "{message}");
        }

        // missing and garbled measurements
        let text = edges(0.0, 1.8, 0.0);
        assert!(sizer.edges_results(&text.replace("jd_fall = 1.4e-09\n", "")).is_err());
        assert!(sizer.edges_results(&text.replace("jd_fall = 1.4e-09", "jd_fall = failed")).is_err());
        assert!(sizer.edges_results(&text.replace("jd_fall = 1.4e-09", "jd_fall = -1.4e-09")).is_err());
    }

    #[test]
    fn edge_deck_starts_precharged_and_shifts_every_pmos() {
        let sizer = sizer();
        let subckt = netlist::parse(&subckt_text(3, KEEPER), "domino").unwrap().remove(0);
        let bench = char::bench(&subckt, &sizer.corner, Path::new("unused")).unwrap();
        let job = sizer.edges_deck(&bench, 3, 0.2e-12, 0.08).unwrap();
        println!("{}", job.text.lines().filter(|line| !line.starts_with(".include")).collect::<Vec<_>>().join("\n"));
        assert!(job.text.starts_with("* jostle domino output edges: domino_or3"));
        assert!(job.text.contains("xdut CLK IN0 IN1 IN2 OUT vpwr vgnd vpwr vgnd domino_or3 dvth_xprecharge=0.08 dvth_xkeeper=0.08 dvth_xout_p=0.08\n"));
        assert!(job.text.contains("vside_IN1 IN1 0 0\nvside_IN2 IN2 0 0\n"));
        assert!(job.text.contains(".nodeset v(xdut.dynamic)=1.8 v(OUT)=0\n"));
        assert!(job.text.contains("trig v(OUT) val=0.3600 rise=1 targ v(OUT) val=1.4400 rise=1"));
        assert!(job.text.contains("trig v(OUT) val=1.4400 fall=1 targ v(OUT) val=0.3600 fall=1"));
    }
}
