// Output files

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

static PROBES: AtomicUsize = AtomicUsize::new(0);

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

/// Write a file, making its folder, with the path in any error.
pub fn write(path: &Path, contents: &str) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make folder {}", folder.display()))?;
    }
    std::fs::write(path, contents).with_context(|| format!("cannot write {}", path.display()))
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
}
