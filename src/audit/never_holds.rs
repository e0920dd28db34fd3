// Groups that never hold

use std::collections::BTreeMap;

use serde::Serialize;

use crate::liberty::cover::CellConditions;
use crate::liberty::expr::Expr;
use crate::liberty::sequential::Sequential;
use crate::liberty::view::PinView;

/// shared cause and whole reason
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct NeverHolds {
    pub cause: String,
    pub detail: String,
}

/// input levels, stored value, `when`
pub type Reachable<'a> = (&'a BTreeMap<String, bool>, Option<bool>, &'a str);

/// With every pin it names at one half, as a timer weighs pins it knows nothing about. A group that
/// holds in no state still gets this share in OpenSTA, because it evaluates the `when` pin by pin.
pub fn pin_share(when: &Expr) -> f64 {
    let names: Vec<String> = when.vars().into_iter().collect();
    if names.len() > 24 {
        return 0.0;
    }
    let rows = 1usize << names.len();
    let mut holding = 0usize;
    for row in 0..rows {
        let level = |name: &str| {
            names
                .iter()
                .position(|known| known == name)
                .map(|bit| row >> bit & 1 == 1)
        };
        if when.eval(&level).unwrap_or(false) {
            holding += 1;
        }
    }
    holding as f64 / rows as f64
}

/// Its states are ruled out by clear, preset or an open latch, or it names an output at a level its
/// function never gives.
pub fn cause(
    conditions: &CellConditions,
    index: usize,
    storage: Option<&Sequential>,
    unreachable: &[(String, BTreeMap<String, bool>, bool)],
    reachable: &[Reachable],
    pins: &[PinView],
) -> Result<NeverHolds, String> {
    // unreachable states
    let mut causes: Vec<(String, Vec<String>)> = Vec::new();
    for (when, inputs, value) in unreachable {
        if !conditions.holding(inputs, Some(*value))?.contains(&index) {
            continue;
        }
        let why = match storage {
            Some(model) => model.why_not(&|name: &str| inputs.get(name).copied(), *value)?,
            None => None,
        };
        let why = why.unwrap_or_else(|| "the cell cannot hold that value".to_string());
        match causes.iter_mut().find(|(known, _)| *known == why) {
            Some((_, states)) => states.push(format!("`{when}`")),
            None => causes.push((why, vec![format!("`{when}`")])),
        }
    }
    if !causes.is_empty() {
        let cause = causes.iter().map(|(why, _)| why.clone()).collect::<Vec<_>>().join(", or ");
        let parts: Vec<String> = causes
            .into_iter()
            .map(|(why, states)| format!("{}, where {why}", states.join(", ")))
            .collect();
        return Ok(NeverHolds { cause, detail: format!("it holds only in {}", parts.join("; and in ")) });
    }

    // output against its function
    for (inputs, stored, when) in reachable {
        for pin in conditions.output_pins() {
            if !conditions.holding_flipped(inputs, *stored, Some(pin))?.contains(&index) {
                continue;
            }
            let level = conditions.output_level(pin, inputs, *stored)?;
            let function = pins
                .iter()
                .find(|known| known.name == pin)
                .and_then(|known| known.function.clone())
                .unwrap_or_default();
            let (wanted, given) = match level {
                Some(true) => ("low", "high"),
                _ => ("high", "low"),
            };
            return Ok(NeverHolds {
                cause: "an output is named at a level its function never gives with the other pins".to_string(),
                detail: format!(
                    "the output term contradicts the function: it needs {pin} {wanted} in `{when}`, where its function `{function}` gives {given}"
                ),
            });
        }
    }
    Ok(NeverHolds {
        cause: "no input levels make it hold".to_string(),
        detail: "no input levels make it hold".to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::expr::parse_expr;

    #[test]
    fn pin_share_counts_every_named_pin_at_one_half() {
        let when = parse_expr("RESET_B*!GATE_N*!D*!Q*!Q_N").unwrap();
        assert_eq!(pin_share(&when), 1.0 / 32.0);
        assert_eq!(pin_share(&parse_expr("A+B").unwrap()), 0.75);
        assert_eq!(pin_share(&parse_expr("A*!A").unwrap()), 0.0);
    }
}
