use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use super::{Kit, KitError, PvtName};
use crate::liberty::view::{CellView, Header, OperatingConditions};
use crate::spice::netlist::Subckt;

/// from a shipped Liberty header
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

/// supply pins, from `pg_pin` or not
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
        check_header(kit, header, conditions).map_err(fail)?;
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

    /// from `pg_pin` and `voltage_map`, else the kit's ports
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

// header agreement

const VOLTAGE_TOLERANCE: f64 = 1e-3;
const TEMPERATURE_TOLERANCE: f64 = 0.1;

/// A slip in one place of a header (operating_conditions voltage 12 for 1.2) would be simulated as
/// written, so every place that states the corner must agree first.
pub fn check_header(kit: &Kit, header: &Header, conditions: &OperatingConditions) -> Result<(), String> {
    let (label, name) = match kit.header.pvt_name {
        PvtName::Library => ("library name", header.name.as_str()),
        PvtName::OperatingConditions => ("operating_conditions name", conditions.name.as_str()),
    };
    let pvt = name_pvt(name).map_err(|message| format!("{label} `{name}`: {message}"))?;

    let mut voltages = vec![(format!("operating_conditions `{}` voltage", conditions.name), conditions.voltage)];
    if let Some(value) = header.nom_voltage {
        voltages.push(("nom_voltage".to_string(), value));
    }
    if !header.voltage_map.is_empty() {
        let rail = &kit.header.power_rail;
        let (_, value) = header
            .voltage_map
            .iter()
            .find(|(name, _)| name == rail)
            .ok_or_else(|| format!("voltage_map has no entry for the power rail {rail}"))?;
        voltages.push((format!("voltage_map {rail}"), *value));
    }
    if let Some((text, value)) = &pvt.voltage {
        voltages.push((format!("{label} `{text}`"), *value));
    }

    let mut temperatures = vec![(format!("operating_conditions `{}` temperature", conditions.name), conditions.temperature)];
    if let Some(value) = header.nom_temperature {
        temperatures.push(("nom_temperature".to_string(), value));
    }
    if let Some((text, value)) = &pvt.temperature {
        temperatures.push((format!("{label} `{text}`"), *value));
    }

    agree("supply voltage", "V", &voltages, VOLTAGE_TOLERANCE)?;
    agree("temperature", "C", &temperatures, TEMPERATURE_TOLERANCE)
}

fn agree(what: &str, unit: &str, sources: &[(String, f64)], tolerance: f64) -> Result<(), String> {
    let listed = || {
        sources
            .iter()
            .map(|(source, value)| format!("{source} {value} {unit}"))
            .collect::<Vec<_>>()
            .join(", ")
    };
    if sources.len() < 2 {
        return Err(format!("the header states the {what} in one place only ({}), and two must agree", listed()));
    }
    let least = sources.iter().map(|(_, value)| *value).fold(f64::INFINITY, f64::min);
    let greatest = sources.iter().map(|(_, value)| *value).fold(f64::NEG_INFINITY, f64::max);

    // slack for 1.2009 against 1.2
    if greatest - least > tolerance * (1.0 + 1e-9) {
        return Err(format!("the header disagrees with itself on the {what} by more than {tolerance} {unit}: {}", listed()));
    }
    Ok(())
}

/// `1v80`, `1p20V` or `0P7V`, and `025C`, `n40C` or `m40C`
#[derive(Debug, Default, PartialEq)]
pub struct NamePvt {
    pub voltage: Option<(String, f64)>,
    pub temperature: Option<(String, f64)>,
}

pub fn name_pvt(name: &str) -> Result<NamePvt, String> {
    let mut pvt = NamePvt::default();
    for token in name.split('_') {
        if let Some(value) = voltage_token(token) {
            if let Some((first, _)) = &pvt.voltage {
                return Err(format!("two voltages, `{first}` and `{token}`"));
            }
            pvt.voltage = Some((token.to_string(), value));
        } else if let Some(value) = temperature_token(token) {
            if let Some((first, _)) = &pvt.temperature {
                return Err(format!("two temperatures, `{first}` and `{token}`"));
            }
            pvt.temperature = Some((token.to_string(), value));
        }
    }
    Ok(pvt)
}

fn voltage_token(token: &str) -> Option<f64> {
    let (whole, rest) = token.split_once(['v', 'V', 'p', 'P'])?;
    let fraction = rest.strip_suffix(['v', 'V']).unwrap_or(rest);
    let digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
    if !digits(whole) || !digits(fraction) {
        return None;
    }
    format!("{whole}.{fraction}").parse().ok()
}

fn temperature_token(token: &str) -> Option<f64> {
    let body = token.strip_suffix('C')?;
    let (sign, digits) = match body.strip_prefix(['n', 'm', '-']) {
        Some(rest) => (-1.0, rest),
        None => (1.0, body),
    };
    if digits.is_empty() || !digits.bytes().all(|byte| byte.is_ascii_digit()) {
        return None;
    }
    digits.parse::<f64>().ok().map(|value| sign * value)
}

#[cfg(test)]
mod tests {
    use super::name_pvt;

    fn pvt(name: &str) -> (Option<f64>, Option<f64>) {
        let found = name_pvt(name).unwrap();
        (found.voltage.map(|(_, value)| value), found.temperature.map(|(_, value)| value))
    }

    #[test]
    fn voltage_and_temperature_of_each_naming() {
        assert_eq!(pvt("sky130_fd_sc_hd__tt_025C_1v80"), (Some(1.8), Some(25.0)));
        assert_eq!(pvt("sky130_fd_sc_hd__ss_n40C_1v28"), (Some(1.28), Some(-40.0)));
        assert_eq!(pvt("sg13g2_stdcell_fast_1p65V_m40C"), (Some(1.65), Some(-40.0)));
        assert_eq!(pvt("sg13g2_stdcell_slow_1p08V_125C"), (Some(1.08), Some(125.0)));
        assert_eq!(pvt("PVT_0P7V_25C"), (Some(0.7), Some(25.0)));
        assert_eq!(pvt("sg13g2_stdcell_typ"), (None, None));
    }

    #[test]
    fn two_voltages_in_a_name_are_refused() {
        let error = name_pvt("sg13g2_io_typ_1p2V_3p3V_25C").unwrap_err();
        assert!(error.contains("`1p2V` and `3p3V`"), "{error}");
    }
}
