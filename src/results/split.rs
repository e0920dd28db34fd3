// subthreshold, gate and junction parts

use serde::{Deserialize, Serialize};

use crate::kit::{Devices, Family};
use crate::spice::deck::Instance;
use crate::spice::netlist::{Netlist, Subckt};
use crate::spice::session::Session;

#[derive(Debug, Clone, PartialEq)]
pub struct Leaf {
    /// `XN2`, `X1.X3`
    pub name: String,
    /// as ngspice names it (`n.x_c0.xn2.nsg13_lv_nmos`)
    pub path: String,
}

#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize, Deserialize)]
pub struct Parts {
    pub subthreshold: f64,
    pub gate: f64,
    pub junction: f64,
}

impl Parts {
    pub fn total(&self) -> f64 {
        self.subthreshold + self.gate + self.junction
    }

    fn add(&mut self, other: &Parts) {
        self.subthreshold += other.subthreshold;
        self.gate += other.gate;
        self.junction += other.junction;
    }

    pub fn named(&self) -> [(&'static str, f64); 3] {
        [("subthreshold", self.subthreshold), ("gate", self.gate), ("junction", self.junction)]
    }

    /// Ties go to subthreshold, then gate, then junction.
    pub fn largest(&self) -> &'static str {
        let mut best = ("subthreshold", self.subthreshold);
        for (name, value) in self.named() {
            if value > best.1 {
                best = (name, value);
            }
        }
        best.0
    }
}

/// Parts as power (W) and as supply current (A), and each device's parts.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Split {
    pub power: Parts,
    pub current: Parts,
    /// why gate is exactly zero
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub gate_off: Option<String>,
    pub devices: Vec<(String, Parts)>,
    /// parts minus source power (W)
    #[serde(default)]
    pub residual: f64,
    /// misses P by over 0.1 %
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub closure: Option<String>,
}

impl Split {
    /// The closure message is set where the parts miss P by more than 0.1 %.
    pub fn closed(mut self, power: f64) -> Split {
        self.residual = self.power.total() - power;
        self.closure = crate::limits::closure_error(self.power.total(), power);
        self
    }
}

pub fn leaves(cell: &str, subckt: &str, used_subckts: &[String], instance: &Instance, devices: &Devices) -> Result<Vec<Leaf>, String> {
    let mut text = subckt.to_string();
    for used in used_subckts {
        text.push_str(used);
    }
    let netlist = Netlist::parse(&text, std::path::Path::new(cell)).map_err(|e| e.to_string())?;
    let top = netlist.cell(cell).map_err(|e| e.to_string())?;
    let mut found = Vec::new();
    walk(&netlist, top, &format!("x_c{}", instance.index), "", devices, &mut found)?;
    if found.is_empty() {
        return Err(format!("{cell}: no MOS device to split"));
    }
    Ok(found)
}

/// `path` as ngspice names it
pub fn leaves_below(netlist: &Netlist, subckt: &Subckt, path: &str, label: &str, devices: &Devices) -> Result<Vec<Leaf>, String> {
    let mut found = Vec::new();
    walk(netlist, subckt, path, label, devices, &mut found)?;
    Ok(found)
}

fn walk(netlist: &Netlist, subckt: &Subckt, path: &str, name: &str, devices: &Devices, found: &mut Vec<Leaf>) -> Result<(), String> {
    for device in &subckt.devices {
        let here = format!("{path}.{}", device.name.to_ascii_lowercase());
        let label = if name.is_empty() { device.name.clone() } else { format!("{name}.{}", device.name) };
        let model = device.model.to_ascii_lowercase();
        if devices.models.iter().any(|m| model.starts_with(&m.to_ascii_lowercase())) && device.name.to_ascii_lowercase().starts_with('x') {
            let letter = devices.letter.to_ascii_lowercase();
            found.push(Leaf { name: label, path: format!("{letter}.{here}.{letter}{model}") });
        } else if let Some(inner) = netlist.subckts.get(&device.model) {
            walk(netlist, inner, &here, &label, devices, found)?;
        } else {
            return Err(format!("device {label} of {} is a {}, which the split does not know", subckt.name, device.model));
        }
    }
    Ok(())
}

/// in `branch_parts` order
pub fn quantities(family: Family) -> &'static [&'static str] {
    match family {
        Family::Psp => &["ids", "igs", "igd", "igb", "idb", "isb", "vds", "vgs", "vsb"],
        Family::Bsim4 => &["id", "igs", "igd", "igb", "igcs", "igcd", "ibd", "ibs", "isub", "igidl", "igisl", "vds", "vgs", "vbs"],
    }
}

/// Both models report with NMOS polarity, so a PMOS needs no sign of its own.
pub fn branch_parts(family: Family, q: &[f64]) -> Parts {
    match family {
        Family::Psp => {
            let [ids, igs, igd, igb, idb, isb, vds, vgs, vsb] = q.try_into().expect("nine PSP quantities");
            Parts {
                subthreshold: ids * vds,
                gate: igs * vgs + igd * (vgs - vds) + igb * (vgs + vsb),
                junction: idb * (vds + vsb) + isb * vsb,
            }
        }
        Family::Bsim4 => {
            let [id, igs, igd, igb, igcs, igcd, ibd, ibs, isub, igidl, igisl, vds, vgs, vbs] =
                q.try_into().expect("fourteen BSIM4 quantities");
            // BSIM4 swaps drain and source when vds is negative and reports the channel and
            // impact-ionisation currents of the swapped device.
            let (channel_drop, substrate_drop) = if vds >= 0.0 { (vds, vds - vbs) } else { (-vds, -vbs) };
            Parts {
                subthreshold: id * channel_drop,
                gate: (igs + igcs) * vgs + (igd + igcd) * (vgs - vds) + igb * (vgs - vbs),
                junction: ibd * (vbs - vds) + ibs * vbs + isub * substrate_drop + igidl * (vds - vbs) - igisl * vbs,
            }
        }
    }
}

/// `@m.x_c0.x2.msky130_fd_pr__nfet_01v8[id]`
pub fn quantity_name(leaf: &Leaf, quantity: &str) -> String {
    format!("@{}[{quantity}]", leaf.path)
}

/// Goes after `save all`, and each command stays within ngspice's command length.
pub fn save_commands(family: Family, leaves: &[Leaf]) -> Vec<String> {
    let mut commands = vec!["save all".to_string()];
    let mut line = String::from("save");
    for leaf in leaves {
        for quantity in quantities(family) {
            let name = quantity_name(leaf, quantity);
            if line.len() + 1 + name.len() > crate::spice::session::COMMAND_LIMIT {
                commands.push(std::mem::replace(&mut line, String::from("save")));
            }
            line.push(' ');
            line.push_str(&name);
        }
    }
    if line != "save" {
        commands.push(line);
    }
    commands
}

/// by name in lower case
pub fn sent(values: &std::collections::HashMap<String, f64>) -> impl Fn(&str) -> Result<f64, String> + '_ {
    move |name| values.get(name).copied().ok_or_else(|| "ngspice did not send it with the operating point".to_string())
}

/// for decks saving none
pub fn asked(session: &Session) -> impl Fn(&str) -> Result<f64, String> + '_ {
    move |name| session.scalar(name).map_err(|e| e.to_string())
}

/// Each branch current times the voltage across it is that branch's power, and by Tellegen the
/// branches add up to the power the sources deliver. The channel goes to subthreshold,
/// tunnelling to gate, and the bulk branches (junctions, GIDL, GISL) to junction.
pub fn read(
    lookup: impl Fn(&str) -> Result<f64, String>,
    family: Family,
    leaves: &[Leaf],
    vdd: f64,
    gate_off: Option<&str>,
) -> Result<Split, String> {
    let mut power = Parts::default();
    let mut devices = Vec::with_capacity(leaves.len());
    for leaf in leaves {
        let mut values = Vec::new();
        for quantity in quantities(family) {
            let name = quantity_name(leaf, quantity);
            let value = lookup(&name).map_err(|e| format!("device {} has no {quantity} ({name}): {e}", leaf.name))?;
            if !value.is_finite() {
                return Err(format!("device {}: {quantity} is {value}", leaf.name));
            }
            values.push(value);
        }
        let parts = branch_parts(family, &values);
        power.add(&parts);
        devices.push((leaf.name.clone(), parts));
    }
    finish(power, devices, vdd, gate_off)
}

/// The gate part is held at zero where the cards switch it off.
pub fn finish(power: Parts, devices: Vec<(String, Parts)>, vdd: f64, gate_off: Option<&str>) -> Result<Split, String> {
    if let Some(reason) = gate_off {
        if power.gate != 0.0 {
            return Err(format!("gate current of {:e} W read although {reason}", power.gate));
        }
    }
    let current = Parts { subthreshold: power.subthreshold / vdd, gate: power.gate / vdd, junction: power.junction / vdd };
    Ok(Split { power, current, gate_off: gate_off.map(String::from), devices, residual: 0.0, closure: None })
}

pub fn closure_error(split: &Split, power: f64) -> Option<String> {
    crate::limits::closure_error(split.power.total(), power)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parts(subthreshold: f64, gate: f64, junction: f64) -> Parts {
        Parts { subthreshold, gate, junction }
    }

    #[test]
    fn largest_part_in_either_order() {
        assert_eq!(parts(3.0, 2.0, 1.0).largest(), "subthreshold");
        assert_eq!(parts(1.0, 2.0, 3.0).largest(), "junction");
        assert_eq!(parts(2.0, 3.0, 1.0).largest(), "gate");
        assert_eq!(parts(1.0, 3.0, 2.0).largest(), "gate");
    }

    #[test]
    fn closure_of_a_split_just_past_the_limit() {
        let split = finish(parts(1e-12, 0.0, 0.0), Vec::new(), 1.2, None).unwrap();
        assert!(closure_error(&split, 1e-12 * 1.000_999).is_none());
        assert!(closure_error(&split, 1e-12 * 1.001_01).is_some());
        assert!(closure_error(&split, 1e-12 * 0.998_99).is_some());
    }

    #[test]
    fn a_closed_split_carries_the_figure_past_the_limit() {
        let split = finish(parts(1e-12, 0.0, 0.0), Vec::new(), 1.2, None).unwrap();
        let inside = split.clone().closed(1e-12 * 1.000_999);
        assert!(inside.closure.is_none());
        assert!((inside.residual + 0.000_999e-12).abs() < 1e-27);
        let past = split.closed(1e-12 * 1.001_01).closure.unwrap();
        assert!(past.contains("1.001010e-12 W") && past.contains("0.101 %"), "{past}");
    }

    #[test]
    fn gate_part_off_must_read_zero() {
        let split = finish(parts(1e-12, 0.0, 2e-12), Vec::new(), 1.8, Some("igcmod = 0")).unwrap();
        assert_eq!(split.power.gate, 0.0);
        assert!((split.current.junction - 2e-12 / 1.8).abs() < 1e-27);
        let err = finish(parts(1e-12, 1e-15, 0.0), Vec::new(), 1.8, Some("igcmod = 0")).unwrap_err();
        assert!(err.contains("igcmod = 0"), "{err}");
    }

    #[test]
    fn bsim4_reversed_channel_dissipates() {
        // drain grounded, source at 1.46 V
        let mut q = vec![0.0; 14];
        q[0] = 8.25e-14;
        q[11] = -1.46;
        q[12] = -1.46;
        q[13] = -1.46;
        let p = branch_parts(Family::Bsim4, &q);
        assert!((p.subthreshold - 8.25e-14 * 1.46).abs() < 1e-27);
    }
}
