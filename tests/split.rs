// Split of every sample state into subthreshold, gate and junction parts, on both kits
use std::path::{Path, PathBuf};

use acleak::commands::characterise::{self as command, Options};
use acleak::results::CornerResults;
use acleak::results::split::closure_error;
use acleak::kit::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn characterise(kit: &str, corner: &str) -> CornerResults {
    let cells = Kit::by_name(&root(), kit).unwrap().sample_cells;
    characterise_with(kit, corner, cells, None)
}

/// Characterise `cells` in a scratch project, optionally with the kit's model library moved.
fn characterise_with(kit: &str, corner: &str, cells: Vec<String>, library: Option<&Path>) -> CornerResults {
    let project = tempfile::tempdir().unwrap();
    for folder in ["kits", "decks"] {
        std::fs::create_dir_all(project.path().join(folder)).unwrap();
    }
    let kit_file = format!("kits/{kit}.toml");
    let mut kit_text = std::fs::read_to_string(root().join(&kit_file)).unwrap();
    if let Some(library) = library {
        let line = kit_text.lines().find(|l| l.starts_with("library = ")).expect("models library line").to_string();
        kit_text = kit_text.replace(&line, &format!("library = {:?}", library.display().to_string()));
    }
    std::fs::write(project.path().join(&kit_file), kit_text).unwrap();
    std::fs::copy(root().join("decks/worker.sp"), project.path().join("decks/worker.sp")).unwrap();
    let options = Options {
        root: project.path().to_path_buf(),
        kit: kit.into(),
        corners: vec![corner.into()],
        cells,
        jobs: 3,
        worker_exe: Path::new(env!("CARGO_BIN_EXE_acleak")).to_path_buf(),
        all: false,
        combinational: false,
        out: None,
        fresh: false,
    };
    let outcome = command::characterise(&options).unwrap().remove(0);
    assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
    serde_json::from_str(&std::fs::read_to_string(&outcome.results).unwrap()).unwrap()
}

/// Check every split state and return the states whose parts miss P by more than 0.1 %.
fn misses(results: &CornerResults, gate_off: bool) -> Vec<String> {
    let mut missed = Vec::new();
    for cell in &results.cells {
        assert!(cell.split_missing.is_none(), "{}: {:?}", cell.cell, cell.split_missing);
        for state in &cell.states {
            let split = state.split.as_ref().unwrap_or_else(|| panic!("{} {}: no split", cell.cell, state.when));
            if gate_off {
                assert_eq!(split.power.gate, 0.0, "{} {}", cell.cell, state.when);
                assert!(split.gate_off.is_some());
            }
            let supply = split.power.total() / cell.vdd;
            assert!((split.current.total() - supply).abs() <= 1e-9 * supply.abs(), "{} {}", cell.cell, state.when);
            let problem = closure_error(split, state.power);
            assert_eq!(split.closure, problem, "{} {}: the run's own closure differs", cell.cell, state.when);
            if let Some(problem) = problem {
                missed.push(format!("{} {}: {problem}", cell.cell, state.when));
            }
        }
    }
    missed
}

#[test]
fn sg13g2_parts_sum_to_the_power() {
    let results = characterise("sg13g2", "typ_1p20V_25C");
    let missed = misses(&results, false);
    assert!(missed.is_empty(), "{missed:#?}");
    let nand3 = results.cells.iter().find(|c| c.cell == "sg13g2_nand3_1").unwrap();
    for state in &nand3.states {
        let split = state.split.as_ref().unwrap();
        println!(
            "{}: {:.4e} W, subthreshold {:.4e}, gate {:.4e}, junction {:.4e}",
            state.when, state.power, split.power.subthreshold, split.power.gate, split.power.junction
        );
        assert!(split.power.gate > 0.0, "{}", state.when);
    }
}

#[test]
fn sky130_parts_sum_to_the_power_at_every_sample_corner() {
    for corner in ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"] {
        let results = characterise("sky130hd", corner);
        let missed = misses(&results, true);
        assert!(missed.is_empty(), "{corner}: {missed:#?}");
    }
}

#[test]
fn flags_of_both_kits_and_of_nokit() {
    let sky = Kit::by_name(&root(), "sky130hd").unwrap();
    let flags = acleak::kit::flags::scan(&sky, "tt_025C_1v80").unwrap();
    assert!(flags.gate_off(sky.devices.family).is_some());

    let ihp = Kit::by_name(&root(), "sg13g2").unwrap();
    let flags = acleak::kit::flags::scan(&ihp, "typ_1p20V_25C").unwrap();
    assert!(flags.gate_off(ihp.devices.family).is_none());
    assert!(flags.cards.iter().all(|c| c.switches.iter().all(|s| s.set && s.value == 1.0)), "{flags:#?}");

    let err = Kit::by_name(&root(), "nokit").unwrap_err().to_string();
    assert!(err.contains("nokit"), "{err}");
}

#[test]
fn garbled_swigate_in_a_card_copy_names_file_and_line() {
    let folder = tempfile::tempdir().unwrap();
    let file = folder.path().join("cornerMOSlv.lib");
    std::fs::write(&file, ".lib mos_tt\n.include cards.lib\n.endl mos_tt\n").unwrap();
    let cards = folder.path().join("cards.lib");
    std::fs::write(&cards, ".model n1 psp103va type=1\n+ swigate = yes\n").unwrap();
    let mut kit = Kit::by_name(&root(), "sg13g2").unwrap();
    kit.model_library = file.clone();
    let err = acleak::kit::flags::scan(&kit, "typ_1p20V_25C").unwrap_err();
    assert!(err.contains(&format!("{}:1", cards.display())) && err.contains("swigate"), "{err}");
}

/// Copy the lv MOS files of the sg13g2 corner library into `folder` with every `swigate` at 0.
fn cards_without_gate_current(folder: &Path) -> PathBuf {
    let kit = Kit::by_name(&root(), "sg13g2").unwrap();
    let models = kit.model_library.parent().unwrap();
    for name in ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib"] {
        std::fs::copy(models.join(name), folder.join(name)).unwrap();
    }
    let parameters = std::fs::read_to_string(models.join("sg13g2_moslv_parm.lib")).unwrap();
    let mut switched = 0;
    let mut text = String::new();
    for line in parameters.lines() {
        if !line.to_ascii_lowercase().contains("swigate") {
            text.push_str(line);
            text.push('\n');
            continue;
        }
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        for index in 0..words.len().saturating_sub(2) {
            if words[index].eq_ignore_ascii_case("swigate") && words[index + 1] == "=" {
                words[index + 2] = "0.0".into();
                switched += 1;
            }
        }
        text.push_str(&words.join(" "));
        text.push('\n');
    }
    assert!(switched >= 2, "sg13g2_moslv_parm.lib: expected swigate on the nmos and pmos cards, found {switched}");
    std::fs::write(folder.join("sg13g2_moslv_parm.lib"), text).unwrap();
    folder.join("cornerMOSlv.lib")
}

fn nand3_state(results: &CornerResults, when: &str) -> acleak::results::StateResult {
    let cell = results.cells.iter().find(|c| c.cell == "sg13g2_nand3_1").expect("sg13g2_nand3_1 in the results");
    cell.states.iter().find(|s| s.when == when).unwrap_or_else(|| panic!("no state {when}")).clone()
}

/// Both parts of the second method must come within 10 % of the split.
fn second_method_misses(split_rest: f64, split_gate: f64, without_gate: f64, with_gate: f64) -> Vec<String> {
    let gate = with_gate - without_gate;
    let mut missed = Vec::new();
    if (without_gate - split_rest).abs() > 0.1 * split_rest.abs() {
        missed.push(format!("power without gate current {without_gate:.4e} W against subthreshold and junction {split_rest:.4e} W"));
    }
    if (gate - split_gate).abs() > 0.1 * split_gate.abs() {
        missed.push(format!("gate part by difference {gate:.4e} W against the split's {split_gate:.4e} W"));
    }
    missed
}

#[test]
fn second_method_limits_in_both_directions() {
    assert!(second_method_misses(100.0, 50.0, 100.0, 150.0).is_empty());
    assert!(second_method_misses(100.0, 50.0, 109.9, 159.8).is_empty());
    assert_eq!(second_method_misses(100.0, 50.0, 110.1, 160.0).len(), 1);
    assert_eq!(second_method_misses(100.0, 50.0, 89.9, 139.8).len(), 1);
    assert_eq!(second_method_misses(100.0, 50.0, 100.0, 155.1).len(), 1);
    assert_eq!(second_method_misses(100.0, 50.0, 100.0, 144.9).len(), 1);
}

#[test]
fn second_method_nand3_with_gate_current_switched_off() {
    let cells = vec!["nand3_1".to_string()];
    let clean = characterise_with("sg13g2", "typ_1p20V_25C", cells.clone(), None);
    let scratch = tempfile::tempdir().unwrap();
    let library = cards_without_gate_current(scratch.path());
    let off = characterise_with("sg13g2", "typ_1p20V_25C", cells, Some(&library));

    let state = nand3_state(&clean, "A&B&C");
    let split = state.split.as_ref().expect("split of A&B&C");
    let without = nand3_state(&off, "A&B&C");
    let off_split = without.split.as_ref().expect("split with swigate = 0");
    assert_eq!(off_split.power.gate, 0.0);
    assert!(off_split.gate_off.is_some());

    let rest = split.power.subthreshold + split.power.junction;
    println!("A&B&C P {:.6e} W, swigate = 0 P {:.6e} W", state.power, without.power);
    println!("subthreshold and junction: split {rest:.6e} W, swigate = 0 {:.6e} W", without.power);
    println!("gate: split {:.6e} W, by difference {:.6e} W", split.power.gate, state.power - without.power);
    let missed = second_method_misses(rest, split.power.gate, without.power, state.power);
    assert!(missed.is_empty(), "{missed:#?}");
}
