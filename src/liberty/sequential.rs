// Flip-flop and latch model

use super::expr::{parse_expr, Expr};
use super::view::{CellView, FfView, LatchView};

/// input levels by name
pub type Levels<'a> = &'a dyn Fn(&str) -> Option<bool>;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Flop,
    Latch,
}

/// `clear_preset_var1` or `clear_preset_var2`
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Both {
    Low,
    High,
    Unchanged,
    Toggle,
    Unknown,
}

impl Both {
    fn parse(name: &str, text: &str) -> Result<Both, String> {
        match text.trim().trim_matches('"') {
            "L" => Ok(Both::Low),
            "H" => Ok(Both::High),
            "N" => Ok(Both::Unchanged),
            "T" => Ok(Both::Toggle),
            "X" => Ok(Both::Unknown),
            other => Err(format!("{name} `{other}` is not L, H, N, T or X")),
        }
    }

    fn letter(self) -> char {
        match self {
            Both::Low => 'L',
            Both::High => 'H',
            Both::Unchanged => 'N',
            Both::Toggle => 'T',
            Both::Unknown => 'X',
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sequential {
    pub kind: Kind,
    /// `IQ`, `IQ_N`
    pub variables: (String, String),
    /// `clocked_on` or `enable`
    pub trigger: Expr,
    /// `next_state` or `data_in`
    pub data: Expr,
    pub clear: Option<Expr>,
    pub preset: Option<Expr>,
    /// as written, for messages
    pub clear_text: Option<String>,
    pub preset_text: Option<String>,
    pub data_text: String,
    pub trigger_text: String,
    pub var1: Option<Both>,
    pub var2: Option<Both>,
}

/// either group as written
struct Written<'a> {
    kind: Kind,
    variables: &'a (String, String),
    trigger: Option<&'a str>,
    data: Option<&'a str>,
    clear: Option<&'a str>,
    preset: Option<&'a str>,
    var1: Option<&'a str>,
    var2: Option<&'a str>,
}

impl Sequential {
    pub fn from_ff(ff: &FfView) -> Result<Sequential, String> {
        Sequential::build(Written {
            kind: Kind::Flop,
            variables: &ff.outputs,
            trigger: ff.clocked_on.as_deref(),
            data: ff.next_state.as_deref(),
            clear: ff.clear.as_deref(),
            preset: ff.preset.as_deref(),
            var1: ff.clear_preset_var1.as_deref(),
            var2: ff.clear_preset_var2.as_deref(),
        })
    }

    pub fn from_latch(latch: &LatchView) -> Result<Sequential, String> {
        Sequential::build(Written {
            kind: Kind::Latch,
            variables: &latch.outputs,
            trigger: latch.enable.as_deref(),
            data: latch.data_in.as_deref(),
            clear: latch.clear.as_deref(),
            preset: latch.preset.as_deref(),
            var1: latch.clear_preset_var1.as_deref(),
            var2: latch.clear_preset_var2.as_deref(),
        })
    }

    pub fn from_cell(cell: &CellView) -> Result<Option<Sequential>, String> {
        match (&cell.ff, &cell.latch) {
            (None, None) => Ok(None),
            (Some(_), Some(_)) => Err(format!("{}: both an ff and a latch group", cell.name)),
            (Some(ff), None) => Sequential::from_ff(ff).map(Some),
            (None, Some(latch)) => Sequential::from_latch(latch).map(Some),
        }
    }

    fn build(written: Written) -> Result<Sequential, String> {
        let kind = written.kind;
        let (trigger_name, data_name) = names(kind);
        let group = group_name(kind);
        let parse = |name: &str, text: &str| parse_expr(text).map_err(|error| format!("{name}: {error}"));
        let required = |name: &str, text: Option<&str>| match text {
            Some(text) => parse(name, text).map(|expr| (expr, text.to_string())),
            None => Err(format!("{group} group has no {name}")),
        };
        let (trigger, trigger_text) = required(trigger_name, written.trigger)?;
        let (data, data_text) = required(data_name, written.data)?;
        let clear = written.clear.map(|text| parse("clear", text)).transpose()?;
        let preset = written.preset.map(|text| parse("preset", text)).transpose()?;
        let var1 = written.var1.map(|text| Both::parse("clear_preset_var1", text)).transpose()?;
        let var2 = written.var2.map(|text| Both::parse("clear_preset_var2", text)).transpose()?;
        Ok(Sequential {
            kind,
            variables: written.variables.clone(),
            trigger,
            data,
            clear,
            preset,
            clear_text: written.clear.map(String::from),
            preset_text: written.preset.map(String::from),
            data_text,
            trigger_text,
            var1,
            var2,
        })
    }

    pub fn is_latch(&self) -> bool {
        self.kind == Kind::Latch
    }

    /// `ff` or `latch`
    pub fn group(&self) -> &'static str {
        group_name(self.kind)
    }

    /// `clocked_on` and `next_state`, or `enable` and `data_in`
    pub fn names(&self) -> (&'static str, &'static str) {
        names(self.kind)
    }

    pub fn has_clear_or_preset(&self) -> bool {
        self.clear.is_some() || self.preset.is_some()
    }

    /// pin, active high or low
    pub fn trigger_pin(&self) -> Result<(String, bool), String> {
        let what = self.names().0;
        let single = || format!("{what} `{}` is not a single pin", self.trigger_text);
        match &self.trigger {
            Expr::Var(name) => Ok((name.clone(), true)),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Var(name) => Ok((name.clone(), false)),
                _ => Err(single()),
            },
            _ => Err(single()),
        }
    }

    pub fn triggered(&self, levels: Levels) -> Result<bool, String> {
        self.trigger.eval(levels)
    }

    pub fn asserted(&self, levels: Levels) -> Result<(bool, bool), String> {
        let on = |expr: &Option<Expr>| expr.as_ref().map_or(Ok(false), |expr| expr.eval(levels));
        Ok((on(&self.clear)?, on(&self.preset)?))
    }

    /// With both asserted `clear_preset_var1` decides, and N forces nothing, so either value can sit in
    /// the cell.
    pub fn forced(&self, levels: Levels) -> Result<Option<bool>, String> {
        match self.asserted(levels)? {
            (false, false) => Ok(None),
            (true, false) => Ok(Some(false)),
            (false, true) => Ok(Some(true)),
            (true, true) => match self.var1 {
                Some(Both::Low) => Ok(Some(false)),
                Some(Both::High) => Ok(Some(true)),
                Some(Both::Unchanged) => Ok(None),
                other => Err(format!(
                    "clear and preset together give clear_preset_var1 {}, which is not characterised",
                    other.map_or("(none)".to_string(), |both| both.letter().to_string())
                )),
            },
        }
    }

    /// next value with `held` stored
    pub fn captures(&self, levels: Levels, held: bool) -> Result<bool, String> {
        self.data.eval(&|name: &str| levels(name).or_else(|| self.stored_variable(name, held)))
    }

    /// A flop holds either value between edges, while an open latch holds only what data_in gives.
    pub fn holds(&self, levels: Levels, value: bool) -> Result<bool, String> {
        if let Some(forced) = self.forced(levels)? {
            return Ok(forced == value);
        }
        if self.asserted(levels)? == (true, true) || !self.is_latch() || !self.triggered(levels)? {
            return Ok(true);
        }
        Ok(self.captures(levels, value)? == value)
    }

    pub fn why_not(&self, levels: Levels, value: bool) -> Result<Option<String>, String> {
        if self.holds(levels, value)? {
            return Ok(None);
        }
        let clear = self.clear_text.as_deref().unwrap_or_default();
        let preset = self.preset_text.as_deref().unwrap_or_default();
        Ok(Some(match self.asserted(levels)? {
            (true, true) => format!("clear (`{clear}`) and preset (`{preset}`) are both asserted"),
            (true, false) => format!("clear (`{clear}`) is asserted and forces the stored value low"),
            (false, true) => format!("preset (`{preset}`) is asserted and forces the stored value high"),
            (false, false) => format!(
                "the latch is transparent (`{}` asserted) and holds `{}`",
                self.trigger_text, self.data_text
            ),
        }))
    }

    /// Not complements where clear and preset are both asserted and `clear_preset_var2` says so (L and L
    /// leaves both low).
    pub fn variable_levels(&self, levels: Levels, stored: bool) -> Result<(bool, bool), String> {
        if self.asserted(levels)? != (true, true) {
            return Ok((stored, !stored));
        }
        let inverted = match (self.var1, self.var2) {
            (_, None) | (Some(Both::Unchanged), Some(Both::Unchanged)) => !stored,
            (_, Some(Both::Low)) => false,
            (_, Some(Both::High)) => true,
            (_, Some(other)) => {
                return Err(format!(
                    "clear and preset together give clear_preset_var2 {}, which is not characterised",
                    other.letter()
                ))
            }
        };
        Ok((stored, inverted))
    }

    pub fn variable(&self, name: &str, levels: Levels, stored: bool) -> Result<Option<bool>, String> {
        if name != self.variables.0 && name != self.variables.1 {
            return Ok(None);
        }
        let (high, inverted) = self.variable_levels(levels, stored)?;
        Ok(Some(if name == self.variables.0 { high } else { inverted }))
    }

    pub fn is_variable(&self, name: &str) -> bool {
        name == self.variables.0 || name == self.variables.1
    }

    // The data expression reads the variables as complements, since it gives the next value once clear
    // and preset are released.
    fn stored_variable(&self, name: &str, held: bool) -> Option<bool> {
        if name == self.variables.0 {
            Some(held)
        } else if name == self.variables.1 {
            Some(!held)
        } else {
            None
        }
    }
}

fn group_name(kind: Kind) -> &'static str {
    match kind {
        Kind::Flop => "ff",
        Kind::Latch => "latch",
    }
}

fn names(kind: Kind) -> (&'static str, &'static str) {
    match kind {
        Kind::Flop => ("clocked_on", "next_state"),
        Kind::Latch => ("enable", "data_in"),
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    fn flop(clear: Option<&str>, preset: Option<&str>, var1: Option<&str>, var2: Option<&str>) -> FfView {
        FfView {
            outputs: ("IQ".into(), "IQ_N".into()),
            clocked_on: Some("CLK".into()),
            next_state: Some("D".into()),
            clear: clear.map(String::from),
            preset: preset.map(String::from),
            clear_preset_var1: var1.map(String::from),
            clear_preset_var2: var2.map(String::from),
        }
    }

    fn latch(clear: Option<&str>) -> LatchView {
        LatchView {
            outputs: ("IQ".into(), "IQ_N".into()),
            enable: Some("GATE".into()),
            data_in: Some("D".into()),
            clear: clear.map(String::from),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        }
    }

    fn at(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn holds(model: &Sequential, pairs: &[(&str, bool)], value: bool) -> Result<bool, String> {
        let levels = at(pairs);
        model.holds(&|name: &str| levels.get(name).copied(), value)
    }

    fn variables(model: &Sequential, pairs: &[(&str, bool)], stored: bool) -> Result<(bool, bool), String> {
        let levels = at(pairs);
        model.variable_levels(&|name: &str| levels.get(name).copied(), stored)
    }

    #[test]
    fn flop_with_clear_holds_only_low_while_cleared() {
        let model = Sequential::from_ff(&flop(Some("!RESET_B"), None, None, None)).unwrap();
        assert_eq!(model.trigger_pin().unwrap(), ("CLK".to_string(), true));
        assert!(holds(&model, &[("RESET_B", false), ("CLK", true), ("D", true)], false).unwrap());
        assert!(!holds(&model, &[("RESET_B", false), ("CLK", true), ("D", true)], true).unwrap());

        // released flop holds either
        for value in [false, true] {
            assert!(holds(&model, &[("RESET_B", true), ("CLK", true), ("D", !value)], value).unwrap());
        }
        let levels = at(&[("RESET_B", false)]);
        let why = model.why_not(&|name: &str| levels.get(name).copied(), true).unwrap().unwrap();
        assert_eq!(why, "clear (`!RESET_B`) is asserted and forces the stored value low");
    }

    #[test]
    fn flop_with_preset_holds_only_high_while_preset() {
        let model = Sequential::from_ff(&flop(None, Some("!SET_B"), None, None)).unwrap();
        assert!(holds(&model, &[("SET_B", false)], true).unwrap());
        assert!(!holds(&model, &[("SET_B", false)], false).unwrap());
        assert!(holds(&model, &[("SET_B", true)], false).unwrap());
        assert_eq!(variables(&model, &[("SET_B", false)], true).unwrap(), (true, false));
    }

    #[test]
    fn clear_and_preset_together_follow_their_variables() {
        let both = [("RESET_B", false), ("SET_B", false)];
        let model = |var1: Option<&str>, var2: Option<&str>| {
            Sequential::from_ff(&flop(Some("!RESET_B"), Some("!SET_B"), var1, var2)).unwrap()
        };

        // var1 decides, N either
        assert_eq!((holds(&model(Some("L"), None), &both, false), holds(&model(Some("L"), None), &both, true)), (Ok(true), Ok(false)));
        assert_eq!((holds(&model(Some("H"), None), &both, false), holds(&model(Some("H"), None), &both, true)), (Ok(false), Ok(true)));
        assert_eq!((holds(&model(Some("N"), None), &both, false), holds(&model(Some("N"), None), &both, true)), (Ok(true), Ok(true)));
        for var1 in [Some("T"), Some("X"), None] {
            let error = holds(&model(var1, None), &both, false).unwrap_err();
            assert!(error.contains("clear_preset_var1"), "{error}");
        }

        // var2 need not complement
        assert_eq!(variables(&model(Some("L"), Some("H")), &both, false).unwrap(), (false, true));
        assert_eq!(variables(&model(Some("L"), Some("L")), &both, false).unwrap(), (false, false));
        assert_eq!(variables(&model(Some("H"), Some("H")), &both, true).unwrap(), (true, true));
        assert_eq!(variables(&model(Some("H"), None), &both, true).unwrap(), (true, false));
        assert_eq!(variables(&model(Some("N"), Some("N")), &both, true).unwrap(), (true, false));
        for var2 in ["N", "T", "X"] {
            let error = variables(&model(Some("L"), Some(var2)), &both, false).unwrap_err();
            assert!(error.contains("clear_preset_var2"), "{error}");
        }

        // one asserted alone
        assert_eq!(variables(&model(Some("L"), Some("L")), &[("RESET_B", false), ("SET_B", true)], false).unwrap(), (false, true));

        let error = Sequential::from_ff(&flop(Some("!RESET_B"), Some("!SET_B"), Some("Q"), None)).unwrap_err();
        assert_eq!(error, "clear_preset_var1 `Q` is not L, H, N, T or X");
    }

    #[test]
    fn open_latch_holds_what_data_in_gives() {
        let model = Sequential::from_latch(&latch(None)).unwrap();
        assert!(model.is_latch());
        assert!(holds(&model, &[("GATE", true), ("D", true)], true).unwrap());
        assert!(!holds(&model, &[("GATE", true), ("D", true)], false).unwrap());
        assert!(!holds(&model, &[("GATE", true), ("D", false)], true).unwrap());
        assert!(holds(&model, &[("GATE", false), ("D", true)], false).unwrap());
        let levels = at(&[("GATE", true), ("D", false)]);
        let why = model.why_not(&|name: &str| levels.get(name).copied(), true).unwrap().unwrap();
        assert_eq!(why, "the latch is transparent (`GATE` asserted) and holds `D`");
    }

    #[test]
    fn latch_clear_wins_over_the_open_latch() {
        let model = Sequential::from_latch(&latch(Some("!RESET_B"))).unwrap();
        assert!(holds(&model, &[("RESET_B", false), ("GATE", true), ("D", true)], false).unwrap());
        assert!(!holds(&model, &[("RESET_B", false), ("GATE", true), ("D", true)], true).unwrap());
        assert!(holds(&model, &[("RESET_B", true), ("GATE", true), ("D", true)], true).unwrap());
    }

    #[test]
    fn missing_trigger_or_data_fails() {
        let mut ff = flop(None, None, None, None);
        ff.clocked_on = None;
        assert_eq!(Sequential::from_ff(&ff).unwrap_err(), "ff group has no clocked_on");
        let mut ff = flop(None, None, None, None);
        ff.next_state = None;
        assert_eq!(Sequential::from_ff(&ff).unwrap_err(), "ff group has no next_state");
        let mut open = latch(None);
        open.enable = None;
        assert_eq!(Sequential::from_latch(&open).unwrap_err(), "latch group has no enable");
        let mut open = latch(None);
        open.data_in = None;
        assert_eq!(Sequential::from_latch(&open).unwrap_err(), "latch group has no data_in");
    }

    #[test]
    fn garbled_expression_fails() {
        let mut ff = flop(None, None, None, None);
        ff.next_state = Some("D&(".into());
        assert!(Sequential::from_ff(&ff).unwrap_err().starts_with("next_state: "));
        let ff = flop(Some("!(RESET_B"), None, None, None);
        assert!(Sequential::from_ff(&ff).unwrap_err().starts_with("clear: "));
        let mut open = latch(None);
        open.enable = Some("GATE|".into());
        assert!(Sequential::from_latch(&open).unwrap_err().starts_with("enable: "));
    }

    #[test]
    fn trigger_must_be_one_pin() {
        let mut ff = flop(None, None, None, None);
        ff.clocked_on = Some("!CLK_N".into());
        assert_eq!(Sequential::from_ff(&ff).unwrap().trigger_pin().unwrap(), ("CLK_N".to_string(), false));
        ff.clocked_on = Some("CLK&GATE".into());
        assert_eq!(Sequential::from_ff(&ff).unwrap().trigger_pin().unwrap_err(), "clocked_on `CLK&GATE` is not a single pin");
    }

    #[test]
    fn a_cell_with_both_groups_fails() {
        let mut cell = CellView {
            name: "both".into(),
            area: None,
            pg_pins: Vec::new(),
            pins: Vec::new(),
            ff: Some(flop(None, None, None, None)),
            latch: Some(latch(None)),
            statetable: false,
            leakage: Vec::new(),
            cell_leakage_power: None,
            steering: Vec::new(),
            line: 1,
        };
        assert_eq!(Sequential::from_cell(&cell).unwrap_err(), "both: both an ff and a latch group");
        cell.latch = None;
        assert_eq!(Sequential::from_cell(&cell).unwrap().unwrap().group(), "ff");
        cell.ff = None;
        assert!(Sequential::from_cell(&cell).unwrap().is_none());
    }
}
