// Growth of states with temperature

use serde::Serialize;

use super::{CellAudit, CornerAudit, StateAudit};

#[derive(Debug, Clone, Serialize)]
pub struct GrowthRow {
    pub cell: String,
    pub state: String,
    pub shipped_cold: f64,
    pub shipped_hot: f64,
    pub simulated_cold: f64,
    pub simulated_hot: f64,
    /// n-well current, in amperes
    pub nwell_cold: Option<f64>,
    pub nwell_hot: Option<f64>,
    pub table_growth: f64,
    pub model_growth: f64,
    /// less the n-well's
    pub outside_nwell_growth: Option<f64>,
}

#[derive(Debug, Clone, Default, Serialize)]
pub struct Growth {
    pub states: usize,
    pub table: Option<f64>,
    pub model: Option<f64>,
    pub outside_nwell: Option<f64>,
    pub nwell_current: Option<f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Comparison {
    pub cold_corner: String,
    pub cold_temperature: f64,
    pub hot_temperature: f64,
    pub rows: Vec<GrowthRow>,
    pub all: Growth,
    /// cold power mostly n-well
    pub nwell_led: Growth,
    pub others: Growth,
}

fn nwell(cell: &CellAudit, state: &StateAudit) -> Option<(f64, f64)> {
    let ports = cell.nwell_ports();
    if ports.is_empty() {
        return None;
    }
    let current = ports
        .iter()
        .map(|port| state.currents.get(*port).copied().unwrap_or(0.0))
        .sum::<f64>();
    let power = ports
        .iter()
        .map(|port| cell.source_power(state, port))
        .sum::<f64>();
    Some((current, power))
}

fn median(values: Vec<f64>) -> Option<f64> {
    crate::limits::median(&values)
}

/// same model section and supply
pub fn comparisons(hot: &CornerAudit, audits: &[CornerAudit]) -> Vec<Comparison> {
    audits
        .iter()
        .filter(|cold| {
            cold.section == hot.section
                && (cold.voltage - hot.voltage).abs() < 1e-9
                && cold.temperature < hot.temperature
        })
        .map(|cold| compare(cold, hot))
        .collect()
}

pub fn compare(cold: &CornerAudit, hot: &CornerAudit) -> Comparison {
    let mut rows = Vec::new();
    for hot_cell in &hot.cells {
        let Some(cold_cell) = cold.cells.iter().find(|cell| cell.cell == hot_cell.cell) else {
            continue;
        };
        for hot_state in &hot_cell.states {
            let Some(cold_state) = cold_cell
                .states
                .iter()
                .find(|state| state.inputs == hot_state.inputs && state.stored == hot_state.stored)
            else {
                continue;
            };
            let (Some(shipped_cold), Some(shipped_hot)) = (cold_state.shipped, hot_state.shipped)
            else {
                continue;
            };
            if cold_state.under_floor || hot_state.under_floor || shipped_cold == 0.0 {
                continue;
            }
            let well_cold = nwell(cold_cell, cold_state);
            let well_hot = nwell(hot_cell, hot_state);
            let outside_nwell_growth = match (well_cold, well_hot) {
                (Some((_, cold_power)), Some((_, hot_power)))
                    if cold_state.simulated - cold_power > 0.0 =>
                {
                    Some((hot_state.simulated - hot_power) / (cold_state.simulated - cold_power))
                }
                _ => None,
            };
            rows.push(GrowthRow {
                cell: hot_cell.short.clone(),
                state: hot_state.when.clone(),
                shipped_cold,
                shipped_hot,
                simulated_cold: cold_state.simulated,
                simulated_hot: hot_state.simulated,
                nwell_cold: well_cold.map(|(current, _)| current),
                nwell_hot: well_hot.map(|(current, _)| current),
                table_growth: shipped_hot / shipped_cold,
                model_growth: hot_state.simulated / cold_state.simulated,
                outside_nwell_growth,
            });
        }
    }
    let led = |row: &GrowthRow| {
        row.nwell_cold
            .is_some_and(|current| current * hot.voltage > 0.5 * row.simulated_cold)
    };
    let all: Vec<&GrowthRow> = rows.iter().collect();
    let nwell_led: Vec<&GrowthRow> = rows.iter().filter(|row| led(row)).collect();
    let others: Vec<&GrowthRow> = rows.iter().filter(|row| !led(row)).collect();
    Comparison {
        cold_corner: cold.corner.clone(),
        cold_temperature: cold.temperature,
        hot_temperature: hot.temperature,
        all: growth(&all),
        nwell_led: growth(&nwell_led),
        others: growth(&others),
        rows,
    }
}

fn growth(rows: &[&GrowthRow]) -> Growth {
    Growth {
        states: rows.len(),
        table: median(rows.iter().map(|row| row.table_growth).collect()),
        model: median(rows.iter().map(|row| row.model_growth).collect()),
        outside_nwell: median(
            rows.iter()
                .filter_map(|row| row.outside_nwell_growth)
                .collect(),
        ),
        nwell_current: median(
            rows.iter()
                .filter_map(|row| Some(row.nwell_hot? / row.nwell_cold?))
                .collect(),
        ),
    }
}

fn times(value: Option<f64>) -> String {
    value
        .map(|value| super::findings::significant(value, 3))
        .unwrap_or_default()
}

/// where tables and models part
pub fn verdict(comparison: &Comparison) -> String {
    let Growth {
        states,
        table,
        model,
        ..
    } = comparison.all;
    if states == 0 {
        return "No state is in both corners, so nothing was compared.".to_string();
    }
    let mut text = format!(
        "From {} to {} °C the shipped tables grow {} times at the median state and the models {} times ({states} states).",
        comparison.cold_temperature,
        comparison.hot_temperature,
        times(table),
        times(model)
    );
    let (led, others) = (&comparison.nwell_led, &comparison.others);
    if led.states == 0 {
        text.push_str(" In no state does the n-well carry most of the cold leakage, so the growth is not split further.");
        return text;
    }
    text.push_str(&format!(
        " In {} states the n-well carries more than half of the power at {} °C. There the tables grow {} times and the models {}, \
         while the simulated power outside the n-well grows {} times, and the n-well current changes by a median factor of {}.",
        led.states,
        comparison.cold_temperature,
        times(led.table),
        times(led.model),
        times(led.outside_nwell),
        times(led.nwell_current)
    ));
    if others.states > 0 {
        text.push_str(&format!(
            " In the other {} states the tables grow {} times and the models {}.",
            others.states,
            times(others.table),
            times(others.model)
        ));
    }
    text.push_str(
        " The gap therefore lies in the temperature dependence of the n-well current. These runs cannot tell whether the tables or the models' well terms are wrong there.",
    );
    text
}
#[cfg(test)]
mod tests {
    use super::median;

    #[test]
    fn median_of_growths_in_either_order() {
        assert_eq!(median(vec![366.0, 4.7, 10.0]), Some(10.0));
        assert_eq!(median(vec![10.0, 4.7, 366.0]), Some(10.0));
        assert_eq!(median(vec![]), None);
    }
}
