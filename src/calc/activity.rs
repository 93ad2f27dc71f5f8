// Stress probability of every pMOS from a VCD

use super::delay::Design;
use super::vcd::{Level, Vcd};
use crate::char::stress::{CellStress, Role, Stress, StressFile};
use crate::nbti;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug)]
pub struct Window {
    /// longest x that keeps the value from before (s)
    pub x_limit: f64,
    /// start of the window, if later than the first time every relevant net is 0 or 1 (s)
    pub from: Option<f64>,
}

/// Time that a net spent at x or z inside the window, held at its value from before.
#[derive(Clone, Debug, PartialEq)]
pub struct Stretch {
    pub net: String,
    pub z: bool,
    pub count: usize,
    /// s
    pub total: f64,
}

/// One pMOS of one instance.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub device: String,
    pub gate: String,
    pub alpha: f64,
}

#[derive(Clone, Debug)]
pub struct Activity {
    pub scope: String,
    /// window in s
    pub start: f64,
    pub end: f64,
    /// first time every relevant net is 0 or 1 (s)
    pub settled: f64,
    pub stretches: Vec<Stretch>,
    /// pMOS of every instance, in instance order
    pub devices: Vec<Vec<Device>>,
}

/// A net's value over the window: its value at the start and every later change.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub start: bool,
    pub changes: Vec<(u64, bool)>,
}

/// Hold z at the last driven value and a short x at the value from before.
/// `raw` is the net's changes in time order; the window is [start, end] in file units.
pub fn clean(net: &str, raw: &[(u64, Level)], start: u64, end: u64, x_limit: u64, timescale: f64) -> Result<(Wave, [(usize, u64); 2])> {
    let at = |time: u64| format!("{:.3} ns", time as f64 * timescale * 1e9);
    let mut value: Option<bool> = None;
    let mut initial: Option<bool> = None;
    let mut changes = Vec::new();
    let mut held = [(0usize, 0u64); 2];
    let mut x_since: Option<u64> = None;
    for (k, &(time, level)) in raw.iter().enumerate() {
        let until = raw.get(k + 1).map(|next| next.0).unwrap_or(end).min(end).max(start);
        let from = time.max(start);
        if time > end {
            break;
        }
        match level {
            Level::Zero | Level::One => {
                let bit = level == Level::One;
                x_since = None;
                if time <= start {
                    initial = Some(bit);
                } else if value != Some(bit) {
                    changes.push((time, bit));
                }
                value = Some(bit);
            }
            Level::X | Level::Z => {
                let z = level == Level::Z;
                if !z {
                    let began = *x_since.get_or_insert(time);
                    let last = raw.get(k + 1).map(|next| next.0).unwrap_or(end);
                    if value.is_some() && last.saturating_sub(began) > x_limit && last > start {
                        bail!("net {net} is x for {:.1} ps from {}, longer than the x limit of {:.1} ps", (last - began) as f64 * timescale * 1e12, at(began), x_limit as f64 * timescale * 1e12);
                    }
                } else {
                    x_since = None;
                }
                if value.is_none() && until > start {
                    bail!("net {net} is {} at {} and was never 0 or 1 before it", if z { "z" } else { "x" }, at(from));
                }
                if until > from {
                    let slot = &mut held[z as usize];
                    slot.0 += 1;
                    slot.1 += until - from;
                }
                if time <= start {
                    initial = value;
                }
            }
        }
    }
    let start_value = initial.ok_or_else(|| anyhow!("net {net} is never 0 or 1 by {}", at(start)))?;
    Ok((Wave { start: start_value, changes }, held))
}

/// Time spent in each input vector of one instance, the first input the most significant bit.
pub fn vector_times(waves: &[&Wave], start: u64, end: u64) -> Vec<u64> {
    let mut times = vec![0u64; 1 << waves.len()];
    let mut levels: Vec<bool> = waves.iter().map(|wave| wave.start).collect();
    let mut next = vec![0usize; waves.len()];
    let mut now = start;
    loop {
        let upcoming = waves.iter().zip(&next).filter_map(|(wave, &k)| wave.changes.get(k).map(|change| change.0)).min();
        let until = upcoming.unwrap_or(end).min(end);
        let vector = levels.iter().fold(0usize, |sum, &bit| (sum << 1) | bit as usize);
        times[vector] += until.saturating_sub(now);
        now = until.max(now);
        let Some(time) = upcoming.filter(|&time| time < end) else { break };
        for (i, wave) in waves.iter().enumerate() {
            while let Some(&(t, bit)) = wave.changes.get(next[i]) {
                if t != time {
                    break;
                }
                levels[i] = bit;
                next[i] += 1;
            }
        }
    }
    times
}

/// Low time of each domino pMOS (precharge, keeper, inverter order of `roles`).
/// With the clock low the dynamic node is high; with the clock high it stays
/// high until an input is high, then low until the clock falls. The changes of
/// one timestamp are applied together, so an input may fall as the clock falls.
pub fn domino_times(clock: &Wave, inputs: &[(&str, &Wave)], start: u64, end: u64, timescale: f64) -> Result<[u64; 3]> {
    let mut low = [0u64; 3];
    let mut clock_level = clock.start;
    let mut levels: Vec<bool> = inputs.iter().map(|(_, wave)| wave.start).collect();
    let mut node = !(clock_level && levels.iter().any(|&level| level));
    let mut next_clock = 0usize;
    let mut next = vec![0usize; inputs.len()];
    let mut now = start;
    loop {
        let upcoming = inputs.iter().zip(&next).filter_map(|((_, wave), &k)| wave.changes.get(k).map(|change| change.0)).chain(clock.changes.get(next_clock).map(|change| change.0)).min();
        let until = upcoming.unwrap_or(end).min(end);
        let span = until.saturating_sub(now);
        if !clock_level {
            low[0] += span;
        }
        if node {
            low[1] += span;
        } else {
            low[2] += span;
        }
        now = until.max(now);
        let Some(time) = upcoming.filter(|&time| time < end) else { break };

        // apply every change of this timestamp, then the node
        let was_high = clock_level;
        while let Some(&(t, bit)) = clock.changes.get(next_clock) {
            if t != time {
                break;
            }
            clock_level = bit;
            next_clock += 1;
        }
        for (i, (name, wave)) in inputs.iter().enumerate() {
            while let Some(&(t, bit)) = wave.changes.get(next[i]) {
                if t != time {
                    break;
                }
                if levels[i] && !bit && was_high && clock_level {
                    bail!("domino input {name} falls at {:.3} ns while the clock is high", time as f64 * timescale * 1e9);
                }
                levels[i] = bit;
                next[i] += 1;
            }
        }
        if !clock_level {
            node = true;
        } else if levels.iter().any(|&level| level) {
            node = false;
        }
    }
    Ok(low)
}

fn ticks(seconds: f64, timescale: f64) -> u64 {
    (seconds / timescale).round() as u64
}

/// alpha of every pMOS of every instance over the window of the VCD.
pub fn activity(design: &Design, vcd: &Vcd, scope: &str, stress: &StressFile, window: &Window) -> Result<Activity> {
    let scale = vcd.timescale;
    let available: std::collections::HashSet<String> = vcd.names(scope).into_iter().collect();

    // the stress table of each instance, and its relevant nets
    let mut tables: Vec<&CellStress> = Vec::new();
    let mut relevant: BTreeMap<usize, String> = BTreeMap::new();
    for instance in &design.instances {
        let table = stress.cell(&instance.cell).ok_or_else(|| anyhow!("{}:{}: cell {} of instance {} has no stress table", design.file, instance.line, instance.cell, instance.name))?;
        for input in &table.inputs {
            let net = *instance.pins.get(input).ok_or_else(|| anyhow!("{}:{}: instance {} has no net on {input}", design.file, instance.line, instance.name))?;
            if design.nets[net].constant().is_some() {
                continue;
            }
            let name = design.nets[net].names.iter().find(|name| available.contains(*name)).ok_or_else(|| {
                anyhow!("net {} of {} (pin {input} of instance {}) is missing from {} in scope {scope}", design.nets[net].name(), design.file, instance.name, vcd.file)
            })?;
            relevant.insert(net, name.clone());
        }
        tables.push(table);
    }

    // start where every relevant net is first 0 or 1
    let mut raw: BTreeMap<usize, Vec<(u64, Level)>> = BTreeMap::new();
    let mut settled = 0u64;
    for (&net, name) in &relevant {
        let wave = vcd.wave(scope, name)?;
        let first = wave.iter().find(|(_, level)| matches!(level, Level::Zero | Level::One)).map(|(time, _)| *time);
        let first = first.ok_or_else(|| anyhow!("net {name} is never 0 or 1 in {}", vcd.file))?;
        settled = settled.max(first);
        raw.insert(net, wave);
    }
    let start = match window.from {
        Some(from) if ticks(from, scale) < settled => bail!("--from {:.3} ns lies before {:.3} ns, the first time every relevant net is 0 or 1", from * 1e9, settled as f64 * scale * 1e9),
        Some(from) => ticks(from, scale),
        None => settled,
    };
    let end = vcd.end;
    if end <= start {
        bail!("{} ends at {:.3} ns, at or before the window starts at {:.3} ns", vcd.file, end as f64 * scale * 1e9, start as f64 * scale * 1e9);
    }
    let x_limit = ticks(window.x_limit, scale);

    // clean every relevant net
    let mut waves: BTreeMap<usize, Wave> = BTreeMap::new();
    let mut stretches = Vec::new();
    for (net, changes) in &raw {
        let name = &relevant[net];
        let (wave, held) = clean(name, changes, start, end, x_limit, scale).map_err(|error| anyhow!("{}: {error}", vcd.file))?;
        for (z, (count, total)) in [(false, held[0]), (true, held[1])] {
            if count > 0 {
                stretches.push(Stretch { net: name.clone(), z, count, total: total as f64 * scale });
            }
        }
        waves.insert(*net, wave);
    }
    let constant = |value: bool| Wave { start: value, changes: Vec::new() };
    let fixed = [constant(false), constant(true)];

    // alpha of every pMOS
    let span = (end - start) as f64;
    let mut devices = Vec::new();
    for (instance, table) in design.instances.iter().zip(&tables) {
        let wave_of = |input: &String| -> &Wave {
            let net = instance.pins[input];
            match design.nets[net].constant() {
                Some(value) => &fixed[value as usize],
                None => &waves[&net],
            }
        };
        let inputs: Vec<&Wave> = table.inputs.iter().map(wave_of).collect();
        let alphas: Vec<f64> = match &table.stress {
            Stress::Static { low } => {
                let times = vector_times(&inputs, start, end);
                (0..table.pmos.len()).map(|p| times.iter().zip(low).filter(|(_, row)| row[p]).map(|(time, _)| *time as f64).sum::<f64>() / span).collect()
            }
            Stress::Domino { clock, roles, .. } => {
                let position = table.inputs.iter().position(|input| input == clock).ok_or_else(|| anyhow!("stress table of {}: clock {clock} is not an input", table.cell))?;
                let others: Vec<(&str, &Wave)> = table.inputs.iter().zip(&inputs).enumerate().filter(|(i, _)| *i != position).map(|(_, (input, wave))| (input.as_str(), *wave)).collect();
                let named: Vec<(String, &Wave)> = others.iter().map(|(input, wave)| (format!("{} of instance {}", relevant.get(&instance.pins[*input]).cloned().unwrap_or_else(|| input.to_string()), instance.name), *wave)).collect();
                let named: Vec<(&str, &Wave)> = named.iter().map(|(name, wave)| (name.as_str(), *wave)).collect();
                let low = domino_times(inputs[position], &named, start, end, scale).map_err(|error| anyhow!("{}: {error}", vcd.file))?;
                roles
                    .iter()
                    .map(|role| match role {
                        Role::Precharge => low[0],
                        Role::Keeper => low[1],
                        Role::Inverter => low[2],
                    } as f64 / span)
                    .collect()
            }
        };
        devices.push(table.pmos.iter().zip(alphas).map(|(pmos, alpha)| Device { device: pmos.device.clone(), gate: pmos.gate.clone(), alpha }).collect());
    }
    Ok(Activity { scope: scope.to_string(), start: start as f64 * scale, end: end as f64 * scale, settled: settled as f64 * scale, stretches, devices })
}

/// Shift of every instance: the largest dVth of its pMOS after `seconds` of
/// this activity. A shift above the largest characterised one is an error that
/// gives the longest lifetime the libraries cover at the instance's largest alpha.
pub fn shifts(design: &Design, activity: &Activity, seconds: f64, largest: f64) -> Result<Vec<Vec<f64>>> {
    let mut out = Vec::new();
    for (instance, devices) in design.instances.iter().zip(&activity.devices) {
        let values: Vec<f64> = devices.iter().map(|device| nbti::dvth(device.alpha, seconds)).collect::<Result<_>>()?;
        let worst = values.iter().copied().fold(0.0, f64::max);
        if worst > largest {
            let alpha = devices.iter().map(|device| device.alpha).fold(0.0, f64::max);
            let limit = nbti::time_to_shift(largest, alpha);
            bail!(
                "instance {} ({}) shifts by {:.2} mV, above the {:.0} mV of the libraries; at its largest alpha of {:.4} the libraries cover {:.3e} s ({:.2} years)",
                instance.name,
                instance.cell,
                worst * 1e3,
                largest * 1e3,
                alpha,
                limit,
                limit / nbti::SECONDS_PER_YEAR
            );
        }
        out.push(values);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use Level::{One, Zero, X, Z};

    const NS: u64 = 1000;

    #[test]
    fn z_keeps_the_last_driven_value_and_is_counted() {
        let raw = [(0, X), (100, One), (2000, Z), (2050, Zero), (4000, Z)];
        let (wave, held) = clean("shared", &raw, 100, 5 * NS, NS, 1e-12).unwrap();
        assert_eq!(wave, Wave { start: true, changes: vec![(2050, false)] });
        assert_eq!(held[1], (2, 50 + 1000));
        assert_eq!(held[0], (0, 0));
    }

    #[test]
    fn x_up_to_the_limit_keeps_the_value_from_before() {
        // x for exactly 1 ns holds, 1 ps longer fails
        let raw = [(0, One), (1000, X), (2000, Zero)];
        let (wave, held) = clean("n1", &raw, 0, 3 * NS, NS, 1e-12).unwrap();
        assert_eq!(wave.changes, vec![(2000, false)]);
        assert_eq!(held[0], (1, 1000));
        let raw = [(0, One), (1000, X), (2001, Zero)];
        let message = clean("n1", &raw, 0, 3 * NS, NS, 1e-12).unwrap_err().to_string();
        assert!(message.contains("net n1 is x for 1001.0 ps from 1.000 ns"), "{message}");
    }

    #[test]
    fn a_net_never_driven_fails_with_net_and_time() {
        let message = clean("n2", &[(0, X), (500, Z)], 100, NS, NS, 1e-12).unwrap_err().to_string();
        assert!(message.contains("n2"), "{message}");
        let message = clean("n3", &[(0, Z)], 0, NS, NS, 1e-12).unwrap_err().to_string();
        assert!(message.contains("net n3 is z at 0.000 ns and was never 0 or 1 before it"), "{message}");
    }

    #[test]
    fn vector_times_weight_each_vector_by_its_time() {
        // A high over [0, 2) of 4 ns, B high over [1, 4): vectors (A B) 10 for 1, 11 for 1, 01 for 2
        let a = Wave { start: true, changes: vec![(2 * NS, false)] };
        let b = Wave { start: false, changes: vec![(NS, true)] };
        assert_eq!(vector_times(&[&a, &b], 0, 4 * NS), vec![0, 2 * NS, NS, NS]);
        assert_eq!(vector_times(&[&b, &a], 0, 4 * NS), vec![0, NS, 2 * NS, NS]);
    }

    #[test]
    fn domino_node_follows_phase_and_history() {
        // clock 2 ns period, high first; IN0 high from 0.5 to 2 ns, so it evaluates in the first phase only
        let clock = Wave { start: true, changes: vec![(NS, false), (2 * NS, true), (3 * NS, false)] };
        let input = Wave { start: false, changes: vec![(NS / 2, true), (NS, false)] };
        let low = domino_times(&clock, &[("in0", &input)], 0, 4 * NS, 1e-12).unwrap();
        // clock low 2 ns; node low from 0.5 to 1 ns
        assert_eq!(low, [2 * NS, 4 * NS - NS / 2, NS / 2]);

        // the input may fall at the instant the clock falls, and never while it is high
        let late = Wave { start: false, changes: vec![(NS / 2, true), (NS * 3 / 4, false)] };
        let message = domino_times(&clock, &[("in0 of u0", &late)], 0, 4 * NS, 1e-12).unwrap_err().to_string();
        assert!(message.contains("domino input in0 of u0 falls at 0.750 ns while the clock is high"), "{message}");
    }

    #[test]
    fn shift_is_the_largest_dvth_in_either_order() {
        use crate::calc::delay::Design;
        let design = Design { file: "t.v".into(), module: "t".into(), nets: Vec::new(), instances: vec![instance("u0"), instance("u1")], inputs: Vec::new(), outputs: Vec::new(), order: vec![0, 1] };
        let device = |alpha: f64| Device { device: "M".into(), gate: "A".into(), alpha };
        let activity = Activity { scope: "tb.dut".into(), start: 0.0, end: 1.0, settled: 0.0, stretches: Vec::new(), devices: vec![vec![device(0.3), device(0.6)], vec![device(0.6), device(0.3)]] };
        let seconds = 1e8;
        let values = shifts(&design, &activity, seconds, 0.08).unwrap();
        let largest = nbti::dvth(0.6, seconds).unwrap();
        for (k, instance) in values.iter().enumerate() {
            assert_eq!(instance.iter().copied().fold(0.0, f64::max), largest, "instance {k}");
        }
    }

    #[test]
    fn a_shift_just_past_80_millivolts_fails_with_the_lifetime_covered() {
        use crate::calc::delay::Design;
        let design = Design { file: "t.v".into(), module: "t".into(), nets: Vec::new(), instances: vec![instance("u7")], inputs: Vec::new(), outputs: Vec::new(), order: vec![0] };
        // alpha 1 reaches 80 mV at (0.08 / b)^(1 / n) seconds
        let limit = (0.08 / nbti::B).powf(1.0 / nbti::N);
        let activity = Activity { scope: "tb".into(), start: 0.0, end: 1.0, settled: 0.0, stretches: Vec::new(), devices: vec![vec![Device { device: "M1".into(), gate: "A".into(), alpha: 1.0 }]] };
        assert!(shifts(&design, &activity, limit * 0.999, 0.08).is_ok());
        let message = shifts(&design, &activity, limit * 1.001, 0.08).unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("instance u7 (nand2) shifts by 80.01 mV, above the 80 mV of the libraries"), "{message}");
        assert!(message.contains(&format!("{:.2} years", limit / nbti::SECONDS_PER_YEAR)), "{message}");
    }

    fn instance(name: &str) -> crate::calc::delay::Instance {
        crate::calc::delay::Instance { name: name.into(), cell: "nand2".into(), line: 1, pins: Default::default() }
    }
}
