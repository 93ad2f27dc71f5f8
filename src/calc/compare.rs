// calc against OpenSTA's own delay calculation

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Agreement that calc must reach: 0.5 ps or 0.1%, whichever is larger.
pub const ABSOLUTE: f64 = 0.5e-12;
pub const RELATIVE: f64 = 1e-3;

/// Agreement of the delays that OpenSTA reads back from calc's SDF.
pub const SDF_ABSOLUTE: f64 = 0.5e-12;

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

/// Which OpenSTA script printed a report.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Source {
    /// sta/calc_paths.tcl, with OpenSTA's own delay calculation
    Library,
    /// sta/calc_sdf.tcl, with every cell arc from calc's SDF
    Sdf,
}

impl Source {
    fn marker(self) -> &'static str {
        match self {
            Source::Library => "calc_paths",
            Source::Sdf => "calc_sdf",
        }
    }
}

/// The table of `report_annotated_delay -cell -report_unannotated`.
#[derive(Debug, Default)]
struct Annotation {
    heading: bool,
    cells: Option<[usize; 3]>,
    totals: Option<[usize; 3]>,
    listing: bool,
}

impl Annotation {
    fn read(&mut self, words: &[&str], line: &str, place: &str) -> Result<()> {
        let counts = |texts: &[&str]| -> Result<[usize; 3]> {
            let mut out = [0; 3];
            for (slot, text) in out.iter_mut().zip(texts) {
                *slot = text.parse().map_err(|_| anyhow!("{place}: {text:?} is not a count in {line:?}"))?;
            }
            Ok(out)
        };
        match words {
            [] => {}
            _ if self.listing => bail!("{place}: OpenSTA lists a cell arc that the SDF left unannotated: {:?}", line.trim()),
            ["Not"] => {}
            ["Delay", "type", "Total", "Annotated", "Annotated"] => self.heading = true,
            [dashes] if dashes.chars().all(|c| c == '-') => {}
            ["cell", "arcs", rest @ ..] if rest.len() == 3 && self.cells.is_none() => self.cells = Some(counts(rest)?),
            [_, _, _] if self.cells.is_some() && self.totals.is_none() => self.totals = Some(counts(words)?),
            ["Unannotated", "Arcs"] => self.listing = true,
            _ => bail!("{place}: line of the annotation table cannot be read: {line:?}"),
        }
        Ok(())
    }

    /// Check that every cell arc is annotated, and return the number of edges.
    fn edges(&self, file: &str) -> Result<usize> {
        let Some([total, annotated, missing]) = self.cells else {
            bail!("{file}: the annotation table has no `cell arcs` row");
        };
        if !self.heading || self.totals.is_none() || !self.listing {
            bail!("{file}: the annotation table lacks its heading, its total or its list of unannotated arcs");
        }
        if self.totals != self.cells {
            bail!("{file}: the annotation table's total {:?} differs from its cell arcs {:?}", self.totals.unwrap_or_default(), [total, annotated, missing]);
        }
        if total == 0 || annotated != total || missing != 0 {
            bail!("{file}: the SDF annotates {annotated} of {total} cell edges, {missing} not");
        }
        Ok(total)
    }
}

/// Read what sta/calc_paths.tcl prints.
pub fn read_sta(text: &str, file: &str) -> Result<Figures> {
    read_report(text, file, Source::Library)
}

/// Read what sta/calc_sdf.tcl prints, with every arc annotated from the SDF.
pub fn read_sdf_report(text: &str, file: &str) -> Result<Figures> {
    read_report(text, file, Source::Sdf)
}

/// Read an OpenSTA report. Every line must be understood, and the output
/// must run from its first marker to its last. With the SDF, every cell edge
/// and every arc of each edge must be annotated, and a pin line carries no slew.
fn read_report(text: &str, file: &str, source: Source) -> Result<Figures> {
    let marker = source.marker();
    let mut figures = Figures::default();
    let mut begun = false;
    let mut ended = false;
    let mut pins: Option<(String, String, String)> = None;
    let mut group: Option<(String, String)> = None;
    let mut output: Option<(String, &'static str, bool)> = None;
    let mut annotation: Option<Annotation> = None;
    let mut edge_count = 0usize;
    // arcs read since the last `edges` line, until its `annotated` line
    let mut unchecked: Option<usize> = None;
    for (number, line) in text.lines().enumerate() {
        let place = format!("{file}:{}", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        if !begun {
            if words.first() == Some(&"jostle") && words.get(1) == Some(&marker) {
                begun = true;
            } else if line.starts_with("Warning") || line.starts_with("Error") {
                bail!("{place}: OpenSTA printed {line:?}");
            }
            continue;
        }
        if line.starts_with("Warning") || line.starts_with("Error") {
            bail!("{place}: OpenSTA printed {line:?}");
        }

        // the annotation table runs up to the first line of another section
        let closes = matches!(words.first(), Some(&"edges") | Some(&"pin") | Some(&"output") | Some(&"jostle"));
        if let Some(table) = annotation.as_mut().filter(|_| source == Source::Sdf && pins.is_none() && output.is_none() && !closes) {
            table.read(&words, line, &place)?;
            continue;
        }
        if let (true, Some(count)) = (closes, unchecked) {
            let (instance, from, to) = pins.clone().unwrap_or_default();
            bail!("{place}: no `annotated` line follows the {count} arcs of {instance} {from} to {to}");
        }
        match words.as_slice() {
            ["jostle", m, "end"] if *m == marker => {
                ended = true;
                break;
            }
            ["annotation"] if source == Source::Sdf && annotation.is_none() && edge_count == 0 => annotation = Some(Annotation::default()),
            ["edges", instance, from, to] => {
                if source == Source::Sdf && annotation.is_none() {
                    bail!("{place}: edges come before the annotation table");
                }
                pins = Some((instance.to_string(), from.to_string(), to.to_string()));
                group = None;
                output = None;
                unchecked = (source == Source::Sdf).then_some(0);
            }
            [from, "->", to, rest @ ..] if pins.as_ref().is_some_and(|(_, f, t)| f == from && t == to) && !rest.is_empty() => {
                group = Some((role(rest, &place)?.to_string(), "-".to_string()));
                edge_count += 1;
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
                if let Some(count) = unchecked.as_mut() {
                    *count += 1;
                }
            }
            ["annotated", instance, from, to, annotated, "of", total] if unchecked.is_some() && pins.as_ref().is_some_and(|(i, f, t)| i == instance && f == from && t == to) => {
                let count = |text: &str| text.parse::<usize>().map_err(|_| anyhow!("{place}: {text:?} is not a count"));
                let (annotated, total) = (count(annotated)?, count(total)?);
                let read = unchecked.take().unwrap_or_default();
                if total != read {
                    bail!("{place}: OpenSTA counts {total} arcs of {instance} {from} to {to}, and report_edges printed {read}");
                }
                if annotated != total {
                    bail!("{place}: the SDF annotates {annotated} of the {total} arcs of {instance} {from} to {to}");
                }
                group = None;
            }
            ["pin", pin, edge, arrival, slew] if source == Source::Library => {
                let edge = rise_word(edge, &place)?;
                insert(&mut figures, format!("arrival {pin} {edge}"), nanoseconds(arrival, &place)?, &place)?;
                insert(&mut figures, format!("slew {pin} {edge}"), nanoseconds(slew, &place)?, &place)?;
                group = None;
            }
            ["pin", pin, edge, arrival] if source == Source::Sdf => {
                insert(&mut figures, format!("arrival {pin} {}", rise_word(edge, &place)?), nanoseconds(arrival, &place)?, &place)?;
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
        bail!("{file}: no `jostle {marker}` line, so OpenSTA did not reach the script");
    }
    if !ended {
        bail!("{file}: ends before `jostle {marker} end`");
    }
    if let Some((port, edge, false)) = output {
        bail!("{file}: no arrival is reported at output {port} {edge}");
    }
    if source == Source::Sdf {
        let Some(annotation) = &annotation else {
            bail!("{file}: no annotation table");
        };
        let edges = annotation.edges(file)?;
        if edges != edge_count {
            bail!("{file}: the annotation table counts {edges} cell edges, and report_edges printed {edge_count}");
        }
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
    /// every compared key with calc's figure and OpenSTA's, in s
    pub pairs: Vec<(String, f64, f64)>,
}

/// Whether two figures agree within 0.5 ps or 0.1% of OpenSTA's.
pub fn agrees(calc: f64, sta: f64) -> bool {
    (calc - sta).abs() <= ABSOLUTE.max(RELATIVE * sta.abs())
}

/// Whether a figure read back through the SDF agrees within 0.5 ps.
pub fn agrees_through_sdf(calc: f64, sta: f64) -> bool {
    (calc - sta).abs() <= SDF_ABSOLUTE
}

/// Compare every figure within 0.5 ps or 0.1%. A figure that only one side gives is a miss.
pub fn compare(calc: &Figures, sta: &Figures) -> Agreement {
    compare_by(calc, sta, agrees)
}

/// Compare every figure with the test given. A figure that only one side gives is a miss.
pub fn compare_by(calc: &Figures, sta: &Figures, agree: fn(f64, f64) -> bool) -> Agreement {
    let mut agreement = Agreement { compared: 0, worst: None, misses: Vec::new(), pairs: Vec::new() };
    for (key, &theirs) in &sta.values {
        let Some(&ours) = calc.values.get(key) else {
            agreement.misses.push(format!("{key}: OpenSTA gives {:.4} ps and calc nothing", theirs * 1e12));
            continue;
        };
        agreement.compared += 1;
        agreement.pairs.push((key.clone(), ours, theirs));
        let difference = ours - theirs;
        if agreement.worst.as_ref().is_none_or(|(_, worst, _)| difference.abs() > worst.abs()) {
            agreement.worst = Some((key.clone(), difference, theirs));
        }
        if !agree(ours, theirs) {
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

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Compare the two files and describe the result.
pub fn check_files(calc_path: &Path, sta_path: &Path) -> Result<Agreement> {
    let calc = read_calc(&read(calc_path)?, &calc_path.display().to_string())?;
    let sta = read_sta(&read(sta_path)?, &sta_path.display().to_string())?;
    Ok(compare(&calc, &sta))
}

/// Calc's figures less its slews, which OpenSTA does not take from an SDF.
pub fn without_slews(calc: Figures) -> Figures {
    Figures { values: calc.values.into_iter().filter(|(key, _)| !key.starts_with("slew ")).collect() }
}

/// Compare calc's figures with OpenSTA's timing of calc's SDF, within 0.5 ps.
pub fn check_sdf_files(calc_path: &Path, sta_path: &Path) -> Result<Agreement> {
    let calc = without_slews(read_calc(&read(calc_path)?, &calc_path.display().to_string())?);
    let sta = read_sdf_report(&read(sta_path)?, &sta_path.display().to_string())?;
    Ok(compare_by(&calc, &sta, agrees_through_sdf))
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

    const SDF_STA: &str = "jostle calc_sdf out/t.sdf\nannotation\n                                                          Not   \nDelay type                        Total    Annotated   Annotated\n----------------------------------------------------------------\ncell arcs                             2           2           0\n----------------------------------------------------------------\n                                      2           2           0\n\nUnannotated Arcs\nedges u1 A Y\nA -> Y combinational\n  ^ -> v 0.038919:0.038919\n  v -> ^ 0.052247:0.052247\nA -> Y combinational\n  Condition: !B\n  ^ -> v 0.010000:0.020000\nannotated u1 A Y 3 of 3\npin u1/A rise 0.000000\npin u1/A fall 0.000000\noutput y rise\nmax_delay/setup group virtual\n\n                                        Required      Actual\nEndpoint                                   Delay       Delay       Slack\n------------------------------------------------------------------------\ny (output)                            100.000000    0.052247   99.947754 (MET)\n\njostle calc_sdf end\n";

    fn sdf_check(sta: &str) -> Result<Agreement> {
        let calc = without_slews(read_calc(CALC, "calc.txt")?);
        Ok(compare_by(&calc, &read_sdf_report(sta, "sta.txt")?, agrees_through_sdf))
    }

    #[test]
    fn an_sdf_report_reads_and_agrees_without_slews() {
        let sta = read_sdf_report(SDF_STA, "sta.txt").unwrap();
        assert_eq!(sta.values.len(), 6);
        assert!(sta.values.keys().all(|key| !key.starts_with("slew ")));
        let agreement = sdf_check(SDF_STA).unwrap();
        assert_eq!((agreement.compared, agreement.misses.len()), (6, 0), "{:?}", agreement.misses);
        assert_eq!(agreement.pairs.iter().filter(|(key, _, _)| key == "output y rise").count(), 1);
    }

    #[test]
    fn through_the_sdf_the_bound_is_half_a_picosecond_on_each_side() {
        let ps = 1e-12;
        assert!(agrees_through_sdf(100.499 * ps, 100.0 * ps) && agrees_through_sdf(99.501 * ps, 100.0 * ps));
        assert!(!agrees_through_sdf(100.501 * ps, 100.0 * ps) && !agrees_through_sdf(99.499 * ps, 100.0 * ps));
        // no 0.1% at large delays
        assert!(!agrees_through_sdf(1000.6 * ps, 1000.0 * ps) && agrees(1000.6 * ps, 1000.0 * ps));

        // an arc and an output just past it, each way
        for (from, to) in [("0.052247:0.052247", "0.052748:0.052748"), ("0.052247:0.052247", "0.051746:0.051746")] {
            let agreement = sdf_check(&SDF_STA.replace(from, to)).unwrap();
            assert_eq!(agreement.misses.len(), 1, "{:?}", agreement.misses);
            assert!(agreement.misses[0].starts_with("delay u1 A Y combinational - fall rise"), "{:?}", agreement.misses);
        }
        for actual in ["0.052748", "0.051746"] {
            let agreement = sdf_check(&SDF_STA.replace("100.000000    0.052247", &format!("100.000000    {actual}"))).unwrap();
            assert_eq!(agreement.misses.len(), 1);
            assert!(agreement.misses[0].starts_with("output y rise"), "{:?}", agreement.misses);
        }
        let inside = sdf_check(&SDF_STA.replace("100.000000    0.052247", "100.000000    0.052746")).unwrap();
        assert!(inside.misses.is_empty());
    }

    #[test]
    fn the_worst_through_the_sdf_is_found_in_either_order() {
        let figures = |pairs: &[(&str, f64)]| Figures { values: pairs.iter().map(|(key, value)| (key.to_string(), *value)).collect() };
        let sta = figures(&[("a", 1e-10), ("b", 1e-10)]);
        for (calc, key) in [(figures(&[("a", 1.001e-10), ("b", 1.004e-10)]), "b"), (figures(&[("a", 1.004e-10), ("b", 1.001e-10)]), "a")] {
            let agreement = compare_by(&calc, &sta, agrees_through_sdf);
            let (worst, difference, _) = agreement.worst.unwrap();
            assert_eq!(worst, key);
            assert!((difference - 0.4e-12).abs() < 1e-18);
            assert!(agreement.misses.is_empty());
        }
    }

    #[test]
    fn a_missing_section_fails() {
        let no_table = SDF_STA.replace(&SDF_STA[SDF_STA.find("annotation\n").unwrap()..SDF_STA.find("edges u1").unwrap()], "");
        assert!(read_sdf_report(&no_table, "sta.txt").unwrap_err().to_string().contains("before the annotation table"));
        let no_list = SDF_STA.replace("Unannotated Arcs\n", "");
        assert!(read_sdf_report(&no_list, "sta.txt").unwrap_err().to_string().contains("lacks its heading, its total or its list"));
        let no_count = SDF_STA.replace("annotated u1 A Y 3 of 3\n", "");
        assert!(read_sdf_report(&no_count, "sta.txt").unwrap_err().to_string().contains("no `annotated` line follows the 3 arcs of u1 A to Y"));
        let cut = &SDF_STA[..SDF_STA.find("jostle calc_sdf end").unwrap()];
        assert!(read_sdf_report(cut, "sta.txt").unwrap_err().to_string().contains("ends before `jostle calc_sdf end`"));
        let no_edges = SDF_STA.replace(&SDF_STA[SDF_STA.find("edges u1").unwrap()..SDF_STA.find("pin u1/A rise").unwrap()], "");
        assert!(read_sdf_report(&no_edges, "sta.txt").unwrap_err().to_string().contains("counts 2 cell edges, and report_edges printed 0"));
        let more = SDF_STA.replace("2           2           0\n", "3           3           0\n");
        assert!(read_sdf_report(&more, "sta.txt").unwrap_err().to_string().contains("counts 3 cell edges, and report_edges printed 2"));
        // a library report is not an SDF report, nor the reverse
        assert!(read_sdf_report(STA, "sta.txt").unwrap_err().to_string().contains("no `jostle calc_sdf` line"));
        assert!(read_sta(SDF_STA, "sta.txt").unwrap_err().to_string().contains("no `jostle calc_paths` line"));
    }

    #[test]
    fn a_garbled_line_fails() {
        let table = SDF_STA.replace("cell arcs                             2", "cell arcs                           two");
        assert!(read_sdf_report(&table, "sta.txt").unwrap_err().to_string().starts_with("sta.txt:6:"));
        let other_row = SDF_STA.replace("cell arcs ", "net arcs  ");
        assert!(read_sdf_report(&other_row, "sta.txt").unwrap_err().to_string().contains("annotation table cannot be read"));
        let slew = SDF_STA.replace("pin u1/A rise 0.000000", "pin u1/A rise 0.000000 0.020000");
        assert!(read_sdf_report(&slew, "sta.txt").unwrap_err().to_string().contains("line cannot be read"));
        let count = SDF_STA.replace("annotated u1 A Y 3 of 3", "annotated u1 A Y 3 of three");
        assert!(read_sdf_report(&count, "sta.txt").unwrap_err().to_string().contains("is not a count"));
        let warned = SDF_STA.replace("annotation\n", "Warning: sdf line 3, instance u9 not found.\nannotation\n");
        assert!(read_sdf_report(&warned, "sta.txt").unwrap_err().to_string().contains("OpenSTA printed"));
    }

    #[test]
    fn an_arc_left_unannotated_fails() {
        let listed = SDF_STA.replace("Unannotated Arcs\n", "Unannotated Arcs\n delay              u1/A -> u1/Y \n");
        assert!(read_sdf_report(&listed, "sta.txt").unwrap_err().to_string().contains("left unannotated"));
        let counted = SDF_STA.replace("2           2           0\n", "2           1           1\n");
        assert!(read_sdf_report(&counted, "sta.txt").unwrap_err().to_string().contains("the SDF annotates 1 of 2 cell edges, 1 not"));
        let one_arc = SDF_STA.replace("annotated u1 A Y 3 of 3", "annotated u1 A Y 2 of 3");
        assert!(read_sdf_report(&one_arc, "sta.txt").unwrap_err().to_string().contains("annotates 2 of the 3 arcs of u1 A to Y"));
        let miscounted = SDF_STA.replace("annotated u1 A Y 3 of 3", "annotated u1 A Y 4 of 4");
        assert!(read_sdf_report(&miscounted, "sta.txt").unwrap_err().to_string().contains("report_edges printed 3"));
    }
}
