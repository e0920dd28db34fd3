// Table of states and rejections

use super::plan::CellPlan;
use super::{Compared, Coverage};

pub(super) enum Row {
    Compared(Compared),
    Rejected {
        cell: String,
        when: String,
        reason: String,
    },
}

impl Row {
    fn names(&self) -> (&str, &str) {
        match self {
            Row::Compared(compared) => (&compared.cell, &compared.when),
            Row::Rejected { cell, when, .. } => (cell, when),
        }
    }
}

pub(super) fn print_rows(rows: &[Row]) {
    let cell_width = rows
        .iter()
        .map(|row| row.names().0.len())
        .max()
        .unwrap_or(0)
        .max(4);
    let when_width = rows
        .iter()
        .map(|row| row.names().1.len())
        .max()
        .unwrap_or(0)
        .max(4);

    println!(
        "{:cell_width$}  {:when_width$}  {:>12}  {:>12}  {:>8}  {:>12}  {:>9}",
        "cell", "when", "acleak_W", "reference_W", "ratio", "shipped_W", "error_pct"
    );
    for row in rows {
        match row {
            Row::Compared(compared) => {
                let mark = if compared.ratio > 1.0 {
                    "  past bound"
                } else {
                    ""
                };
                let shipped = match &compared.shipped {
                    Some(Coverage::One(watts)) => format!("{watts:.4e}"),
                    Some(Coverage::Uncovered) => "uncovered".to_string(),
                    Some(Coverage::Several(count)) => format!("{count} groups"),
                    None => "-".to_string(),
                };
                let error = compared
                    .error_pct()
                    .map_or("-".to_string(), |pct| format!("{pct:.2}"));
                let floating: String = compared
                    .floating
                    .iter()
                    .map(|(port, volts)| format!("  {port} floats at {volts:.4} V"))
                    .collect();
                println!(
                    "{:cell_width$}  {:when_width$}  {:>12.4e}  {:>12.4e}  {:>8.4}  {shipped:>12}  {error:>9}{floating}{mark}",
                    compared.cell,
                    compared.when,
                    compared.acleak_watts,
                    compared.reference_watts,
                    compared.ratio
                );
            }
            Row::Rejected { cell, when, reason } => {
                println!("{cell:cell_width$}  {when:when_width$}  rejected: {reason}");
            }
        }
    }
}

// whole-deck failures named once
pub(super) fn rejections(plans: &[CellPlan], rows: &[Row]) -> (usize, Vec<String>) {
    let mut count = 0;
    let mut lines = Vec::new();
    for plan in plans {
        let reasons: Vec<(&str, &str)> = rows
            .iter()
            .filter_map(|row| match row {
                Row::Rejected { cell, when, reason } if *cell == plan.name => {
                    Some((when.as_str(), reason.as_str()))
                }
                _ => None,
            })
            .collect();
        count += reasons.len();
        let whole = reasons.len() > 1
            && reasons.len() == plan.states.len()
            && reasons.iter().all(|(_, reason)| *reason == reasons[0].1);
        if whole {
            lines.push(format!(
                "  {}: all {} states: {}",
                plan.name,
                reasons.len(),
                reasons[0].1
            ));
        } else {
            lines.extend(
                reasons
                    .iter()
                    .map(|(when, reason)| format!("  {} {when}: {reason}", plan.name)),
            );
        }
    }
    (count, lines)
}
