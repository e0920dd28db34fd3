// Which leakage groups of a cell hold in a given input state

use std::collections::BTreeMap;

use super::expr::{parse_expr, Expr};
use super::view::CellView;

pub struct GroupCondition {
    pub when: Expr,
    /// the `when` as written, empty for a group without one
    pub text: String,
    pub line: usize,
}

/// The `when` of every leakage group and the function of every output, parsed once.
pub struct CellConditions {
    pub groups: Vec<GroupCondition>,
    outputs: Vec<(String, Expr)>,
    /// the variables of the cell's ff group (`IQ`, `IQ_N`)
    variables: Option<(String, String)>,
}

impl CellConditions {
    /// Errors carry `file:line` of the expression that does not parse.
    pub fn new(cell: &CellView, file: &str) -> Result<CellConditions, String> {
        let parse = |line: usize, text: &str| {
            parse_expr(text).map_err(|error| format!("{file}:{line}: {}: {error}", cell.name))
        };

        let mut outputs = Vec::new();
        for pin in cell.pins.iter().filter(|pin| pin.direction == "output") {
            if let Some(function) = &pin.function {
                outputs.push((pin.name.clone(), parse(pin.line, function)?));
            }
        }

        // a group without `when` holds in every state
        let mut groups = Vec::new();
        for group in &cell.leakage {
            let text = group.when.clone().unwrap_or_default();
            let when = if text.trim().is_empty() {
                Expr::Const(true)
            } else {
                parse(group.line, &text)?
            };
            groups.push(GroupCondition {
                when,
                text,
                line: group.line,
            });
        }
        Ok(CellConditions {
            groups,
            outputs,
            variables: cell.ff.as_ref().map(|ff| ff.outputs.clone()).or_else(|| cell.latch.as_ref().map(|latch| latch.outputs.clone())),
        })
    }

    /// Indices of the groups that hold. Output pins named in a `when` take the value of
    /// their function on the state, as the sg13g2 tables need. In a flip-flop the ff
    /// variables take the stored value, so Q follows it through `function : "IQ"`.
    pub fn holding(
        &self,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
    ) -> Result<Vec<usize>, String> {
        self.holding_flipped(inputs, stored, None)
    }

    /// As `holding`, with one output pin at the level opposite to its function.
    pub fn holding_flipped(
        &self,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
        flipped: Option<&str>,
    ) -> Result<Vec<usize>, String> {
        let input = |name: &str| {
            inputs.get(name).copied().or_else(|| {
                let (variable, inverted) = self.variables.as_ref()?;
                let stored = stored?;
                match name {
                    _ if name == variable => Some(stored),
                    _ if name == inverted => Some(!stored),
                    _ => None,
                }
            })
        };
        let mut levels: Vec<(&str, bool)> = Vec::new();
        for (pin, function) in &self.outputs {
            let level = function
                .eval(&input)
                .map_err(|error| format!("function of {pin}: {error}"))?;
            levels.push((pin, level != (flipped == Some(pin.as_str()))));
        }
        let value = |name: &str| {
            input(name).or_else(|| {
                levels
                    .iter()
                    .find(|(pin, _)| *pin == name)
                    .map(|(_, level)| *level)
            })
        };

        let mut holding = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            let holds = group
                .when
                .eval(&value)
                .map_err(|error| format!("when \"{}\": {error}", group.text))?;
            if holds {
                holding.push(index);
            }
        }
        Ok(holding)
    }

    /// Output pins that carry a function.
    pub fn output_pins(&self) -> Vec<&str> {
        self.outputs.iter().map(|(pin, _)| pin.as_str()).collect()
    }

    /// Level that an output's function gives in a state.
    pub fn output_level(
        &self,
        pin: &str,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
    ) -> Result<Option<bool>, String> {
        let Some((_, function)) = self.outputs.iter().find(|(name, _)| name == pin) else {
            return Ok(None);
        };
        let input = |name: &str| {
            inputs.get(name).copied().or_else(|| {
                let (variable, inverted) = self.variables.as_ref()?;
                let stored = stored?;
                match name {
                    _ if name == variable => Some(stored),
                    _ if name == inverted => Some(!stored),
                    _ => None,
                }
            })
        };
        function.eval(&input).map(Some)
    }
}
