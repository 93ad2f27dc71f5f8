// Figures of the path check and its gates

use super::deck::Measured;
use crate::calc::report::columns;
use std::fmt::Write;

/// calc's path delay must lie within this share of ngspice's, fresh and aged.
pub const PATH_BOUND: f64 = 0.10;

/// calc's ageing of each arc must lie within this of ngspice's (s).
pub const AGEING_BOUND: f64 = 1e-12;

/// One arc of the path as the report names it.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    /// instance, pins and edges, such as `_4_ A rise to Y fall`
    pub name: String,
    pub cell: String,
    pub calc_fresh: f64,
    pub calc_aged: f64,
}

/// ngspice's delays of one side state, fresh and aged.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub state: String,
    pub fresh: Measured,
    pub aged: Measured,
}

/// Relative error of calc against ngspice.
pub fn error(calc: f64, ngspice: f64) -> f64 {
    (calc - ngspice) / ngspice
}

pub fn path_holds(calc: f64, ngspice: f64) -> bool {
    (calc - ngspice).abs() <= PATH_BOUND * ngspice.abs()
}

pub fn ageing_holds(difference: f64) -> bool {
    difference.abs() <= AGEING_BOUND
}

/// The run whose aged path is slowest; the first of equals.
pub fn slowest(runs: &[Run]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (k, run) in runs.iter().enumerate() {
        if best.is_none_or(|at| run.aged.path > runs[at].aged.path) {
            best = Some(k);
        }
    }
    best
}

/// The runs at one level of the varied inputs, and the slowest of them.
#[derive(Clone, Debug, PartialEq)]
pub struct Level {
    /// the varied inputs' levels, such as `a=1`, or empty
    pub label: String,
    pub runs: Vec<Run>,
    pub chosen: usize,
}

/// What the gates found on the slowest run of every level.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub calc: (f64, f64),
    /// ngspice's fresh and aged path of each level
    pub ngspice: Vec<(f64, f64)>,
    /// ngspice's least and largest ageing of each arc over the levels (s)
    pub band: Vec<(f64, f64)>,
    /// calc's ageing less the nearest end of ngspice's band, arc by arc (s)
    pub differences: Vec<f64>,
    /// arc with the largest difference in size
    pub worst: usize,
    pub path_fresh: bool,
    pub path_aged: bool,
    pub ageing: bool,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.path_fresh && self.path_aged && self.ageing
    }
}

/// Judge calc's figures against the slowest run of every level. The path
/// must hold at each level. calc cannot see an input that only moves a load,
/// so each arc's ageing is held to the band of ngspice's over the levels,
/// which is one value where nothing is varied.
pub fn judge(arcs: &[Arc], levels: &[Level]) -> Verdict {
    let calc = (arcs.iter().map(|arc| arc.calc_fresh).sum(), arcs.iter().map(|arc| arc.calc_aged).sum());
    let chosen: Vec<&Run> = levels.iter().map(|level| &level.runs[level.chosen]).collect();
    let ngspice: Vec<(f64, f64)> = chosen.iter().map(|run| (run.fresh.path, run.aged.path)).collect();

    // band of ngspice's ageing per arc
    let band: Vec<(f64, f64)> = (0..arcs.len())
        .map(|k| {
            let ageing = chosen.iter().map(|run| run.aged.arcs[k] - run.fresh.arcs[k]);
            ageing.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
        })
        .collect();
    let differences: Vec<f64> = arcs
        .iter()
        .zip(&band)
        .map(|(arc, &(low, high))| {
            let mine = arc.calc_aged - arc.calc_fresh;
            mine - mine.clamp(low, high)
        })
        .collect();
    let mut worst = 0;
    for (k, difference) in differences.iter().enumerate() {
        if difference.abs() > differences[worst].abs() {
            worst = k;
        }
    }
    Verdict {
        calc,
        path_fresh: ngspice.iter().all(|(fresh, _)| path_holds(calc.0, *fresh)),
        path_aged: ngspice.iter().all(|(_, aged)| path_holds(calc.1, *aged)),
        ngspice,
        band,
        ageing: differences.iter().all(|&difference| ageing_holds(difference)),
        differences,
        worst,
    }
}

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

fn mark(holds: bool) -> &'static str {
    if holds { "PASS" } else { "FAIL" }
}

/// The report: for each level the arcs of its slowest run and every run's
/// side levels, then the band of ageing where levels were varied, and the gates.
pub fn report(head: &str, arcs: &[Arc], levels: &[Level]) -> (String, Verdict) {
    let verdict = judge(arcs, levels);
    let mut out = format!("{head}\n");
    let (calc, varied) = (verdict.calc, levels.len() > 1);
    for level in levels {
        let run = &level.runs[level.chosen];
        let label = if level.label.is_empty() { String::new() } else { format!(" with {}", level.label) };
        writeln!(out, "\nSide levels of the figures below{label}: {} (the slowest aged path of {} side states)\n", run.state, level.runs.len()).unwrap();

        // tabulate the arcs
        let mut rows = vec![["arc", "cell", "calc fresh", "calc aged", "calc ageing", "ngspice fresh", "ngspice aged", "ngspice ageing", "difference"].map(str::to_string).to_vec()];
        for (k, arc) in arcs.iter().enumerate() {
            let theirs = run.aged.arcs[k] - run.fresh.arcs[k];
            rows.push(vec![
                arc.name.clone(),
                arc.cell.clone(),
                ps(arc.calc_fresh),
                ps(arc.calc_aged),
                ps(arc.calc_aged - arc.calc_fresh),
                ps(run.fresh.arcs[k]),
                ps(run.aged.arcs[k]),
                ps(theirs),
                format!("{:+.2}", ((arc.calc_aged - arc.calc_fresh) - theirs) * 1e12),
            ]);
        }
        rows.push(vec![
            "path".into(),
            String::new(),
            ps(calc.0),
            ps(calc.1),
            ps(calc.1 - calc.0),
            ps(run.fresh.path),
            ps(run.aged.path),
            ps(run.aged.path - run.fresh.path),
            format!("{:+.2}", ((calc.1 - calc.0) - (run.aged.path - run.fresh.path)) * 1e12),
        ]);
        writeln!(out, "Delays in ps, from the input threshold of each arc's input net to the output threshold of its output net:\n").unwrap();
        out.push_str(&columns(&rows));

        // list every run
        writeln!(out, "\nngspice path delay of every side state{label}, in ps:\n").unwrap();
        let mut rows = vec![vec!["side levels".to_string(), "fresh".into(), "aged".into()]];
        for other in &level.runs {
            rows.push(vec![other.state.clone(), ps(other.fresh.path), ps(other.aged.path)]);
        }
        out.push_str(&columns(&rows));
    }

    // tabulate the band where levels were varied
    if varied {
        writeln!(out, "\nAgeing in ps against ngspice's least and largest over {}:\n", levels.iter().map(|level| level.label.as_str()).collect::<Vec<_>>().join(", ")).unwrap();
        let mut rows = vec![["arc", "calc ageing", "ngspice least", "ngspice largest", "difference"].map(str::to_string).to_vec()];
        for (k, arc) in arcs.iter().enumerate() {
            rows.push(vec![arc.name.clone(), ps(arc.calc_aged - arc.calc_fresh), ps(verdict.band[k].0), ps(verdict.band[k].1), format!("{:+.2}", verdict.differences[k] * 1e12)]);
        }
        out.push_str(&columns(&rows));
    }

    // judge the gates
    writeln!(out).unwrap();
    for (level, &(fresh, aged)) in levels.iter().zip(&verdict.ngspice) {
        let label = if level.label.is_empty() { String::new() } else { format!(" with {}", level.label) };
        for (name, mine, theirs) in [("fresh", calc.0, fresh), ("aged", calc.1, aged)] {
            writeln!(out, "{} path delay {name}{label}: calc {} ps against ngspice {} ps, error {:+.2}% (bound {:.0}%)", mark(path_holds(mine, theirs)), ps(mine), ps(theirs), 100.0 * error(mine, theirs), PATH_BOUND * 100.0).unwrap();
        }
    }
    let worst = verdict.worst;
    let against = if varied { " against ngspice's band" } else { "" };
    writeln!(out, "{} ageing per arc{against}: largest difference {:+.3} ps at {} (bound {:.0} ps)", mark(verdict.ageing), verdict.differences[worst] * 1e12, arcs[worst].name, AGEING_BOUND * 1e12).unwrap();
    writeln!(out, "{}", if verdict.passed() { "Result: PASS" } else { "Result: FAIL" }).unwrap();
    (out, verdict)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn measured(arcs: &[f64]) -> Measured {
        Measured { arcs: arcs.iter().map(|value| value * PS).collect(), path: arcs.iter().sum::<f64>() * PS }
    }

    fn arc(fresh: f64, aged: f64) -> Arc {
        Arc { name: "u1 A rise to Y fall".into(), cell: "inv".into(), calc_fresh: fresh * PS, calc_aged: aged * PS }
    }

    fn one(run: &Run) -> Vec<Level> {
        vec![Level { label: String::new(), runs: vec![run.clone()], chosen: 0 }]
    }

    #[test]
    fn the_path_bound_holds_just_inside_ten_percent_and_not_past_it() {
        for ngspice in [100.0, 250.0] {
            assert!(path_holds(ngspice * 1.0999 * PS, ngspice * PS));
            assert!(path_holds(ngspice * 0.9001 * PS, ngspice * PS));
            assert!(!path_holds(ngspice * 1.1001 * PS, ngspice * PS));
            assert!(!path_holds(ngspice * 0.8999 * PS, ngspice * PS));
        }
    }

    #[test]
    fn the_ageing_bound_holds_just_inside_a_picosecond_and_not_past_it() {
        assert!(ageing_holds(0.999 * PS) && ageing_holds(-0.999 * PS));
        assert!(!ageing_holds(1.001 * PS) && !ageing_holds(-1.001 * PS));
    }

    #[test]
    fn judge_fails_each_gate_on_its_own() {
        let run = Run { state: "b=1".into(), fresh: measured(&[50.0, 50.0]), aged: measured(&[53.0, 54.0]) };

        // ageing 3 and 4 ps in both
        let verdict = judge(&[arc(52.0, 55.0), arc(48.0, 52.0)], &one(&run));
        assert!(verdict.passed(), "{verdict:?}");

        // the second arc ages 5.1 ps in calc, 1.1 ps more than in ngspice
        let verdict = judge(&[arc(52.0, 55.0), arc(48.0, 53.1)], &one(&run));
        assert!(verdict.path_fresh && verdict.path_aged && !verdict.ageing, "{verdict:?}");
        assert_eq!(verdict.worst, 1);
        assert!((verdict.differences[1] - 1.1 * PS).abs() < 1e-16);

        // fresh 111 ps against 100 ps, aged 131 ps against 120 ps, each arc ageing as in ngspice
        let run = Run { state: "b=1".into(), fresh: measured(&[50.0, 50.0]), aged: measured(&[60.0, 60.0]) };
        let verdict = judge(&[arc(61.0, 71.0), arc(50.0, 60.0)], &one(&run));
        assert!(!verdict.path_fresh && verdict.path_aged && verdict.ageing, "{verdict:?}");
    }

    #[test]
    fn the_worst_difference_is_found_in_either_order() {
        let run = Run { state: String::new(), fresh: measured(&[50.0, 50.0]), aged: measured(&[52.0, 52.0]) };
        let forward = judge(&[arc(50.0, 52.5), arc(50.0, 50.8)], &one(&run));
        let backward = judge(&[arc(50.0, 50.8), arc(50.0, 52.5)], &one(&run));
        assert_eq!((forward.worst, backward.worst), (1, 0));
    }

    #[test]
    fn the_slowest_aged_state_is_picked_in_either_order() {
        let fast = Run { state: "a=0".into(), fresh: measured(&[90.0]), aged: measured(&[95.0]) };
        let slow = Run { state: "a=1".into(), fresh: measured(&[80.0]), aged: measured(&[96.0]) };
        assert_eq!(slowest(&[fast.clone(), slow.clone()]), Some(1));
        assert_eq!(slowest(&[slow.clone(), fast.clone()]), Some(0));
        assert_eq!(slowest(&[fast.clone(), fast.clone()]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn the_report_names_the_side_levels_of_every_run_and_each_gate() {
        let runs = [
            Run { state: "a=0 b=1".into(), fresh: measured(&[50.0, 50.0]), aged: measured(&[53.0, 54.0]) },
            Run { state: "a=1 b=1".into(), fresh: measured(&[49.0, 50.0]), aged: measured(&[52.0, 53.0]) },
        ];
        let (text, verdict) = report("head", &[arc(52.0, 55.0), arc(48.0, 52.0)], &[Level { label: String::new(), runs: runs.to_vec(), chosen: 0 }]);
        println!("{text}");
        assert!(verdict.passed());
        assert!(text.contains("a=0 b=1") && text.contains("a=1 b=1"));
        assert!(text.contains("PASS path delay fresh: calc 100.00 ps against ngspice 100.00 ps, error +0.00% (bound 10%)"));
        assert!(text.contains("Result: PASS"));
    }

    fn level(label: &str, fresh: &[f64], aged: &[f64]) -> Level {
        Level { label: label.into(), runs: vec![Run { state: "b=1".into(), fresh: measured(fresh), aged: measured(aged) }], chosen: 0 }
    }

    #[test]
    fn ageing_is_held_to_the_band_of_the_levels_just_inside_and_just_past_it() {
        // ngspice ages the arc 11.3 ps at one level and 13.9 ps at the other
        for levels in [[level("a=0", &[135.0], &[146.3]), level("a=1", &[154.0], &[167.9])], [level("a=1", &[154.0], &[167.9]), level("a=0", &[135.0], &[146.3])]] {
            let inside = judge(&[arc(145.0, 157.8)], &levels);
            assert!(inside.ageing && inside.differences[0] == 0.0, "{inside:?}");
            assert!((inside.band[0].0 - 11.3 * PS).abs() < 1e-15 && (inside.band[0].1 - 13.9 * PS).abs() < 1e-15);
            assert!(judge(&[arc(145.0, 159.899)], &levels).ageing);
            assert!(!judge(&[arc(145.0, 159.901)], &levels).ageing);
            assert!(judge(&[arc(145.0, 155.301)], &levels).ageing);
            let below = judge(&[arc(145.0, 155.299)], &levels);
            assert!(!below.ageing && (below.differences[0] + 1.001 * PS).abs() < 1e-15, "{below:?}");
        }
    }

    #[test]
    fn the_path_must_hold_at_every_level() {
        // calc 150 ps: 8.7% over the first level, 11.1% over the second
        let levels = [level("a=0", &[138.0], &[150.0]), level("a=1", &[135.0], &[147.0])];
        let verdict = judge(&[arc(150.0, 161.0)], &levels);
        assert!(!verdict.path_fresh && verdict.path_aged, "{verdict:?}");
        let reversed = [levels[1].clone(), levels[0].clone()];
        assert!(!judge(&[arc(150.0, 161.0)], &reversed).path_fresh);
        let (text, _) = report("head", &[arc(150.0, 161.0)], &levels);
        println!("{text}");
        assert!(text.contains("PASS path delay fresh with a=0") && text.contains("FAIL path delay fresh with a=1"));
        assert!(text.contains("ageing per arc against ngspice's band: largest difference"));
    }
}
