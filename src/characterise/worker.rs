use std::collections::BTreeMap;
use std::path::Path;

use super::bus_hold::{self, Keeper};
use super::capacitance::{self, Measurement};
use super::function::minimise;
use super::job::{CellJob, Job};
use crate::results::{CellFailure, CellResult, FunctionResult, PhaseSeconds, PinCapacitance, StateResult, StoredResult, WorkerOutput};
use crate::results::split::{self, Leaf, Split};
use super::states;
use super::stored::{self, StoredCell};
use super::sweep::{self, CellPoint};
use crate::limits::{self, CHECK_FACTOR, LADDER};
use super::three_state::{self, Held};
use crate::liberty::expr::{parse_expr, Expr};
use crate::spice::deck::{self, DeckInput, Instance, SourceSpec};
use crate::spice::session::{error_lines, Session};

struct Live<'a> {
    job: &'a CellJob,
    instance: Instance,
    functions: Vec<Expr>,
    voltages: BTreeMap<String, f64>,
    states: Vec<StateResult>,
    capacitance: Vec<PinCapacitance>,
    held: Option<Held>,
    keeper: Option<Keeper>,
    output_capacitance: Vec<PinCapacitance>,
    failed: Option<String>,
    leaves: Result<Vec<Leaf>, String>,
}

impl Live<'_> {
    /// A bus holder's high state is read on the copy its keeper holds high.
    fn read_on(&self, state: usize) -> (&Instance, &Result<Vec<Leaf>, String>) {
        match &self.keeper {
            Some(keeper) if Keeper::is_high(state) => (&keeper.high, &keeper.leaves),
            _ => (&self.instance, &self.leaves),
        }
    }
}

/// held copies in copy order
struct Reading {
    point: CellPoint,
    held: Vec<CellPoint>,
    split: Option<Result<Split, String>>,
}

/// One deck and one model load for every state of every cell.
pub fn run(job: &Job) -> WorkerOutput {
    let fingerprint = job.fingerprint.digest();
    let mut output = WorkerOutput {
        run: job.run.clone(),
        kit: job.kit.clone(),
        corner: job.corner.clone(),
        worker: job.worker,
        fingerprint: fingerprint.clone(),
        model_loads: 0,
        cells: Vec::new(),
        failures: Vec::new(),
        group_error: None,
        inputs_differ: Vec::new(),
        seconds: PhaseSeconds::default(),
        peak_kb: 0,
    };
    let log = job.run_dir.join("ngspice.log");
    let log_name = log.display().to_string();
    if let Err(err) = std::fs::create_dir_all(&job.run_dir) {
        output.group_error = Some(format!("{}: {err}", job.run_dir.display()));
        return output;
    }
    let _ = std::fs::remove_file(&log);

    // inputs before any model loads
    let differences = job.fingerprint.differences_here();
    if !differences.is_empty() {
        output.inputs_differ = differences;
        return output;
    }
    match simulate(job, &log, &mut output) {
        Ok(cells) => {
            for cell in cells {
                match cell {
                    Ok(result) => output.cells.push(CellResult { fingerprint: fingerprint.clone(), ..result }),
                    Err((name, reason)) => {
                        output.failures.push(CellFailure { cell: name, reason, log: log_name.clone(), fingerprint: fingerprint.clone() })
                    }
                }
            }
        }
        Err(reason) => output.group_error = Some(reason),
    }
    output.peak_kb = peak_memory_kb();
    output
}

fn peak_memory_kb() -> u64 {
    let status = std::fs::read_to_string("/proc/self/status").unwrap_or_default();
    let line = status.lines().find(|line| line.starts_with("VmHWM:")).unwrap_or_default();
    line.split_whitespace().nth(1).and_then(|kb| kb.parse().ok()).unwrap_or(0)
}

type CellOutcome = Result<CellResult, (String, String)>;

/// Sources start at the first state, every input low.
pub fn instance(index: usize, cell: &CellJob) -> (Instance, BTreeMap<String, f64>) {
    let mut sources: Vec<SourceSpec> =
        cell.supplies.iter().map(|s| SourceSpec { port: s.port.clone(), voltage: s.voltage, input: false }).collect();
    sources.extend(cell.inputs.iter().map(|p| SourceSpec { port: p.clone(), voltage: 0.0, input: true }));
    let voltages = sources.iter().map(|s| (s.port.clone(), s.voltage)).collect();
    let nodesets = cell.stored.as_ref().map(|s| s.nodes.clone()).unwrap_or_default();
    let pin_nodesets = bus_hold::low_nodeset(cell);
    (Instance { index, cell: cell.name.clone(), ports: cell.ports.clone(), sources, nodesets, pin_nodesets }, voltages)
}

pub fn deck_lines(job: &Job, cells: &[CellJob], instances: &[Instance]) -> Result<Vec<String>, String> {
    // shared subcircuits go in once
    let mut subckts: Vec<String> = Vec::new();
    for text in cells.iter().flat_map(|c| c.used_subckts.iter().chain(std::iter::once(&c.subckt))) {
        let heading = text.lines().next().unwrap_or_default();
        if !subckts.iter().any(|s| s.lines().next().unwrap_or_default() == heading) {
            subckts.push(text.clone());
        }
    }
    deck::render(
        &job.template,
        &DeckInput {
            kit: &job.kit,
            corner: &job.corner.name,
            model_lines: &job.model_lines,
            temperature: job.corner.temperature,
            gmin: LADDER[0],
            subckts: &subckts,
            instances,
        },
    )
}

fn simulate(job: &Job, log: &Path, output: &mut WorkerOutput) -> Result<Vec<CellOutcome>, String> {
    let mut clock = std::time::Instant::now();
    let mut lap = || {
        let seconds = clock.elapsed().as_secs_f64();
        clock = std::time::Instant::now();
        seconds
    };
    let mut session = Session::start(Some(log)).map_err(|e| format!("cannot start ngspice: {e}"))?;
    // ngspice's OpenMP device loops default to two threads, which spin against each other when the
    // workers already fill the cores, so every worker runs single-threaded.
    session.command("set num_threads=1").map_err(|e| e.to_string())?;
    for osdi in &job.osdi {
        let lines = session.command(&format!("osdi {}", osdi.display())).map_err(|e| e.to_string())?;
        let errors = error_lines(&lines);
        if !errors.is_empty() {
            return Err(format!("osdi {}: {}", osdi.display(), errors.join(" | ")));
        }
    }

    // live cells and their copies
    let mut live = Vec::new();
    let mut next_index = job.cells.len();
    for (index, cell) in job.cells.iter().enumerate() {
        let functions = cell
            .outputs
            .iter()
            .map(|o| parse_expr(&o.function).map_err(|e| format!("{}: function of {}: {e}", cell.name, o.name)))
            .collect::<Result<Vec<_>, _>>()?;
        let (instance, voltages) = instance(index, cell);
        let leaves_of = |instance: &Instance| match &job.devices {
            Some(devices) => split::leaves(&cell.name, &cell.subckt, &cell.used_subckts, instance, devices),
            None => Err("the job names no MOS devices".to_string()),
        };
        let (keeper, held) = match bus_hold::copies(cell, &instance, &mut next_index, leaves_of) {
            Some((keeper, held)) => (Some(keeper), Some(held)),
            None => (None, three_state::held(cell, &instance, &mut next_index)),
        };
        let leaves = leaves_of(&instance);
        live.push(Live {
            job: cell,
            instance,
            functions,
            voltages,
            states: Vec::new(),
            capacitance: Vec::new(),
            held,
            keeper,
            output_capacitance: Vec::new(),
            failed: None,
            leaves,
        });
    }

    // shared deck
    let mut instances: Vec<Instance> = live.iter().map(|l| l.instance.clone()).collect();
    instances.extend(live.iter().filter_map(|l| l.keeper.as_ref()).map(|k| k.high.clone()));
    for held in live.iter().filter_map(|l| l.held.as_ref()) {
        instances.extend(held.copies.iter().map(|c| c.instance.clone()));
    }
    let lines = deck_lines(job, &job.cells, &instances)?;
    let deck_file = job.run_dir.join("deck.sp");
    std::fs::write(&deck_file, lines.join("\n") + "\n").map_err(|e| e.to_string())?;
    stored::check_deck(&lines, &instances, &deck_file)?;
    let printed = session.load_circuit(&lines).map_err(|e| format!("deck did not load: {e}"))?;
    let errors = error_lines(&printed);
    if !errors.is_empty() {
        return Err(format!("deck did not load: {}", errors.join(" | ")));
    }
    output.model_loads += 1;
    output.seconds.load = lap();

    // model switches against the cards
    if let Some(devices) = &job.devices {
        if !job.switches.is_empty() {
            let names = crate::kit::flags::showmod_switches(devices.family);
            for cell in live.iter_mut() {
                let Ok(leaves) = &cell.leaves else { continue };
                let mut confirmed = Ok(());
                for leaf in leaves {
                    let shown = session.command(&format!("showmod {} : {}", leaf.path, names.join(" "))).map_err(|e| e.to_string())?;
                    confirmed = crate::kit::flags::confirm(&leaf.path, &shown, devices.family, &job.switches);
                    if confirmed.is_err() {
                        break;
                    }
                }
                if let Err(reason) = confirmed {
                    cell.leaves = Err(reason);
                }
            }
        }
    }

    // leakage states
    sweep_states(&mut session, &mut live, job)?;
    sweep_stored(&mut session, &mut live, job, job.worker)?;
    output.seconds.states = lap();

    // pin capacitance
    measure_capacitance(&mut session, &mut live, job.worker)?;
    output.seconds.capacitance = lap();

    let log_name = log.display().to_string();
    Ok(live.into_iter().map(|cell| finish(cell, &log_name)).collect())
}

/// A bus holder has two; flip-flops have their own sweep.
fn logic_states(job: &CellJob) -> usize {
    if job.stored.is_some() {
        0
    } else {
        states::count(&job.state_pins())
    }
}

fn sweep_states(session: &mut Session, live: &mut [Live], job: &Job) -> Result<(), String> {
    let worker = job.worker;
    let most = live.iter().map(|l| logic_states(l.job)).max().unwrap_or(0);
    for index in 0..most {
        progress(worker, "states", index + 1, most);
        let active: Vec<usize> = (0..live.len())
            .filter(|&i| live[i].failed.is_none() && index < logic_states(live[i].job))
            .collect();
        if active.is_empty() {
            continue;
        }
        for &i in &active {
            let cell = &mut live[i];
            let assignment = states::assignment(&cell.job.inputs, index);
            for (pin, high) in &assignment {
                let level = if *high { cell.job.vdd } else { 0.0 };
                cell.voltages.insert(pin.clone(), level);
                session
                    .command(&format!("alter @{}[dc] = {level}", cell.instance.source(pin)))
                    .map_err(|e| e.to_string())?;
                for copy in cell.held.iter_mut().flat_map(|h| h.copies.iter_mut()) {
                    copy.voltages.insert(pin.clone(), level);
                    session
                        .command(&format!("alter @{}[dc] = {level}", copy.instance.source(pin)))
                        .map_err(|e| e.to_string())?;
                }
            }
        }

        // gmin ladder
        let mut pending = active.clone();
        let mut reasons: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        let mut carried: Option<Result<BTreeMap<usize, Reading>, String>> = None;
        for &gmin in LADDER.iter() {
            let first = match carried.take() {
                Some(points) => points,
                None => read_point(session, gmin, live, &pending, index, job),
            };
            let check = read_point(session, gmin * CHECK_FACTOR, live, &pending, index, job);
            if session.is_dead() {
                return Err("ngspice exited".into());
            }
            let (accepted, still) = sweep::judge_rung(gmin, &pending, (&first, &check), &mut reasons, |points, checks, _, i| {
                accept(&live[i], index, gmin, &points[&i], &checks[&i])
            });
            for (i, state) in accepted {
                live[i].states.push(state);
            }
            pending = still;
            if pending.is_empty() {
                break;
            }
            // check opens the next rung
            carried = Some(check);
        }
        for i in pending {
            let cell = &mut live[i];
            let when = states::when(&cell.job.state_pins(), index);
            let tried = reasons.remove(&i).unwrap_or_default();
            cell.failed = Some(format!("state {when} failed on every gmin rung ({})", tried.join("; ")));
        }
    }
    Ok(())
}

fn sweep_stored(session: &mut Session, live: &mut [Live], job: &Job, worker: usize) -> Result<(), String> {
    let mut cells = Vec::new();
    let mut refused = Vec::new();
    for (i, cell) in live.iter().enumerate() {
        let Some(stored) = &cell.job.stored else { continue };
        match StoredCell::new(cell.job, stored, &cell.instance) {
            Ok(mut flop) => {
                if let (Some(devices), Ok(leaves)) = (&job.devices, &cell.leaves) {
                    flop.split = Some(stored::SplitSource { family: devices.family, leaves, gate_off: job.gate_off.as_deref() });
                }
                cells.push((i, flop))
            }
            Err(reason) => refused.push((i, reason)),
        }
    }
    if cells.is_empty() && refused.is_empty() {
        return Ok(());
    }
    let (owners, mut flops): (Vec<usize>, Vec<StoredCell>) = cells.into_iter().unzip();
    stored::sweep(session, &mut flops, worker)?;
    let outcomes: Vec<_> = owners.into_iter().zip(flops).map(|(i, flop)| (i, flop.results, flop.failed)).collect();
    for (i, results, failed) in outcomes {
        live[i].states = results;
        live[i].failed = failed;
    }
    for (i, reason) in refused {
        live[i].failed.get_or_insert(reason);
    }
    Ok(())
}

fn progress(worker: usize, phase: &str, done: usize, total: usize) {
    let step = total.div_ceil(4).max(1);
    if done == total || done.is_multiple_of(step) {
        eprintln!("worker {worker}: {phase} {done}/{total}");
    }
}

fn read_point(
    session: &mut Session,
    gmin: f64,
    live: &[Live],
    pending: &[usize],
    state: usize,
    job: &Job,
) -> Result<BTreeMap<usize, Reading>, String> {
    let mut cells = Vec::new();
    for &i in pending {
        cells.push((live[i].job, live[i].read_on(state).0, &live[i].voltages));
        for copy in live[i].held.iter().flat_map(|h| &h.copies) {
            cells.push((live[i].job, &copy.instance, &copy.voltages));
        }
    }
    // ngspice sends every quantity of the split with the point, because asking for each by name
    // costs a search of the circuit.
    let saves = match &job.devices {
        Some(devices) => {
            let leaves: Vec<split::Leaf> =
                pending.iter().filter_map(|&i| live[i].read_on(state).1.as_ref().ok()).flatten().cloned().collect();
            split::save_commands(devices.family, &leaves)
        }
        None => Vec::new(),
    };
    let point = sweep::operating_point(session, gmin, &cells, &saves)?;
    let sent = point.sent;
    let mut points = point.cells.into_iter();
    let mut readings = BTreeMap::new();
    for &i in pending {
        let copies = live[i].held.as_ref().map_or(0, |h| h.copies.len());
        let point = points.next().ok_or("fewer points than cells")?;
        let held = points.by_ref().take(copies).collect();
        let split = match (&job.devices, live[i].read_on(state).1) {
            (Some(devices), Ok(leaves)) => {
                Some(split::read(split::sent(&sent), devices.family, leaves, live[i].job.vdd, job.gate_off.as_deref()))
            }
            _ => None,
        };
        readings.insert(i, Reading { point, held, split });
    }
    Ok(readings)
}

fn accept(cell: &Live, index: usize, gmin: f64, reading: &Reading, checked: &Reading) -> Result<StateResult, String> {
    let (point, check) = (&reading.point, &checked.point);
    let pins = cell.job.state_pins();
    let assignment = states::assignment(&pins, index);
    let when = states::when(&pins, index);
    let floating = match (&cell.held, &cell.keeper) {
        (Some(held), None) => three_state::floating(held, &reading.held, cell.job.vdd)?,
        _ => BTreeMap::new(),
    };
    for (output, function) in cell.job.outputs.iter().zip(&cell.functions) {
        if floating.get(&output.name) == Some(&true) {
            continue;
        }
        let expected = function.eval(&|name: &str| assignment.get(name).copied())?;
        let voltage = point.outputs[&output.name];
        if let Some(problem) = sweep::rail_error(&output.name, expected, voltage, cell.job.vdd) {
            return Err(problem);
        }
    }
    // Rounding of either sign below the resolution is kept as simulated, and a cell never delivers power.
    limits::accept_power(point.power, check.power, cell.job.vdd)?;
    let held = match &cell.held {
        Some(held) => three_state::held_states(held, &reading.held, &checked.held, cell.job.vdd)?,
        None => Vec::new(),
    };
    if let Some(keeper) = &cell.keeper {
        bus_hold::check(&keeper.pin, assignment[&keeper.pin], point, &held, cell.job.vdd)?;
    }
    let split = match &reading.split {
        Some(Ok(split)) => Some(split.clone().closed(point.power)),
        Some(Err(reason)) => return Err(reason.clone()),
        None => None,
    };
    Ok(StateResult {
        index,
        when,
        inputs: assignment,
        power: point.power,
        power_check: check.power,
        gmin,
        currents: point.currents.clone(),
        current_sum: point.currents.values().sum(),
        outputs: point.outputs.clone(),
        floating: floating.iter().filter(|(_, floats)| **floats).map(|(output, _)| (output.clone(), point.outputs[output])).collect(),
        held,
        nodes: BTreeMap::new(),
        split,
    })
}

/// input pins, and a three-state output with the driver off
pub fn measurements(cell: &CellJob) -> Result<Vec<Measurement>, String> {
    match &cell.stored {
        Some(stored) => stored.plan(&cell.inputs),
        None => three_state::plan(cell).and_then(|outputs| Ok([capacitance::plan(cell)?, outputs, bus_hold::plan(cell)].concat())),
    }
}

fn measure_capacitance(session: &mut Session, live: &mut [Live], worker: usize) -> Result<(), String> {
    let mut plans: Vec<Vec<Measurement>> = Vec::new();
    for cell in live.iter_mut() {
        match measurements(cell.job) {
            Ok(plan) => plans.push(plan),
            Err(reason) => {
                cell.failed.get_or_insert(reason);
                plans.push(Vec::new());
            }
        }
    }
    let mut measured: Vec<Vec<(Measurement, f64, f64)>> = vec![Vec::new(); live.len()];
    let counts: Vec<usize> = plans.iter().map(Vec::len).collect();
    let transients = capacitance::schedule(&counts);
    let runs = transients.len();
    for (run, measured_here) in transients.iter().enumerate() {
        progress(worker, "capacitance runs", run + 1, runs);
        let steps: Vec<(usize, usize)> = measured_here.iter().copied().filter(|&(i, _)| live[i].failed.is_none()).collect();
        if steps.is_empty() {
            continue;
        }
        match capacitance_run(session, live, &plans, &steps) {
            Ok(branches) => record(live, &plans, &steps, branches, &mut measured),
            Err(reason) if steps.len() > 1 => {
                // One cell can stop the transient of all, so each step is run again alone and fails only itself.
                for &step in &steps {
                    match capacitance_run(session, live, &plans, &[step]) {
                        Ok(branches) => record(live, &plans, &[step], branches, &mut measured),
                        Err(alone) => {
                            let cell = &mut live[step.0];
                            cell.failed.get_or_insert(format!(
                                "capacitance run {} failed with the cell measured alone: {alone} (with {} cells: {reason})",
                                run + 1,
                                steps.len()
                            ));
                        }
                    }
                }
            }
            Err(reason) => {
                live[steps[0].0].failed.get_or_insert(format!("capacitance run {} failed: {reason}", run + 1));
            }
        }
    }
    for (i, cell) in live.iter_mut().enumerate() {
        if cell.failed.is_some() {
            continue;
        }
        let mut pins = Vec::new();
        for pin in &cell.job.state_pins() {
            let mine: Vec<_> = measured[i].iter().filter(|m| &m.0.pin == pin).cloned().collect();
            match capacitance::summarise(pin, mine) {
                Ok(result) => pins.push(result),
                Err(reason) => {
                    cell.failed = Some(reason);
                    break;
                }
            }
        }
        cell.capacitance = pins;
        for output in three_state::outputs(cell.job) {
            let mine: Vec<_> = measured[i].iter().filter(|m| m.0.pin == output.name).cloned().collect();
            match capacitance::summarise(&output.name, mine) {
                Ok(result) => cell.output_capacitance.push(result),
                Err(reason) => {
                    cell.failed = Some(reason);
                    break;
                }
            }
        }
    }
    Ok(())
}

type Branch = Result<Vec<f64>, String>;

/// Returns the time points and each step's ramped-source current. A flip-flop whose outputs
/// left the held value gets no current.
fn capacitance_run(
    session: &mut Session,
    live: &[Live],
    plans: &[Vec<Measurement>],
    steps: &[(usize, usize)],
) -> Result<(Vec<f64>, Vec<Branch>), String> {
    // Written nets of each flop without a clear go first, because the reset drops every alter.
    let mut opened = false;
    for &(i, k) in steps {
        let (cell, step) = (&live[i], &plans[i][k]);
        if let Some(stored) = &cell.job.stored {
            opened |= stored::open_run(session, cell.job, stored, &cell.instance, &cell.states, step)?;
        }
    }
    if opened {
        stored::reset(session)?;
    }

    for (i, cell) in live.iter().enumerate() {
        let step = steps.iter().find(|(cell, _)| *cell == i).and_then(|&(_, k)| plans[i].get(k));
        for pin in &cell.job.inputs {
            let wave = match step {
                Some(m) if &m.pin == pin => capacitance::ramp_pwl(cell.job.vdd),
                Some(m) => capacitance::flat_pwl(if m.side[pin] { cell.job.vdd } else { 0.0 }),
                None => capacitance::flat_pwl(0.0),
            };
            session.command(&format!("alter @{}[pwl] = {wave}", cell.instance.source(pin))).map_err(|e| e.to_string())?;
        }
        if let Some(held) = &cell.held {
            for (source, wave) in three_state::held_waves(cell.job, held, &plans[i], step) {
                session.command(&format!("alter @{source}[pwl] = {wave}")).map_err(|e| e.to_string())?;
            }
        }
    }
    session.command("destroy all").map_err(|e| e.to_string())?;
    session.command(&format!("option {}", deck::options(LADDER[0]))).map_err(|e| e.to_string())?;
    let lines = sweep::transient(session, &capacitance::tran())?;
    if session.is_dead() {
        return Err("ngspice exited during a capacitance run".into());
    }
    let errors = error_lines(&lines);
    let plot = session.current_plot().map_err(|e| e.to_string())?;
    if !errors.is_empty() || !plot.starts_with("tran") {
        return Err(format!("{} (plot {plot})", errors.join(" | ")));
    }
    let time = session.vector("time").map_err(|e| e.to_string())?;
    let mut branches = Vec::with_capacity(steps.len());
    for &(i, k) in steps {
        let cell = &live[i];
        let step = &plans[i][k];
        let ramped = match &cell.held {
            Some(held) if held.pins.contains(&step.pin) => &held.low().instance,
            _ => &cell.instance,
        };
        let branch = session.vector(&format!("{}#branch", ramped.source(&step.pin))).map_err(|e| e.to_string())?;
        let kept = match &cell.job.stored {
            Some(stored) => stored::kept(session, cell.job, stored, &cell.instance, step, &time),
            None => Ok(()),
        };
        branches.push(kept.map(|()| branch));
    }
    Ok((time, branches))
}

/// Charge over swing, or the step's cell fails with the reason.
fn record(
    live: &mut [Live],
    plans: &[Vec<Measurement>],
    steps: &[(usize, usize)],
    (time, branches): (Vec<f64>, Vec<Branch>),
    measured: &mut [Vec<(Measurement, f64, f64)>],
) {
    for (&(i, k), branch) in steps.iter().zip(branches) {
        let step = &plans[i][k];
        let branch = match branch {
            Ok(branch) => branch,
            Err(reason) => {
                live[i].failed.get_or_insert(reason);
                continue;
            }
        };
        match capacitance::edge_capacitance(&time, &branch, live[i].job.vdd) {
            Ok((rise, fall)) => measured[i].push((step.clone(), rise, fall)),
            Err(reason) => {
                live[i].failed.get_or_insert(format!("pin {}: {reason}", step.pin));
            }
        }
    }
}

fn finish(cell: Live, log: &str) -> CellOutcome {
    let name = cell.job.name.clone();
    if let Some(reason) = cell.failed {
        return Err((name, reason));
    }
    let mut functions = Vec::new();
    let mut stored_result = None;
    if let Some(stored) = &cell.job.stored {
        let (_, unreachable) = stored.states(&cell.job.inputs).map_err(|e| (name.clone(), e))?;
        let (clock, _) = stored.clock(&cell.job.inputs).map_err(|e| (name.clone(), e))?;
        stored_result =
            Some(StoredResult { group: stored.group.clone(), functions: stored.functions.clone(), clocks: vec![clock], unreachable });
    }
    let mut three_states = Vec::new();
    for (output, shipped) in cell.job.outputs.iter().zip(&cell.functions).filter(|_| cell.job.stored.is_none()) {
        if output.three_state.is_some() {
            let capacitance = cell
                .output_capacitance
                .iter()
                .find(|c| c.pin == output.name)
                .cloned()
                .ok_or_else(|| (name.clone(), format!("output {}: no capacitance run", output.name)))?;
            let (function, three_state) =
                three_state::output_result(cell.job, output, shipped, &cell.states, capacitance).map_err(|e| (name.clone(), e))?;
            functions.push(function);
            three_states.push(three_state);
            continue;
        }
        let mut table = vec![false; states::count(&cell.job.inputs)];
        for state in &cell.states {
            table[state.index] = state.outputs[&output.name] > cell.job.vdd / 2.0;
        }
        let measured = minimise(&cell.job.inputs, &table);
        let shipped_table = shipped.truth_table(&cell.job.inputs).map_err(|e| (name.clone(), e))?;
        let agrees = shipped_table == table;
        functions.push(FunctionResult { output: output.name.clone(), shipped: output.function.clone(), measured, agrees });
    }
    if let Some(bad) = functions.iter().find(|f| !f.agrees) {
        return Err((name, format!("output {}: simulated function {} differs from the shipped {}", bad.output, bad.measured, bad.shipped)));
    }
    if let Some(bad) = three_states.iter().find(|t| !t.agrees) {
        return Err((
            name,
            format!("output {}: simulated three_state {} differs from the shipped {}", bad.output, bad.measured, bad.shipped),
        ));
    }
    Ok(CellResult {
        cell: name,
        area: cell.job.area,
        vdd: cell.job.vdd,
        inputs: cell.job.state_pins(),
        outputs: cell.job.outputs.iter().map(|o| o.name.clone()).collect(),
        supplies: cell.job.supplies.clone(),
        supplies_from_pg_pin: cell.job.supplies_from_pg_pin,
        states: cell.states,
        capacitance: cell.capacitance,
        functions,
        three_state: three_states,
        log: log.to_string(),
        stored: stored_result,
        split_missing: match (cell.leaves, &cell.job.stored) {
            (Err(reason), _) => Some(reason),
            (Ok(_), _) => None,
        },
        bus_hold: cell.job.bus_hold.clone(),
        fingerprint: String::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::job::OutputJob;
    use crate::kit::corner::{Supply, SupplyRole};

    fn inverter() -> CellJob {
        let supply = |port: &str, role, voltage| Supply { port: port.to_string(), role, voltage };
        CellJob {
            ports: ["A", "VGND", "VPWR", "Y"].map(String::from).to_vec(),
            inputs: vec!["A".to_string()],
            outputs: vec![OutputJob { name: "Y".to_string(), function: "!A".to_string(), three_state: None }],
            supplies: vec![supply("VGND", SupplyRole::Ground, 0.0), supply("VPWR", SupplyRole::Power, 1.8)],
            supplies_from_pg_pin: true,
            ..CellJob::bare("inv", 1.8)
        }
    }

    fn live(job: &CellJob) -> Live<'_> {
        let (instance, voltages) = instance(0, job);
        Live {
            job,
            instance,
            functions: vec![parse_expr("!A").unwrap()],
            voltages,
            states: Vec::new(),
            capacitance: Vec::new(),
            held: None,
            keeper: None,
            output_capacitance: Vec::new(),
            failed: None,
            leaves: Err("no devices".into()),
        }
    }

    fn point(power: f64, currents: &[(&str, f64)], output: f64) -> Reading {
        let point = CellPoint {
            power,
            currents: currents.iter().map(|(port, current)| (port.to_string(), *current)).collect(),
            outputs: [("Y".to_string(), output)].into(),
        };
        Reading { point, held: Vec::new(), split: None }
    }

    #[test]
    fn large_current_sum_is_kept_not_refused() {
        let job = inverter();
        let cell = live(&job);

        // half the VPWR current lost
        let currents = [("A", 0.0), ("VGND", -0.5e-12), ("VPWR", 1e-12)];
        let state = accept(&cell, 0, 1e-18, &point(1.8e-12, &currents, 1.8), &point(1.8e-12, &currents, 1.8)).unwrap();
        assert!((state.current_sum - 0.5e-12).abs() < 1e-24, "{}", state.current_sum);
        assert_eq!(state.gmin, 1e-18);

        // other checks still refuse
        let low = point(1.8e-12, &currents, 0.9);
        assert!(accept(&cell, 0, 1e-18, &low, &low).unwrap_err().contains("output Y"));
        let moved = point(1.9e-12, &currents, 1.8);
        assert!(accept(&cell, 0, 1e-18, &point(1.8e-12, &currents, 1.8), &moved).unwrap_err().contains("ten times the gmin"));
    }

    #[test]
    fn floating_output_is_accepted_only_while_the_held_copies_stay_at_leakage() {
        let mut job = inverter();
        job.inputs.push("TE_B".into());
        job.ports.push("TE_B".into());
        job.outputs[0] = OutputJob { name: "Y".into(), function: "!A".into(), three_state: Some("TE_B".into()) };
        let (instance, voltages) = instance(0, &job);
        let held = three_state::held(&job, &instance, &mut 1);
        let cell = Live {
            job: &job,
            instance,
            functions: vec![parse_expr("!A").unwrap()],
            voltages,
            states: Vec::new(),
            capacitance: Vec::new(),
            held,
            keeper: None,
            output_capacitance: Vec::new(),
            failed: None,
            leaves: Err("no devices".into()),
        };
        let copy = |into: f64| CellPoint { power: 1e-12, currents: [("Y".to_string(), into)].into(), outputs: BTreeMap::new() };
        let reading = |low: f64, high: f64| Reading { point: point(1e-12, &[], 0.9).point, held: vec![copy(low), copy(high)], split: None };

        // Y at mid-rail, inside 180 nA
        let floating = reading(-179e-9, 1e-12);
        let state = accept(&cell, 3, 1e-18, &floating, &floating).unwrap();
        assert_eq!(state.floating["Y"], 0.9);
        assert_eq!(state.held.len(), 2);

        // just past the limit at 0 V
        let pulled = reading(-181e-9, 1e-12);
        assert!(accept(&cell, 3, 1e-18, &pulled, &pulled).unwrap_err().contains("output Y at 0.9000 V"));
    }

    #[test]
    fn negative_power_past_the_resolution_is_refused() {
        let job = inverter();
        let cell = live(&job);
        let currents = [("A", 0.0), ("VGND", 0.0), ("VPWR", 0.0)];

        // resolution 1.8 fW at 1.8 V
        let inside = point(-1.79e-15, &currents, 1.8);
        assert_eq!(accept(&cell, 0, 1e-18, &inside, &inside).unwrap().power, -1.79e-15);
        let beyond = point(-1.81e-15, &currents, 1.8);
        assert!(accept(&cell, 0, 1e-18, &beyond, &beyond).unwrap_err().contains("negative"));
    }
}
