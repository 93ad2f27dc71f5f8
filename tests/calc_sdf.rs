// calc's SDF read back by OpenSTA

use jostle::calc::compare::{self, Figures};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

const NETLIST: &str = "tests/cases/calc_sdf_mux.v";
const TOP: &str = "calc_sdf_mux";
const MUX: &str = "u_mux[3]";

fn jostle(arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).output().unwrap();
    println!("jostle {}: exit {:?}", arguments.join(" "), output.status.code());
    println!("  stdout: {}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("  stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

struct Made {
    folder: PathBuf,
    arcs: PathBuf,
    sdf: PathBuf,
}

/// The mux netlist timed once between two characterised shifts, with its SDF.
fn made() -> &'static Made {
    static MADE: OnceLock<Made> = OnceLock::new();
    MADE.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("calc-sdf-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let arcs = folder.join("mux.arcs");
        let sdf = folder.join("mux.sdf");
        let output = jostle(&["calc", NETLIST, "--shift", "0.035", "--reports", text(&folder.join("reports")), "--arcs", text(&arcs), "--sdf", text(&sdf)]);
        assert!(output.status.success());
        Made { folder, arcs, sdf }
    })
}

/// Run a script in OpenSTA over the fresh library, the mux netlist and an SDF.
fn sta(script: &str, sdf: &Path) -> String {
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", script])
        .env("JOSTLE_LIBERTY", "lib/jostle_tt_dv0mV.lib")
        .env("JOSTLE_NETLIST", NETLIST)
        .env("JOSTLE_TOP", TOP)
        .env("JOSTLE_SDF", sdf)
        .env("JOSTLE_PORT_LOAD", "0.005")
        .env("JOSTLE_INPUT_SLEW", "0.02")
        .env("JOSTLE_MUX", MUX)
        .output()
        .expect("OpenSTA (sta) must be on PATH");
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta {script} stopped:\n{printed}");
    printed
}

fn calc_figures() -> Figures {
    let arcs = std::fs::read_to_string(&made().arcs).unwrap();
    compare::read_calc(&arcs, text(&made().arcs)).unwrap()
}

/// One edge of report_edges: its condition and its arcs with their delays (s).
type Edge = (String, Vec<(String, String, f64)>);

/// The arcs of one edge of report_dcalc with their annotated values (s).
type Annotated = Vec<(String, String, Option<f64>)>;

fn transition(symbol: &str) -> String {
    match symbol {
        "^" => "rise".into(),
        "v" => "fall".into(),
        other => panic!("transition {other:?}"),
    }
}

/// Read the edges and the report_dcalc arcs that tests/cases/calc_sdf_dcalc.tcl prints.
fn read_dcalc(printed: &str) -> (Vec<Edge>, Vec<Annotated>) {
    let body = printed.split("jostle dcalc edges\n").nth(1).expect("no edges section");
    let (edges_text, rest) = body.split_once("jostle dcalc arcs\n").expect("no arcs section");
    let dcalc_text = rest.split("jostle dcalc end").next().unwrap();

    let mut edges: Vec<Edge> = Vec::new();
    for line in edges_text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["S", "->", "Y", "combinational"] => edges.push(("-".into(), Vec::new())),
            ["Condition:", expression] => edges.last_mut().unwrap().0 = compare::condition(Some(expression)),
            [from, "->", to, values] => {
                let value: f64 = values.rsplit(':').next().unwrap().parse().unwrap();
                edges.last_mut().unwrap().1.push((transition(from), transition(to), value * 1e-9));
            }
            _ => panic!("edges line {line:?}"),
        }
    }

    let mut arcs: Vec<Annotated> = Vec::new();
    for line in dcalc_text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["Library:", ..] => arcs.push(Vec::new()),
            ["S", from, "->", "Y", to] => arcs.last_mut().unwrap().push((transition(from), transition(to), None)),
            ["Annotated", "value", "=", value] => arcs.last_mut().unwrap().last_mut().unwrap().2 = Some(value.parse::<f64>().unwrap() * 1e-9),
            _ => {}
        }
    }
    (edges, arcs)
}

#[test]
fn the_sdf_names_escaped_instances_and_splits_the_select_by_edge() {
    let sdf = std::fs::read_to_string(&made().sdf).unwrap();
    for expected in ["(SDFVERSION \"3.0\")", "(DESIGN \"calc_sdf_mux\")", "(TIMESCALE 1ps)", "(INSTANCE u_mux\\[3\\])", "(INSTANCE u0\\.drive)", "(COND A0&!A1 (IOPATH S Y", "(COND !A0&A1 (IOPATH S Y", "(CONDELSE (IOPATH (posedge S) Y", "(CONDELSE (IOPATH (negedge S) Y"] {
        assert!(sdf.contains(expected), "no {expected} in\n{sdf}");
    }
}

#[test]
fn every_mux_select_arc_reads_back_with_report_dcalc() {
    let calc = calc_figures();

    // the select must have a slew of its own
    for edge in ["rise", "fall"] {
        let slew = calc.values[&format!("slew {MUX}/S {edge}")];
        println!("S {edge} slew {:.3} ps", slew * 1e12);
        assert!(slew > 30e-12, "the S {edge} slew is only {:.3} ps", slew * 1e12);
    }

    let printed = sta("tests/cases/calc_sdf_dcalc.tcl", &made().sdf);
    let warned: Vec<&str> = printed.lines().filter(|line| line.starts_with("Warning") || line.starts_with("Error")).collect();
    assert!(warned.is_empty(), "OpenSTA complained: {warned:?}");
    let (edges, arcs) = read_dcalc(&printed);
    assert_eq!(edges.len(), 4, "{printed}");
    assert_eq!(arcs.len(), 4, "{printed}");

    println!("condition  S     Y     calc ps    report_dcalc ps");
    let mut defaults = Vec::new();
    for ((when, listed), reported) in edges.iter().zip(&arcs) {
        assert_eq!(listed.len(), reported.len());
        for ((from, to, value), (dcalc_from, dcalc_to, annotated)) in listed.iter().zip(reported) {
            assert_eq!((from, to), (dcalc_from, dcalc_to));
            let annotated = annotated.unwrap_or_else(|| panic!("S {from} to Y {to} when {when} is not annotated"));
            assert!((annotated - value).abs() < 1e-15);
            let key = format!("delay {MUX} S Y combinational {when} {from} {to}");
            let ours = calc.values[&key];
            println!("{when:9}  {from:4}  {to:4}  {:9.4}  {:9.4}", ours * 1e12, annotated * 1e12);
            assert!(compare::agrees_through_sdf(ours, annotated), "{key}: calc {:.4} ps, report_dcalc {:.4} ps", ours * 1e12, annotated * 1e12);
            if when == "-" {
                defaults.push((from.clone(), to.clone(), ours));
            }
        }
    }

    // a value taken by sense, not by edge, would swap arcs that differ here
    assert_eq!(defaults.len(), 4);
    for to in ["rise", "fall"] {
        let values: Vec<f64> = defaults.iter().filter(|(_, end, _)| end == to).map(|(_, _, value)| *value).collect();
        assert_eq!(values.len(), 2);
        assert!((values[0] - values[1]).abs() > 5e-12, "the two arcs to Y {to} are too close to tell a swap: {values:?}");
    }
}

#[test]
fn the_whole_check_passes_on_escaped_names() {
    let report = made().folder.join("mux_sdf.sta");
    std::fs::write(&report, sta("sta/calc_sdf.tcl", &made().sdf)).unwrap();
    let output = jostle(&["sta-check", "--sdf", text(&made().arcs), text(&report)]);
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("through the SDF within 0.5 ps on every figure"));
}

#[test]
fn one_iopath_per_sense_fails_the_check() {
    // the form of finding 24: both default groups under one IOPATH without an edge
    let sdf = std::fs::read_to_string(&made().sdf).unwrap();
    let lines: Vec<&str> = sdf.lines().collect();
    let posedge = lines.iter().position(|line| line.contains("(CONDELSE (IOPATH (posedge S) Y")).unwrap();
    assert!(lines[posedge + 1].contains("(CONDELSE (IOPATH (negedge S) Y"));
    let values = lines[posedge].split(" Y ").nth(1).unwrap().strip_suffix("))").unwrap();
    let merged = format!("        (CONDELSE (IOPATH S Y {values}))");
    let mut changed: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    changed.splice(posedge..posedge + 2, [merged]);
    let broken = made().folder.join("by_sense.sdf");
    std::fs::write(&broken, changed.join("\n") + "\n").unwrap();

    let report = made().folder.join("by_sense.sta");
    std::fs::write(&report, sta("sta/calc_sdf.tcl", &broken)).unwrap();
    let output = jostle(&["sta-check", "--sdf", text(&made().arcs), text(&report)]);
    assert!(!output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains(&format!("delay {MUX} S Y combinational - fall rise")), "{stdout}");
}

#[test]
fn an_sdf_without_an_iopath_fails_the_check() {
    let sdf = std::fs::read_to_string(&made().sdf).unwrap();
    let cut: String = sdf.lines().filter(|line| !line.contains("(IOPATH A1 Y")).map(|line| format!("{line}\n")).collect();
    let broken = made().folder.join("cut.sdf");
    std::fs::write(&broken, cut).unwrap();
    let report = made().folder.join("cut.sta");
    std::fs::write(&report, sta("sta/calc_sdf.tcl", &broken)).unwrap();
    let output = jostle(&["sta-check", "--sdf", text(&made().arcs), text(&report)]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("left unannotated"));
}

#[test]
fn a_folder_for_the_sdf_stops_calc_before_any_report() {
    let folder = made().folder.join("stopped");
    let sdf_folder = made().folder.join("a_folder.sdf");
    std::fs::create_dir_all(&sdf_folder).unwrap();
    let output = jostle(&["calc", NETLIST, "--shift", "0.035", "--reports", text(&folder), "--sdf", text(&sdf_folder)]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("it is a folder"));
    assert!(!folder.exists());
}
