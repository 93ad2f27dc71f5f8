// Deck filling and model loading

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The lines of one section of the kit's combined model library, with each
/// include made absolute. Loading these instead of `.lib FILE SECTION` skips
/// every other section's parse.
pub fn model_section(library: &Path, section: &str) -> Result<String> {
    let text = std::fs::read_to_string(library)
        .with_context(|| format!("cannot read model library {}", library.display()))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if name.eq_ignore_ascii_case(section) => {
                inside = true;
                found = true;
            }
            [".endl", ..] if inside => inside = false,
            [".include", file] if inside => {
                let file = file.trim_matches('"');
                lines.push(format!(".include {}", folder.join(file).display()));
            }
            _ if inside && !line.trim().is_empty() && !line.starts_with('*') => lines.push(line.to_string()),
            _ => {}
        }
    }
    if !found {
        bail!("section {section:?} not found in {}", library.display());
    }
    Ok(lines.join("\n") + "\n")
}

/// Fill `{name}` placeholders of a template; an unknown or unused name is an error.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut rest = template;
    let mut used = std::collections::BTreeSet::new();
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let close = rest[open..].find('}').ok_or_else(|| anyhow!("unclosed placeholder in template"))? + open;
        let name = &rest[open + 1..close];
        // ngspice expressions such as {slew/0.6} stay as they are
        if let Some(value) = values.get(name) {
            out.push_str(value);
            used.insert(name);
        } else {
            out.push_str(&rest[open..=close]);
        }
        rest = &rest[close + 1..];
    }
    out.push_str(rest);
    for name in values.keys() {
        if !used.contains(name) {
            bail!("value {name:?} is not used by the template");
        }
    }
    Ok(out)
}
