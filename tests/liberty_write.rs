// Liberty writer, read back by acleak's own reader, by OpenSTA and by Yosys

use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::liberty::model::{Cell, Direction, LeakagePower, Library, OperatingConditions, PgPin, PgType, Pin};
use acleak::liberty::parse::parse_str;
use acleak::liberty::view;
use acleak::liberty::write;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn header(cells: Vec<Cell>) -> Library {
    Library {
        name: "acleak_test".into(),
        comment: None,
        time_unit: Some("1ns".into()),
        voltage_unit: Some("1V".into()),
        current_unit: Some("1uA".into()),
        pulling_resistance_unit: Some("1kohm".into()),
        leakage_power_unit: "1pW".into(),
        capacitive_load_unit: (1.0, "pf".into()),
        nom_process: 1.0,
        nom_temperature: 25.0,
        nom_voltage: 1.2,
        operating_conditions: OperatingConditions {
            name: "typ".into(),
            process: 1.0,
            temperature: 25.0,
            voltage: 1.2,
        },
        default_operating_conditions: "typ".into(),
        voltage_map: vec![("VDD".into(), 1.2), ("VSS".into(), 0.0)],
        cells,
    }
}

fn supplies() -> Vec<PgPin> {
    [("VDD", PgType::PrimaryPower), ("VSS", PgType::PrimaryGround)]
        .into_iter()
        .map(|(name, pg_type)| PgPin {
            name: name.into(),
            pg_type,
            voltage_name: name.into(),
            physical_connection: None,
        })
        .collect()
}

fn leakage(when: Option<&str>, value: f64) -> LeakagePower {
    LeakagePower {
        when: when.map(str::to_string),
        value,
        related_pg_pin: "VDD".into(),
    }
}

fn pin(name: &str, direction: Direction) -> Pin {
    let mut pin = Pin::new(name, direction);
    pin.related_power_pin = Some("VDD".into());
    pin.related_ground_pin = Some("VSS".into());
    pin
}

fn read_back(text: &str) -> view::Library {
    let file = Path::new("written.lib");
    let group = parse_str(text, file).unwrap_or_else(|err| panic!("{err}\n{text}"));
    view::Library::from_group(&group, file).unwrap_or_else(|err| panic!("{err}\n{text}"))
}

fn six_digits(value: f64) -> String {
    format!("{value:.5e}")
}

#[test]
fn numbers_survive_the_round_trip() {
    // Trailing zeros, powers of ten, and values that round up at the sixth or seventh digit
    let mantissas = ["1.35020", "1", "1.2", "9.99999", "9.999996", "9.9999996", "-1.35020", "-1"];
    let mut values = Vec::new();
    for exponent in -20..=20 {
        for mantissa in mantissas {
            values.push(format!("{mantissa}e{exponent}").parse::<f64>().unwrap());
        }
    }

    let cells = values
        .iter()
        .enumerate()
        .map(|(index, &value)| Cell {
            name: format!("cell_{index}"),
            area: 1.0,
            steering: Vec::new(),
            cell_leakage_power: value,
            pg_pins: supplies(),
            leakage_power: vec![leakage(Some("A"), value), leakage(Some("!A"), value)],
            pins: Vec::new(),
            ff: None,
            latch: None,
        })
        .collect();
    let text = write::library(&header(cells));
    let library = read_back(&text);
    assert_eq!(library.cells.len(), values.len());

    let mut wrong = Vec::new();
    for (value, cell) in values.iter().zip(&library.cells) {
        let read = [cell.cell_leakage_power.unwrap(), cell.leakage[0].value, cell.leakage[1].value];
        if read.iter().any(|&read| six_digits(read) != six_digits(*value)) {
            wrong.push(format!("{value:e} read back as {read:?}"));
        }
    }
    assert!(wrong.is_empty(), "{} of {} values changed:\n{}", wrong.len(), values.len(), wrong.join("\n"));
}

// A tie cell (no input, one state, drawing exactly zero), a diode (no output) and a bus holder
fn edge_cells() -> Library {
    let mut high = pin("HI", Direction::Output);
    high.function = Some("1".into());
    let mut low = pin("LO", Direction::Output);
    low.function = Some("0".into());
    let tie = Cell {
        name: "tie".into(),
        area: 3.75,
        steering: Vec::new(),
        cell_leakage_power: 0.0,
        pg_pins: supplies(),
        leakage_power: vec![leakage(None, 0.0)],
        pins: vec![high, low],
        ff: None,
        latch: None,
    };

    let mut input = pin("DIODE", Direction::Input);
    input.capacitance = Some(0.00087);
    let diode = Cell {
        name: "diode".into(),
        area: 2.5,
        steering: Vec::new(),
        cell_leakage_power: 6.35,
        pg_pins: supplies(),
        leakage_power: vec![leakage(Some("DIODE"), 9.4), leakage(Some("!DIODE"), 3.3)],
        pins: vec![input],
        ff: None,
        latch: None,
    };

    let mut held = pin("SH", Direction::Inout);
    held.driver_type = Some("bus_hold".into());
    held.capacitance = Some(0.0073);
    let holder = Cell {
        name: "sighold".into(),
        area: 9.072,
        steering: Vec::new(),
        cell_leakage_power: 155.8,
        pg_pins: supplies(),
        leakage_power: vec![leakage(Some("!SH"), 178.5), leakage(Some("SH"), 133.1)],
        pins: vec![held],
        ff: None,
        latch: None,
    };

    header(vec![tie, diode, holder])
}

#[test]
fn edge_cells_read_back() {
    let text = write::library(&edge_cells());
    let library = read_back(&text);

    let tie = library.cell("tie").expect("tie cell");
    assert_eq!(tie.leakage.len(), 1);
    assert_eq!(tie.leakage[0].when, None);
    assert_eq!(tie.leakage[0].value, 0.0);
    assert_eq!(tie.cell_leakage_power, Some(0.0));
    assert!(tie.pins.iter().all(|pin| pin.direction == "output"));
    assert_eq!(tie.pin("HI").and_then(|pin| pin.function.as_deref()), Some("1"));

    let diode = library.cell("diode").expect("diode cell");
    assert_eq!(diode.pins.len(), 1);
    assert_eq!(diode.pins[0].direction, "input");
    assert_eq!(diode.pins[0].capacitance, Some(0.00087));
    let states: Vec<_> = diode.leakage.iter().map(|group| (group.when.as_deref(), group.value)).collect();
    assert_eq!(states, [(Some("DIODE"), 9.4), (Some("!DIODE"), 3.3)]);

    let holder = library.cell("sighold").expect("bus holder");
    let pin = holder.bus_hold_pin().expect("SH as a bus holder's pin");
    assert_eq!((pin.direction.as_str(), pin.driver_type.as_deref()), ("inout", Some("bus_hold")));
    assert_eq!(pin.capacitance, Some(0.0073));
    assert_eq!(holder.leakage.len(), 2);
}

#[test]
fn edge_cells_read_by_opensta() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = folder.path().join("edge_cells.lib");
    std::fs::write(&liberty, write::library(&edge_cells())).unwrap();

    let script = case("read_written.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("ACLEAK_LIBERTY", &liberty)
        .output()
        .unwrap_or_else(|err| panic!("cannot start OpenSTA (`sta` on PATH) for {}: {err}", script.display()));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let context = format!("sta on {}\nstdout:\n{stdout}\nstderr:\n{stderr}", liberty.display());

    assert!(output.status.success(), "{context}");
    let complaints: Vec<&str> = stdout
        .lines()
        .chain(stderr.lines())
        .filter(|line| line.contains("Warning") || line.contains("Error"))
        .collect();
    assert!(complaints.is_empty(), "{context}");
    let lines: Vec<&str> = stdout.lines().collect();
    let expected = ["cell tie", "pin HI output", "pin LO output", "cell diode", "pin DIODE input", "cell sighold", "pin SH bidirect", "read_written done"];
    for expected in expected {
        assert!(lines.contains(&expected), "missing `{expected}`\n{context}");
    }
}

#[test]
fn edge_cells_read_by_yosys() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = folder.path().join("edge_cells.lib");
    std::fs::write(&liberty, write::library(&edge_cells())).unwrap();
    let blackboxes = folder.path().join("edge_cells.v");

    let script = format!("read_liberty -lib {}; write_verilog -blackboxes -noattr {}", liberty.display(), blackboxes.display());
    let output = Command::new("yosys")
        .args(["-q", "-p", &script])
        .output()
        .unwrap_or_else(|err| panic!("cannot start yosys for {}: {err}", liberty.display()));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let context = format!("yosys on {}\nstdout:\n{stdout}\nstderr:\n{stderr}", liberty.display());
    assert!(output.status.success(), "{context}");
    assert!(!stdout.contains("Warning") && !stderr.contains("Warning"), "{context}");

    let verilog = std::fs::read_to_string(&blackboxes).unwrap();
    let declarations: Vec<&str> = verilog.lines().map(str::trim).collect();
    for expected in ["module sighold(SH);", "inout SH;", "input DIODE;", "output HI;"] {
        assert!(declarations.contains(&expected), "missing `{expected}` in\n{verilog}\n{context}");
    }
}
