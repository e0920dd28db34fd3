// Every state of the committed Liberty samples against batch ngspice on the kit's plain netlist
use std::path::PathBuf;

use acleak::kit::corner::Corner;
use acleak::kit::{models, Kit};
use acleak::liberty::view::Library;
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
