// cell_leakage_power against the state mean

use super::findings::{pair_decimals, significant, Finding, Kind};
use super::{CellAudit, CornerAudit};

/// relative distance still counted as the mean
pub const MEAN_TOLERANCE: f64 = 0.001;

pub fn off_the_mean(written: f64, mean: f64) -> bool {
    if mean == 0.0 {
        written != 0.0
    } else {
        ((written - mean) / mean).abs() > MEAN_TOLERANCE
    }
}

/// The mean is over states, not groups, so a group covering several states counts once for each.
/// It is judged only where one group covers every state, because a table with missing states has no
/// mean of its own. Those cells get their proposed mean in the rows of the missing states.
pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    if cell.states.is_empty() || (cell.inputs.is_empty() && cell.groups.is_empty()) {
        return Vec::new();
    }
    let covered: Vec<f64> = cell.states.iter().filter_map(|state| state.shipped).collect();
    if covered.is_empty() {
        return Vec::new();
    }
    let covered_mean = covered.iter().sum::<f64>() / covered.len() as f64 / audit.unit_watts;
    let filled = cell.states.len() - covered.len();
    if filled > 0 && cell.cell_leakage_power.is_some() {
        return Vec::new();
    }
    let count = cell.states.len() as f64;
    let proposed = cell.proposed_mean();
    let simulated_mean = cell.states.iter().map(|state| state.simulated).sum::<f64>() / count;
    let in_unit = proposed / audit.unit_watts;

    // against the file's own states
    let (shipped, change) = match cell.cell_leakage_power {
        None => (
            None,
            format!("add `cell_leakage_power : {}`", significant(in_unit, 6)),
        ),
        Some(written) if off_the_mean(written, covered_mean) => (
            Some(written * audit.unit_watts),
            format!("set `cell_leakage_power` to {}", mean_text(written, in_unit)),
        ),
        Some(_) => return Vec::new(),
    };
    let groups: Vec<f64> = cell
        .groups
        .iter()
        .filter(|group| group.copy_of.is_none())
        .map(|group| group.watts)
        .collect();
    let group_mean = groups.iter().sum::<f64>() / groups.len().max(1) as f64 / audit.unit_watts;
    let written = cell.cell_leakage_power.unwrap_or(in_unit);
    let mut detail = if filled == 0 {
        format!("the mean of all {} shipped states is {}", cell.states.len(), mean_text(written, in_unit))
    } else {
        format!(
            "the mean of the {} shipped states is {}, and over all {} states, {filled} of them at the simulated value because no single group covers them, it is {}",
            covered.len(),
            mean_text(written, covered_mean),
            cell.states.len(),
            mean_text(written, in_unit)
        )
    };
    if let Some(written) = cell.cell_leakage_power {
        if groups.len() != cell.states.len() && !groups.is_empty() && !off_the_mean(written, group_mean) {
            detail.push_str(&format!(
                "; the shipped value is the mean of its {} groups",
                groups.len()
            ));
        }
    }

    // The timer adds cell_leakage_power where no nonzero group holds.
    let weight: f64 = cell
        .states
        .iter()
        .filter(|state| !state.under_floor)
        .map(|state| {
            let nonzero = state
                .groups
                .iter()
                .filter(|&&group| cell.groups[group].watts > 0.0)
                .count() as f64;
            (1.0 - nonzero).abs()
        })
        .sum::<f64>()
        * cell.share();
    if weight == 0.0 {
        detail.push_str("; report_power uses it in no state, because a group holds in every state");
    }
    vec![Finding {
        kind: Kind::CellLeakagePower,
        kit: audit.kit.clone(),
        corner: audit.corner.clone(),
        cell: cell.cell.clone(),
        state: String::new(),
        shipped,
        simulated: Some(simulated_mean),
        proposed: Some(proposed),
        error_pct: shipped
            .map(|shipped| (shipped - proposed) / proposed * 100.0)
            .filter(|error| error.is_finite()),
        change,
        detail,
        cause: String::new(),
        cost: (shipped.unwrap_or(0.0) - proposed).abs() * weight,
    }]
}

/// in the library's unit, to the digits that differ
fn mean_text(written: f64, mean: f64) -> String {
    let text = format!("{mean:.*}", pair_decimals(written, mean));
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::off_the_mean;

    #[test]
    fn mean_printed_to_the_digits_of_the_difference() {
        assert_eq!(super::mean_text(157.856, 157.365), "157.365");
        assert_eq!(super::mean_text(16.0, 16.5), "16.5");
        assert_eq!(super::mean_text(1200.0, 1157.3651), "1157.4");
    }

    #[test]
    fn mean_edges_on_both_sides() {
        for (written, off) in [
            (100.11, true),
            (99.89, true),
            (100.09, false),
            (99.91, false),
            (100.2, true),
        ] {
            assert_eq!(off_the_mean(written, 100.0), off, "{written}");
        }
        assert!(off_the_mean(1e-6, 0.0));
        assert!(!off_the_mean(0.0, 0.0));
    }
}
