// Domino groups at unseen points

use jostle::char::fit::{self, FitFile};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const INPUT_GROUP: &str = "domino_or4/IN0-OUT/CLK&!IN1&!IN2&!IN3";

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("unseen-domino-{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn table(kind: &str) -> String {
    format!("                {kind} (\"jostle_domino\") {{\n                    index_1(\"0.01, 0.1, 1.5\");\n                    index_2(\"0.0005, 0.1\");\n                    values(\"0.05, 0.4\", \"0.06, 0.41\", \"0.2, 0.6\");\n                }}\n")
}

/// domino_or4 with a single input group, which holds the `tables` named.
fn domino(tables: &[&str]) -> String {
    let mut text = String::from("    cell (\"domino_or4\") {\n        dont_use : true;\n");
    for input in ["CLK", "IN0", "IN1", "IN2", "IN3"] {
        text += &format!("        pin (\"{input}\") {{\n            direction : \"input\";\n        }}\n");
    }
    text += "        pin (\"OUT\") {\n            direction : \"output\";\n            function : \"CLK&(IN0|IN1|IN2|IN3)\";\n            timing () {\n                related_pin : \"IN0\";\n                timing_sense : \"positive_unate\";\n                when : \"CLK&!IN1&!IN2&!IN3\";\n";
    for kind in tables {
        text += &table(kind);
    }
    text + "            }\n        }\n    }\n"
}

/// The committed libraries, each with its own domino_or4, if any, replaced by
/// the test's cell at its end.
fn libraries(root: &Path, tables: &[&str]) -> PathBuf {
    let libs = root.join("libs");
    std::fs::create_dir_all(&libs).unwrap();
    for millivolts in [0, 20, 50, 80] {
        let name = format!("jostle_tt_dv{millivolts}mV.lib");
        let mut text = std::fs::read_to_string(Path::new("lib").join(&name)).unwrap();
        if let Some(start) = text.find("    cell (\"domino_or4\")") {
            let end = text[start + 1..].find("\n    cell (").map(|next| start + 2 + next).unwrap_or_else(|| text.trim_end().len() - 1);
            text.replace_range(start..end, "");
        }
        let end = text.trim_end().strip_suffix('}').unwrap();
        std::fs::write(libs.join(&name), format!("{end}{}}}\n", domino(tables))).unwrap();
        println!("wrote {} with the test's domino_or4", libs.join(&name).display());
    }

    // the committed fits, with one flat piece for each table of the test's group
    let mut fits = FitFile::read(Path::new("lib/jostle_tt_fit.json")).unwrap();
    fits.fits.retain(|fit| !fit.group.starts_with("domino_or4/"));
    fits.left_out.retain(|left| !left.group.starts_with("domino_or4/"));
    let none = fit::Worst { error: 0.0, value: 0.0, slew: 0.0, load: 0.0, shift: 0.0 };
    for table in tables {
        let count = fit::Form::of_table(table).unwrap().terms().len();
        let coefficients = std::iter::once(0.1e-9).chain(std::iter::repeat_n(0.0, count - 1)).collect();
        fits.fits.push(fit::TableFit {
            group: INPUT_GROUP.into(),
            table: table.to_string(),
            figures: fit::Figures { simulated: none, quarter: none, difference: None, study_difference: None },
            pieces: vec![fit::Piece { slew: [0.01e-9, 1.5e-9], load: [0.0005e-12, 0.1e-12], coefficients }],
        });
    }
    std::fs::write(libs.join("jostle_tt_fit.json"), fits.text().unwrap()).unwrap();
    libs
}

/// Run the check with no ngspice on the path, so that any simulation fails.
fn unseen(root: &Path, libs: &Path) -> (Option<i32>, String) {
    let report = root.join("unseen/report.md");
    let run = root.join("unseen/run");
    let arguments = ["unseen", "--corner", "tt", "--libs", &libs.display().to_string(), "-o", &report.display().to_string(), "--run", &run.display().to_string()];
    // a stand-in ngspice that fails its first deck, so that the deck is kept
    let stand_in = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fake_ngspice");
    let path = format!("{}:/usr/bin:/bin", stand_in.display());
    let output: Output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).env("PATH", path).env("FAKE_NGSPICE", "exit1").output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("jostle {}: exit {:?}\n  stderr: {}", arguments.join(" "), output.status.code(), stderr.trim_end());
    (output.status.code(), stderr)
}

#[test]
fn a_domino_input_group_with_a_fall_table_fails_before_any_run() {
    let root = folder("fall");
    let libs = libraries(&root, &["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);
    let (code, stderr) = unseen(&root, &libs);
    assert_eq!(code, Some(1));
    assert!(stderr.contains(&format!("{INPUT_GROUP} has cell_fall and fall_transition, but a domino input group must hold cell_rise and rise_transition alone")), "{stderr}");
    assert!(!root.join("unseen").exists(), "nothing may be written before the check");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_domino_input_group_without_its_rise_fails_before_any_run() {
    let root = folder("rise");
    let libs = libraries(&root, &["cell_fall", "fall_transition"]);
    let (code, stderr) = unseen(&root, &libs);
    assert_eq!(code, Some(1));
    assert!(stderr.contains(&format!("{INPUT_GROUP} lacks cell_rise and rise_transition, and a domino input group must hold cell_rise and rise_transition alone")), "{stderr}");
    assert!(!root.join("unseen").exists());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_rise_only_domino_input_group_runs_on_the_precharged_bench() {
    let root = folder("runs");
    let libs = libraries(&root, &["cell_rise", "rise_transition"]);
    let (code, stderr) = unseen(&root, &libs);
    assert_eq!(code, Some(1));
    assert!(stderr.contains(&format!("{INPUT_GROUP} CLK&!IN1&!IN2&!IN3 at")) && stderr.contains("ngspice failed (exit status: 1)"), "{stderr}");

    // the kept deck is the domino input bench, with its clock and precharged node
    let failures = root.join("unseen/run/failures");
    let kept: Vec<PathBuf> = std::fs::read_dir(&failures).unwrap().map(|entry| entry.unwrap().path().join("deck.sp")).collect();
    assert_eq!(kept.len(), 1, "{kept:?}");
    let deck = std::fs::read_to_string(&kept[0]).unwrap();
    println!("kept deck {}", kept[0].display());
    assert!(deck.starts_with("* jostle domino input deck: domino_or4 IN0 to OUT"), "{}", &deck[..200]);
    assert!(deck.contains("vclock CLK 0 pwl(") && deck.contains(".nodeset v(xdut.dynamic)="));
    std::fs::remove_dir_all(&root).unwrap();
}
