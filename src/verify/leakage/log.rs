// deck logs and state judgements

use std::collections::HashSet;

use super::deck::CellRun;
use super::plan::CellPlan;
use super::{FLOOR_AMPS, RAIL_SHARE};
use crate::limits::LARGEST_VALUE;

// lines between a state's markers
#[derive(Debug, Default, Clone)]
pub(super) struct StateLog {
    begun: bool,
    ended: bool,
    plot: Option<String>,
    lines: Vec<String>,
}

#[derive(Debug, Default, Clone)]
pub(super) struct DeckLog {
    states: Vec<StateLog>,
    // lines outside every state
    pub(super) outside: Vec<String>,
    pub(super) done: bool,
}

pub(super) fn split_log(text: &str, count: usize) -> DeckLog {
    let mut log = DeckLog {
        states: vec![StateLog::default(); count],
        ..DeckLog::default()
    };
    let mut current: Option<usize> = None;
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed == "@done" {
            log.done = true;
            current = None;
            continue;
        }
        if let Some(marker) = trimmed.strip_prefix("@state ") {
            let mut words = marker.split_whitespace();
            let index = words
                .next()
                .and_then(|word| word.parse::<usize>().ok())
                .filter(|index| (1..=count).contains(index));
            if let Some(index) = index {
                let state = &mut log.states[index - 1];
                match words.next() {
                    Some("begin") => {
                        state.begun = true;
                        current = Some(index - 1);
                    }
                    Some("plot") => state.plot = words.next().map(str::to_string),
                    Some("end") => {
                        state.ended = true;
                        current = None;
                    }
                    _ => state.lines.push(line.to_string()),
                }
                continue;
            }
        }
        match current {
            Some(index) => log.states[index].lines.push(line.to_string()),
            None => log.outside.push(line.to_string()),
        }
    }
    log
}

// Kept apart from spice::session::error_lines because a bug shared with the characteriser would
// pass both. A failed gmin or source step rejects the state even where a later aid found the
// point, because the reference has no gmin ladder to fall back on.
fn error_lines(lines: &[String]) -> Vec<String> {
    const MARKS: [&str; 5] = [
        "error:",
        "simulation(s) aborted",
        "stepping failed",
        "timestep too small",
        "doanalyses",
    ];
    lines
        .iter()
        .filter(|line| {
            let lower = line.trim().to_ascii_lowercase();
            lower.starts_with("error") || MARKS.iter().any(|mark| lower.contains(mark))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

// The two lines after the first `Error` name the deck line and the cause.
pub(super) fn error_context(lines: &[String]) -> Option<String> {
    let errors = error_lines(lines);
    let anchor = errors
        .iter()
        .find(|line| line.to_ascii_lowercase().starts_with("error"))
        .or(errors.first())?;
    let start = lines
        .iter()
        .position(|line| line.trim() == anchor.as_str())?;
    let context: Vec<String> = lines[start..]
        .iter()
        .map(|line| line.trim())
        .filter(|line| !line.is_empty() && !line.starts_with("Note:"))
        .take(3)
        .map(|line| match line.char_indices().nth(160) {
            Some((cut, _)) => format!("{}...", &line[..cut]),
            None => line.to_string(),
        })
        .collect();
    Some(context.join(" | "))
}

fn state_values(state: &StateLog, vectors: &[String]) -> Result<Vec<f64>, String> {
    vectors
        .iter()
        .map(|vector| {
            let line = state
                .lines
                .iter()
                .find(|line| {
                    line.split_once(" = ")
                        .is_some_and(|(name, _)| name.trim().eq_ignore_ascii_case(vector))
                })
                .ok_or_else(|| format!("ngspice printed no value of {vector}"))?;
            let text = line.split_once(" = ").map_or("", |(_, value)| value.trim());
            let value = text
                .parse::<f64>()
                .map_err(|_| format!("cannot read the value of {vector} in `{}`", line.trim()))?;
            if !value.is_finite() || value.abs() > LARGEST_VALUE {
                return Err(format!("{vector} = {text} is not a solved value"));
            }
            Ok(value)
        })
        .collect()
}

// once ngspice ran it cleanly into a new plot
fn clean_state<'a>(
    run: &'a CellRun,
    index: usize,
    earlier_plots: &mut HashSet<String>,
    analysis: &str,
) -> Result<&'a StateLog, String> {
    if !run.deck_errors.is_empty() {
        return Err(format!("the deck failed: {}", run.deck_errors.join("; ")));
    }
    let state = &run.log.states[index];
    if !state.begun {
        return Err("ngspice never reached this state".to_string());
    }
    if let Some(error) = error_context(&state.lines) {
        return Err(format!("ngspice: {error}"));
    }
    let plot = state
        .plot
        .clone()
        .ok_or(format!("no plot was named after the {analysis}"))?;
    if !earlier_plots.insert(plot.clone()) {
        return Err(format!(
            "the {analysis} opened no plot of its own ({plot} is an earlier state's)"
        ));
    }
    if !state.ended {
        return Err("the log stops inside this state".to_string());
    }
    Ok(state)
}

fn off_rail(plan: &CellPlan, index: usize, voltages: &[f64], vdd: f64) -> Option<String> {
    let rails = &plan.states[index].rails;
    for ((output, volts), rail) in plan.outputs.iter().zip(voltages).zip(rails) {
        let Some(high) = rail else { continue };
        let target = if *high { vdd } else { 0.0 };
        if (volts - target).abs() > RAIL_SHARE * vdd {
            return Some(format!(
                "output {} at {volts:.4} V, off the {} rail that the function gives ({target} V within {:.3} V)",
                output.port,
                if *high { "high" } else { "low" },
                RAIL_SHARE * vdd
            ));
        }
    }
    None
}

/// Outputs first, and they must already sit at the rails of the state.
pub(super) fn judge_write(
    plan: &CellPlan,
    index: usize,
    run: &CellRun,
    earlier_plots: &mut HashSet<String>,
    vdd: f64,
) -> Result<Vec<f64>, String> {
    let state = clean_state(run, index, earlier_plots, "write transient")
        .map_err(|reason| format!("write transient: {reason}"))?;
    let ends: Vec<String> = plan
        .nodes()
        .iter()
        .map(|node| format!("{node}[length(time)-1]"))
        .collect();
    let values =
        state_values(state, &ends).map_err(|reason| format!("write transient: {reason}"))?;
    if let Some(reason) = off_rail(plan, index, &values[..plan.outputs.len()], vdd) {
        return Err(format!("write transient left {reason}"));
    }
    Ok(values)
}

pub(super) struct Judged {
    pub(super) watts: f64,
    // with their voltage
    pub(super) floating: Vec<(String, f64)>,
}

pub(super) fn judge(
    plan: &CellPlan,
    index: usize,
    run: &CellRun,
    earlier_plots: &mut HashSet<String>,
    vdd: f64,
) -> Result<Judged, String> {
    let state = clean_state(run, index, earlier_plots, ".op")?;
    let written = match run.written.get(index) {
        Some(Ok(values)) => Some(values),
        Some(Err(reason)) => return Err(reason.clone()),
        None => None,
    };

    let values = state_values(state, &plan.vectors())?;
    let (voltages, rest) = values.split_at(plan.outputs.len());
    let (currents, nets) = rest.split_at(plan.sources.len());
    let plan_state = &plan.states[index];

    // outputs at rails, nets as written
    let mut faults: Vec<String> = off_rail(plan, index, voltages, vdd).into_iter().collect();
    if let Some(written) = written {
        let share = RAIL_SHARE * vdd;
        for ((net, volts), wrote) in plan
            .nets
            .iter()
            .zip(nets)
            .zip(&written[plan.outputs.len()..])
        {
            if (volts - wrote).abs() > share {
                faults.push(format!(
                    "node xdut.{net} at {volts:.4} V, not the {wrote:.4} V that the write left (within {share:.3} V)"
                ));
            }
        }
    }
    if !faults.is_empty() {
        return Err(faults.join("; "));
    }
    let floating = plan
        .outputs
        .iter()
        .zip(voltages)
        .zip(&plan_state.rails)
        .filter(|(_, rail)| rail.is_none())
        .map(|((output, volts), _)| (output.port.clone(), *volts))
        .collect();

    // The currents sum to zero, so the power reads the sources at 0 V, whose branches ngspice
    // resolves, as characterisation does.
    let power: f64 = -plan
        .sources
        .iter()
        .zip(currents)
        .map(|(source, amps)| (plan.level(source, plan_state, vdd) - vdd) * amps)
        .sum::<f64>();
    // A tie cell draws exactly nothing and a decap draws rounding of either sign, so only a negative
    // power beyond the floor is refused.
    if !power.is_finite() || power < -FLOOR_AMPS * vdd {
        return Err(format!(
            "the reference power {power:e} W is negative beyond the floor of {:e} W",
            FLOOR_AMPS * vdd
        ));
    }
    Ok(Judged {
        watts: power,
        floating,
    })
}
