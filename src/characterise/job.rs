use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::stored::StoredJob;
use crate::kit::corner::{Corner, Supply};
use crate::kit::Devices;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OutputJob {
    pub name: String,
    pub function: String,
    /// expression true when disabled
    #[serde(default)]
    pub three_state: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellJob {
    pub name: String,
    pub subckt: String,
    /// each before its first user
    #[serde(default)]
    pub used_subckts: Vec<String>,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputJob>,
    pub supplies: Vec<Supply>,
    pub supplies_from_pg_pin: bool,
    pub vdd: f64,
    pub area: f64,
    #[serde(default)]
    pub stored: Option<StoredJob>,
    /// left to the cell's keeper
    #[serde(default)]
    pub bus_hold: Option<String>,
}

impl CellJob {
    /// inputs or bus holder pin
    pub fn state_pins(&self) -> Vec<String> {
        self.inputs.iter().chain(&self.bus_hold).cloned().collect()
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub kit: String,
    pub corner: Corner,
    pub worker: usize,
    pub run_dir: PathBuf,
    pub template: String,
    pub model_lines: Vec<String>,
    pub osdi: Vec<PathBuf>,
    pub cells: Vec<CellJob>,
    #[serde(default)]
    pub devices: Option<Devices>,
    /// switches turning gate current off
    #[serde(default)]
    pub gate_off: Option<String>,
    /// switches by model name
    #[serde(default)]
    pub switches: Vec<(String, Vec<(String, f64)>)>,
    /// named again in the result
    #[serde(default)]
    pub run: String,
    #[serde(default)]
    pub fingerprint: Fingerprint,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct InputFile {
    pub what: String,
    pub path: PathBuf,
    pub hash: String,
}

/// Every input file by hash, the ngspice acleak was built against and acleak's own commit.
#[derive(Debug, Clone, Default, PartialEq, Eq, Serialize, Deserialize)]
pub struct Fingerprint {
    pub files: Vec<InputFile>,
    pub ngspice: String,
    pub commit: String,
}

/// through nested `.include` and `.lib`
const MAX_MODEL_FILES: usize = 2000;

impl Fingerprint {
    /// model files included
    pub fn of(named: &[(&str, &Path)], model_lines: &[String]) -> Result<Fingerprint, String> {
        let mut files = Vec::new();
        for (what, path) in named {
            files.push(InputFile { what: what.to_string(), path: path.to_path_buf(), hash: hash_file(path)? });
        }

        // model cards, each once
        let mut queue: Vec<PathBuf> = model_lines.iter().filter_map(|line| included(line, Path::new("/"))).collect();
        let mut seen: Vec<PathBuf> = Vec::new();
        while let Some(path) = queue.first().cloned() {
            queue.remove(0);
            if seen.contains(&path) {
                continue;
            }
            if seen.len() == MAX_MODEL_FILES {
                return Err(format!("the model lines include more than {MAX_MODEL_FILES} files"));
            }
            let bytes = std::fs::read(&path).map_err(|err| format!("model card {}: {err}", path.display()))?;
            let folder = path.parent().unwrap_or(Path::new("/")).to_path_buf();
            let text = String::from_utf8_lossy(&bytes);
            queue.extend(text.lines().filter_map(|line| included(line, &folder)));
            files.push(InputFile { what: "model card".into(), path: path.clone(), hash: hash_bytes(&bytes) });
            seen.push(path);
        }
        Ok(Fingerprint { files, ngspice: NGSPICE.to_string(), commit: COMMIT.to_string() })
    }

    /// The paths are left out, so that equal files in another tree or on another machine give the
    /// same digest.
    pub fn digest(&self) -> String {
        let mut text = format!("ngspice {}\ncommit {}\n", self.ngspice, self.commit);
        for file in &self.files {
            text.push_str(&format!("{} {}\n", file.what, file.hash));
        }
        hash_bytes(text.as_bytes())
    }

    /// re-read from the same paths
    pub fn differences_here(&self) -> Vec<String> {
        let mut differences = Vec::new();
        if self.ngspice != NGSPICE {
            differences.push(format!("ngspice {} here, {} in the job", NGSPICE, self.ngspice));
        }
        if self.commit != COMMIT {
            differences.push(format!("acleak commit {} here, {} in the job", COMMIT, self.commit));
        }
        for file in &self.files {
            match hash_file(&file.path) {
                Ok(hash) if hash == file.hash => {}
                Ok(_) => differences.push(format!("{} {} has changed since the job was written", file.what, file.path.display())),
                Err(err) => differences.push(err),
            }
        }
        differences
    }
}

/// set by the build script
pub const NGSPICE: &str = env!("ACLEAK_NGSPICE_VERSION");
pub const COMMIT: &str = env!("ACLEAK_COMMIT");

/// relative to `folder`
fn included(line: &str, folder: &Path) -> Option<PathBuf> {
    let line = line.trim();
    let lower = line.to_ascii_lowercase();
    let words: Vec<&str> = line.split_whitespace().collect();
    // `.lib NAME` opens a section, `.lib FILE NAME` reads one
    let reads = lower.starts_with(".inc") || (lower.starts_with(".lib ") && words.len() >= 3);
    if !reads || words.len() < 2 {
        return None;
    }
    let name = words[1].trim_matches(|c| c == '"' || c == '\'');
    let path = Path::new(name);
    Some(if path.is_absolute() { path.to_path_buf() } else { folder.join(path) })
}

fn hash_file(path: &Path) -> Result<String, String> {
    let bytes = std::fs::read(path).map_err(|err| format!("{}: {err}", path.display()))?;
    Ok(hash_bytes(&bytes))
}

/// Two lanes with different offsets. Not a defence against a forged file, but stable across
/// machines and Rust releases, which the standard hasher is not.
pub fn hash_bytes(bytes: &[u8]) -> String {
    const PRIME: u64 = 0x0000_0100_0000_01b3;
    let mut lanes = [0xcbf2_9ce4_8422_2325_u64, 0x6c62_272e_07bb_0142_u64];
    for (index, byte) in bytes.iter().enumerate() {
        let lane = &mut lanes[index & 1];
        *lane ^= u64::from(*byte);
        *lane = lane.wrapping_mul(PRIME);
    }
    format!("{:016x}{:016x}{:08x}", lanes[0], lanes[1], bytes.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_changed_byte_changes_the_hash_in_either_lane() {
        let text = b"* card\n.model nch nmos level=54 toxe=4.1e-9\n".to_vec();
        for at in [10, 11] {
            let mut changed = text.clone();
            changed[at] ^= 1;
            assert_ne!(hash_bytes(&changed), hash_bytes(&text));
        }
        assert_eq!(hash_bytes(&text), hash_bytes(&text.clone()));
        assert_ne!(hash_bytes(b""), hash_bytes(b"\0"));
    }

    #[test]
    fn nested_model_files_are_hashed_and_a_change_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let top = folder.path().join("top.lib");
        let inner = folder.path().join("inner.spice");
        std::fs::write(&inner, ".model nch nmos level=54\n").unwrap();
        std::fs::write(&top, ".lib tt\n.include inner.spice\n.endl tt\n").unwrap();
        let lines = vec![format!(".lib \"{}\" tt", top.display())];
        let print = Fingerprint::of(&[], &lines).unwrap();
        let paths: Vec<&Path> = print.files.iter().map(|f| f.path.as_path()).collect();
        assert_eq!(paths, [top.as_path(), inner.as_path()]);
        assert!(print.differences_here().is_empty());

        std::fs::write(&inner, ".model nch nmos level=54 toxe=4e-9\n").unwrap();
        let differences = print.differences_here();
        assert_eq!(differences.len(), 1, "{differences:?}");
        assert!(differences[0].contains("inner.spice has changed"), "{differences:?}");
        assert_ne!(Fingerprint::of(&[], &lines).unwrap().digest(), print.digest());

        std::fs::remove_file(&inner).unwrap();
        assert!(Fingerprint::of(&[], &lines).unwrap_err().contains("inner.spice"));
    }
}

#[cfg(test)]
impl CellJob {
    /// for unit tests
    pub fn bare(name: &str, vdd: f64) -> CellJob {
        CellJob {
            name: name.into(),
            subckt: String::new(),
            used_subckts: Vec::new(),
            ports: Vec::new(),
            inputs: Vec::new(),
            outputs: Vec::new(),
            supplies: Vec::new(),
            supplies_from_pg_pin: false,
            vdd,
            area: 1.0,
            stored: None,
            bus_hold: None,
        }
    }
}
