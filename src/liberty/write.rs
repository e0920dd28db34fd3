use std::fmt::Write as _;

use super::model::{Cell, Ff, Latch, LeakagePower, Library, OperatingConditions, PgPin, Pin};

pub fn library(library: &Library) -> String {
    let mut out = String::new();
    if let Some(comment) = &library.comment {
        let _ = writeln!(out, "/* {comment} */");
    }
    let _ = writeln!(out, "library ({}) {{", library.name);
    let _ = writeln!(out, "  delay_model : table_lookup;");

    // unit attributes
    for (key, value) in [
        ("time_unit", &library.time_unit),
        ("voltage_unit", &library.voltage_unit),
        ("current_unit", &library.current_unit),
        ("pulling_resistance_unit", &library.pulling_resistance_unit),
    ] {
        if let Some(value) = value {
            let _ = writeln!(out, "  {key} : \"{value}\";");
        }
    }
    let _ = writeln!(out, "  leakage_power_unit : \"{}\";", library.leakage_power_unit);
    let (scale, unit) = &library.capacitive_load_unit;
    let _ = writeln!(out, "  capacitive_load_unit ({}, {unit});", number(*scale));

    // nominal corner
    let _ = writeln!(out, "  nom_process : {};", number(library.nom_process));
    let _ = writeln!(out, "  nom_temperature : {};", number(library.nom_temperature));
    let _ = writeln!(out, "  nom_voltage : {};", number(library.nom_voltage));
    operating_conditions(&mut out, &library.operating_conditions);
    let _ = writeln!(out, "  default_operating_conditions : {};", library.default_operating_conditions);
    for (rail, voltage) in &library.voltage_map {
        let _ = writeln!(out, "  voltage_map ({rail}, {});", number(*voltage));
    }

    for each in &library.cells {
        cell(&mut out, each);
    }
    let _ = writeln!(out, "}}");
    out
}

fn operating_conditions(out: &mut String, conditions: &OperatingConditions) {
    let _ = writeln!(out, "  operating_conditions ({}) {{", conditions.name);
    let _ = writeln!(out, "    process : {};", number(conditions.process));
    let _ = writeln!(out, "    temperature : {};", number(conditions.temperature));
    let _ = writeln!(out, "    voltage : {};", number(conditions.voltage));
    let _ = writeln!(out, "  }}");
}

fn cell(out: &mut String, cell: &Cell) {
    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    let _ = writeln!(out, "    area : {};", number(cell.area));
    let _ = writeln!(out, "    cell_leakage_power : {};", number(cell.cell_leakage_power));
    for each in &cell.pg_pins {
        pg_pin(out, each);
    }
    for each in &cell.leakage_power {
        leakage_power(out, each);
    }
    for each in &cell.pins {
        pin(out, each);
    }
    if let Some(group) = &cell.ff {
        ff(out, group);
    }
    if let Some(group) = &cell.latch {
        latch(out, group);
    }

    // dont_use and kin, as shipped
    for (name, value) in &cell.steering {
        if value.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            let _ = writeln!(out, "    {name} : {value};");
        } else {
            let _ = writeln!(out, "    {name} : \"{value}\";");
        }
    }
    let _ = writeln!(out, "  }}");
}

fn pg_pin(out: &mut String, pg_pin: &PgPin) {
    let _ = writeln!(out, "    pg_pin ({}) {{", pg_pin.name);
    let _ = writeln!(out, "      pg_type : {};", pg_pin.pg_type.as_str());
    let _ = writeln!(out, "      voltage_name : {};", pg_pin.voltage_name);
    if let Some(connection) = &pg_pin.physical_connection {
        let _ = writeln!(out, "      physical_connection : {connection};");
    }
    let _ = writeln!(out, "    }}");
}

fn leakage_power(out: &mut String, leakage: &LeakagePower) {
    let _ = writeln!(out, "    leakage_power () {{");
    if let Some(when) = &leakage.when {
        let _ = writeln!(out, "      when : \"{when}\";");
    }
    let _ = writeln!(out, "      value : {};", number(leakage.value));
    let _ = writeln!(out, "      related_pg_pin : {};", leakage.related_pg_pin);
    let _ = writeln!(out, "    }}");
}

fn ff(out: &mut String, ff: &Ff) {
    storage(
        out,
        "ff",
        &ff.variables,
        [
            ("clocked_on", &ff.clocked_on),
            ("next_state", &ff.next_state),
            ("clear", &ff.clear),
            ("preset", &ff.preset),
            ("clear_preset_var1", &ff.clear_preset_var1),
            ("clear_preset_var2", &ff.clear_preset_var2),
        ],
    );
}

fn latch(out: &mut String, latch: &Latch) {
    storage(
        out,
        "latch",
        &latch.variables,
        [
            ("enable", &latch.enable),
            ("data_in", &latch.data_in),
            ("clear", &latch.clear),
            ("preset", &latch.preset),
            ("clear_preset_var1", &latch.clear_preset_var1),
            ("clear_preset_var2", &latch.clear_preset_var2),
        ],
    );
}

fn storage(out: &mut String, kind: &str, variables: &(String, String), attributes: [(&str, &Option<String>); 6]) {
    let (stored, inverted) = variables;
    let _ = writeln!(out, "    {kind} ({stored}, {inverted}) {{");
    for (key, value) in attributes {
        if let Some(value) = value {
            let _ = writeln!(out, "      {key} : \"{value}\";");
        }
    }
    let _ = writeln!(out, "    }}");
}

fn pin(out: &mut String, pin: &Pin) {
    let _ = writeln!(out, "    pin ({}) {{", pin.name);
    let _ = writeln!(out, "      direction : {};", pin.direction.as_str());
    if let Some(clock) = pin.clock {
        let _ = writeln!(out, "      clock : {clock};");
    }
    if let Some(function) = &pin.function {
        let _ = writeln!(out, "      function : \"{function}\";");
    }
    if let Some(three_state) = &pin.three_state {
        let _ = writeln!(out, "      three_state : \"{three_state}\";");
    }
    if let Some(driver_type) = &pin.driver_type {
        let _ = writeln!(out, "      driver_type : {driver_type};");
    }
    if let Some(capacitance) = pin.capacitance {
        let _ = writeln!(out, "      capacitance : {};", number(capacitance));
    }
    if let Some(power) = &pin.related_power_pin {
        let _ = writeln!(out, "      related_power_pin : {power};");
    }
    if let Some(ground) = &pin.related_ground_pin {
        let _ = writeln!(out, "      related_ground_pin : {ground};");
    }
    let _ = writeln!(out, "    }}");
}

// Plain decimals from 1e-3 to 1e5 with six significant digits, exponent form with seven outside.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let text = format!("{value:.6e}");
    let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    if (-3..=5).contains(&exponent) {
        let digits = (5 - exponent).max(0) as usize;
        return trim_fraction(&format!("{value:.digits$}")).to_string();
    }
    format!("{}e{exponent}", trim_fraction(mantissa))
}

// Zeros are trimmed only after a decimal point, because 135020 and 100000 end in zeros of their own.
fn trim_fraction(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::number;

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(5.0048), "5.0048");
        assert_eq!(number(238.6123456), "238.612");
        assert_eq!(number(0.00023861234), "2.386123e-4");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(0.0021), "0.0021");
        assert_eq!(number(135020.0), "135020");
        assert_eq!(number(100000.0), "100000");
        assert_eq!(number(999999.6), "1000000");
    }
}
