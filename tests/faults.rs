// Fault patches and the states their `says` lines name

use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::liberty::view::Library;

const FLOOR_AMPS: f64 = 1e-15;
const RELATIVE_BOUND: f64 = 0.05;

fn repo(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn patches() -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(repo("tests/faults"))
        .expect("tests/faults")
        .map(|entry| entry.expect("entry").path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "patch"))
        .collect();
    found.sort();
    found
}

#[test]
fn every_patch_says_what_it_is_and_applies() {
    let found = patches();
    assert!(found.len() >= 2, "{found:?}");
    for patch in found {
        let text = std::fs::read_to_string(&patch).expect("patch text");
        assert!(text.lines().next().unwrap_or("").starts_with("Deliberate test bug"), "{}", patch.display());
        let check = Command::new("git")
            .args(["apply", "--check", "-p1"])
            .arg(&patch)
            .current_dir(repo("."))
            .output()
            .expect("git runs");
        assert!(check.status.success(), "{} does not apply: {}", patch.display(), String::from_utf8_lossy(&check.stderr));
    }
}

fn swap_a1_a2(when: &str) -> String {
    when.replace("A1", "@").replace("A2", "A1").replace('@', "A2")
}

/// The bench's past-bound line for a library whose writer swapped A1 and A2 of `cell`.
pub fn predicted_line(library: &Library, cell: &str, vdd: f64) -> String {
    let view = library.cell(cell).unwrap_or_else(|| panic!("no cell {cell}"));
    let unit = library.header.leakage_power_unit.watts;
    let literals = |when: &str| -> Vec<String> {
        let mut list: Vec<String> = when.split('&').map(str::to_string).collect();
        list.sort();
        list
    };
    let value_of = |when: &str| -> f64 {
        view.leakage
            .iter()
            .find(|group| group.when.as_deref().map(literals) == Some(literals(when)))
            .map(|group| group.value * unit)
            .unwrap_or_else(|| panic!("{cell}: no group for {when}"))
    };
    let mut past = Vec::new();
    for group in &view.leakage {
        let written = group.when.clone().expect("complete when");
        // the group now carries `swapped` while holding the value of `written`
        let swapped = swap_a1_a2(&written);
        let reference = value_of(&swapped);
        let bound = (RELATIVE_BOUND * reference).max(FLOOR_AMPS * vdd);
        if (group.value * unit - reference).abs() > bound {
            past.push(format!("{cell} {swapped}"));
        }
    }
    let total = view.leakage.len();
    if past.is_empty() {
        format!("past bound: 0 of {total} states")
    } else {
        format!("past bound: {} of {total} states: {}", past.len(), past.join(", "))
    }
}

fn fault_says(config: &Path, name: &str) -> String {
    let text = std::fs::read_to_string(config).expect("configuration");
    let table: toml::Table = toml::from_str(&text).expect("configuration reads");
    let faults = table.get("fault").and_then(|f| f.as_array()).expect("[[fault]] entries");
    faults
        .iter()
        .find(|fault| fault.get("name").and_then(|n| n.as_str()) == Some(name))
        .and_then(|fault| fault.get("says"))
        .and_then(|says| says.as_str())
        .unwrap_or_else(|| panic!("{}: no fault {name} with says", config.display()))
        .to_string()
}

#[test]
fn permuted_when_fault_names_the_predicted_states() {
    let clean = Library::read(&repo("liberty/acleak_sg13g2_typ_1p20V_25C.lib")).expect("clean sample");
    let predicted = predicted_line(&clean, "sg13g2_a221oi_1", 1.2);
    assert!(predicted.starts_with("past bound: 6 of 32 states"), "{predicted}");
    assert_eq!(fault_says(&repo("signoff/sg13g2.toml"), "a221oi_when_permuted"), predicted);
}

#[test]
fn nand3_length_fault_names_the_state_with_only_the_bottom_device_off() {
    let says = fault_says(&repo("signoff/sg13g2.toml"), "nand3_bottom_length");
    assert!(says.starts_with("past bound: "), "{says}");
    let named: Vec<&str> = says.split_once(" states: ").map(|(_, list)| list.split(", ").collect()).unwrap_or_default();
    assert!(named.contains(&"sg13g2_nand3_1 A&B&!C"), "{says}");
    assert!(named.iter().all(|state| state.starts_with("sg13g2_nand3_1 ")), "{says}");

    let patch = std::fs::read_to_string(repo("tests/faults/nand3_bottom_length.patch")).expect("patch text");
    assert!(patch.contains("nand3_1") && patch.contains("Some(\"C\")"), "the patch no longer picks the device driven by C");
}

#[test]
fn a_fault_in_the_shared_reader_is_judged_by_signoffs_own_items() {
    let config = repo("signoff/sg13g2.toml");
    let table: toml::Table = std::fs::read_to_string(&config).expect("config").parse().expect("toml");
    let faults = table.get("fault").and_then(|f| f.as_array()).expect("[[fault]] entries");
    let fault = faults
        .iter()
        .find(|fault| fault.get("name").and_then(|n| n.as_str()) == Some("reader_unit_arcs"))
        .expect("reader_unit_arcs");
    assert_eq!(fault.get("fails").and_then(|f| f.as_str()), Some("arcs"));
    let patch_file = fault.get("patch").and_then(|p| p.as_str()).expect("patch");
    let patch = std::fs::read_to_string(repo(patch_file)).expect("patch text");
    // the patch changes the reader alone, which the states bench shares
    let changed: Vec<&str> = patch.lines().filter_map(|line| line.strip_prefix("+++ b/")).collect();
    assert_eq!(changed, ["src/liberty/view.rs"], "{patch}");
}
