pub mod corner;
pub mod flags;
pub mod lef;
pub mod models;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

#[derive(Debug, thiserror::Error)]
pub enum KitError {
    #[error("{file}: cannot read kit file: {source}")]
    Read { file: PathBuf, source: std::io::Error },
    #[error("{file}: {message}")]
    Format { file: PathBuf, message: String },
    #[error("unknown kit `{name}`: no file {file}")]
    Unknown { name: String, file: PathBuf },
    #[error("{file}: {what} {path} does not exist")]
    Missing { file: PathBuf, what: String, path: PathBuf },
    #[error("{0}")]
    Other(String),
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct KitFile {
    name: String,
    signoff_kit: String,
    cell_prefix: String,
    library_prefix: String,
    netlist: String,
    lef: String,
    verilog: String,
    liberty: String,
    models: ModelsFile,
    #[serde(default)]
    supplies: SuppliesFile,
    header: HeaderFile,
    #[serde(default)]
    corners: Option<CornersFile>,
    sample: SampleFile,
    audit: AuditFile,
    devices: Devices,
}

/// card family and leaf letter
#[derive(Debug, Clone, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub family: Family,
    pub letter: String,
    /// matched as prefixes
    pub models: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, serde::Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Family {
    Bsim4,
    Psp,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct AuditFile {
    bound_pct: ClassBounds,
}

/// percent of simulated value
#[derive(Debug, Clone, Copy, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct ClassBounds {
    pub combinational: f64,
    pub three_state: f64,
    pub sequential: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct ModelsFile {
    library: String,
    #[serde(default)]
    osdi: Vec<String>,
    sections: BTreeMap<String, String>,
    #[serde(default)]
    extra: Vec<ExtraFile>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct ExtraFile {
    library: String,
    sections: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
struct SuppliesFile {
    #[serde(default)]
    power: Vec<String>,
    #[serde(default)]
    ground: Vec<String>,
}

/// corner in a name, primary power rail
#[derive(Debug, Clone, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct HeaderFile {
    pub pvt_name: PvtName,
    pub power_rail: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, serde::Serialize)]
#[serde(rename_all = "snake_case")]
pub enum PvtName {
    /// `sky130_fd_sc_hd__tt_025C_1v80`
    Library,
    /// default operating_conditions (`PVT_0P7V_25C`)
    OperatingConditions,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornersFile {
    shipped: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleFile {
    corners: Vec<String>,
    #[serde(default)]
    left_out: Vec<String>,
    cells: Vec<String>,
}

/// from its file under `kits/`
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub file: PathBuf,
    pub signoff_kit: String,
    pub cell_prefix: String,
    pub library_prefix: String,
    pub netlist: PathBuf,
    pub lef: PathBuf,
    pub verilog: PathBuf,
    liberty_pattern: String,
    pub model_library: PathBuf,
    pub osdi: Vec<PathBuf>,
    pub sections: BTreeMap<String, String>,
    /// extra libraries (sg13g2 antenna diodes)
    pub extra_models: Vec<(PathBuf, BTreeMap<String, String>)>,
    pub power_ports: Vec<String>,
    pub ground_ports: Vec<String>,
    pub header: HeaderFile,
    /// every PVT with a shipped Liberty, None where the kit file has no `[corners]`
    pub shipped_corners: Option<Vec<String>>,
    pub sample_corners: Vec<String>,
    /// characterised and audited, no library
    pub left_out_corners: Vec<String>,
    pub sample_cells: Vec<String>,
    pub audit_bounds: ClassBounds,
    pub devices: Devices,
}

/// `$NAME` and `${NAME}`
pub fn expand_env(text: &str, file: &Path) -> Result<String, KitError> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or_else(|| KitError::Format {
                file: file.to_path_buf(),
                message: format!("unclosed ${{ in `{text}`"),
            })?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        if name.is_empty() {
            return Err(KitError::Format { file: file.to_path_buf(), message: format!("bare $ in `{text}`") });
        }
        let value = std::env::var(name).map_err(|_| KitError::Format {
            file: file.to_path_buf(),
            message: format!("`{text}` needs the environment variable {name}, which is not set"),
        })?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}

impl Kit {
    /// `kits/NAME.toml` below the root
    pub fn by_name(root: &Path, name: &str) -> Result<Kit, KitError> {
        let file = root.join("kits").join(format!("{name}.toml"));
        if !file.exists() {
            return Err(KitError::Unknown { name: name.to_string(), file });
        }
        Kit::load(&file)
    }

    pub fn load(file: &Path) -> Result<Kit, KitError> {
        let text = std::fs::read_to_string(file)
            .map_err(|source| KitError::Read { file: file.to_path_buf(), source })?;
        let raw: KitFile = toml::from_str(&text).map_err(|err| KitError::Format {
            file: file.to_path_buf(),
            message: err.to_string().trim_end().replace('\n', " "),
        })?;
        let path = |value: &str| -> Result<PathBuf, KitError> { Ok(PathBuf::from(expand_env(value, file)?)) };
        let osdi = raw.models.osdi.iter().map(|p| path(p)).collect::<Result<Vec<_>, _>>()?;
        if raw.models.sections.is_empty() {
            return Err(KitError::Format { file: file.to_path_buf(), message: "models.sections is empty".into() });
        }
        let bounds = raw.audit.bound_pct;
        for (class, value) in [("combinational", bounds.combinational), ("three_state", bounds.three_state), ("sequential", bounds.sequential)] {
            if !(value > 0.0 && value <= 100.0) {
                return Err(KitError::Format {
                    file: file.to_path_buf(),
                    message: format!("audit.bound_pct.{class} is {value}, outside 0 to 100 %"),
                });
            }
        }
        let mut extra_models = Vec::new();
        for extra in &raw.models.extra {
            extra_models.push((path(&extra.library)?, extra.sections.clone()));
        }
        let liberty_pattern = expand_env(&raw.liberty, file)?;
        if let Some(corners) = &raw.corners {
            check_corners(file, &liberty_pattern, &corners.shipped, &raw.sample)?;
        }
        Ok(Kit {
            name: raw.name,
            file: file.to_path_buf(),
            signoff_kit: raw.signoff_kit,
            cell_prefix: raw.cell_prefix,
            library_prefix: raw.library_prefix,
            netlist: path(&raw.netlist)?,
            lef: path(&raw.lef)?,
            verilog: path(&raw.verilog)?,
            liberty_pattern,
            model_library: path(&raw.models.library)?,
            osdi,
            sections: raw.models.sections,
            extra_models,
            power_ports: raw.supplies.power,
            ground_ports: raw.supplies.ground,
            header: raw.header,
            shipped_corners: raw.corners.map(|corners| corners.shipped),
            sample_corners: raw.sample.corners,
            left_out_corners: raw.sample.left_out,
            sample_cells: raw.sample.cells,
            audit_bounds: bounds,
            devices: raw.devices,
        })
    }

    /// Every file the kit names must exist before any run starts.
    pub fn check_files(&self) -> Result<(), KitError> {
        let mut wanted: Vec<(&str, &Path)> = vec![
            ("netlist", &self.netlist),
            ("LEF", &self.lef),
            ("model library", &self.model_library),
        ];
        for osdi in &self.osdi {
            wanted.push(("OSDI model", osdi));
        }
        for (library, _) in &self.extra_models {
            wanted.push(("model library", library));
        }
        for (what, path) in wanted {
            if !path.is_file() {
                return Err(KitError::Missing { file: self.file.clone(), what: what.into(), path: path.to_path_buf() });
            }
        }
        Ok(())
    }

    /// `--corner` names, else the sample corners
    pub fn corners(&self, asked: &[String]) -> Result<Vec<String>, KitError> {
        if asked.is_empty() {
            return Ok(self.sample_corners.clone());
        }
        for name in asked {
            self.check_corner(name)?;
        }
        Ok(asked.to_vec())
    }

    /// every corner of `[corners] shipped`
    pub fn shipped(&self) -> Result<Vec<String>, KitError> {
        self.shipped_corners.clone().ok_or_else(|| KitError::Format {
            file: self.file.clone(),
            message: "no [corners] table, so the kit file lists no shipped corners".into(),
        })
    }

    /// A name outside `[corners] shipped` is refused before anything runs. A kit file without
    /// the table leaves the check to the shipped Liberty and its header.
    pub fn check_corner(&self, name: &str) -> Result<(), KitError> {
        let Some(shipped) = &self.shipped_corners else { return Ok(()) };
        if shipped.iter().any(|corner| corner == name) {
            return Ok(());
        }
        let file = self.liberty(name);
        let found = if file.is_file() {
            format!("{} exists but sets no corner of its own", file.display())
        } else {
            format!("no shipped Liberty {}", file.display())
        };
        Err(KitError::Format {
            file: self.file.clone(),
            message: format!("corner `{name}` is not one that kit {} ships ({found}; shipped: {})", self.name, shipped.join(", ")),
        })
    }

    pub fn writes_library(&self, corner: &str) -> bool {
        !self.left_out_corners.iter().any(|name| name == corner)
    }

    pub fn liberty(&self, corner: &str) -> PathBuf {
        PathBuf::from(self.liberty_pattern.replace("{corner}", corner))
    }

    /// `nand3_1`, a full name passes through
    pub fn cell_name(&self, short: &str) -> String {
        if short.starts_with(&self.cell_prefix) {
            short.to_string()
        } else {
            format!("{}{}", self.cell_prefix, short)
        }
    }

    pub fn short_name<'a>(&self, cell: &'a str) -> &'a str {
        cell.strip_prefix(self.cell_prefix.as_str()).unwrap_or(cell)
    }

    /// main section, then extra libraries
    pub fn model_lines(&self, corner: &str) -> Result<Vec<String>, KitError> {
        let key = corner.split('_').next().unwrap_or(corner);
        let mut lines = models::section_lines(&self.model_library, self.section(corner)?).map_err(|e| KitError::Other(e.to_string()))?;
        for (library, sections) in &self.extra_models {
            let section = sections.get(key).ok_or_else(|| KitError::Format {
                file: self.file.clone(),
                message: format!("corner `{corner}`: {} has no section for `{key}`", library.display()),
            })?;
            lines.extend(models::section_lines(library, section).map_err(|e| KitError::Other(e.to_string()))?);
        }
        Ok(lines)
    }

    /// `tt_025C_1v80` or `typ_1p20V_25C`
    pub fn section(&self, corner: &str) -> Result<&str, KitError> {
        let key = corner.split('_').next().unwrap_or(corner);
        self.sections.get(key).map(String::as_str).ok_or_else(|| KitError::Format {
            file: self.file.clone(),
            message: format!(
                "corner `{corner}`: no model section for `{key}` (known: {})",
                self.sections.keys().cloned().collect::<Vec<_>>().join(", ")
            ),
        })
    }
}

/// Each shipped corner once, with its file, and the sample among them.
fn check_corners(file: &Path, liberty_pattern: &str, shipped: &[String], sample: &SampleFile) -> Result<(), KitError> {
    let fail = |message: String| KitError::Format { file: file.to_path_buf(), message };
    if shipped.is_empty() {
        return Err(fail("corners.shipped is empty".into()));
    }
    for (index, name) in shipped.iter().enumerate() {
        if shipped[..index].contains(name) {
            return Err(fail(format!("corners.shipped lists `{name}` twice")));
        }
    }
    let missing: Vec<String> = shipped
        .iter()
        .map(|name| PathBuf::from(liberty_pattern.replace("{corner}", name)))
        .filter(|path| !path.is_file())
        .map(|path| path.display().to_string())
        .collect();
    if !missing.is_empty() {
        return Err(fail(format!("{} shipped corners have no shipped Liberty: {}", missing.len(), missing.join(", "))));
    }
    for (key, names) in [("sample.corners", &sample.corners), ("sample.left_out", &sample.left_out)] {
        let outside: Vec<&str> = names.iter().filter(|name| !shipped.contains(name)).map(String::as_str).collect();
        if !outside.is_empty() {
            return Err(fail(format!("{key} names corners that corners.shipped does not list: {}", outside.join(", "))));
        }
    }
    Ok(())
}

/// From ACLEAK_ROOT, the working folder or the build's source.
pub fn project_root() -> PathBuf {
    if let Ok(root) = std::env::var("ACLEAK_ROOT") {
        return PathBuf::from(root);
    }
    let cwd = std::env::current_dir().unwrap_or_else(|_| PathBuf::from("."));
    if cwd.join("kits").is_dir() {
        return cwd;
    }
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}
