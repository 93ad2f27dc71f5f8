// calc's command line on good and broken inputs

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

fn jostle(arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).output().unwrap();
    println!("jostle {}: exit {:?}", arguments.join(" "), output.status.code());
    println!("  stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

struct Made {
    folder: PathBuf,
    mapped: PathBuf,
    vcd: PathBuf,
}

/// The own design mapped and simulated once for every test.
fn made() -> &'static Made {
    static MADE: OnceLock<Made> = OnceLock::new();
    MADE.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("calc-cli-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mapped = folder.join("calc_own.v");
        let vcd = folder.join("calc_own.vcd");
        let status = Command::new("scripts/map_check.sh").args(["lib/jostle_tt_dv0mV.lib", "tests/cases/calc_own.v", "calc_own"]).arg(&mapped).status().unwrap();
        assert!(status.success());
        let status = Command::new("scripts/calc_vcd.sh").arg(&mapped).args(["tests/cases/calc_own_tb.v", "lib/verilog"]).arg(&vcd).status().unwrap();
        assert!(status.success());
        Made { folder, mapped, vcd }
    })
}

fn text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

/// Run calc into a fresh report folder; on failure the folder must not exist.
fn calc(name: &str, netlist: &Path, extra: &[&str]) -> (Output, PathBuf) {
    let reports = made().folder.join(format!("reports-{name}"));
    let _ = std::fs::remove_dir_all(&reports);
    let mut arguments = vec!["calc".to_string(), text(netlist), "--reports".into(), text(&reports)];
    arguments.extend(extra.iter().map(|word| word.to_string()));
    let words: Vec<&str> = arguments.iter().map(|word| word.as_str()).collect();
    let output = jostle(&words);
    if !output.status.success() {
        assert!(!reports.exists(), "{name}: a failed calc wrote {}", reports.display());
    }
    (output, reports)
}

fn fails_saying(name: &str, netlist: &Path, extra: &[&str], words: &str) {
    let (output, _) = calc(name, netlist, extra);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{name}");
    assert!(stderr.contains(words), "{name}: {stderr}");
}

fn aged<'a>(vcd: &'a str) -> Vec<&'a str> {
    vec!["--activity", vcd, "--years", "3"]
}

#[test]
fn no_sdf_is_written_when_calc_stops() {
    let sdf = made().folder.join("stopped.sdf");
    fails_saying("sdf", Path::new("tests/cases/nowhere.v"), &["--shift", "0", "--sdf", &text(&sdf)], "nowhere.v");
    assert!(!sdf.exists());
}

#[test]
fn the_own_design_ages_and_reports() {
    let vcd = text(&made().vcd);
    let (output, reports) = calc("good", &made().mapped, &aged(&vcd));
    assert!(output.status.success());
    let instances = std::fs::read_to_string(reports.join("calc_own_instances.txt")).unwrap();
    let paths = std::fs::read_to_string(reports.join("calc_own_paths.txt")).unwrap();
    assert!(instances.contains("u_domino") && instances.contains("Xkeeper"), "{instances}");
    assert!(instances.contains("y_shared      z"), "{instances}");
    assert!(paths.contains("Worst rise at y_sum"), "{paths}");
}

#[test]
fn an_x_just_past_the_limit_fails() {
    // the shared net is x for 18 ps where the two enables cross
    let vcd = text(&made().vcd);
    let mut within = aged(&vcd);
    within.extend(["--x-limit", "18p"]);
    assert!(calc("x-within", &made().mapped, &within).0.status.success());
    let mut past = aged(&vcd);
    past.extend(["--x-limit", "17p"]);
    fails_saying("x-past", &made().mapped, &past, "net y_shared is x for 18.0 ps from");
}

#[test]
fn a_window_before_every_net_settles_fails() {
    let vcd = text(&made().vcd);
    let mut early = aged(&vcd);
    early.extend(["--from", "10p"]);
    fails_saying("early", &made().mapped, &early, "the first time every relevant net is 0 or 1");
}

#[test]
fn broken_netlists_fail_with_file_and_line() {
    let source = std::fs::read_to_string(&made().mapped).unwrap();
    let garbled = made().folder.join("garbled.v");
    let line = source.lines().position(|line| line.contains("sky130_fd_sc_hd__mux2i_1")).unwrap();
    let broken: Vec<String> = source.lines().enumerate().map(|(k, text)| if k == line { text.replace("sky130_fd_sc_hd__mux2i_1 _", "sky130_fd_sc_hd__mux2i_1 = _") } else { text.to_string() }).collect();
    std::fs::write(&garbled, broken.join("\n")).unwrap();
    fails_saying("garbled", &garbled, &["--shift", "0"], &format!("garbled.v:{}:", line + 1));

    let truncated = made().folder.join("truncated.v");
    std::fs::write(&truncated, &source[..source.len() / 2]).unwrap();
    fails_saying("truncated", &truncated, &["--shift", "0"], "truncated.v:");
    fails_saying("missing", Path::new("tests/cases/nowhere.v"), &["--shift", "0"], "tests/cases/nowhere.v");
}

#[test]
fn broken_vcds_fail_with_file_and_line() {
    let source = std::fs::read_to_string(&made().vcd).unwrap();
    let header = made().folder.join("header.vcd");
    std::fs::write(&header, &source[..source.find("$enddefinitions").unwrap()]).unwrap();
    fails_saying("header", &made().mapped, &aged(&text(&header)), "header.vcd");

    let garbled = made().folder.join("garbled.vcd");
    let line = source.lines().position(|line| line.starts_with('#') && line != "#0").unwrap();
    let broken: Vec<String> = source.lines().enumerate().map(|(k, text)| if k == line + 1 { format!("q{}", &text[1..]) } else { text.to_string() }).collect();
    std::fs::write(&garbled, broken.join("\n")).unwrap();
    fails_saying("garbled vcd", &made().mapped, &aged(&text(&garbled)), &format!("garbled.vcd:{}", line + 2));

    // a net of the netlist that the dump lacks
    let lacking = made().folder.join("lacking.vcd");
    std::fs::write(&lacking, source.replace(" y_shared $end", " y_elsewhere $end")).unwrap();
    let lacking = text(&lacking);
    fails_saying("lacking", &made().mapped, &aged(&lacking), "calc_own_tb.dut lacks 1 (y_shared)");
    let mut named = aged(&lacking);
    named.extend(["--scope", "calc_own_tb.dut"]);
    fails_saying("lacking in its scope", &made().mapped, &named, "scope calc_own_tb.dut lacks 1 of the 19 nets");
    fails_saying("missing vcd", &made().mapped, &aged("tests/cases/nowhere.vcd"), "tests/cases/nowhere.vcd");
}

/// A library folder with the committed libraries, and a stress file of `stress` text or none.
fn libraries(name: &str, shifts: &[u32], stress: Option<&str>) -> PathBuf {
    let folder = made().folder.join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for millivolts in shifts {
        let file = format!("jostle_tt_dv{millivolts}mV.lib");
        std::fs::copy(Path::new("lib").join(&file), folder.join(&file)).unwrap();
    }
    if let Some(text) = stress {
        std::fs::write(folder.join("jostle_tt_stress.json"), text).unwrap();
    }
    folder
}

#[test]
fn broken_stress_files_and_libraries_fail() {
    let vcd = text(&made().vcd);
    let stress = std::fs::read_to_string("lib/jostle_tt_stress.json").unwrap();
    let garbled = libraries("libs-garbled", &[0, 20, 50, 80], Some(&stress.replacen("\"cells\"", "\"cellz\"", 1)));
    let mut arguments = aged(&vcd);
    let libs = text(&garbled);
    arguments.extend(["--libs", &libs]);
    fails_saying("garbled stress", &made().mapped, &arguments, "jostle_tt_stress.json");

    let cut = libraries("libs-cut", &[0, 20, 50, 80], Some(&stress[..stress.len() / 2]));
    let mut arguments = aged(&vcd);
    let libs = text(&cut);
    arguments.extend(["--libs", &libs]);
    fails_saying("cut stress", &made().mapped, &arguments, "jostle_tt_stress.json");

    let none = libraries("libs-none", &[0, 20, 50, 80], None);
    let mut arguments = aged(&vcd);
    let libs = text(&none);
    arguments.extend(["--libs", &libs]);
    fails_saying("no stress", &made().mapped, &arguments, "jostle_tt_stress.json");

    let two = libraries("libs-two", &[0, 80], Some(&stress));
    fails_saying("two libraries", &made().mapped, &["--shift", "0", "--libs", &text(&two)], "holds 2 libraries");
}
