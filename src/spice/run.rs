// ngspice runner and measurement reader

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fs::File;
use std::path::Path;
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex, MutexGuard};
use std::time::{Duration, Instant};

/// Lines of `.spiceinit` for every run: the kit's behaviour flags and one thread.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// A deck still running after this long is reported, and again after each further period.
pub const NOTICE: Duration = Duration::from_secs(600);

/// Time between looks at a running deck.
const POLL: Duration = Duration::from_millis(20);

/// The ngspice processes running now, so that a signal can end them.
struct Children {
    /// set by a signal; no further process starts
    stopping: bool,
    running: BTreeMap<u32, Arc<Mutex<Child>>>,
}

static CHILDREN: Mutex<Children> = Mutex::new(Children { stopping: false, running: BTreeMap::new() });

fn lock<T>(mutex: &Mutex<T>) -> MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// A run that was ended before it finished, by a signal or because another deck failed.
#[derive(Debug)]
pub struct Ended;

impl std::fmt::Display for Ended {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "the ngspice run was ended before it finished")
    }
}

impl std::error::Error for Ended {}

/// Whether an error only says that its run was ended.
pub fn ended(error: &anyhow::Error) -> bool {
    error.downcast_ref::<Ended>().is_some()
}

/// What a deck's run reports to, and what can end it.
pub struct Watch<'a> {
    /// names the cell, arc and points of the deck
    pub label: &'a str,
    /// ends the run once set
    pub stop: &'a AtomicBool,
    /// period of the notices of a long run
    pub notice: Duration,
    pub say: &'a (dyn Fn(&str) + Sync),
}

/// Run one deck in batch mode in `folder` and return its standard output.
/// A non-zero exit, or an error line from ngspice, is an error.
pub fn ngspice(deck: &str, folder: &Path) -> Result<String> {
    let stop = AtomicBool::new(false);
    let label = format!("deck in {}", folder.display());
    let say = |text: &str| eprintln!("jostle: {text}");
    let watch = Watch { label: &label, stop: &stop, notice: NOTICE, say: &say };
    batch(Command::new("ngspice"), deck, folder, &watch).with_context(|| label.clone())
}

/// Run one deck with `command` (ngspice or a stand-in) in batch mode in
/// `folder`, which holds the deck, its `.spiceinit` and `deck.log` afterwards.
pub fn batch(mut command: Command, deck: &str, folder: &Path, watch: &Watch) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    let _ = std::fs::remove_file(folder.join("deck.log"));

    // send the output to files, which cannot fill up as a pipe can while nobody reads it
    let (out_path, err_path) = (folder.join("deck.out"), folder.join("deck.err"));
    command
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(File::create(&out_path)?)
        .stderr(File::create(&err_path)?);
    let program = command.get_program().to_string_lossy().into_owned();
    let (pid, child) = start(&mut command).with_context(|| format!("cannot start {program}; is it on PATH?"))?;
    let status = wait(&child, folder, watch);
    lock(&CHILDREN).running.remove(&pid);
    let status = status?;

    let stdout = String::from_utf8_lossy(&std::fs::read(&out_path)?).into_owned();
    let stderr = String::from_utf8_lossy(&std::fs::read(&err_path)?).into_owned();
    std::fs::write(folder.join("deck.log"), format!("{stdout}\n--- stderr\n{stderr}"))?;
    let _ = std::fs::remove_file(&out_path);
    let _ = std::fs::remove_file(&err_path);
    if !status.success() {
        bail!("ngspice failed ({status}): {}", last_lines(&stderr, &stdout));
    }
    for line in stdout.lines().chain(stderr.lines()) {
        if fatal(line) {
            bail!("ngspice reported {:?}", line.trim());
        }
    }
    Ok(stdout)
}

/// Start a child and register it, unless a signal is ending the run.
fn start(command: &mut Command) -> Result<(u32, Arc<Mutex<Child>>)> {
    let mut children = lock(&CHILDREN);
    if children.stopping {
        bail!(Ended);
    }
    let child = command.spawn()?;
    let pid = child.id();
    let child = Arc::new(Mutex::new(child));
    children.running.insert(pid, child.clone());
    Ok((pid, child))
}

/// Wait for a child, report it at each notice period, and end it when asked.
fn wait(child: &Mutex<Child>, folder: &Path, watch: &Watch) -> Result<ExitStatus> {
    let started = Instant::now();
    let mut next = watch.notice;
    loop {
        // release the child before looking at the registry, which a signal holds while it locks each child
        let status = lock(child).try_wait()?;
        if let Some(status) = status {
            if stopping() {
                bail!(Ended);
            }
            return Ok(status);
        }
        if watch.stop.load(Ordering::SeqCst) {
            let mut child = lock(child);
            let _ = child.kill();
            let _ = child.wait();
            bail!(Ended);
        }
        if started.elapsed() >= next {
            (watch.say)(&format!("{} has run for {}, deck {}", watch.label, span(started.elapsed()), folder.join("deck.sp").display()));
            next += watch.notice;
        }
        std::thread::sleep(POLL);
    }
}

fn span(time: Duration) -> String {
    if time >= Duration::from_secs(60) {
        format!("{} min", time.as_secs() / 60)
    } else {
        format!("{:.1} s", time.as_secs_f64())
    }
}

/// Whether a signal is ending the run.
pub fn stopping() -> bool {
    lock(&CHILDREN).stopping
}

/// Kill every running child and start no more. Returns how many were running.
pub fn end_children() -> usize {
    let mut children = lock(&CHILDREN);
    children.stopping = true;
    let running = std::mem::take(&mut children.running);
    for child in running.values() {
        let mut child = lock(child);
        let _ = child.kill();
        let _ = child.wait();
    }
    running.len()
}

/// On SIGINT, SIGTERM or SIGHUP, end every running ngspice and exit with 130.
pub fn end_children_on_signal() -> Result<()> {
    ctrlc::set_handler(|| {
        let count = end_children();
        eprintln!("jostle: stopped by a signal, {count} ngspice runs ended");
        std::process::exit(130);
    })
    .context("cannot install the signal handler")
}

/// Whether an output line means that the run failed. Two are not, because the
/// reader of the results decides: a failed measure leaves its name unset, and
/// ngspice 45 can give up on the last step before tstop with a step of about
/// 1e-23 s. Every measurement of a deck names a time before its tstop, so an
/// abort anywhere earlier leaves one unset, which the reader refuses.
pub fn fatal(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    if lower.trim_start().starts_with("error: measure") || lower.contains("timestep too small") {
        return false;
    }
    lower.contains("error") && !lower.contains("reltol")
}

fn last_lines(stderr: &str, stdout: &str) -> String {
    let text = if stderr.trim().is_empty() { stdout } else { stderr };
    let lines: Vec<&str> = text.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(4)..].join(" | ")
}

/// Read `name = value` lines as printed by `meas` and `echo`. Any other line
/// that starts with the given prefix and does not parse is an error.
pub fn measures(stdout: &str, prefix: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in stdout.lines() {
        let line = line.trim();
        if !line.starts_with(prefix) {
            continue;
        }
        let (name, rest) = line.split_once('=').with_context(|| format!("unreadable measurement line {line:?}"))?;
        let value = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = value.parse().with_context(|| format!("measurement {:?} has no number: {line:?}", name.trim()))?;
        if !value.is_finite() {
            bail!("measurement {:?} is not finite", name.trim());
        }
        found.insert(name.trim().to_string(), value);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_a_failed_measure_is_not_fatal() {
        assert!(!fatal("Error: measure  jm0_d1  trig(TARG) : out of interval"));
        assert!(fatal("Error: no such vector v(y)"));
        assert!(!fatal("doAnalyses: TRAN:  Timestep too small; time = 1.42e-08, timestep = 1.25e-23"));
        assert!(fatal("Error on line 12 : m1 a b c d nofet"));
        assert!(!fatal("Warning: reltol adjusted"));
        assert!(!fatal("jm0_d1 = 1.2e-11"));
    }

    #[test]
    fn garbled_measure_lines_fail() {
        assert_eq!(measures("jm0_d1 = 1.5e-11 targ= 2e-10\n", "jm").unwrap()["jm0_d1"], 1.5e-11);
        assert!(measures("jm0_d1 = failed\n", "jm").is_err());
        assert!(measures("jm0_d1 1.5e-11\n", "jm").is_err());
        assert!(measures("jm0_d1 = nan\n", "jm").is_err());
    }

    fn stand_in(behaviour: &str) -> Command {
        let mut command = Command::new(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fake_ngspice/ngspice"));
        command.env("FAKE_NGSPICE", behaviour);
        command
    }

    fn folder(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-run-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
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

    /// Run the hanging stand-in, end it after `after`, and return the notices.
    fn hang(name: &str, notice: Duration, after: Duration) -> Vec<String> {
        let folder = folder(name);
        let stop = AtomicBool::new(false);
        let said = Mutex::new(Vec::new());
        let say = |text: &str| lock(&said).push(text.to_string());
        let watch = Watch { label: "inv_1 A to Y at 0.0100 ns", stop: &stop, notice, say: &say };
        let result = std::thread::scope(|scope| {
            scope.spawn(|| {
                std::thread::sleep(after);
                stop.store(true, Ordering::SeqCst);
            });
            batch(stand_in("hang"), "* hanging deck\n", &folder, &watch)
        });
        let error = result.expect_err("a hanging run must not return");
        assert!(ended(&error), "{error:#}");
        assert!(running_in(&folder).is_empty(), "the stand-in outlived its run");
        let said = said.into_inner().unwrap();
        for text in &said {
            println!("notice: {text}");
            assert!(text.starts_with("inv_1 A to Y at 0.0100 ns has run for"), "{text}");
            assert!(text.ends_with(&format!("deck {}", folder.join("deck.sp").display())), "{text}");
        }
        said
    }

    #[test]
    fn a_long_run_is_reported_each_period_and_ended_on_request() {
        // six periods of 200 ms pass before the end at 1.3 s, and at least five are reported under load
        let said = hang("notice", Duration::from_millis(200), Duration::from_millis(1300));
        assert!((5..=6).contains(&said.len()), "{said:?}");
        for (k, text) in said.iter().enumerate() {
            let seconds: f64 = text.split("has run for ").nth(1).and_then(|rest| rest.split(" s,").next()).unwrap().parse().unwrap();
            assert!(seconds >= 0.2 * (k + 1) as f64 - 0.05, "{text}");
        }

        // a run ended before its first period is never reported
        assert!(hang("no-notice", Duration::from_secs(30), Duration::from_millis(300)).is_empty());
    }

    #[test]
    fn a_failed_exit_is_an_error_with_the_last_lines() {
        let stop = AtomicBool::new(false);
        let say = |text: &str| panic!("unexpected notice {text}");
        let watch = Watch { label: "exit", stop: &stop, notice: NOTICE, say: &say };
        let folder = folder("exit");
        let error = batch(stand_in("exit1"), "* deck\n", &folder, &watch).unwrap_err().to_string();
        println!("{error}");
        assert!(error.starts_with("ngspice failed (exit status: 1)") && error.contains("giving up on purpose"), "{error}");
        assert!(std::fs::read_to_string(folder.join("deck.log")).unwrap().contains("giving up on purpose"));
        let error = batch(stand_in("bogus"), "* deck\n", &folder, &watch).unwrap_err().to_string();
        assert!(error.contains("unknown behaviour"), "{error}");
    }
}
