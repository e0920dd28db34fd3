use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use super::stored::StoredJob;
use crate::kit::corner::{Corner, Supply};
use crate::kit::Devices;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OutputJob {
    pub name: String,
    pub function: String,
    /// shipped `three_state`, true where the output is disabled
    #[serde(default)]
    pub three_state: Option<String>,
}

/// What a worker needs of one cell, prepared by the main process.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellJob {
    pub name: String,
    pub subckt: String,
    /// kit subcircuits that `subckt` instantiates, each before its first user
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
    /// a bus holder's pin, left to the cell's own keeper
    #[serde(default)]
    pub bus_hold: Option<String>,
}

impl CellJob {
    /// Pins whose levels make the states: the inputs, or a bus holder's pin.
    pub fn state_pins(&self) -> Vec<String> {
        self.inputs.iter().chain(&self.bus_hold).cloned().collect()
    }
}

/// One worker's share of a corner.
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
    /// set where the cards switch gate current off, with the switches that do it
    #[serde(default)]
    pub gate_off: Option<String>,
    /// tunnelling and GIDL switches of each MOS card as the card text sets them, by model name
    #[serde(default)]
    pub switches: Vec<(String, Vec<(String, f64)>)>,
}

#[cfg(test)]
impl CellJob {
    /// A cell with a name and a supply and nothing else, for unit tests.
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
