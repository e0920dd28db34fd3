// Three-state outputs

use std::collections::BTreeMap;

use super::capacitance::{flat_pwl, ramp_pwl, Measurement};
use super::function::minimise;
use super::job::{CellJob, OutputJob};
use crate::results::{FunctionResult, HeldState, PinCapacitance, StateResult, ThreeStateResult};
use super::states;
use super::sweep::CellPoint;
use crate::limits;
use crate::liberty::expr::{parse_expr, Expr};
use crate::spice::deck::{Instance, SourceSpec};

/// Pulled above vdd over this resistance to a held rail. At the sample corners both ebufn_2 drive
/// through 31 kOhm or less and leak through 0.9 GOhm or more.
pub const FLOAT_RESISTANCE: f64 = 10e6;

pub fn float_limit(vdd: f64) -> f64 {
    vdd / FLOAT_RESISTANCE
}

/// at most the float limit at either rail
pub fn floats(into_low: f64, into_high: f64, vdd: f64) -> bool {
    let limit = float_limit(vdd);
    into_low.abs() <= limit && into_high.abs() <= limit
}

#[derive(Debug, Clone)]
pub struct HeldCopy {
    pub rail: f64,
    pub instance: Instance,
    pub voltages: BTreeMap<String, f64>,
}

/// low rail first
#[derive(Debug, Clone)]
pub struct Held {
    /// three-state or bus holder pins
    pub pins: Vec<String>,
    pub copies: Vec<HeldCopy>,
}

impl Held {
    pub fn low(&self) -> &HeldCopy {
        &self.copies[0]
    }
}

pub fn outputs(cell: &CellJob) -> Vec<&OutputJob> {
    cell.outputs.iter().filter(|o| o.three_state.is_some()).collect()
}

/// Numbered from `next_index` on. They share the `.op` of the cell itself, so holding costs no extra run.
pub fn held(cell: &CellJob, main: &Instance, next_index: &mut usize) -> Option<Held> {
    let names: Vec<String> = outputs(cell).iter().map(|o| o.name.clone()).collect();
    if names.is_empty() {
        return None;
    }
    Some(held_copies(main, names, cell.vdd, next_index))
}

pub fn held_copies(main: &Instance, pins: Vec<String>, vdd: f64, next_index: &mut usize) -> Held {
    let copies = [0.0, vdd]
        .into_iter()
        .map(|rail| {
            let mut sources = main.sources.clone();
            sources.extend(pins.iter().map(|name| SourceSpec { port: name.clone(), voltage: rail, input: true }));
            let voltages = sources.iter().map(|s| (s.port.clone(), s.voltage)).collect();
            let instance = Instance {
                index: *next_index,
                cell: main.cell.clone(),
                ports: main.ports.clone(),
                sources,
                nodesets: Vec::new(),
                pin_nodesets: Vec::new(),
            };
            *next_index += 1;
            HeldCopy { rail, instance, voltages }
        })
        .collect();
    Held { pins, copies }
}

/// one point per copy, in order
pub fn floating(held: &Held, points: &[CellPoint], vdd: f64) -> Result<BTreeMap<String, bool>, String> {
    let mut result = BTreeMap::new();
    for output in &held.pins {
        let into = |k: usize| -> Result<f64, String> {
            points
                .get(k)
                .and_then(|p| p.currents.get(output))
                .copied()
                .ok_or_else(|| format!("no current of output {output} with it held at {} V", held.copies[k].rail))
        };
        result.insert(output.clone(), floats(into(0)?, into(1)?, vdd));
    }
    Ok(result)
}

/// each passing the gmin check
pub fn held_states(held: &Held, points: &[CellPoint], checks: &[CellPoint], vdd: f64) -> Result<Vec<HeldState>, String> {
    let mut states = Vec::new();
    for ((copy, point), check) in held.copies.iter().zip(points).zip(checks) {
        if !limits::gmin_stable(point.power, check.power, vdd) {
            return Err(format!(
                "with {} held at {} V: {:.6e} W against {:.6e} W at ten times the gmin",
                held.pins.join(", "),
                copy.rail,
                point.power,
                check.power
            ));
        }
        states.push(HeldState { rail: copy.rail, power: point.power, power_check: check.power, currents: point.currents.clone() });
    }
    Ok(states)
}

/// a ramp wherever the shipped three_state holds
pub fn plan(cell: &CellJob) -> Result<Vec<Measurement>, String> {
    let mut plan = Vec::new();
    for output in outputs(cell) {
        let text = output.three_state.as_deref().unwrap_or_default();
        let expr = parse_expr(text).map_err(|e| format!("{}: three_state of {}: {e}", cell.name, output.name))?;
        let before = plan.len();
        for index in 0..states::count(&cell.inputs) {
            let side = states::assignment(&cell.inputs, index);
            if expr.eval(&|name: &str| side.get(name).copied())? {
                plan.push(Measurement::logic(&output.name, side, true));
            }
        }
        if plan.len() == before {
            return Err(format!(
                "output {}: the shipped three_state {text} holds in no state, so the output cannot be measured with its driver off",
                output.name
            ));
        }
    }
    Ok(plan)
}

/// In a run on a three-state output the copies take its side state and the low copy ramps the
/// output. In any other run they sit in the first disabled state of the plan, so no holding source
/// fights a driver.
pub fn held_waves(cell: &CellJob, held: &Held, plan: &[Measurement], step: Option<&Measurement>) -> Vec<(String, String)> {
    let on_output = step.filter(|m| held.pins.contains(&m.pin));
    let resting = plan.iter().find(|m| held.pins.contains(&m.pin));
    let side = on_output.or(resting).map(|m| &m.side);
    let mut waves = Vec::new();
    for (k, copy) in held.copies.iter().enumerate() {
        for pin in &cell.inputs {
            let high = side.and_then(|s| s.get(pin)).copied().unwrap_or(false);
            waves.push((copy.instance.source(pin), flat_pwl(if high { cell.vdd } else { 0.0 })));
        }
        for output in &held.pins {
            let wave = match on_output {
                Some(m) if &m.pin == output && k == 0 => ramp_pwl(cell.vdd),
                _ => flat_pwl(copy.rail),
            };
            waves.push((copy.instance.source(output), wave));
        }
    }
    waves
}

/// The function is judged on the driven states only. Where the output floats it is a don't-care,
/// filled from the shipped function so the written one keeps its simplest form.
pub fn output_result(
    cell: &CellJob,
    output: &OutputJob,
    function: &Expr,
    found: &[StateResult],
    capacitance: PinCapacitance,
) -> Result<(FunctionResult, ThreeStateResult), String> {
    let inputs = &cell.inputs;
    let shipped_three_state = output.three_state.clone().unwrap_or_default();
    let three_state_expr =
        parse_expr(&shipped_three_state).map_err(|e| format!("{}: three_state of {}: {e}", cell.name, output.name))?;
    let shipped_floats = three_state_expr.truth_table(inputs)?;
    let shipped_function = function.truth_table(inputs)?;

    let count = states::count(inputs);
    let mut floats = vec![false; count];
    let mut table = shipped_function.clone();
    let mut agrees = true;
    for state in found {
        if state.floating.contains_key(&output.name) {
            floats[state.index] = true;
            continue;
        }
        let voltage = state.outputs.get(&output.name).copied().ok_or_else(|| format!("state {}: no voltage of {}", state.when, output.name))?;
        table[state.index] = voltage > cell.vdd / 2.0;
        agrees &= table[state.index] == shipped_function[state.index];
    }

    let function_result =
        FunctionResult { output: output.name.clone(), shipped: output.function.clone(), measured: minimise(inputs, &table), agrees };
    let three_state_result = ThreeStateResult {
        output: output.name.clone(),
        shipped: shipped_three_state,
        measured: minimise(inputs, &floats),
        agrees: floats == shipped_floats,
        capacitance,
    };
    Ok((function_result, three_state_result))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::corner::{Supply, SupplyRole};

    fn ebufn() -> CellJob {
        let supply = |port: &str, role, voltage| Supply { port: port.to_string(), role, voltage };
        CellJob {
            ports: ["A", "TE_B", "VGND", "VPWR", "Z"].map(String::from).to_vec(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec![OutputJob { name: "Z".into(), function: "A".into(), three_state: Some("TE_B".into()) }],
            supplies: vec![supply("VGND", SupplyRole::Ground, 0.0), supply("VPWR", SupplyRole::Power, 1.8)],
            supplies_from_pg_pin: true,
            ..CellJob::bare("ebufn", 1.8)
        }
    }

    fn state(index: usize, output: f64, floats: bool) -> StateResult {
        let cell = ebufn();
        StateResult {
            index,
            inputs: states::assignment(&cell.inputs, index),
            outputs: [("Z".to_string(), output)].into(),
            floating: if floats { [("Z".to_string(), output)].into() } else { BTreeMap::new() },
            ..StateResult::bare(&states::when(&cell.inputs, index), 1e-12)
        }
    }

    fn capacitance() -> PinCapacitance {
        PinCapacitance { pin: "Z".into(), static_output: true, sides: Vec::new(), rise_mean: 0.0, fall_mean: 0.0, capacitance: 0.0 }
    }

    #[test]
    fn float_limit_at_each_rail() {
        // 180 nA at 1.8 V
        let limit = 180e-9;
        assert!(floats(limit * 0.999, 1e-12, 1.8));
        assert!(floats(-limit * 0.999, -limit * 0.999, 1.8));
        assert!(!floats(limit * 1.001, 1e-12, 1.8));
        assert!(!floats(1e-12, limit * 1.001, 1.8));
        assert!(!floats(-limit * 1.001, 1e-12, 1.8));
        assert!(!floats(1e-12, -limit * 1.001, 1.8));
        // 120 nA at 1.2 V
        assert!(floats(119.9e-9, 0.0, 1.2));
        assert!(!floats(120.1e-9, 0.0, 1.2));
    }

    #[test]
    fn copies_hold_every_three_state_output() {
        let cell = ebufn();
        let main = Instance {
            index: 0,
            cell: cell.name.clone(),
            ports: cell.ports.clone(),
            sources: vec![SourceSpec { port: "VPWR".into(), voltage: 1.8, input: false }],
            nodesets: Vec::new(),
            pin_nodesets: Vec::new(),
        };
        let mut next = 3;
        let held = held(&cell, &main, &mut next).unwrap();
        assert_eq!(next, 5);
        assert_eq!(held.copies.iter().map(|c| c.instance.index).collect::<Vec<_>>(), [3, 4]);
        assert_eq!(held.low().voltages["Z"], 0.0);
        assert_eq!(held.copies[1].voltages["Z"], 1.8);
        assert_eq!(held.copies[1].voltages["VPWR"], 1.8);

        let mut plain = ebufn();
        plain.outputs[0].three_state = None;
        assert!(super::held(&plain, &main, &mut next).is_none());
    }

    #[test]
    fn floating_reads_the_output_current_of_each_copy() {
        let cell = ebufn();
        let main = Instance { index: 0, cell: cell.name.clone(), ports: cell.ports.clone(), sources: Vec::new(), nodesets: Vec::new(), pin_nodesets: Vec::new() };
        let held = held(&cell, &main, &mut 1).unwrap();
        let point = |into: f64| CellPoint { power: 0.0, currents: [("Z".to_string(), into)].into(), outputs: BTreeMap::new() };
        assert!(floating(&held, &[point(1e-12), point(-1e-12)], 1.8).unwrap()["Z"]);
        assert!(!floating(&held, &[point(-1e-4), point(1e-12)], 1.8).unwrap()["Z"]);
        let error = floating(&held, &[point(1e-12)], 1.8).unwrap_err();
        assert!(error.contains("held at 1.8 V"), "{error}");
    }

    #[test]
    fn held_copies_are_checked_at_ten_times_the_gmin() {
        let cell = ebufn();
        let main = Instance { index: 0, cell: cell.name.clone(), ports: cell.ports.clone(), sources: Vec::new(), nodesets: Vec::new(), pin_nodesets: Vec::new() };
        let held = held(&cell, &main, &mut 1).unwrap();
        let point = |power: f64| CellPoint { power, currents: BTreeMap::new(), outputs: BTreeMap::new() };
        let states = held_states(&held, &[point(1e-9), point(2e-9)], &[point(1e-9), point(2e-9)], 1.8).unwrap();
        assert_eq!(states.iter().map(|s| s.rail).collect::<Vec<_>>(), [0.0, 1.8]);
        let error = held_states(&held, &[point(1e-9), point(2e-9)], &[point(1e-9), point(2.1e-9)], 1.8).unwrap_err();
        assert!(error.contains("held at 1.8 V"), "{error}");
    }

    #[test]
    fn output_runs_only_where_disabled() {
        let plan = plan(&ebufn()).unwrap();
        let sides: Vec<String> = plan.iter().map(|m| states::when(&ebufn().inputs, m.side["A"] as usize + 2 * m.side["TE_B"] as usize)).collect();
        assert_eq!(sides, ["!A&TE_B", "A&TE_B"]);
        assert!(plan.iter().all(|m| m.pin == "Z"));

        let mut never = ebufn();
        never.outputs[0].three_state = Some("TE_B&!TE_B".into());
        assert!(super::plan(&never).unwrap_err().contains("holds in no state"));
    }

    #[test]
    fn only_the_low_copy_ramps_and_only_on_an_output_run() {
        let cell = ebufn();
        let main = Instance { index: 0, cell: cell.name.clone(), ports: cell.ports.clone(), sources: Vec::new(), nodesets: Vec::new(), pin_nodesets: Vec::new() };
        let held = held(&cell, &main, &mut 1).unwrap();
        let mut plan = plan(&cell).unwrap();
        plan.insert(0, Measurement::logic("A", [("TE_B".to_string(), false)].into(), false));
        let waves = |step: usize| -> BTreeMap<String, String> { held_waves(&cell, &held, &plan, plan.get(step)).into_iter().collect() };

        // input run, copies disabled
        let input_run = waves(0);
        assert_eq!(input_run["v_c1_te_b"], flat_pwl(1.8));
        assert_eq!(input_run["v_c1_a"], flat_pwl(0.0));
        assert_eq!(input_run["v_c1_z"], flat_pwl(0.0));
        assert_eq!(input_run["v_c2_z"], flat_pwl(1.8));

        // output run at A&TE_B
        let output_run = waves(2);
        assert_eq!(output_run["v_c1_a"], flat_pwl(1.8));
        assert_eq!(output_run["v_c2_a"], flat_pwl(1.8));
        assert_eq!(output_run["v_c1_z"], ramp_pwl(1.8));
        assert_eq!(output_run["v_c2_z"], flat_pwl(1.8));
    }

    #[test]
    fn function_from_driven_states_and_three_state_from_floating_ones() {
        let cell = ebufn();
        let function = parse_expr("A").unwrap();
        // bit 0 is A, bit 1 is TE_B
        let found = [state(0, 0.0, false), state(1, 1.8, false), state(2, 1.7, true), state(3, 0.1, true)];
        let (written, three_state) = output_result(&cell, &cell.outputs[0], &function, &found, capacitance()).unwrap();
        assert!(written.agrees);
        assert_eq!(written.measured, "A");
        assert!(three_state.agrees);
        assert_eq!(three_state.measured, "TE_B");

        // inverted three_state
        let mut inverted = ebufn();
        inverted.outputs[0].three_state = Some("!TE_B".into());
        let (_, three_state) = output_result(&inverted, &inverted.outputs[0], &function, &found, capacitance()).unwrap();
        assert!(!three_state.agrees);
        assert_eq!(three_state.shipped, "!TE_B");

        // driven state off the function
        let wrong = [state(0, 1.8, false), state(1, 1.8, false), state(2, 1.7, true), state(3, 0.1, true)];
        let (written, _) = output_result(&cell, &cell.outputs[0], &function, &wrong, capacitance()).unwrap();
        assert!(!written.agrees);
        assert_ne!(written.measured, "A");
    }
}
