// Helpers shared by the integration tests

use jostle::kit;
use jostle::spice::run;
use std::path::Path;

/// Input capacitance of pin `a` of a kit cell by small-signal AC at 19 bias
/// points across the 1.8 V swing, averaged by the trapezoid rule. `instance`
/// places the cell with its input on node a and its output on node y, and
/// `sides` holds the sources of the other inputs.
pub fn small_signal_capacitance(models: &str, cell: &str, instance: &str, sides: &str, folder: &Path) -> f64 {
    let netlist = std::fs::read_to_string(kit::cell_netlists().unwrap()).unwrap();
    let start = netlist.find(&format!(".subckt {cell} ")).unwrap_or_else(|| panic!("no {cell} in the kit netlist"));
    let end = start + netlist[start..].find(".ends").unwrap() + 5;

    // sweep the bias and print the capacitance at each point
    let mut lines = String::new();
    for k in 0..19 {
        lines += &format!("alterparam bias={}\nreset\nac lin 1 1e6 1e6\nlet c{k} = -imag(i(vin))/(2*pi*1e6)\nprint c{k}\n", 1.8 * k as f64 / 18.0);
    }
    let deck = format!(
        "small-signal input capacitance of {cell} A\n{models}\n{}\n.param bias=0\n.temp 25\nvpower vpwr 0 1.8\nvin a 0 dc {{bias}} ac 1\n{sides}\n{instance}\ncl y 0 0.5f\n.control\n{lines}.endc\n.end\n",
        &netlist[start..end]
    );
    let stdout = run::ngspice(&deck, folder).unwrap();
    let values = run::measures(&stdout, "c").unwrap();
    let samples: Vec<f64> = (0..19).map(|k| *values.get(&format!("c{k}")).unwrap_or_else(|| panic!("bias point {k} did not print"))).collect();
    ((samples[0] + samples[18]) / 2.0 + samples[1..18].iter().sum::<f64>()) / 18.0
}
