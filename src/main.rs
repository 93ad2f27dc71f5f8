// jostle command line

use anyhow::Result;
use clap::{Parser, Subcommand};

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
        #[arg(long)]
        alpha: String,
        /// stress time in seconds
        #[arg(long, conflicts_with = "years")]
        t: Option<String>,
        #[arg(long)]
        years: Option<String>,
    },
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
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
    }
}
