// Command line of the built binary

use std::process::{Command, Output};

fn jostle(arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_jostle")).args(arguments).output().unwrap();
    println!("jostle {}: exit {:?}", arguments.join(" "), output.status.code());
    println!("  stdout: {}", String::from_utf8_lossy(&output.stdout).trim_end());
    println!("  stderr: {}", String::from_utf8_lossy(&output.stderr).trim_end());
    output
}

fn fails_saying(arguments: &[&str], words: &str) {
    let output = jostle(arguments);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "jostle {}", arguments.join(" "));
    assert!(stderr.contains(words), "jostle {}: {stderr}", arguments.join(" "));
}

#[test]
fn dvth_at_half_stress_and_1e8_seconds() {
    let output = jostle(&["dvth", "--alpha", "0.5", "--t", "1e8"]);
    assert!(output.status.success());
    let stdout = String::from_utf8(output.stdout).unwrap();
    let value: f64 = stdout.trim().strip_suffix(" mV").unwrap().parse().unwrap();
    assert_eq!(format!("{value:.1}"), "66.5", "{stdout}");
}

#[test]
fn negative_dvth_arguments_reach_the_range_checks() {
    fails_saying(&["dvth", "--alpha", "-0.1", "--t", "1e8"], "stress probability alpha must lie in [0, 1], got -0.1");
    fails_saying(&["dvth", "--alpha", "1.0001", "--t", "1e8"], "stress probability alpha must lie in [0, 1], got 1.0001");
    fails_saying(&["dvth", "--alpha", "0.5", "--t", "-1"], "stress time must be at least 0 s, got -1");
    fails_saying(&["dvth", "--alpha", "0.5", "--years", "-0.5"], "lifetime must be at least 0 years, got -0.5");
    fails_saying(&["dvth", "--alpha", "0.5x", "--t", "1e8"], "--alpha needs a number");
}

#[test]
fn char_of_a_broken_netlist_fails_before_any_run() {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli-char");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("nokit_cell.spice");
    std::fs::write(&path, "* jostle pin A input\n* jostle pin Y output\n.subckt nokit_cell A Y VGND VPWR\n.ends\n").unwrap();
    let char_dir = folder.join("char");
    let given = path.display().to_string();
    fails_saying(&["char", &given, "--char", &char_dir.display().to_string()], &format!("{given}:2: cannot read this pin line"));
    fails_saying(&["char", "tests/cases/nokit.spice"], "tests/cases/nokit.spice");
    assert!(!char_dir.exists(), "nothing may be written for a broken netlist");
}

#[test]
fn a_write_cut_short_keeps_the_old_file_whole() {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli-cut-write");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    let reference = folder.join("reference.tt.csv");
    std::fs::write(&reference, "cell,arc,own_ps,kit_ps\nx,A-Y,90,100\nx,A-Y,55,50\nx,A-Y,101,100\n").unwrap();
    let output = folder.join("histogram.svg");
    std::fs::write(&output, "old histogram\n").unwrap();

    // a file size limit of 1 KiB stands in for a full disk; the ignored SIGXFSZ makes the write fail with EFBIG
    let script = format!("trap '' XFSZ; ulimit -f 1; exec \"$0\" histogram --reference {} -o {}", reference.display(), output.display());
    let result = Command::new("bash").args(["-c", &script, env!("CARGO_BIN_EXE_jostle")]).output().unwrap();
    let stderr = String::from_utf8_lossy(&result.stderr);
    println!("jostle histogram at a 1 KiB limit: exit {:?}\n  stderr: {}", result.status.code(), stderr.trim_end());
    assert_eq!(result.status.code(), Some(1));
    assert!(stderr.contains(&format!("cannot write {}", output.display())), "{stderr}");
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "old histogram\n", "the old file must stay whole");
    let names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(names.len(), 2, "a temporary file was left: {names:?}");

    // without the limit the new file replaces the old one
    let result = jostle(&["histogram", "--reference", &reference.display().to_string(), "-o", &output.display().to_string()]);
    assert!(result.status.success());
    let text = std::fs::read_to_string(&output).unwrap();
    println!("written: {} bytes", text.len());
    assert!(text.len() > 1024 && text.trim_end().ends_with("</svg>"), "{text}");
}
