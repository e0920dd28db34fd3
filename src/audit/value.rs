// Shipped against simulated values

use super::findings::{library_value, power, Finding, Kind};
use super::{CellAudit, CornerAudit};
use crate::limits::FLOOR_AMPS;

/// Strictly larger in magnitude, so a bound of 50 % passes -50 % and +50 %.
pub fn past_bound(error_pct: f64, bound_pct: f64) -> bool {
    error_pct.abs() > bound_pct
}

pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let share = cell.share();
    let mut found = Vec::new();
    for state in &cell.states {
        let (Some(shipped), Some(error)) = (state.shipped, cell.error_pct(state)) else {
            continue;
        };
        if !past_bound(error, cell.bound_pct) {
            continue;
        }

        // A cell without inputs ships its one state as cell_leakage_power, and a group over several states
        // cannot take one state's value.
        let value = library_value(state.simulated, audit.unit_watts);
        let change = match state.groups.first() {
            None => format!("set `cell_leakage_power` to {value}"),
            Some(&first) => {
                let group = &cell.groups[cell.groups[first].copy_of.unwrap_or(first)];
                if group.states.len() == 1 {
                    format!("replace the value of `{}` by {value}", group.when)
                } else {
                    format!("split `{}` (line {}) into one group per state, with `{}` at {value}", group.when, group.line, state.when)
                }
            }
        };
        found.push(Finding {
            kind: Kind::OutOfBound,
            kit: audit.kit.clone(),
            corner: audit.corner.clone(),
            cell: cell.cell.clone(),
            state: state.when.clone(),
            shipped: Some(shipped),
            simulated: Some(state.simulated),
            proposed: None,
            error_pct: Some(error),
            change,
            detail: String::new(),
            cause: String::new(),
            cost: (cell.timer_value(state, audit.unit_watts) - state.simulated).abs() * share,
        });
    }
    found
}

/// A state under 1 fA times vdd has no error, so it is reported alone and kept out of every ratio,
/// median and cost.
pub fn floor_findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    cell.states
        .iter()
        .filter(|state| state.under_floor && state.shipped.is_some_and(|shipped| shipped != 0.0))
        .map(|state| Finding {
            kind: Kind::UnderFloor,
            kit: audit.kit.clone(),
            corner: audit.corner.clone(),
            cell: cell.cell.clone(),
            state: state.when.clone(),
            shipped: state.shipped,
            simulated: Some(state.simulated),
            proposed: None,
            error_pct: None,
            change: "none from this run".to_string(),
            detail: format!(
                "the simulated value {} is under the floor of {}, so it is numerical zero against {} shipped, and it is left out of every ratio, median and cost",
                if state.simulated == 0.0 { "0 W".to_string() } else { format!("{:.2e} W", state.simulated) },
                power(FLOOR_AMPS * cell.vdd),
                power(state.shipped.unwrap_or(0.0))
            ),
            cause: String::new(),
            cost: 0.0,
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::past_bound;

    #[test]
    fn bound_edges_on_both_sides() {
        for (error, past) in [
            (50.1, true),
            (-50.1, true),
            (49.9, false),
            (-49.9, false),
            (50.0, false),
        ] {
            assert_eq!(past_bound(error, 50.0), past, "{error}");
        }
    }
}
