// `acleak characterise` on broken kits, netlists, models and Liberty files

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use tempfile::TempDir;

mod common;
use common::{crate_folder, pdk_root, scratch_project};

fn case(name: &str) -> PathBuf {
    crate_folder().join("tests/cases/bad").join(name)
}

/// Line number of the first line of a file that contains `needle`.
fn line_of(file: &Path, needle: &str) -> usize {
    let text = std::fs::read_to_string(file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    text.lines()
        .position(|line| line.contains(needle))
        .map(|index| index + 1)
        .unwrap_or_else(|| panic!("{}: no line holds `{needle}`", file.display()))
}

fn files_below(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return files };
    for entry in entries {
        let path = entry.expect("directory entry").path();
        if path.is_dir() {
            files.extend(files_below(&path));
        } else {
            files.push(path);
        }
    }
    files
}

/// A throw-away project root with the crate's own kits and decks.
struct Project {
    root: TempDir,
}

impl Project {
    fn new() -> Project {
        let root = scratch_project();
        Project { root }
    }

    fn path(&self) -> &Path {
        self.root.path()
    }

    fn kit_file(&self, kit: &str) -> PathBuf {
        self.path().join("kits").join(format!("{kit}.toml"))
    }

    /// Replace the kit file line that starts with `key` by `line`.
    fn set_kit_line(&self, kit: &str, key: &str, line: &str) {
        let file = self.kit_file(kit);
        let text = std::fs::read_to_string(&file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
        let mut found = 0;
        let edited: Vec<String> = text
            .lines()
            .map(|old| {
                if old.starts_with(key) {
                    found += 1;
                    line.to_string()
                } else {
                    old.to_string()
                }
            })
            .collect();
        assert_eq!(found, 1, "{}: expected one line starting with `{key}`", file.display());
        std::fs::write(&file, edited.join("\n") + "\n").expect("kit file written");
    }

    fn run(&self, args: &[&str]) -> Output {
        Command::new(env!("CARGO_BIN_EXE_acleak"))
            .arg("characterise")
            .args(args)
            .env("ACLEAK_ROOT", self.path())
            .output()
            .expect("acleak starts")
    }

    fn liberty_files(&self) -> Vec<PathBuf> {
        files_below(&self.path().join("build/lib"))
    }

    /// The run must fail cleanly, name every `needle` and leave no Liberty behind.
    fn assert_fails(&self, output: &Output, needles: &[String]) {
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "exit status {} on a bad input; stderr:\n{stderr}", output.status);
        assert!(!stderr.contains("panicked"), "acleak panicked:\n{stderr}");
        for needle in needles {
            assert!(stderr.contains(needle.as_str()), "stderr does not name `{needle}`:\n{stderr}");
        }
        let left = self.liberty_files();
        assert!(left.is_empty(), "a failed run left {left:?} behind; stderr:\n{stderr}");
    }
}

fn quoted(path: &Path) -> String {
    format!("\"{}\"", path.display())
}

// Kit files

#[test]
fn unknown_kit() {
    let project = Project::new();
    let output = project.run(&["--kit", "nokit", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("nokit").display().to_string()]);
}

#[test]
fn kit_file_with_bad_toml() {
    let project = Project::new();
    project.set_kit_line("sg13g2", "cell_prefix = ", "cell_prefix = \"sg13g2_");
    let line = line_of(&project.kit_file("sg13g2"), "cell_prefix");
    let output = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("sg13g2").display().to_string(), format!("line {line}")]);
}

#[test]
fn kit_file_with_unknown_key() {
    let project = Project::new();
    project.set_kit_line("sg13g2", "signoff_kit = ", "signoff_kit = \"ihp-sg13g2\"\ncolour = \"blue\"");
    let line = line_of(&project.kit_file("sg13g2"), "colour");
    let output = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    project.assert_fails(
        &output,
        &[project.kit_file("sg13g2").display().to_string(), format!("line {line}"), "colour".into()],
    );
}

#[test]
fn model_section_missing_for_corner() {
    let project = Project::new();
    project.set_kit_line("sg13g2", "sections = ", "sections = { slow = \"mos_ss\", fast = \"mos_ff\" }");
    let output = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("sg13g2").display().to_string(), "typ_1p20V_25C".into()]);
}

// Files the kit names

#[test]
fn netlist_missing() {
    let project = Project::new();
    let missing = project.path().join("spice/missing.spice");
    project.set_kit_line("sg13g2", "netlist = ", &format!("netlist = {}", quoted(&missing)));
    let output = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("sg13g2").display().to_string(), missing.display().to_string()]);
}

#[test]
fn model_library_missing() {
    let project = Project::new();
    let missing = project.path().join("models/missing.lib");
    project.set_kit_line("sg13g2", "library = ", &format!("library = {}", quoted(&missing)));
    let output = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("sg13g2").display().to_string(), missing.display().to_string()]);
}

#[test]
fn osdi_file_missing() {
    let project = Project::new();
    let missing = project.path().join("osdi/missing.osdi");
    project.set_kit_line("sg13g2", "    \"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi\"", &format!("    {},", quoted(&missing)));
    let output = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    project.assert_fails(&output, &[project.kit_file("sg13g2").display().to_string(), missing.display().to_string()]);
}

// Shipped Liberty

#[test]
fn shipped_liberty_missing_for_corner() {
    let project = Project::new();
    let output = project.run(&["--kit", "sky130hd", "--corner", "tt_999C_9v99", "--cell", "inv_1"]);
    let expected = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_999C_9v99.lib");
    project.assert_fails(&output, &[expected.display().to_string()]);
}

#[test]
fn liberty_pattern_points_nowhere() {
    let project = Project::new();
    let nowhere = project.path().join("nowhere");
    project.set_kit_line("sg13g2", "liberty = ", &format!("liberty = \"{}/sg13g2_stdcell_{{corner}}.lib\"", nowhere.display()));
    let output = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1"]);
    project.assert_fails(&output, &[nowhere.join("sg13g2_stdcell_typ_1p20V_25C.lib").display().to_string()]);
}

/// Run sg13g2's inverter against a garbled Liberty and expect `FILE:LINE` on stderr.
fn garbled_liberty(name: &str, line: usize) {
    let project = Project::new();
    let file = case(name);
    project.set_kit_line("sg13g2", "liberty = ", &format!("liberty = {}", quoted(&file)));
    let output = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1"]);
    project.assert_fails(&output, &[format!("{}:{line}:", file.display())]);
}

#[test]
fn liberty_cut_mid_group() {
    garbled_liberty("liberty_cut_mid_group.lib", line_of(&case("liberty_cut_mid_group.lib"), "pin (A)"));
}

#[test]
fn liberty_with_extra_brace() {
    let file = case("liberty_extra_brace.lib");
    let last = std::fs::read_to_string(&file).expect("case file").lines().count();
    garbled_liberty("liberty_extra_brace.lib", last);
}

#[test]
fn liberty_with_unknown_power_unit() {
    garbled_liberty("liberty_unknown_unit.lib", line_of(&case("liberty_unknown_unit.lib"), "1qW"));
}

// Cells

#[test]
fn unknown_cell() {
    let project = Project::new();
    let output = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "nosuchcell_1"]);
    let shipped = pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    project.assert_fails(&output, &[shipped.display().to_string(), "nosuchcell_1".into()]);
}

#[test]
fn failed_run_keeps_the_earlier_library() {
    let project = Project::new();
    let good = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1"]);
    assert!(good.status.success(), "good run failed:\n{}", String::from_utf8_lossy(&good.stderr));
    let written = project.liberty_files();
    assert_eq!(written.len(), 1, "good run wrote {written:?}");
    let before = std::fs::read(&written[0]).expect("library");

    let bad = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "nosuchcell_1"]);
    assert!(!bad.status.success(), "a run of an unknown cell passed");
    assert_eq!(std::fs::read(&written[0]).expect("library"), before, "{} changed in the failed run", written[0].display());

    let missing = project.path().join("models/missing.lib");
    project.set_kit_line("sg13g2", "library = ", &format!("library = {}", quoted(&missing)));
    let bad = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1"]);
    assert!(String::from_utf8_lossy(&bad.stderr).contains(&*missing.display().to_string()));
    assert_eq!(std::fs::read(&written[0]).expect("library"), before, "{} changed in the failed run", written[0].display());
}

#[test]
fn failed_run_keeps_corners_it_was_not_asked_for() {
    let project = Project::new();
    // typ_1p50V_25C is shipped but is no sample corner
    let other = project.run(&["--kit", "sg13g2", "--corner", "typ_1p50V_25C", "--cell", "inv_1"]);
    assert!(other.status.success(), "good run failed:\n{}", String::from_utf8_lossy(&other.stderr));
    let sample = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    assert!(sample.status.success(), "good run failed:\n{}", String::from_utf8_lossy(&sample.stderr));
    let other_corner = project.path().join("build/lib/sg13g2/typ_1p50V_25C/acleak_sg13g2_typ_1p50V_25C.lib");
    let typical = project.path().join("build/lib/sg13g2/typ_1p20V_25C/acleak_sg13g2_typ_1p20V_25C.lib");
    let before = [std::fs::read(&other_corner).expect("library"), std::fs::read(&typical).expect("library")];

    // no --corner: the run is asked for the sample corners only, and a failed one keeps them all
    let missing = project.path().join("models/missing.lib");
    project.set_kit_line("sg13g2", "library = ", &format!("library = {}", quoted(&missing)));
    let bad = project.run(&["--kit", "sg13g2", "--cell", "inv_1"]);
    assert!(!bad.status.success(), "a run with a missing model library passed");
    assert_eq!([std::fs::read(&other_corner).expect("library"), std::fs::read(&typical).expect("library")], before);
    assert!(project.path().join("build/results/sg13g2/typ_1p50V_25C.json").is_file());
}

#[test]
fn cell_asked_twice_is_written_once() {
    let project = Project::new();
    let output = project.run(&["--kit", "sg13g2", "--corner", "typ_1p20V_25C", "--cell", "inv_1", "--cell", "sg13g2_inv_1", "-j", "2"]);
    assert!(output.status.success(), "run failed:\n{}", String::from_utf8_lossy(&output.stderr));
    let written = project.liberty_files();
    assert_eq!(written.len(), 1, "{written:?}");
    let text = std::fs::read_to_string(&written[0]).expect("written library");
    assert_eq!(text.matches("cell (sg13g2_inv_1)").count(), 1, "{}", written[0].display());
}
