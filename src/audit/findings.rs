// Findings and their cost

use serde::Serialize;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    MissingState,
    DuplicatedState,
    GroupNeverHolds,
    OutOfBound,
    RelatedPgPin,
    UnitMismatch,
    CellLeakagePower,
    MinimumVector,
    NoPgPin,
    UnderFloor,
}

impl Kind {
    pub const ALL: [Kind; 10] = [
        Kind::MissingState,
        Kind::DuplicatedState,
        Kind::GroupNeverHolds,
        Kind::OutOfBound,
        Kind::RelatedPgPin,
        Kind::UnitMismatch,
        Kind::CellLeakagePower,
        Kind::MinimumVector,
        Kind::NoPgPin,
        Kind::UnderFloor,
    ];

    pub fn label(self) -> &'static str {
        match self {
            Kind::MissingState => "missing state",
            Kind::DuplicatedState => "duplicated state",
            Kind::GroupNeverHolds => "group that never holds",
            Kind::OutOfBound => "value out of bound",
            Kind::RelatedPgPin => "wrong related_pg_pin",
            Kind::UnitMismatch => "unit mismatch",
            Kind::CellLeakagePower => "cell_leakage_power is not the mean",
            Kind::MinimumVector => "minimum vector",
            Kind::NoPgPin => "no pg_pin",
            Kind::UnderFloor => "simulated under the floor",
        }
    }

    /// one row per cell when several share a cause
    pub fn per_state(self) -> bool {
        matches!(
            self,
            Kind::MissingState
                | Kind::DuplicatedState
                | Kind::GroupNeverHolds
                | Kind::OutOfBound
                | Kind::RelatedPgPin
                | Kind::UnderFloor
        )
    }
}

pub use crate::limits::under_floor;

/// Powers are in watts. `cost` is what OpenSTA's `report_power` misstates for one instance of the
/// cell with its states equally likely, and sets the order of the report.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Finding {
    pub kind: Kind,
    pub kit: String,
    pub corner: String,
    pub cell: String,
    pub state: String,
    pub shipped: Option<f64>,
    pub simulated: Option<f64>,
    /// when unequal to simulated
    pub proposed: Option<f64>,
    pub error_pct: Option<f64>,
    pub change: String,
    pub detail: String,
    /// shared cause, one row
    #[serde(skip_serializing_if = "String::is_empty")]
    pub cause: String,
    pub cost: f64,
}

impl Finding {
    /// no figures yet
    pub fn new(kind: Kind, audit: &super::CornerAudit, cell: &str, state: &str) -> Finding {
        Finding {
            kind,
            kit: audit.kit.clone(),
            corner: audit.corner.clone(),
            cell: cell.to_string(),
            state: state.to_string(),
            shipped: None,
            simulated: None,
            proposed: None,
            error_pct: None,
            change: String::new(),
            detail: String::new(),
            cause: String::new(),
            cost: 0.0,
        }
    }
}

/// Equal costs keep the kind order, then cell and state, so the report does not depend on the order
/// in which the cells were audited.
pub fn rank(findings: &mut [Finding]) {
    findings.sort_by(|left, right| {
        right
            .cost
            .total_cmp(&left.cost)
            .then(left.kind.cmp(&right.kind))
            .then(left.cell.cmp(&right.cell))
            .then(left.state.cmp(&right.state))
    });
}

pub use crate::limits::error_pct;

/// `38.7 pW`
pub fn power(watts: f64) -> String {
    if watts == 0.0 {
        return "0 W".to_string();
    }
    let prefixes = [
        (1e-18, "a"),
        (1e-15, "f"),
        (1e-12, "p"),
        (1e-9, "n"),
        (1e-6, "u"),
        (1e-3, "m"),
        (1.0, ""),
    ];
    let size = watts.abs();
    let (scale, prefix) = prefixes
        .iter()
        .rev()
        .find(|(scale, _)| size >= scale * 0.9995)
        .copied()
        .unwrap_or(prefixes[0]);
    format!("{} {prefix}W", significant(watts / scale, 3))
}

/// no trailing zeros
pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let exponent = value.abs().log10().floor() as i32;
    if !(-5..=9).contains(&exponent) {
        return format!("{:.*e}", digits.saturating_sub(1), value);
    }
    let decimals = (digits as i32 - 1 - exponent).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// Within 10 % of each other they take one prefix and the digits that give the difference three
/// (157.856 against 157.365, not 158 against 157). Further apart, three significant digits each show it.
pub fn power_pair(first: f64, second: f64) -> (String, String) {
    let largest = first.abs().max(second.abs());
    if largest == 0.0 || !largest.is_finite() || (first - second).abs() > 0.1 * largest {
        return (power(first), power(second));
    }
    let prefixes = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")];
    let (scale, prefix) = prefixes
        .iter()
        .rev()
        .find(|(scale, _)| largest >= scale * 0.9995)
        .copied()
        .unwrap_or(prefixes[0]);
    let decimals = pair_decimals(first / scale, second / scale);
    let text = |value: f64| format!("{:.decimals$} {prefix}W", value / scale);
    (text(first), text(second))
}

/// three digits each and of the difference
pub fn pair_decimals(first: f64, second: f64) -> usize {
    let exponent = |value: f64| value.abs().log10().floor() as i32;
    let largest = first.abs().max(second.abs());
    let value_decimals = if largest > 0.0 { (2 - exponent(largest)).max(0) } else { 0 };
    let difference = (first - second).abs();
    let difference_decimals = if difference > 0.0 { (2 - exponent(difference)).max(0) } else { 0 };
    value_decimals.max(difference_decimals).min(9) as usize
}

pub fn percent(value: Option<f64>) -> String {
    match value {
        Some(value) => format!("{value:+.1} %"),
        None => String::new(),
    }
}

/// as an engineer would type it, with the power beside it
pub fn library_value(watts: f64, unit_watts: f64) -> String {
    format!("{} ({})", significant(watts / unit_watts, 4), power(watts))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finding(cell: &str, cost: f64) -> Finding {
        Finding {
            kind: Kind::OutOfBound,
            kit: "k".into(),
            corner: "c".into(),
            cell: cell.into(),
            state: "A".into(),
            shipped: None,
            simulated: None,
            proposed: None,
            error_pct: None,
            change: String::new(),
            detail: String::new(),
            cause: String::new(),
            cost,
        }
    }

    #[test]
    fn rank_puts_the_costliest_first_in_either_order() {
        for order in [[1e-12, 3e-12], [3e-12, 1e-12]] {
            let mut findings = vec![finding("a", order[0]), finding("b", order[1])];
            rank(&mut findings);
            assert_eq!(findings[0].cost, 3e-12);
            assert_eq!(findings[1].cost, 1e-12);
        }
        let mut tied = vec![finding("b", 1e-12), finding("a", 1e-12)];
        rank(&mut tied);
        assert_eq!(tied[0].cell, "a");
    }

    #[test]
    fn numbers_print_as_an_engineer_types_them() {
        assert_eq!(power(38.7e-12), "38.7 pW");
        assert_eq!(power(2.642e-9), "2.64 nW");
        assert_eq!(power(999.96e-15), "1 pW");
        assert_eq!(significant(82.8812, 4), "82.88");
        assert_eq!(significant(0.0387, 4), "0.0387");
        assert_eq!(library_value(38.7e-12, 1e-9), "0.0387 (38.7 pW)");
        assert_eq!(percent(Some(100.0)), "+100.0 %");
        assert_eq!(percent(Some(-50.0)), "-50.0 %");
    }

    #[test]
    fn pairs_show_their_difference() {
        // a221oi_1 against its state mean
        assert_eq!(
            power_pair(157.856e-12, 157.365e-12),
            ("157.856 pW".to_string(), "157.365 pW".to_string())
        );
        assert_eq!(
            power_pair(157.365e-12, 157.856e-12),
            ("157.365 pW".to_string(), "157.856 pW".to_string())
        );
        assert_eq!(power_pair(38.7e-12, 19.0e-12), ("38.7 pW".to_string(), "19 pW".to_string()));
        assert_eq!(power_pair(1.13e-9, 256e-12), ("1.13 nW".to_string(), "256 pW".to_string()));
        // 9.5 % shares a prefix, 10.1 % not
        assert_eq!(power_pair(100e-12, 90.5e-12), ("100.00 pW".to_string(), "90.50 pW".to_string()));
        assert_eq!(power_pair(100e-12, 89.9e-12), ("100 pW".to_string(), "89.9 pW".to_string()));
        assert_eq!(power_pair(5e-12, 5e-12), ("5.00 pW".to_string(), "5.00 pW".to_string()));
    }

    #[test]
    fn floor_edges_on_both_sides() {
        // 1 fA times 1.8 V
        assert!(under_floor(1.79e-15, 1.8));
        assert!(under_floor(-1.79e-15, 1.8));
        assert!(under_floor(8.8e-47, 1.8));
        assert!(!under_floor(1.81e-15, 1.8));
    }

    #[test]
    fn error_is_against_the_simulated_value_with_both_signs() {
        assert_eq!(error_pct(2e-12, 1e-12), Some(100.0));
        assert_eq!(error_pct(0.5e-12, 1e-12), Some(-50.0));
        assert_eq!(error_pct(1e-12, 0.0), None);
    }
}
