// Minimum-leakage vectors

use serde::Serialize;

use super::findings::{power, Finding, Kind};
use super::{CellAudit, CornerAudit};
use crate::results::split::Parts;
use crate::limits::states_bound;

/// Nearest first. The least is the smallest value wherever it stands, and equal values keep the
/// order given.
pub fn least_and_tied(values: &[f64], vdd: f64) -> Option<(usize, Vec<usize>)> {
    let least = (0..values.len()).min_by(|&left, &right| values[left].total_cmp(&values[right]))?;
    let bound = states_bound(values[least], vdd);
    let mut tied: Vec<usize> = (0..values.len())
        .filter(|&index| index != least && values[index] - values[least] <= bound)
        .collect();
    tied.sort_by(|&left, &right| values[left].total_cmp(&values[right]).then(left.cmp(&right)));
    Some((least, tied))
}

/// past the all-zero bound
pub fn lower_than_all_zero(candidate: f64, all_zero: f64, vdd: f64) -> bool {
    all_zero - candidate > states_bound(all_zero, vdd)
}

#[derive(Debug, Clone, Serialize)]
pub struct MinimumVector {
    pub cell: String,
    pub short: String,
    pub all_zero: String,
    pub all_zero_watts: f64,
    /// least state, power and parts
    pub least: String,
    pub least_watts: f64,
    pub least_parts: Option<Parts>,
    /// within the bound, nearest first
    pub tied: Vec<(String, f64)>,
    pub lower_than_all_zero: bool,
    /// share of all-zero power saved
    pub saving: f64,
    /// least subthreshold part and power
    pub least_subthreshold: Option<(String, f64, f64)>,
    /// why there is no split
    pub split_missing: Option<String>,
    /// least shipped state and ties
    pub shipped_least: Option<String>,
    pub shipped_tied: Vec<String>,
}

pub fn minimum_vector(cell: &CellAudit) -> Option<MinimumVector> {
    if cell.inputs.is_empty() || cell.states.len() < 2 {
        return None;
    }

    // states under floor left out
    let all_zero = cell.states.iter().position(|state| {
        state.inputs.values().all(|level| !level) && state.stored != Some(true)
    })?;
    let candidates: Vec<usize> = (0..cell.states.len())
        .filter(|&index| !cell.states[index].under_floor)
        .collect();
    if !candidates.contains(&all_zero) {
        return None;
    }
    let simulated: Vec<f64> = candidates.iter().map(|&index| cell.states[index].simulated).collect();
    let (least, tied) = least_and_tied(&simulated, cell.vdd)?;
    let least_state = &cell.states[candidates[least]];
    let all_zero_watts = cell.states[all_zero].simulated;

    let shipped: Vec<(usize, f64)> = cell
        .states
        .iter()
        .enumerate()
        .filter_map(|(index, state)| Some((index, state.shipped?)))
        .collect();
    let shipped_values: Vec<f64> = shipped.iter().map(|(_, value)| *value).collect();
    let (shipped_least, shipped_tied) = match least_and_tied(&shipped_values, cell.vdd) {
        Some((first, others)) => (
            Some(cell.states[shipped[first].0].when.clone()),
            others.iter().map(|&position| cell.states[shipped[position].0].when.clone()).collect(),
        ),
        None => (None, Vec::new()),
    };

    let parts: Option<Vec<Parts>> = candidates.iter().map(|&index| cell.states[index].split).collect();
    let least_subthreshold = parts.and_then(|parts| {
        let values: Vec<f64> = parts.iter().map(|part| part.subthreshold).collect();
        let (first, _) = least_and_tied(&values, cell.vdd)?;
        let state = &cell.states[candidates[first]];
        Some((state.when.clone(), values[first], state.simulated))
    });

    Some(MinimumVector {
        cell: cell.cell.clone(),
        short: cell.short.clone(),
        all_zero: cell.states[all_zero].when.clone(),
        all_zero_watts,
        least: least_state.when.clone(),
        least_watts: least_state.simulated,
        least_parts: least_state.split,
        tied: tied
            .iter()
            .map(|&position| {
                let state = &cell.states[candidates[position]];
                (state.when.clone(), state.simulated)
            })
            .collect(),
        lower_than_all_zero: lower_than_all_zero(least_state.simulated, all_zero_watts, cell.vdd),
        saving: if all_zero_watts > 0.0 { 1.0 - least_state.simulated / all_zero_watts } else { 0.0 },
        least_subthreshold,
        split_missing: cell.split_missing.clone(),
        shipped_least,
        shipped_tied,
    })
}

/// least-subthreshold state, or why none
pub fn subthreshold_text(vector: &MinimumVector) -> String {
    match (&vector.least_subthreshold, &vector.split_missing) {
        (Some((when, _, _)), _) if *when == vector.least => "the least state".to_string(),
        (Some((when, part, watts)), _) => format!("`{when}` ({} subthreshold, {} in all)", power(*part), power(*watts)),
        (None, Some(reason)) => format!("no split: {reason}"),
        (None, None) => "no split in the results".to_string(),
    }
}

/// The least state is advice for the designer, not a fault in the file, so it costs nothing.
pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let Some(vector) = minimum_vector(cell) else {
        return Vec::new();
    };
    if !vector.lower_than_all_zero {
        return Vec::new();
    }
    let state = cell
        .states
        .iter()
        .find(|state| state.when == vector.least)
        .expect("least state is a state of the cell");
    let tied = if vector.tied.is_empty() {
        String::new()
    } else {
        let names: Vec<String> = vector
            .tied
            .iter()
            .map(|(when, watts)| format!("`{when}` ({})", power(*watts)))
            .collect();
        format!(", tied within the states bound with {}", names.join(", "))
    };
    vec![Finding {
        kind: Kind::MinimumVector,
        kit: audit.kit.clone(),
        corner: audit.corner.clone(),
        cell: cell.cell.clone(),
        state: vector.least.clone(),
        shipped: state.shipped,
        simulated: Some(vector.least_watts),
        proposed: None,
        error_pct: cell.error_pct(state),
        change: format!(
            "name `{}` as the minimum-leakage vector: it leaks {} against {} at all-zero",
            vector.least,
            power(vector.least_watts),
            power(vector.all_zero_watts)
        ),
        detail: format!(
            "least state `{}`{tied}; the shipped table's own minimum is {}; the least subthreshold part is at {}",
            vector.least,
            vector.shipped_least.as_deref().map(|when| format!("`{when}`")).unwrap_or_else(|| "not given".to_string()),
            subthreshold_text(&vector)
        ),
        cause: String::new(),
        cost: 0.0,
    }]
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// as one sorted set
    fn tied_least(values: &[f64], vdd: f64) -> Vec<usize> {
        let (least, tied) = least_and_tied(values, vdd).expect("a value");
        let mut all = vec![least];
        all.extend(tied);
        all.sort_unstable();
        all
    }

    #[test]
    fn unequal_values_in_both_orders() {
        assert_eq!(tied_least(&[2e-12, 1e-12], VDD), vec![1]);
        assert_eq!(tied_least(&[1e-12, 2e-12], VDD), vec![0]);
    }

    #[test]
    fn least_is_named_whatever_the_order_of_its_ties() {
        // a221oi_1, least listed fourth
        let first_listed = [277.3e-15, 280.0e-15, 276.4e-15, 275.8e-15];
        assert_eq!(least_and_tied(&first_listed, VDD), Some((3, vec![2, 0, 1])));
        let reversed = [275.8e-15, 276.4e-15, 280.0e-15, 277.3e-15];
        assert_eq!(least_and_tied(&reversed, VDD), Some((0, vec![1, 3, 2])));
        assert_eq!(least_and_tied(&[], VDD), None);
    }

    #[test]
    fn exact_tie_keeps_both() {
        assert_eq!(tied_least(&[3e-12, 1e-12, 1e-12], VDD), vec![1, 2]);
        assert_eq!(tied_least(&[1e-12, 1e-12, 3e-12], VDD), vec![0, 1]);
    }

    #[test]
    fn tie_gap_just_inside_and_outside() {
        // 50 fW bound for 1 pW
        assert_eq!(tied_least(&[1.0499e-12, 1e-12], VDD), vec![0, 1]);
        assert_eq!(tied_least(&[1e-12, 1.0501e-12], VDD), vec![0]);
        assert_eq!(tied_least(&[1.0501e-12, 1e-12], VDD), vec![1]);
    }

    #[test]
    fn floor_decides_ties_of_cold_states() {
        // 1.6 fW floor beats 5 %
        let vdd = 1.6;
        assert_eq!(tied_least(&[16e-15, 17.5e-15], vdd), vec![0, 1]);
        assert_eq!(tied_least(&[17.7e-15, 16e-15], vdd), vec![1]);
    }

    #[test]
    fn lower_than_all_zero_just_inside_and_outside() {
        // all-zero 1 pW, bound 50 fW
        assert!(lower_than_all_zero(0.9499e-12, 1e-12, VDD));
        assert!(!lower_than_all_zero(0.9501e-12, 1e-12, VDD));
        assert!(!lower_than_all_zero(1e-12, 1e-12, VDD));
        // nand3_1 noise at ss_n40C_1v28
        assert!(!lower_than_all_zero(12.9385e-15, 12.9452e-15, 1.28));
    }
}
