// Bad inputs of every kind

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const CASES: &str = "tests/cases/bad";

/// Every path under `folder`, without following links.
fn tree(folder: &Path) -> BTreeSet<PathBuf> {
    let mut found = BTreeSet::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() && !path.is_symlink() {
                pending.push(path.clone());
            }
            found.insert(path);
        }
    }
    found
}

fn top_level() -> BTreeSet<PathBuf> {
    std::fs::read_dir(".").unwrap().map(|entry| entry.unwrap().path()).collect()
}

#[test]
fn every_bad_input_fails_fast_naming_the_fault_and_writes_nothing() {
    let manifest = std::fs::read_to_string(Path::new(CASES).join("cases.tsv")).unwrap();
    let scratch = Path::new(env!("CARGO_TARGET_TMPDIR")).join("bad-inputs");
    if scratch.exists() {
        std::fs::remove_dir_all(&scratch).unwrap();
    }
    std::fs::create_dir_all(&scratch).unwrap();

    let started = Instant::now();
    let mut failures = Vec::new();
    let mut count = 0;
    for (index, row) in manifest.lines().enumerate() {
        if row.trim().is_empty() || row.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = row.split('\t').collect();
        let [name, arguments, expected] = fields[..] else {
            panic!("cases.tsv:{}: a case needs a name, arguments and a message, separated by tabs", index + 1);
        };
        count += 1;
        let out = scratch.join(name);
        let fill = |text: &str| text.replace("{bad}", CASES).replace("{out}", &out.display().to_string());

        // split the environment words from the arguments
        let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
        command.env("PATH", "");
        let mut words: Vec<String> = Vec::new();
        for word in arguments.split_whitespace().map(fill) {
            match word.split_once('=') {
                Some((key, value)) if words.is_empty() && key.chars().all(|c| c.is_ascii_uppercase() || c == '_') => {
                    command.env(key, value);
                }
                _ => words.push(word),
            }
        }
        command.args(&words);

        let (before, cases_before) = (top_level(), tree(Path::new(CASES)));
        let run_started = Instant::now();
        let output = command.output().unwrap();
        let elapsed = run_started.elapsed().as_secs_f64();
        let stderr = String::from_utf8_lossy(&output.stderr);
        let expected = fill(expected);

        // judge the exit, the message and what was left behind
        let mut faults = Vec::new();
        if output.status.success() {
            faults.push("exited 0".to_string());
        }
        if !stderr.contains(&expected) {
            faults.push(format!("the message lacks {expected:?}"));
        }
        if out.exists() {
            faults.push(format!("{} was written", out.display()));
        }
        if top_level() != before {
            faults.push("the project folder changed".to_string());
        }
        let cases_after = tree(Path::new(CASES));
        if cases_after != cases_before {
            faults.push(format!("{CASES} changed: {:?}", cases_after.symmetric_difference(&cases_before).collect::<Vec<_>>()));
        }
        if elapsed > 10.0 {
            faults.push(format!("took {elapsed:.1} s"));
        }
        let verdict = if faults.is_empty() { "ok".to_string() } else { format!("FAIL: {}", faults.join("; ")) };
        println!("{name} ({elapsed:.2} s, exit {:?}): {verdict}", output.status.code());
        println!("    jostle {}", words.join(" "));
        println!("    {}", stderr.trim_end().replace('\n', "\n    "));
        if !faults.is_empty() {
            failures.push(format!("{name}: {}", faults.join("; ")));
        }
    }

    let total = started.elapsed().as_secs_f64();
    println!("{count} cases in {total:.1} s, {} failed", failures.len());
    assert!(count >= 30, "only {count} cases");
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert!(total < 60.0, "the cases took {total:.1} s");
    std::fs::remove_dir_all(&scratch).unwrap();
}
