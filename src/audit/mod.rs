// Audit of the shipped Liberty

pub mod cell_leakage;
pub mod coverage;
pub mod findings;
pub mod histogram;
pub mod minimum;
pub mod never_holds;
pub mod pg_pin;
pub mod report;
pub mod temperature;
pub mod unit;
pub mod value;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;

use crate::results::CellResult;
use crate::results::CornerResults;
use crate::results::split::Parts;
use crate::kit::corner::{Supply, SupplyRole};
use crate::kit::Kit;
use crate::liberty::cover::CellConditions;
use crate::liberty::view::{CellView, Library, PgPin};
use crate::limits::MAX_INPUTS;

use findings::{rank, Finding};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum CellClass {
    Combinational,
    ThreeState,
    Sequential,
}

impl CellClass {
    pub fn label(self) -> &'static str {
        match self {
            CellClass::Combinational => "combinational",
            CellClass::ThreeState => "three-state",
            CellClass::Sequential => "sequential",
        }
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct GroupAudit {
    pub when: String,
    pub line: usize,
    pub watts: f64,
    pub related_pg_pin: Option<String>,
    /// earlier group, same states
    pub copy_of: Option<usize>,
    pub states: Vec<usize>,
    /// unreachable states where it holds
    pub unreachable: Vec<String>,
    /// why it never holds
    pub never_holds: Option<never_holds::NeverHolds>,
    /// Share of the time a timer gives the `when`, every pin it names at one half.
    pub pin_share: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct StateAudit {
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    /// flip-flop's stored value
    pub stored: Option<bool>,
    pub simulated: f64,
    /// copies included
    pub groups: Vec<usize>,
    /// where one group (or copies) holds
    pub shipped: Option<f64>,
    pub currents: BTreeMap<String, f64>,
    /// None without a split
    pub split: Option<Parts>,
    /// under 1 fA times vdd
    pub under_floor: bool,
}

#[derive(Debug, Clone, Serialize)]
pub struct CellAudit {
    pub cell: String,
    pub short: String,
    pub class: CellClass,
    pub bound_pct: f64,
    pub vdd: f64,
    pub states: Vec<StateAudit>,
    pub groups: Vec<GroupAudit>,
    pub pg_pins: Vec<PgPin>,
    /// in the library's unit
    pub cell_leakage_power: Option<f64>,
    pub supplies: Vec<Supply>,
    pub inputs: Vec<String>,
    /// why no split
    pub split_missing: Option<String>,
}

impl CellAudit {
    /// None under the floor, where the error is undefined.
    pub fn error_pct(&self, state: &StateAudit) -> Option<f64> {
        if state.under_floor {
            return None;
        }
        findings::error_pct(state.shipped?, state.simulated)
    }

    pub fn share(&self) -> f64 {
        1.0 / self.states.len().max(1) as f64
    }

    /// in watts
    pub fn cell_leakage_watts(&self, unit_watts: f64) -> Option<f64> {
        self.cell_leakage_power.map(|value| value * unit_watts)
    }

    /// The shipped value where one group covers the state, the simulated one elsewhere. Watts.
    pub fn proposed_mean(&self) -> f64 {
        self.states
            .iter()
            .map(|state| state.shipped.unwrap_or(state.simulated))
            .sum::<f64>()
            / self.states.len().max(1) as f64
    }

    /// Every group that holds, plus `cell_leakage_power` times one less the count of nonzero groups
    /// that hold, as OpenSTA's `report_power` adds it.
    pub fn timer_value(&self, state: &StateAudit, unit_watts: f64) -> f64 {
        let groups: f64 = state.groups.iter().map(|&group| self.groups[group].watts).sum();
        let nonzero = state
            .groups
            .iter()
            .filter(|&&group| self.groups[group].watts > 0.0)
            .count() as f64;
        groups + self.cell_leakage_watts(unit_watts).unwrap_or(0.0) * (1.0 - nonzero)
    }

    /// in watts
    pub fn source_power(&self, state: &StateAudit, source: &str) -> f64 {
        let current = state.currents.get(source).copied().unwrap_or(0.0);
        let volts = match self.supplies.iter().find(|supply| supply.port == source) {
            Some(supply) => supply.voltage,
            None if state.inputs.get(source) == Some(&true) => self.vdd,
            None => 0.0,
        };
        volts * current
    }

    pub fn nwell_ports(&self) -> Vec<&str> {
        self.supplies
            .iter()
            .filter(|supply| supply.role == SupplyRole::Nwell)
            .map(|supply| supply.port.as_str())
            .collect()
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct CornerAudit {
    pub kit: String,
    pub corner: String,
    pub liberty: PathBuf,
    pub results: PathBuf,
    pub writes_library: bool,
    pub temperature: f64,
    pub voltage: f64,
    pub section: String,
    pub unit: String,
    pub unit_watts: f64,
    /// The shipped values are then read as watts.
    pub header_unit: Option<String>,
    pub cells: Vec<CellAudit>,
    pub no_pg_pin_anywhere: bool,
    pub findings: Vec<Finding>,
}

impl CornerAudit {
    pub fn errors(&self) -> histogram::Errors {
        histogram::Errors::of(self)
    }
}

/// inputs in the cell's order (`A&!B`)
pub fn state_text(order: &[String], inputs: &BTreeMap<String, bool>) -> String {
    let terms: Vec<String> = order
        .iter()
        .map(|name| {
            if inputs.get(name) == Some(&true) {
                name.clone()
            } else {
                format!("!{name}")
            }
        })
        .collect();
    if terms.is_empty() {
        "1".to_string()
    } else {
        terms.join("&")
    }
}

pub fn results_file(results_dir: &Path, kit: &str, corner: &str) -> PathBuf {
    results_dir.join(kit).join(format!("{corner}.json"))
}

pub fn read_results(file: &Path) -> Result<CornerResults> {
    if !file.is_file() {
        bail!(
            "{}: no such file (acleak's results of the corner; run acleak characterise first)",
            file.display()
        );
    }
    let text = std::fs::read_to_string(file)
        .with_context(|| format!("{}: cannot read results", file.display()))?;
    serde_json::from_str(&text)
        .map_err(|error| anyhow!("{}: garbled results: {error}", file.display()))
}

pub fn read_shipped(file: &Path) -> Result<Library> {
    Ok(read_shipped_unit(file)?.0)
}

/// Values are read in watts where `leakage_power_unit` is missing or unknown. Every other fault of
/// the file fails.
pub fn read_shipped_unit(file: &Path) -> Result<(Library, Option<String>)> {
    if !file.is_file() {
        bail!("{}: no such file (the shipped Liberty)", file.display());
    }
    let error = match Library::read(file) {
        Ok(library) => return Ok((library, None)),
        Err(error) => error,
    };
    let Ok(mut group) = crate::liberty::parse::read_file(file) else { return Err(error.into()) };
    let problem = match group.attr("leakage_power_unit").map(|attribute| attribute.value.as_simple()) {
        None => "is missing".to_string(),
        Some(Some(text)) if crate::liberty::view::PowerUnit::parse(text).is_none() => format!("`{text}` is unknown"),
        _ => return Err(error.into()),
    };
    group.attributes.retain(|attribute| attribute.name != "leakage_power_unit");
    group.attributes.push(crate::liberty::parse::Attribute {
        name: "leakage_power_unit".to_string(),
        value: crate::liberty::parse::AttrValue::Simple("1W".to_string()),
        line: group.line,
    });
    let library = Library::from_group(&group, file).map_err(|_| error)?;
    Ok((library, Some(format!("leakage_power_unit {problem}"))))
}

pub fn audit_corner(kit: &Kit, corner: &str, results_file: &Path) -> Result<CornerAudit> {
    let liberty = kit.liberty(corner);
    let (shipped, header_unit) = read_shipped_unit(&liberty)?;
    let results = read_results(results_file)?;
    if results.kit != kit.name || results.corner.name != corner {
        bail!(
            "{}: results are for {} {}, not {} {corner}",
            results_file.display(),
            results.kit,
            results.corner.name,
            kit.name
        );
    }
    let mut audit = audit_library(kit, corner, &shipped, &results, results_file)?;
    if header_unit.is_some() {
        audit.header_unit = header_unit;
        audit.findings = corner_findings(&audit);
    }
    Ok(audit)
}

pub fn audit_library(
    kit: &Kit,
    corner: &str,
    shipped: &Library,
    results: &CornerResults,
    results_file: &Path,
) -> Result<CornerAudit> {
    let unit_watts = shipped.header.leakage_power_unit.watts;
    let mut cells = Vec::new();
    for result in &results.cells {
        let view = shipped.cell(&result.cell).ok_or_else(|| {
            anyhow!(
                "{}: no cell {}, which {} holds",
                shipped.file.display(),
                result.cell,
                results_file.display()
            )
        })?;
        cells.push(audit_cell(kit, shipped, view, result, results_file)?);
    }

    let mut audit = CornerAudit {
        kit: kit.name.clone(),
        corner: corner.to_string(),
        liberty: shipped.file.clone(),
        results: results_file.to_path_buf(),
        writes_library: kit.writes_library(corner),
        temperature: results.corner.temperature,
        voltage: results.corner.voltage,
        section: results.corner.section.clone(),
        unit: shipped.header.leakage_power_unit.text.clone(),
        unit_watts,
        header_unit: None,
        cells,
        no_pg_pin_anywhere: !shipped.cells.is_empty()
            && shipped.cells.iter().all(|cell| cell.pg_pins.is_empty()),
        findings: Vec::new(),
    };
    audit.findings = corner_findings(&audit);
    Ok(audit)
}

fn corner_findings(audit: &CornerAudit) -> Vec<Finding> {
    let scaled = unit::findings(audit);
    let mut all = scaled.findings;
    for cell in &audit.cells {
        all.extend(coverage::findings(audit, cell));
        if !scaled.cells.contains(&cell.cell) {
            all.extend(value::findings(audit, cell));
        }
        all.extend(value::floor_findings(audit, cell));
        all.extend(pg_pin::findings(audit, cell));
        all.extend(cell_leakage::findings(audit, cell));
        all.extend(minimum::findings(audit, cell));
    }
    all.extend(pg_pin::library_findings(audit));
    rank(&mut all);
    all
}

fn cell_class(view: &CellView) -> CellClass {
    if view.ff.is_some() || view.latch.is_some() || view.statetable {
        CellClass::Sequential
    } else if view.pins.iter().any(|pin| pin.three_state.is_some()) {
        CellClass::ThreeState
    } else {
        CellClass::Combinational
    }
}

fn audit_cell(
    kit: &Kit,
    shipped: &Library,
    view: &CellView,
    result: &CellResult,
    results_file: &Path,
) -> Result<CellAudit> {
    let file = shipped.file.display().to_string();
    let conditions = CellConditions::new(view, &file).map_err(|error| anyhow!(error))?;
    let class = cell_class(view);
    let bounds = kit.audit_bounds;
    let bound_pct = match class {
        CellClass::Combinational => bounds.combinational,
        CellClass::ThreeState => bounds.three_state,
        CellClass::Sequential => bounds.sequential,
    };
    let stored = complete_states(result, results_file)?;

    // groups and their states
    let unit = shipped.header.leakage_power_unit.watts;
    let mut groups: Vec<GroupAudit> = view
        .leakage
        .iter()
        .zip(&conditions.groups)
        .map(|(group, condition)| GroupAudit {
            when: condition.text.clone(),
            line: condition.line,
            watts: group.value * unit,
            related_pg_pin: group.related_pg_pin.clone(),
            copy_of: None,
            states: Vec::new(),
            unreachable: Vec::new(),
            never_holds: None,
            pin_share: never_holds::pin_share(&condition.when),
        })
        .collect();
    let mut holding = Vec::new();
    for (index, (state, stored)) in result.states.iter().zip(&stored).enumerate() {
        let groups_here = conditions
            .holding(&state.inputs, *stored)
            .map_err(|error| anyhow!("{file}: {} state {}: {error}", result.cell, state.when))?;
        for &group in &groups_here {
            groups[group].states.push(index);
        }
        holding.push(groups_here);
    }

    // groups for unreachable states
    let unreachable = unreachable_states(result, results_file)?;
    for (when, inputs, value) in &unreachable {
        let groups_here = conditions
            .holding(inputs, Some(*value))
            .map_err(|error| anyhow!("{file}: {} state {when}: {error}", result.cell))?;
        for group in groups_here {
            groups[group].unreachable.push(when.clone());
        }
    }
    for later in 0..groups.len() {
        let copy = (0..later).find(|&earlier| {
            groups[earlier].copy_of.is_none()
                && groups[earlier].states == groups[later].states
                && (!groups[later].states.is_empty() || groups[earlier].when == groups[later].when)
        });
        groups[later].copy_of = copy;
    }

    // groups holding nowhere, and why
    let reachable: Vec<(&BTreeMap<String, bool>, Option<bool>, &str)> = result
        .states
        .iter()
        .zip(&stored)
        .map(|(state, value)| (&state.inputs, *value, state.when.as_str()))
        .collect();
    let storage = result
        .stored
        .as_ref()
        .map(|stored| stored.group.model())
        .transpose()
        .map_err(|error| anyhow!("{}: {}: {error}", results_file.display(), result.cell))?;
    for index in 0..groups.len() {
        if !groups[index].states.is_empty() || groups[index].copy_of.is_some() {
            continue;
        }
        let cause = never_holds::cause(
            &conditions,
            index,
            storage.as_ref(),
            &unreachable,
            &reachable,
            &view.pins,
        )
        .map_err(|error| anyhow!("{file}: {} group at line {}: {error}", result.cell, groups[index].line))?;
        groups[index].never_holds = Some(cause);
    }

    // states with their groups
    let mut states = Vec::new();
    for ((state, groups_here), stored) in result.states.iter().zip(holding).zip(stored) {
        let mut roots: Vec<usize> = groups_here
            .iter()
            .map(|&group| groups[group].copy_of.unwrap_or(group))
            .collect();
        roots.sort_unstable();
        roots.dedup();
        let shipped_value = match roots.as_slice() {
            [root] => Some(groups[*root].watts),
            _ => None,
        };
        // A cell without inputs ships its one state as cell_leakage_power alone.
        let shipped_value = match (shipped_value, view.cell_leakage_power) {
            (None, Some(value)) if result.inputs.is_empty() && groups.is_empty() => {
                Some(value * unit)
            }
            (value, _) => value,
        };
        states.push(StateAudit {
            when: if state.when.is_empty() {
                "(no input)".to_string()
            } else {
                state.when.clone()
            },
            inputs: state.inputs.clone(),
            stored,
            simulated: state.power,
            groups: groups_here,
            shipped: shipped_value,
            currents: state.currents.clone(),
            split: state.split.as_ref().map(|split| split.power),
            under_floor: findings::under_floor(state.power, result.vdd),
        });
    }

    Ok(CellAudit {
        cell: result.cell.clone(),
        short: kit.short_name(&result.cell).to_string(),
        class,
        bound_pct,
        vdd: result.vdd,
        states,
        groups,
        pg_pins: view.pg_pins.clone(),
        cell_leakage_power: view.cell_leakage_power,
        supplies: result.supplies.clone(),
        inputs: result.inputs.clone(),
        split_missing: result.split_missing.clone(),
    })
}

/// stored output at a rail
fn stored_values(result: &CellResult, results_file: &Path) -> Result<Vec<Option<bool>>> {
    let Some(stored) = &result.stored else {
        return Ok(vec![None; result.states.len()]);
    };
    let (pin, inverted) = stored_pin(result, results_file)?;
    let mut values = Vec::new();
    for state in &result.states {
        let volts = state.outputs.get(&pin).copied().ok_or_else(|| {
            anyhow!(
                "{}: {} state `{}` gives no voltage for {pin}, which holds {}",
                results_file.display(),
                result.cell,
                state.when,
                stored.group.variables().0
            )
        })?;
        let high = if volts >= 0.9 * result.vdd {
            true
        } else if volts <= 0.1 * result.vdd {
            false
        } else {
            bail!(
                "{}: {} state `{}` has {pin} at {volts} V, at neither rail",
                results_file.display(),
                result.cell,
                state.when
            );
        };
        let named = state
            .when
            .split('&')
            .map(str::trim)
            .find(|literal| literal.trim_start_matches('!') == pin);
        if named.is_some_and(|literal| literal.starts_with('!') == high) {
            bail!(
                "{}: {} state `{}` has {pin} at {volts} V, against its `when`",
                results_file.display(),
                result.cell,
                state.when
            );
        }
        values.push(Some(high != inverted));
    }
    Ok(values)
}

/// stored pin, and whether inverted
fn stored_pin(result: &CellResult, results_file: &Path) -> Result<(String, bool)> {
    let stored = result.stored.as_ref().expect("a flip-flop");
    let (variable, inverted) = stored.group.variables();
    let find = |wanted: &String| {
        stored
            .functions
            .iter()
            .find(|(_, function)| function == wanted)
            .map(|(pin, _)| pin.clone())
    };
    match (find(variable), find(inverted)) {
        (Some(pin), _) => Ok((pin, false)),
        (None, Some(pin)) => Ok((pin, true)),
        (None, None) => bail!(
            "{}: {} has no output with function {variable} or {inverted}",
            results_file.display(),
            result.cell
        ),
    }
}

/// `when`, input levels, stored value
type UnreachableState = (String, BTreeMap<String, bool>, bool);

/// The `when` names the inputs and the stored output pin.
fn unreachable_states(
    result: &CellResult,
    results_file: &Path,
) -> Result<Vec<UnreachableState>> {
    let Some(stored) = &result.stored else {
        return Ok(Vec::new());
    };
    let (pin, inverted) = stored_pin(result, results_file)?;
    let mut states = Vec::new();
    for when in &stored.unreachable {
        let mut inputs = BTreeMap::new();
        let mut value = None;
        for literal in when.split('&') {
            let literal = literal.trim();
            let (name, high) = match literal.strip_prefix('!') {
                Some(name) => (name.trim(), false),
                None => (literal, true),
            };
            if name == pin {
                value = Some(high != inverted);
            } else if result.inputs.iter().any(|input| input == name) {
                inputs.insert(name.to_string(), high);
            } else {
                bail!(
                    "{}: {} unreachable state `{when}` names `{name}`, which is neither an input nor {pin}",
                    results_file.display(),
                    result.cell
                );
            }
        }
        match value {
            Some(value) if inputs.len() == result.inputs.len() => {
                states.push((when.clone(), inputs, value))
            }
            _ => bail!(
                "{}: {} unreachable state `{when}` does not give every input and {pin}",
                results_file.display(),
                result.cell
            ),
        }
    }
    Ok(states)
}

/// A state is its input levels and, in a flip-flop, its stored value. Unreachable ones are left out.
fn complete_states(result: &CellResult, results_file: &Path) -> Result<Vec<Option<bool>>> {
    let count = result.inputs.len();
    if count > MAX_INPUTS {
        bail!(
            "{}: {} has {count} inputs, more than the {MAX_INPUTS} that the audit enumerates",
            results_file.display(),
            result.cell
        );
    }
    let stored = stored_values(result, results_file)?;
    let row_of = |inputs: &BTreeMap<String, bool>, value: Option<bool>, when: &str| {
        let mut row = usize::from(value == Some(true)) << count;
        for (bit, name) in result.inputs.iter().enumerate() {
            match inputs.get(name) {
                Some(true) => row |= 1 << bit,
                Some(false) => {}
                None => bail!(
                    "{}: {} state `{when}` gives no level for input {name}",
                    results_file.display(),
                    result.cell
                ),
            }
        }
        Ok(row)
    };

    // both stored values of flops
    let rows = if result.stored.is_some() {
        2 << count
    } else {
        1 << count
    };
    let mut seen = vec![false; rows];
    let mut unreachable = vec![false; rows];
    for (when, inputs, value) in unreachable_states(result, results_file)? {
        unreachable[row_of(&inputs, Some(value), &when)?] = true;
    }
    for (state, value) in result.states.iter().zip(&stored) {
        let row = row_of(&state.inputs, *value, &state.when)?;
        if unreachable[row] {
            bail!(
                "{}: {} holds state `{}`, which it also lists as unreachable",
                results_file.display(),
                result.cell,
                state.when
            );
        }
        if std::mem::replace(&mut seen[row], true) {
            bail!(
                "{}: {} holds state `{}` twice",
                results_file.display(),
                result.cell,
                state.when
            );
        }
    }
    let expected = rows - unreachable.iter().filter(|&&out| out).count();
    if let Some(row) = (0..rows).find(|&row| !seen[row] && !unreachable[row]) {
        let inputs: BTreeMap<String, bool> = result
            .inputs
            .iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
            .collect();
        let mut text = state_text(&result.inputs, &inputs);
        if result.stored.is_some() {
            let (pin, inverted) = stored_pin(result, results_file)?;
            let high = (row >> count & 1 == 1) != inverted;
            text = format!("{text}&{}{pin}", if high { "" } else { "!" });
        }
        bail!(
            "{}: {} lacks state `{}` ({} of {} states present)",
            results_file.display(),
            result.cell,
            text,
            result.states.len(),
            expected
        );
    }
    Ok(stored)
}

/// Options of `acleak audit`.
#[derive(Debug, Clone, clap::Args)]
pub struct AuditArgs {
    /// kit name, a file under kits/ (repeat for several; default: both kits)
    #[arg(long = "kit")]
    pub kits: Vec<String>,
    /// corner as the shipped Liberty names it (default: the kit's sample corners)
    #[arg(long = "corner")]
    pub corners: Vec<String>,
    /// folder of acleak's results, KIT/CORNER.json below it (default: build/results)
    #[arg(long)]
    pub results: Option<PathBuf>,
    /// folder for the reports (default: build/report)
    #[arg(long)]
    pub report: Option<PathBuf>,
}

/// Each kit's histogram and the report of both kits are written from every corner whose results are
/// present, so a narrowed audit never leaves them with one corner.
pub fn main(root: &Path, args: &AuditArgs) -> Result<Vec<PathBuf>> {
    let kit_names = if args.kits.is_empty() {
        vec!["sky130hd".to_string(), "sg13g2".to_string()]
    } else {
        args.kits.clone()
    };
    let results_dir = args
        .results
        .clone()
        .unwrap_or_else(|| root.join("build/results"));
    let report_dir = args
        .report
        .clone()
        .unwrap_or_else(|| root.join("build/report"));

    let mut asked = Vec::new();
    let mut names = Vec::new();
    for name in &kit_names {
        let kit = Kit::by_name(root, name)?;
        let corners = if args.corners.is_empty() {
            kit.sample_corners.clone()
        } else {
            args.corners.clone()
        };
        let mut audits = Vec::new();
        for corner in &corners {
            names.push((kit.name.clone(), corner.clone()));
            audits.push(audit_corner(
                &kit,
                corner,
                &results_file(&results_dir, &kit.name, corner),
            )?);
        }
        asked.push((kit, audits));
    }
    let (kits, warnings) = audit_present(root, &results_dir, asked);
    write_all(&report_dir, &kits, &warnings, Some(&names))
}

/// Every corner with results is audited, of both kits, but only the corner just run can fail the run.
/// Another corner that cannot be audited (an older file, or one of the other kit) is left out and named
/// in a warning and in the report of both kits.
pub fn after_characterise(root: &Path, kit: &Kit, corner: &str) -> Result<Vec<PathBuf>> {
    let results_dir = root.join("build/results");
    let own = audit_corner(kit, corner, &results_file(&results_dir, &kit.name, corner))?;
    let (kits, warnings) = audit_present(root, &results_dir, vec![(kit.clone(), vec![own])]);
    for warning in &warnings {
        eprintln!("warning: audit after {} {corner}: {warning}", kit.name);
    }
    write_all(&root.join("build/report"), &kits, &warnings, None)
}

/// sample corners first
fn present_corners(kit: &Kit, results_dir: &Path) -> Vec<String> {
    let mut found: Vec<String> = std::fs::read_dir(results_dir.join(&kit.name))
        .map(|entries| {
            entries
                .filter_map(|entry| entry.ok())
                .filter_map(|entry| {
                    let name = entry.file_name().to_string_lossy().to_string();
                    name.strip_suffix(".json").map(str::to_string)
                })
                .collect()
        })
        .unwrap_or_default();
    found.sort_by_key(|corner| {
        (
            kit.sample_corners.iter().position(|sample| sample == corner).unwrap_or(usize::MAX),
            corner.clone(),
        )
    });
    found
}

/// Audits given are kept, and a corner that cannot be audited is left out with a warning.
fn audit_present(
    root: &Path,
    results_dir: &Path,
    done: Vec<(Kit, Vec<CornerAudit>)>,
) -> (Vec<(Kit, Vec<CornerAudit>)>, Vec<String>) {
    let mut names: Vec<String> = ["sky130hd", "sg13g2"]
        .iter()
        .filter(|name| root.join("kits").join(format!("{name}.toml")).is_file())
        .map(|name| name.to_string())
        .collect();
    for (kit, _) in &done {
        if !names.contains(&kit.name) {
            names.insert(0, kit.name.clone());
        }
    }
    let mut done = done;
    let mut kits = Vec::new();
    let mut warnings = Vec::new();
    for name in names {
        let (this, mut audits) = match done.iter().position(|(kit, _)| kit.name == name) {
            Some(index) => done.remove(index),
            None => match Kit::by_name(root, &name) {
                Ok(other) => (other, Vec::new()),
                Err(error) => {
                    warnings.push(format!("kit {name} is left out of the report: {error:#}"));
                    continue;
                }
            },
        };
        let missing: Vec<String> = present_corners(&this, results_dir)
            .into_iter()
            .filter(|corner| !audits.iter().any(|audit| &audit.corner == corner))
            .collect();

        // Each corner reads its own shipped Liberty, so they are audited side by side.
        let others: Vec<(&String, Result<CornerAudit>)> = std::thread::scope(|scope| {
            let handles: Vec<_> = missing
                .iter()
                .map(|each| {
                    let file = results_file(results_dir, &this.name, each);
                    let this = &this;
                    (each, scope.spawn(move || audit_corner(this, each, &file)))
                })
                .collect();
            handles
                .into_iter()
                .map(|(each, handle)| {
                    let audit = handle
                        .join()
                        .unwrap_or_else(|_| Err(anyhow!("the audit of {each} panicked")));
                    (each, audit)
                })
                .collect()
        });
        for (each, audit) in others {
            match audit {
                Ok(audit) => audits.push(audit),
                Err(error) => warnings.push(format!(
                    "{} {each} is left out of the report: {error:#}",
                    this.name
                )),
            }
        }
        let order = present_corners(&this, results_dir);
        audits.sort_by_key(|audit| order.iter().position(|corner| *corner == audit.corner).unwrap_or(usize::MAX));
        kits.push((this, audits));
    }
    (kits, warnings)
}

/// Every corner when none are named.
fn write_all(
    report_dir: &Path,
    kits: &[(Kit, Vec<CornerAudit>)],
    warnings: &[String],
    corners: Option<&[(String, String)]>,
) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for (kit, audits) in kits {
        for audit in audits {
            let asked = corners.is_none_or(|corners| {
                corners.iter().any(|(name, corner)| *name == kit.name && *corner == audit.corner)
            });
            if asked {
                let comparisons = temperature::comparisons(audit, audits);
                written.extend(report::write_corner(report_dir, audit, &comparisons)?);
            }
        }
        if !audits.is_empty() {
            written.extend(report::write_kit(report_dir, kit, audits)?);
        }
    }
    written.extend(report::write_summary(report_dir, kits, warnings)?);
    Ok(written)
}
