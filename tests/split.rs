// Split of every sample state into subthreshold, gate and junction parts, on both kits
use std::path::{Path, PathBuf};

use acleak::characterise::run::{self, CornerResults, Options};
use acleak::characterise::split::closure_error;
use acleak::kit::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn characterise(kit: &str, corner: &str) -> CornerResults {
    let project = tempfile::tempdir().unwrap();
    for folder in ["kits", "decks"] {
        std::fs::create_dir_all(project.path().join(folder)).unwrap();
    }
    let kit_file = format!("kits/{kit}.toml");
    std::fs::copy(root().join(&kit_file), project.path().join(&kit_file)).unwrap();
    std::fs::copy(root().join("decks/worker.sp"), project.path().join("decks/worker.sp")).unwrap();
    let cells = Kit::by_name(&root(), kit).unwrap().sample_cells;
    let options = Options {
        root: project.path().to_path_buf(),
        kit: kit.into(),
        corners: vec![corner.into()],
        cells,
        jobs: 3,
        worker_exe: Path::new(env!("CARGO_BIN_EXE_acleak")).to_path_buf(),
        all: false,
    };
    let outcome = run::characterise(&options).unwrap().remove(0);
    assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
    serde_json::from_str(&std::fs::read_to_string(&outcome.results).unwrap()).unwrap()
}

/// Check every split state and return the states whose parts miss P by more than 0.1 %.
fn misses(results: &CornerResults, gate_off: bool) -> Vec<String> {
    let mut missed = Vec::new();
    for cell in &results.cells {
        if cell.stored.is_some() {
            assert!(cell.split_missing.is_some(), "{}", cell.cell);
            continue;
        }
        assert!(cell.split_missing.is_none(), "{}: {:?}", cell.cell, cell.split_missing);
        for state in &cell.states {
            let split = state.split.as_ref().unwrap_or_else(|| panic!("{} {}: no split", cell.cell, state.when));
            if gate_off {
                assert_eq!(split.power.gate, 0.0, "{} {}", cell.cell, state.when);
                assert!(split.gate_off.is_some());
            }
            let supply = split.power.total() / cell.vdd;
            assert!((split.current.total() - supply).abs() <= 1e-9 * supply.abs(), "{} {}", cell.cell, state.when);
            if let Some(problem) = closure_error(split, state.power) {
                // the gap is the sources' own current sum, which the devices do not carry
                let gap = split.residual + state.current_sum * cell.vdd;
                assert!(gap.abs() < 1e-4 * state.power, "{} {}: {problem}, gap {gap:e} W", cell.cell, state.when);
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
fn sky130_parts_sum_to_the_power_but_where_the_sources_do_not_close() {
    let results = characterise("sky130hd", "tt_025C_1v80");
    let missed = misses(&results, true);
    for miss in &missed {
        println!("listed miss: {miss}");
    }
    // each miss is the sources' own current sum, checked in misses(); they stand as listed misses
    assert!(missed.len() <= 4, "{missed:#?}");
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
