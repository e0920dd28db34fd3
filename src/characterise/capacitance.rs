use std::collections::BTreeMap;

use super::job::CellJob;
use crate::results::{PinCapacitance, SideCapacitance};
use crate::liberty::expr::{parse_expr, Expr};

/// In seconds. The charge has settled 1.3 ns after a 100 ps edge, and a longer window only adds
/// the pin's DC leakage to the charge.
pub const RISE_AT: f64 = 0.2e-9;
pub const FALL_AT: f64 = 1.7e-9;
pub const RAMP: f64 = 100e-12;
pub const STOP: f64 = 3.2e-9;
pub const RISE_WINDOW: (f64, f64) = (0.1e-9, 1.6e-9);
pub const FALL_WINDOW: (f64, f64) = (1.6e-9, 3.1e-9);

#[derive(Debug, Clone)]
pub struct Measurement {
    pub pin: String,
    pub side: BTreeMap<String, bool>,
    pub static_output: bool,
    /// flop output held throughout
    pub held: Option<(String, bool)>,
    /// stored state at the start
    pub start: Option<usize>,
}

impl Measurement {
    pub fn logic(pin: &str, side: BTreeMap<String, bool>, static_output: bool) -> Measurement {
        Measurement { pin: pin.to_string(), side, static_output, held: None, start: None }
    }

    /// held output last (`!D&!Q`)
    pub fn side_when(&self) -> String {
        let mut terms: Vec<String> = self.side.iter().map(|(n, v)| if *v { n.clone() } else { format!("!{n}") }).collect();
        if let Some((output, high)) = &self.held {
            terms.push(if *high { output.clone() } else { format!("!{output}") });
        }
        terms.join("&")
    }
}

/// Side states that keep every output static, or every side state where none does.
pub fn plan(cell: &CellJob) -> Result<Vec<Measurement>, String> {
    let functions = cell
        .outputs
        .iter()
        .map(|o| parse_expr(&o.function).map_err(|e| format!("{}: function of {}: {e}", cell.name, o.name)))
        .collect::<Result<Vec<_>, _>>()?;
    let three_states = cell
        .outputs
        .iter()
        .map(|o| o.three_state.as_deref().map(parse_expr).transpose().map_err(|e| format!("{}: three_state of {}: {e}", cell.name, o.name)))
        .collect::<Result<Vec<_>, _>>()?;
    let mut plan = Vec::new();
    for pin in &cell.inputs {
        let others: Vec<&String> = cell.inputs.iter().filter(|p| *p != pin).collect();
        let mut sides = Vec::new();
        for index in 0..1usize << others.len() {
            let side: BTreeMap<String, bool> =
                others.iter().enumerate().map(|(bit, name)| ((*name).clone(), index >> bit & 1 == 1)).collect();
            let mut still = true;
            for (function, three_state) in functions.iter().zip(&three_states) {
                let at = |expr: &Expr, level: bool| {
                    expr.eval(&|name: &str| if name == pin { Some(level) } else { side.get(name).copied() })
                };
                // disabled both ways is static
                let disabled = match three_state {
                    Some(expr) => at(expr, false)? && at(expr, true)?,
                    None => false,
                };
                if !disabled && at(function, false)? != at(function, true)? {
                    still = false;
                }
            }
            sides.push((side, still));
        }
        let any_static = sides.iter().any(|(_, still)| *still);
        for (side, still) in sides {
            if still || !any_static {
                plan.push(Measurement::logic(pin, side, still));
            }
        }
    }
    Ok(plan)
}

/// cell and entry per transient
pub fn schedule(counts: &[usize]) -> Vec<Vec<(usize, usize)>> {
    let transients = counts.iter().copied().max().unwrap_or(0);
    (0..transients)
        .map(|run| counts.iter().enumerate().filter(|(_, count)| run < **count).map(|(cell, _)| (cell, run)).collect())
        .collect()
}

pub fn tran() -> String {
    format!("tran {:e} {:e} 0 {:e}", RAMP / 50.0, STOP, RAMP / 5.0)
}

pub fn ramp_pwl(vdd: f64) -> String {
    format!(
        "[ 0 0 {:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0 {:e} 0 ]",
        RISE_AT,
        RISE_AT + RAMP,
        FALL_AT,
        FALL_AT + RAMP,
        STOP
    )
}

pub fn flat_pwl(level: f64) -> String {
    format!("[ 0 {level} {:e} {level} ]", STOP)
}

/// interpolated at the window's edges
pub fn integrate(time: &[f64], y: &[f64], from: f64, to: f64) -> Result<f64, String> {
    if time.len() != y.len() || time.len() < 2 {
        return Err(format!("cannot integrate {} points against {} times", y.len(), time.len()));
    }
    if time[0] > from || time[time.len() - 1] < to {
        return Err(format!("window {from:e} to {to:e} s lies outside the run ({:e} to {:e} s)", time[0], time[time.len() - 1]));
    }
    let at = |t: f64, i: usize| y[i] + (y[i + 1] - y[i]) * (t - time[i]) / (time[i + 1] - time[i]);
    let mut total = 0.0;
    for i in 0..time.len() - 1 {
        let (t0, t1) = (time[i], time[i + 1]);
        if t1 <= from || t0 >= to || t1 <= t0 {
            continue;
        }
        let a = t0.max(from);
        let b = t1.min(to);
        total += 0.5 * (at(a, i) + at(b, i)) * (b - a);
    }
    Ok(total)
}

/// branch current positive into source
pub fn edge_capacitance(time: &[f64], branch: &[f64], vdd: f64) -> Result<(f64, f64), String> {
    let delivered: Vec<f64> = branch.iter().map(|i| -i).collect();
    let rise = integrate(time, &delivered, RISE_WINDOW.0, RISE_WINDOW.1)? / vdd;
    let fall = -integrate(time, &delivered, FALL_WINDOW.0, FALL_WINDOW.1)? / vdd;
    Ok((rise, fall))
}

/// larger mean is the capacitance
pub fn summarise(pin: &str, measured: Vec<(Measurement, f64, f64)>) -> Result<PinCapacitance, String> {
    if measured.is_empty() {
        return Err(format!("pin {pin}: no capacitance run"));
    }
    let count = measured.len() as f64;
    let rise_mean = measured.iter().map(|m| m.1).sum::<f64>() / count;
    let fall_mean = measured.iter().map(|m| m.2).sum::<f64>() / count;
    let static_output = measured.iter().all(|m| m.0.static_output);
    let sides = measured
        .into_iter()
        .map(|(m, rise, fall)| SideCapacitance {
            side: m.side_when(),
            rise,
            fall,
        })
        .collect();
    Ok(PinCapacitance { pin: pin.into(), static_output, sides, rise_mean, fall_mean, capacitance: rise_mean.max(fall_mean) })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::job::OutputJob;

    fn cell(inputs: &[&str], function: &str) -> CellJob {
        CellJob {
            name: "test".into(),
            subckt: String::new(),
            used_subckts: Vec::new(),
            ports: vec![],
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec![OutputJob { name: "Y".into(), function: function.into(), three_state: None }],
            supplies: vec![],
            supplies_from_pg_pin: true,
            vdd: 1.8,
            area: 1.0,
            stored: None,
            bus_hold: None,
        }
    }

    #[test]
    fn static_side_states() {
        let plan = plan(&cell(&["A", "B", "C"], "!(A&B&C)")).unwrap();
        // 3 of 4 sides leave Y high
        assert_eq!(plan.len(), 9);
        assert!(plan.iter().all(|m| m.static_output));
        let inverter = plan_inverter();
        assert_eq!(inverter.len(), 1);
        assert!(!inverter[0].static_output);
    }

    #[test]
    fn three_state_output_disabled_counts_as_static() {
        let mut ebufn = cell(&["A", "TE_B"], "A");
        ebufn.outputs[0].three_state = Some("TE_B".into());
        let plan = plan(&ebufn).unwrap();
        let sides: Vec<(&str, String)> = plan
            .iter()
            .map(|m| (m.pin.as_str(), m.side.iter().map(|(n, v)| if *v { n.clone() } else { format!("!{n}") }).collect()))
            .collect();
        // A only with driver off
        assert_eq!(sides, [("A", "TE_B".to_string()), ("TE_B", "!A".to_string()), ("TE_B", "A".to_string())]);
        assert!(plan.iter().all(|m| m.static_output));

        // no static side without three_state
        let plain = super::plan(&cell(&["A", "TE_B"], "A")).unwrap();
        assert!(plain.iter().filter(|m| m.pin == "A").all(|m| !m.static_output));
    }

    fn plan_inverter() -> Vec<Measurement> {
        plan(&cell(&["A"], "!A")).unwrap()
    }

    #[test]
    fn charge_of_a_known_current() {
        // 1 uA in, then 2 uA out
        let edge = 1e-15;
        let (rise_end, fall_end) = (RISE_AT + 1e-9, FALL_AT + 1e-9);
        let time = vec![0.0, RISE_AT, RISE_AT + edge, rise_end, rise_end + edge, FALL_AT, FALL_AT + edge, fall_end, fall_end + edge, STOP];
        let delivered = [0.0, 0.0, 1e-6, 1e-6, 0.0, 0.0, -2e-6, -2e-6, 0.0, 0.0];
        let branch: Vec<f64> = delivered.iter().map(|i| -i).collect();
        let (rise, fall) = edge_capacitance(&time, &branch, 1.0).unwrap();
        assert!((rise - 1e-15).abs() < 1e-20, "{rise}");
        assert!((fall - 2e-15).abs() < 1e-20, "{fall}");
    }

    #[test]
    fn schedule_runs_every_measurement_once() {
        for counts in [vec![3, 1, 0, 2], vec![0, 1, 2, 3], vec![1, 3]] {
            let transients = schedule(&counts);
            assert_eq!(transients.len(), *counts.iter().max().unwrap());
            let mut seen: Vec<(usize, usize)> = transients.concat();
            seen.sort();
            let expected: Vec<(usize, usize)> =
                counts.iter().enumerate().flat_map(|(cell, count)| (0..*count).map(move |run| (cell, run))).collect();
            assert_eq!(seen, expected, "{counts:?}");
        }
        assert!(schedule(&[]).is_empty());
    }

    #[test]
    fn window_outside_run_fails() {
        assert!(integrate(&[0.0, 1e-9], &[1.0, 1.0], 0.5e-9, 5.5e-9).is_err());
        assert!(integrate(&[0.0], &[1.0], 0.0, 0.0).is_err());
    }

    #[test]
    fn larger_mean_wins_in_either_order() {
        let m = |pin: &str| Measurement::logic(pin, BTreeMap::new(), true);
        let a = summarise("A", vec![(m("A"), 2e-15, 1e-15), (m("A"), 2e-15, 1e-15)]).unwrap();
        assert_eq!(a.capacitance, 2e-15);
        let b = summarise("A", vec![(m("A"), 1e-15, 2e-15), (m("A"), 1e-15, 2e-15)]).unwrap();
        assert_eq!(b.capacitance, 2e-15);
        assert!(summarise("A", vec![]).is_err());
    }
}
