// Pin capacitance by a second method: constant-current charging of sg13g2 nand3_1 pin A (C = I t / dV)
use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::characterise::run::{self, prepare};
use acleak::kit::Kit;

const CURRENT: f64 = 1e-6;
const START: f64 = 1e-9;
const RAMP: f64 = 1e-12;

#[test]
fn charge_over_swing_matches_constant_current_charging() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::by_name(&root, "sg13g2").unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let prepared = prepare(&root, &kit, "typ_1p20V_25C", &["nand3_1".to_string()]).unwrap();
    let mut base = prepared.base.clone();
    base.run_dir = scratch.path().join("run");
    let merged = run::run_groups(Path::new(env!("CARGO_BIN_EXE_acleak")), &base, prepared.cells.clone(), 1).unwrap();
    let cell = &merged.cells[0];
    let pin = cell.capacitance.iter().find(|p| p.pin == "A").unwrap();
    let side = pin.sides.iter().find(|s| s.side == "!B&!C").expect("side state !B&!C of pin A");

    // same models and netlist, a current source in place of the ramp, B and C held low
    let vdd = prepared.corner.voltage;
    let cell_job = &prepared.cells[0];
    let mut deck = vec!["* constant-current charging of sg13g2_nand3_1 pin A".to_string()];
    deck.extend(prepared.base.model_lines.iter().cloned());
    deck.push(format!(".temp {}", prepared.corner.temperature));
    deck.push(".option gmin=1e-18 abstol=1e-15 reltol=1e-4".into());
    deck.push(cell_job.subckt.clone());
    let node = |port: &str| match port {
        "VDD" => "vdd".to_string(),
        "VSS" => "0".to_string(),
        "A" => "a".to_string(),
        "Y" => "y".to_string(),
        _ => "0".to_string(),
    };
    deck.push(format!("xdut {} {}", cell_job.ports.iter().map(|p| node(p)).collect::<Vec<_>>().join(" "), cell_job.name));
    deck.push(format!("vdd vdd 0 {vdd}"));
    // a 1 Gohm path to ground gives the pin an operating point; at 1.2 V it takes 0.1 % of the
    // charging current, where 1 Tohm would let the gate current lift the pin to a volt before the run
    deck.push("rhold a 0 1e9".into());
    deck.push(format!("icharge 0 a pwl(0 0 {START:e} 0 {:e} {CURRENT:e})", START + RAMP));
    deck.push(".control".into());
    for osdi in &kit.osdi {
        deck.push(format!("pre_osdi {}", osdi.display()));
    }
    deck.push("set num_threads=1".into());
    deck.push("tran 0.1p 20n 0 1p".into());
    deck.push(format!("meas tran tfull when v(a)={vdd} rise=1"));
    deck.push("print tfull".into());
    deck.push(".endc".into());
    deck.push(".end".into());
    let file = scratch.path().join("charge.sp");
    std::fs::write(&file, deck.join("\n") + "\n").unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&file).current_dir(scratch.path()).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let line = log.lines().find(|l| l.trim_start().starts_with("tfull =")).unwrap_or_else(|| panic!("no tfull in:\n{log}"));
    let crossing: f64 = line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
    let charged = CURRENT * (crossing - START - RAMP / 2.0);
    let second = charged / vdd;

    let error = (side.rise - second).abs() / second;
    println!("pin A, side !B&!C: charge over swing {:.4e} F, constant current {second:.4e} F", side.rise);
    assert!(error < 0.10, "charge over swing {:.4e} F, constant current {second:.4e} F, {:.1} % apart", side.rise, error * 100.0);
}
