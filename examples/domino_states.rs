// Clock states of a domino cell over the kit grid

use anyhow::{bail, Context, Result};
use jostle::char::{self, function, grid, measure::Point, measure::Request, unseen, ArcKind};
use jostle::kit;
use std::path::Path;

/// Count of high data inputs of a clock state.
fn high(state: &function::SideState, clock: &str) -> usize {
    state.levels.iter().filter(|(pin, level)| pin.as_str() != clock && **level).count()
}

fn main() -> Result<()> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let [cell, workers] = &arguments[..] else {
        bail!("usage: domino_states CELL WORKERS");
    };
    let workers: usize = workers.parse().context("WORKERS must be a number")?;
    rayon::ThreadPoolBuilder::new().num_threads(workers).build_global()?;

    // bench the cell as char does
    let corner = kit::corner("tt")?;
    let source = char::cell::from_file(Path::new(&format!("cells/{cell}.spice")), &corner)?;
    let precharge = source.precharge.clone().context("not a domino cell")?;
    let root = std::env::temp_dir().join(format!("jostle-domino-states-{}", std::process::id()));
    let mut bench = char::bench(&source.subckt, &corner, &root)?;
    bench.domino = Some(precharge.clone());
    let (pin, text) = source.facts.outputs.first().context("no output")?;
    let function = jostle::liberty::verilog::parse_function(text)?;
    let clock = precharge.clock.as_str();
    let states = unseen::one_per_count(function::side_states(&function, &source.facts.inputs, clock)?);
    let loads = grid::load_index(source.largest_load)?;

    // drive of each state, then every state at every kit grid point, fresh and at 80 mV
    let probes: Vec<Request> = states
        .iter()
        .map(|state| Request::probe(clock, pin, &state.levels, true, &grid::SLEW_INDEX, &loads, 0.08, format!("{cell} {}", state.when())).in_bench(ArcKind::DominoClock))
        .collect();
    let drives = bench.drives(&probes, "drive")?;
    let mut points = Vec::new();
    for shift in [0.0, 0.08] {
        for &slew in &grid::SLEW_INDEX {
            for &load in &loads {
                points.push(Point { slew, load, shift });
            }
        }
        points.push(Point { slew: 0.42e-9, load: 30e-15, shift });
    }
    let requests: Vec<Request> = states
        .iter()
        .zip(&drives)
        .map(|(state, drive)| Request { related: clock, pin, levels: &state.levels, positive: true, drive: *drive, points: points.clone(), label: format!("{cell} {}", state.when()), kind: ArcKind::DominoClock })
        .collect();
    let runs = bench.run_requests(&requests, "states")?;

    // slowest and fastest count of high inputs at each point, each edge
    let counts: Vec<usize> = states.iter().map(|state| high(state, clock)).collect();
    println!("| edge | shift | slew (ns) | load (fF) | slowest | fastest | count 3 less fastest (ps) | bound (ps) |\n|---|---|---|---|---|---|---|---|");
    for (name, pick) in [("rise", (|e: &char::measure::Edges| e.rise_delay) as fn(&char::measure::Edges) -> f64), ("fall", |e| e.fall_delay)] {
        for (k, point) in points.iter().enumerate() {
            let delays: Vec<f64> = runs.iter().map(|edges| pick(&edges[k])).collect();
            let (slow, fast) = char::extremes(&delays)?;
            let three = counts.iter().position(|&count| count == 3).context("no state with three inputs high")?;
            println!(
                "| {name} | {:.0} mV | {:.4} | {:.2} | {} high | {} high | {:.2} | {:.2} |",
                point.shift * 1e3,
                point.slew * 1e9,
                point.load * 1e15,
                counts[slow],
                counts[fast],
                (delays[three] - delays[fast]) * 1e12,
                grid::bound(delays[fast]) * 1e12
            );
        }
    }
    let _ = std::fs::remove_dir_all(&root);
    Ok(())
}
