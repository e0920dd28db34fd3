// One state before and after `reset`, in a process of its own (design review fault 2)
use std::path::PathBuf;

use acleak::characterise::run::prepare;
use acleak::characterise::sweep::{self, LADDER};
use acleak::kit::Kit;
use acleak::spice::deck::{self, DeckInput, Instance, SourceSpec};
use acleak::spice::session::Session;

#[test]
fn state_reads_the_same_after_reset() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::by_name(&root, "sky130hd").unwrap();
    let prepared = prepare(&root, &kit, "tt_025C_1v80", &["nand3_1".to_string()]).unwrap();
    let job = prepared.base;
    let cell = &prepared.cells[0];
    let mut sources: Vec<SourceSpec> =
        cell.supplies.iter().map(|s| SourceSpec { port: s.port.clone(), voltage: s.voltage, input: false }).collect();
    sources.extend(cell.inputs.iter().map(|p| SourceSpec { port: p.clone(), voltage: 0.0, input: true }));
    let voltages = sources.iter().map(|s| (s.port.clone(), s.voltage)).collect();
    let instance = Instance { index: 0, cell: cell.name.clone(), ports: cell.ports.clone(), sources };
    let lines = deck::render(
        &job.template,
        &DeckInput {
            kit: &job.kit,
            corner: &job.corner.name,
            model_lines: &job.model_lines,
            temperature: job.corner.temperature,
            gmin: LADDER[0],
            subckts: std::slice::from_ref(&cell.subckt),
            instances: std::slice::from_ref(&instance),
        },
    )
    .unwrap();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&lines).unwrap();
    let cells = [(cell, &instance, &voltages)];

    let before = sweep::operating_point(&mut session, LADDER[0], &cells).unwrap()[0].power;
    session.command("reset").unwrap();
    let after = sweep::operating_point(&mut session, LADDER[0], &cells).unwrap()[0].power;
    assert!((after - before).abs() <= 1e-3 * before, "{before} W before reset, {after} W after");

    // at ngspice's default gmin the same state reads far higher, so a dropped option would show
    let loose = sweep::operating_point(&mut session, 1e-12, &cells).unwrap()[0].power;
    assert!(loose > 10.0 * before, "{loose} W at gmin 1e-12 against {before} W");
}
