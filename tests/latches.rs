// Latch states of both kits through the workers, and the states bench on the written latch
use std::path::{Path, PathBuf};

use acleak::results::CellResult;
use acleak::characterise::run::{self, prepare};
use acleak::characterise::liberty;
use acleak::results::StorageGroup;
use acleak::kit::{models, Kit};
use acleak::liberty::parse::parse_str;
use acleak::liberty::view::Library;
use acleak::liberty::write;
use acleak::verify::leakage::{self, StatesArgs};

mod common;
use common::assert_within_bound;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// literals of a `when`, whichever of `&` and `*` joins them and in any order
fn literals(when: &str) -> Vec<String> {
    let mut literals: Vec<String> = when.split(['&', '*']).map(|l| l.trim().to_string()).collect();
    literals.sort();
    literals
}

struct Written {
    result: CellResult,
    shipped: Library,
    library: PathBuf,
    _scratch: tempfile::TempDir,
}

fn characterise(kit_name: &str, corner: &str, cell: &str) -> Written {
    let kit = Kit::by_name(&root(), kit_name).unwrap();
    let prepared = prepare(&root(), &kit, corner, &[cell.to_string()]).unwrap();
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let scratch = tempfile::tempdir().unwrap();
    let mut base = prepared.base;
    base.run_dir = scratch.path().join("characterise");
    let merged = run::run_groups(Path::new(env!("CARGO_BIN_EXE_acleak")), &base, prepared.cells, 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    let model = liberty::library(&kit.name, &prepared.corner, &prepared.shipped, &merged.cells).unwrap();
    let library = scratch.path().join("latch.lib");
    std::fs::write(&library, write::library(&model)).unwrap();

    // the states bench writes each latch state its own way and must agree
    let corner = &prepared.corner;
    let mut header = models::section_lines(&kit.model_library, &corner.section).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n", corner.temperature));
    let header_file = scratch.path().join("header.spice");
    std::fs::write(&header_file, header).unwrap();
    let mut args = StatesArgs::new(library.clone());
    args.header = Some(header_file);
    args.netlist = Some(kit.netlist.clone());
    args.vdd = Some(corner.voltage);
    args.dir = Some(scratch.path().join("bench"));
    args.osdi = kit.osdi.clone();
    args.jobs = Some(1);
    let summary = leakage::main(&args).unwrap_or_else(|err| panic!("{err:#}"));
    assert_eq!(summary.compared.len(), merged.cells[0].states.len());
    assert_within_bound(&summary, corner.voltage);

    Written { result: merged.cells[0].clone(), shipped: prepared.shipped, library, _scratch: scratch }
}

fn check(written: &Written, clocked: &str, data_sides: usize) {
    let result = &written.result;

    // with RESET_B high: one state per D with the latch open, two with it closed; with it low Q is 0
    assert_eq!(result.states.len(), 10);
    let stored = result.stored.as_ref().expect("latch results");
    assert!(matches!(stored.group, StorageGroup::Latch(_)), "{:?}", stored.group);
    assert_eq!(stored.unreachable.len(), 6, "{:?}", stored.unreachable);
    let shipped = written.shipped.cell(&result.cell).unwrap();
    let shipped_whens: Vec<Vec<String>> = shipped.leakage.iter().filter_map(|l| l.when.as_deref()).map(literals).collect();
    for state in &result.states {
        assert!(shipped_whens.contains(&literals(&state.when)), "{} is not a state the kit writes", state.when);
    }
    for when in &stored.unreachable {
        assert!(!shipped_whens.contains(&literals(when)), "{when} is shipped but ruled out");
    }

    // the written cell keeps the kit's latch group and pin roles
    let file = Path::new("written.lib");
    let text = std::fs::read_to_string(&written.library).unwrap();
    let library = Library::from_group(&parse_str(&text, file).unwrap(), file).unwrap();
    let cell = library.cell(&result.cell).unwrap();
    assert_eq!(cell.latch, shipped.latch);
    assert!(cell.ff.is_none());
    assert_eq!(cell.leakage.len(), 10);
    assert_eq!(cell.pin("Q").and_then(|p| p.function.as_deref()), Some("IQ"));
    assert!(cell.pin(clocked).unwrap().clock);

    // D ramps with the latch closed, or held at Q by the clear
    let sides = |pin: &str| {
        let capacitance = result.capacitance.iter().find(|c| c.pin == pin).unwrap();
        assert!(capacitance.capacitance > 0.0 && capacitance.static_output, "{pin}: {capacitance:?}");
        capacitance.sides.len()
    };
    assert_eq!((sides("D"), sides(clocked), sides("RESET_B")), (data_sides, 4, 3));
}

#[test]
fn sky130_dlrtp_1_at_typical() {
    let written = characterise("sky130hd", "tt_025C_1v80", "dlrtp_1");
    check(&written, "GATE", 4);
    // the kit's own variable order
    assert!(written.result.states.iter().all(|s| s.when.starts_with("RESET_B&") || s.when.starts_with("!RESET_B&")));
}

#[test]
fn sg13g2_dllrq_1_at_typical() {
    let written = characterise("sg13g2", "typ_1p20V_25C", "dllrq_1");
    check(&written, "GATE_N", 4);
}

#[test]
fn latch_group_without_two_variables_fails() {
    let text = r#"library (l) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (c) {
    latch (IQ) {
      enable : "G";
      data_in : "D";
    }
  }
}"#;
    let file = Path::new("one_variable.lib");
    let error = Library::from_group(&parse_str(text, file).unwrap(), file).unwrap_err().to_string();
    assert!(error.contains("`latch` names 1 variables, expected 2"), "{error}");
}
