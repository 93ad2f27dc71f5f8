// Instance and path reports

use super::activity::Activity;
use super::delay::{path, Design, Timing};
use super::library::Corner;
use std::fmt::Write;

/// Columns padded to their widest entry, the first left-aligned and the rest right-aligned.
pub fn columns(rows: &[Vec<String>]) -> String {
    let count = rows.iter().map(|row| row.len()).max().unwrap_or(0);
    let widths: Vec<usize> = (0..count).map(|c| rows.iter().filter_map(|row| row.get(c)).map(|cell| cell.chars().count()).max().unwrap_or(0)).collect();
    let mut out = String::new();
    for row in rows {
        let mut line = String::new();
        for (c, cell) in row.iter().enumerate() {
            if c > 0 {
                line.push_str("  ");
            }
            let pad = widths[c] - cell.chars().count();
            if c == 0 {
                line.push_str(cell);
                line.push_str(&" ".repeat(pad));
            } else {
                line.push_str(&" ".repeat(pad));
                line.push_str(cell);
            }
        }
        out.push_str(line.trim_end());
        out.push('\n');
    }
    out
}

fn edge_name(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

/// How the shifts were found, for the head of each report.
pub enum Source<'a> {
    Fixed(f64),
    Activity { activity: &'a Activity, seconds: f64, dvth: &'a [Vec<f64>] },
}

/// Every instance with its shift, each pMOS with alpha and dVth, lookups below the index, and x and z stretches.
pub fn instances(design: &Design, timing: &Timing, shifts: &[f64], source: &Source, largest: f64) -> String {
    let mut out = format!("Instance report of {} ({})\n", design.module, design.file);
    match source {
        Source::Fixed(shift) => writeln!(out, "Every instance at a shift of {:.2} mV (--shift); no activity was read.\n", shift * 1e3).unwrap(),
        Source::Activity { activity, seconds, .. } => {
            writeln!(
                out,
                "Activity from scope {} over {:.3} to {:.3} ns; every relevant net is 0 or 1 from {:.3} ns. Stress time {:.4e} s ({:.3} years).",
                activity.scope,
                activity.start * 1e9,
                activity.end * 1e9,
                activity.settled * 1e9,
                seconds,
                seconds / crate::nbti::SECONDS_PER_YEAR
            )
            .unwrap();

            // state how long the libraries last at the design's largest alpha
            let alpha = activity.devices.iter().flatten().map(|device| device.alpha).fold(0.0, f64::max);
            if alpha > 0.0 {
                let limit = crate::nbti::time_to_shift(largest, alpha);
                writeln!(out, "At the largest alpha of the design, {alpha:.4}, the libraries up to {:.0} mV cover {:.3e} s ({:.2} years).\n", largest * 1e3, limit, limit / crate::nbti::SECONDS_PER_YEAR).unwrap();
            } else {
                out.push('\n');
            }
        }
    }
    let mut rows = vec![vec!["instance".to_string(), "cell".into(), "shift mV".into(), "pMOS".into(), "gate".into(), "alpha".into(), "dVth mV".into()]];
    for (k, instance) in design.instances.iter().enumerate() {
        let head = [instance.name.clone(), instance.cell.clone(), format!("{:.3}", shifts[k] * 1e3)];
        match source {
            Source::Fixed(_) => rows.push(head.into_iter().chain(["-".into(), "-".into(), "-".into(), "-".into()]).collect()),
            Source::Activity { activity, dvth, .. } => {
                for (p, device) in activity.devices[k].iter().enumerate() {
                    let lead: Vec<String> = if p == 0 { head.to_vec() } else { vec![String::new(); 3] };
                    rows.push(lead.into_iter().chain([device.device.clone(), device.gate.clone(), format!("{:.4}", device.alpha), format!("{:.3}", dvth[k][p] * 1e3)]).collect());
                }
            }
        }
    }
    out.push_str(&columns(&rows));

    // lookups below the first index value
    let mut below = vec![vec!["instance".to_string(), "slew lookups".into(), "farthest ps".into(), "load lookups".into(), "farthest fF".into()]];
    for (k, outside) in timing.outside.iter().enumerate() {
        if outside.is_empty() {
            continue;
        }
        let (slews, loads): (Vec<_>, Vec<_>) = outside.iter().partition(|found| found.slew);
        let farthest = |list: &[&super::library::Outside], scale: f64| list.iter().map(|found| found.distance).fold(None, |worst: Option<f64>, d| Some(worst.map_or(d, |w| w.max(d)))).map(|d| format!("{:.3}", d * scale)).unwrap_or_else(|| "-".into());
        below.push(vec![design.instances[k].name.clone(), slews.len().to_string(), farthest(&slews, 1e12), loads.len().to_string(), farthest(&loads, 1e15)]);
    }
    if below.len() == 1 {
        out.push_str("\nNo lookup falls below the first index value of a table.\n");
    } else {
        writeln!(out, "\nLookups below the first index value, extended linearly from the first interval as OpenSTA does ({} instances):\n", below.len() - 1).unwrap();
        out.push_str(&columns(&below));
    }

    // x and z stretches
    if let Source::Activity { activity, .. } = source {
        if activity.stretches.is_empty() {
            out.push_str("\nNo relevant net is x or z inside the window.\n");
        } else {
            out.push_str("\nStretches inside the window where a net was z (held at its last driven value) or x (held at its value from before):\n\n");
            let mut rows = vec![vec!["net".to_string(), "state".into(), "stretches".into(), "total ps".into()]];
            for stretch in &activity.stretches {
                rows.push(vec![stretch.net.clone(), if stretch.z { "z" } else { "x" }.into(), stretch.count.to_string(), format!("{:.1}", stretch.total * 1e12)]);
            }
            out.push_str(&columns(&rows));
        }
    }
    out
}

/// The worst arrival at every output for each edge, and the path to it.
pub fn paths(design: &Design, corner: &Corner, timing: &Timing, summary: &str) -> String {
    let mut out = format!("Path report of {} ({})\n{summary}\n\n", design.module, design.file);
    let mut rows = vec![vec!["output".to_string(), "edge".into(), "arrival ps".into(), "slew ps".into(), "load fF".into()]];
    for (port, net) in &design.outputs {
        for rise in [true, false] {
            let state = timing.nets[*net][if rise { 0 } else { 1 }];
            let arrival = state.arrival.map(|a| format!("{:.2}", a * 1e12)).unwrap_or_else(|| "untimed".into());
            rows.push(vec![port.clone(), edge_name(rise).into(), arrival, format!("{:.2}", state.slew * 1e12), format!("{:.3}", timing.loads[*net][if rise { 0 } else { 1 }] * 1e15)]);
        }
    }
    out.push_str(&columns(&rows));
    for (port, net) in &design.outputs {
        for rise in [true, false] {
            if timing.nets[*net][if rise { 0 } else { 1 }].arrival.is_none() {
                continue;
            }
            writeln!(out, "\nWorst {} at {port}:\n", edge_name(rise)).unwrap();
            let mut rows = vec![vec!["pin".to_string(), "edge".into(), "cell".into(), "delay ps".into(), "slew ps".into(), "arrival ps".into()]];
            for step in path(timing, *net, rise) {
                let state = timing.nets[step.net][if step.rise { 0 } else { 1 }];
                let arrival = format!("{:.2}", state.arrival.unwrap_or(0.0) * 1e12);
                match step.arc {
                    None => {
                        let start = design.inputs.iter().find(|(_, n)| *n == step.net).map(|(name, _)| name.clone()).unwrap_or_else(|| design.nets[step.net].name().to_string());
                        rows.push(vec![start, edge_name(step.rise).into(), "(input)".into(), "0.00".into(), format!("{:.2}", state.slew * 1e12), arrival]);
                    }
                    Some(index) => {
                        let arc = &timing.arcs[index];
                        let instance = &design.instances[arc.instance];
                        let group = &corner.cells[&instance.cell].groups[arc.group];
                        let pin = format!("{}/{}", instance.name, group.pin);
                        rows.push(vec![pin, edge_name(step.rise).into(), instance.cell.clone(), format!("{:.2}", arc.delay * 1e12), format!("{:.2}", arc.slew * 1e12), arrival]);
                    }
                }
            }
            out.push_str(&columns(&rows));
        }
    }
    out
}

/// Every arc delay and slew, every pin's arrival and slew, and every output's
/// arrival, one per line, in the form that `jostle sta-check` reads.
pub fn arcs(design: &Design, corner: &Corner, timing: &Timing) -> String {
    let mut out = String::new();
    for arc in &timing.arcs {
        let instance = &design.instances[arc.instance];
        let group = &corner.cells[&instance.cell].groups[arc.group];
        writeln!(
            out,
            "arc {} {} {} {} {} {} {} {:.9} {:.9}",
            instance.name,
            group.related,
            group.pin,
            group.timing_type.liberty(),
            super::compare::condition(group.when.as_deref()),
            edge_name(arc.arc.from_rise),
            edge_name(arc.arc.to_rise),
            arc.delay * 1e9,
            arc.slew * 1e9
        )
        .unwrap();
    }
    for instance in &design.instances {
        let cell = &corner.cells[&instance.cell];
        for (pin, net) in instance.pins.iter().filter(|(pin, _)| cell.inputs.contains(pin)) {
            for rise in [true, false] {
                let state = timing.nets[*net][if rise { 0 } else { 1 }];
                if let Some(arrival) = state.arrival {
                    writeln!(out, "pin {}/{pin} {} {:.9} {:.9}", instance.name, edge_name(rise), arrival * 1e9, state.slew * 1e9).unwrap();
                }
            }
        }
    }
    for (port, net) in &design.outputs {
        for rise in [true, false] {
            if let Some(arrival) = timing.nets[*net][if rise { 0 } else { 1 }].arrival {
                writeln!(out, "output {port} {} {:.9}", edge_name(rise), arrival * 1e9).unwrap();
            }
        }
    }
    out
}
