// Flip-flop and latch states

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use super::capacitance::Measurement;
use super::job::CellJob;
use crate::limits::{self, CHECK_FACTOR, LADDER};
use crate::liberty::sequential::Sequential;
use crate::liberty::view::CellView;
use crate::results::split;
use crate::results::{StateResult, StorageGroup};
use super::sweep::{self, CellPoint};
use crate::spice::deck::{options, Instance};
use crate::spice::netlist::Subckt;
use crate::spice::session::{error_lines, Session};

// write transient, in seconds
pub const EDGE_AT: f64 = 1e-9;
pub const CLOCK_AT: f64 = 3e-9;
pub const DATA_AT: f64 = 5e-9;
pub const STOP: f64 = 10e-9;
pub const RAMP: f64 = 100e-12;

/// The write holds the levels for a whole second. A stack net between two off devices is kicked
/// by the edges and then moved by leakage alone, so 5 ns after the edges sky130 dfrtp_1 still had
/// a_1462_47# at -0.26 V against 0.026 V at DC. A maximum step above SETTLE / 50 made the edges
/// fail with "timestep too small".
pub const SETTLE: f64 = 1.0;

/// share of vdd an internal net may drift
pub const NODE_SHARE: f64 = 0.10;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StoredJob {
    #[serde(flatten)]
    pub group: StorageGroup,
    /// named in every `when`
    pub output: String,
    /// with the shipped function (`IQ` or `IQ_N`)
    pub functions: Vec<(String, String)>,
    /// `when` variables in kit order
    pub order: Vec<String>,
    pub nodes: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StoredState {
    pub index: usize,
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    pub value: bool,
}

impl StoredJob {
    pub fn from_view(view: &CellView, inputs: &[String], subckt: &Subckt) -> Result<StoredJob, String> {
        let group = match (&view.ff, &view.latch) {
            (Some(ff), None) => StorageGroup::Ff(ff.clone()),
            (None, Some(latch)) => StorageGroup::Latch(latch.clone()),
            (Some(_), Some(_)) => return Err(format!("{}: both an ff and a latch group", view.name)),
            (None, None) => return Err(format!("{}: no ff or latch group", view.name)),
        };
        let (stored, inverted) = group.variables();
        let mut functions = Vec::new();
        for pin in view.pins.iter().filter(|p| p.direction == "output") {
            let function = pin.function.clone().unwrap_or_default();
            if &function != stored && &function != inverted {
                return Err(format!(
                    "{}: output {} has function `{function}`, and only the {} variables {stored} and {inverted} are characterised",
                    view.name,
                    pin.name,
                    group.kind()
                ));
            }
            functions.push((pin.name.clone(), function));
        }
        let output = functions
            .iter()
            .find(|(_, function)| function == stored)
            .map(|(pin, _)| pin.clone())
            .ok_or_else(|| format!("{}: no output carries {stored}", view.name))?;

        // kit variable order, for plain products
        let mut expected: Vec<String> = inputs.to_vec();
        expected.push(output.clone());
        let mut order = expected.clone();
        if let Some(when) = view.leakage.iter().find_map(|l| l.when.as_deref()) {
            let names: Vec<String> = when.split('&').map(|w| w.trim().trim_start_matches('!').to_string()).collect();
            let mut sorted = names.clone();
            sorted.sort();
            let mut wanted = expected.clone();
            wanted.sort();
            if sorted == wanted {
                order = names;
            }
        }

        let job = StoredJob { group, output, functions, order, nodes: subckt.internal_nodes() };
        job.clock(inputs)?;
        Ok(job)
    }

    /// pin and active level
    pub fn clock(&self, inputs: &[String]) -> Result<(String, bool), String> {
        clock_pin(&self.group.model()?, inputs)
    }

    pub fn holds(&self, levels: &BTreeMap<String, bool>, value: bool) -> Result<bool, String> {
        self.group.model()?.holds(&lookup(levels), value)
    }

    pub fn forced(&self, levels: &BTreeMap<String, bool>) -> Result<Option<bool>, String> {
        self.group.model()?.forced(&lookup(levels))
    }

    fn when(&self, inputs: &BTreeMap<String, bool>, value: bool) -> String {
        self.order
            .iter()
            .map(|name| {
                let high = if name == &self.output { value } else { inputs[name] };
                if high { name.clone() } else { format!("!{name}") }
            })
            .collect::<Vec<_>>()
            .join("&")
    }

    /// Bit i of the index drives `inputs[i]` and the top bit is the stored value.
    pub fn states(&self, inputs: &[String]) -> Result<(Vec<StoredState>, Vec<String>), String> {
        let model = self.group.model()?;
        clock_pin(&model, inputs)?;
        let mut reachable = Vec::new();
        let mut unreachable = Vec::new();
        for index in 0..2usize << inputs.len() {
            let levels = super::states::assignment(inputs, index);
            let value = index >> inputs.len() & 1 == 1;
            let when = self.when(&levels, value);
            if model.holds(&lookup(&levels), value)? {
                reachable.push(StoredState { index, when, inputs: levels, value });
            } else {
                unreachable.push(when);
            }
        }
        Ok((reachable, unreachable))
    }

    pub fn output_levels(&self, levels: &BTreeMap<String, bool>, value: bool) -> Result<Vec<(String, bool)>, String> {
        let model = self.group.model()?;
        let mut outputs = Vec::new();
        for (pin, function) in &self.functions {
            let level = model
                .variable(function, &lookup(levels), value)?
                .ok_or_else(|| format!("output {pin} has function `{function}`, which is no {} variable", model.group()))?;
            outputs.push((pin.clone(), level));
        }
        Ok(outputs)
    }

    fn loading_levels(&self, inputs: &[String], state: &StoredState) -> Result<BTreeMap<String, bool>, String> {
        let model = self.group.model()?;
        let (clock, rising) = clock_pin(&model, inputs)?;
        let mut best: Option<(usize, BTreeMap<String, bool>)> = None;
        for index in 0..1usize << inputs.len() {
            let levels = super::states::assignment(inputs, index);
            if levels[&clock] != rising {
                continue;
            }
            if model.asserted(&lookup(&levels))? != (false, false) {
                continue;
            }
            // A next_state that reads the stored value must load it from the opposite one.
            if model.captures(&lookup(&levels), !state.value)? != state.value {
                continue;
            }
            let distance = inputs.iter().filter(|pin| **pin != clock && levels[*pin] != state.inputs[*pin]).count();
            if best.as_ref().is_none_or(|(least, _)| distance < *least) {
                best = Some((distance, levels));
            }
        }
        best.map(|(_, levels)| levels).ok_or_else(|| format!("state {}: no input levels load {}", state.when, state.value as u8))
    }

    /// One active clock edge (or an open latch) with the loading levels, then the clock and the
    /// other pins move to the state's levels.
    pub fn write_waves(&self, inputs: &[String], state: &StoredState, vdd: f64) -> Result<BTreeMap<String, String>, String> {
        let (clock, rising) = self.clock(inputs)?;
        let loading = self.loading_levels(inputs, state)?;
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut waves = BTreeMap::new();
        for pin in inputs {
            let mut points: Vec<(f64, f64)> = Vec::new();
            if pin == &clock {
                let idle = volts(!rising);
                let active = volts(rising);
                let last = volts(state.inputs[pin]);
                points.extend([(0.0, idle), (EDGE_AT, idle), (EDGE_AT + RAMP, active), (CLOCK_AT, active), (CLOCK_AT + RAMP, last)]);
            } else {
                let first = volts(loading[pin]);
                let last = volts(state.inputs[pin]);
                points.extend([(0.0, first), (DATA_AT, first), (DATA_AT + RAMP, last)]);
            }
            points.push((STOP, points.last().map(|p| p.1).unwrap_or(0.0)));
            let text: Vec<String> = points.iter().map(|(t, v)| format!("{t:.3e} {v}")).collect();
            waves.insert(pin.clone(), format!("[ {} ]", text.join(" ")));
        }
        Ok(waves)
    }

    pub fn index(&self, inputs: &[String], levels: &BTreeMap<String, bool>, value: bool) -> Result<usize, String> {
        let mut index = (value as usize) << inputs.len();
        for (bit, pin) in inputs.iter().enumerate() {
            let high = levels.get(pin).copied().ok_or_else(|| format!("no level for input {pin}"))?;
            index |= (high as usize) << bit;
        }
        Ok(index)
    }

    /// The pin's side states hold the stored value through both edges. A flop with a clear or preset is
    /// measured where those force Q, from the ramp's low level. A flop without either is measured from a
    /// written state of each value, where nothing the ramp does can load the other one.
    pub fn plan(&self, inputs: &[String]) -> Result<Vec<Measurement>, String> {
        let model = self.group.model()?;
        let (clock, rising) = clock_pin(&model, inputs)?;
        let latch = model.is_latch();
        let forcing = !latch && model.has_clear_or_preset();
        let mut plan = Vec::new();
        for pin in inputs {
            let others: Vec<&String> = inputs.iter().filter(|p| *p != pin).collect();
            for index in 0..1usize << others.len() {
                let side: BTreeMap<String, bool> =
                    others.iter().enumerate().map(|(bit, name)| ((*name).clone(), index >> bit & 1 == 1)).collect();
                let at = |level: bool| {
                    let mut levels = side.clone();
                    levels.insert(pin.clone(), level);
                    levels
                };
                let (low, high) = (at(false), at(true));
                let edge = pin == &clock;

                // A latch side keeps the value at both ends of the ramp and opens at the written state.
                if latch {
                    for value in [false, true] {
                        if model.holds(&lookup(&low), value)?
                            && model.holds(&lookup(&high), value)?
                            && same_outputs(&model, &low, &high, value)?
                        {
                            plan.push(Measurement {
                                held: Some((self.output.clone(), value)),
                                start: Some(self.index(inputs, &low, value)?),
                                ..Measurement::logic(pin, side.clone(), true)
                            });
                        }
                    }
                    continue;
                }
                if forcing {
                    if let Some(held) = forced_side(&model, &low, &high, edge && rising)? {
                        plan.push(Measurement { held: Some((self.output.clone(), held)), ..Measurement::logic(pin, side, true) });
                    }
                    continue;
                }
                for value in [false, true] {
                    // other pins ramp, clock still
                    if edge && (model.captures(&lookup(&low), value)? != value || model.captures(&lookup(&high), value)? != value) {
                        continue;
                    }
                    plan.push(Measurement {
                        held: Some((self.output.clone(), value)),
                        start: Some(self.index(inputs, &low, value)?),
                        ..Measurement::logic(pin, side.clone(), true)
                    });
                }
            }
            if !plan.iter().any(|m| &m.pin == pin) {
                return Err(format!("pin {pin}: no side state holds the stored value while it ramps"));
            }
        }
        Ok(plan)
    }
}

fn lookup(levels: &BTreeMap<String, bool>) -> impl Fn(&str) -> Option<bool> + '_ {
    |name: &str| levels.get(name).copied()
}

fn clock_pin(model: &Sequential, inputs: &[String]) -> Result<(String, bool), String> {
    let (pin, rising) = model.trigger_pin()?;
    if !inputs.contains(&pin) {
        return Err(format!("{} `{}` names no input pin", model.names().0, model.trigger_text));
    }
    Ok((pin, rising))
}

/// value clear or preset hold
fn forced_side(
    model: &Sequential,
    low: &BTreeMap<String, bool>,
    high: &BTreeMap<String, bool>,
    rising_clock: bool,
) -> Result<Option<bool>, String> {
    let Some(held) = model.forced(&lookup(low))? else { return Ok(None) };
    let still = match model.forced(&lookup(high))? {
        Some(value) => value == held,
        None if rising_clock => model.captures(&lookup(high), held)? == held,
        None => true,
    };
    Ok((still && same_outputs(model, low, high, held)?).then_some(held))
}

// Clear and preset together may leave both variables at one level, so a ramp into or out of
// that state moves the inverted output while the stored value stays.
fn same_outputs(model: &Sequential, low: &BTreeMap<String, bool>, high: &BTreeMap<String, bool>, value: bool) -> Result<bool, String> {
    Ok(model.variable_levels(&lookup(low), value)? == model.variable_levels(&lookup(high), value)?)
}

/// The deck takes them at the next `reset`, which the caller issues once for every cell.
pub fn open_run(
    session: &mut Session,
    job: &CellJob,
    stored: &StoredJob,
    instance: &Instance,
    written: &[StateResult],
    step: &Measurement,
) -> Result<bool, String> {
    let Some(index) = step.start else { return Ok(false) };
    let state = written
        .iter()
        .find(|s| s.index == index)
        .ok_or_else(|| format!("pin {} side {}: stored state {index} was not written", step.pin, step.side_when()))?;
    let params = state_params(instance, stored, &state.inputs, &state.nodes, job.vdd, &state.when)?;
    alter_params(session, &job.name, &params)?;
    Ok(true)
}

/// checked against the held value
pub fn kept(session: &Session, job: &CellJob, stored: &StoredJob, instance: &Instance, step: &Measurement, time: &[f64]) -> Result<(), String> {
    let Some((_, value)) = &step.held else { return Ok(()) };
    let mut levels = step.side.clone();
    levels.insert(step.pin.clone(), false);
    let outputs = stored.output_levels(&levels, *value)?;
    let mut traces = BTreeMap::new();
    for (pin, _) in &outputs {
        if let Ok(trace) = session.vector(&instance.node(pin)) {
            traces.insert(pin.clone(), trace);
        }
    }
    check_run(step, &outputs, time, &traces, job.vdd)
}

/// Any point where an output left the held rail, from the initial point to the end.
pub fn check_run(
    measurement: &Measurement,
    outputs: &[(String, bool)],
    time: &[f64],
    traces: &BTreeMap<String, Vec<f64>>,
    vdd: f64,
) -> Result<(), String> {
    let name = format!("pin {} side {}", measurement.pin, measurement.side_when());
    for (pin, high) in outputs {
        let trace = traces.get(pin).ok_or_else(|| format!("{name}: output {pin} was not read"))?;
        if trace.is_empty() || trace.len() != time.len() {
            return Err(format!("{name}: output {pin} has {} points against {} times", trace.len(), time.len()));
        }
        for (voltage, at) in trace.iter().zip(time) {
            if let Some(problem) = sweep::rail_error(pin, *high, *voltage, vdd) {
                return Err(format!("{name}: {problem} at {:.3} ns, so the stored value moved", at * 1e9));
            }
        }
    }
    Ok(())
}

/// An output off its rail, or an internal net more than 10 % of vdd from its written value.
pub fn check(
    state: &StoredState,
    outputs: &[(String, bool)],
    settled: &CellPoint,
    written: &BTreeMap<String, f64>,
    nodes: &BTreeMap<String, f64>,
    vdd: f64,
) -> Result<(), String> {
    for (pin, high) in outputs {
        let voltage = settled.outputs.get(pin).copied().ok_or_else(|| format!("state {}: output {pin} was not read", state.when))?;
        if let Some(problem) = sweep::rail_error(pin, *high, voltage, vdd) {
            return Err(format!("state {}: {problem}", state.when));
        }
    }
    for (node, was) in written {
        let now = nodes.get(node).copied().ok_or_else(|| format!("state {}: node {node} was not read", state.when))?;
        if (now - was).abs() > NODE_SHARE * vdd {
            return Err(format!(
                "state {}: node {node} settled at {now:.4} V but was written at {was:.4} V, more than 10 % of {vdd} V apart",
                state.when
            ));
        }
    }
    Ok(())
}

/// Without its `.nodeset` line and a parameter with a numeric default, an internal net
/// would make the `.op` run cold without a word from ngspice.
pub fn check_deck(lines: &[String], instances: &[Instance], file: &std::path::Path) -> Result<(), String> {
    let mut params: BTreeMap<String, String> = BTreeMap::new();
    let mut nodesets: BTreeMap<String, String> = BTreeMap::new();
    let mut fixed: BTreeMap<String, f64> = BTreeMap::new();
    for (number, line) in lines.iter().enumerate() {
        let lower = line.trim().to_ascii_lowercase();
        if let Some(rest) = lower.strip_prefix(".param ") {
            for word in rest.split_whitespace() {
                if let Some((name, value)) = word.split_once('=') {
                    params.insert(name.to_string(), value.to_string());
                }
            }
        } else if let Some(rest) = lower.strip_prefix(".nodeset ") {
            let parsed = rest.trim().strip_prefix("v(").and_then(|r| r.split_once(")="));
            let garbled = || format!("{}:{}: cannot read nodeset line `{line}`", file.display(), number + 1);
            let (node, value) = parsed.ok_or_else(garbled)?;
            match value.strip_prefix('{').map(|r| r.strip_suffix('}')) {
                Some(Some(param)) if !param.is_empty() && !param.contains(['{', '}', ' ']) => {
                    nodesets.insert(node.to_string(), param.to_string());
                }
                Some(_) => return Err(garbled()),
                None => {
                    fixed.insert(node.to_string(), value.parse::<f64>().map_err(|_| garbled())?);
                }
            }
        }
    }
    for instance in instances {
        for (position, node) in instance.nodesets.iter().enumerate() {
            let net = instance.internal(node);
            let param = instance.nodeset_param(position);
            match nodesets.get(&net) {
                Some(found) if *found == param => {}
                Some(found) => return Err(format!("{}: nodeset of {net} reads parameter {found}, expected {param}", file.display())),
                None => return Err(format!("{}: no nodeset line for {net} of {}", file.display(), instance.cell)),
            }
            match params.get(&param) {
                Some(value) if value.parse::<f64>().is_ok() => {}
                Some(value) => return Err(format!("{}: nodeset parameter {param} has value `{value}`, not a number", file.display())),
                None => return Err(format!("{}: nodeset parameter {param} of {net} is not defined", file.display())),
            }
        }
        for (port, volts) in &instance.pin_nodesets {
            let net = instance.node(port);
            match fixed.get(&net) {
                Some(found) if found == volts => {}
                Some(found) => return Err(format!("{}: nodeset of {net} is {found} V, expected {volts} V", file.display())),
                None => return Err(format!("{}: no nodeset line for {net} of {}", file.display(), instance.cell)),
            }
        }
    }
    Ok(())
}

/// by name in the subcircuit
pub type Nodes = BTreeMap<String, f64>;

#[derive(Clone, Copy)]
pub struct SplitSource<'a> {
    pub family: crate::kit::Family,
    pub leaves: &'a [split::Leaf],
    pub gate_off: Option<&'a str>,
}

/// sources, internal nets and the split where read
pub type Settled = (CellPoint, Nodes, Option<Result<split::Split, String>>);

pub struct StoredCell<'a> {
    pub job: &'a CellJob,
    pub stored: &'a StoredJob,
    pub instance: &'a Instance,
    /// None without a split
    pub split: Option<SplitSource<'a>>,
    pub states: Vec<StoredState>,
    pub results: Vec<StateResult>,
    pub failed: Option<String>,
}

impl<'a> StoredCell<'a> {
    pub fn new(job: &'a CellJob, stored: &'a StoredJob, instance: &'a Instance) -> Result<StoredCell<'a>, String> {
        let (states, _) = stored.states(&job.inputs)?;
        Ok(StoredCell { job, stored, instance, split: None, states, results: Vec::new(), failed: None })
    }

    fn voltages(&self, state: &StoredState) -> BTreeMap<String, f64> {
        let mut voltages: BTreeMap<String, f64> = self.job.supplies.iter().map(|s| (s.port.clone(), s.voltage)).collect();
        for (pin, high) in &state.inputs {
            voltages.insert(pin.clone(), if *high { self.job.vdd } else { 0.0 });
        }
        voltages
    }
}

fn run(session: &mut Session, command: &str) -> Result<Vec<String>, String> {
    session.command(command).map_err(|e| e.to_string())
}

/// One transient for every listed cell. A cell whose outputs did not take the value fails alone.
pub fn write(session: &mut Session, cells: &[(&StoredCell, &StoredState)]) -> Result<Vec<Result<Nodes, String>>, String> {
    for (cell, state) in cells {
        for (pin, wave) in cell.stored.write_waves(&cell.job.inputs, state, cell.job.vdd)? {
            run(session, &format!("alter @{}[pwl] = {wave}", cell.instance.source(&pin)))?;
        }
    }
    run(session, "destroy all")?;
    run(session, &format!("option {}", options(LADDER[0])))?;
    let lines = sweep::transient(session, &format!("tran {:e} {:e} 0 {:e}", RAMP / 10.0, SETTLE, SETTLE / 50.0))
        .map_err(|reason| format!("write transient failed: {reason}"))?;
    let errors = error_lines(&lines);
    let plot = session.current_plot().map_err(|e| e.to_string())?;
    if !errors.is_empty() || !plot.starts_with("tran") {
        return Err(format!("write transient failed: {} (plot {plot})", errors.join(" | ")));
    }
    let last = |session: &Session, name: &str| -> Result<f64, String> {
        let values = session.vector(name).map_err(|e| e.to_string())?;
        values.last().copied().ok_or_else(|| format!("vector {name} is empty"))
    };
    let mut written = Vec::new();
    for (cell, state) in cells {
        let mut nodes = BTreeMap::new();
        for node in &cell.stored.nodes {
            nodes.insert(node.clone(), last(session, &cell.instance.internal(node))?);
        }
        let mut outcome = Ok(nodes);
        for (pin, high) in cell.stored.output_levels(&state.inputs, state.value)? {
            let voltage = last(session, &cell.instance.node(&pin))?;
            if let Some(problem) = sweep::rail_error(&pin, high, voltage, cell.job.vdd) {
                outcome = Err(format!("state {}: the write transient left {problem}", state.when));
                break;
            }
        }
        written.push(outcome);
    }
    Ok(written)
}

pub fn state_params(
    instance: &Instance,
    stored: &StoredJob,
    inputs: &BTreeMap<String, bool>,
    written: &Nodes,
    vdd: f64,
    when: &str,
) -> Result<Vec<(String, f64)>, String> {
    let mut params: Vec<(String, f64)> = inputs.iter().map(|(pin, high)| (instance.param(pin), if *high { vdd } else { 0.0 })).collect();
    for (position, node) in stored.nodes.iter().enumerate() {
        let value = written.get(node).ok_or_else(|| format!("state {when}: no written value of node {node}"))?;
        params.push((instance.nodeset_param(position), *value));
    }
    Ok(params)
}

/// The deck takes them at the next `reset`.
pub fn alter_params(session: &mut Session, cell: &str, params: &[(String, f64)]) -> Result<(), String> {
    for (name, value) in params {
        let lines = run(session, &format!("alterparam {name}={value:e}"))?;
        let errors = error_lines(&lines);
        if !errors.is_empty() {
            return Err(format!("{cell}: nodeset parameter {name} was not set: {}", errors.join(" | ")));
        }
    }
    Ok(())
}

/// Options set by command do not survive the `reset`, so every `.op` below issues them again.
pub fn hold(session: &mut Session, cells: &[(&StoredCell, &StoredState, &BTreeMap<String, f64>)]) -> Result<(), String> {
    for (cell, state, written) in cells {
        let params = state_params(cell.instance, cell.stored, &state.inputs, written, cell.job.vdd, &state.when)?;
        alter_params(session, &cell.job.name, &params)?;
    }
    reset(session)
}

pub fn reset(session: &mut Session) -> Result<(), String> {
    let lines = run(session, "reset")?;
    let errors = error_lines(&lines);
    if !errors.is_empty() {
        return Err(format!("reset failed: {}", errors.join(" | ")));
    }
    Ok(())
}

/// internal nets included
pub fn settle(session: &mut Session, gmin: f64, cells: &[(&StoredCell, &StoredState)]) -> Result<Vec<Settled>, String> {
    let voltages: Vec<BTreeMap<String, f64>> = cells.iter().map(|(cell, state)| cell.voltages(state)).collect();
    let list: Vec<_> = cells.iter().zip(&voltages).map(|((cell, _), v)| (cell.job, cell.instance, v)).collect();
    let mut saves = Vec::new();
    if let Some(family) = cells.iter().find_map(|(cell, _)| cell.split.map(|source| source.family)) {
        let leaves: Vec<split::Leaf> = cells.iter().filter_map(|(cell, _)| cell.split.map(|s| s.leaves)).flatten().cloned().collect();
        saves = split::save_commands(family, &leaves);
    }
    let point = sweep::operating_point(session, gmin, &list, &saves)?;
    let mut out = Vec::new();
    for ((cell, _), cell_point) in cells.iter().zip(point.cells) {
        let mut nodes = BTreeMap::new();
        for node in &cell.stored.nodes {
            nodes.insert(node.clone(), session.scalar(&cell.instance.internal(node)).map_err(|e| e.to_string())?);
        }
        let parts = cell
            .split
            .map(|source| split::read(split::sent(&point.sent), source.family, source.leaves, cell.job.vdd, source.gate_off));
        out.push((cell_point, nodes, parts));
    }
    Ok(out)
}

fn accept(
    cell: &StoredCell,
    state: &StoredState,
    gmin: f64,
    written: &BTreeMap<String, f64>,
    first: &Settled,
    again: &Settled,
) -> Result<StateResult, String> {
    let vdd = cell.job.vdd;
    let outputs = cell.stored.output_levels(&state.inputs, state.value)?;
    check(state, &outputs, &first.0, written, &first.1, vdd)?;
    check(state, &outputs, &again.0, written, &again.1, vdd)?;
    let (point, check_point) = (&first.0, &again.0);
    limits::accept_power(point.power, check_point.power, vdd)?;
    let split = match &first.2 {
        Some(Ok(split)) => Some(split.clone().closed(point.power)),
        Some(Err(reason)) => return Err(reason.clone()),
        None => None,
    };
    Ok(StateResult {
        index: state.index,
        when: state.when.clone(),
        inputs: state.inputs.clone(),
        power: point.power,
        power_check: check_point.power,
        gmin,
        currents: point.currents.clone(),
        current_sum: point.currents.values().sum(),
        outputs: point.outputs.clone(),
        nodes: first.1.clone(),
        floating: BTreeMap::new(),
        held: Vec::new(),
        split,
    })
}

/// write, hold, gmin ladder
pub fn sweep(session: &mut Session, cells: &mut [StoredCell], worker: usize) -> Result<(), String> {
    let started = std::time::Instant::now();
    let most = cells.iter().map(|c| c.states.len()).max().unwrap_or(0);
    for step in 0..most {
        if most > 0 && (step + 1 == most || (step + 1) % most.div_ceil(4).max(1) == 0) {
            eprintln!("worker {worker}: stored states {}/{most}", step + 1);
        }
        let active: Vec<usize> = (0..cells.len()).filter(|&i| cells[i].failed.is_none() && step < cells[i].states.len()).collect();
        if active.is_empty() {
            continue;
        }

        // write transient
        let pairs: Vec<(&StoredCell, &StoredState)> = active.iter().map(|&i| (&cells[i], &cells[i].states[step])).collect();
        let written = write(session, &pairs)?;
        if session.is_dead() {
            return Err("ngspice exited during a write transient".into());
        }
        let mut held = Vec::new();
        let mut failures = Vec::new();
        for (&i, outcome) in active.iter().zip(written) {
            match outcome {
                Ok(nodes) => held.push((i, nodes)),
                Err(reason) => failures.push((i, reason)),
            }
        }

        // hold `.op`
        let triples: Vec<_> = held.iter().map(|(i, nodes)| (&cells[*i], &cells[*i].states[step], nodes)).collect();
        hold(session, &triples)?;

        // gmin ladder, checked at ten times
        let mut pending: Vec<usize> = (0..held.len()).collect();
        let mut reasons: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        let mut carried = None;
        let mut accepted = Vec::new();
        for &gmin in LADDER.iter() {
            let pairs: Vec<(&StoredCell, &StoredState)> = pending.iter().map(|&k| (&cells[held[k].0], &cells[held[k].0].states[step])).collect();
            let first = match carried.take() {
                Some(points) => points,
                None => settle(session, gmin, &pairs),
            };
            let again = settle(session, gmin * CHECK_FACTOR, &pairs);
            if session.is_dead() {
                return Err("ngspice exited".into());
            }
            let (taken, still) = sweep::judge_rung(gmin, &pending, (&first, &again), &mut reasons, |first, again, slot, k| {
                let cell = &cells[held[k].0];
                accept(cell, &cell.states[step], gmin, &held[k].1, &first[slot], &again[slot])
            });
            accepted.extend(taken.into_iter().map(|(k, result)| (held[k].0, result)));
            // check opens the next rung
            carried = match again {
                Ok(points) if still.len() == pending.len() => Some(Ok(points)),
                Ok(points) => {
                    let kept = pending.iter().zip(points).filter(|(k, _)| still.contains(k)).map(|(_, p)| p).collect();
                    Some(Ok(kept))
                }
                Err(reason) => Some(Err(reason)),
            };
            pending = still;
            if pending.is_empty() {
                break;
            }
        }
        for (i, result) in accepted {
            cells[i].results.push(result);
        }
        for k in pending {
            let (i, _) = held[k];
            let tried = reasons.remove(&k).unwrap_or_default();
            failures.push((i, format!("state {} failed on every gmin rung ({})", cells[i].states[step].when, tried.join("; "))));
        }
        for (i, reason) in failures {
            cells[i].failed.get_or_insert(reason);
        }
    }
    let total: usize = cells.iter().map(|c| c.results.len()).sum();
    eprintln!("worker {worker}: {total} stored states in {:.2} s", started.elapsed().as_secs_f64());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::sweep::CellPoint;
    use crate::liberty::view::{FfView, LatchView};

    fn flop(clear: Option<&str>, preset: Option<&str>) -> StoredJob {
        StoredJob {
            group: StorageGroup::Ff(FfView {
                outputs: ("IQ".into(), "IQ_N".into()),
                clocked_on: Some("CLK".into()),
                next_state: Some("D".into()),
                clear: clear.map(String::from),
                preset: preset.map(String::from),
                clear_preset_var1: None,
                clear_preset_var2: None,
            }),
            output: "Q".into(),
            functions: vec![("Q".into(), "IQ".into())],
            order: ["RESET_B", "CLK", "D", "Q"].map(String::from).to_vec(),
            nodes: vec!["a".into(), "b".into()],
        }
    }

    fn ff(job: &mut StoredJob) -> &mut FfView {
        match &mut job.group {
            StorageGroup::Ff(ff) => ff,
            StorageGroup::Latch(_) => unreachable!(),
        }
    }

    fn inputs() -> Vec<String> {
        ["CLK", "D", "RESET_B"].map(String::from).to_vec()
    }

    #[test]
    fn twelve_states_and_four_out_of_reach() {
        let (states, unreachable) = flop(Some("!RESET_B"), None).states(&inputs()).unwrap();
        assert_eq!(states.len(), 12);
        assert_eq!(unreachable.len(), 4);
        assert!(unreachable.iter().all(|w| w.starts_with("!RESET_B") && w.ends_with("&Q")), "{unreachable:?}");
        assert_eq!(states[0].when, "!RESET_B&!CLK&!D&!Q");
        assert!(states.iter().any(|s| s.when == "RESET_B&CLK&D&!Q"));
        let again: Vec<String> = flop(Some("!RESET_B"), None).states(&inputs()).unwrap().0.into_iter().map(|s| s.when).collect();
        assert_eq!(again, states.iter().map(|s| s.when.clone()).collect::<Vec<_>>());
    }

    #[test]
    fn write_clocks_the_value_in_then_moves_to_the_state() {
        let job = flop(Some("!RESET_B"), None);
        let (states, _) = job.states(&inputs()).unwrap();
        let state = states.iter().find(|s| s.when == "RESET_B&!CLK&!D&Q").unwrap();
        let waves = job.write_waves(&inputs(), state, 1.8).unwrap();
        assert!(waves["CLK"].starts_with("[ 0.000e0 0 1.000e-9 0 1.100e-9 1.8 3.000e-9 1.8 3.100e-9 0 "), "{}", waves["CLK"]);
        assert!(waves["D"].starts_with("[ 0.000e0 1.8 5.000e-9 1.8 5.100e-9 0 "), "{}", waves["D"]);
        assert!(waves["RESET_B"].starts_with("[ 0.000e0 1.8 5.000e-9 1.8"), "{}", waves["RESET_B"]);

        // clear asserted, loaded released
        let cleared = states.iter().find(|s| s.when == "!RESET_B&CLK&D&!Q").unwrap();
        let waves = job.write_waves(&inputs(), cleared, 1.8).unwrap();
        assert!(waves["RESET_B"].starts_with("[ 0.000e0 1.8 5.000e-9 1.8 5.100e-9 0 "), "{}", waves["RESET_B"]);
        assert!(waves["D"].starts_with("[ 0.000e0 0 "), "{}", waves["D"]);
    }

    #[test]
    fn clear_and_preset_together_need_their_variable() {
        let mut job = flop(Some("!RESET_B"), Some("!SET_B"));
        let levels: BTreeMap<String, bool> = [("RESET_B".to_string(), false), ("SET_B".to_string(), false)].into();
        assert!(job.forced(&levels).is_err());
        ff(&mut job).clear_preset_var1 = Some("L".into());
        assert_eq!(job.forced(&levels).unwrap(), Some(false));
        ff(&mut job).clear_preset_var1 = Some("H".into());
        assert_eq!(job.forced(&levels).unwrap(), Some(true));

        // both low with both asserted
        ff(&mut job).clear_preset_var1 = Some("L".into());
        ff(&mut job).clear_preset_var2 = Some("L".into());
        job.functions.push(("Q_N".into(), "IQ_N".into()));
        assert_eq!(job.output_levels(&levels, false).unwrap(), [("Q".to_string(), false), ("Q_N".to_string(), false)]);
        let released: BTreeMap<String, bool> = [("RESET_B".to_string(), true), ("SET_B".to_string(), false)].into();
        assert_eq!(job.output_levels(&released, true).unwrap(), [("Q".to_string(), true), ("Q_N".to_string(), false)]);

        // SET_B ramp with RESET_B low
        let inputs: Vec<String> = ["CLK", "D", "RESET_B", "SET_B"].map(String::from).to_vec();
        job.order = inputs.iter().cloned().chain(["Q".to_string()]).collect();
        let plan = job.plan(&inputs).unwrap();
        assert!(plan.iter().filter(|m| m.pin == "SET_B").all(|m| m.side["RESET_B"]), "{:?}", plan.iter().map(Measurement::side_when).collect::<Vec<_>>());
        assert!(plan.iter().any(|m| m.pin == "SET_B"));
    }

    #[test]
    fn capacitance_sides_hold_the_stored_value() {
        let plan = flop(Some("!RESET_B"), None).plan(&inputs()).unwrap();
        let sides = |pin: &str| plan.iter().filter(|m| m.pin == pin).count();
        // clear asserted for CLK and D
        assert_eq!((sides("CLK"), sides("D"), sides("RESET_B")), (2, 2, 4));
        assert!(plan.iter().filter(|m| m.pin != "RESET_B").all(|m| !m.side["RESET_B"]));

        assert!(plan.iter().all(|m| m.held == Some(("Q".into(), false)) && m.start.is_none()));
    }

    fn plain(next_state: Option<&str>, inputs: &[&str]) -> (StoredJob, Vec<String>) {
        let mut job = flop(None, None);
        ff(&mut job).next_state = next_state.map(String::from);
        job.order = inputs.iter().chain(&["Q"]).map(|s| s.to_string()).collect();
        (job, inputs.iter().map(|s| s.to_string()).collect())
    }

    fn sides(plan: &[Measurement], pin: &str) -> Vec<String> {
        plan.iter().filter(|m| m.pin == pin).map(Measurement::side_when).collect()
    }

    #[test]
    fn flop_without_clear_starts_from_a_written_state_of_each_value() {
        let (job, inputs) = plain(Some("D"), &["CLK", "D"]);
        let plan = job.plan(&inputs).unwrap();

        // edge loads D, so D in Q
        assert_eq!(sides(&plan, "CLK"), ["!D&!Q", "D&Q"]);
        assert_eq!(sides(&plan, "D"), ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]);

        // starts with ramped pin low
        let (states, unreachable) = job.states(&inputs).unwrap();
        assert!(unreachable.is_empty());
        for m in &plan {
            let state = states.iter().find(|s| Some(s.index) == m.start).unwrap();
            let (_, value) = m.held.clone().unwrap();
            assert_eq!(state.value, value, "{}", m.side_when());
            assert!(!state.inputs[&m.pin]);
            assert!(m.side.iter().all(|(pin, level)| state.inputs[pin] == *level), "{} against {}", m.side_when(), state.when);
        }
    }

    #[test]
    fn a_side_where_the_clock_would_move_q_is_refused() {
        let (job, inputs) = plain(Some("D"), &["CLK", "D"]);
        let clock = sides(&job.plan(&inputs).unwrap(), "CLK");
        assert!(!clock.contains(&"D&!Q".to_string()) && !clock.contains(&"!D&Q".to_string()), "{clock:?}");

        // enable flop
        let (job, inputs) = plain(Some("(D&DE) | (IQ&!DE)"), &["CLK", "D", "DE"]);
        assert_eq!(sides(&job.plan(&inputs).unwrap(), "CLK"), ["!D&!DE&!Q", "!D&!DE&Q", "D&!DE&!Q", "D&!DE&Q", "!D&DE&!Q", "D&DE&Q"]);

        // scan with enable (sedfxtp)
        let (job, inputs) = plain(Some("(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)"), &["CLK", "D", "DE", "SCD", "SCE"]);
        let plan = job.plan(&inputs).unwrap();
        let counts: Vec<usize> = inputs.iter().map(|pin| sides(&plan, pin).len()).collect();
        assert_eq!(counts, [20, 32, 32, 32, 32]);

        // toggle keeps nothing
        let (job, inputs) = plain(Some("!IQ"), &["CLK"]);
        let error = job.plan(&inputs).unwrap_err();
        assert_eq!(error, "pin CLK: no side state holds the stored value while it ramps");
    }

    #[test]
    fn missing_or_garbled_next_state_fails_the_plan() {
        let (job, inputs) = plain(None, &["CLK", "D"]);
        assert_eq!(job.plan(&inputs).unwrap_err(), "ff group has no next_state");
        let (job, inputs) = plain(Some("D&("), &["CLK", "D"]);
        assert!(job.plan(&inputs).unwrap_err().starts_with("next_state: "));
        let (job, inputs) = plain(Some("D&E"), &["CLK", "D"]);
        assert!(job.plan(&inputs).unwrap_err().contains('E'));
        let (mut job, inputs) = plain(Some("D"), &["CLK", "D"]);
        ff(&mut job).clocked_on = None;
        assert!(job.plan(&inputs).unwrap_err().contains("no clocked_on"));
    }

    #[test]
    fn a_run_keeps_q_only_at_its_rail() {
        let (mut job, inputs) = plain(Some("D"), &["CLK", "D"]);
        job.functions.push(("Q_N".into(), "IQ_N".into()));
        let plan = job.plan(&inputs).unwrap();
        let step = plan.iter().find(|m| m.pin == "CLK" && m.side_when() == "!D&!Q").unwrap();
        let outputs = job.output_levels(&step.side, false).unwrap();
        let time = [0.0, 1e-9, 2e-9];
        let traces = |q: f64, q_n: f64| -> BTreeMap<String, Vec<f64>> {
            [("Q".to_string(), vec![0.0, q, 0.0]), ("Q_N".to_string(), vec![1.8, q_n, 1.8])].into()
        };

        // 10 % of vdd either rail
        assert!(check_run(step, &outputs, &time, &traces(0.179, 1.8 - 0.179), 1.8).is_ok());
        let q = check_run(step, &outputs, &time, &traces(0.181, 1.8), 1.8).unwrap_err();
        assert!(q.starts_with("pin CLK side !D&!Q: output Q at 0.1810 V") && q.contains("at 1.000 ns"), "{q}");
        let q_n = check_run(step, &outputs, &time, &traces(0.0, 1.8 - 0.181), 1.8).unwrap_err();
        assert!(q_n.starts_with("pin CLK side !D&!Q: output Q_N"), "{q_n}");

        // missing, empty or misaligned trace
        let mut missing = traces(0.0, 1.8);
        missing.remove("Q_N");
        assert!(check_run(step, &outputs, &time, &missing, 1.8).unwrap_err().contains("output Q_N was not read"));
        let mut short = traces(0.0, 1.8);
        short.get_mut("Q").unwrap().pop();
        assert!(check_run(step, &outputs, &time, &short, 1.8).unwrap_err().contains("2 points against 3 times"));
        let empty: BTreeMap<String, Vec<f64>> = [("Q".to_string(), vec![]), ("Q_N".to_string(), vec![])].into();
        assert!(check_run(step, &outputs, &[], &empty, 1.8).is_err());
    }

    #[test]
    fn clocked_on_must_be_one_pin() {
        let mut job = flop(Some("!RESET_B"), None);
        ff(&mut job).clocked_on = Some("CLK&GATE".into());
        assert!(job.clock(&inputs()).unwrap_err().contains("not a single pin"));
        ff(&mut job).clocked_on = Some("!CLK_N".into());
        assert!(job.clock(&inputs()).unwrap_err().contains("names no input"));
    }

    fn latch(enable: Option<&str>, data_in: Option<&str>, clear: Option<&str>) -> (StoredJob, Vec<String>) {
        let mut job = flop(None, None);
        job.group = StorageGroup::Latch(LatchView {
            outputs: ("IQ".into(), "IQ_N".into()),
            enable: enable.map(String::from),
            data_in: data_in.map(String::from),
            clear: clear.map(String::from),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        });
        let inputs: Vec<String> = match clear {
            Some(_) => ["RESET_B", "D", "GATE"].map(String::from).to_vec(),
            None => ["D", "GATE"].map(String::from).to_vec(),
        };
        job.order = inputs.iter().cloned().chain(["Q".to_string()]).collect();
        (job, inputs)
    }

    #[test]
    fn an_open_latch_has_one_state_and_a_closed_one_two() {
        let (job, inputs) = latch(Some("GATE"), Some("D"), None);
        let (states, unreachable) = job.states(&inputs).unwrap();
        let whens: Vec<&str> = states.iter().map(|s| s.when.as_str()).collect();
        assert_eq!(whens, ["!D&!GATE&!Q", "D&!GATE&!Q", "!D&GATE&!Q", "!D&!GATE&Q", "D&!GATE&Q", "D&GATE&Q"]);
        assert_eq!(unreachable, ["D&GATE&!Q", "!D&GATE&Q"]);

        // active-low enable
        let (mut job, _) = latch(Some("!GATE_N"), Some("D"), None);
        let inputs: Vec<String> = ["D", "GATE_N"].map(String::from).to_vec();
        job.order = ["D", "GATE_N", "Q"].map(String::from).to_vec();
        let (_, unreachable) = job.states(&inputs).unwrap();
        assert_eq!(unreachable, ["D&!GATE_N&!Q", "!D&!GATE_N&Q"]);

        // clear beats open latch
        let (job, inputs) = latch(Some("GATE"), Some("D"), Some("!RESET_B"));
        let (states, unreachable) = job.states(&inputs).unwrap();
        assert_eq!((states.len(), unreachable.len()), (10, 6));
        assert!(unreachable.contains(&"RESET_B&D&GATE&!Q".to_string()) && unreachable.contains(&"!RESET_B&D&GATE&Q".to_string()));
        assert!(states.iter().any(|s| s.when == "!RESET_B&D&GATE&!Q"));
    }

    #[test]
    fn latch_write_opens_with_d_at_the_value_and_closes() {
        let (job, inputs) = latch(Some("!GATE_N"), Some("D"), None);
        let inputs: Vec<String> = inputs.iter().map(|p| if p == "GATE" { "GATE_N".to_string() } else { p.clone() }).collect();
        let mut job = job;
        job.order = ["D", "GATE_N", "Q"].map(String::from).to_vec();
        let (states, _) = job.states(&inputs).unwrap();
        let state = states.iter().find(|s| s.when == "!D&GATE_N&Q").unwrap();
        let waves = job.write_waves(&inputs, state, 1.8).unwrap();
        assert!(waves["GATE_N"].starts_with("[ 0.000e0 1.8 1.000e-9 1.8 1.100e-9 0 3.000e-9 0 3.100e-9 1.8 "), "{}", waves["GATE_N"]);
        assert!(waves["D"].starts_with("[ 0.000e0 1.8 5.000e-9 1.8 5.100e-9 0 "), "{}", waves["D"]);
    }

    #[test]
    fn latch_capacitance_sides_keep_q() {
        let (job, inputs) = latch(Some("GATE"), Some("D"), None);
        let plan = job.plan(&inputs).unwrap();

        // D ramps with latch closed
        assert_eq!(sides(&plan, "D"), ["!GATE&!Q", "!GATE&Q"]);
        assert_eq!(sides(&plan, "GATE"), ["!D&!Q", "D&Q"]);
        let (states, _) = job.states(&inputs).unwrap();
        for m in &plan {
            let state = states.iter().find(|s| Some(s.index) == m.start).unwrap();
            assert_eq!(Some(state.value), m.held.as_ref().map(|(_, v)| *v));
            assert!(!state.inputs[&m.pin]);
        }

        // RESET_B ramp keeps 0
        let (job, inputs) = latch(Some("GATE"), Some("D"), Some("!RESET_B"));
        let plan = job.plan(&inputs).unwrap();
        assert_eq!(sides(&plan, "RESET_B"), ["!D&!GATE&!Q", "D&!GATE&!Q", "!D&GATE&!Q"]);
        assert_eq!(sides(&plan, "D"), ["!GATE&!RESET_B&!Q", "!GATE&RESET_B&!Q", "!GATE&RESET_B&Q", "GATE&!RESET_B&!Q"]);
    }

    #[test]
    fn missing_or_garbled_latch_group_fails() {
        let (job, inputs) = latch(None, Some("D"), None);
        assert_eq!(job.states(&inputs).unwrap_err(), "latch group has no enable");
        assert_eq!(job.plan(&inputs).unwrap_err(), "latch group has no enable");
        let (job, inputs) = latch(Some("GATE"), None, None);
        assert_eq!(job.plan(&inputs).unwrap_err(), "latch group has no data_in");
        assert!(job.states(&inputs).unwrap_err().contains("no data_in"));
        let (job, inputs) = latch(Some("GATE"), Some("D&("), None);
        assert!(job.states(&inputs).unwrap_err().starts_with("data_in: "));
        let (job, inputs) = latch(Some("GATE&D"), Some("D"), None);
        assert!(job.states(&inputs).unwrap_err().contains("enable `GATE&D` is not a single pin"));
        let (job, inputs) = latch(Some("G"), Some("D"), None);
        assert!(job.states(&inputs).unwrap_err().contains("names no input"));
    }

    #[test]
    fn latch_state_that_does_not_hold_is_refused() {
        let (job, inputs) = latch(Some("GATE"), Some("D"), None);
        let (states, _) = job.states(&inputs).unwrap();
        let state = states.iter().find(|s| s.when == "D&!GATE&Q").unwrap();
        let outputs = job.output_levels(&state.inputs, true).unwrap();
        let written: BTreeMap<String, f64> = [("a".to_string(), 1.8), ("b".to_string(), 0.0)].into();
        assert!(check(state, &outputs, &point(1.8), &written, &written, 1.8).is_ok());
        let flipped = check(state, &outputs, &point(0.0), &written, &written, 1.8).unwrap_err();
        assert!(flipped.contains("D&!GATE&Q") && flipped.contains("output Q"), "{flipped}");
        let moved: BTreeMap<String, f64> = [("a".to_string(), 1.8 - 0.181), ("b".to_string(), 0.0)].into();
        assert!(check(state, &outputs, &point(1.8), &written, &moved, 1.8).unwrap_err().contains("node a"));
    }

    fn point(q: f64) -> CellPoint {
        CellPoint { power: 1e-12, currents: BTreeMap::new(), outputs: [("Q".to_string(), q)].into() }
    }

    #[test]
    fn acceptance_limits() {
        let job = flop(Some("!RESET_B"), None);
        let (states, _) = job.states(&inputs()).unwrap();
        let state = states.iter().find(|s| s.when == "RESET_B&!CLK&D&Q").unwrap();
        let outputs = job.output_levels(&state.inputs, true).unwrap();
        let written: BTreeMap<String, f64> = [("a".to_string(), 1.8), ("b".to_string(), 0.0)].into();
        let near = |a: f64, b: f64| -> BTreeMap<String, f64> { [("a".to_string(), a), ("b".to_string(), b)].into() };

        // 0.18 V either side
        assert!(check(state, &outputs, &point(1.8), &written, &near(1.8 - 0.179, 0.179), 1.8).is_ok());
        let low = check(state, &outputs, &point(1.8), &written, &near(1.8 - 0.181, 0.0), 1.8).unwrap_err();
        assert!(low.contains("RESET_B&!CLK&D&Q") && low.contains("node a"), "{low}");
        let high = check(state, &outputs, &point(1.8), &written, &near(1.8, 0.181), 1.8).unwrap_err();
        assert!(high.contains("node b"), "{high}");

        // Q off its rail
        let flipped = check(state, &outputs, &point(0.0), &written, &near(1.8, 0.0), 1.8).unwrap_err();
        assert!(flipped.contains("RESET_B&!CLK&D&Q") && flipped.contains("output Q"), "{flipped}");
        let missing = check(state, &outputs, &point(1.8), &written, &near(1.8, 0.0).into_iter().take(1).collect(), 1.8).unwrap_err();
        assert!(missing.contains("node b was not read"), "{missing}");
    }
}
