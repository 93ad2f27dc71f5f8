// calc against OpenSTA's own delay calculation

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Agreement that calc must reach: 0.5 ps or 0.1%, whichever is larger.
pub const ABSOLUTE: f64 = 0.5e-12;
pub const RELATIVE: f64 = 1e-3;

/// A `when` condition in one spelling for both tools: no spaces or
/// parentheses, `*` for and, `+` for or, and `-` for none.
pub fn condition(when: Option<&str>) -> String {
    match when {
        None => "-".to_string(),
        Some(text) => text.chars().filter(|c| !c.is_whitespace() && *c != '(' && *c != ')').map(|c| match c {
            '&' => '*',
            '|' => '+',
            other => other,
        }).collect(),
    }
}

/// One compared figure: an arc delay, a pin's arrival or slew, or an output's arrival.
pub type Key = String;

/// Figures by key, in seconds.
#[derive(Debug, Default)]
pub struct Figures {
    pub values: BTreeMap<Key, f64>,
}

fn insert(figures: &mut Figures, key: String, value: f64, place: &str) -> Result<()> {
    if figures.values.insert(key.clone(), value).is_some() {
        bail!("{place}: {key} is given twice");
    }
    Ok(())
}

fn nanoseconds(text: &str, place: &str) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| anyhow!("{place}: {text:?} is not a number"))?;
    if !value.is_finite() {
        bail!("{place}: {text:?} is not a finite number");
    }
    Ok(value * 1e-9)
}

fn rise_word(word: &str, place: &str) -> Result<&'static str> {
    match word {
        "rise" => Ok("rise"),
        "fall" => Ok("fall"),
        _ => bail!("{place}: edge {word:?} is neither rise nor fall"),
    }
}

/// Read the figures that `jostle calc --arcs` writes.
pub fn read_calc(text: &str, file: &str) -> Result<Figures> {
    let mut figures = Figures::default();
    for (number, line) in text.lines().enumerate() {
        let place = format!("{file}:{}", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["arc", instance, from, to, role, when, from_edge, to_edge, delay, _slew] => {
                let key = format!("delay {instance} {from} {to} {role} {when} {} {}", rise_word(from_edge, &place)?, rise_word(to_edge, &place)?);
                insert(&mut figures, key, nanoseconds(delay, &place)?, &place)?;
            }
            ["pin", pin, edge, arrival, slew] => {
                let edge = rise_word(edge, &place)?;
                insert(&mut figures, format!("arrival {pin} {edge}"), nanoseconds(arrival, &place)?, &place)?;
                insert(&mut figures, format!("slew {pin} {edge}"), nanoseconds(slew, &place)?, &place)?;
            }
            ["output", port, edge, arrival] => {
                insert(&mut figures, format!("output {port} {}", rise_word(edge, &place)?), nanoseconds(arrival, &place)?, &place)?;
            }
            _ => bail!("{place}: line cannot be read: {line:?}"),
        }
    }
    if figures.values.is_empty() {
        bail!("{file}: no figure");
    }
    Ok(figures)
}

fn transition(word: &str, place: &str) -> Result<&'static str> {
    match word {
        "^" | "Z1" | "0Z" => Ok("rise"),
        "v" | "Z0" | "1Z" => Ok("fall"),
        _ => bail!("{place}: transition {word:?} is not known"),
    }
}

fn role(words: &[&str], place: &str) -> Result<&'static str> {
    match words {
        ["combinational"] => Ok("combinational"),
        ["tristate", "enable"] => Ok("three_state_enable"),
        ["tristate", "disable"] => Ok("three_state_disable"),
        _ => bail!("{place}: timing role {:?} is not one calc times", words.join(" ")),
    }
}

/// Read what sta/calc_paths.tcl prints. Every line must be understood, and the
/// output must run from its first marker to its last.
pub fn read_sta(text: &str, file: &str) -> Result<Figures> {
    let mut figures = Figures::default();
    let mut lines = text.lines().enumerate().peekable();
    let mut begun = false;
    let mut ended = false;
    let mut pins: Option<(String, String, String)> = None;
    let mut group: Option<(String, String)> = None;
    let mut output: Option<(String, &'static str, bool)> = None;
    while let Some((number, line)) = lines.next() {
        let place = format!("{file}:{}", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        if !begun {
            if words.first() == Some(&"jostle") && words.get(1) == Some(&"calc_paths") {
                begun = true;
            } else if line.starts_with("Warning") || line.starts_with("Error") {
                bail!("{place}: OpenSTA printed {line:?}");
            }
            continue;
        }
        if line.starts_with("Warning") || line.starts_with("Error") {
            bail!("{place}: OpenSTA printed {line:?}");
        }
        match words.as_slice() {
            ["jostle", "calc_paths", "end"] => {
                ended = true;
                break;
            }
            ["edges", instance, from, to] => {
                pins = Some((instance.to_string(), from.to_string(), to.to_string()));
                group = None;
                output = None;
            }
            [from, "->", to, rest @ ..] if pins.as_ref().is_some_and(|(_, f, t)| f == from && t == to) && !rest.is_empty() => {
                group = Some((role(rest, &place)?.to_string(), "-".to_string()));
            }
            ["Condition:", expression @ ..] if group.is_some() => {
                let (_, when) = group.as_mut().unwrap();
                *when = condition(Some(&expression.join(" ")));
            }
            [from_edge, "->", to_edge, values] if group.is_some() => {
                let (instance, from, to) = pins.as_ref().unwrap();
                let (role, when) = group.as_ref().unwrap();
                let late = values.rsplit(':').next().ok_or_else(|| anyhow!("{place}: no delay in {line:?}"))?;
                let key = format!("delay {instance} {from} {to} {role} {when} {} {}", transition(from_edge, &place)?, transition(to_edge, &place)?);
                insert(&mut figures, key, nanoseconds(late, &place)?, &place)?;
            }
            ["pin", pin, edge, arrival, slew] => {
                let edge = rise_word(edge, &place)?;
                insert(&mut figures, format!("arrival {pin} {edge}"), nanoseconds(arrival, &place)?, &place)?;
                insert(&mut figures, format!("slew {pin} {edge}"), nanoseconds(slew, &place)?, &place)?;
                group = None;
            }
            ["output", port, edge] => {
                output = Some((port.to_string(), rise_word(edge, &place)?, false));
                pins = None;
                group = None;
            }
            [endpoint, "(output)", _required, actual, _slack, ..] if output.as_ref().is_some_and(|(port, _, done)| port == endpoint && !done) => {
                let (port, edge, done) = output.as_mut().unwrap();
                insert(&mut figures, format!("output {port} {edge}"), nanoseconds(actual, &place)?, &place)?;
                *done = true;
            }
            [] => {}
            _ if output.is_some() && (line.starts_with("max_delay") || line.starts_with("---") || words.first() == Some(&"Required") || words.first() == Some(&"Endpoint")) => {}
            _ => bail!("{place}: line cannot be read: {line:?}"),
        }
    }
    if !begun {
        bail!("{file}: no `jostle calc_paths` line, so OpenSTA did not reach the script");
    }
    if !ended {
        bail!("{file}: ends before `jostle calc_paths end`");
    }
    if let Some((port, edge, false)) = output {
        bail!("{file}: no arrival is reported at output {port} {edge}");
    }
    Ok(figures)
}

/// The result of one comparison.
#[derive(Debug)]
pub struct Agreement {
    pub compared: usize,
    /// worst difference (calc less OpenSTA) and its key, in s
    pub worst: Option<(String, f64, f64)>,
    pub misses: Vec<String>,
}

/// Whether two figures agree within 0.5 ps or 0.1% of OpenSTA's.
pub fn agrees(calc: f64, sta: f64) -> bool {
    (calc - sta).abs() <= ABSOLUTE.max(RELATIVE * sta.abs())
}

/// Compare every figure. A figure that only one side gives is a miss.
pub fn compare(calc: &Figures, sta: &Figures) -> Agreement {
    let mut agreement = Agreement { compared: 0, worst: None, misses: Vec::new() };
    for (key, &theirs) in &sta.values {
        let Some(&ours) = calc.values.get(key) else {
            agreement.misses.push(format!("{key}: OpenSTA gives {:.4} ps and calc nothing", theirs * 1e12));
            continue;
        };
        agreement.compared += 1;
        let difference = ours - theirs;
        if agreement.worst.as_ref().is_none_or(|(_, worst, _)| difference.abs() > worst.abs()) {
            agreement.worst = Some((key.clone(), difference, theirs));
        }
        if !agrees(ours, theirs) {
            agreement.misses.push(format!("{key}: calc {:.4} ps, OpenSTA {:.4} ps, {:+.4} ps", ours * 1e12, theirs * 1e12, difference * 1e12));
        }
    }
    for (key, &ours) in &calc.values {
        if !sta.values.contains_key(key) {
            agreement.misses.push(format!("{key}: calc gives {:.4} ps and OpenSTA nothing", ours * 1e12));
        }
    }
    agreement
}

/// Compare the two files and describe the result.
pub fn check_files(calc_path: &Path, sta_path: &Path) -> Result<Agreement> {
    let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
    let calc = read_calc(&read(calc_path)?, &calc_path.display().to_string())?;
    let sta = read_sta(&read(sta_path)?, &sta_path.display().to_string())?;
    Ok(compare(&calc, &sta))
}

#[cfg(test)]
mod tests {
    use super::*;

    const STA: &str = "noise before the script\njostle calc_paths lib/x.lib\nedges u1 A Y\nA -> Y combinational\n  ^ -> v 0.038919:0.038919\n  v -> ^ 0.052247:0.052247\nA -> Y combinational\n  Condition: !B\n  ^ -> v 0.010000:0.020000\npin u1/A rise 0.000000 0.020000\npin u1/A fall 0.000000 0.020000\noutput y rise\nmax_delay/setup group virtual\n\n                                        Required      Actual\nEndpoint                                   Delay       Delay       Slack\n------------------------------------------------------------------------\ny (output)                            100.000000    0.052247   99.947754 (MET)\n\njostle calc_paths end\n";

    const CALC: &str = "arc u1 A Y combinational - rise fall 0.038919000 0.01\narc u1 A Y combinational - fall rise 0.052247000 0.01\narc u1 A Y combinational !B rise fall 0.020000000 0.01\npin u1/A rise 0 0.02\npin u1/A fall 0 0.02\noutput y rise 0.052247\n";

    #[test]
    fn both_sides_read_alike_and_agree() {
        let sta = read_sta(STA, "sta.txt").unwrap();
        let calc = read_calc(CALC, "calc.txt").unwrap();
        assert_eq!(sta.values.len(), 8);
        assert_eq!(sta.values.keys().collect::<Vec<_>>(), calc.values.keys().collect::<Vec<_>>());
        let agreement = compare(&calc, &sta);
        assert_eq!((agreement.compared, agreement.misses.len()), (8, 0));
    }

    #[test]
    fn agreement_just_inside_and_just_past_each_limit() {
        let ps = 1e-12;
        // 0.5 ps rules below 500 ps, 0.1% above
        assert!(agrees(100.499 * ps, 100.0 * ps) && agrees(99.501 * ps, 100.0 * ps));
        assert!(!agrees(100.501 * ps, 100.0 * ps) && !agrees(99.499 * ps, 100.0 * ps));
        assert!(agrees(1000.99 * ps, 1000.0 * ps) && !agrees(1001.01 * ps, 1000.0 * ps));
    }

    #[test]
    fn the_worst_difference_is_found_in_either_order() {
        let figures = |pairs: &[(&str, f64)]| Figures { values: pairs.iter().map(|(key, value)| (key.to_string(), *value)).collect() };
        let sta = figures(&[("a", 1.0), ("b", 1.0)]);
        for calc in [figures(&[("a", 1.1), ("b", 1.3)]), figures(&[("a", 1.3), ("b", 1.1)])] {
            let agreement = compare(&calc, &sta);
            let (key, difference, _) = agreement.worst.unwrap();
            assert!((difference - 0.3).abs() < 1e-12);
            assert_eq!(key, if calc.values["a"] > 1.2 { "a" } else { "b" });
        }
    }

    #[test]
    fn a_figure_on_one_side_only_is_a_miss() {
        let sta = read_sta(STA, "sta.txt").unwrap();
        let short = CALC.lines().skip(1).collect::<Vec<_>>().join("\n");
        let agreement = compare(&read_calc(&short, "calc.txt").unwrap(), &sta);
        assert_eq!(agreement.misses.len(), 1);
        assert!(agreement.misses[0].contains("OpenSTA gives 38.9190 ps and calc nothing"), "{:?}", agreement.misses);
        let extra = format!("{CALC}output w fall 0.1\n");
        let agreement = compare(&read_calc(&extra, "calc.txt").unwrap(), &sta);
        assert!(agreement.misses[0].contains("calc gives 100.0000 ps and OpenSTA nothing"), "{:?}", agreement.misses);
    }

    #[test]
    fn garbled_truncated_or_warned_input_fails_with_file_and_line() {
        let message = read_calc("arc u1 A Y combinational - rise fall x 0.1\n", "calc.txt").unwrap_err().to_string();
        assert!(message.starts_with("calc.txt:1:"), "{message}");
        assert!(read_calc("", "calc.txt").unwrap_err().to_string().contains("no figure"));
        let cut = &STA[..STA.find("jostle calc_paths end").unwrap()];
        assert!(read_sta(cut, "sta.txt").unwrap_err().to_string().contains("ends before"));
        let warned = STA.replace("pin u1/A fall", "Warning: something\npin u1/A fall");
        assert!(read_sta(&warned, "sta.txt").unwrap_err().to_string().starts_with("sta.txt:11:"));
        let odd = STA.replace("  ^ -> v 0.038919:0.038919", "  ^ -> q 0.038919:0.038919");
        assert!(read_sta(&odd, "sta.txt").unwrap_err().to_string().contains("transition \"q\""));
        assert!(read_sta("Error: cannot read\n", "sta.txt").unwrap_err().to_string().contains("OpenSTA printed"));
        assert!(read_sta("", "sta.txt").unwrap_err().to_string().contains("did not reach the script"));
    }
}
