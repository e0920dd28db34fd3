// Acceptance of operating points on real kit cells, each run in worker processes as in production
use std::path::{Path, PathBuf};

use acleak::characterise::job::{CellJob, Job};
use acleak::characterise::run::{self, prepare};
use acleak::limits::LADDER;
use acleak::kit::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn prepared(kit: &str, corner: &str, cells: &[&str], scratch: &Path) -> (Job, Vec<CellJob>) {
    let kit = Kit::by_name(&root(), kit).unwrap();
    let cells: Vec<String> = cells.iter().map(|c| c.to_string()).collect();
    let prepared = prepare(&root(), &kit, corner, &cells).unwrap();
    let mut base = prepared.base;
    base.run_dir = scratch.to_path_buf();
    (base, prepared.cells)
}

// a second source across the cell's input: no operating point exists at any gmin
fn break_cell(cell: &mut CellJob) {
    let input = cell.inputs[0].clone();
    let ground = cell.supplies.iter().find(|s| s.voltage == 0.0).unwrap().port.clone();
    cell.subckt = cell.subckt.replace(".ends", &format!("vbroken_a {input} {ground} 0.3\nvbroken_b {input} {ground} 0.6\n.ends"));
}

fn worker() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_acleak"))
}

#[test]
fn low_state_accepted_at_the_tight_rung() {
    let scratch = tempfile::tempdir().unwrap();
    let (job, cells) = prepared("sky130hd", "tt_025C_1v80", &["nand3_1"], scratch.path());
    let output = run::run_groups(worker(), &job, cells, 1).unwrap();
    assert!(output.failures.is_empty(), "{:?}", output.failures);
    let cell = &output.cells[0];
    assert_eq!(cell.states.len(), 8);
    // !A&!B&!C draws tens of femtowatts; its source currents sum to rounding, yet it passes at 1e-18
    let low = cell.states.iter().find(|s| s.when == "!A&!B&!C").unwrap();
    assert_eq!(low.gmin, LADDER[0]);
    assert!(low.power > 1e-15 && low.power < 1e-12, "{}", low.power);
    assert!(cell.states.iter().all(|s| s.gmin == LADDER[0]));
    assert_eq!(output.model_loads, 1);
}

#[test]
fn non_converging_state_is_rejected() {
    let scratch = tempfile::tempdir().unwrap();
    let (job, mut cells) = prepared("sg13g2", "typ_1p20V_25C", &["inv_1"], scratch.path());
    break_cell(&mut cells[0]);
    let output = run::run_groups(worker(), &job, cells, 1).unwrap();
    assert!(output.cells.is_empty(), "a broken cell gave numbers");
    assert_eq!(output.workers, 1);
    assert_eq!(output.failures.len(), 1);
    let reason = &output.failures[0].reason;
    assert!(reason.contains("failed on every gmin rung"), "{reason}");
    for gmin in LADDER {
        assert!(reason.contains(&format!("gmin {gmin:e}: ")), "no reason for rung {gmin:e}: {reason}");
    }
}

#[test]
fn broken_cell_fails_alone_and_spares_its_group() {
    let scratch = tempfile::tempdir().unwrap();
    let (job, mut cells) = prepared("sg13g2", "typ_1p20V_25C", &["inv_1", "nand2_1", "nor2_1"], scratch.path());
    break_cell(&mut cells[1]);
    let merged = run::run_planned(worker(), &job, vec![cells], 1).unwrap();
    let done: Vec<&str> = merged.cells.iter().map(|c| c.cell.as_str()).collect();
    assert!(done.contains(&"sg13g2_inv_1") && done.contains(&"sg13g2_nor2_1"), "{done:?}");
    assert_eq!(merged.failures.len(), 1, "{:?}", merged.failures.iter().map(|f| &f.cell).collect::<Vec<_>>());
    assert_eq!(merged.failures[0].cell, "sg13g2_nand2_1");
    // in the shared deck the broken cell took the whole group down, so each cell ran again alone
    let group: acleak::results::WorkerOutput =
        serde_json::from_str(&std::fs::read_to_string(job.run_dir.join("worker-0/result.json")).unwrap()).unwrap();
    assert_eq!(group.failures.len(), 3);
    assert_eq!(merged.workers, 4);
}
