use std::fs;
use std::path::{Path, PathBuf};

use acleak::verify::leakage::{self, bound, ratio, worst, Compared, StatesArgs};
use tempfile::TempDir;

const NAND3_LIB: &str = "sg13g2_nand3_1.lib";
// A&B&C, well above the floor, and the same 5.5 % and 4.5 % higher
const NAND3_ABC: &str = "value : 238.586;";
const NAND3_ABC_PAST: &str = "value : 251.708;";
const NAND3_ABC_INSIDE: &str = "value : 249.322;";

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/verify")
        .join(name)
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kits' folder"))
}

fn write(dir: &Path, name: &str, text: &str) -> PathBuf {
    let path = dir.join(name);
    fs::write(&path, text).unwrap();
    path
}

// sg13g2 typ_1p20V_25C with the kit's plain netlist and PSP through OSDI
fn sg13g2(dir: &TempDir, liberty: PathBuf) -> StatesArgs {
    let pdk = pdk();
    let models = pdk.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let header = format!(".lib \"{}\" mos_tt\n.temp 25\n", models.display());
    let osdi = pdk.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    StatesArgs {
        header: Some(write(dir.path(), "header.sp", &header)),
        netlist: Some(pdk.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        osdi: vec![osdi.join("psp103.osdi"), osdi.join("psp103_nqs.osdi")],
        max_ratio: Some(1.0),
        ..StatesArgs::new(liberty)
    }
}

// The nand3_1 case with one text replaced
fn nand3_with(dir: &TempDir, from: &str, to: &str) -> PathBuf {
    let text = fs::read_to_string(case(NAND3_LIB)).unwrap();
    assert!(text.contains(from), "{from} is not in {NAND3_LIB}");
    write(dir.path(), NAND3_LIB, &text.replacen(from, to, 1))
}

fn failure(args: &StatesArgs) -> String {
    match leakage::main(args) {
        Ok(summary) => panic!(
            "the bench passed with worst ratio {}",
            summary.worst_ratio()
        ),
        Err(error) => format!("{error:#}"),
    }
}

fn row(when: &str, ratio: f64) -> Compared {
    Compared {
        cell: "sg13g2_nand3_1".to_string(),
        when: when.to_string(),
        acleak_watts: 0.0,
        reference_watts: 0.0,
        ratio,
    }
}

// Runs against the kit

#[test]
fn written_values_pass() {
    let dir = TempDir::new().unwrap();
    let summary = leakage::main(&sg13g2(&dir, case(NAND3_LIB))).unwrap();
    assert_eq!(summary.compared.len(), 8);
    assert!(summary.worst_ratio() < 1.0);
}

#[test]
fn value_past_its_bound_fails() {
    let dir = TempDir::new().unwrap();
    let args = sg13g2(&dir, nand3_with(&dir, NAND3_ABC, NAND3_ABC_PAST));
    let message = failure(&args);
    assert!(message.contains("in 1 states"), "{message}");
    assert!(
        message.contains("sg13g2_nand3_1 A&B&C: ratio 1.1"),
        "{message}"
    );
}

#[test]
fn value_inside_its_bound_passes() {
    let dir = TempDir::new().unwrap();
    let args = sg13g2(&dir, nand3_with(&dir, NAND3_ABC, NAND3_ABC_INSIDE));
    let summary = leakage::main(&args).unwrap();
    assert_eq!(summary.worst.when, "A&B&C");
    assert!(summary.worst_ratio() > 0.85 && summary.worst_ratio() < 1.0);
}

#[test]
fn output_off_its_rail_fails() {
    let dir = TempDir::new().unwrap();
    let args = sg13g2(&dir, nand3_with(&dir, "\"!(A&B&C)\"", "\"!(A&B)\""));
    let message = failure(&args);
    assert!(message.contains("1 of 8 states rejected"), "{message}");
    assert!(
        message.contains("sg13g2_nand3_1 A&B&!C: output Y at 1.2"),
        "{message}"
    );
}

#[test]
fn garbled_header_line_fails() {
    let dir = TempDir::new().unwrap();
    let mut args = sg13g2(&dir, case(NAND3_LIB));
    let header = fs::read_to_string(args.header.as_ref().unwrap()).unwrap();
    args.header = Some(write(
        dir.path(),
        "garbled.sp",
        &format!("{header}mos_tt garbled\n"),
    ));
    let message = failure(&args);
    assert!(
        message.contains("all 8 states: the deck failed: Error"),
        "{message}"
    );
    assert!(message.contains("mos_tt garbled"), "{message}");
}

#[test]
fn state_without_operating_point_fails() {
    let dir = TempDir::new().unwrap();
    let args = StatesArgs {
        header: Some(write(dir.path(), "header.sp", ".temp 25\n")),
        netlist: Some(case("relay.sp")),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        ..StatesArgs::new(case("relay.lib"))
    };
    let message = failure(&args);
    assert!(message.contains("1 of 2 states rejected"), "{message}");
    assert!(message.contains("relay A: ngspice: Error"), "{message}");
}

// States missing or written twice

#[test]
fn complete_library_passes() {
    let dir = TempDir::new().unwrap();
    let summary = leakage::main(&sg13g2(&dir, case("sg13g2_small.lib"))).unwrap();
    let states: Vec<String> = summary
        .compared
        .iter()
        .map(|row| format!("{} {}", row.cell, row.when))
        .collect();
    assert_eq!(
        states,
        [
            "sg13g2_inv_1 !A",
            "sg13g2_inv_1 A",
            "sg13g2_nand2_1 !A&!B",
            "sg13g2_nand2_1 A&!B",
            "sg13g2_nand2_1 !A&B",
            "sg13g2_nand2_1 A&B",
            "sg13g2_nor2_1 !A&!B",
            "sg13g2_nor2_1 A&!B",
            "sg13g2_nor2_1 !A&B",
            "sg13g2_nor2_1 A&B",
        ]
    );
    assert!(summary.worst_ratio() < 1.0);
}

#[test]
fn cut_library_names_every_missing_state() {
    let dir = TempDir::new().unwrap();
    let message = failure(&sg13g2(&dir, case("cut.lib")));
    assert!(message.contains("cut.lib: "), "{message}");
    let missing = [
        "sg13g2_inv_1 A",
        "sg13g2_nand2_1 A&!B",
        "sg13g2_nand2_1 !A&B",
        "sg13g2_nand2_1 A&B",
        "sg13g2_nor2_1 A&!B",
        "sg13g2_nor2_1 !A&B",
        "sg13g2_nor2_1 A&B",
    ];
    for state in missing {
        let line = format!("  {state}: no group covers it");
        assert!(message.lines().any(|found| found == line), "{message}");
    }
    assert_eq!(
        message.matches("no group covers it").count(),
        7,
        "{message}"
    );
}

#[test]
fn two_groups_on_one_state_fail() {
    let dir = TempDir::new().unwrap();
    let message = failure(&sg13g2(&dir, case("two_groups_one_state.lib")));
    assert!(
        message.contains(
            "sg13g2_nand2_1 A&B: covered by 2 groups (\"A&B\" at line 47, \"B&A\" at line 52)"
        ),
        "{message}"
    );
    assert_eq!(message.matches("covered by").count(), 1, "{message}");
}

#[test]
fn one_when_written_twice_fails() {
    let dir = TempDir::new().unwrap();
    let message = failure(&sg13g2(&dir, case("when_twice.lib")));
    assert!(
        message.contains(
            "sg13g2_nand2_1 A&B: covered by 2 groups (\"A&B\" at line 47, \"A&B\" at line 52)"
        ),
        "{message}"
    );
}

#[test]
fn cell_written_twice_fails() {
    let dir = TempDir::new().unwrap();
    let message = failure(&sg13g2(&dir, case("cell_twice.lib")));
    assert!(
        message.contains("sg13g2_inv_1: written twice (lines 21, 155)"),
        "{message}"
    );

    // even when another cell is checked
    let mut args = sg13g2(&dir, case("cell_twice.lib"));
    args.cells = vec!["sg13g2_nand2_1".to_string()];
    let message = failure(&args);
    assert!(message.contains("sg13g2_inv_1: written twice"), "{message}");
}

// Cells without an output or without an input

fn supply(dir: &TempDir, liberty: PathBuf) -> StatesArgs {
    StatesArgs {
        header: Some(write(dir.path(), "header.sp", ".temp 25\n")),
        netlist: Some(case("supply.sp")),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        max_ratio: Some(1.0),
        ..StatesArgs::new(liberty)
    }
}

#[test]
fn cells_without_output_or_input_pass() {
    let dir = TempDir::new().unwrap();
    let summary = leakage::main(&supply(&dir, case("supply.lib"))).unwrap();
    let states: Vec<(&str, &str)> = summary
        .compared
        .iter()
        .map(|row| (row.cell.as_str(), row.when.as_str()))
        .collect();
    assert_eq!(
        states,
        [
            ("bleeder", "!SHORT"),
            ("bleeder", "SHORT"),
            ("tiehi", ""),
            ("decap", ""),
        ]
    );
    assert!(summary.worst_ratio() < 1e-3, "{}", summary.worst_ratio());
}

#[test]
fn cell_without_input_takes_one_group() {
    let dir = TempDir::new().unwrap();
    let text = fs::read_to_string(case("supply.lib")).unwrap();
    let group = "    leakage_power () {\n      value : 720;\n      related_pg_pin : VDD;\n    }\n";
    assert!(text.contains(group));
    let twice = write(
        dir.path(),
        "supply.lib",
        &text.replacen(group, &format!("{group}{group}"), 1),
    );
    let message = failure(&supply(&dir, twice));
    assert!(
        message.contains("decap: covered by 2 groups (no when at line 57, no when at line 61)"),
        "{message}"
    );
}

// Inputs

#[test]
fn missing_inputs_fail_naming_the_file() {
    let dir = TempDir::new().unwrap();
    let absent = dir.path().join("absent");

    let mut args = sg13g2(&dir, case(NAND3_LIB));
    args.header = Some(absent.join("header.sp"));
    assert!(failure(&args).contains("absent/header.sp: no such file"));

    let mut args = sg13g2(&dir, case(NAND3_LIB));
    args.netlist = Some(absent.join("cells.spice"));
    assert!(failure(&args).contains("absent/cells.spice: no such file"));

    let args = sg13g2(&dir, absent.join("cells.lib"));
    assert!(failure(&args).contains("absent/cells.lib: no such file"));
}

#[test]
fn garbled_liberty_fails_naming_the_file() {
    let dir = TempDir::new().unwrap();
    let text = fs::read_to_string(case(NAND3_LIB)).unwrap();
    let liberty = write(
        dir.path(),
        "garbled.lib",
        text.trim_end().trim_end_matches('}'),
    );
    let message = failure(&sg13g2(&dir, liberty));
    assert!(message.contains("garbled.lib:"), "{message}");
}

#[test]
fn when_short_of_a_minterm_fails() {
    let dir = TempDir::new().unwrap();
    let args = sg13g2(&dir, nand3_with(&dir, "\"A&B&!C\"", "\"A&B\""));
    let message = failure(&args);
    assert!(message.contains("not a complete minterm"), "{message}");
    assert!(message.contains("holds in 2 of 8"), "{message}");
}

#[test]
fn no_leakage_group_compares_nothing() {
    let dir = TempDir::new().unwrap();
    let message = failure(&sg13g2(&dir, case("no_leakage.lib")));
    assert!(message.contains("compared nothing"), "{message}");
}

// Ratio and worst state

#[test]
fn worst_is_the_same_in_both_orders() {
    let rows = [row("A&B&C", 0.4), row("A&B&!C", 1.3), row("!A&B&C", 0.9)];
    let reversed: Vec<Compared> = rows.iter().rev().cloned().collect();
    assert_eq!(worst(&rows).unwrap().when, "A&B&!C");
    assert_eq!(worst(&reversed).unwrap().when, "A&B&!C");
    assert!(worst(&[]).is_none());
}

#[test]
fn floor_holds_below_twenty_times_a_picoampere() {
    let vdd = 1.2;

    // 5 % of the reference meets 1 pA times vdd at 24 pW
    assert_eq!(bound(23.9e-12, vdd), 1e-12 * vdd);
    assert!((bound(24.1e-12, vdd) - 0.05 * 24.1e-12).abs() < 1e-24);

    // under the floor, an error of 1.2 pW is the edge
    assert!(ratio(1.0e-12 + 1.21e-12, 1.0e-12, vdd) > 1.0);
    assert!(ratio(1.0e-12 + 1.19e-12, 1.0e-12, vdd) < 1.0);
    assert!(ratio(1.0e-12 - 1.21e-12, 1.0e-12, vdd) > 1.0);
}

#[test]
fn subckt_ports_follow_continuation_lines() {
    let netlist =
        "* cells\n.SUBCKT and2 A B\n* inner comment\n+ X VDD VSS w=1\nm1 X A VDD VDD p\n.ends\n";
    let (line, ports) = leakage::subckt_ports(netlist, "and2").unwrap();
    assert_eq!(line, 2);
    assert_eq!(ports, ["A", "B", "X", "VDD", "VSS"]);

    let missing = leakage::subckt_ports(netlist, "or2").unwrap_err();
    assert!(missing.contains("no `.subckt or2`"), "{missing}");
    let twice = format!("{netlist}{netlist}");
    let duplicate = leakage::subckt_ports(&twice, "and2").unwrap_err();
    assert!(
        duplicate.contains("more than once (lines 2, 8)"),
        "{duplicate}"
    );
}
