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

/// What the gates found on the slowest run.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub calc: (f64, f64),
    pub ngspice: (f64, f64),
    /// calc's ageing less ngspice's, arc by arc (s)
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

/// Judge calc's figures against one run.
pub fn judge(arcs: &[Arc], run: &Run) -> Verdict {
    let calc = (arcs.iter().map(|arc| arc.calc_fresh).sum(), arcs.iter().map(|arc| arc.calc_aged).sum());
    let ngspice = (run.fresh.path, run.aged.path);
    let differences: Vec<f64> = arcs.iter().enumerate().map(|(k, arc)| (arc.calc_aged - arc.calc_fresh) - (run.aged.arcs[k] - run.fresh.arcs[k])).collect();
    let mut worst = 0;
    for (k, difference) in differences.iter().enumerate() {
        if difference.abs() > differences[worst].abs() {
            worst = k;
        }
    }
    Verdict {
        calc,
        ngspice,
        path_fresh: path_holds(calc.0, ngspice.0),
        path_aged: path_holds(calc.1, ngspice.1),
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

/// The report: the arcs of the slowest run, the path totals, every run's side levels and the gates.
pub fn report(head: &str, arcs: &[Arc], runs: &[Run], chosen: usize) -> (String, Verdict) {
    let run = &runs[chosen];
    let verdict = judge(arcs, run);
    let mut out = format!("{head}\n\nSide levels of the figures below: {} (the slowest aged path of {} side states)\n\n", run.state, runs.len());

    // tabulate the arcs
    let mut rows = vec![["arc", "cell", "calc fresh", "calc aged", "calc ageing", "ngspice fresh", "ngspice aged", "ngspice ageing", "difference"].map(str::to_string).to_vec()];
    for (k, arc) in arcs.iter().enumerate() {
        rows.push(vec![
            arc.name.clone(),
            arc.cell.clone(),
            ps(arc.calc_fresh),
            ps(arc.calc_aged),
            ps(arc.calc_aged - arc.calc_fresh),
            ps(run.fresh.arcs[k]),
            ps(run.aged.arcs[k]),
            ps(run.aged.arcs[k] - run.fresh.arcs[k]),
            format!("{:+.2}", verdict.differences[k] * 1e12),
        ]);
    }
    let (calc, ngspice) = (verdict.calc, verdict.ngspice);
    rows.push(vec![
        "path".into(),
        String::new(),
        ps(calc.0),
        ps(calc.1),
        ps(calc.1 - calc.0),
        ps(ngspice.0),
        ps(ngspice.1),
        ps(ngspice.1 - ngspice.0),
        format!("{:+.2}", ((calc.1 - calc.0) - (ngspice.1 - ngspice.0)) * 1e12),
    ]);
    writeln!(out, "Delays in ps, from the input threshold of each arc's input net to the output threshold of its output net:\n").unwrap();
    out.push_str(&columns(&rows));

    // list every run
    writeln!(out, "\nngspice path delay of every side state, in ps:\n").unwrap();
    let mut rows = vec![vec!["side levels".to_string(), "fresh".into(), "aged".into()]];
    for other in runs {
        rows.push(vec![other.state.clone(), ps(other.fresh.path), ps(other.aged.path)]);
    }
    out.push_str(&columns(&rows));

    // judge the gates
    writeln!(out).unwrap();
    for (name, holds, (mine, theirs)) in [("fresh", verdict.path_fresh, (calc.0, ngspice.0)), ("aged", verdict.path_aged, (calc.1, ngspice.1))] {
        writeln!(out, "{} path delay {name}: calc {} ps against ngspice {} ps, error {:+.2}% (bound {:.0}%)", mark(holds), ps(mine), ps(theirs), 100.0 * error(mine, theirs), PATH_BOUND * 100.0).unwrap();
    }
    let worst = verdict.worst;
    writeln!(out, "{} ageing per arc: largest difference {:+.3} ps at {} (bound {:.0} ps)", mark(verdict.ageing), verdict.differences[worst] * 1e12, arcs[worst].name, AGEING_BOUND * 1e12).unwrap();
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
        let verdict = judge(&[arc(52.0, 55.0), arc(48.0, 52.0)], &run);
        assert!(verdict.passed(), "{verdict:?}");

        // the second arc ages 5.1 ps in calc, 1.1 ps more than in ngspice
        let verdict = judge(&[arc(52.0, 55.0), arc(48.0, 53.1)], &run);
        assert!(verdict.path_fresh && verdict.path_aged && !verdict.ageing, "{verdict:?}");
        assert_eq!(verdict.worst, 1);
        assert!((verdict.differences[1] - 1.1 * PS).abs() < 1e-16);

        // fresh 111 ps against 100 ps, aged 131 ps against 120 ps, each arc ageing as in ngspice
        let run = Run { state: "b=1".into(), fresh: measured(&[50.0, 50.0]), aged: measured(&[60.0, 60.0]) };
        let verdict = judge(&[arc(61.0, 71.0), arc(50.0, 60.0)], &run);
        assert!(!verdict.path_fresh && verdict.path_aged && verdict.ageing, "{verdict:?}");
    }

    #[test]
    fn the_worst_difference_is_found_in_either_order() {
        let run = Run { state: String::new(), fresh: measured(&[50.0, 50.0]), aged: measured(&[52.0, 52.0]) };
        let forward = judge(&[arc(50.0, 52.5), arc(50.0, 50.8)], &run);
        let backward = judge(&[arc(50.0, 50.8), arc(50.0, 52.5)], &run);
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
        let (text, verdict) = report("head", &[arc(52.0, 55.0), arc(48.0, 52.0)], &runs, 0);
        println!("{text}");
        assert!(verdict.passed());
        assert!(text.contains("a=0 b=1") && text.contains("a=1 b=1"));
        assert!(text.contains("PASS path delay fresh: calc 100.00 ps against ngspice 100.00 ps, error +0.00% (bound 10%)"));
        assert!(text.contains("Result: PASS"));
    }
}
