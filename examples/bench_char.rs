// Characterisation benchmark

use jostle::char::{self, Options};
use jostle::kit;
use jostle::spice::{deck, run};
use std::time::Instant;

fn main() -> anyhow::Result<()> {
    let workers: usize = std::env::args().nth(1).map(|w| w.parse()).transpose()?.unwrap_or(2);
    let root = std::env::temp_dir().join(format!("jostle-bench-{}", std::process::id()));
    let corner = kit::corner("tt")?;

    // time one model load: a deck with the models and nothing to simulate
    let models = deck::model_section(&kit::combined_models(), "tt")?;
    let mut loads = Vec::new();
    for k in 0..3 {
        let text = format!("model load\n{models}\nvsupply a 0 1\nr1 a 0 1k\n.op\n.end\n");
        let started = Instant::now();
        run::ngspice(&text, &root.join(format!("load{k}")))?;
        loads.push(started.elapsed().as_secs_f64());
    }
    let load = loads.iter().copied().fold(f64::INFINITY, f64::min);
    println!("model load (best of 3): {load:.2} s");

    // characterise nand3_1 from nothing
    let options = Options { shifts: vec![0.0, 0.02, 0.05, 0.08], char_dir: root.join("char"), largest_load: None };
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let cell = char::cell::named("sky130_fd_sc_hd__nand3_1", &corner)?;
    let started = Instant::now();
    let result = pool.install(|| char::characterise(&cell, &corner, &options))?;
    let wall = started.elapsed().as_secs_f64();

    let times = std::fs::read_to_string(root.join("run/times.tsv"))?;
    let (mut decks, mut deck_seconds, mut points) = (0usize, 0.0, 0usize);
    for line in times.lines() {
        let (seconds, count) = line.split_once('\t').ok_or_else(|| anyhow::anyhow!("bad times line {line:?}"))?;
        decks += 1;
        deck_seconds += seconds.parse::<f64>()?;
        points += count.parse::<usize>()?;
    }
    let transient = deck_seconds - decks as f64 * load;
    println!("workers: {workers}");
    println!("decks: {decks}, transients: {points}");
    println!("char wall time: {wall:.1} s");
    println!("sum of transient times / workers: {:.1} s ({:.3} s a transient)", transient / workers as f64, transient / points as f64);
    println!("sum of model loads / workers: {:.1} s", decks as f64 * load / workers as f64);
    let grid: Vec<String> = result.arcs.iter().map(|a| format!("{}:{}x{}", a.related, a.slews.len(), a.loads.len())).collect();
    println!("final grids: {}", grid.join(" "));
    std::fs::remove_dir_all(&root).ok();
    Ok(())
}
