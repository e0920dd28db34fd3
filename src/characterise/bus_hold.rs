// Bus holders

use std::collections::BTreeMap;

use super::capacitance::Measurement;
use super::job::CellJob;
use crate::results::HeldState;
use crate::results::split::Leaf;
use super::sweep::{self, CellPoint};
use crate::limits;
use super::three_state::{self, Held};
use crate::spice::deck::Instance;

/// copy holding the pin high
pub struct Keeper {
    pub pin: String,
    pub high: Instance,
    pub leaves: Result<Vec<Leaf>, String>,
}

impl Keeper {
    /// The pin is the only pin of the state, so bit 0 of the index is its level.
    pub fn is_high(state: usize) -> bool {
        state & 1 == 1
    }
}

/// pin at 0 V
pub fn low_nodeset(cell: &CellJob) -> Vec<(String, f64)> {
    cell.bus_hold.iter().map(|pin| (pin.clone(), 0.0)).collect()
}

/// A cold `.op` can land on either stable state or between them, so each copy left to the keeper
/// carries a `.nodeset` on the pin, and both states are solved in every `.op`.
pub fn copies(
    cell: &CellJob,
    main: &Instance,
    next_index: &mut usize,
    leaves: impl Fn(&Instance) -> Result<Vec<Leaf>, String>,
) -> Option<(Keeper, Held)> {
    let pin = cell.bus_hold.clone()?;
    let mut high = main.clone();
    high.index = *next_index;
    high.pin_nodesets = vec![(pin.clone(), cell.vdd)];
    *next_index += 1;

    let mut plain = main.clone();
    plain.pin_nodesets.clear();
    let held = three_state::held_copies(&plain, vec![pin.clone()], cell.vdd, next_index);
    let leaves = leaves(&high);
    Some((Keeper { pin, high, leaves }, held))
}

/// The pin must sit within 10 % of the rail, and the power must match the held copy within the
/// gmin check.
pub fn check(pin: &str, high: bool, point: &CellPoint, held: &[HeldState], vdd: f64) -> Result<(), String> {
    let rail = if high { vdd } else { 0.0 };
    let voltage = *point.outputs.get(pin).ok_or_else(|| format!("no voltage of pin {pin}"))?;
    if sweep::rail_error(pin, high, voltage, vdd).is_some() {
        return Err(format!("pin {pin} left to the keeper at {voltage:.4} V, more than 10 % of {vdd} V from its rail {rail} V"));
    }
    let copy = held
        .iter()
        .find(|copy| copy.rail == rail)
        .ok_or_else(|| format!("no copy with pin {pin} held at {rail} V"))?;
    if !limits::gmin_stable(point.power, copy.power, vdd) {
        return Err(format!(
            "{:.6e} W with pin {pin} left to the keeper against {:.6e} W with it held at {rail} V",
            point.power, copy.power
        ));
    }
    Ok(())
}

/// The copy held at 0 V ramps the pin, so its source has to overpower the keeper on both edges.
pub fn plan(cell: &CellJob) -> Vec<Measurement> {
    cell.bus_hold.iter().map(|pin| Measurement::logic(pin, BTreeMap::new(), true)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corner::{Supply, SupplyRole};
    use crate::spice::deck::SourceSpec;

    fn holder() -> CellJob {
        let supply = |port: &str, role, voltage| Supply { port: port.to_string(), role, voltage };
        CellJob {
            ports: ["SH", "VDD", "VSS"].map(String::from).to_vec(),
            supplies: vec![supply("VDD", SupplyRole::Power, 1.2), supply("VSS", SupplyRole::Ground, 0.0)],
            bus_hold: Some("SH".into()),
            ..CellJob::bare("sighold", 1.2)
        }
    }

    fn own_instance(cell: &CellJob) -> Instance {
        Instance {
            index: 0,
            cell: cell.name.clone(),
            ports: cell.ports.clone(),
            sources: cell.supplies.iter().map(|s| SourceSpec { port: s.port.clone(), voltage: s.voltage, input: false }).collect(),
            nodesets: Vec::new(),
            pin_nodesets: low_nodeset(cell),
        }
    }

    fn point(power: f64, sh: f64) -> CellPoint {
        CellPoint { power, currents: BTreeMap::new(), outputs: [("SH".to_string(), sh)].into() }
    }

    fn held(low: f64, high: f64) -> Vec<HeldState> {
        [(0.0, low), (1.2, high)]
            .into_iter()
            .map(|(rail, power)| HeldState { rail, power, power_check: power, currents: BTreeMap::new() })
            .collect()
    }

    #[test]
    fn copies_leave_the_pin_high_and_hold_it_at_each_rail() {
        let cell = holder();
        let main = own_instance(&cell);
        assert_eq!(main.pin_nodesets, [("SH".to_string(), 0.0)]);
        let mut next = 1;
        let (keeper, held) = copies(&cell, &main, &mut next, |_| Err("no devices".into())).unwrap();
        assert_eq!(next, 4);
        assert_eq!(keeper.high.index, 1);
        assert_eq!(keeper.high.pin_nodesets, [("SH".to_string(), 1.2)]);
        assert!(keeper.high.sources.iter().all(|s| s.port != "SH"));
        assert_eq!(held.pins, ["SH"]);
        assert_eq!(held.copies.iter().map(|c| (c.instance.index, c.voltages["SH"])).collect::<Vec<_>>(), [(2, 0.0), (3, 1.2)]);
        assert!(held.copies.iter().all(|c| c.instance.pin_nodesets.is_empty()));

        let mut logic = holder();
        logic.bus_hold = None;
        assert!(copies(&logic, &main, &mut next, |_| Ok(Vec::new())).is_none());
        assert!(low_nodeset(&logic).is_empty());
    }

    #[test]
    fn the_keeper_must_hold_the_rail() {
        // 0.12 V at 1.2 V
        let at_rest = held(1.8e-10, 1.3e-10);
        assert!(check("SH", false, &point(1.8e-10, 0.1199), &at_rest, 1.2).is_ok());
        let low = check("SH", false, &point(1.8e-10, 0.1201), &at_rest, 1.2).unwrap_err();
        assert!(low.contains("pin SH left to the keeper at 0.1201 V"), "{low}");
        assert!(check("SH", true, &point(1.3e-10, 1.0801), &at_rest, 1.2).is_ok());
        let high = check("SH", true, &point(1.3e-10, 1.0799), &at_rest, 1.2).unwrap_err();
        assert!(high.contains("rail 1.2 V"), "{high}");
        // metastable point
        assert!(check("SH", true, &point(1e-5, 0.6), &at_rest, 1.2).is_err());
    }

    #[test]
    fn left_and_held_must_agree_in_either_order() {
        // 1 % and 1 fA floor
        let point_at = |power| point(power, 1.2);
        assert!(check("SH", true, &point_at(100e-12), &held(0.0, 100.99e-12), 1.2).is_ok());
        assert!(check("SH", true, &point_at(100e-12), &held(0.0, 101.01e-12), 1.2).is_err());
        assert!(check("SH", true, &point_at(100.99e-12), &held(0.0, 100e-12), 1.2).is_ok());
        assert!(check("SH", true, &point_at(101.1e-12), &held(0.0, 100e-12), 1.2).is_err());
        assert!(check("SH", true, &point_at(1e-15), &held(0.0, 2.19e-15), 1.2).is_ok());
        assert!(check("SH", true, &point_at(1e-15), &held(0.0, 2.21e-15), 1.2).is_err());

        // other rail ignored
        let error = check("SH", false, &point(100e-12, 0.0), &held(150e-12, 100e-12), 1.2).unwrap_err();
        assert!(error.contains("held at 0 V"), "{error}");
    }

    #[test]
    fn a_missing_reading_fails() {
        let no_voltage = CellPoint { power: 1e-10, currents: BTreeMap::new(), outputs: BTreeMap::new() };
        assert!(check("SH", false, &no_voltage, &held(1e-10, 1e-10), 1.2).unwrap_err().contains("no voltage of pin SH"));
        let error = check("SH", true, &point(1e-10, 1.2), &held(1e-10, 1e-10)[..1], 1.2).unwrap_err();
        assert!(error.contains("no copy with pin SH held at 1.2 V"), "{error}");
    }

    #[test]
    fn one_run_on_the_pin() {
        let plan = plan(&holder());
        assert_eq!(plan.len(), 1);
        assert_eq!(plan[0].pin, "SH");
        assert!(plan[0].side.is_empty());
        let mut logic = holder();
        logic.bus_hold = None;
        assert!(super::plan(&logic).is_empty());
    }
}
