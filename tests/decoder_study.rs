// Decoder study: vectors, ranking, table sums, OpenSTA and the committed netlists

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use acleak::liberty::view::Library;
use acleak::study::netlist::{Logic, Mapped};
use acleak::study::report::VectorRow;
use acleak::study::{case_file, case_text, map, sta, table_check, vectors};

const SKY130_LIBERTY: &str = "liberty/acleak_sky130hd_tt_025C_1v80.lib";
const SG13G2_LIBERTY: &str = "liberty/acleak_sg13g2_typ_1p20V_25C.lib";

fn repo(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn committed(kit: &str, corner: &str) -> PathBuf {
    case_file(&repo(""), kit, corner)
}

fn library(relative: &str) -> Library {
    Library::read(&repo(relative)).unwrap_or_else(|err| panic!("{err}"))
}

fn mapped(kit: &str, corner: &str) -> Mapped {
    Mapped::read(&committed(kit, corner)).unwrap_or_else(|err| panic!("{err:#}"))
}

fn scratch() -> tempfile::TempDir {
    tempfile::Builder::new().prefix("decoder-study").tempdir().expect("temporary folder")
}

// Vectors and ranking

#[test]
fn seeded_draw_is_fixed_without_repeats_or_extremes() {
    let set = vectors::ranking_set();
    assert_eq!(set, vectors::ranking_set());
    assert_eq!(set.len(), 25);
    assert_eq!(&set[..2], &[vectors::ALL_ZERO, vectors::ALL_ONE]);

    let drawn = &set[2..];
    let unique: BTreeSet<u32> = drawn.iter().copied().collect();
    assert_eq!(unique.len(), drawn.len(), "repeated vector in {drawn:?}");
    assert!(!unique.contains(&vectors::ALL_ZERO) && !unique.contains(&vectors::ALL_ONE), "{drawn:?}");
    assert!(unique.iter().all(|vector| *vector < vectors::COUNT));
    assert_eq!(vectors::every().len(), 32);
}

#[test]
fn unequal_vectors_rank_in_both_orders() {
    let low = (5, 1.0e-11);
    let high = (9, 1.1e-11);
    let expected = vec![low, high];
    assert_eq!(vectors::rank(&[low, high]).unwrap(), expected);
    assert_eq!(vectors::rank(&[high, low]).unwrap(), expected);

    let err = vectors::rank(&[low, (3, f64::NAN)]).unwrap_err().to_string();
    assert!(err.contains("EN=0 A=0011"), "{err}");
}

#[test]
fn table_sum_tolerance_edges() {
    let row = |table: f64| VectorRow { vector: 1, table, sta: 1e-11, flat: 1e-11, gmin: 1e-18, parts: None };
    assert!(table_check(&[row(1e-11 * 1.000999)]).is_ok());
    assert!(table_check(&[row(1e-11 * 0.999001)]).is_ok());
    let err = table_check(&[row(1e-11), row(1e-11 * 1.001001)]).unwrap_err().to_string();
    assert!(err.contains("EN=0 A=0001") && err.contains("more than 0.1 %"), "{err}");
    assert!(table_check(&[row(1e-11 * 0.998999)]).is_err());
}

// Netlist and tables

#[test]
fn vector_without_an_input_fails() {
    let netlist = mapped("sky130hd", "tt_025C_1v80");
    let library = library(SKY130_LIBERTY);
    let logic = Logic::new(&netlist, &library).unwrap();
    let mut values = vectors::values(0b1_0101);
    values.remove("EN");
    let err = logic.evaluate(&netlist, &values).unwrap_err().to_string();
    assert!(err.contains("leaves input EN undriven"), "{err}");
    assert!(err.contains("decoder4to16_sky130hd_tt_025C_1v80.v"), "{err}");
}

#[test]
fn net_without_a_driver_fails() {
    let file = committed("sky130hd", "tt_025C_1v80");
    let text = std::fs::read_to_string(&file).unwrap();
    assert_eq!(text.matches(".Y(_00_)").count(), 1, "{}", file.display());
    let folder = scratch();
    let broken = folder.path().join("undriven.v");
    std::fs::write(&broken, text.replace(".Y(_00_)", ".Y(_spare_)")).unwrap();

    let netlist = Mapped::read(&broken).unwrap();
    let library = library(SKY130_LIBERTY);
    let logic = Logic::new(&netlist, &library).unwrap();
    let err = logic.evaluate(&netlist, &vectors::values(0)).unwrap_err().to_string();
    assert!(err.contains("net _00_") && err.contains("has no driver") && err.contains("undriven.v"), "{err}");
}

#[test]
fn cell_missing_from_the_library_fails() {
    let netlist = mapped("sg13g2", "typ_1p20V_25C");
    let mut library = library(SG13G2_LIBERTY);
    library.cells.retain(|cell| cell.name != "sg13g2_nor2_1");
    let err = Logic::new(&netlist, &library).err().expect("a missing cell must fail").to_string();
    assert!(err.contains("cell sg13g2_nor2_1") && err.contains("missing from the library"), "{err}");
    assert!(err.contains("acleak_sg13g2_typ_1p20V_25C.lib"), "{err}");
}

#[test]
fn garbled_and_missing_netlists_fail() {
    let folder = scratch();
    let garbled = folder.path().join("garbled.v");
    std::fs::write(&garbled, "module decoder4to16(A);\n  input A;\n  assign Y = A;\nendmodule\n").unwrap();
    let err = Mapped::read(&garbled).unwrap_err().to_string();
    assert!(err.contains("garbled.v:3") && err.contains("unparsed"), "{err}");

    let err = Mapped::read(&folder.path().join("absent.v")).unwrap_err().to_string();
    assert!(err.contains("absent.v"), "{err}");
}

#[test]
fn one_state_per_instance() {
    let netlist = mapped("sky130hd", "tt_025C_1v80");
    let library = library(SKY130_LIBERTY);
    let logic = Logic::new(&netlist, &library).unwrap();
    let values = logic.evaluate(&netlist, &vectors::values(0b1_0110)).unwrap();
    assert!(values["Y[6]"]);
    assert_eq!(values.iter().filter(|(net, high)| net.starts_with("Y[") && **high).count(), 1);
    let states = logic.states(&netlist, &values).unwrap();
    assert_eq!(states.len(), netlist.instances.len());
    let sum: f64 = states.iter().map(|(_, _, watts)| watts).sum();
    assert_eq!(sum, logic.table_sum(&netlist, &values).unwrap());
}

// OpenSTA as the second method for the table sum

fn sta_against_tables(kit: &str, corner: &str, liberty: &str) {
    let netlist = mapped(kit, corner);
    let library = library(liberty);
    let logic = Logic::new(&netlist, &library).unwrap();
    let mut nets = Vec::new();
    let mut sums = Vec::new();
    for vector in vectors::every() {
        let values = logic.evaluate(&netlist, &vectors::values(vector)).unwrap();
        sums.push(logic.table_sum(&netlist, &values).unwrap());
        nets.push((format!("v{vector:02}"), values));
    }

    let folder = scratch();
    let run = sta::report_power(&repo(""), &repo(liberty), &netlist, &logic, &nets, folder.path()).unwrap_or_else(|err| panic!("{err:#}"));
    let rows: Vec<VectorRow> = vectors::every()
        .into_iter()
        .zip(sums.iter().zip(&run.totals))
        .map(|(vector, (table, sta))| VectorRow { vector, table: *table, sta: *sta, flat: *sta, gmin: 0.0, parts: None })
        .collect();
    let worst = table_check(&rows).unwrap_or_else(|err| panic!("{kit} {corner}: {err}"));
    println!("{kit} {corner}: table sum within {worst:.6} % of OpenSTA over 32 vectors in {:.2} s", run.seconds);
}

#[test]
fn sky130hd_table_sum_equals_opensta() {
    sta_against_tables("sky130hd", "tt_025C_1v80", SKY130_LIBERTY);
}

#[test]
fn sg13g2_table_sum_equals_opensta() {
    sta_against_tables("sg13g2", "typ_1p20V_25C", SG13G2_LIBERTY);
}

// Committed netlists

fn committed_is_fresh(kit: &str, corner: &str, liberty: &str) {
    let folder = scratch();
    let fresh = folder.path().join("decoder4to16_mapped.v");
    map(&repo(""), &repo(liberty), &repo(acleak::study::DESIGN), &fresh, folder.path()).unwrap_or_else(|err| panic!("{err:#}"));
    let expected = case_text(&std::fs::read_to_string(&fresh).unwrap(), kit, corner);
    let file = committed(kit, corner);
    let held = std::fs::read_to_string(&file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    assert!(held == expected, "{} differs from a fresh mapping; run `acleak decoder --kit {kit} --corner {corner}`", file.display());
}

#[test]
fn sky130hd_committed_netlist_is_fresh() {
    committed_is_fresh("sky130hd", "tt_025C_1v80", SKY130_LIBERTY);
}

#[test]
fn sg13g2_committed_netlist_is_fresh() {
    committed_is_fresh("sg13g2", "typ_1p20V_25C", SG13G2_LIBERTY);
}

// Device leaves of the flat deck, for the parts of each vector

#[test]
fn flat_deck_names_every_mos_leaf_of_every_instance() {
    let kit = acleak::kit::Kit::by_name(&repo("."), "sky130hd").unwrap();
    let mapped = Mapped::read(&committed("sky130hd", "tt_025C_1v80")).unwrap_or_else(|err| panic!("{err:#}"));
    let cells = acleak::spice::netlist::Netlist::read(&kit.netlist).unwrap();
    let leaves = acleak::study::flat::leaves(&mapped, &cells, &kit.devices).unwrap_or_else(|err| panic!("{err:#}"));

    // two devices in an inverter, four in nand2 and nor2, six in nand3
    let expected: usize = mapped
        .instances
        .iter()
        .map(|instance| match instance.cell.trim_start_matches("sky130_fd_sc_hd__") {
            "inv_1" => 2,
            "nand2_1" | "nor2_1" => 4,
            "nand3_1" => 6,
            other => panic!("unexpected cell {other}"),
        })
        .sum();
    assert_eq!(leaves.len(), expected);
    assert!(leaves.iter().all(|leaf| leaf.path.starts_with("m.x") && leaf.path.contains(".msky130_fd_pr__")), "{:?}", leaves[0]);

    // a cell that the kit netlist lacks fails naming it
    let empty = acleak::spice::netlist::Netlist::parse("", Path::new("empty.spice")).unwrap();
    let err = acleak::study::flat::leaves(&mapped, &empty, &kit.devices).unwrap_err().to_string();
    assert!(err.contains("no subcircuit"), "{err}");
}
