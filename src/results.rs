// Typed results of a run

pub mod split;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::kit::corner::{Corner, Supply};
use crate::kit::Kit;
use crate::liberty::sequential::Sequential;
use crate::liberty::view::{FfView, LatchView};
use split::Split;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StateResult {
    pub index: usize,
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    /// in watts, every source summed
    pub power: f64,
    /// at ten times the gmin
    pub power_check: f64,
    pub gmin: f64,
    /// amperes, positive into the cell
    pub currents: BTreeMap<String, f64>,
    pub current_sum: f64,
    pub outputs: BTreeMap<String, f64>,
    /// internal nets of a flip-flop
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub nodes: BTreeMap<String, f64>,
    /// floating outputs, in volts
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub floating: BTreeMap<String, f64>,
    /// outputs held at each rail
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub held: Vec<HeldState>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub split: Option<Split>,
}

/// A state on a copy whose three-state outputs are held at one rail.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct HeldState {
    pub rail: f64,
    /// every source, holders included
    pub power: f64,
    pub power_check: f64,
    /// holder current for outputs
    pub currents: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SideCapacitance {
    pub side: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    /// static in every side state
    pub static_output: bool,
    pub sides: Vec<SideCapacitance>,
    pub rise_mean: f64,
    pub fall_mean: f64,
    /// larger mean, in farads
    pub capacitance: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FunctionResult {
    pub output: String,
    pub shipped: String,
    pub measured: String,
    pub agrees: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ThreeStateResult {
    pub output: String,
    pub shipped: String,
    pub measured: String,
    pub agrees: bool,
    pub capacitance: PinCapacitance,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub area: f64,
    pub vdd: f64,
    /// inputs or bus holder pin
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub supplies: Vec<Supply>,
    pub supplies_from_pg_pin: bool,
    pub states: Vec<StateResult>,
    pub capacitance: Vec<PinCapacitance>,
    pub functions: Vec<FunctionResult>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub three_state: Vec<ThreeStateResult>,
    pub log: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stored: Option<StoredResult>,
    /// why no split
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub split_missing: Option<String>,
    /// bus holder pin, written `inout` with `driver_type : bus_hold`
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub bus_hold: Option<String>,
    /// digest of the simulated inputs
    #[serde(default)]
    pub fingerprint: String,
}

impl CellResult {
    pub fn mean_power(&self) -> f64 {
        self.states.iter().map(|s| s.power).sum::<f64>() / self.states.len().max(1) as f64
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellFailure {
    pub cell: String,
    pub reason: String,
    pub log: String,
    #[serde(default)]
    pub fingerprint: String,
}

/// stored as `TREE/results/KIT/CORNER.json`
#[derive(Serialize, Deserialize)]
pub struct CornerResults {
    pub kit: String,
    pub corner: Corner,
    pub model_loads: usize,
    pub workers: usize,
    pub cells: Vec<CellResult>,
    pub failures: Vec<CellFailure>,
    /// digest of the publishing run
    #[serde(default)]
    pub fingerprint: String,
}

// output tree

pub fn liberty_path(tree: &Path, kit: &str, corner: &str) -> PathBuf {
    tree.join("lib").join(kit).join(corner).join(format!("acleak_{kit}_{corner}.lib"))
}

pub fn results_path(tree: &Path, kit: &str, corner: &str) -> PathBuf {
    tree.join("results").join(kit).join(format!("{corner}.json"))
}

pub fn report_path(tree: &Path, kit: &str, corner: &str) -> PathBuf {
    tree.join("report").join(kit).join(corner)
}

/// Kept beside the report where a corner publishes no library, for the benches.
pub fn unpublished_liberty_path(tree: &Path, kit: &str, corner: &str) -> PathBuf {
    report_path(tree, kit, corner).join(format!("acleak_{kit}_{corner}.lib"))
}

/// The unpublished library where the kit writes none at the corner.
pub fn acleak_liberty(root: &Path, kit: &Kit, corner: &str) -> Result<PathBuf> {
    let tree = root.join("build");
    let file = if kit.writes_library(corner) {
        liberty_path(&tree, &kit.name, corner)
    } else {
        unpublished_liberty_path(&tree, &kit.name, corner)
    };
    if !file.is_file() {
        bail!("{}: no such file (acleak's Liberty; run `acleak characterise --kit {} --corner {corner}` first)", file.display(), kit.name);
    }
    Ok(file)
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct WorkerOutput {
    /// so a result is never taken for another job's
    #[serde(default)]
    pub run: String,
    pub kit: String,
    pub corner: Corner,
    pub worker: usize,
    #[serde(default)]
    pub fingerprint: String,
    pub model_loads: usize,
    pub cells: Vec<CellResult>,
    pub failures: Vec<CellFailure>,
    /// ngspice exited or every `.op` failed
    pub group_error: Option<String>,
    /// set when nothing was simulated
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub inputs_differ: Vec<String>,
    #[serde(default)]
    pub seconds: PhaseSeconds,
    /// in kB (VmHWM)
    #[serde(default)]
    pub peak_kb: u64,
}

// flip-flops and latches

/// Results carry the group under its own name, so those of a flop read as before latches were taken.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum StorageGroup {
    Ff(FfView),
    Latch(LatchView),
}

impl StorageGroup {
    pub fn variables(&self) -> &(String, String) {
        match self {
            StorageGroup::Ff(ff) => &ff.outputs,
            StorageGroup::Latch(latch) => &latch.outputs,
        }
    }

    pub fn kind(&self) -> &'static str {
        match self {
            StorageGroup::Ff(_) => "ff",
            StorageGroup::Latch(_) => "latch",
        }
    }

    pub fn is_latch(&self) -> bool {
        matches!(self, StorageGroup::Latch(_))
    }

    pub fn model(&self) -> Result<Sequential, String> {
        match self {
            StorageGroup::Ff(ff) => Sequential::from_ff(ff),
            StorageGroup::Latch(latch) => Sequential::from_latch(latch),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StoredResult {
    #[serde(flatten)]
    pub group: StorageGroup,
    pub functions: Vec<(String, String)>,
    pub clocks: Vec<String>,
    pub unreachable: Vec<String>,
}

/// in seconds
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct PhaseSeconds {
    /// deck and models
    pub load: f64,
    /// combinational and stored
    pub states: f64,
    pub capacitance: f64,
}

impl std::ops::AddAssign for PhaseSeconds {
    fn add_assign(&mut self, other: PhaseSeconds) {
        self.load += other.load;
        self.states += other.states;
        self.capacitance += other.capacitance;
    }
}

#[cfg(test)]
impl StateResult {
    /// for unit tests
    pub fn bare(when: &str, power: f64) -> StateResult {
        StateResult {
            index: 0,
            when: when.into(),
            inputs: BTreeMap::new(),
            power,
            power_check: power,
            gmin: 1e-18,
            currents: BTreeMap::new(),
            current_sum: 0.0,
            outputs: BTreeMap::new(),
            nodes: BTreeMap::new(),
            floating: BTreeMap::new(),
            held: Vec::new(),
            split: None,
        }
    }
}

#[cfg(test)]
impl CellResult {
    /// for unit tests
    pub fn bare(name: &str, vdd: f64) -> CellResult {
        CellResult {
            cell: name.into(),
            area: 1.0,
            vdd,
            inputs: Vec::new(),
            outputs: Vec::new(),
            supplies: Vec::new(),
            supplies_from_pg_pin: false,
            states: Vec::new(),
            capacitance: Vec::new(),
            functions: Vec::new(),
            three_state: Vec::new(),
            log: String::new(),
            stored: None,
            split_missing: None,
            bus_hold: None,
            fingerprint: String::new(),
        }
    }
}
