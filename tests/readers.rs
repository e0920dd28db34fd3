// Kit, netlist, LEF, model library and job file readers on small good and bad inputs

use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::kit::lef::Lef;
use acleak::kit::models::section_lines;
use acleak::kit::{expand_env, Kit, KitError};
use acleak::spice::netlist::{Device, Netlist, NetlistError};

fn write(folder: &Path, name: &str, text: &str) -> PathBuf {
    let file = folder.join(name);
    if let Some(parent) = file.parent() {
        std::fs::create_dir_all(parent).expect("case folder");
    }
    std::fs::write(&file, text).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    file
}

fn assert_names(message: &str, needles: &[&str]) {
    for needle in needles {
        assert!(message.contains(needle), "`{message}` does not name `{needle}`");
    }
}

// Kit file

const GOOD_KIT: &str = r#"# small kit
name = "small"
signoff_kit = "small"
cell_prefix = "small_"
library_prefix = "small_lib_"
netlist = "/kits/small/cells.spice"
lef = "/kits/small/cells.lef"
verilog = "/kits/small/cells.v"
liberty = "/kits/small/small_lib_{corner}.lib"

[models]
library = "/kits/small/models.lib"
osdi = ["/kits/small/a.osdi", "/kits/small/b.osdi"]
sections = { tt = "mos_tt", ss = "mos_ss" }

[supplies]
power = ["VDD"]
ground = ["VSS"]

[header]
pvt_name = "library"
power_rail = "VDD"

[audit]
bound_pct = { combinational = 50, three_state = 50, sequential = 50 }

[sample]
corners = ["tt_025C_1v80"]
cells = ["inv_1"]

[devices]
family = "psp"
letter = "n"
models = ["nmos", "pmos"]
"#;

#[test]
fn kit_reads_good_file() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "small.toml", GOOD_KIT);
    let kit = Kit::load(&file).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(kit.name, "small");
    assert_eq!(kit.file, file);
    assert_eq!(kit.netlist, PathBuf::from("/kits/small/cells.spice"));
    assert_eq!(kit.osdi, vec![PathBuf::from("/kits/small/a.osdi"), PathBuf::from("/kits/small/b.osdi")]);
    assert_eq!(kit.liberty("tt_025C_1v80"), PathBuf::from("/kits/small/small_lib_tt_025C_1v80.lib"));
    assert_eq!(kit.section("ss_100C_1v60").unwrap_or_else(|err| panic!("{err}")), "mos_ss");
    assert_eq!(kit.power_ports, vec!["VDD".to_string()]);
    assert_eq!(kit.ground_ports, vec!["VSS".to_string()]);
    assert_eq!(kit.cell_name("inv_1"), "small_inv_1");
    assert_eq!(kit.cell_name("small_inv_1"), "small_inv_1");
}

#[test]
fn kit_file_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = folder.path().join("missing.toml");
    let err = Kit::load(&file).expect_err("missing kit file read");
    assert!(matches!(err, KitError::Read { .. }), "{err:?}");
    assert_names(&err.to_string(), &[&file.display().to_string()]);
}

#[test]
fn unknown_kit_name() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let err = Kit::by_name(folder.path(), "nokit").expect_err("unknown kit read");
    assert!(matches!(err, KitError::Unknown { .. }), "{err:?}");
    assert_names(&err.to_string(), &[&folder.path().join("kits/nokit.toml").display().to_string()]);
}

#[test]
fn kit_file_with_bad_toml() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "small.toml", &GOOD_KIT.replace("cell_prefix = \"small_\"", "cell_prefix = small_"));
    let err = Kit::load(&file).expect_err("bad TOML read");
    assert!(matches!(err, KitError::Format { .. }), "{err:?}");
    assert_names(&err.to_string(), &[&file.display().to_string(), "line 4"]);
}

#[test]
fn kit_file_with_unknown_key() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "small.toml", &GOOD_KIT.replace("[supplies]\n", "[supplies]\nbulk = [\"VPB\"]\n"));
    let err = Kit::load(&file).expect_err("unknown key read");
    assert_names(&err.to_string(), &[&file.display().to_string(), "line 17", "bulk"]);
}

#[test]
fn kit_file_without_sample() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let cut = GOOD_KIT.split("[sample]").next().expect("kit text");
    let file = write(folder.path(), "small.toml", cut);
    let err = Kit::load(&file).expect_err("kit without sample read");
    assert_names(&err.to_string(), &[&file.display().to_string(), "sample"]);
}

#[test]
fn kit_file_without_audit_bounds() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let cut = GOOD_KIT.replace("[audit]\nbound_pct = { combinational = 50, three_state = 50, sequential = 50 }\n", "");
    let file = write(folder.path(), "small.toml", &cut);
    let err = Kit::load(&file).expect_err("kit without audit read");
    assert_names(&err.to_string(), &[&file.display().to_string(), "audit"]);

    let file = write(folder.path(), "small.toml", &GOOD_KIT.replace("three_state = 50, ", ""));
    let err = Kit::load(&file).expect_err("kit without a class bound read");
    assert_names(&err.to_string(), &[&file.display().to_string(), "three_state"]);
}

#[test]
fn kit_audit_bound_past_a_hundred() {
    let folder = tempfile::tempdir().expect("temporary folder");
    for (value, accepted) in [("100", true), ("100.1", false), ("0", false), ("-5", false)] {
        let text = GOOD_KIT.replace("sequential = 50", &format!("sequential = {value}"));
        let file = write(folder.path(), "small.toml", &text);
        match Kit::load(&file) {
            Ok(kit) => {
                assert!(accepted, "bound {value} read");
                assert_eq!(kit.audit_bounds.sequential, 100.0);
            }
            Err(err) => {
                assert!(!accepted, "bound {value} refused: {err}");
                assert_names(&err.to_string(), &[&file.display().to_string(), "audit.bound_pct.sequential"]);
            }
        }
    }
}

#[test]
fn kit_file_with_no_sections() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "small.toml", &GOOD_KIT.replace("{ tt = \"mos_tt\", ss = \"mos_ss\" }", "{}"));
    let err = Kit::load(&file).expect_err("empty sections read");
    assert_names(&err.to_string(), &[&file.display().to_string(), "models.sections"]);
}

#[test]
fn kit_without_section_for_corner() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "small.toml", GOOD_KIT);
    let kit = Kit::load(&file).unwrap_or_else(|err| panic!("{err}"));
    let err = kit.section("ff_n40C_1v95").expect_err("corner without a section");
    assert_names(&err.to_string(), &[&file.display().to_string(), "ff_n40C_1v95", "ss, tt"]);
}

// Environment expansion

#[test]
fn expand_env_good() {
    std::env::set_var("ACLEAK_READERS_FOLDER", "/kits");
    let file = Path::new("small.toml");
    let text = expand_env("$ACLEAK_READERS_FOLDER/a/${ACLEAK_READERS_FOLDER}b", file).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(text, "/kits/a//kitsb");
    assert_eq!(expand_env("plain/path", file).unwrap_or_else(|err| panic!("{err}")), "plain/path");
}

#[test]
fn expand_env_unset_variable() {
    std::env::remove_var("ACLEAK_READERS_UNSET");
    let err = expand_env("$ACLEAK_READERS_UNSET/cells.spice", Path::new("small.toml")).expect_err("unset variable expanded");
    assert_names(&err.to_string(), &["small.toml", "ACLEAK_READERS_UNSET"]);
}

#[test]
fn expand_env_bare_dollar() {
    for text in ["/kits/$/cells.spice", "/kits/cells$"] {
        let err = expand_env(text, Path::new("small.toml")).expect_err("bare $ expanded");
        assert_names(&err.to_string(), &["small.toml", "bare $", text]);
    }
}

#[test]
fn expand_env_unclosed_brace() {
    let err = expand_env("${PDK_ROOT/cells.spice", Path::new("small.toml")).expect_err("unclosed ${ expanded");
    assert_names(&err.to_string(), &["small.toml", "unclosed"]);
}

// SPICE netlist

const TWO_CELLS: &str = "* two cells
.subckt small_inv_1 A Y VDD VSS
M1 Y A VDD VDD pmos
+ w=1.0 l=0.15
M2 Y A VSS VSS nmos w=0.5 l=0.15
.ends

.subckt small_nand2_1 A B
+ Y VDD VSS
M1 Y A VDD VDD pmos w=1.0 l=0.15
M2 Y B VDD VDD pmos w=1.0 l=0.15
M3 Y A mid VSS nmos w=0.8 l=0.15
M4 mid B VSS VSS nmos
+ w=0.8
+ l=0.15
.ends small_nand2_1
";

fn parse(text: &str) -> Result<Netlist, NetlistError> {
    Netlist::parse(text, Path::new("cells.spice"))
}

fn netlist_fails(text: &str, line: usize) -> String {
    let err = parse(text).expect_err("garbled netlist read");
    assert!(matches!(err, NetlistError::Format { .. }), "{err:?}");
    let message = err.to_string();
    assert_names(&message, &[&format!("cells.spice:{line}:")]);
    message
}

#[test]
fn netlist_reads_two_cells() {
    let netlist = parse(TWO_CELLS).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(netlist.subckts.len(), 2);

    let inv = netlist.cell("small_inv_1").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(inv.ports, ["A", "Y", "VDD", "VSS"]);
    assert_eq!(inv.line, 2);
    assert!(inv.internal_nodes().is_empty(), "{:?}", inv.internal_nodes());
    assert_eq!(
        inv.devices[0],
        Device {
            name: "M1".into(),
            nodes: vec!["Y".into(), "A".into(), "VDD".into(), "VDD".into()],
            model: "pmos".into(),
            params: vec![("w".into(), "1.0".into()), ("l".into(), "0.15".into())],
        }
    );

    let nand = netlist.cell("small_nand2_1").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(nand.ports, ["A", "B", "Y", "VDD", "VSS"]);
    assert_eq!(nand.line, 8);
    assert_eq!(nand.devices.len(), 4);
    assert_eq!(nand.internal_nodes(), ["mid"]);
    assert_eq!(nand.devices[3].params, [("w".to_string(), "0.8".to_string()), ("l".to_string(), "0.15".to_string())]);
}

#[test]
fn netlist_render_reads_back() {
    let netlist = parse(TWO_CELLS).unwrap_or_else(|err| panic!("{err}"));
    for subckt in netlist.subckts.values() {
        let again = parse(&subckt.render()).unwrap_or_else(|err| panic!("{err}\n{}", subckt.render()));
        let copy = again.cell(&subckt.name).unwrap_or_else(|err| panic!("{err}"));
        assert_eq!(copy.ports, subckt.ports);
        assert_eq!(copy.devices, subckt.devices);
    }
}

#[test]
fn netlist_file_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = folder.path().join("missing.spice");
    let err = Netlist::read(&file).expect_err("missing netlist read");
    assert!(matches!(err, NetlistError::Read { .. }), "{err:?}");
    assert_names(&err.to_string(), &[&file.display().to_string()]);
}

#[test]
fn netlist_read_from_file() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = write(folder.path(), "cells.spice", TWO_CELLS);
    let netlist = Netlist::read(&file).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(netlist.cell("small_nand2_1").expect("nand2 read").file, file);
    let err = netlist.cell("small_nor2_1").expect_err("unknown cell found");
    assert_names(&err.to_string(), &[&file.display().to_string(), "small_nor2_1"]);
}

#[test]
fn netlist_continuation_first() {
    netlist_fails("+ A Y VDD VSS\n.subckt small_inv_1\n.ends\n", 1);
}

#[test]
fn netlist_ends_without_subckt() {
    netlist_fails("* stray end\n.ends small_inv_1\n", 2);
}

#[test]
fn netlist_nested_subckt() {
    let message = netlist_fails(".subckt outer A Y\n.subckt inner A Y\n.ends\n.ends\n", 2);
    assert_names(&message, &["outer", "line 1"]);
}

#[test]
fn netlist_missing_ends() {
    let message = netlist_fails("* cut\n.subckt small_inv_1 A Y VDD VSS\nM1 Y A VDD VDD pmos\n", 2);
    assert_names(&message, &["small_inv_1"]);
}

#[test]
fn netlist_device_without_nodes() {
    let message = netlist_fails(".subckt small_inv_1 A Y VDD VSS\nM1 pmos w=1.0\n.ends\n", 2);
    assert_names(&message, &["M1"]);
}

#[test]
fn netlist_parameter_without_value() {
    let message = netlist_fails(".subckt small_inv_1 A Y VDD VSS\nM1 Y A VDD VDD pmos\n+ w=1.0 0.15\n.ends\n", 2);
    assert_names(&message, &["0.15"]);
}

// LEF

const GOOD_LEF: &str = "VERSION 5.7 ;
SITE unit
  SIZE 0.48 BY 3.78 ;
END unit
MACRO small_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END small_inv_1
MACRO small_nand2_1
  SIZE 1.92 BY 3.78;
END small_nand2_1
END LIBRARY
";

#[test]
fn lef_reads_sizes() {
    let lef = Lef::parse(GOOD_LEF, Path::new("cells.lef")).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(lef.sizes.len(), 2, "{:?}", lef.sizes);
    assert_eq!(lef.sizes["small_inv_1"], (1.44, 3.78));
    assert_eq!(lef.area("small_inv_1"), Some(1.44 * 3.78));
    assert_eq!(lef.area("small_nand2_1"), Some(1.92 * 3.78));
    assert_eq!(lef.area("unit"), None);
}

#[test]
fn lef_file_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let file = folder.path().join("missing.lef");
    let err = Lef::read(&file).expect_err("missing LEF read");
    assert_names(&err.to_string(), &[&file.display().to_string()]);
}

#[test]
fn lef_bad_size() {
    let err = Lef::parse(&GOOD_LEF.replace("1.44 BY", "1.4x4 BY"), Path::new("cells.lef")).expect_err("bad SIZE read");
    assert_names(&err.to_string(), &["cells.lef:7:", "1.4x4"]);
}

#[test]
fn lef_last_macro_without_end() {
    let text = GOOD_LEF.replace("END small_nand2_1\n", "");
    let err = Lef::parse(&text, Path::new("cells.lef")).expect_err("MACRO without END read");
    assert_names(&err.to_string(), &["cells.lef:9:", "small_nand2_1"]);
}

#[test]
fn lef_inner_macro_without_end() {
    let text = GOOD_LEF.replace("END small_inv_1\n", "");
    let err = Lef::parse(&text, Path::new("cells.lef")).expect_err("MACRO without END read");
    assert_names(&err.to_string(), &["cells.lef:5:", "small_inv_1"]);
}

// Model library sections

const MODELS: &str = "* corner library
.lib mos_tt
.include \"cards/nfet.spice\"
.INCLUDE pfet.spice
.lib \"params.lib\" typical
.include /models/absolute.spice
.endl mos_tt

.lib mos_ss
.include cards/nfet_ss.spice
.endl mos_ss
";

#[test]
fn model_section_made_absolute() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let library = write(folder.path(), "models/corners.lib", MODELS);
    let base = folder.path().join("models");
    let lines = section_lines(&library, "mos_tt").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(
        lines,
        [
            format!(".include \"{}\"", base.join("cards/nfet.spice").display()),
            format!(".INCLUDE \"{}\"", base.join("pfet.spice").display()),
            format!(".lib \"{}\" typical", base.join("params.lib").display()),
            ".include \"/models/absolute.spice\"".to_string(),
        ]
    );
    let slow = section_lines(&library, "mos_ss").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(slow, [format!(".include \"{}\"", base.join("cards/nfet_ss.spice").display())]);
}

#[test]
fn model_section_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let library = write(folder.path(), "corners.lib", MODELS);
    let err = section_lines(&library, "mos_ff").expect_err("missing section read");
    assert_names(&err.to_string(), &[&library.display().to_string(), "mos_ff", "mos_tt, mos_ss"]);
}

#[test]
fn model_section_unclosed() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let library = write(folder.path(), "corners.lib", &MODELS.replace(".endl mos_ss\n", ""));
    let err = section_lines(&library, "mos_ss").expect_err("unclosed section read");
    assert_names(&err.to_string(), &[&format!("{}:9:", library.display()), "mos_ss"]);
}

#[test]
fn model_library_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let library = folder.path().join("missing.lib");
    let err = section_lines(&library, "mos_tt").expect_err("missing library read");
    assert_names(&err.to_string(), &[&library.display().to_string()]);
}

// Worker job file

fn worker_fails(job: &Path, needles: &[&str]) {
    let output = Command::new(env!("CARGO_BIN_EXE_acleak")).arg("worker").arg(job).output().expect("acleak starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "worker exited with {} on a bad job; stderr:\n{stderr}", output.status);
    assert!(!stderr.contains("panicked"), "worker panicked:\n{stderr}");
    let mut wanted = vec![job.display().to_string()];
    wanted.extend(needles.iter().map(|needle| needle.to_string()));
    for needle in &wanted {
        assert!(stderr.contains(needle.as_str()), "stderr does not name `{needle}`:\n{stderr}");
    }
}

#[test]
fn worker_job_missing() {
    let folder = tempfile::tempdir().expect("temporary folder");
    worker_fails(&folder.path().join("job.json"), &[]);
}

#[test]
fn worker_job_garbled() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let job = write(folder.path(), "job.json", "{\n  \"kit\": \"small\",\n  \"corner\": \n");
    worker_fails(&job, &["line 4"]);
}

#[test]
fn worker_job_incomplete() {
    let folder = tempfile::tempdir().expect("temporary folder");
    let job = write(folder.path(), "job.json", "{\n  \"kit\": \"small\"\n}\n");
    worker_fails(&job, &["corner"]);
    assert!(!folder.path().join("result.json").exists(), "an incomplete job wrote a result");
}
