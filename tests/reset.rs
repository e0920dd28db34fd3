// One state before and after `reset`, in a process of its own (design review fault 2)
use std::path::PathBuf;

use acleak::characterise::run::prepare;
use acleak::characterise::sweep;
use acleak::limits::LADDER;
use acleak::characterise::worker;
use acleak::kit::Kit;
use acleak::spice::session::Session;

#[test]
fn state_reads_the_same_after_reset() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::by_name(&root, "sky130hd").unwrap();
    let prepared = prepare(&root, &kit, "tt_025C_1v80", &["nand3_1".to_string()]).unwrap();
    let job = prepared.base;
    let cell = &prepared.cells[0];
    let (instance, voltages) = worker::instance(0, cell);
    let lines = worker::deck_lines(&job, std::slice::from_ref(cell), std::slice::from_ref(&instance)).unwrap();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&lines).unwrap();
    let cells = [(cell, &instance, &voltages)];

    let before = sweep::operating_point(&mut session, LADDER[0], &cells, &[]).unwrap().cells[0].power;
    session.command("reset").unwrap();
    let after = sweep::operating_point(&mut session, LADDER[0], &cells, &[]).unwrap().cells[0].power;
    assert!((after - before).abs() <= 1e-3 * before, "{before} W before reset, {after} W after");

    // at ngspice's default gmin the same state reads far higher, so a dropped option would show
    let loose = sweep::operating_point(&mut session, 1e-12, &cells, &[]).unwrap().cells[0].power;
    assert!(loose > 10.0 * before, "{loose} W at gmin 1e-12 against {before} W");
}
