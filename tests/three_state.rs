// Three-state benches against signoff's run and second simulations

mod common;

use jostle::char::{self, measure::{Bench, Drive, Edges, Point, Request}, ArcKind};
use jostle::kit;
use jostle::char::grid;
use jostle::liberty::tables;
use jostle::liberty::verilog::parse_function;
use jostle::model::{Table, TimingType};
use std::collections::BTreeMap;
use std::path::PathBuf;

const EBUFN: &str = "sky130_fd_sc_hd__ebufn_2";

fn run_root(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("jostle-test-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&root).unwrap();
    root
}

/// The ebufn_2 bench at tt, with the output's own capacitance given at every shift.
fn ebufn_bench(name: &str, own: f64) -> Bench {
    let corner = kit::corner("tt").unwrap();
    let cell = char::cell::named(EBUFN, &corner).unwrap();
    let mut bench = char::bench(&cell.subckt, &corner, &run_root(name)).unwrap();
    let (pin, condition) = cell.facts.three_state[0].clone();
    let function = &cell.facts.outputs.iter().find(|(output, _)| *output == pin).unwrap().1;
    let mut three = char::three_state_plan(&parse_function(function).unwrap(), &parse_function(&condition).unwrap(), &cell.facts.inputs, &pin).unwrap();
    three.own = [0.0, 0.02, 0.05, 0.08].iter().map(|&shift| (shift, own)).collect();
    bench.three_state = Some(three);
    bench
}

fn run(bench: &Bench, kind: ArcKind, points: &[Point]) -> Vec<Edges> {
    // A to Z runs with TE_B low, the TE_B arcs in their own benches
    let related = if kind == ArcKind::Combinational { "A" } else { "TE_B" };
    let levels = if kind == ArcKind::Combinational { BTreeMap::from([("TE_B".to_string(), false)]) } else { BTreeMap::new() };
    let positive = kind != ArcKind::ThreeStateEnable;
    let probe = Request::probe(related, "Z", &levels, positive, &[0.01e-9, 1.5e-9], &[3.535e-15, 128.5e-15], 0.08, "probe".into()).in_bench(kind);
    let drive = if kind == ArcKind::ThreeStateDisable { Drive::PROBE } else { bench.drives(&[probe], "drive").unwrap()[0] };
    let request = Request { related, pin: "Z", levels: &levels, positive, drive, points: points.to_vec(), label: format!("{EBUFN} {related} to Z"), kind };
    bench.run_requests(&[request], "three-state").unwrap().remove(0)
}

/// Enable figures of signoff's own runs before the grid was filled, from its
/// arcs check of a library with made-up tables of ebufn_2 (its ngspice
/// figures do not depend on the tables): slew, load placed on Z, rise delay
/// and slew, fall delay and slew (s), where signoff ran them.
const SIGNOFF_ENABLE: [(f64, f64, Option<(f64, f64)>, Option<(f64, f64)>); 3] = [
    (0.01e-9, 22.64e-15, None, Some((120.4e-12, 92.23e-12))),
    (0.1225e-9, 128.2e-15, Some((1082e-12, 1398e-12)), None),
    (0.8112e-9, 12.95e-15, Some((400.2e-12, 241.5e-12)), Some((311.5e-12, 67.92e-12))),
];

#[test]
fn enable_and_disable_at_signoff_points() {
    // signoff places the whole load on Z, so the bench takes none off here
    let bench = ebufn_bench("signoff-points", 0.0);
    let points: Vec<Point> = SIGNOFF_ENABLE.iter().map(|&(slew, load, ..)| Point { slew, load, shift: 0.0 }).collect();
    let enable = run(&bench, ArcKind::ThreeStateEnable, &points);
    let disable = run(&bench, ArcKind::ThreeStateDisable, &points);
    for (((point, on), off), (.., rise, fall)) in points.iter().zip(&enable).zip(&disable).zip(SIGNOFF_ENABLE) {
        println!(
            "{point}: enable rise {:.2} ps slew {:.2} ps, fall {:.2} ps slew {:.2} ps; disable 0 to Z {:.2} ps, 1 to Z {:.2} ps",
            on.rise_delay * 1e12,
            on.rise_slew * 1e12,
            on.fall_delay * 1e12,
            on.fall_slew * 1e12,
            off.rise_delay * 1e12,
            off.fall_delay * 1e12
        );
        for (edge, figures, ours) in [("rise", rise, (on.rise_delay, on.rise_slew)), ("fall", fall, (on.fall_delay, on.fall_slew))] {
            let Some((delay, slew)) = figures else { continue };
            println!("  signoff {edge}: {:.2} ps, slew {:.2} ps", delay * 1e12, slew * 1e12);
            assert!((ours.0 - delay).abs() <= bound(delay) && (ours.1 - slew).abs() <= bound(slew), "{edge} at {point}");
        }
    }
}

/// A stand-in for the cell whose disable times are known exactly. The
/// output is driven from a 10 fF store through 5 kohm while A is high and
/// 10 kohm while it is low. A switch ties the store to A's level until TE_B
/// passes half the supply, after which the store discharges into the held
/// output, so the current falls as exp(-t/RC) and reaches a tenth of its
/// enabled value RC ln 10 after TE_B's threshold: 115.13 ps for 1 to Z and
/// 230.26 ps for 0 to Z.
const STAND_IN: &str = ".subckt stand_in A TE_B VGND VNB VPB VPWR Z
esource source VGND A VGND 1
econtrol control VGND VPWR TE_B 1
sdrive store source control VGND jideal
cstore store VGND 10f
einverse inverse VGND VPWR A 1
shigh store high A VGND jideal
slow store low inverse VGND jideal
rhigh high Z 5k
rlow low Z 10k
.model jideal sw vt=0.9 vh=0 ron=1 roff=1e12
.ends
";

#[test]
fn disable_bench_matches_a_hand_calculation() {
    let mut bench = ebufn_bench("disable-hand", 0.0);
    bench.cell = "stand_in".into();
    bench.netlist = STAND_IN.into();
    bench.shift_parameters.clear();
    let points = [Point { slew: 0.1e-9, load: 3.25e-15, shift: 0.0 }, Point { slew: 1.0e-9, load: 0.1282e-12, shift: 0.0 }];
    let found = run(&bench, ArcKind::ThreeStateDisable, &points);
    let tenth = 10f64.ln();
    let (one_to_z, zero_to_z) = (5e3 * 10e-15 * tenth, 10e3 * 10e-15 * tenth);
    for (point, edges) in points.iter().zip(&found) {
        println!("stand-in at {point}: 1 to Z {:.3} ps (hand {:.3} ps), 0 to Z {:.3} ps (hand {:.3} ps)", edges.fall_delay * 1e12, one_to_z * 1e12, edges.rise_delay * 1e12, zero_to_z * 1e12);
        assert!((edges.fall_delay - one_to_z).abs() < 0.5e-12, "1 to Z");
        assert!((edges.rise_delay - zero_to_z).abs() < 0.5e-12, "0 to Z");
        assert_eq!((edges.rise_slew, edges.fall_slew), (0.0, 0.0));
    }
}

#[test]
fn off_state_capacitance_agrees_with_small_signal_average() {
    let bench = ebufn_bench("off-capacitance", 0.0);
    let root = run_root("off-capacitance-ac");
    let models = jostle::spice::deck::model_section(&kit::combined_models().unwrap(), "tt").unwrap();
    for (level, node) in [(false, "0"), (true, "vpwr")] {
        let sides = BTreeMap::from([("A".to_string(), level), ("TE_B".to_string(), true)]);
        let job = bench.off_pincap_deck("Z", &sides, char::PINCAP_SLEW, &[0.0]).unwrap();
        let stdout = jostle::spice::run::ngspice(&job.text, &root.join(format!("charge{level}"))).unwrap();
        let (rise, fall) = bench.pincap_results(&stdout, 1).unwrap()[0];

        // drive Z as the input of the small-signal deck, with the driver off. Below
        // a threshold of Z the pMOS stack strands its inner node, so the two
        // methods part by a few percent, as they do on inputs.
        let instance = format!("x1 {node} vpwr 0 0 vpwr vpwr a {EBUFN}");
        let mean = common::small_signal_capacitance(&models, EBUFN, &instance, "ry y 0 1k", &root.join(format!("ac{level}")));
        println!("Z with TE_B high and A {}: charge over swing rise {:.4} fF, fall {:.4} fF; small-signal average {:.4} fF", u8::from(level), rise * 1e15, fall * 1e15, mean * 1e15);
        for value in [rise, fall] {
            assert!((value / mean - 1.0).abs() < 0.1, "{:.4} fF against {:.4} fF", value * 1e15, mean * 1e15);
        }
    }
}

/// A plain deck of the kit's ebufn_2: one driver on `external` and an idle
/// ebufn_2 with A at `idle_a`, one on `external` plus `extra`. Returns the
/// 50% delay from A of each net (s), first the idle net's.
fn plain_delays(rise: bool, idle_a: bool, external: f64, extra: f64, folder: &std::path::Path) -> (f64, f64) {
    let corner = kit::corner("tt").unwrap();
    let header = jostle::liberty::header::read_header(&kit::liberty(&corner.header).unwrap()).unwrap();
    let ramp = 0.05e-9 * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise);
    let netlist = std::fs::read_to_string(kit::cell_netlists().unwrap()).unwrap();
    let start = netlist.find(&format!(".subckt {EBUFN} ")).unwrap();
    let end = start + netlist[start..].find(".ends").unwrap() + 5;
    let models = jostle::spice::deck::model_section(&kit::combined_models().unwrap(), "tt").unwrap();
    let (from, to, edge) = if rise { (0.0, 1.8, "rise") } else { (1.8, 0.0, "fall") };
    let deck = format!(
        "idle ebufn_2 against a plain capacitor\n{models}\n{}\n.temp 25\nvpower vpwr 0 1.8\n\
         vin a 0 pwl(0 {from} 100p {from} {:e} {to})\nvidle idle 0 {}\n\
         x1 a 0 0 0 vpwr vpwr net {EBUFN}\nx2 idle vpwr 0 0 vpwr vpwr net {EBUFN}\ncnet net 0 {external:e}\n\
         x3 a 0 0 0 vpwr vpwr plain {EBUFN}\ncplain plain 0 {:e}\n\
         .control\ntran 0.2p 2.5n\n\
         meas tran dnet trig v(a) val=0.9 {edge}=1 targ v(net) val=0.9 {edge}=1\n\
         meas tran dplain trig v(a) val=0.9 {edge}=1 targ v(plain) val=0.9 {edge}=1\n.endc\n.end\n",
        &netlist[start..end],
        100e-12 + ramp,
        if idle_a { 1.8 } else { 0.0 },
        external + extra
    );
    let stdout = jostle::spice::run::ngspice(&deck, folder).unwrap();
    let found = jostle::spice::run::measures(&stdout, "d").unwrap();
    (found["dnet"], found["dplain"])
}

#[test]
fn idle_pin_figure_gives_the_idle_delay_on_a_plain_deck() {
    let bench = ebufn_bench("idle-load", 0.0);
    let root = run_root("idle-load-plain");
    let cases = char::idle_load(&bench, &[0.0], &bench.run_root).unwrap().remove(0);
    let figure = char::measure::idle_figure(&cases).unwrap();
    println!("{}", char::idle_report(EBUFN, "Z", 0.0, figure, (f64::NAN, f64::NAN), &cases));
    assert_eq!(cases.len(), 8);

    // the mean delay error of the one figure over the four cases, at each external capacitor
    for external in char::measure::IDLE_EXTERNALS {
        let mut errors = Vec::new();
        for rise in [true, false] {
            for idle_a in [true, false] {
                let folder = root.join(format!("{}-{rise}-{idle_a}", external * 1e15));
                let (idle, plain) = plain_delays(rise, idle_a, external, figure, &folder);
                let equivalent = cases.iter().find(|case| case.rise == rise && case.high == idle_a && case.external == external).unwrap().capacitance;
                println!(
                    "{:.0} fF, {} with idle A={}: idle pin {:.3} ps, plain {:.3} fF {:.3} ps, equivalent {:.3} fF",
                    external * 1e15,
                    if rise { "rise" } else { "fall" },
                    u8::from(idle_a),
                    idle * 1e12,
                    (external + figure) * 1e15,
                    plain * 1e12,
                    equivalent * 1e15
                );
                errors.push(plain - idle);
            }
        }
        let mean = errors.iter().sum::<f64>() / errors.len() as f64;
        println!("{:.0} fF: mean delay of the figure less that of the idle pin {:.3} ps", external * 1e15, mean * 1e12);
        assert!(mean.abs() < 1e-12, "{:.3} ps at {:.0} fF", mean * 1e12, external * 1e15);
    }
}

/// The committed tables of Z at one point, bilinear in slew and load.
fn table_at(millivolts: u32, kind: TimingType, related: &str, point: &Point) -> Edges {
    let library = tables::read_library(std::path::Path::new(&format!("lib/jostle_tt_dv{millivolts}mV.lib"))).unwrap();
    let arc = library.arcs.iter().find(|arc| arc.cell == EBUFN && arc.related == related && arc.timing_type == kind).unwrap();
    let at = |table: &Option<Table>| {
        let table = table.as_ref().unwrap();
        grid::bilinear(&table.slew, &table.load, &table.values, point.slew, point.load).unwrap()
    };
    Edges { rise_delay: at(&arc.cell_rise), fall_delay: at(&arc.cell_fall), rise_slew: at(&arc.rise_transition), fall_slew: at(&arc.fall_transition) }
}

/// Items of signoff's arcs check that missed on Z in its run on the
/// libraries of commit cef81c7, each with the figure signoff's ngspice gave:
/// the shift (mV), arc, figure, input slew, load and value (s).
const SIGNOFF_MISSES: [(u32, &str, &str, f64, f64, f64); 4] = [
    (80, "TE_B", "rise delay", 0.5586e-9, 3.535e-15, 258.8e-12),
    (20, "TE_B", "rise slew", 0.9692e-9, 5.239e-15, 186.2e-12),
    (0, "A", "fall slew", 1.075e-9, 22.92e-15, 109.0e-12),
    (50, "A", "fall slew", 0.4665e-9, 6.188e-15, 45.25e-12),
];

fn figure(edges: &Edges, name: &str) -> f64 {
    match name {
        "rise delay" => edges.rise_delay,
        "fall delay" => edges.fall_delay,
        "rise slew" => edges.rise_slew,
        "fall slew" => edges.fall_slew,
        _ => panic!("no figure {name}"),
    }
}

fn bound(value: f64) -> f64 {
    (0.05 * value.abs()).max(2e-12)
}

#[test]
fn signoff_misses_on_z_come_from_its_load() {
    // Z's own capacitance as the libraries write it, the larger of the two A states
    let signoff_load = ebufn_bench("signoff-load", 0.0);
    let own: Vec<(f64, f64)> = [0, 20, 50, 80]
        .iter()
        .map(|&millivolts| {
            let library = tables::read_library(std::path::Path::new(&format!("lib/jostle_tt_dv{millivolts}mV.lib"))).unwrap();
            (millivolts as f64 * 1e-3, library.output_capacitance[&(EBUFN.to_string(), "Z".to_string())])
        })
        .collect();
    let mut table_load = ebufn_bench("table-load", 0.0);
    table_load.three_state.as_mut().unwrap().own = own;

    for (millivolts, related, name, slew, load, signoff) in SIGNOFF_MISSES {
        let point = Point { slew, load, shift: millivolts as f64 * 1e-3 };
        let kind = if related == "A" { ArcKind::Combinational } else { ArcKind::ThreeStateEnable };
        let timing = if related == "A" { TimingType::Combinational } else { TimingType::ThreeStateEnable };
        let plain = figure(&run(&signoff_load, kind, &[point])[0], name);
        let counted = figure(&run(&table_load, kind, &[point])[0], name);
        let table = figure(&table_at(millivolts, timing, related, &point), name);
        println!(
            "{related} to Z {name} at {point}: signoff {:.2} ps, jostle with that load on Z {:.2} ps; table {:.2} ps, jostle with Z's own capacitance taken off {:.2} ps",
            signoff * 1e12,
            plain * 1e12,
            table * 1e12,
            counted * 1e12
        );
        assert!((plain - signoff).abs() <= bound(signoff), "the bench disagrees with signoff at signoff's load");
        assert!((counted - table).abs() <= bound(counted), "the table disagrees with the bench at its own load");
    }
}

#[test]
fn halving_the_step_moves_three_state_figures_under_a_tenth_of_a_picosecond() {
    // the fastest corner and one slow point of each three-state bench
    let points = [Point { slew: 0.01e-9, load: 3.535e-15, shift: 0.08 }, Point { slew: 1.5e-9, load: 128.47e-15, shift: 0.0 }];
    let mut bench = ebufn_bench("three-state-step", 3.035e-15);
    for kind in [ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable] {
        bench.step_scale = 1.0;
        let full = run(&bench, kind, &points);
        bench.step_scale = 0.5;
        let half = run(&bench, kind, &points);
        for ((point, a), b) in points.iter().zip(&full).zip(&half) {
            let moves = [a.rise_delay - b.rise_delay, a.fall_delay - b.fall_delay, a.rise_slew - b.rise_slew, a.fall_slew - b.fall_slew];
            println!("{kind:?} at {point}: delays {:.3} and {:.3} ps, at half the step {:.3} and {:.3} ps; largest move {:.4} ps", a.rise_delay * 1e12, a.fall_delay * 1e12, b.rise_delay * 1e12, b.fall_delay * 1e12, moves.iter().fold(0.0f64, |m, x| m.max(x.abs())) * 1e12);
            assert!(moves.iter().all(|x| x.abs() < 0.1e-12), "{kind:?} at {point}");
        }
    }
}
