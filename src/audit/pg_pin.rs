// related_pg_pin and cells without pg_pin

use super::findings::{error_pct, Finding, Kind};
use super::{CellAudit, CornerAudit};
use crate::kit::corner::SupplyRole;

fn is_power(pg_type: &str) -> bool {
    pg_type == "primary_power" || pg_type == "backup_power"
}

fn is_supply(pg_type: &str) -> bool {
    matches!(
        pg_type,
        "primary_power" | "primary_ground" | "backup_power" | "backup_ground"
    )
}

pub fn problem(cell: &CellAudit, related: Option<&str>) -> Option<String> {
    match related {
        Some(name) => match cell.pg_pins.iter().find(|pin| pin.name == name) {
            None => Some(format!("names {name}, which is no pg_pin of the cell")),
            Some(pin) if !is_supply(&pin.pg_type) => Some(format!(
                "names {name}, a {} pin, not a power or ground pin",
                pin.pg_type
            )),
            Some(_) => None,
        },
        None => {
            let powers = cell
                .pg_pins
                .iter()
                .filter(|pin| is_power(&pin.pg_type))
                .count();
            (powers >= 2).then(|| format!("is left out, and the cell has {powers} power pins"))
        }
    }
}

/// as pg_pin groups name them
fn supply_text(cell: &CellAudit) -> Vec<String> {
    cell.supplies
        .iter()
        .map(|supply| {
            let pg_type = match supply.role {
                SupplyRole::Power => "primary_power",
                SupplyRole::Ground => "primary_ground",
                SupplyRole::Nwell => "nwell",
                SupplyRole::Pwell => "pwell",
            };
            format!("{} ({pg_type})", supply.port)
        })
        .collect()
}

/// no cell has a pg_pin
pub fn library_findings(audit: &CornerAudit) -> Vec<Finding> {
    if !audit.no_pg_pin_anywhere {
        return Vec::new();
    }
    let mut supplies: Vec<String> = audit.cells.iter().flat_map(supply_text).collect();
    supplies.sort();
    supplies.dedup();
    vec![Finding {
        change: format!("add pg_pin groups to every cell, {}", supplies.join(" and ")),
        detail: format!(
            "no cell of the library has a pg_pin, so the supplies of all {} cells audited were taken from the subcircuit ports",
            audit.cells.len()
        ),
        ..Finding::new(Kind::NoPgPin, audit, "(library)", "")
    }]
}

/// A wrong related_pg_pin moves no figure of `report_power`, which sums every group whatever pin it
/// names, so these findings carry no cost.
pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let mut found = Vec::new();
    let base = |kind, state: String| Finding::new(kind, audit, &cell.cell, &state);

    if cell.pg_pins.is_empty() {
        if audit.no_pg_pin_anywhere {
            return found;
        }
        let supplies = supply_text(cell);
        let mut finding = base(Kind::NoPgPin, String::new());
        finding.change = format!("add pg_pin groups {}", supplies.join(" and "));
        finding.detail = "the supplies were taken from the subcircuit ports".to_string();
        found.push(finding);
        return found;
    }

    let primary = cell
        .pg_pins
        .iter()
        .find(|pin| pin.pg_type == "primary_power")
        .or_else(|| cell.pg_pins.iter().find(|pin| is_power(&pin.pg_type)));
    for group in &cell.groups {
        let Some(problem) = problem(cell, group.related_pg_pin.as_deref()) else {
            continue;
        };
        let simulated = if group.states.is_empty() {
            None
        } else {
            Some(
                group
                    .states
                    .iter()
                    .map(|&index| cell.states[index].simulated)
                    .sum::<f64>()
                    / group.states.len() as f64,
            )
        };
        let mut finding = base(Kind::RelatedPgPin, group.when.clone());
        finding.shipped = Some(group.watts);
        finding.simulated = simulated;
        finding.error_pct = simulated
            .filter(|_| group.states.iter().all(|&index| !cell.states[index].under_floor))
            .and_then(|simulated| error_pct(group.watts, simulated));
        finding.change = match primary {
            Some(pin) => format!(
                "set `related_pg_pin` of the group at line {} to {}",
                group.line, pin.name
            ),
            None => format!(
                "add a primary_power pg_pin and name it in the group at line {}",
                group.line
            ),
        };
        finding.detail = format!("related_pg_pin {problem}");
        found.push(finding);
    }
    found
}
