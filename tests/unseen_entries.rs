// Doubled table entries stop jostle unseen before any run

use std::path::{Path, PathBuf};
use std::process::Command;

const SHIFTS: [u32; 4] = [0, 20, 50, 80];

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("unseen-entries-{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Copies of the committed libraries and their fit file in `root/libs`.
fn libraries(root: &Path) -> PathBuf {
    let libs = root.join("libs");
    std::fs::create_dir_all(&libs).unwrap();
    for millivolts in SHIFTS {
        let name = format!("jostle_tt_dv{millivolts}mV.lib");
        std::fs::copy(Path::new("lib").join(&name), libs.join(&name)).unwrap();
    }
    std::fs::copy("lib/jostle_tt_fit.json", libs.join("jostle_tt_fit.json")).unwrap();
    libs
}

/// One edited entry, with positions counted from 1.
struct Edit {
    slew: usize,
    slews: usize,
    load: usize,
    loads: usize,
    value: f64,
}

/// Double one entry of the `kind` table of the first group of `cell` whose
/// related pin is `related`: the middle one, or the one of the last slew and
/// last load.
fn double(path: &Path, cell: &str, related: &str, kind: &str, last: bool) -> Edit {
    let text = std::fs::read_to_string(path).unwrap();
    let start = text.find(&format!("    cell (\"{cell}\")")).unwrap_or_else(|| panic!("no {cell} in {}", path.display()));
    let group = start + text[start..].find(&format!("related_pin : \"{related}\";")).unwrap_or_else(|| panic!("no group of {cell} related to {related}"));
    let table = group + text[group..].find(&format!("{kind} (")).unwrap_or_else(|| panic!("no {kind} in the group of {cell} related to {related}"));
    let open = table + text[table..].find("values(").unwrap() + "values(".len();
    let close = open + text[open..].find(");").unwrap();

    // rows sit between quotes, so every odd piece is a row
    let mut pieces: Vec<String> = text[open..close].split('"').map(String::from).collect();
    let slews = pieces.len() / 2;
    let loads = pieces[1].split(',').count();
    let (row, column) = if last { (slews - 1, loads - 1) } else { (slews / 2, loads / 2) };
    let mut numbers: Vec<String> = pieces[2 * row + 1].split(',').map(|number| number.trim().to_string()).collect();
    let value: f64 = numbers[column].parse().unwrap();
    numbers[column] = format!("{}", 2.0 * value);
    pieces[2 * row + 1] = numbers.join(", ");
    std::fs::write(path, format!("{}{}{}", &text[..open], pieces.join("\""), &text[close..])).unwrap();
    Edit { slew: row + 1, slews, load: column + 1, loads, value }
}

/// Run the check with no ngspice on the path, so that any simulation fails.
fn unseen(root: &Path, libs: &Path) -> (Option<i32>, String, String) {
    let report = root.join("unseen/report.md");
    let run = root.join("unseen/run");
    let arguments = ["unseen", "--corner", "tt", "--libs", &libs.display().to_string(), "-o", &report.display().to_string(), "--run", &run.display().to_string(), "--jobs", "2"];
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).env("PATH", "").output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("jostle {}: exit {:?}\n  stdout: {}\n  stderr: {}", arguments.join(" "), output.status.code(), stdout.trim_end(), stderr.trim_end());
    (output.status.code(), stdout, stderr)
}

/// Every deck under `folder`.
fn decks(folder: &Path) -> Vec<PathBuf> {
    let Ok(entries) = std::fs::read_dir(folder) else {
        return Vec::new();
    };
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(decks(&path));
        } else if path.extension().is_some_and(|extension| extension == "sp") {
            found.push(path);
        }
    }
    found
}

#[test]
fn a_doubled_entry_of_any_library_fails_before_any_run() {
    let cases = [("sky130_fd_sc_hd__nand3_1", "A", "Y", "cell_rise", false), ("sky130_fd_sc_hd__inv_1", "A", "Y", "fall_transition", true)];
    for millivolts in SHIFTS {
        for (cell, related, pin, kind, last) in cases {
            let root = folder(&format!("{millivolts}mV-{kind}"));
            let libs = libraries(&root);
            let file = libs.join(format!("jostle_tt_dv{millivolts}mV.lib"));
            let edit = double(&file, cell, related, kind, last);
            println!("doubled {kind} of {cell} {related} to {pin} at slew {} of {} and load {} of {} in {}: {} ns", edit.slew, edit.slews, edit.load, edit.loads, file.display(), edit.value);
            assert!(edit.value.abs() > 0.004, "a doubled entry of {} ns is within the 2 ps floor, so pick another", edit.value);
            if last {
                assert_eq!((edit.slew, edit.load), (edit.slews, edit.loads));
            } else {
                assert!(edit.slew > 1 && edit.slew < edit.slews && edit.load > 1 && edit.load < edit.loads);
            }

            let (code, stdout, stderr) = unseen(&root, &libs);
            assert_eq!(code, Some(1), "{stderr}");
            assert!(stderr.contains("lie further from the quadratic through the other three shifts"), "{stderr}");
            let place = [
                file.display().to_string(),
                format!("{cell} {related} to {pin} (combinational, "),
                format!(") {kind} at slew {} of {} (", edit.slew, edit.slews),
                format!("and load {} of {} (", edit.load, edit.loads),
            ];
            assert!(stderr.lines().any(|line| place.iter().all(|words| line.contains(words.as_str()))), "no line names {place:?}: {stderr}");
            assert!(!stdout.contains("table entries lie within"), "{stdout}");
            assert!(decks(&root).is_empty(), "decks were written: {:?}", decks(&root));
            assert!(!root.join("unseen").exists(), "nothing may be written before the check");
            std::fs::remove_dir_all(&root).unwrap();
        }
    }
}

#[test]
fn unedited_copies_pass_the_entry_check_and_reach_the_first_run() {
    let root = folder("unedited");
    let libs = libraries(&root);
    let (code, stdout, stderr) = unseen(&root, &libs);
    assert!(stdout.contains("table entries lie within the bound of the quadratic through the other three shifts, the worst at 0."), "{stdout}");
    assert_eq!(code, Some(1));
    assert!(stderr.contains("ngspice is not on PATH"), "{stderr}");
    std::fs::remove_dir_all(&root).unwrap();
}
