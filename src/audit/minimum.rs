// Minimum-leakage vector of each cell

use serde::Serialize;

use super::findings::{power, Finding, Kind};
use super::{CellAudit, CornerAudit};
use crate::verify::leakage::{FLOOR_AMPS, RELATIVE_BOUND};

/// The states bound of a reference value: 5 % of it or 1 fA times the supply, whichever is larger.
pub fn states_bound(reference: f64, vdd: f64) -> f64 {
    (RELATIVE_BOUND * reference.abs()).max(FLOOR_AMPS * vdd)
}

/// Indices of the least value and of every value within the states bound of it, in the
/// order given. Ties are decided by the bound, never by the order.
pub fn tied_least(values: &[f64], vdd: f64) -> Vec<usize> {
    let Some(least) = values.iter().copied().min_by(f64::total_cmp) else {
        return Vec::new();
    };
    let bound = states_bound(least, vdd);
    (0..values.len())
        .filter(|&index| values[index] - least <= bound)
        .collect()
}

/// True when `candidate` is lower than `all_zero` by more than the bound of all-zero.
pub fn lower_than_all_zero(candidate: f64, all_zero: f64, vdd: f64) -> bool {
    all_zero - candidate > states_bound(all_zero, vdd)
}

#[derive(Debug, Clone, Serialize)]
pub struct MinimumVector {
    pub cell: String,
    pub all_zero: String,
    pub all_zero_watts: f64,
    /// the least simulated state and those tied with it
    pub least: Vec<String>,
    pub least_watts: f64,
    pub lower_than_all_zero: bool,
    /// the least shipped state and those tied with it
    pub shipped_least: Vec<String>,
    /// the state with the least subthreshold part, once the split writes it
    pub least_subthreshold: Option<String>,
}

pub fn minimum_vector(cell: &CellAudit) -> Option<MinimumVector> {
    if cell.inputs.is_empty() || cell.states.len() < 2 {
        return None;
    }
    // a state that simulates to exactly zero is reported on its own and takes no part here
    let all_zero = cell.states.iter().position(|state| {
        state.inputs.values().all(|level| !level) && state.stored != Some(true)
    })?;
    let candidates: Vec<usize> = (0..cell.states.len())
        .filter(|&index| cell.states[index].simulated != 0.0)
        .collect();
    if !candidates.contains(&all_zero) {
        return None;
    }
    let simulated: Vec<f64> = cell.states.iter().map(|state| state.simulated).collect();
    let candidate_values: Vec<f64> = candidates.iter().map(|&index| simulated[index]).collect();
    let least: Vec<usize> = tied_least(&candidate_values, cell.vdd)
        .into_iter()
        .map(|position| candidates[position])
        .collect();
    let least_watts = least
        .iter()
        .map(|&index| simulated[index])
        .fold(f64::INFINITY, f64::min);

    let shipped: Vec<(usize, f64)> = cell
        .states
        .iter()
        .enumerate()
        .filter_map(|(index, state)| Some((index, state.shipped?)))
        .collect();
    let shipped_values: Vec<f64> = shipped.iter().map(|(_, value)| *value).collect();
    let shipped_least = tied_least(&shipped_values, cell.vdd)
        .into_iter()
        .map(|position| cell.states[shipped[position].0].when.clone())
        .collect();

    let subthreshold: Vec<Option<f64>> =
        cell.states.iter().map(|state| state.subthreshold).collect();
    let least_subthreshold = if subthreshold.iter().all(Option::is_some) {
        let values: Vec<f64> = subthreshold
            .iter()
            .map(|value| value.unwrap_or(0.0))
            .collect();
        let tied = tied_least(&values, cell.vdd);
        Some(
            tied.iter()
                .map(|&index| cell.states[index].when.clone())
                .collect::<Vec<_>>()
                .join(", "),
        )
    } else {
        None
    };

    Some(MinimumVector {
        cell: cell.cell.clone(),
        all_zero: cell.states[all_zero].when.clone(),
        all_zero_watts: simulated[all_zero],
        least: least
            .iter()
            .map(|&index| cell.states[index].when.clone())
            .collect(),
        least_watts,
        lower_than_all_zero: lower_than_all_zero(least_watts, simulated[all_zero], cell.vdd),
        shipped_least,
        least_subthreshold,
    })
}

pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let Some(vector) = minimum_vector(cell) else {
        return Vec::new();
    };
    if !vector.lower_than_all_zero {
        return Vec::new();
    }
    let first = &vector.least[0];
    let state = cell
        .states
        .iter()
        .find(|state| &state.when == first)
        .expect("least state is a state of the cell");
    let subthreshold = match &vector.least_subthreshold {
        Some(states) => format!("the least subthreshold part is at {states}"),
        None => {
            "the least subthreshold part is not available until the split of the current exists"
                .to_string()
        }
    };
    let tied = if vector.least.len() > 1 {
        format!(
            ", tied within the states bound with {}",
            vector.least[1..].join(", ")
        )
    } else {
        String::new()
    };
    vec![Finding {
        kind: Kind::MinimumVector,
        kit: audit.kit.clone(),
        corner: audit.corner.clone(),
        cell: cell.cell.clone(),
        state: vector.least.join(", "),
        shipped: state.shipped,
        simulated: Some(vector.least_watts),
        error_pct: cell.error_pct(state),
        change: format!(
            "name `{first}` as the minimum-leakage vector: it leaks {} against {} at all-zero",
            power(vector.least_watts),
            power(vector.all_zero_watts)
        ),
        detail: format!(
            "least state `{first}`{tied}; the shipped table's own minimum is {}; {subthreshold}",
            vector.shipped_least.join(", ")
        ),
        cost: (vector.all_zero_watts - vector.least_watts) / cell.states.len() as f64,
    }]
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    #[test]
    fn unequal_values_in_both_orders() {
        assert_eq!(tied_least(&[2e-12, 1e-12], VDD), vec![1]);
        assert_eq!(tied_least(&[1e-12, 2e-12], VDD), vec![0]);
    }

    #[test]
    fn exact_tie_keeps_both() {
        assert_eq!(tied_least(&[3e-12, 1e-12, 1e-12], VDD), vec![1, 2]);
        assert_eq!(tied_least(&[1e-12, 1e-12, 3e-12], VDD), vec![0, 1]);
    }

    #[test]
    fn tie_gap_just_inside_and_outside() {
        // 5 % of 1 pW is 50 fW, above the 1.8 fW floor
        assert_eq!(tied_least(&[1.0499e-12, 1e-12], VDD), vec![0, 1]);
        assert_eq!(tied_least(&[1e-12, 1.0501e-12], VDD), vec![0]);
        assert_eq!(tied_least(&[1.0501e-12, 1e-12], VDD), vec![1]);
    }

    #[test]
    fn floor_decides_ties_of_cold_states() {
        // 16 fW states: the bound is the 1.6 fW floor, not 5 % (0.8 fW)
        let vdd = 1.6;
        assert_eq!(tied_least(&[16e-15, 17.5e-15], vdd), vec![0, 1]);
        assert_eq!(tied_least(&[17.7e-15, 16e-15], vdd), vec![1]);
    }

    #[test]
    fn lower_than_all_zero_just_inside_and_outside() {
        // all-zero 1 pW: the bound is 50 fW
        assert!(lower_than_all_zero(0.9499e-12, 1e-12, VDD));
        assert!(!lower_than_all_zero(0.9501e-12, 1e-12, VDD));
        assert!(!lower_than_all_zero(1e-12, 1e-12, VDD));
        // ss_n40C_1v28 nand3_1: 12.9385 fW against 12.9452 fW is noise
        assert!(!lower_than_all_zero(12.9385e-15, 12.9452e-15, 1.28));
    }
}
