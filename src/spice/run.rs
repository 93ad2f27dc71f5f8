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
    std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice; is it on PATH?")?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    std::fs::write(folder.join("deck.log"), format!("{stdout}\n--- stderr\n{stderr}"))?;
    if !output.status.success() {
        bail!("ngspice failed ({}) in {}: {}", output.status, folder.display(), last_lines(&stderr, &stdout));
    }
    for line in stdout.lines().chain(stderr.lines()) {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") && !lower.contains("reltol") || lower.contains("timestep too small") {
            bail!("ngspice reported {:?} in {}", line.trim(), folder.display());
        }
    }
    Ok(stdout)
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
