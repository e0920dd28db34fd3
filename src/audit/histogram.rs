// Histogram of the shipped error

use plotters::prelude::*;
use serde::Serialize;

use super::CornerAudit;

/// Lower edges in percent. The first bin is open below and the last above.
pub const EDGES: [f64; 12] = [
    -100.0, -75.0, -50.0, -25.0, 0.0, 25.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 10000.0,
];

/// states one group covers, and those left out
#[derive(Debug, Clone, Default, Serialize)]
pub struct Errors {
    pub errors_pct: Vec<f64>,
    /// under 1 fA times vdd
    pub zero_states: Vec<String>,
    pub cells: Vec<String>,
}

impl Errors {
    pub fn of(audit: &CornerAudit) -> Errors {
        let mut errors = Errors::default();
        for cell in &audit.cells {
            errors.cells.push(cell.short.clone());
            for state in &cell.states {
                if state.shipped.is_none() {
                    continue;
                }
                match cell.error_pct(state) {
                    Some(error) => errors.errors_pct.push(error),
                    None => errors
                        .zero_states
                        .push(format!("{} {}", cell.short, state.when)),
                }
            }
        }
        errors
    }

    pub fn extend(&mut self, other: &Errors) {
        self.errors_pct.extend(&other.errors_pct);
        self.zero_states.extend(other.zero_states.iter().cloned());
        for cell in &other.cells {
            if !self.cells.contains(cell) {
                self.cells.push(cell.clone());
            }
        }
    }

    pub fn median(&self) -> Option<f64> {
        crate::limits::median_magnitude(&self.errors_pct)
    }
}

/// last edge at or below, else the first bin
pub fn bin(error_pct: f64) -> usize {
    EDGES
        .iter()
        .rposition(|edge| error_pct >= *edge)
        .unwrap_or(0)
}

pub fn counts(errors: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; EDGES.len()];
    for error in errors {
        counts[bin(*error)] += 1;
    }
    counts
}

pub fn bin_label(index: usize) -> String {
    match (index, EDGES.get(index + 1)) {
        (0, Some(upper)) => format!("below {upper}"),
        (_, Some(upper)) => format!("{} to {upper}", EDGES[index]),
        (_, None) => format!("{} up", EDGES[index]),
    }
}

/// with median and exclusions
pub fn text(title: &str, errors: &Errors) -> String {
    let counts = counts(&errors.errors_pct);
    let widest = counts.iter().copied().max().unwrap_or(0).max(1);
    let mut out =
        format!("{title}\nerror of the shipped value against the simulated one, in percent\n\n");
    for (index, count) in counts.iter().enumerate() {
        let bar = "#".repeat((count * 50).div_ceil(widest));
        out.push_str(&format!("{:>18}  {count:>5}  {bar}\n", bin_label(index)));
    }
    out.push('\n');
    out.push_str(&summary(errors));
    out.push('\n');
    out
}

pub fn summary(errors: &Errors) -> String {
    let median = match errors.median() {
        Some(median) => format!("{median:.1} %"),
        None => "none (no state)".to_string(),
    };
    let mut line = format!(
        "median of the error magnitude: {median} over {} states of {} cells ({})",
        errors.errors_pct.len(),
        errors.cells.len(),
        errors.cells.join(" ")
    );
    line.push_str(&format!(
        "\nstates left out with a simulated value under the floor (1 fA times vdd): {}",
        errors.zero_states.len()
    ));
    if !errors.zero_states.is_empty() {
        line.push_str(&format!(" ({})", errors.zero_states.join(", ")));
    }
    line
}

/// as SVG
pub fn svg(title: &str, errors: &Errors) -> Result<String, String> {
    let counts = counts(&errors.errors_pct);
    let highest = counts.iter().copied().max().unwrap_or(0).max(1) as u32;
    let median = errors
        .median()
        .map(|median| format!("median |error| {median:.1} %"))
        .unwrap_or_else(|| "no state".to_string());
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (1100, 480)).into_drawing_area();
        root.fill(&WHITE).map_err(|error| error.to_string())?;
        let mut chart = ChartBuilder::on(&root)
            .caption(
                format!("{title}, {median}, {} states", errors.errors_pct.len()),
                ("sans-serif", 20),
            )
            .margin(16)
            .x_label_area_size(50)
            .y_label_area_size(50)
            .build_cartesian_2d(
                (0..EDGES.len() as u32 - 1).into_segmented(),
                0u32..highest + highest / 10 + 1,
            )
            .map_err(|error| error.to_string())?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_labels(EDGES.len())
            .x_label_formatter(&|value| match value {
                SegmentValue::CenterOf(index) if (*index as usize) < EDGES.len() => {
                    bin_label(*index as usize)
                }
                _ => String::new(),
            })
            .x_label_style(("sans-serif", 11))
            .x_desc("error of the shipped value, % of simulated")
            .y_desc("states")
            .draw()
            .map_err(|error| error.to_string())?;
        chart
            .draw_series(counts.iter().enumerate().map(|(index, count)| {
                let index = index as u32;
                Rectangle::new(
                    [
                        (SegmentValue::Exact(index), 0),
                        (SegmentValue::Exact(index + 1), *count as u32),
                    ],
                    BLUE.mix(0.6).filled(),
                )
            }))
            .map_err(|error| error.to_string())?;
        root.present().map_err(|error| error.to_string())?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_fall_in_the_bin_above() {
        assert_eq!(bin(-100.0), 0);
        assert_eq!(bin(-150.0), 0);
        assert_eq!(bin(-75.0), 1);
        assert_eq!(bin(0.0), 4);
        assert_eq!(bin(-0.1), 3);
        assert_eq!(bin(49.9), 5);
        assert_eq!(bin(50.0), 6);
        assert_eq!(bin(6725.0), 10);
        assert_eq!(bin(1e6), 11);
    }

    #[test]
    fn six_states_by_hand() {
        // Sorted |error| is 10, 20, 40, 60, 150, 300, so the median is 50 %, between the understated
        // -40 % and the overstated +60 %.
        let errors = Errors {
            errors_pct: vec![-40.0, 150.0, 10.0, -20.0, 300.0, 60.0],
            zero_states: vec!["conb_1 1".into()],
            cells: vec!["x".into()],
        };
        assert_eq!(errors.median(), Some(50.0));
        assert_eq!(
            counts(&errors.errors_pct),
            vec![0, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 0]
        );
        let text = text("k c", &errors);
        assert!(
            text.contains("median of the error magnitude: 50.0 % over 6 states"),
            "{text}"
        );
        assert_eq!(bin_label(11), "10000 up");
        assert!(
            text.contains("states left out with a simulated value under the floor (1 fA times vdd): 1 (conb_1 1)"),
            "{text}"
        );
    }

    #[test]
    fn median_of_unequal_values_in_both_orders() {
        let forward = Errors {
            errors_pct: vec![10.0, -60.0, 30.0, 80.0],
            ..Errors::default()
        };
        let backward = Errors {
            errors_pct: vec![80.0, 30.0, -60.0, 10.0],
            ..Errors::default()
        };
        assert_eq!(forward.median(), Some(45.0));
        assert_eq!(backward.median(), Some(45.0));
    }
}
