// ngspice runner and measurement reader

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fs::File;
use std::io::Read;
use std::os::unix::fs::{MetadataExt, PermissionsExt};
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex, MutexGuard, OnceLock};
use std::time::{Duration, Instant};

/// Lines of `.spiceinit` for every run: the kit's behaviour flags and one thread.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// A deck still running after this long is reported, and again after each further period.
pub const NOTICE: Duration = Duration::from_secs(600);

/// Time between looks at a running deck.
const POLL: Duration = Duration::from_millis(20);

/// Most of the output of `ngspice --version` that is read.
const VERSION_TEXT: u64 = 1 << 16;

/// The ngspice processes running now, so that a signal can end them. Each
/// leads a process group of its own, which is ended whole.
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

/// The ngspice that runs the decks, and what tells it apart in the cache.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulator {
    pub path: PathBuf,
    /// version line, file size and modification time
    pub identity: String,
}

static SIMULATOR: OnceLock<std::result::Result<Simulator, String>> = OnceLock::new();

/// The ngspice first on PATH, found and identified once in a process.
pub fn simulator() -> Result<&'static Simulator> {
    let found = SIMULATOR.get_or_init(|| {
        let path = std::env::var_os("PATH").unwrap_or_default();
        locate("ngspice", &path).and_then(|program| identify(&program)).map_err(|error| format!("{error:#}"))
    });
    found.as_ref().map_err(|error| anyhow::anyhow!("{error}"))
}

/// The first executable file called `name` in the folders of `path`, as
/// execvp finds it. An empty entry stands for the working folder.
pub fn locate(name: &str, path: &OsStr) -> Result<PathBuf> {
    for folder in std::env::split_paths(path) {
        let program = if folder.as_os_str().is_empty() { Path::new(".").join(name) } else { folder.join(name) };
        let executable = std::fs::metadata(&program).is_ok_and(|metadata| metadata.is_file() && metadata.permissions().mode() & 0o111 != 0);
        if executable {
            return std::path::absolute(&program).with_context(|| format!("cannot resolve {}", program.display()));
        }
    }
    bail!("{name} is not on PATH")
}

/// Identify a simulator by the first line of its `--version` output that
/// names ngspice, and by its file's size and modification time.
pub fn identify(program: &Path) -> Result<Simulator> {
    let metadata = std::fs::metadata(program).with_context(|| format!("cannot read {}", program.display()))?;
    let stop = AtomicBool::new(false);
    let say = |text: &str| eprintln!("jostle: {text}");
    let label = format!("{} --version", program.display());
    let watch = Watch { label: &label, stop: &stop, notice: NOTICE, say: &say };
    let version = version(program, &watch)?;
    let line = version
        .lines()
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()))
        .find(|line| line.to_ascii_lowercase().contains("ngspice"))
        .with_context(|| format!("{label} printed no line naming ngspice"))?;
    Ok(Simulator {
        path: program.to_path_buf(),
        identity: format!("{line}\n{} bytes\nmodified {}.{:09}", metadata.len(), metadata.mtime(), metadata.mtime_nsec()),
    })
}

/// Standard output of `program --version`, which must exit 0.
fn version(program: &Path, watch: &Watch) -> Result<String> {
    let mut command = Command::new(program);
    command.arg("--version").env("OMP_NUM_THREADS", "1").stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::null());
    let (pid, child) = {
        let _making = crate::output::making();
        start(&mut command).with_context(|| format!("cannot start {}", program.display()))?
    };

    // read the pipe beside the wait, so that a long answer cannot block the program
    let pipe = lock(&child).stdout.take();
    let reader = std::thread::spawn(move || {
        let mut text = Vec::new();
        if let Some(pipe) = pipe {
            let _ = pipe.take(VERSION_TEXT).read_to_end(&mut text);
        }
        text
    });
    let status = wait(pid, &child, &program.display().to_string(), watch)?;
    let text = reader.join().unwrap_or_default();
    if !status.success() {
        bail!("{} failed ({status})", watch.label);
    }
    Ok(String::from_utf8_lossy(&text).into_owned())
}

/// Run one deck in batch mode in `folder` and return its standard output.
/// A non-zero exit, or an error line from ngspice, is an error.
pub fn ngspice(deck: &str, folder: &Path) -> Result<String> {
    let stop = AtomicBool::new(false);
    let label = format!("deck in {}", folder.display());
    let say = |text: &str| eprintln!("jostle: {text}");
    let watch = Watch { label: &label, stop: &stop, notice: NOTICE, say: &say };
    let program = simulator().with_context(|| label.clone())?;
    batch(Command::new(&program.path), deck, folder, &watch).with_context(|| label.clone())
}

/// Run one deck with `command` (ngspice or a stand-in) in batch mode in
/// `folder`, which holds the deck, its `.spiceinit` and `deck.log` afterwards.
pub fn batch(mut command: Command, deck: &str, folder: &Path, watch: &Watch) -> Result<String> {
    let (out_path, err_path) = (folder.join("deck.out"), folder.join("deck.err"));
    let program = command.get_program().to_string_lossy().into_owned();

    // make the folder and start the run where a signal's cleanup waits for both
    let making = crate::output::making();
    if stopping() {
        bail!(Ended);
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make run folder {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    let _ = std::fs::remove_file(folder.join("deck.log"));

    // send the output to files, which cannot fill up as a pipe can while nobody reads it
    command
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(File::create(&out_path)?)
        .stderr(File::create(&err_path)?);
    let (pid, child) = start(&mut command).with_context(|| format!("cannot start {program}"))?;
    drop(making);
    let status = wait(pid, &child, &format!("deck {}", folder.join("deck.sp").display()), watch)?;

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

/// Start a child in a process group of its own and register it, unless a
/// signal is ending the run.
fn start(command: &mut Command) -> Result<(u32, Arc<Mutex<Child>>)> {
    let mut children = lock(&CHILDREN);
    if children.stopping {
        bail!(Ended);
    }
    let child = command.process_group(0).spawn()?;
    let pid = child.id();
    let child = Arc::new(Mutex::new(child));
    children.running.insert(pid, child.clone());
    Ok((pid, child))
}

/// Wait for a child, report it at each notice period, and end it when
/// asked. `subject` follows the label in the notices.
fn wait(pid: u32, child: &Mutex<Child>, subject: &str, watch: &Watch) -> Result<ExitStatus> {
    let started = Instant::now();
    let mut next = watch.notice;
    loop {
        // leave the child to a signal's cleanup, which ends and reaps every registered child
        if stopping() {
            bail!(Ended);
        }
        let exited = exited(pid);
        let asked = watch.stop.load(Ordering::SeqCst);
        if asked || !matches!(exited, Ok(false)) {
            let Some(status) = end(pid, child)? else {
                bail!(Ended);
            };
            return match exited {
                Ok(true) => Ok(status),
                Ok(false) => Err(Ended.into()),
                Err(error) => Err(anyhow::Error::new(error).context(format!("cannot wait for {}", watch.label))),
            };
        }
        if started.elapsed() >= next {
            (watch.say)(&format!("{} has run for {}, {subject}", watch.label, span(started.elapsed())));
            next += watch.notice;
        }
        std::thread::sleep(POLL);
    }
}

/// Whether a child has exited, without reaping it. Until it is reaped its
/// id cannot go to another process, so its group can still be ended.
fn exited(pid: u32) -> std::io::Result<bool> {
    // SAFETY: waitid writes only into the zeroed siginfo_t it is given
    let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
    let found = unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOHANG | libc::WNOWAIT) };
    if found != 0 {
        return Err(std::io::Error::last_os_error());
    }
    // SAFETY: si_pid is set by waitid, and left zero while the child runs
    Ok(unsafe { info.si_pid() } != 0)
}

/// Take a child out of the registry, end its whole process group and reap
/// it. Returns None when a signal's cleanup took it first.
fn end(pid: u32, child: &Mutex<Child>) -> Result<Option<ExitStatus>> {
    if lock(&CHILDREN).running.remove(&pid).is_none() {
        return Ok(None);
    }
    end_group(pid);
    Ok(Some(lock(child).wait()?))
}

/// Kill every process of the group that `pid` leads.
fn end_group(pid: u32) {
    // SAFETY: kill takes plain integers; a group that is gone gives ESRCH, which is ignored
    unsafe {
        libc::kill(-(pid as libc::pid_t), libc::SIGKILL);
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

/// Kill the process group of every running child and start no more.
/// Returns how many were running.
pub fn end_children() -> usize {
    let running = {
        let mut children = lock(&CHILDREN);
        children.stopping = true;
        std::mem::take(&mut children.running)
    };
    for (pid, child) in &running {
        end_group(*pid);
        let _ = lock(child).wait();
    }
    running.len()
}

/// On SIGINT, SIGTERM or SIGHUP, end every running ngspice, remove the
/// scratch folders and exit with 130.
pub fn end_children_on_signal() -> Result<()> {
    ctrlc::set_handler(|| {
        let count = end_children();
        let _held = crate::output::remove_scratch();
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

    /// Whether every process in `folder` has gone within a second. A killed
    /// process that its run did not reap itself can take a moment to go.
    fn cleared(folder: &Path) -> bool {
        let started = Instant::now();
        while !running_in(folder).is_empty() {
            if started.elapsed() > Duration::from_secs(1) {
                println!("still running in {}: {:?}", folder.display(), running_in(folder));
                return false;
            }
            std::thread::sleep(Duration::from_millis(10));
        }
        true
    }

    /// Run a hanging stand-in, end it after `after`, and return the notices.
    fn hang(name: &str, behaviour: &str, notice: Duration, after: Duration) -> Vec<String> {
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
            batch(stand_in(behaviour), "* hanging deck\n", &folder, &watch)
        });
        let error = result.expect_err("a hanging run must not return");
        assert!(ended(&error), "{error:#}");
        assert!(cleared(&folder), "the stand-in outlived its run");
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
        let said = hang("notice", "hang", Duration::from_millis(200), Duration::from_millis(1300));
        assert!((5..=6).contains(&said.len()), "{said:?}");
        for (k, text) in said.iter().enumerate() {
            let seconds: f64 = text.split("has run for ").nth(1).and_then(|rest| rest.split(" s,").next()).unwrap().parse().unwrap();
            assert!(seconds >= 0.2 * (k + 1) as f64 - 0.05, "{text}");
        }

        // a run ended before its first period is never reported
        assert!(hang("no-notice", "hang", Duration::from_secs(30), Duration::from_millis(300)).is_empty());
    }

    #[test]
    fn an_ended_run_takes_the_children_of_its_program_along() {
        // the stand-in waits for a sleep that it started, and both must go
        assert!(hang("fork", "fork", Duration::from_secs(30), Duration::from_millis(500)).is_empty());
    }

    #[test]
    fn a_finished_run_leaves_no_process_behind() {
        let stop = AtomicBool::new(false);
        let say = |text: &str| panic!("unexpected notice {text}");
        let watch = Watch { label: "stray", stop: &stop, notice: NOTICE, say: &say };
        let folder = folder("stray");
        let stdout = batch(stand_in("stray"), "* deck\n", &folder, &watch).unwrap();
        println!("stray: {:?}", stdout);
        assert!(cleared(&folder), "the sleep that the stand-in left outlived its run");
    }

    /// A program in `folder` that prints `text` to `--version` and exits with `code`.
    fn program(folder: &Path, name: &str, text: &str, code: i32) -> PathBuf {
        let path = folder.join(name);
        std::fs::write(&path, format!("#!/bin/sh\nprintf '{text}'\nexit {code}\n")).unwrap();
        std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
        path
    }

    #[test]
    fn the_first_executable_on_path_is_found() {
        let root = folder("locate");
        let (plain, empty, tools) = (root.join("plain"), root.join("empty"), root.join("tools"));
        for folder in [&plain, &empty, &tools] {
            std::fs::create_dir_all(folder).unwrap();
        }
        std::fs::write(plain.join("ngspice"), "not a program\n").unwrap();
        std::fs::create_dir_all(empty.join("ngspice")).unwrap();
        let found = program(&tools, "ngspice", "ngspice-45\n", 0);
        let path = std::env::join_paths([&plain, &empty, &tools]).unwrap();
        assert_eq!(locate("ngspice", &path).unwrap(), found);
        let path = std::env::join_paths([&plain, &empty]).unwrap();
        let error = locate("ngspice", &path).unwrap_err().to_string();
        assert_eq!(error, "ngspice is not on PATH");
        assert!(locate("ngspice", OsStr::new("")).is_err());
    }

    #[test]
    fn the_identity_follows_the_version_size_and_time_of_the_program() {
        let root = folder("identify");
        std::fs::create_dir_all(&root).unwrap();
        let banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n";
        let first = identify(&program(&root, "first", banner, 0)).unwrap();
        println!("identity: {:?}", first.identity);
        assert!(first.identity.starts_with("ngspice-45 : Circuit level simulation program\n"), "{}", first.identity);
        assert_eq!(identify(&root.join("first")).unwrap(), first);

        // the same text in another file of the same size and time is the same simulator
        let copy = program(&root, "copy", banner, 0);
        let time = std::fs::metadata(root.join("first")).unwrap().modified().unwrap();
        File::options().write(true).open(&copy).unwrap().set_modified(time).unwrap();
        assert_eq!(identify(&copy).unwrap().identity, first.identity);

        // another version line, another size, another time, each alone
        let other = program(&root, "other", &banner.replace("ngspice-45", "ngspice-44"), 0);
        File::options().write(true).open(&other).unwrap().set_modified(time).unwrap();
        let other = identify(&other).unwrap().identity;
        println!("other version: {other:?}");
        assert_ne!(other, first.identity);
        let longer = program(&root, "longer", &format!("{banner}*\n"), 0);
        File::options().write(true).open(&longer).unwrap().set_modified(time).unwrap();
        let longer = identify(&longer).unwrap().identity;
        println!("longer file: {longer:?}");
        assert_ne!(longer, first.identity);
        File::options().write(true).open(&copy).unwrap().set_modified(time + Duration::from_nanos(1000)).unwrap();
        let later = identify(&copy).unwrap().identity;
        println!("one microsecond later: {later:?}");
        assert_ne!(later, first.identity);

        // no line naming ngspice, a failed exit and a missing file fail
        for (name, text, code) in [("silent", "", 0), ("other_tool", "Icarus Verilog 12\n", 0), ("failing", banner, 1)] {
            let error = format!("{:#}", identify(&program(&root, name, text, code)).unwrap_err());
            println!("{name}: {error}");
            assert!(error.contains(&format!("{name} --version")), "{error}");
        }
        assert!(identify(&root.join("missing")).is_err());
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
