use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use super::split::Split;
use super::stored::StoredResult;
use crate::kit::corner::{Corner, Supply};

/// The accepted operating point of one state.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StateResult {
    pub index: usize,
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    /// DC power delivered by every source of the cell, in watts
    pub power: f64,
    /// the same state at ten times the gmin
    pub power_check: f64,
    pub gmin: f64,
    /// branch current of each source, positive into the cell, in amperes
    pub currents: BTreeMap<String, f64>,
    pub current_sum: f64,
    pub outputs: BTreeMap<String, f64>,
    /// internal nets of a flip-flop at the accepted point
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub nodes: BTreeMap<String, f64>,
    /// voltage of each three-state output that floats in this state
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub floating: BTreeMap<String, f64>,
    /// the same state with the three-state outputs held at 0 V and at vdd
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub held: Vec<HeldState>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub split: Option<Split>,
}

/// A state read on a copy of the cell whose three-state outputs a source holds at one rail.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct HeldState {
    pub rail: f64,
    /// DC power of every source of the copy, the holding sources among them
    pub power: f64,
    pub power_check: f64,
    /// positive into the cell; an output's entry is the current its holding source pushes in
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
    /// true when every side state kept the output static
    pub static_output: bool,
    pub sides: Vec<SideCapacitance>,
    pub rise_mean: f64,
    pub fall_mean: f64,
    /// the larger of the two means, in farads
    pub capacitance: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FunctionResult {
    pub output: String,
    pub shipped: String,
    pub measured: String,
    pub agrees: bool,
}

/// A three-state output: where it floats, against the shipped `three_state`, and its capacitance with the driver off.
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
    /// pins whose levels make the states: the input pins, or a bus holder's own pin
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
    /// why the states carry no split (a device the split does not know)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub split_missing: Option<String>,
    /// a bus holder's pin, written `inout` with `driver_type : bus_hold`; its capacitance is
    /// under `capacitance` and its level under each state's `inputs`
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub bus_hold: Option<String>,
    /// digest of the inputs the cell was simulated from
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

/// What a worker writes, and what the main process merges.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct WorkerOutput {
    /// run and worker of the job, so that a result is never taken for another job's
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
    /// set when the group as a whole could not be simulated (ngspice exited or an `.op` failed for all)
    pub group_error: Option<String>,
    /// how the worker's inputs differed from the job's fingerprint; it simulated nothing
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub inputs_differ: Vec<String>,
    #[serde(default)]
    pub seconds: PhaseSeconds,
    /// peak resident memory of the worker process, in kB (VmHWM)
    #[serde(default)]
    pub peak_kb: u64,
}

/// Wall time of a worker's phases, in seconds.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct PhaseSeconds {
    /// deck render and load, the models among it
    pub load: f64,
    /// combinational and stored states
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
impl CellResult {
    /// A result with a name and a supply and nothing else, for unit tests.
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
