// Missing and duplicated states

use super::findings::{library_value, power, Finding, Kind};
use super::{CellAudit, CornerAudit};

/// A timer still weighs a group that holds in no state by its pins, adding its value and taking the
/// same share from `cell_leakage_power`.
fn never_holds_cost(value: f64, cell_leakage: Option<f64>, pin_share: f64) -> f64 {
    let taken = if value > 0.0 { cell_leakage.unwrap_or(0.0) } else { 0.0 };
    (value - taken).abs() * pin_share
}

pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let share = cell.share();
    let cell_leakage = cell.cell_leakage_watts(audit.unit_watts);
    let mut found = Vec::new();
    let base = |kind, state: &str| Finding::new(kind, audit, &cell.cell, state);

    // states no group covers
    for state in cell
        .states
        .iter()
        .filter(|state| state.groups.is_empty() && state.shipped.is_none())
    {
        let mut finding = base(Kind::MissingState, &state.when);
        finding.simulated = Some(state.simulated);
        finding.change = format!(
            "add a group for `{}` with value {}",
            state.when,
            library_value(state.simulated, audit.unit_watts)
        );
        finding.detail = match cell_leakage {
            Some(value) => format!("no `when` holds, so a timer takes `cell_leakage_power` ({}) here", power(value)),
            None => "no `when` holds and the cell has no `cell_leakage_power`, so a timer takes nothing here".to_string(),
        };
        finding.detail.push_str(&format!(
            "; with every missing state added the mean of the states is {}",
            library_value(cell.proposed_mean(), audit.unit_watts)
        ));
        if state.under_floor {
            finding.detail.push_str("; the simulated value is under the floor, so it carries no cost");
        } else {
            finding.cost = (cell.timer_value(state, audit.unit_watts) - state.simulated).abs() * share;
        }
        found.push(finding);
    }

    // one `when` written twice
    for group in &cell.groups {
        let Some(first) = group.copy_of else { continue };
        let original = &cell.groups[first];
        let simulated = mean(
            group
                .states
                .iter()
                .map(|&index| cell.states[index].simulated),
        );
        let mut finding = base(Kind::DuplicatedState, &group.when);
        finding.shipped = Some(group.watts);
        finding.simulated = simulated;
        finding.change = format!(
            "delete the group `{}` at line {}, which repeats the one at line {}",
            group.when, group.line, original.line
        );
        finding.detail = format!(
            "the two groups hold in the same {} states, so a timer counts them twice",
            group.states.len()
        );
        let counted = group
            .states
            .iter()
            .filter(|&&index| !cell.states[index].under_floor)
            .count();
        let taken = if group.watts > 0.0 { cell_leakage.unwrap_or(0.0) } else { 0.0 };
        finding.cost = (group.watts - taken).abs() * counted as f64 * share;
        found.push(finding);
    }

    // groups that never hold
    for group in &cell.groups {
        let Some(never) = &group.never_holds else { continue };
        let mut finding = base(Kind::GroupNeverHolds, &group.when);
        finding.shipped = Some(group.watts);
        finding.change = format!("delete the group `{}` at line {}", group.when, group.line);
        finding.detail = format!("{}, so no state of the cell has this value", never.detail);
        finding.cause = never.cause.clone();
        finding.cost = never_holds_cost(group.watts, cell_leakage, group.pin_share);
        found.push(finding);
    }

    // states covered twice
    for state in &cell.states {
        let mut roots: Vec<usize> = state
            .groups
            .iter()
            .map(|&group| cell.groups[group].copy_of.unwrap_or(group))
            .collect();
        roots.sort_unstable();
        roots.dedup();
        if roots.len() < 2 {
            continue;
        }
        let summed: f64 = roots.iter().map(|&group| cell.groups[group].watts).sum();
        let names: Vec<String> = roots
            .iter()
            .map(|&group| {
                format!(
                    "`{}` (line {})",
                    cell.groups[group].when, cell.groups[group].line
                )
            })
            .collect();
        let mut finding = base(Kind::DuplicatedState, &state.when);
        finding.shipped = Some(summed);
        finding.simulated = Some(state.simulated);
        finding.error_pct = cell.error_pct(state).and(super::findings::error_pct(summed, state.simulated));
        finding.change = format!(
            "narrow the `when` of {} so that one group covers `{}`",
            names.join(" and "),
            state.when
        );
        finding.detail = format!(
            "{} groups hold, and a timer adds them to {}",
            roots.len(),
            power(summed)
        );
        if !state.under_floor {
            finding.cost = (cell.timer_value(state, audit.unit_watts) - state.simulated).abs() * share;
        }
        found.push(finding);
    }
    found
}

#[cfg(test)]
mod tests {
    use super::never_holds_cost;

    #[test]
    fn group_that_never_holds_costs_its_distance_from_cell_leakage_power() {
        // dllr_1, five pins
        let cost = never_holds_cost(504.473e-12, Some(518.326e-12), 1.0 / 32.0);
        assert!((cost - 13.853e-12 / 32.0).abs() < 1e-18, "{cost}");
        assert_eq!(never_holds_cost(504.473e-12, None, 0.5), 504.473e-12 * 0.5);
        assert_eq!(never_holds_cost(0.0, Some(1e-12), 0.5), 0.0);
    }
}

fn mean(values: impl Iterator<Item = f64>) -> Option<f64> {
    let (sum, count) = values.fold((0.0, 0usize), |(sum, count), value| {
        (sum + value, count + 1)
    });
    (count > 0).then(|| sum / count as f64)
}
