// cell_leakage_power against the mean of the shipped states

use super::findings::{error_pct, significant, Finding, Kind};
use super::{CellAudit, CornerAudit};

/// Largest relative distance from the mean that still counts as the mean.
pub const MEAN_TOLERANCE: f64 = 0.001;

pub fn off_the_mean(written: f64, mean: f64) -> bool {
    if mean == 0.0 {
        written != 0.0
    } else {
        ((written - mean) / mean).abs() > MEAN_TOLERANCE
    }
}

/// The mean is taken over states, not groups, so a group that covers several states
/// counts once for each of them. The states that no single group covers are left out.
pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let covered: Vec<(f64, f64)> = cell
        .states
        .iter()
        .filter_map(|state| Some((state.shipped?, state.simulated)))
        .collect();
    if covered.is_empty() {
        return Vec::new();
    }
    let count = covered.len() as f64;
    let shipped_mean = covered.iter().map(|(shipped, _)| shipped).sum::<f64>() / count;
    let simulated_mean = covered.iter().map(|(_, simulated)| simulated).sum::<f64>() / count;
    let in_unit = shipped_mean / audit.unit_watts;

    let (shipped, change) = match cell.cell_leakage_power {
        None => (
            None,
            format!("add `cell_leakage_power : {}`", significant(in_unit, 4)),
        ),
        Some(written) if off_the_mean(written, in_unit) => (
            Some(written * audit.unit_watts),
            format!("set `cell_leakage_power` to {}", significant(in_unit, 4)),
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
    let mut detail = format!(
        "the mean of {} shipped states is {}",
        covered.len(),
        significant(in_unit, 6)
    );
    if groups.len() != covered.len() && !groups.is_empty() {
        detail.push_str(&format!(
            ", and the mean of its {} groups {}",
            groups.len(),
            significant(group_mean, 6)
        ));
    }
    vec![Finding {
        kind: Kind::CellLeakagePower,
        kit: audit.kit.clone(),
        corner: audit.corner.clone(),
        cell: cell.cell.clone(),
        state: String::new(),
        shipped,
        simulated: Some(simulated_mean),
        error_pct: shipped.and_then(|shipped| error_pct(shipped, simulated_mean)),
        change,
        detail,
        cost: (shipped.unwrap_or(0.0) - shipped_mean).abs(),
    }]
}

#[cfg(test)]
mod tests {
    use super::off_the_mean;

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
