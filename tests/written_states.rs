// The sample characterised afresh at the typical corner, every state against batch ngspice on
// the kit's plain netlist
use std::path::{Path, PathBuf};
use std::process::Command;

use acleak::characterise::{liberty, run};
use acleak::kit::corner::Corner;
use acleak::kit::{models, Kit};
use acleak::liberty::view::Library;
use acleak::liberty::write;
use acleak::verify::leakage::{self, StatesArgs};

mod common;
use common::{assert_within_bound, copy_folder, crate_folder};

fn check(kit_name: &str, corner_name: &str) {
    let root = crate_folder();
    let kit = Kit::by_name(root, kit_name).unwrap();
    let shipped = Library::read(&kit.liberty(corner_name)).unwrap();
    let corner = Corner::from_header(&kit, kit.liberty(corner_name), &shipped.header).unwrap();

    // the kit's sample in a scratch project of its own
    let scratch = tempfile::tempdir().unwrap();
    for folder in ["kits", "decks"] {
        copy_folder(&root.join(folder), &scratch.path().join(folder));
    }
    let output = Command::new(env!("CARGO_BIN_EXE_acleak"))
        .args(["characterise", "--kit", kit_name, "--corner", corner_name, "-j", "2"])
        .env("ACLEAK_ROOT", scratch.path())
        .output()
        .expect("acleak starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{kit_name} {corner_name}: exit status {}; stderr:\n{stderr}", output.status);
    let name = format!("acleak_{kit_name}_{corner_name}.lib");
    let fresh = scratch.path().join("build/lib").join(kit_name).join(corner_name).join(&name);

    let mut header = models::section_lines(&kit.model_library, &corner.section).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n", corner.temperature));
    let header_file = scratch.path().join("header.spice");
    std::fs::write(&header_file, header).unwrap();

    let mut args = StatesArgs::new(fresh.clone());
    args.header = Some(header_file);
    args.netlist = Some(kit.netlist.clone());
    args.vdd = Some(corner.voltage);
    args.dir = Some(scratch.path().join("run"));
    args.osdi = kit.osdi.clone();
    args.jobs = Some(2);
    let summary = leakage::main(&args).unwrap_or_else(|err| panic!("{kit_name} {corner_name}: {err:#}"));

    // every state of every sample cell, nand3_1 among them
    let written = Library::read(&fresh).unwrap();
    let cells: Vec<String> = written.cells.iter().map(|cell| cell.name.clone()).collect();
    let sample: Vec<String> = kit.sample_cells.iter().map(|cell| kit.cell_name(cell)).collect();
    assert_eq!(cells, sample);
    let states: usize = written.cells.iter().map(|c| c.leakage.len()).sum();
    assert_eq!(summary.compared.len(), states);
    let nand3 = kit.cell_name("nand3_1");
    assert_eq!(summary.compared.iter().filter(|c| c.cell == nand3).count(), 8);
    assert_within_bound(&summary, corner.voltage);
}

#[test]
fn sg13g2_typical() {
    check("sg13g2", "typ_1p20V_25C");
}

#[test]
fn sky130hd_typical() {
    check("sky130hd", "tt_025C_1v80");
}

// The bench holds a bus holder's pin with a source, where acleak leaves it to the keeper
#[test]
fn sg13g2_bus_holder() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::by_name(&root, "sg13g2").unwrap();
    let corner_name = "typ_1p20V_25C";
    let scratch = tempfile::tempdir().unwrap();
    let prepared = run::prepare(&root, &kit, corner_name, &["sighold".to_string()]).unwrap();
    let mut base = prepared.base;
    base.run_dir = scratch.path().join("characterise");
    let merged = run::run_groups(Path::new(env!("CARGO_BIN_EXE_acleak")), &base, prepared.cells, 1).unwrap();
    assert!(merged.failures.is_empty(), "{:?}", merged.failures);
    let model = liberty::library("sg13g2", &prepared.corner, &prepared.shipped, &merged.cells).unwrap();
    let written = scratch.path().join("sighold.lib");
    std::fs::write(&written, write::library(&model)).unwrap();

    let corner = &prepared.corner;
    let mut header = models::section_lines(&kit.model_library, &corner.section).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n", corner.temperature));
    let header_file = scratch.path().join("header.spice");
    std::fs::write(&header_file, header).unwrap();

    let mut args = StatesArgs::new(written);
    args.shipped = Some(kit.liberty(corner_name));
    args.header = Some(header_file);
    args.netlist = Some(kit.netlist.clone());
    args.vdd = Some(corner.voltage);
    args.dir = Some(scratch.path().join("run"));
    args.osdi = kit.osdi.clone();
    args.max_ratio = Some(1.0);
    args.jobs = Some(1);
    let summary = leakage::main(&args).unwrap_or_else(|err| panic!("{err:#}"));
    let whens: Vec<&str> = summary.compared.iter().map(|c| c.when.as_str()).collect();
    assert_eq!(whens, ["!SH", "SH"]);
    // held and left to the keeper, the two agree far inside the bound
    assert!(summary.worst_ratio() < 0.01, "{:?}", summary.worst);
    for compared in &summary.compared {
        assert!(compared.error_pct().is_some(), "{} has no shipped value: {:?}", compared.when, compared.shipped);
    }
}
