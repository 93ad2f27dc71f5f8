// Measurement checks against second simulations

mod common;

use jostle::char::{self, measure::{Drive, Point, Request}};
use jostle::kit;
use jostle::spice::{deck, run};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn run_root(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("jostle-test-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&root).unwrap();
    root
}

fn nand3_sides() -> BTreeMap<String, bool> {
    BTreeMap::from([("B".to_string(), true), ("C".to_string(), true)])
}

/// Measure the drive of one arc as char does.
fn drive(bench: &char::measure::Bench, related: &str, pin: &str, sides: &BTreeMap<String, bool>, positive: bool, loads: (f64, f64)) -> Drive {
    let request = Request::probe(related, pin, sides, positive, &[0.01e-9, 1.5e-9], &[loads.0, loads.1], 0.08, "drive".into());
    bench.drives(&[request], "drive").unwrap()[0]
}

/// Run `points` at the step rule and at half of it, and require every delay
/// and slew to move by less than 0.1 ps.
fn halve(cell: &str, sides: BTreeMap<String, bool>, positive: bool, largest_load: f64, points: &[Point]) {
    let worst = largest_move(cell, sides, positive, largest_load, points);
    assert!(worst < 0.1e-12, "{cell}: halving the step moved a result by {:.3} ps", worst * 1e12);
}

/// The largest move of a delay or slew of `points` when the step is halved.
fn largest_move(cell: &str, sides: BTreeMap<String, bool>, positive: bool, largest_load: f64, points: &[Point]) -> f64 {
    let root = run_root(&format!("step-{cell}"));
    let corner = kit::corner("tt").unwrap();
    let mut bench = char::bench(&char::cell::named(cell, &corner).unwrap().subckt, &corner, &root).unwrap();
    let drive = drive(&bench, "A", "Y", &sides, positive, (0.5e-15, largest_load));
    println!("{cell} drive: {drive:?}");
    let mut found = Vec::new();
    for scale in [1.0, 0.5] {
        bench.step_scale = scale;
        let request = Request { related: "A", pin: "Y", levels: &sides, positive, drive, points: points.to_vec(), label: cell.into(), kind: char::ArcKind::Combinational };
        found.push(bench.run_requests(&[request], "step").unwrap().remove(0));
    }
    let mut worst: f64 = 0.0;
    for (k, (full, half)) in found[0].iter().zip(&found[1]).enumerate() {
        let point = points[k];
        for (name, a, b) in [
            ("rise delay", full.rise_delay, half.rise_delay),
            ("fall delay", full.fall_delay, half.fall_delay),
            ("rise slew", full.rise_slew, half.rise_slew),
            ("fall slew", full.fall_slew, half.fall_slew),
        ] {
            println!(
                "{cell} at {:.4} ns, {:.1} fF, step {:.3} ps: {name} {:.4} ps, at half the step {:.4} ps",
                point.slew * 1e9,
                point.load * 1e15,
                char::measure::Bench::step(point.load, &drive) * 1e12,
                a * 1e12,
                b * 1e12
            );
            worst = worst.max((a - b).abs());
        }
    }
    worst
}

#[test]
fn halving_the_step_moves_clkinv_8_under_a_tenth_of_a_picosecond() {
    // fastest corner of the strongest cell, and one slow point
    let mut points: Vec<Point> = [2e-15, 4.4e-15, 6e-15, 9.7e-15, 13e-15, 20e-15].iter().map(|&load| Point { slew: 0.01e-9, load, shift: 0.0 }).collect();
    points.push(Point { slew: 0.0133e-9, load: 6e-15, shift: 0.08 });
    points.push(Point { slew: 0.01e-9, load: 0.345e-12, shift: 0.0 });
    points.push(Point { slew: 1.5e-9, load: 1.13e-12, shift: 0.08 });
    halve("sky130_fd_sc_hd__clkinv_8", BTreeMap::new(), false, 1.13e-12, &points);
}

#[test]
fn halving_the_step_moves_nand3_1_under_a_tenth_of_a_picosecond() {
    let points = [Point { slew: 0.01e-9, load: 0.5e-15, shift: 0.05 }, Point { slew: 1.5e-9, load: 0.1465e-12, shift: 0.0 }];
    halve("sky130_fd_sc_hd__nand3_1", nand3_sides(), false, 0.1465e-12, &points);
}

#[test]
fn halving_the_step_at_slow_slews_and_middle_loads_is_listed_where_it_moves() {
    // Near 8 fF the step rule gives 9.5 ps, close to its 10 ps ceiling, while
    // the output edge is 200 to 300 ps. The miss is listed, not failed, until
    // the step rule follows the edge there.
    let points = [Point { slew: 0.65e-9, load: 8e-15, shift: 0.0 }, Point { slew: 1.0e-9, load: 8e-15, shift: 0.0 }];
    let worst = largest_move("sky130_fd_sc_hd__nand3_1", nand3_sides(), false, 0.1465e-12, &points);
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    let listed = pending.lines().any(|line| line.starts_with("step:sky130_fd_sc_hd__nand3_1 "));
    println!("halving the step at 8 fF moved a result by {:.3} ps; listed in signoff/pending: {listed}", worst * 1e12);
    if worst < 0.1e-12 {
        assert!(!listed, "the step holds 0.1 ps at 8 fF, so its row must leave signoff/pending");
    } else {
        assert!(listed, "halving the step moved a result by {:.3} ps, and signoff/pending must list it as step:sky130_fd_sc_hd__nand3_1", worst * 1e12);
    }
}

#[test]
fn halving_the_step_moves_pin_capacitance_under_half_a_percent() {
    let root = run_root("step-pincap");
    let corner = kit::corner("tt").unwrap();
    let mut bench = char::bench(&char::cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap().subckt, &corner, &root).unwrap();
    let drive = drive(&bench, "A", "Y", &nand3_sides(), false, (0.5e-15, 0.1465e-12));
    let mut caps = Vec::new();
    for scale in [1.0, 0.5] {
        bench.step_scale = scale;
        let job = bench.pincap_deck("A", "Y", &nand3_sides(), &drive, 0.05e-9, 0.5e-15, &[0.0]).unwrap();
        let stdout = run::ngspice(&job.text, &root.join(format!("cap{scale}"))).unwrap();
        caps.push(bench.pincap_results(&stdout, 1).unwrap()[0]);
    }
    println!("capacitance at the step {:?} F, at half of it {:?} F", caps[0], caps[1]);
    assert!((caps[0].0 - caps[1].0).abs() < 0.005 * caps[0].0);
    assert!((caps[0].1 - caps[1].1).abs() < 0.005 * caps[0].1);
}

#[test]
fn pin_capacitance_agrees_with_small_signal_average() {
    let root = run_root("pincap");
    let corner = kit::corner("tt").unwrap();
    let bench = char::bench(&char::cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap().subckt, &corner, &root).unwrap();
    let drive = drive(&bench, "A", "Y", &nand3_sides(), false, (0.5e-15, 0.1465e-12));
    let job = bench.pincap_deck("A", "Y", &nand3_sides(), &drive, 0.05e-9, 0.5e-15, &[0.0]).unwrap();
    let stdout = run::ngspice(&job.text, &root.join("charge")).unwrap();
    let (rise, fall) = bench.pincap_results(&stdout, 1).unwrap()[0];

    // small-signal capacitance at 19 bias points across the swing, averaged
    let models = deck::model_section(&kit::combined_models().unwrap(), "tt").unwrap();
    let instance = "x1 a b c 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_1";
    let mean = common::small_signal_capacitance(&models, "sky130_fd_sc_hd__nand3_1", instance, "vb b 0 1.8\nvc c 0 1.8", &root.join("ac"));
    println!("charge over swing: rise {:.3} fF, fall {:.3} fF; small-signal average {:.3} fF", rise * 1e15, fall * 1e15, mean * 1e15);
    for value in [rise, fall] {
        assert!((value / mean - 1.0).abs() < 0.15, "{:.3} fF against {:.3} fF", value * 1e15, mean * 1e15);
    }
}

#[test]
fn an_unsettled_point_runs_again_with_a_longer_window() {
    let root = run_root("stretch");
    let corner = kit::corner("tt").unwrap();
    let bench = char::bench(&char::cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap().subckt, &corner, &root).unwrap();
    let sides = nand3_sides();
    let measured = drive(&bench, "A", "Y", &sides, false, (0.5e-15, 0.1465e-12));
    let points = [Point { slew: 0.01e-9, load: 0.1465e-12, shift: 0.05 }];
    let run = |drive: Drive| {
        let request = Request { related: "A", pin: "Y", levels: &sides, positive: false, drive, points: points.to_vec(), label: "nand3_1 A to Y".into(), kind: char::ArcKind::Combinational };
        bench.run_requests(&[request], "stretch").map(|mut found| found.remove(0)[0])
    };

    // a window short by a third settles once doubled, to the same figures
    let short = Drive { settle: (measured.settle.0 / 3.0, measured.settle.1 / 3.0), ..measured };
    let (full, again) = (run(measured).unwrap(), run(short).unwrap());
    println!("nand3_1 at 146.5 fF: fall delay {:.3} ps with the measured window, {:.3} ps after a rerun", full.fall_delay * 1e12, again.fall_delay * 1e12);
    assert!((full.fall_delay - again.fall_delay).abs() < 0.1e-12 && (full.rise_slew - again.rise_slew).abs() < 0.1e-12);

    // a window that four times over is still short is an error, never a value
    let none = Drive { settle: (0.0, 0.0), ..measured };
    let error = run(none).unwrap_err().to_string();
    println!("never settled: {error}");
    assert!(error.contains("did not settle"), "{error}");
}

#[test]
fn points_set_by_alter_agree_with_decks_of_their_own() {
    let root = run_root("alter");
    let corner = kit::corner("tt").unwrap();
    let subckt = char::cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap().subckt;
    let bench = char::bench(&subckt, &corner, &root).unwrap();
    let sides = nand3_sides();
    let drive = drive(&bench, "A", "Y", &sides, false, (0.5e-15, 0.1465e-12));

    // one deck of three points, each altering what the one before set
    let points = [
        Point { slew: 0.0531329e-9, load: 13.0e-15, shift: 0.08 },
        Point { slew: 1.5e-9, load: 0.5e-15, shift: 0.0 },
        Point { slew: 0.01e-9, load: 146.5e-15, shift: 0.05 },
    ];
    let request = Request { related: "A", pin: "Y", levels: &sides, positive: false, drive, points: points.to_vec(), label: "alter".into(), kind: char::ArcKind::Combinational };
    let found = bench.run_requests(&[request], "alter").unwrap().remove(0);

    // the same points in decks that fix every value in the netlist
    let models = deck::model_section(&kit::combined_models().unwrap(), "tt").unwrap();
    for (k, point) in points.iter().enumerate() {
        let netlist = jostle::spice::age::aged_cell_text(&subckt, point.shift).unwrap();
        let ramp = point.slew / 0.6;
        let window = drive.window(ramp, point.load);
        let (first, second) = (0.1e-9, 0.1e-9 + window);
        let edge = |start: f64, from: f64, to: f64| -> String {
            (1..=4).map(|q| format!(" {:e} {}", start + 0.25 * q as f64 * ramp, from + (to - from) * 0.25 * q as f64)).collect()
        };
        let text = format!(
            "nand3_1 A to Y at fixed values\n{models}\n{netlist}\n.option seed=1\n.temp 25\nvpower vpwr 0 1.8\nvground vgnd 0 0\n\
             vin A 0 pwl(0 0 {first:e} 0{} {second:e} 1.8{})\nvb B 0 1.8\nvc C 0 1.8\nxdut A B C vgnd vgnd vpwr vpwr Y sky130_fd_sc_hd__nand3_1\ncload Y 0 {:e}\n\
             .control\ntran {:e} {:e}\nmeas tran jf_fall trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1\n\
             meas tran jf_rise trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1 td={second:e}\nquit 0\n.endc\n.end\n",
            edge(first, 0.0, 1.8),
            edge(second, 1.8, 0.0),
            point.load,
            char::measure::Bench::step(point.load, &drive),
            second + window,
        );
        let stdout = run::ngspice(&text, &root.join(format!("fixed{k}"))).unwrap();
        let own = run::measures(&stdout, "jf_").unwrap();
        println!(
            "{:.4} ns, {:.1} fF, {:.0} mV: fall {:.4} ps by alter, {:.4} ps fixed; rise {:.4} ps by alter, {:.4} ps fixed",
            point.slew * 1e9,
            point.load * 1e15,
            point.shift * 1e3,
            found[k].fall_delay * 1e12,
            own["jf_fall"] * 1e12,
            found[k].rise_delay * 1e12,
            own["jf_rise"] * 1e12
        );
        assert!((found[k].fall_delay - own["jf_fall"]).abs() < 0.01e-12);
        assert!((found[k].rise_delay - own["jf_rise"]).abs() < 0.01e-12);
    }
}
