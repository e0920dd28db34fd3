// Large sky130 cells whose source currents do not sum to zero
use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::verify::leakage::{self as states, StatesArgs};
use tempfile::TempDir;

mod common;
use common::{pdk_root, scratch_project};

// Every one of these was refused on its source-current sum at every gmin rung
const CELLS: [&str; 17] = [
    "a2111oi_4",
    "a221oi_4",
    "a2bb2oi_4",
    "a311oi_4",
    "a32oi_4",
    "a41oi_4",
    "clkinv_16",
    "lpflow_clkinvkapwr_16",
    "lpflow_isobufsrc_16",
    "nand4bb_4",
    "o2111ai_4",
    "o221ai_4",
    "o2bb2ai_4",
    "o311ai_4",
    "o32ai_4",
    "o41ai_4",
    "xnor2_4",
];

const CORNER: &str = "tt_025C_1v80";
const VDD: f64 = 1.8;

// A scratch project root with the crate's own kits and decks, characterised at tt_025C_1v80
fn characterise(cells: &[&str]) -> (TempDir, PathBuf) {
    let (root, liberty, output) = characterise_run(cells);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "exit status {}; stderr:\n{stderr}", output.status);
    (root, liberty)
}

fn characterise_run(cells: &[&str]) -> (TempDir, PathBuf, std::process::Output) {
    let root = scratch_project();
    let mut command = Command::new(env!("CARGO_BIN_EXE_acleak"));
    command.args(["characterise", "--kit", "sky130hd", "--corner", CORNER, "-j", "3"]);
    for cell in cells {
        command.args(["--cell", cell]);
    }
    let output = command.env("ACLEAK_ROOT", root.path()).output().expect("acleak starts");
    let liberty = root.path().join(format!("build/lib/sky130hd/{CORNER}/acleak_sky130hd_{CORNER}.lib"));
    (root, liberty, output)
}

fn results(root: &Path) -> serde_json::Value {
    let path = root.join(format!("build/results/sky130hd/{CORNER}.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err}", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|err| panic!("{}: {err}", path.display()))
}

#[test]
fn clkinv_16_low_input_matches_a_plain_op() {
    let (root, liberty) = characterise(&["clkinv_16"]);

    // accepted at the tight rung, with its sum kept
    let results = results(root.path());
    let states = results["cells"][0]["states"].as_array().expect("states");
    let low = states.iter().find(|s| s["when"] == "!A").expect("state !A");
    assert_eq!(low["gmin"].as_f64(), Some(1e-18));
    let sum = low["current_sum"].as_f64().expect("current_sum");
    assert!(sum.abs() > 1e-15, "sum {sum:e} A no longer shows the residual");

    // the same state from the kit's plain netlist in a batch ngspice run
    let pdk = pdk_root();
    let header = root.path().join("header.sp");
    let models = pdk.join("sky130A/libs.tech/combined/sky130.lib.spice");
    std::fs::write(&header, format!(".lib \"{}\" tt\n.temp 25\n", models.display())).expect("header written");
    let args = StatesArgs {
        header: Some(header),
        netlist: Some(pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")),
        vdd: Some(VDD),
        dir: Some(root.path().join("verify")),
        cells: vec!["sky130_fd_sc_hd__clkinv_16".to_string()],
        jobs: Some(1),
        ..StatesArgs::new(&liberty)
    };
    let summary = states::main(&args).unwrap_or_else(|err| panic!("states bench: {err:#}"));
    let row = summary.compared.iter().find(|r| r.when == "!A").expect("!A compared");

    // 5 % of the reference, or 1 fA times the supply where larger
    let bound = (0.05 * row.reference_watts.abs()).max(1e-15_f64 * VDD);
    let error = (row.acleak_watts - row.reference_watts).abs();
    assert!(row.reference_watts > 1e-12 && row.reference_watts < 2e-12, "reference {:e} W", row.reference_watts);
    assert!(error <= bound, "{:e} W written against {:e} W from the plain op", row.acleak_watts, row.reference_watts);
}

// lpflow_clkinvkapwr_16 has KAPWR beside VPWR, and multi-supply cells wait for the lpflow work
const MULTI_SUPPLY: &str = "lpflow_clkinvkapwr_16";

#[test]
fn sixteen_large_cells_written_and_the_multi_supply_one_refused() {
    let (root, liberty, output) = characterise_run(&CELLS);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the multi-supply cell was not refused; stderr:\n{stderr}");
    let refusal = stderr.lines().find(|line| line.contains(MULTI_SUPPLY)).unwrap_or("");
    assert!(refusal.contains("KAPWR") && refusal.contains("multi-supply"), "stderr:\n{stderr}");

    let text = std::fs::read_to_string(&liberty).unwrap_or_else(|err| panic!("{}: {err}", liberty.display()));
    for cell in CELLS.iter().filter(|cell| **cell != MULTI_SUPPLY) {
        let group = format!("cell (sky130_fd_sc_hd__{cell})");
        assert!(text.contains(&group), "{cell} missing from {}; stderr:\n{stderr}", liberty.display());
    }
    assert_eq!(text.matches("\n  cell (").count(), 16, "{}", liberty.display());
    let results = results(root.path());
    assert_eq!(results["cells"].as_array().map(Vec::len), Some(16));
    let failures = results["failures"].as_array().expect("failures");
    assert_eq!(failures.len(), 1);
    assert_eq!(failures[0]["cell"], format!("sky130_fd_sc_hd__{MULTI_SUPPLY}"));
}
