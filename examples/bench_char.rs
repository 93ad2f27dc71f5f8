// Characterisation benchmark

use jostle::char::{self, Options};
use jostle::kit;
use jostle::spice::{deck, run};
use std::time::Instant;

fn main() -> anyhow::Result<()> {
    let mut arguments = std::env::args().skip(1);
    let workers: usize = arguments.next().map(|w| w.parse()).transpose()?.unwrap_or(2);
    let cells: Vec<String> = arguments.collect();
    let cells = if cells.is_empty() { vec!["sky130_fd_sc_hd__nand3_1".to_string()] } else { cells };
    let root = std::env::temp_dir().join(format!("jostle-bench-{}", std::process::id()));
    let corner = kit::corner("tt")?;

    // time one model load: a deck with the models and nothing to simulate
    let models = deck::model_section(&kit::combined_models()?, "tt")?;
    let mut loads = Vec::new();
    for k in 0..3 {
        let text = format!("model load\n{models}\nvsupply a 0 1\nr1 a 0 1k\n.op\n.end\n");
        let started = Instant::now();
        run::ngspice(&text, &root.join(format!("load{k}")))?;
        loads.push(started.elapsed().as_secs_f64());
    }
    let load = loads.iter().copied().fold(f64::INFINITY, f64::min);
    println!("model load (best of 3): {load:.2} s");
    println!("workers: {workers}");

    // characterise each cell from nothing, in its own run folder
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    for cell in &cells {
        let folder = root.join(cell);
        let options = Options { shifts: vec![0.0, 0.02, 0.05, 0.08], char_dir: folder.join("char"), largest_load: None };
        let started = Instant::now();
        let source = char::cell::named(cell, &corner)?;
        let result = pool.install(|| char::characterise(&source, &corner, &options))?;
        let wall = started.elapsed().as_secs_f64();

        // read the deck times of this cell alone
        let times = std::fs::read_to_string(folder.join("run/times.tsv"))?;
        let (mut decks, mut deck_seconds, mut points) = (0usize, 0.0, 0usize);
        for line in times.lines() {
            let (seconds, count) = line.split_once('\t').ok_or_else(|| anyhow::anyhow!("bad times line {line:?}"))?;
            decks += 1;
            deck_seconds += seconds.parse::<f64>()?;
            points += count.parse::<usize>()?;
        }
        let transient = deck_seconds - decks as f64 * load;
        println!("{cell}");
        println!("  decks: {decks}, transients: {points} (capacitance decks included)");
        println!("  char wall time: {wall:.1} s");
        println!("  sum of transient times / workers: {:.1} s ({:.3} s a transient)", transient / workers as f64, transient / points as f64);
        println!("  sum of model loads / workers: {:.1} s", decks as f64 * load / workers as f64);
        for arc in &result.arcs {
            let (slews, loads) = &arc.converged;
            // a non-unate arc writes a group for each state and one without when for each sense
            let values = |s: usize, l: usize| 4 * s * l * if arc.sense == jostle::model::Sense::NonUnate { arc.states.len() + 2 } else { 1 };
            println!(
                "  {} to {}: index {}x{} after insertion, {}x{} written; {} values a library, {} before pruning; {} transients",
                arc.related,
                arc.pin,
                slews.len(),
                loads.len(),
                arc.slews.len(),
                arc.loads.len(),
                values(arc.slews.len(), arc.loads.len()),
                values(slews.len(), loads.len()),
                arc.transients
            );
        }
    }
    std::fs::remove_dir_all(&root).ok();
    Ok(())
}
