// Shipped Liberty against acleak's states

use std::path::Path;

use anyhow::{anyhow, bail, Result};

use crate::liberty::cover::CellConditions;
use crate::liberty::view::Library;

/// shipped groups per input state
#[derive(Debug, Clone, PartialEq)]
pub enum Coverage {
    /// exactly one group, in watts
    One(f64),
    Uncovered,
    Several(usize),
}

// Matched as the audit matches them through liberty::cover. The error and median below are the
// bench's own.
pub(super) struct ShippedCell {
    file: String,
    conditions: CellConditions,
    unit: f64,
}

impl ShippedCell {
    pub(super) fn new(library: &Library, name: &str) -> Result<ShippedCell> {
        let file = library.file.display().to_string();
        let cell = library
            .cell(name)
            .ok_or_else(|| anyhow!("{file}: no cell {name}"))?;
        let conditions = CellConditions::new(cell, &file).map_err(|error| anyhow!(error))?;
        Ok(ShippedCell {
            file,
            conditions,
            unit: library.header.leakage_power_unit.watts,
        })
    }

    pub(super) fn cover(&self, state: &[(&str, bool)], stored: Option<bool>) -> Result<Coverage> {
        let input = |name: &str| {
            state
                .iter()
                .find(|(input, _)| *input == name)
                .map(|(_, level)| *level)
        };
        let holding = self
            .conditions
            .holding_at(&input, stored, None)
            .map_err(|error| anyhow!("{}: {error}", self.file))?;
        Ok(match holding.as_slice() {
            [] => Coverage::Uncovered,
            [group] => Coverage::One(self.conditions.groups[*group].value * self.unit),
            several => Coverage::Several(several.len()),
        })
    }
}

pub fn shipped_cover(library: &Library, cell: &str, state: &[(&str, bool)]) -> Result<Coverage> {
    ShippedCell::new(library, cell)?.cover(state, None)
}

/// in percent, None where acleak's is zero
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
