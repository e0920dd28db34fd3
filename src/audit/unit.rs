// Tables in the wrong unit

use super::findings::{power, significant, Finding, Kind};
use super::value::past_bound;
use super::{CellAudit, CornerAudit};

pub struct UnitFindings {
    pub findings: Vec<Finding>,
    /// cells explained by the unit
    pub cells: Vec<String>,
}

/// The median ratio of shipped to simulated picks the power, and it counts only when dividing by it
/// brings every state within the bound. Tables scaled by scattered factors (121 to 3300) are wrong
/// values, not a wrong unit.
pub fn shared_power(pairs: &[(f64, f64)], bound_pct: f64) -> Option<i32> {
    let mut ratios: Vec<f64> = pairs
        .iter()
        .filter(|(shipped, simulated)| *simulated != 0.0 && shipped / simulated > 0.0)
        .map(|(shipped, simulated)| shipped / simulated)
        .collect();
    if ratios.is_empty() {
        return None;
    }
    ratios.sort_by(f64::total_cmp);
    let median = ratios[ratios.len() / 2];
    let power = (median.log10() / 3.0).round() as i32;
    if power == 0 {
        return None;
    }
    let scale = 1000f64.powi(power);
    let explained =
        pairs
            .iter()
            .filter(|(_, simulated)| *simulated != 0.0)
            .all(|(shipped, simulated)| {
                let error = (shipped / scale - simulated) / simulated * 100.0;
                !past_bound(error, bound_pct)
            });
    explained.then_some(power)
}

fn pairs(cell: &CellAudit) -> Vec<(f64, f64)> {
    cell.states
        .iter()
        .filter(|state| !state.under_floor)
        .filter_map(|state| Some((state.shipped?, state.simulated)))
        .filter(|(_, simulated)| *simulated != 0.0)
        .collect()
}

/// `1pW`, `100nW`
pub fn unit_text(watts: f64) -> String {
    let text = power(watts);
    text.replace(' ', "")
}

// header-wide, not one cell
fn header_finding(audit: &CornerAudit, change: String, detail: String, cost: f64) -> Finding {
    Finding { change, detail, cost, ..Finding::new(Kind::UnitMismatch, audit, "(library)", "") }
}

pub fn findings(audit: &CornerAudit) -> UnitFindings {
    let mut scaled: Vec<(&CellAudit, i32)> = Vec::new();
    let mut measured = 0;
    for cell in &audit.cells {
        let pairs = pairs(cell);
        if pairs.is_empty() {
            continue;
        }
        measured += 1;
        if let Some(power) = shared_power(&pairs, cell.bound_pct) {
            scaled.push((cell, power));
        }
    }
    let cost = |cell: &CellAudit| {
        let states = cell.states.len().max(1) as f64;
        pairs(cell)
            .iter()
            .map(|(shipped, simulated)| (shipped - simulated).abs())
            .sum::<f64>()
            / states
    };
    let mut result = UnitFindings {
        findings: Vec::new(),
        cells: scaled.iter().map(|(cell, _)| cell.cell.clone()).collect(),
    };

    // one factor everywhere points at the header
    let library_wide = measured > 0
        && scaled.len() == measured
        && scaled.iter().all(|(_, power)| *power == scaled[0].1);

    // unknown header unit, always reported
    if let Some(problem) = &audit.header_unit {
        let explained = library_wide.then(|| unit_text(audit.unit_watts / 1000f64.powi(scaled[0].1)));
        let (change, detail) = match &explained {
            Some(unit) => (
                format!("set `leakage_power_unit` to {unit}, the unit the values are written in"),
                format!("the header's {problem}; read as {unit}, every one of {measured} cells agrees with simulation within its bound"),
            ),
            None => (
                "give the header a `leakage_power_unit`".to_string(),
                format!("the header's {problem}, and no power of 1000 brings every cell within its bound"),
            ),
        };
        result.findings.push(header_finding(audit, change, detail, scaled.iter().map(|(cell, _)| cost(cell)).sum()));
        if explained.is_none() {
            result.cells.clear();
        }
        return result;
    }

    // one header finding
    if library_wide {
        let power = scaled[0].1;
        let factor = 1000f64.powi(power);
        let unit = unit_text(audit.unit_watts / factor);
        let change = format!("set `leakage_power_unit` to {unit}, the unit the values are written in");
        let detail = format!(
            "every one of {measured} cells ships {} times the simulated values, within its bound once rescaled",
            significant(factor, 3)
        );
        result.findings.push(header_finding(audit, change, detail, scaled.iter().map(|(cell, _)| cost(cell)).sum()));
        return result;
    }

    // else one per cell
    for (cell, power) in scaled {
        let factor = 1000f64.powi(power);
        let pairs = pairs(cell);
        let shipped = pairs.iter().map(|(shipped, _)| shipped).sum::<f64>() / pairs.len() as f64;
        let simulated =
            pairs.iter().map(|(_, simulated)| simulated).sum::<f64>() / pairs.len() as f64;
        result.findings.push(Finding {
            kind: Kind::UnitMismatch,
            kit: audit.kit.clone(),
            corner: audit.corner.clone(),
            cell: cell.cell.clone(),
            state: "every state".to_string(),
            shipped: Some(shipped),
            simulated: Some(simulated),
            proposed: None,
            error_pct: super::findings::error_pct(shipped, simulated),
            change: format!(
                "divide every leakage value of the cell and its `cell_leakage_power` by {}",
                significant(factor, 3)
            ),
            detail: format!(
                "the states agree within {} % once divided by {}",
                cell.bound_pct,
                significant(factor, 3)
            ),
            cause: String::new(),
            cost: cost(cell),
        });
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn exact_thousand_is_a_unit() {
        let pairs = [(38.7e-9, 38.7e-12), (0.92e-9, 0.92e-12), (7.1e-9, 7.0e-12)];
        assert_eq!(shared_power(&pairs, 50.0), Some(1));
        let down: Vec<(f64, f64)> = pairs
            .iter()
            .map(|(_, simulated)| (simulated / 1e3, *simulated))
            .collect();
        assert_eq!(shared_power(&down, 50.0), Some(-1));
    }

    #[test]
    fn scattered_factors_are_not_a_unit() {
        // a221oi_1, 121 to 3300 times
        let pairs = [(121e-12, 1e-12), (899e-12, 1e-12), (3300e-12, 1e-12)];
        assert_eq!(shared_power(&pairs, 50.0), None);
    }

    #[test]
    fn factors_just_inside_and_outside_the_bound() {
        for (factor, expected) in [
            (1499.0, Some(1)),
            (1501.0, None),
            (501.0, Some(1)),
            (499.0, None),
        ] {
            let pairs = [(1e-12 * factor, 1e-12), (2e-12 * 1000.0, 2e-12)];
            assert_eq!(shared_power(&pairs, 50.0), expected, "factor {factor}");
        }
    }

    #[test]
    fn table_within_bound_is_no_unit() {
        assert_eq!(
            shared_power(&[(1.2e-12, 1e-12), (0.8e-12, 1e-12)], 50.0),
            None
        );
    }

    #[test]
    fn unit_text_of_a_rescaled_header() {
        assert_eq!(unit_text(1e-12), "1pW");
        assert_eq!(unit_text(1e-9 / 1000.0), "1pW");
        assert_eq!(unit_text(1e-9 * 1000.0), "1uW");
    }
}
