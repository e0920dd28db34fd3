use std::collections::BTreeMap;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicI32, Ordering};

use anyhow::{bail, Context, Result};

use super::job::{CellJob, Fingerprint, Job, OutputJob};
use crate::results::{CellFailure, CellResult, PhaseSeconds, WorkerOutput};
use super::stored::StoredJob;
use crate::kit::corner::{Corner, SupplyRole};
use crate::kit::lef::Lef;
use crate::kit::Kit;
use crate::limits::MAX_INPUTS;
use crate::liberty::expr::parse_expr;
use crate::liberty::view::{CellView, Library};
use crate::spice::netlist::{spice_number, Netlist, Subckt};

/// restarts of a crashed cell
pub const RESTARTS: usize = 2;

// signal handling

static SIGNAL: AtomicI32 = AtomicI32::new(0);

extern "C" fn on_signal(signal: libc::c_int) {
    SIGNAL.store(signal, Ordering::SeqCst);
}

/// A run can then stop its workers and say what it finished.
pub fn catch_signals() {
    let handler = on_signal as extern "C" fn(libc::c_int) as libc::sighandler_t;
    unsafe {
        libc::signal(libc::SIGINT, handler);
        libc::signal(libc::SIGTERM, handler);
    }
}

pub fn caught() -> Option<i32> {
    Some(SIGNAL.load(Ordering::SeqCst)).filter(|signal| *signal != 0)
}

#[derive(Debug)]
pub struct Interrupted {
    pub signal: i32,
    pub what: String,
}

impl std::fmt::Display for Interrupted {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let name = if self.signal == libc::SIGINT { "SIGINT" } else { "SIGTERM" };
        write!(f, "stopped by {name}: {}", self.what)
    }
}

impl std::error::Error for Interrupted {}

pub fn interrupted(what: impl Into<String>) -> Result<()> {
    match caught() {
        Some(signal) => Err(Interrupted { signal, what: what.into() }.into()),
        None => Ok(()),
    }
}

/// epoch seconds and pid
pub fn new_run() -> String {
    let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0);
    format!("run-{seconds}-{}", std::process::id())
}

/// One job per cell that can run, and the cells refused before any simulation.
pub struct Prepared {
    pub shipped: Library,
    pub corner: Corner,
    pub base: Job,
    pub cells: Vec<CellJob>,
    pub refused: Vec<CellFailure>,
    /// as `flags.md` beside the audit
    pub flags: String,
}

/// deck template, netlist and LEF
pub struct KitSources {
    pub template: String,
    pub netlist: Netlist,
    pub lef: Lef,
}

impl KitSources {
    pub fn read(root: &Path, kit: &Kit) -> Result<KitSources> {
        let template_path = root.join("decks/worker.sp");
        let template = std::fs::read_to_string(&template_path)
            .with_context(|| format!("{}: cannot read deck template", template_path.display()))?;
        Ok(KitSources { template, netlist: Netlist::read(&kit.netlist)?, lef: Lef::read(&kit.lef)? })
    }
}

pub fn prepare(root: &Path, kit: &Kit, corner_name: &str, cells: &[String]) -> Result<Prepared> {
    prepare_with(root, kit, corner_name, cells, &KitSources::read(root, kit)?)
}

pub fn shipped_corner(kit: &Kit, corner_name: &str) -> Result<(Library, Corner)> {
    let shipped_path = kit.liberty(corner_name);
    if !shipped_path.is_file() {
        bail!("corner `{corner_name}` of kit {}: no shipped Liberty {}", kit.name, shipped_path.display());
    }
    let shipped = Library::read(&shipped_path)?;
    let corner = Corner::from_header(kit, shipped_path.clone(), &shipped.header)?;
    if corner.name != corner_name {
        bail!("{}: library is for corner `{}`, not `{corner_name}`", shipped_path.display(), corner.name);
    }
    Ok((shipped, corner))
}

pub fn prepare_with(root: &Path, kit: &Kit, corner_name: &str, cells: &[String], sources: &KitSources) -> Result<Prepared> {
    let (shipped, corner) = shipped_corner(kit, corner_name)?;
    let model_lines = kit.model_lines(corner_name)?;

    // unknown names stop the run
    let unknown: Vec<&String> = cells.iter().filter(|short| shipped.cell(&kit.cell_name(short)).is_none()).collect();
    if !unknown.is_empty() {
        let names: Vec<String> = unknown.iter().map(|short| format!("`{short}`")).collect();
        bail!("unknown cell {}: {} has no cell of that name", names.join(", "), shipped.file.display());
    }

    // each worker checks these again
    let mut named: Vec<(&str, &Path)> = vec![("kit file", &kit.file), ("netlist", &kit.netlist), ("LEF", &kit.lef), ("shipped Liberty", &shipped.file)];
    named.push(("model card", &kit.model_library));
    named.extend(kit.extra_models.iter().map(|(library, _)| ("model card", library.as_path())));
    named.extend(kit.osdi.iter().map(|osdi| ("OSDI model", osdi.as_path())));
    let fingerprint = Fingerprint::of(&named, &model_lines).map_err(anyhow::Error::msg)?;
    let digest = fingerprint.digest();

    // one job per cell
    let mut jobs = Vec::new();
    let mut refused = Vec::new();
    for short in cells {
        match cell_job(kit, &corner, &shipped, &sources.netlist, &sources.lef, short) {
            Ok(job) => jobs.push(job),
            Err(reason) => refused.push(CellFailure { cell: kit.cell_name(short), reason, log: String::new(), fingerprint: digest.clone() }),
        }
    }
    let run = new_run();
    let mut base = Job {
        kit: kit.name.clone(),
        corner: corner.clone(),
        worker: 0,
        run_dir: root.join("build").join("run").join(&kit.name).join(corner_name).join(&run),
        template: sources.template.clone(),
        model_lines,
        osdi: kit.osdi.clone(),
        cells: Vec::new(),
        devices: Some(kit.devices.clone()),
        gate_off: None,
        switches: Vec::new(),
        run,
        fingerprint,
    };

    // card switches
    let flags = crate::kit::flags::scan(kit, corner_name).map_err(anyhow::Error::msg)?;
    base.gate_off = flags.gate_off(kit.devices.family);
    base.switches = flags.by_model();
    let flags = crate::kit::flags::report(&flags, kit.devices.family);
    Ok(Prepared { shipped, corner, base, cells: jobs, refused, flags })
}

/// after every retry
pub struct Merged {
    pub cells: Vec<CellResult>,
    pub failures: Vec<CellFailure>,
    pub model_loads: usize,
    pub workers: usize,
    pub groups: usize,
    /// most workers at once
    pub parallel: usize,
    pub seconds: PhaseSeconds,
    pub peak_kb: u64,
}

impl Merged {
    pub fn empty() -> Merged {
        Merged {
            cells: Vec::new(),
            failures: Vec::new(),
            model_loads: 0,
            workers: 0,
            groups: 0,
            parallel: 0,
            seconds: PhaseSeconds::default(),
            peak_kb: 0,
        }
    }
}

/// Lets groups of unlike size still share the cores.
pub const GROUPS_PER_WORKER: usize = 3;

/// A sky130 device takes about 0.8 MB once elaborated, and this keeps a worker under 300 MB.
/// A larger cell still runs alone.
pub const MAX_DEVICES: usize = 250;

/// states, capacitance runs and devices
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Work {
    pub states: usize,
    pub runs: usize,
    pub devices: usize,
}

impl Work {
    /// In eighths of a capacitance transient. An `.op` costs about an eighth of a transient, and
    /// loading a device about four transients.
    fn per_device(states: usize, runs: usize) -> usize {
        8 * runs + states + 32
    }

    pub fn cost(&self) -> usize {
        self.devices * Work::per_device(self.states, self.runs)
    }
}

pub fn work(cell: &CellJob) -> Work {
    let runs = super::worker::measurements(cell).map(|plan| plan.len()).unwrap_or(0);
    let devices = std::iter::once(&cell.subckt)
        .chain(&cell.used_subckts)
        .flat_map(|text| text.lines())
        .filter(|line| line.starts_with(['X', 'x', 'M', 'm', 'R', 'r', 'C', 'c', 'D', 'd']))
        .count();

    // held copies, two or three
    let copies = if cell.bus_hold.is_some() {
        4
    } else if cell.outputs.iter().any(|o| o.three_state.is_some()) {
        3
    } else {
        1
    };
    Work { states: super::states::count(&cell.state_pins()), runs, devices: (devices * copies).max(1) }
}

/// Every `.op` and transient of a deck simulates all of its cells, so a cell with 130 capacitance
/// runs must not share a deck with cells that need ten.
pub fn plan_groups(mut cells: Vec<(CellJob, Work)>, workers: usize) -> Vec<Vec<CellJob>> {
    cells.sort_by(|(a, a_work), (b, b_work)| {
        (b_work.runs, b_work.states).cmp(&(a_work.runs, a_work.states)).then_with(|| a.name.cmp(&b.name))
    });
    // oversized cells run alone
    let own: usize = cells.iter().map(|(_, work)| work.cost()).sum();
    let target = (own / (workers.max(1) * GROUPS_PER_WORKER)).max(1);

    // fill groups by cost
    let mut groups: Vec<(usize, Vec<CellJob>)> = Vec::new();
    let mut current: Vec<CellJob> = Vec::new();
    let mut cost = 0;
    let (mut devices, mut most_states, mut most_runs) = (0, 0, 0);
    for (cell, work) in cells {
        let (next_states, next_runs) = (most_states.max(work.states), most_runs.max(work.runs));
        let next_cost = (devices + work.devices) * Work::per_device(next_states, next_runs);
        if !current.is_empty() && (next_cost > target || devices + work.devices > MAX_DEVICES) {
            groups.push((cost, std::mem::take(&mut current)));
            (devices, most_states, most_runs) = (work.devices, work.states, work.runs);
            cost = work.cost();
        } else {
            (devices, most_states, most_runs) = (devices + work.devices, next_states, next_runs);
            cost = next_cost;
        }
        current.push(cell);
    }
    if !current.is_empty() {
        groups.push((cost, current));
    }
    groups.sort_by_key(|(cost, _)| std::cmp::Reverse(*cost));
    groups.into_iter().map(|(_, group)| group).collect()
}

/// A group with a failed cell, or whose worker died, is split and its open cells run again alone.
/// A cell fails only when it fails alone.
pub fn run_groups(worker_exe: &Path, base: &Job, cells: Vec<CellJob>, workers: usize) -> Result<Merged> {
    run_planned(worker_exe, base, groups(cells, workers), workers)
}

pub fn groups(cells: Vec<CellJob>, workers: usize) -> Vec<Vec<CellJob>> {
    let sized = cells.into_iter().map(|cell| {
        let size = work(&cell);
        (cell, size)
    });
    plan_groups(sized.collect(), workers.max(1))
}

pub fn group_job(base: &Job, index: usize, cells: Vec<CellJob>) -> Job {
    let mut job = base.clone();
    job.worker = index;
    job.run_dir = base.run_dir.join(format!("worker-{index}"));
    job.cells = cells;
    job
}

/// Cells done, cells failed for good, and groups to run again with their attempt.
pub struct Settled {
    pub done: Vec<CellResult>,
    pub failed: Vec<CellFailure>,
    pub again: Vec<(Vec<CellJob>, usize)>,
}

/// A single cell whose group failed as a whole starts again up to `RESTARTS` times.
pub fn settle(group: Vec<CellJob>, attempt: usize, done: Vec<CellResult>, failed: Vec<CellFailure>, group_error: Option<String>, log: &str) -> Settled {
    let mut settled = Settled { done, failed: Vec::new(), again: Vec::new() };
    if let Some(reason) = group_error {
        if group.len() > 1 {
            settled.again = group.into_iter().map(|cell| (vec![cell], 0)).collect();
        } else if attempt < RESTARTS {
            settled.again.push((group, attempt + 1));
        } else {
            settled.failed = group
                .into_iter()
                .map(|cell| CellFailure { cell: cell.name, reason: reason.clone(), log: log.to_string(), fingerprint: String::new() })
                .collect();
        }
    } else if group.len() > 1 {
        let again = group.into_iter().filter(|cell| failed.iter().any(|f| f.cell == cell.name));
        settled.again = again.map(|cell| (vec![cell], 0)).collect();
    } else {
        settled.failed = failed;
    }
    settled
}

type Running = (std::process::Child, Job, Vec<CellJob>, usize);

pub fn run_planned(worker_exe: &Path, base: &Job, groups: Vec<Vec<CellJob>>, workers: usize) -> Result<Merged> {
    let workers = workers.max(1);
    let digest = base.fingerprint.digest();

    let mut next_worker = 0;
    let mut merged = Merged::empty();
    merged.groups = groups.len();
    let mut progress = Progress::new(&groups);
    let mut queue: std::collections::VecDeque<(Vec<CellJob>, usize)> = groups.into_iter().map(|g| (g, 0)).collect();
    let mut running: Vec<Running> = Vec::new();
    while !queue.is_empty() || !running.is_empty() {
        if let Some(signal) = caught() {
            stop(&mut running);
            progress.finish();
            let what = format!("{} of {} cells done, {} failed", merged.cells.len(), progress.cells, merged.failures.len());
            return Err(Interrupted { signal, what }.into());
        }
        while running.len() < workers {
            let Some((group, attempt)) = queue.pop_front() else { break };
            let job = group_job(base, next_worker, group.clone());
            next_worker += 1;
            merged.workers += 1;
            let child = match spawn(worker_exe, &job) {
                Ok(child) => child,
                Err(err) => {
                    stop(&mut running);
                    return Err(err);
                }
            };
            running.push((child, job, group, attempt));
            merged.parallel = merged.parallel.max(running.len());
            progress.update(&merged, &queue, &running);
        }

        // poll, groups finish in any order
        let finished = running.iter_mut().position(|(child, ..)| !matches!(child.try_wait(), Ok(None)));
        let Some(index) = finished else {
            progress.update(&merged, &queue, &running);
            std::thread::sleep(std::time::Duration::from_millis(50));
            continue;
        };
        let (child, job, group, attempt) = running.swap_remove(index);
        let output = wait(child, &job);
        if caught().is_some() {
            // signalled worker, no result
            continue;
        }
        if let Ok(out) = &output {
            if !out.inputs_differ.is_empty() {
                stop(&mut running);
                bail!("worker {} found the inputs changed during the run: {}", job.worker, out.inputs_differ.join("; "));
            }
        }
        merged.model_loads += output.as_ref().map(|o| o.model_loads).unwrap_or(0);
        if let Ok(out) = &output {
            merged.seconds += out.seconds;
            merged.peak_kb = merged.peak_kb.max(out.peak_kb);
        }
        let (done, failed, group_error) = match output {
            Ok(out) => (out.cells, out.failures, out.group_error),
            Err(reason) => (Vec::new(), Vec::new(), Some(reason)),
        };
        let log = job.run_dir.join("ngspice.log").display().to_string();
        let mut settled = settle(group, attempt, done, failed, group_error, &log);
        for failure in &mut settled.failed {
            failure.fingerprint = digest.clone();
        }
        merged.cells.extend(settled.done);
        merged.failures.extend(settled.failed);
        queue.extend(settled.again);
        progress.update(&merged, &queue, &running);
    }
    progress.finish();
    Ok(merged)
}

/// no worker outlives the run
fn stop(running: &mut Vec<Running>) {
    for (child, ..) in running.iter_mut() {
        let _ = child.kill();
    }
    for (mut child, ..) in running.drain(..) {
        let _ = child.wait();
    }
}

fn cell_job(kit: &Kit, corner: &Corner, shipped: &Library, netlist: &Netlist, lef: &Lef, short: &str) -> Result<CellJob, String> {
    let name = kit.cell_name(short);
    let view = shipped
        .cell(&name)
        .ok_or_else(|| format!("unknown cell `{short}`: {} has no cell {name}", shipped.file.display()))?;
    if let Some(reason) = view.not_characterised() {
        return Err(format!("{name}: {reason}"));
    }
    if let Some(reason) = multi_supply(view) {
        return Err(format!("{}:{}: {name}: {reason}", shipped.file.display(), view.line));
    }

    let subckts = netlist.closure(&name).map_err(|e| e.to_string())?;
    let subckt = *subckts.last().ok_or_else(|| format!("{name}: no subcircuit"))?;
    let supplies = corner.supplies(kit, view, subckt).map_err(|e| e.to_string())?;
    let inputs: Vec<String> = view.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.clone()).collect();
    if let Some(reason) = too_many_inputs(inputs.len()) {
        return Err(format!("{}:{}: {name} {reason}", shipped.file.display(), view.line));
    }
    let mut outputs = Vec::new();
    for pin in view.pins.iter().filter(|p| p.direction == "output") {
        let function = pin
            .function
            .clone()
            .ok_or_else(|| format!("{}:{}: output {} of {name} has no function", shipped.file.display(), pin.line, pin.name))?;
        if let Some(text) = &pin.three_state {
            parse_expr(text).map_err(|e| format!("{}:{}: three_state of {} of {name}: {e}", shipped.file.display(), pin.line, pin.name))?;
        }
        outputs.push(OutputJob { name: pin.name.clone(), function, three_state: pin.three_state.clone() });
    }
    let bus_hold = view.bus_hold_pin().map(|pin| pin.name.clone());
    if let Some(pin) = view.pins.iter().find(|p| p.direction != "input" && p.direction != "output" && bus_hold.is_none()) {
        let only = if pin.direction == "inout" { ", and an inout pin is driven only as the one pin of a bus holder (driver_type : bus_hold)" } else { "" };
        return Err(format!("{}:{}: pin {} of {name} has direction `{}`{only}", shipped.file.display(), pin.line, pin.name, pin.direction));
    }

    // ports and pins, both ways
    for port in &subckt.ports {
        let known = supplies.pins.iter().any(|s| &s.port == port) || view.pins.iter().any(|p| &p.name == port);
        if !known {
            return Err(format!("{}:{}: port {port} of {name} is neither a Liberty pin nor a supply", subckt.file.display(), subckt.line));
        }
    }
    if let Some(pin) = view.pins.iter().find(|p| !subckt.ports.contains(&p.name)) {
        return Err(format!("{}:{}: pin {} of {name} is not a port of its subcircuit", shipped.file.display(), pin.line, pin.name));
    }

    let vdd = supplies
        .pins
        .iter()
        .find(|s| s.role == SupplyRole::Power)
        .map(|s| s.voltage)
        .ok_or_else(|| format!("{name}: no primary power pin"))?;
    let area = lef.area(&name).ok_or_else(|| format!("{}: no MACRO {name}", kit.lef.display()))?;
    check_device_areas(&subckts, area)?;
    let stored = match view.ff.is_some() || view.latch.is_some() {
        true => Some(StoredJob::from_view(view, &inputs, subckt).map_err(|e| format!("{}:{}: {e}", shipped.file.display(), view.line))?),
        false => None,
    };
    Ok(CellJob {
        name,
        subckt: subckt.render(),
        used_subckts: subckts[..subckts.len() - 1].iter().map(|s| s.render()).collect(),
        ports: subckt.ports.clone(),
        inputs,
        outputs,
        supplies: supplies.pins,
        supplies_from_pg_pin: supplies.from_pg_pin,
        vdd,
        area,
        stored,
        bus_hold,
    })
}

/// Refused before simulation, because the audit and the states bench could not judge it.
pub fn too_many_inputs(count: usize) -> Option<String> {
    (count > MAX_INPUTS).then(|| {
        format!("has {count} inputs, more than the {MAX_INPUTS} whose states the audit and the states bench enumerate")
    })
}

/// Two power pins (`primary_power` or `backup_power`) with different `voltage_name`.
pub fn multi_supply(view: &CellView) -> Option<String> {
    let powers: Vec<(&str, &str)> = view
        .pg_pins
        .iter()
        .filter(|pg| pg.pg_type == "primary_power" || pg.pg_type == "backup_power")
        .map(|pg| (pg.name.as_str(), pg.voltage_name.as_deref().unwrap_or(&pg.name)))
        .collect();
    let (first, first_domain) = *powers.first()?;
    let (other, other_domain) = *powers.iter().find(|(_, domain)| *domain != first_domain)?;
    Some(format!(
        "power pins {first} (voltage_name {first_domain}) and {other} (voltage_name {other_domain}) are separate supply domains, \
         and multi-supply cells are not characterised yet"
    ))
}

/// A device drawn larger than its whole cell points at the netlist. ngspice takes a diode's `area`
/// as written (its `scale` option does not apply), and the diode models of both kits read it in
/// square microns, the unit of the LEF outline.
pub fn check_device_areas(subckts: &[&Subckt], cell_area: f64) -> Result<(), String> {
    let cell = subckts.last().map(|s| s.name.as_str()).unwrap_or_default();
    for subckt in subckts {
        for device in &subckt.devices {
            let Some((_, text)) = device.params.iter().find(|(key, _)| key.eq_ignore_ascii_case("area")) else { continue };
            let where_ = format!("{}:{}", subckt.file.display(), subckt.line);
            let area = spice_number(text)
                .ok_or_else(|| format!("{where_}: device {} of {}: cannot read area={text}", device.name, subckt.name))?;
            if area > cell_area {
                let outline = (cell_area * 1e6).round() / 1e6;
                return Err(format!(
                    "{where_}: device {} of {} has area={text}, which ngspice takes as {area:e} um^2 with no scale, \
                     larger than the {outline} um^2 of cell {cell} in the LEF, so the netlist's area is not in the unit the model reads",
                    device.name, subckt.name
                ));
            }
        }
    }
    Ok(())
}

/// work left and time left
struct Progress {
    cells: usize,
    work: usize,
    sizes: BTreeMap<String, usize>,
    started: std::time::Instant,
    printed: Option<std::time::Instant>,
    shown: Option<std::time::Instant>,
    terminal: bool,
    width: usize,
}

impl Progress {
    fn new(groups: &[Vec<CellJob>]) -> Progress {
        use std::io::IsTerminal;
        let sizes: BTreeMap<String, usize> = groups.iter().flatten().map(|cell| (cell.name.clone(), work(cell).cost())).collect();
        Progress {
            cells: sizes.len(),
            work: sizes.values().sum(),
            sizes,
            started: std::time::Instant::now(),
            printed: None,
            shown: None,
            terminal: std::io::stderr().is_terminal(),
            width: 0,
        }
    }

    fn line(&self, merged: &Merged, open: usize) -> String {
        let finished: Vec<&str> = merged.cells.iter().map(|c| c.cell.as_str()).chain(merged.failures.iter().map(|f| f.cell.as_str())).collect();
        let done_work: usize = finished.iter().map(|name| self.sizes.get(*name).copied().unwrap_or(0)).sum();
        let elapsed = self.started.elapsed().as_secs_f64();
        let left = if done_work == 0 || open == 0 {
            "--".to_string()
        } else {
            let seconds = elapsed * self.work.saturating_sub(done_work) as f64 / done_work as f64;
            format!("{seconds:.0} s")
        };
        format!("{}/{} cells done, {} failed, {elapsed:.0} s, about {left} left", merged.cells.len(), self.cells, merged.failures.len())
    }

    fn update(&mut self, merged: &Merged, queue: &std::collections::VecDeque<(Vec<CellJob>, usize)>, running: &[Running]) {
        if self.terminal && self.shown.is_some_and(|at| at.elapsed() < std::time::Duration::from_millis(500)) && !running.is_empty() {
            return;
        }
        self.shown = Some(std::time::Instant::now());
        let open = queue.iter().map(|(group, _)| group.len()).sum::<usize>() + running.iter().map(|(.., group, _)| group.len()).sum::<usize>();
        let text = self.line(merged, open);
        if self.terminal {
            eprint!("\r{text:<width$}", width = self.width);
            self.width = text.len();
            return;
        }

        // a line every five seconds, and the last
        let now = std::time::Instant::now();
        if open == 0 || due(self.printed, now) {
            eprintln!("{text}");
            self.printed = Some(now);
        }
    }

    fn finish(&self) {
        if self.terminal && self.width > 0 {
            eprintln!();
        }
    }
}

/// first one due at once
pub fn due(last: Option<std::time::Instant>, now: std::time::Instant) -> bool {
    last.is_none_or(|at| now.saturating_duration_since(at) >= std::time::Duration::from_secs(5))
}

pub fn write_job(job: &Job) -> Result<PathBuf> {
    std::fs::create_dir_all(&job.run_dir).with_context(|| job.run_dir.display().to_string())?;
    let file = job.run_dir.join("job.json");
    std::fs::write(&file, serde_json::to_string_pretty(job)?).with_context(|| format!("cannot write {}", file.display()))?;
    Ok(file)
}

fn spawn(worker_exe: &Path, job: &Job) -> Result<std::process::Child> {
    let file = write_job(job)?;
    // The worker's phase lines go to its folder, so that the progress line stays one line.
    let messages = std::fs::File::create(job.run_dir.join("worker.log"))?;
    let _ = std::fs::remove_file(job.run_dir.join("result.json"));
    let parent = std::process::id();
    let mut command = Command::new(worker_exe);
    command.arg("worker").arg(&file).stderr(messages);

    // The worker dies with the main process, even by SIGKILL, and stays in its process group.
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            if libc::getppid() as u32 != parent {
                libc::_exit(1);
            }
            Ok(())
        });
    }
    command.spawn().with_context(|| format!("cannot start worker {}", worker_exe.display()))
}

pub fn check_own(job: &Job, output: &WorkerOutput, file: &Path) -> std::result::Result<(), String> {
    if output.run != job.run || output.worker != job.worker || output.kit != job.kit || output.corner.name != job.corner.name {
        return Err(format!(
            "{} is the result of worker {} of run `{}` ({} {}), not of worker {} of run `{}`, so it is refused",
            file.display(),
            output.worker,
            output.run,
            output.kit,
            output.corner.name,
            job.worker,
            job.run
        ));
    }
    Ok(())
}

fn wait(mut child: std::process::Child, job: &Job) -> std::result::Result<WorkerOutput, String> {
    let status = child.wait().map_err(|e| e.to_string())?;
    let file = job.run_dir.join("result.json");
    let text = std::fs::read_to_string(&file)
        .map_err(|_| format!("worker {} exited with {status} and wrote no {} (messages in {})", job.worker, file.display(), job.run_dir.join("worker.log").display()))?;
    let output: WorkerOutput = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", file.display()))?;
    check_own(job, &output, &file)?;
    Ok(output)
}

pub fn worker_main(job_file: &Path) -> Result<()> {
    let text = std::fs::read_to_string(job_file).with_context(|| format!("{}: cannot read job", job_file.display()))?;
    let job: Job = serde_json::from_str(&text).with_context(|| format!("{}: garbled job", job_file.display()))?;
    let output = super::worker::run(&job);
    crate::files::write_atomic(&job.run_dir.join("result.json"), &serde_json::to_string_pretty(&output)?)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::capacitance;

    #[test]
    fn inputs_at_the_limit_and_one_past() {
        assert_eq!(too_many_inputs(MAX_INPUTS), None);
        let reason = too_many_inputs(MAX_INPUTS + 1).expect("one past the limit is refused");
        assert!(reason.contains(&format!("has {} inputs, more than the {MAX_INPUTS}", MAX_INPUTS + 1)), "{reason}");
    }

    fn cell(name: &str) -> CellJob {
        CellJob::bare(name, 1.8)
    }

    fn sized(name: &str, states: usize, runs: usize, devices: usize) -> (CellJob, Work) {
        (cell(name), Work { states, runs, devices })
    }

    fn sizes() -> Vec<(CellJob, Work)> {
        let mut list = vec![sized("big", 32, 130, 30), sized("inv", 2, 1, 2)];
        list.extend((0..30).map(|i| sized(&format!("nand{i}"), 4, 6, 4)));
        list.extend((0..6).map(|i| sized(&format!("aoi{i}"), 32, 59, 10)));
        list.extend((0..70).map(|i| sized(&format!("tap{i}"), 1, 0, 20)));
        list
    }

    fn names(groups: &[Vec<CellJob>]) -> Vec<Vec<String>> {
        groups.iter().map(|g| g.iter().map(|c| c.name.clone()).collect()).collect()
    }

    fn lookup() -> BTreeMap<String, Work> {
        sizes().into_iter().map(|(c, work)| (c.name, work)).collect()
    }

    #[test]
    fn every_cell_in_exactly_one_group() {
        let groups = plan_groups(sizes(), 4);
        let mut all: Vec<String> = names(&groups).concat();
        all.sort();
        let mut expected: Vec<String> = sizes().into_iter().map(|(c, _)| c.name).collect();
        expected.sort();
        assert_eq!(all, expected);
    }

    #[test]
    fn every_measurement_exactly_once_in_either_order() {
        let works = lookup();
        let mut reversed = sizes();
        reversed.reverse();
        for list in [sizes(), reversed] {
            let mut seen: Vec<(String, usize)> = Vec::new();
            for group in plan_groups(list, 4) {
                let counts: Vec<usize> = group.iter().map(|c| works[&c.name].runs).collect();
                for transient in capacitance::schedule(&counts) {
                    seen.extend(transient.into_iter().map(|(cell, run)| (group[cell].name.clone(), run)));
                }
            }
            seen.sort();
            let mut expected: Vec<(String, usize)> =
                works.iter().flat_map(|(name, work)| (0..work.runs).map(move |run| (name.clone(), run))).collect();
            expected.sort();
            assert_eq!(seen, expected);
        }
    }

    #[test]
    fn unlike_cells_do_not_share_a_deck() {
        let groups = names(&plan_groups(sizes(), 4));
        let with_big = groups.iter().find(|g| g.contains(&"big".to_string())).unwrap();
        assert_eq!(with_big, &vec!["big".to_string()]);
        let with_inv = groups.iter().find(|g| g.contains(&"inv".to_string())).unwrap();
        assert!(!with_inv.iter().any(|name| name.starts_with("aoi")), "{with_inv:?}");
    }

    #[test]
    fn many_small_cells_are_split() {
        let groups = names(&plan_groups(sizes(), 4));
        let taps: Vec<usize> = groups.iter().map(|g| g.iter().filter(|n| n.starts_with("tap")).count()).filter(|n| *n > 0).collect();
        assert!(taps.len() > 1, "{taps:?}");
    }

    #[test]
    fn largest_group_first() {
        let works = lookup();
        let cost = |group: &Vec<CellJob>| {
            let devices: usize = group.iter().map(|c| works[&c.name].devices).sum();
            let states = group.iter().map(|c| works[&c.name].states).max().unwrap();
            let runs = group.iter().map(|c| works[&c.name].runs).max().unwrap();
            devices * Work::per_device(states, runs)
        };
        let costs: Vec<usize> = plan_groups(sizes(), 4).iter().map(cost).collect();
        assert!(costs.windows(2).all(|pair| pair[0] >= pair[1]), "{costs:?}");
    }

    #[test]
    fn order_given_does_not_change_the_groups() {
        let forward = names(&plan_groups(sizes(), 4));
        let mut reversed_sizes = sizes();
        reversed_sizes.reverse();
        assert_eq!(names(&plan_groups(reversed_sizes, 4)), forward);
    }

    #[test]
    fn group_cost_stays_within_the_target() {
        let list = sizes();
        let own: usize = list.iter().map(|(_, work)| work.cost()).sum();
        let target = own / (4 * GROUPS_PER_WORKER);
        let works = lookup();
        for group in plan_groups(sizes(), 4) {
            let devices: usize = group.iter().map(|c| works[&c.name].devices).sum();
            let states = group.iter().map(|c| works[&c.name].states).max().unwrap();
            let runs = group.iter().map(|c| works[&c.name].runs).max().unwrap();
            assert!(group.len() == 1 || devices * Work::per_device(states, runs) <= target, "{:?}", names(&[group]));
        }
    }

    #[test]
    fn deck_size_is_capped() {
        let works = lookup();
        let mut list = sizes();
        list.push(sized("huge", 2, 1, MAX_DEVICES + 1));
        for group in plan_groups(list, 1) {
            let devices: usize = group.iter().map(|c| works.get(&c.name).map_or(MAX_DEVICES + 1, |w| w.devices)).sum();
            assert!(group.len() == 1 || devices <= MAX_DEVICES, "{devices} devices in {:?}", names(&[group]));
        }

        // exactly at the cap, then one over
        let pair = |second: usize| {
            let heavy = sized("heavy", 2, 1000, 4);
            plan_groups(vec![heavy, sized("a", 2, 1, MAX_DEVICES - 10), sized("b", 2, 1, second)], 1).len() - 1
        };
        assert_eq!(pair(10), 1);
        assert_eq!(pair(11), 2);
    }

    fn output_of(job: &Job) -> WorkerOutput {
        WorkerOutput {
            run: job.run.clone(),
            kit: job.kit.clone(),
            corner: job.corner.clone(),
            worker: job.worker,
            fingerprint: String::new(),
            model_loads: 1,
            cells: Vec::new(),
            failures: Vec::new(),
            group_error: None,
            inputs_differ: Vec::new(),
            seconds: PhaseSeconds::default(),
            peak_kb: 0,
        }
    }

    fn job(run: &str, worker: usize) -> Job {
        let corner: Corner = serde_json::from_value(serde_json::json!({
            "name": "typ_1p20V_25C", "library": "lib", "liberty": "/lib", "section": "mos_tt", "process": 1.0,
            "temperature": 25.0, "voltage": 1.2, "leakage_unit": "1pW", "leakage_unit_watts": 1e-12,
            "capacitance_unit": "1pf", "capacitance_unit_farads": 1e-12, "voltage_map": []
        }))
        .unwrap();
        Job {
            kit: "sg13g2".into(),
            corner,
            worker,
            run_dir: PathBuf::from("/run"),
            template: String::new(),
            model_lines: Vec::new(),
            osdi: Vec::new(),
            cells: Vec::new(),
            devices: None,
            gate_off: None,
            switches: Vec::new(),
            run: run.into(),
            fingerprint: Fingerprint::default(),
        }
    }

    #[test]
    fn a_result_of_another_run_or_worker_is_refused() {
        let own = job("run-2", 1);
        let file = Path::new("/run/worker-1/result.json");
        assert_eq!(check_own(&own, &output_of(&own), file), Ok(()));
        for other in [job("run-1", 1), job("run-2", 0), job("run-3", 1)] {
            let error = check_own(&own, &output_of(&other), file).unwrap_err();
            assert!(error.contains(&format!("worker {} of run `{}`", other.worker, other.run)) && error.contains("refused"), "{error}");
        }
        let mut kit = output_of(&own);
        kit.kit = "nokit".into();
        assert!(check_own(&own, &kit, file).is_err());
    }

    #[test]
    fn a_log_line_is_due_every_five_seconds() {
        let start = std::time::Instant::now();
        let at = |millis: u64| start + std::time::Duration::from_millis(millis);
        assert!(due(None, start));
        assert!(!due(Some(start), at(4999)));
        assert!(due(Some(start), at(5000)));
        assert!(due(Some(at(5000)), at(10000)));
    }

    #[test]
    fn devices_counted_from_the_netlist() {
        let mut job = cell("nand2");
        job.subckt = ".subckt nand2 A B Y VPWR VGND\nX0 Y A VPWR VPWR pfet w=1\nX1 Y B VPWR VPWR pfet w=1\nXn Y A n1 VGND nfet w=1\n.ends".into();
        assert_eq!(work(&job).devices, 3);
        assert_eq!(work(&cell("empty")).devices, 1);

        job.outputs.push(OutputJob { name: "Z".into(), function: "A".into(), three_state: Some("B".into()) });
        assert_eq!(work(&job).devices, 9);
    }

    fn result(name: &str) -> CellResult {
        CellResult::bare(name, 1.2)
    }

    fn failure(name: &str) -> CellFailure {
        CellFailure { cell: name.into(), reason: "Timestep too small".into(), log: "group.log".into(), fingerprint: String::new() }
    }

    fn again(settled: &Settled) -> Vec<(Vec<String>, usize)> {
        settled.again.iter().map(|(cells, attempt)| (cell_names(cells), *attempt)).collect()
    }

    #[test]
    fn a_cell_failed_in_a_group_runs_again_alone_in_either_order() {
        for (failing, passing) in [("antennanp", "inv_1"), ("inv_1", "antennanp")] {
            let group = vec![cell("antennanp"), cell("inv_1")];
            let settled = settle(group, 0, vec![result(passing)], vec![failure(failing)], None, "w.log");
            assert_eq!(settled.done.iter().map(|c| c.cell.as_str()).collect::<Vec<_>>(), [passing]);
            assert!(settled.failed.is_empty());
            assert_eq!(again(&settled), [(vec![failing.to_string()], 0)]);
        }
    }

    #[test]
    fn a_cell_failed_alone_is_final() {
        let settled = settle(vec![cell("antennanp")], 0, Vec::new(), vec![failure("antennanp")], None, "w.log");
        assert!(settled.again.is_empty());
        assert_eq!(settled.failed.len(), 1);
        assert_eq!(settled.failed[0].log, "group.log");
    }

    #[test]
    fn a_group_error_splits_every_cell() {
        let group = vec![cell("nand2_1"), cell("inv_1")];
        let settled = settle(group, 0, Vec::new(), Vec::new(), Some("ngspice exited".into()), "w.log");
        assert_eq!(again(&settled), [(vec!["nand2_1".to_string()], 0), (vec!["inv_1".to_string()], 0)]);
        assert!(settled.failed.is_empty());
    }

    #[test]
    fn a_single_cell_restarts_up_to_the_limit() {
        let error = || Some("ngspice exited".to_string());
        let last = settle(vec![cell("inv_1")], RESTARTS - 1, Vec::new(), Vec::new(), error(), "w.log");
        assert_eq!(again(&last), [(vec!["inv_1".to_string()], RESTARTS)]);
        let past = settle(vec![cell("inv_1")], RESTARTS, Vec::new(), Vec::new(), error(), "w.log");
        assert!(past.again.is_empty());
        assert_eq!(past.failed.len(), 1);
        assert_eq!((past.failed[0].reason.as_str(), past.failed[0].log.as_str()), ("ngspice exited", "w.log"));
    }


    fn cell_names(cells: &[CellJob]) -> Vec<String> {
        cells.iter().map(|cell| cell.name.clone()).collect()
    }

}
