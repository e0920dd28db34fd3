// flat run of the decoder

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Result};

use super::netlist::{Logic, Mapped};
use crate::results::split::{self, Leaf, Parts};
use crate::kit::Devices;
use crate::spice::netlist::Netlist;
use crate::spice::session::{error_lines, Session};

// own copy, ladder and acceptance
pub const LADDER: [f64; 5] = [1e-18, 1e-17, 1e-16, 1e-15, 1e-14];
pub const CHECK_FACTOR: f64 = 10.0;
pub const RAIL_SHARE: f64 = 0.10;
pub const GMIN_RELATIVE: f64 = 0.01;
pub const GMIN_ABSOLUTE_AMPS: f64 = 1e-15;
const ABSTOL: f64 = 1e-15;
const RELTOL: f64 = 1e-4;

const SUPPLY: &str = "vsupply";

pub struct Setup<'a> {
    pub header: &'a Path,
    pub netlist: &'a Path,
    pub osdi: &'a [PathBuf],
    pub vdd: f64,
    pub power_ports: &'a [String],
    pub ground_ports: &'a [String],
    /// device currents give each vector's parts
    pub devices: Option<&'a Devices>,
}

/// for each vector's parts
pub fn leaves(mapped: &Mapped, kit_cells: &Netlist, devices: &Devices) -> Result<Vec<Leaf>> {
    let mut all = Vec::new();
    for instance in &mapped.instances {
        let subckt = kit_cells
            .subckts
            .get(&instance.cell)
            .ok_or_else(|| anyhow!("{}: no subcircuit {} (instance {})", kit_cells.file.display(), instance.cell, instance.name))?;
        let path = format!("x{}", node(&instance.name)).to_ascii_lowercase();
        all.extend(split::leaves_below(kit_cells, subckt, &path, &instance.name, devices).map_err(|reason| anyhow!("instance {}: {reason}", instance.name))?);
    }
    Ok(all)
}

/// `A[0]` is `n_a_0`, `_07_` is `n__07_`
pub fn node(net: &str) -> String {
    let mut name = String::from("n_");
    for c in net.chars() {
        match c {
            '[' => name.push('_'),
            ']' => {}
            c if c.is_ascii_alphanumeric() || c == '_' => name.push(c.to_ascii_lowercase()),
            _ => name.push('_'),
        }
    }
    name
}

fn input_source(net: &str) -> String {
    format!("v{}", node(net))
}

pub fn rail_error(net: &str, expected: bool, volts: f64, vdd: f64) -> Option<String> {
    let (rail, ok) = if expected { (vdd, volts >= vdd * (1.0 - RAIL_SHARE)) } else { (0.0, volts <= vdd * RAIL_SHARE) };
    (!ok).then(|| format!("net {net} at {volts:.4} V, more than 10 % of {vdd} V from its rail {rail} V"))
}

pub fn gmin_stable(power: f64, check: f64, vdd: f64) -> bool {
    let bound = (GMIN_RELATIVE * power.abs()).max(GMIN_ABSOLUTE_AMPS * vdd);
    (check - power).abs() < bound
}

/// input sources at 0 V
pub fn deck(mapped: &Mapped, logic: &Logic, kit_cells: &Netlist, setup: &Setup, title: &str) -> Result<Vec<String>> {
    let mut lines = vec![
        format!("* {title}"),
        format!(".include \"{}\"", setup.header.display()),
        format!(".include \"{}\"", setup.netlist.display()),
        format!(".option gmin={:e} abstol={ABSTOL:e} reltol={RELTOL:e}", LADDER[0]),
        format!("{SUPPLY} vdd 0 dc {}", setup.vdd),
    ];

    // node names stay apart
    let mut nodes: BTreeMap<String, String> = BTreeMap::new();
    for net in mapped.nets() {
        if let Some(other) = nodes.insert(node(&net), net.clone()) {
            bail!("{}: nets {other} and {net} map to one SPICE node {}", mapped.file.display(), node(&net));
        }
    }
    for input in &mapped.inputs {
        lines.push(format!("{} {} 0 dc 0", input_source(input), node(input)));
    }

    for instance in &mapped.instances {
        let subckt = kit_cells
            .subckts
            .get(&instance.cell)
            .ok_or_else(|| anyhow!("{}: no subcircuit {} (instance {})", kit_cells.file.display(), instance.cell, instance.name))?;
        let view = logic.view(&instance.cell).ok_or_else(|| anyhow!("cell {} is not in the library", instance.cell))?;
        let mut ports = Vec::new();
        for port in &subckt.ports {
            if view.pin(port).is_some() {
                let net = instance
                    .pins
                    .get(port)
                    .ok_or_else(|| anyhow!("{}:{}: pin {port} of {} is not connected", mapped.file.display(), instance.line, instance.name))?;
                ports.push(node(net));
                continue;
            }
            let rail = match view.pg_pin(port) {
                Some(pg) => match pg.pg_type.as_str() {
                    "primary_power" | "nwell" => "vdd",
                    "primary_ground" | "pwell" => "0",
                    other => bail!("cell {}: pg_pin {port} of type {other} is not a single-supply rail", view.name),
                },
                None if setup.power_ports.contains(port) => "vdd",
                None if setup.ground_ports.contains(port) => "0",
                None => bail!("cell {}: subcircuit port {port} is neither a pin nor a supply", view.name),
            };
            ports.push(rail.to_string());
        }
        lines.push(format!("x{} {} {}", node(&instance.name), ports.join(" "), instance.cell));
    }
    lines.push(".end".to_string());
    Ok(lines)
}

#[derive(Debug, Clone)]
pub struct Point {
    pub watts: f64,
    pub gmin: f64,
    /// where kit devices are known
    pub parts: Option<Parts>,
}

pub struct Flat {
    session: Session,
    vdd: f64,
    inputs: Vec<String>,
    parts: Option<(crate::kit::Family, Vec<Leaf>)>,
    pub load_seconds: f64,
}

impl Flat {
    /// OSDI and deck load once
    pub fn load(lines: &[String], mapped: &Mapped, setup: &Setup, leaves: Option<Vec<Leaf>>, log: &Path) -> Result<Flat> {
        let start = Instant::now();
        let mut session = Session::start(Some(log)).map_err(|err| anyhow!("cannot start ngspice: {err}"))?;
        session.command("set num_threads=1")?;
        for osdi in setup.osdi {
            let printed = session.command(&format!("osdi {}", osdi.display()))?;
            let errors = error_lines(&printed);
            if !errors.is_empty() {
                bail!("osdi {}: {} (log {})", osdi.display(), errors.join(" | "), log.display());
            }
        }
        session
            .load_circuit(lines)
            .map_err(|err| anyhow!("the flat deck did not load: {err} (log {})", log.display()))?;
        Ok(Flat {
            session,
            vdd: setup.vdd,
            inputs: mapped.inputs.clone(),
            parts: setup.devices.zip(leaves).map(|(devices, leaves)| (devices.family, leaves)),
            load_seconds: start.elapsed().as_secs_f64(),
        })
    }

    fn op(&mut self, gmin: f64, values: &BTreeMap<String, bool>) -> Result<(f64, Option<Parts>), String> {
        let session = &mut self.session;
        session.command("destroy all").map_err(|err| err.to_string())?;
        session
            .command(&format!("option gmin={gmin:e} abstol={ABSTOL:e} reltol={RELTOL:e}"))
            .map_err(|err| err.to_string())?;
        let lines = session.command("op").map_err(|err| err.to_string())?;
        let errors = error_lines(&lines);
        if !errors.is_empty() {
            return Err(format!("op at gmin {gmin:e} failed: {}", errors.join(" | ")));
        }
        let plot = session.current_plot().map_err(|err| err.to_string())?;
        if !plot.starts_with("op") {
            return Err(format!("op at gmin {gmin:e} made no new plot (current plot {plot})"));
        }

        // nets at their logic rails
        for (net, expected) in values {
            let volts = session.scalar(&node(net)).map_err(|err| err.to_string())?;
            if let Some(reason) = rail_error(net, *expected, volts, self.vdd) {
                return Err(format!("op at gmin {gmin:e}: {reason}"));
            }
        }

        // supply and high inputs
        let supply = session.scalar(&format!("{SUPPLY}#branch")).map_err(|err| err.to_string())?;
        let mut watts = -self.vdd * supply;
        for input in &self.inputs {
            if values[input] {
                let current = session.scalar(&format!("{}#branch", input_source(input))).map_err(|err| err.to_string())?;
                watts -= self.vdd * current;
            }
        }

        // a missing device current fails
        let parts = match &self.parts {
            Some((family, leaves)) => Some(split::read(split::asked(session), *family, leaves, self.vdd, None)?.power),
            None => None,
        };
        Ok((watts, parts))
    }

    /// accepted at the first rung the next confirms
    pub fn vector(&mut self, name: &str, values: &BTreeMap<String, bool>) -> Result<Point> {
        for input in self.inputs.clone() {
            let volts = if values[&input] { self.vdd } else { 0.0 };
            self.session.command(&format!("alter {} dc={volts}", input_source(&input)))?;
        }
        let mut reasons = Vec::new();
        for gmin in LADDER {
            let point = self.op(gmin, values).and_then(|(watts, parts)| {
                let (check, _) = self.op(gmin * CHECK_FACTOR, values)?;
                if gmin_stable(watts, check, self.vdd) {
                    Ok((watts, parts))
                } else {
                    Err(format!("{watts:e} W at gmin {gmin:e} against {check:e} W at ten times that"))
                }
            });
            match point {
                Ok((watts, parts)) => return Ok(Point { watts, gmin, parts }),
                Err(reason) => reasons.push(reason),
            }
        }
        bail!("vector {name}: no rung of the gmin ladder gave an accepted .op: {}", reasons.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn node_names() {
        assert_eq!(node("A[0]"), "n_a_0");
        assert_eq!(node("_07_"), "n__07_");
        assert_eq!(node("EN"), "n_en");
    }

    #[test]
    fn rail_limits() {
        assert!(rail_error("Y", true, 1.2 * 0.9001, 1.2).is_none());
        assert!(rail_error("Y", true, 1.2 * 0.8999, 1.2).is_some());
        assert!(rail_error("Y", false, 1.2 * 0.0999, 1.2).is_none());
        assert!(rail_error("Y", false, 1.2 * 0.1001, 1.2).is_some());
    }

    #[test]
    fn gmin_limits() {
        assert!(gmin_stable(1e-9, 1e-9 * 1.0099, 1.8));
        assert!(!gmin_stable(1e-9, 1e-9 * 1.0101, 1.8));
        assert!(gmin_stable(1e-15, 1e-15 + 1.79e-15, 1.8));
        assert!(!gmin_stable(1e-15, 1e-15 + 1.81e-15, 1.8));
    }
}
