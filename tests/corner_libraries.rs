// Libraries of one corner as one model

use jostle::char::stress::{self, CellStress, Stress};
use jostle::char::{ArcKind, ArcResult, CellResult, Miss, StateResult, Tables};
use jostle::char::measure::{IdleCase, IDLE_EXTERNALS};
use jostle::liberty::tables::read_library;
use jostle::model::{PgPin, Sense};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("corner-{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Run jostle with no ngspice on the path, so that any simulation fails.
fn jostle(arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).env("PATH", "").output().unwrap();
    println!("jostle {}: exit {:?}", arguments.join(" "), output.status.code());
    println!("  stdout: {}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("  stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

/// A 3 x 3 table whose entries all differ and grow with the shift.
fn values(shift: f64, offset: f64) -> Vec<Vec<f64>> {
    (0..3).map(|i| (0..3).map(|j| (10.0 + offset + 7.0 * i as f64 + 3.0 * j as f64) * 1e-12 * (1.0 + 5.0 * shift)).collect()).collect()
}

fn arc(related: &str, shifts: &[f64], misses: Vec<Miss>) -> ArcResult {
    ArcResult {
        related: related.into(),
        pin: "Y".into(),
        sense: Sense::NegativeUnate,
        states: vec![StateResult { when: String::new(), levels: BTreeMap::new(), positive: false }],
        slews: vec![10e-12, 23e-12, 150e-12],
        loads: vec![0.5e-15, 4.5e-15, 60e-15],
        tables: vec![shifts
            .iter()
            .map(|&shift| Tables { cell_rise: values(shift, 1.0), cell_fall: values(shift, 0.5), rise_transition: values(shift, 2.0), fall_transition: values(shift, 3.0) })
            .collect()],
        misses,
        rounds: 4,
        drives: Vec::new(),
        converged: (Vec::new(), Vec::new()),
        transients: 0,
        kind: ArcKind::Combinational,
        scan: None,
        checks: Vec::new(),
    }
}

/// A stress table of the cell's own pMOS, every gate high, or the roles of a domino cell.
fn stress_table(cell: &str, inputs: &[&str]) -> CellStress {
    let source = jostle::char::cell::named(cell, &jostle::kit::corner("tt").unwrap()).unwrap();
    let inputs: Vec<String> = inputs.iter().map(|pin| pin.to_string()).collect();
    let pmos = stress::pmos_of(&source.subckt);
    match &source.precharge {
        Some(precharge) => stress::domino(cell, &inputs, pmos, precharge, "OUT").unwrap(),
        None => CellStress { cell: cell.into(), stress: Stress::Static { low: vec![vec![false; pmos.len()]; 1 << inputs.len()] }, inputs, pmos },
    }
}

fn result(cell: &str, inputs: &[&str], function: &str, shifts: &[f64], misses: Vec<Miss>) -> CellResult {
    CellResult {
        cell: cell.into(),
        corner: "tt".into(),
        shifts: shifts.to_vec(),
        area: 3.0,
        pg_pins: vec![PgPin { name: "VGND".into(), pg_type: "primary_ground".into() }, PgPin { name: "VPWR".into(), pg_type: "primary_power".into() }],
        inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
        outputs: vec![("Y".into(), function.into())],
        capacitance: inputs.iter().map(|pin| (pin.to_string(), vec![(2.0e-15, 2.1e-15); shifts.len()])).collect(),
        arcs: inputs.iter().enumerate().map(|(k, pin)| arc(pin, shifts, if k == 0 { misses.clone() } else { Vec::new() })).collect(),
        netlist: jostle::char::netlist_key(&jostle::char::cell::named(cell, &jostle::kit::corner("tt").unwrap()).unwrap().subckt),
        precharge: None,
        three_state: Vec::new(),
        idle_load: Default::default(),
        fit: Some(Default::default()),
        stress: Some(stress_table(cell, inputs)),
    }
}

#[test]
fn a_cell_that_misses_at_80_mv_is_left_out_of_every_library() {
    let root = folder("miss");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();

    // save inv_1 breaking the bound at 80 mV only, and nand2_1 at five shifts
    let miss = Miss {
        text: "cell_rise at 0.0500 ns, 0.0100 pF, 80 mV: table 31.20 ps, run 28.90 ps".into(),
        error: 2.3e-12,
        bound: 2e-12,
        difference: None,
    };
    let library_shifts = [0.0, 0.02, 0.05, 0.08];
    let inv = result(INV, &["A"], "(!A)", &library_shifts, vec![miss]);
    let nand2 = result(NAND2, &["A", "B"], "(!A) | (!B)", &[0.0, 0.02, 0.05, 0.08, 0.1], Vec::new());
    let mut saved = Vec::new();
    for result in [&inv, &nand2] {
        let path = char_dir.join("tt").join(format!("{}.json", result.cell));
        let text = serde_json::to_string_pretty(result).unwrap();
        std::fs::write(&path, &text).unwrap();
        saved.push((path, text));
    }

    let cells = format!("{INV},{NAND2}");
    for (shift, millivolts) in [("0", 0), ("0.02", 20), ("0.05", 50), ("0.08", 80)] {
        let path = root.join(format!("lib/jostle_tt_dv{millivolts}mV.lib"));
        let (path_text, char_text) = (path.display().to_string(), char_dir.display().to_string());
        let output = jostle(&["lib", "--corner", "tt", "--dvth", shift, "-o", &path_text, "--cells", &cells, "--char", &char_text]);
        assert!(output.status.success(), "lib at {shift} V failed");

        // expect inv_1 listed once, with its arc and error
        let stderr = String::from_utf8_lossy(&output.stderr);
        let listed: Vec<&str> = stderr.lines().filter(|line| line.contains(INV)).collect();
        assert_eq!(listed.len(), 1, "{stderr}");
        assert!(listed[0].starts_with(&format!("{INV} is left out of every library of corner tt: arc A to Y breaks the bound at 1 midpoint run, the worst cell_rise")), "{}", listed[0]);
        assert!(listed[0].contains("80 mV"), "{}", listed[0]);

        // expect nand2_1 alone, and a command that writes the library again
        let library = read_library(&path).unwrap();
        println!("{}: cells {:?}", path.display(), library.inputs.keys().collect::<Vec<_>>());
        assert_eq!(library.inputs.keys().collect::<Vec<_>>(), [NAND2]);
        let text = std::fs::read_to_string(&path).unwrap();
        let command = format!("Command: jostle lib --corner tt --dvth {shift} -o {path_text} --cells {cells} --char {char_text}\n");
        assert!(text.contains(&command), "no {command:?} in the header");
        assert!(root.join("lib/verilog").join(format!("{NAND2}.v")).exists());
        assert!(!root.join("lib/verilog").join(format!("{INV}.v")).exists());
    }

    // check that the saved results were read, never characterised again
    for (path, text) in &saved {
        assert_eq!(&std::fs::read_to_string(path).unwrap(), text, "{} was rewritten", path.display());
    }
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_library_of_the_default_cells_and_folder_has_a_short_command() {
    let root = folder("command");
    std::fs::create_dir_all(root.join("out/char/tt")).unwrap();
    let mut cells = Vec::new();
    for cell in jostle::kit::KIT_CELLS.iter().chain(&jostle::kit::OWN_CELLS) {
        let (inputs, function, output): (&[&str], &str, &str) = match *cell {
            "sky130_fd_sc_hd__nand3_1" => (&["A", "B", "C"], "(!A) | (!B) | (!C)", "Y"),
            "sky130_fd_sc_hd__nand2_1" => (&["A", "B"], "(!A) | (!B)", "Y"),
            "sky130_fd_sc_hd__o21ai_2" => (&["A1", "A2", "B1"], "(!A1&!A2) | (!B1)", "Y"),
            "sky130_fd_sc_hd__mux2i_1" => (&["A0", "A1", "S"], "(!A0&!S) | (!A1&S)", "Y"),
            "sky130_fd_sc_hd__xnor2_1" => (&["A", "B"], "(!A&!B) | (A&B)", "Y"),
            "sky130_fd_sc_hd__buf_1" => (&["A"], "(A)", "X"),
            "sky130_fd_sc_hd__ebufn_2" => (&["A", "TE_B"], "(A)", "Z"),
            "domino_or4" => (&["CLK", "IN0", "IN1", "IN2", "IN3"], "CLK&(IN0|IN1|IN2|IN3)", "OUT"),
            "domino_or8" => (&["CLK", "IN0", "IN1", "IN2", "IN3", "IN4", "IN5", "IN6", "IN7"], "CLK&(IN0|IN1|IN2|IN3|IN4|IN5|IN6|IN7)", "OUT"),
            _ => (&["A"], "(!A)", "Y"),
        };
        let mut made = result(cell, inputs, function, &[0.0, 0.02, 0.05, 0.08], Vec::new());
        made.outputs = vec![(output.into(), function.into())];
        for arc in made.arcs.iter_mut() {
            arc.pin = output.into();
            if output != "Y" {
                arc.sense = Sense::PositiveUnate;
                arc.states.iter_mut().for_each(|state| state.positive = true);
            }
        }
        // the enable pin turns Z on and off, with Z's capacitance held off
        if output == "Z" {
            made.three_state = vec![("Z".into(), "(TE_B)".into())];
            made.capacitance.insert("Z".into(), vec![(3.0e-15, 2.9e-15); 4]);
            let cases: Vec<IdleCase> = [(true, true), (true, false), (false, true), (false, false)]
                .iter()
                .flat_map(|&(rise, high)| IDLE_EXTERNALS.map(|external| IdleCase { rise, high, external, capacitance: 2.2e-15 }))
                .collect();
            made.idle_load.insert("Z".into(), vec![cases; 4]);
            let mut enable = made.arcs.pop().unwrap();
            enable.sense = Sense::NegativeUnate;
            enable.states[0].positive = false;
            enable.kind = ArcKind::ThreeStateEnable;
            let mut disable = enable.clone();
            disable.sense = Sense::PositiveUnate;
            disable.states[0].positive = true;
            disable.kind = ArcKind::ThreeStateDisable;
            made.arcs.extend([enable, disable]);
        }
        if cell.starts_with("domino") {
            made.precharge = Some("CLK".into());
            std::fs::create_dir_all(root.join("cells")).unwrap();
            std::fs::copy(format!("cells/{cell}.spice"), root.join(format!("cells/{cell}.spice"))).unwrap();
        }
        std::fs::write(root.join(format!("out/char/tt/{cell}.json")), serde_json::to_string(&made).unwrap()).unwrap();
        cells.push(*cell);
    }

    // run from the scratch folder, where out/char is the default
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(["lib", "--corner", "tt", "--dvth", "0.05", "-o", "lib/x.lib"]).env("PATH", "").current_dir(&root).output().unwrap();
    println!("stderr: {}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    let text = std::fs::read_to_string(root.join("lib/x.lib")).unwrap();
    assert!(text.contains("Command: jostle lib --corner tt --dvth 0.05 -o lib/x.lib\n"), "{}", &text[..400]);
    assert_eq!(read_library(&root.join("lib/x.lib")).unwrap().inputs.len(), cells.len());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_library_cut_after_one_cell_fails_before_any_run() {
    let root = folder("cut");
    let libs = root.join("libs");
    std::fs::create_dir_all(&libs).unwrap();
    for millivolts in [0, 20, 50, 80] {
        let name = format!("jostle_tt_dv{millivolts}mV.lib");
        std::fs::copy(Path::new("lib").join(&name), libs.join(&name)).unwrap();
    }

    // cut the fresh library after inv_1 and close it
    let fresh = libs.join("jostle_tt_dv0mV.lib");
    let text = std::fs::read_to_string(&fresh).unwrap();
    let start = text.find(&format!("    cell (\"{INV}\")")).unwrap();
    let end = start + text[start..].find("\n    cell (").unwrap();
    std::fs::write(&fresh, format!("{}\n}}\n", &text[..end])).unwrap();
    assert_eq!(read_library(&fresh).unwrap().inputs.keys().collect::<Vec<_>>(), [INV]);

    let (report, run) = (root.join("unseen/report.md"), root.join("unseen/run"));
    let output = jostle(&["unseen", "--corner", "tt", "--libs", &libs.display().to_string(), "-o", &report.display().to_string(), "--run", &run.display().to_string()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    let expected = format!(
        "{} lacks domino_or4, domino_or8, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__o21ai_2 and sky130_fd_sc_hd__xnor2_1, which another library of the corner holds",
        fresh.display()
    );
    assert!(stderr.contains(&expected), "{stderr}");
    assert!(!stderr.contains("jostle_tt_dv20mV.lib lacks"), "{stderr}");
    assert!(!root.join("unseen").exists(), "nothing may be written before the check");

    // cut every library the same way, and signoff still judges the missing cells
    for millivolts in [20, 50, 80] {
        std::fs::copy(&fresh, libs.join(format!("jostle_tt_dv{millivolts}mV.lib"))).unwrap();
    }
    let output = jostle(&["unseen", "--corner", "tt", "--libs", &libs.display().to_string(), "-o", &report.display().to_string(), "--run", &run.display().to_string()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    for millivolts in [0, 20, 50, 80] {
        let expected = format!("jostle_tt_dv{millivolts}mV.lib lacks sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__buf_1, domino_or4, domino_or8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__ebufn_2, which signoff/jostle.toml (with signoff/jostle.limits.toml) judges and signoff/pending does not excuse");
        assert!(stderr.contains(&expected), "{stderr}");
    }
    assert!(!root.join("unseen").exists());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_result_of_another_netlist_is_refused() {
    let root = folder("netlist");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();

    // save nand2_1 as if characterised from an edited copy of its netlist
    let mut edited = result(NAND2, &["A", "B"], "(!A) | (!B)", &[0.0, 0.02, 0.05, 0.08], Vec::new());
    edited.netlist = jostle::char::netlist_key(&jostle::char::cell::named(INV, &jostle::kit::corner("tt").unwrap()).unwrap().subckt);
    let saved = char_dir.join("tt").join(format!("{NAND2}.json"));
    std::fs::write(&saved, serde_json::to_string_pretty(&edited).unwrap()).unwrap();

    let path = root.join("lib/jostle_tt_dv0mV.lib");
    let (path_text, char_text) = (path.display().to_string(), char_dir.display().to_string());
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0", "-o", &path_text, "--cells", NAND2, "--char", &char_text]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("was not characterised from the netlist of") && stderr.contains(&format!("jostle char {NAND2} --dvth 0,0.02,0.05,0.08 --char {char_text}")), "{stderr}");
    assert!(!path.exists() && !root.join("lib").exists(), "nothing may be written");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn the_result_of_a_netlist_file_is_found_under_char() {
    let root = folder("file");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();
    let renamed = "tests/cases/nand3_renamed.spice";
    let corner = jostle::kit::corner("tt").unwrap();

    // save the renamed nand3_1 under its subcircuit name, as `jostle char FILE` does
    let copy = jostle::char::cell::from_file(Path::new(renamed), &corner).unwrap();
    let mut saved = result("sky130_fd_sc_hd__nand3_1", &["A", "B", "C"], "(!A) | (!B) | (!C)", &[0.0, 0.02, 0.05, 0.08], Vec::new());
    saved.cell = copy.name().to_string();
    saved.stress.as_mut().unwrap().cell = saved.cell.clone();
    saved.netlist = jostle::char::netlist_key(&copy.subckt);
    std::fs::write(char_dir.join("tt/jostle_nand3_copy.json"), serde_json::to_string_pretty(&saved).unwrap()).unwrap();

    // expect the library from the saved result, with no run and nothing beside the netlist
    let path = root.join("lib/jostle_tt_dv0mV.lib");
    let (path_text, char_text) = (path.display().to_string(), char_dir.display().to_string());
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0", "-o", &path_text, "--cells", renamed, "--char", &char_text]);
    assert!(output.status.success(), "lib of a netlist file failed");
    assert_eq!(read_library(&path).unwrap().inputs.keys().collect::<Vec<_>>(), ["jostle_nand3_copy"]);
    assert!(std::fs::read_to_string(&path).unwrap().contains(&format!("Command: jostle lib --corner tt --dvth 0 -o {path_text} --cells {renamed} --char {char_text}\n")));
    assert!(!Path::new("tests/cases/nand3_renamed.spice.json").exists());
    assert!(!char_dir.join("tt/tests").exists());

    // an edited copy of the file is refused with the command that names the file
    let edited = root.join("nand3_renamed.spice");
    let text = std::fs::read_to_string(renamed).unwrap().replace("X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u", "X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u");
    std::fs::write(&edited, text).unwrap();
    let edited_text = edited.display().to_string();
    let other = root.join("other/jostle_tt_dv0mV.lib");
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0", "-o", &other.display().to_string(), "--cells", &edited_text, "--char", &char_text]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("run `jostle char {edited_text} --dvth 0,0.02,0.05,0.08 --char {char_text}`")), "{stderr}");
    assert!(!root.join("other").exists(), "nothing may be written");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_result_without_a_fit_stops_lib_with_the_command_that_fits_it() {
    let root = folder("nofit");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();
    let mut saved = result(INV, &["A"], "(!A)", &[0.0, 0.02, 0.05, 0.08], Vec::new());
    saved.fit = None;
    std::fs::write(char_dir.join(format!("tt/{INV}.json")), serde_json::to_string_pretty(&saved).unwrap()).unwrap();
    let path = root.join("lib/jostle_tt_dv0mV.lib");
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0", "-o", &path.display().to_string(), "--cells", INV, "--char", &char_dir.display().to_string()]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("the result of {INV} holds no fitted polynomial; run `jostle char {INV}` again")), "{stderr}");
    assert!(!path.exists());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_result_without_a_stress_table_stops_lib_with_the_command_that_makes_it() {
    let root = folder("nostress");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();

    // save inv_1 as a result written before the stress tables, with no such field
    let saved = result(INV, &["A"], "(!A)", &[0.0, 0.02, 0.05, 0.08], Vec::new());
    let mut fields = serde_json::to_value(&saved).unwrap();
    fields.as_object_mut().unwrap().remove("stress");
    let path = char_dir.join(format!("tt/{INV}.json"));
    std::fs::write(&path, serde_json::to_string_pretty(&fields).unwrap()).unwrap();
    assert!(jostle::char::load_result(&path).unwrap().stress.is_none());

    let library = root.join("lib/jostle_tt_dv0mV.lib");
    let char_text = char_dir.display().to_string();
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0", "-o", &library.display().to_string(), "--cells", INV, "--char", &char_text]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(&format!("holds no stress table of {INV}; run `jostle char {INV} --dvth 0,0.02,0.05,0.08 --char {char_text}` to characterise it again")), "{stderr}");
    assert!(!root.join("lib").exists(), "nothing may be written");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn lib_writes_the_stress_tables_of_the_cells_it_writes() {
    let root = folder("stress");
    let char_dir = root.join("char");
    std::fs::create_dir_all(char_dir.join("tt")).unwrap();
    let nand2 = result(NAND2, &["A", "B"], "(!A) | (!B)", &[0.0, 0.02, 0.05, 0.08], Vec::new());
    std::fs::write(char_dir.join(format!("tt/{NAND2}.json")), serde_json::to_string_pretty(&nand2).unwrap()).unwrap();

    let library = root.join("lib/jostle_tt_dv50mV.lib");
    let output = jostle(&["lib", "--corner", "tt", "--dvth", "0.05", "-o", &library.display().to_string(), "--cells", NAND2, "--char", &char_dir.display().to_string()]);
    assert!(output.status.success());
    let written = stress::StressFile::read(&root.join("lib/jostle_tt_stress.json")).unwrap();
    println!("{}", written.generated);
    assert!(written.generated.starts_with(&format!("Written by `jostle lib --corner tt --cells {NAND2} --char {}`", char_dir.display())));
    assert_eq!((written.corner.as_str(), written.vdd), ("tt", 1.8));
    assert_eq!(written.cells, [nand2.stress.unwrap()]);
    std::fs::remove_dir_all(&root).unwrap();
}
