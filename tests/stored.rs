// Flip-flop states of both kits: transient write, .nodeset, alterparam and reset
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use acleak::characterise::capacitance::{self, Measurement};
use acleak::characterise::job::CellJob;
use acleak::results::StateResult;
use acleak::characterise::run::{self, prepare};
use acleak::characterise::stored::{self, StoredCell, StoredState};
use acleak::characterise::sweep;
use acleak::limits::LADDER;
use acleak::characterise::{liberty, worker};
use acleak::kit::Kit;
use acleak::liberty::parse::parse_str;
use acleak::liberty::view::Library;
use acleak::liberty::write;
use acleak::spice::deck::{self, Instance};
use acleak::spice::session::Session;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// libngspice is one instance per process, so every in-process test takes this lock
static ENGINE: Mutex<()> = Mutex::new(());

fn engine() -> MutexGuard<'static, ()> {
    ENGINE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// Whole cells through the worker processes

fn characterise(kit_name: &str, corner: &str, cell: &str) {
    let kit = Kit::by_name(&root(), kit_name).unwrap();
    let prepared = prepare(&root(), &kit, corner, &[cell.to_string()]).unwrap();
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let scratch = tempfile::tempdir().unwrap();
    let mut base = prepared.base;
    base.run_dir = scratch.path().to_path_buf();
    let merged = run::run_groups(Path::new(env!("CARGO_BIN_EXE_acleak")), &base, prepared.cells, 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    let result = &merged.cells[0];

    // 12 reachable states with Q in every `when`, and the 4 that the clear rules out
    assert_eq!(result.states.len(), 12);
    assert!(result.states.iter().all(|s| s.when.ends_with("&Q") || s.when.ends_with("&!Q")));
    let stored = result.stored.as_ref().expect("flip-flop results");
    assert_eq!(stored.unreachable.len(), 4);
    assert!(stored.unreachable.iter().all(|w| w.contains("!RESET_B") && w.ends_with("&Q")), "{:?}", stored.unreachable);
    assert!(result.states.iter().all(|s| s.gmin == LADDER[0] && s.power > 0.0), "{:?}", result.states);
    let shipped = prepared.shipped.cell(&result.cell).unwrap();
    let shipped_whens: Vec<&str> = shipped.leakage.iter().filter_map(|l| l.when.as_deref()).collect();
    for state in &result.states {
        assert!(shipped_whens.contains(&state.when.as_str()), "{} is not written as the kit writes it", state.when);
    }

    // the written cell keeps the kit's ff group and pin roles
    let model = liberty::library(&kit.name, &prepared.corner, &prepared.shipped, &merged.cells).unwrap();
    let text = write::library(&model);
    let file = Path::new("written.lib");
    let written = Library::from_group(&parse_str(&text, file).unwrap(), file).unwrap();
    let cell = written.cell(&result.cell).unwrap();
    assert_eq!(cell.ff, shipped.ff);
    assert_eq!(cell.leakage.len(), 12);
    assert_eq!(cell.pin("Q").and_then(|p| p.function.as_deref()), Some("IQ"));
    assert!(cell.pin("CLK").unwrap().clock);
    for pin in ["CLK", "D", "RESET_B"] {
        let capacitance = cell.pin(pin).and_then(|p| p.capacitance).unwrap_or_default();
        assert!(capacitance > 0.0, "{pin}: {capacitance}");
    }
}

#[test]
fn sky130_dfrtp_1_at_typical() {
    characterise("sky130hd", "tt_025C_1v80", "dfrtp_1");
}

#[test]
fn sg13g2_dfrbpq_1_at_typical() {
    characterise("sg13g2", "typ_1p20V_25C", "dfrbpq_1");
}

#[test]
fn sky130_dfxtp_1_without_a_clear() {
    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepare(&root(), &kit, "tt_025C_1v80", &["dfxtp_1".to_string()]).unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let mut base = prepared.base;
    base.run_dir = scratch.path().to_path_buf();
    let merged = run::run_groups(Path::new(env!("CARGO_BIN_EXE_acleak")), &base, prepared.cells, 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    let result = &merged.cells[0];

    // every level of CLK and D with either value, none out of reach
    assert_eq!(result.states.len(), 8);
    assert!(result.stored.as_ref().unwrap().unreachable.is_empty());

    // CLK ramps where D already sits in Q, D under either clock level and value
    let sides = |pin: &str| -> Vec<String> {
        let capacitance = result.capacitance.iter().find(|c| c.pin == pin).unwrap();
        assert!(capacitance.capacitance > 0.0 && capacitance.static_output, "{pin}: {capacitance:?}");
        capacitance.sides.iter().map(|s| s.side.clone()).collect()
    };
    assert_eq!(sides("CLK"), ["!D&!Q", "D&Q"]);
    assert_eq!(sides("D"), ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]);
}

// One flip-flop in this process's own session

struct Bench {
    session: Session,
    job: CellJob,
    instance: Instance,
}

fn bench(with_nodesets: bool, edit: impl Fn(Vec<String>) -> Vec<String>) -> Bench {
    bench_of("dfrtp_1", with_nodesets, edit)
}

fn bench_of(cell: &str, with_nodesets: bool, edit: impl Fn(Vec<String>) -> Vec<String>) -> Bench {
    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepare(&root(), &kit, "tt_025C_1v80", &[cell.to_string()]).unwrap();
    let job = prepared.cells[0].clone();
    let (mut instance, _) = worker::instance(0, &job);
    if !with_nodesets {
        instance.nodesets.clear();
    }
    let lines = edit(worker::deck_lines(&prepared.base, std::slice::from_ref(&job), std::slice::from_ref(&instance)).unwrap());
    let mut session = Session::start(None).unwrap();
    session.command("set num_threads=1").unwrap();
    session.load_circuit(&lines).unwrap();
    Bench { session, job, instance }
}

fn state(cell: &StoredCell, when: &str) -> StoredState {
    cell.states.iter().find(|s| s.when == when).unwrap_or_else(|| panic!("no state {when}")).clone()
}

fn written(bench: &mut Bench, cell: &StoredCell, state: &StoredState) -> BTreeMap<String, f64> {
    stored::write(&mut bench.session, &[(cell, state)]).unwrap().remove(0).unwrap()
}

fn levels(bench: &mut Bench, state: &StoredState) -> BTreeMap<String, f64> {
    let mut voltages: BTreeMap<String, f64> = bench.job.supplies.iter().map(|s| (s.port.clone(), s.voltage)).collect();
    for (pin, high) in &state.inputs {
        let level = if *high { bench.job.vdd } else { 0.0 };
        bench.session.command(&format!("alterparam {}={level}", bench.instance.param(pin))).unwrap();
        voltages.insert(pin.clone(), level);
    }
    voltages
}

// With CLK high a cold .op of dfrtp_1 lands on Q high, with CLK low on Q low, whatever was written
const COLD_MISSES: [&str; 2] = ["RESET_B&CLK&!D&!Q", "RESET_B&!CLK&D&Q"];

#[test]
fn cold_op_misses_a_written_state() {
    let _lock = engine();
    {
        let mut cold = bench(false, |lines| lines);
        let (job, instance) = (cold.job.clone(), cold.instance.clone());
        let stored_job = job.stored.clone().unwrap();
        let cell = StoredCell::new(&job, &stored_job, &instance).unwrap();
        for when in COLD_MISSES {
            let state = state(&cell, when);
            let voltages = levels(&mut cold, &state);
            cold.session.command("reset").unwrap();
            let point = sweep::operating_point(&mut cold.session, LADDER[0], &[(&job, &instance, &voltages)], &[]).unwrap();
            let q = point.cells[0].outputs["Q"];
            assert!(sweep::rail_error("Q", state.value, q, job.vdd).is_some(), "cold .op of {when} holds Q at {q} V");
        }
    }

    let held = bench(true, |lines| lines);
    let (mut session, job, instance) = (held.session, held.job, held.instance);
    let stored_job = job.stored.clone().unwrap();
    let mut cell = StoredCell::new(&job, &stored_job, &instance).unwrap();
    cell.states.retain(|s| COLD_MISSES.contains(&s.when.as_str()));
    let mut cells = [cell];
    stored::sweep(&mut session, &mut cells, 0).unwrap();
    assert_eq!(cells[0].failed, None);
    assert_eq!(cells[0].results.len(), 2);
    for result in &cells[0].results {
        let q = result.outputs["Q"];
        let high = result.when.ends_with("&Q");
        assert!(sweep::rail_error("Q", high, q, job.vdd).is_none(), "{} holds Q at {q} V", result.when);
        assert_eq!(result.nodes.len(), stored_job.nodes.len());
    }
}

#[test]
fn opposite_nodeset_is_rejected() {
    let _lock = engine();
    let mut bench = bench(true, |lines| lines);
    let (job, instance) = (bench.job.clone(), bench.instance.clone());
    let stored_job = job.stored.clone().unwrap();
    let cell = StoredCell::new(&job, &stored_job, &instance).unwrap();
    let state = state(&cell, "RESET_B&!CLK&D&Q");
    let outputs = stored_job.output_levels(&state.inputs, state.value).unwrap();
    let written = written(&mut bench, &cell, &state);

    // held as written, the point is the state
    stored::hold(&mut bench.session, &[(&cell, &state, &written)]).unwrap();
    let (point, nodes, _) = stored::settle(&mut bench.session, LADDER[0], &[(&cell, &state)]).unwrap().remove(0);
    stored::check(&state, &outputs, &point, &written, &nodes, job.vdd).unwrap();

    // the slave latch guessed at its other value lands there, and the check names the state
    let slave = ["a_1108_47#", "a_1283_21#"];
    let opposite: BTreeMap<String, f64> =
        written.iter().map(|(node, v)| (node.clone(), if slave.contains(&node.as_str()) { job.vdd - v } else { *v })).collect();
    stored::hold(&mut bench.session, &[(&cell, &state, &opposite)]).unwrap();
    let (point, nodes, _) = stored::settle(&mut bench.session, LADDER[0], &[(&cell, &state)]).unwrap().remove(0);
    let error = stored::check(&state, &outputs, &point, &written, &nodes, job.vdd).unwrap_err();
    assert!(error.starts_with("state RESET_B&!CLK&D&Q: "), "{error}");
    assert!(error.contains("output Q") || error.contains("node "), "{error}");
}

#[test]
fn stored_state_reads_the_same_after_reset() {
    let _lock = engine();
    let held = bench(true, |lines| lines);
    let (mut session, job, instance) = (held.session, held.job, held.instance);
    let stored_job = job.stored.clone().unwrap();
    let mut cell = StoredCell::new(&job, &stored_job, &instance).unwrap();
    cell.states.retain(|s| s.when == "RESET_B&!CLK&!D&Q");
    let state = cell.states[0].clone();
    let mut cells = [cell];
    stored::sweep(&mut session, &mut cells, 0).unwrap();
    assert_eq!(cells[0].failed, None);
    let before = cells[0].results[0].power;

    session.command("reset").unwrap();
    let (point, _, _) = stored::settle(&mut session, LADDER[0], &[(&cells[0], &state)]).unwrap().remove(0);
    assert!((point.power - before).abs() <= 1e-3 * before, "{before} W before reset, {} W after", point.power);
    assert!(sweep::rail_error("Q", true, point.outputs["Q"], job.vdd).is_none());
}

fn without_node(lines: Vec<String>, param: &str) -> Vec<String> {
    lines
        .into_iter()
        .filter(|line| !(line.starts_with(".nodeset") && line.contains(&format!("{{{param}}}"))))
        .map(|line| if line.starts_with(".param") { line.replace(&format!(" {param}=0"), "") } else { line })
        .collect()
}

#[test]
fn missing_or_garbled_nodeset_fails() {
    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepare(&root(), &kit, "tt_025C_1v80", &["dfrtp_1".to_string()]).unwrap();
    let job = &prepared.cells[0];
    let (instance, _) = worker::instance(0, job);
    let instances = std::slice::from_ref(&instance);
    let lines = worker::deck_lines(&prepared.base, std::slice::from_ref(job), instances).unwrap();
    let file = Path::new("worker-0/deck.sp");
    stored::check_deck(&lines, instances, file).unwrap();
    let net = instance.internal(&instance.nodesets[3]);

    let missing = stored::check_deck(&without_node(lines.clone(), "c0_node3"), instances, file).unwrap_err();
    assert!(missing.contains("worker-0/deck.sp") && missing.contains(&format!("no nodeset line for {net}")), "{missing}");

    let undefined: Vec<String> = lines.iter().map(|l| if l.starts_with(".param") { l.replace(" c0_node3=0", "") } else { l.clone() }).collect();
    let error = stored::check_deck(&undefined, instances, file).unwrap_err();
    assert!(error.contains("c0_node3") && error.contains("not defined"), "{error}");

    let garbled: Vec<String> = lines.iter().map(|l| if l.starts_with(".param") { l.replace("c0_node3=0", "c0_node3=zero") } else { l.clone() }).collect();
    let error = stored::check_deck(&garbled, instances, file).unwrap_err();
    assert!(error.contains("c0_node3") && error.contains("not a number"), "{error}");

    let unclosed: Vec<String> = lines.iter().map(|l| if l.contains("{c0_node3}") { l.replace("{c0_node3}", "{c0_node3") } else { l.clone() }).collect();
    let error = stored::check_deck(&unclosed, instances, file).unwrap_err();
    assert!(error.contains("worker-0/deck.sp:") && error.contains("cannot read nodeset line"), "{error}");

    let crossed: Vec<String> = lines.iter().map(|l| if l.contains("{c0_node3}") { l.replace("{c0_node3}", "{c0_node4}") } else { l.clone() }).collect();
    let error = stored::check_deck(&crossed, instances, file).unwrap_err();
    assert!(error.contains("reads parameter c0_node4, expected c0_node3"), "{error}");
}

#[test]
fn nodeset_parameter_missing_from_the_session_fails() {
    let _lock = engine();
    let mut bench = bench(true, |lines| without_node(lines, "c0_node3"));
    let (job, instance) = (bench.job.clone(), bench.instance.clone());
    let stored_job = job.stored.clone().unwrap();
    let cell = StoredCell::new(&job, &stored_job, &instance).unwrap();
    let state = state(&cell, "RESET_B&!CLK&D&Q");
    let written = written(&mut bench, &cell, &state);
    let error = stored::hold(&mut bench.session, &[(&cell, &state, &written)]).unwrap_err();
    assert!(error.contains("sky130_fd_sc_hd__dfrtp_1: nodeset parameter c0_node3 was not set"), "{error}");
}

// Capacitance runs of a flop without a clear, one at a time in this session

fn ramp(bench: &mut Bench, written: &[StateResult], step: &Measurement) -> Result<(), String> {
    let (job, instance) = (bench.job.clone(), bench.instance.clone());
    let stored_job = job.stored.as_ref().unwrap();
    if stored::open_run(&mut bench.session, &job, stored_job, &instance, written, step)? {
        stored::reset(&mut bench.session)?;
    }
    for pin in &job.inputs {
        let wave = if pin == &step.pin {
            capacitance::ramp_pwl(job.vdd)
        } else {
            capacitance::flat_pwl(if step.side[pin] { job.vdd } else { 0.0 })
        };
        bench.session.command(&format!("alter @{}[pwl] = {wave}", instance.source(pin))).unwrap();
    }
    bench.session.command("destroy all").unwrap();
    bench.session.command(&format!("option {}", deck::options(LADDER[0]))).unwrap();
    sweep::transient(&mut bench.session, &capacitance::tran())?;
    let time = bench.session.vector("time").map_err(|e| e.to_string())?;
    stored::kept(&bench.session, &job, stored_job, &instance, step, &time)
}

#[test]
fn flop_without_clear_keeps_q_only_on_its_planned_sides() {
    let _lock = engine();
    let mut bench = bench_of("dfxtp_1", true, |lines| lines);
    let (job, instance) = (bench.job.clone(), bench.instance.clone());
    let stored_job = job.stored.clone().unwrap();
    let mut cells = [StoredCell::new(&job, &stored_job, &instance).unwrap()];
    stored::sweep(&mut bench.session, &mut cells, 0).unwrap();
    assert_eq!(cells[0].failed, None);
    let written = cells[0].results.clone();

    // every planned side, from either value of Q
    let plan = stored_job.plan(&job.inputs).unwrap();
    assert_eq!(plan.len(), 6);
    for step in &plan {
        ramp(&mut bench, &written, step).unwrap_or_else(|reason| panic!("{reason}"));
    }

    // with D high the rising edge loads Q, so that side is not in the plan and fails when run
    let levels = |clk: bool, d: bool| -> BTreeMap<String, bool> { [("CLK".to_string(), clk), ("D".to_string(), d)].into() };
    let loads = Measurement {
        held: Some(("Q".into(), false)),
        start: Some(stored_job.index(&job.inputs, &levels(false, true), false).unwrap()),
        ..Measurement::logic("CLK", [("D".to_string(), true)].into(), true)
    };
    assert!(!plan.iter().any(|m| m.pin == "CLK" && m.side_when() == "D&!Q"));
    let error = ramp(&mut bench, &written, &loads).unwrap_err();
    assert!(error.starts_with("pin CLK side D&!Q: output Q at ") && error.contains("stored value moved"), "{error}");

    // a run opened from the other value fails at its first point
    let opposite = Measurement {
        start: Some(stored_job.index(&job.inputs, &levels(false, false), true).unwrap()),
        ..plan.iter().find(|m| m.pin == "CLK" && m.side_when() == "!D&!Q").unwrap().clone()
    };
    let error = ramp(&mut bench, &written, &opposite).unwrap_err();
    assert!(error.starts_with("pin CLK side !D&!Q: output Q at ") && error.contains("at 0.000 ns"), "{error}");

    // a start that was never written fails before the run
    let unwritten: Vec<StateResult> = written.iter().filter(|s| Some(s.index) != plan[0].start).cloned().collect();
    let error = ramp(&mut bench, &unwritten, &plan[0]).unwrap_err();
    assert!(error.contains("was not written"), "{error}");
}
