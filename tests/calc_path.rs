// Transistor-level path check on small designs

use jostle::calc::delay::Settings;
use jostle::calc::path::{self, Options};
use jostle::calc::Ageing;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("calc-path-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn jostle(arguments: &[&str], environment: &[(&str, String)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
    command.args(arguments);
    for (name, value) in environment {
        command.env(name, value);
    }
    let output = command.output().unwrap();
    println!("jostle {}: exit {:?}", arguments.join(" "), output.status.code());
    println!("  stdout: {}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("  stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

fn fails_saying(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains(words), "{stderr}");
}

#[test]
fn a_side_pin_that_is_the_inverse_of_the_start_names_the_path() {
    let report = folder("blocked").join("report.txt");
    // the fall takes the shorter way in through u3 B, whose side pin is then the buffered start
    for (edge, path, pin) in [("rise", "path a fall, na rise, nb fall, y rise", "side pin B of u3 (net na)"), ("fall", "path a fall, na rise, y fall", "side pin A of u3 (net nb)")] {
        println!("blocked path to y {edge}");
        let output = jostle(&["path", "tests/cases/path_blocked.v", "--to", "y", "--edge", edge, "--shift", "0.05", "-o", report.to_str().unwrap()], &[]);
        fails_saying(&output, &format!("{path} cannot be sensitised"));
        fails_saying(&output, pin);
        assert!(!report.exists(), "a path that cannot be sensitised wrote {}", report.display());
    }
}

#[test]
fn a_net_on_no_path_to_the_output_fails() {
    let report = folder("through").join("report.txt");
    let text = report.to_str().unwrap();
    println!("z is driven from b, and y from a");
    let output = jostle(&["path", "tests/cases/path_inv.v", "--to", "y", "--edge", "rise", "--through", "z", "--shift", "0", "-o", text], &[]);
    fails_saying(&output, "net z is on no timed path to y rise");
    let output = jostle(&["path", "tests/cases/path_inv.v", "--to", "y", "--edge", "rise", "--through", "nosuch", "--shift", "0", "-o", text], &[]);
    fails_saying(&output, "path_inv has no net nosuch");
    let output = jostle(&["path", "tests/cases/path_inv.v", "--to", "q", "--edge", "rise", "--shift", "0", "-o", text], &[]);
    fails_saying(&output, "path_inv has no output port q");
    let output = jostle(&["path", "tests/cases/path_inv.v", "--to", "y", "--edge", "rise", "--set", "a=1", "--shift", "0", "-o", text], &[]);
    fails_saying(&output, "--set a fixes the start");
    let output = jostle(&["path", "tests/cases/path_inv.v", "--to", "y", "--edge", "rise", "--set", "b=2", "--shift", "0", "-o", text], &[]);
    fails_saying(&output, "--set \"b=2\" is not INPUT=0 or INPUT=1");
    assert!(!report.exists());
}

/// The 5% or 2 ps bound of the unseen points, whichever is larger.
fn within_unseen_bound(simulated: f64, table: f64) -> bool {
    (simulated - table).abs() <= (0.05 * simulated.abs()).max(2e-12)
}

#[test]
fn the_unseen_bound_holds_just_inside_and_not_past_it() {
    assert!(within_unseen_bound(100e-12, 104.9e-12) && !within_unseen_bound(100e-12, 105.1e-12));
    assert!(within_unseen_bound(20e-12, 21.9e-12) && !within_unseen_bound(20e-12, 22.1e-12));
}

#[test]
fn inv_1_at_a_characterised_shift_agrees_with_the_library() {
    let folder = folder("inv");
    for rise in [true, false] {
        let report = folder.join(format!("y_{rise}.txt"));
        let options = Options {
            netlist: "tests/cases/path_inv.v".into(),
            libs: "lib".into(),
            corner: "tt".into(),
            ageing: Ageing::Fixed(0.05),
            settings: Settings { port_load: 5e-15, input_slew: 20e-12 },
            to: "y".into(),
            rise,
            through: None,
            set: Default::default(),
            vary: Vec::new(),
            report: report.clone(),
            command: "calc_path test".into(),
        };
        let outcome = path::run(options).unwrap();
        let level = &outcome.levels[0];
        let run = &level.runs[level.chosen];
        let arc = &outcome.arcs[0];
        println!("y {}: library {:.3} ps at 0 mV and {:.3} ps at 50 mV, ngspice {:.3} ps and {:.3} ps", if rise { "rise" } else { "fall" }, arc.calc_fresh * 1e12, arc.calc_aged * 1e12, run.fresh.path * 1e12, run.aged.path * 1e12);
        assert_eq!(outcome.arcs.len(), 1);
        assert!(within_unseen_bound(run.aged.path, arc.calc_aged), "aged: ngspice {:e} s, library {:e} s", run.aged.path, arc.calc_aged);
        assert!(within_unseen_bound(run.fresh.path, arc.calc_fresh), "fresh: ngspice {:e} s, library {:e} s", run.fresh.path, arc.calc_fresh);
        assert!(outcome.verdict.passed());
        assert_eq!(std::fs::read_to_string(&report).unwrap(), outcome.text);
    }
}

fn real_ngspice() -> String {
    jostle::spice::run::locate("ngspice", &std::env::var_os("PATH").unwrap()).unwrap().to_str().unwrap().to_string()
}

/// Run the inv_1 path with a stand-in ngspice that spoils its output.
fn spoiled(behaviour: &str, report: &Path) -> Output {
    let stand_in = std::fs::canonicalize("tests/cases/path_ngspice").unwrap();
    let search = format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap());
    let environment = [("PATH", search), ("REAL_NGSPICE", real_ngspice()), ("PATH_NGSPICE", behaviour.to_string())];
    jostle(&["path", "tests/cases/path_inv.v", "--to", "y", "--edge", "rise", "--shift", "0.05", "-o", report.to_str().unwrap()], &environment)
}

#[test]
fn a_missing_measure_or_a_garbled_output_fails_with_no_report() {
    let report = folder("spoiled").join("report.txt");
    println!("the first output crossing left out");
    fails_saying(&spoiled("drop", &report), "measure jp_out1 is missing: net y never crosses 0.900 V (rise)");
    assert!(!report.exists());
    println!("the start's crossing garbled");
    fails_saying(&spoiled("garble", &report), "measurement \"jp_in0\" has no number");
    assert!(!report.exists());
}

#[test]
fn a_missed_gate_exits_1_with_the_figures_written() {
    let report = folder("late").join("report.txt");
    let output = spoiled("late", &report);
    fails_saying(&output, "calc misses the transistor-level path");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("FAIL path delay fresh") && text.contains("FAIL path delay aged") && text.contains("PASS ageing per arc") && text.contains("Result: FAIL"), "{text}");
    assert!(String::from_utf8_lossy(&output.stdout).contains("Result: FAIL"));
}

/// Run scripts/path_check.sh on designs that only declare their outputs,
/// with a stand-in jostle that answers every path as `behaviour` says.
fn check_script(name: &str, behaviour: &str, jostle: Option<&Path>) -> Output {
    check_script_listing(name, behaviour, jostle, "# no rows\n")
}

/// As `check_script`, with a pending list that holds `rows`.
fn check_script_listing(name: &str, behaviour: &str, jostle: Option<&Path>, rows: &str) -> Output {
    let folder = folder(&format!("script-{name}"));
    let pending = folder.join("pending");
    std::fs::write(&pending, rows).unwrap();
    let calc = folder.join("calc");
    std::fs::create_dir_all(&calc).unwrap();
    for (top, outputs) in [("c17", "N22"), ("calc_own", "y_shared")] {
        std::fs::write(calc.join(format!("{top}.v")), format!("module {top}(a, {outputs});\n  input a;\n  output {outputs};\nendmodule\n")).unwrap();
        std::fs::write(calc.join(format!("{top}.vcd")), "").unwrap();
    }
    let stand_in = folder.join("jostle");
    std::fs::write(
        &stand_in,
        "#!/usr/bin/env bash\n\
         report=${@: -1}\n\
         gates() { printf 'Path: a rise, y fall\\n%s path delay fresh: calc 100.00 ps against ngspice 99.00 ps, error +1.01%% (bound 10%%)\\n%s path delay aged: calc 110.00 ps against ngspice 109.00 ps, error +0.92%% (bound 10%%)\\n%s ageing per arc: largest difference %s ps at u1 A rise to Y fall (bound 1 ps)\\nResult: %s\\n' \"$@\" >\"$report\"; }\n\
         case $STAND_IN in\n\
         pass) gates PASS PASS PASS +0.400 PASS ;;\n\
         miss) gates PASS PASS FAIL +1.100 FAIL; exit 1 ;;\n\
         slow) gates FAIL PASS PASS +0.400 FAIL; exit 1 ;;\n\
         broken) echo 'jostle: path cannot be sensitised' >&2; exit 1 ;;\n\
         false) gates PASS PASS PASS +0.400 PASS; exit 1 ;;\n\
         esac\n",
    )
    .unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&stand_in).status().unwrap();
    let output = Command::new("scripts/path_check.sh")
        .arg(folder.join("out"))
        .arg(&calc)
        .env("JOSTLE", jostle.unwrap_or(&stand_in))
        .env("STAND_IN", behaviour)
        .env("PENDING", &pending)
        .output()
        .unwrap();
    println!("path_check.sh with {behaviour}: exit {:?}", output.status.code());
    println!("{}", String::from_utf8_lossy(&output.stdout));
    output
}

fn script_says(output: &Output, status: i32, words: &str) {
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(status), "{stdout}");
    assert!(stdout.contains(words), "{stdout}");
}

#[test]
fn the_path_stage_passes_only_when_every_path_passes() {
    script_says(&check_script("pass", "pass", None), 0, "path: all 8 paths agree with ngspice");
    let output = check_script("miss", "miss", None);
    script_says(&output, 1, "path FAIL c17_N22_rise: FAIL ageing per arc: largest difference +1.100 ps");
    script_says(&output, 1, "c17_N22_rise  fresh +1.01%  aged +0.92%  ageing +1.100 ps");
    script_says(&check_script("broken", "broken", None), 1, "path FAIL c17_N22_rise: no figures (jostle: path cannot be sensitised)");
    script_says(&check_script("false", "false", None), 1, "with a report that does not say so");
    script_says(&check_script("nowhere", "pass", Some(Path::new("/nonexistent/jostle"))), 1, "is not built");
}

#[test]
fn a_listed_ageing_miss_is_kept_and_a_listed_delay_miss_is_not() {
    let every: String = ["c17_N22_rise", "c17_N22_fall", "calc_own_y_shared_rise", "calc_own_y_shared_fall", "calc_own_y_shared_rise_through_shared", "calc_own_y_shared_fall_through_shared", "calc_own_y_load_rise_through_shared", "calc_own_y_load_fall_through_shared"]
        .iter()
        .map(|name| format!("path:ageing:{name}  calc ages one arc 1.1 ps more than ngspice\n"))
        .collect();
    let output = check_script_listing("listed", "miss", None, &every);
    script_says(&output, 0, "path MISS c17_N22_rise, listed in");
    script_says(&output, 0, "except on the 8 listed in");

    // one path not listed still fails
    let output = check_script_listing("one-unlisted", "miss", None, &every.replacen("path:ageing:c17_N22_rise ", "# c17_N22_rise ", 1));
    script_says(&output, 1, "path FAIL c17_N22_rise: FAIL ageing per arc");

    // a path delay miss is never excused
    script_says(&check_script_listing("slow", "slow", None, &every), 1, "path FAIL c17_N22_rise: FAIL path delay fresh");

    // a listed path that passes, or a row naming no path, fails
    script_says(&check_script_listing("stale", "pass", None, "path:ageing:c17_N22_rise  calc ages one arc 1.1 ps more\n"), 1, "c17_N22_rise passes, so its row in");
    script_says(&check_script_listing("unknown", "pass", None, "path:ageing:c17_N99_rise  calc ages one arc 1.1 ps more\n"), 1, "which is no path of this stage");

    // a missing pending list fails
    let folder = folder("script-no-pending");
    let output = Command::new("scripts/path_check.sh").arg(folder.join("out")).arg(folder.join("calc")).env("PENDING", folder.join("absent")).output().unwrap();
    script_says(&output, 1, "absent is missing");
}

#[test]
fn the_path_stage_fails_without_calc_designs_or_ngspice() {
    let folder = folder("script-empty");
    let output = Command::new("scripts/path_check.sh").arg(folder.join("out")).arg(folder.join("calc")).env("JOSTLE", env!("CARGO_BIN_EXE_jostle")).output().unwrap();
    println!("{}", String::from_utf8_lossy(&output.stdout));
    script_says(&output, 1, "c17.v is missing; run scripts/calc_check.sh");

    // a search path that holds bash alone
    let bash_only = folder.join("bash_only");
    std::fs::create_dir_all(&bash_only).unwrap();
    let bash = jostle::spice::run::locate("bash", &std::env::var_os("PATH").unwrap()).unwrap();
    std::os::unix::fs::symlink(bash, bash_only.join("bash")).unwrap();
    let output = Command::new("scripts/path_check.sh").arg(folder.join("out")).arg(folder.join("calc")).env("PATH", &bash_only).env("JOSTLE", env!("CARGO_BIN_EXE_jostle")).output().unwrap();
    println!("{}", String::from_utf8_lossy(&output.stdout));
    script_says(&output, 1, "path FAIL: ngspice is not found");
}
