// No module of src/ imports one above it in the layout table of the method
use std::path::{Path, PathBuf};

// Layout table, top first; modules of one row are siblings and import none of each other
const LAYERS: [&[&str]; 7] = [
    &["main"],
    &["commands"],
    &["characterise", "audit", "study", "verify"],
    &["results"],
    &["kit"],
    &["liberty", "spice"],
    &["limits", "files"],
];

/// Size bounds of limits.rs, the only part of it that the states bench may share.
const SIZE_BOUNDS: [&str; 5] = ["MAX_NESTING", "MAX_DEPTH", "MAX_TABLE_VARS", "MAX_INPUTS", "LARGEST_VALUE"];

fn layer(module: &str) -> Option<usize> {
    LAYERS.iter().position(|row| row.contains(&module))
}

/// Top module of a source file: `src/audit/mod.rs` is `audit`, `src/main.rs` is `main`.
fn module_of(relative: &Path) -> String {
    let first = relative.components().next().expect("a file below src").as_os_str().to_string_lossy().to_string();
    first.trim_end_matches(".rs").to_string()
}

fn code_lines(text: &str) -> impl Iterator<Item = (usize, &str)> {
    text.lines().enumerate().map(|(index, line)| (index + 1, line.split("//").next().unwrap_or_default()))
}

/// Every path of the crate named on each line, with the item after the module.
fn paths(line: &str, root: &str) -> Vec<(String, String)> {
    let mut found = Vec::new();
    let marker = format!("{root}::");
    let mut rest = line;
    while let Some(at) = rest.find(&marker) {
        let before = rest[..at].chars().last();
        rest = &rest[at + marker.len()..];
        if before.is_some_and(|c| c.is_alphanumeric() || c == '_') {
            continue;
        }
        let word = |text: &str| text.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect::<String>();
        let module = word(rest);
        let after = rest[module.len()..].strip_prefix("::").map(word).unwrap_or_default();
        found.push((module, after));
    }
    found
}

/// Imports of one file that break the layout, as `file:line: reason`.
fn check_file(relative: &Path, text: &str) -> Vec<String> {
    let own = module_of(relative);
    let Some(own_layer) = layer(&own) else {
        return vec![format!("{}: module `{own}` is not in the layout table", relative.display())];
    };
    let root = if own == "main" { "acleak" } else { "crate" };
    let mut broken = Vec::new();
    for (number, line) in code_lines(text) {
        for (module, item) in paths(line, root) {
            let place = format!("{}:{number}", relative.display());
            match layer(&module) {
                None => broken.push(format!("{place}: `{root}::{module}` is not in the layout table")),
                Some(other) if other < own_layer => broken.push(format!("{place}: {own} imports {module}, which lies above it")),
                Some(other) if other == own_layer && module != own => broken.push(format!("{place}: {own} imports its sibling {module}")),
                _ => {}
            }
            if own == "verify" && module == "limits" && !SIZE_BOUNDS.contains(&item.as_str()) {
                broken.push(format!("{place}: the states bench takes `limits::{item}`, and it may share only the size bounds"));
            }
        }
    }
    broken
}

fn sources(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(folder).unwrap_or_else(|err| panic!("{}: {err}", folder.display())) {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, found);
        } else if path.extension().is_some_and(|ext| ext == "rs") {
            found.push(path);
        }
    }
}

#[test]
fn no_module_imports_one_above_it() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut files = Vec::new();
    sources(&src, &mut files);
    files.sort();
    let mut broken = Vec::new();
    let mut checked = 0;
    for file in &files {
        let relative = file.strip_prefix(&src).unwrap();
        if relative == Path::new("lib.rs") {
            continue;
        }
        let text = std::fs::read_to_string(file).unwrap();
        broken.extend(check_file(relative, &text));
        checked += 1;
    }
    assert!(checked > 50, "read only {checked} files of src/");
    assert!(broken.is_empty(), "{}", broken.join("\n"));
}

#[test]
fn an_import_upward_or_across_is_found() {
    let case = |file: &str, text: &str| check_file(Path::new(file), text);

    // downward and within a module
    assert!(case("commands/characterise.rs", "use crate::audit;\nuse crate::characterise::run;").is_empty());
    assert!(case("results/split.rs", "use crate::kit::Family;\nuse crate::limits::closure_error;").is_empty());
    assert!(case("audit/mod.rs", "use crate::audit::findings;\nuse crate::results::CornerResults;").is_empty());
    assert!(case("main.rs", "use acleak::commands;\nuse acleak::audit::AuditArgs;").is_empty());

    // one row up, a sibling, the top
    let up = case("results.rs", "use crate::characterise::job::CellJob;");
    assert!(up.len() == 1 && up[0].contains("results.rs:1: results imports characterise"), "{up:?}");
    let across = case("audit/findings.rs", "fn f() { crate::verify::leakage::error_pct(1.0, 2.0); }");
    assert!(across.len() == 1 && across[0].contains("imports its sibling verify"), "{across:?}");
    assert_eq!(case("liberty/expr.rs", "use crate::spice::deck;").len(), 1);
    assert_eq!(case("limits.rs", "use crate::files::write_atomic;").len(), 1);
    assert_eq!(case("kit/mod.rs", "use crate::commands::Out;").len(), 1);

    // a module the table does not hold, inside or outside
    assert_eq!(case("pending.rs", "").len(), 1);
    assert_eq!(case("audit/mod.rs", "use crate::nowhere::Thing;").len(), 1);

    // the bench may share the size bounds of limits and nothing else there
    assert!(case("verify/leakage/log.rs", "use crate::limits::LARGEST_VALUE;").is_empty());
    let judged = case("verify/leakage/mod.rs", "use crate::limits::states_bound;");
    assert!(judged.len() == 1 && judged[0].contains("only the size bounds"), "{judged:?}");

    // comments and longer names are no imports
    assert!(case("limits.rs", "// see crate::audit::findings").is_empty());
    assert!(case("limits.rs", "let x = mycrate::audit::y;").is_empty());
}
