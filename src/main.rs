// jostle command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use jostle::{char, kit, liberty, spice};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "jostle", version, about = "NBTI-aware characteriser and delay calculator for sky130 cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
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
        /// cells to write (default: every library cell)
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
        #[arg(long, default_value = "0,0.02,0.05,0.08")]
        dvth: String,
        #[arg(long, default_value = "out/char")]
        char: PathBuf,
        /// parallel ngspice runs (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Write a Liberty library at one characterised shift, characterising what is missing
    Lib {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long)]
        dvth: String,
        #[arg(short, long)]
        output: PathBuf,
        /// cells, comma separated (default: every kit cell of the library)
        #[arg(long)]
        cells: Option<String>,
        #[arg(long, default_value = "out/char")]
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

fn shifts(text: &str) -> Result<Vec<f64>> {
    text.split(',').map(|part| jostle::nbti::number("--dvth", part)).collect()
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

fn characterise(given: &str, corner: &str, shift_list: &[f64], char_dir: &Path) -> Result<char::CellResult> {
    let corner = kit::corner(corner)?;
    let source = cell_source(given, &corner)?;
    let cell = source.name();
    let options = char::Options { shifts: shift_list.to_vec(), char_dir: char_dir.to_path_buf(), largest_load: None };
    let started = std::time::Instant::now();
    let result = char::characterise(&source, &corner, &options)?;
    eprintln!("{cell} at {}: {:.1} s", corner.name, started.elapsed().as_secs_f64());
    for arc in &result.arcs {
        for miss in &arc.misses {
            eprintln!("{cell} {} to {}: midpoint miss after {} rounds: {}", arc.related, arc.pin, arc.rounds, miss.text);
        }
    }
    Ok(result)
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
            let cells: Vec<String> = if cells.is_empty() { kit::KIT_CELLS.iter().map(|c| c.to_string()).collect() } else { cells };
            for path in spice::age::write_netlists(&corner, &cells, &out)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        Command::Char { cell, corner, grid, dvth, char: char_dir, jobs } => {
            if grid.replace(' ', "") != "slew,load" {
                bail!("--grid {grid:?}: only slew,load is supported");
            }
            let shift_list = shifts(&dvth)?;
            let result = pool(jobs)?.install(|| characterise(&cell, &corner, &shift_list, &char_dir))?;
            println!("{}", char::result_path(&char_dir, &result.corner, &result.cell).display());
            Ok(())
        }
        Command::Unseen { corner, libs, count, seed, output, run: run_root, jobs } => {
            let fresh = kit::corner(&corner)?;
            let mut libraries = Vec::new();
            for shift in shifts(LIBRARY_SHIFTS)? {
                let path = libs.join(format!("jostle_{}_dv{}mV.lib", fresh.name, (shift * 1e3).round() as i64));
                libraries.push((shift, liberty::tables::read_library(&path)?));
            }
            let compared = pool(jobs)?.install(|| char::unseen::check(&libraries, &fresh, count, seed, &run_root))?;
            let command = format!("jostle unseen --corner {} --libs {} --count {count} --seed {seed}", fresh.name, libs.display());
            let text = char::unseen::report(&compared, &command);
            if let Some(folder) = output.parent() {
                std::fs::create_dir_all(folder)?;
            }
            std::fs::write(&output, &text)?;
            for (figure, pick) in [("delay", (|c: &char::unseen::Compared| c.delay_error() / c.run_delay) as fn(&char::unseen::Compared) -> f64), ("slew", |c| c.slew_error() / c.run_slew)] {
                let errors: Vec<f64> = compared.iter().map(|c| 100.0 * pick(c)).collect();
                let path = output.with_file_name(format!("{}_{figure}.svg", output.file_stem().unwrap_or_default().to_string_lossy()));
                let note = format!("Generated by {command}");
                std::fs::write(&path, jostle::histogram::svg(&format!("Unseen points, {figure} of the tables against direct aged runs"), &note, &errors, 0.5)?)?;
            }
            print!("{text}");
            let missed = compared.iter().filter(|c| !c.misses().is_empty()).count();
            if missed > 0 {
                bail!("{missed} of {} unseen points miss their bound", compared.len());
            }
            Ok(())
        }
        Command::Histogram { reference, output } => {
            let errors = jostle::histogram::reference_errors(&reference)?;
            let note = format!("Generated by jostle histogram --reference {} -o {}", reference.display(), output.display());
            let text = jostle::histogram::svg("Fresh tables against the kit's tables (plain netlists)", &note, &errors, 5.0)?;
            if let Some(folder) = output.parent() {
                std::fs::create_dir_all(folder)?;
            }
            std::fs::write(&output, text)?;
            println!("{}: {} entries", output.display(), errors.len());
            Ok(())
        }
        Command::Lib { corner, dvth, output, cells, char: char_dir, jobs } => {
            let dvth = jostle::nbti::number("--dvth", &dvth)?;
            let fresh = kit::corner(&corner)?;
            if fresh.dvth != 0.0 {
                bail!("give the fresh corner with --corner and the shift with --dvth");
            }
            let cells: Vec<String> = match cells {
                Some(list) => list.split(',').map(|c| c.trim().to_string()).collect(),
                None => kit::KIT_CELLS.iter().map(|c| c.to_string()).collect(),
            };
            let shift_list = shifts(LIBRARY_SHIFTS)?;
            if !shift_list.iter().any(|s| (s - dvth).abs() < 1e-9) {
                bail!("--dvth {dvth} is not a characterised shift ({LIBRARY_SHIFTS} V)");
            }
            let pool = pool(jobs)?;
            let mut views = Vec::new();
            let mut models = Vec::new();
            for cell in &cells {
                let path = char::result_path(&char_dir, &fresh.name, cell);
                let result = match char::load_result(&path) {
                    Ok(result) if result.shifts == shift_list => result,
                    _ => pool.install(|| characterise(cell, &fresh.name, &shift_list, &char_dir))?,
                };
                // a cell whose midpoints break the bound is left out and named
                let failures = result.failures();
                if failures.is_empty() {
                    views.push(result.view(dvth)?);
                    models.push((result.cell.clone(), result.verilog_model()?));
                } else {
                    eprintln!("{cell} is left out of the library: {} midpoint runs break the bound", failures.len());
                    for failure in &failures {
                        eprintln!("  {failure}");
                    }
                }
            }
            if views.is_empty() {
                bail!("no cell is fit to write");
            }
            let header = liberty::header::read_header(&kit::liberty(&fresh.header))?;
            let millivolts = (dvth * 1e3).round() as i64;
            let name = format!("jostle_{}_dv{millivolts}mV", fresh.name);
            let command = format!("jostle lib --corner {} --dvth {} -o {}", fresh.name, dvth, output.display());
            let comment = format!("Command: {command}\nEvery pMOS threshold is shifted by {millivolts} mV.");
            let text = liberty::writer::write_library(&header, &name, &comment, &views)?;
            if let Some(folder) = output.parent() {
                std::fs::create_dir_all(folder)?;
            }
            std::fs::write(&output, text).with_context(|| format!("cannot write {}", output.display()))?;
            let verilog = output.parent().unwrap_or(Path::new(".")).join("verilog");
            std::fs::create_dir_all(&verilog)?;
            for (cell, model) in &models {
                std::fs::write(verilog.join(format!("{cell}.v")), model)?;
            }
            println!("{}", output.display());
            Ok(())
        }
    }
}
