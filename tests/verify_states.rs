use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::verify::leakage::{
    self, bound, error_pct, median_magnitude, past_bound, past_bound_line, ratio, shipped_cover,
    worst, Compared, Coverage, StatesArgs,
};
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
        shipped: None,
        floating: Vec::new(),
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
fn value_past_its_bound_fails_without_max_ratio() {
    let dir = TempDir::new().unwrap();
    let args = StatesArgs {
        max_ratio: None,
        ..sg13g2(&dir, nand3_with(&dir, NAND3_ABC, NAND3_ABC_PAST))
    };
    let message = failure(&args);
    assert!(message.contains("exceeds 1 in 1 states"), "{message}");
    assert!(message.contains("sg13g2_nand3_1 A&B&C: ratio 1.1"), "{message}");
}

#[test]
fn max_ratio_above_the_bound_is_refused() {
    let dir = TempDir::new().unwrap();
    for limit in [1.0001, 0.0, -1.0] {
        let args = StatesArgs {
            max_ratio: Some(limit),
            ..sg13g2(&dir, case(NAND3_LIB))
        };
        let message = failure(&args);
        assert!(message.contains(&format!("--max-ratio {limit} must lie above 0 and at most 1")), "{message}");
    }
}

// Corners of a kit run

#[test]
fn kit_run_takes_the_kit_corners() {
    let kit = acleak::kit::Kit::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2").unwrap();
    let plain = StatesArgs::kit_mode(Some("sg13g2"), None);
    assert_eq!(leakage::corner_names(&plain, &kit, None).unwrap(), ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p65V_m40C"]);
    assert_eq!(leakage::corner_names(&plain, &kit, Some(String::new())).unwrap(), kit.sample_corners);
    assert_eq!(leakage::corner_names(&plain, &kit, Some("slow_1p08V_125C".into())).unwrap(), ["slow_1p08V_125C"]);
    let given = StatesArgs::kit_mode(Some("sg13g2"), Some("fast_1p65V_m40C"));
    assert_eq!(leakage::corner_names(&given, &kit, Some("slow_1p08V_125C".into())).unwrap(), ["fast_1p65V_m40C"]);
}

/// `verify states --kit sg13g2` with no corner and no signoff variables checks every corner
/// of the kit file, here on the committed libraries placed where a run leaves them.
#[test]
fn kit_run_without_corner_checks_every_corner() {
    let source = Path::new(env!("CARGO_MANIFEST_DIR"));
    let project = TempDir::new().unwrap();
    for folder in ["kits", "decks"] {
        fs::create_dir_all(project.path().join(folder)).unwrap();
        for entry in fs::read_dir(source.join(folder)).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, project.path().join(folder).join(path.file_name().unwrap())).unwrap();
        }
    }
    let kit = acleak::kit::Kit::by_name(source, "sg13g2").unwrap();
    for corner in &kit.sample_corners {
        let name = format!("acleak_sg13g2_{corner}.lib");
        let folder = project.path().join("build/lib/sg13g2").join(corner);
        fs::create_dir_all(&folder).unwrap();
        fs::copy(source.join("liberty").join(&name), folder.join(&name)).unwrap();
    }

    let mut command = Command::new(env!("CARGO_BIN_EXE_acleak"));
    command
        .args(["verify", "states", "--kit", "sg13g2", "--cell", "nand2_1", "-j", "1"])
        .env("ACLEAK_ROOT", project.path())
        .current_dir(project.path());
    for (name, _) in std::env::vars_os() {
        if name.to_string_lossy().starts_with("SIGNOFF_") {
            command.env_remove(name);
        }
    }
    let output = command.output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stdout}\n{stderr}");
    for corner in &kit.sample_corners {
        assert!(stdout.contains(&format!("== sg13g2 {corner}\n")), "{corner}: {stdout}");
    }
    assert_eq!(stdout.matches("past bound: 0 of 4 states").count(), kit.sample_corners.len(), "{stdout}");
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
fn floor_holds_below_twenty_four_femtowatts() {
    let vdd = 1.2;

    // 5 % of the reference meets 1 fA times vdd at 24 fW
    assert_eq!(bound(23.9e-15, vdd), 1e-15 * vdd);
    assert!((bound(24.1e-15, vdd) - 0.05 * 24.1e-15).abs() < 1e-27);

    // under the floor, an error of 1.2 fW is the edge
    assert!(ratio(1.0e-15 + 1.21e-15, 1.0e-15, vdd) > 1.0);
    assert!(ratio(1.0e-15 + 1.19e-15, 1.0e-15, vdd) < 1.0);
    assert!(ratio(1.0e-15 - 1.21e-15, 1.0e-15, vdd) > 1.0);

    // a cold-corner state doubled or zeroed is past bound
    assert!(ratio(2.0 * 16e-15, 16e-15, vdd) > 1.0);
    assert!(ratio(0.0, 16e-15, vdd) > 1.0);
}

#[test]
fn ratio_just_past_one_is_past_bound() {
    let rows = [
        row("!A&!B&!C", 0.9999),
        row("A&B&C", 1.0001),
        row("A&B&!C", 1.0),
        row("!A&B&C", 2.5),
    ];
    let past: Vec<&str> = past_bound(&rows)
        .iter()
        .map(|row| row.when.as_str())
        .collect();
    assert_eq!(past, ["A&B&C", "!A&B&C"]);
    assert_eq!(
        past_bound_line(&rows),
        "past bound: 2 of 4 states: sg13g2_nand3_1 A&B&C, sg13g2_nand3_1 !A&B&C"
    );
    assert_eq!(past_bound_line(&rows[..1]), "past bound: 0 of 1 states");
}

// Kit median

#[test]
fn kit_median_either_side_of_fifty() {
    let past = [-50.1, 20.0, 50.1, -70.0, 50.1];
    let inside = [-49.9, 20.0, 49.9, -70.0, 49.9];
    assert!(median_magnitude(&past).unwrap() > 50.0);
    assert!(median_magnitude(&inside).unwrap() <= 50.0);
    assert_eq!(median_magnitude(&past).unwrap(), 50.1);
    assert_eq!(median_magnitude(&inside).unwrap(), 49.9);

    // an even count takes the mean of the middle two
    let past = [-10.0, 50.0, -50.2, 80.0];
    let inside = [80.0, -49.8, 50.0, -10.0];
    assert!((median_magnitude(&past).unwrap() - 50.1).abs() < 1e-12);
    assert!((median_magnitude(&inside).unwrap() - 49.9).abs() < 1e-12);
    assert!(median_magnitude(&[]).is_none());
}

#[test]
fn shipped_error_is_against_acleak() {
    assert_eq!(error_pct(2e-12, 1e-12), Some(100.0));
    assert_eq!(error_pct(0.5e-12, 1e-12), Some(-50.0));
    assert_eq!(error_pct(3.24e-12, 0.0), None);
    assert_eq!(median_magnitude(&[100.0, -50.0, -50.0]), Some(50.0));
}

fn cover(cell: &str, state: &[(&str, bool)]) -> Coverage {
    let library = acleak::liberty::view::Library::read(&case("shipped_when.lib")).unwrap();
    shipped_cover(&library, cell, state).unwrap()
}

#[test]
fn shipped_when_with_output_pins_and_or_terms() {
    let unit = 1e-12;
    let state = |a, b| [("A", a), ("B", b)];

    // one group each, the middle one ORed
    assert_eq!(
        cover("nand2", &state(false, false)),
        Coverage::One(10.0 * unit)
    );
    assert_eq!(
        cover("nand2", &state(true, false)),
        Coverage::One(20.0 * unit)
    );
    assert_eq!(
        cover("nand2", &state(false, true)),
        Coverage::One(20.0 * unit)
    );
    assert_eq!(
        cover("nand2", &state(true, true)),
        Coverage::One(30.0 * unit)
    );

    // Y takes the function's value, so !A&!B&!Y never holds
    assert_eq!(cover("nor2", &state(false, false)), Coverage::Uncovered);
    assert_eq!(
        cover("nor2", &state(true, false)),
        Coverage::One(60.0 * unit)
    );
    assert_eq!(cover("nor2", &state(false, true)), Coverage::Uncovered);
    assert_eq!(cover("nor2", &state(true, true)), Coverage::Several(2));
}

#[test]
fn garbled_shipped_when_fails_naming_the_file() {
    let dir = TempDir::new().unwrap();
    let text = fs::read_to_string(case("shipped_when.lib")).unwrap();
    let file = write(
        dir.path(),
        "shipped.lib",
        &text.replacen("\"A&B&!Y\"", "\"A&&B\"", 1),
    );
    // the reader refuses the cut `when` with its line
    let message = acleak::liberty::view::Library::read(&file).unwrap_err().to_string();
    assert!(
        message.contains("shipped.lib:18: `when` of leakage_power of cell nand2 does not parse"),
        "{message}"
    );

    let library = acleak::liberty::view::Library::read(&case("shipped_when.lib")).unwrap();
    let message = format!(
        "{:#}",
        shipped_cover(&library, "nand3", &[("A", true)]).unwrap_err()
    );
    assert!(message.contains("shipped_when.lib: no cell nand3"), "{message}");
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

// Kit mode through the command line

const SIGNOFF_NAMES: [&str; 6] = [
    "SIGNOFF_CORNER",
    "SIGNOFF_VDD",
    "SIGNOFF_TEMP",
    "SIGNOFF_HEADER",
    "SIGNOFF_NETLIST",
    "SIGNOFF_DIR",
];

fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_folder(&path, &target);
        } else {
            fs::copy(&path, &target).unwrap();
        }
    }
}

// A project root of its own, so that its build folder starts empty
fn project() -> TempDir {
    let root = TempDir::new().unwrap();
    let crate_folder = Path::new(env!("CARGO_MANIFEST_DIR"));
    for folder in ["kits", "decks"] {
        copy_folder(&crate_folder.join(folder), &root.path().join(folder));
    }
    root
}

fn acleak(root: &Path, args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_acleak"));
    command
        .args(args)
        .current_dir(root)
        .env("ACLEAK_ROOT", root);
    for name in SIGNOFF_NAMES {
        command.env_remove(name);
    }
    command
}

fn outcome(command: &mut Command) -> (bool, String, String) {
    let output = command.output().expect("acleak starts");
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn figure(stdout: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = stdout
        .lines()
        .find(|line| line.starts_with(&prefix))
        .unwrap_or_else(|| panic!("no figure {name}:\n{stdout}"));
    line[prefix.len()..].trim().parse().unwrap()
}

// The subcircuits of the named cells only, as signoff hands them over
fn netlist_of(cells: &[&str], to: &Path) {
    let text = fs::read_to_string(
        pdk().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
    )
    .unwrap();
    let mut out = String::new();
    let mut inside = false;
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            let name = line.split_whitespace().nth(1).unwrap_or("");
            inside = cells.contains(&name);
        }
        if inside {
            out.push_str(line);
            out.push('\n');
        }
        if lower.starts_with(".ends") {
            inside = false;
        }
    }
    fs::write(to, out).unwrap();
}

#[test]
fn kit_mode_passes_on_a_fresh_library() {
    let root = project();
    let corner = "typ_1p20V_25C";
    let (ok, _, stderr) = outcome(&mut acleak(
        root.path(),
        &[
            "characterise",
            "--kit",
            "sg13g2",
            "--corner",
            corner,
            "-j",
            "3",
        ],
    ));
    assert!(ok, "{stderr}");

    // outside signoff, with a header of its own
    let (ok, stdout, stderr) = outcome(&mut acleak(
        root.path(),
        &[
            "verify", "states", "--kit", "sg13g2", "--corner", corner, "-j", "3",
        ],
    ));
    assert!(ok, "{stdout}\n{stderr}");
    let own = root.path().join("build/verify/states/sg13g2").join(corner);
    let header = fs::read_to_string(own.join("header.sp")).unwrap();
    assert!(header.contains(".temp 25"), "{header}");
    let worst = figure(&stdout, "worst_ratio");
    let median = figure(&stdout, "kit_median_pct");
    assert!(worst < 1.0, "{stdout}");
    assert!(median > 0.0 && median < 50.0, "{stdout}");
    assert!(stdout.contains("past bound: 0 of 66 states\n"), "{stdout}");
    assert!(stdout.contains("states under the 1 pA floor: "), "{stdout}");

    // as signoff runs it
    let cells = [
        "sg13g2_nand3_1",
        "sg13g2_a221oi_1",
        "sg13g2_inv_1",
        "sg13g2_nand2_1",
        "sg13g2_nor2_1",
        "sg13g2_ebufn_2",
        "sg13g2_dfrbpq_1",
    ];
    let run = root.path().join("signoff_run");
    fs::create_dir_all(&run).unwrap();
    let models = pdk().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let signoff_header = run.join("header.sp");
    fs::write(
        &signoff_header,
        format!(
            ".lib \"{}\" mos_tt\n.temp 25\n.param vdd=1.2\n",
            models.display()
        ),
    )
    .unwrap();
    let signoff_netlist = run.join("cells.spice");
    netlist_of(&cells, &signoff_netlist);
    let (ok, stdout, stderr) = outcome(
        acleak(
            root.path(),
            &["verify", "states", "--kit", "sg13g2", "-j", "3"],
        )
        .env("SIGNOFF_CORNER", corner)
        .env("SIGNOFF_VDD", "1.2")
        .env("SIGNOFF_TEMP", "25")
        .env("SIGNOFF_HEADER", &signoff_header)
        .env("SIGNOFF_NETLIST", &signoff_netlist)
        .env("SIGNOFF_DIR", &run),
    );
    assert!(ok, "{stdout}\n{stderr}");
    assert!(run.join("sg13g2_a221oi_1.log").is_file());
    assert!(figure(&stdout, "worst_ratio") < 1.0, "{stdout}");
    assert_eq!(figure(&stdout, "kit_median_pct"), median, "{stdout}");
}

#[test]
fn kit_mode_without_a_written_library_fails() {
    let root = project();
    let (ok, stdout, stderr) = outcome(&mut acleak(
        root.path(),
        &[
            "verify",
            "states",
            "--kit",
            "sg13g2",
            "--corner",
            "typ_1p20V_25C",
        ],
    ));
    assert!(!ok, "{stdout}");
    assert!(
        stderr.contains("acleak_sg13g2_typ_1p20V_25C.lib: no such file"),
        "{stderr}"
    );
}

#[test]
fn kit_mode_takes_every_corner_and_needs_a_known_kit() {
    // no library in the scratch project, so every corner fails and each is named
    let root = project();
    let (ok, stdout, stderr) = outcome(&mut acleak(
        root.path(),
        &["verify", "states", "--kit", "sg13g2"],
    ));
    assert!(!ok);
    for corner in ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p65V_m40C"] {
        assert!(stdout.contains(&format!("== sg13g2 {corner}")), "{stdout}");
        assert!(stderr.contains(&format!("acleak_sg13g2_{corner}.lib: no such file")), "{stderr}");
    }
    assert!(stderr.contains("3 of 3 corners failed"), "{stderr}");

    let (ok, _, stderr) = outcome(&mut acleak(
        root.path(),
        &[
            "verify",
            "states",
            "--kit",
            "nokit",
            "--corner",
            "typ_1p20V_25C",
        ],
    ));
    assert!(!ok);
    assert!(stderr.contains("nokit"), "{stderr}");
}

#[test]
fn left_out_corner_library_missing_or_garbled_fails() {
    // a corner without a library keeps one beside its report, which the bench reads
    let root = project();
    let args = [
        "verify",
        "states",
        "--kit",
        "sky130hd",
        "--corner",
        "tt_100C_1v80",
    ];
    let (ok, _, stderr) = outcome(&mut acleak(root.path(), &args));
    assert!(!ok);
    assert!(
        stderr.contains("build/report/sky130hd/tt_100C_1v80/acleak_sky130hd_tt_100C_1v80.lib: no such file"),
        "{stderr}"
    );

    let report = root.path().join("build/report/sky130hd/tt_100C_1v80");
    fs::create_dir_all(&report).unwrap();
    fs::write(report.join("acleak_sky130hd_tt_100C_1v80.lib"), "library (acleak_sky130hd_tt_100C_1v80) {\n  cell (x) {\n").unwrap();
    let (ok, _, stderr) = outcome(&mut acleak(root.path(), &args));
    assert!(!ok);
    assert!(stderr.contains("acleak_sky130hd_tt_100C_1v80.lib:2: unbalanced braces"), "{stderr}");
}

#[test]
fn cell_missing_from_the_netlist_fails() {
    let dir = TempDir::new().unwrap();
    let mut args = sg13g2(&dir, case(NAND3_LIB));
    args.netlist = Some(case("relay.sp"));
    let message = failure(&args);
    assert!(
        message.contains("relay.sp: no `.subckt sg13g2_nand3_1`"),
        "{message}"
    );
}

// Printed past a bound, failed only under --max-ratio
#[test]
fn past_bound_line_precedes_the_failure() {
    let dir = TempDir::new().unwrap();
    let root = project();
    let liberty = nand3_with(&dir, NAND3_ABC, NAND3_ABC_PAST);
    let args = sg13g2(&dir, liberty.clone());
    let mut line: Vec<String> = vec![
        "verify".into(),
        "states".into(),
        "--liberty".into(),
        liberty.display().to_string(),
        "--header".into(),
        args.header.unwrap().display().to_string(),
        "--netlist".into(),
        args.netlist.unwrap().display().to_string(),
        "--vdd".into(),
        "1.2".into(),
        "--dir".into(),
        args.dir.unwrap().display().to_string(),
    ];
    for file in &args.osdi {
        line.push("--osdi".into());
        line.push(file.display().to_string());
    }
    let words: Vec<&str> = line.iter().map(String::as_str).collect();
    let expected = "past bound: 1 of 8 states: sg13g2_nand3_1 A&B&C\n";

    // a state past its bound fails the bench, unless signoff holds the figure to its own row
    let (ok, stdout, stderr) = outcome(&mut acleak(root.path(), &words));
    assert!(!ok, "{stdout}");
    assert!(stdout.ends_with(expected), "{stdout}");
    assert!(stderr.contains("exceeds 1 in 1 states"), "{stderr}");
    let (ok, stdout, stderr) = outcome(acleak(root.path(), &words).env("SIGNOFF_CORNER", "typ_1p20V_25C"));
    assert!(ok, "{stdout}\n{stderr}");
    assert!(stdout.ends_with(expected), "{stdout}");
    assert!(figure(&stdout, "worst_ratio") > 1.0, "{stdout}");

    line.extend(["--max-ratio".to_string(), "1".to_string()]);
    let words: Vec<&str> = line.iter().map(String::as_str).collect();
    let (ok, stdout, stderr) = outcome(&mut acleak(root.path(), &words));
    assert!(!ok, "{stdout}");
    assert!(stdout.ends_with(expected), "{stdout}");
    assert!(stderr.contains("exceeds 1 in 1 states"), "{stderr}");
}

// Three-state outputs

fn tbuf(dir: &TempDir, liberty: PathBuf) -> StatesArgs {
    StatesArgs {
        header: Some(write(dir.path(), "header.sp", ".temp 25\n")),
        netlist: Some(case("tbuf.sp")),
        vdd: Some(1.2),
        dir: Some(dir.path().join("run")),
        max_ratio: Some(1.0),
        ..StatesArgs::new(liberty)
    }
}

fn tbuf_with(dir: &TempDir, from: &str, to: &str) -> PathBuf {
    let text = fs::read_to_string(case("tbuf.lib")).unwrap();
    assert!(text.contains(from), "{from} is not in tbuf.lib");
    write(dir.path(), "tbuf.lib", &text.replacen(from, to, 1))
}

#[test]
fn disabled_output_floats_and_enabled_output_holds_its_rail() {
    let dir = TempDir::new().unwrap();
    let summary = leakage::main(&tbuf(&dir, case("tbuf.lib"))).unwrap();
    let floating: Vec<(&str, Vec<(String, f64)>)> = summary
        .compared
        .iter()
        .map(|row| (row.when.as_str(), row.floating.clone()))
        .collect();
    assert_eq!(floating.len(), 4);
    for (when, outputs) in &floating {
        if when.ends_with("!EN_B") {
            assert!(outputs.is_empty(), "{when}: {outputs:?}");
        } else {
            // between two equal resistors
            assert_eq!(outputs.len(), 1, "{when}");
            assert_eq!(outputs[0].0, "Z");
            assert!((outputs[0].1 - 0.6).abs() < 1e-3, "{when}: {outputs:?}");
        }
    }
    assert!(summary.worst_ratio() < 1.0);
}

#[test]
fn output_without_three_state_must_hold_its_rail() {
    let dir = TempDir::new().unwrap();
    let liberty = tbuf_with(&dir, "      three_state : \"EN_B\";\n", "");
    let message = failure(&tbuf(&dir, liberty));
    assert!(message.contains("2 of 4 states rejected"), "{message}");
    assert!(
        message.contains("tbuf !A&EN_B: output Z at 0.6000 V, off the low rail"),
        "{message}"
    );
    assert!(
        message.contains("tbuf A&EN_B: output Z at 0.6000 V, off the high rail"),
        "{message}"
    );
}

#[test]
fn enabled_output_off_its_rail_fails() {
    let dir = TempDir::new().unwrap();
    let liberty = tbuf_with(&dir, "function : \"A\";", "function : \"!A\";");
    let message = failure(&tbuf(&dir, liberty));
    assert!(message.contains("2 of 4 states rejected"), "{message}");
    assert!(
        message.contains("tbuf !A&!EN_B: output Z at 0.0000 V"),
        "{message}"
    );
    assert!(
        message.contains("tbuf A&!EN_B: output Z at 1.2000 V"),
        "{message}"
    );
}

// Stored states

const DFRBPQ_LIB: &str = "sg13g2_dfrbpq_1.lib";

fn shipped(kit: &str) -> PathBuf {
    match kit {
        "sky130hd" => {
            pdk().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
        }
        _ => pdk().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
    }
}

// sky130 tt_025C_1v80 with the kit's plain netlist
fn sky130(dir: &TempDir, liberty: PathBuf) -> StatesArgs {
    let models = pdk().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let header = format!(".lib \"{}\" tt\n.temp 25\n", models.display());
    StatesArgs {
        header: Some(write(dir.path(), "header.sp", &header)),
        netlist: Some(pdk().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")),
        vdd: Some(1.8),
        dir: Some(dir.path().join("run")),
        max_ratio: Some(1.0),
        ..StatesArgs::new(liberty)
    }
}

fn dfrbpq_with(dir: &TempDir, from: &str, to: &str) -> PathBuf {
    let text = fs::read_to_string(case(DFRBPQ_LIB)).unwrap();
    assert!(text.contains(from), "{from} is not in {DFRBPQ_LIB}");
    write(dir.path(), DFRBPQ_LIB, &text.replacen(from, to, 1))
}

fn every_state_once(summary: &leakage::Summary) {
    assert_eq!(summary.compared.len(), 12);
    for row in &summary.compared {
        assert!(
            matches!(row.shipped, Some(Coverage::One(_))),
            "{} {}: {:?}",
            row.cell,
            row.when,
            row.shipped
        );
    }
    assert!(summary.worst_ratio() < 1.0, "{}", summary.worst_ratio());
}

#[test]
fn sky130_flip_flop_writes_all_twelve_states() {
    let dir = TempDir::new().unwrap();
    let args = StatesArgs {
        shipped: Some(shipped("sky130hd")),
        ..sky130(&dir, case("sky130_dfrtp_1.lib"))
    };
    let summary = leakage::main(&args).unwrap();
    every_state_once(&summary);
    let run = dir.path().join("run");
    assert!(run.join("sky130_fd_sc_hd__dfrtp_1.write.log").is_file());
    let deck = fs::read_to_string(run.join("sky130_fd_sc_hd__dfrtp_1.sp")).unwrap();
    assert!(deck.contains(".nodeset v(xdut.a_1283_21#)="), "{deck}");
}

#[test]
fn sg13g2_flip_flop_writes_all_twelve_states() {
    let dir = TempDir::new().unwrap();
    let args = StatesArgs {
        shipped: Some(shipped("sg13g2")),
        ..sg13g2(&dir, case(DFRBPQ_LIB))
    };
    let summary = leakage::main(&args).unwrap();
    every_state_once(&summary);
}

// A cold .op lands on the other stored value in four of the twelve states
#[test]
fn operating_point_without_nodesets_is_rejected_naming_the_nodes() {
    let dir = TempDir::new().unwrap();
    let root = project();
    let template = root.path().join("decks/states_stored.sp");
    let text = fs::read_to_string(&template).unwrap();
    assert!(text.contains("\n{nodesets}\n"));
    fs::write(&template, text.replacen("\n{nodesets}\n", "\n", 1)).unwrap();

    let args = sg13g2(&dir, case(DFRBPQ_LIB));
    let mut line: Vec<String> = vec![
        "verify".into(),
        "states".into(),
        "--liberty".into(),
        case(DFRBPQ_LIB).display().to_string(),
        "--header".into(),
        args.header.unwrap().display().to_string(),
        "--netlist".into(),
        args.netlist.unwrap().display().to_string(),
        "--vdd".into(),
        "1.2".into(),
        "--dir".into(),
        args.dir.unwrap().display().to_string(),
    ];
    for file in &args.osdi {
        line.push("--osdi".into());
        line.push(file.display().to_string());
    }
    let words: Vec<&str> = line.iter().map(String::as_str).collect();
    let (ok, stdout, stderr) = outcome(&mut acleak(root.path(), &words));
    assert!(!ok, "{stdout}");
    assert!(stderr.contains("4 of 12 states rejected"), "{stderr}");
    let rejected = [
        (
            "!CLK&!D&RESET_B&!Q",
            "output Q at 1.2000 V, off the low rail",
        ),
        (
            "CLK&!D&RESET_B&Q",
            "output Q at 0.0000 V, off the high rail",
        ),
        (
            "!CLK&D&RESET_B&Q",
            "output Q at 0.0000 V, off the high rail",
        ),
        ("CLK&D&RESET_B&Q", "output Q at 0.0000 V, off the high rail"),
    ];
    for (when, reason) in rejected {
        let start = format!("  sg13g2_dfrbpq_1 {when}: {reason}");
        let found = stderr.lines().find(|line| line.starts_with(&start));
        let found = found.unwrap_or_else(|| panic!("{start}\n{stderr}"));
        assert!(found.contains("node xdut.net2 at "), "{found}");
    }
}

#[test]
fn missing_stored_state_fails() {
    let dir = TempDir::new().unwrap();
    let group = "      when : \"CLK&D&RESET_B&Q\";";
    let liberty = dfrbpq_with(&dir, group, "      when : \"CLK&D&RESET_B&!Q\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains("  sg13g2_dfrbpq_1 CLK&D&RESET_B&Q: no group covers it"),
        "{message}"
    );
    assert!(
        message.contains("sg13g2_dfrbpq_1 CLK&D&RESET_B&!Q: covered by 2 groups"),
        "{message}"
    );
}

#[test]
fn unreachable_state_written_as_a_state_fails() {
    let dir = TempDir::new().unwrap();
    let group = "      when : \"CLK&D&RESET_B&Q\";";
    let liberty = dfrbpq_with(&dir, group, "      when : \"CLK&D&!RESET_B&Q\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains(
            "sg13g2_dfrbpq_1: \"CLK&D&!RESET_B&Q\" at line 83 holds only in states that clear or preset make unreachable"
        ),
        "{message}"
    );
    assert!(
        message.contains("  sg13g2_dfrbpq_1 CLK&D&RESET_B&Q: no group covers it"),
        "{message}"
    );
}

#[test]
fn stored_state_without_q_is_not_one_state() {
    let dir = TempDir::new().unwrap();
    let group = "      when : \"CLK&D&RESET_B&Q\";";
    let liberty = dfrbpq_with(&dir, group, "      when : \"CLK&D&RESET_B\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains(
            "is not a complete minterm of CLK D RESET_B Q: it holds in 2 of 12 reachable states"
        ),
        "{message}"
    );
}

#[test]
fn missing_ff_group_fails() {
    let dir = TempDir::new().unwrap();
    let group = "    ff (IQ,IQN) {\n      clear : \"!RESET_B\";\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }\n";
    let liberty = dfrbpq_with(&dir, group, "");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(message.contains("sg13g2_dfrbpq_1.lib:"), "{message}");
    assert!(
        message.contains(
            "names Q, which is not an input pin, and the cell has no ff group that stores it"
        ),
        "{message}"
    );
}

#[test]
fn garbled_ff_group_fails_naming_the_file() {
    let dir = TempDir::new().unwrap();

    let liberty = dfrbpq_with(&dir, "ff (IQ,IQN)", "ff (IQ)");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(message.contains("sg13g2_dfrbpq_1.lib:"), "{message}");
    assert!(
        message.contains("`ff` names 1 variables, expected 2"),
        "{message}"
    );

    let liberty = dfrbpq_with(&dir, "      clocked_on : \"CLK\";\n", "");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message
            .contains("sg13g2_dfrbpq_1.lib:19: sg13g2_dfrbpq_1: ff group has no clocked_on"),
        "{message}"
    );

    let liberty = dfrbpq_with(&dir, "next_state : \"D\";", "next_state : \"D&\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains("sg13g2_dfrbpq_1.lib:91: `next_state` of ff of cell sg13g2_dfrbpq_1 does not parse"),
        "{message}"
    );

    // a next state that is never high cannot be written
    let liberty = dfrbpq_with(&dir, "next_state : \"D\";", "next_state : \"D&!D\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains("no input levels clock 1 in with clear and preset released"),
        "{message}"
    );
}

#[test]
fn subckt_nets_leave_out_the_ports() {
    let netlist = "* cells\n.subckt dff D CLK Q VDD VSS\nX1 n1 D VDD VDD p w=1\n+ l=1\nM2 Q n1 VSS VSS n\nr1 n2 0 1k\nb1 n2 Q i = v(n1)\n.ends\n";
    let nets = leakage::subckt_nets(netlist, "dff").unwrap();
    assert_eq!(nets, ["n1", "n2"]);

    let odd = "* cells\n.subckt dff D Q\nK1 L1 L2 0.5\n.ends\n";
    let message = leakage::subckt_nets(odd, "dff").unwrap_err();
    assert!(message.contains("line 3: device `K1`"), "{message}");
}

#[test]
fn preset_makes_the_low_stored_value_unreachable() {
    let dir = TempDir::new().unwrap();
    let liberty = dfrbpq_with(&dir, "clear : \"!RESET_B\";", "preset : \"!RESET_B\";");
    let message = failure(&sg13g2(&dir, liberty));
    assert_eq!(message.matches("make unreachable").count(), 4, "{message}");
    assert!(
        message.contains("  sg13g2_dfrbpq_1 !CLK&!D&!RESET_B&Q: no group covers it"),
        "{message}"
    );
    assert_eq!(
        message.matches("no group covers it").count(),
        4,
        "{message}"
    );
}

#[test]
fn clear_and_preset_together_need_clear_preset_var1() {
    let dir = TempDir::new().unwrap();
    let both = "clear : \"!RESET_B\";\n      preset : \"!D\";";
    let liberty = dfrbpq_with(&dir, "clear : \"!RESET_B\";", both);
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains("sg13g2_dfrbpq_1 !CLK&!D&!RESET_B&!Q: clear and preset together give clear_preset_var1 (none), which is not characterised"),
        "{message}"
    );

    // with clear winning, a low D forces Q high only while RESET_B is high
    let liberty = dfrbpq_with(
        &dir,
        "clear : \"!RESET_B\";",
        &format!("{both}\n      clear_preset_var1 : L;"),
    );
    let message = failure(&sg13g2(&dir, liberty));
    assert!(
        message.contains("\"!CLK&!D&RESET_B&!Q\" at line 48 holds only in states that clear or preset make unreachable"),
        "{message}"
    );
    assert!(
        !message.contains("\"!CLK&!D&!RESET_B&!Q\" at line"),
        "{message}"
    );
}
