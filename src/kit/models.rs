use std::path::{Path, PathBuf};

#[derive(Debug, thiserror::Error)]
pub enum ModelsError {
    #[error("{file}: cannot read model library: {source}")]
    Read { file: PathBuf, source: std::io::Error },
    #[error("{file}: no section `{section}` (sections: {known})")]
    NoSection { file: PathBuf, section: String, known: String },
    #[error("{file}:{line}: section `{section}` is never closed by .endl")]
    Unclosed { file: PathBuf, line: usize, section: String },
}

/// Every relative path is made absolute. ngspice takes about 8 s to load sky130's `tt` through
/// `.lib sky130.lib.spice tt`, and under 1 s when the same includes stand in the deck, so the section
/// is expanded here.
pub fn section_lines(library: &Path, section: &str) -> Result<Vec<String>, ModelsError> {
    let text = std::fs::read_to_string(library).map_err(|source| ModelsError::Read { file: library.to_path_buf(), source })?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut known = Vec::new();
    let mut inside: Option<usize> = None;
    let mut body = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = line.split_whitespace().collect();
        if inside.is_none() {
            if lower.starts_with(".lib") && words.len() == 2 {
                known.push(words[1].to_string());
                if words[1].eq_ignore_ascii_case(section) {
                    inside = Some(index + 1);
                }
            }
            continue;
        }
        if lower.starts_with(".endl") {
            return Ok(body);
        }
        body.push(absolute(line, &lower, folder));
    }
    match inside {
        Some(line) => Err(ModelsError::Unclosed { file: library.to_path_buf(), line, section: section.into() }),
        None => Err(ModelsError::NoSection { file: library.to_path_buf(), section: section.into(), known: known.join(", ") }),
    }
}

fn absolute(line: &str, lower: &str, folder: &Path) -> String {
    let keyword = if lower.starts_with(".include") || lower.starts_with(".inc ") {
        line.split_whitespace().next().unwrap_or("")
    } else if lower.starts_with(".lib") {
        ".lib"
    } else {
        return line.to_string();
    };
    let rest: Vec<&str> = line[keyword.len()..].split_whitespace().collect();
    let Some(first) = rest.first() else { return line.to_string() };
    let name = first.trim_matches(|c| c == '"' || c == '\'');
    let path = if Path::new(name).is_absolute() { PathBuf::from(name) } else { folder.join(name) };
    let mut out = format!("{keyword} \"{}\"", path.display());
    for word in &rest[1..] {
        out.push(' ');
        out.push_str(word);
    }
    out
}
