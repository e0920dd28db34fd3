// Findings, their cost and the numbers they print

use serde::Serialize;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    MissingState,
    DuplicatedState,
    UnreachableState,
    OutOfBound,
    RelatedPgPin,
    UnitMismatch,
    CellLeakagePower,
    MinimumVector,
    NoPgPin,
    ZeroSimulated,
}

impl Kind {
    pub const ALL: [Kind; 10] = [
        Kind::MissingState,
        Kind::DuplicatedState,
        Kind::UnreachableState,
        Kind::OutOfBound,
        Kind::RelatedPgPin,
        Kind::UnitMismatch,
        Kind::CellLeakagePower,
        Kind::MinimumVector,
        Kind::NoPgPin,
        Kind::ZeroSimulated,
    ];

    pub fn label(self) -> &'static str {
        match self {
            Kind::MissingState => "missing state",
            Kind::DuplicatedState => "duplicated state",
            Kind::UnreachableState => "unreachable state",
            Kind::OutOfBound => "value out of bound",
            Kind::RelatedPgPin => "wrong related_pg_pin",
            Kind::UnitMismatch => "unit mismatch",
            Kind::CellLeakagePower => "cell_leakage_power is not the mean",
            Kind::MinimumVector => "minimum vector",
            Kind::NoPgPin => "no pg_pin",
            Kind::ZeroSimulated => "zero simulated value",
        }
    }
}

/// Powers are in watts. `cost` is the leakage the finding misstates times the share of the
/// cell's states that it concerns, and sets the order of the report.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Finding {
    pub kind: Kind,
    pub kit: String,
    pub corner: String,
    pub cell: String,
    pub state: String,
    pub shipped: Option<f64>,
    pub simulated: Option<f64>,
    pub error_pct: Option<f64>,
    pub change: String,
    pub detail: String,
    pub cost: f64,
}

/// Most costly first. Equal costs keep the kind order, then cell and state, so that the
/// report does not depend on the order in which the cells were audited.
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

/// (shipped minus simulated) over simulated, in percent; none for a zero simulated value.
pub fn error_pct(shipped: f64, simulated: f64) -> Option<f64> {
    crate::verify::leakage::error_pct(shipped, simulated)
}

/// A power with an SI prefix and three significant digits (`38.7 pW`).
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

/// A number with `digits` significant digits and no trailing zeros.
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

pub fn percent(value: Option<f64>) -> String {
    match value {
        Some(value) => format!("{value:+.1} %"),
        None => String::new(),
    }
}

/// A value in the library's own unit, as an engineer would type it, with the power beside it.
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
            error_pct: None,
            change: String::new(),
            detail: String::new(),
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
    fn error_is_against_the_simulated_value_with_both_signs() {
        assert_eq!(error_pct(2e-12, 1e-12), Some(100.0));
        assert_eq!(error_pct(0.5e-12, 1e-12), Some(-50.0));
        assert_eq!(error_pct(1e-12, 0.0), None);
    }
}
