// calc's stress probabilities and shifts against hand values

use jostle::calc::{self, activity::Window, delay::Settings, Ageing, Options, Outcome};
use jostle::nbti;
use std::path::{Path, PathBuf};
use std::process::Command;

const YEARS: f64 = 3.0;

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("jostle-calc-hand-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Map a design onto the fresh library and dump its testbench's activity.
fn simulate(source: &str, top: &str, testbench: &str, folder: &Path) -> (PathBuf, PathBuf) {
    let mapped = folder.join(format!("{top}.v"));
    let vcd = folder.join(format!("{top}.vcd"));
    println!("mapping {source} and running {testbench}");
    let status = Command::new("scripts/map_check.sh").args(["lib/jostle_tt_dv0mV.lib", source, top]).arg(&mapped).status().expect("scripts/map_check.sh must run");
    assert!(status.success(), "mapping {source} failed");
    let status = Command::new("scripts/calc_vcd.sh").arg(&mapped).args([testbench, "lib/verilog"]).arg(&vcd).status().expect("scripts/calc_vcd.sh must run");
    assert!(status.success(), "simulating {testbench} failed");
    (mapped, vcd)
}

fn age(mapped: &Path, vcd: &Path, from: f64, folder: &Path) -> Outcome {
    let options = Options {
        netlist: mapped.to_path_buf(),
        libs: PathBuf::from("lib"),
        corner: "tt".into(),
        ageing: Ageing::Activity { vcd: vcd.to_path_buf(), seconds: nbti::years_to_seconds(YEARS).unwrap(), scope: None, window: Window { x_limit: 1e-9, from: Some(from) } },
        settings: Settings { port_load: 5e-15, input_slew: 20e-12 },
        reports: folder.join("reports"),
        arcs: None,
        sdf: None,
    };
    calc::run(&options).unwrap()
}

/// alpha and dVth of the pMOS of an instance whose gate is `gate`.
fn device(outcome: &Outcome, instance: usize, gate: &str) -> (f64, f64) {
    let devices = &outcome.activity.as_ref().unwrap().devices[instance];
    let p = devices.iter().position(|device| device.gate == gate).unwrap_or_else(|| panic!("no pMOS on {gate} in {}", outcome.design.instances[instance].name));
    (devices[p].alpha, outcome.dvth[instance][p])
}

/// The first instance with an input on the net named `net`, and that input.
fn on_net(outcome: &Outcome, net: &str) -> (usize, String) {
    let index = outcome.design.nets.iter().position(|found| found.names.iter().any(|name| name == net)).unwrap_or_else(|| panic!("no net {net}"));
    outcome.design.nets[index].loads.first().cloned().unwrap_or_else(|| panic!("net {net} has no load"))
}

fn hand_dvth(alpha: f64) -> f64 {
    3.9e-3 * (alpha * YEARS * 365.25 * 86400.0).powf(0.16)
}

fn compare(what: &str, found: (f64, f64), alpha: f64) {
    let dvth = hand_dvth(alpha);
    println!("{what}: alpha {:.5} (hand {alpha:.5}), dVth {:.3} mV (hand {:.3} mV)", found.0, found.1 * 1e3, dvth * 1e3);
    // the tolerance covers the skew of rise and fall gate delays on an internal net
    assert!((found.0 - alpha).abs() < 0.005, "{what}: alpha {} against {alpha}", found.0);
    assert!((found.1 - dvth).abs() < 0.15e-3, "{what}: dVth {} mV against {} mV", found.1 * 1e3, dvth * 1e3);
}

#[test]
fn c17_with_the_slides_patterns() {
    let folder = folder("c17");
    let (mapped, vcd) = simulate("tests/fixtures/c17.v", "c17", "tests/cases/calc_c17_tb.v", &folder);

    // the window starts at one whole period of every pattern (24 ns)
    let outcome = age(&mapped, &vcd, 24e-9, &folder);

    // N7 is high 1 ns of every 3, so a pMOS gated by it is low 2/3 of the time
    let (instance, gate) = on_net(&outcome, "N7");
    compare(&format!("{} pMOS on N7", outcome.design.instances[instance].name), device(&outcome, instance, &gate), 2.0 / 3.0);

    // the NAND of N3 (4 ns, high 2) and N6 (8 ns, high 4) is low while both are high, 2 ns of every 8
    let nand = outcome
        .design
        .instances
        .iter()
        .position(|instance| {
            let names: Vec<&str> = instance.pins.values().flat_map(|&net| outcome.design.nets[net].names.iter().map(|name| name.as_str())).collect();
            names.contains(&"N3") && names.contains(&"N6")
        })
        .expect("an instance takes N3 and N6");
    let output = outcome.design.instances[nand].pins["Y"];
    let (load, pin) = outcome.design.nets[output].loads[0].clone();
    let found = device(&outcome, load, &pin);
    compare(&format!("{} pMOS on {}", outcome.design.instances[load].name, outcome.design.nets[output].name()), found, 0.25);

    // stress counted while the gate is high would give 0.75
    assert!((found.0 - 0.75).abs() > 0.4);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn mux2i_internal_node_of_the_own_design() {
    let folder = folder("own");
    let (mapped, vcd) = simulate("tests/cases/calc_own.v", "calc_own", "tests/cases/calc_own_tb.v", &folder);

    // the window starts at one whole period of every pattern (48 ns)
    let outcome = age(&mapped, &vcd, 48e-9, &folder);
    let mux = outcome.design.instances.iter().position(|instance| instance.cell == "sky130_fd_sc_hd__mux2i_1").expect("the design holds a mux2i_1");

    // S is high 2 ns of every 8, and the inverted select inside the cell gates a pMOS low while S is high
    let devices = &outcome.activity.as_ref().unwrap().devices[mux];
    let inside = devices.iter().find(|device| !["A0", "A1", "S"].contains(&device.gate.as_str())).expect("a pMOS of mux2i_1 on an internal node");
    let found = device(&outcome, mux, &inside.gate.clone());
    compare(&format!("mux2i_1 pMOS on {}", inside.gate), found, 0.25);
    compare("mux2i_1 pMOS on S", device(&outcome, mux, "S"), 0.75);
    std::fs::remove_dir_all(&folder).unwrap();
}
