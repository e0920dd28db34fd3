// Missing and duplicated states

use super::findings::{error_pct, library_value, power, Finding, Kind};
use super::{CellAudit, CornerAudit};

pub fn findings(audit: &CornerAudit, cell: &CellAudit) -> Vec<Finding> {
    let share = 1.0 / cell.states.len().max(1) as f64;
    let mut found = Vec::new();
    let base = |kind, state: &str| Finding {
        kind,
        kit: audit.kit.clone(),
        corner: audit.corner.clone(),
        cell: cell.cell.clone(),
        state: state.to_string(),
        shipped: None,
        simulated: None,
        error_pct: None,
        change: String::new(),
        detail: String::new(),
        cost: 0.0,
    };

    // states that no group covers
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
        finding.detail = "no `when` holds in this state".to_string();
        finding.cost = state.simulated.abs() * share;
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
        finding.error_pct = simulated.and_then(|simulated| error_pct(group.watts, simulated));
        finding.change = format!(
            "delete the group `{}` at line {}, which repeats the one at line {}",
            group.when, group.line, original.line
        );
        finding.detail = format!(
            "the two groups hold in the same {} states, so a timer counts them twice",
            group.states.len()
        );
        finding.cost = group.watts.abs() * group.states.len() as f64 * share;
        found.push(finding);
    }

    // groups that hold only where clear or preset rule the state out
    for group in cell
        .groups
        .iter()
        .filter(|group| group.states.is_empty() && group.copy_of.is_none())
    {
        let Some(first) = group.unreachable.first() else {
            continue;
        };
        let mut finding = base(Kind::UnreachableState, &group.when);
        finding.shipped = Some(group.watts);
        finding.change = format!("delete the group `{}` at line {}", group.when, group.line);
        finding.detail = format!(
            "the group holds only in `{first}`, which clear or preset rule out, so no state of the cell has this value"
        );
        finding.cost = group.watts.abs() * share;
        found.push(finding);
    }

    // states that two or more different groups cover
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
        finding.error_pct = error_pct(summed, state.simulated);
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
        finding.cost = (summed - state.simulated).abs() * share;
        found.push(finding);
    }
    found
}

fn mean(values: impl Iterator<Item = f64>) -> Option<f64> {
    let (sum, count) = values.fold((0.0, 0usize), |(sum, count), value| {
        (sum + value, count + 1)
    });
    (count > 0).then(|| sum / count as f64)
}
