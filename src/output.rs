// Output files

use anyhow::{bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, MutexGuard, RwLock, RwLockReadGuard, RwLockWriteGuard};

static PROBES: AtomicUsize = AtomicUsize::new(0);

/// Numbers the temporary files of this process.
static TEMPORARIES: AtomicUsize = AtomicUsize::new(0);

/// Scratch folders that a stop by a signal must remove.
static SCRATCH: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());

/// Held for reading while files or run folders are made, and for writing by
/// the cleanup of a signal, which then removes the scratch folders and
/// exits. Nothing can appear after that cleanup, and no write is cut by it.
static MAKING: RwLock<()> = RwLock::new(());

/// Tries of one write check when its folder vanishes under it.
const ATTEMPTS: usize = 5;

/// Check that a file can be written at `path`: make its folder, open a
/// temporary file there, then remove the file and every folder made for it,
/// so that a later failure leaves nothing behind.
pub fn check_file(path: &Path) -> Result<()> {
    if path.as_os_str().is_empty() {
        bail!("an output path is empty");
    }
    if path.is_dir() {
        bail!("cannot write {}: it is a folder", path.display());
    }
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent,
        _ => Path::new("."),
    };
    check_folder(folder).with_context(|| format!("cannot write {}", path.display()))
}

/// Check that files can be written in `folder`, as `check_file` does.
pub fn check_folder(folder: &Path) -> Result<()> {
    // note the folders that do not exist yet, deepest first
    let mut made: Vec<PathBuf> = Vec::new();
    let mut missing = Some(folder);
    while let Some(step) = missing {
        if step.as_os_str().is_empty() || step.exists() {
            break;
        }
        made.push(step.to_path_buf());
        missing = step.parent();
    }

    // Another run's check may remove an empty folder that both made, between
    // this check's mkdir and its open, so a vanished folder is made again.
    // create_dir_all reports "File exists" when the folder it found made goes
    // before it can look again, and that is the same race.
    let probe = folder.join(format!(".jostle-write-check-{}-{}", std::process::id(), PROBES.fetch_add(1, Ordering::Relaxed)));
    let mut outcome = Err(anyhow::anyhow!("no attempt"));
    for _ in 0..ATTEMPTS {
        outcome = std::fs::create_dir_all(folder)
            .with_context(|| format!("cannot make folder {}", folder.display()))
            .and_then(|_| std::fs::OpenOptions::new().write(true).create_new(true).open(&probe).with_context(|| format!("cannot write in {}", folder.display())));
        let vanished = outcome
            .as_ref()
            .err()
            .and_then(|error| error.downcast_ref::<std::io::Error>())
            .is_some_and(|error| matches!(error.kind(), std::io::ErrorKind::NotFound | std::io::ErrorKind::AlreadyExists));
        if !vanished {
            break;
        }
    }
    if outcome.is_ok() {
        std::fs::remove_file(&probe).with_context(|| format!("cannot remove {}", probe.display()))?;
    }

    // remove what the check made, whatever its outcome
    for step in &made {
        let _ = std::fs::remove_dir(step);
    }
    outcome.map(|_| ())
}

/// Write a file, making its folder, with the path in any error. The text
/// goes to a temporary file in the same folder, which is synced and then
/// renamed over the path, so that a full disk or a stop leaves either the
/// old file or the new one, never a cut one.
pub fn write(path: &Path, contents: &str) -> Result<()> {
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent,
        _ => Path::new("."),
    };
    let name = path.file_name().with_context(|| format!("cannot write {}: it names no file", path.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make folder {}", folder.display()))?;
    let temporary = folder.join(format!(".{}.{}-{}.tmp", name.to_string_lossy(), std::process::id(), TEMPORARIES.fetch_add(1, Ordering::Relaxed)));

    // write, sync and rename while a signal's cleanup waits
    let _making = making();
    let written = std::fs::OpenOptions::new()
        .write(true)
        .create_new(true)
        .open(&temporary)
        .and_then(|mut file| {
            file.write_all(contents.as_bytes())?;
            file.sync_all()
        })
        .and_then(|_| std::fs::rename(&temporary, path));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written.with_context(|| format!("cannot write {}", path.display()))
}

fn lock<T>(mutex: &Mutex<T>) -> MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Hold this while making files or folders that a stop must not leave
/// half made, or leave behind.
pub fn making() -> RwLockReadGuard<'static, ()> {
    MAKING.read().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Remove every scratch folder for a stop by a signal. The guard that is
/// returned keeps files from being made until the process exits.
pub fn remove_scratch() -> RwLockWriteGuard<'static, ()> {
    let held = MAKING.write().unwrap_or_else(|poisoned| poisoned.into_inner());
    for folder in lock(&SCRATCH).iter() {
        remove(folder);
    }
    held
}

fn remove(path: &Path) {
    match std::fs::symlink_metadata(path) {
        Ok(metadata) if metadata.is_dir() => {
            let _ = std::fs::remove_dir_all(path);
        }
        Ok(_) => {
            let _ = std::fs::remove_file(path);
        }
        Err(_) => {}
    }
}

/// A folder that is removed when this goes out of scope, on an error as
/// well, and by the cleanup of a signal.
pub struct Scratch {
    path: PathBuf,
    kept: bool,
}

impl Scratch {
    pub fn new(path: PathBuf) -> Scratch {
        lock(&SCRATCH).push(path.clone());
        Scratch { path, kept: false }
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// Remove everything in the folder but the entry `name`, and leave the
    /// folder in place from now on.
    pub fn keep_only(mut self, name: &str) {
        let _making = making();
        if let Ok(entries) = std::fs::read_dir(&self.path) {
            for entry in entries.flatten().filter(|entry| entry.file_name() != name) {
                remove(&entry.path());
            }
        }
        self.forget();
        self.kept = true;
    }

    fn forget(&self) {
        let mut folders = lock(&SCRATCH);
        if let Some(at) = folders.iter().position(|folder| *folder == self.path) {
            folders.remove(at);
        }
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        if self.kept {
            return;
        }
        let _making = making();
        remove(&self.path);
        self.forget();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-output-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn a_writable_path_leaves_no_trace() {
        let folder = scratch("writable");
        check_file(&folder.join("a/b/report.md")).unwrap();
        assert!(!folder.join("a").exists(), "the check must remove the folders it made");
        check_file(&folder.join("report.md")).unwrap();
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0);
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn checks_that_share_a_missing_folder_all_pass() {
        // concurrent checks may leave the shared folder, but none may fail
        let folder = scratch("shared");
        let shared = folder.join("run");
        for round in 0..200 {
            let threads: Vec<_> = (0..4).map(|_| {
                let shared = shared.clone();
                std::thread::spawn(move || check_folder(&shared))
            }).collect();
            for thread in threads {
                thread.join().unwrap().unwrap_or_else(|error| panic!("round {round}: {error:#}"));
            }
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn unwritable_paths_fail_naming_the_path() {
        let folder = scratch("unwritable");
        let file = folder.join("plain");
        std::fs::write(&file, "").unwrap();

        // a file in place of a folder, and a folder in place of the file
        let under_file = file.join("report.md");
        let message = format!("{:#}", check_file(&under_file).unwrap_err());
        println!("{message}");
        assert!(message.contains(&under_file.display().to_string()), "{message}");
        let message = format!("{:#}", check_file(&folder).unwrap_err());
        println!("{message}");
        assert!(message.contains("it is a folder"), "{message}");
        assert!(check_file(Path::new("")).is_err());
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);

        // a failed write names its path
        let message = format!("{:#}", write(&under_file, "text").unwrap_err());
        assert!(message.contains(&file.display().to_string()), "{message}");
        std::fs::remove_dir_all(folder).unwrap();
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn a_write_replaces_the_file_whole_and_leaves_no_temporary() {
        let folder = scratch("replace");
        let path = folder.join("jostle_tt_dv0mV.lib");
        write(&path, "library (old) {\n}\n").unwrap();
        write(&path, "library (new) {\n}\n").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "library (new) {\n}\n");
        assert_eq!(names(&folder), ["jostle_tt_dv0mV.lib"]);

        // a file in a new folder, and one in the working folder by a bare name
        write(&folder.join("verilog/inv_1.v"), "module inv_1;\nendmodule\n").unwrap();
        assert_eq!(names(&folder.join("verilog")), ["inv_1.v"]);
        assert!(write(Path::new(""), "text").is_err());
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_write_that_cannot_finish_keeps_the_old_file_and_no_temporary() {
        let folder = scratch("unfinished");

        // a folder in the way of the rename, with the old file beside it
        let blocked = folder.join("report.md");
        std::fs::create_dir_all(blocked.join("inside")).unwrap();
        let message = format!("{:#}", write(&blocked, "text").unwrap_err());
        println!("{message}");
        assert!(message.starts_with(&format!("cannot write {}", blocked.display())), "{message}");
        assert_eq!(names(&folder), ["report.md"]);
        assert_eq!(names(&blocked), ["inside"]);
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_scratch_folder_goes_on_every_way_out() {
        let folder = scratch("scratch");

        // the end of a scope, and an early return with an error
        let made = |name: &str| {
            let scratch = Scratch::new(folder.join(name));
            std::fs::create_dir_all(scratch.path().join("run/worker0")).unwrap();
            std::fs::write(scratch.path().join("run/worker0/deck.sp"), "* deck\n").unwrap();
            scratch
        };
        drop(made("normal"));
        let failing = || -> Result<()> {
            let _scratch = made("error");
            bail!("planted failure");
        };
        assert!(failing().is_err());
        assert!(names(&folder).is_empty(), "{:?}", names(&folder));

        // a kept failure stays alone, and the folder stays with it
        let kept = made("kept");
        std::fs::create_dir_all(kept.path().join("failures/key")).unwrap();
        kept.keep_only("failures");
        assert_eq!(names(&folder.join("kept")), ["failures"]);
        assert!(!lock(&SCRATCH).iter().any(|path| path.starts_with(&folder)), "kept and removed folders must leave the list");
        std::fs::remove_dir_all(folder).unwrap();
    }
}
