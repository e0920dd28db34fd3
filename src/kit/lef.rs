use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, thiserror::Error)]
pub enum LefError {
    #[error("{file}: cannot read LEF: {source}")]
    Read { file: PathBuf, source: std::io::Error },
    #[error("{file}:{line}: {message}")]
    Format { file: PathBuf, line: usize, message: String },
}

/// width and height in microns
#[derive(Debug, Clone, Default)]
pub struct Lef {
    pub sizes: BTreeMap<String, (f64, f64)>,
}

impl Lef {
    pub fn read(file: &Path) -> Result<Lef, LefError> {
        let text = std::fs::read_to_string(file).map_err(|source| LefError::Read { file: file.to_path_buf(), source })?;
        Lef::parse(&text, file)
    }

    pub fn parse(text: &str, file: &Path) -> Result<Lef, LefError> {
        let mut sizes = BTreeMap::new();
        let mut macro_name: Option<(String, usize)> = None;
        let mut in_properties = false;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            // property definitions name MACRO too
            match words.as_slice() {
                ["PROPERTYDEFINITIONS", ..] => in_properties = true,
                ["END", "PROPERTYDEFINITIONS", ..] => in_properties = false,
                _ => {}
            }
            if in_properties {
                continue;
            }
            match words.as_slice() {
                ["MACRO", name, ..] => {
                    if let Some((open, line)) = &macro_name {
                        return Err(LefError::Format {
                            file: file.to_path_buf(),
                            line: *line,
                            message: format!("MACRO {open} has no END before MACRO {name} at line {number}"),
                        });
                    }
                    macro_name = Some((name.to_string(), number));
                }
                ["SIZE", width, "BY", height, ..] => {
                    if let Some((name, _)) = &macro_name {
                        let parse = |word: &str| {
                            word.trim_end_matches(';').parse::<f64>().map_err(|_| LefError::Format {
                                file: file.to_path_buf(),
                                line: number,
                                message: format!("bad SIZE `{}`", line.trim()),
                            })
                        };
                        sizes.insert(name.clone(), (parse(width)?, parse(height)?));
                    }
                }
                ["END", name] if macro_name.as_ref().is_some_and(|(open, _)| open == name) => macro_name = None,
                _ => {}
            }
        }
        if let Some((name, line)) = macro_name {
            return Err(LefError::Format { file: file.to_path_buf(), line, message: format!("MACRO {name} has no END") });
        }
        Ok(Lef { sizes })
    }

    pub fn area(&self, cell: &str) -> Option<f64> {
        self.sizes.get(cell).map(|(width, height)| width * height)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn property_definitions_are_not_macros() {
        let text = "PROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nEND PROPERTYDEFINITIONS\nMACRO inv\n  SIZE 0.48 BY 3.78 ;\nEND inv\n";
        let lef = Lef::parse(text, Path::new("cells.lef")).unwrap();
        assert_eq!(lef.sizes.len(), 1);
        assert!((lef.area("inv").unwrap() - 0.48 * 3.78).abs() < 1e-12);
    }
}
