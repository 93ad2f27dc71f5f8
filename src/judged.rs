// Cells that signoff judges

use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

/// A value of the TOML subset that the signoff files use.
#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Text(String),
    Number(f64),
    Bool(bool),
    List(Vec<Value>),
}

/// One `key = value` line, with the table it stands in. `table` is empty at
/// the top, and `element` counts the `[[table]]` headers of that name.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub table: String,
    pub element: usize,
    pub key: String,
    pub value: Value,
    pub line: usize,
}

struct Reader<'a> {
    text: &'a str,
    at: usize,
    line: usize,
    file: &'a str,
}

impl Reader<'_> {
    fn fail(&self, message: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{}: {message}", self.file, self.line)
    }

    fn peek(&self) -> Option<char> {
        self.text[self.at..].chars().next()
    }

    fn rest(&self) -> &str {
        &self.text[self.at..]
    }

    fn bump(&mut self) -> Option<char> {
        let c = self.peek()?;
        self.at += c.len_utf8();
        if c == '\n' {
            self.line += 1;
        }
        Some(c)
    }

    fn blanks(&mut self) {
        while matches!(self.peek(), Some(' ' | '\t')) {
            self.bump();
        }
    }

    /// Blanks, line ends and comments, as inside an array.
    fn space(&mut self) {
        loop {
            match self.peek() {
                Some(' ' | '\t' | '\n' | '\r') => {
                    self.bump();
                }
                Some('#') => self.comment(),
                _ => return,
            }
        }
    }

    fn comment(&mut self) {
        while !matches!(self.peek(), None | Some('\n')) {
            self.bump();
        }
    }

    /// Nothing but blanks and a comment up to the end of the line.
    fn line_end(&mut self, after: &str) -> Result<()> {
        self.blanks();
        match self.peek() {
            None | Some('\n') => {}
            Some('\r') if self.rest().starts_with("\r\n") => {}
            Some('#') => self.comment(),
            Some(_) => {
                let found = self.rest().lines().next().unwrap_or_default().trim_end().to_string();
                return Err(self.fail(format!("cannot read {found:?} after {after}")));
            }
        }
        Ok(())
    }

    fn bare_key(&mut self) -> Result<String> {
        let start = self.at;
        while self.peek().is_some_and(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            self.bump();
        }
        if self.at == start {
            let found = self.rest().lines().next().unwrap_or_default().trim_end().to_string();
            return Err(self.fail(format!("cannot read {found:?}: expected a bare key, a [table] or an [[array]]")));
        }
        Ok(self.text[start..self.at].to_string())
    }

    fn value(&mut self) -> Result<Value> {
        match self.peek() {
            Some('"') if self.rest().starts_with("\"\"\"") => Err(self.fail("multi-line strings are not supported")),
            Some('\'') if self.rest().starts_with("'''") => Err(self.fail("multi-line strings are not supported")),
            Some('"') => self.basic_string(),
            Some('\'') => {
                self.bump();
                let start = self.at;
                while !matches!(self.peek(), None | Some('\'' | '\n')) {
                    self.bump();
                }
                if self.peek() != Some('\'') {
                    return Err(self.fail("a string is not closed on its line"));
                }
                let text = self.text[start..self.at].to_string();
                self.bump();
                Ok(Value::Text(text))
            }
            Some('[') => {
                self.bump();
                let mut items = Vec::new();
                loop {
                    self.space();
                    if self.peek() == Some(']') {
                        self.bump();
                        return Ok(Value::List(items));
                    }
                    if self.peek().is_none() {
                        return Err(self.fail("an array is not closed"));
                    }
                    items.push(self.value()?);
                    self.space();
                    match self.peek() {
                        Some(',') => {
                            self.bump();
                        }
                        Some(']') => {}
                        None => return Err(self.fail("an array is not closed")),
                        Some(other) => return Err(self.fail(format!("expected , or ] in an array, found {other:?}"))),
                    }
                }
            }
            Some('{') => Err(self.fail("inline tables are not supported")),
            _ => {
                let start = self.at;
                while self.peek().is_some_and(|c| c.is_ascii_alphanumeric() || matches!(c, '+' | '-' | '.' | '_')) {
                    self.bump();
                }
                let word = &self.text[start..self.at];
                match word {
                    "true" => return Ok(Value::Bool(true)),
                    "false" => return Ok(Value::Bool(false)),
                    _ => {}
                }
                let digits_around_underscores = word.split('_').all(|part| !part.is_empty());
                match word.replace('_', "").parse::<f64>() {
                    Ok(number) if number.is_finite() && digits_around_underscores && word.starts_with(|c: char| c.is_ascii_digit() || c == '+' || c == '-') => Ok(Value::Number(number)),
                    _ => {
                        let found = if word.is_empty() { self.rest().lines().next().unwrap_or_default().trim_end() } else { word };
                        Err(self.fail(format!("cannot read the value {found:?}")))
                    }
                }
            }
        }
    }

    fn basic_string(&mut self) -> Result<Value> {
        self.bump();
        let mut text = String::new();
        loop {
            let c = match self.peek() {
                None | Some('\n') => return Err(self.fail("a string is not closed on its line")),
                Some(c) => c,
            };
            self.bump();
            match c {
                '"' => return Ok(Value::Text(text)),
                '\\' => {
                    let escaped = self.peek().filter(|c| *c != '\n');
                    match escaped {
                        Some('"') => text.push('"'),
                        Some('\\') => text.push('\\'),
                        Some('n') => text.push('\n'),
                        Some('t') => text.push('\t'),
                        other => return Err(self.fail(format!("unknown escape \\{}", other.map(String::from).unwrap_or_default()))),
                    }
                    self.bump();
                }
                c => text.push(c),
            }
        }
    }
}

/// Read the TOML subset of the signoff files: comments, `[table]` and
/// `[[table]]` headers of bare keys, and `key = value` lines whose values are
/// strings, numbers, booleans or arrays of them. Anything else, a repeated key
/// and a repeated `[table]` are errors naming the file and line.
pub fn read_toml(text: &str, file: &str) -> Result<Vec<Entry>> {
    let mut reader = Reader { text, at: 0, line: 1, file };
    let mut entries: Vec<Entry> = Vec::new();
    let (mut table, mut element) = (String::new(), 0);
    let mut plain_tables: Vec<String> = Vec::new();
    let mut array_tables: Vec<(String, usize)> = Vec::new();
    loop {
        reader.blanks();
        match reader.peek() {
            None => break,
            Some('\n' | '\r') => {
                reader.bump();
            }
            Some('#') => reader.comment(),
            Some('[') => {
                let array = reader.rest().starts_with("[[");
                reader.bump();
                if array {
                    reader.bump();
                }
                reader.blanks();
                let name = reader.bare_key()?;
                reader.blanks();
                let close = if array { "]]" } else { "]" };
                if !reader.rest().starts_with(close) {
                    return Err(reader.fail(format!("the header of {name} does not end with {close}")));
                }
                for _ in 0..close.len() {
                    reader.bump();
                }
                reader.line_end("a table header")?;
                if array {
                    if plain_tables.contains(&name) {
                        return Err(reader.fail(format!("{name} is both a [table] and an [[array]]")));
                    }
                    element = match array_tables.iter_mut().find(|(other, _)| *other == name) {
                        Some((_, count)) => {
                            *count += 1;
                            *count
                        }
                        None => {
                            array_tables.push((name.clone(), 0));
                            0
                        }
                    };
                } else {
                    if plain_tables.contains(&name) || array_tables.iter().any(|(other, _)| *other == name) {
                        return Err(reader.fail(format!("table [{name}] is given twice")));
                    }
                    plain_tables.push(name.clone());
                    element = 0;
                }
                table = name;
            }
            Some(_) => {
                let line = reader.line;
                let key = reader.bare_key()?;
                reader.blanks();
                if reader.peek() != Some('=') {
                    return Err(reader.fail(format!("{key} needs = and a value")));
                }
                reader.bump();
                reader.blanks();
                let value = reader.value()?;
                reader.line_end(&format!("the value of {key}"))?;
                if entries.iter().any(|other| other.table == table && other.element == element && other.key == key) {
                    return Err(anyhow!("{file}:{line}: {key} is given twice in {}", if table.is_empty() { "the top table".to_string() } else { format!("[{table}]") }));
                }
                entries.push(Entry { table: table.clone(), element, key, value, line });
            }
        }
    }
    Ok(entries)
}

fn read_entries(path: &Path) -> Result<Vec<Entry>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    read_toml(&text, &path.display().to_string())
}

fn texts(entry: &Entry, file: &Path) -> Result<Vec<String>> {
    let fail = |what: &str| anyhow!("{}:{}: {} must be {what}", file.display(), entry.line, entry.key);
    match &entry.value {
        Value::Text(text) => Ok(vec![text.clone()]),
        Value::List(items) => items.iter().map(|item| if let Value::Text(text) = item { Ok(text.clone()) } else { Err(fail("a list of strings")) }).collect(),
        _ => Err(fail("a string or a list of strings")),
    }
}

/// The signoff configuration as read: its name and the cells it judges, from
/// `[library] cells` and `[[cell]] name` of the file and of every file it
/// includes. Included paths are taken from the project's root, which is the
/// current folder.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub name: String,
    pub cells: Vec<String>,
    pub files: Vec<PathBuf>,
}

pub fn read_config(path: &Path) -> Result<Judged> {
    let mut name = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let mut cells: Vec<String> = Vec::new();
    let mut files: Vec<PathBuf> = Vec::new();
    let mut queue = vec![path.to_path_buf()];
    while let Some(file) = queue.pop() {
        if files.contains(&file) {
            bail!("{} is included twice", file.display());
        }
        let entries = read_entries(&file)?;
        files.push(file.clone());
        for entry in &entries {
            let at = format!("{}:{}", file.display(), entry.line);
            match (entry.table.as_str(), entry.key.as_str()) {
                ("", "include") => {
                    for included in texts(entry, &file)? {
                        if included.contains('$') || included.contains('*') {
                            bail!("{at}: include {included:?} holds a variable or a wildcard, which jostle does not expand");
                        }
                        queue.push(PathBuf::from(included));
                    }
                }
                ("", "name") if file == path => match &entry.value {
                    Value::Text(text) => name = text.clone(),
                    _ => bail!("{at}: name must be a string"),
                },
                ("library", "cells") => match &entry.value {
                    Value::List(_) => cells.extend(texts(entry, &file)?),
                    _ => bail!("{at}: [library] cells must be a list of strings"),
                },
                ("cell", "name") => match &entry.value {
                    Value::Text(text) => cells.push(text.clone()),
                    _ => bail!("{at}: [[cell]] name must be a string"),
                },
                _ => {}
            }
        }

        // require a name in every [[cell]]
        let elements: Vec<usize> = entries.iter().filter(|entry| entry.table == "cell").map(|entry| entry.element).collect();
        if let Some(last) = elements.iter().max() {
            for element in 0..=*last {
                if !entries.iter().any(|entry| entry.table == "cell" && entry.element == element && entry.key == "name") {
                    bail!("{}: [[cell]] number {} has no name", file.display(), element + 1);
                }
            }
        }
    }
    if let Some(empty) = cells.iter().find(|cell| cell.trim().is_empty() || cell.trim() != cell.as_str()) {
        bail!("{}: the cell name {empty:?} is empty or has blanks around it", path.display());
    }
    let mut unique: Vec<String> = Vec::new();
    for cell in cells {
        if !unique.contains(&cell) {
            unique.push(cell);
        }
    }
    if unique.is_empty() {
        bail!("{} names no cell, in [library] cells or [[cell]] name, nor do the files it includes", path.display());
    }
    Ok(Judged { name, cells: unique, files })
}

/// A cell that the pending list leaves out of the libraries, at one corner or every one (`*`).
#[derive(Clone, Debug, PartialEq)]
pub struct Excused {
    pub cell: String,
    pub corner: String,
}

/// The key of every row of a pending list, with its file and line. Every
/// row needs a key and a reason.
fn pending_keys(path: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read pending list {}", path.display()))?;
    let mut out = Vec::new();
    for (index, row) in text.lines().enumerate() {
        let at = format!("{}:{}", path.display(), index + 1);
        let row = row.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        let mut words = row.split_whitespace();
        let key = words.next().unwrap_or_default().to_string();
        if words.next().is_none() {
            bail!("{at}: the row {key:?} has no reason");
        }
        out.push((at, key));
    }
    Ok(out)
}

/// Rows `NAME:liberty:CELL/CORNER/present` of a pending list, for the
/// configuration `name`. A present row names one cell.
pub fn read_pending(path: &Path, name: &str) -> Result<Vec<Excused>> {
    let prefix = format!("{name}:liberty:");
    let mut out = Vec::new();
    for (at, key) in pending_keys(path)? {
        let Some(item) = key.strip_prefix(&prefix) else { continue };
        let parts: Vec<&str> = item.split('/').collect();
        if parts.last() != Some(&"present") {
            continue;
        }
        match parts.as_slice() {
            [cell, corner, _] if !cell.is_empty() && !cell.contains('*') && !corner.is_empty() => out.push(Excused { cell: cell.to_string(), corner: corner.to_string() }),
            [_corner, _] => {}
            _ => bail!("{at}: {key} must name one cell and a corner or *, as {prefix}CELL/CORNER/present"),
        }
    }
    Ok(out)
}

/// Items `GROUP/TABLE` of the rows `fit:CORNER:GROUP/TABLE`, each a table that
/// the fit file of the corner leaves out.
pub fn read_fit_rows(path: &Path, corner: &str) -> Result<Vec<String>> {
    let prefix = format!("fit:{corner}:");
    let mut out = Vec::new();
    for (at, key) in pending_keys(path)? {
        let Some(item) = key.strip_prefix(&prefix) else { continue };
        if item.rsplit_once('/').is_none_or(|(group, table)| group.is_empty() || crate::char::fit::Form::of_table(table).is_err()) {
            bail!("{at}: {key} does not name a group and a delay or slew table, as {prefix}GROUP/TABLE");
        }
        out.push(item.to_string());
    }
    Ok(out)
}

/// The cells a library of `corner` must hold: those judged and not excused there.
pub fn required(judged: &[String], excused: &[Excused], corner: &str) -> Vec<String> {
    judged
        .iter()
        .filter(|cell| !excused.iter().any(|row| &row.cell == *cell && (row.corner == "*" || row.corner == corner)))
        .cloned()
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn error(text: &str) -> String {
        format!("{:#}", read_toml(text, "case.toml").unwrap_err())
    }

    #[test]
    fn reads_the_subset_of_the_signoff_files() {
        let text = "# head\ninclude = \"signoff/x.toml\"  # trailing\n\n[library]\ncells = [\n    \"a\", # first\n    'b',\n]\nvdd = 1.8\nmax = -2_000\non = true\n[[cell]]\nname = \"c\"\n[[cell]]\nname = \"d \\\"e\\\"\"\n";
        let entries = read_toml(text, "case.toml").unwrap();
        let find = |table: &str, element: usize, key: &str| entries.iter().find(|e| e.table == table && e.element == element && e.key == key).unwrap().value.clone();
        assert_eq!(find("", 0, "include"), Value::Text("signoff/x.toml".into()));
        assert_eq!(find("library", 0, "cells"), Value::List(vec![Value::Text("a".into()), Value::Text("b".into())]));
        assert_eq!(find("library", 0, "vdd"), Value::Number(1.8));
        assert_eq!(find("library", 0, "max"), Value::Number(-2000.0));
        assert_eq!(find("library", 0, "on"), Value::Bool(true));
        assert_eq!(find("cell", 1, "name"), Value::Text("d \"e\"".into()));
        assert_eq!(entries.iter().find(|e| e.key == "vdd").unwrap().line, 9);
    }

    #[test]
    fn the_project_files_read() {
        for path in ["signoff/jostle.toml", "signoff/jostle.limits.toml"] {
            let entries = read_entries(Path::new(path)).unwrap();
            println!("{path}: {} entries", entries.len());
            assert!(!entries.is_empty());
        }
        let judged = read_config(Path::new("signoff/jostle.toml")).unwrap();
        println!("{judged:?}");
        assert_eq!(judged.name, "jostle");
        assert!(judged.cells.contains(&"sky130_fd_sc_hd__nand3_1".to_string()) && judged.cells.contains(&"sky130_fd_sc_hd__inv_1".to_string()));
        // every cell that the pending list leaves out is one that signoff judges
        let excused = read_pending(Path::new("signoff/pending"), "jostle").unwrap();
        println!("left out: {excused:?}");
        assert!(excused.iter().all(|entry| judged.cells.contains(&entry.cell)), "{excused:?}");
    }

    #[test]
    fn garbled_toml_fails_naming_the_line() {
        let cases = [
            ("cells = [\"a\"\n", 2, "not closed"),
            ("cells = [\"a\" \"b\"]\n", 1, "expected , or ]"),
            ("name = \"open\n", 1, "not closed on its line"),
            ("name = \"bad \\q\"\n", 1, "unknown escape"),
            ("name = bare\n", 1, "cannot read the value \"bare\""),
            ("name = \"a\" extra\n", 1, "cannot read \"extra\" after the value of name"),
            ("name\n", 1, "name needs = and a value"),
            ("= 1\n", 1, "expected a bare key"),
            ("[library\ncells = []\n", 1, "does not end with ]"),
            ("[[cell]\n", 1, "does not end with ]]"),
            ("[library]\n[library]\n", 2, "given twice"),
            ("[cell]\n[[cell]]\n", 2, "both a [table] and an [[array]]"),
            ("a = 1\na = 2\n", 2, "a is given twice in the top table"),
            ("a = { b = 1 }\n", 1, "inline tables"),
            ("a = \"\"\"x\"\"\"\n", 1, "multi-line strings"),
            ("a = nan\n", 1, "cannot read the value"),
            ("a = 1__0\n", 1, "cannot read the value"),
            ("a.b = 1\n", 1, "a needs = and a value"),
        ];
        for (text, line, words) in cases {
            let message = error(text);
            println!("{text:?}: {message}");
            assert!(message.starts_with(&format!("case.toml:{line}: ")), "{text:?} gave {message:?}");
            assert!(message.contains(words), "{text:?} gave {message:?}");
        }
    }

    fn scratch(name: &str, files: &[(&str, &str)]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("jostle-judged-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        for (file, text) in files {
            std::fs::write(folder.join(file), text).unwrap();
        }
        folder
    }

    #[test]
    fn config_needs_cell_names_of_the_right_kind() {
        let folder = scratch("config", &[]);
        let cases = [
            ("[library]\ncells = \"a\"\n", "cells must be a list of strings"),
            ("[library]\ncells = [\"a\", 2]\n", "cells must be a list of strings"),
            ("[[cell]]\nname = 1\n", "name must be a string"),
            ("[[cell]]\nname = \"a\"\n[[cell]]\nnetlist = \"x\"\n", "[[cell]] number 2 has no name"),
            ("[library]\nnetlist = \"x\"\n", "names no cell"),
            ("[library]\ncells = [\" a\"]\n", "empty or has blanks"),
            ("include = \"$PDK_ROOT/x.toml\"\n[[cell]]\nname = \"a\"\n", "holds a variable"),
            ("include = \"nokit/absent.toml\"\n[[cell]]\nname = \"a\"\n", "cannot read nokit/absent.toml"),
        ];
        for (k, (text, words)) in cases.iter().enumerate() {
            let path = folder.join(format!("case{k}.toml"));
            std::fs::write(&path, text).unwrap();
            let message = format!("{:#}", read_config(&path).unwrap_err());
            println!("{text:?}: {message}");
            assert!(message.contains(words), "{text:?} gave {message:?}");
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn fit_rows_name_a_table_and_a_garbled_or_reasonless_one_fails() {
        let folder = scratch("fitrows", &[
            ("good", "# rows\nfit:tt:cell/B-Y/rise_transition  misses by 2.6 ps\nfit:ss:cell/B-Y/cell_rise  another corner\nplan:x  not built yet\n"),
            ("garbled", "fit:tt:cell/B-Y/rise_slew  misses by 2.6 ps\n"),
            ("bare", "fit:tt:cell/B-Y/rise_transition\n"),
        ]);
        assert_eq!(read_fit_rows(&folder.join("good"), "tt").unwrap(), vec!["cell/B-Y/rise_transition".to_string()]);
        let message = format!("{:#}", read_fit_rows(&folder.join("garbled"), "tt").unwrap_err());
        assert!(message.contains("garbled:1") && message.contains("a delay or slew table"), "{message}");
        assert!(format!("{:#}", read_fit_rows(&folder.join("bare"), "tt").unwrap_err()).contains("has no reason"));
        assert!(format!("{:#}", read_fit_rows(&folder.join("absent"), "tt").unwrap_err()).contains("absent"));
    }

    #[test]
    fn pending_rows_excuse_cells_by_corner() {
        let folder = scratch("pending", &[("good", "# cells\njostle:liberty:cell_a/*/present  not built yet\njostle:liberty:cell_b/tt_dv80/present  not built at 80 mV\njostle:liberty:tt_dv20/present  corner dropped\nother:liberty:cell_c/*/present  another configuration\nmap:x  some reason\n")]);
        let excused = read_pending(&folder.join("good"), "jostle").unwrap();
        assert_eq!(excused, [Excused { cell: "cell_a".into(), corner: "*".into() }, Excused { cell: "cell_b".into(), corner: "tt_dv80".into() }]);
        let judged: Vec<String> = ["cell_a", "cell_b", "cell_c"].iter().map(|c| c.to_string()).collect();
        assert_eq!(required(&judged, &excused, "tt"), ["cell_b", "cell_c"]);
        assert_eq!(required(&judged, &excused, "tt_dv80"), ["cell_c"]);

        for (text, words) in [
            ("jostle:liberty:cell_a/*/present\n", ":1: the row \"jostle:liberty:cell_a/*/present\" has no reason"),
            ("# rows\njostle:liberty:*/*/present  every cell\n", ":2: jostle:liberty:*/*/present must name one cell"),
            ("jostle:liberty:/tt/present  no cell\n", "must name one cell"),
        ] {
            std::fs::write(folder.join("bad"), text).unwrap();
            let message = format!("{:#}", read_pending(&folder.join("bad"), "jostle").unwrap_err());
            println!("{text:?}: {message}");
            assert!(message.contains(words), "{text:?} gave {message:?}");
        }
        assert!(format!("{:#}", read_pending(&folder.join("absent"), "jostle").unwrap_err()).contains("absent"));
        std::fs::remove_dir_all(folder).unwrap();
    }
}
