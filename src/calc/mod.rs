// Aged delay calculation of a mapped design

pub mod activity;
pub mod compare;
pub mod delay;
pub mod library;
pub mod path;
pub mod report;
pub mod sdf;
pub mod vcd;
pub mod verilog;

use crate::char::stress::{self, StressFile};
use crate::{nbti, output};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// How each instance gets its shift.
pub enum Ageing {
    /// every instance at one shift (V)
    Fixed(f64),
    /// from a VCD over a stress time (s)
    Activity { vcd: PathBuf, seconds: f64, scope: Option<String>, window: activity::Window },
}

pub struct Options {
    pub netlist: PathBuf,
    pub libs: PathBuf,
    pub corner: String,
    pub ageing: Ageing,
    pub settings: delay::Settings,
    pub reports: PathBuf,
    pub arcs: Option<PathBuf>,
    pub sdf: Option<PathBuf>,
}

/// What calc found, with the reports as written.
pub struct Outcome {
    pub design: delay::Design,
    pub corner: library::Corner,
    pub shifts: Vec<f64>,
    pub timing: delay::Timing,
    pub activity: Option<activity::Activity>,
    pub dvth: Vec<Vec<f64>>,
    pub instance_report: String,
    pub path_report: String,
    pub summary: String,
}

/// Parse a value with an optional SPICE scale suffix (f, p, n, u, m), naming the option on failure.
pub fn scaled(option: &str, text: &str) -> Result<f64> {
    let text = text.trim();
    let (number, scale) = match text.char_indices().last() {
        Some((at, 'f')) => (&text[..at], 1e-15),
        Some((at, 'p')) => (&text[..at], 1e-12),
        Some((at, 'n')) => (&text[..at], 1e-9),
        Some((at, 'u')) => (&text[..at], 1e-6),
        Some((at, 'm')) => (&text[..at], 1e-3),
        _ => (text, 1.0),
    };
    let value = nbti::number(option, number).with_context(|| format!("{option} needs a number with an optional suffix f, p, n, u or m, got {text:?}"))?;
    if value < 0.0 {
        bail!("{option} must not be negative, got {text:?}");
    }
    Ok(value * scale)
}

/// How the instances age: one shift for all, or the activity of a VCD over a lifetime.
#[allow(clippy::too_many_arguments)]
pub fn ageing(shift: Option<String>, activity: Option<PathBuf>, years: Option<String>, t: Option<String>, scope: Option<String>, x_limit: &str, from: Option<String>) -> Result<Ageing> {
    match (shift, activity) {
        (Some(shift), _) => Ok(Ageing::Fixed(nbti::number("--shift", &shift)?)),
        (None, Some(vcd)) => {
            let seconds = match (years, t) {
                (Some(years), None) => nbti::years_to_seconds(nbti::number("--years", &years)?)?,
                (None, Some(t)) => nbti::number("--t", &t)?,
                _ => bail!("give the lifetime with --years or --t"),
            };
            if seconds < 0.0 {
                bail!("the lifetime must not be negative");
            }
            let window = activity::Window { x_limit: scaled("--x-limit", x_limit)?, from: from.map(|text| scaled("--from", &text)).transpose()? };
            Ok(Ageing::Activity { vcd, seconds, scope, window })
        }
        (None, None) => bail!("give --activity with --years or --t, or every instance one --shift"),
    }
}

/// Paths of the instance and path reports of a design.
pub fn report_paths(folder: &Path, module: &str) -> (PathBuf, PathBuf) {
    (folder.join(format!("{module}_instances.txt")), folder.join(format!("{module}_paths.txt")))
}

/// Read, derive the shifts, time, and write the reports and the SDF. Nothing
/// is written unless every step succeeds.
pub fn run(options: &Options) -> Result<Outcome> {
    let netlist = verilog::read(&options.netlist)?;
    let corner = library::read_corner(&options.libs, &options.corner)?;
    let design = delay::build(&netlist, &corner)?;
    let (instance_path, path_path) = report_paths(&options.reports, &design.module);
    for path in [&instance_path, &path_path].into_iter().chain(options.arcs.as_ref()).chain(options.sdf.as_ref()) {
        output::check_file(path)?;
    }
    let largest = corner.shifts[corner.shifts.len() - 1];

    // shift of every instance
    let (shifts, found, dvth, head) = match &options.ageing {
        Ageing::Fixed(shift) => {
            if *shift > largest + 1e-12 {
                bail!("--shift {:.2} mV lies above the largest characterised shift of {:.0} mV", shift * 1e3, largest * 1e3);
            }
            (vec![*shift; design.instances.len()], None, Vec::new(), format!("Every instance at {:.2} mV (--shift).", shift * 1e3))
        }
        Ageing::Activity { vcd, seconds, scope, window } => {
            let stress_path = stress::file_path(&options.libs, &options.corner);
            let table = StressFile::read(&stress_path)?;
            let dump = vcd::read(vcd)?;
            // a testbench's own scope often repeats the port names, so every net of the netlist must match
            let scope = vcd::design_scope(&dump, &netlist.nets, scope.as_deref())?;
            let found = activity::activity(&design, &dump, &scope, &table, window)?;
            eprintln!("calc: window from {:.3} ns (every relevant net 0 or 1 from {:.3} ns) to {:.3} ns, scope {scope}", found.start * 1e9, found.settled * 1e9, found.end * 1e9);
            let dvth = activity::shifts(&design, &found, *seconds, largest)?;
            let shifts: Vec<f64> = dvth.iter().map(|values| values.iter().copied().fold(0.0, f64::max)).collect();
            let worst = shifts.iter().copied().fold(0.0, f64::max);
            let head = format!("Activity over {:.3} to {:.3} ns, aged {:.4e} s ({:.3} years); instance shifts up to {:.2} mV.", found.start * 1e9, found.end * 1e9, seconds, seconds / nbti::SECONDS_PER_YEAR, worst * 1e3);
            (shifts, Some(found), dvth, head)
        }
    };

    let timing = delay::time(&design, &corner, &shifts, &options.settings)?;
    let summary = format!("{head} Input slew {:.1} ps, port load {:.2} fF, libraries of corner {} in {}.", options.settings.input_slew * 1e12, options.settings.port_load * 1e15, corner.corner, options.libs.display());
    let source = match (&found, &options.ageing) {
        (Some(activity), Ageing::Activity { seconds, .. }) => report::Source::Activity { activity, seconds: *seconds, dvth: &dvth },
        (_, Ageing::Fixed(shift)) => report::Source::Fixed(*shift),
        _ => bail!("an activity was read without a stress time"),
    };
    let instance_report = report::instances(&design, &timing, &shifts, &source, largest);
    let path_report = report::paths(&design, &corner, &timing, &summary);
    let sdf = options.sdf.as_ref().map(|_| sdf::text(&design, &corner, &timing)).transpose()?;

    // write once everything is known
    output::write(&instance_path, &instance_report)?;
    output::write(&path_path, &path_report)?;
    if let Some(path) = &options.arcs {
        output::write(path, &report::arcs(&design, &corner, &timing))?;
    }
    if let (Some(path), Some(text)) = (&options.sdf, &sdf) {
        output::write(path, text)?;
    }
    Ok(Outcome { design, corner, shifts, timing, activity: found, dvth, instance_report, path_report, summary })
}
