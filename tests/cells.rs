// Cells beyond logic gates: no input, no output, zero draw, nested subcircuits, bus holders, refusals
use std::path::{Path, PathBuf};

use acleak::characterise::bus_hold;
use acleak::characterise::job::{CellJob, Job};
use acleak::characterise::liberty;
use acleak::results::CellResult;
use acleak::characterise::run::{self, check_device_areas, multi_supply, prepare, Prepared};
use acleak::commands::characterise::{self as command, Options};
use acleak::characterise::{stored, worker};
use acleak::kit::Kit;
use acleak::liberty::view::Library;
use acleak::liberty::write;
use acleak::spice::netlist::{Netlist, NetlistError};

const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn worker_exe() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_acleak"))
}

fn case_kit() -> Kit {
    Kit::load(&root().join("tests/cases/cells/cellcase.toml")).unwrap()
}

fn names(cells: &[&str]) -> Vec<String> {
    cells.iter().map(|c| c.to_string()).collect()
}

fn prepared(kit: &Kit, cells: &[&str]) -> Prepared {
    prepare(&root(), kit, CORNER, &names(cells)).unwrap()
}

fn refusal<'a>(prepared: &'a Prepared, cell: &str) -> &'a str {
    prepared
        .refused
        .iter()
        .find(|f| f.cell == cell)
        .map(|f| f.reason.as_str())
        .unwrap_or_else(|| panic!("{cell} was not refused; refused: {:?}", prepared.refused))
}

/// Simulate the prepared cells in one worker under a scratch folder.
fn simulate(prepared: Prepared, scratch: &Path) -> Vec<CellResult> {
    let mut base: Job = prepared.base;
    base.run_dir = scratch.to_path_buf();
    let merged = run::run_groups(worker_exe(), &base, prepared.cells, 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    merged.cells
}

fn result<'a>(cells: &'a [CellResult], name: &str) -> &'a CellResult {
    cells.iter().find(|c| c.cell == name).unwrap_or_else(|| panic!("no result for {name}"))
}

// No input

#[test]
fn cells_without_inputs_have_one_state() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["tie", "hold"]);
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let shipped = prepared.shipped.clone();
    let corner = prepared.corner.clone();
    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());

    let tie = result(&cells, "cc_tie");
    assert_eq!(tie.states.len(), 1);
    assert_eq!(tie.states[0].when, "");
    assert!(tie.capacitance.is_empty());
    let measured: Vec<&str> = tie.functions.iter().map(|f| f.measured.as_str()).collect();
    assert_eq!(measured, ["1", "0"]);

    let hold = result(&cells, "cc_hold");
    assert_eq!(hold.states.len(), 1);
    assert!(hold.states[0].power > 0.0, "an off nfet across the rails draws {} W", hold.states[0].power);
    assert!(hold.functions.is_empty());

    // one leakage group, with no `when`
    let text = write::library(&liberty::library("cellcase", &corner, &shipped, &cells).unwrap());
    let file = scratch.path().join("written.lib");
    std::fs::write(&file, &text).unwrap();
    let written = Library::read(&file).unwrap();
    let tie_view = written.cell("cc_tie").unwrap();
    assert_eq!(tie_view.leakage.len(), 1);
    assert_eq!(tie_view.leakage[0].when, None);
}

// Exactly zero

#[test]
fn zero_draw_is_written_as_zero() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["tie"]);
    let shipped = prepared.shipped.clone();
    let corner = prepared.corner.clone();
    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());

    let state = &result(&cells, "cc_tie").states[0];
    assert_eq!(state.power, 0.0);
    assert!(state.power.is_sign_positive(), "power is -0");
    let json = serde_json::to_string(state).unwrap();
    assert!(json.contains("\"power\":0.0"), "{json}");
    assert!(!json.contains("-0.0"), "{json}");

    let text = write::library(&liberty::library("cellcase", &corner, &shipped, &cells).unwrap());
    assert!(text.contains("cell_leakage_power : 0;"), "{text}");
    assert!(text.contains("value : 0;"), "{text}");
}

// No output

#[test]
fn cells_without_outputs_have_a_state_per_input_combination() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["diode"]);
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());

    let diode = result(&cells, "cc_diode");
    let whens: Vec<&str> = diode.states.iter().map(|s| s.when.as_str()).collect();
    assert_eq!(whens, ["!DIODE", "DIODE"]);
    assert!(diode.functions.is_empty());
    assert_eq!(diode.capacitance.len(), 1);
    assert_eq!(diode.capacitance[0].pin, "DIODE");
    assert!(diode.capacitance[0].capacitance > 0.0);
    // reverse biased at 1.8 V, far below a microamp
    assert!(diode.states[1].power < 1e-12, "DIODE draws {} W", diode.states[1].power);
}

// Device area against the cell's own area

#[test]
fn device_area_limit() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["diode_under", "diode_over", "diode_garbled"]);
    let ready: Vec<&str> = prepared.cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(ready, ["cc_diode_under"]);

    let over = refusal(&prepared, "cc_diode_over");
    for part in ["cells.spice", "XD0", "area=2.01", "2 um^2"] {
        assert!(over.contains(part), "`{part}` missing from: {over}");
    }
    let garbled = refusal(&prepared, "cc_diode_garbled");
    assert!(garbled.contains("cannot read area=0.43x7") && garbled.contains("cells.spice"), "{garbled}");
}

#[test]
fn device_area_limit_on_parsed_netlists() {
    let text = "\
.subckt under A B\nXD0 A B model area=1.999999\n.ends\n\
.subckt equal A B\nXD0 A B model area=2\n.ends\n\
.subckt over A B\nXD0 A B model area=2.000001\n.ends\n\
.subckt suffix A B\nXD0 A B model area=2000001u\n.ends\n";
    let netlist = Netlist::parse(text, Path::new("small.spice")).unwrap();
    let check = |name: &str| check_device_areas(&[netlist.cell(name).unwrap()], 2.0);
    assert!(check("under").is_ok());
    assert!(check("equal").is_ok());
    assert!(check("over").unwrap_err().contains("XD0"));
    assert!(check("suffix").is_err());
}

#[test]
fn diode_2_refused_for_its_netlist_area() {
    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepared(&kit, &["diode_2", "inv_1"]);
    let reason = refusal(&prepared, "sky130_fd_sc_hd__diode_2");
    for part in ["XD0", "area=4.347e+11", "2.5024 um^2"] {
        assert!(reason.contains(part), "`{part}` missing from: {reason}");
    }
    let ready: Vec<&str> = prepared.cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(ready, ["sky130_fd_sc_hd__inv_1"]);
}

// Nested subcircuits

fn subckt_names(job: &Job, cells: &[CellJob]) -> Vec<String> {
    let instances: Vec<_> = cells.iter().enumerate().map(|(i, c)| worker::instance(i, c).0).collect();
    let lines = worker::deck_lines(job, cells, &instances).unwrap();
    lines
        .iter()
        .filter_map(|line| line.strip_prefix(".subckt "))
        .map(|rest| rest.split_whitespace().next().unwrap().to_string())
        .collect()
}

#[test]
fn nested_subcircuits_go_in_once_each() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["buf4", "inv"]);
    assert_eq!(subckt_names(&prepared.base, &prepared.cells), ["cc_inv", "cc_buf", "cc_buf4"]);

    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());
    let buf4 = result(&cells, "cc_buf4");
    assert_eq!(buf4.states.len(), 2);
    assert!(buf4.functions[0].agrees, "{:?}", buf4.functions);
}

#[test]
fn a_cell_that_contains_itself_is_refused() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["loop", "inv"]);
    let reason = refusal(&prepared, "cc_loop");
    assert!(reason.contains("cc_loop > cc_loop") && reason.contains("cells.spice"), "{reason}");
    assert_eq!(prepared.cells.len(), 1);

    let netlist = Netlist::parse(".subckt a X\nX1 X b\n.ends\n.subckt b X\nX1 X a\n.ends\n", Path::new("ring.spice")).unwrap();
    match netlist.closure("a") {
        Err(NetlistError::Cycle { path, .. }) => assert_eq!(path, "a > b > a"),
        other => panic!("expected a cycle, got {other:?}"),
    }
}

#[test]
fn macro_sparecell_brings_its_cells() {
    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepared(&kit, &["macro_sparecell"]);
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let mut names = subckt_names(&prepared.base, &prepared.cells);
    assert_eq!(names.pop().as_deref(), Some("sky130_fd_sc_hd__macro_sparecell"));
    names.sort();
    let expected: Vec<String> = ["conb_1", "inv_2", "nand2_2", "nor2_2"].iter().map(|c| kit.cell_name(c)).collect();
    assert_eq!(names, expected);

    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());
    let spare = result(&cells, "sky130_fd_sc_hd__macro_sparecell");
    assert_eq!(spare.states.len(), 1);
    assert!(spare.functions.iter().all(|f| f.agrees), "{:?}", spare.functions);
}

// Bus holders

#[test]
fn sighold_is_written_with_a_state_per_held_level() {
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    let prepared = prepare(&root(), &kit, "typ_1p20V_25C", &names(&["sighold"])).unwrap();
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let job = &prepared.cells[0];
    assert_eq!(job.bus_hold.as_deref(), Some("SH"));
    assert!(job.inputs.is_empty() && job.outputs.is_empty());
    let shipped = prepared.shipped.clone();
    let corner = prepared.corner.clone();
    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());

    let holder = result(&cells, "sg13g2_sighold");
    assert_eq!(holder.inputs, ["SH"]);
    assert_eq!(holder.bus_hold.as_deref(), Some("SH"));
    let whens: Vec<&str> = holder.states.iter().map(|s| s.when.as_str()).collect();
    assert_eq!(whens, ["!SH", "SH"]);
    for state in &holder.states {
        let high = state.inputs["SH"];
        let rail = if high { 1.2 } else { 0.0 };
        // the keeper holds SH within a millivolt of its rail, and the copy held there takes the same power
        assert!((state.outputs["SH"] - rail).abs() < 1e-3, "{}: SH at {} V", state.when, state.outputs["SH"]);
        let held: Vec<f64> = state.held.iter().map(|h| h.rail).collect();
        assert_eq!(held, [0.0, 1.2]);
        let same = state.held.iter().find(|h| h.rail == rail).unwrap();
        assert!((same.power - state.power).abs() < 1e-3 * state.power, "{}: {} W against {} W held", state.when, state.power, same.power);
        assert!(state.currents.keys().all(|port| port != "SH"), "{:?}", state.currents);
        // the split is read on the copy of the state, or the parts would miss P by the other state
        let split = state.split.as_ref().unwrap_or_else(|| panic!("{} has no split", state.when));
        assert!(split.residual.abs() < 1e-4 * state.power, "{}: residual {} W", state.when, split.residual);
    }
    // SH low draws more than SH high, as the shipped groups have it
    assert!(holder.states[0].power > holder.states[1].power);

    // the driver of the ramp delivers more than the 2.4 fF that SH presents at rest
    assert_eq!(holder.capacitance.len(), 1);
    let sh = &holder.capacitance[0];
    assert_eq!(sh.pin, "SH");
    assert!(sh.rise_mean > 2.4e-15 && sh.fall_mean > 2.4e-15, "{sh:?}");

    let text = write::library(&liberty::library("sg13g2", &corner, &shipped, &cells).unwrap());
    let file = scratch.path().join("written.lib");
    std::fs::write(&file, &text).unwrap();
    let written = Library::read(&file).unwrap();
    let view = written.cell("sg13g2_sighold").unwrap();
    let pin = view.bus_hold_pin().expect("SH written as a bus holder's pin");
    assert_eq!(pin.name, "SH");
    assert_eq!(pin.function, None);
    let groups: Vec<Option<&str>> = view.leakage.iter().map(|group| group.when.as_deref()).collect();
    assert_eq!(groups, [Some("!SH"), Some("SH")]);
}

#[test]
fn other_inout_pins_are_refused() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["pad", "keep_en", "keep"]);
    let pad = refusal(&prepared, "cc_pad");
    assert!(pad.contains("pin PAD of cc_pad has direction `inout`") && pad.contains("driver_type : bus_hold"), "{pad}");
    assert!(pad.contains("cells_tt_025C_1v80.lib:"), "{pad}");
    let beside = refusal(&prepared, "cc_keep_en");
    assert!(beside.contains("pin SH of cc_keep_en has direction `inout`"), "{beside}");
    let ready: Vec<(&str, Option<&str>)> = prepared.cells.iter().map(|c| (c.name.as_str(), c.bus_hold.as_deref())).collect();
    assert_eq!(ready, [("cc_keep", Some("SH"))]);
}

#[test]
fn a_holder_that_cannot_hold_its_pin_fails() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["keep", "pulldown"]);
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let scratch = tempfile::tempdir().unwrap();
    let mut base: Job = prepared.base;
    base.run_dir = scratch.path().to_path_buf();
    let merged = run::run_groups(worker_exe(), &base, prepared.cells, 1).unwrap();

    let keep = result(&merged.cells, "cc_keep");
    assert_eq!(keep.states.iter().map(|s| s.when.as_str()).collect::<Vec<_>>(), ["!SH", "SH"]);
    assert!((keep.states[1].outputs["SH"] - 1.8).abs() < 1e-3, "{:?}", keep.states[1].outputs);

    let failed: Vec<&str> = merged.failures.iter().map(|f| f.cell.as_str()).collect();
    assert_eq!(failed, ["cc_pulldown"]);
    let reason = &merged.failures[0].reason;
    assert!(reason.contains("state SH failed on every gmin rung") && reason.contains("pin SH left to the keeper at -0.0000 V") && reason.contains("from its rail 1.8 V"), "{reason}");
}

#[test]
fn a_missing_or_garbled_holder_nodeset_fails() {
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    let prepared = prepare(&root(), &kit, "typ_1p20V_25C", &names(&["sighold"])).unwrap();
    let job = &prepared.cells[0];
    let (main, _) = worker::instance(0, job);
    let (keeper, held) = bus_hold::copies(job, &main, &mut 1, |_| Ok(Vec::new())).unwrap();
    let mut instances = vec![main, keeper.high];
    instances.extend(held.copies.into_iter().map(|copy| copy.instance));
    let lines = worker::deck_lines(&prepared.base, std::slice::from_ref(job), &instances).unwrap();
    let file = Path::new("worker-0/deck.sp");
    stored::check_deck(&lines, &instances, file).unwrap();
    let nodesets: Vec<&String> = lines.iter().filter(|line| line.starts_with(".nodeset")).collect();
    assert_eq!(nodesets, [".nodeset v(c0_sh)=0", ".nodeset v(c1_sh)=1.2"]);

    let edit = |from: &str, to: Option<&str>| -> Vec<String> {
        lines.iter().filter_map(|line| if line == from { to.map(str::to_string) } else { Some(line.clone()) }).collect()
    };
    let missing = stored::check_deck(&edit(".nodeset v(c1_sh)=1.2", None), &instances, file).unwrap_err();
    assert!(missing.contains("no nodeset line for c1_sh of sg13g2_sighold"), "{missing}");
    let moved = stored::check_deck(&edit(".nodeset v(c1_sh)=1.2", Some(".nodeset v(c1_sh)=1.1")), &instances, file).unwrap_err();
    assert!(moved.contains("nodeset of c1_sh is 1.1 V, expected 1.2 V"), "{moved}");
    let garbled = stored::check_deck(&edit(".nodeset v(c0_sh)=0", Some(".nodeset v(c0_sh)=low")), &instances, file).unwrap_err();
    assert!(garbled.contains("worker-0/deck.sp:") && garbled.contains("cannot read nodeset line"), "{garbled}");
}

// Supplies in more than one domain

#[test]
fn multi_supply_cells_are_refused() {
    let kit = case_kit();
    let prepared = prepared(&kit, &["shift", "inv"]);
    let reason = refusal(&prepared, "cc_shift");
    assert!(reason.contains("VLOW") && reason.contains("VPWR") && reason.contains("cells_tt_025C_1v80.lib"), "{reason}");
    assert_eq!(prepared.cells.len(), 1);

    let kit = Kit::by_name(&root(), "sky130hd").unwrap();
    let prepared = prepare(&root(), &kit, CORNER, &names(&["lpflow_lsbuf_lh_isowell_4"])).unwrap();
    let reason = refusal(&prepared, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4");
    assert!(reason.contains("LOWLVPWR") && reason.contains("VPWR"), "{reason}");
}

#[test]
fn multi_supply_in_both_pin_orders() {
    let library = Library::read(&root().join("tests/cases/cells/cells_tt_025C_1v80.lib")).unwrap();
    let mut view = library.cell("cc_shift").unwrap().clone();
    assert!(multi_supply(&view).is_some());
    view.pg_pins.reverse();
    assert!(multi_supply(&view).is_some());

    // two power pins of one domain are one supply
    let vpwr = view.pg_pins.iter().find(|pg| pg.name == "VPWR").unwrap().clone();
    for pg in view.pg_pins.iter_mut().filter(|pg| pg.name == "VLOW") {
        pg.voltage_name = vpwr.voltage_name.clone();
    }
    assert_eq!(multi_supply(&view), None);
    assert_eq!(multi_supply(library.cell("cc_inv").unwrap()), None);
}

// A refused cell and the rest of the run

#[test]
fn refused_cells_leave_the_others_running() {
    let project = tempfile::tempdir().unwrap();
    std::fs::create_dir_all(project.path().join("kits")).unwrap();
    std::fs::create_dir_all(project.path().join("decks")).unwrap();
    std::fs::copy(root().join("tests/cases/cells/cellcase.toml"), project.path().join("kits/cellcase.toml")).unwrap();
    std::fs::copy(root().join("decks/worker.sp"), project.path().join("decks/worker.sp")).unwrap();

    let options = Options {
        root: project.path().to_path_buf(),
        kit: "cellcase".into(),
        corners: vec![CORNER.into()],
        cells: names(&["inv", "diode_over", "shift", "tie"]),
        jobs: 2,
        worker_exe: worker_exe().to_path_buf(),
        all: false,
        combinational: false,
        out: None,
        fresh: false,
    };
    let outcomes = command::characterise(&options).unwrap();
    let outcome = &outcomes[0];
    let refused: Vec<&str> = outcome.failures.iter().map(|f| f.cell.as_str()).collect();
    assert_eq!(refused, ["cc_diode_over", "cc_shift"]);
    assert_eq!(outcome.written, 2);
    let written = Library::read(&outcome.liberty).unwrap();
    let cells: Vec<&str> = written.cells.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(cells, ["cc_inv", "cc_tie"]);

    // a name the shipped library lacks is a typo, which stops the run and keeps what was written
    let before = std::fs::read(&outcome.liberty).unwrap();
    let typo = Options { cells: names(&["inv", "nosuch"]), ..options };
    let error = format!("{:#}", command::characterise(&typo).err().expect("an unknown cell stops the run"));
    assert!(error.contains("unknown cell `cc_nosuch`"), "{error}");
    assert_eq!(std::fs::read(&outcome.liberty).unwrap(), before);
}

// A transient that one cell stops

#[test]
fn a_cell_that_stops_the_capacitance_transient_fails_alone() {
    // sg13g2_antennanp's capacitance transient stops with "Timestep too small" at typ, because the
    // charge of its darea diode steps at -3 n Vt (Method, Transients that stall); the two gates
    // measured in the same transient are measured again alone inside the worker, so only the
    // antenna cell runs again in a worker of its own
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    let prepared = prepare(&root(), &kit, "typ_1p20V_25C", &names(&["antennanp", "inv_1", "nand2_1"])).unwrap();
    assert_eq!(prepared.cells.len(), 3);
    let scratch = tempfile::tempdir().unwrap();
    let mut base: Job = prepared.base;
    base.run_dir = scratch.path().to_path_buf();
    let merged = run::run_planned(worker_exe(), &base, vec![prepared.cells], 1).unwrap();
    let written: Vec<&str> = merged.cells.iter().map(|c| c.cell.as_str()).collect();
    assert_eq!(written, ["sg13g2_inv_1", "sg13g2_nand2_1"], "{:?}", merged.failures);
    assert_eq!(merged.failures.len(), 1);
    assert_eq!(merged.failures[0].cell, "sg13g2_antennanp");
    assert!(merged.failures[0].reason.contains("capacitance run 1"), "{}", merged.failures[0].reason);
    assert_eq!(merged.model_loads, 2);
}

// Attributes that steer synthesis

#[test]
fn dont_use_cells_are_written_with_their_shipped_attributes() {
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    // sdfbbp_1, the eighth, takes a minute of stored states and goes through the same writer
    let chosen = ["decap_4", "decap_8", "fill_1", "fill_2", "fill_4", "fill_8", "sighold"];
    let prepared = prepare(&root(), &kit, "typ_1p20V_25C", &names(&chosen)).unwrap();
    assert!(prepared.refused.is_empty(), "{:?}", prepared.refused);
    let shipped = prepared.shipped.clone();
    let corner = prepared.corner.clone();
    let scratch = tempfile::tempdir().unwrap();
    let cells = simulate(prepared, scratch.path());

    let text = write::library(&liberty::library("sg13g2", &corner, &shipped, &cells).unwrap());
    let file = scratch.path().join("written.lib");
    std::fs::write(&file, &text).unwrap();
    let written = Library::read(&file).unwrap();
    assert_eq!(written.cells.len(), chosen.len());
    for cell in &written.cells {
        let shipped_cell = shipped.cell(&cell.name).unwrap();
        assert!(shipped_cell.steering.iter().any(|(name, value)| name == "dont_use" && value == "true"), "{}", cell.name);
        assert_eq!(cell.steering, shipped_cell.steering, "{}", cell.name);
    }
    let decap = written.cell("sg13g2_decap_4").unwrap();
    let expected: Vec<(String, String)> =
        [("dont_touch", "true"), ("dont_use", "true"), ("is_decap_cell", "true")].iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
    let mut steering = decap.steering.clone();
    steering.sort();
    assert_eq!(steering, expected);
}
