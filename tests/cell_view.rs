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
        checks: Vec::new(),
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
        three_state: Vec::new(),
        idle_load: Default::default(),
        fit: None,
        stress: None,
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

/// A domino OR2 result: IN0 and IN1 rise-only arcs, and a clock arc with
/// IN0 alone, IN1 alone and both high. The both-high state is the slowest
/// precharge, and IN1 alone the slowest evaluation at some points.
fn domino_or2() -> CellResult {
    let levels = |pairs: &[(&str, bool)]| -> BTreeMap<String, bool> { pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect() };
    let state = |pairs: &[(&str, bool)], when: &str| StateResult { when: when.into(), levels: levels(pairs), positive: true };
    let input = |related: &str, other: &str| ArcResult {
        related: related.into(),
        pin: "OUT".into(),
        sense: Sense::PositiveUnate,
        states: vec![state(&[("CLK", true), (other, false)], &format!("CLK&!{other}"))],
        slews: vec![10e-12, 23e-12, 150e-12],
        loads: vec![0.5e-15, 4.5e-15, 60e-15],
        tables: vec![SHIFTS.iter().map(|&shift| Tables { cell_rise: values(shift, 4.0), cell_fall: Vec::new(), rise_transition: values(shift, 5.0), fall_transition: Vec::new() }).collect()],
        misses: Vec::new(),
        rounds: 0,
        drives: Vec::new(),
        converged: (Vec::new(), Vec::new()),
        transients: 0,
        kind: ArcKind::DominoInput,
        scan: None,
        checks: Vec::new(),
    };

    // IN1 alone evaluates slower than IN0 alone off the first row
    let in1_rise = |shift: f64| {
        let mut table = values(shift, 1.0);
        table[2][1] += 50e-12;
        table
    };
    let clock_tables = |rise: Vec<Vec<f64>>, fall_offset: f64, shift: f64| Tables { cell_rise: rise, cell_fall: values(shift, fall_offset), rise_transition: values(shift, 2.0), fall_transition: values(shift, 3.0) };
    let clock = ArcResult {
        related: "CLK".into(),
        pin: "OUT".into(),
        sense: Sense::PositiveUnate,
        states: vec![
            state(&[("IN0", true), ("IN1", false)], "IN0&!IN1"),
            state(&[("IN0", false), ("IN1", true)], "!IN0&IN1"),
            state(&[("IN0", true), ("IN1", true)], "IN0&IN1"),
        ],
        slews: vec![10e-12, 23e-12, 150e-12],
        loads: vec![0.5e-15, 4.5e-15, 60e-15],
        tables: vec![
            SHIFTS.iter().map(|&shift| clock_tables(values(shift, 1.5), 6.0, shift)).collect(),
            SHIFTS.iter().map(|&shift| clock_tables(in1_rise(shift), 6.0, shift)).collect(),
            SHIFTS.iter().map(|&shift| clock_tables(values(shift, 0.0), 9.0, shift)).collect(),
        ],
        misses: Vec::new(),
        rounds: 0,
        drives: Vec::new(),
        converged: (Vec::new(), Vec::new()),
        transients: 0,
        kind: ArcKind::DominoClock,
        scan: None,
        checks: Vec::new(),
    };
    CellResult {
        cell: "domino_or2".into(),
        corner: "tt".into(),
        shifts: SHIFTS.to_vec(),
        area: 12.0,
        pg_pins: vec![PgPin { name: "VGND".into(), pg_type: "primary_ground".into() }, PgPin { name: "VPWR".into(), pg_type: "primary_power".into() }],
        inputs: vec!["CLK".into(), "IN0".into(), "IN1".into()],
        outputs: vec![("OUT".into(), "CLK&(IN0|IN1)".into())],
        capacitance: ["CLK", "IN0", "IN1"].iter().map(|pin| (pin.to_string(), vec![(2.2e-15, 2.1e-15); 4])).collect(),
        arcs: vec![input("IN0", "IN1"), input("IN1", "IN0"), clock],
        netlist: String::new(),
        precharge: Some("CLK".into()),
        three_state: Vec::new(),
        idle_load: Default::default(),
        fit: None,
        stress: None,
    }
}

#[test]
fn a_domino_view_has_its_groups_and_a_slowest_default() {
    let result = domino_or2();
    result.check().unwrap();
    let view = result.view(0.05).unwrap();
    eprintln!("domino_or2 groups: {:?}", view.arcs.iter().map(|arc| (&arc.related_pin, &arc.when)).collect::<Vec<_>>());
    assert!(view.dont_use);
    assert_eq!(view.footprint.as_deref(), Some("domino_or2"));
    let output = view.pins.iter().find(|pin| pin.name == "OUT").unwrap();
    assert!((output.max_transition.unwrap() - 1.5e-9).abs() < 1e-18, "the header's default_max_transition");

    // input groups hold the rise alone, under their one state
    let in0: Vec<_> = view.arcs.iter().filter(|arc| arc.related_pin == "IN0").collect();
    assert_eq!(in0.len(), 1);
    assert_eq!(in0[0].when.as_deref(), Some("CLK&!IN1"));
    assert_eq!(in0[0].sense, Sense::PositiveUnate);
    assert!(in0[0].cell_fall.values.is_empty() && in0[0].fall_transition.values.is_empty());
    assert_eq!(in0[0].cell_rise.values, values(0.05, 4.0));

    // clock groups: each state, then the default with the slowest of each edge
    let clock: Vec<_> = view.arcs.iter().filter(|arc| arc.related_pin == "CLK").collect();
    let whens: Vec<Option<&str>> = clock.iter().map(|arc| arc.when.as_deref()).collect();
    assert_eq!(whens, [Some("IN0&!IN1"), Some("!IN0&IN1"), Some("IN0&IN1"), None]);
    let default = clock[3];
    let mut slowest_rise = values(0.05, 1.5);
    slowest_rise[2][1] = values(0.05, 1.0)[2][1] + 50e-12;
    assert_eq!(default.cell_rise.values, slowest_rise);
    assert_eq!(default.cell_fall.values, values(0.05, 9.0));

    // a fall table on an input arc is refused
    let mut broken = domino_or2();
    broken.arcs[0].tables[0][1].cell_fall = values(0.02, 1.0);
    assert!(broken.check().unwrap_err().to_string().contains("holds the output rise alone"));
}

#[test]
fn the_domino_model_has_one_delay_for_input_arcs() {
    let model = domino_or2().verilog_model().unwrap();
    eprintln!("{model}");
    assert!(model.contains("assign OUT = CLK & (IN0 | IN1);"), "{model}");
    // 23 ps and 4.5 fF: (10 + 4 + 7 + 3) ps rise
    assert!(model.contains("(IN0 => OUT) = 0.0240;"), "{model}");
}

/// An arc of a cell from its function, every side state with its own tables:
/// cell_rise at `rise[k]`, cell_fall at `fall[k]`, and slews at `rise_slew[k]`
/// and `fall_slew[k]` for state k.
fn arc_of(function: &str, inputs: &[&str], related: &str, pin: &str, offsets: [&[f64]; 4]) -> ArcResult {
    let function = jostle::liberty::verilog::parse_function(function).unwrap();
    let inputs: Vec<String> = inputs.iter().map(|name| name.to_string()).collect();
    let states = char::function::side_states(&function, &inputs, related).unwrap();
    let positives = states.iter().filter(|state| state.positive).count();
    let [rise, fall, rise_slew, fall_slew] = offsets;
    ArcResult {
        related: related.into(),
        pin: pin.into(),
        sense: match positives {
            0 => Sense::NegativeUnate,
            n if n == states.len() => Sense::PositiveUnate,
            _ => Sense::NonUnate,
        },
        states: states.iter().map(|state| StateResult { when: state.when(), levels: state.levels.clone(), positive: state.positive }).collect(),
        slews: vec![10e-12, 23e-12, 150e-12],
        loads: vec![0.5e-15, 4.5e-15, 60e-15],
        tables: (0..states.len())
            .map(|k| SHIFTS.iter().map(|&shift| Tables { cell_rise: values(shift, rise[k]), cell_fall: values(shift, fall[k]), rise_transition: values(shift, rise_slew[k]), fall_transition: values(shift, fall_slew[k]) }).collect())
            .collect(),
        misses: Vec::new(),
        rounds: 0,
        drives: Vec::new(),
        converged: (Vec::new(), Vec::new()),
        transients: 0,
        kind: ArcKind::Combinational,
        scan: None,
        checks: Vec::new(),
    }
}

/// A result of a kit cell with the given output, function and arcs.
fn cell_of(cell: &str, output: &str, function: &str, inputs: &[&str], arcs: Vec<ArcResult>) -> CellResult {
    let mut result = nand2();
    result.cell = cell.into();
    result.inputs = inputs.iter().map(|name| name.to_string()).collect();
    result.outputs = vec![(output.into(), function.into())];
    result.capacitance = inputs.iter().map(|name| (name.to_string(), vec![(2.3e-15, 2.2e-15); 4])).collect();
    result.arcs = arcs;
    result.check().unwrap();
    result
}

/// Related pin, when and sense of every group of a view.
fn groups(view: &CellView) -> Vec<(&str, Option<&str>, Sense)> {
    view.arcs.iter().map(|arc| (arc.related_pin.as_str(), arc.when.as_deref(), arc.sense)).collect()
}

#[test]
fn xnor2_groups_follow_its_function() {
    let xnor = "(!A&!B) | (A&B)";
    let offsets: [&[f64]; 4] = [&[0.0, 1.0], &[2.0, 1.0], &[3.0, 3.0], &[3.0, 4.0]];
    let arc = |related: &str| arc_of(xnor, &["A", "B"], related, "Y", offsets);
    let result = cell_of("sky130_fd_sc_hd__xnor2_1", "Y", xnor, &["A", "B"], vec![arc("A"), arc("B")]);
    let view = result.view(0.0).unwrap();
    eprintln!("xnor2_1 groups: {:?}", groups(&view));
    assert_eq!(
        groups(&view),
        [
            ("A", Some("!B"), Sense::NegativeUnate),
            ("A", Some("B"), Sense::PositiveUnate),
            ("A", None, Sense::PositiveUnate),
            ("A", None, Sense::NegativeUnate),
            ("B", Some("!A"), Sense::NegativeUnate),
            ("B", Some("A"), Sense::PositiveUnate),
            ("B", None, Sense::PositiveUnate),
            ("B", None, Sense::NegativeUnate),
        ]
    );
    assert!(view.arcs.iter().all(|arc| arc.sense != Sense::NonUnate));

    // each group without when holds its own state, never the other sense's larger value
    for (default, state) in [(&view.arcs[2], &view.arcs[1]), (&view.arcs[3], &view.arcs[0])] {
        assert_eq!(default.cell_rise.values, state.cell_rise.values);
        assert_eq!(default.cell_fall.values, state.cell_fall.values);
        assert_eq!(default.rise_transition.values, state.rise_transition.values);
        assert_eq!(default.fall_transition.values, state.fall_transition.values);
    }
    assert_eq!(view.arcs[2].cell_fall.values, values(0.0, 1.0));
    assert_eq!(view.arcs[3].cell_rise.values, values(0.0, 0.0));
}

#[test]
fn mux2i_select_has_a_group_without_when_per_sense() {
    let mux = "(!A0&!S) | (!A1&S)";
    let inputs = ["A0", "A1", "S"];
    let unate: [&[f64]; 4] = [&[1.0, 2.0], &[2.0, 1.0], &[3.0, 3.0], &[3.0, 3.0]];
    let select: [&[f64]; 4] = [&[5.0, 1.0], &[2.0, 6.0], &[3.0, 3.5], &[4.0, 3.0]];
    let arcs = vec![arc_of(mux, &inputs, "A0", "Y", unate), arc_of(mux, &inputs, "A1", "Y", unate), arc_of(mux, &inputs, "S", "Y", select)];
    let result = cell_of("sky130_fd_sc_hd__mux2i_1", "Y", mux, &inputs, arcs);
    let view = result.view(0.05).unwrap();
    eprintln!("mux2i_1 groups: {:?}", groups(&view));
    assert_eq!(
        groups(&view),
        [
            ("A0", None, Sense::NegativeUnate),
            ("A1", None, Sense::NegativeUnate),
            ("S", Some("A0&!A1"), Sense::PositiveUnate),
            ("S", Some("!A0&A1"), Sense::NegativeUnate),
            ("S", None, Sense::PositiveUnate),
            ("S", None, Sense::NegativeUnate),
        ]
    );

    // a unate arc keeps one default of both its states; S keeps each state apart
    assert_eq!(view.arcs[0].cell_rise.values, values(0.05, 2.0));
    assert_eq!(view.arcs[0].cell_fall.values, values(0.05, 2.0));
    assert_eq!(view.arcs[4].cell_rise.values, values(0.05, 5.0));
    assert_eq!(view.arcs[4].cell_fall.values, values(0.05, 2.0));
    assert_eq!(view.arcs[5].cell_rise.values, values(0.05, 1.0));
    assert_eq!(view.arcs[5].cell_fall.values, values(0.05, 6.0));
    assert_eq!(view.arcs[5].rise_transition.values, values(0.05, 3.5));
    assert_eq!(view.arcs[4].fall_transition.values, values(0.05, 4.0));

    // the Verilog model takes the larger of both senses
    let model = result.verilog_model().unwrap();
    eprintln!("{model}");
    assert!(model.contains("(S => Y) = (0.0250, 0.0260);"), "{model}");
}

#[test]
fn each_sense_holds_the_slowest_of_its_own_states_in_either_order() {
    // xor3 A has two states of each sense, in the order !B&!C, B&!C, !B&C, B&C,
    // positive, negative, negative, positive
    let xor = "(A^B^C)";
    let offsets: [&[f64]; 4] = [&[1.0, 8.0, 9.0, 2.0], &[2.0, 9.0, 7.0, 1.0], &[3.0, 5.0, 6.0, 4.0], &[4.0, 5.0, 7.0, 3.0]];
    let arc = arc_of(xor, &["A", "B", "C"], "A", "X", offsets);
    assert_eq!(arc.states.iter().map(|state| (state.when.as_str(), state.positive)).collect::<Vec<_>>(), [("!B&!C", true), ("B&!C", false), ("!B&C", false), ("B&C", true)]);
    let mut reversed = arc.clone();
    reversed.states.reverse();
    reversed.tables.reverse();
    for arc in [arc, reversed] {
        let result = cell_of("sky130_fd_sc_hd__xor3_1", "X", xor, &["A", "B", "C"], vec![arc]);
        let view = result.view(0.08).unwrap();
        let defaults: Vec<_> = view.arcs.iter().filter(|arc| arc.when.is_none()).collect();
        assert_eq!(defaults.iter().map(|arc| arc.sense).collect::<Vec<_>>(), [Sense::PositiveUnate, Sense::NegativeUnate]);
        assert_eq!(view.arcs.len(), 6);

        // each figure comes from whichever state of the sense is larger there
        let (positive, negative) = (defaults[0], defaults[1]);
        assert_eq!(positive.cell_rise.values, values(0.08, 2.0));
        assert_eq!(positive.cell_fall.values, values(0.08, 2.0));
        assert_eq!(positive.rise_transition.values, values(0.08, 4.0));
        assert_eq!(positive.fall_transition.values, values(0.08, 4.0));
        assert_eq!(negative.cell_rise.values, values(0.08, 9.0));
        assert_eq!(negative.cell_fall.values, values(0.08, 9.0));
        assert_eq!(negative.rise_transition.values, values(0.08, 6.0));
        assert_eq!(negative.fall_transition.values, values(0.08, 7.0));
    }
}
