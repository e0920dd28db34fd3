// Every state of the committed Liberty samples against batch ngspice on the kit's plain netlist
use std::path::{Path, PathBuf};

use acleak::characterise::{liberty, run};
use acleak::kit::corner::Corner;
use acleak::kit::{models, Kit};
use acleak::liberty::view::Library;
use acleak::liberty::write;
use acleak::verify::leakage::{self, StatesArgs};

fn check(kit_name: &str, corner_name: &str) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::by_name(&root, kit_name).unwrap();
    let shipped = Library::read(&kit.liberty(corner_name)).unwrap();
    let corner = Corner::from_header(&kit, kit.liberty(corner_name), &shipped.header).unwrap();
    let scratch = tempfile::tempdir().unwrap();

    let mut header = models::section_lines(&kit.model_library, &corner.section).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n", corner.temperature));
    let header_file = scratch.path().join("header.spice");
    std::fs::write(&header_file, header).unwrap();

    let mut args = StatesArgs::new(root.join("liberty").join(format!("acleak_{kit_name}_{corner_name}.lib")));
    args.header = Some(header_file);
    args.netlist = Some(kit.netlist.clone());
    args.vdd = Some(corner.voltage);
    args.dir = Some(scratch.path().join("run"));
    args.osdi = kit.osdi.clone();
    args.max_ratio = Some(1.0);
    let summary = leakage::main(&args).unwrap_or_else(|err| panic!("{kit_name} {corner_name}: {err:#}"));
    // every state of every written cell, nand3_1 among them
    let written = Library::read(args.liberty.as_ref().unwrap()).unwrap();
    let states: usize = written.cells.iter().map(|c| c.leakage.len()).sum();
    assert_eq!(summary.compared.len(), states);
    let nand3 = kit.cell_name("nand3_1");
    assert_eq!(summary.compared.iter().filter(|c| c.cell == nand3).count(), 8);
    assert!(summary.worst_ratio() <= 1.0);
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
