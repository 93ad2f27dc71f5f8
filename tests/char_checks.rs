// Measurement checks against second simulations

use jostle::char::{self, measure::Point};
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

#[test]
fn halving_the_step_moves_delay_and_slew_under_a_tenth_of_a_picosecond() {
    let root = run_root("step");
    let corner = kit::corner("tt").unwrap();
    let mut bench = char::bench(&char::cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap().subckt, &corner, &root).unwrap();
    let points = [
        Point { slew: 0.01e-9, load: 0.5e-15, shift: 0.05 },
        Point { slew: 1.5e-9, load: 0.1465e-12, shift: 0.0 },
    ];
    let mut found = Vec::new();
    for scale in [1.0, 0.5] {
        bench.step_scale = scale;
        let job = bench.arc_deck("A", "Y", &nand3_sides(), false, &points).unwrap();
        let stdout = run::ngspice(&job.text, &root.join(format!("arc{scale}"))).unwrap();
        found.push(bench.arc_results(&stdout, false, points.len()).unwrap());
    }
    for (k, (full, half)) in found[0].iter().zip(&found[1]).enumerate() {
        for (name, a, b) in [
            ("rise delay", full.rise_delay, half.rise_delay),
            ("fall delay", full.fall_delay, half.fall_delay),
            ("rise slew", full.rise_slew, half.rise_slew),
            ("fall slew", full.fall_slew, half.fall_slew),
        ] {
            println!("point {k} {name}: {:.4} ps at the step, {:.4} ps at half of it", a * 1e12, b * 1e12);
            assert!((a - b).abs() < 0.1e-12, "point {k} {name} moved by {:.3} ps", (a - b).abs() * 1e12);
        }
    }

    let mut caps = Vec::new();
    for scale in [1.0, 0.5] {
        bench.step_scale = scale;
        let job = bench.pincap_deck("A", "Y", &nand3_sides(), 0.05e-9, 0.5e-15, &[0.0]).unwrap();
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
    let job = bench.pincap_deck("A", "Y", &nand3_sides(), 0.05e-9, 0.5e-15, &[0.0]).unwrap();
    let stdout = run::ngspice(&job.text, &root.join("charge")).unwrap();
    let (rise, fall) = bench.pincap_results(&stdout, 1).unwrap()[0];

    // small-signal capacitance at 19 bias points across the swing, averaged
    let models = deck::model_section(&kit::combined_models(), "tt").unwrap();
    let netlist = std::fs::read_to_string(kit::cell_netlists()).unwrap();
    let start = netlist.find(".subckt sky130_fd_sc_hd__nand3_1 ").unwrap();
    let end = start + netlist[start..].find(".ends").unwrap() + 5;
    let mut lines = String::new();
    for k in 0..19 {
        lines += &format!("alterparam bias={}\nreset\nac lin 1 1e6 1e6\nlet c{k} = -imag(i(vin))/(2*pi*1e6)\nprint c{k}\n", 1.8 * k as f64 / 18.0);
    }
    let text = format!(
        "small-signal input capacitance of nand3_1 A\n{models}\n{}\n.param bias=0\n.temp 25\nvpower vpwr 0 1.8\nvin a 0 dc {{bias}} ac 1\nvb b 0 1.8\nvc c 0 1.8\nx1 a b c 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_1\ncl y 0 0.5f\n.control\n{lines}.endc\n.end\n",
        &netlist[start..end]
    );
    let stdout = run::ngspice(&text, &root.join("ac")).unwrap();
    let values = run::measures(&stdout, "c").unwrap();
    assert_eq!(values.len(), 19, "every bias point must print");
    let samples: Vec<f64> = (0..19).map(|k| values[&format!("c{k}")]).collect();
    let mean = (samples[0] + samples[18]) / 2.0 + samples[1..18].iter().sum::<f64>();
    let mean = mean / 18.0;
    println!("charge over swing: rise {:.3} fF, fall {:.3} fF; small-signal average {:.3} fF", rise * 1e15, fall * 1e15, mean * 1e15);
    for value in [rise, fall] {
        assert!((value / mean - 1.0).abs() < 0.15, "{:.3} fF against {:.3} fF", value * 1e15, mean * 1e15);
    }
}
