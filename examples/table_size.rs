// Table size of two libraries

use jostle::liberty::tables::read_library;
use std::collections::BTreeMap;
use std::path::Path;

fn values(path: &str) -> anyhow::Result<BTreeMap<String, usize>> {
    let library = read_library(Path::new(path))?;
    let mut count = BTreeMap::new();
    for arc in &library.arcs {
        let tables = [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition];
        *count.entry(arc.cell.clone()).or_insert(0) += tables.iter().copied().flatten().map(|t| t.slew.len() * t.load.len()).sum::<usize>();
    }
    Ok(count)
}

fn main() -> anyhow::Result<()> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let [before, after] = &arguments[..] else {
        anyhow::bail!("usage: table_size BEFORE.lib AFTER.lib");
    };
    let (old, new) = (values(before)?, values(after)?);
    println!("| cell | values before | values after | ratio |\n|---|---|---|---|");
    let (mut total_old, mut total_new) = (0, 0);
    for (cell, &count) in &old {
        let now = *new.get(cell).ok_or_else(|| anyhow::anyhow!("{cell} is missing from {after}"))?;
        println!("| {cell} | {count} | {now} | {:.2} |", now as f64 / count as f64);
        total_old += count;
        total_new += now;
    }
    println!("| all | {total_old} | {total_new} | {:.2} |", total_new as f64 / total_old as f64);
    Ok(())
}
