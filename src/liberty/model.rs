// Library as acleak writes it

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    /// `/* */` above the library
    pub comment: Option<String>,
    pub time_unit: Option<String>,
    pub voltage_unit: Option<String>,
    pub current_unit: Option<String>,
    pub pulling_resistance_unit: Option<String>,
    pub leakage_power_unit: String,
    /// as in `capacitive_load_unit (1, pf)`
    pub capacitive_load_unit: (f64, String),
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    pub default_operating_conditions: String,
    pub voltage_map: Vec<(String, f64)>,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    /// `dont_use` and kin, as shipped
    pub steering: Vec<(String, String)>,
    pub cell_leakage_power: f64,
    pub pg_pins: Vec<PgPin>,
    pub leakage_power: Vec<LeakagePower>,
    pub pins: Vec<Pin>,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
}

/// attributes as shipped
#[derive(Debug, Clone, PartialEq)]
pub struct Ff {
    pub variables: (String, String),
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

/// attributes as shipped
#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    pub variables: (String, String),
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

impl PgType {
    pub fn as_str(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: PgType,
    pub voltage_name: String,
    pub physical_connection: Option<String>,
}

/// A group without `when` is the only state of a cell that has no input.
#[derive(Debug, Clone, PartialEq)]
pub struct LeakagePower {
    pub when: Option<String>,
    pub value: f64,
    pub related_pg_pin: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

impl Direction {
    pub fn as_str(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
            Direction::Internal => "internal",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: Option<bool>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    /// `bus_hold` on holder pins
    pub driver_type: Option<String>,
    pub capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
}

impl Pin {
    pub fn new(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.to_string(),
            direction,
            clock: None,
            function: None,
            three_state: None,
            driver_type: None,
            capacitance: None,
            related_power_pin: None,
            related_ground_pin: None,
        }
    }
}
