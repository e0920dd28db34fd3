// The states bench: every leakage state of a written Liberty against a batch ngspice `.op`.
//
// We write one deck per cell from decks/states.sp, with one `.op` per state in its
// control block, and run `ngspice -b` as a process of its own. Nothing here is shared
// with the characteriser's decks. Because `ngspice -b` exits 0 after a failed `.op`,
// each state is judged on its own stretch of the log, between markers that the deck echoes.

use std::collections::HashSet;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::expr::{parse_expr, Expr};
use crate::liberty::view::{CellView, Library, PgPin, PinView};

// Bound and rail
pub const RELATIVE_BOUND: f64 = 0.05;
pub const FLOOR_AMPS: f64 = 1e-12;
pub const RAIL_SHARE: f64 = 0.1;

const MAX_INPUTS: usize = 16;

// ngspice prints 1e38 and the like for a node it could not solve
const LARGEST_VALUE: f64 = 1e30;

#[derive(Debug, Clone, clap::Args)]
pub struct StatesArgs {
    /// Written Liberty file
    #[arg(long)]
    pub liberty: PathBuf,
    /// SPICE lines with the models and `.temp` (default: $SIGNOFF_HEADER)
    #[arg(long)]
    pub header: Option<PathBuf>,
    /// SPICE netlist holding the cells' subcircuits (default: $SIGNOFF_NETLIST)
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// Supply voltage in volts (default: $SIGNOFF_VDD)
    #[arg(long)]
    pub vdd: Option<f64>,
    /// Folder for decks and logs (default: $SIGNOFF_DIR, else build/verify/states)
    #[arg(long)]
    pub dir: Option<PathBuf>,
    /// Compiled Verilog-A model loaded before the circuit (repeat for several)
    #[arg(long = "osdi")]
    pub osdi: Vec<PathBuf>,
    /// Cell to check (repeat for several; default: every cell of the Liberty)
    #[arg(long = "cell")]
    pub cells: Vec<String>,
    /// Exit non-zero when the worst ratio exceeds this
    #[arg(long)]
    pub max_ratio: Option<f64>,
    /// Name under which the worst ratio is printed
    #[arg(long, default_value = "states.worst_ratio")]
    pub figure: String,
    /// ngspice processes at once (default: the core count)
    #[arg(short = 'j', long)]
    pub jobs: Option<usize>,
}

impl StatesArgs {
    pub fn new(liberty: impl Into<PathBuf>) -> StatesArgs {
        StatesArgs {
            liberty: liberty.into(),
            header: None,
            netlist: None,
            vdd: None,
            dir: None,
            osdi: Vec::new(),
            cells: Vec::new(),
            max_ratio: None,
            figure: "states.worst_ratio".to_string(),
            jobs: None,
        }
    }
}

/// One state that ran and was compared.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub cell: String,
    pub when: String,
    pub acleak_watts: f64,
    pub reference_watts: f64,
    pub ratio: f64,
}

#[derive(Debug, Clone)]
pub struct Summary {
    pub compared: Vec<Compared>,
    pub worst: Compared,
    pub decks: usize,
    pub seconds: f64,
}

impl Summary {
    pub fn worst_ratio(&self) -> f64 {
        self.worst.ratio
    }
}

/// The error that a state may reach: 5 % of the reference, or 1 pA times vdd where that is larger.
pub fn bound(reference_watts: f64, vdd: f64) -> f64 {
    (RELATIVE_BOUND * reference_watts.abs()).max(FLOOR_AMPS * vdd)
}

pub fn ratio(acleak_watts: f64, reference_watts: f64, vdd: f64) -> f64 {
    (acleak_watts - reference_watts).abs() / bound(reference_watts, vdd)
}

/// The state with the largest ratio, the first of equals.
pub fn worst(rows: &[Compared]) -> Option<&Compared> {
    rows.iter()
        .fold(None, |worst: Option<&Compared>, row| match worst {
            Some(held) if held.ratio >= row.ratio => Some(held),
            _ => Some(row),
        })
}

// Settings

struct Settings {
    liberty: PathBuf,
    header: PathBuf,
    netlist: PathBuf,
    vdd: f64,
    dir: PathBuf,
    osdi: Vec<PathBuf>,
    jobs: usize,
}

fn env_path(name: &str) -> Option<PathBuf> {
    std::env::var_os(name)
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
}

fn settings(args: &StatesArgs) -> Result<Settings> {
    let header = args
        .header
        .clone()
        .or_else(|| env_path("SIGNOFF_HEADER"))
        .ok_or_else(|| anyhow!("no model header: give --header or set SIGNOFF_HEADER"))?;
    let netlist = args
        .netlist
        .clone()
        .or_else(|| env_path("SIGNOFF_NETLIST"))
        .ok_or_else(|| anyhow!("no netlist: give --netlist or set SIGNOFF_NETLIST"))?;
    let vdd = match args.vdd {
        Some(vdd) => vdd,
        None => {
            let text = std::env::var("SIGNOFF_VDD")
                .map_err(|_| anyhow!("no supply voltage: give --vdd or set SIGNOFF_VDD"))?;
            text.trim()
                .parse::<f64>()
                .map_err(|_| anyhow!("SIGNOFF_VDD `{text}` is not a number"))?
        }
    };
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("supply voltage {vdd} V is not a positive number");
    }
    let dir = args
        .dir
        .clone()
        .or_else(|| env_path("SIGNOFF_DIR"))
        .unwrap_or_else(|| crate::kit::project_root().join("build/verify/states"));

    let files = [
        (&args.liberty, "Liberty"),
        (&header, "model header"),
        (&netlist, "netlist"),
    ];
    for (file, role) in files
        .into_iter()
        .chain(args.osdi.iter().map(|file| (file, "OSDI model")))
    {
        if !file.is_file() {
            bail!("{}: no such file (the {role})", file.display());
        }
    }

    let jobs = args
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()))
        .max(1);
    Ok(Settings {
        liberty: args.liberty.clone(),
        header: absolute(&header)?,
        netlist: absolute(&netlist)?,
        vdd,
        dir,
        osdi: args
            .osdi
            .iter()
            .map(|file| absolute(file))
            .collect::<Result<_>>()?,
        jobs,
    })
}

// The decks run in the working folder, so every file they name is made absolute
fn absolute(file: &Path) -> Result<PathBuf> {
    fs::canonicalize(file).with_context(|| format!("{}: cannot resolve the path", file.display()))
}

// Subcircuit ports

/// Ports of `.subckt NAME` in a SPICE netlist, with the line where it starts.
pub fn subckt_ports(text: &str, cell: &str) -> Result<(usize, Vec<String>), String> {
    let mut logical: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw
            .split_once(" $")
            .map_or(raw, |(code, _)| code)
            .trim_end();
        let trimmed = line.trim_start();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        match (trimmed.strip_prefix('+'), logical.last_mut()) {
            (Some(rest), Some((_, joined))) => {
                joined.push(' ');
                joined.push_str(rest);
            }
            _ => logical.push((index + 1, trimmed.to_string())),
        }
    }

    let mut found: Vec<(usize, Vec<String>)> = Vec::new();
    for (line, text) in &logical {
        let mut words = text.split_whitespace();
        let is_subckt = words
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"));
        if !is_subckt
            || !words
                .next()
                .is_some_and(|name| name.eq_ignore_ascii_case(cell))
        {
            continue;
        }
        let ports = words
            .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
            .map(str::to_string)
            .collect();
        found.push((*line, ports));
    }

    match found.len() {
        0 => Err(format!("no `.subckt {cell}`")),
        1 => Ok(found.remove(0)),
        _ => {
            let lines: Vec<String> = found.iter().map(|(line, _)| line.to_string()).collect();
            Err(format!(
                "`.subckt {cell}` is defined more than once (lines {})",
                lines.join(", ")
            ))
        }
    }
}

// Plan of one cell

enum Level {
    Fixed(f64),
    Input(usize),
}

struct Source {
    port: String,
    level: Level,
}

struct Output {
    port: String,
    function: Expr,
    three_state: Option<Expr>,
}

impl Output {
    // None where three_state lets the output float
    fn rail(&self, value: &dyn Fn(&str) -> Option<bool>) -> Result<Option<bool>, String> {
        let floating = match &self.three_state {
            Some(expr) => expr.eval(value)?,
            None => false,
        };
        let high = self.function.eval(value)?;
        Ok((!floating).then_some(high))
    }
}

struct StatePlan {
    when: String,
    acleak_watts: f64,
    inputs: Vec<bool>,
    rails: Vec<Option<bool>>,
}

struct CellPlan {
    name: String,
    ports: Vec<String>,
    sources: Vec<Source>,
    outputs: Vec<Output>,
    states: Vec<StatePlan>,
}

impl CellPlan {
    fn level(&self, source: &Source, state: &StatePlan, vdd: f64) -> f64 {
        match source.level {
            Level::Fixed(volts) => volts,
            Level::Input(index) if state.inputs[index] => vdd,
            Level::Input(_) => 0.0,
        }
    }

    fn vectors(&self) -> Vec<String> {
        let voltages = self
            .outputs
            .iter()
            .map(|output| format!("v({})", output.port));
        let currents = self
            .sources
            .iter()
            .map(|source| format!("i({})", source_name(&source.port)));
        voltages
            .chain(currents)
            .map(|name| name.to_ascii_lowercase())
            .collect()
    }
}

fn source_name(port: &str) -> String {
    format!("v_{port}")
}

fn parse_at(liberty: &Path, line: usize, what: &str, text: &str) -> Result<Expr> {
    parse_expr(text).map_err(|error| anyhow!("{}:{line}: {what}: {error}", liberty.display()))
}

fn plan_cell(
    library: &Library,
    cell: &CellView,
    ports: Vec<String>,
    netlist_line: usize,
    settings: &Settings,
) -> Result<CellPlan> {
    let liberty = settings.liberty.as_path();
    let at = format!("{}:{}", liberty.display(), cell.line);
    let netlist_at = format!("{}:{netlist_line}", settings.netlist.display());
    let inputs: Vec<&str> = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == "input")
        .map(|pin| pin.name.as_str())
        .collect();
    if inputs.len() > MAX_INPUTS {
        bail!(
            "{at}: {} has {} inputs, more than the {MAX_INPUTS} that the bench enumerates",
            cell.name,
            inputs.len()
        );
    }

    // Ports to sources and outputs
    let mut sources = Vec::new();
    let mut outputs = Vec::new();
    let mut seen = HashSet::new();
    for port in &ports {
        if !seen.insert(port.to_ascii_lowercase()) {
            bail!("{netlist_at}: port {port} of {} appears twice", cell.name);
        }
        let same = |name: &str| name.eq_ignore_ascii_case(port);
        if let Some(pg_pin) = cell.pg_pins.iter().find(|pin| same(&pin.name)) {
            let volts = supply_volts(library, cell, pg_pin, settings)?;
            sources.push(Source {
                port: port.clone(),
                level: Level::Fixed(volts),
            });
        } else if let Some(index) = inputs.iter().position(|name| same(name)) {
            sources.push(Source {
                port: port.clone(),
                level: Level::Input(index),
            });
        } else if let Some(pin) = cell.pins.iter().find(|pin| same(&pin.name)) {
            outputs.push(output(liberty, cell, pin, port, &inputs)?);
        } else {
            bail!(
                "{netlist_at}: port {port} of {} is neither a pin nor a pg_pin of the cell in {}",
                cell.name,
                liberty.display()
            );
        }
    }

    // Every Liberty pin is a port
    let pins = cell
        .pins
        .iter()
        .filter(|pin| pin.direction != "internal")
        .map(|pin| pin.name.as_str());
    let pg_pins = cell.pg_pins.iter().map(|pin| pin.name.as_str());
    if let Some(missing) = pins
        .chain(pg_pins)
        .find(|name| !ports.iter().any(|port| port.eq_ignore_ascii_case(name)))
    {
        bail!(
            "{at}: {}/{missing} is not a port of the subcircuit at {netlist_at}",
            cell.name
        );
    }

    let unit = library.header.leakage_power_unit.watts;
    let mut states = Vec::new();
    for group in &cell.leakage {
        let here = format!("{}:{}", liberty.display(), group.line);
        let when = group.when.clone().unwrap_or_default();
        let levels = minterm(liberty, group.line, cell, &when, &inputs)?;
        let value = |name: &str| {
            inputs
                .iter()
                .position(|input| *input == name)
                .map(|index| levels[index])
        };
        let rails = outputs
            .iter()
            .map(|output| {
                output
                    .rail(&value)
                    .map_err(|error| anyhow!("{here}: {error}"))
            })
            .collect::<Result<_>>()?;
        states.push(StatePlan {
            when,
            acleak_watts: group.value * unit,
            inputs: levels,
            rails,
        });
    }

    Ok(CellPlan {
        name: cell.name.clone(),
        ports,
        sources,
        outputs,
        states,
    })
}

fn supply_volts(
    library: &Library,
    cell: &CellView,
    pg_pin: &PgPin,
    settings: &Settings,
) -> Result<f64> {
    let liberty = settings.liberty.display();
    let voltage_name = pg_pin.voltage_name.as_deref().ok_or_else(|| {
        anyhow!(
            "{liberty}:{}: pg_pin {} of {} has no voltage_name",
            cell.line,
            pg_pin.name,
            cell.name
        )
    })?;
    let volts = library
        .header
        .voltage_map
        .iter()
        .find(|(name, _)| name == voltage_name)
        .map(|(_, volts)| *volts)
        .ok_or_else(|| {
            anyhow!(
                "{liberty}: voltage_map has no {voltage_name}, the voltage_name of {}/{}",
                cell.name,
                pg_pin.name
            )
        })?;
    if pg_pin.pg_type == "primary_power" && (volts - settings.vdd).abs() > 1e-6 * settings.vdd {
        bail!(
            "{liberty}: voltage_map gives {voltage_name} {volts} V, but the bench runs at vdd {} V",
            settings.vdd
        );
    }
    Ok(volts)
}

fn output(
    liberty: &Path,
    cell: &CellView,
    pin: &PinView,
    port: &str,
    inputs: &[&str],
) -> Result<Output> {
    let at = format!("{}:{}", liberty.display(), pin.line);
    if pin.direction != "output" {
        bail!(
            "{at}: pin {} of {} has direction {}, which the bench does not drive",
            pin.name,
            cell.name,
            pin.direction
        );
    }
    let function = pin.function.as_deref().ok_or_else(|| {
        anyhow!(
            "{at}: output {} of {} has no function, so its rail cannot be checked",
            pin.name,
            cell.name
        )
    })?;
    let function = parse_at(
        liberty,
        pin.line,
        &format!("function of {}", pin.name),
        function,
    )?;
    let three_state = pin
        .three_state
        .as_deref()
        .map(|text| {
            parse_at(
                liberty,
                pin.line,
                &format!("three_state of {}", pin.name),
                text,
            )
        })
        .transpose()?;

    // Stored states would need their own transient, which this bench does not run
    for expr in std::iter::once(&function).chain(three_state.as_ref()) {
        if let Some(name) = expr
            .vars()
            .into_iter()
            .find(|name| !inputs.contains(&name.as_str()))
        {
            bail!(
                "{at}: `{expr}` of {}/{} names {name}, which is not an input pin",
                cell.name,
                pin.name
            );
        }
    }
    Ok(Output {
        port: port.to_string(),
        function,
        three_state,
    })
}

// input levels of the one assignment that satisfies `when`
fn minterm(
    liberty: &Path,
    line: usize,
    cell: &CellView,
    when: &str,
    inputs: &[&str],
) -> Result<Vec<bool>> {
    let here = format!("{}:{line}", liberty.display());
    let expr = if when.trim().is_empty() {
        Expr::Const(true)
    } else {
        parse_at(liberty, line, "when", when)?
    };
    if let Some(name) = expr
        .vars()
        .into_iter()
        .find(|name| !inputs.contains(&name.as_str()))
    {
        bail!(
            "{here}: when \"{when}\" of {} names {name}, which is not an input pin",
            cell.name
        );
    }

    let mut matches = Vec::new();
    for row in 0..1usize << inputs.len() {
        let levels: Vec<bool> = (0..inputs.len()).map(|bit| row >> bit & 1 == 1).collect();
        let value = |name: &str| {
            inputs
                .iter()
                .position(|input| *input == name)
                .map(|index| levels[index])
        };
        if expr
            .eval(&value)
            .map_err(|error| anyhow!("{here}: when \"{when}\": {error}"))?
        {
            matches.push(levels);
        }
    }
    if matches.len() != 1 {
        bail!(
            "{here}: when \"{when}\" of {} is not a complete minterm of {}: it holds in {} of {} input states",
            cell.name,
            inputs.join(" "),
            matches.len(),
            1usize << inputs.len()
        );
    }
    Ok(matches.remove(0))
}

// Deck

fn fill(template: &str, template_path: &Path, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let close = after.find('}');
        let key = close.map(|close| &after[..close]);
        match key.and_then(|key| values.iter().find(|(name, _)| *name == key)) {
            Some((key, value)) => {
                out.push_str(value);
                rest = &after[key.len() + 1..];
            }
            None => {
                let line = template[..template.len() - rest.len() + open]
                    .lines()
                    .count()
                    .max(1);
                bail!(
                    "{}:{line}: unknown placeholder in the deck template",
                    template_path.display()
                );
            }
        }
    }
    out.push_str(rest);
    Ok(out)
}

fn deck_text(
    plan: &CellPlan,
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<String> {
    let first = plan
        .states
        .first()
        .ok_or_else(|| anyhow!("{}: no state to simulate", plan.name))?;

    let mut sources = String::new();
    for source in &plan.sources {
        let volts = plan.level(source, first, settings.vdd);
        let _ = writeln!(
            sources,
            "{} {} 0 dc {volts}",
            source_name(&source.port),
            source.port
        );
    }

    let mut osdi = String::new();
    for file in &settings.osdi {
        let _ = writeln!(osdi, "pre_osdi {}", file.display());
    }

    let print = plan.vectors().join(" ");
    let mut states = String::new();
    for (index, state) in plan.states.iter().enumerate() {
        let number_of = index + 1;
        let _ = writeln!(states, "* state {number_of}: {}", state.when);
        for source in plan
            .sources
            .iter()
            .filter(|source| matches!(source.level, Level::Input(_)))
        {
            let volts = plan.level(source, state, settings.vdd);
            let _ = writeln!(states, "alter {} dc={volts}", source_name(&source.port));
        }
        let _ = writeln!(states, "echo @state {number_of} begin");
        let _ = writeln!(states, "op");
        let _ = writeln!(states, "echo @state {number_of} plot $curplot");
        let _ = writeln!(states, "print {print}");
        let _ = writeln!(states, "echo @state {number_of} end");
    }

    fill(
        template,
        template_path,
        &[
            ("cell", plan.name.clone()),
            ("count", plan.states.len().to_string()),
            ("header", settings.header.display().to_string()),
            ("netlist", settings.netlist.display().to_string()),
            ("ports", plan.ports.join(" ")),
            ("sources", sources.trim_end().to_string()),
            ("osdi", osdi.trim_end().to_string()),
            ("states", states.trim_end().to_string()),
        ],
    )
}

// Log

// Lines of one state, between its begin and end markers
#[derive(Debug, Default, Clone)]
struct StateLog {
    begun: bool,
    ended: bool,
    plot: Option<String>,
    lines: Vec<String>,
}

#[derive(Debug, Default, Clone)]
struct DeckLog {
    states: Vec<StateLog>,
    // lines outside every state, such as those of the circuit's parse
    outside: Vec<String>,
    done: bool,
}

fn split_log(text: &str, count: usize) -> DeckLog {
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

// A failed gmin or source step counts even where a later aid found the point,
// because the reference takes no rescue.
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

// The first `Error` line is reported with the two lines after it, which name the
// deck line and the cause.
fn error_context(lines: &[String]) -> Option<String> {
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
            if !value.is_finite() || value.abs() >= LARGEST_VALUE {
                return Err(format!("{vector} = {text} is not a solved value"));
            }
            Ok(value)
        })
        .collect()
}

// Runs

struct CellRun {
    log: DeckLog,
    deck_errors: Vec<String>,
    log_path: PathBuf,
    seconds: f64,
}

fn run_cell(
    plan: &CellPlan,
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<CellRun> {
    let deck = deck_text(plan, template, template_path, settings)?;
    let deck_path = settings.dir.join(format!("{}.sp", plan.name));
    let log_path = settings.dir.join(format!("{}.log", plan.name));
    let console_path = settings.dir.join(format!("{}.out", plan.name));
    for stale in [&log_path, &console_path] {
        if stale.exists() {
            fs::remove_file(stale)
                .with_context(|| format!("{}: cannot remove the old file", stale.display()))?;
        }
    }
    fs::write(&deck_path, deck)
        .with_context(|| format!("{}: cannot write the deck", deck_path.display()))?;

    // -n keeps any .spiceinit out of the reference, and -o keeps the order of the
    // state markers and ngspice's own messages in one file
    let console = fs::File::create(&console_path)
        .with_context(|| format!("{}: cannot create", console_path.display()))?;
    let console_err = console.try_clone()?;
    let start = Instant::now();
    let status = Command::new("ngspice")
        .arg("-n")
        .arg("-b")
        .arg("-o")
        .arg(&log_path)
        .arg(&deck_path)
        .current_dir(&settings.dir)
        .stdin(Stdio::null())
        .stdout(console)
        .stderr(console_err)
        .status()
        .context("cannot start ngspice (is it on PATH?)")?;
    let seconds = start.elapsed().as_secs_f64();

    let console_text = fs::read_to_string(&console_path).unwrap_or_default();
    let console_lines: Vec<String> = console_text.lines().map(str::to_string).collect();
    let log_text = fs::read_to_string(&log_path).unwrap_or_default();
    let log = split_log(&log_text, plan.states.len());

    let mut deck_errors: Vec<String> = [error_context(&console_lines), error_context(&log.outside)]
        .into_iter()
        .flatten()
        .collect();
    if !deck_errors.is_empty() {
        let unknown = log
            .outside
            .iter()
            .find(|line| line.to_ascii_lowercase().contains("unknown model type"));
        if let Some(line) = unknown {
            deck_errors.push(format!("ngspice also says `{}`", line.trim()));
        }
    }
    if !status.success() {
        deck_errors.push(format!("ngspice exited with {status}"));
    }
    if log_text.trim().is_empty() {
        deck_errors.push(format!("ngspice wrote no log ({})", log_path.display()));
    } else if !log.done {
        deck_errors.push("ngspice stopped before the last state".to_string());
    }
    Ok(CellRun {
        log,
        deck_errors,
        log_path,
        seconds,
    })
}

fn judge(
    plan: &CellPlan,
    index: usize,
    run: &CellRun,
    earlier_plots: &mut HashSet<String>,
    vdd: f64,
) -> Result<f64, String> {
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
        .ok_or("no plot was named after the .op")?;
    if !earlier_plots.insert(plot.clone()) {
        return Err(format!(
            "the .op opened no plot of its own ({plot} is an earlier state's)"
        ));
    }
    if !state.ended {
        return Err("the log stops inside this state".to_string());
    }

    let values = state_values(state, &plan.vectors())?;
    let (voltages, currents) = values.split_at(plan.outputs.len());
    let plan_state = &plan.states[index];

    for ((output, volts), rail) in plan.outputs.iter().zip(voltages).zip(&plan_state.rails) {
        let Some(high) = rail else { continue };
        let target = if *high { vdd } else { 0.0 };
        if (volts - target).abs() > RAIL_SHARE * vdd {
            return Err(format!(
                "output {} at {volts:.4} V, off the {} rail that the function gives ({target} V within {:.3} V)",
                output.port,
                if *high { "high" } else { "low" },
                RAIL_SHARE * vdd
            ));
        }
    }

    // ngspice counts a source's current positive into its + node
    let power: f64 = -plan
        .sources
        .iter()
        .zip(currents)
        .map(|(source, amps)| plan.level(source, plan_state, vdd) * amps)
        .sum::<f64>();
    // A tie cell draws exactly nothing, so zero is a real answer. A negative sum is not.
    if power < 0.0 || !power.is_finite() {
        return Err(format!("the reference power {power:e} W is negative or not a number"));
    }
    Ok(power)
}

// Report

enum Row {
    Compared(Compared),
    Rejected {
        cell: String,
        when: String,
        reason: String,
    },
}

impl Row {
    fn names(&self) -> (&str, &str) {
        match self {
            Row::Compared(compared) => (&compared.cell, &compared.when),
            Row::Rejected { cell, when, .. } => (cell, when),
        }
    }
}

fn print_rows(rows: &[Row]) {
    let cell_width = rows
        .iter()
        .map(|row| row.names().0.len())
        .max()
        .unwrap_or(0)
        .max(4);
    let when_width = rows
        .iter()
        .map(|row| row.names().1.len())
        .max()
        .unwrap_or(0)
        .max(4);

    println!(
        "{:cell_width$}  {:when_width$}  {:>12}  {:>12}  {:>8}",
        "cell", "when", "acleak_W", "reference_W", "ratio"
    );
    for row in rows {
        match row {
            Row::Compared(compared) => {
                let mark = if compared.ratio > 1.0 {
                    "  past bound"
                } else {
                    ""
                };
                println!(
                    "{:cell_width$}  {:when_width$}  {:>12.4e}  {:>12.4e}  {:>8.4}{mark}",
                    compared.cell,
                    compared.when,
                    compared.acleak_watts,
                    compared.reference_watts,
                    compared.ratio
                );
            }
            Row::Rejected { cell, when, reason } => {
                println!("{cell:cell_width$}  {when:when_width$}  rejected: {reason}");
            }
        }
    }
}

// A deck that failed as a whole is named once
fn rejections(plans: &[CellPlan], rows: &[Row]) -> (usize, Vec<String>) {
    let mut count = 0;
    let mut lines = Vec::new();
    for plan in plans {
        let reasons: Vec<(&str, &str)> = rows
            .iter()
            .filter_map(|row| match row {
                Row::Rejected { cell, when, reason } if *cell == plan.name => {
                    Some((when.as_str(), reason.as_str()))
                }
                _ => None,
            })
            .collect();
        count += reasons.len();
        let whole = reasons.len() > 1
            && reasons.len() == plan.states.len()
            && reasons.iter().all(|(_, reason)| *reason == reasons[0].1);
        if whole {
            lines.push(format!(
                "  {}: all {} states: {}",
                plan.name,
                reasons.len(),
                reasons[0].1
            ));
        } else {
            lines.extend(
                reasons
                    .iter()
                    .map(|(when, reason)| format!("  {} {when}: {reason}", plan.name)),
            );
        }
    }
    (count, lines)
}

/// Runs the bench, prints one line per state and the figure, and fails on any rejected
/// state, on nothing compared, and on a worst ratio above `max_ratio`.
pub fn main(args: &StatesArgs) -> Result<Summary> {
    let start = Instant::now();
    let settings = settings(args)?;
    let library = Library::read(&settings.liberty)?;
    let netlist_text = fs::read_to_string(&settings.netlist)
        .with_context(|| format!("{}: cannot read the netlist", settings.netlist.display()))?;
    let template_path = crate::kit::project_root().join("decks/states.sp");
    let template = fs::read_to_string(&template_path)
        .with_context(|| format!("{}: cannot read the deck template", template_path.display()))?;

    // Cells and their plans
    let cells: Vec<&CellView> = if args.cells.is_empty() {
        library.cells.iter().collect()
    } else {
        // a cell named twice would run two decks on the same files
        let mut names: Vec<&String> = Vec::new();
        for name in &args.cells {
            if !names.contains(&name) {
                names.push(name);
            }
        }
        names
            .into_iter()
            .map(|name| {
                library
                    .cell(name)
                    .ok_or_else(|| anyhow!("{}: no cell {name}", settings.liberty.display()))
            })
            .collect::<Result<_>>()?
    };
    if cells.is_empty() {
        bail!(
            "{}: compared nothing, the Liberty holds no cell",
            settings.liberty.display()
        );
    }
    let mut plans = Vec::new();
    for cell in &cells {
        let (line, ports) = subckt_ports(&netlist_text, &cell.name)
            .map_err(|error| anyhow!("{}: {error}", settings.netlist.display()))?;
        plans.push(plan_cell(&library, cell, ports, line, &settings)?);
    }
    let empty: Vec<&str> = plans
        .iter()
        .filter(|plan| plan.states.is_empty())
        .map(|plan| plan.name.as_str())
        .collect();
    if !empty.is_empty() {
        bail!(
            "{}: compared nothing for {}, which has no leakage_power group",
            settings.liberty.display(),
            empty.join(", ")
        );
    }
    fs::create_dir_all(&settings.dir).with_context(|| {
        format!(
            "{}: cannot create the working folder",
            settings.dir.display()
        )
    })?;

    // One ngspice process per cell, several at once
    let next = AtomicUsize::new(0);
    let runs: Mutex<Vec<Option<Result<CellRun>>>> =
        Mutex::new((0..plans.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..settings.jobs.min(plans.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(plan) = plans.get(index) else { break };
                let run = run_cell(plan, &template, &template_path, &settings);
                runs.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(run);
            });
        }
    });
    let runs = runs
        .into_inner()
        .unwrap_or_else(|poisoned| poisoned.into_inner());

    // Judge every state
    let mut rows = Vec::new();
    let mut deck_seconds = Vec::new();
    for (plan, run) in plans.iter().zip(runs) {
        let run = run.ok_or_else(|| anyhow!("{}: the deck was never run", plan.name))??;
        deck_seconds.push(run.seconds);
        let mut plots = HashSet::new();
        for (index, state) in plan.states.iter().enumerate() {
            rows.push(match judge(plan, index, &run, &mut plots, settings.vdd) {
                Ok(reference) => Row::Compared(Compared {
                    cell: plan.name.clone(),
                    when: state.when.clone(),
                    acleak_watts: state.acleak_watts,
                    reference_watts: reference,
                    ratio: ratio(state.acleak_watts, reference, settings.vdd),
                }),
                Err(reason) => Row::Rejected {
                    cell: plan.name.clone(),
                    when: state.when.clone(),
                    reason: format!("{reason} (log {})", run.log_path.display()),
                },
            });
        }
    }
    print_rows(&rows);

    let (rejected_count, rejected) = rejections(&plans, &rows);
    let compared: Vec<Compared> = rows
        .into_iter()
        .filter_map(|row| match row {
            Row::Compared(compared) => Some(compared),
            Row::Rejected { .. } => None,
        })
        .collect();
    if !rejected.is_empty() {
        bail!(
            "{rejected_count} of {} states rejected:\n{}",
            rejected_count + compared.len(),
            rejected.join("\n")
        );
    }
    let worst = worst(&compared)
        .cloned()
        .ok_or_else(|| anyhow!("compared nothing"))?;

    let seconds = start.elapsed().as_secs_f64();
    let slowest = deck_seconds.iter().cloned().fold(0.0, f64::max);
    println!("{} = {:.4}", args.figure, worst.ratio);
    println!(
        "worst state: {} {} (ratio {:.4})",
        worst.cell, worst.when, worst.ratio
    );
    println!(
        "{} states of {} cells in {seconds:.1} s, slowest deck {slowest:.1} s",
        compared.len(),
        plans.len()
    );

    if let Some(limit) = args.max_ratio {
        if worst.ratio > limit {
            let over: Vec<String> = compared
                .iter()
                .filter(|row| row.ratio > limit)
                .map(|row| format!("  {} {}: ratio {:.4}", row.cell, row.when, row.ratio))
                .collect();
            bail!(
                "worst ratio {:.4} exceeds {limit} in {} states:\n{}",
                worst.ratio,
                over.len(),
                over.join("\n")
            );
        }
    }
    Ok(Summary {
        compared,
        worst,
        decks: plans.len(),
        seconds,
    })
}
