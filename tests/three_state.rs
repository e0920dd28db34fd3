// Three-state buffers of both kits: floating and held states, three_state, output capacitance
use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::results::CellResult;
use acleak::characterise::run::{self, prepare};
use acleak::commands::characterise::{self as command, Options};
use acleak::results::CornerResults;
use acleak::characterise::three_state::{float_limit, floats};
use acleak::kit::Kit;
use acleak::liberty::view::Library;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn worker_exe() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_acleak"))
}

/// Characterise ebufn_2 of a kit in a scratch project, and read back its results and Liberty.
fn characterise(kit: &str, corner: &str) -> (CellResult, Library, f64) {
    let project = tempfile::tempdir().unwrap();
    for folder in ["kits", "decks"] {
        std::fs::create_dir_all(project.path().join(folder)).unwrap();
    }
    let kit_file = format!("kits/{kit}.toml");
    std::fs::copy(root().join(&kit_file), project.path().join(&kit_file)).unwrap();
    std::fs::copy(root().join("decks/worker.sp"), project.path().join("decks/worker.sp")).unwrap();
    let options = Options {
        root: project.path().to_path_buf(),
        kit: kit.into(),
        corners: vec![corner.into()],
        cells: vec!["ebufn_2".into()],
        jobs: 1,
        worker_exe: worker_exe().to_path_buf(),
        all: false,
        combinational: false,
        out: None,
        fresh: false,
    };
    let outcome = command::characterise(&options).unwrap().remove(0);
    assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
    let text = std::fs::read_to_string(&outcome.results).unwrap();
    let results: CornerResults = serde_json::from_str(&text).unwrap();
    let library = Library::read(&outcome.liberty).unwrap();
    (results.cells.into_iter().next().unwrap(), library, results.corner.leakage_unit_watts)
}

fn check_cell(kit: &str, corner: &str) {
    let (cell, library, watts) = characterise(kit, corner);
    let vdd = cell.vdd;
    assert_eq!(cell.states.len(), 4);

    // floating where TE_B is high, with the output's voltage reported
    for state in &cell.states {
        let disabled = state.inputs["TE_B"];
        assert_eq!(state.floating.contains_key("Z"), disabled, "{}: {:?}", state.when, state.floating);
        if disabled {
            let voltage = state.floating["Z"];
            assert!((0.0..=vdd).contains(&voltage), "{}: floating Z at {voltage} V", state.when);
            println!("{kit} {corner} {}: Z floats at {voltage:.4} V", state.when);
        }
    }

    // held at each rail, with the holding source's current and power
    for state in &cell.states {
        let rails: Vec<f64> = state.held.iter().map(|h| h.rail).collect();
        assert_eq!(rails, [0.0, vdd], "{}", state.when);
        for held in &state.held {
            let into = held.currents["Z"];
            assert!(held.power > 0.0, "{} held at {} V: {} W", state.when, held.rail, held.power);
            println!("{kit} {corner} {} held at {} V: {:.4e} W, {:.3e} A into Z", state.when, held.rail, held.power, into);
        }
        // disabled states stay at least 10 times inside the float limit, driven ones 10 times outside at the opposite rail
        let low = state.held[0].currents["Z"];
        let high = state.held[1].currents["Z"];
        if state.inputs["TE_B"] {
            assert!(low.abs().max(high.abs()) < float_limit(vdd) / 10.0, "{}: {low:e} and {high:e} A", state.when);
        } else {
            let opposite = if state.inputs["A"] { low } else { high };
            assert!(opposite.abs() > float_limit(vdd) * 10.0, "{}: {opposite:e} A", state.when);
        }
    }

    // function from the driven states, three_state from the floating ones
    let three_state = &cell.three_state[0];
    assert!(three_state.agrees);
    assert_eq!(three_state.measured, "TE_B");
    assert_eq!(cell.functions[0].measured, "A");

    // written Liberty: Z with its condition and capacitance, one group per state at the floating value
    let written = &library.cells[0];
    let z = written.pin("Z").unwrap();
    assert_eq!(z.direction, "output");
    assert_eq!(z.function.as_deref(), Some("A"));
    assert_eq!(z.three_state.as_deref(), Some("TE_B"));
    let farads = z.capacitance.unwrap() * library.header.capacitive_load_unit.farads;
    assert!((farads - three_state.capacitance.capacitance).abs() < 1e-5 * farads);
    assert!(farads > 1e-15 && farads < 20e-15, "Z at {farads:e} F");
    assert_eq!(three_state.capacitance.sides.len(), 2);
    assert!(three_state.capacitance.sides.iter().all(|s| s.side.contains("&TE_B") && !s.side.contains("!TE_B")));
    for state in &cell.states {
        let group = written.leakage.iter().find(|g| g.when.as_deref() == Some(state.when.as_str())).unwrap();
        assert!((group.value * watts - state.power).abs() < 1e-5 * state.power, "{}", state.when);
    }
    assert_eq!(written.leakage.len(), 4);

    // input pins measured with Z static or off: A only with the driver off
    let a = cell.capacitance.iter().find(|p| p.pin == "A").unwrap();
    let sides: Vec<&str> = a.sides.iter().map(|s| s.side.as_str()).collect();
    assert_eq!(sides, ["TE_B"]);
    assert!(cell.capacitance.iter().all(|p| p.static_output));
}

#[test]
fn sky130_ebufn_2_at_typical() {
    check_cell("sky130hd", "tt_025C_1v80");
}

#[test]
fn sg13g2_ebufn_2_at_typical() {
    check_cell("sg13g2", "typ_1p20V_25C");
}

// Shipped three_state against the simulation

#[test]
fn inverted_three_state_fails_the_cell() {
    let kit = Kit::load(&root().join("tests/cases/three_state/tristate.toml")).unwrap();
    let prepared = prepare(&root(), &kit, "tt_025C_1v80", &["ebufn_2".to_string()]).unwrap();
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let scratch = tempfile::tempdir().unwrap();
    let mut base = prepared.base.clone();
    base.run_dir = scratch.path().to_path_buf();
    let merged = run::run_groups(worker_exe(), &base, prepared.cells, 1).unwrap();
    assert!(merged.cells.is_empty());
    let reason = &merged.failures[0].reason;
    assert_eq!(merged.failures[0].cell, "sky130_fd_sc_hd__ebufn_2");
    assert!(reason.contains("output Z: simulated three_state TE_B differs from the shipped (!TE_B)"), "{reason}");
}

#[test]
fn garbled_three_state_is_refused_with_its_file() {
    let kit = Kit::load(&root().join("tests/cases/three_state/tristate_garbled.toml")).unwrap();
    let Err(err) = prepare(&root(), &kit, "tt_025C_1v80", &["ebufn_1".to_string()]) else {
        panic!("a cut three_state was read");
    };
    let reason = format!("{err:#}");
    assert!(reason.contains("tristate_garbled_tt_025C_1v80.lib:28:"), "{reason}");
    assert!(reason.contains("`three_state` of pin Z of cell sky130_fd_sc_hd__ebufn_1 does not parse"), "{reason}");
}

// Float criterion

#[test]
fn float_limit_just_past_each_rail() {
    // 1.2 V over 10 MOhm is 120 nA
    let limit = float_limit(1.2);
    assert!((limit - 120e-9).abs() < 1e-15);
    for (low, high, expected) in [
        (limit * 0.999, 0.0, true),
        (0.0, -limit * 0.999, true),
        (limit * 1.001, 0.0, false),
        (-limit * 1.001, 0.0, false),
        (0.0, limit * 1.001, false),
        (0.0, -limit * 1.001, false),
    ] {
        assert_eq!(floats(low, high, 1.2), expected, "{low:e} A at 0 V, {high:e} A at 1.2 V");
    }
}

// Second method for the output capacitance

const CURRENT: f64 = 1e-6;
const START: f64 = 1e-9;
const RAMP: f64 = 1e-12;

/// sg13g2_ebufn_2 Z with the driver off (!A&TE_B): charge over swing against a constant current (C = I t / dV).
#[test]
fn output_capacitance_matches_constant_current_charging() {
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    let prepared = prepare(&root(), &kit, "typ_1p20V_25C", &["ebufn_2".to_string()]).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let mut base = prepared.base.clone();
    base.run_dir = scratch.path().join("run");
    let merged = run::run_groups(worker_exe(), &base, prepared.cells.clone(), 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    let output = &merged.cells[0].three_state[0].capacitance;
    let side = output.sides.iter().find(|s| s.side == "!A&TE_B").expect("side state !A&TE_B of Z");

    let vdd = prepared.corner.voltage;
    let cell = &prepared.cells[0];
    let mut deck = vec!["* constant-current charging of sg13g2_ebufn_2 pin Z, driver off".to_string()];
    deck.extend(prepared.base.model_lines.iter().cloned());
    deck.push(format!(".temp {}", prepared.corner.temperature));
    deck.push(".option gmin=1e-18 abstol=1e-15 reltol=1e-4".into());
    deck.push(cell.subckt.clone());
    let node = |port: &str| match port {
        "VDD" | "TE_B" => "vdd".to_string(),
        "Z" => "z".to_string(),
        _ => "0".to_string(),
    };
    deck.push(format!("xdut {} {}", cell.ports.iter().map(|p| node(p)).collect::<Vec<_>>().join(" "), cell.name));
    deck.push(format!("vdd vdd 0 {vdd}"));
    // the floating output needs a DC path; 1 Gohm takes 0.1 % of the charging current at 1.2 V
    deck.push("rhold z 0 1e9".into());
    deck.push(format!("icharge 0 z pwl(0 0 {START:e} 0 {:e} {CURRENT:e})", START + RAMP));
    deck.push(".control".into());
    for osdi in &kit.osdi {
        deck.push(format!("pre_osdi {}", osdi.display()));
    }
    deck.push("set num_threads=1".into());
    deck.push("tran 0.1p 30n 0 1p".into());
    deck.push(format!("meas tran vstart find v(z) at={:e}", START / 2.0));
    deck.push(format!("meas tran tfull when v(z)={vdd} rise=1"));
    deck.push("print vstart tfull".into());
    deck.push(".endc".into());
    deck.push(".end".into());
    let file = scratch.path().join("charge.sp");
    std::fs::write(&file, deck.join("\n") + "\n").unwrap();
    let run = Command::new("ngspice").arg("-b").arg(&file).current_dir(scratch.path()).output().unwrap();
    let log = String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    let value = |name: &str| -> f64 {
        let line = log
            .lines()
            .find(|l| l.trim_start().starts_with(&format!("{name} =")))
            .unwrap_or_else(|| panic!("no {name} in:\n{log}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    // the floating output starts a little above 0 V, so the swing is taken from where it sat
    let start = value("vstart");
    let crossing = value("tfull");
    let second = CURRENT * (crossing - START - RAMP / 2.0) / (vdd - start);

    let error = (side.rise - second).abs() / second;
    println!("Z, side !A&TE_B: charge over swing {:.4e} F, constant current {second:.4e} F from {start:.4} V", side.rise);
    assert!(error < 0.10, "charge over swing {:.4e} F, constant current {second:.4e} F, {:.1} % apart", side.rise, error * 100.0);
}
