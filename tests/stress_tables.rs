// The committed stress tables against the switch-level logic of each cell

use jostle::char::cell::{self, Cell};
use jostle::char::stress::{self, CellStress, Role, Stress, StressFile};
use jostle::char::topology::{self, Level};
use jostle::kit;
use std::collections::BTreeMap;
use std::path::Path;

const FILE: &str = "lib/jostle_tt_stress.json";

fn committed() -> StressFile {
    StressFile::read(Path::new(FILE)).unwrap()
}

fn source(name: &str) -> Cell {
    cell::named(name, &kit::corner("tt").unwrap()).unwrap()
}

fn low(table: &CellStress) -> &Vec<Vec<bool>> {
    match &table.stress {
        Stress::Static { low } => low,
        Stress::Domino { .. } => panic!("{} has no static table", table.cell),
    }
}

/// The table as text, one vector a line, with L where a gate is low.
fn show(table: &CellStress) -> String {
    let devices: Vec<String> = table.pmos.iter().map(|device| format!("{}({})", device.device, device.gate)).collect();
    let mut text = format!("{}\n  {}\n", table.cell, devices.join(" "));
    for (k, row) in low(table).iter().enumerate() {
        let marks: Vec<&str> = row.iter().map(|low| if *low { "L" } else { "H" }).collect();
        text += &format!("  {}: {}\n", stress::vector_name(&table.inputs, k), marks.join(" "));
    }
    text
}

#[test]
fn the_file_holds_every_cell_of_the_libraries_once() {
    let file = committed();
    assert_eq!((file.corner.as_str(), file.vdd), ("tt", 1.8));
    let library = jostle::liberty::tables::read_library(Path::new("lib/jostle_tt_dv0mV.lib")).unwrap();
    let mut held: Vec<&str> = file.cells.iter().map(|table| table.cell.as_str()).collect();
    held.sort();
    println!("{FILE} holds {}", held.join(", "));
    assert_eq!(held, library.inputs.keys().map(String::as_str).collect::<Vec<_>>());
}

#[test]
fn every_static_entry_matches_the_switch_level_logic() {
    let file = committed();
    let mut checked = 0;
    for table in file.cells.iter().filter(|table| matches!(table.stress, Stress::Static { .. })) {
        let source = source(&table.cell);
        assert_eq!(table.inputs, source.facts.inputs, "{}", table.cell);
        assert_eq!(table.pmos, stress::pmos_of(&source.subckt), "{}", table.cell);
        print!("{}", show(table));

        // evaluate every vector at switch level and compare each gate
        for (k, row) in low(table).iter().enumerate() {
            let levels: BTreeMap<String, bool> = table.inputs.iter().cloned().zip(stress::vector(k, table.inputs.len())).collect();
            let nodes = topology::evaluate(&source.subckt, &levels);
            for (device, &entry) in table.pmos.iter().zip(row) {
                let expected = match nodes.get(&device.gate.to_ascii_lowercase()) {
                    Some(Level::Low) => true,
                    Some(Level::High) => false,
                    other => panic!("{} {} gate {} is {other:?} at switch level", table.cell, device.device, device.gate),
                };
                assert_eq!(entry, expected, "{} {} ({}) at {}", table.cell, device.device, device.gate, stress::vector_name(&table.inputs, k));
                checked += 1;
            }
        }
    }
    println!("{checked} entries match the switch-level logic");

    // the internal gate nets are covered
    for (name, net) in [("sky130_fd_sc_hd__buf_1", "a_27_47#"), ("sky130_fd_sc_hd__mux2i_1", "a_283_205#"), ("sky130_fd_sc_hd__ebufn_2", "a_27_47#"), ("sky130_fd_sc_hd__xnor2_1", "a_47_47#")] {
        let table = file.cell(name).unwrap_or_else(|| panic!("{FILE} lacks {name}"));
        assert!(table.pmos.iter().any(|device| device.gate == net), "{name} has no pMOS on {net}");
    }
    assert!(file.cell("sky130_fd_sc_hd__nand2_1").is_some());
}

#[test]
fn hand_values_of_nand2_and_buf() {
    let file = committed();

    // nand2_1 with A=1 B=1: both pMOS gates are high
    let nand2 = file.cell("sky130_fd_sc_hd__nand2_1").unwrap();
    assert_eq!(stress::vector_name(&nand2.inputs, 3), "A=1 B=1");
    assert_eq!(low(nand2)[3], [false, false]);

    // buf_1 with A=1: the output pMOS sees the inverted input, low
    let buffer = file.cell("sky130_fd_sc_hd__buf_1").unwrap();
    let output = buffer.pmos.iter().position(|device| device.gate == "a_27_47#").unwrap();
    let input = buffer.pmos.iter().position(|device| device.gate == "A").unwrap();
    assert!(low(buffer)[1][output] && !low(buffer)[1][input]);
    assert!(!low(buffer)[0][output] && low(buffer)[0][input]);
}

#[test]
fn domino_roles_follow_the_connections() {
    let file = committed();
    for name in kit::OWN_CELLS {
        let table = file.cell(name).unwrap_or_else(|| panic!("{FILE} lacks {name}"));
        let source = source(name);
        let precharge = source.precharge.as_ref().unwrap();
        let found = stress::domino(name, &source.facts.inputs, stress::pmos_of(&source.subckt), precharge, "OUT").unwrap();
        println!("{name}: {:?}", table.stress);
        assert_eq!(&found, table);
        let Stress::Domino { roles, .. } = &table.stress else { panic!("{name} is not a domino table") };
        for role in [Role::Precharge, Role::Keeper, Role::Inverter] {
            assert_eq!(roles.iter().filter(|found| **found == role).count(), 1, "{name} {role:?}");
        }
    }
}

#[test]
fn ebufn_2_runs_again_to_the_committed_table() {
    // a fresh run root, so the deck is simulated and not read from a cache
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("stress-ebufn");
    if root.exists() {
        std::fs::remove_dir_all(&root).unwrap();
    }
    let corner = kit::corner("tt").unwrap();
    let source = source("sky130_fd_sc_hd__ebufn_2");
    let bench = jostle::char::bench(&source.subckt, &corner, &root).unwrap();
    let started = std::time::Instant::now();
    let table = stress::of_cell(&source, &bench).unwrap();
    println!("ran in {:.1} s\n{}", started.elapsed().as_secs_f64(), show(&table));
    assert_eq!(Some(&table), committed().cell("sky130_fd_sc_hd__ebufn_2"));
    std::fs::remove_dir_all(&root).unwrap();
}
