// ngspice runner and measurement reader

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// Lines of `.spiceinit` for every run: the kit's behaviour flags and one thread.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// Run one deck in batch mode in `folder` and return its standard output.
/// A non-zero exit, or an error line from ngspice, is an error.
pub fn ngspice(deck: &str, folder: &Path) -> Result<String> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make run folder {}", folder.display()))?;
    for (name, text) in [(".spiceinit", SPICEINIT), ("deck.sp", deck)] {
        let path = folder.join(name);
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice; is it on PATH?")?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let log = folder.join("deck.log");
    std::fs::write(&log, format!("{stdout}\n--- stderr\n{stderr}")).with_context(|| format!("cannot write {}", log.display()))?;
    if !output.status.success() {
        bail!("ngspice failed ({}) in {}: {}", output.status, folder.display(), last_lines(&stderr, &stdout));
    }
    for line in stdout.lines().chain(stderr.lines()) {
        if fatal(line) {
            bail!("ngspice reported {:?} in {}", line.trim(), folder.display());
        }
    }
    Ok(stdout)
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
}
