// What each cell's deck drives, prints and expects

use std::collections::HashSet;
use std::path::Path;

use anyhow::{anyhow, bail, Result};

use super::Settings;
use crate::liberty::expr::{parse_expr, Expr};
use crate::liberty::view::{CellView, LeakageView, Library, PgPin, PinView};

const MAX_INPUTS: usize = 16;

// Subcircuit ports

// The bench reads ports with its own code instead of spice::netlist, because a misread
// subcircuit shared with the characteriser would pass both. It also takes every device
// kind (the test cells are made of R and B devices), where the kit reader takes X and M.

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

// States of a cell

pub(super) struct CellStates<'a> {
    pub(super) cell: &'a CellView,
    inputs: Vec<&'a str>,
    // rows of the input table where each group's `when` holds
    holds: Vec<Vec<usize>>,
}

// Row bit k is input k, as acleak numbers its states
fn levels(count: usize, row: usize) -> Vec<bool> {
    (0..count).map(|bit| row >> bit & 1 == 1).collect()
}

fn lookup<'a>(inputs: &'a [&str], levels: &'a [bool]) -> impl Fn(&str) -> Option<bool> + 'a {
    move |name| {
        inputs
            .iter()
            .position(|input| *input == name)
            .map(|index| levels[index])
    }
}

fn parse_at(liberty: &Path, line: usize, what: &str, text: &str) -> Result<Expr> {
    parse_expr(text).map_err(|error| anyhow!("{}:{line}: {what}: {error}", liberty.display()))
}

/// Evaluates every `when` of the cell on every combination of its input pins. A group
/// without `when` holds in every row, which is right only for a cell without inputs.
pub(super) fn cell_states<'a>(liberty: &Path, cell: &'a CellView) -> Result<CellStates<'a>> {
    let inputs: Vec<&str> = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == "input")
        .map(|pin| pin.name.as_str())
        .collect();
    if inputs.len() > MAX_INPUTS {
        bail!(
            "{}:{}: {} has {} inputs, more than the {MAX_INPUTS} that the bench enumerates",
            liberty.display(),
            cell.line,
            cell.name,
            inputs.len()
        );
    }

    let mut holds = Vec::new();
    for group in &cell.leakage {
        let here = format!("{}:{}", liberty.display(), group.line);
        let when = group.when.as_deref().unwrap_or("");
        let expr = if when.trim().is_empty() {
            Expr::Const(true)
        } else {
            parse_at(liberty, group.line, "when", when)?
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

        let mut rows = Vec::new();
        for row in 0..1usize << inputs.len() {
            let levels = levels(inputs.len(), row);
            if expr
                .eval(&lookup(&inputs, &levels))
                .map_err(|error| anyhow!("{here}: when \"{when}\": {error}"))?
            {
                rows.push(row);
            }
        }
        holds.push(rows);
    }
    Ok(CellStates {
        cell,
        inputs,
        holds,
    })
}

fn describe(group: &LeakageView) -> String {
    match group.when.as_deref().filter(|when| !when.trim().is_empty()) {
        Some(when) => format!("\"{when}\" at line {}", group.line),
        None => format!("no when at line {}", group.line),
    }
}

impl CellStates<'_> {
    // The state as acleak writes its `when`, first input first
    fn state_name(&self, row: usize) -> String {
        let name = self.cell.name.as_str();
        if self.inputs.is_empty() {
            return name.to_string();
        }
        let literals: Vec<String> = self
            .inputs
            .iter()
            .zip(levels(self.inputs.len(), row))
            .map(|(input, high)| {
                if high {
                    input.to_string()
                } else {
                    format!("!{input}")
                }
            })
            .collect();
        format!("{name} {}", literals.join("&"))
    }

    /// Every group must hold in one state and every state must have one group. Each
    /// fault is an indented line naming the cell and the state.
    pub(super) fn faults(&self) -> Vec<String> {
        let groups = &self.cell.leakage;
        let total = 1usize << self.inputs.len();
        let mut faults = Vec::new();

        // Groups that are not one state
        for (group, rows) in groups.iter().zip(&self.holds) {
            if rows.len() != 1 {
                faults.push(format!(
                    "  {}: {} is not a complete minterm of {}: it holds in {} of {total} input states",
                    self.cell.name,
                    describe(group),
                    self.inputs.join(" "),
                    rows.len()
                ));
            }
        }

        // States with no group or several
        let mut covers: Vec<Vec<&LeakageView>> = vec![Vec::new(); total];
        for (group, rows) in groups.iter().zip(&self.holds) {
            for row in rows {
                covers[*row].push(group);
            }
        }
        for (row, holders) in covers.iter().enumerate() {
            let state = self.state_name(row);
            match holders.len() {
                0 => faults.push(format!("  {state}: no group covers it")),
                1 => {}
                count => {
                    let names: Vec<String> = holders.iter().map(|group| describe(group)).collect();
                    faults.push(format!(
                        "  {state}: covered by {count} groups ({})",
                        names.join(", ")
                    ));
                }
            }
        }
        faults
    }
}

pub(super) fn repeated_cells(library: &Library) -> Vec<String> {
    let mut names: Vec<(&str, Vec<usize>)> = Vec::new();
    for cell in &library.cells {
        match names.iter_mut().find(|(name, _)| *name == cell.name) {
            Some((_, lines)) => lines.push(cell.line),
            None => names.push((&cell.name, vec![cell.line])),
        }
    }
    names
        .into_iter()
        .filter(|(_, lines)| lines.len() > 1)
        .map(|(name, lines)| {
            let times = match lines.len() {
                2 => "twice".to_string(),
                count => format!("{count} times"),
            };
            let lines: Vec<String> = lines.iter().map(usize::to_string).collect();
            format!("  {name}: written {times} (lines {})", lines.join(", "))
        })
        .collect()
}

// Plan of one cell

pub(super) enum Level {
    Fixed(f64),
    Input(usize),
}

pub(super) struct Source {
    pub(super) port: String,
    pub(super) level: Level,
}

pub(super) struct Output {
    pub(super) port: String,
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

pub(super) struct StatePlan {
    pub(super) when: String,
    pub(super) acleak_watts: f64,
    pub(super) inputs: Vec<bool>,
    pub(super) rails: Vec<Option<bool>>,
}

pub(super) struct CellPlan {
    pub(super) name: String,
    pub(super) inputs: Vec<String>,
    pub(super) ports: Vec<String>,
    pub(super) sources: Vec<Source>,
    pub(super) outputs: Vec<Output>,
    pub(super) states: Vec<StatePlan>,
}

impl CellPlan {
    pub(super) fn level(&self, source: &Source, state: &StatePlan, vdd: f64) -> f64 {
        match source.level {
            Level::Fixed(volts) => volts,
            Level::Input(index) if state.inputs[index] => vdd,
            Level::Input(_) => 0.0,
        }
    }

    pub(super) fn vectors(&self) -> Vec<String> {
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

pub(super) fn source_name(port: &str) -> String {
    format!("v_{port}")
}

/// Expects a table whose faults are empty, so every group holds in one row.
pub(super) fn plan_cell(
    library: &Library,
    table: &CellStates,
    ports: Vec<String>,
    netlist_line: usize,
    settings: &Settings,
) -> Result<CellPlan> {
    let cell = table.cell;
    let inputs = &table.inputs;
    let liberty = settings.liberty.as_path();
    let at = format!("{}:{}", liberty.display(), cell.line);
    let netlist_at = format!("{}:{netlist_line}", settings.netlist.display());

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
            outputs.push(output(liberty, cell, pin, port, inputs)?);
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

    // One state per group
    let unit = library.header.leakage_power_unit.watts;
    let mut states = Vec::new();
    for (group, rows) in cell.leakage.iter().zip(&table.holds) {
        let here = format!("{}:{}", liberty.display(), group.line);
        let levels = levels(inputs.len(), rows[0]);
        let rails = outputs
            .iter()
            .map(|output| {
                output
                    .rail(&lookup(inputs, &levels))
                    .map_err(|error| anyhow!("{here}: {error}"))
            })
            .collect::<Result<_>>()?;
        states.push(StatePlan {
            when: group.when.clone().unwrap_or_default(),
            acleak_watts: group.value * unit,
            inputs: levels,
            rails,
        });
    }

    Ok(CellPlan {
        name: cell.name.clone(),
        inputs: inputs.iter().map(|input| input.to_string()).collect(),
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
