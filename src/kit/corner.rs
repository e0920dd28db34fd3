use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use super::{Kit, KitError};
use crate::liberty::view::{CellView, Header};
use crate::spice::netlist::Subckt;

/// A corner as a shipped Liberty header defines it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub library: String,
    pub liberty: PathBuf,
    pub section: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
    pub leakage_unit: String,
    pub leakage_unit_watts: f64,
    pub capacitance_unit: String,
    pub capacitance_unit_farads: f64,
    pub voltage_map: Vec<(String, f64)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum SupplyRole {
    Power,
    Ground,
    Nwell,
    Pwell,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Supply {
    pub port: String,
    pub role: SupplyRole,
    pub voltage: f64,
}

/// Supply and well pins of one cell at a corner, and whether they came from `pg_pin`.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Supplies {
    pub pins: Vec<Supply>,
    pub from_pg_pin: bool,
}

impl Supplies {
    pub fn primary_power(&self) -> Option<&Supply> {
        self.pins.iter().find(|pin| pin.role == SupplyRole::Power)
    }
}

impl Corner {
    pub fn from_header(kit: &Kit, liberty: PathBuf, header: &Header) -> Result<Corner, KitError> {
        let fail = |message: String| KitError::Format { file: liberty.clone(), message };
        let name = header
            .name
            .strip_prefix(&kit.library_prefix)
            .ok_or_else(|| fail(format!("library `{}` does not start with `{}`", header.name, kit.library_prefix)))?
            .to_string();
        let conditions = match &header.default_operating_conditions {
            Some(wanted) => header
                .operating_conditions
                .iter()
                .find(|oc| &oc.name == wanted)
                .ok_or_else(|| fail(format!("default_operating_conditions `{wanted}` is not defined")))?,
            None => match header.operating_conditions.as_slice() {
                [only] => only,
                [] => return Err(fail("no operating_conditions".into())),
                _ => return Err(fail("several operating_conditions and no default_operating_conditions".into())),
            },
        };
        Ok(Corner {
            section: kit.section(&name)?.to_string(),
            name,
            library: header.name.clone(),
            liberty,
            process: conditions.process.unwrap_or(1.0),
            temperature: conditions.temperature,
            voltage: conditions.voltage,
            leakage_unit: header.leakage_power_unit.text.clone(),
            leakage_unit_watts: header.leakage_power_unit.watts,
            capacitance_unit: header.capacitive_load_unit.text.clone(),
            capacitance_unit_farads: header.capacitive_load_unit.farads,
            voltage_map: header.voltage_map.clone(),
        })
    }

    /// Supplies from `pg_pin` and `voltage_map`, or from the subcircuit ports the kit names.
    pub fn supplies(&self, kit: &Kit, cell: &CellView, subckt: &Subckt) -> Result<Supplies, KitError> {
        let fail = |message: String| KitError::Other(format!("{}: cell {}: {message}", self.liberty.display(), cell.name));
        let mut pins = Vec::new();
        let from_pg_pin = !cell.pg_pins.is_empty();
        if from_pg_pin {
            for pg in &cell.pg_pins {
                let role = match pg.pg_type.as_str() {
                    "primary_power" | "backup_power" => SupplyRole::Power,
                    "primary_ground" | "backup_ground" => SupplyRole::Ground,
                    "nwell" | "deepnwell" => SupplyRole::Nwell,
                    "pwell" | "deeppwell" => SupplyRole::Pwell,
                    other => return Err(fail(format!("pg_pin {} has pg_type `{other}`", pg.name))),
                };
                let voltage_name = pg.voltage_name.as_deref().unwrap_or(&pg.name);
                let voltage = self
                    .voltage_map
                    .iter()
                    .find(|(name, _)| name == voltage_name)
                    .map(|(_, value)| *value)
                    .ok_or_else(|| fail(format!("pg_pin {}: voltage_name `{voltage_name}` is not in voltage_map", pg.name)))?;
                pins.push(Supply { port: pg.name.clone(), role, voltage });
            }
        } else {
            for port in &kit.power_ports {
                pins.push(Supply { port: port.clone(), role: SupplyRole::Power, voltage: self.voltage });
            }
            for port in &kit.ground_ports {
                pins.push(Supply { port: port.clone(), role: SupplyRole::Ground, voltage: 0.0 });
            }
            if pins.is_empty() {
                return Err(fail("no pg_pin, and the kit file names no supply ports".into()));
            }
        }
        for pin in &pins {
            if !subckt.ports.contains(&pin.port) {
                return Err(fail(format!("supply {} is not a port of subcircuit {}", pin.port, subckt.name)));
            }
        }
        if !pins.iter().any(|pin| pin.role == SupplyRole::Power) {
            return Err(fail("no power pin".into()));
        }
        Ok(Supplies { pins, from_pg_pin })
    }
}
