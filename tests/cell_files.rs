// Cells read from netlist files

use jostle::char::cell::{self, Cell};
use jostle::char::measure::{self, Drive, Edges, Outcome, Point};
use jostle::char;
use jostle::kit::{self, Corner};
use jostle::spice::run;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const RENAMED: &str = "tests/cases/nand3_renamed.spice";

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("cell-files-{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Deck text and edges of arc A to Y at slew 0.05 ns, load 5 fF and shift 50 mV, with B and C high.
fn arc_a_to_y(cell: &Cell, corner: &Corner, root: &Path, label: &str) -> (String, Edges) {
    let bench = char::bench(&cell.subckt, corner, root).unwrap();
    let sides = BTreeMap::from([("B".to_string(), true), ("C".to_string(), true)]);
    let point = Point { slew: 0.05e-9, load: 5e-15, shift: 0.05 };
    let job = bench.arc_deck("A", "Y", &sides, false, &Drive::PROBE, 1.0, &[point]).unwrap();
    let stdout = run::ngspice(&job.text, &root.join(label)).unwrap();
    let Outcome::Settled(edges) = bench.arc_results(&stdout, false, 1).unwrap()[0].clone() else {
        panic!("{label}: the output did not settle");
    };
    println!(
        "{label} ({}): rise {:.4} ps, fall {:.4} ps, rise slew {:.4} ps, fall slew {:.4} ps",
        cell.name(),
        edges.rise_delay * 1e12,
        edges.fall_delay * 1e12,
        edges.rise_slew * 1e12,
        edges.fall_slew * 1e12
    );
    (job.text, edges)
}

#[test]
fn renamed_copy_matches_the_kit_cell_and_a_wider_nmos_does_not() {
    let root = folder("delay");
    let corner = kit::corner("tt").unwrap();
    let kit_cell = cell::named("sky130_fd_sc_hd__nand3_1", &corner).unwrap();
    let copy = cell::from_file(Path::new(RENAMED), &corner).unwrap();

    // compare the facts of the file with those of the kit
    println!("copy facts: {:?}, largest load {:e} F", copy.facts, copy.largest_load);
    assert_eq!(copy.name(), "jostle_nand3_copy");
    assert_eq!(copy.facts.inputs, kit_cell.facts.inputs);
    assert_eq!(copy.facts.outputs, kit_cell.facts.outputs);
    let pg = |cell: &Cell| cell.facts.pg_pins.iter().map(|pin| (pin.name.clone(), pin.pg_type.clone())).collect::<Vec<_>>();
    assert_eq!(pg(&copy), pg(&kit_cell));
    assert!((copy.facts.area - kit_cell.facts.area).abs() < 1e-9);
    assert!((copy.largest_load - kit_cell.largest_load).abs() < 1e-21);

    // run the same deck on both; only the subcircuit name may differ
    let (kit_text, kit_edges) = arc_a_to_y(&kit_cell, &corner, &root, "kit");
    let (copy_text, copy_edges) = arc_a_to_y(&copy, &corner, &root, "copy");
    assert_eq!(copy_text.replace("jostle_nand3_copy", "sky130_fd_sc_hd__nand3_1"), kit_text);
    for (name, a, b) in [("rise", kit_edges.rise_delay, copy_edges.rise_delay), ("fall", kit_edges.fall_delay, copy_edges.fall_delay)] {
        assert!((a - b).abs() < 0.01e-12, "{name} delay: kit {:.4} ps, copy {:.4} ps", a * 1e12, b * 1e12);
    }

    // double the width of the nMOS under A in a second copy
    let text = std::fs::read_to_string(RENAMED).unwrap();
    let narrow = "X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u";
    assert!(text.contains(narrow));
    let wide_path = root.join("nand3_wide.spice");
    std::fs::write(&wide_path, text.replace(narrow, "X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u")).unwrap();
    let wide = cell::from_file(&wide_path, &corner).unwrap();
    let (wide_text, wide_edges) = arc_a_to_y(&wide, &corner, &root, "wide");
    assert_ne!(measure::cache_key(&wide_text, "key", "ngspice"), measure::cache_key(&copy_text, "key", "ngspice"));
    let change = (wide_edges.fall_delay - copy_edges.fall_delay) / copy_edges.fall_delay;
    println!("fall delay moves by {:.2}% with X3 twice as wide", change * 100.0);
    assert!(change.abs() > 0.01, "fall delay moved by only {:.3}%", change * 100.0);
}

#[test]
fn broken_files_fail_naming_the_file() {
    let root = folder("broken");
    let corner = kit::corner("tt").unwrap();
    let good = std::fs::read_to_string(RENAMED).unwrap();
    let cases = [
        ("no_subckt", good[..good.find(".subckt").unwrap()].to_string(), ": the file holds no .subckt"),
        ("garbled", good.replace("* jostle pin B input", "* jostle pin B"), ":4: cannot read this pin line"),
        ("unknown", good.replace("* jostle area 5.0048", "* jostle size 5.0048"), ":7: unknown fact \"size\""),
        ("unknown_pin", good.replace("(!C)\"", "(!D)\""), ":6: the expression \"(!A) | (!B) | (!D)\" of Y names D, which is not a port"),
        ("missing", good.replace("* jostle pin C input\n", ""), ": port C of jostle_nand3_copy has no `* jostle pin` line"),
    ];
    for (name, text, words) in cases {
        let path = root.join(format!("{name}.spice"));
        std::fs::write(&path, text).unwrap();
        let message = format!("{:#}", cell::from_file(&path, &corner).unwrap_err());
        println!("{name}: {message}");
        assert!(message.starts_with(&format!("{}{words}", path.display())), "{name}: {message}");
    }
    let absent = root.join("nokit.spice");
    let message = format!("{:#}", cell::from_file(&absent, &corner).unwrap_err());
    assert!(message.contains(&absent.display().to_string()), "{message}");
}
