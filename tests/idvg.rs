// Id-Vg proof of the gate-shift source

use anyhow::{bail, Context, Result};
use jostle::kit;
use jostle::spice::{age, deck, netlist, run};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const SHIFT: f64 = 0.05;
const WIDTH_UM: f64 = 1.0;
const LENGTH_UM: f64 = 0.15;
const STEP: f64 = 0.5e-3;
const VARIANTS: [&str; 3] = ["plain", "default", "swept"];

fn labels() -> [(String, f64); 2] {
    [("0mV".into(), 0.0), (format!("{:.0}mV", SHIFT * 1e3), SHIFT)]
}

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

/// Columns of a `wrdata` file written with wr_singlescale and wr_vecnames.
fn columns(text: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let names: Vec<String> = lines.next().context("data file is empty")?.split_whitespace().map(str::to_string).collect();
    let mut values = vec![Vec::new(); names.len()];
    for (row, line) in lines.enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != names.len() {
            bail!("data row {} has {} values for {} columns", row + 1, words.len(), names.len());
        }
        for (column, word) in words.iter().enumerate() {
            let value: f64 = word.parse().with_context(|| format!("data row {} holds {word:?}", row + 1))?;
            values[column].push(value);
        }
    }
    if values.first().is_none_or(|column| column.is_empty()) {
        bail!("data file has no rows");
    }
    Ok(names.into_iter().zip(values).collect())
}

fn column<'a>(data: &'a BTreeMap<String, Vec<f64>>, name: &str, file: &str) -> Result<&'a [f64]> {
    data.get(name).map(Vec::as_slice).with_context(|| format!("{file} has no column {name}"))
}

/// Three copies of the pair share the gate sources: the netlist as read,
/// the aged one at its default shift, and the aged one with its shift
/// parameter set from `.param shift`.
fn idvg_deck(pair: &netlist::Subckt, vdd: f64, temp: f64) -> Result<String> {
    let mut plain = pair.clone();
    plain.name = format!("{}_plain", pair.name);
    let overrides: Vec<String> = age::shift_parameters(pair).iter().map(|name| format!("{name}={{shift}}")).collect();
    let models = deck::model_section(&kit::combined_models()?, "tt")?;

    let mut text = format!("* Id-Vg of the gate-shift source\n{models}.temp {temp}\n.param shift=0\n");
    text += &plain.text();
    text += &age::aged_text(pair, SHIFT);
    for variant in VARIANTS {
        let cell = if variant == "plain" { &plain.name } else { &pair.name };
        let extra = if variant == "swept" { overrides.join(" ") } else { String::new() };
        text += &format!("x{variant} dp_{variant} gp vdd vdd dn_{variant} gn 0 0 {cell} {extra}\n");
        text += &format!("vdp_{variant} dp_{variant} 0 0\nvdn_{variant} dn_{variant} 0 {vdd}\n");
    }
    text += &format!("vdd vdd 0 {vdd}\nvgp gp 0 {vdd}\nvgn gn 0 0\n");

    // sweep both gates at each shift
    text += ".control\nset wr_singlescale\nset wr_vecnames\n";
    for (label, shift) in labels() {
        text += &format!("alterparam shift={shift}\nreset\n");
        for device in ["p", "n"] {
            let currents: Vec<String> = VARIANTS.iter().map(|variant| format!("i(vd{device}_{variant})")).collect();
            text += &format!("dc vg{device} 0 {vdd} {STEP}\nwrdata {device}fet_{label}.txt {}\n", currents.join(" "));
        }
    }
    text += ".endc\n.end\n";
    Ok(text)
}

#[test]
fn pmos_threshold_moves_by_the_shift_and_nmos_stays() -> Result<()> {
    let corner = kit::corner("tt")?;
    let pair = netlist::find(Path::new("tests/cases/idvg_pair.spice"), "idvg_pair")?;
    let level = 100e-9 * WIDTH_UM / LENGTH_UM;
    println!("Id-Vg at {} C, |Vds| = {} V, threshold at |Id| = {:.1} nA", corner.temp, corner.vdd, level * 1e9);

    // run the deck
    let folder = run_folder("idvg");
    let deck = idvg_deck(&pair, corner.vdd, corner.temp)?;
    run::ngspice(&deck, &folder)?;

    // read thresholds, the pFET's as |Vgs| = VDD - Vg
    let mut threshold = BTreeMap::new();
    for device in ["p", "n"] {
        for (label, _) in labels() {
            let file = format!("{device}fet_{label}.txt");
            let text = std::fs::read_to_string(folder.join(&file)).with_context(|| format!("ngspice wrote no {file}"))?;
            let data = columns(&text).with_context(|| format!("in {file}"))?;
            let gate = column(&data, "v-sweep", &file)?;
            if gate.len() < (corner.vdd / STEP) as usize {
                bail!("{file} has only {} sweep points", gate.len());
            }
            for variant in VARIANTS {
                let current = column(&data, &format!("i(vd{device}_{variant})"), &file)?;
                let crossing = age::constant_current_threshold(gate, current, level)
                    .with_context(|| format!("{device}FET {variant} at {label}"))?;
                let value = if device == "p" { corner.vdd - crossing } else { crossing };
                println!("{device}FET {variant:<7} at {label:<5} |Vth| = {:.4} mV", value * 1e3);
                threshold.insert((device, variant, label.clone()), value);
            }
        }
    }

    // compare with the shift
    let mut misses = Vec::new();
    let mut check = |what: &str, found: f64, wanted: f64, within: f64| {
        let verdict = if (found - wanted).abs() <= within { "ok" } else { "MISS" };
        println!("{verdict:<4} {what}: {:+.4} mV, wanted {:+.1} mV within {} mV", found * 1e3, wanted * 1e3, within * 1e3);
        if verdict != "ok" {
            misses.push(what.to_string());
        }
    };
    let [(zero, _), (shifted, _)] = labels();
    let p = |variant, label: &str| threshold[&("p", variant, label.to_string())];
    check(&format!("pFET swept from {zero} to {shifted}"), p("swept", &shifted) - p("swept", &zero), SHIFT, 1e-3);
    check("pFET default against plain", p("default", &zero) - p("plain", &zero), SHIFT, 1e-3);
    check(&format!("pFET swept at {zero} against plain"), p("swept", &zero) - p("plain", &zero), 0.0, 0.1e-3);
    let base = threshold[&("n", "plain", zero.clone())];
    for variant in VARIANTS {
        for (label, _) in labels() {
            let found = threshold[&("n", variant, label.clone())];
            check(&format!("nFET {variant} at {label} against plain"), found - base, 0.0, 0.1e-3);
        }
    }
    if !misses.is_empty() {
        bail!("Id-Vg misses: {}", misses.join(", "));
    }
    Ok(())
}

#[test]
fn kit_cell_takes_defaults_and_instance_overrides() -> Result<()> {
    let corner = kit::corner("tt")?;
    let nand3 = age::source("sky130_fd_sc_hd__nand3_1")?;
    let parameters = age::shift_parameters(&nand3);
    println!("nand3_1 shift parameters: {}", parameters.join(" "));
    if parameters.len() != 3 {
        bail!("nand3_1 has {} shift parameters, not one for each of its 3 pMOS", parameters.len());
    }
    let first = &parameters[0];

    // set the first pMOS from .param shift, leave the others at the default
    let models = deck::model_section(&kit::combined_models()?, "tt")?;
    let mut text = format!("* nand3_1 shift parameters\n{models}.temp {}\n.param shift=0.03\n", corner.temp);
    text += &age::aged_text(&nand3, SHIFT);
    text += &format!("xcell a a a 0 0 vdd vdd y sky130_fd_sc_hd__nand3_1 {first}={{shift}}\n");
    text += &format!("vdd vdd 0 {}\nva a 0 {}\n.control\n", corner.vdd, corner.vdd / 2.0);
    for (run, shift) in [(0, 0.03), (1, 0.07)] {
        text += &format!("alterparam shift={shift}\nreset\nop\n");
        for (device, name) in nand3.devices.iter().filter(|device| age::is_pmos(&device.model)).zip(&parameters) {
            let node = format!("xcell.{}_gate_aged", device.name.to_ascii_lowercase());
            text += &format!("echo \"gate_{run}_{name} = $&v({node})\"\n");
        }
    }
    text += ".endc\n.end\n";
    let stdout = run::ngspice(&text, &run_folder("nand3_parameters"))?;
    let found = run::measures(&stdout, "gate_")?;

    let mut misses = Vec::new();
    for (run, shift) in [(0, 0.03), (1, 0.07)] {
        for name in &parameters {
            let wanted = if name == first { shift } else { SHIFT };
            let key = format!("gate_{run}_{name}");
            let Some(gate) = found.get(&key) else {
                bail!("ngspice printed no {key}");
            };
            let offset = gate - corner.vdd / 2.0;
            println!("{key}: gate {:+.3} mV from its net, wanted {:+.3} mV", offset * 1e3, wanted * 1e3);
            if (offset - wanted).abs() > 1e-6 {
                misses.push(key);
            }
        }
    }
    if !misses.is_empty() {
        bail!("shift parameters not applied: {misses:?}");
    }
    Ok(())
}

#[test]
fn data_reader_rejects_garbled_files() {
    let good = " v-sweep i(a) \n 0.0 1e-9 \n 1e-3 2e-9\n";
    let data = columns(good).unwrap();
    assert_eq!(data["i(a)"], [1e-9, 2e-9]);

    assert!(columns("").is_err());
    assert!(columns("v-sweep i(a)\n").is_err());
    assert!(columns("v-sweep i(a)\n0.0\n").is_err());
    assert!(columns("v-sweep i(a)\n0.0 nan1\n").is_err());
    assert!(column(&data, "i(b)", "case").is_err());
}
