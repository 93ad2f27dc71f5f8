// jostle command line

use anyhow::{bail, Context, Result};
use clap::{Args, Parser, Subcommand};
use jostle::{char, domino, judged, kit, liberty, output, spice};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "jostle", version, about = "NBTI-aware characteriser and delay calculator for sky130 cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// How calc ages and loads a design, for calc and path alike
#[derive(Args)]
struct Timing {
    /// Icarus VCD of the same netlist
    #[arg(long, conflicts_with = "shift")]
    activity: Option<PathBuf>,
    /// lifetime in years
    #[arg(long, conflicts_with_all = ["t", "shift"])]
    years: Option<String>,
    /// lifetime in seconds
    #[arg(long, conflicts_with = "shift")]
    t: Option<String>,
    /// every instance at this shift in volts, with no activity
    #[arg(long)]
    shift: Option<String>,
    /// VCD scope of the design (default: the one scope whose nets match the netlist's ports)
    #[arg(long)]
    scope: Option<String>,
    /// longest x on a net that keeps its value from before (s, suffix f p n u m allowed)
    #[arg(long, default_value = "1n")]
    x_limit: String,
    /// start of the activity window (default: when every relevant net is first 0 or 1)
    #[arg(long)]
    from: Option<String>,
    /// folder of the libraries jostle_CORNER_dvNmV.lib and the stress file
    #[arg(long, default_value = "lib")]
    libs: PathBuf,
    #[arg(long, default_value = "tt")]
    corner: String,
    /// capacitance of every output port (F, suffix allowed)
    #[arg(long, default_value = "5f")]
    port_load: String,
    /// slew of every input port (s, suffix allowed)
    #[arg(long, default_value = "20p")]
    input_slew: String,
}

impl Timing {
    /// The library folder, the corner, how the instances age and the port settings.
    fn read(self) -> Result<(PathBuf, String, jostle::calc::Ageing, jostle::calc::delay::Settings)> {
        let settings = jostle::calc::delay::Settings { port_load: jostle::calc::scaled("--port-load", &self.port_load)?, input_slew: jostle::calc::scaled("--input-slew", &self.input_slew)? };
        let ageing = jostle::calc::ageing(self.shift, self.activity, self.years, self.t, self.scope, &self.x_limit, self.from)?;
        Ok((self.libs, self.corner, ageing, settings))
    }
}

#[derive(Subcommand)]
enum Command {
    /// Print the pMOS threshold shift for a stress probability and time
    Dvth {
        #[arg(long, allow_negative_numbers = true)]
        alpha: String,
        /// stress time in seconds
        #[arg(long, conflicts_with = "years", allow_negative_numbers = true)]
        t: Option<String>,
        #[arg(long, allow_negative_numbers = true)]
        years: Option<String>,
    },
    /// Write the aged netlist of every library cell at a corner, with no simulation
    Netlist {
        #[arg(long)]
        corner: String,
        /// cells to write, by name or as netlist files ending in .spice or .sp (default: every kit and own cell)
        cells: Vec<String>,
        #[arg(long, default_value = "build/netlists")]
        out: PathBuf,
    },
    /// Characterise one cell: NLDM tables at every shift, and input capacitance
    Char {
        /// cell name (a kit cell, or one in cells/NAME.spice), or a netlist file ending in .spice or .sp
        cell: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// table axes; only slew,load is supported
        #[arg(long, default_value = "slew,load")]
        grid: String,
        /// threshold shifts in volts, comma separated, starting at 0
        #[arg(long, default_value = LIBRARY_SHIFTS, allow_hyphen_values = true)]
        dvth: String,
        #[arg(long, default_value = CHAR_FOLDER)]
        char: PathBuf,
        /// parallel ngspice runs (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Write a Liberty library at one characterised shift, characterising what is missing
    Lib {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, allow_hyphen_values = true)]
        dvth: String,
        #[arg(short, long)]
        output: PathBuf,
        /// cells, comma separated (default: every cell of the library)
        #[arg(long)]
        cells: Option<String>,
        #[arg(long, default_value = CHAR_FOLDER)]
        char: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Compare the written libraries at unseen slew, load and shift points with direct aged runs
    Unseen {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// folder of the libraries jostle_CORNER_dvNNmV.lib at every shift
        #[arg(long, default_value = "lib")]
        libs: PathBuf,
        /// points per arc and edge, half of them in the cells where aged minus fresh delay bends most
        #[arg(long, default_value_t = 24)]
        count: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(short, long, default_value = "build/unseen/report.md")]
        output: PathBuf,
        /// folder of the direct runs and their cache
        #[arg(long, default_value = "build/unseen/run")]
        run: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
        /// signoff configuration, whose cells the libraries must hold
        #[arg(long, default_value = SIGNOFF_CONFIG)]
        signoff: PathBuf,
        /// pending list, whose present rows excuse a cell
        #[arg(long, default_value = PENDING_LIST)]
        pending: PathBuf,
        /// report of the fitted polynomials at the same points (default: beside the report, as NAME_fit.md)
        #[arg(long)]
        fit_report: Option<PathBuf>,
    },
    /// Time a mapped design with the aged libraries, each instance at the shift its activity gives
    Calc {
        /// Yosys-mapped structural Verilog netlist
        netlist: PathBuf,
        #[command(flatten)]
        timing: Timing,
        /// SDF 3.0 to write, with every arc's delay at the instance shifts
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// folder of the instance and path reports
        #[arg(long, default_value = "out/calc")]
        reports: PathBuf,
        /// file of every arc delay, pin arrival and output arrival, for sta-check
        #[arg(long)]
        arcs: Option<PathBuf>,
    },
    /// Simulate calc's worst path to an output in ngspice, fresh and aged, and compare it with calc
    Path {
        /// Yosys-mapped structural Verilog netlist
        netlist: PathBuf,
        /// output port at the end of the path
        #[arg(long)]
        to: String,
        /// edge of the output, rise or fall
        #[arg(long, value_parser = ["rise", "fall"])]
        edge: String,
        /// take the worst path that passes through this net
        #[arg(long)]
        through: Option<String>,
        /// hold an input port at a level, as INPUT=0 or INPUT=1; may be repeated
        #[arg(long)]
        set: Vec<String>,
        /// run the path with this input port at each level, for an input that only moves a load; may be repeated
        #[arg(long)]
        vary: Vec<String>,
        /// report to write
        #[arg(short, long)]
        output: PathBuf,
        #[command(flatten)]
        timing: Timing,
    },
    /// Check that calc agrees with OpenSTA's delay calculation within 0.5 ps or 0.1%, or with OpenSTA's reading of calc's SDF within 0.5 ps
    StaCheck {
        /// figures written by `jostle calc --arcs`
        calc: PathBuf,
        /// output of sta/calc_paths.tcl on the same netlist and library, or of sta/calc_sdf.tcl with --sdf
        sta: PathBuf,
        /// the OpenSTA output is of sta/calc_sdf.tcl, timed with the SDF of the same calc run; slews are not compared
        #[arg(long)]
        sdf: bool,
    },
    /// Check that the fits of a rebuilt sample equal the committed ones, table by table
    SameFit {
        /// fit file written from the fresh runs
        built: PathBuf,
        /// committed fit file
        committed: PathBuf,
    },
    /// Check that the stress tables of a rebuilt sample equal the committed ones, cell by cell
    SameStress {
        /// stress file written from the fresh runs
        built: PathBuf,
        /// committed stress file
        committed: PathBuf,
    },
    /// Fit one set of Eq. 3 and 4 to nand2_1 A to Y over the slides' range, and compare it with the piecewise fit
    SingleFit {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// folder of the libraries, whose fit file gives the piecewise fit
        #[arg(long, default_value = "lib")]
        libs: PathBuf,
        #[arg(long, default_value_t = 24)]
        count: usize,
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(short, long, default_value = "build/single/report.md")]
        output: PathBuf,
        #[arg(long, default_value = "build/single/run")]
        run: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Size a footed domino OR by the typical rules and write its netlist, with no characterisation
    Size {
        /// size by the typical rules of the domino paper (section 2), the only sizing built
        #[arg(long)]
        typical: bool,
        /// number of inputs, 1 to 16
        #[arg(long)]
        fanin: usize,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Draw the error histogram of the fresh tables against the kit's, from signoff's reference CSV
    Histogram {
        /// models/reference.CORNER.csv of a signoff run
        #[arg(long)]
        reference: PathBuf,
        #[arg(short, long)]
        output: PathBuf,
    },
}

/// Shifts every library is characterised at, so that all share one index.
const LIBRARY_SHIFTS: &str = "0,0.02,0.05,0.08";

const CHAR_FOLDER: &str = "out/char";
const SIGNOFF_CONFIG: &str = "signoff/jostle.toml";
const PENDING_LIST: &str = "signoff/pending";

fn shifts(text: &str) -> Result<Vec<f64>> {
    text.split(',').map(|part| jostle::nbti::number("--dvth", part)).collect()
}

fn cell_list(text: &str) -> Result<Vec<String>> {
    let mut cells: Vec<String> = Vec::new();
    for cell in text.split(',').map(str::trim) {
        if cell.is_empty() {
            bail!("--cells {text:?} holds an empty name");
        }
        if cells.iter().any(|other| other == cell) {
            bail!("--cells names {cell} twice");
        }
        cells.push(cell.to_string());
    }
    Ok(cells)
}

/// A kit cell or `cells/NAME.spice` by name, or the subcircuit of a netlist file.
fn cell_source(given: &str, corner: &kit::Corner) -> Result<char::cell::Cell> {
    if given.ends_with(".spice") || given.ends_with(".sp") {
        return char::cell::from_file(Path::new(given), corner);
    }
    char::cell::named(given, corner)
}

fn pool(jobs: Option<usize>) -> Result<rayon::ThreadPool> {
    let mut builder = rayon::ThreadPoolBuilder::new();
    if let Some(jobs) = jobs {
        if jobs == 0 {
            bail!("--jobs must be at least 1");
        }
        builder = builder.num_threads(jobs);
    }
    Ok(builder.build()?)
}

/// Check that a characterisation can save its result and its runs.
fn check_char_folders(char_dir: &Path, corner: &str) -> Result<()> {
    output::check_folder(&char_dir.join(corner))?;
    output::check_folder(&char_dir.parent().unwrap_or(Path::new(".")).join("run"))
}

/// Characterise one cell, the `done` cells before it of `total` being finished.
fn characterise(source: &char::cell::Cell, corner: &kit::Corner, shift_list: &[f64], char_dir: &Path, (done, total): (usize, usize)) -> Result<char::CellResult> {
    let cell = source.name();
    char::measure::count_cells(done, total);
    let options = char::Options { shifts: shift_list.to_vec(), char_dir: char_dir.to_path_buf(), largest_load: None };
    let started = std::time::Instant::now();
    let result = char::characterise(source, corner, &options)?;
    eprintln!("{cell} at {}: {:.1} s", corner.name, started.elapsed().as_secs_f64());
    for arc in &result.arcs {
        for miss in &arc.misses {
            eprintln!("{cell} {} to {}: midpoint miss after {} rounds: {}", arc.related, arc.pin, arc.rounds, miss.text);
        }
    }
    Ok(result)
}

fn fresh_corner(name: &str) -> Result<kit::Corner> {
    let corner = kit::corner(name)?;
    if corner.dvth != 0.0 {
        bail!("give the fresh corner with --corner and the shift with --dvth");
    }
    Ok(corner)
}

fn main() {
    if let Err(error) = spice::run::end_children_on_signal() {
        eprintln!("jostle: {error:#}");
        std::process::exit(1);
    }
    if let Err(error) = run(Cli::parse()) {
        // the signal handler prints its own message and exits, so let it finish
        if spice::run::stopping() {
            loop {
                std::thread::park();
            }
        }
        eprintln!("jostle: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Dvth { alpha, t, years } => {
            let alpha = jostle::nbti::number("--alpha", &alpha)?;
            let seconds = match (t, years) {
                (Some(t), None) => jostle::nbti::number("--t", &t)?,
                (None, Some(years)) => jostle::nbti::years_to_seconds(jostle::nbti::number("--years", &years)?)?,
                _ => anyhow::bail!("give the stress time as --t SECONDS or --years Y"),
            };
            let shift = jostle::nbti::dvth(alpha, seconds)?;
            println!("{:.4} mV", shift * 1e3);
            Ok(())
        }
        Command::Netlist { corner, cells, out } => {
            let corner = kit::corner(&corner)?;
            let cells: Vec<String> = if cells.is_empty() { kit::KIT_CELLS.iter().chain(&kit::OWN_CELLS).map(|c| c.to_string()).collect() } else { cells };
            for path in spice::age::write_netlists(&corner, &cells, &out)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        Command::Char { cell, corner, grid, dvth, char: char_dir, jobs } => {
            if grid.replace(' ', "") != "slew,load" {
                bail!("--grid {grid:?}: only slew,load is supported");
            }
            let shift_list = char::shift_set(&shifts(&dvth)?)?;
            let pool = pool(jobs)?;
            let corner = fresh_corner(&corner)?;
            let source = cell_source(&cell, &corner)?;
            check_char_folders(&char_dir, &corner.name)?;
            let result = pool.install(|| characterise(&source, &corner, &shift_list, &char_dir, (0, 1)))?;
            println!("{}", char::result_path(&char_dir, &result.corner, &result.cell).display());
            Ok(())
        }
        Command::Unseen { corner, libs, count, seed, output, run: run_root, jobs, signoff, pending, fit_report } => {
            let fresh = fresh_corner(&corner)?;
            if count < 2 {
                bail!("the check needs at least two points per arc and edge");
            }
            let pool = pool(jobs)?;

            // read what signoff judges and what the pending list excuses
            let judged = judged::read_config(&signoff)?;
            let excused = judged::read_pending(&pending, &judged.name)?;

            // read the library of every shift, and the cells each must hold
            let mut libraries = Vec::new();
            let mut paths = Vec::new();
            let mut required = Vec::new();
            for shift in shifts(LIBRARY_SHIFTS)? {
                let millivolts = (shift * 1e3).round() as i64;
                let path = libs.join(format!("jostle_{}_dv{millivolts}mV.lib", fresh.name));
                libraries.push((shift, liberty::tables::read_library(&path)?));
                let corner_name = if millivolts == 0 { fresh.name.clone() } else { format!("{}_dv{millivolts}", fresh.name) };
                required.push(judged::required(&judged.cells, &excused, &corner_name));
                paths.push(path);
            }
            let held: Vec<(&Path, &liberty::tables::Library)> = paths.iter().map(PathBuf::as_path).zip(libraries.iter().map(|(_, library)| library)).collect();
            let included: Vec<String> = judged.files.iter().skip(1).map(|file| file.display().to_string()).collect();
            let config = if included.is_empty() { signoff.display().to_string() } else { format!("{} (with {})", signoff.display(), included.join(", ")) };
            let judged_by = format!("{config} judges and {} does not excuse", pending.display());
            char::unseen::coverage(&held, &required, &judged_by)?;

            // check every table entry against the other shifts before any point is drawn
            let library_shifts: Vec<f64> = libraries.iter().map(|(shift, _)| *shift).collect();
            let entries = char::entries::check(&held, &library_shifts)?;
            println!(
                "{} table entries lie within the bound of the quadratic through the other three shifts, the worst at {:.2} of it: {}",
                entries.checked,
                entries.worst.ratio(),
                entries.worst.place()
            );

            // the fits must cover the libraries' tables, and the pending list what they leave out
            let fit_path = char::fit::file_path(&libs, &fresh.name);
            let fits = char::fit::FitFile::read(&fit_path)?;
            if fits.shifts != library_shifts {
                bail!("{} was fitted at the shifts {:?} V, not at those of the libraries {LIBRARY_SHIFTS} V", fit_path.display(), fits.shifts);
            }
            let listed = judged::read_fit_rows(&pending, &fresh.name)?;
            char::fit::coverage(&fits, &char::unseen::held_tables(&libraries[0].1), &listed, &fit_path, &pending)?;

            // check every output before the first run
            let stem = output.file_stem().unwrap_or_default().to_string_lossy().into_owned();
            let fit_report = fit_report.unwrap_or_else(|| output.with_file_name(format!("{stem}_fit.md")));
            let charts: Vec<(&str, PathBuf)> = ["delay", "slew"].into_iter().map(|figure| (figure, output.with_file_name(format!("{stem}_{figure}.svg")))).collect();
            output::check_file(&output)?;
            output::check_file(&fit_report)?;
            for (_, path) in &charts {
                output::check_file(path)?;
            }
            output::check_folder(&run_root)?;

            let mut compared = pool.install(|| char::unseen::check(&libraries, &fresh, count, seed, &run_root))?;
            char::unseen::apply_fit(&mut compared, &fits)?;
            let mut command = format!("jostle unseen --corner {} --libs {} --count {count} --seed {seed}", fresh.name, libs.display());
            if signoff != Path::new(SIGNOFF_CONFIG) {
                command += &format!(" --signoff {}", signoff.display());
            }
            if pending != Path::new(PENDING_LIST) {
                command += &format!(" --pending {}", pending.display());
            }
            let text = char::unseen::report(&compared, &command);
            output::write(&output, &text)?;
            output::write(&fit_report, &char::unseen::fit_report(&fits, &fit_path, &compared, &command))?;
            for (figure, path) in &charts {
                let pick: fn(&char::unseen::Compared) -> f64 = if *figure == "delay" { |c| c.delay_error() / c.run_delay } else { |c| c.slew_error() / c.run_slew };
                // leave out the zero slews of disable groups, which have no share
                let errors: Vec<f64> = compared.iter().filter(|c| *figure == "delay" || c.run_slew != 0.0).map(|c| 100.0 * pick(c)).collect();
                let note = format!("Generated by {command}");
                output::write(path, &jostle::histogram::svg(&format!("Unseen points, {figure} of the tables against direct aged runs"), &note, &errors, 0.5)?)?;
            }
            print!("{text}");
            let missed = compared.iter().filter(|c| !c.misses().is_empty()).count();
            if missed > 0 {
                bail!("{missed} of {} unseen points miss their bound", compared.len());
            }
            Ok(())
        }
        Command::Calc { netlist, timing, sdf, reports, arcs } => {
            let (libs, corner, ageing, settings) = timing.read()?;
            let options = jostle::calc::Options { netlist, libs, corner, ageing, settings, reports, arcs, sdf };
            let outcome = jostle::calc::run(&options)?;
            print!("{}", outcome.path_report);
            let (instances, paths) = jostle::calc::report_paths(&options.reports, &outcome.design.module);
            println!("\nwrote {} and {}", instances.display(), paths.display());
            if let Some(path) = &options.sdf {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Path { netlist, to, edge, through, set, vary, output, timing } => {
            let (libs, corner, ageing, settings) = timing.read()?;
            let command = std::iter::once("jostle".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
            let options = jostle::calc::path::Options { netlist, libs, corner, ageing, settings, to, rise: edge == "rise", through, set: jostle::calc::path::parse_set(&set)?, vary, report: output.clone(), command };
            let outcome = jostle::calc::path::run(options)?;
            print!("{}", outcome.text);
            println!("\nwrote {}", output.display());
            if !outcome.verdict.passed() {
                bail!("calc misses the transistor-level path; the figures are in {}", output.display());
            }
            Ok(())
        }
        Command::StaCheck { calc, sta, sdf } => {
            let (agreement, bound) = if sdf {
                (jostle::calc::compare::check_sdf_files(&calc, &sta)?, "0.5 ps")
            } else {
                (jostle::calc::compare::check_files(&calc, &sta)?, "0.5 ps or 0.1%")
            };
            if sdf {
                for (key, ours, theirs) in agreement.pairs.iter().filter(|(key, _, _)| key.starts_with("output ")) {
                    println!("  {key}: calc {:.4} ps, OpenSTA {:.4} ps, {:+.4} ps", ours * 1e12, theirs * 1e12, (ours - theirs) * 1e12);
                }
            }
            if let Some((key, difference, theirs)) = &agreement.worst {
                println!("sta-check: {} figures compared, worst {:+.4} ps at {key} (OpenSTA {:.4} ps)", agreement.compared, difference * 1e12, theirs * 1e12);
            }
            if !agreement.misses.is_empty() {
                for miss in agreement.misses.iter().take(20) {
                    println!("  {miss}");
                }
                bail!("{} of the figures of {} and {} differ by more than {bound}, or stand on one side only", agreement.misses.len(), calc.display(), sta.display());
            }
            let through = if sdf { " through the SDF" } else { "" };
            println!("sta-check PASS: {} agrees with {}{through} within {bound} on every figure", calc.display(), sta.display());
            Ok(())
        }
        Command::SameFit { built, committed } => {
            let count = char::fit::same_as(&char::fit::FitFile::read(&built)?, &char::fit::FitFile::read(&committed)?, &built, &committed)?;
            println!("{count} tables of {} are fitted or left out exactly as in {}", built.display(), committed.display());
            Ok(())
        }
        Command::SameStress { built, committed } => {
            let count = char::stress::same_as(&char::stress::StressFile::read(&built)?, &char::stress::StressFile::read(&committed)?, &built, &committed)?;
            println!("{count} stress tables of {} equal those of {}", built.display(), committed.display());
            Ok(())
        }
        Command::SingleFit { corner, libs, count, seed, output, run: run_root, jobs } => {
            let fresh = fresh_corner(&corner)?;
            let pool = pool(jobs)?;
            let library_shifts = shifts(LIBRARY_SHIFTS)?;
            let pieces = char::fit::FitFile::read(&char::fit::file_path(&libs, &fresh.name))?;
            let stem = output.file_stem().unwrap_or_default().to_string_lossy().into_owned();
            let charts = [output.with_file_name(format!("{stem}_single.svg")), output.with_file_name(format!("{stem}_piecewise.svg"))];
            output::check_file(&output)?;
            for chart in &charts {
                output::check_file(chart)?;
            }
            output::check_folder(&run_root)?;
            let study = pool.install(|| char::single::study(&fresh, &library_shifts, &pieces, count, seed, &run_root))?;
            let command = format!("jostle single-fit --corner {} --libs {} --count {count} --seed {seed} -o {}", fresh.name, libs.display(), output.display());
            let names: Vec<String> = charts.iter().map(|chart| chart.file_name().unwrap_or_default().to_string_lossy().into_owned()).collect();
            let text = char::single::report(&study, &command, (&names[0], &names[1]));
            let (single, piecewise) = char::single::shared_errors(&study);
            let note = format!("Generated by {command}");
            output::write(&charts[0], &jostle::histogram::svg("Single fit of nand2_1 A to Y at unseen points inside the piecewise domain, error (%)", &note, &single, 1.0)?)?;
            output::write(&charts[1], &jostle::histogram::svg("Piecewise fit of nand2_1 A to Y at the same points, error (%)", &note, &piecewise, 1.0)?)?;
            output::write(&output, &text)?;
            print!("{text}");
            Ok(())
        }
        Command::Size { typical, fanin, output } => {
            if !typical {
                bail!("give --typical, the only sizing that jostle has");
            }
            domino::check_fanin(fanin)?;
            output::check_file(&output)?;
            let largest_shift = shifts(LIBRARY_SHIFTS)?.into_iter().fold(0.0, f64::max);
            let corner = fresh_corner("tt")?;

            // run in a scratch folder of this process, of which only a failed deck is kept
            let scratch = output::Scratch::new(std::env::temp_dir().join(format!("jostle-size-{}", std::process::id())));
            let sizing = match domino::size(fanin, largest_shift, scratch.path()) {
                Ok(sizing) => sizing,
                Err(error) => {
                    if scratch.path().join("failures").exists() {
                        scratch.keep_only("failures");
                    }
                    return Err(error);
                }
            };
            let command = format!("jostle size --typical --fanin {fanin} -o {}", output.display());
            let text = domino::netlist_file(&sizing, &command);
            char::cell::from_text(&text, &output, &corner).context("the written netlist does not read back")?;
            output::write(&output, &text)?;
            drop(scratch);
            let keeper = &sizing.keeper;
            println!("{}: keeper W {} um, L {} um, current ratio {:.2}%", output.display(), keeper.size.width, keeper.size.length, keeper.currents.ratio() * 100.0);
            Ok(())
        }
        Command::Histogram { reference, output } => {
            let errors = jostle::histogram::reference_errors(&reference)?;
            output::check_file(&output)?;
            let note = format!("Generated by jostle histogram --reference {} -o {}", reference.display(), output.display());
            let text = jostle::histogram::svg("Fresh tables against the kit's tables (plain netlists)", &note, &errors, 5.0)?;
            output::write(&output, &text)?;
            println!("{}: {} entries", output.display(), errors.len());
            Ok(())
        }
        Command::Lib { corner, dvth, output, cells: cell_argument, char: char_dir, jobs } => {
            let dvth = jostle::nbti::number("--dvth", &dvth)?;
            let fresh = fresh_corner(&corner)?;
            let library_shifts = shifts(LIBRARY_SHIFTS)?;
            if !library_shifts.iter().any(|s| (s - dvth).abs() < 1e-9) {
                bail!("--dvth {dvth} is not a characterised shift ({LIBRARY_SHIFTS} V)");
            }
            let pool = pool(jobs)?;
            let cells: Vec<String> = match &cell_argument {
                Some(list) => cell_list(list)?,
                None => kit::KIT_CELLS.iter().chain(&kit::OWN_CELLS).map(|c| c.to_string()).collect(),
            };

            // read every netlist, so that the result of a file is looked up by its subcircuit name
            let mut read: Vec<(&String, char::cell::Cell)> = Vec::new();
            for given in &cells {
                let source = cell_source(given, &fresh)?;
                if let Some((first, _)) = read.iter().find(|(_, other)| other.name() == source.name()) {
                    bail!("--cells gives cell {} twice, as {first} and as {given}", source.name());
                }
                read.push((given, source));
            }

            // read the saved results; a missing one is characterised below
            let mut saved: Vec<Option<char::CellResult>> = Vec::new();
            for (given, source) in &read {
                let cell = source.name();
                let path = char::result_path(&char_dir, &fresh.name, cell);
                match std::fs::symlink_metadata(&path) {
                    Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
                        saved.push(None);
                        continue;
                    }
                    Err(error) => bail!("cannot read {}: {error}", path.display()),
                    Ok(_) => {}
                }
                let result = char::load_result(&path)?;
                if result.cell != cell || result.corner != fresh.name {
                    bail!("{} holds {} at corner {}, not {cell} at {}", path.display(), result.cell, result.corner, fresh.name);
                }
                let mut again = format!("jostle char {given} --dvth {LIBRARY_SHIFTS}");
                if fresh.name != "tt" {
                    again += &format!(" --corner {}", fresh.name);
                }
                if char_dir != Path::new(CHAR_FOLDER) {
                    again += &format!(" --char {}", char_dir.display());
                }
                if !result.holds_shifts(&library_shifts) {
                    let held: Vec<String> = result.shifts.iter().map(|s| format!("{s}")).collect();
                    bail!("{} holds {cell} at the shifts {} V, not at every shift of the libraries ({LIBRARY_SHIFTS} V); run `{again}` to characterise it again", path.display(), held.join(","));
                }
                result.check().with_context(|| format!("{} is not a whole characterisation result", path.display()))?;
                if result.netlist != char::netlist_key(&source.subckt) {
                    bail!("{} was not characterised from the netlist of {cell} as it is now; run `{again}` to characterise it again", path.display());
                }
                if result.stress.is_none() {
                    bail!("{} holds no stress table of {cell}; run `{again}` to characterise it again", path.display());
                }
                saved.push(Some(result));
            }

            // check every output before any run
            let sources: Vec<char::cell::Cell> = read.into_iter().zip(&saved).filter(|(_, result)| result.is_none()).map(|((_, source), _)| source).collect();
            output::check_file(&output)?;
            let folder = output.parent().unwrap_or(Path::new("."));
            output::check_file(&char::fit::file_path(folder, &fresh.name))?;
            output::check_file(&char::stress::file_path(folder, &fresh.name))?;
            let verilog = folder.join("verilog");
            output::check_folder(&verilog)?;
            if !sources.is_empty() {
                check_char_folders(&char_dir, &fresh.name)?;
            }
            let header = liberty::header::read_header(&kit::liberty(&fresh.header)?)?;

            // characterise what is missing
            let mut made = Vec::new();
            for (done, source) in sources.iter().enumerate() {
                made.push(pool.install(|| characterise(source, &fresh, &library_shifts, &char_dir, (done, sources.len())))?);
            }
            let mut made = made.into_iter();
            let results: Vec<char::CellResult> = saved.into_iter().map(|result| result.or_else(|| made.next())).collect::<Option<_>>().context("a characterised result went missing")?;

            // keep the cells that every library of the corner may hold
            let (fit, left_out) = char::corner_cells(&results);
            for line in &left_out {
                eprintln!("{line}");
            }
            if fit.is_empty() {
                bail!("no cell is fit to write");
            }
            let mut views = Vec::new();
            let mut models = Vec::new();
            let mut fitted = Vec::new();
            let mut tables = Vec::new();
            for result in &fit {
                let cell_fit = result.fit.clone().with_context(|| format!("the result of {} holds no fitted polynomial; run `jostle char {}` again", result.cell, result.cell))?;
                fitted.push(cell_fit);
                tables.push(result.stress.clone().with_context(|| format!("the result of {} holds no stress table; run `jostle char {}` again", result.cell, result.cell))?);
            }

            // the fits and stress tables are the same at every shift of the corner, and are checked before anything is written
            let mut again = format!("jostle lib --corner {}", fresh.name);
            if cell_argument.is_some() {
                again += &format!(" --cells {}", cells.join(","));
            }
            if char_dir != Path::new(CHAR_FOLDER) {
                again += &format!(" --char {}", char_dir.display());
            }
            let generated = format!("Written by `{again}` at any --dvth, from the fits that `jostle char` stores in each cell's result. Do not edit.");
            let fit_file = char::fit::FitFile::new(&generated, &fresh.name, &library_shifts, &fitted);
            fit_file.check().context("the fits of the results are not whole")?;
            let generated = format!("Written by `{again}` at any --dvth, from the stress tables that `jostle char` stores in each cell's result. Do not edit.");
            let stress_file = char::stress::StressFile { generated, corner: fresh.name.clone(), vdd: fresh.vdd, cells: tables };
            stress_file.check().context("the stress tables of the results are not whole")?;
            for result in fit {
                views.push(result.view(dvth)?);
                models.push((result.cell.clone(), result.verilog_model()?));
            }

            // write the library and the Verilog models
            let millivolts = (dvth * 1e3).round() as i64;
            let name = format!("jostle_{}_dv{millivolts}mV", fresh.name);
            let mut command = format!("jostle lib --corner {} --dvth {} -o {}", fresh.name, dvth, output.display());
            if cell_argument.is_some() {
                command += &format!(" --cells {}", cells.join(","));
            }
            if char_dir != Path::new(CHAR_FOLDER) {
                command += &format!(" --char {}", char_dir.display());
            }
            let mut comment = format!("Command: {command}\nEvery pMOS threshold is shifted by {millivolts} mV.");
            let estimated: Vec<&str> = views.iter().filter(|view| !char::cell::is_kit_name(&view.name)).map(|view| view.name.as_str()).collect();
            if !estimated.is_empty() {
                comment += &format!("\nArea of {}: {}.", estimated.join(", "), domino::area_rule());
            }
            let text = liberty::writer::write_library(&header, &name, &comment, &views)?;
            output::write(&output, &text)?;
            for (cell, model) in &models {
                output::write(&verilog.join(format!("{cell}.v")), model)?;
            }

            output::write(&char::fit::file_path(folder, &fresh.name), &fit_file.text()?)?;
            output::write(&char::stress::file_path(folder, &fresh.name), &stress_file.text()?)?;
            println!("{}", output.display());
            Ok(())
        }
    }
}
