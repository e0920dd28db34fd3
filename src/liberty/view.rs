// Typed views of a Liberty library

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::expr::parse_expr;
use super::parse::{read_file, AttrValue, Attribute, Group, LibertyError};

/// written back as shipped
pub const STEERING: &[&str] = &[
    "dont_use",
    "dont_touch",
    "dont_fault",
    "is_decap_cell",
    "is_filler_cell",
    "is_tap_cell",
    "is_macro_cell",
    "is_memory_cell",
    "is_pad",
    "is_clock_cell",
    "is_clock_isolation_cell",
    "is_isolation_cell",
    "is_level_shifter",
    "level_shifter_type",
    "antenna_diode_type",
    "switch_cell_type",
    "retention_cell",
    "always_on",
];

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub name: String,
    pub leakage_power_unit: PowerUnit,
    pub capacitive_load_unit: CapUnit,
    pub time_unit: Option<String>,
    pub voltage_unit: Option<String>,
    pub current_unit: Option<String>,
    pub pulling_resistance_unit: Option<String>,
    pub voltage_map: Vec<(String, f64)>,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: Option<String>,
    pub nom_voltage: Option<f64>,
    pub nom_temperature: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PowerUnit {
    pub text: String,
    pub watts: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CapUnit {
    pub text: String,
    pub farads: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: Option<f64>,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellView {
    pub name: String,
    pub area: Option<f64>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<PinView>,
    pub ff: Option<FfView>,
    #[serde(default)]
    pub latch: Option<LatchView>,
    #[serde(default)]
    pub statetable: bool,
    pub leakage: Vec<LeakageView>,
    pub cell_leakage_power: Option<f64>,
    /// in file order, as written
    #[serde(default)]
    pub steering: Vec<(String, String)>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinView {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub clock: bool,
    /// `bus_hold` on holder pins
    #[serde(default)]
    pub driver_type: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FfView {
    pub outputs: (String, String),
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LatchView {
    pub outputs: (String, String),
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

// kit's group for the writer
impl From<&FfView> for super::model::Ff {
    fn from(ff: &FfView) -> Self {
        super::model::Ff {
            variables: ff.outputs.clone(),
            clocked_on: ff.clocked_on.clone(),
            next_state: ff.next_state.clone(),
            clear: ff.clear.clone(),
            preset: ff.preset.clone(),
            clear_preset_var1: ff.clear_preset_var1.clone(),
            clear_preset_var2: ff.clear_preset_var2.clone(),
        }
    }
}

impl From<&LatchView> for super::model::Latch {
    fn from(latch: &LatchView) -> Self {
        super::model::Latch {
            variables: latch.outputs.clone(),
            enable: latch.enable.clone(),
            data_in: latch.data_in.clone(),
            clear: latch.clear.clone(),
            preset: latch.preset.clone(),
            clear_preset_var1: latch.clear_preset_var1.clone(),
            clear_preset_var2: latch.clear_preset_var2.clone(),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageView {
    pub when: Option<String>,
    pub value: f64,
    pub related_pg_pin: Option<String>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub file: PathBuf,
    pub header: Header,
    pub cells: Vec<CellView>,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library, LibertyError> {
        let group = read_file(path)?;
        Library::from_group(&group, path)
    }

    pub fn from_group(group: &Group, file: &Path) -> Result<Library, LibertyError> {
        let reader = Reader { file };
        if group.kind != "library" {
            return Err(LibertyError::NotLibrary {
                file: file.to_path_buf(),
                line: group.line,
                kind: group.kind.clone(),
            });
        }
        let header = reader.header(group)?;
        let cells = group
            .groups_of("cell")
            .map(|cell| reader.cell(cell, group))
            .collect::<Result<Vec<_>, _>>()?;
        Ok(Library {
            file: file.to_path_buf(),
            header,
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Option<&CellView> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

impl CellView {
    /// None where it can
    pub fn not_characterised(&self) -> Option<&'static str> {
        if self.statetable {
            Some("state tables (the clock gates) are not characterised yet")
        } else {
            None
        }
    }

    /// the one pin, `inout` with `driver_type : bus_hold`
    pub fn bus_hold_pin(&self) -> Option<&PinView> {
        match self.pins.as_slice() {
            [pin] if pin.is_bus_hold() && self.ff.is_none() && self.latch.is_none() => Some(pin),
            _ => None,
        }
    }

    pub fn pin(&self, name: &str) -> Option<&PinView> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn pg_pin(&self, name: &str) -> Option<&PgPin> {
        self.pg_pins.iter().find(|pin| pin.name == name)
    }
}

impl PinView {
    pub fn is_bus_hold(&self) -> bool {
        self.direction == "inout" && self.driver_type.as_deref() == Some("bus_hold")
    }
}

impl PowerUnit {
    /// `1nW`, `10uW`, `100pW`
    pub fn parse(text: &str) -> Option<PowerUnit> {
        let (scale, unit) = split_unit(text)?;
        let prefix = unit.strip_suffix('W').or_else(|| unit.strip_suffix('w'))?;
        let watts = apply_prefix(scale, prefix)?;
        Some(PowerUnit {
            text: text.to_string(),
            watts,
        })
    }
}

impl CapUnit {
    /// `capacitive_load_unit (1,pf)`
    pub fn parse(scale_text: &str, unit: &str) -> Option<CapUnit> {
        let scale = parse_number(scale_text)?;
        if scale <= 0.0 {
            return None;
        }
        let unit = unit.trim();
        let prefix = unit.strip_suffix('f').or_else(|| unit.strip_suffix('F'))?;
        let prefix = match prefix {
            "M" => "m",
            "U" => "u",
            "N" => "n",
            "P" => "p",
            "F" => "f",
            other => other,
        };
        let farads = apply_prefix(scale, prefix)?;
        Some(CapUnit {
            text: format!("{},{unit}", scale_text.trim()),
            farads,
        })
    }
}

fn split_unit(text: &str) -> Option<(f64, &str)> {
    let text = text.trim();
    let split = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '+' || c == '-'))
        .unwrap_or(text.len());
    let scale = parse_number(&text[..split])?;
    if scale <= 0.0 {
        return None;
    }
    Some((scale, text[split..].trim_start()))
}

/// Dividing by the exact power of ten keeps `10uW` equal to the literal 1e-5, where multiplying by 1e-6
/// would not.
fn apply_prefix(value: f64, prefix: &str) -> Option<f64> {
    let exponent: i32 = match prefix {
        "" => 0,
        "k" | "K" => 3,
        "m" => -3,
        "u" => -6,
        "n" => -9,
        "p" => -12,
        "f" => -15,
        "a" => -18,
        _ => return None,
    };
    let power = 10f64.powi(exponent.abs());
    Some(if exponent < 0 {
        value / power
    } else {
        value * power
    })
}

/// `inf` and `nan`, which Rust accepts, are refused.
pub fn parse_number(text: &str) -> Option<f64> {
    let text = text.trim();
    let looks_numeric = !text.is_empty()
        && text
            .chars()
            .all(|c| c.is_ascii_digit() || matches!(c, '.' | '+' | '-' | 'e' | 'E'));
    if !looks_numeric {
        return None;
    }
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn header(&self, library: &Group) -> Result<Header, LibertyError> {
        let name = self.group_name(library)?;

        // unit attributes
        let leakage_power_unit = {
            let attribute = self.required(library, "leakage_power_unit")?;
            let text = self.simple_text(attribute)?;
            PowerUnit::parse(text).ok_or_else(|| self.unknown_unit(attribute, text))?
        };
        let capacitive_load_unit = {
            let attribute = self.required(library, "capacitive_load_unit")?;
            match &attribute.value {
                AttrValue::Complex(items) if items.len() == 2 => {
                    CapUnit::parse(&items[0], &items[1])
                        .ok_or_else(|| self.unknown_unit(attribute, &items.join(",")))?
                }
                _ => {
                    return Err(self.bad_value(
                        attribute.line,
                        "`capacitive_load_unit` must be written as (scale, unit)".to_string(),
                    ))
                }
            }
        };

        // supplies and corners
        let voltage_map = library
            .attributes
            .iter()
            .filter(|attribute| attribute.name == "voltage_map")
            .map(|attribute| match &attribute.value {
                AttrValue::Complex(items) if items.len() == 2 => {
                    Ok((items[0].clone(), self.number_text(attribute, &items[1])?))
                }
                _ => Err(self.bad_value(
                    attribute.line,
                    "`voltage_map` must be written as (name, voltage)".to_string(),
                )),
            })
            .collect::<Result<Vec<_>, _>>()?;
        let operating_conditions = library
            .groups_of("operating_conditions")
            .map(|group| {
                Ok(OperatingConditions {
                    name: self.group_name(group)?,
                    process: self.optional_number(group, "process")?,
                    temperature: self.required_number(group, "temperature")?,
                    voltage: self.required_number(group, "voltage")?,
                })
            })
            .collect::<Result<Vec<_>, LibertyError>>()?;

        Ok(Header {
            name,
            leakage_power_unit,
            capacitive_load_unit,
            time_unit: self.optional_text(library, "time_unit")?,
            voltage_unit: self.optional_text(library, "voltage_unit")?,
            current_unit: self.optional_text(library, "current_unit")?,
            pulling_resistance_unit: self.optional_text(library, "pulling_resistance_unit")?,
            voltage_map,
            operating_conditions,
            default_operating_conditions: self
                .optional_text(library, "default_operating_conditions")?,
            nom_voltage: self.optional_number(library, "nom_voltage")?,
            nom_temperature: self.optional_number(library, "nom_temperature")?,
        })
    }

    fn cell(&self, cell: &Group, library: &Group) -> Result<CellView, LibertyError> {
        let name = self.group_name(cell)?;
        let pg_pins = cell
            .groups_of("pg_pin")
            .map(|group| {
                Ok(PgPin {
                    name: self.group_name(group)?,
                    pg_type: self.required_text(group, "pg_type")?,
                    voltage_name: self.optional_text(group, "voltage_name")?,
                })
            })
            .collect::<Result<Vec<_>, LibertyError>>()?;

        // pins, bus and bundle members
        let mut pins = Vec::new();
        for group in &cell.groups {
            match group.kind.as_str() {
                "pin" => {
                    if group.args.is_empty() {
                        return Err(self.bad_value(group.line, "`pin` group without a name".to_string()));
                    }

                    // `pin (A, B)` declares two pins
                    let attributes = self.pin_attributes(group, &format!("cell {name}"))?;
                    for pin_name in &group.args {
                        pins.push(self.pin_view(pin_name, group, &attributes, &PinAttributes::default())?);
                    }
                }
                "bus" | "bundle" => self.bus(group, &name, cell, library, &mut pins)?,
                _ => {}
            }
        }

        // storage groups
        let owner = format!("cell {name}");
        let ff = cell
            .groups_of("ff")
            .next()
            .map(|group| self.ff(group, &owner))
            .transpose()?;
        let latch = cell
            .groups_of("latch")
            .next()
            .map(|group| self.latch(group, &owner))
            .transpose()?;
        let leakage = cell
            .groups_of("leakage_power")
            .map(|group| {
                Ok(LeakageView {
                    when: self.expression(group, "when", &format!("leakage_power of cell {name}"))?,
                    value: self.required_number(group, "value")?,
                    related_pg_pin: self.optional_text(group, "related_pg_pin")?,
                    line: group.line,
                })
            })
            .collect::<Result<Vec<_>, LibertyError>>()?;

        // steering attributes
        let steering = cell
            .attributes
            .iter()
            .filter(|attribute| STEERING.contains(&attribute.name.as_str()))
            .map(|attribute| Ok((attribute.name.clone(), self.simple_text(attribute)?.to_string())))
            .collect::<Result<Vec<_>, LibertyError>>()?;

        Ok(CellView {
            name,
            area: self.optional_number(cell, "area")?,
            pg_pins,
            pins,
            ff,
            latch,
            statetable: cell.groups_of("statetable").next().is_some(),
            leakage,
            cell_leakage_power: self.optional_number(cell, "cell_leakage_power")?,
            steering,
            line: cell.line,
        })
    }

    /// absent where not written
    fn pin_attributes(&self, group: &Group, owner: &str) -> Result<PinAttributes, LibertyError> {
        let owner = match group.name() {
            Some(name) => format!("{} {name} of {owner}", group.kind),
            None => format!("{} of {owner}", group.kind),
        };
        let clock = match group.attr("clock") {
            None => None,
            Some(attribute) => match self.simple_text(attribute)? {
                "true" => Some(true),
                "false" => Some(false),
                other => {
                    return Err(self.bad_value(
                        attribute.line,
                        format!("`clock` must be true or false, found `{other}`"),
                    ))
                }
            },
        };
        Ok(PinAttributes {
            direction: self.optional_text(group, "direction")?,
            function: self.expression(group, "function", &owner)?,
            three_state: self.expression(group, "three_state", &owner)?,
            capacitance: self.optional_number(group, "capacitance")?,
            driver_type: self.optional_text(group, "driver_type")?,
            clock,
        })
    }

    /// own attributes, then the group's
    fn pin_view(
        &self,
        name: &str,
        group: &Group,
        own: &PinAttributes,
        outer: &PinAttributes,
    ) -> Result<PinView, LibertyError> {
        let direction = own
            .direction
            .clone()
            .or_else(|| outer.direction.clone())
            .ok_or_else(|| LibertyError::MissingAttribute {
                file: self.file.to_path_buf(),
                line: group.line,
                group: format!("pin `{name}`"),
                attribute: "direction".to_string(),
            })?;
        Ok(PinView {
            name: name.to_string(),
            direction,
            function: own.function.clone().or_else(|| outer.function.clone()),
            three_state: own.three_state.clone().or_else(|| outer.three_state.clone()),
            capacitance: own.capacitance.or(outer.capacitance),
            clock: own.clock.or(outer.clock).unwrap_or(false),
            driver_type: own.driver_type.clone().or_else(|| outer.driver_type.clone()),
            line: group.line,
        })
    }

    /// Each bit or member takes the group's attributes unless a `pin` group inside writes its own.
    fn bus(
        &self,
        group: &Group,
        cell_name: &str,
        cell: &Group,
        library: &Group,
        pins: &mut Vec<PinView>,
    ) -> Result<(), LibertyError> {
        let bus_name = self.group_name(group)?;
        let outer = self.pin_attributes(group, &format!("cell {cell_name}"))?;

        // bus bits or bundle members
        let mut members: Vec<(String, Option<&Group>)> = if group.kind == "bus" {
            let attribute = self.required(group, "bus_type")?;
            let type_name = self.simple_text(attribute)?;
            let bus_type = cell
                .groups_of("type")
                .chain(library.groups_of("type"))
                .find(|candidate| candidate.name() == Some(type_name))
                .ok_or_else(|| {
                    self.bad_value(attribute.line, format!("bus_type `{type_name}` names no `type` group"))
                })?;
            let from = self.bit_index(bus_type, "bit_from")?;
            let to = self.bit_index(bus_type, "bit_to")?;
            bit_range(from, to).map(|bit| (format!("{bus_name}[{bit}]"), None)).collect()
        } else {
            let attribute = self.required(group, "members")?;
            let names = attribute.value.as_complex().ok_or_else(|| {
                self.bad_value(attribute.line, "`members` must be written as (name, ...)".to_string())
            })?;
            names.iter().map(|name| (name.clone(), None)).collect()
        };

        for pin in group.groups_of("pin") {
            if pin.args.is_empty() {
                return Err(self.bad_value(pin.line, "`pin` group without a name".to_string()));
            }
            for written in &pin.args {
                for name in self.bit_names(written, pin.line)? {
                    match members.iter_mut().find(|(member, _)| *member == name) {
                        Some(member) => member.1 = Some(pin),
                        None => members.push((name, Some(pin))),
                    }
                }
            }
        }

        let owner = format!("{} {bus_name} of cell {cell_name}", group.kind);
        for (name, pin) in members {
            let view = match pin {
                Some(pin) => {
                    let own = self.pin_attributes(pin, &owner)?;
                    self.pin_view(&name, pin, &own, &outer)?
                }
                None => self.pin_view(&name, group, &PinAttributes::default(), &outer)?,
            };
            pins.push(view);
        }
        Ok(())
    }

    fn bit_index(&self, group: &Group, name: &str) -> Result<i64, LibertyError> {
        let value = self.required_number(group, name)?;
        if value.fract() != 0.0 || value.abs() > 1e6 {
            let line = group.attr(name).map_or(group.line, |attribute| attribute.line);
            return Err(self.bad_value(line, format!("`{name}` must be a whole number, found {value}")));
        }
        Ok(value as i64)
    }

    /// `D[7:0]` is eight bits, `D[3]` and `D` one each
    fn bit_names(&self, written: &str, line: usize) -> Result<Vec<String>, LibertyError> {
        let Some((base, index)) = written.strip_suffix(']').and_then(|rest| rest.split_once('[')) else {
            return Ok(vec![written.to_string()]);
        };
        let Some((first, last)) = index.split_once(':') else {
            return Ok(vec![written.to_string()]);
        };
        let bound = |text: &str| {
            text.trim()
                .parse::<i64>()
                .map_err(|_| self.bad_value(line, format!("pin `{written}` has a bit range that is not two numbers")))
        };
        let (first, last) = (bound(first)?, bound(last)?);
        if (first - last).abs() > 1_000_000 {
            return Err(self.bad_value(line, format!("pin `{written}` spans too many bits")));
        }
        Ok(bit_range(first, last).map(|bit| format!("{base}[{bit}]")).collect())
    }

    /// stored and inverted variables
    fn variables(&self, group: &Group) -> Result<(String, String), LibertyError> {
        match group.args.as_slice() {
            [stored, inverted] => Ok((stored.clone(), inverted.clone())),
            args => Err(self.bad_value(
                group.line,
                format!("`{}` names {} variables, expected 2", group.kind, args.len()),
            )),
        }
    }

    fn ff(&self, group: &Group, owner: &str) -> Result<FfView, LibertyError> {
        let owner = format!("ff of {owner}");
        Ok(FfView {
            outputs: self.variables(group)?,
            clocked_on: self.expression(group, "clocked_on", &owner)?,
            next_state: self.expression(group, "next_state", &owner)?,
            clear: self.expression(group, "clear", &owner)?,
            preset: self.expression(group, "preset", &owner)?,
            clear_preset_var1: self.optional_text(group, "clear_preset_var1")?,
            clear_preset_var2: self.optional_text(group, "clear_preset_var2")?,
        })
    }

    fn latch(&self, group: &Group, owner: &str) -> Result<LatchView, LibertyError> {
        let owner = format!("latch of {owner}");
        Ok(LatchView {
            outputs: self.variables(group)?,
            enable: self.expression(group, "enable", &owner)?,
            data_in: self.expression(group, "data_in", &owner)?,
            clear: self.expression(group, "clear", &owner)?,
            preset: self.expression(group, "preset", &owner)?,
            clear_preset_var1: self.optional_text(group, "clear_preset_var1")?,
            clear_preset_var2: self.optional_text(group, "clear_preset_var2")?,
        })
    }

    // attribute access

    fn group_name(&self, group: &Group) -> Result<String, LibertyError> {
        match group.name() {
            Some(name) if !name.is_empty() => Ok(name.to_string()),
            _ => Err(self.bad_value(group.line, format!("`{}` group without a name", group.kind))),
        }
    }

    fn required<'g>(&self, group: &'g Group, name: &str) -> Result<&'g Attribute, LibertyError> {
        group
            .attr(name)
            .ok_or_else(|| LibertyError::MissingAttribute {
                file: self.file.to_path_buf(),
                line: group.line,
                group: describe(group),
                attribute: name.to_string(),
            })
    }

    fn simple_text<'g>(&self, attribute: &'g Attribute) -> Result<&'g str, LibertyError> {
        attribute.value.as_simple().ok_or_else(|| {
            self.bad_value(
                attribute.line,
                format!(
                    "`{}` must be a simple attribute (`name : value;`)",
                    attribute.name
                ),
            )
        })
    }

    fn optional_text(&self, group: &Group, name: &str) -> Result<Option<String>, LibertyError> {
        group
            .attr(name)
            .map(|attribute| self.simple_text(attribute).map(str::to_string))
            .transpose()
    }

    /// kept as written if valid
    fn expression(&self, group: &Group, name: &str, owner: &str) -> Result<Option<String>, LibertyError> {
        let Some(attribute) = group.attr(name) else {
            return Ok(None);
        };
        let text = self.simple_text(attribute)?;
        parse_expr(text).map_err(|err| LibertyError::BadExpression {
            file: self.file.to_path_buf(),
            line: attribute.line,
            attribute: name.to_string(),
            owner: owner.to_string(),
            message: err.to_string(),
        })?;
        Ok(Some(text.to_string()))
    }

    fn required_text(&self, group: &Group, name: &str) -> Result<String, LibertyError> {
        let attribute = self.required(group, name)?;
        self.simple_text(attribute).map(str::to_string)
    }

    fn number_text(&self, attribute: &Attribute, text: &str) -> Result<f64, LibertyError> {
        parse_number(text).ok_or_else(|| LibertyError::BadNumber {
            file: self.file.to_path_buf(),
            line: attribute.line,
            attribute: attribute.name.clone(),
            text: text.to_string(),
        })
    }

    fn optional_number(&self, group: &Group, name: &str) -> Result<Option<f64>, LibertyError> {
        group
            .attr(name)
            .map(|attribute| {
                let text = self.simple_text(attribute)?;
                self.number_text(attribute, text)
            })
            .transpose()
    }

    fn required_number(&self, group: &Group, name: &str) -> Result<f64, LibertyError> {
        let attribute = self.required(group, name)?;
        let text = self.simple_text(attribute)?;
        self.number_text(attribute, text)
    }

    fn unknown_unit(&self, attribute: &Attribute, text: &str) -> LibertyError {
        LibertyError::UnknownUnit {
            file: self.file.to_path_buf(),
            line: attribute.line,
            attribute: attribute.name.clone(),
            text: text.to_string(),
        }
    }

    fn bad_value(&self, line: usize, message: String) -> LibertyError {
        LibertyError::BadValue {
            file: self.file.to_path_buf(),
            line,
            message,
        }
    }
}

#[derive(Default)]
struct PinAttributes {
    direction: Option<String>,
    function: Option<String>,
    three_state: Option<String>,
    capacitance: Option<f64>,
    driver_type: Option<String>,
    clock: Option<bool>,
}

/// in the order written
fn bit_range(first: i64, last: i64) -> Box<dyn Iterator<Item = i64>> {
    if first <= last {
        Box::new(first..=last)
    } else {
        Box::new((last..=first).rev())
    }
}

fn describe(group: &Group) -> String {
    match group.name() {
        Some(name) => format!("{} `{name}`", group.kind),
        None => format!("group `{}`", group.kind),
    }
}
