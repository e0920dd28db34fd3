// Each shared bound at its edge and one past it
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use acleak::audit::{audit_library, read_results};
use acleak::kit::Kit;
use acleak::liberty::expr::parse_expr;
use acleak::liberty::parse::parse_str;
use acleak::liberty::view::Library;
use acleak::limits::{LARGEST_VALUE, MAX_DEPTH, MAX_INPUTS, MAX_NESTING, MAX_TABLE_VARS};
use acleak::verify::leakage::{self, StatesArgs};
use tempfile::TempDir;

fn audit_case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/audit").join(name)
}

fn write(dir: &Path, name: &str, text: &str) -> PathBuf {
    let path = dir.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

// Liberty groups

fn nested(levels: usize) -> String {
    let inner = levels - 1;
    format!("library (x) {{\n{}{}}}\n", "g () {\n".repeat(inner), "}\n".repeat(inner))
}

#[test]
fn group_nesting_at_the_limit_and_one_past() {
    let file = Path::new("nested.lib");
    let group = parse_str(&nested(MAX_NESTING), file).unwrap_or_else(|err| panic!("{err}"));
    let mut depth = 1;
    let mut level = &group;
    while let Some(inner) = level.groups.first() {
        depth += 1;
        level = inner;
    }
    assert_eq!(depth, MAX_NESTING);

    // the group that opens one level too deep is named by its line
    let err = parse_str(&nested(MAX_NESTING + 1), file).expect_err("one level past");
    assert!(err.to_string().contains(&format!("groups nest deeper than {MAX_NESTING} levels")), "{err}");
    assert_eq!(err.line(), Some(MAX_NESTING + 1), "{err}");
}

// Boolean expressions

#[test]
fn expression_depth_at_the_limit_and_one_past() {
    // negations, a chain of operators and parentheses, the variable counted as one level
    let negated = |levels: usize| format!("{}A", "!".repeat(levels - 1));
    let chained = |levels: usize| vec!["A"; levels].join("&");
    let wrapped = |levels: usize| format!("{}A{}", "(".repeat(levels), ")".repeat(levels));
    for (kind, text) in [("negation", negated as fn(usize) -> String), ("chain", chained), ("parentheses", wrapped)] {
        assert!(parse_expr(&text(MAX_DEPTH)).is_ok(), "{kind} at the limit");
        let err = parse_expr(&text(MAX_DEPTH + 1)).expect_err(kind);
        assert!(err.message.contains("nests too deeply"), "{kind}: {err}");
    }
}

#[test]
fn truth_table_at_the_limit_and_one_past() {
    let order: Vec<String> = (0..=MAX_TABLE_VARS).map(|index| format!("X{index}")).collect();
    let expr = parse_expr("X0&!X23").unwrap();

    let table = expr.truth_table(&order[..MAX_TABLE_VARS]).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(table.len(), 1 << MAX_TABLE_VARS);
    assert_eq!(table.iter().filter(|&&row| row).count(), 1 << (MAX_TABLE_VARS - 2));
    assert!(table[1] && !table[1 | 1 << 23]);

    let err = expr.truth_table(&order).expect_err("one variable past");
    assert_eq!(
        err,
        format!("a truth table over {} variables is too large (at most {MAX_TABLE_VARS})", MAX_TABLE_VARS + 1)
    );
}

// Inputs of one cell

/// A cell with `count` inputs and one leakage group, which holds in half of its states.
fn wide_library(count: usize) -> String {
    let mut pins = String::new();
    for index in 0..count {
        let _ = write!(pins, "    pin (I{index}) {{\n      direction : input;\n    }}\n");
    }
    format!(
        "library (wide) {{
  leakage_power_unit : \"1nW\";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (ac_wide) {{
    pg_pin (VDD) {{
      pg_type : primary_power;
      voltage_name : VDD;
    }}
    pg_pin (VSS) {{
      pg_type : primary_ground;
      voltage_name : VSS;
    }}
    leakage_power () {{
      when : \"I0\";
      value : 1;
      related_pg_pin : VDD;
    }}
{pins}  }}
}}
"
    )
}

fn bench_on_wide_cell(count: usize) -> String {
    let dir = TempDir::new().unwrap();
    let ports: Vec<String> = (0..count).map(|index| format!("I{index}")).collect();
    let netlist = format!(".subckt ac_wide {} VDD VSS\nr1 VDD VSS 1meg\n.ends\n", ports.join(" "));
    let args = StatesArgs {
        header: Some(write(dir.path(), "header.sp", ".temp 25\n")),
        netlist: Some(write(dir.path(), "wide.sp", &netlist)),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        ..StatesArgs::new(write(dir.path(), "wide.lib", &wide_library(count)))
    };
    match leakage::main(&args) {
        Ok(summary) => panic!("the bench passed with worst ratio {}", summary.worst_ratio()),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn states_bench_inputs_at_the_limit_and_one_past() {
    // every state is enumerated, so the one group is found to cover half of them
    let states = 1usize << MAX_INPUTS;
    let at_limit = bench_on_wide_cell(MAX_INPUTS);
    let head: String = at_limit.chars().take(600).collect();
    assert!(at_limit.contains("every cell and every state must be written once"), "{head}");
    assert!(at_limit.contains(&format!("holds in {} of {states} input states", states / 2)), "{head}");

    let past = bench_on_wide_cell(MAX_INPUTS + 1);
    let expected = format!("ac_wide has {} inputs, more than the {MAX_INPUTS} that the bench enumerates", MAX_INPUTS + 1);
    assert!(past.contains(&expected), "{past}");
}

fn audit_on_wide_cell(count: usize) -> String {
    let file = Path::new("wide.lib");
    let shipped = Library::from_group(&parse_str(&wide_library(count), file).unwrap(), file).unwrap();
    let results_file = audit_case("stored.json");
    let mut results = read_results(&results_file).unwrap_or_else(|err| panic!("{err:#}"));

    // the buffer's results renamed, with one state of the wide cell
    results.cells.retain(|cell| cell.cell == "ac_ebufn_2");
    let result = &mut results.cells[0];
    result.cell = "ac_wide".to_string();
    result.inputs = (0..count).map(|index| format!("I{index}")).collect();
    result.outputs.clear();
    result.three_state.clear();
    let inputs: BTreeMap<String, bool> = result.inputs.iter().map(|name| (name.clone(), false)).collect();
    let mut state = result.states[0].clone();
    state.when = result.inputs.iter().map(|name| format!("!{name}")).collect::<Vec<_>>().join("&");
    state.inputs = inputs;
    state.outputs.clear();
    result.states = vec![state];

    let kit = Kit::load(&audit_case("auditcase.toml")).unwrap_or_else(|err| panic!("{err}"));
    match audit_library(&kit, "tt_025C_1v80", &shipped, &results, &results_file) {
        Ok(_) => panic!("a cell with one state of {count} inputs was audited"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn audit_inputs_at_the_limit_and_one_past() {
    // the table of every state is built, and the one state given is found short of it
    let at_limit = audit_on_wide_cell(MAX_INPUTS);
    assert!(at_limit.contains(&format!("(1 of {} states present)", 1usize << MAX_INPUTS)), "{at_limit}");

    let past = audit_on_wide_cell(MAX_INPUTS + 1);
    let expected = format!("ac_wide has {} inputs, more than the {MAX_INPUTS} that the audit enumerates", MAX_INPUTS + 1);
    assert!(past.contains(&expected), "{past}");
}

// Values that ngspice prints

/// The bench on a cell that draws `amperes` from VDD through a current source.
fn bench_on_current(amperes: &str, watts_in_nw: &str) -> Result<leakage::Summary, String> {
    let dir = TempDir::new().unwrap();
    let netlist = format!(".subckt ac_huge VDD VSS\nb1 VDD VSS i = {amperes}\n.ends\n");
    let liberty = format!(
        "library (huge) {{
  leakage_power_unit : \"1nW\";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (ac_huge) {{
    pg_pin (VDD) {{
      pg_type : primary_power;
      voltage_name : VDD;
    }}
    pg_pin (VSS) {{
      pg_type : primary_ground;
      voltage_name : VSS;
    }}
    leakage_power () {{
      value : {watts_in_nw};
      related_pg_pin : VDD;
    }}
  }}
}}
"
    );
    let args = StatesArgs {
        header: Some(write(dir.path(), "header.sp", ".temp 25\n")),
        netlist: Some(write(dir.path(), "huge.sp", &netlist)),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        max_ratio: Some(1.0),
        ..StatesArgs::new(write(dir.path(), "huge.lib", &liberty))
    };
    leakage::main(&args).map_err(|error| format!("{error:#}"))
}

#[test]
fn largest_solved_value_at_the_limit_and_one_past() {
    assert_eq!(LARGEST_VALUE, 1e30);

    // 1e30 A at 1.2 V, written in nW
    let summary = bench_on_current("1e30", "1.2e39").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(summary.compared.len(), 1);
    let row = &summary.compared[0];
    assert!((row.reference_watts / 1.2e30 - 1.0).abs() < 1e-6, "{row:?}");

    // ngspice prints eight digits, so this is the next value it can print
    let err = bench_on_current("1.0000001e30", "1.20000012e39").expect_err("one past the largest value");
    assert!(err.contains("1 of 1 states rejected"), "{err}");
    assert!(err.contains("i(v_vdd) = -1.0000001e+30 is not a solved value"), "{err}");
}
