// Leakage groups holding in a state

use std::collections::BTreeMap;

use super::expr::{parse_expr, Expr};
use super::sequential::Sequential;
use super::view::CellView;

pub struct GroupCondition {
    pub when: Expr,
    /// as written, empty without one
    pub text: String,
    pub line: usize,
    /// in the library's own unit
    pub value: f64,
}

pub struct CellConditions {
    pub groups: Vec<GroupCondition>,
    outputs: Vec<(String, Expr)>,
    storage: Option<Sequential>,
}

impl CellConditions {
    /// errors carry `file:line`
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

        // no `when` holds everywhere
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
                value: group.value,
            });
        }
        let storage = Sequential::from_cell(cell).map_err(|error| format!("{file}:{}: {}: {error}", cell.line, cell.name))?;
        Ok(CellConditions { groups, outputs, storage })
    }

    /// Output pins named in a `when` take their function's value on the state, as the sg13g2 tables
    /// need, so Q follows the stored value through `function : "IQ"`.
    pub fn holding(
        &self,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
    ) -> Result<Vec<usize>, String> {
        self.holding_at(&|name: &str| inputs.get(name).copied(), stored, None)
    }

    /// one output against its function
    pub fn holding_flipped(
        &self,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
        flipped: Option<&str>,
    ) -> Result<Vec<usize>, String> {
        self.holding_at(&|name: &str| inputs.get(name).copied(), stored, flipped)
    }

    /// inputs by name
    pub fn holding_at(
        &self,
        inputs: &dyn Fn(&str) -> Option<bool>,
        stored: Option<bool>,
        flipped: Option<&str>,
    ) -> Result<Vec<usize>, String> {
        let variables = self.variable_levels(inputs, stored)?;
        let input = |name: &str| inputs(name).or_else(|| variable(&self.storage, variables, name));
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

    pub fn output_pins(&self) -> Vec<&str> {
        self.outputs.iter().map(|(pin, _)| pin.as_str()).collect()
    }

    pub fn storage(&self) -> Option<&Sequential> {
        self.storage.as_ref()
    }

    pub fn output_level(
        &self,
        pin: &str,
        inputs: &BTreeMap<String, bool>,
        stored: Option<bool>,
    ) -> Result<Option<bool>, String> {
        let Some((_, function)) = self.outputs.iter().find(|(name, _)| name == pin) else {
            return Ok(None);
        };
        let levels = |name: &str| inputs.get(name).copied();
        let variables = self.variable_levels(&levels, stored)?;
        let input = |name: &str| levels(name).or_else(|| variable(&self.storage, variables, name));
        function.eval(&input).map(Some)
    }

    fn variable_levels(&self, inputs: &dyn Fn(&str) -> Option<bool>, stored: Option<bool>) -> Result<Option<(bool, bool)>, String> {
        match (&self.storage, stored) {
            (Some(storage), Some(stored)) => storage.variable_levels(inputs, stored).map(Some),
            _ => Ok(None),
        }
    }
}

fn variable(storage: &Option<Sequential>, levels: Option<(bool, bool)>, name: &str) -> Option<bool> {
    let storage = storage.as_ref()?;
    let (high, inverted) = levels?;
    if name == storage.variables.0 {
        Some(high)
    } else if name == storage.variables.1 {
        Some(inverted)
    } else {
        None
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::view::{FfView, LeakageView, PinView};

    fn pin(name: &str, direction: &str, function: Option<&str>) -> PinView {
        PinView {
            name: name.into(),
            direction: direction.into(),
            function: function.map(String::from),
            three_state: None,
            capacitance: None,
            clock: false,
            driver_type: None,
            line: 2,
        }
    }

    fn group(when: &str, value: f64, line: usize) -> LeakageView {
        LeakageView { when: Some(when.into()), value, related_pg_pin: None, line }
    }

    // clear and preset both falling
    fn dfbbp(var2: Option<&str>) -> CellView {
        CellView {
            name: "dfbbp".into(),
            area: None,
            pg_pins: Vec::new(),
            pins: vec![
                pin("RESET_B", "input", None),
                pin("SET_B", "input", None),
                pin("Q", "output", Some("IQ")),
                pin("Q_N", "output", Some("IQ_N")),
            ],
            ff: Some(FfView {
                outputs: ("IQ".into(), "IQ_N".into()),
                clocked_on: Some("CLK".into()),
                next_state: Some("D".into()),
                clear: Some("!RESET_B".into()),
                preset: Some("!SET_B".into()),
                clear_preset_var1: Some("L".into()),
                clear_preset_var2: var2.map(String::from),
            }),
            latch: None,
            statetable: false,
            leakage: vec![
                group("!RESET_B&!SET_B&!Q&!Q_N", 1.0, 10),
                group("!RESET_B&!SET_B&!Q&Q_N", 2.0, 11),
                group("RESET_B&!SET_B&Q&!Q_N", 3.0, 12),
            ],
            cell_leakage_power: None,
            steering: Vec::new(),
            line: 1,
        }
    }

    fn levels(reset: bool, set: bool) -> BTreeMap<String, bool> {
        [("RESET_B".to_string(), reset), ("SET_B".to_string(), set)].into()
    }

    #[test]
    fn outputs_follow_both_variables_with_clear_and_preset_asserted() {
        let conditions = CellConditions::new(&dfbbp(Some("L")), "x.lib").unwrap();
        assert_eq!(conditions.holding(&levels(false, false), Some(false)).unwrap(), [0]);
        assert_eq!(conditions.output_level("Q_N", &levels(false, false), Some(false)).unwrap(), Some(false));

        let conditions = CellConditions::new(&dfbbp(Some("H")), "x.lib").unwrap();
        assert_eq!(conditions.holding(&levels(false, false), Some(false)).unwrap(), [1]);
        assert_eq!(conditions.holding(&levels(true, false), Some(true)).unwrap(), [2]);

        // inverted output flipped
        assert_eq!(conditions.holding_flipped(&levels(false, false), Some(false), Some("Q_N")).unwrap(), [0]);
    }

    #[test]
    fn a_state_without_its_stored_value_reads_no_variable() {
        let conditions = CellConditions::new(&dfbbp(Some("L")), "x.lib").unwrap();
        let error = conditions.holding(&levels(true, true), None).unwrap_err();
        assert!(error.starts_with("function of Q: "), "{error}");
    }

    #[test]
    fn a_garbled_group_fails_with_its_line() {
        let mut cell = dfbbp(Some("L"));
        cell.leakage.push(group("A&(", 4.0, 13));
        let error = CellConditions::new(&cell, "x.lib").err().unwrap();
        assert!(error.starts_with("x.lib:13: dfbbp: "), "{error}");

        let mut cell = dfbbp(Some("Q"));
        cell.leakage.clear();
        let error = CellConditions::new(&cell, "x.lib").err().unwrap();
        assert_eq!(error, "x.lib:1: dfbbp: clear_preset_var2 `Q` is not L, H, N, T or X");

        let mut cell = dfbbp(None);
        cell.ff.as_mut().unwrap().next_state = None;
        let error = CellConditions::new(&cell, "x.lib").err().unwrap();
        assert_eq!(error, "x.lib:1: dfbbp: ff group has no next_state");
    }

    #[test]
    fn a_state_where_the_inverted_variable_is_unknown_fails() {
        let conditions = CellConditions::new(&dfbbp(Some("X")), "x.lib").unwrap();
        let error = conditions.holding(&levels(false, false), Some(false)).unwrap_err();
        assert!(error.contains("clear_preset_var2 X"), "{error}");
        assert_eq!(conditions.holding(&levels(true, false), Some(true)).unwrap(), [2]);
    }
}
