// states bench cell plans

use std::collections::HashSet;
use std::path::Path;

use anyhow::{anyhow, bail, Result};

use super::Settings;
use crate::liberty::expr::{parse_expr, Expr};
use crate::liberty::sequential::Sequential;
use crate::liberty::view::{CellView, LeakageView, Library, PgPin, PinView};
use crate::limits::MAX_INPUTS;

// subcircuit ports and nets

// Read with our own code instead of spice::netlist, because a misread subcircuit shared with the
// characteriser would pass both. It also takes every device kind (the test cells are made of R and
// B devices), where the kit reader takes X and M.

struct Subckt {
    line: usize,
    ports: Vec<String>,
    body: Vec<(usize, String)>,
}

fn find_subckt(text: &str, cell: &str) -> Result<Subckt, String> {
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

    let mut found: Vec<Subckt> = Vec::new();
    let mut inside: Option<usize> = None;
    for (line, text) in &logical {
        let mut words = text.split_whitespace();
        let first = words.next().unwrap_or("");
        if first.eq_ignore_ascii_case(".ends") {
            inside = None;
            continue;
        }
        if let Some(index) = inside {
            found[index].body.push((*line, text.clone()));
            continue;
        }
        if !first.eq_ignore_ascii_case(".subckt")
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
        found.push(Subckt {
            line: *line,
            ports,
            body: Vec::new(),
        });
        inside = Some(found.len() - 1);
    }

    match found.len() {
        0 => Err(format!("no `.subckt {cell}`")),
        1 => Ok(found.remove(0)),
        _ => {
            let lines: Vec<String> = found.iter().map(|found| found.line.to_string()).collect();
            Err(format!(
                "`.subckt {cell}` is defined more than once (lines {})",
                lines.join(", ")
            ))
        }
    }
}

/// with its starting line
pub fn subckt_ports(text: &str, cell: &str) -> Result<(usize, Vec<String>), String> {
    find_subckt(text, cell).map(|subckt| (subckt.line, subckt.ports))
}

/// non-port nets, in order
pub fn subckt_nets(text: &str, cell: &str) -> Result<Vec<String>, String> {
    let subckt = find_subckt(text, cell)?;
    let mut nets: Vec<String> = Vec::new();
    for (line, device) in &subckt.body {
        let words: Vec<&str> = device.split_whitespace().collect();
        let name = words[0];
        let fields = words
            .iter()
            .skip(1)
            .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
            .count();
        let count = match name.chars().next().map(|letter| letter.to_ascii_lowercase()) {
            // last field names the subcircuit
            Some('x') => fields.saturating_sub(1),
            Some('m') | Some('e') | Some('g') => 4,
            Some('q') => 3,
            Some('r' | 'c' | 'l' | 'd' | 'v' | 'i' | 'b' | 'f' | 'h') => 2,
            _ => {
                return Err(format!(
                    "line {line}: device `{name}` of {cell} is of a kind whose nets the bench cannot read"
                ))
            }
        };
        if fields < count {
            return Err(format!(
                "line {line}: device `{name}` of {cell} has {fields} nets, fewer than {count}"
            ));
        }
        for net in &words[1..=count] {
            let is_port = subckt
                .ports
                .iter()
                .any(|port| port.eq_ignore_ascii_case(net));
            let known = nets.iter().any(|seen| seen.eq_ignore_ascii_case(net));
            if !is_port && !known && *net != "0" {
                nets.push(net.to_string());
            }
        }
    }
    Ok(nets)
}

// stored value of a flip-flop

pub(super) struct Storage {
    model: Sequential,
    // output pin of the value, else its variable
    pub(super) name: String,
    outputs: Vec<(String, Expr)>,
}

impl Storage {
    fn read(liberty: &Path, cell: &CellView) -> Result<Option<Storage>> {
        let at = format!("{}:{}", liberty.display(), cell.line);
        if cell.statetable {
            bail!(
                "{at}: {} holds its state in a statetable group, which the bench cannot write",
                cell.name
            );
        }
        let model = match Sequential::from_cell(cell) {
            Ok(Some(model)) => model,
            Ok(None) => return Ok(None),
            Err(error) => bail!("{at}: {}: {error}, so the bench cannot write its state", cell.name),
        };

        let mut outputs = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
            if let Some(function) = &pin.function {
                let expr = parse_at(
                    liberty,
                    pin.line,
                    &format!("function of {}", pin.name),
                    function,
                )?;
                outputs.push((pin.name.clone(), expr));
            }
        }
        let stored = &model.variables.0;
        let name = outputs
            .iter()
            .find(|(_, function)| *function == Expr::Var(stored.clone()))
            .map_or_else(|| stored.clone(), |(pin, _)| pin.clone());
        Ok(Some(Storage { model, name, outputs }))
    }

    /// Clear and preset are released, and only the clock inputs change between the two.
    pub(super) fn write_levels(
        &self,
        inputs: &[&str],
        stored: bool,
    ) -> Result<(Vec<bool>, Vec<bool>), String> {
        let model = &self.model;
        let clocks = model.trigger.vars();
        // The edge must take `stored` in whatever the cell held, as an enable flop's next_state names the
        // stored variable.
        let released = |levels: &[bool]| -> Result<bool, String> {
            let value = lookup(inputs, levels);
            if model.asserted(&value)? != (false, false) {
                return Ok(false);
            }
            for before in [false, true] {
                if model.captures(&value, before)? != stored {
                    return Ok(false);
                }
            }
            Ok(true)
        };
        let total = 1usize << inputs.len();
        for before in 0..total {
            let hold = levels(inputs.len(), before);
            if !released(&hold)? || model.triggered(&lookup(inputs, &hold))? {
                continue;
            }
            for after in 0..total {
                let edge = levels(inputs.len(), after);
                let clocks_only = inputs
                    .iter()
                    .zip(hold.iter().zip(&edge))
                    .all(|(input, (from, to))| from == to || clocks.contains(*input));
                if clocks_only && released(&edge)? && model.triggered(&lookup(inputs, &edge))? {
                    return Ok((hold, edge));
                }
            }
        }
        Err(format!(
            "no input levels clock {} in with clear and preset released",
            u8::from(stored)
        ))
    }

    pub(super) fn is_clock(&self, input: &str) -> bool {
        self.model.trigger.vars().contains(input)
    }
}

// states of a cell

pub(super) struct CellStates<'a> {
    pub(super) cell: &'a CellView,
    inputs: Vec<&'a str>,
    storage: Option<Storage>,
    // reachable rows of each `when`, unreachable count
    holds: Vec<Vec<usize>>,
    unreachable: Vec<usize>,
    reachable: Vec<usize>,
}

// bit k is input k, the top bit stored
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

impl CellStates<'_> {
    fn stored(&self, row: usize) -> Option<bool> {
        self.storage
            .as_ref()
            .map(|_| row >> self.inputs.len() & 1 == 1)
    }

    // outputs by function
    fn value(&self, row: usize, name: &str, outputs: bool) -> Option<bool> {
        let levels = levels(self.inputs.len(), row);
        let input = lookup(&self.inputs, &levels);
        let base = |name: &str| {
            input(name).or_else(|| {
                let storage = self.storage.as_ref()?;
                storage.model.variable(name, &input, self.stored(row)?).ok()?
            })
        };
        base(name).or_else(|| {
            if !outputs {
                return None;
            }
            let storage = self.storage.as_ref()?;
            let (_, function) = storage.outputs.iter().find(|(pin, _)| pin == name)?;
            function.eval(&base).ok()
        })
    }
}

// unnamed variables fail here
fn reachable(storage: &Storage, input: &dyn Fn(&str) -> Option<bool>, stored: bool) -> Result<bool, String> {
    let holds = storage.model.holds(input, stored)?;
    if holds {
        storage.model.variable_levels(input, stored)?;
    }
    Ok(holds)
}

/// A state is each combination of the input pins, and for a flip-flop each stored value that clear
/// and preset allow. A group without `when` holds in every row, which is right only for a cell
/// without inputs. A bus holder's pin counts as an input, so the bench holds it with a source where
/// acleak leaves it to the keeper.
pub(super) fn cell_states<'a>(liberty: &Path, cell: &'a CellView) -> Result<CellStates<'a>> {
    let inputs: Vec<&str> = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == "input" || pin.is_bus_hold())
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
    let storage = Storage::read(liberty, cell)?;
    let mut table = CellStates {
        cell,
        inputs,
        storage,
        holds: Vec::new(),
        unreachable: Vec::new(),
        reachable: Vec::new(),
    };

    // reachable rows
    let bits = table.inputs.len() + usize::from(table.storage.is_some());
    for row in 0..1usize << bits {
        let reachable = match (&table.storage, table.stored(row)) {
            (Some(storage), Some(stored)) => reachable(storage, &|name| table.value(row, name, false), stored)
                .map_err(|error| {
                    anyhow!(
                        "{}:{}: {} at {}: {error}",
                        liberty.display(),
                        cell.line,
                        cell.name,
                        table.state_name(row)
                    )
                })?,
            _ => true,
        };
        if reachable {
            table.reachable.push(row);
        }
    }

    // rows of each group
    for group in &cell.leakage {
        let here = format!("{}:{}", liberty.display(), group.line);
        let when = group.when.as_deref().unwrap_or("");
        let expr = if when.trim().is_empty() {
            Expr::Const(true)
        } else {
            parse_at(liberty, group.line, "when", when)?
        };
        let known = |name: &str| match &table.storage {
            None => table.inputs.contains(&name),
            Some(storage) => {
                table.inputs.contains(&name)
                    || storage.model.is_variable(name)
                    || storage.outputs.iter().any(|(pin, _)| pin == name)
            }
        };
        if let Some(name) = expr.vars().into_iter().find(|name| !known(name)) {
            let is_output = cell
                .pins
                .iter()
                .any(|pin| pin.name == *name && pin.direction == "output");
            let what = match table.storage {
                None if is_output => "an input pin, and the cell has no ff group that stores it",
                None => "an input pin",
                Some(_) => "an input pin, a stored variable or an output",
            };
            bail!(
                "{here}: when \"{when}\" of {} names {name}, which is not {what}",
                cell.name
            );
        }

        // rows where it holds
        let mut rows = Vec::new();
        let mut unreachable = 0;
        for row in 0..1usize << bits {
            let holds = expr
                .eval(&|name| table.value(row, name, true))
                .map_err(|error| anyhow!("{here}: when \"{when}\": {error}"))?;
            match (holds, table.reachable.contains(&row)) {
                (true, true) => rows.push(row),
                (true, false) => unreachable += 1,
                _ => {}
            }
        }
        table.holds.push(rows);
        table.unreachable.push(unreachable);
    }
    Ok(table)
}

fn describe(group: &LeakageView) -> String {
    match group.when.as_deref().filter(|when| !when.trim().is_empty()) {
        Some(when) => format!("\"{when}\" at line {}", group.line),
        None => format!("no when at line {}", group.line),
    }
}

impl CellStates<'_> {
    // first input first, stored value last
    fn state_name(&self, row: usize) -> String {
        let name = self.cell.name.as_str();
        let literal = |name: &str, high: bool| {
            if high {
                name.to_string()
            } else {
                format!("!{name}")
            }
        };
        let mut literals: Vec<String> = self
            .inputs
            .iter()
            .zip(levels(self.inputs.len(), row))
            .map(|(input, high)| literal(input, high))
            .collect();
        if let (Some(storage), Some(stored)) = (&self.storage, self.stored(row)) {
            literals.push(literal(&storage.name, stored));
        }
        if literals.is_empty() {
            return name.to_string();
        }
        format!("{name} {}", literals.join("&"))
    }

    /// Every group holds in one reachable state and every reachable state has one group. Each fault is
    /// an indented line naming the cell and the state.
    pub(super) fn faults(&self) -> Vec<String> {
        let groups = &self.cell.leakage;
        let total = self.reachable.len();
        let mut faults = Vec::new();
        let (variables, states) = match &self.storage {
            None => (self.inputs.join(" "), "input states"),
            Some(storage) => (
                format!("{} {}", self.inputs.join(" "), storage.name),
                "reachable states",
            ),
        };

        // groups not one state
        for ((group, rows), unreachable) in groups.iter().zip(&self.holds).zip(&self.unreachable) {
            if rows.is_empty() && *unreachable > 0 {
                faults.push(format!(
                    "  {}: {} holds only in states that clear or preset make unreachable",
                    self.cell.name,
                    describe(group)
                ));
            } else if rows.len() != 1 {
                faults.push(format!(
                    "  {}: {} is not a complete minterm of {variables}: it holds in {} of {total} {states}",
                    self.cell.name,
                    describe(group),
                    rows.len()
                ));
            }
        }

        // states with no group or several
        for row in &self.reachable {
            let holders: Vec<&LeakageView> = groups
                .iter()
                .zip(&self.holds)
                .filter(|(_, rows)| rows.contains(row))
                .map(|(group, _)| group)
                .collect();
            let state = self.state_name(*row);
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

// plan of one cell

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
    // None where the output floats
    pub(super) fn rail(
        &self,
        value: &dyn Fn(&str) -> Option<bool>,
    ) -> Result<Option<bool>, String> {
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
    pub(super) stored: Option<bool>,
    // write step levels, empty without storage
    pub(super) write: Vec<Vec<bool>>,
}

pub(super) struct CellPlan {
    pub(super) name: String,
    pub(super) inputs: Vec<String>,
    pub(super) ports: Vec<String>,
    pub(super) sources: Vec<Source>,
    pub(super) outputs: Vec<Output>,
    pub(super) states: Vec<StatePlan>,
    // stored-cell nets, set by `.nodeset`
    pub(super) nets: Vec<String>,
}

impl CellPlan {
    pub(super) fn level(&self, source: &Source, state: &StatePlan, vdd: f64) -> f64 {
        self.level_at(source, &state.inputs, vdd)
    }

    pub(super) fn is_stored(&self) -> bool {
        !self.nets.is_empty()
    }

    pub(super) fn level_at(&self, source: &Source, levels: &[bool], vdd: f64) -> f64 {
        match source.level {
            Level::Fixed(volts) => volts,
            Level::Input(index) if levels[index] => vdd,
            Level::Input(_) => 0.0,
        }
    }

    /// outputs, then nets as `xdut` names them
    pub(super) fn nodes(&self) -> Vec<String> {
        let outputs = self
            .outputs
            .iter()
            .map(|output| format!("v({})", output.port));
        let nets = self.nets.iter().map(|net| format!("v(xdut.{net})"));
        outputs
            .chain(nets)
            .map(|name| name.to_ascii_lowercase())
            .collect()
    }

    pub(super) fn vectors(&self) -> Vec<String> {
        let currents = self
            .sources
            .iter()
            .map(|source| format!("i({})", source_name(&source.port)).to_ascii_lowercase());
        let nodes = self.nodes();
        let (outputs, nets) = nodes.split_at(self.outputs.len());
        outputs
            .iter()
            .cloned()
            .chain(currents)
            .chain(nets.iter().cloned())
            .collect()
    }
}

pub(super) fn source_name(port: &str) -> String {
    format!("v_{port}")
}

/// The table's faults must be empty, so every group holds in one row.
pub(super) fn plan_cell(
    library: &Library,
    table: &CellStates,
    netlist_text: &str,
    settings: &Settings,
) -> Result<CellPlan> {
    let cell = table.cell;
    let inputs = &table.inputs;
    let liberty = settings.liberty.as_path();
    let at = format!("{}:{}", liberty.display(), cell.line);
    let netlist = settings.netlist.display();
    let (netlist_line, ports) =
        subckt_ports(netlist_text, &cell.name).map_err(|error| anyhow!("{netlist}: {error}"))?;
    let netlist_at = format!("{netlist}:{netlist_line}");

    // ports to sources and outputs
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
            outputs.push(output(liberty, cell, pin, port, table)?);
        } else {
            bail!(
                "{netlist_at}: port {port} of {} is neither a pin nor a pg_pin of the cell in {}",
                cell.name,
                liberty.display()
            );
        }
    }

    // every pin is a port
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

    // stored cell internal nets
    let nets = match table.storage {
        Some(_) => {
            let nets = subckt_nets(netlist_text, &cell.name)
                .map_err(|error| anyhow!("{netlist}: {error}"))?;
            if nets.is_empty() {
                bail!(
                    "{netlist_at}: {} stores a value but has no internal net",
                    cell.name
                );
            }
            nets
        }
        None => Vec::new(),
    };

    // one state per group
    let unit = library.header.leakage_power_unit.watts;
    let mut states = Vec::new();
    for (group, rows) in cell.leakage.iter().zip(&table.holds) {
        let here = format!("{}:{}", liberty.display(), group.line);
        let row = rows[0];
        let levels = levels(inputs.len(), row);
        let rails = outputs
            .iter()
            .map(|output| {
                output
                    .rail(&|name| table.value(row, name, false))
                    .map_err(|error| anyhow!("{here}: {error}"))
            })
            .collect::<Result<_>>()?;
        let write = match (&table.storage, table.stored(row)) {
            (Some(storage), Some(stored)) => write_steps(storage, inputs, &levels, stored)
                .map_err(|error| {
                    anyhow!(
                        "{here}: {} \"{}\": {error}",
                        cell.name,
                        group.when.as_deref().unwrap_or("")
                    )
                })?,
            _ => Vec::new(),
        };
        states.push(StatePlan {
            when: group.when.clone().unwrap_or_default(),
            acleak_watts: group.value * unit,
            inputs: levels,
            rails,
            stored: table.stored(row),
            write,
        });
    }

    Ok(CellPlan {
        name: cell.name.clone(),
        inputs: inputs.iter().map(|input| input.to_string()).collect(),
        ports,
        sources,
        outputs,
        states,
        nets,
    })
}

// The stored value is clocked in, the other inputs then move with the clock still active, and the
// clock inputs move last. A clock that only falls or stays cannot take in a new value on the way.
// A latch is closed again before any other input moves, because an open latch would follow D.
fn write_steps(
    storage: &Storage,
    inputs: &[&str],
    state: &[bool],
    stored: bool,
) -> Result<Vec<Vec<bool>>, String> {
    let (hold, edge) = storage.write_levels(inputs, stored)?;
    if storage.model.is_latch() {
        return Ok(vec![hold.clone(), edge, hold, state.to_vec()]);
    }
    let data: Vec<bool> = inputs
        .iter()
        .enumerate()
        .map(|(index, input)| {
            if storage.is_clock(input) {
                edge[index]
            } else {
                state[index]
            }
        })
        .collect();
    Ok(vec![hold, edge, data, state.to_vec()])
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
    table: &CellStates,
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

    let known = |name: &str| {
        table.inputs.contains(&name)
            || table
                .storage
                .as_ref()
                .is_some_and(|storage| storage.model.is_variable(name))
    };
    for expr in std::iter::once(&function).chain(three_state.as_ref()) {
        if let Some(name) = expr.vars().into_iter().find(|name| !known(name)) {
            let why = match &table.storage {
                Some(_) => "neither an input pin nor a variable of its ff group",
                None => "not an input pin, and the cell has no ff group that stores it",
            };
            bail!(
                "{at}: `{expr}` of {}/{} names {name}, which is {why}",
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::view::{FfView, LatchView};

    fn flop(next_state: &str) -> Storage {
        let ff = FfView {
            outputs: ("IQ".into(), "IQN".into()),
            clocked_on: Some("CLK".into()),
            next_state: Some(next_state.into()),
            clear: None,
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        };
        Storage {
            model: Sequential::from_ff(&ff).unwrap(),
            name: "Q".into(),
            outputs: vec![("Q".into(), parse_expr("IQ").unwrap())],
        }
    }

    fn latch() -> Storage {
        let latch = LatchView {
            outputs: ("IQ".into(), "IQN".into()),
            enable: Some("!GATE_N".into()),
            data_in: Some("D".into()),
            clear: Some("!RESET_B".into()),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        };
        Storage { model: Sequential::from_latch(&latch).unwrap(), ..flop("D") }
    }

    #[test]
    fn latch_is_opened_then_closed_before_the_state() {
        let storage = latch();
        let inputs = ["D", "GATE_N", "RESET_B"];
        let steps = write_steps(&storage, &inputs, &[false, true, true], true).unwrap();
        assert_eq!(steps, [vec![true, true, true], vec![true, false, true], vec![true, true, true], vec![false, true, true]]);
    }

    #[test]
    fn open_latch_holds_only_d() {
        let storage = latch();
        let inputs = ["D", "GATE_N", "RESET_B"];
        let reachable = |levels: [bool; 3], stored: bool| reachable(&storage, &lookup(&inputs, &levels), stored).unwrap();
        assert!(reachable([true, false, true], true) && !reachable([true, false, true], false));
        assert!(reachable([false, false, true], false) && !reachable([false, false, true], true));
        assert!(reachable([true, true, true], true) && reachable([true, true, true], false));
        assert!(!reachable([true, false, false], true) && reachable([true, false, false], false));
    }

    #[test]
    fn enable_flop_is_written_with_its_enable_on() {
        let storage = flop("(D&DE) | (IQ&!DE)");
        let inputs = ["CLK", "D", "DE"];
        for stored in [false, true] {
            let (hold, edge) = storage.write_levels(&inputs, stored).unwrap();
            assert_eq!(hold, [false, stored, true], "{stored}");
            assert_eq!(edge, [true, stored, true], "{stored}");
        }
    }

    #[test]
    fn toggle_flop_has_no_levels_that_write_a_value() {
        let storage = flop("IQN");
        let err = storage.write_levels(&["CLK"], true).unwrap_err();
        assert!(err.contains("no input levels clock 1 in"), "{err}");
    }

    #[test]
    fn next_state_on_an_unknown_pin_fails() {
        let storage = flop("D & SCE");
        let err = storage.write_levels(&["CLK", "D"], true).unwrap_err();
        assert!(err.contains("SCE"), "{err}");
    }
}
