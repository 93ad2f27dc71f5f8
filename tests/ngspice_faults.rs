// Runs of jostle with a stand-in ngspice

use jostle::char::fit::FitFile;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::time::{Duration, Instant};

const CELL: &str = "sky130_fd_sc_hd__inv_1";

/// Longest time a jostle run of these tests may take.
const LIMIT: Duration = Duration::from_secs(50);

fn stand_in_folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fake_ngspice")
}

/// The real ngspice on PATH.
fn real_ngspice() -> PathBuf {
    let path = std::env::var_os("PATH").expect("PATH is not set");
    std::env::split_paths(&path)
        .map(|folder| folder.join("ngspice"))
        .find(|program| program.is_file() && !program.starts_with(stand_in_folder()))
        .expect("ngspice is not on PATH")
}

/// A fresh folder for one test.
fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("ngspice-faults-{name}"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The committed libraries cut down to inv_1, in `folder/libs`.
fn small_libraries(folder: &Path) -> PathBuf {
    let libs = folder.join("libs");
    std::fs::create_dir_all(&libs).unwrap();
    for millivolts in [0, 20, 50, 80] {
        let name = format!("jostle_tt_dv{millivolts}mV.lib");
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("lib").join(&name)).unwrap();
        let cells = text.find("\n    cell (").expect("no cell in the library");
        let start = text.find(&format!("\n    cell (\"{CELL}\")")).expect("no inv_1 in the library");
        let end = text[start + 1..].find("\n    cell (").map(|at| start + 1 + at).expect("inv_1 is the last cell");
        std::fs::write(libs.join(name), format!("{}{}\n}}\n", &text[..cells], &text[start..end])).unwrap();
    }

    // the fits of inv_1 alone
    let mut fits = FitFile::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/jostle_tt_fit.json")).unwrap();
    let own = format!("{CELL}/");
    fits.fits.retain(|fit| fit.group.starts_with(&own));
    fits.left_out.retain(|left| left.group.starts_with(&own));
    std::fs::write(libs.join("jostle_tt_fit.json"), fits.text().unwrap()).unwrap();

    // excuse the judged cells that the small libraries leave out, and keep the fit rows of inv_1
    let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let mut pending: String = pending.lines().filter(|line| !line.starts_with("fit:tt:") || line.starts_with(&format!("fit:tt:{own}"))).map(|line| format!("{line}\n")).collect();
    for cell in ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__ebufn_2", "domino_or4", "domino_or8"] {
        pending += &format!("jostle:liberty:{cell}/*/present  left out of the small libraries of this test\n");
    }
    std::fs::write(folder.join("pending"), pending).unwrap();
    libs
}

/// What a stand-in run does on each call, and where it counts its calls.
struct Fake<'a> {
    behaviour: &'a str,
    calls: &'a Path,
}

/// `jostle unseen` on the small libraries, with output to files in `folder`.
fn unseen(folder: &Path, name: &str, run: &Path, count: usize, seed: u64, jobs: usize, fake: Option<&Fake>) -> Child {
    let libs = folder.join("libs");
    let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
    command
        .args(["unseen", "--corner", "tt", "--libs"])
        .arg(&libs)
        .args(["--count", &count.to_string(), "--seed", &seed.to_string(), "--jobs", &jobs.to_string(), "--run"])
        .arg(run)
        .arg("-o")
        .arg(folder.join(format!("{name}.md")))
        .arg("--pending")
        .arg(folder.join("pending"));
    println!("{name}: jostle unseen, seed {seed}, count {count}, {}", fake.map(|fake| fake.behaviour).unwrap_or("real ngspice"));
    start(command, folder, name, fake)
}

/// Start jostle with its output to files in `folder`. The stand-in goes
/// first on the PATH of the child alone, so that it never reaches the other
/// tests.
fn start(mut command: Command, folder: &Path, name: &str, fake: Option<&Fake>) -> Child {
    command
        .stdin(Stdio::null())
        .stdout(std::fs::File::create(folder.join(format!("{name}.stdout"))).unwrap())
        .stderr(std::fs::File::create(folder.join(format!("{name}.stderr"))).unwrap());
    if let Some(fake) = fake {
        let path = std::env::var_os("PATH").unwrap();
        let mut folders = vec![stand_in_folder()];
        folders.extend(std::env::split_paths(&path));
        command
            .env("PATH", std::env::join_paths(folders).unwrap())
            .env("FAKE_NGSPICE", fake.behaviour)
            .env("FAKE_NGSPICE_CALLS", fake.calls)
            .env("REAL_NGSPICE", real_ngspice());
    }
    command.spawn().unwrap()
}

/// Wait for a run at most LIMIT, and return its exit code and standard error.
fn finish(mut child: Child, folder: &Path, name: &str) -> (Option<i32>, String) {
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if started.elapsed() > LIMIT {
            let _ = child.kill();
            let _ = child.wait();
            let left = end_leftovers(folder);
            panic!("{name}: jostle ran longer than {} s, processes {left:?} were left running", LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let stderr = std::fs::read_to_string(folder.join(format!("{name}.stderr"))).unwrap();
    println!("{name}: exit {:?} after {:.1} s", status.code(), started.elapsed().as_secs_f64());
    for line in stderr.lines().filter(|line| line.starts_with("jostle:")) {
        println!("  {line}");
    }
    (status.code(), stderr)
}

fn report(folder: &Path, name: &str) -> String {
    std::fs::read_to_string(folder.join(format!("{name}.md"))).unwrap_or_else(|_| panic!("{name} wrote no report"))
}

fn calls(fake: &Fake) -> usize {
    std::fs::read_dir(fake.calls).map(|folder| folder.count()).unwrap_or(0)
}

fn cache_entries(run: &Path) -> usize {
    std::fs::read_dir(run.join("cache")).map(|folder| folder.count()).unwrap_or(0)
}

/// Processes whose working folder lies in `folder`.
fn running_in(folder: &Path) -> Vec<String> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        if let Ok(cwd) = std::fs::read_link(entry.path().join("cwd")) {
            if cwd.starts_with(folder) {
                found.push(entry.file_name().to_string_lossy().into_owned());
            }
        }
    }
    found
}

/// End the processes still running in `folder`, and return their ids. A
/// process that was killed but not reaped by jostle gets a second to go.
fn end_leftovers(folder: &Path) -> Vec<String> {
    let started = Instant::now();
    while !running_in(folder).is_empty() && started.elapsed() < Duration::from_secs(1) {
        std::thread::sleep(Duration::from_millis(20));
    }
    let left = running_in(folder);
    for pid in &left {
        let _ = Command::new("kill").args(["-KILL", pid]).status();
    }
    left
}

/// The failures folder that an error names, which must hold the deck and its log.
fn kept_deck(stderr: &str, run: &Path) -> PathBuf {
    let prefix = format!("deck and ngspice log kept in {}/", run.join("failures").display());
    let at = stderr.find(&prefix).unwrap_or_else(|| panic!("the error names no kept deck: {stderr}"));
    let key: String = stderr[at + prefix.len()..].chars().take_while(|c| c.is_ascii_hexdigit()).collect();
    assert_eq!(key.len(), 64, "{stderr}");
    let kept = run.join("failures").join(key);
    for file in ["deck.sp", "deck.log", ".spiceinit"] {
        assert!(kept.join(file).is_file(), "{} has no {file}", kept.display());
    }
    kept
}

#[test]
fn an_ngspice_that_exits_1_stops_the_run_and_names_the_deck() {
    let folder = folder("exit1");
    small_libraries(&folder);
    let run = folder.join("run");
    let fake = Fake { behaviour: "exit1", calls: &folder.join("calls") };
    let (code, stderr) = finish(unseen(&folder, "exit1", &run, 2, 1, 1, Some(&fake)), &folder, "exit1");
    assert_eq!(code, Some(1));
    assert!(stderr.contains(&format!("jostle: {CELL}/A-Y 1 at 0.0100 ns, ")), "the error must name the cell, arc and points: {stderr}");
    assert!(stderr.contains("ngspice failed (exit status: 1): fake ngspice: call 1, exit1"), "{stderr}");
    let kept = kept_deck(&stderr, &run);
    assert!(std::fs::read_to_string(kept.join("deck.log")).unwrap().contains("giving up on purpose"));
    assert!(std::fs::read_to_string(kept.join("deck.sp")).unwrap().starts_with(&format!("* jostle delay and slew deck: {CELL} A to Y")));
    assert_eq!(calls(&fake), 1, "no deck may start after the failure");
    assert_eq!(cache_entries(&run), 0);
}

#[test]
fn a_failed_measurement_is_never_cached() {
    let folder = folder("failed");
    small_libraries(&folder);

    // the drive deck passes and the deck of the points prints a failed measurement
    let run = folder.join("run");
    let fake = Fake { behaviour: "pass,failed", calls: &folder.join("calls") };
    let (code, stderr) = finish(unseen(&folder, "failed", &run, 2, 1, 1, Some(&fake)), &folder, "failed");
    assert_eq!(code, Some(1));
    assert!(stderr.contains("measurement \"jm0_d1\" has no number"), "{stderr}");
    let kept = kept_deck(&stderr, &run);
    assert!(std::fs::read_to_string(kept.join("deck.log")).unwrap().contains("= failed"));
    assert_eq!(calls(&fake), 2);
    assert_eq!(cache_entries(&run), 1, "only the drive deck may be cached");

    // with the real ngspice both decks run again, since the drive entry names the stand-in, and give the figures of a clean run
    let (code, stderr) = finish(unseen(&folder, "again", &run, 2, 1, 1, None), &folder, "again");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(cache_entries(&run), 3, "the deck of the points must run again");
    let (code, stderr) = finish(unseen(&folder, "clean", &folder.join("clean"), 2, 1, 1, None), &folder, "clean");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(report(&folder, "again"), report(&folder, "clean"));
}

#[test]
fn a_failure_ends_the_running_decks_at_once() {
    // the stand-in that hangs is a sleep alone, or a script waiting for its sleep
    for hang in ["hang", "fork"] {
        let folder = folder(&format!("prompt-{hang}"));
        small_libraries(&folder);

        // 72 unseen points make three decks on two workers: one hangs, one fails
        let run = folder.join("run");
        let behaviour = format!("pass,{hang},exit1");
        let fake = Fake { behaviour: &behaviour, calls: &folder.join("calls") };
        let (code, stderr) = finish(unseen(&folder, "prompt", &run, 24, 1, 2, Some(&fake)), &folder, "prompt");
        let left = end_leftovers(&folder);
        assert_eq!(code, Some(1));
        assert!(stderr.contains("giving up on purpose"), "{stderr}");
        kept_deck(&stderr, &run);
        assert_eq!(calls(&fake), 3, "the third deck may not start after the failure");
        assert!(left.is_empty(), "{hang}: processes {left:?} were left running");
    }
}

/// Wait until a stand-in's sleep runs in `folder`.
fn wait_for_sleep(folder: &Path) {
    let started = Instant::now();
    let sleeping = || running_in(folder).iter().any(|pid| std::fs::read(format!("/proc/{pid}/cmdline")).is_ok_and(|line| line.starts_with(b"sleep\0")));
    while !sleeping() {
        assert!(started.elapsed() < LIMIT, "the stand-in never started");
        std::thread::sleep(Duration::from_millis(50));
    }
}

/// Send a signal to a jostle run, and return its exit code, its standard
/// error and the processes that it left running in `folder`.
fn signal(child: Child, signal: &str, folder: &Path, name: &str) -> (Option<i32>, String, Vec<String>) {
    println!("SIG{signal} to jostle {} with the stand-in running", child.id());
    assert!(Command::new("kill").args(["-s", signal, &child.id().to_string()]).status().unwrap().success());
    let (code, stderr) = finish(child, folder, name);
    let left = end_leftovers(folder);
    (code, stderr, left)
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).map(|entries| entries.map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect()).unwrap_or_default();
    names.sort();
    names
}

#[test]
fn a_signal_ends_jostle_and_its_ngspice() {
    for (signal_name, hang) in [("INT", "hang"), ("TERM", "hang"), ("INT", "fork"), ("TERM", "fork")] {
        let folder = folder(&format!("signal-{signal_name}-{hang}"));
        small_libraries(&folder);
        let run = folder.join("run");
        let fake = Fake { behaviour: hang, calls: &folder.join("calls") };
        let child = unseen(&folder, "hang", &run, 2, 1, 1, Some(&fake));
        wait_for_sleep(&run);
        let (code, stderr, left) = signal(child, signal_name, &folder, "hang");
        assert_eq!(code, Some(130));
        assert!(stderr.contains("jostle: stopped by a signal, 1 ngspice runs ended"), "{stderr}");
        assert!(left.is_empty(), "{hang}: processes {left:?} were left running");
        assert_eq!(calls(&fake), 1);
        assert_eq!(names(&run), ["cache"], "the worker folders of the run must go");
    }
}

#[test]
fn a_signal_leaves_no_run_folder_of_char_or_size() {
    let folder = folder("signal-folders");

    // char keeps its runs beside the results folder
    let fake = Fake { behaviour: "fork", calls: &folder.join("char-calls") };
    let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
    command.args(["char", CELL, "--jobs", "1", "--char"]).arg(folder.join("char"));
    println!("char: jostle char {CELL}, fork");
    let child = start(command, &folder, "char", Some(&fake));
    wait_for_sleep(&folder.join("run"));
    let (code, stderr, left) = signal(child, "INT", &folder, "char");
    assert_eq!(code, Some(130), "{stderr}");
    assert!(left.is_empty(), "char: processes {left:?} were left running");
    assert_eq!(names(&folder.join("run")), ["cache"], "the worker folders of char must go");

    // size runs in a scratch folder in the temporary folder
    let temporary = folder.join("tmp");
    std::fs::create_dir_all(&temporary).unwrap();
    let fake = Fake { behaviour: "hang", calls: &folder.join("size-calls") };
    let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
    command.args(["size", "--typical", "--fanin", "2", "-o"]).arg(folder.join("or2.spice")).env("TMPDIR", &temporary);
    println!("size: jostle size --typical --fanin 2, hang");
    let child = start(command, &folder, "size", Some(&fake));
    wait_for_sleep(&temporary);
    let (code, stderr, left) = signal(child, "INT", &folder, "size");
    assert_eq!(code, Some(130), "{stderr}");
    assert!(left.is_empty(), "size: processes {left:?} were left running");
    assert!(names(&temporary).is_empty(), "size left {:?}", names(&temporary));
    assert!(!folder.join("or2.spice").exists());
}

#[test]
fn a_failed_size_keeps_only_the_failed_deck() {
    let folder = folder("size-failure");
    let temporary = folder.join("tmp");
    std::fs::create_dir_all(&temporary).unwrap();
    let fake = Fake { behaviour: "exit1", calls: &folder.join("calls") };
    let mut command = Command::new(env!("CARGO_BIN_EXE_jostle"));
    command.args(["size", "--typical", "--fanin", "2", "-o"]).arg(folder.join("or2.spice")).env("TMPDIR", &temporary);
    println!("size: jostle size --typical --fanin 2, exit1");
    let (code, stderr) = finish(start(command, &folder, "size", Some(&fake)), &folder, "size");
    assert_eq!(code, Some(1));
    let [scratch] = &names(&temporary)[..] else { panic!("size left {:?}", names(&temporary)) };
    let scratch = temporary.join(scratch);
    kept_deck(&stderr, &scratch);
    assert_eq!(names(&scratch), ["failures"]);
    assert!(!folder.join("or2.spice").exists());
}

#[test]
fn a_point_that_fails_its_checks_is_never_cached() {
    let folder = folder("unsettled");
    small_libraries(&folder);

    // the drive deck passes and every point of the later decks is left at mid-rail
    let run = folder.join("run");
    let fake = Fake { behaviour: "pass,unsettled", calls: &folder.join("calls") };
    let (code, stderr) = finish(unseen(&folder, "unsettled", &run, 2, 1, 1, Some(&fake)), &folder, "unsettled");
    assert_eq!(code, Some(1));
    assert!(stderr.contains("did not settle with the window doubled 2 times"), "{stderr}");
    assert_eq!(calls(&fake), 4, "the deck of the points runs at three windows");
    assert_eq!(cache_entries(&run), 1, "only the drive deck may be cached");

    // the real ngspice runs both decks again and gives the figures of a clean run
    let (code, stderr) = finish(unseen(&folder, "again", &run, 2, 1, 1, None), &folder, "again");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(cache_entries(&run), 3, "both decks must run again under the real ngspice");
    let (code, stderr) = finish(unseen(&folder, "clean", &folder.join("clean"), 2, 1, 1, None), &folder, "clean");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(report(&folder, "again"), report(&folder, "clean"));
}

#[test]
fn the_cache_key_names_the_simulator() {
    let folder = folder("simulator");
    small_libraries(&folder);

    // every delay of the stand-in is doubled, which reads as a valid result
    let run = folder.join("run");
    let fake = Fake { behaviour: "slow", calls: &folder.join("calls") };
    let (code, stderr) = finish(unseen(&folder, "slow", &run, 2, 1, 1, Some(&fake)), &folder, "slow");
    println!("slow: exit {code:?}");
    assert!(!stderr.contains("fake ngspice: REAL_NGSPICE"), "{stderr}");
    assert_eq!(calls(&fake), 2);
    assert_eq!(cache_entries(&run), 2);

    // the real ngspice finds none of them and gives the figures of a clean run
    let (code, stderr) = finish(unseen(&folder, "real", &run, 2, 1, 1, None), &folder, "real");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(cache_entries(&run), 4, "the decks of the stand-in must not answer for the real ngspice");
    let (code, stderr) = finish(unseen(&folder, "clean", &folder.join("clean"), 2, 1, 1, None), &folder, "clean");
    assert_eq!(code, Some(0), "{stderr}");
    assert_eq!(report(&folder, "real"), report(&folder, "clean"));
    assert_ne!(report(&folder, "slow"), report(&folder, "clean"), "the doubled delays must show in the report of the stand-in");
}

#[test]
fn two_runs_sharing_a_run_root_give_their_own_results() {
    let folder = folder("shared");
    small_libraries(&folder);

    // each seed alone in its own run root
    for seed in [1, 2] {
        let name = format!("alone{seed}");
        let (code, stderr) = finish(unseen(&folder, &name, &folder.join(&name), 2, seed, 1, None), &folder, &name);
        assert_eq!(code, Some(0), "{stderr}");
    }

    // both seeds at once in one run root, where their decks differ
    let run = folder.join("run");
    let first = unseen(&folder, "together1", &run, 2, 1, 1, None);
    let second = unseen(&folder, "together2", &run, 2, 2, 1, None);
    for (child, seed) in [(first, 1), (second, 2)] {
        let name = format!("together{seed}");
        let (code, stderr) = finish(child, &folder, &name);
        assert_eq!(code, Some(0), "{stderr}");
        assert_eq!(report(&folder, &name), report(&folder, &format!("alone{seed}")), "seed {seed}");
    }
    let mut left: Vec<String> = std::fs::read_dir(&run).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    left.sort();
    assert_eq!(left, ["cache", "times.tsv"], "worker folders must go at the end of each run");
}
