// The shipped Liberty against acleak's states

use std::path::Path;

use anyhow::{anyhow, bail, Result};

use crate::liberty::expr::{parse_expr, Expr};
use crate::liberty::view::Library;

/// How the shipped groups of a cell cover one complete input state.
#[derive(Debug, Clone, PartialEq)]
pub enum Coverage {
    /// exactly one group holds, with its value in watts
    One(f64),
    Uncovered,
    Several(usize),
}

struct Group {
    when: Expr,
    watts: f64,
}

// The shipped cell's groups and output functions, parsed once per cell. The audit matches
// shipped groups through liberty::cover and takes its error and median from limits.rs, and
// the error and median below are the bench's own.
pub(super) struct ShippedCell {
    file: String,
    groups: Vec<Group>,
    outputs: Vec<(String, Expr)>,
    variables: Option<(String, String)>,
}

impl ShippedCell {
    pub(super) fn new(library: &Library, name: &str) -> Result<ShippedCell> {
        let file = library.file.display().to_string();
        let cell = library
            .cell(name)
            .ok_or_else(|| anyhow!("{file}: no cell {name}"))?;
        let parse = |line: usize, text: &str| {
            parse_expr(text).map_err(|error| anyhow!("{file}:{line}: {name}: {error}"))
        };

        let mut outputs = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
            if let Some(function) = &pin.function {
                outputs.push((pin.name.clone(), parse(pin.line, function)?));
            }
        }

        // A group without `when` holds in every state
        let unit = library.header.leakage_power_unit.watts;
        let mut groups = Vec::new();
        for group in &cell.leakage {
            let when = match group.when.as_deref().filter(|when| !when.trim().is_empty()) {
                Some(text) => parse(group.line, text)?,
                None => Expr::Const(true),
            };
            groups.push(Group {
                when,
                watts: group.value * unit,
            });
        }
        Ok(ShippedCell {
            file,
            groups,
            outputs,
            variables: cell.ff.as_ref().map(|ff| ff.outputs.clone()).or_else(|| cell.latch.as_ref().map(|latch| latch.outputs.clone())),
        })
    }

    // Output pins in a `when` take the value of their function on the state, and the
    // variables of the shipped ff group take the stored value
    pub(super) fn cover(&self, state: &[(&str, bool)], stored: Option<bool>) -> Result<Coverage> {
        let input = |name: &str| {
            let level = state
                .iter()
                .find(|(input, _)| *input == name)
                .map(|(_, level)| *level);
            level.or_else(|| {
                let (variable, inverted) = self.variables.as_ref()?;
                let stored = stored?;
                match name {
                    _ if name == variable => Some(stored),
                    _ if name == inverted => Some(!stored),
                    _ => None,
                }
            })
        };
        let mut levels: Vec<(String, bool)> = Vec::new();
        for (pin, function) in &self.outputs {
            let level = function
                .eval(&input)
                .map_err(|error| anyhow!("{}: function of {pin}: {error}", self.file))?;
            levels.push((pin.clone(), level));
        }
        let value = |name: &str| {
            input(name).or_else(|| {
                levels
                    .iter()
                    .find(|(pin, _)| pin == name)
                    .map(|(_, level)| *level)
            })
        };

        let mut holding = Vec::new();
        for group in &self.groups {
            let holds = group
                .when
                .eval(&value)
                .map_err(|error| anyhow!("{}: when \"{}\": {error}", self.file, group.when))?;
            if holds {
                holding.push(group.watts);
            }
        }
        Ok(match holding.as_slice() {
            [] => Coverage::Uncovered,
            [watts] => Coverage::One(*watts),
            several => Coverage::Several(several.len()),
        })
    }
}

pub fn shipped_cover(library: &Library, cell: &str, state: &[(&str, bool)]) -> Result<Coverage> {
    ShippedCell::new(library, cell)?.cover(state, None)
}

/// Error of a shipped value against acleak's in percent, none where acleak's is zero.
pub fn error_pct(shipped_watts: f64, acleak_watts: f64) -> Option<f64> {
    (acleak_watts != 0.0).then(|| (shipped_watts - acleak_watts) / acleak_watts * 100.0)
}

pub fn median_magnitude(values: &[f64]) -> Option<f64> {
    let mut sizes: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    sizes.sort_by(f64::total_cmp);
    let middle = sizes.len() / 2;
    match sizes.len() {
        0 => None,
        count if count % 2 == 1 => Some(sizes[middle]),
        _ => Some((sizes[middle - 1] + sizes[middle]) / 2.0),
    }
}

pub(super) fn read_shipped(file: &Path) -> Result<Library> {
    if !file.is_file() {
        bail!("{}: no such file (the shipped Liberty)", file.display());
    }
    Ok(Library::read(file)?)
}
