// Cell views and Verilog models of saved results

use jostle::char::{self, ArcKind, ArcResult, CellResult, StateResult, Tables};
use jostle::liberty::verilog::verilog_model;
use jostle::model::{CellView, Direction, PgPin, Sense};
use std::collections::BTreeMap;

const SHIFTS: [f64; 4] = [0.0, 0.02, 0.05, 0.08];

/// A 3 x 3 table whose entries all differ and grow with the shift.
fn values(shift: f64, offset: f64) -> Vec<Vec<f64>> {
    (0..3).map(|i| (0..3).map(|j| (10.0 + offset + 7.0 * i as f64 + 3.0 * j as f64) * 1e-12 * (1.0 + 5.0 * shift)).collect()).collect()
}

/// A nand2_1 result at tt with two side states on A and made-up tables.
fn nand2() -> CellResult {
    let arc = |related: &str, states: usize| ArcResult {
        related: related.into(),
        pin: "Y".into(),
        sense: Sense::NegativeUnate,
        states: (0..states).map(|k| StateResult { when: format!("S{k}"), levels: BTreeMap::new(), positive: false }).collect(),
        slews: vec![10e-12, 23e-12, 150e-12],
        loads: vec![0.5e-15, 4.5e-15, 60e-15],
        tables: (0..states)
            .map(|k| {
                SHIFTS
                    .iter()
                    .map(|&shift| Tables {
                        cell_rise: values(shift, 1.0 + k as f64),
                        cell_fall: values(shift, 0.5),
                        rise_transition: values(shift, 2.0),
                        fall_transition: values(shift, 3.0),
                    })
                    .collect()
            })
            .collect(),
        misses: Vec::new(),
        rounds: 0,
        drives: Vec::new(),
        converged: (Vec::new(), Vec::new()),
        transients: 0,
        kind: ArcKind::Combinational,
        scan: None,
    };
    CellResult {
        cell: "sky130_fd_sc_hd__nand2_1".into(),
        corner: "tt".into(),
        shifts: SHIFTS.to_vec(),
        area: 3.7536,
        pg_pins: vec![PgPin { name: "VGND".into(), pg_type: "primary_ground".into() }, PgPin { name: "VPWR".into(), pg_type: "primary_power".into() }],
        inputs: vec!["A".into(), "B".into()],
        outputs: vec![("Y".into(), "(!A) | (!B)".into())],
        capacitance: [("A".to_string(), vec![(2.3e-15, 2.2e-15); 4]), ("B".to_string(), vec![(2.4e-15, 2.2e-15); 4])].into_iter().collect(),
        arcs: vec![arc("A", 2), arc("B", 1)],
        netlist: String::new(),
        precharge: None,
    }
}

#[test]
fn view_carries_the_kit_footprint_and_output_slew_limit() {
    let result = nand2();
    for shift in SHIFTS {
        let view = result.view(shift).unwrap();
        assert_eq!(view.footprint.as_deref(), Some("sky130_fd_sc_hd__nand2"));
        let output = view.pins.iter().find(|pin| pin.direction == Direction::Output).unwrap();
        eprintln!("{shift} V: footprint {:?}, Y max_transition {:?}", view.footprint, output.max_transition);
        assert!((output.max_transition.unwrap() - 1.496376e-9).abs() < 1e-18);
        let input = view.pins.iter().find(|pin| pin.name == "A").unwrap();
        assert_eq!(input.max_transition, Some(150e-12));
    }

    // A cell that the kit does not hold has no limits to give
    let mut stranger = nand2();
    stranger.cell = "sky130_fd_sc_hd__nokit_1".into();
    assert!(stranger.view(0.0).unwrap_err().to_string().contains("nokit_1"));
}

#[test]
fn every_shift_shares_the_fresh_model() {
    let result = nand2();
    let model = result.verilog_model().unwrap();
    eprintln!("{model}");
    assert_eq!(model, verilog_model(&result.view(0.0).unwrap()).unwrap());
    assert_ne!(model, verilog_model(&result.view(0.08).unwrap()).unwrap());

    // The entry at 23 ps and 4.5 fF of the slower A state: (10 + 2 + 7 + 3) ps rise, (10 + 0.5 + 10) ps fall
    assert!(model.contains("(A => Y) = (0.0220, 0.0205);"), "{model}");
    assert!(model.contains("(B => Y) = (0.0210, 0.0205);"), "{model}");
}

#[test]
fn saved_result_without_the_new_fields_still_loads() {
    let folder = std::env::temp_dir().join(format!("jostle-test-view-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("sky130_fd_sc_hd__nand2_1.json");
    let text = serde_json::to_string_pretty(&nand2()).unwrap();
    assert!(!text.contains("footprint") && !text.contains("max_transition"));
    std::fs::write(&path, text).unwrap();
    let loaded = char::load_result(&path).unwrap();
    assert_eq!(loaded.view(0.05).unwrap().footprint.as_deref(), Some("sky130_fd_sc_hd__nand2"));

    // A view written before the footprint reads back with none
    let mut old = serde_json::to_value(nand2().view(0.0).unwrap()).unwrap();
    old.as_object_mut().unwrap().remove("footprint");
    let back: CellView = serde_json::from_value(old).unwrap();
    assert_eq!(back.footprint, None);
    std::fs::remove_dir_all(folder).ok();
}
